# Netlists of the block's circuits

import argparse
import json
import math
import sys
from pathlib import Path

from surfbaseband.block import baseband, bias, network, ota, top
from surfbaseband.sizing import biasnet
from surfbaseband.sizing import design as sizing
from surfbaseband.sizing import fingers


def build(out, log=print):
    folder = Path(out, "spice")
    folder.mkdir(parents=True, exist_ok=True)
    study = sizing.study()
    sizes = study.design
    typical = study.corners[0]
    texts = {
        "ota": ota.netlist(sizes.ota),
        "tia_network": network.netlist(sizes),
        "bias": bias.netlist(biasnet.reference_length(study.devices, typical)),
        "baseband": baseband.netlist(study.draft.codes[typical.name]),
    }
    texts[top.NAME] = top.netlist(sizes)
    for name, text in texts.items():
        (folder / f"{name}.spice").write_text(text)
        log(f"built {name} (schematic)", flush=True)
    counts = top.expand([texts[name] for name in (top.NAME, "bias", "ota", "tia_network")])
    dummies = top.row_dummies(sizes)
    log(f"{top.NAME}: {counts['fingers']} MOSFET fingers in the netlist and {dummies} row dummies "
        f"that the layout adds, {counts['fingers'] + dummies} against {fingers.FINGER_LIMIT}; "
        f"{counts['resistors']} res_xhigh_po units against {fingers.RESISTOR_LIMIT}; "
        f"{counts['mims']} MiM units", flush=True)
    (folder / f"{top.NAME}_poles.json").write_text(poles(study) + "\n")
    log(f"built {top.NAME}_poles.json (1/(2 pi Rf Cf) at every corner and code)", flush=True)
    return sizes


def poles(study):
    """The hand pole of every corner and code, without the resistor's temperature coefficient,
    which ngspice drops, for the ac bench's acceptance of the hand bandwidth."""
    draft = study.draft
    table = {corner.name: {str(code): 1 / (2 * math.pi * draft.resistors.rf(corner, False)
                                           * draft.feedback.cf(code, corner))
                           for code in draft.feedback.codes}
             for corner in study.corners}
    return json.dumps({"generator": "surfbaseband.block.build (make)", "poles_hz": table},
                      indent=1, sort_keys=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the block's netlists from the sizing.")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        build(args.out)
    except (ValueError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
