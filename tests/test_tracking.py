import math

import numpy as np
import pytest

from visel import tracking
from visel.measure import MeasureError

PERIOD, TRACK, STEP = 5e-6, 1.25e-6, 1e-9


def record(tau, cycles=12, sign=1.0):
    """SAR clock, a slow tone on the output, and a capacitor that starts each tracking from zero, settles to the
    output with time constant tau and holds its last value."""
    time = np.arange(0, cycles * PERIOD, STEP)
    within = np.mod(time, PERIOD)
    track = np.where((within > 0.2e-6) & (within < 0.2e-6 + TRACK), 1.8, 0.0)
    output = 0.3 * np.sin(2 * math.pi * 1e3 * time + 0.4)
    start = time - (within - 0.2e-6)
    since = np.clip(within - 0.2e-6, 0, TRACK)
    held = np.interp(start + since, time, output)
    sampled = sign * (held - np.interp(start, time, output) * np.exp(-since / tau))
    return time, track, sampled, output


def expected_settling(time, output, tau, bound):
    starts = np.arange(1, 12 - 2) * PERIOD + 0.2e-6
    worst = max(abs(np.interp(starts, time, output)))
    return tau * math.log(worst / bound)


def test_known_settling():
    time, track, sampled, output = record(50e-9)
    figures = tracking.tracking_figures(time, track, sampled, output, 1.8)
    needed = expected_settling(time, output, 50e-9, tracking.BOUND)
    assert figures["track_needed_ns"] == pytest.approx(needed * 1e9, abs=2.0)
    assert figures["track_window_ns"] == pytest.approx(TRACK * 1e9, abs=2.0)
    assert figures["track_error_uv"] < 2.0


def test_slower_settling_needs_longer():
    fast = tracking.tracking_figures(*record(50e-9), 1.8)["track_needed_ns"]
    slow = tracking.tracking_figures(*record(100e-9), 1.8)["track_needed_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_too_short_tracking_fails():
    with pytest.raises(MeasureError, match="tracking is too short"):
        tracking.tracking_figures(*record(150e-9), 1.8)


def test_static_error_is_no_settling():
    time, track, sampled, output = record(50e-9)
    figures = tracking.tracking_figures(time, track, np.where(track > 0, sampled + 30e-6, sampled), output, 1.8)
    assert figures["track_error_uv"] == pytest.approx(30.0, abs=2.0)
    assert figures["track_needed_ns"] == pytest.approx(1e9 * expected_settling(time, output, 50e-9, 20e-6), abs=2.0)


def test_inverted_capacitor_fails():
    with pytest.raises(MeasureError, match="does not follow the output"):
        tracking.tracking_figures(*record(50e-9, sign=-1.0), 1.8)


def test_few_edges_fail():
    with pytest.raises(MeasureError, match="track edges"):
        tracking.tracking_figures(*record(50e-9, cycles=3), 1.8)
