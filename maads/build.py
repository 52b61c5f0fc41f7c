import argparse
import tomllib
from pathlib import Path

import gdstk

from maads.blocks.ring import ring, ring_devices, stacked_ring, stacked_ring_devices
from maads.blocks.sensor import TOGGLE, TOGGLE_PORTS, sensor, sensor_devices
from maads.devices import build_library
from maads.primitives.device_row import device_row, device_row_devices
from maads.primitives.gate_row import PINS, gate_devices, gate_row, stacked_devices
from maads.primitives.guard_ring import guarded
from maads.primitives.transmission_gate import transmission_gate, transmission_gate_devices

TEST_CELLS = Path(__file__).with_name("test_cells.toml")

RINGS = {
    "ring_ktd": {"wn_nm": 150, "wp_nm": 300, "l_nm": 500, "inverters": 6},
}

STACKED_RINGS = {
    "ring_op": {"wn_nm": 230, "wp_nm": 350, "ln_nm": 130, "lp_nm": 210, "stages": 5},
}

# each component sensor: its ring, the ring port it taps, the inverters of its tap buffer and the size of the
# first prescaler stage where it differs from the other gates
SENSORS = {
    "sensor_ktd": ("ring_ktd", "OUT", 3, None),
    "sensor_op": ("ring_op", "LEAD", 5, (600, 1000, 130)),
}


def load_devices(path):
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def write_cell(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell.gds, *cell.gds.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def draw_ring(entry, library):
    return ring(entry["name"], library, entry["wn"], entry["wp"], entry["l"], entry["inverters"])


def draw_transmission_gate(entry, library):
    return transmission_gate(entry["name"], library, entry["wn"], entry["wp"], entry["l"], entry["fingers"])


def draw_guarded_transmission_gate(entry, library):
    inner = transmission_gate(f"{entry['name']}_core", library, entry["wn"], entry["wp"], entry["l"], entry["fingers"])
    return guarded(entry["name"], inner, "both")


def draw_device_row(entry, library):
    return device_row(entry["name"], library, entry["kind"], entry["w"], entry["l"], entry["fingers"], entry["count"])


def draw_guarded_device_row(entry, library):
    inner = device_row(f"{entry['name']}_core", library, entry["kind"], entry["w"], entry["l"], entry["fingers"],
                       entry["count"])

    # an NMOS row's rail is the substrate, which the p+ ring also taps
    p_net = "VSS" if entry["kind"] == "nmos" else "VSUB"
    return guarded(entry["name"], inner, entry["ring"], p_net=p_net)


def draw_gate(kind):
    def draw(entry, library):
        pins = {pin: pin for pin in PINS[kind]}
        return gate_row(entry["name"], library, entry["wn"], entry["wp"], entry["l"], [("X", kind, pins)],
                        ports=list(PINS[kind]) + ["VDD", "VSS"]).cell
    return draw


def draw_stacked_inverter(entry, library):
    pins = {pin: pin for pin in PINS["stacked_inverter"]}
    return gate_row(entry["name"], library, entry["wn"], entry["wp"], entry["ln"], [("X", "stacked_inverter", pins)],
                    ports=list(PINS["stacked_inverter"]) + ["VDD", "VSS"], lp_nm=entry["lp"]).cell


def draw_stacked_ring(entry, library):
    return stacked_ring(entry["name"], library, entry["wn"], entry["wp"], entry["ln"], entry["lp"], entry["stages"])


def draw_toggle(entry, library):
    return gate_row(entry["name"], library, entry["wn"], entry["wp"], entry["l"], TOGGLE,
                    ports=list(TOGGLE_PORTS) + ["VDD", "VSS"]).cell


def gate_sizes(entry):
    return gate_devices(entry["wn"], entry["wp"], entry["l"])


# each kind of test cell: the devices it needs and how it is drawn
KINDS = {
    "ring": (lambda e: ring_devices(e["wn"], e["wp"], e["l"]), draw_ring),
    "transmission_gate": (lambda e: transmission_gate_devices(e["wn"], e["wp"], e["l"], e["fingers"]),
                          draw_transmission_gate),
    "guarded_transmission_gate": (lambda e: transmission_gate_devices(e["wn"], e["wp"], e["l"], e["fingers"]),
                                  draw_guarded_transmission_gate),
    "device_row": (lambda e: device_row_devices(e["kind"], e["w"], e["l"], e["fingers"]), draw_device_row),
    "guarded_device_row": (lambda e: device_row_devices(e["kind"], e["w"], e["l"], e["fingers"]),
                           draw_guarded_device_row),
    "nor2": (gate_sizes, draw_gate("nor2")),
    "nor3": (gate_sizes, draw_gate("nor3")),
    "clocked_inverter": (gate_sizes, draw_gate("clocked_inverter")),
    "transmission_pair": (gate_sizes, draw_gate("transmission_pair")),
    "single_nmos": (gate_sizes, draw_gate("nmos")),
    "single_nmos_tied": (gate_sizes, draw_gate("nmos_tied")),
    "toggle": (gate_sizes, draw_toggle),
    "stacked_inverter": (lambda e: stacked_devices(e["wn"], e["wp"], e["ln"], e["lp"]), draw_stacked_inverter),
    "stacked_ring": (lambda e: stacked_ring_devices(e["wn"], e["wp"], e["ln"], e["lp"]), draw_stacked_ring),
}


def test_cells(path=TEST_CELLS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    unknown = sorted(set(table) - set(KINDS))
    if unknown:
        raise ValueError(f"test cell kinds {unknown} are not among {sorted(KINDS)}")
    return [(kind, entry) for kind, entries in table.items() for entry in entries]


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the MAADS layouts")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--test-cells", default=TEST_CELLS, type=Path)
    parser.add_argument("--guarded", action="store_true", help="list the test cells inside a guard ring and stop")
    args = parser.parse_args(argv)

    cells = test_cells(args.test_cells)
    if args.guarded:
        print("\n".join(entry["name"] for kind, entry in cells if kind.startswith("guarded_")))
        return
    devices = [d for sizes in RINGS.values() for d in ring_devices(sizes["wn_nm"], sizes["wp_nm"], sizes["l_nm"])]
    devices += [d for sizes in STACKED_RINGS.values()
                for d in stacked_ring_devices(sizes["wn_nm"], sizes["wp_nm"], sizes["ln_nm"], sizes["lp_nm"])]
    devices += sensor_devices()
    devices += [device for *_, sizes in SENSORS.values() if sizes for device in gate_devices(*sizes)]
    for kind, entry in cells:
        devices += KINDS[kind][0](entry)
    library = load_devices(build_library(devices, args.out / "devices" / "devices.gds"))

    for name, sizes in RINGS.items():
        write_cell(ring(name, library, **sizes), args.out / "gds" / f"{name}.gds")
    for name, sizes in STACKED_RINGS.items():
        write_cell(stacked_ring(name, library, **sizes), args.out / "gds" / f"{name}.gds")
    for name, (ring_name, tap, tap_inverters, first_stage) in SENSORS.items():
        if ring_name in RINGS:
            ring_cell = ring(ring_name, library, **RINGS[ring_name])
        else:
            ring_cell = stacked_ring(ring_name, library, **STACKED_RINGS[ring_name])
        cell = sensor(name, library, ring_cell, tap=tap, tap_inverters=tap_inverters, first_stage=first_stage)
        write_cell(cell, args.out / "gds" / f"{name}.gds")
    for kind, entry in cells:
        write_cell(KINDS[kind][1](entry, library), args.out / "gds" / f"{entry['name']}.gds")


if __name__ == "__main__":
    main()
