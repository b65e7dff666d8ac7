"""Mixer schematic and testbenches for xschem"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from cesprim.sizing import mixer, transient

FOLDER = Path("xschem")
SIZING_FILE = Path("data/sizing/mixer.toml")
CONTROL_FOLDER = FOLDER / "control"
VERSION = "v {xschem version=3.4.7 file_version=1.2}"
GENERATOR = "cesprim schematic"

PINS = [("vdd", "inout"), ("vss", "inout"), ("pd", "in"), ("ibias", "in"), ("rfp", "in"), ("rfn", "in"),
        ("lop", "in"), ("lon", "in"), ("ifp", "out"), ("ifn", "out")]

# load resistor model, the kit's res_xhigh_po of the sizing's width
LOAD_MODEL = transient.LOAD.removeprefix("sky130_fd_pr__")

# enable path and decoupling, Gilbert-cell mixer, Sizes
SERIES_WIDTH = 2.0
PULL_DOWN_WIDTH = 1.0
INVERTER_NMOS_WIDTH = 1.0
INVERTER_PMOS_WIDTH = 2.0
ENABLE_LENGTH = 0.5
DECAP_SIDE = 11.0
DECAP_UNITS = 4

# drive, Gilbert-cell mixer, Schematic and testbenches
EDGE = transient.EDGE
STARTUP_EDGE_TIME = 0.5e-6
IF_LOAD = transient.IF_LOAD

# placement grid of the typed schematics
COLUMN = 260
ROW = 160
STUB = 20

MOS_TEMPLATE = ("nf=1\nmult=1\n"
                "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0")


@dataclass
class Instance:
    symbol: str
    name: str
    nets: dict
    attributes: str = ""
    column: int = 0
    row: int = 0


def kit_folder():
    """The kit's xschem folder under PDK_ROOT, /opt/pdk when PDK_ROOT is unset"""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"


def library_paths():
    """Where xschem finds the kit's symbols, its own devices and the project's"""
    kit = kit_folder()
    share = Path(os.environ.get("XSCHEM_SHAREDIR", "/usr/local/share/xschem")) / "xschem_library"
    return [FOLDER, kit, share / "devices", share]


def symbol_pins(symbol, paths=None, typed=None):
    """Name and centre of each pin box of a symbol, in the symbol's order; typed holds symbols not yet written"""
    if typed and symbol in typed:
        path, text = Path(symbol), typed[symbol]
    else:
        for folder in paths or library_paths():
            path = Path(folder) / symbol
            if path.exists():
                break
        else:
            raise FileNotFoundError(f"symbol {symbol} is not in {', '.join(map(str, paths or library_paths()))}")
        text = path.read_text()
    pins = []
    for line in text.splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*?name=(\w+)", line)
        if found:
            x1, y1, x2, y2 = map(float, found.groups()[:4])
            pins.append((found.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins:
        raise ValueError(f"{path}: no pins")
    return pins


def number(value):
    return f"{value:g}"


def place(instances, paths=None, typed=None):
    """The schematic body: each instance, a short wire from each pin and a label naming its net"""
    lines, label = [], 0
    for instance in instances:
        x, y = instance.column * COLUMN, instance.row * ROW
        attributes = f"name={instance.name}" + (f"\n{instance.attributes}" if instance.attributes else "")
        lines.append(f"C {{{instance.symbol}}} {x} {y} 0 0 {{{attributes}}}")
        pins = {name: (px, py) for name, px, py in symbol_pins(instance.symbol, paths, typed)}
        if set(instance.nets) != set(pins):
            raise ValueError(f"{instance.name}: nets for {sorted(instance.nets)}, symbol pins {sorted(pins)}")
        for pin, (px, py) in pins.items():
            start = (x + px, y + py)
            side = 1 if px >= 0 else -1
            end = (start[0] + side * STUB, start[1])
            net = instance.nets[pin]
            lines.append(f"N {number(start[0])} {number(start[1])} {number(end[0])} {number(end[1])} {{lab={net}}}")
            lines.append(f"C {{lab_pin.sym}} {number(end[0])} {number(end[1])} 0 {1 if side > 0 else 0} "
                         f"{{name=l{label} sig_type=std_logic lab={net}}}")
            label += 1
    return lines


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


def document(body, note):
    """A whole schematic file, headed by the generator's note"""
    return "\n".join([VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{note}}} 0 -240 0 0 0.4 0.4 {{}}", *body]) + "\n"


def mos(kind, name, drain, gate, source, body, width, length, column, row):
    return Instance(f"sky130_fd_pr/{kind}_g5v0d10v5.sym", name, {"D": drain, "G": gate, "S": source, "B": body},
                    f"L={number(length)}\nW={number(width)}\n{MOS_TEMPLATE}\nmodel={kind}_g5v0d10v5\nspiceprefix=X",
                    column, row)


def mixer_instances(sizing):
    """Every device of the Gilbert cell, one instance a finger or unit as the primitives draw them"""
    finger = sizing.pair_width / sizing.pair_fingers
    side = sizing.pair_fingers // 2
    cells = []

    # RF pair
    for index in range(side):
        cells.append(mos("nfet", f"M1_{index}", "sp", "rfp", "tail", "vss", finger, sizing.pair_length, 0, index))
        cells.append(mos("nfet", f"M2_{index}", "sn", "rfn", "tail", "vss", finger, sizing.pair_length, 1, index))

    # switching quad, each switch an even number of fingers as the quad draws it
    switch = sizing.switch_width / sizing.switch_fingers
    for column, (name, (drain, gate, source)) in enumerate(transient.SWITCHES.items()):
        for index in range(sizing.switch_fingers):
            cells.append(mos("nfet", f"{name}_{index}", drain, gate, source, "vss", switch, sizing.switch_length,
                             2 + column, side + 1 + index))

    # loads, each one resistor of the full length; the layout's two units in series merge in LVS
    rows = side + 1 + sizing.switch_fingers
    load = (f"L={sizing.load_length:.4f}\nmodel={LOAD_MODEL}\nspiceprefix=X\nmult=1")
    cells.append(Instance(f"sky130_fd_pr/{LOAD_MODEL}.sym", "R1", {"P": "vdd", "M": "ifp", "B": "vss"},
                          load, 2, rows))
    cells.append(Instance(f"sky130_fd_pr/{LOAD_MODEL}.sym", "R2", {"P": "vdd", "M": "ifn", "B": "vss"},
                          load, 3, rows))

    # tail mirror
    cells.append(mos("nfet", "MREF", "bias", "bias", "vss", "vss", mixer.MIRROR_WIDTH, mixer.MIRROR_LENGTH, 4, 0))
    for index in range(mixer.MIRROR_UNITS):
        cells.append(mos("nfet", f"MTAIL_{index}", "tail", "bias", "vss", "vss", mixer.MIRROR_WIDTH,
                         mixer.MIRROR_LENGTH, 5 + index // 5, index % 5))

    # gate-line decoupling
    for index in range(DECAP_UNITS):
        cells.append(Instance("sky130_fd_pr/cap_mim_m3_1.sym", f"CDEC_{index}", {"c0": "bias", "c1": "vss"},
                              f"model=cap_mim_m3_1\nW={number(DECAP_SIDE)}\nL={number(DECAP_SIDE)}\nMF=1\n"
                              f"spiceprefix=X", 4, 1 + index))

    # power-down: series switch, gate-line pull-down and the inverter driving the switch
    cells.append(mos("nfet", "MSER", "ibias", "en", "bias", "vss", SERIES_WIDTH, ENABLE_LENGTH, 7, 0))
    cells.append(mos("nfet", "MPDN", "bias", "pd", "vss", "vss", PULL_DOWN_WIDTH, ENABLE_LENGTH, 7, 1))
    cells.append(mos("pfet", "MPI", "en", "pd", "vdd", "vdd", INVERTER_PMOS_WIDTH, ENABLE_LENGTH, 7, 2))
    cells.append(mos("nfet", "MNI", "en", "pd", "vss", "vss", INVERTER_NMOS_WIDTH, ENABLE_LENGTH, 7, 3))
    return cells


def ports():
    """The block's pins, inputs on the left and the rest on the right of the sheet"""
    lines = []
    for index, (name, direction) in enumerate(PINS):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        lines.append(f"C {{{symbol}}} -200 {index * 40} 0 0 {{name=p{index} lab={name}}}")
    return lines


def mixer_schematic(sizing, note):
    return document(ports() + place(mixer_instances(sizing)), note)


def mixer_symbol(note):
    """The block's symbol: inputs on the left, outputs on the right, supplies at the top and bottom"""
    inputs = [name for name, direction in PINS if direction == "in"]
    outputs = [name for name, direction in PINS if direction == "out"]
    height = 20 * (len(inputs) + 1)
    lines = [VERSION, "G {}", "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}", f"T {{{note}}} -120 {-height - 80} 0 0 0.2 0.2 {{}}",
             f"P 4 5 -100 {-height} 100 {-height} 100 {height} -100 {height} -100 {-height} {{}}",
             "T {@symname} -60 -6 0 0 0.3 0.3 {}", f"T {{@name}} 100 {-height - 20} 0 0 0.2 0.2 {{}}"]
    placed = {"vdd": (0, -height - 20, "inout"), "vss": (0, height + 20, "inout")}
    for index, name in enumerate(inputs):
        placed[name] = (-120, -height + 20 * (index + 1), "in")
    for index, name in enumerate(outputs):
        placed[name] = (120, -20 + 40 * index, "out")
    for name, _ in PINS:
        x, y, direction = placed[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if name in ("vdd", "vss"):
            edge = -height if name == "vdd" else height
            lines.append(f"L 7 0 {y} 0 {edge} {{}}")
            lines.append(f"T {{{name}}} 5 {edge + (5 if name == 'vdd' else -20)} 0 0 0.2 0.2 {{}}")
        else:
            edge = -100 if x < 0 else 100
            lines.append(f"L 7 {x} {y} {edge} {y} {{}}")
            lines.append(f"T {{{name}}} {edge + 5 if x < 0 else edge - 5} {y - 6} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def source(name, plus, minus, value, column, row):
    return Instance("vsource.sym", name, {"p": plus, "m": minus}, f"value=\"{escape(value)}\"", column, row)


def rf_sine(sizing, sign, phase=0):
    swing = mixer.RF_AMPLITUDE / 2
    delay = f" 0 0 {number(phase)}" if phase else ""
    return f"SIN({number(sizing.common_mode)} {number(sign * swing)} {number(transient.RF_FREQUENCY)}{delay})"


def lo_pulse(sizing, first, second):
    period = 1 / transient.LO_FREQUENCY
    high = period / 2 - EDGE
    return f"PULSE({number(first)} {number(second)} 0 {number(EDGE)} {number(EDGE)} {high:.6g} {period:.6g})"


def block(sizing, pd="0", suffix="", phase=0, row=0, rf=True):
    """One instance of the block with its own reference, RF drive and IF loads"""
    nets = {"vdd": "vdd", "vss": "0", "pd": pd, "ibias": f"ibias{suffix}", "rfp": f"rfp{suffix}",
            "rfn": f"rfn{suffix}", "lop": "lop", "lon": "lon", "ifp": f"ifp{suffix}", "ifn": f"ifn{suffix}"}
    name = "xquad" if suffix else "xdut"
    cells = [Instance("gilbert_mixer.sym", name, nets, "", 2, 2 + row),
             Instance("isource.sym", f"Iref{suffix}", {"p": "vdd", "m": f"ibias{suffix}"},
                      f"value={number(mixer.REFERENCE)}", 1, row),
             Instance("diode.sym", f"Dbench{suffix}", {"p": f"ibias{suffix}", "m": "vdd"}, "model=benchdiode area=1",
                      2, row),
             Instance("capa.sym", f"Cifp{suffix}", {"p": f"ifp{suffix}", "m": "0"}, f"value={number(IF_LOAD)} m=1",
                      4, 1 + row),
             Instance("capa.sym", f"Cifn{suffix}", {"p": f"ifn{suffix}", "m": "0"}, f"value={number(IF_LOAD)} m=1",
                      4, 2 + row)]
    if rf:
        cells += [source(f"Vrfp{suffix}", f"rfp{suffix}", "0", rf_sine(sizing, 1, phase), 3, 3 + row),
                  source(f"Vrfn{suffix}", f"rfn{suffix}", "0", rf_sine(sizing, -1, phase), 3, 4 + row)]
    return cells


def bench_instances(sizing, pd="0"):
    """The block, its supply, reference, RF and LO drive and IF loads, as every testbench has them"""
    return block(sizing, pd) + [
        source("Vdd", "vdd", "0", "{vdd}", 0, 0),
        source("Vlop", "lop", "0", lo_pulse(sizing, sizing.lo_low, sizing.lo_high), 0, 3),
        source("Vlon", "lon", "0", lo_pulse(sizing, sizing.lo_high, sizing.lo_low), 0, 4),
    ]


def code(name, text, column=6, row=0):
    """A code block shown on the sheet, holding a bench's models and control lines"""
    return [f"C {{code_shown.sym}} {column * COLUMN} {row * ROW} 0 0 {{name={name} only_toplevel=false "
            f"value=\"{escape(text)}\"}}"]


def control(name):
    """A bench's control lines; xschem cuts a shown code block at a double quote, so none may appear"""
    path = CONTROL_FOLDER / f"{name}.spice"
    text = path.read_text()
    if '"' in text:
        raise ValueError(f"{path}: a double quote would cut the code block short in xschem's netlist")
    return text


def conversion_bench(sizing, note, typed):
    return document(place(bench_instances(sizing), typed=typed) + code("CONTROL", control("conversion")), note)


def supply_bench(sizing, note, typed):
    cells = bench_instances(sizing, pd="pd")
    cells.append(Instance("ammeter.sym", "Viref", {"plus": "feed", "minus": "ibias"}, "savecurrent=false", 1, 1))
    cells.append(source("Vpd", "pd", "0", "0", 1, 2))
    for cell in cells:
        if cell.name == "Iref":
            cell.nets = {"p": "vdd", "m": "feed"}
        if cell.name == "Dbench":
            cell.nets = {"p": "feed", "m": "vdd"}
    return document(place(cells, typed=typed) + code("CONTROL", control("supply")), note)


def startup_bench(sizing, note, typed):
    """Two blocks with their RF drives 90 degrees apart, so their IF outputs give the envelope"""
    cells = bench_instances(sizing, pd="pd") + block(sizing, pd="pd", suffix="q", phase=90, row=6)
    cells.append(source("Vpd", "pd", "0", f"PULSE({{vdd}} 0 {number(STARTUP_EDGE_TIME)} 1n 1n 10u 20u)", 1, 2))
    return document(place(cells, typed=typed) + code("CONTROL", control("startup")), note)


def offset_bench(sizing, note, typed):
    cells = bench_instances(sizing)
    for cell in cells:
        if cell.name in ("Vrfp", "Vrfn"):
            cell.attributes = f"value=\"{number(sizing.common_mode)}\""
    return document(place(cells, typed=typed) + code("CONTROL", control("offset")), note)


def noise_bench(sizing, note, typed):
    """The LO held static, lop high, and one input source split into the two RF inputs"""
    cells = block(sizing, rf=False) + [
        source("Vdd", "vdd", "0", "{vdd}", 0, 0),
        source("Vlop", "lop", "0", number(sizing.lo_high), 0, 3),
        source("Vlon", "lon", "0", number(sizing.lo_low), 0, 4),
        source("Vcm", "cm", "0", number(sizing.common_mode), 0, 5),
        source("Vin", "in", "0", "dc 0 ac 1", 0, 6),
        Instance("vcvs.sym", "Erfp", {"p": "rfp", "m": "cm", "cp": "in", "cm": "0"}, "value=0.5", 3, 3),
        Instance("vcvs.sym", "Erfn", {"p": "rfn", "m": "cm", "cp": "in", "cm": "0"}, "value=-0.5", 3, 4),
    ]
    return document(place(cells, typed=typed) + code("CONTROL", control("noise")), note)


BENCHES = {"tb_conversion": conversion_bench, "tb_supply": supply_bench, "tb_startup": startup_bench,
           "tb_offset": offset_bench, "tb_noise": noise_bench}


def generate(sizing_file=SIZING_FILE):
    """Every typed schematic and the symbol, as text by file name"""
    sizing = transient.read_sizing(sizing_file)
    note = f"Generated by {GENERATOR} from {sizing_file}, do not edit"
    files = {"gilbert_mixer.sch": mixer_schematic(sizing, note), "gilbert_mixer.sym": mixer_symbol(note)}
    for name, bench in BENCHES.items():
        files[f"{name}.sch"] = bench(sizing, note, files)
    return files


def main(check=False, folder=FOLDER, sizing_file=SIZING_FILE):
    """Write the schematics, or with check only compare them with the committed ones"""
    files = generate(sizing_file)
    stale = [name for name, text in files.items() if not settled(Path(folder) / name, text, check)]
    for name in stale:
        print(f"cesprim schematic: {Path(folder) / name} differs from what {sizing_file} gives")
    return 1 if stale else 0


def settled(path, text, check):
    """Write text to path, or with check only tell whether path already holds it"""
    if check:
        return path.exists() and path.read_text() == text
    path.write_text(text)
    print(f"wrote {path}")
    return True


# netlisting in batch, as a designer does from the xschem folder
BUILD = Path("build/xschem")
BENCH_FOLDER = Path("benches")
TOP = "gilbert_mixer"
PATH_LINE = re.compile(r"^\*\* s[cy][hm]_path: ")


class NetlistFailed(Exception):
    pass


def rcfile():
    return kit_folder() / "xschemrc"


def check_kit():
    """Name the kit's rc file or symbol folder when it is missing"""
    root = f"PDK_ROOT={os.environ['PDK_ROOT']}" if "PDK_ROOT" in os.environ else "PDK_ROOT unset, so /opt/pdk"
    for about, path in (("rc file", rcfile()), ("symbol folder", kit_folder() / "sky130_fd_pr")):
        if not path.exists():
            raise NetlistFailed(f"the kit's xschem {about} {path} is missing ({root}); "
                                f"point PDK_ROOT at the folder that holds sky130A")


def netlist(name, folder=FOLDER, out=BUILD, subcircuit=False):
    """Netlist one schematic with xschem into out, and return the text; anything xschem could not write fails"""
    check_kit()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{name}.spice"
    target.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile()), "-o", str(out)]
    if subcircuit:
        command += ["--tcl", "set top_is_subckt 1"]
    # give xschem a home of its own when none is set, because it crashes without one
    environment = dict(os.environ)
    if "HOME" not in environment:
        environment["HOME"] = str(out / "home")
        (out / "home").mkdir(exist_ok=True)
    try:
        done = subprocess.run(command + [f"{name}.sch"], cwd=folder, capture_output=True, text=True, timeout=120,
                              env=environment)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NetlistFailed(f"xschem on {folder}/{name}.sch: {error}") from error
    if done.returncode != 0 or not target.exists():
        message = (done.stderr or done.stdout).strip().splitlines()
        raise NetlistFailed(f"xschem wrote no netlist of {folder}/{name}.sch (exit {done.returncode})"
                            f"{': ' + message[-1] if message else ''}")
    text = target.read_text()
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistFailed(f"{folder}/{name}.sch: {missing[0]}")
    return text


def deck(bench, text):
    """A committed bench deck: a title naming its schematic, and no absolute paths"""
    body = [line for line in text.splitlines() if not PATH_LINE.match(line)]
    return "\n".join([f"* {bench} testbench, netlisted by xschem from {FOLDER}/tb_{bench}.sch"] + body) + "\n"


def netlist_all(check=False, folder=FOLDER, out=BUILD, benches=BENCH_FOLDER):
    """The block's netlist into build, and each bench's deck into benches, or with check compared with them"""
    netlist(TOP, folder, out, subcircuit=True)
    print(f"netlisted {folder}/{TOP}.sch into {out}/{TOP}.spice")
    stale = []
    for name in BENCHES:
        bench = name.removeprefix("tb_")
        path = Path(benches) / f"{bench}.sp"
        if not settled(path, deck(bench, netlist(name, folder, out)), check):
            stale.append(path)
    for path in stale:
        print(f"cesprim netlist: {path} differs from a fresh netlist of {folder}/tb_{path.stem}.sch")
    return 1 if stale else 0
