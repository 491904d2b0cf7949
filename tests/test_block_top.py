# The netlist of iq_mixer_tia and its device count

import os
import re
import subprocess
from pathlib import Path

import pytest

import sys

from surfbaseband.block import bias, network, ota, top
from surfbaseband.sizing import biasnet, design, fingers

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).parent))


@pytest.fixture(scope="module")
def study():
    return design.study()


@pytest.fixture(scope="module")
def texts(study):
    sizes = study.design
    return {top.NAME: top.netlist(sizes), "ota": ota.netlist(sizes.ota),
            "tia_network": network.netlist(sizes),
            "bias": bias.netlist(biasnet.reference_length(study.devices, study.corners[0]))}


def block_lines(text):
    start = text.index(f".subckt {top.NAME} ")
    return text[start:].splitlines()


def test_ports_are_the_pin_table(texts):
    line = block_lines(texts[top.NAME])[0]
    assert line.split()[2:] == ["VDD", "VSS", "EN", "RFP", "RFN", "LOIP", "LOIN", "LOQP", "LOQN",
                                "TRIM0", "TRIM1", "TRIM2", "BBIP", "BBIN", "BBQP", "BBQN"]


def test_count_matches_the_sizing_budget(study, texts):
    # the netlist's fingers and the rows' dummies make the sizing's count, whichever is drawn
    counts = top.expand(list(texts.values()))
    total = fingers.count(study.design)["total"]
    print(counts, total)
    assert counts["fingers"] + top.row_dummies(study.design) == total.fingers
    assert counts["resistors"] == total.units


def test_device_budget_is_a_listed_miss(study, texts):
    # 259 fingers against 240 is listed as unbuilt:case:device_budget; this case stays in as a
    # listed miss until the count is inside the limit
    counts = top.expand(list(texts.values()))
    pending = (ROOT / "signoff" / "pending").read_text()
    if counts["fingers"] + top.row_dummies(study.design) > fingers.FINGER_LIMIT:
        assert "unbuilt:case:device_budget" in pending
    assert counts["resistors"] <= fingers.RESISTOR_LIMIT


def test_every_bank_has_a_select_to_its_output_and_a_hold_to_vss(texts):
    lines = block_lines(texts[top.NAME])
    for path, out_p, out_n in (("i", "BBIP", "BBIN"), ("q", "BBQP", "BBQN")):
        for side, out in (("p", out_p), ("n", out_n)):
            for bit in range(3):
                bank = f"t{path}{side}{bit}"
                select = [line.split() for line in lines if line.startswith(f"Xswsel{path}{side}{bit} ")]
                hold = [line.split() for line in lines if line.startswith(f"Xswhold{path}{side}{bit} ")]
                assert select and select[0][1:5] == [bank, f"TRIM{bit}", out, "VSS"]
                assert hold and hold[0][1:5] == [bank, f"trimb{bit}", "VSS", "VSS"]


def test_bank_sides_follow_the_network(texts):
    # the network's P banks hang on OUTP, so the block's tXp banks must reach BBxP through select
    line = next(line for line in block_lines(texts[top.NAME]) if line.startswith("xni "))
    words = line.split()
    assert words[5:7] == ["BBIP", "BBIN"]
    assert words[8:14] == ["tip0", "tip1", "tip2", "tin0", "tin1", "tin2"]
    assert network.PORTS[7:13] == ["T0P", "T1P", "T2P", "T0N", "T1N", "T2N"]


def test_r_b_joins_every_lo_pin_to_vg(texts):
    lines = block_lines(texts[top.NAME])
    for pin in ("LOIP", "LOIN", "LOQP", "LOQN"):
        found = [line.split() for line in lines if line.startswith(f"Xrb{pin.lower()}")]
        assert found and found[0][1] == pin and found[-1][2] == "VG"


def test_multiplier_on_an_own_subckt_fails():
    text = ".subckt a X\nxb X b m=2\n.ends a\n.subckt b Y\n.ends b\n"
    with pytest.raises(top.TopError, match="m="):
        top.expand([text], top="a")


def test_missing_subckt_fails():
    with pytest.raises(top.TopError, match="no .subckt"):
        top.expand([".subckt a X\nxb X b\n.ends a\n"], top="a")


def test_garbled_finger_count_fails():
    text = ".subckt a X\nxm X X X X sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=two\n.ends a\n"
    with pytest.raises(top.TopError, match="nf=two"):
        top.expand([text], top="a")


def test_unclosed_subckt_fails():
    with pytest.raises(top.TopError, match="no .ends"):
        top.subckts([".subckt a X\nxm X X X X sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1\n"])


def test_fingers_add_in_both_orders():
    one = "xm1 X X X X sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1"
    three = "xm3 X X X X sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3"
    for first, second in ((one, three), (three, one)):
        text = f".subckt a X\n{first}\n{second}\n.ends a\n"
        assert top.expand([text], top="a")["fingers"] == 4


def test_block_powers_up_with_its_outputs_at_vcm(tmp_path, texts):
    # A power-up from EN low at tt with the LO pins left on R_b (every switch at VG) and code 2:
    # after 10 us both paths' output common modes lie within 20 mV of VCM and the supply current
    # lies between 300 and 800 uA. This joins every cell of the netlist through ngspice.
    from test_ota_benches import COMBINED, header
    if not os.environ.get("PDK_ROOT") or not COMBINED.is_dir():
        pytest.fail(f"the kit's models are missing: PDK_ROOT is {os.environ.get('PDK_ROOT')!r}")
    bench = "\n".join([
        "vsup vdd 0 {vdd}", "ven en 0 pwl(0 0 0.2u 0 0.21u {vdd})",
        "vt0 trim0 0 0", "vt1 trim1 0 {vdd}", "vt2 trim2 0 0",
        "crfp rfp 0 10p", "crfn rfn 0 10p",
        "xdut vdd 0 en rfp rfn loip loin loqp loqn trim0 trim1 trim2 bbip bbin bbqp bbqn "
        + top.NAME,
        "clip bbip 0 0.5p", "clin bbin 0 0.5p", "clqp bbqp 0 0.5p", "clqn bbqn 0 0.5p",
        ".control", "set num_threads=1", "tran 20n 10u",
        "let cmi = 1000 * ((v(bbip) + v(bbin)) / 2 - v(xdut.vcm))",
        "let cmq = 1000 * ((v(bbqp) + v(bbqn)) / 2 - v(xdut.vcm))",
        "let idd = -1e6 * i(vsup)",
        "meas tran cmi_mv find cmi at=10u", "meas tran cmq_mv find cmq at=10u",
        "meas tran idd_ua find idd at=10u", ".endc", ".end"])
    deck = "\n".join(["block power-up", header("tt"), *texts.values(), bench])
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    print("ngspice block power-up at tt")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)
             if name in ("cmi_mv", "cmq_mv", "idd_ua")}
    print(found)
    assert set(found) == {"cmi_mv", "cmq_mv", "idd_ua"}, done.stdout[-800:] + done.stderr[-800:]
    assert abs(found["cmi_mv"]) < 20 and abs(found["cmq_mv"]) < 20
    assert 300 < found["idd_ua"] < 800
