"""The whole-circuit benches' deck writer and runner, on a stand-in for ngspice."""

import math
import re
import sys
import textwrap
from pathlib import Path

import pytest

from tsense import blocks, conversions, measure, model, postproc

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TEMPLATES = ("convert.sp", "supply.sp", "aggressor.sp", "chop.sp")
VDDD = 1.8

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_postproc import DECISIONS, write_waves  # noqa: E402


# DECK WRITER
def test_deck_sets_the_param_and_resolves_root(tmp_path):
    title, body = conversions.deck(BENCHES / "supply.sp", (("vdda", 1.62),), root=tmp_path)
    assert title.startswith("Temperature sensor, supply sensitivity")
    lines = body.splitlines()
    assert lines.count(".param vdda = 1.62") == 1
    assert not [line for line in lines if re.match(r"\.param vdda\s*=\s*\{vdd\}", line)]
    assert "$ROOT" not in body
    assert 'sim_args=["tsense_ctrl.vvp"]' in body
    assert ".end" not in [line.strip().lower() for line in lines]


def test_deck_keeps_the_template_defaults_without_settings():
    _, body = conversions.deck(BENCHES / "chop.sp")
    assert ".param kcode = 20" in body.splitlines()
    assert ".param test = 1" in body.splitlines()


@pytest.mark.parametrize("setting", [("vdda", 1.62), ("inject", 1e-6), ("aggressor", 1)])
def test_deck_refuses_a_param_the_template_lacks(setting):
    with pytest.raises(conversions.ConversionError, match=rf"\.param {setting[0]}"):
        conversions.deck(BENCHES / "convert.sp", (setting,))


def test_deck_refuses_a_param_written_twice(tmp_path):
    template = tmp_path / "twice.sp"
    template.write_text("title\n.param vdda = 1.8\n.param vdda = 1.7\n.end\n")
    with pytest.raises(conversions.ConversionError, match="found 2"):
        conversions.deck(template, (("vdda", 1.62),))


def test_written_deck_has_the_header_and_netlist_first(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    simulator = blocks.Simulator(tmp_path / "run", header, netlist, 1.8).subfolder("k60")
    title, body = conversions.deck(BENCHES / "chop.sp", (("kcode", 60),), root=tmp_path)
    path = simulator.write("k60", title, body)
    lines = path.read_text().splitlines()
    assert path == tmp_path / "run" / "k60" / "k60.sp"
    assert lines[0] == title
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert ".param kcode = 60" in lines
    assert [line.strip() for line in lines].count(".end") == 1 and lines[-1] == ".end"
    assert (tmp_path / "run" / "k60" / ".spiceinit").read_text() == blocks.SPICEINIT


# SHARED PIECES
def spice_lines(path):
    return [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("template", TEMPLATES)
def test_every_deck_is_one_conversion_on_the_shared_pieces(template):
    lines = spice_lines(BENCHES / template)
    assert lines.count(".include benches/conversion.spice") == 1
    assert len([line for line in lines if line.lower().startswith(".model ctrl_cosim")]) == 1
    assert not [line for line in lines if re.match(r"\.(tran|option)", line, re.IGNORECASE)]
    assert len([line for line in lines if re.match(r"\.param kcode\s*=", line)]) == 1
    assert len([line for line in lines if re.match(r"\.param test\s*=", line)]) == 1
    # the shared piece reads the bias start from this source's current
    assert len([line for line in lines if line.lower().startswith("vvdda vdda_src 0 ")]) == 1


def test_transient_settings_stand_in_one_place():
    shared = spice_lines(BENCHES / "conversion.spice")
    assert shared.count(".include benches/transient.spice") == 1
    assert not [line for line in shared if line.lower().startswith(".tran")]
    tran = [line.split() for line in spice_lines(BENCHES / "transient.spice") if line.lower().startswith(".tran")]
    assert len(tran) == 1
    assert tran[0][2] == "133.5u"


def pin_levels(kcode, test):
    """Levels of the K and TEST pins' sources in conversion.spice, evaluated at kcode and test."""
    levels = {}
    for line in spice_lines(BENCHES / "conversion.spice"):
        match = re.match(r"^v(k\d|test)\s+\w+\s+0\s+\{(.+)\}\s*$", line)
        if match:
            expression = match.group(2)
            assert re.fullmatch(r"[\w\s*/+()-]+", expression), expression
            levels[match.group(1)] = eval(expression, {"floor": math.floor},
                                          {"vddd": VDDD, "kcode": kcode, "test": test})
    return levels


@pytest.mark.parametrize("kcode", [1, 20, 38, 60, 64, 127, 255, 511])
@pytest.mark.parametrize("test", [0, 1])
def test_k_pins_carry_the_bits_of_kcode(kcode, test):
    levels = pin_levels(kcode, test)
    assert set(levels) == {f"k{bit}" for bit in range(9)} | {"test"}
    assert sum(int(levels[f"k{bit}"] / VDDD) << bit for bit in range(9)) == kcode
    assert all(levels[name] in (0.0, VDDD) for name in levels)
    assert levels["test"] == VDDD * test


# RUNNER
FAKE_NGSPICE = textwrap.dedent('''
    """Stand-in for ngspice -b DECK: prints a conversion's figures in ngspice's format."""
    import os, re, shutil, sys, time
    start = time.time()
    deck = open(sys.argv[-1]).read()
    name = sys.argv[-1][:-3]
    settings = dict(re.findall(r"^\\.param (\\w+) = ([-+.\\w]+)\\s*$", deck, re.MULTILINE))
    def number(key, default):
        try:
            return float(settings[key])
        except (KeyError, ValueError):
            return default
    code = 3800 + round(100 * (number("vdda", 1.8) - 1.8)) + round(number("aggressor", 0))
    mode = os.environ.get("FAKE_MODE", "ok")
    time.sleep(float(os.environ.get("FAKE_SLEEP", "0")))
    if mode == "exit-" + name:
        print("Error: the circuit blew up")
        sys.exit(3)
    if mode == "error-" + name:
        print("Error: measure  d0  find(AT) : out of interval")
    if mode != "silent-" + name:
        for bit in range(18):
            print(f"d{bit}                  =  {1.8 * ((code >> bit) & 1):.6e}")
        print("done_level          =  1.800000e+00")
        print("kerr_level          =  0.000000e+00")
        print("u1_final_v = 1.0e-03")
        print("u2_final_v = -2.0e-03")
        print(f"idle_supply_ua = {2.6 if mode == 'unstarted-' + name else 120.0}")
        if "vbe1_static" in deck:
            print("vbe1_static = 0.7 from= 5.0e-08 to= 4.5e-07")
            print("vbe2_static = 0.736 from= 5.0e-08 to= 4.5e-07")
            print("power_uw = 274.1")
        if "ripple_v" in deck:
            print(f"ripple_v = {0.05 * number('aggressor', 0):.6e}")
        if "wrdata convert_waves.txt" in deck:
            shutil.copy(os.environ["FAKE_WAVES"], "convert_waves.txt")
    with open("times.txt", "w") as times:
        times.write(f"{start} {time.time()}\\n")
''')


@pytest.fixture
def environment(tmp_path, monkeypatch):
    fake = tmp_path / "fake_ngspice.py"
    fake.write_text(FAKE_NGSPICE)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("FAKE_MODE", "ok")
    monkeypatch.setenv("FAKE_SLEEP", "0")
    return conversions.Environment(tmp_path / "run", header, netlist, 1.8, VDDD, 30.0,
                                   (sys.executable, str(fake)))


def test_supply_runs_its_three_decks_one_after_the_other(environment, monkeypatch):
    monkeypatch.setenv("FAKE_SLEEP", "0.3")
    figures = conversions.supply(environment)
    assert (figures["code_low"], figures["code_nominal"], figures["code_high"]) == (3782, 3800, 3818)
    assert figures["shift_c"] == pytest.approx(measure.shift_c([3782, 3818], 128))
    spans = []
    for name, volts in (("low", "1.62"), ("nominal", "1.8"), ("high", "1.98")):
        folder = environment.folder / name
        assert f".param vdda = {volts}" in (folder / f"{name}.sp").read_text().splitlines()
        assert "d17" in (folder / f"{name}.log").read_text()
        spans.append([float(value) for value in (folder / "times.txt").read_text().split()])
    # each run started after the one before it ended
    spans.sort()
    assert all(earlier[1] <= later[0] for earlier, later in zip(spans, spans[1:]))


def test_aggressor_runs_its_two_decks_side_by_side(environment, monkeypatch):
    monkeypatch.setenv("FAKE_SLEEP", "0.3")
    conversions.aggressor(environment)
    spans = [[float(value) for value in (environment.folder / name / "times.txt").read_text().split()]
             for name in ("quiet", "noisy")]
    assert max(start for start, _ in spans) < min(end for _, end in spans)


def test_one_at_a_time_runs_every_task_in_order_and_names_each_failure():
    ran = []

    def fails(name):
        ran.append(name)
        raise conversions.ConversionError(f"{name} broke")

    with pytest.raises(conversions.ConversionError, match="a: a broke; c: c broke"):
        conversions.side_by_side({"a": lambda: fails("a"), "b": lambda: ran.append("b"), "c": lambda: fails("c")},
                                 at_once=1)
    assert ran == ["a", "b", "c"]


def test_a_conversion_whose_bias_had_not_started_is_counted(environment, monkeypatch):
    figures = conversions.supply(environment)
    assert (figures["bias_unstarted"], figures["idle_supply_ua"]) == (0, 120.0)
    monkeypatch.setenv("FAKE_MODE", "unstarted-high")
    figures = conversions.supply(environment)
    assert (figures["bias_unstarted"], figures["idle_supply_ua"]) == (1, 2.6)
    assert figures["code_high"] == 3818


def test_aggressor_runs_a_quiet_and_a_noisy_deck(environment):
    figures = conversions.aggressor(environment)
    assert (figures["code_quiet"], figures["code_noisy"]) == (3800, 3801)
    assert figures["ripple_v"] == pytest.approx(0.05)
    assert ".param aggressor = 1" in (environment.folder / "noisy" / "noisy.sp").read_text().splitlines()


@pytest.mark.parametrize("mode, message", [("exit-high", "high: ngspice exited with 3"),
                                           ("silent-high", "high: no line done_level = <number>")])
def test_a_run_that_fails_or_prints_no_figure_fails_the_bench(environment, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(conversions.ConversionError, match=message) as caught:
        conversions.supply(environment)
    assert "low:" not in str(caught.value) and "nominal:" not in str(caught.value)
    # the other runs still finished
    assert "d17" in (environment.folder / "low" / "low.log").read_text()


def test_an_error_line_fails_the_run(environment, monkeypatch):
    # ngspice goes on after a failed measure and exits with 0
    monkeypatch.setenv("FAKE_MODE", "error-quiet")
    with pytest.raises(conversions.ConversionError, match="quiet: quiet.sp: ngspice reported: Error: measure"):
        conversions.aggressor(environment)


class FakeDevice:
    def __init__(self, code=3803, fail=False):
        self.code, self.fail = code, fail

    def run(self, n, k, code, test, temp):
        assert (n, k, code, test) == (128, 38, 16, False)
        if self.fail:
            raise model.ModelError("vvp failed")
        return model.Conversion(self.code, 0, 0.0, 0.0, "0" * n)


def test_convert_beside_the_model(environment, monkeypatch, tmp_path):
    monkeypatch.setenv("FAKE_WAVES", str(write_waves(tmp_path / "waves.txt", DECISIONS)))
    seen = []
    monkeypatch.setattr(conversions.model_bench, "device",
                        lambda simulator, points: seen.append(points) or FakeDevice())
    figures = conversions.convert(environment)
    assert seen == [[(30.0, 16)]]
    assert figures["code"] == 3800
    assert figures["code_model"] == 3803
    assert figures["model_diff_c"] == pytest.approx(3 * measure.slope_c(3801.5 / 8256) / 8256)
    for name in ("reading_c", "error_c", "loop_error_lsb", "sel_errors", "chop_sample", "u1_peak_v",
                 "u2_peak_v", "power_uw", "u1_final_v", "u2_final_v", "idle_supply_ua", "bias_unstarted"):
        assert name in figures
    assert (environment.folder / "convert" / "convert.sp").is_file()


def test_convert_fails_when_the_model_fails(environment, monkeypatch, tmp_path):
    monkeypatch.setenv("FAKE_WAVES", str(write_waves(tmp_path / "waves.txt", DECISIONS)))
    monkeypatch.setattr(conversions.model_bench, "device", lambda simulator, points: FakeDevice(fail=True))
    with pytest.raises(conversions.ConversionError, match="model: vvp failed"):
        conversions.convert(environment)


def test_convert_without_waves_fails(environment, monkeypatch, tmp_path):
    monkeypatch.setenv("FAKE_WAVES", str(tmp_path / "none.txt"))
    monkeypatch.setattr(conversions.model_bench, "device", lambda simulator, points: FakeDevice())
    with pytest.raises(conversions.ConversionError, match="convert"):
        conversions.convert(environment)


def test_main_prints_the_figures_or_exits_non_zero(environment, monkeypatch, capsys):
    monkeypatch.setattr(conversions.Environment, "from_os", classmethod(lambda cls: environment))
    assert conversions.main(["conversions", "supply"]) == 0
    printed = measure.parse_figures(capsys.readouterr().out)
    assert printed["code_high"] == 3818
    monkeypatch.setenv("FAKE_MODE", "silent-nominal")
    assert conversions.main(["conversions", "supply"]) == 1
    assert "nominal" in capsys.readouterr().err
    assert conversions.main(["conversions", "nothing"]) == 2


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(conversions.ConversionError, match="SIGNOFF_DIR"):
        conversions.Environment.from_os()


# VBE UNIT MISMATCH COPY
def test_unit_copy_widens_only_the_n_half_unit(tmp_path):
    chop_deck = conversions.unit_mismatch_copy(tmp_path / "copy")
    original = (ROOT / "spice" / "integ1.spice").read_text().splitlines()
    copied = (tmp_path / "copy" / "integ1.spice").read_text().splitlines()
    changed = [(old, new) for old, new in zip(original, copied) if old != new]
    assert len(original) == len(copied)
    assert changed == [("xcnv TOPN BNV sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9",
                        "xcnv TOPN BNV sky130_fd_pr__cap_mim_m3_1 w=9.9495 l=9.9")]
    conversion = (tmp_path / "copy" / "conversion.spice").read_text()
    assert f".include {(tmp_path / 'copy' / 'integ1.spice').resolve()}\n" in conversion
    assert ".include spice/integ1.spice" not in conversion
    _, body = conversions.deck(chop_deck, (("kcode", 60),))
    assert f".include {(tmp_path / 'copy' / 'conversion.spice').resolve()}" in body.splitlines()
    assert ".param kcode = 60" in body.splitlines()


def test_unit_copy_without_the_unit_fails(tmp_path):
    root = tmp_path / "root"
    for name in ("spice/integ1.spice", "benches/conversion.spice", "benches/chop.sp"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text((ROOT / name).read_text())
    integ1 = root / "spice" / "integ1.spice"
    integ1.write_text(integ1.read_text().replace("xcnv TOPN BNV", "xcnv TOPN BNX"))
    with pytest.raises(conversions.ConversionError, match="VBE unit"):
        conversions.unit_mismatch_copy(tmp_path / "copy", root=root)


def test_controller_image_is_linked_under_a_lowercase_name(tmp_path):
    # ngspice lowers the case of the .model line, so a root with capitals must not reach it
    root = tmp_path / "Clone"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "tsense_ctrl.vvp").write_text("image")
    folder = tmp_path / "run"
    folder.mkdir()
    link = blocks.link_controller(folder, root)
    assert link.name == "tsense_ctrl.vvp" and link.read_text() == "image"
    blocks.link_controller(folder, root)
    assert link.read_text() == "image"
    _, body = conversions.deck(BENCHES / "convert.sp", root=root)
    model = [line for line in body.splitlines() if line.lower().startswith(".model ctrl_cosim")]
    assert model == [line.lower() for line in model]


def test_controller_link_fails_without_the_image(tmp_path):
    with pytest.raises(blocks.BlockError, match="make rtl"):
        blocks.link_controller(tmp_path, tmp_path / "empty")
