"""Quad capacitance bench"""

import os
from pathlib import Path

import pytest
from spice_runs import BenchFailed, deck, read_figures, run_ngspice

from cesprim import grid

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "quad_cap.sp"
KNOWN = ROOT / "tests" / "cases" / "quad_cap_known.spice"
FIGURES = ["clop_ff", "clon_ff", "gate_imbalance_pct"]
CELL = "quad_n_w8_l0p5_f2"
COMBINED = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined")

# hand figure of one LO net, four fingers of 8 by 0.5 um, from the kit's card nhv_model.21 at tt (toxe 11.6 nm,
# epsrox 3.9, cgso and cgdo 0.2755 fF/um): W L Cox 47.63 fF, and the overlap on both sides 17.63 fF; a
# conducting switch in saturation takes two thirds of W L Cox
AREA_COX_FF = 47.63
OVERLAP_FF = 17.63
HAND_FF = 2 / 3 * AREA_COX_FF + OVERLAP_FF


def bench_deck(known, include=True, drop=None):
    """Write the bench deck on the known quad"""
    head = ["Bench quad_cap on a known quad"] + [f".param known_{name}={value}f" for name, value in known.items()]
    return deck(BENCH, head + ([f".include {KNOWN}"] if include else []), drop)


def measure(known, folder):
    figures = read_figures(run_ngspice(bench_deck(known), folder), FIGURES)
    print(f"known {known} fF, read {figures}")
    return figures


def imbalance(first, second):
    return 100 * abs(first - second) / ((first + second) / 2)


KNOWN_QUAD = {"clop": 53.0, "clon": 52.0}


def test_known_capacitances_read_within_one_percent(tmp_path):
    figures = measure(KNOWN_QUAD, tmp_path)
    for name, value in KNOWN_QUAD.items():
        read = figures[f"{name}_ff"]
        print(f"{name}: known {value} fF, read {read} fF")
        assert read > 0
        assert read == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("gate", [(53.0, 52.0), (52.0, 53.0)], ids=["clop_larger", "clon_larger"])
def test_gate_imbalance_in_either_order(tmp_path, gate):
    known = {"clop": gate[0], "clon": gate[1]}
    figures = measure(known, tmp_path)
    expected = imbalance(*gate)
    print(f"gate imbalance: expected {expected:.4f} %, read {figures['gate_imbalance_pct']} %")
    assert figures["gate_imbalance_pct"] > 0
    assert figures["gate_imbalance_pct"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("gate, passes", [((50.0, 50.99), True), ((50.0, 51.02), False)],
                         ids=["just under 2 %", "just over 2 %"])
def test_imbalance_about_the_row_limit(tmp_path, gate, passes):
    figures = measure({"clop": gate[0], "clon": gate[1]}, tmp_path)
    print(f"expecting {'under' if passes else 'over'} the row's 2 %, read {figures['gate_imbalance_pct']} %")
    assert (figures["gate_imbalance_pct"] <= 2) == passes


def test_equal_gates_read_no_imbalance(tmp_path):
    figures = measure({"clop": 53.0, "clon": 53.0}, tmp_path)
    assert figures["gate_imbalance_pct"] == pytest.approx(0, abs=1e-6)


def test_output_without_a_figure_fails(tmp_path):
    output = run_ngspice(bench_deck(KNOWN_QUAD, drop='echo "clon_ff'), tmp_path)
    print("ngspice ran with the clon_ff line left out of the deck")
    with pytest.raises(BenchFailed, match="clon_ff is not printed"):
        read_figures(output, FIGURES)


def test_figure_left_unset_fails(tmp_path):
    print("running the bench with the clop_ff vector never set")
    with pytest.raises(BenchFailed, match="ngspice reported") as caught:
        run_ngspice(bench_deck(KNOWN_QUAD, drop="let clop_ff"), tmp_path)
    print(f"  failed: {caught.value}")
    # ngspice exits 0 here and echoes the figure with no value
    with pytest.raises(BenchFailed, match="clop_ff is printed as ''"):
        read_figures((tmp_path / "deck.log").read_text(), FIGURES)


def test_deck_without_the_quad_fails(tmp_path):
    print("running the bench with no quad subcircuit")
    with pytest.raises(BenchFailed, match="ngspice exited"):
        run_ngspice(bench_deck(KNOWN_QUAD, include=False), tmp_path)


def test_schematic_quad_against_the_hand_figure(tmp_path):
    # run the bench on the quad's own netlist with the kit's models at tt
    assert (COMBINED / "sky130.lib.spice").is_file(), f"the kit's combined library is not under {COMBINED}"
    grid.build(CELL).write(tmp_path / "cell")
    head = ["Bench quad_cap on the schematic quad", f".lib {COMBINED / 'sky130.lib.spice'} tt",
            f".include {tmp_path / 'cell' / f'{CELL}.spice'}", ".temp 27"]
    figures = read_figures(run_ngspice(deck(BENCH, head), tmp_path / "run", spinit=COMBINED / "spinit"), FIGURES)
    print(f"read {figures}, hand figure {HAND_FF:.2f} fF in saturation, {AREA_COX_FF + OVERLAP_FF:.2f} fF in "
          f"the linear region")
    for name in ("clop_ff", "clon_ff"):
        print(f"  {name} over the hand figure: {figures[name] / HAND_FF:.4f}")
        assert HAND_FF / 2 < figures[name] < 2 * HAND_FF
    assert figures["gate_imbalance_pct"] == pytest.approx(0, abs=1e-6)
