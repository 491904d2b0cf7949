# Centroid check tests

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from surfbaseband.cells import CELLS
from surfbaseband.checks import centroid
from surfbaseband.layout.cell import PROP_UNIT

UNIT_W, UNIT_H = 400, 300  # nm
PITCH = 500  # nm


def write_gds(path, cells):
    """Write cells of unit instances, each given as (device or None, x, y, mirrored)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(65, 20)).insert(kdb.Box(0, 0, UNIT_W, UNIT_H))
    for name, units in cells.items():
        cell = layout.create_cell(name)
        for device, x, y, mirrored in units:
            trans = kdb.Trans(kdb.Trans.M0 if mirrored else kdb.Trans.R0, x, y)
            array = kdb.CellInstArray(unit.cell_index(), trans)
            if device is None:
                cell.insert(array)
            else:
                cell.insert(array, layout.properties_id([[PROP_UNIT, device]]))
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    print(f"wrote {path}")
    return path


def abba(shift=(0, 0)):
    """Row of dummy A B B A dummy, the first unit of A moved by shift."""
    row = [(None, 0, 0, False)]
    for column, device in enumerate("ABBA", start=1):
        x, y = column * PITCH, 0
        if column == 1:
            x, y = x + shift[0], y + shift[1]
        row.append((device, x, y, False))
    row.append((None, 5 * PITCH, 0, False))
    return row


def run(paths, capsys):
    report = centroid.check_files([str(path) for path in paths])
    output = capsys.readouterr().out
    print(output)
    return report, output


# Offsets of exactly 5 nm and 6 nm are tested off the 5 nm grid, to pin the limit to 1 nm. In ABBA
# a unit moved by d pulls its device d/2 and the common centroid d/4, leaving both devices d/4 off.
@pytest.mark.parametrize("shift, offset, passes", [
    ((0, 0), 0, True),
    ((20, 0), 5, True),
    ((24, 0), 6, False),
    ((0, 20), 5, True),
    ((0, 24), 6, False),
    ((-24, 0), 6, False),
])
def test_unit_moved_at_limit(tmp_path, capsys, shift, offset, passes):
    path = write_gds(tmp_path / "abba.gds", {"abba": abba(shift)})
    report, output = run([path], capsys)
    result, = report.results
    print(f"shift {shift} nm gives {result.distance(result.worst):.2f} nm")
    assert result.distance(result.worst) == pytest.approx(offset)
    assert report.passed is passes
    assert f"{offset:.2f} nm from the common centroid" in output
    assert ("from the common centroid, more than 5 nm" in output) is not passes


# Euclidean distance, so 3 nm by 4 nm passes and 3 nm by 5 nm fails with each axis inside
@pytest.mark.parametrize("shift, passes", [((12, 16), True), ((12, 20), False)])
def test_limit_is_euclidean(tmp_path, capsys, shift, passes):
    path = write_gds(tmp_path / "abba.gds", {"abba": abba(shift)})
    report, _ = run([path], capsys)
    result, = report.results
    dx, dy = result.offsets[result.worst]
    print(f"shift {shift} nm gives dx {float(dx)} nm, dy {float(dy)} nm")
    assert abs(dx) <= 5 and abs(dy) <= 5
    assert report.passed is passes


# Two devices alone always lie equally far from their midpoint. Two small ones are added to
# balance the common centroid, so that the two under test can differ.
@pytest.mark.parametrize("first, second, passes", [(30, 12, False), (12, 30, False),
                                                    (4, 2, True), (2, 4, True)])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_device_is_named(tmp_path, capsys, first, second, passes, order):
    balance = (second - first) // 2
    units = [("P", first, 0, False), ("Q", -second, 0, False),
             ("R", balance, 0, False), ("S", balance, 0, False)]
    if order == "reversed":
        units.reverse()
    path = write_gds(tmp_path / "four.gds", {"four": units})
    report, output = run([path], capsys)
    result, = report.results
    worst, greatest = ("P", first) if first > second else ("Q", second)
    print(f"{order}: P {first} nm, Q {second} nm, reported {result.worst}")
    assert result.worst == worst
    assert result.distance(worst) == pytest.approx(greatest)
    assert f"worst device {worst} lies {greatest:.2f} nm" in output
    assert report.passed is passes


# mirror-like cells of one reference unit and four output units
MIRRORS = {
    "row": [(None, 0, 0, False), ("out", PITCH, 0, False), ("out", 2 * PITCH, 0, False),
            ("ref", 3 * PITCH, 0, False), ("out", 4 * PITCH, 0, False),
            ("out", 5 * PITCH, 0, False), (None, 6 * PITCH, 0, False)],
    "cross": [("ref", 0, 0, False), ("out", -PITCH, 0, False), ("out", PITCH, 0, False),
              ("out", 0, PITCH + UNIT_H, True), ("out", 0, -PITCH + UNIT_H, True)],
}


@pytest.mark.parametrize("name", sorted(MIRRORS))
def test_mirror_one_to_four_passes(tmp_path, capsys, name):
    path = write_gds(tmp_path / f"{name}.gds", {f"mirror_{name}": MIRRORS[name]})
    report, _ = run([path], capsys)
    result, = report.results
    print(f"{name}: {sorted(result.offsets)}")
    assert sorted(result.offsets) == ["out", "ref"]
    assert report.passed


def test_mirror_with_unit_moved_fails(tmp_path, capsys):
    units = list(MIRRORS["row"])
    units[3] = ("ref", 3 * PITCH + 15, 0, False)
    path = write_gds(tmp_path / "row.gds", {"mirror_row": units})
    report, output = run([path], capsys)
    assert not report.passed
    assert "lies 7.50 nm from the common centroid, more than 5 nm" in output


# inputs that cannot be judged
def test_missing_file_fails(tmp_path, capsys):
    good = write_gds(tmp_path / "abba.gds", {"abba": abba()})
    report, output = run([good, tmp_path / "absent.gds"], capsys)
    assert not report.passed
    assert "absent.gds: no such file" in output


@pytest.mark.parametrize("garble", ["random", "text", "empty", "truncated", "oasis"])
def test_garbled_file_fails(tmp_path, capsys, garble):
    good = write_gds(tmp_path / "abba.gds", {"abba": abba()})
    path = tmp_path / "garbled.gds"
    if garble == "random":
        path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(2000)))
    elif garble == "text":
        path.write_text("this is not a layout\n")
    elif garble == "empty":
        path.write_bytes(b"")
    elif garble == "truncated":
        path.write_bytes(good.read_bytes()[:150])
    else:
        layout = kdb.Layout()
        layout.read(str(good))
        options = kdb.SaveLayoutOptions()
        options.format = "OASIS"
        layout.write(str(path), options)
    report, output = run([good, path], capsys)
    assert not report.passed
    assert "garbled.gds: " in output
    assert "not a GDS file" in output or "unreadable GDS" in output


def test_empty_list_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code = centroid.main([])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "no GDS file given" in output
    report = centroid.check_files([])
    assert not report.passed


def test_empty_unit_property_fails(tmp_path, capsys):
    units = abba()
    units[2] = ("", units[2][1], 0, False)
    path = write_gds(tmp_path / "abba.gds", {"abba": units})
    report, output = run([path], capsys)
    assert not report.passed
    assert "empty unit property" in output


def test_file_without_units(tmp_path, capsys):
    bare = write_gds(tmp_path / "bare.gds", {"bare": [(None, 0, 0, False)]})
    report, output = run([bare], capsys)
    assert "bare.gds holds no multi-unit device" in output
    assert "nothing was judged" in output
    assert not report.passed
    good = write_gds(tmp_path / "abba.gds", {"abba": abba()})
    report, output = run([bare, good], capsys)
    assert "bare.gds holds no multi-unit device" in output
    assert report.passed


def test_one_device_alone_is_not_judged(tmp_path, capsys):
    path = write_gds(tmp_path / "lone.gds", {"lone": [("A", 0, 0, False), ("A", 700, 0, False)]})
    report, output = run([path], capsys)
    assert "one device only" in output
    assert not report.results
    assert not report.passed


def test_every_cell_is_read(tmp_path, capsys):
    path = write_gds(tmp_path / "two.gds", {"good": abba(), "moved": abba((40, 0))})
    report, output = run([path], capsys)
    print([(result.cell, result.passed) for result in report.results])
    assert {result.cell: result.passed for result in report.results} == \
        {"good": True, "moved": False}
    assert not report.passed


# built cells of the library
QUADS = ["switch_quad_w10", "switch_quad_w24"]


@pytest.mark.parametrize("name", QUADS)
def test_switch_quad_passes(tmp_path, capsys, name):
    path = tmp_path / f"{name}.gds"
    CELLS[name]().to_gds(path)
    report, output = run([path], capsys)
    result, = report.results
    assert sorted(result.offsets) == ["A", "B", "C", "D"]
    assert report.passed


# A quad unit moved by d pulls its switch d/2 and the common centroid d/8, leaving it 3d/8 off.
@pytest.mark.parametrize("shift, passes", [(10, True), (15, False)])
@pytest.mark.parametrize("name", QUADS)
def test_switch_quad_unit_moved(tmp_path, capsys, name, shift, passes):
    cell = CELLS[name]()
    instance, = [instance for instance in cell.instances if instance.name == "A0"]
    instance.trans = kdb.Trans(kdb.Vector(shift, 0)) * instance.trans
    path = tmp_path / f"{name}.gds"
    cell.to_gds(path)
    report, output = run([path], capsys)
    result, = report.results
    assert result.worst == "A"
    assert result.distance("A") == pytest.approx(3 * shift / 8)
    assert report.passed is passes


# command line
def test_command_exit_codes(tmp_path):
    source = Path(centroid.__file__).parents[2]
    environment = dict(os.environ, PYTHONPATH=str(source))
    good = write_gds(tmp_path / "abba.gds", {"abba": abba()})
    moved = write_gds(tmp_path / "moved.gds", {"moved": abba((40, 0))})
    for paths, code in [([good], 0), ([moved], 1), ([good, tmp_path / "absent.gds"], 1)]:
        done = subprocess.run([sys.executable, "-m", "surfbaseband.checks.centroid",
                               *map(str, paths)], capture_output=True, text=True,
                              env=environment, cwd=tmp_path)
        print(done.stdout, done.stderr)
        assert done.returncode == code
