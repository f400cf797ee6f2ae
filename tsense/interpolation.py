"""Front end at every temperature of the accuracy sweep against the local cubic through the runs
at FRONTEND_TEMPS alone, as a reading error; run outside CI and recorded in doc/interpolation.rst.

    python3 -m tsense.interpolation sweep        through signoff (sweeps/interpolation.toml)
    python3 -m tsense.interpolation table CSV... one rst table from the sweeps' CSV files
"""

import csv
import sys
from pathlib import Path

from tsense import blocks, measure
from tsense.model_bench import FRONTEND_TEMPS, SWEEP_CHECK_C, SWEEP_TEMPS, BenchError

# The lowest, the nominal and the highest bias code: the trim picks one in between.
CODES = (0, 16, 31)
FIELDS = ("code", "temp_c", "vbe1_v", "vbe2_v", "dvbe_error_uv", "reading_error_c", "check_c")


reading_c = blocks.ideal_reading_c


def compare(simulated, codes=CODES, knots=FRONTEND_TEMPS, temps=SWEEP_TEMPS):
    """Rows of FIELDS: each simulated point against the cubic through the knots of its code."""
    rows = []
    for code in codes:
        missing = [temp for temp in tuple(knots) + tuple(temps) if (float(temp), code) not in simulated]
        if missing:
            raise BenchError(f"no front-end run at code {code} and {missing[0]:g} C")
        runs = {(float(temp), code): simulated[(float(temp), code)] for temp in knots}
        curve = blocks.sweep_points(runs, code, temps, knots)
        check = blocks.cubic_miss(runs, code, knots)
        for temp in temps:
            vbe1, vbe2 = simulated[(float(temp), code)]
            cubic1, cubic2 = curve[(float(temp), code)]
            rows.append({
                "code": code, "temp_c": float(temp), "vbe1_v": vbe1, "vbe2_v": vbe2,
                "dvbe_error_uv": 1e6 * ((cubic2 - cubic1) - (vbe2 - vbe1)),
                "reading_error_c": reading_c(cubic1, cubic2) - reading_c(vbe1, vbe2),
                "check_c": check,
            })
    return rows


def worst(rows, field):
    if not rows:
        raise BenchError("no points to judge")
    return max(rows, key=lambda row: abs(row[field]))


def summary(rows):
    """The worst reading error of the codes that the accuracy bench would interpolate (check
    within SWEEP_CHECK_C), the worst of all, the largest check and the codes it would simulate."""
    kept = [row for row in rows if row["check_c"] <= SWEEP_CHECK_C]
    fallback = sorted({int(row["code"]) for row in rows if row["check_c"] > SWEEP_CHECK_C})
    used = worst(kept, "reading_error_c") if kept else None
    return {
        "reading_error_c": abs(used["reading_error_c"]) if used else 0.0,
        "worst_temp_c": used["temp_c"] if used else float("nan"),
        "worst_code": int(used["code"]) if used else -1,
        "raw_error_c": abs(worst(rows, "reading_error_c")["reading_error_c"]),
        "check_c": abs(worst(rows, "check_c")["check_c"]),
        "dvbe_error_uv": abs(worst(kept, "dvbe_error_uv")["dvbe_error_uv"]) if kept else 0.0,
        "fallback_codes": fallback,
    }


def sweep():
    simulator = blocks.Simulator.from_environment()
    simulated = blocks.frontend(simulator, [(temp, code) for temp in SWEEP_TEMPS for code in CODES])
    rows = compare(simulated)
    with open(simulator.folder / "interpolation.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    figures = summary(rows)
    figures["fallback_codes"] = len(figures["fallback_codes"])
    figures["bias_restarts"] = simulator.restarts
    return figures


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or set(FIELDS) - set(reader.fieldnames):
            raise BenchError(f"{path}: expected the columns {', '.join(FIELDS)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                rows.append({name: float(row[name]) for name in FIELDS})
            except (TypeError, ValueError):
                raise BenchError(f"{path}:{number}: cannot read {row}") from None
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def table(paths):
    """One line a CSV, named by the run's folder and its corner's: the worst reading error of the
    codes the bench interpolates, with its code and temperature and the worst dVBE error, the
    largest check and the codes the check sends to a full sweep, with their worst error."""
    rule = "=================  ==========  ====  ======  =========  =========  ==============="
    lines = [rule,
             "run                error (C)   code  at (C)  dVBE (uV)  check (C)  full sweep",
             rule]
    for path in paths:
        path = Path(path)
        rows = read_rows(path)
        figures = summary(rows)
        corner = path.parent.name
        fallback = ", ".join(str(code) for code in figures["fallback_codes"]) or "none"
        if figures["fallback_codes"]:
            fallback += f" ({figures['raw_error_c']:.3f} C)"
        code = "" if figures["worst_code"] < 0 else str(figures["worst_code"])
        lines.append(f"{corner:<17}  {figures['reading_error_c']:<10.4f}  {code:>4}  {figures['worst_temp_c']:>6g}"
                     f"  {figures['dvbe_error_uv']:<9.3f}  {figures['check_c']:<9.4f}  {fallback}")
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) >= 2 and argv[1] == "sweep" and len(argv) == 2:
        try:
            figures = sweep()
        except (BenchError, blocks.BlockError, ValueError) as error:
            print(f"interpolation: {error}", file=sys.stderr)
            return 1
        measure.print_figures(figures)
        return 0
    if len(argv) >= 3 and argv[1] == "table":
        try:
            print(table(argv[2:]), end="")
        except BenchError as error:
            print(f"interpolation: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m tsense.interpolation sweep | table CSV...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
