# Netlist of iq_mixer_tia: both switch quads, R_b on every LO pin, the bias, both amplifiers with
# their networks, and the trim switches

import re

from surfbaseband.block.network import resistor
from surfbaseband.primitives.switch_quad import switch_quad
from surfbaseband.sizing import fingers
from surfbaseband.tech import sky130 as tech

NAME = "iq_mixer_tia"
# the pin table of the architecture
PORTS = ["VDD", "VSS", "EN", "RFP", "RFN", "LOIP", "LOIN", "LOQP", "LOQN",
         "TRIM0", "TRIM1", "TRIM2", "BBIP", "BBIN", "BBQP", "BBQN"]
BITS = 3
# path: LO pins, mixer nodes, outputs, the bias's current line and amplifier inputs
PATHS = {"i": ("LOIP", "LOIN", "MIP", "MIN", "BBIP", "BBIN", "IBI"),
         "q": ("LOQP", "LOQN", "MQP", "MQN", "BBQP", "BBQN", "IBQ")}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.I)
PARAM = re.compile(r"^(\w+)=(\S+)$")


class TopError(ValueError):
    pass


def mos(name, d, g, s, b, size, kind):
    model, least_w, least_l = tech.model(kind)
    if size["w"] / size["nf"] < least_w - 1e-9 or size["l"] < least_l - 1e-9:
        raise TopError(f"{name}: {kind} has no model at {size}")
    return (f"X{name} {d} {g} {s} {b} {model} w={size['w']:g} l={size['l']:g} nf={size['nf']} "
            f"{tech.junctions(size['w'], size['nf'])}")


def trim(path, out_p, out_n):
    """Select and hold switches of every bank of one path, on the bank terminals t<path><side><bit>.

    A selected bank's bottom plate joins its output through the select switch, on TRIMk; an
    unselected one is held at VSS by the hold switch, on the bit's inverse.
    """
    lines = []
    for side, out in (("p", out_p), ("n", out_n)):
        for bit in range(BITS):
            bank = f"t{path}{side}{bit}"
            lines.append(mos(f"swsel{path}{side}{bit}", bank, f"TRIM{bit}", out, "VSS",
                             fingers.TRIM_SWITCH, "nfet_01v8_lvt"))
            lines.append(mos(f"swhold{path}{side}{bit}", bank, f"trimb{bit}", "VSS", "VSS",
                             fingers.TRIM_HOLD, "nfet_01v8_lvt"))
    return lines


def inverters():
    lines = []
    for bit in range(BITS):
        lines.append(mos(f"invn{bit}", f"trimb{bit}", f"TRIM{bit}", "VSS", "VSS",
                         fingers.INVERTER_N, "nfet_01v8_lvt"))
        lines.append(mos(f"invp{bit}", f"trimb{bit}", f"TRIM{bit}", "VDD", "VDD",
                         fingers.INVERTER_P, "pfet_01v8_lvt"))
    return lines


def netlist(design):
    """The block as a .subckt after the switch quad's own cells; the bias, ota and tia_network
    cells are their own netlists."""
    if len(design.cf_trim_units) != BITS:
        raise TopError(f"{NAME}: {BITS} trim banks expected, got {design.cf_trim_units}")
    if design.rb_units < 1:
        raise TopError(f"{NAME}: R_b needs at least one unit")
    quad = switch_quad(design.switch_w, design.switch_l, design.switch_nf)
    lines = [f"* {NAME}, written by surfbaseband.block.top from the sizing",
             f".subckt {NAME} {' '.join(PORTS)}",
             "xb VDD VSS EN VCM VG IBI IBQ inip inin inqp inqn PRE MIP MIN MQP MQN BBIP BBIN BBQP BBQN "
             "bias"]
    for path, (lo_p, lo_n, mix_p, mix_n, out_p, out_n, current) in PATHS.items():
        lines.append(f"xq{path} RFP RFN {lo_p} {lo_n} {mix_p} {mix_n} VSS {quad.name}")
        for pin in (lo_p, lo_n):
            ends = [pin] + [f"{pin.lower()}_{unit}" for unit in range(1, design.rb_units)] + ["VG"]
            for unit in range(design.rb_units):
                lines.append(resistor(f"rb{pin.lower()}{unit}", ends[unit], ends[unit + 1],
                                      design.rb_w, design.rb_l))
        lines.append(f"xa{path} VDD VSS VCM {current} in{path}p in{path}n {out_p} {out_n} "
                     f"{out_p} {out_n} ota")
        banks = " ".join(f"t{path}{side}{bit}" for side in "pn" for bit in range(BITS))
        lines.append(f"xn{path} {mix_p} {mix_n} in{path}p in{path}n {out_p} {out_n} VSS {banks} "
                     "tia_network")
        lines += trim(path, out_p, out_n)
    lines += inverters()
    lines.append(f".ends {NAME}")
    return quad.to_spice() + "\n" + "\n".join(lines) + "\n"


def row_dummies(design):
    """Single-finger dummies that the layout adds at both ends of each amplifier's matched rows,
    which the schematic does not hold; the device budget counts them."""
    rows = {entry["row"] for role, entry in design.ota.items()
            if isinstance(entry, dict) and entry.get("row")}
    return fingers.PATHS * len(rows) * fingers.ROW_DUMMIES


def subckts(texts):
    """Every .subckt of the texts as name: (ports, instance lines)."""
    found = {}
    for text in texts:
        current = None
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            match = SUBCKT.match(line.strip())
            if match:
                if current is not None:
                    raise TopError(f"line {number}: .subckt {match[1]} inside {current}")
                current = match[1]
                if current in found:
                    raise TopError(f".subckt {current} is written twice")
                found[current] = (match[2].split(), [])
            elif words[0].lower() == ".ends":
                if current is None:
                    raise TopError(f"line {number}: .ends outside a .subckt")
                current = None
            elif current is not None:
                found[current][1].append(words)
        if current is not None:
            raise TopError(f".subckt {current} has no .ends")
    return found


def expand(texts, top=NAME):
    """MOSFET fingers, res_xhigh_po units and MiM units of the top cell, every instance expanded.

    An instance must name a kit device or a .subckt of the texts; a multiplier on a .subckt of
    our own is refused, because ngspice can drop it.
    """
    cells = subckts(texts)
    mosfets = {model for model, _, _ in tech.MODELS.values()}
    resistors = set(tech.XHIGH_PO_MODELS.values())
    counts = {"fingers": 0, "resistors": 0, "mims": 0}

    def walk(name, trail):
        if name not in cells:
            raise TopError(f"{' / '.join(trail)}: no .subckt {name}")
        if name in trail:
            raise TopError(f"{' / '.join(trail)}: {name} instantiates itself")
        for words in cells[name][1]:
            if not words[0].upper().startswith("X"):
                raise TopError(f"{name}: {words[0]} is not a subcircuit instance")
            params = dict(PARAM.match(word).groups() for word in words[1:] if PARAM.match(word))
            nodes = [word for word in words[1:] if not PARAM.match(word)]
            model = nodes[-1]
            if model in mosfets:
                nf = params.get("nf", "1")
                if not nf.isdigit() or int(nf) < 1:
                    raise TopError(f"{name}/{words[0]}: nf={nf} is not a whole number of fingers")
                counts["fingers"] += int(nf)
            elif model in resistors:
                counts["resistors"] += 1
            elif model == tech.MIM_MODEL:
                counts["mims"] += 1
            else:
                if "m" in params:
                    raise TopError(f"{name}/{words[0]}: m= on the .subckt {model}")
                walk(model, trail + [name])

    walk(top, [])
    return counts
