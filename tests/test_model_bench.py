import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_bench  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

GM = complex(45e-3, 32e-3)
Y22 = complex(0.8e-3, 21.2e-3)
Y_LOAD = complex(1.9e-3, -21.3e-3)
COUPLING = complex(0.987, 0.006)


def write(path, names, values):
    header = ["frequency"]
    row = ["2.45e9"]
    for name, value in zip(names, values):
        header += [name, name]
        row += [f"{value.real:.12e}", f"{value.imag:.12e}"]
    path.write_text(" ".join(header) + "\n" + " ".join(row) + "\n")
    return rfmeas.read_table(path)


def network_tables(folder, gm=GM, y22=Y22, y_load=Y_LOAD, coupling=COUPLING, emf=1.0):
    """What the two AC runs print for a linear front and load with these values."""
    whole = gm * coupling / (y22 + y_load) * emf / 2.0
    drive = write(folder / "drive.dat", ["v(src)", "v(mg)", "v(src_front)", "i(vhold)"],
                  [complex(emf), whole, complex(emf), gm * emf / 2.0])
    port = write(folder / "port.dat", ["v(out_front)", "i(vhold)", "v(out_load)", "i(vload)", "v(mg_load)"],
                 [1 + 0j, -y22, 1 + 0j, -y_load, coupling])
    return drive, port


def test_composition_recovers_the_network(tmp_path):
    gm, y22, y_load, coupling, whole = model_bench.front_and_load(*network_tables(tmp_path))
    assert gm == pytest.approx(GM, rel=1e-9)
    assert y22 == pytest.approx(Y22, rel=1e-9)
    assert y_load == pytest.approx(Y_LOAD, rel=1e-9)
    composed = model_bench.composed_gain(gm, y22, y_load, coupling)
    assert composed == pytest.approx(whole, rel=1e-9)


def test_composition_known_gain():
    gain = model_bench.composed_gain(10e-3, complex(1e-3, 5e-3), complex(1e-3, -5e-3), 0.5)
    assert gain == pytest.approx(2.5, rel=1e-12)


def test_composition_without_the_output_admittance_is_off():
    # the core's own admittance detunes and loads out; leaving it out reads several dB high
    right = model_bench.composed_gain(GM, Y22, Y_LOAD, COUPLING)
    without = GM * COUPLING / Y_LOAD
    assert abs(rfmeas.db20(abs(without)) - rfmeas.db20(abs(right))) > 3.0


def test_composition_catches_a_swapped_current_sign(tmp_path):
    drive, port = network_tables(tmp_path)
    good = model_bench.front_and_load(drive, port)
    flipped = write(tmp_path / "flipped.dat", ["v(out_front)", "i(vhold)", "v(out_load)", "i(vload)", "v(mg_load)"],
                    [1 + 0j, Y22, 1 + 0j, -Y_LOAD, COUPLING])
    bad = model_bench.front_and_load(drive, flipped)
    assert abs(model_bench.composed_gain(*bad[:4]) - good[4]) > 0.5 * abs(good[4])


def test_composition_needs_every_column(tmp_path):
    drive = write(tmp_path / "drive.dat", ["v(src)", "v(mg)", "v(src_front)"], [1 + 0j, 2 + 0j, 1 + 0j])
    _, port = network_tables(tmp_path)
    with pytest.raises(MeasureError, match="i\\(vhold\\)"):
        model_bench.front_and_load(drive, port)


def test_composition_refuses_a_zero_drive(tmp_path):
    drive, _ = network_tables(tmp_path)
    port = write(tmp_path / "port.dat", ["v(out_front)", "i(vhold)", "v(out_load)", "i(vload)", "v(mg_load)"],
                 [0j, -Y22, 1 + 0j, -Y_LOAD, COUPLING])
    with pytest.raises(MeasureError, match="zero"):
        model_bench.front_and_load(drive, port)


def cubic_gain(amplitude, coefficient, gain=20.0):
    return gain * (1.0 - coefficient * amplitude ** 2)


def test_cubic_fit_gives_the_compression_point():
    # a cubic with its 1 dB point at -20 dBm, sampled 2 dB below it
    p1 = 1e-3 * 10 ** (-20 / 10)
    coefficient = model_bench.ONE_DB / (2 * 50 * p1)
    amplitude = math.sqrt(2 * 50 * p1 * 10 ** (-2 / 10))
    fitted = model_bench.cubic_coefficient(20.0, cubic_gain(amplitude, coefficient), amplitude)
    assert fitted == pytest.approx(coefficient, rel=1e-9)
    assert model_bench.p1db_dbm(fitted) == pytest.approx(-20.0, abs=1e-9)


def test_cubic_fit_ignores_the_phase():
    amplitude = 0.02
    large = cubic_gain(amplitude, 50.0) * cmath.exp(0.3j)
    assert model_bench.cubic_coefficient(20.0 * cmath.exp(0.1j), large, amplitude) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("ratio, message", [(1.01, "no compression"), (1.0, "no compression"), (0.6, "past the cubic")])
def test_cubic_fit_refuses_what_a_cubic_cannot_hold(ratio, message):
    with pytest.raises(MeasureError, match=message):
        model_bench.cubic_coefficient(10.0, 10.0 * ratio, 0.05)


def test_compression_point_needs_a_positive_coefficient():
    with pytest.raises(MeasureError):
        model_bench.p1db_dbm(-1.0)


def test_noise_figure_of_a_known_factor(tmp_path):
    # input-referred noise equal to the source's own gives F = 2
    source = math.sqrt(4 * rfmeas.BOLTZMANN * rfmeas.T0 * 50.0)
    lines = ["frequency inoise_spectrum"] + [f"{f:.6e} {source:.12e}" for f in (2.44e9, 2.45e9, 2.46e9)]
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    assert model_bench.noise_figure_db(rfmeas.read_table(tmp_path / "noise.dat")) == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_needs_the_centre(tmp_path):
    (tmp_path / "noise.dat").write_text("frequency inoise_spectrum\n2.40e9 1e-9\n2.48e9 1e-9\n")
    with pytest.raises(MeasureError, match="2.45 GHz"):
        model_bench.noise_figure_db(rfmeas.read_table(tmp_path / "noise.dat"))


@pytest.mark.parametrize("name", ["level_dbm", "bypass"])
def test_param_is_set_once(name):
    text = f"title\n.param {name} = 0\nvsrc a 0 0\n"
    assert f".param {name} = -16\n" in model_bench.with_param(text, name, -16.0)
    with pytest.raises(MeasureError):
        model_bench.with_param("title\nvsrc a 0 0\n", name, -16.0)
    with pytest.raises(MeasureError):
        model_bench.with_param(text + f".param {name} = 1\n", name, -16.0)


def test_benches_set_the_mode_once():
    for deck in (model_bench.BLOCKS_DECK, model_bench.TRAN_DECK, model_bench.IIP3_DECK):
        assert ".param bypass = 1\n" in model_bench.with_param(deck.read_text(), "bypass", 1), deck.name
    for name in ("first_dbm", "last_dbm"):
        model_bench.with_param(model_bench.IIP3_DECK.read_text(), name, -25)


# compression sweep

def cubic_tone(p1db_dbm, levels_run, expansion=0.0):
    """Amplitude and gain of a cubic whose 1 dB point is p1db_dbm, with an optional quadratic rise."""
    coefficient = model_bench.ONE_DB / (2 * 50 * 1e-3 * 10 ** (p1db_dbm / 10))

    def tone(level_dbm):
        levels_run.append(level_dbm)
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
        return amplitude, cubic_gain(amplitude, coefficient) * (1 + expansion * amplitude) * cmath.exp(0.4j)
    return tone


def test_compression_fit_gives_the_compression_point():
    levels_run = []
    coefficient, level, drop, small = model_bench.compression_fit(
        cubic_tone(3.0, levels_run), -40.0, model_bench.BYPASS_LARGE_LEVELS_DBM)
    assert model_bench.p1db_dbm(coefficient) == pytest.approx(3.0, abs=0.01)
    # the first level down by 0.5 dB is 1.3 dB below the 1 dB point, so the sweep stops at +2 dBm
    assert level == 2.0
    assert levels_run == [-40.0, -10.0, -6.0, -2.0, 2.0]
    assert -1.0 < drop <= -model_bench.FIT_DROP_DB
    assert abs(small) == pytest.approx(20.0, rel=1e-3)


def test_compression_fit_waits_past_an_expansion():
    levels_run = []
    coefficient, level, _, _ = model_bench.compression_fit(
        cubic_tone(3.0, levels_run, expansion=0.3), -40.0, model_bench.BYPASS_LARGE_LEVELS_DBM)
    assert level == 6.0
    assert model_bench.p1db_dbm(coefficient) > 3.0


def test_compression_fit_refuses_a_path_that_does_not_compress():
    with pytest.raises(MeasureError, match="less than 0.5 dB up to 6 dBm"):
        model_bench.compression_fit(cubic_tone(15.0, []), -40.0, model_bench.BYPASS_LARGE_LEVELS_DBM)


# the mode a run reports

def test_a_run_in_the_other_mode_fails():
    model_bench.checked_mode({"bypass": 1.0}, 1, "run")
    with pytest.raises(MeasureError, match="bypass = 0"):
        model_bench.checked_mode({"bypass": 0.0}, 1, "run")
    with pytest.raises(MeasureError, match="bypass = None"):
        model_bench.checked_mode({}, 0, "run")


# two-tone intercept

IIP3_DBM = -10.0
LINEAR_GAIN = 10.0
# y = g x - k x^3 with two tones of amplitude a gives im3 of 3/4 k a^3, equal to g a at
# a^2 = 4 g / (3 k); a^2 / (2 * 50 ohm) is the intercept's available power
CUBIC_K = 4 * LINEAR_GAIN / (3 * 2 * 50 * 1e-3 * 10 ** (IIP3_DBM / 10))


def write_two_tone(folder, levels_dbm, response=lambda x: LINEAR_GAIN * x - CUBIC_K * x ** 3):
    folder.mkdir(exist_ok=True)
    (folder / "iip3.txt").write_text("f1 = 2.44e9\nf2 = 2.45e9\nt_start = 10e-9\nt_stop = 110e-9\nbypass = 0\n")
    time = [n * 25e-12 for n in range(4401)]
    for step, level in enumerate(levels_dbm):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        lines = ["time v(src) v(mg)"]
        for t in time:
            source = emf * (math.sin(2 * math.pi * 2.44e9 * t) + math.sin(2 * math.pi * 2.45e9 * t))
            lines.append(f"{t:.6e} {source:.12e} {response(source / 2):.12e}")
        (folder / f"iip3_step{step}.dat").write_text("\n".join(lines) + "\n")
    return folder


def test_two_tone_intercept_of_a_known_cubic(tmp_path):
    folder = write_two_tone(tmp_path / "sweep", [-50.0, -45.0, -40.0])
    iip3, slope = model_bench.two_tone_intercept(folder, 3)
    assert iip3 == pytest.approx(IIP3_DBM, abs=0.01)
    assert slope == pytest.approx(3.0, abs=0.01)


def test_two_tone_intercept_needs_every_step(tmp_path):
    folder = write_two_tone(tmp_path / "sweep", [-50.0, -45.0])
    with pytest.raises(MeasureError, match="2 two-tone steps, 3 were run"):
        model_bench.two_tone_intercept(folder, 3)


def test_two_tone_intercept_needs_a_slope(tmp_path):
    folder = write_two_tone(tmp_path / "sweep", [-50.0])
    with pytest.raises(MeasureError, match="no slope"):
        model_bench.two_tone_intercept(folder, 1)


def test_two_tone_intercept_refuses_a_fifth_order_slope(tmp_path):
    folder = write_two_tone(tmp_path / "sweep", [-30.0, -25.0], lambda x: LINEAR_GAIN * x - 1e6 * x ** 5)
    with pytest.raises(MeasureError, match="IM3 slope"):
        model_bench.two_tone_intercept(folder, 2)


def test_two_tone_intercept_refuses_a_garbled_step(tmp_path):
    folder = write_two_tone(tmp_path / "sweep", [-50.0, -45.0])
    step = folder / "iip3_step1.dat"
    step.write_text(step.read_text().replace("e-", "x-", 1).replace("\n", "\n1.0e-9 oops 0.0\n", 1))
    with pytest.raises(MeasureError):
        model_bench.two_tone_intercept(folder, 2)


def test_two_tone_intercept_needs_its_settings(tmp_path):
    folder = write_two_tone(tmp_path / "sweep", [-50.0, -45.0])
    (folder / "iip3.txt").write_text("f1 = 2.44e9\nf2 = 2.45e9\nt_start = 10e-9\n")
    with pytest.raises(MeasureError, match="t_stop"):
        model_bench.two_tone_intercept(folder, 2)


# model figures

def test_model_figures_need_every_bypass_figure():
    assert {"bypass_gain_db", "bypass_p1db_dbm", "iip3_dbm", "bypass_iip3_dbm"} <= set(model_bench.MODEL_FIGURES)


def test_inline_resolves_beside_each_file(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub/inner.sp").write_text("r1 a b 1k\n")
    (tmp_path / "sub/outer.sp").write_text(".include inner.sp\nc1 a 0 1p\n")
    (tmp_path / "deck.sp").write_text("title\n.include sub/outer.sp\n.end\n")
    text = model_bench.deck_text(tmp_path / "deck.sp", "/h.spice", "/n.spice")
    assert text.splitlines() == ["title", ".include /h.spice", ".include /n.spice", "r1 a b 1k", "c1 a 0 1p", ".end"]


def test_inline_fails_on_a_missing_file(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nothing.sp\n")
    with pytest.raises(MeasureError, match="missing"):
        model_bench.inline(tmp_path / "deck.sp")
