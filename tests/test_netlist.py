# ============================================================================
# test_netlist.py -- flattening of hand-written subcircuits
# ============================================================================

import os

import pytest

from measure.netlist import NetlistError, devices_of, drawn_spelling, probe_nets

CASES = os.path.join(os.path.dirname(__file__), "cases")


def flat(name):
    return {d.name: d for d in devices_of([os.path.join(CASES, name)])}


def test_hierarchical_names_and_nets():
    devices = flat("two_level.spice")
    assert set(devices) == {
        "xtop.xfirst.xmn", "xtop.xfirst.xmp", "xtop.xfirst.xiso",
        "xtop.xsecond.xmn", "xtop.xsecond.xmp", "xtop.xsecond.xiso", "xtop.xhv"}
    first = devices["xtop.xfirst.xmn"]
    assert first.nets == {"d": "xtop.mid", "g": "input", "s": "0", "b": "0"}
    second = devices["xtop.xsecond.xmp"]
    assert second.nets == {"d": "output", "g": "xtop.mid", "s": "supply", "b": "supply"}


def test_continuation_line_and_kind():
    device = flat("two_level.spice")["xtop.xhv"]
    assert device.kind == "hv"
    assert device.nets == {"d": "output", "g": "input", "s": "0", "b": "xtop.well2"}


def test_isolbox_terminals():
    box = flat("two_level.spice")["xtop.xsecond.xiso"]
    assert box.nets == {"isosub": "xtop.xsecond.well", "nwell": "supply", "bn": "0"}


def test_probe_nets_exclude_ground():
    nets = probe_nets(devices_of([os.path.join(CASES, "two_level.spice")]))
    assert "0" not in nets
    assert {"input", "output", "supply", "xtop.mid", "xtop.well2"} <= set(nets)


def test_wrong_node_count_fails():
    with pytest.raises(NetlistError):
        devices_of([os.path.join(CASES, "bad_ports.spice")])


def test_missing_file_fails():
    with pytest.raises(NetlistError):
        devices_of([os.path.join(CASES, "absent.spice")])


# ---------------------------------------------------------------- drawn spelling
def test_drawn_spelling_flattens_below_the_drawn_instance():
    assert drawn_spelling("xdut.xpump.xa.n1", "xdut.xpump") == "xdut.xpump.xa_n1"
    assert drawn_spelling("xdut.xpump.xa.xi.n", "xdut.xpump") == "xdut.xpump.xa_xi_n"
    assert drawn_spelling("xdut.xpump.vwell", "xdut.xpump") == "xdut.xpump.vwell"


def test_drawn_spelling_leaves_other_cells_alone():
    assert drawn_spelling("xdut.xclk.a.n1", "xdut.xpump") == "xdut.xclk.a.n1"
    assert drawn_spelling("xdut.xpumpx.a.n1", "xdut.xpump") == "xdut.xpumpx.a.n1"
