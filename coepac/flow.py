import argparse
import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "sequencer" / "base"
FLOW_MINUTES = 10

CORNERS = ("slow", "fast")
# the corner report holds four decimals, the metrics full precision
AGREEMENT_NS = 1e-3
# OpenSTA reports an unconstrained corner as a slack near 1e30
UNCONSTRAINED_NS = 1e20

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")


class FlowError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: '{text}' is not a finite number")
    return value


def read_json(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is '{value}', not a number")
    return number(str(value), f"{path} {key}")


def read_corners(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None

    corners = {}
    current = None
    for count, line in enumerate(lines, 1):
        where = f"{path} line {count}"
        text = line.strip()
        if text.startswith("corner "):
            name = text.split(maxsplit=1)[1]
            if name in corners:
                raise FlowError(f"{where}: corner {name} appears twice")
            current = corners[name] = {}
            continue
        slack = SLACK_LINE.match(text)
        total = POWER_TOTAL.match(text + " ")
        if not (slack or total):
            if text.startswith(("worst", "Total")):
                raise FlowError(f"{where}: cannot read '{text}'")
            continue
        if current is None:
            raise FlowError(f"{where}: figure before any corner line")
        key = {"max": "setup", "min": "hold"}[slack.group(1)] if slack else "power"
        if key in current:
            raise FlowError(f"{where}: second {key} figure for one corner")
        current[key] = number(slack.group(2) if slack else total.group(4), where)

    for name in CORNERS:
        if name not in corners:
            raise FlowError(f"{path} has no {name} corner")
        for key in ("setup", "hold", "power"):
            if key not in corners[name]:
                raise FlowError(f"{path}: corner {name} has no {key} figure")
        for key in ("setup", "hold"):
            if abs(corners[name][key]) >= UNCONSTRAINED_NS:
                raise FlowError(f"{path}: corner {name} has no constrained {key} path")
    return corners


def read_figures(reports, logs):
    route_path = logs / "5_2_route.json"
    route = read_json(route_path)
    violations = 0
    # the router's own rule violations, then nets that still break the antenna rule
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metric(route, key, route_path)
        if count != int(count) or count < 0:
            raise FlowError(f"{route_path}: {key} is {count}, not a count")
        violations += int(count)

    corners = read_corners(reports / "6_corners.rpt")
    setup = min(corners[name]["setup"] for name in CORNERS)
    hold = min(corners[name]["hold"] for name in CORNERS)

    # the session's own worst over all corners must match the corner blocks
    final_path = logs / "6_report.json"
    final = read_json(final_path)
    for key, worst in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        overall = metric(final, key, final_path)
        if abs(overall - worst) > AGREEMENT_NS:
            raise FlowError(f"{final_path}: {key} is {overall:.4f} ns, the corner report's worst is {worst:.4f} ns")

    cells = metric(final, "finish__design__instance__count__stdcell", final_path)
    core_area = metric(final, "finish__design__core__area", final_path)
    # the larger of the two corners' totals
    power = max(corners[name]["power"] for name in CORNERS)

    return {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "cell_count": int(cells),
        "core_area_um2": core_area,
        "logic_power_uw": power * 1e6,
    }


def run_flow():
    WORK.mkdir(parents=True, exist_ok=True)
    flow_log = WORK / "flow.log"
    with open(flow_log, "w") as log:
        try:
            process = subprocess.Popen([str(FLOW_SCRIPT)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise FlowError(f"cannot start {FLOW_SCRIPT}: {error.strerror}") from None
        try:
            returncode = process.wait(timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            # make and the tools run in the script's own session, so the whole group goes
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow ran past {FLOW_MINUTES} minutes, see {flow_log}") from None
    if returncode != 0:
        # the log's last lines, marked so that none reads as a figure
        tail = [f"| {line}" for line in flow_log.read_text(errors="replace").splitlines()[-15:]]
        raise FlowError(f"the flow stopped with exit code {returncode}, see {flow_log}\n" + "\n".join(tail))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.flow")
    parser.add_argument("--reports", type=Path, help="read a finished run's reports here instead of running the flow")
    parser.add_argument("--logs", type=Path, help="and its metrics here (default: the reports folder)")
    options = parser.parse_args(arguments)

    try:
        if options.reports is None:
            run_flow()
            reports, logs = WORK / "reports" / STAGE, WORK / "logs" / STAGE
        else:
            reports, logs = options.reports, options.logs or options.reports
        figures = read_figures(reports, logs)
    except FlowError as error:
        print(f"error: flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
