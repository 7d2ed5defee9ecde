import math

import numpy as np
import pytest

from coepac import gmid


def write_columns(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.8e}" for x in row) for row in rows) + "\n")


def sweep_columns(scale=1.0):
    """Every probe of the sweep deck, with the same device values at each point."""
    vgs = np.linspace(0.3, 0.9, 12)
    values = {"ids": 1e-6, "gm": 20e-6, "gds": 1e-8, "cgg": 1e-13}
    columns = {"v-sweep": vgs}
    for kind, (_, lengths) in gmid.DEVICES.items():
        for length in lengths:
            for quantity, value in values.items():
                columns[gmid.probe(kind, length, quantity).lower()] = np.full(len(vgs), value * scale)
    return columns


# derive

def test_derive_known_answer():
    derived = gmid.derive([0.5], [1e-6], [20e-6], [1e-8], [1e-13], 10, 2)
    assert derived["gm_id_per_v"][0] == pytest.approx(20)
    assert derived["id_per_square_a"][0] == pytest.approx(2e-7)
    assert derived["gm_gds"][0] == pytest.approx(2000)
    assert derived["ft_hz"][0] == pytest.approx(20e-6 / (2 * math.pi * 1e-13))


def test_derive_pmos_signs_give_the_same_figures():
    nmos = gmid.derive([0.5], [1e-6], [20e-6], [1e-8], [1e-13], 10, 2)
    pmos = gmid.derive([-0.5], [-1e-6], [20e-6], [1e-8], [1e-13], 10, 2)
    for name in nmos:
        assert pmos[name][0] == pytest.approx(nmos[name][0])
    assert pmos["gm_id_per_v"][0] > 0


def test_derive_rejects_zero_or_missing_values():
    with pytest.raises(gmid.GmidError):
        gmid.derive([0.5], [0.0], [20e-6], [1e-8], [1e-13], 10, 2)
    with pytest.raises(gmid.GmidError):
        gmid.derive([0.5], [1e-6], [float("nan")], [1e-8], [1e-13], 10, 2)


# read_wrdata and tables

def test_tables_from_a_written_sweep(tmp_path):
    columns = sweep_columns()
    names = list(columns)
    write_columns(tmp_path / "sweep.txt", names, np.column_stack([columns[name] for name in names]))
    result = gmid.tables(gmid.read_wrdata(tmp_path / "sweep.txt"))
    assert set(result) == set(gmid.DEVICES)
    pmos = result["pmos"]
    assert pmos.shape == (12 * len(gmid.DEVICES["pmos"][1]), len(gmid.COLUMNS))
    assert np.allclose(pmos[:, gmid.COLUMNS.index("gm_id_per_v")], 20)
    longest = pmos[:, 0] == 8
    assert np.allclose(pmos[longest, gmid.COLUMNS.index("id_per_square_a")], 1e-6 / (gmid.WIDTH_UM / 8))


def test_tables_reject_a_missing_column():
    columns = sweep_columns()
    del columns[gmid.probe("nmos", 2, "gds").lower()]
    with pytest.raises(gmid.GmidError, match="no column"):
        gmid.tables(columns)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep @n.x[ids]\n0.1 1e-6\n0.2 nan?\n")
    with pytest.raises(gmid.GmidError):
        gmid.read_wrdata(path)
    path.write_text("v-sweep @n.x[ids]\n0.1 1e-6 3e-6\n")
    with pytest.raises(gmid.GmidError):
        gmid.read_wrdata(path)
    with pytest.raises(gmid.GmidError):
        gmid.read_wrdata(tmp_path / "missing.txt")


# decks and printed figures

def test_sweep_deck_probes_every_device():
    text = gmid.sweep_deck("slow_hot", "models")
    assert "mos_ss" in text and ".temp 70" in text
    for kind, (_, lengths) in gmid.DEVICES.items():
        for length in lengths:
            assert gmid.probe(kind, length, "cgg") in text


def test_pair_deck_uses_the_schematic():
    text = gmid.pair_deck("header.spice", "cells.spice", ".subckt opamp_ln inp inn out ib en_n vdda vss\n.ends", "typical")
    assert ".subckt opamp_ln" in text
    assert "@n.xa1.xm1.nsg13_hv_pmos[gm]" in text and "@n.xa1.xm2.nsg13_hv_pmos[ids]" in text


def test_read_printed():
    text = "a1_pair_gm_id = 1.363200e+01\nother = 2\na1_pair_id_ua = 8.3297\n"
    assert gmid.read_printed(text, ["a1_pair_gm_id", "a1_pair_id_ua"]) == {"a1_pair_gm_id": 13.632, "a1_pair_id_ua": 8.3297}
    with pytest.raises(gmid.GmidError, match="not printed"):
        gmid.read_printed("a1_pair_gm_id = 13.6\n", ["a1_pair_gm_id", "a1_pair_id_ua"])
    with pytest.raises(gmid.GmidError):
        gmid.read_printed("a1_pair_gm_id = garbled\n", ["a1_pair_gm_id"])
