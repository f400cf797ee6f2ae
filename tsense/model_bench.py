"""Command benches on the real-number model, each fed by its own block runs."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tsense import blocks, measure, model, noise, trim

ROOT = Path(__file__).resolve().parent.parent
N = 128
K_DEFAULT = 38
CODE_DEFAULT = 16
TRIM_TEMP = 30.0
SWEEP_TEMPS = tuple(float(t) for t in range(-40, 126, 5))
# The front end is simulated at these temperatures of the sweep and read at the others from a
# local cubic. Against a run at every temperature the reading moves by at most 0.004 C, the size
# of the operating points' own scatter (doc/interpolation.rst). Where the cubic through the other
# runs misses one of them by more than SWEEP_CHECK_C on the reading (a kink, as where the units
# run out of headroom at ss_cold and code 31), the rest of the sweep is simulated too.
FRONTEND_TEMPS = (-40.0, -15.0, 10.0, 35.0, 60.0, 85.0, 110.0, 125.0)
SWEEP_CHECK_C = 0.006
# The trim transfer at all 32 codes (N = 512) is a datasheet curve, written when this is set.
CURVES_VARIABLE = "TSENSE_CURVES"
# Set to "line", the accuracy bench trims and reads with the line A mu + B, without the
# curvature term, for the datasheet's comparison.
READING_VARIABLE = "TSENSE_READING"


class BenchError(RuntimeError):
    pass


def environment_float(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"{name} = {value!r} is not a number") from None


# BLOCK RUNS
def parameters(simulator, frontend_points):
    otas = blocks.otas(simulator)
    return model.Parameters(
        frontend=blocks.frontend(simulator, frontend_points),
        otas=otas,
        comparator=blocks.comparator(simulator, {temp: row["vcmo"] for temp, row in otas.items()}),
        capacitors=blocks.capacitors(simulator),
    )


def device(simulator, frontend_points, noise_terms=None, seed=0):
    return model.ModelDevice(parameters(simulator, frontend_points), model.compile_model(simulator.folder),
                             noise=noise_terms, seed=seed)


# NOISE
# The resolution bench's estimate at the corner (tsense/noise.py, make noise) is added to every
# conversion. It is the normal-mode estimate at the corner's temperature, and serves the test
# mode and the other temperatures of the sweep as well.
def corner_noise(corner):
    if corner not in noise.NOISE:
        raise BenchError(f"tsense/noise.py has no figures for corner {corner!r} (make noise)")
    figures = noise.NOISE[corner]
    missing = [name for name in model.NOISE_TERMS + ("noise_128_lsb", "noise_512_lsb") if name not in figures]
    if missing:
        raise BenchError(f"tsense/noise.py lacks {', '.join(missing)} at {corner}")
    return figures


def noisy_device(simulator, frontend_points, bench):
    """The model with the corner's noise, seeded by the bench, corner and sample, and the
    averaging that this noise asks of the trim."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set")
    sample = os.environ.get("SIGNOFF_SEED") or "0"
    if not sample.isdigit():
        raise BenchError(f"SIGNOFF_SEED = {sample!r} is not a sample number")
    figures = corner_noise(corner)
    terms = {name: figures[name] for name in model.NOISE_TERMS}
    model_device = device(simulator, frontend_points, terms, model.bench_seed(bench, corner, int(sample)))
    return model_device, trim.averaging_for(figures["noise_128_lsb"], figures["noise_512_lsb"])


def quiet_copy(model_device):
    return model.ModelDevice(model_device.parameters, model_device.image)


# CHARGE TRANSFER
# A diagnostic outside CI (sweeps/transfer.toml, make transfer): the share of each charge that
# integ1 takes in, from a run of the analog core under the model's own selections, at three
# temperatures side by side. The binding benches run the model with both efficiencies at 1, as
# the convert bench compares it.
TRANSFER_TEMPS = (-40.0, 30.0, 125.0)


def temperature_tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def transfer():
    simulator = blocks.Simulator.from_environment()
    model_device = device(simulator, [(temp, CODE_DEFAULT) for temp in TRANSFER_TEMPS])
    cores = {temp: simulator.subfolder(f"core_{temperature_tag(temp)}") for temp in TRANSFER_TEMPS}
    runs = {temp: model_device.run(N, K_DEFAULT, CODE_DEFAULT, False, temp) for temp in TRANSFER_TEMPS}

    def efficiencies(temp):
        selections = [0] + [int(bit) for bit in runs[temp].decisions[1:]]
        values = model_device.parameters.at(temp, CODE_DEFAULT)
        return blocks.charge_transfer(cores[temp], selections, model_device.parameters.capacitors,
                                      values["gain1"], temp)

    with ThreadPoolExecutor(max_workers=len(TRANSFER_TEMPS)) as pool:
        futures = {temp: pool.submit(efficiencies, temp) for temp in TRANSFER_TEMPS}
    failures, found = [], {}
    for temp, future in futures.items():
        try:
            found[temp] = future.result()
        except blocks.BlockError as error:
            failures.append(f"{temp:g} C: {error}")
    if failures:
        raise BenchError("; ".join(failures))

    figures = {}
    for temp in TRANSFER_TEMPS:
        tag = temperature_tag(temp)
        figures[f"eta_delta_{tag}"] = found[temp]["eta_delta"]
        figures[f"eta_vbe_{tag}"] = found[temp]["eta_vbe"]
        figures[f"code_model_{tag}"] = runs[temp].code
    figures["eta_worst_pct"] = 100.0 * max(abs(value - 1.0) for efficiencies in found.values()
                                           for value in efficiencies.values())
    figures["bias_restarts"] = simulator.restarts + sum(core.restarts for core in cores.values())
    return figures


# TEST-MODE OFFSET
# The residue is judged on a fresh mean of as many conversions as the search took a point,
# so that the search's own draws do not pick it. The noiseless residue at the same K is a
# diagnostic.
def offset():
    simulator = blocks.Simulator.from_environment()
    temp = environment_float("SIGNOFF_TEMP")
    model_device, averaging = noisy_device(simulator, [(temp, CODE_DEFAULT)], "offset")
    found = trim.find_k(model_device, N, CODE_DEFAULT, temp, count=averaging.k128, tie=averaging.tie_lsb(N))
    half = measure.full_scale(N) / 2
    codes = model_device.convert_many(N, found.k, CODE_DEFAULT, True, temp, averaging.k128)
    quiet = quiet_copy(model_device).convert(N, found.k, CODE_DEFAULT, True, temp)
    return {
        "k": found.k,
        "residual_lsb": sum(codes) / len(codes) - half,
        "residual_search_lsb": found.residue_lsb,
        "residual_quiet_lsb": quiet - half,
        "bracketed": 1 if found.bracketed else 0,
        "averaged": averaging.k128,
        "k_points": found.points,
        "conversions": model_device.conversions,
        "bias_restarts": simulator.restarts,
    }


# INACCURACY AFTER THE TRIM
def accuracy():
    simulator = blocks.Simulator.from_environment()
    setting = os.environ.get(READING_VARIABLE, "")
    if setting not in ("", "line"):
        raise BenchError(f"{READING_VARIABLE} = {setting!r}: leave it unset or set it to line")
    curvature = setting != "line"
    codes = range(32)
    model_device, averaging = noisy_device(simulator, [(TRIM_TEMP, code) for code in codes], "accuracy")
    result = trim.trim(model_device, temp=TRIM_TEMP, averaging=averaging, curvature=curvature)

    # The sweep needs the trimmed code at every temperature, which only the trim tells.
    # The trim's own run gives 30 C; the other temperatures come from runs at FRONTEND_TEMPS.
    known = model_device.parameters.frontend
    known.update(blocks.frontend(simulator, [(temp, result.code) for temp in FRONTEND_TEMPS]))
    check = blocks.cubic_miss(known, result.code, FRONTEND_TEMPS)
    if check > SWEEP_CHECK_C:
        known.update(blocks.frontend(simulator, [(temp, result.code) for temp in SWEEP_TEMPS
                                                 if (temp, result.code) not in known]))
    frontend_runs = sum(1 for temp in SWEEP_TEMPS if (temp, result.code) in known)
    known.update(blocks.sweep_points(known, result.code, SWEEP_TEMPS, FRONTEND_TEMPS))

    # One noisy conversion a temperature, as the part reads; the same sweep without noise is a
    # diagnostic of the noise's share.
    quiet_device = quiet_copy(model_device)
    errors, quiet_errors = [], []
    for temp in SWEEP_TEMPS:
        code = model_device.convert(N, result.k128.k, result.code, False, temp)
        errors.append((measure.reading_c(code, N, curvature=curvature) - temp, temp))
        code = quiet_device.convert(N, result.k128.k, result.code, False, temp)
        quiet_errors.append((measure.reading_c(code, N, curvature=curvature) - temp, temp))
    worst, worst_temp = worst_error(errors)

    # CURVES FOR THE DATASHEET
    with open(simulator.folder / "accuracy.csv", "w") as handle:
        handle.write("temp_c,error_c,quiet_error_c\n")
        for (error, temp), (quiet, _) in zip(errors, quiet_errors):
            handle.write(f"{temp:g},{error:.5f},{quiet:.5f}\n")
    if os.environ.get(CURVES_VARIABLE) == "1":
        with open(simulator.folder / "trim_transfer.csv", "w") as handle:
            handle.write("code,reading_c\n")
            for code in codes:
                d = model_device.convert(512, result.k512.k, code, False, TRIM_TEMP)
                handle.write(f"{code},{measure.reading_c(d, 512, curvature=curvature):.5f}\n")

    return {
        "error_c": abs(worst),
        "error_signed_c": worst,
        "worst_temp_c": worst_temp,
        "error_quiet_c": abs(worst_error(quiet_errors)[0]),
        "trim_code": result.code,
        "k_128": result.k128.k,
        "k_512": result.k512.k,
        "reading_30_c": result.reading_c,
        "averaged_k128": averaging.k128,
        "averaged_k512": averaging.k512,
        "averaged_code": averaging.code,
        "trim_conversions": result.conversions,
        "trim_conversions_128": result.k128.conversions,
        "trim_time_ms": trim.time_ms(result),
        "conversions": model_device.conversions + quiet_device.conversions,
        "sweep_check_c": check,
        "frontend_runs": frontend_runs,
        "bias_restarts": simulator.restarts,
    }


def worst_error(errors):
    """The (error, temperature) pair of the largest error magnitude; the first wins a tie."""
    if not errors:
        raise BenchError("no readings to judge")
    return max(errors, key=lambda item: abs(item[0]))


BENCHES = {"offset": offset, "accuracy": accuracy, "transfer": transfer}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tsense.model_bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except (BenchError, blocks.BlockError, model.ModelError, trim.TrimError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
