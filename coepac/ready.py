"""The ready state of the whole channel, reached by a plain transient from zero.

ngspice's transient operating point (optran with a supply ramp) stops at its first step on the channel with
the supply monitor holding the level shifters (Design notes, Detectors and the transient operating point),
while a transient from zero whose sources carry the same ramp in their own waveforms runs to the ready
state. So a bench about the ready state runs two decks:

- the start: the bench's own netlist, every independent source ramped from zero to its value at the
  bench's time zero over RAMP_US, a START_US transient with uic, and the end state written by wrnodev;
- the bench: its own deck, with that end state as nodesets and a short transient operating point without
  a ramp, which settles the nets that only leakage holds.

Run as a command bench: python3 -m coepac.ready DECK [--post "ARGUMENTS of coepac.post"].
"""
import argparse
import re
import sys
from pathlib import Path

from coepac import deck, post

RAMP_US = 20
# the nodesets only need to lie near the ready state, whose operating point the bench then finds itself: a 200 us
# start gave the offset, linearity and noise figures of a 400 us start to every printed digit at all three corners
START_US = 200
START_STEP_US = 1
# a net that only resistors touch takes no nodeset under KLU, so the bench deck runs on Sparse
SOLVER = ".option sparse"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*"
VALUE = rf"(?:\{{[^}}]*\}}|{NUMBER})"
SOURCE = re.compile(rf"(?i)^([vi]\S*)\s+(\S+)\s+(\S+)\s+(.*)$")


def joined(text):
    """The deck's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def value_at_zero(rest, name):
    """The value of a source at time zero, from 'dc V', a bare V or the first point of pwl(...)."""
    pwl = re.search(rf"(?i)\bpwl\s*\(\s*{VALUE}\s+({VALUE})", rest)
    if pwl:
        return pwl[1]
    dc = re.match(rf"(?i)^(?:dc\s+)?({VALUE})(?:\s|$)", rest.strip())
    if dc:
        return dc[1]
    raise deck.SimulationError(f"source {name}: cannot read its value at time zero from '{rest}'")


def ramped(text, name, ramp_us=RAMP_US, tolerance="reltol=1e-3"):
    """The start deck: sources ramped from zero, a transient with uic to START_US, its end state written."""
    lines = joined(text)
    start = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    end = next((index for index, line in enumerate(lines) if line.strip().lower() == ".endc"), None)
    if start is None or end is None or end < start:
        raise deck.SimulationError("the bench deck has no .control section")
    body = []
    for line in lines[:start] + lines[end + 1:]:
        lowered = line.strip().lower()
        if lowered == ".end" or re.match(r"\.(tran|ac|noise|dc|op)\b", lowered):
            continue
        found = SOURCE.match(line.strip())
        if found:
            source, plus, minus, rest = found.groups()
            level = value_at_zero(rest, source)
            line = f"{source} {plus} {minus} dc {level} pwl(0 0 {ramp_us:g}u {level})"
        body.append(line)
    # the start only places the nodesets; the bench's own operating point keeps the header's tolerance
    options = [f".option {tolerance}"] if tolerance else []
    control = [*options, ".save v(imon)", ".control", f"tran {START_STEP_US}u {START_US}u uic", f"wrnodev {name}.ic", ".endc", ".end"]
    return "\n".join(body + control) + "\n"


def read_state(path):
    """Node voltages that wrnodev wrote as .ic lines."""
    if not path.is_file():
        raise deck.SimulationError(f"{path} is missing: the start transient wrote no end state")
    nets = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*", line.strip(), re.I)
        if not found:
            raise deck.SimulationError(f"{path} line {number}: cannot read '{line.strip()}'")
        try:
            nets[found[1]] = float(found[2])
        except ValueError:
            raise deck.SimulationError(f"{path} line {number}: '{found[2]}' is not a number") from None
    if "in" not in nets or "imon" not in nets:
        raise deck.SimulationError(f"{path}: no voltage of in or imon")
    return nets


# a start that stops with "timestep too small" is run again with smaller steps, at the header's tolerance, then
# with a slower ramp; the first that runs gives the state (mismatch samples stopped now and then at reltol 1e-3,
# CI of 1eefe18). At reltol 1e-3 the start took two thirds of the time of the header's 1e-4 and ended at the same
# voltages to five digits (offset, typical); trtol 20 halved it again and moved no net by more than 0.1 mV
# (noise start at typical: 13.7 s against 25.2 s of CPU)
ATTEMPTS = [(RAMP_US, "reltol=1e-3 trtol=20"), (RAMP_US, "reltol=1e-3"), (RAMP_US, None), (2.5 * RAMP_US, None)]


def start_state(text, name, folder=None, minutes=30):
    """Run the start deck made from a bench deck and return its end state."""
    if folder is None:
        _, _, folder = deck.environment_paths()
    attempts = []
    for number, (ramp_us, tolerance) in enumerate(ATTEMPTS, 1):
        attempt = name if number == 1 else f"{name}_attempt{number}"
        setting = f"ramp {ramp_us:g} us, {tolerance or 'tolerance of the header'}"
        attempts.append((attempt, setting, ramped(text, attempt, ramp_us, tolerance)))
    ran = deck.first_that_runs(attempts, Path(folder) / f"{name}_attempts.txt", f"{name}: no start ran", minutes)
    return read_state(Path(folder) / f"{ran}.ic")


def nodesets(state):
    return [".nodeset"] + [f"+ v({net})={volts:.6g}" for net, volts in state.items() if "#" not in net]


def two_state_nodesets(parameter, values, states):
    """Nodesets that take the first state's voltage, or the second's once alterparam and reset set the parameter near it."""
    first, second = values
    near = f"abs({parameter}-({second})) < abs({parameter}-({first}))"
    nets = [net for net in states[0] if net in states[1] and "#" not in net]
    return [".nodeset"] + [f"+ v({net})={{{near} ? {states[1][net]:.6g} : {states[0][net]:.6g}}}" for net in nets]


def with_start(text, lines):
    """The bench deck with the start's end state as nodesets, on Sparse."""
    cut = text.lower().index("\n.control")
    return text[:cut] + "\n" + "\n".join([SOLVER, *lines]) + text[cut:]


def with_param(text, parameter, value):
    cut = text.lower().index("\n.control")
    return text[:cut] + f"\n.param {parameter}={value}" + text[cut:]


FIGURE = re.compile(rf"(?im)^(\w+) = ({NUMBER})\s*$")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.ready")
    parser.add_argument("deck", help="the bench deck, from the project's root")
    parser.add_argument("--post", help="arguments of python3 -m coepac.post, files in the work folder")
    parser.add_argument("--states", metavar="PARAMETER=FIRST,SECOND",
                        help="a deck that moves to a second state by alterparam and reset: one start for each value")
    options = parser.parse_args(arguments)
    name = Path(options.deck).stem
    text = deck.assemble(options.deck)
    if options.states:
        found = re.fullmatch(r"(\w+)=([^,]+),([^,]+)", options.states)
        if not found:
            raise deck.SimulationError(f"--states {options.states}: expected PARAMETER=FIRST,SECOND")
        parameter, *values = found.groups()
        states = [start_state(with_param(text, parameter, value), f"{name}_start_{index}")
                  for index, value in enumerate(values, 1)]
        lines = two_state_nodesets(parameter, values, states)
    else:
        lines = nodesets(start_state(text, f"{name}_start"))
    log = deck.run(with_start(text, lines), name, 30)
    for figure, value in FIGURE.findall(log):
        print(f"{figure} = {value}")
    if options.post:
        _, _, folder = deck.environment_paths()
        words = options.post.split()
        return post.main(words[:1] + [str(Path(folder) / word) for word in words[1:]])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (deck.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
