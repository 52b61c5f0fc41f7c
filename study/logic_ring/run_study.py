import argparse
import csv
import string
import sys
from pathlib import Path

from maads.devices import kit_root
from maads.spice import Job, add_workers_option, run_all
from maads.subset import compare_row

ROOT = Path(__file__).resolve().parents[2]

STUDY = ROOT / "study" / "logic_ring"
RUNS = ROOT / "build" / "study" / "logic_ring"
SUBSET_RUNS = RUNS / "subset"
TEMPLATE = STUDY / "ring.sp.template"
CELL_LIBRARY = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CELLS = {"inv": "sg13g2_inv_1", "nand2": "sg13g2_nand2_1"}
STAGES = 15
CORNERS = ["tt", "ss", "ff"]
SUPPLIES = [0.9, 1.2]
TEMPERATURES = [-55, -35, -15, 5, 25, 45, 65, 85, 105, 125]
SWEEP_SUPPLIES = [round(0.700 + 0.025 * index, 3) for index in range(23)]
COLD = -55
HOT = 125
PILOT_TEMPERATURE = 25
PILOT_STEP = 20e-12
PILOT_STOP = 160e-9
PILOT_RISES = (2, 5)
STEPS_PER_PERIOD = 300
RISES = (6, 16)

# Stop after 28 pilot periods, not 24, because at 0.7 V and -55 C a ring runs at 0.69 of
# its 25 C frequency and would not reach its 16th rising edge in 24.
STOP_PERIODS = 28

# the summary row that the subset makes again, and the fields that say how long and where it ran
SUBSET = ("inv", "tt", 0.9)
SUBSET_IGNORED = ("cpu_s", "run_folder")


def pin_order(cell, library_text):
    for line in library_text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ValueError(f"the cell library has no subcircuit {cell}")


def ring_lines(cell, pins, stages=STAGES):
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"a ring needs an odd stage count of 3 or more, not {stages}")
    if "Y" not in pins or "A" not in pins:
        raise ValueError(f"{cell} pins {' '.join(pins)} hold no Y output or A input")

    # every input pin of a stage is tied to the output of the stage before it
    lines = []
    for index in range(1, stages + 1):
        nets = {"Y": f"n{index % stages + 1}", "VDD": "vdd", "VSS": "vss"}
        for pin in pins:
            if pin not in nets and len(pin) == 1 and pin.isalpha():
                nets[pin] = f"n{index}"
        unknown = [pin for pin in pins if pin not in nets]
        if unknown:
            raise ValueError(f"{cell} pin {unknown[0]} has no net in a ring")
        lines.append(f"x{index} " + " ".join(nets[pin] for pin in pins) + f" {cell}")
    return "\n".join(lines)


def supply_name(supply):
    return f"{supply:.3f}v"


def run_folder(ring, corner, supply, temperature=None, runs=RUNS):
    group = runs / f"{ring}_{corner}" / supply_name(supply)
    return group / ("pilot" if temperature is None else f"t{temperature}")


def deck(ring_text, cell, corner, supply, temperature, step, stop, rises):
    return string.Template(TEMPLATE.read_text()).substitute(
        stages=STAGES,
        cell=cell,
        corner=f"mos_{corner}",
        temperature=temperature,
        supply=f"{supply:.3f}",
        half=f"{supply / 2:.4f}",
        ring=ring_text,
        step=f"{step:.4g}",
        stop=f"{stop:.4g}",
        rise_first=rises[0],
        rise_last=rises[1],
    )


def frequency_of(result, rises):
    first = result.values["edge_first"]
    last = result.values["edge_last"]
    if not last > first:
        raise ValueError(f"run {result.folder}: rising edges out of order")
    return (rises[1] - rises[0]) / (last - first)


def relative(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def result_row(ring, corner, supply, temperature, kind, frequency, step, stop, result):
    return {
        "ring": ring,
        "cell": CELLS[ring],
        "corner": corner,
        "supply_v": f"{supply:.3f}",
        "temperature_c": temperature,
        "kind": kind,
        "frequency_hz": f"{frequency:.7e}",
        "step_s": f"{step:.4g}",
        "stop_s": f"{stop:.4g}",
        "cpu_s": f"{result.cpu_seconds:.2f}",
        "run": relative(result.folder),
    }


def simulate(rings, corners, supplies, sweep_supplies, workers, runs=RUNS):
    library_text = (kit_root() / CELL_LIBRARY).read_text()
    ring_texts = {ring: ring_lines(CELLS[ring], pin_order(CELLS[ring], library_text))
                  for ring in rings}

    # one temperature list per supply, so that a point shared by both grids runs once
    temperatures = {}
    for supply in supplies:
        temperatures.setdefault(supply, set()).update(TEMPERATURES)
    for supply in sweep_supplies:
        temperatures.setdefault(supply, set()).update((COLD, HOT))
    groups = [(ring, corner, supply) for ring in rings for corner in corners
              for supply in sorted(temperatures)]

    # size step and stop time of each group from a coarse pilot at 25 C
    pilots = [Job(run_folder(*group, runs=runs),
                  deck(ring_texts[group[0]], CELLS[group[0]], group[1], group[2], PILOT_TEMPERATURE,
                       PILOT_STEP, PILOT_STOP, PILOT_RISES),
                  ("edge_first", "edge_last"))
              for group in groups]
    rows = []
    sizes = {}
    for group, result in zip(groups, run_all(pilots, workers=workers)):
        period = 1.0 / frequency_of(result, PILOT_RISES)
        sizes[group] = (period / STEPS_PER_PERIOD, period * STOP_PERIODS)
        rows.append(result_row(*group, PILOT_TEMPERATURE, "pilot", 1.0 / period,
                               PILOT_STEP, PILOT_STOP, result))

    # one step size for every temperature of a group
    points = [(*group, temperature) for group in groups
              for temperature in sorted(temperatures[group[2]])]
    jobs = [Job(run_folder(*point, runs=runs),
                deck(ring_texts[point[0]], CELLS[point[0]], point[1], point[2], point[3],
                     *sizes[point[:3]], RISES),
                ("edge_first", "edge_last"))
            for point in points]
    for point, result in zip(points, run_all(jobs, workers=workers)):
        rows.append(result_row(*point, "run", frequency_of(result, RISES), *sizes[point[:3]], result))
    return rows


def step_tempcos(points):
    points = sorted(points)
    temperatures = [temperature for temperature, _ in points]
    if len(points) < 2:
        raise ValueError("a tempco needs two temperatures or more")
    if len(set(temperatures)) != len(temperatures):
        raise ValueError("a temperature appears twice")
    if any(not frequency > 0 for _, frequency in points):
        raise ValueError("a frequency is not positive")

    steps = []
    for (cold, low), (hot, high) in zip(points, points[1:]):
        middle = 0.5 * (low + high)
        steps.append((0.5 * (cold + hot), (high - low) / (middle * (hot - cold))))
    return steps


def sign_over_range(steps):
    if all(tempco > 0 for _, tempco in steps):
        return "+"
    if all(tempco < 0 for _, tempco in steps):
        return "-"
    return "turns over"


def group_points(rows, key):
    groups = {}
    for row in rows:
        if row.get("kind", "run") != "run":
            continue
        groups.setdefault(key(row), []).append(row)
    return groups


def summarize(rows, temperatures=TEMPERATURES):
    keys = {(row["ring"], row["corner"], float(row["supply_v"])) for row in rows}
    if len(keys) != 1:
        raise ValueError(f"a summary is of one ring, corner and supply, not {len(keys)}")
    found = sorted(int(row["temperature_c"]) for row in rows)
    missing = sorted(set(temperatures) - set(found))
    if missing:
        raise ValueError(f"no run at {', '.join(f'{value} C' for value in missing)}")
    if len(found) != len(set(found)) or set(found) != set(temperatures):
        raise ValueError(f"temperatures {found} are not the grid {list(temperatures)}")

    frequencies = {int(row["temperature_c"]): float(row["frequency_hz"]) for row in rows}
    steps = step_tempcos(frequencies.items())
    weakest = min(steps, key=lambda entry: abs(entry[1]))
    strongest = max(steps, key=lambda entry: abs(entry[1]))
    ring, corner, supply = keys.pop()
    return {
        "ring": ring,
        "cell": CELLS.get(ring, ring),
        "corner": corner,
        "supply_v": f"{supply:.3f}",
        "frequency_25c_hz": f"{frequencies[25]:.4e}" if 25 in frequencies else "",
        "tempco_weakest_pct_per_c": f"{weakest[1] * 100:+.4f}",
        "weakest_step_c": f"{weakest[0]:g}",
        "tempco_strongest_pct_per_c": f"{strongest[1] * 100:+.4f}",
        "strongest_step_c": f"{strongest[0]:g}",
        "sign": sign_over_range(steps),
    }


def crossing(rows, cold=COLD, hot=HOT):
    by_supply = {}
    for row in rows:
        temperature = int(row["temperature_c"])
        if temperature not in (cold, hot):
            continue
        point = by_supply.setdefault(round(float(row["supply_v"]), 6), {})
        if temperature in point:
            raise ValueError(f"two runs at {row['supply_v']} V and {temperature} C")
        point[temperature] = float(row["frequency_hz"])
    if len(by_supply) < 2:
        raise ValueError("a supply sweep needs two supplies or more")
    for supply, point in sorted(by_supply.items()):
        missing = [f"{value} C" for value in (cold, hot) if value not in point]
        if missing:
            raise ValueError(f"no run at {supply:.3f} V and {', '.join(missing)}")
        if not (point[cold] > 0 and point[hot] > 0):
            raise ValueError(f"a frequency at {supply:.3f} V is not positive")

    # relative difference of the hot and the cold frequency, positive where the ring is RD
    sweep = [(supply, (point[hot] - point[cold]) / (0.5 * (point[hot] + point[cold])))
             for supply, point in sorted(by_supply.items())]

    found = []
    for index, (supply, difference) in enumerate(sweep):
        if difference == 0:
            found.append((supply, index, index))
        elif index + 1 < len(sweep) and difference * sweep[index + 1][1] < 0:
            upper, next_difference = sweep[index + 1]
            supply_zero = supply - difference * (upper - supply) / (next_difference - difference)
            found.append((supply_zero, index, index + 1))

    span = f"{sweep[0][0]:.3f} to {sweep[-1][0]:.3f} V"
    if not found:
        side = "RD" if sweep[0][1] > 0 else "ND"
        raise ValueError(f"no crossing from {span}; the ring is {side} at every supply")
    if len(found) > 1:
        raise ValueError(f"{len(found)} crossings from {span}, at "
                         + ", ".join(f"{value:.3f} V" for value, _, _ in found))

    supply_zero, below, above = found[0]
    if below == above:
        below, above = max(below - 1, 0), min(above + 1, len(sweep) - 1)
    return {
        "crossing_supply_v": supply_zero,
        "supply_below_v": sweep[below][0],
        "difference_below": sweep[below][1],
        "supply_above_v": sweep[above][0],
        "difference_above": sweep[above][1],
    }


def summary_row(group, pilot):
    summary = summarize(group)
    summary["runs"] = len(group) + 1
    summary["cpu_s"] = f"{cpu_of(group) + cpu_of([pilot]):.1f}"
    summary["run_folder"] = str(Path(pilot["run"]).parent)
    return summary


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def output_folder(rings, corners, supplies, sweep_supplies):
    # write the committed files only from a full run, so that a subset never replaces them
    full = (list(rings) == list(CELLS) and list(corners) == CORNERS
            and list(supplies) == SUPPLIES and list(sweep_supplies) == SWEEP_SUPPLIES)
    return STUDY if full else RUNS


def cpu_of(rows):
    return sum(float(row["cpu_s"]) for row in rows)


def parse(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rings", nargs="+", choices=list(CELLS), default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--supplies", type=float, nargs="+", default=SUPPLIES)
    parser.add_argument("--sweep-supplies", type=float, nargs="+", default=SWEEP_SUPPLIES)
    add_workers_option(parser)
    parser.add_argument("--subset", action="store_true",
                        help=f"run the group of one committed summary row under {relative(SUBSET_RUNS)} "
                             "and compare the row it makes")
    arguments = parser.parse_args(argv)
    selection = (arguments.rings, arguments.corners, arguments.supplies, arguments.sweep_supplies)
    if arguments.subset and selection != (list(CELLS), CORNERS, SUPPLIES, SWEEP_SUPPLIES):
        parser.error("--subset runs its own group and takes no --rings, --corners, --supplies or --sweep-supplies")
    return arguments


def subset_key():
    ring, corner, supply = SUBSET
    return {"ring": ring, "corner": corner, "supply_v": f"{supply:.3f}"}


def subset_verdict(made, table=STUDY / "summary.csv"):
    return compare_row(made, table, subset_key(), SUBSET_IGNORED)


def run_subset(workers):
    ring, corner, supply = SUBSET
    rows = simulate([ring], [corner], [supply], [], workers, SUBSET_RUNS)
    pilot = next(row for row in rows if row["kind"] == "pilot")
    made = summary_row([row for row in rows if row["kind"] == "run"], pilot)
    write_csv(SUBSET_RUNS / "results.csv", rows)
    write_csv(SUBSET_RUNS / "summary.csv", [made])

    matched, lines = subset_verdict(made)
    print(f"subset {ring} {corner} {supply_name(supply)} against {relative(STUDY / 'summary.csv')}")
    for line in lines:
        print(line)
    print(f"runs {len(rows)}, CPU {cpu_of(rows):.1f} s, written to {relative(SUBSET_RUNS)}")
    return 0 if matched else 1


def main():
    arguments = parse()
    if arguments.subset:
        return run_subset(arguments.workers)

    rows = simulate(arguments.rings, arguments.corners, arguments.supplies, arguments.sweep_supplies,
                    arguments.workers)

    # keep every run's figure under build before any summary can refuse it
    write_csv(RUNS / "results.csv", rows)

    groups = group_points(rows, lambda row: (row["ring"], row["corner"], float(row["supply_v"])))
    pilots = {(row["ring"], row["corner"], float(row["supply_v"])): row
              for row in rows if row["kind"] == "pilot"}
    summaries = []
    for ring in arguments.rings:
        for corner in arguments.corners:
            for supply in arguments.supplies:
                key = (ring, corner, supply)
                group = [row for row in groups[key] if int(row["temperature_c"]) in TEMPERATURES]
                summaries.append(summary_row(group, pilots[key]))

    crossings = []
    for ring in arguments.rings:
        for corner in arguments.corners:
            keys = [(ring, corner, supply) for supply in arguments.sweep_supplies]
            sweep = [row for key in keys for row in groups[key]
                     if int(row["temperature_c"]) in (COLD, HOT)]
            try:
                found = crossing(sweep)
            except ValueError as error:
                raise SystemExit(f"{ring} ring at {corner}: {error}") from None
            crossings.append({
                "ring": ring,
                "cell": CELLS[ring],
                "corner": corner,
                "crossing_supply_v": f"{found['crossing_supply_v']:.4f}",
                "supply_below_v": f"{found['supply_below_v']:.3f}",
                "difference_below_pct": f"{found['difference_below'] * 100:+.3f}",
                "supply_above_v": f"{found['supply_above_v']:.3f}",
                "difference_above_pct": f"{found['difference_above'] * 100:+.3f}",
                "dependence_below": "RD" if found["difference_below"] > 0 else "ND",
                "runs": len(sweep) + len(keys),
                "cpu_s": f"{cpu_of(sweep) + cpu_of([pilots[key] for key in keys]):.1f}",
            })

    out = output_folder(arguments.rings, arguments.corners, arguments.supplies,
                        arguments.sweep_supplies)
    write_csv(out / "results.csv", rows)
    write_csv(out / "summary.csv", summaries)
    write_csv(out / "crossing.csv", crossings)

    for summary in summaries:
        print(summary["ring"], summary["corner"], summary["supply_v"], summary["frequency_25c_hz"],
              summary["tempco_weakest_pct_per_c"], summary["sign"], summary["cpu_s"])
    for row in crossings:
        print(row["ring"], row["corner"], "crossing", row["crossing_supply_v"], "V", row["cpu_s"])
    print(f"runs {len(rows)}, CPU {cpu_of(rows):.1f} s, written to {relative(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
