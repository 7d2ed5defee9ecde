import subprocess

import pytest

from coepac import deck


def test_a_simulator_error_after_a_blank_line_is_named_in_the_message(tmp_path, monkeypatch):
    log = "Circuit: * bench\n\nError: unknown subckt: xdut.xrange imon vref overload_range\n    in line no. 198\n"
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **options: subprocess.CompletedProcess([], 1, log, ""))
    with pytest.raises(deck.SimulationError, match="Error: unknown subckt: xdut.xrange"):
        deck.run("* bench\n.end\n", "bench", folder=tmp_path)


def test_a_clean_log_is_returned(tmp_path, monkeypatch):
    log = "Circuit: * bench\n\nNo. of Data Rows : 14\n"
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **options: subprocess.CompletedProcess([], 0, log, ""))
    assert deck.run("* bench\n.end\n", "bench", folder=tmp_path) == log


def test_an_assembled_deck_runs_at_the_corner_supply(tmp_path, monkeypatch):
    header, netlist, bench = tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "bench.sp"
    header.write_text("* slow_cold\n.temp 0\n.param vdd=3.0\n.param vddd=1.08\n")
    netlist.write_text(".subckt cell a b\n.ends\n")
    bench.write_text("Bench\n.param vdd=3.3 vddd=1.2\n.param code=0\nVdda vdda 0 {vdd}\n.control\nrun\n.endc\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = deck.assemble(bench, {"code": 143}, root=tmp_path).split("\n")
    params = [line for line in lines if line.startswith(".param")]
    assert params == [".param vdd=3.3 vddd=1.2", ".param code=0", ".param vdd=3.0", ".param vddd=1.08", ".param code=143"]
    assert lines.index(".param code=143") < lines.index(".control")
