"""Capacitances of the extracted DAC."""

import os

import pytest

from dunmerge import extraction

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SMALL = os.path.join(CASES, "cdac_extracted_small.spice")
UNIT_3 = 2.0 * 3.15 * 3.15
UNIT_2 = 2.0 * 2.15 * 2.15


def test_top_plates_known_answer():
    plates = extraction.top_plates(SMALL)
    assert plates["topp"]["units"] == 2
    assert plates["topp"]["total_ff"] == pytest.approx(2 * UNIT_3 + 1.5 + 0.5 + 1.0)
    assert plates["topn"]["total_ff"] == pytest.approx(UNIT_3 + UNIT_2 + 3.0 + 0.5)
    assert plates["topp"]["wiring_ff"] == pytest.approx(3.0)


def test_straps_known_answer():
    straps = extraction.straps_from(SMALL, groups=["ma"])
    assert straps["ma", "p"] == pytest.approx(13.0)
    assert straps["ma", "n"] == pytest.approx(6.0)


def test_mismatch_either_plate_larger():
    larger_p = {"topp": {"total_ff": 101.0}, "topn": {"total_ff": 99.0}}
    larger_n = {"topp": {"total_ff": 99.0}, "topn": {"total_ff": 101.0}}
    assert extraction.mismatch_pct(larger_p) == pytest.approx(2.0)
    assert extraction.mismatch_pct(larger_n) == pytest.approx(2.0)


def test_main_fails_on_mismatch(capsys):
    assert extraction.main([SMALL, "--groups", "ma"]) == 1
    assert "top_mismatch_pct" in capsys.readouterr().out


def test_main_passes_on_matched_plates(tmp_path, capsys):
    path = tmp_path / "matched.spice"
    text = open(SMALL).read().replace("l=2 w=2", "l=3 w=3")
    text = text.replace("topn vss 3e-15", "topn vss 2.5e-15")
    path.write_text(text)
    assert extraction.main([str(path), "--groups", "ma"]) == 0
    print(capsys.readouterr().out)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="cannot read"):
        extraction.top_plates(os.path.join(CASES, "cdac_extracted_garbled.spice"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extraction.top_plates(str(tmp_path / "absent.spice"))


def test_missing_strap_fails():
    with pytest.raises(ValueError, match="bot_p_mb"):
        extraction.straps_from(SMALL, groups=["ma", "mb"])


def test_truncated_netlist_fails(tmp_path):
    path = tmp_path / "truncated.spice"
    path.write_text("".join(open(SMALL).readlines()[:8]))
    with pytest.raises(ValueError, match=".ends"):
        extraction.top_plates(str(path))
