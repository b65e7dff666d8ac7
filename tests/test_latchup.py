"""Latch-up taps and track snapping"""

import klayout.db as db
import pytest

from cesprim import grid, tech
from cesprim.cell import Drawing, um
from cesprim.devices import mos
from cesprim.tech import rule

# sizes that once failed LU.2 or LU.3 in signoff's DRC, and the onsets of one and two rows
LATCH_UP = ["nfet5_w39p36_l12p315_f9", "pfet5_w94p03_l15p015_f3", "pair_cc2_p_w95p745_l20_f8",
            "pair_cc2_n_w16p71_l18p02_f10", "pair_cc1_n_w77p45_l4p005_f10", "pair_id_p_w89p855_l13p11_f10",
            "pair_id_n_w76p17_l17p66_f2", "mirror_p_w89p155_l10p665_r11", "nfet5_w28p5_l1_f40",
            "pair_cc2_n_w14_l2_f10"]

# odd-step widths that once broke m2.2 between the tracks or li.1 on the dummy tie strip
SNAPPING = ["mirror_p_w89p155_l10p665_r11", "nfet5_w0p545_l0p5_f2", "pair_cc2_n_w0p545_l0p5_f2",
            "pair_cc1_n_w0p475_l0p5_f2", "pair_id_n_w0p685_l0p5_f2", "mirror_n_w0p875_l0p5_r2",
            "mirror_p_w0p545_l1_r1", "mirror_n_w8p225_l3p98_r8", "mirror_n_w0p425_l0p5_r1",
            "mirror_p_w0p455_l0p5_r2", "pair_cc1_n_w0p425_l0p5_f2", "pair_cc2_n_w0p425_l0p5_f2",
            "pair_id_n_w0p455_l0p5_f2"]


def layer(cell, name):
    index = cell.layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.cell.begin_shapes_rec(index)).merged()


def farthest(cell):
    """Largest distance from any diffusion point to the centre of the nearest tap licon, um

    Found by growing the licon centres in 5 nm steps, independent of the
    builder's own check.
    """
    centres = db.Region()
    for polygon in (layer(cell, "licon") & layer(cell, "tap")).each():
        centre = polygon.bbox().center()
        centres.insert(db.Box(centre.x, centre.y, centre.x, centre.y).enlarged(1, 1))
    diff = layer(cell, "diff")
    low, high = 0, um(40)
    while high - low > um(tech.GRID):
        middle = (low + high) // 2
        if (diff - centres.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * tech.DBU


@pytest.mark.parametrize("name", LATCH_UP)
def test_every_diffusion_lies_within_reach_of_a_tap(name):
    cell = grid.build(name)
    distance = farthest(cell)
    print(f"{name}: farthest diffusion {distance:.3f} um from a tap licon's centre")
    assert distance < rule("LU.2")


def test_one_row_takes_tap_columns_in_mirror_image():
    cell = grid.build("nfet5_w28p5_l1_f40")
    taps = layer(cell, "tap")
    diff = layer(cell, "diff")
    inside = taps.inside(db.Region(diff.bbox()))
    centres = sorted(polygon.bbox().center().x for polygon in inside.each())
    middle = diff.bbox().center().x
    print(f"tap columns at {[x * tech.DBU for x in centres]} um, row middle {middle * tech.DBU} um")
    assert centres
    assert sorted(2 * middle - x for x in centres) == centres


def test_two_rows_take_a_strip_between_them():
    cell = grid.build("pair_cc2_n_w14_l2_f10")
    diff = layer(cell, "diff")
    rows = sorted({(polygon.bbox().bottom, polygon.bbox().top) for polygon in diff.each()})
    (_, low_top), (high_bottom, _) = rows[0], rows[-1]
    band = db.Region(db.Box(diff.bbox().left, low_top, diff.bbox().right, high_bottom))
    print(f"rows {rows}, tap in the band: {(layer(cell, 'tap') & band).area() * tech.DBU ** 2:.2f} um2")
    assert not (layer(cell, "tap") & band).is_empty()


def test_a_small_pair_keeps_its_band_free_of_tap():
    cell = grid.build("pair_cc2_n_w5_l1_f4")
    diff = layer(cell, "diff")
    rows = sorted({(polygon.bbox().bottom, polygon.bbox().top) for polygon in diff.each()})
    band = db.Region(db.Box(diff.bbox().left, rows[0][1], diff.bbox().right, rows[-1][0]))
    assert (layer(cell, "tap") & band).is_empty()


@pytest.mark.parametrize("name, rule_name", [("nfet5_w39p36_l12p315_f9", "LU.2"),
                                             ("pfet5_w94p03_l15p015_f3", "LU.3"),
                                             ("pair_cc1_n_w77p45_l4p005_f10", "LU.2"),
                                             ("pair_cc2_p_w95p745_l20_f8", "LU.3"),
                                             ("mirror_p_w89p155_l10p665_r11", "LU.3")])
def test_a_row_left_without_columns_is_refused(monkeypatch, name, rule_name):
    monkeypatch.setattr(mos, "plan_taps", lambda *arguments: set())
    print(f"{name} with no tap column must be refused naming {rule_name}")
    with pytest.raises(ValueError, match=rule_name.replace(".", r"\.")) as caught:
        grid.build(name)
    print(f"  raised: {caught.value}")


def drawing_with(tap_x, diff_x):
    """A tap licon at (tap_x, 0) and a diffusion square whose near edge is at diff_x, um"""
    draw = Drawing("latch_up_case")
    draw.box("tap", tap_x - 0.205, -0.205, tap_x + 0.205, 0.205)
    draw.box("licon", tap_x - 0.085, -0.085, tap_x + 0.085, 0.085)
    draw.box("diff", diff_x, -0.5, diff_x + 1.0, 0.5)
    return draw


@pytest.mark.parametrize("far_edge, passes", [(15.0, True), (15.005, False)])
def test_the_distance_limit(far_edge, passes):
    draw = Drawing("latch_up_case")
    draw.box("tap", -0.205, -0.205, 0.205, 0.205)
    draw.box("licon", -0.085, -0.085, 0.085, 0.085)
    draw.box("diff", 1.0, -0.5, far_edge, 0.5)
    print(f"diffusion reaching {far_edge} um from the licon's centre")
    if passes:
        mos.check_latch_up(draw, "substrate")
    else:
        with pytest.raises(ValueError, match=r"LU\.2"):
            mos.check_latch_up(draw, "substrate")


@pytest.mark.parametrize("kind, rule_name", [("substrate", "LU.2"), ("nwell", "LU.3")])
def test_a_drawing_with_no_tap_is_refused(kind, rule_name):
    draw = Drawing("no_tap")
    draw.box("diff", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(ValueError, match=rule_name.replace(".", r"\.")):
        mos.check_latch_up(draw, kind)


def test_an_unknown_ring_kind_is_refused():
    draw = drawing_with(0.0, 1.0)
    with pytest.raises(ValueError, match="kind"):
        mos.check_latch_up(draw, "nokind")


@pytest.mark.parametrize("lines, passes", [([0.0, 10.0], True), ([10.0, 0.0], True), ([0.0, 10.01], False),
                                           ([10.01, 0.0], False)])
def test_spans_between_two_lines(lines, passes):
    assert mos.covered([(4.0, 6.0)], lines, 5.0) is passes


def test_plan_keeps_a_short_row_without_columns():
    assert mos.plan_taps(1.0, ["shared"] * 9, 1.0, 1.0, 14.5) == set()


@pytest.mark.parametrize("count", [9, 20, 39])
def test_plan_is_mirror_symmetric(count):
    breaks = ["island"] + ["shared"] * (count - 2) + ["island"]
    taps = mos.plan_taps(3.0, breaks, 1.0, 1.0, 14.5)
    print(f"{count} breaks at l 3 um: columns after gates {sorted(taps)}")
    assert taps
    assert {len(breaks) - 1 - index for index in taps} == taps


@pytest.mark.parametrize("centre", [0.2725, 0.2775, 2.5, 44.5775])
@pytest.mark.parametrize("count", [2, 3])
def test_tracks_stand_exactly_one_pitch_apart(centre, count):
    tracks = mos.tracks(centre, count)
    steps = {round(b - a, 6) for a, b in zip(tracks, tracks[1:])}
    print(f"tracks about {centre} um: {tracks}")
    assert steps == {round(tech.snap(0.26 + rule("m2.2")), 6)}
    assert all(tech.on_grid(y) for y in tracks)


@pytest.mark.parametrize("name", SNAPPING)
def test_odd_step_widths_keep_m2_spacing_and_li_width(name):
    cell = grid.build(name)
    m2 = layer(cell, "met2")
    li = layer(cell, "li")
    space = m2.space_check(um(rule("m2.2")), metrics=db.Region.Projection)
    narrow = li.width_check(um(rule("li.1")), metrics=db.Region.Projection)
    print(f"{name}: {space.count()} m2 spacing and {narrow.count()} li width violations")
    assert space.is_empty()
    assert narrow.is_empty()
