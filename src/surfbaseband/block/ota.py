# Amplifier netlist

from surfbaseband.sizing import ota as sizing
from surfbaseband.tech import sky130 as tech

PORTS = ["VDD", "VSS", "VCM", "IBIAS", "INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN"]

# terminals of every role: drain, gate, source, body (a MiM: top, bottom)
TERMINALS = {
    "bias": ("IBIAS", "IBIAS", "VDD", "VDD"),
    "tail": ("tail", "IBIAS", "VDD", "VDD"),
    "in_p": ("x_p", "INP", "tail", "tail"),
    "in_n": ("x_n", "INN", "tail", "tail"),
    "load_cm_p": ("x_p", "cmc", "VSS", "VSS"),
    "load_cm_n": ("x_n", "cmc", "VSS", "VSS"),
    "load_fixed_p": ("x_p", "nb", "VSS", "VSS"),
    "load_fixed_n": ("x_n", "nb", "VSS", "VSS"),
    "fixed_source": ("tr", "IBIAS", "VDD", "VDD"),
    "fixed_replica_p": ("nb", "INP", "tr", "tr"),
    "fixed_replica_n": ("nb", "INN", "tr", "tr"),
    "fixed_diode": ("nb", "nb", "VSS", "VSS"),
    "lift_p": ("x_p", "IBIAS", "VDD", "VDD"),
    "lift_n": ("x_n", "IBIAS", "VDD", "VDD"),
    "out_p": ("OUTP", "x_p", "VSS", "VSS"),
    "out_n": ("OUTN", "x_n", "VSS", "VSS"),
    "src_p": ("OUTP", "IBIAS", "VDD", "VDD"),
    "src_n": ("OUTN", "IBIAS", "VDD", "VDD"),
    "cm_tail_p": ("ct_p", "IBIAS", "VDD", "VDD"),
    "cm_tail_n": ("ct_n", "IBIAS", "VDD", "VDD"),
    "cm_sense_p": ("cmc", "SENSEP", "ct_p", "ct_p"),
    "cm_ref_p": ("cmr", "VCM", "ct_p", "ct_p"),
    "cm_sense_n": ("cmc", "SENSEN", "ct_n", "ct_n"),
    "cm_ref_n": ("cmr", "VCM", "ct_n", "ct_n"),
    "cm_diode_sense": ("cmc", "cmc", "VSS", "VSS"),
    "cm_diode_ref": ("cmr", "cmr", "VSS", "VSS"),
    "cc_p": ("x_p", "OUTP"),
    "cc_n": ("x_n", "OUTN"),
    "cx_p": ("x_p", "OUTN"),
    "cx_n": ("x_n", "OUTP"),
}

# Short instance names, because ngspice's `show` cuts a device's path at 21 characters and the
# operating-point bench names the device with the least saturation margin.
SHORT = {
    "bias": "bias", "tail": "tail", "in_p": "inp", "in_n": "inn",
    "load_cm_p": "ldcp", "load_cm_n": "ldcn", "load_fixed_p": "ldfp", "load_fixed_n": "ldfn",
    "fixed_source": "fsrc", "fixed_replica_p": "frpp", "fixed_replica_n": "frpn",
    "fixed_diode": "fdio",
    "lift_p": "lifp", "lift_n": "lifn", "out_p": "outp", "out_n": "outn", "src_p": "srcp", "src_n": "srcn",
    "cm_tail_p": "cmtp", "cm_tail_n": "cmtn", "cm_sense_p": "cmsp", "cm_ref_p": "cmrp",
    "cm_sense_n": "cmsn", "cm_ref_n": "cmrn", "cm_diode_sense": "cmds", "cm_diode_ref": "cmdr",
    "cc_p": "ccp", "cc_n": "ccn", "cx_p": "cxp", "cx_n": "cxn",
}


class NetlistError(ValueError):
    pass


def device_line(name, entry, nets):
    kind = entry["kind"]
    if kind == "cap_mim_m3_1":
        return f"X{name} {' '.join(nets)} {tech.MIM_MODEL} w={entry['w']:g} l={entry['l']:g}"
    model, least_w, least_l = tech.model(kind)
    w, l, nf = entry["w"], entry["l"], entry["nf"]
    if nf < 1 or w / nf < least_w - 1e-9 or l < least_l - 1e-9:
        raise NetlistError(f"{name}: {kind} has no model at w={w:g} l={l:g} nf={nf}")
    return f"X{name} {' '.join(nets)} {model} w={w:g} l={l:g} nf={nf} {tech.junctions(w, nf)}"


def netlist(entries, name="ota"):
    """The amplifier as a .subckt, every unit its own instance and no multiplier."""
    roles = {role: entry for role, entry in entries.items() if role != "topology"}
    if entries.get("topology") != sizing.TOPOLOGY:
        raise NetlistError(f"{name}: topology {entries.get('topology')!r}, "
                           f"{sizing.TOPOLOGY!r} expected")
    missing = sorted(set(TERMINALS) - set(roles))
    extra = sorted(set(roles) - set(TERMINALS))
    if missing or extra:
        raise NetlistError(f"{name}: roles missing {missing}, unknown {extra}")
    lines = [f"* {name}, written by surfbaseband.block.ota from the sizing",
             f".subckt {name} {' '.join(PORTS)}"]
    for role, nets in TERMINALS.items():
        entry = roles[role]
        count = entry["count"]
        if not isinstance(count, int) or count < 1:
            raise NetlistError(f"{name}/{role}: count must be a whole number of at least 1")
        for index in range(count):
            instance = SHORT[role] if count == 1 else f"{SHORT[role]}{index}"
            lines.append(device_line(instance, entry, nets))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
