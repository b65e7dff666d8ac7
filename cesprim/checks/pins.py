"""Pin shapes on their metal"""

import klayout.db as db

from cesprim import tech
from cesprim.cell import decimal
from cesprim.checks.layout import extent, read, region, run

# metal under each pin layer
PINS = {name: name[:-len("_pin")] for name in tech.LAYERS if name.endswith("_pin")}


def labels_of(layout, cell, pin):
    """Texts on a pin layer and on its label layer, flattened"""
    texts = []
    for name in (pin, PINS[pin] + "_label"):
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        for found in cell.begin_shapes_rec(index).each():
            if found.shape().is_text():
                text = found.shape().text.transformed(found.trans())
                texts.append((text.string, text.position()))
    return texts


def measure(gds):
    """Count of pin shapes and the problems of those that hang past their metal"""
    layout, cell = read(gds)
    dbu = layout.dbu
    count = 0
    problems = []
    for pin, metal_name in PINS.items():
        index = layout.find_layer(*tech.layer(pin))
        if index is None:
            continue
        metal = region(layout, cell, metal_name)
        texts = labels_of(layout, cell, pin)

        # take each pin shape by itself, so that every hanging pin is named
        for found in cell.begin_shapes_rec(index).each():
            shape = found.shape()
            if shape.is_text():
                continue
            polygon = shape.polygon.transformed(found.trans())
            count += 1
            hanging = db.Region(polygon) - metal
            if hanging.is_empty():
                continue
            names = sorted({string for string, position in texts if polygon.inside(position)})
            name = "/".join(names) if names else "unlabelled"
            part = hanging.bbox()
            problems.append(f"{pin} {name} at {extent(polygon.bbox(), dbu)}: a part {decimal(part.width() * dbu)} "
                            f"by {decimal(part.height() * dbu)} um, from {extent(part, dbu)}, hangs past "
                            f"{metal_name}")
    if count == 0:
        problems.append(f"no pin shape on {', '.join(PINS)}, nothing to judge")
    return count, problems


def report(gds):
    """Print the count of pin shapes in one GDS and return its problems"""
    count, problems = measure(gds)
    print(f"pins: pin shapes on {', '.join(PINS)}: {count}")
    return problems


def check(gds):
    """Pin shapes that hang past the drawn metal of their layer; empty when there is none"""
    return measure(gds)[1]


def main(argv=None):
    return run("pins", report, argv)
