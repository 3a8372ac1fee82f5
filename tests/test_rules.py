# ============================================================================
# test_rules.py -- latch-up reach and wide-line spacing
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
from gds_cases import write_cases  # noqa: E402

from layout.rules import RuleError, figures, main  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("gds_cases"))


def value(cases, name, figure):
    return figures(str(cases[name]))[figure]


# ---------------------------------------------------------------- latch-up reach
@pytest.mark.parametrize("name, expected", [("tie_19", 19.0), ("tie_21", 21.0)])
def test_tie_distance(cases, name, expected):
    assert value(cases, name, "lu_b_um") == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("name", ["ties_near_first", "ties_far_first"])
def test_farthest_area_sets_the_figure(cases, name):
    assert value(cases, name, "lu_b_um") == pytest.approx(21.0, abs=0.02)


def test_n_plus_inside_a_well_is_not_counted(cases):
    assert value(cases, "n_plus_in_well", "lu_b_um") == pytest.approx(2.0, abs=0.02)


def test_tie_inside_a_well_does_not_count(cases):
    assert value(cases, "tie_in_well", "lu_b_um") == pytest.approx(5.0, abs=0.02)


# ---------------------------------------------------------------- wide-line spacing
@pytest.mark.parametrize("name, expected", [
    ("metal1_021", 0.21), ("metal1_023", 0.23), ("metal1_both_orders", 0.21), ("metal1_both_reversed", 0.21)])
def test_metal1_space(cases, name, expected):
    assert value(cases, name, "wide_space_metal1_um") == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", ["metal1_narrow", "metal1_short_run"])
def test_narrow_or_short_lines_are_not_counted(cases, name):
    assert value(cases, name, "wide_space_metal1_um") == pytest.approx(3.0)


def test_metal2_space(cases):
    found = figures(str(cases["metal2_023"]))
    assert found["wide_space_metal2_5_um"] == pytest.approx(0.23, abs=1e-6)
    assert found["wide_space_metal1_um"] == pytest.approx(3.0)


def test_space_beside_a_10um_line(cases):
    found = figures(str(cases["metal3_wide_05"]))
    assert found["wide_space_10um_um"] == pytest.approx(0.5, abs=1e-6)
    assert found["wide_space_metal2_5_um"] == pytest.approx(0.5, abs=1e-6)


# ---------------------------------------------------------------- broken inputs
def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError):
        figures(str(tmp_path / "absent.gds"))
    with pytest.raises(SystemExit) as stop:
        main(["rules.py", str(tmp_path / "absent.gds")])
    assert stop.value.code != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RuleError):
        figures(str(path))


def test_n_plus_without_any_tie_fails(tmp_path):
    from gds_cases import _cell, n_plus
    path = tmp_path / "untied.gds"
    _cell(n_plus(0, 0, 1, 1)).write(str(path))
    with pytest.raises(RuleError):
        figures(str(path))


# ---------------------------------------------------------------- ports of the netlist
def labelled_case(tmp_path, labels):
    import klayout.db as db
    layout = db.Layout()
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    for text, layer in labels:
        cell.shapes(layout.layer(layer, 25)).insert(db.DText(text, 0.5, 0.5))
    path = tmp_path / "labelled.gds"
    layout.write(str(path))
    netlist = tmp_path / "case.spice"
    netlist.write_text(".subckt case vdd out\n.ends case\n")
    return str(path), str(netlist)


def test_every_port_labelled(tmp_path):
    path, netlist = labelled_case(tmp_path, [("vdd", 8), ("out", 10)])
    assert "lu_b_um" in figures(path, "case", netlist)


def test_unlabelled_port_fails(tmp_path):
    path, netlist = labelled_case(tmp_path, [("vdd", 8)])
    with pytest.raises(RuleError, match="out"):
        figures(path, "case", netlist)
