"""Differential pair"""

from cesprim import tech
from cesprim.cell import Cell, Drawing, number
from cesprim.devices import contacts, mos
from cesprim.devices.contacts import TRACK, diff_contacts, m1_strip, via1
from cesprim.devices.taps import tap_ring, thick_oxide
from cesprim.tech import rule, snap, snap_up

STYLES = ("cc2",)
PORTS = ["d1", "d2", "g1", "g2", "s", "b"]

# room beside the outer dummies for the d and g columns
COLUMN = 0.3


def pattern(style, fingers):
    """Side of each active finger, row by row, top row first"""
    if style not in STYLES:
        raise ValueError(f"style: unknown pair style '{style}', known: {', '.join(STYLES)}")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers: style {style} puts half of each side's fingers in each row, "
                         f"so {fingers} fingers per side cannot be placed; give an even count")
    top = ("ABBA" * fingers)[:fingers]
    bottom = top.translate(str.maketrans("AB", "BA"))
    return [top, bottom]


def name_of(style, device, w, l, fingers):
    letter = tech.DEVICES[device]["letter"]
    return f"pair_{style}_{letter}_w{number(w)}_l{number(l)}_f{fingers}"


def dummy_slot():
    """Slot between a dummy and its active neighbour, on separate islands"""
    return snap(2 * mos.end_width() + rule("hvdifftap.15a"))


def pair(style="cc2", device="nfet_g5v0d10v5", w=5.0, l=1.0, fingers=4, kit="sky130"):
    """Differential pair with one dummy finger at each end of each row, in its own ring"""
    mos.check(device, w, l, fingers, kit)
    rows = pattern(style, fingers)
    data = tech.DEVICES[device]
    name = name_of(style, device, w, l, fingers)
    draw = Drawing(name)

    # uniform gate pitch, dummies on their own islands
    pitch = snap(l + max(mos.inner_slot(), dummy_slot()))
    count = len(rows[0])
    gates = [snap(index * pitch) for index in range(count + 2)]
    active, left_dummy, right_dummy = gates[1:-1], gates[0], gates[-1]

    # vertical plan, bottom row first
    reach = contacts.via1_reach()
    d_tracks = mos.tracks(w / 2, 2)
    poke_track = max(0.0, d_tracks[-1] + TRACK / 2 - w)
    poke_strip = max(0.0, d_tracks[-1] + reach - w)
    pad = contacts.poly_pad_height()
    middle = snap_up(max(2 * contacts.strap_clearance() + pad,
                         2 * (poke_track + rule("m2.2")) + TRACK,
                         2 * (poke_strip + rule("m1.2")) + rule("ct.1")))
    bottom_y = 0.0
    top_y = snap(w + middle)
    middle_y = snap(w + middle / 2)
    row_y = {0: top_y, 1: bottom_y}

    # dummy slots in the middle of the pitch
    offset = mos.contact_offset()

    # diffusion and source/drain contacts
    slot_x = None
    strips = {}
    for index, row in enumerate(rows):
        y0 = row_y[index]
        slot_x = mos.island(draw, active, l, y0, w)
        for x in slot_x:
            strips.setdefault(x, []).append(diff_contacts(draw, x, y0, y0 + w))
        for dummy in (left_dummy, right_dummy):
            for x in mos.island(draw, [dummy], l, y0, w):
                diff_contacts(draw, x, y0, y0 + w, metal=False)

    # nets of the slots: even slots are drains, odd slots the shared source
    def slot_net(row, slot):
        if slot % 2:
            return "s"
        side = row[slot - 1] if slot == len(row) else row[slot]
        return "d1" if side == "A" else "d2"

    # m1 strips and drain tracks
    track_y = {}
    for index, row in enumerate(rows):
        y0 = row_y[index]
        ys = mos.tracks(y0 + w / 2, 2)
        track_y[index] = {"d1": ys[1], "d2": ys[0]}
    for slot, x in enumerate(slot_x):
        nets = [slot_net(row, slot) for row in rows]
        if nets[0] == "s":
            low = strips[x][1][0]
            high = strips[x][0][1]
            m1_strip(draw, x, low, high)
            via1(draw, x, middle_y)
            continue
        for index, net in enumerate(nets):
            y0 = row_y[index]
            contact = strips[x][index]
            ty = track_y[index][net]
            low, high = mos.strip_reach(contact[0], contact[1], list(track_y[index].values()))
            m1_strip(draw, x, low, high)
            via1(draw, x, ty)

    # drain and source tracks
    x_left_column = snap(left_dummy - mos.end_width() - 2 * COLUMN - rule("m2.2"))
    x_right_column = snap(right_dummy + l + mos.end_width() + 2 * COLUMN + rule("m2.2"))
    for index, row in enumerate(rows):
        for net in ("d1", "d2"):
            members = [x for slot, x in enumerate(slot_x) if slot_net(row, slot) == net]
            y = track_y[index][net]
            if net == "d1":
                draw.box("met2", x_left_column, y - TRACK / 2, max(members) + reach, y + TRACK / 2)
            else:
                draw.box("met2", min(members) - reach, y - TRACK / 2, x_right_column, y + TRACK / 2)
    sources = [x for slot, x in enumerate(slot_x) if slot % 2]
    box = draw.box("met2", min(sources) - reach, middle_y - TRACK / 2,
                   max(sources) + reach, middle_y + TRACK / 2)
    draw.pin("s", "met2", box)
    for net, x in (("d1", x_left_column), ("d2", x_right_column - COLUMN)):
        ys = [track_y[index][net] for index in track_y]
        box = draw.box("met2", x, min(ys) - TRACK / 2, x + COLUMN, max(ys) + TRACK / 2)
        draw.pin(net, "met2", box, direction="output")

    # outer straps for side A, above the top row and below the bottom row
    strip_top = max(high for pieces in strips.values() for low, high in [pieces[0]])
    top_strip_high = max(strip_top, track_y[0]["d1"] + reach)
    bottom_strip_low = min(track_y[1]["d2"] - reach, min(p[1][0] for p in strips.values()))
    strap_y = {0: mos.strap_centre(top_y + w, top_strip_high, +1),
               1: mos.strap_centre(bottom_y, bottom_strip_low, -1)}
    half = pad / 2
    cap = rule("poly.8")
    g1_column = snap(left_dummy - mos.end_width() - COLUMN)
    for index, row in enumerate(rows):
        y0 = row_y[index]
        ys = strap_y[index]
        for finger, side in enumerate(row):
            x = active[finger]
            if side == "A":
                low, high = (y0 - cap, ys + half) if index == 0 else (ys - half, y0 + w + cap)
            else:
                low, high = (middle_y - half, y0 + w + cap) if index == 0 else (y0 - cap, middle_y + half)
            draw.box("poly", x, low, x + l, high)
        members = [active[f] for f, side in enumerate(row) if side == "A"]
        draw.box("poly", min(members), ys - half, max(members) + l, ys + half)
        centres = [snap(x + l / 2) for x in members]
        contacts.poly_contacts(draw, centres, ys)
        edge = rule("ct.1") / 2 + rule("m1.4")
        draw.box("met1", g1_column, ys - edge, max(centres), ys + edge)

    # middle strap for side B, out to the right on li
    members = [active[f] for row in rows for f, side in enumerate(row) if side == "B"]
    draw.box("poly", min(members), middle_y - half, max(members) + l, middle_y + half)
    centres = sorted({snap(x + l / 2) for x in members})
    contacts.poly_contacts(draw, centres, middle_y, metal=False)
    g2_x = snap(right_dummy + l + mos.end_width() + COLUMN / 2)
    li_half = rule("licon.1") / 2
    draw.box("li", max(centres), middle_y - li_half, g2_x + COLUMN / 2, middle_y + li_half)
    mcon = rule("ct.1") / 2
    draw.box("mcon", g2_x - mcon, middle_y - mcon, g2_x + mcon, middle_y + mcon)
    box = draw.box("met1", g2_x - COLUMN / 2, middle_y - COLUMN / 2, g2_x + COLUMN / 2, middle_y + COLUMN / 2)
    draw.pin("g2", "met1", box, direction="input")

    # g1 column joins the two A straps
    edge = rule("ct.1") / 2 + rule("m1.4")
    box = draw.box("met1", g1_column, strap_y[1] - edge, g1_column + COLUMN, strap_y[0] + edge)
    draw.pin("g1", "met1", box, direction="input")

    # dummies: left pair joined through the middle, right ones out to the outer bands
    for dummy, where in ((left_dummy, "middle"), (right_dummy, "outer")):
        centre = snap(dummy + l / 2)
        left = snap(dummy - offset - li_half)
        right = snap(dummy + l + offset + li_half)
        if where == "middle":
            draw.box("poly", dummy, bottom_y - cap, dummy + l, top_y + w + cap)
            contacts.poly_contacts(draw, [centre], middle_y, metal=False)
            draw.box("li", left, bottom_y, right, top_y + w)
        else:
            # the B strap passes between the two rows on li, so each row ties out on its own side
            draw.box("poly", dummy, strap_y[1] - half, dummy + l, strap_y[0] + half)
            for index, ys in strap_y.items():
                contacts.poly_contacts(draw, [centre], ys, metal=False)
                y0 = row_y[index]
                if index == 0:
                    draw.box("li", left, y0, right, ys + li_half)
                else:
                    draw.box("li", left, ys - li_half, right, y0 + w)

    # implant, ring and marker
    x1, y1, x2, y2 = draw.bbox(["diff"])
    grow = rule("nsd.5a")
    draw.box(data["implant"], x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    inner = mos.ring_inner(draw)
    outer = tap_ring(draw, inner, kind=data["ring"], net="b")
    thick_oxide(draw, outer)

    # tie the dummies to the ring on li
    for dummy, side in ((left_dummy, -1), (right_dummy, +1)):
        for index in (0, 1):
            y0 = row_y[index]
            low, high = snap(y0 + w / 2 - li_half), snap(y0 + w / 2 + li_half)
            if side < 0:
                draw.box("li", inner[0], low, dummy, high)
            else:
                draw.box("li", dummy + l, low, inner[2], high)

    devices = []
    for index, row in enumerate(rows):
        for side in row:
            net = "1" if side == "A" else "2"
            devices.append((f"d{net}", f"g{net}", "s", "b"))
    devices.sort()
    spice = mos.nfet_spice(name, PORTS, devices, data["model"], w, l)
    return Cell(draw, spice, PORTS,
                {"style": style, "device": device, "w": w, "l": l, "fingers": fingers})
