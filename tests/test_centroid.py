"""Gate centroids of the pairs"""

from pathlib import Path

import klayout.db as db
import pytest
from layouts import edit, renamed, replace, shapes_of, um

from cesprim import cli, grid, tech
from cesprim.checks import centroid
from cesprim.primitives import pair as pairs
from cesprim.primitives.pair import pair, pattern
from cesprim.primitives.quad import SWITCHES as QUAD_SWITCHES
from cesprim.primitives.quad import pattern as quad_pattern
from cesprim.primitives.quad import quad
from cesprim.primitives.ring import ring

ROOT = Path(__file__).resolve().parent.parent
PAIRS = [parameters for kind, parameters in grid.read_grid(ROOT / "grids" / "primitives.toml")
         if kind == "pair"]

# source or drain between two fingers, which with l makes the finger pitch
SLOT = 0.28

# pairs the edits start from
ONE_ROW = {"style": "cc1", "w": 2, "l": 0.5, "fingers": 4}
TWO_ROWS = {"style": "cc2", "w": 2, "l": 0.5, "fingers": 4}

# beyond any drawn shape, in database units
FAR = 10 ** 6

# sizing mode of Region.sized, given so that sized(dx, 0, MODE) is not read as sized(d, mode)
MODE = 2


def built(parameters, folder):
    cell = pair(**parameters)
    gds = cell.write(folder)
    print(f"built {cell.name} at {gds}")
    return gds


def measured(gds):
    result = centroid.measure(str(gds))
    for line in centroid.lines(result) + result.problems:
        print(f"  {line}")
    return result


def gate_rows(layout, top):
    """Boxes of the active gates, top row first, each row left to right

    The dummies stand on islands of their own, so the islands with more than
    one gate hold the active fingers.
    """
    gates = shapes_of(layout, top, "poly") & shapes_of(layout, top, "diff")
    islands = shapes_of(layout, top, "diff").interacting(gates, 2)
    rows = []
    for island in sorted(islands.each(), key=lambda polygon: -polygon.bbox().bottom):
        row = gates.interacting(db.Region(island))
        rows.append(sorted((polygon.bbox() for polygon in row.each()), key=lambda box: box.left))
    return rows


def side_gates(layout, top, parameters, side):
    """Gates that the generator's pattern gives to one side"""
    gates = db.Region()
    for letters, boxes in zip(pattern(parameters["style"], parameters["fingers"]), gate_rows(layout, top)):
        for letter, box in zip(letters, boxes):
            if letter == side:
                gates.insert(box)
    return gates


def side_a_moved(parameters, step):
    def change(layout, top):
        # move all poly of side A, straps included
        print(f"  moving side A's poly by {step} um in x")
        poly = shapes_of(layout, top, "poly")
        gates = side_gates(layout, top, parameters, "A")
        moved = poly.interacting(gates).moved(um(step), 0)
        replace(layout, top, "poly", poly.not_interacting(gates) + moved)
    return change


def side_a_longer(parameters, grow):
    def change(layout, top):
        # lengthen side A's gates on both edges, keeping their centroid
        print(f"  growing side A's poly by {grow} um on each side in x")
        poly = shapes_of(layout, top, "poly")
        gates = side_gates(layout, top, parameters, "A")
        grown = poly.interacting(gates).sized(um(grow), 0, MODE)
        replace(layout, top, "poly", poly.not_interacting(gates) + grown)
    return change


def straps(poly, length):
    """Poly straps of a row: what an opening in x wider than a finger leaves"""
    half = length // 2 + 1
    return poly.sized(-half, 0, MODE).sized(half, 0, MODE)


def rewired(sides):
    """Join fingers of a one-row pair to the strap of another side, or to none

    Side A's strap runs above the row and side B's below it, each across all
    active fingers, so a finger changes side by its riser alone.
    """
    def change(layout, top):
        print(f"  rewiring fingers {sides}")
        poly = shapes_of(layout, top, "poly")
        [row] = gate_rows(layout, top)
        bands = straps(poly, row[0].width())
        for finger, side in sides.items():
            gate = row[finger]
            above = (bands & db.Region(db.Box(gate.left, gate.top, gate.right, FAR))).bbox()
            below = (bands & db.Region(db.Box(gate.left, -FAR, gate.right, gate.bottom))).bbox()

            # cut both risers, then draw the new one
            poly -= db.Region(db.Box(gate.left, gate.top, gate.right, above.bottom))
            poly -= db.Region(db.Box(gate.left, below.top, gate.right, gate.bottom))
            if side == "A":
                poly += db.Region(db.Box(gate.left, gate.top, gate.right, above.top))
            if side == "B":
                poly += db.Region(db.Box(gate.left, below.bottom, gate.right, gate.bottom))
        replace(layout, top, "poly", poly.merged())
    return change


def length_traded(longer, shorter, step):
    """Move the right gate edge of one finger out by step and of another in by step"""
    def change(layout, top):
        print(f"  lengthening finger {longer} and shortening finger {shorter} by {step} um")
        poly = shapes_of(layout, top, "poly")
        [row] = gate_rows(layout, top)
        grown, cut = row[longer], row[shorter]
        poly += db.Region(db.Box(grown.right, grown.bottom, grown.right + um(step), grown.top))
        poly -= db.Region(db.Box(cut.right - um(step), cut.bottom, cut.right, cut.top))
        replace(layout, top, "poly", poly.merged())
    return change


def labels(layout, top):
    for name in ("met1_label", "met1_pin"):
        index = layout.layer(*tech.LAYERS[name])
        yield index, [shape for shape in top.shapes(index).each() if shape.is_text()]


def without_label(name):
    def change(layout, top):
        print(f"  removing the {name} labels")
        for index, texts in labels(layout, top):
            for shape in texts:
                if shape.text_string == name:
                    top.shapes(index).erase(shape)
    return change


def both_labels_on_g1(layout, top):
    # put the g2 labels where g1's are
    print("  moving the g2 labels onto the g1 column")
    for index, texts in labels(layout, top):
        place = next(shape.text_pos for shape in texts if shape.text_string == "g1")
        for shape in texts:
            if shape.text_string == "g2":
                top.shapes(index).erase(shape)
                top.shapes(index).insert(db.Text("g2", db.Trans(place)))


def g1_shorted(target):
    """Metal 1 bar from the g1 label to the ring on the left or to the first drain"""
    def change(layout, top):
        print(f"  shorting g1 to the {target} on metal 1")
        label = next(shape.text_pos for _, texts in labels(layout, top) for shape in texts
                     if shape.text_string == "g1")
        if target == "ring":
            end = -FAR
        else:
            [row] = gate_rows(layout, top)
            island = shapes_of(layout, top, "diff").interacting(db.Region(row[0]))
            end = (shapes_of(layout, top, "licon") & island).bbox().center().x
        half = um(tech.rule("m1.1"))
        top.shapes(layout.layer(*tech.LAYERS["met1"])).insert(
            db.Box(min(label.x, end), label.y - half, max(label.x, end), label.y + half))
    return change


def failing(result, start):
    return [problem for problem in result.problems if problem.startswith(start)]


@pytest.mark.parametrize("parameters", PAIRS, ids=[grid.name_of("pair", parameters) for parameters in PAIRS])
def test_grid_pair_passes(tmp_path, parameters):
    result = measured(built(parameters, tmp_path))
    assert result.problems == []
    assert result.style == parameters["style"]
    x, y = result.distance
    for side in result.sides.values():
        assert side.fingers == parameters["fingers"]
        assert float(side.area) == pytest.approx(parameters["fingers"] * parameters["w"] * parameters["l"])
    if parameters["style"] == "id":
        pitch = parameters["l"] + SLOT
        print(f"  expecting x {2 * pitch} um, two finger pitches, and y 0")
        assert x == pytest.approx(2 * pitch, abs=1e-9)
    else:
        print(f"  expecting x and y within {tech.GRID} um of 0")
        assert x <= tech.GRID
    assert y <= tech.GRID


def test_one_finger_shift_fails(tmp_path):
    # give finger 2 to side A and finger 3 to side B: ABBAABBA becomes ABABABBA
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, rewired({2: "A", 3: "B"}))
    result = measured(gds)
    pitch = ONE_ROW["l"] + SLOT
    print(f"  expecting x {pitch / 2} um, one pitch over two fingers a side")
    assert result.distance[0] == pytest.approx(pitch / 2, abs=1e-9)
    assert [side.fingers for side in result.sides.values()] == [4, 4]
    assert result.problems == failing(result, "x distance")
    assert len(result.problems) == 1


def test_exact_rewiring_passes(tmp_path):
    # swap two fingers each way in mirror image: ABBAABBA becomes ABABBABA
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, rewired({2: "A", 3: "B", 4: "B", 5: "A"}))
    result = measured(gds)
    assert [side.fingers for side in result.sides.values()] == [4, 4]
    assert result.problems == []
    assert result.distance == (0.0, 0.0)


@pytest.mark.parametrize("parameters", [TWO_ROWS, ONE_ROW], ids=["cc2", "cc1"])
@pytest.mark.parametrize("step, passes", [(0.005, True), (0.010, False)], ids=["one step", "two steps"])
def test_grid_step_shift(tmp_path, parameters, step, passes):
    gds = edit(built(parameters, tmp_path), tmp_path, side_a_moved(parameters, step))
    result = measured(gds)
    assert result.distance[0] == pytest.approx(step, abs=1e-9)
    assert result.distance[1] == 0
    if passes:
        assert result.problems == []
    else:
        assert result.problems == failing(result, "x distance")
        assert len(result.problems) == 1


@pytest.mark.parametrize("rows", [["AAAB", "BBBA"], ["BBBA", "AAAB"]], ids=["A above", "B above"])
def test_rows_centred_in_x_only_fail(tmp_path, monkeypatch, rows):
    # three of a side's four fingers in one row put its centroid half a row pitch off the other's
    monkeypatch.setattr(pairs, "pattern", lambda style, fingers: rows)
    print(f"drawing {TWO_ROWS} with the rows {rows}")
    result = measured(built(TWO_ROWS, tmp_path))
    print("  expecting x 0 and y 1.825 um, half of the 3.65 um row pitch")
    assert result.distance[0] == 0
    assert result.distance[1] == pytest.approx(1.825, abs=1e-9)
    assert result.problems == ["y distance of the centroids 1.825 um is over the 0.005 um limit of "
                               "common-centroid style cc2"]


@pytest.mark.parametrize("finger, more", [(3, "g2"), (2, "g1")], ids=["B one more", "A one more"])
def test_unequal_finger_counts_fail(tmp_path, finger, more):
    # free one finger of ABBAABBA from its strap
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, rewired({finger: None}))
    result = measured(gds)
    counts = {side.label: side.fingers for side in result.sides.values()}
    assert counts[more] == 4
    assert sum(counts.values()) == 7
    assert failing(result, "fingers:")


def test_unequal_gate_area_fails(tmp_path):
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, side_a_longer(ONE_ROW, 0.005))
    result = measured(gds)
    assert result.distance == (0.0, 0.0)
    assert result.problems == failing(result, "gate area:")
    assert len(result.problems) == 1


def test_gate_length_traded_within_a_side_fails(tmp_path):
    # the finger centres keep their mean, the area-weighted centroid moves
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, length_traded(0, 7, 0.01))
    result = measured(gds)
    assert [side.fingers for side in result.sides.values()] == [4, 4]
    assert result.distance[0] > tech.GRID
    assert result.problems == failing(result, "x distance")
    assert len(result.problems) == 1


def test_side_without_fingers_fails(tmp_path):
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, rewired({1: None, 2: None, 5: None, 6: None}))
    result = measured(gds)
    assert failing(result, "g2: no gate finger")


def test_missing_g1_label_fails(tmp_path):
    gds = edit(built(TWO_ROWS, tmp_path), tmp_path, without_label("g1"))
    result = measured(gds)
    assert failing(result, "g1: no label")


def test_labels_on_one_net_fail(tmp_path):
    gds = edit(built(TWO_ROWS, tmp_path), tmp_path, both_labels_on_g1)
    result = measured(gds)
    assert failing(result, "g1, g2: both labels reach one net")


def test_gate_short_to_ring_fails(tmp_path):
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, g1_shorted("ring"))
    result = measured(gds)
    assert failing(result, "g1: its net reaches tap")
    assert failing(result, "fingers: g1 has 6, g2 has 4")


def test_gate_short_to_drain_fails(tmp_path):
    # the short adds no gate finger, only diffusion to the g1 net
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, g1_shorted("drain"))
    result = measured(gds)
    assert result.problems == failing(result, "g1: its net reaches diff")
    assert len(result.problems) == 1


@pytest.mark.parametrize("name, expected", [
    ("pair_cc1_n_w2_l0p5_f4", ["g1: no label on metal 1", "g2: no label on metal 1"]),
    ("quad_n_w8_l0p5_f2", ["lop: no label on metal 1", "lon: no label on metal 1", "sp: no label on metal 2",
                           "sn: no label on metal 2"]),
], ids=["pair", "quad"])
def test_empty_cell_fails(tmp_path, name, expected):
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.create_cell(name)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    print(f"empty cell at {gds}")
    result = measured(gds)
    for problem in expected:
        assert failing(result, problem)
    assert cli.main(["check", "centroid", str(gds)]) == 1


@pytest.mark.parametrize("name", ["nfet5_w2_l0p5_f4", "pair", "pair_cc3_n_w2_l0p5_f4"],
                         ids=["no pair", "no style", "unknown style"])
def test_non_pair_name_fails(tmp_path, name):
    gds = edit(built(ONE_ROW, tmp_path), tmp_path, renamed(name))
    print(f"centroid.check({gds.name}) with top cell {name} must raise ValueError")
    with pytest.raises(ValueError) as caught:
        centroid.check(str(gds))
    print(f"  raised: {caught.value}")
    assert cli.main(["check", "centroid", str(gds)]) == 1


def test_ring_is_no_pair(tmp_path):
    gds = ring(width=10, height=10).write(tmp_path)
    print(f"cesprim check centroid {gds.name} must exit 1")
    assert cli.main(["check", "centroid", str(gds)]) == 1


def test_cli_passes_clean_pair(tmp_path, capsys):
    gds = built(TWO_ROWS, tmp_path)
    code = cli.main(["check", "centroid", str(gds)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert f"centroid: PASS {gds}" in output
    assert "centroid: distance of the centroids x 0 um, y 0 um" in output


def test_cli_fails_when_one_of_two_fails(tmp_path, capsys):
    clean = built(ONE_ROW, tmp_path)
    broken = edit(clean, tmp_path, rewired({2: "A", 3: "B"}))
    code = cli.main(["check", "centroid", str(clean), str(broken)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert f"centroid: PASS {clean}" in output
    assert f"centroid: FAIL {broken}" in output


@pytest.mark.parametrize("rows, patched", [
    (["ABABA", "BABAB"], True), (["BABAB", "ABABA"], True), (["ABBAA", "BAABB"], False)],
    ids=["ABABA over BABAB", "BABAB over ABABA", "ABBAA over BAABB"])
def test_five_a_side_centred_in_x_only_fail(tmp_path, monkeypatch, rows, patched):
    # three of a side's five fingers in one row put its centroid a fifth of the row pitch off the other's
    monkeypatch.setattr(pairs, "pattern", lambda style, fingers: rows)
    if patched:
        # every slot of ABABA would be a drain of both sides, which slot_nets refuses; the check reads
        # only the gates, so the drains take d1 and d2 in turn
        monkeypatch.setattr(pairs, "slot_nets",
                            lambda row: ["s" if slot % 2 else f"d{slot // 2 % 2 + 1}" for slot in range(len(row) + 1)])
    print(f"drawing {TWO_ROWS} with the rows {rows}")
    result = measured(built(TWO_ROWS, tmp_path))
    print("  expecting x 0 and y 0.73 um, a fifth of the 3.65 um row pitch")
    assert [side.fingers for side in result.sides.values()] == [5, 5]
    assert result.distance[0] == 0
    assert result.distance[1] == pytest.approx(0.73, abs=1e-9)
    assert result.problems == ["y distance of the centroids 0.73 um is over the 0.005 um limit of "
                               "common-centroid style cc2"]


# the quads of the grid, and the mixer's, which the edits start from
QUADS = [parameters for kind, parameters in grid.read_grid(ROOT / "grids" / "primitives.toml") if kind == "quad"]
MIXER_QUAD = {"device": "nfet_g5v0d10v5", "w": 8, "l": 0.5, "fingers": 2}


def built_quad(parameters, folder):
    cell = quad(**parameters)
    gds = cell.write(folder)
    print(f"built {cell.name} at {gds}")
    return gds


def switch_gates(layout, top, fingers, switch):
    """Gate boxes of one switch, from the generator's pattern and the layout's active rows"""
    boxes = []
    for letters, row, names in zip(quad_pattern(fingers), gate_rows(layout, top), QUAD_SWITCHES):
        boxes += [box for letter, box in zip(letters, row) if names[letter] == switch]
    return boxes


def finger_shifted(switch, step):
    def change(layout, top):
        # move the first finger's gate edges right by step inside its diffusion, keeping its riser
        print(f"  moving the gate of {switch}'s first finger by {step} um in x")
        gate = switch_gates(layout, top, MIXER_QUAD["fingers"], switch)[0]
        poly = shapes_of(layout, top, "poly")
        poly -= db.Region(db.Box(gate.left, gate.bottom, gate.left + um(step), gate.top))
        poly += db.Region(db.Box(gate.right, gate.bottom, gate.right + um(step), gate.top))
        replace(layout, top, "poly", poly.merged())
    return change


def finger_freed(switch):
    def change(layout, top):
        # cut the poly just above and below the first finger's gate, off its strap
        print(f"  freeing {switch}'s first finger from its strap")
        gate = switch_gates(layout, top, MIXER_QUAD["fingers"], switch)[0]
        cut = um(0.05)
        poly = shapes_of(layout, top, "poly")
        poly -= db.Region(db.Box(gate.left, gate.top, gate.right, gate.top + cut))
        poly -= db.Region(db.Box(gate.left, gate.bottom - cut, gate.right, gate.bottom))
        replace(layout, top, "poly", poly)
    return change


def quad_label_removed(name):
    def change(layout, top):
        print(f"  removing the {name} labels from metal 1 and metal 2")
        for layer in ("met1_label", "met1_pin", "met2_label", "met2_pin"):
            index = layout.layer(*tech.LAYERS[layer])
            for shape in [shape for shape in top.shapes(index).each() if shape.is_text()]:
                if shape.text_string == name:
                    top.shapes(index).erase(shape)
    return change


@pytest.mark.parametrize("parameters", QUADS, ids=[grid.name_of("quad", parameters) for parameters in QUADS])
def test_grid_quad_passes(tmp_path, parameters):
    result = measured(built_quad(parameters, tmp_path))
    assert result.problems == []
    assert result.style == "quad"
    fingers = parameters["fingers"]
    counts = {label: side.fingers for label, side in result.sides.items()}
    print(f"  expecting {2 * fingers} fingers on each LO net and {fingers} on each switch, every pair at 0 um")
    assert counts == {"lop": 2 * fingers, "lon": 2 * fingers, "M3": fingers, "M4": fingers, "M5": fingers,
                      "M6": fingers}
    for label, side in result.sides.items():
        assert float(side.area) == pytest.approx(counts[label] * parameters["w"] * parameters["l"])
    assert result.pairs == {("lop", "lon"): (0.0, 0.0), ("M3", "M4"): (0.0, 0.0), ("M5", "M6"): (0.0, 0.0)}


@pytest.mark.parametrize("switch, partner", [("M3", "M4"), ("M5", "M6")])
def test_quad_finger_one_step_off_fails(tmp_path, switch, partner):
    gds = edit(built_quad(MIXER_QUAD, tmp_path), tmp_path, finger_shifted(switch, tech.GRID))
    result = measured(gds)
    print("  expecting the switch pair 2.5 nm apart in x, one step over two fingers, and the LO nets 1.25 nm")
    first, second = sorted((switch, partner))
    assert result.pairs[(first, second)] == (pytest.approx(0.0025, abs=1e-12), 0.0)
    assert result.pairs[("lop", "lon")] == (pytest.approx(0.00125, abs=1e-12), 0.0)
    limit = "um is over the 0 um limit of a quad, whose halves are images"
    assert sorted(result.problems) == sorted([f"x distance of the centroids of lop and lon 0.00125 {limit}",
                                              f"x distance of the centroids of {first} and {second} 0.0025 {limit}"])


# a freed finger leaves its switch and its LO net one finger short
FREED = [
    pytest.param("M3", "fingers: lop has 3, lon has 4", "fingers: M3 has 1, M4 has 2", id="M3 freed, lon one more"),
    pytest.param("M4", "fingers: lop has 4, lon has 3", "fingers: M3 has 2, M4 has 1", id="M4 freed, lop one more"),
    pytest.param("M5", "fingers: lop has 4, lon has 3", "fingers: M5 has 1, M6 has 2", id="M5 freed, lop one more"),
    pytest.param("M6", "fingers: lop has 3, lon has 4", "fingers: M5 has 2, M6 has 1", id="M6 freed, lon one more"),
]


@pytest.mark.parametrize("switch, lo_problem, pair_problem", FREED)
def test_quad_unequal_finger_counts_fail(tmp_path, switch, lo_problem, pair_problem):
    gds = edit(built_quad(MIXER_QUAD, tmp_path), tmp_path, finger_freed(switch))
    result = measured(gds)
    assert failing(result, lo_problem)
    assert failing(result, pair_problem)
    other = "M5" if switch in ("M3", "M4") else "M3"
    print(f"  expecting the other source pair, from {other}, to keep equal counts")
    assert not failing(result, f"fingers: {other}")


@pytest.mark.parametrize("label, metal", [("lop", 1), ("lon", 1), ("sp", 2), ("sn", 2)])
def test_quad_missing_label_fails(tmp_path, label, metal):
    gds = edit(built_quad(MIXER_QUAD, tmp_path), tmp_path, quad_label_removed(label))
    result = measured(gds)
    assert result.problems == [f"{label}: no label on metal {metal}"]
    assert cli.main(["check", "centroid", str(gds)]) == 1


def test_quad_labels_on_one_net_fail(tmp_path):
    def change(layout, top):
        # put the sn labels where sp's are
        print("  moving the sn labels onto the sp track")
        for name in ("met2_label", "met2_pin"):
            index = layout.layer(*tech.LAYERS[name])
            texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
            place = next(shape.text_pos for shape in texts if shape.text_string == "sp")
            for shape in texts:
                if shape.text_string == "sn":
                    top.shapes(index).erase(shape)
                    top.shapes(index).insert(db.Text("sn", db.Trans(place)))
    result = measured(edit(built_quad(MIXER_QUAD, tmp_path), tmp_path, change))
    assert result.problems == ["sp, sn: both labels reach one net"]


def test_quad_source_short_fails(tmp_path):
    def change(layout, top):
        # join the sp and sn tracks on metal 2 across the middle band
        print("  joining the sp and sn tracks on metal 2")
        pins = shapes_of(layout, top, "met2_pin")
        boxes = sorted((polygon.bbox() for polygon in pins.each()), key=lambda box: box.width())
        tracks = [box for box in boxes if box.width() > box.height()]
        low, high = min(box.bottom for box in tracks), max(box.top for box in tracks)
        left = max(box.left for box in tracks)
        top.shapes(layout.layer(*tech.LAYERS["met2"])).insert(db.Box(left, low, left + um(0.3), high))
    result = measured(edit(built_quad(MIXER_QUAD, tmp_path), tmp_path, change))
    assert failing(result, "sp, sn: both labels reach one net")


def test_quad_source_cut_off_its_track_fails(tmp_path):
    def change(layout, top):
        # delete the vias under the sp track, so that the top row's sources join no label
        print("  deleting the vias under the sp track")
        texts = [shape for shape in top.shapes(layout.layer(*tech.LAYERS["met2_label"])).each() if shape.is_text()]
        place = next(shape.text_pos for shape in texts if shape.text_string == "sp")
        track = shapes_of(layout, top, "met2").interacting(db.Region(db.Box(place, place).enlarged(1, 1)))
        vias = shapes_of(layout, top, "via")
        replace(layout, top, "via", vias.not_interacting(track))
    result = measured(edit(built_quad(MIXER_QUAD, tmp_path), tmp_path, change))
    orphans = failing(result, "lop: finger at") + failing(result, "lon: finger at")
    print(f"  expecting the 4 fingers of the top row without a source, found {len(orphans)}")
    assert len(orphans) == 4
    assert all(problem.endswith("has neither sp nor sn beside it, one source is needed") for problem in orphans)
    assert failing(result, "M3: no gate finger")
    assert failing(result, "M4: no gate finger")
