import os
import re
import subprocess
from pathlib import Path

# [ \t] and not \s, which would let a match start on the blank line before the error and name no line
ERROR = re.compile(r"^[ \t]*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                   r"is not a valid|undefined parameter|unable to open|too (few|many) parameters|no such vector|"
                   r"could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment_paths():
    """The kit header, the leaf cells and the work folder that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this through signoff") from None


def assemble(path, params=None, root=None):
    """A bench deck as one text: its own includes read in, $ROOT resolved, and params appended so that they win."""
    path = Path(path)
    root = Path(root or Path.cwd())
    header, netlist, folder = environment_paths()
    body = _expanded(path, root, folder, subckt_names(netlist.read_text()))
    lines = [f"* {path.name} at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}",
             f'.include "{header}"', f'.include "{netlist}"', *body]
    cut = next(index for index, line in enumerate(lines) if line.strip().lower().startswith(".control"))
    # the corner's own parameters (vdd, vddd) follow the deck's defaults, because the last .param wins: with
    # the header's only ahead of them, every deck assembled here ran at 3.3 V and 1.2 V at every corner
    corner = [line.strip() for line in header.read_text().split("\n") if line.strip().lower().startswith(".param")]
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines[:cut] + corner + extra + lines[cut:]) + "\n"


def first_that_runs(attempts, record, what, minutes=40):
    """Run (name, setting, text) attempts in turn until one runs, and return its name. Each attempt keeps its own
    deck and log, and the attempts are listed in the file record, because a bench's output holds only figures."""
    problems = []
    for name, setting, text in attempts:
        try:
            run(text, name, minutes, Path(record).parent)
        except SimulationError as error:
            problems.append(f"{name} ({setting}): {error}")
            continue
        Path(record).write_text("".join(f"stopped: {problem}\n" for problem in problems) + f"ran: {name} ({setting})\n")
        return name
    Path(record).write_text("".join(f"stopped: {problem}\n" for problem in problems))
    raise SimulationError(f"{what}: {'; '.join(problems)}")


def subckt_names(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def _expanded(path, root, folder, supplied=frozenset()):
    text = path.read_text()
    # a cell that signoff supplies (its schematic, or the extraction of a drawn one) must not be read twice
    if supplied and path.parent.name == "cells" and subckt_names(text) and subckt_names(text) <= supplied:
        return []
    text = re.sub(r'sim_args\s*=\s*\["\$ROOT/([^"]+)"\]', lambda match: f'sim_args=["{_linked(root / match[1], folder)}"]', text)
    text = text.replace("$ROOT", str(root))
    lines = text.split("\n")
    if not lines[0].startswith("."):
        lines = lines[1:]
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            out += _expanded(path.parent / match[1].strip("\"'"), root, folder, supplied)
        elif line.strip().lower() != ".end":
            out.append(line)
    return out


def _linked(target, folder):
    # ngspice lowers the case of a path in sim_args, so the simulator is linked here under a plain name
    if not target.exists():
        raise SimulationError(f"{target} is missing; run make rtl first")
    place = folder / target.name.lower()
    place.unlink(missing_ok=True)
    place.symlink_to(target.resolve())
    return f"./{place.name}"


def run(text, name, minutes=40, folder=None):
    """Run a deck in the work folder (signoff's, unless one is given); return its log, or raise on any simulator error."""
    if folder is None:
        _, _, folder = environment_paths()
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if found := ERROR.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise SimulationError(f"{deck.name}: {line}; see {log}")
    if done.returncode:
        raise SimulationError(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    return text

