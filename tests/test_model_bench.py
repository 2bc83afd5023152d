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


def test_level_is_set_once():
    text = "title\n.param level_dbm = -40\nvsrc a 0 0\n"
    assert ".param level_dbm = -16\n" in model_bench.with_level(text, -16.0)
    with pytest.raises(MeasureError):
        model_bench.with_level("title\nvsrc a 0 0\n", -16.0)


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
