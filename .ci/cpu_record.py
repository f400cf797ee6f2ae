#!/usr/bin/env python3
"""CPU time of a sign-off run, bench by bench, from samples of /proc."""

import argparse
import collections
import csv
import os
import re
import signal
import sys
import time

TICKS_PER_SECOND = os.sysconf("SC_CLK_TCK")
COLUMNS = ["pid", "start", "parent", "cpu_s", "command", "cwd", "cmdline"]

# A run folder is build/signoff/CONFIG/spec/BENCH/CORNER..., and a planted fault's run is
# build/signoff/CONFIG/faults/NAME/run/...
RUN_FOLDER = re.compile(r"(?:^|/)build/signoff/([^/\s]+)/(spec|faults)/([^/\s]+)/")

# signoff plants each fault in a copy of the project under /var/tmp/signoff-*/, where the
# fault's patch and build run; its simulations run in the original's faults folder.
FAULT_COPY = re.compile(r"^/var/tmp/signoff-[^/]+/[^/]+")


# STAT LINE
def parse_stat(line):
    """Command name, parent pid, own user + system ticks and start tick of a /proc/PID/stat line."""
    # The command name is in parentheses and may itself hold spaces and parentheses.
    head, bracket, tail = line.rpartition(")")
    if not bracket or "(" not in head:
        raise ValueError(f"no command name in stat line {line[:80]!r}")
    command = head.split("(", 1)[1]
    fields = tail.split()
    if len(fields) < 20:
        raise ValueError(f"short stat line {line[:80]!r}")

    # fields[0] is the stat line's field 3
    parent, user, system, start = (int(fields[number - 3]) for number in (4, 14, 15, 22))
    return command, parent, user + system, start


# WATCH
def read(path):
    with open(path, "rb") as file:
        return file.read().decode(errors="replace")


def sample(processes, unreadable):
    """Add one look at every process to processes, keyed by (pid, start tick), and the pids of
    processes that could not be read to unreadable, by what failed."""
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        folder = f"/proc/{name}"
        try:
            command, parent, ticks, start = parse_stat(read(f"{folder}/stat"))
            cmdline = read(f"{folder}/cmdline").rstrip("\0").replace("\0", " ")
        except (FileNotFoundError, ProcessLookupError):
            continue
        except ValueError:
            unreadable.setdefault("garbled stat", set()).add(name)
            continue
        except OSError as error:
            unreadable.setdefault(f"stat or cmdline: {error.strerror}", set()).add(name)
            continue

        seen = processes.setdefault((int(name), start), {"cwd": "", "cmdline": ""})
        seen.update(parent=parent, ticks=ticks, command=command)
        # A zombie keeps its stat line but has lost its command line and folder.
        if cmdline:
            seen["cmdline"] = cmdline
        try:
            seen["cwd"] = os.readlink(f"{folder}/cwd")
        except (FileNotFoundError, ProcessLookupError):
            pass
        except OSError as error:
            unreadable.setdefault(f"cwd: {error.strerror}", set()).add(name)


def write_record(path, processes, unreadable, notes):
    rows = [[f"#{key}", value] for key, value in notes.items()]
    rows += [[f"#unreadable {kind}", len(pids)] for kind, pids in sorted(unreadable.items())]
    rows.append(COLUMNS)
    for (pid, start), seen in sorted(processes.items()):
        rows.append([pid, start, seen["parent"], f"{seen['ticks'] / TICKS_PER_SECOND:.2f}",
                     seen["command"], seen["cwd"], seen["cmdline"]])

    # Written whole or not at all, so that a killed watcher leaves no partial record.
    with open(f"{path}.part", "w", newline="") as file:
        csv.writer(file).writerows(rows)
    os.replace(f"{path}.part", path)


def watch(path, interval, root):
    signals = []
    for number in (signal.SIGTERM, signal.SIGINT):
        signal.signal(number, lambda number, frame: signals.append(number))

    processes, unreadable = {}, {}
    began, samples = time.monotonic(), 0
    while not signals:
        sample(processes, unreadable)
        samples += 1
        time.sleep(interval)

    notes = {"root": root, "watcher": os.getpid(), "interval_s": interval, "samples": samples,
             "watched_s": f"{time.monotonic() - began:.1f}"}
    write_record(path, processes, unreadable, notes)


# RECORD
def read_record(path):
    notes, processes = {}, []
    with open(path, newline="") as file:
        rows = csv.reader(file)
        for row in rows:
            if row == COLUMNS:
                break
            notes[row[0].lstrip("#")] = row[1]
        for row in rows:
            process = dict(zip(COLUMNS, row))
            for key in ("pid", "start", "parent"):
                process[key] = int(process[key])
            process["cpu_s"] = float(process["cpu_s"])
            processes.append(process)
    return notes, processes


def descendants(processes, root):
    """The processes started, through any number of generations, by the process with pid root."""
    started = collections.defaultdict(list)
    for process in processes:
        started[process["pid"]].append(process)

    def parent_of(process):
        # Of the processes that had the parent's pid, the latest to start before this one.
        earlier = [other for other in started[process["parent"]] if other["start"] <= process["start"]]
        return max(earlier, key=lambda other: other["start"], default=None)

    verdicts = {}

    def descends(process):
        key = (process["pid"], process["start"])
        if key not in verdicts:
            verdicts[key] = False  # ends a loop of reused pids
            parent = parent_of(process)
            verdicts[key] = process["parent"] == root or (parent is not None and descends(parent))
        return verdicts[key]

    return [process for process in processes if descends(process)]


# BENCHES
def bench_of(path):
    """(configuration, bench) of a path inside a sign-off run folder, or None."""
    found = RUN_FOLDER.search(path)
    if not found:
        return None
    config, kind, name = found.groups()
    return (config, name) if kind == "spec" else (config, f"fault {name}")


def fault_copies(processes):
    """Each fault copy's folder and the (configuration, fault) whose run started from it."""
    copies = {}
    for process in processes:
        copy, bench = FAULT_COPY.match(process["cwd"]), bench_of(process["cmdline"])
        if copy and bench and bench[1].startswith("fault "):
            copies[copy.group()] = bench
    return copies


def label(process, copies):
    if copy := FAULT_COPY.match(process["cwd"]):
        return copies.get(copy.group(), ("other", f"fault copy {copy.group()}"))
    for path in (process["cwd"], process["cmdline"]):
        if bench := bench_of(path):
            return bench
    return ("other", process["command"])


# REPORT
def table(rows, rst=False):
    """Rows of text as a Markdown table, or an RST simple table; the last two columns are figures."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]

    def line(row):
        cells = [cell.ljust(width) for cell, width in zip(row[:-2], widths)]
        cells += [cell.rjust(width) for cell, width in zip(row[-2:], widths[-2:])]
        return "  ".join(cells).rstrip() if rst else "| " + " | ".join(cells) + " |"

    if rst:
        rule = "  ".join("=" * width for width in widths)
        return [rule, line(rows[0]), rule, *map(line, rows[1:]), rule]
    return [line(rows[0]), "|" + "|".join("-" * (width + 2) for width in widths) + "|", *map(line, rows[1:])]


def report(path, total_cpu_s=None, wall_s=None, rst=False):
    if not os.path.exists(path):
        print(f"CPU record missing: {path} was not written (the watcher died or did not start); no CPU figures")
        return 1
    notes, processes = read_record(path)
    watcher = int(notes["watcher"])
    run = descendants(processes, int(notes["root"]))
    own = [process for process in run if process["pid"] == watcher]
    run = [process for process in run if process["pid"] != watcher]
    copies = fault_copies(run)

    cpu, count = collections.Counter(), collections.Counter()
    for process in run:
        key = label(process, copies)
        cpu[key] += process["cpu_s"]
        count[key] += 1

    def order(key):
        config, bench = key
        if config == "other":
            return (1, "", False, -cpu[key])
        return (0, config, bench.startswith("fault "), -cpu[key])

    rows = [["Configuration", "Bench", "Processes", "CPU (s)"]]
    rows += [[*key, str(count[key]), f"{cpu[key]:.1f}"] for key in sorted(cpu, key=order)]
    sampled = sum(cpu.values())
    rows.append(["sum", "", str(len(run)), f"{sampled:.1f}"])
    print("\n".join(table(rows, rst)))

    interval = float(notes["interval_s"])
    print(f"\nSampled /proc every {interval:g} s for {notes['watched_s']} s. A process that lives less than "
          f"{interval:g} s is missed, and so is the CPU a process spends after its last sample.")
    if own:
        print(f"The record itself took {sum(process['cpu_s'] for process in own):.1f} s of CPU, outside the sum.")
    problems = [f"{key.removeprefix('unreadable ')}: {value}" for key, value in notes.items() if key.startswith("unreadable ")]
    print(f"Processes unreadable in /proc: {', '.join(problems) or 'none'}")
    if wall_s is not None:
        print(f"Whole run: {wall_s:.1f} s wall")
    if total_cpu_s is not None:
        missed = total_cpu_s - sampled
        print(f"Whole run: {total_cpu_s:.1f} s of CPU (user + system, children included), "
              f"of which {missed:.1f} s ({100 * missed / total_cpu_s:.1f} %) not attributed")
    return 0


# COMMAND LINE
def main(arguments=None):
    parser = argparse.ArgumentParser(description="CPU time of a sign-off run, bench by bench")
    commands = parser.add_subparsers(dest="action", required=True)
    watching = commands.add_parser("watch", help="sample /proc until SIGTERM or SIGINT, then write FILE")
    watching.add_argument("file")
    watching.add_argument("--interval", type=float, default=0.2, help="seconds between samples")
    watching.add_argument("--root", type=int, default=os.getppid(),
                          help="pid whose descendants make up the run (default: the parent)")
    reporting = commands.add_parser("report", help="CPU seconds by configuration and bench")
    reporting.add_argument("file")
    reporting.add_argument("--total-cpu-s", type=float, help="the whole run's user + system CPU")
    reporting.add_argument("--wall-s", type=float, help="the whole run's wall time")
    reporting.add_argument("--rst", action="store_true", help="an RST simple table instead of Markdown")
    arguments = parser.parse_args(arguments)

    if arguments.action == "watch":
        watch(arguments.file, arguments.interval, arguments.root)
        return 0
    return report(arguments.file, arguments.total_cpu_s, arguments.wall_s, arguments.rst)


if __name__ == "__main__":
    sys.exit(main())
