"""Figures of the whole-circuit benches, from what their decks wrote in the run folder."""
import os
import sys
from pathlib import Path

from tsense import loop, measure

N = 128
C1 = 0.125  # Cs / Cint1
A2 = 0.5  # Cs2 / Cint2
VREF = 1.2  # VBE + alpha dVBE, near enough for the residue diagnostic
FIRST_SAMPLE_US = 4.5  # rising CLK edge that begins sample 1 in the benches' timing
PERIOD_US = 1.0
CONVERSION_PERIOD_US = 150.0  # START edges of successive conversions in one transient
CHECKED_SAMPLES = 16
CHOP_POSITIONS = (20, 60)  # K of the two test-mode conversions in the chop bench


# RUN FOLDER
def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder)


def environment_float(name):
    value = os.environ.get(name)
    if value is None:
        raise ValueError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"{name} = {value!r} is not a number") from None


# WAVES
def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wave file {path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"wave file {path} holds no samples")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path.name} line {number}: {len(fields)} fields for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path.name} line {number}: cannot read {line.strip()!r}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(waves, name):
    for key in waves:
        if key.lower() == name.lower():
            return waves[key]
    raise ValueError(f"no column {name} in the wave file")


def value_at(times, values, t):
    """Linear interpolation on a rising time axis."""
    if not times or t < times[0] or t > times[-1]:
        raise ValueError(f"time {t:.4g} s lies outside the waves")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (t - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def sample_start(sample, conversion=0):
    return (FIRST_SAMPLE_US + conversion * CONVERSION_PERIOD_US + (sample - 1) * PERIOD_US) * 1e-6


def logic_level(voltage, vddd, name):
    return measure.bit_value(voltage, vddd, name)


def loop_checks(waves, vddd, samples=CHECKED_SAMPLES, n=N):
    """Selection against decision in the first samples, CHOP position, and the integrator swings.

    s(n) is read 0.2 us after the falling edge of sample n, y(n - 1) 50 ns before it.
    """
    times = column(waves, "time")
    y = column(waves, "v(xdut.y)")
    s = column(waves, "v(xdut.s)")
    chop = column(waves, "v(xdut.chopi)")
    u1p, u1n = column(waves, "v(xdut.u1p)"), column(waves, "v(xdut.u1n)")
    u2p, u2n = column(waves, "v(xdut.u2p)"), column(waves, "v(xdut.u2n)")

    selection_errors = 0
    for sample in range(1, samples + 1):
        falling = sample_start(sample) + 0.5 * PERIOD_US * 1e-6
        selection = logic_level(value_at(times, s, falling + 0.2e-6), vddd, f"s({sample})")
        if sample == 1:
            expected = 0
        else:
            expected = logic_level(value_at(times, y, falling - 0.05e-6), vddd, f"y({sample - 1})")
        selection_errors += selection != expected

    chop_sample = 0
    for sample in range(1, n + 1):
        middle = sample_start(sample) + 0.75 * PERIOD_US * 1e-6
        if logic_level(value_at(times, chop, middle), vddd, f"chop({sample})"):
            chop_sample = sample
            break

    begin, end = sample_start(1), sample_start(n + 1)
    u1_peak = u2_peak = 0.0
    for index, t in enumerate(times):
        if begin <= t <= end:
            u1_peak = max(u1_peak, abs(u1p[index] - u1n[index]))
            u2_peak = max(u2_peak, abs(u2p[index] - u2n[index]))
    return {"sel_errors": selection_errors, "chop_sample": chop_sample,
            "u1_peak_v": u1_peak, "u2_peak_v": u2_peak}


# RESIDUES
def corrected_code(code, u1, u2):
    """Code plus the residue left in the integrators, mu W = D + (U1 + U2 / a2) / (c1 VREF)."""
    return code + (u1 + u2 / A2) / (C1 * VREF)


def conversion(figures, prefix, vddd):
    code = measure.code_from_bits(figures, vddd, prefix + "_d{}", N)
    u1 = measure.figure(figures, prefix + "_u1")
    u2 = measure.figure(figures, prefix + "_u2")
    return code, corrected_code(code, u1, u2)


def spread_c(codes):
    """Largest minus smallest reading of fractional codes, for the diagnostic."""
    w = N * (N + 1) // 2
    slope = measure.reading_c(w, N) - measure.reading_c(0, N)
    return abs(slope) * (max(codes) - min(codes)) / w


# BENCHES
def convert(folder):
    figures = measure.parse_figures(measure.read_log(folder / "run.log"))
    vddd = environment_float("SIGNOFF_VDDD")
    code = measure.code_from_bits(figures, vddd, "d{}", N)
    die = environment_float("SIGNOFF_TEMP")
    reading = measure.reading_c(code, N)
    vbe1 = measure.figure(figures, "vbe1_static")
    mu = loop.mu_of(vbe1, measure.figure(figures, "vbe2_static") - vbe1)
    results = {"code": code, "reading_c": reading, "error_c": abs(reading - die),
               "loop_error_lsb": abs(code - mu * loop.full_scale(N))}
    results.update(loop_checks(read_waves(folder / "convert_waves.txt"), vddd))
    return results


def supply(folder):
    figures = measure.parse_figures(measure.read_log(folder / "run.log"))
    vddd = environment_float("SIGNOFF_VDDD")
    runs = [conversion(figures, prefix, vddd) for prefix in ("low", "nominal", "high")]
    codes = [code for code, _ in runs]
    return {"code_low": codes[0], "code_nominal": codes[1], "code_high": codes[2],
            "shift_c": measure.shift_c(codes, N),
            "shift_corrected_c": spread_c([corrected for _, corrected in runs])}


def aggressor(folder):
    figures = measure.parse_figures(measure.read_log(folder / "run.log"))
    vddd = environment_float("SIGNOFF_VDDD")
    runs = [conversion(figures, prefix, vddd) for prefix in ("quiet", "noisy")]
    codes = [code for code, _ in runs]
    return {"code_quiet": codes[0], "code_noisy": codes[1],
            "shift_c": measure.shift_c(codes, N),
            "shift_corrected_c": spread_c([corrected for _, corrected in runs])}


def virtual_ground_offset(waves, vddd, samples, chop_level):
    """OTA1 offset read at the end of phase 2, where the loop holds INP - INN at -Vos."""
    times = column(waves, "time")
    inp, inn = column(waves, "v(xdut.xint1.inp)"), column(waves, "v(xdut.xint1.inn)")
    chop = column(waves, "v(xdut.chopi)")
    values = []
    for sample in samples:
        t = sample_start(sample) + 0.97 * PERIOD_US * 1e-6
        if logic_level(value_at(times, chop, t), vddd, f"chop({sample})") != chop_level:
            raise ValueError(f"CHOP is not {chop_level} in sample {sample}")
        values.append(value_at(times, inn, t) - value_at(times, inp, t))
    return sum(values) / len(values)


def chop(folder):
    """Test-mode codes at two K against the ideal loop with the OTA1 offset read in the circuit.

    Offsets that the chop does not flip (OTA2, comparator, charge injection) are the same at
    both K, so the judged figure compares the change of the code between the two K.
    """
    figures = measure.parse_figures(measure.read_log(folder / "run.log"))
    vddd = environment_float("SIGNOFF_VDDD")
    waves = read_waves(folder / "chop_waves.txt")
    low, high = CHOP_POSITIONS
    vos = virtual_ground_offset(waves, vddd, range(6, low - 1), 0)
    vos_chopped = virtual_ground_offset(waves, vddd, range(low + 4, N - 7), 1)
    vbe = measure.figure(figures, "vbe_v")
    w = N * (N + 1) // 2
    results = {"vos_chop0_mv": 1e3 * vos, "vos_chop1_mv": 1e3 * vos_chopped,
               "vos_flip": vos_chopped / vos}
    measured, predicted = {}, {}
    for k in CHOP_POSITIONS:
        measured[k] = measure.code_from_bits(figures, vddd, f"k{k}_d{{}}", N) - w / 2
        predicted[k] = loop.run(vbe, 0.0, n=N, k=k, test=True, vos1=vos).d - w / 2
        results[f"k{k}_offset_lsb"] = measured[k]
        results[f"k{k}_model_lsb"] = predicted[k]
    results["k_step_error_lsb"] = abs((measured[high] - measured[low]) - (predicted[high] - predicted[low]))
    return results


BENCHES = {"convert": convert, "supply": supply, "aggressor": aggressor, "chop": chop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tsense.postproc {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        results = BENCHES[argv[1]](run_dir())
    except ValueError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
