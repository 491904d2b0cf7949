# Shared readers of the SPICE and GDS views

import klayout.db as kdb

METALS = [68, 69, 70, 71]
PURPOSES = [16, 5]  # pin, label
DRAWING = 20


def subckts(text):
    """Map each subckt name to its ports and body lines."""
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            blocks[current]["lines"].append(words)
    return blocks


def instance_lines(cell):
    """Instance lines of a cell's subckt, each with its sub-cell's port map."""
    blocks = subckts(cell.to_spice())
    lines = []
    for words in blocks[cell.name]["lines"]:
        assert words[0].upper().startswith("X"), f"{cell.name}: unexpected line {words}"
        ports = blocks[words[-1]]["ports"]
        lines.append((words[0][1:], dict(zip(ports, words[1:-1]))))
    return lines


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
