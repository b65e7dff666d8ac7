"""Predicted gain against signoff's values"""

import math
from pathlib import Path

import pytest

from cesprim import cli
from cesprim.sizing import mixer, prediction, transient

CASES = Path(__file__).resolve().parent / "cases"
SIZING = transient.read_sizing("data/sizing/mixer.toml")
TYPICAL_RATIO = 1.3
EDGE_POINT = ("fs", 125, 3.0)


@pytest.fixture(scope="module")
def predicted():
    print("predicting the gain at the 30 points, load coefficients left out")
    return {point: mixer.evaluate(SIZING, *point, "typical", coefficients=False)["gain_db"]
            for point in prediction.expected_points()}


def where(point):
    corner, temp, vdd = point
    return f"{corner} temp={temp} vdd={vdd}"


def gain_lines(predicted, ratios=None, netlist="schematic", values=None):
    """conversion_gain lines whose linear ratio to the prediction is TYPICAL_RATIO unless given"""
    ratios, values = ratios or {}, values or {}
    lines = []
    for point, gain_db in predicted.items():
        simulated = gain_db - 20 * math.log10(ratios.get(point, TYPICAL_RATIO))
        lines.append(f"conversion_gain,{where(point)},{values.get(point, repr(simulated))},dB,{netlist}")
    return lines


def write_values(folder, lines, name="values.csv"):
    # surround the gain with another row, as signoff writes it
    path = Path(folder) / name
    others = [f"active_current,{where(point)},42.5,uA,schematic" for point in prediction.expected_points()]
    path.write_text("\n".join(["row,where,value,unit,netlist", *lines, *others]) + "\n")
    return path


def run(path, wanted=None):
    printed = []
    held = prediction.check(SIZING, path, wanted, printed.append)
    print("\n".join(printed))
    return held, "\n".join(printed)


def test_all_points_agreeing_pass(tmp_path, predicted):
    held, text = run(write_values(tmp_path, gain_lines(predicted)))
    assert held
    assert "schematic netlist" in text
    assert text.count(" yes") == 30


def test_signoff_file_passes():
    print("reading the values.csv of a signoff run of the mixer schematic")
    held, text = run(CASES / "mixer_values_schematic.csv")
    assert held
    assert "at all 30 points" in text


@pytest.mark.parametrize("ratio, expected", [(2.01, False), (1.99, True), (1 / 2.01, False), (1 / 1.99, True)],
                         ids=["predicted_high_past_2", "predicted_high_under_2", "simulated_high_past_2",
                              "simulated_high_under_2"])
def test_factor_of_two_at_one_point(tmp_path, predicted, ratio, expected):
    print(f"ratio {ratio:.4f} at {where(EDGE_POINT)}, {TYPICAL_RATIO} elsewhere")
    held, text = run(write_values(tmp_path, gain_lines(predicted, {EDGE_POINT: ratio})))
    assert held is expected
    assert f"{ratio:.3f}" in text


def test_missing_point_fails(tmp_path, predicted):
    lines = [line for line in gain_lines(predicted) if where(EDGE_POINT) not in line]
    print(f"leaving out {where(EDGE_POINT)}")
    held, text = run(write_values(tmp_path, lines))
    assert not held
    assert "missing" in text


@pytest.mark.parametrize("value", ["garbled", "nan", "inf", ""], ids=["garbled", "nan", "inf", "empty"])
def test_unusable_value_fails(tmp_path, predicted, value):
    print(f"value {value!r} at {where(EDGE_POINT)}")
    held, text = run(write_values(tmp_path, gain_lines(predicted, values={EDGE_POINT: value})))
    assert not held
    assert "failed" in text


def test_missing_file_fails(tmp_path):
    print(f"reading {tmp_path / 'values.csv'}, which does not exist")
    held, text = run(tmp_path / "values.csv")
    assert not held
    assert "does not exist" in text


@pytest.mark.parametrize("repeat", ["same", "other"])
def test_repeated_point_fails(tmp_path, predicted, repeat):
    lines = gain_lines(predicted)
    again = [line for line in lines if where(EDGE_POINT) in line][0]
    if repeat == "other":
        again = again.replace(again.split(",")[2], "16.0")
    print(f"repeating {again}")
    held, text = run(write_values(tmp_path, lines + [again]))
    assert not held
    assert "appears again" in text and "twice" in text


def test_no_gain_rows_fails(tmp_path):
    print("a file with no conversion_gain rows")
    held, text = run(write_values(tmp_path, []))
    assert not held
    assert "no conversion_gain rows" in text


def test_garbled_file_fails(tmp_path, predicted):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(gain_lines(predicted)) + "\n")
    print("a file without its column names")
    held, text = run(path)
    assert not held
    assert "line 1" in text


@pytest.mark.parametrize("changed", ["tt temp=-40", "tt temp=-40 vdd=3.0 sample 3", "tt temp=-40 vdd=3.3",
                                     "xx temp=-40 vdd=3.0", "tt temp=cold vdd=3.0"],
                         ids=["no_supply", "sample", "unexpected_supply", "unknown_corner", "garbled_temperature"])
def test_unparsed_point_fails(tmp_path, predicted, changed):
    lines = gain_lines(predicted) + [f"conversion_gain,{changed},18.0,dB,schematic"]
    print(f"an extra row at {changed!r}")
    held, text = run(write_values(tmp_path, lines))
    assert not held
    assert "not one of the expected points" in text


def test_short_line_fails(tmp_path, predicted):
    print("a line of four fields")
    held, text = run(write_values(tmp_path, gain_lines(predicted) + ["conversion_gain,tt temp=27 vdd=3.0,18.0,dB"]))
    assert not held
    assert "4 fields" in text


def test_wrong_unit_fails(tmp_path, predicted):
    lines = [line.replace(",dB,", ",V,") if where(EDGE_POINT) in line else line for line in gain_lines(predicted)]
    print(f"unit V at {where(EDGE_POINT)}")
    held, text = run(write_values(tmp_path, lines))
    assert not held
    assert "unit 'V'" in text


@pytest.mark.parametrize("first", ["schematic", "layout"])
def test_layout_preferred_over_schematic(tmp_path, predicted, first):
    # let one netlist disagree at one point, then the other
    agreeing = gain_lines(predicted, netlist=first)
    second = "layout" if first == "schematic" else "schematic"
    disagreeing = gain_lines(predicted, {EDGE_POINT: 2.5}, netlist=second)
    path = write_values(tmp_path, agreeing + disagreeing)
    print(f"{first} rows agree, {second} rows disagree at {where(EDGE_POINT)}")
    held, text = run(path)
    assert "layout netlist" in text
    assert held is (first == "layout")
    print(f"choosing the {first} netlist")
    held, text = run(path, first)
    assert held and f"{first} netlist" in text


def test_unknown_or_undecided_netlist_fails(tmp_path, predicted):
    path = write_values(tmp_path, gain_lines(predicted))
    print("asking for the layout netlist of a schematic-only file")
    held, text = run(path, "layout")
    assert not held and "no conversion_gain rows of the layout netlist" in text
    path = write_values(tmp_path, gain_lines(predicted, netlist="layout") + gain_lines(predicted, netlist="configured"))
    print("a file of two netlists, neither the schematic")
    held, text = run(path)
    assert not held and "--netlist" in text


@pytest.mark.parametrize("ratios, expected", [((1.5, 1 / 1.8), 1), ((1 / 1.5, 1.8), 1), ((1.8, 1 / 1.5), 0),
                                              ((1 / 1.8, 1.5), 0)])
def test_worst_point_either_way(ratios, expected):
    found = [(("tt", 27, 3.0), ratios[0]), (("ss", 27, 3.0), ratios[1])]
    print(f"ratios {ratios[0]:.3f} and {ratios[1]:.3f}")
    assert prediction.worst(found) == found[expected]


def test_coefficients_move_the_prediction_the_right_way():
    for temp, sense in ((125, "lower"), (-40, "higher")):
        applied = mixer.evaluate(SIZING, "tt", temp, 3.0)
        left_out = mixer.evaluate(SIZING, "tt", temp, 3.0, coefficients=False)
        print(f"tt, {temp} C: {applied['gain_db']:.3f} dB with the coefficients, "
              f"{left_out['gain_db']:.3f} dB without, expected {sense} with them")
        assert applied["resistance"] != left_out["resistance"]
        if sense == "lower":
            assert applied["gain_db"] < left_out["gain_db"]
        else:
            assert applied["gain_db"] > left_out["gain_db"]


def test_command_exit_status(tmp_path, predicted):
    agreeing = write_values(tmp_path, gain_lines(predicted), "agreeing.csv")
    disagreeing = write_values(tmp_path, gain_lines(predicted, {EDGE_POINT: 2.01}), "disagreeing.csv")
    print("cesprim size mixer --against on an agreeing file, a disagreeing one and with --refine")
    assert cli.main(["size", "mixer", "--against", str(agreeing)]) == 0
    assert cli.main(["size", "mixer", "--against", str(disagreeing)]) == 1
    assert cli.main(["size", "mixer", "--against", str(agreeing), "--refine"]) == 2
