"""Conversion and supply benches on stand-ins of known content"""

import math
from pathlib import Path

import pytest

from spice_runs import read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def bench_deck(bench, stand_in, known, vdd=3.3):
    """The committed bench with the block's own subcircuit cut out and a known stand-in in its place"""
    lines, inside = [], False
    for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]:
        if line.lower().startswith(".subckt gilbert_mixer"):
            inside = True
        if not inside and line.strip().lower() != ".end":
            lines.append(line.replace("{vdd}", f"{vdd:g}"))
        if inside and line.lower().startswith(".ends"):
            inside = False
    head = [f"Bench {bench} on a known stand-in"] + [f".param known_{name}={value!r}" for name, value in known.items()]
    return "\n".join(head + [f".include {CASES / stand_in}"] + lines + [".end", ""])


def test_stand_in_replaces_the_block():
    text = bench_deck("conversion", "conversion_known.spice", {"a1": 0.8})
    print("\n".join(line for line in text.splitlines() if "gilbert_mixer" in line))
    assert ".subckt gilbert_mixer" not in text and "xdut " in text


@pytest.mark.parametrize("a1, a2, a3, a5", [(0.8, 0.0, 0.016, 0.0), (0.3, 0.003, 0.0, 0.003), (1.2, 0.0, 0.0, 0.0)],
                         ids=["third_2pct", "second_and_fifth_1pct", "pure"])
def test_conversion_reads_known_gain_and_thd(tmp_path, a1, a2, a3, a5):
    known = {"a1": a1, "a2": a2, "a3": a3, "a5": a5}
    figures = read_figures(run_ngspice(bench_deck("conversion", "conversion_known.spice", known), tmp_path),
                           ["gain_db", "thd_pct"])
    gain = 20 * math.log10(a1 / 0.1)
    thd = 100 * math.sqrt(a2 ** 2 + a3 ** 2 + a5 ** 2) / a1
    print(f"known {gain:.4f} dB, {thd:.4f} %; read {figures['gain_db']:.4f} dB, {figures['thd_pct']:.4f} %")
    assert figures["gain_db"] == pytest.approx(gain, abs=0.05)
    assert figures["thd_pct"] == pytest.approx(thd, abs=0.05)


@pytest.mark.parametrize("idd, ioff", [(38e-6, 1.5e-9), (20e-6, 40e-9)], ids=["nominal", "leaky"])
def test_supply_reads_known_currents(tmp_path, idd, ioff):
    figures = read_figures(run_ngspice(bench_deck("supply", "supply_known.spice", {"idd": idd, "ioff": ioff}),
                                       tmp_path), ["idd_ua", "iref_ua", "ioff_na"])
    print(f"known {idd * 1e6 + 4:.3f} uA with the reference, 4 uA sunk, {ioff * 1e9:.3f} nA off; read {figures}")
    assert figures["idd_ua"] == pytest.approx(idd * 1e6 + 4.0, rel=1e-3)
    assert figures["iref_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["ioff_na"] == pytest.approx(ioff * 1e9, rel=1e-2)
    assert all(value > 0 for value in figures.values())
