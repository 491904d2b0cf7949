# Start-up precharge study
#
# `make precharge-study DECKS=...` (outside CI) rewrites the start-up decks of a `signoff sim ...
# startup` run of the block with the VCM hold (commit 943f10a, where the amplifier inputs were held
# at VCM and the VCM buffer's tail was tied to VDD while PRE was high) into each attempt, runs the
# start run of each at the five corners against that run's own reference, and writes
# doc/precharge_study.md. A corner whose start.txt already lies in its folder is not run again.

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from surfbaseband.measure import startup
from surfbaseband.measure.ota import MeasureError

ROOT = Path(__file__).resolve().parents[3]
OUTPUT = ROOT / "doc" / "precharge_study.md"
RECORD = Path(__file__).parent / "data" / "precharge_study.json"
FOLDER = ROOT / "build" / "precharge_study"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
WORKERS = 3
N = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8_lvt"
SIDES = ("ip", "in", "qp", "qn")

# follower: drain (a PMOS switch 4/0.35 on the drain), source (an NMOS switch on the source) or
# gate (its gate switched between VGR and VSS); share: the follower's width and current over the
# VG replica's; sink: a matched sink on PC while PRE is high; held: the nodes joined to PC
ATTEMPTS = {
    "vcm_hold": {"about": "The block as it was: the amplifier inputs held at VCM, the VCM buffer's "
                          "tail tied to VDD while PRE is high"},
    "drain_inputs": {"follower": "drain", "share": 8, "switch_w": 4, "sink": True,
                     "held": ("inputs",),
                     "about": "A follower on PC behind a PMOS drain switch, inputs only"},
    "drain_mixer": {"follower": "drain", "share": 8, "switch_w": 4, "sink": True,
                    "held": ("inputs", "mixer"),
                    "about": "The same with the mixer nodes held on PC too"},
    "drain_no_sink": {"follower": "drain", "share": 8, "switch_w": 4, "sink": False,
                      "held": ("inputs",),
                      "about": "The drain-switched follower without its sink, inputs only"},
    "source_mixer": {"follower": "source", "share": 8, "switch_w": 4, "sink": True,
                     "held": ("inputs", "mixer"),
                     "about": "An NMOS switch on the follower's source in place of the PMOS "
                              "drain switch, which leaked into VCM at ff_hot"},
    "source_half": {"follower": "source", "share": 4, "switch_w": 2, "sink": True,
                    "held": ("inputs", "mixer"),
                    "about": "The source-switched follower at half the width"},
    "gate_double": {"follower": "gate", "share": 16, "sink": True, "sink_nf": 4,
                    "held": ("inputs", "mixer"),
                    "about": "A gate-switched follower at twice the width"},
    "gate_double_long": {"follower": "gate", "share": 16, "sink": True, "sink_nf": 4, "shot": 21,
                         "held": ("inputs", "mixer"),
                         "about": "The same with the one shot's MiM at 21 um a side"},
    "gate_outputs": {"follower": "gate", "share": 8, "sink": True, "sink_nf": 2,
                     "held": ("inputs", "mixer", "outputs"),
                     "about": "A gate-switched follower, with the mixer nodes and the amplifier "
                              "outputs held on PC (the design taken)"},
    "gate_outputs_no_mixer": {"follower": "gate", "share": 8, "sink": True, "sink_nf": 2,
                              "held": ("inputs", "outputs"),
                              "about": "The design taken without the mixer nodes"},
    "gate_outputs_no_sink": {"follower": "gate", "share": 8, "sink": False,
                             "held": ("inputs", "mixer", "outputs"),
                             "about": "The design taken without the sink"},
    "gate_double_outputs": {"follower": "gate", "share": 16, "sink": True, "sink_nf": 4,
                            "held": ("inputs", "mixer", "outputs"),
                            "about": "The design taken at twice the follower's width"},
}

START = """
.control
set num_threads=1
op
alter vsel dc = 0
tran 200p 5.5u 0 200p
wrdata start.txt v(bbip)-v(bbin) v(bbqp)-v(bbqn) (v(bbip)+v(bbin))/2 (v(bbqp)+v(bbqn))/2 v(xdut.vcm) v(en)
wrdata nodes.txt v(xdut.inip) v(xdut.mip) v(rfp) v(xdut.pre) v(xdut.vcm) v(xdut.vg) v(xdut.pc) v(xdut.xb.vgr) i(vsup)
rusage all
.endc
.end
"""
# the settings of signoff's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
NODES = ("inip", "mip", "rfp", "pre", "vcm", "vg", "pc", "vgr", "supply")


class StudyError(ValueError):
    pass


def replace(text, old, new):
    if old not in text:
        raise StudyError(f"the deck holds no {old.strip()!r}")
    return text.replace(old, new, 1)


def transform(head, attempt):
    """The deck's circuit with the attempt's precharge in place of the VCM hold."""
    if "follower" not in attempt:
        return head
    share = attempt["share"]
    width = f"{2.5 * share:g}"
    text = replace(head, ".subckt bias VDD VSS EN VCM VG IBI IBQ PIP PIN PQP PQN PRE\n",
                   ".subckt bias VDD VSS EN VCM VG IBI IBQ PIP PIN PQP PQN PRE PC\n")
    text = replace(text, "xb VDD VSS EN VCM VG IBI IBQ inip inin inqp inqn PRE bias",
                   "xb VDD VSS EN VCM VG IBI IBQ inip inin inqp inqn PRE pc bias")
    for pin in ("PIP", "PIN", "PQP", "PQN"):
        text = replace(text, f"Xsw{pin.lower()} {pin} PRE VCM VSS", f"Xsw{pin.lower()} {pin} PRE PC VSS")

    # follower and its switch
    if attempt["follower"] == "gate":
        fingers = -(-int(2.5 * share) // 20)
        added = (f"Xpcf VDD pcg PC VSS {N} w={width} l=0.15 nf={fingers}\n"
                 f"Xpcp vgr preb pcg VDD {P} w=1 l=0.35 nf=1\n"
                 f"Xpcz pcg preb VSS VSS {N} w=0.5 l=0.15 nf=1\n")
    elif attempt["follower"] == "source":
        added = (f"Xpcf VDD vgr pcs VSS {N} w={width} l=0.15 nf=1\n"
                 f"Xpcs pcs PRE PC VSS {N} w={attempt['switch_w']} l=0.15 nf=1\n")
    else:
        added = (f"Xpcs pcd preb VDD VDD {P} w={attempt['switch_w']} l=0.35 nf=1\n"
                 f"Xpcf pcd vgr PC VSS {N} w={width} l=0.15 nf=1\n")

    # sink, idle tie to VCM, VCM buffer without its tail boost
    if attempt["sink"]:
        added += (f"Xpck PC d1 pck VSS {N} w={4 * share:g} l=1 nf={attempt.get('sink_nf', 1)}\n"
                  f"Xpckw pck PRE VSS VSS {N} w=1 l=0.15 nf=1\n")
    added += f"Xpcv PC preb VCM VSS {N} w=1 l=0.15 nf=1\n"
    text = replace(text, f"Xswc1 vt preb bc VDD {P} w=8 l=0.35 nf=1\n", "")
    text = replace(text, f"Xswc2 bc enb VDD VDD {P} w=8 l=0.35 nf=1\n", "")
    if attempt.get("shot"):
        side = attempt["shot"]
        text = replace(text, "Xcdl dl VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18",
                       f"Xcdl dl VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    text = replace(text, ".ends bias\n", added + ".ends bias\n")

    # further nodes held on PC
    for group, prefix, net in (("mixer", "Xswpm", "M"), ("outputs", "Xswpo", "BB")):
        if group in attempt["held"]:
            lines = "".join(f"{prefix}{side} {net}{side.upper()} PRE pc VSS {N} w=1 l=0.15 nf=1\n"
                            for side in SIDES)
            text = replace(text, ".ends iq_mixer_tia\n", lines + ".ends iq_mixer_tia\n")
    return text


def prepare(decks, name, corner):
    source = Path(decks) / corner
    deck = (source / "tempco.sp").read_text()
    folder = FOLDER / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    control = START
    if "follower" not in ATTEMPTS[name]:
        # no precharge line: VCM stands in its column
        control = START.replace("v(xdut.pc)", "v(xdut.vcm)")
    (folder / "start.sp").write_text(transform(deck.split(".control")[0], ATTEMPTS[name]) + control)
    (folder / "reference.txt").write_bytes((source / "reference.txt").read_bytes())
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run(folders):
    """Every folder without a start.txt, WORKERS at a time."""
    waiting = [folder for folder in folders if not (folder / "start.txt").exists()]
    running = []
    while waiting or running:
        while waiting and len(running) < WORKERS:
            folder = waiting.pop(0)
            print(f"precharge study: ngspice in {folder.relative_to(ROOT)}", flush=True)
            log = open(folder / "start.log", "w")
            running.append((folder, log, subprocess.Popen(
                ["ngspice", "-b", "start.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})))
        time.sleep(2)
        for item in list(running):
            if item[2].poll() is not None:
                item[1].close()
                running.remove(item)


def measure(folder):
    """settle_us, the last signal, and the precharge figures of one run."""
    record = startup.read_record(folder / startup.START)
    reference = startup.read_record(folder / startup.REFERENCE)
    final = startup.finals(reference[0], reference[1], 1.0 / startup.LO_HZ)
    data = np.loadtxt(folder / "nodes.txt")
    time_axis, nodes = data[:, 0], dict(zip(NODES, data[:, 1::2].T))
    high = np.nonzero(nodes["pre"] > 0.5 * final["en"])[0]
    if not len(high):
        raise StudyError(f"{folder}: PRE never rises")
    pre_end = time_axis[high[-1]]
    found = {"pre_end_us": 1e6 * pre_end,
             "input_offset_mv": 1e3 * (float(np.interp(pre_end + 5e-8, time_axis, nodes["inip"]))
                                       - final["cm_i"]),
             "peak_supply_ua": -1e6 * float(nodes["supply"].min())}
    try:
        settle_us, which = startup.settle(reference, record)
        found.update(settle_us=settle_us, last=which)
    except MeasureError as error:
        # still off at the end of the record: the signal's name opens the message
        found.update(settle_us=None, last=str(error).split()[0])
    return found


def render(results, decks):
    out = ["# Start-up precharge: attempts\n",
           f"Written by `make precharge-study` from the start-up decks in {decks}, a "
           "`signoff sim signoff/surfbaseband.toml startup --schematic` run of commit 943f10a, "
           "each rewritten by surfbaseband.sizing.precharge_study and run against that run's "
           "reference. Do not edit by hand. The inputs' offset is inip, 50 ns after PRE falls, less "
           "the reference's final output common mode. The limit of the short form is 4.76 us.\n"]
    for name, by_corner in results.items():
        out += [f"## {name}\n", ATTEMPTS[name]["about"] + ".\n",
                "| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | "
                "last to settle |", "|---|---|---|---|---|---|"]
        for corner, found in by_corner.items():
            settle = (f"{found['settle_us']:.2f}" if found.get("settle_us") is not None
                      else "not settled")
            out.append(f"| {corner} | {found['pre_end_us']:.2f} | {found['input_offset_mv']:+.1f} | "
                       f"{found['peak_supply_ua']:.0f} | {settle} | {found['last']} |")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the start-up precharge attempts.")
    parser.add_argument("--decks", required=True,
                        help="spec/startup folder of a signoff run of the VCM-hold block")
    parser.add_argument("attempts", nargs="*", default=list(ATTEMPTS))
    args = parser.parse_args(argv)
    try:
        folders = {(name, corner): prepare(args.decks, name, corner)
                   for name in args.attempts for corner in CORNERS}
        run(list(folders.values()))
        results = {}
        for (name, corner), folder in folders.items():
            results.setdefault(name, {})[corner] = measure(folder)
    except (StudyError, MeasureError, OSError) as error:
        print(f"precharge study: {error}", file=sys.stderr)
        return 1
    RECORD.write_text(json.dumps({"generator": "python3 -m surfbaseband.sizing.precharge_study "
                                               "(make precharge-study)", "results": results},
                                 indent=1, sort_keys=True) + "\n")
    OUTPUT.write_text(render(results, args.decks))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
