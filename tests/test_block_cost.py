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


def figures(gain_i, gain_q, lead):
    return {"gain_i_db": gain_i, "gain_q_db": gain_q, "q_lead_deg": lead}


@pytest.mark.parametrize("coarse, agree", [
    (figures(25.7899, 25.78, 90.0), True),        # 0.0099 dB
    (figures(25.7901, 25.78, 90.0), False),       # 0.0101 dB, just past the limit
    (figures(25.78, 25.7901, 90.0), False),       # the same on Q
    (figures(25.78, 25.78, 90.199), True),
    (figures(25.78, 25.78, 90.201), False)])      # 0.201 degrees, just past
def test_convergence_holds_within_its_limits(coarse, agree):
    found = block_cost.agreement({"coarse": coarse, "fine": figures(25.78, 25.78, 90.0)}, 19, 10)
    assert found["agree"] is agree


def test_convergence_takes_the_larger_of_i_and_q_in_either_order():
    fine = figures(25.0, 25.0, 90.0)
    one = block_cost.agreement({"coarse": figures(25.003, 25.008, 90.0), "fine": fine}, 19, 10)
    other = block_cost.agreement({"coarse": figures(25.008, 25.003, 90.0), "fine": fine}, 19, 10)
    assert one["gain_db"] == pytest.approx(0.008) and other["gain_db"] == pytest.approx(0.008)


def test_convergence_needs_a_finer_second_step(tmp_path):
    with pytest.raises(block_cost.CostError, match="below"):
        block_cost.convergence(tmp_path, tmp_path, 10, 19)


def test_convergence_with_a_missing_record_fails(tmp_path):
    with pytest.raises(block_cost.MeasureError):
        block_cost.convergence(tmp_path / "a", tmp_path / "b", 19, 10, corner="tt")


def test_convergence_attempt_that_does_not_follow_from_its_figures_fails(tmp_path):
    attempt = block_cost.agreement({"coarse": figures(25.79, 25.78, 90.0),
                                    "fine": figures(25.78, 25.78, 90.0)}, 19, 10)
    attempt["figures"]["coarse"]["gain_i_db"] = 25.80  # 0.02 dB off, still marked as holding
    attempt["agree"] = True
    path = tmp_path / "block_cost.json"
    path.write_text(json.dumps(dict(record(), convergence=[dict(attempt, run="a run")])))
    with pytest.raises(block_cost.CostError, match="does not follow"):
        block_cost.load(path)
    path.write_text(json.dumps(dict(record(), convergence=[{"figures": {}}])))
    with pytest.raises(block_cost.CostError, match="lacks"):
        block_cost.load(path)


def test_committed_convergence_ends_on_an_attempt_that_holds():
    attempts = block_cost.load()["convergence"]
    assert attempts[-1]["agree"] and attempts[-1]["steps_ps"] == [19.0, 10.0]
    print([(attempt["steps_ps"], round(attempt["gain_db"], 4)) for attempt in attempts])
