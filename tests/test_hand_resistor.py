"""Hand figures of the mixer's load resistors"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from cesprim import grid
from cesprim.primitives import resistors
from cesprim.sizing import cells, transient

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "hand_resistor"
BENCH = ROOT / "benches" / "load_resistor.sp"
CELL = re.search(r"^xdut .* (\S+)$", BENCH.read_text(), re.MULTILINE | re.IGNORECASE).group(1)
SIZE = grid.parse(CELL)[1]
MODEL = f"sky130_fd_pr__res_xhigh_po_{SIZE['w']:g}".replace(".", "p")

# the kit's typical terms, read once from models_resistors.spice and models_global.spice
SHEET = 2000.0
SHORTER = 0.0592
NARROWER = 0.056
HEAD_RHO = 188.2
HEAD_WIDTH = 1.41
BODY_SLOPE = 0.0464
HEAD_SLOPE = 0.063


def unit(first, second, model=MODEL, length=f"{SIZE['l']:g}", mult="1"):
    return f"X{first}_{second} {first} {second} b {model} L={length} mult={mult}"


def netlist(folder, lines, cell=CELL):
    path = folder / f"{cell}.spice"
    path.write_text("\n".join([f".subckt {cell} r1a r1b r2a r2b b", *lines, ".ends", ""]))
    return path


def run(netlist_path, folder):
    print(f"tools/hand_resistor {netlist_path}")
    done = subprocess.run([str(TOOL), str(netlist_path), str(folder / "run")], cwd=ROOT, capture_output=True,
                          text=True)
    for line in (done.stdout + done.stderr).splitlines()[-8:]:
        print(f"  {line}")
    return done


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^([a-z_]+) = ([-0-9.e]+)", output, re.MULTILINE)}


def refused(folder, lines, match):
    done = run(netlist(folder, lines), folder)
    assert done.returncode != 0
    assert re.search(match, done.stderr), done.stderr


def test_bench_names_the_mixer_load():
    print(f"{BENCH.name} instantiates {CELL}")
    assert CELL == cells.mixer_cells(transient.read_sizing(ROOT / "data" / "sizing" / "mixer.toml"))["load_array"]


def test_drawn_load_gives_the_hand_figures(tmp_path):
    cell = resistors.resistor_array(**SIZE)
    assert cell.name == CELL
    cell.write(tmp_path)
    done = run(tmp_path / f"{CELL}.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # build the figures again from the kit's terms
    w, l = SIZE["w"], SIZE["l"]
    weff = w - NARROWER
    body = SHEET * (l - SHORTER) / weff
    head = HEAD_RHO / (weff + HEAD_WIDTH)
    total = SIZE["units"] * (body + 2 * head)
    sigma = math.hypot(body * BODY_SLOPE / math.sqrt(w * l), 2 * head * HEAD_SLOPE / math.sqrt(w))
    mismatch = 100 * math.sqrt(2) * math.sqrt(SIZE["units"]) * sigma / total
    print(f"expected {total / 1e3:.4f} kOhm and {mismatch:.4f} %, read {found['resistor_kohm']} kOhm "
          f"and {found['mismatch_sigma_pct']} %")
    assert found["resistor_kohm"] == pytest.approx(total / 1e3, abs=1e-4)
    assert found["mismatch_sigma_pct"] == pytest.approx(mismatch, abs=1e-4)
    assert found["bench_schematic_kohm"] == pytest.approx(found["resistor_kohm"], rel=1e-3)
    assert found["row_min_kohm"] == pytest.approx(0.85 * total / 1e3, abs=0.01)
    assert found["row_max_kohm"] == pytest.approx(1.15 * total / 1e3, abs=0.01)


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "absent.spice", tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_netlist_of_another_cell_fails(tmp_path):
    path = netlist(tmp_path, [unit("r1a", "r1b"), unit("r2a", "r2b")], cell="res_w1p41_l14p86_s2_n2")
    done = run(path, tmp_path)
    assert done.returncode != 0
    assert f"holds no subcircuit {CELL}" in done.stderr


def test_garbled_netlist_fails(tmp_path):
    refused(tmp_path, ["garbled line", "+ more"], "no X instance in")


@pytest.mark.parametrize("lengths", [("38", "38.005"), ("38.005", "38")], ids=["second_longer", "first_longer"])
def test_units_of_unequal_length_fail(tmp_path, lengths):
    lines = [unit("r1a", "r1_1", length=lengths[0]), unit("r1_1", "r1b", length=lengths[1]),
             unit("r2a", "r2_1"), unit("r2_1", "r2b")]
    refused(tmp_path, lines, "the units differ in model, L or mult")


@pytest.mark.parametrize("first, second", [(3, 2), (2, 3)], ids=["r1_longer", "r2_longer"])
def test_resistors_of_unequal_unit_counts_fail(tmp_path, first, second):
    lines = []
    for number, count in ((1, first), (2, second)):
        nodes = [f"r{number}a"] + [f"r{number}_{link}" for link in range(1, count)] + [f"r{number}b"]
        lines += [unit(a, b) for a, b in zip(nodes, nodes[1:])]
    refused(tmp_path, lines, f"r1 has {first} units and r2 has {second}")


def test_mult_fails(tmp_path):
    refused(tmp_path, [unit("r1a", "r1b", mult="2"), unit("r2a", "r2b", mult="2")], "mult=2")


def test_broken_chain_fails(tmp_path):
    refused(tmp_path, [unit("r1a", "r1_1"), unit("r1_2", "r1b"), unit("r2a", "r2_1"), unit("r2_1", "r2b")],
            "no series chain from r1a to r1b")


def test_unit_of_neither_resistor_fails(tmp_path):
    refused(tmp_path, [unit("r1a", "r1b"), unit("r2a", "r2b"), unit("r3a", "r3b")], "a unit belongs to neither")


def test_other_model_fails(tmp_path):
    other = "sky130_fd_pr__res_high_po_2p85"
    refused(tmp_path, [unit("r1a", "r1b", model=other), unit("r2a", "r2b", model=other)],
            "not a sky130_fd_pr__res_xhigh_po width")
