from dataclasses import dataclass

from maads.devices import Device, library_cell
from maads.draw import Cell, Rect, check_name
from maads.primitives.fingers import FingeredShape
from maads.primitives.tap_row import TAP_HEIGHT, tap_row
from maads.rules import down, rule, up

COUNT_RANGE = (1, 8)
RAILS = {"nmos": ("ptap", "VSS"), "pmos": ("ntap", "VDD")}
BAR = rule("M1.a")


def widened(x0, x1, width):
    extra = max(0, width - (x1 - x0))
    before = down(extra // 2)
    return x0 - before, x1 + extra - before


@dataclass
class RowGeometry:
    shape: FingeredShape
    device_y: int
    source_bar: tuple
    drain_bar: tuple
    contact_y: int
    pitch: int

    @classmethod
    def of(cls, shape, kind):
        gate = Rect(min(g.x0 for g in shape.gates), min(g.y0 for g in shape.gates),
                    max(g.x1 for g in shape.gates), max(g.y1 for g in shape.gates))
        source_bar = (TAP_HEIGHT + rule("M1.b"), TAP_HEIGHT + rule("M1.b") + BAR)

        # devices above the source bar and clear of the tap
        needs = [
            source_bar[1] + rule("M1.b") - min(p.y0 for p in shape.pads),
            TAP_HEIGHT + rule("Act.b") - shape.activ.y0,
            TAP_HEIGHT + rule("Gat.d") - gate.y0,
        ]
        if kind == "nmos":
            needs += [TAP_HEIGHT + rule("pSD.c1") + rule("pSD.d") - shape.activ.y0,
                      TAP_HEIGHT + rule("pSD.c1") + rule("pSD.j") - shape.activ.y0]
        else:
            needs.append(TAP_HEIGHT + rule("pSD.d1") - shape.implant.y0)
        device_y = up(max(needs))

        # drain bar above the pads, gate contacts above the drain bar
        drain_y0 = device_y + max(p.y1 for p in shape.pads) + rule("M1.b")
        drain_bar = (drain_y0, drain_y0 + BAR)
        contact_y = max(drain_bar[1] + rule("M1.b") + rule("M1.c1"),
                        device_y + shape.activ.y1 + rule("Cnt.e"))

        # one gate slot left empty between devices, or more where the diffusions would come too close
        slots = shape.activ.x1 - shape.activ.x0 + rule("Act.b")
        pitch = -(-slots // shape.pitch) * shape.pitch
        return cls(shape, device_y, source_bar, drain_bar, contact_y, pitch)

    def gate_strap(self):
        gates = self.shape.gates
        x0, x1 = widened(gates[0].x0, gates[-1].x1, rule("Cnt.a") + 2 * rule("Cnt.d"))
        return Rect(x0, self.contact_y - rule("Cnt.d"), x1, self.contact_y + rule("Cnt.a") + rule("Cnt.d"))

    def gate_bar(self):
        strap = self.gate_strap()
        height = rule("Cnt.a") + 2 * rule("M1.c1")
        x0, x1 = widened(strap.x0, strap.x1, up(-(-rule("M1.d") // height)))
        return Rect(x0, self.contact_y - rule("M1.c1"), x1, self.contact_y - rule("M1.c1") + height)

    def source_bar_rect(self):
        sources = self.shape.sources
        return Rect(sources[0].x0, self.source_bar[0], sources[-1].x1, self.source_bar[1])

    def drain_bar_rect(self):
        drains = self.shape.drains
        return Rect(drains[0].x0, self.drain_bar[0], drains[-1].x1, self.drain_bar[1])


def device_row_devices(kind, w_nm, l_nm, fingers):
    return (Device(kind, w_nm, l_nm, fingers),)


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, int) or not COUNT_RANGE[0] <= count <= COUNT_RANGE[1]:
        raise ValueError(f"device row count {count!r} is not a whole number from {COUNT_RANGE[0]} to {COUNT_RANGE[1]}")


def gate(cell, geometry, x):
    top = geometry.gate_strap().y1
    for finger in geometry.shape.gates:
        cell.box("GatPoly", finger.x0 + x, geometry.device_y + finger.y1, finger.x1 + x, top)
    strap = cell.rect("GatPoly", geometry.gate_strap().moved(x, 0))
    cell.contact_row(strap.x0 + rule("Cnt.d"), strap.x1 - rule("Cnt.d"), geometry.contact_y)
    return cell.rect("Metal1", geometry.gate_bar().moved(x, 0))


def active(cell, geometry, x):
    shape, y = geometry.shape, geometry.device_y
    gate_bar = gate(cell, geometry, x)
    for pad in shape.sources:
        cell.box("Metal1", pad.x0 + x, geometry.source_bar[0], pad.x1 + x, y + pad.y1)
    for pad in shape.drains:
        cell.box("Metal1", pad.x0 + x, y + pad.y0, pad.x1 + x, geometry.drain_bar[1])
    source_bar = cell.rect("Metal1", geometry.source_bar_rect().moved(x, 0))
    drain_bar = cell.rect("Metal1", geometry.drain_bar_rect().moved(x, 0))
    return gate_bar, source_bar, drain_bar


def dummy(cell, geometry, x):
    gate_bar = gate(cell, geometry, x)
    pads = geometry.shape.pads
    cell.box("Metal1", min(pads[0].x0, gate_bar.x0 - x) + x, 0, max(pads[-1].x1, gate_bar.x1 - x) + x, gate_bar.y1)


def device_row(name, device_library, kind, w_nm, l_nm, fingers, count):
    check_name("device_row name", name)
    (device,) = device_row_devices(kind, w_nm, l_nm, fingers)
    check_count(count)
    device_cell = library_cell(device_library, device)
    shape = FingeredShape.of(device_cell, device)
    geometry = RowGeometry.of(shape, kind)
    cell = Cell(name)

    # devices with a dummy at each end
    places = [index * geometry.pitch for index in range(count + 2)]
    for x in places:
        cell.place(device_cell, x, geometry.device_y)
    dummy(cell, geometry, places[0])
    dummy(cell, geometry, places[-1])
    terminals = [active(cell, geometry, x) for x in places[1:-1]]

    # tap along the whole row, and the pmos implant and well merged over it
    tap_kind, rail = RAILS[kind]
    length = places[-1] + shape.activ.x1
    cell.place(tap_row(f"{name}_tap", tap_kind, length, rail))
    if kind == "pmos":
        y = geometry.device_y
        cell.box("pSD", shape.implant.x0, y + shape.implant.y0, places[-1] + shape.implant.x1, y + shape.implant.y1)
        cell.box("NWell", min(shape.well.x0, -rule("NW.e")), -rule("NW.e"),
                 max(places[-1] + shape.well.x1, length + rule("NW.e")), y + shape.well.y1)

    for number, (gate_bar, source_bar, drain_bar) in enumerate(terminals, start=1):
        cell.port(f"G{number}", "Metal1", gate_bar)
        cell.port(f"S{number}", "Metal1", source_bar)
        cell.port(f"D{number}", "Metal1", drain_bar)
    cell.port(rail, "Metal1", Rect(0, 0, length, TAP_HEIGHT), substrate=tap_kind == "ptap")
    return cell
