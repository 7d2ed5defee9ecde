import pytest

from coepac import logic_current, logic_netlist
from coepac.logic_current import LogicError

LIBRARY = """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN1 X net1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 net5 net4 net2 VSS sg13_lv_nmos w=0.4u l=0.13u
XN1 net6 net4 net2 VSS sg13_lv_nmos w=0.4u l=0.13u
XN2 Q net5 D RESET_B sg13_lv_nmos w=0.4u l=0.13u
.ends
"""


def ports_text(extra=""):
    """A netlist in which one inverter reaches every port of the sequencer, plus the lines given."""
    lines = ["module sequencer (clk);"]
    for index, port in enumerate(logic_netlist.PORTS):
        lines.append(f" sg13g2_inv_1 port{index} (.A({port}), .Y({port}));")
    return "\n".join(lines + [extra, "endmodule"])


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF

*NAME_MAP
*1 clk
*2 \\count[0]

*D_NET *1 0.0125
*D_NET *2 0.002
"""


def test_netlist_orders_pins_as_the_kit_and_scales_the_wire_capacitance():
    text = logic_netlist.write_subcircuit(ports_text(), SPEF, LIBRARY)
    assert "Xport0 clk clk vddd vss sg13g2_inv_1" in text
    # 0.0125 pF, not 0.0125 F nor 12.5 pF
    line = next(line for line in text.splitlines() if line.startswith("Cwire") and " clk " in line)
    assert float(line.split()[3]) == pytest.approx(12.5e-15)
    assert ".subckt sequencer_routed clk rst_n pd" in text
    assert text.split(".subckt sequencer_routed")[1].split("\n")[0].endswith("vddd vss")


def test_netlist_reads_a_femtofarad_spef():
    text = logic_netlist.write_subcircuit(ports_text(), SPEF.replace("1 PF", "1 FF"), LIBRARY)
    line = next(line for line in text.splitlines() if line.startswith("Cwire") and " clk " in line)
    assert float(line.split()[3]) == pytest.approx(12.5e-18)


def test_netlist_marks_each_flop_stored_or_inverted():
    flops = (" sg13g2_dfrbpq_1 \\count[0]$_DFFE_PN0P_  (.Q(\\count[0] ), .CLK(clk), .D(pd), .RESET_B(rst_n));\n"
             " sg13g2_dfrbpq_1 \\pd_sync[1]$_DFF_PN1_  (.Q(_014_), .CLK(clk), .D(pd), .RESET_B(rst_n));")
    text = logic_netlist.write_subcircuit(ports_text(flops), SPEF, LIBRARY)
    assert "*flop Xcount_0__DFFE_PN0P_ count_0 count 0 stored" in text
    assert "*flop Xpd_sync_1__DFF_PN1_ _014_ pd_sync 1 inverted" in text


def test_netlist_joins_an_assigned_output_by_a_wire():
    text = logic_netlist.write_subcircuit(ports_text("assign reset_n = park_n;"), SPEF, LIBRARY)
    assert "Vassign0 park_n reset_n 0" in text


@pytest.mark.parametrize("case, words", [
    (lambda: (ports_text(" sg13g2_nand9_1 odd (.A(clk), .Y(pd));"), SPEF), "no cell sg13g2_nand9_1"),
    (lambda: (ports_text(" sg13g2_inv_1 open (.Y(pd));"), SPEF), "leaves pin A open"),
    (lambda: (ports_text(), SPEF.replace("*C_UNIT 1 PF", "")), "no C_UNIT"),
    (lambda: (ports_text(" sg13g2_dfrbpq_1 latch_7 (.Q(pd), .CLK(clk), .D(pd), .RESET_B(rst_n));"), SPEF),
     "not named after a register"),
    (lambda: (ports_text("assign reset_n = park_n & ready;"), SPEF), "joins more than two nets"),
    (lambda: ("module sequencer (clk);\n sg13g2_inv_1 one (.A(clk), .Y(pd));\nendmodule", SPEF), "no cell reaches the ports"),
])
def test_netlist_refuses_what_it_cannot_map(case, words):
    verilog, spef = case()
    with pytest.raises(logic_netlist.NetlistError, match=words):
        logic_netlist.write_subcircuit(verilog, spef, LIBRARY)


RUN_DECK = """* run at ff
.lib /models/cornerMOSlv.lib mos_ff
.option seed=1 klu
.temp 70
.param vddd=1.32
.include cells.spice
.param code=143 vref_level=1.4
.param cp_code=0 filter_fast=0
.param code=77
"""


def test_deck_settings_take_the_header_and_the_last_value_of_each_param():
    header, params = logic_current.deck_settings(RUN_DECK)
    assert header == [".lib /models/cornerMOSlv.lib mos_ff", ".option seed=1 klu", ".temp 70"]
    assert logic_current.number(params, "code") == 77
    assert logic_current.number(params, "vddd") == pytest.approx(1.32)


@pytest.mark.parametrize("deck, words", [
    (RUN_DECK.replace(".temp 70\n", ""), "no .temp"),
    (RUN_DECK.replace(".lib /models/cornerMOSlv.lib mos_ff\n", ""), "no .lib"),
])
def test_deck_settings_refuse_a_deck_without_its_corner(deck, words):
    with pytest.raises(LogicError, match=words):
        logic_current.deck_settings(deck)


def test_a_garbled_param_fails():
    _, params = logic_current.deck_settings(RUN_DECK.replace("code=77", "code={2*a}"))
    with pytest.raises(LogicError, match="not a number"):
        logic_current.number(params, "code")


LOG = """channel_idd_ua = 0.1007
logic_pd_v = 1.3199
logic_bias_ok_v = 1.2e-05
logic_vdda_ok_v = 1.31
logic_overload_v = 0.0
"""


def test_levels_read_each_input_on_its_own_side():
    logic = logic_current.levels(logic_current.figures(LOG), 1.32)
    assert logic == {"pd": 1, "bias_ok": 0, "vdda_ok": 1, "overload": 0}


@pytest.mark.parametrize("log, words", [
    (LOG.replace("logic_vdda_ok_v = 1.31", "logic_vdda_ok_v = 0.66"), "neither low nor high"),
    (LOG.replace("logic_overload_v = 0.0\n", ""), "no logic_overload_v"),
])
def test_levels_refuse_an_undecided_or_missing_input(log, words):
    with pytest.raises(LogicError, match=words):
        logic_current.levels(logic_current.figures(log), 1.32)


def test_meas_lines_are_read_with_their_window():
    found = logic_current.figures("logic_iddd          =  -1.697021e-06 from=  7.500000e-07 to=  4.7e-06\n")
    assert logic_current.supply_ua(found) == pytest.approx(1.697021)


def test_a_current_fed_back_into_the_supply_fails():
    with pytest.raises(LogicError, match="not a current drawn"):
        logic_current.supply_ua({"logic_iddd": 2e-6})


def test_the_state_check_names_the_flop_that_moved():
    probes = ["xlogic.a", "b", "xlogic.c"]
    expected = {"xlogic.a": 1, "b": 0, "xlogic.c": 0}
    held = {"probe0": 1.31, "probe1": 0.01, "probe2": 0.2}
    assert logic_current.left_state(held, probes, expected, 1.32) == []
    moved = dict(held, probe1=1.2)
    assert logic_current.left_state(moved, probes, expected, 1.32) == ["b at 1.2 V against 0"]
    with pytest.raises(LogicError, match="no level for xlogic.c"):
        logic_current.left_state({"probe0": 1.31, "probe1": 0.0}, probes, expected, 1.32)


def test_register_bits_are_counted_from_the_least_significant():
    values = {"count": "00000110", "sleep": "1"}
    assert [logic_current.bit_of(values, "count", bit) for bit in ("0", "1", "2", "3")] == [0, 1, 1, 0]
    assert logic_current.bit_of(values, "sleep", "-") == 1
    with pytest.raises(LogicError, match="no bit 8"):
        logic_current.bit_of(values, "count", "8")


def test_the_rtl_reaches_ready_and_off_as_the_channel_holds_them(tmp_path):
    settings = {"code": 143, "cp_code": 0, "filter_fast": 0}
    ready = logic_current.rtl_state(tmp_path, ["state"], {"pd": 0, "bias_ok": 1, "vdda_ok": 1, "overload": 0},
                                    settings, wake_first=False)
    assert ready["ready"] == "1" and int(ready["code_out"], 2) == 143 and int(ready["state"], 2) != 0
    off = logic_current.rtl_state(tmp_path, ["state"], {"pd": 1, "bias_ok": 0, "vdda_ok": 0, "overload": 0},
                                  settings, wake_first=True)
    assert int(off["state"], 2) == 0 and off["bias_en"] == "0" and int(off["code_out"], 2) == 0


def test_a_register_the_rtl_lacks_fails(tmp_path):
    with pytest.raises(LogicError, match="failed"):
        logic_current.rtl_state(tmp_path, ["no_such_register"], {"pd": 1, "bias_ok": 0, "vdda_ok": 0, "overload": 0},
                                {"code": 0, "cp_code": 0, "filter_fast": 0}, wake_first=False)
