"""Thick-oxide MOS transistor"""

from cesprim import tech
from cesprim.cell import Cell, Drawing, decimal, number, um
from cesprim.devices import contacts
from cesprim.devices.contacts import TRACK, diff_contacts, m1_strip, via1
from cesprim.devices.taps import KINDS, ring_width, tap_bar, tap_implant, tap_ring, thick_oxide
from cesprim.tech import rule, snap, snap_up

# rules that keep each layer off a p+ tap ring on li and m1
RING_CLEARANCE = {
    "diff": ["hvdifftap.15b"],
    "poly": ["poly.5"],
    "licon": ["licon.9", "psd.5b"],
    "li": ["li.3"],
    "met1": ["m1.2"],
    "nsdm": ["nsd.7"],
    "psdm": ["psd.7"],
    "hvntm": ["hvntm.6a"],
}


def check(device, w, l, fingers, kit="sky130"):
    """Refuse sizes that break a rule or the model's range"""
    tech.check_kit(kit)
    tech.device(device)
    limits = tech.MODEL_LIMITS[device]
    for name, value in (("w", w), ("l", l)):
        tech.check_size(name, value)
    if w < rule("difftap.2") - 1e-9:
        raise ValueError(f"difftap.2: finger width w {w} um is under {rule('difftap.2')} um")
    if l < rule("hvpoly.13") - 1e-9:
        raise ValueError(f"hvpoly.13: length l {l} um is under {rule('hvpoly.13')} um, "
                         f"the thick-oxide rule and the model's minimum")
    if w > limits["w_max"] + 1e-9:
        raise ValueError(f"w: {w} um is over the model's range of {limits['w_max']} um")
    if l > limits["l_max"] + 1e-9:
        raise ValueError(f"l: {l} um is over the model's range of {limits['l_max']} um")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"fingers: {fingers!r} is not a whole number of fingers of at least 1")


def end_width():
    """Source or drain at the end of a diffusion island"""
    return snap(rule("licon.11") + rule("licon.1") + rule("licon.5a"))


def inner_slot():
    """Shared source or drain between two gates"""
    return snap_up(max(2 * rule("licon.11") + rule("licon.1"), rule("poly.7")))


def contact_offset():
    """Licon centre from the gate edge beside it"""
    return snap(rule("licon.11") + rule("licon.1") / 2)


def island_slot():
    """Slot between two diffusion islands, each side an end of its own"""
    return snap(2 * end_width() + rule("hvdifftap.15a"))


def tap_slot():
    """Slot between two diffusion islands with a tap column between them"""
    return snap(2 * end_width() + 2 * rule("hvdifftap.15b") + ring_width())


SLOTS = {"shared": inner_slot, "island": island_slot, "tap": tap_slot}


def place(l, breaks, taps=()):
    """Left edge of each gate from 0, and the centre of each tap column

    breaks[i] is the kind of slot after gate i, shared or island, and a
    break whose index is in taps takes a tap column instead.
    """
    gates, columns = [0.0], []
    for index, kind in enumerate(breaks):
        edge = snap(gates[-1] + l)
        if index in taps:
            kind = "tap"
            columns.append(snap(edge + end_width() + rule("hvdifftap.15b") + ring_width() / 2))
        gates.append(snap(edge + SLOTS[kind]()))
    return gates, columns


def island_edges(gates, l, breaks, taps=()):
    """Left and right edge of each diffusion island of a row placed by place()"""
    end = end_width()
    edges = []
    start = gates[0] - end
    for index, kind in enumerate(breaks):
        if kind != "shared" or index in taps:
            edges.append((start, gates[index] + l + end))
            start = gates[index + 1] - end
    edges.append((start, gates[-1] + l + end))
    return edges


def island(draw, gates, l, y0, w, cuts=()):
    """Diffusion under gates at left edges gates, cut after each gate index in cuts

    Returns the contact x of each slot, a cut slot giving one contact at the
    end of each of its two islands.
    """
    end = end_width()
    offset = contact_offset()
    slots = [[snap(gates[0] - offset)]]
    start = gates[0] - end
    for index, (left, right) in enumerate(zip(gates, gates[1:])):
        if index in cuts:
            draw.box("diff", start, y0, left + l + end, y0 + w)
            start = right - end
            slots.append([snap(left + l + offset), snap(right - offset)])
        else:
            slots.append([snap((left + l + right) / 2)])
    draw.box("diff", start, y0, gates[-1] + l + end, y0 + w)
    slots.append([snap(gates[-1] + l + offset)])
    return slots


def tracks(centre, count):
    """Centres of count m2 tracks stacked about centre"""
    pitch = snap(TRACK + rule("m2.2"))
    first = snap(centre - pitch * (count - 1) / 2)
    return [round(first + index * pitch, 6) for index in range(count)]


def strip_reach(row_low, row_high, track_ys):
    """Extent of an m1 strip that holds the row's contacts and lands on tracks"""
    reach = contacts.via1_reach()
    low = min([row_low] + [y - reach for y in track_ys])
    high = max([row_high] + [y + reach for y in track_ys])
    return snap(low), snap(high)


def strap_centre(diff_edge, metal_edge, direction):
    """Poly strap licon centre beyond a diffusion edge, clear of the m1 strips there"""
    half = contacts.poly_pad_height() / 2
    poly = contacts.strap_clearance() + half
    metal = (metal_edge - diff_edge) * direction + rule("m1.2") + rule("ct.1") / 2 + rule("m1.4")
    return snap(diff_edge + direction * snap_up(max(poly, metal)))


def mos_spice(name, ports, devices, model, w, l):
    lines = [f"* {name}: written by cesprim from its parameters",
             f".subckt {name} {' '.join(ports)}"]
    for index, (d, g, s, b) in enumerate(devices, start=1):
        lines.append(f"XM{index} {d} {g} {s} {b} {model} W={decimal(w)} L={decimal(l)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def name_of(device, w, l, fingers):
    return f"{tech.device(device)['short']}_w{number(w)}_l{number(l)}_f{fingers}"


def mos(device="nfet_g5v0d10v5", w=5.0, l=1.0, fingers=4, kit="sky130"):
    """Multi-finger transistor with shared diffusion, gate strap and its own ring"""
    check(device, w, l, fingers, kit)
    data = tech.DEVICES[device]
    name = name_of(device, w, l, fingers)
    breaks = ["shared"] * (fingers - 1)

    # add tap columns where the ring alone is too far from the middle of the row
    draw, inner = draw_mos(name, data, w, l, breaks)
    left, bottom, right, top = ring_lines(inner)
    radius = reach(data["ring"])
    if not covered([(0.0, w)], [bottom, top], radius):
        x1, _, x2, _ = draw.bbox(["diff"])
        taps = plan_taps(l, breaks, x1 - left, right - x2, radius)
        if taps:
            draw, inner = draw_mos(name, data, w, l, breaks, taps)
    check_latch_up(draw, data["ring"])

    spice = mos_spice(name, ["d", "g", "s", "b"], [("d", "g", "s", "b")] * fingers, data["model"], w, l)
    return Cell(draw, spice, ["d", "g", "s", "b"],
                {"device": device, "w": w, "l": l, "fingers": fingers})


def draw_mos(name, data, w, l, breaks, taps=()):
    """Drawing of one transistor and the inner box of its ring"""
    draw = Drawing(name)

    # place the gates over one island, cut where a tap column stands
    gates, columns = place(l, breaks, taps)
    slots = island(draw, gates, l, 0.0, w, taps)

    # land source and drain strips on two tracks over the row
    d_track, s_track = tracks(w / 2, 2)[::-1]
    for group in slots:
        for x in group:
            contact_low, contact_high = diff_contacts(draw, x, 0.0, w)
    strip_low, strip_high = strip_reach(contact_low, contact_high, [d_track, s_track])
    for index, group in enumerate(slots):
        for x in group:
            m1_strip(draw, x, strip_low, strip_high)
            via1(draw, x, s_track if index % 2 == 0 else d_track)
    reach_m1 = contacts.via1_reach()
    for net, y, groups in (("s", s_track, slots[0::2]), ("d", d_track, slots[1::2])):
        members = [x for group in groups for x in group]
        box = draw.box("met2", min(members) - reach_m1, y - TRACK / 2, max(members) + reach_m1, y + TRACK / 2)
        draw.pin(net, "met2", box, direction="output" if net == "d" else "inout")

    # strap the gates above the row
    y_strap = strap_centre(w, strip_high, +1)
    pad = contacts.poly_pad_height() / 2
    for x in gates:
        draw.box("poly", x, -rule("poly.8"), x + l, y_strap + pad)
    draw.box("poly", gates[0], y_strap - pad, gates[-1] + l, y_strap + pad)
    centres = [snap(x + l / 2) for x in gates]
    contacts.poly_contacts(draw, centres, y_strap)
    half = rule("ct.1") / 2 + rule("m1.4")
    draw.pin("g", "met1", (centres[0] - half, y_strap - half, centres[-1] + half, y_strap + half),
             direction="input")

    # stand the tap columns in the row, and run each down to the ring on m1
    for x in columns:
        tap_column(draw, x, 0.0, w, data["ring"])
    inner = enclose(draw, data)
    for x in columns:
        column_to_ring(draw, x, inner[1], 0.0, w, data["ring"])
    return draw, inner


def tip_implant(draw, layer):
    """Tip implant grown from the diffusion, with gaps under its spacing rule bridged

    The kit's device models assume it under every thick-oxide n+ diffusion,
    and Magic derives it the same way when it writes GDS.
    """
    grow = um(rule("hvntm.3"))
    bridge = um(rule("hvntm.2")) // 2
    draw.add(layer, draw.region("diff").sized(grow).sized(bridge).sized(-bridge))


def enclose(draw, data):
    """Implants over the diffusion, the guard ring and the thick-oxide marker; returns the ring's inner box"""
    implant(draw, data["implant"], rule("nsd.5a" if data["implant"] == "nsdm" else "psd.5a"))
    if data["tip_implant"]:
        tip_implant(draw, data["tip_implant"])
    inner = ring_inner(draw)
    outer = tap_ring(draw, inner, kind=data["ring"], net="b")
    thick_oxide(draw, outer, data["ring"])
    return inner


def implant(draw, layer, grow):
    """Implant grown from the diffusion, with gaps under the implant spacing bridged

    Islands on either side of a tap column stay apart, so the tap's own
    implant fits between them.
    """
    bridge = um(rule("psd.2")) // 2
    draw.add(layer, draw.region("diff").sized(um(grow)).sized(bridge).sized(-bridge))


def ring_inner(draw):
    """Inner box of the guard ring, each layer held off it by its own rule"""
    box = draw.bbox(["diff", "poly", "npc", "li", "met1", "met2"])
    for name, rule_names in RING_CLEARANCE.items():
        if not draw.shapes[name]:
            continue
        x1, y1, x2, y2 = draw.bbox([name])
        gap = sum(rule(rule_name) for rule_name in rule_names)
        box = (min(box[0], x1 - gap), min(box[1], y1 - gap), max(box[2], x2 + gap), max(box[3], y2 + gap))
    return tuple(snap_up(v) if index > 1 else -snap_up(-v) for index, v in enumerate(box))


# latch-up rule of each ring kind, a distance from a tap licon's centre to any diffusion
LATCH_UP = {"substrate": "LU.2", "nwell": "LU.3"}

# planning margin under that distance, checked exactly once the cell is drawn
LATCH_UP_MARGIN = 0.5


def reach(kind):
    return rule(LATCH_UP[kind]) - LATCH_UP_MARGIN


def ring_lines(inner):
    """Centre lines of the ring's contacts: left, bottom, right, top"""
    half = ring_width() / 2
    return (inner[0] - half, inner[1] - half, inner[2] + half, inner[3] + half)


def covered(spans, lines, radius):
    """Whether every span lies within radius of one of the lines"""
    bands = []
    for low, high in sorted((line - radius, line + radius) for line in lines):
        if bands and low <= bands[-1][1] + 1e-9:
            bands[-1][1] = max(bands[-1][1], high)
        else:
            bands.append([low, high])
    return all(any(band[0] - 1e-9 <= low and high <= band[1] + 1e-9 for band in bands)
               for low, high in spans)


def plan_taps(l, breaks, left, right, radius):
    """Breaks that take a tap column, so that every island lies within radius of a tap

    left and right are the ring's contact lines beyond the outer islands.
    Columns are added one more at a time, spread evenly along the row and
    mirrored about its middle, so the row keeps its symmetry.
    """
    def fits(taps):
        gates, columns = place(l, breaks, taps)
        edges = island_edges(gates, l, breaks, taps)
        return covered(edges, [edges[0][0] - left, edges[-1][1] + right] + columns, radius)

    count = len(breaks)
    gates, _ = place(l, breaks)
    middles = [(gates[index] + l + gates[index + 1]) / 2 for index in range(count)]
    span = gates[-1] + l
    for number in range(count + 1):
        taps = set()
        for step in range(1, number + 1):
            target = span * step / (number + 1)
            nearest = min(range(count), key=lambda index: abs(middles[index] - target))
            taps |= {nearest, count - 1 - nearest}
        if fits(taps):
            return taps
    return set(range(count))


def tap_column(draw, x, low, high, kind):
    """Tap column of a ring kind centred on x, with licons, li, mcons and m1"""
    half = ring_width() / 2
    box = (x - half, low, x + half, high)
    tap_bar(draw, box, horizontal=False)
    tap_implant(draw, box, kind)


def column_to_ring(draw, x, ring, low, top, kind):
    """M1 from a tap column, standing from low to top, down to the ring's inner edge

    The column's implant joins the ring's where the gap between them would
    be under the implant spacing.
    """
    half = ring_width() / 2
    draw.box("met1", x - half, ring, x + half, top)
    grow = rule(KINDS[kind]["enclosure"])
    if (low - grow) - (ring + grow) < rule("psd.2") - 1e-9:
        draw.box(KINDS[kind]["implant"], x - half - grow, ring, x + half + grow, low)


def check_latch_up(draw, kind):
    """Refuse a drawing with diffusion beyond the latch-up distance of every tap licon"""
    if kind not in LATCH_UP:
        raise ValueError(f"kind: unknown ring kind '{kind}', known: {', '.join(LATCH_UP)}")
    name = LATCH_UP[kind]
    licons = draw.region("licon") & draw.region("tap")

    # close the gaps along each line of licons first, as Magic does, so the grown shape stays simple
    close = um(rule("licon.2")) // 2
    lines = licons.sized(close).merged()
    near = lines.sized(um(rule(name) - rule("licon.1") / 2) - close)
    far = draw.region("diff") - near
    if not far.is_empty():
        box = far.bbox()
        raise ValueError(f"{name}: {draw.name} has diffusion at ({decimal(box.left * tech.DBU)}, "
                         f"{decimal(box.bottom * tech.DBU)}) um farther than {decimal(rule(name))} um "
                         f"from every {KINDS[kind]['letter']}+ tap contact, and no tap column or strip "
                         f"brings it closer")
