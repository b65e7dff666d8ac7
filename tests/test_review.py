"""Design-review runs"""

import math
import re
from pathlib import Path

import pytest

from cesprim import bench as benches
from cesprim import review
from cesprim.bench import CheckFailed
from cesprim.sizing import compare
from spice_runs import read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MIXER = CASES / "review_mixer.spice"
VALUES = CASES / "review_values.csv"
LO_PERIOD = 1 / 99e6


def cdec_lines(text):
    return [line for line in text.splitlines() if line.upper().startswith("XCDEC")]


def changed(before, after):
    return [(old, new) for old, new in zip(before, after) if old != new]


# netlist edits

@pytest.mark.parametrize("units", [1, 4, 8])
def test_cdec_made_of_that_many_units(units):
    text = MIXER.read_text()
    edited, had = review.decoupling(text, units)
    found = cdec_lines(edited)
    print(f"{units} units: {[line.split()[0] for line in found]}")
    assert had == 4
    assert [line.split()[0] for line in found] == [f"XCDEC_{unit}" for unit in range(units)]
    assert all(line.split()[1:] == cdec_lines(text)[0].split()[1:] for line in found)
    others = [line for line in edited.splitlines() if not line.upper().startswith("XCDEC")]
    assert others == [line for line in text.splitlines() if not line.upper().startswith("XCDEC")]


def test_netlist_without_cdec_fails():
    text = "\n".join(line for line in MIXER.read_text().splitlines() if not line.startswith("XCDEC"))
    with pytest.raises(CheckFailed, match="XCDEC") as error:
        review.decoupling(text, 4)
    print(error.value)


def test_unlike_cdec_units_fail():
    text = MIXER.read_text().replace("XCDEC_2 bias vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11",
                                     "XCDEC_2 bias vss sky130_fd_pr__cap_mim_m3_1 W=12 L=11")
    with pytest.raises(CheckFailed, match="XCDEC_2 differs from XCDEC_0") as error:
        review.decoupling(text, 8)
    print(error.value)


@pytest.mark.parametrize("units", [0, 2.5, True])
def test_cdec_units_not_a_whole_count_fail(units):
    with pytest.raises(CheckFailed, match="CDEC units") as error:
        review.decoupling(MIXER.read_text(), units)
    print(error.value)


def test_mser_width_read_and_set():
    text = MIXER.read_text()
    _, width = review.series_switch(text)
    edited = review.series_width(text, width * review.QUARTER)
    differences = changed(text.splitlines(), edited.splitlines())
    print(f"MSER W={width:g}; {differences}")
    assert width == 2.0
    assert len(differences) == 1 and differences[0][1].startswith("XMSER ")
    assert " W=0.5 " in differences[0][1] and "W/nf" in differences[0][1]
    assert review.series_switch(edited)[1] == 0.5


@pytest.mark.parametrize("change, expected", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XMSER")),
     "0 XMSER instances"),
    (lambda text: text.replace("XMSER ibias en bias vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2",
                               "XMSER ibias en bias vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 W=3"), "W= given 2 times"),
    (lambda text: text.replace("XMSER ibias en bias vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2",
                               "XMSER ibias en bias vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wser}"),
     "not a positive width"),
], ids=["no_mser", "two_widths", "width_expression"])
def test_unreadable_mser_fails(change, expected):
    with pytest.raises(CheckFailed, match="XMSER") as error:
        review.series_width(change(MIXER.read_text()), 0.5)
    print(error.value)
    assert expected in str(error.value)


# long-form deck edits

def bench_lines(name):
    return benches.own_lines(ROOT / "benches" / f"{name}.sp")


def test_long_conversion_records_four_if_periods():
    lines = bench_lines("conversion")
    longer = review.long_conversion(lines)
    differences = changed(lines, longer)
    print(differences)
    assert differences == [("tran 0.05n 1.3u 0.3u 0.05n", "tran 0.05n 6u 2u 0.05n")]


def test_long_offset_averages_five_hundred_lo_periods():
    lines = bench_lines("offset")
    longer = review.long_offset(lines)
    differences = changed(lines, longer)
    print("\n".join(f"{old} -> {new}" for old, new in differences))
    assert len(differences) == 3
    window = re.search(r"from=(\S+) to=(\S+)", "\n".join(longer))
    start, end = (benches.seconds(text) for text in window.groups())
    guard = float(next(line for line in longer if line.startswith("if reached")).split()[-1])
    stop = benches.seconds(next(line for line in longer if line.startswith("tran ")).split()[2])
    assert start == pytest.approx(0.5e-6, abs=1e-15)
    assert (end - start) / LO_PERIOD == pytest.approx(500, abs=1e-6)
    assert guard == pytest.approx(end, rel=1e-11)
    assert stop > end


def test_long_startup_runs_to_six_microseconds():
    lines = bench_lines("startup")
    longer = review.long_startup(lines)
    differences = changed(lines, longer)
    print(differences)
    assert differences == [("tran 0.1n 3u 0 0.1n", "tran 0.1n 6u 0 0.1n")]


@pytest.mark.parametrize("bench, change, expected", [
    ("conversion", lambda line: "* " + line if line.startswith("tran ") else line, "0 tran lines"),
    ("conversion", lambda line: line + "\n" + line if line.startswith("tran ") else line, "2 tran lines"),
    ("conversion", lambda line: line.replace("1.3u 0.3u", "1.3u 0.4u"), "not a whole number"),
    ("conversion", lambda line: line.replace("time[0]", "0.3u"), "no DFT"),
    ("offset", lambda line: "* " + line if line.startswith("meas ") else line, "0 averaging windows"),
    ("offset", lambda line: "* " + line if line.startswith("if reached") else line, "0 guards"),
    ("offset", lambda line: line.replace(">= 1.00505050505e-6", ">= 1.0e-6"), "the guard waits"),
    ("offset", lambda line: "* " + line if line.startswith("tran ") else line, "0 tran lines"),
    ("offset", lambda line: line.replace("to=1.00505050505u", "to=1.0u"), "not a whole number"),
    ("startup", lambda line: "* " + line if line.startswith("tran ") else line, "0 tran lines"),
    ("startup", lambda line: line.replace("10u 20u", "4u 20u"), "pd rises again"),
    ("startup", lambda line: "* " + line if line.startswith("Vpd ") else line, "no Vpd PULSE"),
], ids=["conversion_no_tran", "conversion_two_trans", "conversion_part_period", "conversion_other_phase",
        "offset_no_window", "offset_no_guard", "offset_guard_elsewhere", "offset_no_tran", "offset_part_period",
        "startup_no_tran", "startup_pd_rises", "startup_no_pd"])
def test_deck_without_its_lines_fails(bench, change, expected):
    lines = "\n".join(change(line) for line in bench_lines(bench)).splitlines()
    lengthen = {"conversion": review.long_conversion, "offset": review.long_offset, "startup": review.long_startup}
    with pytest.raises(CheckFailed) as error:
        lengthen[bench](lines)
    print(error.value)
    assert expected in str(error.value)


def stand_in_deck(bench, stand_in, known, lines):
    head = [f"Long {bench} bench on a known stand-in"] + [f".param known_{name}={value!r}"
                                                           for name, value in known.items()]
    body = [line.replace("{vdd}", "3.3") for line in lines]
    return "\n".join(head + [f".include {CASES / stand_in}"] + body + [".end", ""])


def test_long_conversion_reads_a_known_tone(tmp_path):
    known = {"a1": 0.8, "a2": 0.0, "a3": 0.016, "a5": 0.004}
    lines = review.long_conversion(bench_lines("conversion"))
    output = run_ngspice(stand_in_deck("conversion", "conversion_known.spice", known, lines), tmp_path)
    figures = read_figures(output, ["gain_db", "thd_pct"])
    gain = 20 * math.log10(0.8 / 0.1)
    thd = 100 * math.hypot(0.016, 0.004) / 0.8
    print(f"known {gain:.4f} dB, {thd:.4f} %; long form read {figures['gain_db']:.4f} dB, "
          f"{figures['thd_pct']:.4f} %")
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["thd_pct"] == pytest.approx(thd, abs=0.01)


def test_long_offset_reads_a_known_offset(tmp_path):
    lines = review.long_offset(bench_lines("offset"))
    output = run_ngspice(stand_in_deck("offset", "offset_known.spice", {"vos": -4.2e-3}, lines), tmp_path)
    figures = read_figures(output, ["vos_mv"])
    print(f"known -4.2 mV; long form read {figures['vos_mv']:+.4f} mV")
    assert figures["vos_mv"] == pytest.approx(-4.2, abs=0.01)


# short against long

BASES = {"gain_db": 16.3, "thd_pct": 0.9, "vos_mv": 0.05, "settle_us": 0.42}


def forms(name=None, difference=0.0):
    """The short and long figures, the long one of the name that much over the short"""
    short = dict(BASES)
    long = dict(BASES)
    if name:
        long[name] = BASES[name] + difference
    return short, long


@pytest.mark.parametrize("name", list(review.TOLERANCES))
@pytest.mark.parametrize("larger", ["long", "short"])
@pytest.mark.parametrize("margin, passes", [(-1e-3, True), (1e-3, False)], ids=["just_under", "just_past"])
def test_tolerance(name, larger, margin, passes):
    tolerance = review.TOLERANCES[name]
    short, long = forms(name, tolerance + margin)
    if larger == "short":
        short, long = long, short
    rows, found = review.agreement(short, long)
    print(f"{name}: short {short[name]:.4f}, long {long[name]:.4f}, tolerance {tolerance:g}: {found}")
    assert (not found) is passes
    assert all(problem.startswith(name) for problem in found)


def test_every_figure_agreeing_passes():
    rows, found = review.agreement(*forms())
    print(rows)
    assert not found and [row[0] for row in rows] == list(review.TOLERANCES)


@pytest.mark.parametrize("form", ["short", "long"])
@pytest.mark.parametrize("fault", [None, "garbled", math.nan, math.inf, True], ids=["missing", "string", "nan",
                                                                                     "infinite", "boolean"])
def test_missing_or_garbled_figure_fails(form, fault):
    short, long = forms()
    broken = short if form == "short" else long
    if fault is None:
        del broken["vos_mv"]
    else:
        broken["vos_mv"] = fault
    rows, found = review.agreement(short, long)
    print(found)
    assert found == [f"vos_mv: no figure from the {form} form"]


@pytest.mark.parametrize("output, expected", [
    ("gain_db = 1.6e+01\n", "thd_pct printed 0 times"),
    ("gain_db = 1.6e+01\nthd_pct = nan\n", "not a number"),
    ("gain_db = 1.6e+01\ngain_db = 1.6e+01\nthd_pct = 9e-01\n", "gain_db printed 2 times"),
], ids=["missing", "nan", "twice"])
def test_unparsed_printed_figure_fails(output, expected):
    with pytest.raises(CheckFailed, match=expected) as error:
        benches.figures(output, ["gain_db", "thd_pct"])
    print(error.value)


def fake_bench_run(figures, failing=()):
    """A stand-in for one bench run that gives the figures of its form"""
    def run(bench, point, netlist, lines, folder):
        form = Path(folder).name.split("_")[-1]
        if f"{bench} {form}" in failing:
            raise CheckFailed(f"ngspice exited 1 in {folder}")
        return {name: figures[form][name] for name in review.FIGURES[bench]}
    return run


@pytest.mark.parametrize("long_gain, failing, expected", [
    (16.4, (), 0), (16.6, (), 1), (16.4, ("offset long",), 1)], ids=["agree", "gain_apart", "run_failed"])
def test_short_long_command(tmp_path, monkeypatch, capsys, long_gain, failing, expected):
    figures = {"short": dict(BASES), "long": {**BASES, "gain_db": long_gain}}
    monkeypatch.setattr(review, "bench_run", fake_bench_run(figures, failing))
    status = review.main("short-long", MIXER, tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    assert status == expected
    assert ("FAIL" in printed) is bool(expected)


# CDEC sweep

@pytest.mark.parametrize("figures, passes", [
    ([0.20, 0.35, 0.60], True),
    ([0.35, 0.20, 0.60], False),
    ([0.20, 0.60, 0.35], False),
    ([0.60, 0.35, 0.20], False),
    ([0.20, 0.205, 0.60], False),
    ([0.20, 0.35, 0.355], False),
    ([0.20, 0.2101, 0.2202], True),
    ([0.20, None, 0.60], False),
], ids=["growing", "first_step_down", "second_step_down", "falling", "first_step_under_resolution",
        "second_step_under_resolution", "steps_just_past_resolution", "missing"])
def test_growing(figures, passes):
    labels = ["0.25 pF", "1 pF", "2 pF"]
    found = review.growing(list(zip(labels, figures)))
    print(f"{figures}: {found}")
    assert (not found) is passes


def fake_startup(figures, failing=()):
    def run(point, netlist, lines, folder, gate=False, note=""):
        name = Path(folder).name.split("_")[-1]
        if name in failing:
            raise CheckFailed(f"ngspice exited 1 in {folder}")
        units = len(cdec_lines(netlist)) if name.startswith("cdec") else None
        result = {"settle_us": figures[units if units else name]}
        if gate:
            result.update({"gate_us": result["settle_us"] - 0.05, "gate_v": 1.05})
        return result
    return run


@pytest.mark.parametrize("figures, failing, expected", [
    ({1: 0.2, 4: 0.4, 8: 0.7}, (), 0),
    ({1: 0.2, 4: 0.4, 8: 0.405}, (), 1),
    ({1: 0.4, 4: 0.2, 8: 0.7}, (), 1),
    ({1: 0.2, 4: 0.4, 8: 0.7}, ("cdec4",), 1),
], ids=["growing", "flat", "out_of_order", "run_failed"])
def test_cdec_command(tmp_path, monkeypatch, capsys, figures, failing, expected):
    monkeypatch.setattr(review, "startup", fake_startup(figures, failing))
    status = review.main("cdec", MIXER, tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    assert status == expected


# gate-line settling

def gate_record(tau, stop=3e-6, edge=0.5e-6, final=1.05, step=0.4e-9, ripple=0.0):
    times = [index * step for index in range(round(stop / step) + 1)]
    values = [final * (1 - math.exp(-(moment - edge) / tau)) if moment > edge else 0.0 for moment in times]
    values = [level + ripple * math.sin(2 * math.pi * 200e6 * moment) for level, moment in zip(values, times)]
    return times, values


@pytest.mark.parametrize("tau", [40e-9, 120e-9])
def test_gate_settling_of_a_known_exponential(tau):
    times, values = gate_record(tau, ripple=0.005)
    found, final = review.gate_settling(times, values, 0.5e-6)
    expected = tau * math.log(100) * 1e6
    print(f"tau {tau * 1e9:g} ns: {found:.4f} us against {expected:.4f} us, final {final:.4f} V")
    assert found == pytest.approx(expected, abs=0.01)
    assert final == pytest.approx(1.05, rel=1e-3)


def test_gate_line_still_moving_fails():
    times, values = gate_record(1.5e-6)
    with pytest.raises(CheckFailed, match="gate line") as error:
        review.gate_settling(times, values, 0.5e-6)
    print(error.value)


@pytest.mark.parametrize("text, expected", [
    (None, "wrote no"),
    ("0 0\n1e-9 garbled\n", "line 2 is not a time and a voltage"),
    ("0 0\n1e-9 0.1 3\n", "line 2 is not a time and a voltage"),
    ("0 0\n0 0.1\n", "does not follow"),
    ("0 0\n1e-9 0.1\n", "fewer than"),
], ids=["missing", "garbled", "extra_column", "time_repeated", "too_short"])
def test_unreadable_gate_record_fails(tmp_path, text, expected):
    path = tmp_path / "gate.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckFailed, match=expected) as error:
        review.read_gate(path)
    print(error.value)


def test_gate_line_written_beside_the_envelope():
    lines = review.with_gate_line(bench_lines("startup"))
    index = next(index for index, line in enumerate(lines) if line.startswith("wrdata startup.txt"))
    print(lines[index:index + 2])
    assert lines[index + 1] == "wrdata gate.txt v(xdut.bias)"
    with pytest.raises(CheckFailed, match="0 'wrdata startup.txt' lines"):
        review.with_gate_line([line for line in lines if not line.startswith("wrdata")])


# MSER width

@pytest.mark.parametrize("clean, quarter, expected", [
    (0.84, 0.84, False), (1.9, 2.001, True), (1.9, 2.0, False), (2.001, 2.5, False), (2.5, 1.9, False),
    (None, 0.84, None), (0.84, None, None)],
    ids=["unmoved", "just_past", "at_the_limit", "clean_already_past", "quarter_faster", "clean_missing",
         "quarter_missing"])
def test_quarter_width_crossing(clean, quarter, expected):
    found = review.crosses(clean, quarter, 2.0)
    print(f"clean {clean}, quarter {quarter}: {found}")
    assert found is expected


def test_startup_limit_read():
    assert review.startup_limit() == 2.0


@pytest.mark.parametrize("text", ["[[spec]]\nname = \"if_thd\"\nmax = 3\n", "[[spec]\nname = ",
                                  "[[spec]]\nname = \"startup_time\"\nmax = \"2\"\n"],
                         ids=["no_row", "garbled", "not_a_number"])
def test_unreadable_startup_limit_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CheckFailed) as error:
        review.startup_limit(path)
    print(error.value)


@pytest.mark.parametrize("figures, failing, expected", [
    ({"mser2": 0.84, "mser0.5": 0.85}, (), 0),
    ({"mser2": 1.9, "mser0.5": 2.3}, (), 0),
    ({"mser2": 0.84, "mser0.5": 0.85}, ("mser0.5",), 1),
], ids=["unmoved", "past_the_limit_is_recorded", "run_failed"])
def test_mser_command(tmp_path, monkeypatch, capsys, figures, failing, expected):
    monkeypatch.setattr(review, "startup", fake_startup(figures, failing))
    status = review.main("mser", MIXER, tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    assert status == expected
    assert "W=0.5" in printed
    if figures["mser0.5"] > 2:
        assert "past the 2 us limit" in printed and "not past" not in printed


# hand estimate of the offset

def test_kit_coefficients_read():
    body = review.kit_parameter(review.BODY_MISMATCH)
    head = review.kit_parameter(review.HEAD_MISMATCH)
    print(f"body {body}, head {head}")
    assert body == 4.640e-02 and head == 6.300e-02


@pytest.mark.parametrize("text, expected", [
    ("+ sw_mm_other = 1e-2\n", "set 0 times"),
    ("+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.6e-02\n+ sw_mm_sky130_fd_pr__res_xhigh_po = 5e-2\n", "set 2 times"),
    ("+ sw_mm_sky130_fd_pr__res_xhigh_po = {x}\n", "not a positive number"),
    ("+ sw_mm_sky130_fd_pr__res_xhigh_po = -4.6e-02\n", "not a positive number"),
], ids=["missing", "twice", "expression", "negative"])
def test_unreadable_kit_coefficient_fails(tmp_path, text, expected):
    path = tmp_path / "models_global.spice"
    path.write_text(text)
    with pytest.raises(CheckFailed, match=expected) as error:
        review.kit_parameter(review.BODY_MISMATCH, path)
    print(error.value)


def test_sampled_offset_read():
    found = review.sampled_offset(VALUES)
    print(found)
    assert found["samples"] == 30
    assert found["three_sigma_mv"] == pytest.approx((21.442442649472767 + 19.342659696139435) / 2)
    assert found["mean_mv"] == pytest.approx((21.442442649472767 - 19.342659696139435) / 2)


@pytest.mark.parametrize("change, expected", [
    (lambda text: text.replace("if_offset", "if_thd"), "no sampled if_offset row"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "holds 1 values"),
    (lambda text: text.replace("21.442442649472767", "garbled"), "not a number"),
    (lambda text: text.replace("21.442442649472767", "nan"), "not a spread"),
    (lambda text: text + text.splitlines()[1].replace("schematic", "extracted") + "\n", "name one"),
    (lambda text: text.replace("3sigma of 30", "3sigma of 300", 1), "2 sample counts"),
], ids=["no_row", "one_value", "garbled", "nan", "two_netlists", "two_runs"])
def test_unreadable_sampled_offset_fails(tmp_path, change, expected):
    path = tmp_path / "values.csv"
    path.write_text(change(VALUES.read_text()))
    with pytest.raises(CheckFailed, match=expected) as error:
        review.sampled_offset(path)
    print(error.value)


def test_missing_values_fail(tmp_path):
    with pytest.raises(CheckFailed, match="no such file"):
        review.sampled_offset(tmp_path / "values.csv")


def test_hand_offset_of_the_sizing():
    hand = review.hand_offset(1.054, 2.85, 76.0, 4.640e-02)
    print(f"hand 3 sigma {hand:.3f} mV")
    assert hand == pytest.approx(3 * 1.054 * math.sqrt(2) * 4.640e-02 / math.sqrt(2.85 * 76) * 1e3)
    assert hand == pytest.approx(14.10, abs=0.01)
    refined = review.hand_offset(1.054, 2.85, 76.0, 4.640e-02, 6.3e-02, 0.9984)
    assert refined < hand


@pytest.mark.parametrize("drop", [0.0, -1.0, math.nan, "1.06"])
def test_hand_offset_of_an_unusable_drop_fails(drop):
    with pytest.raises(CheckFailed, match="drop") as error:
        review.hand_offset(drop, 2.85, 76.0, 4.640e-02)
    print(error.value)


@pytest.mark.parametrize("hand, simulated, expected", [
    (40.0, 20.01, True), (40.0, 19.99, False), (20.01, 40.0, True), (19.99, 40.0, False)],
    ids=["hand_larger_within", "hand_larger_past", "hand_smaller_within", "hand_smaller_past"])
def test_factor_of_two(hand, simulated, expected):
    found = compare.within(hand, simulated)
    print(f"hand {hand} mV, signoff {simulated} mV: {found}")
    assert found is expected


@pytest.mark.parametrize("figure", [0.0, -20.0, math.nan, None, "20"])
def test_factor_of_two_refuses_a_garbled_figure(figure):
    with pytest.raises(compare.ComparisonFailed):
        compare.within(28.9, figure)


def test_offset_hand_command_fails_without_values(tmp_path, capsys):
    status = review.main("offset-hand", MIXER, tmp_path, tmp_path / "absent.csv")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "no such file" in printed


def test_drop_printed_after_the_enabled_operating_point():
    lines = review.with_drop(bench_lines("supply"))
    index = lines.index("op")
    print(lines[index:index + 3])
    assert lines[index + 1:index + 3] == ["let drop_v = v(vdd) - v(ifp)", "print drop_v"]
    assert lines.count("op") == 2 and lines.index("op", index + 1) > index + 2
    with pytest.raises(CheckFailed, match="no op line"):
        review.with_drop([line for line in lines if line != "op"])


def fake_startup_ngspice(envelope_tau, gate_tau, calls):
    """A stand-in for ngspice that writes an envelope and a gate line rising from pd's fall at 0.5 us"""
    def run(folder):
        deck = (Path(folder) / "deck.sp").read_text()
        calls.append(deck)
        times, envelope = gate_record(envelope_tau, final=0.8)
        _, gate = gate_record(gate_tau)
        pd = [3.3 if moment < 0.5e-6 else 0.0 for moment in times]
        rows = [f"{moment:.6e} {level:.6e} {moment:.6e} 0 {moment:.6e} {supply:g}"
                for moment, level, supply in zip(times, envelope, pd)]
        (Path(folder) / "startup.txt").write_text("\n".join(rows) + "\n")
        if "wrdata gate.txt" in deck:
            (Path(folder) / "gate.txt").write_text("".join(f"{moment:.6e} {level:.6e}\n"
                                                           for moment, level in zip(times, gate)))
        return 0, "Note: Simulation executed from .control section\n"
    return run


def test_startup_run_reads_the_envelope_and_the_gate_line(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(benches, "ngspice", fake_startup_ngspice(60e-9, 30e-9, calls))
    found = review.startup(review.NOMINAL, MIXER.read_text(), bench_lines("startup"), tmp_path / "run", gate=True,
                           note="CDEC 1 pF")
    envelope = 60e-9 * math.log(1 / (1 - 10 ** (-1 / 20))) * 1e6
    gate = 30e-9 * math.log(100) * 1e6
    print(f"envelope {found['settle_us']:.4f} us against {envelope:.4f} us, gate line {found['gate_us']:.4f} us "
          f"against {gate:.4f} us")
    assert found["settle_us"] == pytest.approx(envelope, abs=0.01)
    assert found["gate_us"] == pytest.approx(gate, abs=0.01)
    assert calls[0].count("wrdata gate.txt v(xdut.bias)") == 1
    assert calls[0].splitlines()[0] == "Start-up bench, tt, 27 C, 3.3 V, CDEC 1 pF"


def test_startup_run_without_a_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "ngspice", lambda folder: (0, "no record written\n"))
    with pytest.raises(CheckFailed, match="the post script exited 1") as error:
        review.startup(review.NOMINAL, MIXER.read_text(), bench_lines("startup"), tmp_path / "run")
    print(error.value)


# offset at the cold end

@pytest.mark.parametrize("values, worst", [([1.0, 2.0, 3.0, 4.0, 5.0], 3 + 3 * math.sqrt(2.5)),
                                           ([-1.0, -2.0, -3.0, -4.0, -5.0], 3 + 3 * math.sqrt(2.5))],
                         ids=["positive_mean", "negative_mean"])
def test_cold_spread_of_known_offsets(values, worst):
    found = review.spread(values)
    print(found)
    assert found["sigma_mv"] == pytest.approx(math.sqrt(2.5))
    assert found["low_mv"] == pytest.approx(found["mean_mv"] - 3 * math.sqrt(2.5))
    assert found["high_mv"] == pytest.approx(found["mean_mv"] + 3 * math.sqrt(2.5))
    assert found["worst_mv"] == pytest.approx(worst)


@pytest.mark.parametrize("values", [[4.0], [], [1.0, math.nan], [1.0, 2]], ids=["one", "none", "nan", "not_float"])
def test_cold_spread_of_too_few_or_garbled_offsets_fails(values):
    with pytest.raises(CheckFailed, match="at least two finite") as error:
        review.spread(values)
    print(error.value)


@pytest.mark.parametrize("samples", [0, 1, 2.5, True, "100"])
def test_cold_sample_count_not_a_whole_count_fails(samples):
    with pytest.raises(CheckFailed, match="samples") as error:
        review.samples_count(samples)
    print(error.value)


def test_cold_deck_draws_mismatch_at_the_high_resistor():
    text = review.mismatch_deck(review.COLD_POINT, "high", 7, bench_lines("offset"))
    head = text.splitlines()[:6]
    print("\n".join(head))
    assert head[1].endswith("sky130.lib.spice tt_mm")
    assert head[2].startswith(".include ") and head[2].endswith("parameters_res_high.spice")
    assert ".temp -40" in head and ".option seed=7" in text.splitlines()
    assert "Vdd vdd 0 3" in text and "{vdd}" not in text
    typical = review.mismatch_deck(("tt", 27, 3.3), "typical", 1, bench_lines("offset"))
    assert "parameters_res" not in typical and ".temp 27" in typical


def fake_offset_ngspice(offsets, calls):
    """A stand-in for ngspice that prints the offset of each seed, none for a seed it does not know"""
    def run(folder):
        deck = (Path(folder) / "deck.sp").read_text()
        seed = int(re.search(r"^\.option seed=(\d+)$", deck, re.MULTILINE).group(1))
        calls.append((seed, (Path(folder) / "gilbert_mixer.spice").read_text()))
        if seed not in offsets:
            return 0, "offset: the run ended before the averaging window did\n"
        return 0, f"vos_mv = {offsets[seed]:.6e}\n"
    return run


def test_cold_offset_of_known_samples(tmp_path, monkeypatch):
    calls = []
    offsets = {1: 4.0, 2: -2.0, 3: 1.0, 4: 5.0}
    monkeypatch.setattr(benches, "ngspice", fake_offset_ngspice(offsets, calls))
    held, found = review.offset_cold(MIXER, tmp_path, samples=4)
    print(found)
    assert held and found["samples"] == 4
    assert found["mean_mv"] == pytest.approx(2.0)
    assert found["high_mv"] == pytest.approx(2.0 + 3 * math.sqrt(10))
    assert sorted(seed for seed, _ in calls) == [1, 2, 3, 4]
    drawn = [float(line.split("L=")[1].split()[0]) for line in MIXER.read_text().splitlines() if line.startswith("XR")]
    scaled = [float(line.split("L=")[1].split()[0]) for line in calls[0][1].splitlines() if line.startswith("XR")]
    print(f"loads drawn {drawn} um, run at {scaled} um")
    assert len(scaled) == 2 and all(run > draw for run, draw in zip(scaled, drawn))


def test_cold_offset_with_a_sample_without_a_figure_fails(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(benches, "ngspice", fake_offset_ngspice({1: 4.0, 2: -2.0, 4: 5.0}, calls))
    status = review.main("offset-cold", MIXER, tmp_path, samples=4)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "1 of 4 samples gave no offset, seeds 3" in printed


def test_cold_offset_without_a_netlist_fails(tmp_path, capsys):
    status = review.main("offset-cold", tmp_path / "absent.spice", tmp_path, samples=4)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "no such netlist" in printed
