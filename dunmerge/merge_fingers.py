"""Finger merge of the extracted DAC."""

import argparse
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
DIFFUSION = ("ad", "as", "pd", "ps")
SIZES = ("w", "l", "nf") + DIFFUSION


class NetlistError(ValueError):
    pass


def number(text):
    """Read a SPICE number such as 0.42, 4.2e-7 or 420n."""
    lowered = text.lower()
    if lowered and lowered[-1] in SUFFIX:
        return float(lowered[:-1]) * SUFFIX[lowered[-1]]
    return float(lowered)


def digits(value):
    return f"{value:.6g}"


def logical_lines(text):
    """Join continuation lines, keeping the number of each line's first physical line."""
    lines = []
    for count, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {count}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((count, line))
    return lines


def read_mos(fields, where):
    """Return a MOS line's name, drain, gate, source, bulk, model and parameters."""
    positional = [field for field in fields if "=" not in field]
    pairs = [field for field in fields if "=" in field]
    if len(positional) != 6 or fields[:6] != positional:
        raise NetlistError(f"{where}: a MOS needs four nets and a model before its parameters")
    parameters = {}
    for pair in pairs:
        key, _, text = pair.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: cannot read parameter {pair!r}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: MOS {fields[0]} has no {key}")
    try:
        values = {key: number(parameters[key]) for key in SIZES if key in parameters}
    except ValueError as error:
        raise NetlistError(f"{where}: MOS {fields[0]} has a size that is not a number") from error
    if values["w"] <= 0 or values["l"] <= 0 or values.get("nf", 1) < 1:
        raise NetlistError(f"{where}: MOS {fields[0]} has no width, length or fingers")
    others = tuple(sorted((key, text) for key, text in parameters.items() if key not in SIZES))
    return positional, values, others


def check_plain(fields, where):
    """Check a capacitor or resistor line for two nets and a value."""
    if len(fields) < 4 or "=" in "".join(fields[:4]):
        raise NetlistError(f"{where}: {fields[0]} needs two nets and a value")
    try:
        number(fields[3])
    except ValueError as error:
        raise NetlistError(f"{where}: {fields[0]} has a value that is not a number") from error


def merge(text, source="input"):
    """Return the netlist with parallel MOS fingers merged and the fingers and devices counted."""
    if not text.strip():
        raise NetlistError(f"{source}: empty netlist")

    # read every line, keeping MOS fingers apart
    entries = []
    groups = {}
    subcircuits = 0
    for count, line in logical_lines(text):
        where = f"{source}:{count}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            entries.append(line)
            continue
        head = fields[0].lower()
        if head.startswith(".subckt"):
            subcircuits += 1
            entries.append(line)
        elif head in (".ends", ".end"):
            entries.append(line)
        elif head[0] in "cr":
            check_plain(fields, where)
            entries.append(line)
        elif head[0] == "x":
            if len(fields) < 3:
                raise NetlistError(f"{where}: cannot read instance {line!r}")
            model = next((field for field in fields[1:] if "=" not in field and MOS.match(field)), None)
            if model is None:
                entries.append(line)
                continue
            positional, values, others = read_mos(fields, where)
            name, drain, gate, source_net, bulk, model = positional
            # keep a multiplied device as it is
            if any(key in ("m", "mult") and value != "1" for key, value in others):
                entries.append(line)
                continue
            # Adjacent fingers share a diffusion, so drain and source swap from one to the
            # next and are keyed as an unordered pair.
            fingers = values.get("nf", 1)
            key = (model, gate, bulk, round(values["l"], 6), round(values["w"] / fingers, 6),
                   frozenset((drain, source_net)), others)
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source_net,
                               "fingers": []}
                entries.append(key)
            groups[key]["fingers"].append((drain, values))
            groups[key]["line"] = line
        else:
            raise NetlistError(f"{where}: cannot parse {line!r}")
    if subcircuits == 0:
        raise NetlistError(f"{source}: no subcircuit")

    # write merged devices in place of their first finger
    lines = []
    count_fingers = 0
    for entry in entries:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        group = groups[entry]
        count_fingers += len(group["fingers"])
        if len(group["fingers"]) == 1:
            lines.append(group["line"])
            continue
        # Book each finger's diffusion by net. The kit's models and the schematic take w as
        # the width of all nf fingers together.
        model, gate, bulk, length, _, _, others = entry
        total = {key: 0.0 for key in DIFFUSION}
        fingers = 0
        width = 0.0
        for drain, values in group["fingers"]:
            straight = drain == group["drain"]
            total["ad"] += values.get("ad" if straight else "as", 0.0)
            total["pd"] += values.get("pd" if straight else "ps", 0.0)
            total["as"] += values.get("as" if straight else "ad", 0.0)
            total["ps"] += values.get("ps" if straight else "pd", 0.0)
            fingers += values.get("nf", 1)
            width += values["w"]
        fingers = int(round(fingers))
        sizes = (f"w={digits(width)} l={digits(length)} nf={fingers} "
                 + " ".join(f"{key}={digits(total[key])}" for key in ("as", "ad", "ps", "pd")))
        extra = "".join(f" {key}={text}" for key, text in others)
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} "
                     f"{model} {sizes}{extra}")
    return "\n".join(lines) + "\n", count_fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of Magic's extraction.")
    parser.add_argument("netlist", help="Magic's flat extraction")
    parser.add_argument("output", help="merged netlist to write")
    arguments = parser.parse_args(argv)

    # read the extraction
    try:
        with open(arguments.netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {arguments.netlist}: {error.strerror}") from error

    # merge and write
    merged, fingers, devices = merge(text, arguments.netlist)
    header = (f"* Generated from Magic's extraction {arguments.netlist} by dunmerge.merge_fingers\n"
              f"* {fingers} MOS fingers merged into {devices} devices, every other line as extracted\n")
    with open(arguments.output, "w") as handle:
        handle.write(header + merged)
    print(f"{arguments.output}: {fingers} MOS fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
