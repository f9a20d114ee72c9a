"""Block characterisation for the converter model."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dunmerge import extraction, record, spectrum, switching

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
OFFSET_BENCH = os.path.join(BENCHES, "comparator_offset.sp")
PLATE_BENCH = os.path.join(BENCHES, "plate_capacitance.sp")
STEP_DECK = os.path.join(BENCHES, "model", "dac_step.sp")
CHARGE_DECK = os.path.join(BENCHES, "model", "preshift_charge.sp")
SAMPLING_DECK = os.path.join(BENCHES, "model", "sampling.sp")
PRESHIFT_GROUPS = ("Ma", "Mb")

GROUPS = tuple(group.name for group in switching.DAC1)
PLATES = ("topp", "topn")
UNITS = 200
COPIES = 40
OFFSET_SETS = ("low", "high", "mid1", "mid2", "mid3")
NOISE_SETS = ("outer", "mid1", "mid2", "mid3")
ENVIRONMENT = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP", "VREF", "VCM")
WORKERS = 2

# Bisection of the trip points: 13 steps over +-1024 mV resolve 0.25 mV
# The range takes a slipped input device's systematic offset, several LSB, as well as
# the mismatch spread. Each decision is read just before the clock falls, as the logic
# reads it.
OFFSET_LIMIT_MV = 1024.0
OFFSET_STEPS = 13
OFFSET_STOP_S = 2.9e-9
CLOCK_DELAY_S = 0.5e-9

# Noise sweep; the spectrum is weighted by the integration window's sinc squared
NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 1e11
NOISE_POINTS = 20
NOISE_INPUT_MV = 1.0
LATCH_DROP = 0.05

# Windows for the step deck's edges, from its sources
STEP_WINDOWS = {"up": (3.0e-9, 4.0e-9), "down": (14.5e-9, 15.5e-9)}

CPU_SECONDS = {}
FAILURES = ("Timestep too small", "doAnalyses", "simulation(s) aborted")


class SimulationError(RuntimeError):
    """An ngspice run failed or left a figure unmeasured."""


def finite(number, name):
    """Return number as a float, failing on anything that is not a finite number."""
    try:
        result = float(number)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {number!r}") from error
    if not math.isfinite(result):
        raise ValueError(f"{name} is not finite: {number!r}")
    return result


# Corner and files

def environment():
    """Return the run settings that signoff gives a command bench."""
    missing = [name for name in ENVIRONMENT if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise RuntimeError("not set: " + ", ".join("SIGNOFF_" + name for name in missing))
    settings = {name.lower(): os.environ["SIGNOFF_" + name] for name in ENVIRONMENT}
    for name in ("vdd", "temp", "vref", "vcm"):
        settings[name] = finite(settings[name], "SIGNOFF_" + name.upper())
    return settings


def check_header(path, settings):
    """Check the header's corner parameters against the settings, and that it sets no KLU."""
    with open(path) as handle:
        text = handle.read()
    for name in ("vdd", "vref", "vcm"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M | re.I)
        if len(found) != 1:
            raise ValueError(f"{path}: expected one .param {name}, found {len(found)}")
        if not math.isclose(finite(found[0], name), settings[name], rel_tol=1e-9):
            raise ValueError(f"{path}: {name} is {found[0]}, the corner gives {settings[name]}")
    check_no_klu(path, text)


def check_no_klu(path, text):
    """Fail when a file selects KLU, which breaks .noise."""
    if re.search(r"^\s*\.options?\b.*\bklu\b", text, re.M | re.I):
        raise ValueError(f"{path} selects KLU, which breaks .noise")


def cell_lines(path, cell):
    """Return the body of one subcircuit of a netlist, continuation lines joined."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body, inside, ports = [], False, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, ports = True, fields[2:]
            continue
        if not inside:
            continue
        if fields[0].lower().startswith(".ends"):
            return ports, body
        if fields[0].startswith("*"):
            continue
        line = line.split("$")[0].rstrip()
        if fields[0].startswith("+") and body:
            body[-1] += " " + line.lstrip()[1:].strip()
        else:
            body.append(line.strip())
    if inside:
        raise ValueError(f"{path}: {cell} has no .ends")
    raise ValueError(f"{path}: no subcircuit {cell}")


# ngspice

def run(folder, name, text):
    """Write a deck, run ngspice on it in the folder and return its log."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        output = handle.read()
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {process.returncode}, see {log}")
    failures = [line.strip() for line in output.splitlines()
                if line.lstrip().startswith("Error") or any(word in line for word in FAILURES)]
    if failures:
        raise SimulationError(f"{deck}: {failures[0]} (and {len(failures) - 1} more), see {log}")
    return output


def deck_head(title, settings, netlist=True):
    """Return a deck's title and includes."""
    lines = [f"* {title}", f".include {settings['header']}"]
    if netlist:
        lines.append(f".include {settings['netlist']}")
    return lines


def figures(text, names):
    """Read 'name = number' lines of a log, failing when one is missing, repeated or not finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) =\s*(.*)$", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = finite(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("not measured: " + ", ".join(missing))
    return found


# Unit capacitor

def unit_size(netlist):
    """Return the drawn unit's w and l from the MIM units on the top plates."""
    _, units = extraction.read(netlist)
    sizes = {(width, length) for top, _, width, length in units if top in PLATES}
    if len(sizes) != 1:
        raise ValueError(f"{netlist}: the top plates carry {len(sizes)} unit sizes")
    return sizes.pop()


def unit_deck(settings, width, length, count, mismatch):
    """Return a deck that measures each of count MIM units by its AC current."""
    lines = deck_head("dunmerge MIM unit capacitance", settings, netlist=False)
    lines += [f".param mc_mm_switch={int(mismatch)}", "",
              "* drive, 50 ohm source", "vdrive drive_in 0 dc 0 ac 1", "rdrive drive_in drive 50",
              "", "* units, each its own instance and its own mismatch draw"]
    for number in range(1, count + 1):
        lines += [f"vsense{number} drive top{number} 0",
                  f"xunit{number} top{number} 0 sky130_fd_pr__cap_mim_m3_1 "
                  f"w={width:g} l={length:g}"]
    lines += ["", ".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for number in range(1, count + 1):
        lines += [f"let farads = imag(i(vsense{number})/v(drive))/(2*pi*1e6)",
                  f'echo "unit {number} $&farads"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_units(text, count):
    """Return the units' capacitances from a unit log, in farads."""
    values = {}
    for line in text.splitlines():
        if line.startswith("unit "):
            fields = line.split()
            if len(fields) != 3 or not fields[1].isdigit():
                raise ValueError(f"cannot read {line!r}")
            if fields[1] in values:
                raise ValueError(f"unit {fields[1]} is printed twice")
            values[fields[1]] = finite(fields[2], f"unit {fields[1]}")
    expected = [str(number) for number in range(1, count + 1)]
    missing = [number for number in expected if number not in values]
    if missing or len(values) != count:
        raise ValueError(f"{len(missing)} of {count} units not measured")
    farads = np.array([values[number] for number in expected])
    if np.any(farads <= 0):
        raise ValueError("a unit measured zero or negative capacitance")
    return farads


def unit_figures(farads):
    """Return the mean and the relative sigma of the unit capacitances."""
    if len(farads) < 2:
        raise ValueError("a sigma needs at least two units")
    mean = float(np.mean(farads))
    return {"capacitance_f": mean, "sigma": float(np.std(farads, ddof=1) / mean),
            "count": len(farads)}


# DAC plates

def plates(netlist):
    """Return each top plate's groups and fixed capacitance from the extracted DAC."""
    names = {name.lower(): name for name in GROUPS}
    extracted = extraction.plate_groups(netlist, groups=list(names))
    result, notes = {}, []
    for plate, expected_side in zip(PLATES, "pn"):
        entry = extracted[plate]
        if entry["side"] != expected_side:
            notes.append(f"{plate} faces the {entry['side']}-side straps")
        result[plate] = {
            "groups": {names[group]: {"units": figures_of["units"],
                                      "strap_coupling_f": figures_of["strap_f"],
                                      "cross_coupling_f": figures_of["cross_f"]}
                       for group, figures_of in entry["groups"].items()},
            "fixed_f": entry["fixed_f"], "other_plate_f": entry["other_plate_f"]}
    return result, notes


def plate_total(plate, unit_farads):
    """Return a plate's whole extracted capacitance with its units at unit_farads."""
    groups = plate["groups"].values()
    return (sum(group["units"] for group in groups) * unit_farads
            + sum(group["strap_coupling_f"] + group["cross_coupling_f"] for group in groups)
            + plate["fixed_f"])


# Plate load of the other blocks

def plate_deck(settings):
    """Return the plate capacitance bench with the corner's header and netlist."""
    with open(PLATE_BENCH) as handle:
        body = handle.read().splitlines()[1:]
    lines = deck_head("dunmerge top-plate load of the sampler and comparators", settings)
    return "\n".join(lines + body) + "\n"


def parse_plate_load(text):
    """Return the load of the other blocks on one plate by state, and the DAC's own share.

    Each state's load is the mean over the bench's plate levels, in farads.
    """
    shares = {}
    for line in text.splitlines():
        match = re.match(r"^c_(track|convert)_(dac|sampler|outer|middle)_(\d+)_ff = (.*)$",
                         line.strip())
        if match:
            key = match.groups()[:3]
            if key in shares:
                raise ValueError(f"{line.strip()} is printed twice")
            shares[key] = finite(match.group(4), line.strip()) * 1e-15
    levels = sorted({level for _, _, level in shares}, key=int)
    if not levels:
        raise ValueError("no plate shares in the log")
    result = {}
    for state, name in (("track", "tracking"), ("convert", "converting")):
        totals = []
        for level in levels:
            missing = [block for block in ("dac", "sampler", "outer", "middle")
                       if (state, block, level) not in shares]
            if missing:
                raise ValueError(f"no {state} share of {', '.join(missing)} at {level} mV")
            totals.append(sum(shares[state, block, level]
                              for block in ("sampler", "outer", "middle")))
        result[name] = float(np.mean(totals))
    dac = [shares["convert", "dac", level] for level in levels]
    return result, float(np.mean(dac))


# Comparator offsets

def offset_bench_parts():
    """Return the plate subcircuit and the middle pairs' shifts of the offset bench."""
    with open(OFFSET_BENCH) as handle:
        lines = handle.read().splitlines()
    start = [number for number, line in enumerate(lines) if line.startswith(".subckt plate ")]
    end = [number for number, line in enumerate(lines) if line.startswith(".ends plate")]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise ValueError(f"{OFFSET_BENCH}: no single plate subcircuit")
    plate = lines[start[0]:end[0] + 1]
    parameters = {}
    for line in lines:
        if line.startswith(".param"):
            parameters.update(re.findall(r"(\w+)=(\S+)", line))
    try:
        shifts = {"mid1": finite(parameters["shift"], "shift"),
                  "mid2": finite(parameters["shift2"], "shift2"),
                  "mid3": finite(parameters["shift3"], "shift3")}
    except KeyError as error:
        raise ValueError(f"{OFFSET_BENCH}: no parameter {error}") from error
    return plate, shifts


def offset_netlist(settings, plate, middle_only, mismatch, count=COPIES):
    """Return the offset netlist: count middle copies first, then count low and high copies.

    The middle copies lead, so a netlist of them alone draws the same mismatch for them.
    """
    lines = deck_head("dunmerge comparator offsets, one instance a copy", settings)
    lines += [f".param mc_mm_switch={int(mismatch)}", "", "* plate held by the off sampler"]
    lines += plate
    lines += ["", "* supply and clock", "vsupply vdd 0 {vdd}",
              f"vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_DELAY_S:g} 100p 100p 2.4n 5n)"]
    copies = [f"mid{number}" for number in range(1, count + 1)]
    if not middle_only:
        copies += [f"{kind}{number}" for kind in ("low", "high")
                   for number in range(1, count + 1)]
    for name in copies:
        lines += ["", f"* copy {name}", f"rclock_{name} clock_source clk_{name} 50"]
        pins = ("ap", "an", "bp", "bn") if name.startswith("mid") else ("p", "n")
        lines += [f"x{name}_{pin} {name}_{pin} 0 plate level={{vcm}}" for pin in pins]
        cell = "dunmerge_comparator_mid" if name.startswith("mid") else "dunmerge_comparator"
        lines.append(f"x{name} " + " ".join(f"{name}_{pin}" for pin in pins)
                     + f" clk_{name} {name}_dp {name}_dn vdd 0 {cell}")
        lines += [f"c{name}_dp {name}_dp 0 10f", f"c{name}_dn {name}_dn 0 10f"]
    return lines, copies


def bisection(phase, copies, shift, settings):
    """Return control lines that bisect every copy's trip point at one common-mode setting.

    Each step echoes every copy's trial input and decision, and the time it reached.
    """
    vcm, half = settings["vcm"], settings["vdd"] / 2
    limit = OFFSET_LIMIT_MV * 1e-3
    # Keep at least two entries, because ngspice makes a one-entry vector a scalar
    size = max(len(copies), 2)
    lines = [f"* bisect {phase}", f"let lower = vector({size})*0 - {limit:g}",
             f"let upper = vector({size})*0 + {limit:g}", "let step = 0",
             f"while step < {OFFSET_STEPS}", "  let trial = (lower + upper)/2", "  let index = 0"]
    outer = [name for name in copies if not name.startswith("mid")]
    middle = [name for name in copies if name.startswith("mid")]
    pins_outer = (("p", 0, 1), ("n", 0, -1))
    pins_middle = (("ap", 1, 1), ("an", 1, -1), ("bp", -1, 1), ("bn", -1, -1))
    for names, pins in ((outer, pins_outer), (middle, pins_middle)):
        if not names:
            continue
        lines.append("  foreach name " + " ".join(names))
        for pin, common, sign in pins:
            lines += [f"    let level = {vcm + common * shift / 2:.9g} + ({sign})*trial[index]/2",
                      f"    alter v.x{{$name}}_{pin}.vlevel dc = $&level"]
        lines += ["    let index = index + 1", "  end"]
    lines += [f"  tran 50p {OFFSET_STOP_S:g}", "  let last = length(time) - 1",
              "  let reached = time[last]", f'  echo "reached {phase} $&step $&reached"',
              "  let index = 0"]
    for names in (outer, middle):
        if not names:
            continue
        lines += ["  foreach name " + " ".join(names),
                  "    let rail = v({$name}_dp) - v({$name}_dn)",
                  "    let final = rail[last]",
                  "    let decision = 0",
                  f"    if final < -{half:g}", "      let decision = -1", "    end",
                  f"    if final > {half:g}", "      let decision = 1",
                  "      let upper[index] = trial[index]",
                  "    else", "      let lower[index] = trial[index]", "    end",
                  "    let trial_mv = trial[index]*1e3",
                  f'    echo "decision {phase} $&step $name $&trial_mv $&decision"',
                  "    let index = index + 1", "  end"]
    lines += ["  destroy all", "  let step = step + 1", "end"]
    return lines


def draw_lines(netlist, copies):
    """Return control lines that print the threshold shift of every MOS of the middle copies."""
    _, body = cell_lines(netlist, "dunmerge_comparator_mid")
    devices = [(fields[0], fields[5]) for fields in (line.split() for line in body)
               if fields[0][0] in "xX" and len(fields) > 5 and "fet" in fields[5]]
    if not devices:
        raise ValueError(f"{netlist}: no MOS in dunmerge_comparator_mid")
    return [f"print @m.x{copy}.{device}.m{model}[delvto]"
            for copy in copies if copy.startswith("mid") for device, model in devices]


def parse_draws(text):
    """Return the printed threshold shifts by device, as printed."""
    draws = {}
    for line in text.splitlines():
        match = re.match(r"^@(m\.\S+)\[delvto\] = (\S+)$", line.strip())
        if match:
            if match.group(1) in draws:
                raise ValueError(f"{match.group(1)} is printed twice")
            finite(match.group(2), match.group(1))
            draws[match.group(1)] = match.group(2)
    if not draws:
        raise ValueError("no threshold shifts printed")
    return draws


def check_shared_draws(first, second):
    """Fail unless two runs gave every device of the middle copies the same threshold shift."""
    if set(first) != set(second):
        raise ValueError("the two offset runs printed different devices")
    differing = sorted(name for name in first if first[name] != second[name])
    if differing:
        raise ValueError(f"{len(differing)} devices of the middle copies, {differing[0]} first, "
                         "drew different mismatch in the two offset runs")
    return len(first)


def undecided_by_kind(trials):
    """Count undecided trials by comparator kind, naming the middle one by its cycle."""
    counts = {}
    for phase, copy, _, _ in trials:
        kind = re.match(r"[a-z]+", copy).group(0)
        kind = kind + phase[-1] if kind == "mid" else kind
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def offset_deck(settings, middle_only, mismatch, count=COPIES):
    """Return an offset deck and the result name of each (phase, copy) it bisects.

    The full netlist bisects the low, high and middle copies at cycle 1's common modes.
    The middle netlist bisects its copies at cycle 2's and 3's common modes. Both print
    the middle copies' threshold shifts, which must agree.
    """
    plate, shifts = offset_bench_parts()
    lines, copies = offset_netlist(settings, plate, middle_only, mismatch, count)
    lines += ["", ".option noinit", ".control", "set num_threads=1"]
    # Save the rails alone, because every vector lookup of the decisions searches the plot
    lines.append("save " + " ".join(f"{name}_dp {name}_dn" for name in copies))
    lines += draw_lines(settings["netlist"], copies)
    names = {}
    cycles = (2, 3) if middle_only else (1,)
    for cycle in cycles:
        chosen = [name for name in copies if name.startswith("mid")] if middle_only else copies
        lines += bisection(f"cycle{cycle}", chosen, shifts[f"mid{cycle}"], settings)
        for name in chosen:
            kind = re.match(r"[a-z]+", name).group(0)
            if kind == "mid":
                kind += str(cycle)
            names[f"cycle{cycle}", name] = (kind, int(re.search(r"\d+$", name).group(0)))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def parse_offsets(text, names, steps=OFFSET_STEPS, limit_mv=OFFSET_LIMIT_MV,
                  stop_s=OFFSET_STOP_S):
    """Return each set's offsets in mV, ordered by copy, and the undecided trials.

    The bisection is followed again from the decisions: every trial must be the middle of
    the bracket left by the earlier decisions, and no trip point may sit at the edge of the
    search range. A comparator still metastable when its clock falls leaves its register
    clear, so an undecided trial counts as low, as in the converter, and is listed.
    """
    decisions, reached = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("decision", "reached"):
            continue
        if fields[0] == "reached":
            if len(fields) != 4:
                raise ValueError(f"cannot read {line!r}")
            key = (fields[1], int(finite(fields[2], "step")))
            reached[key] = finite(fields[3], line)
            continue
        if len(fields) != 6:
            raise ValueError(f"cannot read {line!r}")
        phase, step, copy = fields[1], int(finite(fields[2], "step")), fields[3]
        if (phase, copy) not in names:
            raise ValueError(f"decision of an unknown copy: {line!r}")
        record = decisions.setdefault((phase, copy), {})
        if step in record:
            raise ValueError(f"step {step} of {copy} ({phase}) is printed twice")
        record[step] = (finite(fields[4], line), finite(fields[5], line))

    # every step of every phase must have reached the end of its transient
    for phase in {phase for phase, _ in names}:
        for step in range(steps):
            if (phase, step) not in reached:
                raise ValueError(f"step {step} of {phase} did not finish")
            if not math.isclose(reached[phase, step], stop_s, rel_tol=1e-3):
                raise ValueError(f"step {step} of {phase} stopped at {reached[phase, step]:g} s")

    resolution = 2 * limit_mv / 2 ** steps
    results, undecided = {}, []
    for (phase, copy), (kind, number) in names.items():
        record = decisions.get((phase, copy), {})
        missing = [step for step in range(steps) if step not in record]
        if missing:
            raise ValueError(f"{copy} ({phase}) has no decision at step {missing[0]}")
        lower, upper = -limit_mv, limit_mv
        for step in range(steps):
            trial, decision = record[step]
            if abs(trial - (lower + upper) / 2) > 1e-3 * resolution + 1e-6 * limit_mv:
                raise ValueError(f"{copy} ({phase}) step {step} tried {trial} mV, "
                                 f"not the middle of {lower} to {upper} mV")
            if decision == 1:
                upper = trial
            elif decision in (0, -1):
                lower = trial
                if decision == 0:
                    undecided.append((phase, copy, step, trial))
            else:
                raise ValueError(f"{copy} ({phase}) step {step} decided {decision}")
        if lower <= -limit_mv or upper >= limit_mv:
            raise ValueError(f"{copy} ({phase}) trips outside +-{limit_mv} mV")
        results.setdefault(kind, {})[number] = (lower + upper) / 2
    offsets = {kind: [values[number] for number in sorted(values)]
               for kind, values in results.items()}
    return offsets, undecided


# Comparator noise

def pair_subcircuit(netlist, cell, inputs, name):
    """Return the input pairs, tail and the devices on them, as a subcircuit for .noise.

    The pairs' drains become ports, so a bench can hold them at the evaluation's level.
    """
    ports, body = cell_lines(netlist, cell)
    missing = [pin for pin in inputs + ("clk", "vdd", "vss") if pin not in ports]
    if missing:
        raise ValueError(f"{cell} has no port {', '.join(missing)}")
    devices = [line.split() for line in body if line[0] in "xXcC"]

    # the input devices give the drains and the tail
    drains = {pin: [] for pin in inputs}
    tails = set()
    for fields in devices:
        if fields[0][0] in "xX" and len(fields) > 5 and fields[2] in inputs \
                and fields[1] != fields[3]:
            drains[fields[2]].append(fields[1])
            tails.add(fields[3])
    if len(tails) != 1 or any(len(found) != 1 for found in drains.values()):
        raise ValueError(f"{cell}: cannot find one tail and one drain for each input")
    tail = tails.pop()
    plus = {drains[pin][0] for pin in inputs[0::2]}
    minus = {drains[pin][0] for pin in inputs[1::2]}
    if len(plus) != 1 or len(minus) != 1 or plus == minus:
        raise ValueError(f"{cell}: the input pairs do not share two drains")
    plus, minus = plus.pop(), minus.pop()

    # keep every device with a terminal on an input or on the tail
    kept = []
    for fields in devices:
        nodes = fields[1:5] if fields[0][0] in "xX" else fields[1:3]
        if set(nodes) & (set(inputs) | {tail}):
            kept.append(" ".join(fields))
    allowed = set(inputs) | {tail, plus, minus, "clk", "vdd", "vss"}
    for line in kept:
        fields = line.split()
        nodes = fields[1:5] if fields[0][0] in "xX" else fields[1:3]
        if not set(nodes) <= allowed:
            raise ValueError(f"{cell}: {fields[0]} reaches beyond the input pairs")
    ports_out = list(inputs) + [plus, minus, "clk", "vdd", "vss"]
    return [f".subckt {name} " + " ".join(ports_out)] + kept + [f".ends {name}"]


def window_deck(settings, plate, shifts):
    """Return a transient deck that times each comparator's integration window."""
    lines = deck_head("dunmerge comparator integration windows", settings)
    lines += ["", "* plate held by the off sampler"] + plate
    lines += ["", "* supply and clock", "vsupply vdd 0 {vdd}",
              f"vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_DELAY_S:g} 100p 100p 2.4n 5n)"]
    half = NOISE_INPUT_MV * 1e-3 / 2
    vcm = settings["vcm"]
    lines += ["", "* outer comparator at vcm", "rclock_outer clock_source clk_outer 50",
              f"xouter_p outer_p 0 plate level={vcm + half:.9g}",
              f"xouter_n outer_n 0 plate level={vcm - half:.9g}",
              "xouter outer_p outer_n clk_outer outer_dp outer_dn vdd 0 dunmerge_comparator",
              "couter_dp outer_dp 0 10f", "couter_dn outer_dn 0 10f"]
    for name in ("mid1", "mid2", "mid3"):
        shift = shifts[name]
        levels = {"ap": vcm + shift / 2 + half, "an": vcm + shift / 2 - half,
                  "bp": vcm - shift / 2 + half, "bn": vcm - shift / 2 - half}
        lines += ["", f"* middle comparator, common modes of {name}",
                  f"rclock_{name} clock_source clk_{name} 50"]
        lines += [f"x{name}_{pin} {name}_{pin} 0 plate level={level:.9g}"
                  for pin, level in levels.items()]
        lines += [f"x{name} {name}_ap {name}_an {name}_bp {name}_bn clk_{name} {name}_dp "
                  f"{name}_dn vdd 0 dunmerge_comparator_mid",
                  f"c{name}_dp {name}_dp 0 10f", f"c{name}_dn {name}_dn 0 10f"]
    saves = ["vdd"] + [f"clk_{name} x{name}.pp x{name}.pn x{name}.xp x{name}.xn"
                       for name in NOISE_SETS]
    lines += ["", ".option noinit", ".control", "set num_threads=1", "save " + " ".join(saves),
              "tran 5p 2.4n", "meas tran supply find v(vdd) at=0.2n",
              "let half = supply/2", f"let latch_level = supply*(1 - {LATCH_DROP:g})"]
    for name in NOISE_SETS:
        lines += [f"* window of {name}",
                  f"let cm_{name} = (v(x{name}.pp) + v(x{name}.pn))/2",
                  f"let latch_{name} = (v(x{name}.xp) + v(x{name}.xn))/2",
                  f"let start_{name} = -1", f"let end_{name} = -1",
                  f"meas tran start_{name} when v(clk_{name})=$&half rise=1",
                  f"meas tran end_{name} when latch_{name}=$&latch_level fall=1 "
                  f"from=$&start_{name}",
                  f"meas tran drain_{name} avg cm_{name} from=$&start_{name} to=$&end_{name}",
                  f'echo "{name}_start_s = $&start_{name}"',
                  f'echo "{name}_end_s = $&end_{name}"',
                  f'echo "{name}_drain_v = $&drain_{name}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_windows(text, vdd):
    """Return each comparator's integration time and its pairs' mean drain level."""
    names = [f"{name}_{part}" for name in NOISE_SETS for part in ("start_s", "end_s", "drain_v")]
    found = figures(text, names)
    windows = {}
    for name in NOISE_SETS:
        start, end = found[f"{name}_start_s"], found[f"{name}_end_s"]
        if start <= 0 or end <= start:
            raise ValueError(f"{name}: no integration window ({start:g} s to {end:g} s)")
        drain = found[f"{name}_drain_v"]
        if not 0 < drain:
            raise ValueError(f"{name}: drain level {drain:g} V")
        windows[name] = {"integration_s": end - start, "drain_v": min(drain, vdd)}
    return windows


def noise_deck(settings, shifts, windows):
    """Return a .noise deck on the input pairs of each comparator, drains held at their level.

    Held drains turn the pairs' noise into a current, which a 1 kohm transresistance reads.
    The source resistors are noiseless, so the figure is the comparator's own.
    """
    netlist = settings["netlist"]
    lines = deck_head("dunmerge comparator input pairs, noise", settings, netlist=False)
    lines += ["", "* input pairs and tails of both comparators"]
    lines += pair_subcircuit(netlist, "dunmerge_comparator", ("inp", "inn"), "outer_pair")
    lines += pair_subcircuit(netlist, "dunmerge_comparator_mid",
                             ("inap", "inan", "inbp", "inbn"), "middle_pair")
    lines += ["", "* supply, tail clock on", "vsupply vdd 0 {vdd}"]
    vcm = settings["vcm"]
    runs = []
    for name in NOISE_SETS:
        if name == "outer":
            levels = {"p": vcm, "n": vcm}
            cell = "outer_pair"
        else:
            shift = shifts[name]
            levels = {"ap": vcm + shift / 2, "an": vcm + shift / 2,
                      "bp": vcm - shift / 2, "bn": vcm - shift / 2}
            cell = "middle_pair"
        drain = windows[name]["drain_v"]
        inputs = ("p",) if name == "outer" else ("ap", "bp")
        lines += ["", f"* {name}"]
        for pin, level in levels.items():
            stimulus = " ac 1" if pin in inputs else ""
            lines += [f"v{name}_{pin} {name}_{pin}_in 0 dc {level:.9g}{stimulus}",
                      f"r{name}_{pin} {name}_{pin}_in {name}_{pin} 50 noisy=0"]
        for side in ("plus", "minus"):
            lines += [f"v{name}_{side} {name}_{side} 0 dc {drain:.9g}",
                      f"h{name}_{side} {name}_out_{side} 0 v{name}_{side} 1k"]
        lines.append(f"x{name} " + " ".join(f"{name}_{pin}" for pin in levels)
                     + f" {name}_plus {name}_minus vdd vdd 0 {cell}")
        runs += [(name, pin) for pin in inputs]
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii"]
    for name, pin in runs:
        lines += [f"noise v({name}_out_plus,{name}_out_minus) v{name}_{pin} dec {NOISE_POINTS} "
                  f"{NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
                  "setplot noise1", f"write noise_{name}_{pin}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", runs


def read_raw(path):
    """Return the vectors of an ngspice ASCII raw file of one real plot, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split()[-1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = lines.index("Values:") + 1
        numbers = [line.split()[-1] for line in lines[values:] if line.strip()]
        data = np.array([float(number) for number in numbers])
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if len(data) != count * points or points < 2:
        raise ValueError(f"{path}: {len(data)} values for {count} vectors of {points} points")
    return dict(zip(names, data.reshape(points, count).T))


def read_noise(path):
    """Return frequency, output and input-referred noise densities of a noise raw file.

    Every device's contribution must be finite and not negative, since a model can give
    a negative thermal noise that lowers the total.
    """
    vectors = read_raw(path)
    missing = [name for name in ("frequency", "onoise_spectrum", "inoise_spectrum")
               if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    contributions = [name for name in vectors if name.startswith("onoise.")]
    if not contributions:
        raise ValueError(f"{path}: no device contributions")
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: {name} is not finite")
        if name != "frequency" and np.any(values < 0):
            raise ValueError(f"{path}: {name} is negative")
    frequency = vectors["frequency"]
    output, referred = vectors["onoise_spectrum"], vectors["inoise_spectrum"]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise ValueError(f"{path}: a total density is zero")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: the frequencies do not rise")
    return frequency, output, referred


def referred_noise(spectra, integration_s):
    """Return the input-referred rms noise in volts over one integration window.

    spectra holds one (frequency, output, input-referred) triple for each input pair, all of
    the same circuit. The pairs' low-frequency gains add, since the input reaches every
    pair. The density is weighted by sinc squared of the window, whose noise bandwidth is
    1/(2 T). Gain through the gate-drain capacitance rises with frequency and does not
    integrate, so only the low-frequency gain refers the output.
    """
    frequency, output, _ = spectra[0]
    for other in spectra[1:]:
        if not np.allclose(other[0], frequency, atol=0) \
                or not np.allclose(other[1], output, rtol=1e-3, atol=0):
            raise ValueError("the output noise differs between runs of one circuit")
    gain = sum(out[0] / referred[0] for _, out, referred in spectra)
    if integration_s <= 0:
        raise ValueError(f"integration time {integration_s:g} s")
    grid = np.linspace(frequency[0], frequency[-1], 200001)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(output / gain)))
    weight = np.sinc(grid * integration_s) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, grid)))


# Settling residue

def step_deck(settings, path=STEP_DECK):
    """Return a DAC deck with the corner's header and netlist."""
    with open(path) as handle:
        text = handle.read()
    if "$SIGNOFF_HEADER" not in text or "$SIGNOFF_NETLIST" not in text:
        raise ValueError(f"{path}: no header or netlist include")
    return (text.replace("$SIGNOFF_HEADER", settings["header"])
            .replace("$SIGNOFF_NETLIST", settings["netlist"]))


def parse_residue(text):
    """Return the residue of the upward and downward steps, each a signed fraction of its step.

    Positive means the plates have not yet come all the way.
    """
    names = [f"{way}_{part}" for way in ("up", "down")
             for part in ("start_s", "before_v", "compare_v", "final_v")]
    found = figures(text, names)
    residues = {}
    for way, sign in (("up", 1), ("down", -1)):
        start = found[f"{way}_start_s"]
        low, high = STEP_WINDOWS[way]
        if not low <= start <= high:
            raise ValueError(f"the {way} step started at {start:g} s, outside its window")
        step = found[f"{way}_final_v"] - found[f"{way}_before_v"]
        if sign * step <= 0:
            raise ValueError(f"the {way} step moved the plates {step:g} V the wrong way")
        residues[way] = (found[f"{way}_final_v"] - found[f"{way}_compare_v"]) / step
    return residues


def worst_residue(residues):
    """Return the residue of larger magnitude, with its sign."""
    return max(residues.values(), key=abs)


# Sampled input

def sampling_deck(settings, plate, unit_farads):
    """Return the sampling deck with the plate's extracted capacitances set."""
    groups = plate["groups"].values()
    coupled = sum(group["units"] * unit_farads + group["strap_coupling_f"]
                  + group["cross_coupling_f"] for group in groups)
    fixed = plate["fixed_f"] - plate["other_plate_f"]
    if fixed < 0:
        raise ValueError("the plate's fixed capacitance is less than its coupling to the other plate")
    text = step_deck(settings, SAMPLING_DECK)
    title, rest = text.split("\n", 1)
    values = f".param c_dac={coupled:.6g} c_fixed={fixed:.6g} c_pair={plate['other_plate_f']:.6g}"
    return "\n".join([title, values, rest])


def parse_sampling(text):
    """Return the 64 held differential plate voltages of the recorded frames, in V."""
    held = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "held":
            continue
        if len(fields) != 3:
            raise ValueError(f"cannot read {line.strip()!r}")
        frame = int(fields[1])
        if frame in held:
            raise ValueError(f"frame {frame} is held twice")
        held[frame] = finite(fields[2], f"held {frame}")
    frames = list(range(record.WARM_UP_FRAMES, record.WARM_UP_FRAMES + record.RECORD_FRAMES))
    if sorted(held) != frames:
        raise ValueError(f"expected held plates for frames {frames[0]} to {frames[-1]}, "
                         f"got {len(held)}")
    values = np.array([held[frame] for frame in frames])
    if np.any(np.abs(values) > 2.0):
        raise ValueError("a held plate voltage is out of range, a measure failed")
    return values


def sampling_fit(held):
    """Return the held record's gain against the input and its effective sampling instant.

    The instant is the time in a frame at which the input had the phase that the held
    record's fundamental has, the delay of the plate behind the input included.
    """
    amplitude, phase, _ = spectrum.sine_fit(held, record.SIGNAL_BIN)
    first = 2 * np.pi * record.SIGNAL_HZ * record.WARM_UP_FRAMES * record.FRAME_S
    instant = ((phase - first) / (2 * np.pi * record.SIGNAL_HZ)) % (1 / record.SIGNAL_HZ)
    return amplitude / record.INPUT_AMPLITUDE_V, instant


def sampling_error(held):
    """Return what the held plates carry beyond a coherent sine: the sampler's distortion.

    The sine's own gain, phase and offset are left out, because the model's effective
    LSB and sampling instant already carry them.
    """
    amplitude, phase, offset = spectrum.sine_fit(held, record.SIGNAL_BIN)
    angle = 2 * np.pi * record.SIGNAL_BIN * np.arange(len(held)) / len(held)
    return held - (amplitude * np.sin(angle + phase) + offset)


# Bottom-plate charge

def bottom_charge(text, plate, unit_farads, vref, vcm):
    """Return the Vref charge of the pre-shift beyond its units, in F per unit and volt.

    The deck moves Ma and Mb of one DAC from Vcm to Vref on topp (and to ground on topn)
    and integrates the Vref current until the decoupling has recharged. The units and
    their straps take C ((Vref - Vtop after) - (Vcm - Vtop before)); the rest is the
    bottom plates' own wiring and junctions and the overlap of their switches.
    """
    found = figures(text, ["preshift_charge_fc", "top_p_move_mv"])
    charge = found["preshift_charge_fc"] * 1e-15
    move = found["top_p_move_mv"] * 1e-3
    if charge <= 0 or move <= 0:
        raise ValueError(f"the pre-shift drew {charge:g} C and moved topp {move:g} V")
    units = sum(plate["groups"][group]["units"] for group in PRESHIFT_GROUPS)
    coupled = sum(plate["groups"][group]["units"] * unit_farads
                  + plate["groups"][group]["strap_coupling_f"] for group in PRESHIFT_GROUPS)
    swing = vref - vcm
    extra = charge - coupled * (swing - move)
    return extra / (units * swing)


# Whole run

def characterise(folder=None, mismatch=True, report=print):
    """Run every block simulation at the environment's corner and return the figures.

    Without mismatch every copy of a comparator is the same circuit, so one copy of each
    kind is bisected in place of COPIES.

    An offset is a copy's trip point in mV of differential input, above which dp wins. The
    middle comparator's input is the one seen by both pairs. A group's strap_coupling_f is
    its strap under the plate's own units, and cross_coupling_f the other side's strap.
    fixed_f holds the rest of the plate's wiring, the other top plate included
    (other_plate_f). The settling residue is positive while the plates are short of their
    final level.
    """
    settings = environment()
    folder = folder or settings["dir"]
    os.makedirs(folder, exist_ok=True)
    check_header(settings["header"], settings)
    with open(settings["netlist"]) as handle:
        check_no_klu(settings["netlist"], handle.read())
    started = time.time()
    copies = COPIES if mismatch else 1
    report(f"characterising at {settings['corner']}, mismatch {'on' if mismatch else 'off'}, "
           f"in {folder}")

    # read the extracted DAC
    width, length = unit_size(settings["netlist"])
    plate_figures, notes = plates(settings["netlist"])
    for note in notes:
        report(f"note: {note}")
    plate_source, shifts = offset_bench_parts()

    def offsets_full():
        deck, names = offset_deck(settings, middle_only=False, mismatch=mismatch, count=copies)
        report(f"offsets: bisecting {len(names)} copies at cycle 1's common modes")
        log = run(folder, "offsets_all", deck)
        return parse_offsets(log, names), parse_draws(log)

    def offsets_middle():
        deck, names = offset_deck(settings, middle_only=True, mismatch=mismatch, count=copies)
        report("offsets: bisecting the middle copies at cycle 2's and 3's common modes")
        log = run(folder, "offsets_middle", deck)
        return parse_offsets(log, names), parse_draws(log)

    def units():
        report(f"units: {UNITS} MIM units of {width:g} x {length:g} um")
        deck = unit_deck(settings, width, length, UNITS, mismatch)
        return unit_figures(parse_units(run(folder, "units", deck), UNITS))

    def plate_load():
        report("plate load: AC shares of the sampler and comparators")
        return parse_plate_load(run(folder, "plate_load", plate_deck(settings)))

    def residue():
        report("settling: largest step of a cycle in each direction")
        return parse_residue(run(folder, "dac_step", step_deck(settings)))

    def sampling():
        report("sampling: the adc record through the samplers onto one DAC's plates")
        log = run(folder, "sampling", sampling_deck(settings, plate_figures["topp"],
                                                    unit["capacitance_f"]))
        return parse_sampling(log)

    def preshift_charge():
        report("charge: Vref charge of one pre-shift")
        return run(folder, "preshift_charge", step_deck(settings, CHARGE_DECK))

    def noise():
        report("noise: integration windows from a transient")
        log = run(folder, "noise_windows", window_deck(settings, plate_source, shifts))
        windows = parse_windows(log, settings["vdd"])
        report("noise: .noise on the input pairs")
        deck, runs = noise_deck(settings, shifts, windows)
        run(folder, "noise", deck)
        result = {}
        for name in NOISE_SETS:
            spectra = [read_noise(os.path.join(folder, f"noise_{name}_{pin}.raw"))
                       for run_name, pin in runs if run_name == name]
            result[name] = referred_noise(spectra, windows[name]["integration_s"]) * 1e3
        return result, windows

    # Measure the unit first, which the sampling deck needs
    unit = units()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(task) for name, task in
                (("offsets_full", offsets_full), ("offsets_middle", offsets_middle),
                 ("residue", residue), ("noise", noise), ("plate_load", plate_load),
                 ("sampling", sampling), ("preshift_charge", preshift_charge))}
        results, errors = {}, []
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (SimulationError, ValueError, OSError) as error:
                errors.append(f"{name}: {error}")
    if errors:
        raise SimulationError("; ".join(errors))

    # check that both offset runs drew the same middle copies
    (full, undecided_full), draws_full = results["offsets_full"]
    (middle, undecided_middle), draws_middle = results["offsets_middle"]
    shared = check_shared_draws(draws_full, draws_middle)
    offsets = {"low": full["low"], "high": full["high"], "mid1": full["mid1"],
               "mid2": middle["mid2"], "mid3": middle["mid3"]}
    for kind, trials in undecided_by_kind(undecided_full + undecided_middle).items():
        report(f"note: {trials} trials of the {kind} copies were still undecided when the clock "
               "fell and count as low, as in the converter (offsets_*.log)")

    # compare the DAC's AC share with the extracted plate
    load, dac_share = results["plate_load"]
    extracted = plate_total(plate_figures["topp"], unit["capacitance_f"])
    if abs(dac_share - extracted) > 0.005 * extracted:
        raise ValueError(f"the DAC's AC plate share {dac_share:.4g} F differs from the "
                         f"extracted plate {extracted:.4g} F")

    noise_mv, windows = results["noise"]
    measurements = {
        "corner": settings["corner"], "vdd": settings["vdd"], "vref": settings["vref"],
        "vcm": settings["vcm"], "temp": settings["temp"],
        "unit": unit,
        "plates": plate_figures,
        "plate_load_f": load,
        "offsets_mv": offsets,
        "noise_mv_rms_estimate": {"outer": noise_mv["outer"],
                                  "middle": max(noise_mv[name] for name in
                                                ("mid1", "mid2", "mid3"))},
        "settling_residue": worst_residue(results["residue"]),
        "sampled_record_v": [float(value) for value in results["sampling"]],
        "bottom_charge_f_per_unit": bottom_charge(results["preshift_charge"],
                                                  plate_figures["topp"], unit["capacitance_f"],
                                                  settings["vref"], settings["vcm"]),
    }
    validate(measurements, copies)
    with open(os.path.join(folder, "measurements.json"), "w") as handle:
        json.dump(measurements, handle, indent=1)
        handle.write("\n")

    # print the figures
    report(f"unit_capacitance_ff = {unit['capacitance_f'] * 1e15:.5g}")
    report(f"unit_sigma_pct = {unit['sigma'] * 100:.4g}")
    for plate in PLATES:
        entry = plate_figures[plate]
        report(f"{plate}_fixed_ff = {entry['fixed_f'] * 1e15:.4g}")
        report(f"{plate}_other_plate_ff = {entry['other_plate_f'] * 1e15:.4g}")
        for group, figures_of in entry["groups"].items():
            report(f"{plate}_{group}_units = {figures_of['units']}")
            report(f"{plate}_{group}_strap_ff = {figures_of['strap_coupling_f'] * 1e15:.4g}")
            report(f"{plate}_{group}_cross_ff = {figures_of['cross_coupling_f'] * 1e15:.4g}")
    report(f"plate_dac_ac_ff = {dac_share * 1e15:.5g}")
    report(f"plate_dac_extracted_ff = {extracted * 1e15:.5g}")
    report(f"plate_load_converting_ff = {load['converting'] * 1e15:.4g}")
    report(f"plate_load_tracking_ff = {load['tracking'] * 1e15:.4g}")
    for name in OFFSET_SETS:
        values = np.array(offsets[name])
        report(f"offset_{name}_mean_mv = {values.mean():.4g}")
        if len(values) > 1:
            report(f"offset_{name}_sigma_mv = {values.std(ddof=1):.4g}")
    report(f"offset_shared_draws_checked = {shared}")
    report(f"offset_undecided_trials = {len(undecided_full) + len(undecided_middle)}")
    for name in NOISE_SETS:
        report(f"integration_{name}_ps = {windows[name]['integration_s'] * 1e12:.4g}")
        report(f"noise_{name}_mv_estimate = {noise_mv[name]:.4g}")
    report(f"noise_middle_mv_estimate = {measurements['noise_mv_rms_estimate']['middle']:.4g}")
    for way, value in results["residue"].items():
        report(f"settling_residue_{way} = {value:.4g}")
    report(f"settling_residue = {measurements['settling_residue']:.4g}")
    report(f"bottom_charge_ff_per_unit = {measurements['bottom_charge_f_per_unit'] * 1e15:.4g}")
    held = np.array(measurements["sampled_record_v"])
    gain, instant = sampling_fit(held)
    error = sampling_error(held)
    report(f"sampling_gain = {gain:.5g}")
    report(f"sampling_instant_ns = {instant * 1e9:.4g}")
    report(f"sampling_error_rms_mv = {np.sqrt(np.mean(error ** 2)) * 1e3:.4g}")
    cpu = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in CPU_SECONDS.items())
    report(f"ngspice CPU time: {cpu}, {sum(CPU_SECONDS.values()):.0f} s in all")
    report(f"characterisation took {time.time() - started:.0f} s of wall time")
    return measurements


# Measurement file

def validate(measurements, copies=COPIES):
    """Check a measurement dictionary's keys, counts and numbers, failing with ValueError."""
    def number(value, name, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} is not a number: {value!r}")
        finite(value, name)
        if positive and value <= 0:
            raise ValueError(f"{name} is not positive: {value!r}")

    def keys(mapping, wanted, name):
        if not isinstance(mapping, dict):
            raise ValueError(f"{name} is not a table")
        missing = [key for key in wanted if key not in mapping]
        if missing:
            raise ValueError(f"{name} lacks {', '.join(missing)}")

    keys(measurements, ("corner", "vdd", "vref", "vcm", "temp", "unit", "plates",
                        "plate_load_f", "offsets_mv", "noise_mv_rms_estimate",
                        "settling_residue", "bottom_charge_f_per_unit", "sampled_record_v"),
         "measurements")
    if not isinstance(measurements["corner"], str) or not measurements["corner"]:
        raise ValueError("corner is not a name")
    for name in ("vdd", "vref", "vcm"):
        number(measurements[name], name, positive=True)
    number(measurements["temp"], "temp")

    unit = measurements["unit"]
    keys(unit, ("capacitance_f", "sigma", "count"), "unit")
    number(unit["capacitance_f"], "unit.capacitance_f", positive=True)
    number(unit["sigma"], "unit.sigma")
    if unit["sigma"] < 0:
        raise ValueError("unit.sigma is negative")
    if not isinstance(unit["count"], int) or unit["count"] < 2:
        raise ValueError(f"unit.count is {unit['count']!r}")

    keys(measurements["plates"], PLATES, "plates")
    for plate in PLATES:
        entry = measurements["plates"][plate]
        keys(entry, ("groups", "fixed_f"), plate)
        number(entry["fixed_f"], f"{plate}.fixed_f")
        keys(entry["groups"], GROUPS, f"{plate}.groups")
        extra = [name for name in entry["groups"] if name not in GROUPS]
        if extra:
            raise ValueError(f"{plate}.groups has unknown groups {', '.join(extra)}")
        for group in GROUPS:
            figures_of = entry["groups"][group]
            keys(figures_of, ("units", "strap_coupling_f"), f"{plate}.{group}")
            if not isinstance(figures_of["units"], int) or figures_of["units"] < 0:
                raise ValueError(f"{plate}.{group}.units is {figures_of['units']!r}")
            number(figures_of["strap_coupling_f"], f"{plate}.{group}.strap_coupling_f")
            if "cross_coupling_f" in figures_of:
                number(figures_of["cross_coupling_f"], f"{plate}.{group}.cross_coupling_f")

    keys(measurements["plate_load_f"], ("converting", "tracking"), "plate_load_f")
    for state in ("converting", "tracking"):
        number(measurements["plate_load_f"][state], f"plate_load_f.{state}", positive=True)

    keys(measurements["offsets_mv"], OFFSET_SETS, "offsets_mv")
    for name in OFFSET_SETS:
        values = measurements["offsets_mv"][name]
        if not isinstance(values, list) or len(values) != copies:
            raise ValueError(f"offsets_mv.{name} does not hold {copies} copies")
        for index, value in enumerate(values):
            number(value, f"offsets_mv.{name}[{index}]")

    keys(measurements["noise_mv_rms_estimate"], ("outer", "middle"), "noise_mv_rms_estimate")
    for name in ("outer", "middle"):
        number(measurements["noise_mv_rms_estimate"][name], f"noise.{name}", positive=True)
    number(measurements["settling_residue"], "settling_residue")
    number(measurements["bottom_charge_f_per_unit"], "bottom_charge_f_per_unit")
    held = measurements["sampled_record_v"]
    if not isinstance(held, list) or len(held) != record.RECORD_FRAMES:
        raise ValueError(f"sampled_record_v does not hold {record.RECORD_FRAMES} frames")
    for index, value in enumerate(held):
        number(value, f"sampled_record_v[{index}]")
    if measurements["bottom_charge_f_per_unit"] < 0:
        raise ValueError("bottom_charge_f_per_unit is negative")
    return measurements


def load(path):
    """Read and check a measurements.json."""
    with open(path) as handle:
        try:
            measurements = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from error
    return validate(measurements)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--no-mismatch", action="store_true",
                        help="mismatch off, for the nominal systematic offsets")
    args = parser.parse_args(argv)
    try:
        characterise(args.folder, mismatch=not args.no_mismatch,
                     report=lambda line: print(line, flush=True))
    except (SimulationError, ValueError, RuntimeError, OSError) as error:
        print(f"characterisation failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
