import argparse
import csv
import importlib.util
import string
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("run_study_logic_ring", STUDY / "run_study.py")
run_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_study)

from maads.spice import Job, add_workers_option, run_all  # noqa: E402

CHECKS = run_study.RUNS / "check"
CORNER = "tt"
SUPPLY = 0.9
TEMPERATURE = 25
CHAIN_STAGES = 8
CHAIN_PULSE = 3
HAND_OFFSET = 0.050
PERIOD_TOLERANCE = 0.03
CROSSING_TOLERANCE_V = 0.005
STEP_TOLERANCE_PCT = 0.002

CHAIN = """* chain of ${cell}, each stage driving the next one only

.lib cornerMOSlv.lib mos_${corner}
.include sg13g2_stdcell.spice
.temp ${temperature}

vdd vdd 0 ${supply}
vss vss 0 0
vin n0 0 pulse(0 ${supply} 1n 50p 50p ${width} ${period})

${chain}

.tran 0.5p ${stop} 0 0.5p

.meas tran rise_in when v(n4)=${half} rise=${pulse}
.meas tran fall_out when v(n5)=${half} fall=${pulse}
.meas tran fall_in when v(n4)=${half} fall=${pulse}
.meas tran rise_out when v(n5)=${half} rise=${pulse}

.end
"""


def chain_lines(cell, pins, stages=CHAIN_STAGES):
    lines = []
    for index in range(1, stages + 1):
        nets = {"Y": f"n{index}", "VDD": "vdd", "VSS": "vss"}
        for pin in pins:
            if pin not in nets and len(pin) == 1 and pin.isalpha():
                nets[pin] = f"n{index - 1}"
        unknown = [pin for pin in pins if pin not in nets]
        if unknown:
            raise ValueError(f"{cell} pin {unknown[0]} has no net in a chain")
        lines.append(f"x{index} " + " ".join(nets[pin] for pin in pins) + f" {cell}")
    return "\n".join(lines)


def agrees(figure, reference, tolerance):
    return abs(figure - reference) <= tolerance


def relative_differences(rows):
    points = {}
    for row in rows:
        points.setdefault(float(row["supply_v"]), {})[int(row["temperature_c"])] = float(row["frequency_hz"])
    return [(supply, (point[run_study.HOT] - point[run_study.COLD])
             / (0.5 * (point[run_study.HOT] + point[run_study.COLD])))
            for supply, point in sorted(points.items())]


def read(name):
    with open(STUDY / name) as handle:
        return list(csv.DictReader(handle))


def stage_delay_jobs(library_text, periods):
    # Drive the chain at the ring's own period and measure the third pulse, because the inner
    # node of a NAND2 charges while its output rests high, and a first edge after 1 ns at rest
    # falls about 5 % slower than an edge in the running ring.
    jobs = []
    for ring, cell in run_study.CELLS.items():
        period = periods[ring]
        deck = string.Template(CHAIN).substitute(
            cell=cell, corner=CORNER, temperature=TEMPERATURE, supply=f"{SUPPLY:.3f}",
            half=f"{SUPPLY / 2:.4f}", width=f"{period / 2 - 50e-12:.4g}", period=f"{period:.4g}",
            stop=f"{1e-9 + (CHAIN_PULSE + 0.6) * period:.4g}", pulse=CHAIN_PULSE,
            chain=chain_lines(cell, run_study.pin_order(cell, library_text)))
        jobs.append(Job(CHECKS / f"chain_{ring}", deck, ("rise_in", "fall_out", "fall_in", "rise_out")))
    return jobs


def ring_jobs(ring, corner, supply, temperatures, ring_text, step, stop, folder):
    return [Job(folder / f"t{temperature}",
                run_study.deck(ring_text, run_study.CELLS[ring], corner, supply, temperature,
                               step, stop, run_study.RISES),
                ("edge_first", "edge_last"))
            for temperature in temperatures]


def parse(argv=None):
    parser = argparse.ArgumentParser()
    add_workers_option(parser)
    return parser.parse_args(argv)


def main():
    arguments = parse()
    results = read("results.csv")
    summaries = read("summary.csv")
    crossings = read("crossing.csv")
    library_text = (run_study.kit_root() / run_study.CELL_LIBRARY).read_text()
    ring_texts = {ring: run_study.ring_lines(cell, run_study.pin_order(cell, library_text))
                  for ring, cell in run_study.CELLS.items()}
    checks = []
    spent = []

    # period at 25 C from the stage delay of a chain
    periods = {}
    for ring in run_study.CELLS:
        row = next(row for row in results
                   if row["kind"] == "run" and row["ring"] == ring and row["corner"] == CORNER
                   and float(row["supply_v"]) == SUPPLY and int(row["temperature_c"]) == TEMPERATURE)
        periods[ring] = 1.0 / float(row["frequency_hz"])
    jobs = stage_delay_jobs(library_text, periods)
    done = run_all(jobs, workers=arguments.workers)
    spent += done
    for job, result in zip(jobs, done):
        ring = job.folder.name.removeprefix("chain_")
        falling = result.values["fall_out"] - result.values["rise_in"]
        rising = result.values["rise_out"] - result.values["fall_in"]
        estimate = run_study.STAGES * (falling + rising)
        period = periods[ring]
        checks.append((f"{ring} period at {CORNER}, {SUPPLY} V, 25 C",
                       f"15 x ({falling * 1e12:.2f} + {rising * 1e12:.2f}) ps = {estimate * 1e9:.4f} ns",
                       f"{period * 1e9:.4f} ns", f"ratio {estimate / period:.4f}",
                       agrees(estimate / period, 1.0, PERIOD_TOLERANCE)))

    # crossing supply from three supplies run apart from the sweep
    hand = {}
    pilots, pilot_keys = [], []
    for row in crossings:
        if row["corner"] != CORNER:
            continue
        centre = round(float(row["crossing_supply_v"]), 3)
        for supply in (centre - HAND_OFFSET, centre, centre + HAND_OFFSET):
            supply = round(supply, 3)
            folder = CHECKS / f"crossing_{row['ring']}" / run_study.supply_name(supply)
            pilot_keys.append((row["ring"], supply, folder))
            pilots.append(Job(folder / "pilot",
                              run_study.deck(ring_texts[row["ring"]], row["cell"], CORNER, supply,
                                             run_study.PILOT_TEMPERATURE, run_study.PILOT_STEP,
                                             run_study.PILOT_STOP, run_study.PILOT_RISES),
                              ("edge_first", "edge_last")))
    jobs, job_keys = [], []
    done = run_all(pilots, workers=arguments.workers)
    spent += done
    for (ring, supply, folder), result in zip(pilot_keys, done):
        period = 1.0 / run_study.frequency_of(result, run_study.PILOT_RISES)
        step, stop = period / run_study.STEPS_PER_PERIOD, period * run_study.STOP_PERIODS
        for job in ring_jobs(ring, CORNER, supply, (run_study.COLD, run_study.HOT), ring_texts[ring],
                             step, stop, folder):
            jobs.append(job)
            job_keys.append((ring, supply, int(job.folder.name[1:])))
    done = run_all(jobs, workers=arguments.workers)
    spent += done
    for (ring, supply, temperature), result in zip(job_keys, done):
        hand.setdefault(ring, []).append({
            "supply_v": f"{supply:.3f}", "temperature_c": temperature,
            "frequency_hz": f"{run_study.frequency_of(result, run_study.RISES):.7e}"})
    for row in crossings:
        if row["corner"] != CORNER:
            continue
        found = run_study.crossing(hand[row["ring"]])
        study = float(row["crossing_supply_v"])
        differences = relative_differences(hand[row["ring"]])
        same_side = (differences[0][1] > 0) == (row["dependence_below"] == "RD")
        checks.append((f"{row['ring']} crossing supply at {CORNER}",
                       f"{found['crossing_supply_v']:.4f} V, hot against cold "
                       + ", ".join(f"{difference * 100:+.3f} % at {supply:.3f} V"
                                   for supply, difference in differences),
                       f"{study:.4f} V, {row['dependence_below']} below",
                       f"{(found['crossing_supply_v'] - study) * 1e3:+.1f} mV",
                       same_side and agrees(found["crossing_supply_v"], study, CROSSING_TOLERANCE_V)))

    # weakest tempco of the study at half its time step
    weakest = min(summaries, key=lambda row: abs(float(row["tempco_weakest_pct_per_c"])))
    middle = float(weakest["weakest_step_c"])
    temperatures = (int(middle - 10), int(middle + 10))
    rows = {int(row["temperature_c"]): row for row in results
            if row["kind"] == "run" and row["ring"] == weakest["ring"]
            and row["corner"] == weakest["corner"] and row["supply_v"] == weakest["supply_v"]}
    folder = CHECKS / f"halved_{weakest['ring']}_{weakest['corner']}_{weakest['supply_v']}v"
    jobs = ring_jobs(weakest["ring"], weakest["corner"], float(weakest["supply_v"]), temperatures,
                     ring_texts[weakest["ring"]], float(rows[temperatures[0]]["step_s"]) / 2,
                     float(rows[temperatures[0]]["stop_s"]), folder)
    done = run_all(jobs, workers=arguments.workers)
    spent += done
    halved = [(temperature, run_study.frequency_of(result, run_study.RISES))
              for temperature, result in zip(temperatures, done)]
    tempco = run_study.step_tempcos(halved)[0][1] * 100
    study = run_study.step_tempcos([(temperature, float(rows[temperature]["frequency_hz"]))
                                    for temperature in temperatures])[0][1] * 100
    checks.append((f"{weakest['ring']} weakest tempco at {weakest['corner']}, {weakest['supply_v']} V, "
                   f"{temperatures[0]} to {temperatures[1]} C",
                   f"{tempco:+.5f} %/C at half step", f"{study:+.5f} %/C",
                   f"{tempco - study:+.5f} %/C", agrees(tempco, study, STEP_TOLERANCE_PCT)))

    for name, figure, reference, difference, passed in checks:
        print(f"{'pass' if passed else 'FAIL'}  {name}: {figure}; study {reference}; {difference}")
    print(f"runs {len(spent)}, CPU {sum(result.cpu_seconds for result in spent):.1f} s")
    return 0 if all(check[-1] for check in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
