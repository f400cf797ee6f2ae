import pytest

from tsense import loop

VBE = 0.7
DVBE = 0.003


@pytest.mark.parametrize("n, k", [(128, 1), (128, 38), (128, 127), (512, 150), (512, 511)])
def test_test_mode_gives_half_scale(n, k):
    result = loop.run(VBE, DVBE, n=n, k=k, test=True)
    assert abs(result.d - result.w / 2) <= 1


@pytest.mark.parametrize("n", [128, 512])
@pytest.mark.parametrize("mu", [0.35, 0.4123, 0.5, 0.5555, 0.6])
def test_code_tracks_density(n, mu):
    result = loop.run_mu(mu, n=n)
    assert abs(result.d - mu * result.w) <= 1.2


@pytest.mark.parametrize("mu", [0.38, 0.47, 0.59])
def test_both_lengths_agree(mu):
    short = loop.run_mu(mu, n=128, k=38)
    long = loop.run_mu(mu, n=512, k=150)
    assert abs(short.d / short.w - long.d / long.w) <= 1.0 / short.w


def test_density_formula():
    assert loop.mu_of(0.6, 0.04, alpha=15) == pytest.approx(0.5)
    assert loop.mu_of(0.7, 0.0325, alpha=14) == pytest.approx(0.455 / 1.155)
    vbe, dvbe = loop.inputs_for_mu(0.45, vref=1.2)
    assert vbe == pytest.approx(0.66)
    assert loop.mu_of(vbe, dvbe) == pytest.approx(0.45)


def test_selection_follows_decision_by_one_sample():
    result = loop.run_mu(0.45, n=128)
    assert len(result.s) == len(result.y) == 128
    assert result.s[0] == 0
    assert result.s[1:] == result.y[:-1]
    assert result.d == loop.double_sum(result.s)
    assert result.d != loop.double_sum(result.y)


def test_first_samples_by_hand():
    # mu 0.45 of 1.2 V: alpha*dVBE 0.54 V, VBE 0.66 V, one sample moves U1 by c1 times that.
    result = loop.run_mu(0.45, n=128, vref=1.2)
    assert result.u1[:4] == pytest.approx([0.0, 0.0675, -0.015, -0.0975])
    assert result.u2[:4] == pytest.approx([0.0, 0.0, 0.03375, 0.02625])
    assert result.y[:3] == [1, 1, 0]
    assert result.s[:4] == [0, 1, 1, 0]


def test_double_sum_weights():
    assert loop.double_sum([1, 0, 0, 0]) == 4
    assert loop.double_sum([0, 0, 0, 1]) == 1
    assert loop.double_sum([1] * 128) == 8256


def test_integrators_stay_in_their_swing():
    for mu in (0.35, 0.6):
        result = loop.run_mu(mu, n=128, vref=1.2)
        # one normal-mode sample moves U1 by at most 2 c1 VREF
        assert max(abs(value) for value in result.u1) <= 4 * loop.C1 * 1.2
        assert max(abs(value) for value in result.u2) <= 4 * loop.C1 * 1.2


def test_first_ota_offset_sign_and_cancellation():
    early = loop.run(VBE, DVBE, n=128, k=1, test=True, vos1=1e-3)
    late = loop.run(VBE, DVBE, n=128, k=127, test=True, vos1=1e-3)
    best = loop.run(VBE, DVBE, n=128, k=38, test=True, vos1=1e-3)
    # One unchopped millivolt is (alpha + 1) mV against 2 VBE, so about 88 LSB.
    assert -95 < early.d - early.w / 2 < -80
    assert 80 < late.d - late.w / 2 < 95
    assert abs(best.d - best.w / 2) <= 2


def test_comparator_offset_alone_is_suppressed():
    result = loop.run(VBE, DVBE, n=128, k=38, test=True, vcomp=5e-3)
    assert abs(result.d - result.w / 2) <= 2


def test_unchopped_input_offset_moves_the_code():
    shift = 5.0
    vin = 2 * VBE * shift / 8256
    result = loop.run(VBE, 0.0, n=128, k=38, test=True, vin=vin)
    assert abs(result.d - (4128 + shift)) <= 1.2


@pytest.mark.parametrize("arguments", [{"n": 256}, {"n": 128, "k": 0}, {"n": 128, "k": 128}])
def test_bad_settings_fail(arguments):
    with pytest.raises(ValueError):
        loop.run(VBE, DVBE, **arguments)
