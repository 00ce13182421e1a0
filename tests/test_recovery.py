import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_binary_raw
from visel import measure, recovery

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PEAK = 0.35355


def sar_clock(time):
    index = np.rint(time / 1e-9).astype(int)
    return np.where(index % 5000 < 1250, VDD, 0.0)


def segment(time, start, stop, value, default):
    return np.where((time >= start) & (time < stop), value, default)


def event_record(folder, gain_after=1.0, offset_after=0.0, cm_after=0.0, third_after=0.0,
                 supply_after=VDD, second=None, burst_until=0.0):
    """Tone of gain 1 from 0 to 2 ms; from 2 ms the given gain, offset, common-mode error, third harmonic and
    supply. second, a dict of the same keys, changes the stretch from 4 ms."""
    time = np.arange(0, 6e-3, 25e-9)
    x = 2 * math.pi * 1e3 * time
    stimulus = PEAK * np.sin(x) * np.where(time < burst_until, 10.0, 1.0)
    stretches = [(2e-3, 6e-3, dict(gain=gain_after, offset=offset_after, cm=cm_after, third=third_after,
                                   supply=supply_after))]
    if second:
        stretches.append((4e-3, 6e-3, {**stretches[0][2], **second}))
    gain, offset, cm, third = (np.ones_like(time), np.zeros_like(time), np.zeros_like(time), np.zeros_like(time))
    supply = np.full_like(time, VDD)
    for start, stop, values in stretches:
        gain = segment(time, start, stop, values["gain"], gain)
        offset = segment(time, start, stop, values["offset"], offset)
        cm = segment(time, start, stop, values["cm"], cm)
        third = segment(time, start, stop, values["third"], third)
        supply = segment(time, start, stop, values["supply"], supply)
    differential = gain * PEAK * (np.sin(x) + third * np.sin(3 * x)) + offset
    common = 0.5 * supply + cm
    write_binary_raw(folder / "event.raw", "Transient Analysis",
                     {"time": time, "v(csarp)": common + differential / 2, "v(csarn)": common - differential / 2,
                      "v(track)": sar_clock(time), "v(stim)": stimulus, "v(vdd)": supply})


def test_figures_of_one_window_after(tmp_path):
    event_record(tmp_path, gain_after=0.5, offset_after=4e-3, cm_after=-0.03, third_after=0.002)
    figures = recovery.figures("event.raw", 0.5e-3, [2.5e-3], tmp_path, VDD)
    assert figures["gain_before_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_change_db"] == pytest.approx(-20 * math.log10(0.5), abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(4.0, rel=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(30.0, rel=1e-6)
    assert figures["thd_pct"] == pytest.approx(0.2, rel=1e-3)


def test_common_mode_follows_the_supply_of_its_window(tmp_path):
    event_record(tmp_path, supply_after=1.62)
    figures = recovery.figures("event.raw", 0.5e-3, [2.5e-3], tmp_path, VDD)
    assert figures["cm_error_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2e-3, 8e-3), (8e-3, 2e-3)])
def test_worst_of_two_windows_in_both_orders(tmp_path, first, second):
    event_record(tmp_path, offset_after=first, second={"offset": second})
    figures = recovery.figures("event.raw", 0.5e-3, [2.5e-3, 4.5e-3], tmp_path, VDD)
    assert figures["offset_mv"] == pytest.approx(8.0, rel=1e-6)


def test_negative_offset_counts_by_magnitude(tmp_path):
    event_record(tmp_path, offset_after=-6e-3)
    assert recovery.figures("event.raw", 0.5e-3, [2.5e-3], tmp_path, VDD)["offset_mv"] == pytest.approx(6.0, rel=1e-6)


def test_window_across_a_supply_step_fails(tmp_path):
    event_record(tmp_path, supply_after=1.62)
    with pytest.raises(measure.MeasureError, match="overlaps"):
        recovery.figures("event.raw", 0.5e-3, [1.5e-3], tmp_path, VDD)


def test_window_inside_the_burst_fails(tmp_path):
    event_record(tmp_path, burst_until=3e-3)
    with pytest.raises(measure.MeasureError, match="overlaps"):
        recovery.figures("event.raw", 3.5e-3, [2.0e-3], tmp_path, VDD)


def test_window_past_the_record_fails(tmp_path):
    event_record(tmp_path)
    with pytest.raises(measure.MeasureError, match="SAR samples"):
        recovery.figures("event.raw", 0.5e-3, [5.5e-3], tmp_path, VDD)


def test_missing_raw_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "visel.recovery", "event.raw", "0.5e-3", "2.5e-3"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such raw file" in done.stderr
    assert "=" not in done.stdout


def test_missing_window_argument_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "visel.recovery", "event.raw", "0.5e-3"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""},
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_windows_taken_from_the_event_time(tmp_path):
    event_record(tmp_path, offset_after=5e-3)
    done = subprocess.run([sys.executable, "-m", "visel.recovery", "event.raw", "--event", "1.5e-3", "-0.001",
                           "0.001"], cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["offset_mv"]) == pytest.approx(5.0, rel=1e-6)


def test_event_time_moves_both_windows():
    options = recovery.arguments(["event.raw", "--event", "2e-3", "-0.001", "0.001", "0.003"])
    assert options.before == pytest.approx(1e-3)
    assert options.after == pytest.approx([3e-3, 5e-3])


def test_empty_event_time_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "visel.recovery", "event.raw", "--event", "", "-0.001", "0.001"],
                          cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def slow_record(folder, tone=100.0, offset_after=0.0, third_after=0.0, restarts=()):
    """SAR held in tracking: continuous outputs, a tone of gain 1, and from 30 ms the given offset and third
    harmonic. The settle line rises once for each restart time given."""
    time = np.arange(0, 60e-3, 2e-6)
    x = 2 * math.pi * tone * time
    after = time >= 30e-3
    differential = PEAK * (np.sin(x) + np.where(after, third_after, 0) * np.sin(3 * x)) + np.where(after, offset_after, 0)
    settle = np.zeros_like(time)
    for start in restarts:
        settle[(time >= start) & (time < start + 20e-6)] = VDD
    write_binary_raw(folder / "slow.raw", "Transient Analysis",
                     {"time": time, "v(csarp)": 0.9 + differential / 2, "v(csarn)": 0.9 - differential / 2,
                      "v(stim)": PEAK * np.sin(x), "v(vdd)": np.full_like(time, VDD),
                      "v(xdut.xframe.settle)": settle})


def test_tracking_windows_of_a_slow_tone(tmp_path):
    slow_record(tmp_path, offset_after=3e-3, third_after=0.001)
    figures = recovery.figures("slow.raw", 5e-3, [35e-3], tmp_path, VDD, tone=100.0, tracking=True)
    assert figures["offset_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["thd_pct"] == pytest.approx(0.1, rel=1e-3)
    assert figures["gain_change_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("restarts, count", [((), 0), ((12e-3,), 1), ((12e-3, 40e-3), 2)])
def test_restarts_counted_from_the_settle_line(tmp_path, restarts, count):
    slow_record(tmp_path, restarts=restarts)
    figures = recovery.figures("slow.raw", 5e-3, [35e-3], tmp_path, VDD, tone=100.0, tracking=True, restarts=True)
    assert figures["restarts"] == count


def test_restarts_without_a_settle_line_fail(tmp_path):
    event_record(tmp_path)
    with pytest.raises(measure.MeasureError, match="no vector"):
        recovery.figures("event.raw", 0.5e-3, [2.5e-3], tmp_path, VDD, restarts=True)


def test_tracking_window_past_the_record_fails(tmp_path):
    slow_record(tmp_path)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        recovery.figures("slow.raw", 5e-3, [55e-3], tmp_path, VDD, tone=100.0, tracking=True)


def test_tone_that_the_sar_rate_cannot_sample_exits_non_zero(tmp_path):
    slow_record(tmp_path)
    done = subprocess.run([sys.executable, "-m", "visel.recovery", "slow.raw", "--tone", "20000", "--tracking",
                           "5e-3", "35e-3"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
