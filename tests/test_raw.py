import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import write_ascii_raw, write_binary_raw
from visel import raw

CASES = Path(__file__).parent / "cases"


def test_ngspice_files_read_as_known_answers(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed by this test"
    shutil.copy(CASES / "rc_lowpass.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_lowpass.sp"], cwd=tmp_path, check=True, capture_output=True)
    ac = raw.last_plot(tmp_path / "rc_ac.raw", "AC")
    frequency, out = ac["frequency"].real, ac["v(out)"]
    corner = np.argmin(abs(frequency - 1e3))
    assert abs(out[corner]) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert np.angle(out[corner], deg=True) == pytest.approx(-45, abs=0.1)
    tran = raw.last_plot(tmp_path / "rc_tran.raw", "Transient")
    time, step = tran["time"], tran["v(out)"]
    tau = 1e3 * 159.1549e-9
    at = np.argmin(abs(time - tau))
    assert step[at] == pytest.approx(1 - math.exp(-time[at] / tau), abs=2e-3)


@pytest.fixture(scope="module")
def rc_plots(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed by this test"
    folder = tmp_path_factory.mktemp("rc_plots")
    shutil.copy(CASES / "rc_plots.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_plots.sp"], cwd=folder, check=True, capture_output=True)
    return folder


def ending(plot, suffix):
    names = [name for name in plot if name.lower().endswith(suffix)]
    assert len(names) == 1, f"{suffix} among {list(plot)}"
    return plot[names[0]]


@pytest.mark.parametrize("name", ["rc_plots_binary.raw", "rc_plots_ascii.raw"])
def test_four_plots_in_one_file(rc_plots, name):
    plots = raw.read(rc_plots / name)
    assert list(plots) == ["AC Analysis", "Noise Spectral Density Curves", "Integrated Noise", "Transient Analysis"]

    ac = plots["AC Analysis"]
    corner = np.argmin(abs(ac["frequency"].real - 1e3))
    assert abs(ending(ac, "v(out))")[corner]) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert np.angle(ending(ac, "v(out))")[corner], deg=True) == pytest.approx(-45, abs=0.1)

    # 1 kohm at 27 C, white below the corner and integrated from 10 Hz to 100 kHz
    thermal = 4 * 1.380649e-23 * 300.15 * 1e3
    spectrum = plots["Noise Spectral Density Curves"]
    assert ending(spectrum, "onoise_spectrum")[0] == pytest.approx(math.sqrt(thermal), rel=1e-3)
    total = math.sqrt(thermal * 1e3 * (math.atan(100) - math.atan(0.01)))
    assert ending(plots["Integrated Noise"], "onoise_total)")[0] == pytest.approx(total, rel=0.03)

    tran = plots["Transient Analysis"]
    time, step = tran["time"], ending(tran, "v(out))")
    tau = 1e3 * 159.1549e-9
    at = np.argmin(abs(time - tau))
    assert step[at] == pytest.approx(1 - math.exp(-time[at] / tau), abs=2e-3)


def test_ascii_and_binary_agree(tmp_path):
    vectors = {"time": np.linspace(0, 1, 5), "v(a)": np.array([0.0, -1.5, 2.25, 3e-9, 4.0])}
    write_ascii_raw(tmp_path / "a.raw", "Transient Analysis", vectors)
    write_binary_raw(tmp_path / "b.raw", "Transient Analysis", vectors)
    for name in ("a.raw", "b.raw"):
        plot = raw.last_plot(tmp_path / name, "Transient")
        assert np.array_equal(plot["v(a)"], vectors["v(a)"])


def test_complex_ascii(tmp_path):
    vectors = {"frequency": np.array([1.0, 10.0]) + 0j, "v(x)": np.array([1 + 2j, -3 - 4j])}
    write_ascii_raw(tmp_path / "c.raw", "AC Analysis", vectors, complex_values=True)
    assert np.array_equal(raw.last_plot(tmp_path / "c.raw", "AC")["v(x)"], vectors["v(x)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(tmp_path / "empty.raw")


def test_cut_binary_fails(tmp_path):
    write_binary_raw(tmp_path / "b.raw", "Transient Analysis", {"time": np.arange(4.0), "v(a)": np.arange(4.0)})
    data = (tmp_path / "b.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-8])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(tmp_path / "b.raw")


def test_garbled_value_fails(tmp_path):
    write_ascii_raw(tmp_path / "a.raw", "Transient Analysis", {"time": np.arange(3.0), "v(a)": np.arange(3.0)})
    text = (tmp_path / "a.raw").read_text().replace("2.000000000000000e+00", "2.0x0e+00", 1)
    (tmp_path / "a.raw").write_text(text)
    with pytest.raises(raw.RawError, match="not a number"):
        raw.read(tmp_path / "a.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "g.raw").write_text("Title: x\nPlotname: Transient Analysis\nNo. Variables: two\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "g.raw")


def test_wrong_plot_kind_fails(tmp_path):
    write_ascii_raw(tmp_path / "a.raw", "Transient Analysis", {"time": np.arange(3.0), "v(a)": np.arange(3.0)})
    with pytest.raises(raw.RawError, match="no Noise plot"):
        raw.last_plot(tmp_path / "a.raw", "Noise")


def test_value_not_finite_fails(tmp_path):
    write_binary_raw(tmp_path / "n.raw", "Transient Analysis", {"time": np.arange(3.0), "v(a)": np.array([0, np.nan, 1])})
    with pytest.raises(raw.RawError, match="not finite"):
        raw.read(tmp_path / "n.raw")
