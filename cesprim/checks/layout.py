"""GDS reading and reporting for the checks"""

import sys
from pathlib import Path

import klayout.db as db

from cesprim import tech
from cesprim.cell import decimal


def corner(point, dbu):
    return f"({decimal(point.x * dbu)}, {decimal(point.y * dbu)})"


def extent(box, dbu):
    return f"{corner(box.p1, dbu)} to {corner(box.p2, dbu)} um"


def region(layout, cell, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def read(gds):
    path = Path(gds)
    if not path.is_file():
        raise ValueError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{gds}: not a readable layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, one is needed")
    return layout, tops[0]


def run(label, check, argv):
    """Run one check on one GDS, print its problems and verdict; 0 when clean"""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: cesprim check {label} GDS", file=sys.stderr)
        return 2
    try:
        problems = check(argv[0])
    except ValueError as error:
        print(f"{label}: FAIL {error}")
        return 1
    for problem in problems:
        print(f"{label}: {problem}")
    print(f"{label}: {'FAIL' if problems else 'PASS'} {argv[0]}")
    return 1 if problems else 0
