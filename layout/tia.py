import argparse
import atexit
import os
import shutil
import sys
import tempfile

import gdstk

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# the kit's PCell library writes its preprocessed modules under fixed names in the temporary folder, so two
# builds at once (the planted faults run side by side) remove each other's files: give each build its own folder
tempfile.tempdir = tempfile.mkdtemp(prefix="tia_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401 registers SG13_dev

ACTIV, POLY, CONT, M1, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (44, 0)
VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TM1 = (125, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5]
CUTS = [VIA1, VIA2, VIA3, VIA4]
PIN = {M2: (10, 2), M3: (30, 2)}

PORTS = ["in", "clamp", "out", "vinj", "ib", "en_n", "rst", "rst_n", "vdda", "vss"]

# channel tracks from the rows outward, in four tracks away from out
TRACKS = ["x", "d2", "s3", "s4", "nz", "tail", "ib", "en_n", "rst", "rst_n", "in", "clamp", "vss", "vdda", "out", "vinj"]
TRACK_PITCH = 1.0
BUS_PITCH = 1.0
BUS_WIDTH = 0.5
ITEM_GAP = 0.6

library = gdstk.Library("tia_lib", unit=1e-6, precision=1e-9)
top = library.new_cell("tia")
track_points = {net: [] for net in TRACKS}


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def via(x, y, low, high):
    """Via stack centred at (x, y) from metal index low to high (1 = Metal1)."""
    for level in range(low, high):
        rect(CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        half = 0.155 if level == 1 else 0.2
        rect(METALS[level - 1], x - half, y - half, x + half, y + half)


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# kit devices, one pcell at a time
pcells = {}


def device(kind, **params):
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in pcells:
        return pcells[name]
    layout = kdb.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    static = layout.create_cell(name)
    static.copy_tree(variant)
    static.flatten(True)
    options = kdb.SaveLayoutOptions()
    options.add_cell(static.cell_index())
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        layout.write(path, options)
        cell = next(c for c in gdstk.read_gds(path, unit=1e-6).cells if c.name == name)
    library.add(cell)
    pcells[name] = cell
    return cell


def mos(kind, w, l, ng, gate, strips):
    return dict(cell=device(kind, w=f"{w}u", l=f"{l}u", ng=ng), gate=gate, strips=strips,
                well=kind == "pmosHV")


def resistor(kind, w, l, bottom, upper):
    return dict(cell=device(kind, w=f"{w}u", l=f"{l}u", b=0), bottom=bottom, upper=upper, well=False)


def tap(net, height, kind):
    return dict(tap=kind, net=net, height=max(height, 1.0), well=kind == "n")


def space(width):
    return dict(space=width, well=False)


def draw_tap(x, y, height, kind):
    """Tap strip with its active from (x, y); returns the metal strip and the right edge."""
    margin = 0.62 if kind == "n" else 0.3
    x += margin
    rect(ACTIV, x, y, x + 1.0, y + height)
    count = int((height - 0.3) / 0.36) + 1
    first = y + (height - (count - 1) * 0.36 - 0.16) / 2
    for index in range(count):
        rect(CONT, x + 0.42, first + index * 0.36, x + 0.58, first + index * 0.36 + 0.16)
    strip = (x + 0.35, first - 0.05, x + 0.65, first + (count - 1) * 0.36 + 0.21)
    rect(M1, *strip)
    if kind == "p":
        rect(PSD, x - 0.2, y - 0.2, x + 1.2, y + height + 0.2)
    else:
        rect(NWELL, x - 0.62, y - 0.62, x + 1.62, y + height + 0.62)
    return strip, x + 1.0 + margin


def row(y_base, items, bottom_nets, top_nets, x0, thick_oxide=True):
    """Places items left to right with their active at one height, and buses below and above."""
    y_device = y_base + 0.25 + (len(bottom_nets) - 1) * BUS_PITCH + 1.6
    lower, upper = [], []
    x, wells = x0, []
    for item in items:
        if "space" in item:
            x += item["space"]
            continue
        if "tap" in item:
            start = x
            strip, x = draw_tap(x, y_device, item["height"], item["tap"])
            lower.append((strip, item["net"]))
            box = (start, y_device - 0.62, x, y_device + item["height"] + 0.62)
            if item["well"]:
                wells.append(box)
            x += ITEM_GAP
            continue
        cell = item["cell"]
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        origin = (x - bx0, y_device)
        top.add(gdstk.Reference(cell, origin))
        shift = lambda b: (b[0] + origin[0], b[1] + origin[1], b[2] + origin[0], b[3] + origin[1])
        if item["well"]:
            wells.append(shift((bx0, by0, bx1, by1)))
        if "gate" in item:
            strips = sorted((shift(b) for b in boxes(cell, M1)), key=lambda b: b[0])
            for strip, net in zip(strips, item["strips"]):
                lower.append((strip, net))
            assert len(strips) == len(item["strips"]), cell.name
            gates = [shift(b) for b in boxes(cell, POLY)]
            active_top = max(b[3] for b in boxes(cell, ACTIV)) + origin[1]
            gx0, gx1 = min(b[0] for b in gates), max(b[2] for b in gates)
            rect(POLY, gx0, active_top + 0.1, gx1, active_top + 0.54)
            for gate in gates:
                centre = (gate[0] + gate[2]) / 2
                rect(CONT, centre - 0.08, active_top + 0.24, centre + 0.08, active_top + 0.40)
            bar = (gx0, active_top + 0.21, gx1, active_top + 0.43)
            rect(M1, *bar)
            centre = (gates[0][0] + gates[0][2]) / 2
            upper.append(((centre - 0.13, bar[1], centre + 0.13, bar[3]), item["gate"]))
        else:
            pads = sorted((shift(b) for b in boxes(cell, M1)), key=lambda b: b[1])
            lower.append((pads[0], item["bottom"]))
            upper.append((pads[-1], item["upper"]))
        x += bx1 - bx0 + ITEM_GAP

    # buses below
    for strip, net in lower:
        index = bottom_nets.index(net)
        y = y_device - 1.6 - index * BUS_PITCH
        rect(M1, strip[0], y, strip[2], strip[1] + 0.01)
        via((strip[0] + strip[2]) / 2, y, 1, 2)
    y_top = max(strip[3] for strip, _ in upper) if upper else y_device
    for strip, net in upper:
        index = top_nets.index(net)
        y = y_top + 1.6 + index * BUS_PITCH
        rect(M1, strip[0], strip[3] - 0.01, strip[2], y)
        via((strip[0] + strip[2]) / 2, y, 1, 2)
    for nets, terminals, sign, base in ((bottom_nets, lower, -1, y_device), (top_nets, upper, 1, y_top)):
        for index, net in enumerate(nets):
            y = base + sign * (1.6 + index * BUS_PITCH)
            right = max((s[2] + 0.05 for s, n in terminals if n == net), default=None)
            assert right is not None, net
            rect(M2, track_x(net) - 0.2, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
            track_points[net].append((y, 2))

    # wells and thick oxide
    if wells:
        rect(NWELL, min(b[0] for b in wells), min(b[1] for b in wells),
             max(b[2] for b in wells), max(b[3] for b in wells))
    if thick_oxide:
        rect(TGO, x0 - 0.3, y_device - 0.9, x - ITEM_GAP + 0.3, y_top + 0.6)
    return y_top + 1.6 + (len(top_nets) - 1) * BUS_PITCH + 0.75, x - ITEM_GAP


CHANNEL_RIGHT = 0.0


def track_x(net):
    return CHANNEL_RIGHT - TRACKS.index(net) * TRACK_PITCH


def to_track(net, x, y, level):
    """Horizontal wire on metal `level` from x to the net's track, with the via at the track."""
    layer = METALS[level - 1]
    rect(layer, track_x(net) - 0.2, y - 0.25, x, y + 0.25)
    track_points[net].append((y, level))


def capacitor(x, y, side, top_net, bottom_net):
    """cmim with its lower left MIM corner at (x, y); plates wired on Metal4 to the channel."""
    cell = device("cmim", w=f"{side}u", l=f"{side}u")
    top.add(gdstk.Reference(cell, (x, y)))
    # top plate: TopMetal1 tab to the left, down to Metal4 outside the bottom plate
    tab_x = x - 0.6 - 2.5
    rect(TM1, tab_x - 0.82, y + side / 2 - 0.82, x + 1.0, y + side / 2 + 0.82)
    rect(TOPVIA1, tab_x - 0.21, y + side / 2 - 0.21, tab_x + 0.21, y + side / 2 + 0.21)
    rect(M5, tab_x - 0.31, y + side / 2 - 0.31, tab_x + 0.31, y + side / 2 + 0.31)
    via(tab_x, y + side / 2, 4, 5)
    to_track(top_net, tab_x, y + side / 2, 4)
    # bottom plate: Metal5 tab below
    rect(M5, x - 0.6, y - 2.5, x + 1.4, y - 0.6)
    via(x + 0.4, y - 2.0, 4, 5)
    to_track(bottom_net, x + 0.4, y - 2.0, 4)


def feedback_string(x0, y0):
    """150 rhigh units, 50 over the clamp well to the right end, then 100 back over the output well."""
    unit = device("rhigh", w="0.5u", l="51.37u", b=0)
    pitch = 1.4
    pads = sorted(boxes(unit, M1), key=lambda b: b[1])
    bottom, upper = pads[0], pads[-1]
    y_second = y0 + 56.5
    places = [(x0 + (50 + k) * pitch, y0) for k in range(50)] + [(x0 + (99 - k) * pitch, y_second) for k in range(100)]
    for x, y in places:
        top.add(gdstk.Reference(unit, (x, y)))
    for index in range(149):
        if index == 49:
            continue
        pad = upper if index % 2 == 0 else bottom
        (xa, ya), (xb, _) = places[index], places[index + 1]
        rect(M1, min(xa, xb) + pad[0], ya + pad[1], max(xa, xb) + pad[2], ya + pad[3])

    # unit 50 to unit 51 around the right end
    (xa, ya), (xb, yb) = places[49], places[50]
    link_x = xa + 2.2
    rect(M1, xa + bottom[0], ya + bottom[1], link_x + 0.155, ya + bottom[3])
    rect(M1, xb + bottom[0], yb + bottom[1], link_x + 0.155, yb + bottom[3])
    for y in (ya, yb):
        via(link_x, y + (bottom[1] + bottom[3]) / 2, 1, 2)
    rect(M2, link_x - 0.2, ya + bottom[1], link_x + 0.2, yb + bottom[3])

    # ends: in at the first unit, out at the last
    for (x, y), net in ((places[0], "in"), (places[149], "out")):
        centre = y + (bottom[1] + bottom[3]) / 2
        rect(M1, x - 0.8, y + bottom[1], x + bottom[2], y + bottom[3])
        via(x - 0.6, centre, 1, 2)
        to_track(net, x - 0.6, centre, 2)

    # the well under a unit is its body, so the in-side well is tied to clamp and the out-side one to out
    for first, last, y, net in ((0, 49, y0, "clamp"), (149, 50, y_second, "out")):
        tap_x = places[first][0] - 2.6
        tap_y = y + 20.0
        rect(ACTIV, tap_x, tap_y, tap_x + 1.0, tap_y + 1.0)
        for dx in (0.2, 0.64):
            for dy in (0.2, 0.64):
                rect(CONT, tap_x + dx, tap_y + dy, tap_x + dx + 0.16, tap_y + dy + 0.16)
        rect(M1, tap_x + 0.1, tap_y + 0.1, tap_x + 0.9, tap_y + 0.9)
        via(tap_x + 0.5, tap_y + 0.5, 1, 2)
        to_track(net, tap_x + 0.5, tap_y + 0.5, 2)
        rect(NWELL, tap_x - 0.62, y + bottom[1] - 1.0, places[last][0] + 2.0, y + upper[3] + 1.0)
    return y_second + upper[3] + 1.0


def build():
    x0 = CHANNEL_RIGHT + 2.0
    y = 0.0

    # mirror, second stage and hold switch
    mirror = lambda source, drain: mos("nmosHV", 20, 2, 2, "d2", [source, drain, source])
    dummy_n = mos("nmosHV", 10, 2, 1, "vss", ["vss", "vss"])
    y, _ = row(y, [
        tap("vss", 10, "p"), dummy_n, mirror("s3", "d2"), mirror("s4", "x"), tap("vss", 10, "p"),
        mirror("s4", "x"), mirror("s3", "d2"), dummy_n, tap("vss", 10, "p"),
        mos("nmosHV", 32, 2, 8, "x", ["vss", "out"] * 4 + ["vss"]), tap("vss", 4, "p"),
        mos("nmosHV", 0.5, 10, 1, "en_n", ["x", "vss"]), tap("vss", 1, "p"),
    ], ["vss", "s3", "s4", "d2", "x", "out"], ["d2", "x", "en_n", "vss"], x0)

    # degeneration and miller resistors, miller capacitor beside them
    y_resistors = y
    y, right = row(y, [
        resistor("rppd", 1, 60, "s3", "vss"), resistor("rppd", 1, 60, "s4", "vss"),
        resistor("rppd", 1, 80, "x", "nz"),
    ], ["s3", "s4", "x"], ["vss", "nz"], x0, thick_oxide=False)
    capacitor(right + 8.0, y_resistors + 8.0, 55, "nz", "out")
    y += 1.0

    # bias diode, tail and output load
    load = mos("pmosHV", 64, 1, 16, "ib", ["vdda", "out"] * 8 + ["vdda"])
    y, _ = row(y, [
        tap("vdda", 4, "n"), mos("pmosHV", 4, 1, 1, "ib", ["vdda", "ib"]), tap("vdda", 4, "n"),
        mos("pmosHV", 64, 1, 16, "ib", ["vdda", "tail"] * 8 + ["vdda"]), tap("vdda", 4, "n"),
        load, tap("vdda", 4, "n"), load, tap("vdda", 4, "n"),
    ], ["vdda", "ib", "tail", "out"], ["ib"], x0)
    y += 1.0

    # input pair, interdigitated, in its own well on the tail
    m1 = mos("pmosHV", 40, 4, 2, "clamp", ["tail", "x", "tail"])
    m2 = mos("pmosHV", 40, 4, 2, "in", ["tail", "d2", "tail"])
    dummy_p = mos("pmosHV", 20, 4, 1, "tail", ["tail", "tail"])
    well = lambda: tap("tail", 20, "n")
    y, _ = row(y, [
        well(), dummy_p, m1, m2, well(), m1, m2, m1, well(), m2, m1, m2, well(), m1, m2, dummy_p, well(),
    ], ["tail", "x", "d2"], ["in", "tail", "clamp"], x0)
    y += 1.0

    # reset switch, feedback capacitor beside it
    y_switch = y
    y, right = row(y, [
        tap("vss", 3, "p"), mos("nmosHV", 3, 0.6, 1, "rst", ["in", "out"]), space(2.0),
        tap("vdda", 6, "n"), mos("pmosHV", 6, 0.5, 1, "rst_n", ["in", "out"]),
    ], ["in", "vss", "vdda", "out"], ["rst", "rst_n"], x0)
    capacitor(right + 8.0, y_switch + 3.5, 12.85, "in", "out")
    y += 3.0

    # feedback string
    y = feedback_string(x0 + 4.0, y + 1.0)

    # injection capacitor above the string, where the in track already runs up to its pin
    capacitor(x0 + 6.0, y + 4.0, 74.8, "in", "vinj")
    y += 4.0 + 74.8 + 2.0

    # channel tracks and port labels
    for net in TRACKS:
        points = track_points[net]
        x = track_x(net)
        low = min(p[0] for p in points)
        high = max(p[0] for p in points)
        if net in PORTS:
            high = max(high, y + 2.0)
        rect(M3, x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        for point, level in points:
            if level == 2:
                via(x, point, 2, 3)
            else:
                via(x, point, 3, level)
        if net in PORTS:
            rect(PIN[M3], x - 0.2, high - 1.0, x + 0.2, high + 0.2)
            top.add(gdstk.Label(net, (x, high - 0.4), layer=PIN[M3][0], texttype=PIN[M3][1]))


def picture(gds, png):
    import klayout.lay as klay
    view = klay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    (x0, y0), (x1, y1) = top.bounding_box()
    height = 900
    view.save_image(png, round(height * (x1 - x0) / (y1 - y0)) + 20, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/tia.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    build()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library.write_gds(args.out)
    if args.png:
        picture(args.out, args.png)


if __name__ == "__main__":
    main()
