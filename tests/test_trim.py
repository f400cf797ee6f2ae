import math
import random
import re
import shutil
import sys
from pathlib import Path

import pytest

from tsense import loop, measure, trim
from tsense.trim import TrimError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
A = 684.8618
B = -288.2868
WINDOWS = {128: (30, 46), 512: (118, 182)}
HALF = {128: 4128, 512: 65664}


# SYNTHETIC DEVICES
def chop_weight(n, k):
    """2 S(K)/W - 1 for a K that need not be whole."""
    return 2.0 * (k * n - k * (k - 1) / 2) / (n * (n + 1) / 2) - 1.0


class SyntheticDevice:
    """Residue r0 (2 S(K)/W - 1) + other in test mode, a reading linear in the code otherwise."""

    def __init__(self, r0=None, other=None, step_c=-0.15, best_code=16, fraction=0.0):
        self.r0 = r0 or {128: 180.0, 512: 2900.0}
        self.other = other or {128: 0.0, 512: 0.0}
        self.step_c = step_c
        self.best_code = best_code
        self.fraction = fraction  # of a step, the reading's distance from temp at best_code
        self.calls = []

    @classmethod
    def zero_at(cls, zeros, r0=None, **options):
        """A device whose test-mode residue crosses zero at the given (fractional) K of each N."""
        r0 = r0 or {128: 180.0, 512: 2900.0}
        other = {n: -r0[n] * chop_weight(n, zeros[n]) for n in zeros}
        return cls(r0=r0, other=other, **options)

    def residue(self, n, k):
        return self.r0[n] * chop_weight(n, k) + self.other[n]

    def reading(self, code, temp):
        return temp + self.step_c * (code - self.best_code - self.fraction)

    def convert(self, n, k, code, test, temp):
        self.calls.append((n, k, code, test, temp))
        w = n * (n + 1) // 2
        if test:
            return round(w / 2 + self.residue(n, k))
        return round((self.reading(code, temp) - B) * w / A)


class LoopDevice:
    """The ideal loop with fixed OTA offsets; the bias code moves the input density."""

    def __init__(self, vos1, vos2=0.0, mu_30=0.464, mu_per_code=-2.0e-4):
        self.vos1 = vos1
        self.vos2 = vos2
        self.mu_30 = mu_30
        self.mu_per_code = mu_per_code

    def convert(self, n, k, code, test, temp):
        if test:
            result = loop.run(0.7, 0.003, n=n, k=k, test=True, vos1=self.vos1, vos2=self.vos2)
        else:
            mu = self.mu_30 + self.mu_per_code * (code - 16)
            result = loop.run_mu(mu, n=n, k=k, vos1=self.vos1, vos2=self.vos2)
        return result.d


def brute_k(device, n, code=16, temp=30.0):
    low, high = WINDOWS[n]
    centre = (low + high) // 2
    residues = {k: device.convert(n, k, code, True, temp) - HALF[n] for k in range(low, high + 1)}
    best = min(residues, key=lambda k: (abs(residues[k]), abs(k - centre), k))
    return best, residues[best]


# CHOP POSITION
def test_nominal_k_and_windows():
    assert trim.nominal_k(128) == 38
    assert trim.nominal_k(512) == 150
    assert trim.k_window(128) == WINDOWS[128]
    assert trim.k_window(512) == WINDOWS[512]
    assert trim.weight_before(128, 38) == 38 * 128 - 38 * 37 // 2
    assert trim.weight_before(512, 512) == 131328


@pytest.mark.parametrize("n, half_width", [(128, 38), (128, 0), (512, 151)])
def test_windows_past_the_range_fail(n, half_width):
    with pytest.raises(TrimError, match="window"):
        trim.k_window(n, half_width)


@pytest.mark.parametrize("n, zero", [(128, 30.3), (128, 31.3), (128, 44.7), (128, 45.7), (128, 38.2),
                                     (512, 118.3), (512, 120.2), (512, 179.8), (512, 181.7), (512, 150.4)])
@pytest.mark.parametrize("sign", [1, -1])
def test_k_found_across_the_window(n, zero, sign):
    r0 = {128: sign * 180.0, 512: sign * 2900.0}
    device = SyntheticDevice.zero_at({n: zero}, r0=r0)
    result = trim.find_k(device, n)
    assert result.k == round(zero)
    assert result.bracketed
    assert (result.k, result.residue_lsb) == brute_k(device, n)
    assert all(WINDOWS[n][0] <= call[1] <= WINDOWS[n][1] for call in device.calls[:result.conversions])


@pytest.mark.parametrize("n", [128, 512])
@pytest.mark.parametrize("other_sign", [1, -1])
@pytest.mark.parametrize("r0_sign", [1, -1])
def test_residue_without_a_zero_keeps_k_in_the_window(n, other_sign, r0_sign):
    # OTA1 too small to cancel the other terms anywhere in the window
    r0 = {128: r0_sign * 40.0, 512: r0_sign * 600.0}
    other = {128: other_sign * 20.0, 512: other_sign * 300.0}
    device = SyntheticDevice(r0=r0, other=other)
    result = trim.find_k(device, n)
    low, high = WINDOWS[n]
    assert not result.bracketed
    assert result.k == (low if r0_sign == other_sign else high)
    assert (result.k, result.residue_lsb) == brute_k(device, n)
    assert all(low <= call[1] <= high for call in device.calls)


@pytest.mark.parametrize("n", [128, 512])
def test_flat_residue_stays_near_the_nominal_k(n):
    # no dependence on K at all, as with the review's +N/2 counting slip
    device = SyntheticDevice(r0={128: 0.0, 512: 0.0}, other={128: 64.0, 512: 256.0})
    result = trim.find_k(device, n)
    assert not result.bracketed
    assert result.k == trim.nominal_k(n)
    assert all(WINDOWS[n][0] <= call[1] <= WINDOWS[n][1] for call in device.calls)


@pytest.mark.parametrize("n", [128, 512])
@pytest.mark.parametrize("vos1, vos2", [(0.6e-3, 0.0), (-0.6e-3, 0.0), (0.45e-3, 1.0e-3),
                                        (-0.9e-3, -1.5e-3), (0.05e-3, 2.0e-3)])
def test_k_on_the_ideal_loop_matches_a_full_scan(n, vos1, vos2):
    device = LoopDevice(vos1, vos2)
    result = trim.find_k(device, n)
    best, residue = brute_k(device, n)
    assert abs(result.residue_lsb) == abs(residue)
    assert WINDOWS[n][0] <= result.k <= WINDOWS[n][1]
    assert result.conversions < WINDOWS[n][1] - WINDOWS[n][0]


# BIAS CODE
@pytest.mark.parametrize("step_c", [-0.1, -0.2, -0.13])
@pytest.mark.parametrize("best_code", [0, 1, 7, 8, 15, 16, 17, 24, 30, 31])
@pytest.mark.parametrize("fraction", [-0.3, 0.0, 0.35])
def test_code_of_a_known_ramp(step_c, best_code, fraction):
    device = SyntheticDevice(step_c=step_c, best_code=best_code, fraction=fraction)
    code, reading = trim.find_code(device, 512, 150, 30.0, A, B)
    assert code == best_code
    d = device.convert(512, 150, code, False, 30.0)
    assert reading == pytest.approx(A * d / 131328 + B)
    assert reading == pytest.approx(device.reading(code, 30.0), abs=0.006)


@pytest.mark.parametrize("best_code, expected", [(-3.0, 0), (36.0, 31)])
def test_code_past_the_range_takes_the_end(best_code, expected):
    device = SyntheticDevice(step_c=-0.15, best_code=best_code)
    code, _ = trim.find_code(device, 512, 150, 30.0, A, B)
    assert code == expected


def test_code_uses_the_normal_mode_at_the_given_k():
    device = SyntheticDevice(best_code=21)
    trim.find_code(device, 512, 147, 30.0, A, B)
    assert {(call[0], call[1], call[3], call[4]) for call in device.calls} == {(512, 147, False, 30.0)}


# WHOLE TRIM
def test_trim_of_a_synthetic_device():
    device = SyntheticDevice.zero_at({128: 41.2, 512: 139.7}, step_c=-0.12, best_code=19, fraction=0.2)
    result = trim.trim(device, 30.0, A, B)
    assert (result.k128.k, result.k512.k, result.code) == (41, 140, 19)
    assert result.k128.bracketed and result.k512.bracketed
    assert result.reading_c == pytest.approx(30.0 - 0.2 * -0.12, abs=0.006)
    assert result.conversions == len(set(device.calls))
    assert result.conversions <= 30

    # the code search runs at N = 512 with that length's K, and K at the nominal code in test mode
    normal = {call for call in device.calls if not call[3]}
    assert {(call[0], call[1]) for call in normal} == {(512, 140)}
    assert all(call[2] == 16 for call in device.calls if call[3])


def test_trim_on_the_ideal_loop():
    device = LoopDevice(0.5e-3, 0.8e-3, mu_30=0.4655, mu_per_code=-2.3e-4)
    result = trim.trim(device, 30.0, A, B)
    for search, n in ((result.k128, 128), (result.k512, 512)):
        assert abs(search.residue_lsb) == abs(brute_k(device, n)[1])
    readings = [measure.reading_c(device.convert(512, result.k512.k, code, False, 30.0), 512, A, B)
                for code in range(32)]
    nearest = min(range(32), key=lambda code: abs(readings[code] - 30.0))
    assert abs(result.reading_c - 30.0) == pytest.approx(abs(readings[nearest] - 30.0))


# CODE TABLES
class RecordingDevice:
    def __init__(self, device):
        self.device = device
        self.records = []

    def convert(self, n, k, code, test, temp):
        d = self.device.convert(n, k, code, test, temp)
        self.records.append(f"{n} {k} {code} {int(test)} {temp:.1f} {d}")
        return d


def recorded_trim():
    device = RecordingDevice(SyntheticDevice.zero_at({128: 35.4, 512: 163.2}, best_code=12, fraction=-0.25))
    return trim.trim(device, 30.0, A, B), device.records


def write_table(path, records, comments=True):
    lines = ["# n k code test temp_c d"] if comments else []
    for index, record in enumerate(records):
        lines.append(record + ("  # recorded" if comments and index % 3 == 0 else ""))
        if comments and index % 5 == 0:
            lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_in_both_orders_gives_the_same_trim(tmp_path):
    expected, records = recorded_trim()
    forward = trim.trim(trim.TableDevice(write_table(tmp_path / "forward.txt", records)), 30.0, A, B)
    backward = trim.trim(trim.TableDevice(write_table(tmp_path / "backward.txt", records[::-1])), 30.0, A, B)
    assert forward == expected
    assert backward == expected


def test_table_repeats_that_agree_are_accepted(tmp_path):
    expected, records = recorded_trim()
    table = trim.TableDevice(write_table(tmp_path / "table.txt", records + records[:4]))
    assert trim.trim(table, 30.0, A, B) == expected


@pytest.mark.parametrize("index", [0, 5, -1])
def test_table_missing_a_record_names_it(tmp_path, index):
    _, records = recorded_trim()
    dropped = index % len(records)
    missing = records[dropped].split()
    kept = [record for number, record in enumerate(records) if number != dropped]
    table = trim.TableDevice(write_table(tmp_path / "table.txt", kept))
    text = f"no record for (n {missing[0]}, k {missing[1]}, code {missing[2]}, test {missing[3]}, temp 30 C)"
    with pytest.raises(TrimError, match=re.escape(text)):
        trim.trim(table, 30.0, A, B)


@pytest.mark.parametrize("line, message", [
    ("128 38 16 1 30.0", "5 fields"),
    ("128 38 16 1 30.0 4128 4130", "7 fields"),
    ("128 38 16 1 30.0 41z8", "cannot read"),
    ("128 38 16.0 1 30.0 4128", "cannot read"),
    ("128 thirty-eight 16 1 30.0 4128", "cannot read"),
    ("128 38 16 1 nan 4128", "not finite"),
    ("256 38 16 1 30.0 4128", "128 or 512"),
    ("128 128 16 1 30.0 4128", "outside 1..127"),
    ("128 38 32 1 30.0 4128", "outside 0..31"),
    ("128 38 16 2 30.0 4128", "0 or 1"),
    ("128 38 16 1 30.0 8257", "outside 0..8256"),
])
def test_garbled_table_lines_fail_with_file_and_line(tmp_path, line, message):
    path = tmp_path / "table.txt"
    path.write_text(f"# codes\n128 37 16 1 30.0 4130\n{line}\n512 150 16 1 30.0 65664\n")
    with pytest.raises(TrimError, match=re.escape(f"{path}:3: ") + ".*" + re.escape(message)):
        trim.TableDevice(path)


def test_repeated_records_are_handed_out_once_each_in_file_order(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("128 38 16 1 30.0 4130\n512 150 16 1 30 65664\n# repeat\n128 38 16 1 30 4127\n")
    table = trim.TableDevice(path)
    assert trim.CountingDevice(table).convert_many(128, 38, 16, True, 30.0, 2) == [4130, 4127]
    with pytest.raises(TrimError, match=re.escape("all 2 records for (n 128, k 38, code 16, test 1, temp 30 C) are used")):
        table.convert(128, 38, 16, True, 30.0)


def test_table_short_of_the_averaging_fails(tmp_path):
    _, records = recorded_trim()
    table = trim.TableDevice(write_table(tmp_path / "table.txt", records))
    with pytest.raises(TrimError, match="are used"):
        trim.trim(table, 30.0, A, B, averaging=trim.Averaging(2, 1, 1))


def test_empty_or_absent_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# nothing measured\n\n")
    with pytest.raises(TrimError, match="no records"):
        trim.TableDevice(path)
    with pytest.raises(TrimError, match="does not exist"):
        trim.TableDevice(tmp_path / "absent.txt")


def test_bad_code_from_a_device_fails():
    class Broken:
        def convert(self, n, k, code, test, temp):
            return 9000

    with pytest.raises(TrimError, match="unusable code"):
        trim.find_k(Broken(), 128)


# NGSPICE DECK
TIE = re.compile(r"^r\w+\s+(\w+)\s+(\w+)\s+1k\s*$", re.IGNORECASE)
STATIC_PINS = [f"K{index}" for index in range(9)] + ["TEST", "NSEL"] + [f"TRIM{index}" for index in range(5)]


def ties(text):
    """Level of every static pin tied through 1 kOhm: 1 for hi or VDDA, 0 for ground."""
    found = {}
    for line in text.splitlines():
        match = TIE.match(line)
        if match and match.group(1).upper() in STATIC_PINS:
            pin, node = match.group(1).upper(), match.group(2)
            assert pin not in found, f"{pin} is tied twice"
            assert node in ("0", "hi", "VDDA"), line
            found[pin] = 0 if node == "0" else 1
    return found


def decoded(pins, name, width):
    return sum(pins[f"{name}{index}"] << index for index in range(width))


def deck(n, k, code, test, temp=30.0):
    return trim.conversion_deck("header.spice", "cells.spice", n, k, code, test, temp)


@pytest.mark.parametrize("n, k", [(128, 1), (128, 2), (128, 37), (128, 38), (128, 64), (128, 127),
                                  (512, 1), (512, 150), (512, 255), (512, 256), (512, 300), (512, 511)])
@pytest.mark.parametrize("code, test", [(16, False), (0, True), (1, False), (5, True), (20, False), (31, True)])
def test_deck_ties_the_pins(n, k, code, test):
    pins = ties(deck(n, k, code, test))
    assert set(pins) == set(STATIC_PINS)
    assert decoded(pins, "K", 9) == k
    assert decoded(pins, "TRIM", 5) == code
    assert pins["TEST"] == int(test)
    assert pins["NSEL"] == (n == 512)


def test_deck_ties_match_the_project_benches():
    # code 16 and NSEL = 0 from the stimulus, K = 38 and TEST = 0 from the convert deck's .param lines
    project = ties((ROOT / "benches" / "stimulus.spice").read_text())
    settings = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", (ROOT / "benches" / "convert.sp").read_text(),
                               re.MULTILINE))
    pins = ties(deck(128, 38, 16, False))
    assert {pin: pins[pin] for pin in project} == project
    assert decoded(pins, "K", 9) == int(settings["kcode"]) == 38
    assert pins["TEST"] == int(settings["test"]) == 0


@pytest.mark.parametrize("n, read_us, stop_us", [(128, 133.0, 133.5), (512, 517.0, 517.5)])
def test_deck_reads_the_code_after_done(n, read_us, stop_us):
    text = deck(n, trim.nominal_k(n), 16, False)
    tran = re.findall(r"^\.tran\s+5n\s+(\S+)u\s*$", text, re.MULTILINE)
    assert [float(value) for value in tran] == [stop_us]
    times = re.findall(r"^\s*meas tran \S+ find v\((\S+)\) at=(\S+)u\s*$", text, re.MULTILINE)
    assert {node for node, _ in times} == {"D$bit", "DONE", "KERR", "VDDD"}
    assert {float(value) for _, value in times} == {read_us}


def test_deck_includes_and_temperature(tmp_path):
    text = trim.conversion_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 128, 38, 16, False, -40.0)
    lines = text.splitlines()
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    for piece in ("tsense_ctrl", "integ1", "integ2", "tsense_core"):
        assert f".include {ROOT / 'spice' / piece}.spice" in lines
    assert "$ROOT" not in text
    assert 'sim_args=["tsense_ctrl.vvp"]' in text
    assert lines.index(".temp -40") > 2
    assert ".param xhigh_temp = -40" in lines
    assert "tsense_core" in text and "xdut " in text


def test_deck_refuses_codes_the_pins_cannot_carry():
    for n, k, code in ((128, 0, 16), (128, 128, 16), (512, 512, 16), (128, 38, 32), (128, 38, -1), (256, 38, 16)):
        with pytest.raises(TrimError):
            deck(n, k, code, False)


def test_changed_stimulus_is_noticed(tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "stimulus.spice").read_text().replace("rtr2 TRIM2 0 1k\n", "")
    (tmp_path / "benches" / "stimulus.spice").write_text(text)
    with pytest.raises(TrimError, match="static ties"):
        trim.stimulus_without_ties(tmp_path)


# NGSPICE LOG
def fake_log():
    return (CASES / "trim_convert_n128.log").read_text()


def test_log_gives_the_code():
    assert trim.parse_conversion_log(fake_log(), 128) == 3791


@pytest.mark.parametrize("old, new, message", [
    ("d5                  =  0.000000e+00\n", "", "no line d5"),
    ("d9                  =  1.800000e+00", "d9                  =  1.80x000e+00", "cannot read"),
    ("d2                  =  1.800000e+00", "d2                  =  9.000000e-01", "between the logic thresholds"),
    ("done_level          =  1.800000e+00", "done_level          =  0.000000e+00", "DONE is low"),
    ("kerr_level          =  0.000000e+00", "kerr_level          =  1.800000e+00", "KERR is high"),
    ("vddd_level          =  1.800000e+00\n", "", "no line vddd_level"),
    ("No. of Data Rows", "Error: measure  d3  find(AT) : out of interval\nNo. of Data Rows", "ngspice reported"),
    ("No. of Data Rows", " meas tran d3 find v(D3) at=133u failed!\nNo. of Data Rows", "ngspice reported"),
    ("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows", "ngspice reported"),
    ("d11                 =  1.800000e+00\n", "d11                 =  1.800000e+00\nd11 = 0\n", "printed twice"),
])
def test_garbled_log_fails(old, new, message):
    text = fake_log()
    assert old in text
    with pytest.raises(TrimError, match=message):
        trim.parse_conversion_log(text.replace(old, new, 1), 128)


def test_log_code_must_fit_the_length():
    text = fake_log().replace("d13                 =  0.000000e+00", "d13                 =  1.800000e+00")
    with pytest.raises(TrimError, match="outside 0..8256"):
        trim.parse_conversion_log(text, 128)
    assert trim.parse_conversion_log(text, 512) == 3791 + 8192


# NGSPICE RUN, WITH A STAND-IN FOR THE SIMULATOR
def fake_root(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    for name in ("stimulus.spice", "convert.sp"):
        shutil.copy(ROOT / "benches" / name, root / "benches" / name)
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "tsense_ctrl.vvp").write_text("")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    return root


def stand_in(tmp_path, log, status=0):
    """A script that checks its arguments and start-up file, prints a log and exits with status."""
    script = tmp_path / "ngspice_stand_in.py"
    script.write_text(
        "import os, sys\n"
        "assert sys.argv[1] == '-b' and os.path.isfile(sys.argv[2]), sys.argv\n"
        "assert os.environ['SPICE_USERINIT_DIR'] == os.getcwd()\n"
        f"sys.stdout.write(open({str(log)!r}).read())\n"
        f"sys.exit({status})\n")
    return (sys.executable, str(script))


def test_run_writes_start_up_file_and_reads_the_log(tmp_path):
    root = fake_root(tmp_path)
    work = tmp_path / "work"
    device = trim.NgspiceDevice(tmp_path / "header.spice", tmp_path / "cells.spice", work, root=root,
                                command=stand_in(tmp_path, CASES / "trim_convert_n128.log"))
    assert device.convert(128, 38, 16, False, 27.0) == 3791
    assert (work / ".spiceinit").read_text().splitlines()[:5] == [
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
    written = (work / "convert_n128_k38_code16_normal_27C.sp").read_text()
    assert written == trim.conversion_deck(tmp_path / "header.spice", tmp_path / "cells.spice",
                                           128, 38, 16, False, 27.0, root)
    assert (work / "convert_n128_k38_code16_normal_27C.log").read_text() == fake_log()


def test_run_fails_when_ngspice_fails(tmp_path):
    root = fake_root(tmp_path)
    device = trim.NgspiceDevice(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "work", root=root,
                                command=stand_in(tmp_path, CASES / "trim_convert_n128.log", status=1))
    with pytest.raises(TrimError, match="exited with 1"):
        device.convert(128, 38, 16, False, 27.0)


def test_run_needs_its_inputs(tmp_path):
    root = fake_root(tmp_path)
    with pytest.raises(TrimError, match="absent.spice does not exist"):
        trim.NgspiceDevice(tmp_path / "absent.spice", tmp_path / "cells.spice", tmp_path / "work", root=root)
    (root / "build" / "rtl" / "tsense_ctrl.vvp").unlink()
    with pytest.raises(TrimError, match="make rtl"):
        trim.NgspiceDevice(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "work", root=root)


# AVERAGING
def test_averaging_rule_known_answers():
    # noise of the mean at most a third of a step: M = ceil((3 noise / step)^2)
    assert trim.conversions_for(1.0, 3.0) == 1
    assert trim.conversions_for(1.0, 1.0) == 9
    assert trim.conversions_for(0.746, 0.915) == 6
    assert trim.conversions_for(0.0, 1.0) == 1
    assert trim.k_step_lsb(128) == pytest.approx(7.75 * 0.45e-3 * 90.5 / 0.69)
    assert trim.k_step_lsb(512) == pytest.approx(7.75 * 0.45e-3 * 362.5 / 0.69)
    assert trim.code_step_lsb(512, a=700.0) == pytest.approx(0.07 / 700.0 * 131328)


@pytest.mark.parametrize("noise, step", [(-0.1, 1.0), (float("nan"), 1.0), (1.0, 0.0), (1.0, -2.0)])
def test_averaging_rule_refuses_bad_figures(noise, step):
    with pytest.raises(TrimError):
        trim.conversions_for(noise, step)


@pytest.mark.parametrize("bad", [0, -3, 1.5, True])
def test_averaging_must_be_whole_and_positive(bad):
    with pytest.raises(TrimError):
        trim.Averaging(bad, 1, 1)


def test_points_are_converted_again_and_never_kept():
    device = SyntheticDevice.zero_at({128: 38.0})
    counted = trim.CountingDevice(device)
    counted.convert_many(128, 38, 16, True, 30.0, 3)
    counted.convert_many(128, 38, 16, True, 30.0, 3)
    assert counted.conversions == 6
    assert len(device.calls) == 6


# SEARCHES UNDER NOISE
# One OTA1 sigma of residue at each length (about 41 and 652 LSB unchopped), a zero at a random K,
# and Gaussian noise on every conversion. Each draw is trimmed with and without noise; a draw
# misses when a noisy result lies more than one step from the noiseless one.
R0_SIGMA = {128: 41.0, 512: 652.0}
NOISE_LEVELS = (0.5, 0.75, 1.0)  # rms LSB of one conversion at N = 128; N = 512 has ten times it
DRAWS = 40


class NoisyDevice:
    def __init__(self, device, noise_lsb, seed):
        self.device = device
        self.noise_lsb = noise_lsb
        self.random = random.Random(seed)

    def convert(self, n, k, code, test, temp):
        w = n * (n + 1) // 2
        exact = self.device.exact(n, k, code, test, temp)
        return min(w, max(0, round(exact + self.random.gauss(0.0, self.noise_lsb[n]))))


class ExactDevice(SyntheticDevice):
    """The synthetic device before rounding, so that the noise acts on the exact code."""

    def exact(self, n, k, code, test, temp):
        w = n * (n + 1) // 2
        if test:
            return w / 2 + self.residue(n, k)
        return (self.reading(code, temp) - B) * w / A

    def convert(self, n, k, code, test, temp):
        return round(self.exact(n, k, code, test, temp))


def noisy_draws(level, offset=1.0):
    noise = {128: level, 512: 10.0 * level}
    averaging = trim.averaging_for(noise[128], noise[512])
    misses = []
    for draw in range(DRAWS):
        generator = random.Random(1000 * draw + int(100 * level))
        zeros = {128: generator.uniform(33.0, 43.0), 512: generator.uniform(135.0, 165.0)}
        sign = generator.choice((1, -1))
        r0 = {n: sign * offset * R0_SIGMA[n] * generator.uniform(0.7, 1.3) for n in R0_SIGMA}
        quiet = ExactDevice.zero_at(zeros, r0=r0, step_c=-generator.uniform(0.07, 0.2),
                                    best_code=generator.randint(4, 27), fraction=generator.uniform(-0.5, 0.5))
        expected = trim.trim(quiet, 30.0, A, B)
        found = trim.trim(NoisyDevice(quiet, noise, seed=draw), 30.0, A, B, averaging=averaging)
        for name, got, want in (("K128", found.k128.k, expected.k128.k), ("K512", found.k512.k, expected.k512.k),
                                ("code", found.code, expected.code)):
            if abs(got - want) > 1:
                misses.append((level, draw, name, got, want))
    return averaging, misses


# With half a sigma of OTA1 offset a K step is half as large against the same noise, so misses
# are expected there; the residue they leave is half a step's worth.
@pytest.mark.parametrize("offset, allowed", [(1.0, 0.1), (0.5, 0.3)])
@pytest.mark.parametrize("level", NOISE_LEVELS)
def test_noisy_trim_lands_within_a_step(level, offset, allowed):
    averaging, misses = noisy_draws(level, offset)
    table = "\n".join(f"  noise {m[0]} LSB, draw {m[1]}: {m[2]} {m[3]} against {m[4]}" for m in misses)
    print(f"\nnoise {level} LSB at N = 128, OTA1 {offset} sigma, M = {averaging.k128} / {averaging.k512} / "
          f"{averaging.code}: {len(misses)} misses in {3 * DRAWS} searches" + (f"\n{table}" if misses else ""))
    assert len(misses) <= allowed * 3 * DRAWS, table


def test_single_conversions_miss_under_the_same_noise():
    # without averaging the same draws miss far more often, so the test above can fail
    noise = {128: 1.0, 512: 10.0}
    misses = 0
    for draw in range(DRAWS):
        generator = random.Random(1000 * draw + 100)
        zeros = {128: generator.uniform(33.0, 43.0), 512: generator.uniform(135.0, 165.0)}
        quiet = ExactDevice.zero_at(zeros, r0=dict(R0_SIGMA), step_c=-0.07, best_code=16)
        expected = trim.trim(quiet, 30.0, A, B)
        found = trim.trim(NoisyDevice(quiet, noise, seed=draw), 30.0, A, B)
        misses += abs(found.k512.k - expected.k512.k) > 1
    assert misses >= 0.25 * DRAWS


@pytest.mark.parametrize("n", [128, 512])
def test_flat_residue_under_noise_keeps_the_nominal_k(n):
    # no OTA1 offset: the residue does not move with K, and noise alone must not pick an edge
    noise = {128: 0.75, 512: 7.5}
    averaging = trim.averaging_for(noise[128], noise[512])
    count = averaging.k128 if n == 128 else averaging.k512
    landed = []
    for draw in range(20):
        quiet = ExactDevice(r0={128: 0.0, 512: 0.0}, other={128: 0.3, 512: 3.0})
        found = trim.find_k(NoisyDevice(quiet, noise, seed=draw), n, count=count, tie=averaging.tie_lsb(n))
        landed.append(found.k)
    assert sum(abs(k - trim.nominal_k(n)) <= 2 for k in landed) >= 16, landed
    # edges closer than two sigmas of their difference count as flat, so about one draw in 22
    # reaches an edge; those draws are listed
    edges = [(draw, k) for draw, k in enumerate(landed) if not WINDOWS[n][0] < k < WINDOWS[n][1]]
    print(f"N = {n}: draws at a window edge (draw, K): {edges}")
    assert len(edges) <= 3, landed


def test_tie_follows_the_noise_of_two_means():
    averaging = trim.Averaging(8, 32, 3, noise_128_lsb=1.0, noise_512_lsb=8.0)
    assert averaging.tie_lsb(128) == pytest.approx(2.0 * math.sqrt(2.0 / 8) * 1.0)
    assert averaging.tie_lsb(512) == pytest.approx(2.0 * math.sqrt(2.0 / 32) * 8.0)
    assert trim.SINGLE.tie_lsb(128) == 0.0


def test_trim_time_at_one_megahertz():
    k128 = trim.KResult(n=128, k=38, residue_lsb=0.0, bracketed=True, window=(30, 46), conversions=36)
    k512 = trim.KResult(n=512, k=150, residue_lsb=0.0, bracketed=True, window=(118, 182), conversions=324)
    result = trim.TrimResult(k128=k128, k512=k512, code=16, reading_c=30.0, conversions=36 + 324 + 21)
    assert trim.time_ms(result) == pytest.approx((36 * 130 + 345 * 514) / 1000.0)
