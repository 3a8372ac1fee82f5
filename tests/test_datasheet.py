# ============================================================================
# test_datasheet.py -- datasheet inputs from a sign-off run
# ============================================================================

import os

import pytest

from doc import datasheet

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


def test_values_by_row_and_corner():
    values = datasheet.read_values(os.path.join(CASES, "values.csv"))
    assert values["ripple"] == [("tt", 5.0), ("fast_hot", 6.2)]
    assert [value for _, value in values["untrimmed_spread"]] == [-32.5, 27.2]


def test_garbled_or_missing_values_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(os.path.join(CASES, "garbled_values.csv"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(os.path.join(CASES, "absent.csv"))


def test_table_limit_unit_status():
    table = datasheet.read_table(os.path.join(CASES, "table.md"))
    assert table["Ripple at the filtered pin, peak to peak"] == ("at most 10", "mV", "met on the schematic")


def test_largest_keeps_sign_in_both_orders():
    assert datasheet.largest([-32.5, 27.2]) == -32.5
    assert datasheet.largest([27.2, -32.5]) == -32.5
    assert datasheet.largest([5.0, -2.0]) == 5.0


def test_sweep_sorted_by_supply():
    rows = datasheet.collect_sweep(os.path.join(CASES, "sweep"))
    assert [row["vdd_v"] for row in rows] == [1.14, 1.32]
    assert rows[0]["iq_ua"] == 290.0 and rows[1]["efficiency_pct"] == 36.5
    assert rows[1]["ripple_mv"] == 6.5


def test_sweep_without_runs_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.collect_sweep(os.path.join(CASES, "absent"))


def test_idle_step_and_interval():
    step, interval = datasheet.idle_step(os.path.join(CASES, "idle_run"))
    assert (step, interval) == (13.4, 1.5)


def test_idle_without_log_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.idle_step(os.path.join(CASES, "absent"))
