import argparse
from pathlib import Path

from maads import KIT
from maads.devices import Device
from maads.spice import Job, run_all

CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLD_C = -55
ROOM_C = 27
HOT_C = 125
TEMPERATURES_C = (COLD_C, ROOM_C, HOT_C)
LENGTHS_NM = (130, 150, 160, 180, 200, 250, 350, 500, 1000)
WIDE_NM = 1000
RING_WIDTHS_NM = {"nmos": 150, "pmos": 300}
START_V = 0.0
STOP_V = 1.2
STEP_MV = 5
CURVES = "curves.txt"
SCALE_COLUMN = "v-sweep"
TEMPERATURE_COLUMN = "v(tsense)"
WORKERS = 2


def sweep_devices():
    return [Device(kind, width, length)
            for kind in ("nmos", "pmos")
            for width in (WIDE_NM, RING_WIDTHS_NM[kind])
            for length in LENGTHS_NM]


def grid():
    points = round((STOP_V - START_V) * 1000 / STEP_MV) + 1
    return tuple(round(START_V + index * STEP_MV / 1000, 6) for index in range(points))


def sense_source(device):
    return f"vs_{device.name}"


def current_column(device):
    return f"i({sense_source(device)})"


def run_name(corner, temperature_c):
    return f"{corner}_{'m' if temperature_c < 0 else 'p'}{abs(temperature_c)}"


def sweep_deck(corner, temperature_c, devices):
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    lines = [
        f"* diode-connected lv devices at {corner} and {temperature_c} C",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".options temp={temperature_c}",
        "vsupply supply 0 0",
        # the simulator's own temperature goes into the data file, so that a reader can tell the curves apart
        "btemp tsense 0 v=temper",
        "rtemp tsense 0 1k",
    ]
    for device in devices:
        node = f"n_{device.name}"
        lines.append(f"{sense_source(device)} supply {node} 0")
        w, l = f"{device.w_nm / 1000:g}u", f"{device.l_nm / 1000:g}u"
        if device.kind == "nmos":
            lines.append(f"x{device.name} {node} {node} 0 0 {device.model} w={w} l={l} ng=1")
        else:
            lines.append(f"x{device.name} 0 0 {node} {node} {device.model} w={w} l={l} ng=1")
    columns = " ".join([TEMPERATURE_COLUMN] + [current_column(device) for device in devices])
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vsupply {START_V:g} {STOP_V:g} {STEP_MV / 1000:g}",
        f"wrdata {CURVES} {columns}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sweep_jobs(folder, corners=CORNERS, temperatures_c=TEMPERATURES_C, devices=None):
    devices = devices or sweep_devices()
    return [Job(Path(folder) / run_name(corner, temperature), sweep_deck(corner, temperature, devices))
            for corner in corners for temperature in temperatures_c]


def run_sweeps(folder, workers=WORKERS, kit=KIT, **selection):
    jobs = sweep_jobs(folder, **selection)
    return run_all(jobs, workers=workers, kit=kit)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the diode-connected lv devices at every corner")
    parser.add_argument("--out", default="build/sweeps", type=Path)
    parser.add_argument("--workers", default=WORKERS, type=int)
    args = parser.parse_args(argv)

    results = run_sweeps(args.out, workers=args.workers)
    cpu_seconds = sum(result.cpu_seconds for result in results)
    print(f"{len(results)} runs under {args.out}, {cpu_seconds:.1f} s of ngspice CPU time")


if __name__ == "__main__":
    main()
