# Flicker coefficients of the LVT devices

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from surfbaseband.sizing import card
from surfbaseband.tech import sky130 as tech

# (gm/ID, K) of single devices in saturation, vds = 0.6 V, from `python3 -m
# surfbaseband.sizing.flicker` at tt and 27 C. K is the input-referred 1/f density at 1 kHz
# times w l f^ef, in V2 um2 Hz^(ef - 1), with w and l in um.
RECORDED = {
    "pfet_01v8_lvt": ((10.4, 4.19e-11), (14.1, 4.72e-11), (16.2, 5.57e-11), (17.9, 6.30e-11),
                      (20.4, 5.72e-11)),
    "nfet_01v8_lvt": ((8.6, 7.13e-10), (14.0, 2.60e-10), (18.9, 1.43e-10), (22.6, 1.04e-10),
                      (25.2, 8.76e-11)),
}
SIZES = {"pfet_01v8_lvt": (100.0, 1.0), "nfet_01v8_lvt": (20.0, 0.5)}
GATES = {"pfet_01v8_lvt": (0.62, 0.52, 0.45, 0.38, 0.3),
         "nfet_01v8_lvt": (0.72, 0.62, 0.55, 0.48, 0.4)}
WHITE = 1e7  # Hz, where the 1/f part has gone


class FlickerError(RuntimeError):
    pass


def coefficient(kind, gm_id):
    """K at a gm/ID, interpolated on the recorded points and held at their ends."""
    if kind not in RECORDED:
        raise FlickerError(f"no flicker record for {kind}")
    points = sorted(RECORDED[kind])
    return float(np.interp(gm_id, [p[0] for p in points], [p[1] for p in points]))


def density(kind, w, l, gm_id, frequency):
    """Input-referred 1/f density of one device in V2/Hz."""
    return coefficient(kind, gm_id) / (w * l * frequency ** card.FLICKER_EXPONENT[kind])


def deck(kind, w, l, vgs, process, temp, folder):
    sign = -1 if kind.startswith("p") else 1
    library = Path(tech.pdk_root()) / tech.KIT / "libs.tech/combined/sky130.lib.spice"
    device = f"@m.xm.msky130_fd_pr__{kind}"
    return f"""* flicker coefficient of {kind}
.lib {library} {process}
.option temp={temp}
vs s 0 0
vg g 0 dc {sign * vgs} ac 1
vd supply 0 dc {sign * 0.6}
rl d supply 1k noisy=0
xm d g s s sky130_fd_pr__{kind} w={w} l={l} nf=1
.control
set num_threads=1
op
print {device}[id] {device}[gm]
noise v(d) vg dec 1 1000 {WHITE:g}
setplot noise1
print inoise_spectrum
.endc
.end
"""


def measure(kind, vgs, process="tt", temp=27.0, folder=None):
    """gm/ID and K of one device from an ngspice .op and .noise, in a folder of its own."""
    w, l = SIZES[kind]
    folder = Path(folder or tempfile.mkdtemp(prefix="flicker_"))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "flicker.sp"
    path.write_text(deck(kind, w, l, vgs, process, temp, folder))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=folder, env=environment, timeout=600)
    if run.returncode:
        raise FlickerError(f"ngspice failed on {path}: {run.stderr.strip()[-300:]}")
    current = re.search(r"\[id\] = (\S+)", run.stdout)
    gm = re.search(r"\[gm\] = (\S+)", run.stdout)
    spectrum = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", run.stdout, re.MULTILINE)
    if not current or not gm or len(spectrum) != 5:
        raise FlickerError(f"unparsed ngspice output of {path}")
    values = {float(f): float(v) ** 2 for f, v in spectrum}
    low, white = values.get(1e3), values.get(WHITE)
    if low is None or white is None or not low > white > 0:
        raise FlickerError(f"{path}: no 1/f part at 1 kHz")
    k = (low - white) * w * l * 1e3 ** card.FLICKER_EXPONENT[kind]
    return float(gm.group(1)) / abs(float(current.group(1))), k


def main():
    parser = argparse.ArgumentParser(description="measure the flicker coefficients")
    parser.add_argument("--out", default="build/flicker")
    arguments = parser.parse_args()
    for kind, gates in GATES.items():
        for index, vgs in enumerate(gates):
            gm_id, k = measure(kind, vgs, folder=Path(arguments.out) / f"{kind}_{index}")
            print(f"{kind} vgs {vgs:.2f} V: gm/ID {gm_id:.1f}, K {k:.3g}")


if __name__ == "__main__":
    main()
