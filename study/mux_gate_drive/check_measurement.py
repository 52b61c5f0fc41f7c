import argparse
import sys
from pathlib import Path

from maads import KIT
from maads.devices import kit_root
from maads.spice import Job, run

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUNS = ROOT / "build" / "study" / "mux_gate_drive" / "check"
MODELS = kit_root(KIT) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
OFFSET = 0.01

# the switch of netlist/test_mux.spice, one per channel
SWITCH = """xn{name} out {gn} {node} 0 sg13_lv_nmos w=0.72u l=0.13u ng=1
xp{name} out {gp} {node} vdd sg13_lv_pmos w=1.44u l=0.13u ng=2
"""


def ron_deck(corner, temperature, vpos, vneg):
    return f"""ron of the switch with its gates held at the settled levels
.lib {MODELS} mos_{corner}
.temp {temperature}
{SWITCH.format(name="on", gn="gn", gp="gp", node="in")}vdd vdd 0 1.2
vgn gn 0 {vpos}
vgp gp 0 {vneg}
vin in 0 0
vd out in {OFFSET}
.dc vin 0 0.6 0.02
.control
run
let r = {OFFSET} / abs(i(vd))
meas dc ron_low max r
.endc
.end
"""


def ron_high_deck(corner, temperature, vpos, vneg):
    return ron_deck(corner, temperature, vpos, vneg).replace(
        f"vd out in {OFFSET}", f"vd in out {OFFSET}").replace(".dc vin 0 0.6 0.02", ".dc vin 0.6 1.2 0.02").replace(
        "ron_low", "ron_high")


def leak_deck(corner, temperature, vpos, vneg):
    return f"""leak of one off switch, and at the output with the other channel on
.lib {MODELS} mos_{corner}
.temp {temperature}
{SWITCH.format(name="off", gn="gnoff", gp="gpoff", node="inoff")}{SWITCH.format(name="on", gn="gnon", gp="gpon", node="inon")}vdd vdd 0 1.2
vgnoff gnoff 0 {vneg}
vgpoff gpoff 0 {vpos}
vgnon gnon 0 {vpos}
vgpon gpon 0 {vneg}
vinoff inoff 0 1.2
vinon inon 0 0
vo out 0 0
.control
op
let pad = abs(i(vo))
let gate = abs(i(vgnon))
echo "pad_out_low = $&pad"
echo "on_gate_out_low = $&gate"
alter vinoff 0
alter vinon 1.2
alter vo 1.2
op
let pad = abs(i(vo))
echo "pad_out_high = $&pad"
.endc
.end
"""


def alone_deck(corner, temperature, vpos, vneg):
    return f"""leak of one off switch alone
.lib {MODELS} mos_{corner}
.temp {temperature}
{SWITCH.format(name="off", gn="gnoff", gp="gpoff", node="inoff")}vdd vdd 0 1.2
vgnoff gnoff 0 {vneg}
vgpoff gpoff 0 {vpos}
vinoff inoff 0 1.2
vo out 0 0
.control
op
let alone = abs(i(vo))
let input = abs(i(vinoff))
echo "alone_out_low = $&alone"
echo "alone_input_out_low = $&input"
alter vinoff 0
alter vo 1.2
op
let alone = abs(i(vo))
let input = abs(i(vinoff))
echo "alone_out_high = $&alone"
echo "alone_input_out_high = $&input"
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC Ron and leakage of the mux switch at given gate levels")
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), required=True)
    parser.add_argument("--temperature", type=float, required=True)
    parser.add_argument("--vpos", type=float, required=True, help="settled VPOS from the mux bench")
    parser.add_argument("--vneg", type=float, required=True, help="settled VNEG from the mux bench")
    args = parser.parse_args(argv)

    point = (args.corner, args.temperature, args.vpos, args.vneg)
    name = f"{args.corner}_{args.temperature:g}".replace("-", "m")
    low = run(Job(RUNS / f"{name}_ron_low", ron_deck(*point), ("ron_low",)))
    high = run(Job(RUNS / f"{name}_ron_high", ron_high_deck(*point), ("ron_high",)))
    leak = run(Job(RUNS / f"{name}_leak", leak_deck(*point), ("pad_out_low", "pad_out_high", "on_gate_out_low")))
    alone = run(Job(RUNS / f"{name}_alone", alone_deck(*point),
                    ("alone_out_low", "alone_out_high", "alone_input_out_low", "alone_input_out_high")))
    print(f"ron_max_ohm = {max(low.values['ron_low'], high.values['ron_high']):.6g}")
    print(f"leak_pad_na = {max(leak.values['pad_out_low'], leak.values['pad_out_high']) * 1e9:.4g}")
    print(f"leak_switch_alone_na = {max(alone.values['alone_out_low'], alone.values['alone_out_high']) * 1e9:.4g}")
    print(f"on_gate_current_na = {leak.values['on_gate_out_low'] * 1e9:.4g}")

    # with EN low the bench reads each channel at its input, where the off devices' body currents also flow
    inputs = (alone.values['alone_input_out_low'], alone.values['alone_input_out_high'])
    print(f"leak_switch_alone_input_na = {max(inputs) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
