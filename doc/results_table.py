#!/usr/bin/env python3
"""Datasheet results table from a sign-off run"""
import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
START = ".. results start"
END = ".. results end"

# Where each bench's figure comes from
SOURCES = {
    "adc": "transistors, extracted DAC",
    "dac_settle": "transistors, extracted DAC",
    "comparator_delay": "schematic",
    "comparator_offset": "schematic",
    "sampler_hold": "schematic",
    "model": "model",
    "model_check": "model and transistors, extracted DAC",
    "model_energy": "model",
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow": "routed netlist",
    "buffers_timing": "schematic",
}


def rows(paths):
    """Return every [[spec]] row of the configuration files, in order."""
    found = []
    for path in paths:
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    if not found:
        raise ValueError("no [[spec]] rows")
    return found


def values(path):
    """Return {row: {where: [values]}} from a run's values.csv."""
    table = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            value = float(entry["value"])
            table.setdefault(entry["row"], {}).setdefault(entry["where"], []).append(value)
    if not table:
        raise ValueError(f"{path}: no values")
    return table


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text + (" (stretch)" if row.get("stretch") else "")


def cell(row, found, corner):
    """Return the figure of one row at one corner, a statistic for sampled rows."""
    samples = [value for where, numbers in found.items() if where != corner
               and where.startswith(corner) for value in numbers]
    plain = found.get(corner, [])
    if row.get("samples"):
        # signoff gives a statistic under its own description, samples one by one
        summary = [(where, numbers[0]) for where, numbers in found.items()
                   if where.startswith(corner + ",")]
        if summary:
            where, value = summary[0]
            return f"{value:.3g} ({where.split(',', 1)[1].strip()})"
        if not samples:
            return ""
        worst = min(samples) if "min" in row else max(samples)
        return f"{worst:.4g}, worst of {len(samples)} samples"
    if not plain:
        return ""
    return f"{plain[0]:.4g}"


def table(paths, values_path):
    found = values(values_path)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - From"]
    for row in rows(paths):
        bench = row["figure"].split(".")[0]
        lines += [f"   * - {row['name']}", f"     - {limit(row)}"]
        lines += [f"     - {cell(row, found.get(row['name'], {}), corner)}"
                  for corner in CORNERS]
        lines.append(f"     - {SOURCES.get(bench, bench)}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/dunmerge")
    parser.add_argument("--document", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    options = parser.parse_args()
    configs = [os.path.join(ROOT, "signoff", "dunmerge.limits.toml"),
               os.path.join(ROOT, "signoff", "dunmerge.toml")]
    text = table(configs, os.path.join(options.run, "spec", "values.csv"))

    # Put the table between the document's markers
    with open(options.document) as handle:
        document = handle.read()
    if START not in document or END not in document:
        sys.exit(f"{options.document} has no {START} and {END} markers")
    head, rest = document.split(START, 1)
    _, tail = rest.split(END, 1)
    note = ("\n\n.. This table is written by doc/results_table.py from the run's values.csv;"
            " do not edit it by hand.\n\n")
    with open(options.document, "w") as handle:
        handle.write(head + START + note + text + "\n\n" + END + tail)
    print(f"wrote the results table into {options.document}")


if __name__ == "__main__":
    main()
