"""Typed mixer schematic, its symbol, testbenches and their netlists"""

import re
import shutil
from pathlib import Path

import pytest

from cesprim import cli, schematic
from cesprim.sizing import mixer, transient

SIZING = transient.read_sizing(schematic.SIZING_FILE)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("xschem")
    top = schematic.netlist(schematic.TOP, out=out, subcircuit=True)
    benches = {name: schematic.netlist(name, out=out) for name in schematic.BENCHES}
    return top, benches


def instances(text):
    """Each element line of a netlist joined with its continuations, by instance name"""
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[0]: line for line in joined.splitlines()
            if line and not line.startswith(("*", ".", "+"))}


def parameter(line, name):
    found = re.search(rf"\b{name}=([^\s]+)", line, re.IGNORECASE)
    return float(found.group(1)) if found else None


def test_committed_schematics_are_what_the_sizing_gives():
    files = schematic.generate()
    for name, text in files.items():
        print(f"{name}: {len(text.splitlines())} lines")
        assert (schematic.FOLDER / name).read_text() == text, f"{name} is stale; run cesprim schematic"


def test_committed_decks_are_fresh_netlists(netlists):
    _, benches = netlists
    for name, text in benches.items():
        bench = name.removeprefix("tb_")
        committed = (schematic.BENCH_FOLDER / f"{bench}.sp").read_text()
        print(f"{bench}: first line {committed.splitlines()[0]!r}")
        assert committed == schematic.deck(bench, text)
        assert committed.startswith(f"* {bench} testbench, netlisted by xschem from xschem/tb_{bench}.sch")
        assert "sch_path" not in committed and "/work" not in committed
        assert f" {schematic.TOP}" in committed and "{vdd}" in committed


def test_block_ports_in_the_pin_table_order(netlists):
    top, _ = netlists
    header = next(line for line in top.splitlines() if line.startswith(".subckt"))
    print(header)
    assert header.split()[1:] == [schematic.TOP] + [name for name, _ in schematic.PINS]


def test_block_holds_kit_devices_only(netlists):
    top, _ = netlists
    found = instances(top)
    models = {line.split()[0]: next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
              for line in found.values()}
    print(sorted(set(models.values())))
    assert all(name.startswith("X") for name in found), [name for name in found if not name.startswith("X")]
    assert set(models.values()) == {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
                                    "sky130_fd_pr__res_xhigh_po_2p85", "sky130_fd_pr__cap_mim_m3_1"}
    assert all("m=1" in line.split() for line in found.values())


def test_netlisted_sizes_are_the_sizing(netlists):
    top, _ = netlists
    found = instances(top)
    finger = SIZING.pair_width / SIZING.pair_fingers
    rf = [line for name, line in found.items() if re.match(r"XM[12]_\d+$", name)]
    switches = [line for name, line in found.items() if re.match(r"XM[3-6](_\d+)?$", name)]
    tails = [line for name, line in found.items() if name.startswith("XMTAIL_")]
    print(f"{len(rf)} RF fingers, {len(switches)} switch fingers, {len(tails)} tail units")
    assert len(rf) == SIZING.pair_fingers
    assert all(parameter(line, "W") == finger and parameter(line, "L") == SIZING.pair_length for line in rf)
    assert SIZING.switch_fingers % 2 == 0 and len(switches) == 4 * SIZING.switch_fingers
    for name, nets in transient.SWITCHES.items():
        fingers = [found[f"X{name}_{index}"] for index in range(SIZING.switch_fingers)]
        print(f"  {name}: {len(fingers)} fingers, {fingers[0].split()[1:5]}")
        assert all(line.split()[1:4] == list(nets) for line in fingers)
        assert all(parameter(line, "W") == SIZING.switch_width / SIZING.switch_fingers
                   and parameter(line, "L") == SIZING.switch_length for line in fingers)
        assert sum(parameter(line, "W") for line in fingers) == pytest.approx(SIZING.switch_width)
    loads = [name for name, line in found.items() if "res_xhigh_po" in line]
    assert loads == ["XR1", "XR2"]
    assert len(tails) == mixer.MIRROR_UNITS
    assert all(parameter(line, "W") == mixer.MIRROR_WIDTH and parameter(line, "L") == mixer.MIRROR_LENGTH
               for line in tails + [found["XMREF"]])
    assert parameter(found["XR1"], "L") == parameter(found["XR2"], "L") == SIZING.load_length
    assert parameter(found["XMSER"], "W") >= 2.0


def test_bench_drive_is_the_sizing(netlists):
    _, benches = netlists
    found = instances(benches["tb_conversion"])
    print(found["Vrfp"], found["Vlop"], sep="\n")
    assert f"SIN({SIZING.common_mode:g} 0.05 1e+08)" in found["Vrfp"]
    assert f"SIN({SIZING.common_mode:g} -0.05 1e+08)" in found["Vrfn"]
    assert f"PULSE({SIZING.lo_low:g} {SIZING.lo_high:g} 0 2e-10 2e-10" in found["Vlop"]
    assert f"PULSE({SIZING.lo_high:g} {SIZING.lo_low:g} 0 2e-10 2e-10" in found["Vlon"]
    assert found["Iref"].split()[1:4] == ["vdd", "ibias", "4e-06"]
    assert found["Dbench"].split()[1:3] == ["ibias", "vdd"]
    assert found["Cifp"].split()[1:4] == ["ifp", "0", "5e-13"]
    supply = instances(benches["tb_supply"])
    assert supply["Viref"].split()[1:3] == ["feed", "ibias"]
    assert supply["xdut"].split()[3:5] == ["pd", "ibias"]


def test_missing_symbol_fails(tmp_path):
    folder = tmp_path / "sheets"
    folder.mkdir()
    (folder / "broken.sch").write_text("\n".join([schematic.VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
                                                  "C {nosuch.sym} 0 0 0 0 {name=x1}", ""]))
    with pytest.raises(schematic.NetlistFailed, match="IS MISSING") as error:
        schematic.netlist("broken", folder=folder, out=tmp_path / "out")
    print(error.value)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.NetlistFailed, match="wrote no netlist") as error:
        schematic.netlist("absent", folder=tmp_path, out=tmp_path / "out")
    print(error.value)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.NetlistFailed, match="xschem") as error:
        schematic.netlist(schematic.TOP, out=tmp_path / "out")
    print(error.value)


def test_stale_deck_is_reported(tmp_path):
    shutil.copytree(schematic.BENCH_FOLDER, tmp_path / "benches")
    path = tmp_path / "benches" / "supply.sp"
    path.write_text(path.read_text().replace("Iref vdd feed 4e-06", "Iref vdd feed 5e-06"))
    status = schematic.netlist_all(check=True, out=tmp_path / "out", benches=tmp_path / "benches")
    assert status == 1


def test_stale_schematic_is_reported(tmp_path, capsys):
    shutil.copytree(schematic.FOLDER, tmp_path / "xschem")
    text = schematic.SIZING_FILE.read_text().replace(f"load_length = {SIZING.load_length!r}",
                                                     f"load_length = {SIZING.load_length + 0.5!r}")
    (tmp_path / "sizing.toml").write_text(text)
    status = schematic.main(check=True, folder=tmp_path / "xschem", sizing_file=tmp_path / "sizing.toml")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "gilbert_mixer.sch differs" in printed


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("load_length", "load_len"), "missing load_length"),
    (lambda text: text + "extra = 1\n", "unknown extra"),
    (lambda text: re.sub(r"pair_fingers = \S+", "pair_fingers = 8.5", text), "pair_fingers"),
    (lambda text: re.sub(r"switch_fingers = \S+", "switch_fingers = 2.0", text), "switch_fingers"),
    (lambda text: re.sub(r"switch_fingers = \S+\n", "", text), "missing switch_fingers"),
    (lambda text: re.sub(r"switch_width = \S+", "switch_width = -16.0", text), "not positive"),
    (lambda text: re.sub(r"lo_high = \S+", 'lo_high = "high"', text), "lo_high"),
    (lambda text: text + "pair_width = [\n", "cannot read"),
], ids=["missing", "unknown", "fingers_not_whole", "switch_fingers_not_whole", "switch_fingers_missing",
        "negative", "text", "garbled"])
def test_bad_sizing_file_fails(tmp_path, edit, message):
    path = tmp_path / "sizing.toml"
    path.write_text(edit(schematic.SIZING_FILE.read_text()))
    with pytest.raises(ValueError, match=message) as error:
        transient.read_sizing(path)
    print(error.value)


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        transient.read_sizing(tmp_path / "absent.toml")


def test_sizing_round_trip(tmp_path):
    outcome = {"chosen": {"sizing": SIZING, "found": {name: {"met": True} for name in transient.TARGETS}}}
    path = tmp_path / "sizing.toml"
    transient.write_sizing(outcome, path, "cesprim size mixer --refine --write sizing.toml")
    print(path.read_text())
    assert transient.read_sizing(path) == SIZING
    assert path.read_text().startswith("# Generated by `cesprim size mixer --refine --write sizing.toml`")


def test_netlists_without_a_home(tmp_path, monkeypatch):
    monkeypatch.delenv("HOME", raising=False)
    text = schematic.netlist(schematic.TOP, out=tmp_path / "out", subcircuit=True)
    print(f"{len(text.splitlines())} lines with HOME unset")
    assert ".subckt gilbert_mixer" in text


def test_empty_kit_folder_is_named(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"cesprim netlist --check with PDK_ROOT={tmp_path}, which holds no kit")
    status = cli.main(["netlist", "--check"])
    error = capsys.readouterr().err
    print(f"  exit {status}: {error.strip()}")
    assert status == 1
    assert str(tmp_path / "sky130A/libs.tech/xschem/xschemrc") in error


def test_kit_without_symbols_is_named(tmp_path, monkeypatch):
    kit = tmp_path / "sky130A/libs.tech/xschem"
    kit.mkdir(parents=True)
    shutil.copy(schematic.rcfile(), kit / "xschemrc")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"netlisting with an xschemrc but no sky130_fd_pr folder under {kit}")
    with pytest.raises(schematic.NetlistFailed) as error:
        schematic.netlist(schematic.TOP, out=tmp_path / "out", subcircuit=True)
    print(error.value)
    assert str(kit / "sky130_fd_pr") in str(error.value)


def test_kit_read_from_opt_pdk_when_pdk_root_is_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    print(f"PDK_ROOT unset: rc file {schematic.rcfile()}")
    assert schematic.rcfile() == Path("/opt/pdk/sky130A/libs.tech/xschem/xschemrc")
