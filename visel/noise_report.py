"""Integrated output noise of the channel by block and by OTA device group, from the .noise run's spectra."""

import math
import re

from . import measure, post, raw

# Cell instances in the channel's SPICE levels. The extracted core is flat and its devices are renumbered, so
# they group as core; the schematic core holds xota and xcmfb.
CELLS = {"xcore": "core", "xota": "ota", "xcmfb": "cmfb", "xresp": "pseudores", "xresn": "pseudores",
         "xbias": "biasgen", "xstart": "startup", "xtrim": "trim"}


def device_totals(plot):
    """Each noise source's own output density: the vectors that are no component of another source."""
    names = [name for name in plot if name.lower().startswith("onoise")
             and name.lower() not in ("onoise_spectrum", "onoise_total")]
    totals = {}
    for name in names:
        if any(other != name and (name.startswith(other + ".") or name.startswith(other + "_")) for other in names):
            continue
        totals[name] = plot[name].real
    if not totals:
        raise measure.MeasureError("the noise run holds no device contribution; pts_per_summary may be missing")
    return totals


def group_of(name):
    """'ota_fold' for the devices xmfoldp and xmfoldn of the ota (both sides together), 'pseudores' for any device
    in a pseudores, 'core' for any device of the extracted core, 'other' outside the cells."""
    path = re.sub(r"^onoise[._][a-z]\.", "", name.lower()).split(".")
    for index, part in enumerate(path):
        if part in CELLS:
            cell = CELLS[part]
            if cell == "core" and index + 1 < len(path) and path[index + 1] in CELLS:
                continue
            if cell == "ota" and index + 1 < len(path):
                stem = re.sub(r"[pn]?\d*$", "", re.sub(r"^x?m?", "", path[index + 1])) or "device"
                return f"ota_{stem}"
            return cell
    return "other"


def figures(folder=None):
    folder = folder or post.run_folder()
    plot = raw.last_plot(folder / "noise.raw", "Noise")
    frequency = post.vector(plot, "frequency")
    totals = device_totals(plot)
    groups = sorted({group_of(name) for name in totals})
    rules = [(group, (lambda name, group=group: group_of(name) == group)) for group in groups]
    noise = measure.noise_groups(frequency, totals, rules)
    whole = measure.integrate(frequency, post.vector(plot, "onoise_spectrum"))
    summed = math.sqrt(sum(value ** 2 for value in noise.values()))
    if abs(summed - whole) > 0.01 * whole:
        raise measure.MeasureError(f"device groups add to {summed * 1e6:.3f} uV, the spectrum to {whole * 1e6:.3f} uV")
    return {f"noise_{group}_uv": value * 1e6 for group, value in sorted(noise.items(), key=lambda item: -item[1])}


if __name__ == "__main__":
    post.main(figures)
