import re
from math import cos, exp, log, pi
from pathlib import Path

import pytest

from maads import mux, stress
from maads.mux import Case, MuxError
from maads.stress import StressError

CASES = Path(__file__).parent / "cases" / "mux"
NETLIST = Path(__file__).parents[1] / "netlist" / "test_mux.spice"
VDD = 1.2
SCHEDULE = mux.plan(VDD)
WAVES = {net: wave for net, wave in SCHEDULE.waves.values()}
INPUTS = {"ktd": "in_ktd", "op": "in_op"}
OTHER = {"ktd": "op", "op": "ktd"}

# limits of the rows mux_ron and mux_leak
RON_MAX = 2000.0
LEAK_MAX = 1e-9

# the made-up runs sample every 1 ns and the clock rises at 4.5 ns and every 10 ns after
CLOCK_PERIOD = 10
EDGES = [(CLOCK_PERIOD * index + 4.5) * 1e-9 for index in range(int(SCHEDULE.stop) // CLOCK_PERIOD)]
BASE_OHMS = 1000.0

# A peak is held for 10 mV either side of its level, 15 ns of the ramp, so that the clock period read for the
# peak's step lies on it and the periods of the steps 20 mV away do not.
PLATEAU = 0.01


def level_of(wave, time):
    for (first_time, first_level), (last_time, last_level) in zip(wave.points, wave.points[1:]):
        if first_time <= time <= last_time:
            return first_level + (time - first_time) / (last_time - first_time) * (last_level - first_level)
    return wave.points[-1][1]


def settling(final):
    def level(time):
        if time < mux.POWER_UP:
            return 0.0
        return final * (1 - exp(-(time - mux.POWER_UP) / 100))
    return level


def peaked(peaks):
    def ron(channel, level):
        if channel in peaks and abs(level - peaks[channel][1]) <= PLATEAU:
            return peaks[channel][0]
        return BASE_OHMS
    return ron


def channel_current(time, ron, schedule=SCHEDULE):
    # the level of the nearest ramp, held before and after it
    def distance(pair):
        segment = pair[1]
        return max(segment.start - time, time - segment.end, 0.0)

    pairs = [(channel, segment) for channel, segments in schedule.ramps.items() for segment in segments]
    channel, segment = min(pairs, key=distance)
    share = min(max((time - segment.start) / (segment.end - segment.start), 0.0), 1.0)
    level = segment.low + share * (segment.high - segment.low)
    return segment.sign * mux.OFFSET / ron(channel, level)


def output_current(time, ron, leak, disabled_leak, schedule=SCHEDULE):
    for case in schedule.leaks:
        if case.start - mux.LEAK_WAIT <= time <= case.end:
            return leak(case.name)

    # with EN low the output carries the currents of both channels
    for case in schedule.disabled:
        if case.start - mux.LEAK_WAIT <= time <= case.end:
            return -sum(disabled_leak(case.name, channel) for channel in INPUTS)
    return channel_current(time, ron, schedule)


def input_current(time, channel, leak, schedule=SCHEDULE):
    for case in schedule.disabled:
        if case.start - mux.LEAK_WAIT <= time <= case.end:
            return leak(case.name, channel)
    return 0.0


def clock(stop):
    def level(time):
        if stop is not None and time >= stop:
            return 0.0
        return VDD if time % CLOCK_PERIOD >= CLOCK_PERIOD / 2 else 0.0
    return level


def run_waves(ron=peaked({}), leak=lambda name: 0.1e-9, vpos=settling(1.6), vneg=settling(-0.4),
              disabled_leak=lambda name, channel: -0.05e-9, clock_stop=None, schedule=SCHEDULE):
    times = range(int(schedule.stop) + 1)
    ticking = clock(clock_stop)
    return {
        "time": [time * 1e-9 for time in times],
        "i(vout)": [output_current(time, ron, leak, disabled_leak, schedule) for time in times],
        "i(vdd)": [-20e-6 for _ in times],
        "i(vink)": [input_current(time, "ktd", disabled_leak, schedule) for time in times],
        "i(vino)": [input_current(time, "op", disabled_leak, schedule) for time in times],
        mux.CLOCK: [ticking(time) for time in times],
        "xdut.vpos": [vpos(time) for time in times],
        "xdut.vneg": [vneg(time) for time in times],
    }


# schedule

def test_no_wave_steps_twice_at_one_time():
    for name, (_, wave) in SCHEDULE.waves.items():
        fields = wave.text().split()
        times = [float(field.removesuffix("n")) for field in fields[::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name


@pytest.mark.parametrize("channel", ["ktd", "op"])
def test_ramps_sweep_the_input_with_the_output_10_mv_above_then_below(channel):
    low, high = SCHEDULE.ramps[channel]
    assert (low.low, low.high, high.low, high.high) == pytest.approx((0.0, 0.6, 0.6, 1.2))

    # the output source delivers the current while above the input, so i(vout) is negative
    assert (low.sign, high.sign) == (-1.0, 1.0)

    for segment, above in ((low, 0.01), (high, -0.01)):
        for share in (0.0, 0.25, 0.5, 0.75, 1.0):
            time = segment.start + share * (segment.end - segment.start)
            level = segment.low + share * (segment.high - segment.low)
            assert level_of(WAVES[INPUTS[channel]], time) == pytest.approx(level)
            assert level_of(WAVES["out"], time) - level == pytest.approx(above)


def test_vdd_ramps_up_while_en_is_low_and_no_pin_lies_above_it():
    supply = WAVES["vdd"]
    assert supply.points[0] == (0.0, 0.0)
    assert supply.points[-1] == (mux.POWER_UP, VDD)
    for time in range(0, mux.POWER_UP + 1, 5):
        assert level_of(WAVES["en"], time) == level_of(WAVES["sel"], time) == 0
        assert level_of(WAVES["in_ktd"], time) == level_of(WAVES["in_op"], time) == 0
        assert level_of(WAVES["out"], time) <= mux.OFFSET
    assert mux.POWER_UP < mux.EN_RISE < SCHEDULE.settled - mux.LEVEL_WINDOW


def test_leakage_cases_put_output_and_off_input_at_opposite_rails():
    found = set()
    for case in SCHEDULE.leaks:
        off = case.name.split("_")[0]
        on = OTHER[off]
        for time in (case.start, (case.start + case.end) / 2):
            out = level_of(WAVES["out"], time)
            assert level_of(WAVES[INPUTS[on]], time) == out
            assert level_of(WAVES["sel"], time) == level_of(WAVES["sel"], SCHEDULE.ramps[on][0].start)
            found.add((off, out, level_of(WAVES[INPUTS[off]], time)))
    assert len(SCHEDULE.leaks) == 4
    assert found == {(channel, out, VDD - out) for channel in ("ktd", "op") for out in (0.0, VDD)}


def test_no_change_of_sel_comes_between_a_channel_sweep_and_the_leakage_cases_after_it():
    edges = [time for time, _ in WAVES["sel"].points[1::2]]
    for case in SCHEDULE.leaks:
        on = OTHER[case.name.split("_")[0]]
        assert not any(SCHEDULE.ramps[on][0].start < edge < case.end for edge in edges), case.name


def test_en_low_cases_put_both_inputs_at_the_rail_opposite_the_output():
    found = set()
    for case in SCHEDULE.disabled:
        for time in (case.start, (case.start + case.end) / 2):
            out = level_of(WAVES["out"], time)
            assert level_of(WAVES["en"], time) == 0
            assert level_of(WAVES["in_ktd"], time) == level_of(WAVES["in_op"], time) == VDD - out
            found.add(out)
    assert len(SCHEDULE.disabled) == 2
    assert found == {0.0, VDD}


def test_en_low_cases_wait_for_the_levels_after_en_falls():
    fallen = max(time for time, level in WAVES["en"].points if level == VDD) + mux.EDGE
    first = SCHEDULE.disabled[0]
    assert first.start - fallen == mux.EN_WAIT + mux.LEAK_WAIT
    assert first.start > SCHEDULE.leaks[-1].end


def test_leakage_and_level_windows_lie_inside_the_run():
    windows = [(SCHEDULE.settled - mux.LEVEL_WINDOW, SCHEDULE.settled)]
    windows += [(case.start, case.end) for case in SCHEDULE.leaks + SCHEDULE.disabled]
    for start, end in windows:
        assert mux.EN_RISE < start < end <= SCHEDULE.stop


MEASURING_WINDOWS = {"level": (SCHEDULE.settled - mux.LEVEL_WINDOW, SCHEDULE.settled),
                     "en_low_level": (SCHEDULE.disabled[0].start - mux.LEVEL_WINDOW, SCHEDULE.disabled[0].start)}
MEASURING_WINDOWS.update({case.name: (case.start, case.end) for case in SCHEDULE.leaks + SCHEDULE.disabled})


@pytest.mark.parametrize("window", ["level", "ktd_off_out_0", "ktd_off_out_1.2", "op_off_out_0", "op_off_out_1.2",
                                    "en_low_level", "en_low_out_0", "en_low_out_1.2"])
def test_no_wave_moves_inside_a_measuring_window(window):
    start, end = MEASURING_WINDOWS[window]
    for net, wave in WAVES.items():
        levels = {level_of(wave, start), level_of(wave, end)}
        levels |= {level for time, level in wave.points if start <= time <= end}
        assert len(levels) == 1, net


SHORT = mux.plan(VDD, leakage=False)
SHORT_WAVES = {net: wave for net, wave in SHORT.waves.values()}


def test_without_leakage_the_run_keeps_the_ron_sweep_and_ends_with_sel_and_en_falling():
    assert SHORT.ramps["ktd"] == SCHEDULE.ramps["ktd"] and SHORT.settled == SCHEDULE.settled
    assert SHORT.leaks == () and SHORT.disabled == ()
    end = SHORT.ramps["ktd"][1].end
    for net in ("vdd", "in_ktd", "in_op", "out", "en", "sel"):
        for time in range(0, int(end) + 1, 5):
            assert level_of(SHORT_WAVES[net], time) == level_of(WAVES[net], time), (net, time)

    # the op channel's sweep follows the ktd channel's at once
    assert SHORT.ramps["op"][0].start - SHORT.ramps["ktd"][1].end == 2 * mux.HOLD
    end = SHORT.ramps["op"][1].end
    sel_fall = max(time for time, level in SHORT_WAVES["sel"].points if level == VDD) + mux.EDGE
    en_fall = max(time for time, level in SHORT_WAVES["en"].points if level == VDD) + mux.EDGE
    assert end < sel_fall and en_fall - sel_fall == mux.EVENT_HOLD == SHORT.stop - en_fall
    assert SHORT.stop < SCHEDULE.stop


def short_run_waves():
    return run_waves(schedule=SHORT)


def test_measure_without_leakage_gives_ron_and_levels_only():
    figures, channel, case = mux.measure(short_run_waves(), VDD, leakage=False)
    assert figures["ron_max_ohm"] == pytest.approx(BASE_OHMS)
    assert figures["vpos_v"] == pytest.approx(1.6, abs=1e-4)
    assert case is None
    assert not any(name.startswith("leak") or "en_low" in name for name in figures)


def test_measure_with_leakage_on_a_run_without_it_fails():
    with pytest.raises(MuxError):
        mux.measure(short_run_waves(), VDD)


@pytest.mark.parametrize("temperature, leakage", [("125", True), ("27", False), ("-55", False), ("124.9", False)])
def test_the_leakage_cases_run_at_the_row_temperature_alone(monkeypatch, tmp_path, temperature, leakage):
    seen = {}

    def fake_simulate(folder, corner, header, netlist, vdd, probes, leakage):
        seen["leakage"] = leakage
        raise mux.MuxError("stopped after the choice")

    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", str(NETLIST)), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", temperature)):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(mux, "simulate", fake_simulate)
    assert mux.main([]) == 1
    assert seen["leakage"] is leakage


# crossings, means and periods

def test_rising_interpolates_upward_crossings_only():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.2, 1.2, 0.0, 0.6, 1.2]
    assert mux.rising(times, values, 0.6) == [pytest.approx(0.5), pytest.approx(4.0)]


def test_a_window_without_a_clock_edge_is_read_whole():
    assert mux.clocked_or_whole([1.0, 2.0, 6.0], 2.5, 5.5) == (2.5, 5.5)
    assert mux.clocked_or_whole([1.0, 2.0, 3.0, 4.0], 1.5, 3.5) == (2.0, 3.0)
    with pytest.raises(MuxError, match="no whole clock period"):
        mux.clocked_or_whole([1.0, 3.0, 6.0], 2.5, 5.5)


@pytest.mark.parametrize("start, end", [(0.5, 3.5), (1.2, 1.8), (0.0, 4.0), (1.0, 3.0)])
def test_mean_is_exact_for_a_linear_signal(start, end):
    times = [0.0, 1.0, 3.0, 4.0]
    values = [1.0 + 2.0 * time for time in times]
    assert mux.mean(times, values, start, end) == pytest.approx(1.0 + (start + end))


def test_mean_follows_the_samples_inside_the_window():
    # a triangle of 2 wide and 2 high inside a window of 2.5
    assert mux.mean([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 2.0, 0.0], 0.5, 3.0) == pytest.approx(0.8)


@pytest.mark.parametrize("start, end, message", [
    (-0.5, 2.0, "outside"),
    (1.0, 4.5, "outside"),
    (2.0, 2.0, "empty"),
    (3.0, 1.0, "empty"),
])
def test_mean_over_a_window_outside_the_waves_or_empty_fails(start, end, message):
    with pytest.raises(MuxError, match=message):
        mux.mean([0.0, 1.0, 3.0, 4.0], [0.0, 1.0, 3.0, 4.0], start, end)


def test_whole_periods_take_the_first_and_last_edge_inside():
    edges = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert mux.whole_periods(edges, 1.5, 4.2) == (2.0, 4.0)
    assert mux.whole_periods(edges, 2.0, 4.0) == (2.0, 4.0)


@pytest.mark.parametrize("edges", [[], [3.0], [1.0, 3.0, 5.0]])
def test_fewer_than_two_edges_in_the_window_fail(edges):
    with pytest.raises(MuxError, match="no whole clock period"):
        mux.whole_periods(edges, 1.5, 4.5)


@pytest.mark.parametrize("time, period", [(12.0, (10.0, 20.0)), (26.0, (20.0, 30.0)), (35.0, (20.0, 30.0))])
def test_period_around_takes_the_period_nearest_the_time(time, period):
    assert mux.period_around([0.0, 10.0, 20.0, 30.0], time) == period


def test_period_around_a_time_far_from_the_clock_fails():
    with pytest.raises(MuxError, match="no clock period lies around"):
        mux.period_around([0.0, 10.0, 20.0, 30.0], 45.0)
    with pytest.raises(MuxError, match="no whole period"):
        mux.period_around([10.0], 10.0)


# Ron and leakage

@pytest.mark.parametrize("channel, level", [("ktd", 0.3), ("op", 0.9)])
@pytest.mark.parametrize("peak", [2001.0, 1999.0])
def test_ron_sweep_finds_the_peak_and_its_level(channel, level, peak):
    waves = run_waves(ron=peaked({channel: (peak, level)}))
    ohms, at = max(mux.ron_sweep(waves, EDGES, SCHEDULE.ramps[channel]))
    assert ohms == pytest.approx(peak, rel=1e-9)
    assert (ohms > RON_MAX) == (peak > RON_MAX)
    assert at == pytest.approx(level)


def test_channel_current_of_the_wrong_sign_fails():
    waves = run_waves(ron=lambda channel, level: -BASE_OHMS)
    with pytest.raises(MuxError, match="no current through the channel at 0.00 V"):
        mux.ron_sweep(waves, EDGES, SCHEDULE.ramps["ktd"])


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("constant", [1.001e-9, 0.999e-9])
def test_leakage_is_the_constant_under_a_ripple_of_the_clock(constant, sign):
    # 100 nA of ripple on a 7 ns clock, of which the 150 ns window holds no whole number of periods
    times = [index * 1e-9 for index in range(300)]
    current = [sign * constant + 100e-9 * cos(2 * pi * index / 7) for index in range(300)]
    edges = [index * 7e-9 for index in range(43)]
    found = mux.off_leakage({"time": times, "i(vout)": current}, edges, Case("test", 100, 250))
    assert found == pytest.approx(constant, rel=1e-6)
    assert (found > LEAK_MAX) == (constant > LEAK_MAX)


# whole run

def test_measure_reads_levels_supply_settling_and_clock():
    figures, _, _ = mux.measure(run_waves(), VDD)
    assert figures["vpos_v"] == pytest.approx(1.6, abs=1e-4)
    assert figures["vneg_v"] == pytest.approx(-0.4, abs=1e-4)
    assert figures["supply_ua"] == pytest.approx(20.0)
    assert figures["period_ns"] == pytest.approx(CLOCK_PERIOD)
    assert figures["ron_max_ohm"] == pytest.approx(BASE_OHMS)
    assert figures["leak_max_na"] == pytest.approx(0.1)
    assert figures["leak_en_low_na"] == pytest.approx(0.05)
    assert figures["leak_en_low_output_na"] == pytest.approx(0.1)
    assert figures["vpos_en_low_v"] == pytest.approx(1.6, abs=1e-4)
    assert figures["vneg_en_low_v"] == pytest.approx(-0.4, abs=1e-4)

    # vpos comes within 10 mV of 1.6 V 100 ln 160 ns after VDD is up, within a clock period
    assert figures["settle_ns"] == pytest.approx(100 * log(160), abs=CLOCK_PERIOD)


def test_clock_periods_during_the_vdd_ramp_are_left_out():
    waves = run_waves()
    slow = [VDD if time % 40 >= 20 else 0.0 for time in range(mux.POWER_UP)]
    waves[mux.CLOCK][:mux.POWER_UP] = slow
    figures, _, _ = mux.measure(waves, VDD)
    assert figures["period_ns"] == pytest.approx(CLOCK_PERIOD)


@pytest.mark.parametrize("ktd_ohms, op_ohms, channel", [(1500.0, 1800.0, "op"), (1800.0, 1500.0, "ktd")])
def test_measure_takes_the_largest_ron_of_either_channel(ktd_ohms, op_ohms, channel):
    peaks = {"ktd": (ktd_ohms, 0.3), "op": (op_ohms, 0.9)}
    figures, found, _ = mux.measure(run_waves(ron=peaked(peaks)), VDD)
    assert found == channel
    assert figures["ron_max_ohm"] == pytest.approx(peaks[channel][0])
    assert figures["ron_at_v"] == pytest.approx(peaks[channel][1])


@pytest.mark.parametrize("largest", [case.name for case in SCHEDULE.leaks])
def test_measure_takes_the_largest_leakage_of_the_four_cases(largest):
    waves = run_waves(leak=lambda name: 0.7e-9 if name == largest else -0.3e-9)
    figures, _, found = mux.measure(waves, VDD)
    assert found == largest
    assert figures["leak_max_na"] == pytest.approx(0.7)


@pytest.mark.parametrize("case", [case.name for case in SCHEDULE.disabled])
@pytest.mark.parametrize("largest, other", [("ktd", "op"), ("op", "ktd")])
def test_measure_takes_the_largest_channel_current_with_en_low(case, largest, other):
    currents = {(case, largest): 0.6e-9, (case, other): -0.4e-9}
    waves = run_waves(disabled_leak=lambda name, channel: currents.get((name, channel), 0.1e-9))
    figures, _, found = mux.measure(waves, VDD)
    assert found == f"{case}_{largest}"
    assert figures["leak_en_low_na"] == pytest.approx(0.6)
    assert figures["leak_max_na"] == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(0.9e-9, 0.3e-9), (0.3e-9, 0.9e-9)])
def test_the_output_current_with_en_low_is_the_larger_case_and_feeds_no_row(first, second):
    currents = {case.name: current for case, current in zip(SCHEDULE.disabled, (first, second))}
    waves = run_waves(disabled_leak=lambda name, channel: currents.get(name, 0.0))
    figures, _, _ = mux.measure(waves, VDD)
    assert figures["leak_en_low_output_na"] == pytest.approx(1.8)
    assert figures["leak_max_na"] == pytest.approx(0.9)


@pytest.mark.parametrize("current", [1.001e-9, 0.999e-9])
def test_en_low_current_just_either_side_of_the_limit_feeds_the_leakage_figure(current):
    waves = run_waves(disabled_leak=lambda name, channel: current if channel == "op" else 0.1e-9)
    figures, _, _ = mux.measure(waves, VDD)
    assert figures["leak_max_na"] == pytest.approx(current * 1e9, rel=1e-6)
    assert (figures["leak_max_na"] > LEAK_MAX * 1e9) == (current > LEAK_MAX)


def test_en_high_leakage_larger_than_en_low_sets_the_figure():
    waves = run_waves(leak=lambda name: 0.8e-9, disabled_leak=lambda name, channel: 0.3e-9)
    figures, _, found = mux.measure(waves, VDD)
    assert figures["leak_max_na"] == pytest.approx(0.8)
    assert figures["leak_en_low_na"] == pytest.approx(0.3)
    assert found in {case.name for case in SCHEDULE.leaks}


def test_a_clock_stopped_by_en_low_reads_whole_windows():
    fall = max(time for time, level in WAVES["en"].points if level == VDD)
    waves = run_waves(clock_stop=fall + 20, disabled_leak=lambda name, channel: 25.9e-9,
                      vpos=lambda time: VDD if time > fall else settling(1.6)(time),
                      vneg=lambda time: 0.0 if time > fall else settling(-0.4)(time))
    figures, _, _ = mux.measure(waves, VDD)
    assert figures["leak_max_na"] == pytest.approx(25.9)
    assert (figures["vpos_en_low_v"], figures["vneg_en_low_v"]) == pytest.approx((VDD, 0.0))


def test_levels_that_move_in_an_en_low_case_fail():
    # vpos falls by 20 mV during the second case
    second = SCHEDULE.disabled[1]
    waves = run_waves(vpos=lambda time: settling(1.6)(time) - (0.02 if time >= second.start else 0.0))
    with pytest.raises(MuxError, match="xdut.vpos moves by more than 10 mV in case en_low_out_0"):
        mux.measure(waves, VDD)


@pytest.mark.parametrize("name, column", [
    ("lacking_current_waves.txt", "i(vout)"),
    ("lacking_level_waves.txt", "xdut.vneg"),
    ("lacking_input_current_waves.txt", "i(vino)"),
])
def test_waves_lacking_a_column_fail(name, column):
    waves = stress.read_waves(CASES / name)
    with pytest.raises(MuxError, match=re.escape(f"the waves lack {column}")):
        mux.measure(waves, VDD)


def test_garbled_waves_fail_before_measuring():
    with pytest.raises(StressError, match="line 3 is not numeric"):
        stress.read_waves(CASES / "garbled_waves.txt")


def test_levels_that_have_not_settled_fail():
    # vpos still rises by 0.2 V/us when the levels are read
    waves = run_waves(vpos=lambda time: 1.0 + 0.2e-3 * time)
    with pytest.raises(MuxError, match="had not settled"):
        mux.measure(waves, VDD)


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert mux.main([]) != 0
    error = capsys.readouterr().err
    assert "SIGNOFF_VDD" in error and "SIGNOFF_TEMP" in error and "not set" in error
