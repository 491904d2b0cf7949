# Amplifier benches run straight in ngspice

import os
import re
import subprocess
from pathlib import Path

import pytest

from surfbaseband.block import network, ota
from surfbaseband.sizing import design

ROOT = Path(__file__).resolve().parents[1]
COMBINED = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined")
CORNERS = {"tt": ("tt", 1.2, 27, None), "ss_cold": ("ss", 1.14, -40, "high")}


def header(corner):
    """The kit's models at a corner, as signoff writes them."""
    process, vdd, temp, rc = CORNERS[corner]
    sheet = rc or "nom"
    pair = f"res_{rc or 'typical'}__cap_{rc or 'typical'}"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
             f".include {COMBINED}/continuous/parameters_res_{sheet}.spice",
             f".include {COMBINED}/continuous/parameters_cap_{sheet}.spice"]
    lines += [f".include {COMBINED}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{pair}.spice",
              f".include {COMBINED}/rescap/{pair}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def cells():
    if not os.environ.get("PDK_ROOT") or not COMBINED.is_dir():
        pytest.fail(f"the kit's models are missing: PDK_ROOT is {os.environ.get('PDK_ROOT')!r}")
    print("sizing the block on the committed tables")
    sizes = design.size()
    return ota.netlist(sizes.ota) + network.netlist(sizes)


def run(folder, corner, cells, deck, edit=None):
    text = (ROOT / "benches" / deck).read_text()
    title, body = text.split("\n", 1)
    if edit:
        body = edit(body)
    (folder / "run.sp").write_text("\n".join([title, header(corner), cells, body]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    print(f"ngspice {deck} at {corner}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    return done.stdout + done.stderr


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def test_operating_point_at_ss_cold(tmp_path, cells):
    log = run(tmp_path, "ss_cold", cells, "ota_op.sp")
    found = figures(log)
    print(found)
    assert abs(found["out_cm_error_mv"]) < 20
    assert (tmp_path / "devices.txt").is_file()


def test_spurious_operating_point_stops_the_run(tmp_path, cells):
    # The resistor bodies' spurious solution put the inputs near 40 V at ss_cold (found with an
    # earlier amplifier, with the solver started at 0.45 V and gmin stepping skipped). The
    # current amplifier no longer lands there, so a source holds one input at 40 V instead.
    def plant(body):
        return body.replace("xdut vddamp 0 vcm", "vforce inp 0 40\nxdut vddamp 0 vcm")
    log = run(tmp_path, "ss_cold", cells, "ota_op.sp", plant)
    print(log[-600:])
    assert "Error: spurious operating point" in log
    assert not (tmp_path / "devices.txt").exists()
    assert "out_cm_error_mv" not in figures(log)


def test_operating_point_just_inside_passes(tmp_path, cells):
    # an input held 1.4 V from VCM stays inside the guard's 1.5 V
    def plant(body):
        return body.replace("xdut vddamp 0 vcm", "vforce inp vcm 1.4\nxdut vddamp 0 vcm")
    log = run(tmp_path, "tt", cells, "ota_op.sp", plant)
    assert "Error: spurious operating point" not in log
    assert "out_cm_error_mv" in figures(log)


def test_operating_point_just_past_stops(tmp_path, cells):
    def plant(body):
        return body.replace("xdut vddamp 0 vcm", "vforce inp vcm 1.6\nxdut vddamp 0 vcm")
    log = run(tmp_path, "tt", cells, "ota_op.sp", plant)
    assert "Error: spurious operating point" in log


def test_planted_current_moves_the_common_mode_by_di_over_2g(tmp_path, cells):
    # 1 uA drawn out of the first-stage output x_p must move the output common mode up by
    # dI / (2 G): half of it is common to both outputs, and the CMFB takes it up by steering less
    # load. 25 % catches a factor of 2 in G, and the sign a CMFB that steers the wrong way.
    from surfbaseband.sizing import cm_mismatch
    expected = cm_mismatch.hand().shift(1e-6)
    (tmp_path / "base").mkdir()
    (tmp_path / "plant").mkdir()
    base = figures(run(tmp_path / "base", "tt", cells, "ota_op.sp"))["out_cm_error_mv"]
    planted = cells.replace(".ends ota", "iplant x_p VSS 1u\n.ends ota", 1)
    assert planted != cells
    moved = figures(run(tmp_path / "plant", "tt", planted, "ota_op.sp"))["out_cm_error_mv"]
    shift = (moved - base) * 1e-3
    print(f"shift {shift * 1e3:.2f} mV, dI / 2G {expected * 1e3:.2f} mV")
    assert shift > 0
    assert abs(shift / expected - 1) < 0.25
