import os
import re
import sys
from pathlib import Path

from coepac import deck, loopgain, ready
from coepac.loopgain import LoopError

PARENTS = ["tia", "diffamp", "summer", "cmdamp", "coepac"]
VREF = 1.4
OP_TOLERANCE = 0.05
SWEEP = "dec 25 1 100meg"
# every deck starts from the end state of a plain transient from zero with the supplies ramped (coepac.ready),
# and goes from those nodesets straight into a transient with no ramp: a ramp would undo the start, and a
# Newton iteration first left a start that the transient could not leave (compensation loop at slow_cold,
# Design notes, Detectors and the transient operating point)
TRANSIENT_OP_FROM_START = "optran 1 0 0 1u 400u 0"
# a ready set-up is the start's own circuit, so it is at rest already; the reset set-up moves the tia's output
# through the closed switch; the test cell's 100 pF membrane takes the full 400 us above
TRANSIENT_OP_SHORT = {"ready": "optran 1 0 0 1u 20u 0", "reset": "optran 1 0 0 1u 100u 0"}
TAG = "probe"
NGSPICE_MINUTES = 30

# loop: parent cell, instance, pin
LOOPS = {
    "tia": ("tia", "Xa1", "out"),
    "diffamp": ("diffamp", "Xa2", "out"),
    "summer": ("summer", "Xa3", "out"),
    "cmdamp": ("cmdamp", "Xa4", "out"),
    "buffer": ("cmdamp", "Xbuffer", "out"),
    "compensation": ("coepac", "Xdiffamp", "imon"),
}

# run: loop, set-up
RUNS = {
    "tia": ("tia", "ready"),
    "tia_cell": ("tia", "cell"),
    "tia_reset": ("tia", "reset"),
    "diffamp": ("diffamp", "ready"),
    "summer_0": ("summer", "ready"),
    "summer_511": ("summer", "full_scale_cell"),
    "cmdamp": ("cmdamp", "ready"),
    "buffer": ("buffer", "ready"),
    "compensation": ("compensation", "cell"),
}

# in a flat extracted parent the loop breaks at its amplifier's output devices on this net, leaving the
# switches gated by these nets and the capacitors to these far nets on the load side
FLAT_BREAK = {"tia": ("out", ("rst", "rst_n"), ("in",))}

ELECTRODE = ["Celectrode in 0 10p"]


def cell(series):
    return [f"Rseries in cell {series:.6g}", "Cmembrane cell vref 100p", "Rmembrane cell vref 10g"]


OP_PROBES = {
    "in": "v(in)",
    "clamp": "v(xdut.clamp)",
    "tia_out": "v(xdut.tia_out)",
    "imon": "v(imon)",
    "vref": "v(vref)",
    "vcmd": "v(vcmd)",
}


class BenchError(RuntimeError):
    pass


class Bench:
    def __init__(self, root, header, netlist, folder, corner):
        self.root, self.header, self.netlist, self.folder, self.corner = root, header, netlist, folder, corner
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        library = netlist.read_text()
        # a parent that signoff supplies (a drawn cell's extraction) is probed in the netlist's own text
        blocks = {name: _subckt_block(library, name) for name in PARENTS}
        self.supplied = {name: block for name, block in blocks.items() if block}
        self.cells = {name: self.supplied.get(name) or self._read(root / "cells" / f"{name}.spice") for name in PARENTS}
        self.ready = root / "benches" / "ready.inc"
        self.paths = self._instance_paths(self._read(self.ready))
        self.code_70 = None
        self.transimpedance_ohm = None
        self.start = None

    @staticmethod
    def _read(path):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        return path.read_text()

    def _instance_paths(self, ready):
        top = _instance_of(ready, "coepac", "benches/ready.inc")
        paths = {"coepac": top.lower()}
        for name in PARENTS[:-1]:
            paths[name] = f"{top}.{_instance_of(self.cells['coepac'], name, 'cells/coepac.spice')}".lower()
        return paths

    # decks

    def deck(self, title, setup, probe=None, load=(), control=()):
        if self.start is None:
            start = self._text("ready start", "ready")
            self.start_from(ready.start_state(start, "ready_start", self.folder, NGSPICE_MINUTES))
        return self._text(title, setup, probe, load, control)

    def _text(self, title, setup, probe=None, load=(), control=()):
        code, reset_open, electrode = self.setup(setup)
        netlist = self.netlist
        if probe and probe[0] in self.supplied:
            netlist = self.folder / f"netlist_{probe[0]}_{TAG}.spice"
            netlist.write_text(self.netlist.read_text().replace(self.supplied[probe[0]], probe[1]))
        lines = [f"Coepac stability: {title} at {self.corner}",
                 f'.include "{self.header}"',
                 f'.include "{netlist}"']
        for name in PARENTS:
            if name in self.supplied:
                continue
            if probe and probe[0] == name:
                lines.append(probe[1])
            else:
                lines.append(f'.include "{self.root / "cells" / f"{name}.spice"}"')
        # read in, not included, so that the start deck can ramp its sources
        lines += [self._read(self.ready),
                  f".param code={code} vref_level={VREF} reset_open={reset_open}",
                  "Vcmd vcmd_source 0 {vref_level}",
                  *electrode, *load]
        lines += self.nodeset(setup)
        lines += [".option keepopinfo", ".control", TRANSIENT_OP_SHORT.get(setup, TRANSIENT_OP_FROM_START),
                  *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def nodeset(self, setup):
        """Start of the transient op: the main nets, then every net of the first ready state once it is known."""
        # the latches and the high-impedance input need a start near the ready state, or the transient op stalls
        if self.start is None:
            return [f".nodeset v(in)={VREF} v(xdut.clamp)={VREF} v(xdut.tia_out)={VREF} v(imon)={VREF} "
                    f"v(xdut.sum)={VREF} v(xdut.cmd)={VREF}"]
        # the start-up kick of the amplifiers charges the membrane, which then needs milliseconds to settle,
        # so the cell set-up begins at the settled ready state with the membrane at the input's voltage
        lines = [".nodeset"] + [f"+ v({net})={volts:.6g}" for net, volts in self.start.items()]
        if setup.endswith("cell"):
            lines.append(f"+ v(cell)={self.start['in']:.6g}")
        return lines

    def setup(self, name):
        if name == "ready":
            return 0, 1, ELECTRODE
        if name == "reset":
            return 0, 0, ELECTRODE
        if self.transimpedance_ohm is None:
            raise BenchError("the cell set-ups need the transimpedance run first")
        if name == "cell":
            return self.code_70, 1, cell(10e6)
        # full scale compensates 70 % of a larger cell: a bare electrode would make the compensation loop
        # positive feedback above unity, so the channel would have no ready state to linearize
        if name == "full_scale_cell":
            return 511, 1, cell(self.transimpedance_ohm * 511 / 512 / 0.7)
        raise BenchError(f"unknown set-up {name}")

    def simulate(self, name, text):
        try:
            return deck.run(text, name, NGSPICE_MINUTES)
        except deck.SimulationError as error:
            raise BenchError(str(error)) from None

    # operating point

    @staticmethod
    def op_vectors():
        lines = [f"let op_{name} = {probe}" for name, probe in OP_PROBES.items()]
        lines.append("let op_idd = -(i(vdda) + i(vddd))")
        return lines, " ".join(f"op_{name}" for name in [*OP_PROBES, "idd"])

    @staticmethod
    def read_op(text, log):
        values = {}
        for name, value in re.findall(r"(?m)^op_(\w+) = (\S+)\s*$", text):
            try:
                values[name] = float(value)
            except ValueError:
                raise BenchError(f"{log}: cannot read op_{name} = {value}") from None
        missing = [name for name in [*OP_PROBES, "idd"] if name not in values]
        if missing:
            raise BenchError(f"{log}: no operating point value for {', '.join(missing)}")
        return values

    @staticmethod
    def check_op(values, where):
        off = []
        for name in ("in", "clamp", "tia_out"):
            if abs(values[name] - values["vcmd"]) > OP_TOLERANCE:
                off.append(f"{name} {values[name]:.4f} V against vcmd {values['vcmd']:.4f} V")
        if abs(values["imon"] - values["vref"]) > OP_TOLERANCE:
            off.append(f"imon {values['imon']:.4f} V against vref {values['vref']:.4f} V")
        if off:
            raise BenchError(f"{where}: the operating point is not the ready state: {'; '.join(off)}")

    def start_from(self, voltages):
        """Start the later decks at these node voltages."""
        # KLU refuses a nodeset on a net that only resistors touch, and such a net needs none
        passive = resistor_nets(self._library() + "\n" + self._read(self.ready), self.paths["coepac"], "coepac")
        self.start = {net: volts for net, volts in voltages.items() if net not in passive}

    # transimpedance

    def transimpedance(self):
        # small-signal at 1 Hz about the one operating point, because a DC sweep repeats the transient
        # operating point at each step and can land the two steps in different states
        lets, names = self.op_vectors()
        control = ["ac lin 1 1 1", "let z_dc = real(v(imon))", "print z_dc", "setplot op1", *lets, f"print {names}"]
        log = self.simulate("transimpedance", self.deck("transimpedance", "ready", load=["Itest 0 in dc 0 ac 1"], control=control))
        self.check_op(self.read_op(log, self.folder / "transimpedance.log"), "transimpedance run")
        found = re.search(r"(?m)^z_dc = (\S+)\s*$", log)
        try:
            slope = float(found[1])
        except (TypeError, ValueError):
            raise BenchError(f"{self.folder / 'transimpedance.log'}: no z_dc printed") from None
        if slope <= 0:
            raise BenchError(f"transimpedance run: imon does not rise with the input current ({slope:.4g} ohm)")
        self.transimpedance_ohm = slope
        self.code_70 = round(512 * 0.7 * 10e6 / slope)
        return slope / 1e6

    # loops

    def probe(self, loop, voltage_ac, current_ac):
        parent, instance, port = LOOPS[loop]
        text = self.cells[parent]
        if parent in self.supplied and parent in FLAT_BREAK and not _has_instance(text, instance):
            terminals = loopgain.driver_terminals(text, *FLAT_BREAK[parent])
            return parent, loopgain.break_terminals(text, terminals, TAG, voltage_ac, current_ac)
        child = _subckt_of(text, instance, f"cells/{parent}.spice")
        ports = loopgain.subckt_ports(self._library(), child)
        if port not in ports:
            raise BenchError(f"{child} has no pin {port}")
        return parent, loopgain.break_pin(text, instance, ports.index(port) + 1, TAG, voltage_ac, current_ac)

    def _library(self):
        return self.netlist.read_text() + "\n" + "\n".join(self.cells.values())

    def loop_run(self, run, injection):
        loop, setup = RUNS[run]
        parent = LOOPS[loop][0]
        path = self.paths[parent]
        name = f"{run}_{injection}"
        data = f"{name}.txt"
        probe = self.probe(loop, *((1, 0) if injection == "voltage" else (0, 1)))
        lets, names = self.op_vectors()
        control = [f"ac {SWEEP}",
                   f"let return_voltage = v({path}.{TAG}_return)",
                   f"let drive_voltage = v({path}.{TAG}_drive)",
                   # ngspice counts a source's current from its + node, through it, to its - node
                   f"let return_current = -i(v.{path}.v{TAG}_inject)",
                   f"let drive_current = i(v.{path}.v{TAG}_sense)",
                   "set wr_singlescale", "set wr_vecnames",
                   f"wrdata {data} return_voltage drive_voltage return_current drive_current",
                   "setplot op1", "set filetype=ascii", f"write {name}_op.raw", *lets, f"print {names}"]
        log = self.simulate(name, self.deck(f"{run}, {injection} injection", setup, probe, control=control))
        op = self.read_op(log, self.folder / f"{name}.log")
        self.check_op(op, name)
        _, frequency, vectors = loopgain.read_wrdata(self.folder / data)
        return frequency, vectors, op

    def loop(self, run):
        frequency, voltage, op = self.loop_run(run, "voltage")
        check, current, _ = self.loop_run(run, "current")
        if len(check) != len(frequency) or any(abs(a / b - 1) > 1e-6 for a, b in zip(check, frequency)):
            raise BenchError(f"{run}: the two injection runs have different frequencies")
        where = str(self.folder / f"{run}_voltage.txt")
        tv = loopgain.voltage_ratio(loopgain.vector(voltage, "return_voltage", where),
                                    loopgain.vector(voltage, "drive_voltage", where))
        where = str(self.folder / f"{run}_current.txt")
        ti = loopgain.current_ratio(loopgain.vector(current, "return_current", where),
                                    loopgain.vector(current, "drive_current", where))
        return frequency, loopgain.loop_gain(tv, ti), op


def read_node_voltages(path):
    """Node voltages of an ASCII raw file of one point, leaving out device-internal and probe nets."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    if "\nValues:" not in text or "\nVariables:" not in text:
        raise BenchError(f"{path}: not an ASCII raw file")
    head, values = text.split("\nValues:", 1)
    variables = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+(\w+)\s*$", head.split("\nVariables:", 1)[1])
    numbers = values.split()[1:]
    if not variables or len(numbers) != len(variables):
        raise BenchError(f"{path}: {len(variables)} variables and {len(numbers)} values")
    nets = {}
    for (_, name, kind), number in zip(variables, numbers):
        net = re.fullmatch(r"v\((.+)\)", name)
        if kind != "voltage" or not net or "#" in name or net[1].split(".")[-1].startswith(f"{TAG}_"):
            continue
        try:
            nets[net[1]] = float(number)
        except ValueError:
            raise BenchError(f"{path}: cannot read the value {number} of {name}") from None
    if "in" not in nets:
        raise BenchError(f"{path}: no voltage of in")
    return nets


RESISTORS = {"rhigh", "rppd", "rsil"}


def resistor_nets(library, instance, subckt):
    """Full names of the nets inside `instance` (a `subckt`) and below it that only resistor terminals touch."""
    blocks, current = {}, None
    for line in library.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2:
            current = words[1].lower()
            blocks[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][:1].isalpha() and not words[0].startswith("."):
            if words[0][:1].lower() == "x":
                nodes, model = loopgain.instance_nodes(line)
            else:
                nodes, model = words[1:3], words[0][:1].lower()
            blocks[current][1].append((words[0].lower(), [node.lower() for node in nodes], model.lower()))
    found = set()

    def walk(path, name):
        ports, elements = blocks[name]
        only = {}
        for _, nodes, model in elements:
            for position, net in enumerate(nodes):
                # a resistor's third terminal is its body, the well under it
                only[net] = only.get(net, True) and model in RESISTORS and position < 2
        found.update(f"{path}.{net}" for net, alone in only.items() if alone and net not in ports)
        for element, _, model in elements:
            if model in blocks:
                walk(f"{path}.{element}", model)

    if subckt.lower() in blocks:
        walk(instance.lower(), subckt.lower())
    return found


def _subckt_block(text, name):
    """The text of .subckt NAME up to its .ends, or None when the netlist does not define it."""
    lines = text.split("\n")
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
                    return "\n".join(lines[start:stop + 1])
            raise BenchError(f"the netlist's .subckt {name} has no .ends")
    return None


def _has_instance(text, instance):
    return any(line.split()[:1] and line.split()[0].lower() == instance.lower() for line in text.split("\n"))


def _instance_of(text, subckt, where):
    names = [line.split()[0] for line in text.split("\n")
             if line[:1].lower() == "x" and _subckt_name(line) == subckt.lower()]
    if len(names) != 1:
        raise BenchError(f"{where} holds {len(names)} instances of {subckt}, expected one")
    return names[0]


def _subckt_of(text, instance, where):
    for line in text.split("\n"):
        if line.split() and line.split()[0].lower() == instance.lower():
            return _subckt_name(line)
    raise BenchError(f"{where} has no instance {instance}")


def _subckt_name(line):
    return loopgain.instance_nodes(line)[1].lower()


def main():
    header, netlist, folder = (path.resolve() for path in deck.environment_paths())
    bench = Bench(Path.cwd(), header, netlist, folder, os.environ.get("SIGNOFF_CORNER", "unknown corner"))

    figures = {"transimpedance_mohm_dc": bench.transimpedance()}
    margins, peaks, summary = {}, {}, []
    for run in RUNS:
        frequency, gain, op = bench.loop(run)
        if run == "tia":
            figures["idd_ua"] = op["idd"] * 1e6
        peaks[run] = loopgain.peak_gain(gain)
        if run == "compensation" and peaks[run] < 1:
            margins[run] = 999
            summary.append(f"{run}: peak |T| {peaks[run]:.4g}, no crossing")
            continue
        try:
            crossing, phase = loopgain.crossover(frequency, gain)
        except LoopError as error:
            raise BenchError(f"{run}: {error}") from None
        margins[run] = 180 + phase
        summary.append(f"{run}: peak |T| {peaks[run]:.4g}, crossover {crossing:.4g} Hz, margin {margins[run]:.2f} deg")
    (bench.folder / "stability.txt").write_text("\n".join(summary) + "\n")

    figures |= {
        "pm_tia_deg": margins["tia"],
        "pm_tia_cell_deg": margins["tia_cell"],
        "pm_tia_reset_deg": margins["tia_reset"],
        "pm_diffamp_deg": margins["diffamp"],
        "pm_summer_deg": min(margins["summer_0"], margins["summer_511"]),
        "pm_cmdamp_deg": margins["cmdamp"],
        "pm_buffer_deg": margins["buffer"],
        "comp_loop_peak_gain": peaks["compensation"],
        "comp_loop_pm_deg": margins["compensation"],
    }
    figures["phase_margin_deg"] = min(value for name, value in figures.items() if name.startswith("pm_"))
    # 1 when the tia loops ran on the drawn core's extraction, 0 on its schematic
    figures["tia_extracted"] = int("tia" in bench.supplied and not _has_instance(bench.cells["tia"], LOOPS["tia"][1]))
    figures["code_70"] = bench.code_70
    return figures


if __name__ == "__main__":
    try:
        results = main()
    except (BenchError, LoopError, deck.SimulationError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
    order = ["pm_tia_deg", "pm_tia_cell_deg", "pm_tia_reset_deg", "pm_diffamp_deg", "pm_summer_deg", "pm_cmdamp_deg",
             "pm_buffer_deg", "comp_loop_peak_gain", "comp_loop_pm_deg", "phase_margin_deg", "transimpedance_mohm_dc",
             "idd_ua", "code_70", "tia_extracted"]
    for name in order:
        print(f"{name} = {results[name]:.6g}")
