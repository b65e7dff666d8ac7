"""Load temperature coefficients"""

import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cesprim import bench as benches
from cesprim.bench import CheckFailed, ngspice, seconds, statements, subcircuit_name, words_of
from cesprim.sizing import load_model, mixer, transient

BENCH = Path("benches/conversion.sp")
LIMITS = Path("signoff/gilbert_mixer.limits.toml")
ROOT = Path("build/tempco")
BLOCK = "gilbert_mixer"
INSTANCE = "xdut"
SUPPLIES = mixer.SUPPLIES
POINTS = ([(process, mixer.COLD, vdd, "high") for vdd in SUPPLIES for process in mixer.CORNERS]
          + [(process, mixer.HOT, vdd, "low") for vdd in SUPPLIES for process in mixer.CORNERS])
RUNS = 2

LOAD = re.compile(r"^sky130_fd_pr__res_xhigh_po\w*$", re.IGNORECASE)
LENGTH = re.compile(r"(?<![\w.])(l\s*=\s*)(\S+)", re.IGNORECASE)
NUMBER = benches.NUMBER
FIGURES = ["gain_db", "thd_pct"]
NODES = {"ifp": "v(ifp)", "ifn": "v(ifn)", "lop": "v(lop)", "lon": "v(lon)",
         "sp": f"v({INSTANCE}.sp)", "sn": f"v({INSTANCE}.sn)", "tail": f"v({INSTANCE}.tail)"}
DEVICES = [*transient.SWITCHES, *transient.PAIR]
QUANTITIES = ["vdsat", "gm", "id"]


def loads(text):
    """Every res_xhigh_po instance: its name, the line holding its length, and the length in um"""
    lines = text.splitlines()
    found = []
    for indices in statements(text):
        words = words_of(lines, indices)
        if not words[0][0].lower().startswith("x") or not LOAD.match(subcircuit_name(words)):
            continue
        name = words[0][0]
        places = [index for index in indices for _ in LENGTH.findall(lines[index])]
        if len(places) != 1:
            raise CheckFailed(f"{name}: L= given {len(places)} times, once is needed")
        value = LENGTH.search(lines[places[0]]).group(2)
        # The kit's subcircuits take L in um, so only a bare number reads as the drawn length.
        if not NUMBER.fullmatch(value) or not float(value) > 0:
            raise CheckFailed(f"{name}: L={value} is not a positive length in um")
        found.append({"name": name, "line": places[0], "length": float(value)})
    return found


def check_direction(resistor):
    """Fail unless the body's coefficient makes it fall with temperature, as the kit's card gives it"""
    tc1, tc2, tnom = load_model.coefficients(resistor)
    hot = load_model.temperature_factor(mixer.HOT, tc1, tc2, tnom)
    cold = load_model.temperature_factor(mixer.COLD, tc1, tc2, tnom)
    if not cold > 1 > hot:
        raise CheckFailed(f"the body's coefficient at the {resistor} resistor (tc1 {tc1:.4g}/K, tc2 {tc2:.4g}/K2) "
                          f"gives {cold:.3f} of its {tnom:g} C value at {mixer.COLD} C and {hot:.3f} at "
                          f"{mixer.HOT} C, but the kit's card makes the body fall with temperature, so its sign "
                          f"is wrong")
    return tc1, tc2, tnom


def scaled(text, temp, resistor):
    """The netlist with every load's length scaled by the body's coefficient at temp, and the new lengths"""
    check_direction(resistor)
    lines = text.splitlines()
    found = loads(text)
    if not found:
        raise CheckFailed(f"no {load_model.DEVICE} instance in the netlist, so no load can be scaled")
    for load in found:
        length = load_model.scaled_length(load["length"], temp, resistor)
        longer = length > load["length"]
        if longer != (temp < load_model.NOMINAL) or length <= 0:
            raise CheckFailed(f"{load['name']}: the body's coefficient scales L={load['length']:g} to {length:.4f} "
                              f"at {temp} C, but the body must fall with temperature")
        load["scaled"] = length
        lines[load["line"]] = LENGTH.sub(lambda match: f"{match.group(1)}{length:.4f}", lines[load["line"]])
    return "\n".join(lines) + "\n", found


def devices(text):
    """The instance of each switch and RF device in the netlist and the kit device it uses"""
    lines = text.splitlines()
    named = {}
    for indices in statements(text):
        words = words_of(lines, indices)
        named.setdefault(words[0][0].lower(), subcircuit_name(words))
    found = {}
    for device in DEVICES:
        # the schematic names the switches XM3 to XM6 and the RF fingers XM1_0 and on
        instance = next((name for name in (f"x{device.lower()}", f"x{device.lower()}_0") if name in named), None)
        if instance is None:
            raise CheckFailed(f"no instance X{device} or X{device}_0 in the netlist, so its headroom cannot be read")
        found[device] = (instance, named[instance].lower())
    return found


def vectors(found):
    """The saved vectors in wrdata's order, each with the transient's own name for it"""
    names = {vector: f"v({node})" for node, vector in NODES.items()}
    for device, (instance, model) in found.items():
        for quantity in QUANTITIES:
            names[f"@m.{INSTANCE}.{instance}.m{model}[{quantity}]"] = transient.device_vector(device, quantity)
    return names


def bench(vdd, saved, path=BENCH):
    """The bench's own lines, its copy of the block cut out, with the headroom vectors saved and written

    The vectors are written right after the bench's tran, because its
    linearize makes a new plot that holds only the IF.
    """
    path = Path(path)
    lines = benches.own_lines(path, BLOCK)

    # save the headroom vectors around the tran
    runs = [index for index, line in enumerate(lines) if line.lower().split()[:1] == ["tran"]]
    if len(runs) != 1:
        raise CheckFailed(f"{path}: {len(runs)} tran lines, one is needed")
    stop = seconds(lines[runs[0]].split()[2])
    index = runs[0]
    lines[index:index + 1] = [f"save {' '.join(saved)}", lines[index], f"wrdata nodes.txt {' '.join(saved)}"]
    return [line.replace("{vdd}", f"{vdd:g}") for line in lines], stop


def deck(point, bench_lines, resistor_file):
    process, temp, vdd, resistor = point
    title = f"Conversion bench, {process}, {temp} C, {vdd:.1f} V, {resistor} resistor, loads scaled"
    return benches.deck(title, process, temp, vdd, bench_lines, [resistor_file], BLOCK)


def figures(output):
    """gain_db and thd_pct as the bench printed them, each once and finite"""
    return benches.figures(output, FIGURES)


def headroom(path, names, stop):
    """The switch and RF pair headroom from the written vectors, as the sizing reads them"""
    if not Path(path).is_file():
        raise CheckFailed(f"ngspice wrote no {path}")
    try:
        times, columns = transient.read_nodes_text(Path(path).read_text(), path, list(names))
    except transient.SimulationFailed as error:
        raise CheckFailed(str(error)) from error
    except ValueError as error:
        raise CheckFailed(f"{path}: {error}") from error
    if not math.isclose(times[-1], stop, rel_tol=1e-3):
        raise CheckFailed(f"{path} ends at {times[-1]:g} s, not at the bench's {stop:g} s")
    if not all(math.isfinite(value) for column in columns.values() for value in column):
        raise CheckFailed(f"{path} holds a value that is not a number")

    # read the headroom under the sizing's own vector names
    own = {names[vector]: column for vector, column in columns.items()}
    try:
        found = transient.headroom(times, own)
        found.update(transient.pair_headroom(times, own))
    except transient.SimulationFailed as error:
        raise CheckFailed(f"{path}: {error}") from error
    found["tail_low_v"] = min(own["v(tail)"])
    return found


def simulate(point, text, root):
    """One point in its own folder: the loads scaled, the bench run, its figures and headroom read"""
    process, temp, vdd, resistor = point
    folder = Path(root) / f"{process}_{temp}_{vdd:.1f}_{resistor}"
    netlist, found = scaled(text, temp, resistor)
    names = vectors(devices(text))
    lines, stop = bench(vdd, list(names))

    # run the bench and read what it printed and wrote
    written = deck(point, lines, transient.resistor_parameters(resistor))
    output = benches.run(folder, written, netlist, outputs=["nodes.txt"], runner=ngspice, block=BLOCK)
    result = figures(output)
    result.update(headroom(folder / "nodes.txt", names, stop))
    result["lengths"] = [load["scaled"] for load in found]
    return result


def limits(path=LIMITS):
    """The conversion gain's minimum and the IF THD's maximum from the specification"""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckFailed(f"{path}: cannot read the limits: {error}") from error
    found = {}
    for name, key, figure in (("conversion_gain", "min", "gain_db"), ("if_thd", "max", "thd_pct")):
        values = [row[key] for row in rows if row.get("name") == name and key in row]
        if len(values) != 1 or isinstance(values[0], bool) or not isinstance(values[0], (int, float)):
            raise CheckFailed(f"{path}: no single {name} row with a {key}")
        found[figure] = float(values[0])
    return found


def worst(results, name, pick):
    """The result with the least or greatest figure among the runs that gave one"""
    ran = [result for result in results if "error" not in result]
    return pick(ran, key=lambda result: result[name]) if ran else None


def problems(results, bounds):
    """Every run that failed or falls outside a limit"""
    found = []
    for result in results:
        where = describe(result["point"])
        if "error" in result:
            found.append(f"{where}: the run failed: {result['error']}")
            continue
        if result["gain_db"] < bounds["gain_db"]:
            found.append(f"{where}: gain {result['gain_db']:.2f} dB is under the specification's "
                         f"{bounds['gain_db']:g} dB")
        if result["thd_pct"] > bounds["thd_pct"]:
            found.append(f"{where}: THD {result['thd_pct']:.3f} % is over the specification's "
                         f"{bounds['thd_pct']:g} %")
    return found


def describe(point):
    process, temp, vdd, resistor = point
    return f"{process}, {temp} C, {vdd:.1f} V, {resistor} resistor"


def run(netlist, points=POINTS, root=ROOT, out=print):
    """Run every point, at most RUNS at once; each point's result or its error"""
    text = Path(netlist).read_text()

    # refuse an unreadable netlist before any run
    for point in points:
        scaled(text, point[1], point[3])
    devices(text)

    def one(point):
        out(f"running {describe(point)}")
        start = time.monotonic()
        try:
            result = simulate(point, text, root)
        except (CheckFailed, transient.SimulationFailed) as error:
            out(f"failed {describe(point)}: {error}")
            return {"point": point, "error": str(error)}
        out(f"done {describe(point)} in {time.monotonic() - start:.0f} s: {result['gain_db']:.2f} dB, "
            f"{result['thd_pct']:.3f} %")
        return {"point": point, **result}
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        return list(pool.map(one, points))


def report(results, bounds, out=print):
    """Print one row a point and the worst of each figure; the problems found"""
    out("")
    out(f"{'corner':6} {'temp':>5} {'vdd':>4} {'resistor':>8} {'L um':>7} {'gain dB':>8} {'THD %':>6} "
        f"{'sw Vds':>7} {'sw sat':>7} {'sw mgn':>7} {'RF Vds':>7} {'RF sat':>7} {'RF mgn':>7} {'tail V':>7}")
    for result in results:
        process, temp, vdd, resistor = result["point"]
        row = f"{process:6} {temp:>5} {vdd:>4.1f} {resistor:>8}"
        if "error" in result:
            out(f"{row} failed")
            continue
        lengths = sorted(set(round(length, 4) for length in result["lengths"]))
        length = f"{lengths[0]:.2f}" if len(lengths) == 1 else "mixed"
        out(f"{row} {length:>7} {result['gain_db']:>8.2f} {result['thd_pct']:>6.3f} {result['switch_vds']:>7.3f} "
            f"{result['switch_vdsat']:>7.3f} {result['switch_vds'] - result['switch_vdsat']:>+7.3f} "
            f"{result['pair_vds']:>7.3f} {result['pair_vdsat']:>7.3f} {result['pair_margin']:>+7.3f} "
            f"{result['tail_low_v']:>7.3f}")
    out("L um is the loads' length with the body's coefficient at the point's temperature applied.")
    out(f"sw mgn is the conducting switch's VDS at the IF trough over its saturation voltage, and RF mgn the RF "
        f"pair's VDS over its saturation voltage plus {mixer.PAIR_MARGIN:g} V away from the LO edges. Both are "
        f"the sizing's targets, printed and not judged.")
    least = worst(results, "gain_db", min)
    most = worst(results, "thd_pct", max)
    if least:
        out(f"least gain {least['gain_db']:.2f} dB at {describe(least['point'])}, limit {bounds['gain_db']:g} dB")
        out(f"greatest THD {most['thd_pct']:.3f} % at {describe(most['point'])}, limit {bounds['thd_pct']:g} %")
    found = problems(results, bounds)
    for problem in found:
        out(f"FAIL {problem}")
    return found


def check(netlist, points=POINTS, root=ROOT, out=print):
    """Run and judge the points; True when every point ran and meets both limits"""
    if not Path(netlist).is_file():
        raise CheckFailed(f"{netlist}: no such netlist")
    bounds = limits()
    results = run(netlist, points, root, out)
    return not report(results, bounds, out), results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: cesprim check tempco NETLIST", file=sys.stderr)
        return 2
    start = time.monotonic()
    print(f"tempco: loads of {argv[0]} scaled by the body's coefficient, conversion bench at {len(POINTS)} points")
    try:
        held, _ = check(argv[0])
    except (CheckFailed, ValueError, OSError) as error:
        print(f"tempco: FAIL {error}")
        return 1
    print(f"tempco: {'PASS' if held else 'FAIL'} {argv[0]}, {len(POINTS)} runs in {time.monotonic() - start:.0f} s")
    return 0 if held else 1
