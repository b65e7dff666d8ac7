"""Ring connectivity"""

import klayout.db as db
import pytest
from layouts import edit, replace, shapes_of, um

from cesprim import cli, tech
from cesprim.checks import ring_net
from cesprim.primitives.ring import ring


@pytest.fixture
def clean(tmp_path):
    # write the built ring
    gds = ring(width=10, height=10).write(tmp_path / "clean")
    print(f"built ring at {gds}")
    return gds


def cut(name):
    def change(layout, top):
        # subtract a box across the left side
        index = layout.find_layer(*tech.LAYERS[name])
        shapes = db.Region(top.shapes(index)) - db.Region(db.Box(um(-1), um(5), um(1), um(5.2)))
        top.shapes(index).clear()
        top.shapes(index).insert(shapes)
    return change


def label_layers(layout):
    return [layout.find_layer(*tech.LAYERS[name]) for name in ("met1_label", "met1_pin")]


def remove_labels(layout, top):
    for index in label_layers(layout):
        for shape in [shape for shape in top.shapes(index).each() if shape.is_text()]:
            top.shapes(index).erase(shape)


def move_labels(layout, top):
    # move labels into the hole
    for index in label_layers(layout):
        for shape in [shape for shape in top.shapes(index).each() if shape.is_text()]:
            text = shape.text_string
            top.shapes(index).erase(shape)
            top.shapes(index).insert(db.Text(text, db.Trans(um(5), um(5))))


def add_label(layout, top):
    index = layout.find_layer(*tech.LAYERS["met1_label"])
    top.shapes(index).insert(db.Text("vdd", db.Trans(um(5), um(-0.2))))


def met1_outside_li(layout, top):
    # a metal 1 ring 0.5 um outside the li ring, its labels moved onto it
    print("  redrawing metal 1 as a ring 0.5 um outside the li ring")
    outer = db.Region(shapes_of(layout, top, "li").bbox())
    replace(layout, top, "met1", outer.sized(um(1.0)) - outer.sized(um(0.5)))
    for index in label_layers(layout):
        for shape in [shape for shape in top.shapes(index).each() if shape.is_text()]:
            text = shape.text_string
            top.shapes(index).erase(shape)
            top.shapes(index).insert(db.Text(text, db.Trans(outer.bbox().left - um(0.75), outer.bbox().center().y)))


def added(name, size):
    """A square of size um on one layer in the ring's opening"""
    def change(layout, top):
        print(f"  adding a {size} um {name} square in the ring's opening")
        top.shapes(layout.find_layer(*tech.LAYERS[name])).insert(db.Box(um(5), um(5), um(5 + size), um(5 + size)))
    return change


def test_clean_ring_passes(clean):
    problems = ring_net.check(str(clean))
    print(f"problems: {problems}")
    assert problems == []


BROKEN = [
    pytest.param(cut("met1"), "met1:", id="met1 gap"),
    pytest.param(cut("tap"), "tap:", id="tap gap"),
    pytest.param(cut("li"), "li:", id="li gap"),
    pytest.param(remove_labels, "b: no label on metal 1", id="label removed"),
    pytest.param(move_labels, "label b: not on the metal 1 ring", id="label off metal"),
    pytest.param(add_label, "label vdd:", id="other net label"),
]

# changes that leave each layer's ring whole, with the one problem each must give
APART = [
    pytest.param(met1_outside_li, "mcon: nothing joins li to met1", id="met1 clear of li"),
    pytest.param(added("met1", 1.0), "met1: 2 separate pieces, one closed ring is needed", id="stray met1 square"),
    pytest.param(added("licon", 0.17), "licon: cuts outside the ring", id="licon outside the ring"),
    pytest.param(added("mcon", 0.17), "mcon: cuts outside the ring", id="mcon outside the ring"),
]


@pytest.mark.parametrize("change, expected", APART)
def test_rings_apart_fail(clean, tmp_path, change, expected):
    broken = edit(clean, tmp_path, change)
    problems = ring_net.check(str(broken))
    print(f"problems: {problems}")
    assert problems == [expected]


@pytest.mark.parametrize("change, expected", BROKEN)
def test_broken_ring_fails(clean, tmp_path, change, expected):
    broken = edit(clean, tmp_path, change)
    problems = ring_net.check(str(broken))
    print(f"problems: {problems}")
    assert any(problem.startswith(expected) for problem in problems), f"no problem begins '{expected}'"


@pytest.mark.parametrize("change", [cut("met1"), add_label], ids=["met1 gap", "other net label"])
def test_cli_fails_broken_ring(clean, tmp_path, change):
    broken = edit(clean, tmp_path, change)
    print(f"cesprim check ring-net {broken.name} must exit 1")
    assert cli.main(["check", "ring-net", str(broken)]) == 1
    print(f"cesprim check ring-net {clean.name} {broken.name} must exit 1")
    assert cli.main(["check", "ring-net", str(clean), str(broken)]) == 1


def test_cli_passes_clean_ring(clean):
    print(f"cesprim check ring-net {clean.name} must exit 0")
    assert cli.main(["check", "ring-net", str(clean)]) == 0
