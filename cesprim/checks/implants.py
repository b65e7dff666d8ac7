"""Implant enclosure"""

import klayout.db as db

from cesprim.cell import decimal
from cesprim.checks.layout import read, region, run
from cesprim.tech import rule

# locations given with each problem
SHOWN = 3


def distance(layout, name):
    return int(round(rule(name) / layout.dbu))


def not_enclosed(shapes, implant, limit):
    """Shapes partly or wholly outside the implant, or enclosed by less than limit

    The enclosure check measures only edges that lie inside the implant, so a
    shape that reaches out of it needs the containment test beside it.
    """
    outside = shapes.not_inside(implant)
    close = implant.enclosing_check(shapes, limit, metrics=db.Region.Euclidian)
    return outside | shapes.interacting(close.second_edges())


def too_close(shapes, implant, limit):
    """Shapes that the implant overlaps, touches or comes closer to than limit"""
    close = shapes.separation_check(implant, limit, metrics=db.Region.Euclidian)
    return shapes.interacting(implant) | shapes.interacting(close.first_edges())


def report(layout, name, failing, total, text):
    """One problem line naming the rule, a count and the first locations"""
    if failing.is_empty():
        return []
    corners = []
    for polygon in failing.each():
        if len(corners) == SHOWN:
            break
        box = polygon.bbox()
        corners.append(f"({decimal(box.left * layout.dbu)}, {decimal(box.bottom * layout.dbu)})")
    more = ", ..." if failing.count() > SHOWN else ""
    return [f"{name}: {failing.count()} of {total.count()} {text}, at {', '.join(corners)}{more}"]


def check(gds):
    """Implant problems of the diffusion, taps, poly contacts and resistors; empty when there is none"""
    layout, cell = read(gds)
    layers = {name: region(layout, cell, name)
              for name in ("nwell", "diff", "tap", "nsdm", "psdm", "hvi", "hvntm",
                           "poly", "poly_res", "licon", "npc", "urpm")}
    if layers["diff"].is_empty() and layers["tap"].is_empty():
        return ["diff, tap: none drawn, nothing to judge"]

    # classify diffusion and taps by the well
    nwell = layers["nwell"]
    n_diff = layers["diff"] - nwell
    p_diff = layers["diff"] & nwell
    p_tap = layers["tap"] - nwell
    n_tap = layers["tap"] & nwell
    thick_n_diff = n_diff.interacting(layers["hvi"])

    # diffusion and taps in hvi are thick oxide, the rest is not judged by hvdifftap.22
    diff_tap = layers["diff"] | layers["tap"]
    thick_diff_tap = diff_tap.interacting(layers["hvi"])

    # contacts on poly off the diffusion and taps
    poly_licon = layers["licon"].interacting(layers["poly"]).not_interacting(diff_tap)

    # precision resistors, heads included
    resistor = layers["poly"].interacting(layers["poly_res"])
    stray_marker = layers["poly_res"].not_interacting(layers["poly"])

    # check each enclosure
    problems = []
    for name, shapes, implant, text in (
            ("nsd.5a", n_diff, "nsdm", "n+ diffusions"),
            ("psd.5a", p_diff, "psdm", "p+ diffusions"),
            ("psd.5b", p_tap, "psdm", "p+ taps"),
            ("nsd.5b", n_tap, "nsdm", "n+ taps"),
            ("hvntm.3", thick_n_diff, "hvntm", "thick-oxide n+ diffusions"),
            ("hvdifftap.22", thick_diff_tap, "hvi", "thick-oxide diffusions and taps"),
            ("licon.15", poly_licon, "npc", "poly contacts"),
            ("rpm.3", resistor, "urpm", "precision resistors"),
            ("rpm.4", resistor, "psdm", "precision resistors"),
            ("rpm.5", resistor, "npc", "precision resistors")):
        failing = not_enclosed(shapes, layers[implant], distance(layout, name))
        problems += report(layout, name, failing, shapes,
                           f"{text} not enclosed by {implant} by {decimal(rule(name))} um")

    # keep the tip implant off the p+ taps
    failing = too_close(p_tap, layers["hvntm"], distance(layout, "hvntm.6a"))
    problems += report(layout, "hvntm.6a", failing, p_tap,
                       f"p+ taps closer than {decimal(rule('hvntm.6a'))} um to hvntm")

    # refuse a resistor marker with no poly under it
    problems += report(layout, "poly_res", stray_marker, layers["poly_res"],
                       "resistor markers over no poly, nothing to judge")
    return problems


def main(argv=None):
    return run("implants", check, argv)
