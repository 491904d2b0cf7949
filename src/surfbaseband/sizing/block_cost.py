# The measured cost of the block's LO-running benches, and the convergence run of conv
#
# `make cost` (outside CI) runs the LO-running benches with `signoff sim` and calls `collect`,
# which reads each run's transient time from the ngspice log that its command bench wrote and
# records it in src/surfbaseband/sizing/data/block_cost.json; `convergence` adds the conv figures
# of one tt run at the bench's step beside one at 10 ps, as one more attempt after those already
# recorded. doc/budget.md is written from the record by `python3 -m surfbaseband.sizing.standin
# budget`.

import argparse
import json
import sys
from pathlib import Path

from surfbaseband.block import crossings
from surfbaseband.measure import conv, ota
from surfbaseband.measure.ota import MeasureError

ROOT = Path(__file__).resolve().parents[3]
RECORD = Path(__file__).parent / "data" / "block_cost.json"
SIM = ROOT / "build" / "signoff"
LOG = "tempco.log"
# simulated microseconds of one run of each bench, from its deck
SIMULATED_US = {"conv": 2.5, "conv_tempco": 2.5, "startup": 7.5, "startup_tempco": 7.5}
# corners of each bench in CI: the rows that name them (signoff/surfbaseband.toml)
CI_CORNERS = {"conv": 5, "conv_tempco": 1, "startup": 5, "startup_tempco": 2}
CONVERGENCE_DB = 0.01
CONVERGENCE_DEG = 0.2


class CostError(ValueError):
    pass


def collect(sim=SIM, run=False):
    """CPU seconds of every corner's run of every LO-running bench, from the folders of signoff
    sim, or of signoff run (a CI run's build/signoff) where run is set."""
    runs = {}
    for bench in SIMULATED_US:
        if run:
            folder = Path(sim) / "surfbaseband" / "spec" / bench
        else:
            folder = Path(sim) / f"surfbaseband.sim.{bench}" / "spec" / bench
        if not folder.is_dir():
            raise CostError(f"{folder}: no runs of {bench}; run `signoff sim ... {bench}` first")
        found = {}
        for corner in sorted(path for path in folder.iterdir() if path.is_dir()):
            log = corner / LOG
            try:
                found[corner.name] = ota.transient_seconds(log)
            except MeasureError as error:
                raise CostError(str(error)) from None
        if not found:
            raise CostError(f"{folder}: no corner folder")
        runs[bench] = found
    return runs


def rates(record):
    """Core-seconds per simulated microsecond of each bench, the mean over its corners."""
    out = {}
    for bench, by_corner in record["runs"].items():
        seconds = list(by_corner.values())
        out[bench] = sum(seconds) / len(seconds) / SIMULATED_US[bench]
    return out


def ci_core_minutes(record):
    """Core-minutes of the LO-running benches in one CI run, at their mean cost per run."""
    total = 0.0
    for bench, by_corner in record["runs"].items():
        seconds = list(by_corner.values())
        total += CI_CORNERS[bench] * sum(seconds) / len(seconds)
    return total / 60


def convergence(coarse, fine, coarse_ps, fine_ps=10.0, poles=None, corner="tt"):
    """The conv figures of two run folders at two largest steps, and whether they agree as the
    architecture asks."""
    if not fine_ps < coarse_ps:
        raise CostError(f"the fine step ({fine_ps:g} ps) must be below the coarse one "
                        f"({coarse_ps:g} ps)")
    found = {}
    for name, folder in (("coarse", coarse), ("fine", fine)):
        time, out_i, out_q = conv.read_record(Path(folder) / conv.RECORD)
        found[name] = dict(conv.figures(time, out_i, out_q, conv.block_tau(folder, poles, corner)))
    return agreement(found, coarse_ps, fine_ps)


def agreement(found, coarse_ps, fine_ps):
    """The larger gain difference of I and Q, the phase difference, and whether both hold."""
    gain = max(abs(found["coarse"][key] - found["fine"][key]) for key in ("gain_i_db", "gain_q_db"))
    phase = abs(found["coarse"]["q_lead_deg"] - found["fine"]["q_lead_deg"])
    return {"steps_ps": [coarse_ps, fine_ps], "figures": found, "gain_db": gain,
            "phase_deg": phase, "agree": gain <= CONVERGENCE_DB and phase <= CONVERGENCE_DEG}


def load(path=RECORD):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise CostError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CostError(f"{path}: not JSON ({error})") from None
    for key in ("run", "runs"):
        if key not in record:
            raise CostError(f"{path}: no {key}")
    unknown = sorted(set(record["runs"]) - set(SIMULATED_US))
    if unknown:
        raise CostError(f"{path}: unknown benches {unknown}")
    for bench, by_corner in record["runs"].items():
        if not by_corner or any(not isinstance(value, (int, float)) or value <= 0
                                for value in by_corner.values()):
            raise CostError(f"{path}: {bench} needs a positive time at every corner")
    attempts = record.get("convergence", [])
    if not isinstance(attempts, list):
        raise CostError(f"{path}: convergence must be a list of attempts")
    for number, attempt in enumerate(attempts, 1):
        missing = [key for key in ("steps_ps", "figures", "run") if key not in attempt]
        if missing or set(attempt["figures"]) != {"coarse", "fine"}:
            raise CostError(f"{path}: convergence attempt {number} lacks {missing or 'figures'}")
        coarse_ps, fine_ps = attempt["steps_ps"]
        if attempt != dict(agreement(attempt["figures"], coarse_ps, fine_ps), run=attempt["run"]):
            raise CostError(f"{path}: convergence attempt {number} does not follow from its figures")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the block's measured simulation cost.")
    parser.add_argument("what", choices=("collect", "convergence"))
    parser.add_argument("--coarse", help="run folder of conv at tt with the bench's step")
    parser.add_argument("--coarse-ps", type=float, help="the bench's largest step in ps")
    parser.add_argument("--fine", help="run folder of conv at tt with the 10 ps step")
    parser.add_argument("--from-run", help="build/signoff of a `signoff run`, such as a CI run's, "
                                           "in place of this checkout's `signoff sim` folders")
    parser.add_argument("--stamp", help="the run's own description, with --from-run")
    args = parser.parse_args(argv)
    try:
        record = json.loads(RECORD.read_text()) if RECORD.exists() else {}
        if args.what == "collect":
            if args.from_run:
                record["runs"] = collect(args.from_run, run=True)
                record["run"] = args.stamp or f"signoff run in {args.from_run}"
            else:
                record["runs"] = collect()
                record["run"] = crossings.stamp()
        else:
            if not (args.coarse and args.fine and args.coarse_ps):
                raise CostError("give --coarse, --coarse-ps and --fine")
            attempt = convergence(args.coarse, args.fine, args.coarse_ps)
            attempt["run"] = crossings.stamp()
            record.setdefault("convergence", []).append(attempt)
        record["generator"] = "python3 -m surfbaseband.sizing.block_cost (make cost)"
    except (CostError, MeasureError, OSError) as error:
        print(f"block cost: {error}", file=sys.stderr)
        return 1
    RECORD.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    print(f"wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
