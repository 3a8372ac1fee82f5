# ============================================================================
# test_model_records.py -- mismatch draws and yield of the model records
# ============================================================================

import pytest

from model import fit, records

NOMINAL = {"OFFSET": 1e-3, "DIVIDER_RATIO": 0.3333, "RESERVOIR": 8e-11}


def test_sigma_of_samples():
    samples = [{"OFFSET": 1e-3, "DIVIDER_RATIO": 0.33}, {"OFFSET": 3e-3, "DIVIDER_RATIO": 0.34}]
    sigma = records.mismatch_sigma(samples)
    assert sigma["OFFSET"] == pytest.approx(1.41421e-3, rel=1e-4)
    assert sigma["DIVIDER_RATIO"] == pytest.approx(0.0070711 / 0.335, rel=1e-4)


def test_draws_repeat_and_keep_other_parameters():
    sigma = {"OFFSET": 3e-3, "DIVIDER_RATIO": 1e-3}
    first = records.draw_instances(NOMINAL, sigma, 2000, 7)
    again = records.draw_instances(NOMINAL, sigma, 2000, 7)
    assert first == again
    assert all(draw["RESERVOIR"] == 8e-11 for draw in first)
    offsets = [draw["OFFSET"] - 1e-3 for draw in first]
    spread = (sum(value ** 2 for value in offsets) / len(offsets)) ** 0.5
    assert spread == pytest.approx(3e-3, rel=0.08)


def test_yield_counts_the_limit_as_met():
    assert records.yield_share([3.0, 25.0, 30.0, 12.0], 25.0) == pytest.approx(0.75)
    assert records.yield_share([30.0, 3.0], 25.0) == pytest.approx(0.5)


def test_yield_of_nothing_fails():
    with pytest.raises(records.RecordError):
        records.yield_share([], 25.0)


def test_samples_missing_fail(tmp_path):
    with pytest.raises(records.RecordError, match="fewer than 3"):
        records.sample_parameters(str(tmp_path))


def test_samples_read(tmp_path):
    for index, offset in enumerate((1e-3, 2e-3, 4e-3), 1):
        folder = tmp_path / "spec" / "model_blocks" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        fit.write_parameters(folder / "model.params", {"OFFSET": offset, "DIVIDER_RATIO": 0.3333})
    (tmp_path / "spec" / "model_blocks" / "tt_sample_4").mkdir()
    samples, failed = records.sample_parameters(str(tmp_path))
    assert [sample["OFFSET"] for sample in samples] == [1e-3, 2e-3, 4e-3]
    assert failed == ["tt_sample_4"]
