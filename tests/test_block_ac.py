# The block's ac bench: its post script on made-up responses, and one run at tt

import json
import math
import re
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from surfbaseband.measure import block
from surfbaseband.measure.ota import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).parent))


def write_wrdata(path, freq, response):
    rows = [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(freq, response)]
    Path(path).write_text("\n".join(rows) + "\n")


def single_pole(freq, pole_hz, gain=30.0):
    return gain / (1 + 1j * freq / pole_hz)


def run_folder(tmp_path, pole_i=1.0e6, pole_q=1.0e6, code="2", response=single_pole):
    freq = np.logspace(3, 9, 301)
    write_wrdata(tmp_path / "closed_i.txt", freq, response(freq, pole_i))
    write_wrdata(tmp_path / "closed_q.txt", freq, response(freq, pole_q))
    if code is not None:
        (tmp_path / "code.txt").write_text(f"trim_code = {code}\n")
    poles = tmp_path / "poles.json"
    poles.write_text(json.dumps({"poles_hz": {"tt": {str(c): 1.0e6 for c in range(8)}}}))
    return poles


def figures(tmp_path, poles, corner="tt"):
    found, _ = block.measure_ac(tmp_path, poles=poles, corner=corner)
    return found


def test_single_pole_gives_its_corner_and_ratio(tmp_path):
    poles = run_folder(tmp_path, pole_i=1.1e6, pole_q=0.9e6)
    found = dict(figures(tmp_path, poles))
    assert found["bw_i_mhz"] == pytest.approx(1.1, rel=2e-3)
    assert found["bw_q_mhz"] == pytest.approx(0.9, rel=2e-3)
    assert found["bw_ratio_i"] == pytest.approx(1.1, rel=2e-3)
    assert found["trim_code"] == 2


def test_both_paths_are_printed_as_bw_mhz_in_both_orders(tmp_path):
    # the row judges every value printed under bw_mhz, so the narrower path must be among them
    for pole_i, pole_q in ((1.2e6, 0.8e6), (0.8e6, 1.2e6)):
        poles = run_folder(tmp_path, pole_i=pole_i, pole_q=pole_q)
        values = sorted(value for name, value in figures(tmp_path, poles) if name == "bw_mhz")
        assert values == pytest.approx([0.8, 1.2], rel=2e-3)


def test_response_not_flat_at_30_khz_fails(tmp_path):
    # a pole at 175 kHz gives 30 kHz about 0.112 dB below 10 kHz, just past the 0.1 dB limit
    poles = run_folder(tmp_path, pole_i=175e3)
    with pytest.raises(MeasureError, match="differs"):
        figures(tmp_path, poles)


def test_response_just_inside_flatness_passes(tmp_path):
    # a pole at 200 kHz gives 30 kHz about 0.09 dB below 10 kHz, inside the 0.1 dB limit
    poles = run_folder(tmp_path, pole_i=200e3)
    assert dict(figures(tmp_path, poles))["bw_i_mhz"] == pytest.approx(0.2, rel=5e-3)


def test_no_3db_point_in_the_sweep_fails(tmp_path):
    poles = run_folder(tmp_path, pole_i=5e9)
    with pytest.raises(MeasureError, match="no -3 dB point"):
        figures(tmp_path, poles)


def test_missing_code_fails(tmp_path):
    poles = run_folder(tmp_path, code=None)
    with pytest.raises(MeasureError):
        figures(tmp_path, poles)


def test_code_outside_the_bank_fails(tmp_path):
    poles = run_folder(tmp_path, code="8")
    with pytest.raises(MeasureError, match="not one of"):
        figures(tmp_path, poles)


def test_garbled_response_fails(tmp_path):
    poles = run_folder(tmp_path)
    (tmp_path / "closed_q.txt").write_text("1e3 0.1\n")
    with pytest.raises(MeasureError):
        figures(tmp_path, poles)


def test_corner_without_hand_pole_fails(tmp_path):
    poles = run_folder(tmp_path)
    with pytest.raises(MeasureError, match="no hand pole"):
        figures(tmp_path, poles, corner="nokit_corner")


def test_missing_pole_record_fails(tmp_path):
    run_folder(tmp_path)
    with pytest.raises(MeasureError, match="run make first"):
        figures(tmp_path, tmp_path / "absent.json")


def test_block_ac_at_tt_keeps_the_sizing_code_and_the_hand_pole(tmp_path):
    # The deck's search at 27 C and the sizing's held code (its loop model) must pick the same
    # code, and the .ac bandwidth must lie within 10 % of the sizing's 1/(2 pi Rf Cf): the
    # acceptance of the hand bandwidth.
    from test_ota_benches import COMBINED, header
    from surfbaseband.block import bias, build, network, ota, top
    from surfbaseband.sizing import biasnet, design
    if not os.environ.get("PDK_ROOT") or not COMBINED.is_dir():
        pytest.fail(f"the kit's models are missing: PDK_ROOT is {os.environ.get('PDK_ROOT')!r}")
    print("sizing the block")
    study = design.study()
    sizes = study.design
    cells = [top.netlist(sizes), ota.netlist(sizes.ota), network.netlist(sizes),
             bias.netlist(biasnet.reference_length(study.devices, study.corners[0]))]
    title, body = (ROOT / "benches" / "ac.sp").read_text().split("\n", 1)
    (tmp_path / "run.sp").write_text("\n".join([title, header("tt"), *cells, body]))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    poles = tmp_path / "poles.json"
    poles.write_text(build.poles(study))
    print("ngspice ac.sp at tt")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=600)
    assert "trim_code" in done.stdout, done.stdout[-800:] + done.stderr[-800:]
    found = dict(figures(tmp_path, poles))
    print(found)
    assert found["trim_code"] == study.draft.codes["tt"]
    assert abs(found["bw_ratio_i"] - 1) < 0.10 and abs(found["bw_ratio_q"] - 1) < 0.10
    # the static gain at 10 kHz against the hand figure Rf / (R_in + Ron + 50 ohm) of the sizing
    # at tt without f(T), within 1 dB: the loop gain and C_m take a few tenths of a dB
    from surfbaseband.sizing import evaluate
    tt = next(corner for corner in study.corners if corner.name == "tt")
    now = evaluate.state(study.draft, study.devices, tt, False)
    hand_db = 20 * math.log10(now.rf / (now.r_in + now.ron + 50.0))
    print(f"static gain {found['gain_i_db']:.2f} dB, by hand {hand_db:.2f} dB")
    assert abs(found["gain_i_db"] - hand_db) < 1.0


def block_netlist():
    """The sizing's study and the block's netlist written from it, with the kit checked."""
    from test_ota_benches import COMBINED
    from surfbaseband.block import bias, network, ota, top
    from surfbaseband.sizing import biasnet, design
    if not os.environ.get("PDK_ROOT") or not COMBINED.is_dir():
        pytest.fail(f"the kit's models are missing: PDK_ROOT is {os.environ.get('PDK_ROOT')!r}")
    study = design.study()
    sizes = study.design
    return study, "\n".join([top.netlist(sizes), ota.netlist(sizes.ota), network.netlist(sizes),
                              bias.netlist(biasnet.reference_length(study.devices,
                                                                   study.corners[0]))])


def test_trim_code_is_kept_per_die_and_the_bandwidth_falls_with_the_resistors(tmp_path):
    # The case trim_per_die: the code found at 27 C is held on a netlist whose res_xhigh_po
    # lengths are forced to 1.2 times, so the code stays and the bandwidth falls by 1/1.2. The
    # bias resistor scales too, so the amplifiers run at 1/1.2 of their current; 3 % allows for
    # that and for Ron and C_m.
    from test_ota_benches import COMBINED, header
    from surfbaseband.block import bias, build, network, ota, top
    from surfbaseband.measure import tempco_bench
    from surfbaseband.sizing import biasnet, design, tempco
    study, netlist = block_netlist()
    deck = (ROOT / "benches" / "ac.sp").read_text()
    poles = tmp_path / "poles.json"
    poles.write_text(build.poles(study))
    found = {}
    for name, scale, code in (("search", 1.0, None), ("held", 1.2, "search")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        held = found["search"]["trim_code"] if code else None
        text = tempco_bench.compose(deck, header("tt"), tempco.scale_netlist(netlist, scale), held)
        print(f"ngspice ac.sp at tt, res_xhigh_po lengths times {scale}, code {held}")
        tempco_bench.simulate(folder, text)
        found[name] = dict(figures(folder, poles))
    print(found)
    assert found["held"]["trim_code"] == found["search"]["trim_code"]
    ratio = found["held"]["bw_i_mhz"] / found["search"]["bw_i_mhz"]
    assert ratio == pytest.approx(1 / 1.2, rel=0.03)


def test_mismatch_bench_holds_the_sizing_code_at_tt():
    # the mismatch deck skips the search and holds .param code, which must be the code that the
    # sizing, and the ac bench's search (the test above), find at tt
    import re as regex
    from surfbaseband.sizing import design
    deck = (ROOT / "benches" / "mismatch.sp").read_text()
    held = [int(value) for value in regex.findall(r"^\.param code=(\d+)\b", deck, regex.M)]
    assert held == [design.study().draft.codes["tt"]]


# The mismatch bench's fixed list of starts and its check of the operating point. Each case runs
# the deck at tt; an edit function is a deliberate test edit of a copy.

def mismatch_run(folder, deck):
    from test_ota_benches import COMBINED, header
    from surfbaseband.block import bias, network, ota, top
    from surfbaseband.measure import tempco_bench
    from surfbaseband.sizing import biasnet, design
    study, netlist = block_netlist()
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    print(f"ngspice mismatch.sp at tt in {folder.name}")
    text = tempco_bench.compose(deck, header("tt"), netlist)
    try:
        found = dict(tempco_bench.simulate(folder, text))
    except tempco_bench.BenchError as error:
        found = {"error": str(error)}
    return found, (folder / tempco_bench.LOG).read_text()


def with_room(deck, room):
    """Deliberate test edit: the check's room set to `room` volts."""
    old = ".param code=2 room=0.5\n"
    assert deck.count(old) == 1
    return deck.replace(old, f".param code=2 room={room:.6g}\n")


def refuse_before(count):
    """Deliberate test edit: the check refuses every start before try `count`."""
    def edit(deck):
        old = "    if beyond = 0\n"
        assert deck.count(old) == 1
        return deck.replace(old, f"    let beyond = beyond + ($tries lt {count})\n" + old)
    return edit


@pytest.fixture(scope="module")
def plain_mismatch(tmp_path_factory):
    deck = (ROOT / "benches" / "mismatch.sp").read_text()
    found, log = mismatch_run(tmp_path_factory.mktemp("mismatch") / "plain", deck)
    farthest = [float(value) for value in
                re.findall(r"farthest input or output (\S+) V from VCM", log)]
    print(found, farthest)
    assert len(farthest) == 2 and "iq_gain_db" in found
    return deck, found, max(farthest)


def test_mismatch_bench_source_stepping_decides_the_same_point(tmp_path, plain_mismatch):
    # with the first four starts refused, source stepping alone must give the operating point of
    # the first start: the same gains within 0.001 dB
    deck, plain, _ = plain_mismatch
    last, log = mismatch_run(tmp_path / "last", refuse_before(4)(deck))
    print(last)
    assert "state 1: spurious operating point at try 3" in log
    assert "state 1: spurious operating point at try 4" not in log
    for figure in ("gain_i_db", "gain_q_db", "iq_gain_db"):
        assert abs(float(last[figure]) - float(plain[figure])) < 1e-3, figure


def test_mismatch_bench_room_just_above_the_farthest_node_passes(tmp_path, plain_mismatch):
    deck, plain, farthest = plain_mismatch
    found, log = mismatch_run(tmp_path / "above", with_room(deck, 1.05 * farthest))
    assert "spurious" not in log
    assert found["gain_i_db"] == plain["gain_i_db"]


def test_mismatch_bench_room_just_below_the_farthest_node_stops(tmp_path, plain_mismatch):
    # every start lands on the same point, which the check then refuses, so the bench must stop
    # with no figure
    deck, _, farthest = plain_mismatch
    found, log = mismatch_run(tmp_path / "below", with_room(deck, 0.95 * farthest))
    print(found)
    assert "spurious operating point at try 4" in log
    assert "every start tried" in found["error"]
    assert "iq_gain_db" not in found



@pytest.mark.parametrize("deck, loops", [("mismatch.sp", 1), ("ac.sp", 2)])
def test_every_ac_runs_before_the_options_are_restored(deck, loops):
    # An .ac takes its own operating point, with the options set when it runs. In the signoff run
    # of commit 64f8bdf the hold of ac_tempco at ff_cold passed at its second start, a plain
    # Newton start, but the options were set back to gmin stepping before its .ac, which then
    # ran on a dead point (no -3 dB point up to 1 GHz). Each list of starts must therefore be
    # followed by its .ac before the line that sets the options back.
    import re as regex
    text = (ROOT / "benches" / deck).read_text()
    control = text[text.index(".control"):]
    restore = "option noopiter=1 gmin=1e-12 gminsteps=1"
    starts = [match.start() for match in regex.finditer(r"while \$tries < 5", control)]
    restores = [match.start() for match in regex.finditer(regex.escape(restore), control)]
    assert len(starts) == loops and len(restores) == loops
    for start, back in zip(starts, restores):
        assert start < back
        assert regex.search(r"^\s*ac (lin|dec) ", control[start:back], regex.M), (deck, start)
