"""Cell views"""

import json
from pathlib import Path

import klayout.db as db
import pytest

from cesprim import grid, tech

GRID_FILE = Path(__file__).resolve().parent.parent / "grids" / "primitives.toml"
NAMES = grid.names(GRID_FILE)
STEP = int(round(tech.GRID / tech.DBU))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # build and write the grid once
    folder = tmp_path_factory.mktemp("views")
    cells = {}
    for cell in grid.cells():
        cell.write(folder)
        cells[cell.name] = cell
    print(f"wrote {len(cells)} cells into {folder}")
    return folder, cells


def views(built, name):
    folder, cells = built
    assert name in cells, f"{name} was not built from the grid"
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    pins = json.loads((folder / f"{name}.pins.json").read_text())
    spice = (folder / f"{name}.spice").read_text()
    return cells[name], layout, pins, spice


def texts(layout, cell):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.text_pos
                found.append((shape.text_string, (info.layer, info.datatype),
                              position.x * tech.DBU, position.y * tech.DBU))
    return found


def subckt(spice):
    lines = [line.split() for line in spice.splitlines() if line.strip()]
    header = [line for line in lines if line[0].lower() == ".subckt"]
    assert len(header) == 1, "one .subckt line is needed"
    devices = [line for line in lines if line[0][0].upper() in "XM"]
    return header[0][1], header[0][2:], devices


def inside(x, y, box):
    x1, y1, x2, y2 = box
    return x1 - 1e-9 <= x <= x2 + 1e-9 and y1 - 1e-9 <= y <= y2 + 1e-9


@pytest.mark.parametrize("name", NAMES)
def test_pins_match_labels(built, name):
    cell, layout, pins, spice = views(built, name)
    top = layout.top_cells()[0]
    labels = texts(layout, top)
    print(f"{name}: {len(pins['pins'])} pins, {len(labels)} labels")
    assert pins["cell"] == name
    by_name = {pin["name"]: pin for pin in pins["pins"]}

    # find each pin's labels
    for pin in pins["pins"]:
        for shape in pin["shapes"]:
            for suffix in ("_label", "_pin"):
                layer = tech.LAYERS[shape["layer"] + suffix]
                hits = [label for label in labels if label[0] == pin["name"] and label[1] == layer
                        and any(inside(label[2], label[3], other["box"]) for other in pin["shapes"])]
                print(f"  pin {pin['name']} on {shape['layer'] + suffix} {layer}: {len(hits)} labels")
                assert hits, f"pin {pin['name']} has no label on {shape['layer'] + suffix}"

    # match labels to pins
    for text, layer, x, y in labels:
        assert text in by_name, f"label {text} is not a pin"
        pin = by_name[text]
        layers = {tech.LAYERS[shape["layer"] + suffix] for shape in pin["shapes"] for suffix in ("_label", "_pin")}
        assert layer in layers, f"label {text} on {layer} is off its pin layers"
        assert any(inside(x, y, shape["box"]) for shape in pin["shapes"]), f"label {text} is off its pin"


@pytest.mark.parametrize("name", NAMES)
def test_spice_ports_follow_pins(built, name):
    cell, layout, pins, spice = views(built, name)
    subckt_name, ports, devices = subckt(spice)
    order = [pin["name"] for pin in pins["pins"]]
    print(f"{name}: .subckt {subckt_name} {' '.join(ports)}; pins {order}; Cell.ports {cell.ports}")
    assert subckt_name == name
    assert ports == order == cell.ports


def model_of(name, parameters):
    if name.startswith("decap_"):
        return tech.CAPACITORS["cap_mim_m3_1"]["model"]
    return tech.DEVICES[parameters["device"]]["model"]


@pytest.mark.parametrize("name", NAMES)
def test_spice_devices(built, name):
    cell, layout, pins, spice = views(built, name)
    _, _, devices = subckt(spice)
    parameters = cell.parameters
    print(f"{name}: {len(devices)} device lines")
    if name.startswith("res_"):
        resistor_devices(parameters, devices)
        return
    for line in devices:
        values = dict(field.upper().split("=", 1) for field in line if "=" in field)
        print(f"  {' '.join(line)}")
        assert model_of(name, parameters) in line
        assert float(values["W"]) == pytest.approx(parameters["w"])
        assert float(values["L"]) == pytest.approx(parameters["l"])
    nets = [tuple(line[1:5]) for line in devices]
    if name.startswith("pair_"):
        fingers = parameters["fingers"]
        print(f"  side 1: {nets.count(('d1', 'g1', 's', 'b'))}, side 2: {nets.count(('d2', 'g2', 's', 'b'))},"
              f" fingers {fingers}")
        assert nets.count(("d1", "g1", "s", "b")) == fingers
        assert nets.count(("d2", "g2", "s", "b")) == fingers
        assert len(nets) == 2 * fingers
    elif name.startswith("quad_"):
        fingers = parameters["fingers"]
        switches = [("ifp", "lop", "sp", "b"), ("ifn", "lon", "sp", "b"), ("ifp", "lon", "sn", "b"),
                    ("ifn", "lop", "sn", "b")]
        print(f"  M3 to M6: {[nets.count(switch) for switch in switches]}, fingers {fingers} a switch")
        assert [nets.count(switch) for switch in switches] == [fingers] * 4
        assert len(nets) == 4 * fingers
    elif name.startswith("mirror_"):
        ratio = parameters["ratio"]
        print(f"  reference: {nets.count(('in', 'in', 's', 'b'))}, outputs: {nets.count(('out', 'in', 's', 'b'))},"
              f" ratio {ratio}")
        assert nets.count(("in", "in", "s", "b")) == 1
        assert nets.count(("out", "in", "s", "b")) == ratio
        assert len(nets) == 1 + ratio
    elif name.startswith("ring_"):
        assert nets == []
    elif name.startswith("decap_"):
        units = parameters["columns"] * parameters["rows"]
        print(f"  units between top and bot: {len(devices)}, "
              f"{parameters['columns']} by {parameters['rows']} wanted")
        assert [tuple(line[1:3]) for line in devices] == [("top", "bot")] * units
    else:
        assert nets == [("d", "g", "s", "b")] * parameters["fingers"]


def resistor_devices(parameters, devices):
    """Units of each resistor with the kit's sized model, its L and mult, and no m"""
    model = "sky130_fd_pr__res_xhigh_po_" + f"{parameters['w']:.2f}".replace(".", "p")
    for line in devices:
        values = dict(field.upper().split("=", 1) for field in line if "=" in field)
        print(f"  {' '.join(line)}")
        assert line[4] == model
        assert line[3] == "b"
        assert float(values["L"]) == pytest.approx(parameters["l"])
        assert values["MULT"] == "1"
        assert "M" not in values and "W" not in values
    units, count = parameters["units"], parameters["resistors"]
    for number in range(1, count + 1):
        ends = {f"r{number}a", f"r{number}b"}
        mine = [line for line in devices if {line[1], line[2]} & ends or line[1].startswith(f"r{number}_")]
        print(f"  r{number}: {len(mine)} units, {parameters['connection']}")
        assert len(mine) == units
        if parameters["connection"] == "parallel":
            assert all({line[1], line[2]} == ends for line in mine)
        else:
            assert mine[0][1] == f"r{number}a" and mine[-1][2] == f"r{number}b"
    assert len(devices) == units * count


@pytest.mark.parametrize("name", NAMES)
def test_gds_one_top_cell_on_grid(built, name):
    cell, layout, pins, spice = views(built, name)
    tops = [top.name for top in layout.top_cells()]
    print(f"{name}: top cells {tops}, dbu {layout.dbu}")
    assert tops == [name]
    assert layout.dbu == pytest.approx(tech.DBU)
    top = layout.top_cells()[0]
    points = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            polygon = shape.polygon
            assert polygon is not None, f"shape {shape} is not a polygon"
            corners = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                corners += list(polygon.each_point_hole(hole))
            for point in corners:
                assert point.x % STEP == 0 and point.y % STEP == 0, \
                    f"{layout.get_info(index)}: point {point} is off the {tech.GRID} um grid"
            points += len(corners)
    print(f"  {points} polygon points, all on the {tech.GRID} um grid")
    assert points > 0
