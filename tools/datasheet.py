"""Figures and plots of doc/datasheet.rst from the runs of make datasheet (extracted core, schematic frame)."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib                                           # noqa: E402
import matplotlib.ticker                                    # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt                             # noqa: E402

from visel import measure, raw                              # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 20
COMMON_MODE_WINDOW = 50.0   # mV; a sample outside it sits in the second stable state
SOURCE = "tools/datasheet.py"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2e8b57", "ff_hot": "#c0392b"}


class SheetError(Exception):
    pass


# RUN FOLDERS
def run_folder(root, bench, name):
    folder = root / "spec" / bench / name
    if not folder.is_dir():
        raise SheetError(f"no run folder {folder}")
    return folder


def printed(folder, *names):
    """The last value printed under each name in the run's ngspice log and post log."""
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SheetError(f"{folder}: no figure {', '.join(missing)}")
    return [values[name] for name in names]


def swept(root, bench, parameter, *names, fixed=""):
    """Each point of an --at sweep at ss_cold as (swept value, figures or None, reason). fixed is the part of the
    run folders' names that a second --at pins (stim_hz_1000.0_), so that runs at another value are not read. A
    run whose post script refused the record (a channel that restarted, say) is a failed point with its reason,
    and a run with neither figures nor a reason is an error."""
    folders = sorted((root / "spec" / bench).glob(f"ss_cold_{fixed}{parameter}_*"),
                     key=lambda folder: float(folder.name.rsplit("_", 1)[1]))
    if len(folders) < 3:
        raise SheetError(f"{root}: only {len(folders)} runs of the {parameter} sweep")
    points = []
    for folder in folders:
        value = float(folder.name.rsplit("_", 1)[1])
        log = folder / "post.log"
        reasons = [line[len("error: "):] for line in (log.read_text().splitlines() if log.is_file() else [])
                   if line.startswith("error: ")]
        if reasons:
            points.append((value, None, reasons[-1]))
        else:
            points.append((value, printed(folder, *names), ""))
    if sum(figures is not None for _, figures, _ in points) < 3:
        raise SheetError(f"{root}: under three working points in the {parameter} sweep")
    return points


def vector(plot, name):
    for key, values in plot.items():
        if key.lower() == name:
            return values
    raise SheetError(f"the raw file holds no vector {name}")


# PLOTS
def footnote(figure, text):
    figure.text(0.01, 0.01, f"{SOURCE}: {text}", fontsize=6, color="#666666")


def save(figure, title, note, path):
    figure.suptitle(title, fontsize=9)
    footnote(figure, note)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": SOURCE})
    plt.close(figure)
    size = path.stat().st_size
    if size > 60_000:
        raise SheetError(f"{path} is {size} bytes, over 60 kB")


def gain_phase(root, doc):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    lines = []
    for corner in CORNERS:
        folder = run_folder(root, "ac", corner)
        plot = raw.last_plot(folder / "ac.raw", "AC")
        frequency = vector(plot, "frequency").real
        gain = vector(plot, "v(outp)") - vector(plot, "v(outn)")
        gain_db, f_low, f_high = printed(folder, "gain_1k_db", "f_low_hz", "f_high_hz")
        check = 20 * math.log10(abs(np.interp(1e3, frequency, gain.real) + 1j * np.interp(1e3, frequency, gain.imag)))
        if abs(check - gain_db) > 0.01:
            raise SheetError(f"{folder}: ac.raw gives {check:.3f} dB at 1 kHz, the log {gain_db:.3f} dB")
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=corner)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
        lines.append((corner, gain_db, f_low, f_high))
    top.set_ylabel("gain (dB)")
    top.set_ylim(-40, 5)
    top.legend(fontsize=7, loc="lower center")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="major", linewidth=0.4)
        axes.tick_params(labelsize=7)
    save(figure, "Differential output over stimulus", "bench ac, extracted core, SAR switch closed",
         doc / "gain_phase.png")
    return lines


def noise(root, doc):
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    lines = []
    for corner in CORNERS:
        folder = run_folder(root, "noise", corner)
        plot = raw.last_plot(folder / "noise.raw", "Noise")
        frequency = vector(plot, "frequency").real
        density = vector(plot, "onoise_spectrum").real
        total = measure.integrate(frequency, density) * 1e6
        (printed_total,) = printed(folder, "vout_uv")
        if abs(total - printed_total) > 0.01 * printed_total:
            raise SheetError(f"{folder}: the spectrum integrates to {total:.2f} uV, the log says {printed_total:.2f} uV")
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], label=f"{corner}, {printed_total:.1f} uV rms")
        lines.append((corner, printed_total))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_xlim(20, 20e3)
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7, title="integrated, 20 Hz to 20 kHz", title_fontsize=7)
    save(figure, "Differential output noise (estimate from .noise)", "bench noise, extracted core", doc / "noise.png")
    return lines


def thd(levels, tones, doc):
    by_level = swept(levels, "tone", "stim_peak", "out_rms_mv", "gain_db", "thd_pct", fixed="stim_hz_1000.0_")
    by_tone = swept(tones, "tone", "stim_hz", "thd_pct")
    gain = 10 ** (np.median([figures[1] for _, figures, _ in by_level if figures]) / 20)

    # A failed point is placed at the output that the working gain would give, and marked on the top edge.
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    working = [(figures[0], figures[2]) for _, figures, _ in by_level if figures]
    failed = [1e3 * peak / math.sqrt(2) * gain for peak, figures, _ in by_level if not figures]
    left.loglog(*zip(*working), marker="o", markersize=3, color=COLOURS["ss_cold"])
    left.axhline(0.1, color="#999999", linewidth=0.6, linestyle="--")
    left.axhline(1.0, color="#999999", linewidth=0.6, linestyle=":")
    left.set_ylim(1e-3, 3)
    left.set_xlabel("output (mV rms), 1 kHz")
    left.set_ylabel("THD (%)")
    working = [(tone, figures[0]) for tone, figures, _ in by_tone if figures]
    failed_tones = [tone for tone, figures, _ in by_tone if not figures]
    right.semilogx(*zip(*working), marker="o", markersize=3, color=COLOURS["ss_cold"])
    right.set_ylim(0, 0.05)
    right.set_xlabel("frequency (Hz), 0.25 V rms stimulus")
    left.set_xticks([50, 100, 200, 500])
    left.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    left.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    for axes, places, height, corner in ((left, failed, 1.5, "upper left"), (right, failed_tones, 0.045, "lower right")):
        if places:
            axes.plot(places, [height] * len(places), "x", color=COLOURS["ff_hot"], label="channel restarted")
            axes.legend(fontsize=7, loc=corner)
        axes.grid(True, which="both", linewidth=0.3)
        axes.tick_params(labelsize=7)
    save(figure, "THD of the continuous output at ss_cold", "bench tone, extracted core, SAR held in tracking",
         doc / "thd.png")
    return by_level, by_tone


# TABLES
def mismatch(root, corner):
    """Differential output offset (mean, sigma) and the worst PSRR sample at one corner."""
    offsets, psrr = [], []
    for sample in range(1, SAMPLES + 1):
        folder = run_folder(root, "psrr", f"{corner}_sample_{sample}")
        offset, common, rejection = printed(folder, "vout_offset_mv", "vout_cm_error_mv", "psrr_217_db")
        if abs(common) > COMMON_MODE_WINDOW:
            raise SheetError(f"{folder}: the outputs sit {common:.0f} mV from 0.5 vdd, so the operating point is "
                             "not the working one")
        offsets.append(offset)
        psrr.append(rejection)
    worst = int(np.argmin(psrr))
    return float(np.mean(offsets)), float(np.std(offsets, ddof=1)), psrr[worst], worst + 1


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet.py RUNS DOC (make datasheet gives build/outside/sheet doc)")
    sheet, doc = Path(sys.argv[1]), Path(sys.argv[2])
    if not doc.is_dir():
        sys.exit(f"datasheet.py: no folder {doc}")
    try:
        corners = sheet / "corners"
        transfer = gain_phase(corners, doc)
        spectra = noise(corners, doc)
        by_level, by_tone = thd(sheet / "levels", sheet / "tones", doc)
        statistics = {corner: mismatch(corners, corner) for corner in CORNERS}
        tracking = {corner: printed(run_folder(corners, "tracking", corner), "track_needed_ns", "track_error_uv",
                                    "injection_uv") for corner in CORNERS}
        trim = {corner: printed(run_folder(corners, "trim_cap", corner), "c_00000_pf", "c_10000_pf", "c_11111_pf")
                for corner in CORNERS}
    except (SheetError, raw.RawError, measure.MeasureError) as error:
        sys.exit(f"datasheet.py: {error}")

    print("corner   gain_1k_db  f_low_hz   f_high_hz  noise_uv  offset_mean_mv  offset_sigma_mv  psrr_worst_db "
          "(sample)  track_needed_ns  track_error_uv  injection_uv  c0_00000_pf  c0_10000_pf  c0_11111_pf")
    for (corner, gain_db, f_low, f_high), (_, total) in zip(transfer, spectra):
        mean, sigma, worst, sample = statistics[corner]
        needed, left, injection = tracking[corner]
        low, nominal, high = trim[corner]
        print(f"{corner:8} {gain_db:10.4f}  {f_low:9.4g}  {f_high:9.4g}  {total:8.2f}  {mean:14.2f}  {sigma:15.2f}  "
              f"{worst:13.1f} ({sample:2d})  {needed:15.0f}  {left:14.1f}  {injection:12.0f}  {low:11.3f}  "
              f"{nominal:11.3f}  {high:11.3f}")
    print("ss_cold, 1 kHz, by stimulus peak:")
    for peak, figures, reason in by_level:
        print(f"  {peak:g} V: " + (f"{figures[0]:.0f} mV rms out, THD {figures[2]:.4f} %" if figures else f"failed, {reason}"))
    print("ss_cold, 0.25 V rms stimulus, by frequency:")
    for tone, figures, reason in by_tone:
        print(f"  {tone:g} Hz: " + (f"THD {figures[0]:.4f} %" if figures else f"failed, {reason}"))


if __name__ == "__main__":
    main()
