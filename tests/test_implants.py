"""Implant enclosure"""

import klayout.db as db
import pytest
from layouts import drawn, edit, replace, shapes_of, um

from cesprim import cli, grid, tech
from cesprim.checks import implants
from cesprim.devices.mos import mos
from cesprim.primitives.pair import pair
from cesprim.primitives.quad import quad
from cesprim.primitives.ring import ring


def run(gds):
    problems = implants.check(str(gds))
    print(f"  check said: {problems if problems else 'clean'}")
    return problems


def named(problems, rule_name):
    return any(problem.startswith(f"{rule_name}:") for problem in problems)


def delete(name):
    def change(layout, top):
        print(f"  deleting {name}")
        replace(layout, top, name, db.Region())
    return change


def cut_back(name, amount):
    def change(layout, top):
        print(f"  sizing {name} by -{amount} um")
        replace(layout, top, name, shapes_of(layout, top, name).sized(-um(amount)))
    return change


def tap_grown(amount):
    def change(layout, top):
        print(f"  replacing psdm by the tap grown by {amount} um")
        replace(layout, top, "psdm", shapes_of(layout, top, "tap").sized(um(amount)))
    return change


def shifted(name, dx, dy):
    def change(layout, top):
        print(f"  moving {name} by ({dx}, {dy}) um")
        replace(layout, top, name, shapes_of(layout, top, name).moved(um(dx), um(dy)))
    return change


def trimmed(name, side, amount):
    """The layer cut back by amount um on one side only"""
    steps = {"left": (amount, 0), "right": (-amount, 0), "bottom": (0, amount), "top": (0, -amount)}
    dx, dy = steps[side]

    def change(layout, top):
        print(f"  cutting {amount} um off the {side} of {name}")
        shapes = shapes_of(layout, top, name)
        replace(layout, top, name, shapes & shapes.moved(um(dx), um(dy)))
    return change


def strap_npc_shifted(dy):
    """The widest npc, the one over the gate strap's contacts, moved by dy um"""
    def change(layout, top):
        shapes = shapes_of(layout, top, "npc")
        strap = max(shapes.each(), key=lambda polygon: polygon.bbox().width())
        print(f"  moving the npc at {strap.bbox()} by {dy} um")
        strap_region = db.Region(strap)
        replace(layout, top, "npc", (shapes - strap_region) + strap_region.moved(0, um(dy)))
    return change


def hvi_top_under_rule(layout, top):
    """hvi cut at the top to 5 nm under hvdifftap.22 over the highest diffusion or tap"""
    hvi = shapes_of(layout, top, "hvi")
    inside = (shapes_of(layout, top, "diff") + shapes_of(layout, top, "tap")) & hvi
    found = hvi.bbox().top - inside.bbox().top
    cut = found - um(tech.rule("hvdifftap.22") - tech.GRID)
    print(f"  hvi reaches {found * tech.DBU:g} um over the highest diffusion or tap; cutting {cut * tech.DBU:g} um "
          f"off its top")
    replace(layout, top, "hvi", hvi & hvi.moved(0, -cut))


def strap_npc_under_rule(layout, top):
    """The widest npc, the one over the gate strap's contacts, moved down to 5 nm under licon.15 at their top"""
    shapes = shapes_of(layout, top, "npc")
    strap = db.Region(max(shapes.each(), key=lambda polygon: polygon.bbox().width()))
    found = strap.bbox().top - shapes_of(layout, top, "licon").interacting(strap).bbox().top
    step = found - um(tech.rule("licon.15") - tech.GRID)
    print(f"  the strap's npc reaches {found * tech.DBU:g} um over its contacts; moving it down {step * tech.DBU:g} um")
    replace(layout, top, "npc", (shapes - strap) + strap.moved(0, -step))


def psdm_opened_below_heads(enclosure):
    """psdm opened across the resistors' lower heads, its edge enclosure um below them

    The opening is 0.47 um tall, over psd.2, and stops 0.3 um beside the
    outer bodies, so the ring tap keeps its own psdm enclosure.
    """
    def change(layout, top):
        resistor = shapes_of(layout, top, "poly").interacting(shapes_of(layout, top, "poly_res")).bbox()
        edge = resistor.bottom - um(enclosure)
        opening = db.Box(resistor.left - um(0.3), edge - um(0.47), resistor.right + um(0.3), edge)
        print(f"  opening psdm over {opening}")
        replace(layout, top, "psdm", shapes_of(layout, top, "psdm") - db.Region(opening))
    return change


def around(box, grow):
    left, bottom, right, top = box
    return (tech.snap(left - grow), tech.snap(bottom - grow), tech.snap(right + grow), tech.snap(top + grow))


# one thick-oxide n+ diffusion
DIFF = (0.0, 0.0, 2.0, 1.0)


def n_diffusion(hvntm=0.185, nsdm=0.125):
    return [("diff", DIFF), ("nsdm", around(DIFF, nsdm)), ("hvi", around(DIFF, 0.5)),
            ("hvntm", around(DIFF, hvntm))]


def two_diffusions():
    """Two thick-oxide n+ diffusions under one nsdm, hvntm over the first only"""
    second = (3.0, 0.0, 5.0, 1.0)
    return [("diff", DIFF), ("diff", second), ("nsdm", (-0.125, -0.125, 5.125, 1.125)),
            ("hvi", (-0.5, -0.5, 5.5, 1.5)), ("hvntm", around(DIFF, 0.185))]


def p_tap(psdm=0.125):
    tap = (0.0, 0.0, 0.5, 2.0)
    return [("tap", tap), ("psdm", around(tap, psdm)), ("hvi", around(tap, 0.18))]


def p_diffusion(psdm=0.125):
    return [("nwell", around(DIFF, 0.5)), ("diff", DIFF), ("psdm", around(DIFF, psdm))]


def n_tap(nsdm=0.125):
    tap = (0.0, 0.0, 0.5, 2.0)
    return [("nwell", around(tap, 0.5)), ("tap", tap), ("nsdm", around(tap, nsdm))]


def notched_nsdm(step):
    """Thick-oxide n+ diffusion under nsdm whose corner is notched to step um off the diffusion's upper right corner

    The notch's edges face no edge of the diffusion, so only the Euclidean
    distance between the two corners, step times the square root of 2, is
    under the rule.
    """
    right, top = DIFF[2] + step, DIFF[3] + step
    return [("diff", DIFF), ("nsdm", (-0.125, -0.125, 2.125, top)), ("nsdm", (-0.125, top, right, 1.125)),
            ("hvi", around(DIFF, 0.5)), ("hvntm", around(DIFF, 0.185))]


def tap_beside(gap):
    """Thick-oxide n+ diffusion and a p+ tap gap um right of its hvntm, both in hvi"""
    left = tech.snap(DIFF[2] + tech.rule("hvntm.3") + gap)
    tap = (left, 0.0, left + 0.5, 1.0)
    return n_diffusion() + [("tap", tap), ("psdm", around(tap, 0.125)), ("hvi", around(tap, 0.18))]


def tap_at_corner(step):
    """Thick-oxide n+ diffusion and a p+ tap off the hvntm's upper right corner by step um each way"""
    corner = tech.snap(tech.rule("hvntm.3") + step)
    tap = (DIFF[2] + corner, DIFF[3] + corner, DIFF[2] + corner + 0.5, DIFF[3] + corner + 0.5)
    tap = tuple(tech.snap(value) for value in tap)
    return n_diffusion() + [("tap", tap), ("psdm", around(tap, 0.125)), ("hvi", around(tap, 0.18))]


def pmos(tap_implant=True):
    """Thick-oxide PMOS shape in its nwell with an n+ tap"""
    diff = (0.0, 0.0, 2.0, 1.0)
    tap = (3.0, 0.0, 3.5, 1.0)
    boxes = [("nwell", (-1.0, -1.0, 4.5, 2.0)), ("diff", diff), ("psdm", around(diff, 0.125)),
             ("poly", (0.75, -0.2, 1.25, 1.2)), ("tap", tap), ("hvi", (-1.2, -1.2, 4.7, 2.2))]
    if tap_implant:
        boxes.append(("nsdm", around(tap, 0.125)))
    return boxes


def thick_tap(hvi=0.18):
    tap = (0.0, 0.0, 0.5, 2.0)
    return [("tap", tap), ("psdm", around(tap, 0.125)), ("hvi", around(tap, hvi))]


# one p+ tap in thin oxide, beside the poly and resistor shapes
THIN_TAP = [("tap", (-2.0, 0.0, -1.5, 2.0)), ("psdm", (-2.125, -0.125, -1.375, 2.125))]

# one contact on a poly stripe
LICON = (3.165, 0.415, 3.335, 0.585)


def poly_contact(npc=0.10):
    boxes = THIN_TAP + [("poly", (3.0, 0.0, 3.5, 1.0)), ("licon", LICON)]
    if npc is not None:
        boxes.append(("npc", around(LICON, npc)))
    return boxes


# one res_xhigh_po_1p41 body and its heads
RESISTOR = (0.0, -2.08, 1.41, 16.94)
BODY = (0.0, 0.0, 1.41, 14.86)


def resistor(urpm=0.20, psdm=0.11, npc=0.095):
    boxes = THIN_TAP + [("poly", RESISTOR), ("poly_res", BODY)]
    for name, grow in (("urpm", urpm), ("psdm", psdm), ("npc", npc)):
        if grow is not None:
            boxes.append((name, around(RESISTOR, grow)))
    return boxes


def test_grid_cells_pass(tmp_path):
    print(f"building every cell of {grid.GRID_FILE}")
    failed = {}
    for cell in grid.cells():
        gds = cell.write(tmp_path)
        print(f"checking {cell.name}")
        problems = run(gds)
        if cell.name.startswith("decap_"):
            if problems != ["diff, tap: none drawn, nothing to judge"]:
                failed[cell.name] = problems or ["passed, a decap holds no diffusion or tap"]
            continue
        if problems:
            failed[cell.name] = problems
    assert failed == {}


BUILT = {
    "device": lambda: mos(w=0.42, l=0.5, fingers=2),
    "pair": lambda: pair(w=0.42, l=0.5, fingers=2),
    "quad": lambda: quad(w=0.42, l=0.5, fingers=2),
    "ring": lambda: ring(width=10, height=10),
}

BROKEN = [
    pytest.param("device", delete("hvntm"), "hvntm.3", id="hvntm deleted from device"),
    pytest.param("pair", delete("hvntm"), "hvntm.3", id="hvntm deleted from pair"),
    pytest.param("device", cut_back("hvntm", 0.05), "hvntm.3", id="hvntm cut back on device"),
    pytest.param("pair", cut_back("hvntm", 0.05), "hvntm.3", id="hvntm cut back on pair"),
    pytest.param("quad", delete("hvntm"), "hvntm.3", id="hvntm deleted from quad"),
    pytest.param("quad", delete("nsdm"), "nsd.5a", id="nsdm deleted from quad"),
    pytest.param("quad", delete("psdm"), "psd.5b", id="psdm deleted from quad ring"),
    pytest.param("device", delete("nsdm"), "nsd.5a", id="nsdm deleted from device"),
    pytest.param("ring", delete("psdm"), "psd.5b", id="psdm deleted from ring"),
    pytest.param("ring", tap_grown(0.025), "psd.5b", id="psdm at 0.025 on ring"),
    pytest.param("device", delete("psdm"), "psd.5b", id="psdm deleted from device ring"),
]


@pytest.mark.parametrize("kind, change, expected", BROKEN)
def test_broken_cell_fails(tmp_path, kind, change, expected):
    cell = BUILT[kind]()
    print(f"built {cell.name}")
    broken = edit(cell.write(tmp_path), tmp_path, change)
    problems = run(broken)
    assert named(problems, expected), f"no problem names {expected}"


RESISTORS = "res_w1p41_l14p86_s2_n2"
PAIR = "pair_id_n_w5_l1_f4"
MIRROR = "mirror_p_w4_l2_r4"

FRONT_END = [
    pytest.param(RESISTORS, shifted("urpm", -0.185, 0.0), "rpm.3", id="urpm moved left 0.185 on res"),
    pytest.param(RESISTORS, shifted("npc", 0.21, 0.0), "rpm.5", id="npc moved right 0.21 on res"),
    pytest.param(RESISTORS, trimmed("npc", "right", 0.05), "rpm.5", id="npc cut 0.05 on the right of res"),
    pytest.param(RESISTORS, psdm_opened_below_heads(0.05), "rpm.4", id="psdm 0.05 below the heads of res"),
    pytest.param(RESISTORS, psdm_opened_below_heads(-0.03), "rpm.4", id="psdm edge across the heads of res"),
    pytest.param(RESISTORS, delete("urpm"), "rpm.3", id="urpm deleted from res"),
    pytest.param(RESISTORS, delete("npc"), "rpm.5", id="npc deleted from res"),
    pytest.param(PAIR, hvi_top_under_rule, "hvdifftap.22", id="hvi 5 nm under the rule at the top of pair"),
    pytest.param(MIRROR, strap_npc_under_rule, "licon.15", id="strap npc 5 nm under the rule on mirror"),
    pytest.param(MIRROR, strap_npc_shifted(-0.2), "licon.15", id="strap npc half off the contacts of mirror"),
]


@pytest.mark.parametrize("name", [RESISTORS, PAIR, MIRROR])
def test_front_end_cell_passes(tmp_path, name):
    gds = grid.build(name).write(tmp_path)
    print(f"built {name}")
    assert run(gds) == []


@pytest.mark.parametrize("name, change, expected", FRONT_END)
def test_front_end_cut_fails(tmp_path, name, change, expected):
    gds = grid.build(name).write(tmp_path)
    print(f"built {name}")
    broken = edit(gds, tmp_path, change)
    problems = run(broken)
    assert named(problems, expected), f"no problem names {expected}"


LIMITS = [
    pytest.param(n_diffusion(hvntm=0.180), "hvntm.3", id="hvntm enclosure 0.180"),
    pytest.param(n_diffusion(hvntm=0.185), None, id="hvntm enclosure 0.185"),
    pytest.param(n_diffusion(nsdm=0.120), "nsd.5a", id="nsdm on n diffusion 0.120"),
    pytest.param(n_diffusion(nsdm=0.125), None, id="nsdm on n diffusion 0.125"),
    pytest.param(p_tap(psdm=0.120), "psd.5b", id="psdm on p tap 0.120"),
    pytest.param(p_tap(psdm=0.125), None, id="psdm on p tap 0.125"),
    pytest.param(p_diffusion(psdm=0.120), "psd.5a", id="psdm on p diffusion 0.120"),
    pytest.param(p_diffusion(psdm=0.125), None, id="psdm on p diffusion 0.125"),
    pytest.param(n_tap(nsdm=0.120), "nsd.5b", id="nsdm on n tap 0.120"),
    pytest.param(n_tap(nsdm=0.125), None, id="nsdm on n tap 0.125"),
    pytest.param(tap_beside(0.180), "hvntm.6a", id="hvntm to p tap 0.180"),
    pytest.param(tap_beside(0.185), None, id="hvntm to p tap 0.185"),
    pytest.param(tap_beside(-0.1), "hvntm.6a", id="hvntm over p tap"),
    pytest.param(tap_at_corner(0.125), "hvntm.6a", id="hvntm corner 0.177 from p tap"),
    pytest.param(tap_at_corner(0.135), None, id="hvntm corner 0.191 from p tap"),
    pytest.param(notched_nsdm(0.05), "nsd.5a", id="nsdm notched 0.071 off the diffusion corner"),
    pytest.param(notched_nsdm(0.085), "nsd.5a", id="nsdm notched 0.120 off the diffusion corner"),
    pytest.param(notched_nsdm(0.09), None, id="nsdm notched 0.127 off the diffusion corner"),
    pytest.param(n_diffusion(hvntm=0.0), "hvntm.3", id="hvntm on the diffusion edge"),
    pytest.param(two_diffusions(), "hvntm.3", id="hvntm on one of two diffusions"),
    pytest.param([("diff", DIFF), ("nsdm", (1.0, -0.125, 2.125, 1.125))], "nsd.5a",
                 id="nsdm over half the diffusion"),
    pytest.param(thick_tap(hvi=0.175), "hvdifftap.22", id="hvi on tap 0.175"),
    pytest.param(thick_tap(hvi=0.18), None, id="hvi on tap 0.18"),
    pytest.param(thick_tap() + [("tap", (3.0, 0.0, 3.5, 2.0)), ("psdm", (2.875, -0.125, 3.625, 2.125))],
                 None, id="thin tap beside hvi"),
    pytest.param([("tap", (0.0, 0.0, 0.5, 2.0)), ("psdm", (-0.125, -0.125, 0.625, 2.125)),
                  ("hvi", (-0.18, 1.0, 0.68, 2.18))], "hvdifftap.22", id="hvi over half the tap"),
    pytest.param([("diff", DIFF), ("nsdm", around(DIFF, 0.125)), ("hvntm", around(DIFF, 0.185)),
                  ("hvi", (-0.5, -0.5, 1.0, 1.5))], "hvdifftap.22", id="hvi over half the diffusion"),
    pytest.param(poly_contact(npc=0.095), "licon.15", id="npc on poly contact 0.095"),
    pytest.param(poly_contact(npc=0.10), None, id="npc on poly contact 0.10"),
    pytest.param(poly_contact(npc=None), "licon.15", id="no npc on poly contact"),
    pytest.param(poly_contact(npc=None) + [("npc", (3.065, 0.315, 3.435, 0.5))], "licon.15",
                 id="npc over half the poly contact"),
    pytest.param(poly_contact(npc=None) + [("licon", (-1.835, 0.5, -1.665, 0.67))], "licon.15",
                 id="no npc on poly contact beside a tap contact"),
    pytest.param(THIN_TAP + [("licon", (-1.835, 0.5, -1.665, 0.67)), ("poly", (3.0, 0.0, 3.5, 1.0))],
                 None, id="tap contact without npc"),
    pytest.param(resistor(urpm=0.195), "rpm.3", id="urpm on resistor 0.195"),
    pytest.param(resistor(urpm=0.20), None, id="urpm on resistor 0.20"),
    pytest.param(resistor(psdm=0.105), "rpm.4", id="psdm on resistor 0.105"),
    pytest.param(resistor(psdm=0.11), None, id="psdm on resistor 0.11"),
    pytest.param(resistor(npc=0.09), "rpm.5", id="npc on resistor 0.090"),
    pytest.param(resistor(npc=0.095), None, id="npc on resistor 0.095"),
    pytest.param(resistor(urpm=None), "rpm.3", id="no urpm on resistor"),
    pytest.param(resistor(psdm=None), "rpm.4", id="no psdm on resistor"),
    pytest.param(resistor(npc=None), "rpm.5", id="no npc on resistor"),
    pytest.param(resistor(urpm=None) + [("urpm", around(BODY, 0.2))], "rpm.3", id="urpm over the body, not the heads"),
    pytest.param(resistor(npc=None) + [("npc", (-0.095, -2.175, 0.7, 17.035))], "rpm.5",
                 id="npc over half the resistor"),
    pytest.param(THIN_TAP + [("poly_res", BODY)], "poly_res", id="resistor marker over no poly"),
]


@pytest.mark.parametrize("boxes, expected", LIMITS)
def test_limit(tmp_path, boxes, expected):
    print(f"drawing {', '.join(f'{name} {box}' for name, box in boxes)}")
    problems = run(drawn(tmp_path / "limit.gds", boxes))
    if expected is None:
        assert problems == []
    else:
        assert named(problems, expected), f"no problem names {expected}"


def test_pmos_passes_without_hvntm(tmp_path):
    print("drawing a PMOS shape: nwell, diffusion under psdm, poly gate, hvi, n+ tap under nsdm")
    problems = run(drawn(tmp_path / "pmos.gds", pmos()))
    assert problems == []


def test_pmos_without_tap_implant_fails(tmp_path):
    print("drawing the PMOS shape without the n+ tap's nsdm")
    problems = run(drawn(tmp_path / "pmos.gds", pmos(tap_implant=False)))
    assert named(problems, "nsd.5b")


def test_no_diffusion_fails(tmp_path):
    print("drawing metal 1, implants and hvi with no diffusion and no tap")
    boxes = [("met1", (0.0, 0.0, 1.0, 1.0)), ("nsdm", (0.0, 0.0, 1.0, 1.0)), ("hvi", (0.0, 0.0, 1.0, 1.0))]
    path = drawn(tmp_path / "bare.gds", boxes)
    problems = run(path)
    assert problems != []
    print(f"cesprim check implants {path.name} must exit 1")
    assert cli.main(["check", "implants", str(path)]) == 1


@pytest.fixture
def clean(tmp_path):
    # write a built device
    gds = mos(w=0.42, l=0.5, fingers=2).write(tmp_path / "clean")
    print(f"built device at {gds}")
    return gds


def test_cli_passes_clean_cell(clean):
    print(f"cesprim check implants {clean.name} must exit 0")
    assert cli.main(["check", "implants", str(clean)]) == 0


def test_cli_fails_one_of_two(clean, tmp_path):
    broken = edit(clean, tmp_path, delete("hvntm"))
    print(f"cesprim check implants {clean.name} {broken.name} must exit 1")
    assert cli.main(["check", "implants", str(clean), str(broken)]) == 1
