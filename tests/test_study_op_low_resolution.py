import importlib.util
import math
import os
import sys
from pathlib import Path

import pytest

from maads.spice import Result
from maads.subset import committed_row

SCRIPT = Path(__file__).resolve().parents[1] / "study" / "op_low_resolution" / "run_study.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("run_study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows_of(frequencies, temperatures=(-55, -35, -15, 5, 25)):
    return [{"length_um": "0.16", "corner": "tt", "supply_v": "0.9", "temperature_c": temperature,
             "frequency_hz": f"{frequency:.7e}", "cpu_s": "1.0",
             "run": f"build/study/op_low_resolution/l0.16_tt_0.9v/t{temperature}"}
            for temperature, frequency in zip(temperatures, frequencies)]


def test_resolution_by_hand(study):
    # 600 MHz rising 0.06 %/C over 20 C, so 1/(f T_EN tc) is about 2.5 C per count
    low = 600e6
    high = low * (1 + 0.0006 * 20)
    summary = study.summarize(rows_of([low, high], (5, 25)), 0.0)
    middle = 0.5 * (low + high)
    tempco = (high - low) / (middle * 20)
    assert float(summary["resolution_max_c"]) == pytest.approx(1 / (middle * 1.1e-6 * tempco), rel=1e-3)
    assert summary["sign"] == "+"


@pytest.mark.parametrize("order", ["weakest first", "weakest last"])
def test_weakest_step_found_in_either_order(study, order):
    ratios = [1.001, 1.01, 1.01, 1.01] if order == "weakest first" else [1.01, 1.01, 1.01, 1.001]
    frequencies = [500e6]
    for ratio in ratios:
        frequencies.append(frequencies[-1] * ratio)
    summary = study.summarize(rows_of(frequencies), 0.0)
    expected = -45 if order == "weakest first" else 15
    assert float(summary["weakest_step_c"]) == expected
    assert float(summary["resolution_max_c"]) > 5 * float(summary["resolution_min_c"])


def test_turn_over_is_unbounded(study):
    summary = study.summarize(rows_of([500e6, 501e6, 502e6, 501e6, 500e6]), 0.0)
    assert summary["monotonic"] == 0
    assert math.isinf(float(summary["resolution_max_c"]))


def test_flat_step_is_unbounded(study):
    summary = study.summarize(rows_of([500e6, 501e6, 501e6, 502e6, 503e6]), 0.0)
    assert math.isinf(float(summary["resolution_max_c"]))


def test_missing_25c_point_rejected(study):
    with pytest.raises(ValueError):
        study.summarize(rows_of([500e6, 501e6, 502e6], (-55, -35, -15)), 0.0)


def test_frequency_from_edges(study):
    result = Result(Path("run"), {"edge_first": 1e-9, "edge_last": 11e-9}, 1.0)
    assert study.frequency(result, 10) == pytest.approx(1e9)


def test_edges_out_of_order_rejected(study):
    result = Result(Path("run"), {"edge_first": 11e-9, "edge_last": 1e-9}, 1.0)
    with pytest.raises(RuntimeError, match="out of order"):
        study.frequency(result, 10)


def test_run_folders_under_build(study):
    assert study.RUNS.relative_to(Path(__file__).resolve().parents[1]) == Path("build/study/op_low_resolution")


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
        study.parse(["--subset", "--lengths", "0.13"])


@pytest.fixture(scope="module")
def check(study):
    # The check imports the study script by its own module name, so lend it this one while it loads.
    saved = sys.modules.get("run_study")
    sys.modules["run_study"] = study
    try:
        spec = importlib.util.spec_from_file_location("op_low_resolution_check",
                                                      SCRIPT.with_name("check_measurement.py"))
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        if saved is None:
            del sys.modules["run_study"]
        else:
            sys.modules["run_study"] = saved
    return module


def test_check_workers_default_and_refusal(check, capsys):
    assert check.parse([]).workers == len(os.sched_getaffinity(0))
    with pytest.raises(SystemExit):
        check.parse(["--workers", "0"])
    assert "--workers: must be a whole number of 1 or more" in capsys.readouterr().err


# the subset's row against the committed one

def made_row(study):
    _, row = committed_row(study.STUDY / "summary.csv", study.subset_key())
    return dict(row, cpu_s="52.3", run_folder="build/study/op_low_resolution/subset/l0.16_tt_0.9v")


def test_subset_row_equal_to_the_committed_row_passes(study):
    passed, lines = study.subset_verdict(made_row(study))
    assert passed
    assert lines == ["row equals the committed row in all 12 compared fields, cpu_s and run_folder not compared"]


@pytest.mark.parametrize("field, value", [("frequency_25c_hz", "6.0195e+08"), ("resolution_max_c", "6.962"),
                                          ("monotonic", "0"), ("runs", "10")])
def test_subset_row_with_a_changed_field_fails(study, field, value):
    passed, lines = study.subset_verdict(dict(made_row(study), **{field: value}))
    assert not passed
    assert lines[0].startswith(f"{field}: made {value!r}, committed ")


def test_subset_row_missing_from_the_table_fails(study, tmp_path):
    table = tmp_path / "summary.csv"
    lines = (study.STUDY / "summary.csv").read_text().splitlines(keepends=True)
    table.write_text("".join(line for line in lines if not line.startswith("0.16,tt,0.9,")))
    passed, report = study.subset_verdict(made_row(study), table)
    assert not passed
    assert "0 rows with length_um 0.16, corner tt, supply_v 0.9, not 1" in report[0]


@pytest.mark.parametrize("garble", ["cut", "empty", "binary", "missing"])
def test_subset_against_a_garbled_table_fails(study, tmp_path, garble):
    table = tmp_path / "summary.csv"
    text = (study.STUDY / "summary.csv").read_text()
    start = text.index("0.16,tt,0.9,")
    texts = {"cut": text[:start + 30] + "\n", "empty": "", "binary": "\x00\x9f\x12\n"}
    if garble in texts:
        table.write_text(texts[garble], encoding="latin-1")
    passed, report = study.subset_verdict(made_row(study), table)
    assert not passed
    assert report[0].startswith(f"no committed row to compare with: {table}")
