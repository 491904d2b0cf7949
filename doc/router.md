# Router

The router wires a cell on a grid of nodes over met1 to met4. met1 and met3 run horizontally and
met2 and met4 vertically, and a wire moves only along its layer's direction, changing layer
through a via. Each layer's wire width is the widest via landing on it, so that every via is
enclosed without an extra pad, and its track step and the halo along a track come from the
layer's width, spacing and least area. Every node belongs to one net or to none, so two nets
never short, and the halo keeps a node of another net at least the layer's spacing away.

## Use

You give the router the cell, the routing area, the grid pitch (x and y, in nm) and the grid
origin. Shapes already in the cell block the nodes of every other net near them, and an untagged
shape blocks every net. You then add the nets in the order they should be routed, each with its
pins, and call `route()`.

| pin | meaning |
|---|---|
| `Node(layer, x, y)` | one grid node on a routing layer, typically a port of the cell |
| `Terminal(layer, box)` | a terminal shape, such as a unit's met1 column or gate bar; every grid node on it where a via lands can join it |

Each net grows as a shortest-path tree from its first pin. A net that cannot be completed raises
`RouteError` with the net's name and the pin that was not reached, and the build stops. The
routed wires and vias are drawn into the cell with their nets, so the GDS carries the net on
every routed shape. The same input always gives the same routes.

## Limits

The router has no rip-up and reroute, so the order of the nets matters, and a crowded cell can
fail where another order would pass. A switch quad below about 8 um per switch leaves too few
free tracks beside its units, and the router stops on BBP or BBN there (a listed miss in the
quad's tests). Obstacles are only the shapes present when the router is made, and spacing to
shapes of the same net is left to DRC.
