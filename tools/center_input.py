#!/usr/bin/env python3
"""Searches cex, ls and lg for the simultaneous noise and input match of the whole circuit.

It simulates copies of the project through signoff sim (noise and rf benches at one corner)
and prints the values to type into ip/lna_core.sp and ip/lna.sp; it edits nothing in the tree.
"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import rfmeas  # noqa: E402

CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_PERIMETER_F_PER_UM = 40e-18


def cmim_side_um(capacitance):
    """Side of a square cap_cmim of this capacitance, area and perimeter terms included."""
    a, b, c = CAP_AREA_F_PER_UM2, 4 * CAP_PERIMETER_F_PER_UM, -capacitance
    return (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)


def write_copy(folder, cex, ls, lg):
    for part in ("ip", "benches", "tools", "signoff", "build/gds", "build/extracted"):
        if (ROOT / part).exists():
            shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if cex is not None:
        core = folder / "ip/lna_core.sp"
        side = cmim_side_um(cex)
        text, count = re.subn(r"(?m)^(xcex gate src cap_cmim) w=\S+ l=\S+", rf"\1 w={side:.3f}u l={side:.3f}u",
                              core.read_text())
        if count != 1:
            raise SystemExit("ip/lna_core.sp: no single xcex line")
        core.write_text(text)
    top = folder / "ip/lna.sp"
    text, count_lg = re.subn(r"(?m)^(xlg rf pad coil) l=\S+", rf"\1 l={lg * 1e9:.4f}n", top.read_text())
    text, count_ls = re.subn(r"(?m)^(xls src vss coil) l=\S+", rf"\1 l={ls * 1e9:.4f}n", text)
    if count_lg != 1 or count_ls != 1:
        raise SystemExit("ip/lna.sp: no single xlg or xls line")
    top.write_text(text)


def evaluate(cex, ls, lg, corner):
    with tempfile.TemporaryDirectory(prefix="center_") as name:
        folder = Path(name)
        write_copy(folder, cex, ls, lg)
        out = folder / "build/run"
        done = subprocess.run(["signoff", "sim", "signoff/jewlna.toml", "noise", "rf", "--corner", corner,
                               "--samples", "0", "--out", str(out)], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise SystemExit(done.stdout + done.stderr)
        noise = dict(pair for pair in rfmeas.measure_noise(out / f"spec/noise/{corner}") if pair[0] != "nf_db")
        nf = [value for key, value in rfmeas.measure_noise(out / f"spec/noise/{corner}") if key == "nf_db"]
        rf = rfmeas.measure_rf(out / f"spec/rf/{corner}")
        s11 = [value for key, value in rf if key == "s11_db"]
        gain = dict(rf)["gain_db"]
        return {"nf_db": max(nf), "s11_db": max(s11), "gamma_error": noise["gamma_error"], "gain_db": gain,
                "zin": complex(noise["zin_re_ohm"], noise["zin_im_ohm"]),
                "zopt": complex(noise["zopt_re_ohm"], noise["zopt_im_ohm"])}


def simplex(cost, start, step, iterations):
    points = [np.array(start, float)] + [np.array(start, float) + np.eye(len(start))[i] * step[i] for i in range(len(start))]
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points, values = [points[i] for i in order], [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cex", type=float, default=0.25e-12)
    parser.add_argument("--ls", type=float, default=1.46e-9)
    parser.add_argument("--lg", type=float, default=7.5e-9)
    parser.add_argument("--iterations", type=int, default=40)
    parser.add_argument("--drawn", action="store_true",
                        help="hold cex as drawn, since the extracted core carries it, and search ls and lg")
    parser.add_argument("--grid", nargs=2, metavar=("LS_NH", "LG_NH"),
                        help="with cex as drawn, run every pair of the comma-separated ls and lg values at "
                             "each of the comma-separated corners instead of searching")
    args = parser.parse_args()

    if args.grid:
        ls_values, lg_values = ([float(text) for text in values.split(",")] for values in args.grid)
        for ls in ls_values:
            for lg in lg_values:
                for corner in args.corner.split(","):
                    result = evaluate(None, ls * 1e-9, lg * 1e-9, corner)
                    print(f"{corner} ls {ls:.3f} nH lg {lg:.3f} nH: s11 {result['s11_db']:.2f} dB gamma_error "
                          f"{result['gamma_error']:.3f} nf {result['nf_db']:.3f} dB gain {result['gain_db']:.2f} dB",
                          flush=True)
        return

    def cost(point):
        if args.drawn:
            point = [0.0, *point]
        cex, ls, lg = point[0] * 1e-12, point[1] * 1e-9, point[2] * 1e-9
        if cex < 0 or (cex == 0 and not args.drawn) or ls <= 0 or lg <= 0:
            return 1e3
        result = evaluate(None if args.drawn else cex, ls, lg, args.corner)
        # noise first, with the match held inside its budgets (S11 under -14 dB, Gamma error under 0.10)
        value = result["nf_db"] + 0.5 * max(0.0, result["s11_db"] + 14.0) + 20.0 * max(0.0, result["gamma_error"] - 0.10)
        print(f"cex {point[0]:.4f} pF ls {point[1]:.4f} nH lg {point[2]:.4f} nH: s11 {result['s11_db']:.2f} dB "
              f"gamma_error {result['gamma_error']:.3f} nf {result['nf_db']:.3f} dB gain {result['gain_db']:.2f} dB", flush=True)
        return value

    if args.drawn:
        best, _ = simplex(cost, [args.ls * 1e9, args.lg * 1e9], [0.15, 0.8], args.iterations)
        print(f"best: cex as drawn, ls {best[0]:.4f} nH, lg {best[1]:.4f} nH")
        return
    best, _ = simplex(cost, [args.cex * 1e12, args.ls * 1e9, args.lg * 1e9], [0.03, 0.15, 0.8], args.iterations)
    side = cmim_side_um(best[0] * 1e-12)
    print(f"best: cex {best[0]:.4f} pF (cap_cmim w=l={side:.3f}u), ls {best[1]:.4f} nH, lg {best[2]:.4f} nH")


if __name__ == "__main__":
    main()
