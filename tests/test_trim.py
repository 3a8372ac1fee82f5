# ============================================================================
# test_trim.py -- trim search and accuracy figures on known answers
# ============================================================================

import math
import os

import numpy
import pytest

from measure.rail import MeasureError
from measure.raw import read_raw
from measure.trim import (CROSSINGS, circuit_state, code_bits, crossing_errors, pin_code, search,
                          serial_load, settled_mean, untrimmed_mv, worst)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def rail(offset, step=0.010):
    return lambda code: 2.24 + offset + step * code


# ---------------------------------------------------------------- settled mean
@pytest.fixture(scope="module")
def limit_cycle(raw_cases):
    waves = read_raw(raw_cases / "trim_limit_cycle.raw")
    return waves.time, waves["rail"]


def test_mean_of_limit_cycle_is_not_its_midpoint(limit_cycle):
    time, value = limit_cycle
    assert settled_mean(time, value, 3e-6, 1e-6) == pytest.approx(2.39375, abs=2e-5)


def test_doubled_window_reaches_back_into_settling(limit_cycle):
    time, value = limit_cycle
    assert settled_mean(time, value, 3e-6, 2e-6) == pytest.approx(2.365625, abs=1e-4)


def test_window_past_the_run_fails(limit_cycle):
    time, value = limit_cycle
    with pytest.raises(MeasureError):
        settled_mean(time, value, 4e-6, 1e-6)
    with pytest.raises(MeasureError):
        settled_mean(time, value, 3e-6, -1e-6)


def test_mean_of_garbled_wave_fails():
    time = numpy.linspace(0, 1e-6, 101)
    value = numpy.full_like(time, 2.4)
    value[50] = math.nan
    with pytest.raises(MeasureError):
        settled_mean(time, value, 1e-6, 0.8e-6)


# ---------------------------------------------------------------- start state
@pytest.fixture
def state_text():
    with open(os.path.join(CASES, "trim_state.ic")) as stream:
        return stream.read()


def test_state_keeps_the_circuit_and_drops_the_sources(state_text):
    assert circuit_state(state_text) == [
        ".ic v(xdut.xpump.vwell)=2.61532",
        ".ic v(xdut.xdiv.vfb)=0.799871",
        ".ic v(vrail)=2.40213",
        ".ic v(vpump)=2.47955",
        ".ic v(pump_req)=-0.000412",
        ".ic v(xdut.xclk.vlogic)=1.18764",
    ]


def test_state_without_the_rail_fails(state_text):
    text = "\n".join(line for line in state_text.splitlines() if "v(vrail)" not in line)
    with pytest.raises(MeasureError):
        circuit_state(text)


def test_state_with_a_garbled_line_fails(state_text):
    with pytest.raises(MeasureError):
        circuit_state(state_text + ".ic v(xdut.xdiv.p3) 0.8\n")
    with pytest.raises(MeasureError):
        circuit_state(state_text.replace("0.799871", "nan"))


def test_empty_state_fails():
    with pytest.raises(MeasureError):
        circuit_state("* Intermediate Transient Solution\n")


# ---------------------------------------------------------------- code
def test_code_bits_most_significant_first():
    assert code_bits(16) == [1, 0, 0, 0, 0]
    assert code_bits(1) == [0, 0, 0, 0, 1]
    assert code_bits(22) == [1, 0, 1, 1, 0]


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_five_bits_fails(code):
    with pytest.raises(MeasureError):
        code_bits(code)


# ---------------------------------------------------------------- search
def test_untrimmed_part_lands_on_code_16():
    code, steps = search(rail(0.0))
    assert code == 16
    assert [trial for trial, _ in steps] == [16, 24, 20, 18, 17]


@pytest.mark.parametrize("offset, expected", [(-0.018, 18), (0.018, 14), (0.031, 13)])
def test_offset_is_trimmed_out(offset, expected):
    code, _ = search(rail(offset))
    assert code == expected
    assert abs(rail(offset)(code) - 2.400) <= 0.005 + 1e-9


def test_search_stays_in_range():
    assert search(rail(-1.0))[0] == 31
    assert search(rail(1.0))[0] == 0


@pytest.mark.parametrize("reading", [math.nan, None, "2.4 V"])
def test_search_on_garbled_measurement_fails(reading):
    with pytest.raises(MeasureError):
        search(lambda code: reading if code == 24 else rail(0.0)(code))


# ---------------------------------------------------------------- accuracy
def test_untrimmed_error_keeps_its_sign():
    assert untrimmed_mv(2.3875) == pytest.approx(-12.5)
    assert untrimmed_mv(2.4210) == pytest.approx(21.0)


def test_crossing_errors_above_and_below_target():
    means = {"1v14_m40": 2.3880, "1v32_m40": 2.4060, "1v14_85": 2.3990, "1v32_85": 2.4215}
    errors = crossing_errors(means)
    assert list(errors) == [f"error_{name}_mv" for name in CROSSINGS]
    assert errors["error_1v14_m40_mv"] == pytest.approx(12.0)
    assert errors["error_1v32_m40_mv"] == pytest.approx(6.0)
    assert errors["error_1v14_85_mv"] == pytest.approx(1.0)
    assert errors["error_1v32_85_mv"] == pytest.approx(21.5)


def test_missing_crossing_fails():
    with pytest.raises(MeasureError):
        crossing_errors({"1v14_m40": 2.4, "1v32_m40": 2.4, "1v14_85": 2.4})


@pytest.mark.parametrize("reading", [math.nan, math.inf, None, "garbled"])
def test_garbled_crossing_fails(reading):
    means = {name: 2.4 for name in CROSSINGS} | {"1v32_85": reading}
    with pytest.raises(MeasureError):
        crossing_errors(means)


@pytest.mark.parametrize("errors, expected", [
    ({"a": 3.0, "b": 7.0}, ("b", 7.0)),
    ({"b": 7.0, "a": 3.0}, ("b", 7.0)),
    ({"a": 7.0, "b": 3.0}, ("a", 7.0)),
    ({"b": 3.0, "a": 7.0}, ("a", 7.0)),
])
def test_worst_takes_the_largest_in_either_order(errors, expected):
    assert worst(errors) == expected


def test_worst_of_nothing_or_garbled_fails():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": 3.0, "b": math.nan})


# ---------------------------------------------------------------- bench decks
@pytest.fixture(scope="module")
def bench():
    import importlib.util
    path = os.path.join(os.path.dirname(CASES), os.pardir, "benches", "trim.py")
    spec = importlib.util.spec_from_file_location("trim_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_environment(folder):
    return {"DIR": str(folder), "HEADER": "header.spice", "NETLIST": "cells.spice"}


@pytest.fixture
def image(bench, tmp_path, monkeypatch):
    """A stand-in logic image, so that the decks can be written without make cosim."""
    path = tmp_path / "image" / "rail_ctrl.vvp"
    path.parent.mkdir()
    path.write_text("#! vvp image\n")
    monkeypatch.setattr(bench, "IMAGE", str(path))
    monkeypatch.setattr(bench, "ROOT", str(tmp_path))
    control = tmp_path / "control.inc"
    control.write_text('.model logic d_cosim simulation = "ivlng"\n'
                       '+ sim_args = ["$ROOT/image/rail_ctrl.vvp"]\n')
    monkeypatch.setattr(bench, "CONTROL", str(control))
    return path


def test_search_deck_starts_unprogrammed(bench, image, tmp_path):
    with open(bench.search_deck(bench_environment(tmp_path), 7.6e-6)) as stream:
        deck = stream.read()
    assert "$" not in deck
    assert "vvalid      valid_level  0       0" in deck
    assert "vload_level load_level   0       pwl(0 0 1 0)" in deck
    assert ".temp 27" in deck
    assert ".ic v(vrail)=2.3500 v(vpump)=2.4300" in deck
    assert "vsupply     supply    0          pwl(0.000000e+00 0 1.000000e-07 1.2)" in deck
    with open(tmp_path / "control.inc") as stream:
        assert 'sim_args = ["./rail_ctrl.vvp"]' in stream.read()
    assert (tmp_path / "rail_ctrl.vvp").read_text() == image.read_text()


def test_crossing_deck_stores_the_code_and_steps_supply(bench, image, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RESETTLED", 0.8e-6)
    monkeypatch.setattr(bench, "HOLD", 1.0e-6)
    path, stop = bench.crossing_deck(bench_environment(tmp_path), "crossing_m40", -40, 19)
    with open(path) as stream:
        deck = stream.read()
    assert stop == pytest.approx(1.9e-6)
    assert "$" not in deck
    assert ".temp -40" in deck
    assert f'.include "{tmp_path / bench.STATE}"' in deck
    assert ".ic v(vrail)" not in deck
    assert "pwl(0.000000e+00 1.14 8.000000e-07 1.14 9.000000e-07 1.32)" in deck
    stored = [line.split()[-1] for line in deck.splitlines() if line.startswith("vstore")]
    assert stored == ["1", "0", "0", "1", "1"]
    assert "vvalid      valid_level  0       1" in deck
    assert "pulse(0 0.18 9.300000e-07 1n 1n 19n 40n)" in deck


def test_deck_without_logic_image_fails(bench, image, tmp_path):
    image.unlink()
    with pytest.raises(bench.BenchError):
        bench.search_deck(bench_environment(tmp_path), 7.6e-6)


def test_control_without_image_path_fails(bench, image, tmp_path, monkeypatch):
    control = tmp_path / "other.inc"
    control.write_text('.model logic d_cosim simulation = "ivlng" sim_args = ["logic.vvp"]\n')
    monkeypatch.setattr(bench, "CONTROL", str(control))
    with pytest.raises(bench.BenchError):
        bench.search_deck(bench_environment(tmp_path), 7.6e-6)


def test_decks_take_the_header_options_alone(bench, image, tmp_path):
    with open(bench.search_deck(bench_environment(tmp_path), 4e-6)) as stream:
        deck = stream.read().lower()
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == []
    assert '.include "header.spice"' in deck


# ---------------------------------------------------------------- serial load
def level_at(points, when):
    times, levels = zip(*points)
    assert list(times) == sorted(times) and len(set(times)) == len(times)
    return numpy.interp(when, times, levels)


def sampled_code(load, data, start, period, edges=12):
    """The register's code as rail_ctrl forms it: shift while load is high, take it as load falls."""
    shift, loading, code = 0, False, None
    for index in range(edges):
        rising = start + (index + 0.5) * period
        if loading and level_at(load, rising) < 0.5:
            code = shift
        loading = level_at(load, rising) > 0.5
        if loading:
            shift = ((shift << 1) | int(level_at(data, rising) > 0.5)) & 31
    return code


@pytest.mark.parametrize("code", [0, 1, 16, 24, 17, 31, 10])
def test_serial_load_lands_each_code(code):
    load, data, taken = serial_load(code, 30e-9, 40e-9, 1e-9)
    assert sampled_code(load, data, 30e-9, 40e-9) == code
    assert taken == pytest.approx(30e-9 + 5.5 * 40e-9)


def test_serial_load_sends_the_top_bit_first():
    load, data, _ = serial_load(16, 1.03e-6, 40e-9, 1e-9)
    assert level_at(data, 1.05e-6) == 1.0
    assert [level_at(data, 1.05e-6 + bit * 40e-9) for bit in range(1, 5)] == [0.0] * 4
    assert level_at(load, 1.02e-6) == 0.0 and level_at(load, 1.25e-6) == 0.0


def test_serial_load_follows_the_period():
    _, data, taken = serial_load(8, 30e-9, 80e-9, 1e-9)
    assert level_at(data, 30e-9 + 1.5 * 80e-9) == 1.0
    assert level_at(data, 30e-9 + 0.5 * 80e-9) == 0.0
    assert taken == pytest.approx(30e-9 + 5.5 * 80e-9)


@pytest.mark.parametrize("code, start, period", [(32, 30e-9, 40e-9), (-1, 30e-9, 40e-9),
                                                 (5, 0.0, 40e-9), (5, 30e-9, 0.5e-9)])
def test_serial_load_out_of_range_fails(code, start, period):
    with pytest.raises(MeasureError):
        serial_load(code, start, period, 1e-9)


# ---------------------------------------------------------------- trim pins
def test_pin_code_reads_the_top_pin_first():
    assert pin_code([1.2, 0.0, 0.0, 0.0, 0.01], 1.2) == 16
    assert pin_code([0.0, 0.0, 0.0, 0.01, 1.19], 1.2) == 1
    assert pin_code([1.14, 1.14, 0, 0, 1.1], 1.14) == 25


def test_pin_code_scales_with_the_supply():
    assert pin_code([1.0, 1.0, 0, 0, 0], 1.2) == 24
    assert pin_code([1.0, 1.0, 0, 0, 0], 6.0) == 0


@pytest.mark.parametrize("levels, supply", [([0.6, 0, 0, 0, 0], 1.2), ([0, 0, 0, 0], 1.2),
                                            ([0, 0, 0, 0, math.nan], 1.2),
                                            ([0, 0, 0, 0, 0], 0.0), ([0, 0, 0, 0, 0], "x")])
def test_pin_code_undefined_fails(levels, supply):
    with pytest.raises(MeasureError):
        pin_code(levels, supply)


# ---------------------------------------------------------------- own process
def passes(value):
    return value * 2


def raises(value):
    raise MeasureError(f"garbled {value}")


def aborts(value):
    os._exit(3)


def test_child_returns_its_result(bench):
    assert bench.in_child(passes, 21) == 42


def test_child_error_fails_here(bench):
    with pytest.raises(bench.SimulationError, match="garbled 7"):
        bench.in_child(raises, 7)


def test_child_crash_fails_here(bench):
    with pytest.raises(bench.SimulationError, match="no result"):
        bench.in_child(aborts, 7)


def test_next_fall_is_a_falling_edge_past_now(bench):
    assert bench.next_fall(0.0) == pytest.approx(30e-9)
    assert bench.next_fall(30e-9) == pytest.approx(70e-9)
    assert bench.next_fall(1.8003e-6) == pytest.approx(1.83e-6)
    assert bench.next_fall(1.83e-6 - 2e-9) == pytest.approx(1.83e-6)


# ---------------------------------------------------------------- header
def test_header_options_found(bench, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.option seed=1 method=gear reltol=1e-4\n"
                      ".temp 27\n")
    assert bench.header_options(str(header)) == ".option seed=1 method=gear reltol=1e-4"


def test_header_without_options_fails(bench, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n* .option reltol=1e-4\n.temp 27\n")
    with pytest.raises(bench.BenchError):
        bench.header_options(str(header))


def test_missing_header_fails(bench, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.header_options(str(tmp_path / "absent.spice"))


# ---------------------------------------------------------------- step timing
def test_step_grows_with_the_code_change(bench, monkeypatch):
    monkeypatch.setattr(bench, "STEP", 0.5e-6)
    monkeypatch.setattr(bench, "SLEW", 50e-9)
    assert bench.step_length(16, 24) == pytest.approx(0.9e-6)
    assert bench.step_length(24, 16) == pytest.approx(0.9e-6)
    assert bench.step_length(20, 18) == pytest.approx(0.6e-6)
    assert bench.step_length(18, 17) == pytest.approx(0.55e-6)


@pytest.mark.parametrize("offset", [-0.018, 0.0, 0.031])
def test_search_fits_its_run(bench, offset):
    _, steps = search(rail(offset))
    codes = [code for code, _ in steps]
    used = bench.SETTLED + sum(bench.LOAD + bench.step_length(old, new)
                               for old, new in zip(codes, codes[1:]))
    assert used == pytest.approx(bench.search_length())


def test_load_waits_for_the_latest_code(bench):
    now = bench.CLOCK_FALL + 3 * bench.PERIOD - bench.EDGE + 1e-12
    latest = bench.next_fall(now) - now + 5.5 * bench.PERIOD + bench.EDGE
    assert latest > 6.5 * bench.PERIOD
    assert bench.LOAD >= latest


def test_window_spans_whole_fire_patterns(bench):
    halves = bench.WINDOW / (bench.PERIOD / 2)
    assert halves == pytest.approx(round(halves))
    assert round(halves) % 4 == 0 and round(halves) % 5 == 0
    assert bench.STEP > bench.WINDOW and bench.SETTLED > bench.WINDOW + bench.DRIFT_SHIFT
    assert bench.HOLD > bench.WINDOW + bench.DRIFT_SHIFT
    assert bench.RESETTLED > bench.WINDOW + bench.DRIFT_SHIFT
