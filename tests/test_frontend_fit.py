import math
import re
from pathlib import Path

import pytest

from tsense import frontend_fit as fit

K_OVER_Q = 1.380649e-23 / 1.602176634e-19
SLOPE = K_OVER_Q * math.log(5)
BANDGAP = 1.17
TEMPS = list(range(-40, 126, 5))
ROOT = Path(__file__).resolve().parent.parent


def synthetic(alpha):
    # VBE falls exactly alpha times as fast as delta-VBE rises, so that alpha gives a straight line
    vbe1 = [BANDGAP - alpha * SLOPE * (t + 273.15) for t in TEMPS]
    dvbe = [SLOPE * (t + 273.15) for t in TEMPS]
    return vbe1, dvbe


def log_text(alpha, temps=TEMPS):
    vbe1, dvbe = synthetic(alpha)
    lines = ["Circuit: front-end fit", "Doing analysis at TEMP = 27"]
    lines += [f"fit_point {t} {v:.9e} {v + d:.9e}" for t, v, d in zip(temps, vbe1, dvbe)]
    return "\n".join(lines)


# FIT
@pytest.mark.parametrize("alpha", [9, 14, 17])
def test_known_line(alpha):
    vbe1, dvbe = synthetic(alpha)
    rows = [(float(t), v, d) for t, v, d in zip(TEMPS, vbe1, dvbe)]
    picked, a, b, residual, span = fit.fit(rows)
    assert picked == alpha
    assert a == pytest.approx(BANDGAP / (alpha * SLOPE), rel=1e-9)
    assert b == pytest.approx(-273.15, abs=1e-6)
    assert residual < 1e-6
    assert span < 1e-9


def test_line_sign_and_scale():
    mu = [0.3, 0.4, 0.5]
    temps = [-40.0, 30.0, 100.0]
    a, b, residual = fit.fit_line(mu, temps)
    assert a == pytest.approx(700.0)
    assert b == pytest.approx(-250.0)
    assert residual == pytest.approx(0.0, abs=1e-9)
    a, b, _ = fit.fit_line(mu, temps[::-1])
    assert a == pytest.approx(-700.0)


def test_residual_is_the_largest_in_either_order():
    temps = [0.0, 10.0, 20.0, 30.0]
    mu = [0.0, 0.01, 0.02, 0.03]
    bent = [0.0, 0.01, 0.025, 0.03]
    _, _, first = fit.fit_line(bent, temps)
    _, _, second = fit.fit_line(bent[::-1], temps[::-1])
    assert first == pytest.approx(second)
    assert first > fit.fit_line(mu, temps)[2] + 1.0


def test_fixed_alpha_is_kept():
    vbe1, dvbe = synthetic(14)
    rows = [(float(t), v, d) for t, v, d in zip(TEMPS, vbe1, dvbe)]
    alpha, a, b, residual, _ = fit.fit(rows, alpha=14)
    assert alpha == 14
    assert residual < 1e-6
    assert a == pytest.approx(BANDGAP / (14 * SLOPE), rel=1e-9)
    alpha, _, _, bent, _ = fit.fit(rows, alpha=13)
    assert alpha == 13
    assert bent > 0.05


CURVE = (24.7, 661.0, -282.7, 0.016)


def test_calibration_text_names_a_straighter_alpha():
    text = fit.calibration_text(14, 686.0, -289.0, 0.26, CURVE, straightest=(13, 0.25))
    assert "alpha = 13" in text and "0.260 C" in text and "0.250 C" in text
    assert "straightest line. Its" not in text
    same = fit.calibration_text(14, 686.0, -289.0, 0.26, CURVE, straightest=(14, 0.26))
    assert "ALPHA gives the straightest line" in same


# SECOND-ORDER READING
@pytest.mark.parametrize("order", [1, -1])
def test_curve_of_a_known_parabola(order):
    mu = [0.35 + 0.01 * index for index in range(26)][::order]
    temps = [30.0 * m * m + 650.0 * m - 280.0 for m in mu]
    a2, a1, b0, residual = fit.fit_curve(mu, temps)
    assert (a2, a1, b0) == pytest.approx((30.0, 650.0, -280.0), rel=1e-7)
    assert residual < 1e-8


def test_curve_of_a_line_has_no_bend_and_matches_the_line():
    mu = [0.35, 0.4, 0.47, 0.52, 0.6]
    temps = [700.0 * m - 250.0 for m in mu]
    a2, a1, b0, residual = fit.fit_curve(mu, temps)
    assert a2 == pytest.approx(0.0, abs=1e-6)
    assert (a1, b0) == pytest.approx((700.0, -250.0))
    # a bend of the wrong sign gives the other sign of a2
    assert fit.fit_curve(mu, [t - 40.0 * m * m for t, m in zip(temps, mu)])[0] == pytest.approx(-40.0)


def test_curve_removes_what_the_line_leaves():
    mu = [0.35 + 0.01 * index for index in range(26)]
    temps = [25.0 * m * m + 660.0 * m - 282.0 + 0.01 * (-1) ** index for index, m in enumerate(mu)]
    line_residual = fit.fit_line(mu, temps)[2]
    curve_residual = fit.fit_curve(mu, temps)[3]
    assert line_residual > 0.1
    assert curve_residual < 0.02


def test_curve_needs_three_points():
    with pytest.raises(fit.FitError):
        fit.fit_curve([0.4, 0.5], [0.0, 70.0])
    with pytest.raises(fit.FitError):
        fit.fit_curve([0.4, 0.4, 0.4], [0.0, 1.0, 2.0])


def test_density_of_a_known_point():
    assert fit.density([0.7], [0.05], 14) == pytest.approx([0.5])


# SIMULATOR OUTPUT
def test_parse_round_trip():
    rows = fit.parse_points(log_text(14))
    assert len(rows) == len(TEMPS)
    vbe1, dvbe = synthetic(14)
    assert rows[0][0] == -40.0
    assert rows[0][1] == pytest.approx(vbe1[0])
    assert rows[-1][2] == pytest.approx(dvbe[-1], rel=1e-6)


def test_missing_temperature_fails():
    text = log_text(14, temps=TEMPS[:-1])
    with pytest.raises(fit.FitError, match="125"):
        fit.parse_points(text)


def test_empty_output_fails():
    with pytest.raises(fit.FitError):
        fit.parse_points("")


def test_garbled_line_fails():
    text = log_text(14).replace("fit_point 30 ", "fit_point 30 nan ")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.parse_points(text)


def test_swapped_nodes_fail():
    text = "\n".join(
        f"fit_point {t} {v + d:.9e} {v:.9e}" for t, v, d in zip(TEMPS, *synthetic(14))
    )
    with pytest.raises(fit.FitError, match="implausible"):
        fit.parse_points(text)


def test_too_few_points_fail():
    with pytest.raises(fit.FitError):
        fit.pick_alpha([0.0, 1.0], [0.7, 0.69], [0.04, 0.041])


# GENERATED FILES
def test_calibration_text_reads_back():
    namespace = {}
    text = fit.calibration_text(14, 686.0, -289.0, 0.25, CURVE)
    exec(text, namespace)
    assert (namespace["ALPHA"], namespace["A"], namespace["B"]) == (14, 686.0, -289.0)
    assert (namespace["A2"], namespace["A1"], namespace["B0"]) == (24.7, 661.0, -282.7)
    assert text.startswith("# Generated by `make calibration` (python3 -m tsense.frontend_fit)")


@pytest.mark.parametrize("deck", ["frontend.sp", "frontend_mismatch.sp"])
def test_benches_use_the_calibration(deck):
    from tsense import calibration

    bench = (ROOT / "benches" / deck).read_text()
    alpha = float(re.search(r"^set alpha = (\S+)$", bench, re.MULTILINE).group(1))
    a_cal = float(re.search(r"^set a_cal = (\S+)$", bench, re.MULTILINE).group(1))
    assert alpha == calibration.ALPHA
    assert a_cal == pytest.approx(calibration.A, abs=0.01)
    b_cal = re.search(r"^set b_cal = (\S+)$", bench, re.MULTILINE)
    if b_cal:
        assert float(b_cal.group(1)) == pytest.approx(calibration.B, abs=0.01)


def test_calibration_keeps_the_array_alpha():
    from tsense import calibration

    assert calibration.ALPHA == fit.ARRAY_ALPHA
