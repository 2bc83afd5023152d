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


# an assembly of two blocks and a diode, extracted flat: a block's inner net n of instance x
# is x_n in Magic's netlist
BLOCKS = SCHEMATIC + """
.subckt feed nb vdd vss
xm5 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=2
.ends feed
"""
ASSEMBLY = """* two blocks and a diode
.subckt asm in out vdd vss
xa in out nb vdd vss pair
xb nb vdd vss feed
xd vdd in vss diodevdd_2kv
.ends asm
"""
FEED_FINGERS = ("X3 nb nb vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=1u pre_layout=0",
                "X4 vss nb nb vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=1u pre_layout=0")


def flat_extraction(*devices):
    return "\n".join(["* asm, extracted by Magic", ".subckt asm in out vdd vss", *devices,
                      "X7 out vss cap_cmim l=5u w=5u", "C0 out vss 1.5e-15", "C1 nb in 3e-17", ".ends asm", ""])


def run_assembly(tmp_path, extracted, blocks="xa", assembly=ASSEMBLY):
    (tmp_path / "asm.sp").write_text(assembly)
    (tmp_path / "blocks.sp").write_text(BLOCKS)
    (tmp_path / "asm.spice").write_text(extracted)
    output = tmp_path / "out" / "asm.spice"
    command = [sys.executable, str(SCRIPT), "asm", f"{tmp_path / 'asm.sp'},{tmp_path / 'blocks.sp'}",
               str(tmp_path / "asm.spice"), str(output)]
    if blocks is not None:
        command += ["--rebuild", blocks]
    return subprocess.run(command, capture_output=True, text=True), output


PAIR_FLAT = (FINGER_A, FINGER_B, PMOS.replace("bias", "nb"))


def test_an_assembly_joins_only_the_named_blocks_and_gets_its_diodes_back(tmp_path):
    result, output = run_assembly(tmp_path, flat_extraction(*PAIR_FLAT, *FEED_FINGERS))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    nets, parameters = device(text, "xa_xm1")
    assert nets == ["out", "in", "vss", "vss", "sg13_lv_nmos"]
    assert parameters["w"] == "8u" and parameters["ng"] == "2"
    assert device(text, "xa_xm2")[0] == ["out", "nb", "vdd", "vdd", "sg13_lv_pmos"]
    # the feed block is not named, so its two fingers stay as Magic drew them
    assert FEED_FINGERS[0] in text and FEED_FINGERS[1] in text
    assert "xd vdd in vss diodevdd_2kv" in text
    assert "X0 " not in text and "X2 " not in text
    assert text.splitlines()[1] == ".subckt asm in out vdd vss"


def test_a_block_inner_net_is_prefixed_with_its_instance(tmp_path):
    # the pair's inner nets are all ports here, so give it one: its pmos drain on an inner net
    blocks_text = BLOCKS.replace("xm2 out bias vdd vdd", "xm2 mid bias vdd vdd")
    (tmp_path / "blocks.sp").write_text(blocks_text)
    (tmp_path / "asm.sp").write_text(ASSEMBLY)
    devices = (FINGER_A, FINGER_B, PMOS.replace("X2 out bias", "X2 xa_mid nb"), *FEED_FINGERS)
    (tmp_path / "asm.spice").write_text(flat_extraction(*devices))
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "asm", f"{tmp_path / 'asm.sp'},{tmp_path / 'blocks.sp'}",
                             str(tmp_path / "asm.spice"), str(output), "--rebuild", "xa"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert device(output.read_text(), "xa_xm2")[0] == ["xa_mid", "nb", "vdd", "vdd", "sg13_lv_pmos"]


@pytest.mark.parametrize("devices, blocks, message", [
    ((FINGER_A, PMOS.replace("bias", "nb"), *FEED_FINGERS), "xa", "4 um of fingers, 8u in the schematic"),
    ((*PAIR_FLAT, *FEED_FINGERS, "X9 vdd in vss diodevdd_2kv"), "xa", "which Magic does not extract"),
    ((*PAIR_FLAT, *FEED_FINGERS), "xq", "no transistor in xq"),
    ((*PAIR_FLAT, *FEED_FINGERS, FINGER_A.replace("X0 out in", "X8 out nb")), "xa", "has no schematic device"),
])
def test_an_assembly_that_differs_fails(tmp_path, devices, blocks, message):
    result, _ = run_assembly(tmp_path, flat_extraction(*devices), blocks)
    assert result.returncode == 1
    assert message in result.stderr


def test_an_instance_with_too_few_nets_fails(tmp_path):
    result, _ = run_assembly(tmp_path, flat_extraction(*PAIR_FLAT, *FEED_FINGERS),
                             assembly=ASSEMBLY.replace("xb nb vdd vss feed", "xb nb vdd feed"))
    assert result.returncode == 1
    assert "2 nets for the 3 ports of feed" in result.stderr


def test_the_bare_schematic_leaves_out_the_diodes_only(tmp_path):
    (tmp_path / "asm.sp").write_text(ASSEMBLY)
    output = tmp_path / "bare" / "asm.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "--bare", str(tmp_path / "asm.sp"), str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "diodevdd_2kv" not in text
    for kept in ("xa in out nb vdd vss pair", "xb nb vdd vss feed", ".ends asm"):
        assert kept in text
    missing = subprocess.run([sys.executable, str(SCRIPT), "--bare", str(tmp_path / "none.sp"), str(output)],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "missing" in missing.stderr


def test_a_kept_finger_takes_the_schematic_rfmode(tmp_path):
    # the extraction may hand a finger of an unnamed block the rfmode of another block's device
    fingers = (FEED_FINGERS[0] + " rfmode=1", FEED_FINGERS[1])
    result, output = run_assembly(tmp_path, flat_extraction(*PAIR_FLAT, *fingers))
    assert result.returncode == 0, result.stderr
    kept = [line for line in output.read_text().splitlines() if line.startswith(("X3 ", "X4 "))]
    assert len(kept) == 2
    assert all(line.split().count("rfmode=0") == 1 and "rfmode=1" not in line for line in kept)
