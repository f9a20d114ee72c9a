"""CPU time of each bench run in a signoff folder."""

import glob
import os
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def analysis_seconds(log_path):
    """Return the analysis CPU seconds that ngspice printed in one run log."""
    with open(log_path) as handle:
        text = handle.read()
    found = PATTERN.findall(text)
    if not found:
        raise ValueError(f"{log_path}: no 'Total analysis time' line")
    return sum(float(value) for value in found)


def collect(folder):
    """Return (bench, corner or sample, seconds) for every run log under a signoff folder."""
    logs = sorted(glob.glob(os.path.join(folder, "**", "spec", "*", "*", "run.log"),
                            recursive=True))
    if not logs:
        raise FileNotFoundError(f"no bench run.log under {folder}")
    rows = []
    for log in logs:
        parts = os.path.relpath(log, folder).split(os.sep)
        bench = parts[-3]
        if "faults" in parts:
            bench += f" (fault {parts[parts.index('faults') + 1]})"
        rows.append((bench, parts[-2], analysis_seconds(log)))
    return rows


def main(folder):
    rows = collect(folder)
    totals = {}
    for bench, run, seconds in rows:
        print(f"{bench:24s} {run:24s} {seconds:9.1f} s")
        totals[bench] = totals.get(bench, 0.0) + seconds
    print("total by bench:")
    for bench, seconds in sorted(totals.items()):
        print(f"{bench:24s} {seconds / 60:9.2f} CPU min")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
