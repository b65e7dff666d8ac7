"""Predicted gain against signoff's values"""

import csv
import math
import re
from functools import lru_cache
from pathlib import Path

from cesprim.sizing import compare, mixer

VALUES = "build/signoff/gilbert_mixer/spec/values.csv"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
ROW = "conversion_gain"
UNIT = "dB"
SCHEMATIC = "schematic"
WHERE = re.compile(r"^(\S+) temp=(\S+) vdd=(\S+)$")


def expected_points():
    """The corner, temperature and supply of every point that signoff simulates"""
    return [(corner, temp, vdd) for corner in mixer.CORNERS for temp in mixer.TEMPERATURES
            for vdd in mixer.SUPPLIES]


def read_lines(path):
    """The csv's data lines with their line numbers, after checking its columns"""
    path = Path(path)
    if not path.is_file():
        raise compare.ComparisonFailed(f"{path} does not exist; run signoff run signoff/gilbert_mixer.toml")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise compare.ComparisonFailed(f"{path} line 1: the columns are not {','.join(COLUMNS)}")
    return list(enumerate(lines[1:], start=2))


def choose_netlist(found, wanted=None):
    """The netlist whose values are compared

    Without a choice, a netlist other than the schematic wins over it,
    because signoff judges the rows on the extracted netlist once a layout
    exists.
    """
    if wanted is not None:
        if wanted not in found:
            raise compare.ComparisonFailed(f"no {ROW} rows of the {wanted} netlist; the file holds "
                                           f"{', '.join(sorted(found))}")
        return wanted
    if len(found) == 1:
        return next(iter(found))
    others = sorted(found - {SCHEMATIC})
    if len(others) == 1:
        return others[0]
    raise compare.ComparisonFailed(f"{ROW} rows of the {', '.join(others)} netlists; choose one with --netlist")


def parse_point(where):
    """The corner, temperature and supply that a where field names, or None"""
    match = WHERE.match(where)
    if not match:
        return None
    corner, temp, vdd = match.groups()
    try:
        temp, vdd = float(temp), float(vdd)
    except ValueError:
        return None
    for point in expected_points():
        if point == (corner, temp, vdd):
            return point
    return None


def read_gains(path, wanted=None):
    """The chosen netlist, the simulated gain's text at each point and the problems found on the way"""
    lines = read_lines(path)
    problems = []
    for number, fields in lines:
        if len(fields) != len(COLUMNS):
            problems.append(f"line {number}: {len(fields)} fields, not {len(COLUMNS)}")
    rows = [(number, dict(zip(COLUMNS, fields))) for number, fields in lines
            if len(fields) == len(COLUMNS) and fields[0] == ROW]
    if not rows:
        raise compare.ComparisonFailed(f"{path} holds no {ROW} rows")
    netlist = choose_netlist({row["netlist"] for _, row in rows}, wanted)

    # key each row of the chosen netlist by its point
    gains, seen = {}, {}
    for number, row in rows:
        if row["netlist"] != netlist:
            continue
        point = parse_point(row["where"])
        if point is None:
            problems.append(f"line {number}: {row['where']!r} is not one of the expected points")
            continue
        if row["unit"] != UNIT:
            problems.append(f"line {number}: unit {row['unit']!r}, not {UNIT}")
        if point in seen:
            problems.append(f"line {number}: {row['where']} appears again, first at line {seen[point]}")
            gains[point] = None
            continue
        seen[point] = number
        gains[point] = row["value"]
    return netlist, gains, problems


@lru_cache(maxsize=None)
def predicted_gain(sizing, corner, temp, vdd):
    """The gain in dB with the typical resistor and its load coefficients left out, as signoff runs it"""
    return mixer.evaluate(sizing, corner, temp, vdd, "typical", coefficients=False)["gain_db"]


def worst(found):
    """The compared point whose linear ratio lies farthest from 1, either way round"""
    return max(found, key=lambda entry: abs(math.log(entry[1])))


def check(sizing, path=VALUES, wanted=None, out=print):
    """Print the prediction against signoff's gain at every point; True when all 30 agree"""
    try:
        netlist, gains, problems = read_gains(path, wanted)
    except compare.ComparisonFailed as error:
        out(f"FAILED  {error}")
        return False
    out(f"Predicted gain against the {netlist} netlist's {ROW} rows of {path}, typical resistor, "
        f"load coefficients left out as in ngspice")
    out(f"{'corner':6} {'temp':>5} {'vdd':>4} {'pred dB':>8} {'sim dB':>8} {'ratio':>6} {'agrees':>7}")

    # compare each expected point
    found, failed = [], 0
    for point in expected_points():
        corner, temp, vdd = point
        predicted = predicted_gain(sizing, corner, temp, vdd)
        start = f"{corner:6} {temp:>5} {vdd:>4} {predicted:>8.2f}"
        if point not in gains:
            out(f"{start} {'missing':>8} {'':>6} {'NO':>7}")
            failed += 1
            continue
        if gains[point] is None:
            out(f"{start} {'twice':>8} {'':>6} {'NO':>7}")
            failed += 1
            continue
        try:
            compare.linear(gains[point])
            simulated = float(gains[point])
            ratio = compare.ratio(predicted, simulated)
            fits = compare.agrees(predicted, simulated)
        except compare.ComparisonFailed as error:
            out(f"{start} {'failed':>8} {'':>6} {'NO':>7}  {error}")
            failed += 1
            continue
        found.append((point, ratio))
        failed += not fits
        out(f"{start} {simulated:>8.2f} {ratio:>6.3f} {'yes' if fits else 'NO':>7}")

    # sum up
    for problem in problems:
        out(f"FAILED  {problem}")
    if found:
        ratios = [ratio for _, ratio in found]
        (corner, temp, vdd), ratio = worst(found)
        out(f"ratio from {min(ratios):.3f} to {max(ratios):.3f}, the farthest from 1 at {corner}, {temp} C, "
            f"{vdd} V ({ratio:.3f})")
    total = len(expected_points())
    if failed:
        out(f"DISAGREES  {total - failed} of {total} points agree within the factor of {compare.FACTOR:g}")
    if problems:
        out(f"FAILED  {path} has {len(problems)} unusable line{'s' * (len(problems) > 1)}, listed above")
    if failed or problems:
        return False
    out(f"agrees within the factor of {compare.FACTOR:g} at all {total} points")
    return True
