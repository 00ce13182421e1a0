"""Gain, THD and level of the continuous differential output under a tone, over its last whole periods."""

import numpy as np

from . import measure, post, raw

PERIODS = 4
POINTS = 64                 # per period, after resampling
OFFSET_LIMIT = 20e-3        # a restart while the tone plays leaves far more on Cf
COMMON_MODE_WINDOW = 50e-3  # around 0.5 vdd
ALARM_LEVEL = 0.5           # of vdd: the supervisor's alarm counts as raised above it
ALARM = "v(xdut.xframe.xstart.alarm)"


def whole_periods(time, stimulus, periods=PERIODS):
    """Start and length of the last `periods` whole periods, from the stimulus's rising zero crossings."""
    rises = measure.falling_edges(time, -np.asarray(stimulus, float), 0.0)
    if rises.size < periods + 1:
        raise measure.MeasureError(f"the stimulus rises through zero {rises.size} times, {periods + 1} needed")
    spans = np.diff(rises[-periods - 1:])
    if np.ptp(spans) > 1e-3 * spans.mean():
        raise measure.MeasureError("the stimulus periods differ, so it is not one steady tone")
    return rises[-periods - 1], float(spans.mean())


def check_alarm(time, alarm, stimulus, vdd):
    """The supervisor's alarm must stay low from the tone's start. A raised alarm sets the restart latch, so it
    makes the record void."""
    playing = np.flatnonzero(np.abs(np.asarray(stimulus, float)) > 1e-6)
    if playing.size == 0:
        raise measure.MeasureError("the stimulus never leaves zero")
    after = slice(playing[0], None)
    raised = np.flatnonzero(np.asarray(alarm, float)[after] > ALARM_LEVEL * vdd)
    if raised.size:
        raise measure.MeasureError(f"the supervisor's alarm rose at {1e3 * time[after][raised[0]]:.3f} ms while the "
                                   "tone played, so the channel may have restarted unseen at this time step")


def tone_figures(time, output, common, stimulus, vdd, alarm, periods=PERIODS, points=POINTS):
    """THD and gain of a working channel. A record in which the supervisor's alarm rose, the channel has
    restarted or sits in its second stable state is an error, since its THD would say nothing about linearity."""
    check_alarm(time, alarm, stimulus, vdd)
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
    return tone_figures(time, positive - negative, (positive + negative) / 2, post.vector(plot, "v(stim)"), vdd,
                        post.vector(plot, ALARM))


if __name__ == "__main__":
    post.main(figures)
