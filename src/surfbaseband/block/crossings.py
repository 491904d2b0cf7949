# Amplifier benches at every corner and crossing, and the amplifier guide written from them

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from surfbaseband.sizing import cm_mismatch
from surfbaseband.sizing import corners as corner_list
from surfbaseband.sizing import ota as sizing

ROOT = Path(__file__).resolve().parents[3]
RECORD = ROOT / "src" / "surfbaseband" / "sizing" / "data" / "amplifier_sim.json"
CONFIG = ROOT / "signoff" / "surfbaseband.toml"
SCRATCH = ROOT / "signoff" / "scratch_crossings.toml"
OUTPUT = ROOT / "doc" / "amplifier.md"
COMMAND = "make crossings"
BENCHES = ("ota_op", "ota_ac", "ota_loop")
CELL = "ota"

# printed figures of each bench, in the order of the guide's tables
FIGURES = {
    "ota_op": ("vcm_v", "out_cm_error_mv", "vds_margin_mv", "supply_ua"),
    "ota_ac": ("trim_code", "gain_db", "bw_mhz", "bw_ratio"),
    "ota_loop": ("dm_gain_dc", "dm_gbw_mhz", "dm_loop_dc", "dm_loop_1mhz", "dm_loop_f3db",
                 "dm_ugf_mhz", "dm_pm_deg", "cm_loop_dc", "cm_ugf_mhz", "cm_pm_deg"),
}
LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<rest>.*)$")
SPREAD = re.compile(r"(?P<name>\w+)=(?P<low>[-+0-9.eE]+)\.\.(?P<high>[-+0-9.eE]+)"
                    r"\(sigma (?P<sigma>[-+0-9.eE]+)\)")
SAMPLES = 40
MISMATCH_FIGURES = ("out_cm_error_mv", "vds_margin_mv", "supply_ua")
PAIR = re.compile(r"^(?P<name>\w+)=(?P<value>[-+0-9.eE]+)$")


class CrossingError(RuntimeError):
    pass


def scratch_config(path=SCRATCH):
    """A configuration that adds the crossings to the block's corners, for signoff sim."""
    lines = [f'include = "{CONFIG.relative_to(ROOT)}"']
    for corner in corner_list.CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}",
                  f'res = "{corner.res}"', f'cap = "{corner.cap}"']
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def parse(text, bench):
    """Figures by corner from what `signoff sim` printed, or the failure of a corner's run."""
    results = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        figures, failure = {}, None
        for item in match["rest"].split(", "):
            pair = PAIR.match(item.strip())
            if "=" in item and ".." in item:
                continue  # a search's repeated measure, printed as a range
            if pair:
                figures[pair["name"]] = float(pair["value"])
            else:
                failure = match["rest"]
                break
        if failure:
            failure = failure.replace(f"{ROOT}/", "")
        results[match["corner"]] = {"figures": figures, "failure": failure}
    if not results:
        raise CrossingError(f"{bench}: signoff printed no result line")
    return results


def parse_mismatch(text, bench, corner="tt"):
    """Least, greatest and sigma of each figure over the samples, from signoff's mismatch line."""
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(f"{bench} {corner} mismatch: "):
            rest = line.split("mismatch: ", 1)[1]
            if "runs failed" in rest:
                raise CrossingError(f"{bench} mismatch: {rest[:300]}")
            found = {match["name"]: tuple(float(match[key]) for key in ("low", "high", "sigma"))
                     for match in SPREAD.finditer(rest)}
            if not found:
                raise CrossingError(f"{bench} mismatch: no figure in {rest[:200]!r}")
            return found
    raise CrossingError(f"{bench}: signoff printed no mismatch line")


def run_mismatch(bench, config):
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench, "--schematic",
               "--corner", "tt", "--samples", str(SAMPLES)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return parse_mismatch(done.stdout, bench)


def rows(config=CONFIG):
    """The project's rows on the amplifier, by figure."""
    with open(config, "rb") as handle:
        specification = tomllib.load(handle)
    found = {}
    for row in specification.get("spec", []):
        if row.get("cell") != CELL or row.get("samples"):
            continue
        bench, figure = row["figure"].split(".")
        found.setdefault((bench, figure), []).append(row)
    return found


def judge(value, row, corner):
    if row.get("corners") and corner not in row["corners"]:
        return None
    if value is None or math.isnan(value):
        return False
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    where = f" at {', '.join(row['corners'])}" if row.get("corners") else ""
    kind = " (stretch)" if row.get("stretch") else ""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g} {unit}"
    elif low is not None:
        text = f"at least {low:g} {unit}"
    elif high is not None:
        text = f"at most {high:g} {unit}"
    else:
        text = "printed"
    return f"{text.strip()}{where}{kind}"


def cell(value, marks):
    if value is None:
        return "no value"
    text = f"{value:.4g}"
    return f"**{text} miss**" if False in marks else text


def run(bench, config):
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench, "--schematic"]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if "SIGNOFF ERROR" in done.stdout + done.stderr:
        raise CrossingError(f"{bench}: {done.stdout.strip()} {done.stderr.strip()}")
    return parse(done.stdout, bench)


def render(results, limits, stamp, spread=None, hand=None):
    locked = [corner.name for corner in corner_list.locked()]
    crossings = [corner.name for corner in corner_list.CROSSINGS]
    names = locked + crossings
    out = [DESIGN.format(cin=sizing.CIN * 1e12, cc=sizing.CC * 1e15, cx=sizing.CX * 1e15)]
    out.append("## Figures at every corner and crossing\n")
    out.append(f"Written by `{COMMAND}` ({stamp}) from `signoff sim` of each bench on the "
               "schematic. The five locked corners come first and the crossings follow. A miss "
               "is marked in bold. Do not edit these tables by hand.\n")
    misses = []
    for bench in BENCHES:
        out.append(f"### {bench}\n")
        header = ["figure", "limit"] + names
        lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for figure in FIGURES[bench]:
            bound = limits.get((bench, figure), [])
            text = "; ".join(limit_text(row) for row in bound) or "printed"
            row = [figure, text]
            for name in names:
                result = results[bench].get(name)
                if result is None or result["failure"]:
                    row.append("run failed")
                    if bound:
                        misses.append((bench, figure, name, "run failed"))
                    continue
                value = result["figures"].get(figure)
                marks = [judge(value, limit, name) for limit in bound]
                row.append(cell(value, marks))
                for limit, mark in zip(bound, marks):
                    if mark is False:
                        misses.append((bench, figure, name, value, limit.get("stretch", False)))
            lines.append("| " + " | ".join(row) + " |")
        out.append("\n".join(lines) + "\n")
        failed = [f"{name}: {result['failure']}" for name, result in results[bench].items()
                  if result["failure"]]
        if failed:
            out.append("Runs that gave no figures: " + "; ".join(failed) + "\n")
    if spread is not None:
        out.append("## Mismatch\n")
        out.append(f"ota_op on {SAMPLES} fixed-seed mismatch samples at tt (`signoff sim ... "
                   f"--samples {SAMPLES}`, {stamp}).\n")
        lines = ["| figure | least | greatest | sigma |", "|---|---|---|---|"]
        for figure in MISMATCH_FIGURES:
            low, high, sigma = spread[figure]
            lines.append(f"| {figure} | {low:.4g} | {high:.4g} | {sigma:.3g} |")
        out.append("\n".join(lines) + "\n")
    if hand is not None:
        out.append(hand_section(hand, spread))
    out.append("## Misses\n")
    if misses:
        out.append("\n".join(f"- {item[0]}.{item[1]} at {item[2]}: "
                             + (item[3] if isinstance(item[3], str) else
                                f"{item[3]:.4g}" + (" (stretch)" if item[4] else ""))
                             for item in misses) + "\n")
    else:
        out.append("None.\n")
    return "\n".join(out)


def hand_section(hand, spread=None):
    """The output common mode under mismatch by hand, beside the simulated sigma."""
    simulated = (f"{spread['out_cm_error_mv'][2]:.3g} mV over the {SAMPLES} samples above"
                 if spread else "not run")
    return "\n".join([
        "## Output common mode under mismatch, by hand\n",
        "A current error dI common to both first-stage outputs moves the output common mode by "
        "dV = dI / G, where G is the transconductance from the output common mode into the "
        "steered load of one side: the gm of one CMFB input times the steered load over the "
        "CMFB diode. Each device's threshold has the kit's sigma, sw_mm_vth0 / sqrt(w l), and "
        "gives gm sigma; the coefficient of its role says how much reaches the common part of "
        "the outputs. The CMFB inputs' own offsets add in volts. gm comes from the sizing's gm/ID "
        "tables at the sizing's currents, at tt and 27 C (surfbaseband.sizing.cm_mismatch). A "
        "test draws 1 uA out of one first-stage output in a copy of the ota_op bench and checks "
        "the shift against dI / 2G within 25 % "
        "(tests/test_ota_benches.py::test_planted_current_moves_the_common_mode_by_di_over_2g).\n",
        cm_mismatch.table(hand) + "\n",
        f"G = {hand.g * 1e6:.1f} uS, dI = {hand.current_sigma * 1e9:.0f} nA (sigma), "
        f"CMFB offset {hand.offset_sigma * 1e3:.2f} mV; output common mode sigma "
        f"{hand.sigma * 1e3:.1f} mV by hand against {simulated}.\n",
        "The fixed load's path (its source, its diode and the fixed-load fingers) gives most of "
        f"it, and each part is divided by a G of only {hand.g * 1e6:.0f} uS. The attempts to "
        "raise G or remove the fixed path, and why none of them is in the block, are in "
        "doc/cm_study.md and in the rows' out_of_reach records.\n",
    ])


def record(results, made, path=RECORD):
    """The simulated figures by corner, for the sizing report's hand-against-simulation table."""
    figures = {}
    for bench, by_corner in results.items():
        for corner, result in by_corner.items():
            if not result["failure"]:
                figures.setdefault(corner, {}).update(
                    {f"{bench}.{name}": value for name, value in result["figures"].items()})
    text = json.dumps({"generator": COMMAND, "run": made, "figures": figures}, indent=1,
                      sort_keys=True)
    Path(path).write_text(text + "\n")


def stamp():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return f"commit {head}{' with changes' if dirty else ''}, {datetime.date.today()}"


DESIGN = """# Baseband amplifier

Each path of iq_mixer_tia has one fully differential two-stage amplifier (`ota`, written to
build/spice/ota.spice by `make` from surfbaseband.sizing.ota). A PMOS input pair drives NMOS loads,
and an NMOS common-source stage with PMOS current sources drives each output. Every PMOS current
source runs at the density of the IBIAS diode. The first-stage load of each side has a fixed part
and a part that the common-mode feedback (CMFB) steers. The CMFB is a differential-difference pair
that compares each output with VCM and feeds its diode, which the steered loads copy.

| port | use |
|---|---|
| VDD, VSS | supply |
| VCM | common-mode reference of the CMFB |
| IBIAS | unit bias current, drawn out of the amplifier's PMOS diode |
| INP, INN | inputs; OUTP - OUTN has the sign of INP - INN |
| OUTP, OUTN | outputs |
| SENSEP, SENSEN | CMFB inputs, joined to OUTP and OUTN in the block |

The fixed part of each load copies a diode fed from a PMOS source whose drain sits at the tail's
voltage, because a replica of the pair lies between them. The replica's two halves take their
gates from INP and INN, so the fixed part follows the tail current over the corners and with the
input common mode, and the CMFB corrects only the remainder. In the block the RF pins are
AC-coupled, so the inputs take their common mode from the outputs through Rf. A small PMOS source
into each first-stage output keeps the outputs from resting at VDD, a second stable state in which
the pair, the replica and the fixed loads are all off.

Each first-stage output has a MiM capacitor of CC + CX ({cc:.0f} + {cx:.0f} fF) to its own output
and one of CX to the other output. The differential loop sees CC, and the common-mode loop sees
CC + 2 CX, so the CMFB steers about a quarter of the load and still crosses over below the output
pole. The loop gain at 1 MHz is set by R_in and Rf and needs a GBW near 500 MHz, while the crossover
is set by the feedback factor above the pole, Cf/(Cf + C_in). C_in is therefore {cin:.0f} pF of MiM
at each input. In the sizing runs of this amplifier (scratch decks with an ideal-element network,
not kept), C_in near twice Cf needed a Miller capacitor of 250 fF for 60 degrees, which left a
bandwidth of 0.88 of 1/(2 pi Rf Cf), outside the acceptance.

The benches put the amplifier inside one path's network (tia_network) with 1 F coupling and the
source and switch resistance on each side, 0.5 pF on each output, and the trim code found at 27 C.
The testbench stands in for the bias block: IBIAS draws the unit current at every corner, and VCM is
the lower of VDD - VSG of a pair replica - 0.2 V and VDD - 0.15 V - VGS of a switch replica - 30 mV,
taken through a smooth minimum 5 mV wide.
The loop is broken at each output by Tian's double injection, which keeps the operating point, and
the differential and common-mode loops are driven through the same breaks.

The kit's res_xhigh_po body loses its resistance at tens of volts, so the network has a spurious
operating point with the inputs near 40 V, on which gmin or source stepping can end. Every bench
stops with an error where an input or output lies more than 1.5 V from VCM.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the amplifier benches at every corner "
                                                 "and crossing and write doc/amplifier.md.")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        config = scratch_config()
        results = {bench: run(bench, config) for bench in BENCHES}
        spread = run_mismatch("ota_op", config)
        text = render(results, rows(), stamp(), spread, cm_mismatch.hand())
    except (CrossingError, OSError, KeyError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    record(results, stamp())
    print(f"wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
