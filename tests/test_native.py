# Native device tests

import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from surfbaseband.cells import CELLS
from surfbaseband.layout.cell import CellError
from surfbaseband.primitives.mos import mos
from surfbaseband.primitives.native import NATIVE, native
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import TechError, nm
from views import subckts

STOPS = (CellError, TechError)
NATIVES = [name for name in CELLS if name.startswith("mos_native_")]


def option_id(options):
    """Name a case by its options."""
    if isinstance(options, dict):
        return ",".join(f"{key}={value}" for key, value in options.items())
    return str(options)


def region(layout, layer):
    """Merged shapes of one layer over the whole hierarchy."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def written(cell, folder):
    path = Path(folder) / f"{cell.name}.gds"
    cell.to_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def mark_shortfall(layout):
    """Parts of the diffusion, grown by the rule margin, that a mark leaves uncovered."""
    diff = region(layout, tech.DIFF)
    grown = diff.sized(nm(tech.HVI_DIFF_ENCLOSURE))
    gate = diff & region(layout, tech.POLY)
    return {
        "hvi": grown - region(layout, tech.HVI),
        "lvid": grown - region(layout, tech.LVID),
        "lvtn": gate.sized(nm(tech.LVTN_GATE_ENCLOSURE)) - region(layout, tech.LVTN),
    }


# port order and netlist

@pytest.mark.parametrize("name", NATIVES)
def test_port_order(name, built_cells):
    ports = subckts(built_cells[name].to_spice())[name]["ports"]
    print(name, ports)
    assert ports == ["D", "G", "S", "VSS"]


@pytest.mark.parametrize("name", NATIVES)
def test_one_device_line(name, built_cells):
    spice = built_cells[name].to_spice()
    devices = [words for block in subckts(spice).values() for words in block["lines"]
               if any(word.startswith("sky130_fd_pr__") for word in words)]
    print(name, devices)
    assert len(devices) == 1
    words = devices[0]
    assert words[5] == "sky130_fd_pr__nfet_03v3_nvt"
    width, length = re.search(r"_w(\d+)_l(\d+p\d+)$", name).groups()
    assert f"w={width}" in words and f"l={length.replace('p', '.')}" in words
    assert "nf=1" in words
    assert not re.search(r"\bm\s*=", spice, re.IGNORECASE)


# thick-oxide mark

@pytest.mark.parametrize("name", NATIVES)
def test_mark_encloses_cell_device(name, read_layout):
    layout = read_layout(name)
    shortfall = mark_shortfall(layout)
    print(name, {mark: part.area() for mark, part in shortfall.items()})
    assert all(part.is_empty() for part in shortfall.values())


@pytest.mark.parametrize("options", [
    {"w": 0.42, "l": 0.5},
    {"w": 2.0, "l": 0.905},
    {"w": 6.0, "l": 0.5, "nf": 3},
], ids=option_id)
def test_mark_encloses_unit(options, tmp_path):
    layout = written(mos(NATIVE, **options), tmp_path)
    shortfall = mark_shortfall(layout)
    print(options, {mark: part.area() for mark, part in shortfall.items()})
    assert all(part.is_empty() for part in shortfall.values())


@pytest.mark.parametrize("layer", [tech.HVI, tech.LVID], ids=["hvi", "lvid"])
def test_mark_one_step_short_is_found(layer, tmp_path):
    cell = mos(NATIVE, 2.0, 0.5)
    for shape in cell.shapes:
        if shape.layer == layer:
            shape.box = kdb.Box(shape.box.left + 5, shape.box.bottom, shape.box.right,
                                shape.box.top)
    shortfall = mark_shortfall(written(cell, tmp_path))
    print(layer, {mark: part.area() for mark, part in shortfall.items()})
    assert not shortfall["hvi" if layer == tech.HVI else "lvid"].is_empty()


@pytest.mark.parametrize("name", NATIVES)
def test_ring_outside_mark(name, read_layout):
    layout = read_layout(name)
    tap = region(layout, tech.TAP)
    near = tap.sized(nm(tech.HVI_LV_DIFF_SPACING)) & region(layout, tech.HVI)
    print(name, "tap within diff/tap.23 of the mark:", near.area())
    assert not tap.is_empty() and near.is_empty()


# sizes that build and sizes that stop

@pytest.mark.parametrize("options", [
    {"w": 0.42, "l": 0.5},
    {"w": 0.42, "l": 0.905},
    {"w": 0.84, "l": 0.5, "nf": 2},
    {"w": 0.425, "l": 0.5},
], ids=option_id)
def test_least_and_greatest_sizes_build(options):
    cell = mos(NATIVE, **options)
    spice = cell.to_spice()
    print(spice)
    assert "sky130_fd_pr__nfet_03v3_nvt" in spice
    assert f"w={options['w']:g}" in spice and f"l={options['l']:g}" in spice


@pytest.mark.parametrize("options, message", [
    ({"w": 2.0, "l": 0.15}, "below 0.5"),
    ({"w": 2.0, "l": 0.45}, "below 0.5"),
    ({"w": 2.0, "l": 0.495}, "below 0.5"),
    ({"w": 2.0, "l": 0.91}, "above 0.905"),
    ({"w": 2.0, "l": 2.0}, "above 0.905"),
    ({"w": 0.415, "l": 0.5}, "below 0.42"),
    ({"w": 0.4, "l": 0.5}, "below 0.42"),
    ({"w": 0.8, "l": 0.5, "nf": 2}, "below 0.42"),
    ({"w": -2.0, "l": 0.5}, "positive"),
    ({"w": 2.0, "l": 0}, "positive"),
    ({"w": 2.0025, "l": 0.5}, "grid"),
    ({"w": 2.0, "l": 0.5025}, "grid"),
    ({"w": 2.0, "l": 0.5, "nf": 0}, "nf"),
    ({"w": 2.0, "l": 0.5, "kit": "nokit"}, "nokit"),
], ids=option_id)
def test_garbled_unit_stops(options, message):
    with pytest.raises(STOPS, match=message) as error:
        mos(NATIVE, **options)
    print(f"mos({options}): {error.value}")


@pytest.mark.parametrize("options, message", [
    ({"l": 0.495}, "below 0.5"),
    ({"l": 0.91}, "above 0.905"),
    ({"w": 0.415}, "below 0.42"),
    ({"w": 0}, "positive"),
    ({"w": 2.0025}, "grid"),
    ({"kit": "nokit"}, "nokit"),
], ids=option_id)
def test_garbled_cell_stops(options, message):
    with pytest.raises(STOPS, match=message) as error:
        native(**options)
    print(f"native({options}): {error.value}")


# the card's bins against the limits that mos() enforces

def test_limits_match_card():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                "sky130A/libs.tech/combined/continuous/models_fet.spice")
    if not path.is_file():
        pytest.fail(f"model file {path} is missing")
    text = path.read_text()
    bins = re.findall(r"\.model ntvnative_model\.\d+ nmos\s*\n\+ level = \d+ lmin = (\S+) "
                      r"lmax = (\S+) wmin = (\S+)", text)
    print(f"{len(bins)} bins (lmin, lmax, wmin):", bins)
    assert len(bins) >= 2
    least_l = min(float(bin[0]) for bin in bins) * 1e6
    greatest_l = max(float(bin[1]) for bin in bins) * 1e6
    least_w = min(float(bin[2]) for bin in bins) * 1e6
    _, model_w, model_l = tech.MODELS[NATIVE]
    assert abs(least_l - model_l) < 1e-6
    assert abs(least_w - model_w) < 1e-6
    assert tech.NATIVE_GREATEST_LENGTH <= greatest_l < tech.NATIVE_GREATEST_LENGTH + tech.GRID
