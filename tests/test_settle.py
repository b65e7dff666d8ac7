"""Start-up settling time"""

import ast
import importlib.util
import math
import os
import random
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "settle.py"

specification = importlib.util.spec_from_file_location("settle", SCRIPT)
settle = importlib.util.module_from_spec(specification)
specification.loader.exec_module(settle)

FINAL = 0.8
EDGE = 0.5e-6
ENABLED = EDGE + 0.5e-9
STOP = 3e-6
RAMP = 50e-9
UPPER = 10 ** (1 / 20)
LOWER = 10 ** (-1 / 20)
IF_FREQUENCY = 1e6
RIPPLES = [(99e6, 0.05, 0.0), (100e6, 0.03, 0.3), (199e6, 0.02, 1.1)]
IMBALANCE = 0.001
LEAKAGE = 2e-5


# synthetic wrdata records

def time_points(stop, seed, largest=0.25e-9, start=0.0):
    """Non-uniform steps as ngspice takes them, restarting at 1 ps at each corner of the pd edge"""
    rng = random.Random(seed)
    corners = [EDGE, EDGE + 1e-9]
    times = [start]
    step = 1e-12
    while times[-1] < stop:
        step = min(2 * step, largest * rng.uniform(0.2, 1.0))
        moment = min(times[-1] + step, stop)
        corner = next((corner for corner in corners if times[-1] < corner < moment), None)
        if corner is not None:
            moment, step = corner, 0.5e-12
        times.append(moment)
    return times


def falling(high=3.0, low=0.0, edge=EDGE):
    return lambda moment: high + (low - high) * min(max((moment - edge) / 1e-9, 0.0), 1.0)


def record(amplitude, stop=STOP, seed=1, pd=None, leakage=LEAKAGE, times=None):
    """wrdata text of the two IF outputs with LO, RF and 199 MHz ripple, and pd"""
    pd = pd or falling()
    rows = []
    for moment in times or time_points(stop, seed):
        size = amplitude(moment)
        phase = 2 * math.pi * IF_FREQUENCY * moment + 0.7
        ripple_i = size * sum(share * math.cos(2 * math.pi * frequency * moment + offset)
                              for frequency, share, offset in RIPPLES)
        ripple_q = size * sum(share * math.cos(2 * math.pi * frequency * moment + offset + 0.5)
                              for frequency, share, offset in RIPPLES)
        vi = size * (1 - IMBALANCE) * math.cos(phase) + ripple_i + leakage
        vq = size * (1 + IMBALANCE) * math.sin(phase) + ripple_q
        rows.append(f" {moment:.8e}  {vi:.8e}  {moment:.8e}  {vq:.8e}  {moment:.8e}  {pd(moment):.8e} \n")
    return "".join(rows)


def rising(tau, final=FINAL):
    return lambda moment: final * (1 - math.exp(-(moment - ENABLED) / tau)) if moment > ENABLED else 0.0


def with_excursions(base, *excursions):
    """base scaled by trapezoids (start, stop, level) with RAMP-long edges"""
    def amplitude(moment):
        scale = 1.0
        for start, stop, level in excursions:
            share = min(max((moment - start) / RAMP, 0.0), 1.0, max((stop + RAMP - moment) / RAMP, 0.0))
            scale *= 1 + (level - 1) * share
        return base(moment) * scale
    return amplitude


def excursion_exit(stop, level):
    """Where a trapezoid's falling edge crosses back into the band"""
    edge = UPPER if level > 1 else LOWER
    return stop + RAMP * (level - edge) / (level - 1)


def rise_settling(tau):
    """Solution of 1 - exp(-x/tau) = 10^(-1/20)"""
    return -tau * math.log(1 - LOWER)


def write(tmp_path, text, name="startup.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def read_figure(path):
    result = settle.measure(*settle.read(path))
    print(f"  {path.name}: pd at {result['enabled'] * 1e6:.4f} us, final {result['final']:.5f} V, "
          f"last exit {result['exit'] * 1e6:.4f} us from {result['side']}, {result['settle_us']:.4f} us")
    return result


def assert_close(read, expected, tolerance=0.02):
    print(f"  read {read:.4f} us, expected {expected:.4f} us, {100 * (read / expected - 1):+.2f} %")
    assert abs(read / expected - 1) < tolerance


# settling times against their analytic values

@pytest.mark.parametrize("tau", [100e-9, 300e-9])
def test_exponential_rise_reads_its_analytic_time(tmp_path, tau):
    print(f"exponential rise, tau {tau * 1e9:g} ns")
    result = read_figure(write(tmp_path, record(rising(tau))))
    assert result["side"] == "below"
    assert_close(result["settle_us"], rise_settling(tau) * 1e6)


def test_dip_after_settling_is_read_at_the_late_exit(tmp_path):
    print("settles by 0.11 us, then dips to 0.7 of final from 1.5 us to 1.6 us")
    amplitude = with_excursions(rising(50e-9), (1.5e-6, 1.6e-6, 0.7))
    result = read_figure(write(tmp_path, record(amplitude)))
    assert result["side"] == "below"
    assert_close(result["settle_us"], (excursion_exit(1.6e-6, 0.7) - ENABLED) * 1e6)


def overshoot(moment, tau=80e-9, damping=2.266):
    """Second-order step with a 25 % first overshoot and a 6 % undershoot"""
    if moment <= ENABLED:
        return 0.0
    x = (moment - ENABLED) / tau
    return FINAL * (1 - math.exp(-x) * (math.cos(damping * x) + math.sin(damping * x) / damping))


def overshoot_exit():
    """The last time the ideal overshoot lies outside the band, by bisection"""
    def outside(moment):
        return not LOWER <= overshoot(moment) / FINAL <= UPPER
    moment = ENABLED + 2e-6
    while not outside(moment):
        moment -= 0.1e-9
    early, late = moment, moment + 0.1e-9
    for _ in range(60):
        middle = (early + late) / 2
        early, late = (middle, late) if outside(middle) else (early, middle)
    return early


def test_overshoot_is_read_at_its_last_exit_from_above(tmp_path):
    print("second-order rise with a 25 % overshoot")
    result = read_figure(write(tmp_path, record(overshoot)))
    assert result["side"] == "above"
    assert_close(result["settle_us"], (overshoot_exit() - ENABLED) * 1e6)


# band edges

@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("margin", [-0.03, +0.03], ids=["inside", "past"])
def test_late_excursion_counts_only_past_one_db(tmp_path, side, margin):
    level_db = side * (1 + margin)
    level = 10 ** (level_db / 20)
    print(f"settled, then a plateau at {level_db:+.2f} dB from 1.4 us to 1.7 us")
    amplitude = with_excursions(rising(50e-9), (1.4e-6, 1.7e-6, level))
    result = read_figure(write(tmp_path, record(amplitude)))
    if margin < 0:
        assert result["side"] == "below"
        assert_close(result["settle_us"], rise_settling(50e-9) * 1e6)
    else:
        assert result["side"] == ("above" if side > 0 else "below")
        assert_close(result["settle_us"], (excursion_exit(1.7e-6, level) - ENABLED) * 1e6)


@pytest.mark.parametrize("first, second", [(0.5, 0.85), (0.85, 0.5), (1.3, 0.75), (0.75, 1.3)],
                         ids=["deep-then-shallow", "shallow-then-deep", "above-then-below", "below-then-above"])
def test_later_of_two_excursions_is_read(tmp_path, first, second):
    print(f"settled, then excursions to {first} of final at 1.1 us and {second} at 1.7 us")
    amplitude = with_excursions(rising(50e-9), (1.1e-6, 1.2e-6, first), (1.7e-6, 1.8e-6, second))
    result = read_figure(write(tmp_path, record(amplitude)))
    assert result["side"] == ("above" if second > 1 else "below")
    assert_close(result["settle_us"], (excursion_exit(1.8e-6, second) - ENABLED) * 1e6)


# pd's 50 % point

@pytest.mark.parametrize("low, expected", [(0.0, 1.75), (0.6, 1.6)])
def test_pd_midpoint_uses_its_own_levels(low, expected):
    print(f"pd from 3.0 V to {low} V crosses its midpoint at {expected}")
    crossing = settle.enable_time([0.0, 1.0, 2.0, 3.0], [3.0, 3.0, 1.0, low], latest=2.5)
    assert crossing == pytest.approx(expected)


def test_pd_first_fall_is_taken():
    print("pd falls, rises and falls again")
    crossing = settle.enable_time([0.0, 1.0, 2.0, 3.0, 4.0], [3.0, 0.0, 3.0, 0.0, 0.0], latest=3.5)
    assert crossing == pytest.approx(0.5)


@pytest.mark.parametrize("swing, passes", [(1.01, True), (0.99, False)])
def test_pd_swing_limit(swing, passes):
    print(f"pd falls by {swing} V, the limit is {settle.MINIMUM_SWING} V")
    times, pd = [0.0, 1.0, 2.0], [3.0, 3.0, 3.0 - swing]
    if passes:
        assert settle.enable_time(times, pd, latest=2.0) == pytest.approx(1.5)
    else:
        with pytest.raises(settle.SettleError, match="pd never falls"):
            settle.enable_time(times, pd, latest=2.0)


@pytest.mark.parametrize("latest, passes", [(1.5 + 1e-9, True), (1.5 - 1e-9, False)])
def test_pd_must_fall_before_the_final_window(latest, passes):
    print(f"pd crosses at 1.5, the final window starts at {latest}")
    times, pd = [0.0, 1.0, 2.0], [3.0, 3.0, 0.0]
    if passes:
        assert settle.enable_time(times, pd, latest) == pytest.approx(1.5)
    else:
        with pytest.raises(settle.SettleError, match="not before the final window"):
            settle.enable_time(times, pd, latest)


# reading limits

def uniform(count, step=0.1e-9):
    return [k * step for k in range(count)]


@pytest.mark.parametrize("count, passes", [(1000, True), (999, False)])
def test_row_count_limit(tmp_path, count, passes):
    print(f"{count} rows, at least 1000 needed")
    path = write(tmp_path, record(rising(50e-9), times=uniform(count)))
    if passes:
        assert len(settle.read(path)[0]) == count
    else:
        with pytest.raises(settle.SettleError, match="fewer than"):
            settle.read(path)


@pytest.mark.parametrize("where", [10, 1500], ids=["early", "late"])
@pytest.mark.parametrize("wide, passes", [(0.500e-9, True), (0.510e-9, False)], ids=["0.500 ns", "0.510 ns"])
def test_step_limit(tmp_path, where, wide, passes):
    # a twentieth of the 99 MHz LO period is 0.5051 ns
    times = uniform(2000)
    times = times[:where] + [moment + wide for moment in times[where - 1:-1]]
    print(f"one step of {wide * 1e9:.4f} ns at row {where}, the limit is 0.5051 ns")
    path = write(tmp_path, record(rising(50e-9), times=times))
    if passes:
        assert len(settle.read(path)[0]) == 2000
    else:
        with pytest.raises(settle.SettleError, match=f"{wide * 1e9:.3f} ns, wider than"):
            settle.read(path)


# inputs that cannot be judged

def good():
    return record(rising(100e-9))


def replace_field(text, line, column, value):
    lines = text.splitlines(keepends=True)
    fields = lines[line - 1].split()
    fields[column] = value
    lines[line - 1] = " ".join(fields) + "\n"
    return "".join(lines)


def swap_rows(text, line):
    lines = text.splitlines(keepends=True)
    lines[line - 1], lines[line] = lines[line], lines[line - 1]
    return "".join(lines)


FAILURES = {
    "empty": (lambda: "", "empty"),
    "blank": (lambda: "\n\n", "empty"),
    "truncated last row": (lambda: good()[:-25], "no line end, the file is truncated"),
    "short last row": (lambda: good().rsplit(" ", 3)[0] + "\n", "has 5 numbers, not 6"),
    "garbled number": (lambda: replace_field(good(), 500, 1, "1.2.3e-06"), "line 500: '1.2.3e-06' is not"),
    "underscore in number": (lambda: replace_field(good(), 500, 3, "1_0"), "line 500: '1_0' is not"),
    "nan": (lambda: replace_field(good(), 700, 3, "nan"), "line 700: 'nan' is not a finite number"),
    "minus nan": (lambda: replace_field(good(), 700, 1, "-nan"), "line 700: '-nan' is not a finite number"),
    "overflow": (lambda: replace_field(good(), 700, 5, "1e999"), "line 700: a number overflows"),
    "time columns differ": (lambda: replace_field(good(), 900, 2, "1.0e-07"), "line 900: the three time"),
    "time goes back": (lambda: swap_rows(good(), 900), "line 901: time"),
    "shorter than the final window": (lambda: record(rising(100e-9), stop=0.45e-6), "shorter than the 0.5 us"),
    "ends before the final window": (lambda: record(rising(100e-9), stop=0.9e-6), "not before the final window"),
    "pd never falls": (lambda: record(rising(100e-9), pd=lambda moment: 3.0), "pd never falls"),
    "starts inside the band": (lambda: record(lambda moment: FINAL), "never leaves the band after pd falls"),
    "leaves the band only before pd falls": (
        lambda: record(with_excursions(lambda moment: FINAL, (0.2e-6, 0.3e-6, 0.5))),
        "never leaves the band after pd falls"),
    "above the band in the final window": (
        lambda: record(with_excursions(rising(50e-9), (2.7e-6, 2.75e-6, 1.4))), "not settled by the end"),
    "below the band in the final window": (
        lambda: record(with_excursions(rising(50e-9), (2.7e-6, 2.75e-6, 0.6))), "not settled by the end"),
    "no output": (lambda: record(lambda moment: 0.0, leakage=0.0), "not positive"),
}


@pytest.mark.parametrize("case", list(FAILURES))
def test_unjudgeable_record_fails_without_a_figure(tmp_path, capsys, case):
    make, reason = FAILURES[case]
    path = write(tmp_path, make())
    status = settle.main([str(path)])
    out, err = capsys.readouterr()
    print(f"{case}: exit {status}, {err.strip()}")
    assert status != 0
    assert out == ""
    assert err.count("\n") == 1 and reason in err


def test_envelope_still_rising_at_the_end_fails(tmp_path, capsys):
    print("exponential rise, tau 2 us, 1 dB short of its final value at the end of the record")
    path = write(tmp_path, record(rising(2e-6)))
    capsys.readouterr()
    status = settle.main([str(path)])
    out, err = capsys.readouterr()
    print(f"exit {status}, out {out.strip()!r}, err {err.strip()!r}")
    assert status != 0 and out == "" and "not settled by the end" in err


def drifting(drift_db):
    """A fast rise, then a straight ramp over the last 1 us whose two 0.5 us window means differ by drift_db"""
    ratio = 10 ** (drift_db / 20)
    slope = (ratio - 1) / (0.75e-6 - 0.25e-6 * ratio)
    start = STOP - 1e-6
    base = rising(50e-9)
    return lambda moment: base(moment) * (1 + slope * max(moment - start, 0.0))


@pytest.mark.parametrize("drift_db, passes", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)],
                         ids=["rising_just_under", "rising_just_past", "falling_just_under", "falling_just_past"])
def test_drift_limit_between_the_last_two_windows(tmp_path, capsys, drift_db, passes):
    print(f"envelope drifting {drift_db:+.2f} dB between the last two windows, limit {settle.DRIFT_DB} dB")
    capsys.readouterr()
    status = settle.main([str(write(tmp_path, record(drifting(drift_db))))])
    out, err = capsys.readouterr()
    print(f"exit {status}, out {out.strip()!r}, err {err.strip()!r}")
    assert (status == 0) is passes
    if not passes:
        assert "not settled by the end" in err and out == ""


def test_record_too_short_to_judge_the_drift_fails(tmp_path, capsys):
    print("pd falls 0.8 us before the end, leaving no window before the final one")
    capsys.readouterr()
    status = settle.main([str(write(tmp_path, record(rising(50e-9), stop=EDGE + 0.8e-6)))])
    out, err = capsys.readouterr()
    print(f"exit {status}, err {err.strip()!r}")
    assert status != 0 and out == "" and "drift cannot be judged" in err


def test_binary_file_fails(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    path.write_bytes(b"\x00\xff\xfe" * 100)
    status = settle.main([str(path)])
    out, err = capsys.readouterr()
    print(f"binary file: exit {status}, {err.strip()}")
    assert status != 0 and out == "" and "not a text file" in err


# the script as the sign-off tool runs it

def run_script(arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    started = time.perf_counter()
    done = subprocess.run(["python3", "benches/settle.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    print(f"  python3 benches/settle.py {' '.join(arguments)}: exit {done.returncode} in "
          f"{time.perf_counter() - started:.2f} s, out {done.stdout.strip()!r}, err {done.stderr.strip()!r}")
    return done


def test_script_prints_one_figure_from_signoff_dir(tmp_path):
    print("startup.txt in SIGNOFF_DIR")
    path = write(tmp_path, record(rising(100e-9)))
    done = run_script([], folder=tmp_path)
    expected = settle.measure(*settle.read(path))["settle_us"]
    assert done.returncode == 0 and done.stderr == ""
    assert done.stdout == f"settle_us = {expected:.4f}\n"


def test_script_fails_on_a_missing_file(tmp_path):
    print("SIGNOFF_DIR without startup.txt")
    done = run_script([], folder=tmp_path)
    assert done.returncode != 0 and "settle_us" not in done.stdout
    assert "startup.txt" in done.stderr and done.stderr.count("\n") == 1


def test_script_fails_without_signoff_dir():
    print("neither SIGNOFF_DIR nor a file")
    done = run_script([])
    assert done.returncode != 0 and "settle_us" not in done.stdout and "SIGNOFF_DIR" in done.stderr


def test_script_fails_on_a_garbled_number(tmp_path):
    print("a garbled number at line 500")
    path = write(tmp_path, replace_field(good(), 500, 3, "3.1x-07"))
    done = run_script([str(path)])
    assert done.returncode != 0 and "settle_us" not in done.stdout
    assert "line 500" in done.stderr and done.stderr.count("\n") == 1


def test_two_files_are_refused(tmp_path, capsys):
    path = write(tmp_path, good())
    status = settle.main([str(path), str(path)])
    out, err = capsys.readouterr()
    print(f"two files: exit {status}, {err.strip()}")
    assert status != 0 and out == "" and "usage" in err


def test_script_imports_the_standard_library_only():
    tree = ast.parse(SCRIPT.read_text())
    names = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import)
             for alias in node.names}
    names |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    print(f"imports: {sorted(names)}")
    assert names and names <= sys.stdlib_module_names
