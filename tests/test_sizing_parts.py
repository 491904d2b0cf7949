# Sizing parts against hand figures

import math

import pytest

from surfbaseband.sizing import bias, card, corners, flicker, network, tempco, tia
from surfbaseband.sizing.corners import Corner, CornerError
from surfbaseband.sizing.devices import Devices, unitize
from surfbaseband.sizing.tables import HEADER, TableError, load

TT = Corner("tt", "tt", 1.2, 27.0)


def square_law(path, k=2e-5, vth=0.4, slope=0.04):
    """A small table of one device: square law above vth, exponential below, tt at 27 C."""
    lines = [HEADER]
    for vds in (0.1, 0.3, 0.6):
        for step in range(127):
            vgs = round(0.01 * step, 2)
            over = vgs - vth
            current = k * over * over if over > slope else k * slope * slope * math.exp(
                (over - slope) / slope)
            gm = 2 * k * over if over > slope else current / slope
            lines.append(f"tt,27,{vds},{vgs:.2f},{current:.6e},{gm / current:.6e},0.05,"
                         f"1e-15,{vth}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def small(tmp_path):
    square_law(tmp_path / "nfet_01v8_lvt_l0p5.csv")
    return Devices(lambda device, length: load(device, length, folder=tmp_path))


# card


@pytest.mark.parametrize("w, l, hand", [
    (0.69, 15.85, 49997.0),  # res_array_4x8_w0p69_l15p85 unit, primitive characterisation
    (5.73, 14.0, 4967.0),
])
def test_resistor_unit_against_the_primitive_hand_figure(w, l, hand):
    value = card.xhigh_po(w, l, temp=27.0, tempco_applied=False)
    print(f"w {w} l {l}: {value:.1f} ohm, hand {hand:.1f}")
    assert value == pytest.approx(hand, rel=2e-3)


def test_resistor_takes_the_body_factor_only_when_applied():
    hot = Corner("hot", "ss", 1.14, 85.0, "low", "low")
    plain = card.xhigh_po(0.69, 15.85, hot.res, hot.temp, tempco_applied=False)
    applied = card.xhigh_po(0.69, 15.85, hot.res, hot.temp)
    heads = 2 * card.head(0.69, "low", 85.0)
    factor = tempco.factor(85.0, 1700.0)
    print(f"plain {plain:.0f}, applied {applied:.0f}, body factor {factor:.4f}")
    assert applied - heads == pytest.approx((plain - heads) * factor, rel=1e-9)
    assert applied < plain


@pytest.mark.parametrize("w, l, hand", [(0.69, 15.85, 0.01398), (5.73, 14.0, 0.00513)])
def test_resistor_sigma_against_the_primitive_hand_figure(w, l, hand):
    sigma = card.xhigh_po_sigma(w, l)
    print(f"w {w} l {l}: unit sigma {sigma:.4%}, hand {hand:.3%}")
    assert sigma == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("cap, hand", [(None, 15.125e-15), ("low", 12.547e-15),
                                       ("high", 18.050e-15)])
def test_mim_unit_against_the_primitive_hand_figure(cap, hand):
    value = card.mim(2.6, 2.6, cap)
    print(f"2.6 um unit at {cap}: {value * 1e15:.3f} fF")
    assert value == pytest.approx(hand, rel=1e-3)


def test_length_inverts_the_resistor():
    length = card.xhigh_po_length(1.41, 40e3)
    value = card.xhigh_po(1.41, length, temp=27.0, tempco_applied=False)
    print(f"40 kohm at w = 1.41 um: l = {length:.3f} um, back {value:.1f} ohm")
    assert value == pytest.approx(40e3, rel=1e-9)
    with pytest.raises(ValueError):
        card.xhigh_po_length(5.73, 10.0)


# tables through the sizing


def test_missing_table_fails(tmp_path):
    devices = Devices(lambda device, length: load(device, length, folder=tmp_path))
    with pytest.raises(TableError, match="missing"):
        devices.at_current("nfet_01v8_lvt", 0.5, 1.0, 1e-6, TT)


def test_garbled_table_fails(tmp_path):
    path = square_law(tmp_path / "nfet_01v8_lvt_l0p5.csv")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    devices = Devices(lambda device, length: load(device, length, folder=tmp_path))
    with pytest.raises(TableError):
        devices.at_current("nfet_01v8_lvt", 0.5, 1.0, 1e-6, TT)


def test_table_outside_its_grid_fails(small):
    with pytest.raises(TableError):
        small.at_current("nfet_01v8_lvt", 0.5, 1.0, 1.0, TT)
    with pytest.raises(TableError):
        small.at_vgs("nfet_01v8_lvt", 0.5, 1.0, 0.5, Corner("cold", "tt", 1.2, -40.0))


def test_point_against_the_square_law(small):
    point = small.at_current("nfet_01v8_lvt", 0.5, 10.0, 10 * 2e-5 * 0.2 ** 2, TT)
    print(f"vgs {point.vgs:.4f} V, gm/ID {point.gm_id:.3f}, hand 0.6 V and {2 / 0.2:.1f}")
    assert point.vgs == pytest.approx(0.6, abs=2e-3)
    assert point.gm_id == pytest.approx(10.0, rel=0.02)
    assert point.vdsat == pytest.approx(0.2, rel=0.02)


def test_units_keep_fingers_on_the_grid():
    for width in (0.3, 3.33, 47.2, 151.0):
        unit = unitize("pfet_01v8_lvt", 1.0, width, even=True)
        finger = unit.w / unit.nf
        print(f"{width} um: {unit}")
        assert unit.count % 2 == 0
        assert abs(round(finger / 0.005) * 0.005 - finger) < 1e-9
        assert unit.width == pytest.approx(max(width, 0.84), rel=0.02)


# bias


def test_reference_closes_at_the_square_law_point(small):
    reference = bias.Reference("vgs_over_r", 10.0, 0.69, 11.46)
    resistance = reference.resistor(TT)
    current = reference.current(small, TT)

    # V = I R and I = 10 k (V - vth)^2, solved for V
    k = 10 * 2e-5
    a, b, c = k * resistance, -(2 * k * resistance * 0.4 + 1), k * resistance * 0.16
    vgs = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    print(f"R {resistance:.0f} ohm: {current * 1e6:.3f} uA, hand {vgs / resistance * 1e6:.3f} uA")
    assert current == pytest.approx(vgs / resistance, rel=5e-3)


def test_reference_that_cannot_start_fails(small):
    reference = bias.Reference("vgs_over_r", 10.0, 0.69, 11.46)
    with pytest.raises(TableError):
        reference.current(small, Corner("ff", "ff", 1.26, 27.0))
    with pytest.raises(bias.BiasError):
        bias.Reference("bandgap", 10.0, 0.69, 11.46).excess(small, TT, 1e-6, 1e4)


@pytest.mark.parametrize("first, second", [((1.40, 0.7), (1.60, 0.6)), ((1.60, 0.6), (1.40, 0.7))])
def test_reference_with_the_lesser_worst_ratio_is_chosen(monkeypatch, first, second):
    table = {"vgs_over_r": first, "constant_gm": second}

    def ratios(self, devices, corners_, tempco_applied=True):
        worst, least = table[self.topology]
        return {"tt": 1.0, "hot": worst, "cold": least}

    monkeypatch.setattr(bias.Reference, "ratios", ratios)
    chosen, found, studied = bias.choose_reference(None, [TT], 0.69, 11.46)
    expected = "vgs_over_r" if first[0] < second[0] else "constant_gm"
    print(f"ratios {table}: chose {chosen.topology}")
    assert chosen.topology == expected
    assert max(found.values()) == min(first[0], second[0])


def test_total_current_against_hand():
    total = bias.total_current(800e-6, {"tt": 1.0, "hot": 1.4, "cold": 0.7})
    print(f"total {total * 1e6:.1f} uA")
    assert total == pytest.approx(800e-6 * 0.95 / 1.4, rel=1e-12)
    assert total * 1.4 < 800e-6
    assert bias.total_current(800e-6, {"tt": 1.0, "hot": 1.401}) < total


def test_charge_time_against_hand():
    node = bias.Charge("line", 8e-12, 1.0, 50e-6, 9e3)
    hand = 8e-12 / 50e-6 + math.log(100) * 9e3 * 8e-12
    print(f"{node.time * 1e9:.1f} ns, hand {hand * 1e9:.1f} ns")
    assert node.time == pytest.approx(hand, rel=1e-12)
    with pytest.raises(bias.BiasError):
        bias.startup_table([bias.Charge("dead", 1e-12, 1.0, 0.0)])


# feedback network


def test_band_at_27_against_hand():
    low, high = tia.band_at_27(0.7, 1.4)
    print(f"held band {low:.4f} to {high:.4f} MHz")
    assert low == pytest.approx(0.832, abs=1e-3)
    assert high == pytest.approx(1.225, abs=1e-3)


class Fixed:
    """Resistors of one value at tt that move by a given factor at chosen corners."""

    def __init__(self, factors):
        self.factors = factors

    def rf(self, corner=None, tempco_applied=True):
        name = corner.name.split("@")[0] if corner else "tt"
        return 300e3 * self.factors.get(name, 1.0)


def corner_set(res):
    return [Corner("tt", "tt", 1.2, 27.0)] + [
        Corner(name, "tt", 1.2, 27.0, None, cap) for name, cap in res]


@pytest.mark.parametrize("factor", [0.8, 0.7])
def test_trim_reach_covers_the_spread(factor):
    feedback, spread = tia.size_feedback(Fixed({"a": factor, "b": 1 / factor}),
                                         corner_set([("a", None), ("b", None)]), (0.83, 1.22))
    steps = feedback.fixed_units // tia.LSB_UNITS
    print(f"spread {spread:.3f}: {feedback.fixed_units} fixed units, unit {feedback.unit_w} um")
    assert spread == pytest.approx(1 / factor ** 2, rel=1e-9)
    assert (steps + 7.5) / (steps - 0.5) >= spread
    assert (steps + 8.5) / (steps + 0.5) < spread
    assert feedback.trim_units == (2, 4, 8)


def test_trim_spread_past_three_bits_fails():
    with pytest.raises(tia.TiaError, match="trim bits"):
        tia.size_feedback(Fixed({"a": 0.2, "b": 5.0}), corner_set([("a", None), ("b", None)]),
                          (0.83, 1.22))


def test_trim_code_out_of_range_fails():
    feedback = tia.Feedback(2.6, 20, (2, 4, 8))
    assert feedback.units(5) == 20 + 2 + 8
    with pytest.raises(tia.TiaError):
        feedback.units(8)


def test_cm_at_its_gain_cost():
    cm, reference = tia.size_cm(lambda c: 25.0 - c * 1e12)
    print(f"C_m {cm * 1e15:.2f} fF")
    assert cm == pytest.approx(tia.CM_GAIN_COST * 1e-12, rel=1e-6)
    with pytest.raises(tia.TiaError):
        tia.size_cm(lambda c: 25.0 - c * 1e11)


def test_resistors_take_the_narrowest_width_within_sigma():
    sigma = tia.sigma_budget(0.3) / math.sqrt(2)
    chosen = tia.size_resistors(45.0, sigma)
    print(f"{chosen}, sigma of Rf {chosen.sigma_rf():.3%} against {sigma:.3%}")
    assert chosen.sigma_rf() <= sigma
    assert chosen.rf() == pytest.approx(45.0 * chosen.r_in(), rel=0.01)
    narrower = [w for w in sorted(card.tech.XHIGH_PO_MODELS) if w < chosen.rf_w]
    for width in narrower:
        length = tia.snap(card.xhigh_po_length(width, chosen.rf() / 8))
        assert card.xhigh_po_sigma(width, length) / math.sqrt(8) > sigma

    # just past: a tighter budget takes a wider unit or a longer R_in
    tighter = tia.size_resistors(45.0, sigma * 0.5)
    assert tighter.rf_w > chosen.rf_w or tighter.r_in() > chosen.r_in()


# loop and mixer models


def fast_loop(**parts):
    gm1 = 1e-3
    values = dict(r_src=1e-3, c_mix=1e-18, r_in=5e3, c_in=1e-15, c_xa=0.0, rf=150e3,
                  cf=1.06e-12, gm1=gm1, g1=gm1 / 1e5, c1=1e-16, cc=gm1 / (2 * math.pi * 200e9),
                  gm2=1.0, g2=1e-3, c2=0.5e-12)
    values.update(parts)
    return network.Loop(**values)


def test_fast_amplifier_gives_the_rc_pole():
    loop = fast_loop()
    bandwidth = network.bandwidth(loop)
    print(f"{bandwidth / 1e6:.4f} MHz, pole {loop.pole() / 1e6:.4f} MHz")
    assert bandwidth == pytest.approx(loop.pole(), rel=1e-3)


def test_plan_single_pole_amplifier():
    loop = fast_loop(r_src=186.0, cc=1e-3 / (2 * math.pi * 200e6), g1=1e-7)
    bandwidth = network.bandwidth(loop)
    print(f"{bandwidth / 1e6:.3f} MHz against 0.875 MHz measured in the plan")
    assert bandwidth == pytest.approx(0.875e6, rel=0.01)


def test_crossover_of_a_single_pole_loop():
    # T = A0 b / (1 + s/p) with b = 1/31 above the Rf pole is 1 near GBW b
    loop = fast_loop(cc=1e-3 / (2 * math.pi * 310e6), cf=1e-15, c_in=1e-15)
    frequency, phase = network.crossover(loop)
    beta = 5e3 / (5e3 + 150e3)
    print(f"crossover {frequency / 1e6:.2f} MHz, hand {310 * beta:.2f} MHz, margin {phase:.1f}")
    assert frequency == pytest.approx(310e6 * beta, rel=0.02)
    assert phase == pytest.approx(90.0, abs=3.0)


def test_loop_without_gain_fails():
    with pytest.raises(network.NetworkError):
        network.crossover(fast_loop(gm1=1e-9, g1=1e-6, cc=1e-9 / (2 * math.pi * 200e6)))


def test_ideal_mixer_gives_two_over_pi():
    mixer = network.Mixer(r_in=5e3, ron=1e-3, c_mix=1e-18, r_source=1e-3, c_couple=1e-6)
    loop = fast_loop(cf=1e-18)
    gain_i, gain_q, lead = network.conversion(mixer, loop)
    hand = 20 * math.log10(2 / math.pi * 30)
    print(f"I {gain_i:.3f} dB, Q {gain_q:.3f} dB, hand {hand:.3f} dB, Q lead {lead:.2f}")
    assert gain_i == pytest.approx(hand, abs=0.02)
    assert gain_q == pytest.approx(hand, abs=0.02)
    assert lead == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("cm, measured", [(0.2e-12, 23.76), (2e-12, 22.50)])
def test_mixer_against_the_plan(cm, measured):
    mixer = network.Mixer(r_in=5e3, ron=136.0, c_mix=cm)
    gain_i, _, _ = network.conversion(mixer, fast_loop())
    print(f"C_m {cm * 1e12:g} pF: {gain_i:.2f} dB, plan {measured} dB")
    assert gain_i == pytest.approx(measured, abs=0.3)


def test_mixer_refuses_a_garbled_part():
    with pytest.raises(network.NetworkError):
        network.Mixer(r_in=5e3, ron=0.0, c_mix=1e-13).baseband()
    with pytest.raises(network.NetworkError):
        network.Mixer(r_in=5e3, ron=100.0, c_mix=1e-13, f_if=333e3).baseband()


# corners and limits


def test_locked_corners_come_from_the_specification():
    names = [corner.name for corner in corners.locked()]
    print(names)
    assert names == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert len(corners.every()) == 12


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(CornerError):
        corners.locked(path)
    path.write_text('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(CornerError):
        corners.locked(path)
    with pytest.raises(CornerError):
        corners.locked(tmp_path / "missing.toml")


@pytest.mark.parametrize("value, met", [(24.0, True), (23.999, False)])
def test_limit_just_past(value, met):
    limit = corners.limits()["gain"]
    print(f"{value} against {limit.text()}")
    assert limit.met(value) is met


# flicker record


def test_flicker_coefficient_holds_at_the_ends():
    points = sorted(flicker.RECORDED["pfet_01v8_lvt"])
    assert flicker.coefficient("pfet_01v8_lvt", 1.0) == points[0][1]
    assert flicker.coefficient("pfet_01v8_lvt", 40.0) == points[-1][1]
    with pytest.raises(flicker.FlickerError):
        flicker.coefficient("nokit_fet", 10.0)


def test_flicker_record_against_a_second_simulation(tmp_path):
    gm_id, k = flicker.measure("pfet_01v8_lvt", 0.45, folder=tmp_path)
    recorded = dict((round(g, 1), value) for g, value in flicker.RECORDED["pfet_01v8_lvt"])
    print(f"gm/ID {gm_id:.1f}, K {k:.3g}, recorded {recorded.get(round(gm_id, 1))}")
    assert k == pytest.approx(flicker.coefficient("pfet_01v8_lvt", gm_id), rel=0.05)


def test_flicker_run_that_fails_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(flicker, "deck", lambda *args: "* broken\n.control\nnosuchcommand\n.endc\n")
    with pytest.raises(flicker.FlickerError):
        flicker.measure("pfet_01v8_lvt", 0.45, folder=tmp_path)


def test_body_shift_against_the_fit():
    shift = card.body_shift(0.25)
    print(f"{shift * 1e3:.1f} mV at vsb = 0.25 V")
    assert 0.023 <= shift <= 0.032
    assert card.body_shift(0.0) == 0.0
