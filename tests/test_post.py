import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_ascii_raw, write_binary_raw
from visel import measure, noise_report, raw, sampled, settling

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def sar_clock(time):
    index = np.rint(time / 1e-9).astype(int)
    return np.where(index % 5000 < 1250, VDD, 0.0)


def main_record(folder, gain=1.0, third=0.0, swap=False, drift=0.0, margins=None, drop=None):
    time = np.arange(0, 7e-3, 25e-9)
    stimulus = 0.35355 * np.sin(2 * math.pi * 1e3 * time)
    x = 2 * math.pi * 1e3 * time
    output = gain * 0.35355 * (np.sin(x) + third * np.sin(3 * x)) + drift * (time - 2e-3)
    positive, negative = 0.99 + output / 2, 0.99 - output / 2
    if swap:
        positive, negative = negative, positive
    vectors = {"time": time, "v(csarp)": positive, "v(csarn)": negative, "v(track)": sar_clock(time), "v(stim)": stimulus}
    for stack in sampled.STACKS:
        if stack != drop:
            vectors[f"margin_{stack}"] = (margins or {}).get(stack, np.full_like(time, 0.2))
    write_binary_raw(folder / "main.raw", "Transient Analysis", vectors)


def kicked(time, settled, dip):
    """A margin that holds its settled value but for 50 ns after each rise of the SAR clock."""
    index = np.rint(time / 1e-9).astype(int)
    return np.where(index % 5000 < 50, dip, settled)


def test_main_gain_and_thd(tmp_path):
    main_record(tmp_path, gain=0.5, third=0.002)
    figures = sampled.figures(tmp_path, VDD)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert figures["thd_pct"] == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("drift", [1.0, -1.0])
def test_main_drift_is_its_own_figure(tmp_path, drift):
    main_record(tmp_path, third=5e-4, drift=drift)
    figures = sampled.figures(tmp_path, VDD)
    assert figures["drift_mv_per_ms"] == pytest.approx(drift, rel=1e-4)
    assert figures["thd_pct"] == pytest.approx(0.05, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("stack", ["tail", "sinkn"])
def test_main_headroom_is_the_least_stack_at_the_samples(tmp_path, stack):
    time = np.arange(0, 7e-3, 25e-9)
    margins = {"ncasp": kicked(time, 0.09, 0.005), stack: np.full_like(time, 0.04)}
    main_record(tmp_path, margins=margins)
    figures = sampled.figures(tmp_path, VDD)
    assert figures["headroom_min_mv"] == pytest.approx(40, abs=1e-9)
    assert figures[f"hr_{stack}_mv"] == pytest.approx(40, abs=1e-9)
    assert figures["hr_ncasp_mv"] == pytest.approx(90, abs=1e-9)
    assert figures["headroom_any_time_mv"] == pytest.approx(5, abs=1e-9)


def test_main_headroom_follows_the_tone_trough(tmp_path):
    time = np.arange(0, 7e-3, 25e-9)
    margins = {"pcasp": 0.12 - 0.1 * np.sin(2 * math.pi * 1e3 * time)}
    main_record(tmp_path, margins=margins)
    figures = sampled.figures(tmp_path, VDD)
    assert 20 <= figures["headroom_min_mv"] <= 20.1
    assert figures["hr_pcasp_mv"] == figures["headroom_min_mv"]


def test_main_without_a_margin_fails(tmp_path):
    main_record(tmp_path, drop="cmtail")
    with pytest.raises(measure.MeasureError, match="margin_cmtail"):
        sampled.figures(tmp_path, VDD)


def test_main_without_raw_file_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "visel.sampled"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert "main.raw" in result.stderr


def test_main_swapped_outputs_fail(tmp_path):
    main_record(tmp_path, swap=True)
    with pytest.raises(measure.MeasureError, match="inverted"):
        sampled.figures(tmp_path, VDD)


def test_main_short_record_fails(tmp_path):
    time = np.arange(0, 1.5e-3, 25e-9)
    write_binary_raw(tmp_path / "main.raw", "Transient Analysis",
                     {"time": time, "v(csarp)": time, "v(csarn)": time, "v(track)": sar_clock(time), "v(stim)": time})
    with pytest.raises(measure.MeasureError, match="400 needed"):
        sampled.figures(tmp_path, VDD)


def startup_record(folder, final_common, tau=30e-6, enabled_first=False):
    time = np.arange(0, 2e-3, 50e-9)
    enable = np.where(time < 20e-6, 0.0, VDD)
    if enabled_first:
        enable = np.where(time < 10e-6, VDD, enable)
    after = np.clip(time - 20e-6, 0, None)
    common = np.where(time < 20e-6, 0.0, final_common * (1 - np.exp(-after / tau)))
    differential = np.where(time < 20e-6, 0.0, 0.1 * np.exp(-after / tau))
    write_ascii_raw(folder / "startup.raw", "Transient Analysis",
                    {"time": time, "v(csarp)": common + differential / 2, "v(csarn)": common - differential / 2,
                     "v(track)": sar_clock(time), "v(en)": enable})


def test_startup_settles(tmp_path):
    startup_record(tmp_path, 0.9)
    figures = settling.figures(tmp_path, VDD)
    exact = 30 * math.log(0.9 / 0.01)
    assert exact <= figures["settle_us"] <= exact + 5.0
    assert figures["cm_final_v"] == pytest.approx(0.9, abs=1e-3)


def test_startup_counts_from_the_rise_after_a_power_down(tmp_path):
    startup_record(tmp_path, 0.9, enabled_first=True)
    exact = 30 * math.log(0.9 / 0.01)
    assert exact <= settling.figures(tmp_path, VDD)["settle_us"] <= exact + 5.0


def test_startup_with_two_rises_fails(tmp_path):
    startup_record(tmp_path, 0.9)
    plot = raw.last_plot(tmp_path / "startup.raw", "Transient")
    enable = plot["v(en)"].copy()
    enable[(plot["time"] > 1.0e-3) & (plot["time"] < 1.02e-3)] = 0.0
    write_ascii_raw(tmp_path / "startup.raw", "Transient Analysis", dict(plot, **{"v(en)": enable}))
    with pytest.raises(measure.MeasureError, match="rises 2 times"):
        settling.figures(tmp_path, VDD)


def test_startup_at_a_wrong_common_mode_fails(tmp_path):
    startup_record(tmp_path, 0.66)
    with pytest.raises(measure.MeasureError, match="common mode"):
        settling.figures(tmp_path, VDD)


def test_post_without_run_folder_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "visel.settling"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and result.stdout == ""


def test_post_with_garbled_raw_exits_non_zero(tmp_path):
    (tmp_path / "startup.raw").write_text("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "visel.settling"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""


def noise_record(folder, pair=3e-8, fold=4e-8, resistor=1e-8):
    frequency = np.logspace(math.log10(20), math.log10(20e3), 101)
    flat = np.ones_like(frequency)
    vectors = {
        "frequency": frequency,
        "onoise.m.xdut.xcore.xota.xmpairp.msky130_fd_pr__pfet_01v8": pair * flat,
        "onoise.m.xdut.xcore.xota.xmpairp.msky130_fd_pr__pfet_01v8.id": pair * flat,
        "onoise.m.xdut.xcore.xota.xmfold1.msky130_fd_pr__nfet_01v8": fold * flat,
        "onoise_r.xdut.xframe.xresp.xr1.rbody": resistor * flat,
        "onoise_r.xdut.xframe.xresp.xr1.rbody_thermal": resistor * flat,
        "onoise_spectrum": math.sqrt(pair ** 2 + fold ** 2 + resistor ** 2) * flat,
    }
    write_ascii_raw(folder / "noise.raw", "Noise Spectral Density Curves", vectors)
    return math.sqrt(frequency[-1] - frequency[0])


def test_noise_groups_from_a_run(tmp_path):
    root_band = noise_record(tmp_path)
    figures = noise_report.figures(tmp_path)
    assert figures["noise_ota_fold_uv"] == pytest.approx(4e-8 * root_band * 1e6, rel=1e-9)
    assert figures["noise_ota_pair_uv"] == pytest.approx(3e-8 * root_band * 1e6, rel=1e-9)
    assert figures["noise_pseudores_uv"] == pytest.approx(1e-8 * root_band * 1e6, rel=1e-9)
    assert list(figures)[0] == "noise_ota_fold_uv"


def test_noise_groups_that_miss_a_source_fail(tmp_path):
    noise_record(tmp_path)
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "noise.raw").write_text(text.replace("onoise.m.xdut.xcore.xota.xmfold1.msky130_fd_pr__nfet_01v8\t",
                                                     "inoise_other\t"))
    with pytest.raises(measure.MeasureError, match="add to"):
        noise_report.figures(tmp_path)


def test_noise_groups_of_the_extracted_core():
    assert noise_report.group_of("onoise.m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8") == "core"
    assert noise_report.group_of("onoise_r.xdut.xcore.x3.rbody") == "core"
    assert noise_report.group_of("onoise.m.xdut.xcore.xota.xmpairp.msky130_fd_pr__pfet_01v8") == "ota_pair"
    assert noise_report.group_of("onoise.m.xdut.xcore.xcmfb.xmcma.msky130_fd_pr__nfet_01v8") == "cmfb"
