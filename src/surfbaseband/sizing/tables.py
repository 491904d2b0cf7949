# gm/ID tables

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DATA = Path(__file__).parent / "data"
HEADER = "process,temp,vds,vgs,id_per_um,gm_id,gds_id,cgg_per_um,vth"
COLUMNS = tuple(HEADER.split(","))
VALUES = COLUMNS[4:]

# device: (polarity, lengths in um)
DEVICES = {
    "nfet_01v8_lvt": (1, (0.15, 0.5, 1.0)),
    "pfet_01v8_lvt": (-1, (0.35, 0.5, 1.0)),
    "nfet_03v3_nvt": (1, (0.5,)),
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
VDS = (0.1, 0.3, 0.6)
VGS_STEP = 0.01
VGS_STOPS = 126
WIDTH = 5.0
DIGITS = 5

# Every second point above 0.8 V is dropped to keep each file under 300 kB. Linear interpolation
# across a dropped point was checked against the full sweep: under 0.9 % on id and 1.4 % on gds.
THIN_ABOVE = 0.8

PARAMETERS = ("gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth")
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|could not find a valid model|simulation\(s\) aborted|"
                   r"timestep too small|no such (variable|vector|command)|unable to open|"
                   r"is not a valid|undefined parameter|too (few|many) parameters", re.I)


class TableError(ValueError):
    pass


def tag(length):
    return f"l{length:g}".replace(".", "p")


def stem(device, length):
    return f"{device}_{tag(length)}"


def vgs_grid():
    return [round(step * VGS_STEP, 2) for step in range(VGS_STOPS + 1)]


def kept(vgs):
    """Whether a swept gate voltage is written to the committed table."""
    stop = round(vgs / VGS_STEP)
    return vgs <= THIN_ABOVE + 1e-9 or stop % 2 == 0


# generation

@dataclass(frozen=True)
class Run:
    device: str
    length: float
    process: str
    temp: int

    @property
    def name(self):
        return f"{stem(self.device, self.length)}_{self.process}_{self.temp}"

    @property
    def instance(self):
        return f"@m.xm1.msky130_fd_pr__{self.device}"


def runs():
    return [Run(device, length, process, temp)
            for device, (_, lengths) in DEVICES.items() for length in lengths
            for process in PROCESSES for temp in TEMPS]


def library(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError(f"{name}: PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise TableError(f"{name}: kit library {path} is missing")
    return path


def vectors(run):
    return ["i(vd)"] + [f"{run.instance}[{parameter}]" for parameter in PARAMETERS]


def deck(run):
    """The ngspice deck of one run. One finger of W = 5 um is swept, because a device split into
    fingers can fall into another model bin."""
    sign = DEVICES[run.device][0]
    stop = sign * VGS_STEP * VGS_STOPS
    names = " ".join(vectors(run))
    sweeps = []
    for vds in VDS:
        sweeps += [f"alter vd dc = {sign * vds:g}",
                   f"dc vg 0 {stop:g} {sign * VGS_STEP:g}",
                   f"wrdata sweep_{vds:g}.txt {names}"]
    return "\n".join([
        f"gm/ID sweep of {run.device} L = {run.length:g} um, {run.process}, {run.temp} C",
        f".lib {library(run.name)} {run.process}",
        f".temp {run.temp}",
        "vd d 0 0",
        "vg g 0 0",
        f"xm1 d g 0 0 sky130_fd_pr__{run.device} w={WIDTH:g} l={run.length:g} nf=1",
        ".control",
        "set num_threads=1",
        "set norefvalue",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"save {names}",
        *sweeps,
        ".endc",
        ".end",
        "",
    ])


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def parse_sweep(text, run, vds):
    """Rows of one wrdata file as (vgs, id, gm, gds, cgg, vth) magnitudes, per device, on the full grid."""
    where = f"{run.name} vds {vds:g}"
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{where}: the sweep output is empty")
    expected = ["v-sweep"] + vectors(run)
    if lines[0].split() != expected:
        raise TableError(f"{where}: the sweep output's header is {lines[0].strip()[:120]!r}")

    sign = DEVICES[run.device][0]
    grid = vgs_grid()
    if len(lines) - 1 != len(grid):
        raise TableError(f"{where}: {len(lines) - 1} points in the sweep output, {len(grid)} expected")

    rows = []
    for number, (line, vgs) in enumerate(zip(lines[1:], grid), start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{where}: line {number} of the sweep output does not parse: {line.strip()[:120]!r}")
        if len(values) != len(expected):
            raise TableError(f"{where}: line {number} has {len(values)} values, {len(expected)} expected")
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{where}: line {number} holds a non-finite value: {line.strip()[:120]!r}")
        swept, current, gm, gds, cgg, cgso, cgdo, cgbo, vth = values
        if abs(sign * swept - vgs) > 1e-6:
            raise TableError(f"{where}: line {number} is at vgs {swept:g}, {vgs:g} expected")

        # an nmos draws its drain current out of vd, so i(vd) is negative
        drain = -sign * current
        if drain <= 0 or gm <= 0 or gds <= 0:
            raise TableError(f"{where}: id {drain:g}, gm {gm:g} and gds {gds:g} at vgs {vgs:g} must be positive")

        # ngspice's cgg leaves out the overlap capacitance, which is added here
        total = cgg + cgso + cgdo + cgbo
        if total <= 0:
            raise TableError(f"{where}: gate capacitance {total:g} at vgs {vgs:g} must be positive")
        # the model already gives a pmos threshold as a magnitude
        rows.append((vgs, drain, gm, gds, total, vth))
    return rows


def table_rows(run, sweeps):
    """CSV rows of one run from its parsed sweeps (a dict of vds to parse_sweep rows)."""
    rows = []
    for vds in VDS:
        for vgs, drain, gm, gds, cgg, vth in sweeps[vds]:
            if kept(vgs):
                rows.append((run.process, run.temp, vds, vgs,
                             drain / WIDTH, gm / drain, gds / drain, cgg / WIDTH, vth))
    return rows


def simulate(run, build):
    folder = Path(build, run.name)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep_*.txt"):
        old.unlink()

    # start-up file of the kit's combined models: hsa compatibility and no model check
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck(run))

    # run ngspice, which exits with 0 after most errors
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    found = errors(log)
    if done.returncode != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise TableError(f"{run.name}: ngspice failed ({detail}), see {folder / 'ngspice.log'}")

    # read the sweeps
    sweeps = {}
    for vds in VDS:
        path = folder / f"sweep_{vds:g}.txt"
        if not path.is_file():
            raise TableError(f"{run.name}: ngspice wrote no {path.name}")
        sweeps[vds] = parse_sweep(path.read_text(), run, vds)
    return table_rows(run, sweeps)


def format_row(row):
    process, temp, vds, vgs, *values = row
    return ",".join([process, f"{temp:d}", f"{vds:g}", f"{vgs:.2f}"] + [f"{value:.{DIGITS}g}" for value in values])


def write(path, rows):
    ordered = sorted(rows, key=lambda row: row[:4])
    path.write_text("\n".join([HEADER] + [format_row(row) for row in ordered]) + "\n")


def generate(workers, build, out):
    jobs = runs()
    library(jobs[0].name)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    print(f"{len(jobs)} runs on {workers} workers into {build}", flush=True)

    # run the sweeps, stopping at the first failure
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(simulate, run, build): run for run in jobs}
        for count, future in enumerate(as_completed(pending), start=1):
            run = pending[future]
            try:
                results[run] = future.result()
            except Exception as error:
                for other in pending:
                    other.cancel()
                if isinstance(error, TableError):
                    raise
                raise TableError(f"{run.name}: {error!r}") from error
            print(f"[{count}/{len(jobs)}] {run.name} done at {time.monotonic() - start:.1f} s", flush=True)

    # write one file per device and length
    for device, (_, lengths) in DEVICES.items():
        for length in lengths:
            rows = [row for run in jobs if (run.device, run.length) == (device, length) for row in results[run]]
            path = out / f"{stem(device, length)}.csv"
            write(path, rows)
            print(f"wrote {path} ({len(rows)} rows, {path.stat().st_size / 1000:.0f} kB)", flush=True)
    print(f"generated in {time.monotonic() - start:.1f} s on {workers} workers", flush=True)


# loading

def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}:{number}: {text!r} is not a number")
    if not math.isfinite(value):
        raise TableError(f"{path}:{number}: {text!r} is not finite")
    return value


class Table:
    """A gm/ID table of one device and length. Voltages and currents of a PMOS are magnitudes."""

    def __init__(self, name, processes, temps, vds, vgs, values):
        self.name = name
        self.processes = processes
        self.temps = temps
        self.vds = tuple(float(value) for value in vds)
        self.vgs = tuple(float(value) for value in vgs)
        self._vds = np.array(self.vds)
        self._vgs = np.array(self.vgs)
        self._values = values  # (process, temp) -> array [vds, vgs, column]

    def _sheet(self, process, temp):
        key = (process, float(temp))
        if key not in self._values:
            raise TableError(f"{self.name}: no data at process {process!r} and {temp} C "
                             f"(processes {', '.join(self.processes)}, temps {', '.join(f'{t:g}' for t in self.temps)})")
        return self._values[key]

    def _row(self, process, temp, vds):
        """Every column along vgs at one vds, interpolated linearly between the two nearest vds."""
        sheet = self._sheet(process, temp)
        low, high = self.vds[0], self.vds[-1]
        if not low - 1e-12 <= vds <= high + 1e-12:
            raise TableError(f"{self.name}: vds {vds:g} V is outside the table ({low:g} to {high:g} V)")
        if len(self.vds) == 1:
            return sheet[0]
        index = min(max(int(np.searchsorted(self._vds, vds, side="right")) - 1, 0), len(self.vds) - 2)
        share = (vds - self.vds[index]) / (self.vds[index + 1] - self.vds[index])
        return (1 - share) * sheet[index] + share * sheet[index + 1]

    def point(self, process, temp, vds, vgs):
        row = self._row(process, temp, vds)
        low, high = self.vgs[0], self.vgs[-1]
        if not low - 1e-12 <= vgs <= high + 1e-12:
            raise TableError(f"{self.name}: vgs {vgs:g} V is outside the table ({low:g} to {high:g} V)")
        values = {column: float(np.interp(vgs, self._vgs, row[:, place])) for place, column in enumerate(VALUES)}
        return {"process": process, "temp": temp, "vds": vds, "vgs": vgs, **values}

    def vgs_at(self, process, temp, vds, id_per_um=None, gm_id=None):
        """The gate voltage at which id_per_um or gm_id is reached. The current is found on its rise
        from the lowest vgs and gm/ID on its fall from the highest, so a gm/ID above the peak of the
        curve is not reached."""
        if (id_per_um is None) == (gm_id is None):
            raise TableError(f"{self.name}: give exactly one of id_per_um and gm_id")
        row = self._row(process, temp, vds)
        if id_per_um is not None:
            column, target, order = row[:, VALUES.index("id_per_um")], id_per_um, range(len(self.vgs) - 1)
        else:
            column, target, order = row[:, VALUES.index("gm_id")], gm_id, range(len(self.vgs) - 2, -1, -1)

        for index in order:
            first, second = column[index], column[index + 1]
            if min(first, second) <= target <= max(first, second):
                if first == second:
                    return float(self.vgs[index])
                share = (target - first) / (second - first)
                return float(self.vgs[index] + share * (self.vgs[index + 1] - self.vgs[index]))
        name = "id_per_um" if id_per_um is not None else "gm_id"
        raise TableError(f"{self.name}: {name} {target:g} is not reached at {process}, {temp} C, vds {vds:g} V "
                         f"(from {column.min():g} to {column.max():g})")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise TableError(f"{path}: the header is {lines[0][:120] if lines else ''!r}, {HEADER!r} expected")

    # read rows
    points = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(words)} fields, {len(COLUMNS)} expected")
        process = words[0].strip()
        if not process:
            raise TableError(f"{path}:{number}: the process is empty")
        temp, vds, vgs, *values = (_number(word, path, number) for word in words[1:])
        key = (process, temp, round(vds, 6), round(vgs, 6))
        if key in points:
            raise TableError(f"{path}:{number}: duplicate point {process}, {temp:g} C, vds {vds:g}, vgs {vgs:g}")
        points[key] = values
    if not points:
        raise TableError(f"{path}: the table holds no points")

    # check the grid is complete
    processes = sorted({key[0] for key in points})
    temps = sorted({key[1] for key in points})
    drains = sorted({key[2] for key in points})
    gates = sorted({key[3] for key in points})
    if len(gates) < 2:
        raise TableError(f"{path}: the table needs at least two vgs points")
    values = {}
    for process in processes:
        for temp in temps:
            sheet = np.empty((len(drains), len(gates), len(VALUES)))
            for row, vds in enumerate(drains):
                for place, vgs in enumerate(gates):
                    found = points.get((process, temp, vds, vgs))
                    if found is None:
                        raise TableError(f"{path}: missing point {process}, {temp:g} C, vds {vds:g}, vgs {vgs:g}")
                    sheet[row, place] = found
            values[(process, temp)] = sheet
    return Table(path.stem, tuple(processes), tuple(temps), drains, gates, values)


def load(device, length, folder=DATA):
    return read(Path(folder, f"{stem(device, length)}.csv"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the gm/ID tables with ngspice.")
    parser.add_argument("--workers", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--build", default="build/tables", help="folder of the runs")
    parser.add_argument("--out", default=str(DATA), help="folder of the CSV files")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        generate(args.workers, Path(args.build).resolve(), Path(args.out))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
