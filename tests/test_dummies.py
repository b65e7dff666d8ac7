"""Dummies at the row ends"""

from pathlib import Path

import klayout.db as db
import pytest
from layouts import built, edit, renamed, replace, said, shapes_of, um

from cesprim import cli, grid, tech
from cesprim.checks import dummies

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NAMES = [name for name in grid.names(ROOT / "grids" / "primitives.toml")
         if name.startswith(("pair_", "quad_", "mirror_", "res_"))]

STEP = tech.GRID

# cells the edits start from
ONE_ROW = "pair_id_n_w5_l1_f4"
TWO_ROWS = "pair_cc2_n_w2_l0p5_f4"
MIRROR = "mirror_p_w4_l2_r4"
LONG_MIRROR = "mirror_n_w4_l2_r10"
QUAD = "quad_n_w8_l0p5_f2"
ARRAY = "res_w1p41_l14p86_s2_n2"
ONE_UNIT = "res_w5p73_l2_s1_n1"


def run(gds):
    lines, problems = dummies.measure(str(gds))
    for line in lines:
        print(f"  {line}")
    print(f"  check said: {problems if problems else 'clean'}")
    return problems


def rows(layout, top, kind="gate"):
    """Gate fingers or resistor bodies as boxes, top row first, each row left to right"""
    if kind == "gate":
        units = shapes_of(layout, top, "poly") & shapes_of(layout, top, "diff")
    else:
        units = shapes_of(layout, top, "poly_res")
    found = {}
    for polygon in units.each():
        box = polygon.bbox()
        found.setdefault((box.bottom, box.top), []).append(box)
    return [sorted(boxes, key=lambda box: box.left) for _, boxes in sorted(found.items(), reverse=True)]


def end_unit(layout, top, end, row=0, kind="gate"):
    boxes = rows(layout, top, kind)[row]
    return boxes[0] if end == "left" else boxes[-1]


def outer_edge(box, end):
    return box.left if end == "left" else box.right


def trimmed(end, amount, row=0):
    """Move the outer edge of an end dummy's gate in by amount um, or out for a negative amount"""
    def change(layout, top):
        print(f"  moving the outer edge of row {row + 1}'s {end} dummy gate in by {amount} um")
        gate = end_unit(layout, top, end, row)
        poly = shapes_of(layout, top, "poly")
        stripe = poly.interacting(db.Region(gate)).bbox()
        edge = outer_edge(gate, end)
        inward = um(amount) if end == "left" else -um(amount)
        box = db.Box(edge, stripe.bottom, edge + inward, stripe.top)
        replace(layout, top, "poly", poly - db.Region(box) if amount > 0 else poly + db.Region(box))
    return change


def widened(end, amount):
    """Move the top edge of an end dummy's diffusion up by amount um, or down for a negative amount"""
    def change(layout, top):
        print(f"  moving the top edge of the {end} dummy's diffusion up by {amount} um")
        diff = shapes_of(layout, top, "diff")
        island = diff.interacting(db.Region(end_unit(layout, top, end))).bbox()
        box = db.Box(island.left, island.top, island.right, island.top + um(amount))
        replace(layout, top, "diff", diff + db.Region(box) if amount > 0 else diff - db.Region(box))
    return change


def deleted(end, layers, kind="gate", row=0):
    """Delete the shapes of an end dummy on the given layers"""
    def change(layout, top):
        print(f"  deleting the {end} dummy's {', '.join(layers)}")
        unit = db.Region(end_unit(layout, top, end, row, kind))
        for name in layers:
            shapes = shapes_of(layout, top, name)
            replace(layout, top, name, shapes.not_interacting(unit))
    return change


def moved(ends, step, layers=("poly", "diff"), kind="gate", row=0):
    """Move end dummies outward by step um on the given layers"""
    def change(layout, top):
        print(f"  moving the {' and '.join(ends)} dummies of row {row + 1} outward by {step} um")
        units = {end: db.Region(end_unit(layout, top, end, row, kind)) for end in ends}
        for name in layers:
            shapes = shapes_of(layout, top, name)
            for end, unit in units.items():
                # a head or an island of the dummy holds the unit, or touches it
                members = shapes.interacting(unit)
                if name == "licon":
                    members = shapes.inside(shapes_of(layout, top, "poly").interacting(unit))
                shift = -um(step) if end == "left" else um(step)
                shapes = (shapes - members) + members.moved(shift, 0)
            replace(layout, top, name, shapes)
    return change


def cut_res_body(end, amount):
    def change(layout, top):
        print(f"  cutting {amount} um off the top of the {end} dummy's resistor body")
        body = end_unit(layout, top, end, kind="body")
        bodies = shapes_of(layout, top, "poly_res")
        box = db.Box(body.left, body.top - um(amount), body.right, body.top)
        replace(layout, top, "poly_res", bodies - db.Region(box))
    return change


def joined_to_neighbour(end):
    """Fill the diffusion between an end dummy's island and the active island next to it"""
    def change(layout, top):
        print(f"  joining the {end} dummy's diffusion to its neighbour's")
        boxes = rows(layout, top)[0]
        dummy, neighbour = (boxes[0], boxes[1]) if end == "left" else (boxes[-1], boxes[-2])
        diff = shapes_of(layout, top, "diff")
        left, right = sorted((dummy, neighbour), key=lambda box: box.left)
        replace(layout, top, "diff", diff + db.Region(db.Box(left.right, left.bottom, right.left, left.top)))
    return change


def split_by_tap(layout, top):
    """Cut the middle active island at its middle slot and fill the cut with a tap column"""
    boxes = rows(layout, top)[0]
    middle = len(boxes) // 2
    left, right = boxes[middle - 1], boxes[middle]
    print(f"  putting a tap column between the gates at x {left.right * tech.DBU:g} and {right.left * tech.DBU:g} um")
    column = db.Box(left.right + um(0.05), left.bottom - um(0.2), right.left - um(0.05), left.top + um(0.2))
    replace(layout, top, "diff", shapes_of(layout, top, "diff") - db.Region(column))
    top.shapes(layout.layer(*tech.LAYERS["tap"])).insert(column)


def active_trimmed(finger, amount):
    """Move the right gate edge of an active finger of the first row in by amount um, or out for a negative one"""
    def change(layout, top):
        print(f"  moving the right gate edge of finger {finger} in by {amount} um")
        gate = rows(layout, top)[0][finger]
        poly = shapes_of(layout, top, "poly")
        box = db.Box(gate.right - um(amount), gate.bottom, gate.right, gate.top)
        replace(layout, top, "poly", poly - db.Region(box) if amount > 0 else poly + db.Region(box))
    return change


def body_moved(index, step):
    """Move one resistor unit of the first row right by step um"""
    def change(layout, top):
        print(f"  moving unit {index} right by {step} um")
        body = db.Region(rows(layout, top, "body")[0][index])
        poly = shapes_of(layout, top, "poly")
        unit = poly.interacting(body)
        for name in ("poly", "poly_res", "licon"):
            shapes = shapes_of(layout, top, name)
            members = shapes.inside(unit) if name != "poly" else unit
            replace(layout, top, name, (shapes - members) + members.moved(um(step), 0))
    return change


def without_label(name):
    def change(layout, top):
        print(f"  removing the {name} labels")
        for layer in ("met1_label", "met1_pin"):
            index = layout.layer(*tech.LAYERS[layer])
            for shape in [shape for shape in top.shapes(index).each() if shape.is_text()]:
                if shape.text_string == name:
                    top.shapes(index).erase(shape)
    return change


def cleared(name):
    def change(layout, top):
        print(f"  deleting every {name} shape")
        replace(layout, top, name, db.Region())
    return change


@pytest.mark.parametrize("name", NAMES)
def test_grid_cell_passes(tmp_path, name):
    assert run(built(name, tmp_path)) == []


MUTANTS = [
    pytest.param(ONE_ROW, trimmed("right", 0.125), ("right end", "gate length 0.875 um, the active fingers' 1 um"),
                 id="right dummy poly 0.125 short"),
    pytest.param(MIRROR, deleted("left", ["poly"]), ("left end", "is active, a dummy is needed"),
                 id="left dummy poly deleted"),
    pytest.param(ONE_ROW, deleted("right", ["diff"]), ("right end", "over no diffusion"),
                 id="right dummy diffusion deleted"),
]


@pytest.mark.parametrize("name, change, expected", MUTANTS)
def test_issue_mutant_fails(tmp_path, name, change, expected):
    problems = run(edit(built(name, tmp_path), tmp_path, change))
    assert said(problems, *expected)


def test_poly_deleted_leaves_bare_diffusion(tmp_path):
    problems = run(edit(built(MIRROR, tmp_path), tmp_path, deleted("left", ["poly"])))
    assert said(problems, "left end", "holds no gate finger")


def test_diffusion_deleted_is_no_mere_missing_finger(tmp_path):
    problems = run(edit(built(ONE_ROW, tmp_path), tmp_path, deleted("right", ["diff"])))
    assert said(problems, "right end: poly stripe at x 12.62 to 13.62 um over no diffusion")
    assert said(problems, "right end: the outermost finger", "is active")


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("amount, found", [(STEP, "0.495"), (-STEP, "0.505")], ids=["short", "long"])
def test_gate_length_one_step_off_fails(tmp_path, end, amount, found):
    problems = run(edit(built(TWO_ROWS, tmp_path), tmp_path, trimmed(end, amount, row=1)))
    assert said(problems, f"row 2 (y 0 to 2 um), {end} end", f"gate length {found} um, the active fingers' 0.5 um")


@pytest.mark.parametrize("amount, found", [(-STEP, "4.995"), (STEP, "5.005")], ids=["narrow", "wide"])
def test_gate_width_one_step_off_fails(tmp_path, amount, found):
    problems = run(edit(built(ONE_ROW, tmp_path), tmp_path, widened("right", amount)))
    assert said(problems, "right end", f"gate width {found} um, the active fingers' 5 um")


@pytest.mark.parametrize("end, other", [("left", "right"), ("right", "left")])
def test_one_dummy_one_step_out_fails(tmp_path, end, other):
    problems = run(edit(built(ONE_ROW, tmp_path), tmp_path, moved([end], STEP)))
    assert said(problems, f"{end} end: dummy gap 0.835 um, the rules give 0.83 um on its own island")
    assert not said(problems, f"{other} end")


def test_gaps_one_step_out_on_one_row_fail(tmp_path):
    problems = run(edit(built(TWO_ROWS, tmp_path), tmp_path, moved(["left", "right"], STEP, row=1)))
    assert said(problems, "row 2 (y 0 to 2 um), left end: dummy gap 0.835 um, the rules give 0.83 um")
    assert said(problems, "row 2 (y 0 to 2 um), right end: dummy gap 0.835 um, the rules give 0.83 um")
    assert not said(problems, "row 1")


@pytest.mark.parametrize("name", [ONE_ROW, MIRROR])
def test_both_dummies_moved_out_fail(tmp_path, name):
    problems = run(edit(built(name, tmp_path), tmp_path, moved(["left", "right"], 0.05)))
    for end in ("left", "right"):
        assert said(problems, f"{end} end: dummy gap 0.88 um, the rules give 0.83 um on its own island")


@pytest.mark.parametrize("name", [ONE_ROW, MIRROR])
@pytest.mark.parametrize("end, other", [("left", "right"), ("right", "left")])
def test_one_dummy_moved_in_one_step_fails(tmp_path, name, end, other):
    problems = run(edit(built(name, tmp_path), tmp_path, moved([end], -STEP)))
    assert said(problems, f"{end} end: dummy gap 0.825 um, the rules give 0.83 um on its own island")
    assert not said(problems, f"{other} end")


def tap_in_gaps(layout, top):
    """Draw a tap column in the middle of each dummy gap of the first row"""
    boxes = rows(layout, top)[0]
    width = tech.rule("licon.1") + 2 * tech.rule("licon.7")
    for left, right in ((boxes[0], boxes[1]), (boxes[-2], boxes[-1])):
        middle = (left.right + right.left) // 2
        column = db.Box(middle - um(width / 2), left.bottom, middle + um(width / 2), left.top)
        print(f"  drawing a tap column at {column}")
        top.shapes(layout.layer(*tech.LAYERS["tap"])).insert(column)


def moved_with_taps(step):
    def change(layout, top):
        moved(["left", "right"], step)(layout, top)
        tap_in_gaps(layout, top)
    return change


def test_rule_gaps():
    print(f"  island gap {dummies.island_gap():.4f} um, tap gap {dummies.tap_gap():.4f} um")
    assert dummies.island_gap() == pytest.approx(0.83)
    assert dummies.tap_gap() == pytest.approx(1.68)


@pytest.mark.parametrize("step, found", [(0.85, None), (0.855, "1.685"), (0.845, "1.675")],
                         ids=["at the tap gap", "one step wider", "one step narrower"])
def test_gap_with_a_tap_column(tmp_path, step, found):
    problems = run(edit(built(ONE_ROW, tmp_path), tmp_path, moved_with_taps(step)))
    if found is None:
        assert problems == []
        return
    for end in ("left", "right"):
        assert said(problems, f"{end} end: dummy gap {found} um, the rules give 1.68 um with the tap column between")


def test_tap_gap_without_its_column_fails(tmp_path):
    problems = run(edit(built(ONE_ROW, tmp_path), tmp_path, moved(["left", "right"], 0.85)))
    for end in ("left", "right"):
        assert said(problems, f"{end} end: dummy gap 1.68 um, the rules give 0.83 um on its own island")


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_on_the_active_island_fails(tmp_path, end):
    problems = run(edit(built(ONE_ROW, tmp_path), tmp_path, joined_to_neighbour(end)))
    assert said(problems, f"{end} end: the dummy shares its diffusion")


@pytest.mark.parametrize("name", [ONE_ROW, MIRROR])
@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(tmp_path, name, end):
    problems = run(edit(built(name, tmp_path), tmp_path, deleted(end, ["poly", "diff"])))
    assert said(problems, f"{end} end: the outermost finger", "is active, a dummy is needed")


def test_tap_column_between_active_fingers_passes(tmp_path):
    # the mirror's islands already stand at unequal gaps; the tap column splits one more
    problems = run(edit(built(LONG_MIRROR, tmp_path), tmp_path, split_by_tap))
    assert problems == []


@pytest.mark.parametrize("amount, found", [(STEP, "0.995"), (-STEP, "1.005")], ids=["shorter", "longer"])
def test_unequal_active_fingers_fail(tmp_path, amount, found):
    problems = run(edit(built(ONE_ROW, tmp_path), tmp_path, active_trimmed(3, amount)))
    sizes = sorted(["1 um by 5 um", f"{found} um by 5 um"])
    assert said(problems, f"active fingers: unequal sizes {', '.join(sizes)}")


@pytest.mark.parametrize("step", [STEP, -STEP], ids=["right", "left"])
def test_unevenly_pitched_bodies_fail(tmp_path, step):
    problems = run(edit(built(ARRAY, tmp_path), tmp_path, body_moved(2, step)))
    assert said(problems, "active bodies stand at unequal pitches 1.615 um, 1.62 um, 1.625 um")


@pytest.mark.parametrize("end", ["left", "right"])
def test_resistor_dummy_body_short_fails(tmp_path, end):
    problems = run(edit(built(ARRAY, tmp_path), tmp_path, cut_res_body(end, STEP)))
    assert said(problems, f"{end} end", "body length 14.855 um, the active bodies' 14.86 um")


RESISTOR_LAYERS = ("poly", "poly_res", "licon")


@pytest.mark.parametrize("end", ["left", "right"])
def test_resistor_dummy_off_pitch_fails(tmp_path, end):
    problems = run(edit(built(ARRAY, tmp_path), tmp_path, moved([end], STEP, RESISTOR_LAYERS, kind="body")))
    assert said(problems, f"{end} end: dummy pitch 1.625 um, the active bodies' 1.62 um")


def test_resistor_dummies_moved_out_fail(tmp_path):
    problems = run(edit(built(ARRAY, tmp_path), tmp_path, moved(["left", "right"], 0.05, RESISTOR_LAYERS, kind="body")))
    for end in ("left", "right"):
        assert said(problems, f"{end} end: dummy pitch 1.67 um, the active bodies' 1.62 um")


@pytest.mark.parametrize("end, other", [("left", "right"), ("right", "left")])
def test_resistor_dummy_moved_in_one_step_fails(tmp_path, end, other):
    problems = run(edit(built(ARRAY, tmp_path), tmp_path, moved([end], -STEP, RESISTOR_LAYERS, kind="body")))
    assert said(problems, f"{end} end: dummy pitch 1.615 um, the active bodies' 1.62 um")
    assert not said(problems, f"{other} end")


@pytest.mark.parametrize("step, expected", [(STEP, "5.945"), (-STEP, "5.935")], ids=["wider", "narrower"])
def test_one_unit_row_off_pitch_fails(tmp_path, step, expected):
    # both dummies move, so only the least legal pitch tells
    change = moved(["left", "right"], step, RESISTOR_LAYERS, kind="body")
    problems = run(edit(built(ONE_UNIT, tmp_path), tmp_path, change))
    for end in ("left", "right"):
        assert said(problems, f"{end} end: dummy pitch {expected} um",
                    "the least legal pitch of the active body's size, 5.94 um")


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_resistor_dummy_fails(tmp_path, end):
    problems = run(edit(built(ARRAY, tmp_path), tmp_path, deleted(end, ["poly", "poly_res"], kind="body")))
    assert said(problems, f"{end} end: the outermost body", "is active, a dummy is needed")


@pytest.mark.parametrize("name, change, expected", [
    pytest.param(ONE_ROW, cleared("poly"), "no gate finger", id="pair without poly"),
    pytest.param(ARRAY, cleared("poly_res"), "poly_res: no resistor body", id="array without bodies"),
    pytest.param(ONE_ROW, without_label("g2"), "g2: no label", id="pair without g2"),
    pytest.param(MIRROR, without_label("in"), "in: no label", id="mirror without in"),
    pytest.param(ARRAY, without_label("b"), "b: no label", id="array without b"),
])
def test_nothing_to_judge_fails(tmp_path, name, change, expected):
    gds = edit(built(name, tmp_path), tmp_path, change)
    assert said(run(gds), expected)
    print(f"cesprim check dummies {gds.name} must exit 1")
    assert cli.main(["check", "dummies", str(gds)]) == 1


def test_other_cell_kind_fails(tmp_path):
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, renamed("nfet5_w5_l1_f4"))
    with pytest.raises(ValueError) as caught:
        dummies.check(str(gds))
    print(f"  raised: {caught.value}")
    assert cli.main(["check", "dummies", str(gds)]) == 1


def test_cli_fails_when_one_of_two_fails(tmp_path, capsys):
    clean = built(ONE_ROW, tmp_path)
    broken = edit(clean, tmp_path, trimmed("right", 0.125))
    code = cli.main(["check", "dummies", str(clean), str(broken)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert f"dummies: PASS {clean}" in output
    assert f"dummies: FAIL {broken}" in output


QUAD_FAULTS = [
    pytest.param(deleted("left", ["poly"], row=1), ("row 2", "left end", "is active, a dummy is needed"),
                 id="bottom row's left dummy poly deleted"),
    pytest.param(trimmed("right", STEP), ("row 1", "right end", "gate length 0.495 um, the active fingers' 0.5 um"),
                 id="top row's right dummy one step short"),
    pytest.param(moved(["right"], STEP, row=1), ("row 2", "right end: dummy gap 0.835 um, the rules give 0.83 um"),
                 id="bottom row's right dummy one step out"),
    pytest.param(without_label("lon"), ("lon: no label",), id="quad without lon"),
]


@pytest.mark.parametrize("change, expected", QUAD_FAULTS)
def test_quad_dummy_fault_fails(tmp_path, change, expected):
    gds = edit(built(QUAD, tmp_path), tmp_path, change)
    assert said(run(gds), *expected)
    print(f"cesprim check dummies {gds.name} must exit 1")
    assert cli.main(["check", "dummies", str(gds)]) == 1
