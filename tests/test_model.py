import pytest

from tsense import loop, measure, model, model_bench
from tsense.ksweep import predicted_lsb

# Values near the front end at 30 C and the integrators' netlists; every offset zero.
VALUES = {
    "vbe1": 0.6927, "vbe2": 0.7357, "vos1": 0.0, "vos2": 0.0, "vcmp": 0.0,
    "c_delta_p": 5.606e-12, "c_delta_n": 5.606e-12, "c_vbe_p": 0.4004e-12, "c_vbe_n": 0.4004e-12,
    "c_top_p": 0.159e-12, "c_top_n": 0.159e-12, "c_int1": 6.408e-12, "gain1": 9500.0,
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
