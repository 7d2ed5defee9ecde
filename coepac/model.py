import argparse
import contextlib
import math
import os
import re
import resource
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from coepac import compensation, deck, measure, pipette, post, ready_deck

MODEL = "model/coepac.va"
SEQUENCER = "rtl/sequencer.sv"
OSDI = "coepac.osdi"
CARD = "coepac_card.lib"
CARD_NAME = "coepac_fit"
CLOCK_HZ = 1e6
VREF = ready_deck.VREF
ELECTRODE_F = 10e-12
PIPETTE_LINE = f"Cpipette in 0 {ELECTRODE_F:g}"
ACCESS_OHM = compensation.ACCESS_OHM
MEMBRANE_F = 100e-12
TAU_A = ACCESS_OHM * MEMBRANE_F
FRACTION = compensation.FRACTION
PROBE_CODES = (64, 256)
# the channel honours filter_fast only with cp_code not 0; this code compensates about 8 pF of the 10 pF electrode
FAST_CP_CODE = 128
# K Z / R stays below one up to code 511 at every corner
DAC_LOAD_OHM = 100e6
NOISE_SWEEP = "dec 10 1 100k"
BAND_HZ = (10, 10e3)
CURRENT_FIT_HZ = (1, 10e3)
COMMAND_STEP = 10e-3
COMMAND_AT_US, COMMAND_STOP_US = 5, 250
# the fast filter settles in a few microseconds
COMMAND_FAST_STOP_US = 65
WAKE_AT_US, WAKE_STOP_US = 5, 80
MODEL_WAKE_STOP_US = 200
WAKE_INPUT = 10e-9
WAKE_BAND = 0.01
SWEEP_NA = 20
LINEARITY_COMMAND = 0.2
# alpha from, step, and how far past alpha_max
ALPHA_SWEEP = (0.5, 0.025, 0.05)
TIMEOUT_MINUTES = 20


# fits

def _series(scale, *values, name="time"):
    scale = np.asarray(scale, dtype=float)
    arrays = [np.asarray(value) for value in values]
    if scale.ndim != 1 or scale.size < 3:
        raise ValueError(f"{name} must be a 1-D array of at least 3 points")
    for array in arrays:
        if array.shape != scale.shape:
            raise ValueError(f"a signal has {array.size} points, {name} has {scale.size}")
    for array in (scale, *arrays):
        if not np.all(np.isfinite(array)):
            raise ValueError("data holds a value that is not finite")
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{name} does not increase")
    return scale, arrays


def tia_pole(frequency, response):
    """Low-frequency transimpedance and the one pole with the same -3 dB point as a complex response."""
    f, (z,) = _series(frequency, np.asarray(response, dtype=complex), name="frequency")
    if f[0] <= 0:
        raise ValueError("frequency must be positive")
    low = z[0].real
    if low <= 0:
        raise ValueError(f"the response starts at {low:.4g} ohm, not positive")
    # with 10 pF at in the response is second order (A1's loop), and no single pole
    # matches both its phase and its magnitude; the pole keeps the bandwidth, as the damping limit reads tau_z.
    # the -3 dB point is found on log scales, so a coarse log sweep still places it closely
    try:
        crossing = measure.crossing_time(np.log(f), np.log(np.abs(z)), math.log(low / math.sqrt(2)), math.log(f[0]), -1)
    except ValueError:
        raise ValueError(f"the response never falls 3 dB below {low:.4g} ohm") from None
    f3db = math.exp(crossing)
    return low, 1 / (2 * math.pi * f3db), f3db


def step_pole(time, signal, t_step, before):
    """Amplitude and time constant of one pole fitted to a step response from t_step on, least squares."""
    t, (y,) = _series(time, signal)
    inside = t >= t_step
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 points after the step at {t_step:g}")
    x, rise = t[inside] - t_step, y[inside] - before
    final = rise[-1]
    if final == 0:
        raise ValueError("the signal does not move after the step")
    start = [final, max(x[-1] / 5, x[1])]
    result = least_squares(lambda p: p[0] * (1 - np.exp(-x / p[1])) - rise, start, x_scale=[abs(final), start[1]],
                           bounds=([-np.inf, x[1] / 100], [np.inf, np.inf]))
    amplitude, tau = result.x
    if not result.success or tau > x[-1] / 3:
        raise ValueError(f"no pole fits the step: tau {tau:.4g} against a record of {x[-1]:.4g} after it")
    return float(amplitude), float(tau)


def power_terms(frequency, power, exponents, f_low, f_high, weight=None):
    """Non-negative c of the sum of c_k f**n_k fitted to a power density from f_low to f_high, each point relative to weight."""
    f, (power,) = _series(frequency, power, name="frequency")
    weight = power if weight is None else _series(frequency, weight, name="frequency")[1][0]
    inside = (f >= f_low * (1 - 1e-6)) & (f <= f_high * (1 + 1e-6))
    if np.count_nonzero(inside) < 2 * len(exponents):
        raise ValueError(f"fewer than {2 * len(exponents)} points from {f_low:g} to {f_high:g} Hz")
    if np.any(weight[inside] <= 0):
        raise ValueError("a weight is not positive")
    matrix = np.array([f[inside] ** exponent for exponent in exponents]).T / weight[inside, None]
    terms, _ = nnls(matrix, power[inside] / weight[inside])
    return terms


def current_noise(frequency, density):
    """White density and flicker corner of the input current noise, from the run with nothing added at in."""
    # the rise at high frequency is the voltage noise on the small capacitance left at in, fitted beside it
    white, flicker, _, _ = power_terms(frequency, np.square(density), (0, -1, 1, 2), *CURRENT_FIT_HZ)
    if white <= 0:
        raise ValueError("the current noise has no white part")
    return math.sqrt(white), flicker / white


def voltage_noise(frequency, density, current, corner, capacitance):
    """White density and flicker corner of the voltage noise that acts through capacitance, from what it adds above the current noise."""
    f, (density,) = _series(frequency, density, name="frequency")
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    above = density**2 - current**2 * (1 + corner / f)
    white, flicker = power_terms(f, above, (2, 1), *BAND_HZ, weight=density**2)
    # at the top of the band the capacitance must add a visible part, or the two runs are alike
    top = BAND_HZ[1]
    if white * top**2 + flicker * top < 0.01 * measure.density_at(f, density, top) ** 2:
        raise ValueError("the noise with the capacitance shows no white voltage noise above the current noise")
    return math.sqrt(white) / (2 * math.pi * capacitance), flicker / white


def settling_pole(time, signal, t_start, band=WAKE_BAND):
    """Time constant of the exponential that enters the same band around the final value at the same time."""
    t, (y,) = _series(time, signal)
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start:g} is not inside the record")
    final = measure.average(t, y, t[-1] - 0.1 * (t[-1] - t_start), t[-1])
    swing = final - float(np.interp(t_start, t, y))
    if swing == 0:
        raise ValueError("the signal does not move")
    settled = measure.settling_time(t, y, t_start, final, band * abs(swing))
    if settled <= 0:
        raise ValueError("the signal is inside the band from the start")
    return settled / math.log(1 / band), swing


def dac_gain(codes, gains):
    """g of K = g code/512, least squares through the origin."""
    codes, gains = np.asarray(codes, dtype=float), np.asarray(gains, dtype=float)
    if codes.shape != gains.shape or codes.ndim != 1 or codes.size < 1:
        raise ValueError("codes and gains must be equal 1-D arrays")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0) or np.any(codes <= 0):
        raise ValueError("every code and gain must be positive")
    share = codes / 512
    return float(np.sum(share * gains) / np.sum(share * share))


def dac_fit_error(codes, gains, gain):
    """Largest departure, in %, of the gains K at the codes from the one line K = gain code/512."""
    codes, gains = np.asarray(codes, dtype=float), np.asarray(gains, dtype=float)
    if codes.shape != gains.shape or codes.ndim != 1 or codes.size < 1:
        raise ValueError("codes and gains must be equal 1-D arrays")
    if not np.all(np.isfinite(gains)) or np.any(codes <= 0) or not gain > 0:
        raise ValueError("every code and the fitted gain must be positive, and every gain finite")
    return float(100 * np.max(np.abs(gains / (gain * codes / 512) - 1)))


def wake_delay(text):
    """Mean time from pd falling to the reset switch opening, from the sequencer's counts."""
    counts = {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    missing = [name for name in ("SYNC_STAGES", "BIAS_MIN_CYCLES") if name not in counts]
    if missing:
        raise ValueError(f"the sequencer has no localparam {', '.join(missing)}")
    # pd is asynchronous, so the first clock edge comes half a cycle after it on average; bias_en rises one edge
    # after the synchroniser, and the reset opens BIAS_MIN_CYCLES edges later
    return (counts["SYNC_STAGES"] + counts["BIAS_MIN_CYCLES"] + 0.5) / CLOCK_HZ


def code_for(transimpedance, alpha=FRACTION):
    code = int(math.floor(512 * alpha * ACCESS_OHM / transimpedance + 0.5))
    if not 0 < code < 512:
        raise ValueError(f"a transimpedance of {transimpedance / 1e6:.4g} Mohm gives code {code}")
    return code


def alpha_max(tau_z):
    return 1 - 2 * math.sqrt(tau_z / TAU_A)


def best_line(x, y):
    """Residuals from the best-fit line, as a share of the line's full scale at the largest |x|."""
    x, (y,) = _series(x, y, name="input")
    slope, offset = np.polyfit(x, y, 1)
    return (y - (offset + slope * x)) / (slope * np.max(np.abs(x)))


# transistor decks

def _vddd():
    try:
        return float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        raise deck.SimulationError("SIGNOFF_VDDD is not set to a number; run this through signoff") from None


def _run(bench, name, text):
    return deck.run(text, name, TIMEOUT_MINUTES, bench.folder)


def _table(path, scale, *names):
    table = post.read_table(path, scale)
    return table[scale], [post.column(table, name, path) for name in names]


def ready_run(bench):
    """Transimpedance against frequency about the ready state, code 0, 10 pF at in; the node voltages start later decks."""
    lets, names = bench.op_vectors()
    control = ["ac dec 40 1 1meg", "let z_real = real(v(imon))", "let z_imag = imag(v(imon))",
               "set wr_singlescale", "set wr_vecnames", "wrdata model_ac.txt z_real z_imag",
               "setplot op1", "set filetype=ascii", "write model_op.raw", *lets, f"print {names}"]
    log = _run(bench, "model_ready", bench.deck("ready state, transimpedance", load=["Itest 0 in dc 0 ac 1"], control=control))
    op = bench.read_op(log, bench.folder / "model_ready.log")
    bench.check_op(op, "ready run")
    ready = ready_deck.read_node_voltages(bench.folder / "model_op.raw")
    bench.start_from(ready)
    frequency, (real, imaginary) = _table(bench.folder / "model_ac.txt", "frequency", "z_real", "z_imag")
    return frequency, real + 1j * imaginary, ready, op


def noise_run(bench):
    """Input-referred noise with the 10 pF electrode and without it."""
    # KLU has no transposed solve, so the noise analyses run on Sparse, from the ready state's node voltages
    lets, names = bench.op_vectors()
    control = ["option sparse", "set wr_singlescale", "set wr_vecnames",
               f"noise v(imon) Itest {NOISE_SWEEP} 1", "setplot noise1", "wrdata model_noise_loaded.txt inoise_spectrum",
               "setplot op1", *lets, f"print {names}", "alter celectrode c=0",
               f"noise v(imon) Itest {NOISE_SWEEP} 1", "setplot noise3", "wrdata model_noise_bare.txt inoise_spectrum"]
    text = bench.deck("input noise with and without the electrode", load=["Itest 0 in dc 0 ac 1"], control=control)
    log = _run(bench, "model_noise", text)
    bench.check_op(bench.read_op(log, bench.folder / "model_noise.log"), "noise run")
    frequency, (loaded,) = _table(bench.folder / "model_noise_loaded.txt", "frequency", "inoise_spectrum")
    check, (bare,) = _table(bench.folder / "model_noise_bare.txt", "frequency", "inoise_spectrum")
    if check.shape != frequency.shape or not np.allclose(check, frequency, rtol=1e-9):
        raise deck.SimulationError("the two noise runs have different frequencies")
    return frequency, loaded, bare


def dac_run(bench, codes):
    """Gain from imon to clamp at 1 Hz about the ready state at each code."""
    # the electrode is a resistor here: with the 10 pF alone the compensation loop's gain K Z C / tau_z passes
    # one from about code 8, so the operating point's transient runs away from the ready state
    lets, names = bench.op_vectors()
    control = ["alter celectrode c=0", "ac lin 1 1 1", "let gain = -real(v(xdut.clamp)) / real(v(imon))", "print gain",
               "setplot op1", *lets, f"print {names}"]
    load = ["Itest 0 in dc 0 ac 1", f"Rload in vref {DAC_LOAD_OHM:g}"]
    gains = []
    for code in codes:
        start = compensation.coded(bench.start, code)
        text = bench.deck(f"mDAC gain at code {code}", code=code, start=start, load=load, control=control)
        name = f"model_dac_{code}"
        log = _run(bench, name, text)
        bench.check_op(bench.read_op(log, bench.folder / f"{name}.log"), f"mDAC run at code {code}")
        gains.append(ready_deck.printed(log, "gain", bench.folder / f"{name}.log"))
    return gains


def command_run(bench, filter_fast=0):
    """Clamp after a small command step, code 0; the fast filter needs a cp_code that is not 0."""
    at, stop = COMMAND_AT_US, COMMAND_FAST_STOP_US if filter_fast else COMMAND_STOP_US
    cp_code = FAST_CP_CODE if filter_fast else 0
    name = "model_command_fast" if filter_fast else "model_command"
    control = [f"alter @vcmd[pwl] = [ 0 {VREF} {at}u {VREF} {at + 0.1}u {VREF + COMMAND_STEP} ]",
               f"tran {0.1 if filter_fast else 1}u {stop}u", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(xdut.clamp) v(vcmd)"]
    load = ["Itest 0 in dc 0", ".save v(xdut.clamp) v(vcmd)"]
    start = compensation.coded(bench.start, 0, cp_code) if cp_code else None
    _run(bench, name, bench.deck("command step" + (", fast filter" if filter_fast else ""), load=load, control=control,
                                 cp_code=cp_code, filter_fast=filter_fast, start=start))
    time, (clamp, command) = _table(bench.folder / f"{name}.txt", "time", "v(xdut.clamp)", "v(vcmd)")
    t_step = (at + 0.05) * 1e-6
    rest = time < t_step - 0.05e-6
    if np.ptp(clamp[rest]) > 0.01 * COMMAND_STEP:
        raise deck.SimulationError(f"command run: clamp moves {np.ptp(clamp[rest]) * 1e3:.3g} mV before the step")
    before = measure.average(time, clamp, t_step - 4e-6, t_step - 0.05e-6)
    step = command[-1] - measure.average(time, command, t_step - 4e-6, t_step - 0.05e-6)
    amplitude, tau = step_pole(time, clamp, t_step, before)
    return tau, amplitude / step


def closed_start(start):
    """The ready state's start values with the reset and park switches closed."""
    values = dict(start)
    # a closed switch's shifter takes the values of an idle code bit's, low at code 0
    idle = "xdut.xshift_code0."
    for shifter, (high, low), (source, pin) in (("reset", ("xdut.rst_open", "xdut.rst"), ("s_reset_n", "reset_n")),
                                               ("park", ("xdut.park_open", "xdut.park"), ("s_park_n", "park_n"))):
        values |= {f"xdut.xshift_{shifter}.{net.removeprefix(idle)}": volts for net, volts in start.items() if net.startswith(idle)}
        for net, model in ((high, "xdut.c0"), (low, "xdut.c0_n"), (source, "s_out0"), (pin, "out0")):
            if net in values and model in start:
                values[net] = start[model]
    return values


def wake_run(bench, transimpedance):
    """imon after the reset and park switches open on the biased channel, 10 nA in."""
    vddd, at = _vddd(), WAKE_AT_US
    opening = f"[ 0 0 {at}u 0 {at + 0.005}u {vddd} ]"
    control = [f"alter @vreset_n[pwl] = {opening}", f"alter @vpark_n[pwl] = {opening}",
               f"tran 0.25u {WAKE_STOP_US}u", "set wr_singlescale", "set wr_vecnames", "wrdata model_wake.txt v(imon) v(vref)"]
    load = [f"Itest 0 in dc {WAKE_INPUT:g}", ".save v(imon) v(vref)"]
    text = bench.deck("reset and park opening", reset_open=0, operating_point=ready_deck.TRANSIENT_OP_RESET,
                      start=closed_start(bench.start), load=load, control=control)
    _run(bench, "model_wake", text)
    time, (imon, vref) = _table(bench.folder / "model_wake.txt", "time", "v(imon)", "v(vref)")
    # imon overshoots by about 10 % once the switches open (their charge on the electrode), so the time
    # constant is the one that settles to 1 % as late as the transistors do, which is what the wake row reads
    tau, swing = settling_pole(time, imon - vref, (at + 0.0025) * 1e-6)
    if not 0.5 < swing / (WAKE_INPUT * transimpedance) < 1.5:
        raise deck.SimulationError(f"wake run: imon swings {swing * 1e3:.4g} mV for {WAKE_INPUT * 1e9:g} nA")
    return tau


def transistor_step(bench, code, ready):
    """The compensation bench's step at the code, from the ready state; its membrane time constant and overshoot."""
    text = deck.assemble(compensation.DECK, {"code": code, "tstep": f"{compensation.STEP_US}u", "tstop": f"{compensation.STOP_US}u"})
    compensation.step_run(compensation.with_lines(text, compensation.start_values(ready, code)), bench.folder)
    record = bench.folder / "compensation.txt"
    _, _, problems = compensation.ready_state(record)
    if problems:
        raise deck.SimulationError(f"step run: not at rest in the ready state before the step: {'; '.join(problems)}")
    return post.compensation(record)


# model decks

def compile_model(root, folder):
    done = subprocess.run(["openvaf", str(root / MODEL), "-o", str(folder / OSDI)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (folder / OSDI).is_file():
        raise deck.SimulationError(f"openvaf could not compile {MODEL}; see {folder / 'openvaf.log'}")


def write_card(folder, corner, parameters):
    lines = [f"* Coepac model card, fitted on the transistors at {corner}", f".model {CARD_NAME} coepac"]
    lines += [f"+ {name}={value:.6g}" for name, value in parameters.items()]
    (folder / CARD).write_text("\n".join(lines) + "\n")


def model_deck(title, sources, load, control, cp_code=0, filter_fast=0):
    lines = [f"Coepac model: {title}", f'.include "{CARD}"',
             f"Vref vref_source 0 {VREF}", "Rref vref_source vref 10", "Rcmd vcmd_source vcmd 1k",
             f"Vcp_code cp_code 0 {cp_code}", f"Vfilter_fast filter_fast 0 {filter_fast}",
             *sources, f"Ncoepac in imon vcmd vref code cp_code filter_fast pd {CARD_NAME}", "Cadc imon 0 10p", *load,
             ".option reltol=1e-4", ".control", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames",
             *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _cell():
    return [f"Raccess in membrane {ACCESS_OHM:g}", f"Cmembrane membrane vref {MEMBRANE_F:g}", "Rmembrane membrane vref 10g"]


def model_step(folder, code, name="model_compensation", cp_code=0, pipette=()):
    step, stop = compensation.STEP_US, compensation.STOP_US
    sources = [f"Vcmd vcmd_source 0 pwl(0 {VREF} {step}u {VREF} {step + 0.1}u {VREF + 0.05})", f"Vcode code 0 {code}", "Vpd pd 0 0"]
    control = [f"tran 1u {stop}u", f"wrdata {name}.txt v(membrane) v(vcmd) v(imon) v(in)"]
    title = f"50 mV command step into the test cell, code {code}" + (f", pipette at cp_code {cp_code}" if pipette else "")
    deck.run(model_deck(title, sources, [*_cell(), *pipette], control, cp_code=cp_code), name, folder=folder)
    return post.compensation(folder / f"{name}.txt")


def model_noise(folder):
    sources = [f"Vcmd vcmd_source 0 {VREF}", "Vcode code 0 0", "Vpd pd 0 0"]
    load = [f"Celectrode in 0 {ELECTRODE_F:g}", "Itest 0 in dc 0 ac 1"]
    control = [f"noise v(imon) Itest {NOISE_SWEEP} 1", "setplot noise1", "wrdata model_noise.txt inoise_spectrum"]
    deck.run(model_deck("input noise with 10 pF at in", sources, load, control), "model_noise_model", folder=folder)
    frequency, (density,) = _table(folder / "model_noise.txt", "frequency", "inoise_spectrum")
    return frequency, density


def model_wake(folder, vddd):
    at = WAKE_AT_US
    sources = [f"Vcmd vcmd_source 0 {VREF}", "Vcode code 0 0", f"Vpd pd 0 pwl(0 {vddd} {at}u {vddd} {at + 0.005}u 0)"]
    load = [f"Celectrode in 0 {ELECTRODE_F:g}", f"Itest 0 in dc {WAKE_INPUT:g}"]
    # the model's record runs past the sequencer's delay, which the transistor run leaves out
    control = [f"tran 0.1u {MODEL_WAKE_STOP_US}u", "wrdata model_wake_model.txt v(imon) v(vref) v(pd)"]
    deck.run(model_deck("wake-up from pd, 10 nA in", sources, load, control), "model_wake_model", folder=folder)
    return post.wake(folder / "model_wake_model.txt")["wake_us"]


def model_linearity(folder, code, command):
    name = f"model_linearity_{code}"
    sources = [f"Vcmd vcmd_source 0 {VREF + command}", f"Vcode code 0 {code}", "Vpd pd 0 0"]
    load = [f"Celectrode in 0 {ELECTRODE_F:g}", "Itest 0 in dc 0"]
    control = [f"dc Itest -{SWEEP_NA}n {SWEEP_NA}n 0.1n", "let reading = v(imon) - v(vref)", "let electrode = v(in) - v(vref)",
               f"wrdata {name}.txt reading electrode"]
    deck.run(model_deck(f"input swept over +-{SWEEP_NA} nA, code {code}, vcmd at vref {command:+g} V", sources, load, control),
             name, folder=folder)
    current, (reading, electrode) = _table(folder / f"{name}.txt", "i-sweep", "reading", "electrode")
    return current, reading, electrode


# bench

class Clock:
    """CPU time of the simulators and openvaf, by part."""

    def __init__(self):
        self.parts = {}

    @staticmethod
    def _children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    @contextlib.contextmanager
    def part(self, name):
        start = self._children()
        try:
            yield
        finally:
            self.parts[name] = self.parts.get(name, 0.0) + self._children() - start

    def figures(self):
        own = resource.getrusage(resource.RUSAGE_SELF)
        figures = {f"cpu_{name}_s": seconds for name, seconds in self.parts.items()}
        figures["cpu_total_s"] = self._children() + own.ru_utime + own.ru_stime
        return figures


def fit(bench, root, clock):
    """Model parameters from the block simulations at the corner, with the transistor figures met on the way."""
    with clock.part("ready"):
        frequency, response, ready, op = ready_run(bench)
    transimpedance, tau_z, f3db = tia_pole(frequency, response)
    code = code_for(transimpedance)

    with clock.part("noise"):
        noise_f, loaded, bare = noise_run(bench)
    current, current_corner = current_noise(noise_f, bare)
    voltage, voltage_corner = voltage_noise(noise_f, loaded, current, current_corner, ELECTRODE_F)

    codes = sorted({*PROBE_CODES, code})
    with clock.part("dac"):
        gains = dac_run(bench, codes)
    gain = dac_gain(codes, gains)

    with clock.part("command"):
        tau_cmd, command_gain = command_run(bench)
        tau_cmd_fast, _ = command_run(bench, filter_fast=1)

    # the injection's step from the capacitance at in at two cp_codes
    with clock.part("injection"):
        at_zero, at_probe = (pipette.capacitance_at(bench, [f"Celectrode in 0 {ELECTRODE_F:g}"], code, frequency, response)
                             for code in (0, pipette.TRIM_CODES[1]))
    cp_step = (at_zero - at_probe) / pipette.TRIM_CODES[1]

    with clock.part("wake"):
        wake_tau = wake_run(bench, transimpedance)
    delay = wake_delay((root / SEQUENCER).read_text())

    card = {"z": transimpedance, "tau_z": tau_z, "g_dac": gain, "tau_cmd": tau_cmd, "tau_cmd_fast": tau_cmd_fast,
            "cp_step": cp_step,
            "rf_noise": current, "rf_noise_corner": current_corner, "en_white": voltage, "en_flicker": voltage_corner,
            "wake_delay": delay, "wake_tau": wake_tau}
    figures = {
        "code": code,
        "transimpedance_mohm": transimpedance / 1e6,
        "tau_z_us": tau_z * 1e6,
        "f3db_khz": f3db / 1e3,
        "dac_gain": gain,
        "dac_fit_error_pct": dac_fit_error(codes, gains, gain),
        **{f"dac_gain_{probe}": value / (probe / 512) for probe, value in zip(codes, gains)},
        "tau_cmd_us": tau_cmd * 1e6,
        "tau_cmd_fast_us": tau_cmd_fast * 1e6,
        "cp_step_ff": cp_step * 1e15,
        "capacitance_pf": at_zero * 1e12,
        "command_gain": command_gain,
        "rf_noise_fa": current * 1e15,
        "rf_noise_corner_hz": current_corner,
        "en_white_nv": voltage * 1e9,
        "en_flicker_corner_hz": voltage_corner,
        "wake_delay_us": delay * 1e6,
        "wake_tau_us": wake_tau * 1e6,
        "idd_ua": op["idd"] * 1e6,
        "transistor_noise_rms_pa": measure.integrated_rms(noise_f, loaded, *BAND_HZ) * 1e12,
    }
    return card, figures, ready, (noise_f, loaded)


def agreement(bench, root, clock, corner):
    card, figures, ready, _ = fit(bench, root, clock)
    folder = bench.folder
    with clock.part("model"):
        compile_model(root, folder)
        write_card(folder, corner, card)
        model = model_step(folder, figures["code"])
        cp_code, pipette_case = model_pipette_step(folder, card, figures)
        frequency, density = model_noise(folder)
        model_wake_us = model_wake(folder, _vddd())
    with clock.part("transistor_step"):
        transistors = transistor_step(bench, figures["code"], ready)

    tau, measured = model["tau_membrane_us"], transistors["tau_membrane_us"]
    return {
        "tau_membrane_us": tau,
        "overshoot_pct": model["overshoot_pct"],
        "transistor_tau_us": measured,
        "transistor_overshoot_pct": transistors["overshoot_pct"],
        "tau_error_pct": 100 * abs(tau - measured) / measured,
        **figures,
        "model_wake_us": model_wake_us,
        "pipette_cp_code": cp_code,
        "pipette_tau_membrane_us": pipette_case["tau_membrane_us"],
        "pipette_overshoot_pct": pipette_case["overshoot_pct"],
        "noise_rms_pa": measure.integrated_rms(frequency, density, *BAND_HZ) * 1e12,
    }


def model_pipette_step(folder, card, figures):
    """The model's step into the test cell behind 10 pF, with the cp_code that stands for the capacitance at in."""
    cp_code = min(pipette.CP_CODES - 1, round(figures["capacitance_pf"] * 1e-12 / card["cp_step"]))
    return cp_code, model_step(folder, figures["code"], "model_pipette", cp_code, [PIPETTE_LINE])


def pipette_agreement(bench, root, clock, corner):
    """The model against the transistors on the test cell behind 10 pF, both at the model's cp_code."""
    card, figures, ready, _ = fit(bench, root, clock)
    folder = bench.folder
    with clock.part("model"):
        compile_model(root, folder)
        write_card(folder, corner, card)
        cp_code, model = model_pipette_step(folder, card, figures)
    with clock.part("transistor_step"):
        transistors = pipette.step(bench, types.SimpleNamespace(pipette=PIPETTE_LINE, ready=ready), figures["code"],
                                   cp_code, 0, "pipette_step")

    tau, measured = model["tau_membrane_us"], transistors["tau_membrane_us"]
    return {
        "cp_code": cp_code,
        "tau_membrane_us": tau,
        "overshoot_pct": model["overshoot_pct"],
        "transistor_tau_us": measured,
        "transistor_overshoot_pct": transistors["overshoot_pct"],
        "tau_error_pct": 100 * abs(tau - measured) / measured,
        **figures,
    }


def records(bench, root, clock, corner):
    card, figures, _, (noise_f, loaded) = fit(bench, root, clock)
    folder = bench.folder
    with clock.part("model"):
        compile_model(root, folder)
        write_card(folder, corner, card)
        limit = alpha_max(card["tau_z"])
        # integer codes, each the first at or above its alpha, as the channel takes them
        targets = [*np.arange(ALPHA_SWEEP[0], limit + ALPHA_SWEEP[2], ALPHA_SWEEP[1]), limit]
        codes = sorted({math.ceil(512 * alpha * ACCESS_OHM / card["z"]) for alpha in targets})
        rows = []
        for code in codes:
            step = model_step(folder, code, f"model_alpha_{code}")
            rows.append((code / 512 * card["z"] / ACCESS_OHM, code, step["tau_membrane_us"], step["overshoot_pct"]))
        frequency, density = model_noise(folder)
        # code 0 as the linearity bench, and the code for 70 % with vcmd at the top of its range, where clamp
        # comes closest to the limiter (a DC sweep: with the 10 pF alone that loop has no stable transient)
        sweeps = {code: model_linearity(folder, code, command) for code, command in ((0, 0), (figures["code"], LINEARITY_COMMAND))}

    lines = [f"# model at {corner}, alpha_max = {limit:.4f} (tau_z {card['tau_z'] * 1e6:.4g} us, tau_a {TAU_A * 1e6:.4g} us)",
             "alpha code tau_membrane_us overshoot_pct"]
    lines += [f"{alpha:.4f} {code} {tau:.5g} {overshoot:.4g}" for alpha, code, tau, overshoot in rows]
    (folder / "model_alpha.txt").write_text("\n".join(lines) + "\n")

    if frequency.shape != noise_f.shape or not np.allclose(frequency, noise_f, rtol=1e-9):
        raise deck.SimulationError("the model's noise sweep and the transistors' have different frequencies")
    lines = [f"# input-referred noise with 10 pF at in, {corner}", "frequency_hz model_fa_rthz transistors_fa_rthz"]
    lines += [f"{f:.6g} {model * 1e15:.5g} {transistor * 1e15:.5g}" for f, model, transistor in zip(frequency, density, loaded)]
    (folder / "model_noise_spectrum.txt").write_text("\n".join(lines) + "\n")

    # imon is read as the residual from its best line in % of full scale, and the electrode (clamp) the same
    # way, where the limiter would show
    errors, columns, heads = {}, [], []
    for code, (current, reading, electrode) in sweeps.items():
        # at code 0 the electrode stays at vcmd
        for kind, signal in (("imon", reading), ("electrode", electrode))[:1 if code == 0 else 2]:
            residual = 100 * best_line(current, signal)
            errors[f"{kind}_code_{code}"] = float(np.max(np.abs(residual)))
            columns += [signal, residual]
            heads += [f"{kind}_code_{code}_v", f"{kind}_code_{code}_residual_pct"]
    lines = [f"# imon - vref and in - vref against the input current, 10 pF at in, {corner}; code 0 with vcmd at vref, "
             f"code {figures['code']} with vcmd at vref + {LINEARITY_COMMAND:g} V", " ".join(["input_na", *heads])]
    current = next(iter(sweeps.values()))[0]
    lines += [" ".join([f"{value * 1e9:.4g}"] + [f"{column[index]:.8g}" for column in columns]) for index, value in enumerate(current)]
    (folder / "model_linearity.txt").write_text("\n".join(lines) + "\n")

    result = {**figures, "alpha_max": limit}
    for alpha, code, tau, overshoot in rows:
        result[f"code_{code}_alpha"] = alpha
        result[f"code_{code}_tau_us"] = tau
        result[f"code_{code}_overshoot_pct"] = overshoot
    result["noise_rms_pa"] = measure.integrated_rms(frequency, density, *BAND_HZ) * 1e12
    result["noise_1hz_to_100khz_rms_pa"] = measure.integrated_rms(frequency, density, 1, 100e3) * 1e12
    result["transistor_noise_1hz_to_100khz_rms_pa"] = measure.integrated_rms(noise_f, loaded, 1, 100e3) * 1e12
    for name, error in errors.items():
        result[f"nonlinearity_{name}_pct"] = error
    return result


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.model")
    parser.add_argument("mode", nargs="?", choices=["agreement", "pipette", "records"], default="agreement",
                        help="agreement: the model against the transistors' compensation step; pipette: the same behind "
                             "10 pF with cp_code set; records: the model's tables")
    options = parser.parse_args(arguments)
    header, netlist, folder = (path.resolve() for path in deck.environment_paths())
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    root = Path.cwd()
    bench = ready_deck.Bench("model", root, header, netlist, folder, corner)
    clock = Clock()
    mode = {"agreement": agreement, "pipette": pipette_agreement, "records": records}[options.mode]
    figures = mode(bench, root, clock, corner)
    figures |= clock.figures()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (deck.SimulationError, ready_deck.BenchError, pipette.TrimError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
