"""Differential pair"""

from dataclasses import dataclass

from cesprim import tech
from cesprim.cell import Cell, Drawing, number
from cesprim.devices import contacts, mos
from cesprim.devices.contacts import TRACK, diff_contacts, m1_strip, via1
from cesprim.devices.taps import ring_width, tap_bar, tap_implant
from cesprim.tech import rule, snap, snap_up

STYLES = ("cc2", "cc1", "id")
PORTS = ["d1", "d2", "g1", "g2", "s", "b"]

# room beside the outer dummies for the d and g columns
COLUMN = 0.3

# why each style needs an even count of fingers per side
EVEN = {
    "cc2": "puts half of each side's fingers in each row",
    "cc1": "places ABBA in one row, where an odd count has no common centroid",
    "id": "interdigitates units of two fingers that share their drain",
}


def pattern(style, fingers):
    """Side of each active finger, row by row, top row first"""
    if style not in STYLES:
        raise ValueError(f"style: unknown pair style '{style}', known: {', '.join(STYLES)}")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers: style {style} {EVEN[style]}, so {fingers} fingers per side "
                         f"cannot be placed; give an even count of at least 2")
    if style == "cc2":
        top = ("ABBA" * fingers)[:fingers]
        return [top, top.translate(str.maketrans("AB", "BA"))]
    if style == "cc1":
        return [("ABBA" * fingers)[:2 * fingers]]
    return [("AABB" * fingers)[:2 * fingers]]


def slot_nets(row):
    """Net of each source and drain slot of a row, ends included

    Slots alternate between drain and source, and a drain may serve only one
    side, so the drains fall on the even slots or on the odd ones.
    """
    for phase in (0, 1):
        nets = []
        for slot in range(len(row) + 1):
            if slot % 2 != phase:
                nets.append("s")
                continue
            sides = set(row[max(0, slot - 1):slot + 1])
            if len(sides) != 1:
                break
            nets.append("d1" if sides == {"A"} else "d2")
        else:
            return nets
    raise ValueError(f"pattern: {row} puts both sides on one drain")


@dataclass(frozen=True)
class Wiring:
    """Nets of a cell of rows: each side's gate, each row's drains and source, the drain columns

    The first side's gate column and the first drain column stand on the
    left, the others on the right. Rows with one source net share one source
    track between them, rows with two get a track each.
    """
    gates: dict
    drains: tuple
    sources: tuple
    columns: tuple

    def row_nets(self, index, row):
        """Net of each source and drain slot of a row"""
        names = {"d1": self.drains[index]["A"], "d2": self.drains[index]["B"], "s": self.sources[index]}
        return [names[role] for role in slot_nets(row)]

    def devices(self, rows, bulk="b"):
        """Drain, gate, source and bulk of each active finger, sorted"""
        return sorted((self.drains[index][side], self.gates[side], self.sources[index], bulk)
                      for index, row in enumerate(rows) for side in row)


def wiring_of(rows):
    """Wiring of a pair: side A on g1 and d1, side B on g2 and d2, one source"""
    return Wiring({"A": "g1", "B": "g2"}, ({"A": "d1", "B": "d2"},) * len(rows), ("s",) * len(rows),
                  ("d1", "d2"))


def name_of(style, device, w, l, fingers):
    letter = tech.device(device)["letter"]
    return f"pair_{style}_{letter}_w{number(w)}_l{number(l)}_f{fingers}"


def strap_pitch():
    """Centre distance of the two gate straps that share the middle band"""
    npc = rule("licon.1") + 2 * rule("licon.15")
    return snap_up(max(contacts.poly_pad_height() + rule("poly.2"),
                       rule("licon.1") + rule("li.3"),
                       npc + rule("npc.2")))


def strip_clearance():
    """Centre of a gate strap to the centre of a tap strip between the two rows"""
    return snap_up(max(contacts.poly_pad_height() / 2 + rule("poly.5"),
                       rule("licon.1") / 2 + rule("li.3"),
                       rule("licon.1") / 2 + rule("licon.9") + rule("psd.5b")) + ring_width() / 2)


def pair(style="cc2", device="nfet_g5v0d10v5", w=5.0, l=1.0, fingers=4, kit="sky130"):
    """Differential pair with one dummy finger at each end of each row, in its own ring"""
    mos.check(device, w, l, fingers, kit)
    rows = pattern(style, fingers)
    data = tech.DEVICES[device]
    name = name_of(style, device, w, l, fingers)
    wiring = wiring_of(rows)
    draw = draw_rows(name, data, rows, w, l, wiring)

    # write the subcircuit, dummies left out
    spice = mos.mos_spice(name, PORTS, wiring.devices(rows), data["model"], w, l)
    return Cell(draw, spice, PORTS,
                {"style": style, "device": device, "w": w, "l": l, "fingers": fingers})


def draw_rows(name, data, rows, w, l, wiring):
    """Rows of fingers with one dummy finger at each end of each row, in their own ring"""
    # Each dummy stands on its own island. A dummy that shared a drain with an
    # active finger would keep that drain as a terminal, and LVS would not drop it.
    breaks = ["island"] + ["shared"] * (len(rows[0]) - 1) + ["island"]

    # add a tap strip between two rows, then tap columns, while the ring alone is too far
    radius = mos.reach(data["ring"])
    strip = False
    draw, inner, spans, lines = draw_once(name, data, rows, w, l, breaks, (), strip, wiring)
    if len(rows) == 2 and not mos.covered(spans, lines, radius):
        strip = True
        draw, inner, spans, lines = draw_once(name, data, rows, w, l, breaks, (), strip, wiring)
    if not mos.covered(spans, lines, radius):
        left, _, right, _ = mos.ring_lines(inner)
        x1, _, x2, _ = draw.bbox(["diff"])
        taps = mos.plan_taps(l, breaks, x1 - left, right - x2, radius)
        if taps:
            draw, inner, spans, lines = draw_once(name, data, rows, w, l, breaks, taps, strip, wiring)
    mos.check_latch_up(draw, data["ring"])
    return draw


def source_pitch():
    """Centre distance of two source tracks in the middle band, whose via pads end apart on m1"""
    return snap_up(max(TRACK + rule("m2.2"), 2 * contacts.via1_reach() + rule("m1.2")))


def draw_once(name, data, rows, w, l, breaks, taps, strip, wiring):
    """Drawing of the rows, the inner box of their ring, their y spans and the tap lines across them"""
    nets = [wiring.row_nets(index, row) for index, row in enumerate(rows)]
    left_net, right_net = wiring.columns
    split = len(set(wiring.sources)) > 1
    draw = Drawing(name)

    # place the active gates at the device's pitch, the dummies a wider gap away
    gates, columns = mos.place(l, breaks, taps)
    left_dummy, active, right_dummy = gates[0], gates[1:-1], gates[-1]
    cuts = {index - 1 for index in taps if 0 < index < len(breaks) - 1}

    # plan the rows and their tracks; two rows share a middle band with two straps
    # and their source tracks, the top row's track above the bottom row's
    reach = contacts.via1_reach()
    pad = contacts.poly_pad_height()
    between = max(strap_pitch(), 2 * strip_clearance()) if strip else strap_pitch()
    if len(rows) == 2:
        d_tracks = mos.tracks(w / 2, 2)
        poke_track = max(0.0, d_tracks[-1] + TRACK / 2 - w)
        poke_strip = max(0.0, d_tracks[-1] + reach - w)
        sources = source_pitch() + TRACK if split else TRACK
        middle = 2 * snap_up(max(2 * contacts.strap_clearance() + pad + between,
                                 2 * (poke_track + rule("m2.2")) + sources,
                                 2 * (poke_strip + rule("m1.2")) + rule("ct.1")) / 2)
        middle_y = snap(w + middle / 2)
        row_y = [snap(w + middle), 0.0]
        track_y = []
        for y0 in row_y:
            low, high = mos.tracks(y0 + w / 2, 2)
            track_y.append({left_net: high, right_net: low})
        if split:
            source_y = [snap(middle_y + source_pitch() / 2), snap(middle_y - source_pitch() / 2)]
        else:
            source_y = [middle_y, middle_y]
    else:
        row_y = [0.0]
        low, centre, high = mos.tracks(w / 2, 3)
        track_y = [{left_net: high, wiring.sources[0]: centre, right_net: low}]
        source_y = [centre]

    # draw diffusion and source and drain contacts
    offset = mos.contact_offset()
    strips = {}
    for y0 in row_y:
        slot_x = mos.island(draw, active, l, y0, w, cuts)
        for group in slot_x:
            for x in group:
                strips.setdefault(x, []).append(diff_contacts(draw, x, y0, y0 + w))
        for dummy in (left_dummy, right_dummy):
            for group in mos.island(draw, [dummy], l, y0, w):
                diff_contacts(draw, group[0], y0, y0 + w, metal=False)
    slots = [(slot, x) for slot, group in enumerate(slot_x) for x in group]

    # land the m1 strips on their tracks, a shared source through both rows
    for slot, x in slots:
        if len(rows) == 2 and nets[0][slot] == wiring.sources[0]:
            if split:
                m1_strip(draw, x, source_y[0], strips[x][0][1])
                m1_strip(draw, x, strips[x][1][0], source_y[1])
                for y in source_y:
                    via1(draw, x, y)
            else:
                m1_strip(draw, x, strips[x][1][0], strips[x][0][1])
                via1(draw, x, source_y[0])
            continue
        for index, row_nets in enumerate(nets):
            contact = strips[x][index]
            low, high = mos.strip_reach(contact[0], contact[1], list(track_y[index].values()))
            m1_strip(draw, x, low, high)
            via1(draw, x, track_y[index][row_nets[slot]])

    # run the drain tracks out to their columns, and the source track
    x_left_column = snap(left_dummy - mos.end_width() - 2 * COLUMN - rule("m2.2"))
    x_right_column = snap(right_dummy + l + mos.end_width() + 2 * COLUMN + rule("m2.2"))
    for index, row_nets in enumerate(nets):
        for net in wiring.columns:
            members = [x for slot, x in slots if row_nets[slot] == net]
            y = track_y[index][net]
            if net == left_net:
                draw.box("met2", x_left_column, y - TRACK / 2, max(members) + reach, y + TRACK / 2)
            else:
                draw.box("met2", min(members) - reach, y - TRACK / 2, x_right_column, y + TRACK / 2)
    sources = [x for slot, x in slots if nets[0][slot] == wiring.sources[0]]
    for net, y in dict(zip(wiring.sources, source_y)).items():
        box = draw.box("met2", min(sources) - reach, y - TRACK / 2, max(sources) + reach, y + TRACK / 2)
        draw.pin(net, "met2", box)
    for net, x in ((left_net, x_left_column), (right_net, x_right_column - COLUMN)):
        ys = [tracks[net] for tracks in track_y]
        box = draw.box("met2", x, min(ys) - TRACK / 2, x + COLUMN, max(ys) + TRACK / 2)
        draw.pin(net, "met2", box, direction="output")

    # put the gate columns at both ends as mirror images
    g1_x = snap(left_dummy - mos.end_width() - COLUMN / 2)
    g2_x = snap(right_dummy + l + mos.end_width() + COLUMN / 2)
    li_half = rule("licon.1") / 2
    mcon = rule("ct.1") / 2

    def gate_tap(x_from, x_column, y):
        far = x_column - li_half if x_column < x_from else x_column + li_half
        draw.box("li", x_from, y - li_half, far, y + li_half)
        draw.box("mcon", x_column - mcon, y - mcon, x_column + mcon, y + mcon)

    # strap side A above each row and side B below it, two straps sharing the middle band
    half = pad / 2
    cap = rule("poly.8")
    strap_y = []
    for index, y0 in enumerate(row_y):
        above = mos.strap_centre(y0 + w, y0 + w, +1) if index == 0 else snap(middle_y - between / 2)
        below = mos.strap_centre(y0, y0, -1) if index == len(rows) - 1 else snap(middle_y + between / 2)
        strap_y.append({"A": above, "B": below})

    def finger_poly(x, y0, ys):
        if ys > y0 + w:
            draw.box("poly", x, y0 - cap, x + l, ys + half)
        else:
            draw.box("poly", x, ys - half, x + l, y0 + w + cap)

    for index, row in enumerate(rows):
        y0 = row_y[index]
        for finger, side in enumerate(row):
            finger_poly(active[finger], y0, strap_y[index][side])
        for side, column in (("A", g1_x), ("B", g2_x)):
            ys = strap_y[index][side]
            members = [active[f] for f, other in enumerate(row) if other == side]
            draw.box("poly", min(members), ys - half, max(members) + l, ys + half)
            centres = [snap(x + l / 2) for x in members]
            contacts.poly_contacts(draw, centres, ys, metal=False)
            gate_tap(min(centres) if side == "A" else max(centres), column, ys)

    # draw the two gate columns at equal length
    reach_m1 = mcon + rule("m1.5")
    low, high = strap_y[-1]["B"] - reach_m1, strap_y[0]["A"] + reach_m1
    for net, x in ((wiring.gates["A"], g1_x), (wiring.gates["B"], g2_x)):
        box = draw.box("met1", x - COLUMN / 2, low, x + COLUMN / 2, high)
        draw.pin(net, "met1", box, direction="input")

    # tie each dummy gate to its diffusion on li, beside the strap that leaves on the far side
    for dummy, side in ((left_dummy, "B"), (right_dummy, "A")):
        centre = snap(dummy + l / 2)
        left = snap(dummy - offset - li_half)
        right = snap(dummy + l + offset + li_half)
        for index, y0 in enumerate(row_y):
            ys = strap_y[index][side]
            finger_poly(dummy, y0, ys)
            contacts.poly_contacts(draw, [centre], ys, metal=False)
            if ys > y0 + w:
                draw.box("li", left, y0, right, ys + li_half)
            else:
                draw.box("li", left, ys - li_half, right, y0 + w)

    # stand the tap columns in each row
    for x in columns:
        for y0 in row_y:
            mos.tap_column(draw, x, y0, y0 + w, data["ring"])

    # add implant, ring and thick-oxide marker
    inner = mos.enclose(draw, data)

    # tie the dummies to the ring on li
    for dummy, side in ((left_dummy, -1), (right_dummy, +1)):
        for y0 in row_y:
            low = snap(y0 + w / 2 - li_half)
            high = round(low + rule("licon.1"), 6)
            if side < 0:
                draw.box("li", inner[0], low, dummy, high)
            else:
                draw.box("li", dummy + l, low, inner[2], high)

    # run the tap columns down to the ring, and the strip across to it
    for x in columns:
        mos.column_to_ring(draw, x, inner[1], row_y[-1], row_y[0] + w, data["ring"])
    ring = mos.ring_lines(inner)
    lines = [ring[1], ring[3]]
    if strip:
        width = ring_width() / 2
        box = (inner[0], middle_y - width, inner[2], middle_y + width)
        tap_bar(draw, box, horizontal=True, metal=False)
        tap_implant(draw, box, data["ring"])
        lines.append(middle_y)
    return draw, inner, [(y0, y0 + w) for y0 in row_y], lines
