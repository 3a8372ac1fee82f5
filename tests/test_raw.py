# ============================================================================
# test_raw.py -- raw file reader against an RC step
# ============================================================================

import numpy
import pytest

from measure.raw import RawError, read_raw


def test_rc_step_follows_its_time_constant(raw_cases):
    waves = read_raw(raw_cases / "rc_step.raw")
    time, out = waves.time, waves["out"]
    at = numpy.searchsorted(time, 1e-6)
    assert out[at] == pytest.approx(1 - numpy.exp(-1), abs=0.01)
    assert waves["v(in)"][-1] == pytest.approx(1.0)
    assert numpy.all(waves["0"] == 0)


def test_unknown_vector_fails(raw_cases):
    waves = read_raw(raw_cases / "rc_step.raw")
    with pytest.raises(RawError):
        waves["missing"]


@pytest.mark.parametrize("name", ["truncated.raw", "garbled.raw", "absent.raw"])
def test_bad_files_fail(raw_cases, name):
    with pytest.raises((RawError, OSError)):
        read_raw(raw_cases / name)
