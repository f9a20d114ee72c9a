"""Crossing runs of the block benches."""

import os

import pytest

from dunmerge import crossings

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_figures_read_from_a_run_log():
    figures = crossings.read_figures(os.path.join(CASES, "crossing_run.log"))
    print(f"read {figures}")
    assert figures["delay_ns"] == pytest.approx(1.25)
    assert figures["power_uw"] == pytest.approx(154.0)
    assert "Total" not in " ".join(figures)


def test_missing_or_empty_run_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.read_figures(str(tmp_path / "run.log"))
    garbled = tmp_path / "garbled.log"
    garbled.write_text("delay_ns = fast\nError: timestep too small\n")
    with pytest.raises(ValueError):
        crossings.read_figures(str(garbled))


def test_bounds_judged_on_the_right_side():
    assert crossings.judge(1.2, "max", 1.5)
    assert not crossings.judge(1.6, "max", 1.5)
    assert crossings.judge(10, "min", 0)
    assert not crossings.judge(-10, "min", 0)


def test_configuration_holds_every_crossing_and_bench():
    text = crossings.configuration(os.path.join(crossings.ROOT, "signoff", "dunmerge.toml"))
    for name in crossings.CROSSINGS:
        assert f'name = "{name}"' in text
    for bench, figure, *_ in crossings.ROWS:
        assert f'name = "{bench}"' in text
        assert f'figure = "{bench}.{figure}"' in text
    assert "include" not in text
