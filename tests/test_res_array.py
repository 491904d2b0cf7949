# Resistor array tests

import re

import pytest

from surfbaseband.cells import CELLS
from surfbaseband.layout.cell import PROP_NET, PROP_UNIT, CellError
from surfbaseband.primitives.res_array import interleave, res_array, resistor_unit, unit_nets
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import TechError
from views import instance_lines, subckts

STOPS = (CellError, TechError)
ARRAYS = [name for name in CELLS if name.startswith("res_array_")]
TOLERANCE = 5  # nm


def size_of(name):
    """Resistors, units, width and length from a cell name such as res_array_4x8_w0p69_l15p85."""
    found = re.fullmatch(r"res_array_(\d+)x(\d+)_w([\dp]+)_l([\dp]+)", name)
    resistors, units, w, l = found.groups()
    return int(resistors), int(units), float(w.replace("p", ".")), float(l.replace("p", "."))


def devices_of(name):
    return [f"R{index + 1}" for index in range(size_of(name)[0])]


# interleave order

@pytest.mark.parametrize("resistors, units, order", [
    (1, 2, [0, 0]),
    (2, 2, [0, 1, 1, 0]),
    (2, 4, [0, 1, 1, 0, 0, 1, 1, 0]),
    (3, 2, [0, 1, 2, 2, 1, 0]),
    (4, 2, [0, 1, 2, 3, 3, 2, 1, 0]),
    (4, 4, [0, 1, 2, 3, 3, 2, 1, 0] * 2),
])
def test_interleave_order(resistors, units, order):
    found = interleave(resistors, units)
    print(resistors, units, found)
    assert found == order
    for index in range(resistors):
        places = [slot for slot, device in enumerate(found) if device == index]
        assert len(places) == units
        assert sum(places) * 2 == units * (len(found) - 1)


@pytest.mark.parametrize("units", [2, 4, 8])
def test_series_chain(units):
    """Every unit joins its neighbours in the chain, and both ends come out on top."""
    chain = [unit_nets("R1", step, units) for step in range(1, units + 1)]
    print(units, chain)
    assert chain[0]["R1"] == "R1A" and chain[-1]["R1"] == "R1B"
    for step in range(units - 1):
        shared = set(chain[step].values()) & set(chain[step + 1].values())
        assert len(shared) == 1
    nets = [net for nets in chain for net in nets.values()]
    assert all(nets.count(net) == 2 for net in nets if "_j" in net)


# port order and netlist

@pytest.mark.parametrize("name", ARRAYS)
def test_port_order(name, built_cells):
    cell = built_cells[name]
    heads = [line for line in cell.to_spice().splitlines()
             if line.startswith(f".subckt {name} ")]
    expected = [f"{device}{end}" for device in devices_of(name) for end in "AB"] + ["VSS"]
    print(name, heads)
    assert len(heads) == 1
    assert heads[0].split()[2:] == expected


@pytest.mark.parametrize("name", ARRAYS)
def test_one_line_per_unit(name, built_cells):
    cell = built_cells[name]
    resistors, units, w, l = size_of(name)
    lines = instance_lines(cell)
    print(f"{name}: {len(lines)} instance lines, {len(cell.instances)} drawn, "
          f"{resistors * units + 2} expected")
    assert len(lines) == len(cell.instances) == resistors * units + 2
    assert [line[0] for line in lines] == [instance.name for instance in cell.instances]
    spice = cell.to_spice()
    assert not re.search(r"\bm\s*=", spice, re.IGNORECASE)

    # units and dummies are one cell, holding one resistor of the width's own model
    assert len({instance.cell.name for instance in cell.instances}) == 1
    body = subckts(spice)[cell.instances[0].cell.name]["lines"]
    print(name, body)
    assert len(body) == 1
    words = body[0]
    assert words[4] == tech.XHIGH_PO_MODELS[w]
    assert words[5:] == [f"l={l:g}"]


@pytest.mark.parametrize("w", sorted(tech.XHIGH_PO_MODELS))
def test_model_of_each_width(w):
    unit = resistor_unit(w, 2.0)
    lines = subckts(unit.to_spice())[unit.name]["lines"]
    print(w, lines)
    assert lines == [["XR0", "R0", "R1", "B", tech.XHIGH_PO_MODELS[w], "l=2"]]
    assert tech.XHIGH_PO_MODELS[w].endswith(f"_{w:.2f}".replace(".", "p"))


@pytest.mark.parametrize("name", ARRAYS)
def test_chains_and_dummies(name, built_cells):
    cell = built_cells[name]
    resistors, units, _, _ = size_of(name)
    device_of = {instance.name: instance.unit for instance in cell.instances}
    chains = {device: [] for device in devices_of(name)}
    for instance_name, nets in instance_lines(cell):
        device = device_of[instance_name]
        if device is None:
            print(name, instance_name, nets)
            assert instance_name.startswith("dummy")
            assert set(nets.values()) == {"VSS"}
            continue
        assert nets["B"] == "VSS"
        chains[device].append((nets["R0"], nets["R1"]))

    # walk each resistor from its A end to its B end through every unit once
    for device, pieces in chains.items():
        assert len(pieces) == units
        left, net = list(pieces), f"{device}A"
        while left:
            step = [piece for piece in left if net in piece]
            assert len(step) == 1, f"{name}: {device} branches or breaks at {net}"
            left.remove(step[0])
            net = step[0][1] if step[0][0] == net else step[0][0]
        print(name, device, "ends at", net)
        assert net == f"{device}B"


# placement

@pytest.mark.parametrize("name", ARRAYS)
def test_common_centroid(name, built_cells):
    cell = built_cells[name]
    resistors, units, _, _ = size_of(name)
    row = sorted(cell.instances, key=lambda instance: instance.trans.disp.x)
    order = [instance.unit or "dummy" for instance in row]
    print(name, order)
    assert order[0] == order[-1] == "dummy"
    assert order[1:-1] == [devices_of(name)[index] for index in interleave(resistors, units)]
    assert len({instance.trans.disp.y for instance in row}) == 1
    steps = {row[index + 1].trans.disp.x - row[index].trans.disp.x for index in range(len(row) - 1)}
    assert len(steps) == 1

    # compare each resistor's centroid with the common one
    centres = {}
    for instance in row:
        if instance.unit:
            box = instance.cell.bbox().transformed(instance.trans)
            centres.setdefault(instance.unit, []).append((box.center().x, box.center().y))
    centroids = {device: (sum(x for x, _ in points) / len(points),
                          sum(y for _, y in points) / len(points))
                 for device, points in centres.items()}
    common_x = sum(x for x, _ in centroids.values()) / len(centroids)
    common_y = sum(y for _, y in centroids.values()) / len(centroids)
    for device, (x, y) in centroids.items():
        print(f"{name} {device}: centroid ({x:.1f}, {y:.1f}) nm, common ({common_x:.1f}, "
              f"{common_y:.1f}) nm")
        assert abs(x - common_x) <= TOLERANCE and abs(y - common_y) <= TOLERANCE


@pytest.mark.parametrize("name", ARRAYS)
def test_unit_property_in_gds(name, read_layout):
    resistors, units, _, _ = size_of(name)
    top = read_layout(name).top_cell()
    devices = [instance.property(PROP_UNIT) for instance in top.each_inst()]
    tagged = [str(device) for device in devices if device is not None]
    print(name, sorted(tagged))
    assert sorted(tagged) == sorted(devices_of(name) * units)
    assert devices.count(None) == 2


# wiring and port labels

@pytest.mark.parametrize("name", ARRAYS)
def test_joining_metal_tagged(name, built_cells, read_layout):
    cell = built_cells[name]
    metal = [shape for shape in cell.shapes if shape.layer in (tech.MET1, tech.MET2)]
    untagged = [shape for shape in metal if not shape.net]
    print(f"{name}: {len(metal)} met1 and met2 shapes, {len(untagged)} without a net")
    assert metal and not untagged

    # the tags survive into the GDS
    layout = read_layout(name)
    top = layout.top_cell()
    for layer in (tech.MET1, tech.MET2):
        index = layout.find_layer(*layer)
        shapes = [shape for shape in top.shapes(index).each() if not shape.is_text()]
        assert shapes and all(shape.property(PROP_NET) for shape in shapes)


# sizes that build and sizes that stop

@pytest.mark.parametrize("options", [
    {"resistors": 1, "units": 2, "w": 0.35, "l": 0.51},
    {"resistors": 2, "units": 2, "w": 5.73, "l": 0.51},
    {"resistors": 5, "units": 2, "w": 0.69, "l": 2},
    {"resistors": 2, "units": 6, "w": 1.41, "l": 3.005},
], ids=str)
def test_least_sizes_build(options):
    cell = res_array(**options)
    print(cell.name, len(cell.instances))
    assert len(cell.instances) == options["resistors"] * options["units"] + 2


@pytest.mark.parametrize("options, message", [
    ({"w": 1.0}, "no model at w = 1.0"),
    ({"w": 0.7}, "no model at w = 0.7"),
    ({"w": 0.5}, "the kit has w = 0.35, 0.69, 1.41, 2.85, 5.73"),
    ({"w": "0.69"}, "no model"),
    ({"w": True}, "no model"),
    ({"w": None}, "no model"),
    ({"l": -5.0}, "positive"),
    ({"l": 0}, "positive"),
    ({"l": 0.0}, "positive"),
    ({"l": "5"}, "positive"),
    ({"l": 0.505}, "below 0.51"),
    ({"l": 0.5}, "below 0.51"),
    ({"l": 5.002}, "grid"),
    ({"resistors": 0}, "resistors must be a whole number of at least 1"),
    ({"resistors": -2}, "resistors must be a whole number"),
    ({"resistors": 2.0}, "resistors must be a whole number"),
    ({"resistors": True}, "resistors must be a whole number"),
    ({"units": 0}, "units must be a whole number of at least 1"),
    ({"units": -4}, "units must be a whole number"),
    ({"units": 4.0}, "units must be a whole number"),
    ({"units": None}, "units must be a whole number"),
    ({"units": 3}, "even"),
    ({"units": 1}, "even"),
    ({"kit": "nokit"}, "nokit"),
], ids=str)
def test_garbled_size_stops(options, message):
    with pytest.raises(STOPS, match=message) as error:
        res_array(**options)
    print(f"res_array({options}): {error.value}")


@pytest.mark.parametrize("options, message", [
    ({"w": 0.69, "l": 0}, "positive"),
    ({"w": 2.0, "l": 5.0}, "no model"),
    ({"w": 0.69, "l": 5.0, "kit": "nokit"}, "nokit"),
], ids=str)
def test_garbled_unit_stops(options, message):
    with pytest.raises(STOPS, match=message) as error:
        resistor_unit(**options)
    print(f"resistor_unit({options}): {error.value}")
