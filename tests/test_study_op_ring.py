import importlib.util
import math
import os
import sys
from pathlib import Path

import pytest

from maads.subset import committed_row

SCRIPT = Path(__file__).resolve().parents[1] / "study" / "op_ring" / "run_study.py"
ENABLE_TIME = 3.1e-6


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("op_ring_study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def rows_of(frequencies, temperatures):
    return [{"temperature_c": str(temperature), "frequency_hz": f"{frequency:.9e}"}
            for temperature, frequency in zip(temperatures, frequencies)]


def group(study, tempco, frequency=600e6, resolution=1.0, sign=None):
    """a group summary with one tempco at every step"""
    return {
        "sign": sign or ("+" if tempco > 0 else "-"),
        "tempco_weakest": tempco,
        "weakest_step_c": 115,
        "tempco_rd_min": tempco,
        "tempco_nd_min": -tempco,
        "tempco_rd_min_step_c": 115,
        "tempco_nd_min_step_c": 115,
        "resolution_c": resolution,
        "enable_time_min": 1e-6,
        "frequency_max_hz": frequency,
        "frequency_min_hz": frequency,
    }


def passing_groups(study):
    return {(corner, supply): group(study, 0.0006 if supply == study.LOW else -0.0006)
            for corner in study.CORNERS for supply in study.SUPPLIES}


def windows_of(study, enable_time):
    return {supply: enable_time for supply in study.SUPPLIES}


def judged(study, groups=None, power=20e-6, mismatch=None, enable_time=ENABLE_TIME, power_low=7e-6):
    mismatch = mismatch or {study.LOW: [0.0005, 0.0006], study.HIGH: [-0.0006, -0.0007]}
    rows = study.judge(groups or passing_groups(study), power, power_low, mismatch, windows_of(study, enable_time))
    return {entry["row"]: entry for entry in rows}


# tempco and resolution

def test_tempco_and_resolution_by_hand(study):
    # 600 MHz rising 0.06 %/C over 20 C, so 1/(0.815 f T_EN tc) is about 0.66 C per count
    low, high = 600e6, 600e6 * (1 + 0.0006 * 20)
    summary = study.summarize(study.group_points(rows_of([low, high], (5, 25)), (5, 25)), ENABLE_TIME)
    middle = 0.5 * (low + high)
    tempco = (high - low) / (middle * 20)
    assert summary["tempco_weakest"] == pytest.approx(tempco, rel=1e-9)
    assert summary["resolution_c"] == pytest.approx(1 / (0.815 * middle * ENABLE_TIME * tempco), rel=1e-9)
    assert summary["enable_time_min"] == pytest.approx(1 / (2 * 0.815 * middle * tempco), rel=1e-9)
    assert summary["sign"] == "+"


def test_falling_frequency_is_nd(study):
    summary = study.summarize([(105, 900e6), (125, 891e6)], ENABLE_TIME)
    assert summary["sign"] == "-"
    assert summary["tempco_nd_min"] == pytest.approx(9e6 / (895.5e6 * 20), rel=1e-9)


@pytest.mark.parametrize("order", ["weakest first", "weakest last"])
def test_weakest_step_found_in_either_order(study, order):
    ratios = [1.001, 1.01, 1.01, 1.01] if order == "weakest first" else [1.01, 1.01, 1.01, 1.001]
    frequencies = [500e6]
    for ratio in ratios:
        frequencies.append(frequencies[-1] * ratio)
    temperatures = (-55, -35, -15, 5, 25)
    summary = study.summarize(study.group_points(rows_of(frequencies, temperatures), temperatures), ENABLE_TIME)
    assert summary["weakest_step_c"] == (-45 if order == "weakest first" else 15)
    assert summary["tempco_rd_min_step_c"] == summary["weakest_step_c"]
    assert summary["resolution_c"] == pytest.approx(
        max(study.resolution(step["frequency_hz"], step["tempco"], ENABLE_TIME)
            for step in study.tempco_steps(list(zip(temperatures, frequencies)))))


@pytest.mark.parametrize("frequencies", [[500e6, 501e6, 502e6, 501e6], [500e6, 501e6, 501e6, 502e6]])
def test_turn_over_or_flat_step_is_unbounded(study, frequencies):
    summary = study.summarize(list(zip((-55, -35, -15, 5), frequencies)), ENABLE_TIME)
    assert math.isinf(summary["resolution_c"])
    assert math.isinf(summary["enable_time_min"])


# input refused

def test_missing_temperature_refused(study):
    with pytest.raises(ValueError, match="no frequency at -35"):
        study.group_points(rows_of([500e6, 502e6], (-55, -15)), (-55, -35, -15))


@pytest.mark.parametrize("frequency", ["", "fast", "nan", "inf", "-5e8", "0"])
def test_garbled_frequency_refused(study, frequency):
    rows = rows_of([500e6, 501e6], (-55, -35))
    rows[1]["frequency_hz"] = frequency
    with pytest.raises(ValueError):
        study.group_points(rows, (-55, -35))


@pytest.mark.parametrize("temperature", ["", "cold", None])
def test_garbled_temperature_refused(study, temperature):
    rows = rows_of([500e6, 501e6], (-55, -35))
    rows[0]["temperature_c"] = temperature
    with pytest.raises(ValueError):
        study.group_points(rows, (-55, -35))


def test_twice_given_and_off_grid_temperatures_refused(study):
    with pytest.raises(ValueError, match="twice"):
        study.group_points(rows_of([500e6, 501e6, 502e6], (-55, -35, -35)), (-55, -35))
    with pytest.raises(ValueError, match="not on the grid"):
        study.group_points(rows_of([500e6, 501e6, 502e6], (-55, -35, -30)), (-55, -35))


def test_missing_group_refused(study):
    groups = passing_groups(study)
    del groups[("ss", study.HIGH)]
    with pytest.raises(ValueError, match="ss 1.2 V"):
        study.judge(groups, 20e-6, 7e-6, None, windows_of(study, ENABLE_TIME))


# judged rows, each just inside and just outside its limit

def test_passing_ring_passes_every_row(study):
    rows = judged(study)
    assert {name: rows[name]["verdict"] for name in study.SWEEP_ROWS + ("op_low_sign_mc", "op_high_sign_mc")} \
        == dict.fromkeys(study.SWEEP_ROWS + ("op_low_sign_mc", "op_high_sign_mc"), "pass")


@pytest.mark.parametrize("tempco, verdict", [(0.000501, "pass"), (0.000499, "miss")])
def test_tempco_row_at_its_limit(study, tempco, verdict):
    groups = passing_groups(study)
    groups[("ss", study.HIGH)] = group(study, -tempco)
    row = judged(study, groups)["op_tempco"]
    assert (row["verdict"], row["where"]) == (verdict, "ss, 1.2 V")


@pytest.mark.parametrize("tempco, verdict", [(1e-7, "pass"), (-1e-7, "miss")])
def test_low_sign_row_at_its_limit(study, tempco, verdict):
    groups = passing_groups(study)
    groups[("ff", study.LOW)] = group(study, tempco, sign="+" if tempco > 0 else "-")
    row = judged(study, groups)["low_sign"]
    assert (row["verdict"], row["where"]) == (verdict, "ff, 0.9 V")


def test_rd_step_at_high_supply_fails_monotonic(study):
    groups = passing_groups(study)
    groups[("tt", study.HIGH)] = dict(group(study, -0.0006), sign="turns over", tempco_nd_min=-1e-5)
    rows = judged(study, groups)
    assert rows["op_monotonic"]["verdict"] == "miss"
    assert rows["op_tempco"]["verdict"] == "miss"


@pytest.mark.parametrize("name, supply", [("op_resolution", 1.2), ("op_resolution_low", 0.9)])
@pytest.mark.parametrize("resolution, verdict", [(1.999, "pass"), (2.001, "miss"), (math.inf, "miss")])
def test_resolution_rows_at_their_limit(study, name, supply, resolution, verdict):
    groups = passing_groups(study)
    sign = 1 if supply == study.LOW else -1
    groups[("tt", supply)] = group(study, sign * 0.0006, resolution=resolution)
    row = judged(study, groups)[name]
    assert (row["verdict"], row["where"]) == (verdict, f"tt, {supply:g} V")


@pytest.mark.parametrize("energy, verdict", [(99.9e-12, "pass"), (100.1e-12, "miss")])
def test_energy_row_at_its_limit(study, energy, verdict):
    row = judged(study, power=energy / ENABLE_TIME)["op_energy"]
    assert row["verdict"] == verdict
    assert row["figure"] == pytest.approx(energy * 1e12)


@pytest.mark.parametrize("extracted, verdict", [(1.799e9, "pass"), (1.801e9, "miss")])
def test_prescaler_ceiling_at_its_limit(study, extracted, verdict):
    groups = passing_groups(study)
    groups[("ff", study.HIGH)] = group(study, -0.0006, frequency=extracted / 0.848)
    assert judged(study, groups, enable_time=1e-6)["prescaler_ceiling"]["verdict"] == verdict


@pytest.mark.parametrize("count, verdict", [(4094.9, "pass"), (4095.1, "miss")])
def test_counter_width_at_its_limit(study, count, verdict):
    groups = passing_groups(study)
    groups[("ff", study.HIGH)] = group(study, -0.0006, frequency=1e9 / 0.848)
    assert judged(study, groups, enable_time=count * 1e-9)["counter_width"]["verdict"] == verdict


@pytest.mark.parametrize("name, samples, verdict", [
    ("op_low_sign_mc", [0.0005, 1e-7], "pass"), ("op_low_sign_mc", [1e-7, -1e-7, 0.0005], "miss"),
    ("op_high_sign_mc", [-0.0005, -1e-7], "pass"), ("op_high_sign_mc", [-1e-7, 1e-7], "miss")])
def test_mismatch_rows_at_their_limit(study, name, samples, verdict):
    supply = study.LOW if name == "op_low_sign_mc" else study.HIGH
    other = {study.LOW: [0.0005], study.HIGH: [-0.0005]}
    row = judged(study, mismatch={**other, supply: samples})[name]
    assert row["verdict"] == verdict


def test_mismatch_not_run_is_no_pass(study):
    rows = {entry["row"]: entry for entry in study.judge(passing_groups(study), 20e-6, 7e-6, None,
                                                         windows_of(study, ENABLE_TIME))}
    assert rows["op_low_sign_mc"]["verdict"] == "" and rows["op_low_sign_mc"]["where"] == "not run"


@pytest.mark.parametrize("order", ["ss weaker", "ff weaker"])
def test_weakest_corner_found_in_either_order(study, order):
    groups = passing_groups(study)
    weak, strong = ("ss", "ff") if order == "ss weaker" else ("ff", "ss")
    groups[(weak, study.HIGH)] = group(study, -0.00052, resolution=1.9)
    groups[(strong, study.HIGH)] = group(study, -0.00055, resolution=1.7)
    rows = judged(study, groups)
    assert rows["op_tempco"]["figure"] == pytest.approx(0.052)
    assert rows["op_tempco"]["where"] == f"{weak}, 1.2 V"
    assert rows["op_resolution"]["where"] == f"{weak}, 1.2 V"


def test_window_bounds(study):
    groups = passing_groups(study)
    groups[("ff", study.HIGH)] = group(study, -0.0006, frequency=1.2e9)
    rows = judged(study, groups, power=30e-6)
    assert rows["enable_time_max_counter"]["figure"] == pytest.approx(4095 / (1.2e9 * 0.848) * 1e6)
    assert rows["enable_time_max_energy"]["figure"] == pytest.approx(100e-12 / 30e-6 * 1e6)


# crossing supply

def test_crossing_supply_by_hand(study):
    assert study.crossing_supply([(1.0, -0.01), (0.9, 0.02), (1.1, -0.03)]) == pytest.approx(0.9 + 0.1 * 2 / 3)


@pytest.mark.parametrize("differences", [[(0.9, 0.01), (1.2, 0.02)], [(0.9, 0.01), (1.0, -0.01), (1.1, 0.01)]])
def test_no_or_two_crossings_refused(study, differences):
    with pytest.raises(ValueError, match="crossings"):
        study.crossing_supply(differences)


# logs and decks

def test_analysis_temperatures_read(study):
    log = "Doing analysis at TEMP = -55.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = 125.000000 and"
    assert study.analysis_temperatures(log) == [-55.0, 125.0]


def test_garbled_analysis_temperature_refused(study):
    with pytest.raises(ValueError, match="warm"):
        study.analysis_temperatures("Doing analysis at TEMP = warm and TNOM = 27\n")


def test_enable_stage_drawn_as_stacked_nand(study):
    stage = study.Stage(n_stack=2, p_stack=2, enable=True)
    lines = study.stage_subcircuit("stage1", stage).splitlines()
    assert lines[0] == ".subckt stage1 in out vdd vss enable"
    assert [line.split()[:5] for line in lines[1:-1]] == [
        ["xn1", "out", "in", "n1", "vss"], ["xn2", "n1", "enable", "vss", "vss"],
        ["xp1", "out", "in", "p1", "vdd"], ["xp2", "p1", "in", "vdd", "vdd"],
        ["xpe", "out", "enable", "vdd", "vdd"]]


def test_enable_stage_needs_a_stack(study):
    with pytest.raises(ValueError, match="stack of two"):
        study.stage_subcircuit("stage1", study.Stage(enable=True))


def test_ring_closes_its_loop(study):
    for name in (study.RECOMMENDED_BARE, study.RECOMMENDED):
        ring = study.RINGS[name]
        _, instances = study.ring_netlist(ring, supply=1.2)
        lines = [line for line in instances.splitlines() if line and line.split()[-1].startswith("stage")]
        assert ring.size % 2 == 1 and len(lines) == ring.size
        assert lines[0].split()[1:3] == ["n1", "n2"] and lines[-1].split()[1:3] == [f"n{ring.size}", "n1"]


@pytest.mark.parametrize("microns, label", [(0.13, "013"), (0.16, "016"), (0.165, "0165"), (0.35, "035")])
def test_size_label_keeps_thousandths(study, microns, label):
    assert study.size_label(microns) == label


def test_half_step_length_gets_a_name_of_its_own(study):
    names = [study.ring(9, 3, loads=study.SENSOR_LOADS, n_stack=2, p_stack=2, lp=lp).name for lp in (0.16, 0.165, 0.17)]
    assert len(set(names)) == 3 and "_lp0165_" in names[1]


def test_candidates_are_loaded_rings(study):
    assert study.RECOMMENDED in study.CANDIDATES
    for name in study.CANDIDATES:
        assert study.RINGS[name].loads == study.SENSOR_LOADS and study.RINGS[name].attempt == 9


def test_enable_time_scales_with_stage_count(study):
    assert study.RINGS[study.RECOMMENDED_BARE].windows == {0.9: pytest.approx(ENABLE_TIME),
                                                           1.2: pytest.approx(ENABLE_TIME)}
    assert study.RINGS[study.RECOMMENDED].windows == {0.9: pytest.approx(5.0e-6), 1.2: pytest.approx(3.0e-6)}
    for entry in study.RINGS.values():
        for supply in study.SUPPLIES:
            assert entry.enable_time(supply) == pytest.approx(entry.plan.enable_time(supply) * entry.size / 5)
        assert entry.plan is (study.PLAN_LOADED if entry.loads else study.PLAN_BARE)


def test_three_stage_ring_judged_at_three_fifths(study):
    ring = study.RINGS["stack22_wn023_wp035_ln013_lp016_n3_enable_loaded"]
    assert ring.windows == {0.9: pytest.approx(3.0e-6), 1.2: pytest.approx(1.8e-6)}


def test_window_of_an_unknown_setting_refused(study):
    with pytest.raises(ValueError, match="1.05 V"):
        study.PLAN_LOADED.enable_time(1.05)
    with pytest.raises(ValueError, match="0.9 V"):
        study.window_at({1.2: 3e-6}, 0.9)


# loads

def test_loads_drawn_on_their_nodes(study):
    ring = study.RINGS[study.RECOMMENDED]
    subcircuits, instances = study.ring_netlist(ring, supply=1.2)
    lines = {line.split()[0]: line.split() for line in instances.splitlines() if line}
    assert lines["vcount"][1:] == ["vcount", "0", "1.2"]

    # the tap on the third stage's output, x3 driving n4, and three inverters on the counter pin
    assert lines["x3"][1:3] == ["n3", "n4"]
    assert lines["xtap1"][1:] == ["n4", "tap1", "vcount", "vss", "tapfirst"]
    assert lines["xtap2"][1:] == ["tap1", "tap2", "vcount", "vss", "tapnext"]
    assert lines["xtap3"][1:] == ["tap2", "tapout", "vcount", "vss", "tapnext"]
    assert [name for name in lines if name.startswith("xtap")] == ["xtap1", "xtap2", "xtap3"]
    assert sum(fields.count("n4") for fields in lines.values()) == 3

    # gate loads with drain, source and bulk on their own rail
    gates = {name: fields for name, fields in lines.items() if name.startswith("xgate")}
    assert sorted(gates) == ["xgate1n", "xgate1p", "xgate2n", "xgate2p"]
    assert gates["xgate1n"][1:6] == ["vss", "n1", "vss", "vss", "sg13_lv_nmos"]
    assert gates["xgate1p"][1:6] == ["vdd", "n1", "vdd", "vdd", "sg13_lv_pmos"]
    assert (gates["xgate1n"][6], gates["xgate1p"][6], gates["xgate2n"][6], gates["xgate2p"][6]) == (
        "w=0.15u", "w=0.3u", "w=0.3u", "w=0.3u")
    assert ".subckt tapfirst in out vdd vss" in subcircuits and ".subckt tapnext in out vdd vss" in subcircuits
    first = subcircuits.split(".subckt tapfirst")[1].split(".ends")[0]
    assert "w=0.15u l=0.13u" in first and "w=0.3u l=0.13u" in first
    following = subcircuits.split(".subckt tapnext")[1].split(".ends")[0]
    assert "w=0.3u l=0.13u" in following and "w=0.6u l=0.13u" in following


def test_every_loaded_ring_taps_its_third_stage(study):
    for ring in study.RINGS.values():
        if ring.loads is None:
            continue
        _, instances = study.ring_netlist(ring, supply=0.9)
        lines = {line.split()[0]: line.split() for line in instances.splitlines() if line}
        third = lines["x3"][2]
        assert lines["xtap1"][1] == third == ("n4" if ring.size == 5 else "n1")


def test_tap_past_the_ring_refused(study):
    ring = study.RINGS[study.RECOMMENDED]
    short = study.replace(ring, stages=ring.stages[:2])
    with pytest.raises(ValueError, match="no stage 3"):
        study.ring_netlist(short, supply=1.2)


def test_gate_loads_as_inverters(study):
    ring = study.RINGS[study.RECOMMENDED]
    inverters = study.replace(ring, loads=study.replace(ring.loads, tied=False))
    _, instances = study.ring_netlist(inverters, supply=0.9)
    lines = {line.split()[0]: line.split() for line in instances.splitlines() if line}
    assert lines["xgate1n"][1:5] == ["gate1", "n1", "vss", "vss"]
    assert lines["xgate1p"][1:5] == ["gate1", "n1", "vdd", "vdd"]


def test_tap_alone_has_no_gate_loads(study):
    rings = study.load_check_rings()
    _, instances = study.ring_netlist(rings["tap"], supply=1.2)
    assert "xtap1" in instances and "xgate" not in instances
    _, instances = study.ring_netlist(rings["bare"], supply=1.2)
    assert "xtap1" not in instances and "vcount" not in instances


def test_loaded_ring_needs_a_counter_supply(study):
    with pytest.raises(ValueError, match="counter pin"):
        study.ring_netlist(study.RINGS[study.RECOMMENDED])


def test_loaded_deck_measures_the_counter_pin(study):
    ring = study.RINGS[study.RECOMMENDED]
    blocks = [study.sweep_block("ring", 25, 1e-9)]
    deck = study.ring_deck(ring, "tt", 1.2, blocks)
    assert "integ i(vcount)" in deck and "integ i(vdd)" in deck
    assert study.expected(blocks, True) == ("ring_frequency", "ring_power", "ring_count_power")
    assert "vcount" not in study.ring_deck(study.RINGS[study.RECOMMENDED_BARE], "tt", 1.2, blocks)


# attempt 9 rows

def loaded_judged(study, groups=None, fine=None, power=20e-6, power_low=7e-6, windows=None):
    groups = groups or passing_groups(study)
    fine = fine or passing_groups(study)
    windows = windows or {study.LOW: 5e-6, study.HIGH: 3e-6}
    rows = study.judge(groups, power, power_low, None, windows, plan=study.PLAN_LOADED, fine=fine)
    return {entry["row"]: entry for entry in rows}


@pytest.mark.parametrize("tempco, verdicts", [(0.000541, ("pass", "pass")), (0.000539, ("pass", "miss")),
                                              (0.000499, ("miss", "miss"))])
def test_fine_tempco_rows_at_their_limits(study, tempco, verdicts):
    fine = passing_groups(study)
    fine[("ss", study.HIGH)] = group(study, -tempco)
    rows = loaded_judged(study, fine=fine)
    assert (rows["op_tempco_fine"]["verdict"], rows["op_tempco_target"]["verdict"]) == verdicts
    assert rows["op_tempco_target"]["where"] == "ss, 1.2 V, 5 C steps"
    assert rows["op_tempco"]["verdict"] == "pass"


@pytest.mark.parametrize("order", ["fine weaker", "sweep weaker"])
def test_window_takes_the_fine_steps_when_weaker(study, order):
    groups, fine = passing_groups(study), passing_groups(study)
    weak, strong = (fine, groups) if order == "fine weaker" else (groups, fine)
    weak[("ff", study.LOW)] = dict(group(study, 0.0003), enable_time_min=4.5e-6)
    strong[("ff", study.LOW)] = dict(group(study, 0.0003), enable_time_min=4.2e-6)
    rows = loaded_judged(study, groups, fine)
    assert rows["enable_time_min_resolution_low"]["figure"] == pytest.approx(4.5)


def test_turn_over_on_fine_steps_fails_monotonic(study):
    fine = passing_groups(study)
    fine[("ff", study.HIGH)] = dict(group(study, -0.0006), sign="turns over")
    assert loaded_judged(study, fine=fine)["op_monotonic"]["verdict"] == "miss"


def test_fine_steps_missing_a_setting_refused(study):
    fine = {key: value for key, value in passing_groups(study).items() if key[1] == study.HIGH}
    with pytest.raises(ValueError, match="0.9 V"):
        loaded_judged(study, fine=fine)


@pytest.mark.parametrize("count, verdict", [(8190.9, "pass"), (8191.1, "miss")])
def test_thirteen_bit_counter_at_its_limit(study, count, verdict):
    groups = passing_groups(study)
    groups[("ff", study.HIGH)] = group(study, -0.0006, frequency=1e9 / 0.848)
    rows = loaded_judged(study, groups, windows={study.LOW: 5e-6, study.HIGH: count * 1e-9})
    assert rows["counter_width"]["verdict"] == verdict
    assert rows["counter_width"]["where"].startswith("ff, 1.2 V")


@pytest.mark.parametrize("energy, verdict", [(129.9e-12, "pass"), (130.1e-12, "miss")])
def test_ring_pin_energy_keeps_the_latch_budget(study, energy, verdict):
    row = loaded_judged(study, power=energy / 3e-6)["op_energy"]
    assert row["verdict"] == verdict and row["limit"] == "max 130"
    assert row["figure"] == pytest.approx(energy * 1e12)


@pytest.mark.parametrize("energy, verdict", [(129.9e-12, "pass"), (130.1e-12, "miss")])
def test_low_setting_energy_in_its_own_window(study, energy, verdict):
    rows = loaded_judged(study, power=20e-6, power_low=energy / 5e-6)
    assert (rows["op_energy_low"]["verdict"], rows["op_energy_low"]["limit"]) == (verdict, "max 130")
    assert rows["op_energy_low"]["figure"] == pytest.approx(energy * 1e12)
    assert rows["op_energy"]["figure"] == pytest.approx(20e-6 * 3e-6 * 1e12)
    assert rows["enable_time_max_energy_low"]["figure"] == pytest.approx(130e-12 / (energy / 5e-6) * 1e6)


@pytest.mark.parametrize("count, verdict", [(8190.9, "pass"), (8191.1, "miss")])
def test_low_setting_counter_in_its_own_window(study, count, verdict):
    groups = passing_groups(study)
    groups[("tt", study.LOW)] = group(study, 0.0006, frequency=count / (0.848 * 5e-6))
    rows = loaded_judged(study, groups)
    assert rows["counter_width_low"]["verdict"] == verdict
    assert rows["counter_width_low"]["where"].startswith("tt, 0.9 V")
    assert rows["counter_width"]["figure"] == pytest.approx(600e6 * 0.848 * 3e-6)


@pytest.mark.parametrize("order", ["tt faster", "ff faster"])
def test_fastest_corner_found_in_either_order_per_setting(study, order):
    groups = passing_groups(study)
    fast, slow = ("tt", "ff") if order == "tt faster" else ("ff", "tt")
    for supply, frequency in ((study.LOW, 700e6), (study.HIGH, 900e6)):
        sign = 1 if supply == study.LOW else -1
        groups[(fast, supply)] = group(study, sign * 0.0006, frequency=frequency)
        groups[(slow, supply)] = group(study, sign * 0.0006, frequency=frequency * 0.9)
    rows = loaded_judged(study, groups)
    assert rows["counter_width"]["figure"] == pytest.approx(900e6 * 0.848 * 3e-6)
    assert rows["counter_width_low"]["figure"] == pytest.approx(700e6 * 0.848 * 5e-6)
    assert rows["counter_width_low"]["where"].startswith(f"{fast}, 0.9 V")


@pytest.mark.parametrize("power_low", [None, "", 0.0, -1e-6, math.nan])
def test_missing_or_garbled_low_setting_power_refused(study, power_low):
    with pytest.raises(ValueError):
        loaded_judged(study, power_low=power_low)


def test_judge_needs_both_windows(study):
    with pytest.raises(ValueError, match="0.9 V"):
        loaded_judged(study, windows={study.HIGH: 3e-6})


def test_each_setting_resolved_in_its_own_window(study):
    rows = []
    for supply, sign in ((study.LOW, 1), (study.HIGH, -1)):
        frequencies = [600e6 * (1 + sign * 0.0005 * (temperature - 35)) for temperature in study.TEMPERATURES]
        rows += [dict(entry, ring="r", kind="sweep", corner="tt", supply_v=f"{supply:.2f}")
                 for entry in rows_of(frequencies, study.TEMPERATURES)]
    summaries = study.group_summaries(rows, "r", "sweep", {study.LOW: 5e-6, study.HIGH: 3e-6}, ("tt",))
    low, high = summaries[("tt", study.LOW)], summaries[("tt", study.HIGH)]
    assert low["resolution_c"] == pytest.approx(
        max(study.resolution(step["frequency_hz"], step["tempco"], 5e-6)
            for step in study.tempco_steps(study.group_points(rows[:10], study.TEMPERATURES))))
    assert high["resolution_c"] == pytest.approx(
        max(study.resolution(step["frequency_hz"], step["tempco"], 3e-6)
            for step in study.tempco_steps(study.group_points(rows[10:], study.TEMPERATURES))))
    with pytest.raises(ValueError, match="0.9 V"):
        study.group_summaries(rows, "r", "sweep", {study.HIGH: 3e-6}, ("tt",))


def sample_rows(study, ring, corner, supply, cold, hot, tempcos, frequency=600e6, kind="mismatch"):
    rows = []
    for seed, tempco in zip(study.MISMATCH_SEEDS, tempcos):
        low = frequency * (1 - tempco * (hot - cold) / 2)
        high = frequency * (1 + tempco * (hot - cold) / 2)
        for temperature, value in ((cold, low), (hot, high)):
            rows.append({"ring": ring, "kind": kind, "corner": corner, "supply_v": f"{supply:.2f}",
                         "temperature_c": str(temperature), "seed": str(seed), "frequency_hz": f"{value:.9e}"})
    return rows


def mismatch_rows(study, ring, ss_tempcos, ff_tempcos, fastest):
    rows = []
    points = [("ss", study.HIGH, 120, 125), ("ff", study.LOW, 75, 80), ("tt", study.LOW, 20, 25),
              ("tt", study.HIGH, 120, 125)]
    for corner, supply, cold, hot in points:
        tempcos = {"ss": ss_tempcos, "ff": ff_tempcos}.get(corner, [0.0005 if supply == study.LOW else -0.0005] * 30)
        rows += sample_rows(study, ring.name, corner, supply, cold, hot, tempcos)
        rows += [dict(entry, kind="session", seed="") for entry in
                 sample_rows(study, ring.name, corner, supply, cold, hot, tempcos[:1])]
    corner, supply, temperature = study.FASTEST_POINT
    rows += [{"ring": ring.name, "kind": "mismatch_fastest", "corner": corner, "supply_v": f"{supply:.2f}",
              "temperature_c": str(temperature), "seed": str(seed), "frequency_hz": f"{frequency:.9e}"}
             for seed, frequency in zip(study.MISMATCH_SEEDS, fastest)]
    return rows, points


def test_mismatch_figures_by_hand(study):
    ring = study.RINGS[study.RECOMMENDED]
    ss = [-0.00056 + 0.00001 * (index % 3 - 1) for index in range(30)]
    ff = [0.00025 + 0.00001 * (index % 2) for index in range(30)]
    fastest = [1.2e9] * 29 + [1.25e9]
    rows, points = mismatch_rows(study, ring, ss, ff, fastest)
    figures, signs = study.mismatch_figures(rows, ring, points)
    figures = {entry["row"]: entry for entry in figures}

    mean, sigma = study.spread([-100 * step for step in ss])
    assert figures["mc_ss_1.2v_mean"]["figure"] == pytest.approx(mean, rel=1e-9)
    assert figures["mc_ss_1.2v_sigma"]["figure"] == pytest.approx(sigma, rel=1e-6)
    assert figures["op_tempco_mc"]["figure"] == pytest.approx(mean - 3 * sigma, rel=1e-9)
    assert figures["mc_ss_1.2v_smallest"]["figure"] == pytest.approx(0.055, rel=1e-9)

    # resolution of each sample at ff, 0.9 V in the 5.0 us window, and the window its mean + 3 sigma needs
    resolutions = [study.resolution(600e6, tempco, 5e-6) for tempco in ff]
    mean, sigma = study.spread(resolutions)
    assert figures["op_resolution_low_mc"]["figure"] == pytest.approx(mean + 3 * sigma, rel=1e-9)
    assert figures["enable_time_min_resolution_low_mc"]["figure"] == pytest.approx(
        5e-6 * (mean + 3 * sigma) / 2 * 1e6, rel=1e-9)

    # the same at ss, 1.2 V in the 3.0 us window
    resolutions = [study.resolution(600e6, -tempco, 3e-6) for tempco in ss]
    mean, sigma = study.spread(resolutions)
    assert figures["op_resolution_mc"]["figure"] == pytest.approx(mean + 3 * sigma, rel=1e-9)
    assert figures["mc_resolution_largest"]["figure"] == pytest.approx(max(resolutions), rel=1e-9)
    assert figures["enable_time_min_resolution_mc"]["figure"] == pytest.approx(
        3e-6 * (mean + 3 * sigma) / 2 * 1e6, rel=1e-9)
    assert figures["counter_width_mc"]["figure"] == pytest.approx(1.25e9 * 0.848 * 3e-6)
    assert len(signs[study.LOW]) == len(signs[study.HIGH]) == 30

    # samples under the 1.2 V row are counted at 1.2 V only, since 0.9 V needs only the sign
    assert figures["mc_ss_1.2v_smallest"]["where"].endswith(", 0 below 0.05 %/C")
    assert "below" not in figures["mc_ff_0.9v_smallest"]["where"]


@pytest.mark.parametrize("weakest, below", [(0.000501, 0), (0.000499, 1)])
def test_samples_under_the_row_counted(study, weakest, below):
    ring = study.RINGS[study.RECOMMENDED]
    rows, points = mismatch_rows(study, ring, [-0.00056] * 29 + [-weakest], [0.00025] * 30, [1.2e9] * 30)
    figures = {entry["row"]: entry for entry in study.mismatch_figures(rows, ring, points)[0]}
    assert figures["mc_ss_1.2v_smallest"]["where"].endswith(f", {below} below 0.05 %/C")


@pytest.mark.parametrize("name, corner, enable_time", [("op_resolution_mc", "ss", 3e-6),
                                                       ("op_resolution_low_mc", "ff", 5e-6)])
@pytest.mark.parametrize("worst, verdict", [(1.999, "pass"), (2.001, "miss")])
def test_resolution_with_mismatch_at_its_limit(study, name, corner, enable_time, worst, verdict):
    # thirty equal samples have no sigma, so the mean is the judged figure
    tempco = 1 / (0.815 * 600e6 * enable_time * worst)
    ss = [-tempco if corner == "ss" else -0.00056] * 30
    ff = [tempco if corner == "ff" else 0.00025] * 30
    ring = study.RINGS[study.RECOMMENDED]
    rows, points = mismatch_rows(study, ring, ss, ff, [1.2e9] * 30)
    figures = {entry["row"]: entry for entry in study.mismatch_figures(rows, ring, points)[0]}
    assert figures[name]["verdict"] == verdict
    assert figures[name]["figure"] == pytest.approx(worst, rel=1e-4)


@pytest.mark.parametrize("worst_first", [True, False])
def test_largest_sample_resolution_found_in_either_order(study, worst_first):
    ring = study.RINGS[study.RECOMMENDED]
    ff = [0.00025] * 29 + [0.0002] if not worst_first else [0.0002] + [0.00025] * 29
    rows, points = mismatch_rows(study, ring, [-0.00056] * 30, ff, [1.2e9] * 30)
    figures = {entry["row"]: entry for entry in study.mismatch_figures(rows, ring, points)[0]}
    assert figures["mc_resolution_low_largest"]["figure"] == pytest.approx(study.resolution(600e6, 0.0002, 5e-6))


@pytest.mark.parametrize("fastest_last", [True, False])
def test_fastest_sample_found_in_either_order(study, fastest_last):
    ring = study.RINGS[study.RECOMMENDED]
    fastest = [1.2e9] * 29 + [1.25e9] if fastest_last else [1.25e9] + [1.2e9] * 29
    rows, points = mismatch_rows(study, ring, [-0.00056] * 30, [0.00025] * 30, fastest)
    figures = {entry["row"]: entry for entry in study.mismatch_figures(rows, ring, points)[0]}
    assert figures["enable_time_max_counter_mc"]["figure"] == pytest.approx(8191 / (1.25e9 * 0.848) * 1e6)


def test_mismatch_sample_missing_refused(study):
    ring = study.RINGS[study.RECOMMENDED]
    rows, points = mismatch_rows(study, ring, [-0.00056] * 30, [0.00025] * 30, [1.2e9] * 30)
    rows = [entry for entry in rows if not (entry["kind"] == "mismatch" and entry["seed"] == "7"
                                            and entry["corner"] == "ff" and entry["temperature_c"] == "80")]
    with pytest.raises(ValueError, match="no frequency at 80"):
        study.mismatch_figures(rows, ring, points)


def test_fastest_sample_missing_refused(study):
    ring = study.RINGS[study.RECOMMENDED]
    rows, points = mismatch_rows(study, ring, [-0.00056] * 30, [0.00025] * 30, [1.2e9] * 29)
    with pytest.raises(ValueError, match="29 samples"):
        study.mismatch_figures(rows, ring, points)


def test_spread_needs_two_samples(study):
    assert study.spread([1.0, 3.0]) == (2.0, pytest.approx(math.sqrt(2)))
    with pytest.raises(ValueError, match="two samples"):
        study.spread([1.0])


def test_mismatch_points_from_fine_steps(study):
    fine = {}
    for corner in study.CORNERS:
        for supply in study.SUPPLIES:
            fine[(corner, supply)] = dict(group(study, 0.0005 if supply == study.LOW else -0.0005),
                                          tempco_rd_min_step_c=22.5, tempco_nd_min_step_c=122.5,
                                          resolution_step_c=77.5)
    assert study.mismatch_points(fine) == [("ss", 1.2, 120, 125), ("ff", 0.9, 75, 80), ("tt", 0.9, 20, 25),
                                           ("tt", 1.2, 120, 125)]


def test_worst_resolution_step_found(study):
    temperatures = (70, 75, 80, 85)
    frequencies = [600e6, 600e6 * 1.0015, 600e6 * 1.0025, 600e6 * 1.004]
    summary = study.summarize(list(zip(temperatures, frequencies)), 4e-6)
    assert summary["resolution_step_c"] == 82.5 - 5


# the Enable window of each setting

WINDOWS = {0.9: 5.0e-6, 1.2: 3.0e-6}


def bounds(**changes):
    figures = {
        "enable_time_min_resolution": 1.57, "enable_time_min_resolution_mc": 1.63,
        "ktd_enable_time_min_resolution": 0.94, "enable_time_max_energy": 4.2, "enable_time_max_counter": 8.4,
        "enable_time_max_counter_mc": 8.2, "enable_time_min_resolution_low": 4.17,
        "enable_time_min_resolution_low_mc": 4.63, "enable_time_max_energy_low": 14.2,
        "enable_time_max_counter_low": 16.0, "ktd_enable_time_max_energy": 5.35, "ktd_enable_time_max_counter": 7.3,
    }
    figures.update(changes)
    return [{"row": name, "figure": value} for name, value in figures.items() if value is not None]


def window_rows(study, entries, windows=WINDOWS):
    return {entry["row"]: entry for entry in study.window(entries, windows)}


def test_each_setting_gets_its_own_window(study):
    rows = window_rows(study, bounds())
    assert (rows["enable_window_min"]["figure"], rows["enable_window_max"]["figure"]) == (1.63, 4.2)
    assert rows["enable_window_min"]["where"] == "1.2 V, enable_time_min_resolution_mc"
    assert rows["enable_window_max"]["where"] == "1.2 V, enable_time_max_energy"
    assert (rows["enable_window_min_low"]["figure"], rows["enable_window_max_low"]["figure"]) == (4.63, 5.35)
    assert rows["enable_window_min_low"]["where"] == "0.9 V, enable_time_min_resolution_low_mc"
    assert rows["enable_window_max_low"]["where"] == "0.9 V, ktd_enable_time_max_energy"
    assert rows["enable_time_in_window"]["figure"] == pytest.approx(3.0)
    assert rows["enable_time_in_window_low"]["figure"] == pytest.approx(5.0)
    assert rows["enable_time_in_window"]["verdict"] == rows["enable_time_in_window_low"]["verdict"] == "pass"


@pytest.mark.parametrize("order", ["mismatch first", "mismatch last"])
def test_window_takes_the_largest_lower_bound(study, order):
    entries = bounds(enable_time_min_resolution=1.7, ktd_enable_time_min_resolution=1.8)
    if order == "mismatch last":
        entries.reverse()
    rows = window_rows(study, entries)
    assert rows["enable_window_min"]["figure"] == 1.8
    assert rows["enable_window_min"]["where"] == "1.2 V, ktd_enable_time_min_resolution"


@pytest.mark.parametrize("order", ["energy first", "energy last"])
def test_window_takes_the_least_upper_bound(study, order):
    entries = bounds(enable_time_max_energy_low=5.1, ktd_enable_time_max_energy=5.2)
    if order == "energy last":
        entries.reverse()
    rows = window_rows(study, entries)
    assert rows["enable_window_max_low"]["figure"] == 5.1
    assert rows["enable_window_max_low"]["where"] == "0.9 V, enable_time_max_energy_low"


@pytest.mark.parametrize("supply, enable_time, verdict", [
    (1.2, 1.629, "miss"), (1.2, 1.631, "pass"), (1.2, 4.199, "pass"), (1.2, 4.201, "miss"),
    (0.9, 4.629, "miss"), (0.9, 4.631, "pass"), (0.9, 5.349, "pass"), (0.9, 5.351, "miss")])
def test_enable_time_at_the_window_edges(study, supply, enable_time, verdict):
    windows = dict(WINDOWS)
    windows[supply] = enable_time * 1e-6
    rows = window_rows(study, bounds(), windows)
    name, other = (("enable_time_in_window", "enable_time_in_window_low") if supply == 1.2
                   else ("enable_time_in_window_low", "enable_time_in_window"))
    assert rows[name]["verdict"] == verdict
    assert rows[other]["verdict"] == "pass"


def test_empty_window_is_a_miss(study):
    rows = window_rows(study, bounds(enable_time_min_resolution_low_mc=5.5))
    assert rows["enable_time_in_window_low"]["verdict"] == "miss"
    assert rows["enable_window_min_low"]["figure"] > rows["enable_window_max_low"]["figure"]


def test_unbounded_lower_bound_is_a_miss(study):
    rows = window_rows(study, bounds(enable_time_min_resolution=math.inf))
    assert rows["enable_time_in_window"]["verdict"] == "miss"


@pytest.mark.parametrize("name", ["ktd_enable_time_min_resolution", "enable_time_min_resolution_mc",
                                  "ktd_enable_time_max_energy", "enable_time_max_counter_low"])
def test_window_without_a_bound_refused(study, name):
    with pytest.raises(ValueError, match=name):
        study.window(bounds(**{name: None}), WINDOWS)


@pytest.mark.parametrize("figure", ["", "4.2", None, math.nan, True])
def test_garbled_bound_refused(study, figure):
    entries = bounds()
    entries[3] = dict(entries[3], figure=figure)
    with pytest.raises(ValueError, match="enable_time_max_energy"):
        study.window(entries, WINDOWS)


def test_twice_given_bound_refused(study):
    with pytest.raises(ValueError, match="twice"):
        study.window(bounds() + bounds()[:1], WINDOWS)


def test_window_bounds_from_the_plan(study):
    high, low = study.WINDOW_BOUNDS[1.2], study.WINDOW_BOUNDS[0.9]
    assert set(high[0]) == {"enable_time_min_resolution", "enable_time_min_resolution_mc",
                            "ktd_enable_time_min_resolution"}
    assert set(high[1]) == {"enable_time_max_energy", "enable_time_max_counter", "enable_time_max_counter_mc"}
    assert set(low[0]) == {"enable_time_min_resolution_low", "enable_time_min_resolution_low_mc"}
    assert set(low[1]) == {"enable_time_max_energy_low", "enable_time_max_counter_low", "ktd_enable_time_max_energy",
                           "ktd_enable_time_max_counter"}


# the KTD ring in both windows

def ktd_rows(study, power=20e-6, frequency=500e6):
    rows = []
    for corner in study.CORNERS:
        frequencies = [frequency * (1 - 0.001 * (temperature + 55) / 20) for temperature in study.TEMPERATURES]
        for entry in rows_of(frequencies, study.TEMPERATURES):
            rows.append(dict(entry, ring="ktd", kind="sweep", corner=corner, supply_v="1.20", power_w=f"{power:.6e}"))
    return rows


def test_ktd_resolution_in_the_short_window_and_energy_in_the_long(study):
    rows = {entry["row"]: entry for entry in study.ktd_figures(ktd_rows(study), WINDOWS)}
    steps = study.tempco_steps(study.group_points(ktd_rows(study)[:10], study.TEMPERATURES))
    assert rows["ktd_resolution"]["figure"] == pytest.approx(
        max(study.resolution(step["frequency_hz"], step["tempco"], 3e-6) for step in steps))
    assert rows["ktd_energy"]["figure"] == pytest.approx(20e-6 * 5e-6 * 1e12)
    assert rows["ktd_counter_width"]["figure"] == pytest.approx(500e6 * 0.848 * 5e-6)
    assert rows["ktd_enable_time_max_energy"]["figure"] == pytest.approx(130e-12 / 20e-6 * 1e6)


@pytest.mark.parametrize("energy, verdict", [(129.9e-12, "pass"), (130.1e-12, "miss")])
def test_ktd_energy_on_its_pin_budget(study, energy, verdict):
    rows = {entry["row"]: entry for entry in study.ktd_figures(ktd_rows(study, power=energy / 5e-6), WINDOWS)}
    assert (rows["ktd_energy"]["verdict"], rows["ktd_energy"]["limit"]) == (verdict, "max 130")


@pytest.mark.parametrize("count, verdict", [(4094.9, "pass"), (4095.1, "miss")])
def test_ktd_counter_in_the_long_window(study, count, verdict):
    rows = {entry["row"]: entry for entry in
            study.ktd_figures(ktd_rows(study, frequency=count / (0.848 * 5e-6)), WINDOWS)}
    assert rows["ktd_counter_width"]["verdict"] == verdict


def test_ktd_without_the_short_window_refused(study):
    with pytest.raises(ValueError, match="1.2 V"):
        study.ktd_figures(ktd_rows(study), {0.9: 5e-6})


# the largest power of a setting

@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_largest_power_found_in_either_order(study, order):
    rows = [{"ring": "r", "kind": "sweep", "corner": corner, "supply_v": "0.90", "temperature_c": "-55",
             "power_w": power} for corner, power in (("tt", "7e-6"), ("ff", "9e-6"), ("ss", "5e-6"))]
    if order == "largest last":
        rows.reverse()
    power, largest = study.largest_power(rows, "r", "sweep", 0.9)
    assert (power, largest["corner"]) == (9e-6, "ff")


def test_largest_power_of_a_missing_setting_refused(study):
    rows = [{"ring": "r", "kind": "sweep", "corner": "tt", "supply_v": "1.20", "temperature_c": "-55",
             "power_w": "9e-6"}]
    with pytest.raises(ValueError, match="no runs at 0.9 V"):
        study.largest_power(rows, "r", "sweep", 0.9)


@pytest.mark.parametrize("power", ["", "high", "nan"])
def test_garbled_power_refused(study, power):
    rows = [{"ring": "r", "kind": "sweep", "corner": "tt", "supply_v": "0.90", "temperature_c": "-55",
             "power_w": power}]
    with pytest.raises(ValueError, match="power"):
        study.largest_power(rows, "r", "sweep", 0.9)


# the measurement check's edge count

@pytest.fixture(scope="module")
def check(study):
    # The check imports the study script by its own module name, so lend it this one while it loads.
    saved = sys.modules.get("run_study")
    sys.modules["run_study"] = study
    try:
        spec = importlib.util.spec_from_file_location("op_ring_check", SCRIPT.with_name("check_measurement.py"))
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        if saved is None:
            del sys.modules["run_study"]
        else:
            sys.modules["run_study"] = saved
    return module


def test_rising_edges_counted_inside_the_window(check, tmp_path):
    path = tmp_path / "window.txt"
    samples = [(0, 0), (1, 1.2), (2, 0), (3, 1.2), (4, 0), (5, 1.2), (6, 0)]
    path.write_text("".join(f"{time:g}e-9 {voltage:g}\n" for time, voltage in samples))
    assert check.rising_edges(path, 0.6, 0, 7e-9) == 3
    assert check.rising_edges(path, 0.6, 2e-9, 4e-9) == 1


@pytest.mark.parametrize("line", ["1e-9", "1e-9 0.6 0.7", "1e-9 high"])
def test_garbled_waveform_line_refused(check, tmp_path, line):
    path = tmp_path / "window.txt"
    path.write_text(f"0 0\n{line}\n2e-9 1.2\n")
    with pytest.raises(ValueError):
        check.rising_edges(path, 0.6, 0, 3e-9)


# the measurement check's repeated mismatch draws

def repeat_rows(study, frequencies=(500e6, 501e6)):
    rows = []
    for corner, supply in (("ss", 1.2), ("ff", 0.9)):
        for seed in (1, 2, 3):
            for temperature, frequency in zip((120, 125), frequencies):
                rows.append({"ring": study.RECOMMENDED, "kind": "mismatch", "corner": corner,
                             "supply_v": f"{supply:.2f}", "temperature_c": str(temperature), "seed": str(seed),
                             "frequency_hz": f"{frequency:.7e}", "step_s": "4e-12", "stop_s": "2.9e-08"})
    return rows


@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_repeated_draw_within_the_tolerance(check, study, offset, passes):
    samples = check.repeated_samples(repeat_rows(study))
    reruns = [(500e6, 501e6)] * 5 + [(500e6, 501e6 * (1 + offset))]
    if passes:
        assert check.repeat_difference(samples, reruns) == pytest.approx(abs(offset), rel=1e-3)
    else:
        with pytest.raises(ValueError, match="does not repeat"):
            check.repeat_difference(samples, reruns)


def test_repeated_samples_read_cold_then_hot(check, study):
    rows = repeat_rows(study)
    rows.reverse()
    samples = check.repeated_samples(rows)
    assert [sample[:3] for sample in samples] == [("ss", 1.2, 1), ("ss", 1.2, 2), ("ss", 1.2, 3),
                                                  ("ff", 0.9, 1), ("ff", 0.9, 2), ("ff", 0.9, 3)]
    assert all(sample[3]["temperature_c"] == "120" and sample[4]["temperature_c"] == "125" for sample in samples)


def test_missing_study_sample_refused(check, study):
    rows = [row for row in repeat_rows(study) if not (row["corner"] == "ff" and row["seed"] == "2")]
    with pytest.raises(ValueError, match="0 mismatch rows at ff, 0.9 V, seed 2"):
        check.repeated_samples(rows)


@pytest.mark.parametrize("reruns", [[(500e6, 501e6)] * 5, [(500e6, 501e6)] * 5 + [(500e6,)],
                                    [(500e6, 501e6)] * 5 + [(500e6, "fast")]])
def test_missing_or_garbled_rerun_refused(check, study, reruns):
    samples = check.repeated_samples(repeat_rows(study))
    with pytest.raises(ValueError):
        check.repeat_difference(samples, reruns)


def test_repeat_decks_carry_their_seeds(check, study):
    jobs = check.repeat_jobs(check.repeated_samples(repeat_rows(study)))
    assert [job.seed for job in jobs] == [1, 2, 3, 1, 2, 3]
    assert "mos_ss_mismatch" in jobs[0].deck and "mos_ff_mismatch" in jobs[3].deck
    assert ".temp 120" in jobs[0].deck and "option temp=125" in jobs[0].deck
    assert jobs[0].expect == ("cold_frequency", "cold_power", "cold_count_power",
                              "hot_frequency", "hot_power", "hot_count_power")



# workers

def test_workers_default_to_the_cores_of_the_process(study):
    assert study.parse([]).workers == len(os.sched_getaffinity(0))
    assert study.parse(["--workers", "3"]).workers == 3


@pytest.mark.parametrize("count", ["0", "-2"])
def test_no_workers_refused(study, capsys, count):
    with pytest.raises(SystemExit) as error:
        study.parse(["--workers", count])
    assert error.value.code == 2
    assert "--workers: must be a whole number of 1 or more" in capsys.readouterr().err


def test_check_workers_default_and_refusal(check, capsys):
    assert check.parse([]).workers == len(os.sched_getaffinity(0))
    with pytest.raises(SystemExit):
        check.parse(["--workers", "0"])
    assert "--workers: must be a whole number of 1 or more" in capsys.readouterr().err


# the subset's row against the committed one

def test_subset_takes_no_selection(study):
    with pytest.raises(SystemExit):
        study.parse(["--subset", "--parts", "sweep"])


def made_row(study):
    _, row = committed_row(study.STUDY / "summary.csv", study.subset_key())
    return dict(row)


def test_subset_row_equal_to_the_committed_row_passes(study):
    passed, lines = study.subset_verdict(made_row(study))
    assert passed
    assert lines == ["row equals the committed row in all 7 compared fields"]


@pytest.mark.parametrize("field, value", [("figure", "-0.05407"), ("unit", "%"),
                                          ("where", "sign -, weakest step at 95 C, resolution 0.847 C, "
                                                    "f 859.5 to 970.8 MHz")])
def test_subset_row_with_a_changed_field_fails(study, field, value):
    passed, lines = study.subset_verdict(dict(made_row(study), **{field: value}))
    assert not passed
    assert lines[0].startswith(f"{field}: made {value!r}, committed ")


def test_subset_row_missing_from_the_table_fails(study, tmp_path):
    table = tmp_path / "summary.csv"
    name, corner, supply = study.SUBSET
    lines = (study.STUDY / "summary.csv").read_text().splitlines(keepends=True)
    table.write_text("".join(line for line in lines if not line.startswith(f"{name},group_{corner}_")))
    passed, report = study.subset_verdict(made_row(study), table)
    assert not passed
    assert f"0 rows with ring {name}, row group_ss_1.2v, not 1" in report[0]


@pytest.mark.parametrize("garble", ["cut", "empty", "binary", "missing"])
def test_subset_against_a_garbled_table_fails(study, tmp_path, garble):
    table = tmp_path / "summary.csv"
    name = study.SUBSET[0]
    text = (study.STUDY / "summary.csv").read_text()
    start = text.index(f"{name},group_ss_1.2v,")
    texts = {"cut": text[:start + 60] + "\n", "empty": "", "binary": "\x00\x9f\x12\n"}
    if garble in texts:
        table.write_text(texts[garble], encoding="latin-1")
    passed, report = study.subset_verdict(made_row(study), table)
    assert not passed
    assert report[0].startswith(f"no committed row to compare with: {table}")
