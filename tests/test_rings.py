"""Guard ring enclosure"""

import klayout.db as db
import pytest
from layouts import edit, replace, shapes_of, um

from cesprim import cli, grid, tech
from cesprim.cell import decimal
from cesprim.checks import rings
from cesprim.checks.layout import read, region
from cesprim.devices.mos import mos
from cesprim.devices.taps import ring_width
from cesprim.primitives.pair import pair
from cesprim.primitives.quad import quad

# clearance of the test's outer ring around both cells, far past rings.LIMIT
OUTER_GAP = 3.0


def run(gds):
    measurement = rings.measure(str(gds))
    for line in rings.lines(measurement):
        print(f"  {line}")
    print(f"  check said: {measurement.problems if measurement.problems else 'clean'}")
    return measurement


def said(measurement, text):
    return any(text in problem for problem in measurement.problems)


def islands(layout, cell):
    """Count of diffusion islands under a cell, dummies included"""
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"]))).merged().count()


def closed_rings(gds):
    """Count of closed rings of each kind, by the device kind that needs it"""
    layout, cell = read(str(gds))
    found = rings.rings_of({name: region(layout, cell, name) for name in rings.LAYERS})
    return {kind: len(found[kind]) for kind in found}


def write(path, layers):
    """One-cell layout of regions given per layer"""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("synthetic")
    for name, shapes in layers.items():
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(shapes)
    layout.write(str(path))
    return path


def nmos_in_ring(gap, x=0.0):
    """Small thick-oxide NMOS at x um in a p+ ring gap um from its diffusion"""
    diff = db.Region(db.Box(um(x), 0, um(x + 1.0), um(0.5)))
    hole = diff.sized(um(gap))
    tap = hole.sized(um(ring_width())) - hole
    return {"diff": diff, "poly": db.Region(db.Box(um(x + 0.25), um(-0.2), um(x + 0.75), um(0.7))),
            "nsdm": diff.sized(um(0.125)), "hvntm": diff.sized(um(0.185)), "tap": tap,
            "psdm": tap.sized(um(0.125)), "hvi": hole.sized(um(ring_width() + 0.18))}


def joined(*drawings):
    layers = {}
    for drawing in drawings:
        for name, shapes in drawing.items():
            layers[name] = layers.get(name, db.Region()) + shapes
    return layers


def test_grid_cells(tmp_path):
    print(f"building every cell of {grid.GRID_FILE}")
    failed = {}
    kinds = set()
    worst = None
    for cell in grid.cells():
        print(f"checking {cell.name}")
        measurement = run(cell.write(tmp_path))
        if cell.name.startswith(("ring_", "decap_", "res_")):
            if not said(measurement, "no MOS device"):
                failed[cell.name] = measurement.problems or ["passed, a ring, decap or resistor array holds no MOS device"]
            continue
        if measurement.problems:
            failed[cell.name] = measurement.problems
        if len(measurement.devices) != islands(cell.layout, cell.cell):
            failed[cell.name] = [f"{len(measurement.devices)} devices judged of "
                                 f"{islands(cell.layout, cell.cell)} diffusion islands"]
        kinds |= {device.kind for device in measurement.devices}
        if measurement.worst and (worst is None or measurement.worst.distance > worst[1].distance):
            worst = (cell.name, measurement.worst)
    print(f"farthest ring over the grid: {decimal(worst[1].distance)} um, {worst[1].name()} of {worst[0]}")
    assert failed == {}
    assert kinds == {"NMOS", "PMOS"}


def two_cells(folder):
    """An NMOS pair and a PMOS device side by side in one top cell, in an outer p+ ring

    Returns the GDS and, for each of first, second and outer, the cell name,
    the box in um that holds its devices and the count of its diffusion islands.
    """
    first = pair(w=0.42, l=0.5, fingers=2).write(folder / "cells")
    second = mos(device="pfet_g5v0d10v5", w=0.42, l=0.5, fingers=1).write(folder / "cells")
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.read(str(first))
    layout.read(str(second))
    top = layout.create_cell("two_cells")

    # place the second cell 2 um right of the first
    left, right = layout.cell(first.stem), layout.cell(second.stem)
    shift = left.bbox().right - right.bbox().left + um(2)
    top.insert(db.CellInstArray(left.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(right.cell_index(), db.Trans(shift, 0)))

    # draw the outer ring
    hole = db.Region(top.bbox()).sized(um(OUTER_GAP))
    tap = hole.sized(um(ring_width())) - hole
    top.shapes(layout.layer(*tech.LAYERS["tap"])).insert(tap)
    top.shapes(layout.layer(*tech.LAYERS["psdm"])).insert(tap.sized(um(0.125)))
    top.shapes(layout.layer(*tech.LAYERS["hvi"])).insert(tap.sized(um(0.18)))
    path = folder / "two_cells.gds"
    layout.write(str(path))
    places = {"first": (first.stem, left.dbbox(), islands(layout, left)),
              "second": (second.stem, right.dbbox().moved(shift * tech.DBU, 0), islands(layout, right)),
              "outer": ("two_cells", top.dbbox(), islands(layout, top))}
    print(f"placed {first.stem} and {second.stem} in an outer p+ ring {OUTER_GAP} um out")
    return path, places


def delete_ring(name):
    def change(layout, top):
        print(f"  deleting the tap of {name}")
        layout.cell(name).shapes(layout.layer(*tech.LAYERS["tap"])).clear()
    return change


def test_two_cells_pass(tmp_path):
    gds, _ = two_cells(tmp_path)
    measurement = run(gds)
    assert measurement.problems == []
    assert {device.kind for device in measurement.devices} == {"NMOS", "PMOS"}


# Deleting the outer ring must leave the layout passing: each cell keeps its
# own ring, the innermost of each of its devices, so the outer ring is no
# device's ring to judge by.
DELETIONS = [
    pytest.param("first", "over the limit of", id="first cell's ring"),
    pytest.param("second", "no enclosing n+ n-well ring", id="second cell's ring"),
    pytest.param("outer", None, id="outer ring"),
]


@pytest.mark.parametrize("whose, expected", DELETIONS)
def test_two_cells_ring_deleted(tmp_path, whose, expected):
    gds, places = two_cells(tmp_path)
    name, box, count = places[whose]
    measurement = run(edit(gds, tmp_path, delete_ring(name)))
    if expected is None:
        print("  every device keeps its own ring and must pass")
        assert measurement.problems == []
        return
    failing = [device for device in measurement.devices if device.problem]
    inside = [device for device in measurement.devices if device.box.inside(box)]
    print(f"  {len(failing)} devices fail, {len(inside)} lie in {name}, which has {count} diffusion islands")
    assert len(inside) == count
    assert failing == inside
    assert all(expected in device.problem for device in failing)


def cut_tap(layout, top):
    print("  cutting a 0.2 um gap through the left side of the tap")
    tap = shapes_of(layout, top, "tap")
    box = tap.bbox()
    cut = db.Box(box.left - um(0.1), box.center().y, box.left + um(ring_width() + 0.1), box.center().y + um(0.2))
    replace(layout, top, "tap", tap - db.Region(cut))


def nmos_made_n_plus(layout, top):
    print("  moving the p+ ring's tap under nsdm, inside an nwell around the ring")
    tap = shapes_of(layout, top, "tap")
    replace(layout, top, "psdm", db.Region())
    replace(layout, top, "nsdm", shapes_of(layout, top, "nsdm") + tap.sized(um(0.125)))
    replace(layout, top, "nwell", tap.sized(um(tech.rule("hvdifftap.19"))))


def pmos_made_p_plus(layout, top):
    print("  moving the n+ ring's tap under psdm, the nwell cut back inside the ring")
    tap = shapes_of(layout, top, "tap")
    replace(layout, top, "nsdm", db.Region())
    replace(layout, top, "psdm", shapes_of(layout, top, "psdm") + tap.sized(um(0.125)))
    replace(layout, top, "nwell", tap.holes().sized(-um(0.05)))


NMOS = {"device": "nfet_g5v0d10v5", "w": 0.42, "l": 0.5, "fingers": 2}
PMOS = {"device": "pfet_g5v0d10v5", "w": 0.42, "l": 0.5, "fingers": 1}

# the rings left after each change, by the device kind that each would serve
BROKEN = [
    pytest.param(NMOS, cut_tap, {"NMOS": 0, "PMOS": 0}, "no enclosing p+ substrate ring", id="gap in NMOS ring"),
    pytest.param(PMOS, cut_tap, {"NMOS": 0, "PMOS": 0}, "no enclosing n+ n-well ring", id="gap in PMOS ring"),
    pytest.param(NMOS, nmos_made_n_plus, {"NMOS": 0, "PMOS": 1}, "no enclosing p+ substrate ring",
                 id="NMOS in n+ ring"),
    pytest.param(PMOS, pmos_made_p_plus, {"NMOS": 1, "PMOS": 0}, "no enclosing n+ n-well ring",
                 id="PMOS in p+ ring"),
]


@pytest.mark.parametrize("parameters, change, left, expected", BROKEN)
def test_broken_ring_fails(tmp_path, parameters, change, left, expected):
    cell = mos(**parameters)
    print(f"built {cell.name}")
    broken = edit(cell.write(tmp_path), tmp_path, change)
    print(f"  closed rings by the device kind they serve: {closed_rings(broken)}, {left} expected")
    assert closed_rings(broken) == left
    measurement = run(broken)
    assert measurement.devices
    assert said(measurement, expected), f"no problem says {expected}"


# the limit is 1.5 um, and a grid step is 5 nm
LIMITS = [
    pytest.param(1.495, True, id="one step inside the limit"),
    pytest.param(1.5, True, id="at the limit"),
    pytest.param(1.505, False, id="one step past the limit"),
]


@pytest.mark.parametrize("gap, passes", LIMITS)
def test_limit(tmp_path, gap, passes):
    print(f"drawing a small NMOS in a p+ ring {gap} um from its diffusion, limit 1.5 um")
    measurement = run(write(tmp_path / "limit.gds", nmos_in_ring(gap)))
    assert measurement.worst.distance == pytest.approx(gap)
    if passes:
        assert measurement.problems == []
    else:
        assert said(measurement, f"nearest ring {gap} um away, over the limit of 1.5 um")


def test_n_plus_ring_in_the_substrate_fails(tmp_path):
    print("drawing a small NMOS in a ring 0.5 um out whose tap lies under nsdm, with no nwell")
    layers = nmos_in_ring(0.5)
    layers["nsdm"] += layers.pop("psdm")
    measurement = run(write(tmp_path / "n_plus.gds", layers))
    assert closed_rings(tmp_path / "n_plus.gds") == {"NMOS": 0, "PMOS": 0}
    assert said(measurement, "no enclosing p+ substrate ring")


def test_p_plus_ring_in_the_well_fails(tmp_path):
    print("drawing a small PMOS in an nwell ring 0.5 um out whose tap lies under psdm")
    layers = nmos_in_ring(0.5)
    layers["psdm"] += layers.pop("nsdm")
    del layers["hvntm"]
    layers["nwell"] = layers["tap"].sized(um(1.0))
    measurement = run(write(tmp_path / "p_plus.gds", layers))
    assert closed_rings(tmp_path / "p_plus.gds") == {"NMOS": 0, "PMOS": 0}
    assert [device.kind for device in measurement.devices] == ["PMOS"]
    assert said(measurement, "no enclosing n+ n-well ring")


@pytest.mark.parametrize("gaps", [(1.0, 0.5), (0.5, 1.0)], ids=["farther first", "farther second"])
def test_worst_of_two(tmp_path, gaps):
    print(f"drawing two small NMOS, left in a ring {gaps[0]} um out, right in one {gaps[1]} um out")
    places = (0.0, 10.0)
    layers = joined(*(nmos_in_ring(gap, x) for gap, x in zip(gaps, places)))
    measurement = run(write(tmp_path / "two.gds", layers))
    farther = max(range(2), key=lambda index: gaps[index])
    assert measurement.problems == []
    assert measurement.worst.distance == pytest.approx(gaps[farther])
    assert measurement.worst.box.left == pytest.approx(places[farther])


def test_no_device_fails(tmp_path):
    print("drawing a p+ ring around a diffusion that no poly crosses")
    layers = nmos_in_ring(0.5)
    del layers["poly"]
    path = write(tmp_path / "bare.gds", layers)
    assert said(run(path), "no MOS device")
    print(f"cesprim check rings {path.name} must exit 1")
    assert cli.main(["check", "rings", str(path)]) == 1


@pytest.fixture
def clean(tmp_path):
    # write a built device
    gds = mos(**NMOS).write(tmp_path / "clean")
    print(f"built device at {gds}")
    return gds


def test_cli_passes_clean_cell(clean):
    print(f"cesprim check rings {clean.name} must exit 0")
    assert cli.main(["check", "rings", str(clean)]) == 0


def test_cli_fails_one_of_two(clean, tmp_path):
    broken = edit(clean, tmp_path, cut_tap)
    print(f"cesprim check rings {clean.name} {broken.name} must exit 1")
    assert cli.main(["check", "rings", str(clean), str(broken)]) == 1


def test_quad_in_its_own_ring(tmp_path):
    cell = quad(w=8, l=0.5, fingers=2)
    print(f"built {cell.name}")
    measurement = run(cell.write(tmp_path))
    assert measurement.problems == []
    assert len(measurement.devices) == islands(cell.layout, cell.cell) == 6
    assert measurement.worst.distance <= rings.LIMIT


def test_quad_with_a_gap_in_its_ring_fails(tmp_path):
    cell = quad(w=8, l=0.5, fingers=2)
    print(f"built {cell.name}")
    broken = edit(cell.write(tmp_path), tmp_path, cut_tap)
    measurement = run(broken)
    failing = [device for device in measurement.devices if device.problem]
    print(f"  {len(failing)} of {len(measurement.devices)} diffusions without a ring")
    assert len(failing) == len(measurement.devices) == 6
    assert said(measurement, "no enclosing p+ substrate ring")
