# Cell description

from dataclasses import dataclass, field

import klayout.db as kdb

from surfbaseband.tech import sky130 as tech

# GDS property keys
PROP_NET = 1
PROP_UNIT = 2


class CellError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: tuple  # drain, gate, source, bulk
    w: float  # total width over all fingers, um
    l: float
    nf: int = 1


@dataclass
class Shape:
    layer: tuple
    box: kdb.Box  # nm
    net: str | None = None


@dataclass
class Label:
    layer: tuple
    text: str
    x: int
    y: int


@dataclass
class Instance:
    cell: "Cell"
    name: str
    trans: kdb.Trans
    nets: dict  # port of the sub-cell -> net here
    unit: str | None = None  # device that this drawn unit belongs to


@dataclass
class Cell:
    name: str
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    nets: set = field(default_factory=set)

    # description
    def net(self, name):
        self.nets.add(name)
        return name

    def box(self, layer, left, bottom, right, top, net=None):
        if right <= left or top <= bottom:
            raise CellError(f"{self.name}: empty box on {layer}")
        shape = Shape(layer, kdb.Box(left, bottom, right, top), net)
        self.shapes.append(shape)
        if net:
            self.nets.add(net)
        return shape

    def device(self, name, kind, nets, w, l, nf=1):
        self.devices.append(Device(name, kind, tuple(nets), w, l, nf))
        self.nets.update(nets)

    def place(self, cell, name, x=0, y=0, nets=None, mirror=False, unit=None):
        nets = dict(nets or {})
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise CellError(f"{self.name}/{name}: ports {missing} of {cell.name} left open")
        trans = kdb.Trans(kdb.Trans.M0 if mirror else kdb.Trans.R0, x, y)
        instance = Instance(cell, name, trans, nets, unit)
        self.instances.append(instance)
        self.nets.update(nets.values())
        return instance

    def pin(self, layer, net, box):
        """Label a port on metal, with a pin shape under the text."""
        self.shapes.append(Shape(tech.PIN[layer], box, net))
        centre = box.center()
        self.labels.append(Label(tech.PIN[layer], net, centre.x, centre.y))

    # geometry queries
    def net_boxes(self, net, layer):
        return [s.box for s in self.shapes if s.net == net and s.layer == layer]

    def instance_boxes(self, instance, port, layer):
        """Boxes of a sub-cell's port net on one layer, in this cell's coordinates."""
        return [b.transformed(instance.trans) for b in instance.cell.net_boxes(port, layer)]

    def bbox(self, layers=None):
        box = kdb.Box()
        for shape in self.shapes:
            if layers is None or shape.layer in layers:
                box += shape.box
        for instance in self.instances:
            box += instance.cell.bbox(layers).transformed(instance.trans)
        return box

    # views
    def subcells(self):
        """Every sub-cell below this one, leaves first, each once."""
        order = []
        for instance in self.instances:
            for cell in instance.cell.subcells() + [instance.cell]:
                if all(cell is not seen for seen in order):
                    if any(cell.name == seen.name for seen in order):
                        raise CellError(f"two different cells are named {cell.name}")
                    order.append(cell)
        return order

    def to_layout(self, layout, made=None):
        made = {} if made is None else made
        if self.name in made:
            return made[self.name]
        top = layout.create_cell(self.name)
        made[self.name] = top
        for shape in self.shapes:
            layer = layout.layer(*shape.layer)
            if shape.net:
                props = layout.properties_id([[PROP_NET, shape.net]])
                top.shapes(layer).insert(shape.box, props)
            else:
                top.shapes(layer).insert(shape.box)
        for label in self.labels:
            layer = layout.layer(*label.layer)
            top.shapes(layer).insert(kdb.Text(label.text, kdb.Trans(label.x, label.y)))
        for instance in self.instances:
            child = instance.cell.to_layout(layout, made)
            array = kdb.CellInstArray(child.cell_index(), instance.trans)
            if instance.unit:
                props = layout.properties_id([[PROP_UNIT, instance.unit]])
                top.insert(array, props)
            else:
                top.insert(array)
        return top

    def to_gds(self, path):
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        self.to_layout(layout)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_cell_properties = True
        layout.write(str(path), options)

    def spice_subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            name, least_w, least_l = tech.model(device.kind)
            if device.nf < 1 or device.w / device.nf < least_w - 1e-9 or device.l < least_l - 1e-9:
                raise CellError(f"{self.name}/{device.name}: {device.kind} has no model at "
                                f"w={device.w} l={device.l} nf={device.nf}")
            lines.append(f"X{device.name} {' '.join(device.nets)} {name} "
                         f"w={device.w:g} l={device.l:g} nf={device.nf} "
                         f"{tech.junctions(device.w, device.nf)}")
        for instance in self.instances:
            nets = " ".join(instance.nets[port] for port in instance.cell.ports)
            lines.append(f"X{instance.name} {nets} {instance.cell.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines)

    def to_spice(self):
        """The cell and every sub-cell as .subckt blocks, leaves first."""
        blocks = [f"* {self.name}, written from its cell description"]
        blocks += [cell.spice_subckt() for cell in self.subcells()]
        blocks.append(self.spice_subckt())
        return "\n\n".join(blocks) + "\n"
