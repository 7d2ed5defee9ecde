from pathlib import Path

import numpy as np
import pytest

from coepac import datasheet

CASES = Path(__file__).parent / "cases"


def test_alpha_table_reads_limit_and_columns():
    limit, alpha, overshoot = datasheet.read_alpha_table(CASES / "model_alpha_typical.txt")
    assert limit == pytest.approx(0.8806)
    assert alpha == pytest.approx([0.5029, 0.7, 0.8806, 0.9028])
    assert overshoot[-1] == pytest.approx(0.8)
    assert np.all(overshoot[:-1] == 0)


def test_alpha_table_without_limit_fails(tmp_path):
    text = (CASES / "model_alpha_typical.txt").read_text().split("\n", 1)[1]
    path = tmp_path / "no_limit.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="alpha_max"):
        datasheet.read_alpha_table(path)


def test_alpha_table_with_swapped_columns_fails(tmp_path):
    text = (CASES / "model_alpha_typical.txt").read_text().replace(
        "alpha code tau_membrane_us overshoot_pct", "alpha code overshoot_pct tau_membrane_us")
    path = tmp_path / "swapped.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="not a table"):
        datasheet.read_alpha_table(path)


def test_figure_of_takes_the_last_printed_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("alpha = 0.85\novershoot_pct = 0\nalpha = 0.9\n")
    assert datasheet.figure_of(log, "alpha") == 0.9
    with pytest.raises(ValueError, match="prints no tau"):
        datasheet.figure_of(log, "tau")


def test_missing_bench_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        datasheet.corner_file(tmp_path, "bandwidth", "typical", "bandwidth.txt")
