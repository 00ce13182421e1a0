"""Gain, THD and drift of the SAR samples of the main bench, and the stacks' saturation margins under the tone."""

import numpy as np

from . import measure, post, raw

HOLD_DELAY = 100e-9         # after the switch opens
SAMPLE_RATE = 200e3
TONE = 1e3
RECORD = 400                # two periods of the tone
STACKS = ("tail", "pairp", "pairn", "mirp", "mirn", "ncasp", "ncasn", "loadp", "loadn", "pcasp", "pcasn", "cmtail",
          "sinkp", "sinkn")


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
    gain_db, thd_pct, phase_deg, drift = measure.gain_and_thd(output, stimulus, SAMPLE_RATE, TONE)
    figures = {"gain_db": gain_db, "thd_pct": thd_pct, "phase_deg": phase_deg, "drift_mv_per_ms": drift}

    # The margins are judged at the sampling instants, where the output must have settled. The SAR's track edge
    # kicks the fold and mirror nodes for about 100 ns, and that dip is shown on its own.
    margins = {stack: post.vector(plot, f"margin_{stack}") for stack in STACKS}
    least, worst = measure.least_margins(time, margins, instants)
    figures.update({f"hr_{stack}_mv": value * 1e3 for stack, value in least.items()})
    figures["headroom_min_mv"] = least[worst] * 1e3
    inside = (time >= instants[0]) & (time <= instants[-1])
    figures["headroom_any_time_mv"] = min(float(np.min(wave[inside])) for wave in margins.values()) * 1e3
    return figures


if __name__ == "__main__":
    post.main(figures)
