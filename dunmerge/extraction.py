"""Capacitances of the extracted DAC."""

import argparse
import importlib.util
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "extracted", "dunmerge_cdac.spice")
MIM = "sky130_fd_pr__cap_mim_m3_1"
MATCH_PCT = 0.5
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def generator():
    """Load the DAC netlist generator, which holds the groups and the unit's area term."""
    path = os.path.join(ROOT, "blocks", "generate_cdac.py")
    spec = importlib.util.spec_from_file_location("generate_cdac", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def value(text):
    """Read a SPICE number such as 1.2e-15 or 1.2f."""
    text = text.lower()
    if text and text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def read(path=NETLIST):
    """Return the parasitic capacitors (a, b, farads) and MIM units (top, bottom, w, l)."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt dunmerge_cdac ") for line in lines):
        raise ValueError(f"{path}: no dunmerge_cdac subcircuit")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ValueError(f"{path}: the subcircuit has no .ends")
    capacitors, units = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            if fields[0][0] in "cC":
                capacitors.append((fields[1], fields[2], value(fields[3])))
            elif fields[0][0] in "xX" and MIM in fields:
                sizes = dict(field.split("=") for field in fields if "=" in field)
                units.append((fields[1], fields[2], value(sizes["w"]), value(sizes["l"])))
        except (IndexError, KeyError, ValueError) as error:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from error
    if not capacitors or not units:
        raise ValueError(f"{path}: no parasitic capacitors or no MIM units")
    return capacitors, units


def wiring(capacitors):
    """Sum the parasitic capacitance on every net, couplings counted on both nets."""
    totals = {}
    for first, second, farads in capacitors:
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def top_plates(path=NETLIST):
    """Return each top plate's MIM units, wiring and total, in fF."""
    capacitors, units = read(path)
    totals = wiring(capacitors)
    mim_ff = generator().mim_ff
    plates = {}
    for net in ("topp", "topn"):
        mine = [mim_ff(w, l) for top, _, w, l in units if top == net]
        if not mine or net not in totals:
            raise ValueError(f"{path}: {net} has no units or no wiring")
        plates[net] = {"units": len(mine), "mim_ff": sum(mine),
                       "wiring_ff": totals[net] * 1e15,
                       "total_ff": sum(mine) + totals[net] * 1e15}
    return plates


def mismatch_pct(plates):
    """Return the difference of the two top plates in percent of their mean."""
    p, n = plates["topp"]["total_ff"], plates["topn"]["total_ff"]
    return 100 * abs(p - n) / ((p + n) / 2)


def straps_from(path=NETLIST, groups=None):
    """Return the bottom-plate wiring in fF by (group, side), of every group by default."""
    if groups is None:
        groups = [group for group, _, _ in generator().GROUPS]
    capacitors, _ = read(path)
    totals = wiring(capacitors)
    result = {}
    for group in groups:
        for side in "pn":
            net = f"bot_{side}_{group}"
            if net not in totals:
                raise ValueError(f"{path}: no wiring on {net}")
            result[group, side] = totals[net] * 1e15
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--groups", nargs="+", help="groups to report, all by default")
    args = parser.parse_args(argv)
    print(f"reading {args.netlist}")
    plates = top_plates(args.netlist)
    for net, plate in plates.items():
        print(f"{net}_ff = {plate['total_ff']:.2f}  ({plate['units']} units, "
              f"{plate['mim_ff']:.2f} fF MIM, {plate['wiring_ff']:.2f} fF wiring)")
    difference = mismatch_pct(plates)
    print(f"top_mismatch_pct = {difference:.3f}")
    for (group, side), farads in straps_from(args.netlist, args.groups).items():
        print(f"strap_{side}_{group}_ff = {farads:.2f}")
    if difference > MATCH_PCT:
        print(f"top plates differ by more than {MATCH_PCT}%")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
