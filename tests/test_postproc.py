import pytest

from tsense import measure, postproc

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
    slope = (measure.reading_c(W, 128) - measure.reading_c(0, 128)) / W
    assert postproc.spread_c(codes) == pytest.approx(abs(slope) * 2.7)


def supply_log(path, codes, residues=(0.0, 0.0)):
    lines = []
    for prefix, code in zip(("low", "nominal", "high"), codes):
        for bit in range(18):
            lines.append(f"{prefix}_d{bit}             =  {level((code >> bit) & 1):.6e}")
        lines.append(f"{prefix}_u1 = {residues[0]:.6e}")
        lines.append(f"{prefix}_u2 = {residues[1]:.6e}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("codes", [(4100, 4104, 4097), (4097, 4104, 4100)])
def test_supply_shift_in_both_orders(tmp_path, monkeypatch, codes):
    supply_log(tmp_path / "run.log", codes)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    results = postproc.supply(tmp_path)
    assert results["shift_c"] == pytest.approx(measure.shift_c([4097, 4104], 128))
    assert results["code_low"] == codes[0]


def test_supply_without_vddd_fails(tmp_path, monkeypatch):
    supply_log(tmp_path / "run.log", (4100, 4104, 4097))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_VDDD"):
        postproc.supply(tmp_path)


def test_supply_with_a_missing_run_fails(tmp_path, monkeypatch):
    supply_log(tmp_path / "run.log", (4100, 4104, 4097))
    text = "\n".join(line for line in (tmp_path / "run.log").read_text().splitlines()
                     if not line.startswith("high_d5 "))
    (tmp_path / "run.log").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    with pytest.raises(ValueError, match="high_d5"):
        postproc.supply(tmp_path)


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


def aggressor_log(path, codes):
    lines = []
    for prefix, code in zip(("quiet", "noisy"), codes):
        for bit in range(18):
            lines.append(f"{prefix}_d{bit} = {level((code >> bit) & 1):.6e}")
        lines.append(f"{prefix}_u1 = 0.0")
        lines.append(f"{prefix}_u2 = 0.0")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("codes", [(3802, 3806), (3806, 3802)])
def test_aggressor_shift_in_both_orders(tmp_path, monkeypatch, codes):
    aggressor_log(tmp_path / "run.log", codes)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    assert postproc.aggressor(tmp_path)["shift_c"] == pytest.approx(measure.shift_c([3802, 3806], 128))


def convert_log(path, code, vbe1=0.7, vbe2=0.736):
    lines = [f"d{bit} = {level((code >> bit) & 1):.6e}" for bit in range(18)]
    lines += [f"vbe1_static = {vbe1:.9e}", f"vbe2_static = {vbe2:.9e}", "power_uw = 210.0"]
    path.write_text("\n".join(lines) + "\n")


# mu = 14 * 0.036 / (0.7 + 14 * 0.036) = 0.504 / 1.204, so W mu = 3456.0
@pytest.mark.parametrize("code, error", [(3450, 6.0), (3463, 7.0), (3456, 0.0)])
def test_convert_loop_error_against_the_static_front_end(tmp_path, monkeypatch, code, error):
    convert_log(tmp_path / "run.log", code)
    write_waves(tmp_path / "convert_waves.txt", DECISIONS)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    results = postproc.convert(tmp_path)
    assert results["code"] == code
    assert results["loop_error_lsb"] == pytest.approx(error, abs=1e-3)


def test_convert_without_the_static_front_end_fails(tmp_path, monkeypatch):
    convert_log(tmp_path / "run.log", 3450)
    text = "\n".join(line for line in (tmp_path / "run.log").read_text().splitlines()
                     if not line.startswith("vbe2_static"))
    (tmp_path / "run.log").write_text(text + "\n")
    write_waves(tmp_path / "convert_waves.txt", DECISIONS)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(ValueError, match="vbe2_static"):
        postproc.convert(tmp_path)
