import pytest

from tsense import loop, measure, postproc

VDDD = 1.8
STEP_US = 0.05
W = 8256


def level(bit):
    return VDDD if bit else 0.0


def write_waves(path, decisions, selection_delay=1, chop_sample=39, u1_spike=0.2, u2_level=0.07):
    """A wave file on a 50 ns grid; sample n begins at 4.5 us + (n - 1) us."""
    rows = []
    steps = int(round(134.0 / STEP_US))
    for index in range(steps + 1):
        t_us = index * STEP_US
        sample = int((t_us - postproc.FIRST_SAMPLE_US) // 1.0) + 1
        inside = t_us - postproc.FIRST_SAMPLE_US - (sample - 1)
        # during sample n the latch holds y(n - 1); s(n) is loaded at the falling edge
        y = decisions[sample - 2] if 2 <= sample <= len(decisions) + 1 else 0
        current = sample if inside >= 0.5 else sample - 1
        source = current - selection_delay
        s = decisions[source - 1] if 1 <= current <= len(decisions) and source >= 1 else 0
        chop = 1 if chop_sample <= sample <= 128 else 0
        u1 = u1_spike if abs(t_us - 60.0) < 1e-9 else 0.05
        rows.append((t_us * 1e-6, level(y), level(s), level(chop), 0.9 + u1 / 2, 0.9 - u1 / 2,
                     0.9 + u2_level / 2, 0.9 - u2_level / 2))
    header = "time v(xdut.y) v(xdut.s) v(xdut.chopi) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)"
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


DECISIONS = [(n * 5 // 3) % 2 for n in range(1, 129)]


def test_selection_follows_decision(tmp_path):
    waves = postproc.read_waves(write_waves(tmp_path / "w.txt", DECISIONS))
    checks = postproc.loop_checks(waves, VDDD)
    assert checks["sel_errors"] == 0
    assert checks["chop_sample"] == 39
    assert checks["u1_peak_v"] == pytest.approx(0.2)
    assert checks["u2_peak_v"] == pytest.approx(0.07)


def test_selection_one_sample_early_is_caught(tmp_path):
    waves = postproc.read_waves(write_waves(tmp_path / "w.txt", DECISIONS, selection_delay=0))
    expected = 1 + sum(DECISIONS[n - 1] != DECISIONS[n - 2] for n in range(2, 17))
    assert postproc.loop_checks(waves, VDDD)["sel_errors"] == expected


def test_chop_position(tmp_path):
    waves = postproc.read_waves(write_waves(tmp_path / "w.txt", DECISIONS, chop_sample=100))
    assert postproc.loop_checks(waves, VDDD)["chop_sample"] == 100


def test_missing_wave_file(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        postproc.read_waves(tmp_path / "none.txt")


def test_garbled_wave_line(tmp_path):
    path = write_waves(tmp_path / "w.txt", DECISIONS)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 11"):
        postproc.read_waves(path)


def test_missing_column(tmp_path):
    path = write_waves(tmp_path / "w.txt", DECISIONS)
    waves = postproc.read_waves(path)
    del waves["v(xdut.s)"]
    with pytest.raises(ValueError, match="no column"):
        postproc.loop_checks(waves, VDDD)


def test_residue_correction():
    assert postproc.corrected_code(4000, 0.015, 0.03) == pytest.approx(4000.5)
    assert postproc.corrected_code(4000, -0.015, -0.03) == pytest.approx(3999.5)


@pytest.mark.parametrize("codes", [[4000.5, 4003.2], [4003.2, 4000.5]])
def test_spread_in_both_orders(codes):
    # the reading is second order in mu, so the spread takes the slope between the two codes
    slope = measure.slope_c(4001.85 / W) / W
    assert postproc.spread_c(codes) == pytest.approx(abs(slope) * 2.7, rel=1e-9)


def conversion_log(code, residues=(0.0, 0.0), done=True, kerr=False, extra=()):
    """A conversion deck's log in ngspice's print format: bit voltages, DONE, KERR, residues."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 26701"]
    lines += [f"d{bit}                  =  {level((code >> bit) & 1):.6e}" for bit in range(18)]
    lines += [f"done_level          =  {level(done):.6e}", f"kerr_level          =  {level(kerr):.6e}",
              f"u1_final_v = {residues[0]:.6e}", f"u2_final_v = {residues[1]:.6e}"]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def figures_of(code, **options):
    return measure.parse_figures(conversion_log(code, **options))


def test_conversion_reads_the_code_and_corrects_it_by_the_residues():
    code, corrected = postproc.conversion(figures_of(3802, residues=(0.015, 0.03)), VDDD)
    assert code == 3802
    assert corrected == pytest.approx(3802.5)


@pytest.mark.parametrize("options, message", [({"done": False}, "DONE is low"), ({"kerr": True}, "KERR is high")])
def test_conversion_needs_done_and_no_clamped_k(options, message):
    with pytest.raises(ValueError, match=message):
        postproc.conversion(figures_of(3802, **options), VDDD)


@pytest.mark.parametrize("name", ["d5", "done_level", "kerr_level", "u1_final_v", "u2_final_v"])
def test_conversion_with_a_missing_figure_fails(name):
    figures = figures_of(3802)
    del figures[name]
    with pytest.raises(ValueError, match=name):
        postproc.conversion(figures, VDDD)


def test_garbled_bit_fails():
    text = conversion_log(3802).replace("d7                  =  ", "d7 = volts ")
    with pytest.raises(ValueError, match="d7"):
        measure.parse_figures(text)


def test_bit_between_the_logic_levels_fails():
    figures = figures_of(3802)
    figures["d3"] = 0.9
    with pytest.raises(ValueError, match="d3"):
        postproc.conversion(figures, VDDD)


def runs_of(codes, names, residues=None):
    residues = residues or [0.0] * len(codes)
    return {name: (code, code + residue) for name, code, residue in zip(names, codes, residues)}


@pytest.mark.parametrize("codes", [(4100, 4104, 4097), (4097, 4104, 4100)])
def test_supply_shift_in_both_orders(codes):
    results = postproc.supply(runs_of(codes, postproc.SUPPLY_RUNS))
    assert results["shift_c"] == pytest.approx(measure.shift_c([4097, 4104], 128))
    assert results["code_low"] == codes[0]
    assert results["code_nominal"] == 4104
    assert results["code_high"] == codes[2]


def test_supply_corrected_shift_from_the_residues():
    results = postproc.supply(runs_of((4100, 4101, 4100), postproc.SUPPLY_RUNS, (0.4, -0.5, 0.3)))
    assert results["shift_corrected_c"] == pytest.approx(postproc.spread_c([4100.4, 4100.5, 4100.3]))


def test_supply_with_a_missing_run_fails():
    runs = runs_of((4100, 4104, 4097), postproc.SUPPLY_RUNS)
    del runs["high"]
    with pytest.raises(ValueError, match="high"):
        postproc.supply(runs)


def write_ground_waves(path, vos, chop_sample=21):
    """Virtual grounds held at -vos at the end of every phase 2, with the sign flipped by CHOP."""
    lines = ["time v(xdut.xint1.inp) v(xdut.xint1.inn) v(xdut.chopi)"]
    steps = int(round(134.0 / STEP_US))
    for index in range(steps + 1):
        t_us = index * STEP_US
        # CHOP moves 0.1 us into the sample that it starts, clear of the 50 ns grid's ramps
        sample = int((t_us - postproc.FIRST_SAMPLE_US - 0.1) // 1.0) + 1
        chopped = sample >= chop_sample
        sign = -1.0 if chopped else 1.0
        lines.append(f"{t_us * 1e-6:.9e} {0.5 - sign * vos / 2:.9e} {0.5 + sign * vos / 2:.9e} "
                     f"{level(chopped):.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_virtual_ground_offset(tmp_path):
    waves = postproc.read_waves(write_ground_waves(tmp_path / "w.txt", 1.5e-3))
    assert postproc.virtual_ground_offset(waves, VDDD, range(6, 19), 0) == pytest.approx(1.5e-3)
    assert postproc.virtual_ground_offset(waves, VDDD, range(24, 121), 1) == pytest.approx(-1.5e-3)


def test_virtual_ground_offset_checks_the_chop(tmp_path):
    waves = postproc.read_waves(write_ground_waves(tmp_path / "w.txt", 1.5e-3, chop_sample=10))
    with pytest.raises(ValueError, match="CHOP is not 0 in sample 10"):
        postproc.virtual_ground_offset(waves, VDDD, range(6, 19), 0)


@pytest.mark.parametrize("codes", [(3802, 3806), (3806, 3802)])
def test_aggressor_shift_in_both_orders(codes):
    noisy = figures_of(codes[1], extra=["ripple_v            =  5.012000e-02 from=  4.500000e-06 to=  1.325000e-04"])
    results = postproc.aggressor(runs_of(codes, postproc.AGGRESSOR_RUNS), noisy)
    assert results["shift_c"] == pytest.approx(measure.shift_c([3802, 3806], 128))
    assert (results["code_quiet"], results["code_noisy"]) == codes
    assert results["ripple_v"] == pytest.approx(0.05012)


def test_aggressor_without_the_ripple_fails():
    with pytest.raises(ValueError, match="ripple_v"):
        postproc.aggressor(runs_of((3802, 3803), postproc.AGGRESSOR_RUNS), figures_of(3803))


def convert_figures(code, vbe1=0.7, vbe2=0.736, drop=()):
    extra = [f"vbe1_static = {vbe1:.9e} from= 5.0e-08 to= 4.5e-07", f"vbe2_static = {vbe2:.9e}",
             "power_uw = 2.741e+02"]
    figures = figures_of(code, residues=(-0.004, 0.033), extra=extra)
    for name in drop:
        del figures[name]
    return figures


# mu = 14 * 0.036 / (0.7 + 14 * 0.036) = 0.504 / 1.204, so W mu = 3456.0
@pytest.mark.parametrize("code, error", [(3450, 6.0), (3463, 7.0), (3456, 0.0)])
def test_convert_loop_error_against_the_static_front_end(tmp_path, code, error):
    waves = postproc.read_waves(write_waves(tmp_path / "convert_waves.txt", DECISIONS))
    results = postproc.convert(convert_figures(code), waves, VDDD, 27.0)
    assert results["code"] == code
    assert results["loop_error_lsb"] == pytest.approx(error, abs=1e-3)
    assert results["reading_c"] == pytest.approx(measure.reading_c(code, 128))
    assert results["error_c"] == pytest.approx(abs(measure.reading_c(code, 128) - 27.0))
    assert results["power_uw"] == pytest.approx(274.1)
    assert (results["u1_final_v"], results["u2_final_v"]) == (pytest.approx(-0.004), pytest.approx(0.033))
    assert results["sel_errors"] == 0 and results["chop_sample"] == 39


def test_convert_prints_every_figure_in_order(tmp_path):
    waves = postproc.read_waves(write_waves(tmp_path / "convert_waves.txt", DECISIONS))
    results = postproc.convert(convert_figures(3802), waves, VDDD, 27.0)
    assert list(results) == ["code", "reading_c", "error_c", "loop_error_lsb", "sel_errors", "chop_sample",
                             "u1_peak_v", "u2_peak_v", "power_uw", "u1_final_v", "u2_final_v"]


@pytest.mark.parametrize("name", ["vbe2_static", "power_uw"])
def test_convert_without_a_figure_fails(tmp_path, name):
    waves = postproc.read_waves(write_waves(tmp_path / "convert_waves.txt", DECISIONS))
    with pytest.raises(ValueError, match=name):
        postproc.convert(convert_figures(3450, drop=[name]), waves, VDDD, 27.0)


# MODEL AGAINST TRANSISTORS
@pytest.mark.parametrize("code, model_code", [(3802, 3805), (3805, 3802)])
def test_model_difference_in_both_orders(code, model_code):
    results = postproc.model_agreement(code, 0.0, 0.0, model_code, 0.0, 0.0)
    slope = measure.slope_c(3803.5 / W) / W
    assert results["code_model"] == model_code
    assert results["model_diff_c"] == pytest.approx(3 * slope)
    assert results["model_diff_corrected_c"] == pytest.approx(3 * slope)


def test_model_difference_of_equal_codes_is_zero_and_the_residues_a_diagnostic():
    results = postproc.model_agreement(3802, 0.015, 0.03, 3802, 0.0, 0.0)
    assert results["model_diff_c"] == 0.0
    assert results["model_diff_corrected_c"] == pytest.approx(0.5 * measure.slope_c(3802.25 / W) / W)


def test_model_difference_refuses_a_code_outside_the_range():
    with pytest.raises(ValueError):
        postproc.model_agreement(3802, 0.0, 0.0, 9000, 0.0, 0.0)


# CHOP
def chop_runs(k20, k60):
    return {"k20": (k20, float(k20)), "k60": (k60, float(k60))}


@pytest.mark.parametrize("step", [0, 12])
def test_chop_step_against_the_ideal_loop(tmp_path, step):
    vos = 1.5e-3
    waves = postproc.read_waves(write_ground_waves(tmp_path / "chop_waves.txt", vos))
    figures = figures_of(4128, extra=["vbe_v = 6.95e-01 from= 4.5e-06 to= 1.325e-04"])
    ideal = {k: loop.run(0.695, 0.0, n=128, k=k, test=True, vos1=vos).d for k in (20, 60)}
    results = postproc.chop(chop_runs(ideal[20], ideal[60] + step), figures, waves, VDDD)
    assert results["vos_chop0_mv"] == pytest.approx(1.5)
    assert results["vos_flip"] == pytest.approx(-1.0)
    assert results["k_step_error_lsb"] == pytest.approx(step)
    assert results["k20_offset_lsb"] == ideal[20] - W / 2


def test_chop_without_a_conversion_fails(tmp_path):
    waves = postproc.read_waves(write_ground_waves(tmp_path / "chop_waves.txt", 1.5e-3))
    figures = figures_of(4128, extra=["vbe_v = 0.695"])
    runs = chop_runs(4100, 4120)
    del runs["k60"]
    with pytest.raises(ValueError, match="k60"):
        postproc.chop(runs, figures, waves, VDDD)


def test_chop_without_vbe_fails(tmp_path):
    waves = postproc.read_waves(write_ground_waves(tmp_path / "chop_waves.txt", 1.5e-3))
    with pytest.raises(ValueError, match="vbe_v"):
        postproc.chop(chop_runs(4100, 4120), figures_of(4128), waves, VDDD)


# BIAS START
@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_bias_start_counts_conversions_below_the_threshold(order):
    currents = {"low": 2.6, "high": 118.0}
    figures = postproc.bias_start({name: {"idle_supply_ua": currents[name]} for name in order})
    assert figures == {"idle_supply_ua": 2.6, "bias_unstarted": 1}


def test_bias_start_threshold():
    started = postproc.bias_start({"a": {"idle_supply_ua": 20.0}, "b": {"idle_supply_ua": 45.0}})
    assert started == {"idle_supply_ua": 20.0, "bias_unstarted": 0}
    assert postproc.bias_start({"a": {"idle_supply_ua": 19.9}})["bias_unstarted"] == 1


@pytest.mark.parametrize("runs, message", [({}, "no conversions"),
                                           ({"a": {"idle_supply_ua": 50.0}, "b": {}}, "idle_supply_ua")])
def test_bias_start_without_a_current_fails(runs, message):
    with pytest.raises(ValueError, match=message):
        postproc.bias_start(runs)


def test_bias_start_from_a_garbled_log_fails():
    with pytest.raises(ValueError, match="idle_supply_ua"):
        postproc.bias_start({"a": measure.parse_figures("idle_supply_ua = 1.2.3\n")})
