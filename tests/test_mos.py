# Device input tests

import pytest

from surfbaseband.layout.cell import CellError
from surfbaseband.primitives.guard_ring import guard_ring
from surfbaseband.primitives.mos import mos
from surfbaseband.primitives.switch_quad import switch_quad
from surfbaseband.tech.sky130 import TechError

STOPS = (CellError, TechError)


def option_id(options):
    """Name a case by its options."""
    if isinstance(options, dict):
        return ",".join(f"{key}={value}" for key, value in options.items())
    return str(options)


@pytest.mark.parametrize("build", [mos, guard_ring, switch_quad])
def test_unknown_kit_stops(build):
    with pytest.raises(TechError, match="nokit") as error:
        build(kit="nokit")
    print(f"{build.__name__}: {error.value}")


@pytest.mark.parametrize("options, message", [
    ({"w": -1.0}, "positive"),
    ({"w": 0}, "positive"),
    ({"w": 0.4}, "below 0.42"),
    ({"w": 0.41}, "below 0.42"),
    ({"w": 0.8, "nf": 2}, "below 0.42"),
    ({"w": 1.0025, "nf": 1}, "grid"),
    ({"nf": 0}, "nf"),
    ({"nf": -1}, "nf"),
    ({"nf": 1.5}, "nf"),
    ({"l": 0.1}, "below 0.15"),
    ({"l": 0.145}, "below 0.15"),
    ({"l": -0.15}, "positive"),
    ({"l": 0.1525}, "grid"),
    ({"kind": "pfet_01v8_lvt", "l": 0.15}, "below 0.35"),
    ({"kind": "nfet_05v0"}, "unknown device"),
], ids=option_id)
def test_garbled_size_stops(options, message):
    with pytest.raises(STOPS, match=message) as error:
        mos(**options)
    print(f"{options}: {error.value}")


@pytest.mark.parametrize("options", [
    {"w": 0.42},
    {"w": 0.84, "nf": 2},
    {"w": 0.425},
    {"kind": "pfet_01v8_lvt", "w": 0.42, "l": 0.35},
], ids=option_id)
def test_least_size_builds(options):
    cell = mos(**options)
    spice = cell.to_spice()
    print(spice)
    assert cell.ports == ["D", "G", "S", "B"]
    assert len(cell.devices) == 1
    assert f"w={options['w']:g}" in spice


@pytest.mark.parametrize("width", [-10, 0, 0.8])
def test_garbled_quad_stops(width):
    with pytest.raises(STOPS) as error:
        switch_quad(w=width)
    print(f"switch_quad(w={width}): {error.value}")


@pytest.mark.parametrize("options", [{"w": 0.4}, {"kind": "xtap"}], ids=option_id)
def test_garbled_ring_stops(options):
    with pytest.raises(STOPS) as error:
        guard_ring(**options)
    print(f"guard_ring({options}): {error.value}")


@pytest.mark.parametrize("kind, w, l, nf", [("nfet_01v8_lvt", 1.0, 0.15, 1),
                                            ("nfet_01v8_lvt", 10.0, 0.15, 2),
                                            ("pfet_01v8_lvt", 6.0, 1.0, 3)])
def test_junction_areas_are_the_drawn_diffusion(kind, w, l, nf):
    # the netlists' ad + as must be the drawn diffusion less the gates, and a two-finger unit's
    # drain its one inner strip
    from surfbaseband.tech import sky130 as tech
    cell = mos(kind, w=w, l=l, nf=nf)
    drawn = sum(shape.box.area() for shape in cell.shapes if shape.layer == tech.DIFF) * 1e-6
    (ad, pd), (as_, ps) = tech.diffusion(w, nf)
    print(f"{cell.name}: diffusion {drawn:.4f} um^2, gates {w * l:.4f}, ad {ad:.4f}, as {as_:.4f}")
    assert ad + as_ == pytest.approx(drawn - w * l, abs=1e-6)
    if nf == 2:
        assert ad == pytest.approx(w / 2 * (tech.LICON_SIZE + 2 * tech.LICON_GATE_SPACING))
    assert pd > 2 * w / nf and ps > 2 * w / nf


@pytest.mark.parametrize("w, nf", [(0.0, 1), (-1.0, 1), (1.0, 0)])
def test_junctions_of_no_device_fail(w, nf):
    from surfbaseband.tech import sky130 as tech
    with pytest.raises(TechError, match="no diffusion"):
        tech.junctions(w, nf)
