import re

import gdstk
import pytest

from maads import layers
from maads.devices import build_library
from maads.draw import rects_on
from maads.primitives.transmission_gate import transmission_gate, transmission_gate_devices
from maads.rules import on_grid

PORTS = {"A", "B", "EN", "ENB", "VNW", "VSUB"}
SMALL = (150, 150, 130, 1)
LARGE = (1000, 1000, 1000, 4)
UNEQUAL = [(150, 1000, 130, 2), (1000, 150, 130, 2)]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    devices = [d for sizes in [SMALL, LARGE] + UNEQUAL for d in transmission_gate_devices(*sizes)]
    path = build_library(devices, tmp_path_factory.mktemp("tgate_devices") / "devices.gds")
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def pads(cell):
    return sorted({(r.x0, r.x1) for r in rects_on(cell, layers.drawing("Metal1"))})


@pytest.mark.parametrize("sizes", [SMALL, LARGE])
def test_ports_labelled_on_metal_and_on_grid(library, sizes):
    cell = transmission_gate("tgate", library, *sizes)
    assert set(cell.ports) == PORTS
    for port in cell.ports.values():
        assert port.layer in ("Metal1", "Metal2")
        for value in (port.rect.x0, port.rect.y0, port.rect.x1, port.rect.y1):
            assert on_grid(value), f"port {port.name} at {value} nm is off the grid"
    labels = {label.text for label in cell.gds.labels
              if (label.layer, label.texttype) in (layers.pin("Metal1"), layers.pin("Metal2"))}
    assert labels == PORTS


@pytest.mark.parametrize("sizes", UNEQUAL)
def test_buses_reach_the_wider_device(library, sizes):
    cell = transmission_gate("tgate", library, *sizes)
    nmos, pmos = transmission_gate_devices(*sizes)
    n_pads, p_pads = pads(library[nmos.name]), pads(library[pmos.name])
    sources = n_pads[0::2] + p_pads[0::2]
    drains = [(x0 + x1) // 2 for x0, x1 in n_pads[1::2] + p_pads[1::2]]
    bus, bar = cell.ports["A"].rect, cell.ports["B"].rect
    assert bus.x0 == min(x0 for x0, _ in sources)
    assert bus.x1 == max(x1 for _, x1 in sources)
    assert bar.x0 < min(drains) and bar.x1 > max(drains)


@pytest.mark.parametrize("sizes, bad", [
    (("150", 150, 130, 1), "nmos width '150' nm"),
    ((150, 150.0, 130, 1), "pmos width 150.0 nm"),
    ((150, 150, True, 1), "nmos length True nm"),
    ((155, 150, 130, 1), "nmos width 155 nm"),
    ((150, 1010, 130, 1), "pmos 1010/130 nm"),
    ((150, 150, 120, 1), "nmos 150/120 nm"),
    ((150, 140, 130, 1), "pmos 140/130 nm"),
    ((150, 150, 1010, 1), "nmos 150/1010 nm"),
    ((150, 150, 130, "2"), "nmos finger count '2'"),
    ((150, 150, 130, 5), "nmos finger count 5"),
])
def test_garbled_or_out_of_range_size_rejected(library, sizes, bad):
    with pytest.raises(ValueError, match=re.escape(bad)):
        transmission_gate("tgate", library, *sizes)


def test_zero_fingers_rejected(library):
    with pytest.raises(ValueError, match="finger count 0"):
        transmission_gate("tgate", library, 150, 150, 130, 0)


def test_device_missing_from_library_rejected(library):
    pmos = transmission_gate_devices(*SMALL)[1]
    partial = {name: cell for name, cell in library.items() if name != pmos.name}
    with pytest.raises(ValueError, match=f"{pmos.name} is not in the device library"):
        transmission_gate("tgate", partial, *SMALL)


def test_size_not_built_rejected(library):
    with pytest.raises(ValueError, match="nmos_w300_l130 is not in the device library"):
        transmission_gate("tgate", library, 300, 150, 130, 1)


@pytest.mark.parametrize("name", ["", None])
def test_garbled_name_rejected(library, name):
    with pytest.raises(ValueError, match="transmission_gate name"):
        transmission_gate(name, library, *SMALL)


def test_only_vsub_is_a_substrate_tap(library):
    cell = transmission_gate("tgate", library, *SMALL)
    assert {port.name for port in cell.ports.values() if port.substrate} == {"VSUB"}
