# Kit hazards the benches rely on

import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_deck(name, folder):
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        pytest.fail(f"kit library {library} is missing")
    deck = (CASES / name).read_text().replace("{LIBRARY}", str(library))
    path = folder / name
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    print(done.stdout[-2000:])
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout


def test_xhigh_po_body_has_no_tempco(tmp_path):
    # the resistor filter applies the card's coefficient itself, which is right only while
    # ngspice leaves it out; a kit or simulator that applies it would count it twice
    output = run_deck("xhigh_po_tempco.sp", tmp_path)
    values = {float(t): float(r) for t, r in re.findall(r"temp (\S+) r = (\S+)", output)}
    print("resistance by temperature:", values)
    assert sorted(values) == [-40.0, 27.0, 85.0]
    assert 140e3 < values[27.0] < 155e3
    for temperature in (-40.0, 85.0):
        assert abs(values[temperature] / values[27.0] - 1) < 1e-3



def test_drawn_areas_reach_the_mos_card(tmp_path):
    # The kit's MOSFET cards default to zero drain and source areas, and its diode then runs on
    # the gate-edge sidewall alone. Every netlist writer gives the drawn areas
    # (surfbaseband.tech.sky130.junctions), which the card must take: measured here, the drawn
    # pfet's drain diode at 0.76 V forward carries about a ninth of the bare one's 22 uA. Both
    # currents flow into the drain, out of the drain source's + terminal.
    output = run_deck("mos_junction.sp", tmp_path)
    found = {name: float(value) for name, value in re.findall(r"^(\w+_a) = (\S+)$", output, re.M)}
    print(found)
    assert sorted(found) == ["bare_a", "drawn_a"]
    assert found["bare_a"] > 1e-6 and found["drawn_a"] > 1e-7
    assert found["drawn_a"] < 0.5 * found["bare_a"]
