import argparse
import re
import sys
from pathlib import Path

import numpy as np

from coepac import post

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
ACCESS_OHM = 10e6
MEMBRANE_F = 100e-12
SIZE = (5.0, 3.2)
DPI = 90


def figure_of(log, name):
    """One 'name = number' figure from a bench's log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", Path(log).read_text())
    if not found:
        raise ValueError(f"{log} prints no {name}")
    return float(found[-1])


def corner_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise ValueError(f"{path} is missing; the datasheet is drawn from a finished signoff run")
    return path


def spectra(run, axes, bench, name, column, scale):
    """One log-log curve a corner from a frequency table that a bench wrote."""
    for corner in CORNERS:
        path = corner_file(run, bench, corner, name)
        table = post.read_table(path, "frequency")
        axes.loglog(table["frequency"], post.column(table, column, path) * scale, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")


def transimpedance(run, axes):
    spectra(run, axes, "bandwidth", "bandwidth.txt", "z", 1e-6)
    axes.set_ylabel("transimpedance (Mohm)")
    axes.set_title("Transimpedance, 10 pF at in, extracted core")


def noise_density(run, axes):
    spectra(run, axes, "noise", "noise.txt", "inoise_spectrum", 1e15)
    axes.set_ylabel("input noise (fA/rtHz)")
    axes.set_title("Input-referred noise, 10 pF at in (.noise)")


def compensated_step(run, axes):
    for corner in CORNERS:
        path = corner_file(run, "compensation", corner, "compensation.txt")
        table = post.read_table(path, "time")
        time = table["time"]
        membrane = post.column(table, "v(membrane)", path) - post.column(table, "v(vref)", path)
        start = time >= 150e-6
        axes.plot((time[start] - 200e-6) * 1e6, membrane[start] * 1e3, color=COLOURS[corner], label=corner)
    step = np.linspace(0, 1500e-6, 200)
    axes.plot(step * 1e6, 50 * (1 - np.exp(-step / (ACCESS_OHM * MEMBRANE_F))), color="grey", linestyle="--",
              label="uncompensated")
    axes.set_xlabel("time from the command step (us)")
    axes.set_ylabel("membrane - vref (mV)")
    axes.set_title("50 mV step into the test cell, code for 70 %")


def wake(run, axes):
    for corner in CORNERS:
        path = corner_file(run, "wake", corner, "wake.txt")
        table = post.read_table(path, "time")
        time = table["time"]
        reading = post.column(table, "v(imon)", path) - post.column(table, "v(vref)", path)
        window = (time >= 5e-6) & (time <= 190e-6)
        axes.plot((time[window] - 5e-6) * 1e6, reading[window] * 1e3, color=COLOURS[corner], label=corner)
    axes.axvline(100, color="grey", linestyle=":")
    axes.set_xlabel("time from pd falling (us)")
    axes.set_ylabel("imon - vref (mV)")
    axes.set_title("Wake-up with 10 nA at in, vcmd at vref - 0.2 V")


def read_alpha_table(path):
    """The model's membrane against alpha, and the formula's alpha_max from its header."""
    text = Path(path).read_text()
    found = re.search(r"alpha_max = ([0-9.]+)", text)
    if not found:
        raise ValueError(f"{path} has no alpha_max in its header")
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0][:4] != ["alpha", "code", "tau_membrane_us", "overshoot_pct"]:
        raise ValueError(f"{path} is not a table of alpha, code, tau_membrane_us and overshoot_pct")
    table = np.array([[float(field) for field in row] for row in rows[1:]])
    if len(table) < 3:
        raise ValueError(f"{path} holds fewer than three alphas")
    return float(found[1]), table[:, 0], table[:, 3]


def damping(sources, axes):
    """Overshoot against alpha: the model's sweep, the transistors' damping runs and the formula's alpha_max."""
    records, models = sources
    for corner in CORNERS:
        limit, alpha, overshoot = read_alpha_table(Path(models) / "spec" / "model_records" / corner / "model_alpha.txt")
        axes.plot(alpha, overshoot, color=COLOURS[corner], label=f"{corner}, model")
        points = []
        for record in records:
            for log in sorted(Path(record).glob(f"spec/damping_alpha_*/{corner}/command.log")):
                points.append((figure_of(log, "alpha"), figure_of(log, "overshoot_pct")))
        if not points:
            raise ValueError(f"no damping run at {corner} under {', '.join(str(record) for record in records)}")
        axes.plot(*zip(*sorted(points)), linestyle="none", marker="o", color=COLOURS[corner],
                  label=f"{corner}, transistors")
        axes.axvline(limit, color=COLOURS[corner], linestyle="--", linewidth=0.8)
    axes.set_xlabel("alpha")
    axes.set_ylabel("membrane overshoot (%)")
    axes.set_title("Damping limit, dashed: 1 - 2 sqrt(tau_z/tau_a)")


def pipette_trim(run, axes):
    """imon after the trim's 10 mV step at typical: cp_code 0, the trimmed code and one step either side."""
    folder = Path(run) / "spec" / "cp_trim" / "typical"
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing; the trim plot is drawn from a finished make pipette")
    chosen = int(figure_of(log, "cp_code"))
    for code, colour in ((0, "tab:gray"), (chosen - 1, "tab:orange"), (chosen, "tab:blue"), (chosen + 1, "tab:green")):
        path = folder / f"trim_{code}.txt"
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        table = post.read_table(path, "time")
        time = table["time"]
        imon = post.column(table, "v(imon)", path)
        base = imon[time < 19e-6][-1]
        keep = (time > 15e-6) & (time < 120e-6)
        axes.plot((time[keep] - 20e-6) * 1e6, (imon[keep] - base) * 1e3, color=colour, label=f"cp_code {code}")
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("imon - rest (mV)")
    axes.set_title("Trim: 10 mV step, 10 pF and 1 Gohm seal, typical")


PLOTS = {"transimpedance": transimpedance, "noise_density": noise_density, "compensated_step": compensated_step,
         "wake": wake}


def draw(name, plot, source, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=SIZE)
    plot(source, axes)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    target = Path(folder) / f"datasheet_{name}.png"
    figure.savefig(target, dpi=DPI)
    pyplot.close(figure)
    return target


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m coepac.datasheet")
    parser.add_argument("--run", default="build/signoff/coepac", help="a finished signoff run of signoff/coepac.toml")
    parser.add_argument("--damping", nargs="+", default=["build/signoff/damping", "build/signoff/damping_95"],
                        help="the runs of make damping")
    parser.add_argument("--model-records", default="build/signoff/model_records", help="the run of make model-records")
    parser.add_argument("--pipette", default="build/signoff/pipette", help="the run of make pipette")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)
    for name, plot in PLOTS.items():
        print(draw(name, plot, options.run, options.out))
    print(draw("damping", damping, (options.damping, options.model_records), options.out))
    print(draw("pipette_trim", pipette_trim, options.pipette, options.out))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
