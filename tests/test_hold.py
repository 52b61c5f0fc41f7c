from pathlib import Path

import pytest

from maads import hold
from maads.hold import HoldError, Sample

CASES = Path(__file__).parent / "cases" / "hold"
VDD = 1.2
STEP = 1e-12


def square(times, period, start, stop, delay=0.0, rest=VDD):
    values = []
    for time in times:
        if start + delay <= time < stop + delay:
            phase = ((time - start - delay) % period) / period
            values.append(0.0 if phase < 0.5 else VDD)
        else:
            values.append(rest)
    return values


def level(times, at, before, after):
    return [before if time < at else after for time in times]


def waves(period=2e-9, stages=7, open_at=10.2e-9, tap_delay=None, close_after=None, cycles=8, ck_lost=0):
    # ring from 10 ns, out falls first, tap follows out inverted by a buffer delay
    start = 10e-9
    stop = start + cycles * period
    delay = period / (2 * stages)
    tap_delay = 3 * delay if tap_delay is None else tap_delay
    close_after = 4 * delay if close_after is None else close_after
    times = [index * STEP for index in range(int((stop + 20e-9) / STEP))]
    out = square(times, period, start, stop)
    tap = [VDD - value for value in square(times, period, start, stop, delay=tap_delay)]
    last_tap_fall = hold.crossings(times, tap, VDD / 2, "fall")[-1]
    close_at = last_tap_fall + close_after
    stop_signal = [VDD if time < open_at or time >= close_at else 0.0 for time in times]
    ck = [value if open_at <= time < close_at else 0.0 for time, value in zip(times, tap)]
    if ck_lost:
        cut = start + tap_delay + (ck_lost - 0.25) * period
        ck = [0.0 if time < cut else value for time, value in zip(times, ck)]
    return {
        "time": times,
        "enable": level(times, start, 0.0, VDD),
        "xdut.out": out,
        "xdut.tap": tap,
        "xdut.open": [VDD - value for value in stop_signal],
        "xdut.stop": stop_signal,
        "xdut.ck": ck,
        "q0": [0.0] * len(times), "q1": [0.0] * len(times), "q2": [0.0] * len(times), "q3": [0.0] * len(times),
    }


SAMPLE = Sample(clear_at=1.0, enable_at=9.9, enable_width=14.6, read_at=40.0)


def test_crossings_interpolate_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.2, 1.2, 0.0]
    assert hold.crossings(times, values, 0.6, "rise") == [pytest.approx(0.5)]
    assert hold.crossings(times, values, 0.6, "fall") == [pytest.approx(2.5)]


def test_stage_delay_is_the_period_over_twice_the_stages():
    found = waves(period=2e-9, stages=7)
    period, delay = hold.stage_delay(found["time"], found["xdut.out"], VDD, 7)
    assert period == pytest.approx(2e-9, rel=1e-3)
    assert delay == pytest.approx(2e-9 / 14, rel=1e-3)


def test_stage_delay_needs_three_rises():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    with pytest.raises(HoldError, match="rose 2 times"):
        hold.stage_delay(times, [0.0, 1.2, 0.0, 1.2, 1.2], VDD, 7)


@pytest.mark.parametrize("tap_delay_stages", [2.9, 3.1])
def test_open_margin_on_either_side_of_three(tap_delay_stages):
    delay = 2e-9 / 14
    found = waves(open_at=10e-9, tap_delay=tap_delay_stages * delay)
    figures = hold.margins(found, VDD, SAMPLE, 7)

    # the tap's first rise is one buffer delay after the ring's first fall at 10 ns
    assert figures["open_margin"] == pytest.approx(tap_delay_stages, abs=0.02)


@pytest.mark.parametrize("close_after_stages", [2.9, 3.1])
def test_close_margin_on_either_side_of_three(close_after_stages):
    delay = 2e-9 / 14
    figures = hold.margins(waves(close_after=close_after_stages * delay), VDD, SAMPLE, 7)
    assert figures["close_margin"] == pytest.approx(close_after_stages, abs=0.02)


def test_a_gate_that_closes_before_the_last_edge_gives_a_negative_margin():
    delay = 2e-9 / 14
    figures = hold.margins(waves(close_after=-2 * delay), VDD, SAMPLE, 7)
    assert figures["close_margin"] < 0


def test_edges_are_counted_at_out_tap_and_ck():
    figures = hold.margins(waves(cycles=8), VDD, SAMPLE, 7)
    assert figures["out_falls"] == 8
    assert figures["tap_falls"] == 8
    assert figures["ck_falls"] == 8


def test_a_lost_counter_edge_shows_as_a_count_error():
    found = waves(cycles=8, ck_lost=1)
    values = {f"q{bit}_at_0": VDD if (8 >> bit) & 1 else 0.0 for bit in range(4)}
    figures = hold.judge(values, found, [SAMPLE], VDD, 7)[0]
    assert figures["ck_falls"] == 7
    assert figures["count_error"] == 1


def test_a_gate_that_never_opens_fails():
    found = waves()
    found["xdut.open"] = [0.0] * len(found["time"])
    with pytest.raises(HoldError, match="never opened"):
        hold.margins(found, VDD, SAMPLE, 7)


def test_a_gate_that_never_closes_fails():
    found = waves()
    found["xdut.stop"] = [0.0] * len(found["time"])
    with pytest.raises(HoldError, match="never closed"):
        hold.margins(found, VDD, SAMPLE, 7)


def test_count_reads_the_bits_in_order():
    values = {"q0_at_0": VDD, "q1_at_0": 0.0, "q2_at_0": VDD, "q3_at_0": VDD}
    assert hold.count_at(values, 0, VDD) == 13


def test_a_bit_between_the_rails_fails():
    values = {"q0_at_0": 0.6, "q1_at_0": 0.0, "q2_at_0": 0.0, "q3_at_0": 0.0}
    with pytest.raises(HoldError, match="between the rails"):
        hold.count_at(values, 0, VDD)


def test_a_missing_bit_fails():
    with pytest.raises(HoldError, match="q3_at_0"):
        hold.count_at({"q0_at_0": 0.0, "q1_at_0": 0.0, "q2_at_0": 0.0}, 0, VDD)


@pytest.mark.parametrize("count, edges, error", [(5, 5, 0), (6, 5, 1), (5, 6, 1), (0, 16, 0), (15, 16, 1), (1, 31, 2)])
def test_count_error_is_the_distance_modulo_sixteen(count, edges, error):
    assert hold.count_error(count, edges) == error


@pytest.mark.parametrize("counts", [[7, 9, 8], [9, 7, 8]])
def test_spread_takes_the_greatest_less_the_least_in_either_order(counts):
    assert hold.spread(counts) == 2


def test_spread_of_nothing_fails():
    with pytest.raises(HoldError, match="no count"):
        hold.spread([])


def test_samples_in_a_row_keep_the_gap_and_read_delay():
    first, second = hold.samples_in_a_row(2, 60, gap=10, read=30)
    assert first.enable_at - (first.clear_at + hold.CLEAR_WIDTH) == pytest.approx(10 + hold.EDGE)
    assert first.read_at - (first.enable_at + first.enable_width) == pytest.approx(30)
    assert second.clear_at > first.read_at


def test_phases_step_a_quarter_stage_across_one_period():
    plan = hold.cases("ff_hot", period_ns=2.8, stages=7)
    widths = [plan[f"phase{phase:02d}"][0].enable_width for phase in range(28)]
    assert widths[0] == hold.PHASE_WINDOW
    assert widths[1] - widths[0] == pytest.approx(2.8 / 28)
    assert widths[-1] - widths[0] == pytest.approx(2.8 * 27 / 28)


def test_only_ff_hot_runs_the_gap_and_cycles():
    assert "gap" in hold.cases("ff_hot", period_ns=2.8)
    assert "cycles" in hold.cases("ff_hot", period_ns=2.8)
    assert "gap" not in hold.cases("ss_cold", period_ns=2.8)


def test_phases_run_at_ff_hot_unless_told():
    assert len([case for case in hold.cases("ff_hot", period_ns=2.8) if case.startswith("phase")]) == 28
    assert list(hold.cases("ss_cold", period_ns=2.8)) == ["margins"]
    told = hold.cases("ss_cold", period_ns=2.8, phase_corners=("ff_hot", "ss_cold"))
    assert len([case for case in told if case.startswith("phase")]) == 28


def test_phases_read_early_and_late():
    (sample,) = hold.cases("ff_hot", period_ns=2.8)["phase00"]
    end = sample.enable_at + sample.enable_width
    assert sample.early_read_at - end == pytest.approx(hold.READ_SHORT)
    assert sample.read_at - end == pytest.approx(hold.READ_LONG)
    assert set(hold.reads([sample])) == {f"q{bit}_{when}_0" for bit in range(4) for when in ("at", "early")}


def test_a_count_that_moves_after_the_early_read_is_an_error():
    sample = Sample(clear_at=1.0, enable_at=9.9, enable_width=14.6, read_at=40.0, early_read_at=30.0)
    values = {f"q{bit}_at_0": VDD if (8 >> bit) & 1 else 0.0 for bit in range(4)}
    values.update({f"q{bit}_early_0": VDD if (9 >> bit) & 1 else 0.0 for bit in range(4)})
    figures = hold.judge(values, waves(cycles=8), [sample], VDD, 7)[0]
    assert figures["count"] == 8
    assert figures["count_error"] == 1


def test_read_waves_takes_the_names_from_the_header(tmp_path):
    path = tmp_path / "waves.txt"
    header = "time " + " ".join(f"v({probe})" for probe in hold.PROBES)
    path.write_text(header + "\n" + "0 " + " ".join(["0"] * len(hold.PROBES)) + "\n"
                    + "1e-9 " + " ".join(["1.2"] * len(hold.PROBES)) + "\n")
    found = hold.read_waves(path)
    assert found["xdut.tap"] == [0.0, 1.2]
    assert found["time"] == [0.0, 1e-9]


def test_missing_waves_fail(tmp_path):
    with pytest.raises(HoldError, match="was not written"):
        hold.read_waves(tmp_path / "waves.txt")


def test_garbled_waves_fail():
    with pytest.raises(HoldError, match="line 3 is not numeric"):
        hold.read_waves(CASES / "garbled_waves.txt")


def test_cut_waves_fail():
    with pytest.raises(HoldError, match="line 3 has 5 fields"):
        hold.read_waves(CASES / "cut_waves.txt")


def test_waves_with_other_columns_fail():
    with pytest.raises(HoldError, match="columns"):
        hold.read_waves(CASES / "other_columns_waves.txt")


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert hold.main(["--workers", "1"]) == 1
    assert "not set" in capsys.readouterr().err


# ring pin raised for the prescaler run, and the integration method

def deck_text(**options):
    return hold.deck("margins", "ff_cold", "header.spice", "cells.spice", "sensor_op", [SAMPLE], VDD, **options)


def test_ring_pin_follows_the_counter_pin_unless_raised():
    assert "vring vring 0 pwl(0 0 1n 1.2)" in deck_text()
    raised = deck_text(ring_vdd=1.45)
    assert "vring vring 0 pwl(0 0 1n 1.2 2n 1.45)" in raised
    assert "vcount vcount 0 pwl(0 0 1n 1.2)" in raised


@pytest.mark.parametrize("method", ["trap", "gear"])
def test_deck_takes_the_integration_method(method):
    assert f".option reltol=1e-4 method={method}" in deck_text(method=method)


@pytest.mark.parametrize("method", ["euler", "", None])
def test_unknown_integration_method_refused(method):
    with pytest.raises(HoldError, match="integration method"):
        deck_text(method=method)


@pytest.mark.parametrize("option", ["--ring-supply", "--reference-mhz"])
@pytest.mark.parametrize("value", ["0", "-1.2"])
def test_bench_refuses_a_level_or_reference_that_is_not_positive(capsys, option, value):
    assert hold.main(["--cell", "sensor_op", "--stages", "5", option, value]) == 1
    assert "is not positive" in capsys.readouterr().err
