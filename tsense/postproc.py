"""Figures of the whole-circuit benches (tsense/conversions.py), from the logs and waves of their
one-conversion decks."""
from pathlib import Path

from tsense import loop, measure

N = 128
C1 = 0.125  # 2 Cs / Cint1, U1 per volt of selected charge with both halves stepping
A2 = 0.5  # Cs2 / Cint2
VREF = 1.2  # VBE + alpha dVBE, near enough for the residue diagnostic
FIRST_SAMPLE_US = 4.5  # rising CLK edge that begins sample 1 in every conversion deck
PERIOD_US = 1.0
CHECKED_SAMPLES = 16
CHOP_POSITIONS = (20, 60)  # K of the two test-mode conversions in the chop bench
SUPPLY_RUNS = ("low", "nominal", "high")
AGGRESSOR_RUNS = ("quiet", "noisy")
# Once started, the bias cell and front end alone draw 47.7 uA or more at ss_cold over 30
# samples (startup bench); a cell that has not started draws a few uA.
STARTED_UA = 20.0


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


def sample_start(sample):
    return (FIRST_SAMPLE_US + (sample - 1) * PERIOD_US) * 1e-6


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


def conversion(figures, vddd, n=N):
    """Code of one conversion deck's log figures and the code corrected by its final residues.

    DONE must be high and KERR low when D is read.
    """
    if logic_level(measure.figure(figures, "done_level"), vddd, "DONE") != 1:
        raise ValueError("DONE is low when D is read")
    if logic_level(measure.figure(figures, "kerr_level"), vddd, "KERR") != 0:
        raise ValueError("KERR is high: the controller clamped K")
    code = measure.code_from_bits(figures, vddd, "d{}", n)
    u1 = measure.figure(figures, "u1_final_v")
    u2 = measure.figure(figures, "u2_final_v")
    return code, corrected_code(code, u1, u2)


def spread_c(codes):
    """Largest minus smallest reading of fractional codes, for the diagnostic."""
    w = N * (N + 1) // 2
    readings = [measure.reading_of_mu(code / w) for code in codes]
    return max(readings) - min(readings)


# BIAS START
def bias_start(run_figures):
    """Supply current before the first sample in each conversion (name: log figures), the
    lowest of them, and the count of conversions whose bias cell had not started."""
    if not run_figures:
        raise ValueError("no conversions to judge the bias start of")
    currents = [measure.figure(figures, "idle_supply_ua") for figures in run_figures.values()]
    return {"idle_supply_ua": min(currents),
            "bias_unstarted": sum(1 for current in currents if current < STARTED_UA)}


# BENCHES
# Each takes the figures that measure.parse_figures read from a conversion's log (and the waves
# that its deck wrote), and returns the bench's figures in the order they are printed.
def convert(figures, waves, vddd, die_temp):
    code, _ = conversion(figures, vddd)
    reading = measure.reading_c(code, N)
    vbe1 = measure.figure(figures, "vbe1_static")
    mu = loop.mu_of(vbe1, measure.figure(figures, "vbe2_static") - vbe1)
    results = {"code": code, "reading_c": reading, "error_c": abs(reading - die_temp),
               "loop_error_lsb": abs(code - mu * loop.full_scale(N))}
    results.update(loop_checks(waves, vddd))
    results["power_uw"] = measure.figure(figures, "power_uw")
    results["u1_final_v"] = measure.figure(figures, "u1_final_v")
    results["u2_final_v"] = measure.figure(figures, "u2_final_v")
    return results


def model_agreement(code, u1, u2, model_code, model_u1, model_u2):
    """The model's code against the transistors' at the same corner, temperature, K and trim code.

    model_diff_c is judged; the difference of the residue-corrected codes is a diagnostic.
    """
    return {"code_model": model_code,
            "model_diff_c": abs(measure.reading_c(code, N) - measure.reading_c(model_code, N)),
            "model_diff_corrected_c": spread_c([corrected_code(code, u1, u2),
                                                corrected_code(model_code, model_u1, model_u2)])}


def comparison(runs, names):
    """Codes of conversions that differ in one condition, and the shift of their readings."""
    missing = [name for name in names if name not in runs]
    if missing:
        raise ValueError(f"no conversion {', '.join(missing)}")
    codes = [runs[name][0] for name in names]
    results = {f"code_{name}": code for name, code in zip(names, codes)}
    results["shift_c"] = measure.shift_c(codes, N)
    results["shift_corrected_c"] = spread_c([runs[name][1] for name in names])
    return results


def supply(runs):
    """runs: (code, corrected code) of the conversions at VDDA 1.62, 1.80 and 1.98 V."""
    return comparison(runs, SUPPLY_RUNS)


def aggressor(runs, noisy_figures):
    """runs: (code, corrected code) of the quiet and noisy conversions; the ripple is printed."""
    results = comparison(runs, AGGRESSOR_RUNS)
    results["ripple_v"] = measure.figure(noisy_figures, "ripple_v")
    return results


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


def chop(runs, figures, waves, vddd):
    """Test-mode codes at two K against the ideal loop with the OTA1 offset read in the circuit.

    runs: (code, corrected code) of the conversions at K = 20 and 60, named k20 and k60;
    figures and waves: the log figures and virtual grounds of the K = 20 conversion.
    Offsets that the chop does not flip (OTA2, comparator, charge injection) are the same at
    both K, so the judged figure compares the change of the code between the two K.
    """
    low, high = CHOP_POSITIONS
    missing = [f"k{k}" for k in CHOP_POSITIONS if f"k{k}" not in runs]
    if missing:
        raise ValueError(f"no conversion {', '.join(missing)}")
    vos = virtual_ground_offset(waves, vddd, range(6, low - 1), 0)
    vos_chopped = virtual_ground_offset(waves, vddd, range(low + 4, N - 7), 1)
    if vos == 0:
        raise ValueError("the virtual grounds show no offset with CHOP = 0")
    vbe = measure.figure(figures, "vbe_v")
    w = N * (N + 1) // 2
    results = {"vos_chop0_mv": 1e3 * vos, "vos_chop1_mv": 1e3 * vos_chopped,
               "vos_flip": vos_chopped / vos}
    measured, predicted = {}, {}
    for k in CHOP_POSITIONS:
        measured[k] = runs[f"k{k}"][0] - w / 2
        predicted[k] = loop.run(vbe, 0.0, n=N, k=k, test=True, vos1=vos).d - w / 2
        results[f"k{k}_offset_lsb"] = measured[k]
        results[f"k{k}_model_lsb"] = predicted[k]
    results["k_step_error_lsb"] = abs((measured[high] - measured[low]) - (predicted[high] - predicted[low]))
    return results
