# Feedback network of one path

from surfbaseband.primitives.res_array import xhigh_po_model
from surfbaseband.tech import sky130 as tech

# Each side's feedback runs from one output to the opposite input (OUTP to INN). The trim banks'
# bottom plates are ports, so that the testbench or the trim switches choose the code.
PORTS = ["MP", "MN", "INP", "INN", "OUTP", "OUTN", "VSS",
         "T0P", "T1P", "T2P", "T0N", "T1N", "T2N"]
SIDES = {"P": ("MP", "INP", "OUTN"), "N": ("MN", "INN", "OUTP")}
# the trim bank of the side whose Cf hangs on OUTP is named P, the one on OUTN is named N
BANK_SIDE = {"N": "P", "P": "N"}


class NetworkError(ValueError):
    pass


def resistor(name, a, b, w, l):
    return f"X{name} {a} {b} VSS {xhigh_po_model(w)} l={l:g}"


def mim(name, top, bottom, w):
    return f"X{name} {top} {bottom} {tech.MIM_MODEL} w={w:g} l={w:g}"


def netlist(design, name="tia_network"):
    """R_in, Rf, Cf with its three trim banks, C_in and C_m of one path, as a .subckt.

    Every unit is its own instance. Resistor bodies sit on VSS.
    """
    if design.rf_units < 1 or design.r_in_units < 1:
        raise NetworkError(f"{name}: a resistor needs at least one unit")
    if len(design.cf_trim_units) != 3:
        raise NetworkError(f"{name}: three trim banks expected, got {design.cf_trim_units}")
    lines = [f"* {name}, written by surfbaseband.block.network from the sizing",
             f".subckt {name} {' '.join(PORTS)}"]
    for side, (mixer, amp_in, amp_out) in SIDES.items():
        bank = BANK_SIDE[side]

        # R_in from the mixer node to the amplifier input
        nodes = [mixer] + [f"rin{side.lower()}{k}" for k in range(1, design.r_in_units)] + [amp_in]
        for k in range(design.r_in_units):
            lines.append(resistor(f"rin{side.lower()}{k}", nodes[k], nodes[k + 1],
                                  design.r_in_w, design.r_in_l))

        # Rf from the opposite output back to the input
        nodes = [amp_out] + [f"rf{side.lower()}{k}" for k in range(1, design.rf_units)] + [amp_in]
        for k in range(design.rf_units):
            lines.append(resistor(f"rf{side.lower()}{k}", nodes[k], nodes[k + 1],
                                  design.rf_w, design.rf_l))

        # Cf, top plates on the input, the fixed part's bottom plates on the output
        for k in range(design.cf_fixed_units):
            lines.append(mim(f"cf{side.lower()}{k}", amp_in, amp_out, design.cf_unit_w))
        for bit, units in enumerate(design.cf_trim_units):
            for k in range(units):
                lines.append(mim(f"ct{side.lower()}{bit}_{k}", amp_in, f"T{bit}{bank}",
                                 design.cf_unit_w))

        # C_in at the input
        for k in range(design.cin_extra_units):
            lines.append(mim(f"cin{side.lower()}{k}", amp_in, "VSS", design.cin_unit_w))

    # C_m across the mixer nodes
    lines.append(mim("cm", "MP", "MN", design.cm_w))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
