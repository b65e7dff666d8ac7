"""Pin shapes on their metal"""

from pathlib import Path

import klayout.db as db
import pytest
from layouts import built, edit, replace, said, shapes_of, um

from cesprim import cli, grid, tech
from cesprim.checks import pins

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NAMES = grid.names(ROOT / "grids" / "primitives.toml")

STEP = tech.GRID


def run(gds):
    count, problems = pins.measure(str(gds))
    print(f"  {count} pin shapes, check said: {problems if problems else 'clean'}")
    return problems


def pin_shape(layout, top, layer, name):
    """The pin shape on a pin layer that holds the label name"""
    index = layout.layer(*tech.LAYERS[layer])
    shapes = list(top.shapes(index).each())
    place = next(shape.text_pos for shape in shapes if shape.is_text() and shape.text_string == name)
    return next(shape for shape in shapes if not shape.is_text() and shape.polygon.inside(place))


def metal_trimmed(layer, name, depth):
    """Cut depth um of metal off the top of the pin's own column, so that the pin hangs past it"""
    def change(layout, top):
        metal = layer[:-len("_pin")]
        print(f"  cutting {depth} um of {metal} from under the top of pin {name}")
        box = pin_shape(layout, top, layer, name).bbox()
        cut = db.Box(box.left, box.top - um(depth), box.right, box.top)
        replace(layout, top, metal, shapes_of(layout, top, metal) - db.Region(cut))
    return change


def metal_cut_across(layer, name, low, high):
    """Cut the metal under a pin across its whole width between low and high um above the pin's bottom

    The pin shape still bridges the cut, so it covers metal that is not there.
    """
    def change(layout, top):
        metal = layer[:-len("_pin")]
        print(f"  cutting {metal} across pin {name} from {low} to {high} um above its bottom")
        box = pin_shape(layout, top, layer, name).bbox()
        cut = db.Box(box.left - um(0.2), box.bottom + um(low), box.right + um(0.2), box.bottom + um(high))
        replace(layout, top, metal, shapes_of(layout, top, metal) - db.Region(cut))
    return change


def metal_cut_right(layer, name, width):
    """Cut width um of metal from under the right edge of a pin, leaving the rest of the pin on metal"""
    def change(layout, top):
        metal = layer[:-len("_pin")]
        print(f"  cutting {width} um of {metal} from under the right edge of pin {name}")
        box = pin_shape(layout, top, layer, name).bbox()
        cut = db.Box(box.right - um(width), box.bottom, box.right + um(0.2), box.top)
        replace(layout, top, metal, shapes_of(layout, top, metal) - db.Region(cut))
    return change


def pin_grown(layer, name, amount):
    """Move the top edge of a pin shape up by amount um"""
    def change(layout, top):
        print(f"  moving the top edge of pin {name} on {layer} up by {amount} um")
        shape = pin_shape(layout, top, layer, name)
        box = shape.bbox()
        shape.box = db.Box(box.left, box.bottom, box.right, box.top + um(amount))
    return change


def pins_cleared(layout, top):
    print(f"  deleting every shape on {', '.join(pins.PINS)}")
    for layer in pins.PINS:
        top.shapes(layout.layer(*tech.LAYERS[layer])).clear()


def drawn(path, boxes, texts=()):
    """One-cell layout of boxes and texts given per layer in um"""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("synthetic")
    for name, box in boxes:
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Box(*(um(value) for value in box)))
    for name, string, x, y in texts:
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Text(string, db.Trans(um(x), um(y))))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name", NAMES)
def test_grid_cell_passes(tmp_path, name):
    assert run(built(name, tmp_path)) == []


MUTANTS = [
    pytest.param("pair_id_n_w5_l1_f4", metal_trimmed("met1_pin", "g1", 0.5), "met1_pin g1", "hangs past met1",
                 id="g1 metal-1 column trimmed"),
    pytest.param("pair_cc1_n_w5_l1_f4", metal_trimmed("met2_pin", "d2", 0.5), "met2_pin d2", "hangs past met2",
                 id="d2 metal-2 column trimmed"),
    pytest.param("pair_id_n_w5_l1_f4", metal_cut_across("met1_pin", "g1", 2.835, 3.15), "met1_pin g1",
                 "hangs past met1", id="g1 metal-1 column cut across under the pin"),
    pytest.param("pair_cc1_n_w5_l1_f4", metal_cut_right("met2_pin", "d2", 0.15), "met2_pin d2", "hangs past met2",
                 id="d2 metal-2 cut from under the pin's right half"),
]


@pytest.mark.parametrize("name, change, pin, text", MUTANTS)
def test_issue_mutant_fails(tmp_path, name, change, pin, text):
    problems = run(edit(built(name, tmp_path), tmp_path, change))
    assert said(problems, pin, text)
    assert len(problems) == 1


@pytest.mark.parametrize("layer, name, width", [("met1_pin", "g2", "0.3"), ("met2_pin", "s", "2.88")])
def test_pin_one_step_past_its_metal_fails(tmp_path, layer, name, width):
    problems = run(edit(built("pair_cc2_n_w5_l1_f4", tmp_path), tmp_path, pin_grown(layer, name, STEP)))
    assert said(problems, f"{layer} {name}", f"a part {width} by 0.005 um", f"hangs past {layer[:-4]}")
    assert len(problems) == 1


@pytest.mark.parametrize("pin", list(pins.PINS))
@pytest.mark.parametrize("past, passes", [(0.0, True), (STEP, False)], ids=["on the edge", "one step past"])
def test_each_pin_layer(tmp_path, pin, past, passes):
    metal = pins.PINS[pin]
    print(f"  drawing {metal} from (0, 0) to (1, 1) um and {pin} out to x {1 + past} um")
    path = drawn(tmp_path / "pin.gds", [(metal, (0, 0, 1, 1)), (pin, (0.5, 0.25, 1 + past, 0.75))],
                 [(pin, "a", 0.75, 0.5)])
    problems = run(path)
    if passes:
        assert problems == []
    else:
        assert said(problems, f"{pin} a at (0.5, 0.25) to ({1 + past:g}, 0.75) um", f"hangs past {metal}")


def test_pin_on_another_layer_metal_fails(tmp_path):
    path = drawn(tmp_path / "pin.gds", [("met2", (0, 0, 1, 1)), ("met1_pin", (0, 0, 1, 1))],
                 [("met1_label", "x", 0.5, 0.5)])
    assert said(run(path), "met1_pin x", "hangs past met1")


def test_pin_over_two_touching_metal_shapes_passes(tmp_path):
    path = drawn(tmp_path / "pin.gds", [("met1", (0, 0, 1, 1)), ("met1", (1, 0, 2, 1)), ("met1_pin", (0.5, 0, 1.5, 1))],
                 [("met1_pin", "x", 1, 0.5)])
    assert run(path) == []


def test_unlabelled_pin_is_named_so(tmp_path):
    path = drawn(tmp_path / "pin.gds", [("met1", (0, 0, 1, 1)), ("met1_pin", (0, 0, 1.5, 1))])
    assert said(run(path), "met1_pin unlabelled")


def test_cell_without_pins_fails(tmp_path):
    gds = edit(built("ring_p_w10_h10", tmp_path), tmp_path, pins_cleared)
    assert said(run(gds), "no pin shape")
    print(f"cesprim check pins {gds.name} must exit 1")
    assert cli.main(["check", "pins", str(gds)]) == 1


def test_cli_fails_when_one_of_two_fails(tmp_path, capsys):
    clean = built("pair_id_n_w5_l1_f4", tmp_path)
    broken = edit(clean, tmp_path, metal_trimmed("met1_pin", "g1", 0.5))
    code = cli.main(["check", "pins", str(clean), str(broken)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert f"pins: PASS {clean}" in output
    assert f"pins: FAIL {broken}" in output


@pytest.mark.parametrize("layer, name", [("met1_pin", "lop"), ("met1_pin", "lon"), ("met2_pin", "sp"),
                                         ("met2_pin", "sn"), ("met2_pin", "ifp"), ("met2_pin", "ifn")])
def test_quad_pin_one_step_past_its_metal_fails(tmp_path, layer, name):
    problems = run(edit(built("quad_n_w8_l0p5_f2", tmp_path), tmp_path, pin_grown(layer, name, STEP)))
    assert said(problems, f"{layer} {name}", "by 0.005 um", f"hangs past {layer[:-4]}")
    assert len(problems) == 1
