"""Figures of the routed logic from the stock flow's logs and the timing script's output."""

import argparse
import json
import os
import re
import sys

TIMING = ("flow_setup_slack_ns", "flow_hold_slack_ns", "rail_to_line_ns",
          "decision_to_code_slack_ns", "line_rise_transition_ns", "line_fall_transition_ns")

# Timing argument of the capture window at both Liberty corners
WINDOW = tuple(f"{figure}_{corner}_ns" for corner in ("slow", "fast")
               for figure in ("decision_set", "set_end", "held_slack", "slot_change",
                              "slot_after_cmpclk", "window_ready_slack"))

# Routed loads of the rails and of cmpclk
LOADS = ("load_dp0_ff", "load_dp1_ff", "load_dp2_ff", "load_dn0_ff", "load_dn1_ff",
         "load_dn2_ff", "load_cmpclk_ff")
DRIVE = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
         "finish__timing__drv__max_fanout")


def last_count(text, pattern, what):
    """Return the integer of the last match of pattern, or raise ValueError."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ValueError(f"no {what} in the flow's output")
    return int(found[-1])


def timing_figures(text):
    """Return the timing script's figures, each required once or more."""
    figures = {}
    for name in TIMING + WINDOW + LOADS:
        values = re.findall(rf"^{re.escape(name)} = (-?\d+\.\d+)$", text, re.M)
        if not values:
            raise ValueError(f"no {name} line in the timing output")
        figures[name] = float(values[-1])
    return figures


def violations(route_log, timing_text, metrics):
    """Return routing DRC, antenna and drive violations of the routed design."""
    drc = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                     "detailed routing violation count")
    nets = last_count(timing_text, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                      "antenna net violation count")
    pins = last_count(timing_text, r"\[INFO ANT-0001\] Found (\d+) pin violations\.",
                      "antenna pin violation count")
    drive = 0
    for key in DRIVE:
        if key not in metrics:
            raise ValueError(f"no {key} in the final report")
        drive += int(metrics[key])
    return drc + max(nets, pins) + drive


def figures(folder):
    """Return the printed figures of one flow run folder."""
    logs = os.path.join(folder, "logs", "sky130hd", "dunmerge_logic", "base")
    with open(os.path.join(logs, "5_2_route.log")) as handle:
        route_log = handle.read()
    with open(os.path.join(logs, "6_report.json")) as handle:
        metrics = json.load(handle)
    text = ""
    for name in ("timing_slack.log", "timing_rails.log", "timing_window_slow.log",
                 "timing_window_fast.log"):
        with open(os.path.join(folder, name)) as handle:
            text += handle.read()
    timing = timing_figures(text)
    held = {
        "held_to_line_ns": max(timing["decision_set_slow_ns"], timing["decision_set_fast_ns"]),
        "held_to_line_slack_ns": min(timing["held_slack_slow_ns"], timing["held_slack_fast_ns"]),
    }
    return {
        "violations": violations(route_log, text, metrics),
        "setup_slack_ns": min(timing["flow_setup_slack_ns"], held["held_to_line_slack_ns"],
                              timing["decision_to_code_slack_ns"],
                              timing["window_ready_slack_slow_ns"],
                              timing["window_ready_slack_fast_ns"]),
        "hold_slack_ns": timing["flow_hold_slack_ns"],
        **timing,
        **held,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    options = parser.parse_args(argv)
    try:
        result = figures(options.folder)
    except (OSError, ValueError) as error:
        print(f"flow report failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
