"""Hand gate capacitance of the RF pair"""

import re
import subprocess
from pathlib import Path

import pytest

from cesprim.primitives import pair

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "hand_cgate"
CELL = "pair_cc2_n_w6p25_l1_f4"
WIDTH = 6.25e-6
LENGTH = 1e-6
FINGERS = 4
REL = 1e-3

# the card nhv_model.25 that W 6.25 um, L 1 um bins to, read once from the kit's
# combined continuous/models_fet.spice at tt, where sw_func_tox_hv_ratio is 1
CARD = "nhv_model.25"
TOXE = 1.16e-8
EPSROX = 3.9
CGSO = 2.754679e-10
CGDO = 2.754679e-10
CGBO = 0.0
EPSILON0 = 8.8541878128e-12


def hand(width, length, fingers=FINGERS):
    """The tool's four figures in fF from the kit's constants"""
    area = 1e15 * fingers * width * length * EPSROX * EPSILON0 / TOXE
    overlap = 1e15 * fingers * (width * (CGSO + CGDO) + length * CGBO)
    return {"area_cox_ff": area, "overlap_ff": overlap, "saturation_ff": 2 / 3 * area + overlap,
            "linear_ff": area + overlap}


def run(folder, *arguments):
    print(f"tools/hand_cgate {' '.join(str(argument) for argument in arguments)}")
    done = subprocess.run([str(TOOL), *(str(argument) for argument in arguments)], cwd=ROOT, capture_output=True,
                          text=True)
    for line in (done.stdout + done.stderr).splitlines()[-8:]:
        print(f"  {line}")
    return done


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^([a-z_0-9]+) = ([-0-9.eE+]+)$", output, re.MULTILINE)}


def outside(value, expected):
    return abs(value / expected - 1) > REL


def test_hand_figures_of_the_card():
    found = hand(WIDTH, LENGTH)
    print("hand figures " + ", ".join(f"{name} {value:.4f}" for name, value in found.items()))
    assert found["area_cox_ff"] == pytest.approx(74.421, rel=1e-4)
    assert found["overlap_ff"] == pytest.approx(13.7734, rel=1e-4)


def built_and_run(folder, width, length, name):
    """Draw a pair of a finger size into folder and run the tool on it"""
    cell = pair.pair(w=width * 1e6, l=length * 1e6, fingers=FINGERS)
    assert cell.name == name
    cell.write(folder / "primitives")
    print(f"built {name} in {folder / 'primitives'}")
    done = run(folder, name, folder / "primitives", folder / "run")
    assert done.returncode == 0, done.stderr
    return done


def test_drawn_pair_gives_the_hand_figures(tmp_path):
    done = built_and_run(tmp_path, WIDTH, LENGTH, CELL)
    assert f"bins to {CARD}:" in done.stdout
    found = figures(done.stdout)

    # hold each printed figure to the hand number
    for name, expected in hand(WIDTH, LENGTH).items():
        print(f"{name}: expected {expected:.4f}, read {found[name]}")
        assert found[name] == pytest.approx(expected, rel=REL)


def test_factor_of_two_and_swap_fall_outside_the_tolerance():
    right = hand(WIDTH, LENGTH)
    swapped = hand(LENGTH, WIDTH)
    for name, expected in right.items():
        print(f"{name}: {expected:.4f}, doubled {2 * expected:.4f}, halved {expected / 2:.4f}, "
              f"W and L swapped {swapped[name]:.4f}")
        assert outside(2 * expected, expected)
        assert outside(expected / 2, expected)

    # W·L·Cox is symmetric, so the overlap term alone tells a swap
    print("the area term is symmetric in W and L; the overlap term makes the difference")
    assert swapped["area_cox_ff"] == pytest.approx(right["area_cox_ff"], rel=1e-12)
    for name in ("overlap_ff", "saturation_ff", "linear_ff"):
        assert outside(swapped[name], right[name])


def test_swapped_pair_falls_outside_the_hand_figures(tmp_path):
    # the swapped size bins to another card of the same oxide and overlap
    swapped = f"pair_cc2_n_w{LENGTH * 1e6:g}_l{WIDTH * 1e6:g}_f{FINGERS}".replace(".", "p")
    done = built_and_run(tmp_path, LENGTH, WIDTH, swapped)
    found = figures(done.stdout)
    right = hand(WIDTH, LENGTH)
    assert found["area_cox_ff"] == pytest.approx(right["area_cox_ff"], rel=REL)
    for name in ("overlap_ff", "saturation_ff", "linear_ff"):
        print(f"{name}: {swapped} read {found[name]}, {CELL} by hand {right[name]:.4f}")
        assert outside(found[name], right[name])


@pytest.mark.parametrize("name", [
    "pair_cc2_n_wXX_l1_f4", "pair_cc2_n_w6p25_l1_f", "pair_cc2_n_w6p25_l1_f0", "pair_cc2_n_w6pp25_l1_f4",
    "pair_cc2_n_w6p25_lp_f4", "pair_cc2_p_w6p25_l1_f4", "quad_n_w8_l0p5_f2", "res_w2p85_l38_s2_n2",
    "pair_cc2_n_w6p25_l1_f4 extra", "w6 1 4", ""])
def test_garbled_name_fails(tmp_path, name):
    done = run(tmp_path, name, tmp_path / "primitives", tmp_path / "run")
    assert done.returncode != 0
    assert f"hand_cgate: cannot read W, L and fingers from {name}" in done.stderr


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "primitives").mkdir()
    done = run(tmp_path, CELL, tmp_path / "primitives", tmp_path / "run")
    assert done.returncode != 0
    assert f"hand_cgate: {tmp_path / 'primitives' / CELL}.spice missing, run make first" in done.stderr


def test_netlist_of_another_cell_fails(tmp_path):
    folder = tmp_path / "primitives"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_text(".subckt pair_cc2_n_w5_l1_f4 d1 d2 g1 g2 s b\n.ends\n")
    done = run(tmp_path, CELL, folder, tmp_path / "run")
    assert done.returncode != 0
    assert f"holds no subcircuit {CELL}" in done.stderr


@pytest.mark.parametrize("folders", [("", "run"), ("primitives", "")], ids=["primitives", "run"])
def test_empty_folder_fails(tmp_path, folders):
    arguments = [str(tmp_path / folder) if folder else "" for folder in folders]
    done = run(tmp_path, CELL, *arguments)
    assert done.returncode != 0
    assert "hand_cgate: empty folder argument" in done.stderr
