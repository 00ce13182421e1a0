import math

import numpy as np
import pytest

from visel import measure

RATE, TONE, COUNT = 200e3, 1e3, 1000


def tone_record(amplitude, third=0.0, second=0.0, phase=0.0, offset=0.0, drift=0.0):
    t = np.arange(COUNT) / RATE
    x = 2 * math.pi * TONE * t + phase
    return offset + drift * t + amplitude * (np.sin(x) + third * np.sin(3 * x) + second * np.cos(2 * x))


def test_gain_of_two_and_one_percent_thd():
    gain_db, thd_pct, phase, _ = measure.gain_and_thd(tone_record(0.7, third=0.01), tone_record(0.35), RATE, TONE)
    assert gain_db == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert thd_pct == pytest.approx(1.0, rel=1e-9)
    assert phase == pytest.approx(0, abs=1e-9)


def test_thd_sums_harmonics_in_power():
    _, thd_pct, _, _ = measure.gain_and_thd(tone_record(1, third=0.003, second=0.004, offset=0.9), tone_record(1), RATE, TONE)
    assert thd_pct == pytest.approx(0.5, rel=1e-9)


def test_phase_lag_is_reported():
    _, _, phase, _ = measure.gain_and_thd(tone_record(1, phase=-0.1), tone_record(1), RATE, TONE)
    assert phase == pytest.approx(-math.degrees(0.1), rel=1e-9)


@pytest.mark.parametrize("drift", [1.0, -1.0, 2.0])
def test_drift_is_fitted_and_not_counted_as_harmonics(drift):
    # 1 V/s is 1 mV/ms, the drift seen at ff_hot, against 0.05% of third harmonic
    gain_db, thd_pct, phase, fitted = measure.gain_and_thd(tone_record(0.35355, third=5e-4, drift=drift, offset=0.01),
                                                           tone_record(0.35355), RATE, TONE)
    assert fitted == pytest.approx(drift, rel=1e-9)
    assert thd_pct == pytest.approx(0.05, rel=1e-6)
    assert gain_db == pytest.approx(0, abs=1e-9)
    assert phase == pytest.approx(0, abs=1e-9)


def test_unwindowed_spectrum_of_a_drift_reads_as_distortion():
    record = tone_record(0.35355, third=5e-4, drift=1.0)
    spectrum = np.fft.rfft(record - record.mean())
    cycles = int(COUNT * TONE / RATE)
    harmonics = [abs(spectrum[order * cycles]) for order in range(2, 10)]
    assert 100 * math.sqrt(sum(h ** 2 for h in harmonics)) / abs(spectrum[cycles]) > 1.2 * 0.05


def test_drift_on_the_reference_does_not_move_the_output_drift():
    _, _, _, fitted = measure.gain_and_thd(tone_record(1), tone_record(1, drift=3.0), RATE, TONE)
    assert fitted == pytest.approx(0, abs=1e-9)


def test_inverted_output_fails():
    with pytest.raises(measure.MeasureError, match="inverted"):
        measure.gain_and_thd(-tone_record(1), tone_record(1), RATE, TONE)


def test_incoherent_record_fails():
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.gain_and_thd(tone_record(1)[:999], tone_record(1)[:999], RATE, TONE)


def test_samples_that_are_not_numbers_fail():
    record = tone_record(1)
    record[500] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.gain_and_thd(record, tone_record(1), RATE, TONE)


def test_records_of_unequal_length_fail():
    with pytest.raises(measure.MeasureError, match="samples"):
        measure.gain_and_thd(tone_record(1), tone_record(1)[:800], RATE, TONE)


def test_too_short_a_record_fails():
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.gain_and_thd(tone_record(1)[:40], tone_record(1)[:40], RATE, TONE)


def test_silent_output_fails():
    with pytest.raises(measure.MeasureError, match="no tone"):
        measure.gain_and_thd(np.zeros(COUNT), tone_record(1), RATE, TONE)


def test_falling_edges_only():
    index = np.arange(10001)
    time = index * 1e-9
    clock = np.where(index % 5000 < 1250, 1.8, 0.0)
    edges = measure.falling_edges(time, clock, 0.9)
    assert np.allclose(edges, [1249.5e-9, 6249.5e-9], rtol=0, atol=1e-13)


def test_sar_samples_take_the_held_value_not_the_reset():
    index = np.arange(20001)
    time = index * 1e-9
    track = np.where(index % 5000 < 1250, 1.8, 0.0)
    held = 1.0 + 0.1 * (index // 5000)
    wave = np.where(index % 5000 < 4200, held, 0.9)
    instants = measure.sar_instants(time, track, 0.9, 100e-9)
    values = measure.sample(time, wave, instants)
    assert np.allclose(values, [1.0, 1.1, 1.2, 1.3])


def test_sample_outside_record_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([1.5]))


def exponential(tau_common, tau_differential):
    time = np.linspace(0, 2e-3, 20001)
    start = 20e-6
    after = np.clip(time - start, 0, None)
    common = 0.99 + np.where(time < start, -0.99, -0.99 * np.exp(-after / tau_common))
    differential = np.where(time < start, 0.0, 0.2 * np.exp(-after / tau_differential))
    return time, common, differential, start


@pytest.mark.parametrize("tau_common, tau_differential", [(50e-6, 10e-6), (10e-6, 50e-6)])
def test_settle_time_takes_the_later_of_both(tau_common, tau_differential):
    time, common, differential, start = exponential(tau_common, tau_differential)
    settle, final = measure.settle_time(time, common, differential, start, 10e-3, 10e-3)
    expected = max(tau_common * math.log(0.99 / 10e-3), tau_differential * math.log(0.2 / 10e-3))
    assert settle == pytest.approx(expected, abs=2e-7)
    assert final == pytest.approx(0.99, abs=1e-9)


def test_settle_time_fails_on_a_stuck_output():
    time, common, differential, start = exponential(50e-6, 10e-6)
    with pytest.raises(measure.MeasureError, match="from zero"):
        measure.settle_time(time, common, differential + 0.05, start, 10e-3, 10e-3)


def test_settle_time_fails_while_still_moving():
    time = np.linspace(0, 2e-3, 2001)
    common = 0.5 + 0.2 * time / 2e-3
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settle_time(time, common, np.zeros_like(time), 0.0, 10e-3, 10e-3)


@pytest.mark.parametrize("supply, final, good", [(1.8, 0.9, True), (1.8, 0.955, False), (1.8, 0.845, False),
                                                  (1.62, 0.81, True), (1.98, 0.9, False), (1.98, 0.99, True)])
def test_common_mode_against_the_supply(supply, final, good):
    if good:
        measure.check_common_mode(final, supply)
    else:
        with pytest.raises(measure.MeasureError, match="common mode"):
            measure.check_common_mode(final, supply)


def test_integrate_white_noise():
    frequency = np.logspace(math.log10(20), math.log10(20e3), 200)
    assert measure.integrate(frequency, np.full_like(frequency, 1e-8)) == pytest.approx(1e-8 * math.sqrt(19980), rel=1e-9)


def test_integrate_flicker_noise():
    frequency = np.logspace(math.log10(20), math.log10(20e3), 4001)
    density = np.sqrt(1e-12 / frequency)
    assert measure.integrate(frequency, density) == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-4)


def test_negative_density_fails():
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.integrate(np.array([1.0, 2.0]), np.array([1.0, -1.0]))


def test_noise_groups_add_in_power():
    frequency = np.array([0.0, 1.0])
    contributions = {"a1": np.array([3.0, 3.0]), "a2": np.array([4.0, 4.0]), "b1": np.array([1.0, 1.0])}
    groups = [("a", lambda name: name.startswith("a")), ("b", lambda name: name.startswith("b"))]
    assert measure.noise_groups(frequency, contributions, groups) == pytest.approx({"a": 5.0, "b": 1.0})


def test_noise_source_outside_every_group_fails():
    with pytest.raises(measure.MeasureError, match="0 groups"):
        measure.noise_groups(np.array([0.0, 1.0]), {"c": np.ones(2)}, [("a", lambda name: name == "a")])


def test_least_margins_names_the_least_in_either_order():
    time = np.linspace(0, 1, 101)
    low, high = np.full(101, 0.03), 0.2 + 0.1 * time
    instants = np.array([0.25, 0.5, 0.75])
    for margins in ({"a": low, "b": high}, {"b": high, "a": low}):
        least, worst = measure.least_margins(time, margins, instants)
        assert worst == "a"
        assert least == pytest.approx({"a": 0.03, "b": 0.225})


def test_least_margins_with_a_garbled_margin_fail():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.least_margins(time, {"a": np.full(101, np.nan)}, np.array([0.5]))
    with pytest.raises(measure.MeasureError, match="length"):
        measure.least_margins(time, {"a": np.ones(100)}, np.array([0.5]))
    with pytest.raises(measure.MeasureError, match="no margin"):
        measure.least_margins(time, {}, np.array([0.5]))


def settle_line(starts, width=20e-6, length=6e-3, step=1e-6):
    time = np.arange(0, length, step)
    line = np.zeros_like(time)
    for start in starts:
        line[(time >= start) & (time < start + width)] = 1.8
    return time, line


def test_restarts_after_the_start_up_are_counted():
    time, line = settle_line([0.0, 1.5e-3, 3.25e-3])
    assert measure.count_restarts(time, line, 1.8, after=0.1e-3) == 2
    assert measure.count_restarts(time, line, 1.8) == 2


def test_a_restart_seen_by_one_point_of_a_coarse_step_counts():
    time, line = settle_line([2e-3], width=20e-6, step=10e-6)
    assert measure.count_restarts(time, line, 1.8) == 1


def test_no_restart_reads_zero():
    time, line = settle_line([])
    assert measure.count_restarts(time, line, 1.8) == 0


def test_restart_count_outside_the_record_fails():
    time, line = settle_line([1e-3])
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.count_restarts(time, line, 1.8, after=7e-3)


def test_restart_count_of_a_garbled_line_fails():
    time, line = settle_line([1e-3])
    line[5] = np.inf
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.count_restarts(time, line, 1.8)
