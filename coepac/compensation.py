import sys

import numpy as np

from coepac import deck, measure, post

DECK = "benches/compensation.sp"
ACCESS_OHM = 10e6
FRACTION = 0.7
TEST_CURRENT = 5e-9


def transimpedance(folder):
    """Z from the imon steps of the first run: +5 nA over 150 to 170 us, -5 nA over 200 to 220 us."""
    table = post.read_table(folder / "compensation.txt", "time")
    time, imon = table["time"], table["v(imon)"]
    plus = imon[(time >= 150e-6) & (time <= 170e-6)].mean()
    minus = imon[(time >= 200e-6) & (time <= 220e-6)].mean()
    return (plus - minus) / (2 * TEST_CURRENT)


def main():
    _, _, folder = deck.environment_paths()

    deck.run(deck.assemble(DECK, {"code": 0, "itest": "5n", "tstep": 1, "tstop": "220u"}), "compensation_z")
    impedance = transimpedance(folder)
    code = int(np.floor(512 * FRACTION * ACCESS_OHM / impedance + 0.5))
    if not 0 < code < 512:
        raise deck.SimulationError(f"a transimpedance of {impedance / 1e6:.3g} Mohm gives code {code}")

    deck.run(deck.assemble(DECK, {"code": code, "itest": 0, "tstep": "200u", "tstop": "1700u"}), "compensation_step")
    print(f"transimpedance_mohm = {impedance / 1e6:.6g}")
    print(f"code_70 = {code}")
    for name, value in post.compensation(folder / "compensation.txt").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
