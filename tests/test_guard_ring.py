# Port label tests

import klayout.db as kdb
import pytest

METALS = [68, 69, 70, 71]
PURPOSES = [16, 5]  # pin, label
DRAWING = 20
CELLS_CHECKED = ["switch_quad_w10", "guard_ring_ptap_w1", "switch_quad_w24"]


def metal_labels(layout, top):
    """Texts on metal pin and label layers of the top cell."""
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype not in PURPOSES:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((info.layer, shape.text_string, shape.text_pos))
    return labels


def drawn_region(layout, top, metal):
    """Merged drawing of one metal over the hierarchy."""
    index = layout.find_layer(metal, DRAWING)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("name", CELLS_CHECKED)
def test_every_port_labelled_on_metal(name, built_cells, read_layout):
    layout = read_layout(name)
    top = layout.top_cell()
    assert top.name == name
    texts = {text for _, text, _ in metal_labels(layout, top)}
    ports = built_cells[name].ports
    print(name, "ports", ports, "labels", sorted(texts))
    missing = [port for port in ports if port not in texts]
    assert not missing, f"{name}: ports {missing} carry no metal label"


@pytest.mark.parametrize("name", CELLS_CHECKED)
def test_labels_sit_on_drawn_metal(name, built_cells, read_layout):
    layout = read_layout(name)
    top = layout.top_cell()
    labels = metal_labels(layout, top)
    assert labels
    ports = set(built_cells[name].ports)
    # test each label against its metal
    for metal, text, position in labels:
        if text not in ports:
            continue
        region = drawn_region(layout, top, metal)
        point = kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1)
        under = region.interacting(kdb.Region(point))
        print(f"{name}: {text} on {metal}/{DRAWING} at {position}: {under.count()} shapes")
        assert any(polygon.inside(position) for polygon in under.each()), \
            f"{name}: label {text} at {position} sits on no {metal}/{DRAWING} shape"
