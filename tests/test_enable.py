import numpy as np
import pytest

from visel import enable, measure

VDD = 1.8
IDLE = 150e-6


def record(bumps=(), iref=0.5, iref_peak=None, step=10e-9, high=600e-6, nan=False):
    """Enable low for 200 us, up over 1 ms, high, down over 1 ms, low for 100 us; supply current IDLE while enable
    is high and 1 uA while it is low, plus rectangular bumps (start, width, height)."""
    up_end = 1.2e-3
    down_start = up_end + high
    stop = down_start + 1.1e-3
    time = np.arange(0, stop + step / 2, step)
    en = np.interp(time, [0, 200e-6, up_end, down_start, down_start + 1e-3, stop], [0, 0, VDD, VDD, 0, 0])
    current = np.where(en > VDD / 2, IDLE, 1e-6)
    for start, width, height in bumps:
        current = current + np.where((time >= start) & (time < start + width), height, 0.0)
    pin = np.full_like(time, iref)
    if iref_peak is not None:
        pin[len(time) // 3] = iref_peak
    if nan:
        current[100] = np.nan
    return time, {"v(en)": en, "v(vdd)": np.full_like(time, VDD), "i(vdd)": -current, "v(iref)": pin}


def test_quiet_ramps():
    figures = enable.figures_of(*record())
    assert figures["idd_idle_ua"] == pytest.approx(150, rel=1e-6)
    assert figures["idd_peak_ua"] == pytest.approx(150, rel=1e-6)
    assert figures["idd_peak_ratio"] == pytest.approx(1, rel=1e-6)
    assert figures["iref_max_v"] == pytest.approx(0.5)


@pytest.mark.parametrize("start", [1.0e-3, 2.2e-3])
def test_bump_in_either_ramp_is_seen(start):
    figures = enable.figures_of(*record(bumps=[(start, 3e-6, 20e-6)]))
    assert figures["idd_peak_ua"] == pytest.approx(170, rel=1e-3)
    assert figures["idd_peak_ratio"] == pytest.approx(170 / 150, rel=1e-3)


def test_bump_while_idle_is_not_a_ramp_peak():
    figures = enable.figures_of(*record(bumps=[(1.3e-3, 3e-6, 20e-6)]))
    assert figures["idd_peak_ua"] == pytest.approx(150, rel=1e-6)


def test_short_spike_is_averaged_over_one_microsecond():
    figures = enable.figures_of(*record(bumps=[(1.0e-3, 100e-9, 300e-6)]))
    assert figures["idd_peak_ua"] == pytest.approx(180, rel=1e-2)


def test_larger_of_two_bumps_is_taken_in_either_order():
    first = enable.figures_of(*record(bumps=[(1.0e-3, 3e-6, 10e-6), (2.2e-3, 3e-6, 30e-6)]))
    second = enable.figures_of(*record(bumps=[(1.0e-3, 3e-6, 30e-6), (2.2e-3, 3e-6, 10e-6)]))
    assert first["idd_peak_ua"] == pytest.approx(180, rel=1e-3)
    assert second["idd_peak_ua"] == pytest.approx(180, rel=1e-3)


def test_idle_current_is_read_before_the_down_ramp():
    figures = enable.figures_of(*record(bumps=[(1.55e-3, 300e-6, 40e-6)]))
    assert figures["idd_idle_ua"] == pytest.approx(190, rel=1e-3)


def test_iref_peak_over_the_supply():
    figures = enable.figures_of(*record(iref_peak=20.8))
    assert figures["iref_max_v"] == pytest.approx(20.8)
    assert figures["iref_over_vdd_v"] == pytest.approx(19.0)


def test_enable_that_never_falls_fails():
    time, vectors = record()
    vectors["v(en)"] = np.interp(time, [0, 200e-6, 1.2e-3, time[-1]], [0, 0, VDD, VDD])
    with pytest.raises(measure.MeasureError, match="never falls"):
        enable.figures_of(time, vectors)


def test_enable_that_never_rises_fails():
    time, vectors = record()
    vectors["v(en)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="low to high"):
        enable.figures_of(time, vectors)


def test_short_idle_fails():
    with pytest.raises(measure.MeasureError, match="idle window"):
        enable.figures_of(*record(high=100e-6))


def test_nan_fails():
    with pytest.raises(measure.MeasureError, match="finite"):
        enable.figures_of(*record(nan=True))


def test_missing_vector_fails():
    time, vectors = record()
    del vectors["v(iref)"]
    with pytest.raises(measure.MeasureError, match="no v\\(iref\\)"):
        enable.figures_of(time, vectors)
