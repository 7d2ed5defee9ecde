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
