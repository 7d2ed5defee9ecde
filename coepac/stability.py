import os
import sys
from pathlib import Path

from coepac import compensation, deck, loopgain, ready_deck
from coepac.loopgain import LoopError
from coepac.ready_deck import BenchError

SWEEP = "dec 25 1 100meg"
TAG = ready_deck.TAG

# loop: parent cell, instance, pin
LOOPS = {
    "tia": ("tia", "Xa1", "out"),
    "diffamp": ("diffamp", "Xa2", "out"),
    "summer": ("summer", "Xa3", "out"),
    "cmdamp": ("cmdamp", "Xa4", "out"),
    "buffer": ("cmdamp", "Xbuffer", "out"),
    "compensation": ("coepac", "Xdiffamp", "imon"),
    "cpamp": ("coepac", "Xcpamp", "out"),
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
    "pipette": ("compensation", "pipette"),
    "cpamp_0": ("cpamp", "ready"),
    "cpamp_255": ("cpamp", "full_gain"),
}

# in a flat extracted parent the loop breaks at its amplifier's output devices on this net, leaving the
# switches gated by these nets and the capacitors to these far nets on the load side
FLAT_BREAK = {"tia": ("out", ("rst", "rst_n"), ("in",))}


# the loop through A5 and the injection capacitor (cells/cpamp.spice, cells/cpdac.spice): 15 pF of pipette
# behind a 1 Gohm seal, compensated at full cp_code. its gain peaks at the tia's own resonance with the pipette
# and Cinj at in (Design notes, Gain margin of the pipette loop)
PIPETTE = ["Celectrode in 0 15p", "Rseal in vref 1g"]
PIPETTE_CP_CODE = 255


def cell(series):
    return [f"Rseries in cell {series:.6g}", "Cmembrane cell vref 100p", "Rmembrane cell vref 10g"]


class Bench(ready_deck.Bench):
    def __init__(self, root, header, netlist, folder, corner):
        super().__init__("stability", root, header, netlist, folder, corner)
        self.code_70 = None
        self.transimpedance_ohm = None

    def set_code(self):
        """Transimpedance in Mohm, which sets the code for 70 % that the cell set-ups take."""
        self.transimpedance_ohm = self.transimpedance("transimpedance")
        self.code_70 = round(512 * 0.7 * 10e6 / self.transimpedance_ohm)
        return self.transimpedance_ohm / 1e6

    def setup(self, name):
        """Deck options of a set-up."""
        if name == "ready":
            return {}
        if name == "reset":
            return {"reset_open": 0, "operating_point": ready_deck.TRANSIENT_OP_RESET}
        if self.transimpedance_ohm is None:
            raise BenchError("the cell set-ups need the transimpedance run first")
        # the start-up kick of the amplifiers charges the membrane, which then needs milliseconds to settle,
        # so the cell set-up begins at the settled ready state with the membrane at the input's voltage
        at_rest = {"start": {**self.start, "cell": self.start["in"]}, "operating_point": ready_deck.TRANSIENT_OP_FROM_START}
        if name == "cell":
            return {"code": self.code_70, "electrode": cell(10e6), **at_rest}
        # full scale compensates 70 % of a larger cell: a bare electrode would make the compensation loop
        # positive feedback above unity, so the channel would have no ready state to linearize
        if name == "pipette":
            return {"code": self.code_70, "cp_code": PIPETTE_CP_CODE, "electrode": PIPETTE,
                    "start": compensation.coded(self.start, self.code_70, PIPETTE_CP_CODE)}
        # A5 at full gain into the pipette, with no series-resistance code, so that its own loop is what is broken
        if name == "full_gain":
            return {"cp_code": PIPETTE_CP_CODE, "electrode": PIPETTE, "start": compensation.coded(self.start, 0, PIPETTE_CP_CODE)}
        if name == "full_scale_cell":
            return {"code": 511, "electrode": cell(self.transimpedance_ohm * 511 / 512 / 0.7), **at_rest}
        raise BenchError(f"unknown set-up {name}")

    # loops

    def probe(self, loop, voltage_ac, current_ac):
        parent, instance, port = LOOPS[loop]
        text = self.cells[parent]
        if parent in self.supplied and parent in FLAT_BREAK and not _has_instance(text, instance):
            terminals = loopgain.driver_terminals(text, *FLAT_BREAK[parent])
            return parent, loopgain.break_terminals(text, terminals, TAG, voltage_ac, current_ac)
        child = _subckt_of(text, instance, f"cells/{parent}.spice")
        ports = loopgain.subckt_ports(self.library(), child)
        if port not in ports:
            raise BenchError(f"{child} has no pin {port}")
        return parent, loopgain.break_pin(text, instance, ports.index(port) + 1, TAG, voltage_ac, current_ac)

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
        log = self.simulate(name, self.deck(f"{run}, {injection} injection", probe=probe, control=control, **self.setup(setup)))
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


def _has_instance(text, instance):
    return any(line.split()[:1] and line.split()[0].lower() == instance.lower() for line in text.split("\n"))


def _subckt_of(text, instance, where):
    for line in text.split("\n"):
        if line.split() and line.split()[0].lower() == instance.lower():
            return ready_deck.subckt_of_line(line)
    raise BenchError(f"{where} has no instance {instance}")


def main():
    header, netlist, folder = (path.resolve() for path in deck.environment_paths())
    bench = Bench(Path.cwd(), header, netlist, folder, os.environ.get("SIGNOFF_CORNER", "unknown corner"))

    figures = {"transimpedance_mohm_dc": bench.set_code()}
    margins, peaks, summary = {}, {}, []
    for run in RUNS:
        frequency, gain, op = bench.loop(run)
        if run == "tia":
            figures["idd_ua"] = op["idd"] * 1e6
        peaks[run] = loopgain.peak_gain(gain)
        if run == "pipette":
            margins[run] = loopgain.gain_margin_db(frequency, gain)
            summary.append(f"{run}: peak |T| {peaks[run]:.4g}, gain margin {margins[run]:.2f} dB")
            continue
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
        "pm_cpamp_deg": min(margins["cpamp_0"], margins["cpamp_255"]),
        "comp_loop_peak_gain": peaks["compensation"],
        "comp_loop_pm_deg": margins["compensation"],
        "pipette_loop_peak_gain": peaks["pipette"],
        "pipette_loop_gm_db": margins["pipette"],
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
             "pm_buffer_deg", "pm_cpamp_deg", "comp_loop_peak_gain", "comp_loop_pm_deg", "pipette_loop_peak_gain", "pipette_loop_gm_db",
             "phase_margin_deg", "transimpedance_mohm_dc",
             "idd_ua", "code_70", "tia_extracted"]
    for name in order:
        print(f"{name} = {results[name]:.6g}")
