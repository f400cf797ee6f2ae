"""The real-number model (model/tsense_model.sv) in Icarus, as a device for the trim procedure."""

import hashlib
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from tsense import blocks

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/tsense_ctrl.sv", "model/tsense_model.sv", "model/model_tb.sv")
LENGTHS = (128, 512)
IDEAL_TRANSFER = {"eta_delta": 1.0, "eta_vbe": 1.0}  # where no run of the analog core gives them
NOISE_TERMS = ("noise_sample_v", "noise_hold_v", "noise_integ2_v")
QUIET = dict.fromkeys(NOISE_TERMS, 0.0)


class ModelError(RuntimeError):
    pass


def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog or vvp is not installed")
    image = Path(folder) / "tsense_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


@dataclass
class Parameters:
    """Block-run results of one corner and sample."""

    frontend: dict    # (temperature, code) -> (VBE1, VBE2)
    otas: dict        # temperature -> vos1, vos2, gain1, gain2
    comparator: dict  # temperature -> vcmp
    capacitors: dict  # name -> F
    transfer: dict = field(default_factory=lambda: dict(IDEAL_TRANSFER))  # eta_delta, eta_vbe

    def at(self, temp, code):
        key = (float(temp), int(code))
        if key not in self.frontend:
            raise ModelError(f"no front-end run at {temp:g} C, code {code}")
        vbe1, vbe2 = self.frontend[key]
        values = {"vbe1": vbe1, "vbe2": vbe2}
        for name in ("vos1", "vos2", "gain1", "gain2"):
            values[name] = blocks.quadratic([(t, row[name]) for t, row in self.otas.items()], temp)
        values["vcmp"] = blocks.quadratic(list(self.comparator.items()), temp)
        values.update(self.capacitors)
        values.update(self.transfer)
        return values


@dataclass
class Conversion:
    code: int
    kerr: int
    u1: float
    u2: float
    decisions: str


_LINE = re.compile(r"^(conversion|code|kerr|u1_final_v|u2_final_v|decisions) = (\S+)$")
_FIELDS = ("code", "kerr", "u1_final_v", "u2_final_v", "decisions")


def parse_outputs(text, n, count):
    """The count conversions of one run, each a block that starts at its 'conversion' line."""
    blocks = []
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "conversion":
            if value != str(len(blocks) + 1):
                raise ModelError(f"the model printed conversion {value} after {len(blocks)}")
            blocks.append([])
        elif not blocks:
            raise ModelError(f"the model printed {name} before its first conversion")
        blocks[-1].append(line.strip())
    if len(blocks) != count:
        raise ModelError(f"the model printed {len(blocks)} conversions, expected {count}")
    return [parse_output("\n".join(lines), n) for lines in blocks]


def parse_output(text, n):
    fields = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if match and match.group(1) != "conversion":
            if match.group(1) in fields:
                raise ModelError(f"the model printed {match.group(1)} twice for one conversion")
            fields[match.group(1)] = match.group(2)
    missing = [name for name in _FIELDS if name not in fields]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    try:
        conversion = Conversion(int(fields["code"]), int(fields["kerr"]), float(fields["u1_final_v"]),
                                float(fields["u2_final_v"]), fields["decisions"])
    except ValueError as error:
        raise ModelError(f"garbled model output: {error}") from error
    if len(conversion.decisions) != n or set(conversion.decisions) - {"0", "1"}:
        raise ModelError(f"the model gave {len(conversion.decisions)} decisions for N = {n}")
    return conversion


def run_seed(base, index):
    """Seed of the index-th model run from a base seed. Icarus's generator gives nearly the
    same first draws for neighbouring seeds, so the pair is hashed."""
    digest = hashlib.sha256(f"{int(base)}:{int(index)}".encode()).digest()
    return int.from_bytes(digest[:4], "big") & 0x7FFFFFFF


def bench_seed(bench, corner, sample):
    """Base seed of one bench run, fixed by the bench, the corner and the sample."""
    return run_seed(int.from_bytes(hashlib.sha256(f"{bench}/{corner}".encode()).digest()[:4], "big"), sample)


class ModelDevice:
    """Icarus runs of the model, with the block parameters at the conversion's temperature.

    noise holds the three input-referred noise terms in volts (QUIET without it). Every run
    takes its own seed from seed and the number of runs before it, so a bench repeats and no
    two runs share draws.
    """

    def __init__(self, parameters, image, noise=None, seed=0):
        self.parameters = parameters
        self.image = Path(image)
        self.noise = dict(QUIET)
        if noise is not None:
            unknown = sorted(set(noise) - set(NOISE_TERMS))
            missing = [name for name in NOISE_TERMS if name not in noise]
            if unknown or missing:
                raise ModelError(f"noise terms: unknown {unknown}, missing {missing}")
            for name in NOISE_TERMS:
                value = float(noise[name])
                if not value >= 0.0:
                    raise ModelError(f"noise term {name} = {noise[name]!r} must be a number of at least 0")
                self.noise[name] = value
        self.seed = int(seed)
        self.runs = 0
        self.conversions = 0

    def run_many(self, n, k, code, test, temp, count, overrides=None):
        if n not in LENGTHS:
            raise ModelError(f"N must be 128 or 512, got {n}")
        if count < 1:
            raise ModelError(f"a run needs at least one conversion, got {count}")
        values = self.parameters.at(temp, code)
        values.update(self.noise)
        values.update(overrides or {})
        arguments = [f"+{name}={value:.12e}" for name, value in sorted(values.items())]
        arguments += [f"+n={n}", f"+k={k}", f"+test={1 if test else 0}", f"+repeat={count}",
                      f"+noise_seed={run_seed(self.seed, self.runs)}"]
        result = subprocess.run(["vvp", "-n", str(self.image)] + arguments, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"vvp failed:\n{result.stdout}{result.stderr}")
        self.runs += 1
        conversions = parse_outputs(result.stdout, n, count)
        self.conversions += count
        return conversions

    def run(self, n, k, code, test, temp, overrides=None):
        return self.run_many(n, k, code, test, temp, 1, overrides)[0]

    def convert(self, n, k, code, test, temp):
        return self.run(n, k, code, test, temp).code

    def convert_many(self, n, k, code, test, temp, count):
        return [conversion.code for conversion in self.run_many(n, k, code, test, temp, count)]
