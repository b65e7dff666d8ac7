"""Ratioed current mirror"""

from cesprim import tech
from cesprim.cell import Cell, Drawing, number
from cesprim.devices import contacts, mos
from cesprim.devices.contacts import TRACK, diff_contacts, m1_strip, via1
from cesprim.tech import rule, snap

PORTS = ["in", "out", "s", "b"]


def check_ratio(ratio):
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise ValueError(f"ratio: {ratio!r} is not a whole number of output units of at least 1")


def pattern(ratio):
    """Units in a row, R for the reference and O for the outputs

    The reference stands in the middle, so the centroids coincide for an
    even ratio and lie one unit apart for an odd one.
    """
    check_ratio(ratio)
    return "O" * (ratio // 2) + "R" + "O" * (ratio - ratio // 2)


def islands(row):
    """Runs of one net, each on its own diffusion, so no drain serves both"""
    runs = []
    for index, unit in enumerate(row):
        if runs and row[runs[-1][-1]] == unit:
            runs[-1].append(index)
        else:
            runs.append([index])
    return runs


def breaks_of(row):
    """Kind of slot after each gate of the row, the dummies at both ends included"""
    inner = ["shared" if unit == following else "island" for unit, following in zip(row, row[1:])]
    return ["island"] + inner + ["island"]


def place(row, l, taps=()):
    """Left gate edge of each unit, and of the right dummy; the left dummy stands at 0"""
    gates, _ = mos.place(l, breaks_of(row), taps)
    return dict(enumerate(gates[1:-1])), gates[-1]


def name_of(device, w, l, ratio):
    check_ratio(ratio)
    return f"mirror_{tech.device(device)['letter']}_w{number(w)}_l{number(l)}_r{ratio}"


def mirror(device="nfet_g5v0d10v5", w=4.0, l=2.0, ratio=10, kit="sky130"):
    """Current mirror 1:ratio of equal units, with a dummy at each end, in its own ring"""
    mos.check(device, w, l, 1, kit)
    row = pattern(ratio)
    data = tech.DEVICES[device]
    name = name_of(device, w, l, ratio)
    breaks = breaks_of(row)

    # add tap columns where the ring alone is too far from the middle of the row
    draw, inner = draw_mirror(name, data, row, w, l, breaks)
    left, bottom, right, top = mos.ring_lines(inner)
    radius = mos.reach(data["ring"])
    if not mos.covered([(0.0, w)], [bottom, top], radius):
        x1, _, x2, _ = draw.bbox(["diff"])
        taps = mos.plan_taps(l, breaks, x1 - left, right - x2, radius)
        if taps:
            draw, inner = draw_mirror(name, data, row, w, l, breaks, taps)
    mos.check_latch_up(draw, data["ring"])

    # write the subcircuit, dummies left out
    devices = [("in", "in", "s", "b")] + [("out", "in", "s", "b")] * ratio
    spice = mos.mos_spice(name, PORTS, devices, data["model"], w, l)
    return Cell(draw, spice, PORTS, {"device": device, "w": w, "l": l, "ratio": ratio})


def draw_mirror(name, data, row, w, l, breaks, taps=()):
    """Drawing of a mirror and the inner box of its ring"""
    draw = Drawing(name)

    # place the units at the device's pitch, each island and dummy a wider gap away
    runs = islands(row)
    placed, columns = mos.place(l, breaks, taps)
    left_dummy, gates, right_dummy = placed[0], dict(enumerate(placed[1:-1])), placed[-1]

    # draw each island with its contacts, the outputs right of the reference as a mirror image
    out_track, s_track = mos.tracks(w / 2, 2)[::-1]
    reach = contacts.via1_reach()
    members = {"out": [], "s": []}
    reference_drain = None
    right = False
    for run in runs:
        right = right or row[run[0]] == "R"
        cuts = {index for index, unit in enumerate(run[:-1]) if unit + 1 in taps}
        slots = mos.island(draw, [gates[index] for index in run], l, 0.0, w, cuts)
        for slot, group in enumerate(slots):
            if (len(run) - slot if right and row[run[0]] == "O" else slot) % 2 == 0:
                net = "s"
            else:
                net = "in" if row[run[0]] == "R" else "out"
            for x in group:
                low, high = diff_contacts(draw, x, 0.0, w)
                if net == "in":
                    reference_drain = (x, low)
                    continue
                strip_low, strip_high = mos.strip_reach(low, high, [out_track, s_track])
                m1_strip(draw, x, strip_low, strip_high)
                via1(draw, x, s_track if net == "s" else out_track)
                members[net].append(x)
    for dummy in (left_dummy, right_dummy):
        for group in mos.island(draw, [dummy], l, 0.0, w):
            diff_contacts(draw, group[0], 0.0, w, metal=False)

    # run the output and source tracks
    for net, y in (("out", out_track), ("s", s_track)):
        box = draw.box("met2", min(members[net]) - reach, y - TRACK / 2, max(members[net]) + reach, y + TRACK / 2)
        draw.pin(net, "met2", box, direction="output" if net == "out" else "inout")

    # strap every unit's gate above the row, on m1 as the input
    strip_top = max(mos.strip_reach(0.0, w, [out_track, s_track])[1], w)
    y_strap = mos.strap_centre(w, strip_top, +1)
    pad = contacts.poly_pad_height() / 2
    cap = rule("poly.8")
    units = sorted(gates.values())
    for x in units:
        draw.box("poly", x, -cap, x + l, y_strap + pad)
    draw.box("poly", units[0], y_strap - pad, units[-1] + l, y_strap + pad)
    centres = [snap(x + l / 2) for x in units]
    contacts.poly_contacts(draw, centres, y_strap)
    half = rule("ct.1") / 2 + rule("m1.4")
    draw.pin("in", "met1", (centres[0] - half, y_strap - half, centres[-1] + half, y_strap + half),
             direction="input", net_class="bias")

    # tie the reference's drain up to the gate strap
    x, low = reference_drain
    m1_strip(draw, x, low, y_strap)

    # tie each dummy gate to its diffusion on li below the row
    li_half = rule("licon.1") / 2
    offset = mos.contact_offset()
    y_tie = mos.strap_centre(0.0, 0.0, -1)
    for dummy in (left_dummy, right_dummy):
        draw.box("poly", dummy, y_tie - pad, dummy + l, w + cap)
        contacts.poly_contacts(draw, [snap(dummy + l / 2)], y_tie, metal=False)
        draw.box("li", snap(dummy - offset - li_half), y_tie - li_half, snap(dummy + l + offset + li_half), w)

    # stand the tap columns in the row
    for x in columns:
        mos.tap_column(draw, x, 0.0, w, data["ring"])

    # add implants, ring and thick-oxide marker, and tie the dummies to the ring
    inner = mos.enclose(draw, data)
    low = snap(w / 2 - li_half)
    high = round(low + rule("licon.1"), 6)
    draw.box("li", inner[0], low, left_dummy, high)
    draw.box("li", right_dummy + l, low, inner[2], high)

    # run the tap columns down to the ring
    for x in columns:
        mos.column_to_ring(draw, x, inner[1], 0.0, w, data["ring"])
    return draw, inner
