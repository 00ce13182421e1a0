import math

import numpy as np
import pytest

from visel import tone
from visel.measure import MeasureError


def record(frequency, peak, third, delay=1e-3, periods=6.25, points=3000, sign=1.0, drift=0.0, offset=0.0,
           common=0.9, alarm_at=None):
    """A tone from delay at zero phase, on uneven steps, and an output with a known third harmonic, a drift and
    an offset, at a 1.8 V supply; the supervisor's alarm rises to vdd at alarm_at."""
    stop = delay + periods / frequency
    steps = np.random.default_rng(3).uniform(0.5, 1.5, int(points * periods))
    time = np.concatenate([[0.0], np.cumsum(steps) * stop / steps.sum()])
    phase = 2 * math.pi * frequency * np.clip(time - delay, 0, None)
    stimulus = peak * np.sin(phase)
    output = sign * 0.9 * stimulus + third * np.sin(3 * phase) + drift * time + offset
    alarm = np.zeros_like(time) if alarm_at is None else np.where(time >= alarm_at, 1.8, 0.0)
    return time, output, np.full_like(time, common), stimulus, 1.8, alarm


@pytest.mark.parametrize("frequency", [20.0, 20e3])
def test_known_tone(frequency):
    figures = tone.tone_figures(*record(frequency, 0.35, 0.9 * 0.35 * 1e-3, drift=2e-3, offset=5e-3))
    assert figures["tone_hz"] == pytest.approx(frequency, rel=1e-5)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-4)
    assert figures["thd_pct"] == pytest.approx(0.1, rel=0.01)
    assert figures["out_rms_mv"] == pytest.approx(1e3 * 0.9 * 0.35 / math.sqrt(2), rel=1e-4)


def test_larger_harmonic_reads_larger():
    small = tone.tone_figures(*record(1e3, 0.35, 1e-4))["thd_pct"]
    large = tone.tone_figures(*record(1e3, 0.35, 2e-4))["thd_pct"]
    assert large == pytest.approx(2 * small, rel=0.01)


def test_inverted_output_fails():
    with pytest.raises(MeasureError, match="inverted"):
        tone.tone_figures(*record(1e3, 0.35, 0.0, sign=-1.0))


def test_short_record_fails():
    with pytest.raises(MeasureError, match="rises through zero"):
        tone.tone_figures(*record(1e3, 0.35, 0.0, periods=3.5))


def test_changing_tone_fails():
    time, output, common, stimulus, vdd, alarm = record(1e3, 0.35, 0.0)
    stimulus = np.sin(2 * math.pi * 1e3 * time * (1 + 20 * time))
    with pytest.raises(MeasureError, match="differ"):
        tone.tone_figures(time, output, common, stimulus, vdd, alarm)


def test_restarted_channel_fails():
    with pytest.raises(MeasureError, match="restarted"):
        tone.tone_figures(*record(1e3, 0.35, 0.0, offset=-0.3))


def test_restart_in_the_last_period_fails():
    time, output, common, stimulus, vdd, alarm = record(1e3, 0.35, 0.0)
    output = output + np.where(time > time[-1] - 0.5e-3, 0.3, 0.0)
    with pytest.raises(MeasureError, match="restarted"):
        tone.tone_figures(time, output, common, stimulus, vdd, alarm)


@pytest.mark.parametrize("common", [1.8, 0.84])
def test_channel_away_from_its_common_mode_fails(common):
    with pytest.raises(MeasureError, match="common mode"):
        tone.tone_figures(*record(1e3, 0.35, 0.0, common=common))


def test_alarm_while_the_tone_plays_fails():
    with pytest.raises(MeasureError, match="alarm rose at 3.000 ms"):
        tone.tone_figures(*record(1e3, 0.35, 0.0, alarm_at=3e-3))


def test_alarm_before_the_tone_is_left_alone():
    time, output, common, stimulus, vdd, alarm = record(1e3, 0.35, 0.0)
    alarm = np.where(time < 0.5e-3, 1.8, 0.0)
    figures = tone.tone_figures(time, output, common, stimulus, vdd, alarm)
    assert figures["thd_pct"] < 1e-3


def test_missing_stimulus_fails():
    time, output, common, stimulus, vdd, alarm = record(1e3, 0.35, 0.0)
    with pytest.raises(MeasureError, match="never leaves zero"):
        tone.tone_figures(time, output, common, 0 * stimulus, vdd, alarm)
