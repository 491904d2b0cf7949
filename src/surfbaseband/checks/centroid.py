# Common-centroid check

import argparse
import glob
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from surfbaseband.layout.cell import PROP_UNIT

LIMIT_NM = 5
DEFAULT_FILES = "build/gds/*.gds"

# every GDS stream opens with a HEADER record of six bytes
GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])


class CentroidError(Exception):
    pass


@dataclass
class CellResult:
    path: str
    cell: str
    offsets: dict  # device -> (dx, dy) from the common centroid, nm

    def squared(self, device):
        dx, dy = self.offsets[device]
        return dx * dx + dy * dy

    def distance(self, device):
        return float(self.squared(device)) ** 0.5

    @property
    def worst(self):
        return max(sorted(self.offsets), key=self.squared)

    @property
    def passed(self):
        return self.squared(self.worst) <= LIMIT_NM * LIMIT_NM


@dataclass
class Report:
    results: list
    errors: list

    @property
    def passed(self):
        judged = bool(self.results)
        return judged and not self.errors and all(result.passed for result in self.results)


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise CentroidError("no such file")

    # refuse any other stream, because klayout would also read OASIS, DXF or CIF
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CentroidError("not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"unreadable GDS ({error})") from None
    return layout


def unit_centres(cell):
    """Bounding-box centres of the cell's unit instances, by device, in database units."""
    centres = {}
    for instance in cell.each_inst():
        device = instance.property(PROP_UNIT)
        if device is None:
            continue
        device = str(device).strip()
        where = f"{cell.name}: instance of {instance.cell.name} at ({instance.trans.disp})"
        if not device:
            raise CentroidError(f"{where} has an empty unit property")
        box = instance.bbox()
        if box.empty():
            raise CentroidError(f"{where} is a unit of {device} with nothing drawn")
        centre = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
        centres.setdefault(device, []).append(centre)
    return centres


def mean(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def device_offsets(centres, nm_per_dbu):
    """Offset of each device's centroid from the common centroid, in nm."""
    centroids = {device: mean(points) for device, points in centres.items()}
    common_x, common_y = mean(list(centroids.values()))
    return {device: ((x - common_x) * nm_per_dbu, (y - common_y) * nm_per_dbu)
            for device, (x, y) in centroids.items()}


def check_file(path):
    """Results of every cell of one GDS file that holds units of two or more devices."""
    layout = read_gds(path)
    nm_per_dbu = Fraction(str(layout.dbu)) * 1000
    results = []
    single = []

    # group the units of each cell by device
    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        centres = unit_centres(cell)
        if len(centres) == 1:
            single.append(f"{cell.name} ({next(iter(centres))})")
        elif centres:
            results.append(CellResult(str(path), cell.name, device_offsets(centres, nm_per_dbu)))
    return results, single


def check_files(paths):
    report = Report([], [])
    if not paths:
        report.errors.append(f"no GDS file given, and none found as {DEFAULT_FILES}")
        print(f"FAIL  {report.errors[-1]}", flush=True)

    # judge each file, and go on past one that cannot be read
    for path in paths:
        try:
            results, single = check_file(path)
        except CentroidError as error:
            report.errors.append(f"{path}: {error}")
            print(f"FAIL  {report.errors[-1]}", flush=True)
            continue

        # print each judged cell, then what was left unjudged
        for result in results:
            dx, dy = result.offsets[result.worst]
            verdict = "PASS" if result.passed else "FAIL"
            beyond = "" if result.passed else f", more than {LIMIT_NM} nm"
            print(f"{verdict}  {path} {result.cell}: worst device {result.worst} lies "
                  f"{result.distance(result.worst):.2f} nm from the common centroid{beyond} "
                  f"(dx {float(dx):+.2f} nm, dy {float(dy):+.2f} nm, "
                  f"{len(result.offsets)} devices)", flush=True)
        for name in single:
            print(f"note  {path} {name}: one device only, no common centroid to compare",
                  flush=True)
        if not results:
            held = "no cell with two or more devices" if single else "no multi-unit device"
            print(f"note  {path} holds {held}", flush=True)
        report.results += results

    # sum up
    failed = [result for result in report.results if not result.passed]
    counts = (f"{len(report.results)} cells in {len(paths)} files, {len(failed)} off by more "
              f"than {LIMIT_NM} nm, {len(report.errors)} inputs not checked")
    if report.passed:
        print(f"centroid check passed: {counts}", flush=True)
    else:
        if paths and not report.results and not report.errors:
            print("FAIL  none of the files holds a multi-unit device, so nothing was judged",
                  flush=True)
        print(f"centroid check failed: {counts}", flush=True)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Fail when a device's centroid lies more than {LIMIT_NM} nm (Euclidean) "
                    "from the common centroid of its cell.")
    parser.add_argument("gds", nargs="*", help=f"GDS files (default: {DEFAULT_FILES})")
    args = parser.parse_args(argv)
    paths = args.gds or sorted(glob.glob(DEFAULT_FILES))
    report = check_files(paths)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
