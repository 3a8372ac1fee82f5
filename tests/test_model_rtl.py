# ============================================================================
# test_model_rtl.py -- the rail model in Icarus against known answers
# ============================================================================

import subprocess

import pytest

from model import bench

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


def test_disabled_rail_stays_down(program):
    folder, path = program
    _, vrail, _, request = bench.run_model(path, folder, "off", BASE, enable=10e-6, stop=2e-6)
    assert vrail.max() < 1e-3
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
