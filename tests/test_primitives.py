import re

import gdstk
import pytest

from maads import layers
from maads.blocks.ring import ring, ring_devices, stacked_ring, stacked_ring_devices
from maads.devices import Device, build_library
from maads.draw import NM, Cell, Rect, rects_on
from maads.primitives.stage import (StageGeometry, inverter_stage, nand2_stage, stacked_enable_stage,
                                    stacked_inverter_stage)
from maads.primitives.tap_row import TAP_HEIGHT, ntap_row, ptap_row, tap_row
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


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_port_labelled_on_pin_and_text_purposes(layer):
    cell = Cell("labelled")
    cell.port("A", layer, Rect(0, 0, 400, 200))
    labels = sorted(((label.layer, label.texttype), label.text, tuple(label.origin)) for label in cell.gds.labels)
    assert labels == sorted([(layers.pin(layer), "A", (0.2, 0.1)), (layers.text(layer), "A", (0.2, 0.1))])
    pins = [p for p in cell.gds.polygons if (p.layer, p.datatype) == layers.pin(layer)]
    assert len(pins) == 1


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_label_on_the_text_purpose_only_and_no_port(layer):
    cell = Cell("labelled")
    cell.label("net", layer, Rect(0, 0, 400, 200))
    labels = [((label.layer, label.texttype), label.text, tuple(label.origin)) for label in cell.gds.labels]
    assert labels == [(layers.text(layer), "net", (0.2, 0.1))]
    assert not cell.ports
    assert [(p.layer, p.datatype) for p in cell.gds.polygons] == [layers.drawing(layer)]


RING_PORTS = {"ENABLE", "OUT", "LEAD", "VRING", "VSS"}


def test_ring_ports_labelled_on_metal(device_library):
    cell = ring("ring_test", device_library, 150, 300, 500, 6)
    assert set(cell.ports) == RING_PORTS
    ports_on_grid(cell)
    pin_layer = layers.pin("Metal1")
    labels = {label.text for label in cell.gds.labels if (label.layer, label.texttype) == pin_layer}
    assert labels == RING_PORTS
    text_layer = layers.text("Metal1")
    labels = {label.text for label in cell.gds.labels if (label.layer, label.texttype) == text_layer}
    assert labels == RING_PORTS


# LEAD is the fourth inverter's output in a ring of six and the NAND2's output in a ring of two
@pytest.mark.parametrize("inverters, column", [(6, 5), (2, 1)])
def test_ring_lead_leaves_on_metal3_at_the_right_edge(device_library, inverters, column):
    cell = ring("ring_test", device_library, 150, 300, 500, inverters)
    geometry = StageGeometry.of(device_library["nmos_w150_l500"], device_library["pmos_w300_l500"])
    lead = cell.ports["LEAD"]
    assert lead.landing is None
    assert lead.exit.x == cell.ports["VSS"].rect.x1
    via_x, via_y = geometry.strap_via_center()
    assert lead.exit.y == via_y
    assert lead.rect.x0 <= via_x + column * geometry.pitch <= lead.rect.x1
    (wire,) = rects_on(cell.gds, layers.drawing("Metal3"))
    assert wire.x1 == lead.exit.x and wire.y0 < via_y < wire.y1
    assert wire.x0 < via_x + column * geometry.pitch
    vias = rects_on(cell.gds, layers.drawing("Via2"))
    assert [(via.cx, via.cy) for via in vias] == [(via_x + column * geometry.pitch, via_y)]


def test_ring_states_its_stage_sizes(device_library):
    assert ring("ring_test", device_library, 150, 300, 500, 6).stage_sizes == (150, 300, 500)


@pytest.mark.parametrize("inverters", [5, 0, -2])
def test_ring_with_odd_or_no_inverters_rejected(device_library, inverters):
    with pytest.raises(ValueError, match="even number"):
        ring("ring_test", device_library, 150, 300, 500, inverters)


@pytest.mark.parametrize("inverters", [6.5, "6", 6.0, True, None])
def test_ring_with_garbled_inverter_count_rejected(device_library, inverters):
    with pytest.raises(ValueError, match=f"inverter count {inverters!r} is not a whole number"):
        ring("ring_test", device_library, 150, 300, 500, inverters)


@pytest.mark.parametrize("sizes, missing", [((200, 300, 500), "nmos_w200_l500"), ((150, 400, 500), "pmos_w400_l500")])
def test_ring_with_missing_device_rejected(device_library, sizes, missing):
    with pytest.raises(ValueError, match=f"{missing} is not in the device library; give it to build_library"):
        ring("ring_test", device_library, *sizes, 6)


@pytest.mark.parametrize("sizes", [(True, 300, 500), (150, True, 500), (150, 300, True)])
def test_ring_with_boolean_size_rejected(device_library, sizes):
    with pytest.raises(ValueError, match="True nm"):
        ring("ring_test", device_library, *sizes, 6)


@pytest.mark.parametrize("sizes", [(140, 300, 500), (150, 1010, 500), (150, 300, 120), (150, 300, 1010)])
def test_ring_just_outside_the_size_range_rejected(device_library, sizes):
    with pytest.raises(ValueError, match="minimum|maximum"):
        ring("ring_test", device_library, *sizes, 6)


@pytest.mark.parametrize("library", [None, ["nmos_w150_l500", "pmos_w300_l500"]])
def test_ring_with_garbled_library_rejected(library):
    with pytest.raises(ValueError, match="not a mapping"):
        ring("ring_test", library, 150, 300, 500, 6)


SIZES = [(150, 300, 130), (1000, 150, 130), (150, 1000, 1000), (1000, 1000, 1000)]


@pytest.fixture(scope="module")
def sized_library(tmp_path_factory):
    devices = [d for sizes in SIZES for d in ring_devices(*sizes)]
    path = build_library(devices, tmp_path_factory.mktemp("sized") / "devices.gds")
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


@pytest.mark.parametrize("sizes", SIZES)
def test_ring_ports_on_grid_at_short_and_long_gates(sized_library, sizes):
    cell = ring("ring_sized", sized_library, *sizes, 2)
    assert set(cell.ports) == RING_PORTS
    ports_on_grid(cell)


@pytest.mark.parametrize("sizes", SIZES)
def test_gate_contact_on_poly_and_clear_of_drain_strap(sized_library, sizes):
    nmos, pmos = ring_devices(*sizes)
    geometry = StageGeometry.of(sized_library[nmos.name], sized_library[pmos.name])
    contact = geometry.gate_contact
    line, head = geometry.gate_poly()
    assert head.x0 <= contact.x0 - rule("Cnt.d") and contact.x1 + rule("Cnt.d") <= head.x1
    assert head.y0 <= contact.y0 - rule("Cnt.d") and contact.y1 + rule("Cnt.d") <= head.y1
    assert head.x1 > line.x0 and head.x0 < line.x1
    via_x, _ = geometry.strap_via_center()
    strap_metal_x0 = min(geometry.strap(geometry.gate_pad().y1).x0, via_x - rule("V1.a") // 2 - rule("V1.c"))
    assert strap_metal_x0 - geometry.gate_pad().x1 >= rule("M1.b")


def test_devices_of_unequal_gate_offsets_stay_in_their_column(sized_library):
    # the nmos gate starts 30 nm left of the pmos gate at 1000/150, and 30 nm right at 150/1000
    for sizes in [(1000, 150, 130), (150, 1000, 1000)]:
        nmos, pmos = ring_devices(*sizes)
        geometry = StageGeometry.of(sized_library[nmos.name], sized_library[pmos.name])
        assert min(geometry.n_x + geometry.nmos.activ.x0, geometry.p_x + geometry.pmos.activ.x0) == 0
        assert geometry.n_x + geometry.nmos.poly.x0 == geometry.p_x + geometry.pmos.poly.x0
        assert geometry.pitch - geometry.width >= rule("Act.b")


@pytest.mark.parametrize("supply, role", [("VSS", "ground"), ("vss", "ground"), ("OUT", "output"),
                                          ("ENABLE", "enable input"), ("Lead", "lead output")])
def test_ring_supply_on_a_fixed_port_refused(device_library, supply, role):
    with pytest.raises(ValueError, match=re.escape(f"ring supply {supply!r} is the name of the ring's {role} port")):
        ring("ring_test", device_library, 150, 300, 500, 2, supply=supply)


@pytest.mark.parametrize("supply", ["VSS1", "VSSA", "OUT_", "LEADS", "VDD"])
def test_ring_supply_next_to_a_fixed_port_drawn(device_library, supply):
    cell = ring("ring_test", device_library, 150, 300, 500, 2, supply=supply)
    assert set(cell.ports) == RING_PORTS - {"VRING"} | {supply}


def test_ring_marks_only_its_ground_as_substrate(device_library):
    cell = ring("ring_test", device_library, 150, 300, 500, 2)
    assert {port.name for port in cell.ports.values() if port.substrate} == {"VSS"}


@pytest.mark.parametrize("length", [300, 305])
def test_tap_row_at_its_shortest_drawn(length):
    assert ptap_row(length).ports["VSS"].rect.width == length


@pytest.mark.parametrize("length, bad", [
    (295, "tap_row length 295 nm is too short for one contact"),
    (2003, "tap_row length 2003 nm is off the 5 nm grid"),
    (True, "tap_row length True is not a whole number of nm"),
    (2000.0, "tap_row length 2000.0 is not a whole number of nm"),
])
def test_tap_row_length_refused_with_its_value(length, bad):
    with pytest.raises(ValueError, match=re.escape(bad)):
        ptap_row(length)


@pytest.mark.parametrize("kind", ["PTAP", "ptap ", None])
def test_tap_row_garbled_kind_refused(kind):
    with pytest.raises(ValueError, match=re.escape(f"tap_row kind {kind!r} is not ptap or ntap")):
        tap_row("tap", kind, 2000, "VSS")


@pytest.mark.parametrize("kind, substrate", [("ptap", True), ("ntap", False)])
def test_tap_row_marks_a_substrate_tap(kind, substrate):
    assert tap_row("tap", kind, 2000, "RAIL").ports["RAIL"].substrate is substrate


# stacked stages and the stacked ring

OP_SIZES = (230, 350, 130, 210)
STACKED_SIZES = [OP_SIZES, (150, 150, 130, 1000), (1000, 150, 130, 1000), (150, 1000, 1000, 1000)]


@pytest.fixture(scope="module")
def stacked_library(tmp_path_factory):
    devices = [d for sizes in STACKED_SIZES for d in stacked_ring_devices(*sizes)]
    devices += [Device("nmos", 230, 160), Device("pmos", 350, 130)]
    path = build_library(devices, tmp_path_factory.mktemp("stacked") / "devices.gds")
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def stacked_geometry(library, sizes):
    nmos, pmos = (library[device.name] for device in stacked_ring_devices(*sizes))
    return StageGeometry.of(nmos, pmos), nmos, pmos


@pytest.mark.parametrize("sizes", STACKED_SIZES)
@pytest.mark.parametrize("stage, pins", [(stacked_inverter_stage, {"A", "Y"}),
                                         (stacked_enable_stage, {"A", "EN", "Y"})])
def test_stacked_stage_ports(stacked_library, sizes, stage, pins):
    geometry, nmos, pmos = stacked_geometry(stacked_library, sizes)
    cell = stage("stage", geometry, nmos, pmos)
    assert set(cell.ports) == pins
    ports_on_grid(cell)
    assert all(port.landing is not None for port in cell.ports.values())


@pytest.mark.parametrize("stage", [stacked_inverter_stage, stacked_enable_stage])
def test_stacked_stage_with_shorter_pmos_refused(stacked_library, stage):
    nmos, pmos = stacked_library["nmos_w230_l160"], stacked_library["pmos_w350_l130"]
    with pytest.raises(ValueError, match="PMOS length 130 nm is shorter than NMOS length 160 nm"):
        stage("stage", StageGeometry.of(nmos, pmos), nmos, pmos)


# the third column's PMOS takes its gate over the poly bridge and has no contact of its own
@pytest.mark.parametrize("sizes", STACKED_SIZES)
def test_enable_stage_contacts_only_its_two_gate_pads(stacked_library, sizes):
    geometry, nmos, pmos = stacked_geometry(stacked_library, sizes)
    cell = stacked_enable_stage("stage", geometry, nmos, pmos)
    contacts = [p for p in cell.gds.polygons if (p.layer, p.datatype) == layers.drawing("Cont")]
    assert len(contacts) == 2


@pytest.mark.parametrize("stage", [stacked_inverter_stage, stacked_enable_stage])
def test_stacked_stage_garbled_name_refused(stacked_library, stage):
    geometry, nmos, pmos = stacked_geometry(stacked_library, OP_SIZES)
    with pytest.raises(ValueError, match="not a plain name"):
        stage("stage 1", geometry, nmos, pmos)


def test_stacked_ring_states_its_stages(stacked_library):
    cell = stacked_ring("ring_op", stacked_library, *OP_SIZES)
    assert set(cell.ports) == RING_PORTS
    ports_on_grid(cell)
    assert (cell.loop_stages, cell.stage_sizes, cell.stage_kind) == (5, OP_SIZES, "stacked_inverter")
    assert {port.name for port in cell.ports.values() if port.substrate} == {"VSS"}
    assert cell.ports["ENABLE"].landing is not None and cell.ports["OUT"].landing is not None


def test_ring_states_its_stage_kind(device_library):
    assert ring("ring_test", device_library, 150, 300, 500, 2).stage_kind == "inverter"


# LEAD is the second stacked inverter's output in a ring of five and the enable stage's in a ring of three
@pytest.mark.parametrize("stages, column", [(5, 6), (3, 1), (7, 10)])
def test_stacked_ring_lead_leaves_on_metal3_at_the_right_edge(stacked_library, stages, column):
    cell = stacked_ring("ring_test", stacked_library, *OP_SIZES, stages=stages)
    geometry, _, _ = stacked_geometry(stacked_library, OP_SIZES)
    lead = cell.ports["LEAD"]
    via_x, via_y = geometry.strap_via_center()
    assert lead.exit.x == cell.ports["VSS"].rect.x1 and lead.exit.y == via_y
    vias = rects_on(cell.gds, layers.drawing("Via2"))
    assert [(via.cx, via.cy) for via in vias] == [(via_x + column * geometry.pitch, via_y)]
    assert cell.ports["VSS"].rect.x1 == 2 * stages * geometry.pitch + geometry.width


@pytest.mark.parametrize("sizes", STACKED_SIZES)
def test_stacked_ring_at_the_corners_drawn(stacked_library, sizes):
    cell = stacked_ring("ring_test", stacked_library, *sizes, stages=3)
    assert set(cell.ports) == RING_PORTS
    ports_on_grid(cell)


@pytest.mark.parametrize("stages", [4, 2, 1, 0, -3])
def test_stacked_ring_with_even_or_too_few_stages_refused(stacked_library, stages):
    with pytest.raises(ValueError, match=f"odd number of stages, 3 or more, not {stages}"):
        stacked_ring("ring_test", stacked_library, *OP_SIZES, stages=stages)


@pytest.mark.parametrize("stages", [5.0, "5", True, None])
def test_stacked_ring_with_garbled_stage_count_refused(stacked_library, stages):
    with pytest.raises(ValueError, match=re.escape(f"stage count {stages!r} is not a whole number")):
        stacked_ring("ring_test", stacked_library, *OP_SIZES, stages=stages)


def test_stacked_ring_with_shorter_pmos_refused(stacked_library):
    with pytest.raises(ValueError, match="PMOS length 130 nm is shorter than NMOS length 160 nm"):
        stacked_ring("ring_test", stacked_library, 230, 350, 160, 130)


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("bad", [True, "160", 160.0])
def test_stacked_ring_with_garbled_size_refused(stacked_library, index, bad):
    sizes = list(OP_SIZES)
    sizes[index] = bad
    with pytest.raises(ValueError, match=re.escape(f"{bad!r} nm is not a positive whole number")):
        stacked_ring("ring_test", stacked_library, *sizes)


@pytest.mark.parametrize("sizes, bad", [((140, 350, 130, 160), "minimum"), ((230, 1010, 130, 160), "maximum"),
                                        ((230, 350, 120, 160), "minimum"), ((230, 350, 130, 1010), "maximum"),
                                        ((230, 350, 130, 165), "multiple of 10 nm")])
def test_stacked_ring_outside_the_size_range_refused(stacked_library, sizes, bad):
    with pytest.raises(ValueError, match=bad):
        stacked_ring("ring_test", stacked_library, *sizes)


def test_stacked_ring_with_missing_device_refused(stacked_library):
    with pytest.raises(ValueError, match="pmos_w350_l170 is not in the device library"):
        stacked_ring("ring_test", stacked_library, 230, 350, 130, 170)


@pytest.mark.parametrize("name, supply, bad", [("ring op", "VRING", "ring name 'ring op' is not a plain name"),
                                                ("ring_test", "VDD-1", "ring supply 'VDD-1' is not a plain name"),
                                                ("ring_test", "out", "ring supply 'out' is the name of the ring's "
                                                                     "output port")])
def test_stacked_ring_garbled_names_refused(stacked_library, name, supply, bad):
    with pytest.raises(ValueError, match=re.escape(bad)):
        stacked_ring(name, stacked_library, *OP_SIZES, supply=supply)
