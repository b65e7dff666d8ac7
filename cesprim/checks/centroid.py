"""Centroids of a pair, a switching quad or a resistor array"""

import itertools
import re
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from cesprim import tech
from cesprim.cell import decimal
from cesprim.checks.layout import read, region, run

# whether each pair style puts both sides on one centroid
COMMON_CENTROID = {"cc2": True, "cc1": True, "id": False, "resistors": True, "quad": True}

# gate label of each side
LABELS = {"A": "g1", "B": "g2"}

# conductors and the cuts between them, diff and tap included so that a short shows up
CONDUCTORS = ("diff", "tap", "poly", "licon", "li", "mcon", "met1")
JOINS = (("poly", "licon"), ("diff", "licon"), ("tap", "licon"),
         ("licon", "li"), ("li", "mcon"), ("mcon", "met1"))

# a quad's sources are labelled on metal 2, and its diffusion is cut at the gates
QUAD_CONDUCTORS = CONDUCTORS + ("via", "met2")
QUAD_JOINS = JOINS + (("met1", "via"), ("via", "met2"))

# gate labels of a quad, source labels, and the switch on each gate and source
QUAD_GATES = ("lop", "lon")
QUAD_SOURCES = ("sp", "sn")
SWITCHES = {("lop", "sp"): "M3", ("lon", "sp"): "M4", ("lon", "sn"): "M5", ("lop", "sn"): "M6"}

# pairs of a quad whose centroids must coincide
QUAD_PAIRS = (("lop", "lon"), ("M3", "M4"), ("M5", "M6"))


@dataclass
class Side:
    """Gate fingers of one side, area and centroid exact in um"""
    label: str
    fingers: int
    area: Fraction
    x: Fraction
    y: Fraction


@dataclass
class Measurement:
    """What the check found in one pair, distances in um"""
    style: str
    sides: dict
    distance: tuple
    problems: list
    pairs: dict = field(default_factory=dict)


def length(value, digits=4):
    return f"{float(value):.{digits}f}".rstrip("0").rstrip(".")


def style_of(gds, name):
    """Pair style from the top cell's name, or "resistors" for a resistor array"""
    if re.fullmatch(r"res_.+", name):
        return "resistors"
    if re.fullmatch(r"quad_.+", name):
        return "quad"
    match = re.fullmatch(r"pair_([a-z0-9]+)_.+", name)
    if match is None:
        raise ValueError(f"{gds}: top cell {name} is not named pair_STYLE_..., quad_... or res_..., "
                         f"no pair to judge")
    if match[1] not in COMMON_CENTROID:
        raise ValueError(f"{gds}: top cell {name} has unknown pair style '{match[1]}', "
                         f"known: {', '.join(COMMON_CENTROID)}")
    return match[1]


def extract(layout, cell, indexes=None, conductors=CONDUCTORS, joins=JOINS):
    """Nets of the conductors, with the layers they were made of"""
    indexes = indexes or {}
    extracted = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in conductors:
        index = indexes.get(name, layout.layer(*tech.layer(name)))
        layers[name] = extracted.make_layer(index, name)
        extracted.connect(layers[name])
    for lower, upper in joins:
        extracted.connect(layers[lower], layers[upper])
    extracted.extract_netlist()
    return extracted, layers


def label_net(extracted, metal, texts, label, words="metal 1"):
    """Net under a label on a metal, metal 1 unless words names another, or the problem that stops finding it"""
    places = [text.position() for text in texts.each() if text.string == label]
    if not places:
        return None, f"{label}: no label on {words}"
    nets = {}
    for place in places:
        net = extracted.probe_net(metal, place)
        if net is not None:
            nets[net.cluster_id] = net
    if not nets:
        return None, f"label {label}: not on {words}"
    if len(nets) > 1:
        return None, f"{label}: labels on {len(nets)} separate nets"
    return next(iter(nets.values())), None


def centroid_of(gates):
    """Centroid of a region in database units, exact

    KLayout gives hulls and holes opposite orientations, so the signed sums
    over all contours take the holes out.
    """
    twice_area, six_x, six_y = 0, 0, 0
    for polygon in gates.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for points in contours:
            for start, end in zip(points, points[1:] + points[:1]):
                cross = start.x * end.y - end.x * start.y
                twice_area += cross
                six_x += (start.x + end.x) * cross
                six_y += (start.y + end.y) * cross
    return Fraction(six_x, 3 * twice_area), Fraction(six_y, 3 * twice_area)


def metal_texts(layout, cell, metal="met1"):
    texts = db.Texts()
    for name in (f"{metal}_label", f"{metal}_pin"):
        index = layout.find_layer(*tech.layer(name))
        if index is not None:
            texts += db.Texts(cell.begin_shapes_rec(index))
    return texts


def measure(gds):
    """Fingers, gate area and centroid of each side, their distance and the problems"""
    layout, cell = read(gds)
    style = style_of(gds, cell.name)

    # flatten so that each net is one net of the top circuit
    cell.flatten(True)
    if style == "resistors":
        return measure_resistors(layout, cell)
    if style == "quad":
        return measure_quad(layout, cell)
    extracted, layers = extract(layout, cell)
    diff = region(layout, cell, "diff")
    texts = metal_texts(layout, cell)

    # find the net of each gate label
    problems = []
    nets = {}
    for side, label in LABELS.items():
        net, problem = label_net(extracted, layers["met1"], texts, label)
        if problem:
            problems.append(problem)
        else:
            nets[side] = net
    if len(nets) == 2 and nets["A"].cluster_id == nets["B"].cluster_id:
        problems.append(f"{LABELS['A']}, {LABELS['B']}: both labels reach one net")
        return Measurement(style, {}, None, problems)

    # take each side's gates as its poly over diffusion
    dbu = Fraction(str(layout.dbu))
    sides = {}
    for side, net in nets.items():
        for name in ("diff", "tap"):
            if not extracted.shapes_of_net(net, layers[name], True).is_empty():
                problems.append(f"{LABELS[side]}: its net reaches {name}, "
                                f"a short to a source, drain, dummy or the ring")
        gates = (extracted.shapes_of_net(net, layers["poly"], True) & diff).merged()
        if gates.is_empty():
            problems.append(f"{LABELS[side]}: no gate finger on its net")
            continue
        x, y = centroid_of(gates)
        sides[side] = Side(LABELS[side], gates.count(), gates.area() * dbu ** 2, x * dbu, y * dbu)
    if len(sides) < 2:
        return Measurement(style, sides, None, problems)

    # compare the sides
    a, b = sides["A"], sides["B"]
    problems += unequal(a, b, ("fingers", "gate"), "the sides")
    distance = (abs(a.x - b.x), abs(a.y - b.y))
    if COMMON_CENTROID[style]:
        problems += apart(distance, Fraction(str(tech.GRID)), f"common-centroid style {style}")
    return Measurement(style, sides, tuple(float(value) for value in distance), problems)


def unequal(first, second, nouns, owners):
    """Problems of two sides of unequal counts or area, nouns naming the units and their area"""
    units, area = nouns
    problems = []
    if first.fingers != second.fingers:
        problems.append(f"{units}: {first.label} has {first.fingers}, {second.label} has {second.fingers}, "
                        f"{owners} need equal counts")
    if first.area != second.area:
        problems.append(f"{area} area: {first.label} has {decimal(float(first.area))} um2, {second.label} has "
                        f"{decimal(float(second.area))} um2, {owners} need equal area")
    return problems


def apart(distance, limit, words, between="", digits=4):
    """Problems of a distance of the centroids over the limit, axis by axis"""
    return [f"{axis} distance of the centroids{between} {length(value, digits)} um is over the {length(limit)} um "
            f"limit of {words}" for axis, value in zip("xy", distance) if value > limit]


def measure_quad(layout, cell):
    """Fingers, gate area and centroid of each LO net and each switch, the distances and the problems

    A finger belongs to the switch of its gate label's net and of the source
    label's net that the diffusion beside it joins. The two halves of a quad
    are images of each other under a half turn, so each pair of centroids
    must coincide exactly: one finger a grid step off moves a pair apart by
    a fraction of a step, which a limit of a step would pass.
    """
    # cut the diffusion at the gates so that each source and drain is its own net
    diff = region(layout, cell, "diff")
    index = layout.layer(255, 0)
    cell.shapes(index).insert(diff - region(layout, cell, "poly"))
    extracted, layers = extract(layout, cell, {"diff": index}, QUAD_CONDUCTORS, QUAD_JOINS)

    # find the net of each gate and source label
    problems = []
    nets = {}
    for labels, metal, words in ((QUAD_GATES, "met1", "metal 1"), (QUAD_SOURCES, "met2", "metal 2")):
        texts = metal_texts(layout, cell, metal)
        for label in labels:
            net, problem = label_net(extracted, layers[metal], texts, label, words)
            if problem:
                problems.append(problem)
            else:
                nets[label] = net
    if problems:
        return Measurement("quad", {}, None, problems)
    for first, second in itertools.combinations(QUAD_GATES + QUAD_SOURCES, 2):
        if nets[first].cluster_id == nets[second].cluster_id:
            problems.append(f"{first}, {second}: both labels reach one net")
    if problems:
        return Measurement("quad", {}, None, problems)

    # take each LO net's fingers, and give each to the switch of the source beside it
    sources = {label: extracted.shapes_of_net(nets[label], layers["diff"], True) for label in QUAD_SOURCES}
    groups = {label: db.Region() for label in QUAD_GATES + tuple(SWITCHES.values())}
    for gate in QUAD_GATES:
        for name in ("diff", "tap"):
            if not extracted.shapes_of_net(nets[gate], layers[name], True).is_empty():
                problems.append(f"{gate}: its net reaches {name}, a short to a source, drain, dummy or the ring")
        groups[gate] = (extracted.shapes_of_net(nets[gate], layers["poly"], True) & diff).merged()
        for polygon in groups[gate].each():
            beside = [label for label in QUAD_SOURCES if sources[label].interacting(db.Region(polygon)).count()]
            if len(beside) == 1:
                groups[SWITCHES[(gate, beside[0])]].insert(polygon)
                continue
            box = polygon.bbox()
            problems.append(f"{gate}: finger at ({decimal(box.left * layout.dbu)}, {decimal(box.bottom * layout.dbu)})"
                            f" um has {' and '.join(beside) or 'neither sp nor sn'} beside it, one source is needed")

    # measure each LO net and each switch
    dbu = Fraction(str(layout.dbu))
    sides = {}
    for label, gates in groups.items():
        if gates.is_empty():
            problems.append(f"{label}: no gate finger on its net" if label in QUAD_GATES
                            else f"{label}: no gate finger")
            continue
        x, y = centroid_of(gates)
        sides[label] = Side(label, gates.count(), gates.area() * dbu ** 2, x * dbu, y * dbu)

    # compare the LO nets, then each switch with its partner on the same source
    pairs = {}
    for first, second in QUAD_PAIRS:
        if first not in sides or second not in sides:
            continue
        a, b = sides[first], sides[second]
        problems += unequal(a, b, ("fingers", "gate"), f"{first} and {second}")
        distance = (abs(a.x - b.x), abs(a.y - b.y))
        problems += apart(distance, Fraction(0), "a quad, whose halves are images", f" of {first} and {second}", 7)
        pairs[(first, second)] = tuple(float(value) for value in distance)
    return Measurement("quad", sides, pairs.get(("lop", "lon")), problems, pairs)


def resistor_bodies(extracted, layers, heads, bodies):
    """Bodies of each net group, keyed by the cluster ids of the nets that they join"""
    joined = []
    for body in bodies.each():
        ends = heads.interacting(db.Region(body))
        nets = set()
        for head in ends.each():
            point = head.bbox().center()
            net = extracted.probe_net(layers["poly"], point)
            if net is not None:
                nets.add(net.cluster_id)
        joined.append((db.Region(body), nets))
    return joined


def measure_resistors(layout, cell):
    """Units, body area and centroid of each resistor of an array, the largest distance and the problems

    Each resistor is traced from its end a through its bodies, which are the
    poly under the resistor marker; the heads on either side of a body are
    separate nets. Bodies that touch only the ring's net are dummies.
    """
    bodies = region(layout, cell, "poly_res")
    if bodies.is_empty():
        return Measurement("resistors", {}, None, ["poly_res: no resistor body drawn, nothing to judge"])

    # cut the poly at the bodies so that each head is its own net
    heads = region(layout, cell, "poly") - bodies
    index = layout.layer(255, 0)
    cell.shapes(index).insert(heads)
    extracted, layers = extract(layout, cell, {"poly": index})
    joined = resistor_bodies(extracted, layers, heads, bodies)
    texts = metal_texts(layout, cell)

    # find the resistors by their end labels
    names = sorted({text.string[:-1] for text in texts.each() if re.fullmatch(r"r\d+[ab]", text.string)},
                   key=lambda name: int(name[1:]))
    problems = []
    if not names:
        problems.append("r1a: no resistor end label on metal 1")
    ring, problem = label_net(extracted, layers["met1"], texts, "b")
    dummy = {ring.cluster_id} if ring is not None else set()
    dbu = Fraction(str(layout.dbu))
    sides = {}
    used = set()
    for name in names:
        ends = []
        for end in "ab":
            net, problem = label_net(extracted, layers["met1"], texts, f"{name}{end}")
            if problem:
                problems.append(problem)
            else:
                ends.append(net.cluster_id)
        if len(ends) != 2:
            continue

        # walk from end a through the bodies
        reached, frontier, members = {ends[0]}, [ends[0]], []
        while frontier:
            net = frontier.pop()
            for number, (body, nets) in enumerate(joined):
                if net in nets and number not in members and not nets & dummy:
                    members.append(number)
                    for other in nets - reached:
                        reached.add(other)
                        frontier.append(other)
        if ends[1] not in reached:
            problems.append(f"{name}: end b is not reached from end a through its bodies")
        if members and used & set(members):
            problems.append(f"{name}: shares a body with another resistor")
        used |= set(members)
        if not members:
            problems.append(f"{name}: no body on its net")
            continue
        units = db.Region()
        for number in members:
            units += joined[number][0]
        x, y = centroid_of(units)
        sides[name] = Side(name, len(members), units.area() * dbu ** 2, x * dbu, y * dbu)
    if len(sides) < len(names) or not sides:
        return Measurement("resistors", sides, None, problems)

    # compare every resistor with the first
    first = sides[names[0]]
    distance = (Fraction(0), Fraction(0))
    for side in sides.values():
        problems += unequal(first, side, ("units", "body"), "the resistors")
        distance = (max(distance[0], abs(side.x - first.x)), max(distance[1], abs(side.y - first.y)))
    problems += apart(distance, Fraction(str(tech.GRID)), "an interleaved array")
    return Measurement("resistors", sides, tuple(float(value) for value in distance), problems)


def lines(measurement):
    """Report lines of a measurement, the problems left out"""
    result = []
    units, area = ("units", "body") if measurement.style == "resistors" else ("fingers", "gate")
    for side in measurement.sides.values():
        result.append(f"{side.label}: {side.fingers} {units}, {decimal(float(side.area))} um2 of {area}, "
                      f"centroid at ({length(side.x)}, {length(side.y)}) um")
    for (first, second), (x, y) in measurement.pairs.items():
        result.append(f"distance of the centroids of {first} and {second} x {length(x, 7)} um, "
                      f"y {length(y, 7)} um, style quad, exact common centroid")
    if measurement.distance is not None and not measurement.pairs:
        x, y = measurement.distance
        judged = "common centroid" if COMMON_CENTROID[measurement.style] else "offset by design, not judged"
        result.append(f"distance of the centroids x {length(x)} um, y {length(y)} um, "
                      f"style {measurement.style}, {judged}")
    return result


def report(gds):
    """Print the measurement of one GDS and return its problems"""
    measurement = measure(gds)
    for line in lines(measurement):
        print(f"centroid: {line}")
    return measurement.problems


def check(gds):
    """Problems of the gate centroids of a pair; empty when there is none"""
    return measure(gds).problems


def main(argv=None):
    return run("centroid", report, argv)
