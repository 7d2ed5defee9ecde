import numpy as np
import pytest

from coepac import compensation, deck

STEP = compensation.STEP_US * 1e-6
VREF = 1.4
NAMES = ["time", "v(imon)", "v(in)", "v(membrane)", "v(vcmd)", "v(vref)", "v(xdut.clamp)", "i(vdda)", "i(vddd)"]


def step_record(path, imon_off=0.0, clamp_off=0.0, membrane_drift=0.0, vdda_ua=190.0, vddd_ua=4.0):
    t = np.unique(np.round(np.concatenate((np.linspace(0, 1.7e-3, 1701), [STEP, STEP + 100e-9])), 12))
    command = VREF + 0.05 * np.clip((t - STEP) / 100e-9, 0, 1)
    after = np.clip(t - STEP, 0, None)
    membrane = VREF + 0.05 * (1 - np.exp(-after / 300e-6)) + membrane_drift * np.minimum(t, STEP) / STEP
    columns = {
        "v(imon)": np.full(t.size, VREF + imon_off),
        "v(in)": command.copy(),
        "v(membrane)": membrane,
        "v(vcmd)": command,
        "v(vref)": np.full(t.size, VREF),
        "v(xdut.clamp)": command + clamp_off,
        # ngspice counts a supply's current into its + node, so a load reads negative
        "i(vdda)": np.full(t.size, -vdda_ua * 1e-6),
        "i(vddd)": np.full(t.size, -vddd_ua * 1e-6),
    }
    lines = [" ".join(f"{name:>20}" for name in NAMES)]
    for row in zip(t, *columns.values()):
        lines.append(" ".join(f"{value:20.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ready_state_gives_supply_current(tmp_path):
    supply, drift, problems = compensation.ready_state(step_record(tmp_path / "c.txt", vdda_ua=190, vddd_ua=4))
    assert supply == pytest.approx(194e-6, rel=1e-6)
    assert drift == pytest.approx(0, abs=1e-9)
    assert problems == []


def test_ready_state_accepts_small_drift(tmp_path):
    _, drift, problems = compensation.ready_state(step_record(tmp_path / "c.txt", membrane_drift=-0.05e-3))
    assert drift == pytest.approx(0.05e-3, rel=0.01)
    assert problems == []


@pytest.mark.parametrize("drift", [0.5e-3, -0.5e-3])
def test_membrane_not_at_rest_is_reported(tmp_path, drift):
    _, measured, problems = compensation.ready_state(step_record(tmp_path / "c.txt", membrane_drift=drift))
    assert measured == pytest.approx(0.5e-3, rel=0.01)
    assert len(problems) == 1 and problems[0].startswith("the membrane moves 0.49")


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_imon_off_vref_is_reported(tmp_path, offset):
    _, _, problems = compensation.ready_state(step_record(tmp_path / "c.txt", imon_off=offset))
    assert len(problems) == 1 and problems[0].startswith(f"imon {1.4 + offset:.4f} V")


def test_clamp_off_vcmd_is_reported(tmp_path):
    _, _, problems = compensation.ready_state(step_record(tmp_path / "c.txt", clamp_off=0.1))
    assert problems == ["xdut.clamp 1.5000 V against vcmd 1.4000 V"]


def test_missing_supply_column_fails(tmp_path):
    path = step_record(tmp_path / "c.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises(ValueError, match="i\\(vddd\\)"):
        compensation.ready_state(path)


def test_clamp_excursion_peak_and_end(tmp_path):
    path = step_record(tmp_path / "c.txt", clamp_off=0.02)
    peak, end = compensation.clamp_excursion(path)
    assert peak == pytest.approx(20, rel=1e-6)
    assert end == pytest.approx(20, rel=1e-6)


READY = {"in": 1.4012, "imon": 1.4, "bias_en": 1.2, "s_bias_en": 1.2, "xdut.en": 3.3, "xdut.en_n": 0.0,
         "xdut.xshift_bias.an": 0.0, "xdut.xshift_bias.n1": 0.01,
         "out0": 0.0, "s_out0": 0.0, "xdut.c0": 0.0, "xdut.c0_n": 3.3, "xdut.xshift_code0.an": 1.2, "xdut.xshift_code0.n1": 3.3,
         "out8": 0.0, "s_out8": 0.0, "xdut.c8": 0.0, "xdut.c8_n": 3.3, "xdut.xshift_code8.an": 1.2, "xdut.xshift_code8.n1": 3.3}


def nodesets(lines):
    assert lines[0] == ".nodeset"
    return {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines[1:]}


@pytest.mark.parametrize("code, high, low", [(1, 0, 8), (256, 8, 0)])
def test_start_values_set_the_code_bits(code, high, low):
    values = nodesets(compensation.start_values(READY, code))
    assert (values[f"out{high}"], values[f"s_out{high}"]) == (1.2, 1.2)
    assert (values[f"xdut.c{high}"], values[f"xdut.c{high}_n"]) == (3.3, 0.0)
    assert (values[f"xdut.xshift_code{high}.an"], values[f"xdut.xshift_code{high}.n1"]) == (0.0, 0.01)
    assert (values[f"out{low}"], values[f"xdut.c{low}"], values[f"xdut.xshift_code{low}.n1"]) == (0.0, 0.0, 3.3)
    assert values["xdut.xshift_bias.n1"] == 0.01


def test_start_values_put_the_membrane_on_in():
    values = nodesets(compensation.start_values(READY, 0))
    assert values["membrane"] == 1.4012
    assert {net: volts for net, volts in values.items() if net != "membrane"} == READY


def test_start_values_without_the_bias_enable_fail():
    ready = {net: volts for net, volts in READY.items() if net != "xdut.en"}
    with pytest.raises(deck.SimulationError, match="xdut.en"):
        compensation.start_values(ready, 3)



def test_with_lines_goes_before_the_control_section():
    text = "title\nR1 a 0 1k\n.control\nrun\n.endc\n.end\n"
    assert compensation.with_lines(text, [".nodeset", "+ v(a)=1"]) == \
        "title\nR1 a 0 1k\n.nodeset\n+ v(a)=1\n.control\nrun\n.endc\n.end\n"


class FakeBench:
    def __init__(self, *arguments):
        pass


def run_main(tmp_path, monkeypatch, capsys, arguments, **record):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_DIR", ".")):
        monkeypatch.setenv(name, str(tmp_path / value))
    monkeypatch.setattr(compensation.ready_deck, "Bench", FakeBench)
    monkeypatch.setattr(compensation, "transimpedance", lambda bench: (25e6, READY))
    monkeypatch.setattr(compensation.deck, "assemble",
                        lambda path, params: f"code {params['code']}\n.control\n{compensation.STEP_OPERATING_POINTS[0]}\n.endc\n")
    decks = []

    def simulate(text, name, minutes=40, folder=None):
        decks.append(text)
        step_record(tmp_path / "compensation.txt", **record)

    monkeypatch.setattr(compensation.deck, "run", simulate)
    compensation.main(arguments)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return decks, {name: float(value) for name, value in printed.items()}


def test_main_prints_the_state_beside_the_figures(tmp_path, monkeypatch, capsys):
    decks, figures = run_main(tmp_path, monkeypatch, capsys, [])
    assert decks[0].startswith("code 143\n.nodeset\n")
    assert figures["transimpedance_mohm"] == pytest.approx(25)
    assert figures["idd_ua"] == pytest.approx(194)
    assert (figures["ready"], figures["code"]) == (1, 143)
    assert figures["alpha"] == pytest.approx(143 / 512 * 2.5, abs=1e-4)
    assert figures["tau_membrane_us"] == pytest.approx(300, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.05)


def test_main_row_run_not_at_rest_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(deck.SimulationError, match="membrane moves"):
        run_main(tmp_path, monkeypatch, capsys, [], membrane_drift=2e-3)


def test_main_overload_run_not_at_rest_prints_no_step_figures(tmp_path, monkeypatch, capsys):
    _, figures = run_main(tmp_path, monkeypatch, capsys, ["--code", "511"], membrane_drift=2e-3)
    assert (figures["ready"], figures["code"]) == (0, 511)
    assert figures["membrane_drift_mv"] == pytest.approx(2, rel=0.01)
    assert "tau_membrane_us" not in figures and "overshoot_pct" not in figures


STEP_DECK = f"step\n.control\n{compensation.STEP_OPERATING_POINTS[0]}\nrun\n.endc\n.end\n"


def test_a_step_run_that_stops_is_run_again_with_other_steps(tmp_path, monkeypatch):
    calls = []

    def run(text, name, minutes=40, folder=None):
        calls.append((text, name))
        if len(calls) < 3:
            raise compensation.deck.SimulationError("Transient op failed, timestep too small")
        return ""

    monkeypatch.setattr(compensation.deck, "run", run)
    assert compensation.step_run(STEP_DECK, tmp_path) == "compensation_step_attempt3"
    first, second, third = compensation.STEP_OPERATING_POINTS
    assert [first in text for text, _ in calls] == [True, False, False]
    assert second in calls[1][0] and third in calls[2][0] and " 1u " in first and " 0.5u " in second
    attempts = (tmp_path / "compensation_step_attempts.txt").read_text().splitlines()
    assert [line.split(":")[0] for line in attempts] == ["stopped", "stopped", "ran"]


def test_a_step_run_that_always_stops_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(compensation.deck, "run",
                        lambda *arguments, **options: (_ for _ in ()).throw(compensation.deck.SimulationError("nan")))
    with pytest.raises(compensation.deck.SimulationError, match="no step run ran"):
        compensation.step_run(STEP_DECK, tmp_path)
    assert (tmp_path / "compensation_step_attempts.txt").read_text().count("stopped") == 3


def test_a_step_deck_without_its_operating_point_line_is_an_error(tmp_path):
    with pytest.raises(compensation.deck.SimulationError, match="operating-point line"):
        compensation.step_run("step\n.control\nrun\n.endc\n", tmp_path)
