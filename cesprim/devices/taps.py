"""Tap rings"""

from cesprim.devices.contacts import column
from cesprim.tech import rule, snap

# ring kinds: the tap's implant and its enclosure rule, and the well it sits in
KINDS = {
    "substrate": {"implant": "psdm", "enclosure": "psd.5b", "letter": "p", "well": None},
    "nwell": {"implant": "nsdm", "enclosure": "nsd.5b", "letter": "n", "well": "nwell"},
}


def ring_width():
    return snap(rule("licon.1") + 2 * rule("licon.7"))


def tap_ring(draw, inner, kind="substrate", net="b"):
    """Closed tap ring on li and m1 around the inner box; returns its outer box"""
    if kind not in KINDS:
        raise ValueError(f"kind: unknown ring kind '{kind}'")
    x1, y1, x2, y2 = inner
    width = ring_width()
    outer = (snap(x1 - width), snap(y1 - width), snap(x2 + width), snap(y2 + width))
    sides = [
        (outer[0], outer[1], outer[2], y1, True),
        (outer[0], y2, outer[2], outer[3], True),
        (outer[0], y1, x1, y2, False),
        (x2, y1, outer[2], y2, False),
    ]
    for *side, horizontal in sides:
        tap_bar(draw, side, horizontal)

    # add the implant, solid where its hole would be under the implant spacing
    grow = rule(KINDS[kind]["enclosure"])
    implant = KINDS[kind]["implant"]
    if min(x2 - x1, y2 - y1) - 2 * grow < rule("psd.2") - 1e-9:
        draw.box(implant, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    draw.box(implant, outer[0] - grow, outer[1] - grow, outer[2] + grow, y1 + grow)
    draw.box(implant, outer[0] - grow, y2 - grow, outer[2] + grow, outer[3] + grow)
    draw.box(implant, outer[0] - grow, y1, x1 + grow, y2)
    draw.box(implant, x2 - grow, y1, outer[2] + grow, y2)

    draw.pin(net, "met1", (outer[0], outer[1], outer[2], y1), direction="inout", net_class="supply")
    return outer


def tap_bar(draw, box, horizontal, metal=True):
    """Tap on li, and on m1 when metal, with a line of licons and mcons along it"""
    left, bottom, right, top = box
    for name in ("tap", "li") + (("met1",) if metal else ()):
        draw.box(name, left, bottom, right, top)
    cuts = [("licon", rule("licon.1"), rule("licon.2"))]
    if metal:
        cuts.append(("mcon", rule("ct.1"), rule("ct.2")))
    inset = rule("licon.7")
    for name, size, space in cuts:
        half = size / 2
        if horizontal:
            centre = snap((bottom + top) / 2)
            for x in column(left + inset, right - inset, size, space):
                draw.box(name, x - half, centre - half, x + half, centre + half)
        else:
            centre = snap((left + right) / 2)
            for y in column(bottom + inset, top - inset, size, space):
                draw.box(name, centre - half, y - half, centre + half, y + half)


def tap_implant(draw, box, kind):
    """Implant of a ring kind's tap over box"""
    grow = rule(KINDS[kind]["enclosure"])
    left, bottom, right, top = box
    draw.box(KINDS[kind]["implant"], left - grow, bottom - grow, right + grow, top + grow)


def thick_oxide(draw, outer, kind="substrate"):
    """Thick-oxide marker over the ring, and the n-well under an n-well ring

    The marker must cover an n-well whole, so it takes the well's outline.
    """
    if KINDS[kind]["well"]:
        grow = rule("hvdifftap.19")
        draw.box(KINDS[kind]["well"], outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    else:
        grow = rule("hvdifftap.22")
    draw.box("hvi", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
