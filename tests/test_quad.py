"""Switching quad"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from cesprim import grid, tech
from cesprim.primitives.quad import PORTS, name_of, pattern, quad

ROOT = Path(__file__).resolve().parent.parent
QUADS = [parameters for kind, parameters in grid.read_grid(ROOT / "grids" / "primitives.toml") if kind == "quad"]
MIXER = {"device": "nfet_g5v0d10v5", "w": 8, "l": 0.5, "fingers": 2}

# pin layer of each port
LAYERS = {"lop": "met1", "lon": "met1", "sp": "met2", "sn": "met2", "ifp": "met2", "ifn": "met2", "b": "met1"}

# drain, gate and source of each switch
SWITCHES = {"M3": ("ifp", "lop", "sp"), "M4": ("ifn", "lon", "sp"), "M5": ("ifp", "lon", "sn"),
            "M6": ("ifn", "lop", "sn")}


def instances(spice):
    """Drain, gate, source, bulk and size of each instance line"""
    found = []
    for line in spice.splitlines():
        if line.upper().startswith("X"):
            words = line.split()
            found.append((tuple(words[1:5]), words[5], words[6:]))
    return found


def test_mixer_quad_name():
    name = name_of("nfet_g5v0d10v5", 8, 0.5, 2)
    print(f"the mixer's quad is named {name}")
    assert name == "quad_n_w8_l0p5_f2"
    assert quad(**MIXER).name == name
    assert grid.parse(name) == ("quad", MIXER)
    assert name_of("pfet_g5v0d10v5", 2, 1, 4) == "quad_p_w2_l1_f4"


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_rows_are_abba_over_baab(fingers):
    rows = pattern(fingers)
    print(f"{fingers} fingers a switch: {rows}")
    assert rows[0] == ("ABBA" * fingers)[:2 * fingers]
    assert rows[1] == rows[0].translate(str.maketrans("AB", "BA"))


@pytest.mark.parametrize("fingers", [1, 3, 5, 0, -2, 2.0, "2", True])
def test_odd_or_wrong_fingers_refused(fingers):
    print(f"quad(fingers={fingers!r}) must refuse")
    with pytest.raises(ValueError, match="fingers") as caught:
        quad(**{**MIXER, "fingers": fingers})
    print(f"  raised: {caught.value}")


@pytest.mark.parametrize("change, rule", [
    pytest.param({"w": 0.415}, "difftap.2", id="w under difftap.2"),
    pytest.param({"l": 0.495}, "hvpoly.13", id="l under hvpoly.13"),
    pytest.param({"w": 100.005}, "w: 100.005 um is over the model's range", id="w over the model"),
    pytest.param({"l": 0.5025}, "off the 0.005 um grid", id="l off the grid"),
    pytest.param({"device": "nfet_01v8"}, "unknown device", id="unknown device"),
    pytest.param({"kit": "nokit"}, "unknown kit", id="unknown kit"),
])
def test_size_breaking_a_rule_refused(change, rule):
    print(f"quad({change}) must refuse naming {rule}")
    with pytest.raises(ValueError) as caught:
        quad(**{**MIXER, **change})
    print(f"  raised: {caught.value}")
    assert rule in str(caught.value)


def test_grid_refuses_an_odd_quad(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text('[[quad]]\ndevice = "nfet_g5v0d10v5"\nw = 8\nl = 0.5\nfingers = 3\n')
    print("grid.read_grid with a quad of 3 fingers a switch must refuse")
    with pytest.raises(ValueError, match=r"entry 1 of \[\[quad\]\].*fingers") as caught:
        grid.read_grid(path)
    print(f"  raised: {caught.value}")


@pytest.mark.parametrize("parameters", QUADS, ids=[grid.name_of("quad", p) for p in QUADS])
def test_pins_present(tmp_path, parameters):
    cell = quad(**parameters)
    gds = cell.write(tmp_path)
    print(f"built {cell.name}, pins {[pin['name'] for pin in cell.pins]}")
    assert cell.ports == PORTS == ["lop", "lon", "sp", "sn", "ifp", "ifn", "b"]
    for pin in cell.pins:
        assert [shape["layer"] for shape in pin["shapes"]] == [LAYERS[pin["name"]]]

    # read each port's label back from the GDS, on its metal's label layer
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for port, metal in LAYERS.items():
        index = layout.find_layer(*tech.LAYERS[f"{metal}_label"])
        texts = [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
        print(f"  {metal}_label holds {port}: {port in texts}")
        assert texts.count(port) == 1


@pytest.mark.parametrize("parameters", QUADS, ids=[grid.name_of("quad", p) for p in QUADS])
def test_spice_holds_one_instance_a_finger(parameters):
    cell = quad(**parameters)
    found = instances(cell.spice)
    print(f"{cell.name}: {len(found)} instances")
    assert re.search(rf"^\.subckt {cell.name} lop lon sp sn ifp ifn b$", cell.spice, re.MULTILINE)
    assert len(found) == 4 * parameters["fingers"]
    size = [f"W={parameters['w']:g}", f"L={parameters['l']:g}"]
    for switch, (drain, gate, source) in SWITCHES.items():
        count = sum(terminals == (drain, gate, source, "b") for terminals, _, _ in found)
        print(f"  {switch}: {count} fingers on d {drain}, g {gate}, s {source}")
        assert count == parameters["fingers"]
    assert all(model == "sky130_fd_pr__nfet_g5v0d10v5" and words == size for _, model, words in found)
    assert "m=" not in cell.spice.lower()


def test_lo_nets_are_images_under_a_half_turn():
    cell = quad(**MIXER)
    box = cell.cell.bbox()
    turn = db.Trans(db.Trans.R180, box.left + box.right, box.bottom + box.top)
    pins = {pin["name"]: db.Box(*(int(round(value / tech.DBU)) for value in pin["shapes"][0]["box"]))
            for pin in cell.pins}
    for first, second in (("lop", "lon"), ("sp", "sn")):
        turned = pins[first].transformed(turn)
        print(f"{first} at {pins[first]} turns to {turned}, {second} at {pins[second]}")
        assert turned == pins[second]

    # turn every layer but the drains' metal 2 and the labels, which the half turn does not map
    for name in ("diff", "poly", "licon", "li", "mcon", "met1", "nsdm", "hvntm", "tap", "psdm"):
        index = cell.layout.find_layer(*tech.LAYERS[name])
        shapes = db.Region(cell.cell.shapes(index))
        print(f"  {name}: {shapes.count()} polygons")
        assert (shapes ^ shapes.transformed(turn)).is_empty(), f"{name} is not its own image"

