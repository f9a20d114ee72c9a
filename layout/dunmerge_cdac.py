#!/usr/bin/env python3
"""Capacitive DAC layout"""
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "blocks"))
import generate_cdac as cdac  # noqa: E402

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
          "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
          "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met5": (72, 5)}

# Array pitch: a separate bottom plate needs 1.34 um from any other MIM top plate
UNIT = cdac.UNIT_UM
PITCH_X = UNIT + 1.6
PITCH_Y = UNIT + 1.9
MARGIN = 0.5
TRACK = 0.5
BUS_PITCH = 0.8

# Transistor rows
SD = cdac.SD_UM
GATE = 0.15
TRACK_PITCH = 0.6

cell = gdstk.Cell("dunmerge_cdac")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=number, datatype=kind))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def via12(x, y):
    square("via1", x, y, 0.15)


def via23(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.37)
    square("met3", x, y, 0.37)


def vertical(layer, x, y1, y2, width):
    """Run a wire from one via centre to another, ending 0.16 um past each."""
    box(layer, x - width / 2, min(y1, y2) - 0.16, x + width / 2, max(y1, y2) + 0.16)


# Unit placement

def placement():
    """Map every array position (column, row), ring included, to its bottom-plate net."""
    inner_columns, inner_rows = cdac.ARRAY_COLUMNS - 2, cdac.ARRAY_ROWS - 2
    quarter = {(0, 1): "p", (0, 2): "mb", (0, 3): "mb", (1, 0): "ma", (1, 1): "ma",
               (1, 2): "y", (1, 3): "y", (2, 0): "y", (2, 1): "y", (2, 2): "ma", (2, 3): "ma",
               (3, 0): "mb", (3, 1): "mb", (3, 2): "x", (3, 3): "x", (4, 0): "r", (4, 1): "r",
               (4, 2): "q2"}
    nets = {}
    for column in range(-1, inner_columns + 1):
        for row in range(-1, inner_rows + 1):
            nets[column, row] = "vss"
    last_column, last_row = inner_columns - 1, inner_rows - 1
    for (column, row), group in quarter.items():
        side, other = ("p", "n") if (column + row) % 2 == 0 else ("n", "p")
        nets[column, row] = f"bot_{side}_{group}"
        nets[last_column - column, last_row - row] = f"bot_{side}_{group}"
        nets[last_column - column, row] = f"bot_{other}_{group}"
        nets[column, last_row - row] = f"bot_{other}_{group}"

    # Q1 of each side beside the centre, fill below it
    nets[inner_columns // 2 - 1, inner_rows // 2] = "bot_p_q1"
    nets[inner_columns // 2, inner_rows // 2] = "bot_n_q1"
    return nets


def array_corner(column, row):
    return (column + 1) * PITCH_X, (row + 1) * PITCH_Y


def column_tracks(nets, column):
    """Return the x of each bottom-plate track under a column, vss first."""
    names = ["vss"] + sorted({net for (c, _), net in nets.items() if c == column} - {"vss"})
    x0, _ = array_corner(column, 0)
    return {name: x0 + 0.3 + index * TRACK for index, name in enumerate(names)}


def draw_array(nets, bus_y):
    """Draw the units, their straps down to the buses and the top-plate lines."""
    columns = sorted({c for c, _ in nets})
    rows = sorted({r for _, r in nets})
    inner = [c for c in columns if 0 <= c < columns[-1]]
    reach = {}
    for column in columns:
        tracks = column_tracks(nets, column)
        for name, x in tracks.items():
            top = max(array_corner(column, r)[1] for (c, r), net in nets.items()
                      if c == column and net == name) - 0.29
            vertical("met1", x, top, bus_y[name], 0.26)
            via12(x, bus_y[name])
            reach[name] = (min(reach.get(name, (x, x))[0], x), max(reach.get(name, (x, x))[1], x))

        for row in rows:
            x0, y0 = array_corner(column, row)
            net = nets[column, row]
            box("capm", x0, y0, x0 + UNIT, y0 + UNIT)
            box("met3", x0 - 0.14, y0 - MARGIN, x0 + UNIT + 0.14, y0 + UNIT + 0.14)
            via23(tracks[net], y0 - 0.29)
            via12(tracks[net], y0 - 0.29)
            if net == "vss":
                # short the dummy's top plate to its bottom plate
                middle = x0 + UNIT / 2
                square("via3", middle, y0 + 0.24, 0.2)
                square("via3", middle, y0 - 0.24, 0.2)
                box("met4", middle - 0.165, y0 - 0.405, middle + 0.165, y0 + 0.405)
            elif "_p_" in net:
                square("via3", x0 + 0.24, y0 + UNIT / 2, 0.2)
                box("met4", x0 - 0.5, y0 + 1.335, x0 + 0.405, y0 + 1.665)
            else:
                square("via3", x0 + UNIT - 0.24, y0 + UNIT / 2, 0.2)
                box("met4", x0 + UNIT - 0.405, y0 + 1.335, x0 + UNIT + 0.5, y0 + 1.665)

    # top-plate lines, p on the left of each column and n on the right
    _, ring_top = array_corner(0, rows[-1])
    low_y = array_corner(0, 0)[1] + 1.335
    bus_n = ring_top + UNIT + 2.0
    bus_p = bus_n + 3.2
    for side, bus in (("p", bus_p), ("n", bus_n)):
        ends = []
        for column in inner:
            x0, _ = array_corner(column, 0)
            left = x0 - 0.5 if side == "p" else x0 + UNIT + 0.2
            box("met4", left, low_y, left + 0.3, bus_p + 0.59)
            pad = left if side == "p" else left + 0.3 - 1.18
            box("met4", pad, bus - 0.59, pad + 1.18, bus + 0.59)
            square("via4", pad + 0.59, bus, 0.8)
            ends += [pad, pad + 1.18]
        box("met5", min(ends) - 0.12, bus - 0.8, max(ends) + 0.12, bus + 0.8)
        label("met5", f"top{side}", min(ends) + 0.8 if side == "p" else max(ends) - 0.8, bus)
    return reach


# Transistors

def transistor(x, base, device, top_pad):
    """Draw one MOS of several fingers with its diffusion edge at base.

    Returns the right edge and the (x, y) of the source, drain and gate contacts.
    """
    count, finger = cdac.fingers(device["w"])
    width = count * GATE + (count + 1) * SD
    top = base + finger
    implant = "nsdm" if device["kind"] == "nfet" else "psdm"
    box("diff", x, base, x + width, top)
    gate_x = x + SD / 2 + 2 * (GATE + SD)
    following = max(x + width + 0.4, x + 1.35)
    box(implant, x - 0.125, base - 0.125, following - 0.125, top + 0.125)

    # gates and their bar
    for index in range(count):
        left = x + SD + index * (GATE + SD)
        box("poly", left, base - 0.13, left + GATE, top + 0.2)
    box("poly", x + SD, top + 0.2, max(gate_x + 0.165, x + width - SD), top + 0.53)
    square("licon", gate_x, top + 0.365, 0.17)
    box("npc", gate_x - 0.2, top + 0.18, gate_x + 0.2, top + 0.55)
    box("li", gate_x - 0.125, top + 0.2, gate_x + 0.125, top + 0.53)
    square("mcon", gate_x, top + 0.365, 0.17)
    box("met1", gate_x - 0.145, top + 0.2, gate_x + 0.145, top + 0.53)

    # source and drain strips
    contacts = max(1, int((finger - 0.22 + 0.17) / 0.34 + 1e-6))
    first = snap(base + (finger - (2 * contacts - 1) * 0.17) / 2)
    middle = snap(base + finger / 2)
    strips = [x + SD / 2 + index * (GATE + SD) for index in range(count + 1)]
    for index, centre in enumerate(strips):
        for k in range(contacts):
            box("licon", centre - 0.085, first + k * 0.34, centre + 0.085, first + k * 0.34 + 0.17)
        if index % 2 == 0:
            box("li", centre - 0.085, base - 0.645, centre + 0.085, top - 0.03)
            square("mcon", centre, base - 0.48, 0.17)
        else:
            box("li", centre - 0.085, base + 0.03, centre + 0.085, top - 0.03)
            square("mcon", centre, middle, 0.17)
    sources, drains = strips[0::2], strips[1::2]
    box("met1", sources[0] - 0.145, base - 0.65, sources[-1] + 0.145, base - 0.31)
    box("met1", drains[0] - 0.145, middle - 0.17, drains[-1] + 0.145, middle + 0.17)
    for xy in ((sources[0], base - 0.48), (drains[0], middle), (gate_x, top + 0.365)):
        via12(*xy)
    top_pad.append(top + 0.53)
    return following, {"s": (sources[0], base - 0.48), "d": (drains[0], middle),
                            "g": (gate_x, top + 0.365)}


def tap_strip(kind, x1, x2, base):
    """Draw a substrate or well tap along a row, below its source bars."""
    implant = "psdm" if kind == "nfet" else "nsdm"
    box("tap", x1, base - 1.36, x2, base - 0.95)
    box(implant, x1 - 0.125, base - 1.485, x2 + 0.125, base - 0.825)
    box("li", x1, base - 1.32, x2, base - 0.99)
    box("met1", x1, base - 1.36, x2, base - 0.95)
    x = x1 + 0.2
    while x + 0.285 <= x2:
        square("licon", x + 0.085, base - 1.155, 0.17)
        square("mcon", x + 0.085, base - 1.155, 0.17)
        x += 0.5


def parse_driver(lines):
    """Return the ports and the transistors of one driver subcircuit."""
    ports = lines[0].split()[2:]
    devices = []
    for line in lines:
        if line.startswith("x"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            devices.append({"name": fields[0][1:], "d": fields[1], "g": fields[2], "s": fields[3],
                            "b": fields[4], "kind": fields[5].split("__")[1][:4],
                            "w": float(values["w"])})
    return ports, devices


def draw_driver(y, index, units, held, reach):
    """Draw one driver row at height y and return its track of every net.

    Each track spans its contacts and the x that reach gives for its net.
    """
    name = cdac.GROUPS[7 - index][0]
    lines = cdac.driver(units) if held else cdac.plain_driver(units)
    ports, devices = parse_driver(lines)
    outside = {"up": f"up{index}", "dn": f"dn{index}", "bot_p": f"bot_p_{name}",
               "bot_n": f"bot_n_{name}"}
    rename = {port: outside.get(port, port) for port in ports}
    base = y + 1.5
    contacts = []
    top_pad = []

    # p-side switches, decode, n-side switches, each in an NMOS and a PMOS run
    def part(kind, where):
        return [d for d in devices if d["kind"] == kind and where(d)]

    def switch(side):
        return lambda d: f"bot_{side}" in (d["d"], d["s"])

    def decode(d):
        return not switch("p")(d) and not switch("n")(d)

    # Place the input stages where the PMOS and NMOS runs meet, the line's inverters
    # innermost, so each line's track stays a few contacts long.
    stage = ["up_in", "dn_in", "up_bar", "dn_bar"]

    def order(kind):
        members = part(kind, decode)
        inputs = sorted((d for d in members if d["name"][:-2] in stage),
                        key=lambda d: stage.index(d["name"][:-2]))
        rest = [d for d in members if d not in inputs]
        return rest + inputs if kind == "pfet" else inputs[::-1] + rest

    runs = [("nfet", part("nfet", switch("p"))),
            ("pfet", part("pfet", switch("p")) + order("pfet")),
            ("nfet", order("nfet") + part("nfet", switch("n"))),
            ("pfet", part("pfet", switch("n")))]
    x = 0.1
    for kind, members in runs:
        well = x
        start = x + (1.4 if kind == "nfet" else 1.0)
        x = start
        for device in members:
            x, pins = transistor(x, base, device, top_pad)
            contacts += [(rename.get(device[t], f"{name}_{device[t]}"), *pins[t]) for t in "sdg"]
        tap_strip(kind, start - 1.0 if kind == "nfet" else start - 0.7, x - 0.4, base)
        tap_x = start - 0.8 if kind == "nfet" else start - 0.5
        via12(tap_x, base - 1.155)
        contacts.append(("vss" if kind == "nfet" else "vdd", tap_x, base - 1.155))
        x += 0.2
        if kind == "pfet":
            box("nwell", well, base - 1.6, x, max(top_pad) + 0.2)
    end = x

    # one met1 track for every net, met2 from each contact up to its track
    nets = list(dict.fromkeys(["vss", "vdd", "vref", "vcm"] + [c[0] for c in contacts]))
    first = max(top_pad) + 0.6
    tracks = {net: first + k * TRACK_PITCH for k, net in enumerate(nets)}
    for net, track_y in tracks.items():
        xs = [cx for n, cx, _ in contacts if n == net] + reach.get(net, [])
        box("met1", min(xs) - 0.2, track_y - 0.13, max(xs) + 0.2, track_y + 0.13)
    for net, cx, cy in contacts:
        vertical("met2", cx, cy, tracks[net], 0.26)
        via12(cx, tracks[net])
    for port in ("up", "dn"):
        net = rename[port]
        label("met1", net, min(cx for n, cx, _ in contacts if n == net), tracks[net])
    return tracks, end, tracks[nets[-1]] + 0.6


def dry_run(function, *args):
    """Call a drawing function on a scratch cell, to learn its size."""
    global cell
    kept, cell = cell, gdstk.Cell("scratch")
    try:
        return function(*args)
    finally:
        cell = kept


def main():
    nets = placement()
    bus_nets = ["vss"] + [f"bot_{side}_{name}" for side in "pn" for name, _, _ in cdac.GROUPS]
    bus_y = {net: -2.5 - k * BUS_PITCH for k, net in enumerate(bus_nets)}
    reach = draw_array(nets, bus_y)

    # drivers stacked below the buses, bottom plates rising on their left
    rise_x = {net: -1.0 - k * 1.2 for k, net in enumerate(bus_nets)}
    rows = [dry_run(draw_driver, 0, 7 - k, units, held, {})
            for k, (_, units, held) in enumerate(cdac.GROUPS)]
    common = ["vss", "vdd", "vref", "vcm", "hold"]
    common_x = {net: max(row[1] for row in rows) + 1.0 + k * 0.6 for k, net in enumerate(common)}
    ends = {net: [x] for net, x in rise_x.items()}
    for net, x in common_x.items():
        ends[net] = ends.get(net, []) + [x]
    y = bus_y[bus_nets[-1]] - 2.0
    seen = {}
    for k, (name, units, held) in enumerate(cdac.GROUPS):
        y -= rows[k][2]
        tracks, _, _ = draw_driver(y, 7 - k, units, held, ends)
        y -= 1.0
        for net in (f"bot_p_{name}", f"bot_n_{name}") + (("vss",) if k == 0 else ()):
            via12(rise_x[net], tracks[net])
            via23(rise_x[net], tracks[net])
            vertical("met3", rise_x[net], tracks[net], bus_y[net], 0.4)
            via23(rise_x[net], bus_y[net])
        for net in common:
            if net in tracks:
                via12(common_x[net], tracks[net])
                seen[net] = (min(seen.get(net, (tracks[net],) * 2)[0], tracks[net]),
                             max(seen.get(net, (tracks[net],) * 2)[1], tracks[net]))
    for net, (low, high) in seen.items():
        vertical("met2", common_x[net], low, high, 0.26)
        label("met2", net, common_x[net], low)

    # bottom-plate buses
    for net in bus_nets:
        box("met2", rise_x[net] - 0.25, bus_y[net] - 0.15, reach[net][1] + 0.2, bus_y[net] + 0.15)

    library = gdstk.Library("dunmerge_cdac", unit=1e-6, precision=1e-9)
    library.add(cell)
    path = os.path.join(ROOT, "build", "gds", "dunmerge_cdac.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
