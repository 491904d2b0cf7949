# Start-up measurement: period averages against the reference run

import math

import numpy as np
import pytest

from surfbaseband.measure import startup
from surfbaseband.measure.ota import MeasureError

PERIOD = 1 / startup.LO_HZ
T_EN = 0.205e-6
VCM = 0.4


def record(stop, out_i, out_q, cm_i=None, cm_q=None, en_step=True, ripple=0.002):
    time = np.arange(0.0, stop, 0.2e-9)
    lo = ripple * np.sin(2 * math.pi * startup.LO_HZ * time)
    en = 1.2 * np.clip((time - 0.2e-6) / 10e-9, 0, 1) if en_step else np.full_like(time, 1.2)
    signals = {"out_i": out_i(time) + lo, "out_q": out_q(time) - lo,
               "cm_i": (cm_i or (lambda t: np.full_like(t, VCM)))(time) + lo,
               "cm_q": (cm_q or (lambda t: np.full_like(t, VCM)))(time),
               "vcm": np.full_like(time, VCM), "en": en}
    return time, signals


def step(final, tau):
    return lambda t: final * (1 - np.exp(-np.clip(t - T_EN, 0, None) / tau))


def flat(value):
    return lambda t: np.full_like(t, value)


def reference(final_i=0.03, final_q=0.02):
    return record(2e-6, flat(final_i), flat(final_q), en_step=False)


def test_single_rc_step_settles_at_tau_ln_100():
    # by hand: 1 % of a single RC step is reached tau ln(100) = 4.605 tau after EN; the one-period
    # average lags it by half an LO period (5.5 ns)
    tau = 0.5e-6
    settle_us, which = startup.settle(reference(), record(5.5e-6, step(0.03, tau), flat(0.02)))
    assert which == "out_i"
    assert settle_us == pytest.approx((tau * math.log(100) + PERIOD / 2) * 1e6, abs=0.01)


def test_slower_path_decides_in_both_orders():
    slow, fast = step(0.03, 0.6e-6), step(0.02, 0.3e-6)
    first, which = startup.settle(reference(0.03, 0.02), record(5.5e-6, slow, fast))
    assert which == "out_i"
    second, which = startup.settle(reference(0.02, 0.03), record(5.5e-6, fast, slow))
    assert which == "out_q"
    assert first == pytest.approx(second, abs=1e-3)


def test_common_mode_is_held_to_one_percent_of_vcm():
    # the common mode steps by 20 mV and settles with 0.4 us; 1 % of VCM is 4 mV, ln(5) tau
    cm = lambda t: VCM + 0.02 * np.exp(-np.clip(t - T_EN, 0, None) / 0.4e-6)
    settle_us, which = startup.settle(reference(), record(5.5e-6, flat(0.03), flat(0.02), cm_i=cm))
    assert which == "cm_i"
    assert settle_us == pytest.approx((0.4e-6 * math.log(5) + PERIOD / 2) * 1e6, abs=0.01)


def test_never_settling_fails():
    with pytest.raises(MeasureError, match="still more than"):
        startup.settle(reference(), record(5.5e-6, step(0.03, 3e-6), flat(0.02)))


def test_final_value_comes_from_the_reference():
    # the case startup_final: a slow tail that looks flat by 5.5 us (within 0.3 % over its last
    # microsecond) but ends 2 % short of the reference's final value must not count as settled
    tail = lambda t: 0.03 * (0.98 - 0.05 * np.exp(-np.clip(t - T_EN, 0, None) / 0.6e-6))
    start = record(5.5e-6, tail, flat(0.02))
    end = start[1]["out_i"][start[0] > 4.5e-6]
    assert np.ptp(end) < 0.003 * 0.03 + 0.005
    with pytest.raises(MeasureError, match="out_i is still"):
        startup.settle(reference(0.03, 0.02), start)
    # against a reference at its own end the same record settles
    settle_us, _ = startup.settle(reference(0.03 * 0.98, 0.02), start)
    assert settle_us < 4


def test_enable_already_high_fails():
    with pytest.raises(MeasureError, match="already high"):
        startup.settle(reference(), record(5.5e-6, flat(0.03), flat(0.02), en_step=False))


def test_short_reference_fails():
    short = record(50e-9, flat(0.03), flat(0.02), en_step=False)
    with pytest.raises(MeasureError, match="shorter than"):
        startup.settle(short, record(5.5e-6, flat(0.03), flat(0.02)))


@pytest.mark.parametrize("text, words", [("0 1 0 1\n", "columns"),
                                         (" ".join(["0 1"] * 5 + ["1e-9 1"]) + "\n", "differ"),
                                         (" ".join(["0 x"] * 6) + "\n", "number")])
def test_garbled_record_fails(tmp_path, text, words):
    path = tmp_path / "start.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        startup.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup.measure_startup(tmp_path)
