"""Hand noise estimate of the mixer"""

import importlib.machinery
import importlib.util
import math
from pathlib import Path

import pytest

from cesprim.sizing import transient

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODELS = CASES / "hand_noise_models.spice"
BENCH = ROOT / "benches" / "noise.sp"

loader = importlib.machinery.SourceFileLoader("hand_noise", str(ROOT / "tools" / "hand_noise"))
hand_noise = importlib.util.module_from_spec(importlib.util.spec_from_loader("hand_noise", loader))
loader.exec_module(hand_noise)
HandFailed = hand_noise.HandFailed

KT = hand_noise.BOLTZMANN * 300.15
COX = 3.9 * 8.8541878128e-12 / 1.16e-8


# flicker term

def test_flicker_of_one_rf_finger():
    density = hand_noise.flicker_gate_density(2.6e41, 300.15, COX, 4.957308e-6, 0.846986e-6, 1e6, 0.89)
    print(f"one finger {density:.5e} V^2/Hz, the pair of ten {math.sqrt(2 * density / 5) * 1e9:.3f} nV/rtHz")
    assert density == pytest.approx(3.39766e-16, rel=1e-4)


@pytest.mark.parametrize("slope", [1.0, 1.5, 2.2])
def test_flicker_is_the_weak_inversion_form_of_the_card(slope):
    # the model's weak-inversion density NOIA kT ID^2 / (W L f^EF 1e10 N*^2) over gm^2, gm = ID / (n kT/q)
    current, weff, leff, frequency, ef = 4e-6, 5e-6, 0.85e-6, 1e6, 0.89
    star = slope * KT * COX / hand_noise.CHARGE ** 2
    drain = 2.6e41 * KT * current ** 2 / (weff * leff * frequency ** ef * 1e10 * star ** 2)
    gm = current / (slope * KT / hand_noise.CHARGE)
    gate = hand_noise.flicker_gate_density(2.6e41, 300.15, COX, weff, leff, frequency, ef)
    print(f"n {slope}: model form {drain / gm ** 2:.5e}, hand form {gate:.5e} V^2/Hz")
    assert gate == pytest.approx(drain / gm ** 2, rel=1e-9)


def test_flicker_scales_with_area_and_frequency():
    base = hand_noise.flicker_gate_density(2.6e41, 300.15, COX, 5e-6, 1e-6, 1e6, 0.89)
    larger = hand_noise.flicker_gate_density(2.6e41, 300.15, COX, 10e-6, 1e-6, 1e6, 0.89)
    decade = hand_noise.flicker_gate_density(2.6e41, 300.15, COX, 5e-6, 1e-6, 1e7, 0.89)
    print(f"base {base:.4e}, twice the area {larger:.4e}, a decade up {decade:.4e}")
    assert larger == pytest.approx(base / 2)
    assert decade == pytest.approx(base / 10 ** 0.89)


@pytest.mark.parametrize("value", [0.0, -1e41, math.nan, None, "2.6e41", True])
def test_flicker_refuses_an_unusable_input(value):
    with pytest.raises(HandFailed, match="noia") as error:
        hand_noise.flicker_gate_density(value, 300.15, COX, 5e-6, 1e-6, 1e6, 0.89)
    print(error.value)


# channel term

def test_excess_factor_of_a_plain_channel():
    factor = hand_noise.excess_factor(1e-4, 0.0, 0.0, 1e-5, 0.1, 1.0, 0.0)
    print(f"beta 1, theta 0, gm Vdseff / ID 1: factor {factor}")
    assert factor == pytest.approx(1.0)


def test_excess_factor_of_an_rf_finger():
    factor = hand_noise.excess_factor(54.357e-6, 16.832e-6, 0.4778e-6, 3.8801e-6, 0.1015, 0.794, 0.38)
    expected = ((0.794 * 71.189e-6 + 0.4778e-6) ** 2 - 0.38 ** 2 * 71.6668e-6 ** 2) * 0.1015 / 3.8801e-6 / 54.357e-6
    print(f"RF finger: factor {factor:.4f}")
    assert factor == pytest.approx(expected, rel=1e-9)
    assert factor == pytest.approx(1.2068, abs=1e-4)


@pytest.mark.parametrize("beta, theta, capped", [(0.4, 0.5, 0.36), (1.2, 0.95, 0.9)], ids=["beta", "limit"])
def test_excess_factor_caps_theta(beta, theta, capped):
    found = hand_noise.excess_factor(1e-4, 0.0, 0.0, 1e-5, 0.1, beta, theta)
    expected = hand_noise.excess_factor(1e-4, 0.0, 0.0, 1e-5, 0.1, beta, capped)
    print(f"beta {beta}, theta {theta}: {found:.4f}, as theta {capped}")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("argument, value", [(0, 0.0), (3, -1e-6), (4, math.nan), (1, -1e-6), (6, "0.38")],
                         ids=["gm_zero", "current_negative", "vdseff_nan", "gmbs_negative", "theta_text"])
def test_excess_factor_refuses_an_unusable_input(argument, value):
    arguments = [1e-4, 0.0, 0.0, 1e-5, 0.1, 0.794, 0.38]
    arguments[argument] = value
    with pytest.raises(HandFailed) as error:
        hand_noise.excess_factor(*arguments)
    print(error.value)


# comparison

@pytest.mark.parametrize("hand, bench, expected", [
    (13.0, 10.0, True), (13.01, 10.0, False), (10.0, 13.0, True), (10.0, 13.01, False)],
    ids=["hand_larger_within", "hand_larger_past", "hand_smaller_within", "hand_smaller_past"])
def test_agreement(hand, bench, expected):
    found = hand_noise.agreement(hand, bench)
    print(f"hand {hand}, bench {bench}: {found}")
    assert found is expected


@pytest.mark.parametrize("figure", [0.0, -17.6, math.nan, None, "17.6"])
def test_agreement_refuses_a_garbled_figure(figure):
    with pytest.raises(HandFailed):
        hand_noise.agreement(17.1, figure)


# card

@pytest.mark.parametrize("width, length, name, noia", [(5, 1, "nhv_model.1", 2.6e41), (16, 0.5, "nhv_model.2", 1.3e41)])
def test_card_by_size(width, length, name, noia):
    card = hand_noise.usable(hand_noise.read_card(MODELS, width, length))
    print(f"W {width} um, L {length} um: {card['name']}, noia {card['noia']:g}")
    assert card["name"] == name and card["noia"] == noia and card["lintnoi"] == 0


def test_card_of_the_kit():
    card = hand_noise.usable(hand_noise.read_card(hand_noise.kit_models(), 5, 1))
    print(f"kit: {card['name']}, noia {card['noia']:g}, ef {card['ef']}, rnoia {card['rnoia']}, rnoib {card['rnoib']}")
    assert card["name"] == "nhv_model.25"
    assert (card["noia"], card["ef"], card["rnoia"], card["rnoib"]) == (2.6e41, 0.89, 0.794, 0.38)


def test_missing_card_file_fails(tmp_path):
    with pytest.raises(HandFailed, match="no such model file") as error:
        hand_noise.read_card(tmp_path / "models_fet.spice", 5, 1)
    print(error.value)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(HandFailed, match="PDK_ROOT"):
        hand_noise.kit_models()


@pytest.mark.parametrize("change, width, expected", [
    (lambda text: text, 3, "bins to 0 cards"),
    (lambda text: text.replace("lmin = 5E-7 lmax = 6E-7", "lmin = 5E-7 lmax = 2E-6")
     .replace("wmin = 1.5E-5", "wmin = 5E-6"), 5, "bins to 2 cards"),
    (lambda text: text.replace("+ noia = 2.6E41 noib = 0", "+ noib = 0"), 5, "gives no noia"),
    (lambda text: text.replace("noia = 2.6E41", "noia = {2.6E41*corner}"), 5, "not a number"),
    (lambda text: text.replace("sky130_fd_pr__nfet_g5v0d10v5", "nokit_nfet"), 5, "no subcircuit"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith((".model", "+"))), 5,
     "no .model card"),
], ids=["no_card", "two_cards", "missing_key", "expression", "no_subcircuit", "no_model"])
def test_unreadable_card_fails(tmp_path, change, width, expected):
    path = tmp_path / "models_fet.spice"
    path.write_text(change(MODELS.read_text()))
    with pytest.raises(HandFailed, match=expected) as error:
        hand_noise.read_card(path, width, 1)
    print(error.value)


@pytest.mark.parametrize("key, value, expected", [
    ("fnoimod", 0.0, "fnoimod 0"), ("noib", 1e23, "noia alone"), ("noic", 1e8, "noia alone"),
    ("lintnoi", 1e-8, "noia alone"), ("tnoimod", 2.0, "tnoimod 2"), ("noia", 0.0, "noia 0")])
def test_card_outside_the_hand_forms_fails(key, value, expected):
    card = hand_noise.read_card(MODELS, 5, 1)
    card[key] = value
    with pytest.raises(HandFailed, match=expected) as error:
        hand_noise.usable(card)
    print(error.value)


# bench

def test_block_of_the_noise_bench():
    sides, switches, loads = hand_noise.classify(hand_noise.instances(BENCH.read_text()))
    print(f"{len(sides['rfp'])} and {len(sides['rfn'])} fingers, switches {[s['name'] for s in switches]}, "
          f"loads {[load['name'] for load in loads]}")
    assert len(sides["rfp"]) == len(sides["rfn"]) == 4
    sizing = transient.read_sizing(ROOT / "data" / "sizing" / "mixer.toml")
    finger = (f"{sizing.pair_width / sizing.pair_fingers:g}", f"{sizing.pair_length:g}")
    print(f"committed RF finger W {finger[0]} um, L {finger[1]} um")
    assert all((device["w"], device["l"]) == finger for device in sides["rfp"] + sides["rfn"])
    assert [device["name"] for device in switches] == [f"xm{switch}_{finger}" for switch in (3, 4, 5, 6)
                                                       for finger in (0, 1)]
    assert all((device["w"], device["l"]) == ("8", "0.5") for device in switches)
    assert [load["nodes"][0] for load in loads] == ["ifp", "ifn"]


@pytest.mark.parametrize("change, expected", [
    (lambda text: text.replace("XM2_3 sn rfn", "XM2_3 sn rfp"), "5 and 3 fingers"),
    (lambda text: text.replace("XR2 ifn", "*XR2 ifn"), "holds 1 loads"),
    (lambda text: text.replace(".subckt gilbert_mixer", ".subckt other_block"), "no .subckt gilbert_mixer"),
    (lambda text: text.replace("XM3_0 ifp lop sp vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8",
                               "XM3_0 ifp lop sp vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=wide"), "xm3_0 W"),
    (lambda text: text.replace("XM6_1 ifn lop sn", "*XM6_1 ifn lop sn"), "not an equal count"),
    (lambda text: text.replace("XM3_1 ifp lop sp", "*XM3_1 ifp lop sp"), "not an equal count"),
    (lambda text: text.replace("XM5_0 ifp lon sn", "XM7_0 ifp lon sn"), "none of the switches"),
], ids=["unequal_sides", "missing_load", "no_block", "garbled_width", "m6_one_finger_short",
        "m3_one_finger_short", "unknown_switch"])
def test_unreadable_block_fails(change, expected):
    with pytest.raises(HandFailed, match=expected) as error:
        hand_noise.classify(hand_noise.instances(change(BENCH.read_text())))
    print(error.value)


def test_deck_prints_the_operating_point_after_op_and_each_share():
    text = hand_noise.deck(BENCH.read_text(), "kit.lib", "tt", 27.0, 3.3, ["xm1_0"])
    lines = text.splitlines()
    probe = lines.index("* operating point of the RF fingers and the switches")
    print("\n".join(lines[probe - 1:probe + 3]))
    assert lines[probe - 1] == "op" and lines[probe + 2] == f"print {hand_noise.vector('xm1_0', 'gm')}"
    assert lines[:3] == ["Hand noise inputs, tt, 27 C, 3.3 V", ".lib kit.lib tt",
                                                      ".temp 27"]
    assert hand_noise.NOISE_LINE + " 1" in lines and "print all" in lines and "{vdd}" not in text
    assert text.count(".end\n") == 1 and lines[-1] == ".end"


@pytest.mark.parametrize("change, expected", [
    (lambda text: text.replace(hand_noise.NOISE_LINE, "noise v(ifp,ifn) vin dec 1 2meg 2meg"), "no line"),
    (lambda text: text.replace("\nop\n", "\n"), "no op"),
], ids=["noise_line", "op"])
def test_deck_of_a_changed_bench_fails(change, expected):
    with pytest.raises(HandFailed, match=expected) as error:
        hand_noise.deck(change(BENCH.read_text()), "kit.lib", "tt", 27.0, 3.3, ["xm1_0"])
    print(error.value)


def test_shares_grouped_and_added():
    values = {"onoise_spectrum": str(math.sqrt(10.0)),
              "onoise.m.xdut.xm1_0.msky130_fd_pr__nfet_g5v0d10v5": "9",
              "onoise.m.xdut.xm1_0.msky130_fd_pr__nfet_g5v0d10v5.1overf": "2",
              "onoise.m.xdut.xm1_0.msky130_fd_pr__nfet_g5v0d10v5.id": str(math.sqrt(5.0)),
              "onoise.m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5.id": "1",
              "onoise_r.xdut.xr1.x0.rend1": "0", "onoise_r.xdut.xr1.x0.rend1_thermal": "0"}
    groups, total = hand_noise.shares(values)
    print(groups, total)
    assert total == pytest.approx(10.0)
    assert groups == pytest.approx({"RF pair flicker": 4.0, "RF pair channel": 5.0, "Switches": 1.0,
                                    "Loads' heads": 0.0})


@pytest.mark.parametrize("change, expected", [
    (lambda values: {**values, "onoise_spectrum": "3.5"}, "add up"),
    (lambda values: {name: value for name, value in values.items() if name != "onoise_spectrum"}, "no onoise_spectrum"),
    (lambda values: {**values, "onoise.m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5.id": "nan"}, "not a number"),
], ids=["sum", "total_missing", "nan"])
def test_unreadable_shares_fail(change, expected):
    values = {"onoise_spectrum": "1", "onoise.m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5.id": "1"}
    with pytest.raises(HandFailed, match=expected) as error:
        hand_noise.shares(change(values))
    print(error.value)


def test_hand_terms_of_a_known_block():
    text = BENCH.read_text()
    sides, switches, loads = hand_noise.classify(hand_noise.instances(text))
    sides = {gate: fingers[:1] for gate, fingers in sides.items()}
    card = {"noia": 2.6e41, "ef": 0.89, "rnoia": 1.0, "rnoib": 0.0, "epsrox": 3.9, "toxe": 1.16e-8}
    finger = {"id": 1e-5, "gm": 1e-4, "gmbs": 0.0, "gds": 1e-6, "vdseff": 0.1, "weff": 5e-6, "leff": 1e-6}
    switch = {**finger, "gm": 2e-4, "gds": 0.0}
    ops = {device["name"]: finger for fingers in sides.values() for device in fingers}
    ops.update({device["name"]: (switch if device["name"].startswith(("xm3_", "xm6_")) else {**switch, "id": 0.0})
                for device in switches})
    card_of = {name: card for name in ops}
    volts = {"v(vdd)": 3.3, "v(ifp)": 2.3, "v(ifn)": 2.3}
    terms, details = hand_noise.hand_terms(card_of, ops, sides, switches, loads, volts, 300.15)
    print({name: f"{value:.4e}" for name, value in terms.items()}, details)

    flicker = hand_noise.flicker_gate_density(2.6e41, 300.15, COX, 5e-6, 1e-6, 1e6, 0.89)
    channel = 4 * KT * (1e-4 + 1e-6) ** 2 * 0.1 / 1e-5
    # two conducting fingers on each source share its node, so each sees both fingers' conductance
    cascode = 2 * (4 * KT * 2e-4 * 0.1 / 1e-5 * 2e-4 + flicker * 4e-8) * (1e-6 / (2 * 2e-4 + 1e-6)) ** 2
    assert details["resistances"] == pytest.approx([5e4, 5e4])
    assert details["conducting"] == ["xm3_0", "xm3_1", "xm6_0", "xm6_1"]
    assert terms["RF pair flicker"] == pytest.approx(2 * flicker, rel=1e-9)
    assert terms["RF pair channel"] == pytest.approx(2 * channel / 1e-8, rel=1e-9)
    assert terms["Switches"] == pytest.approx(2 * cascode / 1e-8, rel=1e-9)
    assert terms["Loads, 4kTR whole"] == pytest.approx(2 * 4 * KT / 5e4 / 1e-8, rel=1e-9)


def test_hand_terms_of_a_load_without_current_fail():
    text = BENCH.read_text()
    sides, switches, loads = hand_noise.classify(hand_noise.instances(text))
    card = {"noia": 2.6e41, "ef": 0.89, "rnoia": 1.0, "rnoib": 0.0, "epsrox": 3.9, "toxe": 1.16e-8}
    op = {"id": 1e-5, "gm": 1e-4, "gmbs": 0.0, "gds": 1e-6, "vdseff": 0.1, "weff": 5e-6, "leff": 1e-6}
    ops = {device["name"]: op for fingers in sides.values() for device in fingers}
    ops.update({device["name"]: {**op, "id": 0.0} for device in switches})
    with pytest.raises(HandFailed, match="xr1 carries 0 A") as error:
        hand_noise.hand_terms({name: card for name in ops}, ops, sides, switches, loads,
                              {"v(vdd)": 3.3, "v(ifp)": 2.3, "v(ifn)": 2.3}, 300.15)
    print(error.value)
