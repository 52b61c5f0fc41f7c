from maads.devices import Device, library_cell
from maads.draw import Cell, Rect, check_name
from maads.primitives.fingers import FingeredShape
from maads.primitives.tap_row import TAP_HEIGHT, ntap_row, ptap_row
from maads.rules import down, rule, up

BUS_WIDTH = rule("Mn.a")


class GateShape(FingeredShape):
    @property
    def drain_metals(self):
        metals = [drain_metal(pad) for pad in self.drains]
        for metal in metals:
            for pad in self.sources:
                if pad.x1 + rule("M1.b") > metal.x0 and metal.x1 + rule("M1.b") > pad.x0:
                    raise ValueError(f"drain Metal1 {metal} comes within {rule('M1.b')} nm of source pad {pad}")
        return metals

    @property
    def metal_y0(self):
        return min(r.y0 for r in self.pads + self.drain_metals)

    @property
    def metal_y1(self):
        return max(r.y1 for r in self.pads + self.drain_metals)

    def gate_bar(self, side):
        if side == "below":
            contact_y1 = min(self.activ.y0 - rule("Cnt.e"),
                             self.metal_y0 - rule("M1.b") - rule("M1.c1"))
            contact_y0 = contact_y1 - rule("Cnt.a")
            poly = Rect(self.x0, contact_y0 - rule("Cnt.d"), self.x1, self.activ.y0 - rule("Gat.d"))
            reached = all(g.y0 < poly.y1 for g in self.gates)
        else:
            contact_y0 = max(self.activ.y1 + rule("Cnt.e"),
                             self.metal_y1 + rule("M1.b") + rule("M1.c1"))
            contact_y1 = contact_y0 + rule("Cnt.a")
            poly = Rect(self.x0, self.activ.y1 + rule("Gat.d"), self.x1, contact_y1 + rule("Cnt.d"))
            reached = all(g.y1 > poly.y0 for g in self.gates)
        if not reached:
            raise ValueError(f"a gate ends short of the gate bar {side} the device")
        inset = rule("Cnt.d") - rule("M1.c1")
        metal = Rect(poly.x0 + inset, contact_y0 - rule("M1.c1"), poly.x1 - inset, contact_y1 + rule("M1.c1"))
        return poly, contact_y0, metal


def via_center(pad):
    return down(pad.cx), down(pad.cy)


def drain_metal(pad):
    cx, cy = via_center(pad)
    half = rule("V1.a") // 2
    y0 = min(pad.y0, cy - half - rule("V1.c1"))
    y1 = max(pad.y1, cy - half + rule("V1.a") + rule("V1.c1"))

    # a drain pad stands alone on Metal1, so widen it to the area rule
    area_half = up(-(-rule("M1.d") // (2 * (y1 - y0))))
    across = max(cx - pad.x0, pad.x1 - cx, half + rule("V1.c"), area_half)
    return Rect(cx - across, y0, cx + across, y1)


def transmission_gate_devices(wn_nm, wp_nm, l_nm, fingers):
    return Device("nmos", wn_nm, l_nm, fingers), Device("pmos", wp_nm, l_nm, fingers)


def transmission_gate(name, device_library, wn_nm, wp_nm, l_nm, fingers):
    check_name("transmission_gate name", name)
    nmos, pmos = transmission_gate_devices(wn_nm, wp_nm, l_nm, fingers)
    nmos_cell, pmos_cell = library_cell(device_library, nmos), library_cell(device_library, pmos)
    n = GateShape.of(nmos_cell, nmos)
    p = GateShape.of(pmos_cell, pmos)
    n_bar, n_contact_y, n_gate = n.gate_bar("below")
    p_bar, p_contact_y, p_gate = p.gate_bar("above")
    tap_top = TAP_HEIGHT
    tap_implant_top = tap_top + rule("pSD.c1")

    # nmos and its gate bar above the substrate tap row
    n_y = up(max(
        tap_top + rule("Gat.d") - n_bar.y0,
        tap_top + rule("M1.b") - n_gate.y0,
        tap_implant_top + rule("pSD.d") - n.activ.y0,
        tap_implant_top + rule("pSD.j") - n.channel.y0,
    ))

    # source bus on Metal1 between the devices
    bus_y0 = up(n_y + n.metal_y1 + rule("M1.b"))
    bus_y1 = bus_y0 + BUS_WIDTH

    # pmos clear of the bus and of the nmos
    n_activ_top = n_y + n.activ.y1
    n_poly_top = n_y + max(g.y1 for g in n.gates)
    p_y = up(max(
        bus_y1 + rule("M1.b") - p.metal_y0,
        n_activ_top + rule("NW.d") - p.well.y0,
        n_activ_top + rule("pSD.d") - p.implant.y0,
        n_y + n.channel.y1 + rule("pSD.j") - p.implant.y0,
        n_poly_top + rule("Gat.b") - min(g.y0 for g in p.gates),
        n_poly_top + rule("Gat.d") - p.activ.y0,
        n_activ_top + rule("Gat.d") - min(g.y0 for g in p.gates),
        n_activ_top + rule("Act.b") - p.activ.y0,
    ))

    # well tap row above the pmos gate bar
    top_tap_y = up(p_y + max(
        p_bar.y1 + rule("Gat.d"),
        p_gate.y1 + rule("M1.b"),
        p.activ.y1 + rule("Act.b"),
        p.implant.y1 + rule("pSD.d1"),
        max(g.y1 for g in p.gates) + rule("Gat.d"),
    ))

    cell = Cell(name)
    cell.place(nmos_cell, 0, n_y)
    cell.place(pmos_cell, 0, p_y)

    # gate bars with their contacts
    for bar, contact_y, metal, y in ((n_bar, n_contact_y, n_gate, n_y), (p_bar, p_contact_y, p_gate, p_y)):
        cell.rect("GatPoly", bar.moved(0, y))
        cell.contact_row(bar.x0 + rule("Cnt.d"), bar.x1 - rule("Cnt.d"), y + contact_y)
        cell.rect("Metal1", metal.moved(0, y))

    # sources to the bus
    sources = [pad.moved(0, n_y) for pad in n.sources] + [pad.moved(0, p_y) for pad in p.sources]
    bus = cell.box("Metal1", min(s.x0 for s in sources), bus_y0, max(s.x1 for s in sources), bus_y1)
    for source in sources:
        cell.box("Metal1", source.x0, min(source.y0, bus_y0), source.x1, max(source.y1, bus_y1))

    # drains to the Metal2 bar along the nmos via row
    for metal in [m.moved(0, n_y) for m in n.drain_metals] + [m.moved(0, p_y) for m in p.drain_metals]:
        cell.rect("Metal1", metal)
    n_drains = [via_center(pad.moved(0, n_y)) for pad in n.drains]
    p_drains = [via_center(pad.moved(0, p_y)) for pad in p.drains]
    for cx, cy in n_drains + p_drains:
        cell.rect("Metal2", cell.via1(cx, cy, vertical=True)["Metal2"])
    half = BUS_WIDTH // 2
    row_y = n_drains[0][1]
    columns = [cx for cx, _ in n_drains + p_drains]
    drain_bar = cell.box("Metal2", min(columns) - half, row_y - half, max(columns) + half, row_y + half)
    via_end = rule("V1.a") // 2 + rule("Mn.c1")
    for cx, cy in p_drains:
        cell.box("Metal2", cx - half, drain_bar.y0, cx + half, cy + via_end)

    # tap rows and well
    left = min(n.x0, p.x0)
    right = max(n.x1, p.x1)
    cell.place(ptap_row(right - left, "VSUB", f"{name}_ptap"), left, 0)
    cell.place(ntap_row(right - left, "VNW", f"{name}_ntap"), left, top_tap_y)
    well = Rect(min(p.well.x0, left - rule("NW.e")), p_y + p.well.y0,
                max(p.well.x1, right + rule("NW.e")), top_tap_y + TAP_HEIGHT + rule("NW.e"))
    cell.rect("NWell", well)

    cell.port("A", "Metal1", bus)
    cell.port("B", "Metal2", drain_bar)
    cell.port("EN", "Metal1", n_gate.moved(0, n_y))
    cell.port("ENB", "Metal1", p_gate.moved(0, p_y))
    cell.port("VSUB", "Metal1", Rect(left, 0, right, TAP_HEIGHT), substrate=True)
    cell.port("VNW", "Metal1", Rect(left, top_tap_y, right, top_tap_y + TAP_HEIGHT))
    cell.box("prBoundary", min(well.x0, left - rule("pSD.c1")), -rule("pSD.c1"),
             max(well.x1, right + rule("pSD.c1")), well.y1)
    return cell
