# Block bench figures: bandwidth of both paths and the hand pole beside it

import json
import os
import sys
from pathlib import Path

from surfbaseband.measure import ota
from surfbaseband.measure.ota import MeasureError

# written by `make` from the sizing study beside the block's netlist
POLES = Path("build") / "spice" / "iq_mixer_tia_poles.json"
CODE = "code.txt"
PATH_FILES = {"i": "closed_i.txt", "q": "closed_q.txt"}


def read_poles(path, corner, code):
    """1/(2 pi Rf Cf) in Hz from the sizing at a corner and code, without f(T), as ngspice has it."""
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}; run make first") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    try:
        return float(record["poles_hz"][corner][str(code)])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{path}: no hand pole for corner {corner} and code {code}") from None


def read_code(folder):
    """The trim code that the deck wrote to code.txt, one of 0 to 7."""
    code = ota.read_assignments(Path(folder) / CODE, ("trim_code",))["trim_code"]
    if code != int(code) or not 0 <= code < 8:
        raise MeasureError(f"{folder}/{CODE}: trim code {code:g} is not one of 0 to 7")
    return int(code)


def measure_ac(folder, poles=POLES, corner=None):
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    code = read_code(folder)
    pole = read_poles(poles, corner, code)
    figures = [("trim_code", code), ("hand_mhz", pole / 1e6)]
    for path, name in PATH_FILES.items():
        freq, (response,) = ota.read_wrdata(Path(folder) / name, 1)
        gain_db, bandwidth = ota.closed_loop(freq, response, Path(folder) / name)
        figures += [("bw_mhz", bandwidth / 1e6), (f"bw_{path}_mhz", bandwidth / 1e6),
                    (f"gain_{path}_db", gain_db), (f"bw_ratio_{path}", bandwidth / pole)]
    return figures, []


MEASURES = {"ac": measure_ac}


def main(argv=None):
    return ota.command_line("block", MEASURES, argv)


if __name__ == "__main__":
    sys.exit(main())
