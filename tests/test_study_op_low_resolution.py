import importlib.util
import math
from pathlib import Path

import pytest

from maads.spice import Result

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
