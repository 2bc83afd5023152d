import math
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import rfmeas  # noqa: E402
import touchstone  # noqa: E402


def write_ports(folder, s11, s21, s12, s22, frequencies=(1e9, 2e9, 3e9)):
    """Port voltages of a two-port with these S-parameters, each port driven by an emf of 1."""
    header = "frequency v(e1) v(e1) v(p1) v(p1) v(p2) v(p2)"
    for name, v1, v2 in (("port1.dat", (1 + s11) / 2, s21 / 2), ("port2.dat", s12 / 2, (1 + s22) / 2)):
        rows = [f"{f:.6e} 1 0 {v1.real:.12e} {v1.imag:.12e} {v2.real:.12e} {v2.imag:.12e}" for f in frequencies]
        (folder / name).write_text(header.replace("e1", "e1" if name == "port1.dat" else "e2") + "\n" + "\n".join(rows) + "\n")


def test_network_recovers_known_s_parameters(tmp_path):
    write_ports(tmp_path, 0.2 - 0.1j, 10 + 5j, 0.01j, -0.3 + 0.2j)
    grid, s11, s21, s12, s22 = touchstone.network(tmp_path)
    assert list(grid) == [1e9, 2e9, 3e9]
    assert s11[1] == pytest.approx(0.2 - 0.1j)
    assert s21[1] == pytest.approx(10 + 5j)
    assert s12[1] == pytest.approx(0.01j)
    assert s22[1] == pytest.approx(-0.3 + 0.2j)


def test_lines_put_s21_second_and_noise_after():
    fit = rfmeas.NoiseParameters(fmin=10 ** 0.2, rn=20.0, yopt=1 / complex(50, 50))
    text = touchstone.lines([2.45e9], [0.1 + 0j], [3 + 0j], [0.01 + 0j], [0.2 + 0j], [(2.4e9, fit)])
    network = text[3].split()
    assert float(network[3]) == pytest.approx(3.0)
    assert float(network[5]) == pytest.approx(0.01)
    noise = text[-1].split()
    gamma = rfmeas.reflection(complex(50, 50))
    assert float(noise[1]) == pytest.approx(2.0, abs=1e-4)
    assert float(noise[2]) == pytest.approx(abs(gamma), abs=1e-4)
    assert float(noise[3]) == pytest.approx(math.degrees(math.atan2(gamma.imag, gamma.real)), abs=0.01)
    assert float(noise[4]) == pytest.approx(0.4)


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(TOOLS / "touchstone.py"), str(tmp_path), str(tmp_path),
                             str(tmp_path / "out.s2p")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "out.s2p").exists()
