"""Unreadable input to the layout checks"""

from pathlib import Path

import klayout.db as db
import pytest

from cesprim import cli, tech
from cesprim.checks import centroid, cuts, dummies, implants, pins, ring_net, rings

CASES = Path(__file__).resolve().parent / "cases"
CHECKS = [pytest.param(ring_net, "ring-net", id="ring-net"),
          pytest.param(implants, "implants", id="implants"),
          pytest.param(centroid, "centroid", id="centroid"),
          pytest.param(rings, "rings", id="rings"),
          pytest.param(dummies, "dummies", id="dummies"),
          pytest.param(pins, "pins", id="pins"),
          pytest.param(cuts, "cuts", id="cuts")]


def two_tops(path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        for layer in ("diff", "met1"):
            cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def no_cells(path):
    layout = db.Layout()
    layout.write(str(path))
    return path


def missing(path):
    return path


def empty(path):
    path.write_bytes(b"")
    return path


def garbled(path):
    return CASES / "garbled.gds"


UNREADABLE = [
    pytest.param(missing, id="missing"),
    pytest.param(empty, id="empty"),
    pytest.param(garbled, id="garbled"),
    pytest.param(two_tops, id="two top cells"),
    pytest.param(no_cells, id="no cell"),
]


@pytest.mark.parametrize("check, command", CHECKS)
@pytest.mark.parametrize("make", UNREADABLE)
def test_unreadable_input_raises(tmp_path, make, check, command):
    path = make(tmp_path / "input.gds")
    assert make is missing or path.is_file()
    print(f"{command} check({path.name}) must raise ValueError")
    with pytest.raises(ValueError) as caught:
        check.check(str(path))
    print(f"  raised: {caught.value}")
    print(f"cesprim check {command} {path.name} must exit 1")
    assert cli.main(["check", command, str(path)]) == 1
