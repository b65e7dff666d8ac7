"""SKY130 layers and rules"""

import math

KIT = "sky130"
GRID = 0.005
DBU = 0.001

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "urpm": (79, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "via4": (71, 44),
    "capm": (89, 44),
    "prbndry": (235, 4),
}

# Rule values in um, under the kit's own rule names. The thick-oxide rules
# (hvdifftap.*, hvpoly.*, hvi.*), the implant rules (nsd.*, psd.*), capm.6 and
# the precision resistor rules (rpm.*, poly.9, licon.1b, licon.1c, licon.2c)
# come from the kit's periphery rule tables, the rest from its KLayout deck.
RULES = {
    "difftap.1": 0.15,        # diff and tap width
    "difftap.2": 0.42,        # transistor width
    "difftap.3": 0.27,        # diff and tap spacing
    "hvdifftap.14": 0.29,     # thick-oxide diff width
    "hvdifftap.15a": 0.30,    # thick-oxide diff to diff
    "hvdifftap.15b": 0.37,    # diff to non-abutting opposite tap inside hvi
    "hvdifftap.17": 0.33,     # nwell enclosure of thick-oxide p+ diff
    "hvdifftap.19": 0.33,     # nwell enclosure of thick-oxide n+ tap
    "hvdifftap.22": 0.18,     # hvi enclosure of diff and tap
    "hvpoly.13": 0.50,        # thick-oxide gate length
    "hvi.1": 0.60,
    "hvi.2a": 0.70,
    "hvntm.1": 0.70,          # tip implant width
    "hvntm.2": 0.70,          # tip implant spacing
    "hvntm.3": 0.185,         # tip implant enclosure of thick-oxide n+ diff
    "hvntm.6a": 0.185,        # tip implant to p+ tap
    "poly.1a": 0.15,
    "poly.2": 0.21,           # poly spacing
    "poly.4": 0.075,          # poly on field to diff
    "poly.5": 0.055,          # poly on field to tap
    "poly.7": 0.25,           # source and drain length
    "poly.8": 0.13,           # gate end cap
    "poly.9": 0.48,           # poly resistor to poly, diff and tap
    "licon.1": 0.17,          # licon size
    "licon.1b": 0.19,         # licon width inside a precision resistor
    "licon.1c": 2.00,         # licon length inside a precision resistor
    "licon.2": 0.17,          # licon spacing
    "licon.2c": 0.51,         # slotted licon spacing along their long edges
    "licon.5a": 0.04,         # diff enclosure of licon
    "licon.5c": 0.06,         # diff enclosure of licon, one direction
    "licon.7": 0.12,          # tap enclosure of licon, one direction
    "licon.8": 0.05,          # poly enclosure of licon
    "licon.8a": 0.08,         # poly enclosure of licon, one direction
    "licon.11": 0.055,        # diff licon to gate
    "licon.9": 0.11,          # poly licon to psdm
    "licon.14": 0.19,         # poly licon to diff
    "licon.15": 0.10,         # npc enclosure of poly licon
    "npc.1": 0.27,
    "npc.2": 0.27,
    "npc.4": 0.09,            # npc to gate
    "rpm.1a": 1.27,           # rpm and urpm width
    "rpm.1b": 0.35,           # res_xhigh_po_0p35 width
    "rpm.1c": 0.69,           # res_xhigh_po_0p69 width
    "rpm.1d": 1.41,           # res_xhigh_po_1p41 width
    "rpm.1e": 2.85,           # res_xhigh_po_2p85 width
    "rpm.1f": 5.73,           # res_xhigh_po_5p73 width
    "rpm.2": 0.84,            # rpm and urpm spacing
    "rpm.3": 0.20,            # rpm and urpm enclosure of the resistor
    "rpm.4": 0.11,            # psdm enclosure of the resistor
    "rpm.5": 0.095,           # npc enclosure of the resistor
    "P+ poly.1a": 0.35,       # precision resistor body width and length, in Magic's deck
    "nsd.5a": 0.125,          # nsdm enclosure of diff
    "nsd.5b": 0.125,          # nsdm enclosure of tap
    "psd.5a": 0.125,          # psdm enclosure of diff
    "psd.5b": 0.125,          # psdm enclosure of tap
    "nsd.1": 0.38,            # nsdm width
    "psd.1": 0.38,            # psdm width
    "psd.2": 0.38,            # psdm spacing
    "nsd.7": 0.13,            # nsdm to opposite tap
    "psd.7": 0.13,            # psdm to opposite tap
    "nwell.1": 0.84,          # nwell width
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,             # li enclosure of licon, one direction
    "li.6": 0.0561,           # li area, um2
    "ct.1": 0.17,             # mcon size
    "ct.2": 0.19,             # mcon spacing
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,             # m1 enclosure of mcon
    "m1.5": 0.06,             # m1 enclosure of mcon, two adjacent edges
    "m1.6": 0.083,            # m1 area, um2
    "m1.7": 0.14,             # m1 hole area, um2
    "via.1a": 0.15,           # via size
    "via.2": 0.17,            # via spacing
    "via.4a": 0.055,          # m1 enclosure of via
    "via.5a": 0.085,          # m1 enclosure of via, two adjacent edges
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,            # m2 enclosure of via
    "m2.5": 0.085,            # m2 enclosure of via, two adjacent edges
    "m2.6": 0.0676,           # m2 area, um2
    "via2.1a": 0.2,           # via2 size
    "capm.1": 1.0,            # capm width
    "capm.2a": 0.84,          # capm spacing
    "capm.3": 0.14,           # m3 enclosure of capm
    "capm.4": 0.14,           # capm enclosure of via3
    "capm.5": 0.14,           # capm to via3
    "capm.6": 20,             # capm aspect ratio, length over width
    "via3.1": 0.2,            # via3 size
    "via3.2": 0.2,            # via3 spacing
    "via3.4": 0.06,           # m3 enclosure of via3
    "via3.5": 0.09,           # m3 enclosure of via3, two adjacent edges
    "m4.1": 0.3,              # m4 width
    "m4.3": 0.065,            # m4 enclosure of via3
    "m4.5b": 0.4,             # m4 spacing to huge m4
    "via4.1": 0.8,            # via4 size
    "LU.2": 15.0,             # n+ diffusion to the centre of a p+ tap licon, Magic's latch-up rule
    "LU.3": 15.0,             # p+ diffusion to the centre of an n+ tap licon in the n-well
}

# Model ranges of the kit's device cards
MODEL_LIMITS = {
    "nfet_g5v0d10v5": {"l_min": 0.50, "w_min": 0.42, "l_max": 20.0, "w_max": 100.0},
    "pfet_g5v0d10v5": {"l_min": 0.50, "w_min": 0.42, "l_max": 20.0, "w_max": 100.0},
}

# Per-device data for the one MOS drawing function
DEVICES = {
    "nfet_g5v0d10v5": {
        "model": "sky130_fd_pr__nfet_g5v0d10v5",
        "short": "nfet5",
        "letter": "n",
        "implant": "nsdm",
        "tip_implant": "hvntm",
        "well": None,
        "ring": "substrate",
    },
    "pfet_g5v0d10v5": {
        "model": "sky130_fd_pr__pfet_g5v0d10v5",
        "short": "pfet5",
        "letter": "p",
        "implant": "psdm",
        "tip_implant": None,
        "well": "nwell",
        "ring": "nwell",
    },
}

# The res_xhigh_po unit: each width under its rule, with the licon slots that
# each terminal holds under its own rule (rpm.1g to rpm.1k). The least body
# length l_min is the lmin of the kit's Magic and KLayout generators.
RESISTOR = {
    "model": "sky130_fd_pr__res_xhigh_po",
    "l_min": 0.50,
    "widths": [
        {"rule": "rpm.1b", "licons": 1, "licon_rule": "rpm.1g"},
        {"rule": "rpm.1c", "licons": 1, "licon_rule": "rpm.1h"},
        {"rule": "rpm.1d", "licons": 2, "licon_rule": "rpm.1i"},
        {"rule": "rpm.1e", "licons": 4, "licon_rule": "rpm.1j"},
        {"rule": "rpm.1f", "licons": 8, "licon_rule": "rpm.1k"},
    ],
}


# MIM capacitor: its model and the layers of its plates and their contacts
CAPACITORS = {
    "cap_mim_m3_1": {
        "model": "sky130_fd_pr__cap_mim_m3_1",
        "dielectric": "capm",
        "bottom": "met3",
        "top": "met4",
        "cut": "via3",
    },
}


def device(name):
    if name not in DEVICES:
        raise ValueError(f"device: unknown device '{name}', known: {', '.join(DEVICES)}")
    return DEVICES[name]


def rule(name):
    return RULES[name]


def layer(name):
    return LAYERS[name]


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"kit: unknown kit '{kit}', only '{KIT}' is drawn")


def check_size(name, value):
    """Refuse a size that is no number or lies off the grid"""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{name}: {value!r} is not a size in um")
    if not on_grid(value):
        raise ValueError(f"{name}: {value} um is off the {GRID} um grid")


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 6)
