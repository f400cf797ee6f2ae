"""The real-number model (model/tsense_model.sv) in Icarus, as a device for the trim procedure."""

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


_LINE = re.compile(r"^(code|kerr|u1_final_v|u2_final_v|decisions) = (\S+)$")


def parse_output(text, n):
    fields = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if match:
            fields[match.group(1)] = match.group(2)
    missing = [name for name in ("code", "kerr", "u1_final_v", "u2_final_v", "decisions") if name not in fields]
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


class ModelDevice:
    """One Icarus run a conversion, with the block parameters at the conversion's temperature."""

    def __init__(self, parameters, image):
        self.parameters = parameters
        self.image = Path(image)
        self.conversions = 0

    def run(self, n, k, code, test, temp, overrides=None):
        if n not in LENGTHS:
            raise ModelError(f"N must be 128 or 512, got {n}")
        values = self.parameters.at(temp, code)
        values.update(overrides or {})
        arguments = [f"+{name}={value:.12e}" for name, value in sorted(values.items())]
        arguments += [f"+n={n}", f"+k={k}", f"+test={1 if test else 0}"]
        result = subprocess.run(["vvp", "-n", str(self.image)] + arguments, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"vvp failed:\n{result.stdout}{result.stderr}")
        self.conversions += 1
        return parse_output(result.stdout, n)

    def convert(self, n, k, code, test, temp):
        return self.run(n, k, code, test, temp).code
