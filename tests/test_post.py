import contextlib
import io
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import coepac.post

ROOT = Path(__file__).resolve().parents[1]
ZETA = 0.5
OVERSHOOT = 100 * math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA**2))


def write_wrdata(path, names, columns):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    lines = [" ".join(f"{name:>20}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:20.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(kind, path):
    # in-process call of the same entry point, to keep the suite fast
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = coepac.post.main([kind, str(path)])
    return subprocess.CompletedProcess([kind, str(path)], returncode, stdout.getvalue(), stderr.getvalue())


def run_module(kind, path):
    return subprocess.run(
        [sys.executable, "-m", "coepac.post", kind, str(path)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def post(kind, path, runner=run):
    result = runner(kind, path)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def assert_error(result):
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error:")


# wake

RELEASE = 100.05e-6
WAKE_TAU = 10e-6


def wake_file(path, swing=0.25, tau=WAKE_TAU, end=400e-6, vref=1.4, parked=0.0):
    t = np.concatenate((np.linspace(0, 100e-6, 201), np.linspace(100.1e-6, end, 4000)))
    pd = np.where(t <= 100e-6, 3.3, 0.0)
    after = np.clip(t - RELEASE, 0, None)
    imon = vref + swing + (parked - swing) * np.exp(-after / tau)
    reference = np.full(t.size, vref)
    return write_wrdata(path, ["time", "v(imon)", "v(vref)", "v(pd)"], [t, imon, reference, pd])


def test_wake_positive_swing(tmp_path):
    result, figures = post("wake", wake_file(tmp_path / "wake.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert list(figures) == ["wake_us", "wake_swing_mv", "wake_1_us", "wake_1_swing_mv"]
    assert figures["wake_us"] == pytest.approx(WAKE_TAU * math.log(100) * 1e6, rel=0.01)
    assert figures["wake_swing_mv"] == pytest.approx(250, rel=0.001)


def test_wake_negative_swing_and_other_reference(tmp_path):
    result, figures = post("wake", wake_file(tmp_path / "wake.txt", swing=-0.08, tau=20e-6, vref=1.1))
    assert result.returncode == 0, result.stderr
    assert figures["wake_us"] == pytest.approx(20 * math.log(100), rel=0.01)
    assert figures["wake_swing_mv"] == pytest.approx(-80, rel=0.001)


def test_wake_from_parked_output(tmp_path):
    path = wake_file(tmp_path / "wake.txt", swing=0.2, parked=-0.6)
    result, figures = post("wake", path)
    assert result.returncode == 0, result.stderr
    assert figures["wake_us"] == pytest.approx(10 * math.log(0.8 / 0.002), rel=0.01)


def test_wake_bare_node_names(tmp_path):
    path = wake_file(tmp_path / "wake.txt")
    text = path.read_text().replace("v(imon)", "imon").replace("v(vref)", "vref")
    path.write_text(text)
    result, figures = post("wake", path)
    assert result.returncode == 0, result.stderr
    assert figures["wake_us"] == pytest.approx(WAKE_TAU * math.log(100) * 1e6, rel=0.01)


def two_wakes_file(path, first_tau, second_tau):
    # released at 100 us, pd raised at 400 us, released again at 500 us; the output
    # holds for 20 us after pd rises, as it does while the sequencer counts
    t = np.concatenate((np.linspace(0, 100e-6, 201), np.linspace(100.1e-6, 400e-6, 3000),
                        np.linspace(400.1e-6, 500e-6, 200), np.linspace(500.1e-6, 800e-6, 3000)))
    pd = np.where((t <= 100e-6) | ((t > 400e-6) & (t <= 500e-6)), 3.3, 0.0)
    first = 0.25 * (1 - np.exp(-np.clip(t - RELEASE, 0, None) / first_tau))
    second = -0.25 * (1 - np.exp(-np.clip(t - 500.05e-6, 0, None) / second_tau))
    imon = 1.4 + np.where(t <= 420e-6, first, np.where(t <= 500e-6, 0.0, second))
    return write_wrdata(path, ["time", "v(imon)", "v(vref)", "v(pd)"], [t, imon, np.full(t.size, 1.4), pd])


@pytest.mark.parametrize("first_tau, second_tau", [(10e-6, 17e-6), (17e-6, 10e-6)])
def test_wake_two_releases_worst_in_either_order(tmp_path, first_tau, second_tau):
    result, figures = post("wake", two_wakes_file(tmp_path / "wake.txt", first_tau, second_tau))
    assert result.returncode == 0, result.stderr
    assert figures["wake_1_us"] == pytest.approx(first_tau * math.log(100) * 1e6, rel=0.01)
    assert figures["wake_2_us"] == pytest.approx(second_tau * math.log(100) * 1e6, rel=0.01)
    assert figures["wake_us"] == pytest.approx(17 * math.log(100), rel=0.01)
    worst_swing = figures["wake_1_swing_mv"] if first_tau > second_tau else figures["wake_2_swing_mv"]
    assert figures["wake_swing_mv"] == worst_swing


def test_wake_small_swing_fails(tmp_path):
    result, _ = post("wake", wake_file(tmp_path / "wake.txt", swing=0.015))
    assert_error(result)
    assert "20 mV" in result.stderr


def test_wake_slow_tail_fails(tmp_path):
    result, _ = post("wake", wake_file(tmp_path / "wake.txt", tau=100e-6))
    assert_error(result)
    assert "before it settles" in result.stderr


def test_wake_late_ringing_fails(tmp_path):
    path = wake_file(tmp_path / "wake.txt")
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows[1:]:
        time = float(row[0])
        if time > 388e-6:
            row[1] = f"{float(row[1]) + 0.005 * math.sin(2 * math.pi * (time - 388e-6) / 4e-6):.8e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    result, _ = post("wake", path)
    assert_error(result)
    assert "not settled" in result.stderr


def test_wake_short_record_fails(tmp_path):
    result, _ = post("wake", wake_file(tmp_path / "wake.txt", end=130e-6))
    assert_error(result)
    assert "40 us" in result.stderr


def test_wake_never_released_fails(tmp_path):
    t = np.linspace(0, 200e-6, 201)
    path = write_wrdata(
        tmp_path / "wake.txt",
        ["time", "v(imon)", "v(vref)", "v(pd)"],
        [t, np.full(t.size, 1.6), np.full(t.size, 1.4), np.full(t.size, 3.3)],
    )
    result, _ = post("wake", path)
    assert_error(result)
    assert "never" in result.stderr


# compensation

COMPENSATION_TAU = 300e-6
STEP_AT = 1e-3


def second_order(x, omega):
    damped = omega * math.sqrt(1 - ZETA**2)
    return 1 - np.exp(-ZETA * omega * x) / math.sqrt(1 - ZETA**2) * np.sin(damped * x + math.acos(ZETA))


def compensation_file(path, step, shape="rc", glitch=0.0, start=1.2, offset=-0.01, ramp=0.2e-6):
    t = np.linspace(0, 7e-3, 7001)
    t = np.unique(np.round(np.concatenate((t, [STEP_AT, STEP_AT + ramp])), 12))
    command = start + step * np.clip((t - STEP_AT) / ramp, 0, 1)
    after = np.clip(t - STEP_AT - ramp / 2, 0, None)
    if shape == "rc":
        response = 1 - np.exp(-after / COMPENSATION_TAU)
    else:
        response = second_order(after, 2 * math.pi * 2e3)
    membrane = start + offset + step * response

    # a later opposite move of the command that returns before the end
    if glitch:
        window = (t > 4e-3) & (t < 4.05e-3)
        command = command + glitch * window
        membrane = membrane + glitch * window
    return write_wrdata(path, ["time", "v(membrane)", "v(vcmd)"], [t, membrane, command])


def second_order_tau_us():
    x = np.linspace(0, 1e-3, 1000001)
    y = second_order(x, 2 * math.pi * 2e3)
    return x[np.argmax(y >= 1 - math.exp(-1))] * 1e6


def test_compensation_rising_rc(tmp_path):
    result, figures = post("compensation", compensation_file(tmp_path / "c.txt", 0.05))
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["tau_membrane_us", "overshoot_pct"]
    assert figures["tau_membrane_us"] == pytest.approx(300, rel=0.005)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.05)


def test_compensation_falling_rc(tmp_path):
    result, figures = post("compensation", compensation_file(tmp_path / "c.txt", -0.03))
    assert result.returncode == 0, result.stderr
    assert figures["tau_membrane_us"] == pytest.approx(300, rel=0.005)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.05)


def test_compensation_slow_command_ramp(tmp_path):
    # the step is timed at the midpoint of the ramp, not where it starts
    result, figures = post("compensation", compensation_file(tmp_path / "c.txt", -0.04, ramp=20e-6))
    assert result.returncode == 0, result.stderr
    assert figures["tau_membrane_us"] == pytest.approx(300, rel=0.005)


@pytest.mark.parametrize("step", [0.05, -0.03, 0.03, -0.05])
def test_compensation_second_order(tmp_path, step):
    result, figures = post("compensation", compensation_file(tmp_path / "c.txt", step, shape="ringing"))
    assert result.returncode == 0, result.stderr
    assert figures["tau_membrane_us"] == pytest.approx(second_order_tau_us(), rel=0.005)
    assert figures["overshoot_pct"] == pytest.approx(OVERSHOOT, abs=0.3)


@pytest.mark.parametrize("step, glitch", [(0.05, -0.08), (-0.03, 0.05)])
def test_compensation_takes_first_move(tmp_path, step, glitch):
    path = compensation_file(tmp_path / "c.txt", step, glitch=glitch)
    result, figures = post("compensation", path)
    assert result.returncode == 0, result.stderr
    assert figures["tau_membrane_us"] == pytest.approx(300, rel=0.005)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.05)


def test_compensation_small_step_fails(tmp_path):
    result, _ = post("compensation", compensation_file(tmp_path / "c.txt", 0.008))
    assert_error(result)
    assert "never moves" in result.stderr


def test_compensation_step_that_returns_fails(tmp_path):
    path = compensation_file(tmp_path / "c.txt", 0.05)
    lines = path.read_text().splitlines()
    tail = len(lines) - 600
    for index in range(tail, len(lines)):
        fields = lines[index].split()
        fields[2] = f"{1.2:.8e}"
        lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result, _ = post("compensation", path)
    assert_error(result)
    assert "smaller than 10 mV" in result.stderr


# noise

def noise_file(path, white=4e-15, flicker=2e-13, stop=1e5):
    f = np.logspace(0, math.log10(stop), int(20 * math.log10(stop)) + 1)
    density = np.sqrt(white**2 + flicker**2 / f)
    return write_wrdata(path, ["frequency", "inoise_spectrum"], [f, density])


def test_noise_white_and_flicker(tmp_path):
    white, flicker = 4e-15, 2e-13
    result, figures = post("noise", noise_file(tmp_path / "noise.txt", white, flicker))
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["input_rms_pa", "density_1k_fa"]
    rms = math.sqrt(white**2 * 9990 + flicker**2 * math.log(1000))
    assert figures["input_rms_pa"] == pytest.approx(rms * 1e12, rel=0.005)
    assert figures["density_1k_fa"] == pytest.approx(math.sqrt(white**2 + flicker**2 / 1e3) * 1e15, rel=0.005)


def test_noise_white(tmp_path):
    result, figures = post("noise", noise_file(tmp_path / "noise.txt", 10e-15, 0))
    assert result.returncode == 0, result.stderr
    assert figures["input_rms_pa"] == pytest.approx(10e-15 * math.sqrt(9990) * 1e12, rel=0.005)
    assert figures["density_1k_fa"] == pytest.approx(10, rel=0.005)


def test_noise_short_sweep_fails(tmp_path):
    result, _ = post("noise", noise_file(tmp_path / "noise.txt", stop=5e3))
    assert_error(result)
    assert "does not cover" in result.stderr


# bad files, for every kind

GOOD = {
    "wake": wake_file,
    "compensation": lambda path: compensation_file(path, 0.05),
    "noise": noise_file,
}


@pytest.mark.parametrize("kind", list(GOOD))
def test_missing_file(tmp_path, kind):
    result, _ = post(kind, tmp_path / "absent.txt")
    assert_error(result)


@pytest.mark.parametrize("kind", list(GOOD))
def test_garbled_number(tmp_path, kind):
    path = GOOD[kind](tmp_path / "data.txt")
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[1] = "1.2.3e-5"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result, _ = post(kind, path)
    assert_error(result)
    assert "not a number" in result.stderr


@pytest.mark.parametrize("kind", list(GOOD))
def test_missing_column(tmp_path, kind):
    path = GOOD[kind](tmp_path / "data.txt")
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:-1]) for row in rows) + "\n")
    result, _ = post(kind, path)
    assert_error(result)
    assert "no column" in result.stderr


@pytest.mark.parametrize("kind", list(GOOD))
def test_header_only(tmp_path, kind):
    path = GOOD[kind](tmp_path / "data.txt")
    path.write_text(path.read_text().splitlines()[0] + "\n")
    result, _ = post(kind, path)
    assert_error(result)


@pytest.mark.parametrize("kind", list(GOOD))
def test_empty_file(tmp_path, kind):
    path = tmp_path / "data.txt"
    path.write_text("")
    result, _ = post(kind, path)
    assert_error(result)
    assert "empty" in result.stderr


def test_too_few_points(tmp_path):
    path = noise_file(tmp_path / "noise.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:9]) + "\n")
    result, _ = post("noise", path)
    assert_error(result)
    assert "at least 10" in result.stderr


def test_scale_not_increasing(tmp_path):
    path = wake_file(tmp_path / "wake.txt")
    lines = path.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    path.write_text("\n".join(lines) + "\n")
    result, _ = post("wake", path)
    assert_error(result)
    assert "does not increase" in result.stderr


def test_unknown_kind(tmp_path):
    result, _ = post("bandwidth", noise_file(tmp_path / "noise.txt"))
    assert_error(result)


# the module as the sign-off tool calls it

def test_module_prints_figures(tmp_path):
    result, figures = post("wake", wake_file(tmp_path / "wake.txt"), runner=run_module)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert figures["wake_us"] == pytest.approx(WAKE_TAU * math.log(100) * 1e6, rel=0.01)


def test_module_exit_status_on_error(tmp_path):
    result, _ = post("noise", tmp_path / "absent.txt", runner=run_module)
    assert_error(result)
    assert "absent.txt" in result.stderr


# startup

def startup_file(path, taus, ok_delay=3e-6, events=((60e-6, 100e-6), (102e-6, 140e-6)), current=1e-6):
    t = np.unique(np.round(np.concatenate([np.linspace(0, 140e-6, 14001)] + [[start, end] for start, end in events]), 12))
    enable = np.zeros(t.size)
    lines = [np.zeros(t.size) for _ in taus]
    ok = np.zeros(t.size)
    for (start, end), tau in zip(events, taus):
        on = (t > start) & (t <= end)
        enable[on] = 3.3
        for index, line in enumerate(lines):
            # the slowest line is the one that counts; the others start twice as fast
            scale = tau if index == 0 else tau / 2
            line[on] = -current * (1 - np.exp(-(t[on] - start) / scale))
        ok[on & (t > start + tau * math.log(50) + ok_delay)] = 3.3
    names = ["time"] + [f"i(vm{index})" for index in range(1, len(lines) + 1)] + ["v(bias_ok)", "v(en)", "v(vdda)"]
    return write_wrdata(path, names, [t, *lines, ok, enable, np.full(t.size, 3.3)])


@pytest.mark.parametrize("taus", [(1e-6, 2.5e-6), (2.5e-6, 1e-6)])
def test_startup_slowest_event_in_either_order(tmp_path, taus):
    path = startup_file(tmp_path / "startup.txt", taus)
    result, figures = post("startup", path)
    assert result.returncode == 0, result.stderr
    assert figures["start_1_us"] == pytest.approx(taus[0] * math.log(50) * 1e6, rel=0.02)
    assert figures["start_2_us"] == pytest.approx(taus[1] * math.log(50) * 1e6, rel=0.02)
    assert figures["bias_start_us"] == pytest.approx(2.5 * math.log(50), rel=0.02)
    assert figures["bias_ok_margin_us"] == pytest.approx(3, abs=0.1)
    assert figures["bias_1_ua"] == pytest.approx(1, rel=0.001)


def test_startup_two_files(tmp_path):
    first = startup_file(tmp_path / "step.txt", (1e-6, 1e-6))
    second = startup_file(tmp_path / "ramp.txt", (4e-6,), events=((10e-6, 140e-6),))
    result = run_module("startup", first)
    assert result.returncode == 0, result.stderr
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = coepac.post.main(["startup", str(first), str(second)])
    assert returncode == 0, stderr.getvalue()
    figures = dict(line.split(" = ") for line in stdout.getvalue().splitlines())
    assert float(figures["start_3_us"]) == pytest.approx(4 * math.log(50), rel=0.02)
    assert float(figures["bias_start_us"]) == pytest.approx(4 * math.log(50), rel=0.02)


def test_startup_bias_ok_too_early_gives_negative_margin(tmp_path):
    result, figures = post("startup", startup_file(tmp_path / "startup.txt", (2e-6, 2e-6), ok_delay=-1e-6))
    assert result.returncode == 0, result.stderr
    assert figures["bias_ok_margin_us"] == pytest.approx(-1, abs=0.1)


def test_startup_dead_bias_fails(tmp_path):
    result, _ = post("startup", startup_file(tmp_path / "startup.txt", (1e-6, 1e-6), current=0.0))
    assert_error(result)
    assert "never started" in result.stderr


def test_startup_missing_enable_column_fails(tmp_path):
    path = startup_file(tmp_path / "startup.txt", (1e-6, 1e-6))
    path.write_text(path.read_text().replace("v(en)", "v(other)"))
    result, _ = post("startup", path)
    assert_error(result)
    assert "v(en)" in result.stderr


# noise contributions by block

def summary_file(path, rf=3e-12, a1=1e-12, command=2e-12, total=None):
    total = math.sqrt(rf**2 + a1**2 + command**2) if total is None else total
    lines = [
        f"inoise_total = {total:e}",
        f"inoise_total_n.xdut.xtia.xrf.xr1.nr1 = {rf / math.sqrt(2):e}",
        f"inoise_total_n.xdut.xtia.xrf.xr1.nr1_body thermal noise = {rf / math.sqrt(2):e}",
        f"inoise_total_n.xdut.xtia.xrf.xr2.nr1 = {rf / math.sqrt(2):e}",
        f"inoise_total_n.xdut.xtia.xa1.xm1.nsg13_hv_pmos = {a1:e}",
        f"inoise_total_rcmd = {command:e}",
        f"inoise_total_rcmd_thermal = {command:e}",
        f"onoise_total = {total * 25e6:e}",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_noise(tmp_path, summary):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = coepac.post.main(["noise", str(noise_file(tmp_path / "noise.txt")), str(summary)])
    return returncode, dict(line.split(" = ") for line in stdout.getvalue().splitlines()), stderr.getvalue()


def test_noise_groups_add_by_block(tmp_path):
    returncode, figures, stderr = run_noise(tmp_path, summary_file(tmp_path / "summary.txt"))
    assert returncode == 0, stderr
    assert float(figures["noise_rf_pa"]) == pytest.approx(3, rel=1e-4)
    assert float(figures["noise_a1_pa"]) == pytest.approx(1, rel=1e-4)
    assert float(figures["noise_bench_pa"]) == pytest.approx(2, rel=1e-4)
    assert [name for name in figures if name.startswith("noise_")] == ["noise_rf_pa", "noise_bench_pa", "noise_a1_pa"]


def test_noise_groups_that_miss_the_total_fail(tmp_path):
    returncode, figures, stderr = run_noise(tmp_path, summary_file(tmp_path / "summary.txt", total=8e-12))
    assert returncode == 1 and not figures
    assert stderr.startswith("error:") and "add up" in stderr


def test_noise_garbled_summary_fails(tmp_path):
    path = summary_file(tmp_path / "summary.txt")
    path.write_text(path.read_text().replace("inoise_total_rcmd = ", "inoise_total_rcmd = x"))
    returncode, figures, stderr = run_noise(tmp_path, path)
    assert returncode == 1 and not figures
    assert "not a number" in stderr
