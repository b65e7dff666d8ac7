"""Conversion and supply benches on stand-ins of known content"""

import math
import re
from pathlib import Path

import pytest

from cesprim.bench import own_lines
from spice_runs import BenchFailed, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def bench_deck(bench, stand_in, known, vdd=3.3):
    """The committed bench with the block's own subcircuit cut out and a known stand-in in its place"""
    lines = [line.replace("{vdd}", f"{vdd:g}") for line in own_lines(ROOT / "benches" / f"{bench}.sp")]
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


@pytest.mark.parametrize("vos", [7.3e-3, -12.5e-3], ids=["positive", "negative"])
def test_offset_reads_known_offset_under_lo_ripple(tmp_path, vos):
    figures = read_figures(run_ngspice(bench_deck("offset", "offset_known.spice", {"vos": vos}), tmp_path),
                           ["vos_mv"])
    print(f"known {vos * 1e3:+.3f} mV under 20 mV of LO ripple; read {figures['vos_mv']:+.4f} mV")
    assert figures["vos_mv"] == pytest.approx(vos * 1e3, abs=0.01)


def test_offset_window_is_fifty_lo_periods():
    text = (ROOT / "benches" / "offset.sp").read_text()
    window = re.search(r"meas tran vos avg \S+ from=(\S+) to=(\S+)", text)
    start, stop = (float(value.rstrip("u")) * 1e-6 for value in window.groups())
    print(f"window {start:g} s to {stop:g} s, {(stop - start) * 99e6:.6f} LO periods")
    assert start == pytest.approx(0.5e-6)
    assert (stop - start) * 99e6 == pytest.approx(50, abs=1e-6)


def test_offset_run_cut_short_fails(tmp_path):
    deck = bench_deck("offset", "offset_known.spice", {"vos": 7.3e-3}).replace("tran 0.05n 1.01u 0.5u 0.05n",
                                                                                 "tran 0.05n 0.9u 0.5u 0.05n")
    output = run_ngspice(deck, tmp_path)
    print([line for line in output.splitlines() if line.startswith(("vos", "offset"))])
    assert "the run ended before the averaging window did" in output
    with pytest.raises(BenchFailed, match="vos_mv is not printed"):
        read_figures(output, ["vos_mv"])


@pytest.mark.parametrize("gain, resistance", [(2.0, 10e3), (8.0, 40e3)], ids=["gain_2", "gain_8"])
def test_noise_reads_known_density(tmp_path, gain, resistance):
    known = {"gain": gain, "resistance": resistance}
    output = run_ngspice(bench_deck("noise", "noise_known.spice", known), tmp_path)
    figures = read_figures(output, ["vn_nv", "lo_high_v", "lo_low_v"])
    boltzmann, kelvin = 1.380649e-23, 300.15
    expected = math.sqrt(4 * boltzmann * kelvin * resistance) / gain * 1e9
    print(f"known {expected:.4f} nV/rtHz; read {figures['vn_nv']:.4f} nV/rtHz at LO {figures['lo_high_v']} V "
          f"and {figures['lo_low_v']} V")
    assert figures["vn_nv"] == pytest.approx(expected, rel=0.01)


def test_noise_without_a_density_prints_no_figure(tmp_path):
    output = run_ngspice(bench_deck("noise", "noise_silent.spice", {}), tmp_path)
    print([line for line in output.splitlines() if "noise" in line.lower()][-3:])
    assert "input-referred density is not positive" in output
    with pytest.raises(BenchFailed, match="vn_nv is not printed"):
        read_figures(output, ["vn_nv"])


@pytest.fixture(scope="module")
def block_netlist(tmp_path_factory):
    from cesprim import schematic
    out = tmp_path_factory.mktemp("xschem")
    schematic.netlist(schematic.TOP, out=out, subcircuit=True)
    return out / f"{schematic.TOP}.spice"


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_noise_of_every_device_is_positive(tmp_path, block_netlist, process):
    from cesprim import schematic
    from cesprim.sizing import kit, mixer, transient
    text = bench_deck("noise", "noise_known.spice", {}).replace(
        f".include {CASES / 'noise_known.spice'}", f".include {block_netlist}")
    text = text.replace("Bench noise on a known stand-in",
                        f"Bench noise on the schematic\n.lib {kit.combined() / 'sky130.lib.spice'} {process}")
    text = text.replace("noise v(ifp,ifn) vin dec 1 1meg 1meg", "noise v(ifp,ifn) vin dec 1 1meg 1meg 1\n"
                        "setplot noise1\nprint all")
    output = run_ngspice(text.replace("{vdd}", "3.3"), tmp_path, spinit=kit.combined() / "spinit")
    devices = {}
    for line in output.splitlines():
        found = re.match(r"^onoise[._](\S+?) = (\S+)$", line.strip())
        if found and not re.search(r"[._](1overf|id|ig[bds]|rb\w\w|rd|rg|rs|thermal)$|^(spectrum|total)$",
                                   found.group(1)):
            devices[found.group(1)] = float(found.group(2))
    least = min(devices, key=devices.get)
    print(f"{process}: {len(devices)} contributions, least {least} {devices[least]:.3e} V/rtHz")
    mos = [name for name in devices if name.startswith("m.xdut.")]
    heads = [name for name in devices if re.fullmatch(r"r\.xdut\.xr[12]\.x0\.rend[12]", name)]
    sizing = transient.read_sizing(schematic.SIZING_FILE)
    # the RF and switch fingers, the mirror's reference and units, the series switch, pull-down and inverter
    count = sizing.pair_fingers + 4 * sizing.switch_fingers + 1 + mixer.MIRROR_UNITS + 4
    print(f"{len(mos)} MOS contributions, {count} devices in the schematic")
    assert len(mos) == count == 31 and len(heads) == 4
    assert all(math.isfinite(value) and value > 0 for value in devices.values()), \
        {name: value for name, value in devices.items() if not value > 0}
    assert read_figures(output, ["vn_nv"])["vn_nv"] > 0

    # the kit writes the load body as a voltage-dependent resistor, to which ngspice gives no noise
    assert not [name for name in devices if "rbody" in name]
