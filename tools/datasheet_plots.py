#!/usr/bin/env python3
"""Draws the datasheet's curves from the runs under build/signoff into doc/images."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ff_cold": "tab:blue", "ss_cold": "tab:green"}
SMITH_MARKERS = {2.40e9: "o", 2.45e9: "s", 2.48e9: "^"}
TANK_TARGET_GHZ = 2.44
TANK_CODES = 8
MODEL_KEYS = ("gain_db", "ip1db_dbm")

FIGURE_INCHES = (5.0, 3.5)
DPI = 100
MAX_PNG_BYTES = 80_000
PNG_METADATA = {"Software": "tools/datasheet_plots.py"}

# values.csv is printed with six digits
AGREE_DB = 0.01
AGREE_GAMMA = 1e-3


# readers

def read_values(path):
    """values.csv of a run as {(row, where): [values in printed order]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise MeasureError(f"{path}: line 1 is not the header row,where,value,...")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(lines[0]):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(lines[0])}")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}: line {number}: '{fields[2]}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        values.setdefault((fields[0], fields[1]), []).append(value)
    if not values:
        raise MeasureError(f"{path}: no rows")
    return values


def value_row(values, row, where, count, path):
    found = values.get((row, where))
    if found is None:
        raise MeasureError(f"{path}: no row {row} at {where}")
    if len(found) != count:
        raise MeasureError(f"{path}: row {row} at {where} has {len(found)} values, {count} expected")
    return found


def agree(printed, computed, tolerance, what, path):
    for expected, value in zip(printed, computed):
        if abs(expected - value) > tolerance:
            raise MeasureError(f"{path}: {what} reads {expected:.6g}, the run folder gives {value:.6g}: "
                               "the table and the run folders come from different runs")


def read_printed(path, names):
    """Figures a deck printed as 'name = number' among the other lines of its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    wanted = set(names)
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        name, equals, value = line.partition("=")
        name = name.strip()
        if name not in wanted:
            continue
        try:
            number_value = float(value)
        except ValueError:
            number_value = None
        if not equals or number_value is None or not math.isfinite(number_value):
            raise MeasureError(f"{path}: line {number} is not '{name} = number'")
        if name in found:
            raise MeasureError(f"{path}: line {number} prints {name} a second time")
        found[name] = number_value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_model(path):
    """The model's parameters, 'name = value' with a real or a complex value on every line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so the model cannot be overlaid")
    parameters = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        try:
            parsed = complex(value.replace(" ", ""))
        except ValueError:
            parsed = None
        if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", name) or parsed is None \
                or not (math.isfinite(parsed.real) and math.isfinite(parsed.imag)):
            raise MeasureError(f"{path}: line {number} is not 'name = value'")
        parameters[name] = parsed.real if parsed.imag == 0 else parsed
    for key in MODEL_KEYS:
        if key not in parameters:
            raise MeasureError(f"{path}: no value for {key}")
        if isinstance(parameters[key], complex):
            raise MeasureError(f"{path}: {key} is complex, a real value was expected")
    return parameters


# curves

def model_cubic(pin_dbm, gain_db, ip1db_dbm):
    """Peak output of y = a x (1 - c |x|^2), held at its peak beyond it, for available input powers."""
    power = 1e-3 * 10.0 ** (np.asarray(pin_dbm, dtype=float) / 10.0)
    amplitude = np.sqrt(2.0 * rfmeas.Z0 * power)
    a = 10.0 ** (gain_db / 20.0)
    c = (1.0 - 10.0 ** (-1.0 / 20.0)) / (2.0 * rfmeas.Z0 * 1e-3 * 10.0 ** (ip1db_dbm / 10.0))
    peak = 1.0 / math.sqrt(3.0 * c)
    held = np.minimum(amplitude, peak)
    return a * held * (1.0 - c * held ** 2)


def noise_curves(folder):
    """NF from 50 ohm and NFmin over the run's grid, and Gamma_opt and conj(Gamma_in) at the band points."""
    folder = Path(folder)
    first = rfmeas.read_table(rfmeas.numbered_files(folder, "noise_case*.dat")[0])
    frequency = first.scale("frequency")
    zs, factor = rfmeas.read_noise_cases(folder, "noise_case*.dat", frequency)
    fits = [rfmeas.fit_at(zs[row], factor[row], target) for row, target in enumerate(frequency)]
    nf_db = np.array([rfmeas.db10(rfmeas.factor_at(fit, 1.0 / rfmeas.Z0)) for fit in fits])
    nfmin_db = np.array([rfmeas.db10(fit.fmin) for fit in fits])

    zin_table = rfmeas.read_table(folder / "zin.dat")
    zin_frequency = zin_table.scale("frequency")
    zin = zin_table.phasor("zin")
    smith = {}
    for target in rfmeas.BAND_HZ:
        fit = fits[rfmeas.index_at(frequency, target, str(first.path))]
        impedance = zin[rfmeas.index_at(zin_frequency, target, str(zin_table.path))]
        smith[target] = (rfmeas.reflection(fit.zopt), np.conj(rfmeas.reflection(impedance)))
    return {"frequency": frequency, "nf_db": nf_db, "nfmin_db": nfmin_db, "smith": smith}


def match_curves(folder):
    table = rfmeas.read_table(Path(folder) / "ac.dat")
    source = table.phasor("v(src)")
    if np.any(source == 0):
        raise MeasureError(f"{table.path}: v(src) is zero")
    s11 = rfmeas.input_reflection(source, table.phasor("v(rf)"))
    gain = rfmeas.voltage_gain(source, table.phasor("v(mg)"))
    return {"frequency": table.scale("frequency"),
            "s11_db": 20.0 * np.log10(np.abs(s11)), "gain_db": 20.0 * np.log10(gain)}


def compression_curve(folder):
    folder = Path(folder)
    settings = rfmeas.read_settings(folder / "p1db.txt", ("f0", "t_start", "t_stop"))
    f0 = settings["f0"]
    pin, output, gain = [], [], []
    for path in rfmeas.numbered_files(folder, "p1db_step*.dat"):
        source, out = rfmeas.read_tone_step(path, [f0], settings["t_start"], settings["t_stop"], f0)
        if abs(source[0]) == 0:
            raise MeasureError(f"{path}: source tone is zero")
        pin.append(rfmeas.available_power_dbm(abs(source[0])))
        output.append(abs(out[0]))
        gain.append(rfmeas.tone_gain_db(source[0], out[0]))
    try:
        p1db, small_signal = rfmeas.compression_point(pin, gain)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None
    pin, output = np.array(pin), np.array(output)
    order = np.argsort(pin)
    return {"pin_dbm": pin[order], "output_v": output[order], "p1db_dbm": p1db, "gain_db": small_signal}


def gain_curve(folder):
    """Gain against available input power from a compression sweep, in input order."""
    folder = Path(folder)
    settings = rfmeas.read_settings(folder / "p1db.txt", ("f0", "t_start", "t_stop"))
    f0 = settings["f0"]
    pin, gain = [], []
    for path in rfmeas.numbered_files(folder, "p1db_step*.dat"):
        source, out = rfmeas.read_tone_step(path, [f0], settings["t_start"], settings["t_stop"], f0)
        if abs(source[0]) == 0:
            raise MeasureError(f"{path}: source tone is zero")
        pin.append(rfmeas.available_power_dbm(abs(source[0])))
        gain.append(rfmeas.tone_gain_db(source[0], out[0]))
    pin, gain = np.array(pin), np.array(gain)
    order = np.argsort(pin)
    return {"pin_dbm": pin[order], "gain_db": gain[order]}


def gmid_curve(folder):
    folder = Path(folder)
    widths = rfmeas.read_settings(folder / "gmid.txt", ("w_um", "noise_w_um"))
    operating_ma = read_printed(folder / "run.log", ["m1_id_ma"])["m1_id_ma"]
    table = rfmeas.read_table(folder / "gmid.dat")
    vgs, current = table.scale("vgs"), table.real("id")
    gm, cgg = table.real("gm"), table.real("cgg")
    usable = (current > 0) & (cgg > 0)
    if np.count_nonzero(usable) < 2:
        raise MeasureError(f"{table.path}: fewer than 2 rows with positive id and cgg")
    operating_density = operating_ma * 1e3 / widths["noise_w_um"]
    try:
        ratio, transit, gate = rfmeas.gmid_figures(vgs, current, gm, cgg, widths["w_um"],
                                                   (operating_density,))[operating_density]
    except MeasureError as error:
        raise MeasureError(f"{table.path}: {error}") from None
    return {
        "density": current[usable] / widths["w_um"] * 1e6,
        "gm_over_id": gm[usable] / current[usable],
        "ft_ghz": gm[usable] / (2.0 * np.pi * cgg[usable]) / 1e9,
        "operating": (operating_density, ratio, transit / 1e9),
    }


def tank_curves(folder):
    """Resonance of every code at each corner that the tank bench ran at."""
    folder = Path(folder)
    logs = sorted(folder.glob("*/run.log"))
    if not logs:
        raise MeasureError(f"{folder}: no corner folder with a run.log")
    names = [f"f_code{code}_ghz" for code in range(TANK_CODES)]
    curves = {}
    for log in logs:
        printed = read_printed(log, names)
        curves[log.parent.name] = np.array([printed[name] for name in names])
    return curves


# figures

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=rows > 1)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=PNG_METADATA)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise MeasureError(f"{path}: {size} bytes, above {MAX_PNG_BYTES}")
    return size


def draw_nf(noise, path):
    figure, axes = new_figure()
    for corner, curve in noise.items():
        colour = CORNER_COLOURS[corner]
        ghz = curve["frequency"] / 1e9
        axes.plot(ghz, curve["nf_db"], color=colour, label=f"{corner} NF")
        axes.plot(ghz, curve["nfmin_db"], color=colour, linestyle="--", label=f"{corner} NFmin")
    axes.set_title("Noise figure from 50 ohm (solid) and NFmin (dashed)", fontsize=10)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    return save(figure, path)


def draw_s11_gain(match, path):
    figure, (top, bottom) = new_figure(2)
    for corner, curve in match.items():
        ghz = curve["frequency"] / 1e9
        top.plot(ghz, curve["gain_db"], color=CORNER_COLOURS[corner], label=corner)
        bottom.plot(ghz, curve["s11_db"], color=CORNER_COLOURS[corner], label=corner)
    top.set_title("Gain to the mixer gate and input reflection", fontsize=10)
    top.set_ylabel("Gain (dB)", fontsize=8)
    bottom.set_ylabel("S11 (dB)", fontsize=8)
    bottom.set_xlabel("Frequency (GHz)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    top.legend(fontsize=6, ncol=4)
    return save(figure, path)


def dbv(volts):
    return 20.0 * np.log10(volts)


def draw_compression(curve, model, p1db_dbm, path):
    figure, axes = new_figure()
    pin = curve["pin_dbm"]
    fine = np.linspace(pin[0], pin[-1], 200)
    linear = 10.0 ** (curve["gain_db"] / 20.0) * np.sqrt(2.0 * rfmeas.Z0 * 1e-3 * 10.0 ** (fine / 10.0))
    modelled = model_cubic(fine, model["gain_db"], model["ip1db_dbm"])
    axes.plot(fine, dbv(linear), color="grey", linestyle=":", label="small-signal gain extended")
    axes.plot(pin, dbv(curve["output_v"]), color="black", marker="o", markersize=3, label="transistor level, tt")
    axes.plot(fine, dbv(modelled), color="tab:orange", label=f"model cubic, gain {model['gain_db']:.1f} dB")

    circuit_out = np.interp(p1db_dbm, pin, dbv(curve["output_v"]))
    model_out = dbv(model_cubic([model["ip1db_dbm"]], model["gain_db"], model["ip1db_dbm"])[0])
    axes.plot([p1db_dbm], [circuit_out], linestyle="none", marker="D", color="black", markerfacecolor="none",
              markersize=8, label=f"P1dB, transistor level, {p1db_dbm:.1f} dBm")
    axes.plot([model["ip1db_dbm"]], [model_out], linestyle="none", marker="D", color="tab:orange",
              markerfacecolor="none", markersize=8, label=f"P1dB, model, {model['ip1db_dbm']:.1f} dBm")
    axes.set_title("Output at the mixer gate against input power, 2.45 GHz", fontsize=10)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Output amplitude (dBV peak)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="lower right")
    return save(figure, path)


def draw_modes(amplifier, bypass, path):
    figure, axes = new_figure()
    axes.plot(amplifier["pin_dbm"], amplifier["gain_db"], color="black", marker="o", markersize=3,
              label="amplifier (byp low)")
    axes.plot(bypass["pin_dbm"], bypass["gain_db"], color="tab:blue", marker="s", markersize=3,
              label="bypass (byp high)")
    axes.set_title("Gain to the mixer gate against input power, 2.45 GHz, tt", fontsize=10)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Gain from the available source voltage (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center left")
    return save(figure, path)


def draw_gmid(curve, path):
    figure, axes = new_figure()
    keep = (curve["density"] >= 1.0) & (curve["density"] <= 300.0)
    density = curve["density"][keep]
    axes.semilogx(density, curve["gm_over_id"][keep], color="tab:blue")
    axes.set_xlabel("Drain current density (uA/um)")
    axes.set_ylabel("gm/Id (S/A)", color="tab:blue")
    transit = axes.twinx()
    transit.semilogx(density, curve["ft_ghz"][keep], color="tab:red")
    transit.set_ylabel("fT = gm/(2 pi Cgg) (GHz)", color="tab:red")
    point, ratio, ft_ghz = curve["operating"]
    axes.axvline(point, color="grey", linestyle="--")
    axes.plot([point], [ratio], marker="o", color="tab:blue")
    transit.plot([point], [ft_ghz], marker="o", color="tab:red")
    axes.annotate(f"M1 at {point:.1f} uA/um: {ratio:.1f} S/A, {ft_ghz:.1f} GHz", (point, ratio),
                  xytext=(6, 8), textcoords="offset points", fontsize=7)
    axes.set_title("M1 finger (4 um, L 0.13 um, drain at 0.3 V), tt", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    return save(figure, path)


def smith_grid(axes, reach):
    angle = np.linspace(0, 2 * np.pi, 721)
    style = {"color": "lightgrey", "linewidth": 0.6, "zorder": 0}
    axes.plot(np.cos(angle), np.sin(angle), color="grey", linewidth=0.8, zorder=0)
    axes.plot([-1, 1], [0, 0], **style)
    for r in (0.5, 0.75, 1.0, 1.5, 2.0):
        centre, radius = r / (1 + r), 1 / (1 + r)
        axes.plot(centre + radius * np.cos(angle), radius * np.sin(angle), **style)
        axes.annotate(f"r {r:g}", (centre - radius, 0), xytext=(2, 2), textcoords="offset points",
                      fontsize=6, color="grey")
    for x in (0.2, 0.5, 1.0):
        for sign in (1, -1):
            arc = 1 + 1j * sign / x + (1 / x) * np.exp(1j * angle)
            arc[np.abs(arc) > 1.0] = np.nan
            axes.plot(arc.real, arc.imag, **style)
    axes.set_xlim(-reach, reach)
    axes.set_ylim(-reach, reach)
    axes.set_aspect("equal")


def draw_smith(noise, path):
    figure, axes = new_figure()
    points = [value for curve in noise.values() for pair in curve["smith"].values() for value in pair]
    reach = max(0.25, 1.25 * max(abs(point) for point in points))
    smith_grid(axes, min(reach, 1.05))
    for corner, curve in noise.items():
        colour = CORNER_COLOURS[corner]
        for frequency, (gamma_opt, conj_in) in curve["smith"].items():
            marker = SMITH_MARKERS[frequency]
            axes.plot([gamma_opt.real, conj_in.real], [gamma_opt.imag, conj_in.imag], color=colour, linewidth=0.6)
            axes.plot(gamma_opt.real, gamma_opt.imag, marker=marker, color=colour, markersize=5)
            axes.plot(conj_in.real, conj_in.imag, marker=marker, color=colour, markerfacecolor="white",
                      markersize=5)
    corners = [plt.Line2D([], [], color=CORNER_COLOURS[corner], label=corner) for corner in noise]
    shapes = [plt.Line2D([], [], color="grey", marker=marker, linestyle="none", label=f"{frequency / 1e9:.2f} GHz")
              for frequency, marker in SMITH_MARKERS.items()]
    kinds = [plt.Line2D([], [], color="grey", marker="o", linestyle="none", label="Gamma_opt"),
             plt.Line2D([], [], color="grey", marker="o", markerfacecolor="white", linestyle="none",
                        label="conj(Gamma_in)")]
    axes.legend(handles=corners + shapes + kinds, fontsize=6, loc="center left", bbox_to_anchor=(1.02, 0.5))
    axes.set_title("Gamma_opt and conj(Gamma_in), centre of the 50 ohm Smith chart", fontsize=9)
    axes.set_xlabel("Real part", fontsize=8)
    axes.set_ylabel("Imaginary part", fontsize=8)
    axes.tick_params(labelsize=7)
    return save(figure, path)


def draw_tank(curves, path):
    figure, axes = new_figure()
    codes = np.arange(TANK_CODES)
    for corner, frequency in curves.items():
        axes.plot(codes, frequency, marker="o", markersize=3, color=CORNER_COLOURS.get(corner, "grey"), label=corner)
    axes.axhline(TANK_TARGET_GHZ, color="grey", linestyle="--", label=f"{TANK_TARGET_GHZ:.2f} GHz")
    axes.set_title("Tank resonance (zero phase) against tune code", fontsize=10)
    axes.set_xlabel("Tune code")
    axes.set_ylabel("Resonant frequency (GHz)")
    axes.set_xticks(codes)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    return save(figure, path)


def draw_sweep_bias(sweep, path):
    figure, axes = new_figure()
    density = sweep["density"]
    axes.plot(density, sweep["fmin_db"], marker="o", markersize=3, color="tab:blue")
    axes.set_xlabel("Drain current density (uA/um)")
    axes.set_ylabel("NFmin at 2.45 GHz (dB)", color="tab:blue")
    ratio = axes.twinx()
    ratio.plot(density, sweep["gm_over_id"], marker="s", markersize=3, color="tab:red")
    ratio.set_ylabel("gm/Id (S/A)", color="tab:red")
    chosen = sweep["chosen"]
    axes.axvline(density[chosen], color="grey", linestyle="--")
    axes.annotate(f"chosen {density[chosen]:.1f} uA/um: {sweep['fmin_db'][chosen]:.2f} dB, "
                  f"{sweep['gm_over_id'][chosen]:.1f} S/A", (density[chosen], sweep["fmin_db"][chosen]),
                  xytext=(0.3, 0.7), textcoords="axes fraction", fontsize=7,
                  arrowprops={"arrowstyle": "->", "color": "grey"})
    axes.set_title("M1 (240 um, 4 um fingers, drain at 0.3 V) against density, tt", fontsize=10)
    axes.grid(alpha=0.3)
    return save(figure, path)


def draw_sweep_fingers(sweep, path):
    figure, axes = new_figure()
    width = sweep["finger_um"]
    axes.plot(width, sweep["fmin_db"], marker="o", color="tab:blue")
    for finger, value in zip(width, sweep["fmin_db"]):
        axes.annotate(f"{value:.2f} dB", (finger, value), xytext=(5, 5), textcoords="offset points", fontsize=7)
    axes.set_xscale("log", base=2)
    axes.set_xticks(width)
    axes.set_xticklabels([f"{finger:g}" for finger in width])
    axes.axvline(4.0, color="grey", linestyle="--", label="drawn, 4 um")
    axes.set_title("NFmin of M1 (240 um, 4 mA) against finger width, 2.45 GHz, tt", fontsize=10)
    axes.set_xlabel("Finger width (um), 240 um in total")
    axes.set_ylabel("NFmin (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    return save(figure, path)


def draw_sweep_cex(sweep, path):
    figure, (top, bottom) = new_figure(2)
    cex = sweep["cex_ff"]
    top.plot(cex, sweep["ls_nh"], marker="o", markersize=3, color="tab:blue", label="Ls")
    top.plot(cex, sweep["lg_nh"], marker="s", markersize=3, color="tab:purple", label="Lg")
    top.set_ylabel("Inductance (nH)", fontsize=8)
    top.legend(fontsize=7)
    bottom.plot(cex, sweep["nf_db"], marker="o", markersize=3, color="tab:red")
    bottom.set_ylabel("NF from 50 ohm (dB)", color="tab:red", fontsize=8)
    error = bottom.twinx()
    error.plot(cex, sweep["gamma_error"], marker="s", markersize=3, color="tab:green")
    error.set_ylabel("|Gamma_opt - conj(Gamma_in)|", color="tab:green", fontsize=7)
    error.tick_params(labelsize=8)
    drawn = cex[sweep["drawn"]]
    for axes in (top, bottom):
        axes.axvline(drawn, color="grey", linestyle="--")
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    top.annotate("drawn Cex", (drawn, top.get_ylim()[1]), xytext=(4, -12), textcoords="offset points", fontsize=7)
    bottom.set_xlabel("Cex (fF)")
    top.set_title("Coils for a 50 ohm input at 2.45 GHz against Cex, tt\n"
                  "M1 with Cex, Cin and the pad, its drain on an ideal low-impedance node", fontsize=8)
    return save(figure, path)


# inputs

def gather(args):
    """Every input read and checked before any picture is drawn."""
    spec = Path(args.spec)
    values_path = spec / "values.csv"
    values = read_values(values_path)

    noise, match = {}, {}
    for corner in CORNERS:
        noise[corner] = noise_curves(spec / "noise" / corner)
        band = [noise[corner]["nf_db"][rfmeas.index_at(noise[corner]["frequency"], target)]
                for target in rfmeas.BAND_HZ]
        agree(value_row(values, "nf", corner, len(band), values_path), band, AGREE_DB, f"nf at {corner}",
              values_path)
        centre = noise[corner]["smith"][rfmeas.CENTRE_HZ]
        agree(value_row(values, "gamma_match", corner, 1, values_path), [abs(centre[0] - centre[1])],
              AGREE_GAMMA, f"gamma_match at {corner}", values_path)

        match[corner] = match_curves(spec / "rf" / corner)
        frequency = match[corner]["frequency"]
        band = [match[corner]["s11_db"][rfmeas.index_at(frequency, target)] for target in rfmeas.BAND_HZ]
        agree(value_row(values, "s11", corner, len(band), values_path), band, AGREE_DB, f"s11 at {corner}",
              values_path)
        gain = match[corner]["gain_db"][rfmeas.index_at(frequency, rfmeas.CENTRE_HZ)]
        agree(value_row(values, "gain", corner, 1, values_path), [gain], AGREE_DB, f"gain at {corner}", values_path)

    compression = compression_curve(spec / "p1db" / "tt")
    p1db_dbm = value_row(values, "p1db", "tt", 1, values_path)[0]
    agree([p1db_dbm], [compression["p1db_dbm"]], AGREE_DB, "p1db at tt", values_path)

    modes = {"amplifier": gain_curve(spec / "p1db" / "tt"), "bypass": gain_curve(spec / "p1db_bypass" / "tt")}

    build = Path(args.build)
    return {
        "modes": modes,
        "noise": noise,
        "match": match,
        "compression": compression,
        "p1db_dbm": p1db_dbm,
        "model": read_model(args.model),
        "gmid": gmid_curve(build / "jewlna.sim.gmid/spec/gmid/tt"),
        "tank": tank_curves(Path(args.tank)),
        "sweep_bias": rfmeas.bias_sweep(build / "datasheet.sim.sweep_bias/spec/sweep_bias/tt"),
        "sweep_fingers": rfmeas.finger_sweep(build / "datasheet.sim.sweep_fingers/spec/sweep_fingers/tt"),
        "sweep_cex": rfmeas.cex_sweep(build / "datasheet.sim.sweep_cex/spec/sweep_cex/tt"),
    }


def draw_all(data, out):
    out.mkdir(parents=True, exist_ok=True)
    drawn = [
        ("nf.png", lambda path: draw_nf(data["noise"], path)),
        ("s11_gain.png", lambda path: draw_s11_gain(data["match"], path)),
        ("compression.png", lambda path: draw_compression(data["compression"], data["model"], data["p1db_dbm"], path)),
        ("modes.png", lambda path: draw_modes(data["modes"]["amplifier"], data["modes"]["bypass"], path)),
        ("gmid.png", lambda path: draw_gmid(data["gmid"], path)),
        ("smith.png", lambda path: draw_smith(data["noise"], path)),
        ("tank.png", lambda path: draw_tank(data["tank"], path)),
        ("sweep_bias.png", lambda path: draw_sweep_bias(data["sweep_bias"], path)),
        ("sweep_fingers.png", lambda path: draw_sweep_fingers(data["sweep_fingers"], path)),
        ("sweep_cex.png", lambda path: draw_sweep_cex(data["sweep_cex"], path)),
    ]
    return [(name, draw(out / name)) for name, draw in drawn]


def arguments(argv):
    build = ROOT / "build/signoff"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=build / "jewlna/spec", help="folder of the last full run")
    parser.add_argument("--model", default=build / "jewlna/spec/model/tt/model_params.txt",
                        help="model parameters to overlay on the compression curve")
    parser.add_argument("--build", default=build, help="folder that holds the gmid run and the sweeps")
    parser.add_argument("--tank", default=build / "blocks.sim.bias+tank+tank_stress/spec/tank",
                        help="tank bench folder with one folder for each corner")
    parser.add_argument("--out", default=ROOT / "doc/images")
    return parser.parse_args(argv)


def main(argv):
    args = arguments(argv)
    try:
        data = gather(args)
        written = draw_all(data, Path(args.out))
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for name, size in written:
        print(f"{name}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
