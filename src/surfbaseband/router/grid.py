# Net-aware grid router

import heapq
from dataclasses import dataclass, field

import klayout.db as kdb

from surfbaseband.layout.cell import CellError
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

HORIZONTAL = {tech.MET1: True, tech.MET2: False, tech.MET3: True, tech.MET4: False}

# cut layer, size, (side, end) enclosure by the metal below, the same by the metal above
CUTS = [
    (tech.VIA1, tech.VIA1_SIZE, (tech.MET1_VIA1_ENCLOSURE, tech.MET1_VIA1_ENCLOSURE_END),
     (tech.MET2_VIA1_ENCLOSURE, tech.MET2_VIA1_ENCLOSURE_END)),
    (tech.VIA2, tech.VIA2_SIZE, (tech.MET2_VIA2_ENCLOSURE, tech.MET2_VIA2_ENCLOSURE_END),
     (tech.MET3_VIA2_ENCLOSURE, tech.MET3_VIA2_ENCLOSURE)),
    (tech.VIA3, tech.VIA3_SIZE, (tech.MET3_VIA3_ENCLOSURE, tech.MET3_VIA3_ENCLOSURE_END),
     (tech.MET4_VIA3_ENCLOSURE, tech.MET4_VIA3_ENCLOSURE)),
]


class RouteError(CellError):
    pass


def even_up(value):
    """Round up to twice the manufacturing grid, so that half of it stays on the grid."""
    step = 2 * nm(tech.GRID)
    return -(-value // step) * step


@dataclass(frozen=True)
class Node:
    """A pin on one grid node, in nm."""
    layer: tuple
    x: int
    y: int


@dataclass(frozen=True)
class Terminal:
    """A pin given by a terminal shape of the cell. Any grid node on it where a via lands can
    join it."""
    layer: tuple
    box: kdb.Box


@dataclass
class Track:
    """Drawing rules of one routing layer on the grid, in nm."""
    metal: tuple
    horizontal: bool
    width: int  # across the track, wide enough for every via landing
    end: int  # reach of a wire beyond its last node, for the via end enclosure and least area
    via_end: int  # the same for the via end enclosure alone
    spacing: int
    area: float  # um2
    landing: tuple  # least metal around a via, (across, along)
    step: int = 1  # track pitch in grid steps
    halo: int = 1  # along the track, another net keeps at least this many steps away


@dataclass
class Route:
    net: str
    pins: list
    nodes: set = field(default_factory=set)
    vias: set = field(default_factory=set)  # lower node of each via
    lengths: list = field(default_factory=list)  # per pin, (wire nm, vias) from the first pin


class Router:
    """Maze router on met1 to met4 over one cell.

    Grid nodes lie at origin + (i, j) * pitch inside the area, in nm. Each layer keeps the
    nodes on its own tracks, a whole number of grid steps apart, and a wire moves only along
    its layer's direction. A node serves one net, and the halo around it keeps every other net
    at the layer's spacing. Shapes already in the cell when the router is made block the nodes
    of other nets near them. Nets are routed in the order added, each grown from its first
    pin.
    """

    def __init__(self, cell, area, pitch, origin=(0, 0), via_cost=None):
        self.cell = cell
        self.area = area
        self.pitch = tuple(pitch)
        self.origin = tuple(origin)
        grid = nm(tech.GRID)
        for value in self.pitch + self.origin:
            if value % grid:
                raise RouteError(f"{cell.name}: grid value {value} nm is off the {grid} nm grid")
        if min(self.pitch) <= 0:
            raise RouteError(f"{cell.name}: grid pitch must be positive, got {self.pitch}")
        if area.empty() or area.width() <= 0 or area.height() <= 0:
            raise RouteError(f"{cell.name}: routing area is empty")
        self.columns = range(-(-(area.left - origin[0]) // pitch[0]),
                             (area.right - origin[0]) // pitch[0] + 1)
        self.rows = range(-(-(area.bottom - origin[1]) // pitch[1]),
                          (area.top - origin[1]) // pitch[1] + 1)
        self.tracks = [self.track(level) for level in range(len(tech.METALS))]
        self.via_cost = via_cost if via_cost is not None else sum(self.pitch)
        self.nets = {}
        self.routes = {}

        # node reservations: nets of nearby shapes, and nets of routed nodes with their halos
        self.blocked = {}
        self.claimed = {}
        self.landing = {}
        self.obstacles()

    # rules on the grid
    def track(self, level):
        metal = tech.METALS[level]
        horizontal = HORIZONTAL[metal]
        touching = []
        if level > 0:
            cut = CUTS[level - 1]
            touching.append((nm(cut[1]), cut[3]))
        if level < len(CUTS):
            cut = CUTS[level]
            touching.append((nm(cut[1]), cut[2]))
        across = max(size + 2 * nm(side) for size, (side, end) in touching)
        along = max(size + 2 * nm(end) for size, (side, end) in touching)
        width = even_up(across)
        via_end = even_up(along) // 2
        spacing = nm(tech.METAL_SPACING[metal])
        track = Track(metal, horizontal, width, 0, via_end, spacing, tech.METAL_AREA[metal],
                      (across, along))
        track.end = max(via_end, self.least_length(track) // 2)

        # track pitch across, and the halo along
        pitch_across = self.pitch[1] if horizontal else self.pitch[0]
        pitch_along = self.pitch[0] if horizontal else self.pitch[1]
        track.step = -(-(width + spacing) // pitch_across)
        track.halo = -(-(2 * track.end + spacing) // pitch_along)
        return track

    def least_length(self, track):
        """Length of a wire of the track's width that just exceeds the least area."""
        return even_up(int(track.area / (track.width * tech.DBU) / tech.DBU) + 1)

    def along_pitch(self, track):
        return self.pitch[0] if track.horizontal else self.pitch[1]

    def exists(self, level, column, row):
        track = self.tracks[level]
        across = row if track.horizontal else column
        return column in self.columns and row in self.rows and across % track.step == 0

    def shift(self, node, offset):
        """The node that many grid steps along its own track."""
        level, column, row = node
        if self.tracks[level].horizontal:
            return (level, column + offset, row)
        return (level, column, row + offset)

    def point(self, node):
        level, column, row = node
        return (self.origin[0] + column * self.pitch[0], self.origin[1] + row * self.pitch[1])

    def level(self, layer):
        if layer not in tech.METALS:
            raise RouteError(f"{self.cell.name}: {layer} is no routing layer "
                             f"(met1 to met4 are {tech.METALS})")
        return tech.METALS.index(layer)

    def reach(self, track):
        """Half size of the metal a node may carry, (x, y), widened along the track to cover
        the wire to its neighbours."""
        along = max(track.end, -(-self.along_pitch(track) // 2))
        across = track.width // 2
        return (along, across) if track.horizontal else (across, along)

    # existing shapes
    def flat_shapes(self, cell, trans=None, nets=None, prefix=""):
        """Routing-layer shapes of the cell and its sub-cells, with nets named as in this cell.
        Nets inside a sub-cell that are not its ports get a private name."""
        trans = trans or kdb.Trans()
        for shape in cell.shapes:
            if shape.layer not in tech.METALS:
                continue
            net = shape.net
            if nets is not None and net is not None:
                net = nets.get(net, f"{prefix}{net}")
            yield shape.layer, shape.box.transformed(trans), net
        for instance in cell.instances:
            inner = {port: (nets.get(net, f"{prefix}{net}") if nets is not None else net)
                     for port, net in instance.nets.items()}
            yield from self.flat_shapes(instance.cell, trans * instance.trans, inner,
                                        f"{prefix}{instance.name}/")

    def obstacles(self):
        for layer, box, net in self.flat_shapes(self.cell):
            level = self.level(layer)
            track = self.tracks[level]
            reach_x, reach_y = self.reach(track)
            gap = track.spacing
            for column in self.index_span(box.left - gap - reach_x, box.right + gap + reach_x, 0):
                for row in self.index_span(box.bottom - gap - reach_y, box.top + gap + reach_y, 1):
                    if self.exists(level, column, row):
                        self.blocked.setdefault((level, column, row), set()).add(net)

    def index_span(self, low, high, axis):
        """Grid indices strictly between two coordinates, within the area."""
        origin, pitch = self.origin[axis], self.pitch[axis]
        indices = self.columns if axis == 0 else self.rows
        first = (low - origin) // pitch + 1
        last = -(-(high - origin) // pitch) - 1
        return range(max(first, indices.start), min(last, indices.stop - 1) + 1)

    # pins
    def pin_nodes(self, net, pin):
        if isinstance(pin, Node):
            level = self.level(pin.layer)
            x, y = pin.x - self.origin[0], pin.y - self.origin[1]
            if x % self.pitch[0] or y % self.pitch[1]:
                raise RouteError(f"{self.cell.name}: pin of {net} at ({pin.x}, {pin.y}) is off "
                                 f"the routing grid")
            node = (level, x // self.pitch[0], y // self.pitch[1])
            if node[1] not in self.columns or node[2] not in self.rows:
                raise RouteError(f"{self.cell.name}: pin of {net} at ({pin.x}, {pin.y}) lies "
                                 f"outside the routing area {self.area}")
            if not self.exists(*node):
                raise RouteError(f"{self.cell.name}: pin of {net} at ({pin.x}, {pin.y}) is off "
                                 f"the tracks of {pin.layer}")
            return [node], False
        if isinstance(pin, Terminal):
            level = self.level(pin.layer)
            if not pin.box.overlaps(self.area):
                raise RouteError(f"{self.cell.name}: terminal of {net} {pin.box} lies outside "
                                 f"the routing area {self.area}")
            across, along = self.tracks[level].landing
            nodes = []
            for column in self.index_span(pin.box.left - 1, pin.box.right + 1, 0):
                for row in self.index_span(pin.box.bottom - 1, pin.box.top + 1, 1):
                    if not self.exists(level, column, row):
                        continue
                    x, y = self.point((level, column, row))
                    fits = [kdb.Box(x - a // 2, y - b // 2, x + a // 2, y + b // 2)
                            for a, b in ((across, along), (along, across))]
                    if any(pin.box.contains(box.p1) and pin.box.contains(box.p2) for box in fits):
                        nodes.append((level, column, row))
            if not nodes:
                raise RouteError(f"{self.cell.name}: no grid node of {pin.layer} lands a via on "
                                 f"the terminal of {net} at {pin.box}")
            return nodes, True
        raise RouteError(f"{self.cell.name}: pin of {net} is neither a Node nor a Terminal: "
                         f"{pin!r}")

    def add_net(self, net, pins):
        if not net or not isinstance(net, str):
            raise RouteError(f"{self.cell.name}: a net needs a name, got {net!r}")
        if net in self.nets:
            raise RouteError(f"{self.cell.name}: net {net} is given twice")
        if len(pins) < 2:
            raise RouteError(f"{self.cell.name}: net {net} has {len(pins)} pins, at least 2 "
                             f"are needed")
        groups = []
        for pin in pins:
            nodes, on_shape = self.pin_nodes(net, pin)
            if on_shape:
                nodes = [node for node in nodes
                         if self.claimed.get(node, set()) <= {net}
                         and self.landing.get(node, net) == net]
                if not nodes:
                    raise RouteError(f"{self.cell.name}: terminal of {net} at {pin.box} is "
                                     f"taken by another net")
                for node in nodes:
                    self.landing[node] = net

                # keep the node above each landing for this net, so that no other net cuts
                # the terminal off from the layers above
                for level, column, row in nodes:
                    above = (level + 1, column, row)
                    if level + 1 < len(self.tracks) and self.exists(*above):
                        self.claim(net, above)
            else:
                node = nodes[0]
                others = (self.blocked.get(node, set()) | self.claimed.get(node, set())) - {net}
                if others or self.landing.get(node, net) != net:
                    names = sorted("an untagged shape" if other is None else other
                                   for other in others) or [self.landing[node]]
                    raise RouteError(f"{self.cell.name}: pin of {net} at {self.point(node)} on "
                                     f"{pin.layer} is blocked by {', '.join(names)}")
                self.claim(net, node)
            groups.append(nodes)
        self.nets[net] = groups

    # reservations
    def usable(self, node, net):
        return (self.blocked.get(node, set()) <= {net} and self.claimed.get(node, set()) <= {net}
                and self.landing.get(node, net) == net)

    def passable(self, node, net):
        return self.usable(node, net) or (self.landing.get(node) == net
                                          and self.claimed.get(node, set()) <= {net})

    def on_terminal(self, node, net):
        """True for a landing that only the terminal's own metal may carry, because a wire
        there would come too close to another net."""
        return self.landing.get(node) == net and not self.usable(node, net)

    def claim(self, net, node):
        if self.on_terminal(node, net):
            self.claimed.setdefault(node, set()).add(net)
            return
        halo = self.tracks[node[0]].halo
        for offset in range(1 - halo, halo):
            near = self.shift(node, offset)
            if self.exists(*near):
                self.claimed.setdefault(near, set()).add(net)

    # search
    def neighbours(self, node, net):
        level, column, row = node
        if self.usable(node, net):
            step = self.along_pitch(self.tracks[level])
            for offset in (-1, 1):
                near = self.shift(node, offset)
                if self.exists(*near) and self.usable(near, net):
                    yield near, step
        for other in (level - 1, level + 1):
            near = (other, column, row)
            if 0 <= other < len(self.tracks) and self.exists(*near) and self.passable(near, net):
                yield near, self.via_cost

    def search(self, net, tree, targets):
        """Cheapest path from the tree to any target node, with the cost of each of its nodes.
        A tree node starts at its own cost from the first pin, so that every pin is reached
        as directly as the free nodes allow."""
        cost = dict(tree)
        parent = {}
        queue = sorted((spent, node) for node, spent in tree.items())
        while queue:
            spent, node = heapq.heappop(queue)
            if spent > cost[node]:
                continue
            if node in targets:
                path = [node]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return [(step, cost[step]) for step in reversed(path)]
            for near, step in self.neighbours(node, net):
                total = spent + step
                if total < cost.get(near, total + 1):
                    cost[near] = total
                    parent[near] = node
                    heapq.heappush(queue, (total, near))
        return None

    def route_net(self, net):
        groups = self.nets[net]
        route = Route(net, groups)
        tree = {node: 0 for node in groups[0]}
        waiting = set(range(1, len(groups)))
        while waiting:
            targets = {node: index for index in sorted(waiting) for node in groups[index]}
            path = self.search(net, tree, targets)
            if path is None:
                first = groups[min(waiting)][0]
                raise RouteError(f"{self.cell.name}: net {net} cannot be completed, its pin at "
                                 f"{self.point(first)} on {tech.METALS[first[0]]} is not reached")
            for (before, _), (after, _) in zip(path, path[1:]):
                if before[0] != after[0]:
                    route.vias.add(min(before, after))
            for node, spent in path:
                self.claim(net, node)
                tree[node] = min(spent, tree.get(node, spent))
                route.nodes.add(node)
            end, spent = path[-1]
            index = targets[end]
            for node in groups[index]:
                tree[node] = min(spent, tree.get(node, spent))
            waiting.discard(index)
        route.lengths = self.measure(route)
        self.routes[net] = route
        return route

    def measure(self, route):
        """Wire length in nm and via count along the route from its first pin to each pin."""
        group_of = {node: index for index, group in enumerate(route.pins) for node in group}
        best = {}
        queue = [(0, 0, 0, node) for node in sorted(route.pins[0])]
        while queue:
            cost, wire, vias, node = heapq.heappop(queue)
            if node in best:
                continue
            best[node] = (wire, vias)
            level, column, row = node
            step = self.along_pitch(self.tracks[level])
            below = (level - 1, column, row)
            nears = [(self.shift(node, offset), step, 0) for offset in (-1, 1)]
            nears += [((level + 1, column, row), 0, 1)] if node in route.vias else []
            nears += [(below, 0, 1)] if below in route.vias else []
            if node in group_of:
                nears += [(other, 0, 0) for other in route.pins[group_of[node]]]
            for near, length, cut in nears:
                if near not in best and (near in route.nodes or near in group_of):
                    heapq.heappush(queue, (cost + length + cut * self.via_cost, wire + length,
                                           vias + cut, near))
        lengths = []
        for group in route.pins:
            reached = [best[node] for node in group if node in best]
            lengths.append(min(reached, key=lambda pair: pair[0] + pair[1] * self.via_cost))
        return lengths

    # geometry
    def runs(self, route):
        """Stretches of the route's nodes along each track. Nodes of one net that sit closer
        than the halo are joined, so that no notch is left between them."""
        by_track = {}
        for node in sorted(route.nodes):
            level, column, row = node
            horizontal = self.tracks[level].horizontal
            across, along = (row, column) if horizontal else (column, row)
            if self.on_terminal(node, route.net):
                yield level, across, along, along
                continue
            by_track.setdefault((level, across), []).append(along)
        for (level, across), places in sorted(by_track.items()):
            track = self.tracks[level]
            places.sort()
            start = previous = places[0]
            for place in places[1:] + [None]:
                if place is not None and place - previous < max(track.halo, 2):
                    previous = place
                    continue
                yield level, across, start, previous
                if place is not None:
                    start = previous = place

    def draw(self, route):
        shapes = []
        net = route.net
        for level, across, start, stop in self.runs(route):
            track = self.tracks[level]
            node = (level, start, across) if track.horizontal else (level, across, start)
            if start == stop and self.on_terminal(node, net):
                continue
            length = (stop - start) * self.along_pitch(track) + 2 * track.via_end
            reach = track.via_end + even_up(max(0, self.least_length(track) - length)) // 2
            half = track.width // 2
            if track.horizontal:
                x0, y = self.point((level, start, across))
                x1 = self.point((level, stop, across))[0]
                box = (x0 - reach, y - half, x1 + reach, y + half)
            else:
                x, y0 = self.point((level, across, start))
                y1 = self.point((level, across, stop))[1]
                box = (x - half, y0 - reach, x + half, y1 + reach)
            shapes.append(self.cell.box(track.metal, *box, net))
        for node in sorted(route.vias):
            cut, size = CUTS[node[0]][0], nm(CUTS[node[0]][1])
            x, y = self.point(node)
            shapes.append(self.cell.box(cut, x - size // 2, y - size // 2, x + size // 2,
                                        y + size // 2, net))
        return shapes

    def route(self):
        """Route every net in the order given and draw the result into the cell."""
        shapes = []
        for net in self.nets:
            self.route_net(net)
        for net in self.nets:
            shapes += self.draw(self.routes[net])
        return shapes
