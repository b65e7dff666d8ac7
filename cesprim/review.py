"""Design-review runs of the mixer"""

import csv
import importlib.util
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cesprim import bench as benches
from cesprim.bench import CheckFailed, seconds
from cesprim.checks import tempco as tempco_check
from cesprim.sizing import compare, kit, load_model, mixer, transient

PROJECT = Path(__file__).resolve().parents[1]
SETTLE = PROJECT / "benches" / "settle.py"
NETLIST = Path("build/xschem/gilbert_mixer.spice")
ROOT = Path("build/review")
LIMITS = Path("signoff/gilbert_mixer.limits.toml")
SIZING = Path("data/sizing/mixer.toml")
VALUES = Path("build/signoff/gilbert_mixer/spec/values.csv")
BENCHES = {name: Path(f"benches/{name}.sp") for name in ("conversion", "supply", "startup", "offset")}
RUNS = 3
NOMINAL = ("tt", 27, 3.3)
COLD_SLOW = ("sf", -40, 3.0)

# CDEC sweep
DECOUPLING = re.compile(r"^xcdec_\d+$", re.IGNORECASE)
UNIT_PF = 0.25
CDEC_UNITS = [1, 4, 8]
RESOLUTION_US = 0.01
GATE = "v(xdut.bias)"
GATE_BAND = 0.01

# MSER width
WIDTH = re.compile(r"(?<![\w.])(w\s*=\s*)(\S+)", re.IGNORECASE)
QUARTER = 0.25

# short and long forms
IF_FREQUENCY = transient.IF_FREQUENCY
LO_PERIOD = 1 / transient.LO_FREQUENCY
LONG_CONVERSION_STOP = 6e-6
LONG_CONVERSION_PERIODS = 4
LONG_OFFSET_PERIODS = 500
LONG_STARTUP_STOP = 6e-6
TOLERANCES = {"gain_db": 0.2, "thd_pct": 0.2, "vos_mv": 1.0, "settle_us": 0.02}
FIGURES = {"conversion": ["gain_db", "thd_pct"], "offset": ["vos_mv"], "startup": ["settle_us"]}
UNITS = {"gain_db": "dB", "thd_pct": "%", "vos_mv": "mV", "settle_us": "us"}
PHASE = "2*pi*1e6*(time - time[0])"
MEASURE = re.compile(r"^(\s*meas\s+tran\s+\w+\s+avg\s+\S+\s+from=)(\S+)(\s+to=)(\S+)(.*)$", re.IGNORECASE)
GUARD = re.compile(r"^(\s*if\s+reached\s*>=\s*)(\S+)(\s*)$", re.IGNORECASE)
PULSE = re.compile(r"pulse\s*\(([^)]*)\)", re.IGNORECASE)

# hand estimate of the offset
GLOBALS = Path("continuous/models_global.spice")
BODY_MISMATCH = "sw_mm_sky130_fd_pr__res_xhigh_po"
HEAD_MISMATCH = "sw_mm_sky130_fd_pr__res_generic_po_head"
OFFSET_ROW = "if_offset"
SAMPLED = re.compile(r"3sigma of (\d+) samples")

# offset at the cold end, Gilbert-cell mixer, Budgets
COLD_POINT = ("tt", mixer.COLD, mixer.LOW_SUPPLY)
COLD_RESISTOR = "high"
COLD_SAMPLES = 100


def settle_module():
    specification = importlib.util.spec_from_file_location("settle", SETTLE)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


settle = settle_module()


def describe(point):
    process, temp, vdd = point
    return f"{process}, {temp} C, {vdd:.1f} V"


def folder_name(point, label):
    process, temp, vdd = point
    return f"{process}_{temp}_{vdd:.1f}_{label}"


def read_netlist(path):
    if not Path(path).is_file():
        raise CheckFailed(f"{path}: no such netlist; run cesprim netlist first")
    return Path(path).read_text()


def time_text(value):
    return f"{value * 1e6:.12g}u"


# netlist edits

def instances(text):
    """The netlist's lines and each statement's first word with the indices of its lines"""
    lines = text.splitlines()
    found = [(benches.words_of(lines, indices)[0][0], indices) for indices in benches.statements(text)]
    return lines, found


def decoupling(text, units):
    """The netlist with CDEC made of that many copies of its first unit, named on from it; the units it had"""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise CheckFailed(f"{units!r} CDEC units, a whole number of at least one is needed")
    lines, found = instances(text)
    cells = [(name, indices) for name, indices in found if DECOUPLING.match(name)]
    if not cells:
        raise CheckFailed("no XCDEC_ instance in the netlist, so CDEC cannot be set")

    # refuse units that differ, as copies of the first would change the capacitor
    name, first = cells[0]
    template = [lines[index].lstrip()[len(name):] if index == first[0] else lines[index] for index in first]
    for other, indices in cells[1:]:
        body = [lines[index].lstrip()[len(other):] if index == indices[0] else lines[index] for index in indices]
        if body != template:
            raise CheckFailed(f"{other} differs from {name}, so the CDEC units are not alike")

    # write the copies where the first unit stood
    prefix = name[:name.rindex("_") + 1]
    copies = []
    for unit in range(units):
        copies += [f"{prefix}{unit}{template[0]}", *template[1:]]
    dropped = {index for _, indices in cells for index in indices}
    edited = []
    for index, line in enumerate(lines):
        if index == first[0]:
            edited += copies
        elif index not in dropped:
            edited.append(line)
    return "\n".join(edited) + "\n", len(cells)


def series_switch(text):
    """The line holding XMSER's W= and the width in um"""
    lines, found = instances(text)
    matches = [indices for name, indices in found if name.lower() == "xmser"]
    if len(matches) != 1:
        raise CheckFailed(f"{len(matches)} XMSER instances in the netlist, one is needed to set MSER's width")
    places = [index for index in matches[0] for _ in WIDTH.findall(lines[index])]
    if len(places) != 1:
        raise CheckFailed(f"XMSER: W= given {len(places)} times, once is needed")
    value = WIDTH.search(lines[places[0]]).group(2)
    if not benches.NUMBER.fullmatch(value) or not float(value) > 0:
        raise CheckFailed(f"XMSER: W={value} is not a positive width in um")
    return places[0], float(value)


def series_width(text, width):
    """The netlist with XMSER at that width"""
    if not width > 0:
        raise CheckFailed(f"MSER width {width!r} is not positive")
    line, _ = series_switch(text)
    lines = text.splitlines()
    lines[line] = WIDTH.sub(lambda match: f"{match.group(1)}{width:g}", lines[line])
    return "\n".join(lines) + "\n"


# bench edits

def tran(lines, bench):
    """The index and words of the bench's one tran line"""
    found = [index for index, line in enumerate(lines) if line.lower().split()[:1] == ["tran"]]
    if len(found) != 1:
        raise CheckFailed(f"{bench}: {len(found)} tran lines, one is needed")
    words = lines[found[0]].split()
    if len(words) < 3:
        raise CheckFailed(f"{bench}: the tran line {lines[found[0]]!r} gives no stop time")
    return found[0], words


def whole(count, what):
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise CheckFailed(f"{what} holds {count:.6f} periods, not a whole number")
    return round(count)


def long_conversion(lines, stop=LONG_CONVERSION_STOP, periods=LONG_CONVERSION_PERIODS):
    """The conversion bench with its record moved to the last periods IF periods before stop

    The DFT takes the mean over the record's samples, the last left out, with a
    1 MHz phase from the record's first sample, so it stays right over any
    whole number of IF periods.
    """
    lines = list(lines)
    if not any(PHASE in line for line in lines) or not any("mean(" in line for line in lines):
        raise CheckFailed(f"conversion: no DFT over the record with the phase {PHASE}, so the record cannot be "
                          f"lengthened")
    index, words = tran(lines, "conversion")
    if len(words) < 4:
        raise CheckFailed(f"conversion: the tran line {lines[index]!r} gives no start of the record")
    whole((seconds(words[2]) - seconds(words[3])) * IF_FREQUENCY, "conversion: the short record")
    start = stop - periods / IF_FREQUENCY
    words[2], words[3] = time_text(stop), time_text(start)
    whole((seconds(words[2]) - seconds(words[3])) * IF_FREQUENCY, "conversion: the long record")
    lines[index] = " ".join(words)
    return lines


def long_offset(lines, periods=LONG_OFFSET_PERIODS):
    """The offset bench averaging over periods LO periods from the same start, its tran and guard moved with it"""
    lines = list(lines)
    windows = [index for index, line in enumerate(lines) if MEASURE.match(line)]
    guards = [index for index, line in enumerate(lines) if GUARD.match(line)]
    if len(windows) != 1:
        raise CheckFailed(f"offset: {len(windows)} averaging windows (meas tran ... avg ... from= to=), one is needed")
    if len(guards) != 1:
        raise CheckFailed(f"offset: {len(guards)} guards (if reached >= ...), one is needed")
    window, guard = MEASURE.match(lines[windows[0]]), GUARD.match(lines[guards[0]])
    start, end, guarded = seconds(window.group(2)), seconds(window.group(4)), seconds(guard.group(2))
    whole((end - start) / LO_PERIOD, "offset: the short window")
    if not math.isclose(guarded, end, rel_tol=1e-9):
        raise CheckFailed(f"offset: the guard waits for {guarded:g} s, not the window's end at {end:g} s")

    # move the window's end, the guard and the tran's stop by the same time
    index, words = tran(lines, "offset")
    stop = seconds(words[2])
    if stop < end:
        raise CheckFailed(f"offset: the tran stops at {stop:g} s, before the window ends at {end:g} s")
    later = start + periods * LO_PERIOD
    lines[windows[0]] = f"{window.group(1)}{window.group(2)}{window.group(3)}{time_text(later)}{window.group(5)}"
    lines[guards[0]] = f"{guard.group(1)}{later:.12g}{guard.group(3)}"
    words[2] = time_text(stop + later - end)
    lines[index] = " ".join(words)
    return lines


def long_startup(lines, stop=LONG_STARTUP_STOP):
    """The start-up bench with its record run on to stop, pd held low through it"""
    lines = list(lines)
    index, words = tran(lines, "startup")
    pulses = [PULSE.search(line) for line in lines if line.lower().split()[:1] == ["vpd"]]
    if len(pulses) != 1 or pulses[0] is None:
        raise CheckFailed("startup: no Vpd PULSE, so pd's low time cannot be read")
    fields = pulses[0].group(1).split()
    if len(fields) < 6:
        raise CheckFailed(f"startup: Vpd's PULSE({pulses[0].group(1)}) gives no pulse width")
    delay, fall, width = (seconds(field) for field in (fields[2], fields[4], fields[5]))
    if delay + fall + width < stop:
        raise CheckFailed(f"startup: pd rises again at {(delay + fall + width) * 1e6:g} us, inside the "
                          f"{stop * 1e6:g} us record")
    words[2] = time_text(stop)
    lines[index] = " ".join(words)
    return lines


def with_gate_line(lines):
    """The start-up bench also writing the gate line of the first block"""
    found = [index for index, line in enumerate(lines) if line.lower().split()[:2] == ["wrdata", "startup.txt"]]
    if len(found) != 1:
        raise CheckFailed(f"startup: {len(found)} 'wrdata startup.txt' lines, one is needed")
    lines = list(lines)
    lines.insert(found[0] + 1, f"wrdata gate.txt {GATE}")
    return lines


def with_drop(lines):
    """The supply bench also printing the drop across the load at ifp, at its first operating point"""
    found = [index for index, line in enumerate(lines) if line.lower().split() == ["op"]]
    if not found:
        raise CheckFailed("supply: no op line, so the load's drop cannot be read")
    lines = list(lines)
    lines[found[0] + 1:found[0] + 1] = ["let drop_v = v(vdd) - v(ifp)", "print drop_v"]
    return lines


# runs

def settle_figure(path):
    """settle_us as the bench's post script prints it from the written record"""
    result = subprocess.run([sys.executable, str(SETTLE), str(path)], capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()[-1]
        raise CheckFailed(f"the post script exited {result.returncode}: {message}")
    return benches.figures(result.stdout, ["settle_us"])["settle_us"]


def read_gate(path):
    """Time and the gate line's voltage from a wrdata file of one vector"""
    if not Path(path).is_file():
        raise CheckFailed(f"ngspice wrote no {path}")
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(benches.NUMBER.fullmatch(field) for field in fields):
            raise CheckFailed(f"{path}: line {number} is not a time and a voltage")
        moment, value = (float(field) for field in fields)
        if not (math.isfinite(moment) and math.isfinite(value)):
            raise CheckFailed(f"{path}: line {number}: a number overflows")
        if times and moment <= times[-1]:
            raise CheckFailed(f"{path}: line {number}: time {moment:g} s does not follow {times[-1]:g} s")
        times.append(moment)
        values.append(value)
    if len(times) < settle.MINIMUM_ROWS:
        raise CheckFailed(f"{path}: {len(times)} rows, fewer than {settle.MINIMUM_ROWS}")
    return times, values


def gate_settling(times, values, enabled, band=GATE_BAND):
    """The time from pd's 50 % point to the gate line's last exit from the band around its final value

    The gate line is averaged over one LO period, as the envelope is, and its
    final value is its mean over the post script's final window.
    """
    try:
        integral = settle.Integral(times, values)
        grid, averages = settle.envelope(integral)
        settled = times[-1] - settle.FINAL_WINDOW
        final = integral.mean(settled, times[-1])
        if not final > 0:
            raise CheckFailed(f"the gate line ends at {final:g} V, not positive")
        crossing, _ = settle.last_exit(grid, averages, final * (1 - band), final * (1 + band), enabled, settled)
    except settle.SettleError as error:
        raise CheckFailed(f"gate line: {error}") from error
    return (crossing - enabled) * 1e6, final


def startup(point, netlist, lines, folder, gate=False, note=""):
    """settle_us of one start-up run, and the gate line's settling when asked"""
    process, temp, vdd = point
    if gate:
        lines = with_gate_line(lines)
    title = ", ".join(["Start-up bench", describe(point), *([note] if note else [])])
    text = benches.deck(title, process, temp, vdd, lines)
    benches.run(folder, text, netlist, outputs=["startup.txt", "gate.txt"])
    result = {"settle_us": settle_figure(folder / "startup.txt")}
    if gate:
        try:
            times, _, _, pd = settle.read(folder / "startup.txt")
            enabled = settle.enable_time(times, pd, times[-1] - settle.FINAL_WINDOW)
        except settle.SettleError as error:
            raise CheckFailed(str(error)) from error
        result["gate_us"], result["gate_v"] = gate_settling(*read_gate(folder / "gate.txt"), enabled)
    return result


def bench_run(bench, point, netlist, lines, folder):
    """The figures one conversion, offset or start-up run prints"""
    if bench == "startup":
        return startup(point, netlist, lines, folder)
    process, temp, vdd = point
    text = benches.deck(f"{bench.capitalize()} bench, {describe(point)}", process, temp, vdd, lines)
    return benches.figures(benches.run(folder, text, netlist), FIGURES[bench])


def run_all(jobs, out=print):
    """Run (label, function) jobs, at most RUNS at once; each result or its error"""
    def one(job):
        label, work = job
        out(f"running {label}")
        start = time.monotonic()
        try:
            result = work()
        except (CheckFailed, ValueError, OSError, subprocess.SubprocessError) as error:
            out(f"failed {label}: {error}")
            return {"error": str(error)}
        shown = ", ".join(f"{name} {value:.4f}" for name, value in result.items())
        out(f"done {label} in {time.monotonic() - start:.0f} s: {shown}")
        return result
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        return list(pool.map(one, jobs))


def value(result, name):
    """A figure of a run as a finite number, or None"""
    found = result.get(name) if isinstance(result, dict) else None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        return None
    return float(found)


def shown(number, width=9, digits=4):
    if number is None:
        return f"{'-':>{width}}"
    return f"{number if round(number, digits) else 0.0:>{width}.{digits}f}"


# CDEC sweep, Design review, R5

def growing(figures, resolution=RESOLUTION_US):
    """Problems unless each figure exceeds the one before by more than the resolution"""
    found = []
    for (label, figure) in figures:
        if figure is None:
            found.append(f"{label}: no figure")
    if found:
        return found
    for (before, earlier), (after, later) in zip(figures, figures[1:]):
        if not later - earlier > resolution:
            found.append(f"{after} reads {later:.4f} us, not more than {resolution:g} us over {earlier:.4f} us "
                         f"at {before}")
    return found


def cdec(netlist=NETLIST, root=ROOT, units=CDEC_UNITS, out=print):
    """Start-up at tt, 27 C, 3.3 V against CDEC; True when the figure grows with it"""
    text = read_netlist(netlist)
    variants = [(count, decoupling(text, count)[0]) for count in units]
    lines = benches.own_lines(BENCHES["startup"])

    # refuse a bench that writes no record before any run
    with_gate_line(lines)
    out(f"CDEC of {decoupling(text, 1)[1]} units in {netlist}; start-up at {describe(NOMINAL)} with "
        f"{', '.join(str(count) for count in units)} units")

    # run each CDEC in its own folder
    jobs = []
    for count, source in variants:
        folder = Path(root) / "cdec" / folder_name(NOMINAL, f"cdec{count}")
        jobs.append((f"CDEC {count * UNIT_PF:g} pF", lambda source=source, folder=folder, count=count:
                     startup(NOMINAL, source, lines, folder, gate=True, note=f"CDEC {count * UNIT_PF:g} pF")))
    results = run_all(jobs, out)

    # print the table and judge the order
    out("")
    out(f"{'CDEC':>8} {'units':>5} {'settle us':>9} {'gate us':>9} {'gate V':>7}")
    labels = [f"{count * UNIT_PF:g} pF" for count in units]
    for label, count, result in zip(labels, units, results):
        out(f"{label:>8} {count:>5} {shown(value(result, 'settle_us'))} "
            f"{shown(value(result, 'gate_us'))} {shown(value(result, 'gate_v'), 7, 3)}")
    out(f"settle us is the post script's figure; gate us is the time for the LO-period average of {GATE} to stay "
        f"within {GATE_BAND * 100:g} % of its final value, from pd's 50 % point, in the same run.")
    found = [f"{label}: the run failed: {result['error']}" for label, result in zip(labels, results)
             if "error" in result]
    found += growing([(label, value(result, "settle_us")) for label, result in zip(labels, results)])
    for problem in dict.fromkeys(found):
        out(f"FAIL {problem}")
    return not found, results


# MSER width, Design review, R2

def startup_limit(path=LIMITS):
    """The start-up row's maximum from the specification"""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckFailed(f"{path}: cannot read the limits: {error}") from error
    values = [row["max"] for row in rows if row.get("name") == "startup_time" and "max" in row]
    if len(values) != 1 or isinstance(values[0], bool) or not isinstance(values[0], (int, float)):
        raise CheckFailed(f"{path}: no single startup_time row with a max")
    return float(values[0])


def crosses(clean, quarter, limit):
    """Whether the quarter width takes a figure within the limit past it"""
    if clean is None or quarter is None:
        return None
    return clean <= limit < quarter


def mser(netlist=NETLIST, root=ROOT, points=(COLD_SLOW, NOMINAL), out=print):
    """Start-up with the clean and the quarter-width MSER; True when every run gives a figure"""
    text = read_netlist(netlist)
    _, width = series_switch(text)
    widths = [width, width * QUARTER]
    sources = {width: text, width * QUARTER: series_width(text, width * QUARTER)}
    limit = startup_limit()
    lines = benches.own_lines(BENCHES["startup"])
    out(f"MSER of W={width:g} in {netlist}; start-up with W={widths[0]:g} and W={widths[1]:g} at "
        f"{' and '.join(describe(point) for point in points)}")

    # run each point and width in its own folder
    cases = [(point, size) for point in points for size in widths]
    jobs = [(f"{describe(point)}, MSER W={size:g}", lambda point=point, size=size:
             startup(point, sources[size], lines, Path(root) / "mser" / folder_name(point, f"mser{size:g}"),
                     note=f"MSER W={size:g}"))
            for point, size in cases]
    results = run_all(jobs, out)

    # print the table and whether the quarter width crosses the limit
    out("")
    out(f"{'corner':6} {'temp':>5} {'vdd':>4} {'MSER W':>6} {'settle us':>9} {'limit us':>8}")
    figures = {}
    for (point, size), result in zip(cases, results):
        process, temp, vdd = point
        figures[point, size] = value(result, "settle_us")
        out(f"{process:6} {temp:>5} {vdd:>4.1f} {size:>6g} {shown(figures[point, size])} {limit:>8g}")
    for point in points:
        clean, quarter = figures[point, widths[0]], figures[point, widths[1]]
        if clean is None or quarter is None:
            out(f"{describe(point)}: no comparison, a run gave no figure")
            continue
        crossed = crosses(clean, quarter, limit)
        out(f"{describe(point)}: the quarter width moves the figure by {(quarter - clean) * 1e3:+.1f} ns, "
            f"{'past' if crossed else 'not past'} the {limit:g} us limit")
    found = [f"{describe(point)}, MSER W={size:g}: the run failed: {result['error']}"
             for (point, size), result in zip(cases, results) if "error" in result]
    for problem in found:
        out(f"FAIL {problem}")
    return not found, results


# short and long forms, Design review, R6

def agreement(short, long, tolerances=TOLERANCES):
    """Each figure's short and long values and their difference; the problems found"""
    rows, found = [], []
    for name, tolerance in tolerances.items():
        before, after = value(short, name), value(long, name)
        if before is None or after is None:
            missing = " and ".join(form for form, figure in (("short", before), ("long", after)) if figure is None)
            found.append(f"{name}: no figure from the {missing} form")
            rows.append((name, before, after, None, tolerance))
            continue
        difference = after - before
        rows.append((name, before, after, difference, tolerance))
        if abs(difference) > tolerance:
            found.append(f"{name}: the long form reads {after:.4f}, {difference:+.4f} {UNITS[name]} from the short "
                         f"form's {before:.4f}, outside {tolerance:g} {UNITS[name]}")
    return rows, found


def short_long(netlist=NETLIST, root=ROOT, out=print):
    """Each bench's short and long form at tt, 27 C, 3.3 V; True when every figure agrees within its tolerance"""
    source = read_netlist(netlist)
    forms = {}
    for bench, lengthen in (("conversion", long_conversion), ("offset", long_offset), ("startup", long_startup)):
        lines = benches.own_lines(BENCHES[bench])
        forms[bench, "long"], forms[bench, "short"] = lengthen(lines), lines
    out(f"short and long forms of the conversion, offset and start-up benches at {describe(NOMINAL)} on {netlist}")

    # run the long forms first, as they take longest
    order = [(bench, form) for form in ("long", "short") for bench in FIGURES]
    jobs = [(f"{bench} {form}", lambda bench=bench, form=form:
             bench_run(bench, NOMINAL, source, forms[bench, form], Path(root) / "short-long" / f"{bench}_{form}"))
            for bench, form in order]
    results = dict(zip(order, run_all(jobs, out)))

    # compare every figure
    short, long = {}, {}
    for (bench, form), result in results.items():
        (short if form == "short" else long).update({name: result.get(name) for name in FIGURES[bench]})
    rows, found = agreement(short, long)
    out("")
    out(f"{'figure':10} {'short':>9} {'long':>9} {'long-short':>10} {'tolerance':>9}")
    for name, before, after, difference, tolerance in rows:
        out(f"{name:10} {shown(before)} {shown(after)} {shown(difference, 10)} {tolerance:>9g}")
    out(f"short: the committed decks. long: conversion over {LONG_CONVERSION_PERIODS} IF periods before "
        f"{LONG_CONVERSION_STOP * 1e6:g} us, offset over {LONG_OFFSET_PERIODS} LO periods, start-up with a "
        f"{LONG_STARTUP_STOP * 1e6:g} us record.")
    found = [f"{bench} {form}: the run failed: {result['error']}"
             for (bench, form), result in results.items() if "error" in result] + found
    for problem in found:
        out(f"FAIL {problem}")
    return not found, results


# hand estimate of the offset, Design review, R8

def kit_parameter(name, path=None):
    """A parameter the kit's global models file sets, once, as a positive number"""
    path = Path(path) if path else kit.combined() / GLOBALS
    if not path.is_file():
        raise CheckFailed(f"{path}: no such file")
    pattern = re.compile(rf"(?<![\w]){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    values = [match.group(1) for line in path.read_text().splitlines()
              for match in [pattern.search(line.split(";")[0])] if match]
    if len(values) != 1:
        raise CheckFailed(f"{path}: {name} set {len(values)} times, once is needed")
    if not benches.NUMBER.fullmatch(values[0]) or not float(values[0]) > 0:
        raise CheckFailed(f"{path}: {name} = {values[0]!r}, not a positive number")
    return float(values[0])


def sampled_offset(path=VALUES, netlist=None):
    """The offset row's 3 sigma half-width, mean and sample count from signoff's values.csv"""
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"{path}: no such file; run signoff first")
    try:
        with path.open(newline="") as stream:
            rows = [row for row in csv.DictReader(stream) if row.get("row") == OFFSET_ROW]
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise CheckFailed(f"{path}: cannot read it: {error}") from error
    rows = [row for row in rows if SAMPLED.search(row.get("where") or "")]
    names = sorted({row.get("netlist") for row in rows})
    if netlist is None and len(names) > 1:
        raise CheckFailed(f"{path}: the {OFFSET_ROW} row holds the netlists {', '.join(names)}; name one")
    chosen = [row for row in rows if row.get("netlist") == (netlist or (names[0] if names else None))]
    if not chosen:
        raise CheckFailed(f"{path}: no sampled {OFFSET_ROW} row")

    # read the mean minus and plus 3 sigma, each once
    values = sorted({row["value"] for row in chosen})
    counts = {SAMPLED.search(row["where"]).group(1) for row in chosen}
    if len(values) != 2 or len(counts) != 1:
        raise CheckFailed(f"{path}: the {OFFSET_ROW} row holds {len(values)} values over {len(counts)} sample "
                          f"counts, the mean minus and plus 3 sigma of one run are needed")
    try:
        low, high = sorted(float(text) for text in values)
    except ValueError as error:
        raise CheckFailed(f"{path}: the {OFFSET_ROW} row holds a value that is not a number: {error}") from error
    if not (math.isfinite(low) and math.isfinite(high)) or not high > low:
        raise CheckFailed(f"{path}: the {OFFSET_ROW} row reads {low:g} to {high:g} mV, not a spread")
    return {"three_sigma_mv": (high - low) / 2, "mean_mv": (high + low) / 2, "samples": int(counts.pop()),
            "low_mv": low, "high_mv": high}


def hand_offset(drop, width, length, body, head=None, share=1.0):
    """The 3 sigma of the IF offset from the loads: the drop times sqrt(2) times one load's sigma, times 3

    With a head coefficient, the body's sigma is weighted by its share of the
    load and the heads' sigma by theirs, the kit drawing one head value for
    both ends of a resistor.
    """
    for name, number in (("drop", drop), ("width", width), ("length", length), ("coefficient", body)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) \
                or not number > 0:
            raise CheckFailed(f"the {name} {number!r} is not a positive number")
    sigma = share * body / math.sqrt(width * length)
    if head is not None:
        sigma = math.hypot(sigma, (1 - share) * head / math.sqrt(width))
    return 3 * drop * math.sqrt(2) * sigma * 1e3


def offset_hand(netlist=NETLIST, root=ROOT, values=VALUES, sizing=SIZING, signoff_netlist=None, out=print):
    """The hand 3 sigma of the IF offset against signoff's sampled figure; True within the factor of 2"""
    source = read_netlist(netlist)
    length = transient.read_sizing(sizing).load_length
    width = load_model.WIDTH
    body = kit_parameter(BODY_MISMATCH)
    head = kit_parameter(HEAD_MISMATCH)
    sampled = sampled_offset(values, signoff_netlist)
    load = load_model.Load(width, length)
    share = load.body / load.nominal()
    lines = with_drop(benches.own_lines(BENCHES["supply"]))
    out(f"loads of w {width:g} um, l {length:g} um from {sizing}; drop from the supply bench at "
        f"{describe(NOMINAL)} on {netlist}")

    # read the drop at the operating point
    process, temp, vdd = NOMINAL
    folder = Path(root) / "offset-hand" / folder_name(NOMINAL, "supply")
    text = benches.deck(f"Supply bench, {describe(NOMINAL)}, load drop", process, temp, vdd, lines)
    result = run_all([("supply bench", lambda: benches.figures(benches.run(folder, text, source), ["drop_v"]))],
                     out)[0]
    if "error" in result:
        out(f"FAIL the supply run failed: {result['error']}")
        return False, result
    drop = result["drop_v"]

    # compare the hand figure with signoff's
    hand = hand_offset(drop, width, length, body)
    refined = hand_offset(drop, width, length, body, head, share)
    try:
        agrees = compare.within(hand, sampled["three_sigma_mv"])
    except compare.ComparisonFailed as error:
        out(f"FAIL {error}")
        return False, result
    ratio = hand / sampled["three_sigma_mv"]
    out("")
    rows = [("drop across the load at ifp", f"{drop:.4f} V"),
            (f"{BODY_MISMATCH}", f"{body:.4g}"),
            ("one load's sigma, coefficient over sqrt(w l)", f"{body / math.sqrt(width * length) * 100:.4f} %"),
            ("hand sigma, drop x sqrt(2) x load sigma", f"{hand / 3:.3f} mV"),
            ("hand 3 sigma", f"{hand:.2f} mV"),
            ("body's share of the load", f"{share * 100:.2f} %"),
            (f"hand 3 sigma with the heads, their coefficient {head:.4g}", f"{refined:.2f} mV"),
            (f"signoff's 3 sigma of {sampled['samples']} samples, half of {sampled['low_mv']:.3f} to "
             f"{sampled['high_mv']:.3f} mV", f"{sampled['three_sigma_mv']:.2f} mV"),
            ("signoff's mean", f"{sampled['mean_mv']:+.2f} mV"),
            ("hand over signoff", f"{ratio:.3f}, limit {1 / compare.FACTOR:g} to {compare.FACTOR:g}")]
    for name, figure in rows:
        out(f"{name:72} {figure}")
    if not agrees:
        out(f"FAIL the hand 3 sigma of {hand:.2f} mV is not within a factor of {compare.FACTOR:g} of signoff's "
            f"{sampled['three_sigma_mv']:.2f} mV")
    return agrees, {**result, "hand_mv": hand, "refined_mv": refined, **sampled}


# offset at the cold end, recorded and not judged

def samples_count(samples):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise CheckFailed(f"{samples!r} samples, a whole number of at least two is needed")
    return samples


def mismatch_deck(point, resistor, seed, lines):
    """The offset bench at a point and resistor corner with the kit's mismatch on, drawn from a fixed seed

    The kit's section of a process corner with mismatch holds the typical
    resistor, so another resistor corner's parameters are included after it.
    """
    process, temp, vdd = point
    includes = [] if resistor == "typical" else [transient.resistor_parameters(resistor)]
    title = f"Offset bench, {describe(point)}, {resistor} resistor, mismatch sample of seed {seed}"
    return benches.deck(title, f"{process}_mm", temp, vdd, [f".option seed={seed}"] + lines, includes)


def spread(values):
    """The mean, the sample sigma and the mean minus and plus 3 sigma of the sampled offsets"""
    if len(values) < 2 or not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise CheckFailed(f"{len(values)} offsets {values[:4]}, at least two finite numbers are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean_mv": mean, "sigma_mv": sigma, "low_mv": mean - 3 * sigma, "high_mv": mean + 3 * sigma,
            "worst_mv": max(abs(mean - 3 * sigma), abs(mean + 3 * sigma)), "samples": len(values)}


def offset_cold(netlist=NETLIST, root=ROOT, samples=COLD_SAMPLES, point=COLD_POINT, resistor=COLD_RESISTOR,
                out=print):
    """The IF offset's mean and 3 sigma over fixed-seed mismatch samples at the cold end; True when every run read

    The loads carry the body's coefficient at the point's temperature, which
    ngspice leaves out, as in the temperature check. The seeds run from 1,
    as in signoff's samples.
    """
    samples_count(samples)
    process, temp, vdd = point
    source = read_netlist(netlist)
    scaled, loads = tempco_check.scaled(source, temp, resistor)
    lines = benches.own_lines(BENCHES["offset"])
    lengths = ", ".join(f"{load['scaled']:.2f}" for load in loads)
    out(f"offset bench at {describe(point)}, {resistor} resistor, loads of {netlist} scaled to {lengths} um, "
        f"{samples} mismatch samples of seeds 1 to {samples}")

    # run each sample in its own folder
    def job(seed):
        folder = Path(root) / "offset-cold" / folder_name(point, f"{resistor}_seed{seed}")
        text = mismatch_deck(point, resistor, seed, lines)
        return f"seed {seed}", lambda: benches.figures(benches.run(folder, text, scaled), ["vos_mv"])
    results = run_all([job(seed) for seed in range(1, samples + 1)], out)
    failed = [seed for seed, result in enumerate(results, 1) if value(result, "vos_mv") is None]
    if failed:
        out(f"FAIL {len(failed)} of {samples} samples gave no offset, seeds {', '.join(map(str, failed[:10]))}")
        return False, {"failed": failed}

    # print the spread, recorded and not judged
    found = spread([result["vos_mv"] for result in results])
    out("")
    rows = [("samples", f"{found['samples']}"), ("mean", f"{found['mean_mv']:+.3f} mV"),
            ("sigma", f"{found['sigma_mv']:.3f} mV"),
            ("mean minus and plus 3 sigma", f"{found['low_mv']:+.2f} mV to {found['high_mv']:+.2f} mV"),
            ("the larger magnitude", f"{found['worst_mv']:.2f} mV"),
            ("least and greatest sample", f"{min(r['vos_mv'] for r in results):+.3f} mV to "
                                          f"{max(r['vos_mv'] for r in results):+.3f} mV")]
    for name, figure in rows:
        out(f"{name:40} {figure}")
    return True, found


# command line

def main(name, netlist=NETLIST, root=ROOT, values=VALUES, signoff_netlist=None, samples=COLD_SAMPLES):
    start = time.monotonic()
    commands = {"cdec": lambda: cdec(netlist, root), "mser": lambda: mser(netlist, root),
                "short-long": lambda: short_long(netlist, root),
                "offset-hand": lambda: offset_hand(netlist, root, values, signoff_netlist=signoff_netlist),
                "offset-cold": lambda: offset_cold(netlist, root, samples)}
    try:
        held, _ = commands[name]()
    except (CheckFailed, ValueError, OSError) as error:
        print(f"review {name}: FAIL {error}")
        return 1
    # the MSER and cold offset runs are recorded, not judged
    verdict = "PASS" if held else "FAIL"
    if name in ("mser", "offset-cold") and held:
        verdict = "every run gave a figure"
    print(f"review {name}: {verdict} in {time.monotonic() - start:.0f} s")
    return 0 if held else 1

