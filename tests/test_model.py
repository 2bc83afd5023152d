import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "jewlna_model.sv"
BENCH = ROOT / "model" / "jewlna_model_tb.sv"
MEAS = ROOT / "model" / "jewlna_model_meas.sv"
PATCHES = sorted((ROOT / "tests" / "cases").glob("model_*.patch"))

# the testbench check that each planted bug must trip
EXPECTED_FAILURE = {
    "model_noise_variance": "noise variance",
    "model_phase_sign": "phase at -50 dBm",
    "model_compression_coefficient": "gain drop at the 1 dB point",
    "model_swapped_outputs": "phase at -50 dBm",
    "model_settle_tau": "settling too early",
    "model_disable_hold": "output after enable falls",
}

KNOWN = {
    "GAIN_DB": 25.3,
    "PHASE_DEG": -47.0,
    "NF_DB": 2.5,
    "IP1DB_DBM": -16.0,
    "SETTLE_NS": 60.0,
    "SAMPLE_NS": 0.4,
    "SEED": 3,
}

FIGURES = ("gain_db", "phase_deg", "p1db_dbm")


class SimulationError(Exception):
    pass


def simulate(folder, sources, top, parameters=None):
    # iverilog reports a -P value it cannot parse on stderr, keeps the default and still exits 0
    command = ["iverilog", "-g2012", "-s", top, "-o", str(folder / "sim")]
    for name, value in (parameters or {}).items():
        command += ["-P", f"{top}.{name}={value}"]
    compiled = subprocess.run(command + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or "error" in compiled.stderr.lower():
        raise SimulationError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    return subprocess.run(["vvp", "-n", str(folder / "sim")], capture_output=True, text=True)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"unparsed line: {line!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name} is not finite: {line!r}")
        if name in figures:
            raise SimulationError(f"{name} printed twice")
        figures[name] = number
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return figures


def measure(folder, parameters):
    run = simulate(folder, [MODEL, MEAS], "jewlna_model_meas", parameters)
    if run.returncode != 0:
        raise SimulationError(f"vvp exit {run.returncode}:\n{run.stdout}{run.stderr}")
    return parse_figures(run.stdout)


# testbench on the model as it is

def test_testbench_passes(tmp_path):
    run = simulate(tmp_path, [MODEL, BENCH], "jewlna_model_tb")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAIL" not in run.stdout
    assert [line for line in run.stdout.splitlines() if line.endswith("PASS")], run.stdout


# planted bugs

def test_patches_listed():
    assert {patch.stem for patch in PATCHES} == set(EXPECTED_FAILURE)
    for patch in PATCHES:
        assert patch.read_text().startswith("deliberate test bug:"), patch.name


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_planted_bug_fails(tmp_path, patch):
    (tmp_path / "model").mkdir()
    model = tmp_path / "model" / MODEL.name
    shutil.copy(MODEL, model)
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    run = simulate(tmp_path, [model, BENCH], "jewlna_model_tb")
    assert run.returncode != 0, run.stdout
    assert "PASS" not in run.stdout
    assert f"FAIL {EXPECTED_FAILURE[patch.stem]}" in run.stdout, run.stdout


# measurement top

def test_meas_known_parameters(tmp_path):
    figures = measure(tmp_path, KNOWN)
    assert figures["gain_db"] == pytest.approx(KNOWN["GAIN_DB"], abs=0.02)
    assert figures["phase_deg"] == pytest.approx(KNOWN["PHASE_DEG"], abs=0.1)
    assert figures["p1db_dbm"] == pytest.approx(KNOWN["IP1DB_DBM"], abs=0.1)


@pytest.mark.parametrize("gain", ["nan", "inf", "0.0/0.0", "25.3dB"])
def test_meas_garbled_gain_fails(tmp_path, gain):
    with pytest.raises(SimulationError):
        measure(tmp_path, {**KNOWN, "GAIN_DB": gain})


def test_meas_without_p1db_fails(tmp_path):
    with pytest.raises(SimulationError, match="vvp exit"):
        measure(tmp_path, {**KNOWN, "IP1DB_DBM": 40.0})


@pytest.mark.parametrize("text", [
    "gain_db = 25.3\nphase_deg = -47.0\n",
    "gain_db = 25.3\nphase_deg = -47.0\np1db_dbm = -16.0\np1db_dbm = -16.1\n",
    "gain_db = 25.3\nphase_deg = -47.0\np1db_dbm = -16.0 dBm\n",
    "gain_db = nan\nphase_deg = -47.0\np1db_dbm = -16.0\n",
])
def test_bad_figures_fail(text):
    with pytest.raises(SimulationError):
        parse_figures(text)
