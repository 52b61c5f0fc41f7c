import re

import gdstk
import pytest

from maads import layers
from maads.devices import build_library
from maads.draw import NM, rects_on
from maads.primitives.device_row import device_row, device_row_devices
from maads.primitives.tap_row import TAP_HEIGHT
from maads.rules import on_grid, rule

SIZES = [("nmos", 150, 130, 4), ("pmos", 1000, 1000, 1), ("nmos", 1000, 130, 1)]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    devices = [d for sizes in SIZES for d in device_row_devices(*sizes)]
    path = build_library(devices, tmp_path_factory.mktemp("row_devices") / "devices.gds")
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def ports_on_grid(cell):
    for port in cell.ports.values():
        for value in (port.rect.x0, port.rect.y0, port.rect.x1, port.rect.y1):
            assert on_grid(value), f"{cell.name} port {port.name} at {value} nm is off the grid"


def test_devices_carry_fingers():
    (device,) = device_row_devices("pmos", 300, 130, 4)
    assert device.name == "pmos_w300_l130_f4"
    assert device.total_width_nm == 1200


@pytest.mark.parametrize("kind, w, l, f", SIZES)
@pytest.mark.parametrize("count", [1, 4])
def test_row_ports_present_and_on_grid(library, kind, w, l, f, count):
    cell = device_row("row", library, kind, w, l, f, count)
    rail = "VSS" if kind == "nmos" else "VDD"
    expected = {f"{t}{n}" for n in range(1, count + 1) for t in "GSD"} | {rail}
    assert set(cell.ports) == expected
    assert all(port.layer == "Metal1" for port in cell.ports.values())
    pin = layers.pin("Metal1")
    assert {label.text for label in cell.gds.labels if (label.layer, label.texttype) == pin} == expected
    assert cell.ports[rail].rect.y0 == 0 and cell.ports[rail].rect.y1 == TAP_HEIGHT
    ports_on_grid(cell)


def test_row_gates_on_one_pitch_with_dummies(library):
    cell = device_row("row", library, "nmos", 150, 130, 4, 3)
    placed = [ref for ref in cell.gds.references if ref.cell.name == "nmos_w150_l130_f4"]
    assert len(placed) == 5
    origins = sorted(round(ref.origin[0] / NM) for ref in placed)
    steps = {b - a for a, b in zip(origins, origins[1:])}
    assert steps == {5 * 570}
    gates = sorted(x + origin for origin in origins for x in (370, 940, 1510, 2080))
    assert all((gate - gates[0]) % 570 == 0 for gate in gates)


def test_row_device_pitch_in_both_orders(library):
    short = device_row("row", library, "nmos", 1000, 130, 1, 2)
    long = device_row("row", library, "pmos", 1000, 1000, 1, 2)
    for cell, name, pitch in ((short, "nmos_w1000_l130", 2 * 510), (long, "pmos_w1000_l1000", 2 * 1380)):
        origins = sorted(round(ref.origin[0] / NM) for ref in cell.gds.references if ref.cell.name == name)
        assert {b - a for a, b in zip(origins, origins[1:])} == {pitch}


def test_dummies_tied_to_the_rail(library):
    cell = device_row("row", library, "nmos", 150, 130, 4, 2)
    metal = [r for r in rects_on(cell.gds, layers.drawing("Metal1")) if r.y0 == 0 and r.height > TAP_HEIGHT]
    assert len(metal) == 2
    gate_bars = [cell.ports[f"G{n}"].rect for n in (1, 2)]
    assert all(r.y1 == gate_bars[0].y1 for r in metal)


def top_rects(cell, layer):
    number, datatype = layers.drawing(layer)
    return [p.bounding_box() for p in cell.gds.polygons if (p.layer, p.datatype) == (number, datatype)]


def test_pmos_row_has_one_well_and_one_implant_over_every_device(library):
    cell = device_row("row", library, "pmos", 1000, 1000, 1, 4)
    wells = top_rects(cell, "NWell")
    implants = top_rects(cell, "pSD")
    assert len(wells) == 1 and len(implants) == 1
    (well_x0, well_y0), (well_x1, _) = wells[0]
    assert round(well_y0 / NM) == -rule("NW.e")
    for polygon in cell.gds.get_polygons(layer=layers.drawing("Activ")[0], datatype=0):
        (x0, _), (x1, _) = polygon.bounding_box()
        assert well_x0 < x0 and x1 < well_x1
    assert not top_rects(device_row("row", library, "nmos", 1000, 130, 1, 4), "NWell")


@pytest.mark.parametrize("count", [0, 9, -1, True, 2.0, "4", None])
def test_count_out_of_range_or_garbled_rejected(library, count):
    with pytest.raises(ValueError, match="count"):
        device_row("row", library, "nmos", 150, 130, 4, count)


def test_largest_count_accepted(library):
    cell = device_row("row", library, "nmos", 1000, 130, 1, 8)
    assert "G8" in cell.ports


@pytest.mark.parametrize("w, l", [("150", 130), (150.0, 130), (True, 130), (150, "130"), (150, 130.0), (150, False)])
def test_garbled_size_rejected(library, w, l):
    with pytest.raises(ValueError, match="positive whole number"):
        device_row("row", library, "nmos", w, l, 4, 4)


@pytest.mark.parametrize("w, l", [(145, 130), (150, 125), (1010, 130), (150, 1010)])
def test_size_just_out_of_range_rejected(library, w, l):
    with pytest.raises(ValueError, match="nmos"):
        device_row("row", library, "nmos", w, l, 4, 4)


@pytest.mark.parametrize("fingers", [0, 5, True, 4.0, "4"])
def test_finger_count_zero_or_garbled_rejected(library, fingers):
    with pytest.raises(ValueError, match="finger count"):
        device_row("row", library, "nmos", 150, 130, fingers, 4)


@pytest.mark.parametrize("kind", ["NMOS", "nfet", "", None])
def test_garbled_kind_rejected(library, kind):
    with pytest.raises(ValueError, match="device kind"):
        device_row("row", library, kind, 150, 130, 4, 4)


def test_device_missing_from_library_rejected(library):
    with pytest.raises(ValueError, match="nmos_w150_l130_f2 is not in the device library"):
        device_row("row", library, "nmos", 150, 130, 2, 4)


def test_garbled_library_rejected():
    with pytest.raises(ValueError, match="is not a mapping"):
        device_row("row", None, "nmos", 150, 130, 4, 4)


def test_library_cell_with_wrong_fingers_rejected(library):
    wrong = dict(library, nmos_w150_l130_f2=library["nmos_w150_l130_f4"])
    with pytest.raises(ValueError, match="not the 2 fingers"):
        device_row("row", wrong, "nmos", 150, 130, 2, 4)


@pytest.mark.parametrize("entry", ["nmos_w150_l130_f4", None, 3])
def test_library_entry_that_is_not_a_cell_refused(library, entry):
    wrong = dict(library, nmos_w150_l130_f4=entry)
    with pytest.raises(ValueError, match=re.escape(f"device library entry nmos_w150_l130_f4 is {entry!r}, not a gdstk")):
        device_row("row", wrong, "nmos", 150, 130, 4, 4)


@pytest.mark.parametrize("kind, rail, substrate", [("nmos", "VSS", True), ("pmos", "VDD", False)])
def test_only_an_nmos_row_rail_is_a_substrate_tap(library, kind, rail, substrate):
    w, l, f = (150, 130, 4) if kind == "nmos" else (1000, 1000, 1)
    cell = device_row("row", library, kind, w, l, f, 2)
    assert {port.name for port in cell.ports.values() if port.substrate} == ({rail} if substrate else set())
