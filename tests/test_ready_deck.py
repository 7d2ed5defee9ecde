import pytest

from coepac import ready, ready_deck

LIBRARY = """.subckt divider top bottom body
Xupper top mid body rhigh w=0.5u l=50u
Xlower mid bottom body rhigh w=0.5u l=50u
.ends
.subckt stage in out vdd vss
Xload vdd ref vss divider
Xmos out in vss vss sg13_hv_nmos w=1u l=1u
Xr1 out tap vss rppd w=1u l=10u
Xr2 tap vss vss rppd w=1u l=10u
C1 tap vss 1f
Xr3 ref gate vss rppd w=1u l=10u
Xgate vdd gate vss vss sg13_hv_nmos w=1u l=1u
.ends
Xdut a b vdd 0 stage
"""


def test_resistor_nets_walks_the_hierarchy():
    assert ready_deck.resistor_nets(LIBRARY, "Xdut", "stage") == {"xdut.xload.mid"}


def test_resistor_nets_counts_bodies_and_capacitors_as_other_devices():
    # tap has a capacitor and ref a subcircuit's terminal, so neither is resistor-only
    found = ready_deck.resistor_nets(LIBRARY, "xdut", "stage")
    assert "xdut.tap" not in found and "xdut.ref" not in found and "xdut.gate" not in found


def test_resistor_nets_of_an_unknown_cell_is_empty():
    assert ready_deck.resistor_nets(LIBRARY, "xdut", "nothing") == set()


def test_subckt_block_reads_to_its_ends():
    block = ready_deck._subckt_block(LIBRARY, "DIVIDER")
    assert block.startswith(".subckt divider") and block.endswith(".ends") and "Xmos" not in block
    assert ready_deck._subckt_block(LIBRARY, "missing") is None


def test_subckt_block_without_its_ends_is_an_error():
    with pytest.raises(ready_deck.BenchError, match="no .ends"):
        ready_deck._subckt_block(".subckt open a b\nR1 a b 1k\n", "open")


# deck text

TIA = ".subckt tia in out\nXa1 in out amp\n.ends"
TOP = """.subckt coepac in imon
Xtia in clamp tia
Xdiffamp clamp imon diffamp
Xsummer imon sum summer
Xcmdamp sum cmd cmdamp
Xsplit clamp quiet 0 rhigh w=0.5u l=50u
Xtail quiet cmd 0 rhigh w=0.5u l=50u
.ends"""
READY_INC = "Vdda vdda 0 {vdd}\nXdut in imon coepac\n"


def tree(tmp_path, supplied=""):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    for name in ("tia", "diffamp", "summer", "cmdamp"):
        (tmp_path / "cells" / f"{name}.spice").write_text(f".subckt {name} a b\n.ends\n")
    (tmp_path / "cells" / "coepac.spice").write_text(TOP + "\n")
    (tmp_path / "benches" / "ready.inc").write_text(READY_INC)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text(supplied + "\n")
    return ready_deck.Bench("model", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run", "typical")


def test_instance_paths_follow_the_top_cell(tmp_path):
    bench = tree(tmp_path)
    assert bench.paths == {"coepac": "xdut", "tia": "xdut.xtia", "diffamp": "xdut.xdiffamp", "summer": "xdut.xsummer",
                           "cmdamp": "xdut.xcmdamp"}


def test_missing_cell_or_ready_include_is_an_error(tmp_path):
    with pytest.raises(ready_deck.BenchError, match="missing"):
        ready_deck.Bench("model", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run", "typical")
    bench = tree(tmp_path)
    (tmp_path / "benches" / "ready.inc").unlink()
    with pytest.raises(ready_deck.BenchError, match="ready.inc is missing"):
        ready_deck.Bench("model", tmp_path, bench.header, bench.netlist, bench.folder, "typical")


def test_first_deck_runs_the_start_and_takes_its_end_state(tmp_path, monkeypatch):
    bench = tree(tmp_path)
    starts = []

    def start_state(text, name, folder, minutes):
        starts.append(text)
        return {"in": 1.4, "imon": 1.4001, "xdut.quiet": 1.2}

    monkeypatch.setattr(ready, "start_state", start_state)
    text = bench.deck("ready state", control=["ac lin 1 1 1"])
    assert len(starts) == 1 and starts[0].startswith("Coepac model: ready start at typical\n")
    assert f".nodeset v(in)={ready_deck.VREF}" in starts[0]
    # a net that only resistors touch takes no nodeset
    assert bench.start == {"in": 1.4, "imon": 1.4001}
    assert text.startswith("Coepac model: ready state at typical\n")
    assert ".nodeset\n+ v(in)=1.4\n+ v(imon)=1.4001\n" in text
    bench.deck("again")
    assert len(starts) == 1


def test_deck_options(tmp_path):
    bench = tree(tmp_path)
    bench.start = {"in": 1.4}
    text = bench.deck("mDAC gain", code=143, reset_open=0, load=["Itest 0 in dc 0 ac 1"], start={"in": 1.3, "cell": 1.3},
                      operating_point=ready_deck.TRANSIENT_OP_RESET, control=["print gain"])
    lines = text.splitlines()
    assert lines[0] == "Coepac model: mDAC gain at typical"
    assert ".param code=143 cp_code=0 filter_fast=0 vref_level=1.4 reset_open=0" in lines
    assert lines.index("Celectrode in 0 10p") + 1 == lines.index("Itest 0 in dc 0 ac 1")
    assert "+ v(cell)=1.3" in lines and "+ v(in)=1.4" not in lines
    assert lines[-5:] == [".control", ready_deck.TRANSIENT_OP_RESET, "print gain", ".endc", ".end"]
    assert sum(line.startswith(".include") for line in lines) == 2 + len(ready_deck.PARENTS)


def test_deck_defaults_are_the_ready_state(tmp_path):
    bench = tree(tmp_path)
    bench.start = {"in": 1.4}
    lines = bench.deck("plain").splitlines()
    assert ".param code=0 cp_code=0 filter_fast=0 vref_level=1.4 reset_open=1" in lines
    assert lines[-4:] == [".control", ready_deck.TRANSIENT_OP_READY, ".endc", ".end"]


def test_probe_of_a_cell_replaces_its_include(tmp_path):
    bench = tree(tmp_path)
    bench.start = {"in": 1.4}
    text = bench.deck("probed", probe=("diffamp", ".subckt diffamp a b\n* probed\n.ends"), electrode=["Rseries in cell 10meg"])
    assert "* probed" in text and "diffamp.spice" not in text and "tia.spice" in text
    assert "Rseries in cell 10meg" in text and "Celectrode" not in text


def test_probe_of_a_supplied_cell_writes_its_own_netlist(tmp_path):
    bench = tree(tmp_path, supplied=TIA)
    assert set(bench.supplied) == {"tia"} and bench.cells["tia"] == TIA
    bench.start = {"in": 1.4}
    text = bench.deck("probed", probe=("tia", TIA.replace("Xa1", "Xprobed")))
    copy = bench.folder / f"netlist_tia_{ready_deck.TAG}.spice"
    assert f'.include "{copy}"' in text and "tia.spice" not in text
    assert "Xprobed" in copy.read_text() and "Xa1" in bench.netlist.read_text()


# results

RAW = """Title: ready
Plotname: AC Operating Point
No. Variables: 5
Variables:
\t0\tv(in)\tvoltage
\t1\tv(xdut.xtia.probe_return)\tvoltage
\t2\tv(n.xdut.xm1.nsg13_hv_pmos#bi)\tvoltage
\t3\ti(vdda)\tcurrent
\t4\tv(xdut.clamp)\tvoltage
Values:
 0\t1.40012
\t1.2
\t0.5
\t-1.9e-4
\t1.4001
"""


def test_node_voltages_leave_out_probes_internals_and_currents(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert ready_deck.read_node_voltages(path) == {"in": 1.40012, "xdut.clamp": 1.4001}


@pytest.mark.parametrize("text, message", [
    (RAW.replace("\t1.4001\n", ""), "5 variables and 4 values"),
    (RAW.replace("\t1.2\n", "\tone\n").replace("probe_return", "tail"), "cannot read the value one"),
    (RAW.replace("v(in)", "v(out)"), "no voltage of in"),
    ("Title: ready\n", "not an ASCII raw file"),
])
def test_garbled_raw_file_is_an_error(tmp_path, text, message):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(ready_deck.BenchError, match=message):
        ready_deck.read_node_voltages(path)


def test_missing_raw_file_is_an_error(tmp_path):
    with pytest.raises(ready_deck.BenchError, match="missing"):
        ready_deck.read_node_voltages(tmp_path / "none.raw")


LOG = """op_in = 1.400100e+00
op_clamp = 1.400000e+00
op_tia_out = 1.399000e+00
op_imon = 1.400200e+00
op_vref = 1.400000e+00
op_vcmd = 1.400000e+00
op_idd = 1.986900e-04
z_dc = 2.500000e+07
"""


def test_operating_point_and_printed_values_are_read():
    values = ready_deck.Bench.read_op(LOG, "x.log")
    assert values["idd"] == pytest.approx(198.69e-6) and values["tia_out"] == 1.399
    ready_deck.Bench.check_op(values, "run")
    assert ready_deck.printed(LOG, "z_dc", "x.log") == 25e6


def test_missing_or_garbled_operating_point_is_an_error():
    with pytest.raises(ready_deck.BenchError, match="no operating point value for idd"):
        ready_deck.Bench.read_op(LOG.replace("op_idd", "op_other"), "x.log")
    with pytest.raises(ready_deck.BenchError, match="cannot read op_imon"):
        ready_deck.Bench.read_op(LOG.replace("1.400200e+00", "nan?"), "x.log")
    with pytest.raises(ready_deck.BenchError, match="no gain printed"):
        ready_deck.printed(LOG, "gain", "x.log")


def test_operating_point_away_from_the_ready_state_is_an_error():
    values = ready_deck.Bench.read_op(LOG, "x.log") | {"clamp": 1.5, "imon": 1.3}
    with pytest.raises(ready_deck.BenchError, match="clamp 1.5000 V against vcmd 1.4000 V; imon 1.3000 V"):
        ready_deck.Bench.check_op(values, "run")
