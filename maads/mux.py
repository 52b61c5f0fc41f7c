import argparse
import os
import sys
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from maads import stress
from maads.spice import LOG, Job, SimulationError, run

CELL = "test_mux"
NETS = ("en", "sel", "in_ktd", "in_op", "out", "vdd", "0")
WAVES = "waves.txt"
CLOCK = "xdut.ck"
LEVELS = ("xdut.vpos", "xdut.vneg")
INPUTS = {"ktd": "i(vink)", "op": "i(vino)"}

# signal range and Ron sweep in volts, times in ns
TOP = 1.2
STEP = 0.02
OFFSET = 0.01
EDGE = 5.0
POWER_UP = 1000
EN_RISE = 1100
SETTLED = 2300
RAMP = 1800
HOLD = 100
LEAK_WAIT = 100
LEAK_WINDOW = 150
EN_WAIT = 700
SETTLE_BAND = 0.01
LEVEL_WINDOW = 300
EVENT_HOLD = 300

# The leakage row is judged at 125 C alone, so runs at other temperatures leave the leakage cases out and keep only
# their SEL and EN edges for the stress check, which keeps the bench's ten sign-off runs inside CI's time.
LEAKAGE_TEMPERATURE = 125

# Gear with its default truncation tolerance stops with "timestep too small" at the oscillator in about one run of
# five, at a time that moves with the step limit, so a run that stops so is repeated with a step limit of 1 ns and
# then with trtol=1 and 0.2 ns, which takes three to four times as long. The 2 ns limit of the first setting keeps
# the ten sign-off runs inside CI's time and moves Ron and the leakage by about 1 % against 1 ns.
OPTIONS = ((".option method=gear", 2.0), (".option method=gear", 1.0), (".option method=gear trtol=1", 0.2))


class MuxError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    start: float
    end: float


class Wave:
    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def to(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time - EDGE <= last_time:
            raise MuxError(f"a step at {time} ns comes too soon after {last_time} ns")
        self.points += [(time - EDGE, last_level), (time, level)]

    def ramp(self, start, end, level):
        last_time, last_level = self.points[-1]
        if not last_time < start < end:
            raise MuxError(f"a ramp from {start} ns to {end} ns does not follow {last_time} ns")
        self.points += [(start, last_level), (end, level)]

    def text(self):
        return " ".join(f"{time:.3f}n {level:.6g}" for time, level in self.points)


@dataclass(frozen=True)
class Segment:
    start: float
    end: float
    low: float
    high: float
    sign: float


@dataclass(frozen=True)
class Plan:
    waves: dict
    ramps: dict
    leaks: tuple
    disabled: tuple
    settled: float
    stop: float


def plan(vdd, leakage=True):
    supply, en, sel, ktd, op, out = Wave(), Wave(), Wave(), Wave(), Wave(), Wave(OFFSET)
    waves = {"vdd": ("vdd", supply), "ven": ("en", en), "vsel": ("sel", sel), "vink": ("in_ktd", ktd),
             "vino": ("in_op", op), "vout": ("out", out)}

    # the generator starts as VDD ramps up, with EN low and the inputs at 0 V so that no switch junction conducts
    supply.ramp(EDGE, POWER_UP, vdd)
    en.to(EN_RISE, vdd)
    op.to(EN_RISE, TOP / 2)

    # Ron of each channel, the output OFFSET above the input up to mid-range and OFFSET below it from there, so
    # that the output never leaves the rails. After each channel's sweep the other channel's leakage is read, with
    # the swept input at the output's level, while the same SEL keeps the other channel off, so that the cases
    # follow no change of SEL, which kicks VPOS and VNEG for hundreds of ns.
    ramps, leaks, start, middle = {}, [], SETTLED, TOP / 2
    for name, selected, other, select, off in (("ktd", ktd, op, 0, "op"), ("op", op, ktd, vdd, "ktd")):
        sel.to(start - HOLD, select)
        selected.to(start - HOLD, 0)
        out.to(start - HOLD, OFFSET)
        other.to(start - HOLD, TOP / 2)
        first_end = start + RAMP / 2
        selected.ramp(start, first_end, middle)
        out.ramp(start, first_end, middle + OFFSET)
        second = first_end + 2 * HOLD
        out.to(first_end + HOLD, middle - OFFSET)
        selected.ramp(second, second + RAMP / 2, TOP)
        out.ramp(second, second + RAMP / 2, TOP - OFFSET)
        ramps[name] = (Segment(start, first_end, 0.0, middle, -1.0), Segment(second, second + RAMP / 2, middle, TOP, 1.0))
        start = second + RAMP / 2 + 2 * HOLD
        if not leakage:
            continue
        for level in (0.0, TOP):
            out.to(start, level)
            selected.to(start, level)
            other.to(start, TOP - level)
            leaks.append(Case(f"{off}_off_out_{level:g}", start + LEAK_WAIT, start + LEAK_WAIT + LEAK_WINDOW))

            # the next step starts moving once the window has closed
            start += LEAK_WAIT + LEAK_WINDOW + EDGE
        start += HOLD
    if not leakage:
        sel.to(start, 0)
        en.to(start + EVENT_HOLD, 0)
        return Plan(waves, ramps, (), (), SETTLED - HOLD - EDGE, start + 2 * EVENT_HOLD)
    time = start - HOLD

    # Leakage of each channel with EN low, where both are off, with both inputs at the rail opposite the output.
    # The current of each channel is read at its input, since the output carries both.
    disabled = []
    for level in (TOP, 0.0):
        for wave, target in ((out, level), (ktd, TOP - level), (op, TOP - level)):
            wave.to(time, target)
        if en.points[-1][1] != 0:
            en.to(time, 0)
            time += EN_WAIT
        disabled.append(Case(f"en_low_out_{level:g}", time + LEAK_WAIT, time + LEAK_WAIT + LEAK_WINDOW))
        time += LEAK_WAIT + LEAK_WINDOW + EDGE
    return Plan(waves, ramps, tuple(leaks), tuple(disabled), SETTLED - HOLD - EDGE, time)


def deck(corner, header, netlist, vdd, probes, option, step=1.0, leakage=True):
    schedule = plan(vdd, leakage)
    sources = "\n".join(f"{name} {net} 0 pwl({wave.text()})" for name, (net, wave) in schedule.waves.items())
    columns = " ".join(["i(vout)", "i(vdd)", *INPUTS.values()] + [f"v({net})" for net in probes])
    return f"""mux at {corner}
.include {header}
.include {netlist}
{option}
xdut {' '.join(NETS)} {CELL}
{sources}
.tran {step:g}n {schedule.stop:.3f}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {WAVES} {columns}
.endc
.end
"""


def rising(times, values, level):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after:
            found.append(times[index - 1] + before / (before - after) * (times[index] - times[index - 1]))
    return found


def level_at(times, values, time):
    index = bisect_left(times, time)
    if index == 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def mean(times, values, start, end):
    if not end > start:
        raise MuxError(f"an average from {start:.4g} s to {end:.4g} s is empty")
    if start < times[0] or end > times[-1]:
        raise MuxError(f"an average from {start:.4g} s to {end:.4g} s lies outside the waves")
    first, last = bisect_left(times, start), bisect_left(times, end)
    points = [(start, level_at(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last) if start < times[index] < end]
    points.append((end, level_at(times, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def whole_periods(edges, start, end):
    inside = [edge for edge in edges if start <= edge <= end]
    if len(inside) < 2:
        raise MuxError(f"no whole clock period between {start * 1e9:.1f} ns and {end * 1e9:.1f} ns")
    return inside[0], inside[-1]


def clocked_or_whole(edges, start, end):
    # a stopped clock leaves no ripple to average out, so the whole window is read
    if not any(start <= edge <= end for edge in edges):
        return start, end
    return whole_periods(edges, start, end)


def period_around(edges, time):
    pairs = list(zip(edges, edges[1:]))
    if not pairs:
        raise MuxError("the clock made no whole period")
    first, last = min(pairs, key=lambda pair: abs((pair[0] + pair[1]) / 2 - time))
    if not first - (last - first) <= time <= last + (last - first):
        raise MuxError(f"no clock period lies around {time * 1e9:.1f} ns")
    return first, last


def ron_sweep(waves, edges, segments):
    times, current = waves["time"], waves["i(vout)"]
    found = []
    for segment in segments:
        first, last = round(segment.low / STEP), round(segment.high / STEP)
        for step in range(first, last + 1):
            level = step * STEP
            share = (level - segment.low) / (segment.high - segment.low)
            time = (segment.start + share * (segment.end - segment.start)) * 1e-9
            start, end = period_around(edges, time)
            flowing = segment.sign * mean(times, current, start, end)
            if not flowing > 0:
                raise MuxError(f"no current through the channel at {level:.2f} V")
            found.append((OFFSET / flowing, level))
    return found


def off_leakage(waves, edges, case, found=None):
    start, end = whole_periods(edges, case.start * 1e-9, case.end * 1e-9)
    for net, level in (found or {}).items():
        if abs(mean(waves["time"], waves[net], start, end) - level) > SETTLE_BAND:
            raise MuxError(f"{net} is more than {SETTLE_BAND * 1e3:.0f} mV from its settled level in case {case.name}")
    return abs(mean(waves["time"], waves["i(vout)"], start, end))


def disabled_leakage(waves, edges, cases):
    # the levels with EN low are read over the window that ends where the first case starts
    times = waves["time"]
    start, end = clocked_or_whole(edges, (cases[0].start - LEVEL_WINDOW) * 1e-9, cases[0].start * 1e-9)
    found = {net: mean(times, waves[net], start, end) for net in LEVELS}
    leaks, outputs = {}, {}
    for case in cases:
        start, end = clocked_or_whole(edges, case.start * 1e-9, case.end * 1e-9)
        for net, level in found.items():
            if abs(mean(times, waves[net], start, end) - level) > SETTLE_BAND:
                raise MuxError(f"{net} moves by more than {SETTLE_BAND * 1e3:.0f} mV in case {case.name}")
        for channel, column in INPUTS.items():
            leaks[f"{case.name}_{channel}"] = abs(mean(times, waves[column], start, end))
        outputs[case.name] = abs(mean(times, waves["i(vout)"], start, end))
    return found, leaks, outputs


def levels(waves, edges, settled):
    end = settled * 1e-9
    start, end = whole_periods(edges, end - LEVEL_WINDOW * 1e-9, end)
    found = {net: mean(waves["time"], waves[net], start, end) for net in LEVELS}
    supply = -mean(waves["time"], waves["i(vdd)"], start, end)
    return found, supply


def settle_time(waves, edges, found, settled):
    # the end of the last whole period whose mean level lies outside the band
    times = waves["time"]
    start, end = POWER_UP * 1e-9, settled * 1e-9
    periods = [(first, last) for first, last in zip(edges, edges[1:]) if start <= first and last <= end]
    if not periods:
        raise MuxError("no whole clock period before the levels are read")
    last_outside = start
    for first, last in periods:
        if any(abs(mean(times, waves[net], first, last) - found[net]) > SETTLE_BAND for net in LEVELS):
            last_outside = last
    if last_outside >= periods[-1][1]:
        raise MuxError(f"the levels had not settled within {SETTLE_BAND * 1e3:.0f} mV by {settled} ns")
    return last_outside - start


def measure(waves, vdd, leakage=True):
    for name in ("time", "i(vout)", "i(vdd)", CLOCK, *LEVELS, *INPUTS.values()):
        if name not in waves:
            raise MuxError(f"the waves lack {name}")
    schedule = plan(vdd, leakage)
    edges = rising(waves["time"], waves[CLOCK], vdd / 2)
    found, supply = levels(waves, edges, schedule.settled)
    figures = {
        "vpos_v": found["xdut.vpos"],
        "vneg_v": found["xdut.vneg"],
        "supply_ua": supply * 1e6,
        "settle_ns": settle_time(waves, edges, found, schedule.settled) * 1e9,
    }
    worst = {}
    for channel, segments in schedule.ramps.items():
        worst[channel] = max(ron_sweep(waves, edges, segments))
    channel = max(worst, key=lambda name: worst[name][0])
    figures["ron_max_ohm"], figures["ron_at_v"] = worst[channel]

    # the clock starts part-way up the VDD ramp, so its slow first periods are left out
    periods = [last - first for first, last in zip(edges, edges[1:]) if first >= POWER_UP * 1e-9]
    figures["period_ns"] = sum(periods) / len(periods) * 1e9
    if not leakage:
        return figures, channel, None

    leaks = {case.name: off_leakage(waves, edges, case, found) for case in schedule.leaks}
    disabled, disabled_leaks, outputs = disabled_leakage(waves, edges, schedule.disabled)
    figures["vpos_en_low_v"], figures["vneg_en_low_v"] = disabled["xdut.vpos"], disabled["xdut.vneg"]
    figures["leak_en_low_na"] = max(disabled_leaks.values()) * 1e9
    figures["leak_en_low_output_na"] = max(outputs.values()) * 1e9
    leaks.update(disabled_leaks)
    figures["leak_max_na"] = max(leaks.values()) * 1e9
    return figures, channel, max(leaks, key=leaks.get)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MuxError(f"{', '.join(missing)} not set; the mux bench runs under signoff")
    return {name: os.environ[name] for name in names}


def simulate(folder, corner, header, netlist, vdd, probes, leakage=True):
    for attempt, (option, step) in enumerate(OPTIONS):
        text = deck(corner, header, netlist, vdd, probes, option, step, leakage)
        job = Job(Path(folder) / f"run{attempt}", text)
        try:
            return run(job)
        except SimulationError:
            log = job.folder / LOG
            stopped = log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stopped or attempt == len(OPTIONS) - 1:
                raise
    raise MuxError("no simulation ran")


def main(argv=None):
    parser = argparse.ArgumentParser(description="mux bench: Ron sweep, off leakage and device stress")
    parser.add_argument("--isolation", default="vdd", help="net of the n-type isolation of isolated p-wells")
    args = parser.parse_args(argv)
    try:
        setting = environment()
        vdd = float(setting["SIGNOFF_VDD"])
        leakage = float(setting["SIGNOFF_TEMP"]) == LEAKAGE_TEMPERATURE
        text = stress.read_netlist(setting["SIGNOFF_NETLIST"])
        found = stress.devices(text, CELL, "xdut", list(NETS))
        nets = {net for device in found for net in (device.drain, device.gate, device.source, device.bulk)}
        probes = sorted((nets | {CLOCK, *LEVELS}) - {"0"})
        result = simulate(setting["SIGNOFF_DIR"], setting["SIGNOFF_CORNER"], setting["SIGNOFF_HEADER"],
                          setting["SIGNOFF_NETLIST"], vdd, probes, leakage)
        waves = stress.read_waves(result.folder / WAVES)
        figures, channel, leak_case = measure(waves, vdd, leakage)
        records = stress.stress(found, waves, isolation=args.isolation)
        failures = stress.judge(records)
    except (MuxError, SimulationError, stress.StressError) as error:
        print(f"mux: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    by_voltage, by_forward = stress.worst(records)
    print(f"stress_max_v = {by_voltage.voltage:.4f}")
    print(f"forward_bias_max_v = {by_forward.forward_bias:.4f}")
    print(f"largest Ron on the {channel} channel" + (f", largest leakage in case {leak_case}" if leak_case else ""))
    print(f"last run {result.folder.name}: {result.cpu_seconds:.1f} CPU s, {len(waves['time'])} time points")
    print(f"worst stress on {by_voltage.device.name}, {by_voltage.terminals} at {by_voltage.voltage_at * 1e9:.3f} ns")
    print(f"worst forward bias on {by_forward.device.name}, {by_forward.junction} "
          f"at {by_forward.forward_at * 1e9:.3f} ns")
    for message in failures:
        print(f"mux: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
