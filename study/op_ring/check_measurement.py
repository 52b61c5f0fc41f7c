import csv
import string
import sys

import run_study
from maads.spice import Job, run_all

CHECKS = run_study.RUNS / "check"
WINDOW_TEMPLATE = run_study.STUDY / "window.sp.template"
WINDOW_POINT = ("ff", run_study.HIGH, run_study.TEMPERATURES[0])
HALVED_POINTS = (("ss", run_study.HIGH, (105, 125)), ("ff", run_study.LOW, (105, 125)))
ENABLE_ON = 1e-9
ENABLE_EDGE = 20e-12
SETTLE_AFTER = 2e-9


def study_rows():
    with open(run_study.STUDY / "results.csv") as handle:
        return [row for row in csv.DictReader(handle)
                if row["ring"] == run_study.RECOMMENDED and row["kind"] == "sweep"]


def study_point(rows, corner, supply, temperature):
    matches = [row for row in rows if row["corner"] == corner and float(row["supply_v"]) == supply
               and int(row["temperature_c"]) == temperature]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} study rows at {corner}, {supply:g} V, {temperature} C")
    return matches[0]


def window_job(row, corner, supply, temperature):
    ring = run_study.RINGS[run_study.RECOMMENDED]
    subcircuits, instances = run_study.ring_netlist(ring, enable_node="enable")
    enable_time = ring.enable_time
    stop = ENABLE_ON + enable_time + SETTLE_AFTER

    # the stopped ring rests with n2 high, then alternating round to n1 high
    nodes = [f"n{index}" for index in range(2, ring.size + 1)] + ["n1"]
    deck = string.Template(WINDOW_TEMPLATE.read_text()).substitute(
        title=f"{ring.name}, {ring.about}", corner=f"mos_{corner}", temperature=temperature,
        supply=f"{supply:g}", enable_on=ENABLE_ON, enable_on_end=ENABLE_ON + ENABLE_EDGE,
        enable_off=ENABLE_ON + enable_time, enable_off_end=ENABLE_ON + enable_time + ENABLE_EDGE,
        subcircuits=subcircuits, instances=instances, nodeset=run_study.nodeset(nodes, supply),
        step=row["step_s"], stop=f"{stop:.6g}")
    return Job(CHECKS / "window", deck, ("energy",))


def rising_edges(path, level, start, stop):
    times, voltages = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: line {line!r} is not a time and a voltage")
        times.append(float(fields[0]))
        voltages.append(float(fields[1]))
    crossings = [times[index] for index in range(1, len(times))
                 if voltages[index - 1] < level <= voltages[index]]
    return sum(1 for crossing in crossings if start <= crossing <= stop)


def halved_jobs(rows):
    ring = run_study.RINGS[run_study.RECOMMENDED]
    jobs = []
    for corner, supply, temperatures in HALVED_POINTS:
        for temperature in temperatures:
            row = study_point(rows, corner, supply, temperature)
            blocks = [("ring", temperature, float(row["step_s"]) / 2, float(row["stop_s"]), run_study.RISES)]
            folder = CHECKS / f"halved_{run_study.label_of(corner, supply)}_t{temperature}"
            jobs.append(Job(folder, run_study.ring_deck(ring, corner, supply, blocks), run_study.expected(blocks)))
    return jobs


def tempco(low, high, span):
    return (high - low) / (0.5 * (low + high) * span)


def main():
    ring = run_study.RINGS[run_study.RECOMMENDED]
    rows = study_rows()
    corner, supply, temperature = WINDOW_POINT
    point = study_point(rows, corner, supply, temperature)
    jobs = [window_job(point, corner, supply, temperature)] + halved_jobs(rows)
    results = run_all(jobs, workers=run_study.WORKERS)

    # count and energy over one Enable window, against f T_EN and P T_EN of the sweep
    window = results[0]
    count = rising_edges(window.folder / "window.txt", supply / 2, ENABLE_ON, ENABLE_ON + ring.enable_time)
    frequency, power = float(point["frequency_hz"]), float(point["power_w"])
    print(f"window at {corner}, {supply:g} V, {temperature} C, T_EN {ring.enable_time * 1e6:g} us: "
          f"{count} rising edges, f T_EN {frequency * ring.enable_time:.1f}, "
          f"ratio {count / (frequency * ring.enable_time):.4f}")
    energy = window.values["energy"]
    print(f"energy over the whole run {energy * 1e12:.2f} pJ, P T_EN {power * ring.enable_time * 1e12:.2f} pJ, "
          f"ratio {energy / (power * ring.enable_time):.4f}")

    # tempco of the binding steps at half the study's time step
    for index, (corner, supply, (cold, hot)) in enumerate(HALVED_POINTS):
        halved = [results[1 + 2 * index + offset].values["ring_frequency"] for offset in (0, 1)]
        study = [float(study_point(rows, corner, supply, t)["frequency_hz"]) for t in (cold, hot)]
        print(f"{corner}, {supply:g} V, {cold} to {hot} C: halved step {tempco(*halved, hot - cold) * 100:+.5f} %/C, "
              f"study {tempco(*study, hot - cold) * 100:+.5f} %/C")
    print(f"{len(results)} runs, {sum(result.cpu_seconds for result in results):.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
