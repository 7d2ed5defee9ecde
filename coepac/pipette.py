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
# the window holds the whole capacitive transient, five time constants of the tia and five of clamp's own rise
# through the command filter: over the first 5 tau_z alone the electrode's charge, which follows clamp only through
# the tia's loop, lagged the injection's and the trim over-compensated by 2.6 steps at typical (Design notes,
# Trim window)
WINDOW_TAU = 5
TRIM_STEP_US = 20
# the first run's record, long enough for clamp's rise at slow_cold (32 us), sets the window of the others
FIRST_RUN_US = 250
# the transient's largest step, a tenth of the fastest tia time constant
TRIM_STEP_NS = 200
# the seal's current after the transient, read over this tail and taken off the window's charge
TRIM_TAIL_US = 20
CAPACITANCE_HZ = 1e3
SWEEP = "dec 20 1 1meg"
AC_COMMAND = "Vcmd vcmd_source 0 dc {vref_level} ac 1"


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


def capacitance(frequency, imon, v_in, z_frequency, impedance, at=CAPACITANCE_HZ):
    """Capacitance that draws current from in as in moves: -Im(I / v(in)) / omega, with I = imon / Z, each sweep
    read at the one frequency."""
    def pick(scale, values):
        return np.interp(at, scale, values.real) + 1j * np.interp(at, scale, values.imag)
    admittance = pick(frequency, imon) / (pick(z_frequency, impedance) * pick(frequency, v_in))
    return -admittance.imag / (2 * math.pi * at)


def capacitance_at(bench, electrode, cp_code, z_frequency, impedance, prefix="capacitance"):
    """Capacitance at in with the command driven at CAPACITANCE_HZ, at this cp_code."""
    frequency, imon, v_in = sweep(bench, f"{prefix}_{cp_code}", electrode, [], command=AC_COMMAND, cp_code=cp_code)
    return capacitance(frequency, imon, v_in, z_frequency, impedance)


def charge(t, imon, step_time, window, transimpedance, tail=TRIM_TAIL_US * 1e-6):
    """Charge of imon's transient over the window after the step, from its level over the 10 us before it, less the
    steady current that the tail after the window carries (the seal's)."""
    base = measure.average(t, imon, step_time - 10e-6, step_time)
    leak = measure.average(t, imon - base, step_time + window, step_time + window + tail)
    return (measure.average(t, imon - base, step_time, step_time + window) - leak) * window / transimpedance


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
        self.window = None

    def capacitance_at(self, cp_code):
        return capacitance_at(self.bench, self.attached, cp_code, self.frequency, self.impedance_sweep, "trim_capacitance")

    def step(self, cp_code):
        """Charge after a 10 mV command step at this cp_code, filter_fast low; the first run sets the window."""
        name = f"trim_{cp_code}"
        step_time = TRIM_STEP_US * 1e-6
        # a microsecond past the tail, so that the tail's end lies inside the record whatever the rounding
        stop = step_time + (FIRST_RUN_US * 1e-6 if self.window is None else self.window + (TRIM_TAIL_US + 1) * 1e-6)
        command = (f"Vcmd vcmd_source 0 pwl(0 {{vref_level}} {TRIM_STEP_US}u {{vref_level}} {TRIM_STEP_US + 0.1}u "
                   f"{{vref_level+{TRIM_STEP_V}}})")
        control = [f"tran {TRIM_STEP_NS}n {stop * 1e6:.6g}u", "set wr_singlescale", "set wr_vecnames",
                   f"wrdata {name}.txt v(imon) v(vcmd) v(xdut.clamp)"]
        start = compensation.coded(self.bench.start, 0, cp_code)
        text = self.bench.deck(f"trim at cp_code {cp_code}", cp_code=cp_code, filter_fast=0, electrode=self.attached,
                               command=command, start=start, control=control)
        self.bench.simulate(name, text)
        table = post.read_table(self.bench.folder / f"{name}.txt", "time")
        t = table["time"]
        if self.window is None:
            clamp = post.column(table, "v(xdut.clamp)", name)
            before = measure.average(t, clamp, step_time - 10e-6, step_time)
            self.tau_clamp = measure.step_time_constant(t, clamp, step_time, before, before + TRIM_STEP_V)
            self.window = WINDOW_TAU * (self.tau + self.tau_clamp)
            if step_time + self.window + TRIM_TAIL_US * 1e-6 > t[-1]:
                raise TrimError(f"clamp rises with {self.tau_clamp * 1e6:.3g} us, too slow for the first run's record")
        return charge(t, post.column(table, "v(imon)", name), step_time, self.window, self.transimpedance)

    def run(self):
        self.measure_channel()
        low, high = (self.step(code) for code in TRIM_CODES)
        code = zero_code(low, high)
        residual = self.step(code)
        expected = self.capacitance / self.step_f
        return {
            "transimpedance_mohm": self.transimpedance / 1e6,
            "tau_z_us": self.tau * 1e6,
            "tau_clamp_us": self.tau_clamp * 1e6,
            "window_us": self.window * 1e6,
            "charge_uncompensated_fc": low * 1e15,
            f"charge_at_{TRIM_CODES[1]}_fc": high * 1e15,
            "cp_code": code,
            "residual_pct": abs(residual / low) * 100,
            "capacitance_pf": self.capacitance * 1e12,
            "injection_step_ff": self.step_f * 1e15,
            "expected_code": expected,
            "code_error_steps": abs(code - expected),
        }


def trim_main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.pipette trim")
    parser.add_argument("--neighbours", action="store_true", help="also step at the trimmed cp_code - 1 and + 1")
    options = parser.parse_args(arguments)
    trim = Trim(corner_bench("cp_trim"))
    figures = trim.run()
    if options.neighbours:
        uncompensated = figures["charge_uncompensated_fc"] * 1e-15
        for offset, label in ((-1, "below"), (1, "above")):
            code = figures["cp_code"] + offset
            if 0 <= code < CP_CODES:
                figures[f"residual_{label}_pct"] = 100 * trim.step(code) / abs(uncompensated)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def step(bench, trim, code, cp_code, filter_fast, name):
    """The 50 mV step into the test cell behind the pipette; membrane time constant and overshoot."""
    text = deck.assemble(compensation.DECK, {"code": code, "cp_code": cp_code, "filter_fast": filter_fast,
                                             "tstep": f"{compensation.STEP_US}u", "tstop": f"{compensation.STOP_US}u"})
    text = text.replace("wrdata compensation.txt", f"wrdata {name}.txt")
    compensation.step_run(compensation.with_lines(text, [trim.pipette, *compensation.start_values(trim.ready, code, cp_code)]),
                          bench.folder, name)
    record = bench.folder / f"{name}.txt"
    _, drift, problems = compensation.ready_state(record)
    if problems:
        raise TrimError(f"{name}: not at rest in the ready state before the step: {'; '.join(problems)}")
    return post.compensation(record)


def noise(bench, pipette_line, cp_code):
    """Input-referred noise, 10 Hz to 10 kHz, with the pipette at in and this cp_code (.noise estimate)."""
    control = ["option sparse", "noise v(imon) Itest dec 20 10 10k 1", "setplot noise1", "set wr_singlescale",
               "set wr_vecnames", "wrdata pipette_noise.txt inoise_spectrum"]
    text = bench.deck(f"noise at cp_code {cp_code}", cp_code=cp_code, electrode=[pipette_line], load=["Itest 0 in dc 0 ac 1"],
                      start=compensation.coded(bench.start, 0, cp_code), control=control)
    bench.simulate("pipette_noise", text)
    return post.noise(bench.folder / "pipette_noise.txt")["input_rms_pa"]


def step_main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.pipette step")
    parser.add_argument("--fast-corner", action="append", default=[],
                        help="a corner at which the step is also run with the fast command filter")
    parser.add_argument("--fast-only", action="store_true", help="the fast command filter's step alone")
    parser.add_argument("--pipette-pf", type=float, default=PIPETTE_PF, help="pipette capacitance at in")
    parser.add_argument("--cp-offset", type=int, default=0, help="steps added to the trimmed cp_code")
    parser.add_argument("--noise", action="store_true", help="the input noise at the trimmed cp_code in place of the step")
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
    if options.noise:
        print(f"noise_rms_pa = {noise(bench, trim.pipette, cp_code):.6g}")
        return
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
            trim_main(sys.argv[2:])
        elif sys.argv[1:2] == ["step"]:
            step_main(sys.argv[2:])
        else:
            raise TrimError("usage: python3 -m coepac.pipette trim | step [--fast-corner CORNER]")
    except (TrimError, deck.SimulationError, ready_deck.BenchError, loopgain.LoopError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
