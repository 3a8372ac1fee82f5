# ============================================================================
# test_rail.py -- rail measurements on waveforms with known answers
# ============================================================================

import numpy
import pytest

from measure.rail import (MeasureError, drift, efficiency, fire_events, fired_halves,
                          longest_burst, mean, ripple, settle_time, settled_window,
                          steps_per_fire)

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


def test_fired_halves_with_unequal_vectors_fails():
    time, a, b = _phases([1, 0, 1, 1])
    with pytest.raises(MeasureError):
        fired_halves(time, a[:-1], b, 40e-9, 0.0, time[-1], 0.6)


# ---------------------------------------------------------------- settled window
def test_window_starts_at_the_thirtieth_fire_from_the_end():
    flags = [True, False, False, False] * 40
    begin = settled_window(flags, 10.5e-9, 20e-9, 3.2e-6, fires=30)
    assert begin == pytest.approx(10.5e-9 + 40 * 20e-9)
    every_other = [True, False] * 80
    assert settled_window(every_other, 10.5e-9, 20e-9, 3.2e-6, fires=30) == pytest.approx(
        10.5e-9 + 100 * 20e-9)


def test_window_with_too_few_fires_fails():
    with pytest.raises(MeasureError):
        settled_window([True, False] * 29 + [False] * 10, 0.0, 20e-9, 2e-6, fires=30)


def test_drift_of_a_ramp_and_its_sign():
    rising = 2.4 + 1e3 * TIME
    assert drift(TIME, rising, 2e-6, 6e-6) == pytest.approx(2e-3, rel=1e-3)
    assert drift(TIME, 4.8 - rising, 2e-6, 6e-6) == pytest.approx(-2e-3, rel=1e-3)


def test_drift_of_a_steady_sawtooth_is_nil():
    value = 2.4 + 0.004 * ((TIME * 5e6) % 1)
    assert abs(drift(TIME, value, 2e-6, 6e-6)) < 1e-6


# ---------------------------------------------------------------- fires at no load
def test_fire_events_group_consecutive_halves():
    flags = [False, True, False, False, True, True, False, True]
    assert fire_events(flags, 10e-9, 20e-9) == [
        (pytest.approx(30e-9), 1), (pytest.approx(90e-9), 2), (pytest.approx(150e-9), 1)]


def _steps(sizes, droop=10e3, tau=80e-9):
    """Droop of 10 mV/us with a step of each size at 1, 3, 5 ... us. The peak
    after a step of S comes where S/tau exp(-t/tau) meets the droop."""
    value = 2.4 - droop * TIME
    for index, size in enumerate(sizes):
        at = (2 * index + 1) * 1e-6
        value += numpy.where(TIME >= at, size * (1 - numpy.exp(-(TIME - at) / tau)), 0.0)
    return value


def test_steps_per_fire_read_each_packet_in_both_orders():
    events = [(1e-6, 1), (3e-6, 1)]
    small_first = steps_per_fire(TIME, _steps([0.010, 0.020]), events, 0.5e-6)
    large_first = steps_per_fire(TIME, _steps([0.020, 0.010]), events, 0.5e-6)
    assert small_first == pytest.approx([0.00718, 0.01663], abs=1e-4)
    assert large_first == pytest.approx([0.01663, 0.00718], abs=1e-4)
    assert max(small_first) == pytest.approx(max(large_first))


def test_step_per_fire_divides_by_the_fired_halves():
    value = _steps([0.020])
    assert steps_per_fire(TIME, value, [(1e-6, 2)], 0.5e-6)[0] == pytest.approx(
        steps_per_fire(TIME, value, [(1e-6, 1)], 0.5e-6)[0] / 2)


def test_step_past_the_run_fails():
    with pytest.raises(MeasureError):
        steps_per_fire(TIME, _steps([0.01]), [(9.8e-6, 1)], 0.5e-6)
