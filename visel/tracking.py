"""Tracking time that the SAR's sampling capacitors need, and what they then hold against the undisturbed output."""

import numpy as np

from . import measure, post, raw

BOUND = 20e-6               # the noise limit, so incomplete tracking adds less than the noise does
SETTLED_SHARE = 0.8         # of the tracking time, by which the capacitor must have settled
RESIDUAL_SHARE = 1e-3       # of the output's peak, the most that the tracked value may differ from it
LOOK_BACK = 20e-9           # before each track edge, where the output has recovered from the last sample
END_LEVEL = 0.99            # of vdd, where the falling track edge begins
HOLD_DELAY = 100e-9         # after the track edge, as in the benches' sampling


def undisturbed(instants, values, times):
    """Cubic through the output just before four track edges, evaluated between the middle two."""
    scale = instants[1] - instants[0]
    x = (np.asarray(times) - instants[1]) / scale
    nodes = (instants - instants[1]) / scale
    result = np.zeros_like(x)
    for index in range(4):
        term = np.full_like(x, values[index])
        for other in range(4):
            if other != index:
                term *= (x - nodes[other]) / (nodes[index] - nodes[other])
        result += term
    return result


def tracking_figures(time, track, sampled, output, vdd, bound=BOUND):
    """Worst time after a track edge until the sampled difference stays within bound of the value that it ends
    tracking with, the worst error then left against the undisturbed output, and the worst step that opening the
    switch adds."""
    time, track, sampled, output = (np.asarray(x, float) for x in (time, track, sampled, output))
    starts = measure.falling_edges(time, -track, -vdd / 2)
    starts = starts[starts - LOOK_BACK >= time[0]]
    if starts.size < 5:
        raise measure.MeasureError(f"only {starts.size} track edges, 5 needed")
    before = starts - LOOK_BACK
    reference = measure.sample(time, output, before)
    largest = float(np.max(np.abs(reference)))

    # Tracking is judged at the last time point before the clock's falling edge begins, since interpolating
    # across the edge would mix in the switch's charge injection. That injection is reported on its own, as the
    # step from there to the benches' sampling instant.
    ends = measure.falling_edges(time, track, END_LEVEL * vdd)
    instants = measure.sar_instants(time, track, vdd / 2, HOLD_DELAY)

    needed, left, injection, window = 0.0, 0.0, 0.0, 0.0
    for index in range(1, starts.size - 2):
        start = starts[index]
        following = ends[ends > start]
        taken = instants[instants > start]
        if not following.size or not taken.size or taken[0] > starts[index + 1]:
            raise measure.MeasureError(f"tracking from {start * 1e6:.3f} us does not end before the next edge")
        inside = (time > start) & (time < following[0])
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"tracking from {start * 1e6:.3f} us holds under two time points")
        times, values = time[inside], sampled[inside]
        error = values - undisturbed(before[index - 1:index + 3], reference[index - 1:index + 3], times)
        outside = np.nonzero(np.abs(error - error[-1]) > bound)[0]
        settled = times[outside[-1] + 1] - start if outside.size else 0.0
        if abs(error[-1]) > RESIDUAL_SHARE * largest:
            raise measure.MeasureError(f"the capacitor ends tracking {abs(error[-1]) * 1e3:.2f} mV from the output "
                                       f"at {times[-1] * 1e6:.3f} us, so it does not follow the output")
        if settled > SETTLED_SHARE * (times[-1] - start):
            raise measure.MeasureError(f"the capacitor is still moving by more than {bound * 1e6:g} uV late in the "
                                       f"tracking from {start * 1e6:.3f} us, so tracking is too short")
        needed = max(needed, settled)
        left = max(left, abs(error[-1]))
        step = measure.sample(time, sampled, [taken[0]])[0] - values[-1]
        injection = max(injection, abs(step))
        window = taken[0] - HOLD_DELAY - start
    return {"track_needed_ns": needed * 1e9, "track_error_uv": left * 1e6, "track_window_ns": window * 1e9,
            "injection_uv": injection * 1e6}


def figures(folder=None, vdd=None):
    folder = folder or post.run_folder()
    vdd = vdd or post.supply()
    plot = raw.last_plot(folder / "tracking.raw", "Transient")
    time = post.vector(plot, "time")
    sampled = post.vector(plot, "v(csarp)") - post.vector(plot, "v(csarn)")
    output = post.vector(plot, "v(outp)") - post.vector(plot, "v(outn)")
    return tracking_figures(time, post.vector(plot, "v(track)"), sampled, output, vdd)


if __name__ == "__main__":
    post.main(figures)
