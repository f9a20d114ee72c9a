"""Cycle register gating in Icarus."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_late_rail_does_not_set_the_next_cycle(tmp_path):
    binary = tmp_path / "cycle_edges"
    sources = [os.path.join(ROOT, "tests", "logic", "cycle_edges_tb.sv"),
               os.path.join(ROOT, "rtl", "dunmerge_logic.sv")]
    print("compiling the cycle edge testbench in Icarus")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], check=True,
                   capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True)
    print(result.stdout)
    match = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    assert match, "testbench printed no failure count"
    assert int(match.group(1)) == 0
