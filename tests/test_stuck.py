import numpy as np
import pytest

from visel import measure, stuck

VDD = 1.8


def record(outp=0.9, outn=0.9, inp=0.385, inn=0.385, restarts=(), length=1e-3):
    time = np.linspace(0, length, 2001)
    settle = np.zeros_like(time)
    for start in restarts:
        settle[(time >= start) & (time < start + 20e-6)] = VDD
    vectors = {"v(outp)": np.full_like(time, outp), "v(outn)": np.full_like(time, outn),
               "v(sensor)": np.full_like(time, inp), "v(xdut.inn)": np.full_like(time, inn),
               "v(xdut.xframe.folp)": np.full_like(time, 0.385), "v(xdut.xframe.foln)": np.full_like(time, 0.385),
               "v(xdut.xframe.settle)": settle}
    return time, vectors


def test_channel_in_regulation():
    figures = stuck.figures_of(*record(), VDD)
    assert figures["cm_error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["input_error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["restarts"] == 0


def test_outputs_left_at_vdd():
    figures = stuck.figures_of(*record(outp=VDD, outn=VDD), VDD)
    assert figures["cm_error_mv"] == pytest.approx(900, rel=1e-9)


@pytest.mark.parametrize("inp, inn", [(0.885, 0.385), (0.385, 0.885)])
def test_worst_input_is_taken_either_way(inp, inn):
    assert stuck.figures_of(*record(inp=inp, inn=inn), VDD)["input_error_mv"] == pytest.approx(500, rel=1e-9)


@pytest.mark.parametrize("outp, outn", [(0.95, 0.93), (0.93, 0.95)])
def test_offset_sign_does_not_matter(outp, outn):
    figures = stuck.figures_of(*record(outp=outp, outn=outn), VDD)
    assert figures["offset_mv"] == pytest.approx(20, rel=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(40, rel=1e-6)


def test_restarts_are_counted_from_the_settle_line():
    assert stuck.figures_of(*record(restarts=(0.2e-3, 0.6e-3)), VDD)["restarts"] == 2


def test_short_record_fails():
    with pytest.raises(measure.MeasureError, match="under 500 us"):
        stuck.figures_of(*record(length=20e-6), VDD)


def test_nan_fails():
    time, vectors = record()
    vectors["v(outp)"][-1] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        stuck.figures_of(time, vectors, VDD)


def test_sparse_end_of_record_fails():
    time, vectors = record()
    keep = np.concatenate([np.arange(0, 1900), [2000]])
    with pytest.raises(measure.MeasureError, match="under three points"):
        stuck.figures_of(time[keep], {name: values[keep] for name, values in vectors.items()}, VDD)
