import pytest

from tsense import reference
from tsense.reference import Inputs

START = 1  # cycle whose rising edge sees the START edge
FIRST = START + 2  # cycle whose rising edge begins sample 1


def conversion(n=128, k=38, y_by_cycle=None, extra=4, **fields):
    """Inputs for one conversion, with y given per cycle (default 0)."""
    y_by_cycle = y_by_cycle or {}
    nsel = 1 if n == 512 else 0
    total = FIRST + n + extra
    cycles = []
    for cycle in range(total):
        cycles.append(Inputs(rst_n=1, start=1 if START <= cycle < START + 2 else 0, nsel=nsel,
                             k=k, y=y_by_cycle.get(cycle, 0), **fields))
    return cycles


def field(records, cycle, phase, name):
    index = 2 + reference.OUTPUTS.index(name)
    (record,) = [r for r in records if r[0] == cycle and r[1] == phase]
    return record[index]


def test_outputs_known_after_reset():
    controller = reference.Controller()
    assert controller.outputs() == (0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0)


def test_reset_clocks_and_rsti():
    records = reference.simulate(conversion())
    assert field(records, FIRST - 1, "B", "rsti") == 1
    assert field(records, FIRST, "B", "rsti") == 0
    assert field(records, FIRST + 127, "C", "rsti") == 0
    assert field(records, FIRST + 128, "B", "rsti") == 1


def test_done_for_one_clock():
    records = reference.simulate(conversion())
    dones = [(r[0], r[1]) for r in records if r[3] == 1]
    assert dones == [(FIRST + 128, "B"), (FIRST + 128, "C"), (FIRST + 129, "A")]


def test_first_selection_is_zero():
    everything_high = {cycle: 1 for cycle in range(200)}
    records = reference.simulate(conversion(y_by_cycle=everything_high))
    assert field(records, FIRST, "C", "s") == 0
    assert field(records, FIRST + 1, "C", "s") == 1
    # s(1) = 0 and s(n) = 1 after it: D = 0 + 1 + ... + 127.
    assert reference.conversion_codes(records) == [127 * 128 // 2]


def test_selection_is_previous_decision():
    # y latched at the edge that begins sample 5 is decision 4, so it is s(5), weight 128 - 5 + 1.
    records = reference.simulate(conversion(y_by_cycle={FIRST + 4: 1}))
    assert field(records, FIRST + 4, "B", "s") == 0
    assert field(records, FIRST + 4, "C", "s") == 1
    assert field(records, FIRST + 5, "C", "s") == 0
    assert reference.conversion_codes(records) == [124]


def test_decisions_outside_samples_are_ignored():
    noise = {cycle: 1 for cycle in range(FIRST + 1)}
    noise[FIRST + 128] = 1
    noise[FIRST + 129] = 1
    records = reference.simulate(conversion(y_by_cycle=noise))
    assert reference.conversion_codes(records) == [0]
    assert all(r[5] == 0 for r in records if r[0] > FIRST + 128 and r[1] == "C")


@pytest.mark.parametrize("n, k, kerr, first_chopped", [
    (128, 5, 0, 6), (128, 38, 0, 39), (128, 0, 1, 2), (128, 127, 0, 128),
    (128, 128, 1, 128), (128, 511, 1, 128), (512, 0, 1, 2), (512, 150, 0, 151), (512, 511, 0, 512)])
def test_chop_position_and_clamp(n, k, kerr, first_chopped):
    records = reference.simulate(conversion(n=n, k=k))
    chop = [field(records, FIRST + sample - 1, "B", "chop") for sample in range(1, n + 1)]
    assert chop == [0] * (first_chopped - 1) + [1] * (n - first_chopped + 1)
    assert field(records, FIRST + n, "B", "chop") == 0
    assert field(records, FIRST + n, "B", "kerr") == kerr


def test_start_while_busy_and_start_held_at_reset():
    cycles = conversion()
    for cycle in (20, 21, 60, FIRST + 128):
        cycles[cycle].start = 1
    cycles = [Inputs(start=1) for _ in range(3)] + cycles
    records = reference.simulate(cycles)
    assert len(reference.conversion_codes(records)) == 1
    rises = [r[0] for r in records if r[1] == "B" and r[7] == 0 and field(records, r[0] - 1, "B", "rsti") == 1]
    assert rises == [FIRST + 3]


def test_settings_latched_at_start():
    cycles = conversion(n=128, k=38, test=1)
    for cycle in range(START + 2, len(cycles)):
        cycles[cycle].nsel = 1
        cycles[cycle].k = 0
        cycles[cycle].test = 0
    records = reference.simulate(cycles)
    assert field(records, FIRST + 128, "B", "done") == 1
    assert field(records, FIRST + 128, "B", "kerr") == 0
    assert field(records, FIRST + 38, "B", "chop") == 1
    assert field(records, FIRST + 37, "B", "chop") == 0
    assert field(records, FIRST + 100, "B", "testq") == 1


def test_asynchronous_reset_mid_conversion():
    cycles = conversion(y_by_cycle={cycle: 1 for cycle in range(200)})
    cycles[70].rst_n = 0
    records = reference.simulate(cycles)
    assert field(records, 69, "C", "s") == 1
    assert [field(records, 70, "A", name) for name in reference.OUTPUTS] == [0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0]
    assert reference.conversion_codes(records) == []


def test_code_is_held_until_next_done():
    first = conversion(y_by_cycle={FIRST + 4: 1})
    second = conversion(y_by_cycle={FIRST + 9: 1})
    records = reference.simulate(first + second)
    offset = len(first)
    assert field(records, offset + FIRST + 127, "C", "d") == 124
    assert field(records, offset + FIRST + 128, "B", "d") == 119
    assert reference.conversion_codes(records) == [124, 119]


# VBE UNIT SCHEDULE
def unit_charges(records, n):
    """Differential VBE charge of each sample in units of Cs.VBE from each unit, with s.

    A unit moves charge C.(V2 - V1) into its half, where V is VBE when its selection bit is
    high and VSSA when it is low; the N half counts with a minus sign.
    """
    charges = []
    for sample in range(1, n + 1):
        cycle = FIRST + sample - 1
        p1, n1 = field(records, cycle, "B", "vbe_p1"), field(records, cycle, "B", "vbe_n1")
        p2, n2 = field(records, cycle, "C", "vbe_p2"), field(records, cycle, "C", "vbe_n2")
        charges.append((p2 - p1, -(n2 - n1), field(records, cycle, "C", "s")))
    return charges


def decisions(seed):
    return {cycle: (cycle * seed // 3) % 2 for cycle in range(600)}


def test_unit_swap_pattern():
    assert [reference.unit_swap(sample) for sample in range(1, 10)] == [0, 1, 1, 0, 0, 1, 1, 0, 0]


def test_normal_mode_units_step_together():
    records = reference.simulate(conversion(y_by_cycle=decisions(7)))
    for sample in range(1, 129):
        cycle = FIRST + sample - 1
        assert (field(records, cycle, "B", "vbe_p1"), field(records, cycle, "B", "vbe_n1")) == (1, 0)
    charges = unit_charges(records, 128)
    for sample, (from_p, from_n, s) in enumerate(charges, 1):
        assert (from_p, from_n) == ((-1, -1) if s else (0, 0)), f"sample {sample}"
    assert {s for _, _, s in charges} == {0, 1}


@pytest.mark.parametrize("n", [128, 512])
def test_test_mode_units_follow_the_fixed_pattern(n):
    records = reference.simulate(conversion(n=n, k=38, y_by_cycle=decisions(7), test=1))
    charges = unit_charges(records, n)
    for sample, (from_p, from_n, s) in enumerate(charges, 1):
        cycle = FIRST + sample - 1
        swap = reference.unit_swap(sample)
        assert field(records, cycle, "B", "vbe_p1") == swap
        assert field(records, cycle, "B", "vbe_n1") == swap
        assert from_p + from_n == 1 - 2 * s, f"sample {sample}"
        # pattern 0: +VBE from the P unit and -VBE from the N unit; pattern 1 the other way round
        giver = "p" if (s == 0) == (swap == 0) else "n"
        assert (from_p != 0, from_n != 0) == (giver == "p", giver == "n"), f"sample {sample}"


@pytest.mark.parametrize("n, test", [(128, 1), (512, 1), (128, 0), (512, 0)])
@pytest.mark.parametrize("seed", [5, 7])
def test_unit_mismatch_has_no_weight_in_d(n, test, seed):
    # A unit mismatch eps adds eps.(from_p - from_n)/2 a sample, weighted by N - j + 1 in D.
    records = reference.simulate(conversion(n=n, y_by_cycle=decisions(seed), test=test))
    charges = unit_charges(records, n)
    term = sum((n - sample + 1) * (from_p - from_n) for sample, (from_p, from_n, _) in enumerate(charges, 1))
    assert term == 0


def test_unit_mismatch_weight_without_the_pattern():
    # The same sum with one unit fixed for the whole conversion is far from zero, so the test
    # above can fail.
    n = 128
    records = reference.simulate(conversion(n=n, y_by_cycle=decisions(7), test=1))
    charges = unit_charges(records, n)
    term = sum((n - sample + 1) * abs(from_p + from_n) for sample, (from_p, from_n, _) in enumerate(charges, 1))
    assert term == n * (n + 1) // 2


def test_vbe_units_rest_on_vssa_outside_samples():
    records = reference.simulate(conversion())
    assert field(records, FIRST, "B", "vbe_p1") == 1
    # The low phase before the edge that ends sample 128 still belongs to that sample.
    outside = [(cycle, phase) for cycle in range(FIRST) for phase in "ABC"]
    outside += [(FIRST + 128, "B"), (FIRST + 128, "C")] + [(FIRST + 129, phase) for phase in "ABC"]
    for cycle, phase in outside:
        assert [field(records, cycle, phase, name) for name in ("vbe_p1", "vbe_n1")] == [0, 0]
    assert field(records, FIRST + 128, "C", "vbe_p2") == 0
    assert field(records, FIRST + 128, "C", "vbe_n2") == 0
