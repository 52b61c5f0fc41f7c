from dataclasses import dataclass

from maads import layers
from maads.draw import Rect, bounding_rect, rects_on


def distinct(gds_cell, layer):
    unique = {(r.x0, r.y0, r.x1, r.y1): r for r in rects_on(gds_cell, layers.drawing(layer))}
    return sorted(unique.values(), key=lambda r: (r.x0, r.y0))


@dataclass
class FingeredShape:
    activ: Rect
    channel: Rect
    gates: list
    pads: list
    implant: Rect | None
    well: Rect | None
    pitch: int

    @classmethod
    def of(cls, gds_cell, device):
        activ = bounding_rect(gds_cell, layers.drawing("Activ"))
        pads = distinct(gds_cell, "Metal1")
        gates = distinct(gds_cell, "GatPoly")
        if len(pads) != device.fingers + 1 or len(gates) != device.fingers:
            raise ValueError(
                f"{gds_cell.name} has {len(gates)} gates and {len(pads)} pads, not the {device.fingers} fingers "
                f"of {device.name}")
        steps = {b.x0 - a.x0 for a, b in zip(pads, pads[1:])} | {b.x0 - a.x0 for a, b in zip(gates, gates[1:])}
        if len(steps) != 1:
            raise ValueError(f"{gds_cell.name} has its fingers on more than one pitch {sorted(steps)}")
        strips = [r for r in rects_on(gds_cell, layers.drawing("Activ")) if r.x0 <= gates[0].cx <= r.x1]
        if not strips:
            raise ValueError(f"{gds_cell.name} has no channel under its first gate")
        channel = Rect(gates[0].x0, min(r.y0 for r in strips), gates[-1].x1, max(r.y1 for r in strips))
        implant = well = None
        if device.kind == "pmos":
            implant = bounding_rect(gds_cell, layers.drawing("pSD"))
            well = bounding_rect(gds_cell, layers.drawing("NWell"))
        return cls(activ, channel, gates, pads, implant, well, steps.pop())

    @property
    def x0(self):
        return min(self.activ.x0, self.gates[0].x0)

    @property
    def x1(self):
        return max(self.activ.x1, self.gates[-1].x1)

    @property
    def sources(self):
        return self.pads[0::2]

    @property
    def drains(self):
        return self.pads[1::2]
