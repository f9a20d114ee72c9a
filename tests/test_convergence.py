"""Convergence study of the simulator settings."""

import os

import numpy as np
import pytest

from dunmerge import convergence, record

DECK = """* a converter deck
.include $ROOT/blocks/dunmerge.spice
.options klu chgtol=1e-13
.control
set num_threads=1
set xtrtol=7
tran 500p 1650n 0 50p
quit
.endc
.end
"""
VDD = 1.8
FRAMES = np.arange(record.WARM_UP_FRAMES, record.WARM_UP_FRAMES + record.RECORD_FRAMES)


def test_settings_read_from_the_deck():
    print("reading the settings of a deck")
    found = convergence.settings(DECK)
    assert found == {"options": {"chgtol": 1e-13}, "xtrtol": 7.0, "max_step": "50p"}


def test_old_settings_drop_xtrtol_options_and_maximum_step():
    print("writing the deck under the old settings")
    old = convergence.variant(DECK, "old")
    assert convergence.settings(old) == {"options": {}, "xtrtol": None, "max_step": None}
    assert "tran 500p 1650n\n" in old


def test_tight_settings_are_a_tenth_of_the_new():
    print("writing the deck under the tight settings")
    tight = convergence.settings(convergence.variant(DECK, "tight"))
    assert tight["options"] == pytest.approx({"chgtol": 1e-14, "reltol": 1e-4, "abstol": 1e-13,
                                              "vntol": 1e-7})
    assert tight["xtrtol"] == 7.0 and tight["max_step"] == "50p"
    assert convergence.variant(DECK, "new") == DECK


@pytest.mark.parametrize("deck", [DECK.replace(".options klu chgtol=1e-13\n", ""),
                                  DECK.replace("tran 500p", "tran 1p 1n\ntran 500p"),
                                  DECK.replace("chgtol=1e-13", "chgtol")])
def test_garbled_settings_fail(deck):
    with pytest.raises(ValueError):
        convergence.settings(deck)


def test_unknown_settings_fail():
    with pytest.raises(KeyError):
        convergence.variant(DECK, "loose")


def test_thresholds_of_the_three_comparators():
    print("taking each comparator's input from the two DACs")
    plates = np.array([[[0.010, -0.004]]])
    assert convergence.thresholds(plates)[0, 0].tolist() == pytest.approx([0.010, 0.003, -0.004])


def plates_for(count, value=0.02):
    return np.full((count, 3, 2), value)


@pytest.mark.parametrize("first, second", [(30, 31), (31, 30)])
def test_one_changed_code_either_way(first, second):
    print(f"changing one code from {first} to {second}")
    reference = np.arange(64) % 64
    candidate = reference.copy()
    reference[5], candidate[5] = first, second
    plates = plates_for(64)
    plates[5, 1, 0] = -0.0196
    changed = convergence.compare_codes(reference, candidate, plates, plates_for(64))
    assert changed == [(5, first, second, pytest.approx(0.0002), pytest.approx(0.02))]


def test_equal_codes_change_nothing():
    codes = np.arange(64)
    assert convergence.compare_codes(codes, codes, plates_for(64), plates_for(64)) == []


def test_records_of_different_lengths_fail():
    with pytest.raises(ValueError):
        convergence.compare_codes(np.arange(64), np.arange(63), plates_for(64), plates_for(63))


def test_plate_difference_skips_changed_frames():
    print("comparing plates where the codes agree")
    reference, candidate = np.arange(64), np.arange(64)
    candidate[3] = 0
    first, second = plates_for(64), plates_for(64)
    second[3] += 0.1
    second[7, 2, 1] += 0.0005
    assert convergence.plate_difference(first, second, reference, candidate) == \
        pytest.approx(0.0005)
    assert convergence.plate_difference(second, first, candidate, reference) == \
        pytest.approx(0.0005)
    with pytest.raises(ValueError):
        convergence.plate_difference(first, second, reference, reference + 1)


def test_figure_moves_absolute_and_relative():
    assert convergence.figure_moves(36.9, 36.95, 0.1, "absolute") == (pytest.approx(0.05), True)
    assert convergence.figure_moves(36.95, 36.8, 0.1, "absolute") == (pytest.approx(0.15), False)
    assert convergence.figure_moves(1.0, 1.001, 0.002, "relative") == (pytest.approx(0.001), True)
    assert convergence.figure_moves(1.0, 0.996, 0.002, "relative")[1] is False


# Study over written run folders

def write_adc(folder, codes, plates, figures):
    folder.mkdir(parents=True)
    lines = []
    for frame, code in zip(FRAMES, codes):
        bits = [VDD if code >> bit & 1 else 0.0 for bit in range(5, -1, -1)]
        lines.append(" ".join(str(value) for value in [frame, frame * 25e-9 + 24e-9, *bits, VDD]))
    (folder / "adc_codes.txt").write_text("\n".join(lines) + "\n")
    rows = [" ".join(str(value) for value in [frame, *plate.ravel()])
            for frame, plate in zip(FRAMES, plates)]
    (folder / "adc_plates.txt").write_text("\n".join(rows) + "\n")
    # The deck's own measures line up their equal signs, and the post script prints the figures
    (folder / "run.log").write_text("final               =  2.2e-01\n"
                                    "Total analysis time (seconds) = 100\n")
    (folder / "post.log").write_text("".join(f"{name} = {value}\n"
                                             for name, value in figures.items()))


def write_settle(folder, settle_ns):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"settle_ns = {settle_ns}\n"
                                    "Total analysis time (seconds) = 10\n")


@pytest.fixture
def runs(tmp_path):
    codes = (32 + 31 * np.sin(2 * np.pi * 17 * np.arange(64) / 64)).astype(int)
    figures = {"sndr_db": 37.0, "power_mw": 1.0, "preshift_margin_ns": 1.2,
               "vref_droop_mv": 8.0, "lsb_mv": 32.0}
    for name in convergence.VARIANTS:
        write_adc(tmp_path / f"adc_{name}" / "tt", codes, plates_for(64), figures)
        write_settle(tmp_path / f"dac_settle_{name}" / "tt", 1.15)
    return tmp_path, codes, figures


def test_study_of_equal_runs_has_no_misses(runs):
    folder, _, _ = runs
    rows, misses = convergence.study("tt", VDD, runs=str(folder))
    print("\n".join(" | ".join(row) for row in rows))
    assert misses == 0
    assert rows[0][:5] == ["tt", "sndr_db (dB)", "37", "37", "37"]


def test_study_counts_a_moved_figure_and_a_changed_code(runs):
    folder, codes, figures = runs
    moved = dict(figures, vref_droop_mv=8.5)
    changed = codes.copy()
    changed[10] += 1
    tight = folder / "adc_tight" / "tt"
    for name in ("adc_codes.txt", "adc_plates.txt", "run.log", "post.log"):
        (tight / name).unlink()
    tight.rmdir()
    write_adc(tight, changed, plates_for(64), moved)
    rows, misses = convergence.study("tt", VDD, runs=str(folder))
    print("\n".join(" | ".join(row) for row in rows))
    assert misses == 2
    assert any("(over)" in cell for row in rows if row[1].startswith("vref") for cell in row)
    assert any("unexplained" in cell for row in rows for cell in row)


def test_study_fails_without_a_run(runs):
    folder, _, _ = runs
    os.remove(folder / "dac_settle_old" / "tt" / "run.log")
    with pytest.raises(FileNotFoundError):
        convergence.study("tt", VDD, runs=str(folder))


def test_converter_decks_give_the_study_its_settings():
    print("reading the settings of the adc and dac_settle decks")
    for path in convergence.DECKS.values():
        with open(os.path.join(convergence.ROOT, path)) as handle:
            text = handle.read()
        for name in convergence.VARIANTS:
            convergence.settings(convergence.variant(text, name, path), path)


def test_digest_leaves_out_comments_and_sees_a_value(tmp_path):
    print("hashing a netlist, its comments changed and one value changed")
    first = tmp_path / "first.spice"
    first.write_text("* made on one day\n.subckt a x y\nC0 x y 1f\n.ends a\n")
    second = tmp_path / "second.spice"
    second.write_text("* made on another day\n.subckt a x y\nC0 x y 1f\n.ends a\n")
    third = tmp_path / "third.spice"
    third.write_text("* made on one day\n.subckt a x y\nC0 x y 1.1f\n.ends a\n")
    assert convergence.netlist_digest(str(first)) == convergence.netlist_digest(str(second))
    assert convergence.netlist_digest(str(first)) != convergence.netlist_digest(str(third))
    with pytest.raises(OSError):
        convergence.netlist_digest(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("count", [0, 2])
def test_recorded_digest_must_be_there_once(tmp_path, count):
    line = "The study ran on the merged DAC extraction of digest " + "0" * 64 + ".\n"
    document = tmp_path / "corners.rst"
    document.write_text("Corners\n=======\n\n" + line * count)
    with pytest.raises(ValueError):
        convergence.recorded_digest(str(document))


def test_study_ran_on_the_present_extraction():
    print(f"comparing the study's netlist digest with {convergence.NETLIST}")
    assert convergence.recorded_digest() == convergence.netlist_digest(), \
        "the extracted DAC changed since the convergence study: run make convergence"


def test_configuration_holds_each_corner_and_variant():
    print("writing the study's configuration from the project's")
    project = os.path.join(convergence.ROOT, "signoff", "dunmerge.toml")
    for bench in convergence.DECKS:
        text = convergence.configuration(project, bench)
        for corner in convergence.CORNERS:
            assert f'name = "{corner}"' in text
        for name in convergence.VARIANTS:
            assert f'deck = "build/convergence/{bench}_{name}.sp"' in text
        other = next(deck for deck in convergence.DECKS if deck != bench)
        assert f'name = "{other}_' not in text
        assert "include" not in text and 'name = "dunmerge_cdac"' in text


@pytest.mark.parametrize("corner, misses", [("tt", 1), ("ff_hot", 0)])
def test_power_is_held_at_tt_alone(tmp_path, corner, misses):
    print(f"moving power by 0.4% at {corner}")
    codes = (32 + 31 * np.sin(2 * np.pi * 17 * np.arange(64) / 64)).astype(int)
    figures = {"sndr_db": 37.0, "power_mw": 1.0, "preshift_margin_ns": 1.2,
               "vref_droop_mv": 8.0, "lsb_mv": 32.0}
    for name in convergence.VARIANTS:
        moved = dict(figures, power_mw=1.004) if name == "tight" else figures
        write_adc(tmp_path / f"adc_{name}" / corner, codes, plates_for(64), moved)
        write_settle(tmp_path / f"dac_settle_{name}" / corner, 1.15)
    rows, found = convergence.study(corner, VDD, runs=str(tmp_path))
    assert found == misses
