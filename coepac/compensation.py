import argparse
import os
import sys
from pathlib import Path

import numpy as np

from coepac import deck, measure, post, ready_deck

DECK = "benches/compensation.sp"
ACCESS_OHM = 10e6
FRACTION = 0.7
STEP_US = 200
# a 1 ms record after the step, three compensated membrane time constants, as the pipette step takes it
STOP_US = 1200
READY_TOLERANCE = 0.05
# membrane drift allowed over the record before the step, 0.2 % of the 50 mV step
REST_TOLERANCE = 0.1e-3
CODE_BITS = 9
CP_CODE_BITS = 8
BIAS_SHIFTER = "xdut.xshift_bias."
# the step deck's operating point is a transient from the nodesets, which now and then blows up in its first steps
# (nan on vref at typical in the CI run of commit 6dc8998, with the same deck running at 0.5 and 2 us steps to the
# same membrane time constant, 324.92 us); a run that stops is repeated with the other steps
STEP_OPERATING_POINTS = ["optran 0 0 0 1u 2m 0", "optran 0 0 0 0.5u 2m 0", "optran 0 0 0 2u 2m 0"]


def transimpedance(bench):
    """Z at 1 Hz about the ready state with code 0 and a 10 pF electrode, and the node voltages of that state."""
    impedance = bench.transimpedance("compensation_z", raw="compensation_op.raw")
    return impedance, ready_deck.read_node_voltages(bench.folder / "compensation_op.raw")


def start_values(ready, code, cp_code=0):
    """Nodesets for the step run: the ready state at code 0 with the codes' bits set, and the membrane at rest on in."""
    values = coded(ready, code, cp_code)
    values["membrane"] = _net(ready, "in")
    return [".nodeset"] + [f"+ v({net})={volts:.6g}" for net, volts in values.items()]


def coded(ready, code, cp_code=0):
    """Node voltages of the ready state at code 0 and cp_code 0 with the codes' bits set."""
    values = dict(ready)
    # a set bit's shifter and nets take the values of the bias enable's, whose input is high in the ready state
    bits = [(bit, "out", "c", "code") for bit in range(CODE_BITS) if code >> bit & 1]
    bits += [(bit, "cp", "p", "cp") for bit in range(CP_CODE_BITS) if cp_code >> bit & 1]
    for bit, port, line, shifter in bits:
        values |= {f"s_{port}{bit}": _net(ready, "s_bias_en"), f"{port}{bit}": _net(ready, "bias_en"),
                   f"xdut.{line}{bit}": _net(ready, "xdut.en"), f"xdut.{line}{bit}_n": _net(ready, "xdut.en_n")}
        values |= {f"xdut.xshift_{shifter}{bit}.{net.removeprefix(BIAS_SHIFTER)}": volts
                   for net, volts in ready.items() if net.startswith(BIAS_SHIFTER)}
    return values


def _net(ready, net):
    if net not in ready:
        raise deck.SimulationError(f"the ready state of the transimpedance run has no net {net}")
    return ready[net]


def with_lines(text, lines):
    cut = text.lower().index("\n.control")
    return text[:cut] + "\n" + "\n".join(lines) + text[cut:]


def step_run(text, folder=None, name="compensation_step"):
    """Run the step deck, again with the other operating-point steps if it stops; the attempts are listed in a file."""
    first = STEP_OPERATING_POINTS[0]
    if first not in text:
        raise deck.SimulationError(f"the step deck has no operating-point line '{first}'")
    if folder is None:
        _, _, folder = deck.environment_paths()
    names = [name] + [f"{name}_attempt{number}" for number in range(2, len(STEP_OPERATING_POINTS) + 1)]
    attempts = [(attempt, line, text.replace(first, line, 1)) for attempt, line in zip(names, STEP_OPERATING_POINTS)]
    return deck.first_that_runs(attempts, Path(folder) / f"{name}_attempts.txt", "no step run ran")


def ready_state(path):
    """Supply current over the 20 us before the step and the membrane's drift before it, with what is not ready."""
    table = post.read_table(path, "time")
    time = table["time"]
    value = {name: post.column(table, name, path) for name in
             ("v(imon)", "v(in)", "v(membrane)", "v(vcmd)", "v(vref)", "v(xdut.clamp)", "i(vdda)", "i(vddd)")}
    step = STEP_US * 1e-6
    before = {name: measure.average(time, signal, step - 20e-6, step) for name, signal in value.items()}

    problems = [f"{name[2:-1]} {before[name]:.4f} V against vcmd {before['v(vcmd)']:.4f} V"
                for name in ("v(in)", "v(xdut.clamp)") if abs(before[name] - before["v(vcmd)"]) > READY_TOLERANCE]
    if abs(before["v(imon)"] - before["v(vref)"]) > READY_TOLERANCE:
        problems.append(f"imon {before['v(imon)']:.4f} V against vref {before['v(vref)']:.4f} V")
    drift = float(np.ptp(value["v(membrane)"][time < step]))
    if drift > REST_TOLERANCE:
        problems.append(f"the membrane moves {drift * 1e3:.3g} mV before the step")
    return -(before["i(vdda)"] + before["i(vddd)"]), drift, problems


def clamp_excursion(path):
    """Largest clamp - vcmd after the step, and where it ends, in mV."""
    table = post.read_table(path, "time")
    time, away = table["time"], post.column(table, "v(xdut.clamp)", path) - post.column(table, "v(vcmd)", path)
    after = time >= STEP_US * 1e-6
    return np.abs(away[after]).max() * 1e3, measure.average(time, away, time[-1] - 20e-6, time[-1]) * 1e3


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.compensation")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--alpha", type=float, default=FRACTION, help="compensated fraction of the 10 Mohm access")
    choice.add_argument("--code", type=int, help="a fixed code, for the overload runs")
    options = parser.parse_args(arguments)
    header, netlist, folder = (path.resolve() for path in deck.environment_paths())
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    bench = ready_deck.Bench("compensation", Path.cwd(), header, netlist, folder, corner)

    impedance, ready = transimpedance(bench)
    code = options.code if options.code is not None else int(np.floor(512 * options.alpha * ACCESS_OHM / impedance + 0.5))
    if not 0 < code < 512:
        raise deck.SimulationError(f"a transimpedance of {impedance / 1e6:.3g} Mohm gives code {code}")

    # the code is applied from the start, so the step run begins in the settled ready state with that code
    text = deck.assemble(DECK, {"code": code, "tstep": f"{STEP_US}u", "tstop": f"{STOP_US}u"})
    step_run(with_lines(text, start_values(ready, code)))
    record = folder / "compensation.txt"
    supply, drift, problems = ready_state(record)
    row = options.code is None and options.alpha == FRACTION
    if problems:
        message = f"step run: not at rest in the ready state before the step: {'; '.join(problems)}"
        # beyond the damping limit there may be no ready state at all, so the overload runs print what they saw
        # and leave out the step's figures
        if row:
            raise deck.SimulationError(message)
        print(f"note: {message}", file=sys.stderr)
    print(f"transimpedance_mohm = {impedance / 1e6:.6g}")
    print(f"idd_ua = {supply * 1e6:.6g}")
    print(f"membrane_drift_mv = {drift * 1e3:.6g}")
    print(f"ready = {0 if problems else 1}")
    print(f"code = {code}")
    print(f"alpha = {code / 512 * impedance / ACCESS_OHM:.4g}")
    peak, end = clamp_excursion(record)
    print(f"clamp_peak_mv = {peak:.6g}")
    print(f"clamp_end_mv = {end:.6g}")
    if problems:
        return
    try:
        figures = post.compensation(record)
    except ValueError:
        # an overloaded channel may never settle; only the row's own run must give these figures
        if row:
            raise
        figures = {}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (deck.SimulationError, ready_deck.BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
