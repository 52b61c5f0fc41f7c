import argparse
import csv
import sys
from pathlib import Path

from maads import KIT
from maads.devices import kit_root
from maads.spice import Job, add_workers_option, run_all

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUNS = ROOT / "build" / "study" / "mux_gate_drive" / "merit"
TABLE = STUDY / "merit.csv"
MODELS = kit_root(KIT) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"

# one switch of NMOS 2 um and PMOS 4 um, each gate held by an ideal source at the level beyond its rail
N_WIDTH = 2.0
P_WIDTH = 4.0
BEYOND = (0.0, 0.15, 0.2, 0.25, 0.3)
PLAN_EXAMPLE = (1.3, -0.2, -0.1, 1.4)
RON_POINTS = (("ss", -55), ("ss", 125), ("tt", -55), ("ff", -55))
OFFSET = 0.005


def switch(n_on_off, p_on_off, on):
    n_gate = n_on_off[0] if on else n_on_off[1]
    p_gate = p_on_off[0] if on else p_on_off[1]
    return f"""xn out gn in 0 sg13_lv_nmos w={N_WIDTH}u l=0.13u ng=1
xp out gp in vdd sg13_lv_pmos w={P_WIDTH}u l=0.13u ng=1
vdd vdd 0 1.2
vgn gn 0 {n_gate}
vgp gp 0 {p_gate}
"""


def ron_deck(levels, corner, temperature):
    return f"""ron
.lib {MODELS} mos_{corner}
.temp {temperature}
{switch(levels[:2], levels[2:], True)}vin in 0 0
vd out in {OFFSET}
.dc vin 0 1.2 0.02
.control
run
let r = {OFFSET} / abs(i(vd))
meas dc ron_max max r
.endc
.end
"""


def leak_deck(levels):
    return f"""leak
.lib {MODELS} mos_ff
.temp 125
{switch(levels[:2], levels[2:], False)}vin in 0 1.2
vo out 0 0
.control
op
let first = abs(i(vo))
echo "leak_out_low = $&first"
alter vin 0
alter vo 1.2
op
let second = abs(i(vo))
echo "leak_out_high = $&second"
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ron times leakage of one switch at ideal gate levels")
    add_workers_option(parser)
    args = parser.parse_args(argv)

    # levels as NMOS on, NMOS off, PMOS on, PMOS off
    cases = {f"{beyond:g} V beyond each rail": (1.2 + beyond, -beyond, -beyond, 1.2 + beyond) for beyond in BEYOND}
    cases["the plan's example"] = PLAN_EXAMPLE
    jobs, keys = [], []
    for index, (name, levels) in enumerate(cases.items()):
        for corner, temperature in RON_POINTS:
            folder = RUNS / f"case{index}_{corner}_{temperature}".replace("-", "m")
            jobs.append(Job(folder, ron_deck(levels, corner, temperature), ("ron_max",)))
            keys.append((name, "ron"))
        jobs.append(Job(RUNS / f"case{index}_leak", leak_deck(levels), ("leak_out_low", "leak_out_high")))
        keys.append((name, "leak"))
    results = run_all(jobs, args.workers)

    rows = []
    for name, levels in cases.items():
        ron = max(result.values["ron_max"] for key, result in zip(keys, results) if key == (name, "ron"))
        leak = max(max(result.values["leak_out_low"], result.values["leak_out_high"])
                   for key, result in zip(keys, results) if key == (name, "leak"))
        on_off = [f"{level or 0.0:.3g}" for level in levels]
        rows.append({"case": name, "nmos_on_v": on_off[0], "nmos_off_v": on_off[1], "pmos_on_v": on_off[2],
                     "pmos_off_v": on_off[3], "ron_times_wn_kohm_um": f"{ron * N_WIDTH / 1e3:.3g}",
                     "leak_per_wn_na_per_um": f"{leak * 1e9 / N_WIDTH:.3g}",
                     "product_kohm_na": f"{ron * leak * 1e6:.3g}"})
    with open(TABLE, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(row)
    return 0


if __name__ == "__main__":
    sys.exit(main())
