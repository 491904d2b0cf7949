# Differential pair and PMOS unit tests

import re

import pytest

from surfbaseband.cells import CELLS
from surfbaseband.layout.cell import PROP_UNIT, CellError
from surfbaseband.primitives.diff_pair import diff_pair
from surfbaseband.primitives.guard_ring import guard_ring
from surfbaseband.primitives.mos import mos
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import TechError
from views import instance_lines, subckts

STOPS = (CellError, TechError)
PAIRS = [name for name in CELLS if name.startswith("diff_pair_")]
RINGS = [name for name in CELLS if name.startswith("guard_ring_ntap_")]
TOLERANCE = 5  # nm


def ring_net(name):
    return "VSS" if name.startswith("diff_pair_n") else "B"


def unit_centre(instance):
    box = instance.cell.bbox().transformed(instance.trans)
    return box.center().x, box.center().y


# port order and netlist

@pytest.mark.parametrize("name", PAIRS)
def test_port_order(name, built_cells):
    cell = built_cells[name]
    heads = [line for line in cell.to_spice().splitlines()
             if line.startswith(f".subckt {name} ")]
    print(name, heads)
    assert len(heads) == 1
    assert heads[0].split()[2:] == ["D1", "D2", "G1", "G2", "S", ring_net(name)]


@pytest.mark.parametrize("name", PAIRS)
def test_one_line_per_unit(name, built_cells):
    cell = built_cells[name]
    lines = instance_lines(cell)
    print(f"{name}: {len(lines)} instance lines, {len(cell.instances)} drawn units")
    assert len(lines) == len(cell.instances) == 6
    assert [line[0] for line in lines] == [instance.name for instance in cell.instances]
    spice = cell.to_spice()
    assert not re.search(r"\bm\s*=", spice, re.IGNORECASE)

    # every sub-cell holds exactly one device
    blocks = subckts(spice)
    for instance in cell.instances:
        devices = blocks[instance.cell.name]["lines"]
        assert len(devices) == 1, f"{instance.cell.name} holds {len(devices)} devices"


@pytest.mark.parametrize("name", PAIRS)
def test_unit_nets(name, built_cells):
    cell = built_cells[name]
    ring = ring_net(name)
    sides = {"A": ("D1", "G1"), "B": ("D2", "G2")}
    device_of = {instance.name: instance.unit for instance in cell.instances}
    for instance_name, nets in instance_lines(cell):
        device = device_of[instance_name]
        print(name, instance_name, device, nets)
        if device is None:
            assert instance_name.startswith("dummy")
            assert set(nets.values()) == {ring}
            continue
        drain, gate = sides[device]
        assert nets == {"D": drain, "G": gate, "S": "S", "B": ring}


# placement

@pytest.mark.parametrize("name", PAIRS)
def test_abba_with_end_dummies(name, built_cells):
    cell = built_cells[name]
    row = sorted(cell.instances, key=lambda instance: instance.trans.disp.x)
    order = [instance.unit or "dummy" for instance in row]
    print(name, order)
    assert order == ["dummy", "A", "B", "B", "A", "dummy"]
    assert len({instance.trans.disp.y for instance in row}) == 1


@pytest.mark.parametrize("name", PAIRS)
def test_centroids_coincide(name, built_cells):
    cell = built_cells[name]
    centres = {}
    for instance in cell.instances:
        if instance.unit:
            centres.setdefault(instance.unit, []).append(unit_centre(instance))
    assert sorted(centres) == ["A", "B"]
    mean = {device: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for device, points in centres.items()}
    print(name, mean)
    assert len(centres["A"]) == len(centres["B"]) == 2
    assert abs(mean["A"][0] - mean["B"][0]) <= TOLERANCE
    assert abs(mean["A"][1] - mean["B"][1]) <= TOLERANCE


@pytest.mark.parametrize("name", PAIRS)
def test_unit_property_in_gds(name, read_layout):
    layout = read_layout(name)
    top = layout.top_cell()
    devices = [instance.property(PROP_UNIT) for instance in top.each_inst()]
    print(name, devices)
    assert sorted(str(device) for device in devices if device is not None) == ["A", "A", "B", "B"]
    assert devices.count(None) == 2


# PMOS unit and its ntap ring

def test_pfet_unit_in_nwell():
    unit = mos("pfet_01v8_lvt", 0.42, 0.35)
    wells = [shape.box for shape in unit.shapes if shape.layer == tech.NWELL]
    print("nwell", wells, "diff", unit.diff)
    assert len(wells) == 1
    enclosure = tech.nm(tech.NWELL_PDIFF_ENCLOSURE)
    inner = wells[0].enlarged(-enclosure, -enclosure)
    assert inner.contains(unit.diff.p1) and inner.contains(unit.diff.p2)
    assert min(wells[0].width(), wells[0].height()) >= tech.nm(tech.NWELL_WIDTH)


@pytest.mark.parametrize("name", RINGS)
def test_ntap_ring_guards_one_pfet(name, built_cells):
    cell = built_cells[name]
    spice = cell.to_spice()
    print(spice)
    assert cell.ports == ["D", "G", "S", "VDD"]
    assert len(cell.instances) == 1
    assert "sky130_fd_pr__pfet_01v8_lvt" in spice
    assert " l=0.35 " in spice


def test_ptap_ring_keeps_its_length():
    cell = guard_ring(1.0, kind="ptap")
    print(cell.to_spice())
    assert "l=0.15 " in cell.to_spice()


# sizes that build and sizes that stop

@pytest.mark.parametrize("options", [
    {"w": 0.84},
    {"w": 0.84, "kind": "pfet_01v8_lvt", "l": 0.35},
    {"w": 1.68, "nf": 2},
], ids=str)
def test_least_sizes_build(options):
    cell = diff_pair(**options)
    print(cell.name, [instance.cell.name for instance in cell.instances])
    assert len(cell.instances) == 6


@pytest.mark.parametrize("options, message", [
    ({"w": -4.0}, "positive"),
    ({"w": 0}, "positive"),
    ({"w": 0.83}, "below 0.42"),
    ({"w": 0.8}, "below 0.42"),
    ({"w": 4.0, "nf": 5}, "below 0.42"),
    ({"w": 4.005}, "grid"),
    ({"kind": "pfet_01v8_lvt", "l": 0.345}, "below 0.35"),
    ({"kind": "pfet_01v8_lvt", "l": 0.15}, "below 0.35"),
    ({"l": -0.5}, "positive"),
    ({"nf": 0}, "nf"),
    ({"kind": "nfet_05v0"}, "unknown device"),
    ({"kit": "nokit"}, "nokit"),
], ids=str)
def test_garbled_size_stops(options, message):
    with pytest.raises(STOPS, match=message) as error:
        diff_pair(**options)
    print(f"diff_pair({options}): {error.value}")


@pytest.mark.parametrize("options, message", [
    ({"kind": "ntap", "l": 0.345}, "below 0.35"),
    ({"kind": "ntap", "w": 0.41}, "below 0.42"),
    ({"kind": "ntap", "kit": "nokit"}, "nokit"),
], ids=str)
def test_garbled_ntap_ring_stops(options, message):
    with pytest.raises(STOPS, match=message) as error:
        guard_ring(**options)
    print(f"guard_ring({options}): {error.value}")
