"""Self-checking logic bench in Icarus, on the RTL or on a routed netlist with its SDF."""

import argparse
import os
import random
import re
import subprocess
import sys

from dunmerge import switching

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "tests", "logic", "logic_bench_tb.sv")
RTL = os.path.join(ROOT, "rtl", "dunmerge_logic.sv")
SEED = 1

# Thermometer patterns of one cycle that are not sorted (bit 0 is the low threshold)
BUBBLES = ((False, True, False), (False, False, True), (True, False, True),
           (False, True, True))


def line_word(decisions):
    """Return {up1, dn1, up2, dn2} as the switching tables drive them."""
    word = 0
    for table in (switching.DAC1, switching.DAC2):
        lines = switching.driver_lines(table, decisions)
        for side in (0, 1):
            byte = sum(int(pair[side]) << (7 - index) for index, pair in enumerate(lines))
            word = (word << 8) | byte
    return word


def rail_masks(cycle):
    """Return the dp and dn masks of one cycle's decisions."""
    high = sum(1 << index for index, decision in enumerate(cycle) if decision is True)
    low = sum(1 << index for index, decision in enumerate(cycle) if decision is False)
    return high, low


def code_decisions(code):
    return switching.convert(code - 32 + 0.5)[1]


def cases():
    """Return (name, decisions) for every code, bubble and undecided comparator."""
    result = [(f"code_{code}", code_decisions(code)) for code in range(64)]

    # Put each bubble into each cycle of a few codes
    for base in (0, 21, 42, 63):
        for cycle in range(3):
            for number, pattern in enumerate(BUBBLES):
                decisions = list(code_decisions(base))
                decisions[cycle] = pattern
                result.append((f"bubble_{base}_cycle{cycle + 1}_{number}", decisions))

    # Leave one comparator, or all three, undecided in each cycle
    for base in (10, 53):
        for cycle in range(3):
            for bit in (0, 1, 2, None):
                decisions = list(code_decisions(base))
                decisions[cycle] = tuple(
                    switching.UNDECIDED if bit in (None, index) else decision
                    for index, decision in enumerate(decisions[cycle]))
                label = "all" if bit is None else f"c{bit + 1}"
                result.append((f"undecided_{base}_cycle{cycle + 1}_{label}", decisions))
    return result


# Edges of cmpclk and the rails in ps, drawn on a 50 ps grid
# cmpclk rises 200 to 500 ps after clk and falls 293 to 433 ps after clk falls, or 404 to
# 666 ps after the last of three decisions, and the rails reset 374 to 590 ps after it
# (buffers_timing at tt, ss_cold, ss_hot and ff_hot: clock_to_cmpclk_fall_ps,
# rail_to_cmpclk_ps, and rail_high_ps less rail_to_cmpclk_ps). A rail rises 150 ps (a large
# overdrive at ff_hot) to 1150 ps (comparator_delay at ss_cold, 1.12 ns) after cmpclk.
GRID_PS = 50
CMPCLK_RISE_PS = (200, 500)
CMPCLK_STOP_PS = (400, 700)
CMPCLK_LATE_PS = (250, 450)
RAIL_RESET_PS = (350, 600)
DECISION_PS = (150, 1150)


def draw(rng, bounds):
    """Return a time in ps between two bounds on the stimulus grid."""
    return rng.randrange(bounds[0] // GRID_PS, bounds[1] // GRID_PS + 1) * GRID_PS


def write_cases(path, seed=SEED):
    """Write one line a frame: rails, decision and cmpclk times in ps and the expected lines and code.

    The lines while tracking are those before cycle 1, because the pre-shift lines stay
    set and only hold keeps their plates at vcm.
    """
    rng = random.Random(seed)
    count = 0
    with open(path, "w") as handle:
        for name, decisions in cases():
            masks = [rail_masks(cycle) for cycle in decisions]
            delays = [draw(rng, DECISION_PS) for _ in range(9)]
            edges = [draw(rng, bounds) for _ in range(3)
                     for bounds in (CMPCLK_RISE_PS, CMPCLK_STOP_PS, CMPCLK_LATE_PS, RAIL_RESET_PS)]
            words = [line_word(decisions[:cycle]) for cycle in range(4)]
            words.append(line_word([]))
            fields = [name, str(switching.output_code(decisions))]
            fields += [f"{mask:x}" for pair in masks for mask in pair]
            fields += [str(delay) for delay in delays]
            fields += [str(edge) for edge in edges]
            fields += [f"{word:08x}" for word in words]
            handle.write(" ".join(fields) + "\n")
            count += 1
    return count


def figure(output, name):
    """Return an integer figure that the testbench printed, or None."""
    match = re.search(rf"^{name} = (-?\d+)$", output, re.M)
    return int(match.group(1)) if match else None


def judge(output, frames_expected, timed):
    """Return (failures, line_delay_ps) from the testbench output, or raise ValueError."""
    failures = figure(output, "failures")
    frames = figure(output, "frames")
    delay = figure(output, "line_delay_ps")
    if failures is None or frames is None or delay is None:
        raise ValueError("the testbench printed no failures, frames or line_delay_ps line")
    if frames != frames_expected:
        raise ValueError(f"the testbench ran {frames} frames of {frames_expected}")
    listed = len(re.findall(r"^FAIL ", output, re.M))
    if listed != failures:
        raise ValueError(f"the testbench listed {listed} failures but counted {failures}")
    if timed and delay <= 0:
        raise ValueError("no delay from a rail to a line, so the SDF was not annotated")
    if re.search(r"^SDF ERROR", output, re.M):
        raise ValueError("the SDF was not read")
    return failures, delay


def cell_models(netlist, folder):
    """Write the timing models of the cells that a netlist uses, and return the file.

    The kit's cell Verilog without power pins fails to compile as a whole (its bleeder
    cell's specify block names a port that the module lacks), so the preprocessed
    library is cut to the modules that the netlist instantiates.
    """
    cells = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "verilog")
    flat = os.path.join(folder, "cells_preprocessed.v")
    subprocess.run(["iverilog", "-E", "-o", flat, os.path.join(cells, "primitives.v"),
                    os.path.join(cells, "sky130_fd_sc_hd.v")], check=True)
    with open(netlist) as handle:
        used = set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", handle.read(), re.M))
    if not used:
        raise ValueError(f"no sky130_fd_sc_hd cell in {netlist}")
    with open(flat) as handle:
        text = handle.read()
    kept = re.findall(r"^primitive .*?^endprimitive", text, re.M | re.S)
    found = set()
    for block in re.findall(r"^module .*?^endmodule", text, re.M | re.S):
        name = re.match(r"module\s+(\w+)", block).group(1)
        if name in used:
            kept.append(block)
            found.add(name)
    if found != used:
        raise ValueError(f"no cell model for {sorted(used - found)}")
    path = os.path.join(folder, "cells_used.v")
    with open(path, "w") as handle:
        handle.write("`timescale 1ns / 1ps\n" + "\n\n".join(kept) + "\n")
    return path


# Largest port wire that may be left out of the SDF
# The rails move on a 100 ps grid and every line is checked 2.4 ns after its rail
# falls, so a wire of up to 20 ps moves no check; routed runs give 3 to 6 ps.
PORT_WIRE_LIMIT_NS = 0.020


def port_pins(netlist_text):
    """Return the instance pins (instance.pin) of a netlist that sit on bus-bit port nets."""
    buses = set(re.findall(r"^\s*(?:input|output)\s+\[\d+:\d+\]\s+(\w+)\s*;", netlist_text, re.M))
    pins = set()
    for instance, body in re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+(\S+)\s*\((.*?)\);",
                                     netlist_text, re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\(\s*(\w+)\[\d+\]\s*\)", body):
            if net in buses:
                pins.add(f"{instance.lstrip(chr(92))}.{pin}")
    return buses, pins


def port_interconnects(sdf_text, netlist_text):
    """Return the SDF text without interconnects on bus-bit port nets, and their largest delay.

    Icarus annotates only one load of a net that is a bus bit of a port and reports
    "Could not find intermodpath" for the others, so those entries are taken out and
    their largest delay in ns is returned for the caller to bound.
    """
    buses, pins = port_pins(netlist_text)
    if not buses:
        raise ValueError("no bus port in the netlist")
    kept = []
    largest = 0.0
    pattern = re.compile(r"^\s*\(INTERCONNECT\s+(\S+)\s+(\S+)\s+(.*)\)\s*$")
    for line in sdf_text.splitlines():
        match = pattern.match(line)
        if match is None:
            kept.append(line)
            continue
        source, load, values = match.groups()
        on_port = any(re.fullmatch(rf"{name}\[\d+\]", end) for name in buses
                      for end in (source, load)) or source in pins or load in pins
        if not on_port:
            kept.append(line)
            continue
        numbers = re.findall(r"-?\d+\.\d+|-?\d+", values)
        if not numbers:
            raise ValueError(f"unparsed SDF interconnect: {line.strip()}")
        largest = max(largest, *(float(number) for number in numbers))
    return "\n".join(kept) + "\n", largest


def compile_and_run(folder, netlist=None, sdf=None):
    """Compile the bench in Icarus and return the simulation output."""
    cases_path = os.path.join(folder, "logic_bench_cases.txt")
    frames = write_cases(cases_path)
    binary = os.path.join(folder, "logic_bench.vvp")
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "tests", "logic"),
               "-o", binary, TESTBENCH]
    if netlist:
        command[1:1] = ["-gspecify", "-ginterconnect", "-Tmax"]
        command += [netlist, cell_models(netlist, folder)]
    else:
        command.append(RTL)
    print(f"compiling the logic bench ({'netlist ' + netlist if netlist else 'RTL'})", flush=True)
    subprocess.run(command, check=True)
    arguments = ["vvp", "-n", binary, f"+cases={cases_path}"]
    if sdf:
        with open(sdf) as handle, open(netlist) as netlist_handle:
            text, port_wire = port_interconnects(handle.read(), netlist_handle.read())
        if port_wire > PORT_WIRE_LIMIT_NS:
            raise ValueError(f"a bus-bit port wire of {port_wire:.3f} ns cannot be left out")
        print(f"left out the bus-bit port wires of the SDF, at most {port_wire:.3f} ns",
              flush=True)
        annotated = os.path.join(folder, "annotated.sdf")
        with open(annotated, "w") as handle:
            handle.write(text)
        arguments.append(f"+sdf={annotated}")
    print(f"running {frames} frames", flush=True)
    result = subprocess.run(arguments, check=True, capture_output=True, text=True)
    with open(os.path.join(folder, "logic_bench.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result.stdout + result.stderr, frames


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="gate-level Verilog netlist in place of the RTL")
    parser.add_argument("--sdf", help="SDF of the netlist, required with --netlist")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    options = parser.parse_args(argv)
    if bool(options.netlist) != bool(options.sdf):
        parser.error("--netlist and --sdf go together")
    os.makedirs(options.folder, exist_ok=True)

    try:
        output, frames = compile_and_run(options.folder, options.netlist, options.sdf)
        failures, delay = judge(output, frames, timed=bool(options.sdf))
    except (subprocess.CalledProcessError, ValueError, OSError) as error:
        print(f"logic bench failed to run: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(line)
    print(f"{options.prefix}frames = {frames}")
    print(f"{options.prefix}line_delay_ps = {delay}")
    print(f"{options.prefix}failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
