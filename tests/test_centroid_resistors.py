"""Centroids of the resistor arrays"""

from pathlib import Path

import klayout.db as db
import pytest
from layouts import edit, replace, shapes_of

from cesprim import cli, grid, tech
from cesprim.checks import centroid
from cesprim.primitives import resistors

ROOT = Path(__file__).resolve().parent.parent
ARRAYS = [parameters for kind, parameters in grid.read_grid(ROOT / "grids" / "primitives.toml")
          if kind == "resistors"]
TWO = {"w": 0.69, "l": 2, "units": 2, "connection": "series", "resistors": 2}
THREE = {"w": 0.69, "l": 2, "units": 2, "connection": "series", "resistors": 3}


def measured(gds):
    result = centroid.measure(str(gds))
    for line in centroid.lines(result) + result.problems:
        print(f"  {line}")
    return result


def built(parameters, folder, row=None, monkeypatch=None):
    """An array drawn from its parameters, or with the units placed as row gives them"""
    if row is not None:
        monkeypatch.setattr(resistors, "pattern", lambda units, count: row)
        print(f"drawing {parameters} with the units placed as {row}")
    cell = resistors.resistor_array(**parameters)
    gds = cell.write(folder)
    print(f"built {cell.name} at {gds}")
    return gds




@pytest.mark.parametrize("parameters", ARRAYS, ids=[grid.name_of("resistors", p) for p in ARRAYS])
def test_grid_array_passes(tmp_path, parameters):
    result = measured(built(parameters, tmp_path))
    assert result.problems == []
    assert len(result.sides) == parameters["resistors"]
    assert all(side.fingers == parameters["units"] for side in result.sides.values())
    assert result.distance == (0, 0)


def test_shift_by_one_unit_fails(tmp_path, monkeypatch):
    result = measured(built(TWO, tmp_path, "dABABd", monkeypatch))
    print(f"distance {result.distance}")
    assert any(problem.startswith("x distance") for problem in result.problems)
    assert result.distance[0] > tech.GRID
    assert result.distance[1] == 0


def test_exact_interleave_passes(tmp_path, monkeypatch):
    result = measured(built(TWO, tmp_path, "dBAABd", monkeypatch))
    assert result.problems == []


@pytest.mark.parametrize("row", ["dCCABABd", "dBBACACd"], ids=["r3 farther", "r2 farther"])
def test_worst_resistor_is_reported_in_either_order(tmp_path, monkeypatch, row):
    # r1 sits at positions 2 and 4, one resistor one unit to its right and the other 2.5 units to its left
    result = measured(built(THREE, tmp_path, row, monkeypatch))
    offsets = {name: float(side.x - result.sides["r1"].x) for name, side in result.sides.items()}
    print(f"offsets from r1: {offsets}")
    nearer, farther = sorted(abs(value) for value in offsets.values())[-2:]
    assert result.distance[0] == pytest.approx(farther)
    assert farther > 2 * nearer
    assert any(problem.startswith("x distance") for problem in result.problems)


def drop_body(number):
    """Remove one resistor body's marker and poly, as a unit left out"""
    def change(layout, top):
        bodies = shapes_of(layout, top, "poly_res")
        box = sorted(polygon.bbox() for polygon in bodies.each())[number]
        print(f"  removing the body at x {box.left * tech.DBU:.3f} um")
        chosen = db.Region(box)
        replace(layout, top, "poly_res", bodies - chosen)
        replace(layout, top, "poly", shapes_of(layout, top, "poly") - chosen)
    return change


@pytest.mark.parametrize("number, short", [(1, "r1"), (2, "r2")], ids=["r1 short", "r2 short"])
def test_unequal_units_fail(tmp_path, number, short):
    # bodies from the left: dummy, r1, r2, r2, r1, dummy
    gds = built({**TWO, "connection": "parallel"}, tmp_path)
    result = measured(edit(gds, tmp_path, drop_body(number)))
    counts = {name: side.fingers for name, side in result.sides.items()}
    print(f"units: {counts}")
    assert counts[short] == 1
    assert any(problem.startswith("units:") for problem in result.problems)


def bodies_shortened(numbers, trim):
    """Markers of the bodies counted from the left cut back by trim um at each end, so each centroid stays"""
    def change(layout, top):
        bodies = shapes_of(layout, top, "poly_res")
        boxes = sorted(polygon.bbox() for polygon in bodies.each())
        cut = int(round(trim / tech.DBU))
        for number in numbers:
            box = boxes[number]
            print(f"  shortening the body at x {box.left * tech.DBU:.3f} um by {trim} um at each end")
            bodies = bodies - db.Region(box) + db.Region(db.Box(box.left, box.bottom + cut, box.right, box.top - cut))
        replace(layout, top, "poly_res", bodies)
    return change


@pytest.mark.parametrize("numbers, short", [((1, 4), "r1"), ((2, 3), "r2")], ids=["r1 short", "r2 short"])
def test_unequal_body_area_fails(tmp_path, numbers, short):
    # bodies from the left: dummy, r1, r2, r2, r1, dummy, each 0.69 um by 2 um
    gds = built({**TWO, "connection": "parallel"}, tmp_path)
    result = measured(edit(gds, tmp_path, bodies_shortened(numbers, 0.1)))
    areas = {name: float(side.area) for name, side in result.sides.items()}
    print(f"body areas: {areas}, expecting 2.484 um2 for {short} and 2.76 um2 for the other")
    assert areas[short] == pytest.approx(2.484)
    assert sorted(areas.values()) == pytest.approx([2.484, 2.76])
    assert result.distance == (0, 0)
    assert len(result.problems) == 1 and result.problems[0].startswith("body area:")


def test_missing_end_label_fails(tmp_path):
    gds = built(TWO, tmp_path)

    def change(layout, top):
        for name in ("met1_label", "met1_pin"):
            index = layout.layer(*tech.LAYERS[name])
            labels = [shape for shape in top.shapes(index).each() if shape.is_text()]
            for shape in [shape for shape in labels if shape.text_string == "r2b"]:
                top.shapes(index).erase(shape)
    result = measured(edit(gds, tmp_path, change))
    assert any(problem.startswith("r2b:") for problem in result.problems)


def test_array_without_bodies_fails(tmp_path):
    gds = built(TWO, tmp_path)
    result = measured(edit(gds, tmp_path, lambda layout, top: replace(layout, top, "poly_res", db.Region())))
    assert result.problems and result.problems[0].startswith("poly_res:")


def test_cli_on_arrays(tmp_path, monkeypatch):
    clean = built(TWO, tmp_path / "clean")
    print(f"cesprim check centroid {clean.name} must exit 0")
    assert cli.main(["check", "centroid", str(clean)]) == 0
    shifted = built(TWO, tmp_path / "shifted", "dABABd", monkeypatch)
    print(f"cesprim check centroid {clean.name} {shifted.name} must exit 1")
    assert cli.main(["check", "centroid", str(clean), str(shifted)]) == 1
