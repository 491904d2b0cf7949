# Resistor temperature factor tests

import pytest

from surfbaseband.sizing.tempco import TempcoError, against_27, corner_sheet, factor


@pytest.mark.parametrize("temp, sheet, hand", [
    # 1 + tc1 (T - 25) + tc2 (T - 25)^2, tc1 = -1.47e-3 - 5e-7 Rs, worked by hand
    (85.0, 1700.0, 1 - 2.32e-3 * 60 + 2.7e-6 * 3600),
    (85.0, 2000.0, 1 - 2.47e-3 * 60 + 2.7e-6 * 3600),
    (85.0, 2300.0, 1 - 2.62e-3 * 60 + 2.7e-6 * 3600),
    (-40.0, 1700.0, 1 + 2.32e-3 * 65 + 2.7e-6 * 4225),
    (-40.0, 2000.0, 1 + 2.47e-3 * 65 + 2.7e-6 * 4225),
    (-40.0, 2300.0, 1 + 2.62e-3 * 65 + 2.7e-6 * 4225),
    (25.0, 2000.0, 1.0),
])
def test_factor_against_hand(temp, sheet, hand):
    value = factor(temp, sheet)
    print(f"f({temp} C, {sheet} ohm/sq) = {value:.5f}, hand {hand:.5f}")
    assert value == pytest.approx(hand, rel=1e-9)


def test_corner_ratios_of_the_plan():
    # a die trimmed at 27 C: 1.188 times at -40 C with high R, 0.875 times at 85 C with low R
    cold, hot = against_27(-40.0, 2300.0), against_27(85.0, 1700.0)
    print(f"cold high R {cold:.4f}, hot low R {hot:.4f}")
    assert cold == pytest.approx(1.188, abs=0.001)
    assert hot == pytest.approx(0.875, abs=0.001)
    assert cold > 1 > hot


def test_sense_of_the_coefficient():
    # the body falls as it warms, and falls faster at higher sheet resistance
    assert factor(85.0, 2000.0) < factor(27.0, 2000.0) < factor(-40.0, 2000.0)
    assert factor(85.0, 2300.0) < factor(85.0, 1700.0)
    assert factor(-40.0, 2300.0) > factor(-40.0, 1700.0)


@pytest.mark.parametrize("res, sheet", [("low", 1700.0), ("high", 2300.0), (None, 2000.0)])
def test_corner_sheet(res, sheet):
    assert corner_sheet(res) == sheet


@pytest.mark.parametrize("temp, sheet", [
    (85.0, 999.0), (85.0, 3001.0), (-56.0, 2000.0), (151.0, 2000.0), ("hot", 2000.0),
    (85.0, None),
])
def test_garbled_input_stops(temp, sheet):
    with pytest.raises(TempcoError) as error:
        factor(temp, sheet)
    print(error.value)


def test_unknown_corner_stops():
    with pytest.raises(TempcoError, match="medium"):
        corner_sheet("medium")
