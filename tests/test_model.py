import math

import pytest

from tsense import loop, measure, model, model_bench
from tsense.ksweep import predicted_lsb

# Values near the front end at 30 C and the integrators' netlists; every offset zero.
VALUES = {
    "vbe1": 0.6927, "vbe2": 0.7357, "vos1": 0.0, "vos2": 0.0, "vcmp": 0.0,
    "c_delta_p": 2.803e-12, "c_delta_n": 2.803e-12, "c_vbe_p": 0.2002e-12, "c_vbe_n": 0.2002e-12,
    "c_top_p": 0.159e-12, "c_top_n": 0.159e-12, "c_int1": 3.204e-12, "gain1": 9500.0,
    "c_s2": 0.2487e-12, "c_top2": 0.022e-12, "c_int2": 0.497e-12, "gain2": 14000.0,
    "eta_delta": 1.0, "eta_vbe": 1.0,
}


class Fixed:
    def at(self, temp, code):
        return dict(VALUES)


@pytest.fixture(scope="module")
def device(tmp_path_factory):
    return model.ModelDevice(Fixed(), model.compile_model(tmp_path_factory.mktemp("model")))


# CONVERSIONS WITH KNOWN ANSWERS
@pytest.mark.parametrize("n, k", [(128, 38), (512, 150)])
def test_test_mode_without_offsets_gives_half_scale(device, n, k):
    assert abs(device.convert(n, k, 16, True, 30.0) - measure.full_scale(n) / 2) <= 1


@pytest.mark.parametrize("vbe1, dvbe", [(0.6927, 0.0430), (0.81, 0.0329), (0.53, 0.0573)])
def test_normal_mode_counts_mu_w(device, vbe1, dvbe):
    overrides = {"vbe1": vbe1, "vbe2": vbe1 + dvbe}
    mu = loop.mu_of(vbe1, dvbe, alpha=14)
    # Quantization leaves about 1.1 LSB; the OTAs' finite gains add a few LSB of 131328 at N = 512.
    for n, k, tolerance in ((128, 38, 1.5), (512, 150, 4.0)):
        code = device.run(n, k, 16, False, 30.0, overrides).code
        assert abs(code - mu * measure.full_scale(n)) <= tolerance


@pytest.mark.parametrize("vos1", [-1.3e-3, 0.8e-3])
@pytest.mark.parametrize("k", [20, 60])
def test_chopped_offset_follows_the_cancellation_condition(device, vos1, k):
    overrides = {"vos1": vos1}
    values = dict(VALUES, **overrides)
    residue = device.run(128, k, 16, True, 30.0, overrides).code - measure.full_scale(128) / 2
    assert residue == pytest.approx(predicted_lsb(128, k, values), abs=2.0)


@pytest.mark.parametrize("unit", ["c_vbe_p", "c_vbe_n"])
@pytest.mark.parametrize("k", [20, 38, 60])
def test_vbe_unit_mismatch_cancels_in_test_mode(device, unit, k):
    # With the roles of the units fixed, 5 % would move D - W/2 by W/80, about 100 LSB.
    plain = device.run(128, k, 16, True, 30.0).code
    for scale in (1.005, 1.05):
        shifted = device.run(128, k, 16, True, 30.0, {unit: scale * VALUES[unit]}).code
        assert abs(shifted - plain) <= 1


def test_vbe_unit_mismatch_is_a_gain_in_normal_mode(device):
    # 0.25 % more VBE charge moves D by about -0.0025 mu (1 - mu) W, -5 LSB
    full = device.run(128, 38, 16, False, 30.0).code
    larger = device.run(128, 38, 16, False, 30.0, {"c_vbe_n": 1.005 * VALUES["c_vbe_n"]}).code
    assert -8 <= larger - full <= -3


def test_delta_vbe_charge_short_lowers_the_code(device):
    # 0.3 % of the delta-VBE charge lost moves D by about -0.003 mu (1 - mu) W
    full = device.run(128, 38, 16, False, 30.0).code
    short = device.run(128, 38, 16, False, 30.0, {"eta_delta": 0.997}).code
    assert -9 <= short - full <= -4


def test_decisions_recorded_one_a_sample(device):
    assert len(device.run(128, 38, 16, False, 30.0).decisions) == 128


# PARAMETERS
def test_parameters_need_the_front_end_point():
    parameters = model.Parameters(frontend={(30.0, 16): (0.69, 0.73)}, otas={}, comparator={}, capacitors={})
    with pytest.raises(model.ModelError, match="-40 C, code 16"):
        parameters.at(-40.0, 16)


def test_parameters_interpolate_the_drifts():
    otas = {t: {"vos1": 1e-3 + 1e-6 * t, "vos2": 0.0, "gain1": 9000.0, "gain2": 1e4, "vcmo": 0.9}
            for t in (-40.0, 30.0, 125.0)}
    parameters = model.Parameters(frontend={(80.0, 3): (0.6, 0.65)}, otas=otas,
                                  comparator={-40.0: 1e-3, 30.0: 2e-3, 125.0: 3e-3}, capacitors={})
    values = parameters.at(80.0, 3)
    assert values["vos1"] == pytest.approx(1.08e-3)
    assert values["vbe2"] == 0.65
    assert 2e-3 < values["vcmp"] < 3e-3


# OUTPUT
def test_output_garbled_or_short_fails():
    good = "code = 3750\nkerr = 0\nu1_final_v = 1e-3\nu2_final_v = -2e-3\ndecisions = " + "01" * 64 + "\n"
    assert model.parse_output(good, 128).code == 3750
    with pytest.raises(model.ModelError, match="decisions"):
        model.parse_output(good.replace("01" * 64, "01" * 63), 128)
    with pytest.raises(model.ModelError, match="no code"):
        model.parse_output(good.replace("code = 3750\n", ""), 128)
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse_output(good.replace("3750", "37x0"), 128)


# WORST READING
def test_worst_error_takes_the_largest_magnitude_in_either_order():
    errors = [(0.4, -40.0), (-0.9, 125.0), (0.7, 30.0)]
    assert model_bench.worst_error(errors) == (-0.9, 125.0)
    assert model_bench.worst_error(list(reversed(errors))) == (-0.9, 125.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_error([])


# NOISE
# Normal mode at N = 128, both halves stepping, vref = 2 (VBE1 + 14 dVBE) = 2.589 V: a white term
# sigma on the sampled charge gives sigma 0.1019 / vref of D/W, a held term sigma / vref, and
# integ2's term sigma sqrt(N) / W over the U1 step vref / 16.
VREF = 2 * (VALUES["vbe1"] + 14 * (VALUES["vbe2"] - VALUES["vbe1"]))


def noisy(device, **terms):
    noise = dict(model.QUIET, **terms)
    return model.ModelDevice(device.parameters, device.image, noise=noise, seed=7)


def rms(codes):
    mean = sum(codes) / len(codes)
    return math.sqrt(sum((code - mean) ** 2 for code in codes) / len(codes))


@pytest.mark.parametrize("terms, expected_lsb", [
    ({"noise_sample_v": 2e-3}, 2e-3 * 0.10193 / VREF * 8256),
    ({"noise_hold_v": 1e-3}, 1e-3 / VREF * 8256),
    ({"noise_integ2_v": 20e-3}, 20e-3 * math.sqrt(128) / (VREF / 16)),
])
def test_noise_terms_give_their_known_rms(device, terms, expected_lsb):
    codes = noisy(device, **terms).convert_many(128, 38, 16, False, 30.0, 300)
    # quantization adds about 0.3 LSB rms in power
    assert rms(codes) == pytest.approx(math.hypot(expected_lsb, 0.3), rel=0.2)


def test_noise_repeats_with_its_seed_and_differs_between_runs(device):
    first = noisy(device, noise_sample_v=1e-3).convert_many(128, 38, 16, True, 30.0, 20)
    again = noisy(device, noise_sample_v=1e-3).convert_many(128, 38, 16, True, 30.0, 20)
    assert first == again
    assert len(set(first)) > 3
    other = model.ModelDevice(device.parameters, device.image, noise=dict(model.QUIET, noise_sample_v=1e-3), seed=8)
    assert other.convert_many(128, 38, 16, True, 30.0, 20) != first
    # the second run of one device draws anew
    one = noisy(device, noise_sample_v=1e-3)
    assert one.convert_many(128, 38, 16, True, 30.0, 20) != one.convert_many(128, 38, 16, True, 30.0, 20)


def test_quiet_model_repeats_exactly(device):
    codes = device.convert_many(128, 38, 16, False, 30.0, 5)
    assert len(set(codes)) == 1
    assert codes[0] == device.convert(128, 38, 16, False, 30.0)


def test_noise_terms_must_be_complete_and_not_negative(device):
    with pytest.raises(model.ModelError, match="missing"):
        model.ModelDevice(device.parameters, device.image, noise={"noise_sample_v": 1e-3})
    with pytest.raises(model.ModelError, match="at least 0"):
        model.ModelDevice(device.parameters, device.image, noise=dict(model.QUIET, noise_hold_v=-1e-6))


def test_seeds_of_neighbouring_runs_are_far_apart():
    seeds = [model.run_seed(5, index) for index in range(4)]
    assert len(set(seeds)) == 4 and all(0 <= seed < 2 ** 31 for seed in seeds)
    assert min(abs(a - b) for a in seeds for b in seeds if a != b) > 1000
    assert model.bench_seed("offset", "tt", 3) == model.bench_seed("offset", "tt", 3)
    assert model.bench_seed("offset", "tt", 3) != model.bench_seed("offset", "ss_cold", 3)
    assert model.bench_seed("offset", "tt", 3) != model.bench_seed("accuracy", "tt", 3)


def test_several_conversions_parse_in_order_and_a_short_run_fails():
    block = "code = {}\nkerr = 0\nu1_final_v = 1e-3\nu2_final_v = -2e-3\ndecisions = " + "01" * 64 + "\n"
    text = "".join(f"conversion = {index}\n" + block.format(3750 + index) for index in (1, 2, 3))
    assert [c.code for c in model.parse_outputs(text, 128, 3)] == [3751, 3752, 3753]
    with pytest.raises(model.ModelError, match="3 conversions, expected 4"):
        model.parse_outputs(text, 128, 4)
    with pytest.raises(model.ModelError, match="conversion 3 after 1"):
        model.parse_outputs(text.replace("conversion = 2\n", ""), 128, 3)
    with pytest.raises(model.ModelError, match="twice"):
        model.parse_outputs(text.replace("kerr = 0\n", "kerr = 0\nkerr = 1\n", 1), 128, 3)
