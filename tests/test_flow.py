import contextlib
import io
import subprocess
import sys
from pathlib import Path

import pytest

import coepac.flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(arguments):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = coepac.flow.main(arguments)
    return subprocess.CompletedProcess(arguments, returncode, stdout.getvalue(), stderr.getvalue())


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def read_case(name):
    return run(["--reports", str(CASES / name)])


def assert_failure(result, words):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: flow:")
    assert words in result.stderr


def test_known_answer():
    assert figures(read_case("flow_known_answer")) == {
        "route_violations": 0,
        "setup_slack_ns": 19.6771,
        "hold_slack_ns": 0.0615,
        "cell_count": 255,
        "core_area_um2": 10095.3,
        "logic_power_uw": 5.7206,
    }


@pytest.mark.parametrize("name", ["flow_split_worst_slow_first", "flow_split_worst_fast_first"])
def test_worst_of_two_corners_in_either_order(name):
    values = figures(read_case(name))
    assert values["setup_slack_ns"] == -0.421
    assert values["hold_slack_ns"] == -0.012
    assert values["logic_power_uw"] == 6.25


def test_route_and_antenna_violations_add_up():
    assert figures(read_case("flow_route_violations"))["route_violations"] == 9


def test_logs_apart_from_reports(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    known = CASES / "flow_known_answer"
    (reports / "6_corners.rpt").write_text((known / "6_corners.rpt").read_text())
    for name in ("5_2_route.json", "6_report.json"):
        (logs / name).write_text((known / name).read_text())
    assert figures(run(["--reports", str(reports), "--logs", str(logs)]))["hold_slack_ns"] == 0.0615


@pytest.mark.parametrize("name, words", [
    ("flow_garbled_slack", "'0.O615' is not a number"),
    ("flow_unconstrained_corner", "no constrained setup path"),
    ("flow_missing_fast_corner", "no fast corner"),
    ("flow_missing_route_metrics", "5_2_route.json is missing"),
    ("flow_metrics_disagree", "finish__timing__hold__ws"),
    ("flow_missing_power_total", "corner fast has no power figure"),
])
def test_bad_reports_fail(name, words):
    assert_failure(read_case(name), words)


def test_missing_folder_fails(tmp_path):
    assert_failure(run(["--reports", str(tmp_path / "nothing")]), "is missing")


def test_failing_flow_prints_no_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(coepac.flow, "FLOW_SCRIPT", CASES / "flow_failing_run.sh")
    monkeypatch.setattr(coepac.flow, "WORK", tmp_path)
    result = run([])
    assert_failure(result, "exit code 3")
    assert "| route_violations = 0" in result.stderr
    assert "route_violations = 0" in (tmp_path / "flow.log").read_text()


def test_module_entry_point():
    result = subprocess.run([sys.executable, "-m", "coepac.flow", "--reports", str(CASES / "flow_known_answer")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert "route_violations = 0\n" in result.stdout
