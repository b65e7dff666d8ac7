"""Load temperature-coefficient check"""

from pathlib import Path

import pytest

from cesprim.checks import tempco as check
from cesprim.sizing import load_model, mixer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SHORT = CASES / "tempco_short_loads.spice"
FORMS = CASES / "tempco_loads.spice"
HOT_LOW = ("tt", mixer.HOT, mixer.LOW_SUPPLY, "low")
HOT_TYPICAL = ("tt", mixer.HOT, mixer.LOW_SUPPLY, "typical")
COLD_HIGH = ("ss", mixer.COLD, mixer.LOW_SUPPLY, "high")


def wrdata_rows(names, stop=1.3e-6, cut=None, tail=None):
    """A wrdata file of steady figures on a 1 ns grid from 0.3 us, every vector its own pair of columns

    tail gives the tail node's level before and after the middle of the run.
    """
    values = dict.fromkeys(names, 1.0)
    for name in names:
        if name.startswith("@m."):
            quantity = name.split("[")[1].rstrip("]")
            values[name] = {"vdsat": 0.1, "gm": 1e-4, "id": 5e-6}[quantity]
    values.update({"v(ifp)": 2.0, "v(ifn)": 2.05, "v(lop)": 1.74, "v(lon)": 0.94, "v(xdut.sp)": 0.8,
                   "v(xdut.sn)": 0.8, "v(xdut.tail)": 0.45})
    rows = []
    steps = round((stop - 0.3e-6) / 1e-9)
    for step in range(steps + 1):
        moment = 0.3e-6 + step * 1e-9
        if tail:
            values["v(xdut.tail)"] = tail[0] if 2 * step < steps else tail[1]
        rows.append(" ".join(f"{moment:e} {values[name]:e}" for name in names))
    text = "\n".join(rows) + "\n"
    return text[:cut] if cut else text


def fake_ngspice(gain="1.3e+01", thd="6.2e-01", status=0, nodes=True, stop=1.3e-6, cut=None, calls=None,
                 tail=None):
    """A stand-in for ngspice that prints the figures given and writes the vectors that deck.sp asks for"""
    def run(folder):
        if calls is not None:
            calls.append(folder)
        deck = (Path(folder) / "deck.sp").read_text()
        names = next(line.split()[2:] for line in deck.splitlines() if line.startswith("wrdata nodes.txt"))
        if nodes:
            (Path(folder) / "nodes.txt").write_text(wrdata_rows(names, stop, cut, tail))
        printed = "".join(f"{name} = {value}\n" for name, value in (("gain_db", gain), ("thd_pct", thd))
                          if value is not None)
        return status, "Note: Simulation executed from .control section\n" + printed
    return run


def figures_of(results, point):
    return next(result for result in results if result["point"] == point)


# issue case: short only at the low resistor corner

def test_sizing_short_only_at_the_low_resistor_corner_fails(tmp_path):
    held, results = check.check(SHORT, points=[HOT_LOW, HOT_TYPICAL], root=tmp_path)
    bounds = check.limits()
    low, typical = figures_of(results, HOT_LOW), figures_of(results, HOT_TYPICAL)
    assert "error" not in low and "error" not in typical
    print(f"30 um loads at tt, 125 C, 3.0 V: {low['gain_db']:.2f} dB with the low resistor, "
          f"{typical['gain_db']:.2f} dB with the typical one, limit {bounds['gain_db']:g} dB")
    assert not held
    assert low["gain_db"] < bounds["gain_db"] < typical["gain_db"]
    assert check.problems([typical], bounds) == []
    assert [problem.split(":")[0] for problem in check.problems(results, bounds)] == [check.describe(HOT_LOW)]


def test_short_loads_fail_at_the_default_points(tmp_path):
    # the 30 um loads fall short only where the resistor is low and hot
    held, results = check.check(SHORT, root=tmp_path)
    bounds = check.limits()
    failing = [result["point"] for result in results if check.problems([result], bounds)]
    print(f"{len(results)} default points, failing at {failing}")
    assert not held and failing
    assert all(temp == 125 and resistor == "low" for _, temp, _, resistor in failing)


def test_points_pair_each_temperature_with_its_resistor_corner():
    print(f"points: {check.POINTS}")
    assert len(check.POINTS) == 20
    assert {point[1] for point in check.POINTS} == {125, -40}
    for process, temp, vdd, resistor in check.POINTS:
        assert resistor == {125: "low", -40: "high"}[temp], f"{process}, {temp} C, {vdd} V runs the {resistor} resistor"
    assert sorted((point[0], point[1], point[2]) for point in check.POINTS) == sorted(
        (process, temp, vdd) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (125, -40) for vdd in (3.0, 3.6))


# inputs that cannot be judged

def test_netlist_without_the_load_fails(tmp_path, capsys):
    netlist = tmp_path / "no_load.spice"
    netlist.write_text("\n".join(line for line in SHORT.read_text().splitlines() if "res_xhigh_po" not in line))
    assert check.main([str(netlist)]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "FAIL" in printed and "sky130_fd_pr__res_xhigh_po" in printed


def test_missing_netlist_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "absent.spice")]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "no such netlist" in printed


@pytest.mark.parametrize("line", ["XR1 ifp vdd vss sky130_fd_pr__res_xhigh_po_1p41 L={lres} mult=1",
                                  "XR1 ifp vdd vss sky130_fd_pr__res_xhigh_po_1p41 mult=1",
                                  "XR1 ifp vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=37 L=30",
                                  "XR1 ifp vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=37\n+ L=30",
                                  "XR1 ifp vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=-37"],
                         ids=["expression", "no_length", "two_lengths", "second_length_continued", "negative"])
def test_unreadable_load_length_fails(line):
    text = SHORT.read_text().replace("XR1 ifp vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=30.0000 mult=1 m=1", line)
    with pytest.raises(check.CheckFailed) as error:
        check.scaled(text, mixer.HOT, "low")
    print(error.value)
    assert "XR1" in str(error.value)


def test_missing_headroom_device_fails(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(check, "ngspice", fake_ngspice(calls=calls))
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(SHORT.read_text().replace("XM3 ", "XMSW3 "))
    with pytest.raises(check.CheckFailed) as error:
        check.check(netlist, points=[HOT_LOW], root=tmp_path / "runs")
    print(error.value)
    assert "XM3" in str(error.value) and not calls


def test_headroom_devices_of_the_typed_schematic_are_its_first_fingers(tmp_path):
    from cesprim import schematic
    text = schematic.netlist(schematic.TOP, out=tmp_path, subcircuit=True)
    found = check.devices(text)
    print(f"headroom devices of the typed schematic: {found}")
    assert {device: instance for device, (instance, _) in found.items()} == {
        "M3": "xm3_0", "M4": "xm4_0", "M5": "xm5_0", "M6": "xm6_0", "M1": "xm1_0", "M2": "xm2_0"}
    assert all(model == "sky130_fd_pr__nfet_g5v0d10v5" for _, model in found.values())


# coefficient of the wrong sign

def test_wrong_sign_coefficient_fails_before_any_run(tmp_path, monkeypatch, capsys):
    real = load_model.coefficients

    def flipped(corner="typical"):
        tc1, tc2, tnom = real(corner)
        return -tc1, tc2, tnom
    calls = []
    monkeypatch.setattr(load_model, "coefficients", flipped)
    monkeypatch.setattr(check, "ngspice", fake_ngspice(calls=calls))
    assert check.main([str(SHORT)]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "sign is wrong" in printed and not calls


def test_length_scaled_the_wrong_way_fails(monkeypatch):
    real = load_model.scaled_length

    def mirrored(length, temp, corner="typical"):
        return 2 * length - real(length, temp, corner)
    monkeypatch.setattr(load_model, "scaled_length", mirrored)
    for temp, resistor in ((mixer.HOT, "low"), (mixer.COLD, "high")):
        with pytest.raises(check.CheckFailed) as error:
            check.scaled(SHORT.read_text(), temp, resistor)
        print(error.value)
        assert "must fall with temperature" in str(error.value)


# missing or garbled ngspice output

@pytest.mark.parametrize("fault, expected", [
    ({"gain": None}, "gain_db printed 0 times"),
    ({"gain": "nan"}, "not a number"),
    ({"thd": "garbled"}, "not a number"),
    ({"status": 1}, "ngspice exited 1"),
    ({"nodes": False}, "wrote no"),
    ({"cut": -40}, "a row of"),
    ({"stop": 1.0e-6}, "not at the bench's"),
], ids=["gain_not_printed", "gain_nan", "thd_garbled", "nonzero_exit", "no_wrdata", "wrdata_cut_in_a_row",
        "wrdata_ends_early"])
def test_broken_run_fails(tmp_path, monkeypatch, fault, expected):
    monkeypatch.setattr(check, "ngspice", fake_ngspice(**fault))
    held, results = check.check(SHORT, points=[HOT_LOW, COLD_HIGH], root=tmp_path)
    print([result.get("error", "ran") for result in results])
    assert not held
    assert all(expected in result["error"] for result in results)


def test_clean_stand_in_run_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "ngspice", fake_ngspice())
    held, results = check.check(SHORT, points=[HOT_LOW, COLD_HIGH], root=tmp_path)
    print([(result["gain_db"], result["switch_vds"], result["pair_margin"]) for result in results])
    assert held
    assert results[0]["switch_vds"] == pytest.approx(2.0 - 0.8)
    assert results[0]["pair_margin"] == pytest.approx(0.8 - 0.45 - 0.1 - mixer.PAIR_MARGIN)


@pytest.mark.parametrize("tail", [(0.45, 0.40), (0.40, 0.45)], ids=["low_last", "low_first"])
def test_tail_lowest_level_is_read(tmp_path, monkeypatch, tail):
    monkeypatch.setattr(check, "ngspice", fake_ngspice(tail=tail))
    held, results = check.check(SHORT, points=[HOT_LOW], root=tmp_path)
    print(f"tail at {tail[0]} V, then {tail[1]} V: read {results[0]['tail_low_v']} V")
    assert held
    assert results[0]["tail_low_v"] == pytest.approx(0.40)


def test_one_failed_point_fails_the_check(tmp_path, monkeypatch):
    good, bad = fake_ngspice(), fake_ngspice(status=1)
    monkeypatch.setattr(check, "ngspice", lambda folder: (bad if "ss_" in Path(folder).name else good)(folder))
    held, results = check.check(SHORT, points=[HOT_LOW, COLD_HIGH], root=tmp_path)
    print([result.get("error", "ran") for result in results])
    assert not held and "error" not in results[0] and "error" in results[1]


# limits from the specification

def result(gain, thd, point=HOT_LOW):
    return {"point": point, "gain_db": gain, "thd_pct": thd}


@pytest.mark.parametrize("shift, expected", [(-1e-3, False), (0.0, True)], ids=["just_under", "at_the_limit"])
def test_gain_limit(shift, expected):
    bounds = check.limits()
    found = check.problems([result(bounds["gain_db"] + shift, 1.0)], bounds)
    print(f"gain {bounds['gain_db'] + shift:.3f} dB: {found}")
    assert (not found) is expected


@pytest.mark.parametrize("shift, expected", [(1e-3, False), (0.0, True)], ids=["just_over", "at_the_limit"])
def test_thd_limit(shift, expected):
    bounds = check.limits()
    found = check.problems([result(20.0, bounds["thd_pct"] + shift)], bounds)
    print(f"THD {bounds['thd_pct'] + shift:.3f} %: {found}")
    assert (not found) is expected


def test_limits_read_from_the_specification():
    bounds = check.limits()
    print(f"limits {bounds}")
    assert bounds == {"gain_db": 12.0, "thd_pct": 3.0}


@pytest.mark.parametrize("text", ["[[spec]]\nname = \"if_thd\"\nmax = 3\n", "[[spec]\nname = ",
                                  "[[spec]]\nname = \"conversion_gain\"\nmin = \"12\"\n[[spec]]\nname = \"if_thd\"\n"
                                  "max = 3\n"],
                         ids=["no_gain_row", "garbled", "gain_not_a_number"])
def test_unreadable_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(check.CheckFailed) as error:
        check.limits(path)
    print(error.value)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["worst_first", "worst_last"])
def test_worst_point_picked_in_either_order(order):
    results = [result(12.5, 1.2, HOT_LOW), result(13.4, 0.6, COLD_HIGH)]
    results = [results[index] for index in order]
    least = check.worst(results, "gain_db", min)
    most = check.worst(results, "thd_pct", max)
    print(f"least gain at {least['point']}, greatest THD at {most['point']}")
    assert least["point"] == HOT_LOW and most["point"] == HOT_LOW
    results[0]["thd_pct"], results[1]["thd_pct"] = results[1]["thd_pct"], results[0]["thd_pct"]
    assert check.worst(results, "thd_pct", max)["point"] == COLD_HIGH


def full_result(point, gain, thd):
    return {**result(gain, thd, point), "switch_vds": 1.2, "switch_vdsat": 0.1, "pair_vds": 0.6, "pair_vdsat": 0.1,
            "pair_margin": 0.3, "tail_low_v": 0.45, "lengths": [37.0, 37.0]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["worst_first", "worst_last"])
def test_report_names_the_least_gain_and_greatest_thd(order):
    results = [full_result(("tt", 125, 3.0, "low"), 12.5, 0.6), full_result(("ss", -40, 3.6, "high"), 13.4, 1.2)]
    results = [results[index] for index in order]
    printed = []
    found = check.report(results, {"gain_db": 12.0, "thd_pct": 3.0}, out=printed.append)
    print("\n".join(printed))
    assert found == []
    assert "least gain 12.50 dB at tt, 125 C, 3.0 V, low resistor, limit 12 dB" in printed
    assert "greatest THD 1.200 % at ss, -40 C, 3.6 V, high resistor, limit 3 %" in printed


# length scaling

@pytest.mark.parametrize("temp, resistor, expected", [(mixer.HOT, "low", None), (mixer.COLD, "high", None),
                                                      (mixer.HOT, "typical", 0.78), (mixer.COLD, "typical", 1.17)])
def test_every_load_scaled_by_the_card(temp, resistor, expected):
    tc1, tc2, tnom = load_model.coefficients(resistor)
    assert tnom == load_model.NOMINAL == 25
    step = temp - tnom
    factor = 1 + tc1 * step + tc2 * step * step
    text = FORMS.read_text()
    netlist, found = check.scaled(text, temp, resistor)
    print(f"{temp} C, {resistor} resistor: factor {factor:.4f}, "
          f"{[(load['name'], load['length'], round(load['scaled'], 4)) for load in found]}")
    if expected:
        assert factor == pytest.approx(expected, abs=0.005)
    assert [load["name"] for load in found] == ["XR1", "xr2", "XR3"]
    for load in found:
        leff = load_model.Load(load_model.WIDTH, load["length"], resistor).leff
        assert (load["scaled"] - load["length"] + leff) / leff == pytest.approx(factor, rel=1e-9)
    before, after = text.splitlines(), netlist.splitlines()
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after)
    assert [before[index].split()[0] for index in changed] == ["XR1", "xr2", "+"]
    assert after[changed[2]] == f"+ l={found[2]['scaled']:.4f} mult=2"


# the bench and the command line

@pytest.mark.parametrize("change, expected", [
    (lambda text: text.replace("{vdd}", "3.3"), "no {vdd}"),
    (lambda text: text.replace(".ends", "* .ends"), "no whole .subckt"),
    (lambda text: text.replace("tran 0.05n", "* tran 0.05n"), "0 tran lines"),
    (lambda text: text.replace("1.3u 0.3u", "1.3x 0.3u"), "not a time"),
], ids=["no_supply_parameter", "block_not_closed", "no_tran", "garbled_stop"])
def test_broken_bench_fails(tmp_path, change, expected):
    path = tmp_path / "conversion.sp"
    path.write_text(change((ROOT / "benches" / "conversion.sp").read_text()))
    with pytest.raises(check.CheckFailed) as error:
        check.bench(3.0, ["v(ifp)"], path)
    print(error.value)
    assert expected in str(error.value)


def test_bench_lines_keep_the_measurement():
    lines, stop = check.bench(3.0, ["v(ifp)", "v(xdut.sp)"])
    text = "\n".join(lines)
    print(f"stop {stop:g} s; {[line for line in lines if line.startswith(('save', 'tran', 'wrdata'))]}")
    assert stop == pytest.approx(1.3e-6)
    assert ".subckt gilbert_mixer" not in text and "Vdd vdd 0 3" in text
    assert "print gain_db" in text and "print thd_pct" in text
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran - 1].startswith("save ") and lines[tran + 1].startswith("wrdata nodes.txt ")


def test_command_line_fails_on_a_missing_netlist(tmp_path, capsys):
    from cesprim import cli
    assert cli.main(["check", "tempco", str(tmp_path / "absent.spice")]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "tempco: FAIL" in printed
