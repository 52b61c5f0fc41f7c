import argparse
import csv
import string
import sys
from pathlib import Path

from maads.spice import Job, add_workers_option, run_all
from maads.subset import compare_row

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUNS = ROOT / "build" / "study" / "op_low_resolution"
SUBSET_RUNS = RUNS / "subset"
TEMPLATE = STUDY / "ring.sp.template"

LENGTHS_UM = [0.13, 0.15, 0.16, 0.20]
CORNERS = ["tt", "ss", "ff"]
SUPPLIES = [0.9, 1.2]
TEMPERATURES = [-55, -35, -15, 5, 25, 45, 65, 85, 105, 125]
WIDTH_N_UM = 0.15
WIDTH_P_UM = 0.30
ENABLE_TIME = 1.1e-6
PILOT_TEMPERATURE = 25
PILOT_STEP = 10e-12
PILOT_STOP = 80e-9
STEPS_PER_PERIOD = 300
STOP_PERIODS = 24
RISE_FIRST = 6
RISE_LAST = 16

# the summary row that the subset makes again, and the fields that say how long and where it ran
SUBSET = (0.16, "tt", 0.9)
SUBSET_IGNORED = ("cpu_s", "run_folder")


def group_name(length, corner, supply):
    return f"l{length:.2f}_{corner}_{supply:.1f}v"


def deck(length, corner, supply, temperature, step, stop, rise_first, rise_last):
    return string.Template(TEMPLATE.read_text()).substitute(
        corner=f"mos_{corner}",
        supply=f"{supply}",
        temperature=f"{temperature}",
        width_n=f"{WIDTH_N_UM}u",
        width_p=f"{WIDTH_P_UM}u",
        length=f"{length}u",
        step=f"{step:.4g}",
        stop=f"{stop:.4g}",
        rise_first=rise_first,
        rise_last=rise_last,
    )


def edge_job(folder, text):
    return Job(folder, text, expect=("edge_first", "edge_last"))


def frequency(result, periods):
    first, last = result.values["edge_first"], result.values["edge_last"]
    if last <= first:
        raise RuntimeError(f"{result.folder}: rising edges out of order")
    return periods / (last - first)


def run_groups(groups, runs, workers):

    # size step and stop time from a coarse pilot
    pilots = run_all([edge_job(runs / group_name(*group) / "pilot",
                               deck(*group, PILOT_TEMPERATURE, PILOT_STEP, PILOT_STOP, 3, 8))
                      for group in groups], workers)
    sizes = {}
    for group, pilot in zip(groups, pilots):
        period = 1.0 / frequency(pilot, 5)
        sizes[group] = (period / STEPS_PER_PERIOD, period * STOP_PERIODS, pilot.cpu_seconds)

    # temperature sweep at one step size
    jobs, keys = [], []
    for group in groups:
        step, stop, _ = sizes[group]
        for temperature in TEMPERATURES:
            jobs.append(edge_job(runs / group_name(*group) / f"t{temperature}",
                                 deck(*group, temperature, step, stop, RISE_FIRST, RISE_LAST)))
            keys.append((group, temperature))
    results = {group: ([], sizes[group][2]) for group in groups}
    for (group, temperature), result in zip(keys, run_all(jobs, workers)):
        length, corner, supply = group
        step, stop, _ = sizes[group]
        results[group][0].append({
            "length_um": f"{length:.2f}",
            "corner": corner,
            "supply_v": f"{supply:.1f}",
            "temperature_c": temperature,
            "frequency_hz": f"{frequency(result, RISE_LAST - RISE_FIRST):.7e}",
            "step_s": f"{step:.4g}",
            "stop_s": f"{stop:.4g}",
            "cpu_s": f"{result.cpu_seconds:.2f}",
            "run": str(result.folder.relative_to(ROOT)),
        })
    return results


def summarize(rows, pilot_seconds):
    frequencies = [float(row["frequency_hz"]) for row in rows]
    temperatures = [row["temperature_c"] for row in rows]
    steps = []
    for index in range(len(rows) - 1):
        span = temperatures[index + 1] - temperatures[index]
        middle = 0.5 * (frequencies[index] + frequencies[index + 1])
        tempco = (frequencies[index + 1] - frequencies[index]) / (middle * span)
        resolution = 1.0 / (middle * ENABLE_TIME * abs(tempco)) if tempco != 0 else float("inf")
        steps.append((0.5 * (temperatures[index] + temperatures[index + 1]), tempco, resolution))
    weakest = min(steps, key=lambda entry: abs(entry[1]))
    signs = {(entry[1] > 0) - (entry[1] < 0) for entry in steps}

    # a sign change means the frequency turns over between two points, where one count spans
    # any temperature, so the worst resolution is unbounded whatever the grid points give
    monotonic = len(signs) == 1 and 0 not in signs
    worst = max(entry[2] for entry in steps) if monotonic else float("inf")

    return {
        "length_um": rows[0]["length_um"],
        "corner": rows[0]["corner"],
        "supply_v": rows[0]["supply_v"],
        "frequency_25c_hz": f"{frequencies[temperatures.index(25)]:.4e}",
        "tempco_min_pct_per_c": f"{weakest[1] * 100:+.4g}",
        "sign": "+" if weakest[1] > 0 else "-",
        "monotonic": int(monotonic),
        "tempco_max_pct_per_c": f"{max(steps, key=lambda entry: abs(entry[1]))[1] * 100:+.4g}",
        "weakest_step_c": f"{weakest[0]:g}",
        "resolution_max_c": f"{worst:.3f}",
        "resolution_min_c": f"{min(entry[2] for entry in steps):.3f}",
        "runs": len(rows) + 1,
        "cpu_s": f"{pilot_seconds + sum(float(row['cpu_s']) for row in rows):.1f}",
        "run_folder": str(Path(rows[0]["run"]).parent),
    }


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def parse(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--lengths", type=float, nargs="+", default=LENGTHS_UM)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--supplies", type=float, nargs="+", default=SUPPLIES)
    add_workers_option(parser)
    parser.add_argument("--subset", action="store_true",
                        help="run the group of one committed summary row under build/study/op_low_resolution/subset "
                             "and compare the row it makes")
    arguments = parser.parse_args(argv)
    selection = (arguments.lengths, arguments.corners, arguments.supplies)
    if arguments.subset and selection != (LENGTHS_UM, CORNERS, SUPPLIES):
        parser.error("--subset runs its own group and takes no --lengths, --corners or --supplies")
    return arguments


def subset_key():
    length, corner, supply = SUBSET
    return {"length_um": f"{length:.2f}", "corner": corner, "supply_v": f"{supply:.1f}"}


def subset_verdict(made, table=STUDY / "summary.csv"):
    return compare_row(made, table, subset_key(), SUBSET_IGNORED)


def run_subset(workers):
    results = run_groups([SUBSET], SUBSET_RUNS, workers)
    rows, pilot_seconds = results[SUBSET]
    made = summarize(rows, pilot_seconds)
    write_csv(SUBSET_RUNS / "results.csv", rows)
    write_csv(SUBSET_RUNS / "summary.csv", [made])

    matched, lines = subset_verdict(made)
    print(f"subset {group_name(*SUBSET)} against {(STUDY / 'summary.csv').relative_to(ROOT)}")
    for line in lines:
        print(line)
    print(f"runs {made['runs']}, CPU {made['cpu_s']} s, written to {SUBSET_RUNS.relative_to(ROOT)}")
    return 0 if matched else 1


def main():
    arguments = parse()
    if arguments.subset:
        return run_subset(arguments.workers)

    groups = [(length, corner, supply) for length in arguments.lengths
              for corner in arguments.corners for supply in arguments.supplies]

    # only the whole study replaces the committed tables; a subset writes beside its runs
    whole = sorted(groups) == sorted((length, corner, supply) for length in LENGTHS_UM
                                     for corner in CORNERS for supply in SUPPLIES)
    results = run_groups(groups, RUNS, arguments.workers)

    rows = [row for group in groups for row in results[group][0]]
    summaries = [summarize(*results[group]) for group in groups]
    tables = STUDY if whole else RUNS
    write_csv(tables / "results.csv", rows)
    write_csv(tables / "summary.csv", summaries)
    print(f"tables written to {tables}")
    for summary in summaries:
        print(summary["length_um"], summary["corner"], summary["supply_v"],
              summary["frequency_25c_hz"], summary["tempco_min_pct_per_c"],
              summary["monotonic"], summary["resolution_max_c"], summary["cpu_s"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
