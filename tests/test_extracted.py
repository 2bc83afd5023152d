import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "extracted.py"

SCHEMATIC = """* two-device cell
.subckt pair in out bias vdd vss
xm1 out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
xm2 out bias vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
xc out vss cap_cmim w=5u l=5u
.ends pair
"""

FINGER_A = "X0 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0"
FINGER_B = "X1 vss in out vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0"
PMOS = "X2 out bias vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0"


def extraction(*devices):
    return "\n".join(["* pair, extracted by Magic", ".subckt pair in out bias vdd vss", *devices,
                      "X7 out vss cap_cmim l=5u w=5u", "C0 out vss 1.5e-15", "C1 in out 2.5e-16", ".ends pair", ""])


def run(tmp_path, extracted, schematic=SCHEMATIC):
    (tmp_path / "pair.sp").write_text(schematic)
    (tmp_path / "pair.spice").write_text(extracted)
    output = tmp_path / "out" / "pair.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "pair", str(tmp_path / "pair.sp"),
                             str(tmp_path / "pair.spice"), str(output)], capture_output=True, text=True)
    return result, output


def device(text, name):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    fields = line.split()
    return fields[1:6], dict(item.split("=") for item in fields[6:])


def test_fingers_join_into_the_schematic_device(tmp_path):
    result, output = run(tmp_path, extraction(FINGER_A, FINGER_B, PMOS))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    nets, parameters = device(text, "xm1")
    assert nets == ["out", "in", "vss", "vss", "sg13_lv_nmos"]
    assert parameters["w"] == "8u" and parameters["ng"] == "2" and parameters["rfmode"] == "1"

    # the second finger is drawn the other way round, so its areas swap sides
    assert float(parameters["ad"]) == pytest.approx(0.76e-12 + 0.76e-12)
    assert float(parameters["as"]) == pytest.approx(1.36e-12 + 1.36e-12)
    assert float(parameters["pd"]) == pytest.approx(2 * 4.38e-6)
    assert parameters["pre_layout"] == "1"
    assert device(text, "xm2")[1]["rfmode"] == "0"
    for kept in ("X7 out vss cap_cmim l=5u w=5u", "C0 out vss 1.5e-15", "C1 in out 2.5e-16"):
        assert kept in text
    assert "X0 " not in text and "X1 " not in text


def test_ports_and_subcircuit_lines_are_kept(tmp_path):
    result, output = run(tmp_path, extraction(FINGER_A, FINGER_B, PMOS))
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt pair in out bias vdd vss"
    assert lines[-1] == ".ends pair"


@pytest.mark.parametrize("devices, message", [
    ((FINGER_A, PMOS), "4 um of fingers, 8u in the schematic"),
    ((FINGER_A, FINGER_B.replace("w=4u", "w=2u"), FINGER_B.replace("X1 ", "X5 ").replace("w=4u", "w=2u"), PMOS),
     "3 fingers, ng=2"),
    ((FINGER_A, FINGER_B), "no finger of xm2"),
    ((FINGER_A, FINGER_B, PMOS, PMOS.replace("X2 out", "X3 vdd")), "has no schematic device"),
    ((FINGER_A, FINGER_B.replace("w=4u", "w=3u"), PMOS), "7 um of fingers, 8u in the schematic"),
])
def test_a_layout_that_differs_fails(tmp_path, devices, message):
    result, _ = run(tmp_path, extraction(*devices))
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_and_garbled_inputs_fail(tmp_path):
    result, _ = run(tmp_path, "* not a netlist\n")
    assert result.returncode == 1
    assert "no subcircuit pair" in result.stderr
    result = subprocess.run([sys.executable, str(SCRIPT), "pair", str(tmp_path / "none.sp"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_parallel_schematic_devices_are_refused(tmp_path):
    schematic = SCHEMATIC.replace("xc out", "xm3 out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2\nxc out")
    result, _ = run(tmp_path, extraction(FINGER_A, FINGER_B, PMOS), schematic)
    assert result.returncode == 1
    assert "are parallel" in result.stderr
