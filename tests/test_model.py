import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_ascii_raw
from visel import raw
from visel.model import blocks
from visel.model import equations as eq
from visel.model.equations import ModelError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


# TRANSFER
def test_feedback_factor_of_a_capacitor_network():
    cf, c0, cx, resistance = 2.5e-12, 3.33e-12, 2.0e-12, 1e12
    high = eq.feedback_factor(2j * math.pi * 1e6, resistance, cf, c0, cx)
    assert high.real == pytest.approx(cf / (cf + c0 + cx), rel=1e-6)
    assert abs(eq.feedback_factor(2j * math.pi * 1e-6, resistance, cf, c0, cx)) == pytest.approx(1, rel=1e-4)
    corner = 1 / (2 * math.pi * resistance * (cf + c0 + cx))
    assert abs(eq.feedback_factor(2j * math.pi * corner, resistance, cf, c0, 0.0)) > high.real


def test_closed_loop_is_one_over_beta_with_a_large_gain():
    beta = 2.5 / 7.83
    assert abs(eq.closed_loop(1e6, beta)) == pytest.approx(1 / beta, rel=1e-5)
    assert abs(eq.closed_loop(10.0, beta)) == pytest.approx(10 / (1 + 10 * beta), rel=1e-12)


def test_differential_feedback_takes_the_mean_of_the_sides():
    s = 2j * math.pi * 1e3
    both = eq.differential_feedback(s, 1e15, 2e-12, 2e-12, 6e-12)
    assert both.real == pytest.approx(0.5 * (0.5 + 0.25), rel=1e-6)


def test_signal_gain_is_cmain_over_cf_when_matched():
    assert eq.signal_gain(2.5e-12, 2.5e-12, 2.83e-12, 5.33e-12) == pytest.approx(1.0, rel=1e-9)
    assert eq.signal_gain(2.5e-12, 5e-12, 2.83e-12, 5.33e-12) == pytest.approx(0.5, rel=1e-9)


def test_common_mode_conversion_follows_the_miss_and_its_sign():
    assert eq.cm_to_dm(2.5e-12, 2.5e-12, 5e-12, 5e-12) == 0
    # a = 2.5/8.5 on inn, b = 2.5/7.5 on inp: 2 (b - a) / (a + b)
    value = eq.cm_to_dm(2.5e-12, 2.5e-12, 5e-12, 6e-12)
    assert value == pytest.approx(2 * (1 / 3 - 5 / 17) / (1 / 3 + 5 / 17), rel=1e-9)
    assert eq.cm_to_dm(2.5e-12, 2.5e-12, 6e-12, 5e-12) == pytest.approx(-value, rel=0.1)


def test_psrr_adds_every_mismatch_at_its_worst_sign():
    assert eq.psrr_db(1.0, 0.01, [0.01]) == pytest.approx(80.0)
    assert eq.psrr_db(1.0, 0.01, [0.01, -0.01]) == pytest.approx(80.0 - 20 * math.log10(2))
    with pytest.raises(ModelError):
        eq.psrr_db(1.0, 0.0, [0.01])


def test_ota_poles_of_a_two_pole_gain():
    frequency = np.logspace(0, 9, 400)
    gain = eq.ota_gain(2j * math.pi * frequency, 3000.0, [2.4e3, 7e6])
    a0, dominant, second, unity = eq.ota_poles(frequency, gain)
    assert a0 == pytest.approx(3000, rel=1e-6)
    assert dominant == pytest.approx(2.4e3, rel=0.01)
    assert second == pytest.approx(7e6, rel=0.05)
    with pytest.raises(ModelError):
        eq.ota_poles(frequency, -gain)


def test_intrinsic_gain_removes_the_sense_load():
    # gm 1 mS; own 300 Mohm against 4.4 Mohm of sense resistors
    own, sense = 300e6, 4.4e6
    loaded = 1 / (1 / own + 1 / sense)
    assert eq.intrinsic_gain(1e-3 * loaded, loaded, sense) == pytest.approx(1e-3 * own, rel=1e-9)
    with pytest.raises(ModelError):
        eq.intrinsic_gain(1.0, 5e6, 4.4e6)


# NOISE
def test_white_noise_integral():
    grid = eq.band_grid()
    assert eq.integrate(grid, np.full(grid.size, 4e-16)) == pytest.approx(4e-16 * (20e3 - 20), rel=1e-9)


def test_flicker_noise_integral():
    grid = eq.band_grid()
    assert eq.integrate(grid, 1e-12 / grid) == pytest.approx(1e-12 * math.log(1000), rel=1e-5)


def test_integral_rejects_a_bad_density():
    grid = eq.band_grid(10)
    with pytest.raises(ModelError):
        eq.integrate(grid, -np.ones(10))
    with pytest.raises(ModelError):
        eq.integrate(grid[::-1], np.ones(10))


def test_pseudores_density_integrates_to_its_closed_form():
    grid = eq.band_grid(20000)
    for resistance in (1.4e11, 2e12, 2e13):
        numeric = eq.integrate(grid, eq.pseudores_density(grid, 300.0, resistance, 2.5e-12))
        assert numeric == pytest.approx(eq.pseudores_noise(300.0, resistance, 2.5e-12), rel=1e-4)


def test_pseudores_noise_in_band_is_the_current_over_cf():
    # far above the corner: 4kT/R / (2 pi f Cf)^2, integrated from 20 Hz to 20 kHz
    resistance, cf, temperature = 2e12, 2.5e-12, 300.0
    expected = 4 * eq.BOLTZMANN * temperature / resistance / (2 * math.pi * cf) ** 2 * (1 / 20 - 1 / 20e3)
    assert eq.pseudores_noise(temperature, resistance, cf) == pytest.approx(expected, rel=2e-3)


def test_effective_resistance():
    frequency = np.logspace(0, 5, 51)
    assert eq.effective_resistance(frequency, np.full(51, 0.5e-12)) == pytest.approx(2e12, rel=1e-6)
    rising = 0.5e-12 * (1 + frequency / 1e3)
    falling = 0.5e-12 * (1 + 1e3 / frequency)
    assert eq.effective_resistance(frequency, rising) > eq.effective_resistance(frequency, falling)


def test_log_interpolation_is_exact_on_a_power_law():
    grid = np.logspace(1, 5, 9)
    assert eq.log_interpolate(np.array([20.0, 3e3]), grid, 1 / grid) == pytest.approx([1 / 20, 1 / 3e3])
    with pytest.raises(ModelError):
        eq.log_interpolate(np.array([5.0]), grid, 1 / grid)


# DISTORTION
def test_thd_of_a_cubic_at_a_known_amplitude():
    a3, amplitude = -0.02, 1.2
    cubic = np.polynomial.Polynomial([0, 1, 0, a3])
    third = abs(a3) * amplitude ** 3 / 4
    first = amplitude + 3 * a3 * amplitude ** 3 / 4
    assert eq.thd(cubic, amplitude) == pytest.approx(third / first, rel=1e-9)
    assert eq.output_rms(cubic, amplitude) == pytest.approx(first / math.sqrt(2), rel=1e-9)


def test_thd_of_a_square_law_at_a_known_amplitude():
    square = np.polynomial.Polynomial([0, 1, 0.05])
    assert eq.thd(square, 0.5) == pytest.approx(0.05 * 0.25 / 2 / 0.5, rel=1e-9)


def test_amplitude_at_thd_of_a_cubic():
    # THD of x - a x^3 is (a A^2 / 4) / (1 - 3 a A^2 / 4), which is 1% at A^2 = 0.04 / (1.03 a)
    cubic = np.polynomial.Polynomial([0, 1, 0, -0.01])
    amplitude = eq.amplitude_at_thd(cubic, 0.01, 5.0)
    assert amplitude == pytest.approx(math.sqrt(0.04 / 1.03 / 0.01), rel=1e-4)
    with pytest.raises(ModelError):
        eq.amplitude_at_thd(cubic, 0.01, 1.0)


def test_amplitude_for_output():
    line = np.polynomial.Polynomial([0, 0.5])
    assert eq.amplitude_for_output(line, 0.25, 2.0) == pytest.approx(0.25 * math.sqrt(2) / 0.5, rel=1e-6)
    with pytest.raises(ModelError):
        eq.amplitude_for_output(line, 0.25, 0.5)


def sweep(levels, thd_of_level, frequency=1e3, points=4000):
    """A stepped tone, one period a level, with a third harmonic giving the THD asked for."""
    time = np.arange(points * len(levels) + 1) / (points * frequency)
    index = np.minimum((time * frequency).astype(int), len(levels) - 1)
    peak = np.sqrt(2) * np.asarray(levels)[index]
    phase = 2 * math.pi * frequency * time
    stimulus = peak * np.sin(phase)
    third = np.array([thd_of_level(level) for level in levels])[index]
    output = stimulus + peak * third * np.sin(3 * phase)
    return time, stimulus, output


def test_sweep_levels_read_each_period():
    levels = [0.25, 0.5, 0.75]
    time, stimulus, output = sweep(levels, lambda level: 0.001 * level)
    found, distortion = eq.sweep_levels(time, stimulus, output, 1e3, 3)
    assert found == pytest.approx(levels, rel=1e-4)
    assert distortion == pytest.approx([0.00025, 0.0005, 0.00075], rel=1e-3)
    with pytest.raises(ModelError):
        eq.sweep_levels(time, stimulus, output, 1e3, 4)


def test_level_at_thd_interpolates_in_log():
    assert eq.level_at_thd([0.5, 0.6, 0.7], [0.001, 0.005, 0.02], 0.01) == pytest.approx(0.65, rel=1e-9)
    assert eq.level_at_thd([0.5, 0.6, 0.7], [0.001, 0.02, 0.005], 0.01) == pytest.approx(0.5 + 0.1 * math.log(10) / math.log(20))


def test_level_at_thd_takes_the_last_good_level_when_the_loop_collapses():
    assert eq.level_at_thd([0.4, 0.5, 0.37], [0.0004, 0.001, 0.5], 0.01) == 0.5


def test_level_at_thd_fails_without_clipping():
    with pytest.raises(ModelError):
        eq.level_at_thd([0.4, 0.5], [0.0004, 0.001], 0.01)
    with pytest.raises(ModelError):
        eq.level_at_thd([0.4, 0.5], [0.02, 0.03], 0.01)


def test_dynamic_range():
    assert eq.dynamic_range_db(0.9, 9e-6) == pytest.approx(100.0)
    with pytest.raises(ModelError):
        eq.dynamic_range_db(0.9, 0.0)


# BLOCK RESULTS
def test_device_roles_of_the_core():
    devices = blocks.core_devices((CASES / "model_core.spice").read_text())
    roles = {path: blocks.role(cell, nodes) for path, cell, nodes, _ in devices}
    assert roles["xcore.x0"] == ("pair", "p")
    assert roles["xcore.x1"] == ("pair", "n")
    assert roles["xcore.x2"] == ("fold", "p")
    assert roles["xcore.x3"] == ("mirror", "p")
    assert roles["xcore.x4"] == ("ncas", "p")
    assert roles["xcore.x5"] == ("pcas", "p")
    assert roles["xcore.x6"] == ("load", "p")
    assert roles["xcore.x7"] == ("bleed", "p")
    assert roles["xcore.x8"] == ("steer", "p")
    assert roles["xcore.x9"] == ("tail", "")
    assert roles["xcore.x10"] == ("dummy", "")
    assert roles["xcore.x11"] == ("fold", "p")
    assert roles["xcore.x12"] == ("bleed", "p")
    assert roles["xcore.x13"] == ("sense", "")
    assert roles["xcore.x14"] == ("cmfb", "")
    assert roles["xcore.x16"] == ("detector", "")
    assert roles["xcore.x17"] == ("overflow", "p")
    lines = blocks.device_lines(devices)
    assert "let i_pair = abs(@m.xcore.x0.msky130_fd_pr__pfet_01v8[id])" in lines
    assert "let i_overflow = abs(@m.xcore.x17.msky130_fd_pr__pfet_01v8[id])" in lines
    assert "let fold_m = @m.xcore.x2.msky130_fd_pr__nfet_01v8[m]" in lines
    plain = blocks.plain_lines(devices)
    assert "alter @r.xcore.x11.rbody[m] = $plain_scale" in plain
    assert "x7" not in plain and "x0." not in plain


def test_sense_strips():
    devices = blocks.core_devices((CASES / "model_core.spice").read_text())
    with pytest.raises(ModelError):
        blocks.sense_strips(devices)
    strip = devices[[path for path, *_ in devices].index("xcore.x13")]
    assert blocks.sense_strips(devices + [("xcore.x99",) + strip[1:]]) == (401.0, 1)
    longer = ("xcore.x99", strip[1], strip[2], {"l": "402"})
    with pytest.raises(ModelError):
        blocks.sense_strips(devices + [longer])


def test_a_core_without_bleed_fails():
    text = (CASES / "model_core.spice").read_text().replace("vb_bleed xota_sbleedp", "vb_tail xota_sbleedp")
    text = text.replace("xota_ssteerp steer", "xota_ssteerp vb_tail")
    with pytest.raises(ModelError):
        blocks.device_lines(blocks.core_devices(text))


def test_a_netlist_without_core_fails():
    with pytest.raises(ModelError):
        blocks.core_devices(".subckt ota a b\n.ends\n")


def test_noise_vector_names():
    assert blocks.noise_source("onoise.m.xcore.x17.msky130_fd_pr__nfet_01v8") == ("xcore.x17", "total")
    assert blocks.noise_source("onoise.m.xcore.x17.msky130_fd_pr__nfet_01v8.1overf") == ("xcore.x17", "flicker")
    assert blocks.noise_source("onoise.m.xcore.x17.msky130_fd_pr__nfet_01v8.id") == (None, None)
    assert blocks.noise_source("onoise_r.xcore.x9.x0.rbody") == ("xcore.x9", "total")
    assert blocks.noise_source("onoise_r.xcore.x9.x0.rbody_thermal") == (None, None)
    assert blocks.noise_source("onoise_spectrum") == (None, None)


def test_a_missing_figure_fails():
    with pytest.raises(ModelError, match="printed no k"):
        blocks.need({"i_pair": 5e-5}, ["i_pair", "k"], "ota")


def test_a_garbled_or_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        blocks.plot(CASES, "model_garbled_raw.txt", "AC")
    with pytest.raises(raw.RawError):
        blocks.plot(tmp_path, "pseudores_ac.raw", "AC")
    write_ascii_raw(tmp_path / "pseudores_ac.raw", "AC Analysis", {"frequency": np.array([1.0, 2.0], complex)},
                    complex_values=True)
    with pytest.raises(ModelError):
        blocks.vector(blocks.plot(tmp_path, "pseudores_ac.raw", "AC"), "yre", "pseudores_ac.raw")


def fake_ngspice(folder, text, code=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{text}\nLOG\nexit {code}\n")
    script.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}:{os.environ['PATH']}"}


@pytest.mark.parametrize("log, code", [
    ("cf_pf = 2.5\nError: no such parameter cggb.", 0),
    ("cf_pf = 2.5\nc0_pf = 3.3", 1),
    ("Note: Transient op started\ncf_pf = 2.5\nc0_pf = 3.3", 0),
])
def test_a_failed_block_run_fails(tmp_path, monkeypatch, log, code):
    environment = fake_ngspice(tmp_path, log, code)
    monkeypatch.setenv("PATH", environment["PATH"])
    values = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(ModelError):
        blocks.run("passives.sp", values, {"vin_dc": 0.4, "cf_w": 35.25, "cf_l": 35.25})


def test_a_block_run_reads_its_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "Note: Dynamic gmin stepping failed\ncf_pf = 2.5\nc0_pf = 3.3")["PATH"])
    values = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path)}
    figures = blocks.run("passives.sp", values, {"vin_dc": 0.4, "cf_w": 35.25, "cf_l": 35.25})
    assert figures == {"cf_pf": 2.5, "c0_pf": 3.3}
    deck = (tmp_path / "model_passives.sp").read_text()
    assert ".include header.spice" in deck and ".param vin_dc=0.4 cf_w=35.25 cf_l=35.25" in deck


def test_a_parameter_the_deck_lacks_fails(tmp_path):
    values = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(ModelError):
        blocks.fill("passives.sp", values, {"stim_scale": 1.0})


def test_the_bench_without_signoff_fails_with_a_message():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "visel.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "=" not in result.stdout
