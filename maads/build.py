import argparse
from pathlib import Path

import gdstk

from maads.blocks.ring import ring, ring_devices
from maads.devices import build_library
from maads.draw import NM

RINGS = {
    "ring_ktd": {"wn_nm": 150, "wp_nm": 300, "l_nm": 500, "inverters": 6},
}


def load_devices(path):
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def write_cell(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell.gds, *cell.gds.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the MAADS layouts")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)

    devices = [d for sizes in RINGS.values() for d in ring_devices(sizes["wn_nm"], sizes["wp_nm"], sizes["l_nm"])]
    library = load_devices(build_library(devices, args.out / "devices" / "devices.gds"))
    for name, sizes in RINGS.items():
        write_cell(ring(name, library, **sizes), args.out / "gds" / f"{name}.gds")


if __name__ == "__main__":
    main()
