import re

from coepac import deck, loopgain, ready

PARENTS = ["tia", "diffamp", "summer", "cmdamp", "coepac"]
VREF = 1.4
OP_TOLERANCE = 0.05
# every deck starts from the end state of a plain transient from zero with the supplies ramped (coepac.ready),
# and goes from those nodesets straight into a transient with no ramp: a ramp would undo the start, and a
# Newton iteration first left a start that the transient could not leave (compensation loop at slow_cold,
# Design notes, Detectors and the transient operating point)
TRANSIENT_OP_FROM_START = "optran 1 0 0 1u 400u 0"
# a ready deck is the start's own circuit, so it is at rest already; closing the reset switch moves the tia's
# output; a test cell's 100 pF membrane takes the full 400 us above
TRANSIENT_OP_READY = "optran 1 0 0 1u 20u 0"
TRANSIENT_OP_RESET = "optran 1 0 0 1u 100u 0"
TAG = "probe"
NGSPICE_MINUTES = 30
ELECTRODE = ["Celectrode in 0 10p"]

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
    """Decks of the whole channel held in its ready state by benches/ready.inc, titled with the bench's name."""

    def __init__(self, name, root, header, netlist, folder, corner):
        self.name, self.root, self.header, self.netlist, self.folder, self.corner = name, root, header, netlist, folder, corner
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

    def deck(self, title, **options):
        """The deck text; the first deck runs the start, whose end state every later deck takes as nodesets."""
        if self.start is None:
            self.start_from(ready.start_state(self._text("ready start"), "ready_start", self.folder, NGSPICE_MINUTES))
        return self._text(title, **options)

    def _text(self, title, *, control=(), code=0, reset_open=1, electrode=ELECTRODE, load=(), start=None, probe=None,
              operating_point=TRANSIENT_OP_READY):
        netlist = self.netlist
        if probe and probe[0] in self.supplied:
            netlist = self.folder / f"netlist_{probe[0]}_{TAG}.spice"
            netlist.write_text(self.netlist.read_text().replace(self.supplied[probe[0]], probe[1]))
        lines = [f"Coepac {self.name}: {title} at {self.corner}",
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
        lines += self._nodeset(self.start if start is None else start)
        lines += [".option keepopinfo", ".control", operating_point, *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    @staticmethod
    def _nodeset(start):
        # the latches and the high-impedance input need a start near the ready state, or the transient op stalls
        if start is None:
            return [f".nodeset v(in)={VREF} v(xdut.clamp)={VREF} v(xdut.tia_out)={VREF} v(imon)={VREF} "
                    f"v(xdut.sum)={VREF} v(xdut.cmd)={VREF}"]
        return [".nodeset"] + [f"+ v({net})={volts:.6g}" for net, volts in start.items()]

    def simulate(self, name, text):
        try:
            return deck.run(text, name, NGSPICE_MINUTES)
        except deck.SimulationError as error:
            raise BenchError(str(error)) from None

    def start_from(self, voltages):
        """Start the later decks at these node voltages."""
        # KLU refuses a nodeset on a net that only resistors touch, and such a net needs none
        passive = resistor_nets(self.library() + "\n" + self._read(self.ready), self.paths["coepac"], "coepac")
        self.start = {net: volts for net, volts in voltages.items() if net not in passive}

    def library(self):
        return self.netlist.read_text() + "\n" + "\n".join(self.cells.values())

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

    # transimpedance

    def transimpedance(self, name, raw=None):
        """Z at 1 Hz about the ready state with code 0 and the 10 pF electrode, in ohm, and the node voltages in raw if given."""
        # small-signal at 1 Hz about the one operating point, because a DC sweep repeats the transient
        # operating point at each step and can land the two steps in different states
        lets, names = self.op_vectors()
        write = ["set filetype=ascii", f"write {raw}"] if raw else []
        control = ["ac lin 1 1 1", "let z_dc = real(v(imon))", "print z_dc", "setplot op1", *write, *lets, f"print {names}"]
        log = self.simulate(name, self.deck("transimpedance", load=["Itest 0 in dc 0 ac 1"], control=control))
        where = self.folder / f"{name}.log"
        self.check_op(self.read_op(log, where), "transimpedance run")
        impedance = printed(log, "z_dc", where)
        if impedance <= 0:
            raise BenchError(f"transimpedance run: imon does not rise with the input current ({impedance:.4g} ohm)")
        return impedance


def printed(log, name, where):
    found = re.search(rf"(?m)^{name} = (\S+)\s*$", log)
    try:
        return float(found[1])
    except (TypeError, ValueError):
        raise BenchError(f"{where}: no {name} printed") from None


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


def _instance_of(text, subckt, where):
    names = [line.split()[0] for line in text.split("\n")
             if line[:1].lower() == "x" and subckt_of_line(line) == subckt.lower()]
    if len(names) != 1:
        raise BenchError(f"{where} holds {len(names)} instances of {subckt}, expected one")
    return names[0]


def subckt_of_line(line):
    """The subcircuit that an instance line calls, in lower case."""
    return loopgain.instance_nodes(line)[1].lower()
