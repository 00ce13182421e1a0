"""Recovery of the channel after an event, from the SAR samples of one-period windows before and after it."""

import argparse

import numpy as np

from . import measure, post, raw, sampled

SUPPLY_STEADY = 2e-3        # largest supply change inside a window
STIMULUS_MATCH = 0.01       # the tone must have its level of before the event


def window(time, vectors, instants, start, tone=sampled.TONE):
    """Differential and common-mode samples, stimulus and supply of the one-period window from start."""
    chosen = instants[(instants >= start) & (instants < start + 1 / tone)]
    expected = int(round(sampled.SAMPLE_RATE / tone))
    if chosen.size != expected:
        raise measure.MeasureError(f"the window at {start * 1e3:g} ms holds {chosen.size} SAR samples, not {expected}")
    positive = measure.sample(time, vectors["v(csarp)"], chosen)
    negative = measure.sample(time, vectors["v(csarn)"], chosen)
    supply = measure.sample(time, vectors["v(vdd)"], chosen)
    if supply.max() - supply.min() > SUPPLY_STEADY:
        raise measure.MeasureError(f"the supply moves by {(supply.max() - supply.min()) * 1e3:.1f} mV inside the "
                                   f"window at {start * 1e3:g} ms, so the window overlaps the event")
    return {"differential": positive - negative, "common": (positive + negative) / 2,
            "stimulus": measure.sample(time, vectors["v(stim)"], chosen), "vdd": float(supply.mean())}


def tone_level(samples):
    return abs(np.fft.rfft(samples - samples.mean())[1])


def figures_of(before, afters, tone=sampled.TONE):
    """Worst recovery figures over the windows after the event, against the window before it."""
    if not afters:
        raise measure.MeasureError("no window after the event")
    rate = sampled.SAMPLE_RATE
    gain_before, thd_before, _, _ = measure.gain_and_thd(before["differential"], before["stimulus"], rate, tone)
    level = tone_level(before["stimulus"])
    worst = {"cm_error_mv": 0.0, "offset_mv": 0.0, "gain_change_db": 0.0, "thd_pct": 0.0}
    for after in afters:
        if abs(tone_level(after["stimulus"]) / level - 1) > STIMULUS_MATCH:
            raise measure.MeasureError("the stimulus after the event is not the tone of before it, so a window "
                                       "overlaps the event")
        gain, thd, _, _ = measure.gain_and_thd(after["differential"], after["stimulus"], rate, tone)
        figures = {"cm_error_mv": 1e3 * float(np.max(np.abs(after["common"] - measure.COMMON_MODE * after["vdd"]))),
                   "offset_mv": 1e3 * abs(float(after["differential"].mean())),
                   "gain_change_db": abs(gain - gain_before), "thd_pct": thd}
        worst = {name: max(value, figures[name]) for name, value in worst.items()}
    return {"gain_before_db": gain_before, "thd_before_pct": thd_before, **worst}


def figures(raw_name, before_start, after_starts, folder=None, vdd=None, tone=sampled.TONE, tracking=False,
            restarts=False):
    """With tracking, the SAR switch is held closed and its capacitors are read at the SAR's rate from the start
    of each window. With restarts, the rises of the settle line over the whole record are counted too."""
    folder = folder or post.run_folder()
    vdd = vdd or post.supply()
    plot = raw.last_plot(folder / raw_name, "Transient")
    time = post.vector(plot, "time")
    vectors = {name: post.vector(plot, name) for name in ("v(csarp)", "v(csarn)", "v(stim)", "v(vdd)")}
    if tracking:
        count = int(round(sampled.SAMPLE_RATE / tone))
        instants = np.concatenate([start + np.arange(count) / sampled.SAMPLE_RATE
                                   for start in [before_start, *after_starts]])
    else:
        instants = measure.sar_instants(time, post.vector(plot, "v(track)"), vdd / 2, sampled.HOLD_DELAY)
    before = window(time, vectors, instants, before_start, tone)
    afters = [window(time, vectors, instants, start, tone) for start in after_starts]
    figures = figures_of(before, afters, tone)
    if restarts:
        figures["restarts"] = measure.count_restarts(time, post.vector(plot, "v(xdut.xframe.settle)"), vdd)
    return figures


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m visel.recovery")
    parser.add_argument("raw_name")
    parser.add_argument("--event", type=float, default=0.0,
                        help="time of the event, s; the window starts are then taken from it")
    parser.add_argument("--tone", type=float, default=sampled.TONE, help="tone frequency, Hz; a window is one period")
    parser.add_argument("--tracking", action="store_true", help="SAR switch held closed, no SAR clock")
    parser.add_argument("--restarts", action="store_true", help="count the restarts from the settle line")
    parser.add_argument("before", type=float, help="start of the window before the event, s")
    parser.add_argument("after", type=float, nargs="+", help="start of each window after an event, s")
    options = parser.parse_args(argv)
    options.before += options.event
    options.after = [start + options.event for start in options.after]
    if not 0 < options.tone <= sampled.SAMPLE_RATE / 20:
        parser.error(f"a tone of {options.tone:g} Hz is not sampled well at {sampled.SAMPLE_RATE:g} S/s")
    return options


if __name__ == "__main__":
    options = arguments()
    post.main(lambda: figures(options.raw_name, options.before, options.after, tone=options.tone,
                              tracking=options.tracking, restarts=options.restarts))
