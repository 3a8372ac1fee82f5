# ============================================================================
# test_rail.py -- rail measurements on waveforms with known answers
# ============================================================================

import numpy
import pytest

from measure.rail import (MeasureError, efficiency, fired_halves, longest_burst, mean,
                          ripple, settle_time)

TIME = numpy.linspace(0, 10e-6, 100001)


def test_mean_of_offset_sine():
    value = 2.4 + 0.01 * numpy.sin(2 * numpy.pi * 5e6 * TIME)
    assert mean(TIME, value, 2e-6, 8e-6) == pytest.approx(2.4, abs=1e-5)


def test_mean_weights_by_time_not_by_sample():
    time = numpy.array([0.0, 1e-6, 1.1e-6, 2e-6])
    value = numpy.array([1.0, 1.0, 3.0, 3.0])
    assert mean(time, value, 0.0, 2e-6) == pytest.approx(1.95)


def test_ripple_of_triangle():
    value = 2.4 + 0.004 * (2 * numpy.abs((TIME * 1e7) % 1 - 0.5) - 0.5)
    assert ripple(TIME, value, 1e-6, 9e-6) == pytest.approx(0.004, rel=1e-3)


def test_window_outside_run_fails():
    with pytest.raises(MeasureError):
        mean(TIME, TIME, 5e-6, 20e-6)
    with pytest.raises(MeasureError):
        ripple(TIME, TIME, 5e-6, 5e-6)


def test_settle_of_exponential():
    enable, tau = 1e-6, 1e-6
    value = numpy.where(TIME < enable, 0.0, 2.4 * (1 - numpy.exp(-(TIME - enable) / tau)))
    assert settle_time(TIME, value, enable, 2.4) == pytest.approx(tau * numpy.log(50), rel=1e-3)


def test_settle_counts_from_enable():
    tau = 1e-6
    early = numpy.where(TIME < 1e-6, 0.0, 2.4 * (1 - numpy.exp(-(TIME - 1e-6) / tau)))
    late = numpy.where(TIME < 2e-6, 0.0, 2.4 * (1 - numpy.exp(-(TIME - 2e-6) / tau)))
    assert settle_time(TIME, early, 1e-6, 2.4) == pytest.approx(settle_time(TIME, late, 2e-6, 2.4),
                                                                rel=1e-3)
    assert settle_time(TIME, late, 1e-6, 2.4) > settle_time(TIME, early, 1e-6, 2.4)


def test_settle_takes_the_last_exit_of_an_overshoot():
    value = numpy.where(TIME < 3e-6, 2.6, 2.4)
    assert settle_time(TIME, value, 0.0, 2.4) == pytest.approx(3e-6, abs=2e-10)


def test_never_settling_fails():
    with pytest.raises(MeasureError):
        settle_time(TIME, numpy.full_like(TIME, 2.0), 1e-6, 2.4)


def test_efficiency_is_load_over_supply():
    load = numpy.full_like(TIME, 120e-6)
    supply = numpy.full_like(TIME, 240e-6)
    assert efficiency(TIME, load, supply, 1e-6, 9e-6) == pytest.approx(0.5)
    assert efficiency(TIME, supply, load, 1e-6, 9e-6) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        efficiency(TIME, load, -supply, 1e-6, 9e-6)


def _phases(pattern, period=40e-9):
    time = numpy.linspace(0, len(pattern) * period / 2, len(pattern) * 400 + 1)
    a = numpy.zeros_like(time)
    b = numpy.zeros_like(time)
    for index, fired in enumerate(pattern):
        start = index * period / 2 + 5e-9
        pulse = (time >= start) & (time < start + 13e-9)
        if fired:
            (a if index % 2 == 0 else b)[pulse] = 1.2
    return time, a, b


def test_fired_halves_reads_each_branch_in_its_half():
    pattern = [1, 0, 1, 1, 1, 0, 0, 1]
    time, a, b = _phases(pattern)
    assert fired_halves(time, a, b, 40e-9, 0.0, time[-1], 0.6) == [bool(p) for p in pattern]
    assert fired_halves(time, b, a, 40e-9, 0.0, time[-1], 0.6) != [bool(p) for p in pattern]


def test_longest_burst():
    assert longest_burst([True, False, True, True, True, False, True]) == 3
    assert longest_burst([True, True, False, True]) == 2
    assert longest_burst([True, False, True, True]) == 2
    assert longest_burst([False, False]) == 0
