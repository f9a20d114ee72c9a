"""Comparator offset spread."""

import os

import numpy as np
import pytest

from dunmerge import offset_budget

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LSB_MV = 10.0


def test_equal_offsets_give_zero():
    same = [3.0] * 5
    worst, cycles = offset_budget.spread_lsb(same, same, [same, same, same], LSB_MV)
    assert worst == 0
    assert cycles == {1: 0, 2: 0, 3: 0}


def test_known_percentile():
    # Low and high at 0, middle 0 to 100 mV: the spreads are 0 to 100 mV and the 95th is 95
    ramp = np.arange(101.0)
    worst, cycles = offset_budget.spread_lsb([0.0], [0.0], [ramp, [0.0], [0.0]], LSB_MV)
    assert cycles == pytest.approx({1: 9.5, 2: 0.0, 3: 0.0})
    assert worst == pytest.approx(9.5)


def test_spread_is_largest_minus_smallest():
    # 10, 12 and 11 mV: the largest pairwise difference is 2 mV
    worst, _ = offset_budget.spread_lsb([10.0], [11.0], [[12.0], [12.0], [12.0]], LSB_MV)
    assert worst == pytest.approx(0.2)
    worst, _ = offset_budget.spread_lsb([-10.0], [-11.0], [[-12.0], [-12.0], [-12.0]], LSB_MV)
    assert worst == pytest.approx(0.2)


def test_mean_shift_moves_by_its_amount():
    ramp = np.arange(101.0)
    _, cycles = offset_budget.spread_lsb([0.0], [0.0], [ramp + 20, [0.0], [0.0]], LSB_MV)
    assert cycles[1] == pytest.approx(11.5)
    _, cycles = offset_budget.spread_lsb([-20.0], [0.0], [ramp, [0.0], [0.0]], LSB_MV)
    assert cycles[1] == pytest.approx(11.5)
    assert cycles[2] == pytest.approx(2.0)


def test_common_shift_cancels():
    ramp = np.arange(101.0)
    _, cycles = offset_budget.spread_lsb([7.0], [7.0], [ramp + 7, [7.0], [7.0]], LSB_MV)
    assert cycles[1] == pytest.approx(9.5)


def test_lsb_scales_the_result():
    ramp = np.arange(101.0)
    worst, _ = offset_budget.spread_lsb([0.0], [0.0], [ramp, [0.0], [0.0]], 2 * LSB_MV)
    assert worst == pytest.approx(4.75)


def test_low_and_high_swapped_give_the_same():
    generator = np.random.default_rng(3)
    low = generator.normal(1.0, 3.0, 17)
    high = generator.normal(-2.0, 4.0, 23)
    middle = [generator.normal(0.5, 5.0, 19), generator.normal(0, 2.0, 13), [0.0, 1.0]]
    forward = offset_budget.spread_lsb(low, high, middle, LSB_MV)
    backward = offset_budget.spread_lsb(high, low, middle, LSB_MV)
    assert forward[0] == pytest.approx(backward[0])
    assert forward[1] == pytest.approx(backward[1])


def test_worst_cycle_in_either_place():
    small, large = [0.0, 1.0], [30.0, 40.0]
    worst, cycles = offset_budget.spread_lsb([0.0], [0.0], [small, large, small], LSB_MV)
    assert worst == cycles[2] > cycles[3]
    worst, cycles = offset_budget.spread_lsb([0.0], [0.0], [small, small, large], LSB_MV)
    assert worst == cycles[3] > cycles[2]


@pytest.mark.parametrize("low, high, middle, lsb_mv", [
    ([], [0.0], [[0.0], [0.0], [0.0]], LSB_MV),
    ([0.0], [float("nan")], [[0.0], [0.0], [0.0]], LSB_MV),
    ([0.0], ["high"], [[0.0], [0.0], [0.0]], LSB_MV),
    ([0.0], [0.0], [[0.0], [0.0]], LSB_MV),
    ([0.0], [0.0], [[0.0], [[0.0]], [0.0]], LSB_MV),
    ([0.0], [0.0], [[0.0], [0.0], [0.0]], 0.0),
    ([0.0], [0.0], [[0.0], [0.0], [0.0]], float("nan")),
])
def test_bad_inputs_fail(low, high, middle, lsb_mv):
    with pytest.raises(ValueError):
        offset_budget.spread_lsb(low, high, middle, lsb_mv)


def test_run_folder_known_spread(capsys):
    table = offset_budget.read_run(os.path.join(CASES, "offset_run"), samples=2)
    assert list(table["low"]) == [0, 2]
    assert list(table[2]) == [5, 5]
    offset_budget.main([os.path.join(CASES, "offset_run"), "--samples", "2", "--lsb-mv", "10"])
    printed = capsys.readouterr().out
    assert "cycle 1  p95 spread 0.2000 LSB" in printed
    assert "cycle 2  p95 spread 0.5000 LSB" in printed
    assert "cycle 3  p95 spread 0.2000 LSB" in printed
    assert "worst    p95 spread 0.5000 LSB" in printed


@pytest.mark.parametrize("case", ["offset_run_garbled", "offset_run_missing"])
def test_garbled_or_missing_figure_fails(case):
    with pytest.raises(ValueError):
        offset_budget.read_run(os.path.join(CASES, case), samples=2)


def test_wrong_sample_count_fails():
    with pytest.raises(ValueError):
        offset_budget.read_run(os.path.join(CASES, "offset_run"), samples=3)


def test_missing_folder_fails():
    with pytest.raises(FileNotFoundError):
        offset_budget.read_run(os.path.join(CASES, "no_such_run"), samples=2)
