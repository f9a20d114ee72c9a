"""Comparator offset spread in LSB."""

import argparse
import os
import re
import sys

import numpy as np

PERCENTILE = 95
CYCLES = (1, 2, 3)

# Figures that the comparator_offset bench prints for each sample
FIGURES = {
    "low": "offset_mv",
    "high": "offset_high_mv",
    1: "offset_mid_mv",
    2: "offset_mid2_mv",
    3: "offset_mid3_mv",
}

DEFAULT_FOLDER = os.path.join("build", "signoff", "dunmerge.sim.comparator_offset", "spec",
                              "comparator_offset")


def offsets(values, name):
    """Return one comparator's offset samples in mV, failing on an empty or garbled set."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a list of offsets, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: an offset is not finite")
    return array


def cycle_spread_mv(low, middle, high):
    """Return the 95th percentile over every (low, middle, high) sample of the largest offset
    difference, max(low, middle, high) - min(low, middle, high)."""
    low = offsets(low, "low")[:, None, None]
    middle = offsets(middle, "middle")[None, :, None]
    high = offsets(high, "high")[None, None, :]
    largest = np.maximum(np.maximum(low, middle), high)
    smallest = np.minimum(np.minimum(low, middle), high)
    return float(np.percentile(largest - smallest, PERCENTILE, method="linear"))


def spread_lsb(low, high, middle, lsb_mv):
    """Return the worst cycle's offset spread in LSB and each cycle's, {cycle: LSB}.

    middle holds the middle comparator's samples at cycle 1's, 2's and 3's common modes.
    """
    lsb_mv = float(lsb_mv)
    if not np.isfinite(lsb_mv) or lsb_mv <= 0:
        raise ValueError(f"lsb_mv must be a positive number, got {lsb_mv}")
    if len(middle) != len(CYCLES):
        raise ValueError(f"expected middle offsets for {len(CYCLES)} cycles, got {len(middle)}")
    cycles = {cycle: cycle_spread_mv(low, samples, high) / lsb_mv
              for cycle, samples in zip(CYCLES, middle)}
    return max(cycles.values()), cycles


def read_sample(path):
    """Return {comparator: offset in mV} from one sample's run.log."""
    found = {}
    pattern = re.compile(r"^(offset\w*_mv)\s*=\s*(\S*)\s*$")
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = pattern.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            if name in found:
                raise ValueError(f"{path}:{number}: {name} printed twice")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} = {text!r} is not a number") from None
            if not np.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            found[name] = value
    missing = [figure for figure in FIGURES.values() if figure not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {comparator: found[figure] for comparator, figure in FIGURES.items()}


def read_run(folder, corner="tt", samples=40):
    """Return {comparator: offsets in sample order} from a run's CORNER_sample_N folders."""
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"no run folder {folder}")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    numbers = sorted(int(match.group(1)) for match in map(pattern.match, os.listdir(folder))
                     if match)
    if numbers != list(range(1, samples + 1)):
        raise ValueError(f"{folder}: expected {corner} samples 1 to {samples}, found {numbers}")
    table = {comparator: [] for comparator in FIGURES}
    for number in numbers:
        sample = read_sample(os.path.join(folder, f"{corner}_sample_{number}", "run.log"))
        for comparator, value in sample.items():
            table[comparator].append(value)
    return {comparator: np.array(values) for comparator, values in table.items()}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=DEFAULT_FOLDER,
                        help="the comparator_offset bench folder holding CORNER_sample_N runs")
    parser.add_argument("--lsb-mv", type=float, nargs="+", required=True,
                        help="effective LSB in mV (adc bench figure lsb_mv)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=40)
    options = parser.parse_args(arguments)

    # Read every sample's offsets
    print(f"reading {options.samples} {options.corner} samples from {options.folder}",
          flush=True)
    table = read_run(options.folder, options.corner, options.samples)
    for comparator, figure in FIGURES.items():
        values = table[comparator]
        print(f"{figure:16s} mean {np.mean(values):7.3f} mV  sigma {np.std(values, ddof=1):6.3f} mV")

    # Print the spread at each LSB
    middle = [table[cycle] for cycle in CYCLES]
    for lsb_mv in options.lsb_mv:
        worst, cycles = spread_lsb(table["low"], table["high"], middle, lsb_mv)
        for cycle, value in cycles.items():
            print(f"lsb {lsb_mv:g} mV  cycle {cycle}  p{PERCENTILE} spread {value:.4f} LSB")
        print(f"lsb {lsb_mv:g} mV  worst    p{PERCENTILE} spread {worst:.4f} LSB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        sys.exit(f"offset_budget: {error}")
