from maads.draw import Cell, Landing, Rect, check_name
from maads.primitives.stage import column, gate_landing, join, lone_gate_pad, to_rail
from maads.primitives.tap_row import TAP_HEIGHT
from maads.rules import down, rule, up

WIRE = rule("Mn.a")


def n_column(cell, geometry, nmos_cell, x, contact=None):
    cell.place(nmos_cell, x + geometry.n_x, geometry.n_y)
    line, _ = geometry.gate_poly()
    contact = contact or geometry.gate_contact
    head = contact.grown(rule("Cnt.d"))
    top = geometry.n_y + geometry.nmos.poly.y1
    cell.box("GatPoly", line.x0 + x, min(top, head.y0), line.x1 + x, max(top, head.y1))
    cell.rect("GatPoly", head.moved(x, 0))
    cell.rect("Cont", contact.moved(x, 0))
    return cell.rect("Metal1", contact.grown(rule("M1.c1")).moved(x, 0))


def p_column(cell, geometry, pmos_cell, x):
    cell.place(pmos_cell, x + geometry.p_x, geometry.p_y)
    line, head = geometry.gate_poly()
    bottom = geometry.p_y + geometry.pmos.poly.y0
    cell.box("GatPoly", line.x0 + x, min(bottom, head.y0), line.x1 + x, max(bottom, head.y1))
    cell.rect("GatPoly", head.moved(x, 0))
    cell.rect("Cont", geometry.gate_contact.moved(x, 0))
    return cell.rect("Metal1", geometry.gate_pad().moved(x, 0))


def pads(geometry, x):
    return {(kind, side): pad(side).moved(x, 0)
            for kind, pad in (("n", geometry.n_pad), ("p", geometry.p_pad)) for side in ("left", "right")}


# A bus that joins an output strap from the side would leave a notch under the strap via's wider Metal1,
# so the strap takes the via's width.
def wide_strap(geometry, x):
    strap = geometry.strap(geometry.p_pad("right").y1)
    via_x, _ = geometry.strap_via_center()
    half = rule("V1.a") // 2
    return Rect(min(strap.x0, via_x - half - rule("V1.c")), strap.y0,
                max(strap.x1, via_x - half + rule("V1.a") + rule("V1.c")), strap.y1).moved(x, 0)


def gate_ports(cell, names, gates):
    for name, gate in zip(names, gates):
        pad = lone_gate_pad(cell, gate)
        cell.port(name, "Metal1", pad, label=False, landing=gate_landing(pad))


def drain_bridge(cell, geometry, joint, strap):
    # Metal2 from a via on the nmos drain joint up past the gate pads to the pmos level, then across to
    # a via at the top of the output strap
    jx, jy = down(joint.cx), down(joint.cy)
    low = cell.via1(jx, jy, vertical=True, metal1_vertical=False)
    end = rule("V1.a") - rule("V1.a") // 2 + rule("V1.c1")
    gate_via_top = down(geometry.gate_pad().cy) + rule("V1.a") - rule("V1.a") // 2 + rule("Mn.c1")
    top_y = up(max(geometry.p_pad("right").y1 - end, gate_via_top + rule("Mn.b") + WIRE // 2))
    if top_y + end + rule("M1.b") > geometry.top_tap_y:
        raise ValueError(f"the output bridge at y {top_y} nm comes within {rule('M1.b')} nm of the well tap row")
    high = cell.via1(down(strap.cx), top_y, vertical=False, metal1_vertical=True)
    for pad in (low, high):
        cell.rect("Metal1", pad["Metal1"])
        cell.rect("Metal2", pad["Metal2"])
    cell.box("Metal2", jx - WIRE // 2, low["Metal2"].y0, jx + WIRE // 2, top_y + WIRE // 2)
    cell.box("Metal2", jx - WIRE // 2, top_y - WIRE // 2, high["Metal2"].x1, top_y + WIRE // 2)
    return Landing(jx, jy, via=False)


def nor2_stage(name, geometry, nmos_cell, pmos_cell):
    check_name("nor2_stage name", name)
    cell = Cell(name)
    pitch = geometry.pitch
    a, b = pads(geometry, 0), pads(geometry, pitch)
    gates = [column(cell, geometry, nmos_cell, pmos_cell, x) for x in (0, pitch)]

    # parallel nmos: sources on the rail, drains joined between the columns
    to_rail(cell, a["n", "left"], 0, TAP_HEIGHT, 0)
    to_rail(cell, b["n", "right"], 0, TAP_HEIGHT, 0)
    drains = join(cell, a["n", "right"], b["n", "left"])

    # series pmos from the rail to the output strap, which reaches down to the gate wire
    to_rail(cell, a["p", "left"], geometry.top_tap_y, geometry.height, 0)
    join(cell, a["p", "right"], b["p", "left"])
    right = [b["n", "right"], b["p", "right"]]
    strap = cell.box("Metal1", min(p.x0 for p in right), geometry.gate_pad().y0, max(p.x1 for p in right),
                     b["p", "right"].y1)

    landing = drain_bridge(cell, geometry, a["n", "right"], strap)
    gate_ports(cell, ("A", "B"), gates)
    cell.port("Y", "Metal1", strap, label=False, landing=landing)
    return cell


def nor3_stage(name, geometry, nmos_cell, pmos_cell):
    check_name("nor3_stage name", name)
    cell = Cell(name)
    pitch = geometry.pitch
    a, b, c = pads(geometry, 0), pads(geometry, pitch), pads(geometry, 2 * pitch)
    gates = [column(cell, geometry, nmos_cell, pmos_cell, x) for x in (0, pitch, 2 * pitch)]

    # parallel nmos: the A source and the B-C source joint on the rail, drains at the A-B joint and under C
    to_rail(cell, a["n", "left"], 0, TAP_HEIGHT, 0)
    join(cell, a["n", "right"], b["n", "left"])
    to_rail(cell, join(cell, b["n", "right"], c["n", "left"]), 0, TAP_HEIGHT, 0)

    # series pmos from the rail to the output strap down column C
    to_rail(cell, a["p", "left"], geometry.top_tap_y, geometry.height, 0)
    join(cell, a["p", "right"], b["p", "left"])
    join(cell, b["p", "right"], c["p", "left"])
    strap = cell.rect("Metal1", geometry.strap(geometry.p_pad("right").y1).moved(2 * pitch, 0))

    landing = drain_bridge(cell, geometry, a["n", "right"], strap)
    gate_ports(cell, ("A", "B", "C"), gates)
    cell.port("Y", "Metal1", strap, label=False, landing=landing)
    return cell


def clocked_inverter_stage(name, geometry, nmos_cell, pmos_cell):
    check_name("clocked_inverter_stage name", name)
    cell = Cell(name)
    pitch = geometry.pitch
    a, n, p = pads(geometry, 0), pads(geometry, pitch), pads(geometry, 2 * pitch)

    # input column, then the clocked nmos and the clocked pmos each in a column of its own
    gates = [column(cell, geometry, nmos_cell, pmos_cell, 0), n_column(cell, geometry, nmos_cell, pitch),
             p_column(cell, geometry, pmos_cell, 2 * pitch)]

    # series pairs, the pmos pair joined through the empty pmos slot of the middle column
    to_rail(cell, a["n", "left"], 0, TAP_HEIGHT, 0)
    join(cell, a["n", "right"], n["n", "left"])
    to_rail(cell, a["p", "left"], geometry.top_tap_y, geometry.height, 0)
    join(cell, a["p", "right"], p["p", "left"])

    # output through the empty nmos slot of the last column and up its strap
    strap = cell.rect("Metal1", wide_strap(geometry, 2 * pitch))
    cell.box("Metal1", n["n", "right"].x0, n["n", "right"].y0, strap.x1, n["n", "right"].y1)

    gate_ports(cell, ("A", "EN", "ENB"), gates)
    x, y = geometry.strap_via_center()
    cell.port("Y", "Metal1", strap, label=False, landing=Landing(x + 2 * pitch, y))
    return cell


def transmission_pair_stage(name, geometry, nmos_cell, pmos_cell):
    check_name("transmission_pair_stage name", name)
    cell = Cell(name)
    pitch = geometry.pitch
    n, p = pads(geometry, 0), pads(geometry, pitch)

    # The A strap runs up the nmos column past the gate wire, so the nmos gate contact moves away from it.
    source = n["n", "left"]
    a_x, a_y = down(source.cx), down(geometry.gate_pad().cy)
    a_edge = max(source.x1, a_x + rule("V1.a") - rule("V1.a") // 2 + rule("V1.c"))
    contact_x = up(max(geometry.gate_contact.x0, a_edge + rule("M1.b") + rule("M1.c1")))
    line, _ = geometry.gate_poly()
    if contact_x - rule("Cnt.d") >= line.x1:
        raise ValueError(f"the nmos gate contact at x {contact_x} nm is off its gate")
    contact = Rect(contact_x, geometry.gate_contact.y0, contact_x + rule("Cnt.a"), geometry.gate_contact.y1)
    gate_n = n_column(cell, geometry, nmos_cell, 0, contact)
    gate_p = p_column(cell, geometry, pmos_cell, pitch)

    # A from the nmos source up to the pmos level, as wide as the via on it, and across to the pmos source
    a_x0 = min(source.x0, a_x - rule("V1.a") // 2 - rule("V1.c"))
    strap_a = cell.box("Metal1", a_x0, source.y0, a_edge, p["p", "left"].y1)
    cell.box("Metal1", a_x0, p["p", "left"].y0, p["p", "left"].x1, p["p", "left"].y1)

    # B from the nmos drain along the nmos level and up the strap of the pmos column
    strap = cell.rect("Metal1", wide_strap(geometry, pitch))
    bus_b = cell.box("Metal1", n["n", "right"].x0, n["n", "right"].y0, strap.x1, n["n", "right"].y1)

    pad_n = lone_gate_pad(cell, gate_n, towards="drain")
    pad_p = lone_gate_pad(cell, gate_p)
    cell.port("A", "Metal1", strap_a, label=False, landing=Landing(a_x, a_y))
    x, y = geometry.strap_via_center()
    cell.port("B", "Metal1", bus_b, label=False, landing=Landing(x + pitch, y))
    cell.port("EN", "Metal1", pad_n, label=False, landing=gate_landing(pad_n))
    cell.port("ENB", "Metal1", pad_p, label=False, landing=gate_landing(pad_p))
    return cell


def nmos_stage(name, geometry, nmos_cell, pmos_cell=None, tied=False):
    check_name("nmos_stage name", name)
    cell = Cell(name)
    pad = lone_gate_pad(cell, n_column(cell, geometry, nmos_cell, 0))
    source = geometry.n_pad("left")
    drain = cell.rect("Metal1", geometry.strap(geometry.gate_pad().y1))
    if tied:
        # gate and source on the rail
        cell.box("Metal1", source.x0, 0, source.x1, pad.y1)
        cell.box("Metal1", source.x0, pad.y0, pad.x1, pad.y1)
    else:
        to_rail(cell, source, 0, TAP_HEIGHT, 0)
        cell.port("G", "Metal1", pad, label=False, landing=gate_landing(pad))
    cell.port("D", "Metal1", drain, label=False, landing=Landing(*geometry.strap_via_center()))
    return cell
