"""Datasheet curves from the model runs that `make datasheet-runs` and `make ksweep` leave in build/."""

import csv
import sys
from pathlib import Path

import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tsense import calibration  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMIT_C = 3.0


class PlotError(RuntimeError):
    pass


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != list(columns):
            raise PlotError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
        try:
            rows = [tuple(float(record[name]) for name in columns) for record in reader]
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}: garbled row: {error}") from None
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def sample_folders(runs, corner):
    folders = sorted((Path(runs) / corner).glob("sample_*"), key=lambda path: int(path.name.split("_")[1]))
    if not folders:
        raise PlotError(f"no samples under {Path(runs) / corner}")
    return folders


def figure():
    fig, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


# READING ERROR AFTER THE TRIM
def accuracy(runs, output):
    fig, axes = figure()
    for corner in CORNERS:
        for index, folder in enumerate(sample_folders(runs, corner)):
            rows = read_table(folder / "accuracy.csv", ("temp_c", "error_c", "quiet_error_c"))
            axes.plot([row[0] for row in rows], [row[1] for row in rows], color=COLOURS[corner],
                      linewidth=0.7, alpha=0.6, label=corner if index == 0 else None)
    for bound in (-LIMIT_C, LIMIT_C):
        axes.axhline(bound, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Die temperature (C)")
    axes.set_ylabel("Reading error after trim (C)")
    axes.set_ylim(-3.5, 3.5)
    axes.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    fig.savefig(output)


# READING AGAINST THE BIAS CODE
def trim_transfer(runs, output):
    fig, axes = figure()
    for corner in CORNERS:
        for index, folder in enumerate(sample_folders(runs, corner)):
            rows = read_table(folder / "trim_transfer.csv", ("code", "reading_c"))
            axes.plot([row[0] for row in rows], [row[1] for row in rows], color=COLOURS[corner],
                      linewidth=0.7, alpha=0.6, label=corner if index == 0 else None)
    axes.axhline(30.0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("TRIM[4:0]")
    axes.set_ylabel("Reading at 30 C, N = 512 (C)")
    axes.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(output)


# TEST-MODE OFFSET AGAINST K
def k_sweep(path, output):
    rows = read_table(path, ("n", "k", "model_lsb", "predicted_lsb"))
    fig, axes = figure()
    for n, marker, colour in ((128, "o", "tab:blue"), (512, "s", "tab:orange")):
        points = [row for row in rows if int(row[0]) == n]
        if not points:
            raise PlotError(f"{path} has no rows for N = {n}")
        # In degrees, so that both lengths share one scale
        scale = calibration.A / (n * (n + 1) / 2)
        share = [row[1] / n for row in points]
        axes.plot(share, [scale * row[3] for row in points], color=colour, linewidth=0.8,
                  label=f"condition, N = {n}")
        axes.plot(share, [scale * row[2] for row in points], marker, color=colour, markersize=3.5,
                  fillstyle="none", label=f"model, N = {n}")
    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_xlabel("K / N")
    axes.set_ylabel("Test-mode D - W/2 (C of reading)")
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(output)


def main(argv):
    plots = {"accuracy": accuracy, "trim": trim_transfer, "ksweep": k_sweep}
    if len(argv) != 4 or argv[1] not in plots:
        print("usage: python3 doc/plots.py accuracy|trim RUNS OUTPUT | ksweep CSV OUTPUT", file=sys.stderr)
        return 2
    try:
        plots[argv[1]](argv[2], argv[3])
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
