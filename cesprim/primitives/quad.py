"""Switching quad"""

from cesprim import tech
from cesprim.cell import Cell, number
from cesprim.devices import mos
from cesprim.primitives import pair

PORTS = ["lop", "lon", "sp", "sn", "ifp", "ifn", "b"]

# M3 (A) and M4 (B) share sp in the top row, M5 (B) and M6 (A) share sn in the
# bottom row; lop drives the A fingers, lon the B fingers
WIRING = pair.Wiring(gates={"A": "lop", "B": "lon"},
                     drains=({"A": "ifp", "B": "ifn"}, {"A": "ifn", "B": "ifp"}),
                     sources=("sp", "sn"), columns=("ifp", "ifn"))

# switch of each side in each row, top row first
SWITCHES = ({"A": "M3", "B": "M4"}, {"A": "M6", "B": "M5"})


def pattern(fingers):
    """Side of each active finger, the top row on sp and the bottom row on sn

    Each row holds one source-sharing pair in ABBA order, and the bottom row
    is the top row with the sides exchanged (M5 M6 M6 M5 under M3 M4 M4 M3).
    A half turn then maps lop's fingers, strap and column onto lon's, and sp
    onto sn.
    """
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers: {fingers!r} fingers per switch cannot be placed; each row holds its two "
                         f"switches in ABBA order, where an odd count has no common centroid, so give an even "
                         f"count of at least 2")
    return pair.pattern("cc2", 2 * fingers)


def name_of(device, w, l, fingers):
    return f"quad_{tech.device(device)['letter']}_w{number(w)}_l{number(l)}_f{fingers}"


def quad(device="nfet_g5v0d10v5", w=8.0, l=0.5, fingers=2, kit="sky130"):
    """Four switches in two source-sharing rows, a dummy at each end of each row, in their own ring"""
    mos.check(device, w, l, fingers, kit)
    rows = pattern(fingers)
    data = tech.DEVICES[device]
    name = name_of(device, w, l, fingers)
    draw = pair.draw_rows(name, data, rows, w, l, WIRING)

    # write one instance per finger, dummies left out
    spice = mos.mos_spice(name, PORTS, WIRING.devices(rows), data["model"], w, l)
    return Cell(draw, spice, PORTS, {"device": device, "w": w, "l": l, "fingers": fingers})
