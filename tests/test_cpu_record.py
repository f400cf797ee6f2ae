import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / ".ci" / "cpu_record.py"
spec = importlib.util.spec_from_file_location("cpu_record", SCRIPT)
cpu_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_record)

RUN = "/work/cuttemp/build/signoff"


def process(pid, parent, start, cpu_s=1.0, command="ngspice", cwd="/", cmdline=""):
    return {"pid": pid, "parent": parent, "start": start, "cpu_s": cpu_s, "command": command, "cwd": cwd, "cmdline": cmdline}


# STAT LINE
def test_stat_line_of_ngspice():
    line = ("4242 (ngspice) R 4200 4242 4100 0 -1 4194304 18000 0 0 0 1234 56 0 0 20 0 1 0 "
            "987654 300000000 20000 18446744073709551615 1 1 0 0 0 0 0 0 0 0 0 0 17 3 0 0 0 0 0\n")
    assert cpu_record.parse_stat(line) == ("ngspice", 4200, 1290, 987654)


def test_stat_line_with_spaces_and_parentheses_in_the_name():
    line = "77 (a (b) c) S 1 77 77 0 -1 0 0 0 0 0 5 6 7 8 20 0 1 0 400 0 0"
    assert cpu_record.parse_stat(line) == ("a (b) c", 1, 11, 400)


@pytest.mark.parametrize("line", ["", "4242 ngspice R 4200", "4242 (ngspice) R 4200 4242 4100",
                                  "4242 (ngspice) R x 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19"])
def test_garbled_stat_line(line):
    with pytest.raises(ValueError):
        cpu_record.parse_stat(line)


# BENCHES
@pytest.mark.parametrize("path, bench", [
    (f"{RUN}/tsense/spec/resistor/tt", ("tsense", "resistor")),
    (f"{RUN}/frontend/spec/ratio/ss_cold_sample_12", ("frontend", "ratio")),
    (f"{RUN}/tsense/spec/convert/tt/conversion_2/", ("tsense", "convert")),
    (f"ngspice -b {RUN}/tsense/spec/ota_offset/ff_hot_sample_3/run.sp", ("tsense", "ota_offset")),
    (f"{RUN}/frontend/faults/frontend_pnp_to_vbe1/run/lvs", ("frontend", "fault frontend_pnp_to_vbe1")),
    (f"{RUN}/frontend/faults/frontend_cascode_to_vbe1/run/spec/ratio/tt_sample_0", ("frontend", "fault frontend_cascode_to_vbe1")),
    ("build/signoff/tsense.sim.accuracy/spec/accuracy/tt_sample_1/", ("tsense.sim.accuracy", "accuracy")),
])
def test_run_folder_names_its_bench(path, bench):
    assert cpu_record.bench_of(path) == bench


@pytest.mark.parametrize("path", ["/work/cuttemp", "/work/cuttemp/build/cells", f"{RUN}/frontend/lvs",
                                  f"{RUN}/frontend/spec/values.csv", "/tmp/build/signoff", ""])
def test_path_outside_a_run_folder(path):
    assert cpu_record.bench_of(path) is None


def test_fault_copy_goes_to_its_fault():
    copy = "/var/tmp/signoff-k2j4x/cuttemp"
    inner = process(30, 1, 10, command="python3", cwd=copy,
                    cmdline=f"python3 signoff run signoff/frontend.toml --out {RUN}/frontend/faults/frontend_pnp_to_vbe1/run")
    build = process(31, 1, 5, command="magic", cwd=f"{copy}/build/layout")
    copies = cpu_record.fault_copies([inner, build])
    assert cpu_record.label(build, copies) == ("frontend", "fault frontend_pnp_to_vbe1")
    assert cpu_record.label(process(32, 1, 5, command="patch", cwd="/var/tmp/signoff-other/cuttemp"), copies) \
        == ("other", "fault copy /var/tmp/signoff-other/cuttemp")
    assert cpu_record.label(process(33, 1, 5, command="yosys", cwd="/work/cuttemp"), copies) == ("other", "yosys")


# DESCENDANTS
def test_descendants_follow_the_parent_that_had_the_pid_then():
    processes = [
        process(10, 1, 0, command="bash"),
        process(20, 10, 5, command="make"),
        process(30, 20, 6),
        process(40, 1, 2, command="other"),
        process(50, 40, 3),
        process(20, 40, 100, command="reused"),
        process(60, 20, 101),
        process(70, 99, 7),
        process(80, 90, 8),
        process(90, 80, 8),
    ]
    found = cpu_record.descendants(processes, 10)
    assert [(entry["pid"], entry["start"]) for entry in found] == [(20, 5), (30, 6)]


# REPORT
def test_report_without_a_record_says_so(tmp_path, capsys):
    assert cpu_record.report(tmp_path / "cpu.csv") == 1
    assert "missing" in capsys.readouterr().out


def test_report_adds_up_by_bench(tmp_path, capsys):
    processes = {
        (20, 5): {"parent": 10, "ticks": 300, "command": "make", "cwd": "/work/cuttemp", "cmdline": "make signoff"},
        (30, 6): {"parent": 20, "ticks": 1000, "command": "ngspice", "cwd": f"{RUN}/frontend/spec/ratio/tt_sample_0", "cmdline": ""},
        (31, 7): {"parent": 20, "ticks": 500, "command": "ngspice", "cwd": f"{RUN}/frontend/spec/ratio/tt_sample_1", "cmdline": ""},
        (11, 4): {"parent": 10, "ticks": 200, "command": "python3", "cwd": "/work/cuttemp", "cmdline": ""},
        (40, 8): {"parent": 1, "ticks": 9000, "command": "ngspice", "cwd": f"{RUN}/tsense/spec/convert/tt", "cmdline": ""},
    }
    processes = {key: {**seen, "ticks": seen["ticks"] * cpu_record.TICKS_PER_SECOND / 100} for key, seen in processes.items()}
    record = tmp_path / "cpu.csv"
    notes = {"root": 10, "watcher": 11, "interval_s": 0.2, "samples": 5, "watched_s": "1.0"}
    cpu_record.write_record(record, processes, {"cwd: Permission denied": {"1"}}, notes)

    assert cpu_record.report(record, total_cpu_s=20.0, wall_s=9.0) == 0
    out = capsys.readouterr().out
    assert "| frontend      | ratio |         2 |    15.0 |" in out
    assert "| other         | make  |         1 |     3.0 |" in out
    assert "| sum           |       |         3 |    18.0 |" in out
    assert "tsense" not in out
    assert "The record itself took 2.0 s" in out
    assert "cwd: Permission denied: 1" in out
    assert "of which 2.0 s (10.0 %) not attributed" in out
