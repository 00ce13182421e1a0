"""Gain and THD of the SAR samples of the main bench."""

from . import measure, post, raw

HOLD_DELAY = 100e-9         # after the switch opens
SAMPLE_RATE = 200e3
TONE = 1e3
RECORD = 1000               # five periods of the tone


def figures(folder=None, vdd=None):
    folder = folder or post.run_folder()
    vdd = vdd or post.supply()
    plot = raw.last_plot(folder / "main.raw", "Transient")
    time = post.vector(plot, "time")
    instants = measure.sar_instants(time, post.vector(plot, "v(track)"), vdd / 2, HOLD_DELAY)
    if instants.size < RECORD:
        raise measure.MeasureError(f"only {instants.size} SAR samples, {RECORD} needed")
    instants = instants[-RECORD:]
    spacing = (instants[-1] - instants[0]) / (RECORD - 1)
    if abs(spacing * SAMPLE_RATE - 1) > 1e-4:
        raise measure.MeasureError(f"SAR samples are {spacing * 1e6:.4f} us apart, not {1e6 / SAMPLE_RATE:g} us")
    output = measure.sample(time, post.vector(plot, "v(csarp)") - post.vector(plot, "v(csarn)"), instants)
    stimulus = measure.sample(time, post.vector(plot, "v(stim)"), instants)
    gain_db, thd_pct, phase_deg = measure.gain_and_thd(output, stimulus, SAMPLE_RATE, TONE)
    return {"gain_db": gain_db, "thd_pct": thd_pct, "phase_deg": phase_deg}


if __name__ == "__main__":
    post.main(figures)
