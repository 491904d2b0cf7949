# Device budget tests

import dataclasses
import re
import types

import pytest

from surfbaseband.primitives.switch_quad import switch_quad
from surfbaseband.sizing import design as sizing, fingers, report, standin
from surfbaseband.sizing.fingers import (FINGER_LIMIT, RESISTOR_LIMIT, BudgetError, check,
                                         count)
from views import subckts


def unit(kind, nf, count, w=4.0, l=1.0, **extra):
    return {"kind": kind, "w": w, "l": l, "nf": nf, "count": count, **extra}


@dataclasses.dataclass(frozen=True)
class Small:
    """A few devices in the Design's form, small enough to count by hand."""
    switch_w: float = 10.0
    switch_l: float = 0.15
    switch_nf: int = 2
    r_in_units: int = 2
    rf_units: int = 8
    rb_units: int = 1
    cf_trim_units: tuple = (2, 4, 8)
    ota: dict = dataclasses.field(default_factory=lambda: {
        "topology": "two_stage_miller",
        "in_p": unit("pfet_01v8_lvt", 5, 10),
        "cc_p": unit("cap_mim_m3_1", 1, 5, w=3.29, l=3.29),
    })
    bias: dict = dataclasses.field(default_factory=lambda: {
        "topology": "vgs_over_r",
        "ref_pmos_diode": unit("pfet_01v8_lvt", 4, 5),
        "nmos_line_diode": unit("nfet_01v8_lvt", 1, 1),
        "vg_in": unit("nfet_01v8_lvt", 1, 2),
        "ref_resistor": unit("res_xhigh_po", 1, 1, w=0.69, l=11.46),
    })


SMALL = Small()

# two quads of eight switch units and four dummies of two fingers, R_b on four LO pins
QUADS = (2 * 12 * 2, 4)
# in_p alone, and R_in and Rf of both sides
AMPLIFIER = (5 * 10, 2 * (2 + 8))
# vg_in counts on both sides of its pair
BIAS = (4 * 5 + 1 + 2 * 2, 1)
# three bank and three hold switches on four sides, three inverters
TRIM = (4 * 3 * (1 + 1) + 3 * 2, 0)


def with_bias(design, role, **changes):
    bias = dict(design.bias)
    bias[role] = dict(bias[role], **changes)
    return dataclasses.replace(design, bias=bias)


def with_ota(design, **entries):
    ota = dict(design.ota)
    ota.update(entries)
    return dataclasses.replace(design, ota=ota)


def spice_fingers(blocks, name):
    """Fingers of a subckt read from SPICE text, every instance below it expanded."""
    total = 0
    for words in blocks[name]["lines"]:
        if words[-1] in blocks:
            total += spice_fingers(blocks, words[-1])
            continue
        found = [word for word in words if word.startswith("nf=")]
        assert words[0].upper().startswith("X") and len(found) == 1, f"unparsed line {words}"
        assert "_01v8_" in " ".join(words) or "_03v3_" in " ".join(words), words
        total += int(found[0][3:])
    return total


def standin_counts(design):
    """Fingers and res_xhigh_po units of the stand-in's netlist, grouped by instance name."""
    text, _ = standin.block_netlist(dataclasses.replace(design, standin_bias=design.bias))
    prefixes = {
        "switch quads": ("Xswi_", "Xswq_", "Xrb"),
        "amplifier I": ("Xotai_", "Xneti_"),
        "amplifier Q": ("Xotaq_", "Xnetq_"),
        "bias": ("Xbias_",),
        "trim switches": ("Xtrim",),
    }
    found = {name: [0, 0] for name in prefixes}
    for line in text.splitlines():
        skipped = line.startswith("Xbias_vcm_stack") or " sky130_fd_pr__cap_mim_m3_1 " in line
        if not line.startswith("X") or skipped:
            continue
        group = next((name for name, starts in prefixes.items() if line.startswith(starts)),
                     None)
        assert group, f"no group for {line}"
        nf = re.search(r"\bnf=(\d+)", line)
        if nf:
            found[group][0] += int(nf[1])
        else:
            assert "res_xhigh_po" in line, f"unparsed line {line}"
            found[group][1] += 1
    return {name: tuple(value) for name, value in found.items()}


# hand counts

def test_small_design_by_hand():
    found = count(SMALL)
    print({name: tuple(value) for name, value in found.items()})
    assert list(found) == ["switch quads", "amplifier I", "amplifier Q", "bias",
                           "trim switches", "total"]
    assert found["switch quads"] == QUADS
    assert found["amplifier I"] == found["amplifier Q"] == AMPLIFIER
    assert found["bias"] == BIAS
    assert found["trim switches"] == TRIM
    assert found["total"] == (48 + 100 + 25 + 30, 4 + 40 + 1)


def test_resistor_units_follow_the_sizes():
    found = count(dataclasses.replace(SMALL, r_in_units=1, rf_units=6, rb_units=2))
    print(f"R_in 1, Rf 6, R_b 2: {tuple(found['total'])}")
    assert found["amplifier I"].units == 2 * (1 + 6)
    assert found["switch quads"].units == 4 * 2
    assert found["total"].units == 2 * 14 + 8 + 1


def test_bias_resistor_counts_its_units():
    found = count(with_bias(SMALL, "ref_resistor", count=3))
    print(f"three reference units: {tuple(found['bias'])}")
    assert found["bias"] == (BIAS[0], 3)


def test_mim_units_are_not_counted():
    found = count(with_ota(SMALL, cc_p=unit("cap_mim_m3_1", 1, 40, w=3.29, l=3.29)))
    print(f"40 Miller units: {tuple(found['amplifier I'])}")
    assert found["amplifier I"] == AMPLIFIER


def test_devices_under_their_own_key():
    ota = {"topology": "two_stage_miller",
           "devices": {role: entry for role, entry in SMALL.ota.items() if role != "topology"}}
    found = count(dataclasses.replace(SMALL, ota=ota))
    print(f"ota with a devices key: {tuple(found['amplifier I'])}")
    assert found["amplifier I"] == AMPLIFIER


def test_trim_follows_the_bits():
    found = count(dataclasses.replace(SMALL, cf_trim_units=(2, 4, 8, 16)))
    print(f"four trim bits: {tuple(found['trim switches'])}")
    assert found["trim switches"] == (4 * 4 * 2 + 4 * 2, 0)


# limits

def at_fingers(total):
    """SMALL with nmos_line_diode grown until the block holds this many fingers."""
    return with_bias(SMALL, "nmos_line_diode", count=1 + total - count(SMALL)["total"].fingers)


def test_exactly_the_finger_limit_passes():
    design = at_fingers(FINGER_LIMIT)
    found = check(design)
    print(f"{found['total'].fingers} fingers pass")
    assert found["total"] == (FINGER_LIMIT, RESISTOR_LIMIT)


def test_one_finger_over_fails():
    design = at_fingers(FINGER_LIMIT + 1)
    print(f"{count(design)['total'].fingers} fingers")
    with pytest.raises(BudgetError, match=r"241 MOSFET fingers against at most 240") as caught:
        check(design)
    print(caught.value)
    assert "bias 63 fingers" in str(caught.value)
    assert "res_xhigh_po units against" not in str(caught.value)


def test_exactly_the_resistor_limit_passes():
    found = check(SMALL)
    print(f"{found['total'].units} units pass")
    assert found["total"].units == RESISTOR_LIMIT


def test_one_unit_over_fails():
    design = with_bias(SMALL, "ref_resistor", count=2)
    print(f"{count(design)['total'].units} units")
    with pytest.raises(BudgetError, match=r"46 res_xhigh_po units against at most 45") as caught:
        check(design)
    print(caught.value)
    assert "MOSFET fingers against" not in str(caught.value)


def test_both_limits_over_are_both_named():
    design = with_bias(at_fingers(FINGER_LIMIT + 1), "ref_resistor", count=2)
    with pytest.raises(BudgetError) as caught:
        check(design)
    print(caught.value)
    assert "241 MOSFET fingers" in str(caught.value)
    assert "46 res_xhigh_po units" in str(caught.value)


# dummies

def test_no_row_adds_no_dummies():
    found = count(SMALL)
    print("no entry names a row")
    assert found["amplifier I"].fingers == 5 * 10


def test_dummies_once_per_distinct_row():
    design = with_ota(SMALL, in_p=unit("pfet_01v8_lvt", 5, 10, row="pair"),
                      in_n=unit("pfet_01v8_lvt", 5, 10, row="pair"),
                      load_p=unit("nfet_01v8_lvt", 3, 4, row="load"),
                      load_n=unit("nfet_01v8_lvt", 3, 4, row="load"),
                      out_p=unit("nfet_01v8_lvt", 3, 2))
    found = count(design)
    print(f"rows pair and load: {tuple(found['amplifier I'])}")
    devices = 2 * 5 * 10 + 2 * 3 * 4 + 3 * 2
    assert found["amplifier I"].fingers == devices + 2 * 2
    assert found["amplifier Q"].fingers == devices + 2 * 2


def test_rows_belong_to_their_group():
    # a bias row of the same name as an amplifier row is a row of its own
    design = with_ota(SMALL, in_p=unit("pfet_01v8_lvt", 5, 10, row="pair"))
    design = with_bias(design, "vg_in", row="pair")
    found = count(design)
    print(f"amplifier {tuple(found['amplifier I'])}, bias {tuple(found['bias'])}")
    assert found["amplifier I"].fingers == AMPLIFIER[0] + 2
    assert found["bias"].fingers == BIAS[0] + 2
    assert found["total"].fingers == count(SMALL)["total"].fingers + 3 * 2


# switch quads

@pytest.mark.parametrize("w, nf", [(10.0, 2), (16.0, 2), (16.0, 4), (24.0, 4)])
def test_switch_quads_match_the_cell_spice(w, nf):
    cell = switch_quad(w, 0.15, nf)
    blocks = subckts(cell.to_spice())
    devices = [words for words in blocks[f"{cell.name}_unit"]["lines"]]
    units = [words for words in blocks[cell.name]["lines"] if words[-1] == f"{cell.name}_unit"]
    expected = spice_fingers(blocks, cell.name)
    print(f"{cell.name} nf={nf}: {len(units)} units of {len(devices)} device, {expected} fingers")
    assert expected == len(units) * nf
    design = dataclasses.replace(SMALL, switch_w=w, switch_nf=nf)
    assert count(design)["switch quads"].fingers == 2 * expected


def test_cell_fingers_refuses_a_device_it_cannot_count():
    cell = switch_quad(10.0, 0.15, 2)
    unit_cell = cell.instances[0].cell
    bad = dataclasses.replace(unit_cell, devices=[dataclasses.replace(unit_cell.devices[0],
                                                                      kind="res_xhigh_po")])
    print("a resistor inside the quad's unit")
    with pytest.raises(BudgetError, match="not a MOSFET"):
        fingers.cell_fingers(bad)


def test_switch_quad_that_cannot_be_built_fails():
    design = dataclasses.replace(SMALL, switch_w=1.0, switch_nf=4)
    print("fingers of 0.125 um")
    with pytest.raises(BudgetError, match="switch quad"):
        count(design)


# the stand-in

@pytest.fixture(scope="module")
def sized():
    print("sizing the block on the committed tables")
    return sizing.size()


def standin_form(design):
    """The design with the stand-in's own bias, which the stand-in's timing still draws."""
    return dataclasses.replace(design, bias=design.standin_bias)


def test_counts_agree_with_the_stand_in(sized):
    # other counts, fingers and rows than the sizes', with the rows' end dummies drawn
    design = with_ota(standin_form(sized), tail=dict(sized.ota["tail"], count=4, nf=2),
                      out_p=dict(sized.ota["out_p"], row="second"))
    design = with_bias(design, "vg_in", nf=2, count=3)
    design = with_bias(design, "ref_pmos_diode", row="mirror")
    design = dataclasses.replace(design, rf_units=6, rb_units=2)
    found = count(design)
    expected = standin_counts(design)
    print(f"fingers {tuple(found['total'])}, stand-in {expected}")
    for name, value in expected.items():
        assert tuple(found[name]) == value, name


# The sizing once chose a 13 um switch at three fingers a unit, 2.1667 um fingers off the 5 nm
# grid; its switch now steps by two fingers a unit of 5 um.
def test_current_sizes_can_be_counted(sized):
    found = count(sized)
    print({name: tuple(value) for name, value in found.items()})
    assert found["total"].units == RESISTOR_LIMIT


def test_current_sizes_agree_with_the_stand_in(sized):
    expected = standin_counts(standin_form(sized))
    found = count(standin_form(sized))
    print({name: tuple(value) for name, value in found.items()})
    for name, value in expected.items():
        assert tuple(found[name]) == value, name


# garbled input

@pytest.mark.parametrize("entry, message", [
    ({"kind": "pfet_01v8_lvt", "w": 4.0, "l": 1.0, "count": 2}, "needs kind, w, l, nf, count"),
    (unit("pfet_01v8_lvt", 2, -1), "count must be a whole number"),
    (unit("pfet_01v8_lvt", 0, 2), "nf must be a whole number"),
    (unit("pfet_01v8_lvt", 2.0, 2), "nf must be a whole number"),
    (unit("pfet_01v8_lvt", True, 2), "nf must be a whole number"),
    (unit("pfet_01v8_hvt", 2, 2), "unknown kind"),
    (unit("pfet_01v8_lvt", 2, 2, w=0.0), "w must be a positive number"),
    (unit("pfet_01v8_lvt", 2, 2, l=float("nan")), "l must be a positive number"),
    (unit("pfet_01v8_lvt", 2, 2, row=""), "row must be a name"),
    (unit("pfet_01v8_lvt", 2, 2, row=3), "row must be a name"),
    (unit("res_xhigh_po", 1, 2, w=0.69, row="pair"), "cannot sit in a matched row"),
    ("pfet_01v8_lvt", "needs kind"),
])
def test_garbled_entry_fails(entry, message):
    print(f"entry {entry!r}")
    with pytest.raises(BudgetError, match=message):
        count(with_ota(SMALL, in_p=entry))


@pytest.mark.parametrize("changes, message", [
    ({"switch_nf": 0}, "switch_nf must be a whole number"),
    ({"rf_units": -8}, "rf_units must be a whole number"),
    ({"switch_w": -10.0}, "switch_w must be a positive number"),
    ({"cf_trim_units": ()}, "cf_trim_units must list"),
    ({"ota": None}, "ota must be a dict"),
    ({"bias": {"topology": "vgs_over_r"}}, "bias holds no devices"),
])
def test_garbled_design_fails(changes, message):
    print(f"design with {changes}")
    with pytest.raises(BudgetError, match=message):
        count(dataclasses.replace(SMALL, **changes))


def test_missing_field_fails():
    design = types.SimpleNamespace(**{field.name: getattr(SMALL, field.name)
                                      for field in dataclasses.fields(SMALL)
                                      if field.name != "rb_units"})
    print("design without rb_units")
    with pytest.raises(BudgetError, match="design lacks rb_units"):
        count(design)


# report

def test_report_marks_a_miss():
    text = report.device_budget(at_fingers(FINGER_LIMIT + 1))
    print(text)
    assert "| total | **241 miss** | 45 |" in text
    assert "| limit | 240 | 45 |" in text
    assert "misses the budget with 241 MOSFET fingers" in text


def test_report_within_the_budget():
    text = report.device_budget(SMALL)
    print(text)
    assert "| switch quads | 48 | 4 |" in text
    assert "| total | 203 | 45 |" in text
    assert "miss" not in text
    assert "within the budget" in text


def test_report_prints_sizes_it_cannot_count_as_a_miss():
    # fingers of 13/6 um lie off the 5 nm grid, so the quad cannot be drawn or counted
    design = dataclasses.replace(SMALL, switch_w=13.0, switch_nf=3)
    with pytest.raises(BudgetError, match="off the 0.005 um grid"):
        check(design)
    text = report.device_budget(design)
    print(text)
    assert "**Miss:** these sizes cannot be counted (switch quad at w=13" in text
    assert "| total |" not in text


def test_bias_netlist_agrees_with_the_count(sized):
    from surfbaseband.block import bias as bias_block
    text = bias_block.netlist(sized.reference_l)
    fingers = sum(int(match) for match in re.findall(r"\bnf=(\d+)", text))
    units = text.count("res_xhigh_po")
    found = count(sized)["bias"]
    print(f"bias netlist: {fingers} fingers, {units} units; count {tuple(found)}")
    assert (fingers, units) == tuple(found)
