"""Pipette-capacitance compensation: the trim chooses cp_code as a user would, in the cell-attached state, and the
step then drives the test cell behind the pipette with that code and the series-resistance code for 70 %.

Run as command benches: python3 -m coepac.pipette trim (the trim alone), python3 -m coepac.pipette step
[--fast-corner CORNER] (the trim, then the step, in one run).
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from coepac import compensation, deck, loopgain, measure, post, ready_deck

CP_CODES = 256
PIPETTE_PF = 10
# the cell-attached state of the trim: the pipette and a 1 Gohm seal to the bath
SEAL = "Rseal in vref 1g"
TRIM_CODES = (0, 128)
TRIM_STEP_V = 10e-3
WINDOW_TAU = 5
TRIM_STEP_US = 20
TRIM_TAIL_US = 5
CAPACITANCE_HZ = 1e3
SWEEP = "dec 20 1 1meg"
DECK = "benches/compensation.sp"
STEP_US = 200
STOP_US = 1200


class TrimError(RuntimeError):
    pass


def corner_bench(name):
    header, netlist, folder = (path.resolve() for path in deck.environment_paths())
    return ready_deck.Bench(name, Path.cwd(), header, netlist, folder, os.environ.get("SIGNOFF_CORNER", "unknown corner"))


def sweep(bench, name, electrode, load, command=ready_deck.COMMAND, raw=None, cp_code=0):
    """Complex v(imon) and v(in) over SWEEP about the ready state at this cp_code, with the operating point checked."""
    lets, names = bench.op_vectors()
    write = ["setplot op1", "set filetype=ascii", f"write {raw}"] if raw else ["setplot op1"]
    control = [f"ac {SWEEP}", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(imon) v(in)",
               *write, *lets, f"print {names}"]
    text = bench.deck(name.replace("_", " "), electrode=electrode, load=load, command=command, control=control,
                      cp_code=cp_code, start=compensation.coded(bench.start, 0, cp_code) if cp_code else None)
    log = bench.simulate(name, text)
    bench.check_op(bench.read_op(log, bench.folder / f"{name}.log"), f"{name} run")
    _, frequency, vectors = loopgain.read_wrdata(bench.folder / f"{name}.txt")
    where = str(bench.folder / f"{name}.txt")
    return np.array(frequency), np.array(loopgain.vector(vectors, "v(imon)", where)), np.array(loopgain.vector(vectors, "v(in)", where))


def transfer(frequency, imon):
    """Transimpedance at the sweep's first point, and the time constant of its -3 dB point."""
    magnitude = np.abs(imon)
    low = float(magnitude[0])
    if low <= 0:
        raise TrimError("imon does not move with the input current")
    corner = measure.crossing_time(frequency, magnitude, low / math.sqrt(2), frequency[0], -1)
    return low, 1 / (2 * math.pi * corner)


def capacitance(frequency, impedance, imon, v_in, at=CAPACITANCE_HZ):
    """Capacitance that draws current from in as in moves: -Im(I / v(in)) / omega, with I = imon / Z."""
    pick = lambda values: np.interp(at, frequency, values.real) + 1j * np.interp(at, frequency, values.imag)
    admittance = pick(imon) / (pick(impedance) * pick(v_in))
    return -admittance.imag / (2 * math.pi * at)


def charge(t, imon, step_time, window, transimpedance):
    """Charge of imon's transient over the window after the step, from its level over the 10 us before it."""
    base = measure.average(t, imon, step_time - 10e-6, step_time)
    return measure.average(t, imon - base, step_time, step_time + window) * window / transimpedance


def zero_code(charge_low, charge_high, codes=TRIM_CODES):
    """The code where the line through the two trim runs' charges crosses zero, rounded and held in range."""
    if charge_low == charge_high:
        raise TrimError("the two trim runs give the same charge, so the line has no zero")
    low, high = codes
    code = low + (high - low) * charge_low / (charge_low - charge_high)
    return min(CP_CODES - 1, max(0, int(math.floor(code + 0.5))))


class Trim:
    def __init__(self, bench, pipette_pf=PIPETTE_PF):
        self.bench = bench
        self.pipette = f"Cpipette in 0 {pipette_pf:g}p"
        self.attached = [self.pipette, SEAL]
        self.impedance_sweep = None

    def measure_channel(self):
        """Transimpedance, the trim window and the capacitance at in, from two small-signal runs."""
        frequency, imon, _ = sweep(self.bench, "trim_transimpedance", self.attached, ["Itest 0 in dc 0 ac 1"],
                                   raw="trim_op.raw")
        self.frequency, self.impedance_sweep = frequency, imon
        self.transimpedance, self.tau = transfer(frequency, imon)
        self.ready = ready_deck.read_node_voltages(self.bench.folder / "trim_op.raw")
        # the capacitance at in at cp_code 0 and 128 gives the corner's own step, because Cinj follows the
        # capacitor corners by +-10 %
        self.capacitance, at_half = (self.capacitance_at(code) for code in (0, TRIM_CODES[1]))
        self.step_f = (self.capacitance - at_half) / TRIM_CODES[1]
        if self.step_f <= 0:
            raise TrimError(f"cp_code {TRIM_CODES[1]} does not lower the capacitance at in")
        self.window = WINDOW_TAU * self.tau

    def capacitance_at(self, cp_code):
        frequency, imon, v_in = sweep(self.bench, f"trim_capacitance_{cp_code}", self.attached, [],
                                      command="Vcmd vcmd_source 0 dc {vref_level} ac 1", cp_code=cp_code)
        if len(frequency) != len(self.frequency) or np.any(np.abs(frequency / self.frequency - 1) > 1e-9):
            raise TrimError("the small-signal runs have different frequencies")
        return capacitance(frequency, self.impedance_sweep, imon, v_in)

    def step(self, cp_code):
        """Charge after a 10 mV command step at this cp_code, filter_fast low."""
        name = f"trim_{cp_code}"
        stop = TRIM_STEP_US * 1e-6 + self.window + TRIM_TAIL_US * 1e-6
        command = (f"Vcmd vcmd_source 0 pwl(0 {{vref_level}} {TRIM_STEP_US}u {{vref_level}} {TRIM_STEP_US + 0.1}u "
                   f"{{vref_level+{TRIM_STEP_V}}})")
        control = [f"tran 0.05u {stop * 1e6:.6g}u", "set wr_singlescale", "set wr_vecnames",
                   f"wrdata {name}.txt v(imon) v(vcmd)"]
        start = compensation.coded(self.bench.start, 0, cp_code)
        text = self.bench.deck(f"trim at cp_code {cp_code}", cp_code=cp_code, filter_fast=0, electrode=self.attached,
                               command=command, start=start, control=control)
        self.bench.simulate(name, text)
        table = post.read_table(self.bench.folder / f"{name}.txt", "time")
        t = table["time"]
        return charge(t, post.column(table, "v(imon)", name), TRIM_STEP_US * 1e-6, self.window, self.transimpedance)

    def run(self):
        self.measure_channel()
        low, high = (self.step(code) for code in TRIM_CODES)
        code = zero_code(low, high)
        residual = self.step(code)
        expected = self.capacitance / self.step_f
        return {
            "transimpedance_mohm": self.transimpedance / 1e6,
            "tau_z_us": self.tau * 1e6,
            "charge_uncompensated_fc": low * 1e15,
            f"charge_at_{TRIM_CODES[1]}_fc": high * 1e15,
            "cp_code": code,
            "residual_pct": abs(residual / low) * 100,
            "capacitance_pf": self.capacitance * 1e12,
            "injection_step_ff": self.step_f * 1e15,
            "expected_code": expected,
            "code_error_steps": abs(code - expected),
        }


def trim_main():
    figures = Trim(corner_bench("cp_trim")).run()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def step(bench, trim, code, cp_code, filter_fast, name):
    """The 50 mV step into the test cell behind the pipette; membrane time constant and overshoot."""
    text = deck.assemble(DECK, {"code": code, "cp_code": cp_code, "filter_fast": filter_fast,
                                "tstep": f"{STEP_US}u", "tstop": f"{STOP_US}u"})
    text = text.replace("wrdata compensation.txt", f"wrdata {name}.txt")
    compensation.step_run(compensation.with_lines(text, [trim.pipette, *compensation.start_values(trim.ready, code, cp_code)]),
                          bench.folder, name)
    record = bench.folder / f"{name}.txt"
    _, drift, problems = compensation.ready_state(record)
    if problems:
        raise TrimError(f"{name}: not at rest in the ready state before the step: {'; '.join(problems)}")
    return post.compensation(record)


def step_main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.pipette step")
    parser.add_argument("--fast-corner", action="append", default=[],
                        help="a corner at which the step is also run with the fast command filter")
    parser.add_argument("--fast-only", action="store_true", help="the fast command filter's step alone")
    parser.add_argument("--pipette-pf", type=float, default=PIPETTE_PF, help="pipette capacitance at in")
    parser.add_argument("--cp-offset", type=int, default=0, help="steps added to the trimmed cp_code")
    options = parser.parse_args(arguments)
    bench = corner_bench("compensation_pipette")
    trim = Trim(bench, options.pipette_pf)
    figures = trim.run()
    code = int(np.floor(512 * compensation.FRACTION * compensation.ACCESS_OHM / trim.transimpedance + 0.5))
    if not 0 < code < 512:
        raise TrimError(f"a transimpedance of {trim.transimpedance / 1e6:.3g} Mohm gives code {code}")
    cp_code = min(CP_CODES - 1, max(0, figures["cp_code"] + options.cp_offset))
    for name, value in figures.items():
        print(f"trim_{name} = {value:.6g}")
    print(f"cp_code = {cp_code}")
    print(f"code = {code}")
    if not options.fast_only:
        result = step(bench, trim, code, cp_code, 0, "pipette_step")
        print(f"tau_membrane_us = {result['tau_membrane_us']:.6g}")
        print(f"overshoot_pct = {result['overshoot_pct']:.6g}")
    if options.fast_only or os.environ.get("SIGNOFF_CORNER") in options.fast_corner:
        result = step(bench, trim, code, cp_code, 1, "pipette_step_fast")
        print(f"tau_membrane_fast_us = {result['tau_membrane_us']:.6g}")
        print(f"overshoot_fast_pct = {result['overshoot_pct']:.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["trim"]:
            trim_main()
        elif sys.argv[1:2] == ["step"]:
            step_main(sys.argv[2:])
        else:
            raise TrimError("usage: python3 -m coepac.pipette trim | step [--fast-corner CORNER]")
    except (TrimError, deck.SimulationError, ready_deck.BenchError, loopgain.LoopError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
