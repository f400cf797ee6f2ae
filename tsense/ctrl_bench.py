import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

from tsense import loop, model, reference
from tsense.reference import Inputs

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/tsense_ctrl.sv", "benches/ctrl_tb.sv")
CLEAR_CLOCKS = 2


class BenchError(Exception):
    pass


# STIMULUS
class Stimulus:
    """Clock-by-clock inputs, with random decisions wherever the controller must ignore them."""

    def __init__(self, seed=1):
        self.cycles = []
        self.random = random.Random(seed)

    def idle(self, count, **fields):
        for _ in range(count):
            self.cycles.append(Inputs(y=self.random.randint(0, 1), **fields))

    def convert(self, nsel, k, decisions, test=0, start_high=3, during=None, lead=1, tail=2, tail_start=0):
        """Start one conversion and feed one decision a sample.

        during maps a clock after the start edge to a dict of input changes
        applied from then on (START pulses, NSEL, K or TEST moves, a reset).
        START must be low on the clock before the start edge, so lead = 0
        only follows a tail that left it low.
        """
        n = 512 if nsel else 128
        if len(decisions) != n:
            raise ValueError(f"{len(decisions)} decisions for N = {n}")
        self.idle(lead, nsel=nsel, k=k, test=test)

        fields = {"nsel": nsel, "k": k, "test": test, "start": 1}
        changes = dict(during or {})
        for offset in range(CLEAR_CLOCKS + n + 1):
            if offset == start_high:
                fields["start"] = 0
            fields.update(changes.get(offset, {}))
            sample_ended = offset - CLEAR_CLOCKS
            if 1 <= sample_ended <= n:
                y = decisions[sample_ended - 1]
            else:
                y = self.random.randint(0, 1)
            self.cycles.append(Inputs(y=y, **fields))
        self.idle(tail, nsel=nsel, k=k, test=test, start=tail_start)


# A small OTA1 offset is kept in the loop so that the decisions depend on K.
def decisions_for(nsel, k, mu=0.45, test=False, vos1=0.4e-3):
    n = 512 if nsel else 128
    k_used = min(max(k, 1), n - 1)
    if test:
        result = loop.run(0.7, 0.003, n=n, k=k_used, test=True, vos1=vos1)
    else:
        result = loop.run_mu(mu, n=n, k=k_used, vos1=vos1)
    return result


# CASES
def case_k_values(nsel, k_values):
    stimulus = Stimulus()
    expected = []
    for k in k_values:
        result = decisions_for(nsel, k)
        stimulus.convert(nsel, k, result.y)
        expected.append(result.d)

    def check(codes):
        if codes != expected:
            return [f"codes {codes}, loop double sums {expected}"]
        return []
    return stimulus, [("codes equal the loop's double sum of selections", check)]


def case_clamp():
    stimulus = Stimulus()
    plan = [(0, 0, 1), (0, 127, 0), (0, 128, 1), (0, 511, 1), (1, 0, 1), (1, 511, 0), (1, 512 - 2, 0)]
    for nsel, k, _ in plan:
        stimulus.convert(nsel, k, decisions_for(nsel, k).y)
    return stimulus, []


def case_nsel_changes():
    stimulus = Stimulus()
    stimulus.convert(0, 38, decisions_for(0, 38).y, during={10: {"nsel": 1, "k": 5}, 50: {"test": 1}})
    stimulus.convert(1, 150, decisions_for(1, 150).y, during={20: {"nsel": 0, "k": 400}})
    stimulus.convert(0, 37, decisions_for(0, 37, test=True).y, test=1, during={30: {"test": 0}})
    stimulus.convert(1, 151, decisions_for(1, 151).y)
    return stimulus, []


def case_start_while_busy():
    stimulus = Stimulus()
    expected = []

    # pulses inside the conversion and one that rises on the done edge
    pulses = {8: {"start": 1}, 9: {"start": 0}, 40: {"start": 1}, 41: {"start": 0},
              CLEAR_CLOCKS + 128: {"start": 1}}
    result = decisions_for(0, 38)
    stimulus.convert(0, 38, result.y, during=pulses, tail_start=1)
    expected.append(result.d)

    # start held high across the end
    result = decisions_for(0, 20)
    stimulus.convert(0, 20, result.y, during={100: {"start": 1}}, tail=4, tail_start=1)
    expected.append(result.d)

    # restart on the clock after done
    for k in (64, 65):
        result = decisions_for(0, k)
        stimulus.convert(0, k, result.y, start_high=1, lead=0 if k == 65 else 1, tail=0)
        expected.append(result.d)

    def check(codes):
        if codes != expected:
            return [f"codes {codes}, expected {expected}"]
        return []
    return stimulus, [("only idle start edges count", check)]


def case_reset():
    stimulus = Stimulus()
    during = {60: {"rst_n": 0}, 63: {"rst_n": 1}}
    stimulus.convert(0, 38, decisions_for(0, 38).y, during=during)
    stimulus.idle(2)
    after = decisions_for(0, 38)
    stimulus.convert(0, 38, after.y)

    def check(codes):
        if codes != [after.d]:
            return [f"codes after the reset {codes}, expected [{after.d}]"]
        return []
    return stimulus, [("one clean conversion after the reset", check)]


def case_test_mode(nsel):
    stimulus = Stimulus()
    result = decisions_for(nsel, 38 if not nsel else 150, test=True, vos1=0.0)
    stimulus.convert(nsel, 38 if not nsel else 150, result.y, test=1)
    half = result.w / 2

    def check(codes):
        if len(codes) != 1 or abs(codes[0] - half) > 1:
            return [f"test-mode codes {codes}, expected {half} within 1 LSB"]
        return []
    return stimulus, [("test mode with zero offsets gives W/2", check)]


def case_same_mu(mu):
    stimulus = Stimulus()
    short = loop.run_mu(mu, n=128, k=38)
    long = loop.run_mu(mu, n=512, k=150)
    stimulus.convert(0, 38, short.y)
    stimulus.convert(1, 150, long.y)

    def check(codes):
        if len(codes) != 2:
            return [f"{len(codes)} codes, expected 2"]
        difference = abs(codes[0] / short.w - codes[1] / long.w)
        if difference > 1.0 / short.w:
            return [f"mu {mu}: D/W {codes[0] / short.w:.6f} at N 128 and "
                    f"{codes[1] / long.w:.6f} at N 512 differ by {difference * short.w:.2f} LSB"]
        return []
    return stimulus, [("N 128 and N 512 give the same mu", check)]


# CASES AROUND THE MODEL
# Stimulus values for the real-number model, near the front end at 30 C with a 0.4 mV OTA1
# offset, so that the decisions depend on K. They are inputs of this logic check, not block runs.
MODEL_STIMULUS = {
    "vbe1": 0.6927, "vbe2": 0.7357, "vos1": 0.4e-3, "vos2": -0.3e-3, "vcmp": 2e-3,
    "c_delta_p": 2.803e-12, "c_delta_n": 2.803e-12, "c_vbe_p": 0.2002e-12, "c_vbe_n": 0.2002e-12,
    "c_top_p": 0.159e-12, "c_top_n": 0.159e-12, "c_int1": 3.204e-12, "gain1": 9500.0,
    "c_s2": 0.2487e-12, "c_top2": 0.022e-12, "c_int2": 0.497e-12, "gain2": 14000.0,
    "eta_delta": 1.0, "eta_vbe": 1.0,
}


class FixedParameters:
    def at(self, temp, code):
        return dict(MODEL_STIMULUS)


def case_model(image, nsel, k_values, test=0):
    """Conversions of the model; the controller alone must return the model's codes."""
    device = model.ModelDevice(FixedParameters(), image)
    n = 512 if nsel else 128
    stimulus = Stimulus()
    expected = []
    for k in k_values:
        run = device.run(n, k, 16, bool(test), 30.0)
        # The model's record holds, in sample n, the decision taken at the end of sample n - 1.
        decisions = [int(bit) for bit in run.decisions[1:]] + [0]
        stimulus.convert(nsel, k, decisions, test=test)
        expected.append(run.code)

    def check(codes):
        if codes != expected:
            return [f"controller codes {codes}, model codes {expected}"]
        return []
    return stimulus, [("codes equal the model's", check)]


def cases(image):
    return [
        ("model_n128", *case_model(image, 0, [20, 38, 64])),
        ("model_n128_test", *case_model(image, 0, [30, 38, 46], test=1)),
        ("model_n512", *case_model(image, 1, [100, 150])),
        ("model_n512_test", *case_model(image, 1, [150], test=1)),
        ("k_n128", *case_k_values(0, [1, 20, 38, 64, 127])),
        ("k_n512", *case_k_values(1, [150, 1, 300, 511])),
        ("clamp_kerr", *case_clamp()),
        ("nsel_changes", *case_nsel_changes()),
        ("start_while_busy", *case_start_while_busy()),
        ("reset_mid_conversion", *case_reset()),
        ("test_mode_n128", *case_test_mode(0)),
        ("test_mode_n512", *case_test_mode(1)),
        ("same_mu_0.45", *case_same_mu(0.45)),
        ("same_mu_0.5123", *case_same_mu(0.5123)),
    ]


# ICARUS
def compile_bench(work):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not installed")
    image = work / "ctrl_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def write_stimulus(path, cycles):
    with open(path, "w") as handle:
        for item in cycles:
            handle.write(f"{item.rst_n} {item.start} {item.nsel} {item.k} {item.test} {item.y}\n")


def run_bench(image, stimulus_path, log_path):
    if log_path.exists():
        log_path.unlink()
    result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus_path}", f"+log={log_path}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    if not log_path.exists():
        raise BenchError(f"vvp wrote no log {log_path}")


def parse_value(text, width):
    """Return an int, or None when a bit is X or Z."""
    if len(text) != width or any(bit not in "01xzXZ" for bit in text):
        raise BenchError(f"bad field {text!r}, expected {width} bits")
    if any(bit in "xzXZ" for bit in text):
        return None
    return int(text, 2)


def parse_log(path, cycle_count):
    records = []
    finished = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields and fields[0] == "end":
                if len(fields) != 2 or int(fields[1]) != cycle_count:
                    raise BenchError(f"{path}:{number}: bench ended after {fields[1:]} clocks, expected {cycle_count}")
                finished = True
                continue
            widths = (18,) + (1,) * (len(reference.OUTPUTS) - 1)
            if len(fields) != 2 + len(widths) or fields[1] not in ("A", "B", "C") or not fields[0].isdigit():
                raise BenchError(f"{path}:{number}: cannot parse {line.rstrip()!r}")
            values = tuple(parse_value(text, width) for text, width in zip(fields[2:], widths))
            records.append((int(fields[0]), fields[1]) + values)
    if not finished:
        raise BenchError(f"{path}: no end line, the simulation stopped early")
    if len(records) != 3 * cycle_count:
        raise BenchError(f"{path}: {len(records)} records for {cycle_count} clocks")
    return records


# COMPARISON
def compare(name, simulated, expected):
    lines = []
    for got, want in zip(simulated, expected):
        if got != want:
            fields = ("cycle", "phase") + reference.OUTPUTS
            rtl = ", ".join(f"{field} {value}" for field, value in zip(fields, got))
            model = ", ".join(f"{field} {value}" for field, value in zip(fields, want))
            lines.append(f"{name}: first mismatch, RTL [{rtl}] against reference [{model}]")
            break
    return lines


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl")
    work.mkdir(parents=True, exist_ok=True)

    try:
        image = compile_bench(work)
        model_image = model.compile_model(work)
        failures = 0
        unknown = 0
        for name, stimulus, checks in cases(model_image):
            stimulus_path = work / f"{name}.stim"
            log_path = work / f"{name}.log"
            write_stimulus(stimulus_path, stimulus.cycles)
            run_bench(image, stimulus_path, log_path)
            simulated = parse_log(log_path, len(stimulus.cycles))
            expected = reference.simulate(stimulus.cycles)

            case_unknown = sum(1 for record in simulated if None in record)
            unknown += case_unknown
            problems = compare(name, simulated, expected)
            if case_unknown:
                problems.append(f"{name}: {case_unknown} records with an unknown output")
            codes = [record[2] for record in simulated if record[1] == "B" and record[3] == 1]
            for label, check in checks:
                for text in check(codes):
                    problems.append(f"{name}: {label} fails: {text}")

            failures += len(problems)
            for text in problems:
                print(f"FAIL {text}")
    except (BenchError, model.ModelError) as error:
        print(f"ctrl bench could not run: {error}", file=sys.stderr)
        return 2

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
