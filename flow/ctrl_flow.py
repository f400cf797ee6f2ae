import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ("logs", "objects", "reports", "results")
NUM_CORES = 2


class FlowError(Exception):
    pass


def run_flow(run_dir):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")

    # Old stage folders are removed so that no figure can come from an earlier run.
    for name in STAGES:
        shutil.rmtree(run_dir / name, ignore_errors=True)

    # abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={run_dir}", f"NUM_CORES={NUM_CORES}"]
    log_path = run_dir / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=run_dir, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow exited with {result.returncode}, see {log_path}:\n" + "\n".join(tail))


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}")
    return value


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}")


def figures(run_dir):
    logs = run_dir / "logs" / "sky130hd" / "tsense_ctrl" / "base"
    final_odb = run_dir / "results" / "sky130hd" / "tsense_ctrl" / "base" / "6_final.odb"
    if not final_odb.is_file():
        raise FlowError(f"missing {final_odb}")

    # Worst slack over both corners, from the final report on the extracted parasitics
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    setup = metric(final, "finish__timing__setup__ws", final_path)
    hold = metric(final, "finish__timing__hold__ws", final_path)

    # Route violations are the detailed router's DRC count after its last iteration plus
    # the nets that fail check_antennas after routing.
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    drc = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": drc + antenna}


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(run_dir)
        values = figures(run_dir)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
