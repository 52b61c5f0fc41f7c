import gdstk

from maads.draw import NM, Cell, Rect, check_name
from maads.rules import GRID, down, rule, up

KINDS = ("p", "n", "both")
RING_WIDTH = rule("Cnt.a") + 2 * rule("Cnt.c")
CONTACT_PITCH = rule("Cnt.a") + rule("Cnt.b")
MIN_BOX_SIDE = rule("Act.a")


# The box bounds everything the caller draws inside the ring, on every layer, wells and implants
# included. Each clearance runs from the box to the ring's Activ, so that every ring layer keeps
# the rule distance to any layer the box may hold.
def p_ring_clearance():
    return max(
        rule("Act.b"),
        rule("Gat.d"),
        rule("NW.f"),
        rule("M1.e"),
        rule("pSD.c1") + max(rule("pSD.b"), rule("pSD.d"), rule("pSD.j")),
    )


def n_ring_clearance():
    return max(
        rule("Act.b"),
        rule("Gat.d"),
        rule("pSD.d1"),
        rule("M1.e"),
        rule("NW.e") + max(rule("NW.b1"), rule("NW.d"), rule("NW.f")),
    )


def ring_gap():
    return max(
        rule("Act.b"),
        rule("M1.e"),
        rule("pSD.c1") + rule("pSD.d1"),
        rule("NW.e") + rule("NW.f"),
    )


def check_arguments(function, name, kind, p_net, n_net):
    check_name(f"{function} name", name)
    if kind not in KINDS:
        raise ValueError(f"{function} kind {kind!r} is not one of {', '.join(KINDS)}")
    check_name(f"{function} p_net", p_net)
    check_name(f"{function} n_net", n_net)
    if kind == "both" and p_net.upper() == n_net.upper():
        raise ValueError(f"{function} p_net {p_net!r} and n_net {n_net!r} are one net, but the p+ ring and the "
                         f"n-well ring need two nets")


def check_box(box):
    if not isinstance(box, Rect):
        raise ValueError(f"guard_ring box {box!r} is not a Rect")
    for value in (box.x0, box.y0, box.x1, box.y1):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"guard_ring box coordinate {value!r} is not a whole number of nm")
        if value % GRID:
            raise ValueError(f"guard_ring box coordinate {value} nm is off the {GRID} nm grid")
    if box.width < MIN_BOX_SIDE or box.height < MIN_BOX_SIDE:
        raise ValueError(
            f"guard_ring box {box.width} x {box.height} nm is smaller than {MIN_BOX_SIDE} nm a side")


def corners(rect):
    return f"({rect.x0}, {rect.y0}) to ({rect.x1}, {rect.y1}) nm"


def check_contents(box, contents):
    for content in contents if isinstance(contents, (list, tuple)) else [contents]:
        if not isinstance(content, (Cell, gdstk.Cell)):
            raise ValueError(f"guard_ring contents {content!r} is not a maads Cell, a gdstk Cell or a list of them")
        gds_cell = content.gds if isinstance(content, Cell) else content
        reach = extent(gds_cell)
        if reach.x0 < box.x0 or reach.y0 < box.y0 or reach.x1 > box.x1 or reach.y1 > box.y1:
            raise ValueError(f"guard_ring box {corners(box)} does not hold its contents {gds_cell.name}, "
                             f"which reach {corners(reach)}")


def outline(inner, clearance):
    # stretch the centre line to whole contact pitches, so that every contact sits at the rule pitch
    half = RING_WIDTH // 2
    sides = []
    for low, high in ((inner.x0, inner.x1), (inner.y0, inner.y1)):
        least = high - low + 2 * (clearance + half)
        length = -(-least // CONTACT_PITCH) * CONTACT_PITCH
        slack = length - least
        before = down(slack // 2)
        start = low - clearance - half - before
        sides.append((start, start + length))
    (x0, x1), (y0, y1) = sides
    return Rect(x0 - half, y0 - half, x1 + half, y1 + half)


def frame(outer, width):
    return [
        Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
        Rect(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width),
    ]


def draw_ring(cell, outer, kind, net):
    for piece in frame(outer, RING_WIDTH):
        cell.rect("Activ", piece)
        cell.rect("Metal1", piece)

    # contacts on the centre line, corners included
    half = RING_WIDTH // 2
    size = rule("Cnt.a")
    x0, y0, x1, y1 = outer.x0 + half, outer.y0 + half, outer.x1 - half, outer.y1 - half
    centres = set()
    for index in range((x1 - x0) // CONTACT_PITCH + 1):
        centres.update({(x0 + index * CONTACT_PITCH, y0), (x0 + index * CONTACT_PITCH, y1)})
    for index in range((y1 - y0) // CONTACT_PITCH + 1):
        centres.update({(x0, y0 + index * CONTACT_PITCH), (x1, y0 + index * CONTACT_PITCH)})
    for x, y in sorted(centres):
        cell.box("Cont", x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)

    # implant or well round the diffusion
    if kind == "p":
        margin, layer = rule("pSD.c1"), "pSD"
    else:
        margin, layer = rule("NW.e"), "NWell"
    for piece in frame(outer.grown(margin), RING_WIDTH + 2 * margin):
        cell.rect(layer, piece)

    cell.port(net, "Metal1", frame(outer, RING_WIDTH)[0], substrate=kind == "p")


def guard_ring(name, box, kind, p_net="VSUB", n_net="VGUARD", contents=None):
    check_arguments("guard_ring", name, kind, p_net, n_net)
    check_box(box)
    if contents is not None:
        check_contents(box, contents)
    cell = Cell(name)

    # region marker that the guard-ring check reads
    nets = {"p": f"p={p_net}", "n": f"n={n_net}", "both": f"p={p_net} n={n_net}"}[kind]
    cell.rect("TEXT", box)
    cell.text("TEXT", f"guard_ring {nets}", box.x0 + down(box.width // 2), box.y0 + down(box.height // 2))

    if kind == "p":
        draw_ring(cell, outline(box, p_ring_clearance()), "p", p_net)
    elif kind == "n":
        draw_ring(cell, outline(box, n_ring_clearance()), "n", n_net)
    else:
        inner = outline(box, p_ring_clearance())
        draw_ring(cell, inner, "p", p_net)

        # the n-well ring clears both the box and the p+ ring
        clearance = max(n_ring_clearance(), inner.x1 - box.x1 + ring_gap(), box.x0 - inner.x0 + ring_gap(),
                        inner.y1 - box.y1 + ring_gap(), box.y0 - inner.y0 + ring_gap())
        draw_ring(cell, outline(box, clearance), "n", n_net)
    return cell


def extent(gds_cell):
    corners = gds_cell.bounding_box()
    if corners is None:
        raise ValueError(f"cell {gds_cell.name} is empty and has nothing to guard")
    (x0, y0), (x1, y1) = corners
    low = [down(int(round(v / NM))) for v in (x0, y0)]
    high = [up(int(round(v / NM))) for v in (x1, y1)]
    return Rect(*low, *high)


def guarded(name, inner_cell, kind, p_net="VSUB", n_net="VGUARD"):
    check_arguments("guarded", name, kind, p_net, n_net)
    if not isinstance(inner_cell, Cell):
        raise ValueError(f"guarded inner_cell {inner_cell!r} is not a maads Cell")

    # Let the p+ ring share a net only with an inner substrate tap, since both reach the substrate.
    # Compare names without case, because SPICE reads them without it.
    for port in inner_cell.ports.values():
        shared = port.name.upper()
        if kind != "n" and shared == p_net.upper() and not (port.name == p_net and port.substrate):
            raise ValueError(f"guarded p_net {p_net!r} clashes with port {port.name} of {inner_cell.name}, and the "
                             f"p+ ring may share a net only with a substrate tap of the same name")
        if kind != "p" and shared == n_net.upper():
            raise ValueError(f"guarded n_net {n_net!r} clashes with port {port.name} of {inner_cell.name}, and the "
                             f"n-well ring needs a net of its own")

    ring = guard_ring(f"{name}_ring", extent(inner_cell.gds), kind, p_net, n_net)
    cell = Cell(name)
    cell.place(inner_cell)
    cell.place(ring)
    for port in ring.ports.values():
        cell.port(port.name, port.layer, port.rect, substrate=port.substrate)
    for port in inner_cell.ports.values():
        if port.name in cell.ports:
            cell.pin(port.name, port.layer, port.rect)
        else:
            cell.port(port.name, port.layer, port.rect, substrate=port.substrate)
    return cell
