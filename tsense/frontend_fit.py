"""Fit of the front end's reading line, written to tsense/calibration.py."""

import os
import re
import subprocess
import sys
from pathlib import Path

from tsense import blocks

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("bias", "frontend")
TEMPERATURES = tuple(range(-40, 126, 5))
CODE = 16
ALPHA_RANGE = range(1, 41)
ARRAY_ALPHA = 14  # integ1 holds ARRAY_ALPHA + 1 units a half
OUTPUT = ROOT / "tsense" / "calibration.py"
COMMAND = "make calibration"
MODULE = "python3 -m tsense.frontend_fit"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_POINT = re.compile(rf"^fit_point\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s*$")


class FitError(RuntimeError):
    pass


# SIMULATION OUTPUT
def parse_points(text, temperatures=TEMPERATURES):
    points = {}
    for line in text.splitlines():
        if not line.startswith("fit_point"):
            continue
        match = _POINT.match(line.strip())
        if not match:
            raise FitError(f"garbled simulator line: {line.strip()!r}")
        temp, vbe1, vbe2 = (float(group) for group in match.groups())
        points[round(temp, 6)] = (vbe1, vbe2)
    missing = [t for t in temperatures if round(float(t), 6) not in points]
    if missing:
        raise FitError(f"simulation gave no point at {', '.join(f'{t:g} C' for t in missing)}")
    rows = []
    for t in temperatures:
        vbe1, vbe2 = points[round(float(t), 6)]
        if not (0.2 < vbe1 < 1.2 and 0.0 < vbe2 - vbe1 < 0.2):
            raise FitError(f"implausible front-end point at {t:g} C: VBE1 = {vbe1} V, VBE2 = {vbe2} V")
        rows.append((float(t), vbe1, vbe2 - vbe1))
    return rows


# FIT
def pick_alpha(temps, vbe1, dvbe, candidates=ALPHA_RANGE):
    # The integer with the straightest reading line wins, not the one with the flattest
    # VBE1 + alpha*dVBE: the resistor's coefficient makes the bias current rise faster than
    # PTAT, and the two criteria then part by three steps of alpha.
    if not (len(temps) == len(vbe1) == len(dvbe)) or len(vbe1) < 3:
        raise FitError("need at least three matching temperatures, VBE and delta-VBE values")

    def residual(alpha):
        return fit_line(density(vbe1, dvbe, alpha), temps)[2]

    return min(candidates, key=lambda alpha: (residual(alpha), alpha))


def reference_span(vbe1, dvbe, alpha):
    reference = [v + alpha * d for v, d in zip(vbe1, dvbe)]
    return max(reference) - min(reference)


def density(vbe1, dvbe, alpha):
    return [alpha * d / (v + alpha * d) for v, d in zip(vbe1, dvbe)]


def fit_line(mu, temps):
    if len(mu) != len(temps) or len(mu) < 2:
        raise FitError("need at least two matching densities and temperatures")
    n = len(mu)
    mean_mu = sum(mu) / n
    mean_t = sum(temps) / n
    sxx = sum((m - mean_mu) ** 2 for m in mu)
    if sxx == 0:
        raise FitError("the density does not change with temperature")
    a = sum((m - mean_mu) * (t - mean_t) for m, t in zip(mu, temps)) / sxx
    b = mean_t - a * mean_mu
    residual = max(abs(a * m + b - t) for m, t in zip(mu, temps))
    return a, b, residual


def fit_curve(mu, temps):
    """Least-squares T = a2 mu^2 + a1 mu + b0 and its largest residual."""
    if len(mu) != len(temps) or len(mu) < 3:
        raise FitError("need at least three matching densities and temperatures")
    # centred on the mean density, so that the normal equations stay well conditioned
    centre = sum(mu) / len(mu)
    x = [m - centre for m in mu]
    moments = [sum(value ** power for value in x) for power in range(5)]
    rights = [sum(t * value ** power for t, value in zip(temps, x)) for power in range(3)]
    matrix = [[moments[row + column] for column in range(3)] + [rights[row]] for row in range(3)]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda row: abs(matrix[row][pivot]))
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        if abs(matrix[pivot][pivot]) < 1e-30:
            raise FitError("the densities do not determine a second-order fit")
        for row in range(3):
            if row != pivot:
                factor = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [value - factor * lead for value, lead in zip(matrix[row], matrix[pivot])]
    c0, c1, c2 = (matrix[row][3] / matrix[row][row] for row in range(3))
    a2 = c2
    a1 = c1 - 2.0 * c2 * centre
    b0 = c0 - c1 * centre + c2 * centre * centre
    residual = max(abs((a2 * m + a1) * m + b0 - t) for m, t in zip(mu, temps))
    return a2, a1, b0, residual


def fit(rows, candidates=ALPHA_RANGE, alpha=None):
    temps = [row[0] for row in rows]
    vbe1 = [row[1] for row in rows]
    dvbe = [row[2] for row in rows]
    if alpha is None:
        alpha = pick_alpha(temps, vbe1, dvbe, candidates)
    a, b, residual = fit_line(density(vbe1, dvbe, alpha), temps)
    return alpha, a, b, residual, reference_span(vbe1, dvbe, alpha)


# DECK
def cell_netlist(name):
    path = ROOT / "build" / "cells" / f"{name}.spice"
    if not path.is_file():
        raise FitError(f"{path} is missing; run make cells first")
    # xschem comments out the top cell's own .subckt and .ends lines
    text = path.read_text()
    text = re.sub(r"^\*\*\.subckt", ".subckt", text, flags=re.MULTILINE)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.MULTILINE)
    return text


def deck_text(library, temperatures=TEMPERATURES, code=CODE):
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    lines = [
        "Front-end fit over temperature",
        f".lib {library} tt",
        ".param vdd = 1.8",
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
        ".param xhigh_temp = 27",
        "VDD VDDA 0 {vdd}",
    ]
    for bit, value in zip(range(4, -1, -1), bits):
        lines.append(f"VT{bit} T{bit}S 0 {{{value}*vdd}}")
        lines.append(f"RT{bit} T{bit}S TRIM{bit} 1k")
    lines += [
        "XBIAS VDDA 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPF VBCF IB1 IB2 VCMI VCMO bias",
        "XFE VDDA 0 VBPF VBCF VBE1 VBE2 frontend",
        "XLB1 IB1 IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
        "XLB2 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1",
        ".control",
        "set num_threads=1",
        "save v(VBE1) v(VBE2)",
    ]
    for t in temperatures:
        lines += [
            f"alterparam xhigh_temp = {t}",
            "reset",
            f"option temp = {t}",
            "op",
            "let vb1 = v(VBE1)",
            "let vb2 = v(VBE2)",
            f'echo "fit_point {t} $&vb1 $&vb2"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(workdir, temperatures=TEMPERATURES):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FitError(f"{library} is missing")
    workdir = Path(workdir)
    netlist = "\n".join(cell_netlist(name) for name in CELLS)
    deck = deck_text(library, temperatures).replace(".control", netlist + "\n.control", 1)
    (workdir / "fit.sp").write_text(deck)
    (workdir / ".spiceinit").write_text(blocks.SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(workdir.resolve()))
    try:
        result = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=workdir, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise FitError(f"ngspice did not run: {error}") from error
    (workdir / "fit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice exited with {result.returncode}; see {workdir / 'fit.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "fit_point" not in line:
            raise FitError(f"ngspice reported: {line.strip()}")
    return parse_points(result.stdout, temperatures)


# CALIBRATION FILE
def calibration_text(alpha, a, b, residual, curve, temperatures=TEMPERATURES, code=CODE, straightest=None):
    if straightest is None or straightest[0] == alpha:
        note = f"# ALPHA gives the straightest line. Its largest residual is {residual:.3f} C.\n"
    else:
        note = (
            f"# ALPHA is the integrator array's. Its largest residual is {residual:.3f} C, "
            f"against {straightest[1]:.3f} C for the straightest line (alpha = {straightest[0]}).\n"
        )
    a2, a1, b0, curve_residual = curve
    return (
        f"# Generated by `{COMMAND}` ({MODULE}); do not edit.\n"
        f"# Schematic front end (bias and frontend cells) at tt, 1.8 V, code {code}, "
        f"{len(temperatures)} temperatures from {min(temperatures)} to {max(temperatures)} C in steps of "
        f"{temperatures[1] - temperatures[0]} C, res_xhigh_po carrying its card coefficient.\n"
        + note +
        f"ALPHA = {alpha}\n"
        f"A = {a:.4f}\n"
        f"B = {b:.4f}\n"
        "\n"
        f"# The reading is T = A2 mu^2 + A1 mu + B0, fitted to the same points. Its largest residual is "
        f"{curve_residual:.3f} C.\n"
        f"A2 = {a2:.4f}\n"
        f"A1 = {a1:.4f}\n"
        f"B0 = {b0:.4f}\n"
    )


def main():
    workdir = ROOT / "build" / "frontend_fit"
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        rows = simulate(workdir)
        alpha, a, b, residual, span = fit(rows, alpha=ARRAY_ALPHA)
        straightest = fit(rows)
        curve = fit_curve(density([row[1] for row in rows], [row[2] for row in rows], alpha),
                          [row[0] for row in rows])
    except FitError as error:
        print(f"frontend_fit: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(calibration_text(alpha, a, b, residual, curve, straightest=(straightest[0], straightest[3])))
    print(f"ALPHA = {alpha}")
    print(f"A = {a:.4f}")
    print(f"B = {b:.4f}")
    print(f"residual_c = {residual:.4f}")
    print(f"reference_span_mv = {1000 * span:.2f}")
    print(f"straightest_alpha = {straightest[0]}")
    print(f"straightest_residual_c = {straightest[3]:.4f}")
    print(f"A2 = {curve[0]:.4f}")
    print(f"A1 = {curve[1]:.4f}")
    print(f"B0 = {curve[2]:.4f}")
    print(f"curve_residual_c = {curve[3]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
