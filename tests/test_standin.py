# Stand-in and CI budget tests

import dataclasses
import json
import os
import re
import types
from pathlib import Path

import pytest

from surfbaseband.sizing import standin
from surfbaseband.sizing.standin import (FIELDS, PlanPlaceholder, StandinError, block_netlist,
                                         budget, conv_deck, cuts, diffusion, load_cost, mim_count,
                                         read_run, run_deck)

PLAN = PlanPlaceholder()


def instances(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def model_lines(text, model):
    return [line for line in instances(text) if f" {model} " in f"{line} "]


def without(design, name):
    fields = {key: getattr(design, key) for key in FIELDS if key != name}
    return types.SimpleNamespace(**fields)


def good_log():
    return "\n".join([
        "Total elapsed time (seconds) = 12.5",
        "Transient timepoints = 1000",
        "Accepted timepoints = 990",
        "Rejected timepoints = 10",
        "Transient iterations = 3000",
        "Transient analysis time = 11.0",
        "idd = 0.00037",
        "vcm = 0.245",
        "vg = 0.88",
        "bb_cm = 0.2446",
        "bb_cm_end = 0.2446",
    ])


# netlist

def test_every_unit_is_its_own_instance():
    text, counts = block_netlist(PLAN)
    names = [line.split()[0] for line in instances(text)]
    print(f"{len(names)} instances, {counts}")
    assert len(names) == len(set(names))
    assert not re.search(r"\b(m|mult)\s*=", text, re.I)
    assert not re.search(r"^[VIEFGHBL]", text, re.M | re.I)
    assert all(line.split()[-1] != "iq_mixer_tia" for line in instances(text))


def test_switch_units():
    # two quads of four switches, each of two units of half the width, and four dummies
    text, _ = block_netlist(PLAN)
    units = [line for line in model_lines(text, "sky130_fd_pr__nfet_01v8_lvt")
             if line.startswith("Xsw")]
    print(f"{len(units)} switch units")
    assert len(units) == 2 * (4 * 2 + 4)
    assert all(f"w={PLAN.switch_w / 2:g} l={PLAN.switch_l:g} nf={PLAN.switch_nf} " in line
               for line in units)
    switching = [line for line in units if "dummy" not in line]
    assert sum(" LOIP " in line for line in switching) == 4
    assert sum(" LOQN " in line for line in switching) == 4


@pytest.mark.parametrize("changes, resistors, mims", [
    # 4 Rf of 8, 4 R_in of 2, 4 R_b of 1, the bias resistor; 4 sets of 20 + 2 + 4 + 8 units,
    # 13 C_m units of 15.125 fF for 200 fF on each path, 10 C_in units on each of four inputs,
    # and 18 Miller units on each of four outputs
    ({}, 32 + 8 + 4 + 1, 136 + 26 + 40 + 72),
    ({"rf_units": 6, "r_in_units": 1, "rb_units": 2}, 24 + 4 + 8 + 1, 136 + 26 + 40 + 72),
    ({"cf_fixed_units": 10, "cf_trim_units": (1, 2, 4), "cm_f": 0.0, "cin_extra_f": 302.5e-15},
     45, 4 * 17 + 0 + 4 * 20 + 72),
])
def test_unit_counts_match_design(changes, resistors, mims):
    design = dataclasses.replace(PLAN, **changes)
    text, counts = block_netlist(design)
    found_resistors = sum(len(model_lines(text, model)) for model in
                          standin.tech.XHIGH_PO_MODELS.values())
    found_mims = len(model_lines(text, "sky130_fd_pr__cap_mim_m3_1"))
    print(changes, found_resistors, found_mims)
    assert found_resistors == counts["res_xhigh_po"] == resistors
    assert found_mims == counts["cap_mim_m3_1"] == mims


def test_resistor_strings_join_their_ends():
    # Rf of the I path's p output runs from BBIP to the n input in rf_units steps
    text, _ = block_netlist(PLAN)
    chain = [line.split() for line in instances(text) if line.startswith("Xrfip_u")]
    print("\n".join(" ".join(words[:4]) for words in chain))
    assert len(chain) == PLAN.rf_units
    assert chain[0][1] == "SUMIN" and chain[-1][2] == "BBIP"
    assert all(chain[step][2] == chain[step + 1][1] for step in range(len(chain) - 1))
    assert all(words[4] == "sky130_fd_pr__res_xhigh_po_0p69" and words[5] == f"l={PLAN.rf_l:g}"
               for words in chain)


def test_feedback_is_negative():
    # the OTA is non-inverting from in_p to BBIP, so Rf from BBIP must end on the other input
    text, _ = block_netlist(PLAN)
    first = next(line.split() for line in instances(text) if line.startswith("Xotai_in_p_u0"))
    second = next(line.split() for line in instances(text) if line.startswith("Xotai_out_p_u0"))
    print(first[:5], second[:5])
    assert first[2] == "SUMIP" and second[2] == first[1] and second[1] == "BBIP"
    resistor = next(line for line in instances(text) if line.startswith("Xrinip_u0"))
    assert resistor.split()[1] == "MIXIP"


@pytest.mark.parametrize("vcm, stack, level", [(0.25, 5, 0.24), (0.39, 3, 0.4), (0.45, 3, 0.4),
                                              (0.5, 2, 0.6), (0.21, 6, 0.2)])
def test_vcm_reference_stack(vcm, stack, level):
    # VDD over n equal PMOS diodes, n the whole number nearest VDD / VCM, tapped above the last
    text, _ = block_netlist(dataclasses.replace(PLAN, vcm=vcm))
    units = [line.split() for line in instances(text) if line.startswith("Xbias_vcm_stack_u")]
    print(vcm, [" ".join(words[:5]) for words in units])
    assert len(units) == stack
    assert standin.VDD / len(units) == pytest.approx(level)
    assert units[0][3] == "VDD" and units[-1][3] == "VCMREF" and units[-1][1] == "VSS"
    assert all(words[3] == words[4] and words[1] == words[2] for words in units)


def test_vgs_over_r_reference():
    # the sense device's gate sits on the resistor, the follower's gate on the sense drain
    devices = {key: value for key, value in PLAN.bias.items()
               if key not in ("ref_nmos_diode", "ref_nmos_degenerated")}
    devices.update(topology="vgs_over_r",
                   ref_nmos_sense=standin.unit("nfet_01v8_lvt", 5.0, 0.5),
                   ref_nmos_follower=standin.unit("nfet_01v8_lvt", 2.0, 0.5))
    text, _ = block_netlist(dataclasses.replace(PLAN, bias=devices))
    sense = next(line.split() for line in instances(text) if "ref_nmos_sense" in line)
    follower = next(line.split() for line in instances(text) if "ref_nmos_follower" in line)
    resistor = next(line.split() for line in instances(text) if "ref_resistor" in line)
    print(sense[:5], follower[:5], resistor[:4])
    assert sense[1:4] == ["RA", "RS", "VSS"] and follower[1:4] == ["PB", "RA", "RS"]
    assert resistor[1:3] == ["RS", "VSS"]


def test_buffer_pairs_have_both_sides():
    text, _ = block_netlist(PLAN)
    for role in ("vg_in", "vg_load", "vcm_in", "vcm_load"):
        sides = [line for line in instances(text) if line.startswith(f"Xbias_{role}_")]
        count = PLAN.bias[role]["count"]
        print(role, len(sides))
        assert len(sides) == 2 * count
    follower = next(line.split() for line in instances(text) if line.startswith("Xbias_vg_in_b"))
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


@pytest.mark.parametrize("capacitance, units", [
    (200e-15, 13), (15.125e-15, 1), (7.5e-15, 0), (7.6e-15, 1), (0.0, 0), (302.5e-15, 20),
])
def test_mim_count(capacitance, units):
    # 2.00 fF/um2 over (2.6 + 0.15) um squared is 15.125 fF a unit
    assert mim_count(capacitance, 2.6) == units


def test_wiring_estimate():
    # MIXIP: four switch sources, one R_in head, 13 C_m top plates, and a route between primitives
    text, _ = block_netlist(PLAN)
    line = next(line for line in text.splitlines() if re.match(r"Cw\d+ MIXIP VSS ", line))
    value = float(line.split()[3])
    hand = 4 * 2.0e-15 + 1.0e-15 + 13 * 0.4e-15 + 5.0e-15
    print(line, hand)
    assert value == pytest.approx(hand)
    assert not re.search(r"^Cw\d+ (VDD|VSS) ", text, re.M)


# missing and garbled designs

@pytest.mark.parametrize("name", FIELDS)
def test_missing_field_fails(name):
    with pytest.raises(StandinError, match=name) as error:
        block_netlist(without(PLAN, name))
    print(error.value)


@pytest.mark.parametrize("changes, words", [
    ({"rf_units": 0}, "rf_units"),
    ({"switch_nf": 2.0}, "switch_nf"),
    ({"cf_trim_units": (2, 4)}, "cf_trim_units"),
    ({"cm_f": -1e-15}, "cm_f"),
    ({"vcm": float("nan")}, "vcm"),
    ({"switch_w": 1.6, "switch_nf": 2}, "no model"),
    ({"rf_w": 0.5}, "no model"),
    ({"rf_l": 0.5}, "below"),
    ({"cf_unit_w": 0.9}, "capm"),
    ({"switch_l": 0.18}, "vg_replica"),
])
def test_garbled_design_fails(changes, words):
    with pytest.raises(StandinError, match=words) as error:
        block_netlist(dataclasses.replace(PLAN, **changes))
    print(error.value)


def test_switch_width_just_inside_the_model():
    # 1.68 um in two units of two fingers is 0.42 um a finger, the least the card models
    text, _ = block_netlist(dataclasses.replace(PLAN, switch_w=1.68))
    print(model_lines(text, "sky130_fd_pr__nfet_01v8_lvt")[0])


def edited(group, role=None, entry=None, topology=None):
    copy = dict(group)
    if role and entry is None:
        del copy[role]
    elif role:
        copy[role] = entry
    if topology:
        copy["topology"] = topology
    return copy


@pytest.mark.parametrize("field_name, group, words", [
    ("ota", edited(PLAN.ota, "cm_ref_n"), "missing"),
    ("ota", edited(PLAN.ota, "extra", standin.unit("nfet_01v8_lvt", 1.0, 0.5)), "unknown"),
    ("ota", edited(PLAN.ota, topology="folded_cascode"), "topology"),
    ("ota", edited(PLAN.ota, "tail", {"kind": "pfet_01v8_lvt", "w": 4.0, "l": 1.0}), "needs"),
    ("ota", edited(PLAN.ota, "tail", standin.unit("pfet_01v8_lvt", 4.0, 0.3)), "no model"),
    ("ota", edited(PLAN.ota, "tail", standin.unit("pfet_01v8_hvt", 4.0, 1.0)), "kind"),
    ("ota", edited(PLAN.ota, "tail", standin.unit("pfet_01v8_lvt", 4.0, 1.0, 1, 0)), "sizes"),
    ("ota", edited(PLAN.ota, "cc_p", standin.unit("nfet_01v8_lvt", 4.0, 1.0)), "place"),
    ("bias", edited(PLAN.bias, "ref_resistor"), "missing"),
    ("bias", edited(PLAN.bias, "ref_resistor", standin.unit("res_xhigh_po", 3.0, 8.0)),
     "no model"),
    ("bias", [], "dict"),
])
def test_garbled_device_dict_fails(field_name, group, words):
    with pytest.raises(StandinError, match=words) as error:
        block_netlist(dataclasses.replace(PLAN, **{field_name: group}))
    print(error.value)


def test_nested_devices_form():
    # the devices may also sit under "devices" beside the topology
    nested = {"topology": PLAN.ota["topology"],
              "devices": {key: value for key, value in PLAN.ota.items() if key != "topology"}}
    assert block_netlist(dataclasses.replace(PLAN, ota=nested))[0] == block_netlist(PLAN)[0]


# ngspice logs

def test_good_log_is_read():
    figures = read_run(good_log())
    print(figures)
    assert figures["timepoints"] == 1000 and figures["analysis_s"] == 11.0
    assert figures["elapsed_s"] == 12.5 and figures["idd"] == 0.00037


@pytest.mark.parametrize("text", [
    "",
    good_log().replace("Transient timepoints = 1000\n", ""),
    good_log().replace("vcm = 0.245\n", ""),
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


def test_five_nanoseconds_run(tmp_path):
    kit_or_fail()
    deck, counts = conv_deck(PLAN, "setup")
    print(f"running 5 ns of the stand-in, {counts}")
    figures = run_deck(deck, tmp_path, minutes=5)
    print(figures)
    assert figures["timepoints"] > 50
    assert figures["cpu_s"] > 0
    # the plan's levels: VCM 0.2 to 0.3 V, VG near 0.85 V, the outputs at VCM
    assert 0.2 < figures["vcm"] < 0.3
    assert 0.75 < figures["vg"] < 0.95
    assert abs(figures["bb_cm"] - figures["vcm"]) < 0.02
    assert 0.5 * PLAN.i_total_tt < figures["idd"] < 1.5 * PLAN.i_total_tt


def test_unknown_form_fails():
    with pytest.raises(StandinError, match="form"):
        conv_deck(PLAN, "conv_fast")


# timing record

def fake_runs(monkeypatch, slow):
    """Replace ngspice by a run of 5 s for the first 5 ns and 300 s per us after it at 915 MHz
    (30 at 91.5 MHz); a run of a form in slow passes its limit at 0.5 us."""
    seen = []

    def run(deck, folder, minutes=standin.RUN_MINUTES):
        stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M)[1]) * 1e6
        form = Path(folder).name
        seen.append((form, round(stop, 6), minutes))
        if form in slow and stop > 0.3:
            raise standin.RunTimeout(f"{form} ran past {minutes} minutes")
        rate = 300.0 if "LO 915 MHz" in deck.splitlines()[0] else 30.0
        seconds = 5.0 + rate * (stop - 0.005)
        return dict(read_run(good_log()), cpu_s=seconds, wall_s=seconds)

    monkeypatch.setattr(standin, "run_deck", run)
    monkeypatch.setattr(standin, "ngspice_version", lambda: "45")
    monkeypatch.setattr(standin, "sized_design", lambda: (PLAN, standin.PLACEHOLDER))
    return seen


def test_rates_by_hand(monkeypatch, tmp_path):
    # conv: 5 + 300 x 0.495 = 153.5 core-seconds in 0.5 us, 307 per us in all, 300 beyond the
    # set-up
    seen = fake_runs(monkeypatch, slow=())
    record = standin.measure(tmp_path, "test")
    print(seen, record["runs"]["conv"])
    conv, short = record["runs"]["conv"], record["runs"]["short"]
    assert [form for form, _, _ in seen] == ["setup", "conv", "short"]
    assert conv["core_s_per_us"] == pytest.approx(307.0)
    assert conv["marginal_core_s_per_us"] == pytest.approx(300.0)
    assert short["marginal_core_s_per_us"] == pytest.approx(30.0)
    assert conv["points_per_ns"] == pytest.approx(1000 / 500)
    assert not any(run.get("shortened") for run in record["runs"].values())


def test_run_past_ten_minutes_is_shortened(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, slow=("conv",))
    record = standin.measure(tmp_path, "test")
    print(seen)
    assert ("conv", 0.5, 10) in seen and ("conv", 0.2, standin.RUN_MINUTES) in seen
    conv = record["runs"]["conv"]
    assert conv["shortened"] and conv["stop_us"] == pytest.approx(0.2)
    assert conv["marginal_core_s_per_us"] == pytest.approx(300.0)
    assert not record["runs"]["short"].get("shortened")


def test_setup_past_its_limit_fails(monkeypatch, tmp_path):
    def run(deck, folder, minutes=standin.RUN_MINUTES):
        raise standin.RunTimeout("setup ran past 10 minutes")

    monkeypatch.setattr(standin, "run_deck", run)
    monkeypatch.setattr(standin, "sized_design", lambda: (PLAN, standin.PLACEHOLDER))
    with pytest.raises(StandinError, match="setup"):
        standin.measure(tmp_path, "test")


@pytest.mark.parametrize("stop", [0.005, 0.004])
def test_rate_needs_a_longer_run(stop):
    with pytest.raises(StandinError, match="longer"):
        standin.rate({"stop_us": stop, "cpu_s": 10.0}, {"stop_us": 0.005, "cpu_s": 5.0})


# budget

def cost_record():
    return {
        "design": "plan placeholder", "ngspice": "45", "date": "today", "cores": 8,
        "i_total_tt_ua": 370.0,
        "load_average": 1.0,
        "block": {"mosfet": 1, "res_xhigh_po": 1, "cap_mim_m3_1": 1, "nets": 1},
        "runs": {
            "setup": {"cpu_s": 5.0, "wall_s": 5.0, "stop_us": 0.005, "timepoints": 500,
                      "lo_mhz": 915, "max_step_ps": 40},
            "conv": {"cpu_s": 153.5, "wall_s": 154.0, "stop_us": 0.5, "timepoints": 60000,
                     "marginal_core_s_per_us": 300.0, "core_s_per_us": 307.0,
                     "points_per_ns": 120.0, "lo_mhz": 915, "max_step_ps": 40, "idd": 370e-6,
                     "vcm": 0.245, "vg": 0.88, "bb_cm_end": 0.245},
            "short": {"cpu_s": 24.8, "wall_s": 25.0, "stop_us": 0.5, "timepoints": 8000,
                      "marginal_core_s_per_us": 40.0, "core_s_per_us": 49.6,
                      "points_per_ns": 16.0, "lo_mhz": 91.5, "max_step_ps": 400},
        },
    }


def test_budget_by_hand():
    # conv: 6 runs of 5 s + 300 x 2.5 = 4530 s; iip3: 5 + 300 x 4.2 = 1265 s
    # start-up: 7 corners of two runs, 14 x 5 + 7 x 7.5 us x 40 = 2170 s
    # transients 7965 s = 132.75 core-minutes, the rest 22 minutes on 2 cores = 44 core-minutes
    plan = budget(cost_record())
    print(plan["transient_core_min"], plan["total_core_min"], plan["wall_min"])
    rows = {row["name"].split()[0]: row["core_min"] for row in plan["transient"]}
    assert rows["conv"] == pytest.approx(5 * 755 / 60)
    assert rows["conv_tempco"] == pytest.approx(755 / 60)
    assert rows["iip3"] == pytest.approx(1265 / 60)
    assert rows["startup,"] == pytest.approx((10 * 5 + 5 * 7.5 * 40) / 60)
    assert rows["startup_tempco,"] == pytest.approx((4 * 5 + 2 * 7.5 * 40) / 60)
    assert plan["transient_core_min"] == pytest.approx(132.75)
    assert plan["total_core_min"] == pytest.approx(176.75)
    assert plan["wall_min"] == pytest.approx(88.375)
    assert plan["margin_min"] == pytest.approx(-28.375)


def test_cuts_by_hand():
    # one conv run of 755 core-seconds is 6.29 minutes on 2 cores, iip3 1265 core-seconds, and
    # 2.0 us runs save 0.5 us x 300 core-seconds on each conv run left
    found = cuts(cost_record())
    for name, alone, after in found:
        print(f"{name}: {alone:.3f} alone, {after:.3f} after")
    alone = [value for _, value, _ in found]
    after = [value for _, _, value in found]
    assert "ff_cold" in found[0][0]
    assert alone == pytest.approx([755 / 120, 755 / 120, 1265 / 120, 6 * 150 / 120])
    assert after == pytest.approx([88.375 - 755 / 120, 88.375 - 2 * 755 / 120,
                                   88.375 - 2 * 755 / 120 - 1265 / 120, 60.25])


def test_budget_text_names_the_gap():
    text = " ".join(standin.budget_text(cost_record()).split())
    print(text[-1500:])
    assert "exceeds the hour on 2 cores by 28.4 minutes" in text
    assert "| total | 176.8 | 88.4 |" in text
    assert ("The forms above do not close the gap together, and 0.2 minutes remain over the hour"
            in text)


@pytest.mark.parametrize("end, noted", [(0.245 + 0.019, False), (0.245 + 0.021, True),
                                        (0.245 - 0.021, True)])
def test_budget_text_notes_a_common_mode_error(end, noted):
    cost = cost_record()
    cost["runs"]["conv"]["bb_cm_end"] = end
    text = " ".join(standin.budget_text(cost).split())
    print(end, noted)
    assert ("do not yet bias the stand-in" in text) == noted


def test_budget_text_names_the_closing_cut():
    # at 200 core-seconds per us a conv run is 505 core-seconds, so 72.375 minutes fall by 4.21
    # twice to 63.96, and iip3 outside CI (845 core-seconds) brings them to 56.92
    cost = cost_record()
    cost["runs"]["conv"]["marginal_core_s_per_us"] = 200.0
    text = " ".join(standin.budget_text(cost).split())
    print(text[-900:])
    assert "The gap closes with the first three forms together, at 56.9 minutes." in text


@pytest.mark.parametrize("content, words", [
    (None, "no timing"),
    ("{not json", "garbled"),
    (json.dumps({"runs": {}}), "lacks the setup run"),
    (json.dumps({"runs": {"setup": {"cpu_s": 5.0, "stop_us": 0.005, "timepoints": 10},
                          "conv": {"cpu_s": 5.0, "stop_us": 0.5},
                          "short": {"cpu_s": 5.0, "stop_us": 0.5, "timepoints": 10}}}),
     "timepoints"),
])
def test_garbled_cost_record_fails(tmp_path, content, words):
    path = tmp_path / "cost.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(StandinError, match=words) as error:
        load_cost(path)
    print(error.value)


def test_committed_budget_is_current():
    # doc/budget.md must be the one the committed timing writes
    committed = standin.BUDGET_FILE.read_text()
    assert committed == standin.budget_text(load_cost())
    print(f"{standin.BUDGET_FILE} matches {standin.COST_FILE}")
