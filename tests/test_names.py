"""Cell names"""

import itertools
from pathlib import Path

import pytest

from cesprim import cli, grid
from cesprim.devices import mos
from cesprim.primitives import decap, pair, resistors, ring

GRID_FILE = Path(__file__).resolve().parent.parent / "grids" / "primitives.toml"
DEVICE = "nfet_g5v0d10v5"

KNOWN = [
    ("pair_cc2_n_w5_l1_f4", "pair", {"style": "cc2", "device": DEVICE, "w": 5, "l": 1, "fingers": 4}),
    ("nfet5_w0p42_l0p5_f2", "device", {"device": DEVICE, "w": 0.42, "l": 0.5, "fingers": 2}),
    ("ring_p_w10_h10", "ring", {"kind": "substrate", "width": 10, "height": 10}),
    ("nfet5_w1p25_l0p75_f3", "device", {"device": DEVICE, "w": 1.25, "l": 0.75, "fingers": 3}),
    ("pair_cc2_n_w1p25_l0p75_f2", "pair", {"style": "cc2", "device": DEVICE, "w": 1.25, "l": 0.75,
                                           "fingers": 2}),
    ("ring_p_w2p5_h0p75", "ring", {"kind": "substrate", "width": 2.5, "height": 0.75}),
    ("pfet5_w5_l1_f4", "device", {"device": "pfet_g5v0d10v5", "w": 5, "l": 1, "fingers": 4}),
    ("pair_cc2_p_w2_l0p5_f4", "pair", {"style": "cc2", "device": "pfet_g5v0d10v5", "w": 2, "l": 0.5,
                                       "fingers": 4}),
    ("ring_n_w10_h10", "ring", {"kind": "nwell", "width": 10, "height": 10}),
    ("mirror_n_w4_l2_r10", "mirror", {"device": DEVICE, "w": 4, "l": 2, "ratio": 10}),
    ("mirror_p_w0p42_l0p5_r1", "mirror", {"device": "pfet_g5v0d10v5", "w": 0.42, "l": 0.5, "ratio": 1}),
    ("pair_cc1_n_w5_l1_f4", "pair", {"style": "cc1", "device": DEVICE, "w": 5, "l": 1, "fingers": 4}),
    ("pair_id_n_w0p42_l0p5_f2", "pair", {"style": "id", "device": DEVICE, "w": 0.42, "l": 0.5,
                                         "fingers": 2}),
    ("decap_w11_l11_c2_r2", "decap", {"w": 11, "l": 11, "columns": 2, "rows": 2}),
    ("decap_w2p5_l1p25_c3_r1", "decap", {"w": 2.5, "l": 1.25, "columns": 3, "rows": 1}),
    ("decap_w1_l1_c1_r12", "decap", {"w": 1, "l": 1, "columns": 1, "rows": 12}),
    ("res_w1p41_l14p86_s2_n2", "resistors", {"w": 1.41, "l": 14.86, "units": 2, "connection": "series",
                                             "resistors": 2}),
    ("res_w0p35_l0p51_p2_n3", "resistors", {"w": 0.35, "l": 0.51, "units": 2, "connection": "parallel",
                                            "resistors": 3}),
    ("res_w5p73_l120_s1_n1", "resistors", {"w": 5.73, "l": 120, "units": 1, "connection": "series",
                                           "resistors": 1}),
]


@pytest.mark.parametrize("name, kind, parameters", KNOWN, ids=[entry[0] for entry in KNOWN])
def test_name_encodes_parameters(name, kind, parameters):
    print(f"{kind} {parameters} is named {name}")
    assert grid.name_of(kind, parameters) == name
    assert grid.parse(name) == (kind, parameters)
    cell = grid.BUILDERS[kind](**parameters)
    print(f"  built {cell.name}")
    assert cell.name == name


def grid_entries():
    return [(grid.name_of(kind, parameters), kind, parameters)
            for kind, parameters in grid.read_grid(GRID_FILE)]


@pytest.mark.parametrize("name, kind, parameters", grid_entries(), ids=[e[0] for e in grid_entries()])
def test_grid_names_round_trip(name, kind, parameters):
    print(f"grid entry {kind} {parameters} -> {name}")
    parsed_kind, parsed = grid.parse(name)
    assert parsed_kind == kind
    assert parsed == parameters
    cell = grid.build(name)
    print(f"  grid.build({name}) gives {cell.name} with {cell.parameters}")
    assert cell.name == name
    for key, value in parameters.items():
        assert cell.parameters[key] == value


@pytest.mark.parametrize("name", ["pair_cc2_n_w5p0_l1_f4", "nfet5_w05_l1_f4", "pair_cc2_n_w5_l1_f04",
                                  "ring_p_w10p00_h10", "nfet5_w0p420_l0p5_f2", "decap_w11p0_l11_c2_r2",
                                  "decap_w11_l11_c02_r2", "decap_w11_l011_c2_r2", "res_w1p410_l14p86_s2_n2",
                                  "res_w1p41_l14p86_s02_n2", "res_w1p41_l14p86_s2_n02"])
def test_non_canonical_name_refused(name):
    print(f"grid.build({name}) must refuse the name")
    with pytest.raises(ValueError, match="name") as caught:
        grid.build(name)
    print(f"  raised: {caught.value}")


@pytest.mark.parametrize("name", ["", "pair", "pfet3_w5_l1_f4", "pair_cc2_x_w5_l1_f4", "ring_x_w10_h10",
                                  "nfet5_w5_l1", "nfet5_w-5_l1_f4", "nfet5_w5.0_l1_f4", "decap_w11_l11_c2",
                                  "decap_n_w11_l11_c2_r2", "decap_w11_l11_r2_c2", "decap_w11_c2_r2",
                                  "res_w1p41_l14p86_q2_n2", "res_w1p41_l14p86_s2", "res_w1p41_s2_n2"])
def test_unknown_name_refused(name):
    print(f"grid.parse({name!r}) must refuse")
    with pytest.raises(ValueError, match="name") as caught:
        grid.parse(name)
    print(f"  raised: {caught.value}")


def test_unequal_parameters_give_unequal_names():
    sizes = [0.42, 0.5, 0.55, 1.2, 1.25, 5, 5.5, 12.5, 20, 55]
    fingers = [1, 2, 11, 12]
    names = {}
    for w, l, count in itertools.product(sizes, sizes[1:], fingers):
        for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
            names[("device", device, w, l, count)] = mos.name_of(device, w, l, count)
        if count % 2 == 0:
            for style in pair.STYLES:
                names[("pair", style, w, l, count)] = pair.name_of(style, DEVICE, w, l, count)
    for width, height in itertools.product(sizes, sizes):
        for kind in ("substrate", "nwell"):
            names[("ring", kind, width, height)] = ring.name_of(kind, width, height)
        for columns, rows in itertools.product(fingers, fingers):
            names[("decap", width, height, columns, rows)] = decap.name_of(width, height, columns, rows)
    widths = [0.35, 0.69, 1.41, 2.85, 5.73]
    for w, l, units, count, connection in itertools.product(widths, sizes, [1, 2, 12], [1, 2, 3, 12],
                                                            resistors.CONNECTIONS):
        if count == 1 or units % 2 == 0:
            names[("resistors", w, l, units, connection, count)] = resistors.name_of(w, l, units, connection,
                                                                                      count)
    print(f"{len(names)} parameter sets, {len(set(names.values()))} names")
    assert len(set(names.values())) == len(names)


@pytest.mark.parametrize("kind, form, example", grid.forms(), ids=[entry[0] for entry in grid.forms()])
def test_each_name_form_example_builds(kind, form, example):
    print(f"{kind}: {form}, for example {example}")
    parsed_kind, parameters = grid.parse(example)
    assert parsed_kind == kind
    assert grid.build(example).name == example


LABELS = ["device", "pair", "mirror", "ring", "decap", "resistor array"]


def test_misspelt_name_lists_the_name_forms(tmp_path, capsys):
    out = tmp_path / "out"
    print(f"cesprim build pari_cc2_n_w5_l1_f4 --out {out}")
    code = cli.main(["build", "pari_cc2_n_w5_l1_f4", "--out", str(out)])
    error = capsys.readouterr().err
    print(f"  exit {code}:\n{error}")
    assert code == 2
    assert not out.exists()
    assert "'pari_cc2_n_w5_l1_f4' is not a cell name" in error
    for label, (kind, form, example) in zip(LABELS, grid.forms()):
        line = next((line for line in error.splitlines() if line.strip().startswith(label + " ")), "")
        print(f"  {kind}: {line.strip()}")
        assert form in line and example in line, f"no line for the {label} form"
    assert "p for a decimal point" in error
