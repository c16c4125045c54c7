"""Least CLK period sweep on known answers"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import period_sweep  # noqa: E402

MET = """access ss: t_fast_ns=2.9, errors=0
row access_fast, met on the schematic: 2.9 ns (at most 5) at ss
row function_corners, met on the schematic: 0 (at most 0) at ss
"""


def passes_from(least):
    """A run that passes at least and every longer period."""
    def run(period):
        return [] if period >= least - 1e-9 else ["function_corners"]
    return run


def test_walk_down_stops_below_the_least_period():
    least, failing, tried = period_sweep.search(passes_from(5.5), 8.0)
    assert (least, failing) == (5.5, 5.0)
    assert [period for period, _ in tried] == [8.0, 7.5, 7.0, 6.5, 6.0, 5.5, 5.0]


def test_walk_up_from_a_failing_start():
    least, failing, tried = period_sweep.search(passes_from(5.5), 4.0)
    assert (least, failing) == (5.5, 5.0)
    assert [period for period, _ in tried] == [4.0, 4.5, 5.0, 5.5]


def test_the_walk_is_bounded_by_its_run_count():
    least, failing, tried = period_sweep.search(passes_from(1.0), 8.0, runs=3)
    assert (least, failing) == (7.0, None)
    assert len(tried) == 3
    least, failing, tried = period_sweep.search(passes_from(20.0), 8.0, runs=3)
    assert (least, failing) == (None, None)


def test_all_rows_met_is_a_pass():
    assert period_sweep.judge(MET) == []


def test_a_row_not_met_is_named():
    output = MET.replace("row function_corners, met", "row function_corners, missed")
    assert period_sweep.judge(output) == ["function_corners"]


def test_a_voided_run_fails():
    output = MET + "access ss: ngspice: Error: timestep too small\n"
    assert period_sweep.judge(output) == ["run voided"]


def test_output_without_rows_cannot_be_judged():
    with pytest.raises(ValueError):
        period_sweep.judge("access ss: t_fast_ns=2.9\n")
    with pytest.raises(ValueError):
        period_sweep.judge("")


def test_figures_keep_the_access_figures():
    assert period_sweep.figures(MET) == "t_fast_ns=2.9, errors=0"
    assert period_sweep.figures("garbled") == "no figures"
