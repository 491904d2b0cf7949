# The block's cost record

import json

import pytest

from surfbaseband.sizing import block_cost


def record():
    return {"run": "a run", "runs": {"conv": {"tt": 430.0, "ss_hot": 450.0},
                                     "startup": {"tt": 120.0}}}


def test_rate_is_the_mean_run_over_its_simulated_time():
    rates = block_cost.rates(record())
    assert rates["conv"] == pytest.approx(440.0 / 2.5)
    assert rates["startup"] == pytest.approx(120.0 / 7.5)


def test_ci_minutes_count_every_corner_of_the_rows():
    # conv runs at five corners and startup at five in CI
    assert block_cost.ci_core_minutes(record()) == pytest.approx((5 * 440.0 + 5 * 120.0) / 60)


@pytest.mark.parametrize("content, words", [
    ("{", "not JSON"), ('{"runs": {}}', "no run"),
    ('{"run": "x", "runs": {"nokit": {"tt": 1}}}', "unknown"),
    ('{"run": "x", "runs": {"conv": {"tt": 0}}}', "positive")])
def test_garbled_record_fails(tmp_path, content, words):
    path = tmp_path / "block_cost.json"
    path.write_text(content)
    with pytest.raises(block_cost.CostError, match=words):
        block_cost.load(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(block_cost.CostError):
        block_cost.load(tmp_path / "absent.json")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(block_cost.CostError, match="no runs"):
        block_cost.collect(tmp_path)


def test_committed_record_loads():
    found = block_cost.load()
    assert set(found["runs"]) == set(block_cost.SIMULATED_US)
    print(json.dumps(block_cost.rates(found)))
