# Resistor temperature factor tests

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from surfbaseband.measure import tempco_bench
from surfbaseband.sizing.tempco import (TempcoError, against_27, corner_sheet, factor,
                                        filter_netlist, scale_netlist)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
UNIT = (CASES / "xhigh_po_unit.spice").read_text()
KIT_FILES = {"low": ("low", "low"), "typical": ("nom", "typical"), "high": ("high", "high")}


@pytest.mark.parametrize("temp, sheet, hand", [
    # 1 + tc1 (T - 25) + tc2 (T - 25)^2, tc1 = -1.47e-3 - 5e-7 Rs, worked by hand
    (85.0, 1700.0, 1 - 2.32e-3 * 60 + 2.7e-6 * 3600),
    (85.0, 2000.0, 1 - 2.47e-3 * 60 + 2.7e-6 * 3600),
    (85.0, 2300.0, 1 - 2.62e-3 * 60 + 2.7e-6 * 3600),
    (-40.0, 1700.0, 1 + 2.32e-3 * 65 + 2.7e-6 * 4225),
    (-40.0, 2000.0, 1 + 2.47e-3 * 65 + 2.7e-6 * 4225),
    (-40.0, 2300.0, 1 + 2.62e-3 * 65 + 2.7e-6 * 4225),
    (25.0, 2000.0, 1.0),
])
def test_factor_against_hand(temp, sheet, hand):
    value = factor(temp, sheet)
    print(f"f({temp} C, {sheet} ohm/sq) = {value:.5f}, hand {hand:.5f}")
    assert value == pytest.approx(hand, rel=1e-9)


def test_corner_ratios_of_the_plan():
    # a die trimmed at 27 C: 1.188 times at -40 C with high R, 0.875 times at 85 C with low R
    cold, hot = against_27(-40.0, 2300.0), against_27(85.0, 1700.0)
    print(f"cold high R {cold:.4f}, hot low R {hot:.4f}")
    assert cold == pytest.approx(1.188, abs=0.001)
    assert hot == pytest.approx(0.875, abs=0.001)
    assert cold > 1 > hot


def test_sense_of_the_coefficient():
    # the body falls as it warms, and falls faster at higher sheet resistance
    assert factor(85.0, 2000.0) < factor(27.0, 2000.0) < factor(-40.0, 2000.0)
    assert factor(85.0, 2300.0) < factor(85.0, 1700.0)
    assert factor(-40.0, 2300.0) > factor(-40.0, 1700.0)


@pytest.mark.parametrize("res, sheet", [("low", 1700.0), ("high", 2300.0), (None, 2000.0)])
def test_corner_sheet(res, sheet):
    assert corner_sheet(res) == sheet


@pytest.mark.parametrize("temp, sheet", [
    (85.0, 999.0), (85.0, 3001.0), (-56.0, 2000.0), (151.0, 2000.0), ("hot", 2000.0),
    (85.0, None),
])
def test_garbled_input_stops(temp, sheet):
    with pytest.raises(TempcoError) as error:
        factor(temp, sheet)
    print(error.value)


def test_unknown_corner_stops():
    with pytest.raises(TempcoError, match="medium"):
        corner_sheet("medium")


# write the kit header as signoff does, at process tt
def write_header(folder, res, temp):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined")
    if not kit.is_dir():
        pytest.fail(f"kit {kit} is missing")
    parameters, rescap = KIT_FILES[res]
    files = ["continuous/parameters_fet_tt.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += ["corners/tt.spice", "corners/tt/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f"* tt, res {res}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    lines += [f".include {kit / name}" for name in files]
    lines += [".option seed=1", f".temp {temp:g}", ".param vdd=1.2"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def unit_resistance(folder, res, temp, netlist):
    folder.mkdir()
    header = write_header(folder, res, temp).read_text()
    deck = tempco_bench.compose((CASES / "xhigh_po_unit.sp").read_text(), header, netlist)
    figures = dict(tempco_bench.simulate(folder, deck))
    print(f"{folder.name}: res {res}, {temp:g} C, unit {float(figures['unit_r']):.1f} ohm")
    return float(figures["unit_r"])


@pytest.mark.parametrize("res", ["low", "typical", "high"])
@pytest.mark.parametrize("temp", [85.0, -40.0])
def test_filtered_unit_follows_the_card(tmp_path, res, temp):
    sheet = corner_sheet(None if res == "typical" else res)
    plain = unit_resistance(tmp_path / "plain", res, temp, UNIT)
    filtered = unit_resistance(tmp_path / "filtered", res, temp, filter_netlist(UNIT, temp, sheet))
    card = factor(temp, sheet)
    print(f"res {res} at {temp:g} C: simulated {filtered / plain:.5f}, card {card:.5f}")
    assert 40e3 < plain < 100e3
    assert filtered / plain == pytest.approx(card, rel=0.01)


def test_forced_factor_reaches_the_body(tmp_path):
    plain = unit_resistance(tmp_path / "plain", "typical", 27.0, UNIT)
    scaled = unit_resistance(tmp_path / "scaled", "typical", 27.0, scale_netlist(UNIT, 1.2))
    print(f"forced 1.2: simulated {scaled / plain:.5f}")
    assert scaled / plain == pytest.approx(1.2, rel=0.01)


@pytest.mark.parametrize("text, scale, says", [
    (UNIT, 0.0, "not a positive"),
    (UNIT, -0.9, "not a positive"),
    (UNIT, math.nan, "not a positive"),
    (UNIT, math.inf, "not a positive"),
    (UNIT, True, "not a positive"),
    ("Xr0 a b sub sky130_fd_pr__res_xhigh_po_0p69 mult=1\n", 0.9, "0 l="),
    ("Xr0 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=2 l=3\n", 0.9, "2 l="),
    (".subckt x a b\nR1 a b 1k\n.ends\n", 0.9, "no res_xhigh_po"),
    ("", 0.9, "no res_xhigh_po"),
    ("Xr0 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=2x0\n", 0.9, "l=2x0"),
    ("Xr0 a b sub sky130_fd_pr__res_xhigh_po_0p69 l={len}\n", 0.9, "l={len}"),
    ("Xr0 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=-20\n", 0.9, "l=-20"),
    ("Xr0 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=0\n", 0.9, "l=0"),
])
def test_filter_limits_stop(text, scale, says):
    with pytest.raises(TempcoError, match=re.escape(says)) as error:
        scale_netlist(text, scale)
    print(f"factor {scale!r}: {error.value}")


def test_just_inside_the_limits():
    # the smallest positive length and factor still go through
    text = scale_netlist("Xr0 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=1e-3\n", 1e-6)
    print(text.strip())
    assert text == "Xr0 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=1e-09\n"


def test_netlist_lines_kept_or_scaled():
    original = (CASES / "tempco_filter.spice").read_text()
    scaled = scale_netlist(original, 0.5)
    changed = {before: after for before, after in zip(original.splitlines(keepends=True),
                                                      scaled.splitlines(keepends=True))
               if before != after}
    for before, after in changed.items():
        print(f"{before.rstrip()}  ->  {after.rstrip()}")
    assert len(scaled.splitlines()) == len(original.splitlines())
    assert changed == {
        "Xrinp0 MP rinp1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=12.84\n":
            "Xrinp0 MP rinp1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=6.42\n",
        "Xrfp0 OUTN rfp1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=27.2\n":
            "Xrfp0 OUTN rfp1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=13.6\n",
        "XRFP1 rfp1 INP VSS SKY130_FD_PR__RES_XHIGH_PO_1P41 mult=1 L=27.2 m=1\n":
            "XRFP1 rfp1 INP VSS SKY130_FD_PR__RES_XHIGH_PO_1P41 mult=1 L=13.6 m=1\n",
        "+ l = 4.5u\n": "+ l = 2.25u\n",
        "Xrt1 rfp1 INP VSS sky130_fd_pr__res_xhigh_po_2p85 l=1.5e1\tmult=1\n":
            "Xrt1 rfp1 INP VSS sky130_fd_pr__res_xhigh_po_2p85 l=7.5\tmult=1\n",
    }


def test_continuation_line_and_line_ends():
    text = "Xr0 a b\r\n+ sub sky130_fd_pr__res_xhigh_po_0p69\r\n+ mult=1 l=20\r\nR1 a b l=20\r\n"
    scaled = scale_netlist(text, 0.75)
    print(repr(scaled))
    assert scaled == "Xr0 a b\r\n+ sub sky130_fd_pr__res_xhigh_po_0p69\r\n+ mult=1 l=15\r\nR1 a b l=20\r\n"


def test_code_follows_the_deck_params():
    deck = ("title\n.param code=0\n+ ibias=10u\n.subckt a x\n.param inner=1\n.ends\nv1 a 0 1\n"
            ".control\n.param late=1\n.endc\n.end\n")
    text = tempco_bench.compose(deck, "* header", "* cells\n", code=5)
    print(text)
    assert text.splitlines()[:6] == ["title", "* header", "* cells", ".param code=0", "+ ibias=10u",
                                     ".param code=5"]
    assert tempco_bench.compose("title\nv1 a 0 1\n.end\n", "", "", code=2).splitlines()[3] == \
        ".param code=2"


# run the command module under a fake signoff environment
def run_bench(tmp_path, deck="xhigh_po_unit.sp", drop=(), extra=(), **settings):
    folder = tmp_path / "run"
    folder.mkdir()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(UNIT)
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(PYTHONPATH=str(ROOT / "src"), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="ss_hot",
               SIGNOFF_TEMP="85", SIGNOFF_HEADER=str(write_header(tmp_path, "low", 85.0)),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_SEED="")
    env.update(settings)
    for name in drop:
        env.pop(name)
    command = [sys.executable, "-m", "surfbaseband.measure.tempco_bench", str(CASES / deck), *extra]
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    print(f"exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_bench_prints_figure_and_factor(tmp_path):
    done = run_bench(tmp_path, extra=["--code", "5", "--post", "echo post_seen = 1; ls $SIGNOFF_DIR"])
    assert done.returncode == 0
    found = figures(done.stdout)
    assert 40e3 < found["unit_r"] < 100e3
    assert found["code_seen"] == 5
    assert found["tempco_factor"] == pytest.approx(factor(85.0, 1700.0), abs=1e-6)
    assert found["post_seen"] == 1
    assert "tempco.log" in done.stdout
    assert "l=17.4" in (tmp_path / "run" / "tempco.sp").read_text()


@pytest.mark.parametrize("case, says", [
    ({"drop": ["SIGNOFF_NETLIST"]}, "SIGNOFF_NETLIST not set"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "cannot read the netlist"),
    ({"SIGNOFF_CORNER": "medium_warm"}, "medium_warm"),
    ({"SIGNOFF_RES": "high"}, "SIGNOFF_RES"),
    ({"deck": "xhigh_po_broken.sp"}, "xhigh_missing"),
    ({"extra": ["--post", "exit 3"]}, "exited with 3"),
])
def test_bench_stops(tmp_path, case, says):
    done = run_bench(tmp_path, **case)
    assert done.returncode != 0
    assert says in done.stderr


@pytest.mark.parametrize("figures", [[], [("trim_code", "2"), ("trim_code", "3")],
                                     [("trim_code", "8")], [("trim_code", "2.5")],
                                     [("trim_code", "two")]])
def test_search_without_one_whole_code_fails(figures):
    from surfbaseband.measure import tempco_bench
    with pytest.raises(tempco_bench.BenchError):
        tempco_bench.searched_code(figures, "search")


def test_search_gives_its_code():
    from surfbaseband.measure import tempco_bench
    assert tempco_bench.searched_code([("g0", "30"), ("trim_code", "7.000000e+00")], "search") == 7


def test_code_and_search_together_fail(tmp_path, monkeypatch):
    from surfbaseband.measure import tempco_bench
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "h")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "n")), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    (tmp_path / "h").write_text("* header\n")
    (tmp_path / "n").write_text("* netlist\n")
    (tmp_path / "d.sp").write_text("title\n.end\n")
    with pytest.raises(tempco_bench.BenchError, match="not both"):
        tempco_bench.run(str(tmp_path / "d.sp"), code=2, search=True)


# first code of the search from the hand poles
def write_poles(path, poles, corner="ss_hot"):
    path.write_text(json.dumps({"generator": "test", "poles_hz": {corner: poles}}))
    return path


def test_first_guess_is_the_hand_pole_nearest_the_target(tmp_path):
    from surfbaseband.measure import tempco_bench
    falling = {str(code): 1.40e6 - 0.1e6 * code for code in range(8)}  # 1.40 down to 0.70 MHz
    poles = write_poles(tmp_path / "poles.json", falling)
    assert tempco_bench.first_guess("ss_hot", 1.0, poles) == 4  # 1.00 MHz
    # the netlist's resistors scaled by 1.1 move every pole down by 1.1: 1.10 MHz / 1.1 is nearest
    assert tempco_bench.first_guess("ss_hot", 1.1, poles) == 3


@pytest.mark.parametrize("low, high", [(0.985e6, 0.996e6), (0.996e6, 0.985e6)])
def test_first_guess_picks_the_nearer_in_both_orders(tmp_path, low, high):
    from surfbaseband.measure import tempco_bench
    poles = {str(code): 2e6 for code in range(8)}
    poles["2"], poles["5"] = low, high
    guess = tempco_bench.first_guess("ss_hot", 1.0, write_poles(tmp_path / "poles.json", poles))
    # 0.985 MHz lies 5 kHz from the target and 0.996 MHz 6 kHz
    assert guess == (2 if low == 0.985e6 else 5)


@pytest.mark.parametrize("text, says", [
    (None, "run make first"),
    ("not json", "not JSON"),
    (json.dumps({"poles_hz": {"tt": {str(code): 1e6 for code in range(8)}}}), "ss_hot"),
    (json.dumps({"poles_hz": {"ss_hot": {str(code): 1e6 for code in range(7)}}}), "code 7"),
])
def test_first_guess_without_poles_fails(tmp_path, text, says):
    from surfbaseband.measure import tempco_bench
    path = tmp_path / "poles.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(tempco_bench.BenchError, match=says):
        tempco_bench.first_guess("ss_hot", 1.0, path)


def test_start_follows_the_deck_params_after_the_code():
    deck = "title\n.param code=-1 start=3\nv1 a 0 1\n.end\n"
    lines = tempco_bench.compose(deck, "", "", code=5, start=7).splitlines()
    assert lines[3:6] == [".param code=-1 start=3", ".param code=5", ".param start=7"]
    assert ".param start=0" in tempco_bench.compose(deck, "", "", start=0)
