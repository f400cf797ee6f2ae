import re

import pytest

from tsense import blocks

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


# RECORDS
def test_records_reads_each_tagged_line():
    output = "noise\nfe_point 30 16 0.6927 0.7357\nfe_point -40 0 0.81 0.842\n"
    rows = blocks.records(output, "fe_point", 4, "deck")
    assert rows == [(30.0, 16.0, 0.6927, 0.7357), (-40.0, 0.0, 0.81, 0.842)]


@pytest.mark.parametrize("line", ["fe_point 30 16 0.69", "fe_point 30 16 0.69 nan_volts", "fe_point 30 16 0.69 0.73 1"])
def test_records_garbled_line_fails(line):
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.records(line + "\n", "fe_point", 4, "deck")


# RESTARTS
def test_restart_counted_when_the_bias_started():
    assert blocks.restarts("restart -40 C code 16 2.59 49.4\nrestart 30 C 3.1 41.0\n", "deck") == 2


def test_restart_that_never_started_fails():
    with pytest.raises(blocks.BlockError, match="did not start at -40 C code 16"):
        blocks.restarts("restart -40 C code 16 2.59 3.0\n", "deck")


def test_garbled_restart_fails():
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.restarts("restart -40 C code 16 2.59 lots\n", "deck")


# GAIN
@pytest.mark.parametrize("gain", [100.0, 9500.0, 2e5])
def test_unity_loop_gain_inverts_the_shortfall(gain):
    assert blocks.unity_loop_gain(1.0 / (1.0 + gain)) == pytest.approx(gain, rel=1e-9)


@pytest.mark.parametrize("shortfall", [0.0, -1e-4, 0.6])
def test_unity_loop_gain_refuses_a_shortfall_no_ota_gives(shortfall):
    with pytest.raises(blocks.BlockError):
        blocks.unity_loop_gain(shortfall)


# DRIFT
def test_quadratic_passes_through_its_points_and_a_known_parabola():
    points = [(125.0, 3.0), (-40.0, 1.0), (30.0, 2.0)]
    for temp, value in points:
        assert blocks.quadratic(points, temp) == pytest.approx(value)
    parabola = [(t, 0.5 + 0.01 * t + 2e-5 * t * t) for t in (-40.0, 30.0, 125.0)]
    assert blocks.quadratic(parabola, 80.0) == pytest.approx(0.5 + 0.8 + 2e-5 * 6400)


def test_quadratic_needs_three_points():
    with pytest.raises(blocks.BlockError):
        blocks.quadratic([(0.0, 1.0), (1.0, 2.0)], 0.5)


# NETLIST
def test_subcircuit_elements_joins_continuations_and_keeps_one_subcircuit():
    elements = blocks.subcircuit_elements(CASES / "integ_small.spice", "integ_small")
    assert elements[1] == "xcb TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    assert all(not line.startswith("xco") for line in elements)
    assert len(elements) == 5


def test_mim_groups_by_node_pair():
    elements = blocks.subcircuit_elements(CASES / "integ_small.spice", "integ_small")
    assert blocks.mim_groups(elements) == {("TOPP", "BPD"): ["xca", "xcb"], ("TOPN", "BND"): ["xcn"]}


def test_missing_subcircuit_fails():
    with pytest.raises(blocks.BlockError, match="no subcircuit"):
        blocks.subcircuit_elements(CASES / "integ_small.spice", "integ1")


def test_node_deck_copies_the_parasitics_and_holds_the_other_nodes():
    elements = blocks.subcircuit_elements(CASES / "integ_small.spice", "integ_small")
    nodes = {"VSSA": "0", "P1E": "0", "INP": "vcm"}
    lines = blocks.node_deck(elements, "TOPP", nodes, "i1")
    assert lines == ["xsw_i1_topp i1_topp 0 vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4",
                     "cwtp_i1_topp i1_topp 0 150f"]


def test_node_deck_unknown_node_fails():
    elements = blocks.subcircuit_elements(CASES / "integ_small.spice", "integ_small")
    with pytest.raises(blocks.BlockError, match="INP"):
        blocks.node_deck(elements, "TOPP", {"VSSA": "0", "P1E": "0"}, "i1")


# CHARGE TRANSFER
CAPACITORS = {"c_delta_p": 2.8e-12, "c_delta_n": 2.8e-12, "c_vbe_p": 0.2e-12, "c_vbe_n": 0.2e-12,
              "c_top_p": 0.16e-12, "c_top_n": 0.16e-12, "c_int1": 3.2e-12}


def synthetic_u1(selections, eta_delta, eta_vbe, vbe1=0.7, vbe2=0.742, gain1=8000.0):
    c_sampled = 0.5 * sum(CAPACITORS[name] for name in CAPACITORS if name != "c_int1")
    c_effective = CAPACITORS["c_int1"] * (1 + 1 / gain1) + c_sampled / gain1
    u1 = {1: 0.0123}
    for sample in range(2, len(selections) + 1):
        if selections[sample - 1]:
            step = -eta_vbe * 2 * CAPACITORS["c_vbe_n"] * vbe1 / c_effective
        else:
            step = eta_delta * 2 * CAPACITORS["c_delta_n"] * (vbe2 - vbe1) / c_effective
        u1[sample] = u1[sample - 1] + step
    return u1


def test_fit_transfer_recovers_known_efficiencies():
    selections = [0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1]
    u1 = synthetic_u1(selections, 0.9963, 1.0004)
    fitted = blocks.fit_transfer(u1, selections, 0.7, 0.742, CAPACITORS, 8000.0)
    assert fitted["eta_delta"] == pytest.approx(0.9963, abs=1e-9)
    assert fitted["eta_vbe"] == pytest.approx(1.0004, abs=1e-9)


def test_fit_transfer_leaves_out_the_early_samples():
    selections = [0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1]
    u1 = synthetic_u1(selections, 0.998, 1.001)
    for sample in range(3, len(selections) + 1):
        u1[sample] += 0.01  # a reset transient in the step into sample 3
    fitted = blocks.fit_transfer(u1, selections, 0.7, 0.742, CAPACITORS, 8000.0, first=5)
    assert fitted["eta_delta"] == pytest.approx(0.998, abs=1e-9)
    assert fitted["eta_vbe"] == pytest.approx(1.001, abs=1e-9)
    skewed = blocks.fit_transfer(u1, selections, 0.7, 0.742, CAPACITORS, 8000.0)
    assert abs(skewed["eta_delta"] - 0.998) > 1e-3


def test_fit_transfer_needs_both_selections():
    selections = [0] * 12
    with pytest.raises(blocks.BlockError, match="both selections"):
        blocks.fit_transfer(synthetic_u1(selections, 1.0, 1.0), selections, 0.7, 0.742, CAPACITORS, 8000.0)


def test_fit_transfer_refuses_a_swapped_sign():
    selections = [0, 1, 0, 1, 0, 1]
    u1 = {sample: -value for sample, value in synthetic_u1(selections, 1.0, 1.0).items()}
    with pytest.raises(blocks.BlockError, match="implausible"):
        blocks.fit_transfer(u1, selections, 0.7, 0.742, CAPACITORS, 8000.0)


def test_selection_source_changes_after_each_falling_edge():
    line = blocks.selection_source([0, 1, 1, 0], 1.8)
    points = line[line.index("(") + 1:-1].split()
    times = [float(value) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]
    assert times == pytest.approx([0.0, 4.0003e-6, 4.0013e-6, 6.0003e-6, 6.0013e-6])
    assert levels == [0.0, 0.0, 1.8, 1.8, 0.0]


# FRONT-END RECORDS
def test_frontend_records_join_microvolts_and_fraction():
    output = "fe_point 30 16 693059 0.36982 736101 0.5\nfe_point -40 0 811000 0 844000 1\n"
    rows = blocks.frontend_records(output)
    assert rows[0][:2] == (30.0, 16.0)
    assert rows[0][2] == pytest.approx(0.69305936982, abs=1e-15)
    assert rows[0][3] == pytest.approx(0.7361015, abs=1e-15)
    assert rows[1][2:] == pytest.approx((0.811, 0.844001), abs=1e-15)


@pytest.mark.parametrize("line", ["fe_point 30 16 0.693 0.736",  # the old four-field form
                                  "fe_point 30 16 693059 1.5 736101 0.5",  # a fraction past one
                                  "fe_point 30 16 693059.5 0.1 736101 0.5",  # microvolts not whole
                                  "fe_point 30 16 693059 -0.1 736101 0.5"])
def test_frontend_records_garbled_fail(line):
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.frontend_records(line + "\n")


def test_frontend_deck_prints_whole_microvolts_and_their_fraction(tmp_path):
    decks = []

    class Capture:
        vdd = 1.8
        restarts = 0

        def run(self, name, title, body, includes=()):
            decks.append(body)
            return "fe_point 30 16 693059 0.25 736101 0.75\n"

    table = blocks.frontend(Capture(), [(30.0, 16)])
    assert table == {(30.0, 16): pytest.approx((0.69305925, 0.73610175), abs=1e-15)}
    assert "let fr1 = 1e6*v(VBE1) - uv1" in decks[0]
    assert 'echo "fe_point 30 16 $&uv1 $&fr1 $&uv2 $&fr2"' in decks[0]


# CUBIC
def test_cubic_is_exact_for_a_cubic_in_either_order():
    def curve(t):
        return 0.7 - 1.7e-3 * t + 3e-7 * t * t - 2e-9 * t ** 3

    knots = [(t, curve(t)) for t in (-40.0, -15.0, 10.0, 35.0, 60.0, 85.0, 110.0, 125.0)]
    for points in (knots, list(reversed(knots))):
        for temp in (-40.0, -37.5, 0.0, 30.0, 72.0, 117.0, 125.0):
            assert blocks.cubic(points, temp) == pytest.approx(curve(temp), abs=1e-14)


def test_cubic_passes_through_its_points_and_stays_local():
    points = [(0.0, 1.0), (10.0, 2.0), (20.0, 0.5), (30.0, 4.0), (40.0, 3.0), (50.0, 1.0), (60.0, 2.5)]
    for temp, value in points:
        assert blocks.cubic(points, temp) == pytest.approx(value)
    moved = [(t, v + (5.0 if t == 60.0 else 0.0)) for t, v in points]
    # 60 C lies more than two intervals above 25 C, so the curve there does not move
    assert blocks.cubic(moved, 25.0) == blocks.cubic(points, 25.0)
    assert blocks.cubic(moved, 45.0) != blocks.cubic(points, 45.0)


@pytest.mark.parametrize("points, temp, message", [
    ([(0.0, 1.0), (10.0, 2.0), (20.0, 3.0)], 5.0, "four"),
    ([(0.0, 1.0), (10.0, 2.0), (10.0, 3.0), (20.0, 1.0)], 5.0, "distinct"),
    ([(0.0, 1.0), (10.0, float("nan")), (20.0, 3.0), (30.0, 1.0)], 5.0, "finite"),
    ([(0.0, 1.0), (10.0, 2.0), (20.0, 3.0), (30.0, 1.0)], 31.0, "outside"),
    ([(0.0, 1.0), (10.0, 2.0), (20.0, 3.0), (30.0, 1.0)], -0.5, "outside"),
])
def test_cubic_refuses_what_it_cannot_interpolate(points, temp, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.cubic(points, temp)


# COMPARATOR
class ComparatorCapture:
    vdd = 1.8

    def __init__(self, output):
        self.output = output
        self.decks = []

    def run(self, name, title, body, includes=()):
        self.decks.append(body)
        return self.output


def test_comparator_reads_each_strobe_after_it_settles_and_stops_there():
    capture = ComparatorCapture("cmp_point -40 0.0012 1 0\ncmp_point 30 -0.0004 1 0\n")
    table = blocks.comparator(capture, {-40.0: 0.97, 30.0: 0.91})
    assert table == {-40.0: -0.0012, 30.0: 0.0004}
    body = capture.decks[0]
    trans = re.findall(r"^\s*tran 0.05n (\S+)n$", body, re.M)
    reads = re.findall(r"find v\(y\) at=(\S+)n$", body, re.M)
    assert len(trans) == len(reads) == 3 * 2
    strobe = float(re.search(r"pulse\(0 \{vdd\} (\S+)n", (blocks.CIRCUITS / "comparator.cir").read_text()).group(1))
    for stop, read in zip(trans, reads):
        assert strobe + 4.0 <= float(read) <= float(stop)


def test_comparator_that_resolves_the_wrong_way_round_fails():
    with pytest.raises(blocks.BlockError, match="right way round"):
        blocks.comparator(ComparatorCapture("cmp_point 30 0.001 0 1\n"), {30.0: 0.91})


def test_comparator_offset_deck_reads_each_strobe_inside_its_transient():
    deck = (blocks.ROOT / "benches" / "comparator_offset.sp").read_text()
    strobe = float(re.search(r"^vclk clks 0 pulse\(0 \{vdd\} (\S+)n", deck, re.M).group(1))
    trans = re.findall(r"^\s*tran 0.05n (\S+)n$", deck, re.M)
    reads = re.findall(r"find v\(y\) at=(\S+)n$", deck, re.M)
    assert len(trans) == len(reads) == 3
    for stop, read in zip(trans, reads):
        assert strobe + 4.0 <= float(read) <= float(stop)


def test_otas_deck_takes_the_start_file_after_the_circuit():
    class Capture:
        vdd = 1.8
        restarts = 0
        includes = None

        def run(self, name, title, body, includes=()):
            Capture.includes = list(includes)
            return "".join(f"ota_point {t:g} 1e-4 2e-4 1e-4 1e-4 0.9\n" for t in blocks.OFFSET_TEMPS)

    table = blocks.otas(Capture())
    assert Capture.includes == [blocks.CIRCUITS / "otas.cir", blocks.CIRCUITS / "otas_start.cir"]
    assert sorted(table) == sorted(blocks.OFFSET_TEMPS)
    assert table[30.0]["gain1"] == pytest.approx(9999.0)
