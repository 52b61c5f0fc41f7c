import re

import pytest

from maads import layers
from maads.build import draw_guarded_device_row
from maads.draw import Cell, Rect, rects_on
from maads.primitives.device_row import device_row
from maads.primitives.guard_ring import (
    CONTACT_PITCH, MIN_BOX_SIDE, RING_WIDTH, extent, guard_ring, guarded, n_ring_clearance, p_ring_clearance,
    ring_gap)
from maads.primitives.transmission_gate import transmission_gate
from maads.rules import on_grid, rule

BOX = Rect(0, 0, 2000, 1000)


def ports_on_grid(cell):
    for port in cell.ports.values():
        for value in (port.rect.x0, port.rect.y0, port.rect.x1, port.rect.y1):
            assert on_grid(value), f"{cell.name} port {port.name} at {value} nm is off the grid"


def labels(cell):
    pin = layers.pin("Metal1")
    return sorted(label.text for label in cell.gds.labels if (label.layer, label.texttype) == pin)


def outer_edges(cell, layer):
    found = rects_on(cell.gds, layers.drawing(layer))
    return Rect(min(r.x0 for r in found), min(r.y0 for r in found), max(r.x1 for r in found), max(r.y1 for r in found))


def contact_centres(cell):
    return {((r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2) for r in rects_on(cell.gds, layers.drawing("Cont"))}


@pytest.mark.parametrize("kind, nets", [("p", ["VSUB"]), ("n", ["VGUARD"]), ("both", ["VGUARD", "VSUB"])])
def test_ring_ports_labelled_on_metal1_and_on_grid(kind, nets):
    cell = guard_ring("ring", BOX, kind)
    assert sorted(cell.ports) == nets
    assert labels(cell) == nets
    assert all(port.layer == "Metal1" for port in cell.ports.values())
    ports_on_grid(cell)


def test_ring_nets_can_be_renamed():
    cell = guard_ring("ring", BOX, "both", p_net="VSS", n_net="VDD")
    assert sorted(cell.ports) == ["VDD", "VSS"]


@pytest.mark.parametrize("box", [Rect(0, 0, 3000, 1000), Rect(0, 0, 1000, 3000)])
@pytest.mark.parametrize("kind, clearance", [("p", p_ring_clearance()), ("n", n_ring_clearance())])
def test_ring_clears_the_box_on_every_side(box, kind, clearance):
    cell = guard_ring("ring", box, kind)
    activ = rects_on(cell.gds, layers.drawing("Activ"))
    assert len(activ) == 4
    outer = outer_edges(cell, "Activ")
    assert box.x0 - (outer.x0 + RING_WIDTH) >= clearance
    assert box.y0 - (outer.y0 + RING_WIDTH) >= clearance
    assert (outer.x1 - RING_WIDTH) - box.x1 >= clearance
    assert (outer.y1 - RING_WIDTH) - box.y1 >= clearance
    assert outer_edges(cell, "Metal1") == outer


@pytest.mark.parametrize("box", [Rect(0, 0, 150, 150), Rect(0, 0, 3005, 1000), Rect(-995, 0, 1000, 4000)])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_contacts_at_rule_pitch_all_round(box, kind):
    cell = guard_ring("ring", box, kind)
    centres = contact_centres(cell)
    outer = outer_edges(cell, "Activ")
    half = RING_WIDTH // 2
    x0, y0, x1, y1 = outer.x0 + half, outer.y0 + half, outer.x1 - half, outer.y1 - half
    assert (x1 - x0) % CONTACT_PITCH == 0 and (y1 - y0) % CONTACT_PITCH == 0
    expected = {(x, y) for x in range(x0, x1 + 1, CONTACT_PITCH) for y in (y0, y1)}
    expected |= {(x, y) for y in range(y0, y1 + 1, CONTACT_PITCH) for x in (x0, x1)}
    assert centres == expected
    for r in rects_on(cell.gds, layers.drawing("Cont")):
        assert r.width == rule("Cnt.a") and r.height == rule("Cnt.a")


def test_p_ring_implant_and_n_ring_well():
    p = guard_ring("ring", BOX, "p")
    n = guard_ring("ring", BOX, "n")
    assert outer_edges(p, "pSD") == outer_edges(p, "Activ").grown(rule("pSD.c1"))
    assert not rects_on(p.gds, layers.drawing("NWell"))
    assert outer_edges(n, "NWell") == outer_edges(n, "Activ").grown(rule("NW.e"))
    assert not rects_on(n.gds, layers.drawing("pSD"))


@pytest.mark.parametrize("box", [Rect(0, 0, 3000, 150), Rect(0, 0, 150, 3000)])
def test_both_puts_the_well_ring_outside_the_p_ring(box):
    cell = guard_ring("ring", box, "both")
    p = outer_edges(cell, "pSD").grown(-rule("pSD.c1"))
    nwell = rects_on(cell.gds, layers.drawing("NWell"))
    well_inner = Rect(min(r.x1 for r in nwell if r.height > r.width * 2 and r.x0 < box.x0),
                      min(r.y1 for r in nwell if r.width > r.height * 2 and r.y0 < box.y0),
                      max(r.x0 for r in nwell if r.height > r.width * 2 and r.x1 > box.x1),
                      max(r.y0 for r in nwell if r.width > r.height * 2 and r.y1 > box.y1))
    gap = rule("NW.f")
    assert p.x0 - well_inner.x0 >= gap and p.y0 - well_inner.y0 >= gap
    assert well_inner.x1 - p.x1 >= gap and well_inner.y1 - p.y1 >= gap
    assert box.x0 - well_inner.x0 >= rule("NW.b1")
    assert ring_gap() >= rule("NW.e") + rule("NW.f")


@pytest.mark.parametrize("box", [Rect(0, 0, 145, 1000), Rect(0, 0, 1000, 145)])
def test_box_just_too_small_rejected(box):
    with pytest.raises(ValueError, match="smaller than 150 nm"):
        guard_ring("ring", box, "p")


def test_smallest_box_accepted():
    assert MIN_BOX_SIDE == 150
    guard_ring("ring", Rect(0, 0, 150, 150), "both")


def test_box_off_grid_rejected():
    box = Rect(0, 0, 1000, 1000)
    box.x1 = 1002
    with pytest.raises(ValueError, match="1002 nm is off the 5 nm grid"):
        guard_ring("ring", box, "p")


@pytest.mark.parametrize("box", [(0, 0, 1000, 1000), None, "0 0 1u 1u"])
def test_garbled_box_rejected(box):
    with pytest.raises(ValueError, match="is not a Rect"):
        guard_ring("ring", box, "n")


@pytest.mark.parametrize("value", [1000.0, "1000", True])
def test_garbled_box_coordinate_rejected(value):
    box = Rect(0, 0, 1000, 1000)
    box.y1 = value
    with pytest.raises(ValueError, match="not a whole number"):
        guard_ring("ring", box, "p")


@pytest.mark.parametrize("kind", ["P", "pn", "", None, 1])
def test_garbled_kind_rejected(kind):
    with pytest.raises(ValueError, match="guard_ring kind"):
        guard_ring("ring", BOX, kind)


@pytest.mark.parametrize("net", ["", " VSS", None, 3])
def test_garbled_net_rejected(net):
    with pytest.raises(ValueError, match="guard_ring p_net"):
        guard_ring("ring", BOX, "p", p_net=net)


def test_both_rings_on_one_net_rejected():
    with pytest.raises(ValueError, match="two nets"):
        guard_ring("ring", BOX, "both", p_net="VSS", n_net="VSS")


def inner_cell():
    cell = Cell("inner")
    cell.box("NWell", -300, -200, 1700, 900)
    cell.port("A", "Metal1", cell.box("Metal1", 0, 0, 400, 200))
    cell.port("VSS", "Metal1", cell.box("Metal1", 0, 500, 400, 700), label=False, substrate=True)
    return cell


def test_guarded_keeps_inner_ports_and_adds_ring_ports():
    cell = guarded("guarded", inner_cell(), "both", p_net="VSS")
    assert sorted(cell.ports) == ["A", "VGUARD", "VSS"]
    assert labels(cell) == ["A", "VGUARD", "VSS", "VSS"]
    assert cell.ports["A"].rect == Rect(0, 0, 400, 200)
    ports_on_grid(cell)


def test_guarded_ring_clears_the_inner_cell():
    cell = guarded("guarded", inner_cell(), "p")
    ring = [ref.cell for ref in cell.gds.references if ref.cell.name == "guarded_ring"][0]
    activ = rects_on(ring, layers.drawing("Activ"))
    inner_edge = min(r.x1 for r in activ if r.height > r.width)
    assert -300 - inner_edge >= p_ring_clearance()


@pytest.mark.parametrize("kind, net", [("n", "VGUARD"), ("both", "VGUARD")])
def test_guarded_inner_port_on_the_well_ring_net_rejected(kind, net):
    inner = inner_cell()
    inner.port(net, "Metal1", inner.box("Metal1", 800, 0, 1200, 200))
    with pytest.raises(ValueError, match="clashes"):
        guarded("guarded", inner, kind)


@pytest.mark.parametrize("inner", [None, "inner", Rect(0, 0, 100, 100)])
def test_guarded_garbled_inner_cell_rejected(inner):
    with pytest.raises(ValueError, match="is not a maads Cell"):
        guarded("guarded", inner, "p")


def test_guarded_empty_inner_cell_rejected():
    with pytest.raises(ValueError, match="empty"):
        guarded("guarded", Cell("empty"), "p")


@pytest.mark.parametrize("p_net, n_net", [("VSS", "vss"), ("VSUB", "VSUB")])
def test_both_rings_on_one_net_named_with_both_arguments(p_net, n_net):
    with pytest.raises(ValueError, match=re.escape(f"guard_ring p_net {p_net!r} and n_net {n_net!r} are one net")):
        guard_ring("ring", BOX, "both", p_net=p_net, n_net=n_net)


def test_both_rings_on_nets_one_letter_apart_drawn():
    assert sorted(guard_ring("ring", BOX, "both", p_net="VSS", n_net="VSS1").ports) == ["VSS", "VSS1"]


def test_only_the_p_ring_port_is_a_substrate_tap():
    cell = guard_ring("ring", BOX, "both")
    assert cell.ports["VSUB"].substrate and not cell.ports["VGUARD"].substrate


def nmos_row(library):
    return device_row("inner", library, "nmos", 150, 500, 1, 1)


def pmos_row(library):
    return device_row("inner", library, "pmos", 300, 500, 1, 1)


def gate(library):
    return transmission_gate("inner", library, 150, 300, 500, 1)


INNER = {"nmos_row": nmos_row, "pmos_row": pmos_row, "transmission_gate": gate}


@pytest.mark.parametrize("inner, kind, p_net, port", [
    ("nmos_row", "p", "D1", "D1"),
    ("nmos_row", "p", "G1", "G1"),
    ("nmos_row", "both", "S1", "S1"),
    ("nmos_row", "p", "d1", "D1"),
    ("nmos_row", "p", "vss", "VSS"),
    ("pmos_row", "p", "VDD", "VDD"),
    ("transmission_gate", "both", "A", "A"),
    ("transmission_gate", "p", "VNW", "VNW"),
])
def test_guarded_p_net_on_an_inner_signal_port_refused(device_library, inner, kind, p_net, port):
    with pytest.raises(ValueError, match=re.escape(f"guarded p_net {p_net!r} clashes with port {port} of inner")):
        guarded("guarded", INNER[inner](device_library), kind, p_net=p_net)


@pytest.mark.parametrize("inner, kind, p_net", [
    ("nmos_row", "p", "VSS"),
    ("nmos_row", "both", "VSS"),
    ("nmos_row", "p", "D2"),
    ("nmos_row", "n", "D1"),
    ("pmos_row", "both", "VSUB"),
    ("transmission_gate", "both", "VSUB"),
])
def test_guarded_p_net_on_a_substrate_tap_or_a_new_net_drawn(device_library, inner, kind, p_net):
    cell = guarded("guarded", INNER[inner](device_library), kind, p_net=p_net)
    assert set(INNER[inner](device_library).ports) <= set(cell.ports)
    if kind != "n":
        assert p_net in cell.ports


@pytest.mark.parametrize("inner, kind, n_net, port", [
    ("nmos_row", "both", "VSS", "VSS"),
    ("pmos_row", "n", "VDD", "VDD"),
    ("pmos_row", "n", "g1", "G1"),
    ("transmission_gate", "both", "VNW", "VNW"),
])
def test_guarded_n_net_on_any_inner_port_refused(device_library, inner, kind, n_net, port):
    with pytest.raises(ValueError, match=re.escape(f"guarded n_net {n_net!r} clashes with port {port} of inner")):
        guarded("guarded", INNER[inner](device_library), kind, n_net=n_net)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ring", ["p", "n", "both"])
def test_guarded_test_cells_still_drawn(device_library, kind, ring):
    w = 150 if kind == "nmos" else 300
    entry = {"name": "guarded", "kind": kind, "w": w, "l": 500, "fingers": 1, "count": 2, "ring": ring}
    cell = draw_guarded_device_row(entry, device_library)
    rail = "VSS" if kind == "nmos" else "VDD"
    assert {"D1", "D2", rail} <= set(cell.ports)


def contents_box(library):
    row = nmos_row(library)
    return row, extent(row.gds)


def test_box_that_just_holds_its_contents_drawn(device_library):
    row, box = contents_box(device_library)
    for contents in (row, row.gds, [row], []):
        assert "VSUB" in guard_ring("ring", box, "both", contents=contents).ports


@pytest.mark.parametrize("side", ["x0", "y0", "x1", "y1"])
def test_box_just_smaller_than_its_contents_refused(device_library, side):
    row, box = contents_box(device_library)
    small = Rect(box.x0, box.y0, box.x1, box.y1)
    setattr(small, side, getattr(box, side) + (5 if side.endswith("0") else -5))
    bad = (f"guard_ring box ({small.x0}, {small.y0}) to ({small.x1}, {small.y1}) nm does not hold its contents "
           f"inner, which reach ({box.x0}, {box.y0}) to ({box.x1}, {box.y1}) nm")
    with pytest.raises(ValueError, match=re.escape(bad)):
        guard_ring("ring", small, "p", contents=row)


def test_box_checked_against_every_cell_of_its_contents(device_library):
    row, box = contents_box(device_library)
    wide = Cell("wide")
    wide.box("Metal1", box.x0, box.y0, box.x1 + 5, box.y0 + 200)
    with pytest.raises(ValueError, match="does not hold its contents wide"):
        guard_ring("ring", box, "p", contents=[row, wide])


@pytest.mark.parametrize("contents", ["inner", 3, Rect(0, 0, 100, 100)])
def test_garbled_contents_refused(contents):
    with pytest.raises(ValueError, match=re.escape(f"guard_ring contents {contents!r} is not a maads Cell")):
        guard_ring("ring", BOX, "p", contents=contents)


@pytest.mark.xfail(strict=True, reason="listed miss: without contents, guard_ring cannot see what the caller "
                                        "places inside the box, so a box too small for them is still drawn")
def test_box_too_small_for_contents_placed_beside_it_refused(device_library):
    row, box = contents_box(device_library)
    top = Cell("top")
    top.place(row)
    with pytest.raises(ValueError, match="guard_ring box"):
        top.place(guard_ring("ring", box.grown(-5), "p"))
