import math
import re
import sys
from numbers import Integral
from pathlib import Path

LENGTHS = (128, 512)
CODE_BITS = 18
LOW_FRACTION = 0.3  # of vddd, highest voltage read as 0
HIGH_FRACTION = 0.7  # of vddd, lowest voltage read as 1

_NAME = r"[A-Za-z_][\w.()\[\]#]*"
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE_START = re.compile(rf"^\s*({_NAME})\s*=(.*)$")
_FIGURE_VALUE = re.compile(rf"^\s*({_NUMBER})((?:\s+(?:at|from|to)\s*=\s*{_NUMBER})*)\s*$")


# CODES AND READINGS
def full_scale(n):
    if isinstance(n, bool) or not isinstance(n, Integral) or n not in LENGTHS:
        raise ValueError(f"N must be 128 or 512, got {n!r}")
    return int(n) * (int(n) + 1) // 2


def check_code(code, n):
    w = full_scale(n)
    if isinstance(code, bool) or not isinstance(code, Integral):
        raise ValueError(f"code must be an integer, got {code!r}")
    if not 0 <= code <= w:
        raise ValueError(f"code {code} lies outside 0..{w} for N = {n}")
    return int(code)


def _calibration(a, b):
    if a is None or b is None:
        from tsense import calibration
        a = calibration.A if a is None else a
        b = calibration.B if b is None else b
    return float(a), float(b)


def _curve():
    from tsense import calibration
    return float(calibration.A2), float(calibration.A1), float(calibration.B0)


def reading_of_mu(mu, a=None, b=None, curvature=True):
    """T from the density: the calibration's second-order reading A2 mu^2 + A1 mu + B0, or the
    line A mu + B where a or b is given or curvature is off."""
    if curvature and a is None and b is None:
        a2, a1, b0 = _curve()
        return (a2 * mu + a1) * mu + b0
    a, b = _calibration(a, b)
    return a * mu + b


def reading_c(code, n, a=None, b=None, curvature=True):
    """Temperature in C for one code, from mu = D/W."""
    return reading_of_mu(check_code(code, n) / full_scale(n), a, b, curvature)


def slope_c(mu, curvature=True):
    """dT/dmu of the reading at mu."""
    if curvature:
        a2, a1, _ = _curve()
        return 2.0 * a2 * mu + a1
    return _calibration(None, None)[0]


def error_c(code, n, die_temp_c, a=None, b=None):
    return abs(reading_c(code, n, a, b) - float(die_temp_c))


def worst_error_c(codes, die_temps_c, n, a=None, b=None):
    codes = list(codes)
    die_temps_c = list(die_temps_c)
    if not codes:
        raise ValueError("no codes given")
    if len(codes) != len(die_temps_c):
        raise ValueError(f"{len(codes)} codes for {len(die_temps_c)} temperatures")
    return max(error_c(code, n, temp, a, b) for code, temp in zip(codes, die_temps_c))


def shift_c(codes, n, a=None, b=None):
    """Spread of the readings of one conversion set (largest minus smallest)."""
    codes = list(codes)
    if len(codes) < 2:
        raise ValueError(f"a shift needs at least two codes, got {len(codes)}")
    readings = [reading_c(code, n, a, b) for code in codes]
    return max(readings) - min(readings)


# NGSPICE LOGS
def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"log {path} does not exist")
    return path.read_text(errors="replace")


def parse_figures(text):
    """Every "name = number" line of a log, as a dict.

    A line that starts as a figure but does not carry one number (with an
    optional at=, from= or to= tail, as meas prints it) is an error, and so is
    a name printed twice.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        start = _FIGURE_START.match(line)
        if not start:
            continue
        name, rest = start.groups()
        value = _FIGURE_VALUE.match(rest)
        if not value:
            raise ValueError(f"line {number}: cannot read a number for {name!r} in {line.strip()!r}")
        parsed = float(value.group(1))
        if not math.isfinite(parsed):
            raise ValueError(f"line {number}: {name} is not finite")
        if name in figures:
            raise ValueError(f"line {number}: {name} is printed twice")
        figures[name] = parsed
    return figures


def figure(figures, name):
    if name not in figures:
        raise ValueError(f"no line {name} = <number> in the log")
    return figures[name]


def bit_value(voltage, vddd, name="bit"):
    if not vddd > 0:
        raise ValueError(f"vddd must be positive, got {vddd!r}")
    if voltage < -0.1 * vddd or voltage > 1.1 * vddd:
        raise ValueError(f"{name} at {voltage:.4g} V lies outside the supply range 0..{vddd} V")
    if voltage <= LOW_FRACTION * vddd:
        return 0
    if voltage >= HIGH_FRACTION * vddd:
        return 1
    raise ValueError(f"{name} at {voltage:.4g} V lies between the logic thresholds "
                     f"{LOW_FRACTION * vddd:.3g} and {HIGH_FRACTION * vddd:.3g} V")


def code_from_bits(figures, vddd, pattern="d{}", n=None):
    """Code from the 18 printed bit voltages, named by pattern with the bit index."""
    code = 0
    for index in range(CODE_BITS - 1, -1, -1):
        name = pattern.format(index)
        code = 2 * code + bit_value(figure(figures, name), vddd, name)
    if n is not None:
        check_code(code, n)
    return code


def print_figures(figures, stream=None):
    """Figures as signoff reads them, one 'name = value' a line, floats to six digits."""
    stream = stream or sys.stdout
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=stream)
