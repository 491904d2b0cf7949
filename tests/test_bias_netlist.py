# Bias and baseband netlist tests

import re

import pytest

from surfbaseband.block import baseband, bias
from surfbaseband.measure import bias as measure
from surfbaseband.sizing import biasnet, corners, design
from surfbaseband.sizing.devices import Devices

SKIPPED = {"sw_": "sw", "st_": "st", "bo_": "bo"}


@pytest.fixture(scope="module")
def sized():
    print("sizing the block on the committed tables")
    return design.size()


def test_every_role_has_one_short_name():
    roles = biasnet.devices_of(30.0)
    print(f"{len(roles)} roles")
    assert set(roles) == set(bias.SHORT)
    assert len(set(bias.SHORT.values())) == len(bias.SHORT)


@pytest.mark.parametrize("role", sorted(bias.SHORT))
def test_short_names_mark_the_unsaturated_devices(role):
    short = bias.SHORT[role]
    marked = [prefix for prefix, mark in SKIPPED.items() if role.startswith(prefix)]
    print(f"{role} -> {short}")
    assert len(short) <= 5
    if marked:
        assert short.startswith(SKIPPED[marked[0]])
    else:
        assert not short.startswith(tuple(SKIPPED.values()))


def test_skipped_prefixes_match_the_measurement():
    print(f"measurement skips {measure.SKIPPED_PREFIXES}")
    assert {f"x{mark}" for mark in SKIPPED.values()} == set(measure.SKIPPED_PREFIXES)


def test_bias_netlist_form(sized):
    text = bias.netlist(sized.reference_l)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    print(f"{len(lines)} instances, reference l = {sized.reference_l:g} um")
    assert text.splitlines()[1] == ".subckt bias " + " ".join(bias.PORTS)
    assert " m=" not in text
    assert sum(" res_xhigh_po" in line or "res_xhigh_po_" in line for line in lines) == 1
    assert f"l={sized.reference_l:g}" in text
    for line in lines:
        assert re.search(r"sky130_fd_pr__\w+", line), line


@pytest.mark.parametrize("code, expected", [
    (0, ["VSS"] * 6),
    (7, ["OP"] * 3 + ["ON"] * 3),
    (5, ["OP", "VSS", "OP", "ON", "VSS", "ON"]),
    (2, ["VSS", "OP", "VSS", "VSS", "ON", "VSS"]),
])
def test_trim_banks_follow_the_code(code, expected):
    found = baseband.trim_nets(code, "OP", "ON")
    print(f"code {code}: {found}")
    assert found == expected


@pytest.mark.parametrize("code", [-1, 8, 2.0, "3"])
def test_trim_code_out_of_range_fails(code):
    print(f"code {code!r} must fail")
    with pytest.raises(ValueError):
        baseband.trim_nets(code, "OP", "ON")


def test_baseband_holds_both_paths():
    text = baseband.netlist(3)
    print(text)
    assert text.count(" ota\n") == 2 and text.count(" tia_network\n") == 2
    assert ("xb VDD VSS EN VCM VG IBI IBQ inip inin inqp inqn PRE MIP MIN MQP MQN BBIP BBIN BBQP "
            "BBQN bias") in text


def test_hand_reference_sits_at_the_unit_current(sized):
    devices = Devices()
    typical = corners.every()[0]
    current = biasnet.reference_current(devices, sized.reference_l, typical)
    print(f"hand reference at tt: {current * 1e6:.3f} uA")
    assert current == pytest.approx(biasnet.UNIT, rel=0.02)


def test_hand_vcm_is_the_lower_level(sized):
    devices = Devices()
    every = corners.every()
    typical = biasnet.reference_current(devices, sized.reference_l, every[0])
    for corner in every:
        found = biasnet.hand(devices, sized.reference_l, corner, 200e-6, typical)
        print(corner.name, {key: round(value, 3) for key, value in found.items()})
        assert found["vcm_v"] == min(found["level_pair_v"], found["level_switch_v"])
        assert found["vg_v"] > found["vcm_v"]
