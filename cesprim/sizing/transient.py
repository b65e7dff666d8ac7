"""Schematic transient of the sized mixer"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from cesprim.sizing import kit, load_model, mixer

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
LOAD = "sky130_fd_pr__res_xhigh_po_2p85"
RF_FREQUENCY = 100e6
LO_FREQUENCY = 99e6
IF_FREQUENCY = 1e6
EDGE = 0.2e-9
IF_LOAD = 0.5e-12
SETTLE = 0.3e-6
STEP = 0.05e-9
RUNS = 3
SWITCHES = {"M3": ("ifp", "lop", "sp"), "M4": ("ifn", "lon", "sp"), "M5": ("ifp", "lon", "sn"),
            "M6": ("ifn", "lop", "sn")}
PAIR = {"M1": ("sp", "rfp", "tail"), "M2": ("sn", "rfn", "tail")}
NODES = ["ifp", "ifn", "sp", "sn", "lop", "lon", "tail"]

# fourier's grid points an IF period, fine enough that the 199 MHz product does not fold onto 1 MHz
GRID = 20000
# time from an LO edge's start to settled switch sources, the edge and as long again
LO_SETTLED = 2 * EDGE
TIMEOUT = 900
FOURIER_ROW = re.compile(r"^\s*(\d+)\s+([-+.\deE]+)\s+([-+.\deE]+)\s+([-+.\deE]+)\s+([-+.\deE]+)")
THD_LINE = re.compile(r"THD:\s*([^\s]+)\s*%")


class SimulationFailed(Exception):
    pass


def resistor_parameters(resistor):
    """The resistor parameter file that the kit's section of a resistor corner includes

    The kit has no section that joins a process corner with a resistor corner,
    so this file is included after the process corner's section.
    """
    section = load_model.SECTIONS[resistor]
    library = kit.combined() / "sky130.lib.spice"
    inside = False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            break
        elif inside and words[:1] == [".include"] and "parameters_res_" in words[1]:
            return kit.combined() / words[1].strip('"')
    raise SimulationFailed(f"section {section} of {library} includes no resistor parameters")


def devices(name, drain, gate, source, width, length, count):
    """One kit instance a finger, as the primitives draw them"""
    return [f"X{name}_{index} {drain} {gate} {source} 0 {NFET} W={width:g} L={length:g}" for index in range(count)]


def netlist(sizing, process, temp, vdd, resistor="typical", load_length=None):
    """The Gilbert cell and its bench, every device of the mixer from the kit"""
    library = kit.combined() / "sky130.lib.spice"
    length = sizing.load_length if load_length is None else load_length
    finger = sizing.pair_width / sizing.pair_fingers
    period = 1 / LO_FREQUENCY
    high = period / 2 - EDGE
    lines = [f"Gilbert mixer transient, {process}, {temp} C, {vdd} V, {resistor} resistor",
             f".lib {library} {process}"]
    if resistor != "typical":
        lines.append(f".include {resistor_parameters(resistor)}")
    lines += [f".temp {temp}", "",
              "* supply and reference",
              f"Vdd vdd 0 {vdd}",
              f"Iref vdd ibias {mixer.REFERENCE:g}",
              "Dbench ibias vdd benchdiode",
              ".model benchdiode d", "",
              "* tail mirror"]
    lines += devices("MREF", "ibias", "ibias", "0", mixer.MIRROR_WIDTH, mixer.MIRROR_LENGTH, 1)
    lines += devices("MTAIL", "tail", "ibias", "0", mixer.MIRROR_WIDTH, mixer.MIRROR_LENGTH, mixer.MIRROR_UNITS)
    lines += ["", "* RF pair"]
    lines += devices("M1", "sp", "rfp", "tail", finger, sizing.pair_length, sizing.pair_fingers // 2)
    lines += devices("M2", "sn", "rfn", "tail", finger, sizing.pair_length, sizing.pair_fingers // 2)
    lines += ["", "* switching quad"]
    for name, (drain, gate, source) in SWITCHES.items():
        lines += devices(name, drain, gate, source, sizing.switch_width / sizing.switch_fingers, sizing.switch_length,
                         sizing.switch_fingers)
    lines += ["", "* loads",
              f"XR1 vdd ifp 0 {LOAD} L={length:.4f} mult=1",
              f"XR2 vdd ifn 0 {LOAD} L={length:.4f} mult=1", "",
              "* drive and IF load",
              f"Vrfp rfp 0 SIN({sizing.common_mode} {mixer.RF_AMPLITUDE / 2:g} {RF_FREQUENCY:g})",
              f"Vrfn rfn 0 SIN({sizing.common_mode} {-mixer.RF_AMPLITUDE / 2:g} {RF_FREQUENCY:g})",
              f"Vlop lop 0 PULSE({sizing.lo_low} {sizing.lo_high} 0 {EDGE:g} {EDGE:g} {high:.6g} {period:.6g})",
              f"Vlon lon 0 PULSE({sizing.lo_high} {sizing.lo_low} 0 {EDGE:g} {EDGE:g} {high:.6g} {period:.6g})",
              f"Cifp ifp 0 {IF_LOAD:g}",
              f"Cifn ifn 0 {IF_LOAD:g}", "",
              ".control",
              "set num_threads=1",
              f"save {' '.join(saved_vectors())}",
              "op",
              "echo \"tail_v = $&v(tail)\"",
              "echo \"source_v = $&v(sp)\"",
              "echo \"if_v = $&v(ifp)\"",
              "let idd_ua = -1e6*i(vdd)",
              "echo \"idd_ua = $&idd_ua\"",
              f"tran {STEP:g} {SETTLE + 1 / IF_FREQUENCY:g} 0 {STEP:g}",
              "let vif = v(ifp) - v(ifn)",
              f"set fourgridsize={GRID}",
              f"fourier {IF_FREQUENCY:g} vif",
              f"wrdata nodes.txt {' '.join(saved_vectors())}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def device_vector(name, quantity, index=0):
    return f"@m.x{name.lower()}_{index}.m{NFET}[{quantity}]"


def saved_vectors():
    """The nodes, the saturation figures of each switch and RF device, and each tail unit's current

    The order is the order in which wrdata writes them.
    """
    vectors = [f"v({node})" for node in NODES] + ["i(vdd)"]
    for name in [*SWITCHES, *PAIR]:
        vectors += [device_vector(name, quantity) for quantity in ("vdsat", "gm", "id")]
    vectors += [device_vector("MTAIL", "id", index) for index in range(mixer.MIRROR_UNITS)]
    return vectors


def read_nodes(path):
    return read_nodes_text(Path(path).read_text(), path)


def read_nodes_text(text, path="wrdata output", names=None):
    """The saved vectors after the settling time, one list a vector, and their times

    names are the vectors in the order wrdata wrote them, the transient's own by default.
    """
    names = saved_vectors() if names is None else names
    times, columns = [], {name: [] for name in names}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2 * len(names):
            raise SimulationFailed(f"{path}: a row of {len(words)} numbers, not {2 * len(names)}")
        if float(words[0]) < SETTLE:
            continue
        times.append(float(words[0]))
        for index, name in enumerate(names):
            columns[name].append(float(words[2 * index + 1]))
    if not times:
        raise SimulationFailed(f"{path}: no samples after {SETTLE:g} s")
    return times, columns


def headroom(times, columns):
    """The conducting switch's VDS and saturation voltage at each IF trough, the tighter side

    The saturation voltage is the larger of the model's vdsat and 2*ID/gm,
    the sizing's own measure, so the figure holds under either.
    """
    found = None
    for output in ("ifp", "ifn"):
        level = columns[f"v({output})"]
        index = min(range(len(level)), key=level.__getitem__)
        for name, (drain, gate, source) in SWITCHES.items():
            other = "lon" if gate == "lop" else "lop"
            if drain != output or columns[f"v({gate})"][index] < columns[f"v({other})"][index]:
                continue
            vds = level[index] - columns[f"v({source})"][index]
            point = {"switch": name, "trough_time": times[index], "trough_v": level[index],
                     "switch_source_v": columns[f"v({source})"][index], "switch_vds": vds,
                     "switch_vdsat": saturation(columns, name, index)}
            if found is None or vds - point["switch_vdsat"] < found["switch_vds"] - found["switch_vdsat"]:
                found = point
    if found is None:
        raise SimulationFailed("no conducting switch at the IF trough")
    return found


def saturation(columns, name, index):
    """The larger of the model's vdsat and 2*ID/gm of one device at one sample"""
    gm = columns[device_vector(name, "gm")][index]
    if gm <= 0 or not math.isfinite(gm):
        raise SimulationFailed(f"device {name} has gm {gm} at sample {index}")
    return max(columns[device_vector(name, "vdsat")][index], 2 * columns[device_vector(name, "id")][index] / gm)


def pair_headroom(times, columns):
    """The RF devices' least VDS over their saturation voltage plus the margin, the LO edges left out

    During an LO edge both switches conduct at a lower gate voltage and pull
    the switch sources down for about 0.3 ns. Samples within LO_SETTLED of an
    edge's start are left out of the figure and counted in pair_margin_edges,
    the figure over every sample.
    """
    half = 1 / LO_FREQUENCY / 2
    found, edges = None, math.inf
    for name, (drain, gate, source) in PAIR.items():
        for index in range(len(times)):
            vds = columns[f"v({drain})"][index] - columns[f"v({source})"][index]
            level = saturation(columns, name, index)
            margin = vds - level - mixer.PAIR_MARGIN
            edges = min(edges, margin)
            settled = times[index] % half >= LO_SETTLED
            if settled and (found is None or margin < found["pair_margin"]):
                found = {"pair": name, "pair_time": times[index], "pair_vds": vds, "pair_vdsat": level,
                         "pair_margin": margin}
    if found is None:
        raise SimulationFailed("no RF pair sample away from the LO edges")
    return {**found, "pair_margin_edges": edges}


def tail_mirror(columns):
    """The tail current over the IF period, from every tail unit's drain, and its ratio to the reference"""
    units = [columns[device_vector("MTAIL", "id", index)] for index in range(mixer.MIRROR_UNITS)]
    current = sum(sum(unit) for unit in units) / len(units[0])
    return {"tail_ua": 1e6 * current, "tail_ratio": current / mixer.REFERENCE,
            "tail_low_v": min(columns["v(tail)"])}


def read_fourier(output):
    """The IF's amplitude at 1 MHz and its THD from ngspice's fourier table"""
    amplitude, thd = None, None
    for line in output.splitlines():
        match = THD_LINE.search(line)
        if match:
            thd = float(match.group(1))
        row = FOURIER_ROW.match(line)
        if row and int(row.group(1)) == 1:
            if not math.isclose(float(row.group(2)), IF_FREQUENCY, rel_tol=1e-6):
                raise SimulationFailed(f"the fourier table's first harmonic is at {row.group(2)} Hz")
            amplitude = float(row.group(3))
    if amplitude is None or not math.isfinite(amplitude) or amplitude <= 0:
        raise SimulationFailed(f"no IF amplitude at {IF_FREQUENCY:g} Hz in the output")
    if thd is None or not math.isfinite(thd):
        raise SimulationFailed("no THD in the output")
    return amplitude, thd


def read_values(output):
    """Every name = value line that ngspice printed"""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^([a-z_]+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def simulate(sizing, process, temp, vdd, resistor, folder, scale=True):
    """One run in its own folder with one thread; the gain in dB and what it read

    With scale, the load length carries the body's coefficient at temp,
    because ngspice leaves it out.
    """
    length = load_model.scaled_length(sizing.load_length, temp, resistor) if scale else sizing.load_length
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.combined() / "spinit", folder / ".spiceinit")
    (folder / "mixer.sp").write_text(netlist(sizing, process, temp, vdd, resistor, length))
    try:
        result = subprocess.run(["ngspice", "-b", "mixer.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SimulationFailed(f"ngspice ran past {TIMEOUT} s in {folder}") from error
    output = result.stdout + result.stderr
    (folder / "mixer.log").write_text(output)
    if result.returncode != 0:
        raise SimulationFailed(f"ngspice exited {result.returncode} in {folder}")
    amplitude, thd = read_fourier(output)
    values = read_values(output)
    if not (folder / "nodes.txt").is_file():
        raise SimulationFailed(f"ngspice wrote no nodes.txt in {folder}")
    times, columns = read_nodes(folder / "nodes.txt")
    values.update(headroom(times, columns))
    values.update(pair_headroom(times, columns))
    values.update(tail_mirror(columns))
    values["supply_ua"] = -1e6 * sum(columns["i(vdd)"]) / len(times)
    gain_db = 20 * math.log10(amplitude / mixer.RF_AMPLITUDE)
    (folder / "gain.txt").write_text(f"gain_db = {gain_db:.4f}\nthd_pct = {thd:.4f}\n")
    return {"process": process, "temp": temp, "vdd": vdd, "resistor": resistor, "load_length": length,
            "gain_db": gain_db, "thd_pct": thd, **values}


def run_all(sizing, points, root="build/sizing", progress=print):
    """Each point in its own folder, at most RUNS ngspice processes at once"""
    def one(point):
        process, temp, vdd, resistor = point
        folder = Path(root) / f"{process}_{temp}_{vdd:g}_{resistor}"
        progress(f"running {process}, {temp} C, {vdd} V, {resistor} resistor in {folder}")
        try:
            found = simulate(sizing, process, temp, vdd, resistor, folder)
        except SimulationFailed as error:
            progress(f"failed {process}, {temp} C, {vdd} V, {resistor} resistor: {error}")
            return {"process": process, "temp": temp, "vdd": vdd, "resistor": resistor, "error": str(error)}
        progress(f"done {process}, {temp} C, {vdd} V, {resistor} resistor: {found['gain_db']:.2f} dB")
        return found
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        return list(pool.map(one, points))


def points(sizing):
    """The typical point, the worst predicted point, and the crossing at tt with both resistor corners"""
    hot = [point for point in mixer.decisive_points(sizing, refine=True) if point["temp"] == mixer.HOT]
    worst = min(hot, key=lambda point: point["gain_db"])
    chosen = [("tt", 27, 3.3, "typical"), (worst["corner"], worst["temp"], worst["vdd"], worst["resistor"])]
    for temp in (mixer.COLD, mixer.HOT):
        for resistor in ("low", "high"):
            point = ("tt", temp, mixer.LOW_SUPPLY, resistor)
            if point not in chosen:
                chosen.append(point)
    return chosen


def check(sizing, root="build/sizing", out=print):
    """Run the points and compare each with its prediction; True when all agree"""
    from cesprim.sizing import compare
    found = run_all(sizing, points(sizing), root, out)
    out("")
    out("Prediction against the transient, load length scaled by the body's coefficient")
    out(f"{'corner':6} {'temp':>5} {'vdd':>4} {'resistor':>8} {'L um':>7} {'pred dB':>8} {'sim dB':>8} "
        f"{'ratio':>6} {'sim THD %':>9} {'tail V':>7} {'trough V':>8} {'agrees':>7}")
    agreed = True
    limit = specification_gain()
    short = []
    for result in found:
        predicted = mixer.evaluate(sizing, result["process"], result["temp"], result["vdd"], result["resistor"])
        try:
            simulated = compare.simulated_gain(result)
        except compare.ComparisonFailed as error:
            out(f"{result['process']:6} {result['temp']:>5} {result['vdd']:>4} {result['resistor']:>8} "
                f"{'':>7} {predicted['gain_db']:>8.2f} failed: {error}")
            agreed = False
            continue
        ratio = compare.ratio(predicted["gain_db"], simulated)
        fits = compare.agrees(predicted["gain_db"], simulated)
        agreed &= fits
        out(f"{result['process']:6} {result['temp']:>5} {result['vdd']:>4} {result['resistor']:>8} "
            f"{result['load_length']:>7.2f} {predicted['gain_db']:>8.2f} {simulated:>8.2f} {ratio:>6.3f} "
            f"{result['thd_pct']:>9.3f} {result.get('tail_v', math.nan):>7.3f} {result.get('trough_v', math.nan):>8.3f} "
            f"{'yes' if fits else 'NO':>7}")
        if simulated < limit:
            short.append(f"UNMET  simulated gain {simulated:.2f} dB at {result['process']}, {result['temp']} C, "
                         f"{result['vdd']} V, {result['resistor']} resistor is under the specification's {limit} dB")
    for line in short:
        out(line)
    return agreed and not short


def specification_gain(path="signoff/gilbert_mixer.limits.toml"):
    """The conversion gain's minimum in the locked specification"""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    found = [row["min"] for row in rows if row.get("name") == "conversion_gain" and "min" in row]
    if len(found) != 1:
        raise ValueError(f"{path}: no single conversion_gain row with a minimum")
    return found[0]


# refinement's bound and grid; 1 um at 2.85 um is about the former 0.5 um step at 1.41 um
RUN_LIMIT = 60
LENGTH_STEP = 1.0
NOMINAL = ("tt", 27, 3.3, "typical")
HOT_POINTS = [(corner, mixer.HOT, mixer.LOW_SUPPLY, "low") for corner in mixer.CORNERS]
COLD_POINTS = [(corner, mixer.COLD, mixer.LOW_SUPPLY, "high") for corner in mixer.CORNERS]

# moves of the LO high level and the RF common mode, tried in turn once the load length alone fails
BIAS_MOVES = [(0.0, 0.0), (-0.1, 0.0), (-0.1, -0.1), (0.0, -0.1), (-0.2, -0.1), (0.1, 0.0), (0.0, 0.1)]
# grid of the LO shift that shares the switch's margin with the RF pair's
BALANCE_STEP = 0.01

TARGETS = ["gain", "thd", "switch", "pair", "current", "area"]
UNITS = {"gain": "dB", "thd": "%", "switch": "V", "pair": "V", "current": "uA", "area": "um2"}


def figure(results, name, pick):
    """The worst value of one figure over results, nan when a run failed or printed none"""
    values = []
    for result in results:
        value = result.get(name) if isinstance(result, dict) and "error" not in result else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            return math.nan
        values.append(value)
    return pick(values) if values else math.nan


def area_floor(drop):
    """The offset floor of w*l at a drop across a load, Gilbert-cell mixer, Budgets"""
    return mixer.offset_floor(drop)


def drops(results):
    """Each run's drop across the load at ifp at its operating point, its supply less the IF"""
    return [{"drop": result["vdd"] - result["if_v"]} if "error" not in result and "if_v" in result else result
            for result in results]


def assess(sizing, results):
    """Each target's simulated figure, margin and verdict; a missing point or a failed run is unmet"""
    def at(points):
        return [next((result for result in results if tuple(result.get(key) for key in
                                                                ("process", "temp", "vdd", "resistor")) == point),
                     {"error": "not run"}) for point in points]
    hot, cold, nominal = at(HOT_POINTS), at(COLD_POINTS), at([NOMINAL])
    gain = figure(hot, "gain_db", min)
    thd = figure(cold, "thd_pct", max)
    switch = figure([{**result, "margin": result["switch_vds"] - result["switch_vdsat"]}
                     if "switch_vds" in result and "switch_vdsat" in result else result for result in cold],
                    "margin", min)
    pair = figure(cold, "pair_margin", min)
    supplies = [{"current": max(result.get("idd_ua", math.nan), result.get("supply_ua", math.nan))}
                if "error" not in result else result for result in hot + cold + nominal]
    current = figure(supplies, "current", max)
    drop = figure(drops(cold), "drop", max)
    area = load_model.WIDTH * sizing.load_length
    floor = area_floor(drop)
    found = {"gain": (gain, gain - mixer.GAIN_TARGET_DB),
             "thd": (thd, mixer.THD_TARGET_PCT - thd),
             "switch": (switch, switch),
             "pair": (pair, pair),
             "current": (current, mixer.CURRENT_LIMIT * 1e6 - current),
             "area": (area - floor, area - floor)}
    sources = {"gain": hot, "thd": cold, "switch": cold, "pair": cold, "current": hot + cold + nominal,
               "area": cold}
    return {name: {"figure": value, "margin": margin, "met": math.isfinite(margin) and margin >= 0,
                   "missing": missing(sources[name])}
            for name, (value, margin) in found.items()} | {"floor": floor, "drop": drop,
                                                            "nominal_drop": figure(drops(nominal), "drop", max)}


def missing(results):
    """Why a figure is absent: a failed run, or points not run"""
    errors = [result["error"] for result in results if "error" in result]
    if any(error != "not run" for error in errors):
        return "a run failed"
    return "not run" if errors else "no figure printed"


SCALES = {"gain": 1.0, "thd": 0.5, "switch": 0.2, "pair": 0.2, "current": 5.0, "area": 10.0}


def score(found):
    """The smallest margin, each in its own scale; a missing figure scores lowest"""
    margins = [found[name]["margin"] / SCALES[name] for name in TARGETS]
    return -math.inf if any(not math.isfinite(margin) for margin in margins) else min(margins)


def met(found):
    return all(found[name]["met"] for name in TARGETS)


def grid_length(length):
    """A length rounded up to the grid"""
    return math.ceil(round(length / LENGTH_STEP, 6)) * LENGTH_STEP


def longest_length(length, floor):
    """The longest grid length whose area holds the floor, the drop taken in proportion to the length"""
    if not math.isfinite(floor) or floor <= 0:
        return math.inf
    # w*L >= floor*(L/length)^2 holds up to L = w*length^2/floor
    return math.floor(round(load_model.WIDTH * length ** 2 / floor / LENGTH_STEP, 6)) * LENGTH_STEP


def balance(found):
    """The LO shift that shares the switch's margin with the RF pair's, or None

    Both LO levels move together, so the switch sources follow them and the
    RF pair's VDS gains what the conducting switch's VDS loses, volt for volt.
    The shift is half the difference of the two margins on a 0.01 V grid.
    It is offered only when the RF pair alone is short and the switch holds
    more margin than the RF pair lacks.
    """
    pair, switch = found["pair"]["margin"], found["switch"]["margin"]
    if found["pair"]["met"] or not all(found[name]["met"] for name in TARGETS if name != "pair"):
        return None
    if not (math.isfinite(pair) and math.isfinite(switch)) or switch + pair <= 0:
        return None
    return max(1, round((switch - pair) / 2 / BALANCE_STEP)) * BALANCE_STEP


def describe(sizing):
    return (f"load {sizing.load_length:g} um, LO {sizing.lo_low:g} V to {sizing.lo_high:g} V, "
            f"RF common mode {sizing.common_mode:g} V")


def summary(found):
    """The worst simulated figures of one candidate in a line"""
    def number(name, text):
        return text.format(found[name]["figure"]) if math.isfinite(found[name]["figure"]) else found[name]["missing"]
    return (f"gain {number('gain', '{:.2f} dB')}, THD {number('thd', '{:.3f} %')}, "
            f"switch VDS over saturation {number('switch', '{:+.3f} V')}, "
            f"RF pair VDS over saturation + {mixer.PAIR_MARGIN:g} V {number('pair', '{:+.3f} V')}, "
            f"current {number('current', '{:.2f} uA')}, "
            f"area over floor {number('area', '{:+.1f} um2')}")


def refine(start, run, limit=RUN_LIMIT, progress=print):
    """The first candidate about start that meets every target in simulation, or the best one

    run(sizing, points) returns one result a point. The hot points and the
    nominal point run first, and the cold points only when the gain is met,
    so a candidate short of gain costs six runs. No batch starts that would
    pass the limit of runs.
    """
    tried, used = [], 0

    def attempt(sizing):
        nonlocal used
        results = []
        for batch in (HOT_POINTS + [NOMINAL], COLD_POINTS):
            if used + len(batch) > limit:
                progress(f"run limit {limit} reached after {used} runs")
                return None
            used += len(batch)
            results += run(sizing, batch)
            found = assess(sizing, results)
            if not found["gain"]["met"]:
                break
        tried.append({"sizing": sizing, "results": results, "found": found})
        progress(f"candidate {len(tried)}: {describe(sizing)}: {summary(found)}"
                 f"{', meets every target' if met(found) else ''}")
        return found

    moves, balanced = list(BIAS_MOVES), False
    while moves:
        lo_move, common_move = moves.pop(0)
        base = replace(start, lo_high=round(start.lo_high + lo_move, 2),
                       lo_low=round(start.lo_low + lo_move, 2),
                       common_mode=round(start.common_mode + common_move, 2))
        short = [entry["sizing"].load_length for entry in tried if not entry["found"]["gain"]["met"]]
        reached = [entry["sizing"].load_length for entry in tried if entry["found"]["gain"]["met"]]
        length = min(reached) if reached else max(short, default=start.load_length)
        progress(f"moving LO high by {lo_move:+g} V and the RF common mode by {common_move:+g} V from {length:g} um")
        seen = set()
        while length not in seen:
            seen.add(length)
            sizing = replace(base, load_length=length)
            found = attempt(sizing)
            if found is None:
                return finish(tried, used, limit)
            if met(found):
                return finish(tried, used, limit)
            if not found["gain"]["met"]:
                deficit = -found["gain"]["margin"] if math.isfinite(found["gain"]["margin"]) else 0.0
                longer = max(grid_length(length * 10 ** (deficit / 20)), round(length + LENGTH_STEP, 2))
                ceiling = longest_length(length, found["floor"])
                if longer > ceiling:
                    progress(f"{longer:g} um would pass the area floor, which allows {ceiling:g} um")
                    longer = ceiling
                if longer <= length:
                    break
                length = longer
            else:
                shorter = round(length - LENGTH_STEP, 2)
                failed = [entry["sizing"].load_length for entry in tried if entry["sizing"].lo_high == base.lo_high
                          and entry["sizing"].common_mode == base.common_mode
                          and not entry["found"]["gain"]["met"]]
                # leave the RF pair out: the LO level and the common mode set its VDS, not the load
                if not (found["thd"]["met"] and found["switch"]["met"] and found["area"]["met"]) \
                        and all(shorter > value for value in failed):
                    length = shorter
                else:
                    break
        # once: share the switch's margin with the RF pair before the fixed moves go on
        shift = None if balanced else balance(tried[-1]["found"]) if tried else None
        if shift is not None:
            balanced = True
            lo_shift = round(base.lo_high + shift - start.lo_high, 2)
            progress(f"the RF pair alone is short: shifting both LO levels by {shift:+.2f} V to share the "
                     f"switch's margin")
            moves.insert(0, (lo_shift, common_move))
    return finish(tried, used, limit)


def finish(tried, used, limit):
    """The chosen candidate, the best figure of each target and the runs used"""
    chosen = next((entry for entry in tried if met(entry["found"])), None)
    if chosen is None and tried:
        chosen = max(tried, key=lambda entry: (score(entry["found"]), entry["found"]["gain"]["margin"]
                                                if math.isfinite(entry["found"]["gain"]["margin"]) else -math.inf))
    best = {}
    for name in TARGETS:
        margins = [entry["found"][name] for entry in tried if math.isfinite(entry["found"][name]["margin"])]
        best[name] = max(margins, key=lambda item: item["margin"]) if margins else None
    return {"chosen": chosen, "tried": tried, "best": best, "used": used, "limit": limit}


def runner(root, progress=print):
    """A run function that gives each candidate a folder and each point a folder in it"""
    def run(sizing, batch):
        folder = Path(root) / (f"load{sizing.load_length:g}_lo{sizing.lo_high:g}_cm{sizing.common_mode:g}"
                               .replace(".", "p"))
        return run_all(sizing, batch, folder, progress)
    return run


def show_figure(name, found):
    value = found["figure"]
    if not math.isfinite(value):
        return f"no figure, {found['missing']}"
    return f"{value:.3f} {UNITS[name]}"


TARGET_TEXT = {"gain": f"gain at {mixer.HOT} C, {mixer.LOW_SUPPLY} V, low resistor, five corners "
                       f">= {mixer.GAIN_TARGET_DB} dB",
               "thd": f"THD at {mixer.COLD} C, {mixer.LOW_SUPPLY} V, high resistor, five corners "
                      f"<= {mixer.THD_TARGET_PCT} %",
               "switch": f"conducting switch VDS at the IF trough over its saturation voltage, {mixer.COLD} C, "
                         f"{mixer.LOW_SUPPLY} V, high resistor >= 0 V",
               "pair": f"RF pair VDS over its saturation voltage + {mixer.PAIR_MARGIN:g} V away from the LO edges, "
                       f"{mixer.COLD} C, {mixer.LOW_SUPPLY} V, high resistor >= 0 V",
               "current": f"active current with the reference <= {mixer.CURRENT_LIMIT * 1e6:g} uA",
               "area": f"load w*l over the offset floor at the simulated drop at {mixer.COLD} C, "
                       f"{mixer.LOW_SUPPLY} V, high resistor, the largest of five corners >= 0 um2"}


def report_refined(outcome, out=print):
    """Print the candidates, the chosen sizing, its comparison and each target; True when all hold"""
    from cesprim.sizing import compare
    out("")
    out(f"Candidates tried, {outcome['used']} of at most {outcome['limit']} runs")
    for index, entry in enumerate(outcome["tried"], 1):
        out(f"{index:>3} {describe(entry['sizing'])}: {summary(entry['found'])}")
    chosen = outcome["chosen"]
    if chosen is None:
        out("UNMET  no candidate was simulated")
        return False
    sizing, found = chosen["sizing"], chosen["found"]
    out("")
    out(f"Chosen sizing ({'meets every target in simulation' if met(found) else 'the best, not every target met'})"
        f", as cesprim size mixer prints it from the tables")
    mixer.report(sizing, out, [("refined", sizing), ("follow-up", mixer.FOLLOW_UP)])

    out("")
    out("Prediction against the transient of the chosen sizing, load length scaled by the body's coefficient")
    out(f"{'corner':6} {'temp':>5} {'vdd':>4} {'resistor':>8} {'L um':>7} {'pred dB':>8} {'sim dB':>8} "
        f"{'ratio':>6} {'THD %':>6} {'tail V':>7} {'trough V':>8} {'sw Vds':>7} {'sw sat':>7} {'I uA':>6} "
        f"{'agrees':>7}")
    agreed = True
    for result in chosen["results"]:
        predicted = mixer.evaluate(sizing, result["process"], result["temp"], result["vdd"], result["resistor"])
        try:
            simulated = compare.simulated_gain(result)
            ratio = compare.ratio(predicted["gain_db"], simulated)
            fits = compare.agrees(predicted["gain_db"], simulated)
        except compare.ComparisonFailed as error:
            out(f"{result['process']:6} {result['temp']:>5} {result['vdd']:>4} {result['resistor']:>8} "
                f"{'':>7} {predicted['gain_db']:>8.2f} failed: {error}")
            agreed = False
            continue
        agreed &= fits
        out(f"{result['process']:6} {result['temp']:>5} {result['vdd']:>4} {result['resistor']:>8} "
            f"{result['load_length']:>7.2f} {predicted['gain_db']:>8.2f} {simulated:>8.2f} {ratio:>6.3f} "
            f"{result['thd_pct']:>6.3f} {result.get('tail_v', math.nan):>7.3f} "
            f"{result.get('trough_v', math.nan):>8.3f} {result.get('switch_vds', math.nan):>7.3f} "
            f"{result.get('switch_vdsat', math.nan):>7.3f} {result.get('supply_ua', math.nan):>6.2f} "
            f"{'yes' if fits else 'NO':>7}")
    if len(chosen["results"]) < len(HOT_POINTS) + len(COLD_POINTS) + 1:
        out("the cold points of the chosen sizing were not run, because its gain was short")
    out(f"agrees within the factor of {compare.FACTOR:g} at every simulated point" if agreed
        else f"DISAGREES  the prediction is outside the factor of {compare.FACTOR:g} or a run failed")

    out("")
    out(f"RF pair and tail mirror at each point, the target's at {mixer.COLD} C: the RF pair's VDS, "
        f"saturation voltage and margin over it + {mixer.PAIR_MARGIN:g} V at its tightest sample away from "
        f"the LO edges, the margin over every sample, the tail at the operating point and its least, "
        f"and the tail current over the IF period against {mixer.MIRROR_UNITS} times the "
        f"{mixer.REFERENCE * 1e6:g} uA reference")
    out(f"{'corner':6} {'temp':>5} {'vdd':>4} {'resistor':>8} {'RF Vds':>7} {'RF sat':>7} {'margin':>7} "
        f"{'edges':>7} {'tail V':>7} {'least':>7} {'I uA':>6} {'ratio':>6}")
    for result in chosen["results"]:
        point = f"{result['process']:6} {result['temp']:>5} {result['vdd']:>4} {result['resistor']:>8}"
        if "error" in result:
            out(f"{point} failed: {result['error']}")
            continue
        out(f"{point} {result.get('pair_vds', math.nan):>7.3f} "
            f"{result.get('pair_vdsat', math.nan):>7.3f} {result.get('pair_margin', math.nan):>+7.3f} "
            f"{result.get('pair_margin_edges', math.nan):>+7.3f} {result.get('tail_v', math.nan):>7.3f} "
            f"{result.get('tail_low_v', math.nan):>7.3f} {result.get('tail_ua', math.nan):>6.2f} "
            f"{result.get('tail_ratio', math.nan):>6.3f}")

    out("")
    out(f"Simulated targets (drop {found['drop']:.3f} V at {mixer.COLD} C, {mixer.LOW_SUPPLY} V, high resistor, "
        f"the largest of the five corners, so a floor of {found['floor']:.1f} um2 against "
        f"{load_model.WIDTH * sizing.load_length:.1f} um2 per load; {found['nominal_drop']:.3f} V at tt, 27 C, "
        f"3.3 V)")
    for name in TARGETS:
        best = outcome["best"][name]
        line = f"{'met' if found[name]['met'] else 'UNMET':6} {TARGET_TEXT[name]}: {show_figure(name, found[name])}"
        if not found[name]["met"]:
            line += (f"; best over the candidates {show_figure(name, best)}" if best
                     else "; no candidate gave a figure")
        out(line)
    return agreed and met(found)


SIZING_FIELDS = ["pair_width", "pair_length", "pair_fingers", "switch_width", "switch_length", "switch_fingers",
                 "load_length", "lo_high", "lo_low", "common_mode"]
COUNTS = ["pair_fingers", "switch_fingers"]


def write_sizing(outcome, path, command):
    """The chosen sizing as TOML, headed by the command that wrote it and whether it met every target"""
    chosen = outcome["chosen"]
    if chosen is None:
        raise ValueError("no candidate was simulated, so no sizing is written")
    sizing, found = chosen["sizing"], chosen["found"]
    unmet = [name for name in TARGETS if not found[name]["met"]]
    lines = [f"# Generated by `{command}`, do not edit",
             f"# {'every target met in simulation' if not unmet else 'targets unmet in simulation: ' + ', '.join(unmet)}"]
    for name in SIZING_FIELDS:
        value = getattr(sizing, name)
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {float(value)!r}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_sizing(path):
    """The sizing that write_sizing wrote; a missing or unknown field raises and names it"""
    try:
        values = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: cannot read the sizing: {error}") from error
    absent = [name for name in SIZING_FIELDS if name not in values]
    extra = [name for name in values if name not in SIZING_FIELDS]
    if absent or extra:
        raise ValueError(f"{path}: missing {', '.join(absent) or 'nothing'}, unknown {', '.join(extra) or 'nothing'}")
    for name in SIZING_FIELDS:
        value = values[name]
        wanted = int if name in COUNTS else float
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (wanted is int and not isinstance(value, int)):
            raise ValueError(f"{path}: {name} = {value!r} is not a number of the right kind")
        if value <= 0:
            raise ValueError(f"{path}: {name} = {value!r} is not positive")
    return mixer.Sizing(**{name: values[name] if name in COUNTS else float(values[name]) for name in SIZING_FIELDS})
