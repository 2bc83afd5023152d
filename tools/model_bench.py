#!/usr/bin/env python3
"""Parameters of the real-number model from block runs, and the model against the transistors.

Run by signoff as the command of the model bench, once for each corner. The assembly is
extracted flat, so the split falls at its out pin: the front (the assembly with lg, ls and the
50 ohm source) gives the short-circuit transconductance Gm and the output admittance Y22, and
the load (the tank coil and the mixer) gives Y_load and the coupling H to the mixer gate. The
model's gain is Gm H / (Y22 + Y_load), referred to the available source voltage.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasureError, db20  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "benches/model_blocks.sp"
TRAN_DECK = ROOT / "benches/model_tran.sp"
MODEL_FILES = [ROOT / "model/jewlna_model_meas.sv", ROOT / "model/jewlna_model.sv"]
MODEL_TOP = "jewlna_model_meas"

# the turn-on row of the function bench bounds enable to settled gain
SETTLE_NS = 1000.0
# 1 ns samples hold the 2.45 GHz carrier's envelope with room for a 20 MHz channel
SAMPLE_NS = 1.0
SEED = 1

ONE_DB = 1.0 - 10.0 ** (-1.0 / 20.0)
# the cubic's gain falls to 2/3 at its peak, beyond which no coefficient fits
CUBIC_PEAK_RATIO = 2.0 / 3.0

# compression is fitted at the first level that compresses by at least FIT_DROP_DB, so that
# a circuit whose gain expands at first is still fitted where it compresses
SMALL_LEVEL_DBM = -40.0
LARGE_LEVELS_DBM = (-20.0, -16.0, -12.0, -8.0, -4.0, 0.0)
FIT_DROP_DB = 0.5
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|no convergence", re.IGNORECASE)


def inline(path, seen=()):
    """Deck text with every .include replaced by the file, resolved beside the file that names it."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path}: includes itself")
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            lines.append(inline(path.parent / fields[1], seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_text(bench, header, netlist):
    """The bench with the corner's header and the cells that signoff chose, in one file."""
    body = inline(bench).splitlines()
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + rest) + "\n"


def with_level(text, level_dbm):
    pattern = re.compile(r"^\.param level_dbm = \S+$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasureError("the transient deck has no single '.param level_dbm' line")
    return pattern.sub(f".param level_dbm = {level_dbm:g}", text)


def run_ngspice(text, name, folder):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    problems = [line for line in log.read_text(errors="replace").splitlines() if ERROR_PATTERN.search(line)]
    if result.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or f"exit status {result.returncode}"
        raise MeasureError(f"{log}: {shown}")


# composition

def front_and_load(drive, port):
    """Gm, Y22, Y_load, H and the whole circuit's gain from the two AC runs' single rows."""
    emf_whole = drive.phasor("v(src)")[0]
    emf_front = drive.phasor("v(src_front)")[0]
    if emf_whole == 0 or emf_front == 0:
        raise MeasureError(f"{drive.path}: a source is zero")

    # i(v) flows into the source's positive node, so out of the front into the hold source
    gm = drive.phasor("i(vhold)")[0] / (emf_front / 2.0)
    whole = drive.phasor("v(mg)")[0] / (emf_whole / 2.0)

    out_front = port.phasor("v(out_front)")[0]
    out_load = port.phasor("v(out_load)")[0]
    if out_front == 0 or out_load == 0:
        raise MeasureError(f"{port.path}: a port drive is zero")
    y22 = -port.phasor("i(vhold)")[0] / out_front
    y_load = -port.phasor("i(vload)")[0] / out_load
    coupling = port.phasor("v(mg_load)")[0] / out_load
    return gm, y22, y_load, coupling, whole


def composed_gain(gm, y22, y_load, coupling):
    total = y22 + y_load
    if total == 0:
        raise MeasureError("the output admittances sum to zero")
    return gm * coupling / total


# compression

def cubic_coefficient(small_gain, large_gain, large_amplitude):
    """c of y = a x (1 - c |x|^2), from the gain at a small level and at |x| = large_amplitude."""
    if large_amplitude <= 0 or abs(small_gain) == 0:
        raise MeasureError("compression fit needs a positive level and a small-signal gain")
    ratio = abs(large_gain) / abs(small_gain)
    if ratio >= 1.0:
        raise MeasureError(f"the gain at the large level is {db20(ratio):+.3f} dB from the small one, no compression")
    if ratio <= CUBIC_PEAK_RATIO:
        raise MeasureError(f"the gain at the large level is {db20(ratio):.3f} dB down, past the cubic's peak")
    return (1.0 - ratio) / large_amplitude ** 2


def p1db_dbm(coefficient, z0=rfmeas.Z0):
    if coefficient <= 0:
        raise MeasureError("compression coefficient is not positive")
    amplitude_squared = ONE_DB / coefficient
    return 10.0 * math.log10(amplitude_squared / (2.0 * z0) / 1e-3)


# noise

def noise_figure_db(table, frequency=rfmeas.CENTRE_HZ):
    index = rfmeas.index_at(table.scale("frequency"), frequency, str(table.path))
    inoise = table.real("inoise_spectrum")[index]
    return 10.0 * math.log10(float(rfmeas.noise_factor(inoise, rfmeas.Z0)))


# model

def model_figures(parameters, folder):
    """Runs the model's measurement top in Icarus with the parameters, and reads what it prints."""
    folder = Path(folder)
    overrides = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value}")
        overrides += ["-P", f"{MODEL_TOP}.{name}={value:.9g}"]
    for path in MODEL_FILES:
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
    image = folder / "model.vvp"
    compile_result = subprocess.run(["iverilog", "-g2012", "-s", MODEL_TOP, "-o", str(image)] + overrides
                                    + [str(path) for path in MODEL_FILES], capture_output=True, text=True)
    (folder / "model_compile.log").write_text(compile_result.stdout + compile_result.stderr)
    # icarus keeps a parameter's default when it can't read the value, and still exits 0
    if compile_result.returncode != 0 or "invalid" in compile_result.stderr.lower():
        raise MeasureError(f"iverilog failed: {compile_result.stderr.strip()[:300]}")
    run_result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "model_run.log").write_text(run_result.stdout + run_result.stderr)
    if run_result.returncode != 0:
        raise MeasureError(f"the model run failed: {(run_result.stdout + run_result.stderr).strip()[-300:]}")
    printed = {}
    for line in run_result.stdout.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"the model printed '{line.strip()}'") from None
    for key in ("gain_db", "phase_deg", "p1db_dbm"):
        if key not in printed or not math.isfinite(printed[key]):
            raise MeasureError(f"the model printed no {key}")
    return printed


def tone_level(deck, level_dbm, folder):
    """Available amplitude and complex gain of one transient level."""
    name = f"model_tran_{level_dbm:+.0f}dbm"
    run_ngspice(with_level(deck, level_dbm), name, folder)
    data = Path(folder) / f"{name}.dat"
    (Path(folder) / "model_level.dat").replace(data)
    tone = rfmeas.read_settings(Path(folder) / "model_tran.txt", ("f0", "t_start", "t_stop"))
    source, output = rfmeas.read_tone_step(data, [tone["f0"]], tone["t_start"], tone["t_stop"], tone["f0"])
    return abs(source[0]) / 2.0, output[0] / (source[0] / 2.0)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    run_ngspice(deck_text(BLOCKS_DECK, header, netlist), "model_blocks", folder)

    state = rfmeas.read_settings(folder / "model_blocks.txt", ("out_dc_v", "tank_code"))
    gm, y22, y_load, coupling, whole = front_and_load(rfmeas.read_table(folder / "model_drive.dat"),
                                                      rfmeas.read_table(folder / "model_port.dat"))
    gain = composed_gain(gm, y22, y_load, coupling)
    nf_db = noise_figure_db(rfmeas.read_table(folder / "model_noise.dat"))

    tran = deck_text(TRAN_DECK, header, netlist)
    small_amplitude, small_gain = tone_level(tran, SMALL_LEVEL_DBM, folder)
    for level_dbm in LARGE_LEVELS_DBM:
        large_amplitude, large_gain = tone_level(tran, level_dbm, folder)
        if db20(abs(large_gain) / abs(small_gain)) <= -FIT_DROP_DB:
            break
    else:
        raise MeasureError(f"the gain drops less than {FIT_DROP_DB} dB up to {LARGE_LEVELS_DBM[-1]} dBm")
    coefficient = cubic_coefficient(small_gain, large_gain, large_amplitude)

    parameters = {
        "GAIN_DB": db20(abs(gain)),
        "PHASE_DEG": math.degrees(np.angle(gain)),
        "NF_DB": nf_db,
        "IP1DB_DBM": p1db_dbm(coefficient),
        "SETTLE_NS": SETTLE_NS,
        "SAMPLE_NS": SAMPLE_NS,
    }
    circuit_gain_db = db20(abs(whole))
    lines = [f"{name.lower()} = {value:.9g}" for name, value in parameters.items()]
    lines += [
        f"seed = {SEED}",
        f"circuit_gain_db = {circuit_gain_db:.9g}",
        f"gm_ms = {gm.real * 1e3:.9g} {gm.imag * 1e3:+.9g}j",
        f"y22_ms = {y22.real * 1e3:.9g} {y22.imag * 1e3:+.9g}j",
        f"y_load_ms = {y_load.real * 1e3:.9g} {y_load.imag * 1e3:+.9g}j",
        f"coupling = {coupling.real:.9g} {coupling.imag:+.9g}j",
        f"small_signal_transient_gain_db = {db20(abs(small_gain)):.9g}",
        f"large_level_dbm = {level_dbm:.9g}",
        f"large_level_drop_db = {db20(abs(large_gain) / abs(small_gain)):.9g}",
    ]
    (folder / "model_params.txt").write_text("\n".join(lines) + "\n")

    model = model_figures(dict(parameters, SEED=SEED), folder)
    figures = [
        ("gain_db", model["gain_db"]),
        ("gain_error_db", model["gain_db"] - circuit_gain_db),
        ("circuit_gain_db", circuit_gain_db),
        ("compose_error_db", db20(abs(gain)) - circuit_gain_db),
        ("phase_deg", model["phase_deg"]),
        ("p1db_dbm", model["p1db_dbm"]),
        ("nf_db", nf_db),
        ("tank_code", state["tank_code"]),
        ("out_dc_v", state["out_dc_v"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
