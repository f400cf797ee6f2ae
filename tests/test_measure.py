import sys
import types
from pathlib import Path

import pytest

import tsense
from tsense import measure, reference

CASES = Path(__file__).parent / "cases"
A = 692.5
B = -273.1


# READINGS
@pytest.mark.parametrize("n, w", [(128, 8256), (512, 131328)])
def test_ramp_readings(n, w):
    assert measure.full_scale(n) == w
    codes = [0, w // 4, w // 2, w]
    expected = [B, A / 4 + B, A / 2 + B, A + B]
    readings = [measure.reading_c(code, n, A, B) for code in codes]
    assert readings == pytest.approx(expected, abs=1e-9)


def test_same_density_reads_the_same_at_both_lengths():
    assert measure.reading_c(8256 // 2, 128, A, B) == pytest.approx(measure.reading_c(131328 // 2, 512, A, B))


def test_default_calibration_is_read_lazily(monkeypatch):
    module = types.ModuleType("tsense.calibration")
    module.A, module.B, module.ALPHA = 700.0, -280.0, 14
    module.A2, module.A1, module.B0 = 40.0, 680.0, -280.0
    monkeypatch.setitem(sys.modules, "tsense.calibration", module)
    monkeypatch.setattr(tsense, "calibration", module, raising=False)
    assert measure.reading_c(4128, 128) == pytest.approx(10.0 + 340.0 - 280.0)
    assert measure.reading_c(4128, 128, curvature=False) == pytest.approx(70.0)
    assert measure.reading_c(4128, 128, a=600.0) == pytest.approx(20.0)
    assert measure.slope_c(0.5) == pytest.approx(720.0)
    assert measure.slope_c(0.25) == pytest.approx(700.0)
    assert measure.slope_c(0.25, curvature=False) == pytest.approx(700.0)


def test_error_is_absolute():
    reading = measure.reading_c(4128, 128, A, B)
    assert measure.error_c(4128, 128, reading - 1.25, A, B) == pytest.approx(1.25)
    assert measure.error_c(4128, 128, reading + 0.75, A, B) == pytest.approx(0.75)


def test_worst_error_in_both_orders():
    codes = [4128, 4200]
    temps = [measure.reading_c(4128, 128, A, B) + 0.1, measure.reading_c(4200, 128, A, B) - 0.4]
    assert measure.worst_error_c(codes, temps, 128, A, B) == pytest.approx(0.4)
    assert measure.worst_error_c(codes[::-1], temps[::-1], 128, A, B) == pytest.approx(0.4)


@pytest.mark.parametrize("codes", [[4128, 4131], [4131, 4128]])
def test_shift_of_two_codes(codes):
    assert measure.shift_c(codes, 128, A, B) == pytest.approx(3 * A / 8256)


@pytest.mark.parametrize("codes", [[4128, 4135, 4126], [4126, 4128, 4135], [4135, 4126, 4128]])
def test_shift_is_the_spread(codes):
    assert measure.shift_c(codes, 128, A, B) == pytest.approx(9 * A / 8256)


def test_shift_needs_two_codes():
    with pytest.raises(ValueError, match="at least two"):
        measure.shift_c([4128], 128, A, B)


@pytest.mark.parametrize("code, n", [(-1, 128), (8257, 128), (131329, 512), (4128.5, 128), (True, 128), ("4128", 128)])
def test_bad_codes_fail(code, n):
    with pytest.raises(ValueError):
        measure.reading_c(code, n, A, B)


@pytest.mark.parametrize("n", [64, 256, 129, 0, 128.0])
def test_bad_lengths_fail(n):
    with pytest.raises(ValueError, match="128 or 512"):
        measure.reading_c(0, n, A, B)


# NGSPICE LOGS
def simulated_log():
    return (CASES / "ctrl_code_n128.log").read_text()


def expected_code():
    # Inputs of tests/cases/ctrl_code_n128.sp, one entry per rising edge at 1, 2, 3 ... us.
    cycles = []
    for edge in range(1, 137):
        cycles.append(reference.Inputs(rst_n=0 if edge <= 2 else 1, start=1 if edge >= 5 else 0,
                                       nsel=0, k=38, test=0, y=1 if (edge - 1) % 7 < 3 else 0))
    return reference.conversion_codes(reference.simulate(cycles))


def test_code_from_simulated_log():
    figures = measure.parse_figures(simulated_log())
    assert expected_code() == [3592]
    assert measure.code_from_bits(figures, 1.8, n=128) == 3592
    assert figures["kerr"] == 0.0
    assert figures["t_done"] == pytest.approx(135.0007e-6)


def test_bit_weights():
    figures = {f"d{index}": 0.0 for index in range(18)}
    figures["d17"] = 1.8
    figures["d1"] = 1.79
    assert measure.code_from_bits(figures, 1.8) == 2 ** 17 + 2
    with pytest.raises(ValueError, match="outside 0..8256"):
        measure.code_from_bits(figures, 1.8, n=128)


def test_threshold_follows_vddd():
    figures = {f"d{index}": 0.0 for index in range(18)}
    figures["d1"] = 1.5
    assert measure.code_from_bits(figures, 1.62) == 2
    with pytest.raises(ValueError, match="between the logic thresholds"):
        measure.code_from_bits(figures, 3.3)


def replace_line(text, name, new_line):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.split()[:2] == [name, "="])
    if new_line is None:
        del lines[index]
    else:
        lines[index] = new_line
    return "\n".join(lines)


def test_bit_between_thresholds_fails():
    text = replace_line(simulated_log(), "d5", "d5                  =  9.000000e-01")
    with pytest.raises(ValueError, match="d5 .* between the logic thresholds"):
        measure.code_from_bits(measure.parse_figures(text), 1.8)


def test_missing_bit_fails():
    text = replace_line(simulated_log(), "d9", None)
    with pytest.raises(ValueError, match="no line d9"):
        measure.code_from_bits(measure.parse_figures(text), 1.8)


@pytest.mark.parametrize("garbled", ["d3 = 1.8e+0x", "d3 = ", "d3 = 1.8 V", "d3 = nan", "d3 = 1.8 at", "d3 = --1"])
def test_unparseable_number_fails(garbled):
    text = replace_line(simulated_log(), "d3", garbled)
    with pytest.raises(ValueError, match="d3"):
        measure.parse_figures(text)


def test_name_printed_twice_fails():
    text = simulated_log() + "\nd3 = 0.0\n"
    with pytest.raises(ValueError, match="twice"):
        measure.parse_figures(text)


def test_bit_outside_supply_fails():
    figures = {f"d{index}": 0.0 for index in range(18)}
    figures["d4"] = 2.5
    with pytest.raises(ValueError, match="outside the supply"):
        measure.code_from_bits(figures, 1.8)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        measure.read_log(tmp_path / "absent.log")


def test_meas_tails_are_accepted():
    figures = measure.parse_figures("power = -2.1e-04 from=  1.0e-05 to=  1.3e-04\nt = 3e-6 at=2e-6\n")
    assert figures == {"power": -2.1e-4, "t": 3e-6}


def test_print_figures_reads_back_as_figures():
    import io
    stream = io.StringIO()
    measure.print_figures({"code": 3802, "shift_c": 0.0829532, "error_c": 1.23456789}, stream)
    assert stream.getvalue().splitlines() == ["code = 3802", "shift_c = 0.0829532", "error_c = 1.23457"]
    assert measure.parse_figures(stream.getvalue())["code"] == 3802


# SECOND-ORDER READING
def test_reading_follows_the_calibration_curve_and_the_line_on_request():
    from tsense import calibration

    for code in (2890, 4128, 4990):
        mu = code / 8256
        curve = calibration.A2 * mu * mu + calibration.A1 * mu + calibration.B0
        assert measure.reading_c(code, 128) == pytest.approx(curve, abs=1e-9)
        assert measure.reading_c(code, 128, curvature=False) == pytest.approx(calibration.A * mu + calibration.B)
    # the curve and the line part by at most a few tenths of a degree over the range
    for code in range(2800, 5100, 100):
        assert abs(measure.reading_c(code, 128) - measure.reading_c(code, 128, curvature=False)) < 0.4


def test_slope_is_the_derivative_of_the_reading():
    mu, step = 0.47, 1e-6
    w = 131328
    numeric = (measure.reading_of_mu(mu + step) - measure.reading_of_mu(mu - step)) / (2 * step)
    assert measure.slope_c(mu) == pytest.approx(numeric, rel=1e-6)
    assert measure.reading_c(65664, 512) == pytest.approx(measure.reading_of_mu(65664 / w))
