# ============================================================================
# test_rail_post.py -- rail and idle figures from synthetic waveforms
# ============================================================================

import importlib.util
import os

import numpy
import pytest

from measure.rail import MeasureError
from measure.raw import RawError, Waveforms

POST = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                    "benches", "rail_post.py")
spec = importlib.util.spec_from_file_location("rail_post", POST)
rail_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rail_post)

HALF  = rail_post.HALF
FIRST = rail_post.FIRST_EDGE
STEP  = 0.5e-9


# ---------------------------------------------------------------- synthetic runs
def _waves(pattern, vrail):
    """Phases a2 and b2 pulse in each fired half of pattern; vrail is a function of time."""
    stop = FIRST + len(pattern) * HALF
    time = numpy.arange(0.0, stop + 5e-9, STEP)
    a = numpy.zeros_like(time)
    b = numpy.zeros_like(time)
    for index, fired in enumerate(pattern):
        start = FIRST + index * HALF + 2e-9
        if fired:
            (a if index % 2 == 0 else b)[(time >= start) & (time < start + 12e-9)] = 1.2
    columns = {"time": time, "xdut.a2": a, "xdut.b2": b, "vdd": numpy.full_like(time, 1.2),
               "vrail": vrail(time)}
    names = list(columns)
    return Waveforms(names, numpy.column_stack([columns[n] for n in names]))


def _figures(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value.split()[0])
    return figures


def _flat(time):
    return numpy.full_like(time, 2.4)


# ---------------------------------------------------------------- rail window
def test_window_holds_the_last_thirty_fires_and_their_bursts(capsys):
    # A burst of three early, then bursts of two, then 31 single fires every 4 halves.
    pattern = [1, 1, 1, 0] * 10 + [1, 1, 0, 0] * 10 + [1, 0, 0, 0] * 31
    rail_post.rail_figures(_waves(pattern, _flat), 0.0)
    figures = _figures(capsys)
    assert figures["burst"] == 1
    assert figures["window_us"] == pytest.approx(1e6 * 30 * 4 * HALF, rel=0.02)
    assert figures["fired_share"] == pytest.approx(0.25, abs=0.01)


def test_window_sees_a_burst_of_two_inside_it(capsys):
    pattern = [1, 1, 1, 0] * 10 + [1, 0, 0, 0] * 20 + [1, 1, 0, 0] * 6
    rail_post.rail_figures(_waves(pattern, _flat), 0.0)
    figures = _figures(capsys)
    assert figures["burst"] == 2
    # 12 fires in the bursts at the end, 18 singles before them
    assert figures["window_us"] == pytest.approx(1e6 * (18 * 4 + 6 * 4) * HALF, rel=0.02)


def test_ripple_mean_and_drift_of_a_rising_sawtooth(capsys):
    pattern = [1, 0, 0, 0] * 40

    def sawtooth(time):
        return 2.4 + 0.006 * ((time / (4 * HALF)) % 1) + 2e3 * time

    rail_post.rail_figures(_waves(pattern, sawtooth), 0.0)
    figures = _figures(capsys)
    window = figures["window_us"] * 1e-6
    assert figures["drift_mv"] == pytest.approx(1e3 * 2e3 * window / 2, rel=0.05)
    assert figures["ripple_mv"] == pytest.approx(6 + 1e3 * 2e3 * window, rel=0.05)
    assert figures["vout_v"] == pytest.approx(2.403 + 2e3 * (3.2e-6 - window / 2), abs=2e-4)


def test_rail_with_too_few_fires_fails():
    with pytest.raises(MeasureError):
        rail_post.rail_figures(_waves([1, 0, 0, 0] * 29 + [0] * 8, _flat), 0.0)


def test_rail_without_a_phase_fails():
    waves = _waves([1, 0, 0, 0] * 40, _flat)
    broken = Waveforms([n for n in waves.names if n != "xdut.b2"],
                       waves.data[:, [i for i, n in enumerate(waves.names) if n != "xdut.b2"]])
    with pytest.raises(RawError):
        rail_post.rail_figures(broken, 0.0)


# ---------------------------------------------------------------- idle
def _idle(fires, sizes, halves=400):
    """Fires at the given half indices, each lifting vrail by its size within 40 ns,
    on a droop of 2 mV/us."""
    pattern = [0] * halves
    for index in fires:
        pattern[index] = 1

    def vrail(time):
        value = 2.4 - 2e3 * time
        for index, size in zip(fires, sizes):
            at = FIRST + index * HALF
            value = value + numpy.where(time >= at, size * numpy.minimum(1, (time - at) / 40e-9), 0)
        return value

    return _waves(pattern, vrail)


def test_idle_steps_and_interval_of_the_last_three_fires(capsys):
    # priming fire at half 10, then fires every 80 halves (1.6 us)
    fires = [10, 60, 140, 220, 300]
    rail_post.idle_figures(_idle(fires, [0.05, 0.004, 0.003, 0.006, 0.002]))
    figures = _figures(capsys)
    assert figures["fire_interval_us"] == pytest.approx(1.6, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(6 - 2e3 * 40e-9 * 1e3, abs=0.05)


def test_idle_step_is_the_largest_in_either_order(capsys):
    fires = [10, 140, 220, 300]
    rail_post.idle_figures(_idle(fires, [0.05, 0.002, 0.003, 0.006]))
    rising = _figures(capsys)["step_mv"]
    rail_post.idle_figures(_idle(fires, [0.05, 0.006, 0.003, 0.002]))
    falling = _figures(capsys)["step_mv"]
    assert rising == pytest.approx(falling, abs=1e-3)
    assert rising == pytest.approx(5.92, abs=0.05)


def test_idle_with_two_fires_after_priming_fails():
    with pytest.raises(MeasureError):
        rail_post.idle_figures(_idle([10, 140, 300], [0.05, 0.004, 0.004]))


# ---------------------------------------------------------------- inputs
def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        rail_post.load("rail")


def test_unknown_bench_fails():
    with pytest.raises(ValueError):
        rail_post.main(["rail_post.py", "noise", "0"])



# ---------------------------------------------------------------- loop sign
def _sign_halves():
    """Halves of a 0.5 us run, and the first one that the bench counts."""
    halves = int((0.5e-6 - FIRST) / HALF)
    return halves, int(numpy.ceil((rail_post.SIGN_FROM - FIRST) / HALF))


def test_loop_sign_counts_only_halves_after_the_comparator_wakes(capsys):
    halves, first = _sign_halves()
    rail_post.sign_figures(_waves([0] * first + [1] * (halves - first), _flat))
    assert _figures(capsys)["fired_pct"] == pytest.approx(100)
    rail_post.sign_figures(_waves([1] * first + [0] * (halves - first), _flat))
    assert _figures(capsys)["fired_pct"] == pytest.approx(0)


def test_loop_sign_counts_both_branches(capsys):
    halves, first = _sign_halves()
    # only branch a fires: half of the counted halves, whichever branch leads
    rail_post.sign_figures(_waves([1 - index % 2 for index in range(halves)], _flat))
    share = _figures(capsys)["fired_pct"]
    rail_post.sign_figures(_waves([index % 2 for index in range(halves)], _flat))
    other = _figures(capsys)["fired_pct"]
    assert share == pytest.approx(50, abs=100 / (halves - first))
    assert share + other == pytest.approx(100)


def test_loop_sign_run_ending_before_the_count_fails():
    _, first = _sign_halves()
    with pytest.raises(MeasureError):
        rail_post.sign_figures(_waves([1] * (first - 1), _flat))


def test_loop_sign_without_a_phase_fails():
    halves, _ = _sign_halves()
    waves = _waves([1] * halves, _flat)
    kept = [index for index, name in enumerate(waves.names) if name != "xdut.a2"]
    with pytest.raises(RawError):
        rail_post.sign_figures(Waveforms([waves.names[i] for i in kept], waves.data[:, kept]))


# ---------------------------------------------------------------- light before enable
def _light(hold, dip, enable=0.5e-6):
    """Pin held at hold until enable, then a dip of depth dip 20 ns later, then a rise."""
    def vrail(time):
        value = numpy.where(time < enable, hold, hold + 1e6 * (time - enable))
        return numpy.where(numpy.abs(time - enable - 20e-9) < 1e-9, hold - dip, value)
    return _waves([0] * 40, vrail)


def test_light_hold_level_and_dip_after_enable(capsys):
    rail_post.light_figures(_light(-0.004, 0.010), 0.5e-6)
    figures = _figures(capsys)
    assert figures["pin_hold_v"] == pytest.approx(-0.004, abs=1e-4)
    assert figures["pin_low_v"] == pytest.approx(-0.014, abs=1e-4)


def test_light_dip_below_the_hold_is_found_in_both_signs(capsys):
    rail_post.light_figures(_light(0.002, 0.030), 0.5e-6)
    figures = _figures(capsys)
    assert figures["pin_hold_v"] == pytest.approx(0.002, abs=1e-4)
    assert figures["pin_low_v"] == pytest.approx(-0.028, abs=1e-4)


def test_light_run_that_ends_before_enable_fails():
    with pytest.raises(MeasureError):
        rail_post.light_figures(_light(0.0, 0.0), 2e-6)
