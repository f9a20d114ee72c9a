#!/usr/bin/env python3
"""Capacitive DAC netlist generator."""
import csv
import math
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GROUPS = [("ma", 8, True), ("mb", 8, True), ("y", 8, False), ("x", 4, False),
          ("p", 2, False), ("q1", 1, False), ("q2", 2, False), ("r", 4, False)]

# driver classes by group size for a 2 um unit: switch widths, then decode gate widths (NMOS, PMOS)
# The 8-unit class has decode gates 1.5 times its first cut, because 20 to 30 fF of drawn wiring
# on each decode node of Ma and Mb took the extracted step to 0.80 ns at ss_hot. Twice the first
# cut gave 0.654 ns with the line input stages and 1.5 times gives 0.660 ns, for 50 uW less at tt.
BASE_SIZES = {
    8: dict(wref=9.0, wss=3.0, wcm_n=10.5, wcm_p=3.6, nand_n=1.95, nand_p=1.65, n3_n=3.9,
            n3_p=1.95, nor_n=1.2, nor_p=4.8, oai_n=3.9, oai_p=3.9, inv_n=1.65, inv_p=3.3),
    4: dict(wref=4.5, wss=1.5, wcm_n=5.3, wcm_p=1.8, nand_n=0.8, nand_p=0.65, n3_n=1.3, n3_p=0.8,
            nor_n=0.55, nor_p=1.6, oai_n=1.3, oai_p=1.3, inv_n=0.55, inv_p=1.1),
    2: dict(wref=2.25, wss=0.75, wcm_n=2.7, wcm_p=0.9, nand_n=0.55, nand_p=0.55, n3_n=0.8,
            n3_p=0.55, nor_n=0.55, nor_p=0.8, oai_n=0.8, oai_p=0.8, inv_n=0.55, inv_p=1.1),
    1: dict(wref=1.1, wss=0.42, wcm_n=1.3, wcm_p=0.5, nand_n=0.42, nand_p=0.42, n3_n=0.42,
            n3_p=0.42, nor_n=0.42, nor_p=0.42, oai_n=0.42, oai_p=0.42, inv_n=0.42, inv_p=0.84),
}

# Unit capacitor, the kit's MIM area term on the drawn size grown by 0.15 um
# A 3 um unit in place of 2 um raises the input-referred LSB, which the sampler and
# comparator gates on the top plate had cut to 29.6 mV at typical.
UNIT_UM = 3.0


def mim_ff(w, l):
    return 2.0 * (w + 0.15) * (l + 0.15)


CU = mim_ff(UNIT_UM, UNIT_UM)
BASE_CU = mim_ff(2.0, 2.0)

# Scale every width with the unit, so each group keeps its time constants
SIZES = {units: {key: max(0.42, round(width * CU / BASE_CU, 2)) for key, width in sizes.items()}
         for units, sizes in BASE_SIZES.items()}
C_TOP = 1.2 * 37 * CU
# Drawn array, ring and fill included, and the transistor finger limit
ARRAY_COLUMNS = 12
ARRAY_ROWS = 10
DUMMIES = (ARRAY_COLUMNS * ARRAY_ROWS - 2 * 37) // 2
FINGER_UM = 4.0
SD_UM = 0.29
GRID_UM = 0.005
RON = {"ref": 5094, "ss": 1099, "cm": 7046}
CGG = {"nfet": 1.1, "pfet": 1.3}
# Gate that a logic line may see, so that its cell meets the logic's delay budget
LINE_LIMIT_FF = 15.0


def delay_ps(wn, load):
    """Inverter delay at ss_hot for the nearest table width at or below wn."""
    path = os.path.join(ROOT, "sizing/tables/delay_ss_hot.csv")
    with open(path) as handle:
        rows = [r for r in csv.DictReader(line for line in handle if not line.startswith("#"))]
    widths = sorted({float(r["wn_um"]) for r in rows})
    width = max([w for w in widths if w <= wn + 1e-9] or widths[:1])
    points = sorted((float(r["load_ff"]), float(r["tp_ps"])) for r in rows
                    if float(r["wn_um"]) == width)
    for (l0, t0), (l1, t1) in zip(points, points[1:]):
        if load <= l1:
            return width, t0 + (t1 - t0) * (load - l0) / (l1 - l0)
    return width, points[-1][1]


def table_widths():
    path = os.path.join(ROOT, "sizing/tables/delay_ss_hot.csv")
    with open(path) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return sorted({float(r["wn_um"]) for r in rows})


def inverter_ff(wn):
    return wn * CGG["nfet"] + 2 * wn * CGG["pfet"]


def input_stage(load, bar_load):
    """Size the two inverters between a line and its decode gates.

    The second inverter drives load fF and the first drives it and bar_load fF of gates
    that take the inverted line. The first takes the widest table row that keeps the
    line at or under the limit, and the second the row with the least delay through both.
    """
    widths = table_widths()
    first = max(w for w in widths if inverter_ff(w) <= LINE_LIMIT_FF)
    delays = {w: delay_ps(first, inverter_ff(w) + bar_load + 1)[1] + delay_ps(w, load + 1)[1]
              for w in widths}
    second = min(delays, key=delays.get)
    return first, second


def fingers(w):
    """Return the finger count and finger width that the layout draws for a width."""
    count = max(1, math.ceil(w / FINGER_UM - 1e-9))
    return count, round(w / count / GRID_UM) * GRID_UM


def mos(name, d, g, s, b, kind, w, l=0.15):
    count, finger = fingers(w)
    sources = count // 2 + 1
    drains = (count + 1) // 2
    geo = (f"as={sources*SD_UM*finger:.4g} ad={drains*SD_UM*finger:.4g} "
           f"ps={sources*2*(finger+SD_UM):.4g} pd={drains*2*(finger+SD_UM):.4g}")
    if count > 1:
        geo = f"nf={count} " + geo
    return (f"x{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={count*finger:.4g} l={l:g} "
            f"{geo}")


def gate_reason(kind, equivalent, load):
    if equivalent < 0.42:
        return f"* near-minimum widths, {load:.0f} fF load"
    width, tp = delay_ps(equivalent, load)
    if kind == "Inverter":
        return (f"* {tp:.0f} ps into {load:.0f} fF at ss_hot (delay table, {width:g} um row)")
    return (f"* {kind} acts as a {equivalent:.2g} um inverter, {tp:.0f} ps into "
            f"{load:.0f} fF at ss_hot (delay table, {width:g} um row)")


def line_stages(load, bar_load=0.0):
    """Return the input stages of the up and dn lines, ahead of a decode of load fF."""
    first, second = input_stage(load, bar_load)
    first_load = inverter_ff(second) + bar_load + 1
    _, first_tp = delay_ps(first, first_load)
    _, second_tp = delay_ps(second, load + 1)
    out = []
    for line in ("up", "dn"):
        out.append(f"* input stage of {line}, so the line sees {inverter_ff(first):.1f} fF of gate")
        out.append(f"* {first_tp:.0f} ps into {first_load:.0f} fF at ss_hot "
                   f"(delay table, {first:g} um row)")
        out.append(mos(f"{line}_bar_n", f"{line}_bar", line, "vss", "vss", "nfet", first))
        out.append(mos(f"{line}_bar_p", f"{line}_bar", line, "vdd", "vdd", "pfet", 2 * first))
        out.append(f"* {second_tp:.0f} ps into the {load + 1:.0f} fF decode at ss_hot "
                   f"(delay table, {second:g} um row)")
        out.append(mos(f"{line}_in_n", f"{line}_in", f"{line}_bar", "vss", "vss", "nfet", second))
        out.append(mos(f"{line}_in_p", f"{line}_in", f"{line}_bar", "vdd", "vdd", "pfet",
                       2 * second))
        out.append("")
    return out


def switches(s, series, side, ref_gate, ss_gate):
    """Return the vref, vss and vcm switches of one side of a driver."""
    r_ref = RON["ref"] / s["wref"]
    r_ss = RON["ss"] / s["wss"]
    r_cm = RON["cm"] / s["wcm_n"]
    return [
        f"* {side}-side switches",
        f"* {r_ref/1000:.2g} kohm to vref at ss_hot (switch table), "
        f"tau {r_ref*series*1e-3:.0f} ps on {series:.0f} fF",
        mos(f"ref_{side}", f"bot_{side}", ref_gate, "vref", "vdd", "pfet", s["wref"]),
        f"* {r_ss/1000:.2g} kohm to vss, tau {r_ss*series*1e-3:.0f} ps",
        mos(f"ss_{side}", f"bot_{side}", ss_gate, "vss", "vss", "nfet", s["wss"]),
        f"* {r_cm/1000:.2g} kohm at vcm, tau {r_cm*series*1e-3:.0f} ps",
        "* Plates held at vcm absorb each top-plate step through this switch, so it is",
        "* as strong as the vref side. It sets the settling tail at ss_cold.",
        mos(f"cm_{side}n", f"bot_{side}", "cm", "vcm", "vss", "nfet", s["wcm_n"]),
        mos(f"cm_{side}p", f"bot_{side}", "cmb", "vcm", "vdd", "pfet", s["wcm_p"]),
    ]


def loads(units):
    """Return a driver class's sizes, the group's series capacitance and its gate loads in fF."""
    s = SIZES[units]
    group = units * CU
    series = group * (1 - group / C_TOP)
    ref_load = s["wref"] * CGG["pfet"] + 1
    ss_load = s["wss"] * CGG["nfet"] + 1
    cm_load = s["wcm_n"] * CGG["nfet"] + s["inv_n"] + s["inv_p"] + 1
    return s, series, ref_load, ss_load, cm_load


def driver(units):
    s, series, ref_load, ss_load, cm_load = loads(units)
    out = [f".subckt dunmerge_cdac_driver{units} up dn hold bot_p bot_n vref vcm vdd vss", ""]
    decode = (s["nand_n"] + s["n3_n"] + s["nor_n"] + s["oai_n"]) * CGG["nfet"] \
        + (s["nand_p"] + s["n3_p"] + s["nor_p"] + s["oai_p"]) * CGG["pfet"]
    out += line_stages(decode, s["n3_n"] * CGG["nfet"] + s["n3_p"] * CGG["pfet"])

    out.append("* gate up and dn with hold for the vss gates")
    out.append(gate_reason("Stack of two", s["nand_n"] / 2, s["nor_n"] + s["nor_p"] + 1))
    for sig, inv in (("up_in", "upb"), ("dn_in", "dnb")):
        out.append(mos(f"{inv}_n1", inv, sig, f"{inv}_s", "vss", "nfet", s["nand_n"]))
        out.append(mos(f"{inv}_n2", f"{inv}_s", "hold", "vss", "vss", "nfet", s["nand_n"]))
        out.append(mos(f"{inv}_p1", inv, sig, "vdd", "vdd", "pfet", s["nand_p"]))
        out.append(mos(f"{inv}_p2", inv, "hold", "vdd", "vdd", "pfet", s["nand_p"]))
    out.append("")

    for side, line, other, thereb in (("p", "up", "dn", "dnb"), ("n", "dn", "up", "upb")):
        here, other_bar = f"{line}_in", f"{other}_bar"
        out.append(f"* {side}-side vref gate, low for {line} and not {other}")
        out.append("* The other line comes straight from its first inverter, since hold is in")
        out.append("* the stack already. Its hold gate would cost two stages more.")
        out.append(gate_reason("Stack of three", s["n3_n"] / 3, ref_load))
        g = f"{side}_refb"
        out.append(mos(f"{g}_n1", g, here, f"{g}_s1", "vss", "nfet", s["n3_n"]))
        out.append(mos(f"{g}_n2", f"{g}_s1", "hold", f"{g}_s2", "vss", "nfet", s["n3_n"]))
        out.append(mos(f"{g}_n3", f"{g}_s2", other_bar, "vss", "vss", "nfet", s["n3_n"]))
        out.append(mos(f"{g}_p1", g, here, "vdd", "vdd", "pfet", s["n3_p"]))
        out.append(mos(f"{g}_p2", g, "hold", "vdd", "vdd", "pfet", s["n3_p"]))
        out.append(mos(f"{g}_p3", g, other_bar, "vdd", "vdd", "pfet", s["n3_p"]))
        out.append("")
        out.append(f"* {side}-side vss gate, high for {other} and not {line}")
        out.append(gate_reason("PMOS stack", s["nor_p"] / 4, ss_load))
        g = f"{side}_ss"
        out.append(mos(f"{g}_n1", g, thereb, "vss", "vss", "nfet", s["nor_n"]))
        out.append(mos(f"{g}_n2", g, here, "vss", "vss", "nfet", s["nor_n"]))
        out.append(mos(f"{g}_p1", f"{g}_s", thereb, "vdd", "vdd", "pfet", s["nor_p"]))
        out.append(mos(f"{g}_p2", g, here, f"{g}_s", "vdd", "pfet", s["nor_p"]))
        out.append("")

    out.append("* vcm gates, off while either line is high")
    out.append("* One stage after the input stages, so vcm opens as the vref switch closes.")
    out.append(gate_reason("Pull-down stack", s["oai_n"] / 2, cm_load))
    out.append(mos("cm_n1", "cm", "hold", "cm_s", "vss", "nfet", s["oai_n"]))
    out.append(mos("cm_n2", "cm_s", "up_in", "vss", "vss", "nfet", s["oai_n"]))
    out.append(mos("cm_n3", "cm_s", "dn_in", "vss", "vss", "nfet", s["oai_n"]))
    out.append(mos("cm_p1", "cm", "hold", "vdd", "vdd", "pfet", s["oai_p"]))
    out.append(mos("cm_p2", "cm_m", "up_in", "vdd", "vdd", "pfet", s["oai_p"]))
    out.append(mos("cm_p3", "cm", "dn_in", "cm_m", "vdd", "pfet", s["oai_p"]))
    out.append(mos("cmb_n", "cmb", "cm", "vss", "vss", "nfet", s["inv_n"]))
    out.append(mos("cmb_p", "cmb", "cm", "vdd", "vdd", "pfet", s["inv_p"]))
    out.append("")

    for side in ("p", "n"):
        out += switches(s, series, side, f"{side}_refb", f"{side}_ss")
        out.append("")
    out.append(f".ends dunmerge_cdac_driver{units}")
    return out


def plain_driver(units):
    """Driver for a group that leaves vcm once, so it needs no hold and no interlock."""
    s, series, ref_load, ss_load, cm_load = loads(units)
    invert_n = max(0.42, round(s["n3_n"] / 3, 2))
    buffer_p = max(0.42, round(s["nor_p"] / 2, 2))
    nor_n = max(0.42, round(s["oai_n"] / 2, 2))
    out = [f".subckt dunmerge_cdac_plain{units} up dn bot_p bot_n vref vcm vdd vss", ""]
    decode = (invert_n + nor_n) * CGG["nfet"] + (s["n3_p"] + s["oai_p"]) * CGG["pfet"]
    out += line_stages(decode)

    for line, bar, buffered in (("up", "upb", "upd"), ("dn", "dnb", "dnd")):
        out.append(f"* invert {line} for the vref switch of its side")
        out.append(gate_reason("Inverter", invert_n, ref_load + s["nor_n"] + s["nor_p"]))
        out.append(mos(f"{bar}_n", bar, f"{line}_in", "vss", "vss", "nfet", invert_n))
        out.append(mos(f"{bar}_p", bar, f"{line}_in", "vdd", "vdd", "pfet", s["n3_p"]))
        out.append(f"* buffer {line} for the vss switch of the other side")
        out.append(gate_reason("Inverter", buffer_p / 2, ss_load))
        out.append(mos(f"{buffered}_n", buffered, bar, "vss", "vss", "nfet", s["nor_n"]))
        out.append(mos(f"{buffered}_p", buffered, bar, "vdd", "vdd", "pfet", buffer_p))
        out.append("")

    out.append("* vcm gates, off while either line is high")
    out.append("* One stage after the input stages, so vcm opens as the vref switch closes.")
    out.append("* The vss switches close one stage later.")
    out.append(gate_reason("NOR", nor_n, cm_load))
    out.append(mos("cm_n1", "cm", "up_in", "vss", "vss", "nfet", nor_n))
    out.append(mos("cm_n2", "cm", "dn_in", "vss", "vss", "nfet", nor_n))
    out.append(mos("cm_p1", "cm_m", "up_in", "vdd", "vdd", "pfet", s["oai_p"]))
    out.append(mos("cm_p2", "cm", "dn_in", "cm_m", "vdd", "pfet", s["oai_p"]))
    out.append(mos("cmb_n", "cmb", "cm", "vss", "vss", "nfet", s["inv_n"]))
    out.append(mos("cmb_p", "cmb", "cm", "vdd", "vdd", "pfet", s["inv_p"]))
    out.append("")

    for side, bar, buffered in (("p", "upb", "dnd"), ("n", "dnb", "upd")):
        out += switches(s, series, side, bar, buffered)
        out.append("")
    out.append(f".ends dunmerge_cdac_plain{units}")
    return out


def main():
    lines = ["* Capacitive DAC",
             "* generated by blocks/generate_cdac.py; edit the generator, not this file", ""]
    lines += driver(8) + [""]
    for units in (8, 4, 2, 1):
        lines += plain_driver(units) + [""]
    ups = " ".join(f"up{i}" for i in range(7, -1, -1))
    dns = " ".join(f"dn{i}" for i in range(7, -1, -1))
    lines.append(f".subckt dunmerge_cdac topp topn {ups}")
    lines.append(f"+ {dns} hold vref vcm vdd vss")
    lines.append("")
    lines.append("* bottom-plate drivers")
    lines.append("* Ma and Mb move only while hold is high and sit at vcm otherwise. They also move")
    lines.append("* from up to down, so their drivers interlock: up and dn high together open every")
    lines.append("* switch, and the plates float with no path between vref, vcm and vss. The other")
    lines.append("* groups only ever leave vcm once, and the logic never raises both of their lines.")
    for index, (name, units, held) in zip(range(7, -1, -1), GROUPS):
        if held:
            lines.append(f"xdrive_{name} up{index} dn{index} hold bot_p_{name} bot_n_{name} "
                         f"vref vcm vdd vss dunmerge_cdac_driver{units}")
        else:
            lines.append(f"xdrive_{name} up{index} dn{index} bot_p_{name} bot_n_{name} "
                         f"vref vcm vdd vss dunmerge_cdac_plain{units}")
    lines.append("")
    for side in ("p", "n"):
        lines.append(f"* {side}-side units")
        for name, units, _ in GROUPS:
            for k in range(1, units + 1):
                lines.append(f"xc{side}_{name}_{k} top{side} bot_{side}_{name} "
                             f"sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM:g} l={UNIT_UM:g}")
        lines.append("")
    lines.append("* dummy ring and fill")
    lines.append("* Both plates of every dummy are on vss, so they carry no signal charge.")
    lines.append("* Wire loads come from the extracted layout.")
    for side in ("p", "n"):
        for k in range(1, DUMMIES + 1):
            lines.append(f"xd{side}_{k} vss vss sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM:g} l={UNIT_UM:g}")
    lines.append(".ends dunmerge_cdac")
    path = os.path.join(ROOT, "blocks", "dunmerge_cdac.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
