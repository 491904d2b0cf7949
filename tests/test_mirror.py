# Current mirror tests

import re

import pytest

from surfbaseband.cells import CELLS
from surfbaseband.layout.cell import PROP_UNIT, CellError
from surfbaseband.primitives.mirror import mirror, mirror_order
from surfbaseband.tech.sky130 import TechError
from views import instance_lines, subckts

STOPS = (CellError, TechError)
MIRRORS = [name for name in CELLS if name.startswith("mirror_")]
TOLERANCE = 5  # nm


def ring_net(name):
    return "VSS" if name.startswith("mirror_n") else "VDD"


def ratio_of(name):
    return int(re.search(r"_1to(\d+)_", name).group(1))


def centroid(instances):
    boxes = [instance.cell.bbox().transformed(instance.trans) for instance in instances]
    return (sum(box.center().x for box in boxes) / len(boxes),
            sum(box.center().y for box in boxes) / len(boxes))


# row order

@pytest.mark.parametrize("ratio, order", [
    (1, ["out", "ref", "ref", "out"]),
    (2, ["out", "ref", "out"]),
    (3, ["out"] * 3 + ["ref"] * 2 + ["out"] * 3),
    (4, ["out", "out", "ref", "out", "out"]),
    (8, ["out"] * 4 + ["ref"] + ["out"] * 4),
])
def test_order_about_reference(ratio, order):
    found = mirror_order(ratio)
    print(ratio, found)
    assert found == order
    assert found == found[::-1]
    assert found.count("out") == ratio * found.count("ref")


# port order and netlist

@pytest.mark.parametrize("name", MIRRORS)
def test_port_order(name, built_cells):
    cell = built_cells[name]
    heads = [line for line in cell.to_spice().splitlines()
             if line.startswith(f".subckt {name} ")]
    print(name, heads)
    assert len(heads) == 1
    assert heads[0].split()[2:] == ["IN", "OUT", "S", ring_net(name)]


@pytest.mark.parametrize("name", MIRRORS)
def test_one_line_per_unit(name, built_cells):
    cell = built_cells[name]
    lines = instance_lines(cell)
    references = 1 if ratio_of(name) % 2 == 0 else 2
    expected = references * (ratio_of(name) + 1) + 2
    print(f"{name}: {len(lines)} instance lines, {len(cell.instances)} drawn, {expected} expected")
    assert len(lines) == len(cell.instances) == expected
    assert [line[0] for line in lines] == [instance.name for instance in cell.instances]
    spice = cell.to_spice()
    assert not re.search(r"\bm\s*=", spice, re.IGNORECASE)

    # reference and output units are one cell
    units = {instance.cell.name for instance in cell.instances if instance.unit}
    assert len(units) == 1
    blocks = subckts(spice)
    assert len(blocks[units.pop()]["lines"]) == 1


@pytest.mark.parametrize("name", MIRRORS)
def test_unit_nets(name, built_cells):
    cell = built_cells[name]
    ring = ring_net(name)
    device_of = {instance.name: instance.unit for instance in cell.instances}
    counts = {"ref": 0, "out": 0}
    for instance_name, nets in instance_lines(cell):
        device = device_of[instance_name]
        print(name, instance_name, device, nets)
        if device is None:
            assert instance_name.startswith("dummy")
            assert set(nets.values()) == {ring}
            continue
        counts[device] += 1
        drain = "IN" if device == "ref" else "OUT"
        assert nets == {"D": drain, "G": "IN", "S": "S", "B": ring}
    assert counts["out"] == ratio_of(name) * counts["ref"]


# placement

@pytest.mark.parametrize("name", MIRRORS)
def test_symmetric_about_reference(name, built_cells):
    cell = built_cells[name]
    row = sorted(cell.instances, key=lambda instance: instance.trans.disp.x)
    order = [instance.unit or "dummy" for instance in row]
    print(name, order)
    assert order[0] == order[-1] == "dummy"
    assert order[1:-1] == mirror_order(ratio_of(name))
    assert len({instance.trans.disp.y for instance in row}) == 1

    # compare the device centroids
    references = [instance for instance in row if instance.unit == "ref"]
    outputs = [instance for instance in row if instance.unit == "out"]
    (ref_x, ref_y), (out_x, out_y) = centroid(references), centroid(outputs)
    print(name, "ref", (ref_x, ref_y), "out", (out_x, out_y))
    assert abs(ref_x - out_x) <= TOLERANCE and abs(ref_y - out_y) <= TOLERANCE


@pytest.mark.parametrize("name", MIRRORS)
def test_unit_property_in_gds(name, read_layout):
    layout = read_layout(name)
    top = layout.top_cell()
    devices = [instance.property(PROP_UNIT) for instance in top.each_inst()]
    tagged = [str(device) for device in devices if device is not None]
    print(name, sorted(tagged))
    assert set(tagged) == {"ref", "out"}
    assert tagged.count("out") == ratio_of(name) * tagged.count("ref")
    assert devices.count(None) == 2


# sizes that build and sizes that stop

@pytest.mark.parametrize("options", [
    {"ratio": 2, "w": 0.42},
    {"ratio": 1, "w": 0.84},
    {"ratio": 4.0, "w": 2.0},
    {"ratio": 4, "w": 2.0, "kind": "pfet_01v8_lvt", "l": 0.35},
], ids=str)
def test_least_sizes_build(options):
    cell = mirror(**options)
    print(cell.name, len(cell.instances))
    assert f"_1to{int(options['ratio'])}_" in cell.name


@pytest.mark.parametrize("options, message", [
    ({"ratio": 0}, "whole number"),
    ({"ratio": -4}, "whole number"),
    ({"ratio": 2.5}, "whole number"),
    ({"ratio": "4"}, "whole number"),
    ({"ratio": True}, "whole number"),
    ({"ratio": None}, "whole number"),
    ({"w": -2.0}, "positive"),
    ({"w": 0}, "positive"),
    ({"w": 0.415}, "below 0.42"),
    ({"ratio": 3, "w": 0.8}, "below 0.42"),
    ({"w": 2.0, "nf": 5}, "below 0.42"),
    ({"w": 2.002}, "grid"),
    ({"ratio": 3, "w": 2.005}, "grid"),
    ({"kind": "pfet_01v8_lvt", "l": 0.345}, "below 0.35"),
    ({"kind": "pfet_01v8_lvt", "l": 0.15}, "below 0.35"),
    ({"kind": "nfet_05v0"}, "unknown device"),
    ({"kit": "nokit"}, "nokit"),
], ids=str)
def test_garbled_size_stops(options, message):
    with pytest.raises(STOPS, match=message) as error:
        mirror(**options)
    print(f"mirror({options}): {error.value}")
