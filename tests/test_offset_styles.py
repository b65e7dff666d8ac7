"""Cell names of the offset styles study"""

import importlib.machinery
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from cesprim import grid

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "offset_styles"

loader = importlib.machinery.SourceFileLoader("offset_styles", str(TOOL))
offset_styles = importlib.util.module_from_spec(importlib.util.spec_from_loader("offset_styles", loader))
loader.exec_module(offset_styles)

SUPPLIES = "Pair offset bench\nVdd vdd 0 {vdd}\nVs s 0 0.3\nVb b 0 0\n"
SERVO = "I1 vdd d1 20u\nLf1 d1 g1 1k\n.end\n"


def bench(folder, *instances):
    """A bench with the given instance lines between the supplies and the servo"""
    path = folder / "benches" / "pair_offset.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(SUPPLIES + "".join(f"{line}\n" for line in instances) + SERVO)
    return path


# names read from a bench

def test_another_cc2_cell_gives_its_three_styles(tmp_path):
    path = bench(tmp_path, "xdut d1 d2 g1 g2 s b pair_cc2_n_w5_l1_f4")
    names = offset_styles.style_cells(path)
    print(f"bench on pair_cc2_n_w5_l1_f4 gives {names}")
    assert names == ["pair_cc2_n_w5_l1_f4", "pair_cc1_n_w5_l1_f4", "pair_id_n_w5_l1_f4"]


def test_project_bench_gives_three_pairs_of_one_size():
    names = offset_styles.style_cells(ROOT / "benches" / "pair_offset.sp")
    print(f"the project's bench gives {names}")
    sizes = [grid.parse(name) for name in names]
    assert [parameters["style"] for kind, parameters in sizes] == ["cc2", "cc1", "id"]
    assert all(kind == "pair" for kind, parameters in sizes)
    assert len({(parameters["w"], parameters["l"], parameters["fingers"]) for kind, parameters in sizes}) == 1


# benches the tool refuses

@pytest.mark.parametrize("instances, message", [
    (["xdut d1 d2 g1 g2 s b pair_cc1_n_w7p5_l1_f4"], "pair_cc1_n_w7p5_l1_f4 in its xdut line, which is not a cc2 pair"),
    (["xdut d1 d2 g1 g2 s b pair_id_n_w7p5_l1_f4"], "pair_id_n_w7p5_l1_f4 in its xdut line, which is not a cc2 pair"),
    (["xdut d1 d2 g1 g2 s b quad_n_w8_l0p5_f2"], "quad_n_w8_l0p5_f2 in its xdut line, which is not a cc2 pair"),
    (["xdut d1 d2 g1 g2 s b pair_cc2_n_w7p5"], "pair_cc2_n_w7p5 in its xdut line, which is not a cc2 pair"),
    (["xdut d1 d2 g1 g2 s b", "+ pair_cc2_n_w7p5_l1_f4"], "b in its xdut line, which is not a cc2 pair"),
    (["x1 d1 d2 g1 g2 s b pair_cc2_n_w7p5_l1_f4"], "has 0 xdut lines, not one"),
    (["xdut d1 d2 g1 g2 s b pair_cc2_n_w7p5_l1_f4", "XDUT d1 d2 g1 g2 s b pair_cc2_n_w5_l1_f4"],
     "has 2 xdut lines, not one"),
], ids=["cc1", "id", "quad", "garbled", "continued", "none", "two"])
def test_bench_without_one_cc2_pair_fails(tmp_path, instances, message):
    path = bench(tmp_path, *instances)
    print(f"bench with {instances}")
    with pytest.raises(ValueError, match=message) as caught:
        offset_styles.style_cells(path)
    print(f"  failed: {caught.value}")


def test_tool_stops_with_the_message(tmp_path):
    bench(tmp_path, "xdut d1 d2 g1 g2 s b pair_cc1_n_w7p5_l1_f4")
    print(f"running {TOOL.name} in {tmp_path} on a bench of pair_cc1_n_w7p5_l1_f4")
    result = subprocess.run([sys.executable, str(TOOL)], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert result.stdout.strip() == ("offset styles: benches/pair_offset.sp instantiates pair_cc1_n_w7p5_l1_f4 "
                                     "in its xdut line, which is not a cc2 pair")
    assert not (tmp_path / "build").exists()


def test_tool_without_a_bench_fails(tmp_path):
    print(f"running {TOOL.name} in {tmp_path}, which has no bench")
    result = subprocess.run([sys.executable, str(TOOL)], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert result.stdout.startswith("offset styles: ")
    assert "pair_offset.sp" in result.stdout
