# Bias benches at every corner and crossing, and the bias guide's tables

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

from surfbaseband.block import crossings
from surfbaseband.sizing import biasnet, corners as corner_list, design

ROOT = crossings.ROOT
OUTPUT = ROOT / "doc" / "bias.md"
MARKER = "## Figures at every corner and crossing"
BENCHES = ("bias_op", "idd_baseband", "bias_boost", "bias_start")
FIGURES = {
    "bias_op": ("vcm_v", "vg_v", "vg_room_v", "tail_i_ua", "out_cm_worst_mv", "vds_margin_mv"),
    "idd_baseband": ("on_ua", "off_ua"),
    "bias_boost": ("boost_vg_ua", "boost_vcm_ua", "shot_us"),
    "bias_start": ("settle_us",),
}
LIMITS = {"vds_margin_mv": (50, None), "vg_room_v": (0.15, None), "out_cm_worst_mv": (-20, 20),
          "on_ua": (None, 800), "off_ua": (None, 1), "boost_vg_ua": (50, None),
          "boost_vcm_ua": (50, None), "shot_us": (None, 1), "settle_us": (None, 2)}
HAND = ("i_ref_ua", "room_v", "level_pair_v", "level_switch_v", "vcm_v", "vg_v", "on_ua")


def simulate(bench, config, log=print):
    log(f"signoff sim {bench} at every corner and crossing", flush=True)
    done = subprocess.run(["signoff", "sim", str(config), bench, "--schematic"], cwd=ROOT,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    return crossings.parse(text, bench)


def miss(name, value):
    low, high = LIMITS.get(name, (None, None))
    return (low is not None and value < low) or (high is not None and value > high)


def cell(name, result):
    if result is None or result["failure"]:
        return "run failed"
    value = result["figures"].get(name)
    if value is None:
        return "missing"
    text = f"{value:.4g}"
    return f"**{text} miss**" if miss(name, value) else text


def tables(results, hand, names, stamp):
    lines = [f"Written by `make crossings` ({stamp}) from `signoff sim` of each bench on the "
             "schematic, beside the sizing's hand figures. The five locked corners come first "
             "and the crossings follow. A miss is marked in bold. Do not edit these tables by "
             "hand.", ""]
    header = "| figure | " + " | ".join(names) + " |"
    rule = "|---|" + "---|" * len(names)
    for bench in BENCHES:
        lines += [f"### {bench}", "", header, rule]
        for figure in FIGURES[bench]:
            row = [cell(figure, results[bench].get(name)) for name in names]
            lines.append(f"| {figure} | " + " | ".join(row) + " |")
        lines.append("")
    lines += ["### Hand figures of the sizing", "", header, rule]
    for figure in HAND:
        lines.append(f"| {figure} | " + " | ".join(f"{hand[name][figure]:.4g}" for name in names)
                     + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the bias benches at the crossings.")
    parser.parse_args(argv)
    config = crossings.scratch_config()
    every = corner_list.every()
    names = [corner.name for corner in every]
    study = design.study()
    length = study.design.reference_l
    typical = biasnet.reference_current(study.devices, length, every[0])
    amplifier = study.draft.amplifier.current
    hand = {corner.name: biasnet.hand(study.devices, length, corner, amplifier, typical)
            for corner in every}
    results = {bench: simulate(bench, config) for bench in BENCHES}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    stamp = f"commit {commit}, {datetime.date.today().isoformat()}"
    guide = OUTPUT.read_text().split(MARKER)[0] if OUTPUT.is_file() else "# Bias\n"
    OUTPUT.write_text(guide.rstrip() + f"\n\n{MARKER}\n\n"
                      + tables(results, hand, names, stamp))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
