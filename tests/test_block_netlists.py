# Netlists of the amplifier and the feedback network

import re
from pathlib import Path

import pytest

from surfbaseband.block import network, ota
from surfbaseband.sizing import design
from surfbaseband.sizing import ota as sizing


@pytest.fixture(scope="module")
def sizes():
    print("sizing the block on the committed tables")
    return design.size()


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_every_unit_is_its_own_instance(sizes):
    text = ota.netlist(sizes.ota)
    lines = instances(text)
    expected = sum(entry["count"] for role, entry in sizes.ota.items() if role != "topology")
    print(f"{len(lines)} instances, {expected} units in the sizing")
    assert len(lines) == expected
    assert not re.search(r"\bm\s*=", text)
    assert text.splitlines()[1].split()[2:] == ota.PORTS


def test_fingers_match_the_sizing(sizes):
    fingers = sum(int(word.split("=")[1]) for words in instances(ota.netlist(sizes.ota))
                  if "fet" in words[5] for word in words if word.startswith("nf="))
    expected = sum(entry["count"] * entry["nf"] for role, entry in sizes.ota.items()
                   if role != "topology" and entry["kind"] != "cap_mim_m3_1")
    print(f"{fingers} MOSFET fingers")
    assert fingers == expected


def test_no_ideal_element(sizes):
    for text in (ota.netlist(sizes.ota), network.netlist(sizes)):
        for words in instances(text):
            assert words[-1].startswith(("w=", "l=", "nf=")) or "sky130_fd_pr__" in " ".join(words)
        assert not any(line[:1].upper() in "RCLVIEGFHB" for line in text.splitlines()
                       if line and not line.startswith(("*", ".", "X", "+")))


def test_pair_and_load_terminals():
    assert ota.TERMINALS["in_p"] == ("x_p", "INP", "tail", "tail")
    assert ota.TERMINALS["out_p"][:2] == ("OUTP", "x_p")
    assert ota.TERMINALS["cm_sense_p"][1] == "SENSEP"
    assert ota.TERMINALS["fixed_replica_p"][1:3] == ("INP", "tr")
    assert ota.TERMINALS["fixed_replica_n"][1:3] == ("INN", "tr")


def test_missing_role_fails(sizes):
    entries = dict(sizes.ota)
    del entries["tail"]
    with pytest.raises(ota.NetlistError, match="tail"):
        ota.netlist(entries)


def test_unknown_role_fails(sizes):
    entries = dict(sizes.ota, spare={"kind": "nfet_01v8_lvt", "w": 1, "l": 1, "nf": 1,
                                    "count": 1})
    with pytest.raises(ota.NetlistError, match="spare"):
        ota.netlist(entries)


@pytest.mark.parametrize("field, value", [("count", 0), ("count", 1.5), ("w", 0.2)])
def test_garbled_entry_fails(sizes, field, value):
    entries = dict(sizes.ota)
    entries["out_p"] = dict(entries["out_p"], **{field: value})
    with pytest.raises(ota.NetlistError):
        ota.netlist(entries)


def test_wrong_topology_fails(sizes):
    with pytest.raises(ota.NetlistError, match="topology"):
        ota.netlist(dict(sizes.ota, topology="folded_cascode"))


def test_network_units(sizes):
    text = network.netlist(sizes)
    lines = instances(text)
    resistors = [words for words in lines if "res_xhigh_po" in words[4]]
    capacitors = [words for words in lines if "cap_mim" in words[3]]
    per_side = sizes.cf_fixed_units + sum(sizes.cf_trim_units) + sizes.cin_extra_units
    print(f"{len(resistors)} resistor units, {len(capacitors)} MiM units")
    assert len(resistors) == 2 * (sizes.r_in_units + sizes.rf_units)
    assert len(capacitors) == 2 * per_side + 1


def test_miller_capacitors_cross(sizes):
    # the differential loop sees CC, the common-mode loop CC + 2 CX
    assert ota.TERMINALS["cc_p"] == ("x_p", "OUTP") and ota.TERMINALS["cx_p"] == ("x_p", "OUTN")
    same = sizes.ota["cc_p"]["w"]
    cross = sizes.ota["cx_p"]["w"]
    print(f"same-side unit {same} um, cross unit {cross} um")
    assert same > cross


def test_feedback_crosses_over(sizes):
    # OUTP feeds INN and OUTN feeds INP, through Rf and Cf
    text = network.netlist(sizes)
    fixed = [words for words in instances(text) if words[0].startswith("Xcf")]
    pairs = {(words[1], words[2]) for words in fixed}
    assert pairs == {("INP", "OUTN"), ("INN", "OUTP")}
    banks = {(words[1], words[2]) for words in instances(text) if words[0].startswith("Xct")}
    assert ("INN", "T0P") in banks and ("INP", "T0N") in banks


def test_amplifier_current_against_hand():
    amplifier = sizing.size_ota()
    # bias, tail, two second-stage sides, two CMFB tails, fixed-load source (1.15 units, 3 %
    # more for the fixed fingers' lower VDS), two lifts
    hand = (1 + 6 + 2 * 6 + 2 * 0.8 + 1.15 * 1.03 + 2 * 0.1) * sizing.UNIT_CURRENT
    print(f"{amplifier.current * 1e6:.1f} uA, hand {hand * 1e6:.1f} uA")
    assert amplifier.current == pytest.approx(hand, rel=1e-9)
    assert amplifier.i_fixed * sizing.FIXED_LOAD_FINGERS == pytest.approx(
        (0.5 * amplifier.i_tail + amplifier.i_lift - amplifier.i_cm) * sizing.FIXED_CENTRING)


def test_every_mosfet_carries_its_drawn_junctions():
    # every kit MOSFET of the built block netlist gives the areas and perimeters of its drawn
    # unit; without them the card's zero defaults stand (tests/test_kit_hazards.py)
    import re as regex
    from surfbaseband.tech import sky130 as tech
    folder = Path(__file__).resolve().parents[1] / "build" / "spice"
    lines = []
    for name in ("iq_mixer_tia", "ota", "bias"):
        path = folder / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make first")
        lines += [line for line in path.read_text().splitlines()
                  if line.startswith("X") and regex.search(r"sky130_fd_pr__[np]fet_", line)]
    print(f"{len(lines)} MOSFET lines")
    assert len(lines) > 100
    for line in lines:
        values = dict(word.split("=", 1) for word in line.split() if "=" in word)
        expected = dict(word.split("=", 1) for word in
                        tech.junctions(float(values["w"]), int(values["nf"])).split())
        assert {key: values.get(key) for key in expected} == expected, line
