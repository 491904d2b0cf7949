# Stand-in and CI budget tests

import dataclasses
import json
import os
import re
import types
from collections import Counter
from pathlib import Path

import pytest

from surfbaseband.block import network as network_block, ota as ota_block
from surfbaseband.sizing import design as sizing, ota as ota_sizing, standin
from surfbaseband.sizing.standin import (FIELDS, StandinError, block_netlist, budget,
                                         budget_counts, conv_deck, cuts, diffusion, load_cost,
                                         read_run, run_deck, subckt_devices)


@pytest.fixture(scope="module")
def sized():
    print("sizing the block on the committed tables")
    return sizing.size()


@pytest.fixture(scope="module")
def built(sized):
    return block_netlist(sized)


def instances(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def model_lines(text, model):
    return [line for line in instances(text) if f" {model} " in f"{line} "]


def starting(text, stem):
    return [line.split() for line in instances(text) if line.startswith(stem)]


def without(design, name):
    fields = {key: getattr(design, key) for key in FIELDS if key != name}
    return types.SimpleNamespace(**fields)


def levels(**changes):
    values = {"idd": 0.00047, "vcm": 0.478, "vg": 1.071, "bb_cm_i": 0.466, "bb_cm_q": 0.466,
              "bb_cm_end": 0.466}
    values.update(changes)
    return [f"{key} = {value}" for key, value in values.items()]


def good_log(**changes):
    return "\n".join([
        "Total elapsed time (seconds) = 12.5",
        "Transient timepoints = 1000",
        "Accepted timepoints = 990",
        "Rejected timepoints = 10",
        "Transient iterations = 3000",
        "Transient analysis time = 11.0",
        *levels(**changes),
    ])


def generated_lines(text, subckt):
    """Device lines of a generator's .subckt as word lists."""
    _, devices = subckt_devices(text, subckt)
    return [(name, nets, model, values) for name, nets, model, values in devices]


# netlist

def test_every_finger_is_its_own_instance(built):
    text, counts = built
    names = [line.split()[0] for line in instances(text)]
    mosfets = [line for line in instances(text) if "fet_0" in line]
    print(f"{len(names)} instances, {counts}")
    assert len(names) == len(set(names))
    assert len(mosfets) == counts["mosfet"]
    assert all(" nf=1 " in line for line in mosfets)
    assert not re.search(r"\b(m|mult)\s*=", text, re.I)
    assert not re.search(r"^[VEFGHBL]", text, re.M | re.I)
    assert all(line.split()[-1] != "iq_mixer_tia" for line in instances(text))


def test_device_counts_by_kind(built):
    text, counts = built
    found = Counter()
    for line in instances(text):
        model = next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
        found[re.sub(r"_\dp\d+$", "", model.removeprefix("sky130_fd_pr__"))] += 1
    print(found, counts)
    for kind in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "res_xhigh_po",
                 "cap_mim_m3_1"):
        assert found[kind] == counts[kind], kind
    assert counts["mosfet"] == counts["nfet_01v8_lvt"] + counts["pfet_01v8_lvt"] + \
        counts["nfet_03v3_nvt"]


def test_switch_fingers(sized, built):
    # two quads of four switches, each of two units of half the width, and four dummies, every
    # unit in switch_nf fingers
    text, _ = built
    fingers = [line for line in model_lines(text, "sky130_fd_pr__nfet_01v8_lvt")
               if line.startswith("Xsw")]
    print(f"{len(fingers)} switch fingers")
    assert len(fingers) == 2 * (4 * 2 + 4) * sized.switch_nf
    finger = sized.switch_w / 2 / sized.switch_nf
    assert all(f"w={finger:g} l={sized.switch_l:g} nf=1 " in line for line in fingers)
    switching = [line for line in fingers if "dummy" not in line]
    assert sum(" LOIP " in line for line in switching) == 4 * sized.switch_nf
    assert sum(" LOQN " in line for line in switching) == 4 * sized.switch_nf


@pytest.mark.parametrize("path", ["i", "q"])
def test_amplifier_is_the_generators(sized, built, path):
    # every device of surfbaseband.block.ota, under the path's stem, on the block's nets
    text, _ = built
    stem = path.upper()
    ports = {"VDD": "VDD", "VSS": "VSS", "VCM": "VCM", "IBIAS": f"IBIAS{stem}",
             "INP": f"SUM{stem}P", "INN": f"SUM{stem}N", "OUTP": f"BB{stem}P",
             "OUTN": f"BB{stem}N", "SENSEP": f"BB{stem}P", "SENSEN": f"BB{stem}N"}
    lines = {line.split()[0]: line for line in instances(text)}
    expected = generated_lines(ota_block.netlist(sized.ota), "ota")
    for name, nets, model, values in expected:
        label = f"Xota{path}_{name[1:]}"
        words = lines[label].split()
        mapped = [ports.get(net, f"ota{path}_{net}") for net in nets]
        assert words[1:1 + len(nets)] == mapped, label
        assert words[1 + len(nets)] == model, label
        for key, value in values.items():
            if key != "nf":
                assert f"{key}={value}" in words, label
    dummies = [words for words in starting(text, f"Xota{path}_dummy_")]
    print(f"{len(expected)} generated devices and {len(dummies)} row dummies")
    assert len(expected) + len(dummies) == len(starting(text, f"Xota{path}_"))


@pytest.mark.parametrize("path", ["i", "q"])
def test_network_is_the_generators(sized, built, path):
    text, _ = built
    stem = path.upper()
    ports = {"MP": f"MIX{stem}P", "MN": f"MIX{stem}N", "INP": f"SUM{stem}P",
             "INN": f"SUM{stem}N", "OUTP": f"BB{stem}P", "OUTN": f"BB{stem}N", "VSS": "VSS",
             **{f"T{bit}{side}": f"T{bit}{stem}{side}" for bit in range(3) for side in "PN"}}
    lines = {line.split()[0]: line.split() for line in instances(text)}
    expected = generated_lines(network_block.netlist(sized), "tia_network")
    for name, nets, model, values in expected:
        words = lines[f"Xnet{path}_{name[1:]}"]
        assert words[1:1 + len(nets)] == [ports.get(net, f"net{path}_{net}") for net in nets]
        assert words[1 + len(nets)] == model
    print(f"{len(expected)} network devices on path {path}")
    assert len(expected) == len(starting(text, f"Xnet{path}_"))


def test_feedback_is_negative(built):
    # OUTP - OUTN has the sign of INP - INN, so Rf from BBIP must end on the other input
    text, _ = built
    pair = starting(text, "Xotai_inp0")[0]
    stage = starting(text, "Xotai_outp")[0]
    chain = starting(text, "Xneti_rfn")
    print(pair[:5], stage[:5], [words[:3] for words in chain])
    assert pair[2] == "SUMIP" and stage[1] == "BBIP" and stage[2] == pair[1]
    assert chain[0][1] == "BBIP" and chain[-1][2] == "SUMIN"
    assert all(chain[step][2] == chain[step + 1][1] for step in range(len(chain) - 1))
    sense = starting(text, "Xotai_cmsp")[0]
    assert sense[2] == "BBIP"


@pytest.mark.parametrize("path, side, summing, output", [
    ("i", "P", "SUMIN", "BBIP"), ("i", "N", "SUMIP", "BBIN"), ("q", "P", "SUMQN", "BBQP"),
])
def test_trim_bank_joins_its_own_output(sized, built, path, side, summing, output):
    # each bank hangs from the input that its side's fixed Cf runs to, and its switch joins the
    # bottom plates to that side's output, its hold switch to VCM
    text, _ = built
    for bit, units in enumerate(sized.cf_trim_units):
        plate = f"T{bit}{path.upper()}{side}"
        bank = [words for words in starting(text, f"Xnet{path}_") if words[2] == plate]
        switch = starting(text, f"Xtrim{path}{side.lower()}_s{bit}")
        hold = starting(text, f"Xtrim{path}{side.lower()}_h{bit}")
        print(plate, len(bank), switch[0][:5], hold[0][:5])
        assert len(bank) == units and all(words[1] == summing for words in bank)
        assert all(words[1] == plate and words[2] == f"TRIM{bit}" and words[3] == output
                   for words in switch)
        assert all(words[3] == "VCM" and words[2] == f"TRIMB{bit}" for words in hold)
    fixed = [words for words in starting(text, f"Xnet{path}_cf")]
    assert sum(words[1:3] == [summing, output] for words in fixed) == sized.cf_fixed_units


def test_row_dummies(sized, built):
    # one single-finger dummy at each end of every matched row, tied to its rail
    text, _ = built
    rows = standin.rows_of(standin.devices_of(sized.ota, "ota", standin.OTA_ROLES))
    dummies = starting(text, "Xotai_dummy_")
    print(sorted(rows), len(dummies))
    assert len(dummies) == 2 * len(rows)
    for words in dummies:
        rail = "VSS" if "nfet" in words[5] else "VDD"
        assert words[1:5] == [rail] * 4
    pair = next(words for words in dummies if words[0].startswith("Xotai_dummy_pair"))
    assert f"w={ota_sizing.PAIR_FINGER:g}" in pair and "l=1" in pair


def test_ideal_sinks_draw_the_unit_current(built):
    text, counts = built
    sinks = [line.split() for line in text.splitlines() if re.match(r"^I", line)]
    print(sinks)
    assert counts["ideal_sources"] == len(sinks) == 2
    assert sorted(words[1] for words in sinks) == ["IBIASI", "IBIASQ"]
    assert all(words[2] == "VSS" and float(words[3]) == ota_sizing.UNIT_CURRENT
               for words in sinks)
    diode = starting(text, "Xotaq_bias")[0]
    assert diode[1] == diode[2] == "IBIASQ"


def test_unit_counts_match_design(sized, built):
    # R_in and Rf on four sides, R_b on four LO pins and the bias resistor; Cf with its banks and
    # C_in on four sides, and one C_m and the amplifier's own MiM units a path
    text, counts = built
    resistors = 4 * (sized.r_in_units + sized.rf_units) + 4 * sized.rb_units + 1
    amplifier = sum(entry["count"] for entry in sized.ota.values()
                    if isinstance(entry, dict) and entry["kind"] == "cap_mim_m3_1")
    mims = (4 * (sized.cf_fixed_units + sum(sized.cf_trim_units) + sized.cin_extra_units)
            + 2 * (1 + amplifier))
    found_resistors = sum(len(model_lines(text, model)) for model in
                          standin.tech.XHIGH_PO_MODELS.values())
    found_mims = len(model_lines(text, "sky130_fd_pr__cap_mim_m3_1"))
    print(found_resistors, found_mims)
    assert found_resistors == counts["res_xhigh_po"] == resistors
    assert found_mims == counts["cap_mim_m3_1"] == mims


@pytest.mark.parametrize("vcm, stack, level", [(0.25, 5, 0.24), (0.39, 3, 0.4), (0.45, 3, 0.4),
                                              (0.5, 2, 0.6), (0.21, 6, 0.2)])
def test_vcm_reference_stack(sized, vcm, stack, level):
    # VDD over n equal PMOS diodes, n the whole number nearest VDD / VCM, tapped above the last
    text, counts = block_netlist(dataclasses.replace(sized, vcm=vcm))
    units = starting(text, "Xbias_vcm_stack_u")
    print(vcm, [" ".join(words[:5]) for words in units])
    assert len(units) == stack == counts["reference_stack"]
    assert standin.VDD / len(units) == pytest.approx(level)
    assert units[0][3] == "VDD" and units[-1][3] == "VCMREF" and units[-1][1] == "VSS"
    assert all(words[3] == words[4] and words[1] == words[2] for words in units)


def test_vgs_over_r_reference(built):
    # the sense device's gate sits on the resistor, the follower's gate on the sense drain
    text, _ = built
    sense = starting(text, "Xbias_ref_nmos_sense")[0]
    follower = starting(text, "Xbias_ref_nmos_follower")[0]
    resistor = starting(text, "Xbias_ref_resistor")[0]
    print(sense[:5], follower[:5], resistor[:4])
    assert sense[1:4] == ["RA", "RS", "VSS"] and follower[1:4] == ["PB", "RA", "RS"]
    assert resistor[1:3] == ["RS", "VSS"]


def test_constant_gm_reference(sized):
    # the diode's gate and drain sit on RA, the degenerated device's source on the resistor
    devices = {key: value for key, value in sized.standin_bias.items()
               if key not in ("ref_nmos_sense", "ref_nmos_follower")}
    devices.update(topology="constant_gm", ref_nmos_diode=unit("nfet_01v8_lvt", 2.0, 0.5),
                   ref_nmos_degenerated=unit("nfet_01v8_lvt", 2.0, 0.5, 1, 4))
    text, _ = block_netlist(dataclasses.replace(sized, standin_bias=devices))
    diode = starting(text, "Xbias_ref_nmos_diode")
    degenerated = starting(text, "Xbias_ref_nmos_degenerated")
    print(diode[0][:5], degenerated[0][:5])
    assert len(diode) == 1 and diode[0][1:4] == ["RA", "RA", "VSS"]
    assert len(degenerated) == 4 and all(words[1:4] == ["PB", "RA", "RS"] for words in degenerated)
    assert not starting(text, "Xbias_ref_nmos_sense")


def test_buffer_pairs_have_both_sides(sized, built):
    text, _ = built
    for role in ("vg_in", "vg_load", "vcm_in", "vcm_load"):
        entry = sized.standin_bias[role]
        sides = starting(text, f"Xbias_{role}_")
        print(role, len(sides))
        assert len(sides) == 2 * entry["count"] * entry["nf"]
    follower = starting(text, "Xbias_vg_in_b")[0]
    assert follower[1] == follower[2] == "VG"


def test_diffusion_against_extraction():
    # switch_quad_w10 extracts fingers of 2.5 um with 0.7125 um2 at an end and 0.35 on each side
    # of a shared strip
    drain, source = diffusion(5.0, 2)
    print(drain, source)
    assert drain == pytest.approx([0.70, 5.56])
    assert source == pytest.approx([2 * 0.7125, 2 * 5.57])
    drain, source = diffusion(2.5, 1)
    assert drain == pytest.approx([0.7125, 5.57]) and source == pytest.approx([0.7125, 5.57])


def test_fingers_share_their_unit_diffusion():
    # a unit of 5 um in two fingers becomes two devices of 2.5 um, each with half the areas
    netlist = standin.Netlist()
    netlist.mos("m", "nfet_01v8_lvt", "d", "g", "s", "VSS", 5.0, 0.15, 2, "test")
    print("\n".join(netlist.lines))
    assert [line.split()[0] for line in netlist.lines] == ["Xm_f0", "Xm_f1"]
    for line in netlist.lines:
        assert "w=2.5 l=0.15 nf=1 ad=0.35 as=0.7125 pd=2.78 ps=5.57" in line
    assert netlist.wire["d"] == pytest.approx(standin.WIRE_PER_MOS_TERMINAL)


def test_wiring_estimate(built):
    # MIXIP: four switch units' sources, one R_in head, the C_m top plate, and a route between
    # primitives
    text, _ = built
    line = next(line for line in text.splitlines() if re.match(r"Cw\d+ MIXIP VSS ", line))
    value = float(line.split()[3])
    hand = 4 * 2.0e-15 + 1.0e-15 + 0.4e-15 + 5.0e-15
    print(line, hand)
    assert value == pytest.approx(hand)
    assert not re.search(r"^Cw\d+ (VDD|VSS) ", text, re.M)


# generated text

OTA_TEXT = """* ota
.subckt ota A B
Xm1 A B B B sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2
Xc1 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends ota
"""


def test_generated_text_is_flattened():
    netlist = standin.Netlist()
    netlist.generated(OTA_TEXT, "ota", "top", {"A": "OUT", "B": "VSS"}, "test")
    print("\n".join(netlist.lines))
    assert [line.split()[:5] for line in netlist.lines] == [
        ["Xtop_m1_f0", "OUT", "VSS", "VSS", "VSS"], ["Xtop_m1_f1", "OUT", "VSS", "VSS", "VSS"],
        ["Xtop_c1", "OUT", "VSS", "sky130_fd_pr__cap_mim_m3_1", "w=3"]]


@pytest.mark.parametrize("text, connections, words", [
    (OTA_TEXT.replace(".ends ota\n", ""), {"A": "a", "B": "b"}, "no .ends"),
    (OTA_TEXT.replace("ota", "amp"), {"A": "a", "B": "b"}, "holds 0"),
    (OTA_TEXT + OTA_TEXT, {"A": "a", "B": "b"}, "holds 2"),
    (OTA_TEXT, {"A": "a"}, "ports"),
    (OTA_TEXT, {"A": "a", "B": "b", "C": "c"}, "ports"),
    (OTA_TEXT.replace("Xm1", "M1"), {"A": "a", "B": "b"}, "cannot read"),
    (OTA_TEXT.replace("nfet_01v8_lvt", "nfet_01v8_hvt"), {"A": "a", "B": "b"}, "unknown model"),
    (OTA_TEXT.replace(" w=4", ""), {"A": "a", "B": "b"}, "lacks w"),
    (OTA_TEXT.replace("nf=2", "nf=0"), {"A": "a", "B": "b"}, "nf=0"),
    (OTA_TEXT.replace("nf=2", "nf=1.5"), {"A": "a", "B": "b"}, "whole fingers"),
    (OTA_TEXT.replace("w=4", "w=x"), {"A": "a", "B": "b"}, "w=x"),
    (OTA_TEXT.replace("Xm1 A B B B", "Xm1 A B B"), {"A": "a", "B": "b"}, "four nets"),
])
def test_garbled_generated_text_fails(text, connections, words):
    with pytest.raises(StandinError, match=words) as error:
        standin.Netlist().generated(text, "ota", "top", connections, "test")
    print(error.value)


def test_resistor_body_off_vss_fails():
    text = ".subckt net A B\nXr A B A sky130_fd_pr__res_xhigh_po_0p69 l=10\n.ends net\n"
    with pytest.raises(StandinError, match="body on VSS"):
        standin.Netlist().generated(text, "net", "top", {"A": "a", "B": "b"}, "test")


# missing and garbled designs

@pytest.mark.parametrize("name", FIELDS)
def test_missing_field_fails(sized, name):
    with pytest.raises(StandinError, match=name) as error:
        block_netlist(without(sized, name))
    print(error.value)


@pytest.mark.parametrize("changes, words", [
    ({"rf_units": 0}, "rf_units"),
    ({"switch_nf": 2.0}, "switch_nf"),
    ({"cf_trim_units": (2, 4)}, "cf_trim_units"),
    ({"cin_extra_units": -1}, "cin_extra_units"),
    ({"cm_w": 0.0}, "cm_w"),
    ({"vcm": float("nan")}, "vcm"),
    ({"switch_w": 1.6, "switch_nf": 2}, "no model"),
    ({"rf_w": 0.5}, "no model"),
    ({"rf_l": 0.5}, "below"),
    ({"cf_unit_w": 0.9}, "capm"),
    ({"switch_l": 0.18}, "vg_replica"),
])
def test_garbled_design_fails(sized, changes, words):
    with pytest.raises(StandinError, match=words) as error:
        block_netlist(dataclasses.replace(sized, **changes))
    print(error.value)


def test_switch_width_just_inside_the_model(sized):
    # 1.68 um in two units of two fingers is 0.42 um a finger, the least the card models
    text, _ = block_netlist(dataclasses.replace(sized, switch_w=1.68))
    print(model_lines(text, "sky130_fd_pr__nfet_01v8_lvt")[0])
    with pytest.raises(StandinError, match="no model"):
        block_netlist(dataclasses.replace(sized, switch_w=1.66))


def edited(group, role=None, entry=None, topology=None):
    copy = dict(group)
    if role and entry is None:
        del copy[role]
    elif role:
        copy[role] = entry
    if topology:
        copy["topology"] = topology
    return copy


def unit(kind, w, l, nf=1, count=1, **extra):
    return {"kind": kind, "w": w, "l": l, "nf": nf, "count": count, **extra}


@pytest.mark.parametrize("field_name, role, entry, topology, words", [
    ("ota", "cm_ref_n", None, None, "missing"),
    ("ota", "extra", unit("nfet_01v8_lvt", 1.0, 0.5), None, "unknown"),
    ("ota", None, None, "two_stage_miller", "topology"),
    ("ota", "tail", {"kind": "pfet_01v8_lvt", "w": 4.0, "l": 1.0}, None, "needs"),
    ("ota", "tail", unit("pfet_01v8_lvt", 4.0, 0.3), None, "no model"),
    ("ota", "tail", unit("pfet_01v8_hvt", 4.0, 1.0), None, "kind"),
    ("ota", "tail", unit("pfet_01v8_lvt", 4.0, 1.0, 1, 0), None, "sizes"),
    ("ota", "cc_p", unit("cap_mim_m3_1", 3.0, 3.0, row="out"), None, "row"),
    ("standin_bias", "ref_resistor", None, None, "missing"),
    ("standin_bias", "ref_resistor", unit("res_xhigh_po", 3.0, 8.0), None, "no model"),
])
def test_garbled_device_dict_fails(sized, field_name, role, entry, topology, words):
    group = edited(getattr(sized, field_name), role, entry, topology)
    with pytest.raises(StandinError, match=words) as error:
        block_netlist(dataclasses.replace(sized, **{field_name: group}))
    print(error.value)


def test_device_group_that_is_no_dict_fails(sized):
    with pytest.raises(StandinError, match="dict"):
        block_netlist(dataclasses.replace(sized, standin_bias=[]))


def test_nested_devices_form(sized, built):
    # the bias devices may also sit under "devices" beside the topology
    nested = {"topology": sized.standin_bias["topology"],
              "devices": {key: value for key, value in sized.standin_bias.items() if key != "topology"}}
    assert block_netlist(dataclasses.replace(sized, standin_bias=nested))[0] == built[0]


# decks

@pytest.mark.parametrize("form, step, klu", [("conv", "2e-11", True), ("short", "2e-10", True),
                                             ("setup", "2e-11", True),
                                             ("conv_sparse", "2e-11", False)])
def test_deck_form(sized, form, step, klu):
    deck, _ = conv_deck(sized, form)
    command = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    print(form, command[0])
    assert command[3] == step
    assert (".options klu" in deck.splitlines()) == klu
    assert len(re.findall(r"^b(loip|loin|loqp|loqn) \S+_drive 0 v=0.6 \* \(1 \+ tanh\(7.65 \* sin",
                          deck, re.M)) == 4
    assert not re.search(r"pulse\(", deck)


def test_lo_phases(sized):
    # I leads Q by a quarter period, and each pin's complement by half of one
    deck, _ = conv_deck(sized, "short")
    delays = {pin: float(value) for pin, value in
              re.findall(r"^b(lo\w\w) .*\(time - (\S+)\)\)\)\)$", deck, re.M)}
    period = 1 / standin.SHORT_LO_HZ
    print(delays)
    assert delays["loip"] == 0.0
    assert delays["loqp"] == pytest.approx(period / 4, rel=1e-5)
    assert delays["loin"] == pytest.approx(period / 2, rel=1e-5)
    assert delays["loqn"] == pytest.approx(3 * period / 4, rel=1e-5)


def test_unknown_form_fails(sized):
    with pytest.raises(StandinError, match="form"):
        conv_deck(sized, "conv_fast")


# ngspice logs

def test_good_log_is_read():
    figures = read_run(good_log())
    print(figures)
    assert figures["timepoints"] == 1000 and figures["analysis_s"] == 11.0
    assert figures["elapsed_s"] == 12.5 and figures["idd"] == 0.00047


@pytest.mark.parametrize("text", [
    "",
    good_log().replace("Transient timepoints = 1000\n", ""),
    good_log().replace("vcm = 0.478\n", ""),
    good_log().replace("bb_cm_q = 0.466\n", ""),
    good_log().replace("= 1000", "= many"),
    good_log().replace("Transient timepoints = 1000", "Transient timepoints = 0"),
    good_log() + "\nError: no such vector v(bbip)",
    good_log() + "\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9",
    good_log() + "\nsimulation(s) aborted",
    good_log() + "\nUnable to open input file",
])
def test_failed_or_unparsed_log_fails(text):
    with pytest.raises(StandinError) as error:
        read_run(text)
    print(error.value)


@pytest.mark.parametrize("changes, words", [
    ({"bb_cm_i": 0.478 + 0.051}, "I outputs"),
    ({"bb_cm_i": 0.478 - 0.051}, "I outputs"),
    ({"bb_cm_q": 0.478 + 0.051}, "Q outputs"),
    ({"bb_cm_q": 0.478 - 0.051, "bb_cm_i": 0.478 + 0.049}, "Q outputs"),
    ({"bb_cm_i": 0.478 - 0.051, "bb_cm_q": 0.478 + 0.049}, "I outputs"),
    ({"bb_cm_i": 1.2, "bb_cm_q": 1.2}, "I outputs.*Q outputs"),
    ({"bb_cm_i": "nan"}, "I outputs"),
    ({"vg": 1.2}, "VG"),
    ({"vg": 1.25}, "VG"),
])
def test_run_that_does_not_bias_fails(changes, words):
    with pytest.raises(StandinError, match=words) as error:
        read_run(good_log(**changes))
    print(error.value)


@pytest.mark.parametrize("changes", [
    {"bb_cm_i": 0.478 + 0.049, "bb_cm_q": 0.478 - 0.049}, {"vg": 1.199},
])
def test_run_just_inside_the_bias_limits_passes(changes):
    figures = read_run(good_log(**changes))
    print(figures)


def kit_or_fail():
    if not Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A")


def test_failed_ngspice_run_fails(tmp_path):
    kit_or_fail()
    deck = ("broken deck\nx1 a 0 no_such_subcircuit\n.control\ntran 1n 10n\nrusage all\n.endc\n"
            ".end\n")
    with pytest.raises(StandinError) as error:
        run_deck(deck, tmp_path, minutes=2)
    print(error.value)


def test_five_nanoseconds_run(sized, tmp_path):
    # the stand-in biases at tt, and its levels are the sizes'
    kit_or_fail()
    deck, counts = conv_deck(sized, "setup")
    print(f"running 5 ns of the stand-in, {counts}")
    figures = run_deck(deck, tmp_path, minutes=5)
    print(figures)
    assert figures["timepoints"] > 50
    assert figures["cpu_s"] > 0
    assert 0.35 < figures["vcm"] < 0.55
    assert figures["vcm"] + 0.5 < figures["vg"] < standin.VDD
    assert abs(figures["bb_cm_i"] - figures["bb_cm_q"]) < 0.005
    assert 0.5 * sized.i_total_tt < figures["idd"] < 1.5 * sized.i_total_tt


# timing record

def fake_runs(monkeypatch, sized, slow):
    """Replace ngspice by a run of 5 s for the first 5 ns and 300 s per us after it at 915 MHz
    with KLU (30 at 91.5 MHz, 360 with Sparse); a run of a form in slow passes its limit at
    0.5 us."""
    seen = []

    def run(deck, folder, minutes=standin.RUN_MINUTES):
        stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M)[1]) * 1e6
        form = Path(folder).name
        seen.append((form, round(stop, 6), minutes))
        if form in slow and stop > 0.3:
            raise standin.RunTimeout(f"{form} ran past {minutes} minutes")
        title = deck.splitlines()[0]
        rate = 30.0 if "LO 91.5 MHz" in title else 300.0 if "klu solver" in title else 360.0
        seconds = 5.0 + rate * (stop - 0.005)
        return dict(read_run(good_log()), cpu_s=seconds, wall_s=seconds)

    monkeypatch.setattr(standin, "run_deck", run)
    monkeypatch.setattr(standin, "ngspice_version", lambda: "45")
    monkeypatch.setattr(standin, "sized_design", lambda: (sized, standin.SIZED))
    monkeypatch.setattr(standin, "source_state", lambda: ("abc1234", True))
    return seen


def test_rates_by_hand(monkeypatch, sized, tmp_path):
    # conv: 5 + 300 x 0.495 = 153.5 core-seconds in 0.5 us, 307 per us in all, 300 beyond the
    # set-up
    seen = fake_runs(monkeypatch, sized, slow=())
    record = standin.measure(tmp_path, "test")
    print(seen, record["runs"]["conv"])
    runs = record["runs"]
    assert [form for form, _, _ in seen] == list(standin.TIMED)
    assert runs["conv"]["core_s_per_us"] == pytest.approx(307.0)
    assert runs["conv"]["marginal_core_s_per_us"] == pytest.approx(300.0)
    assert runs["short"]["marginal_core_s_per_us"] == pytest.approx(30.0)
    assert runs["conv_sparse"]["marginal_core_s_per_us"] == pytest.approx(360.0)
    assert runs["conv"]["points_per_ns"] == pytest.approx(1000 / 500)
    assert runs["conv_sparse"]["solver"] == "sparse" and runs["conv"]["solver"] == "klu"
    assert not any(run.get("shortened") for run in runs.values())
    assert record["commit"] == "abc1234" and record["clean"]
    assert record["block"]["mosfet"] == record["fingers"] + record["block"]["reference_stack"]


def test_run_past_ten_minutes_is_shortened(monkeypatch, sized, tmp_path):
    seen = fake_runs(monkeypatch, sized, slow=("conv",))
    record = standin.measure(tmp_path, "test")
    print(seen)
    assert ("conv", 0.5, 10) in seen and ("conv", 0.2, standin.RUN_MINUTES) in seen
    conv = record["runs"]["conv"]
    assert conv["shortened"] and conv["stop_us"] == pytest.approx(0.2)
    assert conv["marginal_core_s_per_us"] == pytest.approx(300.0)
    assert not record["runs"]["short"].get("shortened")


@pytest.mark.parametrize("form", ["setup", "setup_sparse"])
def test_setup_past_its_limit_fails(monkeypatch, sized, tmp_path, form):
    fake_runs(monkeypatch, sized, slow=())
    run = standin.run_deck

    def slow(deck, folder, minutes=standin.RUN_MINUTES):
        if Path(folder).name == form:
            raise standin.RunTimeout(f"{form} ran past 10 minutes")
        return run(deck, folder, minutes)

    monkeypatch.setattr(standin, "run_deck", slow)
    with pytest.raises(StandinError, match=form):
        standin.measure(tmp_path, "test")


def test_source_state_names_a_commit():
    commit, clean = standin.source_state()
    print(commit, clean)
    assert re.fullmatch(r"[0-9a-f]{7,40}", commit) and isinstance(clean, bool)


@pytest.mark.parametrize("stop", [0.005, 0.004])
def test_rate_needs_a_longer_run(stop):
    with pytest.raises(StandinError, match="longer"):
        standin.rate({"stop_us": stop, "cpu_s": 10.0}, {"stop_us": 0.005, "cpu_s": 5.0})


@pytest.mark.parametrize("key, change", [("mosfet", 1), ("mosfet", -1), ("res_xhigh_po", 1),
                                         ("reference_stack", 1)])
def test_counts_that_disagree_with_the_device_budget_fail(sized, built, key, change):
    _, counts = built
    total = budget_counts(sized, counts)
    print(tuple(total), counts)
    with pytest.raises(StandinError, match="device budget counts"):
        budget_counts(sized, dict(counts, **{key: counts[key] + change}))


# budget

def cost_record(conv_rate=100.0):
    run = {"wall_s": 5.0, "timepoints": 500, "lo_mhz": 915, "max_step_ps": 20, "solver": "klu"}
    return {
        "design": standin.SIZED, "ngspice": "45", "date": "today", "cores": 8,
        "command": "python3 -m surfbaseband.sizing.standin time", "commit": "abc1234",
        "clean": True, "i_total_tt_ua": 500.0, "load_average": 1.0, "fingers": 341,
        "resistor_units": 45,
        "block": {"mosfet": 344, "nfet_01v8_lvt": 130, "pfet_01v8_lvt": 212, "nfet_03v3_nvt": 2,
                  "res_xhigh_po": 45, "cap_mim_m3_1": 166, "ideal_sources": 2,
                  "wiring_capacitors": 100, "nets": 100, "reference_stack": 3},
        "runs": {
            "setup": dict(run, cpu_s=5.0, stop_us=0.005),
            "setup_sparse": dict(run, cpu_s=6.0, stop_us=0.005, solver="sparse"),
            "conv": dict(run, cpu_s=5.0 + conv_rate * 0.495, stop_us=0.5, timepoints=25000,
                         marginal_core_s_per_us=conv_rate, core_s_per_us=conv_rate + 10,
                         points_per_ns=50.0, idd=500e-6, vcm=0.478, vg=1.071, bb_cm_i=0.466,
                         bb_cm_q=0.468, bb_cm_end=0.467),
            "short": dict(run, cpu_s=10.0, stop_us=0.5, timepoints=2500, lo_mhz=91.5,
                          max_step_ps=200, marginal_core_s_per_us=10.0, core_s_per_us=20.0,
                          points_per_ns=5.0),
            "conv_sparse": dict(run, cpu_s=60.0, stop_us=0.5, timepoints=25000,
                                marginal_core_s_per_us=1.25 * conv_rate, core_s_per_us=120.0,
                                points_per_ns=50.0, solver="sparse"),
        },
    }


def test_budget_by_hand():
    # conv: 5 runs of 5 s + 2.5 us x 100 = 1275 s; conv_tempco 255 s; iip3: 5 + 4.2 x 100 = 425 s
    # start-up: 5 corners of two runs, 10 x 5 + 5 x 7.5 us x 10 = 425 s; its tempco rows 170 s
    # 2550 s = 42.5 core-minutes, 21.25 minutes on 2 cores and 22 more for the rest of CI
    plan = budget(cost_record())
    print(plan["transient_core_min"], plan["wall_min"])
    rows = {row["key"]: row["core_min"] for row in plan["transient"]}
    assert rows["conv"] == pytest.approx(1275 / 60)
    assert rows["conv_tempco"] == pytest.approx(255 / 60)
    assert rows["iip3"] == pytest.approx(425 / 60)
    assert rows["startup"] == pytest.approx(425 / 60)
    assert rows["startup_tempco"] == pytest.approx(170 / 60)
    assert plan["transient_core_min"] == pytest.approx(42.5)
    assert plan["transient_margin"] == pytest.approx(23.5)
    assert plan["wall_min"] == pytest.approx(43.25)
    assert plan["margin_min"] == pytest.approx(16.75)


@pytest.mark.parametrize("conv_rate, cut", [(173.43, False), (173.45, True)])
def test_limit_of_66_core_minutes(conv_rate, cut):
    # 630 core-seconds of set-ups and start-up runs leave 3330 for 19.2 us of conv form, so
    # 173.4375 core-seconds per us meet the limit exactly
    plan = budget(cost_record(conv_rate))
    print(conv_rate, plan["transient_core_min"])
    assert (plan["transient_core_min"] > standin.TRANSIENT_CORE_MIN) == cut
    assert bool(cuts(cost_record(conv_rate))) == cut


def test_no_cut_within_the_limit():
    assert cuts(cost_record()) == []


def test_first_cut_closes_the_gap():
    # at 200 core-seconds per us: 4470 s, and 2.0 us conv records save 6 x 0.5 x 200 = 600 s
    found = cuts(cost_record(200.0))
    print(found)
    assert len(found) == 1
    assert found[0]["core_min"] == pytest.approx(3870 / 60)


def test_fewer_fingers_by_hand():
    # at 300 core-seconds per us: 6390 s, 5490 after the 2.0 us records, of which 105 are
    # set-ups; the rest must fall from 5385 to 3855 s, a factor of 0.716
    found = cuts(cost_record(300.0))
    print(found)
    assert [cut["name"] for cut in found] == ["conv records of 2.0 us, fitted from 0.8 us",
                                              "fewer fingers"]
    assert found[0]["core_min"] == pytest.approx(91.5)
    assert found[1]["factor"] == pytest.approx(3855 / 5385)
    assert found[1]["conv_rate"] == pytest.approx(300 * 3855 / 5385)


def test_budget_text_within_the_limit():
    text = " ".join(standin.budget_text(cost_record()).split())
    print(text[:1500])
    assert "they fit with 23.5 core-minutes to spare" in text
    assert "at commit abc1234 on today" in text
    assert "costs 125.0 core-seconds per microsecond, 25 % more than with it" in text
    assert "| total | 43.2 |" in text
    assert "the CI run takes 43.2 minutes on 2 cores, 16.8 minutes inside the hour" in text
    assert "## Cuts" not in text


def test_budget_text_names_both_cuts():
    text = " ".join(standin.budget_text(cost_record(300.0)).split())
    print(text[-1800:])
    assert "they exceed it by 40.5 core-minutes" in text
    assert "brings the transients to 91.5 core-minutes" in text
    assert "must fall to 72 % of the measured one" in text
    assert "conv form at 214.8 core-seconds per microsecond or less" in text
    # 106.5 core-minutes are 53.25 minutes on 2 cores, and the rest of CI 22 more
    assert "the CI run takes 75.2 minutes on 2 cores, 15.2 minutes over the hour" in text


def test_budget_text_names_a_slower_klu():
    cost = cost_record()
    cost["runs"]["conv_sparse"]["marginal_core_s_per_us"] = 98.0
    text = " ".join(standin.budget_text(cost).split())
    assert "costs 98.0 core-seconds per microsecond, 2 % less than with it" in text


def test_budget_text_names_uncommitted_sources():
    cost = dict(cost_record(), clean=False)
    text = " ".join(standin.budget_text(cost).split())
    assert "at commit abc1234 with uncommitted changes to the stand-in's sources" in text


def written(tmp_path, content):
    path = tmp_path / "cost.json"
    if content is not None:
        path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def dropped(*path):
    cost = cost_record()
    parent = cost
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    return cost


@pytest.mark.parametrize("content, words", [
    (None, "no timing"),
    ("{not json", "garbled"),
    ("[]", "garbled"),
    ({"runs": {}}, "lacks the setup run"),
    (dropped("runs", "conv_sparse"), "lacks the conv_sparse run"),
    (dropped("runs", "short", "timepoints"), "short run lacks timepoints"),
    (dropped("runs", "conv_sparse", "marginal_core_s_per_us"), "conv_sparse run lacks marginal"),
    (dropped("runs", "conv", "bb_cm_q"), "conv run lacks bb_cm_q"),
    (dropped("commit"), "lacks commit"),
    (dropped("clean"), "lacks clean"),
    (dropped("fingers"), "lacks fingers"),
    (dropped("block"), "device counts"),
])
def test_garbled_cost_record_fails(tmp_path, content, words):
    with pytest.raises(StandinError, match=words) as error:
        load_cost(written(tmp_path, content))
    print(error.value)


def test_committed_budget_is_current():
    # doc/budget.md must be the one the committed timing writes
    committed = standin.BUDGET_FILE.read_text()
    assert committed == standin.budget_text(load_cost())
    print(f"{standin.BUDGET_FILE} matches {standin.COST_FILE}")
