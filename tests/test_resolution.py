import math
import random
import struct

import pytest

from tsense import resolution as res

KT_300 = 1.380649e-23 * 300.15


def raw_bytes(names, rows, flags="real"):
    header = [
        "Title: test",
        "Date: today",
        "Plotname: Noise Spectral Density Curves",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + data


# WEIGHTS
def test_weights_and_full_scale():
    assert res.weights(4) == [4, 3, 2, 1]
    assert res.full_scale(512) == 131328
    assert sum(res.weights(512)) == res.full_scale(512)


@pytest.mark.parametrize("n", [128, 512])
def test_white_gain_closed_form(n):
    expected = math.sqrt(2 * (2 * n + 1) / (3 * n * (n + 1)))
    assert res.white_gain(res.weights(n), res.full_scale(n)) == pytest.approx(expected, rel=1e-12)


def test_white_gain_at_512_and_against_128():
    gain = res.white_gain(res.weights(512), res.full_scale(512))
    assert gain == pytest.approx(0.051007, abs=2e-6)
    short = res.white_gain(res.weights(128), res.full_scale(128))
    assert short / gain == pytest.approx(1.997, abs=0.005)


def test_white_noise_of_known_sigma_through_the_weights():
    n, sigma, trials = 512, 3e-4, 600
    generator = random.Random(7)
    ramp = res.weights(n)
    scale = res.full_scale(n)
    sums = [sum(w * generator.gauss(0.0, sigma) for w in ramp) / scale for _ in range(trials)]
    rms = math.sqrt(sum(value * value for value in sums) / trials)
    assert rms == pytest.approx(sigma * res.white_gain(ramp, scale), rel=0.1)


def test_chop_position():
    assert res.chop_position(128) == 38
    assert res.chop_position(512) == 150
    assert res.chopped([5, 4, 3, 2, 1], 2) == [5, 4, -3, -2, -1]


# SPECTRA
def test_band_power_of_power_laws():
    frequency = [1.0, 10.0, 100.0, 1000.0]
    flat = [2e-6] * 4
    assert res.band_power(frequency, flat, 1.0, 1000.0) == pytest.approx(4e-12 * 999.0, rel=1e-9)
    pink = [1e-6 / math.sqrt(f) for f in frequency]
    assert res.band_power(frequency, pink, 1.0, 1000.0) == pytest.approx(1e-12 * math.log(1000.0), rel=1e-9)
    assert res.band_power(frequency, pink, 10.0, 100.0) == pytest.approx(1e-12 * math.log(10.0), rel=1e-9)


def test_flat_spectrum_gives_the_white_result():
    # flat to 100 clocks: per-sample variance density^2 * bandwidth
    n = 512
    frequency = [10 ** (index / 10) for index in range(0, 81)]
    density = [1e-7] * len(frequency)
    variance = res.spectral_variance(frequency, density, res.weights(n), res.full_scale(n))
    sample = 1e-14 * (frequency[-1] - frequency[0])
    expected = sample * res.white_gain(res.weights(n), res.full_scale(n)) ** 2
    assert variance == pytest.approx(expected, rel=0.02)


def test_slow_noise_passes_whole_unless_chopped():
    n = 512
    frequency = [1.0, 2.0]
    density = [1e-6, 1e-6]
    ramp = res.weights(n)
    scale = res.full_scale(n)
    whole = res.band_power(frequency, density, 1.0, 2.0)
    assert res.spectral_variance(frequency, density, ramp, scale) == pytest.approx(whole, rel=1e-4)
    chopped = res.spectral_variance(frequency, density, res.chopped(ramp, res.chop_position(n)), scale)
    assert chopped < 1e-5 * whole


def test_noise_mu_scales_by_vref_and_sums_in_power():
    n = 128
    frequency = [10 ** (index / 10) for index in range(0, 81)]
    flat = [1e-7] * len(frequency)
    single, _ = res.noise_mu({"a": (frequency, flat)}, None, vref=1.2, n=n)
    double, shares = res.noise_mu({"a": (frequency, flat), "b": (frequency, flat)}, None, vref=2.4, n=n)
    assert double == pytest.approx(single / math.sqrt(2), rel=1e-9)
    assert shares["a"] == pytest.approx(shares["b"])


def test_second_integrator_is_shaped_once_more():
    n = 512
    frequency = [10 ** (index / 10) for index in range(0, 81)]
    flat = [1e-7] * len(frequency)
    first, _ = res.noise_mu({"a": (frequency, flat)}, None, vref=1.2, n=n)
    _, shares = res.noise_mu({}, (frequency, flat), vref=1.2, n=n)
    # weight 1 a sample against the ramp, and U1 moves vref / 8 per unit of mu
    ratio = math.sqrt(n) / math.sqrt(sum(w * w for w in res.weights(n))) * res.CINT1_UNITS
    assert shares["integ2_input"] / first == pytest.approx(ratio, rel=0.02)


def test_ktc_of_the_array():
    # both halves, both phases, 15 units of one capacitance a half (0.4 pF here)
    expected = math.sqrt(4 * 15 * KT_300 / 0.4e-12)
    assert res.ktc_sample_noise(0.4e-12, 27.0) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(788e-6, rel=1e-3)


def test_reference_voltage():
    # both halves step, so a unit of mu is twice VBE + alpha delta-VBE on one unit
    assert res.reference_voltage(0.7, 0.042, alpha=14) == pytest.approx(2.576)


# NGSPICE OUTPUT
def test_device_totals_and_groups():
    vectors = {
        "frequency": [1.0],
        "onoise_spectrum": [5.0],
        "onoise.m.xint1.xota.xm10.msky130_fd_pr__pfet_01v8_lvt": [3.0],
        "onoise.m.xint1.xota.xm10.msky130_fd_pr__pfet_01v8_lvt.id": [3.0],
        "onoise_q.xfe.x4.qsky130_fd_pr__pnp_05v5_w3p40l3p40": [4.0],
        "onoise_q.xfe.x4.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf": [4.0],
    }
    totals = res.device_totals(vectors)
    assert sorted(totals) == ["m.xint1.xota.xm10.msky130_fd_pr__pfet_01v8_lvt",
                              "q.xfe.x4.qsky130_fd_pr__pnp_05v5_w3p40l3p40"]
    frequency, groups = res.grouped_spectra(vectors)
    assert groups == {"ota1": [3.0], "frontend": [4.0]}
    assert res.group_of("r.xint1.xtp1n") == "switches1"
    assert res.group_of("rnzxr1") == "bias"
    assert res.group_of("rp2") == "other"


def test_devices_that_miss_the_total_fail():
    vectors = {"frequency": [1.0], "onoise_spectrum": [5.0], "onoise_r1": [3.0]}
    with pytest.raises(res.ResolutionError):
        res.grouped_spectra(vectors)


def test_read_raw_round_trip(tmp_path):
    path = tmp_path / "good.raw"
    path.write_bytes(raw_bytes(["frequency", "onoise_spectrum"], [(1.0, 2e-7), (10.0, 1e-7)]))
    assert res.read_raw(path) == {"frequency": [1.0, 10.0], "onoise_spectrum": [2e-7, 1e-7]}


@pytest.mark.parametrize("garble", ["truncated", "complex", "variable", "count"])
def test_garbled_raw_fails(tmp_path, garble):
    data = raw_bytes(["frequency", "onoise_spectrum"], [(1.0, 2e-7), (10.0, 1e-7)],
                     flags="complex" if garble == "complex" else "real")
    if garble == "truncated":
        data = data[:-5]
    if garble == "variable":
        data = data.replace(b"\t1\tonoise_spectrum", b"\tx\tonoise_spectrum")
    if garble == "count":
        data = data.replace(b"No. Points: 2", b"No. Points: two")
    path = tmp_path / "bad.raw"
    path.write_bytes(data)
    with pytest.raises(res.ResolutionError):
        res.read_raw(path)


def test_garbled_logs_fail():
    with pytest.raises(res.ResolutionError):
        res.check_log("Error: The operating point could not be simulated successfully.\nresolution_deck_done")
    with pytest.raises(res.ResolutionError):
        res.check_log("vbe1_v = 6.97e-01\n")
    with pytest.raises(res.ResolutionError):
        res.operating_values("vbe1_v = 6.97e-01\ndvbe_mv = 4.2e+01\ncu_ff = nan\n")
    with pytest.raises(res.ResolutionError):
        res.parse_nodes("vbe1 = 0.69\nvbe2 = 7.4e-01x\n")


def test_spectrum_checks():
    with pytest.raises(res.ResolutionError):
        res.spectral_variance([1.0, 1.0], [1e-7, 1e-7], [1], 1)
    with pytest.raises(res.ResolutionError):
        res.spectral_variance([1.0, 10.0], [1e-7, float("nan")], [1], 1)


# NGSPICE
def test_rc_noise_from_ngspice_is_kt_over_c(tmp_path):
    # the whole chain on a case with a known answer: R and C sample kT/C
    deck = "\n".join([
        "RC noise",
        "vin in 0 dc 0 ac 1",
        "r1 in out 1k",
        "c1 out 0 1p",
        ".options sparse",
        ".control",
        "set filetype=binary",
        "noise v(out) vin dec 20 1 1e13 1",
        "setplot noise1",
        "write rc.raw",
        'echo "resolution_deck_done"',
        ".endc",
        ".end",
        "",
    ])
    res.run_ngspice(tmp_path, "rc", deck, ["rc.raw"])
    frequency, groups = res.grouped_spectra(res.read_raw(tmp_path / "rc.raw"))
    assert list(groups) == ["other"]
    variance = res.band_power(frequency, groups["other"], frequency[0], frequency[-1])
    assert math.sqrt(variance) == pytest.approx(math.sqrt(KT_300 / 1e-12), rel=0.01)


# NOISE OF THE MODEL
def test_model_terms_recover_white_and_held_parts():
    vref, white, held, integ2 = 1.29, 1.0e-3, 5.0e-5, 4.0e-4
    gains = {n: res.white_gain(res.weights(n), res.full_scale(n)) for n in (128, 512)}
    first = {n: math.hypot(white * gains[n], held) / vref for n in (128, 512)}
    second = {n: integ2 * math.sqrt(n) / res.full_scale(n) / (vref / res.CINT1_UNITS) for n in (128, 512)}
    terms = res.model_terms(first, second, vref)
    assert terms["noise_sample_v"] == pytest.approx(white, rel=1e-9)
    assert terms["noise_hold_v"] == pytest.approx(held, rel=1e-6)
    assert terms["noise_integ2_v"] == pytest.approx(integ2, rel=1e-9)


def test_model_terms_refuse_noise_that_falls_faster_than_white():
    with pytest.raises(res.ResolutionError, match="fits no"):
        res.model_terms({128: 1e-5, 512: 1e-5 / 2.5}, {128: 0.0, 512: 0.0}, 1.29)
    with pytest.raises(res.ResolutionError, match="N = 512"):
        res.model_terms({128: 1e-5}, {128: 0.0, 512: 0.0}, 1.29)


def test_shares_merge_both_paths_by_group():
    shares = {"ota1": 3.0, "switches1": 3.0, "integ2_switches2": 4.0, "integ2_ota2": 1.0, "frontend": 2.0}
    merged = res.merged_shares(shares)
    assert merged == {"ota1": 3.0, "switches": 5.0, "ota2": 1.0, "frontend": 2.0}
    with pytest.raises(res.ResolutionError, match="no datasheet group"):
        res.merged_shares({"integ2_mystery": 1.0})


LOG = """vref_v = 1.293610
noise_c = 0.038151
noise_128_lsb = 0.746077
noise_512_lsb = 7.327500
model_noise_sample_v = 1.041957e-03
model_noise_hold_v = 4.883336e-05
model_noise_integ2_v = 4.439434e-04
"""


def test_noise_file_round_trip(tmp_path):
    (tmp_path / "tt.log").write_text(LOG)
    (tmp_path / "ff.log").write_text(LOG.replace("0.746077", "0.817751"))
    output = tmp_path / "noise.py"
    res.write_noise([f"tt={tmp_path / 'tt.log'}", f"ff_hot={tmp_path / 'ff.log'}"], output)
    text = output.read_text()
    assert text.startswith("# Generated by `make noise`")
    namespace = {}
    exec(text, namespace)
    assert namespace["NOISE"]["tt"]["noise_sample_v"] == pytest.approx(1.041957e-3)
    assert namespace["NOISE"]["ff_hot"]["noise_128_lsb"] == pytest.approx(0.817751)
    assert list(namespace["NOISE"]) == ["tt", "ff_hot"]


@pytest.mark.parametrize("garble", ["missing", "garbled", "zero", "twice", "argument", "absent"])
def test_noise_file_refuses_bad_runs(tmp_path, garble):
    log = tmp_path / "tt.log"
    text = {"missing": LOG.replace("model_noise_hold_v = 4.883336e-05\n", ""),
            "garbled": LOG.replace("4.883336e-05", "4.88x"),
            "zero": LOG.replace("0.746077", "0")}.get(garble, LOG)
    log.write_text(text)
    arguments = {"twice": [f"tt={log}", f"tt={log}"], "argument": [str(log)],
                 "absent": [f"tt={tmp_path / 'none.log'}"]}.get(garble, [f"tt={log}"])
    with pytest.raises(res.ResolutionError):
        res.write_noise(arguments, tmp_path / "noise.py")
    assert not (tmp_path / "noise.py").exists()
