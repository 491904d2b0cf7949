# Resistor temperature factor

import math
import re

# res_xhigh_po body coefficients of the kit's combined card (model resbody, tnom = 25)
TC1_BASE = -1.47e-3
TC1_PER_OHM = -5e-7
TC2 = 2.7e-6
TNOM = 25.0
SHEET = {"low": 1700.0, "typical": 2000.0, "high": 2300.0}


class TempcoError(ValueError):
    pass


def factor(temp, sheet):
    """The card's f(T) of a res_xhigh_po body at its sheet resistance, against tnom."""
    if not isinstance(sheet, (int, float)) or not 1000.0 <= sheet <= 3000.0:
        raise TempcoError(f"sheet resistance {sheet!r} ohm/sq is outside 1000 to 3000")
    if not isinstance(temp, (int, float)) or not -55.0 <= temp <= 150.0:
        raise TempcoError(f"temperature {temp!r} C is outside -55 to 150")
    tc1 = TC1_BASE + TC1_PER_OHM * sheet
    step = temp - TNOM
    return 1.0 + tc1 * step + TC2 * step * step


def against_27(temp, sheet):
    """The body at temp over the same body at 27 C, which is what a die trimmed at 27 C sees."""
    return factor(temp, sheet) / factor(27.0, sheet)


def corner_sheet(res):
    """Sheet resistance of a corner's res setting ('low', 'high', or None for typical)."""
    key = res or "typical"
    if key not in SHEET:
        raise TempcoError(f"unknown resistor corner {res!r}")
    return SHEET[key]


# res_xhigh_po instances and their length, in a SPICE netlist
XHIGH_PO = re.compile(r"(?<![\w])sky130_fd_pr__res_xhigh_po(?:_\d+p\d+)?(?![\w])", re.I)
LENGTH = re.compile(r"(?<![\w.])l\s*=\s*(\S+)", re.I)
VALUE = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)


def scaled_length(text, factor):
    match = VALUE.fullmatch(text)
    if not match or float(match[1]) <= 0:
        raise TempcoError(f"cannot read the length l={text}")
    return f"{float(match[1]) * factor:.9g}{match[2] or ''}"


def scale_netlist(text, factor):
    """The netlist with the l= of every res_xhigh_po instance multiplied by factor."""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) \
            or not math.isfinite(factor) or factor <= 0:
        raise TempcoError(f"length factor {factor!r} is not a positive number")
    lines = text.splitlines(keepends=True)
    units = 0
    start = 0
    while start < len(lines):
        # gather the instance and its continuation lines
        end = start + 1
        while end < len(lines) and lines[end].lstrip().startswith("+"):
            end += 1
        if lines[start].lstrip()[:1] in ("x", "X") and XHIGH_PO.search("".join(lines[start:end])):
            # find exactly one l= among them
            found = [(index, match) for index in range(start, end)
                     for match in LENGTH.finditer(lines[index])]
            if len(found) != 1:
                name = lines[start].split()[0]
                raise TempcoError(f"{name} has {len(found)} l= parameters, not one")
            index, match = found[0]
            line = lines[index]
            lines[index] = line[:match.start(1)] + scaled_length(match[1], factor) + line[match.end(1):]
            units += 1
        start = end
    if not units:
        raise TempcoError("the netlist holds no res_xhigh_po instance")
    return "".join(lines)


def filter_netlist(text, temp, sheet):
    return scale_netlist(text, factor(temp, sheet))
