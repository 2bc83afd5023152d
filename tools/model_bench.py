#!/usr/bin/env python3
"""Parameters of the real-number model from block runs, and the model against the transistors.

Run by signoff as the command of the model bench, once for each corner. The assembly is
extracted flat, so the split falls at its out pin: the front (the assembly with lg, ls and the
50 ohm source) gives the short-circuit transconductance Gm and the output admittance Y22, and
the load (the tank coil and the mixer) gives Y_load and the coupling H to the mixer gate. The
model's gain is Gm H / (Y22 + Y_load), referred to the available source voltage. The bypass
parameters come from the same runs with byp high, on the tank code chosen with byp low.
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
IIP3_DECK = ROOT / "benches/model_iip3.sp"
MODEL_FILES = [ROOT / "model/jewlna_model_meas.sv", ROOT / "model/jewlna_model.sv"]
MODEL_TOP = "jewlna_model_meas"
MODEL_FIGURES = ("gain_db", "phase_deg", "p1db_dbm", "iip3_dbm",
                 "bypass_gain_db", "bypass_phase_deg", "bypass_p1db_dbm", "bypass_iip3_dbm")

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
BYPASS_LARGE_LEVELS_DBM = (-10.0, -6.0, -2.0, 2.0, 6.0)
FIT_DROP_DB = 0.5

# two-tone sweeps of the circuit in 5 dB steps, first and last level of each tone; the
# amplifier's are those of benches/iip3.sp, the bypass's lie where its im3 is still cubic
IIP3_LEVELS_DBM = (-50.0, -30.0)
BYPASS_IIP3_LEVELS_DBM = (-25.0, -5.0)
IIP3_STEP_DB = 5.0
# the two sweeps take most of the bench's time, so the circuit's iip3 is run at tt only
IIP3_CORNER = "tt"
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


def with_param(text, name, value):
    pattern = re.compile(rf"^\.param {re.escape(name)} = \S+$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"the deck has no single '.param {name}' line")
    return pattern.sub(f".param {name} = {value:g}", text)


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
    for key in MODEL_FIGURES:
        if key not in printed or not math.isfinite(printed[key]):
            raise MeasureError(f"the model printed no {key}")
    return printed


def tone_level(deck, level_dbm, folder):
    """Available amplitude and complex gain of one transient level."""
    name = f"model_tran_{level_dbm:+.0f}dbm"
    run_ngspice(with_param(deck, "level_dbm", level_dbm), name, folder)
    data = Path(folder) / f"{name}.dat"
    (Path(folder) / "model_level.dat").replace(data)
    tone = rfmeas.read_settings(Path(folder) / "model_tran.txt", ("f0", "t_start", "t_stop"))
    source, output = rfmeas.read_tone_step(data, [tone["f0"]], tone["t_start"], tone["t_stop"], tone["f0"])
    return abs(source[0]) / 2.0, output[0] / (source[0] / 2.0)


def compression_fit(tone, small_level_dbm, large_levels_dbm):
    """Cubic coefficient at the first large level that compresses by FIT_DROP_DB, with that level,
    its drop and the small-signal gain; tone(level) gives the amplitude and gain of a level."""
    _, small_gain = tone(small_level_dbm)
    for level_dbm in large_levels_dbm:
        large_amplitude, large_gain = tone(level_dbm)
        drop_db = db20(abs(large_gain) / abs(small_gain))
        if drop_db <= -FIT_DROP_DB:
            return cubic_coefficient(small_gain, large_gain, large_amplitude), level_dbm, drop_db, small_gain
    raise MeasureError(f"the gain drops less than {FIT_DROP_DB} dB up to {large_levels_dbm[-1]:g} dBm")


# one mode of the circuit

def checked_mode(settings, bypass, source):
    if settings.get("bypass") != bypass:
        raise MeasureError(f"{source}: ran with bypass = {settings.get('bypass')}, {bypass} was meant")


def block_run(blocks, bypass, folder):
    """Composed gain, whole gain, NF and the run's settings of one mode from the block deck."""
    run_ngspice(with_param(blocks, "bypass", bypass), "model_blocks", folder)
    state = rfmeas.read_settings(folder / "model_blocks.txt", ("out_dc_v", "tank_code", "bypass"))
    checked_mode(state, bypass, folder / "model_blocks.txt")
    gm, y22, y_load, coupling, whole = front_and_load(rfmeas.read_table(folder / "model_drive.dat"),
                                                      rfmeas.read_table(folder / "model_port.dat"))
    return {
        "gain": composed_gain(gm, y22, y_load, coupling),
        "whole": whole,
        "nf_db": noise_figure_db(rfmeas.read_table(folder / "model_noise.dat")),
        "state": state,
        "gm": gm,
        "y22": y22,
        "y_load": y_load,
        "coupling": coupling,
    }


def tran_run(tran, bypass, large_levels_dbm, folder):
    deck = with_param(tran, "bypass", bypass)

    def tone(level_dbm):
        result = tone_level(deck, level_dbm, folder)
        checked_mode(rfmeas.read_settings(folder / "model_tran.txt", ()), bypass, folder / "model_tran.txt")
        return result

    return compression_fit(tone, SMALL_LEVEL_DBM, large_levels_dbm)


def two_tone_intercept(folder, steps):
    """IIP3 and IM3 slope of a two-tone sweep, read as rfmeas reads benches/iip3.sp."""
    found = len(rfmeas.numbered_files(folder, "iip3_step*.dat"))
    if found != steps:
        raise MeasureError(f"{folder}: {found} two-tone steps, {steps} were run")
    figures = dict(rfmeas.measure_iip3(folder))
    if "im3_slope" not in figures:
        raise MeasureError(f"{folder}: fewer than two steps with IM3 above the floor, so no slope to check")
    return figures["iip3_dbm"], figures["im3_slope"]


def circuit_iip3(deck, bypass, levels_dbm, folder):
    folder.mkdir(exist_ok=True)
    first, last = levels_dbm
    text = with_param(with_param(with_param(deck, "bypass", bypass), "first_dbm", first), "last_dbm", last)
    run_ngspice(text, "model_iip3", folder)
    checked_mode(rfmeas.read_settings(folder / "iip3.txt", ()), bypass, folder / "iip3.txt")
    return two_tone_intercept(folder, round((last - first) / IIP3_STEP_DB) + 1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def complex_text(value):
    return f"{value.real:.9g} {value.imag:+.9g}j"


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    bypass_folder = folder / "bypass"
    bypass_folder.mkdir(exist_ok=True)

    # block runs in each mode
    blocks = deck_text(BLOCKS_DECK, header, netlist)
    amplifier = block_run(blocks, 0, folder)
    bypass = block_run(blocks, 1, bypass_folder)
    if bypass["state"]["tank_code"] != amplifier["state"]["tank_code"]:
        raise MeasureError(f"the bypass run chose tank code {bypass['state']['tank_code']:g}, "
                           f"the amplifier run {amplifier['state']['tank_code']:g}")

    # compression in each mode
    tran = deck_text(TRAN_DECK, header, netlist)
    coefficient, level_dbm, drop_db, small_gain = tran_run(tran, 0, LARGE_LEVELS_DBM, folder)
    try:
        bypass_fit = tran_run(tran, 1, BYPASS_LARGE_LEVELS_DBM, bypass_folder)
    except MeasureError as error:
        raise MeasureError(f"bypass: {error}") from None
    bypass_coefficient, bypass_level_dbm, bypass_drop_db, bypass_small_gain = bypass_fit

    parameters = {
        "GAIN_DB": db20(abs(amplifier["gain"])),
        "PHASE_DEG": math.degrees(np.angle(amplifier["gain"])),
        "NF_DB": amplifier["nf_db"],
        "IP1DB_DBM": p1db_dbm(coefficient),
        "BYPASS_GAIN_DB": db20(abs(bypass["gain"])),
        "BYPASS_PHASE_DEG": math.degrees(np.angle(bypass["gain"])),
        "BYPASS_NF_DB": bypass["nf_db"],
        "BYPASS_IP1DB_DBM": p1db_dbm(bypass_coefficient),
        "SETTLE_NS": SETTLE_NS,
        "SAMPLE_NS": SAMPLE_NS,
    }
    circuit_gain_db = db20(abs(amplifier["whole"]))
    bypass_circuit_gain_db = db20(abs(bypass["whole"]))
    lines = [f"{name.lower()} = {value:.9g}" for name, value in parameters.items()]
    lines += [f"seed = {SEED}", f"circuit_gain_db = {circuit_gain_db:.9g}",
              f"bypass_circuit_gain_db = {bypass_circuit_gain_db:.9g}"]
    for prefix, mode in (("", amplifier), ("bypass_", bypass)):
        lines += [f"{prefix}{name}_ms = {complex_text(mode[name] * 1e3)}" for name in ("gm", "y22", "y_load")]
        lines += [f"{prefix}coupling = {complex_text(mode['coupling'])}"]
    lines += [
        f"small_signal_transient_gain_db = {db20(abs(small_gain)):.9g}",
        f"large_level_dbm = {level_dbm:.9g}",
        f"large_level_drop_db = {drop_db:.9g}",
        f"bypass_small_signal_transient_gain_db = {db20(abs(bypass_small_gain)):.9g}",
        f"bypass_large_level_dbm = {bypass_level_dbm:.9g}",
        f"bypass_large_level_drop_db = {bypass_drop_db:.9g}",
    ]
    (folder / "model_params.txt").write_text("\n".join(lines) + "\n")

    model = model_figures(dict(parameters, SEED=SEED), folder)
    figures = [
        ("gain_db", model["gain_db"]),
        ("gain_error_db", model["gain_db"] - circuit_gain_db),
        ("circuit_gain_db", circuit_gain_db),
        ("compose_error_db", db20(abs(amplifier["gain"])) - circuit_gain_db),
        ("phase_deg", model["phase_deg"]),
        ("p1db_dbm", model["p1db_dbm"]),
        ("iip3_dbm", model["iip3_dbm"]),
        ("nf_db", amplifier["nf_db"]),
        ("bypass_gain_db", model["bypass_gain_db"]),
        ("bypass_gain_error_db", model["bypass_gain_db"] - bypass_circuit_gain_db),
        ("bypass_circuit_gain_db", bypass_circuit_gain_db),
        ("bypass_compose_error_db", db20(abs(bypass["gain"])) - bypass_circuit_gain_db),
        ("bypass_phase_deg", model["bypass_phase_deg"]),
        ("bypass_p1db_dbm", model["bypass_p1db_dbm"]),
        ("bypass_iip3_dbm", model["bypass_iip3_dbm"]),
        ("bypass_nf_db", bypass["nf_db"]),
        ("tank_code", amplifier["state"]["tank_code"]),
        ("out_dc_v", amplifier["state"]["out_dc_v"]),
    ]

    if corner == IIP3_CORNER:
        deck = deck_text(IIP3_DECK, header, netlist)
        iip3, slope = circuit_iip3(deck, 0, IIP3_LEVELS_DBM, folder / "iip3")
        try:
            bypass_iip3, bypass_slope = circuit_iip3(deck, 1, BYPASS_IIP3_LEVELS_DBM, bypass_folder / "iip3")
        except MeasureError as error:
            raise MeasureError(f"bypass: {error}") from None
        figures += [
            ("circuit_iip3_dbm", iip3),
            ("circuit_im3_slope", slope),
            ("circuit_bypass_iip3_dbm", bypass_iip3),
            ("circuit_bypass_im3_slope", bypass_slope),
        ]

    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
