import argparse
import csv
import string
import sys
from pathlib import Path

import run_study
from maads.spice import Job, add_workers_option, run_all

CHECKS = run_study.RUNS / "check"
WINDOW_TEMPLATE = run_study.STUDY / "window.sp.template"
WINDOW_POINT = ("ff", run_study.HIGH, run_study.TEMPERATURES[0])
# the binding 5 C steps, found from the study's own rows
HALVED_CORNERS = (("ss", run_study.HIGH, "tempco_nd_min_step_c"), ("ff", run_study.LOW, "resolution_step_c"))
ENABLE_ON = 1e-9
ENABLE_EDGE = 20e-12
SETTLE_AFTER = 2e-9
# the tap buffer's output, which the counter sees
COUNTED = "tapout"
# mismatch samples run again, whose draws must repeat to the digits that the table keeps
REPEATED_SEEDS = (1, 2, 3)
REPEATED_CORNERS = (("ss", run_study.HIGH), ("ff", run_study.LOW))
REPEAT_TOLERANCE = 1e-6


def study_rows(path):
    with open(path) as handle:
        return [row for row in csv.DictReader(handle) if row["ring"] == run_study.RECOMMENDED]


def study_point(rows, corner, supply, temperature):
    matches = [row for row in rows if row["kind"] in ("sweep", "fine") and row["corner"] == corner
               and float(row["supply_v"]) == supply and int(row["temperature_c"]) == temperature]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} study rows at {corner}, {supply:g} V, {temperature} C")
    return matches[0]


def window_job(row, corner, supply, temperature):
    ring = run_study.RINGS[run_study.RECOMMENDED]
    subcircuits, instances = run_study.ring_netlist(ring, enable_node="enable", supply=supply)
    enable_time = ring.enable_time(supply)
    stop = ENABLE_ON + enable_time + SETTLE_AFTER

    # the stopped ring rests with n2 high, then alternating round to n1 high
    nodes = [f"n{index}" for index in range(2, ring.size + 1)] + ["n1"]
    deck = string.Template(WINDOW_TEMPLATE.read_text()).substitute(
        title=f"{ring.name}, {ring.about}", corner=f"mos_{corner}", temperature=temperature,
        supply=f"{supply:g}", enable_on=ENABLE_ON, enable_on_end=ENABLE_ON + ENABLE_EDGE,
        enable_off=ENABLE_ON + enable_time, enable_off_end=ENABLE_ON + enable_time + ENABLE_EDGE,
        subcircuits=subcircuits, instances=instances, nodeset=run_study.nodeset(nodes, supply),
        step=row["step_s"], stop=f"{stop:.6g}", counted=COUNTED)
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


def halved_points(rows):
    ring = run_study.RINGS[run_study.RECOMMENDED]
    points = []
    for corner, supply, key in HALVED_CORNERS:
        grid = tuple(range(run_study.TEMPERATURES[0], run_study.TEMPERATURES[-1] + 1, run_study.FINE_STEP))
        summary = run_study.fine_summaries(rows, ring, {(corner, supply): grid})[(corner, supply)]
        middle = summary[key]
        points.append((corner, supply, (int(middle - run_study.FINE_STEP / 2), int(middle + run_study.FINE_STEP / 2))))
    return points


def halved_jobs(rows, points):
    ring = run_study.RINGS[run_study.RECOMMENDED]
    jobs = []
    for corner, supply, temperatures in points:
        for temperature in temperatures:
            row = study_point(rows, corner, supply, temperature)
            blocks = [("ring", temperature, float(row["step_s"]) / 2, float(row["stop_s"]), run_study.RISES)]
            folder = CHECKS / f"halved_{run_study.label_of(corner, supply)}_t{temperature}"
            jobs.append(Job(folder, run_study.ring_deck(ring, corner, supply, blocks),
                            run_study.expected(blocks, ring.loads is not None)))
    return jobs


def tempco(low, high, span):
    return (high - low) / (0.5 * (low + high) * span)


def repeated_samples(rows):
    """the study's mismatch samples that the check runs again, each as (corner, supply, seed, cold row, hot row)"""
    samples = []
    for corner, supply in REPEATED_CORNERS:
        for seed in REPEATED_SEEDS:
            matches = sorted((row for row in rows if row["kind"] == "mismatch" and row["corner"] == corner
                              and float(row["supply_v"]) == supply and row["seed"] == str(seed)),
                             key=lambda row: int(row["temperature_c"]))
            if len(matches) != 2:
                raise ValueError(f"{len(matches)} mismatch rows at {corner}, {supply:g} V, seed {seed}, not 2")
            samples.append((corner, supply, seed, *matches))
    return samples


def repeat_jobs(samples):
    ring = run_study.RINGS[run_study.RECOMMENDED]
    jobs = []
    for corner, supply, seed, *points in samples:
        blocks = [(label, int(row["temperature_c"]), float(row["step_s"]), float(row["stop_s"]), run_study.RISES)
                  for label, row in zip(("cold", "hot"), points)]
        folder = CHECKS / f"repeat_{run_study.label_of(corner, supply)}_seed{seed}"
        jobs.append(Job(folder, run_study.ring_deck(ring, f"{corner}_mismatch", supply, blocks),
                        run_study.expected(blocks, True), seed))
    return jobs


def repeat_difference(samples, frequencies):
    """largest relative difference between the study's and the rerun's frequencies, which must stay within
    REPEAT_TOLERANCE; frequencies holds (cold, hot) of each rerun sample"""
    if len(frequencies) != len(samples):
        raise ValueError(f"{len(frequencies)} reruns for {len(samples)} samples")
    largest = 0.0
    for (corner, supply, seed, *points), rerun in zip(samples, frequencies):
        if len(rerun) != len(points):
            raise ValueError(f"{corner}, {supply:g} V, seed {seed}: {len(rerun)} rerun frequencies, not {len(points)}")
        for row, again in zip(points, rerun):
            study = run_study.number(row["frequency_hz"], "frequency")
            again = run_study.number(again, "frequency")
            if study <= 0:
                raise ValueError(f"{corner}, {supply:g} V, seed {seed}: study frequency {study} Hz is not positive")
            difference = abs(again - study) / study
            if difference > REPEAT_TOLERANCE:
                raise ValueError(f"{corner}, {supply:g} V, seed {seed}, {row['temperature_c']} C: rerun "
                                 f"{again:.7e} Hz against {study:.7e} Hz, the draw does not repeat")
            largest = max(largest, difference)
    return largest


def parse(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--results", type=Path, default=run_study.STUDY / "results.csv")
    add_workers_option(parser)
    return parser.parse_args(argv)


def main():
    arguments = parse()
    ring = run_study.RINGS[run_study.RECOMMENDED]
    rows = study_rows(arguments.results)
    corner, supply, temperature = WINDOW_POINT
    point = study_point(rows, corner, supply, temperature)
    points = halved_points(rows)
    samples = repeated_samples(rows)
    halved_runs = halved_jobs(rows, points)
    jobs = [window_job(point, corner, supply, temperature)] + halved_runs + repeat_jobs(samples)
    results = run_all(jobs, workers=arguments.workers)

    # count and energy over one Enable window, against f T_EN and P T_EN of the sweep
    window = results[0]
    enable_time = ring.enable_time(supply)
    count = rising_edges(window.folder / "window.txt", supply / 2, ENABLE_ON, ENABLE_ON + enable_time)
    frequency, power = float(point["frequency_hz"]), float(point["power_w"])
    print(f"window at {corner}, {supply:g} V, {temperature} C, T_EN {enable_time * 1e6:g} us: "
          f"{count} rising edges of v({COUNTED}), f T_EN {frequency * enable_time:.1f}, "
          f"ratio {count / (frequency * enable_time):.4f}")
    energy = window.values["energy"]
    print(f"energy over the whole run {energy * 1e12:.2f} pJ, P T_EN {power * enable_time * 1e12:.2f} pJ, "
          f"ratio {energy / (power * enable_time):.4f}")

    # tempco of the binding steps at half the study's time step
    for index, (corner, supply, (cold, hot)) in enumerate(points):
        halved = [results[1 + 2 * index + offset].values["ring_frequency"] for offset in (0, 1)]
        study = [float(study_point(rows, corner, supply, t)["frequency_hz"]) for t in (cold, hot)]
        print(f"{corner}, {supply:g} V, {cold} to {hot} C: halved step {tempco(*halved, hot - cold) * 100:+.5f} %/C, "
              f"study {tempco(*study, hot - cold) * 100:+.5f} %/C")

    # the same mismatch decks and seeds again
    reruns = results[1 + len(halved_runs):]
    largest = repeat_difference(samples, [(rerun.values["cold_frequency"], rerun.values["hot_frequency"])
                                          for rerun in reruns])
    print(f"{len(samples)} mismatch samples run again ({', '.join(f'{c} {s:g} V' for c, s in REPEATED_CORNERS)}, "
          f"seeds {', '.join(str(seed) for seed in REPEATED_SEEDS)}): largest relative difference {largest:.1e}")
    print(f"{len(results)} runs, {sum(result.cpu_seconds for result in results):.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
