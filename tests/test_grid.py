"""Size grid"""

import shutil
from pathlib import Path

import pytest

from cesprim import cli, config, grid, tech

ROOT = Path(__file__).resolve().parent.parent
GRID_FILE = ROOT / "grids" / "primitives.toml"
CELLS_FILE = ROOT / "signoff" / "primitives.cells.toml"
CASES = Path(__file__).resolve().parent / "cases"
DEVICES = {"nfet_g5v0d10v5", "pfet_g5v0d10v5"}


def refused(reader, path, match="grid"):
    print(f"grid.{reader}({path.name}) must raise naming {match}")
    with pytest.raises(ValueError, match=match) as caught:
        getattr(grid, reader)(path)
    print(f"  raised: {caught.value}")


def test_cells_toml_matches_committed():
    print(f"config.cells_toml() against {CELLS_FILE}")
    assert config.cells_toml() == CELLS_FILE.read_text()


def test_cli_config_check_passes():
    before = CELLS_FILE.read_text()
    print("cesprim config --check")
    assert cli.main(["config", "--check"]) == 0
    assert CELLS_FILE.read_text() == before


def test_changed_grid_fails_config_check(tmp_path):
    changed = tmp_path / "primitives.toml"
    shutil.copy(GRID_FILE, changed)
    with changed.open("a") as stream:
        stream.write('\n[[ring]]\nkind = "substrate"\nwidth = 5\nheight = 5\n')
    added = sorted(set(grid.names(changed)) - set(grid.names(GRID_FILE)))
    print(f"grid with one more entry: {added}")
    assert added == ["ring_p_w5_h5"]
    assert "ring_p_w5_h5" not in CELLS_FILE.read_text()

    before = CELLS_FILE.read_text()
    print(f"cesprim config --check --grid {changed}")
    assert cli.main(["config", "--check", "--grid", str(changed)]) == 1
    assert CELLS_FILE.read_text() == before


def test_grid_holds_the_sizes():
    entries = grid.read_grid(GRID_FILE)
    for kind, parameters in entries:
        print(f"  {kind}: {parameters}")
    devices = [p for kind, p in entries if kind == "device"]
    pairs = [p for kind, p in entries if kind == "pair"]
    rings = [p for kind, p in entries if kind == "ring"]
    mirrors = [p for kind, p in entries if kind == "mirror"]
    print(f"mirrors: {mirrors}")
    assert {"device": "nfet_g5v0d10v5", "w": 4, "l": 2, "ratio": 10} in mirrors
    assert {p["ratio"] for p in mirrors} >= {1, 4, 10}
    assert any(p["device"] == "pfet_g5v0d10v5" for p in mirrors)
    print(f"{len(devices)} devices, {len(pairs)} pairs, {len(rings)} rings")

    # check the device and pair sizes
    assert len({(p["w"], p["l"], p["fingers"]) for p in devices}) >= 3
    singles = [p for p in devices if p["fingers"] == 1 and p["device"] == "nfet_g5v0d10v5"]
    print(f"single-finger devices: {singles}")
    assert any(p["w"] == 0.42 and p["l"] == 0.5 for p in singles)
    assert any(p["w"] * p["l"] >= 25 for p in singles)
    assert {p["device"] for p in devices + pairs} == DEVICES
    assert len({(p["w"], p["l"], p["fingers"]) for p in devices if p["device"] == "pfet_g5v0d10v5"}) >= 3
    assert {p["kind"] for p in rings} == {"substrate", "nwell"}
    assert len({(p["w"], p["l"], p["fingers"]) for p in pairs}) >= 3
    assert any(p["l"] == 0.5 for p in pairs)
    assert any(p["w"] == 0.42 for p in pairs)
    assert any(p["w"] == 5 and p["l"] == 1 and p["fingers"] == 4 and p["style"] == "cc2" for p in pairs)

    # check every style at three sizes, the shortest and narrowest among them
    for style in ("cc2", "cc1", "id"):
        sizes = {(p["w"], p["l"], p["fingers"]) for p in pairs
                 if p["style"] == style and p["device"] == "nfet_g5v0d10v5"}
        print(f"style {style}: sizes {sorted(sizes)}")
        assert len(sizes) >= 3
        assert any(w == 0.42 for w, l, count in sizes)
        assert any(l == 0.5 for w, l, count in sizes)
    assert len(rings) >= 1

    # check the resistor arrays, the mixer's load among them
    arrays = [p for kind, p in entries if kind == "resistors"]
    print(f"resistor arrays: {arrays}")
    assert len({(p["w"], p["l"], p["units"], p["connection"], p["resistors"]) for p in arrays}) >= 3
    assert any(p["w"] == 0.35 for p in arrays)
    assert {p["connection"] for p in arrays} == {"series", "parallel"}
    load = {"w": 2.85, "l": 38, "units": 2, "connection": "series", "resistors": 2}
    assert load in arrays
    print(f"mixer load: {load['w'] * load['l'] * load['units']:.2f} um2 a resistor")
    assert load["w"] * load["l"] * load["units"] >= 34


def test_grid_holds_the_decaps():
    decaps = [p for kind, p in grid.read_grid(GRID_FILE) if kind == "decap"]
    for parameters in decaps:
        print(f"  decap: {parameters}")
    sizes = {(p["w"], p["l"], p["columns"], p["rows"]) for p in decaps}
    print(f"{len(sizes)} decap sizes")
    assert len(sizes) >= 3

    # check the mixer's bias decap, the smallest unit and a rectangular one
    assert (11, 11, 2, 2) in sizes
    assert any(w == tech.rule("capm.1") and l == tech.rule("capm.1") for w, l, _, _ in sizes)
    assert any(w != l for w, l, _, _ in sizes)
    assert any(columns != rows for _, _, columns, rows in sizes)


def test_grid_holds_the_quads():
    entries = grid.read_grid(GRID_FILE)
    kinds = [kind for kind, _ in entries]
    quads = [p for kind, p in entries if kind == "quad"]
    for parameters in quads:
        print(f"  quad: {parameters}")

    # check the mixer's quad first, then the smallest and one of four fingers a switch
    assert quads[0] == {"device": "nfet_g5v0d10v5", "w": 8, "l": 0.5, "fingers": 2}
    assert {"device": "nfet_g5v0d10v5", "w": 0.42, "l": 0.5, "fingers": 2} in quads
    assert any(p["fingers"] == 4 for p in quads)
    assert all(p["fingers"] % 2 == 0 for p in quads)

    # check that the quads follow the pairs
    print(f"quads stand at entries {[index for index, kind in enumerate(kinds) if kind == 'quad']}")
    assert kinds.index("quad") == len(kinds) - kinds[::-1].index("pair")
    assert grid.names(GRID_FILE)[kinds.index("quad")] == "quad_n_w8_l0p5_f2"


@pytest.mark.parametrize("text, words", [
    ('[[quad]]\ndevice = "nfet_g5v0d10v5"\nw = 8\nl = 0.5\nfingers = 3\n', ["entry 1 of [[quad]]", "fingers"]),
    ('[[quad]]\ndevice = "nfet_g5v0d10v5"\nw = 0.415\nl = 0.5\nfingers = 2\n', ["entry 1 of [[quad]]", "difftap.2"]),
    ('[[quad]]\ndevice = "nfet_g5v0d10v5"\nw = 8\nl = 0.5\n', ["entry 1 of [[quad]]", "lacks fingers"]),
    ('[[quad]]\ndevice = "nfet_g5v0d10v5"\nw = 8\nl = 0.5\nfingers = 2\nstyle = "cc2"\n',
     ["entry 1 of [[quad]]", "unknown parameters style"]),
], ids=["odd fingers", "narrow", "no fingers", "a pair's style"])
def test_wrong_quad_entry_raises(tmp_path, text, words):
    path = tmp_path / "quad.toml"
    path.write_text(text)
    print(f"grid.read_grid must name {words}")
    with pytest.raises(ValueError) as caught:
        grid.read_grid(path)
    print(f"  raised: {caught.value}")
    assert all(word in str(caught.value) for word in words)


def test_missing_grid_raises(tmp_path):
    path = tmp_path / "missing.toml"
    refused("read_grid", path)


def test_garbled_grid_raises():
    path = CASES / "garbled_grid.toml"
    assert path.is_file()
    refused("read_grid", path)


def test_unknown_entry_kind_raises(tmp_path):
    path = tmp_path / "unknown.toml"
    path.write_text('[[mosfet]]\ndevice = "nfet_g5v0d10v5"\nw = 5\nl = 1\nfingers = 4\n')
    refused("read_grid", path)


def test_empty_grid_raises(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("# no cells\n")
    refused("read_grid", path)


def test_cli_refuses_bad_grid(tmp_path):
    out = tmp_path / "out"
    for path in (tmp_path / "missing.toml", CASES / "garbled_grid.toml"):
        print(f"cesprim build primitives --grid {path.name} must exit 2 and write nothing")
        assert cli.main(["build", "primitives", "--grid", str(path), "--out", str(out)]) == 2
        assert not out.exists()


BAD_ENTRIES = [
    pytest.param('[[mosfet]]\nw = 5\nl = 1\nfingers = 4\n', id="unknown kind"),
    pytest.param('device = 5\n', id="kind not a list"),
    pytest.param('device = [1, 2]\n', id="rows not tables"),
    pytest.param('[[device]]\ndevice = "nfet_g5v0d10v5"\nw = 5\nl = 1\nfingers = 4\ncolour = "red"\n',
                 id="unknown parameter"),
    pytest.param('[[device]]\ndevice = "nfet_g5v0d10v5"\nw = 5\nfingers = 4\n',
                 id="missing size"),
]


@pytest.mark.parametrize("reader", ["cells", "names"])
@pytest.mark.parametrize("text", BAD_ENTRIES)
def test_bad_grid_entry_raises(tmp_path, text, reader):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    print(f"entry {text.strip()!r}")
    refused(reader, path)


def test_binary_grid_raises(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00\x89PNG\r\n")
    refused("read_grid", path)


def test_unknown_device_in_grid_is_named(tmp_path):
    path = tmp_path / "unknown_device.toml"
    path.write_text('[[device]]\ndevice = "nfet_01v8"\nw = 5\nl = 1\nfingers = 4\n')
    refused("names", path, match="device")
    print("cesprim config --check on it must exit 2")
    assert cli.main(["config", "--check", "--grid", str(path), "--output", str(tmp_path / "out.toml")]) == 2


BAD_VALUES = [
    pytest.param("grid_wide.toml", ["entry 3 of [[pair]]", "w: 'wide'"], id="width_not_a_number"),
    pytest.param("grid_unknown_device.toml", ["entry 3 of [[device]]", "nfet_01v8"], id="unknown_device"),
    pytest.param("grid_unknown_style.toml", ["entry 2 of [[pair]]", "style", "abab"], id="unknown_style"),
    pytest.param("grid_unknown_ring_kind.toml", ["entry 2 of [[ring]]", "kind", "deepnwell"], id="unknown_ring_kind"),
    pytest.param("grid_unknown_connection.toml", ["entry 1 of [[resistors]]", "connection", "mixed"],
                 id="unknown_connection"),
    pytest.param("grid_odd_fingers.toml", ["entry 1 of [[pair]]", "fingers"], id="odd_fingers"),
    pytest.param("grid_kind_list.toml", ["entry 1 of [[ring]]", "kind", "is not a name"], id="kind_not_a_name"),
]


@pytest.mark.parametrize("case, words", BAD_VALUES)
def test_bad_value_named_by_its_entry(case, words):
    path = CASES / case
    print(f"grid.read_grid({case}) must name {words}")
    with pytest.raises(ValueError) as caught:
        grid.read_grid(path)
    message = str(caught.value)
    print(f"  raised: {message}")
    assert message.startswith("grid: ")
    assert str(path) in message
    for word in words:
        assert word in message


def test_rule_broken_at_build_named_by_its_entry():
    path = CASES / "grid_small_ring.toml"
    print(f"grid.cells({path.name}) must name the second ring and difftap.3")
    with pytest.raises(ValueError) as caught:
        grid.cells(path)
    message = str(caught.value)
    print(f"  raised: {message}")
    assert "entry 2 of [[ring]]" in message and "ring_n_w0p265_h10" in message and "difftap.3" in message


@pytest.mark.parametrize("case", [param.values[0] for param in BAD_VALUES] + ["grid_small_ring.toml"])
def test_cli_build_of_a_bad_grid_writes_nothing(case, tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    print(f"cesprim build primitives --grid {case} --out {out}")
    code = cli.main(["build", "primitives", "--grid", str(CASES / case), "--out", str(out)])
    captured = capsys.readouterr()
    print(f"  exit {code}: {captured.err.strip()}")
    assert code == 2
    assert "entry " in captured.err
    assert sorted(path.name for path in out.iterdir()) == []


@pytest.mark.parametrize("case", [param.values[0] for param in BAD_VALUES])
def test_cli_config_of_a_bad_grid_names_the_entry(case, tmp_path, capsys):
    output = tmp_path / "cells.toml"
    print(f"cesprim config --grid {case} --output {output}")
    code = cli.main(["config", "--grid", str(CASES / case), "--output", str(output)])
    error = capsys.readouterr().err
    print(f"  exit {code}: {error.strip()}")
    assert code == 2 and "entry " in error
    assert not output.exists()


def test_good_grid_still_builds_every_cell(tmp_path, capsys):
    out = tmp_path / "out"
    print(f"cesprim build primitives --out {out}")
    assert cli.main(["build", "primitives", "--out", str(out)]) == 0
    names = grid.names(GRID_FILE)
    written = {path.name for path in out.iterdir()}
    print(f"  {len(names)} cells, {len(written)} files")
    assert written == {f"{name}{suffix}" for name in names for suffix in (".gds", ".spice", ".pins.json")}
