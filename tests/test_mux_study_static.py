import importlib.util
import sys
from pathlib import Path

import pytest

from maads.stress import StressError

SCRIPT = Path(__file__).resolve().parents[1] / "study" / "mux_gate_drive" / "run_static.py"
RUN = "build/study/mux_gate_drive/static/test"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("mux_gate_drive_static", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def devices(study):
    return study.devices_of(study.ATTEMPTS[1])


# sample times after each case's start, the first where the edge ends and the third where the window opens
OFFSETS = (10e-9, 20e-9, 50e-9, 150e-9)


def offset(case):
    return round(case.output - case.input, 6)


def made_up(cases, output, spike=None, stop=None, lift=None):
    # spike adds a current at one offset of every case, and lift adds volts to SELB in the cases it names
    samples = []
    for index, case in enumerate(cases):
        samples.append((case.start, cases[max(index - 1, 0)], None))
        samples += [(case.start + delay, case, delay) for delay in OFFSETS]
    samples.append((cases[-1].start + 250e-9, cases[-1], None))

    waves = {name: [] for name in ("time", "sel", "in", "out", "vdd", "xdut.selb", "xdut.seld", "i(vout)", "i(vdd)")}
    for time, case, delay in samples:
        if stop is not None and time > stop:
            break
        current = output(case) + (spike[1] if spike is not None and delay == spike[0] else 0.0)
        selb = 1.2 - case.select + (lift(case) if lift is not None else 0.0)
        levels = {"time": time, "sel": case.select, "in": case.input, "out": case.output, "vdd": 1.2,
                  "xdut.selb": selb, "xdut.seld": case.select, "i(vout)": current, "i(vdd)": -10e-9}
        for name, value in levels.items():
            waves[name].append(value)
    return waves


def leak_then_ron(first, second, ohms=1000.0):
    """leakage of first in the order out 0 V, in 1.2 V and of second in the other, then a flat Ron"""
    def output(case):
        if case.kind == "ron":
            return -offset(case) / ohms
        return first if case.output == 0 else second
    return output


def measured_at(study, waves, devices, corner="ss", temperature=-55):
    return study.measure(waves, study.schedule(), devices, corner, temperature, RUN)


# schedule and arithmetic

def test_schedule_sweeps_in_20_mv_steps_after_both_orders(study):
    cases = study.schedule()
    leaks = [case for case in cases if case.kind == "leak"]
    rons = [case for case in cases if case.kind == "ron"]
    assert [(case.output, case.input) for case in leaks] == [(0.0, 1.2), (1.2, 0.0)]
    assert len(rons) == 61
    assert rons[0].input == 0.0 and rons[-1].input == 1.2
    assert all(offset(case) == 0.01 for case in rons)
    assert cases[2].window == pytest.approx((2 * 250e-9 + 50e-9, 3 * 250e-9))


def test_window_mean_by_hand(study):
    # a ramp from 0 to 1 over 0 to 1 s averages 0.45 over 0.2 to 0.7 s, between sample times
    times, values = [0.0, 0.5, 1.0], [0.0, 0.5, 1.0]
    assert study.window_mean(times, values, 0.2, 0.7) == pytest.approx(0.45)


def test_first_50_ns_after_a_step_is_ignored(study, devices):
    cases = study.schedule()
    found = measured_at(study, made_up(cases, leak_then_ron(0.5e-9, -0.5e-9), spike=(20e-9, 1e-3)), devices)
    assert study.largest(found["leak"]).value == pytest.approx(0.5e-9)
    assert study.largest(found["ron"]).value == pytest.approx(1000.0)


def test_a_disturbance_inside_the_window_is_averaged(study, devices):
    cases = study.schedule()
    found = measured_at(study, made_up(cases, leak_then_ron(0.5e-9, -0.5e-9), spike=(150e-9, 1e-9)), devices)
    # the sample at 150 ns is flanked by 50 and 250 ns, so the triangle adds 1 nA 200 ns / 2 over 200 ns
    assert study.largest(found["leak"]).value == pytest.approx(1.0e-9)


# limits

@pytest.mark.parametrize("ohms, verdict", [(2001.0, "miss"), (1999.0, "pass")])
def test_ron_either_side_of_2000_ohm(study, devices, ohms, verdict):
    found = measured_at(study, made_up(study.schedule(), leak_then_ron(0.1e-9, -0.1e-9, ohms)), devices)
    point = study.largest(found["ron"])
    assert point.value == pytest.approx(ohms)
    entry = study.row(study.ATTEMPTS[0], "ron", point, "Ohm", 1, study.RON_LIMIT)
    assert (entry["figure"], entry["verdict"]) == (f"{ohms:.4g}", verdict)


@pytest.mark.parametrize("amperes, verdict", [(1.001e-9, "miss"), (0.999e-9, "pass")])
def test_leakage_either_side_of_1_na(study, devices, amperes, verdict):
    found = measured_at(study, made_up(study.schedule(), leak_then_ron(amperes, -0.2e-9)), devices, "ff", 125)
    point = study.largest(found["leak"])
    entry = study.row(study.ATTEMPTS[0], "mux_leak", point, "nA", 1e9, study.LEAK_LIMIT * 1e9)
    assert (entry["figure"], entry["verdict"]) == (f"{amperes * 1e9:.4g}", verdict)


# largest and where

@pytest.mark.parametrize("first, second, order", [
    (0.4e-9, -0.7e-9, "off, out 1.2 V, in 0 V"),
    (0.9e-9, -0.3e-9, "off, out 0 V, in 1.2 V"),
])
def test_leakage_picks_the_larger_order(study, devices, first, second, order):
    found = measured_at(study, made_up(study.schedule(), leak_then_ron(first, second)), devices, "ff", 125)
    point = study.largest(found["leak"])
    assert point.value == pytest.approx(max(abs(first), abs(second)))
    assert point.input == order


def test_ron_picks_the_largest_input(study, devices):
    def output(case):
        if case.kind == "leak":
            return 0.1e-9
        return -0.01 / (3000.0 if case.input == 0.6 else 1500.0 + case.input * 100)
    found = measured_at(study, made_up(study.schedule(), output), devices)
    point = study.largest(found["ron"])
    assert point.value == pytest.approx(3000.0)
    assert point.input == "on, in 0.60 V"


def test_summary_names_the_worst_corner_temperature_and_run(study, devices):
    measured = {}
    for corner, temperature in study.POINTS:
        ohms = {("ss", -55): 1900.0, ("ff", 125): 300.0}.get((corner, temperature), 800.0)
        # the cold leakage is larger still, and the row must leave it out
        amperes = {("ff", 125): -3e-9, ("tt", 125): 0.8e-9, ("ss", -55): 5e-9}.get((corner, temperature), 0.1e-9)
        waves = made_up(study.schedule(), leak_then_ron(0.05e-9, amperes, ohms))
        measured[(corner, temperature)] = study.measure(waves, study.schedule(), devices, corner, temperature,
                                                        f"{RUN}/{corner}_{temperature}")
    rows = {entry["row"]: entry for entry in study.summarize(study.ATTEMPTS[1], measured)}
    assert (rows["mux_ron"]["figure"], rows["mux_ron"]["corner"], rows["mux_ron"]["temperature_c"]) == \
        ("1900", "ss", -55)
    assert rows["mux_ron"]["verdict"] == "pass"
    assert (rows["mux_leak"]["figure"], rows["mux_leak"]["corner"], rows["mux_leak"]["input"]) == \
        ("3", "ff", "off, out 1.2 V, in 0 V")
    assert rows["mux_leak"]["run"] == f"{RUN}/ff_125"
    assert rows["settling_time"]["figure"] == "not applicable"


# stress

def test_stress_reads_the_leakage_part_only(study, devices):
    # the Ron sweep holds the output 10 mV above 1.2 V, which the leakage part never does
    found = measured_at(study, made_up(study.schedule(), leak_then_ron(0.1e-9, -0.1e-9)), devices)
    assert found["forward"][0].value == pytest.approx(0.0)
    assert found["stress"][0].value == pytest.approx(1.2)


def test_stress_finds_a_forward_bias_in_the_leakage_part(study, devices):
    def lift(case):
        return 0.003 if case.kind == "leak" and case.output == 1.2 else 0.0
    waves = made_up(study.schedule(), leak_then_ron(0.1e-9, -0.1e-9), lift=lift)
    point = measured_at(study, waves, devices)["forward"][0]
    assert point.value == pytest.approx(0.003)
    assert point.input == "off, out 1.2 V, in 0 V"
    assert "drain-bulk" in point.where


# failures

def test_missing_output_current_fails(study, devices):
    waves = made_up(study.schedule(), leak_then_ron(0.1e-9, -0.1e-9))
    del waves["i(vout)"]
    with pytest.raises(study.MeasurementError, match="no i\\(vout\\)"):
        measured_at(study, waves, devices)


def test_waves_that_stop_early_fail(study, devices):
    cases = study.schedule()
    waves = made_up(cases, leak_then_ron(0.1e-9, -0.1e-9), stop=cases[-1].start + 100e-9)
    with pytest.raises(study.MeasurementError, match="do not cover"):
        measured_at(study, waves, devices)


def test_channel_that_does_not_conduct_fails(study, devices):
    def output(case):
        if case.kind == "ron" and case.input == 0.6:
            return 1e-9
        return leak_then_ron(0.2e-9, -0.2e-9)(case)
    with pytest.raises(study.MeasurementError, match="does not conduct"):
        measured_at(study, made_up(study.schedule(), output), devices)


def test_garbled_wave_file_fails(study, devices, tmp_path):
    cases = study.schedule()
    waves = made_up(cases, leak_then_ron(0.1e-9, -0.1e-9))
    names = list(waves)
    lines = [" ".join(names)] + [" ".join(f"{waves[name][index]:.8e}" for name in names)
                                 for index in range(len(waves["time"]))]
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    found = study.measure_run(path, cases, devices, "tt", 27, RUN)
    assert study.largest(found["ron"]).value == pytest.approx(1000.0)

    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StressError, match="not numeric"):
        study.measure_run(path, cases, devices, "tt", 27, RUN)

    path.write_text("")
    with pytest.raises(StressError, match="empty"):
        study.measure_run(path, cases, devices, "tt", 27, RUN)
