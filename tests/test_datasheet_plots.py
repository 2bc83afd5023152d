import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "datasheet_plots.py"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import datasheet_plots  # noqa: E402
import rfmeas  # noqa: E402
from test_rfmeas import write_noise_cases, write_p1db_steps, write_table, write_zin, p1db_closed_form  # noqa: E402

MeasureError = rfmeas.MeasureError


# values.csv

def test_values_of_a_known_table():
    values = datasheet_plots.read_values(CASES / "datasheet_values.csv")
    assert values[("nf", "tt")] == [2.7, 2.8, 2.9]
    assert values[("gain_mismatch", "tt sample 1")] == [25.9]
    assert datasheet_plots.value_row(values, "p1db", "tt", 1, "values.csv") == [-20.25]


def test_values_row_checks():
    values = datasheet_plots.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(MeasureError, match="no row s11 at tt"):
        datasheet_plots.value_row(values, "s11", "tt", 3, "values.csv")
    with pytest.raises(MeasureError, match="has 3 values, 1 expected"):
        datasheet_plots.value_row(values, "nf", "tt", 1, "values.csv")
    with pytest.raises(MeasureError, match="different runs"):
        datasheet_plots.agree([2.7, 2.8], [2.7, 2.85], 0.01, "nf at tt", "values.csv")
    datasheet_plots.agree([2.7, 2.8], [2.7, 2.805], 0.01, "nf at tt", "values.csv")


@pytest.mark.parametrize("text, message", [
    (None, "values.csv: missing"),
    ("", "line 1 is not the header"),
    ("row,where,value,unit,netlist\n", "no rows"),
    ("row,where,value,unit,netlist\nnf,tt,abc,dB,configured\n", "line 2: 'abc' is not a number"),
    ("row,where,value,unit,netlist\nnf,tt,2.7,dB\n", "line 2 has 4 fields"),
    ("row,where,value,unit,netlist\nnf,tt,nan,dB,configured\n", "not finite"),
])
def test_values_reader_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet_plots.read_values(path)


# printed figures and the tank

def test_tank_curve_from_a_log(tmp_path):
    for corner in ("tt", "ss_hot"):
        (tmp_path / corner).mkdir()
        shutil.copy(CASES / "datasheet_tank_run.log", tmp_path / corner / "run.log")
    curves = datasheet_plots.tank_curves(tmp_path)
    assert sorted(curves) == ["ss_hot", "tt"]
    assert curves["tt"][0] == 2.54638
    assert curves["tt"][3] == 2.44203
    assert curves["tt"][7] == 2.32565
    assert len(curves["tt"]) == 8


@pytest.mark.parametrize("change, message", [
    (("f_code5_ghz = 2.38148\n", ""), "no value for f_code5_ghz"),
    (("f_code3_ghz = 2.44203", "f_code3_ghz = 2.44x03"), "is not 'f_code3_ghz = number'"),
    (("f_code3_ghz = 2.44203", "f_code3_ghz = 2.44203\nf_code3_ghz = 2.5"), "a second time"),
])
def test_tank_log_fails(tmp_path, change, message):
    (tmp_path / "tt").mkdir()
    text = (CASES / "datasheet_tank_run.log").read_text().replace(*change)
    (tmp_path / "tt" / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet_plots.tank_curves(tmp_path)


def test_tank_needs_a_corner(tmp_path):
    with pytest.raises(MeasureError, match="no corner folder"):
        datasheet_plots.tank_curves(tmp_path)


# model parameters and the cubic

def test_model_case_file():
    parameters = datasheet_plots.read_model(CASES / "datasheet_model_params.txt")
    assert parameters["gain_db"] == 26.18
    assert parameters["ip1db_dbm"] == -20.25
    assert parameters["gm_ms"] == pytest.approx(41.2 - 3.05j)


@pytest.mark.parametrize("text, message", [
    (None, "missing, so the model cannot be overlaid"),
    ("gain_db = 26\nip1db_dbm -20\n", "line 2 is not 'name = value'"),
    ("gain_db = 26\nip1db_dbm = -2O\n", "line 2 is not 'name = value'"),
    ("gain_db = 26\n", "no value for ip1db_dbm"),
    ("gain_db = 26 +1j\nip1db_dbm = -20\n", "gain_db is complex"),
])
def test_model_file_fails(tmp_path, text, message):
    path = tmp_path / "model_params.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet_plots.read_model(path)


def test_model_cubic_points():
    gain_db, p1db_dbm = 20.0, -20.0
    amplitude = lambda dbm: math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))  # noqa: E731
    small = datasheet_plots.model_cubic([-70.0], gain_db, p1db_dbm)[0]
    assert small == pytest.approx(10.0 * amplitude(-70.0), rel=1e-5)
    at_p1db = datasheet_plots.model_cubic([p1db_dbm], gain_db, p1db_dbm)[0]
    assert 20 * math.log10(at_p1db / (10.0 * amplitude(p1db_dbm))) == pytest.approx(-1.0, abs=1e-9)

    # beyond the peak at |x|^2 = 1/(3c) the output is held at 2/3 a x_peak
    c = (1 - 10 ** (-1 / 20)) / (2 * 50 * 1e-3 * 10 ** (p1db_dbm / 10))
    peak = 10.0 * 2 / 3 / math.sqrt(3 * c)
    held = datasheet_plots.model_cubic([0.0, 10.0], gain_db, p1db_dbm)
    assert held == pytest.approx([peak, peak], rel=1e-9)


def test_compression_overlay_from_the_case_file(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -7.0, 2.0))
    curve = datasheet_plots.compression_curve(tmp_path)
    assert curve["p1db_dbm"] == pytest.approx(p1db_closed_form(), abs=0.3)
    assert curve["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert np.all(np.diff(curve["pin_dbm"]) > 0)
    model = datasheet_plots.read_model(CASES / "datasheet_model_params.txt")
    path = tmp_path / "compression.png"
    size = datasheet_plots.draw_compression(curve, model, curve["p1db_dbm"], path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < size <= datasheet_plots.MAX_PNG_BYTES


def test_gain_curve_of_both_modes(tmp_path):
    amplifier, bypass = tmp_path / "amplifier", tmp_path / "bypass"
    amplifier.mkdir()
    bypass.mkdir()
    write_p1db_steps(amplifier, np.arange(-40.0, -7.0, 2.0))
    write_p1db_steps(bypass, np.arange(-40.0, -7.0, 2.0)[::-1])
    curve = datasheet_plots.gain_curve(amplifier)
    assert curve["gain_db"][0] == pytest.approx(20.0, abs=0.01)
    assert curve["gain_db"][-1] < curve["gain_db"][0] - 1.0
    assert np.all(np.diff(curve["pin_dbm"]) > 0)
    assert np.allclose(datasheet_plots.gain_curve(bypass)["gain_db"], curve["gain_db"])
    path = tmp_path / "modes.png"
    size = datasheet_plots.draw_modes(curve, datasheet_plots.gain_curve(bypass), path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < size <= datasheet_plots.MAX_PNG_BYTES


def test_gain_curve_fails_without_steps(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -7.0, 2.0))
    for path in tmp_path.glob("p1db_step*.dat"):
        path.unlink()
    with pytest.raises(MeasureError, match="no file matches"):
        datasheet_plots.gain_curve(tmp_path)


def test_compression_needs_its_settings(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -7.0, 2.0))
    (tmp_path / "p1db.txt").unlink()
    with pytest.raises(MeasureError, match="p1db.txt: missing"):
        datasheet_plots.compression_curve(tmp_path)


# noise, match and gm/Id curves

FREQUENCIES = np.array([2.40e9, 2.44e9, 2.45e9, 2.46e9, 2.48e9])


def test_noise_curves_of_known_parameters(tmp_path):
    yopt = 1 / (40 + 10j)
    write_noise_cases(tmp_path, 1.5, 20.0, yopt, frequencies=FREQUENCIES)
    write_zin(tmp_path, 55 - 5j, frequencies=FREQUENCIES)
    curve = datasheet_plots.noise_curves(tmp_path)
    factor = 1.5 + 20.0 * 50.0 * abs(1 / 50 - yopt) ** 2
    assert np.allclose(curve["frequency"], FREQUENCIES)
    assert np.allclose(curve["nf_db"], 10 * math.log10(factor), atol=1e-5)
    assert np.allclose(curve["nfmin_db"], 10 * math.log10(1.5), atol=1e-5)
    gamma_opt, conj_in = curve["smith"][2.45e9]
    assert gamma_opt == pytest.approx((-10 + 10j) / (90 + 10j), abs=1e-5)
    assert conj_in == pytest.approx((5 + 5j) / (105 + 5j), abs=1e-9)


def test_noise_curves_need_zin(tmp_path):
    write_noise_cases(tmp_path, 1.5, 20.0, 0.02, frequencies=FREQUENCIES)
    with pytest.raises(MeasureError, match="zin.dat: missing"):
        datasheet_plots.noise_curves(tmp_path)


def test_match_curves_of_a_known_table(tmp_path):
    # S11 of (2 v(rf) - e)/e: 0.75 gives 0.5, 0.5 gives a match; gain is v(mg) over e/2
    write_table(tmp_path / "ac.dat", ["frequency", "v(src)", "v(rf)", "v(mg)"],
                [[2.40e9, 2.45e9], np.array([1.0, 1.0], dtype=complex), np.array([0.75, 0.5 + 0.1j]),
                 np.array([5.0, -10.0j])])
    curve = datasheet_plots.match_curves(tmp_path)
    assert curve["s11_db"][0] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert curve["s11_db"][1] == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert curve["gain_db"] == pytest.approx([20.0, 26.0206], abs=1e-4)


def test_match_curves_need_the_gate_column(tmp_path):
    write_table(tmp_path / "ac.dat", ["frequency", "v(src)", "v(rf)"],
                [[2.40e9, 2.45e9], np.array([1.0, 1.0], dtype=complex), np.array([0.75, 0.5])])
    with pytest.raises(MeasureError, match="no column 'v\\(mg\\)'"):
        datasheet_plots.match_curves(tmp_path)


def write_gmid_run(folder, id_ma=4.0, noise_w_um=240.0):
    vgs = np.arange(0.3, 1.0, 0.01)
    overdrive = np.maximum(vgs - 0.35, 1e-3)
    current = 4e-3 * overdrive ** 2
    gm = 2 * current / overdrive
    cgg = np.full(len(vgs), 6e-15)
    folder.mkdir(exist_ok=True)
    (folder / "gmid.dat").write_text("vgs id gm cgg\n" + "".join(
        f"{v:.4f} {i:.6e} {g:.6e} {c:.6e}\n" for v, i, g, c in zip(vgs, current, gm, cgg)))
    (folder / "gmid.txt").write_text(f"w_um = 4\nnoise_w_um = {noise_w_um}\n")
    (folder / "run.log").write_text(f"Circuit: gmid\nm1_vgs_v = 0.58\nm1_id_ma = {id_ma}\n")


def test_gmid_curve_of_a_square_law(tmp_path):
    write_gmid_run(tmp_path)
    curve = datasheet_plots.gmid_curve(tmp_path)
    density, ratio, ft_ghz = curve["operating"]
    assert density == pytest.approx(4000 / 240)
    overdrive = math.sqrt(density * 1e-6 * 4 / 4e-3)
    assert ratio == pytest.approx(2 / overdrive, rel=0.02)
    assert curve["density"][-1] == pytest.approx(4e-3 * (0.99 - 0.35) ** 2 / 4 * 1e6, rel=1e-3)
    assert curve["ft_ghz"][-1] == pytest.approx(8e-3 * 0.64 / (2 * math.pi * 6e-15) / 1e9, rel=1e-3)


def test_gmid_curve_needs_the_bias_current(tmp_path):
    write_gmid_run(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: gmid\n")
    with pytest.raises(MeasureError, match="run.log: no value for m1_id_ma"):
        datasheet_plots.gmid_curve(tmp_path)


# the whole script

def test_script_stops_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--spec", str(tmp_path / "spec"), "--build", str(tmp_path),
                             "--model", str(CASES / "datasheet_model_params.txt"), "--tank", str(tmp_path),
                             "--out", str(tmp_path / "images")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"{tmp_path / 'spec' / 'values.csv'}: missing" in result.stderr
    assert not (tmp_path / "images").exists()
