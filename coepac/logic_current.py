"""The routed sequencer's own vddd current on the kit's transistors, in the state that the channel's bench ends in,
added to the channel's supply current. Run as the post of a deck bench that prints channel_idd_ua and the levels
of the sequencer's inputs from the channel, logic_NAME_v."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from coepac import deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "sequencer" / "sequencer_routed.spice"
RTL = ROOT / "rtl" / "sequencer.sv"

PERIOD_US = 1.0
# the record starts from the state's operating point with the clock low; four whole cycles are averaged
WINDOW_US = (0.75, 4.75)
CHECK_US = 4.9
# a level within this share of a rail reads as that logic level
LEVEL_SHARE = 0.2

FROM_CHANNEL = ("pd", "bias_ok", "vdda_ok", "overload")
SETTINGS = ("code", "cp_code", "filter_fast")
OUTPUTS = ("monitor_en", "bias_en", "reset_n", "park_n", "code_out", "cp_code_out", "filter_fast_out", "ready",
           "overload_flag")


class LogicError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def deck_settings(text):
    """The header lines (models, options, temperature) and the last value of each .param of the deck that ran."""
    header, params = [], {}
    for line in text.split("\n"):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".include") and "cells.spice" in lower:
            break
        if lower.startswith((".lib", ".include", ".option", ".temp")):
            header.append(stripped)
    for line in text.split("\n"):
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.strip()[6:]):
                params[name.lower()] = value
    if not any(line.lower().startswith(".lib") for line in header):
        raise LogicError("the deck that ran has no .lib line ahead of its cells")
    if not any(line.lower().startswith(".temp") for line in header):
        raise LogicError("the deck that ran has no .temp line")
    return header, params


def number(params, name):
    if name not in params:
        raise LogicError(f"the deck that ran sets no .param {name}")
    try:
        return float(params[name])
    except ValueError:
        raise LogicError(f"the deck's .param {name} is '{params[name]}', not a number") from None


def levels(values, vddd):
    """The channel's levels at the sequencer's inputs as logic values; a level between the rails is an error."""
    logic = {}
    for name in FROM_CHANNEL:
        key = f"logic_{name}_v"
        if key not in values:
            raise LogicError(f"the bench printed no {key}")
        share = values[key] / vddd
        if LEVEL_SHARE < share < 1 - LEVEL_SHARE:
            raise LogicError(f"{key} is {values[key]:.3g} V, neither low nor high at vddd {vddd:g} V")
        logic[name] = int(share >= 0.5)
    return logic


def read_flops(netlist_text):
    flops = [line.split()[1:] for line in netlist_text.split("\n") if line.startswith("*flop ")]
    if not flops:
        raise LogicError("the netlist lists no flop")
    for flop in flops:
        if len(flop) != 5 or flop[4] not in ("stored", "inverted"):
            raise LogicError(f"cannot read the flop line '{' '.join(flop)}'")
    return flops


def testbench(registers, inputs, settings, wake_first):
    """A testbench that takes the RTL to the channel's state and prints every register and output."""
    lines = ["`timescale 1ns / 1ps", "module state_dump;", "    logic clk = 1'b0;", "    logic rst_n = 1'b0;",
             "    logic pd = 1'b1, bias_ok = 1'b0, overload = 1'b0, vdda_ok = 1'b0;",
             f"    logic [8:0] code = 9'd{settings['code']};", f"    logic [7:0] cp_code = 8'd{settings['cp_code']};",
             f"    logic filter_fast = 1'b{settings['filter_fast']};",
             "    logic monitor_en, bias_en, reset_n, park_n, filter_fast_out, ready, overload_flag;",
             "    logic [8:0] code_out;", "    logic [7:0] cp_code_out;",
             "    sequencer dut (.*);", "    always #500 clk = ~clk;", "    initial begin",
             "        repeat (2) @(negedge clk);", "        rst_n = 1'b1;"]
    # an off state is reached the way the channel reaches it: wake to ready, then pd
    if wake_first:
        lines += ["        pd = 1'b0; bias_ok = 1'b1; vdda_ok = 1'b1;",
                  "        repeat (200) @(negedge clk);",
                  "        if (!ready) begin $display(\"error: the sequencer did not reach ready\"); $finish; end"]
    lines += [f"        pd = 1'b{inputs['pd']}; bias_ok = 1'b{inputs['bias_ok']}; vdda_ok = 1'b{inputs['vdda_ok']};"
              f" overload = 1'b{inputs['overload']};",
              "        repeat (200) @(negedge clk);"]
    for register in registers:
        lines.append(f"        $display(\"register {register} %b\", dut.{register});")
    for name in OUTPUTS:
        lines.append(f"        $display(\"output {name} %b\", {name});")
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def rtl_state(folder, registers, inputs, settings, wake_first):
    bench = folder / "state_dump.sv"
    bench.write_text(testbench(registers, inputs, settings, wake_first))
    program = folder / "state_dump.vvp"
    for command in (["iverilog", "-g2012", "-o", str(program), str(RTL), str(bench)], ["vvp", "-n", str(program)]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise LogicError(f"{command[0]}: {error}") from None
        if done.returncode or "error" in (done.stdout + done.stderr).lower():
            raise LogicError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    values = {}
    for kind, name, bits in re.findall(r"(?m)^(register|output) (\w+) ([01xz]+)$", done.stdout):
        if set(bits) - {"0", "1"}:
            raise LogicError(f"the RTL's {name} is {bits}, not known")
        values[name] = bits
    missing = [name for name in [*registers, *OUTPUTS] if name not in values]
    if missing:
        raise LogicError(f"the RTL printed no value for {', '.join(missing)}")
    return values


def bit_of(values, register, bit):
    bits = values[register]
    index = 0 if bit == "-" else int(bit)
    if index >= len(bits):
        raise LogicError(f"register {register} has no bit {index}")
    return int(bits[len(bits) - 1 - index])


def port_nodes():
    """The subcircuit's ports, as coepac.logic_netlist writes them, each with its bus bit."""
    from coepac.logic_netlist import PORTS, net_name
    return [(net_name(port), *(re.match(r"(\w+?)(?:\[(\d+)\])?$", port).groups())) for port in PORTS]


def transistor_deck(header, netlist, vddd, inputs, settings, flops, expected_q, state):
    lines = [f"* routed sequencer on the kit's cells, {state}", *header, f'.include "{netlist}"',
             f".param vddd={vddd:g}", "Vddd vddd 0 {vddd}",
             # the chip's clock net: 2 ns edges into a kit buffer on the measured supply
             f"Vclock clock_source 0 pulse(0 {{vddd}} {PERIOD_US / 2:g}u 2n 2n {PERIOD_US / 2 - 0.002:g}u {PERIOD_US:g}u)",
             "Xclock clk clock_source vddd 0 sg13g2_buf_1"]
    nodes = []
    for node, name, bit in port_nodes():
        nodes.append(node)
        if name == "clk":
            continue
        if name in OUTPUTS:
            lines.append(f"Cload_{node} {node} 0 5f")
            continue
        if name == "rst_n":
            level = 1
        elif name in inputs:
            level = inputs[name]
        elif name in settings:
            level = (settings[name] >> int(bit or 0)) & 1
        else:
            raise LogicError(f"no level for the input {name}")
        lines += [f"Vin_{node} source_{node} 0 {'{vddd}' if level else 0}", f"Rin_{node} source_{node} {node} 1k"]
    lines.append(f"Xlogic {' '.join(nodes)} vddd 0 sequencer_routed")

    # the state's storage nodes hold their levels through the operating point, then are released
    for (instance, _, _, _, _), q in zip(flops, expected_q):
        conditions = " ".join(f"v(xlogic.{instance.lower()}.{node})={vddd * (q if same else 1 - q):g}"
                              for node, same in (("net5", 1), ("net2", 0), ("net4", 1), ("net6", 0)))
        lines.append(f".ic {conditions}")

    ports = [node for node, _, _ in port_nodes()]
    probes = [flop[1] if flop[1] in ports else f"xlogic.{flop[1].lower()}" for flop in flops]
    probes += [node for node, name, _ in port_nodes() if name in OUTPUTS and node not in probes]
    lines += [f".save i(Vddd) {' '.join(f'v({probe})' for probe in probes)}",
              f".tran 0.1u {CHECK_US + 0.05:g}u", ".control", "run",
              f"meas tran logic_iddd avg i(Vddd) from={WINDOW_US[0]:g}u to={WINDOW_US[1]:g}u"]
    lines += [f"meas tran probe{index} find v({probe}) at={CHECK_US:g}u" for index, probe in enumerate(probes)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def measure(state, folder, run_deck, run_log, netlist=NETLIST):
    header, params = deck_settings(run_deck)
    vddd = number(params, "vddd")
    settings = {name: int(number(params, name)) for name in SETTINGS}
    values = figures(run_log)
    if "channel_idd_ua" not in values:
        raise LogicError("the bench printed no channel_idd_ua")
    inputs = levels(values, vddd)

    if not netlist.is_file():
        raise LogicError(f"{netlist} is missing; run make logic-netlist")
    netlist_text = netlist.read_text()
    flops = read_flops(netlist_text)
    registers = sorted({flop[2] for flop in flops})
    rtl = rtl_state(folder, registers, inputs, settings, wake_first=state == "off")
    expected_q = []
    for _, _, register, bit, stored in flops:
        value = bit_of(rtl, register, bit)
        expected_q.append(value if stored == "stored" else 1 - value)

    text, probes = transistor_deck(header, netlist.resolve(), vddd, inputs, settings, flops, expected_q, state)
    log = deck.run(text, f"logic_{state}", minutes=30, folder=folder)
    found = figures(log)

    expected = dict(zip(probes, expected_q))
    for node, name, bit in port_nodes():
        if name in OUTPUTS:
            expected[node] = int(rtl[name][len(rtl[name]) - 1 - int(bit or 0)])
    wrong = left_state(found, probes, expected, vddd)
    if wrong:
        raise LogicError(f"the transistors left the {state} state: {'; '.join(wrong[:6])}")
    return values["channel_idd_ua"], supply_ua(found)


def left_state(found, probes, expected, vddd):
    """The probes whose level at the end of the run is not the RTL's: the state must hold through the record."""
    wrong = []
    for index, probe in enumerate(probes):
        key = f"probe{index}"
        if key not in found:
            raise LogicError(f"the transistor run printed no level for {probe}")
        if abs(found[key] / vddd - expected[probe]) > LEVEL_SHARE:
            wrong.append(f"{probe} at {found[key]:.3g} V against {expected[probe]}")
    return wrong


def supply_ua(found):
    """The sequencer's average supply current in uA; ngspice gives a source's current into its + node."""
    if "logic_iddd" not in found:
        raise LogicError("the transistor run printed no supply current")
    current = -found["logic_iddd"] * 1e6
    if current <= 0:
        raise LogicError(f"the sequencer's supply current reads {current:.4g} uA, not a current drawn")
    return current


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.logic_current")
    parser.add_argument("state", choices=("ready", "off"), help="the sequencer's state in the bench's window")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", help="run only at these corners, with commas between them (default: every corner)")
    options = parser.parse_args(arguments)
    if options.corners and os.environ.get("SIGNOFF_CORNER") not in options.corners.split(","):
        return 0
    try:
        if "SIGNOFF_DIR" not in os.environ:
            raise LogicError("SIGNOFF_DIR is not set; run this as a bench's post through signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        paths = [folder / "run.sp", folder / "run.log"]
        for path in paths:
            if not path.is_file():
                raise LogicError(f"{path} is missing")
        channel, logic = measure(options.state, folder, paths[0].read_text(), paths[1].read_text(errors="replace"),
                                 options.netlist)
    except (LogicError, deck.SimulationError) as error:
        print(f"error: logic current: {error}", file=sys.stderr)
        return 1
    print(f"sequencer_idd_ua = {logic:.6g}")
    print(f"idd_ua = {channel + logic:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
