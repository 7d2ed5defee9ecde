import cmath
import math
from pathlib import Path


class LoopError(RuntimeError):
    pass


# netlist break

def _logical_lines(text):
    """Lines of a SPICE text with continuation lines joined, each with the range of physical lines it came from."""
    physical = text.split("\n")
    lines = []
    for index, line in enumerate(physical):
        if line.startswith("+") and lines:
            joined, start, _ = lines[-1]
            lines[-1] = (joined + " " + line[1:].strip(), start, index + 1)
        else:
            lines.append((line, index, index + 1))
    return physical, lines


def instance_nodes(line):
    """Nodes and subcircuit name of an X line: every word after the name up to the first parameter."""
    words = line.split()
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    if len(positional) < 2:
        raise LoopError(f"cannot read the instance line '{line.strip()}'")
    return positional[:-1], positional[-1]


def subckt_ports(text, name):
    """Port names of .subckt NAME in a SPICE text."""
    _, lines = _logical_lines(text)
    for line, _, _ in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise LoopError(f"no .subckt {name} found")


def break_pin(text, instance, pin, tag="probe", voltage_ac=0, current_ac=0):
    """A copy of a subcircuit text with pin number `pin` (from 1) of `instance` broken for double injection.

    The instance's own pin moves to the net TAG_return. Between that net and TAG_drive sits the voltage
    injection source VTAG_inject (v(drive) - v(return) = injected voltage), a current injection source
    ITAG_inject feeds TAG_drive, and the 0 V source VTAG_sense joins TAG_drive to the original net, so that
    the current into the loop's forward side is read directly.
    """
    return break_terminals(text, [(instance, pin)], tag, voltage_ac, current_ac)


def break_terminals(text, terminals, tag="probe", voltage_ac=0, current_ac=0):
    """break_pin for several (instance, pin) terminals of one net, all moved together to TAG_return."""
    physical, lines = _logical_lines(text)
    if not terminals:
        raise LoopError("no terminal to break")
    moved, net = {}, None
    for instance, pin in terminals:
        found = [entry for entry in lines if entry[0].split() and entry[0].split()[0].lower() == instance.lower()]
        if not found:
            raise LoopError(f"instance {instance} not found")
        if len(found) > 1:
            raise LoopError(f"instance {instance} appears {len(found)} times")
        line, start, stop = found[0]
        nodes, _ = instance_nodes(line)
        if not 1 <= pin <= len(nodes):
            raise LoopError(f"instance {instance} has {len(nodes)} pins, so it has no pin {pin}")
        if net is not None and nodes[pin - 1] != net:
            raise LoopError(f"terminals on two nets, {net} and {nodes[pin - 1]}")
        net = nodes[pin - 1]
        words = moved.get(start, (line.split(), stop))[0]
        words[pin] = f"{tag}_return"
        moved[start] = (words, stop)
    used = {word.lower() for entry in lines for word in entry[0].split()}
    for name in (f"{tag}_return", f"{tag}_drive", f"v{tag}_inject", f"i{tag}_inject", f"v{tag}_sense"):
        if name.lower() in used:
            raise LoopError(f"the name {name} is already used in the subcircuit")

    out, index = [], 0
    for start in sorted(moved):
        words, stop = moved[start]
        out += physical[index:start] + [" ".join(words)]
        index = stop
    out += [f"V{tag}_inject {tag}_drive {tag}_return dc 0 ac {voltage_ac}",
            f"I{tag}_inject 0 {tag}_drive dc 0 ac {current_ac}",
            f"V{tag}_sense {tag}_drive {net} dc 0"]
    # the probe lines follow the last moved line, inside the subcircuit
    return "\n".join(out + physical[index:])


def driver_terminals(text, net, switch_gates=(), far_nets=()):
    """The terminals of a flat subcircuit that drive `net` as an amplifier's output.

    These are the drains and sources on `net` of every MOS whose gate is not one of switch_gates, and the
    capacitor (cap_cmim) terminals on `net` whose other plate is on none of far_nets, so that a Miller
    capacitor goes with its amplifier while a feedback capacitor stays with the load.
    """
    _, lines = _logical_lines(text)
    found = []
    for line, _, _ in lines:
        words = line.split()
        if not words or words[0][:1].lower() != "x":
            continue
        nodes, model = instance_nodes(line)
        if "mos" in model.lower() and len(nodes) == 4 and nodes[1] not in switch_gates:
            found += [(words[0], pin) for pin in (1, 3) if nodes[pin - 1] == net]
        elif model.lower() == "cap_cmim" and len(nodes) == 2 and net in nodes and not set(nodes) & set(far_nets):
            found.append((words[0], nodes.index(net) + 1))
    if not found:
        raise LoopError(f"no amplifier terminal on the net {net}")
    return found


# wrdata

def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale. A complex vector is written as two columns under the same name
    (real, then imaginary), a real vector as one. Returns (scale name, scale, {name: list of complex}).
    """
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such wrdata file")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(rows) < 2:
        raise LoopError(f"{path}: no data rows")
    names = rows[0]
    if any(_is_number(name) for name in names):
        raise LoopError(f"{path}: the first line holds no vector names (set wr_vecnames)")

    columns = []
    index = 1
    while index < len(names):
        width = 2 if index + 1 < len(names) and names[index + 1] == names[index] else 1
        columns.append((names[index], index, width))
        index += width

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise LoopError(f"{path}: line {number} has {len(row)} columns, the header {len(names)}")
        try:
            values.append([float(word) for word in row])
        except ValueError:
            raise LoopError(f"{path}: line {number} holds a word that is not a number") from None
        if not all(map(math.isfinite, values[-1])):
            raise LoopError(f"{path}: line {number} holds a value that is not finite")

    scale = [row[0] for row in values]
    vectors = {}
    for name, first, width in columns:
        if width == 2:
            vectors[name.lower()] = [complex(row[first], row[first + 1]) for row in values]
        else:
            vectors[name.lower()] = [complex(row[first], 0) for row in values]
    return names[0].lower(), scale, vectors


def vector(vectors, name, path=""):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise LoopError(f"{path}: no column {name} (found: {', '.join(vectors)})") from None


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# middlebrook

def voltage_ratio(v_return, v_drive):
    return [-ret / drive for ret, drive in zip(v_return, v_drive)]


def current_ratio(i_return, i_drive):
    return [-ret / drive for ret, drive in zip(i_return, i_drive)]


def loop_gain(tv, ti):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    if len(tv) != len(ti):
        raise LoopError(f"the two injection runs have {len(tv)} and {len(ti)} points")
    return [(v * i - 1) / (v + i + 2) for v, i in zip(tv, ti)]


def unwrapped_phase(values):
    """Phase in degrees, continuous from the first point, which keeps its principal value."""
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def crossover(frequency, gain):
    """(frequency, phase in degrees) where |T| first falls through 1, interpolated in log f."""
    _check_sweep(frequency, gain)
    phases = unwrapped_phase(gain)
    magnitudes = [abs(value) for value in gain]
    for index in range(len(gain) - 1):
        above, below = magnitudes[index], magnitudes[index + 1]
        if above >= 1 > below:
            if below == 0:
                raise LoopError(f"|T| is zero at {frequency[index + 1]:g} Hz")
            share = math.log(above) / (math.log(above) - math.log(below))
            log_f = math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index]))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            return math.exp(log_f), phase
    raise LoopError(f"no unity-gain crossing between {frequency[0]:g} and {frequency[-1]:g} Hz "
                    f"(|T| from {magnitudes[0]:.3g} to {magnitudes[-1]:.3g}, peak {max(magnitudes):.3g})")


def phase_margin(frequency, gain):
    """180 degrees plus the phase of T at its first unity-gain crossing."""
    return 180 + crossover(frequency, gain)[1]


def peak_gain(gain):
    if not gain:
        raise LoopError("no points")
    return max(abs(value) for value in gain)


def _check_sweep(frequency, gain):
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise LoopError(f"{len(frequency)} frequencies and {len(gain)} gain points")
    if any(f <= 0 for f in frequency) or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise LoopError("the frequencies are not positive and increasing")
