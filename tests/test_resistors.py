"""Load resistor bench and resistor array pattern"""

import re
from pathlib import Path

import klayout.db as db
import pytest
from spice_runs import NGSPICE, BenchFailed, deck, read_figures, run_ngspice

from cesprim import tech
from cesprim.primitives.resistors import DUMMY, LETTERS, pattern, resistor_array, terminals

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "load_resistor.sp"
FIGURES = ["r1_kohm", "r2_kohm", "mismatch_pct"]
CELL = re.search(r"^xdut .* (\S+)$", BENCH.read_text(), re.MULTILINE | re.IGNORECASE).group(1)

# two known resistors, each end leaking to the ring, which the bench must not read
KNOWN = """* Known load resistors for the bench
.subckt """ + CELL + """ r1a r1b r2a r2b b
R1 r1a r1b {known_r1}
R2 r2a r2b {known_r2}
Rleak1 r1a b 1meg
Rleak2 r1b b 1meg
Rleak3 r2a b 1meg
Rleak4 r2b b 1meg
.ends
"""


def bench_deck(r1, r2, include=True, drop=None):
    """Write the bench deck on the known resistors"""
    head = ["Bench load_resistor on known resistors", f".param known_r1={r1}", f".param known_r2={r2}"]
    return deck(BENCH, head + ([".include known.spice"] if include else []), drop)


def measure(r1, r2, folder):
    print(f"ngspice at {NGSPICE}")
    figures = read_figures(run_ngspice(bench_deck(r1, r2), folder, files={"known.spice": KNOWN}), FIGURES)
    print(f"known {r1} and {r2} ohm, read {figures}")
    return figures


def expected_mismatch(r1, r2):
    return 200 * (r1 - r2) / (r1 + r2)


@pytest.mark.parametrize("r1, r2", [(44e3, 44e3), (44e3, 43.56e3), (1e3, 250e3)],
                         ids=["equal", "one_percent", "far_apart"])
def test_known_resistances_read_within_a_tenth_of_a_percent(tmp_path, r1, r2):
    figures = measure(r1, r2, tmp_path)
    assert figures["r1_kohm"] == pytest.approx(r1 / 1e3, rel=1e-3)
    assert figures["r2_kohm"] == pytest.approx(r2 / 1e3, rel=1e-3)


@pytest.mark.parametrize("r1, r2", [(44.44e3, 44e3), (44e3, 44.44e3)], ids=["first_larger", "second_larger"])
def test_either_resistor_larger_gives_the_mismatch_with_its_sign(tmp_path, r1, r2):
    figures = measure(r1, r2, tmp_path)
    expected = expected_mismatch(r1, r2)
    print(f"mismatch: expected {expected:.5f} %, read {figures['mismatch_pct']}")
    assert figures["mismatch_pct"] == pytest.approx(expected, rel=1e-3)
    assert (figures["mismatch_pct"] > 0) == (r1 > r2)


def test_equal_resistors_read_no_mismatch(tmp_path):
    figures = measure(44e3, 44e3, tmp_path)
    print(f"equal resistors: mismatch {figures['mismatch_pct']} %")
    assert abs(figures["mismatch_pct"]) < 1e-6


def test_output_without_a_figure_fails(tmp_path):
    output = run_ngspice(bench_deck(44e3, 44e3, drop='echo "mismatch_pct'), tmp_path,
                         files={"known.spice": KNOWN})
    print("ngspice ran with the mismatch_pct line left out of the deck")
    with pytest.raises(BenchFailed, match="mismatch_pct is not printed"):
        read_figures(output, FIGURES)


def test_deck_without_the_resistors_fails(tmp_path):
    print("running the bench with no resistor subcircuit")
    with pytest.raises(BenchFailed, match="ngspice exited") as caught:
        run_ngspice(bench_deck(44e3, 44e3, include=False), tmp_path)
    print(f"  failed: {caught.value}")


@pytest.mark.parametrize("text", ["", "nan", "-", "44k", "failed"])
def test_figure_that_is_no_number_fails(text):
    print(f"reading an output whose r1_kohm is {text!r}")
    with pytest.raises(BenchFailed, match="not a number"):
        read_figures(f"r1_kohm = {text}\nr2_kohm = 44\nmismatch_pct = 0\n", FIGURES)


def centroids(row):
    """Mean position of each resistor's units, dummies left out"""
    return {letter: sum(index for index, other in enumerate(row) if other == letter) / row.count(letter)
            for letter in set(row) - {DUMMY}}


def test_two_resistors_of_two_units_are_abba():
    row = pattern(2, 2)
    print(f"two resistors of two units: {row}, centroids {centroids(row)}")
    assert row == "dABBAd"
    assert centroids(row)["A"] == centroids(row)["B"]


@pytest.mark.parametrize("resistors", [2, 3, 4])
@pytest.mark.parametrize("units", [2, 4, 6])
def test_every_resistor_has_its_units_at_one_centroid(units, resistors):
    row = pattern(units, resistors)
    found = centroids(row)
    print(f"{resistors} resistors of {units} units: {row}, centroids {found}")
    assert sorted(found) == list(LETTERS[:resistors])
    assert all(row.count(letter) == units for letter in found)
    assert len(set(found.values())) == 1


@pytest.mark.parametrize("units, resistors", [(1, 1), (3, 1), (2, 2), (4, 3)])
def test_one_dummy_at_each_end(units, resistors):
    row = pattern(units, resistors)
    print(f"{resistors} resistors of {units} units: {row}")
    assert row[0] == row[-1] == DUMMY
    assert row.count(DUMMY) == 2
    assert len(row) == units * resistors + 2


@pytest.mark.parametrize("units", [1, 3])
def test_odd_units_of_several_resistors_raise(units):
    print(f"two resistors of {units} units must raise naming units")
    with pytest.raises(ValueError, match="units") as caught:
        pattern(units, 2)
    print(f"  raised: {caught.value}")


@pytest.mark.parametrize("connection", ["series", "parallel"])
@pytest.mark.parametrize("units, resistors", [(1, 1), (2, 2), (4, 2), (2, 3)])
def test_terminals_join_each_resistor(connection, units, resistors):
    row = pattern(units, resistors)
    nets = terminals(row, connection)
    print(f"{connection} {row}: {nets}")
    assert nets[0] == nets[-1] == ("b", "b")
    for number in range(1, resistors + 1):
        members = [pair for pair, letter in zip(nets, row) if letter == LETTERS[number - 1]]
        ends = [net for pair in members for net in pair if net in (f"r{number}a", f"r{number}b")]
        if connection == "parallel":
            assert all(pair == (f"r{number}b", f"r{number}a") for pair in members)
            continue

        # walk the chain from end a to end b through every unit
        node, left = f"r{number}a", list(members)
        while left:
            step = next(pair for pair in left if node in pair)
            left.remove(step)
            node = step[1] if step[0] == node else step[0]
        assert node == f"r{number}b"
        assert sorted(ends) == [f"r{number}a", f"r{number}b"]


def layers_of(cell):
    """Merged regions of the layers the pattern tests read"""
    return {name: db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name]))).merged()
            for name in ("poly_res", "licon", "li", "tap")}


ARRAYS = [
    {"w": 2.85, "l": 38, "units": 2, "connection": "series", "resistors": 2},
    {"w": 1.41, "l": 14.86, "units": 2, "connection": "series", "resistors": 2},
    {"w": 0.35, "l": 0.51, "units": 2, "connection": "series", "resistors": 2},
    {"w": 0.69, "l": 4, "units": 2, "connection": "series", "resistors": 3},
    {"w": 2.85, "l": 5, "units": 2, "connection": "parallel", "resistors": 2},
    {"w": 0.35, "l": 2, "units": 4, "connection": "series", "resistors": 2},
]


def array_id(parameters):
    return "_".join(str(value) for value in parameters.values())


@pytest.mark.parametrize("parameters", ARRAYS, ids=array_id)
def test_drawn_units_follow_the_pattern(parameters):
    cell = resistor_array(**parameters)
    row = cell.parameters["pattern"]
    layers = layers_of(cell)
    bodies = sorted(layers["poly_res"].each(), key=lambda polygon: polygon.bbox().left)
    print(f"{cell.name}: pattern {row}, {len(bodies)} bodies drawn")
    assert len(bodies) == len(row) == parameters["units"] * parameters["resistors"] + 2

    # check the centroid of each resistor's drawn bodies
    xs = [polygon.bbox().center().x * tech.DBU for polygon in bodies]
    drawn = {letter: sum(x for x, other in zip(xs, row) if other == letter) / row.count(letter)
             for letter in set(row) - {DUMMY}}
    print(f"  drawn centroids {drawn}")
    assert max(drawn.values()) - min(drawn.values()) < tech.DBU

    # check that both terminals of each outer unit are tied to the ring on li
    ring = layers["li"].interacting(layers["tap"])
    for index in (0, len(row) - 1):
        unit = db.Region(bodies[index].bbox().enlarged(0, int(round(2.1 / tech.DBU))))
        slots = layers["licon"].inside(unit)
        tied = slots.inside(ring)
        print(f"  unit {index} ({row[index]}): {slots.count()} licon slots, {tied.count()} on the ring's li")
        assert slots.count() > 0 and tied.count() == slots.count()

    # count the units of each resistor in the subcircuit
    lines = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    for number in range(1, parameters["resistors"] + 1):
        mine = [line for line in lines if re.fullmatch(rf"r{number}(a|_\d+)", line[1])]
        print(f"  r{number}: {len(mine)} units in the subcircuit")
        assert len(mine) == parameters["units"]
    assert len(lines) == parameters["units"] * parameters["resistors"]


@pytest.mark.parametrize("entry", tech.RESISTOR["widths"], ids=lambda entry: entry["rule"])
def test_each_terminal_holds_the_licons_of_its_rule(entry):
    w = tech.rule(entry["rule"])
    cell = resistor_array(w=w, l=2, units=1, resistors=1)
    layers = layers_of(cell)
    slots = [polygon.bbox() for polygon in layers["licon"].each()
             if polygon.bbox().width() != polygon.bbox().height()]
    terminals_drawn = len(cell.parameters["pattern"]) * 2
    print(f"w {w} um ({entry['rule']}): {len(slots)} slotted licons over {terminals_drawn} terminals, "
          f"{entry['licons']} each by {entry['licon_rule']}")
    assert len(slots) == entry["licons"] * terminals_drawn
    assert all(min(box.width(), box.height()) * tech.DBU == pytest.approx(tech.rule("licon.1b")) for box in slots)
    assert all(max(box.width(), box.height()) * tech.DBU == pytest.approx(tech.rule("licon.1c")) for box in slots)
