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
SCRIPT = ROOT / "tools" / "rfmeas.py"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tools"))
import rfmeas  # noqa: E402

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND = (2.40e9, 2.45e9, 2.48e9)


# data files in the wrdata format

def write_table(path, names, columns):
    header, fields = [], []
    for name, values in zip(names, columns):
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            fields += [values.real, values.imag]
        else:
            header.append(name)
            fields.append(values)
    rows = np.column_stack(fields)
    lines = [" " + " ".join(f"{name:<15}" for name in header)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_settings(path, **values):
    Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))


def run_cli(command, folder):
    result = subprocess.run([sys.executable, str(SCRIPT), command, str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name.strip(), []).append(float(value))
    return result, figures


def one(figures, name):
    assert len(figures[name]) == 1, f"{name} printed {len(figures[name])} times"
    return figures[name][0]


# source impedances at 2.45 GHz spread around the Smith chart
SOURCE_Z = [50, 20, 120, 50 + 50j, 50 - 50j, 25 - 25j, 100 + 60j]


def factor_from(fmin, rn, yopt, zs):
    ys = 1.0 / np.asarray(zs)
    return fmin + rn / ys.real * np.abs(ys - yopt) ** 2


def inoise_from(factor, zs):
    return np.sqrt((factor - 1.0) * 4.0 * K_BOLTZMANN * T0 * np.real(zs))


def write_noise_cases(folder, fmin, rn, yopt, prefix="noise_case", frequencies=None, source_z=SOURCE_Z):
    if frequencies is None:
        frequencies = np.arange(2.40e9, 2.48e9 + 1, 0.01e9)
    for case, z in enumerate(source_z, 1):
        zs = np.full(len(frequencies), complex(z))
        factor = factor_from(fmin, rn, yopt, zs)
        write_table(Path(folder) / f"{prefix}{case}.dat", ["frequency", "inoise_spectrum", "zs"],
                    [frequencies, inoise_from(factor, zs), zs])


def write_zin(folder, zin, frequencies=None):
    if frequencies is None:
        frequencies = np.arange(2.40e9, 2.48e9 + 1, 0.01e9)
    write_table(Path(folder) / "zin.dat", ["frequency", "zin"], [frequencies, np.full(len(frequencies), zin)])


# reader

def test_reader_maps_real_and_complex_columns(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(" frequency       V(A)            v(a)            zz\n"
                    " 2.40000000e+09  5.32200014e-01 -2.67512905e-01  3.05440800e+01\n"
                    " 2.45000000e+09  1.0e-01         2.0e-01         4.0e+01\n")
    table = rfmeas.read_table(path)
    assert table.scale_name == "frequency"
    assert np.allclose(table.scale("FREQUENCY"), [2.40e9, 2.45e9])
    assert np.allclose(table.phasor("v(a)"), [0.532200014 - 0.267512905j, 0.1 + 0.2j])
    assert np.allclose(table.real("ZZ"), [30.54408, 40.0])
    assert "V(a)" in table
    with pytest.raises(rfmeas.MeasureError, match="complex"):
        table.real("v(a)")
    with pytest.raises(rfmeas.MeasureError, match="no column"):
        table.real("v(b)")
    with pytest.raises(rfmeas.MeasureError, match="expected 'time'"):
        table.scale("time")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" frequency v(a)\n", "no data rows"),
    (" 1.0 2.0\n 3.0 4.0\n", "header"),
    (" frequency v(a)\n 1.0 2.0\n 2.0\n", "line 3 has 1 fields"),
    (" frequency v(a)\n 1.0 2.0 3.0\n", "line 2 has 3 fields"),
    (" frequency v(a)\n 1.0 abc\n", "'abc' is not a number"),
    (" frequency v(a)\n 1.0 nan\n", "not finite"),
    (" frequency v(a)\n 1.0 inf\n", "not finite"),
    (" frequency v(a) v(b) v(a)\n 1.0 2.0 3.0 4.0\n", "appears twice"),
])
def test_reader_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(rfmeas.MeasureError, match=message):
        rfmeas.read_table(path)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(rfmeas.MeasureError, match="missing"):
        rfmeas.read_table(tmp_path / "absent.dat")


def test_settings(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("f0 = 2.45e9\n\nT_START = 1e-9  # after the start-up\nt_stop = 5e-9\n")
    assert rfmeas.read_settings(path, ("f0", "t_start", "t_stop")) == {"f0": 2.45e9, "t_start": 1e-9, "t_stop": 5e-9}
    with pytest.raises(rfmeas.MeasureError, match="no value for t_end"):
        rfmeas.read_settings(path, ("t_end",))
    path.write_text("f0 = 2.45 GHz\n")
    with pytest.raises(rfmeas.MeasureError, match="line 1"):
        rfmeas.read_settings(path, ("f0",))
    path.write_text("f0 = nan\n")
    with pytest.raises(rfmeas.MeasureError, match="line 1"):
        rfmeas.read_settings(path, ("f0",))


def test_frequency_match():
    frequency = np.array([2.39e9, 2.40e9 + 900, 2.45e9])
    assert rfmeas.index_at(frequency, 2.40e9) == 1
    with pytest.raises(rfmeas.MeasureError, match="no point at 2.48 GHz"):
        rfmeas.index_at(frequency, 2.48e9)


# noise fit on generated data

def test_noise_fit_recovers_known_parameters():
    yopt = 0.012 - 0.009j
    zs = np.array(SOURCE_Z, dtype=complex)
    fit = rfmeas.fit_noise(zs, factor_from(1.35, 28.0, yopt, zs))
    assert fit.fmin == pytest.approx(1.35, rel=1e-9)
    assert fit.rn == pytest.approx(28.0, rel=1e-9)
    assert fit.yopt.real == pytest.approx(yopt.real, rel=1e-9)
    assert fit.yopt.imag == pytest.approx(yopt.imag, rel=1e-9)
    assert fit.zopt == pytest.approx(1 / yopt, rel=1e-9)
    assert rfmeas.factor_at(fit, 1 / 50) == pytest.approx(factor_from(1.35, 28.0, yopt, 50.0), rel=1e-9)


def test_noise_factor_refers_to_290_kelvin():
    # a 50 ohm source's own noise EMF makes F = 2 exactly
    inoise = math.sqrt(4 * K_BOLTZMANN * T0 * 50)
    assert rfmeas.noise_factor(inoise, 50 + 30j) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(rfmeas.MeasureError, match="real part"):
        rfmeas.noise_factor(inoise, -1 + 30j)


def test_noise_fit_needs_six_distinct_impedances():
    zs = np.array([50, 20, 120, 50 + 50j, 50 - 50j, 50 + 50j], dtype=complex)
    with pytest.raises(rfmeas.MeasureError, match="5 distinct"):
        rfmeas.fit_noise(zs, factor_from(1.3, 20.0, 0.02, zs))


def test_noise_fit_rejects_ill_conditioning():
    # all sources resistive: Bs = 0 leaves the susceptance term unfitted
    zs = np.array([20, 35, 50, 80, 120, 200], dtype=complex)
    with pytest.raises(rfmeas.MeasureError, match="ill-conditioned"):
        rfmeas.fit_noise(zs, factor_from(1.3, 20.0, 0.02, zs))


def test_noise_fit_rejects_poor_residual():
    zs = np.array(SOURCE_Z, dtype=complex)
    factor = factor_from(1.3, 20.0, 0.015 - 0.01j, zs)
    factor *= 1 + 0.05 * np.random.default_rng(7).standard_normal(len(zs))
    with pytest.raises(rfmeas.MeasureError, match="residual"):
        rfmeas.fit_noise(zs, factor)


def lane_factor(a, b, c, d, zs):
    ys = 1 / np.asarray(zs)
    gs, bs = ys.real, ys.imag
    return a + b * np.abs(ys) ** 2 / gs + c / gs + d * bs / gs


def test_noise_fit_rejects_negative_gopt_squared():
    # Bopt = 0.01 S but C/B = 5e-5 S^2
    zs = np.array(SOURCE_Z, dtype=complex)
    with pytest.raises(rfmeas.MeasureError, match="Gopt"):
        rfmeas.fit_noise(zs, lane_factor(1.5, 30.0, 30.0 * 5e-5, -2 * 30.0 * 0.01, zs))


def test_noise_fit_rejects_negative_rn():
    zs = np.array(SOURCE_Z, dtype=complex)
    with pytest.raises(rfmeas.MeasureError, match="Rn"):
        rfmeas.fit_noise(zs, lane_factor(3.0, -10.0, -10.0 * 4e-4, 0.0, zs))


def test_gamma_error():
    assert rfmeas.reflection(100.0) == pytest.approx(1 / 3)
    assert rfmeas.gamma_error(100.0, 25.0) == pytest.approx(2 / 3)
    # a conjugate match gives zero, and a lost conjugate 0.8
    assert rfmeas.reflection(50 + 50j) == pytest.approx(0.2 + 0.4j)
    assert rfmeas.gamma_error(50 + 50j, 50 - 50j) == pytest.approx(0.0, abs=1e-12)
    assert rfmeas.gamma_error(50 + 50j, 50 + 50j) == pytest.approx(0.8)


def test_noise_command_on_generated_data(tmp_path):
    yopt = 0.012 - 0.009j
    write_noise_cases(tmp_path, 1.35, 28.0, yopt)
    write_zin(tmp_path, 40 - 20j)
    result, figures = run_cli("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["nf_db"] * 3 + ["gamma_error", "fmin_db", "rn_ohm", "zopt_re_ohm", "zopt_im_ohm",
                                     "zin_re_ohm", "zin_im_ohm"]
    nf = 10 * math.log10(factor_from(1.35, 28.0, yopt, 50.0))
    assert figures["nf_db"] == pytest.approx([nf] * 3, abs=1e-4)
    assert one(figures, "fmin_db") == pytest.approx(10 * math.log10(1.35), abs=1e-4)
    assert one(figures, "rn_ohm") == pytest.approx(28.0, rel=1e-4)
    assert one(figures, "zopt_re_ohm") == pytest.approx((1 / yopt).real, rel=1e-4)
    assert one(figures, "zopt_im_ohm") == pytest.approx((1 / yopt).imag, rel=1e-4)
    assert one(figures, "zin_re_ohm") == pytest.approx(40.0)
    assert one(figures, "zin_im_ohm") == pytest.approx(-20.0)
    expected = abs(rfmeas.reflection(1 / yopt) - np.conj(rfmeas.reflection(40 - 20j)))
    assert one(figures, "gamma_error") == pytest.approx(expected, rel=1e-4)


def test_noise_band_values_follow_their_frequency(tmp_path):
    # Rn grows across the band, so the three nf_db lines must come out in rising order
    frequencies = np.arange(2.40e9, 2.48e9 + 1, 0.01e9)
    for case, z in enumerate(SOURCE_Z, 1):
        zs = np.full(len(frequencies), complex(z))
        factor = np.array([factor_from(1.3, 20.0 + (f - 2.40e9) / 1e7, 0.015 - 0.005j, z) for f in frequencies])
        write_table(tmp_path / f"noise_case{case}.dat", ["frequency", "inoise_spectrum", "zs"],
                    [frequencies, inoise_from(factor, zs), zs])
    write_zin(tmp_path, 50.0)
    result, figures = run_cli("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = [10 * math.log10(factor_from(1.3, 20.0 + (f - 2.40e9) / 1e7, 0.015 - 0.005j, 50.0)) for f in BAND]
    assert figures["nf_db"] == pytest.approx(expected, abs=1e-4)
    assert one(figures, "rn_ohm") == pytest.approx(25.0, rel=1e-4)


# noise parameters from ngspice

def run_noise_bench(tmp_path, dut, temperature=None):
    shutil.copy(CASES / "noise_bench.sp", tmp_path / "noise_bench.sp")
    shutil.copy(CASES / dut, tmp_path / "dut.sp")
    if temperature is not None:
        deck = tmp_path / "noise_bench.sp"
        text = deck.read_text()
        assert ".temp 16.85\n" in text
        deck.write_text(text.replace(".temp 16.85\n", f".temp {temperature}\n"))
    result = subprocess.run(["ngspice", "-b", "noise_bench.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    return tmp_path


def tee_pad_noise(temperature_k):
    # 6 dB tee pad: 50/3 ohm arms, 200/3 ohm shunt, between 50 ohm terminations
    arm, shunt = 50 / 3, 200 / 3
    loss = 4.0
    factor = 1 + (loss - 1) * temperature_k / T0
    rn = (arm + arm ** 2 / shunt + arm * ((arm + shunt) / shunt) ** 2) * temperature_k / T0
    return factor, rn


@pytest.mark.parametrize("celsius", [16.85, 105])
def test_pad_noise_figure_from_ngspice(tmp_path, celsius):
    temperature = celsius + 273.15
    folder = run_noise_bench(tmp_path, "pad_tee.sp", None if celsius == 16.85 else celsius)
    factor, rn = tee_pad_noise(temperature)
    result, figures = run_cli("noise", folder)
    assert result.returncode == 0, result.stderr
    assert figures["nf_db"] == pytest.approx([10 * math.log10(factor)] * 3, abs=0.02)
    assert one(figures, "fmin_db") == pytest.approx(10 * math.log10(factor), abs=0.02)
    assert one(figures, "rn_ohm") == pytest.approx(rn, rel=0.005)
    assert one(figures, "zopt_re_ohm") == pytest.approx(50.0, rel=0.005)
    assert one(figures, "zopt_im_ohm") == pytest.approx(0.0, abs=0.25)
    assert one(figures, "zin_re_ohm") == pytest.approx(50.0, rel=1e-4)
    assert one(figures, "gamma_error") == pytest.approx(0.0, abs=0.005)


def test_pad_loss_at_290_kelvin():
    factor, _ = tee_pad_noise(T0)
    assert 10 * math.log10(factor) == pytest.approx(20 * math.log10(2))
    hot, _ = tee_pad_noise(378.15)
    assert 10 * math.log10(hot) == pytest.approx(10 * math.log10(1 + 3 * 378.15 / 290))


def series_reactance_noise(frequency):
    # r1 = 20 ohm, then 3.25 nH, then r2 = 200 ohm to ground, all at 290 K: F = 1/GA, and
    # GA = Rs R2 / ((Rs + R1)(Rs + R1 + R2) + (Xs + X)^2) peaks at Xs = -X, Rs = sqrt(R1 (R1 + R2))
    r1, r2, reactance = 20.0, 200.0, 2 * math.pi * frequency * 3.25e-9
    ropt = math.sqrt(r1 * (r1 + r2))
    fmin = (ropt + r1) * (ropt + r1 + r2) / (ropt * r2)
    rn = r1 + (r1 ** 2 + reactance ** 2) / r2
    return complex(ropt, -reactance), fmin, rn


def test_reactive_zopt_from_ngspice(tmp_path):
    folder = run_noise_bench(tmp_path, "series_reactance.sp")
    zs, factor = rfmeas.read_noise_cases(folder, "noise_case*.dat", BAND)
    for row, frequency in enumerate(BAND):
        zopt, fmin, rn = series_reactance_noise(frequency)
        fit = rfmeas.fit_noise(zs[row], factor[row])
        fitted = fit.zopt
        close = abs(fitted.real - zopt.real) <= 0.01 * abs(zopt.real) and \
            abs(fitted.imag - zopt.imag) <= 0.01 * abs(zopt.imag)
        assert close, f"fitted Zopt differs from the analytic one at {frequency / 1e9:g} GHz: " \
                      f"{fitted:.3f} against {zopt:.3f} ohm"
        assert 10 * math.log10(fit.fmin) == pytest.approx(10 * math.log10(fmin), abs=0.01)
        assert fit.rn == pytest.approx(rn, rel=0.01)

    result, figures = run_cli("noise", folder)
    assert result.returncode == 0, result.stderr
    zopt, fmin, _ = series_reactance_noise(2.45e9)
    assert one(figures, "zopt_im_ohm") == pytest.approx(zopt.imag, rel=0.01)
    # the bench loads the output with 50 ohm, so zin = r1 + jX + r2 || 50
    assert one(figures, "zin_re_ohm") == pytest.approx(60.0, rel=1e-3)
    assert one(figures, "zin_im_ohm") == pytest.approx(-zopt.imag, rel=1e-3)


# s-parameters and stability

def test_rollett_of_typed_matrices():
    # S11 = 0.5, S22 = 0.4, S21 = 2, S12 = 0.05: Delta = 0.2 - 0.1, K = (1 - 0.25 - 0.16 + 0.01) / 0.2
    k, delta = rfmeas.rollett(np.array([0.5]), np.array([0.05]), np.array([2.0]), np.array([0.4]))
    assert k[0] == pytest.approx(3.0)
    assert delta[0] == pytest.approx(0.1)

    # S11 = 0.3 - 0.4j, S22 = 0.6j, S21 = 1 + 1j, S12 = 0.1: Delta = 0.14 + 0.08j, K = 0.416 / (0.2 sqrt 2)
    k, delta = rfmeas.rollett(np.array([0.3 - 0.4j]), np.array([0.1]), np.array([1 + 1j]), np.array([0.6j]))
    assert k[0] == pytest.approx(0.416 / (0.2 * math.sqrt(2)))
    assert delta[0] == pytest.approx(math.sqrt(0.026))


def test_rollett_needs_feedback():
    with pytest.raises(rfmeas.MeasureError, match="undefined"):
        rfmeas.rollett(np.array([0.5]), np.array([0.0]), np.array([2.0]), np.array([0.4]))


def port_voltages(s11, s12, s21, s22, e1=1.0, e2=1.0):
    # drive at one port through 50 ohm, the other port terminated in 50 ohm
    return (e1, e1 * (1 + s11) / 2, e1 * s21 / 2), (e2, e2 * s12 / 2, e2 * (1 + s22) / 2)


def test_s_parameters_from_port_voltages():
    s = (0.3 - 0.4j, 0.02 + 0.01j, -3 + 1j, 0.6j)
    (e1, v1a, v2a), (e2, v1b, v2b) = port_voltages(*s, e1=0.7 - 0.2j, e2=1.3j)
    assert rfmeas.s_parameters(e1, v1a, v2a, e2, v1b, v2b) == pytest.approx(s)


def test_input_reflection_and_gain():
    source = 0.8 + 0.3j
    assert rfmeas.input_reflection(source, source * (1 - 0.25j) / 2) == pytest.approx(-0.25j)
    assert rfmeas.voltage_gain(source, 5 * source * 1j) == pytest.approx(10.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_band_picks(reverse):
    values = np.array([1.8, 1.2, 1.05, 1.4, 2.5])
    scale = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    if reverse:
        values, scale = values[::-1], scale[::-1]
    assert rfmeas.least(values, scale) == (1.05, 3.0)
    assert rfmeas.largest(values, scale) == (2.5, 5.0)


@pytest.mark.parametrize("lower, upper", [(-61.0, -58.5), (-58.5, -61.0)])
def test_worse_im3_tone(lower, upper):
    assert rfmeas.worse_im3(lower, upper) == -58.5


def two_port_grid():
    grid = np.arange(0.1e9, 10e9 + 1, 0.05e9)
    # S12 peaks at 3 GHz, where the matrix is the first typed one (K = 3)
    s11 = np.full(len(grid), 0.5 + 0j)
    s22 = np.full(len(grid), 0.4 + 0j)
    s21 = np.full(len(grid), 2.0 + 0j)
    s12 = 0.05 * np.exp(-((grid - 3e9) / 1e9) ** 2) + 0j
    return grid, (s11, s12, s21, s22)


def write_rf_case(folder):
    band = np.arange(2.30e9, 2.60e9 + 1, 0.01e9)
    s11 = 0.3 * (1 + (band - 2.45e9) / 1e8) * np.exp(1j * band / 1e8)
    source = np.full(len(band), 0.9 - 0.4j)
    write_table(folder / "ac.dat", ["frequency", "v(src)", "v(rf)", "v(mg)"],
                [band, source, source * (1 + s11) / 2, 8 * (source / 2) * np.exp(-1.1j)])

    grid, s = two_port_grid()
    (e1, v1a, v2a), (e2, v1b, v2b) = port_voltages(*s, e1=np.full(len(grid), 1 + 0j), e2=np.full(len(grid), 2j))
    write_table(folder / "port1.dat", ["frequency", "v(e1)", "v(p1)", "v(p2)"], [grid, e1, v1a, v2a])
    write_table(folder / "port2.dat", ["frequency", "v(e2)", "v(p1)", "v(p2)"], [grid, e2, v1b, v2b])
    return band, s11


def test_rf_command(tmp_path):
    write_rf_case(tmp_path)
    result, figures = run_cli("rf", tmp_path)
    assert result.returncode == 0, result.stderr
    # |S11| is 0.15, 0.3 and 0.39 at 2.40, 2.45 and 2.48 GHz
    assert figures["s11_db"] == pytest.approx([20 * math.log10(v) for v in (0.15, 0.3, 0.39)], abs=1e-4)
    assert one(figures, "gain_db") == pytest.approx(20 * math.log10(8), abs=1e-4)
    assert one(figures, "k_min") == pytest.approx(3.0, rel=1e-5)
    assert one(figures, "k_min_ghz") == pytest.approx(3.0)
    grid, (s11, s12, s21, s22) = two_port_grid()
    assert one(figures, "delta_max") == pytest.approx(np.max(np.abs(0.2 - s12 * 2.0)), rel=1e-5)


def test_rf_two_port_grids_must_agree(tmp_path):
    write_rf_case(tmp_path)
    table = rfmeas.read_table(tmp_path / "port2.dat")
    write_table(tmp_path / "port2.dat", ["frequency", "v(e2)", "v(p1)", "v(p2)"],
                [table.scale("frequency")[:-1]] + [table.phasor(name)[:-1] for name in ("v(e2)", "v(p1)", "v(p2)")])
    result, figures = run_cli("rf", tmp_path)
    assert result.returncode != 0
    assert "different frequency grids" in result.stderr
    assert not figures


def test_rf_two_port_grid_must_reach_10_ghz(tmp_path):
    write_rf_case(tmp_path)
    for name, columns in (("port1.dat", ("v(e1)", "v(p1)", "v(p2)")), ("port2.dat", ("v(e2)", "v(p1)", "v(p2)"))):
        table = rfmeas.read_table(tmp_path / name)
        keep = table.scale("frequency") < 8e9
        write_table(tmp_path / name, ["frequency", *columns],
                    [table.scale("frequency")[keep]] + [table.phasor(column)[keep] for column in columns])
    result, figures = run_cli("rf", tmp_path)
    assert result.returncode != 0
    assert "does not span" in result.stderr
    assert "k_min" not in figures


# tones

F0 = 2.45e9


def tone_time(periods=24, per_period=32):
    return np.arange(periods * per_period + 1) / (F0 * per_period)


def test_tone_phasor_of_a_known_sine():
    time = tone_time()
    signal = 0.6 + 0.25 * np.cos(2 * np.pi * F0 * time + 0.7) + 0.05 * np.cos(2 * np.pi * 3 * F0 * time)
    t_start, t_stop = 4 / F0, 20 / F0
    phasor = rfmeas.tone_phasors(time, signal, [F0], t_start, t_stop)[0]
    assert abs(phasor) == pytest.approx(0.25, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.7 + 2 * np.pi * F0 * t_start - 8 * np.pi, abs=1e-9)


def test_tone_phasor_off_grid_window():
    time = np.sort(np.random.default_rng(3).uniform(0, 24 / F0, 2000))
    signal = 0.6 + 0.25 * np.cos(2 * np.pi * F0 * time + 0.7)
    phasor = rfmeas.tone_phasors(time, signal, [F0], 3.3 / F0, 19.3 / F0)[0]
    assert abs(phasor) == pytest.approx(0.25, rel=1e-3)


def write_tone(folder, name, gain, emf=0.02, t_start=4 / F0, t_stop=20 / F0):
    time = tone_time()
    source = emf * np.cos(2 * np.pi * F0 * time)
    gate = 0.55 + gain * emf / 2 * np.sin(2 * np.pi * F0 * time - 0.4)
    write_table(folder / f"{name}.dat", ["time", "v(src)", "v(mg)"], [time, source, gate])
    write_settings(folder / f"{name}.txt", f0=F0, t_start=t_start, t_stop=t_stop)


def test_tone_command(tmp_path):
    write_tone(tmp_path, "tone", 7.0)
    result, figures = run_cli("tone", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, "gain_db") == pytest.approx(20 * math.log10(7.0), abs=1e-3)


@pytest.mark.parametrize("t_start, t_stop, message", [
    (4 / F0, 20.3 / F0, "not a whole number"),
    (4 / F0, 30 / F0, "outside the data"),
    (20 / F0, 4 / F0, "empty"),
])
def test_tone_bad_window(tmp_path, t_start, t_stop, message):
    write_tone(tmp_path, "tone", 7.0, t_start=t_start, t_stop=t_stop)
    result, figures = run_cli("tone", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


def test_tone_window_within_one_percent(tmp_path):
    write_tone(tmp_path, "tone", 7.0, t_stop=20.008 / F0)
    result, figures = run_cli("tone", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, "gain_db") == pytest.approx(20 * math.log10(7.0), abs=0.01)


def test_tone_needs_fine_sampling():
    time = tone_time(per_period=6)
    with pytest.raises(rfmeas.MeasureError, match="time step"):
        rfmeas.tone_phasors(time, np.cos(2 * np.pi * F0 * time), [F0], 4 / F0, 20 / F0)


def test_available_power():
    # 2 V EMF peak behind 50 ohm delivers 1 V peak, 10 mW, into a matched load
    assert rfmeas.available_power_dbm(2.0) == pytest.approx(10.0)
    assert rfmeas.available_power_dbm(2e-3) == pytest.approx(-50.0)


# compression and intercept of a cubic, y = a1 x - a3 x^3 with x = v(src)/2

A1 = 10.0
IIP3_DBM = -10.0
A3 = 4 / 3 * A1 / (10 ** (IIP3_DBM / 10) / 10)


def emf_for(pin_dbm):
    return math.sqrt(10 ** (pin_dbm / 10) * 1e-3 * 8 * 50)


def cubic(source, a3=A3, a5=0.0):
    x = source / 2
    return 0.6 + A1 * x - a3 * x ** 3 - a5 * x ** 5


def p1db_closed_form():
    amplitude_squared = 4 / 3 * A1 / A3 * (1 - 10 ** (-1 / 20))
    return 10 * math.log10(amplitude_squared * 4 / (8 * 50) / 1e-3)


def test_cubic_closed_forms():
    assert 10 * math.log10((4 / 3 * A1 / A3) * 4 / (8 * 50) / 1e-3) == pytest.approx(IIP3_DBM)
    assert p1db_closed_form() == pytest.approx(IIP3_DBM - 9.636, abs=0.001)


def write_p1db_steps(folder, levels, a3=A3):
    time = tone_time()
    order = np.random.default_rng(11).permutation(len(levels))
    for step, level in enumerate(np.asarray(levels)[order]):
        source = emf_for(level) * np.cos(2 * np.pi * F0 * time)
        write_table(folder / f"p1db_step{step}.dat", ["time", "v(src)", "v(mg)"], [time, source, cubic(source, a3)])
    write_settings(folder / "p1db.txt", f0=F0, t_start=4 / F0, t_stop=20 / F0)


def test_p1db_of_a_cubic(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -13.0, 1.0))
    result, figures = run_cli("p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, "ip1db_dbm") == pytest.approx(p1db_closed_form(), abs=0.3)
    assert one(figures, "gain_ss_db") == pytest.approx(20.0, abs=0.01)
    assert "peak_device_v" not in figures


def write_stress_steps(folder, peak_of_level):
    time = tone_time()
    for path in sorted(folder.glob("p1db_step*.dat")):
        table = rfmeas.read_table(path)
        emf = np.max(np.abs(table.real("v(src)")))
        level = rfmeas.available_power_dbm(emf)
        peak = peak_of_level(level)
        step = path.name.replace("p1db_step", "stress_step")
        write_table(folder / step, ["time", "core_m2_ds", "bank_sw0_gd"],
                    [time, 0.5 * peak * np.sin(2 * np.pi * F0 * time), -peak * np.cos(2 * np.pi * F0 * time)])


def test_p1db_stress_peak_at_compression(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -7.0, 1.0))
    write_stress_steps(tmp_path, lambda level: 1.0 + 0.01 * (level + 40.0))
    result, figures = run_cli("p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = 1.0 + 0.01 * (p1db_closed_form() + 40.0)
    assert one(figures, "peak_device_v") == pytest.approx(expected, abs=0.005)
    assert one(figures, "peak_device_strong_v") == pytest.approx(1.3, abs=0.005)
    assert one(figures, "peak_bank_v") == pytest.approx(expected, abs=0.005)
    assert one(figures, "peak_core_v") == pytest.approx(0.5 * expected, abs=0.005)


def test_p1db_stress_sweep_short_of_the_strong_input(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -13.0, 1.0))
    write_stress_steps(tmp_path, lambda level: 1.0 + 0.01 * (level + 40.0))
    result, _ = run_cli("p1db", tmp_path)
    assert result.returncode == 1
    assert "-10.00 dBm lies outside the stress steps" in result.stderr


def test_p1db_stress_file_missing_for_one_step(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -13.0, 1.0))
    write_stress_steps(tmp_path, lambda level: 1.2)
    (tmp_path / "stress_step3.dat").unlink()
    result, figures = run_cli("p1db", tmp_path)
    assert result.returncode != 0
    assert "stress_step3.dat: missing" in result.stderr
    assert not figures


def test_p1db_stress_must_be_finite(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -13.0, 1.0))
    write_stress_steps(tmp_path, lambda level: 1.2)
    (tmp_path / "stress_step0.dat").write_text(" time core_a\n 0.0 1.0\n 1e-9 nan\n")
    result, figures = run_cli("p1db", tmp_path)
    assert result.returncode != 0
    assert "not finite" in result.stderr
    assert not figures


def test_p1db_stress_column_without_group(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -13.0, 1.0))
    write_stress_steps(tmp_path, lambda level: 1.2)
    (tmp_path / "stress_step0.dat").write_text(" time vds\n 0.0 1.0\n 1e-9 1.1\n")
    result, figures = run_cli("p1db", tmp_path)
    assert result.returncode != 0
    assert "names no group" in result.stderr
    assert not figures


def test_peak_voltages_by_group_in_both_orders(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_table(tmp_path / "a.dat", ["time", "core_m1_ds", "bank_sw0_ds", "core_m2_ds"],
                [time, np.full(5, 0.4), np.full(5, -1.3), np.full(5, 0.9)])
    write_table(tmp_path / "b.dat", ["time", "core_m2_ds", "bank_sw0_ds", "core_m1_ds"],
                [time, np.full(5, 0.4), np.full(5, 1.1), np.full(5, -0.9)])
    assert rfmeas.peak_voltages(rfmeas.read_table(tmp_path / "a.dat")) == {"core": 0.9, "bank": 1.3}
    assert rfmeas.peak_voltages(rfmeas.read_table(tmp_path / "b.dat")) == {"core": 0.9, "bank": 1.1}


def test_peak_at_picks_the_level_in_both_orders():
    assert rfmeas.peak_at([-30.0, -20.0], [1.0, 2.0], -25.0) == pytest.approx(1.5)
    assert rfmeas.peak_at([-20.0, -30.0], [2.0, 1.0], -25.0) == pytest.approx(1.5)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.peak_at([-30.0, -20.0], [1.0, 2.0], -15.0)


def test_compression_point_interpolates():
    pin = [-30.0, -25.0, -20.0, -15.0, -10.0]
    gain = [20.0, 19.95, 19.6, 19.0, 17.0]
    assert rfmeas.compression_point(pin, gain) == (pytest.approx(-15.0), 20.0)
    assert rfmeas.compression_point(pin[::-1], gain[::-1]) == (pytest.approx(-15.0), 20.0)
    gain[3] = 18.8
    assert rfmeas.compression_point(pin, gain)[0] == pytest.approx(-20 + 5 * 0.6 / 0.8)


@pytest.mark.parametrize("pin, gain, message", [
    ([-30, -25, -20, -15], [20.0, 19.9, 19.7, 19.5], "never falls 1 dB"),
    ([-30, -25, -20, -15], [20.0, 19.7, 19.5, 18.0], "does not start linear"),
    ([-30, -25, -20, -15], [20.0, 19.9, 18.9, 17.0], "2 steps below the 1 dB point"),
    ([-30, -25, -25, -15], [20.0, 19.9, 19.8, 17.0], "same input power"),
    ([-30, -25, -20], [20.0, 19.9, 18.0], "at least 4"),
])
def test_compression_point_failures(pin, gain, message):
    with pytest.raises(rfmeas.MeasureError, match=message):
        rfmeas.compression_point(pin, gain)


def test_p1db_not_reached(tmp_path):
    write_p1db_steps(tmp_path, np.arange(-40.0, -25.0, 1.0))
    result, figures = run_cli("p1db", tmp_path)
    assert result.returncode != 0
    assert "never falls 1 dB" in result.stderr
    assert "ip1db_dbm" not in figures


F1, F2 = 2.44e9, 2.45e9
IIP3_WINDOW = (5e-9, 105e-9)


def write_iip3_steps(folder, levels, a3=A3, a5=0.0):
    time = np.arange(0, 110e-9 + 1e-15, 10e-12)
    for step, level in enumerate(levels):
        emf = emf_for(level)
        source = emf * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.3))
        write_table(folder / f"iip3_step{step}.dat", ["time", "v(src)", "v(mg)"],
                    [time, source, cubic(source, a3, a5)])
    write_settings(folder / "iip3.txt", f1=F1, f2=F2, t_start=IIP3_WINDOW[0], t_stop=IIP3_WINDOW[1])


def test_iip3_of_a_cubic(tmp_path):
    write_iip3_steps(tmp_path, [-45.0, -40.0, -35.0])
    result, figures = run_cli("iip3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, "iip3_dbm") == pytest.approx(IIP3_DBM, abs=0.3)
    assert one(figures, "im3_slope") == pytest.approx(3.0, abs=0.05)


def test_iip3_single_step_prints_no_slope(tmp_path):
    write_iip3_steps(tmp_path, [-40.0])
    result, figures = run_cli("iip3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, "iip3_dbm") == pytest.approx(IIP3_DBM, abs=0.3)
    assert "im3_slope" not in figures


def test_iip3_fifth_order_slope_fails(tmp_path):
    write_iip3_steps(tmp_path, [-30.0, -25.0], a3=0.0, a5=1e7)
    result, figures = run_cli("iip3", tmp_path)
    assert result.returncode != 0
    assert "IM3 slope is 5" in result.stderr
    assert not figures


def test_iip3_linear_circuit_has_no_intercept(tmp_path):
    write_iip3_steps(tmp_path, [-40.0, -35.0], a3=0.0)
    result, figures = run_cli("iip3", tmp_path)
    assert result.returncode != 0
    assert "numerical floor" in result.stderr
    assert "iip3_dbm" not in figures


@pytest.mark.parametrize("lower, upper", [(1.0, 1 / 3), (1 / 3, 1.0)])
def test_iip3_takes_the_worse_tone(tmp_path, lower, upper):
    # placed IM3 tones: the larger one alone sets IIP3 = -10 dBm, the smaller would give 4.8 dB more
    time = np.arange(0, 110e-9 + 1e-15, 10e-12)
    for step, level in enumerate([-40.0, -35.0]):
        emf = emf_for(level)
        amplitude = emf / 2
        im3 = 0.75 * A3 * amplitude ** 3
        source = emf * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
        gate = 0.6 + A1 * source / 2 + im3 * (lower * np.cos(2 * np.pi * (2 * F1 - F2) * time + 0.2)
                                               + upper * np.cos(2 * np.pi * (2 * F2 - F1) * time - 0.9))
        write_table(tmp_path / f"iip3_step{step}.dat", ["time", "v(src)", "v(mg)"], [time, source, gate])
    write_settings(tmp_path / "iip3.txt", f1=F1, f2=F2, t_start=IIP3_WINDOW[0], t_stop=IIP3_WINDOW[1])
    result, figures = run_cli("iip3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, "iip3_dbm") == pytest.approx(IIP3_DBM, abs=0.05)
    assert one(figures, "im3_slope") == pytest.approx(3.0, abs=0.01)


def test_intercept_uses_lowest_usable_step():
    # the lowest step sits at the floor and is skipped
    pin = [-35.0, -45.0, -40.0]
    fundamental = [-15.0, -25.0, -20.0]
    im3 = [-65.0, -260.0, -80.0]
    iip3, slope = rfmeas.third_order_intercept(pin, fundamental, im3)
    assert iip3 == pytest.approx(-40 + 30)
    assert slope == pytest.approx(3.0)


# device sweep

def write_gmid_case(folder, width_um=2.0):
    vgs = np.arange(0.0, 1.2 + 1e-9, 1e-3)
    overdrive = np.maximum(vgs - 0.35, 0.0)
    kp = 200e-6
    current = width_um * kp * overdrive ** 2 + 1e-15
    gm = 2 * width_um * kp * overdrive + 1e-14
    cgg = np.full(len(vgs), width_um * 1.5e-15)
    write_table(folder / "gmid.dat", ["vgs", "id", "gm", "cgg"], [vgs, current, gm, cgg])
    write_settings(folder / "gmid.txt", w_um=width_um, noise_w_um=width_um)
    return kp


def test_gmid_command(tmp_path):
    width_um = 2.0
    kp = write_gmid_case(tmp_path, width_um)
    yopt = (1e-3 - 3e-3j) * width_um
    write_noise_cases(tmp_path, 1.2, 200.0 / width_um, yopt, prefix="gmid_noise_case",
                      source_z=[50, 200, 500, 200 + 300j, 300 - 400j, 100 + 150j, 400 + 800j])
    result, figures = run_cli("gmid", tmp_path)
    assert result.returncode == 0, result.stderr
    for density in (10, 20, 30, 50):
        overdrive = math.sqrt(density * 1e-6 / kp)
        assert one(figures, f"gm_over_id_at_{density}") == pytest.approx(2 / overdrive, rel=1e-3)
        assert one(figures, f"ft_ghz_at_{density}") == pytest.approx(
            2 * kp * overdrive / (2 * math.pi * 1.5e-15) / 1e9, rel=1e-3)
        assert one(figures, f"vgs_at_{density}") == pytest.approx(0.35 + overdrive, abs=1e-4)
    assert one(figures, "fmin_db") == pytest.approx(10 * math.log10(1.2), abs=1e-4)
    assert one(figures, "rn_ohm_um") == pytest.approx(200.0, rel=1e-4)
    assert one(figures, "gopt_ms_per_um") == pytest.approx(1.0, rel=1e-4)
    assert one(figures, "bopt_ms_per_um") == pytest.approx(-3.0, rel=1e-4)


def test_gmid_density_out_of_reach(tmp_path):
    vgs = np.arange(0.0, 0.6, 1e-3)
    current = 2.0 * 200e-6 * np.maximum(vgs - 0.35, 0.0) ** 2
    write_table(tmp_path / "gmid.dat", ["vgs", "id", "gm", "cgg"],
                [vgs, current, np.full(len(vgs), 1e-3), np.full(len(vgs), 3e-15)])
    write_settings(tmp_path / "gmid.txt", w_um=2.0)
    result, figures = run_cli("gmid", tmp_path)
    assert result.returncode != 0
    assert "never reaches 20 uA/um" in result.stderr
    assert not figures


# failures reach the command line

def good_noise_folder(folder):
    write_noise_cases(folder, 1.35, 28.0, 0.012 - 0.009j)
    write_zin(folder, 40 - 20j)


def drop_line(path, keep):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for number, line in enumerate(lines) if keep(number, line)) + "\n")


def replace_field(path, line_number, field, text):
    lines = path.read_text().splitlines()
    fields = lines[line_number].split()
    fields[field] = text
    lines[line_number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def break_missing(folder):
    (folder / "zin.dat").unlink()


def break_empty(folder):
    (folder / "noise_case3.dat").write_text("")


def break_text(folder):
    replace_field(folder / "noise_case2.dat", 4, 1, "1.2e-9x")


def break_short_row(folder):
    replace_field(folder / "noise_case5.dat", 6, 3, "")


def break_frequency(folder):
    drop_line(folder / "noise_case4.dat", lambda number, line: "2.45000" not in line.split()[0])


def break_nan(folder):
    replace_field(folder / "zin.dat", 2, 1, "NaN")


def break_case_count(folder):
    (folder / "noise_case6.dat").unlink()
    (folder / "noise_case7.dat").unlink()


def break_column(folder):
    path = folder / "noise_case1.dat"
    path.write_text(path.read_text().replace("inoise_spectrum", "onoise_spectrum", 1))


@pytest.mark.parametrize("damage, message", [
    (break_missing, "zin.dat: missing"),
    (break_empty, "noise_case3.dat: empty"),
    (break_text, "'1.2e-9x' is not a number"),
    (break_short_row, "line 7 has 3 fields"),
    (break_frequency, "no point at 2.45 GHz"),
    (break_nan, "not finite"),
    (break_case_count, "at least 6"),
    (break_column, "no column 'inoise_spectrum'"),
])
def test_noise_command_fails_on_bad_input(tmp_path, damage, message):
    good_noise_folder(tmp_path)
    result, figures = run_cli("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    damage(tmp_path)
    result, figures = run_cli("noise", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_rf_command_fails_without_a_port_file(tmp_path):
    write_rf_case(tmp_path)
    (tmp_path / "port2.dat").unlink()
    result, figures = run_cli("rf", tmp_path)
    assert result.returncode != 0
    assert "port2.dat: missing" in result.stderr
    assert result.stdout == ""


def test_rf_command_fails_without_a_band_point(tmp_path):
    write_rf_case(tmp_path)
    drop_line(tmp_path / "ac.dat", lambda number, line: "2.48000" not in line.split()[0])
    result, figures = run_cli("rf", tmp_path)
    assert result.returncode != 0
    assert "no point at 2.48 GHz" in result.stderr
    assert result.stdout == ""


def test_tone_command_fails_on_a_garbled_setting(tmp_path):
    write_tone(tmp_path, "tone", 7.0)
    (tmp_path / "tone.txt").write_text("f0 = 2.45e9\nt_start = 1e-9\nt_stop 5e-9\n")
    result, figures = run_cli("tone", tmp_path)
    assert result.returncode != 0
    assert "line 3" in result.stderr
    assert result.stdout == ""


def test_command_line_usage():
    result = subprocess.run([sys.executable, str(SCRIPT), "sparams", "."], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
    assert result.stdout == ""


def test_p1db_command_fails_without_steps(tmp_path):
    write_settings(tmp_path / "p1db.txt", f0=F0, t_start=4 / F0, t_stop=20 / F0)
    result, figures = run_cli("p1db", tmp_path)
    assert result.returncode != 0
    assert "no file matches p1db_step*.dat" in result.stderr
    assert result.stdout == ""


def test_iip3_command_fails_on_swapped_tones(tmp_path):
    write_iip3_steps(tmp_path, [-40.0, -35.0])
    write_settings(tmp_path / "iip3.txt", f1=F2, f2=F1, t_start=IIP3_WINDOW[0], t_stop=IIP3_WINDOW[1])
    result, figures = run_cli("iip3", tmp_path)
    assert result.returncode != 0
    assert "f2 must lie above f1" in result.stderr
    assert result.stdout == ""


def test_gmid_command_fails_without_noise_cases(tmp_path):
    write_gmid_case(tmp_path)
    result, figures = run_cli("gmid", tmp_path)
    assert result.returncode != 0
    assert "no file matches gmid_noise_case*.dat" in result.stderr
    assert result.stdout == ""


# noise breakdown

def write_raw(path, vectors):
    lines = ["Title: breakdown case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors, 1)]
    lines += ["Values:", " 0\t2.45e9"] + [f"\t{value:.12e}" for value in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


def breakdown_case(first="m2", second="m2b"):
    """Output noise with a gain of 2 from the source: m1 half of F - 1, then 0.3, 0.1 and 0.1."""
    reference = 4 * rfmeas.BOLTZMANN * rfmeas.T0 * 50.0 * 4.0
    parts = {"xdut.xfront.xtop.xcore_xm1": 0.5, f"xdut.xfront.xtop.xcore_x{first}": 0.3, f"xdut.xfront.xtop.xcore_x{second}": 0.1, "xdut.xfront.xlg": 0.1}
    vectors = {"inoise_spectrum": math.sqrt(reference) / 2.0}
    for element, share in parts.items():
        total = f"onoise_n.{element}.nsg13_lv_nmos"
        vectors[total] = math.sqrt(share * reference)
        vectors[total + "_idid"] = math.sqrt(0.8 * share * reference)
        vectors[total + "_rgate"] = math.sqrt(0.2 * share * reference)
    vectors["onoise_spectrum"] = math.sqrt(reference)
    return vectors


def test_breakdown_shares(tmp_path):
    write_raw(tmp_path / "breakdown.raw", breakdown_case())
    result, figures = run_cli("breakdown", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, "f_minus_1") == pytest.approx(1.0, rel=1e-6)
    assert one(figures, "share_m1") == pytest.approx(0.5, rel=1e-6)
    assert one(figures, "share_lg") == pytest.approx(0.1, rel=1e-6)
    assert one(figures, "share_rest") == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [("m2", "m2b"), ("m2b", "m2")])
def test_breakdown_keeps_m2_and_m2b_apart(tmp_path, first, second):
    write_raw(tmp_path / "breakdown.raw", breakdown_case(first, second))
    result, figures = run_cli("breakdown", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, f"share_{first}") == pytest.approx(0.3, rel=1e-6)
    assert one(figures, f"share_{second}") == pytest.approx(0.1, rel=1e-6)


def test_breakdown_fails_when_elements_miss_the_total(tmp_path):
    vectors = breakdown_case()
    vectors["onoise_spectrum"] *= 2.0
    write_raw(tmp_path / "breakdown.raw", vectors)
    result, _ = run_cli("breakdown", tmp_path)
    assert result.returncode == 1
    assert "the elements sum to" in result.stderr


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_breakdown_fails_on_bad_input(tmp_path, damage):
    if damage == "garbled":
        (tmp_path / "breakdown.raw").write_text("Title: x\nNo. Variables: two\n")
    result, _ = run_cli("breakdown", tmp_path)
    assert result.returncode == 1
    assert ("missing" if damage == "missing" else "not an ngspice ASCII raw file") in result.stderr


# design sweeps

def write_sweep(folder, name, names, columns, fmin_of_point, source_z=SOURCE_Z, yopt=0.02 - 0.01j):
    points = np.arange(len(columns[0]))
    write_table(folder / f"{name}.dat", ["point", *names], [points, *columns])
    for point, fmin in enumerate(fmin_of_point):
        write_noise_cases(folder, fmin, 20.0, yopt[point] if np.ndim(yopt) else yopt,
                          prefix=f"{name}_point{point}_case", frequencies=np.array([2.40e9, 2.45e9, 2.50e9]),
                          source_z=source_z)


def write_bias_sweep(folder, fmin, density=(5.0, 10.0, 16.6667, 30.0)):
    density = np.asarray(density)
    current = density * 240 / 1e3
    write_sweep(folder, "bias", ["id_ma", "density_ua_per_um", "vgs_v", "gm_over_id"],
                [current, density, 0.5 + density / 100, 20 / np.sqrt(density)], fmin)
    write_settings(folder / "bias.txt", chosen_ma=4.0, width_um=240.0)


@pytest.mark.parametrize("fmin, least_density", [
    ([1.6, 1.4, 1.3, 1.2], 30.0),
    ([1.2, 1.3, 1.4, 1.6], 5.0),
])
def test_sweep_bias_in_both_orders(tmp_path, fmin, least_density):
    write_bias_sweep(tmp_path, fmin)
    sweep = rfmeas.bias_sweep(tmp_path)
    assert sweep["chosen"] == 2
    assert np.allclose(sweep["fmin_db"], 10 * np.log10(fmin), atol=1e-6)
    result, figures = run_cli("sweep_bias", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, "fmin_db_chosen") == pytest.approx(10 * math.log10(fmin[2]), abs=1e-5)
    assert one(figures, "fmin_db_least") == pytest.approx(10 * math.log10(1.2), abs=1e-5)
    assert one(figures, "density_at_least_ua_per_um") == pytest.approx(least_density)


@pytest.mark.parametrize("damage, message", [
    ("no_case", "no file matches bias_point1_case"),
    ("no_settings", "bias.txt: missing"),
    ("no_chosen", "0 rows at 4"),
    ("numbering", "not numbered"),
    ("garbled", "is not a number"),
    ("width", "density and current disagree"),
])
def test_sweep_bias_fails_on_bad_input(tmp_path, damage, message):
    write_bias_sweep(tmp_path, [1.6, 1.4, 1.3, 1.2])
    table = tmp_path / "bias.dat"
    if damage == "no_case":
        for path in tmp_path.glob("bias_point1_case*.dat"):
            path.unlink()
    elif damage == "no_settings":
        (tmp_path / "bias.txt").unlink()
    elif damage == "no_chosen":
        write_settings(tmp_path / "bias.txt", chosen_ma=4.5, width_um=240.0)
    elif damage == "numbering":
        lines = table.read_text().splitlines()
        lines[2] = " 5" + lines[2][len(" 1.000000000e+00"):]
        table.write_text("\n".join(lines) + "\n")
    elif damage == "garbled":
        table.write_text(table.read_text().replace("3.000000000e+01", "3.0e+01x", 1))
    elif damage == "width":
        write_settings(tmp_path / "bias.txt", chosen_ma=4.0, width_um=120.0)
    result, _ = run_cli("sweep_bias", tmp_path)
    assert result.returncode == 1
    assert message in result.stderr


def test_sweep_fingers(tmp_path):
    write_sweep(tmp_path, "fingers", ["finger_um", "fingers", "id_ma"],
                [[1.0, 2.0, 4.0, 8.0], [240, 120, 60, 30], [4.0, 4.0, 4.0, 4.0]], [1.7, 1.5, 1.4, 1.33])
    result, figures = run_cli("sweep_fingers", tmp_path)
    assert result.returncode == 0, result.stderr
    for width, fmin in ((1, 1.7), (2, 1.5), (4, 1.4), (8, 1.33)):
        assert one(figures, f"fmin_db_finger_{width}um") == pytest.approx(10 * math.log10(fmin), abs=1e-5)


def test_sweep_fingers_fails_on_a_repeated_width(tmp_path):
    write_sweep(tmp_path, "fingers", ["finger_um", "id_ma"], [[2.0, 2.0], [4.0, 4.0]], [1.5, 1.4])
    result, _ = run_cli("sweep_fingers", tmp_path)
    assert result.returncode == 1
    assert "appears twice" in result.stderr


@pytest.mark.parametrize("currents", [[4.0, 3.2], [3.2, 4.0]])
def test_sweep_fingers_fails_on_a_missed_bias(tmp_path, currents):
    write_sweep(tmp_path, "fingers", ["finger_um", "id_ma"], [[2.0, 4.0], currents], [1.5, 1.4])
    result, _ = run_cli("sweep_fingers", tmp_path)
    assert result.returncode == 1
    assert "not at 4 mA" in result.stderr


# zin and yopt of each cex point: matched, mismatched in size, and the two reactive signs
CEX_ZIN = [50.0, 50.0, 50 + 20j, 50 + 20j]
CEX_ZOPT = [50.0, 100.0, 50 - 20j, 50 + 20j]


def write_cex_sweep(folder, fmin=(1.5, 1.4, 1.3, 1.2), percent=(0.0, 50.0, 100.0, 150.0)):
    zin = np.array(CEX_ZIN, dtype=complex)
    write_sweep(folder, "cex", ["cex_pct", "cex_ff", "ls_nh", "lg_nh", "zin"],
                [np.asarray(percent), np.asarray(percent) * 2.75, [0.5, 0.8, 1.0, 1.2], [12, 9, 8, 7], zin],
                fmin, source_z=[50, 20, 120, 50 + 50j, 50 - 50j, 25 - 25j, 100 + 60j],
                yopt=1 / np.array(CEX_ZOPT, dtype=complex))


def test_sweep_cex_known_answers(tmp_path):
    fmin = (1.5, 1.4, 1.3, 1.2)
    write_cex_sweep(tmp_path, fmin)
    sweep = rfmeas.cex_sweep(tmp_path)
    assert sweep["drawn"] == 2
    # F at 50 ohm is Fmin + Rn/Gs |Ys - Yopt|^2, with Rn = 20 ohm
    for point, zopt in enumerate(CEX_ZOPT):
        expected = fmin[point] + 20.0 * 50.0 * abs(1 / 50 - 1 / zopt) ** 2
        assert sweep["nf_db"][point] == pytest.approx(10 * math.log10(expected), abs=1e-5)
    gamma_20 = (20j) / (100 + 20j)
    assert sweep["gamma_error"][0] == pytest.approx(0.0, abs=1e-6)
    assert sweep["gamma_error"][1] == pytest.approx(1 / 3, abs=1e-5)
    assert sweep["gamma_error"][2] == pytest.approx(0.0, abs=1e-5)
    assert sweep["gamma_error"][3] == pytest.approx(2 * abs(gamma_20.imag), abs=1e-5)


@pytest.mark.parametrize("fmin, least_percent", [((1.5, 1.4, 1.3, 1.2), 150.0), ((1.2, 1.3, 1.4, 1.5), 0.0)])
def test_sweep_cex_least_in_both_orders(tmp_path, fmin, least_percent):
    write_cex_sweep(tmp_path, fmin, percent=(0.0, 50.0, 100.0, 150.0))
    result, figures = run_cli("sweep_cex", tmp_path)
    assert result.returncode == 0, result.stderr
    assert one(figures, "cex_pct_at_least") == pytest.approx(least_percent)
    assert one(figures, "cex100_gamma_error") == pytest.approx(0.0, abs=1e-5)
    assert one(figures, "nf_db_least") == pytest.approx(min(one(figures, f"cex{p:g}_nf_db") for p in (0, 50, 100, 150)))


@pytest.mark.parametrize("percent, message", [
    ((0.0, 50.0, 150.0, 200.0), "0 rows at 100"),
    ((0.0, 100.0, 100.0, 200.0), "2 rows at 100"),
])
def test_sweep_cex_needs_one_drawn_row(tmp_path, percent, message):
    write_cex_sweep(tmp_path, percent=percent)
    result, _ = run_cli("sweep_cex", tmp_path)
    assert result.returncode == 1
    assert message in result.stderr


def test_sweep_cex_fails_without_zin(tmp_path):
    write_cex_sweep(tmp_path)
    table = tmp_path / "cex.dat"
    lines = table.read_text().splitlines()
    lines[0] = lines[0].replace("zin", "zzz")
    table.write_text("\n".join(lines) + "\n")
    result, _ = run_cli("sweep_cex", tmp_path)
    assert result.returncode == 1
    assert "no column 'zin'" in result.stderr


# mode change

MODE_F0 = 2.45e9
MODE_RISE, MODE_FALL, MODE_END = 60e-9, 260e-9, 1.36e-6


def write_mode_run(folder, to_bypass_tau, to_amplifier_tau, amplifier=10.0, bypass=0.5):
    """A tone whose gain (amplitude ratio to the available source voltage) steps exponentially
    from the amplifier's to the bypass's at MODE_RISE and back at MODE_FALL."""
    time = np.arange(0.0, MODE_END + 5e-12, 10e-12)
    gain = np.full_like(time, amplifier)
    down = (time >= MODE_RISE) & (time < MODE_FALL)
    gain[down] = bypass + (amplifier - bypass) * np.exp(-(time[down] - MODE_RISE) / to_bypass_tau)
    up = time >= MODE_FALL
    start = gain[down][-1]
    gain[up] = amplifier + (start - amplifier) * np.exp(-(time[up] - MODE_FALL) / to_amplifier_tau)
    source = 0.02 * np.sin(2 * np.pi * MODE_F0 * time)
    output = gain * 0.01 * np.sin(2 * np.pi * MODE_F0 * time)
    write_table(folder / "mode.dat", ["time", "v(src)", "v(mg)"], [time, source, output])
    (folder / "mode.txt").write_text(f"f0 = {MODE_F0}\nt_rise = {MODE_RISE}\nt_fall = {MODE_FALL}\nt_end = {MODE_END}\n")


def mode_figures(folder):
    return dict(rfmeas.measure_mode_change(folder))


def test_mode_change_known_answer(tmp_path):
    # back to the amplifier: within 1 dB of 20 dB once 10 - 9.5 exp(-t/tau) reaches 10^(19/20)
    write_mode_run(tmp_path, 2e-9, 100e-9)
    figures = mode_figures(tmp_path)
    expected_ns = 100.0 * math.log(9.5 / (10.0 - 10.0 ** (19.0 / 20.0)))
    window_ns = 10 / MODE_F0 * 1e9
    assert abs(figures["to_amplifier_ns"] - expected_ns) <= window_ns
    assert figures["to_amplifier_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["to_bypass_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["mode_change_ns"] == figures["to_amplifier_ns"]


@pytest.mark.parametrize("slow_edge", ["to_bypass", "to_amplifier"])
def test_mode_change_takes_the_slower_edge_in_both_orders(tmp_path, slow_edge):
    taus = {"to_bypass": 1e-9, "to_amplifier": 1e-9}
    taus[slow_edge] = 15e-9
    write_mode_run(tmp_path, taus["to_bypass"], taus["to_amplifier"])
    figures = mode_figures(tmp_path)
    other = "to_amplifier" if slow_edge == "to_bypass" else "to_bypass"
    assert figures[slow_edge + "_ns"] > 3 * figures[other + "_ns"]
    assert figures["mode_change_ns"] == figures[slow_edge + "_ns"]


def test_mode_change_fails_when_the_gain_never_settles(tmp_path):
    # a time constant of 2 us leaves the gain moving at the end of the run
    write_mode_run(tmp_path, 2e-9, 2e-6)
    with pytest.raises(rfmeas.MeasureError, match="still moves"):
        mode_figures(tmp_path)


def test_mode_change_fails_on_missing_or_garbled_input(tmp_path):
    write_mode_run(tmp_path, 2e-9, 50e-9)
    (tmp_path / "mode.txt").write_text(f"f0 = {MODE_F0}\nt_rise = {MODE_RISE}\nt_fall = oops\nt_end = {MODE_END}\n")
    with pytest.raises(rfmeas.MeasureError):
        mode_figures(tmp_path)
    (tmp_path / "mode.txt").write_text(f"f0 = {MODE_F0}\nt_rise = {MODE_FALL}\nt_fall = {MODE_RISE}\nt_end = {MODE_END}\n")
    with pytest.raises(rfmeas.MeasureError, match="in order"):
        mode_figures(tmp_path)
    (tmp_path / "mode.dat").unlink()
    (tmp_path / "mode.txt").write_text(f"f0 = {MODE_F0}\nt_rise = {MODE_RISE}\nt_fall = {MODE_FALL}\nt_end = {MODE_END}\n")
    with pytest.raises(rfmeas.MeasureError, match="missing"):
        mode_figures(tmp_path)


# compression with a bound

def test_compression_bound_known_answer_where_the_gain_compresses():
    pin = np.arange(-20.0, 4.0, 2.0)
    gain = -6.0 - 10 ** ((pin - 0.0) / 10.0)
    level, small, bound = rfmeas.compression_bound(pin, gain)
    assert bound == 0
    assert (level, small) == rfmeas.compression_point(pin, gain)
    assert abs(level - 0.0) < 0.3


@pytest.mark.parametrize("order", [1, -1])
def test_compression_bound_reports_the_sweep_top_in_both_orders(order):
    pin = np.arange(-21.0, 4.0, 2.0)
    gain = -5.6 + 0.2 * np.sin(pin)
    level, small, bound = rfmeas.compression_bound(pin[::order], gain[::order])
    assert bound == 1
    assert level == pytest.approx(3.0)
    assert small == pytest.approx(gain[0])


def test_compression_bound_refuses_an_expanding_gain():
    pin = np.arange(-21.0, 4.0, 2.0)
    gain = -5.6 + np.clip(pin + 10.0, 0.0, None) * 0.2
    with pytest.raises(rfmeas.MeasureError, match="expands"):
        rfmeas.compression_bound(pin, gain)


def test_compression_bound_keeps_other_errors():
    with pytest.raises(rfmeas.MeasureError, match="steps"):
        rfmeas.compression_bound([-20.0, -18.0], [-5.0, -5.0])
