"""Mixer sizing, its load coefficients and the prediction's comparison"""

import math
from dataclasses import replace

import pytest

from cesprim import cli
from cesprim.sizing import compare, gmid, load_model, mixer, transient

# the body's coefficients at the typical resistor, from the kit's model card
CARD_TC1 = -2.47e-3
CARD_TC2 = 2.7e-6


@pytest.mark.parametrize("predicted_db, simulated_db, expected", [
    (20 * math.log10(2.01), 0.0, False),
    (20 * math.log10(1.99), 0.0, True),
    (0.0, 20 * math.log10(2.01), False),
    (0.0, 20 * math.log10(1.99), True),
], ids=["prediction_just_past_2", "prediction_just_under_2", "simulation_just_past_2", "simulation_just_under_2"])
def test_factor_of_two_both_ways(predicted_db, simulated_db, expected):
    found = compare.ratio(predicted_db, simulated_db)
    print(f"predicted {predicted_db:.4f} dB, simulated {simulated_db:.4f} dB: linear ratio {found:.4f}")
    assert compare.agrees(predicted_db, simulated_db) is expected


def test_ratio_is_linear_not_db():
    print("12 dB against 6.5 dB is 5.5 dB apart, a linear ratio of 1.88")
    assert compare.ratio(12.0, 6.5) == pytest.approx(10 ** (5.5 / 20))
    assert compare.agrees(12.0, 6.5)
    print("12 dB against 5.9 dB is a linear ratio of 2.02")
    assert not compare.agrees(12.0, 5.9)


@pytest.mark.parametrize("result", [
    {"process": "tt"},
    {"process": "tt", "gain_db": math.nan},
    {"process": "tt", "gain_db": "nan"},
    {"process": "tt", "gain_db": "garbled"},
    {"process": "tt", "gain_db": None},
    {"process": "tt", "error": "ngspice exited 1"},
    {"process": "tt", "gain_db": 13.2, "error": "ngspice exited 1"},
], ids=["no_gain_line", "nan", "nan_text", "garbled", "none", "failed_run", "failed_run_with_gain"])
def test_missing_simulation_fails(result):
    print(f"simulation result {result}")
    with pytest.raises(compare.ComparisonFailed):
        compare.simulated_gain(result)


def test_fourier_output_without_the_if_fails():
    print("reading ngspice output that holds no fourier table")
    with pytest.raises(transient.SimulationFailed, match="no IF amplitude"):
        transient.read_fourier("tail_v = 0.4\nidd_ua = 42\n")
    print("reading a fourier table whose first harmonic is nan")
    table = "  No. Harmonics: 10, THD: nan %, Gridsize: 20000\n 1       1e+06       nan     2.2  1  0\n"
    with pytest.raises(transient.SimulationFailed):
        transient.read_fourier(table)


def test_failed_ngspice_run_fails(tmp_path):
    sizing = mixer.FOLLOW_UP
    print(f"running ngspice on corner 'nosuch' in {tmp_path}")
    with pytest.raises(transient.SimulationFailed):
        transient.simulate(sizing, "nosuch", 27, 3.3, "typical", tmp_path)
    found = transient.run_all(sizing, [("nosuch", 27, 3.3, "typical")], tmp_path)
    print(f"run_all reports {found}")
    with pytest.raises(compare.ComparisonFailed):
        compare.simulated_gain(found[0])


def test_coefficients_read_from_the_model_card():
    tc1, tc2, tnom = load_model.coefficients("typical")
    print(f"model card: tc1 {tc1:.4g}/K, tc2 {tc2:.4g}/K2, tnom {tnom:g} C")
    assert tc1 == pytest.approx(CARD_TC1, rel=1e-3)
    assert tc2 == pytest.approx(CARD_TC2, rel=1e-3)
    hot = load_model.temperature_factor(125, tc1, tc2, tnom)
    cold = load_model.temperature_factor(-40, tc1, tc2, tnom)
    print(f"load at 125 C: {hot:.3f} of its 25 C value, at -40 C: {cold:.3f}")
    assert hot == pytest.approx(0.78, abs=0.005)
    assert cold == pytest.approx(1.17, abs=0.005)


def coefficient_check(tc1, tc2):
    """A hot load below, a cold load above its 25 C value, and tc1 near the card's"""
    return (load_model.temperature_factor(125, tc1, tc2) < 1 < load_model.temperature_factor(-40, tc1, tc2)
            and tc1 == pytest.approx(CARD_TC1, rel=0.1))


def test_wrong_sign_coefficient_is_caught():
    tc1, tc2, _ = load_model.coefficients("typical")
    print(f"read tc1 {tc1:.4g}: passes the check")
    assert coefficient_check(tc1, tc2)
    wrong = -tc1
    print(f"wrong sign tc1 {wrong:.4g}: load at 125 C is {load_model.temperature_factor(125, wrong, tc2):.3f} of nominal")
    assert load_model.temperature_factor(125, wrong, tc2) > 1
    assert not coefficient_check(wrong, tc2)


def test_resistor_corners_from_the_kit():
    typical = load_model.Load(load_model.WIDTH, 74.29, "typical")
    low = load_model.Load(load_model.WIDTH, 74.29, "low")
    high = load_model.Load(load_model.WIDTH, 74.29, "high")
    print(f"74.29 um load: {low.nominal():.0f} / {typical.nominal():.0f} / {high.nominal():.0f} Ohm, "
          f"sheet {low.sheet:g} / {typical.sheet:g} / {high.sheet:g} Ohm/sq")
    assert low.sheet < typical.sheet < high.sheet
    assert typical.nominal() == pytest.approx(53e3, rel=0.01)
    assert low.at(125) < typical.at(125)


@pytest.mark.parametrize("corner", ["typical", "low", "high"])
def test_load_scale_keeps_the_resistance_of_the_former_width(corner):
    for former in (24, 37, 60):
        length = round(load_model.SCALE * former, 2)
        old, new = load_model.Load(1.41, former, corner), load_model.Load(load_model.WIDTH, length, corner)
        print(f"{corner}: {former} um at 1.41 um {old.nominal():.0f} Ohm, {length} um at {load_model.WIDTH} um "
              f"{new.nominal():.0f} Ohm")
        assert new.nominal() == pytest.approx(old.nominal(), rel=2e-4)
    assert load_model.Load(load_model.WIDTH, 76.35, corner).nominal() == pytest.approx(
        load_model.Load(1.41, 37, corner).nominal(), rel=2e-4)


def test_load_lengths_halve_onto_the_manufacturing_grid():
    lengths = mixer.LOAD_LENGTHS + [mixer.FOLLOW_UP.load_length]
    print(f"table search's load lengths {mixer.LOAD_LENGTHS}, follow-up {mixer.FOLLOW_UP.load_length} um")
    assert mixer.LOAD_LENGTHS[0] == 49.53 and mixer.LOAD_LENGTHS[-1] == 123.82
    assert mixer.FOLLOW_UP.load_length == 74.29
    for length in lengths:
        assert round(length / 2 / 0.005, 6) == round(length / 2 / 0.005)


@pytest.mark.parametrize("width, count", [
    (8.0, 2), (8.005, 2), (16.0, 2), (16.005, 4), (24.0, 4), (24.005, 4), (25.0, 4), (32.0, 4), (32.005, 6),
    (0.42, 2), (4.0, 2)],
    ids=["one_finger_made_two", "just_past_8", "switch_16", "just_past_16", "three_made_four", "just_past_24",
         "rf_side_25", "four", "just_past_32", "least_width", "switch_4"])
def test_fingers_even_and_at_most_8_um(width, count):
    found = mixer.fingers(width)
    print(f"{width} um: {found} fingers of {width / found:.4f} um")
    assert found == count
    assert width / found <= mixer.FINGER_WIDTH


def test_fingers_never_odd():
    widths = [round(0.42 + 0.005 * step, 3) for step in range(int((100 - 0.42) / 0.005) + 1)]
    counts = {mixer.fingers(width) for width in widths}
    print(f"{len(widths)} widths from {widths[0]} um to {widths[-1]} um give the counts {sorted(counts)}")
    assert all(count % 2 == 0 for count in counts)
    assert all(width / mixer.fingers(width) <= mixer.FINGER_WIDTH for width in widths)


def test_rf_pair_fingers_count_both_sides():
    print(f"RF pair of 50 um over both sides: {mixer.pair_fingers(50.0)} fingers, "
          f"{50.0 / mixer.pair_fingers(50.0)} um each")
    assert mixer.pair_fingers(50.0) == 8
    assert 50.0 / mixer.pair_fingers(50.0) == 6.25
    for width in mixer.PAIR_WIDTHS:
        count = mixer.pair_fingers(width)
        print(f"  {width} um: {count // 2} fingers a side of {width / count:g} um")
        assert count % 4 == 0 and width / count <= mixer.FINGER_WIDTH
    for width in mixer.SWITCH_WIDTHS:
        assert mixer.fingers(width) % 2 == 0


def test_refinement_netlist_draws_the_fingers():
    text = transient.netlist(START, "tt", 27, 3.3)
    devices = [line.split() for line in text.splitlines() if line.startswith("XM") and "MTAIL" not in line
               and "MREF" not in line]
    print("\n".join(" ".join(words[:7]) for words in devices))
    for name, (drain, gate, source) in {**transient.PAIR, **transient.SWITCHES}.items():
        fingers = [words for words in devices if words[0].startswith(f"X{name}_")]
        count, width = ((START.pair_fingers // 2, START.pair_width / START.pair_fingers) if name in transient.PAIR
                        else (START.switch_fingers, START.switch_width / START.switch_fingers))
        assert [words[0] for words in fingers] == [f"X{name}_{index}" for index in range(count)]
        assert all(words[1:4] == [drain, gate, source] and f"W={width:g}" in words for words in fingers)
    assert len(devices) == START.pair_fingers + 4 * START.switch_fingers
    assert "W=8 L=0.5" in text and "W=6.25 L=1" in text and "W=16" not in text
    assert f"{transient.LOAD} L=" in text and transient.LOAD.endswith("_2p85")


@pytest.mark.parametrize("width", [0, -8.0, math.nan, math.inf, True, "8"])
def test_fingers_of_a_garbled_width_fail(width):
    print(f"width {width!r} must raise")
    with pytest.raises(ValueError, match="no fingers"):
        mixer.fingers(width)


def test_printed_gain_equals_a_hand_lookup():
    sizing = mixer.FOLLOW_UP
    corner, temp, vdd = "tt", 125, 3.0
    point = mixer.evaluate(sizing, corner, temp, vdd, "low")
    print(f"sizing's operating point: drain {point['drain'] * 1e6:.3f} uA, VDS {point['pair_vds']:.3f} V")

    # look up by hand at the sizing's drain current and VDS
    vds = min(max(point["pair_vds"], 0.3), 2.0)
    vgs = gmid.vgs_at(mixer.NFET, corner, temp, sizing.pair_length, vds, "id_w",
                      point["drain"] / (sizing.pair_width / 2))
    gm = gmid.lookup(mixer.NFET, corner, temp, sizing.pair_length, vds, vgs, "gm_id") * point["drain"]
    load = load_model.Load(2.85, sizing.load_length, "low")
    tc1, tc2, tnom = load_model.coefficients("low")
    resistance = load.body * (1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2) + load.heads
    hand = 20 * math.log10(2 / math.pi * gm * resistance)
    print(f"hand: VGS {vgs:.4f} V, gm {gm * 1e6:.2f} uS, R {resistance:.0f} Ohm, gain {hand:.3f} dB; "
          f"sizing {point['gain_db']:.3f} dB")
    assert point["gain_db"] == pytest.approx(hand, abs=1e-6)

    printed = []
    mixer.report(sizing, printed.append)
    row = [line for line in printed if line.split()[:3] == [corner, str(temp), "low"]]
    print(f"printed row: {row}")
    assert row and float(row[0].split()[4]) == pytest.approx(hand, abs=0.005)


# tail current of the committed sizing at tt, 27 C: 4 uA times the mirror's 9.63, its tables at the
# 0.47 V tail scaled to the bench's 9.55 at 0.3 V
HAND_TAIL = 38.52e-6


def density_used(sizing, corner="tt", temp=27):
    """The RF device's current per width at the VGS that the model chose, read back from the tables"""
    point = mixer.devices(sizing, corner, temp)
    vds = min(max(point["pair_vds"], 0.3), 2.0)
    return point, gmid.lookup(mixer.NFET, corner, temp, sizing.pair_length, vds, point["pair_vgs"], "id_w")


def test_rf_pair_density_is_one_side_over_its_width():
    sizing = transient.read_sizing(COMMITTED)
    point, used = density_used(sizing)

    # one side carries half the tail over half of pair_width
    hand = (HAND_TAIL / 2) / (sizing.pair_width / 2 * 1e-6) * 1e-6
    print(f"committed sizing at tt, 27 C: tail {point['tail_current'] * 1e6:.3f} uA, one side "
          f"{sizing.pair_width / 2:g} um, hand density {hand * 1e6:.4f} uA/um, model {used * 1e6:.4f} uA/um, "
          f"gm/ID {point['pair_gm_id']:.2f}, gm {point['gm'] * 1e6:.1f} uS")
    assert point["tail_current"] == pytest.approx(HAND_TAIL, rel=1e-3)
    assert used == pytest.approx(hand, rel=2e-3)
    assert point["pair_density"] == pytest.approx(hand, rel=2e-3)


def test_rf_pair_density_halves_with_the_width_doubled():
    sizing = transient.read_sizing(COMMITTED)
    wider = replace(sizing, pair_width=2 * sizing.pair_width, pair_fingers=2 * sizing.pair_fingers)
    point, used = density_used(sizing)
    wide_point, wide_used = density_used(wider)

    # the tail moves a little with the pair's VGS, so compare per tail current
    per_tail = (wide_used / wide_point["tail_current"]) / (used / point["tail_current"])
    print(f"pair width {sizing.pair_width:g} um: {used * 1e6:.4f} uA/um; {wider.pair_width:g} um: "
          f"{wide_used * 1e6:.4f} uA/um; ratio per tail current {per_tail:.4f}")
    assert per_tail == pytest.approx(0.5, rel=2e-3)
    assert wide_used / used == pytest.approx(0.5, rel=0.02)
    assert wide_used == pytest.approx(wide_point["tail_current"] / 2 / (wider.pair_width / 2), rel=2e-3)


def test_tables_mirror_ratio_near_the_bench():
    ratio = mixer.table_ratio("tt", 27, mixer.BENCH_TAIL)
    print(f"tables' ratio at {mixer.BENCH_TAIL} V, tt, 27 C: {ratio:.3f}, bench {mixer.BENCH_RATIO}")
    assert ratio == pytest.approx(mixer.BENCH_RATIO, rel=0.03)


def test_unmet_target_is_printed_with_its_figure():
    sizing = mixer.Sizing(40.0, 1.0, 8, 8.0, 0.5, 2, 49.53, 1.7, 0.9, 1.1)
    printed = []
    found = mixer.report(sizing, printed.append)
    rows = [line for line in printed if line.startswith(("met", "UNMET"))]
    print("\n".join(rows))
    assert found["gain"] < 0
    assert any(line.startswith("UNMET") and "gain at 125 C" in line and "dB" in line for line in rows)
    assert len(rows) == 7


def test_specification_gain_is_read_from_the_lock(tmp_path):
    from cesprim.sizing import transient
    limit = transient.specification_gain()
    print(f"conversion_gain minimum in the locked specification: {limit} dB")
    assert limit == 12
    for text in ("", '[[spec]]\nname = "if_thd"\nmax = 3\n'):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        print(f"a limits file of {text!r} must raise")
        with pytest.raises(ValueError, match="conversion_gain"):
            transient.specification_gain(path)


def fake_run(gain_at, switch_at=lambda sizing: 0.03, fail=lambda sizing, point: False, calls=None,
             pair_at=lambda sizing: 0.05):
    """A run function whose figures follow the sizing, with no ngspice"""
    def run(sizing, batch):
        if calls is not None:
            calls.append((sizing, list(batch)))
        results = []
        for process, temp, vdd, resistor in batch:
            if fail(sizing, (process, temp, vdd, resistor)):
                results.append({"process": process, "temp": temp, "vdd": vdd, "resistor": resistor,
                                "error": "ngspice exited 1"})
                continue
            results.append({"process": process, "temp": temp, "vdd": vdd, "resistor": resistor,
                            "load_length": sizing.load_length, "gain_db": gain_at(sizing) if temp == 125 else 20.0,
                            "thd_pct": 1.0, "switch_vds": 0.12 + switch_at(sizing), "switch_vdsat": 0.12,
                            "pair_margin": pair_at(sizing), "idd_ua": 43.0, "supply_ua": 43.0,
                            "if_v": vdd - 0.014 * sizing.load_length})
        return results
    return run


def gain_in_length(sizing):
    return 11.34 + 20 * math.log10(sizing.load_length / 61.91)


# starting point of the stubbed refinements, the former table-based choice
START = mixer.Sizing(50.0, 1.0, 8, 16.0, 0.5, 2, 61.91, 1.7, 0.9, 1.4)


def test_refinement_picks_the_first_candidate_that_meets_every_target():
    calls = []
    outcome = transient.refine(START, fake_run(gain_in_length, calls=calls), progress=print)
    lengths = [entry["sizing"].load_length for entry in outcome["tried"]]
    print(f"lengths tried {lengths}, chosen {outcome['chosen']['sizing'].load_length} um, {outcome['used']} runs")
    assert lengths == [61.91, 75.0]
    assert outcome["chosen"]["sizing"].load_length == 75.0
    assert transient.met(outcome["chosen"]["found"])
    assert outcome["used"] == 6 + 11
    assert all(len(batch) <= 6 for _, batch in calls)


def test_refinement_moves_the_lo_when_the_length_alone_fails():
    def switch_at(sizing):
        return -0.02 if sizing.lo_high >= 1.7 else 0.03
    outcome = transient.refine(START, fake_run(gain_in_length, switch_at), progress=print)
    tried = [(entry["sizing"].load_length, entry["sizing"].lo_high) for entry in outcome["tried"]]
    print(f"tried {tried}, chosen {transient.describe(outcome['chosen']['sizing'])}")
    assert outcome["chosen"]["sizing"].lo_high == 1.6
    assert outcome["chosen"]["sizing"].lo_low == 0.8
    assert transient.met(outcome["chosen"]["found"])


def test_refinement_reports_unmet_with_the_best_figure():
    def gain_at(sizing):
        return min(12.4, gain_in_length(sizing))
    outcome = transient.refine(START, fake_run(gain_at), progress=print)
    printed = []
    assert not transient.report_refined(outcome, printed.append)
    rows = [line for line in printed if line.startswith(("met ", "UNMET"))]
    print("\n".join(rows))
    gain_row = [line for line in rows if "gain at 125 C" in line and "five corners" in line]
    assert gain_row and gain_row[0].startswith("UNMET") and "best over the candidates 12.400 dB" in gain_row[0]
    assert outcome["best"]["gain"]["figure"] == pytest.approx(12.4)
    assert outcome["used"] <= transient.RUN_LIMIT


def test_refinement_stops_at_the_run_limit():
    calls = []
    outcome = transient.refine(START, fake_run(lambda sizing: 11.0, calls=calls), limit=20, progress=print)
    used = sum(len(batch) for _, batch in calls)
    print(f"{len(outcome['tried'])} candidates, {used} runs under a limit of 20")
    assert used == outcome["used"] <= 20
    assert len(outcome["tried"]) == 3
    assert not transient.met(outcome["chosen"]["found"])


def test_failed_run_does_not_meet_the_targets():
    def fail(sizing, point):
        return point == ("sf", -40, 3.0, "high")
    outcome = transient.refine(START, fake_run(gain_in_length, fail=fail), limit=40, progress=print)
    for entry in outcome["tried"]:
        found = entry["found"]
        print(f"{transient.describe(entry['sizing'])}: {transient.summary(found)}")
        assert not transient.met(found)
        if found["gain"]["met"]:
            assert "THD a run failed" in transient.summary(found)
    cold = [entry for entry in outcome["tried"] if entry["found"]["gain"]["met"]]
    assert cold and all(not entry["found"]["thd"]["met"] and not entry["found"]["switch"]["met"] for entry in cold)
    printed = []
    assert not transient.report_refined(outcome, printed.append)
    assert any(line.startswith("DISAGREES") for line in printed)


def test_failed_gain_run_is_not_a_pass():
    def fail(sizing, point):
        return point == ("fs", 125, 3.0, "low")
    found = transient.assess(START, fake_run(lambda sizing: 14.0, fail=fail)(
        START, transient.HOT_POINTS + [transient.NOMINAL] + transient.COLD_POINTS))
    print(f"one failed hot run: {transient.summary(found)}")
    assert not found["gain"]["met"] and not transient.met(found)


def test_switch_headroom_read_at_the_if_trough():
    names = transient.saved_vectors()
    rows = []
    for step in range(4):
        values = dict.fromkeys(names, 1.0)
        high = step % 2 == 0
        values.update({"v(ifp)": 1.0 - 0.1 * step, "v(ifn)": 1.5, "v(sp)": 0.7, "v(sn)": 0.75,
                       "v(lop)": 1.7 if high else 0.9, "v(lon)": 0.9 if high else 1.7})
        for name in transient.SWITCHES:
            values.update({transient.device_vector(name, "vdsat"): 0.05, transient.device_vector(name, "gm"): 1e-4,
                           transient.device_vector(name, "id"): 6e-6})
        rows.append(" ".join(f"{transient.SETTLE + step * 1e-9:e} {values[name]:e}" for name in names))
    times, columns = transient.read_nodes_text("\n".join(rows))
    found = transient.headroom(times, columns)
    print(f"trough {found['trough_v']:.3f} V through {found['switch']}, VDS {found['switch_vds']:.3f} V, "
          f"saturation {found['switch_vdsat']:.3f} V")
    assert found["switch"] == "M5" and found["trough_v"] == pytest.approx(0.7)
    assert found["switch_vds"] == pytest.approx(0.7 - 0.75)
    assert found["switch_vdsat"] == pytest.approx(0.12)


@pytest.mark.parametrize("drop, floor", [(0.88, 34.0), (1.76, 136.0), (0.44, 8.5)])
def test_area_floor_scales_with_the_square_of_the_drop(drop, floor):
    print(f"floor at a {drop} V drop must be {floor} um2")
    assert transient.area_floor(drop) == pytest.approx(floor)
    assert mixer.offset_floor(drop) == pytest.approx(floor)


def with_drops(results, nominal, cold):
    """Results whose operating point puts nominal V across a load at tt, 27 C and cold[i] at the i-th cold point"""
    drops = {transient.NOMINAL: nominal, **dict(zip(transient.COLD_POINTS, cold))}
    for result in results:
        point = tuple(result[key] for key in ("process", "temp", "vdd", "resistor"))
        if point in drops:
            result["if_v"] = result["vdd"] - drops[point]
    return results


def assessed(nominal, cold, sizing=START):
    points = transient.HOT_POINTS + [transient.NOMINAL] + transient.COLD_POINTS
    results = with_drops(fake_run(lambda sizing: 14.0)(sizing, points), nominal, cold)
    found = transient.assess(sizing, results)
    print(f"nominal drop {nominal} V, cold drops {cold}: floor {found['floor']:.2f} um2 at {found['drop']:.3f} V, "
          f"area {load_model.WIDTH * sizing.load_length:.2f} um2, {'met' if found['area']['met'] else 'unmet'}")
    return found


@pytest.mark.parametrize("nominal", [1.6, 0.9], ids=["larger_27_C_drop", "smaller_27_C_drop"])
@pytest.mark.parametrize("cold", [[1.3, 1.2, 1.2, 1.2, 1.1], [1.1, 1.2, 1.2, 1.2, 1.3]],
                         ids=["largest_cold_first", "largest_cold_last"])
def test_refinement_floor_takes_the_largest_cold_drop(nominal, cold):
    found = assessed(nominal, cold)
    assert found["drop"] == pytest.approx(1.3)
    assert found["nominal_drop"] == pytest.approx(nominal)
    assert found["floor"] == pytest.approx(mixer.AREA_FLOOR * (1.3 / mixer.AREA_DROP) ** 2)


@pytest.mark.parametrize("step, expected", [(1e-4, False), (-1e-4, True)], ids=["just_past_floor", "just_under"])
def test_refinement_area_just_past_the_floor(step, expected):
    area = load_model.WIDTH * START.load_length
    edge = mixer.AREA_DROP * math.sqrt(area / mixer.AREA_FLOOR)
    found = assessed(0.9, [edge * (1 + step)] + [edge * 0.9] * 4)
    assert found["area"]["met"] is expected
    assert found["area"]["figure"] == pytest.approx(area - found["floor"])


def test_refinement_floor_without_a_cold_drop_is_unmet():
    points = transient.HOT_POINTS + [transient.NOMINAL] + transient.COLD_POINTS
    results = fake_run(lambda sizing: 14.0)(START, points)
    del results[-1]["if_v"]
    found = transient.assess(START, results)
    print(f"no IF level at {results[-1]['process']}, -40 C: {transient.summary(found)}")
    assert not found["area"]["met"] and "area over floor no figure printed" in transient.summary(found)
    found = transient.assess(START, fake_run(lambda sizing: 14.0)(START, transient.HOT_POINTS + [transient.NOMINAL]))
    print(f"cold points not run: {transient.summary(found)}")
    assert not found["area"]["met"] and "area over floor not run" in transient.summary(found)


def table_point(temp, resistor, drain, resistance):
    """A table-model point with every margin comfortable and a given drop across its load"""
    return {"temp": temp, "resistor": resistor, "drain": drain, "resistance": resistance, "gain_db": 20.0,
            "thd_pct": 0.5, "supply_current": 40e-6, "switch_vds": 0.5, "switch_vdsat": 0.1, "pair_vds": 0.5,
            "pair_vdsat": 0.1, "tail": 0.5, "tail_vdsat": 0.1}


@pytest.mark.parametrize("nominal", [25e-6, 15e-6], ids=["larger_27_C_drop", "smaller_27_C_drop"])
@pytest.mark.parametrize("order", [1, -1], ids=["largest_cold_first", "largest_cold_last"])
def test_table_floor_takes_the_largest_cold_drop(nominal, order):
    points = [table_point(27, "typical", nominal, 60e3), table_point(125, "low", 30e-6, 60e3)]
    points += [table_point(-40, "high", drain, 60e3) for drain in (20e-6, 19e-6, 18e-6)[::order]]
    points += [table_point(-40, "typical", 30e-6, 60e3)]
    drop = mixer.cold_drop(points)
    print(f"27 C drop {nominal * 60e3:.2f} V, cold drops {[point['drain'] * 60e3 for point in points[2:5]]}: "
          f"taken {drop:.3f} V, floor {mixer.area_floor(points):.2f} um2")
    assert drop == pytest.approx(1.2)
    assert mixer.area_floor(points) == pytest.approx(mixer.AREA_FLOOR * (1.2 / mixer.AREA_DROP) ** 2)


@pytest.mark.parametrize("step, met", [(1e-4, False), (-1e-4, True)], ids=["just_past_floor", "just_under"])
def test_table_area_just_past_the_floor(step, met):
    sizing = START
    area = load_model.WIDTH * sizing.load_length
    drop = mixer.AREA_DROP * math.sqrt(area / mixer.AREA_FLOOR) * (1 + step)
    points = [table_point(27, "typical", 20e-6, 50e3), table_point(125, "low", 20e-6, 50e3),
              table_point(-40, "high", drop / 60e3, 60e3)]
    found = mixer.margins(points, sizing)
    print(f"cold drop {drop:.4f} V: area margin {found['area']:+.4f} um2")
    assert (found["area"] >= 0) is met


def test_table_floor_without_a_cold_point_fails():
    points = [table_point(27, "typical", 20e-6, 50e3), table_point(-40, "typical", 20e-6, 60e3)]
    print("no cold point with the high resistor must raise")
    with pytest.raises(ValueError, match="high resistor"):
        mixer.area_floor(points)


def test_table_floor_at_the_cold_end_of_the_committed_sizing():
    sizing = transient.read_sizing(COMMITTED)
    points = mixer.decisive_points(sizing)
    cold = mixer.cold_drop(points)
    nominal = mixer.with_load(mixer.devices(sizing, "tt", 27), sizing, 3.3, "typical")
    warm = nominal["drain"] * nominal["resistance"]
    print(f"committed sizing: table drop {warm:.3f} V at tt, 27 C and {cold:.3f} V at -40 C, high resistor, "
          f"floor {mixer.area_floor(points):.1f} um2 against {load_model.WIDTH * sizing.load_length:.1f} um2")
    assert cold / warm == pytest.approx(1.36, abs=0.03)
    assert mixer.margins(points, sizing)["area"] > 0


@pytest.mark.parametrize("margin, expected", [(-0.001, False), (0.0, True)], ids=["just_under_0", "at_0"])
def test_rf_pair_margin_decides(margin, expected):
    results = fake_run(lambda sizing: 14.0, pair_at=lambda sizing: margin)(
        START, transient.HOT_POINTS + [transient.NOMINAL] + transient.COLD_POINTS)
    found = transient.assess(START, results)
    print(f"RF pair margin {margin:+.3f} V: {transient.summary(found)}")
    assert found["pair"]["met"] is expected
    assert transient.met(found) is expected


def test_missing_rf_pair_figure_is_unmet():
    points = transient.HOT_POINTS + [transient.NOMINAL] + transient.COLD_POINTS
    results = fake_run(lambda sizing: 14.0)(START, points)
    del results[-1]["pair_margin"]
    found = transient.assess(START, results)
    print(f"no RF pair figure at {results[-1]['process']}: {transient.summary(found)}")
    assert not found["pair"]["met"] and not transient.met(found)
    assert "RF pair VDS over saturation + 0.1 V no figure printed" in transient.summary(found)


def test_refinement_moves_the_bias_for_the_rf_pair():
    def pair_at(sizing):
        return -0.01 if sizing.common_mode >= 1.4 else 0.08
    outcome = transient.refine(START, fake_run(gain_in_length, pair_at=pair_at), progress=print)
    tried = [transient.describe(entry["sizing"]) for entry in outcome["tried"]]
    print(f"tried {tried}, {outcome['used']} runs")
    assert outcome["chosen"]["sizing"].common_mode == pytest.approx(1.3)
    assert transient.met(outcome["chosen"]["found"])
    assert outcome["used"] <= transient.RUN_LIMIT


def test_rf_pair_and_tail_read_away_from_the_lo_edges():
    names = transient.saved_vectors()
    half = 1 / transient.LO_FREQUENCY / 2
    rows = []
    # one sample on an LO edge with the switch sources pulled down, then two settled ones
    for offset, source in ((0.1e-9, 0.30), (1e-9, 0.50), (2e-9, 0.45)):
        values = dict.fromkeys(names, 1.0)
        values.update({"v(tail)": 0.25, "v(sp)": source, "v(sn)": 0.55, "v(ifp)": 1.0, "v(ifn)": 1.0,
                       "v(lop)": 1.7, "v(lon)": 0.9})
        for name in [*transient.SWITCHES, *transient.PAIR]:
            values.update({transient.device_vector(name, "vdsat"): 0.08, transient.device_vector(name, "gm"): 4e-4,
                           transient.device_vector(name, "id"): 2e-5})
        for index in range(mixer.MIRROR_UNITS):
            values[transient.device_vector("MTAIL", "id", index)] = 3.8e-6
        rows.append(" ".join(f"{70 * half + offset:e} {values[name]:e}" for name in names))
    times, columns = transient.read_nodes_text("\n".join(rows))
    found = transient.pair_headroom(times, columns)
    print(f"RF pair {found['pair']}: VDS {found['pair_vds']:.3f} V, saturation {found['pair_vdsat']:.3f} V, "
          f"margin {found['pair_margin']:+.3f} V, over every sample {found['pair_margin_edges']:+.3f} V")
    assert found["pair"] == "M1" and found["pair_vds"] == pytest.approx(0.20)
    assert found["pair_vdsat"] == pytest.approx(0.10)
    assert found["pair_margin"] == pytest.approx(0.0, abs=1e-9)
    assert found["pair_margin_edges"] == pytest.approx(0.05 - 0.10 - 0.1)
    tail = transient.tail_mirror(columns)
    print(f"tail {tail['tail_ua']:.2f} uA, ratio {tail['tail_ratio']:.3f}")
    assert tail["tail_ratio"] == pytest.approx(9.5)


def balanced_run(calls=None):
    """Figures that move with the LO as the circuit's do: the RF pair gains what the switch loses"""
    return fake_run(gain_in_length, calls=calls,
                    switch_at=lambda sizing: 0.069 - (sizing.lo_high - 1.7),
                    pair_at=lambda sizing: -0.012 + (sizing.lo_high - 1.7))


def test_refinement_shares_the_switch_margin_with_the_rf_pair():
    outcome = transient.refine(START, balanced_run(), progress=print)
    tried = [transient.describe(entry["sizing"]) for entry in outcome["tried"]]
    chosen = outcome["chosen"]
    print(f"tried {tried}, chosen {transient.describe(chosen['sizing'])}, {outcome['used']} runs")
    assert chosen["sizing"].lo_high == pytest.approx(1.74) and chosen["sizing"].lo_low == pytest.approx(0.94)
    assert chosen["sizing"].common_mode == pytest.approx(1.4)
    assert transient.met(chosen["found"])
    assert chosen["found"]["pair"]["margin"] == pytest.approx(0.028)
    assert chosen["found"]["switch"]["margin"] == pytest.approx(0.029)
    assert outcome["used"] == 6 + 11 + 11


def found_with(pair, switch, **others):
    found = {name: {"margin": 1.0, "met": True} for name in transient.TARGETS}
    found["pair"] = {"margin": pair, "met": pair >= 0}
    found["switch"] = {"margin": switch, "met": switch >= 0}
    for name, margin in others.items():
        found[name] = {"margin": margin, "met": margin >= 0}
    return found


@pytest.mark.parametrize("pair, switch, shift", [
    (-0.012, 0.069, 0.04), (-0.04, 0.02, None), (-0.03, 0.03, None), (-0.03, 0.031, 0.03),
    (0.0, 0.069, None), (-0.001, 0.002, 0.01), (-0.05, math.nan, None)],
    ids=["mixer_case", "switch_too_small", "switch_just_equal", "switch_just_over", "pair_met",
         "least_shift_one_step", "switch_missing"])
def test_balance_shift(pair, switch, shift):
    got = transient.balance(found_with(pair, switch))
    print(f"RF pair margin {pair:+.3f} V, switch margin {switch:+.3f} V: LO shift {got}")
    assert got == (None if shift is None else pytest.approx(shift))


@pytest.mark.parametrize("other", ["gain", "thd", "current", "area"])
def test_balance_only_when_the_rf_pair_alone_is_short(other):
    got = transient.balance(found_with(-0.012, 0.069, **{other: -0.01}))
    print(f"{other} also short: LO shift {got}")
    assert got is None


COMMITTED = "data/sizing/mixer.toml"

# the table search's choice with the RF pair read at one side's density, every table target met
TABLE_CHOICE = mixer.Sizing(60.0, 1.0, 8, 16.0, 0.5, 2, 70.16, 1.6, 0.8, 1.35)


def size_report(arguments, monkeypatch, capsys):
    """Run cesprim size mixer with the table search stubbed to the table-based choice"""
    monkeypatch.setattr(mixer, "search", lambda progress=print: TABLE_CHOICE)
    print(f"cesprim size mixer {' '.join(arguments)}")
    status = cli.main(["size", "mixer"] + arguments)
    captured = capsys.readouterr()
    print(captured.out[:1500])
    print(f"exit {status}")
    return status, captured


def row(printed, label):
    return next(line for line in printed.splitlines() if line.startswith(label)).split()[len(label.split()):]


def test_size_prints_the_committed_sizing_beside_the_table_based_choice(monkeypatch, capsys):
    committed = transient.read_sizing(COMMITTED)
    status, captured = size_report([], monkeypatch, capsys)
    printed = captured.out
    assert status == 0
    header = next(line for line in printed.splitlines() if "table-based" in line and "committed" in line)
    assert header.split() == ["table-based", "follow-up", "committed"]
    assert row(printed, "load length (um)") == [f"{TABLE_CHOICE.load_length:g}",
                                                f"{mixer.FOLLOW_UP.load_length:g}", f"{committed.load_length:g}"]
    assert row(printed, "LO high (V)") == [f"{TABLE_CHOICE.lo_high:g}", f"{mixer.FOLLOW_UP.lo_high:g}",
                                           f"{committed.lo_high:g}"]
    assert "starting point of --refine" in printed
    assert f"committed sizing is {COMMITTED}" in printed and "schematic and its testbenches use" in printed
    assert "figures below are those of the table-based column" in printed


def test_size_follow_up_keeps_its_unmet_status(monkeypatch, capsys):
    status, captured = size_report(["--follow-up"], monkeypatch, capsys)
    header = next(line for line in captured.out.splitlines() if "follow-up" in line and "committed" in line)
    assert header.split() == ["follow-up", "committed"]
    assert "UNMET" in captured.out
    assert status == 1


def test_size_without_a_committed_sizing_says_so(tmp_path, monkeypatch, capsys):
    absent = tmp_path / "absent.toml"
    status, captured = size_report(["--sizing", str(absent)], monkeypatch, capsys)
    assert status == 0
    assert f"no committed sizing at {absent}" in captured.out
    assert "committed" not in next(line for line in captured.out.splitlines() if "table-based" in line
                                   and "follow-up" in line and not line.startswith("The"))


def test_size_with_a_garbled_committed_sizing_fails(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("pair_width = [\n")
    status, captured = size_report(["--sizing", str(garbled)], monkeypatch, capsys)
    print(captured.err)
    assert status == 2 and str(garbled) in captured.err
