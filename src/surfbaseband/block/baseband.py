# Baseband netlist: bias, both amplifiers and their networks

PORTS = ["VDD", "VSS", "EN", "VCM", "VG", "MIP", "MIN", "MQP", "MQN",
         "BBIP", "BBIN", "BBQP", "BBQN", "PRE"]
BITS = 3


def trim_nets(code, out_p, out_n):
    """Bank terminals at a held code: a selected bank joins its output, the others sit at VSS."""
    if not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise ValueError(f"trim code {code!r} is outside 0 to {2 ** BITS - 1}")
    selected = [(code >> bit) & 1 for bit in range(BITS)]
    return ([out_p if bit else "VSS" for bit in selected]
            + [out_n if bit else "VSS" for bit in selected])


def netlist(code, name="baseband"):
    lines = [f"* {name}, written by surfbaseband.block.baseband at trim code {code}",
             f".subckt {name} {' '.join(PORTS)}",
             "xb VDD VSS EN VCM VG IBI IBQ inip inin inqp inqn PRE MIP MIN MQP MQN BBIP BBIN BBQP BBQN "
             "bias"]
    for path, mix_p, mix_n, out_p, out_n in (("i", "MIP", "MIN", "BBIP", "BBIN"),
                                            ("q", "MQP", "MQN", "BBQP", "BBQN")):
        ib = "IBI" if path == "i" else "IBQ"
        lines.append(f"xa{path} VDD VSS VCM {ib} in{path}p in{path}n {out_p} {out_n} "
                     f"{out_p} {out_n} ota")
        banks = " ".join(trim_nets(code, out_p, out_n))
        lines.append(f"xn{path} {mix_p} {mix_n} in{path}p in{path}n {out_p} {out_n} VSS {banks} "
                     "tia_network")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
