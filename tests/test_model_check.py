"""Transistor record against the model."""

import math
import os

import pytest

from dunmerge import model_check, record


def write_charge(folder, reference_stop=65e-12, stop=1650e-9):
    (folder / "adc_charge.txt").write_text(
        "supply 1.8 50e-9 1650e-9 1e-12 1001e-12\n"
        f"reference 1.5 50e-9 {stop} 1e-12 {reference_stop}\n"
        "common 0.75 50e-9 1650e-9 0 3.2e-12\n")


def test_deck_takes_the_corner_header_and_cells(tmp_path):
    print("composing a deck from a two-line adc deck")
    deck = tmp_path / "adc.sp"
    deck.write_text("* title\n.include $ROOT/blocks/dunmerge.spice\n.end\n")
    text = model_check.compose_deck("/run/header.spice", "/run/cells.spice", str(deck),
                                    "/project")
    lines = text.splitlines()
    assert lines[:4] == ["* title", ".include /run/header.spice", ".include /run/cells.spice",
                         ".include /project/blocks/dunmerge.spice"]


def test_deck_without_title_fails(tmp_path):
    print("composing a deck that has no title line")
    deck = tmp_path / "adc.sp"
    deck.write_text(".include x\n")
    with pytest.raises(ValueError):
        model_check.compose_deck("h", "n", str(deck), "/project")


def test_reference_charge_per_conversion(tmp_path):
    print("reading 64 pC of Vref charge over 64 frames")
    write_charge(tmp_path)
    assert record.reference_charge_c(str(tmp_path)) == pytest.approx(1e-12, rel=1e-9)


def test_charge_over_part_of_a_frame_fails(tmp_path):
    print("reading a charge window of 63.5 frames")
    write_charge(tmp_path, stop=1637.5e-9)
    with pytest.raises(ValueError):
        record.reference_charge_c(str(tmp_path))


def test_power_split(tmp_path):
    print("splitting power between supply, Vref and Vcm")
    write_charge(tmp_path)
    split = record.power_split_mw(str(tmp_path))
    assert split["supply"] == pytest.approx(1.8 * 1000e-12 / 1600e-9 * 1e3)
    assert split["reference"] == pytest.approx(1.5 * 64e-12 / 1600e-9 * 1e3)
    assert split["common"] == pytest.approx(0.75 * 3.2e-12 / 1600e-9 * 1e3)
    assert sum(split.values()) == pytest.approx(record.power_mw(str(tmp_path)))


def test_garbled_charge_fails(tmp_path):
    print("reading a charge file with a missing source")
    (tmp_path / "adc_charge.txt").write_text("supply 1.8 50e-9 1650e-9 0 1e-12\n")
    with pytest.raises(ValueError):
        record.reference_charge_c(str(tmp_path))


def test_compare_known_figures():
    print("comparing 36.0 dB and 1.0 pC against 34.5 dB and 1.1 pC, in both orders")
    transistors = {"sndr_db": 36.0, "reference_charge_c": 1.0e-12}
    modelled = {"sndr_db": 34.5, "reference_charge_c": 1.1e-12}
    delta, charge = model_check.compare(transistors, modelled)
    assert delta == pytest.approx(1.5)
    assert charge == pytest.approx(10.0)
    delta, charge = model_check.compare(modelled, transistors)
    assert delta == pytest.approx(1.5)
    assert charge == pytest.approx(100 * 0.1 / 1.1)


def test_compare_fails_on_missing_figures():
    print("comparing records with no charge or a non-finite SNDR")
    good = {"sndr_db": 36.0, "reference_charge_c": 1e-12}
    with pytest.raises(ValueError):
        model_check.compare(good, {"sndr_db": math.nan, "reference_charge_c": 1e-12})
    with pytest.raises(ValueError):
        model_check.compare({"sndr_db": 36.0, "reference_charge_c": 0.0}, good)


# Model's stage apart from the record

OPENED = []
WATCHING = []


def watch(event, arguments):
    if WATCHING and event == "open":
        OPENED.append(str(arguments[0]))


def test_model_stage_reads_no_file_of_the_record(tmp_path, monkeypatch):
    print("running model_check with stand-in simulations and watching every open")
    import sys

    from dunmerge import characterise, model

    measurements = model.load_measurements(
        os.path.join(model_check.ROOT, "tests", "cases", "model_measurements.json"))
    calls = []

    def characterise_stub(folder, mismatch, report=print):
        calls.append(("characterise", folder, mismatch))
        return measurements

    def transistors_stub(folder, header, netlist, vdd):
        calls.append(("transistors", folder))
        record_folder = tmp_path / "transistors"
        record_folder.mkdir()
        (record_folder / "adc_codes.txt").write_text("written by the record\n")
        (record_folder / "run.log").write_text("Total analysis time (seconds) = 250\n")
        return {"sndr_db": 37.0, "reference_charge_c": 1.9e-12}

    original = model_check.run_model

    def model_stub(given):
        WATCHING.append(True)
        try:
            return original(given)
        finally:
            WATCHING.clear()

    monkeypatch.setattr(characterise, "characterise", characterise_stub)
    monkeypatch.setattr(model_check, "run_transistors", transistors_stub)
    monkeypatch.setattr(model_check, "run_model", model_stub)
    for name, value in (("HEADER", "h"), ("NETLIST", "n"), ("VDD", "1.8"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    sys.addaudithook(watch)
    assert model_check.main(["--folder", str(tmp_path)]) == 0

    # The blocks come first, in their own folder, without mismatch
    assert calls[0] == ("characterise", str(tmp_path / "blocks"), False)
    assert calls[1] == ("transistors", str(tmp_path / "transistors"))
    record_files = [path for path in OPENED if "transistors" in path]
    print(f"the model's stage opened {len(OPENED)} files, {record_files} of the record")
    assert record_files == []
