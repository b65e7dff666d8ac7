"""Bad input"""

import re

import pytest

from cesprim import cli
from cesprim.devices.mos import mos
from cesprim.primitives.decap import decap
from cesprim.primitives.mirror import mirror
from cesprim.primitives.pair import pair
from cesprim.primitives.resistors import resistor_array
from cesprim.primitives.ring import ring

BUILDERS = {"mos": mos, "pair": pair, "mirror": mirror, "ring": ring, "decap": decap,
            "resistors": resistor_array}


def named(words, message):
    return all(re.search(rf"(?<![\w.]){re.escape(word)}(?![\w])", message) for word in words)


def refuse(builder, parameters, words):
    print(f"{builder}({parameters}) must raise naming {words}")
    with pytest.raises(ValueError) as caught:
        BUILDERS[builder](**parameters)
    message = str(caught.value)
    print(f"  raised: {message}")
    assert named(words, message), f"'{message}' does not name {words}"


def accept(builder, parameters):
    print(f"{builder}({parameters}) must build")
    cell = BUILDERS[builder](**parameters)
    print(f"  built {cell.name}")
    assert cell.name


BAD_SIZES = [
    ({"w": 0.415}, ["difftap.2"]),
    ({"l": 0.495}, ["hvpoly.13"]),
    ({"w": 0.423}, ["grid", "w"]),
    ({"l": 1.001}, ["grid", "l"]),
    ({"l": 20.005}, ["l"]),
    ({"w": 100.005}, ["w"]),
    ({"fingers": 0}, ["fingers"]),
    ({"fingers": -1}, ["fingers"]),
    ({"fingers": 2.5}, ["fingers"]),
    ({"fingers": True}, ["fingers"]),
    ({"device": "nfet_01v8"}, ["device"]),
    ({"kit": "nokit"}, ["kit"]),
]


@pytest.mark.parametrize("builder", ["mos", "pair"])
@pytest.mark.parametrize("parameters, words", BAD_SIZES)
def test_bad_transistor_input_raises(builder, parameters, words):
    refuse(builder, parameters, words)


@pytest.mark.parametrize("builder", ["mos", "pair"])
@pytest.mark.parametrize("parameters, words", [({"w": 0.415}, ["difftap.2"]), ({"l": 0.495}, ["hvpoly.13"]),
                                               ({"kit": "nokit"}, ["kit"])])
def test_bad_pmos_input_raises(builder, parameters, words):
    refuse(builder, {"device": "pfet_g5v0d10v5", **parameters}, words)


@pytest.mark.parametrize("builder", ["mos", "pair"])
@pytest.mark.parametrize("parameters", [{"w": 0.42}, {"l": 0.5}, {"w": 0.42, "l": 0.5, "fingers": 2},
                                        {"device": "pfet_g5v0d10v5", "w": 0.42, "l": 0.5, "fingers": 2}])
def test_smallest_sizes_build(builder, parameters):
    accept(builder, parameters)


@pytest.mark.parametrize("parameters", [{"l": 20.0, "fingers": 1}, {"w": 100.0, "fingers": 1}])
def test_largest_sizes_build(parameters):
    accept("mos", parameters)


@pytest.mark.parametrize("style", ["cc2", "cc1", "id"])
@pytest.mark.parametrize("fingers", [3, 1, 5])
def test_odd_fingers_raise_naming_style_and_count(style, fingers, tmp_path):
    refuse("pair", {"style": style, "fingers": fingers}, [style, str(fingers)])
    name = f"pair_{style}_n_w5_l1_f{fingers}"
    out = tmp_path / "out"
    print(f"cesprim build {name} must exit 2 and write nothing")
    assert cli.main(["build", name, "--out", str(out)]) == 2
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("style", ["cc2", "cc1", "id"])
@pytest.mark.parametrize("fingers", [2, 6])
def test_even_fingers_build_in_every_style(style, fingers):
    accept("pair", {"style": style, "fingers": fingers, "w": 0.42, "l": 0.5})


def test_unknown_style_raises():
    refuse("pair", {"style": "abab"}, ["style"])


BAD_RINGS = [
    ({"width": 0.265}, ["difftap.3"]),
    ({"height": 0.265}, ["difftap.3"]),
    ({"width": 0.3, "height": 0.45}, ["m1.7"]),
    ({"width": 0.273}, ["grid", "width"]),
    ({"height": 10.002}, ["grid", "height"]),
    ({"kit": "nokit"}, ["kit"]),
    ({"kind": "deepnwell"}, ["kind"]),
    ({"kind": "nwell", "width": 0.265}, ["difftap.3"]),
]


@pytest.mark.parametrize("parameters, words", BAD_RINGS)
def test_bad_ring_input_raises(parameters, words):
    refuse("ring", parameters, words)


@pytest.mark.parametrize("parameters", [{"width": 0.27, "height": 0.6}, {"width": 0.3, "height": 0.47}])
def test_smallest_rings_build(parameters):
    accept("ring", parameters)


BAD_NAMES = [
    "pair_cc2_n_w0p4_l1_f4",
    "not_a_cell",
    "nfet5_w0p415_l0p5_f2",
    "nfet5_w0p423_l1_f2",
    "nfet5_w5_l0p495_f2",
    "nfet5_w5_l20p005_f2",
    "nfet5_w5_l1_f0",
    "pair_cc2_n_w5_l1_f3",
    "pair_cc1_n_w5_l1_f3",
    "pair_id_n_w0p42_l0p5_f1",
    "pair_abab_n_w5_l1_f4",
    "ring_p_w0p265_h0p6",
    "ring_p_w0p3_h0p45",
]


@pytest.mark.parametrize("name", BAD_NAMES)
def test_cli_refuses_and_writes_nothing(name, tmp_path, capsys):
    out = tmp_path / "out"
    print(f"cesprim build {name} --out {out}")
    code = cli.main(["build", name, "--out", str(out)])
    error = capsys.readouterr().err
    print(f"  exit {code}: {error.strip()}")
    assert code == 2
    assert not out.exists() or not any(out.iterdir())


def test_cli_builds_a_good_name(tmp_path):
    out = tmp_path / "out"
    print(f"cesprim build nfet5_w0p42_l0p5_f2 --out {out}")
    assert cli.main(["build", "nfet5_w0p42_l0p5_f2", "--out", str(out)]) == 0
    written = sorted(path.name for path in out.iterdir())
    print(f"  wrote {written}")
    assert written == ["nfet5_w0p42_l0p5_f2.gds", "nfet5_w0p42_l0p5_f2.pins.json",
                       "nfet5_w0p42_l0p5_f2.spice"]


BAD_MIRRORS = [
    ({"ratio": 0}, ["ratio"]),
    ({"ratio": -2}, ["ratio"]),
    ({"ratio": 2.5}, ["ratio"]),
    ({"ratio": True}, ["ratio"]),
    ({"ratio": "10"}, ["ratio"]),
    ({"w": 0.415}, ["difftap.2"]),
    ({"l": 0.495}, ["hvpoly.13"]),
    ({"w": 4.002}, ["grid", "w"]),
    ({"device": "nfet_01v8"}, ["device"]),
    ({"kit": "nokit"}, ["kit"]),
]


@pytest.mark.parametrize("parameters, words", BAD_MIRRORS)
def test_bad_mirror_input_raises(parameters, words):
    refuse("mirror", parameters, words)


@pytest.mark.parametrize("parameters", [{"ratio": 1}, {"ratio": 2}, {"ratio": 3, "w": 0.42, "l": 0.5},
                                        {"device": "pfet_g5v0d10v5", "ratio": 10}])
def test_mirrors_build(parameters):
    accept("mirror", parameters)


@pytest.mark.parametrize("name", ["mirror_n_w4_l2_r0", "mirror_n_w0p415_l2_r4", "mirror_x_w4_l2_r4"])
def test_cli_refuses_bad_mirror_names(name, tmp_path):
    out = tmp_path / "out"
    print(f"cesprim build {name} must exit 2 and write nothing")
    assert cli.main(["build", name, "--out", str(out)]) == 2
    assert not out.exists() or not any(out.iterdir())


BAD_DECAPS = [
    ({"w": 0.995}, ["capm.1", "w"]),
    ({"l": 0.5}, ["capm.1", "l"]),
    ({"w": 0}, ["capm.1", "w"]),
    ({"w": 11.002}, ["grid", "w"]),
    ({"l": 2.501}, ["grid", "l"]),
    ({"w": "11"}, ["w"]),
    ({"w": 21, "l": 1}, ["capm.6"]),
    ({"w": 1, "l": 20.5}, ["capm.6"]),
    ({"columns": 0}, ["columns"]),
    ({"rows": 0}, ["rows"]),
    ({"columns": -1}, ["columns"]),
    ({"rows": 1.5}, ["rows"]),
    ({"columns": True}, ["columns"]),
    ({"kit": "nokit"}, ["kit"]),
]


@pytest.mark.parametrize("parameters, words", BAD_DECAPS)
def test_bad_decap_input_raises(parameters, words):
    refuse("decap", parameters, words)


@pytest.mark.parametrize("parameters", [{"w": 1, "l": 1, "columns": 1, "rows": 1},
                                        {"w": 20, "l": 1, "columns": 1, "rows": 1},
                                        {"w": 1.005, "l": 3.5, "columns": 5, "rows": 1},
                                        {"columns": 1, "rows": 4}])
def test_decaps_build(parameters):
    accept("decap", parameters)


@pytest.mark.parametrize("name", ["decap_w0p995_l11_c2_r2", "decap_w11_l0p5_c2_r2", "decap_w11_l11_c0_r2",
                                  "decap_w11_l11_c2_r0", "decap_w21_l1_c1_r1", "decap_w11p002_l11_c2_r2"])
def test_cli_refuses_bad_decap_names(name, tmp_path):
    out = tmp_path / "out"
    print(f"cesprim build {name} must exit 2 and write nothing")
    assert cli.main(["build", name, "--out", str(out)]) == 2
    assert not out.exists() or not any(out.iterdir())


BAD_RESISTORS = [
    ({"w": 1.4}, ["w", "rpm.1d"]),
    ({"w": 0.5}, ["w", "rpm.1b"]),
    ({"w": 6.0}, ["w"]),
    ({"l": 0.505}, ["l", "P+ poly.1a"]),
    ({"w": 0.35, "l": 0.5}, ["l", "P+ poly.1a"]),
    ({"l": 14.862}, ["grid", "l"]),
    ({"w": 1.412}, ["grid", "w"]),
    ({"l": "14.86"}, ["l"]),
    ({"units": 0}, ["units"]),
    ({"units": 3}, ["units"]),
    ({"units": 2.5}, ["units"]),
    ({"units": True}, ["units"]),
    ({"resistors": 0}, ["resistors"]),
    ({"resistors": 27}, ["resistors"]),
    ({"connection": "mixed"}, ["connection"]),
    ({"kit": "nokit"}, ["kit"]),
]


@pytest.mark.parametrize("parameters, words", BAD_RESISTORS)
def test_bad_resistor_input_raises(parameters, words):
    refuse("resistors", parameters, words)


@pytest.mark.parametrize("parameters", [{"w": 0.35, "l": 0.51}, {"units": 3, "resistors": 1},
                                        {"units": 1, "connection": "parallel", "resistors": 1},
                                        {"w": 5.73, "l": 1, "units": 4, "resistors": 3},
                                        {"w": 0.69, "l": 100, "units": 2, "connection": "parallel"}])
def test_resistor_arrays_build(parameters):
    accept("resistors", parameters)


@pytest.mark.parametrize("name", ["res_w1p4_l14p86_s2_n2", "res_w1p41_l0p5_s2_n2", "res_w1p41_l14p86_s3_n2",
                                  "res_w1p41_l14p86_x2_n2", "res_w1p41_l14p86_s0_n2", "res_w0p36_l2_s1_n1"])
def test_cli_refuses_bad_resistor_names(name, tmp_path):
    out = tmp_path / "out"
    print(f"cesprim build {name} must exit 2 and write nothing")
    assert cli.main(["build", name, "--out", str(out)]) == 2
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("command, defaults", [
    (["build"], {"--out": "build/primitives", "--grid": "grids/primitives.toml"}),
    (["config"], {"--grid": "grids/primitives.toml", "--output": "signoff/primitives.cells.toml"}),
    (["sweep"], {"--out": "data/gmid", "--jobs": "2"}),
    (["schematic"], {"--sizing": "data/sizing/mixer.toml"}),
    (["size"], {"--sizing": "data/sizing/mixer.toml", "--runs": "build/sizing"}),
], ids=["build", "config", "sweep", "schematic", "size"])
def test_help_gives_each_default(command, defaults, capsys):
    print(f"cesprim {' '.join(command)} --help")
    with pytest.raises(SystemExit) as caught:
        cli.main(command + ["--help"])
    assert caught.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    for option, default in defaults.items():
        described = re.search(rf"{re.escape(option)} [A-Z]+ ([^()\[\]]*\(default: {re.escape(default)}\))", text)
        print(f"  {option}: {described.group(1) if described else 'no default given'}")
        assert described, f"{option} shows no default of {default}"
