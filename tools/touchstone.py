#!/usr/bin/env python3
"""Writes jewlna's two-port with noise parameters as Touchstone 1.1 from an rf and a noise run folder.

Usage: touchstone.py RF_FOLDER NOISE_FOLDER OUTPUT.s2p
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

import numpy as np  # noqa: E402


def network(folder):
    folder = Path(folder)
    drive1 = rfmeas.read_table(folder / "port1.dat")
    drive2 = rfmeas.read_table(folder / "port2.dat")
    grid = drive1.scale("frequency")
    other = drive2.scale("frequency")
    if len(grid) != len(other) or np.max(np.abs(grid - other)) > rfmeas.FREQUENCY_TOLERANCE_HZ:
        raise MeasureError(f"{drive1.path} and {drive2.path} have different frequency grids")
    s11, s12, s21, s22 = rfmeas.s_parameters(drive1.phasor("v(e1)"), drive1.phasor("v(p1)"), drive1.phasor("v(p2)"),
                                             drive2.phasor("v(e2)"), drive2.phasor("v(p1)"), drive2.phasor("v(p2)"))
    return grid, s11, s21, s12, s22


def noise_parameters(folder):
    """Fmin, Gamma_opt and Rn at every frequency of the noise cases."""
    first = rfmeas.read_table(rfmeas.numbered_files(folder, "noise_case*.dat")[0])
    frequencies = list(first.scale("frequency"))
    zs, factor = rfmeas.read_noise_cases(folder, "noise_case*.dat", frequencies)
    return [(frequency, rfmeas.fit_at(zs[row], factor[row], frequency)) for row, frequency in enumerate(frequencies)]


def lines(grid, s11, s21, s12, s22, noise, z0=rfmeas.Z0):
    text = ["! jewlna at tt, written by tools/touchstone.py from the rf and noise benches",
            "! port 1 at rf, port 2 at out (dc at vdd); noise parameters with the mixer load on out",
            f"# GHz S RI R {z0:g}"]
    for index, frequency in enumerate(grid):
        values = [s11[index], s21[index], s12[index], s22[index]]
        text.append(f"{frequency / 1e9:.6f} " + " ".join(f"{value.real:.6e} {value.imag:.6e}" for value in values))
    text.append("! frequency, NFmin (dB), Gamma_opt magnitude and angle (deg), Rn/50")
    for frequency, fit in noise:
        gamma = rfmeas.reflection(fit.zopt, z0)
        text.append(f"{frequency / 1e9:.6f} {rfmeas.db10(fit.fmin):.4f} {abs(gamma):.4f} "
                    f"{math.degrees(np.angle(gamma)):.2f} {fit.rn / z0:.4f}")
    return text


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    rf_folder, noise_folder, output = argv[1:]
    try:
        grid, s11, s21, s12, s22 = network(rf_folder)
        noise = noise_parameters(noise_folder)
    except MeasureError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    if noise[0][0] > grid[-1]:
        print("touchstone: the noise data start above the network data, which Touchstone 1.1 can't tell apart",
              file=sys.stderr)
        return 1
    Path(output).write_text("\n".join(lines(grid, s11, s21, s12, s22, noise)) + "\n")
    print(f"wrote {output}: {len(grid)} network and {len(noise)} noise frequencies")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
