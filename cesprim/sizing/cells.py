"""Grid cells of the mixer's sizing"""

import math
from pathlib import Path

from cesprim import grid, schematic, tech
from cesprim.devices import capacitor, mos, resistor
from cesprim.primitives import decap, mirror, pair, quad, resistors
from cesprim.sizing import load_model, mixer, transient

PFET = "pfet_g5v0d10v5"
PAIR_STYLE = "cc2"

# each load is two units of half its length in series, two resistors in one array
LOAD_UNITS = 2
LOAD_CONNECTION = "series"
LOAD_RESISTORS = 2


def half(name, value):
    """Half of a size, refused unless it lies on the grid"""
    result = value / 2
    tech.check_size(f"{name} / 2", result)
    return result


def split(name, width, fingers):
    """Finger width of a device of width drawn as fingers, refused off the grid"""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"{name}: {fingers!r} is not a whole number of fingers")
    result = width / fingers
    tech.check_size(f"{name}: finger width {width} / {fingers}", result)
    return result


def decap_grid(units):
    """Columns and rows of a square array of units, refused unless the count is a square"""
    columns = math.isqrt(units)
    if units < 1 or columns * columns != units:
        raise ValueError(f"decap units: {units} units make no square array")
    return columns, units // columns


def mixer_cells(sizing):
    """Grid cell of each role of the mixer, from the sizing and the schematic's constants"""
    cells = {}

    # name the RF pair, pair_width and pair_fingers counting both sides
    if isinstance(sizing.pair_fingers, int) and sizing.pair_fingers % 2:
        raise ValueError(f"pair_fingers: {sizing.pair_fingers} fingers do not split evenly between two sides")
    pair_width = split("pair_fingers", sizing.pair_width, sizing.pair_fingers)
    pair_fingers = sizing.pair_fingers // 2
    mos.check(mixer.NFET, pair_width, sizing.pair_length, pair_fingers)
    pair.pattern(PAIR_STYLE, pair_fingers)
    cells["rf_pair"] = pair.name_of(PAIR_STYLE, mixer.NFET, pair_width, sizing.pair_length, pair_fingers)

    # name the switching quad by finger width and fingers a switch
    switch_width = split("switch_fingers", sizing.switch_width, sizing.switch_fingers)
    mos.check(mixer.NFET, switch_width, sizing.switch_length, sizing.switch_fingers)
    cells["switching_quad"] = quad.name_of(mixer.NFET, switch_width, sizing.switch_length, sizing.switch_fingers)

    # name the load array
    unit_length = half("load_length", sizing.load_length)
    resistor.check(load_model.WIDTH, unit_length)
    cells["load_array"] = resistors.name_of(load_model.WIDTH, unit_length, LOAD_UNITS, LOAD_CONNECTION,
                                            LOAD_RESISTORS)

    # name the tail mirror and the decoupling array
    mos.check(mixer.NFET, mixer.MIRROR_WIDTH, mixer.MIRROR_LENGTH, 1)
    cells["tail_mirror"] = mirror.name_of(mixer.NFET, mixer.MIRROR_WIDTH, mixer.MIRROR_LENGTH, mixer.MIRROR_UNITS)
    columns, rows = decap_grid(schematic.DECAP_UNITS)
    capacitor.check(schematic.DECAP_SIDE, schematic.DECAP_SIDE)
    cells["bias_decap"] = decap.name_of(schematic.DECAP_SIDE, schematic.DECAP_SIDE, columns, rows)

    # name the enable devices, each a single finger in its own ring
    for role, device, width in (("series_switch", mixer.NFET, schematic.SERIES_WIDTH),
                                ("pull_down", mixer.NFET, schematic.PULL_DOWN_WIDTH),
                                ("inverter_nmos", mixer.NFET, schematic.INVERTER_NMOS_WIDTH),
                                ("inverter_pmos", PFET, schematic.INVERTER_PMOS_WIDTH)):
        mos.check(device, width, schematic.ENABLE_LENGTH, 1)
        cells[role] = mos.name_of(device, width, schematic.ENABLE_LENGTH, 1)
    return cells


def missing(cells, names):
    """Each role whose cell is not among names, as (role, cell)"""
    present = set(names)
    return [(role, cell) for role, cell in cells.items() if cell not in present]


def check(sizing_file=schematic.SIZING_FILE, grid_file=grid.GRID_FILE):
    """Cells of the sizing, raising ValueError that names each cell the grid lacks"""
    # name the file also where its bytes are no UTF-8, which read_sizing passes on bare
    try:
        sizing = transient.read_sizing(sizing_file)
    except UnicodeDecodeError as error:
        raise ValueError(f"{sizing_file}: cannot read the sizing: {error}") from error
    cells = mixer_cells(sizing)
    absent = missing(cells, grid.names(grid_file))
    if absent:
        listed = ", ".join(f"{cell} ({role})" for role, cell in absent)
        raise ValueError(f"{Path(grid_file)} lacks the mixer's cells of {sizing_file}: {listed}")
    return cells
