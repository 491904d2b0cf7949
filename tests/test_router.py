# Grid router tests

import hashlib
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from surfbaseband.cells import CELLS
from surfbaseband.layout.cell import PROP_NET, Cell, CellError
from surfbaseband.primitives.router_pair import router_pair
from surfbaseband.primitives.switch_quad import KINDS, route_lengths, switch_quad
from surfbaseband.router import Node, Router, RouteError, Terminal
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

ROOT = Path(__file__).resolve().parents[1]
QUADS = ["switch_quad_w10", "switch_quad_w24"]
CUTS = [tech.VIA1, tech.VIA2, tech.VIA3]
CUT_SPACING = {tech.VIA1: tech.VIA1_SPACING, tech.VIA2: tech.VIA2_SPACING,
               tech.VIA3: tech.VIA3_SPACING}
PITCH = (430, 320)
AREA = kdb.Box(0, 0, 12040, 7680)
TEST_CELL = "router_pair"


def bare_router(shapes=(), area=AREA, pitch=PITCH, origin=(0, 0)):
    """A router over an empty cell holding only the given (layer, box, net) shapes."""
    cell = Cell("router_case")
    for layer, box, net in shapes:
        cell.box(layer, box.left, box.bottom, box.right, box.top, net)
    return Router(cell, area, pitch, origin)


@pytest.fixture(scope="module")
def routed_cells():
    cells = {TEST_CELL: router_pair()}
    for name in QUADS:
        cells[name] = CELLS[name]()
    for name, cell in cells.items():
        print(f"routed {name}: {len(cell.router.routes)} nets")
    return cells


def flat_shapes(cell, layers, trans=None, nets=None, prefix=""):
    """Shapes of the given layers over the hierarchy, with nets named as in the top cell."""
    trans = trans or kdb.Trans()
    for shape in cell.shapes:
        if shape.layer in layers:
            net = shape.net
            if nets is not None and net is not None:
                net = nets.get(net, f"{prefix}{net}")
            yield shape.layer, shape.box.transformed(trans), net
    for instance in cell.instances:
        inner = {port: (nets.get(net, f"{prefix}{net}") if nets is not None else net)
                 for port, net in instance.nets.items()}
        yield from flat_shapes(instance.cell, layers, trans * instance.trans, inner,
                               f"{prefix}{instance.name}/")


# rules on the grid
def test_tracks_follow_rules():
    router = bare_router()
    for track in router.tracks:
        across = router.pitch[1] if track.horizontal else router.pitch[0]
        print(f"{track.metal}: width {track.width} end {track.end} step {track.step} "
              f"halo {track.halo}")
        assert track.step * across >= track.width + track.spacing
        assert track.width * (2 * track.end) * tech.DBU ** 2 > track.area
        if track.end > track.via_end:
            assert track.width * (2 * track.end - 10) * tech.DBU ** 2 <= track.area
        assert track.width >= track.landing[0] and 2 * track.via_end >= track.landing[1]
        assert track.width % 10 == 0 and track.end % 5 == 0


@pytest.mark.parametrize("pitch, step", [(420, 1), (415, 2)])
def test_met2_track_step_at_its_limit(pitch, step):
    # met2 is 280 nm wide with 140 nm spacing, so 420 nm is the least single-step pitch
    router = bare_router(pitch=(pitch, 320))
    print(f"x pitch {pitch}: met2 step {router.tracks[1].step}")
    assert router.tracks[1].step == step


@pytest.mark.parametrize("gap, usable", [(0, True), (-5, False)])
def test_shape_of_another_net_at_spacing(gap, usable):
    # the met3 node at (2150, 2560) carries up to 365 nm along x and 165 nm across
    spacing = nm(tech.MET3_SPACING)
    bottom = 2560 + 165 + spacing + gap
    router = bare_router([(tech.MET3, kdb.Box(1000, bottom, 3000, bottom + 500), "W")])
    node = (2, 5, 8)
    print(f"shape {spacing + gap} nm from the node's metal: usable {router.usable(node, 'A')}")
    assert router.usable(node, "A") is usable
    assert router.usable(node, "W")
    assert bare_router().usable(node, "A")


def test_untagged_shape_blocks_every_net():
    router = bare_router([(tech.MET3, kdb.Box(1800, 2200, 2500, 2900), None)])
    with pytest.raises(RouteError, match="untagged") as error:
        router.add_net("X", [Node(tech.MET3, 2150, 2560), Node(tech.MET3, 8600, 5120)])
    print(error.value)


@pytest.mark.parametrize("steps, fails", [(3, False), (2, True)])
def test_pins_of_two_nets_at_the_halo(steps, fails):
    router = bare_router()
    halo = router.tracks[2].halo
    print(f"met3 halo {halo} steps, pins {steps} steps apart")
    router.add_net("A", [Node(tech.MET3, 2150, 2560), Node(tech.MET3, 860, 5120)])
    second = [Node(tech.MET3, 2150 + steps * 430, 2560), Node(tech.MET3, 8600, 5120)]
    if fails:
        with pytest.raises(RouteError, match="blocked by A") as error:
            router.add_net("B", second)
        print(error.value)
    else:
        router.add_net("B", second)


@pytest.mark.parametrize("width, lands", [(260, True), (250, False)])
def test_terminal_width_at_the_via_landing(width, lands):
    # a met1 column lands a via1 only with 55 nm of metal on both sides of the cut
    box = kdb.Box(2150 - width // 2, 1000, 2150 + width // 2, 3000)
    router = bare_router([(tech.MET1, box, "A")])
    pins = [Terminal(tech.MET1, box), Node(tech.MET3, 8600, 5120)]
    if lands:
        router.add_net("A", pins)
        print(f"{width} nm column: landings {router.nets['A'][0]}")
    else:
        with pytest.raises(RouteError, match="no grid node") as error:
            router.add_net("A", pins)
        print(error.value)


# separation of nets
@pytest.mark.parametrize("name", [TEST_CELL] + QUADS)
def test_nets_never_share_a_node(name, routed_cells):
    router_routes = routed_cells[name].router.routes
    owner = {}
    for net, route in router_routes.items():
        for node in route.nodes:
            assert node not in owner, f"{name}: node {node} used by {owner[node]} and {net}"
            owner[node] = net
    print(f"{name}: {len(owner)} nodes, each of one net")


@pytest.mark.parametrize("name", [TEST_CELL] + QUADS)
def test_nets_keep_their_halo(name, routed_cells):
    # a landing drawn by its terminal alone keeps only the terminal's own clearance
    router = routed_cells[name].router
    owner = {node: net for net, route in router.routes.items() for node in route.nodes
             if not router.on_terminal(node, net)}
    checked = 0
    for node, net in sorted(owner.items()):
        for offset in range(1, router.tracks[node[0]].halo):
            near = router.shift(node, offset)
            if near in owner:
                checked += 1
                assert owner[near] == net, f"{name}: {net} at {node} and {owner[near]} at " \
                                           f"{near} share a halo"
    print(f"{name}: {checked} neighbour pairs inside a halo, all of one net")


@pytest.mark.parametrize("name", [TEST_CELL] + QUADS)
def test_routed_metal_keeps_spacing(name, routed_cells):
    cell = routed_cells[name]
    layers = tech.METALS + CUTS
    spacing = {**tech.METAL_SPACING, **CUT_SPACING}
    shapes = list(flat_shapes(cell, layers))
    routed_nets = set(cell.router.routes)
    for layer in layers:
        regions = {}
        for shape_layer, box, net in shapes:
            if shape_layer == layer:
                regions.setdefault(net, kdb.Region()).insert(box)
        gap = nm(spacing[layer])
        for net in sorted(routed_nets & set(regions)):
            own = regions[net].merged()
            others = kdb.Region()
            for other, region in regions.items():
                if other != net:
                    others += region
            others.merge()
            touching = own.interacting(others)
            close = own.separation_check(others, gap)
            print(f"{name} {layer} {net}: {touching.count()} touching, {close.count()} closer "
                  f"than {gap} nm")
            assert touching.is_empty(), f"{name}: {net} touches another net on {layer}"
            assert close.is_empty(), f"{name}: {net} within {gap} nm of another net on {layer}"
            notches = own.space_check(gap)
            assert notches.is_empty(), f"{name}: {net} leaves a gap under {gap} nm on {layer}"


# nets carried by every shape
@pytest.mark.parametrize("name", [TEST_CELL] + QUADS)
def test_every_routed_shape_carries_its_net(name, routed_cells, tmp_path):
    cell = routed_cells[name]
    path = tmp_path / f"{name}.gds"
    cell.to_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    counted = 0
    for layer in tech.METALS + CUTS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            counted += 1
            net = shape.property(PROP_NET)
            assert net, f"{name}: shape {shape} on {layer} has no net"
            if layer in CUTS:
                assert net in cell.router.routes, f"{name}: via {shape} carries {net}"
    print(f"{name}: {counted} shapes on met1 to met4 and the vias, each with its net")
    assert counted > 0
    if name == TEST_CELL:
        assert all(shape.net in cell.router.routes for shape in cell.routed)


# stops
def test_walled_in_pin_stops_with_its_net():
    # a met2 pin with W on met1 and met3 over it and a met2 ring around it
    x, y = 2150, 2560
    wall = [(tech.MET1, kdb.Box(x - 400, y - 400, x + 400, y + 400), "W"),
            (tech.MET3, kdb.Box(x - 400, y - 400, x + 400, y + 400), "W")]
    for left, bottom, right, top in ((-900, -900, 900, -465), (-900, 465, 900, 900),
                                     (-900, -465, -465, 465), (465, -465, 900, 465)):
        wall.append((tech.MET2, kdb.Box(x + left, y + bottom, x + right, y + top), "W"))
    router = bare_router(wall)
    router.add_net("X", [Node(tech.MET2, x, y), Node(tech.MET3, 8600, 5120)])
    with pytest.raises(RouteError, match="net X cannot be completed") as error:
        router.route()
    print(error.value)
    assert isinstance(error.value, CellError)


def test_pin_on_another_net_stops():
    router = bare_router([(tech.MET3, kdb.Box(1800, 2200, 2500, 2900), "W")])
    with pytest.raises(RouteError, match="blocked by W") as error:
        router.add_net("X", [Node(tech.MET3, 2150, 2560), Node(tech.MET3, 8600, 5120)])
    print(error.value)


@pytest.mark.parametrize("pins, message", [
    ([Node(tech.LI1, 2150, 2560), Node(tech.MET3, 8600, 5120)], "no routing layer"),
    ([Node((99, 0), 2150, 2560), Node(tech.MET3, 8600, 5120)], "no routing layer"),
    ([Node(tech.MET3, 2155, 2560), Node(tech.MET3, 8600, 5120)], "off the routing grid"),
    ([Node(tech.MET3, 2150, 2880), Node(tech.MET3, 8600, 5120)], "off the tracks"),
    ([Node(tech.MET3, 12470, 2560), Node(tech.MET3, 8600, 5120)], "outside the routing area"),
    ([Node(tech.MET3, 2150, -640), Node(tech.MET3, 8600, 5120)], "outside the routing area"),
    ([Terminal(tech.MET1, kdb.Box(20000, 100, 20260, 900)), Node(tech.MET3, 8600, 5120)],
     "outside the routing area"),
    ([Terminal(tech.MET1, kdb.Box(2020, 100, 2280, 300)), Node(tech.MET3, 8600, 5120)],
     "no grid node"),
    ([(tech.MET3, 2150, 2560), Node(tech.MET3, 8600, 5120)], "neither a Node nor a Terminal"),
    ([], "has 0 pins"),
    ([Node(tech.MET3, 2150, 2560)], "has 1 pins"),
], ids=["li1", "unknown layer", "off grid", "off tracks", "right of area", "below area",
        "terminal outside", "terminal too short", "garbled pin", "empty net", "one pin"])
def test_garbled_pins_stop(pins, message):
    router = bare_router()
    with pytest.raises(RouteError, match=message) as error:
        router.add_net("X", pins)
    print(error.value)


def test_garbled_nets_stop():
    router = bare_router()
    pins = [Node(tech.MET3, 2150, 2560), Node(tech.MET3, 8600, 5120)]
    for name in ("", None):
        with pytest.raises(RouteError, match="needs a name") as error:
            router.add_net(name, pins)
        print(error.value)
    router.add_net("X", pins)
    with pytest.raises(RouteError, match="given twice") as error:
        router.add_net("X", pins)
    print(error.value)


@pytest.mark.parametrize("options, message", [
    ({"pitch": (432, 320)}, "off the 5 nm grid"),
    ({"origin": (2, 0)}, "off the 5 nm grid"),
    ({"pitch": (0, 320)}, "positive"),
    ({"pitch": (430, -320)}, "positive"),
    ({"area": kdb.Box()}, "area is empty"),
], ids=["pitch off grid", "origin off grid", "zero pitch", "negative pitch", "empty area"])
def test_garbled_grid_stops(options, message):
    with pytest.raises(RouteError, match=message) as error:
        bare_router(**options)
    print(error.value)


# order and repeatability
def test_pin_order_after_the_first_does_not_matter():
    pins = [Node(tech.MET3, 2150, 2560), Node(tech.MET4, 8600, 640), Node(tech.MET4, 860, 6400),
            Node(tech.MET2, 5160, 3840)]
    found = []
    for order in (pins, pins[:1] + pins[:0:-1]):
        router = bare_router()
        router.add_net("X", order)
        route = router.route_net("X")
        found.append(sorted(route.nodes))
        print(f"order {[(pin.x, pin.y) for pin in order]}: {len(route.nodes)} nodes")
    assert found[0] == found[1]


def digest(cell):
    shapes = sorted((shape.layer, shape.box.left, shape.box.bottom, shape.box.right,
                     shape.box.top, shape.net or "") for shape in cell.shapes)
    return hashlib.sha256(repr(shapes).encode()).hexdigest()


def test_routes_repeat_exactly():
    expected = digest(switch_quad(10.0))
    assert digest(switch_quad(10.0)) == expected
    # fresh interpreters with other string hashes
    script = ("import sys; sys.path.insert(0, 'tests'); from test_router import digest; "
              "from surfbaseband.primitives.switch_quad import switch_quad; "
              "print(digest(switch_quad(10.0)))")
    for seed in ("1", "2"):
        paths = [str(ROOT / "src"), os.environ.get("PYTHONPATH", "")]
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=os.pathsep.join(paths))
        result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        print(f"hash seed {seed}: {result.stdout.strip()[:16]} {result.stderr.strip()[-200:]}")
        assert result.returncode == 0
        assert result.stdout.strip() == expected


# switch quad
@pytest.mark.parametrize("name", QUADS)
def test_quad_switch_routes_match(name, routed_cells):
    lengths = route_lengths(routed_cells[name])
    for switch, kinds in lengths.items():
        print(name, switch, "  ".join(f"{kind} {kinds[kind][0]:.0f} nm {kinds[kind][1]:.1f} vias"
                                      for kind in KINDS))
    for kind in ("drain", "gate"):
        values = {lengths[switch][kind] for switch in lengths}
        assert len(values) == 1, f"{name}: {kind} routes differ between switches: {values}"

    # BBP takes the met3 track nearest its port in both rows and BBN the next one out
    router = routed_cells[name].router
    met3_pitch = router.tracks[2].step * router.pitch[1]
    sources = [lengths[switch]["source"][0] for switch in lengths]
    print(f"{name}: source lengths differ by {max(sources) - min(sources):.0f} nm")
    assert max(sources) - min(sources) <= 2 * met3_pitch
