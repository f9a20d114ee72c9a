"""Capacitance of each net in a flat netlist."""

import argparse
import sys

from dunmerge.merge_fingers import MOS, NetlistError, check_plain, logical_lines, number, \
    read_mos

MIM = "sky130_fd_pr__cap_mim_m3_1"
TOLERANCE = 0.005
KINDS = ("capacitance_f", "mim_um2", "junction_um2", "junction_perimeter_um")


def totals(text, source="input"):
    """Return {net: {kind: total}} of a flat netlist.

    A capacitor counts in full on each of its two nets, a MIM unit by its area on each plate,
    and a MOS by its drain and source junctions. Ground-like nets are counted too.
    """
    nets = {}

    def add(net, kind, value):
        entry = nets.setdefault(net, dict.fromkeys(KINDS, 0.0))
        entry[kind] += value

    subcircuits = 0
    for count, line in logical_lines(text):
        where = f"{source}:{count}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head.startswith(".subckt"):
            subcircuits += 1
        elif head in (".ends", ".end"):
            continue
        elif head[0] == "c":
            check_plain(fields, where)
            for net in fields[1:3]:
                add(net, "capacitance_f", number(fields[3]))
        elif head[0] == "r":
            check_plain(fields, where)
        elif head[0] == "x":
            positional = [field for field in fields if "=" not in field]
            if MIM in positional:
                if len(positional) != 4 or positional[3] != MIM:
                    raise NetlistError(f"{where}: a MIM unit needs two nets and its model")
                sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
                try:
                    area = number(sizes["w"]) * number(sizes["l"])
                except (KeyError, ValueError) as error:
                    raise NetlistError(f"{where}: MIM unit {fields[0]} has no size") from error
                for net in positional[1:3]:
                    add(net, "mim_um2", area)
            elif any(MOS.match(field) for field in positional[1:]):
                (_, drain, _, source_net, _, _), values, _ = read_mos(fields, where)
                add(drain, "junction_um2", values.get("ad", 0.0))
                add(drain, "junction_perimeter_um", values.get("pd", 0.0))
                add(source_net, "junction_um2", values.get("as", 0.0))
                add(source_net, "junction_perimeter_um", values.get("ps", 0.0))
            else:
                raise NetlistError(f"{where}: unknown instance {fields[0]}")
        else:
            raise NetlistError(f"{where}: cannot parse {line!r}")
    if subcircuits == 0:
        raise NetlistError(f"{source}: no subcircuit")
    return nets


def differences(simulated, extracted, tolerance=TOLERANCE):
    """Return (net, kind, simulated, extracted) for every total that differs by more than tolerance.

    A net missing from either netlist differs in every kind that the other gives it.
    """
    found = []
    for net in sorted(set(simulated) | set(extracted)):
        ours = simulated.get(net, dict.fromkeys(KINDS, 0.0))
        theirs = extracted.get(net, dict.fromkeys(KINDS, 0.0))
        for kind in KINDS:
            scale = max(abs(ours[kind]), abs(theirs[kind]))
            if scale > 0 and abs(ours[kind] - theirs[kind]) > tolerance * scale:
                found.append((net, kind, ours[kind], theirs[kind]))
    return found


def read(path):
    try:
        with open(path) as handle:
            return totals(handle.read(), path)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare each net's capacitance in two netlists.")
    parser.add_argument("simulated", help="the netlist that the benches simulate")
    parser.add_argument("extracted", help="Magic's extraction")
    arguments = parser.parse_args(argv)
    simulated, extracted = read(arguments.simulated), read(arguments.extracted)
    found = differences(simulated, extracted)
    for net, kind, ours, theirs in found:
        print(f"{net} {kind}: {ours:.6g} simulated, {theirs:.6g} extracted")
    print(f"{len(simulated)} nets compared, {len(found)} totals off by more than "
          f"{TOLERANCE * 100:g}%")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        sys.exit(f"net_capacitance: {error}")
