"""Logic bench, reset test and flow report parsing."""

import os
import shutil
import subprocess

import pytest

from dunmerge import flow_report, logic_bench, logic_reset, switching

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
GOOD = "FAIL code_1 after cycle 2: lines\nframes = 136\nline_delay_ps = 812\nfailures = 1\n"


def test_cases_cover_codes_bubbles_and_undecided(tmp_path):
    path = tmp_path / "cases.txt"
    count = logic_bench.write_cases(path)
    lines = path.read_text().splitlines()
    print(f"{count} frames written")
    assert count == len(lines) == 136
    assert all(len(line.split()) == 34 for line in lines)
    names = [line.split()[0] for line in lines]
    assert sum(name.startswith("code_") for name in names) == 64
    assert sum(name.startswith("bubble_") for name in names) == 48
    assert sum(name.startswith("undecided_") for name in names) == 24
    for line in lines[:64]:
        fields = line.split()
        assert int(fields[1]) == int(fields[0].split("_")[1])


def test_bubble_code_is_the_sorted_count():
    for name, decisions in logic_bench.cases():
        if name.startswith("bubble_"):
            cycle = int(name.split("_")[2][-1]) - 1
            sorted_cycle = tuple(sorted(decisions[cycle], reverse=True))
            clean = list(decisions)
            clean[cycle] = sorted_cycle
            assert switching.output_code(decisions) == switching.output_code(clean)
            for table in (switching.DAC1, switching.DAC2):
                assert switching.level(table, decisions) == switching.level(table, clean)


def test_undecided_rails_stay_low():
    high, low = logic_bench.rail_masks((True, switching.UNDECIDED, False))
    assert (high, low) == (0b001, 0b100)


def test_judge_known_answer():
    assert logic_bench.judge(GOOD, 136, timed=True) == (1, 812)


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("failures = 1\n", ""), "no failures"),
    (GOOD.replace("frames = 136", "frames = 80"), "80 frames"),
    (GOOD.replace("failures = 1", "failures = 0"), "listed 1"),
    (GOOD.replace("line_delay_ps = 812", "line_delay_ps = 0"), "not annotated"),
    ("SDF ERROR: routed.sdf:9: bad\n" + GOOD, "not read"),
    (GOOD.replace("failures = 1", "failures = one"), "no failures"),
])
def test_judge_refuses_broken_output(output, message):
    with pytest.raises(ValueError, match=message):
        logic_bench.judge(output, 136, timed=True)


def test_reset_count_known_answer_and_broken():
    assert logic_reset.unknown_outputs("checks = 4\nunknown_outputs = 7\n") == 7
    with pytest.raises(ValueError):
        logic_reset.unknown_outputs("checks = 4\n")
    with pytest.raises(ValueError):
        logic_reset.unknown_outputs("checks = 3\nunknown_outputs = 0\n")


def test_reset_test_counts_an_undriven_output(tmp_path):
    binary = tmp_path / "stub.vvp"
    print("compiling the reset test around a logic with undriven outputs")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), logic_reset.TESTBENCH,
                    os.path.join(CASES, "logic_undriven_stub.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True)
    print(result.stdout)
    assert logic_reset.unknown_outputs(result.stdout) == 4 * 8


def test_flow_report_known_answer():
    figures = flow_report.figures(os.path.join(CASES, "flow_run"))
    print(figures)
    assert figures["violations"] == 0 + 3 + 1
    assert figures["setup_slack_ns"] == pytest.approx(-1.2)
    assert figures["hold_slack_ns"] == pytest.approx(0.18)
    assert figures["rail_to_line_ns"] == pytest.approx(0.891)
    assert figures["held_to_line_ns"] == pytest.approx(1.65)
    assert figures["held_to_line_slack_ns"] == pytest.approx(-1.105)
    assert figures["load_dp2_ff"] == pytest.approx(61.0)
    assert figures["slot_change_fast_ns"] == pytest.approx(0.448)


@pytest.mark.parametrize("name, old, new", [
    ("timing_window_slow.log", "decision_set_slow_ns = 1.650", "decision_set_slow_ns = n/a"),
    ("timing_window_fast.log", "held_slack_fast_ns = 0.033", ""),
    ("timing_rails.log", "load_dn1_ff = 44.0", "load_dn1_ff = 44"),
    ("timing_slack.log", "[INFO ANT-0002] Found 2 net violations.", ""),
    ("logs/sky130hd/dunmerge_logic/base/5_2_route.log", "Number of violations", "violations"),
    ("logs/sky130hd/dunmerge_logic/base/6_report.json", '"finish__timing__drv__max_cap": 0, ', ""),
])
def test_flow_report_refuses_garbled_input(tmp_path, name, old, new):
    folder = tmp_path / "flow_run"
    shutil.copytree(os.path.join(CASES, "flow_run"), folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        flow_report.figures(str(folder))


@pytest.mark.parametrize("name", ["timing_rails.log", "timing_window_fast.log"])
def test_flow_report_refuses_missing_log(tmp_path, name):
    folder = tmp_path / "flow_run"
    shutil.copytree(os.path.join(CASES, "flow_run"), folder)
    os.remove(folder / name)
    with pytest.raises(OSError):
        flow_report.figures(str(folder))
    assert flow_report.main([str(folder)]) == 1


NETLIST = """module dunmerge_logic (dp, up1);
 input [2:0] dp;
 output [7:0] up1;
 sky130_fd_sc_hd__nand2_1 _001_ (.A(dp[0]), .B(net1), .Y(up1[0]));
 sky130_fd_sc_hd__inv_1 _002_ (.A(up1[0]), .Y(net2));
endmodule
"""


def test_port_interconnects_left_out():
    from dunmerge import logic_bench
    sdf = ("(INTERCONNECT dp[0] _001_.A (0.002::0.002) (0.001::0.001))\n"
           "(INTERCONNECT _001_.Y _002_.A (0.003::0.003) (0.003::0.003))\n"
           "(INTERCONNECT _002_.Y _003_.A (0.004::0.004) (0.004::0.004))\n")
    text, largest = logic_bench.port_interconnects(sdf, NETLIST)
    assert largest == 0.003
    assert "_002_.Y _003_.A" in text
    assert "dp[0]" not in text and "_001_.Y" not in text


def test_port_interconnects_garbled():
    import pytest
    from dunmerge import logic_bench
    with pytest.raises(ValueError):
        logic_bench.port_interconnects("(INTERCONNECT dp[0] _001_.A (x::y))\n", NETLIST)
    with pytest.raises(ValueError):
        logic_bench.port_interconnects("", "module empty; endmodule\n")
