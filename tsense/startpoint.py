"""Starting points for the operating points of the OTA decks that follow the corner.

A .nodeset at the tt values leaves Newton too far from the working state at ss_cold, where each
operating point then falls back to gmin stepping (about 2000 iterations). Here each node's
operating point at the three corners and at -40, 30 and 125 C is fitted by

    v = a + b (vdd - 1.8) + c (T - 30) + d (T - 30)^2

with T the deck's xhigh_temp, which every deck sets to the simulation temperature, and written
as .nodeset expressions to benches/model/otas_start.cir. A starting point only sets where Newton
begins: a wrong one costs iterations, never a different answer.

    python3 -m tsense.startpoint sweep         through signoff (sweeps/startpoint.toml), one corner
    python3 -m tsense.startpoint write CSV...  otas_start.cir from the corners' CSV files
"""

import csv
import math
import sys
from pathlib import Path

from tsense import blocks

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "model" / "otas_start.cir"
TEMPS = (-40.0, 30.0, 125.0)
VDD_CENTRE = 1.8
TEMP_CENTRE = 30.0

# Every named node of benches/model/otas.cir and benches/ota_offset.sp that is not a source.
NODES = (
    "ib1", "ib2", "vbcf", "vbe1", "vbe2", "vbpf", "vcmi", "vcmo",
    "xbias.d", "xbias.dc", "xbias.gc", "xbias.gi", "xbias.go", "xbias.ib1c", "xbias.ib2c", "xbias.n1",
    "xbias.n2c", "xbias.ncas", "xbias.nd", "xbias.ng", "xbias.nr", "xbias.pb", "xbias.si", "xbias.so",
    "xbias.su", "xbias.sum", "xbias.vr",
    "cm1", "cm2", "inn1", "inn2", "inp1", "inp2", "outn1", "outn2", "outp1", "outp2",
    "x1.acn", "x1.acp", "x1.aon", "x1.aop", "x1.bcn", "x1.bcp", "x1.bn", "x1.bnc", "x1.bon", "x1.bop",
    "x1.bpc", "x1.cmc", "x1.fn", "x1.fp", "x1.gn", "x1.gp", "x1.sn", "x1.sp", "x1.tail", "x1.xn", "x1.xp",
    "x2.acn", "x2.acp", "x2.aon", "x2.aop", "x2.bcn", "x2.bcp", "x2.bn", "x2.bnc", "x2.bon", "x2.bop",
    "x2.bpc", "x2.cmc", "x2.fn", "x2.fp", "x2.sn", "x2.sp", "x2.tail",
)
FIELDS = ("vdd", "temp_c", "node", "v")


class StartError(RuntimeError):
    pass


# FIT
def basis(vdd, temp):
    dv = float(vdd) - VDD_CENTRE
    dt = float(temp) - TEMP_CENTRE
    return (1.0, dv, dt, dt * dt)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system fails."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        scale = max(abs(value) for row in rows for value in row[:size]) or 1.0
        if abs(rows[pivot][column]) < 1e-12 * scale:
            raise StartError("the points do not fix the fit: they need two supplies and three temperatures")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def fit(points):
    """(a, b, c, d) of the least-squares fit through (vdd, temp, v) points."""
    points = list(points)
    if len(points) < 4:
        raise StartError(f"a fit needs four points or more, got {len(points)}")
    for vdd, temp, value in points:
        if not all(math.isfinite(float(x)) for x in (vdd, temp, value)):
            raise StartError(f"point ({vdd}, {temp}, {value}) is not finite")
    normal = [[0.0] * 4 for _ in range(4)]
    right = [0.0] * 4
    for vdd, temp, value in points:
        row = basis(vdd, temp)
        for i in range(4):
            right[i] += row[i] * float(value)
            for j in range(4):
                normal[i][j] += row[i] * row[j]
    return tuple(solve(normal, right))


def value(coefficients, vdd, temp):
    return sum(c * b for c, b in zip(coefficients, basis(vdd, temp)))


def start_text(points, source="the corners' runs"):
    """otas_start.cir from {node: [(vdd, temp, v), ...]}; every node of NODES must be there."""
    missing = [node for node in NODES if node not in points]
    if missing:
        raise StartError(f"no operating points for {', '.join(missing)}")
    terms = []
    worst = 0.0
    for node in NODES:
        coefficients = fit(points[node])
        worst = max([worst] + [abs(value(coefficients, vdd, temp) - v) for vdd, temp, v in points[node]])
        a, b, c, d = coefficients
        terms.append(f"v({node})={{{a:.4f}{b:+.4f}*ns_dv{c:+.4e}*ns_dt{d:+.3e}*ns_dt*ns_dt}}")
    lines = ["* Starting point of the OTA decks, written by `python3 -m tsense.startpoint write`",
             f"* from {source}.",
             "* Each node is a + b (vdd - 1.8) + c (T - 30) + d (T - 30)^2, with T = xhigh_temp,",
             f"* {1000 * worst:.0f} mV at most from those points.",
             ".param ns_dv = {vdd - 1.8}",
             ".param ns_dt = {xhigh_temp - 30}"]
    line = ".nodeset"
    for term in terms:
        if len(line) + 1 + len(term) > 100:
            lines.append(line)
            line = "+"
        line += " " + term
    lines.append(line)
    return "\n".join(lines) + "\n"


# RUNS
def parse_points(output, vdd):
    """Rows (vdd, temp, node, v) from lines 'sp_point T' each followed by 'v(node) = value'."""
    rows = []
    temp = None
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("sp_point "):
            if len(fields) != 2:
                raise StartError(f"garbled line {line.strip()!r}")
            try:
                temp = float(fields[1])
            except ValueError:
                raise StartError(f"garbled line {line.strip()!r}") from None
        elif len(fields) == 3 and fields[1] == "=" and fields[0].startswith("v(") and fields[0].endswith(")"):
            if temp is None:
                raise StartError(f"{line.strip()!r} comes before any point")
            try:
                rows.append((float(vdd), temp, fields[0][2:-1].lower(), float(fields[2])))
            except ValueError:
                raise StartError(f"garbled line {line.strip()!r}") from None
    return rows


def sweep():
    """Operating points without a starting point at TEMPS, at the corner signoff gives."""
    simulator = blocks.Simulator.from_environment()
    body = [".control"]
    for temp in TEMPS:
        # The nodes are printed in groups, because ngspice prints a long list as a table.
        body += blocks.temperature_step(temp) + ["op", f'echo "sp_point {temp:g}"']
        body += [f"print v({node})" for node in NODES]
    body.append(".endc")
    output = simulator.run("startpoint", "OTA operating points for the starting point", "\n".join(body),
                           includes=[blocks.CIRCUITS / "otas.cir"])
    rows = parse_points(output, simulator.vdd)
    found = {(temp, node) for _, temp, node, _ in rows}
    missing = [(temp, node) for temp in TEMPS for node in NODES if (temp, node) not in found]
    if missing:
        raise StartError(f"startpoint gave no {missing[0][1]} at {missing[0][0]:g} C")
    with open(simulator.folder / "startpoint.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        writer.writerows(rows)
    return {"points": len(rows)}


def read_points(paths):
    points = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise StartError(f"{path} does not exist")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or list(reader.fieldnames) != list(FIELDS):
                raise StartError(f"{path}: expected the columns {', '.join(FIELDS)}")
            for number, row in enumerate(reader, 2):
                try:
                    point = (float(row["vdd"]), float(row["temp_c"]), float(row["v"]))
                except (TypeError, ValueError):
                    raise StartError(f"{path}:{number}: cannot read {row}") from None
                points.setdefault(row["node"], []).append(point)
    if not points:
        raise StartError("no operating points")
    return points


def main(argv):
    try:
        if argv[1:] == ["sweep"]:
            for name, figure in sweep().items():
                print(f"{name} = {figure}")
            return 0
        if len(argv) >= 3 and argv[1] == "write":
            names = ", ".join(Path(path).parent.name for path in argv[2:])
            OUTPUT.write_text(start_text(read_points(argv[2:]), f"operating points without mismatch at {names}"))
            print(f"wrote {OUTPUT}")
            return 0
    except (StartError, blocks.BlockError) as error:
        print(f"startpoint: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m tsense.startpoint sweep | write CSV...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
