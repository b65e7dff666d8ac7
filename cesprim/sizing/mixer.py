"""Mixer sizing"""

import math
from dataclasses import dataclass, replace
from functools import lru_cache

from cesprim.sizing import load_model

NFET = "nfet_g5v0d10v5"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 125]
SUPPLIES = [3.0, 3.6]
HOT, COLD, LOW_SUPPLY = 125, -40, 3.0
TABLE_VDS = (0.3, 2.0)

# current budget, Gilbert-cell mixer, Budgets
CURRENT_LIMIT = 50e-6
REFERENCE = 4e-6

# tail mirror, Gilbert-cell mixer, Sizes
MIRROR_UNITS = 10
MIRROR_WIDTH = 4.0
MIRROR_LENGTH = 2.0

# the mirror bench's ratio at a 0.3 V tail, tt, 27 C
BENCH_RATIO = 9.55
BENCH_TAIL = 0.3

# offset floor of each load, Gilbert-cell mixer, Budgets
AREA_FLOOR = 34.0
AREA_DROP = 0.88

# drive, Gilbert-cell mixer, Schematic and testbenches
RF_AMPLITUDE = 0.1

# targets with the coefficients applied, Gilbert-cell mixer, Budgets
GAIN_TARGET_DB = 13.0
THD_TARGET_PCT = 1.5
PAIR_MARGIN = 0.1

# search grid about the follow-up point, Sizing, Mixer sizing
PAIR_WIDTHS = [30.0, 40.0, 50.0, 60.0]
PAIR_LENGTH = 1.0
# rows under the 14 um at which a two-row cell needs a tap strip
FINGER_WIDTH = 8.0
SWITCH_WIDTHS = [4.0, 8.0, 16.0]
SWITCH_LENGTH = 0.5
COMMON_MODES = [round(1.0 + 0.05 * step, 2) for step in range(9)]
LO_HIGHS = [round(1.5 + 0.1 * step, 2) for step in range(7)]
LO_SWING = 0.8
# the former 24 um to 60 um at 1.41 um, on the 0.01 um grid so that half a load is on the 5 nm grid
LOAD_LENGTHS = [round(load_model.SCALE * length, 2) for length in range(24, 61, 2)]


@dataclass(frozen=True)
class Sizing:
    """The mixer's sizes; pair_width and pair_fingers count both sides of the RF pair, switch_width one switch"""
    pair_width: float
    pair_length: float
    pair_fingers: int
    switch_width: float
    switch_length: float
    switch_fingers: int
    load_length: float
    lo_high: float
    lo_low: float
    common_mode: float


FOLLOW_UP = Sizing(40.0, 1.0, 8, 8.0, 0.5, 2, round(load_model.SCALE * 36, 2), 1.7, 0.9, 1.1)


def fingers(width):
    """An even number of fingers of at most FINGER_WIDTH each for one device of a width

    A common-centroid cell of two rows needs an even count a side, and the
    switching quad draws each switch in ABBA.
    """
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0 or not math.isfinite(width):
        raise ValueError(f"a width of {width!r} um has no fingers")
    count = math.ceil(round(width / FINGER_WIDTH, 9))
    return count + count % 2


def side_width(sizing):
    """The width of one RF device, half of pair_width"""
    return sizing.pair_width / 2


def pair_fingers(pair_width):
    """The RF pair's fingers, both sides together as the sizing counts them, from its width over both sides"""
    return 2 * fingers(pair_width / 2)


def gmid_module():
    from cesprim.sizing import gmid
    return gmid


def clamp(vds):
    return min(max(vds, TABLE_VDS[0]), TABLE_VDS[1])


@lru_cache(maxsize=None)
def reference_gate(corner, temp):
    """The diode-connected reference unit's VGS at the reference current"""
    gmid = gmid_module()
    vgs = 1.0
    for _ in range(6):
        vgs = gmid.vgs_at(NFET, corner, temp, MIRROR_LENGTH, clamp(vgs), "id_w", REFERENCE / MIRROR_WIDTH)
    return vgs


@lru_cache(maxsize=None)
def bench_correction():
    """The bench's ratio over the tables' ratio at the bench's point"""
    return BENCH_RATIO / table_ratio("tt", 27, BENCH_TAIL)


def table_ratio(corner, temp, tail):
    """The mirror's ratio from the tables, the output at the tail voltage"""
    gmid = gmid_module()
    vgs = reference_gate(corner, temp)
    output = gmid.lookup(NFET, corner, temp, MIRROR_LENGTH, tail, vgs, "id_w")
    unit = gmid.lookup(NFET, corner, temp, MIRROR_LENGTH, clamp(vgs), vgs, "id_w")
    return MIRROR_UNITS * output / unit


def devices(sizing, corner, temp, switch_vds=0.5):
    """Operating point of the tail, the RF pair and a conducting switch, without the loads

    The tables hold the body at the source, so the body effect of the RF
    pair and the switches is left out.
    """
    gmid = gmid_module()
    notes = []
    tail, pair_vds = BENCH_TAIL, 0.5
    for _ in range(6):
        ratio = table_ratio(corner, temp, clamp(tail)) * bench_correction()
        drain = ratio * REFERENCE / 2
        pair_vgs = gmid.vgs_at(NFET, corner, temp, sizing.pair_length, clamp(pair_vds), "id_w",
                               drain / side_width(sizing))
        tail = sizing.common_mode - pair_vgs
        switch_vgs = gmid.vgs_at(NFET, corner, temp, sizing.switch_length, clamp(switch_vds), "id_w",
                                 drain / sizing.switch_width)
        source = sizing.lo_high - switch_vgs
        pair_vds = source - tail
    if tail < TABLE_VDS[0]:
        notes.append(f"tail {tail:.3f} V is below the tables' {TABLE_VDS[0]} V, mirror ratio taken at {TABLE_VDS[0]} V")
    if pair_vds < TABLE_VDS[0]:
        notes.append(f"RF pair VDS {pair_vds:.3f} V is below the tables, gm taken at {TABLE_VDS[0]} V")
    pair_gm_id = gmid.lookup(NFET, corner, temp, sizing.pair_length, clamp(pair_vds), pair_vgs, "gm_id")
    switch_gm_id = gmid.lookup(NFET, corner, temp, sizing.switch_length, clamp(switch_vds), switch_vgs, "gm_id")
    reference_vgs = reference_gate(corner, temp)
    tail_gm_id = gmid.lookup(NFET, corner, temp, MIRROR_LENGTH, clamp(tail), reference_vgs, "gm_id")
    return {"corner": corner, "temp": temp, "ratio": ratio, "tail_current": ratio * REFERENCE, "drain": drain,
            "pair_vgs": pair_vgs, "tail": tail, "switch_vgs": switch_vgs, "source": source,
            "pair_vds": pair_vds, "pair_density": drain / side_width(sizing), "pair_gm_id": pair_gm_id, "gm": pair_gm_id * drain,
            "pair_vdsat": 2 / pair_gm_id, "switch_vdsat": 2 / switch_gm_id, "tail_vdsat": 2 / tail_gm_id,
            "notes": notes}


def third_harmonic(gm_id):
    """IF third harmonic in %: the pair's A^2/(32 Vov^2), a third passed by the LO, Vov = 2/(gm/ID)"""
    overdrive = 2 / gm_id
    return 100 * RF_AMPLITUDE ** 2 / (32 * overdrive ** 2) / 3


def with_load(point, sizing, vdd, resistor, coefficients=True):
    """The gain, distortion and headroom of a device operating point with its load

    Without coefficients the load keeps its nominal value at every
    temperature, as ngspice simulates the kit's resistor.
    """
    chosen = load_model.at_corner(sizing.load_length, resistor)
    resistance = chosen.at(point["temp"]) if coefficients else chosen.nominal()
    gain = 2 / math.pi * point["gm"] * resistance
    trough = vdd - point["drain"] * resistance - gain * RF_AMPLITUDE / 2
    return {**point, "vdd": vdd, "resistor": resistor, "resistance": resistance, "gain": gain,
            "gain_db": 20 * math.log10(gain), "thd_pct": third_harmonic(point["pair_gm_id"]),
            "trough": trough, "switch_vds": trough - point["source"],
            "supply_current": REFERENCE + point["tail_current"]}


def evaluate(sizing, corner, temp, vdd, resistor="typical", coefficients=True):
    """One point, the switch's VDS refined from its trough"""
    point = with_load(devices(sizing, corner, temp), sizing, vdd, resistor, coefficients)
    for _ in range(2):
        point = with_load(devices(sizing, corner, temp, point["switch_vds"]), sizing, vdd, resistor, coefficients)
    return point


def margins(points, sizing):
    """Each target's margin: dB for gain, % for THD, V for headroom, A for current, um2 for area"""
    hot = [point for point in points if point["temp"] == HOT and point["resistor"] == "low"]
    cold = [point for point in points if point["temp"] == COLD and point["resistor"] == "high"]
    return {"gain": min(point["gain_db"] for point in hot) - GAIN_TARGET_DB,
            "thd": THD_TARGET_PCT - max(point["thd_pct"] for point in cold),
            "current": CURRENT_LIMIT - max(point["supply_current"] for point in points),
            "switch": min(point["switch_vds"] - point["switch_vdsat"] for point in cold),
            "pair": min(point["pair_vds"] - point["pair_vdsat"] - PAIR_MARGIN for point in cold),
            "tail": min(point["tail"] - max(point["tail_vdsat"], TABLE_VDS[0]) for point in cold),
            "area": load_model.WIDTH * sizing.load_length - area_floor(points)}


def cold_drop(points):
    """The largest drop across a load over the cold points with the high resistor

    The drop is largest there: the high corner and the body's coefficient
    at -40 C make a load about 1.36 times the typical one at 27 C.
    """
    drops = [point["drain"] * point["resistance"] for point in points
             if point["temp"] == COLD and point["resistor"] == "high"]
    if not drops:
        raise ValueError(f"no point at {COLD} C with the high resistor, so the offset floor has no drop")
    return max(drops)


def offset_floor(drop):
    """The offset floor of w*l at a drop across a load, Gilbert-cell mixer, Budgets"""
    return AREA_FLOOR * (drop / AREA_DROP) ** 2


def area_floor(points):
    """The offset floor of w*l at the cold drop, the coefficients applied"""
    return offset_floor(cold_drop(points))


SCALES = {"gain": 1.0, "thd": 0.5, "current": 5e-6, "switch": 0.2, "pair": 0.2, "tail": 0.2, "area": 10.0}


def score(found):
    """The smallest margin, each in its own scale"""
    return min(found[name] / SCALES[name] for name in SCALES)


def decisive_points(sizing, refine=False):
    """The hot points with the low resistor and the cold ones with the high resistor, at 3.0 V"""
    points = []
    for corner in CORNERS:
        for temp, resistor in ((HOT, "low"), (COLD, "high")):
            if refine:
                points.append(evaluate(sizing, corner, temp, LOW_SUPPLY, resistor))
            else:
                points.append(with_load(devices(sizing, corner, temp), sizing, LOW_SUPPLY, resistor))
    return points


def search(progress=print):
    """The sizing with the largest smallest margin over the grid"""
    best = None
    for pair_width in PAIR_WIDTHS:
        progress(f"searching RF pair W {pair_width:g} um")
        for switch_width in SWITCH_WIDTHS:
            for common_mode in COMMON_MODES:
                for lo_high in LO_HIGHS:
                    sizing = Sizing(pair_width, PAIR_LENGTH, pair_fingers(pair_width), switch_width, SWITCH_LENGTH,
                                    fingers(switch_width), LOAD_LENGTHS[0], lo_high, round(lo_high - LO_SWING, 2),
                                    common_mode)
                    try:
                        operating = [devices(sizing, corner, temp) for corner in CORNERS for temp in (HOT, COLD)]
                    except ValueError:
                        continue
                    for length in LOAD_LENGTHS:
                        sized = replace(sizing, load_length=length)
                        points = [with_load(point, sized, LOW_SUPPLY, "low" if point["temp"] == HOT else "high")
                                  for point in operating]
                        found = margins(points, sized)
                        if best is None or score(found) > best[0]:
                            best = (score(found), sized)
    return best[1]


def table_points(sizing):
    """The 30 corner, temperature and supply points with the typical resistor"""
    return [evaluate(sizing, corner, temp, vdd) for corner in CORNERS for temp in TEMPERATURES
            for vdd in SUPPLIES]


def report(sizing, out=print, columns=None):
    """Print the sizes, the predicted gain and every target against its figure

    columns holds (heading, sizing) pairs printed beside the sizes, the evaluated sizing first.
    """
    columns = columns or [("evaluated", sizing), ("follow-up", FOLLOW_UP)]
    out("Sizes")
    out(f"{'':22}" + "".join(f" {heading:>16}" for heading, _ in columns))
    rows = [("RF pair W (um)", "pair_width"), ("RF pair L (um)", "pair_length"), ("RF pair fingers", "pair_fingers"),
            ("switch W (um)", "switch_width"), ("switch L (um)", "switch_length"), ("switch fingers", "switch_fingers"),
            ("load length (um)", "load_length"), ("LO high (V)", "lo_high"), ("LO low (V)", "lo_low"),
            ("RF common mode (V)", "common_mode")]
    for label, name in rows:
        out(f"{label:22}" + "".join(f" {getattr(column, name):>16g}" for _, column in columns))
    out("")
    out(f"The figures below are those of the {columns[0][0]} column.")
    for resistor in ("typical", "low", "high"):
        out(f"one load at 25 C, {resistor} resistor: {load_model.at_corner(sizing.load_length, resistor).nominal() / 1e3:.2f} kOhm")
    out(f"tail mirror: {MIRROR_UNITS} units of W {MIRROR_WIDTH:g} um, L {MIRROR_LENGTH:g} um from one unit, "
        f"reference {REFERENCE * 1e6:g} uA, tables' ratio scaled by {bench_correction():.4f} to the bench's "
        f"{BENCH_RATIO} at {BENCH_TAIL} V")

    out("")
    out("Predicted conversion gain (2/pi)*gm*R, typical resistor, coefficients applied")
    out(f"{'corner':6} {'temp':>5} {'vdd':>4} {'gm uS':>7} {'R kOhm':>7} {'gain dB':>8} {'Itail uA':>8} {'tail V':>7}")
    points = table_points(sizing)
    for point in points:
        out(f"{point['corner']:6} {point['temp']:>5} {point['vdd']:>4} {point['gm'] * 1e6:>7.1f} "
            f"{point['resistance'] / 1e3:>7.2f} {point['gain_db']:>8.2f} {point['tail_current'] * 1e6:>8.2f} "
            f"{point['tail']:>7.3f}")

    out("")
    out("Resistor corners at 3.0 V")
    out(f"{'corner':6} {'temp':>5} {'resistor':>8} {'R kOhm':>7} {'gain dB':>8} {'THD %':>6}")
    decisive = decisive_points(sizing, refine=True)
    for point in decisive:
        out(f"{point['corner']:6} {point['temp']:>5} {point['resistor']:>8} {point['resistance'] / 1e3:>7.2f} "
            f"{point['gain_db']:>8.2f} {point['thd_pct']:>6.3f}")

    out("")
    out(f"Headroom at {COLD} C, {LOW_SUPPLY} V, high resistor (V)")
    out(f"{'corner':6} {'trough':>7} {'source':>7} {'sw Vds':>7} {'sw sat':>7} {'RF Vds':>7} {'RF sat':>7} "
        f"{'tail':>6} {'tl sat':>7}")
    for point in decisive:
        if point["temp"] == COLD:
            out(f"{point['corner']:6} {point['trough']:>7.3f} {point['source']:>7.3f} {point['switch_vds']:>7.3f} "
                f"{point['switch_vdsat']:>7.3f} {point['pair_vds']:>7.3f} {point['pair_vdsat']:>7.3f} "
                f"{point['tail']:>6.3f} {point['tail_vdsat']:>7.3f}")
    notes = {f"note, {point['corner']} {point['temp']} C: {note}" for point in points + decisive
             for note in point["notes"]}
    for note in sorted(notes):
        out(note)

    out("")
    found = margins(points + decisive, sizing)
    hot = min(point["gain_db"] for point in decisive if point["temp"] == HOT)
    cold_thd = max(point["thd_pct"] for point in decisive if point["temp"] == COLD)
    current = max(point["supply_current"] for point in points + decisive)
    figures = [("gain", f"gain at {HOT} C, {LOW_SUPPLY} V, low resistor >= {GAIN_TARGET_DB} dB", f"{hot:.2f} dB"),
               ("thd", f"THD at {COLD} C, {LOW_SUPPLY} V, high resistor <= {THD_TARGET_PCT} %", f"{cold_thd:.3f} %"),
               ("current", f"active current with the reference <= {CURRENT_LIMIT * 1e6:g} uA",
                f"{current * 1e6:.2f} uA"),
               ("area", f"load w*l >= the offset floor at the drop at {COLD} C, high resistor",
                f"{load_model.WIDTH * sizing.load_length:.1f} um2 against {area_floor(points + decisive):.1f} um2 at "
                f"{cold_drop(points + decisive):.3f} V"),
               ("switch", "conducting switch VDS >= its saturation voltage", f"margin {found['switch']:.3f} V"),
               ("pair", f"RF pair VDS >= its saturation voltage + {PAIR_MARGIN} V", f"margin {found['pair']:.3f} V"),
               ("tail", f"tail >= its saturation voltage and {TABLE_VDS[0]} V", f"margin {found['tail']:.3f} V")]
    out("Targets")
    for name, target, figure in figures:
        out(f"{'met' if found[name] >= 0 else 'UNMET':6} {target}: {figure}")
    return found


def main(search_grid=True, out=print, committed=None):
    """Search the tables, or take the follow-up point, and report it beside the committed sizing"""
    if search_grid:
        sizing = search(out)
        columns = [("table-based", sizing), ("follow-up", FOLLOW_UP)]
        out("The table-based choice is the search's best sizing over the operating-point tables, and the "
            "starting point of --refine.")
    else:
        sizing = FOLLOW_UP
        columns = [("follow-up", FOLLOW_UP)]
    out("The follow-up point is where the search is centred (Sizing, Mixer sizing).")
    if committed is not None:
        path, committed_sizing = committed
        columns.append(("committed", committed_sizing))
        out(f"The committed sizing is {path}, the refined sizing that the schematic and its testbenches use.")
    out("")
    found = report(sizing, out, columns)
    return sizing, found
