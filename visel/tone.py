"""Gain, THD and level of the continuous differential output under a tone, over its last whole periods."""

import numpy as np

from . import measure, post, raw

PERIODS = 4
POINTS = 64                 # per period, after resampling
OFFSET_LIMIT = 20e-3        # a restart while the tone plays leaves far more on Cf
COMMON_MODE_WINDOW = 50e-3  # around 0.5 vdd


def whole_periods(time, stimulus, periods=PERIODS):
    """Start and length of the last `periods` whole periods, from the stimulus's rising zero crossings."""
    rises = measure.falling_edges(time, -np.asarray(stimulus, float), 0.0)
    if rises.size < periods + 1:
        raise measure.MeasureError(f"the stimulus rises through zero {rises.size} times, {periods + 1} needed")
    spans = np.diff(rises[-periods - 1:])
    if np.ptp(spans) > 1e-3 * spans.mean():
        raise measure.MeasureError("the stimulus periods differ, so it is not one steady tone")
    return rises[-periods - 1], float(spans.mean())


def tone_figures(time, output, common, stimulus, vdd, periods=PERIODS, points=POINTS):
    """THD and gain of a working channel. A record in which the channel has restarted or sits in its second
    stable state is an error, since its THD would say nothing about linearity."""
    start, period = whole_periods(time, stimulus, periods)
    instants = start + period * np.arange(periods * points) / points
    if instants[-1] > time[-1]:
        raise measure.MeasureError("the record ends inside the last period")
    centre = measure.sample(time, common, instants) - measure.COMMON_MODE * vdd
    if np.max(np.abs(centre)) > COMMON_MODE_WINDOW:
        raise measure.MeasureError(f"the output common mode is {1e3 * np.max(np.abs(centre)):.0f} mV from 0.5 vdd, "
                                   "so the channel is not working")
    out = measure.sample(time, output, instants)
    offsets = out.reshape(periods, points).mean(axis=1)
    if np.max(np.abs(offsets)) > OFFSET_LIMIT:
        raise measure.MeasureError(f"a period of the output carries {1e3 * np.max(np.abs(offsets)):.0f} mV of "
                                   "offset, so the channel has restarted while the tone played")
    reference = measure.sample(time, stimulus, instants)
    gain_db, thd_pct, phase_deg, _ = measure.gain_and_thd(out, reference, points / period, 1 / period)
    level = 10 ** (gain_db / 20) * float(np.sqrt(np.mean(reference ** 2)))
    return {"tone_hz": 1 / period, "out_rms_mv": level * 1e3, "gain_db": gain_db, "phase_deg": phase_deg,
            "thd_pct": thd_pct}


def figures(folder=None, vdd=None):
    folder = folder or post.run_folder()
    vdd = vdd or post.supply()
    plot = raw.last_plot(folder / "tone.raw", "Transient")
    time = post.vector(plot, "time")
    positive, negative = post.vector(plot, "v(outp)"), post.vector(plot, "v(outn)")
    return tone_figures(time, positive - negative, (positive + negative) / 2, post.vector(plot, "v(stim)"), vdd)


if __name__ == "__main__":
    post.main(figures)
