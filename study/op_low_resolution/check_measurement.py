import argparse
import csv
import string
import sys

import run_study
from maads.spice import Job, add_workers_option, run, run_all

CHECKS = run_study.RUNS / "check"
LENGTH_UM = 0.16
CORNER = "tt"
SUPPLY = 0.9
TEMPERATURE = 25
CHAIN_STAGES = 8
SETTLE_PERIODS = 8
HALVED_TEMPERATURES = (-55, -35)

CHAIN = """* inverter chain, fanout of one, for the stage delay
.lib cornerMOSlv.lib mos_${corner}
.temp ${temperature}

vdd vdd 0 ${supply}
vss vss 0 0
vin n0 0 pulse(0 ${supply} 1n 50p 50p 2n 4n)

.subckt inverter in out vdd vss
xmn out in vss vss sg13_lv_nmos w=${width_n} l=${length}
xmp out in vdd vdd sg13_lv_pmos w=${width_p} l=${length}
.ends

${stages}

.tran 0.5p 6n 0 0.5p

.meas tran rise_in when v(n3)=${half} rise=1
.meas tran fall_out when v(n4)=${half} fall=1
.meas tran fall_in when v(n3)=${half} fall=1
.meas tran rise_out when v(n4)=${half} rise=1

.end
"""
EDGES = ("rise_in", "fall_out", "fall_in", "rise_out")


def stage_delay():
    stages = "\n".join(f"x{index} n{index - 1} n{index} vdd vss inverter"
                       for index in range(1, CHAIN_STAGES + 1))
    deck = string.Template(CHAIN).substitute(
        corner=CORNER, temperature=TEMPERATURE, supply=SUPPLY, half=SUPPLY / 2,
        width_n=f"{run_study.WIDTH_N_UM}u", width_p=f"{run_study.WIDTH_P_UM}u",
        length=f"{LENGTH_UM}u", stages=stages)
    values = run(Job(CHECKS / "chain", deck, expect=EDGES)).values
    return values["fall_out"] - values["rise_in"], values["rise_out"] - values["fall_in"]


def window_count(frequency, step):
    stop = (SETTLE_PERIODS + 2) / frequency + run_study.ENABLE_TIME
    deck = run_study.deck(LENGTH_UM, CORNER, SUPPLY, TEMPERATURE, step, stop, 1, 2)

    # run the transient from the control block, so that it runs once and v(n1) is written as data
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    deck = deck.replace(tran, "").replace(
        "\n.end", f"\n.control\n{tran[1:]}\nwrdata window.dat v(n1)\n.endc\n.end")
    result = run(Job(CHECKS / "window", deck))

    times, voltages = [], []
    for line in (result.folder / "window.dat").read_text().splitlines():
        time, voltage = (float(field) for field in line.split())
        times.append(time)
        voltages.append(voltage)

    half = SUPPLY / 2
    crossings = []
    for index in range(1, len(times)):
        if voltages[index - 1] < half <= voltages[index]:
            crossings.append(times[index - 1] + (half - voltages[index - 1]) * (
                times[index] - times[index - 1]) / (voltages[index] - voltages[index - 1]))

    # count rising edges in one enable window that opens at a settled edge
    start = crossings[SETTLE_PERIODS - 1]
    return sum(1 for crossing in crossings if start < crossing <= start + run_study.ENABLE_TIME)


def halved_step(rows, workers):
    jobs = [run_study.edge_job(CHECKS / f"halved_t{temperature}",
                               run_study.deck(LENGTH_UM, CORNER, SUPPLY, temperature,
                                              float(rows[temperature]["step_s"]) / 2,
                                              float(rows[temperature]["stop_s"]),
                                              run_study.RISE_FIRST, run_study.RISE_LAST))
            for temperature in HALVED_TEMPERATURES]
    results = run_all(jobs, workers=workers)
    return {temperature: run_study.frequency(result, run_study.RISE_LAST - run_study.RISE_FIRST)
            for temperature, result in zip(HALVED_TEMPERATURES, results)}


def tempco(frequencies):
    cold, hot = HALVED_TEMPERATURES
    middle = 0.5 * (frequencies[cold] + frequencies[hot])
    return (frequencies[hot] - frequencies[cold]) / (middle * (hot - cold))


def parse(argv=None):
    parser = argparse.ArgumentParser()
    add_workers_option(parser)
    return parser.parse_args(argv)


def main():
    arguments = parse()
    with open(run_study.STUDY / "results.csv") as handle:
        rows = {int(row["temperature_c"]): row for row in csv.DictReader(handle)
                if float(row["length_um"]) == LENGTH_UM and row["corner"] == CORNER
                and float(row["supply_v"]) == SUPPLY}
    frequency = float(rows[TEMPERATURE]["frequency_hz"])

    falling, rising = stage_delay()
    estimate = 15 * (falling + rising)
    print(f"stage delay: falling {falling * 1e12:.2f} ps, rising {rising * 1e12:.2f} ps")
    print(f"period: 15 x (falling + rising) {estimate * 1e9:.4f} ns, "
          f"study {1e9 / frequency:.4f} ns, ratio {estimate * frequency:.4f}")

    count = window_count(frequency, float(rows[TEMPERATURE]["step_s"]))
    print(f"count in {run_study.ENABLE_TIME * 1e6:g} us: edges {count}, "
          f"f x T_EN {frequency * run_study.ENABLE_TIME:.2f}")

    study = {temperature: float(rows[temperature]["frequency_hz"])
             for temperature in HALVED_TEMPERATURES}
    halved = halved_step(rows, arguments.workers)
    for temperature in HALVED_TEMPERATURES:
        print(f"halved step at {temperature} C: {halved[temperature]:.7e} Hz, "
              f"study {study[temperature]:.7e} Hz")
    print(f"tempco {HALVED_TEMPERATURES}: halved step {tempco(halved) * 100:+.5f} %/C, "
          f"study {tempco(study) * 100:+.5f} %/C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
