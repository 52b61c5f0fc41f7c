import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
RUNS = Path("/tmp/op_low_resolution_runs")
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
WORKERS = 3


def group_name(length, corner, supply):
    return f"l{length:.2f}_{corner}_{supply:.1f}v"


def write_deck(folder, length, corner, supply, temperature, step, stop, rise_first, rise_last):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    deck = string.Template(TEMPLATE.read_text()).substitute(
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
    (folder / "deck.sp").write_text(deck)


def measure(value_name, log):
    match = re.search(rf"^{value_name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    return float(match.group(1)) if match else None


def run_deck(folder, periods):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    # reap the child with wait4 so that its own CPU time is known while other workers run
    with open(folder / "ngspice.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_seconds = usage.ru_utime + usage.ru_stime

    log = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exit code {process.returncode}")
    first = measure("edge_first", log)
    last = measure("edge_last", log)
    if first is None or last is None or last <= first:
        raise RuntimeError(f"{folder}: rising edges not measured")
    return periods / (last - first), cpu_seconds


def run_group(length, corner, supply):
    group = RUNS / group_name(length, corner, supply)

    # size step and stop time from a coarse pilot
    pilot = group / "pilot"
    write_deck(pilot, length, corner, supply, PILOT_TEMPERATURE, PILOT_STEP, PILOT_STOP, 3, 8)
    frequency, pilot_seconds = run_deck(pilot, 5)
    period = 1.0 / frequency
    step = period / STEPS_PER_PERIOD
    stop = period * STOP_PERIODS

    # temperature sweep at one step size
    rows = []
    for temperature in TEMPERATURES:
        folder = group / f"t{temperature}"
        write_deck(folder, length, corner, supply, temperature, step, stop, RISE_FIRST, RISE_LAST)
        frequency, cpu_seconds = run_deck(folder, RISE_LAST - RISE_FIRST)
        rows.append({
            "length_um": f"{length:.2f}",
            "corner": corner,
            "supply_v": f"{supply:.1f}",
            "temperature_c": temperature,
            "frequency_hz": f"{frequency:.7e}",
            "step_s": f"{step:.4g}",
            "stop_s": f"{stop:.4g}",
            "cpu_s": f"{cpu_seconds:.2f}",
            "run": str(folder),
        })
    return rows, pilot_seconds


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
        "run_folder": str(RUNS / group_name(float(rows[0]["length_um"]), rows[0]["corner"],
                                            float(rows[0]["supply_v"]))),
    }


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lengths", type=float, nargs="+", default=LENGTHS_UM)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--supplies", type=float, nargs="+", default=SUPPLIES)
    arguments = parser.parse_args()

    groups = [(length, corner, supply) for length in arguments.lengths
              for corner in arguments.corners for supply in arguments.supplies]
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_group, *group): group for group in groups}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
                print("done", group_name(*futures[future]), flush=True)
            except Exception as error:
                failures.append(str(error))
                print("failed", error, file=sys.stderr, flush=True)

    # write nothing when any run failed, so no missing point reads as a result
    if failures:
        print(f"{len(failures)} group(s) failed", file=sys.stderr)
        return 1

    rows = [row for group in groups for row in results[group][0]]
    summaries = [summarize(*results[group]) for group in groups]
    write_csv(STUDY / "results.csv", rows)
    write_csv(STUDY / "summary.csv", summaries)
    for summary in summaries:
        print(summary["length_um"], summary["corner"], summary["supply_v"],
              summary["frequency_25c_hz"], summary["tempco_min_pct_per_c"],
              summary["monotonic"], summary["resolution_max_c"], summary["cpu_s"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
