"""Size grid and cell names"""

import inspect
import re
import time
import tomllib
from pathlib import Path

from cesprim import tech
from cesprim.devices import capacitor, mos, resistor
from cesprim.devices.taps import KINDS
from cesprim.primitives import decap, mirror, pair, quad, resistors, ring

GRID_FILE = Path("grids/primitives.toml")

BUILDERS = {"device": mos.mos, "pair": pair.pair, "mirror": mirror.mirror, "ring": ring.ring,
            "decap": decap.decap, "resistors": resistors.resistor_array, "quad": quad.quad}

SHORT_DEVICES = {data["short"]: device for device, data in tech.DEVICES.items()}
LETTER_DEVICES = {data["letter"]: device for device, data in tech.DEVICES.items()}
RING_KINDS = {data["letter"]: kind for kind, data in KINDS.items()}
CONNECTION_LETTERS = {letter: connection for connection, letter in resistors.CONNECTIONS.items()}

SIZE = r"(\d+(?:p\d+)?)"


def size(text):
    return float(text.replace("p", "."))


def forms():
    """Each kind's name form with an example, as (kind, form, example)"""
    def choice(words):
        return "<" + "|".join(words) + ">"

    letters = choice(LETTER_DEVICES)
    return [("device", f"{choice(SHORT_DEVICES)}_w<W>_l<L>_f<fingers>", "nfet5_w0p42_l0p5_f2"),
            ("pair", f"pair_{choice(pair.STYLES)}_{letters}_w<W>_l<L>_f<fingers a side>", "pair_cc2_n_w5_l1_f4"),
            ("mirror", f"mirror_{letters}_w<W>_l<L>_r<ratio>", "mirror_n_w4_l2_r10"),
            ("ring", f"ring_{choice(RING_KINDS)}_w<width>_h<height>", "ring_n_w10_h10"),
            ("decap", "decap_w<W>_l<L>_c<columns>_r<rows>", "decap_w11_l11_c2_r2"),
            ("resistors", f"res_w<W>_l<L>_{choice(CONNECTION_LETTERS)}<units>_n<resistors>",
             "res_w1p41_l14p86_s2_n2"),
            ("quad", f"quad_{letters}_w<W>_l<L>_f<fingers a switch>", "quad_n_w8_l0p5_f2")]


def check_entry(kind, p):
    """Run the builder's own checks on an entry's values and return its cell name"""
    for key in ("device", "style", "kind", "connection", "kit"):
        if key in p and not isinstance(p[key], str):
            raise ValueError(f"{key}: {p[key]!r} is not a name")
    kit = p.get("kit", tech.KIT)
    if kind == "device":
        mos.check(p["device"], p["w"], p["l"], p["fingers"], kit)
    elif kind == "pair":
        mos.check(p["device"], p["w"], p["l"], p["fingers"], kit)
        pair.pattern(p["style"], p["fingers"])
    elif kind == "quad":
        mos.check(p["device"], p["w"], p["l"], p["fingers"], kit)
        quad.pattern(p["fingers"])
    elif kind == "mirror":
        mos.check(p["device"], p["w"], p["l"], 1, kit)
        mirror.check_ratio(p["ratio"])
    elif kind == "ring":
        tech.check_kit(kit)
        for label in ("width", "height"):
            tech.check_size(label, p[label])
    elif kind == "decap":
        capacitor.check(p["w"], p["l"], kit)
    else:
        resistor.check(p["w"], p["l"], kit)
    return name_of(kind, p)


def read_grid(path=GRID_FILE):
    """Every entry of the grid as (kind, parameters)"""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ValueError(f"grid: {path} does not exist")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"grid: {path} cannot be read: {error}")
    entries = []
    for kind, rows in data.items():
        if kind not in BUILDERS:
            raise ValueError(f"grid: unknown entry [[{kind}]] in {path}")
        if not isinstance(rows, list):
            raise ValueError(f"grid: [{kind}] in {path} must be a list of [[{kind}]] tables")
        accepted = set(inspect.signature(BUILDERS[kind]).parameters)
        needed = accepted - {"kit"}
        for number, row in enumerate(rows, start=1):
            if not isinstance(row, dict):
                raise ValueError(f"grid: entry {number} of [[{kind}]] in {path} is not a table")
            unknown = sorted(set(row) - accepted)
            if unknown:
                raise ValueError(f"grid: entry {number} of [[{kind}]] in {path} has unknown "
                                 f"parameters {', '.join(unknown)}")
            missing = sorted(needed - set(row))
            if missing:
                raise ValueError(f"grid: entry {number} of [[{kind}]] in {path} lacks "
                                 f"{', '.join(missing)}")

            # refuse a wrong value before any cell is built
            try:
                check_entry(kind, row)
            except (ValueError, TypeError) as error:
                raise ValueError(f"grid: entry {number} of [[{kind}]] in {path}: {error}") from error
            entries.append((kind, dict(row)))
    if not entries:
        raise ValueError(f"grid: {path} lists no cell")
    return entries


def cells(path=GRID_FILE, progress=None):
    """Build every cell of the grid in memory, naming the entry whose build fails"""
    built = []
    numbers = {}
    for kind, parameters in read_grid(path):
        numbers[kind] = numbers.get(kind, 0) + 1
        start = time.monotonic()
        try:
            cell = BUILDERS[kind](**parameters)
        except ValueError as error:
            raise ValueError(f"grid: entry {numbers[kind]} of [[{kind}]] in {path} "
                             f"({name_of(kind, parameters)}): {error}") from error
        if progress:
            progress(cell, time.monotonic() - start)
        built.append(cell)
    return built


def names(path=GRID_FILE):
    result = []
    for kind, parameters in read_grid(path):
        result.append(name_of(kind, parameters))
    return result


def name_of(kind, p):
    if kind == "device":
        return mos.name_of(p["device"], p["w"], p["l"], p["fingers"])
    if kind == "pair":
        return pair.name_of(p["style"], p["device"], p["w"], p["l"], p["fingers"])
    if kind == "quad":
        return quad.name_of(p["device"], p["w"], p["l"], p["fingers"])
    if kind == "mirror":
        return mirror.name_of(p["device"], p["w"], p["l"], p["ratio"])
    if kind == "decap":
        return decap.name_of(p["w"], p["l"], p["columns"], p["rows"])
    if kind == "resistors":
        return resistors.name_of(p["w"], p["l"], p["units"], p["connection"], p["resistors"])
    return ring.name_of(p["kind"], p["width"], p["height"])


def parse(name):
    """Kind and parameters encoded in a cell name"""
    match = re.fullmatch(rf"([a-z]+\d*)_w{SIZE}_l{SIZE}_f(\d+)", name)
    if match and match.group(1) in SHORT_DEVICES:
        return "device", {"device": SHORT_DEVICES[match.group(1)], "w": size(match.group(2)),
                          "l": size(match.group(3)), "fingers": int(match.group(4))}
    match = re.fullmatch(rf"pair_([a-z0-9]+)_([a-z])_w{SIZE}_l{SIZE}_f(\d+)", name)
    if match and match.group(2) in LETTER_DEVICES:
        return "pair", {"style": match.group(1), "device": LETTER_DEVICES[match.group(2)],
                        "w": size(match.group(3)), "l": size(match.group(4)),
                        "fingers": int(match.group(5))}
    match = re.fullmatch(rf"quad_([a-z])_w{SIZE}_l{SIZE}_f(\d+)", name)
    if match and match.group(1) in LETTER_DEVICES:
        return "quad", {"device": LETTER_DEVICES[match.group(1)], "w": size(match.group(2)),
                        "l": size(match.group(3)), "fingers": int(match.group(4))}
    match = re.fullmatch(rf"mirror_([a-z])_w{SIZE}_l{SIZE}_r(\d+)", name)
    if match and match.group(1) in LETTER_DEVICES:
        return "mirror", {"device": LETTER_DEVICES[match.group(1)], "w": size(match.group(2)),
                          "l": size(match.group(3)), "ratio": int(match.group(4))}
    match = re.fullmatch(rf"ring_([a-z])_w{SIZE}_h{SIZE}", name)
    if match and match.group(1) in RING_KINDS:
        return "ring", {"kind": RING_KINDS[match.group(1)], "width": size(match.group(2)),
                        "height": size(match.group(3))}
    match = re.fullmatch(rf"decap_w{SIZE}_l{SIZE}_c(\d+)_r(\d+)", name)
    if match:
        return "decap", {"w": size(match.group(1)), "l": size(match.group(2)),
                         "columns": int(match.group(3)), "rows": int(match.group(4))}
    match = re.fullmatch(rf"res_w{SIZE}_l{SIZE}_([a-z])(\d+)_n(\d+)", name)
    if match and match.group(3) in CONNECTION_LETTERS:
        return "resistors", {"w": size(match.group(1)), "l": size(match.group(2)),
                             "units": int(match.group(4)), "connection": CONNECTION_LETTERS[match.group(3)],
                             "resistors": int(match.group(5))}
    labels = {"resistors": "resistor array", "quad": "switching quad"}
    listed = "\n".join(f"  {labels.get(kind, kind):15} {form:52} {example}" for kind, form, example in forms())
    raise ValueError(f"name: '{name}' is not a cell name that cesprim can draw. A name takes one of these "
                     f"forms, with sizes in um and p for a decimal point:\n{listed}")


def build(name):
    kind, parameters = parse(name)
    cell = BUILDERS[kind](**parameters)
    if cell.name != name:
        raise ValueError(f"name: '{name}' is not the canonical name, which is '{cell.name}'")
    return cell
