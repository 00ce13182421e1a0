"""Supply current and iref pin voltage while enable is ramped slowly up and back down."""

import numpy as np

from . import measure, post, raw

AVERAGE = 1e-6              # supply current is averaged over this before its peak is taken
IDLE = 200e-6               # the idle current is the mean over the last stretch before the down ramp
RAMP_LOW, RAMP_HIGH = 0.01, 0.99   # a ramp runs between these shares of the supply

NAMES = ("v(en)", "v(vdd)", "i(vdd)", "v(iref)")


def finite(name, values):
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{name} holds a value that is not a finite number")
    return values


def first_after(edges, after, message):
    """The first edge after a time, or a clear error."""
    edges = edges[edges > after]
    if edges.size == 0:
        raise measure.MeasureError(message)
    return float(edges[0])


def ramps(time, enable, vdd):
    """Start and end of the first ramp up and of the first ramp down after it."""
    low, high = RAMP_LOW * vdd, RAMP_HIGH * vdd
    up_start = first_after(measure.rising_edges(time, enable, low), -np.inf, "enable never ramps from low to high")
    up_end = first_after(measure.rising_edges(time, enable, high), up_start, "enable never ramps from low to high")
    down_start = first_after(measure.falling_edges(time, enable, high), up_end,
                             "enable never falls after its ramp up")
    down_end = first_after(measure.falling_edges(time, enable, low), down_start,
                           "enable does not reach low after its ramp down")
    return (up_start, up_end), (down_start, down_end)


def integral(time, values):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])


def mean_over(time, charge, start, span):
    """Mean of the waveform whose running integral is charge over [start, start + span]."""
    return (np.interp(start + span, time, charge) - np.interp(start, time, charge)) / span


def figures_of(time, vectors):
    time = finite("time", time)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not rise strictly or holds under two points")
    missing = [name for name in NAMES if name not in vectors]
    if missing:
        raise measure.MeasureError(f"the record holds no {', '.join(missing)}")
    values = {name: finite(name, vectors[name]) for name in NAMES}
    vdd = float(np.median(values["v(vdd)"]))
    if not vdd > 0:
        raise measure.MeasureError(f"the supply reads {vdd:g} V")
    up, down = ramps(time, values["v(en)"], vdd)

    idle_start = down[0] - IDLE
    if idle_start < up[1]:
        raise measure.MeasureError(f"enable is high for {(down[0] - up[1]) * 1e6:.0f} us, under the "
                                   f"{IDLE * 1e6:g} us of the idle window")
    current = -values["i(vdd)"]
    if np.count_nonzero((time >= idle_start) & (time <= down[0])) < 3:
        raise measure.MeasureError("the idle window holds under three points")
    charge = integral(time, current)
    idle_current = float(mean_over(time, charge, idle_start, IDLE))
    if not idle_current > 0:
        raise measure.MeasureError(f"the enabled idle current reads {idle_current * 1e6:g} uA")

    starts = time[time + AVERAGE <= time[-1]]
    averaged = mean_over(time, charge, starts, AVERAGE)
    during = ((starts >= up[0]) & (starts + AVERAGE <= up[1])) | ((starts >= down[0]) & (starts + AVERAGE <= down[1]))
    if not np.any(during):
        raise measure.MeasureError("the ramps are shorter than the averaging span")
    peak = float(averaged[during].max())

    return {"idd_peak_ua": 1e6 * peak, "idd_idle_ua": 1e6 * idle_current, "idd_peak_ratio": peak / idle_current,
            "iref_max_v": float(values["v(iref)"].max()),
            "iref_over_vdd_v": float(values["v(iref)"].max()) - vdd}


def figures(folder=None):
    folder = folder or post.run_folder()
    plot = raw.last_plot(folder / "enable_ramp.raw", "Transient")
    return figures_of(post.vector(plot, "time"), {name: post.vector(plot, name) for name in NAMES})


if __name__ == "__main__":
    post.main(figures)
