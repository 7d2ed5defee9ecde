import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from coepac import deck, post

# process, temperature
CORNERS = {
    "typical": ("tt", 27),
    "slow_cold": ("ss", 0),
    "slow_hot": ("ss", 70),
    "fast_cold": ("ff", 0),
    "fast_hot": ("ff", 70),
}

# model, lengths in um; the shortest is the kit's rated length for the full rail on the gate
DEVICES = {
    "nmos": ("sg13_hv_nmos", [0.6, 1, 2, 4, 8]),
    "pmos": ("sg13_hv_pmos", [0.5, 1, 2, 4, 8]),
}

WIDTH_UM = 10
VDS = 0.6
SWEEP = (0.1, 2.0, 0.005)
QUANTITIES = ["ids", "gm", "gds", "cgg"]
COLUMNS = ["l_um", "vgs_v", "id_a", "gm_id_per_v", "id_per_square_a", "gm_gds", "ft_hz"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi"]
SIMULATION_MINUTES = 5

# A1's pair in the channel: cells/opamp_ln.spice biased from line ib1 of cells/bias.spice
PAIR = ["xm1", "xm2"]
VREF = 1.4


class GmidError(RuntimeError):
    pass


def device_name(kind, length):
    return f"x{kind}_{length:g}".replace(".", "p")


def probe(kind, length, quantity):
    model = DEVICES[kind][0]
    return f"@n.{device_name(kind, length)}.n{model}[{quantity}]"


def junctions(width_um):
    # drain and source areas as in the cells: 0.34 um of diffusion beyond the gate
    return f"ad={width_um * 0.34:.4g}p as={width_um * 0.34:.4g}p pd={2 * width_um + 0.68:.4g}u ps={2 * width_um + 0.68:.4g}u"


def sweep_deck(corner, models):
    process, temperature = CORNERS[corner]
    start, stop, step = SWEEP
    lines = [f"sg13_hv gm/ID sweep at {corner} ({process}, {temperature} C), VDS {VDS} V",
             f'.lib "{models}/cornerMOShv.lib" mos_{process}',
             f".temp {temperature}",
             f"Vdrain_n drain_n 0 {VDS}",
             f"Vdrain_p drain_p 0 {-VDS}",
             "Vgate gate_n 0 0",
             "Egate gate_p 0 gate_n 0 -1"]
    for kind, (model, lengths) in DEVICES.items():
        polarity = kind[0]
        for length in lengths:
            lines.append(f"{device_name(kind, length)} drain_{polarity} gate_{polarity} 0 0 {model} "
                         f"w={WIDTH_UM}u l={length:g}u ng=1 {junctions(WIDTH_UM)}")
    vectors = [probe(kind, length, quantity) for kind, (_, lengths) in DEVICES.items()
               for length in lengths for quantity in QUANTITIES]
    lines += [".control",
              "save " + " ".join(vectors),
              f"dc Vgate {start} {stop} {step}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {corner}.txt " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    """Columns of the sweep's wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    try:
        return post.read_table(path, "v-sweep")
    except (ValueError, OSError) as error:
        raise GmidError(str(error)) from None


def derive(vgs, ids, gm, gds, cgg, width_um, length_um):
    """gm/ID, ID/(W/L), gm/gds and gm/(2 pi Cgg) from the model's own operating-point values."""
    ids, gm, gds, cgg = (np.abs(np.asarray(x, dtype=float)) for x in (ids, gm, gds, cgg))
    if not all(np.isfinite(x).all() for x in (ids, gm, gds, cgg)):
        raise GmidError("a sweep value is not finite")
    if min(ids.min(), gds.min(), cgg.min()) <= 0:
        raise GmidError("a drain current, output conductance or gate capacitance is zero")
    if len(vgs) != len(ids):
        raise GmidError("the sweep and the currents differ in length")
    return {
        "vgs_v": np.abs(np.asarray(vgs, dtype=float)),
        "id_a": ids,
        "gm_id_per_v": gm / ids,
        "id_per_square_a": ids / (width_um / length_um),
        "gm_gds": gm / gds,
        "ft_hz": gm / (2 * np.pi * cgg),
    }


def tables(columns):
    """One table a device kind: every length's rows, in COLUMNS order."""
    sweep = columns.get("v-sweep")
    if sweep is None:
        raise GmidError("the sweep column v-sweep is missing")
    result = {}
    for kind, (_, lengths) in DEVICES.items():
        rows = []
        for length in lengths:
            try:
                values = [columns[probe(kind, length, quantity).lower()] for quantity in QUANTITIES]
            except KeyError as missing:
                raise GmidError(f"no column {missing.args[0]}") from None
            derived = derive(sweep, *values, WIDTH_UM, length)
            rows.append(np.column_stack([np.full(len(sweep), length)] + [derived[name] for name in COLUMNS[1:]]))
        result[kind] = np.vstack(rows)
    return result


def environment_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    base = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (base / "models" / "cornerMOShv.lib").is_file():
        raise GmidError(f"no cornerMOShv.lib under {base / 'models'}")
    return base


def run_tables(out, figure):
    base = environment_models()
    out.mkdir(parents=True, exist_ok=True)
    # ngspice reads the start-up file of its working folder, and the kit's MOS are compiled models
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {base / 'osdi' / name}" for name in OSDI]
    (out / ".spiceinit").write_text("\n".join(init) + "\n")
    results = {}
    for corner in CORNERS:
        deck.run(sweep_deck(corner, base / "models"), corner, SIMULATION_MINUTES, folder=out)
        results[corner] = tables(read_wrdata(out / f"{corner}.txt"))
        for kind, table in results[corner].items():
            np.savetxt(out / f"{corner}_{kind}.csv", table, delimiter=",", header=",".join(COLUMNS), comments="",
                       fmt="%.6g")
    if figure:
        plot(results, figure)
    return results


def plot(results, path):
    # doc/gmid.png is generated here by make gmid; it is not edited by hand
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = [("id_per_square_a", "ID/(W/L) (A)", True), ("gm_gds", "gm/gds", True), ("ft_hz", "fT (Hz)", True)]
    styles = {"typical": "-", "slow_cold": ":", "fast_hot": "--"}
    figure, axes = pyplot.subplots(2, 3, figsize=(11, 6.4), sharex=True)
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for row, kind in enumerate(DEVICES):
        lengths = DEVICES[kind][1]
        for column, (name, label, logarithmic) in enumerate(panels):
            axis = axes[row][column]
            for corner, style in styles.items():
                table = results[corner][kind]
                for index, length in enumerate(lengths):
                    # below 10 pA a square the tails only show leakage
                    rows = (table[:, 0] == length) & (table[:, COLUMNS.index("id_per_square_a")] > 1e-11)
                    x = table[rows, COLUMNS.index("gm_id_per_v")]
                    y = table[rows, COLUMNS.index(name)]
                    axis.plot(x, y, style, color=colours[index], linewidth=1,
                              label=f"L {length:g} um" if corner == "typical" else None)
            axis.set_yscale("log" if logarithmic else "linear")
            if name == "ft_hz":
                axis.set_ylim(bottom=1e5)
            axis.set_xlim(2, 32)
            axis.grid(True, which="both", linewidth=0.3)
            axis.set_ylabel(label)
            axis.set_title(f"sg13_hv_{kind}", fontsize=9)
            if row == 1:
                axis.set_xlabel("gm/ID (1/V)")
    axes[0][0].legend(fontsize=7)
    figure.text(0.5, 0.005, f"|VDS| {VDS} V, W {WIDTH_UM} um, VSB 0. Solid tt 27 C, dotted ss 0 C, dashed ff 70 C. "
                "Generated by make gmid.", ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80, metadata={"Software": "make gmid"})
    pyplot.close(figure)


# A1's pair, one command bench run

def pair_deck(header, netlist, schematic, corner):
    lines = [f"Coepac A1 pair gm/ID at {corner}: schematic opamp_ln biased from the bias cell",
             f'.include "{header}"',
             f'.include "{netlist}"',
             schematic.strip(),
             "Vdda vdda 0 {vdd}",
             "Ven en 0 {vdd}",
             "Ven_n en_n 0 0",
             "Vline vdda line 0",
             f"Vclamp clamp 0 {VREF}",
             "Xbias en en_n bias_ok ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias",
             "Cbias_ok bias_ok 0 20f",
             # the overload detector's line into its own 2 um by 4 um diode, outside the ammeter
             "Xload6 ib6 ib6 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
             # A1 as a follower: the tia's in equals its output while no current flows in Rf
             "Xa1 clamp out out ib1 en_n vdda 0 opamp_ln"]
    # the other lines feed the 2 um by 4 um reference diodes of the other amplifiers
    for line in range(2, 6):
        lines.append(f"Xload{line} ib{line} ib{line} line line sg13_hv_pmos w=2u l=4u ng=1 "
                     "ad=0.68p as=0.68p pd=4.68u ps=4.68u")
    lets = []
    for index, name in enumerate(PAIR, 1):
        device = f"@n.xa1.{name}.nsg13_hv_pmos"
        lets += [f"let pair_{index}_id = abs({device}[ids])", f"let pair_{index}_gm = abs({device}[gm])"]
    lines += [".control",
              # a transient from ramped supplies reaches the biased state, as in the other DC benches
              "optran 0 0 0 100n 200u 20u",
              "op",
              *lets,
              "let a1_pair_id_ua = (pair_1_id + pair_2_id) / 2 * 1e6",
              "let a1_pair_gm_id = (pair_1_gm / pair_1_id + pair_2_gm / pair_2_id) / 2",
              "let a1_pair_mismatch_pct = 100 * (pair_1_id - pair_2_id) / (pair_1_id + pair_2_id) * 2",
              "let bias_line_ua = i(Vline) * 1e6 / 4",
              "let a1_out_v = v(out)",
              "print a1_pair_gm_id a1_pair_id_ua a1_pair_mismatch_pct bias_line_ua a1_out_v",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_printed(text, names):
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        if name in names:
            try:
                values[name] = float(value)
            except ValueError:
                raise GmidError(f"cannot read {name} = {value}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise GmidError(f"not printed: {', '.join(missing)}")
    return values


def run_pair():
    header, netlist, folder = deck.environment_paths()
    schematic = Path("cells/opamp_ln.spice")
    if not schematic.is_file():
        raise GmidError(f"{schematic} is missing")
    text = pair_deck(header, netlist, schematic.read_text(), os.environ.get("SIGNOFF_CORNER", "unknown corner"))
    log = deck.run(text, "gmid_pair", SIMULATION_MINUTES)
    names = ["a1_pair_gm_id", "a1_pair_id_ua", "a1_pair_mismatch_pct", "bias_line_ua", "a1_out_v"]
    figures = read_printed(log, names)
    if abs(figures["a1_out_v"] - VREF) > 0.05:
        raise GmidError(f"A1's output sits at {figures['a1_out_v']:.4g} V, not at {VREF} V: not the channel's state")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("tables", help="sg13_hv gm/ID tables at five corners")
    table.add_argument("--out", type=Path, default=Path("build/gmid"))
    table.add_argument("--figure", type=Path)
    commands.add_parser("pair", help="gm/ID of A1's input pair, schematic, at the signoff corner")
    options = parser.parse_args(arguments)
    if options.command == "tables":
        run_tables(options.out, options.figure)
        print(f"tables in {options.out}" + (f", figure {options.figure}" if options.figure else ""))
        return
    print("gmid: schematic opamp_ln from cells/opamp_ln.spice, biased from the bias cell")
    for name, value in run_pair().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (GmidError, deck.SimulationError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
