import re
from dataclasses import dataclass, field

import gdstk

from maads import layers
from maads.rules import GRID, rule

NM = 1e-3
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def check_grid(*values):
    for value in values:
        if not isinstance(value, int) or value % GRID:
            raise ValueError(f"coordinate {value!r} nm is off the {GRID} nm grid")


# a name that GDS, LVS and SPICE all read alike
def check_name(argument, value):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise ValueError(f"{argument} {value!r} is not a plain name of letters, digits and underscores "
                         f"that starts with a letter or underscore")


@dataclass
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        check_grid(self.x0, self.y0, self.x1, self.y1)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"rectangle {self} has no area")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


# Where a router may start a Metal2 drop from a port. Without via the cell already draws Metal2 there.
@dataclass(frozen=True)
class Landing:
    x: int
    y: int
    via: bool = True
    metal1_vertical: bool = True

    def __post_init__(self):
        check_grid(self.x, self.y)


# Where a port's net already leaves the cell on Metal3 at the cell's right edge, for a port that a drop
# cannot reach.
@dataclass(frozen=True)
class Exit:
    x: int
    y: int

    def __post_init__(self):
        check_grid(self.x, self.y)


@dataclass
class Port:
    name: str
    layer: str
    rect: Rect
    substrate: bool = False
    landing: Landing | None = None
    exit: Exit | None = None


@dataclass
class Cell:
    name: str
    ports: dict = field(default_factory=dict)

    def __post_init__(self):
        check_name("cell name", self.name)
        self.gds = gdstk.Cell(self.name)

    def rect(self, layer, rect):
        number, datatype = layers.drawing(layer)
        self.gds.add(gdstk.rectangle(
            (rect.x0 * NM, rect.y0 * NM), (rect.x1 * NM, rect.y1 * NM), layer=number, datatype=datatype))
        return rect

    def box(self, layer, x0, y0, x1, y1):
        return self.rect(layer, Rect(x0, y0, x1, y1))

    def text(self, layer, string, x, y):
        check_grid(x, y)
        number, datatype = layers.drawing(layer)
        self.gds.add(gdstk.Label(string, (x * NM, y * NM), layer=number, texttype=datatype))

    def place(self, other, x=0, y=0):
        check_grid(x, y)
        target = other.gds if isinstance(other, Cell) else other
        self.gds.add(gdstk.Reference(target, (x * NM, y * NM)))

    def port(self, name, layer, rect, label=True, substrate=False, landing=None, exit=None):
        check_name("port name", name)
        if name in self.ports:
            raise ValueError(f"port {name} is defined twice in {self.name}")
        self.ports[name] = Port(name, layer, rect, substrate, landing, exit)
        if label:
            self.pin(name, layer, rect)

    # a net name that is not a port, on the text purpose only
    def label(self, name, layer, rect):
        check_name("label name", name)
        self.rect(layer, rect)
        number, datatype = layers.text(layer)
        self.gds.add(gdstk.Label(name, (rect.cx * NM, rect.cy * NM), layer=number, texttype=datatype))

    def pin(self, name, layer, rect):
        number, datatype = layers.pin(layer)
        self.gds.add(gdstk.rectangle(
            (rect.x0 * NM, rect.y0 * NM), (rect.x1 * NM, rect.y1 * NM), layer=number, datatype=datatype))
        self.gds.add(gdstk.Label(name, (rect.cx * NM, rect.cy * NM), layer=number, texttype=datatype))

        # the kit's KLayout LVS deck takes net names from the text purpose only
        number, datatype = layers.text(layer)
        self.gds.add(gdstk.Label(name, (rect.cx * NM, rect.cy * NM), layer=number, texttype=datatype))

    def contact_row(self, x0, x1, y0):
        size, space = rule("Cnt.a"), rule("Cnt.b")
        count = (x1 - x0 + space) // (size + space)
        if count < 1:
            raise ValueError(f"no contact fits between {x0} and {x1} nm")
        start = x0 + ((x1 - x0) - (count * size + (count - 1) * space)) // 2
        start -= start % GRID
        for index in range(count):
            left = start + index * (size + space)
            self.box("Cont", left, y0, left + size, y0 + size)

    def via1(self, cx, cy, vertical, metal1_vertical=None):
        size = rule("V1.a")
        half = size // 2
        self.box("Via1", cx - half, cy - half, cx - half + size, cy - half + size)
        if metal1_vertical is None:
            metal1_vertical = vertical
        return {
            "Metal1": self._via_pad(cx, cy, size, rule("V1.c"), rule("V1.c1"), metal1_vertical),
            "Metal2": self._via_pad(cx, cy, size, rule("Mn.c"), rule("Mn.c1"), vertical),
        }

    def via2(self, cx, cy, metal2_vertical, metal3_vertical):
        size = rule("Vn.a")
        half = size // 2
        self.box("Via2", cx - half, cy - half, cx - half + size, cy - half + size)
        return {
            "Metal2": self._via_pad(cx, cy, size, rule("Vn.c"), rule("Vn.c1"), metal2_vertical),
            "Metal3": self._via_pad(cx, cy, size, rule("Mn.c"), rule("Mn.c1"), metal3_vertical),
        }

    def _via_pad(self, cx, cy, size, side, end, vertical):
        half = size // 2
        across, along = half + side, half + end
        if vertical:
            return Rect(cx - across, cy - along, cx - half + size + side, cy - half + size + end)
        return Rect(cx - along, cy - across, cx - half + size + end, cy - half + size + side)


def bounding_rect(gds_cell, layer):
    number, datatype = layer
    boxes = [p.bounding_box() for p in gds_cell.get_polygons(layer=number, datatype=datatype)]
    if not boxes:
        raise ValueError(f"cell {gds_cell.name} has nothing on layer {layer}")
    return Rect(
        round(min(b[0][0] for b in boxes) / NM), round(min(b[0][1] for b in boxes) / NM),
        round(max(b[1][0] for b in boxes) / NM), round(max(b[1][1] for b in boxes) / NM))


def rects_on(gds_cell, layer):
    number, datatype = layer
    found = []
    for polygon in gds_cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(Rect(round(x0 / NM), round(y0 / NM), round(x1 / NM), round(y1 / NM)))
    return sorted(found, key=lambda r: (r.x0, r.y0))
