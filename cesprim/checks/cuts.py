"""Contact and via sizes"""

import klayout.db as db

from cesprim import tech
from cesprim.cell import decimal
from cesprim.checks.layout import extent, read, region, run

# rule of each cut layer, every cut exactly its square
SQUARES = {"licon": "licon.1", "mcon": "ct.1", "via": "via.1a", "via2": "via2.1a", "via3": "via3.1",
           "via4": "via4.1"}

# licon slot in a precision resistor's head, width and length
SLOT = ("licon.1b", "licon.1c")


def size_of(box, dbu):
    return f"{decimal(box.width() * dbu)} by {decimal(box.height() * dbu)} um"


def dbu_of(value, dbu):
    return int(round(value / dbu))


def resistor_heads(layout, cell):
    """Poly of the precision resistors under their urpm, where licon is a slot"""
    poly = region(layout, cell, "poly")
    return poly.interacting(region(layout, cell, "poly_res")) & region(layout, cell, "urpm")


def judge(polygon, layer, rule_names, expected, dbu):
    """Problem of one merged cut against its expected sides, or None"""
    box = polygon.bbox()
    where = f"{layer} at {extent(box, dbu)}"
    wanted = " by ".join(decimal(side * dbu) for side in expected) + " um"
    names = "/".join(rule_names)
    if not polygon.is_box():
        return (f"{names}: {layer} cut of {polygon.num_points()} corners within {extent(box, dbu)} is not a "
                f"rectangle, the rule gives {wanted}")
    if sorted((box.width(), box.height())) != sorted(expected):
        return f"{names}: {where} is {size_of(box, dbu)}, the rule gives {wanted}"
    return None


def measure(gds):
    """Count of cuts on each layer and the problems of those off their rule's size"""
    layout, cell = read(gds)
    dbu = layout.dbu
    heads = resistor_heads(layout, cell)
    counts = {}
    problems = []
    for layer, rule_name in SQUARES.items():
        # merge the layer, so overlapping or abutting cuts read as the one cut the mask holds
        cuts = region(layout, cell, layer)
        if cuts.is_empty():
            continue
        square = dbu_of(tech.rule(rule_name), dbu)
        slots = cuts.interacting(heads) if layer == "licon" else db.Region()
        squares = cuts - slots
        counts[layer] = squares.count()
        for polygon in squares.each():
            problem = judge(polygon, layer, [rule_name], (square, square), dbu)
            if problem:
                problems.append(problem)
        if slots.is_empty():
            continue
        counts["licon slots"] = slots.count()
        sides = tuple(sorted(dbu_of(tech.rule(name), dbu) for name in SLOT))
        for polygon in slots.each():
            problem = judge(polygon, "licon slot", list(SLOT), sides, dbu)
            if problem:
                problems.append(problem)
    if not counts:
        problems.append(f"no cut on {', '.join(SQUARES)}, nothing to judge")
    return counts, problems


def report(gds):
    """Print the count of cuts in one GDS and return its problems"""
    counts, problems = measure(gds)
    found = ", ".join(f"{layer} {count}" for layer, count in counts.items()) or "none"
    print(f"cuts: cuts found: {found}")
    return problems


def check(gds):
    """Cuts that are not exactly their rule's size; empty when there is none"""
    return measure(gds)[1]


def main(argv=None):
    return run("cuts", report, argv)
