"""Start-up time of the channel as its SAR samples see it, and its settled common mode."""

import sys

from . import measure, post, raw

HOLD_DELAY = 100e-9
TOLERANCE = 10e-3


def figures(folder=None, vdd=None, name="startup.raw"):
    folder = folder or post.run_folder()
    vdd = vdd or post.supply()
    plot = raw.last_plot(folder / name, "Transient")
    time = post.vector(plot, "time")
    rising = measure.falling_edges(time, -post.vector(plot, "v(en)"), -vdd / 2)
    if rising.size != 1:
        raise measure.MeasureError(f"enable rises {rising.size} times, not once")
    instants = measure.sar_instants(time, post.vector(plot, "v(track)"), vdd / 2, HOLD_DELAY)
    positive = measure.sample(time, post.vector(plot, "v(csarp)"), instants)
    negative = measure.sample(time, post.vector(plot, "v(csarn)"), instants)
    settle, final = measure.settle_time(instants, (positive + negative) / 2, positive - negative, rising[0],
                                        TOLERANCE, TOLERANCE)
    measure.check_common_mode(final, vdd)
    return {"settle_us": settle * 1e6, "cm_final_v": final}


if __name__ == "__main__":
    post.main(lambda: figures(name=sys.argv[1]) if len(sys.argv) > 1 else figures())
