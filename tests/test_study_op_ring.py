import importlib.util
import math
import sys
from pathlib import Path

import pytest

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


def judged(study, groups=None, power=20e-6, mismatch=None, enable_time=ENABLE_TIME):
    mismatch = mismatch or {study.LOW: [0.0005, 0.0006], study.HIGH: [-0.0006, -0.0007]}
    rows = study.judge(groups or passing_groups(study), power, mismatch, enable_time)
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
        study.judge(groups, 20e-6, None, ENABLE_TIME)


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
    rows = {entry["row"]: entry for entry in study.judge(passing_groups(study), 20e-6, None, ENABLE_TIME)}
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
    ring = study.RINGS[study.RECOMMENDED]
    _, instances = study.ring_netlist(ring)
    lines = instances.splitlines()
    assert ring.size % 2 == 1 and len(lines) == ring.size
    assert lines[0].split()[1:3] == ["n1", "n2"] and lines[-1].split()[1:3] == [f"n{ring.size}", "n1"]


def test_enable_time_scales_with_stage_count(study):
    ring = study.RINGS[study.RECOMMENDED]
    assert ring.enable_time == pytest.approx(ENABLE_TIME)
    assert all(entry.enable_time == pytest.approx(ENABLE_TIME * entry.size / 5) for entry in study.RINGS.values())
