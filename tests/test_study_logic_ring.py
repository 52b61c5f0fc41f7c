import importlib.util
import os
from pathlib import Path

import pytest

from maads.spice import Result
from maads.subset import committed_row

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "study" / "logic_ring" / "run_study.py"
GRID = (-55, -35, -15, 5, 25, 45, 65, 85, 105, 125)


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("run_study_logic_ring", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows_of(frequencies, temperatures=GRID, supply="0.900"):
    return [{"ring": "inv", "corner": "tt", "supply_v": supply, "temperature_c": temperature,
             "kind": "run", "frequency_hz": f"{frequency:.9e}", "cpu_s": "1.0"}
            for temperature, frequency in zip(temperatures, frequencies)]


def series(start, ratios):
    frequencies = [start]
    for ratio in ratios:
        frequencies.append(frequencies[-1] * ratio)
    return frequencies


def sweep_rows(differences, supplies=None):
    # cold frequency 1 GHz, hot frequency set so that (hot - cold) / mean is the difference
    supplies = supplies or [0.700 + 0.025 * index for index in range(len(differences))]
    rows = []
    for supply, difference in zip(supplies, differences):
        hot = 1e9 * (2 + difference) / (2 - difference)
        rows += [{"supply_v": f"{supply:.3f}", "temperature_c": -55, "frequency_hz": "1e9"},
                 {"supply_v": f"{supply:.3f}", "temperature_c": 125, "frequency_hz": f"{hot:.12e}"}]
    return rows


def test_tempco_and_sign_by_hand(study):
    steps = study.step_tempcos([(25, 600e6), (45, 606e6)])
    assert steps == [(35, pytest.approx((606e6 - 600e6) / (603e6 * 20)))]
    assert study.sign_over_range(steps) == "+"
    steps = study.step_tempcos([(45, 594e6), (25, 600e6)])
    assert steps[0][1] == pytest.approx(-6e6 / (597e6 * 20))
    assert study.sign_over_range(steps) == "-"


def test_summary_of_full_grid(study):
    summary = study.summarize(rows_of(series(700e6, [1.002] * 9)))
    assert summary["sign"] == "+"
    assert summary["frequency_25c_hz"] == f"{700e6 * 1.002 ** 4:.4e}"
    assert float(summary["tempco_weakest_pct_per_c"]) == pytest.approx(0.2 / 1.001 / 20, rel=1e-3)


@pytest.mark.parametrize("order", ["weakest first", "weakest last"])
def test_weakest_and_strongest_in_either_order(study, order):
    ratios = [0.999] + [0.99] * 7 + [0.98]
    if order == "weakest last":
        ratios.reverse()
    summary = study.summarize(rows_of(series(1.2e9, ratios)))
    assert summary["sign"] == "-"
    assert float(summary["weakest_step_c"]) == (-45 if order == "weakest first" else 115)
    assert float(summary["strongest_step_c"]) == (115 if order == "weakest first" else -45)
    assert float(summary["tempco_weakest_pct_per_c"]) < 0


def test_turn_over(study):
    summary = study.summarize(rows_of(series(1e9, [1.001] * 4 + [0.999] * 5)))
    assert summary["sign"] == "turns over"


def test_flat_step_is_not_monotonic(study):
    summary = study.summarize(rows_of(series(1e9, [1.001] * 4 + [1.0] + [1.001] * 4)))
    assert summary["sign"] == "turns over"


def test_missing_temperature_refused(study):
    rows = rows_of(series(1e9, [1.001] * 9))
    del rows[3]
    with pytest.raises(ValueError, match="no run at 5 C"):
        study.summarize(rows)


def test_repeated_temperature_refused(study):
    rows = rows_of(series(1e9, [1.001] * 9))
    with pytest.raises(ValueError):
        study.summarize(rows + rows[:1])


def test_garbled_frequency_refused(study):
    rows = rows_of(series(1e9, [1.001] * 9))
    rows[2]["frequency_hz"] = "failed"
    with pytest.raises(ValueError):
        study.summarize(rows)


def test_mixed_groups_refused(study):
    rows = rows_of(series(1e9, [1.001] * 9))
    rows[0]["supply_v"] = "1.200"
    with pytest.raises(ValueError, match="one ring, corner and supply"):
        study.summarize(rows)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("rd_below", [True, False])
def test_crossing_from_either_order(study, reverse, rd_below):
    # zero a quarter of the way from 0.900 V to 0.925 V
    differences = [0.12, 0.08, 0.04, 0.01, -0.03, -0.07]
    if not rd_below:
        differences = [-value for value in differences]
    rows = sweep_rows(differences, [0.825, 0.850, 0.875, 0.900, 0.925, 0.950])
    if reverse:
        rows.reverse()
    found = study.crossing(rows)
    assert found["crossing_supply_v"] == pytest.approx(0.90625, abs=1e-6)
    assert found["supply_below_v"] == pytest.approx(0.900)
    assert found["supply_above_v"] == pytest.approx(0.925)
    assert (found["difference_below"] > 0) == rd_below


def test_crossing_on_a_sweep_point(study):
    found = study.crossing(sweep_rows([0.05, 0.0, -0.05]))
    assert found["crossing_supply_v"] == pytest.approx(0.725)


def test_crossing_just_inside_sweep(study):
    found = study.crossing(sweep_rows([0.09, 0.06, 0.03, 0.001, -0.0001]))
    assert 0.775 < found["crossing_supply_v"] < 0.800
    assert found["crossing_supply_v"] == pytest.approx(0.775 + 0.025 * 0.001 / 0.0011, abs=1e-6)


def test_crossing_just_outside_sweep_refused(study):
    with pytest.raises(ValueError, match="no crossing from 0.700 to 0.800 V; the ring is RD"):
        study.crossing(sweep_rows([0.09, 0.06, 0.03, 0.001, 0.0001]))


def test_no_crossing_refused(study):
    with pytest.raises(ValueError, match="no crossing.*ND at every supply"):
        study.crossing(sweep_rows([-0.01, -0.02, -0.03]))


def test_two_crossings_refused(study):
    with pytest.raises(ValueError, match="2 crossings"):
        study.crossing(sweep_rows([0.02, -0.01, 0.01, 0.03]))


def test_crossing_missing_temperature_refused(study):
    rows = sweep_rows([0.02, 0.01, -0.01])
    del rows[3]
    with pytest.raises(ValueError, match="no run at 0.725 V and 125 C"):
        study.crossing(rows)


def test_crossing_repeated_run_refused(study):
    rows = sweep_rows([0.02, 0.01, -0.01])
    with pytest.raises(ValueError, match="two runs"):
        study.crossing(rows + rows[:1])


def test_crossing_needs_two_supplies(study):
    with pytest.raises(ValueError, match="two supplies"):
        study.crossing(sweep_rows([0.0]))


LIBRARY = """.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 CLK D Q Q_N RESET_B VDD VSS
.ends
"""


def test_pin_order_read_from_library(study):
    assert study.pin_order("sg13g2_nand2_1", LIBRARY) == ["Y", "A", "B", "VDD", "VSS"]
    with pytest.raises(ValueError, match="no subcircuit sg13g2_nor2_1"):
        study.pin_order("sg13g2_nor2_1", LIBRARY)


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_1"])
def test_ring_has_fanout_of_one(study, cell):
    pins = study.pin_order(cell, LIBRARY)
    lines = study.ring_lines(cell, pins, 15).splitlines()
    assert len(lines) == 15
    outputs = [line.split()[1 + pins.index("Y")] for line in lines]
    inputs = [{line.split()[1 + index] for index, pin in enumerate(pins) if pin in ("A", "B")}
              for line in lines]
    assert len(set(outputs)) == 15
    assert all(len(nets) == 1 for nets in inputs)
    assert sorted(nets.pop() for nets in inputs) == sorted(outputs)
    assert lines[0].split()[1 + pins.index("A")] == "n1"
    assert lines[-1].split()[1 + pins.index("Y")] == "n1"


@pytest.mark.parametrize("stages", [14, 1])
def test_ring_needs_odd_stage_count(study, stages):
    with pytest.raises(ValueError, match="odd stage count"):
        study.ring_lines("sg13g2_inv_1", ["Y", "A", "VDD", "VSS"], stages)


def test_ring_refuses_unknown_pin(study):
    with pytest.raises(ValueError, match="RESET_B"):
        study.ring_lines("sg13g2_dfrbp_1", ["Y", "A", "RESET_B", "VDD", "VSS"], 15)


def test_frequency_from_edges(study):
    result = Result(Path("run"), {"edge_first": 1e-9, "edge_last": 11e-9}, 1.0)
    assert study.frequency_of(result, (6, 16)) == pytest.approx(1e9)


def test_edges_out_of_order_refused(study):
    result = Result(Path("run"), {"edge_first": 11e-9, "edge_last": 1e-9}, 1.0)
    with pytest.raises(ValueError, match="out of order"):
        study.frequency_of(result, (6, 16))


def test_subset_writes_under_build(study):
    full = (list(study.CELLS), study.CORNERS, study.SUPPLIES, study.SWEEP_SUPPLIES)
    assert study.output_folder(*full) == ROOT / "study" / "logic_ring"
    assert study.output_folder(full[0], ["tt"], *full[2:]) == ROOT / "build" / "study" / "logic_ring"
    assert study.output_folder(["inv"], *full[1:]) == ROOT / "build" / "study" / "logic_ring"
    assert study.output_folder(*full[:3], full[3][:-1]) == ROOT / "build" / "study" / "logic_ring"


def test_sweep_holds_both_settings(study):
    assert study.SWEEP_SUPPLIES[0] == 0.7 and study.SWEEP_SUPPLIES[-1] == 1.25
    assert 0.9 in study.SWEEP_SUPPLIES and 1.2 in study.SWEEP_SUPPLIES


def test_workers_default_to_the_cores_of_the_process(study):
    assert study.parse([]).workers == len(os.sched_getaffinity(0))
    assert study.parse(["--workers", "3"]).workers == 3


@pytest.mark.parametrize("count", ["0", "-2"])
def test_no_workers_refused(study, capsys, count):
    with pytest.raises(SystemExit) as error:
        study.parse(["--workers", count])
    assert error.value.code == 2
    assert "--workers: must be a whole number of 1 or more" in capsys.readouterr().err


def test_subset_takes_no_selection(study):
    with pytest.raises(SystemExit):
        study.parse(["--subset", "--corners", "ss"])


# the subset's row against the committed one

def made_row(study):
    _, row = committed_row(study.STUDY / "summary.csv", study.subset_key())
    return dict(row, cpu_s="61.2", run_folder="build/study/logic_ring/subset/inv_tt/0.900v")


def test_subset_row_equal_to_the_committed_row_passes(study):
    passed, lines = study.subset_verdict(made_row(study))
    assert passed
    assert lines == ["row equals the committed row in all 11 compared fields, cpu_s and run_folder not compared"]


@pytest.mark.parametrize("field, value", [("frequency_25c_hz", "6.1309e+08"), ("tempco_weakest_pct_per_c", "+0.0889"),
                                          ("sign", "turns over"), ("runs", "10")])
def test_subset_row_with_a_changed_field_fails(study, field, value):
    passed, lines = study.subset_verdict(dict(made_row(study), **{field: value}))
    assert not passed
    assert lines[0].startswith(f"{field}: made {value!r}, committed ")


def test_subset_row_missing_from_the_table_fails(study, tmp_path):
    table = tmp_path / "summary.csv"
    lines = (study.STUDY / "summary.csv").read_text().splitlines(keepends=True)
    table.write_text("".join(line for line in lines if not line.startswith("inv,sg13g2_inv_1,tt,0.900,")))
    passed, report = study.subset_verdict(made_row(study), table)
    assert not passed
    assert "0 rows with ring inv, corner tt, supply_v 0.900, not 1" in report[0]


@pytest.mark.parametrize("garble", ["cut", "empty", "binary", "missing"])
def test_subset_against_a_garbled_table_fails(study, tmp_path, garble):
    table = tmp_path / "summary.csv"
    text = (study.STUDY / "summary.csv").read_text()
    start = text.index("inv,sg13g2_inv_1,tt,0.900,")
    texts = {"cut": text[:start + 40] + "\n", "empty": "", "binary": "\x00\x9f\x12\n"}
    if garble in texts:
        table.write_text(texts[garble], encoding="latin-1")
    passed, report = study.subset_verdict(made_row(study), table)
    assert not passed
    assert report[0].startswith(f"no committed row to compare with: {table}")


@pytest.fixture(scope="module")
def check():
    spec = importlib.util.spec_from_file_location("check_logic_ring", SCRIPT.parent / "check_measurement.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_chain_has_fanout_of_one(check):
    lines = check.chain_lines("sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"], 8).splitlines()
    assert lines[0] == "x1 n1 n0 n0 vdd vss sg13g2_nand2_1"
    assert lines[4] == "x5 n5 n4 n4 vdd vss sg13g2_nand2_1"
    assert len(lines) == 8


@pytest.mark.parametrize("figure, passed", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_check_limit_on_both_sides(check, figure, passed):
    assert check.agrees(figure, 1.0, 0.03) is passed


def test_check_workers_default_and_refusal(check, capsys):
    assert check.parse([]).workers == len(os.sched_getaffinity(0))
    with pytest.raises(SystemExit):
        check.parse(["--workers", "0"])
    assert "--workers: must be a whole number of 1 or more" in capsys.readouterr().err
