"""Capacitance of each net in the simulated and the extracted DAC."""

import os

import pytest

from dunmerge import merge_fingers, net_capacitance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SIMULATED = os.path.join(ROOT, "build", "extracted", "dunmerge_cdac_merged.spice")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "dunmerge_cdac.spice")


def case(name):
    with open(os.path.join(CASES, f"merge_fingers_{name}.spice")) as handle:
        return handle.read()


def test_known_totals():
    print("summing the small case by net")
    nets = net_capacitance.totals(case("small"))
    assert nets["out"]["capacitance_f"] == pytest.approx(1.5e-15)
    assert nets["vss"]["capacitance_f"] == pytest.approx(1.5e-15)
    assert nets["top"]["capacitance_f"] == pytest.approx(2.25e-16)
    assert nets["top"]["mim_um2"] == pytest.approx(18.0)
    assert nets["bot"]["mim_um2"] == pytest.approx(18.0)
    # Six devices drain into out, and X1 has it as its source
    assert nets["out"]["junction_um2"] == pytest.approx(0.5 * 6 + 0.25)
    assert nets["out"]["junction_perimeter_um"] == pytest.approx(4 * 6 + 2)


def test_merged_fingers_keep_every_total():
    print("merging the small case and comparing its nets")
    merged, _, _ = merge_fingers.merge(case("small"))
    assert net_capacitance.differences(net_capacitance.totals(merged),
                                       net_capacitance.totals(case("small"))) == []


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_a_scaled_capacitor_differs_either_way(scale):
    print(f"scaling one capacitor by {scale}")
    text = case("small")
    changed = text.replace("C0 out vss 1.5e-15", f"C0 out vss {1.5e-15 * scale:.6g}")
    found = net_capacitance.differences(net_capacitance.totals(changed),
                                        net_capacitance.totals(text))
    assert {(net, kind) for net, kind, _, _ in found} == {("out", "capacitance_f"),
                                                          ("vss", "capacitance_f")}


def test_a_dropped_capacitor_differs():
    print("dropping the top plate's coupling")
    text = case("small")
    dropped = text.replace("C1 top bot 2.25e-16\n", "")
    found = net_capacitance.differences(net_capacitance.totals(dropped),
                                        net_capacitance.totals(text))
    assert ("top", "capacitance_f", 0.0, pytest.approx(2.25e-16)) in found


def test_a_small_difference_passes():
    print("moving one capacitor by 0.1%")
    text = case("small")
    changed = text.replace("C0 out vss 1.5e-15", "C0 out vss 1.5015e-15")
    assert net_capacitance.differences(net_capacitance.totals(changed),
                                       net_capacitance.totals(text)) == []


@pytest.mark.parametrize("name", ["garbled", "no_width"])
def test_unreadable_cases_fail(name):
    with pytest.raises(merge_fingers.NetlistError):
        net_capacitance.totals(case(name))


def test_missing_file_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        net_capacitance.read(str(tmp_path / "none.spice"))


def test_built_dac_keeps_every_net():
    print(f"comparing {SIMULATED} with {EXTRACTED}")
    simulated = net_capacitance.read(SIMULATED)
    extracted = net_capacitance.read(EXTRACTED)
    assert len(simulated) > 100
    assert net_capacitance.differences(simulated, extracted) == []
