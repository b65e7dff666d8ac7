"""Dummies at the row ends"""

import re
from dataclasses import dataclass

import klayout.db as db

from cesprim.cell import decimal
from cesprim.checks.centroid import extract, label_net, metal_texts, resistor_bodies
from cesprim.checks.layout import read, region, run
from cesprim.tech import GRID, rule, snap

# gate labels of each MOS cell kind
GATE_LABELS = {"pair": ("g1", "g2"), "mirror": ("in",), "quad": ("lop", "lon")}

# net of the ring, which the resistor dummies join at both heads
RING = "b"


def island_end():
    """Diffusion from a gate edge to the island's end, past its contact column"""
    return rule("licon.11") + rule("licon.1") + rule("licon.5a")


def island_gap():
    """Edge distance in um between a dummy gate and its active neighbour, each on its own island

    The islands keep hvdifftap.15a apart, as active islands of a mirror do.
    """
    return 2 * island_end() + rule("hvdifftap.15a")


def tap_gap():
    """The same distance with a tap column of the ring's kind between the islands"""
    column = rule("licon.1") + 2 * rule("licon.7")
    return 2 * island_end() + 2 * rule("hvdifftap.15b") + column


@dataclass
class Unit:
    """One gate finger or resistor body, boxes in database units"""
    box: db.Box
    active: bool
    island: db.Box | None = None
    insets: tuple | None = None


@dataclass
class Row:
    bottom: int
    top: int
    units: list
    islands: list

    def name(self, number, dbu):
        return f"row {number} (y {decimal(self.bottom * dbu)} to {decimal(self.top * dbu)} um)"


def kind_of(gds, name):
    match = re.fullmatch(r"(pair|quad|mirror|res)_.+", name)
    if match is None:
        raise ValueError(f"{gds}: top cell {name} is no pair_, quad_, mirror_ or res_ cell, so its dummies are "
                         f"unknown")
    return match[1]


def rows_of(boxes):
    """Boxes grouped into rows of overlapping y extent, top row first"""
    rows = []
    for box in sorted(boxes, key=lambda box: box.bottom):
        if rows and box.bottom < rows[-1][1]:
            rows[-1][1] = max(rows[-1][1], box.top)
            rows[-1][2].append(box)
        else:
            rows.append([box.bottom, box.top, [box]])
    return [(bottom, top, members) for bottom, top, members in reversed(rows)]


def span(box, dbu):
    return f"x {decimal(box.left * dbu)} to {decimal(box.right * dbu)} um"


def um(value, dbu):
    return f"{decimal(value * dbu)} um"


def sizes(units, dbu, noun):
    """Width and height of the active units, or the problem that their sizes differ"""
    widths = sorted({unit.box.width() for unit in units if unit.active})
    heights = sorted({unit.box.height() for unit in units if unit.active})
    if not widths:
        return None, None
    if len(widths) > 1 or len(heights) > 1:
        found = ", ".join(f"{um(width, dbu)} by {um(height, dbu)}" for width, height in
                          sorted({(unit.box.width(), unit.box.height()) for unit in units if unit.active}))
        return None, f"active {noun}: unequal sizes {found}, no size to hold the dummies to"
    return (widths[0], heights[0]), None


def measure(gds):
    """Report lines and problems of the dummies of a pair, quad, mirror or resistor array"""
    layout, cell = read(gds)
    kind = kind_of(gds, cell.name)

    # flatten so that each net is one net of the top circuit
    cell.flatten(True)
    lines = []
    if kind == "res":
        problems = check_resistors(layout, cell, lines)
    else:
        problems = check_mos(layout, cell, GATE_LABELS[kind], lines)
    return lines, problems


def report(gds):
    """Print what was found in one GDS and return its problems"""
    lines, problems = measure(gds)
    for line in lines:
        print(f"dummies: {line}")
    return problems


def check(gds):
    """Problems of the dummies of a pair, quad, mirror or resistor array; empty when there is none"""
    return measure(gds)[1]


def check_mos(layout, cell, labels, lines):
    dbu = layout.dbu
    diff = region(layout, cell, "diff")
    poly = region(layout, cell, "poly")
    gates = (poly & diff).merged()
    if gates.is_empty():
        return ["no gate finger: no poly over diffusion, nothing to judge"]

    # find the poly of the labelled gate nets
    extracted, layers = extract(layout, cell)
    texts = metal_texts(layout, cell)
    problems = []
    driven = db.Region()
    for label in labels:
        net, problem = label_net(extracted, layers["met1"], texts, label)
        if problem:
            problems.append(problem)
        else:
            driven += extracted.shapes_of_net(net, layers["poly"], True)
    if problems:
        return problems

    # sort the fingers into rows by their diffusion
    islands = [polygon.bbox() for polygon in diff.each()]
    rows = []
    for bottom, top, members in rows_of(islands):
        band = db.Region(db.Box(gates.bbox().left - 1, bottom, gates.bbox().right + 1, top))
        units = []
        for polygon in (gates & band).each():
            box = polygon.bbox()
            island = next(member for member in members if member.contains(box.center()))
            units.append(Unit(box, not (db.Region(polygon) & driven).is_empty(), island))
        units.sort(key=lambda unit: unit.box.left)
        rows.append(Row(bottom, top, units, members))
    size, problem = sizes([unit for row in rows for unit in row.units], dbu, "fingers")
    if problem:
        return [problem]
    if size is None:
        return ["no active finger: no gate finger on the nets of " + ", ".join(labels)]

    # judge each row's ends
    taps = region(layout, cell, "tap")
    gaps = []
    for number, row in enumerate(rows, start=1):
        name = row.name(number, dbu)
        problems += bare_poly(row, name, poly, diff, dbu)
        problems += bare_diffusion(row, name, dbu)
        if not row.units:
            continue
        actives = [unit for unit in row.units if unit.active]
        lines.append(f"{name}: {len(actives)} active and {len(row.units) - len(actives)} dummy fingers")
        if not actives:
            problems.append(f"{name}: no active finger, its {len(row.units)} fingers are all dummies")
            continue
        for unit in row.units:
            if not unit.active:
                problems += size_problems(row, unit, size, name, "gate", "active fingers'", dbu)
        for end in ("left", "right"):
            line, gap = mos_end(row, end, name, taps, dbu)
            problems += line
            if gap is not None:
                gaps.append(gap)

    lines.append(f"active gate length {um(size[0], dbu)}, width {um(size[1], dbu)}, dummy gaps "
                 f"{', '.join(decimal(gap * dbu) for gap in gaps) or 'none'} um, from the rules "
                 f"{decimal(snap(island_gap()))} um on its own island and {decimal(snap(tap_gap()))} um "
                 f"with a tap column")
    return problems


def bare_poly(row, name, poly, diff, dbu):
    """Poly stripes across the row that stand on no diffusion"""
    band = db.Region(db.Box(poly.bbox().left, row.bottom, poly.bbox().right, row.top))
    problems = []
    for polygon in (poly & band).not_overlapping(diff).each():
        box = polygon.bbox()
        problems.append(f"{name}, {place(row, box)}: poly stripe at {span(box, dbu)} over no diffusion, "
                        f"a dummy gate without its own diffusion")
    return problems


def bare_diffusion(row, name, dbu):
    """Diffusion islands of the row that hold no gate finger"""
    problems = []
    for island in row.islands:
        if not any(unit.island == island for unit in row.units):
            problems.append(f"{name}, {place(row, island)}: diffusion at {span(island, dbu)} holds no gate "
                            f"finger, a dummy without its gate")
    return problems


def place(row, box):
    """End of the row that a box lies at or beyond"""
    if not row.units or box.right <= row.units[0].box.right:
        return "left end"
    if box.left >= row.units[-1].box.left:
        return "right end"
    return "inside the row"


def size_problems(row, unit, size, name, noun, owners, dbu):
    """Dummy width in x and height in y against the active units'"""
    problems = []
    where = f"{name}, {place(row, unit.box)}, dummy at {span(unit.box, dbu)}"
    found = (unit.box.width(), unit.box.height())
    words = ("length", "width") if noun == "gate" else ("width", "length")
    for word, value, expected in zip(words, found, size):
        if value != expected:
            problems.append(f"{where}: {noun} {word} {um(value, dbu)}, the {owners} {um(expected, dbu)}")
    return problems


def mos_end(row, end, name, taps, dbu):
    """Problems of one end of a MOS row, and the dummy's gap when it has one"""
    units = row.units if end == "left" else row.units[::-1]
    dummy = units[0]
    where = f"{name}, {end} end"
    if dummy.active:
        return [f"{where}: the outermost finger at {span(dummy.box, dbu)} is active, a dummy is needed"], None
    neighbour = next(unit for unit in units if unit.active)

    # check that the dummy stands on an island of its own
    problems = []
    shared = [unit for unit in row.units if unit.island == dummy.island and unit is not dummy]
    if shared:
        problems.append(f"{where}: the dummy shares its diffusion with {len(shared)} other fingers, "
                        f"it needs an island of its own")
    else:
        slot = outer_slot(row, neighbour, end)
        for side, reach in (("left", dummy.box.left - dummy.island.left),
                            ("right", dummy.island.right - dummy.box.right)):
            if reach != slot:
                problems.append(f"{where}: the dummy's diffusion reaches {um(reach, dbu)} past its gate on the "
                                f"{side}, the active end slot {um(slot, dbu)}")

    # hold the edge distance to the active neighbour to the rules' gap
    left, right = sorted((dummy.box, neighbour.box), key=lambda box: box.left)
    gap = right.left - left.right
    between = db.Region(db.Box(left.right, row.bottom, right.left, row.top))
    if (taps & between).is_empty():
        expected, words = island_gap(), "on its own island"
    else:
        expected, words = tap_gap(), "with the tap column between"
    if abs(gap * dbu - expected) > GRID - 1e-9:
        problems.append(f"{where}: dummy gap {um(gap, dbu)}, the rules give {decimal(snap(expected))} um "
                        f"{words}")
    return problems, gap


def outer_slot(row, active, end):
    """Diffusion beyond the outermost gate of an active island, on the side of the row's end"""
    members = [unit for unit in row.units if unit.island == active.island]
    if end == "left":
        return min(unit.box.left for unit in members) - active.island.left
    return active.island.right - max(unit.box.right for unit in members)


def check_resistors(layout, cell, lines):
    dbu = layout.dbu
    bodies = region(layout, cell, "poly_res")
    if bodies.is_empty():
        return ["poly_res: no resistor body drawn, nothing to judge"]

    # cut the poly at the bodies so that each head is its own net
    heads = region(layout, cell, "poly") - bodies
    index = layout.layer()
    cell.shapes(index).insert(heads)
    extracted, layers = extract(layout, cell, {"poly": index})
    ring, problem = label_net(extracted, layers["met1"], metal_texts(layout, cell), RING)
    if problem:
        return [problem]
    licon = region(layout, cell, "licon")

    # tell the dummies by their heads, which join only the ring
    units = []
    for body, nets in resistor_bodies(extracted, layers, heads, bodies):
        ends = heads.interacting(body)
        dummy = ends.count() == 2 and nets == {ring.cluster_id}
        units.append(Unit(body.bbox(), not dummy, insets=insets(body.bbox(), ends & licon)))
    size, problem = sizes(units, dbu, "bodies")
    if problem:
        return [problem]
    if size is None:
        return ["no active body: every resistor body joins only the ring's net b at its heads"]

    # judge each row's ends
    problems = []
    for number, (bottom, top, boxes) in enumerate(rows_of([unit.box for unit in units]), start=1):
        row = Row(bottom, top, sorted((unit for unit in units if unit.box in boxes),
                                      key=lambda unit: unit.box.left), [])
        name = row.name(number, dbu)
        actives = [unit for unit in row.units if unit.active]
        count = f"{name}: {len(actives)} active and {len(row.units) - len(actives)} dummy bodies"
        if not actives:
            lines.append(count)
            problems.append(f"{name}: no active body, its {len(row.units)} bodies are all dummies")
            continue
        for unit in row.units:
            if not unit.active:
                problems += size_problems(row, unit, size, name, "body", "active bodies'", dbu)
        pitch, line = active_pitch(row, name, dbu)
        problems += line
        expected = None if pitch is None else (pitch, "the active bodies'")
        if len(actives) == 1:
            expected = (single_pitch(actives[0], dbu), "the least legal pitch of the active body's size,")
        pitches = [abs(right.box.left - left.box.left) for left, right in zip(row.units, row.units[1:])]
        lines.append(f"{count}, active body width {um(size[0], dbu)}, length {um(size[1], dbu)}, pitches "
                     f"{', '.join(decimal(value * dbu) for value in pitches) or 'none'} um")
        for end in ("left", "right"):
            problems += resistor_end(row, end, name, expected, dbu)
    return problems


def insets(body, slots):
    """Poly beside the outermost licon slot of a body's heads, left and right, in database units"""
    if slots.is_empty():
        return None
    box = slots.bbox()
    return (box.left - body.left, body.right - box.right)


def active_pitch(row, name, dbu):
    """Pitch of the row's active bodies, or None with one body; problems when they are unevenly pitched"""
    actives = [unit for unit in row.units if unit.active]
    pitches = sorted({right.box.left - left.box.left for left, right in zip(actives, actives[1:])})
    if len(pitches) > 1:
        found = ", ".join(um(pitch, dbu) for pitch in pitches)
        return None, [f"{name}: active bodies stand at unequal pitches {found}, no pitch to hold the dummies to"]
    return (pitches[0] if pitches else None), []


def resistor_end(row, end, name, expected, dbu):
    """Problems of one end of a resistor row against the expected pitch and its wording, or None"""
    units = row.units if end == "left" else row.units[::-1]
    dummy = units[0]
    where = f"{name}, {end} end"
    if dummy.active:
        return [f"{where}: the outermost body at {span(dummy.box, dbu)} is active, a dummy is needed"]
    if expected is None:
        return []
    pitch, words = expected
    found = abs(units[1].box.left - dummy.box.left)
    if found != pitch:
        return [f"{where}: dummy pitch {um(found, dbu)}, {words} {um(pitch, dbu)}"]
    return []


def single_pitch(active, dbu):
    """Least legal pitch of units of the one active body's size, in database units

    One body gives no pitch of its own, so the rules stand in for it: the
    bodies keep poly.2 apart and the licon slots of neighbours, which face
    each other along their long edges, licon.2c.
    """
    spacing = int(round(rule("poly.2") / dbu))
    if active.insets is None:
        return active.box.width() + spacing
    facing = int(round(rule("licon.2c") / dbu)) - active.insets[0] - active.insets[1]
    return active.box.width() + max(spacing, facing)


def main(argv=None):
    return run("dummies", report, argv)
