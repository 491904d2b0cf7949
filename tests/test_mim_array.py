# MiM capacitor array tests

import re
from fractions import Fraction

import klayout.db as kdb
import pytest

from surfbaseband.cells import CELLS
from surfbaseband.checks.centroid import check_files
from surfbaseband.layout.cell import PROP_NET, PROP_UNIT, CellError
from surfbaseband.primitives.mim_array import (feedback_capacitors, mim_array, mim_feedback,
                                                placement)
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import TechError
from views import instance_lines, subckts

STOPS = (CellError, TechError)
MIMS = [name for name in CELLS if name.startswith("mim_")]
METALS = {68: tech.MET1, 69: tech.MET2, 70: tech.MET3, 71: tech.MET4}
PIN = 16
WIRING = [tech.MET1, tech.VIA1, tech.MET2, tech.VIA2, tech.MET3, tech.VIA3, tech.MET4, tech.CAPM]

# capacitors of each library cell: name -> (units, top)
EXPECTED = {
    "mim_2x4_w1": {"A": (4, "TOP_A"), "B": (4, "TOP_B")},
    "mim_1to4_w5": {"A": (1, "TOP"), "B": (4, "TOP")},
    "mim_cf_w2p6": {f"{part}_{path}": (units, f"TOP_{path}")
                    for path in ("IP", "QP", "QN", "IN")
                    for part, units in (("CF", 20), ("T0", 2), ("T1", 4), ("T2", 8))},
}


@pytest.fixture(scope="module")
def cells():
    built = {}
    for name in MIMS:
        built[name] = CELLS[name]()
        print(f"built {name}: {len(built[name].instances)} instances")
    return built


@pytest.fixture(scope="module")
def layouts(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    read = {}
    for name, cell in cells.items():
        path = folder / f"{name}.gds"
        cell.to_gds(path)
        layout = kdb.Layout()
        layout.read(str(path))
        read[name] = (path, layout)
        print(f"wrote and read {path}")
    return read


def centroids(cell):
    """Centroid of every capacitor's units, from their extents in the description, in nm."""
    points = {}
    for instance in cell.instances:
        if instance.unit:
            box = instance.cell.bbox().transformed(instance.trans)
            point = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
            points.setdefault(instance.unit, []).append(point)
    return {device: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
            for device, found in points.items()}


def test_library_holds_the_expected_cells():
    print("mim cells:", MIMS)
    assert sorted(MIMS) == sorted(EXPECTED)


# port order and netlist

@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_port_order(name, cells):
    cell = cells[name]
    expected = EXPECTED[name]
    tops = list(dict.fromkeys(top for _, top in expected.values()))
    heads = [line for line in cell.to_spice().splitlines() if line.startswith(f".subckt {name} ")]
    print(name, heads)
    assert len(heads) == 1
    assert heads[0].split()[2:] == tops + list(expected) + ["VSS"]


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_top_plate_first(name, cells):
    cell = cells[name]
    unit = cell.unit
    blocks = subckts(cell.to_spice())
    lines = blocks[unit.name]["lines"]
    print(name, blocks[unit.name])
    assert blocks[unit.name]["ports"] == ["TOP", "BOT"]
    assert len(lines) == 1
    words = lines[0]
    assert words[1:4] == ["TOP", "BOT", "sky130_fd_pr__cap_mim_m3_1"]
    assert words[4:] == [f"w={unit.w:g}", f"l={unit.l:g}"]

    # the first node is the capm, the second the met3 plate under it
    capm = [shape.net for shape in unit.shapes if shape.layer == tech.CAPM]
    plate = [shape.net for shape in unit.shapes if shape.layer == tech.MET3]
    print(name, "capm nets", capm, "met3 nets", plate)
    assert capm == ["TOP"] and plate == ["BOT"]


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_one_line_per_unit(name, cells):
    cell = cells[name]
    lines = instance_lines(cell)
    rows, columns = len(cell.row_tops), max(column for _, column in cell.sites) + 1
    drawn = (rows + 2) * (columns + 2)
    print(f"{name}: {len(lines)} instance lines, {len(cell.instances)} drawn, {drawn} expected")
    assert len(lines) == len(cell.instances) == drawn
    assert [line[0] for line in lines] == [instance.name for instance in cell.instances]
    assert not re.search(r"\bm\s*=", cell.to_spice(), re.IGNORECASE)

    # every unit of a capacitor is one line, and every dummy is shorted to VSS
    counts = {}
    dummies = 0
    for instance_name, nets in lines:
        if instance_name.startswith("dummy_"):
            assert nets == {"TOP": "VSS", "BOT": "VSS"}, instance_name
            dummies += 1
            continue
        capacitor = instance_name.rsplit("_", 1)[0]
        units, top = EXPECTED[name][capacitor]
        assert nets == {"TOP": top, "BOT": capacitor}, instance_name
        counts[capacitor] = counts.get(capacitor, 0) + 1
    print(f"{name}: units {counts}, {dummies} dummies")
    assert counts == {capacitor: units for capacitor, (units, _) in EXPECTED[name].items()}
    assert dummies == 2 * (rows + columns) + 4


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_units_carry_their_capacitor(name, layouts):
    _, layout = layouts[name]
    top = layout.cell(name)
    counts, plain = {}, 0
    for instance in top.each_inst():
        device = instance.property(PROP_UNIT)
        if device is None:
            plain += 1
        else:
            counts[device] = counts.get(device, 0) + 1
    print(f"{name}: {counts}, {plain} instances without a unit")
    assert counts == {capacitor: units for capacitor, (units, _) in EXPECTED[name].items()}
    assert plain == sum(1 for instance in top.each_inst()) - sum(counts.values())


# labels and nets

@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_every_port_labelled_on_metal(name, cells, layouts):
    _, layout = layouts[name]
    top = layout.cell(name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN or info.layer not in METALS:
            continue
        drawing = kdb.Region(top.begin_shapes_rec(layout.layer(*METALS[info.layer])))
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                covered = drawing.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
                print(f"{name}: {shape.text.string} on {info.layer}/{info.datatype} at {point}, "
                      f"on drawn metal: {not covered.is_empty()}")
                if not covered.is_empty():
                    found.setdefault(shape.text.string, []).append(info.layer)
    print(f"{name}: ports {cells[name].ports}, labelled {sorted(found)}")
    assert sorted(found) == sorted(cells[name].ports)
    assert all(len(layers) == 1 for layers in found.values())


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_wiring_tagged_with_nets(name, cells):
    cell = cells[name]
    for owner in (cell, cell.unit):
        untagged = [shape for shape in owner.shapes if shape.layer in WIRING and not shape.net]
        print(f"{owner.name}: {len(owner.shapes)} shapes, {len(untagged)} without a net")
        assert not untagged
    nets = {shape.net for shape in cell.shapes}
    assert nets <= set(cell.ports), nets - set(cell.ports)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_nets_written_to_gds(name, layouts):
    _, layout = layouts[name]
    top = layout.cell(name)
    tagged = total = 0
    for layer in WIRING:
        for shape in top.shapes(layout.layer(*layer)).each():
            total += 1
            tagged += shape.property(PROP_NET) is not None
    print(f"{name}: {tagged} of {total} wiring shapes carry a net")
    assert total and tagged == total


# common centroid

@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_capacitors_on_common_centroid(name, cells):
    found = centroids(cells[name])
    common = (sum(x for x, _ in found.values()) / len(found),
              sum(y for _, y in found.values()) / len(found))
    for device, (x, y) in sorted(found.items()):
        print(f"{name}: {device} centroid ({float(x):.1f}, {float(y):.1f}) nm, common "
              f"({float(common[0]):.1f}, {float(common[1]):.1f})")
        assert (x, y) == common


def test_centroid_check_passes_on_gds(layouts):
    report = check_files([str(path) for path, _ in layouts.values()])
    print(f"centroid check: passed {report.passed}, {len(report.results)} cells")
    assert report.passed
    assert len(report.results) == len(layouts)


@pytest.mark.parametrize("capacitors, columns", [
    ([("A", 4, "T"), ("B", 4, "T")], 4),
    ([("A", 1, "T"), ("B", 4, "T")], 5),
    ([("A", 4, "T"), ("B", 4, "U")], 2),
    ([("A", 3, "T"), ("B", 6, "T")], 3),
    ([("A", 6, "T"), ("B", 3, "T")], 3),
    ([("A", 10, "T"), ("D", 6, "U"), ("E", 4, "U"), ("B", 3, "V"), ("C", 2, "V")], 5),
    (feedback_capacitors(), 17),
])
def test_placement_mirrors_every_unit(capacitors, columns):
    sites, row_tops = placement(capacitors, columns)
    rows = len(row_tops)
    top_of = {name: top for name, _, top in capacitors}
    print(f"{columns} columns, rows {row_tops}")
    for (row, column), name in sorted(sites.items()):
        assert sites[(rows - 1 - row, columns - 1 - column)] == name
        assert row_tops[row] == top_of[name]
    assert row_tops == row_tops[::-1]
    assert len(sites) == rows * columns
    counts = {name: list(sites.values()).count(name) for name, _, _ in capacitors}
    assert counts == {name: units for name, units, _ in capacitors}


def test_feedback_rows_and_spread():
    sites, row_tops = placement(feedback_capacitors(), 17)
    print("rows", row_tops)
    assert row_tops == ["TOP_IP", "TOP_QP", "TOP_QN", "TOP_IN",
                        "TOP_IN", "TOP_QN", "TOP_QP", "TOP_IP"]
    row = [sites[(0, column)].split("_")[0] for column in range(17)]
    print("lowest row", row)
    assert row[8] == "T0"
    assert row.count("CF") == 10 and row.count("T2") == 4 and row.count("T1") == 2


# garbled input

@pytest.mark.parametrize("w, l", [(0.995, 2.6), (2.6, 0.995), (0.5, 0.5)])
def test_unit_below_least_size_stops(w, l):
    with pytest.raises(CellError, match="below the least MiM size of 1 um") as caught:
        mim_array([("A", 1, "T"), ("B", 2, "T")], w, l, 3)
    print(caught.value)


def test_unit_at_least_size_builds():
    cell = mim_array([("A", 1, "T"), ("B", 2, "T")], 1.0, 1.0, 3, "mim_least")
    print(cell.name, len(cell.instances))
    assert len(cell.instances) == 15


@pytest.mark.parametrize("w", [2.601, 2.6025])
def test_unit_off_grid_stops(w):
    with pytest.raises(TechError, match="off the 0.005 um grid") as caught:
        mim_array([("A", 2, "T"), ("B", 2, "T")], w, 2.6, 2)
    print(caught.value)


@pytest.mark.parametrize("units", [0, -4, 2.5, True, "4", None])
def test_units_not_whole_stop(units):
    with pytest.raises(CellError, match="whole number of units of at least 1") as caught:
        mim_array([("A", units, "T"), ("B", 4, "T")], 2.6, 2.6, 2)
    print(caught.value)


@pytest.mark.parametrize("fixed", [0, -20, 20.0])
def test_fixed_part_not_whole_stops(fixed):
    with pytest.raises(CellError, match="whole number of units of at least 1") as caught:
        mim_feedback(fixed=fixed)
    print(caught.value)


@pytest.mark.parametrize("trim", [(2, 4, 6), (2, 2, 8), (4, 2, 1), (8, 4, 2), (1, 2), (1, 2, 4, 8),
                                  (0, 0, 0), (1.0, 2, 4), (1, 2.0, 4), 2, "124", None])
def test_trim_not_binary_stops(trim):
    with pytest.raises(CellError, match="trim bank must step 1:2:4") as caught:
        feedback_capacitors(20, trim)
    print(caught.value)


@pytest.mark.parametrize("trim", [(1, 2, 4), (2, 4, 8), (3, 6, 12)])
def test_trim_binary_accepted(trim):
    capacitors = feedback_capacitors(20, trim)
    print(trim, capacitors[:4])
    assert [units for _, units, _ in capacitors[:4]] == [20, *trim]


def test_trim_set_that_fills_no_two_rows_stops():
    with pytest.raises(CellError, match="does not fill two rows") as caught:
        mim_feedback(fixed=21)
    print(caught.value)


def test_kit_nokit_stops():
    for build in (lambda: mim_array([("A", 2, "T"), ("B", 2, "T")], kit="nokit"),
                  lambda: mim_feedback(kit="nokit")):
        with pytest.raises(TechError, match="unknown PDK 'nokit'") as caught:
            build()
        print(caught.value)


@pytest.mark.parametrize("capacitors, columns, says", [
    ([], 2, "no capacitors"),
    ([("A", 4)], 2, "a capacitor is"),
    ("A", 2, "a capacitor is"),
    ([("A", 4, "T"), ("A", 4, "T")], 2, "named twice"),
    ([("A", 4, "T"), ("B", 4, "A")], 2, "both a top and a bottom plate"),
    ([("VSS", 4, "T"), ("B", 4, "T")], 2, "kept for the dummies"),
    ([("A", 4, "VSS"), ("B", 4, "T")], 2, "kept for the dummies"),
    ([("A-1", 4, "T"), ("B", 4, "T")], 2, "no usable net name"),
    ([("A", 4, "T"), ("B", 4, "")], 2, "no usable net name"),
    ([("A", 3, "T"), ("B", 4, "T")], 2, "not a whole number of rows of 2"),
    ([("A", 4, "T"), ("B", 4, "T")], 0, "columns must be a whole number"),
    ([("A", 4, "T"), ("B", 4, "T")], 2.0, "columns must be a whole number"),
    ([("A", 3, "T"), ("B", 3, "U")], 3, "only one of them can take the middle row"),
    ([("A", 3, "T"), ("B", 3, "T"), ("C", 3, "T")], 3, "odd unit counts"),
    ([("A", 1, "T"), ("B", 3, "T")], 4, "odd unit counts"),
])
def test_garbled_capacitors_stop(capacitors, columns, says):
    with pytest.raises(CellError, match=says) as caught:
        mim_array(capacitors, 2.6, 2.6, columns)
    print(caught.value)


def test_too_many_bottom_plates_in_a_row_stop():
    capacitors = [(f"C{index}", 2, "T") for index in range(4)]
    with pytest.raises(CellError, match="do not fit under one row") as caught:
        mim_array(capacitors, 1.0, 1.0, 4, "mim_crowded")
    print(caught.value)
    cell = mim_array(capacitors[:3], 1.0, 1.0, 3, "mim_three")
    print(cell.name, "holds three bottom plates a row")
