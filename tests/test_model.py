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
    "model_bypass_gain": "bypass gain at -30 dBm",
}

KNOWN = {
    "GAIN_DB": 25.3,
    "PHASE_DEG": -47.0,
    "NF_DB": 2.5,
    "IP1DB_DBM": -16.0,
    "BYPASS_GAIN_DB": -5.8,
    "BYPASS_PHASE_DEG": 131.0,
    "BYPASS_NF_DB": 18.5,
    "BYPASS_IP1DB_DBM": 3.5,
    "SETTLE_NS": 60.0,
    "SAMPLE_NS": 0.4,
    "SEED": 3,
}

FIGURES = ("gain_db", "phase_deg", "p1db_dbm", "iip3_dbm",
           "bypass_gain_db", "bypass_phase_deg", "bypass_p1db_dbm", "bypass_iip3_dbm")

# a cubic's intercept lies 9.64 dB above its 1 dB point, read here where the fundamental is
# down 0.09 dB, which lowers it by 0.05 dB
CUBIC_IIP3_ABOVE_P1DB = -10.0 * math.log10(1.0 - 10.0 ** (-1.0 / 20.0)) - 0.045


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
    assert figures["iip3_dbm"] == pytest.approx(KNOWN["IP1DB_DBM"] + CUBIC_IIP3_ABOVE_P1DB, abs=0.1)
    assert figures["bypass_gain_db"] == pytest.approx(KNOWN["BYPASS_GAIN_DB"], abs=0.02)
    assert figures["bypass_phase_deg"] == pytest.approx(KNOWN["BYPASS_PHASE_DEG"], abs=0.1)
    assert figures["bypass_p1db_dbm"] == pytest.approx(KNOWN["BYPASS_IP1DB_DBM"], abs=0.1)
    assert figures["bypass_iip3_dbm"] == pytest.approx(KNOWN["BYPASS_IP1DB_DBM"] + CUBIC_IIP3_ABOVE_P1DB, abs=0.1)


@pytest.mark.parametrize("gain", ["nan", "inf", "0.0/0.0", "25.3dB"])
def test_meas_garbled_gain_fails(tmp_path, gain):
    with pytest.raises(SimulationError):
        measure(tmp_path, {**KNOWN, "GAIN_DB": gain})


def test_meas_without_p1db_fails(tmp_path):
    with pytest.raises(SimulationError, match="vvp exit"):
        measure(tmp_path, {**KNOWN, "IP1DB_DBM": 40.0})


def test_meas_without_bypass_p1db_fails(tmp_path):
    with pytest.raises(SimulationError, match="vvp exit"):
        measure(tmp_path, {**KNOWN, "BYPASS_IP1DB_DBM": 40.0})


GOOD_FIGURES = (
    "gain_db = 25.3\nphase_deg = -47.0\np1db_dbm = -16.0\niip3_dbm = -6.4\n"
    "bypass_gain_db = -5.8\nbypass_phase_deg = 131.0\nbypass_p1db_dbm = 3.5\nbypass_iip3_dbm = 13.1\n"
)


def test_good_figures_parse():
    assert parse_figures(GOOD_FIGURES)["bypass_iip3_dbm"] == 13.1


@pytest.mark.parametrize("text", [
    "gain_db = 25.3\nphase_deg = -47.0\n",
    GOOD_FIGURES.replace("bypass_iip3_dbm = 13.1\n", ""),
    GOOD_FIGURES + "p1db_dbm = -16.1\n",
    GOOD_FIGURES.replace("p1db_dbm = -16.0", "p1db_dbm = -16.0 dBm"),
    GOOD_FIGURES.replace("gain_db = 25.3", "gain_db = nan"),
    GOOD_FIGURES.replace("bypass_p1db_dbm = 3.5", "bypass_p1db_dbm = inf"),
])
def test_bad_figures_fail(text):
    with pytest.raises(SimulationError):
        parse_figures(text)
