# Resistor temperature factor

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
