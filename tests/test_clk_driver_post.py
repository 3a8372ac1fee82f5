# ============================================================================
# test_clk_driver_post.py -- gating and non-overlap of the clock driver bench
# ============================================================================

import importlib.util
import os
import sys

import numpy as np
import pytest

from measure.raw import RawError, Waveforms

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
SPEC = importlib.util.spec_from_file_location(
    "clk_driver_post", os.path.join(ROOT, "benches", "blocks", "clk_driver_post.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

VDD   = 1.2
STEP  = 0.02e-9
END   = 300e-9
DELAY = 6e-9


# ---------------------------------------------------------------- synthetic bench
def ramp(time, at, up, width=0.2e-9):
    rise = np.clip((time - at) / width, 0, 1)
    return rise if up else 1 - rise


def bench(fires, open_gap=1.5e-9, close_gap=2.5e-9, request=None, glitch=None, drop=None):
    """Clock edges every 20 ns from 10 ns; fires lists the edges that fire."""
    time = np.arange(0, END, STEP)
    clock = np.zeros_like(time)
    for start in np.arange(10e-9, END, 40e-9):
        clock += ramp(time, start, True) - ramp(time, start + 20e-9, True)
    request = fires if request is None else request
    gate = np.zeros_like(time)
    for edge in request:
        gate += ramp(time, edge + 1.5e-9, True) - ramp(time, edge + 19.5e-9, True)
    phase = {"a1": np.ones_like(time), "a2": np.zeros_like(time),
             "b1": np.ones_like(time), "b2": np.zeros_like(time)}
    for edge in fires:
        if edge == drop:
            continue
        branch = "a" if round((edge - 10e-9) / 20e-9) % 2 == 0 else "b"
        first_fall = edge + DELAY
        second_rise = first_fall + open_gap
        second_fall = edge + 20e-9 + DELAY
        first_rise = second_fall + close_gap
        phase[branch + "1"] -= ramp(time, first_fall, True) - ramp(time, first_rise, True)
        phase[branch + "2"] += ramp(time, second_rise, True) - ramp(time, second_fall, True)
    if glitch is not None:
        name, at, depth = glitch
        dip = ramp(time, at, True, 1e-9) - ramp(time, at + 1e-9, True, 1e-9)
        phase[name] += (-depth if name.endswith("1") else depth) * dip
    names = ["time", "v(vdd)", "v(clk)", "v(en)", "v(pump_req)"] + [f"v({n})" for n in phase]
    columns = [time, np.full_like(time, VDD), VDD * clock, np.full_like(time, VDD),
               VDD * np.clip(gate, 0, 1)] + [VDD * phase[n] for n in phase]
    return Waveforms(names, np.column_stack(columns))


FIRES = [50e-9, 70e-9, 90e-9, 170e-9, 190e-9, 210e-9]


# ---------------------------------------------------------------- known answers
def test_clean_gating_and_gaps():
    found = post.halves(bench(FIRES))
    assert found["fired_halves"] == 6
    assert found["wrong_halves"] == 0
    assert found["wrong_swing_v"] == 0
    assert found["gap_min_ns"] == pytest.approx(1.5, abs=0.05)
    assert found["gap_max_ns"] == pytest.approx(2.5, abs=0.05)


def test_gaps_in_the_other_order():
    found = post.halves(bench(FIRES, open_gap=2.5e-9, close_gap=1.5e-9))
    assert found["gap_min_ns"] == pytest.approx(1.5, abs=0.05)
    assert found["gap_max_ns"] == pytest.approx(2.5, abs=0.05)


def test_stray_pulse_of_the_resting_branch():
    found = post.halves(bench(FIRES, glitch=("b1", 174e-9, 0.75)))
    assert found["wrong_halves"] == 1
    assert found["wrong_swing_v"] == pytest.approx(0.75 * VDD, abs=0.02)


def test_small_stir_is_not_a_fire():
    found = post.halves(bench(FIRES, glitch=("b2", 134e-9, 0.05)))
    assert found["wrong_halves"] == 0


def test_fire_against_the_request():
    found = post.halves(bench(FIRES + [130e-9], request=FIRES))
    assert found["wrong_halves"] == 1
    assert found["wrong_swing_v"] == pytest.approx(VDD, abs=0.02)


def test_skipped_half():
    found = post.halves(bench(FIRES, drop=90e-9))
    assert found["wrong_halves"] == 1
    assert found["fired_halves"] == 5


# ---------------------------------------------------------------- broken inputs
def test_missing_request_fails():
    waves = bench(FIRES)
    keep = [i for i, name in enumerate(waves.names) if name != "v(pump_req)"]
    broken = Waveforms([waves.names[i] for i in keep], waves.data[:, keep])
    with pytest.raises(RawError):
        post.halves(broken)


def test_stopped_clock_fails():
    waves = bench(FIRES)
    waves.data[:, waves.names.index("v(clk)")] = 0
    with pytest.raises(ValueError):
        post.halves(waves)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        post.lines(str(tmp_path), "clk_driver_tb")


def test_no_closed_half_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "read_raw", lambda path: bench([]))
    with pytest.raises(ValueError):
        post.lines(str(tmp_path), "clk_driver_tb")
