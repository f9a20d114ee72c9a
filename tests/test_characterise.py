"""Block characterisation for the converter model."""

import copy
import json
import math
import os

import numpy as np
import pytest

from dunmerge import characterise, extraction

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
GROUPS_CASE = os.path.join(CASES, "cdac_extracted_groups.spice")
BISECTION = os.path.join(CASES, "offset_bisection.log")
FEMTO = 1e-15


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Bisection grid of the offset cases: 8 steps over +-32 mV
CASE_GRID = {"steps": 8, "limit_mv": 32.0}


def bisection_names():
    return {("cycle1", "low1"): ("low", 1), ("cycle1", "low2"): ("low", 2),
            ("cycle1", "high1"): ("high", 1), ("cycle1", "mid1"): ("mid1", 1)}


def valid_measurements():
    groups = {name: {"units": 1, "strap_coupling_f": 1e-15, "cross_coupling_f": 1e-16}
              for name in characterise.GROUPS}
    plate = {"groups": groups, "fixed_f": 6e-14, "other_plate_f": 5e-14}
    return {"corner": "tt", "vdd": 1.8, "vref": 1.5, "vcm": 0.75, "temp": 27,
            "unit": {"capacitance_f": 1.98e-14, "sigma": 0.0015, "count": 200},
            "plates": {"topp": copy.deepcopy(plate), "topn": copy.deepcopy(plate)},
            "plate_load_f": {"converting": 6e-14, "tracking": 1.1e-13},
            "offsets_mv": {name: [0.5] * characterise.COPIES
                           for name in characterise.OFFSET_SETS},
            "noise_mv_rms_estimate": {"outer": 0.48, "middle": 0.4},
            "settling_residue": 8e-4, "bottom_charge_f_per_unit": 1.7e-14,
            "sampled_record_v": [0.1] * 64}


# Extracted plates

def test_plate_groups_known_answer():
    plates = extraction.plate_groups(GROUPS_CASE)
    print(f"topp Ma {plates['topp']['groups']['ma']}, R {plates['topp']['groups']['r']}")
    assert plates["topp"]["side"] == "p" and plates["topn"]["side"] == "n"
    for index, group in enumerate(("ma", "mb", "y", "x", "p", "q1", "q2", "r")):
        topp = plates["topp"]["groups"][group]
        topn = plates["topn"]["groups"][group]
        assert topp["units"] == topn["units"] == index % 3 + 1
        assert topp["strap_f"] == pytest.approx((index + 1) * FEMTO)
        assert topp["cross_f"] == pytest.approx((index + 1) / 10 * FEMTO)
        assert topn["strap_f"] == pytest.approx(2 * (index + 1) * FEMTO)
        assert topn["cross_f"] == pytest.approx((index + 1) / 5 * FEMTO)
    assert plates["topp"]["fixed_f"] == pytest.approx(8.5 * FEMTO)
    assert plates["topn"]["fixed_f"] == pytest.approx(10.0 * FEMTO)
    assert plates["topp"]["other_plate_f"] == pytest.approx(3.0 * FEMTO)


def test_plates_use_the_model_group_names():
    plates, notes = characterise.plates(GROUPS_CASE)
    assert notes == []
    assert list(plates["topp"]["groups"]) == list(characterise.GROUPS)
    assert plates["topp"]["groups"]["Q1"]["units"] == 3
    assert plates["topn"]["groups"]["Q1"]["strap_coupling_f"] == pytest.approx(12 * FEMTO)
    total = characterise.plate_total(plates["topp"], 20 * FEMTO)
    units = sum(index % 3 + 1 for index in range(8))
    assert total == pytest.approx((units * 20 + 36 + 3.6 + 8.5) * FEMTO)


def test_swapped_plates_are_noted(tmp_path):
    text = read_case("cdac_extracted_groups.spice")
    swapped = text.replace("topp", "topq").replace("topn", "topp").replace("topq", "topn")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    plates, notes = characterise.plates(str(path))
    print(notes)
    assert notes == ["topp faces the n-side straps", "topn faces the p-side straps"]
    assert plates["topp"]["groups"]["Ma"]["strap_coupling_f"] == pytest.approx(2 * FEMTO)


@pytest.mark.parametrize("change, message", [
    (("Cw0 bot_p_ma topp", "Cw0 xdrive_ma_cm topp"), "neither group straps"),
    (("X0 topp bot_p_ma", "X0 topp bot_n_ma"), "2 strap sides"),
    (("X0 topp bot_p_ma", "X0 topp bot_p_zz"), "bottom plate on bot_p_zz"),
])
def test_bad_plate_wiring_fails(tmp_path, change, message):
    path = tmp_path / "bad.spice"
    path.write_text(read_case("cdac_extracted_groups.spice").replace(*change))
    with pytest.raises(ValueError, match=message):
        extraction.plate_groups(str(path))


def test_other_cells_are_not_read():
    capacitors, units = extraction.read(GROUPS_CASE)
    assert max(farads for _, _, farads in capacitors) < 20 * FEMTO
    assert len(units) == 2 * sum(index % 3 + 1 for index in range(8))


def test_unit_size_from_the_top_plates(tmp_path):
    assert characterise.unit_size(GROUPS_CASE) == (3.0, 3.0)
    path = tmp_path / "two_sizes.spice"
    path.write_text(read_case("cdac_extracted_groups.spice").replace(
        "X0 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
        "X0 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 l=2 w=2"))
    with pytest.raises(ValueError, match="2 unit sizes"):
        characterise.unit_size(str(path))


# Unit capacitor

def test_units_known_answer():
    log = "\n".join(f"unit {number} {farads}" for number, farads in
                    enumerate((1.0e-14, 1.1e-14, 0.9e-14, 1.0e-14), start=1))
    figures = characterise.unit_figures(characterise.parse_units(log, 4))
    print(figures)
    assert figures["capacitance_f"] == pytest.approx(1e-14)
    assert figures["sigma"] == pytest.approx(math.sqrt(0.02 / 3))
    assert figures["count"] == 4


@pytest.mark.parametrize("log, message", [
    ("unit 1 1e-14\nunit 2 1e-14\nunit 3 1e-14", "1 of 4 units"),
    ("unit 1 1e-14\nunit 2 1e-14\nunit 3 1e-14\nunit 3 1e-14", "printed twice"),
    ("unit 1 1e-14\nunit 2 -1e-14\nunit 3 1e-14\nunit 4 1e-14", "negative"),
    ("unit 1 1e-14\nunit 2 1.0e-1#4\nunit 3 1e-14\nunit 4 1e-14", "not a number"),
    ("unit 1 1e-14\nunit 2 nan\nunit 3 1e-14\nunit 4 1e-14", "not finite"),
    ("unit 1 1e-14\nunit 2\nunit 3 1e-14\nunit 4 1e-14", "cannot read"),
])
def test_bad_unit_logs_fail(log, message):
    with pytest.raises(ValueError, match=message):
        characterise.parse_units(log, 4)


# Plate load

def test_plate_load_known_answer():
    load, dac = characterise.parse_plate_load(read_case("plate_load_run.log"))
    print(load, dac)
    assert load["converting"] == pytest.approx(59 * FEMTO)
    assert load["tracking"] == pytest.approx(108 * FEMTO)
    assert dac == pytest.approx(801 * FEMTO)


def test_plate_load_missing_share_fails():
    text = read_case("plate_load_run.log").replace("c_convert_middle_1050_ff = 24\n", "")
    with pytest.raises(ValueError, match="middle at 1050 mV"):
        characterise.parse_plate_load(text)
    with pytest.raises(ValueError, match="no plate shares"):
        characterise.parse_plate_load("Error: no such vector\n")


# Comparator offsets

def test_offsets_known_answer():
    offsets, undecided = characterise.parse_offsets(read_case("offset_bisection.log"),
                                                    bisection_names(), **CASE_GRID)
    print(offsets)
    assert offsets == {"low": [3.125, -7.875], "high": [-0.375], "mid1": [0.625]}
    assert undecided == []


def test_undecided_trial_counts_low_and_is_listed():
    trips = {"low1": 3.1, "low2": -7.9, "high1": -0.3, "mid1": 0.6}
    lines = make_bisection(trips, metastable={("mid1", 0.5)})
    offsets, undecided = characterise.parse_offsets("\n".join(lines), bisection_names(), **CASE_GRID)
    assert undecided == [("cycle1", "mid1", 6, 0.5)]
    assert offsets["mid1"] == [0.625]


def make_bisection(trips, **options):
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases",
                                                  os.path.join(CASES, "make_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.bisection_lines("cycle1", trips, **options)


@pytest.mark.parametrize("edit, message", [
    (("decision cycle1 3 low2 -4 1", "decision cycle1 3 low2 -4.5 1"), "not the middle"),
    (("decision cycle1 5 low1 3 -1\n", ""), "no decision at step 5"),
    (("decision cycle1 2 mid1 8 1", "decision cycle1 2 mid1 8..0 1"), "not a number"),
    (("decision cycle1 2 mid1 8 1", "decision cycle1 2 mid1 8"), "cannot read"),
    (("decision cycle1 2 mid1 8 1", "decision cycle1 2 mid9 8 1"), "unknown copy"),
    (("reached cycle1 7 2.9E-09\n", ""), "step 7 of cycle1 did not finish"),
    (("reached cycle1 4 2.9E-09", "reached cycle1 4 1.2E-09"), "stopped at"),
    (("decision cycle1 6 high1 -0.5 -1", "decision cycle1 6 high1 -0.5 2"), "decided 2"),
])
def test_bad_offset_logs_fail(edit, message):
    text = read_case("offset_bisection.log")
    assert edit[0] in text
    with pytest.raises(ValueError, match=message):
        characterise.parse_offsets(text.replace(*edit), bisection_names(), **CASE_GRID)


def test_trip_outside_the_range_fails():
    for trip in (40.0, -40.0):
        lines = make_bisection({"low1": trip, "low2": 0.1, "high1": 0.1, "mid1": 0.1})
        with pytest.raises(ValueError, match="outside"):
            characterise.parse_offsets("\n".join(lines), bisection_names(), **CASE_GRID)


def test_shared_draws():
    first = characterise.parse_draws(read_case("offset_bisection.log"))
    assert characterise.check_shared_draws(first, dict(first)) == 2
    changed = dict(first)
    changed["m.xmid1.xinan.msky130_fd_pr__nfet_01v8_lvt"] = "2.5e-04"
    with pytest.raises(ValueError, match="different mismatch"):
        characterise.check_shared_draws(first, changed)
    with pytest.raises(ValueError, match="different devices"):
        characterise.check_shared_draws(first, {"m.xmid1.xinap": "1"})
    with pytest.raises(ValueError, match="no threshold"):
        characterise.parse_draws("ngspice-45 done\n")


def test_offset_decks_hold_their_own_copies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vref=1.5\n.param vcm=0.75\n")
    settings = {"header": str(header), "vcm": 0.75, "vdd": 1.8,
                "netlist": os.path.join(ROOT, "blocks", "dunmerge_comparator_mid.spice")}
    full, names = characterise.offset_deck(settings, middle_only=False, mismatch=True)
    lines = full.splitlines()
    instances = [line.split()[-1] for line in lines if line.startswith("x")
                 and line.split()[-1].startswith("dunmerge_")]
    assert instances.count("dunmerge_comparator_mid") == 40
    assert instances.count("dunmerge_comparator") == 80
    assert lines.index(".param mc_mm_switch=1") > lines.index(f".include {header}")
    assert not any(" m=" in line for line in lines if line.startswith("x"))
    assert sorted({kind for kind, _ in names.values()}) == ["high", "low", "mid1"]
    assert sum(line.startswith("print @m.xmid") for line in lines) == 40 * 30
    middle, names = characterise.offset_deck(settings, middle_only=True, mismatch=False)
    assert ".param mc_mm_switch=0" in middle.splitlines()
    assert sorted({kind for kind, _ in names.values()}) == ["mid2", "mid3"]
    assert "dunmerge_comparator\n" not in middle


# Comparator noise

def test_pair_subcircuits_known_answer():
    outer = characterise.pair_subcircuit(
        os.path.join(ROOT, "blocks", "dunmerge_comparator.spice"), "dunmerge_comparator",
        ("inp", "inn"), "outer_pair")
    print("\n".join(outer))
    assert outer[0] == ".subckt outer_pair inp inn pp pn clk vdd vss"
    assert [line.split()[0] for line in outer[1:-1]] == ["xtail", "xinp", "xinn", "xrtail",
                                                         "cwtail"]
    middle = characterise.pair_subcircuit(
        os.path.join(ROOT, "blocks", "dunmerge_comparator_mid.spice"),
        "dunmerge_comparator_mid", ("inap", "inan", "inbp", "inbn"), "middle_pair")
    assert middle[0] == ".subckt middle_pair inap inan inbp inbn pp pn clk vdd vss"
    assert {"xkap", "xkbn", "xinbp"} <= {line.split()[0] for line in middle}
    assert not any(line.startswith("xl") for line in middle)


def test_pair_subcircuit_of_a_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        characterise.pair_subcircuit(GROUPS_CASE, "dunmerge_comparator", ("inp", "inn"), "x")


def test_windows_known_answer():
    windows = characterise.parse_windows(read_case("noise_windows_run.log"), 1.8)
    assert windows["outer"]["integration_s"] == pytest.approx(0.25e-9)
    assert windows["mid3"]["integration_s"] == pytest.approx(0.35e-9)
    assert windows["outer"]["drain_v"] == pytest.approx(1.7)
    assert windows["mid1"]["drain_v"] == pytest.approx(1.8)


def test_window_ending_before_its_start_fails():
    text = read_case("noise_windows_run.log").replace("outer_end_s = 8.0E-10",
                                                      "outer_end_s = -1")
    with pytest.raises(ValueError, match="no integration window"):
        characterise.parse_windows(text, 1.8)
    text = read_case("noise_windows_run.log").replace("mid2_drain_v = 1.69\n", "")
    with pytest.raises(ValueError, match="mid2_drain_v"):
        characterise.parse_windows(text, 1.8)


def write_raw(path, output, referred, contribution=None):
    """Write an ASCII noise raw file with flat densities and one device contribution."""
    frequency = np.logspace(6, 11, 101)
    vectors = {"frequency": frequency, "inoise_spectrum": np.full(101, referred),
               "onoise.m.x1.xinp.msky130_fd_pr__nfet_01v8_lvt":
                   np.full(101, output if contribution is None else contribution),
               "onoise_spectrum": np.full(101, output)}
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 101", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point in range(101):
        for index, values in enumerate(vectors.values()):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{values[point]:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_white_noise_known_answer(tmp_path):
    # 10 nV/rtHz over a 0.2 ns window is 10 nV times the square root of 2.5 GHz
    one = characterise.read_noise(write_raw(tmp_path / "one.raw", 5e-9, 10e-9))
    volts = characterise.referred_noise([one], 0.2e-9)
    print(f"white noise {volts * 1e3:.4f} mV")
    assert volts == pytest.approx(0.5e-3, rel=0.01)


def test_noise_of_two_pairs_adds_their_gains(tmp_path):
    # gains of 0.3 and 0.2 on one 5 nV/rtHz output refer it to 10 nV/rtHz
    first = characterise.read_noise(write_raw(tmp_path / "a.raw", 5e-9, 5e-9 / 0.3))
    second = characterise.read_noise(write_raw(tmp_path / "b.raw", 5e-9, 5e-9 / 0.2))
    assert characterise.referred_noise([first, second], 0.2e-9) == pytest.approx(0.5e-3,
                                                                                rel=0.01)
    other = characterise.read_noise(write_raw(tmp_path / "c.raw", 6e-9, 6e-9 / 0.2))
    with pytest.raises(ValueError, match="output noise differs"):
        characterise.referred_noise([first, other], 0.2e-9)


@pytest.mark.parametrize("output, referred, contribution, message", [
    (5e-9, 1e-8, -1e-9, "xinp.msky130_fd_pr__nfet_01v8_lvt is negative"),
    (5e-9, 1e-8, float("nan"), "not finite"),
    (0.0, 1e-8, None, "zero"),
])
def test_bad_spectra_fail(tmp_path, output, referred, contribution, message):
    path = write_raw(tmp_path / "bad.raw", output, referred, contribution)
    with pytest.raises(ValueError, match=message):
        characterise.read_noise(path)


def test_missing_or_truncated_raw_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        characterise.read_noise(str(tmp_path / "absent.raw"))
    path = write_raw(tmp_path / "cut.raw", 5e-9, 1e-8)
    with open(path) as handle:
        lines = handle.read().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(ValueError, match="values for 4 vectors"):
        characterise.read_noise(path)


# Settling residue

def test_residue_known_answer():
    residues = characterise.parse_residue(read_case("dac_step_run.log"))
    print(residues)
    assert residues["up"] == pytest.approx(0.001 / 1.101)
    assert residues["down"] == pytest.approx(0.002 / 1.1)
    assert characterise.worst_residue(residues) == pytest.approx(0.002 / 1.1)


def test_worst_residue_in_both_orders():
    assert characterise.worst_residue({"up": 1e-3, "down": -2e-3}) == -2e-3
    assert characterise.worst_residue({"up": -2e-3, "down": 1e-3}) == -2e-3
    assert characterise.worst_residue({"up": 3e-3, "down": -2e-3}) == 3e-3


@pytest.mark.parametrize("edit, message", [
    (("up_final_v = 0.601", "up_final_v = -0.601"), "wrong way"),
    (("down_start_s = 1.49E-08", "down_start_s = -1"), "outside its window"),
    (("up_compare_v = 0.6\n", ""), "up_compare_v"),
    (("down_final_v = -0.6", "down_final_v = "), "not a number"),
])
def test_bad_step_logs_fail(edit, message):
    text = read_case("dac_step_run.log")
    assert edit[0] in text
    with pytest.raises(ValueError, match=message):
        characterise.parse_residue(text.replace(*edit))


# Runs and files

def test_load_round_trip(tmp_path):
    path = tmp_path / "measurements.json"
    path.write_text(json.dumps(valid_measurements()))
    assert characterise.load(str(path))["offsets_mv"]["mid3"][0] == 0.5


@pytest.mark.parametrize("change, message", [
    (lambda m: m.pop("settling_residue"), "lacks settling_residue"),
    (lambda m: m.pop("bottom_charge_f_per_unit"), "lacks bottom_charge_f_per_unit"),
    (lambda m: m.__setitem__("bottom_charge_f_per_unit", -1e-15), "negative"),
    (lambda m: m["offsets_mv"]["high"].pop(), "does not hold 40"),
    (lambda m: m["offsets_mv"]["low"].__setitem__(3, float("nan")), "not finite"),
    (lambda m: m["plates"]["topn"]["groups"].pop("Q2"), "lacks Q2"),
    (lambda m: m["plates"]["topp"]["groups"].__setitem__("Z", {}), "unknown groups Z"),
    (lambda m: m["unit"].__setitem__("count", True), "unit.count"),
    (lambda m: m["plate_load_f"].__setitem__("tracking", "large"), "not a number"),
    (lambda m: m["noise_mv_rms_estimate"].__setitem__("middle", -0.1), "not positive"),
])
def test_bad_measurements_fail(tmp_path, change, message):
    measurements = valid_measurements()
    change(measurements)
    path = tmp_path / "measurements.json"
    path.write_text(json.dumps(measurements))
    with pytest.raises(ValueError, match=message):
        characterise.load(str(path))


def test_garbled_measurement_file_fails(tmp_path):
    path = tmp_path / "measurements.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ValueError):
        characterise.load(str(path))


def test_environment_must_be_complete(monkeypatch):
    for name in characterise.ENVIRONMENT:
        monkeypatch.setenv("SIGNOFF_" + name, "1")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(RuntimeError, match="SIGNOFF_NETLIST"):
        characterise.environment()


def test_header_checks(tmp_path):
    settings = {"vdd": 1.8, "vref": 1.5, "vcm": 0.75}
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n.param vref=1.5\n.param vcm=0.75\n")
    characterise.check_header(str(header), settings)
    header.write_text("* tt\n.param vdd=1.7\n.param vref=1.5\n.param vcm=0.75\n")
    with pytest.raises(ValueError, match="vdd is 1.7"):
        characterise.check_header(str(header), settings)
    header.write_text("* tt\n.param vdd=1.8\n.param vref=1.5\n.param vcm=0.75\n.options klu\n")
    with pytest.raises(ValueError, match="KLU"):
        characterise.check_header(str(header), settings)


def test_failed_simulation_raises(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nlet x = nosuch\nquit\n.endc\n.end\n"
    with pytest.raises(characterise.SimulationError, match="Error"):
        characterise.run(str(tmp_path), "broken", deck)
    good = "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"level = 1\"\nquit\n.endc\n.end\n"
    assert "level = 1" in characterise.run(str(tmp_path), "good", good)


# Bottom-plate charge

def charge_plate(strap=2e-15):
    groups = {name: {"units": units, "strap_coupling_f": strap}
              for name, units in zip(characterise.GROUPS, (8, 8, 8, 4, 2, 1, 2, 4))}
    return {"groups": groups, "fixed_f": 88e-15}


def test_bottom_charge_known_answer():
    # 16 units of 20 fF and two 2 fF straps, 324 fF, see 0.75 V less a 0.25 V plate rise:
    # 162 fC. A measured 354 fC leaves 192 fC over 16 units and 0.75 V, 16 fF a unit.
    print("pre-shift of 354 fC with the plate rising 250 mV")
    text = "preshift_charge_fc = 354\ntop_p_move_mv = 250\n"
    farads = characterise.bottom_charge(text, charge_plate(), 20e-15, 1.5, 0.75)
    assert farads == pytest.approx(16e-15, rel=1e-9)


def test_bottom_charge_of_units_alone_is_zero():
    print("pre-shift that the units alone account for")
    text = "preshift_charge_fc = 162\ntop_p_move_mv = 250\n"
    assert characterise.bottom_charge(text, charge_plate(), 20e-15, 1.5, 0.75) == pytest.approx(0, abs=1e-20)


@pytest.mark.parametrize("text", [
    "preshift_charge_fc = 354\n",
    "preshift_charge_fc = nan\ntop_p_move_mv = 250\n",
    "preshift_charge_fc = -354\ntop_p_move_mv = 250\n",
    "preshift_charge_fc = 354\ntop_p_move_mv = -250\n",
])
def test_bottom_charge_bad_logs_fail(text):
    print(f"reading {text!r}")
    with pytest.raises(ValueError):
        characterise.bottom_charge(text, charge_plate(), 20e-15, 1.5, 0.75)


# Sampled input

def held_log(values, frames=range(2, 66)):
    return "\n".join(f"held {frame} {float(value)!r}" for frame, value in zip(frames, values))


def test_sampling_error_is_the_harmonic():
    # 0.8 V at bin 17 with a gain, phase and offset of its own, plus 3 mV at bin 13
    # (the third harmonic's alias): only the 3 mV is left.
    print("splitting a held record into its sine and a 3 mV harmonic")
    n = np.arange(64)
    harmonic = 3e-3 * np.sin(2 * np.pi * 13 * n / 64 + 0.2)
    held = 0.8 * np.sin(2 * np.pi * 17 * n / 64 + 1.1) + 0.01 + harmonic
    error = characterise.sampling_error(characterise.parse_sampling(held_log(held)))
    assert np.allclose(error, harmonic, atol=1e-12)


def test_sampling_fit_known_gain_and_instant():
    # 0.9 V held at 8.0 ns into each frame against the 0.84 V input
    print("fitting a record held at 8.0 ns with a gain of 0.9/0.84")
    frames = np.arange(2, 66)
    held = 0.9 * np.sin(2 * np.pi * 17 / 64 * 40e6 * (frames * 25e-9 + 8.0e-9))
    gain, instant = characterise.sampling_fit(held)
    assert gain == pytest.approx(0.9 / 0.84, rel=1e-9)
    assert instant == pytest.approx(8.0e-9, abs=1e-15)


def test_sampling_fit_later_instant():
    print("fitting the same record held at 9.5 ns")
    frames = np.arange(2, 66)
    held = 0.84 * np.sin(2 * np.pi * 17 / 64 * 40e6 * (frames * 25e-9 + 9.5e-9))
    assert characterise.sampling_fit(held)[1] == pytest.approx(9.5e-9, abs=1e-15)


@pytest.mark.parametrize("text", [
    held_log([0.1] * 63),
    held_log([0.1] * 64).replace("held 7 0.1", "held 7 nan"),
    held_log([0.1] * 64).replace("held 7 0.1", "held 7 0.1 0.2"),
    held_log([0.1] * 64).replace("held 7 0.1", "held 7 -100.1"),
    held_log([0.1] * 64) + "\nheld 7 0.1",
])
def test_bad_sampling_logs_fail(text):
    print("reading a garbled held record")
    with pytest.raises(ValueError):
        characterise.parse_sampling(text)


def test_undecided_trials_counted_by_kind():
    trials = [("cycle1", "low3", 6, 0.5), ("cycle1", "mid2", 4, 0.25),
              ("cycle2", "mid2", 5, 0.5), ("cycle3", "mid7", 5, 0.5), ("cycle1", "low9", 2, 1.0)]
    counts = characterise.undecided_by_kind(trials)
    print(counts)
    assert counts == {"low": 2, "mid1": 1, "mid2": 1, "mid3": 1}
