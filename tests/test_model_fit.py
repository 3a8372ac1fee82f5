# ============================================================================
# test_model_fit.py -- fits and figures of the model bench
# ============================================================================

import numpy
import pytest

from measure.rail import MeasureError
from model import fit
from model.fit import FitError

PERIOD = 40e-9


# ---------------------------------------------------------------- printed figures
def test_read_figures_takes_named_values():
    text = "noise\nratio_16 = 0.3333\n  current_16 = 2.9e-06\nother = 5\n"
    assert fit.read_figures(text, ["ratio_16", "current_16"]) == {"ratio_16": 0.3333,
                                                                   "current_16": 2.9e-06}


def test_read_figures_fails_on_missing_name():
    with pytest.raises(FitError, match="current_16"):
        fit.read_figures("ratio_16 = 0.3333\n", ["ratio_16", "current_16"])


def test_read_figures_fails_on_garbled_value():
    with pytest.raises(FitError):
        fit.read_figures("ratio_16 = 0.33.3\n", ["ratio_16"])


def test_read_figures_fails_on_nan():
    with pytest.raises(FitError, match="finite"):
        fit.read_figures("ratio_16 = nan\n", ["ratio_16"])


# ---------------------------------------------------------------- parameter files
def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.params"
    fit.write_parameters(path, {"OFFSET": -1.5e-3, "RESERVOIR": 8e-11})
    assert fit.read_parameters(path) == {"OFFSET": -1.5e-3, "RESERVOIR": 8e-11}


def test_parameters_garbled_fail(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("OFFSET one\n")
    with pytest.raises(FitError):
        fit.read_parameters(path)
    path.write_text("")
    with pytest.raises(FitError):
        fit.read_parameters(path)


# ---------------------------------------------------------------- pump
def pump_levels(vdd, gains, resistances, currents):
    """Stage levels of a pump with known gains and resistances."""
    level = vdd * numpy.ones(len(currents))
    levels = []
    for gain, resistance in zip(gains, resistances):
        level = level + gain * vdd - resistance * numpy.asarray(currents)
        levels.append(level)
    return levels


def test_fit_pump_recovers_each_stage():
    currents = [30e-6, 60e-6, 95e-6]
    gains, resistances = (0.95, 0.85, -0.05), (1500.0, 2500.0, 700.0)
    stage1, stage2, output = pump_levels(1.2, gains, resistances, currents)
    found = fit.fit_pump(1.2, currents, stage1, stage2, output)
    assert found["STAGE1_GAIN"] == pytest.approx(0.95, abs=1e-9)
    assert found["STAGE2_GAIN"] == pytest.approx(0.85, abs=1e-9)
    assert found["OUTPUT_GAIN"] == pytest.approx(-0.05, abs=1e-9)
    assert found["STAGE1_RESISTANCE"] == pytest.approx(1500.0)
    assert found["STAGE2_RESISTANCE"] == pytest.approx(2500.0)
    assert found["OUTPUT_RESISTANCE"] == pytest.approx(700.0)


def test_fit_pump_levels_in_either_order():
    currents = [95e-6, 30e-6, 60e-6]
    stage1, stage2, output = pump_levels(1.2, (0.9, 0.9, 0.0), (1000.0, 2000.0, 500.0), currents)
    found = fit.fit_pump(1.2, currents, stage1, stage2, output)
    assert found["OUTPUT_RESISTANCE"] == pytest.approx(500.0)


def test_fit_pump_rejects_rising_output():
    currents = [30e-6, 60e-6, 95e-6]
    with pytest.raises(FitError, match="resistance"):
        fit.fit_pump(1.2, currents, [2.2] * 3, [3.3] * 3, [2.0, 2.2, 2.4])


def test_fit_pump_rejects_reversed_current():
    with pytest.raises(FitError, match="no current"):
        fit.fit_pump(1.2, [-1e-6, 20e-6], [2.2] * 2, [3.3] * 2, [3.0, 2.5])


def test_fit_pump_needs_two_loads():
    with pytest.raises(FitError):
        fit.fit_pump(1.2, [50e-6], [2.2], [3.3], [3.0])


def test_line_residual_of_a_bent_line():
    assert fit.line_residual([0, 1, 2], [0, 1, 2]) == pytest.approx(0, abs=1e-12)
    assert fit.line_residual([0, 1, 2], [0, 1.5, 2]) == pytest.approx(1 / 3)


def test_bottom_ratio_from_intercept():
    capacitance, vdd = 8.9e-12, 1.2
    currents = numpy.array([30e-6, 60e-6, 90e-6])
    pushed = 0.12 * capacitance * vdd / PERIOD + 1.0 * currents
    assert fit.fit_bottom(vdd, PERIOD, capacitance, currents, pushed) == pytest.approx(0.12)


# ---------------------------------------------------------------- waveform helpers
def square(time, period, delay, high):
    return numpy.where(((time - delay) % period) < high, 1.2, 0.0) * (time >= delay)


def test_period_peaks_mean_of_maxima():
    time = numpy.linspace(0, 400e-9, 4001)
    value = 2.0 + 0.1 * numpy.sin(2 * numpy.pi * time / PERIOD)
    assert fit.period_peaks(time, value, 0, 400e-9, PERIOD) == pytest.approx(2.1, abs=1e-3)


def test_period_peaks_fails_outside_run():
    time = numpy.linspace(0, 100e-9, 101)
    with pytest.raises(FitError):
        fit.period_peaks(time, time, 200e-9, 300e-9, PERIOD)


def test_crossings_direction():
    time = numpy.linspace(0, 100e-9, 10001)
    value = square(time, PERIOD, 5e-9, 20e-9)
    rises = fit.crossings(time, value, 0.6, True)
    falls = fit.crossings(time, value, 0.6, False)
    assert rises[0] == pytest.approx(5e-9, abs=2e-11)
    assert falls[0] == pytest.approx(25e-9, abs=2e-11)


def test_clock_delays_known_edges():
    time = numpy.linspace(0, 800e-9, 80001)
    clock = square(time, PERIOD, 10e-9, 20e-9)
    a2 = square(time, PERIOD, 14e-9, 13e-9)
    b2 = square(time, PERIOD, 34e-9, 13e-9)
    compare = square(time, 20e-9, 11.5e-9, 3e-9)
    found = fit.clock_delays(time, clock, a2, b2, compare, 1.2, 100e-9)
    assert found["PHASE_DELAY"] == pytest.approx(4e-9, abs=3e-11)
    assert found["TRANSFER_WIDTH"] == pytest.approx(13e-9, abs=3e-11)
    assert found["compare_clock_delay"] == pytest.approx(1.5e-9, abs=3e-11)


def test_clock_delays_fail_without_phases():
    time = numpy.linspace(0, 800e-9, 8001)
    clock = square(time, PERIOD, 10e-9, 20e-9)
    flat = numpy.zeros_like(time)
    with pytest.raises(FitError):
        fit.clock_delays(time, clock, flat, flat, clock, 1.2, 100e-9)


# ---------------------------------------------------------------- comparator
def comparator_waves(offset, delay):
    """Clock every 20 ns; the request follows vref + offset > feedback after delay."""
    time = numpy.linspace(0, 1.2e-6, 240001)
    clock = square(time, 20e-9, 4e-9, 3e-9)
    feedback = 0.8 - 6e-3 + 12e-3 * numpy.clip((time - 0.2e-6) / 1e-6, 0, 1)
    edges = 4e-9 + 20e-9 * numpy.arange(60)
    request = numpy.zeros_like(time)
    for edge in edges:
        high = numpy.interp(edge, time, feedback) < 0.8 + offset
        request[time >= edge + delay] = 1.2 if high else 0.0
    return time, clock, request, feedback


@pytest.mark.parametrize("offset", [2.0e-3, -3.0e-3])
def test_threshold_finds_offset_with_its_sign(offset):
    time, clock, request, feedback = comparator_waves(offset, 1e-9)
    level = fit.threshold(time, clock, request, feedback, 0.6, 0.6, 0.2e-6, 1.2e-6, 12e-9)
    assert level - 0.8 == pytest.approx(offset, abs=0.25e-3)


def test_threshold_falling_sweep():
    time, clock, request, feedback = comparator_waves(2.0e-3, 1e-9)
    falling = 0.8 + 0.8 - feedback
    down = numpy.where(request > 0.6, 0.0, 1.2)
    level = fit.threshold(time, clock, down, falling, 0.6, 0.6, 0.2e-6, 1.2e-6, 12e-9,
                          rising=False)
    assert level - 0.8 == pytest.approx(-2.0e-3, abs=0.25e-3)


def test_threshold_fails_when_never_falling():
    time, clock, request, feedback = comparator_waves(20e-3, 1e-9)
    with pytest.raises(FitError, match="never falls"):
        fit.threshold(time, clock, request, feedback, 0.6, 0.6, 0.2e-6, 1.2e-6, 12e-9)


def test_decision_delay_known():
    time = numpy.linspace(0, 400e-9, 40001)
    clock = square(time, 20e-9, 4e-9, 3e-9)
    request = square(time, 40e-9, 5.5e-9, 20e-9)
    assert fit.decision_delay(time, clock, request, 0.6, 0.6, 20e-9, 380e-9) == pytest.approx(
        1.5e-9, abs=3e-11)


def test_decision_delay_fails_when_request_stuck():
    time = numpy.linspace(0, 400e-9, 4001)
    clock = square(time, 20e-9, 4e-9, 3e-9)
    with pytest.raises(FitError):
        fit.decision_delay(time, clock, numpy.zeros_like(time), 0.6, 0.6, 20e-9, 380e-9)


# ---------------------------------------------------------------- divider and filter
def test_fit_divider_known_string():
    ratios = {0: 0.3555, 16: 0.3333, 31: 0.3125}
    figures = {f"ratio_{code}": ratio for code, ratio in ratios.items()} | {"current_16": 3e-6}
    found = fit.fit_divider(figures, (0, 16, 31), 2.4)
    assert found["DIVIDER_STEP"] == pytest.approx((0.3555 - 0.3125) / 31)
    assert found["DIVIDER_RESISTANCE"] == pytest.approx(0.8e6)


def test_fit_divider_fails_on_swapped_halves():
    figures = {"ratio_0": 0.3555, "ratio_16": 0.3555 - 0.0014 * 0, "ratio_31": 0.3125,
               "current_16": 3e-6}
    with pytest.raises(FitError, match="off the line"):
        fit.fit_divider(figures, (0, 16, 31), 2.4)


def test_fit_divider_fails_on_rising_ratio():
    figures = {"ratio_0": 0.31, "ratio_16": 0.33, "ratio_31": 0.35, "current_16": 3e-6}
    with pytest.raises(FitError, match="rises"):
        fit.fit_divider(figures, (0, 16, 31), 2.4)


def test_fit_filter_rejects_negative():
    with pytest.raises(FitError):
        fit.fit_filter({"filter_resistance": 1500, "reservoir": -8e-11,
                        "output_capacitance": 1.6e-10})


# ---------------------------------------------------------------- settling
def test_settle_us_first_order():
    time = numpy.linspace(0, 6e-6, 60001)
    tau = 0.5e-6
    value = numpy.where(time > 0.3e-6, 2.4 * (1 - numpy.exp(-(time - 0.3e-6) / tau)), 0.0)
    settle, final = fit.settle_us(time, value, 0.3e-6, 0.4e-6)
    assert settle == pytest.approx(0.5 * numpy.log(50), rel=0.01)
    assert final == pytest.approx(2.4, abs=1e-3)


def test_settle_us_fails_when_unsettled():
    time = numpy.linspace(0, 2e-6, 2001)
    value = 1e6 * time
    with pytest.raises(MeasureError):
        fit.settle_us(time, value, 0.3e-6, 0.4e-6)


def test_first_high_takes_the_first_rise():
    time = numpy.arange(10) * 1e-9
    flag = numpy.array([0, 0, 0, 1, 1, 0, 1, 1, 1, 1])
    assert fit.first_high(time, flag) == pytest.approx(3e-9)
    assert fit.first_high(time, flag[::-1]) == pytest.approx(0.0)


def test_first_high_fails_when_never_high():
    with pytest.raises(FitError, match="never"):
        fit.first_high(numpy.arange(4) * 1e-9, numpy.zeros(4))


@pytest.mark.parametrize("flag", [[0, 0.5, 1], [0, numpy.nan, 1], [0, 1], []])
def test_first_high_fails_on_garbled_flag(flag):
    with pytest.raises(FitError):
        fit.first_high(numpy.arange(3) * 1e-9, numpy.array(flag, dtype=float))
