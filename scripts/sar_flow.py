import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sky130hd/sar/base"


class FlowError(Exception):
    pass


def metric(path, name):
    try:
        value = json.loads(path.read_text())[name]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"{name} not found in {path}") from error
    if not isinstance(value, (int, float)):
        raise FlowError(f"{name} in {path} is {value!r}")
    return value


def figures(work):
    logs = work / "logs" / DESIGN
    final = logs / "6_report.json"
    route = logs / "5_2_route.json"
    drc = work / "reports" / DESIGN / "5_route_drc.rpt"

    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")
    route_errors = metric(route, "detailedroute__route__drc_errors")
    antenna_nets = metric(route, "detailedroute__antenna__violating__nets")

    # the router's own list must agree with its count
    if drc.exists() and drc.read_text().strip() and route_errors == 0:
        raise FlowError(f"{drc} lists violations that the metrics do not count")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_drc_errors": route_errors,
        "antenna_nets": antenna_nets,
        "route_violations": route_errors + antenna_nets,
    }


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        print("FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1

    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "sar_flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
    ]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow failed after {minutes:.1f} min, log in {work / 'flow.log'}", file=sys.stderr)
        return 1

    try:
        values = figures(work)
    except FlowError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_minutes = {minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
