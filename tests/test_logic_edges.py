"""Cycle register gating and driver lines in Icarus."""

import os
import re
import subprocess

from dunmerge import switching

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_testbench(name, tmp_path, arguments=()):
    """Compile and run one logic testbench, returning its output."""
    binary = tmp_path / name
    sources = [os.path.join(ROOT, "tests", "logic", f"{name}.sv"),
               os.path.join(ROOT, "rtl", "dunmerge_logic.sv")]
    print(f"compiling {name} in Icarus")
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "tests", "logic"),
                    "-o", str(binary), *sources], check=True,
                   capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], check=True,
                            capture_output=True, text=True)
    print(result.stdout)
    return result.stdout


def failure_count(output):
    match = re.search(r"^failures = (\d+)$", output, re.M)
    assert match, "testbench printed no failure count"
    return int(match.group(1))


def test_late_rail_does_not_set_the_next_cycle(tmp_path):
    assert failure_count(run_testbench("cycle_edges_tb", tmp_path)) == 0


def test_line_follows_live_rail_and_holds(tmp_path):
    assert failure_count(run_testbench("live_rail_tb", tmp_path)) == 0


def line_word(decisions):
    """Return {up1, dn1, up2, dn2} as the switching tables drive them after the given cycles."""
    word = 0
    for table in (switching.DAC1, switching.DAC2):
        lines = switching.driver_lines(table, decisions)
        for side in (0, 1):
            byte = sum(int(pair[side]) << (7 - index) for index, pair in enumerate(lines))
            word = (word << 8) | byte
    return word


def test_every_code_drives_the_tables_lines(tmp_path):
    cases = tmp_path / "codes.txt"
    with open(cases, "w") as file:
        for code in range(64):
            _, decisions, _ = switching.convert(code - 32 + 0.5)
            rails = [sum(int(bit) << index for index, bit in enumerate(cycle))
                     for cycle in decisions]
            words = [line_word(decisions[:cycle]) for cycle in range(4)]
            file.write(f"{code} " + " ".join(f"{rail:x}" for rail in rails) + " "
                       + " ".join(f"{word:08x}" for word in words) + "\n")
    output = run_testbench("code_walk_tb", tmp_path, [f"+cases={cases}"])
    assert re.search(r"^frames = 64$", output, re.M)
    assert failure_count(output) == 0
