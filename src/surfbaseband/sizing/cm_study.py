# Study of the amplifier's common-mode feedback under mismatch: the attempts and their figures
#
# `make cm-study` (outside CI) writes each attempt's amplifier netlist, runs ota_op with its 40
# fixed-seed samples, ota_loop and bias_start on it through `signoff sim` in a folder of its own,
# and writes doc/cm_study.md. Every attempt keeps the amplifier's pair, tail, second stage and lift,
# and replaces the CMFB and the first-stage loads by a CMFB that sets the whole load:
#
#   I_d = I_S - k I_R: the CMFB's sense currents I_S feed the diode cmc, less k times the reference
#   currents I_R copied from the diode cmr, so that an error of a CMFB tail, which splits evenly,
#   reaches cmc scaled by (1 - k) / (1 + k);
#   a fast load per side copies cmc, and the slow loads copy cms, which follows cmc through a lag
#   resistor, so that the loop's gain at DC is that of the whole load and above the lag's zero that
#   of the fast load alone.
#
# The attempt with an ideal resistor is a study only: no ideal element stays in the block.

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from surfbaseband.block import crossings, ota as ota_netlist
from surfbaseband.sizing import design

ROOT = Path(__file__).resolve().parents[3]
OUTPUT = ROOT / "doc" / "cm_study.md"
FOLDER = ROOT / "build" / "cm_study"
COMMAND = "make cm-study"
P = "sky130_fd_pr__pfet_01v8_lvt"
N = "sky130_fd_pr__nfet_01v8_lvt"
M = "sky130_fd_pr__cap_mim_m3_1"
KEEP = ("Xbias", "Xtail", "Xinp", "Xinn", "Xlif", "Xoutp", "Xoutn", "Xsrc")
LOAD = 28.7  # uA per side at tt: half the tail's 55.4 uA and the lift's 1 uA (ota_op at tt)
MIM_DENSITY = 2.0  # fF/um2, for the Miller units' sides

# ict: CMFB tail, uA; ws, ls: CMFB inputs; k: share of I_R taken from cmc; wr, lr: cmr diode
# (and k wr for its copy into cmc); ld, rho: length and density (uA/um) of the cmc diode and every
# load; kf: fast load over the cmc diode; slow: slow-load fingers per side; the lag: an NMOS
# triode with its gate on VDD (rn), or an ideal resistor (ideal, ohm); pre: an NMOS switch across
# the lag on PRE; cc, cx: the Miller units, fF
ATTEMPTS = {
    "lag_long_mirrors": dict(
        about="k = 0.75, mirrors and loads at L = 4 um, CMFB inputs 40/1 um, lag of an NMOS triode "
              "0.42/20 um",
        ict=8, ws=40, ls=1, k=0.75, wr=8, lr=4, ld=4, rho=1.0, kf=0.4, slow=2, rn=(0.42, 20),
        cc=115, cx=70),
    "lag_short_loads": dict(
        about="k = 0.5, cmc diode and loads at L = 1 um, CMFB inputs 20/1 um, the same lag device",
        ict=8, ws=20, ls=1, k=0.5, wr=10, lr=2, ld=1, rho=0.8, kf=0.54, slow=2, rn=(0.42, 20),
        cc=115, cx=70),
    "no_lag_miller": dict(
        about="k = 0.25, no lag, the common-mode Miller raised by CX = 300 fF",
        ict=8, ws=20, ls=1, k=0.25, wr=10, lr=2, ld=1, rho=0.8, kf=0.5, slow=2, ideal=1e-3,
        cc=115, cx=300),
    "lag_ideal_precharge": dict(
        about="study only: k = 0.5 as in lag_short_loads with an ideal 10 Mohm lag, shorted by an "
              "NMOS switch while PRE is high",
        ict=8, ws=20, ls=1, k=0.5, wr=10, lr=2, ld=1, rho=0.8, kf=0.5, slow=2, ideal=1e7,
        pre=(1, 0.15), cc=115, cx=70),
    "lag_ideal_3meg_precharge": dict(
        about="study only: the same with an ideal 3 Mohm lag",
        ict=8, ws=20, ls=1, k=0.5, wr=10, lr=2, ld=1, rho=0.8, kf=0.5, slow=2, ideal=3e6,
        pre=(1, 0.15), cc=115, cx=70),
    "lag_ideal_1meg_precharge": dict(
        about="study only: the same with an ideal 1 Mohm lag",
        ict=8, ws=20, ls=1, k=0.5, wr=10, lr=2, ld=1, rho=0.8, kf=0.5, slow=2, ideal=1e6,
        pre=(1, 0.15), cc=115, cx=70),
}
BENCHES = ("ota_op", "ota_loop", "bias_start")
FIGURES = {"ota_op": ("out_cm_error_mv", "vds_margin_mv"),
           "ota_loop": ("dm_pm_deg", "cm_ugf_mhz", "cm_pm_deg"),
           "bias_start": ("settle_us",)}


class StudyError(RuntimeError):
    pass


def side(fempto):
    return round(math.sqrt(fempto / MIM_DENSITY), 2)


def netlist(base, p):
    """The amplifier with the attempt's CMFB and loads, from the built amplifier's other lines."""
    head = [line for line in base.splitlines() if line.startswith(("*", ".subckt"))]
    if p.get("pre"):
        head = [line + " PRE" if line.startswith(".subckt") else line for line in head]
    kept = [line for line in base.splitlines() if line.startswith(KEEP)]
    ict, k = p["ict"], p["k"]
    tail_w = 20.0 * ict / 10.0  # the IBIAS diode's density
    current = (1 - k) * ict
    wd = current / p["rho"]
    fast = max(p["kf"] * current / p["rho"], 0.42)
    slow = (LOAD - p["kf"] * current) / p["rho"] / p["slow"]
    lines = [f"Xcmtp ct_p IBIAS VDD VDD {P} w={tail_w:g} l=1 nf=1",
             f"Xcmtn ct_n IBIAS VDD VDD {P} w={tail_w:g} l=1 nf=1"]
    for pair in "pn":
        lines += [f"Xcms{pair} cmc SENSE{pair.upper()} ct_{pair} ct_{pair} {P} w={p['ws']:g} "
                  f"l={p['ls']:g} nf=1",
                  f"Xcmr{pair} cmr VCM ct_{pair} ct_{pair} {P} w={p['ws']:g} l={p['ls']:g} nf=1"]
    lines += [f"Xcmdr cmr cmr VSS VSS {N} w={p['wr']:g} l={p['lr']:g} nf=1",
              f"Xcmm cmc cmr VSS VSS {N} w={k * p['wr']:.3g} l={p['lr']:g} nf=1",
              f"Xcmds cmc cmc VSS VSS {N} w={wd:.3g} l={p['ld']:g} nf=1"]
    for half in "pn":
        lines.append(f"Xldf{half} x_{half} cmc VSS VSS {N} w={fast:.3g} l={p['ld']:g} nf=1")
        lines += [f"Xlds{half}{index} x_{half} cms VSS VSS {N} w={slow:.3g} l={p['ld']:g} nf=1"
                  for index in range(p["slow"])]
    if "rn" in p:
        lines.append(f"Xrlag cms VDD cmc VSS {N} w={p['rn'][0]:g} l={p['rn'][1]:g} nf=1")
    else:
        lines.append(f"Rlag cms cmc {p['ideal']:g}")
    if p.get("pre"):
        lines.append(f"Xswlag cms PRE cmc VSS {N} w={p['pre'][0]:g} l={p['pre'][1]:g} nf=1")
    own, cross = side(p["cc"] + p["cx"]), side(p["cx"])
    lines += [f"Xccp x_p OUTP {M} w={own} l={own}", f"Xccn x_n OUTN {M} w={own} l={own}",
              f"Xcxp x_p OUTN {M} w={cross} l={cross}", f"Xcxn x_n OUTP {M} w={cross} l={cross}"]
    return "\n".join(head + kept + lines + [".ends ota"]) + "\n"


def prepare(name, p, base):
    """A folder with the project's configuration, benches and built netlists, and the attempt's
    amplifier in place of the built one."""
    folder = FOLDER / name
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("signoff", "benches"):
        shutil.copytree(ROOT / part, folder / part)
    shutil.copytree(ROOT / "build" / "spice", folder / "build" / "spice")
    (folder / "build" / "spice" / "ota.spice").write_text(netlist(base, p))
    if p.get("pre"):
        path = folder / "build" / "spice" / "baseband.spice"
        text = path.read_text()
        for path_name in ("BBIP BBIN BBIP BBIN", "BBQP BBQN BBQP BBQN"):
            if f"{path_name} ota" not in text:
                raise StudyError(f"baseband.spice: no amplifier instance ending {path_name} ota")
            text = text.replace(f"{path_name} ota", f"{path_name} PRE ota")
        path.write_text(text)
        # the amplifier's own benches hold PRE low
        for bench in ("ota_op", "ota_ac", "ota_loop"):
            path = folder / "benches" / f"{bench}.sp"
            text = path.read_text()
            if " rp rn ota\n" not in text:
                raise StudyError(f"{bench}.sp: no amplifier instance ending rp rn ota")
            path.write_text(text.replace(" rp rn ota\n", " rp rn 0 ota\n"))
    return folder


def simulate(folder, bench):
    command = ["signoff", "sim", "signoff/surfbaseband.toml", bench, "--schematic"]
    print(f"{folder.name}: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    if "SIGNOFF ERROR" in done.stdout + done.stderr:
        raise StudyError(f"{folder.name} {bench}: {done.stdout.strip()} {done.stderr.strip()}")
    return done.stdout


def study(names=None):
    base = ota_netlist.netlist(design.size().ota)
    results = {}
    for name in names or ATTEMPTS:
        folder = prepare(name, ATTEMPTS[name], base)
        results[name] = {}
        for bench in BENCHES:
            text = simulate(folder, bench)
            results[name][bench] = crossings.parse(text, bench)
            if bench == "ota_op":
                try:
                    results[name]["spread"] = crossings.parse_mismatch(text, bench)
                except crossings.CrossingError as error:
                    results[name]["spread"] = str(error)
    return results


def render(results, stamp):
    out = ["# Common-mode feedback under mismatch: attempts\n",
           f"Written by `{COMMAND}` ({stamp}) from `signoff sim` of each attempt's amplifier in a "
           "folder of its own under build/cm_study. Do not edit by hand. The netlists come from "
           "surfbaseband.sizing.cm_study; the block still carries the amplifier of "
           "surfbaseband.sizing.ota, whose figures are in doc/amplifier.md. ota_op's vds_margin_mv "
           "takes the least over every device, and so includes the triode lag device and the "
           "precharge switch of the attempts that have one, which sit at VDS = 0 and carry no "
           "current; the least over the other devices is not printed here.\n"]
    corners = None
    for name, by_bench in results.items():
        out.append(f"## {name}\n")
        out.append(ATTEMPTS[name]["about"] + ".\n")
        spread = by_bench.get("spread")
        if isinstance(spread, dict):
            low, high, sigma = spread["out_cm_error_mv"]
            least = spread["vds_margin_mv"][0]
            out.append(f"ota_op over 40 samples at tt: output common mode from {low:.4g} to "
                       f"{high:.4g} mV, sigma {sigma:.3g} mV; least VDS - VDSAT {least:.4g} mV.\n")
        elif spread:
            out.append(f"ota_op over 40 samples at tt: {spread}\n")
        for bench in BENCHES:
            by_corner = by_bench[bench]
            corners = corners or list(by_corner)
            lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
            for figure in FIGURES[bench]:
                cells = []
                for corner in corners:
                    result = by_corner.get(corner)
                    if result is None or result["failure"]:
                        cells.append("run failed")
                    else:
                        value = result["figures"].get(figure)
                        cells.append("" if value is None else f"{value:.4g}")
                lines.append(f"| {bench}.{figure} | " + " | ".join(cells) + " |")
            out.append("\n".join(lines) + "\n")
            failed = [f"{corner}: {result['failure'][:240]}" for corner, result in by_corner.items()
                      if result["failure"]]
            if failed:
                out.append("Runs that gave no figures: " + "; ".join(failed) + "\n")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the CMFB attempts and write doc/cm_study.md.")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("names", nargs="*", help="attempts to run, all by default")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.names) - set(ATTEMPTS))
    if unknown:
        print(f"cm-study: no attempt {', '.join(unknown)}; known: {', '.join(ATTEMPTS)}",
              file=sys.stderr)
        return 1
    try:
        results = study(args.names or None)
    except (StudyError, crossings.CrossingError, OSError) as error:
        print(f"cm-study: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(results, crossings.stamp()))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
