"""Grid cells of the mixer's sizing"""

import json
import re
import tomllib
from pathlib import Path

import pytest

from cesprim import grid
from cesprim.sizing import cells, transient

ROOT = Path(__file__).resolve().parent.parent
GRID_FILE = ROOT / "grids" / "primitives.toml"
SIZING_FILE = ROOT / "data" / "sizing" / "mixer.toml"
CASES = Path(__file__).resolve().parent / "cases"
KNOWN_SIZING = CASES / "mixer_sizing.toml"
BENCH = ROOT / "benches" / "load_resistor.sp"
SIGNOFF_FILE = ROOT / "signoff" / "primitives.toml"

# cells of the known sizing, from the schematic's constants and the builders' name forms
KNOWN = {
    "rf_pair": "pair_cc2_n_w6p25_l1_f4",
    "switching_quad": "quad_n_w8_l0p5_f2",
    "load_array": "res_w2p85_l38_s2_n2",
    "tail_mirror": "mirror_n_w4_l2_r10",
    "bias_decap": "decap_w11_l11_c2_r2",
    "series_switch": "nfet5_w2_l0p5_f1",
    "pull_down": "nfet5_w1_l0p5_f1",
    "inverter_nmos": "nfet5_w1_l0p5_f1",
    "inverter_pmos": "pfet5_w2_l0p5_f1",
}
ROLES = list(KNOWN)


def sizing_file(folder, source=KNOWN_SIZING, **changes):
    """A copy of a sizing file with some fields set to other values"""
    lines = []
    for line in source.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in changes:
            line = f"{name} = {changes.pop(name)}"
        lines.append(line)
    assert not changes, f"fields not in {source}: {changes}"
    path = folder / "mixer.toml"
    path.write_text("\n".join(lines) + "\n")
    print(f"sizing {path}: {', '.join(line for line in lines if not line.startswith('#'))}")
    return path


def grid_without(folder, cell=None):
    """A copy of the grid that holds every known cell, with every entry of one cell left out

    A known cell that the committed grid lacks is added from its name, so
    that these tests judge the check alone; the committed grid has its own test.
    """
    entries = [(kind, row) for kind, rows in tomllib.loads(GRID_FILE.read_text()).items() for row in rows]
    present = {grid.name_of(kind, row) for kind, row in entries}
    for name in dict.fromkeys(KNOWN.values()):
        if name not in present:
            print(f"  adding {name}, which the committed grid lacks")
            entries.append(grid.parse(name))
    lines = []
    dropped = 0
    for kind, row in entries:
        if grid.name_of(kind, row) == cell:
            dropped += 1
            continue
        lines.append(f"[[{kind}]]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in row.items()]
        lines.append("")
    path = folder / "primitives.toml"
    path.write_text("\n".join(lines))
    print(f"grid {path}: {dropped} entry of {cell} left out")
    return path


def refused(match, folder, sizing=KNOWN_SIZING, grid_file=None):
    grid_file = grid_file or grid_without(folder)
    print(f"cells.check({sizing}, {grid_file}) must raise naming {match}")
    with pytest.raises(ValueError, match=match) as caught:
        cells.check(sizing, grid_file)
    print(f"  raised: {caught.value}")
    return str(caught.value)


def test_committed_sizing_cells_are_in_the_grid():
    found = cells.check(SIZING_FILE, GRID_FILE)
    for role, cell in found.items():
        print(f"  {role}: {cell}")
    assert list(found) == ROLES
    assert set(found.values()) <= set(grid.names(GRID_FILE))


def test_load_bench_and_rows_name_the_committed_load():
    load = cells.mixer_cells(transient.read_sizing(SIZING_FILE))["load_array"]
    bench = re.search(r"^xdut .* (\S+)$", BENCH.read_text(), re.MULTILINE | re.IGNORECASE).group(1)
    rows = {row["name"]: row.get("cell") for row in tomllib.loads(SIGNOFF_FILE.read_text())["spec"]}
    print(f"committed load {load}, bench {bench}, rows {rows['load_resistance']} and {rows['load_mismatch']}")
    assert bench == rows["load_resistance"] == rows["load_mismatch"] == load


def test_known_sizing_names_every_cell():
    found = cells.mixer_cells(transient.read_sizing(KNOWN_SIZING))
    for role, cell in found.items():
        print(f"  {role}: {cell}, expected {KNOWN[role]}")
    assert found == KNOWN


def test_known_sizing_cells_are_in_the_grid():
    assert cells.check(KNOWN_SIZING, GRID_FILE) == KNOWN


def test_grid_copy_with_every_cell_passes(tmp_path):
    assert cells.check(KNOWN_SIZING, grid_without(tmp_path)) == KNOWN


@pytest.mark.parametrize("role", ROLES)
def test_grid_without_a_cell_fails_naming_it(tmp_path, role):
    cell = KNOWN[role]
    message = refused(cell, tmp_path, grid_file=grid_without(tmp_path, cell))
    sharing = [other for other in ROLES if KNOWN[other] == cell]
    assert all(f"{cell} ({other})" in message for other in sharing)
    assert not any(KNOWN[other] in message for other in ROLES if other not in sharing)


@pytest.mark.parametrize("changes, cell", [
    ({"load_length": 76.01}, "res_w2p85_l38p005_s2_n2"),
    ({"load_length": 75.99}, "res_w2p85_l37p995_s2_n2"),
    ({"pair_width": 50.04}, "pair_cc2_n_w6p255_l1_f4"),
    ({"pair_width": 49.96}, "pair_cc2_n_w6p245_l1_f4"),
    ({"pair_length": 1.005}, "pair_cc2_n_w6p25_l1p005_f4"),
    ({"switch_width": 16.01}, "quad_n_w8p005_l0p5_f2"),
    ({"switch_fingers": 4}, "quad_n_w4_l0p5_f4"),
], ids=["load_longer", "load_shorter", "pair_wider", "pair_narrower", "pair_longer", "switch_wider",
        "switch_four_fingers"])
def test_sizing_one_step_off_the_grid_cell_fails(tmp_path, changes, cell):
    message = refused(cell, tmp_path, sizing=sizing_file(tmp_path, **changes))
    assert message.count("(") == 1


@pytest.mark.parametrize("changes, match", [
    ({"load_length": 76.005}, "load_length / 2: 38.0025 um is off the"),
    ({"pair_width": 50.02}, "pair_fingers: finger width 50.02 / 8: 6.2525 um is off the"),
    ({"pair_fingers": 9}, "pair_fingers: 9 fingers do not split evenly"),
    ({"pair_fingers": 10}, "fingers: style cc2"),
    ({"switch_width": 16.005}, "switch_fingers: finger width"),
], ids=["load_half_off_grid", "pair_finger_off_grid", "pair_odd_total", "pair_five_a_side", "switch_off_grid"])
def test_sizing_that_no_cell_can_draw_fails(tmp_path, changes, match):
    refused(match, tmp_path, sizing=sizing_file(tmp_path, **changes))


def test_missing_sizing_fails(tmp_path):
    refused("cannot read the sizing", tmp_path, sizing=tmp_path / "absent.toml")


@pytest.mark.parametrize("text, match", [
    (b"pair_width = = 50\n", "cannot read the sizing"),
    (b"", "missing pair_width"),
    (b"\0\0garbled", "cannot read the sizing"),
    (b"\xff\xfe pair_width = 50\n", "mixer.toml: cannot read the sizing"),
    (b"pair_width = \"fifty\"\n", "missing pair_length"),
], ids=["broken_toml", "empty", "nul", "no_utf8", "text_value"])
def test_garbled_sizing_fails(tmp_path, text, match):
    path = tmp_path / "mixer.toml"
    path.write_bytes(text)
    refused(match, tmp_path, sizing=path)


def test_sizing_without_a_field_fails(tmp_path):
    path = tmp_path / "mixer.toml"
    path.write_text("".join(line + "\n" for line in KNOWN_SIZING.read_text().splitlines()
                            if not line.startswith("load_length")))
    refused("missing load_length", tmp_path, sizing=path)


def test_missing_grid_fails(tmp_path):
    refused("does not exist", tmp_path, grid_file=tmp_path / "absent.toml")


@pytest.mark.parametrize("units, expected", [(1, (1, 1)), (4, (2, 2)), (9, (3, 3))])
def test_decap_units_make_a_square(units, expected):
    print(f"{units} decap units: {cells.decap_grid(units)}")
    assert cells.decap_grid(units) == expected


@pytest.mark.parametrize("units", [0, 2, 5, 8])
def test_decap_units_of_no_square_fail(units):
    with pytest.raises(ValueError, match="no square") as caught:
        cells.decap_grid(units)
    print(f"{units} decap units: {caught.value}")
