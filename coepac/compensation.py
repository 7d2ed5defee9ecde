import argparse
import sys

import numpy as np

from coepac import deck, measure, post

DECK = "benches/compensation.sp"
ACCESS_OHM = 10e6
FRACTION = 0.7
TEST_CURRENT = 5e-9
STEP_US = 1700


def transimpedance(folder):
    """Z from the imon steps of the first run: +5 nA over 150 to 170 us, -5 nA over 200 to 220 us."""
    table = post.read_table(folder / "compensation.txt", "time")
    time, imon = table["time"], table["v(imon)"]
    plus = imon[(time >= 150e-6) & (time <= 170e-6)].mean()
    minus = imon[(time >= 200e-6) & (time <= 220e-6)].mean()
    return (plus - minus) / (2 * TEST_CURRENT)


def clamp_excursion(folder):
    """Largest clamp - vcmd after the step, and where it ends, in mV."""
    path = folder / "compensation.txt"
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
    _, _, folder = deck.environment_paths()

    deck.run(deck.assemble(DECK, {"code": 0, "itest": "5n", "tstep": 1, "tstop": "220u"}), "compensation_z")
    impedance = transimpedance(folder)
    code = options.code if options.code is not None else int(np.floor(512 * options.alpha * ACCESS_OHM / impedance + 0.5))
    if not 0 < code < 512:
        raise deck.SimulationError(f"a transimpedance of {impedance / 1e6:.3g} Mohm gives code {code}")

    # the wake-up disturbs the test cell's membrane, which settles with the compensated time constant,
    # so the step waits 1.6 ms after ready for the membrane to start from rest
    deck.run(deck.assemble(DECK, {"code": code, "itest": 0, "tstep": f"{STEP_US}u", "tstop": f"{STEP_US + 1500}u"}), "compensation_step")
    print(f"transimpedance_mohm = {impedance / 1e6:.6g}")
    print(f"code = {code}")
    print(f"alpha = {code / 512 * impedance / ACCESS_OHM:.4g}")
    peak, end = clamp_excursion(folder)
    print(f"clamp_peak_mv = {peak:.6g}")
    print(f"clamp_end_mv = {end:.6g}")
    try:
        figures = post.compensation(folder / "compensation.txt")
    except ValueError:
        # an overloaded channel may never settle; only the row's own run must give these figures
        if options.code is None and options.alpha == FRACTION:
            raise
        figures = {}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (deck.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
