"""Whole-circuit conversion benches, one ngspice run a conversion, run side by side."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tsense import blocks, measure, model, model_bench, postproc

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
N = postproc.N
K_NOMINAL = 38
CODE_NOMINAL = 16
SUPPLY_VOLTS = {"low": 1.62, "nominal": 1.80, "high": 1.98}


class ConversionError(RuntimeError):
    pass


BENCH_ERRORS = (ConversionError, blocks.BlockError, model.ModelError, model_bench.BenchError, ValueError, OSError)


# ENVIRONMENT
@dataclass(frozen=True)
class Environment:
    """What signoff gives a command bench: its folder, header, netlist, supplies and temperature."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vddd: float
    temp: float
    command: tuple = ("ngspice",)

    @classmethod
    def from_os(cls):
        values = {}
        for key, name in (("folder", "SIGNOFF_DIR"), ("header", "SIGNOFF_HEADER"),
                          ("netlist", "SIGNOFF_NETLIST"), ("vdd", "SIGNOFF_VDD"),
                          ("vddd", "SIGNOFF_VDDD"), ("temp", "SIGNOFF_TEMP")):
            value = os.environ.get(name)
            if not value:
                raise ConversionError(f"{name} is not set; run this through signoff")
            values[key] = value
        try:
            vdd, vddd, temp = (float(values[key]) for key in ("vdd", "vddd", "temp"))
        except ValueError:
            raise ConversionError(f"SIGNOFF_VDD, _VDDD or _TEMP is not a number: {values}") from None
        return cls(Path(values["folder"]), Path(values["header"]), Path(values["netlist"]), vdd, vddd, temp)

    def simulator(self):
        return blocks.Simulator(self.folder, self.header, self.netlist, self.vdd, self.command)


# DECKS
@dataclass(frozen=True)
class Run:
    """One conversion: its name (and folder), its deck template, and the .param values it sets."""

    name: str
    template: Path
    settings: tuple = ()  # (name, value) pairs


def _value(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def deck(template, settings=(), root=ROOT):
    """Title and body of one conversion deck from its template.

    Each setting replaces the value of the template's one '.param NAME = ...' line, and $ROOT
    becomes the project's root; the template's .end and anything after it are left to the
    Simulator, which writes the header and netlist includes after the title.
    """
    path = Path(template)
    lines = path.read_text().splitlines()
    if not lines:
        raise ConversionError(f"{path} is empty")
    title, body = lines[0], lines[1:]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if ends:
        body = body[:ends[0]]
    for name, value in settings:
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        found = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(found) != 1:
            raise ConversionError(f"{path.name}: expected one '.param {name} = ...' line, found {len(found)}")
        body[found[0]] = f".param {name} = {_value(value)}"
    text = "\n".join(body).replace("$ROOT", str(Path(root).resolve()))
    return title, text


# RUNS
@dataclass
class Result:
    """One finished conversion: its folder, its log's figures, its code and corrected code."""

    folder: Path
    figures: dict
    code: int
    corrected: float


def convert_one(simulator, run, vddd, root=ROOT):
    """One conversion in its own folder under the simulator's; fails on an ngspice error or a
    missing or garbled figure."""
    own = simulator.subfolder(run.name)
    blocks.link_controller(own.folder, root)
    title, body = deck(run.template, run.settings, root)
    output = own.run(run.name, title, body)
    figures = measure.parse_figures(output)
    code, corrected = postproc.conversion(figures, vddd)
    return Result(own.folder, figures, code, corrected)


def side_by_side(tasks, at_once=None):
    """Runs the callables of tasks (name: callable) in threads, at_once of them at a time (all
    by default, 1 for one after the other in their order), and waits for all.

    Returns name: result. Every task runs; if any raised, the whole fails with every failure named.
    """
    with ThreadPoolExecutor(max_workers=max(1, at_once or len(tasks))) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except BENCH_ERRORS as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise ConversionError("; ".join(failures))
    return results


def run_conversions(environment, runs, beside=None, one_at_a_time=False):
    """The runs' conversions side by side, with any other tasks (name: callable) beside them, or
    one after the other."""
    simulator = environment.simulator()
    tasks = {run.name: (lambda run=run: convert_one(simulator, run, environment.vddd)) for run in runs}
    for name, task in (beside or {}).items():
        if name in tasks:
            raise ConversionError(f"task {name} is also a conversion")
        tasks[name] = task
    return side_by_side(tasks, at_once=1 if one_at_a_time else None)


def codes(results, names):
    return {name: (results[name].code, results[name].corrected) for name in names}


def bias_start(results, names):
    return postproc.bias_start({name: results[name].figures for name in names})


# BENCHES
def convert(environment):
    """One conversion at K = 38 and code 16, and the model beside it with no charge-transfer refit."""
    model_simulator = environment.simulator()

    def model_conversion():
        device = model_bench.device(model_simulator, [(environment.temp, CODE_NOMINAL)])
        return device.run(N, K_NOMINAL, CODE_NOMINAL, False, environment.temp)

    runs = [Run("convert", BENCHES / "convert.sp")]
    results = run_conversions(environment, runs, beside={"model": model_conversion})
    conversion = results["convert"]
    waves = postproc.read_waves(conversion.folder / "convert_waves.txt")
    figures = postproc.convert(conversion.figures, waves, environment.vddd, environment.temp)
    modelled = results["model"]
    figures.update(postproc.model_agreement(figures["code"], figures["u1_final_v"], figures["u2_final_v"],
                                            modelled.code, modelled.u1, modelled.u2))
    figures["model_bias_restarts"] = model_simulator.restarts
    figures.update(bias_start(results, ["convert"]))
    return figures


def supply(environment):
    """Conversions with VDDA held at 1.62, 1.80 and 1.98 V.

    They run one after the other: the sign-off starts this bench's three corners together with
    the five conversions of convert, one core each, and three conversions side by side in each
    corner left 14 ngspice runs on 8 cores and cost each conversion a quarter more CPU time.
    """
    runs = [Run(name, BENCHES / "supply.sp", (("vdda", volts),)) for name, volts in SUPPLY_VOLTS.items()]
    results = run_conversions(environment, runs, one_at_a_time=True)
    figures = postproc.supply(codes(results, SUPPLY_VOLTS))
    figures.update(bias_start(results, SUPPLY_VOLTS))
    return figures


def aggressor(environment):
    """A quiet conversion and one under the square wave on VDDA."""
    runs = [Run("quiet", BENCHES / "aggressor.sp", (("aggressor", 0),)),
            Run("noisy", BENCHES / "aggressor.sp", (("aggressor", 1),))]
    results = run_conversions(environment, runs)
    figures = postproc.aggressor(codes(results, postproc.AGGRESSOR_RUNS), results["noisy"].figures)
    figures.update(bias_start(results, postproc.AGGRESSOR_RUNS))
    return figures


def chop(environment):
    """Test mode with the known offset at K = 20 and K = 60."""
    runs = [Run(f"k{k}", BENCHES / "chop.sp", (("kcode", k),)) for k in postproc.CHOP_POSITIONS]
    results = run_conversions(environment, runs)
    first = results[f"k{postproc.CHOP_POSITIONS[0]}"]
    waves = postproc.read_waves(first.folder / "chop_waves.txt")
    figures = postproc.chop(codes(results, [run.name for run in runs]), first.figures, waves, environment.vddd)
    figures.update(bias_start(results, [run.name for run in runs]))
    return figures


# VBE UNIT MISMATCH
# Outside CI (sweeps/unit_mismatch.toml, make unit-mismatch): the chop bench's test-mode pair on
# a copy of integ1 whose N-half VBE unit has 0.5 % more area. The copy lives in the bench's own
# folder and the product netlist is never changed.
UNIT_SCALE = 1.005
UNIT_LINE = re.compile(r"^(xcnv TOPN BNV sky130_fd_pr__cap_mim_m3_1 w=)([0-9.]+)( l=[0-9.]+)[ \t]*$", re.MULTILINE)


def replace_once(text, old, new, name):
    if text.count(old) != 1:
        raise ConversionError(f"{name}: expected one {old!r}, found {text.count(old)}")
    return text.replace(old, new)


def unit_mismatch_copy(folder, root=ROOT, scale=UNIT_SCALE):
    """Writes integ1 with the N-half VBE unit's width times scale, and the conversion and chop
    decks that include it, into folder; returns the chop deck's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(root)
    integ1 = (root / "spice" / "integ1.spice").read_text()
    found = UNIT_LINE.findall(integ1)
    if len(found) != 1:
        raise ConversionError(f"integ1.spice: expected one N-half VBE unit line, found {len(found)}")
    integ1 = UNIT_LINE.sub(lambda match: f"{match.group(1)}{float(match.group(2)) * scale:.6g}{match.group(3)}",
                           integ1)
    (folder / "integ1.spice").write_text(integ1)
    conversion = replace_once((root / "benches" / "conversion.spice").read_text(), ".include spice/integ1.spice\n",
                              f".include {folder / 'integ1.spice'}\n", "conversion.spice")
    (folder / "conversion.spice").write_text(conversion)
    chop_deck = replace_once((root / "benches" / "chop.sp").read_text(), ".include benches/conversion.spice\n",
                             f".include {folder / 'conversion.spice'}\n", "chop.sp")
    path = folder / "chop.sp"
    path.write_text(chop_deck)
    return path


def chop_unit(environment):
    """The chop bench's test-mode pair with the N-half VBE unit 0.5 % larger."""
    template = unit_mismatch_copy(environment.folder / "unit_copy")
    runs = [Run(f"k{k}", template, (("kcode", k),)) for k in postproc.CHOP_POSITIONS]
    results = run_conversions(environment, runs)
    half = N * (N + 1) / 2 / 2
    figures = {"unit_scale": UNIT_SCALE}
    for k in postproc.CHOP_POSITIONS:
        figures[f"k{k}_offset_lsb"] = results[f"k{k}"].code - half
    return figures


BENCH_FUNCTIONS = {"convert": convert, "supply": supply, "aggressor": aggressor, "chop": chop,
                   "chop_unit": chop_unit}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCH_FUNCTIONS:
        print(f"usage: python3 -m tsense.conversions {{{'|'.join(BENCH_FUNCTIONS)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCH_FUNCTIONS[argv[1]](Environment.from_os())
    except BENCH_ERRORS as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
