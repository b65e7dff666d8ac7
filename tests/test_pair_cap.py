"""Pair capacitance bench"""

import re
from pathlib import Path

import pytest
from spice_runs import BenchFailed, deck, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pair_cap.sp"
KNOWN = ROOT / "tests" / "cases" / "pair_cap_known.spice"
FIGURES = ["cg1_ff", "cg2_ff", "cd1_ff", "cd2_ff", "gate_imbalance_pct", "drain_imbalance_pct"]


CELL = re.search(r"^xgate1 .* (\S+)$", BENCH.read_text(), re.MULTILINE | re.IGNORECASE).group(1)


def known_pair():
    """The known pair's subcircuit under the name of the cell that the bench instantiates"""
    return re.sub(r"^\.subckt \S+", f".subckt {CELL}", KNOWN.read_text(), count=1, flags=re.MULTILINE)


def bench_deck(known, include=True, drop=None):
    """Write the bench deck on the known pair"""
    head = ["Bench pair_cap on a known pair"] + [f".param known_{name}={value}f" for name, value in known.items()]
    return deck(BENCH, head + ([".include known.spice"] if include else []), drop)


def measure(known, folder):
    figures = read_figures(run_ngspice(bench_deck(known), folder, files={"known.spice": known_pair()}), FIGURES)
    print(f"known {known} fF, read {figures}")
    return figures


def imbalance(first, second):
    return 100 * abs(first - second) / ((first + second) / 2)


KNOWN_PAIR = {"cg1": 60.0, "cg2": 57.0, "cd1": 19.0, "cd2": 18.2}


def test_known_capacitances_read_within_one_percent(tmp_path):
    figures = measure(KNOWN_PAIR, tmp_path)
    for name, value in KNOWN_PAIR.items():
        read = figures[f"{name}_ff"]
        print(f"{name}: known {value} fF, read {read} fF")
        assert read > 0
        assert read == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("gate", [(60.0, 57.0), (57.0, 60.0)], ids=["cg1_larger", "cg2_larger"])
def test_gate_imbalance_in_either_order(tmp_path, gate):
    known = {**KNOWN_PAIR, "cg1": gate[0], "cg2": gate[1]}
    figures = measure(known, tmp_path)
    expected = imbalance(*gate)
    print(f"gate imbalance: expected {expected:.4f} %, read {figures['gate_imbalance_pct']} %")
    assert figures["gate_imbalance_pct"] > 0
    assert figures["gate_imbalance_pct"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("drain", [(19.0, 18.2), (18.2, 19.0)], ids=["cd1_larger", "cd2_larger"])
def test_drain_imbalance_in_either_order(tmp_path, drain):
    known = {**KNOWN_PAIR, "cd1": drain[0], "cd2": drain[1]}
    figures = measure(known, tmp_path)
    expected = imbalance(*drain)
    print(f"drain imbalance: expected {expected:.4f} %, read {figures['drain_imbalance_pct']} %")
    assert figures["drain_imbalance_pct"] > 0
    assert figures["drain_imbalance_pct"] == pytest.approx(expected, rel=1e-3)


def test_equal_sides_read_no_imbalance(tmp_path):
    known = {"cg1": 58.0, "cg2": 58.0, "cd1": 19.0, "cd2": 19.0}
    figures = measure(known, tmp_path)
    assert figures["gate_imbalance_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["drain_imbalance_pct"] == pytest.approx(0, abs=1e-6)


def test_output_without_a_figure_fails(tmp_path):
    output = run_ngspice(bench_deck(KNOWN_PAIR, drop='echo "cg2_ff'), tmp_path, files={"known.spice": known_pair()})
    print("ngspice ran with the cg2_ff line left out of the deck")
    with pytest.raises(BenchFailed, match="cg2_ff is not printed"):
        read_figures(output, FIGURES)


def test_figure_left_unset_fails(tmp_path):
    print("running the bench with the cg1_ff vector never set")
    with pytest.raises(BenchFailed, match="ngspice reported") as caught:
        run_ngspice(bench_deck(KNOWN_PAIR, drop="let cg1_ff"), tmp_path, files={"known.spice": known_pair()})
    print(f"  failed: {caught.value}")
    # ngspice exits 0 here and echoes the figure with no value
    with pytest.raises(BenchFailed, match="cg1_ff is printed as ''"):
        read_figures((tmp_path / "deck.log").read_text(), FIGURES)


def test_figure_without_a_value_fails():
    output = "\n".join(f"{name} = 1.0" for name in FIGURES if name != "cd1_ff") + "\ncd1_ff = \n"
    print("reading an output whose cd1_ff has no value")
    with pytest.raises(BenchFailed, match="cd1_ff is printed as ''"):
        read_figures(output, FIGURES)


def test_deck_without_the_pair_fails(tmp_path):
    print("running the bench with no pair subcircuit")
    with pytest.raises(BenchFailed, match="ngspice exited"):
        run_ngspice(bench_deck(KNOWN_PAIR, include=False), tmp_path, files={"known.spice": known_pair()})
