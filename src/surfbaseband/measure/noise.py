# Noise bench of the block: res_xhigh_po bodies made linear, the code found at 27 C, .noise, and
# the fit S = B + A/f
#
# ngspice gives the kit's behavioural res_xhigh_po body no thermal noise, so the bench replaces
# every res_xhigh_po instance by a linear resistor of the value that the kit gives that instance at
# the corner, measured by a short .op of the same instance with the same header. The code is the
# one that benches/ac.sp finds at 27 C on the same netlist, and benches/noise.sp runs the .noise
# with that code held.

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from surfbaseband.measure import tempco_bench
from surfbaseband.measure.ota import MeasureError, read_lines, number
from surfbaseband.measure.tempco_bench import BenchError

SEARCH_DECK = "benches/ac.sp"
NOISE_DECK = "benches/noise.sp"
SPECTRUM = "noise.txt"
FIT_LOW = 1e3
FIT_HIGH = 1e6
WHITE_HZ = 500e3
FIT_LEAST_POINTS = 20
# one unit between two levels 10 mV apart near the block's common mode, its body on VSS
PROBE_LOW = 0.40
PROBE_STEP = 0.01
INSTANCE = re.compile(r"^(?P<name>[xX]\S*)\s+(?P<a>\S+)\s+(?P<b>\S+)\s+(?P<sub>\S+)\s+"
                      r"(?P<model>sky130_fd_pr__res_xhigh_po_\w+)\s+l=(?P<l>[0-9.eE+-]+)\s*$")


def units_of(text):
    """Every res_xhigh_po instance line as a match, and the set of (model, length) it uses."""
    found = []
    for line in text.splitlines():
        if re.search(r"sky130_fd_pr__res_xhigh_po", line) and line.lstrip()[:1] in "xX":
            match = INSTANCE.match(line.strip())
            if not match:
                raise BenchError(f"res_xhigh_po instance not in the form 'X a b sub model l=L': "
                                 f"{line.strip()!r}")
            found.append(match)
    if not found:
        raise BenchError("the netlist holds no res_xhigh_po instance")
    return found, sorted({(match["model"], match["l"]) for match in found})


def probe_deck(header, kinds):
    """A short .op deck that puts PROBE_STEP across one instance of every kind."""
    lines = ["res_xhigh_po values for the noise bench", header.rstrip("\n")]
    for index, (model, length) in enumerate(kinds):
        lines += [f"va{index} a{index} 0 {PROBE_LOW + PROBE_STEP:g}",
                  f"vb{index} b{index} 0 {PROBE_LOW:g}",
                  f"xu{index} a{index} b{index} 0 {model} l={length}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r{index} = {PROBE_STEP:g} / (-i(va{index}))" for index in range(len(kinds))]
    lines += [f'echo "r{index} = $&r{index}"' for index in range(len(kinds))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def values_of(figures, kinds):
    """Resistance of every kind from the probe's printed r<index> lines."""
    found = dict(figures)
    values = {}
    for index, kind in enumerate(kinds):
        text = found.get(f"r{index}")
        if text is None:
            raise BenchError(f"the probe printed no value for {kind[0]} l={kind[1]}")
        value = float(text)
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"the probe gave {value} ohm for {kind[0]} l={kind[1]}")
        values[kind] = value
    return values


def linearize(text, values):
    """The netlist with every res_xhigh_po instance replaced by a linear resistor of its value."""
    lines = []
    replaced = 0
    for line in text.splitlines():
        match = INSTANCE.match(line.strip()) if "res_xhigh_po" in line else None
        if match:
            value = values[(match["model"], match["l"])]
            lines.append(f"R{match['name'][1:]} {match['a']} {match['b']} {value:.6g}")
            replaced += 1
        else:
            lines.append(line)
    if not replaced:
        raise BenchError("no res_xhigh_po instance was replaced")
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """Frequency and input-referred density (V/rtHz) from wrdata of inoise_spectrum."""
    freq, density = [], []
    for line_number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}:{line_number}: {len(words)} columns, expected 2 "
                               "(frequency, density)")
        freq.append(number(words[0], path, line_number))
        density.append(number(words[1], path, line_number))
    freq, density = np.array(freq), np.array(density)
    if len(freq) < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: a density of zero or below")
    return freq, density


def fit(freq, density, low=FIT_LOW, high=FIT_HIGH, white_hz=WHITE_HZ):
    """S = B + A/f over low to high, weighted by 1/S: the corner A/B in Hz and the fitted density
    at white_hz in V/rtHz."""
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < FIT_LEAST_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points from {low:g} to {high:g} Hz, "
                           f"fewer than {FIT_LEAST_POINTS}")
    f = freq[inside]
    power = density[inside] ** 2
    weights = 1.0 / power
    basis = np.vstack([np.ones_like(f), 1.0 / f]).T * weights[:, None]
    (white, slope), *_ = np.linalg.lstsq(basis, power * weights, rcond=None)
    if white <= 0:
        raise MeasureError("the fit has no white floor")
    if slope < 0:
        raise MeasureError("the fit has a negative 1/f part")
    return slope / white, math.sqrt(white + slope / white_hz)


def measure(folder):
    freq, density = read_spectrum(Path(folder) / SPECTRUM)
    corner, white = fit(freq, density)
    return [("corner_khz", corner / 1e3), ("white_nv", white * 1e9)]


def run():
    settings = tempco_bench.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    header = tempco_bench.read(settings["SIGNOFF_HEADER"], "header")
    netlist = tempco_bench.read(settings["SIGNOFF_NETLIST"], "netlist")

    # the kit's value of every res_xhigh_po kind at this corner, and the linear netlist
    _, kinds = units_of(netlist)
    probing = folder / "probe"
    probing.mkdir(exist_ok=True)
    values = values_of(tempco_bench.simulate(probing, probe_deck(header, kinds)), kinds)
    for (model, length), value in values.items():
        print(f"{model} l={length}: {value:.6g} ohm", flush=True)
    linear = linearize(netlist, values)

    # the code that the ac bench's search finds at 27 C, then the .noise with it held
    searching = folder / "search"
    searching.mkdir(exist_ok=True)
    found = tempco_bench.simulate(searching, tempco_bench.compose(
        tempco_bench.read(SEARCH_DECK, "deck"), header, linear))
    code = tempco_bench.searched_code(found, searching)
    for name, value in tempco_bench.simulate(folder, tempco_bench.compose(
            tempco_bench.read(NOISE_DECK, "deck"), header, linear, code)):
        print(f"{name} = {value}")
    for name, value in measure(folder):
        print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m surfbaseband.measure.noise",
                                     description="The block's noise bench, run by signoff as a "
                                                 "command bench.")
    parser.add_argument("--dir", help="measure the spectrum in this folder only")
    args = parser.parse_args(argv)
    try:
        if args.dir:
            for name, value in measure(args.dir):
                print(f"{name} = {value:.6g}")
        else:
            run()
    except (BenchError, MeasureError, OSError) as error:
        sys.exit(f"noise: {error}")


if __name__ == "__main__":
    main()
