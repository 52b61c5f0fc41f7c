import pytest

from maads import layers
from maads.blocks.ring import ring
from maads.draw import NM, Rect
from maads.primitives.stage import StageGeometry, inverter_stage, nand2_stage
from maads.primitives.tap_row import TAP_HEIGHT, ntap_row, ptap_row
from maads.rules import GRID, on_grid, rule


@pytest.fixture(scope="module")
def geometry(device_library):
    return StageGeometry.of(device_library["nmos_w150_l500"], device_library["pmos_w300_l500"])


def ports_on_grid(cell):
    for port in cell.ports.values():
        for value in (port.rect.x0, port.rect.y0, port.rect.x1, port.rect.y1):
            assert on_grid(value), f"{cell.name} port {port.name} at {value} nm is off the grid"


def test_inverter_stage_ports(geometry, device_library):
    cell = inverter_stage("inverter", geometry, device_library["nmos_w150_l500"], device_library["pmos_w300_l500"])
    assert set(cell.ports) == {"A", "Y"}
    ports_on_grid(cell)
    assert geometry.pitch % GRID == 0


def test_nand2_stage_ports(geometry, device_library):
    cell = nand2_stage("nand2", geometry, device_library["nmos_w150_l500"], device_library["pmos_w300_l500"])
    assert set(cell.ports) == {"A", "B", "Y"}
    ports_on_grid(cell)


def test_lone_gate_pads_meet_metal1_area(geometry, device_library):
    cell = nand2_stage("nand2", geometry, device_library["nmos_w150_l500"], device_library["pmos_w300_l500"])
    for name in ("A", "B"):
        pad = cell.ports[name].rect
        merged = [p for p in cell.gds.get_polygons(layer=8, datatype=0)
                  if p.contain(((pad.cx * NM), (pad.cy * NM)))]
        assert sum(p.area() for p in merged) >= rule("M1.d") * NM * NM


@pytest.mark.parametrize("row", [ptap_row, ntap_row])
def test_tap_row_ports(row):
    cell = row(2000, "RAIL")
    assert set(cell.ports) == {"RAIL"}
    assert cell.ports["RAIL"].rect.height == TAP_HEIGHT
    ports_on_grid(cell)


@pytest.mark.parametrize("length", [2003, "2u", 2.0, 100])
def test_tap_row_garbled_length_rejected(length):
    with pytest.raises(ValueError, match="nm"):
        ptap_row(length)


def test_rect_off_grid_rejected():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Rect(0, 0, 152, 300)


def test_rect_without_area_rejected():
    with pytest.raises(ValueError, match="no area"):
        Rect(0, 0, 0, 300)


def test_ring_ports_labelled_on_metal(device_library):
    cell = ring("ring_test", device_library, 150, 300, 500, 6)
    assert set(cell.ports) == {"ENABLE", "OUT", "VRING", "VSS"}
    ports_on_grid(cell)
    pin_layer = layers.pin("Metal1")
    labels = {label.text for label in cell.gds.labels if (label.layer, label.texttype) == pin_layer}
    assert labels == {"ENABLE", "OUT", "VRING", "VSS"}


@pytest.mark.parametrize("inverters", [5, 0])
def test_ring_with_odd_or_no_inverters_rejected(device_library, inverters):
    with pytest.raises(ValueError, match="even number"):
        ring("ring_test", device_library, 150, 300, 500, inverters)


def test_ring_with_missing_device_rejected(device_library):
    with pytest.raises(KeyError, match="nmos_w200_l500"):
        ring("ring_test", device_library, 200, 300, 500, 6)
