# Sizing report

import argparse
import json
import math
import sys
from pathlib import Path

from surfbaseband.sizing import (bias, budget, card, design, evaluate, fingers, flicker, ota,
                                  switch, tia)
from surfbaseband.sizing.corners import ROOT

COMMAND = "python3 -m surfbaseband.sizing.report"
SIMULATED = Path(__file__).parent / "data" / "amplifier_sim.json"
OUTPUT = ROOT / "doc" / "sizing.md"

ROWS = ("trim code", "bandwidth at 27 C", "bandwidth, f(T) applied", "bandwidth, no f(T)",
        "bandwidth over 1/(2 pi Rf Cf)", "GBW", "phase margin", "crossover",
        "loop gain at 1 MHz", "feedback above the pole", "gain", "Q lead", "white noise",
        "1/f corner", "3 sigma I/Q gain", "supply current", "Ron", "bias ratio", "VG")
DIGITS = {"trim code": 0, "GBW": 0, "crossover": 0, "phase margin": 1, "supply current": 0,
          "Ron": 0, "1/f corner": 1, "white noise": 1, "Q lead": 1, "loop gain at 1 MHz": 1}


def number(value, digits=3):
    if isinstance(value, int) or digits == 0:
        return f"{value:.0f}"
    return f"{value:.{digits}f}"


def cell(figure):
    text = number(figure.value, DIGITS.get(figure.name, 3))
    return text if figure.mark != "misses" else f"**{text} miss**"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_table(rows, names, key):
    first = rows[names[0]][key]
    header = ["figure", "unit", "limit"] + names
    body = []
    for index, figure in enumerate(first):
        if key == "figures" and figure.name not in ROWS:
            continue
        limit = figure.limit.text() if figure.limit is not None else "printed"
        body.append([figure.name, figure.unit, limit]
                    + [cell(rows[name][key][index]) for name in names])
    return table(header, body)


def write(study, path=OUTPUT, log=print):
    corners = study.corners
    rows = {}
    for corner in corners:
        log(f"figures at {corner.name}")
        rows[corner.name] = budget.corner_figures(study, corner)
    locked = [corner.name for corner in corners if corner.locked]
    crossings = [corner.name for corner in corners if not corner.locked]
    text = render(study, rows, locked, crossings)
    Path(path).write_text(text)
    log(f"wrote {path}")
    return rows


def render(study, rows, locked, crossings):
    d, draft = study.design, study.draft
    notes = draft.notes
    missed = budget.misses(rows)
    typical = rows["tt"]
    out = []
    add = out.append

    add("# Sizing of iq_mixer_tia\n")
    add(f"This report is written by `{COMMAND}` (`make sizing`) from the gm/ID tables, the card "
        "figures in surfbaseband.sizing.card and the limits in signoff/surfbaseband.limits.toml "
        "and signoff/surfbaseband.toml. Do not edit it by hand. Every figure is a hand figure: "
        "the tables give the devices, and small models of the loop and of the switched mixer give "
        "the rest. Resistors carry the card's temperature coefficient f(T) at each corner's own "
        "sheet resistance unless a row says otherwise.\n")
    add("The block has two switch quads on the shared RF node, two two-stage amplifiers with a "
        "PMOS input pair and a differential-difference CMFB, and a self-biased reference on one "
        f"res_xhigh_po unit. Rf/R_in is {draft.gain_ratio:.1f}, the block draws "
        f"{d.i_total_tt * 1e6:.0f} uA at tt, and VCM is {d.vcm:.3f} V.\n")

    add("## Misses\n")
    if missed:
        add("The hand budget misses these rows. No limit has been eased.\n")
        grouped = {}
        for corner, figure in missed:
            text = number(figure.value, DIGITS.get(figure.name, 3))
            grouped.setdefault(figure.name, []).append(f"{corner} {text} {figure.unit}".strip())
        items = []
        for name, places in grouped.items():
            limit = next(f.limit for c, f in missed if f.name == name)
            items.append([name, limit.text(), ", ".join(places)])
        add(table(["figure", "limit", "corners and figures"], items) + "\n")
    else:
        add("The hand budget meets every row at every corner.\n")
    add(causes(study, rows))

    add("## Sizes\n")
    add(table(["part", "size", "from"], sizes(study)) + "\n")
    add("### Amplifier devices\n")
    add("Each amplifier holds these devices. w is the width of one instance of nf fingers, and "
        "count instances are placed, each its own instance.\n")
    add(table(["role", "kind", "w (um)", "l (um)", "nf", "count"],
              [[role, e["kind"], number(e["w"], 2), number(e["l"], 2), e["nf"], e["count"]]
               for role, e in d.ota.items() if role != "topology"]) + "\n")
    add("### Bias devices\n")
    add(table(["role", "kind", "w (um)", "l (um)", "nf", "count"],
              [[role, e["kind"], number(e["w"], 2), number(e["l"], 2), e["nf"], e["count"]]
               for role, e in d.bias.items() if role != "topology"]) + "\n")
    add(bias_text(study))
    add(topology_text(study, typical))
    add(device_budget(d))

    add("## Corners\n")
    add("Each cell is the hand figure at that corner, marked where it misses its limit. The "
        "bandwidth rows use the code held from 27 C. The acceptance ratio is taken without f(T), "
        "as the ac bench sees the circuit. Gain, noise, mismatch and supply current carry f(T).\n")
    add("### Locked corners\n")
    add(corner_table(rows, locked, "figures") + "\n")
    add("### Crossings\n")
    add(crossing_text())
    add(corner_table(rows, crossings, "figures") + "\n")
    add("### Headroom\n")
    add("Each margin is in V and is positive where its inequality holds, with VCM following the "
        "pair at each corner (the VCM row of the corner tables).\n")
    add(headroom_text())
    add(corner_table(rows, locked, "headroom") + "\n")
    add(corner_table(rows, crossings, "headroom") + "\n")

    add(simulation_text(study))
    add(trim_text(study, rows))
    add(conv_text(study, rows))
    add(startup_text(study))
    add(noise_text(study, rows))
    add(model_text(study))
    return "\n".join(out)


def device_budget(d):
    """The fingers and res_xhigh_po units of every group against the device budget."""
    text = ("## Device budget\n\n"
            "Magic extracts every MOSFET finger as a device of its own, dummies included, and "
            "each res_xhigh_po unit costs as much per transient point as six or seven fingers. "
            "The block is therefore held to the limits below, counted by "
            "surfbaseband.sizing.fingers from these sizes with every finger expanded. The switch "
            "quads are counted from the switch_quad cell at the switch's sizes, dummies included, "
            "and each matched row of the other groups adds a dummy at each end. Each amplifier "
            "holds R_in and Rf of its own path, and the switch quads hold the four R_b. The VCM "
            "reference, whose sizes the sizing does not give yet, is not counted.\n\n")

    # print a sizing that cannot be counted as a miss, so that the rest of the report is written
    try:
        found = fingers.count(d)
    except fingers.BudgetError as error:
        return text + f"**Miss:** these sizes cannot be counted ({error}).\n"

    total = found.pop("total")
    rows = [[name, count.fingers, count.units] for name, count in found.items()]
    marks = [f"**{value} miss**" if value > limit else value
             for value, limit in ((total.fingers, fingers.FINGER_LIMIT),
                                  (total.units, fingers.RESISTOR_LIMIT))]
    rows += [["total", *marks], ["limit", fingers.FINGER_LIMIT, fingers.RESISTOR_LIMIT]]
    missed = fingers.over(total)
    verdict = (f"The block misses the budget with {' and '.join(missed)}." if missed
               else "The block is within the budget.")
    header = ["group", "MOSFET fingers", "res_xhigh_po units"]
    return text + table(header, rows) + f"\n\n{verdict}\n"


def causes(study, rows):
    """Why the headroom misses, from the spread of the devices that set the window."""
    missed = [(name, figure) for name, row in rows.items() for figure in row["headroom"]
              if not figure.met]
    if not missed:
        return ""
    pair = {name: row["state"].points["pair"].vgs for name, row in rows.items()}
    out = {name: row["state"].points["out"].vgs for name, row in rows.items()}
    least, most = min(pair, key=pair.get), max(pair, key=pair.get)
    places = sorted({name for name, _ in missed})
    return ("### Why the headroom misses\n\n"
            "VCM follows the pair: it is the lower of VDD - VSG(pair) - "
            f"{evaluate.TAIL_ROOM:g} V and the VG follower's level, so the pair's tail keeps its "
            "room at every corner. The PMOS pair's VSG runs from "
            f"{pair[least]:.3f} V at {least} to {pair[most]:.3f} V at {most}, while the first "
            f"stage's output sits at the second stage's VGS, {min(out.values()):.3f} to "
            f"{max(out.values()):.3f} V. Where the follower's level is the lower one and the "
            "pair's VSG is small, the pair's drain loses its room. The misses fall at "
            f"{', '.join(places)}.\n")


def sizes(study):
    d, draft = study.design, study.draft
    notes = draft.notes
    r = draft.resistors
    f = draft.feedback
    return [
        ["switch", f"W = {d.switch_w:g} um, L = {d.switch_l:g} um, {d.switch_nf} fingers per "
                   f"unit, two units", f"worst Ron {notes['worst_ron_share']:.1%} of R_in "
                                         f"(at most {switch.RON_SHARE:.0%})"],
        ["VG replica", f"W = {d.replica_w:g} um, L = {switch.LENGTH:g} um, "
                       f"{draft.replica.current * 1e6:.2f} uA",
         "one switch finger where vgs = vth at tt"],
        ["R_in", f"2 units of W = {d.r_in_w:g} um, L = {d.r_in_l:g} um, "
                 f"{r.r_in() / 1e3:.2f} kohm", f"the {r.reason} rule"],
        ["Rf", f"8 units of W = {d.rf_w:g} um, L = {d.rf_l:g} um, {r.rf() / 1e3:.1f} kohm",
         f"Rf/R_in = {draft.gain_ratio:.2f} from the gain row"],
        ["Cf", f"{d.cf_fixed_units} units of {d.cf_unit_w:g} um, "
               f"{f.cf(0) * 1e15:.0f} fF fixed", f"RC spread {notes['spread']:.2f}:1 at 27 C"],
        ["trim", f"{' : '.join(str(u) for u in d.cf_trim_units)} units, least step "
                 f"{f.unit_cap() * d.cf_trim_units[0] * 1e15:.1f} fF", "binary, even counts"],
        ["C_m", f"one unit of {d.cm_w:g} um, {d.cm_f * 1e15:.1f} fF",
         f"costs {tia.CM_GAIN_COST} dB of conversion gain"],
        ["C_in", f"pair gate plus {d.cin_extra_units} MiM units of {d.cin_unit_w:g} um "
                 f"({d.cin_extra_f * 1e12:.2f} pF)",
         "the crossover, through Cf/(Cf + C_in) above the pole"],
        ["Miller capacitor", f"{draft.amplifier.cc_units} unit of "
                             f"{draft.amplifier.cc_unit_w:g} um, "
                             f"{draft.amplifier.cc() * 1e15:.0f} fF",
         f"phase margin of both loops at least {ota.PHASE_TARGET:g} deg in the loop bench"],
        ["R_b", f"1 unit of W = {d.rb_w:g} um, L = {d.rb_l:g} um, "
                f"{card.xhigh_po(d.rb_w, d.rb_l, temp=27.0) / 1e3:.1f} kohm",
         f"R_b (2 pF + gate) at most {switch.GATE_TIME * 1e9:.0f} ns at every corner"],
        ["reference resistor", "the R_b unit", "one unit cell for both"],
        ["VCM, VG at tt", f"{d.vcm:.3f} V, {d.vg:.3f} V", "VCM follows the pair"],
        ["current at tt", f"{d.i_total_tt * 1e6:.0f} uA, reference {d.i_ref_tt * 1e6:.2f} uA, "
                          f"each amplifier {draft.amplifier.current * 1e6:.0f} uA",
         f"{bias.SUPPLY_MARGIN:.0%} under 800 uA over the worst ratio"],
        ["res_xhigh_po units", f"{res_units(d)}", "about 41 to 45"],
    ]


def res_units(d):
    return 4 * d.r_in_units + 4 * d.rf_units + 4 * d.rb_units + 1


def bias_text(study):
    draft = study.draft
    studied = draft.notes["studied"]
    rows = []
    for topology, (reference, worst, ratios) in studied.items():
        rows.append([topology, f"{reference.width:g} um", number(worst),
                     number(min(ratios.values())), max(ratios, key=ratios.get),
                     min(ratios, key=ratios.get)])
    chosen = draft.reference.topology
    return ("### Bias reference\n\n"
            "Both self-biased references were solved with the tables at every corner, on the R_b "
            "unit with f(T) at the corner's sheet resistance. The ratio is the current over the "
            "current at tt. Each type was widened until a doubling of its first device lowered "
            "the worst ratio by less than 2 %.\n\n"
            + table(["reference", "first device", "greatest ratio", "least ratio", "at",
                     "least at"], rows)
            + f"\n\nThe {chosen} reference has the smaller greatest ratio, so it is used. The tt "
              f"total is 800 uA less {bias.SUPPLY_MARGIN:.0%}, over that ratio. The current falls "
              "to the least ratio at the cold corners, and every loop figure below is taken at "
              "the current of its corner.\n")


def topology_text(study, typical):
    state = typical["state"]
    p = state.points
    stage = p["pair"].gm_id / (p["pair"].gds_id + p["load"].gds_id)
    second = p["out"].gm_id / (p["out"].gds_id + p["source"].gds_id)
    noise_gain = 1 + study.draft.gain_ratio
    return ("### Amplifier topology\n\n"
            f"The noise gain is about {noise_gain:.0f}. One stage of the pair and its loads gives "
            f"{stage:.0f} at tt from the tables, a loop gain below 1 at DC, which would lose most "
            "of the gain row. A single stage with load compensation is therefore out, and the "
            "amplifier has two stages with Miller compensation. The second stage adds "
            f"{second:.0f}. The CMFB compares each output with VCM through its own PMOS pair, "
            "and the summed currents steer a small part of the first-stage loads. The loads' "
            "fixed part follows the tail current through a replica of the pair. doc/amplifier.md "
            "gives the circuit and its simulated figures.\n")


def crossing_text():
    return ("The skewed devices run at 1.14 V, cold with high R and C and hot with low R and C. "
            "ss_cold_low_rc is slow and cold against low R and C, ff_hot_low_vdd fast and hot at "
            "low supply, and ff_hot_high_rc fast and hot against high R and C.\n")


def headroom_text():
    return ("| margin | inequality |\n|---|---|\n"
            "| pair tail | VDD - VCM - VSG(pair) - Vdsat(tail) |\n"
            "| pair drain | VCM + VSG(pair) - Vdsat(pair) - VGS(second stage) |\n"
            "| CMFB tail | VDD - VCM - VSG(CMFB pair) - Vdsat(CMFB tail) |\n"
            "| output low | VCM - swing - Vdsat(second stage) |\n"
            "| output high | VDD - VCM - swing - Vdsat(second-stage source) |\n"
            "| switch off | VTH(switch) - (VGS(replica) - VDD/2) |\n"
            "| VG buffer tail | VG - VGS(buffer input) - Vdsat(buffer tail) |\n"
            "| VG buffer input | VDD - VSG(buffer load) - (VG - VTH(buffer input)) |\n"
            "| VG buffer output | VDD - VG - Vdsat(buffer load) |\n"
            "| VCM buffer tail | VDD - VCM - VSG(buffer input) - Vdsat(buffer tail) |\n\n"
            "Vdsat is 2/(gm/ID), and swing is the conv bench's output amplitude on each side. VG "
            "is VCM plus the replica's VGS and the body effect of its source at VCM.\n")


def simulation_text(study):
    """Hand figures beside the amplifier benches' simulated ones, at the bench's own current."""
    record = json.loads(SIMULATED.read_text())
    simulated = record["figures"]
    locked = [c for c in study.corners if c.locked]
    hand = {c.name: budget.bench_figures(study, c) for c in locked}
    out = ["## Hand against simulation\n",
           "The amplifier benches hold IBIAS at the unit current at every corner, so the hand "
           "figures here are taken at the bias ratio of 1, unlike the corner tables above. The "
           f"simulated figures come from `{record['generator']}` ({record['run']}) on the "
           "schematic. The error is the hand figure over the simulated one, less 1. For each "
           "figure the table gives tt and the locked corner where the hand model is worst.\n"]
    body = []
    for name, key, unit, worst in budget.BENCH_FIGURES:
        pick = worst([c.name for c in locked], key=lambda corner: hand[corner][name])
        for corner in dict.fromkeys(("tt", pick)):
            if corner not in simulated or key not in simulated[corner]:
                raise budget.BudgetFigureError(f"{SIMULATED}: no {key} at {corner}; rerun "
                                               f"{record['generator']}")
            value = simulated[corner][key] * budget.BENCH_SCALE.get(key, 1.0)
            error = hand[corner][name] / value - 1 if value else math.nan
            body.append([name, unit, corner, number(hand[corner][name]), number(value),
                         f"{error:+.0%}"])
    out.append(table(["figure", "unit", "corner", "hand", "simulated", "error"], body) + "\n")
    out.append("The hand loop takes each stage as one pole with the tables' gm and gds, and the "
               "CMFB, the split load and the replica are outside it. Its saturation margin is the "
               "least of the headroom inequalities, which take Vdsat as 2/(gm/ID), while the bench "
               "reads VDS - VDSAT of every device from the card.\n")
    return "\n".join(out)


def trim_text(study, rows):
    band = study.draft.notes["band"]
    out = ["## Held trim\n",
           f"The held code is the one nearest {tia.POLE_TARGET / 1e6:.2f} MHz at 27 C with the "
           "corner's process, supply, R and C, and the die keeps it at the corner's temperature. "
           f"At 27 C it must give {band[0]:.2f} to {band[1]:.2f} MHz.\n"]
    body, leaving = [], []
    for name, row in rows.items():
        get = lambda key: budget.value(row, key)  # noqa: E731
        body.append([name, int(get("trim code")), number(get("bandwidth at 27 C")),
                     number(get("bandwidth, no f(T)")), number(get("bandwidth, f(T) applied"))])
        if not 0.7 <= get("bandwidth, f(T) applied") <= 1.4:
            leaving.append(f"{name} ({get('bandwidth, f(T) applied'):.3f} MHz)")
    out.append(table(["corner", "code", "27 C (MHz)", "no f(T) (MHz)", "f(T) applied (MHz)"],
                     body) + "\n")
    if leaving:
        out.append("The held code leaves 0.7 to 1.4 MHz at " + ", ".join(leaving) + ".\n")
    else:
        out.append("The held code keeps 0.7 to 1.4 MHz at every corner.\n")
    return "\n".join(out)


def conv_text(study, rows):
    gains = {name: budget.value(row, "gain") for name, row in rows.items()}
    locked = [c.name for c in study.corners if c.locked]
    least = min(locked, key=gains.get)
    place = sorted(locked, key=gains.get).index("ff_cold") + 1
    return ("## Conv rows at ff_cold\n\n"
            f"The least hand conversion gain of the locked corners is {gains[least]:.2f} dB at "
            f"{least}. ff_cold gives {gains['ff_cold']:.2f} dB, place {place} of "
            f"{len(locked)} from the least. The systematic I/Q difference is zero by hand at every "
            "corner, because both paths are the same circuit, and Q leads I by the figure in the "
            "corner table, so ff_cold is at its worst in no conv row.\n")


def startup_text(study):
    out = ["## Start-up charge\n",
           "Each node that must move at EN rising, with its capacitance, voltage step, current "
           "and time. The time is the charge over the current plus "
           f"{bias.SETTLE:.1f} time constants of any series resistance (the four R_b in "
           "parallel for the VG line). The bias line comes up "
           "first on the native injector. The VG line, the VCM line, the outputs and the Miller "
           "nodes then move together, and the baseband pole settles last.\n"]
    for name in ("tt", "ss_cold"):
        corner = next(c for c in study.corners if c.name == name)
        nodes, path = budget.startup(study, corner)
        out.append(f"### {name}\n")
        out.append(table(["node", "C (pF)", "step (V)", "current (uA)", "R (kohm)", "time (ns)"],
                         [[n.node, number(n.capacitance * 1e12), number(n.step),
                           number(n.current * 1e6, 1) if n.charge else "",
                           number(n.resistance / 1e3, 1) if n.resistance else "",
                           number(n.time * 1e9, 0)] for n in nodes]) + "\n")
        limit = study.limits["startup_short"].high
        out.append(f"The path sums to {path * 1e6:.2f} us against {limit:g} us for the short "
                   f"form and {study.limits['startup'].high:g} us for the row.\n")
    return "\n".join(out)


def noise_text(study, rows):
    typical = rows["tt"]
    noise = typical["noise"]
    return ("## Noise\n\n"
            "The input-referred density is the source's 100 ohm, R_in, Ron and Rf of both sides "
            "and the amplifier's own noise times ((R_in + Ron + 100 ohm + Rf)/Rf)^2. The "
            "amplifier's 1/f noise is the pair's and the loads' (the loads' times "
            "(gm_load/gm_pair)^2), with K from surfbaseband.sizing.flicker. The corner is A/B "
            "of S = B + A/f fitted from 1 kHz to 1 MHz with 1/S weights, as on the noise bench. "
            f"At tt the white floor is {noise['white'] * 1e9:.1f} nV/rtHz, of which the "
            f"resistors give {math.sqrt(noise['resistors']) * 1e9:.1f} nV/rtHz. The pair has "
            f"{study.draft.amplifier.reasons['pair_area']:.0f} um2 a side, and the loads run at "
            f"gm/ID = {typical['state'].points['load'].gm_id:.0f}.\n")


def model_text(study):
    return ("## Hand models\n\n"
            "The loop is the half circuit of one amplifier: the source and Ron, the mixer node, "
            "R_in, the input node with C_in, Rf and Cf, and two stages with their gm, output "
            "conductance and node capacitance from the tables, Cc between them, 0.5 pF and "
            f"{1e15 * 20e-15:.0f} fF of wiring on each node. It gives 0.874 MHz for the plan's "
            "single-pole 200 MHz amplifier with R_in = 5 kohm, Rf = 150 kohm and Cf = 1.06 pF, "
            "where the plan measured 0.875 MHz.\n\n"
            "The conversion gain comes from a model of both quads on the shared RF node with "
            "ideal switches of resistance Ron, 10 pF coupling and 2 x 50 ohm, solved period by "
            "period over one IF period with C_m and the mixer nodes' parasitics. With ideal "
            "amplifiers, R_in = 5 kohm and Rf/R_in = 30 it gives 23.6 dB at C_m = 0.2 pF and "
            "22.4 dB at 2 pF, where the plan measured 23.76 and 22.50 dB. The loop's own error "
            "at 200 kHz is applied on top. The gain row is sized "
            f"{design.GAIN_MARGIN} dB above its limit for the model's error.\n\n"
            "Known gaps: the tables stop at vds = 0.6 V and vgs = 1.26 V, so a saturated device "
            "above 0.6 V is read there and the on-switch above 1.26 V is read at 1.26 V (a higher "
            "Ron). The CMFB loop and the second stage's noise are not modelled. The flicker "
            f"coefficients come from {sum(len(v) for v in flicker.RECORDED.values())} "
            "single-device runs at tt and 27 C and move by about 25 % over the corners.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the sizing report")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    result = design.study(log=print)
    write(result, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
