"""Convergence study of the converter benches' simulator settings."""

import argparse
import csv
import hashlib
import os
import re
import subprocess
import sys

import numpy as np

from dunmerge import bench_times, crossings, record
from dunmerge.kit import CORNERS as KIT_CORNERS

ROOT = crossings.ROOT
FOLDER = os.path.join("build", "convergence")
# Each deck has a configuration and a run folder of its own, so either can run again alone
RUNS = os.path.join("build", "signoff", "convergence_{bench}", "spec")
TABLE = os.path.join("doc", "corners.rst")
NETLIST = os.path.join("build", "extracted", "dunmerge_cdac_merged.spice")
DIGEST = re.compile(r"^The study ran on the merged DAC extraction of digest ([0-9a-f]{64})\.$", re.M)
DECKS = {"adc": os.path.join("benches", "adc.sp"),
         "dac_settle": os.path.join("benches", "dac_settle.sp")}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VARIANTS = ("old", "new", "tight")

# ngspice's own tolerances, which a deck's .options line may override
DEFAULTS = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-14}
TIGHTER = 10

# Figures compared and how far they may move between two settings
# Power is held only at tt, where its row is judged.
FIGURES = (
    ("adc", "sndr_db", "dB", 0.1, "absolute", CORNERS),
    ("adc", "power_mw", "mW", 0.002, "relative", ("tt",)),
    ("adc", "preshift_margin_ns", "ns", 0.010, "absolute", CORNERS),
    ("adc", "vref_droop_mv", "mV", 0.2, "absolute", CORNERS),
    ("dac_settle", "settle_ns", "ns", 0.010, "absolute", CORNERS),
)
PLATE_SHARE = 1 / 64

OPTIONS = re.compile(r"^\.options klu\b.*$", re.M)
XTRTOL = re.compile(r"^set xtrtol=\S+\n", re.M)
TRAN = re.compile(r"^(tran \S+ \S+)( 0 \S+)?$", re.M)


# Settings

def settings(text, deck="deck"):
    """Return the deck's options, its xtrtol and the tran line's maximum step, checking each once."""
    options = OPTIONS.findall(text)
    trans = TRAN.findall(text)
    xtrtol = XTRTOL.findall(text)
    if len(options) != 1 or len(trans) != 1 or len(xtrtol) > 1:
        raise ValueError(f"{deck}: expected one '.options klu', one tran and at most one "
                         f"'set xtrtol' line, found {len(options)}, {len(trans)} and {len(xtrtol)}")
    values = {}
    for field in options[0].split()[2:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"{deck}: cannot read option {field!r}")
        values[key.lower()] = float(value)
    return {"options": values,
            "xtrtol": float(xtrtol[0].split("=")[1]) if xtrtol else None,
            "max_step": trans[0][1].split()[1] if trans[0][1] else None}


def variant(text, name, deck="deck"):
    """Return the deck under the old, new or tight settings.

    old is the deck before the study: ngspice's tolerances, trtol lowered to 1 for the
    XSPICE devices and no maximum step beyond the tran line's print step. new is the deck
    as it stands, and tight is new with reltol, abstol, vntol and chgtol a tenth.
    """
    current = settings(text, deck)
    if name == "new":
        return text
    if name == "old":
        text = OPTIONS.sub(".options klu", text)
        text = XTRTOL.sub("", text)
        return TRAN.sub(r"\1", text)
    if name == "tight":
        tolerances = {key: current["options"].get(key, value) / TIGHTER
                      for key, value in DEFAULTS.items()}
        others = {key: value for key, value in current["options"].items() if key not in DEFAULTS}
        fields = [f"{key}={value:g}" for key, value in {**others, **tolerances}.items()]
        return OPTIONS.sub(".options klu " + " ".join(fields), text)
    raise KeyError(f"unknown settings {name!r}")


def config_path(bench):
    return os.path.join(FOLDER, f"convergence_{bench}.toml")


def configuration(project_config, bench):
    """Return one deck's study configuration: the project's cells and corners, the deck three ways."""
    lines, _ = crossings.configuration_head(project_config,
                                            "Convergence study of the converter benches",
                                            "convergence", "convergence runs of the converter benches")
    with open(os.path.join(ROOT, "signoff", "dunmerge.limits.toml")) as handle:
        limits = handle.read()
    for corner in CORNERS:
        block = re.search(rf'^\[\[corner\]\]\nname = "{corner}"\n(?:[^\[\n].*\n)*', limits, re.M)
        if not block:
            raise ValueError(f"no corner {corner} in the limits")
        lines.append(block.group(0).rstrip() + "\n")
    post = 'post = "python3 benches/adc_post.py"\n' if bench == "adc" else ""
    for name in VARIANTS:
        lines.append(f'[[bench]]\nname = "{bench}_{name}"\n'
                     f'deck = "{FOLDER}/{bench}_{name}.sp"\n{post}minutes = 240\n')
    for figure, unit in [(figure, unit) for deck, figure, unit, *_ in FIGURES if deck == bench]:
        for name in VARIANTS:
            lines.append(f'[[spec]]\nname = "{bench}_{name}_{figure}"\n'
                         f'figure = "{bench}_{name}.{figure}"\nmin = -1000\nunit = "{unit}"\n'
                         f'about = "{figure} under the {name} settings"\n')
    return "\n".join(lines)


def write_decks(bench):
    path = DECKS[bench]
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read()
    for name in VARIANTS:
        with open(os.path.join(ROOT, FOLDER, f"{bench}_{name}.sp"), "w") as handle:
            handle.write(variant(text, name, path))


def netlist_digest(path=NETLIST):
    """Return the SHA-256 of a netlist's lines, leaving out its comments."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = [line for line in handle if not line.startswith("*")]
    if not lines:
        raise ValueError(f"{path}: empty netlist")
    return hashlib.sha256("".join(lines).encode()).hexdigest()


def recorded_digest(path=TABLE):
    """Return the netlist digest that the last study wrote into the corners document."""
    with open(os.path.join(ROOT, path)) as handle:
        found = DIGEST.findall(handle.read())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one study digest, found {len(found)}")
    return found[0]


# Comparison

def thresholds(plates):
    """Return each comparison's input against its threshold: low, middle and high, in volts."""
    plates = np.asarray(plates)
    return np.stack([plates[..., 0], (plates[..., 0] + plates[..., 1]) / 2, plates[..., 1]], -1)


def compare_codes(reference, candidate, reference_plates, candidate_plates):
    """Return the frames whose codes differ, each with its closest comparison in both runs.

    A row is (frame index, reference code, candidate code, closest distance from a threshold
    in the reference run, the same in the candidate run), the distances in volts.
    """
    reference, candidate = np.asarray(reference), np.asarray(candidate)
    if reference.shape != candidate.shape:
        raise ValueError(f"records of {reference.shape} and {candidate.shape} codes")
    near_reference = np.min(np.abs(thresholds(reference_plates)), axis=(1, 2))
    near_candidate = np.min(np.abs(thresholds(candidate_plates)), axis=(1, 2))
    return [(int(index), int(reference[index]), int(candidate[index]),
             float(near_reference[index]), float(near_candidate[index]))
            for index in np.flatnonzero(reference != candidate)]


def plate_difference(reference_plates, candidate_plates, reference, candidate):
    """Return the largest plate difference in volts over the frames whose codes agree."""
    same = np.asarray(reference) == np.asarray(candidate)
    if not np.any(same):
        raise ValueError("no frame has the same code in both runs")
    difference = np.abs(np.asarray(reference_plates) - np.asarray(candidate_plates))
    return float(np.max(difference[same]))


def figure_moves(reference, candidate, tolerance, kind):
    """Return how far a figure moved and whether it stayed within its tolerance."""
    move = abs(candidate - reference)
    if kind == "relative":
        return move / abs(reference), move <= tolerance * abs(reference)
    return move, move <= tolerance


def read_run(bench, name, corner, runs=RUNS):
    """Return a run's folder and the figures that its deck and post script printed."""
    folder = os.path.join(ROOT, runs.format(bench=bench), f"{bench}_{name}", corner)
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise FileNotFoundError(f"no run log at {log}")
    figures = {}
    for path in (log, os.path.join(folder, "post.log")):
        if os.path.isfile(path):
            with open(path) as handle:
                for line in handle:
                    match = crossings.FIGURE_LINE.match(line.strip())
                    if match:
                        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise ValueError(f"{folder}: no figures printed")
    figures["cpu_s"] = bench_times.analysis_seconds(log)
    if figures["cpu_s"] is None:
        raise ValueError(f"{log}: no analysis time")
    return folder, figures


def study(corner, vdd, runs=RUNS):
    """Return the study's rows at one corner and the count of moves past their tolerance."""
    runs_of = {name: {bench: read_run(bench, name, corner, runs) for bench in DECKS}
               for name in VARIANTS}
    rows, misses = [], 0
    for bench, figure, unit, tolerance, kind, judged in FIGURES:
        values = [runs_of[name][bench][1][figure] for name in VARIANTS]
        cells = [corner, f"{figure} ({unit})"] + [f"{value:.4g}" for value in values]
        for reference, candidate in ((values[0], values[1]), (values[1], values[2])):
            move, held = figure_moves(reference, candidate, tolerance, kind)
            held = held or corner not in judged
            misses += 0 if held else 1
            text = f"{move * 100:.2f}%" if kind == "relative" else f"{move:.3g}"
            cells.append(text + ("" if held else " (over)"))
        limit = f"{tolerance * 100:g}%" if kind == "relative" else f"{tolerance:g}"
        rows.append(cells + [limit if corner in judged else "not held"])

    # codes and plates of each pair
    codes = {name: record.codes(runs_of[name]["adc"][0], vdd) for name in VARIANTS}
    plates = {name: record.plates(runs_of[name]["adc"][0]) for name in VARIANTS}
    lsb = runs_of["new"]["adc"][1]["lsb_mv"] * 1e-3
    plate_cells, code_cells = [], []
    for first, second in (("old", "new"), ("new", "tight")):
        largest = plate_difference(plates[first], plates[second], codes[first], codes[second])
        held = largest <= PLATE_SHARE * lsb
        misses += 0 if held else 1
        plate_cells.append(f"{largest * 1e3:.3g}" + ("" if held else " (over)"))
        changed = compare_codes(codes[first], codes[second], plates[first], plates[second])
        explained = all(max(near_first, near_second) <= PLATE_SHARE * lsb
                        for _, _, _, near_first, near_second in changed)
        misses += 0 if explained else 1
        code_cells.append(f"{len(changed)}" + "".join(
            f", frame {index + record.WARM_UP_FRAMES} {code_first} to {code_second} "
            f"({near_first * 1e3:.2f} and {near_second * 1e3:.2f} mV from a threshold)"
            for index, code_first, code_second, near_first, near_second in changed)
            + ("" if explained else " (unexplained)"))
    rows.append([corner, "top plates at each comparison (mV)", "", "", ""] + plate_cells
                + [f"{PLATE_SHARE * lsb * 1e3:.3g}"])
    rows.append([corner, "codes changed", "", "", ""] + code_cells + ["0, or ties"])
    rows.append([corner, "adc analysis (s CPU)"]
                + [f"{runs_of[name]['adc'][1]['cpu_s']:.0f}" for name in VARIANTS] + ["", "", ""])
    rows.append([corner, "dac_settle analysis (s CPU)"]
                + [f"{runs_of[name]['dac_settle'][1]['cpu_s']:.1f}" for name in VARIANTS]
                + ["", "", ""])
    return rows, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", choices=sorted(DECKS), default=sorted(DECKS),
                        help="decks to run again (default: both)")
    parser.add_argument("--table-only", action="store_true",
                        help="tabulate the last study's runs without running them again")
    options = parser.parse_args(argv)
    os.chdir(ROOT)

    # Write each deck's configuration and variants under build, out of CI's reach
    for bench in [] if options.table_only else options.benches:
        os.makedirs(FOLDER, exist_ok=True)
        write_decks(bench)
        config = config_path(bench)
        with open(config, "w") as handle:
            handle.write(configuration(os.path.join("signoff", "dunmerge.toml"), bench))
        print(f"wrote {config} and its decks; running signoff", flush=True)
        log_path = os.path.join(FOLDER, f"signoff_{bench}.log")
        with open(log_path, "w") as log:
            result = subprocess.run(["signoff", "run", config, "--only", "spec"],
                                    stdout=log, stderr=subprocess.STDOUT)
        print(f"signoff exited with {result.returncode}; its log is {log_path}")

    # Compare the runs
    header = ["Corner", "Figure", "old", "new", "tight", "new against old",
              "tight against new", "Tolerance"]
    rows, misses = [], 0
    for corner in CORNERS:
        try:
            corner_rows, corner_misses = study(corner, KIT_CORNERS[corner]["vdd"])
        except (OSError, ValueError, KeyError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            rows.append([corner, "failed to run", "", "", "", "", "", ""])
            misses += 1
            continue
        rows += corner_rows
        misses += corner_misses
    crossings.write_table(header, rows, TABLE, marker="convergence")
    crossings.write_block(f"The study ran on the merged DAC extraction of digest "
                          f"{netlist_digest()}.\n", TABLE, "convergence netlist")
    with open(os.path.join(FOLDER, "table.csv"), "w", newline="") as handle:
        csv.writer(handle).writerows([header] + rows)
    print(f"wrote the convergence table to {TABLE}, {misses} moves past their tolerance or "
          "failed runs")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
