"""Finger merge of the extracted DAC."""

import os
import subprocess
import sys

import pytest

from dunmerge import merge_fingers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, f"merge_fingers_{name}.spice")) as handle:
        return handle.read()


def instances(text):
    """Return each instance line by name."""
    return {line.split()[0]: line for line in text.splitlines()
            if line[:1] in "XxCc"}


def sizes(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


@pytest.fixture
def merged():
    text, fingers, devices = merge_fingers.merge(case("small"))
    print(f"{fingers} fingers merged into {devices} devices")
    assert (fingers, devices) == (7, 6)
    return instances(text)


def test_swapped_fingers_merge_with_their_diffusion_booked_by_net(merged):
    line = merged["X0"]
    print(line)
    assert "X1" not in merged
    assert line.split()[:6] == ["X0", "out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    values = {key: float(text) for key, text in sizes(line).items()}
    assert values["nf"] == 2
    assert values["w"] == pytest.approx(4.0)
    assert values["l"] == pytest.approx(0.15)
    assert values["ad"] == pytest.approx(0.5 + 0.25)
    assert values["pd"] == pytest.approx(4.0 + 2.0)
    assert values["as"] == pytest.approx(0.25 + 0.3)
    assert values["ps"] == pytest.approx(2.0 + 2.5)


@pytest.mark.parametrize("name, differs", [("X2", "length"), ("X3", "finger width"),
                                           ("X4", "gate"), ("X5", "bulk"), ("X6", "model")])
def test_fingers_that_differ_stay_apart(merged, name, differs):
    print(f"{name} differs in {differs}")
    lines = {line.split()[0]: line for line in case("small").splitlines() if line.startswith("X")}
    assert merged[name] == lines[name]


def test_mim_units_and_capacitors_pass_through(merged):
    lines = instances(case("small"))
    for name in ("X7", "X8", "X9", "C0", "C1"):
        print(merged[name])
        assert merged[name] == lines[name]


def test_subcircuit_line_is_kept():
    text, _, _ = merge_fingers.merge(case("small"))
    assert ".subckt cell out in bot top vdd vss" in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"


def test_command_writes_a_generated_header(tmp_path):
    output = tmp_path / "merged.spice"
    subprocess.run([sys.executable, "-m", "dunmerge.merge_fingers",
                    os.path.join(CASES, "merge_fingers_small.spice"), str(output)],
                   cwd=ROOT, check=True)
    first = output.read_text().splitlines()[0]
    print(first)
    assert "generated from magic's extraction" in first.lower()
    assert "dunmerge.merge_fingers" in first


@pytest.mark.parametrize("name, message", [("garbled", "four nets"), ("no_width", "no w")])
def test_unreadable_cases_fail(name, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(case(name), name)
    print(f"{name} refused")


def test_unknown_element_fails():
    text = case("small").replace("C1 top bot", "V1 top bot")
    with pytest.raises(merge_fingers.NetlistError, match="cannot parse"):
        merge_fingers.merge(text)


def test_empty_input_fails():
    with pytest.raises(merge_fingers.NetlistError, match="empty"):
        merge_fingers.merge("\n\n")


@pytest.mark.parametrize("name", ["missing", "garbled", "empty"])
def test_command_exits_nonzero(tmp_path, name):
    source = {"missing": tmp_path / "missing.spice",
              "garbled": os.path.join(CASES, "merge_fingers_garbled.spice"),
              "empty": tmp_path / "empty.spice"}[name]
    if name == "empty":
        source.write_text("")
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, "-m", "dunmerge.merge_fingers", str(source), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.splitlines()[-1])
    assert result.returncode != 0
    assert "NetlistError" in result.stderr
    assert not output.exists()
