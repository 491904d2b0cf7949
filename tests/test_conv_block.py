# The case q_sign: the conv deck on the block with the Q outputs swapped must fail iq_phase

import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from surfbaseband.measure import conv, tempco_bench

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).parent))
IQ_PHASE = (85.0, 95.0)  # the project row iq_phase


def short_form(deck):
    """The conv deck at a tenth of its LO and RF frequencies (IF still 200 kHz), 200 ps steps."""
    deck = deck.replace("flo=915e6 frf=915.2e6", "flo=91.5e6 frf=91.7e6")
    deck = deck.replace("tran 19p 2.5u 0 19p", "tran 200p 2.5u 0 200p")
    assert "flo=91.5e6" in deck and "tran 200p" in deck
    return deck


def test_swapped_q_outputs_fail_iq_phase(tmp_path):
    from test_ota_benches import COMBINED, header
    from surfbaseband.block import bias, build, network, ota, top
    from surfbaseband.sizing import biasnet, design
    if not os.environ.get("PDK_ROOT") or not COMBINED.is_dir():
        pytest.fail(f"the kit's models are missing: PDK_ROOT is {os.environ.get('PDK_ROOT')!r}")
    study = design.study()
    sizes = study.design
    code = study.draft.codes["tt"]
    cells = [ota.netlist(sizes.ota), network.netlist(sizes),
             bias.netlist(biasnet.reference_length(study.devices, study.corners[0]))]
    plain = top.netlist(sizes)
    ports = " ".join(top.PORTS)
    swapped_ports = ports.replace("BBQP BBQN", "BBQN BBQP")
    swapped = plain.replace(f".subckt {top.NAME} {ports}", f".subckt {top.NAME} {swapped_ports}")
    assert swapped != plain
    deck = short_form((ROOT / "benches" / "conv.sp").read_text())
    # the decaying term's time constant from the sizing's pole at tt, as the conv post takes it
    pole = json.loads(build.poles(study))["poles_hz"]["tt"][str(code)]
    tau = 1 / (2 * math.pi * pole)

    def run(name, netlist):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        print(f"ngspice conv.sp, short form, {name} outputs", flush=True)
        tempco_bench.simulate(folder, tempco_bench.compose(deck, header("tt"),
                                                           "\n".join([netlist, *cells]), code))
        time, out_i, out_q = conv.read_record(folder / conv.RECORD)
        return dict(conv.figures(time, out_i, out_q, tau))

    with ThreadPoolExecutor(2) as pool:
        normal, crossed = pool.map(lambda item: run(*item), (("plain", plain), ("swapped", swapped)))
    print(f"q_lead {normal['q_lead_deg']:.2f} deg, with Q swapped {crossed['q_lead_deg']:.2f} deg")
    assert IQ_PHASE[0] <= normal["q_lead_deg"] <= IQ_PHASE[1]
    assert not IQ_PHASE[0] <= crossed["q_lead_deg"] <= IQ_PHASE[1]
    assert crossed["q_lead_deg"] == pytest.approx(normal["q_lead_deg"] - 180, abs=2.0)
