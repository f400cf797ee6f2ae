"""The accuracy bench's sweep from fewer front-end runs (blocks.sweep_points, blocks.cubic_miss), and its
datasheet curve."""

import csv
from types import SimpleNamespace

import pytest

from tsense import blocks, calibration, loop, measure, model_bench, trim


def vbe_pair(temp, code):
    """A smooth front end near the real one: VBE1 falls 1.7 mV/C, dVBE is PTAT-like."""
    vbe1 = 0.6945 - 1.72e-3 * (temp - 30.0) - 8e-7 * (temp - 30.0) ** 2 - 4e-4 * (code - 16)
    dvbe = 0.04297 * (temp + 273.15) / 303.15 + 2e-5 * (code - 16)
    return vbe1, vbe1 + dvbe


# SWEEP POINTS
def test_sweep_points_keep_runs_and_fill_the_rest_from_the_cubic():
    runs = {(temp, 19): vbe_pair(temp, 19) for temp in model_bench.FRONTEND_TEMPS}
    runs[(30.0, 19)] = (0.7, 0.74)  # a run of its own at 30 C stays as it is
    runs[(30.0, 18)] = (0.1, 0.2)  # another code is not used
    points = blocks.sweep_points(runs, 19, model_bench.SWEEP_TEMPS, model_bench.FRONTEND_TEMPS)
    assert sorted(points) == [(temp, 19) for temp in model_bench.SWEEP_TEMPS]
    assert points[(30.0, 19)] == (0.7, 0.74)
    for temp in model_bench.FRONTEND_TEMPS:
        assert points[(temp, 19)] == runs[(temp, 19)]
    cubic = blocks.cubic([(t, runs[(t, 19)][0]) for t in model_bench.FRONTEND_TEMPS], 55.0)
    assert points[(55.0, 19)][0] == cubic
    assert points[(55.0, 19)] == pytest.approx(vbe_pair(55.0, 19), abs=1e-9)


@pytest.mark.parametrize("left_out", [-40.0, 60.0, 125.0])
def test_sweep_points_need_every_knot_at_the_code(left_out):
    runs = {(temp, 19): vbe_pair(temp, 19) for temp in model_bench.FRONTEND_TEMPS if temp != left_out}
    runs[(left_out, 18)] = vbe_pair(left_out, 18)
    with pytest.raises(blocks.BlockError, match=f"{left_out:g} C, code 19"):
        blocks.sweep_points(runs, 19, model_bench.SWEEP_TEMPS, model_bench.FRONTEND_TEMPS)


def test_sweep_points_with_too_few_knots_fail():
    runs = {(temp, 19): vbe_pair(temp, 19) for temp in (-40.0, 30.0, 125.0)}
    with pytest.raises(blocks.BlockError, match="four"):
        blocks.sweep_points(runs, 19, model_bench.SWEEP_TEMPS, (-40.0, 30.0, 125.0))


def test_frontend_temperatures_span_the_sweep():
    assert min(model_bench.FRONTEND_TEMPS) == min(model_bench.SWEEP_TEMPS)
    assert max(model_bench.FRONTEND_TEMPS) == max(model_bench.SWEEP_TEMPS)
    assert set(model_bench.FRONTEND_TEMPS) <= set(model_bench.SWEEP_TEMPS)
    assert len(model_bench.SWEEP_TEMPS) == 34


# ACCURACY BENCH AROUND A FAKE DEVICE
class LineDevice:
    """Codes of an ideal loop on the front end it is given: D = round(mu W)."""

    def __init__(self):
        self.parameters = SimpleNamespace(frontend={})
        self.conversions = 0

    def convert(self, n, k, code, test, temp):
        self.conversions += 1
        vbe1, vbe2 = self.parameters.frontend[(float(temp), int(code))]
        return round(loop.mu_of(vbe1, vbe2 - vbe1, alpha=calibration.ALPHA) * measure.full_scale(n))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    asked = []
    device = LineDevice()

    def frontend(simulator, points):
        asked.append(sorted(points))
        return {(float(t), int(c)): vbe_pair(float(t), int(c)) for t, c in points}

    def make_device(simulator, points, bench):
        device.parameters.frontend.update(frontend(simulator, points))
        return device, trim.Averaging(6, 38, 3)

    k = trim.KResult(n=128, k=38, residue_lsb=0, bracketed=True, window=(30, 46), conversions=5)
    k512 = trim.KResult(n=512, k=150, residue_lsb=0, bracketed=True, window=(118, 182), conversions=7)
    monkeypatch.setattr(model_bench.blocks.Simulator, "from_environment",
                        classmethod(lambda cls: SimpleNamespace(folder=tmp_path, restarts=0)))
    monkeypatch.setattr(model_bench.blocks, "frontend", frontend)
    quiet = LineDevice()
    quiet.parameters = device.parameters
    monkeypatch.setattr(model_bench, "noisy_device", make_device)
    monkeypatch.setattr(model_bench, "quiet_copy", lambda device: quiet)
    monkeypatch.setattr(model_bench.trim, "trim", lambda device, temp, averaging, curvature: trim.TrimResult(
        k128=k, k512=k512, code=19, reading_c=30.01, conversions=20, averaging=averaging))
    monkeypatch.delenv(model_bench.CURVES_VARIABLE, raising=False)
    monkeypatch.delenv(model_bench.READING_VARIABLE, raising=False)
    return SimpleNamespace(folder=tmp_path, asked=asked, device=device, quiet=quiet)


def test_accuracy_runs_the_front_end_at_fewer_temperatures_and_judges_all(bench):
    figures = model_bench.accuracy()
    # the trim's run at 30 C, then the sweep's runs at the trimmed code
    assert bench.asked[1] == [(temp, 19) for temp in model_bench.FRONTEND_TEMPS]
    with open(bench.folder / "accuracy.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["temp_c"]) for row in rows] == list(model_bench.SWEEP_TEMPS)
    # the same errors as a run of the front end at every temperature
    exact = []
    for temp in model_bench.SWEEP_TEMPS:
        vbe1, vbe2 = vbe_pair(temp, 19)
        d = round(loop.mu_of(vbe1, vbe2 - vbe1, alpha=calibration.ALPHA) * measure.full_scale(128))
        exact.append(measure.reading_c(d, 128) - temp)
    assert [float(row["error_c"]) for row in rows] == pytest.approx(exact, abs=1e-5)
    worst = max(exact, key=abs)
    assert figures["error_c"] == pytest.approx(abs(worst), abs=1e-9)
    assert figures["trim_code"] == 19
    assert [float(row["quiet_error_c"]) for row in rows] == pytest.approx(exact, abs=1e-5)
    assert figures["conversions"] == 2 * len(model_bench.SWEEP_TEMPS)
    assert figures["averaged_k512"] == 38
    assert figures["frontend_runs"] == len(model_bench.FRONTEND_TEMPS) + 1  # and the trim's 30 C
    assert figures["sweep_check_c"] < 1e-3
    assert not (bench.folder / "trim_transfer.csv").exists()


def test_accuracy_simulates_the_whole_sweep_where_the_cubic_misses_a_run(bench, monkeypatch):
    kinked = []

    def frontend(simulator, points):
        bench.asked.append(sorted(points))
        table = {}
        for temp, code in points:
            vbe1, vbe2 = vbe_pair(float(temp), int(code))
            # dVBE bends by 2 uV/C above 45 C, as where the units run out of headroom
            table[(float(temp), int(code))] = (vbe1, vbe2 - 2e-6 * max(0.0, float(temp) - 45.0))
            kinked.append(float(temp))
        return table

    monkeypatch.setattr(model_bench.blocks, "frontend", frontend)
    figures = model_bench.accuracy()
    assert figures["sweep_check_c"] > model_bench.SWEEP_CHECK_C
    assert figures["frontend_runs"] == len(model_bench.SWEEP_TEMPS)
    assert bench.asked[-1] == [(temp, 19) for temp in model_bench.SWEEP_TEMPS
                               if temp not in model_bench.FRONTEND_TEMPS and temp != 30.0]


def test_accuracy_writes_the_trim_transfer_when_asked(bench, monkeypatch):
    monkeypatch.setenv(model_bench.CURVES_VARIABLE, "1")
    figures = model_bench.accuracy()
    with open(bench.folder / "trim_transfer.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == list(range(32))
    assert figures["conversions"] == 2 * len(model_bench.SWEEP_TEMPS) + 32


@pytest.mark.parametrize("setting", ["0", "", "yes"])
def test_accuracy_leaves_the_curve_out_unless_set_to_one(bench, monkeypatch, setting):
    monkeypatch.setenv(model_bench.CURVES_VARIABLE, setting)
    model_bench.accuracy()
    assert not (bench.folder / "trim_transfer.csv").exists()


def test_accuracy_reads_the_line_when_asked(bench, monkeypatch):
    curved = model_bench.accuracy()
    monkeypatch.setenv(model_bench.READING_VARIABLE, "line")
    line = model_bench.accuracy()
    with open(bench.folder / "accuracy.csv") as handle:
        rows = list(csv.DictReader(handle))
    vbe1, vbe2 = vbe_pair(-40.0, 19)
    d = round(loop.mu_of(vbe1, vbe2 - vbe1, alpha=calibration.ALPHA) * measure.full_scale(128))
    assert float(rows[0]["error_c"]) == pytest.approx(calibration.A * d / 8256 + calibration.B + 40.0, abs=1e-5)
    assert line["error_c"] != pytest.approx(curved["error_c"], abs=1e-3)


def test_accuracy_refuses_an_unknown_reading(bench, monkeypatch):
    monkeypatch.setenv(model_bench.READING_VARIABLE, "cubic")
    with pytest.raises(model_bench.BenchError, match="line"):
        model_bench.accuracy()


# NOISE OF THE CORNER
def test_corner_noise_is_there_for_every_locked_corner():
    for corner in ("tt", "ss_cold", "ff_hot"):
        figures = model_bench.corner_noise(corner)
        assert 1e-4 < figures["noise_sample_v"] < 1e-2
        assert 0.1 < figures["noise_128_lsb"] < 3.0
    with pytest.raises(model_bench.BenchError, match="make noise"):
        model_bench.corner_noise("sf_warm")


# CHECK OF THE CUBIC
def test_ideal_reading_follows_the_calibration():
    vbe1, vbe2 = 0.6945, 0.7375
    mu = loop.mu_of(vbe1, vbe2 - vbe1, alpha=calibration.ALPHA)
    assert blocks.ideal_reading_c(vbe1, vbe2) == pytest.approx(calibration.A * mu + calibration.B)


def test_cubic_miss_of_a_smooth_front_end_is_small_and_finds_a_bent_run():
    runs = {(temp, 19): vbe_pair(temp, 19) for temp in model_bench.FRONTEND_TEMPS}
    assert blocks.cubic_miss(runs, 19, model_bench.FRONTEND_TEMPS) < 1e-3
    vbe1, vbe2 = runs[(60.0, 19)]
    runs[(60.0, 19)] = (vbe1, vbe2 + 5e-6)  # 5 uV of dVBE, about 0.02 C
    assert 0.015 < blocks.cubic_miss(runs, 19, model_bench.FRONTEND_TEMPS) < 0.03
    # the order of the runs does not matter
    assert blocks.cubic_miss(dict(reversed(list(runs.items()))), 19, model_bench.FRONTEND_TEMPS) == blocks.cubic_miss(runs, 19, model_bench.FRONTEND_TEMPS)


def test_cubic_miss_needs_every_knot_and_five_of_them():
    runs = {(temp, 19): vbe_pair(temp, 19) for temp in model_bench.FRONTEND_TEMPS[1:]}
    with pytest.raises(blocks.BlockError, match="-40 C, code 19"):
        blocks.cubic_miss(runs, 19, model_bench.FRONTEND_TEMPS)
    with pytest.raises(blocks.BlockError, match="five"):
        blocks.cubic_miss(runs, 19, model_bench.FRONTEND_TEMPS[1:5])


# CHARGE-TRANSFER BENCH AROUND STAND-INS
def test_temperature_tags():
    assert [model_bench.temperature_tag(t) for t in model_bench.TRANSFER_TEMPS] == ["m40", "30", "125"]


class TransferDevice:
    def __init__(self):
        self.parameters = SimpleNamespace(capacitors={"c_int1": 6.4e-12})

    def run(self, n, k, code, test, temp):
        return SimpleNamespace(code=int(3000 + 10 * temp), decisions=[1, 0, 1] + [0] * (n - 3))


def transfer_bench(tmp_path, monkeypatch, efficiencies):
    simulator = blocks.Simulator(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.8, ("true",))
    monkeypatch.setattr(blocks.Simulator, "from_environment", classmethod(lambda cls: simulator))
    device = TransferDevice()
    device.parameters.at = lambda temp, code: {"gain1": 9000.0}
    monkeypatch.setattr(model_bench, "device", lambda simulator, points: device)
    monkeypatch.setattr(blocks, "charge_transfer", efficiencies)


def test_transfer_names_every_temperature_and_the_worst(tmp_path, monkeypatch):
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "n.spice").write_text("")
    seen = []

    def efficiencies(simulator, selections, capacitors, gain1, temp):
        seen.append((temp, selections[:3]))
        return {"eta_delta": 1.0 - 1e-4 * (temp + 40.0) / 165.0, "eta_vbe": 1.0 + (0.004 if temp < 0 else 0.0)}

    transfer_bench(tmp_path, monkeypatch, efficiencies)
    figures = model_bench.transfer()
    assert sorted(seen) == [(-40.0, [0, 0, 1]), (30.0, [0, 0, 1]), (125.0, [0, 0, 1])]
    assert figures["eta_vbe_m40"] == pytest.approx(1.004)
    assert figures["eta_delta_125"] == pytest.approx(0.9999)
    assert figures["eta_worst_pct"] == pytest.approx(0.4)
    assert figures["code_model_30"] == 3300


def test_transfer_fails_when_one_temperature_fails(tmp_path, monkeypatch):
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "n.spice").write_text("")

    def efficiencies(simulator, selections, capacitors, gain1, temp):
        if temp > 100:
            raise blocks.BlockError("core gave no static front end")
        return {"eta_delta": 1.0, "eta_vbe": 1.0}

    transfer_bench(tmp_path, monkeypatch, efficiencies)
    with pytest.raises(model_bench.BenchError, match="125 C"):
        model_bench.transfer()
