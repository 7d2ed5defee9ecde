import pytest

from coepac import deck, ready

DECK = """* bench
Vdda vdda 0 {vdd}
Vcmd vcmd_source 0 dc {vref_level+vcmd_offset}
Itest 0 in pwl(0 -20n 50u -20n 50.1u
+ -15n 100u -15n)
Iac 0 in dc 0 ac 1
.subckt cell a b
R1 a b 1k
.ends
.tran 0.2u 450u
.control
optran 1 0 0 200n 20u 0
ac lin 1 1 1
.endc
.end
"""


def test_start_deck_ramps_every_source_from_zero_to_its_value_at_time_zero():
    text = ready.ramped(DECK, "bench_start")
    assert "Vdda vdda 0 dc {vdd} pwl(0 0 20u {vdd})" in text
    assert "Vcmd vcmd_source 0 dc {vref_level+vcmd_offset} pwl(0 0 20u {vref_level+vcmd_offset})" in text
    assert "Itest 0 in dc -20n pwl(0 0 20u -20n)" in text
    assert "Iac 0 in dc 0 pwl(0 0 20u 0)" in text


def test_start_deck_keeps_subcircuits_and_replaces_the_analyses():
    text = ready.ramped(DECK, "bench_start")
    assert ".ends" in text
    assert ".tran 0.2u" not in text and "optran" not in text and "ac lin" not in text
    assert f"tran 1u {ready.START_US}u uic" in text and "wrnodev bench_start.ic" in text
    assert text.rstrip().endswith(".end")


def test_start_deck_needs_a_control_section():
    with pytest.raises(deck.SimulationError):
        ready.ramped("* no control\nV1 a 0 1\n.end\n", "x")


def test_unreadable_source_value_is_an_error():
    with pytest.raises(deck.SimulationError):
        ready.ramped("* bench\nV1 a 0 sin(0 1 1k)\n.control\nop\n.endc\n.end\n", "x")


def test_end_state_is_read_and_a_bad_line_is_an_error(tmp_path):
    path = tmp_path / "start.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(in) = 1.39994\n.ic v(imon) = 1.40004\n")
    assert ready.read_state(path) == {"in": 1.39994, "imon": 1.40004}
    path.write_text(".ic v(in) = 1.4\n.ic v(imon) = one\n")
    with pytest.raises(deck.SimulationError):
        ready.read_state(path)
    with pytest.raises(deck.SimulationError):
        ready.read_state(tmp_path / "missing.ic")


def test_two_state_nodesets_pick_the_nearer_start():
    lines = ready.two_state_nodesets("vcmd_offset", ["-0.2", "0.2"], [{"in": 1.2, "x": 3.0}, {"in": 1.6}])
    assert lines == [".nodeset", "+ v(in)={abs(vcmd_offset-(0.2)) < abs(vcmd_offset-(-0.2)) ? 1.6 : 1.2}"]


def test_a_start_that_stops_is_run_again_and_all_stopping_is_an_error(tmp_path, monkeypatch):
    calls = []

    def run(text, name, minutes, folder):
        calls.append(text)
        if len(calls) < 4:
            raise deck.SimulationError("timestep too small")
        (folder / f"{name}.ic").write_text(".ic v(in) = 1.4\n.ic v(imon) = 1.4\n")

    monkeypatch.setattr(deck, "run", run)
    assert ready.start_state(DECK, "bench_start", tmp_path) == {"in": 1.4, "imon": 1.4}
    attempts = (tmp_path / "bench_start_attempts.txt").read_text().splitlines()
    assert [line.split(":")[0] for line in attempts] == ["stopped", "stopped", "stopped", "ran"]
    assert "bench_start_attempt4" in attempts[-1]
    assert ".option reltol=1e-3 trtol=20" in calls[0]
    assert ".option reltol=1e-3\n" in calls[1] and ".option reltol" not in calls[2]
    assert "pwl(0 0 20u {vdd})" in calls[2] and "pwl(0 0 50u {vdd})" in calls[3]

    calls.clear()
    monkeypatch.setattr(deck, "run", lambda *arguments: (_ for _ in ()).throw(deck.SimulationError("stopped")))
    with pytest.raises(deck.SimulationError):
        ready.start_state(DECK, "bench_start", tmp_path)
