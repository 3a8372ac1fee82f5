# ============================================================================
# test_model_rtl.py -- the rail model in Icarus against known answers
# ============================================================================

import subprocess

import pytest

from model import bench, fit

BASE = {"OFFSET": 0.0, "DIVIDER_RATIO": 1 / 3, "DIVIDER_STEP": 1.4e-3}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return str(folder), bench.compile_model(str(folder))


def settled(program, name, parameters, **settings):
    folder, path = program
    time, vrail, _, _ = bench.run_model(path, folder, name, parameters, **settings)
    tail = time >= time[-1] - 1e-6
    return float(vrail[tail].mean())


def test_setpoint_follows_offset_sign(program):
    middle = settled(program, "zero", BASE, stop=5e-6)
    raised = settled(program, "raised", BASE | {"OFFSET": 30e-3}, stop=5e-6)
    assert middle == pytest.approx(2.40, abs=0.02)
    # 30 mV at vfb is 90 mV at the rail
    assert raised - middle == pytest.approx(0.090, abs=0.015)


def test_code_steps_the_rail_up(program):
    low = settled(program, "code15", BASE, stop=5e-6, code=15)
    high = settled(program, "code17", BASE, stop=5e-6, code=17)
    # two codes of about 10 mV each
    assert high - low == pytest.approx(0.0202, abs=0.006)


@pytest.mark.parametrize("drop, rest", [(0.7, 0.399), (0.9, 0.1995)])
def test_disabled_rail_rests_on_the_precharge_diode(program, drop, rest):
    # 1.2 V less the drop, less 50 uA through 2 kOhm, less the divider's share
    folder, path = program
    _, vrail, _, request = bench.run_model(path, folder, "off", BASE | {"PRECHARGE_DROP": drop},
                                           enable=10e-6, stop=3e-6)
    assert vrail[-1] == pytest.approx(rest, abs=2e-3)
    assert vrail.max() < 1.2 - drop
    assert request[-1] == 1


def test_unknown_parameter_fails(program):
    with pytest.raises(bench.BenchError):
        settled(program, "bogus", {"BOGUS": 1.0}, stop=1e-6)


def test_garbled_parameter_file_fails(program, tmp_path):
    folder, path = program
    garbled = tmp_path / "garbled.params"
    garbled.write_text("OFFSET one two\n")
    result = subprocess.run(["vvp", "-n", path, f"+params={garbled}", f"+out={tmp_path / 'x'}"],
                            capture_output=True, text=True)
    assert "FATAL" in (result.stdout + result.stderr) or result.returncode != 0


# ---------------------------------------------------------------- start-up under rail_ctrl
@pytest.fixture(scope="module")
def startup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    return str(folder), bench.compile_model(str(folder), "startup_tb")


@pytest.mark.parametrize("ramp, enable", [(1e-6, 0.171e-6), (0.5e-6, 0.1905e-6)])
def test_startup_enables_on_the_fifth_rise_after_reset(startup, ramp, enable):
    # reset lets go 0.5 ns after the ramp; two rises release rail_ctrl's
    # reset, two pass en_in, one sets pump_en; first rise at 10.5 ns
    folder, path = startup
    time, vrail, _, pump_en = bench.run_model(path, folder, "ramp", BASE, ramp=ramp,
                                              stop=ramp + 0.4e-6)
    assert fit.first_high(time, pump_en) - ramp == pytest.approx(enable, abs=1.5e-9)
    resting = vrail[time < ramp + enable].max()
    assert resting < 1.2 - 0.7
    assert vrail[-1] > resting + 0.05


def test_startup_settles_from_the_ramp(startup, program):
    # the pump starts only with pump_en, at full supply: an enable step
    # at full supply settles in the same time less the enable delay. A stiff
    # precharge diode starts both from the same level.
    stiff = BASE | {"PRECHARGE_RESISTANCE": 200.0}
    folder, path = startup
    settle, final, enable = bench.model_startup(path, folder, "settle", stiff, 1.2)
    assert final == pytest.approx(2.40, abs=0.02)
    assert enable == pytest.approx(0.171, abs=0.002)
    folder, path = program
    time, vrail, _, _ = bench.run_model(path, folder, "step", stiff, enable=1.171e-6, stop=7e-6)
    step, _ = fit.settle_us(time, vrail, 1.171e-6, 1e-6)
    assert 1.5 < step < 3.0
    assert settle - enable == pytest.approx(step, abs=0.02)


def test_startup_without_output_fails(startup):
    _, path = startup
    result = subprocess.run(["vvp", "-n", path], capture_output=True, text=True)
    assert "FATAL" in (result.stdout + result.stderr) or result.returncode != 0
