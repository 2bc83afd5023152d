#!/usr/bin/env python3

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

# one BLAS thread, because benches run side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND_HZ = (2.40e9, 2.45e9, 2.48e9)
CENTRE_HZ = 2.45e9
FREQUENCY_TOLERANCE_HZ = 1e3
TWO_PORT_SPAN_HZ = (0.1e9, 10e9)
GMID_DENSITIES_UA_PER_UM = (10, 20, 30, 50)

MIN_NOISE_CASES = 6
MAX_FIT_CONDITION = 1e6
MAX_FIT_RESIDUAL = 1e-3
PERIOD_TOLERANCE = 0.01
MIN_SAMPLES_PER_PERIOD = 8
LINEAR_STEPS_AGREE_DB = 0.2
MIN_LINEAR_STEPS = 3
IM3_FLOOR_DB = -200.0
IM3_MARGIN_DB = 20.0
IM3_SLOPE = (2.5, 3.5)

# largest usable input of a Bluetooth LE receiver, where device voltages are printed too
STRONG_INPUT_DBM = -10.0

# mode change: gain over windows of whole periods after each byp edge, settled within 1 dB
MODE_WINDOW_PERIODS = 10
MODE_BAND_DB = 1.0
MODE_FINAL_S = 50e-9
MODE_FLAT_DB = 0.1


class MeasureError(Exception):
    pass


# wrdata tables

class Table:
    def __init__(self, path, names, columns):
        self.path = Path(path)
        self.names = names
        self.columns = columns

    @property
    def scale_name(self):
        return self.names[0]

    def __contains__(self, name):
        return name.lower() in self.columns

    def _column(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"{self.path}: no column '{name}'")
        return self.columns[key]

    def real(self, name):
        values = self._column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is complex, a real one was expected")
        return values

    def phasor(self, name):
        return self._column(name).astype(complex)

    def scale(self, name):
        if self.scale_name != name.lower():
            raise MeasureError(f"{self.path}: first column is '{self.scale_name}', expected '{name}'")
        return self.real(name)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header_line, header = lines[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: line {header_line} is not a header of vector names")
    names = [name.lower() for name in header]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}: line {number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    data = np.array(rows, dtype=float)

    # a complex vector is written as two columns of the same name
    columns = {}
    order = []
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path}: column '{name}' appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            if index + 2 < len(names) and names[index + 2] == name:
                raise MeasureError(f"{path}: column '{name}' appears more than twice")
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
        order.append(name)
    if np.iscomplexobj(columns[order[0]]):
        raise MeasureError(f"{path}: the scale '{order[0]}' is complex")
    return Table(path, order, columns)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_settings(path, keys):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    settings = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip().lower()
        try:
            number_value = float(value)
        except ValueError:
            number_value = None
        if not equals or not name or number_value is None or not math.isfinite(number_value):
            raise MeasureError(f"{path}: line {number} is not 'name = number'")
        settings[name] = number_value
    missing = [key for key in keys if key not in settings]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return settings


def numbered_files(folder, pattern):
    files = sorted(Path(folder).glob(pattern))
    if not files:
        raise MeasureError(f"{folder}: no file matches {pattern}")
    return files


def index_at(frequency, target, source="data"):
    distance = np.abs(np.asarray(frequency) - target)
    index = int(np.argmin(distance))
    if distance[index] > FREQUENCY_TOLERANCE_HZ:
        raise MeasureError(f"{source}: no point at {target / 1e9:.4g} GHz")
    return index


def db10(value):
    return 10.0 * math.log10(value)


def db20(value):
    return 20.0 * math.log10(value) if value > 0 else -math.inf


# noise parameters

class NoiseParameters(NamedTuple):
    fmin: float
    rn: float
    yopt: complex

    @property
    def zopt(self):
        return 1.0 / self.yopt


def noise_factor(inoise, zs):
    """Factor from the input-referred noise EMF with a noiseless source."""
    zs = np.asarray(zs, dtype=complex)
    if np.any(zs.real <= 0):
        raise MeasureError("source impedance with a real part that is not positive")
    return 1.0 + np.asarray(inoise) ** 2 / (4.0 * BOLTZMANN * T0 * zs.real)


def fit_noise(zs, factor):
    """Lane's linear least-squares fit of Fmin, Rn and Yopt."""
    zs = np.asarray(zs, dtype=complex)
    factor = np.asarray(factor, dtype=float)
    distinct = len({(round(z.real, 6), round(z.imag, 6)) for z in zs})
    if distinct < MIN_NOISE_CASES:
        raise MeasureError(f"{distinct} distinct source impedances, at least {MIN_NOISE_CASES} are needed")

    ys = 1.0 / zs
    gs, bs = ys.real, ys.imag
    design = np.column_stack([np.ones_like(gs), np.abs(ys) ** 2 / gs, 1.0 / gs, bs / gs])
    norms = np.linalg.norm(design, axis=0)
    condition = np.linalg.cond(design / norms) if np.all(norms > 0) else math.inf
    if not math.isfinite(condition) or condition > MAX_FIT_CONDITION:
        raise MeasureError(f"noise fit is ill-conditioned (condition {condition:.3g}): source impedances too alike")
    (a, b, c, d), *_ = np.linalg.lstsq(design, factor, rcond=None)

    residual = factor - design @ np.array([a, b, c, d])
    excess = np.mean(factor - 1.0)
    if excess <= 0:
        raise MeasureError("noise factor is not above 1")
    relative = math.sqrt(np.mean(residual ** 2)) / excess
    if relative > MAX_FIT_RESIDUAL:
        raise MeasureError(f"noise fit residual is {relative:.3g} of F-1: the data do not follow a linear noisy two-port")

    if b <= 0:
        raise MeasureError(f"noise fit gives Rn = {b:.4g} ohm, not positive")
    rn = b
    bopt = -d / (2.0 * b)
    gopt_squared = c / b - bopt ** 2
    if gopt_squared <= 0:
        raise MeasureError(f"noise fit gives Gopt^2 = {gopt_squared:.4g} S^2, not positive")
    gopt = math.sqrt(gopt_squared)
    fmin = a + 2.0 * rn * gopt
    if fmin < 1.0 - 1e-6:
        raise MeasureError(f"noise fit gives Fmin = {fmin:.6g}, below 1")
    return NoiseParameters(fmin, rn, complex(gopt, bopt))


def factor_at(parameters, ys):
    ys = complex(ys)
    return parameters.fmin + parameters.rn / ys.real * abs(ys - parameters.yopt) ** 2


def reflection(z, z0=Z0):
    return (z - z0) / (z + z0)


def gamma_error(zopt, zin):
    return abs(reflection(zopt) - np.conj(reflection(zin)))


def read_noise_cases(folder, pattern, frequencies):
    """Per frequency, the source impedances and noise factors of every case."""
    files = numbered_files(folder, pattern)
    if len(files) < MIN_NOISE_CASES:
        raise MeasureError(f"{folder}: {len(files)} files {pattern}, at least {MIN_NOISE_CASES} are needed")
    zs = np.zeros((len(frequencies), len(files)), dtype=complex)
    factor = np.zeros_like(zs, dtype=float)
    for case, path in enumerate(files):
        table = read_table(path)
        frequency = table.scale("frequency")
        inoise = table.real("inoise_spectrum")
        impedance = table.phasor("zs")
        for row, target in enumerate(frequencies):
            index = index_at(frequency, target, str(path))
            zs[row, case] = impedance[index]
            try:
                factor[row, case] = noise_factor(inoise[index], impedance[index])
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
    return zs, factor


def fit_at(zs, factor, frequency):
    try:
        return fit_noise(zs, factor)
    except MeasureError as error:
        raise MeasureError(f"at {frequency / 1e9:.4g} GHz: {error}") from None


# s-parameters

def input_reflection(emf, port_voltage):
    return (2.0 * port_voltage - emf) / emf


def voltage_gain(emf, output):
    return np.abs(output) / (np.abs(emf) / 2.0)


def s_parameters(e1, v1_drive1, v2_drive1, e2, v1_drive2, v2_drive2):
    s11 = (2.0 * v1_drive1 - e1) / e1
    s21 = 2.0 * v2_drive1 / e1
    s22 = (2.0 * v2_drive2 - e2) / e2
    s12 = 2.0 * v1_drive2 / e2
    return s11, s12, s21, s22


def rollett(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so Rollett K is undefined")
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2.0 * loop)
    return k, np.abs(delta)


def least(values, scale):
    index = int(np.argmin(values))
    return float(values[index]), float(scale[index])


def largest(values, scale):
    index = int(np.argmax(values))
    return float(values[index]), float(scale[index])


# tones in a transient

def check_span(time, t_start, t_stop):
    if t_stop <= t_start:
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")
    step = np.diff(time)
    if len(step) == 0 or np.any(step < 0):
        raise MeasureError("time is not increasing")
    slack = 1e-3 * float(np.median(step))
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s lies outside the data "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")


def check_window(time, t_start, t_stop, frequency):
    check_span(time, t_start, t_stop)
    periods = (t_stop - t_start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise MeasureError(f"window holds {periods:.4f} periods of {frequency / 1e9:.6g} GHz, not a whole number")


def tone_phasors(time, signal, frequencies, t_start, t_stop):
    """Peak phasors at the frequencies, least squares over the window with a constant term."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    check_span(time, t_start, t_stop)
    slack = 1e-3 * float(np.median(np.diff(time)))
    inside = (time > t_start + slack) & (time < t_stop - slack)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than 2 samples in the window")

    # end points are interpolated, so the fit spans exactly the whole periods of the window
    window = np.concatenate([[t_start], time[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, time, signal)], signal[inside], [np.interp(t_stop, time, signal)]])
    highest = max(frequencies)
    if np.max(np.diff(window)) * highest * MIN_SAMPLES_PER_PERIOD > 1.0 + 1e-6:
        raise MeasureError(f"time step above 1/{MIN_SAMPLES_PER_PERIOD} of a period at {highest / 1e9:.6g} GHz")

    # trapezoid weights keep a non-uniform grid from biasing the fit
    weight = np.zeros_like(window)
    weight[1:] += np.diff(window) / 2.0
    weight[:-1] += np.diff(window) / 2.0
    root = np.sqrt(weight)

    basis = [np.ones_like(window)]
    for frequency in frequencies:
        angle = 2.0 * np.pi * frequency * (window - t_start)
        basis += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(basis)
    coefficients, *_ = np.linalg.lstsq(design * root[:, None], values * root, rcond=None)
    return coefficients[1::2] - 1j * coefficients[2::2]


def available_power_dbm(emf_amplitude, z0=Z0):
    return db10(emf_amplitude ** 2 / (8.0 * z0) / 1e-3)


def read_tone_step(path, frequencies, t_start, t_stop, window_frequency):
    table = read_table(path)
    time = table.scale("time")
    source = table.real("v(src)")
    output = table.real("v(mg)")
    try:
        check_window(time, t_start, t_stop, window_frequency)
        return (tone_phasors(time, source, frequencies, t_start, t_stop),
                tone_phasors(time, output, frequencies, t_start, t_stop))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def tone_gain_db(source, output):
    if abs(source) == 0:
        raise MeasureError("source tone is zero")
    return db20(abs(output) / (abs(source) / 2.0))


def gain_track(time, source, output, frequency, t_from, t_to, periods=MODE_WINDOW_PERIODS):
    """Gain in dB over consecutive windows of whole periods from t_from, with each window's end."""
    length = periods / frequency
    count = int((t_to - t_from) / length + 1e-9)
    if count < 2:
        raise MeasureError(f"{t_from:.6g} to {t_to:.6g} s holds fewer than two windows of {periods} periods")
    ends, gains = [], []
    for window in range(count):
        start = t_from + window * length
        stop = start + length
        tone_source = tone_phasors(time, source, [frequency], start, stop)[0]
        tone_output = tone_phasors(time, output, [frequency], start, stop)[0]
        ends.append(stop)
        gains.append(tone_gain_db(tone_source, tone_output))
    return np.array(ends), np.array(gains)


def settle_time(ends, gains, edge, final_from, band_db=MODE_BAND_DB, flat_db=MODE_FLAT_DB):
    """Time from the edge to the end of the last window outside band_db of the final gain, which is
    the mean of the windows that end after final_from. One window is the shortest time it can give."""
    ends = np.asarray(ends, dtype=float)
    gains = np.asarray(gains, dtype=float)
    after = ends > edge
    if not np.any(after):
        raise MeasureError(f"no window ends after the edge at {edge:.6g} s")
    final = after & (ends > final_from)
    if np.count_nonzero(final) < 2:
        raise MeasureError(f"fewer than two windows end after {final_from:.6g} s")
    if np.ptp(gains[final]) > flat_db:
        raise MeasureError(f"the gain still moves by {np.ptp(gains[final]):.3f} dB at the end of the interval "
                           f"after {edge:.6g} s")
    level = float(np.mean(gains[final]))
    outside = after & (np.abs(gains - level) > band_db)
    last = float(np.max(ends[outside])) if np.any(outside) else float(np.min(ends[after]))
    return last - edge, level


def compression_point(pin_dbm, gain_db):
    """Input 1 dB compression point and small-signal gain from a level sweep."""
    order = np.argsort(pin_dbm)
    pin = np.asarray(pin_dbm, dtype=float)[order]
    gain = np.asarray(gain_db, dtype=float)[order]
    if len(pin) < MIN_LINEAR_STEPS + 1:
        raise MeasureError(f"{len(pin)} steps, at least {MIN_LINEAR_STEPS + 1} are needed")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("two steps have the same input power")
    if abs(gain[1] - gain[0]) > LINEAR_STEPS_AGREE_DB:
        raise MeasureError(f"the two lowest steps differ by {abs(gain[1] - gain[0]):.3f} dB in gain: "
                           "the sweep does not start linear")
    small_signal = gain[0]
    target = small_signal - 1.0
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasureError(f"gain never falls 1 dB below {small_signal:.3f} dB up to {pin[-1]:.2f} dBm")
    crossing = int(below[0])
    if crossing < MIN_LINEAR_STEPS:
        raise MeasureError(f"{crossing} steps below the 1 dB point, at least {MIN_LINEAR_STEPS} are needed")
    fraction = (target - gain[crossing - 1]) / (gain[crossing] - gain[crossing - 1])
    p1db = pin[crossing - 1] + fraction * (pin[crossing] - pin[crossing - 1])
    return float(p1db), float(small_signal)


def compression_bound(pin_dbm, gain_db):
    """Input 1 dB compression point, or the top of the sweep as a lower bound when the gain stays
    within 1 dB of its small-signal value there: (level, small-signal gain, 1 if a bound)."""
    try:
        p1db, small_signal = compression_point(pin_dbm, gain_db)
        return p1db, small_signal, 0
    except MeasureError as error:
        if "never falls" not in str(error):
            raise
    gain = np.asarray(gain_db, dtype=float)[np.argsort(pin_dbm)]
    if np.max(gain) - gain[0] >= 1.0:
        raise MeasureError(f"the gain expands by {np.max(gain) - gain[0]:.3f} dB before it compresses")
    return float(np.max(pin_dbm)), float(gain[0]), 1


def worse_im3(lower_db, upper_db):
    return max(lower_db, upper_db)


def intercept(pin_dbm, fundamental_db, im3_db):
    return pin_dbm + (fundamental_db - im3_db) / 2.0


def third_order_intercept(pin_dbm, fundamental_db, im3_db):
    """IIP3 from the lowest usable step, and the IM3 slope to the next one."""
    order = np.argsort(pin_dbm)
    pin = np.asarray(pin_dbm, dtype=float)[order]
    fundamental = np.asarray(fundamental_db, dtype=float)[order]
    im3 = np.asarray(im3_db, dtype=float)[order]
    usable = np.nonzero(im3 - fundamental >= IM3_FLOOR_DB + IM3_MARGIN_DB)[0]
    if len(usable) == 0:
        raise MeasureError(f"no step has IM3 more than {IM3_MARGIN_DB:g} dB above the numerical floor")
    first = usable[0]
    iip3 = intercept(pin[first], fundamental[first], im3[first])
    if len(usable) < 2:
        return float(iip3), None
    second = usable[1]
    if pin[second] <= pin[first]:
        raise MeasureError("two steps have the same input power")
    slope = (im3[second] - im3[first]) / (pin[second] - pin[first])
    if not IM3_SLOPE[0] <= slope <= IM3_SLOPE[1]:
        raise MeasureError(f"IM3 slope is {slope:.3f} dB/dB between {pin[first]:.2f} and {pin[second]:.2f} dBm, "
                           f"outside {IM3_SLOPE[0]:g} to {IM3_SLOPE[1]:g}")
    return float(iip3), float(slope)


def peak_voltage(table):
    values = [np.abs(table.phasor(name)) for name in table.names[1:]]
    if not values:
        raise MeasureError(f"{table.path}: no voltage column")
    return float(max(np.max(column) for column in values))


def peak_voltages(table):
    """Largest |voltage| of each device group, a group being the column name up to its first underscore."""
    peaks = {}
    for name in dict.fromkeys(table.names[1:]):
        group = name.split("_", 1)[0]
        if not group or group == name:
            raise MeasureError(f"{table.path}: column {name} names no group, as in bank_sw0_ds")
        peaks[group] = max(peaks.get(group, 0.0), float(np.max(np.abs(table.phasor(name)))))
    if not peaks:
        raise MeasureError(f"{table.path}: no voltage column")
    return peaks


# device sweep

def density_point(vgs, density, target):
    """Gate voltage and bracket where the current density first rises through the target."""
    above = np.nonzero((density[1:] >= target) & (density[:-1] < target))[0]
    if len(above) == 0:
        raise MeasureError(f"current density never reaches {target:g} uA/um "
                           f"(sweep reaches {np.max(density):.4g} uA/um)")
    upper = int(above[0]) + 1
    fraction = (target - density[upper - 1]) / (density[upper] - density[upper - 1])
    return vgs[upper - 1] + fraction * (vgs[upper] - vgs[upper - 1]), upper, fraction


def gmid_figures(vgs, current, gm, cgg, width_um, densities=GMID_DENSITIES_UA_PER_UM):
    order = np.argsort(vgs)
    vgs, current, gm, cgg = (np.asarray(column, dtype=float)[order] for column in (vgs, current, gm, cgg))
    if width_um <= 0:
        raise MeasureError(f"finger width {width_um:g} um is not positive")
    density = current / width_um * 1e6
    figures = {}
    for target in densities:
        gate, upper, fraction = density_point(vgs, density, target)
        span = slice(upper - 1, upper + 1)
        if np.any(current[span] <= 0) or np.any(cgg[span] <= 0):
            raise MeasureError(f"id or cgg not positive near {target:g} uA/um")
        ratio = gm[span] / current[span]
        transit = gm[span] / (2.0 * np.pi * cgg[span])
        figures[target] = (ratio[0] + fraction * (ratio[1] - ratio[0]),
                           transit[0] + fraction * (transit[1] - transit[0]),
                           gate)
    return figures


# design sweeps

SWEEP_MATCH = 1e-3
# the finger sweep holds m1 at its drain current in the design
FINGER_SWEEP_MA = 4.0


def sweep_fits(folder, name):
    """The table NAME.dat of a sweep and the noise fit at 2.45 GHz of each of its points."""
    table = read_table(Path(folder) / f"{name}.dat")
    points = table.scale("point")
    if not np.array_equal(points, np.arange(len(points))):
        raise MeasureError(f"{table.path}: points are not numbered 0, 1, 2 and on")
    fits = []
    for point in range(len(points)):
        zs, factor = read_noise_cases(folder, f"{name}_point{point}_case*.dat", [CENTRE_HZ])
        try:
            fits.append(fit_at(zs[0], factor[0], CENTRE_HZ))
        except MeasureError as error:
            raise MeasureError(f"{table.path}: point {point}: {error}") from None
    return table, fits


def sweep_row(values, target, source):
    matches = np.nonzero(np.abs(np.asarray(values) - target) <= SWEEP_MATCH * max(abs(target), 1.0))[0]
    if len(matches) != 1:
        raise MeasureError(f"{source}: {len(matches)} rows at {target:g}, exactly one is needed")
    return int(matches[0])


def bias_sweep(folder):
    settings = read_settings(Path(folder) / "bias.txt", ("chosen_ma", "width_um"))
    table, fits = sweep_fits(folder, "bias")
    current = table.real("id_ma")
    density = table.real("density_ua_per_um")
    if np.any(np.abs(density * settings["width_um"] / 1e3 - current) > SWEEP_MATCH * current):
        raise MeasureError(f"{table.path}: density and current disagree with a width of {settings['width_um']:g} um")
    return {
        "density": density,
        "gm_over_id": table.real("gm_over_id"),
        "fmin_db": np.array([db10(fit.fmin) for fit in fits]),
        "chosen": sweep_row(current, settings["chosen_ma"], str(table.path)),
    }


def finger_sweep(folder):
    table, fits = sweep_fits(folder, "fingers")
    width = table.real("finger_um")
    if len(set(width)) != len(width):
        raise MeasureError(f"{table.path}: a finger width appears twice")

    # the deck's bisection only echoes a miss, so a point off its current is refused here
    current = table.real("id_ma")
    if np.any(np.abs(current / FINGER_SWEEP_MA - 1) > SWEEP_MATCH):
        raise MeasureError(f"{table.path}: a point is not at {FINGER_SWEEP_MA:g} mA")
    return {"finger_um": width, "fmin_db": np.array([db10(fit.fmin) for fit in fits])}


def cex_sweep(folder):
    """Per Cex: the coils of the 50 ohm match, the NF from 50 ohm and the Gamma error at 2.45 GHz."""
    table, fits = sweep_fits(folder, "cex")
    percent = table.real("cex_pct")
    zin = table.phasor("zin")
    return {
        "cex_pct": percent,
        "cex_ff": table.real("cex_ff"),
        "ls_nh": table.real("ls_nh"),
        "lg_nh": table.real("lg_nh"),
        "zin": zin,
        "nf_db": np.array([db10(factor_at(fit, 1.0 / Z0)) for fit in fits]),
        "gamma_error": np.array([gamma_error(fit.zopt, impedance) for fit, impedance in zip(fits, zin)]),
        "drawn": sweep_row(percent, 100.0, str(table.path)),
    }


# subcommands

def measure_noise(folder):
    zs, factor = read_noise_cases(folder, "noise_case*.dat", BAND_HZ)
    fits = [fit_at(zs[row], factor[row], frequency) for row, frequency in enumerate(BAND_HZ)]
    centre = fits[BAND_HZ.index(CENTRE_HZ)]

    zin_table = read_table(Path(folder) / "zin.dat")
    zin = zin_table.phasor("zin")[index_at(zin_table.scale("frequency"), CENTRE_HZ, str(zin_table.path))]

    figures = [("nf_db", db10(factor_at(fit, 1.0 / Z0))) for fit in fits]
    figures += [
        ("gamma_error", gamma_error(centre.zopt, zin)),
        ("fmin_db", db10(centre.fmin)),
        ("rn_ohm", centre.rn),
        ("zopt_re_ohm", centre.zopt.real),
        ("zopt_im_ohm", centre.zopt.imag),
        ("zin_re_ohm", zin.real),
        ("zin_im_ohm", zin.imag),
    ]
    return figures


def measure_rf(folder):
    folder = Path(folder)
    ac = read_table(folder / "ac.dat")
    frequency = ac.scale("frequency")
    source, port, gate = ac.phasor("v(src)"), ac.phasor("v(rf)"), ac.phasor("v(mg)")
    figures = []
    for target in BAND_HZ:
        index = index_at(frequency, target, str(ac.path))
        figures.append(("s11_db", db20(abs(input_reflection(source[index], port[index])))))
    index = index_at(frequency, CENTRE_HZ, str(ac.path))
    figures.append(("gain_db", db20(float(voltage_gain(source[index], gate[index])))))

    drive1 = read_table(folder / "port1.dat")
    drive2 = read_table(folder / "port2.dat")
    grid = drive1.scale("frequency")
    other = drive2.scale("frequency")
    if len(grid) != len(other) or np.max(np.abs(grid - other)) > FREQUENCY_TOLERANCE_HZ:
        raise MeasureError(f"{drive1.path} and {drive2.path} have different frequency grids")
    if grid.min() > TWO_PORT_SPAN_HZ[0] + FREQUENCY_TOLERANCE_HZ or \
            grid.max() < TWO_PORT_SPAN_HZ[1] - FREQUENCY_TOLERANCE_HZ:
        raise MeasureError(f"{drive1.path}: grid {grid.min() / 1e9:.4g} to {grid.max() / 1e9:.4g} GHz "
                           f"does not span {TWO_PORT_SPAN_HZ[0] / 1e9:g} to {TWO_PORT_SPAN_HZ[1] / 1e9:g} GHz")
    for table, name in ((drive1, "v(e1)"), (drive2, "v(e2)")):
        if np.any(table.phasor(name) == 0):
            raise MeasureError(f"{table.path}: {name} is zero")
    s = s_parameters(drive1.phasor("v(e1)"), drive1.phasor("v(p1)"), drive1.phasor("v(p2)"),
                     drive2.phasor("v(e2)"), drive2.phasor("v(p1)"), drive2.phasor("v(p2)"))
    k, delta = rollett(*s)
    k_min, k_min_hz = least(k, grid)
    delta_max, _ = largest(delta, grid)
    figures += [("k_min", k_min), ("delta_max", delta_max), ("k_min_ghz", k_min_hz / 1e9)]
    return figures


def measure_tone(folder):
    folder = Path(folder)
    settings = read_settings(folder / "tone.txt", ("f0", "t_start", "t_stop"))
    f0 = settings["f0"]
    source, output = read_tone_step(folder / "tone.dat", [f0], settings["t_start"], settings["t_stop"], f0)
    return [("gain_db", tone_gain_db(source[0], output[0]))]


def peak_at(pin_dbm, peaks, level_dbm):
    """The per-step peak device voltage, interpolated at an input level inside the sweep."""
    order = np.argsort(pin_dbm)
    pin = np.asarray(pin_dbm, dtype=float)[order]
    peak = np.asarray(peaks, dtype=float)[order]
    if not pin[0] <= level_dbm <= pin[-1]:
        raise MeasureError(f"{level_dbm:.2f} dBm lies outside the stress steps, {pin[0]:.2f} to {pin[-1]:.2f} dBm")
    return float(np.interp(level_dbm, pin, peak))


def measure_p1db(folder, bound=False):
    folder = Path(folder)
    settings = read_settings(folder / "p1db.txt", ("f0", "t_start", "t_stop"))
    f0 = settings["f0"]
    steps = numbered_files(folder, "p1db_step*.dat")
    pin, gain = [], []
    for path in steps:
        source, output = read_tone_step(path, [f0], settings["t_start"], settings["t_stop"], f0)
        if abs(source[0]) == 0:
            raise MeasureError(f"{path}: source tone is zero")
        pin.append(available_power_dbm(abs(source[0])))
        gain.append(tone_gain_db(source[0], output[0]))
    if bound:
        p1db, small_signal, is_bound = compression_bound(pin, gain)
        figures = [("ip1db_dbm", p1db), ("ip1db_is_bound", is_bound), ("gain_ss_db", small_signal)]
    else:
        p1db, small_signal = compression_point(pin, gain)
        figures = [("ip1db_dbm", p1db), ("gain_ss_db", small_signal)]

    # each step may carry the voltages across device terminal pairs, read at the compression point
    stress = sorted(folder.glob("stress_step*.dat"))
    if stress:
        peaks = []
        for path in steps:
            partner = path.with_name(path.name.replace("p1db_step", "stress_step"))
            if not partner.exists():
                raise MeasureError(f"{partner}: missing, while other steps have a stress file")
            table = read_table(partner)
            table.scale("time")
            peaks.append(peak_voltages(table))
        if len(stress) != len(steps):
            raise MeasureError(f"{len(stress)} stress files for {len(steps)} steps")
        groups = list(peaks[0])
        if any(list(step) != groups for step in peaks):
            raise MeasureError("the stress files do not all hold the same device groups")
        largest = [max(step.values()) for step in peaks]
        figures.append(("peak_device_v", peak_at(pin, largest, p1db)))
        figures.append(("peak_device_strong_v", peak_at(pin, largest, STRONG_INPUT_DBM)))
        figures += [(f"peak_{group}_v", peak_at(pin, [step[group] for step in peaks], p1db)) for group in groups]
    return figures


def measure_mode_change(folder):
    folder = Path(folder)
    settings = read_settings(folder / "mode.txt", ("f0", "t_rise", "t_fall", "t_end"))
    f0, rise, fall, end = settings["f0"], settings["t_rise"], settings["t_fall"], settings["t_end"]
    if not 0 < rise < fall < end:
        raise MeasureError(f"{folder / 'mode.txt'}: edges at {rise:.6g} and {fall:.6g} s do not lie in order before {end:.6g} s")
    table = read_table(folder / "mode.dat")
    time = table.scale("time")
    source, output = table.real("v(src)"), table.real("v(mg)")
    figures = []
    for name, edge, stop in (("to_bypass", rise, fall), ("to_amplifier", fall, end)):
        try:
            ends, gains = gain_track(time, source, output, f0, edge, stop)
            settle, level = settle_time(ends, gains, edge, stop - MODE_FINAL_S)
        except MeasureError as error:
            raise MeasureError(f"{table.path}, {name.replace('_', ' ')}: {error}") from None
        figures += [(f"{name}_ns", settle * 1e9), (f"{name}_gain_db", level)]
    figures.append(("mode_change_ns", max(figures[0][1], figures[2][1])))
    return figures


def measure_iip3(folder):
    folder = Path(folder)
    settings = read_settings(folder / "iip3.txt", ("f1", "f2", "t_start", "t_stop"))
    f1, f2 = settings["f1"], settings["f2"]
    if f2 <= f1:
        raise MeasureError(f"{folder / 'iip3.txt'}: f2 must lie above f1")
    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    pin, fundamental, im3 = [], [], []
    for path in numbered_files(folder, "iip3_step*.dat"):
        source, output = read_tone_step(path, tones, settings["t_start"], settings["t_stop"], f2 - f1)
        if abs(source[0]) == 0:
            raise MeasureError(f"{path}: source tone at f1 is zero")
        pin.append(available_power_dbm(abs(source[0])))
        fundamental.append((db20(abs(output[0])) + db20(abs(output[1]))) / 2.0)
        im3.append(worse_im3(db20(abs(output[2])), db20(abs(output[3]))))
    iip3, slope = third_order_intercept(pin, fundamental, im3)
    figures = [("iip3_dbm", iip3)]
    if slope is not None:
        figures.append(("im3_slope", slope))
    return figures


def measure_gmid(folder):
    folder = Path(folder)
    width_um = read_settings(folder / "gmid.txt", ("w_um",))["w_um"]
    table = read_table(folder / "gmid.dat")
    try:
        points = gmid_figures(table.scale("vgs"), table.real("id"), table.real("gm"), table.real("cgg"), width_um)
    except MeasureError as error:
        raise MeasureError(f"{table.path}: {error}") from None
    figures = [(f"gm_over_id_at_{target}", points[target][0]) for target in points]
    figures += [(f"ft_ghz_at_{target}", points[target][1] / 1e9) for target in points]
    figures += [(f"vgs_at_{target}", points[target][2]) for target in points]

    # the noise parameters come from a wider device than the finger, so they are scaled by its own width
    noise_width_um = read_settings(folder / "gmid.txt", ("noise_w_um",))["noise_w_um"]
    zs, factor = read_noise_cases(folder, "gmid_noise_case*.dat", [CENTRE_HZ])
    fit = fit_at(zs[0], factor[0], CENTRE_HZ)
    width_um = noise_width_um
    figures += [
        ("fmin_db", db10(fit.fmin)),
        ("rn_ohm_um", fit.rn * width_um),
        ("gopt_ms_per_um", fit.yopt.real * 1e3 / width_um),
        ("bopt_ms_per_um", fit.yopt.imag * 1e3 / width_um),
    ]
    return figures


def measure_sweep_bias(folder):
    sweep = bias_sweep(folder)
    least_db, least_density = least(sweep["fmin_db"], sweep["density"])
    return [
        ("fmin_db_chosen", sweep["fmin_db"][sweep["chosen"]]),
        ("fmin_db_least", least_db),
        ("density_at_least_ua_per_um", least_density),
    ]


def measure_sweep_fingers(folder):
    sweep = finger_sweep(folder)
    return [(f"fmin_db_finger_{width:g}um", value) for width, value in zip(sweep["finger_um"], sweep["fmin_db"])]


def measure_sweep_cex(folder):
    sweep = cex_sweep(folder)
    figures = []
    for percent, nf, error in zip(sweep["cex_pct"], sweep["nf_db"], sweep["gamma_error"]):
        figures += [(f"cex{percent:g}_nf_db", nf), (f"cex{percent:g}_gamma_error", error)]
    least_db, least_percent = least(sweep["nf_db"], sweep["cex_pct"])
    figures += [("nf_db_least", least_db), ("cex_pct_at_least", least_percent)]
    return figures


# noise breakdown

BREAKDOWN_GROUPS = (
    ("m1", "xdut.xfront.xtop.xcore_xm1"),
    ("m2b", "xdut.xfront.xtop.xcore_xm2b"),
    ("m2", "xdut.xfront.xtop.xcore_xm2"),
    ("tank_coil", "xdut.xlt"),
    ("lg", "xdut.xfront.xlg"),
    ("ls", "xdut.xfront.xls"),
    ("mixer", "xmixer"),
)


def read_ascii_raw(path):
    """The first point of every vector of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        first = lines[values_at].split()
        numbers = [float(first[1])] + [float(lines[values_at + index].split()[0]) for index in range(1, count)]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip((name.lower() for name in names), numbers))


def noise_shares(vectors, source_ohm=Z0):
    """Each group's share of F - 1, with the noiseless source's 290 K noise as the reference."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"no vector {name}")
    if vectors["inoise_spectrum"] <= 0:
        raise MeasureError("input noise is not positive")
    gain_squared = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
    reference = 4.0 * BOLTZMANN * T0 * source_ohm * gain_squared
    shares = {name: 0.0 for name, _ in BREAKDOWN_GROUPS}
    shares["rest"] = 0.0
    counted = 0.0
    elements = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]

    # a device's total comes with its parts (its name and a suffix), which are left out
    totals = [name for name in elements if not any(name.startswith(other + "_") for other in elements)]
    for name in totals:
        density = vectors[name]
        element = name[len("onoise_"):].split(".", 1)[-1]
        group = next((label for label, prefix in BREAKDOWN_GROUPS
                      if element == prefix or element.startswith(prefix + ".")), "rest")
        shares[group] += density ** 2 / reference
        counted += density ** 2
    total = vectors["onoise_spectrum"] ** 2
    if counted <= 0 or abs(counted / total - 1) > 0.02:
        raise MeasureError(f"the elements sum to {counted / total:.4f} of the total output noise")
    return shares


def measure_breakdown(folder):
    shares = noise_shares(read_ascii_raw(Path(folder) / "breakdown.raw"))
    figures = [("f_minus_1", sum(shares.values()))]
    figures += [(f"share_{name}", share) for name, share in shares.items()]
    return figures


COMMANDS = {
    "noise": measure_noise,
    "rf": measure_rf,
    "tone": measure_tone,
    "p1db": measure_p1db,
    "iip3": measure_iip3,
    "mode_change": measure_mode_change,
    "p1db_bound": lambda folder: measure_p1db(folder, bound=True),
    "gmid": measure_gmid,
    "breakdown": measure_breakdown,
    "sweep_bias": measure_sweep_bias,
    "sweep_fingers": measure_sweep_fingers,
    "sweep_cex": measure_sweep_cex,
}


def main(argv):
    if len(argv) != 3 or argv[1] not in COMMANDS:
        print(f"usage: {Path(argv[0]).name} {{{','.join(COMMANDS)}}} DIR", file=sys.stderr)
        return 2
    command, folder = argv[1], argv[2]
    try:
        figures = COMMANDS[command](folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"rfmeas {command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
