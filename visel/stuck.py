"""State of the channel 1 ms after it starts with both outputs at vdd and its inputs lifted, enable high and the
start-up sequence finished."""

import numpy as np

from . import measure, post, raw

TAIL = 50e-6                # the last stretch of the record, averaged


def figures_of(time, vectors, vdd):
    if time[-1] - time[0] < 10 * TAIL:
        raise measure.MeasureError(f"the record lasts {(time[-1] - time[0]) * 1e6:.0f} us, under {10 * TAIL * 1e6:g} us")
    late = time >= time[-1] - TAIL
    if np.count_nonzero(late) < 3:
        raise measure.MeasureError(f"the last {TAIL * 1e6:g} us of the record hold under three points")

    def mean(name):
        values = np.asarray(vectors[name], float)
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{name} holds a value that is not a finite number")
        return float(np.mean(values[late]))

    common = (mean("v(outp)") + mean("v(outn)")) / 2
    inputs = max(abs(mean("v(sensor)") - mean("v(xdut.xframe.foln)")),
                 abs(mean("v(xdut.inn)") - mean("v(xdut.xframe.folp)")))
    return {"cm_error_mv": 1e3 * abs(common - measure.COMMON_MODE * vdd),
            "offset_mv": 1e3 * abs(mean("v(outp)") - mean("v(outn)")),
            "input_error_mv": 1e3 * inputs,
            "restarts": measure.count_restarts(time, vectors["v(xdut.xframe.settle)"], vdd)}


def figures(folder=None, vdd=None):
    folder = folder or post.run_folder()
    vdd = vdd or post.supply()
    plot = raw.last_plot(folder / "stuck_tran.raw", "Transient")
    names = ("v(outp)", "v(outn)", "v(sensor)", "v(xdut.inn)", "v(xdut.xframe.folp)", "v(xdut.xframe.foln)",
             "v(xdut.xframe.settle)")
    return figures_of(post.vector(plot, "time"), {name: post.vector(plot, name) for name in names}, vdd)


if __name__ == "__main__":
    post.main(figures)
