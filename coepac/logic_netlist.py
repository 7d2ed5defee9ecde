"""The routed sequencer as a transistor-level subcircuit: the flow's final Verilog netlist on the kit's cell
netlists, with each net's routed wire capacitance from the flow's SPEF as one capacitor to vss."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sequencer" / "base"
OUT = ROOT / "build" / "sequencer" / "sequencer_routed.spice"
SUBCKT = "sequencer_routed"
SUPPLY, GROUND = "vddd", "vss"
# the kit cells' output pins; an output may be left open (the clock tree's dummy loads), an input never
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}

# the subcircuit's port order: rtl/sequencer.sv's, buses most significant bit first, then the supplies
PORTS = ["clk", "rst_n", "pd", "bias_ok", "overload", "vdda_ok", *(f"code[{bit}]" for bit in range(8, -1, -1)),
         *(f"cp_code[{bit}]" for bit in range(7, -1, -1)), "filter_fast", "monitor_en", "bias_en", "reset_n", "park_n",
         *(f"code_out[{bit}]" for bit in range(8, -1, -1)), *(f"cp_code_out[{bit}]" for bit in range(7, -1, -1)),
         "filter_fast_out", "ready", "overload_flag"]

# the kit's reset flop and its storage nodes: the slave latch (net5 holds Q, net2 its complement) and the
# master latch (net4 holds D, net6 its complement)
FLOP = "sg13g2_dfrbpq_1"
FLOP_NODES = {"net5": True, "net2": False, "net4": True, "net6": False}
# yosys names each flop after its register; a register that resets to 1 is stored inverted in the kit's flop,
# which resets to 0
FLOP_NAME = re.compile(r"^\\?([A-Za-z_]\w*)(?:\[(\d+)\])?\$_DFFE?_[PN]N([01])(?:[PN])?_$")
# the bench's clock driver
DRIVER = "sg13g2_buf_1"

INSTANCE = re.compile(r"(sg13g2_\w+)\s+(\S+)\s*\((.*?)\)\s*;", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;")


class NetlistError(RuntimeError):
    pass


def net_name(name):
    """A Verilog name as a plain SPICE name: escapes dropped, bus bits as name_bit, every other sign as _."""
    name = name.strip().lstrip("\\").strip()
    return re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]", r"_\1", name))


def cell_pins(library_text):
    """Pin order of every subcircuit of the kit's cell netlist, and each subcircuit's text."""
    pins, bodies = {}, {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n.*?^\.ends\b[^\n]*", library_text):
        pins[match[1]] = match[2].split()
        bodies[match[1]] = match[0]
    return pins, bodies


def read_instances(verilog):
    body = re.sub(r"//[^\n]*", "", verilog)
    if not re.search(r"\bmodule\s+sequencer\b", body):
        raise NetlistError("the netlist has no module sequencer")
    joins = []
    for target, source in ASSIGN.findall(body):
        if not re.fullmatch(r"\\?[A-Za-z_][\w$]*(\[\d+\])?", source.strip()):
            raise NetlistError(f"assign {target} = {source} joins more than two nets, which this writer does not map")
        joins.append((target, source))
    instances = []
    for cell, name, text in INSTANCE.findall(body):
        connections = {pin: net for pin, net in CONNECTION.findall(text)}
        if not connections:
            raise NetlistError(f"instance {name} of {cell} has no connection")
        instances.append((cell, name, connections))
    if not instances:
        raise NetlistError("the netlist has no cell instance")
    return instances, joins


def read_wire_capacitance(spef):
    """Total wire capacitance of each net in farads, from the SPEF's D_NET lines."""
    names = {}
    section = re.search(r"(?s)\*NAME_MAP\s*\n(.*?)\n\s*\n", spef)
    if section:
        for line in section[1].splitlines():
            key, _, value = line.strip().partition(" ")
            names[key] = value.replace("\\", "")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", spef, re.M)
    if not unit:
        raise NetlistError("the SPEF has no C_UNIT line")
    scale = float(unit[1]) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[unit[2].upper()]
    capacitance = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", spef, re.M):
        capacitance[net_name(names.get(key, key))] = float(value) * scale
    if not capacitance:
        raise NetlistError("the SPEF has no D_NET")
    return capacitance


def flop_line(cell, name, instance, q_node, body):
    if cell != FLOP:
        raise NetlistError(f"instance {name} is a {cell}; only {FLOP} has its storage nodes known here")
    missing = [node for node in FLOP_NODES if not re.search(rf"\s{node}\s", body)]
    if missing:
        raise NetlistError(f"the kit's {cell} has no node {', '.join(missing)}")
    match = FLOP_NAME.match(name.strip())
    if not match:
        raise NetlistError(f"flop {name} is not named after a register")
    register, bit, reset_one = match.groups()
    return f"*flop {instance} {q_node} {register} {bit if bit is not None else '-'} {'inverted' if reset_one == '1' else 'stored'}"


def write_subcircuit(verilog, spef, library_text):
    pins, bodies = cell_pins(library_text)
    instances, joins = read_instances(verilog)
    capacitance = read_wire_capacitance(spef)

    lines, used, nets, flops, names = [], {DRIVER}, set(), [], {}
    for cell, name, connections in instances:
        if cell not in pins:
            raise NetlistError(f"instance {name}: the kit has no cell {cell}")
        nodes = []
        for pin in pins[cell]:
            if pin == "VDD":
                nodes.append(SUPPLY)
            elif pin == "VSS":
                nodes.append(GROUND)
            elif pin in connections and connections[pin]:
                nodes.append(net_name(connections[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"{net_name(name)}_{pin.lower()}_open")
            else:
                raise NetlistError(f"instance {name} of {cell} leaves pin {pin} open")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"instance {name} of {cell} names pins the cell lacks: {', '.join(sorted(unknown))}")
        nets.update(nodes)
        used.add(cell)
        instance = f"X{net_name(name)}"
        if names.setdefault(instance.lower(), name) != name:
            raise NetlistError(f"instances {names[instance.lower()]} and {name} both become {instance}")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        if cell.startswith(("sg13g2_df", "sg13g2_sdf", "sg13g2_dlh", "sg13g2_dll")):
            flops.append(flop_line(cell, name, instance, net_name(connections.get("Q", "")), bodies[cell]))

    verilog_nets = {connection for _, _, connections in instances for connection in connections.values()}
    spice_nets = {}
    for net in verilog_nets:
        if spice_nets.setdefault(net_name(net).lower(), net.strip()) != net.strip():
            raise NetlistError(f"nets {spice_nets[net_name(net).lower()]} and {net.strip()} both become {net_name(net)}")

    ports = [net_name(port) for port in PORTS]

    wires = []
    for index, net in enumerate(sorted(nets - {SUPPLY, GROUND})):
        if capacitance.get(net, 0) > 0:
            wires.append(f"Cwire{index} {net} {GROUND} {capacitance[net]:.4g}")
    # an output port that the flow joined to another net by assign: a wire, as a source of 0 V
    for index, (target, source) in enumerate(joins):
        wires.append(f"Vassign{index} {net_name(source)} {net_name(target)} 0")
        nets.add(net_name(target))
    if not wires:
        raise NetlistError("no net of the netlist has a wire capacitance in the SPEF")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"no cell reaches the ports {', '.join(missing)}")

    text = [f"* generated by coepac/logic_netlist.py from the flow's 6_final.v and 6_final.spef; do not edit",
            f"* {len(lines)} cells, {len(wires)} nets with wire capacitance", ""]
    text += ["* each flop: instance, Q node, register, bit (- for one bit), stored as the register or inverted",
             *flops, ""]
    text += [bodies[cell] for cell in sorted(used)]
    text += ["", f".subckt {SUBCKT} {' '.join(ports)} {SUPPLY} {GROUND}", *lines, *wires, f".ends {SUBCKT}", ""]
    return "\n".join(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.logic_netlist")
    parser.add_argument("--results", type=Path, default=RESULTS, help="the flow's results folder")
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(arguments)

    try:
        if "PDK_ROOT" not in os.environ:
            raise NetlistError("PDK_ROOT is not set")
        library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        sources = [options.results / "6_final.v", options.results / "6_final.spef", library]
        for source in sources:
            if not source.is_file():
                raise NetlistError(f"{source} is missing")
        text = write_subcircuit(*(source.read_text() for source in sources))
    except NetlistError as error:
        print(f"error: logic netlist: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
