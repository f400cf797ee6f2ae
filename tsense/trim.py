import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Protocol

from tsense import blocks, measure

ROOT = Path(__file__).resolve().parent.parent
LENGTHS = (128, 512)
CODE_COUNT = 32
NOMINAL_CODE = 16
K_BITS = 9
TRIM_BITS = 5
TRIM_TEMP_C = 30.0

# Half-widths of the K windows. At either edge about 18 % of OTA1's offset is left unchopped
# (2 S(K)/W - 1 = +/-0.18), and a residue from the other sources of up to 0.18 R0 can still be
# nulled. At N = 128 a one-sigma OTA1 (0.45 mV, about 41 LSB of R0 on the ideal loop) then covers
# 7 LSB, above the 3 sigma of about 4 LSB from OTA2 and the test-mode capacitors. N = 512 keeps the
# same fraction, because R0 grows with W and the other terms grow no faster.
WINDOW = {128: 8, 512: 32}


FIRST_SAMPLE_US = 4.5  # sample 1 begins here after the START edge at 2.2 us
STIMULUS_TIES = ("rnsel", "rtr4", "rtr3", "rtr2", "rtr1", "rtr0")
# Ngspice warns "Dynamic gmin stepping failed" on a good run, so only a failed meas counts.
_ERROR_LINE = re.compile(r"\berror\b|^\s*meas\b.*\bfailed|\baborted\b|\binterrupted\b|"
                         r"timestep too small|singular matrix", re.IGNORECASE)


class TrimError(Exception):
    pass


class Device(Protocol):
    def convert(self, n: int, k: int, code: int, test: bool, temp: float) -> int:
        """One conversion, returning D."""


# AVERAGING
# Each point of a search is the mean of M conversions, with M set so that the noise of the mean
# is at most a third of one step of that search. A K step is taken for a one-sigma OTA1 offset
# (ota_offset, 0.45 mV): the residue moves by OFFSET_UNITS * vos1 * (N - K + 1/2) / VBE1 per step,
# 0.45 LSB at N = 128 and 1.8 LSB at N = 512. A code step is the smallest that the trim_step row
# allows. These follow the array and OTA1, and must be redone when either changes.
STEP_SHARE = 3.0
OTA1_SIGMA_V = 0.45e-3
OFFSET_UNITS = 15.5 / 2  # a half's alpha + 1 units and top plate, over the two units of a test step
TEST_VBE_V = 0.69  # VBE1 at 30 C
CODE_STEP_C = 0.07


# Two means of a K search closer than TIE_SIGMAS times the noise of their difference are taken
# as equal, so that a residue flat in K (no OTA1 offset to speak of) keeps the nominal K instead
# of following the noise to an edge of the window.
TIE_SIGMAS = 2.0


@dataclass(frozen=True)
class Averaging:
    k128: int  # conversions a point of the K search at N = 128
    k512: int
    code: int  # conversions a point of the code search at N = 512
    noise_128_lsb: float = 0.0  # rms of one conversion
    noise_512_lsb: float = 0.0

    def __post_init__(self):
        for name in ("k128", "k512", "code"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise TrimError(f"averaging {name} must be a whole number of at least 1, got {value!r}")
        for name in ("noise_128_lsb", "noise_512_lsb"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0.0):
                raise TrimError(f"averaging {name} must be a number of at least 0, got {value!r}")

    def tie_lsb(self, n):
        """Difference of two K means that the noise can make."""
        count, noise = (self.k128, self.noise_128_lsb) if n == 128 else (self.k512, self.noise_512_lsb)
        return TIE_SIGMAS * math.sqrt(2.0 / count) * noise


SINGLE = Averaging(1, 1, 1)


def k_step_lsb(n):
    return OFFSET_UNITS * OTA1_SIGMA_V * (n - nominal_k(n) + 0.5) / TEST_VBE_V


def code_step_lsb(n=512, a=None):
    slope = measure.slope_c(0.5) if a is None else float(a)
    return CODE_STEP_C / abs(slope) * measure.full_scale(n)


def conversions_for(noise_lsb, step_lsb, share=STEP_SHARE):
    """Smallest M whose mean has noise_lsb / sqrt(M) <= step_lsb / share."""
    if not (math.isfinite(noise_lsb) and noise_lsb >= 0.0):
        raise TrimError(f"conversion noise must be a number of at least 0, got {noise_lsb!r}")
    if not (math.isfinite(step_lsb) and step_lsb > 0.0):
        raise TrimError(f"a search step must be positive, got {step_lsb!r}")
    ratio = share * noise_lsb / step_lsb
    return max(1, math.ceil(ratio * ratio - 1e-9))


def averaging_for(noise_128_lsb, noise_512_lsb):
    """M of each search from the rms of one conversion at N = 128 and 512."""
    return Averaging(k128=conversions_for(noise_128_lsb, k_step_lsb(128)),
                     k512=conversions_for(noise_512_lsb, k_step_lsb(512)),
                     code=conversions_for(noise_512_lsb, code_step_lsb(512)),
                     noise_128_lsb=float(noise_128_lsb), noise_512_lsb=float(noise_512_lsb))


@dataclass(frozen=True)
class KResult:
    n: int
    k: int
    residue_lsb: float  # mean D - W/2 in test mode at k
    bracketed: bool  # a sign change of the residue lies inside the window
    window: tuple
    conversions: int
    points: int = 0  # K values measured


@dataclass(frozen=True)
class TrimResult:
    k128: KResult
    k512: KResult
    code: int
    reading_c: float  # mean N = 512 reading at the trim temperature
    conversions: int
    averaging: Averaging = SINGLE


# CHOP POSITION
def weight_before(n, k):
    """Second-order weight of the samples taken before the chop, S(K)."""
    return k * n - k * (k - 1) // 2


def nominal_k(n):
    """Nearest whole K to the root of S(K) = W/2."""
    measure.full_scale(n)
    half = n + 0.5
    return round(half - math.sqrt(half * half - n * (n + 1) / 2))


def k_window(n, half_width=None):
    if half_width is None:
        half_width = WINDOW[n]
    centre = nominal_k(n)
    low, high = centre - half_width, centre + half_width
    if half_width < 1 or low < 1 or high > n - 1:
        raise TrimError(f"K window {low}..{high} does not fit inside 1..{n - 1} for N = {n}")
    return low, high


# COUNTED CONVERSIONS
class CountingDevice:
    """Counts the conversions of a device and checks each code. Nothing is kept: a device with
    noise gives a new code each time, so every point asked for is converted again."""

    def __init__(self, device):
        self.device = device
        self.conversions = 0

    def convert_many(self, n, k, code, test, temp, count):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise TrimError(f"a point needs at least one conversion, got {count!r}")
        key = (n, k, code, bool(test), float(temp))
        many = getattr(self.device, "convert_many", None)
        if many is not None:
            codes = list(many(*key, count))
        else:
            codes = [self.device.convert(*key) for _ in range(count)]
        if len(codes) != count:
            raise TrimError(f"device returned {len(codes)} codes for {count} conversions {_describe(*key)}")
        self.conversions += count
        try:
            return [measure.check_code(d, n) for d in codes]
        except ValueError as error:
            raise TrimError(f"device returned an unusable code for {_describe(*key)}: {error}") from None

    def convert(self, n, k, code, test, temp):
        return self.convert_many(n, k, code, test, temp, 1)[0]

    def mean(self, n, k, code, test, temp, count):
        codes = self.convert_many(n, k, code, test, temp, count)
        return sum(codes) / len(codes)


def _counted(device):
    return device if isinstance(device, CountingDevice) else CountingDevice(device)


def _describe(n, k, code, test, temp):
    return f"(n {n}, k {k}, code {code}, test {int(bool(test))}, temp {temp:g} C)"


class _Points:
    """Means of one search, each point measured once when first asked for."""

    def __init__(self, measure_point):
        self.measure_point = measure_point
        self.values = {}

    def __call__(self, x):
        if x not in self.values:
            self.values[x] = self.measure_point(x)
        return self.values[x]


def _settle(start, cost, low, high, centre, tie=0.0):
    """Move to a better neighbour until none is better; ties go towards the centre. With a
    tie above 0, a neighbour must be better by more than it."""
    best = start
    for _ in range(high - low + 1):
        candidates = [x for x in (best - 1, best, best + 1) if low <= x <= high]
        choice = min(candidates, key=lambda x: (abs(cost(x)), abs(x - centre), x))
        if choice == best or (tie > 0.0 and abs(cost(best)) - abs(cost(choice)) <= tie):
            return best
        best = choice
    return best


# SEARCHES
def find_k(device, n, code=NOMINAL_CODE, temp=TRIM_TEMP_C, window=None, count=1, tie=0.0):
    """K of the smallest mean test-mode residue inside the window around the nominal K.

    The residue is taken as monotonic in K, with either sign of slope. When it has
    the same sign at both window edges, the better edge is kept and flagged as not
    bracketed. Edges that differ by no more than tie show no slope that the noise
    could not make, and the search then starts from the nominal K. The search never leaves the window (case C2). Each K is the
    mean of count conversions.
    """
    counted = _counted(device)
    before = counted.conversions
    low, high = k_window(n, window)
    centre = nominal_k(n)
    half = measure.full_scale(n) / 2
    residue = _Points(lambda k: counted.mean(n, k, code, True, temp, count) - half)

    # EDGES
    low_residue, high_residue = residue(low), residue(high)
    bracketed = low_residue == 0 or high_residue == 0 or (low_residue < 0) != (high_residue < 0)
    flat = tie > 0.0 and abs(low_residue - high_residue) <= tie

    # BISECTION
    if flat:
        best = centre
    elif low_residue == 0:
        best = low
    elif high_residue == 0:
        best = high
    elif bracketed:
        left, right = low, high
        while right - left > 1:
            middle = (left + right) // 2
            value = residue(middle)
            if value == 0:
                left = right = middle
            elif (value < 0) == (residue(left) < 0):
                left = middle
            else:
                right = middle
        best = min((left, right), key=lambda x: (abs(residue(x)), abs(x - centre), x))
    else:
        best = min((low, high), key=lambda x: (abs(residue(x)), abs(x - centre), x))

    # NEIGHBOURS
    best = _settle(best, residue, low, high, centre, tie)
    return KResult(n=n, k=best, residue_lsb=residue(best), bracketed=bracketed, window=(low, high),
                   conversions=counted.conversions - before, points=len(residue.values))


def find_code(device, n, k, temp=TRIM_TEMP_C, a=None, b=None, count=1, curvature=True):
    """Bias code whose mean reading lies nearest temp, and that reading.

    A higher code lowers the reading, so the bisection keeps the last code that
    reads high and the first that reads low, then compares neighbours.
    """
    counted = _counted(device)
    w = measure.full_scale(n)
    reading = _Points(lambda code: measure.reading_of_mu(counted.mean(n, k, code, False, temp, count) / w,
                                                         a, b, curvature))

    def error(code):
        return reading(code) - temp

    low, high = 0, CODE_COUNT - 1
    while high - low > 1:
        middle = (low + high) // 2
        if error(middle) > 0:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda x: (abs(error(x)), abs(x - NOMINAL_CODE), x))
    best = _settle(best, error, 0, CODE_COUNT - 1, NOMINAL_CODE)
    return best, reading(best)


def trim(device, temp=TRIM_TEMP_C, a=None, b=None, averaging=SINGLE, curvature=True):
    """K for both lengths in test mode at the nominal code, then the bias code at N = 512."""
    counted = _counted(device)
    before = counted.conversions
    k128 = find_k(counted, 128, NOMINAL_CODE, temp, count=averaging.k128, tie=averaging.tie_lsb(128))
    k512 = find_k(counted, 512, NOMINAL_CODE, temp, count=averaging.k512, tie=averaging.tie_lsb(512))
    code, reading = find_code(counted, 512, k512.k, temp, a, b, count=averaging.code, curvature=curvature)
    return TrimResult(k128=k128, k512=k512, code=code, reading_c=reading,
                      conversions=counted.conversions - before, averaging=averaging)


def time_ms(result):
    """Conversion time of a trim at 1 MHz: N + 2 clocks a conversion."""
    short = result.k128.conversions
    return (short * (128 + 2) + (result.conversions - short) * (512 + 2)) / 1000.0


# MEASURED CODES
def _temp_key(temp):
    return round(float(temp), 3)


class TableDevice:
    """Codes read from a text file of records "n k code test temp_c d", in any order.

    A point may have several records, one a conversion. Each record is handed out once, in
    the file's order, and a point asked for more conversions than it has fails.
    """

    def __init__(self, path):
        self.path = Path(path)
        self.codes = {}
        if not self.path.is_file():
            raise TrimError(f"code table {self.path} does not exist")
        for number, line in enumerate(self.path.read_text().splitlines(), 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            key, d = self._record(fields, number, line)
            self.codes.setdefault(key, []).append(d)
        if not self.codes:
            raise TrimError(f"{self.path}: no records")
        self.used = dict.fromkeys(self.codes, 0)

    def _record(self, fields, number, line):
        where = f"{self.path}:{number}"
        if len(fields) != 6:
            raise TrimError(f"{where}: {len(fields)} fields, expected n k code test temp_c d in {line.strip()!r}")
        try:
            n, k, code, test, d = (int(fields[index]) for index in (0, 1, 2, 3, 5))
            temp = float(fields[4])
        except ValueError:
            raise TrimError(f"{where}: cannot read {line.strip()!r}") from None
        if n not in LENGTHS:
            raise TrimError(f"{where}: N must be 128 or 512, got {n}")
        if not 1 <= k <= n - 1:
            raise TrimError(f"{where}: K {k} lies outside 1..{n - 1}")
        if not 0 <= code < CODE_COUNT:
            raise TrimError(f"{where}: code {code} lies outside 0..{CODE_COUNT - 1}")
        if test not in (0, 1):
            raise TrimError(f"{where}: test must be 0 or 1, got {test}")
        if not math.isfinite(temp):
            raise TrimError(f"{where}: temperature {fields[4]!r} is not finite")
        if not 0 <= d <= measure.full_scale(n):
            raise TrimError(f"{where}: d {d} lies outside 0..{measure.full_scale(n)} for N = {n}")
        return (n, k, code, bool(test), _temp_key(temp)), d

    def convert(self, n, k, code, test, temp):
        key = (n, k, code, bool(test), _temp_key(temp))
        if key not in self.codes:
            raise TrimError(f"{self.path}: no record for {_describe(*key)}")
        used = self.used[key]
        if used >= len(self.codes[key]):
            raise TrimError(f"{self.path}: all {len(self.codes[key])} records for {_describe(*key)} are used")
        self.used[key] = used + 1
        return self.codes[key][used]


# WHOLE-CIRCUIT CONVERSION
def read_times_us(n):
    """Time at which D and DONE are read, and the end of the transient."""
    done = FIRST_SAMPLE_US + n
    return done + 0.5, done + 1.0


def _bits(value, width):
    return [(value >> index) & 1 for index in range(width - 1, -1, -1)]


def pin_ties(n, k, code, test):
    """Resistor ties of the static pins: K and TEST from the digital supply, TRIM from VDDA."""
    if n not in LENGTHS:
        raise TrimError(f"N must be 128 or 512, got {n!r}")
    if not 1 <= k <= n - 1:
        raise TrimError(f"K {k} lies outside 1..{n - 1} for N = {n}")
    if not 0 <= code < CODE_COUNT:
        raise TrimError(f"code {code} lies outside 0..{CODE_COUNT - 1}")
    lines = ["vhi hi 0 {vddd}"]
    for index, bit in zip(range(K_BITS - 1, -1, -1), _bits(k, K_BITS)):
        lines.append(f"rk{index} K{index} {'hi' if bit else '0'} 1k")
    lines.append(f"rtest TEST {'hi' if test else '0'} 1k")
    lines.append(f"rnsel NSEL {'hi' if n == 512 else '0'} 1k")
    for index, bit in zip(range(TRIM_BITS - 1, -1, -1), _bits(code, TRIM_BITS)):
        lines.append(f"rtr{index} TRIM{index} {'VDDA' if bit else '0'} 1k")
    return lines


def stimulus_without_ties(root=ROOT):
    """The benches' clock, reset, macro and loads, less their fixed NSEL and TRIM ties."""
    path = Path(root) / "benches" / "stimulus.spice"
    kept, dropped = [], []
    in_ties = False
    for line in path.read_text().splitlines():
        if line.strip().upper() == "* STATIC PINS":
            in_ties = True
        elif in_ties and not line.strip():
            in_ties = False
            continue
        if in_ties:
            if line.split() and not line.startswith("*"):
                dropped.append(line.split()[0].lower())
        else:
            kept.append(line)
    if sorted(dropped) != sorted(STIMULUS_TIES):
        raise TrimError(f"{path}: expected the static ties {', '.join(STIMULUS_TIES)} under "
                        f"'* STATIC PINS', found {', '.join(dropped) or 'none'}")
    return kept


def cosim_model(root=ROOT):
    path = Path(root) / "benches" / "convert.sp"
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith(".model ctrl_cosim")]
    if len(lines) != 1:
        raise TrimError(f"{path}: expected one .model ctrl_cosim line, found {len(lines)}")
    return lines[0]


def conversion_deck(header, netlist, n, k, code, test, temp, root=ROOT):
    root = Path(root).resolve()
    read, stop = read_times_us(n)
    lines = [f"Temperature sensor, one conversion at N = {n}, K = {k}, trim code {code}, TEST = {int(bool(test))}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"]
    for piece in ("tsense_ctrl", "integ1", "integ2", "tsense_core"):
        lines.append(f".include {root / 'spice' / piece}.spice")
    lines += [cosim_model(root),
              "",
              "* TEMPERATURE",
              "* These follow the header's .temp, so the last one sets the run.",
              f".temp {temp:g}",
              f".param xhigh_temp = {temp:g}",
              ""]
    lines += stimulus_without_ties(root)
    lines += ["",
              "* SUPPLIES",
              "vvdda vdda_src 0 {vdd}",
              "rvdda vdda_src VDDA 1",
              "vvddd VDDD 0 {vddd}",
              "",
              "* START AND STATIC PINS",
              "vstart start_src 0 pwl(0 0 2.2u 0 2.201u {vddd})",
              "rstart start_src START 1k"]
    lines += pin_ties(n, k, code, test)
    lines += ["",
              ".save v(KERR) v(VDDD)",
              f".tran 5n {stop:g}u",
              "",
              ".control",
              "run",
              "foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17",
              f"  meas tran d$bit find v(D$bit) at={read:g}u",
              "end",
              f"meas tran done_level find v(DONE) at={read:g}u",
              f"meas tran kerr_level find v(KERR) at={read:g}u",
              f"meas tran vddd_level find v(VDDD) at={read:g}u",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse_conversion_log(text, n, source="log"):
    """D from an ngspice batch log of conversion_deck; any error line or missing figure fails."""
    for number, line in enumerate(text.splitlines(), 1):
        if _ERROR_LINE.search(line):
            raise TrimError(f"{source}:{number}: ngspice reported {line.strip()!r}")
    try:
        figures = measure.parse_figures(text)
        vddd = measure.figure(figures, "vddd_level")
        if measure.bit_value(measure.figure(figures, "done_level"), vddd, "DONE") != 1:
            raise TrimError(f"{source}: DONE is low when D is read")
        if measure.bit_value(measure.figure(figures, "kerr_level"), vddd, "KERR") != 0:
            raise TrimError(f"{source}: KERR is high, the controller clamped K")
        return measure.code_from_bits(figures, vddd, "d{}", n)
    except ValueError as error:
        raise TrimError(f"{source}: {error}") from None


class NgspiceDevice:
    """One whole-circuit transistor conversion a call, from a signoff header and cell netlist."""

    def __init__(self, header, netlist, work, root=ROOT, command=("ngspice",)):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.work = Path(work)
        self.root = Path(root)
        self.command = tuple(command)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise TrimError(f"{path} does not exist")
        image = self.root / "build" / "rtl" / "tsense_ctrl.vvp"
        if not image.is_file():
            raise TrimError(f"{image} does not exist (make rtl)")

    def convert(self, n, k, code, test, temp):
        deck = conversion_deck(self.header, self.netlist, n, k, code, test, temp, self.root)
        name = f"convert_n{n}_k{k}_code{code}_{'test' if test else 'normal'}_{temp:g}C"
        self.work.mkdir(parents=True, exist_ok=True)
        (self.work / ".spiceinit").write_text(blocks.SPICEINIT)
        deck_path = self.work / f"{name}.sp"
        log_path = self.work / f"{name}.log"
        deck_path.write_text(deck)
        blocks.link_controller(self.work, self.root)

        # The work folder's .spiceinit is read first, and SPICE_USERINIT_DIR keeps a home one out.
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.work.resolve()))
        with open(log_path, "w") as log:
            result = subprocess.run([*self.command, "-b", deck_path.name], cwd=self.work, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
        text = log_path.read_text(errors="replace")
        if result.returncode != 0:
            raise TrimError(f"{log_path}: ngspice exited with {result.returncode}")
        return parse_conversion_log(text, n, str(log_path))


# ONE CONVERSION FROM THE COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.trim",
                                     description="One whole-circuit conversion through NgspiceDevice.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--n", type=int, default=128)
    parser.add_argument("--k", type=int, default=None, help="default: the nominal K of N")
    parser.add_argument("--code", type=int, default=NOMINAL_CODE)
    parser.add_argument("--test", action="store_true")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    options = parser.parse_args(argv)
    for name in ("header", "netlist", "work", "temp"):
        if getattr(options, name) is None:
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")
    k = nominal_k(options.n) if options.k is None else options.k

    try:
        device = NgspiceDevice(options.header, options.netlist, options.work)
        d = device.convert(options.n, k, options.code, options.test, float(options.temp))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"d = {d}")
    if not options.test:
        print(f"reading_c = {measure.reading_c(d, options.n):.4f}")
    else:
        print(f"residue_lsb = {d - measure.full_scale(options.n) // 2}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
