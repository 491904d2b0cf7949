# Switch quad tests

import re

import pytest

from surfbaseband.layout.cell import PROP_UNIT, CellError
from surfbaseband.primitives.switch_quad import switch_quad
from surfbaseband.tech.sky130 import TechError
from views import subckts as parse_subckts

QUAD = "switch_quad_w10"
QUADS = ["switch_quad_w10", "switch_quad_w24"]
PORTS = ["RFP", "RFN", "LOP", "LON", "BBP", "BBN", "VSS"]
SWITCHES = {
    "A": ("RFP", "LOP", "BBP"),
    "B": ("RFN", "LOP", "BBN"),
    "C": ("RFP", "LON", "BBN"),
    "D": ("RFN", "LON", "BBP"),
}
TOLERANCE = 5  # nm




@pytest.fixture(scope="module")
def quad_spice(built_cells):
    return built_cells[QUAD].to_spice()


@pytest.fixture(scope="module")
def quad_blocks(quad_spice):
    return parse_subckts(quad_spice)


def unit_lines(blocks, cell):
    """Instance lines of the quad with their sub-cell's port map."""
    lines = []
    for words in blocks[cell.name]["lines"]:
        assert words[0].upper().startswith("X"), f"unexpected line {words}"
        subckt = words[-1]
        ports = blocks[subckt]["ports"]
        lines.append((words[0], dict(zip(ports, words[1:-1])), subckt))
    return lines


def test_top_subckt_port_order(built_cells, quad_spice):
    # find the quad's own subckt line
    cell = built_cells[QUAD]
    heads = [line for line in quad_spice.splitlines()
             if line.lower().startswith(f".subckt {cell.name.lower()} ")]
    print(heads)
    assert len(heads) == 1
    assert heads[0].split()[2:] == PORTS


def test_one_instance_line_per_drawn_unit(built_cells, quad_blocks):
    cell = built_cells[QUAD]
    lines = unit_lines(quad_blocks, cell)
    print(f"{len(lines)} instance lines, {len(cell.instances)} drawn units")
    assert len(lines) == 12
    assert len(lines) == len(cell.instances)
    assert not any(words for words in quad_blocks[cell.name]["lines"]
                   if words[0].upper().startswith("M"))
    # check each unit holds one device
    for _, _, subckt in lines:
        devices = quad_blocks[subckt]["lines"]
        assert len(devices) == 1, f"{subckt} holds {len(devices)} devices"
        assert "nfet_01v8_lvt" in " ".join(devices[0])


def test_no_multiplier(quad_spice):
    assert "m=" not in quad_spice.lower()
    assert not re.search(r"\bm\s*=", quad_spice, re.IGNORECASE)


def test_dummies_tied_to_vss(built_cells, quad_blocks):
    lines = unit_lines(quad_blocks, built_cells[QUAD])
    dummies = [(name, nets) for name, nets, _ in lines if "dummy" in name.lower()]
    print(dummies)
    assert len(dummies) == 4
    for name, nets in dummies:
        assert set(nets) == {"D", "G", "S", "B"}
        assert set(nets.values()) == {"VSS"}, f"{name} has {nets}"


def test_switch_units_and_nets(built_cells, quad_blocks):
    cell = built_cells[QUAD]
    lines = unit_lines(quad_blocks, cell)
    units = [(name, nets) for name, nets, _ in lines if "dummy" not in name.lower()]
    assert len(units) == 8
    # group units by their drawn switch
    unit_of = {f"X{instance.name}": instance.unit for instance in cell.instances}
    for switch, (drain, gate, source) in SWITCHES.items():
        found = [(name, nets) for name, nets in units if unit_of.get(name) == switch]
        print(switch, found)
        assert len(found) == 2, f"switch {switch} has {len(found)} units"
        for name, nets in found:
            assert (nets["D"], nets["G"], nets["S"]) == (drain, gate, source), name
            assert nets["B"] == "VSS", name
    # match every unit to exactly one switch
    for name, nets in units:
        matches = [switch for switch, terminals in SWITCHES.items()
                   if (nets["D"], nets["G"], nets["S"]) == terminals]
        assert matches == [unit_of[name]], f"{name} nets {nets}"


@pytest.mark.parametrize("name", QUADS)
def test_units_point_symmetric(name, read_layout):
    layout = read_layout(name)
    top = layout.top_cell()
    # collect unit boxes by switch
    boxes = {}
    every = []
    for instance in top.each_inst():
        every.append(instance.bbox())
        switch = instance.property(PROP_UNIT)
        if switch is not None:
            boxes.setdefault(str(switch), []).append(instance.bbox())
    assert sorted(boxes) == sorted(SWITCHES)
    # compare the pair centres
    centres = {}
    for switch, pair in boxes.items():
        assert len(pair) == 2, f"switch {switch} has {len(pair)} units"
        first, second = pair[0].center(), pair[1].center()
        centres[switch] = ((first.x + second.x) / 2, (first.y + second.y) / 2)
    print(name, centres)
    x, y = centres["A"]
    for switch, (centre_x, centre_y) in centres.items():
        assert abs(centre_x - x) <= TOLERANCE and abs(centre_y - y) <= TOLERANCE, \
            f"{name}: switch {switch} centre {centre_x, centre_y} differs from A {x, y}"
    # compare with the array centre
    array = every[0]
    for box in every[1:]:
        array += box
    centre = array.center()
    assert abs(centre.x - x) <= TOLERANCE and abs(centre.y - y) <= TOLERANCE


def test_garbled_quad_width_stops():
    with pytest.raises((CellError, TechError), match="positive"):
        switch_quad(w=-10)
    with pytest.raises((CellError, TechError), match="below 0.42"):
        switch_quad(w=0.8)


# listed miss: below about 8 um per switch the routed quad leaves too few free tracks beside
# its units, and the router stops on BBP or BBN
@pytest.mark.xfail(strict=True, raises=CellError,
                   reason="router cannot complete BBP or BBN in quads below about 8 um per switch")
@pytest.mark.parametrize("width", [4.0, 5.0, 6.0])
def test_small_quad_routes(width):
    cell = switch_quad(width, nf=2)
    print(f"switch_quad(w={width}) routed as {cell.name}")
