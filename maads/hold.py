import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from maads.spice import Job, SimulationError, add_workers_option, run_all

PORTS = "ENABLE CLEAR RESET Q0 Q1 Q2 Q3 VRING VCOUNT VSS"
PROBES = ("enable", "xdut.out", "xdut.tap", "xdut.open", "xdut.stop", "xdut.ck", "q0", "q1", "q2", "q3")
BITS = 4
WAVES = "waves.txt"

# stimulus in ns
CLEAR_START = 10
POWER_UP = 1
CLEAR_WIDTH = 5
GAP_MIN = 10
GAP_LONG = 5000
WINDOW = 60
PHASE_WINDOW = 20
PHASE_CORNERS = ("ff_hot",)
CYCLE_WINDOW = 30
READ_SHORT = 30
# The KTD Enable falls 8 us before the OP Enable at the 0.9 V setting, and the counts are read up to 1 us later.
READ_LONG = 9000
EDGE = 0.05

# The latches make the operating point fail at some corners, so the supplies ramp up from 0 V with uic and the
# first Clear comes once the ring has settled at rest.

# A tighter relative tolerance lets the step control resolve every ring edge while the idle stretches take steps
# of up to 10 ns. The counts and margins agree with runs at trtol=1 and at a 1 ns step limit, which take two to
# three times as long.
OPTIONS = ".option reltol=1e-4"

# The trapezoidal rule stopped with "timestep too small" on a prescaler latch of the extracted OP sensor while the
# supplies ramped up, so its decks take Gear integration, which is slower.
METHODS = ("trap", "gear")


class HoldError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    clear_at: float
    enable_at: float
    enable_width: float
    read_at: float
    early_read_at: float | None = None


def stimulus(samples, vdd):
    clear, enable = ["0 0"], ["0 0"]
    for sample in samples:
        end = sample.enable_at + sample.enable_width
        clear_end = sample.clear_at + CLEAR_WIDTH
        for points, edges in ((clear, (sample.clear_at, clear_end)), (enable, (sample.enable_at, end))):
            points += [f"{edges[0]:.4f}n 0", f"{edges[0] + EDGE:.4f}n {vdd}",
                       f"{edges[1]:.4f}n {vdd}", f"{edges[1] + EDGE:.4f}n 0"]
    return " ".join(clear), " ".join(enable)


def samples_in_a_row(count, width, gap=GAP_MIN, read=READ_SHORT, early_read=None):
    samples, start = [], 0.0
    for _ in range(count):
        clear_at = start + CLEAR_START
        enable_at = clear_at + CLEAR_WIDTH + EDGE + gap
        read_at = enable_at + width + read
        early = None if early_read is None else enable_at + width + early_read
        samples.append(Sample(clear_at, enable_at, width, read_at, early))
        start = read_at
    return samples


def reads(samples):
    found = {}
    for index, sample in enumerate(samples):
        for bit in range(BITS):
            found[f"q{bit}_at_{index}"] = sample.read_at
            if sample.early_read_at is not None:
                found[f"q{bit}_early_{index}"] = sample.early_read_at
    return found


def deck(case, corner, header, netlist, cell, samples, vdd, ring_vdd=None, method="trap"):
    if method not in METHODS:
        raise HoldError(f"integration method {method!r} is not one of {METHODS}")
    clear, enable = stimulus(samples, vdd)
    ring = f"{POWER_UP}n {vdd}" if ring_vdd is None else f"{POWER_UP}n {vdd} {2 * POWER_UP}n {ring_vdd}"
    stop = samples[-1].read_at + 1
    measures = "\n".join(f".meas tran {name} find v(q{name[1]}) at={time:.4f}n" for name, time in reads(samples).items())
    probes = " ".join(f"v({probe})" for probe in PROBES)
    return f"""hold {case} at {corner}
.include {header}
.include {netlist}
{OPTIONS} method={method}
xdut enable clear reset q0 q1 q2 q3 vring vcount 0 {cell}
vring vring 0 pwl(0 0 {ring})
vcount vcount 0 pwl(0 0 {POWER_UP}n {vdd})
vreset reset 0 0
vclear clear 0 pwl({clear})
venable enable 0 pwl({enable})
.tran 10n {stop:.4f}n uic
{measures}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {WAVES} {probes}
.endc
.end
"""


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"waveform file {path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise HoldError(f"waveform file {path} is empty")
    names = lines[0].split()
    if names[:1] != ["time"] or len(names) != len(PROBES) + 1:
        raise HoldError(f"waveform file {path} has the columns {names}, not time and {len(PROBES)} probes")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise HoldError(f"waveform file {path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise HoldError(f"waveform file {path} line {number} is not numeric") from None
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise HoldError(f"waveform file {path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise HoldError(f"waveform file {path} has a time that does not rise")
    return {name.lower().removeprefix("v(").removesuffix(")"): column for name, column in zip(names, columns)}


def crossings(times, values, level, direction):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (direction == "rise" and rising) or (direction == "fall" and falling):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def stage_delay(times, out, vdd, stages):
    rises = crossings(times, out, vdd / 2, "rise")
    if len(rises) < 3:
        raise HoldError(f"the ring output rose {len(rises)} times, too few for a period")

    # the first period holds the start
    periods = [later - earlier for earlier, later in zip(rises[1:], rises[2:])]
    if not periods:
        raise HoldError("the ring output gives no settled period")
    period = sum(periods) / len(periods)
    return period, period / (2 * stages)


def margins(waves, vdd, sample, stages):
    times = waves["time"]
    start, end = sample.enable_at * 1e-9, (sample.enable_at + sample.enable_width) * 1e-9
    read = sample.read_at * 1e-9
    window = [index for index, time in enumerate(times) if start <= time <= read]
    if len(window) < 2:
        raise HoldError(f"the sample from {sample.enable_at} ns has no points")
    first, last = window[0], window[-1] + 1
    part = {name: column[first:last] for name, column in waves.items()}
    t = part["time"]

    period, delay = stage_delay(t, part["xdut.out"], vdd, stages)
    opens = crossings(t, part["xdut.open"], vdd / 2, "rise")
    closes = [time for time in crossings(t, part["xdut.stop"], vdd / 2, "rise") if time >= end]
    tap_rises = crossings(t, part["xdut.tap"], vdd / 2, "rise")
    tap_falls = crossings(t, part["xdut.tap"], vdd / 2, "fall")
    if not opens:
        raise HoldError(f"the counter-input gate never opened in the sample from {sample.enable_at} ns")
    if not closes:
        raise HoldError(f"the counter-input gate never closed after the sample from {sample.enable_at} ns")
    if not tap_rises or not tap_falls:
        raise HoldError(f"the tap never moved in the sample from {sample.enable_at} ns")
    return {
        "period": period,
        "stage_delay": delay,
        "open_margin": (tap_rises[0] - opens[0]) / delay,
        "close_margin": (closes[0] - tap_falls[-1]) / delay,
        "ck_falls": len(crossings(t, part["xdut.ck"], vdd / 2, "fall")),
        "tap_falls": len(tap_falls),
        "out_falls": len(crossings(t, part["xdut.out"], vdd / 2, "fall")),
    }


def count_at(values, index, vdd, when="at"):
    count = 0
    for bit in range(BITS):
        name = f"q{bit}_{when}_{index}"
        if name not in values:
            raise HoldError(f"no value printed for {name}")
        level = values[name]

        # a bit between the rails is no count
        if 0.1 * vdd < level < 0.9 * vdd:
            raise HoldError(f"{name} is {level:.3f} V, between the rails")
        count += (level > vdd / 2) << bit
    return count


def count_error(count, edges):
    difference = (count - edges) % (1 << BITS)
    return min(difference, (1 << BITS) - difference)


def judge(values, waves, samples, vdd, stages):
    figures = []
    for index, sample in enumerate(samples):
        found = margins(waves, vdd, sample, stages)
        found["count"] = count_at(values, index, vdd)
        errors = [count_error(found["count"], found["ck_falls"]), abs(found["ck_falls"] - found["tap_falls"]),
                  abs(found["ck_falls"] - found["out_falls"])]

        # the count read early must still stand at the late read
        if sample.early_read_at is not None:
            errors.append(count_error(found["count"], count_at(values, index, vdd, "early")))
        found["count_error"] = max(errors)
        figures.append(found)
    return figures


def spread(counts):
    if not counts:
        raise HoldError("no count to compare")
    return max(counts) - min(counts)


def cases(corner, period_ns=None, stages=7, phase_corners=PHASE_CORNERS):
    plan = {"margins": samples_in_a_row(1, WINDOW)}
    if corner == "ff_hot":
        plan["gap"] = samples_in_a_row(1, WINDOW, gap=GAP_LONG, read=READ_LONG)
        plan["cycles"] = samples_in_a_row(3, CYCLE_WINDOW)

    # the end of Enable stepped half a stage delay at a time across one period, where leakage and the races bind
    if corner in phase_corners and period_ns is not None:
        for phase in range(4 * stages):
            width = PHASE_WINDOW + phase * period_ns / (4 * stages)
            plan[f"phase{phase:02d}"] = samples_in_a_row(1, width, read=READ_LONG, early_read=READ_SHORT)
    return plan


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise HoldError(f"{', '.join(missing)} not set; the hold bench runs under signoff")
    return {name: os.environ[name] for name in names}


def simulate(plan, setting, cell, vdd, workers, ring_vdd=None, method="trap"):
    jobs = []
    folder = Path(setting["SIGNOFF_DIR"])
    for case, samples in plan.items():
        text = deck(case, setting["SIGNOFF_CORNER"], setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], cell,
                    samples, vdd, ring_vdd, method)
        expect = tuple(reads(samples))
        jobs.append(Job(folder / case, text, expect))
    results = run_all(jobs, workers)
    return {case: result for case, result in zip(plan, results)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold bench of a component sensor")
    parser.add_argument("--cell", default="sensor_ktd")
    parser.add_argument("--stages", type=int, default=7, help="stages in the ring's loop")
    parser.add_argument("--phase-corners", nargs="+", default=list(PHASE_CORNERS), metavar="CORNER",
                        help="corners that step the end of Enable across one period")
    parser.add_argument("--ring-supply", type=float, metavar="VOLTS",
                        help="ring pin level in place of the corner's supply, so that the ring clocks the counter pin "
                             "faster than it can run at that supply")
    parser.add_argument("--method", choices=METHODS, default="trap", help="integration method of the decks")
    parser.add_argument("--reference-mhz", type=float, metavar="MHZ",
                        help="frequency that the ring's is compared with, printed as clock_ratio")
    add_workers_option(parser)
    args = parser.parse_args(argv)

    try:
        for name, value in (("ring supply", args.ring_supply), ("reference frequency", args.reference_mhz)):
            if value is not None and not value > 0:
                raise HoldError(f"{name} {value} is not positive")
        setting = environment()
        vdd = float(setting["SIGNOFF_VDD"])
        corner = setting["SIGNOFF_CORNER"]

        # the margins run gives the period that the phases step across
        first = simulate(cases(corner), setting, args.cell, vdd, args.workers, args.ring_supply, args.method)
        base = judge(first["margins"].values, read_waves(first["margins"].folder / WAVES),
                     cases(corner)["margins"], vdd, args.stages)[0]
        every = cases(corner, base["period"] * 1e9, args.stages, args.phase_corners)
        plan = {case: samples for case, samples in every.items() if case not in first}
        rest = simulate(plan, setting, args.cell, vdd, args.workers, args.ring_supply, args.method) if plan else {}
        results = dict(first, **rest)

        figures = {case: judge(results[case].values, read_waves(results[case].folder / WAVES), samples, vdd,
                               args.stages)
                   for case, samples in every.items()}
    except (HoldError, SimulationError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1

    found = [figure for runs in figures.values() for figure in runs]
    print(f"period_ns = {base['period'] * 1e9:.4f}")
    print(f"stage_delay_ps = {base['stage_delay'] * 1e12:.3f}")
    if args.reference_mhz is not None:
        print(f"clock_ratio = {1e-6 / base['period'] / args.reference_mhz:.4f}")
    print(f"open_margin_stages = {min(f['open_margin'] for f in found):.3f}")
    print(f"close_margin_stages = {min(f['close_margin'] for f in found):.3f}")
    print(f"count_error = {max(f['count_error'] for f in found)}")
    if "gap" in figures:
        print(f"gap_count_difference = {abs(figures['gap'][0]['count'] - figures['margins'][0]['count'])}")
        print(f"cycle_count_spread = {spread([f['count'] for f in figures['cycles']])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
