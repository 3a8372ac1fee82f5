# ============================================================================
# test_extract.py -- naming of extracted devices and the netgen summary
# ============================================================================

import pytest

from layout.extract import assign, mos_line, wiring
from layout.lvs import counts, main as lvs_main

FINGER = {"w": "4u", "l": "0.45u", "ad": "1p", "pd": "3u", "as": "2p", "ps": "5u"}


# ---------------------------------------------------------------- fingers
def test_fingers_add_up_on_their_own_nets():
    fingers = [(["d", "g", "s", "b"], FINGER), (["s", "g", "d", "b"], FINGER)]
    line = mos_line("xm", ["d", "g", "s", "b"], "sg13_hv_nmos", {"l": "0.45u"}, fingers, 8.0)
    assert " w=8u " in line and " ng=2 " in line
    assert "ad=3p pd=8u as=3p ps=8u" in line


def test_unequal_junctions_keep_their_side():
    fingers = [(["d", "g", "s", "b"], FINGER), (["d", "g", "s", "b"], FINGER)]
    line = mos_line("xm", ["d", "g", "s", "b"], "sg13_hv_nmos", {"l": "0.45u"}, fingers, 8.0)
    assert "ad=2p pd=6u as=4p ps=10u" in line


# ---------------------------------------------------------------- naming
def test_fingers_take_the_schematic_name_and_a_stray_one_stays_apart():
    magic = [(["n1", "g1", "vdd", "pw1"], "sg13_hv_nmos", dict(FINGER)),
             (["vdd", "g1", "n1", "pw1"], "sg13_hv_nmos", dict(FINGER)),
             (["n1", "g2", "vdd", "pw1"], "sg13_hv_nmos", dict(FINGER))]
    wanted = [("xa", "xms1", "sg13_hv_nmos", ["n1", "g1", "vdd", "pw1"], {"w": "8u", "l": "0.45u", "ng": "2"})]
    lines, leftover, boxes = assign(wanted, magic, [])
    assert len(lines["xa"]) == 1 and lines["xa"][0].startswith("xms1 n1 g1 vdd pw1 sg13_hv_nmos w=8u")
    assert [nets for nets, _, _ in leftover] == [["n1", "g2", "vdd", "pw1"]]


def test_box_on_other_nets_is_not_named():
    wanted = [("xa", "xi1", "isolbox", ["pw1", "vwell", "vss"], {"l": "21u", "w": "10u"})]
    lines, _, boxes = assign(wanted, [], [(21.0, 10.0, "pw1", "untraced_nwell", "vss")])
    assert not lines["xa"] and len(boxes) == 1
    lines, _, boxes = assign(wanted, [], [(21.0, 10.0, "pw1", "vwell", "vss")])
    assert lines["xa"] == ["xi1 pw1 vwell vss isolbox l=21u w=10u"] and not boxes


# ---------------------------------------------------------------- netgen summary
SUMMARY = """Contents of circuit 1:  Circuit: 'pump_core'
Circuit pump_core contains 75 device instances.
Circuit contains 31 nets.
Contents of circuit 2:  Circuit: 'pump_core'
Circuit pump_core contains 74 device instances.
Circuit contains 32 nets.
"""


def test_counts_of_each_circuit():
    assert counts(SUMMARY, 1) == (75, 31)
    assert counts(SUMMARY, 2) == (74, 32)


def test_missing_summary_fails():
    with pytest.raises(RuntimeError):
        counts("netgen stopped\n", 1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        lvs_main(["lvs.py", str(tmp_path / "absent.spice"), str(tmp_path / "absent.spice")])
    assert stop.value.code != 0


def test_wiring_is_one_order_whatever_magic_gives():
    listed = [("vpump", "xa_g2", "0.26f"), ("xa_n1", "a1", "10.7f"), ("a1", "a1", "1f")]
    turned = [("a1", "xa_n1", "10.7f"), ("xa_g2", "vpump", "0.26f")]
    assert wiring(listed) == wiring(turned)
    assert wiring(listed) == [("a1", "xa_n1", "10.7f"), ("vpump", "xa_g2", "0.26f")]
