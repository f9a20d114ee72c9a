"""Time of each bench run in a signoff folder."""

import glob
import os
import re
import sys
import tomllib

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)

# signoff's time-out of a bench run without its own minutes
DEFAULT_MINUTES = 30
# Each time-out should hold eight runs: four for a slower machine, 1.3 for the spread
# between runs of one tree and 1.5 to spare
MARGIN = 8

# Deck runs leave run.log, command benches command.log beside the command line file
DECK_LOG = "run.log"
COMMAND_LOG = "command.log"
COMMAND_LINE = "command.log.cmd"


def analysis_seconds(log_path):
    """Return the analysis CPU seconds that ngspice printed in one run log, or None if none."""
    with open(log_path) as handle:
        text = handle.read()
    found = PATTERN.findall(text)
    if not found:
        return None
    return sum(float(value) for value in found)


def wall_seconds(log_path):
    """Return a command's wall time, from its command line file to its log's last write."""
    started = os.path.getmtime(os.path.join(os.path.dirname(log_path), COMMAND_LINE))
    finished = os.path.getmtime(log_path)
    if finished < started:
        raise ValueError(f"{log_path}: log older than its command line")
    return finished - started


def label(folder, log):
    """Return (bench, corner or sample) of one run log, marking runs under a fault."""
    parts = os.path.relpath(log, folder).split(os.sep)
    bench = parts[-3]
    if "faults" in parts:
        bench += f" (fault {parts[parts.index('faults') + 1]})"
    return bench, parts[-2]


def collect(folder):
    """Return (bench, run, seconds or None, kind) for every run under a signoff folder.

    kind is "cpu" for ngspice's analysis time of a deck and "wall" for a command bench.
    seconds is None for a deck whose log holds no analysis time, such as a run that
    stopped early.
    """
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"no signoff folder {folder}")
    rows = []
    for name, timer, kind in ((DECK_LOG, analysis_seconds, "cpu"),
                              (COMMAND_LOG, wall_seconds, "wall")):
        pattern = os.path.join(folder, "**", "spec", "*", "*", name)
        for log in sorted(glob.glob(pattern, recursive=True)):
            rows.append((*label(folder, log), timer(log), kind))
    if not rows:
        raise FileNotFoundError(f"no bench run.log or command.log under {folder}")
    return sorted(rows, key=lambda row: (row[0], row[1]))


def timeouts(configs):
    """Return each bench's time-out in seconds from the signoff configurations.

    A bench named in more than one configuration takes its shortest time-out.
    """
    found = {}
    for path in configs:
        with open(path, "rb") as handle:
            try:
                config = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise ValueError(f"{path}: {error}") from None
        patience = config.get("patience", 1)
        for bench in config.get("bench", []):
            seconds = bench.get("minutes", DEFAULT_MINUTES) * 60 * patience
            found[bench["name"]] = min(seconds, found.get(bench["name"], seconds))
    if not found:
        raise ValueError("no benches in the configurations")
    return found


def longest(rows, limits):
    """Return (bench, runs, longest seconds, time-out seconds) for every bench that ran.

    A run under a fault counts for its bench. A bench that no configuration names fails.
    """
    runs = {}
    for bench, _, seconds, _ in rows:
        name = bench.split(" (fault ")[0]
        if name not in limits:
            raise KeyError(f"bench {name} ran but no configuration gives its time-out")
        runs.setdefault(name, []).append(seconds)
    table = []
    for name, times in sorted(runs.items()):
        measured = [seconds for seconds in times if seconds is not None]
        table.append((name, len(times), max(measured) if measured else None, limits[name]))
    return table


def main(folder, configs=None):
    rows = collect(folder)
    configs = configs or sorted(glob.glob(os.path.join("signoff", "*.toml")))
    limits = timeouts([path for path in configs if not path.endswith(".limits.toml")])
    totals = {}
    print("deck runs give ngspice's analysis time on one thread, commands their wall time")
    for bench, run, seconds, kind in rows:
        if seconds is None:
            print(f"{bench:36s} {run:24s}      no analysis time in the log")
            continue
        print(f"{bench:36s} {run:24s} {seconds:9.1f} s {kind}")
        key = (bench, kind)
        totals[key] = totals.get(key, 0.0) + seconds
    print("total by bench:")
    for (bench, kind), seconds in sorted(totals.items()):
        print(f"{bench:36s} {seconds / 60:9.2f} min {kind}")
    print(f"longest run of each bench against its time-out, which should be {MARGIN} times it:")
    for bench, count, seconds, limit in longest(rows, limits):
        if seconds is None:
            print(f"{bench:24s} {count:3d} runs, no time in a log, time-out {limit:6.0f} s")
            continue
        flag = "" if seconds * MARGIN <= limit else f"  (under {MARGIN} times)"
        print(f"{bench:24s} {count:3d} runs, longest {seconds:7.1f} s, time-out {limit:6.0f} s, "
              f"{limit / seconds:6.1f} times{flag}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
