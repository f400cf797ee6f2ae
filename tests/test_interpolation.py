"""The comparison of the front end at every sweep temperature against the accuracy bench's cubic."""

import csv

import pytest

from tsense import calibration, interpolation, loop
from tsense.model_bench import FRONTEND_TEMPS, SWEEP_CHECK_C, SWEEP_TEMPS, BenchError

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def smooth(temp, code):
    vbe1 = 0.6945 - 1.72e-3 * (temp - 30.0) - 8e-7 * (temp - 30.0) ** 2 - 4e-4 * (code - 16)
    return vbe1, vbe1 + 0.04297 * (temp + 273.15) / 303.15


def table_of(function, codes=interpolation.CODES):
    return {(float(temp), code): function(float(temp), code) for temp in SWEEP_TEMPS for code in codes}


def test_reading_of_an_ideal_loop():
    vbe1, vbe2 = 0.6945, 0.7375
    mu = loop.mu_of(vbe1, vbe2 - vbe1, alpha=calibration.ALPHA)
    assert interpolation.reading_c(vbe1, vbe2) == pytest.approx(calibration.A * mu + calibration.B)
    assert 25.0 < interpolation.reading_c(vbe1, vbe2) < 35.0


def test_a_smooth_front_end_interpolates_within_a_thousandth():
    rows = interpolation.compare(table_of(smooth))
    assert len(rows) == len(SWEEP_TEMPS) * len(interpolation.CODES)
    assert abs(interpolation.worst(rows, "reading_error_c")["reading_error_c"]) < 1e-3
    for row in rows:
        if row["temp_c"] in FRONTEND_TEMPS:
            assert row["reading_error_c"] == 0.0 and row["dvbe_error_uv"] == 0.0


def test_a_bump_between_the_knots_is_found_where_it_is():
    def bumped(temp, code):
        vbe1, vbe2 = smooth(temp, code)
        return (vbe1, vbe2 + 20e-6) if (temp, code) == (70.0, 16) else (vbe1, vbe2)

    rows = interpolation.compare(table_of(bumped))
    worst = interpolation.worst(rows, "reading_error_c")
    assert (worst["temp_c"], worst["code"]) == (70.0, 16)
    assert worst["dvbe_error_uv"] == pytest.approx(-20.0, abs=0.05)
    # 20 uV of delta-VBE is about 0.08 C on the reading
    assert -0.1 < worst["reading_error_c"] < -0.06


def test_a_missing_point_fails():
    table = table_of(smooth)
    del table[(45.0, 31)]
    with pytest.raises(BenchError, match="code 31 and 45 C"):
        interpolation.compare(table)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        interpolation.worst([], "reading_error_c")


# RECORDED RUN
def recorded(path):
    with open(path, newline="") as handle:
        return {(float(row["temp_c"]), int(float(row["code"]))): (float(row["vbe1_v"]), float(row["vbe2_v"]))
                for row in csv.DictReader(handle)}


@pytest.mark.parametrize("name, fallback", [("interpolation_tt_sample_1.csv", []),
                                            ("interpolation_ss_cold_sample_1.csv", [31])])
def test_recorded_front_end_reads_within_the_scatter_of_its_operating_points(name, fallback):
    # A run of the extracted front end with mismatch at every sweep temperature and three codes.
    # Where the check passes, the cubic through FRONTEND_TEMPS misses the reading by no more than
    # the operating points scatter about a smooth curve, well under the 0.083 C of one LSB at
    # N = 128. At ss_cold, code 31 bends near 45 C, where the units run out of headroom, and the
    # check sends it to a full sweep.
    figures = interpolation.summary(interpolation.compare(recorded(CASES / name)))
    assert figures["reading_error_c"] < 0.005
    assert figures["fallback_codes"] == fallback


# TABLE
def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=interpolation.FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def bent(temp, code):
    vbe1, vbe2 = smooth(temp, code)
    return (vbe1, vbe2 - 2e-6 * max(0.0, temp - 45.0)) if code == 31 else (vbe1, vbe2)


def test_summary_leaves_out_the_codes_the_check_sends_to_a_full_sweep():
    figures = interpolation.summary(interpolation.compare(table_of(bent)))
    assert figures["fallback_codes"] == [31]
    assert figures["check_c"] > SWEEP_CHECK_C
    assert figures["raw_error_c"] > 0.01
    assert figures["reading_error_c"] < 1e-3 and figures["worst_code"] in (0, 16)


def test_table_has_a_line_a_run(tmp_path):
    for name, function in (("tt_sample_1", smooth), ("ss_cold_sample_2", bent)):
        (tmp_path / name).mkdir()
        write_csv(tmp_path / name / "interpolation.csv", interpolation.compare(table_of(function)))
    text = interpolation.table([tmp_path / "tt_sample_1" / "interpolation.csv",
                                tmp_path / "ss_cold_sample_2" / "interpolation.csv"])
    lines = text.splitlines()
    assert lines[3].startswith("tt_sample_1 ") and lines[3].endswith("none")
    assert lines[4].startswith("ss_cold_sample_2 ") and " 31 (" in lines[4]
    assert lines[0] == lines[2] == lines[-1]


@pytest.mark.parametrize("text, message", [
    ("code,temp_c\n16,30\n", "columns"),
    (",".join(interpolation.FIELDS) + "\n16,30,0.69,0.73,x,0.001,0.002\n", "cannot read"),
    (",".join(interpolation.FIELDS) + "\n", "no rows"),
])
def test_table_of_garbled_csv_fails(tmp_path, text, message):
    (tmp_path / "interpolation.csv").write_text(text)
    with pytest.raises(BenchError, match=message):
        interpolation.table([tmp_path / "interpolation.csv"])


def test_table_of_missing_csv_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        interpolation.table([tmp_path / "interpolation.csv"])


# BENCH
def test_sweep_runs_every_temperature_and_code_and_writes_the_rows(tmp_path, monkeypatch):
    asked = []

    def frontend(simulator, points):
        asked.extend(points)
        return {(float(t), int(c)): bent(float(t), int(c)) for t, c in points}

    monkeypatch.setattr(interpolation.blocks.Simulator, "from_environment",
                        classmethod(lambda cls: __import__("types").SimpleNamespace(folder=tmp_path, restarts=0)))
    monkeypatch.setattr(interpolation.blocks, "frontend", frontend)
    figures = interpolation.sweep()
    assert sorted(asked) == sorted((t, c) for t in SWEEP_TEMPS for c in interpolation.CODES)
    assert figures["fallback_codes"] == 1
    assert figures["reading_error_c"] < 1e-3
    rows = interpolation.read_rows(tmp_path / "interpolation.csv")
    assert len(rows) == len(SWEEP_TEMPS) * len(interpolation.CODES)


def test_main_usage():
    assert interpolation.main(["interpolation"]) == 2
    assert interpolation.main(["interpolation", "table", "/nonexistent/interpolation.csv"]) == 1
