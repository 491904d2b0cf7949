# Port label tests of every cell

import klayout.db as kdb
import pytest

from surfbaseband.cells import CELLS
from views import DRAWING, drawn_region, metal_labels

CELLS_CHECKED = list(CELLS)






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
