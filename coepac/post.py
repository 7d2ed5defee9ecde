import math
import sys

import numpy as np

from coepac import measure

MINIMUM_POINTS = 10


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, scale):
    with open(path) as file:
        lines = [(number, line.split()) for number, line in enumerate(file, 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    _, names = lines[0]
    if _is_number(names[0]):
        raise ValueError(f"{path} has no header row of vector names (set wr_vecnames)")
    if names[0].lower() != scale:
        raise ValueError(f"{path}: first column is '{names[0]}', expected '{scale}'")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number}: {len(fields)} values for {len(names)} columns")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path} line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: '{field}' is not finite")
            row.append(value)
        rows.append(row)
    if len(rows) < MINIMUM_POINTS:
        raise ValueError(f"{path} holds {len(rows)} points, at least {MINIMUM_POINTS} are needed")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}: {scale} does not increase at point {point + 1} ({data[point, 0]:g})")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    # ngspice writes a node as v(node) or as node, depending on how it was named
    bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
    for key in (name, bare, f"v({bare})"):
        if key in table:
            return table[key]
    raise ValueError(f"{path} has no column '{name}' (columns: {' '.join(table)})")


def wake(path):
    """Every pd release in the record, each up to the next pd rise; the worst wake-up is the figure."""
    table = read_table(path, "time")
    t = table["time"]
    imon, vref, pd = (column(table, name, path) for name in ("v(imon)", "v(vref)", "v(pd)"))

    if pd[0] <= 0:
        raise ValueError(f"v(pd) starts at {pd[0]:g} V, so power-down is not asserted at the start")
    threshold = pd[0] / 2
    windows, after = [], t[0]
    while True:
        try:
            release = measure.crossing_time(t, pd, threshold, after, -1)
        except ValueError:
            break
        try:
            end = measure.crossing_time(t, pd, threshold, release, 1)
        except ValueError:
            end = t[-1]
        windows.append((release, end))
        after = end
        if end >= t[-1]:
            break
    if not windows:
        raise ValueError("v(pd) never falls through half its starting value, power-down is never released")

    figures = {}
    for number, (release, end) in enumerate(windows, 1):
        wake_time, final = _wake_window(t, imon - vref, release, end)
        figures[f"wake_{number}_us"] = wake_time * 1e6
        figures[f"wake_{number}_swing_mv"] = final * 1e3
    worst = max(range(1, len(windows) + 1), key=lambda number: figures[f"wake_{number}_us"])
    return {"wake_us": figures[f"wake_{worst}_us"], "wake_swing_mv": figures[f"wake_{worst}_swing_mv"], **figures}


def _wake_window(t, swing, release, end):
    if end - release < 40e-6:
        raise ValueError(f"record ends {(end - release) * 1e6:.3g} us after the pd release at {release * 1e6:.4g} us, 40 us are needed")
    final = measure.average(t, swing, end - 20e-6, end)
    if abs(final) < 20e-3:
        raise ValueError(f"final swing {final * 1e3:.3g} mV is below 20 mV, the channel does not read the current")
    tolerance = 0.01 * abs(final)

    # A slow tail drags the final value along with it and can pass the band
    # test, so the last two 20 us means must agree within half the band.
    drift = final - measure.average(t, swing, end - 40e-6, end - 20e-6)
    if abs(drift) > tolerance / 2:
        raise ValueError(f"swing still drifts {drift * 1e3:.3g} mV over the 20 us up to {end * 1e6:.4g} us, the window ends before it settles")
    inside = t <= end
    return measure.settling_time(t[inside], swing[inside], release, final, tolerance), final


def compensation(path):
    table = read_table(path, "time")
    t = table["time"]
    membrane, command = (column(table, name, path) for name in ("v(membrane)", "v(vcmd)"))

    # step start: first move of more than 10 mV after the first tenth
    reference_time = t[0] + 0.1 * (t[-1] - t[0])
    before = float(np.interp(reference_time, t, command))
    moves = []
    for direction in (1, -1):
        try:
            moves.append((measure.crossing_time(t, command, before + direction * 10e-3, reference_time, direction), direction))
        except ValueError:
            pass
    if not moves:
        raise ValueError("v(vcmd) never moves by more than 10 mV after the first tenth of the record")
    start, direction = min(moves)

    step = measure.average(t, command, t[-1] - 0.05 * (t[-1] - t[0]), t[-1]) - before
    if abs(step) < 10e-3:
        raise ValueError(f"command step {step * 1e3:.3g} mV is smaller than 10 mV")
    if step * direction < 0:
        raise ValueError(f"v(vcmd) first moves {'up' if direction > 0 else 'down'} but ends {step * 1e3:.3g} mV from its start")
    t_step = measure.crossing_time(t, command, before + step / 2, reference_time, direction)

    if start - 20e-6 < t[0]:
        raise ValueError("the command step starts less than 20 us into the record")
    initial = measure.average(t, membrane, start - 20e-6, start)
    final = initial + step
    return {
        "tau_membrane_us": measure.step_time_constant(t, membrane, t_step, initial, final) * 1e6,
        "overshoot_pct": measure.overshoot_pct(t, membrane, t_step, initial, final),
    }


# the drawn core's extraction is flat, so there its rf and a1 parts fall into tia with the reset switch
NOISE_GROUPS = (
    ("rf", "xdut.xtia.xrf."),
    ("a1", "xdut.xtia.xa1."),
    ("tia", "xdut.xtia."),
    ("a2", "xdut.xdiffamp."),
    ("summer", "xdut.xsummer."),
    ("command", "xdut.xcmdamp."),
    ("mdac", "xdut.xmdac."),
    ("park", "xdut.xpark."),
    ("bias", "xdut.xbias."),
    ("channel", "xdut."),
    ("bench", ""),
)


def noise(path, contributions=None):
    table = read_table(path, "frequency")
    f = table["frequency"]
    density = column(table, "inoise_spectrum", path)
    figures = {
        "input_rms_pa": measure.integrated_rms(f, density, 10, 10e3) * 1e12,
        "density_1k_fa": measure.density_at(f, density, 1e3) * 1e15,
    }
    if contributions:
        for group, value in noise_groups(contributions).items():
            figures[f"noise_{group}_pa"] = value * 1e12
    return figures


def noise_groups(path):
    """Integrated input noise of each block, from ngspice's noise2 summary (print all)."""
    values = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            if not line.strip():
                continue
            name, equals, value = line.rpartition(" = ")
            if not equals or not name.startswith(("inoise_total", "onoise_total")):
                raise ValueError(f"{path} line {number} is no noise summary: {line.strip()[:60]}")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{path} line {number}: '{value.strip()}' is not a number") from None
    if "inoise_total" not in values:
        raise ValueError(f"{path} has no inoise_total")

    devices = {name.removeprefix("inoise_total_"): value for name, value in values.items() if name.startswith("inoise_total_")}
    # a device's own line holds its total; its parts follow as NAME_part or "NAME part"
    tops = {name: value for name, value in devices.items()
            if not any(name != other and name.startswith((other + "_", other + " ")) for other in devices)}
    groups = {}
    for name, value in tops.items():
        device = name.removeprefix("n.")
        group = next(label for label, prefix in NOISE_GROUPS if device.startswith(prefix))
        groups[group] = groups.get(group, 0.0) + value**2
    total = sum(groups.values())
    if not math.isclose(total, values["inoise_total"] ** 2, rel_tol=0.05):
        raise ValueError(f"{path}: the contributions add up to {math.sqrt(total):.3g} A, the total is {values['inoise_total']:.3g} A")
    return {group: math.sqrt(power) for group, power in sorted(groups.items(), key=lambda item: -item[1])}


def startup(*paths):
    """Every rising edge of the enable in every file; the slowest start to within 2 % is the figure."""
    figures, number = {}, 0
    for path in paths:
        table = read_table(path, "time")
        t = table["time"]
        enable, supply, ok = (column(table, name, path) for name in ("v(en)", "v(vdda)", "v(bias_ok)"))
        lines = [table[name] for name in sorted(table) if name.startswith("i(vm")]
        if not lines:
            raise ValueError(f"{path} has no bias line currents i(vm...)")
        threshold = supply.max() / 2
        after = t[0]
        while True:
            try:
                start = measure.crossing_time(t, enable, threshold, after, 1)
            except ValueError:
                break
            try:
                # the lines start to fall as soon as the enable does, so the window stops 1 us short
                end = measure.crossing_time(t, enable, threshold, start, -1) - 1e-6
            except ValueError:
                end = t[-1]
            number += 1
            settled, current = _bias_window(t, lines, start, end)
            try:
                ok_at = measure.crossing_time(t, ok, threshold, start, 1)
            except ValueError:
                raise ValueError(f"{path}: bias_ok never rises after the enable at {start * 1e6:.4g} us") from None
            figures[f"start_{number}_us"] = (settled - start) * 1e6
            figures[f"bias_ok_{number}_margin_us"] = (ok_at - settled) * 1e6
            figures[f"bias_{number}_ua"] = current * 1e6
            after = end
            if end >= t[-1]:
                break
    if not number:
        raise ValueError("the enable never rises in " + ", ".join(str(path) for path in paths))
    starts = [figures[f"start_{index}_us"] for index in range(1, number + 1)]
    margins = [figures[f"bias_ok_{index}_margin_us"] for index in range(1, number + 1)]
    return {"bias_start_us": max(starts), "bias_ok_margin_us": min(margins), **figures}


def _bias_window(t, lines, start, end):
    if end - start < 20e-6:
        raise ValueError(f"the enable at {start * 1e6:.4g} us stays high only {(end - start) * 1e6:.3g} us, 20 us are needed")
    inside = t <= end
    settled, finals = start, []
    for current in lines:
        final = measure.average(t, np.abs(current), end - 10e-6, end)
        if final < 1e-9:
            raise ValueError(f"a bias line carries {final * 1e9:.3g} nA at {end * 1e6:.4g} us, the bias never started")
        settled = max(settled, start + measure.settling_time(t[inside], np.abs(current[inside]), start, final, 0.02 * final))
        finals.append(final)
    return settled, float(np.mean(finals))


KINDS = {"wake": wake, "compensation": compensation, "noise": noise, "startup": startup}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    most = {"startup": 99, "noise": 3}.get(arguments[0] if arguments else "", 2)
    if not 2 <= len(arguments) <= most or arguments[0] not in KINDS:
        print(f"error: usage: python3 -m coepac.post {{{','.join(KINDS)}}} FILE (startup: FILE ..., noise: FILE [SUMMARY])", file=sys.stderr)
        return 1
    kind, paths = arguments[0], arguments[1:]
    try:
        figures = KINDS[kind](*paths)
    except OSError as problem:
        print(f"error: {kind}: cannot read {problem.filename}: {problem.strerror}", file=sys.stderr)
        return 1
    except ValueError as problem:
        print(f"error: {kind}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
