"""Contact and via sizes"""

from pathlib import Path

import klayout.db as db
import pytest
from layouts import built, drawn, edit, replace, said, shapes_of, um

from cesprim import cli, grid, tech
from cesprim.checks import cuts

ROOT = Path(__file__).resolve().parent.parent
NAMES = grid.names(ROOT / "grids" / "primitives.toml")

STEP = tech.GRID

# cells the edits start from, one for each cut layer that the grid draws
DEVICE = "pfet5_w5_l1_f4"
PAIR = "pair_cc2_n_w5_l1_f4"
DECAP = "decap_w11_l11_c2_r2"
ARRAY = "res_w1p41_l14p86_s2_n2"
QUAD = "quad_n_w8_l0p5_f2"
LOAD = "res_w2p85_l38_s2_n2"


def run(gds):
    counts, problems = cuts.measure(str(gds))
    print(f"  cuts found: {counts}")
    print(f"  check said: {problems if problems else 'clean'}")
    return problems


def first_cut(layout, top, layer, among=None):
    """Lowest, then leftmost, cut of a layer, or of those that touch a region"""
    shapes = shapes_of(layout, top, layer)
    if among is not None:
        shapes = shapes.interacting(among)
    return min((polygon.bbox() for polygon in shapes.each()), key=lambda box: (box.bottom, box.left))


def diffusion_cuts(layout, top):
    """Licons on diffusion, leftmost column first, each column from the bottom"""
    licons = shapes_of(layout, top, "licon").interacting(shapes_of(layout, top, "diff"))
    return sorted((polygon.bbox() for polygon in licons.each()), key=lambda box: (box.left, box.bottom))


def heads(layout, top):
    poly = shapes_of(layout, top, "poly")
    return poly.interacting(shapes_of(layout, top, "poly_res")) & shapes_of(layout, top, "urpm")


def resized(layer, amount, among=None):
    """Move the right edge of the first cut of a layer out by amount um, or in for a negative one"""
    def change(layout, top):
        region = among(layout, top) if among else None
        box = first_cut(layout, top, layer, region)
        wider = db.Box(box.left, box.bottom, box.right + um(amount), box.top)
        print(f"  moving the right edge of the {layer} cut at {box} by {amount} um, to {wider}")
        shapes = shapes_of(layout, top, layer)
        replace(layout, top, layer, (shapes - db.Region(box)) + db.Region(wider))
    return change


def merged_licon(layout, top):
    """Move the second licon of the leftmost diffusion column down 0.275 um, into the first"""
    low, second = diffusion_cuts(layout, top)[:2]
    assert second.left == low.left, "the leftmost column holds one licon"
    print(f"  moving the licon at {second} down 0.275 um, onto the one at {low}")
    shapes = shapes_of(layout, top, "licon")
    replace(layout, top, "licon", (shapes - db.Region(second)) + db.Region(second.moved(0, -um(0.275))))


def notched(layout, top):
    """Add a 0.05 um square to the right edge of the first licon, halfway up"""
    box = first_cut(layout, top, "licon")
    middle = box.center().y
    notch = db.Box(box.right, middle - um(0.025), box.right + um(0.05), middle + um(0.025))
    print(f"  adding {notch} to the licon at {box}")
    top.shapes(layout.layer(*tech.LAYERS["licon"])).insert(notch)


def drawn_cuts(path, boxes):
    print(f"drew {', '.join(f'{layer} {box}' for layer, box in boxes)}")
    return drawn(path, boxes)


@pytest.mark.parametrize("name", NAMES)
def test_grid_cell_passes(tmp_path, name):
    assert run(built(name, tmp_path)) == []


def test_merged_licon_fails(tmp_path):
    problems = run(edit(built(DEVICE, tmp_path), tmp_path, merged_licon))
    assert said(problems, "licon.1: licon at", "is 0.17 by 0.235 um, the rule gives 0.17 by 0.17 um")
    assert len(problems) == 1


LAYERS = [
    pytest.param(DEVICE, "licon", "licon.1", 0.17, None, id="licon"),
    pytest.param(DEVICE, "mcon", "ct.1", 0.17, None, id="mcon"),
    pytest.param(PAIR, "via", "via.1a", 0.15, None, id="via"),
    pytest.param(QUAD, "via", "via.1a", 0.15, None, id="via of quad"),
    pytest.param(QUAD, "licon", "licon.1", 0.17, None, id="licon of quad"),
    pytest.param(DECAP, "via3", "via3.1", 0.2, None, id="via3"),
]


@pytest.mark.parametrize("amount", [STEP, -STEP], ids=["wide", "narrow"])
@pytest.mark.parametrize("name, layer, rule_name, side, among", LAYERS)
def test_cut_one_step_off_fails(tmp_path, name, layer, rule_name, side, among, amount):
    assert tech.rule(rule_name) == side
    problems = run(edit(built(name, tmp_path), tmp_path, resized(layer, amount, among)))
    width = round(side + amount, 3)
    assert said(problems, f"{rule_name}: {layer} at", f"is {width:g} by {side:g} um, the rule gives {side:g} by {side:g}")
    assert len(problems) == 1


@pytest.mark.parametrize("amount, found", [(STEP, "0.195 by 2 um"), (-STEP, "0.185 by 2 um")],
                         ids=["wide", "narrow"])
def test_resistor_slot_one_step_off_fails(tmp_path, amount, found):
    problems = run(edit(built(ARRAY, tmp_path), tmp_path, resized("licon", amount, heads)))
    assert said(problems, "licon.1b/licon.1c: licon slot at", f"is {found}, the rule gives 0.19 by 2 um")
    assert len(problems) == 1


def test_square_licon_in_a_resistor_head_fails(tmp_path):
    # a 0.17 um licon is right elsewhere, not in a precision resistor's head
    def change(layout, top):
        box = first_cut(layout, top, "licon", heads(layout, top))
        square = db.Box(box.left, box.bottom, box.left + um(0.17), box.bottom + um(0.17))
        print(f"  replacing the slot at {box} by the square {square}")
        replace(layout, top, "licon", (shapes_of(layout, top, "licon") - db.Region(box)) + db.Region(square))
    problems = run(edit(built(ARRAY, tmp_path), tmp_path, change))
    assert said(problems, "licon.1b/licon.1c: licon slot at", "is 0.17 by 0.17 um, the rule gives 0.19 by 2 um")


def end_body(layout, top, end):
    """Outermost resistor body at one end of a one-row array"""
    bodies = sorted((polygon.bbox() for polygon in shapes_of(layout, top, "poly_res").each()), key=lambda box: box.left)
    assert len({(box.bottom, box.top) for box in bodies}) == 1, "the array is one row of bodies"
    return bodies[0] if end == "left" else bodies[-1]


def bare_dummy(end):
    """Delete all poly of the outermost resistor body at one end, heads too"""
    def change(layout, top):
        body = end_body(layout, top, end)
        poly = shapes_of(layout, top, "poly")
        gone = poly.interacting(db.Region(body))
        print(f"  deleting the {end} dummy's poly {gone.bbox()}, keeping poly_res {body}, urpm, licon and li")
        replace(layout, top, "poly", poly - gone)
    return change


@pytest.mark.parametrize("end", ["left", "right"])
def test_resistor_dummy_without_poly_fails(tmp_path, end):
    # a review deleted a load dummy's poly, which left its slots over bare field
    clean = built(LOAD, tmp_path)

    # find the dummy's slots before the edit
    layout = db.Layout()
    layout.read(str(clean))
    top = layout.top_cell()
    body = end_body(layout, top, end)
    column = db.Region(db.Box(body.left, top.bbox().bottom, body.right, top.bbox().top))
    slots = shapes_of(layout, top, "licon").inside(column) & heads(layout, top)
    print(f"  the {end} dummy holds {slots.count()} licon slots")
    assert slots.count() > 0

    # judge each slot as a square, as no resistor head holds it now
    problems = run(edit(clean, tmp_path, bare_dummy(end)))
    for polygon in slots.each():
        box = polygon.bbox()
        corner = f"({box.left * tech.DBU:g}, {box.bottom * tech.DBU:g})"
        assert said(problems, f"licon.1: licon at {corner}", "is 0.19 by 2 um, the rule gives 0.17 by 0.17 um")
    assert len(problems) == slots.count()


@pytest.mark.parametrize("layer, rule_name, side", [("via2", "via2.1a", 0.2), ("via4", "via4.1", 0.8)])
@pytest.mark.parametrize("amount", [STEP, -STEP], ids=["wide", "narrow"])
def test_layers_the_grid_does_not_draw(tmp_path, layer, rule_name, side, amount):
    assert tech.rule(rule_name) == side
    width = round(side + amount, 3)
    gds = drawn_cuts(tmp_path / "cuts.gds", [(layer, (0, 0, side, side)), (layer, (2, 0, 2 + width, side))])
    problems = run(gds)
    assert problems == [f"{rule_name}: {layer} at (2, 0) to ({2 + width:g}, {side:g}) um is {width:g} by {side:g} um, "
                        f"the rule gives {side:g} by {side:g} um"]


def test_cut_not_a_rectangle_fails(tmp_path):
    problems = run(edit(built(DEVICE, tmp_path), tmp_path, notched))
    assert said(problems, "licon.1: licon cut of 8 corners", "is not a rectangle, the rule gives 0.17 by 0.17 um")
    assert len(problems) == 1


@pytest.mark.parametrize("left, right", [(0.17, 0.175), (0.175, 0.17)], ids=["wide on the right", "wide on the left"])
def test_one_of_two_unequal_cuts_fails(tmp_path, left, right):
    gds = drawn_cuts(tmp_path / "cuts.gds", [("mcon", (0, 0, left, 0.17)), ("mcon", (1, 0, 1 + right, 0.17))])
    problems = run(gds)
    x = 0 if left != 0.17 else 1
    assert problems == [f"ct.1: mcon at ({x}, 0) to ({x + 0.175:g}, 0.17) um is 0.175 by 0.17 um, "
                        f"the rule gives 0.17 by 0.17 um"]


@pytest.mark.parametrize("left, right", [(0.165, 0.175), (0.175, 0.165)],
                         ids=["narrow then wide", "wide then narrow"])
def test_two_unequal_wrong_cuts_both_fail(tmp_path, left, right):
    gds = drawn_cuts(tmp_path / "cuts.gds", [("via", (0, 0, left, 0.15)), ("via", (1, 0, 1 + right, 0.15))])
    problems = run(gds)
    assert len(problems) == 2
    assert said(problems, "via.1a: via at (0, 0)", f"is {left:g} by 0.15 um")
    assert said(problems, "via.1a: via at (1, 0)", f"is {right:g} by 0.15 um")


def test_abutting_cuts_read_as_one(tmp_path):
    gds = drawn_cuts(tmp_path / "cuts.gds", [("licon", (0, 0, 0.17, 0.17)), ("licon", (0.17, 0, 0.34, 0.17))])
    assert run(gds) == ["licon.1: licon at (0, 0) to (0.34, 0.17) um is 0.34 by 0.17 um, the rule gives 0.17 by 0.17 um"]


def test_no_cut_fails(tmp_path):
    gds = drawn_cuts(tmp_path / "cuts.gds", [("met1", (0, 0, 1, 1))])
    assert said(run(gds), "no cut on licon, mcon, via, via2, via3, via4, nothing to judge")
    print(f"cesprim check cuts {gds.name} must exit 1")
    assert cli.main(["check", "cuts", str(gds)]) == 1


def test_cli_fails_when_one_of_two_fails(tmp_path, capsys):
    clean = built(DEVICE, tmp_path)
    broken = edit(clean, tmp_path, merged_licon)
    code = cli.main(["check", "cuts", str(clean), str(broken)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert f"cuts: PASS {clean}" in output
    assert f"cuts: FAIL {broken}" in output
