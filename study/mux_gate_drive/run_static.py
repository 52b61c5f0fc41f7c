import argparse
import bisect
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

from maads import KIT, stress
from maads.devices import kit_root
from maads.spice import Job, add_workers_option, run_all

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUNS = ROOT / "build" / "study" / "mux_gate_drive" / "static"
TABLE = STUDY / "static_results.csv"
MODELS = kit_root(KIT) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
WAVES = "waves.txt"
INSTANCE = "xdut"
BENCH_NETS = ("sel", "in", "out", "vdd", "0")
OUTPUT_CURRENT = "i(vout)"
SUPPLY_CURRENT = "i(vdd)"

SUPPLY = 1.2
RON_LIMIT = 2000.0
LEAK_LIMIT = 1e-9
RON_STEP_MILLIVOLTS = 20
RON_OFFSET = 0.010

# each case holds for SETTLE and then AVERAGE, and is read over AVERAGE only
SETTLE = 50e-9
AVERAGE = 200e-9
SEGMENT = SETTLE + AVERAGE
# The inputs are ring supplies that never step in use, so the bench steps them in 10 ns, well inside SETTLE.
EDGE = 10e-9
TIME_STEP = 1e-9

POINTS = (("tt", 27), ("tt", -55), ("tt", 125), ("ss", -55), ("ss", 125), ("ff", -55), ("ff", 125))
LEAK_TEMPERATURE = 125
DRIVE_POINT = ("ff", 125)

COLUMNS = ("attempt", "name", "cell", "sizing", "row", "figure", "unit", "limit", "verdict", "corner",
           "temperature_c", "input", "where", "run")


class MeasurementError(ValueError):
    pass


def fingers(count):
    return f"{count} finger{'s' if count > 1 else ''}"


@dataclass(frozen=True)
class Attempt:
    number: int
    name: str
    cell: str
    netlist: Path
    n_width: float
    p_width: float
    n_fingers: int
    p_fingers: int

    @property
    def sizing(self):
        return (f"Wn {self.n_width:g} um in {fingers(self.n_fingers)}, "
                f"Wp {self.p_width:g} um in {fingers(self.p_fingers)}")

    @property
    def parameters(self):
        return (f"n_width={self.n_width:g}u p_width={self.p_width:g}u n_fingers={self.n_fingers} "
                f"p_fingers={self.p_fingers}")


ATTEMPTS = (
    # fingers of 2 um, sized for Ron at ss, -55 C
    Attempt(1, "plain_sized", "plain_gate", STUDY / "plain.spice", 14, 24, 7, 12),
    Attempt(1, "plain_minimum", "plain_gate", STUDY / "plain.spice", 0.15, 0.3, 1, 1),

    # each series gate twice the plain gate, since the two gates add their resistance
    Attempt(2, "tswitch_gnd", "tswitch_gnd", STUDY / "tswitch.spice", 28, 48, 14, 24),
    Attempt(2, "tswitch_mid", "tswitch_mid", STUDY / "tswitch.spice", 28, 48, 14, 24),
)


# stimulus

@dataclass(frozen=True)
class Case:
    kind: str
    select: float
    input: float
    output: float
    start: float

    @property
    def label(self):
        if self.kind == "ron":
            return f"on, in {self.input:.2f} V"
        return f"off, out {self.output:g} V, in {self.input:g} V"

    @property
    def window(self):
        return self.start + SETTLE, self.start + SEGMENT


def schedule():
    """the leakage cases in both orders, then the Ron sweep, one segment each"""
    levels = [("leak", 0.0, SUPPLY, 0.0), ("leak", 0.0, 0.0, SUPPLY)]
    for millivolts in range(0, round(SUPPLY * 1000) + 1, RON_STEP_MILLIVOLTS):
        level = millivolts / 1000
        levels.append(("ron", SUPPLY, level, round(level + RON_OFFSET, 6)))
    return tuple(Case(kind, select, level, output, index * SEGMENT)
                 for index, (kind, select, level, output) in enumerate(levels))


def pwl(cases, field):
    first = getattr(cases[0], field)
    points = [f"0 {first:g}"]
    for previous, case in zip(cases, cases[1:]):
        before, after = getattr(previous, field), getattr(case, field)
        if after != before:
            points.append(f"{case.start:.6g} {before:g} {case.start + EDGE:.6g} {after:g}")
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def vectors(devices):
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
                  - {"0"})
    return " ".join([f"v({net})" for net in nets] + [OUTPUT_CURRENT, SUPPLY_CURRENT])


def deck(attempt, corner, temperature, cases, devices):
    saved = vectors(devices)
    stop = cases[-1].start + SEGMENT
    return "\n".join([
        f"* {attempt.name}, {attempt.sizing}, {corner}, {temperature} C",
        f".lib {MODELS} mos_{corner}",
        f".temp {temperature}",
        f".include {attempt.netlist}",
        "",
        f"vdd vdd 0 {SUPPLY:g}",
        f"vsel sel 0 {pwl(cases, 'select')}",
        f"vin in 0 {pwl(cases, 'input')}",
        f"vout out 0 {pwl(cases, 'output')}",
        f"{INSTANCE} {' '.join(BENCH_NETS)} {attempt.cell} {attempt.parameters}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {TIME_STEP:g} {stop:.6g}",
        f"wrdata {WAVES} {saved}",
        ".endc",
        "",
        ".end",
        "",
    ])


def devices_of(attempt):
    text = stress.read_netlist(attempt.netlist)
    return stress.devices(text, attempt.cell, INSTANCE, list(BENCH_NETS))


def folder_of(attempt, corner, temperature):
    return RUNS / attempt.name / f"{corner}_{'m' if temperature < 0 else ''}{abs(temperature)}"


# measurement

@dataclass(frozen=True)
class Point:
    value: float
    corner: str
    temperature: int
    input: str
    run: str
    where: str = ""


def column(waves, name):
    if "time" not in waves:
        raise MeasurementError("the waves hold no time")
    if name not in waves:
        raise MeasurementError(f"the waves hold no {name}")
    if len(waves[name]) != len(waves["time"]):
        raise MeasurementError(f"the waves of {name} do not hold one value for each time")
    return waves["time"], waves[name]


def level_at(times, values, time):
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    earlier, later = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - earlier) / (later - earlier)


def window_mean(times, values, start, stop):
    """time-weighted mean of a piecewise-linear wave from start to stop"""
    if not stop > start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is empty")
    if start < times[0] or stop > times[-1]:
        raise MeasurementError(f"the waves run from {times[0]:.4g} to {times[-1]:.4g} s and do not cover "
                               f"{start:.4g} to {stop:.4g} s")
    points = [(start, level_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, level_at(times, values, stop)))
    area = sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(points, points[1:]))
    return area / (stop - start)


def settled(waves, name, case):
    return window_mean(*column(waves, name), *case.window)


def ron(waves, case):
    # the output source sits above the input, so it delivers the channel's current and i(vout) is negative
    current = -settled(waves, OUTPUT_CURRENT, case)
    if not current > 0:
        raise MeasurementError(f"{case.label}: the output source delivers {current:.4g} A, so the channel does "
                               "not conduct from the output to the input")
    return RON_OFFSET / current


def leakage(waves, case):
    return abs(settled(waves, OUTPUT_CURRENT, case))


def drawn(waves, case):
    return -settled(waves, SUPPLY_CURRENT, case)


def case_at(cases, time):
    index = bisect.bisect_right([case.start for case in cases], time) - 1
    return cases[max(index, 0)]


def leakage_part(waves, cases):
    """the waves up to the first Ron case, where the channel turns on"""
    end = min(case.start for case in cases if case.kind == "ron")
    times = waves["time"]
    count = bisect.bisect_right(times, end)
    if count < 2:
        raise MeasurementError("the waves hold no leakage part")
    return {name: values[:count] for name, values in waves.items()}


def measure(waves, cases, devices, corner, temperature, run):
    """Ron, leakage and VDD current of each case, and the worst stress over the leakage part"""
    found = {"ron": [], "leak": [], "supply": [], "stress": [], "forward": []}
    for case in cases:
        if case.kind == "ron":
            found["ron"].append(Point(ron(waves, case), corner, temperature, case.label, run))
        else:
            found["leak"].append(Point(leakage(waves, case), corner, temperature, case.label, run))
        found["supply"].append(Point(drawn(waves, case), corner, temperature, case.label, run))

    records = stress.stress(devices, leakage_part(waves, cases))
    stressed, biased = stress.worst(records)
    found["stress"].append(Point(
        stressed.voltage, corner, temperature, case_at(cases, stressed.voltage_at).label, run,
        f"{stressed.device.name} {stressed.terminals} at {stress.nanoseconds(stressed.voltage_at)}"))
    found["forward"].append(Point(
        biased.forward_bias, corner, temperature, case_at(cases, biased.forward_at).label, run,
        f"{biased.device.name} {biased.junction} at {stress.nanoseconds(biased.forward_at)}"))
    return found


def measure_run(path, cases, devices, corner, temperature, run):
    return measure(stress.read_waves(path), cases, devices, corner, temperature, run)


def largest(points):
    if not points:
        raise MeasurementError("no points to pick from")
    return max(points, key=lambda point: point.value)


# rows

def row(attempt, name, point, unit, scale, limit=None, digits=4):
    figure = point.value * scale
    limit_text, verdict = "", ""
    if limit is not None:
        limit_text = f"max {limit:g}"
        verdict = "pass" if figure <= limit else "miss"
    return {"attempt": attempt.number, "name": attempt.name, "cell": attempt.cell, "sizing": attempt.sizing,
            "row": name, "figure": f"{figure:.{digits}g}", "unit": unit, "limit": limit_text, "verdict": verdict,
            "corner": point.corner, "temperature_c": point.temperature, "input": point.input,
            "where": point.where, "run": point.run}


def summarize(attempt, measured):
    """measured: the points of each run, keyed by (corner, temperature)"""
    rows = []
    for corner, temperature in POINTS:
        rows.append(row(attempt, "ron", largest(measured[(corner, temperature)]["ron"]), "Ohm", 1, RON_LIMIT))
    rows.append(row(attempt, "mux_ron", largest([point for found in measured.values() for point in found["ron"]]),
                    "Ohm", 1, RON_LIMIT))

    hot = [key for key in POINTS if key[1] == LEAK_TEMPERATURE]
    for key in hot:
        rows.append(row(attempt, "leak", largest(measured[key]["leak"]), "nA", 1e9, LEAK_LIMIT * 1e9))
    rows.append(row(attempt, "mux_leak", largest([point for key in hot for point in measured[key]["leak"]]),
                    "nA", 1e9, LEAK_LIMIT * 1e9))

    rows.append(row(attempt, "vdd_current", largest(measured[DRIVE_POINT]["supply"]), "nA", 1e9))
    rows.append(row(attempt, "stress_max", largest([point for found in measured.values()
                                                     for point in found["stress"]]), "V", 1, stress.LIMIT))
    rows.append(row(attempt, "forward_bias_max", largest([point for found in measured.values()
                                                           for point in found["forward"]]), "V", 1,
                    stress.FORWARD_LIMIT, digits=3))
    rows.append({**{name: "" for name in COLUMNS}, "attempt": attempt.number, "name": attempt.name,
                 "cell": attempt.cell, "sizing": attempt.sizing, "row": "settling_time",
                 "figure": "not applicable", "where": "no generator"})
    return rows


# runs

def jobs_of(attempts):
    cases = schedule()
    jobs, plan = [], []
    for attempt in attempts:
        devices = devices_of(attempt)
        for corner, temperature in POINTS:
            folder = folder_of(attempt, corner, temperature)
            jobs.append(Job(folder, deck(attempt, corner, temperature, cases, devices)))
            plan.append((attempt, devices, corner, temperature, folder))
    return cases, jobs, plan


def run_study(attempts, workers):
    cases, jobs, plan = jobs_of(attempts)
    results = run_all(jobs, workers)
    cpu = sum(result.cpu_seconds for result in results)

    measured = {attempt.name: {} for attempt in attempts}
    for attempt, devices, corner, temperature, folder in plan:
        run = str(folder.relative_to(ROOT))
        measured[attempt.name][(corner, temperature)] = measure_run(folder / WAVES, cases, devices, corner,
                                                                    temperature, run)
    rows = [entry for attempt in attempts for entry in summarize(attempt, measured[attempt.name])]
    return rows, len(jobs), cpu


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(COLUMNS))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ron, leakage and device stress of the static gate drives")
    add_workers_option(parser)
    arguments = parser.parse_args(argv)
    try:
        rows, runs, cpu = run_study(ATTEMPTS, arguments.workers)
    except (ValueError, RuntimeError) as error:
        # a failed run or a garbled wave writes no table
        print(f"mux_gate_drive: {error}", file=sys.stderr)
        return 1

    write_csv(TABLE, rows)
    for entry in rows:
        place = ", ".join(str(entry[name]) for name in ("corner", "temperature_c", "input", "where")
                          if entry[name] != "")
        print(f"{entry['name']:14} {entry['row']:17} {entry['figure']:>14} {entry['unit']:4} {entry['limit']:9} "
              f"{entry['verdict']:5} {place}")
    print(f"{runs} runs, {cpu:.1f} CPU s, table in {TABLE.relative_to(ROOT)}, runs in {RUNS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
