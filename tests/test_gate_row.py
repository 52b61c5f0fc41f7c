import re

import gdstk
import pytest

from maads import layers
from maads.devices import build_library
from maads.draw import NM, Landing, rects_on
from maads.blocks.ring import ring
from maads.primitives.gate_row import (GATES, PINS, TRACK_PITCH, block_row, drops, gate_devices, gate_row,
                                         tracks)
from maads.primitives.stage import StageGeometry
from maads.rules import on_grid, rule

SIZES = [(150, 300, 130), (1000, 150, 130), (150, 1000, 1000), (1000, 1000, 1000)]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    devices = [d for sizes in SIZES for d in gate_devices(*sizes)]
    path = build_library(devices, tmp_path_factory.mktemp("gate_devices") / "devices.gds")
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def gate(library, kind, sizes):
    nmos, pmos = (library[device.name] for device in gate_devices(*sizes))
    return GATES[kind][1](kind, StageGeometry.of(nmos, pmos), nmos, pmos)


def lone(kind):
    return [("X", kind, {pin: pin for pin in PINS[kind]})]


# gates

@pytest.mark.parametrize("sizes", SIZES)
@pytest.mark.parametrize("kind", sorted(GATES))
def test_gate_pins_by_name_with_landings_on_grid(library, kind, sizes):
    cell = gate(library, kind, sizes)
    assert set(cell.ports) == set(PINS[kind])
    for port in cell.ports.values():
        assert port.layer == "Metal1"
        assert port.landing is not None
        for value in (port.rect.x0, port.rect.y0, port.rect.x1, port.rect.y1, port.landing.x, port.landing.y):
            assert on_grid(value), f"{kind} pin {port.name} at {value} nm is off the grid"


@pytest.mark.parametrize("sizes", SIZES)
@pytest.mark.parametrize("kind", sorted(GATES))
def test_gate_drops_a_column_apart(library, kind, sizes):
    columns = sorted(port.landing.x for port in gate(library, kind, sizes).ports.values())
    assert all(b - a >= TRACK_PITCH for a, b in zip(columns, columns[1:]))


@pytest.mark.parametrize("sizes", SIZES)
@pytest.mark.parametrize("kind", ["inverter", "nor2", "nor3", "clocked_inverter", "transmission_pair", "nmos"])
def test_lone_gate_pads_meet_metal1_area(library, kind, sizes):
    cell = gate(library, kind, sizes)
    for port in cell.ports.values():
        if port.name in ("Y", "B", "D"):
            continue
        merged = [p for p in gdstk.boolean(cell.gds.get_polygons(layer=8, datatype=0), [], "or")
                  if p.contain((port.rect.cx * NM, port.rect.cy * NM))]
        assert sum(p.area() for p in merged) >= rule("M1.d") * NM * NM


@pytest.mark.parametrize("sizes", SIZES)
def test_transmission_pair_gate_contact_clear_of_the_a_strap(library, sizes):
    cell = gate(library, "transmission_pair", sizes)
    strap, enable = cell.ports["A"].rect, cell.ports["EN"].rect
    assert enable.x0 - strap.x1 >= rule("M1.b")


def test_tied_nmos_has_no_gate_pin(library):
    assert set(gate(library, "nmos_tied", SIZES[0]).ports) == {"D"}


# the row

@pytest.mark.parametrize("kind", sorted(GATES))
def test_row_of_one_gate_labels_its_pins_and_rails(library, kind):
    row = gate_row("row", library, *SIZES[0], lone(kind), ports=list(PINS[kind]) + ["VDD", "VSS"])
    pin = layers.pin("Metal1")
    labels = {label.text for label in row.cell.gds.labels if (label.layer, label.texttype) == pin}
    assert labels == set(PINS[kind]) | {"VDD", "VSS"}
    assert row.cell.ports["VSS"].substrate and not row.cell.ports["VDD"].substrate


def test_row_places_gates_a_column_pitch_apart(library):
    instances = [("X", "inverter", {"A": "a", "Y": "b"}), ("Z", "nand2", {"A": "b", "B": "c", "Y": "d"}),
                 ("W", "inverter", {"A": "d", "Y": "e"})]
    row = gate_row("row", library, *SIZES[0], instances)
    nmos, pmos = (library[device.name] for device in gate_devices(*SIZES[0]))
    geometry = StageGeometry.of(nmos, pmos)
    assert row.width == 3 * geometry.pitch + geometry.width
    origins = sorted(round(reference.origin[0] / NM) for reference in row.cell.gds.references
                     if reference.cell.name.startswith("row_") and "tap" not in reference.cell.name)
    assert origins == [0, geometry.pitch, 3 * geometry.pitch]


def test_row_routes_a_net_on_metal3_and_leaves_single_pins(library):
    instances = [("X", "inverter", {"A": "a", "Y": "b"}), ("Z", "inverter", {"A": "b", "Y": "c"})]
    row = gate_row("row", library, *SIZES[0], instances)
    assert len(rects_on(row.cell.gds, layers.drawing("Metal3"))) == 1
    assert len(rects_on(row.cell.gds, layers.drawing("Via2"))) == 2


def test_row_exit_reaches_the_right_edge(library):
    row = gate_row("row", library, *SIZES[0], lone("inverter"), exits=("Y",))
    (track,) = rects_on(row.cell.gds, layers.drawing("Metal3"))
    assert row.exits == {"Y": (row.width, track.cy)}
    assert track.x1 == row.width


@pytest.mark.parametrize("instances, bad", [
    ([("X", "nor4", {"A": "a"})], "instance X is of kind 'nor4'"),
    ([("X", "inverter", {"A": "a"})], "instance X connects ['A'], and a inverter has pins ['A', 'Y']"),
    ([("X", "inverter", {"A": "a", "Y": "b", "B": "c"})], "instance X connects ['A', 'B', 'Y']"),
    ([("X", "inverter", {"A": "vss", "Y": "b"})], "instance X pin A is on rail vss, and the row routes no rail"),
    ([("X", "inverter", {"A": "a", "Y": "b c"})], "row net of instance X Y 'b c' is not a plain name"),
    ([("X y", "inverter", {"A": "a", "Y": "b"})], "gate_row instance 'X y' is not a plain name"),
    ([], "gate_row row has no gate"),
])
def test_garbled_row_refused(library, instances, bad):
    with pytest.raises(ValueError, match=re.escape(bad)):
        gate_row("row", library, *SIZES[0], instances)


def test_exit_and_port_on_no_pin_refused(library):
    with pytest.raises(ValueError, match=re.escape("exits ['z'] are on no pin of the row")):
        gate_row("row", library, *SIZES[0], lone("inverter"), exits=("z",))
    with pytest.raises(ValueError, match=re.escape("port z is on no pin or rail of row")):
        gate_row("row", library, *SIZES[0], lone("inverter"), ports=("z",))


@pytest.mark.parametrize("sizes", [(140, 300, 130), (150, 1010, 130), (150, 300, 1010), (155, 300, 130)])
def test_row_outside_the_size_range_refused(library, sizes):
    with pytest.raises(ValueError, match="nm"):
        gate_row("row", library, *sizes, lone("inverter"))


# a PMOS length of its own

@pytest.fixture(scope="module")
def stacked_library(tmp_path_factory):
    devices = gate_devices(150, 300, 130, 160) + gate_devices(1000, 150, 130, 1000)
    path = build_library(devices, tmp_path_factory.mktemp("stacked_devices") / "devices.gds")
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


@pytest.mark.parametrize("sizes", [(150, 300, 130, 160), (1000, 150, 130, 1000)])
def test_stacked_inverter_row_takes_a_longer_pmos(stacked_library, sizes):
    *row_sizes, lp = sizes
    row = gate_row("row", stacked_library, *row_sizes, lone("stacked_inverter"), ports=("A", "Y", "VDD", "VSS"),
                   lp_nm=lp)
    assert set(row.cell.ports) == {"A", "Y", "VDD", "VSS"}
    assert set(row.pins) == {"A", "Y"}


def test_stacked_inverter_row_routes_like_any_gate(stacked_library):
    instances = [("X", "stacked_inverter", {"A": "a", "Y": "b"}), ("Z", "stacked_inverter", {"A": "b", "Y": "c"})]
    row = gate_row("row", stacked_library, 150, 300, 130, instances, lp_nm=160)
    nmos, pmos = (stacked_library[device.name] for device in gate_devices(150, 300, 130, 160))
    assert row.width == 3 * StageGeometry.of(nmos, pmos).pitch + StageGeometry.of(nmos, pmos).width
    assert len(rects_on(row.cell.gds, layers.drawing("Metal3"))) == 1


@pytest.mark.parametrize("kind", sorted(set(GATES) - {"stacked_inverter"}))
def test_row_with_a_pmos_length_of_its_own_refused_for_a_one_length_kind(kind):
    with pytest.raises(ValueError, match=re.escape(f"instance X is a {kind}, which takes one length, and the row's "
                                                   f"PMOS length 160 nm is not its NMOS length 130 nm")):
        gate_row("row", {}, 150, 300, 130, lone(kind), lp_nm=160)


def test_row_with_a_pmos_length_of_the_nmos_drawn_for_every_kind(library):
    for kind in sorted(GATES):
        gate_row("row", library, *SIZES[0], lone(kind), lp_nm=SIZES[0][2])


def test_stacked_inverter_with_shorter_pmos_refused():
    with pytest.raises(ValueError, match="PMOS length 130 nm is shorter than NMOS length 160 nm"):
        gate_row("row", {}, 150, 300, 160, lone("stacked_inverter"), lp_nm=130)


@pytest.mark.parametrize("lp", [True, "160", 160.0, 165, 1010])
def test_row_with_garbled_pmos_length_refused(library, lp):
    with pytest.raises(ValueError, match="pmos"):
        gate_row("row", library, *SIZES[0], lone("stacked_inverter"), lp_nm=lp)


# a block in a row

RING_RAILS = {"VSS": "VSS", "VRING": "VRING"}


def test_block_row_passes_a_ready_exit_through(library):
    block = ring("ring", library, *SIZES[0], 2)
    row = block_row("row", block, {"ENABLE": "en", "OUT": "out", "LEAD": "lead"}, RING_RAILS, exits=("out", "lead"))
    lead = block.ports["LEAD"].exit
    assert row.exits["lead"] == (lead.x, lead.y)
    assert row.exits["out"][0] == row.width
    assert row.pins["lead"] == block.ports["LEAD"].rect


def test_block_row_ready_exit_not_among_the_exits_refused(library):
    block = ring("ring", library, *SIZES[0], 2)
    with pytest.raises(ValueError, match=re.escape("port LEAD of block ring leaves on Metal3 at the block's right "
                                                   "edge, and its net lead is not an exit of the row")):
        block_row("row", block, {"OUT": "out", "LEAD": "lead"}, RING_RAILS, exits=("out",))


def test_block_row_ready_exit_on_a_landing_net_refused(library):
    block = ring("ring", library, *SIZES[0], 2)
    with pytest.raises(ValueError, match=re.escape("nets ['lead'] leave block ring on Metal3 and are on a landing")):
        block_row("row", block, {"OUT": "lead", "LEAD": "lead"}, RING_RAILS, exits=("lead",))


# the router

def landing(x, y=1000):
    return Landing(x, y)


def test_overlapping_nets_take_tracks_of_their_own_and_apart_ones_share():
    routed = {"a": [landing(0), landing(4000)], "b": [landing(1000), landing(2000)],
              "c": [landing(5000), landing(7000)]}
    _, heights = tracks(routed, (), 8000)
    assert heights["a"] != heights["b"]
    assert heights["c"] == heights["a"]
    assert abs(heights["a"] - heights["b"]) == TRACK_PITCH


def test_tracks_lie_below_every_pin():
    routed = {"a": [landing(0, 700), landing(4000, 1200)], "b": [landing(1000), landing(2000)]}
    _, heights = tracks(routed, (), 8000)
    assert max(heights.values()) <= 700 - TRACK_PITCH


def test_drops_closer_than_a_track_pitch_refused():
    with pytest.raises(ValueError, match="closer than"):
        drops({"a": [landing(0), landing(2000)], "b": [landing(300), landing(3000)]}, ())


def test_single_pins_are_not_routed():
    assert drops({"a": [landing(0)], "b": [landing(1000), landing(2000)]}, ()) == {
        "b": [landing(1000), landing(2000)]}
