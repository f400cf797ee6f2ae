"""Starting points of the OTA decks, fitted over corners and temperatures."""

import re

import pytest

from tsense import blocks, startpoint

ROOT = blocks.ROOT
CONDITIONS = [(vdd, temp) for vdd in (1.62, 1.8, 1.98) for temp in (-40.0, 30.0, 125.0)]


def known(vdd, temp):
    return 0.665 + 0.998 * (vdd - 1.8) + 9.6e-4 * (temp - 30.0) - 1.1e-6 * (temp - 30.0) ** 2


# FIT
def test_fit_recovers_known_coefficients_in_any_order():
    points = [(vdd, temp, known(vdd, temp)) for vdd, temp in CONDITIONS]
    for order in (points, list(reversed(points))):
        assert startpoint.fit(order) == pytest.approx((0.665, 0.998, 9.6e-4, -1.1e-6), abs=1e-9)


def test_fit_of_scattered_points_is_least_squares():
    points = [(vdd, temp, known(vdd, temp) + (0.01 if index % 2 else -0.01))
              for index, (vdd, temp) in enumerate(CONDITIONS)]
    coefficients = startpoint.fit(points)
    # the misses are orthogonal to every term of the fit
    for term in range(4):
        total = sum((startpoint.value(coefficients, vdd, temp) - v) * startpoint.basis(vdd, temp)[term]
                    for vdd, temp, v in points)
        assert total == pytest.approx(0.0, abs=1e-9 * max(1.0, abs(startpoint.basis(1.62, -40.0)[term])) * 100)


@pytest.mark.parametrize("points, message", [
    ([(1.8, temp, 0.5) for temp in (-40.0, 0.0, 30.0, 125.0)], "two supplies"),
    ([(vdd, 30.0, 0.5) for vdd in (1.62, 1.7, 1.8, 1.98)], "three temperatures"),
    ([(1.8, 30.0, 0.5), (1.62, -40.0, 0.4), (1.98, 125.0, 0.6)], "four points"),
    ([(1.8, 30.0, 0.5), (1.62, -40.0, float("nan")), (1.98, 125.0, 0.6), (1.8, 0.0, 0.5)], "finite"),
])
def test_fit_refuses_points_that_do_not_fix_it(points, message):
    with pytest.raises(startpoint.StartError, match=message):
        startpoint.fit(points)


# TEXT
def evaluate(expression, vdd, temp):
    names = {"ns_dv": vdd - 1.8, "ns_dt": temp - 30.0}
    return eval(expression, {"__builtins__": {}}, names)


def test_start_text_gives_each_node_its_fit():
    points = {node: [(vdd, temp, known(vdd, temp) + 0.001 * index) for vdd, temp in CONDITIONS]
              for index, node in enumerate(startpoint.NODES)}
    text = startpoint.start_text(points, "a test")
    terms = dict(re.findall(r"v\(([^)]+)\)=\{([^}]+)\}", text))
    assert list(terms) == list(startpoint.NODES)
    for index, node in enumerate(startpoint.NODES):
        assert evaluate(terms[node], 1.62, -40.0) == pytest.approx(known(1.62, -40.0) + 0.001 * index, abs=2e-4)
    assert ".param ns_dv = {vdd - 1.8}" in text and ".param ns_dt = {xhigh_temp - 30}" in text
    assert all(len(line) <= 100 for line in text.splitlines())


def test_start_text_needs_every_node():
    points = {node: [(vdd, temp, 0.5) for vdd, temp in CONDITIONS] for node in startpoint.NODES[1:]}
    with pytest.raises(startpoint.StartError, match=startpoint.NODES[0]):
        startpoint.start_text(points)


# RUN OUTPUT
def test_parse_points_reads_each_temperature_block():
    output = "sp_point -40\nv(ib1) = 4.8e-01\nv(x1.tail) = 1.03e+00\nnoise\nsp_point 30\nv(IB1) = 6.6e-01\n"
    assert startpoint.parse_points(output, 1.62) == [(1.62, -40.0, "ib1", 0.48), (1.62, -40.0, "x1.tail", 1.03),
                                                     (1.62, 30.0, "ib1", 0.66)]


@pytest.mark.parametrize("output, message", [
    ("v(ib1) = 0.5\n", "before any point"),
    ("sp_point -40 C\n", "garbled"),
    ("sp_point cold\n", "garbled"),
    ("sp_point 30\nv(ib1) = lots\n", "garbled"),
])
def test_parse_points_garbled_fails(output, message):
    with pytest.raises(startpoint.StartError, match=message):
        startpoint.parse_points(output, 1.8)


def test_read_points_from_csv_files(tmp_path):
    for name, vdd in (("tt", 1.8), ("ss", 1.62)):
        (tmp_path / f"{name}.csv").write_text("vdd,temp_c,node,v\n" + "".join(
            f"{vdd},{temp},ib1,{known(vdd, temp)}\n" for temp in (-40, 30, 125)))
    points = startpoint.read_points([tmp_path / "tt.csv", tmp_path / "ss.csv"])
    assert sorted(points) == ["ib1"]
    assert len(points["ib1"]) == 6


@pytest.mark.parametrize("text, message", [
    ("vdd,temp,node,v\n1.8,30,ib1,0.6\n", "columns"),
    ("vdd,temp_c,node,v\n1.8,30,ib1,high\n", "cannot read"),
    ("vdd,temp_c,node,v\n", "no operating points"),
])
def test_read_points_garbled_fails(tmp_path, text, message):
    (tmp_path / "corner.csv").write_text(text)
    with pytest.raises(startpoint.StartError, match=message):
        startpoint.read_points([tmp_path / "corner.csv"])


def test_read_points_missing_file_fails(tmp_path):
    with pytest.raises(startpoint.StartError, match="does not exist"):
        startpoint.read_points([tmp_path / "none.csv"])


# THE DECKS
def test_committed_start_file_covers_every_node():
    text = startpoint.OUTPUT.read_text()
    assert re.findall(r"v\(([^)]+)\)=\{", text) == list(startpoint.NODES)
    for node, expression in re.findall(r"v\(([^)]+)\)=\{([^}]+)\}", text):
        for vdd, temp in CONDITIONS:
            assert 0.0 <= evaluate(expression, vdd, temp) <= vdd + 0.1, node


def test_ota_decks_take_the_start_file():
    assert "\n.include model/otas_start.cir\n" in (ROOT / "benches" / "ota_offset.sp").read_text()
    assert ".nodeset" not in (ROOT / "benches" / "model" / "otas.cir").read_text()


@pytest.mark.parametrize("deck", ["benches/model/frontend.cir", "benches/comparator_offset.sp",
                                  "benches/frontend_mismatch.sp", "benches/ratio.sp"])
def test_fixed_starting_points_leave_the_beta_multiplier_gate_free(deck):
    text = (ROOT / deck).read_text()
    assert ".nodeset" in text
    assert "xbias.pb" not in text.lower()


# SWEEP AND WRITE
class Printer:
    """A simulator that prints every node of the sweep's deck as a known function of the point."""

    def __init__(self, folder, vdd, skip=None):
        self.folder = folder
        self.vdd = vdd
        self.restarts = 0
        self.skip = skip
        self.includes = None

    def run(self, name, title, body, includes=()):
        self.includes = list(includes)
        lines = []
        for line in body.splitlines():
            if line.startswith('echo "sp_point '):
                temp = float(line.split()[2].rstrip('"'))
                lines.append(f"sp_point {temp:g}")
            elif line.startswith("print v("):
                node = line[len("print v("):-1]
                if (temp, node) != self.skip:
                    lines.append(f"v({node}) = {known(self.vdd, temp):.10e}")
        return "\n".join(lines) + "\n"


def test_sweep_writes_every_node_at_every_temperature(tmp_path, monkeypatch):
    printer = Printer(tmp_path, 1.62)
    monkeypatch.setattr(startpoint.blocks.Simulator, "from_environment", classmethod(lambda cls: printer))
    assert startpoint.sweep() == {"points": len(startpoint.NODES) * len(startpoint.TEMPS)}
    assert printer.includes == [blocks.CIRCUITS / "otas.cir"]  # without the start file it fits
    points = startpoint.read_points([tmp_path / "startpoint.csv"])
    assert sorted(points) == sorted(startpoint.NODES)
    assert points["x1.tail"][0] == pytest.approx((1.62, -40.0, known(1.62, -40.0)))


def test_sweep_missing_a_node_fails(tmp_path, monkeypatch):
    printer = Printer(tmp_path, 1.8, skip=(125.0, "x2.tail"))
    monkeypatch.setattr(startpoint.blocks.Simulator, "from_environment", classmethod(lambda cls: printer))
    with pytest.raises(startpoint.StartError, match="x2.tail at 125 C"):
        startpoint.sweep()


def test_write_makes_the_start_file_from_the_corners(tmp_path, monkeypatch, capsys):
    paths = []
    for corner, vdd in (("tt", 1.8), ("ss_cold", 1.62), ("ff_hot", 1.98)):
        (tmp_path / corner).mkdir()
        path = tmp_path / corner / "startpoint.csv"
        path.write_text("vdd,temp_c,node,v\n" + "".join(
            f"{vdd},{temp},{node},{known(vdd, temp)}\n" for temp in startpoint.TEMPS for node in startpoint.NODES))
        paths.append(str(path))
    monkeypatch.setattr(startpoint, "OUTPUT", tmp_path / "otas_start.cir")
    assert startpoint.main(["startpoint", "write"] + paths) == 0
    text = (tmp_path / "otas_start.cir").read_text()
    assert "at tt, ss_cold, ff_hot." in text and "0 mV at most" in text
    assert startpoint.main(["startpoint", "write", str(tmp_path / "none.csv")]) == 1
    assert startpoint.main(["startpoint"]) == 2
