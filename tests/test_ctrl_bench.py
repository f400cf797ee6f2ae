import pytest

from tsense import ctrl_bench

RTL = ctrl_bench.ROOT / "rtl" / "tsense_ctrl.sv"


def figures(output):
    lines = [line for line in output.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == ["failures", "unknown_outputs"]
    return {name: int(value) for name, value in (line.split(" = ") for line in lines)}


def test_rtl_matches_reference(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_bench.main() == 0
    assert figures(capsys.readouterr().out) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("old, new", [
    ("always_ff @(negedge clk or negedge rst_n)", "always_ff @(posedge clk or negedge rst_n)"),
    ("assign chop_next   = (count >= chop_at);", "assign chop_next   = (count > chop_at);"),
    ("vbe_n1 <= testq && swap_next;", "vbe_n1 <= testq;"),
    ("vbe_n2 <= s_next;", "vbe_n2 <= s_next && chop;"),
])
def test_bench_catches_a_broken_controller(tmp_path, monkeypatch, capsys, old, new):
    source = RTL.read_text()
    assert old in source
    broken = tmp_path / "tsense_ctrl.sv"
    broken.write_text(source.replace(old, new, 1))
    monkeypatch.setattr(ctrl_bench, "SOURCES", (str(broken), "benches/ctrl_tb.sv"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_bench.main() == 0
    assert figures(capsys.readouterr().out)["failures"] > 0


def test_bench_stops_without_figures_when_compile_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "tsense_ctrl.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    monkeypatch.setattr(ctrl_bench, "SOURCES", (str(broken), "benches/ctrl_tb.sv"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_bench.main() != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "0 A 000000000000000000 0 0 0 0 1 0 0 0 0 0\n",
    "0 A 000000000000000000 0 0 0 0 1 0 0 0 0 0\n0 B 00000000000000000 0 0 0 0 1 0 0 0 0 0\n0 C 000000000000000000 0 0 0 0 1 0 0 0 0 0\nend 1\n",
    "0 A 000000000000000000 0 0 0 0 1 0 0 0 0 0\n0 B 000000000000000000 0 0 0 0 1 0 0 0 0 0\n0 C 000000000000000000 0 0 q 0 1 0 0 0 0 0\nend 1\n",
])
def test_garbled_bench_log_fails(tmp_path, text):
    log = tmp_path / "case.log"
    log.write_text(text)
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse_log(log, 1)


def test_unknown_bits_are_read_as_unknown(tmp_path):
    log = tmp_path / "case.log"
    log.write_text("0 A 00000000000000000x 0 0 0 0 1 0 0 0 0 0\n0 B 000000000000000000 0 0 0 0 1 0 0 0 0 0\n"
                   "0 C 000000000000000000 0 0 z 0 1 0 0 0 0 0\nend 1\n")
    records = ctrl_bench.parse_log(log, 1)
    assert records[0][2] is None
    assert records[2][5] is None
    assert records[1][2:] == (0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0)
