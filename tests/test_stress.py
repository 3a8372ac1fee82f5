# ============================================================================
# test_stress.py -- terminal-pair stress and well forward bias
# ============================================================================

import numpy
import pytest

from measure.netlist import Device
from measure.stress import terminal_stress, well_forward_bias

TIME = numpy.linspace(0, 1e-6, 1001)


class Waves(dict):
    time = TIME


def mos(name, model, d, g, s, b):
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b})


def ramp(low, high):
    return numpy.linspace(low, high, TIME.size)


def test_gate_to_bulk_sets_the_figure():
    waves = Waves({"0": numpy.zeros(TIME.size), "vdd": numpy.full(TIME.size, 1.2),
                   "gate": ramp(0, 3.1), "well": ramp(0, -0.1)})
    devices = [mos("xm", "sg13_hv_nmos", "vdd", "gate", "0", "well")]
    worst = terminal_stress(devices, waves, "hv")
    assert worst.value == pytest.approx(3.2)
    assert worst.pair == "g-b"
    assert worst.time == pytest.approx(1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_in_either_order(order):
    waves = Waves({"0": numpy.zeros(TIME.size), "a": numpy.full(TIME.size, 1.1),
                   "b": numpy.full(TIME.size, 1.3)})
    pair = [mos("xlow", "sg13_lv_nmos", "a", "0", "0", "0"),
            mos("xhigh", "sg13_lv_nmos", "b", "0", "0", "0")]
    worst = terminal_stress([pair[i] for i in order], waves, "lv")
    assert worst.device == "xhigh"
    assert worst.value == pytest.approx(1.3)


def test_negative_excursion_counts_as_magnitude():
    waves = Waves({"0": numpy.zeros(TIME.size), "n": ramp(0.5, -1.5)})
    worst = terminal_stress([mos("xm", "sg13_lv_nmos", "n", "0", "0", "0")], waves, "lv")
    assert worst.value == pytest.approx(1.5)


def test_other_kind_ignored_and_none_fails():
    waves = Waves({"0": numpy.zeros(TIME.size), "n": numpy.full(TIME.size, 5.0)})
    devices = [mos("xm", "sg13_hv_nmos", "n", "0", "0", "0")]
    with pytest.raises(ValueError):
        terminal_stress(devices, waves, "lv")


def test_missing_net_fails():
    waves = Waves({"0": numpy.zeros(TIME.size)})
    with pytest.raises(KeyError):
        terminal_stress([mos("xm", "sg13_lv_nmos", "n", "0", "0", "0")], waves, "lv")


def test_well_forward_sign():
    box = Device("xi", "isolbox", {"isosub": "pwell", "nwell": "nwell", "bn": "0"})
    forward = Waves({"0": numpy.zeros(TIME.size), "pwell": numpy.full(TIME.size, 1.4),
                     "nwell": numpy.full(TIME.size, 1.2)})
    assert well_forward_bias([box], forward).value == pytest.approx(0.2)
    reverse = Waves({"0": numpy.zeros(TIME.size), "pwell": numpy.full(TIME.size, 1.0),
                     "nwell": numpy.full(TIME.size, 1.2)})
    assert well_forward_bias([box], reverse).value == pytest.approx(-0.2)


def test_well_below_substrate_is_forward():
    box = Device("xi", "isolbox", {"isosub": "pwell", "nwell": "nwell", "bn": "0"})
    waves = Waves({"0": numpy.zeros(TIME.size), "pwell": numpy.full(TIME.size, -0.5),
                   "nwell": numpy.full(TIME.size, -0.25)})
    worst = well_forward_bias([box], waves)
    assert worst.value == pytest.approx(0.25)
    assert worst.pair == "bn-nwell"
