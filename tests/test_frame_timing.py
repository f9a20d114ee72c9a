"""Pre-shift margin and vref droop of the adc record."""

import numpy as np
import pytest

from dunmerge import record

FRAMES = np.arange(record.WARM_UP_FRAMES, record.WARM_UP_FRAMES + record.RECORD_FRAMES)


def timing_rows(settle=(9.0e-9, 9.1e-9), droop=(4e-3, 2e-3, 1e-3)):
    """Return one frame row a recorded frame, every frame alike."""
    rows = []
    for frame in FRAMES:
        start = frame * record.FRAME_S
        rows.append([frame, start + 10.3e-9, start + 15.3e-9, start + 20.3e-9, *droop,
                     start + settle[0], start + settle[1]])
    return np.array(rows)


def write(folder, rows, extra=""):
    lines = [" ".join(f"{value:.12g}" for value in row) for row in rows]
    (folder / "adc_timing.txt").write_text("\n".join(lines) + "\n" + extra)


def test_known_margin_and_droop(tmp_path):
    write(tmp_path, timing_rows())
    figures = record.frame_timing(str(tmp_path))
    assert figures["preshift_margin_ns"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vref_droop_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["vref_droop_c2_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vref_droop_c3_mv"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("late_column", [7, 8])
def test_latest_settling_of_either_dac_sets_the_margin(tmp_path, late_column):
    rows = timing_rows()
    rows[5, late_column] = rows[5, 1] - 0.4e-9
    rows[9, 15 - late_column] = rows[9, 1] - 0.7e-9
    write(tmp_path, rows)
    assert record.frame_timing(str(tmp_path))["preshift_margin_ns"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("order", [(4, 5), (5, 4)])
def test_largest_droop_of_any_comparison_is_taken(tmp_path, order):
    rows = timing_rows()
    rows[3, order[0]] = 12e-3
    rows[7, order[1]] = 6e-3
    write(tmp_path, rows)
    assert record.frame_timing(str(tmp_path))["vref_droop_mv"] == pytest.approx(12.0, abs=1e-6)


def test_rise_of_vref_is_no_droop(tmp_path):
    write(tmp_path, timing_rows(droop=(-3e-3, -2e-3, -1e-3)))
    assert record.frame_timing(str(tmp_path))["vref_droop_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_failed_measurement_fails(tmp_path):
    rows = timing_rows()
    rows[4, 2] = -1
    write(tmp_path, rows)
    with pytest.raises(ValueError, match="cycle 2"):
        record.frame_timing(str(tmp_path))


def test_failed_droop_fails(tmp_path):
    rows = timing_rows()
    rows[4, 5] = -1
    write(tmp_path, rows)
    with pytest.raises(ValueError, match="droop"):
        record.frame_timing(str(tmp_path))


def test_settling_after_the_comparison_fails(tmp_path):
    write(tmp_path, timing_rows(settle=(9.0e-9, 10.4e-9)))
    with pytest.raises(ValueError, match="settle"):
        record.frame_timing(str(tmp_path))


def test_missing_frame_fails(tmp_path):
    write(tmp_path, timing_rows()[:-1])
    with pytest.raises(ValueError, match="each recorded frame"):
        record.frame_timing(str(tmp_path))


def test_garbled_line_fails(tmp_path):
    write(tmp_path, timing_rows(), extra="66 1e-9 oops\n")
    with pytest.raises(ValueError):
        record.frame_timing(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        record.frame_timing(str(tmp_path))


# Plates at each comparison

def write_plates(folder, rows):
    lines = [" ".join(f"{value:.12g}" for value in row) for row in rows]
    (folder / "adc_plates.txt").write_text("\n".join(lines) + "\n")


def plate_rows():
    return [[frame, 0.4, -0.4, 0.01 * frame, -0.02, 0.001, 0.002] for frame in FRAMES]


def test_known_plates_by_frame_cycle_and_dac(tmp_path):
    print("reading plates that differ by frame, cycle and DAC")
    write_plates(tmp_path, plate_rows())
    plates = record.plates(str(tmp_path))
    assert plates.shape == (64, 3, 2)
    assert plates[0, 0].tolist() == [0.4, -0.4]
    assert plates[5, 1, 0] == pytest.approx(0.01 * (record.WARM_UP_FRAMES + 5))
    assert plates[5, 1, 1] == pytest.approx(-0.02)
    assert plates[63, 2].tolist() == [0.001, 0.002]


@pytest.mark.parametrize("change", ["missing frame", "unmeasured plate", "short row"])
def test_broken_plates_fail(tmp_path, change):
    print(f"reading plates with a {change}")
    rows = plate_rows()
    if change == "missing frame":
        rows = rows[:-1]
    elif change == "unmeasured plate":
        rows[7][3] = 9
    else:
        rows[2] = rows[2][:6]
    write_plates(tmp_path, rows)
    with pytest.raises(ValueError):
        record.plates(str(tmp_path))


def test_missing_plate_file_fails(tmp_path):
    with pytest.raises(OSError):
        record.plates(str(tmp_path))
