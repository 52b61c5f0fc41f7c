from dataclasses import dataclass

from maads import layers
from maads.draw import Cell, Landing, Rect, bounding_rect, check_name, rects_on
from maads.primitives.tap_row import TAP_HEIGHT
from maads.rules import down, rule, up


@dataclass
class DeviceShape:
    activ: Rect
    poly: Rect
    channel: Rect
    left_pad: Rect
    right_pad: Rect
    implant: Rect | None

    @classmethod
    def of(cls, gds_cell, implant_layer=None):
        activ = bounding_rect(gds_cell, layers.drawing("Activ"))
        poly = bounding_rect(gds_cell, layers.drawing("GatPoly"))
        strips = [r for r in rects_on(gds_cell, layers.drawing("Activ")) if r.x0 <= poly.cx <= r.x1]
        if not strips:
            raise ValueError(f"{gds_cell.name} has no channel under its gate")
        channel = Rect(poly.x0, min(r.y0 for r in strips), poly.x1, max(r.y1 for r in strips))
        pads = rects_on(gds_cell, layers.drawing("Metal1"))
        if len({(p.x0, p.y0, p.x1, p.y1) for p in pads}) != 2:
            raise ValueError(f"{gds_cell.name} is not a one-finger device with two pads")
        implant = bounding_rect(gds_cell, layers.drawing(implant_layer)) if implant_layer else None
        return cls(activ, poly, channel, pads[0], pads[-1], implant)


@dataclass
class StageGeometry:
    nmos: DeviceShape
    pmos: DeviceShape
    n_x: int
    n_y: int
    p_x: int
    p_y: int
    gate_contact: Rect
    top_tap_y: int
    nwell: Rect
    width: int
    pitch: int

    @classmethod
    def of(cls, nmos_cell, pmos_cell):
        n = DeviceShape.of(nmos_cell)
        p = DeviceShape.of(pmos_cell, "pSD")
        tap_top = TAP_HEIGHT
        tap_implant_top = tap_top + rule("pSD.c1")

        # both gates on one line, with neither device left of the column
        p_offset = n.poly.x0 - p.poly.x0
        n_x = -min(n.activ.x0, p_offset + p.activ.x0)
        p_x = n_x + p_offset

        # nmos above the substrate tap row
        n_y = up(max(
            tap_top + rule("Act.b") - n.activ.y0,
            tap_implant_top + rule("pSD.d") - n.activ.y0,
            tap_implant_top + rule("pSD.j") - n.channel.y0,
            tap_top + rule("Gat.d") - n.poly.y0,
            tap_top + rule("M1.b") - min(n.left_pad.y0, n.right_pad.y0),
        ))
        n_pad_top = n_y + max(n.left_pad.y1, n.right_pad.y1)

        # gate contact between the devices
        contact_y = up(max(
            n_y + n.activ.y1 + rule("Cnt.e"),
            n_pad_top + rule("M1.b") + rule("M1.c1"),
        ))
        gate_wire_top = contact_y + rule("Cnt.a") + rule("M1.c1")

        # The contact sits on the middle of the gate unless its pad would come within M1.b of the drain
        # strap or of a via on it. Then it moves towards the source, on a poly head wide enough for Cnt.d.
        strap_x0 = min(n_x + n.right_pad.x0, p_x + p.right_pad.x0)
        strap_x1 = max(n_x + n.right_pad.x1, p_x + p.right_pad.x1)
        via_x = down((strap_x0 + strap_x1) // 2)
        strap_edge = min(strap_x0, via_x - rule("V1.a") // 2 - rule("V1.c"))
        contact_x = down(min(
            n_x + n.poly.cx - rule("Cnt.a") // 2,
            strap_edge - rule("M1.b") - rule("M1.c1") - rule("Cnt.a"),
        ))
        contact = Rect(contact_x, contact_y, contact_x + rule("Cnt.a"), contact_y + rule("Cnt.a"))

        # pmos above the gate contact, with its well clear of the nmos
        p_y = up(max(
            contact_y + rule("Cnt.a") + rule("Cnt.e") - p.activ.y0,
            gate_wire_top + rule("M1.b") - min(p.left_pad.y0, p.right_pad.y0),
            n_y + n.activ.y1 + rule("NW.d") + rule("NW.c") - p.activ.y0,
            n_y + n.activ.y1 + rule("pSD.d") - p.implant.y0,
        ))
        nwell_bottom = n_y + n.activ.y1 + rule("NW.d")

        # well tap row above the pmos
        top_tap_y = up(max(
            p_y + p.activ.y1 + rule("Act.b"),
            p_y + p.implant.y1 + rule("pSD.d1"),
            p_y + max(p.left_pad.y1, p.right_pad.y1) + rule("M1.b"),
            p_y + p.poly.y1 + rule("Gat.d"),
        ))
        width = max(n_x + n.activ.x1, p_x + p.activ.x1)
        pitch = up(width + rule("Act.b"))
        nwell = Rect(p_x + p.activ.x0 - rule("NW.c"), nwell_bottom,
                     p_x + p.activ.x1 + rule("NW.c"), top_tap_y + TAP_HEIGHT + rule("NW.e"))
        return cls(n, p, n_x, n_y, p_x, p_y, contact, top_tap_y, nwell, width, pitch)

    @property
    def height(self):
        return self.top_tap_y + TAP_HEIGHT

    def gate_pad(self):
        return self.gate_contact.grown(rule("M1.c1"))

    def gate_poly(self):
        n, p = self.nmos, self.pmos
        head = self.gate_contact.grown(rule("Cnt.d"))
        line = Rect(self.n_x + n.poly.x0, min(self.n_y + n.poly.y1, head.y0),
                    self.n_x + n.poly.x1, max(self.p_y + p.poly.y0, head.y1))
        return line, head

    def n_pad(self, side):
        pad = self.nmos.left_pad if side == "left" else self.nmos.right_pad
        return pad.moved(self.n_x, self.n_y)

    def p_pad(self, side):
        pad = self.pmos.left_pad if side == "left" else self.pmos.right_pad
        return pad.moved(self.p_x, self.p_y)

    def strap(self, top):
        n, p = self.n_pad("right"), self.p_pad("right")
        return Rect(min(n.x0, p.x0), n.y0, max(n.x1, p.x1), top)

    def strap_via_center(self):
        # keep the via's Metal1 inside the gate wire's top edge, where the pmos pads stand M1.b above
        strap = self.strap(self.gate_pad().y1)
        top_end = rule("V1.a") - rule("V1.a") // 2 + rule("V1.c1")
        return down(strap.cx), self.gate_pad().y1 - top_end


def column(cell, geometry, nmos_cell, pmos_cell, x):
    cell.place(nmos_cell, x + geometry.n_x, geometry.n_y)
    cell.place(pmos_cell, x + geometry.p_x, geometry.p_y)
    for poly in geometry.gate_poly():
        cell.rect("GatPoly", poly.moved(x, 0))
    cell.rect("Cont", geometry.gate_contact.moved(x, 0))
    return cell.rect("Metal1", geometry.gate_pad().moved(x, 0))


def to_rail(cell, pad, rail_y0, rail_y1, x):
    cell.box("Metal1", pad.x0 + x, min(pad.y0, rail_y0), pad.x1 + x, max(pad.y1, rail_y1))


# A gate pad that stands alone is widened along the gate wire to the Metal1 area rule, towards the
# source unless the caller keeps that side free.
def lone_gate_pad(cell, gate, towards="source"):
    width = up(-(-rule("M1.d") // gate.height))
    if towards == "source":
        return cell.box("Metal1", min(gate.x0, gate.x1 - width), gate.y0, gate.x1, gate.y1)
    if towards == "drain":
        return cell.box("Metal1", gate.x0, gate.y0, max(gate.x1, gate.x0 + width), gate.y1)
    raise ValueError(f"a gate pad widens towards the source or the drain, not {towards!r}")


def gate_landing(pad):
    return Landing(down(pad.cx), down(pad.cy), metal1_vertical=False)


def inverter_stage(name, geometry, nmos_cell, pmos_cell):
    check_name("inverter_stage name", name)
    cell = Cell(name)
    gate = lone_gate_pad(cell, column(cell, geometry, nmos_cell, pmos_cell, 0))
    strap = cell.rect("Metal1", geometry.strap(geometry.p_pad("right").y1))
    to_rail(cell, geometry.n_pad("left"), 0, TAP_HEIGHT, 0)
    to_rail(cell, geometry.p_pad("left"), geometry.top_tap_y, geometry.height, 0)
    cell.port("A", "Metal1", gate, label=False, landing=gate_landing(gate))
    cell.port("Y", "Metal1", strap, label=False, landing=Landing(*geometry.strap_via_center()))
    return cell


def nand2_stage(name, geometry, nmos_cell, pmos_cell):
    check_name("nand2_stage name", name)
    cell = Cell(name)
    pitch = geometry.pitch
    gate_a = column(cell, geometry, nmos_cell, pmos_cell, 0)
    gate_b = column(cell, geometry, nmos_cell, pmos_cell, pitch)

    # series nmos: A to ground, B to the output
    to_rail(cell, geometry.n_pad("left"), 0, TAP_HEIGHT, 0)
    series_left, series_right = geometry.n_pad("right"), geometry.n_pad("left").moved(pitch, 0)
    cell.box("Metal1", series_left.x0, series_left.y0, series_right.x1, series_left.y1)

    # parallel pmos share their drains between the columns
    to_rail(cell, geometry.p_pad("left"), geometry.top_tap_y, geometry.height, 0)
    to_rail(cell, geometry.p_pad("right"), geometry.top_tap_y, geometry.height, pitch)
    drain_left, drain_right = geometry.p_pad("right"), geometry.p_pad("left").moved(pitch, 0)
    drains = cell.box("Metal1", drain_left.x0, drain_left.y0, drain_right.x1, drain_left.y1)

    # output strap from the B nmos drain up to the gate wire level
    strap = cell.rect("Metal1", geometry.strap(geometry.gate_pad().y1).moved(pitch, 0))
    landing = drains_to_strap(cell, geometry, drains, pitch)

    pads = [lone_gate_pad(cell, gate) for gate in (gate_a, gate_b)]
    cell.port("A", "Metal1", pads[0], label=False, landing=gate_landing(pads[0]))
    cell.port("B", "Metal1", pads[1], label=False, landing=gate_landing(pads[1]))
    cell.port("Y", "Metal1", strap, label=False, landing=landing)
    return cell


def drains_to_strap(cell, geometry, drains, x):
    # Metal2 from a via on the pmos drains across and down to a via at the top of the strap of the column at x
    strap_x, strap_y = geometry.strap_via_center()
    drains_x, drains_y = down(drains.cx), down(drains.cy)
    drains_via = cell.via1(drains_x, drains_y, vertical=False)
    strap_via = cell.via1(strap_x + x, strap_y, vertical=True)
    cell.rect("Metal1", strap_via["Metal1"])
    cell.rect("Metal2", drains_via["Metal2"])
    cell.rect("Metal2", strap_via["Metal2"])
    wire = rule("Mn.a")
    cell.box("Metal2", drains_via["Metal2"].x0, drains_y - wire // 2, strap_via["Metal2"].x1, drains_y + wire // 2)
    cell.box("Metal2", strap_via["Metal2"].x0, strap_via["Metal2"].y0, strap_via["Metal2"].x1, drains_y + wire // 2)
    return Landing(strap_x + x, strap_y, via=False)


def check_stacked_lengths(ln_nm, lp_nm):
    # The gate line between the devices is as wide as the NMOS gate, so with a shorter PMOS it would end
    # below the PMOS drain, which the stacked stages are neither drawn nor signed off for.
    if lp_nm < ln_nm:
        raise ValueError(f"PMOS length {lp_nm} nm is shorter than NMOS length {ln_nm} nm, and a stacked stage "
                         f"takes Ln <= Lp only")


def join(cell, left, right):
    return cell.box("Metal1", left.x0, left.y0, right.x1, left.y1)


# A longer PMOS puts its drain right of the NMOS drain. The strap then joins the two along the gate wire and
# keeps off the PMOS gate, and where the PMOS drain is not the output it stops at the gate wire.
def stacked_strap(cell, geometry, x, pmos):
    n, p, gate = geometry.n_pad("right"), geometry.p_pad("right"), geometry.gate_pad()
    cell.box("Metal1", n.x0 + x, n.y0, n.x1 + x, gate.y1)
    bar = cell.box("Metal1", min(n.x0, p.x0) + x, gate.y0, max(n.x1, p.x1) + x, gate.y1)
    if pmos:
        cell.box("Metal1", p.x0 + x, gate.y0, p.x1 + x, p.y1)
    return bar


def stacked_inverter_stage(name, geometry, nmos_cell, pmos_cell):
    check_name("stacked_inverter_stage name", name)
    check_stacked_lengths(geometry.nmos.channel.width, geometry.pmos.channel.width)
    cell = Cell(name)
    pitch = geometry.pitch
    gates = [column(cell, geometry, nmos_cell, pmos_cell, x) for x in (0, pitch)]

    # The gate bar runs beside the series joins for more than 1 um at wide pitches, so the joins keep M1.e
    # from it.
    gate = join(cell, gates[0], gates[1])
    to_rail(cell, geometry.n_pad("left"), 0, TAP_HEIGHT, 0)
    to_rail(cell, geometry.p_pad("left"), geometry.top_tap_y, geometry.height, 0)
    n_left, n_right = geometry.n_pad("right"), geometry.n_pad("left").moved(pitch, 0)
    cell.box("Metal1", n_left.x0, n_left.y0, n_right.x1, min(n_left.y1, gate.y0 - rule("M1.e")))
    p_left, p_right = geometry.p_pad("right"), geometry.p_pad("left").moved(pitch, 0)
    cell.box("Metal1", p_left.x0, max(p_left.y0, gate.y1 + rule("M1.e")), p_right.x1, p_left.y1)
    strap = stacked_strap(cell, geometry, pitch, pmos=True)
    x, y = geometry.strap_via_center()
    cell.port("A", "Metal1", gate, label=False, landing=gate_landing(gates[0]))
    cell.port("Y", "Metal1", strap, label=False, landing=Landing(x + pitch, y))
    return cell


def stacked_enable_stage(name, geometry, nmos_cell, pmos_cell):
    check_name("stacked_enable_stage name", name)
    check_stacked_lengths(geometry.nmos.channel.width, geometry.pmos.channel.width)
    cell = Cell(name)
    pitch = geometry.pitch
    gate_en = column(cell, geometry, nmos_cell, pmos_cell, 0)
    gate_in = column(cell, geometry, nmos_cell, pmos_cell, pitch)

    # The third column holds only the supply-side input PMOS. Its gate joins column 1's on poly at the
    # contact head, under the output strap, and it has no contact, so that the ring's forward chain on
    # Metal1 passes over it.
    cell.place(pmos_cell, 2 * pitch + geometry.p_x, geometry.p_y)
    line, head = geometry.gate_poly()
    cell.box("GatPoly", line.x0 + 2 * pitch, head.y0, line.x1 + 2 * pitch, line.y1)

    # A PMOS gate longer than the line may end less than Gat.b above the bridge, which then reaches up to it.
    top = head.y1
    pmos_gate_bottom = geometry.p_y + geometry.pmos.poly.y0
    if head.y1 < pmos_gate_bottom < head.y1 + rule("Gat.b"):
        top = pmos_gate_bottom
    cell.box("GatPoly", line.x0 + pitch, head.y0, line.x1 + 2 * pitch, top)

    # series nmos: EN to ground, the input to the output
    to_rail(cell, geometry.n_pad("left"), 0, TAP_HEIGHT, 0)
    join(cell, geometry.n_pad("right"), geometry.n_pad("left").moved(pitch, 0))

    # pmos: EN from the supply to the output, the input pair from the output to the supply
    to_rail(cell, geometry.p_pad("left"), geometry.top_tap_y, geometry.height, 0)
    drains = join(cell, geometry.p_pad("right"), geometry.p_pad("left").moved(pitch, 0))
    join(cell, geometry.p_pad("right").moved(pitch, 0), geometry.p_pad("left").moved(2 * pitch, 0))
    to_rail(cell, geometry.p_pad("right"), geometry.top_tap_y, geometry.height, 2 * pitch)

    # output strap up to the gate wire, joined to the pmos drains on Metal2
    strap = stacked_strap(cell, geometry, pitch, pmos=False)
    landing = drains_to_strap(cell, geometry, drains, pitch)

    pads = [lone_gate_pad(cell, gate) for gate in (gate_en, gate_in)]
    cell.port("A", "Metal1", pads[1], label=False, landing=gate_landing(pads[1]))
    cell.port("EN", "Metal1", pads[0], label=False, landing=gate_landing(pads[0]))
    cell.port("Y", "Metal1", strap, label=False, landing=landing)
    return cell
