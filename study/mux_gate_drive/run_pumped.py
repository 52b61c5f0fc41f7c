import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from maads import KIT, mux, stress
from maads.devices import kit_root
from maads.spice import SimulationError, add_workers_option

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUNS = ROOT / "build" / "study" / "mux_gate_drive" / "pumped"
TABLE = STUDY / "pumped_results.csv"
MODELS = kit_root(KIT) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
SUPPLY = 1.2
POINTS = (("tt", 27), ("tt", -55), ("tt", 125), ("ss", -55), ("ss", 125), ("ff", -55), ("ff", 125))
COLUMNS = ("attempt", "name", "corner", "temperature_c", "vpos_v", "vneg_v", "settle_ns", "supply_ua", "period_ns",
           "ron_max_ohm", "ron_channel", "ron_at_v", "leak_max_na", "leak_case", "leak_en_low_na", "leak_en_low_case",
           "stress_max_v", "stress_device",
           "forward_bias_max_v", "forward_device", "note", "run")


@dataclass(frozen=True)
class Attempt:
    number: int
    name: str
    netlist: Path


ATTEMPTS = (
    Attempt(3, "ladder_flip", STUDY / "ladder_flip.spice"),
    Attempt(4, "ladder_cross", STUDY / "ladder_cross.spice"),
    Attempt(5, "divider_pumps", STUDY / "divider_pumps.spice"),
    Attempt(6, "running_generator", ROOT / "netlist" / "test_mux.spice"),
)


def header(folder, corner, temperature):
    path = folder / f"{corner}_{temperature}.spice"
    path.write_text(f".lib {MODELS} mos_{corner}\n.temp {temperature}\n.param vdd={SUPPLY}\n")
    return path


def attempt_figures(waves, found):
    # each figure on its own, so that an attempt whose levels never settle still gives the others
    figures, notes = {}, []
    schedule = mux.plan(SUPPLY)
    edges = mux.rising(waves["time"], waves[mux.CLOCK], SUPPLY / 2)
    periods = [last - first for first, last in zip(edges, edges[1:])]
    figures["period_ns"] = sum(periods) / len(periods) * 1e9 if periods else None
    try:
        levels, supply = mux.levels(waves, edges, schedule.settled)
        figures.update(vpos_v=levels["xdut.vpos"], vneg_v=levels["xdut.vneg"], supply_ua=supply * 1e6)
        figures["settle_ns"] = mux.settle_time(waves, edges, levels, schedule.settled) * 1e9
    except mux.MuxError as error:
        notes.append(str(error))
    try:
        worst = {channel: max(mux.ron_sweep(waves, edges, segments)) for channel, segments in schedule.ramps.items()}
        channel = max(worst, key=lambda name: worst[name][0])
        figures.update(ron_max_ohm=worst[channel][0], ron_channel=channel, ron_at_v=worst[channel][1])
    except mux.MuxError as error:
        notes.append(str(error))
    try:
        leaks = {case.name: mux.off_leakage(waves, edges, case) for case in schedule.leaks}
        case = max(leaks, key=leaks.get)
        figures.update(leak_max_na=leaks[case] * 1e9, leak_case=case)
    except mux.MuxError as error:
        notes.append(str(error))
    try:
        _, leaks, _ = mux.disabled_leakage(waves, edges, schedule.disabled)
        case = max(leaks, key=leaks.get)
        figures.update(leak_en_low_na=leaks[case] * 1e9, leak_en_low_case=case)
    except mux.MuxError as error:
        notes.append(str(error))
    records = stress.stress(found, waves, isolation="vdd")
    by_voltage, by_forward = stress.worst(records)
    figures.update(stress_max_v=by_voltage.voltage, stress_device=f"{by_voltage.device.name} {by_voltage.terminals}",
                   forward_bias_max_v=by_forward.forward_bias,
                   forward_device=f"{by_forward.device.name} {by_forward.junction}")
    figures["note"] = "; ".join(notes)
    return figures


def run_point(attempt, corner, temperature):
    folder = RUNS / attempt.name / f"{corner}_{temperature}".replace("-", "m")
    headers = RUNS / "headers"
    headers.mkdir(parents=True, exist_ok=True)
    text = stress.read_netlist(attempt.netlist)
    found = stress.devices(text, mux.CELL, "xdut", list(mux.NETS))
    nets = {net for device in found for net in (device.drain, device.gate, device.source, device.bulk)}
    probes = sorted((nets | {mux.CLOCK, *mux.LEVELS}) - {"0"})
    row = {"attempt": attempt.number, "name": attempt.name, "corner": corner, "temperature_c": temperature}
    try:
        result = mux.simulate(folder, f"{corner} {temperature} C", header(headers, corner, temperature),
                              attempt.netlist, SUPPLY, probes)
    except SimulationError as error:
        row.update(note=f"simulation failed: {error}".splitlines()[0], run=str(folder.relative_to(ROOT)))
        return row
    waves = stress.read_waves(result.folder / mux.WAVES)
    row.update(attempt_figures(waves, found))
    row["run"] = str(result.folder.relative_to(ROOT))
    return row


def rounded(value):
    return f"{value:.4g}" if isinstance(value, float) else value


def main(argv=None):
    parser = argparse.ArgumentParser(description="pumped gate-drive attempts of the test mux on the mux bench")
    parser.add_argument("--attempts", nargs="+", choices=[attempt.name for attempt in ATTEMPTS],
                        default=[attempt.name for attempt in ATTEMPTS])
    add_workers_option(parser)
    args = parser.parse_args(argv)

    chosen = [attempt for attempt in ATTEMPTS if attempt.name in args.attempts]
    tasks = [(attempt, corner, temperature) for attempt in chosen for corner, temperature in POINTS]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        rows = list(pool.map(lambda task: run_point(*task), tasks))

    # rows of attempts not run this time stay as the table holds them
    kept = []
    if TABLE.is_file():
        with open(TABLE, newline="") as table:
            kept = [row for row in csv.DictReader(table) if row["name"] not in args.attempts]
    with open(TABLE, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=COLUMNS)
        writer.writeheader()
        written = kept + [{column: rounded(row.get(column, "")) for column in COLUMNS} for row in rows]
        writer.writerows(sorted(written, key=lambda row: int(row["attempt"])))
    for row in rows:
        print(" ".join(f"{column}={rounded(row.get(column, ''))}" for column in COLUMNS[1:20]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
