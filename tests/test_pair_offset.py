"""Pair offset bench"""

import os
import re
from pathlib import Path

import pytest
import spice_runs
from spice_runs import BenchFailed, deck, read_figures

from cesprim import grid

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pair_offset.sp"
CELL = re.search(r"^xdut .* (\S+)$", BENCH.read_text(), re.MULTILINE | re.IGNORECASE).group(1)
PDK_ROOT = os.environ.get("PDK_ROOT", "")
COMBINED = Path(PDK_ROOT, "sky130A", "libs.tech", "combined")
SHIFT_MV = 5.0

# The sweep holds both drains at the common gate voltage, and a loop on that
# voltage keeps the two sides' currents at 40 uA together, so at the crossing
# each side carries the bench's 20 uA with the bench's source and body.
SWEEP = """Pair offset by a sweep of the differential gate voltage
.lib {library} tt
.include {cell}

* supplies
Vs s 0 0.3
Vb b 0 0

xdut d1 d2 g1 g2 s b {name}

* hold both drains at the common gate voltage
Edrain1 held1 0 common 0 1
Vsense1 held1 d1 0
Edrain2 held2 0 common 0 1
Vsense2 held2 d2 0

* draw 40 uA through both sides together
Itail 0 common 40u
Fside1 common 0 Vsense1 1
Fside2 common 0 Vsense2 1
.nodeset v(common)=1

* drive the gates about the common voltage
Vdiff diff 0 0
Egate1 g1 common diff 0 0.5
Egate2 g2 common diff 0 -0.5

.control
set num_threads=1
dc Vdiff -19.9m 20.1m 0.4m
let idiff = i(vsense1) - i(vsense2)
wrdata sweep.txt idiff i(vsense1) i(vsense2)
.endc

.end
"""


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    print(f"building {CELL} in {folder}")
    grid.build(CELL).write(folder)
    return (folder / f"{CELL}.spice").read_text()


def shifted(pair, side, shift_mv):
    """The pair with a source in series with one side's gate, lowering it by shift_mv"""
    drain, gate = f"d{side}", f"g{side}"
    lines, moved = [], 0
    for line in pair.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and words[1:3] == [drain, gate]:
            words[2] = f"{gate}_shifted"
            line, moved = " ".join(words), moved + 1
        if words and words[0].lower() == ".ends":
            lines.append(f"Vshift {gate} {gate}_shifted {shift_mv}m")
        lines.append(line)
    assert moved > 0, f"no finger of side {side} found in {CELL}"
    print(f"side {side}: {moved} fingers behind a {shift_mv} mV gate source")
    return "\n".join(lines) + "\n"


def bench_deck(cell, drop=None):
    """Write the bench deck on a cell file with the kit's typical models"""
    head = ["Bench pair_offset on the schematic", f".lib {COMBINED / 'sky130.lib.spice'} tt", f".include {cell}"]
    return deck(BENCH, head, drop)


def run_ngspice(deck, folder, cell_text):
    assert (COMBINED / "sky130.lib.spice").is_file(), f"the kit's combined library is not under PDK_ROOT={PDK_ROOT!r}"
    return spice_runs.run_ngspice(deck, folder, files={"cell.spice": cell_text}, spinit=COMBINED / "spinit")


def read_vos(output):
    """Read vos_mv as a finite number, raising on a missing or unreadable one"""
    return read_figures(output, ["vos_mv"])["vos_mv"]


def servo_offset(cell_text, folder):
    vos = read_vos(run_ngspice(bench_deck(folder / "cell.spice"), folder, cell_text))
    print(f"servo bench: vos_mv = {vos}")
    return vos


def sweep_offset(cell_text, folder):
    """The differential gate voltage in mV where the two drain currents cross"""
    deck = SWEEP.format(library=COMBINED / "sky130.lib.spice", cell=folder / "cell.spice", name=CELL)
    run_ngspice(deck, folder, cell_text)
    rows = [[float(word) for word in line.split()] for line in (folder / "sweep.txt").read_text().splitlines() if line.strip()]
    points = [(row[0], row[1], row[3], row[5]) for row in rows]
    for (diff, idiff, i1, i2), (next_diff, next_idiff, next_i1, next_i2) in zip(points, points[1:]):
        if idiff * next_idiff <= 0 and idiff != next_idiff:
            part = idiff / (idiff - next_idiff)
            vos = 1e3 * (diff + part * (next_diff - diff))
            side1 = 1e6 * (i1 + part * (next_i1 - i1))
            side2 = 1e6 * (i2 + part * (next_i2 - i2))
            print(f"sweep: currents cross at {vos:.5f} mV, {side1:.4f} uA and {side2:.4f} uA")
            return vos, side1
    raise BenchFailed(f"the drain currents never cross over {points[0][0]} to {points[-1][0]} V")


@pytest.mark.parametrize("side, sign", [(1, 1), (2, -1)], ids=["side1", "side2"])
def test_known_shift_read_with_its_sign(tmp_path, pair, side, sign):
    cell_text = shifted(pair, side, SHIFT_MV)
    swept, current = sweep_offset(cell_text, tmp_path / "sweep")
    servo = servo_offset(cell_text, tmp_path / "servo")
    print(f"side {side} shift {SHIFT_MV} mV: sweep {swept:.5f} mV, servo {servo:.5f} mV, "
          f"servo/sweep {servo / swept:.5f}")
    assert current == pytest.approx(20, rel=1e-3)
    assert sign * swept == pytest.approx(SHIFT_MV, rel=1e-3)
    assert sign * servo > 0
    assert servo == pytest.approx(swept, rel=0.02)


def test_matched_pair_reads_no_offset(tmp_path, pair):
    vos = servo_offset(pair, tmp_path)
    assert vos == pytest.approx(0, abs=1e-6)


def test_output_without_the_figure_fails(tmp_path, pair):
    output = run_ngspice(bench_deck(tmp_path / "cell.spice", drop='echo "vos_mv'), tmp_path, pair)
    print("ngspice ran with the vos_mv line left out of the deck")
    with pytest.raises(BenchFailed, match="vos_mv is not printed"):
        read_vos(output)


def test_figure_left_unset_fails(tmp_path, pair):
    print("running the bench with the vos_mv vector never set")
    with pytest.raises(BenchFailed, match="ngspice reported") as caught:
        run_ngspice(bench_deck(tmp_path / "cell.spice", drop="let vos_mv"), tmp_path, pair)
    print(f"  failed: {caught.value}")
    with pytest.raises(BenchFailed, match="vos_mv is printed as ''"):
        read_vos((tmp_path / "deck.log").read_text())


@pytest.mark.parametrize("text", ["", "nan", "inf", "-", "1.5mV", "failed"])
def test_figure_that_is_no_number_fails(text):
    print(f"reading an output whose vos_mv is {text!r}")
    with pytest.raises(BenchFailed, match="not a number"):
        read_vos(f"vos_mv = {text}\n")


def test_figure_is_read():
    print("reading vos_mv = -2.5e-3")
    assert read_vos("Note: done\nvos_mv = -2.5e-3\n") == -0.0025
