"""Spectrum, power and record figures."""

import math
import os
import re
import shutil

import numpy as np
import pytest

from dunmerge import record, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
POINTS = 64
BIN = 17


def tone(bin_index, amplitude, phase=0.3):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * bin_index * n / POINTS + phase)


def test_known_sndr():
    signal = tone(BIN, 1.0) + tone(5, 0.1, 1.1) + 0.7
    assert spectrum.sndr_db(signal, BIN) == pytest.approx(20.0, abs=1e-9)


def test_factor_of_two_in_the_spur_moves_six_db():
    signal = tone(BIN, 1.0) + tone(5, 0.2)
    assert spectrum.sndr_db(signal, BIN) == pytest.approx(20 * math.log10(5), abs=1e-9)


def test_signal_bin_is_the_one_given():
    signal = tone(BIN, 1.0) + tone(5, 0.1)
    assert spectrum.sndr_db(signal, 5) == pytest.approx(-20.0, abs=1e-9)


def test_bin_near_nyquist_counts_once():
    signal = tone(BIN, 1.0) + tone(31, 0.1)
    assert spectrum.sndr_db(signal, BIN) == pytest.approx(20.0, abs=1e-9)


def test_bad_records_fail():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(POINTS), BIN)
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(BIN, 1.0), 16)
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(BIN, 1.0)[:63], BIN)


def test_codes_from_levels_msb_first():
    levels = [[1.8, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 1.8], [1.8, 0, 1.8, 0, 0, 1.8]]
    assert list(spectrum.codes_from_levels(levels, 0.9)) == [32, 1, 41]


def test_charge_power_known_answer():
    # 1 mA from 1.8 V for 100 ns, 0.2 mA from 1.5 V: 2.1 mW
    watts = spectrum.charge_power([1.8, 1.5], [0, 0], [100e-9, 100e-9],
                                  [0, 0], [1e-3 * 100e-9, 0.2e-3 * 100e-9])
    assert watts == pytest.approx(2.1e-3, rel=1e-9)
    with pytest.raises(ValueError):
        spectrum.charge_power([1.8], [100e-9], [0], [0], [1e-10])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        record.codes(str(tmp_path), 1.8)


def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "adc_codes_garbled.txt"), tmp_path / "adc_codes.txt")
    with pytest.raises(ValueError):
        record.codes(str(tmp_path), 1.8)


def test_short_file_fails(tmp_path):
    lines = open(os.path.join(CASES, "adc_codes_sine.txt")).read().splitlines()
    (tmp_path / "adc_codes.txt").write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(ValueError):
        record.codes(str(tmp_path), 1.8)


def test_record_case_gives_ideal_sine_sndr():
    codes = record.codes_from_file(os.path.join(CASES, "adc_codes_sine.txt"), 1.8)
    assert len(codes) == POINTS
    expected = np.floor(32 + 30 * np.sin(2 * np.pi * BIN * np.arange(POINTS) / POINTS + 0.4))
    assert list(codes) == list(expected.astype(int))


def deck_parameters():
    text = open(os.path.join(ROOT, "benches", "adc.sp")).read()
    values = {}
    for name in ("amplitude", "phase"):
        match = re.search(rf"\b{name}=([-+0-9.eE]+)", text)
        assert match, f"adc deck has no {name} parameter"
        values[name] = float(match.group(1))
    return values


def ideal_quantiser_sndr(offset_lsb):
    parameters = deck_parameters()
    fin = 17 / 64 * 40e6
    frames = np.arange(record.WARM_UP_FRAMES, record.WARM_UP_FRAMES + POINTS)
    times = record.SAMPLE_TIME_S + frames * record.FRAME_S
    vin = parameters["amplitude"] * np.sin(2 * np.pi * fin * times
                                           + np.radians(parameters["phase"]))
    codes = np.clip(np.floor(vin / record.LSB_V + offset_lsb) + 32, 0, 63)
    return spectrum.sndr_db(codes, BIN)


# Listed miss: at tt's effective LSB on the extracted DAC (30.1 mV) the deck's amplitude is
# 27.9 LSB, and the floor dips to 36.35 dB, under the 36.5 dB that the linearity budget assumed.
@pytest.mark.xfail(reason="ideal floor 36.35 dB at tt's LSB, under the budget's 36.5 dB; "
                          "listed in signoff/pending", strict=False)
def test_ideal_quantiser_at_deck_amplitude_and_phase():
    figures = []
    for offset in np.linspace(-0.5, 0.5, 11):
        figure = ideal_quantiser_sndr(offset)
        print(f"ideal 6-bit quantiser, offset {offset:+.1f} LSB: SNDR {figure:.2f} dB")
        figures.append(figure)
    assert min(figures) >= 36.5 - 0.05
    assert max(figures) <= 39.1 + 0.05


def test_sine_fit_known_answer():
    signal = tone(BIN, 20.0, phase=0.3) + 31.5
    amplitude, phase, offset = spectrum.sine_fit(signal, BIN)
    assert amplitude == pytest.approx(20.0, rel=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(31.5, abs=1e-9)
    clipped = np.clip(signal, 15, 48)
    skip = np.flatnonzero((clipped <= 15) | (clipped >= 48))
    assert spectrum.sine_fit(clipped, BIN, skip)[0] == pytest.approx(20.0, rel=1e-9)


def test_record_amplitude_matches_deck():
    assert deck_parameters()["amplitude"] == record.INPUT_AMPLITUDE_V


def test_power_from_charge_file(tmp_path):
    # 1 mA from 1.8 V, 0.1 mA from 1.5 V and 0.2 mA at 0.75 V for 100 ns: 2.1 mW
    (tmp_path / "adc_charge.txt").write_text(
        "supply 1.8 0 100e-9 0 1e-10\n"
        "reference 1.5 0 100e-9 0 1e-11\n"
        "common 0.75 0 100e-9 0 2e-11\n")
    assert record.power_mw(str(tmp_path)) == pytest.approx(2.1, rel=1e-9)
    (tmp_path / "adc_charge.txt").write_text("supply 1.8 0 100e-9 0 1e-10\n")
    with pytest.raises(ValueError):
        record.power_mw(str(tmp_path))
