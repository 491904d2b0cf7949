# Sizing of the block on the committed tables

import math

import pytest

from surfbaseband.sizing import (budget, card, design, evaluate, network, ota, report, switch,
                                  tempco, tia)
from surfbaseband.sizing.corners import Corner

FIELDS = ("switch_w", "switch_l", "switch_nf", "r_in_w", "r_in_l", "r_in_units", "rf_w", "rf_l",
          "rf_units", "cf_unit_w", "cf_fixed_units", "cf_trim_units", "cm_f", "cin_extra_f",
          "rb_w", "rb_l", "rb_units", "vcm", "vg", "ota", "bias", "i_total_tt")


@pytest.fixture(scope="module")
def study():
    print("sizing the block on the committed tables")
    return design.study(log=print)


@pytest.fixture(scope="module")
def rows(study):
    found = {}
    for corner in study.corners:
        print(f"figures at {corner.name}")
        found[corner.name] = budget.corner_figures(study, corner)
    return found


def corner(study, name):
    return next(c for c in study.corners if c.name == name)


# the design


def test_design_has_every_field_of_the_stand_in(study):
    d = study.design
    for name in FIELDS:
        assert hasattr(d, name), name
    assert d.rf_units == 8 and d.r_in_units == 2 and d.rb_units == 1
    assert len(d.cf_trim_units) == 3 and d.cf_trim_units == (2, 4, 8)
    for group in (d.ota, d.bias):
        assert isinstance(group["topology"], str)
        for role, entry in group.items():
            if role != "topology":
                assert {"kind", "w", "l", "nf", "count"} <= set(entry) <= {
                    "kind", "w", "l", "nf", "count", "row"}, role
                assert entry["w"] > 0 and entry["count"] >= 1
    print(f"ota {d.ota['topology']}, bias {d.bias['topology']}")


def test_resistor_units_stay_few(study):
    d = study.design
    units = 4 * d.r_in_units + 4 * d.rf_units + 4 * d.rb_units + 1
    print(f"{units} res_xhigh_po units")
    assert 41 <= units <= 45


def test_every_pfet_and_nfet_has_a_model(study):
    for group in (study.design.ota, study.design.bias):
        for role, entry in group.items():
            if role == "topology" or entry["kind"] in ("res_xhigh_po", "cap_mim_m3_1"):
                continue
            assert entry["w"] / entry["nf"] >= 0.42 - 1e-9, role
            if entry["kind"] == "pfet_01v8_lvt":
                assert entry["l"] >= 0.35, role


# hand checks of each sized figure


def test_gain_ratio_against_hand(study):
    d = study.draft
    now = evaluate.state(d, study.devices, corner(study, "tt"))
    gain = min(evaluate.conversion_gain(now, d.codes["tt"])[:2])
    ideal = 20 * math.log10(2 / math.pi * now.rf / now.r_in)
    print(f"Rf/R_in {now.rf / now.r_in:.2f}: {gain:.2f} dB, ideal switches {ideal:.2f} dB")
    assert ideal - 3.0 < gain < ideal
    least = min(study.history[-1]["least_gain"], gain)
    assert least == pytest.approx(study.limits["gain"].low + design.GAIN_MARGIN, abs=0.05)


def test_pole_at_tt_against_hand(study):
    d = study.draft
    rf = d.resistors.rf()
    cf = d.feedback.cf(d.codes["tt"])
    pole = 1 / (2 * math.pi * rf * cf)
    step = d.feedback.unit_cap() * tia.LSB_UNITS / cf
    print(f"Rf {rf / 1e3:.1f} kohm, Cf {cf * 1e15:.1f} fF: {pole / 1e6:.3f} MHz, step {step:.1%}")
    assert pole == pytest.approx(tia.POLE_TARGET, rel=0.2)
    assert 0.05 < step < 0.2


def test_cf_no_larger_than_the_pin_load(study):
    d = study.draft
    cf = d.feedback.cf(d.codes["tt"])
    print(f"Cf at tt {cf * 1e15:.0f} fF against {tia.PIN_LOAD * 1e15:.0f} fF")
    assert cf <= 1.1 * tia.PIN_LOAD


def test_c_in_sets_the_crossover(study):
    # C_in of about 8 pF puts the feedback factor above the pole near 0.06
    d = study.draft
    now = evaluate.state(d, study.devices, corner(study, "tt"))
    loop = now.loop(d.codes["tt"])
    ratio = now.c_in() / d.feedback.cf(d.codes["tt"])
    print(f"C_in / Cf = {ratio:.2f}, feedback above the pole {loop.feedback_above_pole():.3f}")
    assert study.design.cin_extra_f == pytest.approx(ota.CIN, rel=0.05)
    assert 0.04 < loop.feedback_above_pole() < 0.08


def test_switch_ron_against_the_measured_quad(study):
    # the ron rows of the primitive characterisation: 136.5 ohm for a 10 um quad at tt
    devices = study.devices
    tt = corner(study, "tt")
    vgs = switch.replica_vgs(devices, study.draft.replica, tt, 1.0)
    value, vgs_on, _ = switch.ron(devices, tt, 10.0, vgs)
    print(f"10 um at tt: {value:.1f} ohm with the gate {vgs_on:.3f} V over the source")
    assert value == pytest.approx(136.5, rel=0.25)


def test_switch_is_the_least_width_within_its_share(study):
    d = study.draft
    devices = study.devices

    def worst(width):
        shares = []
        for c in study.corners:
            vgs = switch.replica_vgs(devices, d.replica, c, d.ratios[c.name])
            shares.append(switch.ron(devices, c, width, vgs)[0] / d.resistors.r_in(c))
        return max(shares)

    chosen = worst(d.switch_w)
    print(f"{d.switch_w} um: {chosen:.4f}")
    assert chosen <= switch.RON_SHARE
    if d.switch_w > switch.WIDTH_STEP:
        narrower = worst(d.switch_w - switch.WIDTH_STEP)
        print(f"one step narrower: {narrower:.4f}")
        assert switch.RON_SHARE < narrower
    else:
        print("the least step already meets the share")


def test_gate_resistor_at_its_time_constant(study):
    d = study.draft
    devices = study.devices
    times = {}
    for c in study.corners:
        vgs = switch.replica_vgs(devices, d.replica, c, d.ratios[c.name])
        gate = switch.swing_share(devices, c, d.switch_w, vgs)[1]
        rb = card.xhigh_po(d.rb[0], d.rb[1], c.res, c.temp)
        longer = card.xhigh_po(d.rb[0], d.rb[1] + 0.01, c.res, c.temp)
        times[c.name] = (rb * (switch.LO_COUPLING + gate), longer * (switch.LO_COUPLING + gate))
    worst = max(times, key=lambda name: times[name][0])
    print(f"R_b time {times[worst][0] * 1e9:.2f} ns at {worst}")
    assert all(value[0] <= switch.GATE_TIME for value in times.values())
    assert times[worst][1] > switch.GATE_TIME


def test_total_current_against_hand(study):
    d = study.draft
    worst = max(d.ratios.values())
    print(f"{d.i_total_tt * 1e6:.1f} uA at tt, worst ratio {worst:.3f}")
    assert d.i_total_tt <= 800e-6 * 0.95 / worst
    parts = 2 * d.amplifier.current + 4 * d.i_ref + d.replica.current
    assert parts == pytest.approx(d.i_total_tt, rel=1e-6)


def test_gbw_against_the_open_loop(study):
    d = study.draft
    now = evaluate.state(d, study.devices, corner(study, "tt"))
    loop = now.loop(d.codes["tt"])
    hand = loop.gm1 / (2 * math.pi * loop.cc)

    # the open loop in its -20 dB/decade range, with the feedback opened
    opened = network.with_parts(loop, rf=1e18, cf=1e-30)
    frequency = 10e6
    nodes = opened.solve(frequency)
    product = abs(nodes[3] / nodes[1]) * frequency
    print(f"gm1/(2 pi Cc) {hand / 1e6:.0f} MHz, |A| f at 10 MHz {product / 1e6:.0f} MHz")
    assert product == pytest.approx(hand, rel=0.3)


def test_noise_floor_against_hand(study, rows):
    now = rows["tt"]["state"]
    white = budget.value(rows["tt"], "white noise") * 1e-9
    resistors = math.sqrt(card.thermal(27.0) * 2 * now.r_in)
    print(f"white {white * 1e9:.1f} nV/rtHz, R_in alone {resistors * 1e9:.1f} nV/rtHz")
    assert resistors < white < 2 * resistors


def test_mismatch_against_hand(study):
    d = study.draft
    now = evaluate.state(d, study.devices, corner(study, "tt"))
    spread, parts = evaluate.mismatch(now, d.codes["tt"])
    hand = 3 * 20 / math.log(10) * math.hypot(d.resistors.sigma_rf(),
                                               d.resistors.sigma_r_in() * now.r_in / now.r_total)
    print(f"3 sigma {spread:.4f} dB, resistors alone {hand:.4f} dB, parts {parts}")
    assert spread == pytest.approx(hand, rel=0.1)
    assert spread <= tia.IQ_SHARE * 0.3 + 1e-9


def test_supply_current_scales_with_the_ratio(study, rows):
    for name, row in rows.items():
        value = budget.value(row, "supply current")
        assert value == pytest.approx(study.draft.i_total_tt * 1e6 * row["state"].ratio,
                                      rel=1e-9)
        assert value <= 800.0


def test_held_code_is_nearest_in_both_directions(study):
    d = study.draft
    devices = study.devices
    for name in ("tt", "ss_cold", "ff_hot"):
        c = corner(study, name)
        code, held = evaluate.held_code(d, devices, c)
        warm = evaluate.state(d, devices, c.at(27.0))
        for other in (code - 1, code + 1):
            if 0 <= other < 8:
                band = network.bandwidth(warm.loop(other))
                assert abs(band - tia.POLE_TARGET) >= abs(held - tia.POLE_TARGET)
        print(f"{name}: code {code} gives {held / 1e6:.3f} MHz at 27 C")


def test_held_code_moves_with_the_card_factor(study, rows):
    # f(T) scales both resistors, so the held bandwidth moves by about the inverse of f(T)
    row = rows["ss_cold"]
    ratio = budget.value(row, "bandwidth, f(T) applied") / budget.value(row, "bandwidth, no f(T)")
    hand = 1 / tempco.factor(-40.0, 2300.0)
    print(f"ss_cold: {ratio:.3f}, hand {hand:.3f}")
    assert ratio == pytest.approx(hand, rel=0.05)


# VCM


# the report


def test_worst_corner_in_both_orders():
    def row(value):
        return {"figures": [budget.Figure("gain", value, "dB")]}

    assert budget.worst({"a": row(24.1), "b": row(25.0)}, "gain") == "a"
    assert budget.worst({"a": row(25.0), "b": row(24.1)}, "gain") == "b"


@pytest.mark.parametrize("value, mark", [(24.0, "meets"), (23.99, "misses")])
def test_figure_mark_just_past(study, value, mark):
    figure = budget.Figure("gain", value, "dB", study.limits["gain"])
    assert figure.mark == mark


def test_report_names_every_miss_at_the_top(study, rows):
    text = report.render(study, rows, [c.name for c in study.corners if c.locked],
                         [c.name for c in study.corners if not c.locked])
    top = text.split("## Sizes")[0]
    for name, figure in budget.misses(rows):
        assert figure.name in top and name in top, (name, figure.name)
    assert report.COMMAND in text


def test_committed_report_is_current(study, rows):
    text = report.render(study, rows, [c.name for c in study.corners if c.locked],
                         [c.name for c in study.corners if not c.locked])
    committed = report.OUTPUT.read_text()
    print(f"{report.OUTPUT}: {len(committed)} characters")
    assert committed == text, f"rerun {report.COMMAND}"


def test_garbled_table_stops_the_sizing(tmp_path):
    from surfbaseband.sizing.tables import HEADER, TableError, load
    for device, length in (("nfet_01v8_lvt", 0.15), ("nfet_01v8_lvt", 0.5)):
        (tmp_path / f"{device}_l{length:g}.csv".replace("0.", "0p")).write_text(HEADER + "\n")
    with pytest.raises(TableError):
        design.study(lambda device, length: load(device, length, folder=tmp_path))


def test_miller_capacitor_against_hand(study):
    # one MiM unit of the side that card.mim gives for the amplifier's Miller capacitor
    d = study.draft
    value = d.amplifier.cc()
    side, cross = d.amplifier.cc_unit_w, d.amplifier.cx_unit_w
    hand = 2.0e-15 * ((side + 0.15) ** 2 - (cross + 0.15) ** 2)
    print(f"Cc {value * 1e15:.1f} fF from {side} and {cross} um units, hand {hand * 1e15:.1f} fF")
    assert d.amplifier.cc_units == 1
    assert value == pytest.approx(ota.CC, rel=0.02)
    assert value == pytest.approx(hand, rel=0.05)
