# The hand model of the amplifier's output common mode under mismatch

import dataclasses
import math

import pytest

from surfbaseband.sizing import cm_mismatch, ota as sizing


@pytest.fixture(scope="module")
def result():
    return cm_mismatch.hand()


def test_sigma_adds_the_parts_in_quadrature(result):
    currents = math.sqrt(sum(part.current ** 2 for part in result.parts if not part.volts))
    volts = [part.volts_at(result.g) for part in result.parts if part.volts]
    assert result.current_sigma == pytest.approx(currents)
    assert result.sigma == pytest.approx(math.hypot(currents / result.g, *volts))


def test_g_is_the_sense_gm_times_the_mirror_ratio(result):
    # one CMFB input at 4 uA of 16/1 um: gm/ID of about 13.5 from the tables, and a 1:1 mirror
    assert result.ratio == pytest.approx(1.0)
    assert 45e-6 < result.g < 65e-6
    assert result.g == pytest.approx(result.sense_gm * result.ratio)


def test_sigma_of_one_device_is_the_kits_coefficient_over_root_area():
    unit = sizing.size_ota().cm_pair  # 16 x 1 um
    assert cm_mismatch.sigma_vth(unit) == pytest.approx(1.089e-2 / math.sqrt(16.0))


def test_larger_part_counts_more_in_both_orders():
    small = cm_mismatch.Part("a", 1e-3, 100e-6, 1.0)
    large = cm_mismatch.Part("b", 2e-3, 100e-6, 1.0)
    for parts in ((small, large), (large, small)):
        hand = cm_mismatch.Hand(parts=parts, g=50e-6, sense_gm=50e-6, ratio=1.0)
        assert hand.current_sigma == pytest.approx(math.hypot(100e-9, 200e-9))
        assert max(parts, key=lambda part: part.current) is large


def test_zero_area_fails():
    unit = dataclasses.replace(sizing.size_ota().cm_pair, w=0.0)
    with pytest.raises(cm_mismatch.HandError):
        cm_mismatch.sigma_vth(unit)


def test_zero_current_fails():
    amp = sizing.size_ota()
    with pytest.raises(cm_mismatch.HandError):
        cm_mismatch.gm_of(None, amp.tail, 0.0, None)


def test_hand_sigma_matches_the_recorded_simulation(result):
    # ota_op over 40 fixed-seed samples at tt gave sigma 20.6 mV (make crossings, doc/amplifier.md);
    # the fixed diode's part doubled alone would raise the hand figure from 19.9 to 29.0 mV
    assert result.sigma == pytest.approx(20.6e-3, rel=0.15)
