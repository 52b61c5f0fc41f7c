import argparse
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABELS = ((8, 2), (8, 25))
PSD = (14, 0)
NWELL = (31, 0)
MARKER = (63, 0)
MARKER_WORD = "guard_ring"
RING_NAMES = {"p": "p+ ring", "n": "n-well ring"}
CONTACT_GAP_NM = 180


class Fault(Exception):
    pass


def um(value_nm):
    return f"{value_nm / 1000:.3f}"


def place(box):
    return f"({um(box.center().x)}, {um(box.center().y)}) um"


def load(path, name):
    if not os.path.isfile(path):
        raise Fault(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Fault(f"layout {path} could not be read: {error}") from None
    if abs(layout.dbu - 0.001) > 1e-9:
        raise Fault(f"layout {path} has a database unit of {layout.dbu} um, not 0.001 um")
    if not layout.has_cell(name):
        raise Fault(f"cell {name} is not in {path}")
    return layout, layout.cell(name)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.x, text.y))
        iterator.next()
    return found


def marker(layout, cell):
    boxes = list(shapes(layout, cell, MARKER).each())
    labels = [t for t in texts(layout, cell, MARKER) if t[0].split()[:1] == [MARKER_WORD]]
    if not boxes and not labels:
        raise Fault(f"no region marker on layer {MARKER[0]}/{MARKER[1]} in {cell.name}")
    if len(boxes) != 1 or not boxes[0].is_box():
        raise Fault(f"region marker of {cell.name} is {len(boxes)} shapes, not one rectangle")
    region = boxes[0].bbox()
    if len(labels) != 1:
        raise Fault(f"region marker of {cell.name} has {len(labels)} '{MARKER_WORD}' labels, not one")
    words, x, y = labels[0][0].split(), labels[0][1], labels[0][2]
    if not region.contains(db.Point(x, y)):
        raise Fault(f"region marker label of {cell.name} lies outside its rectangle")
    rings = {}
    for word in words[1:]:
        kind, _, net = word.partition("=")
        if kind not in RING_NAMES or not net or kind in rings:
            raise Fault(f"region marker label '{labels[0][0]}' of {cell.name} is garbled at '{word}'")
        rings[kind] = net
    if not rings:
        raise Fault(f"region marker label '{labels[0][0]}' of {cell.name} names no ring")
    return region, rings


def loops_around(region, box):
    inside = db.Region(box)
    found = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            if (inside - db.Region(db.Polygon(list(polygon.each_point_hole(hole))))).is_empty():
                found.append(polygon)
    return found


def closing(region, distance):
    return region.sized(distance).sized(-distance).merged()


def longest_gap(pieces, box, limit):
    # Close the pieces by growing and shrinking them. The first distance at which they form a loop bridges the
    # longest gap, which is twice that distance; the loop found one step earlier shows where that gap is not.
    low, high = 0, 5
    while not loops_around(closing(pieces, high), box):
        low, high = high, high * 2
        if high > limit:
            return None
    while high - low > 1:
        middle = (low + high) // 2
        if loops_around(closing(pieces, middle), box):
            high = middle
        else:
            low = middle
    bridged = closing(pieces, high) - closing(pieces, low)
    return 2 * high, bridged.bbox()


def on_grid(value_nm):
    return int(round(value_nm / 5.0)) * 5


def ring_loop(kind, layout, cell, box):
    name = RING_NAMES[kind]
    activ = shapes(layout, cell, ACTIV)
    implant = shapes(layout, cell, PSD)
    well = shapes(layout, cell, NWELL)
    inside = db.Region(box)
    if kind == "p":
        tap = (activ & implant) - well
    else:
        tap = (activ & well) - implant
    pieces = tap.merged().not_interacting(inside)
    if pieces.is_empty():
        raise Fault(f"{name} is missing around the region {place(box)}")
    loops = loops_around(pieces, box)
    if len(loops) > 1:
        raise Fault(f"{name} has {len(loops)} closed loops around the region, not one")
    if loops:
        return loops[0]

    # say whether diffusion or implant leaves the gap
    diffusion = activ.merged().not_interacting(inside)
    what = "implant gap" if loops_around(diffusion, box) else "diffusion gap"
    limit = max(pieces.bbox().width(), pieces.bbox().height())
    gap = longest_gap(pieces, box, limit)
    if gap is None:
        raise Fault(f"{name} is broken, with a {what} that does not close within {um(limit)} um, "
                    f"pieces round {place(pieces.bbox())}")
    length, where = gap
    raise Fault(f"{name} is broken, {what} of {on_grid(length)} nm at {place(where)}")


def ring_width(loop):
    outer = loop.bbox()
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    return outer, min(hole.left - outer.left, outer.right - hole.right, hole.bottom - outer.bottom,
                      outer.top - hole.top)


def contact_gaps(kind, layout, cell, loop, max_gap):
    name = RING_NAMES[kind]
    outer, width = ring_width(loop)
    contacts = list((shapes(layout, cell, CONT) & db.Region(loop)).each())
    if not contacts:
        raise Fault(f"{name} has no contacts")

    # position of each contact along the ring's centre line, anticlockwise from the lower left corner
    half = width // 2
    x0, y0, x1, y1 = outer.left + half, outer.bottom + half, outer.right - half, outer.top - half
    across, up = x1 - x0, y1 - y0
    perimeter = 2 * (across + up)
    spans = []
    for contact in contacts:
        b = contact.bbox()
        cx, cy = b.center().x, b.center().y
        if abs(cy - y0) <= half:
            start, size = b.left - x0, b.width()
        elif abs(cx - x1) <= half:
            start, size = across + b.bottom - y0, b.height()
        elif abs(cy - y1) <= half:
            start, size = across + up + x1 - b.right, b.width()
        else:
            start, size = 2 * across + up + y1 - b.top, b.height()
        spans.append((start, start + size, b))
    spans.sort(key=lambda span: span[0])

    worst = None
    for (start, end, box), (next_start, _, next_box) in zip(spans, spans[1:] + [spans[0]]):
        gap = next_start - end if next_start > start else next_start + perimeter - end
        if worst is None or gap > worst[0]:
            worst = (gap, box, next_box)
    gap, first, second = worst
    if gap > max_gap:
        raise Fault(f"{name} contacts leave a gap of {on_grid(gap)} nm between {place(first)} and {place(second)}, "
                    f"over the {max_gap} nm allowed")
    return len(spans), gap


def metal_loop(kind, layout, cell, loop, box):
    name = RING_NAMES[kind]
    metal = shapes(layout, cell, METAL1)
    over = (metal & db.Region(loop)).merged()
    if not loops_around(over, box):
        if over.is_empty():
            raise Fault(f"{name} has no Metal1")
        limit = max(loop.bbox().width(), loop.bbox().height())
        gap = longest_gap(over, box, limit)
        if gap is None:
            raise Fault(f"{name} Metal1 is cut and does not close within {um(limit)} um")
        raise Fault(f"{name} Metal1 is cut, gap of {on_grid(gap[0])} nm at {place(gap[1])}")
    return metal.interacting(db.Region(loop))


def port_label(kind, layout, cell, metal, net):
    name = RING_NAMES[kind]
    labels = [t for layer in METAL1_LABELS for t in texts(layout, cell, layer) if t[0] == net]
    for _, x, y in labels:
        if metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
            return x, y
    raise Fault(f"{name} Metal1 does not reach a port label {net} ({len(labels)} such labels elsewhere)")


def check(path, name, max_gap):
    layout, cell = load(path, name)
    box, rings = marker(layout, cell)
    print(f"{name}: region {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} um, "
          f"rings {', '.join(f'{RING_NAMES[k]} on {n}' for k, n in sorted(rings.items()))}")
    for kind, net in sorted(rings.items()):
        loop = ring_loop(kind, layout, cell, box)
        count, gap = contact_gaps(kind, layout, cell, loop, max_gap)
        metal = metal_loop(kind, layout, cell, loop, box)
        x, y = port_label(kind, layout, cell, metal, net)
        outer, width = ring_width(loop)
        print(f"{name}: {RING_NAMES[kind]} closed, {um(outer.width())} x {um(outer.height())} um, "
              f"{width} nm wide, {count} contacts with gaps up to {gap} nm, Metal1 closed, "
              f"port {net} at ({um(x)}, {um(y)}) um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the guard ring of a cell around its marked region")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--max-gap", default=str(CONTACT_GAP_NM),
                        help=f"longest gap between contacts along the ring in nm (default {CONTACT_GAP_NM}, Cnt.b)")
    args = parser.parse_args(argv)
    try:
        if not args.max_gap.isdigit() or int(args.max_gap) <= 0:
            raise Fault(f"max gap {args.max_gap!r} is not a whole number of nm above zero")
        check(args.gds, args.cell, int(args.max_gap))
    except Fault as fault:
        print(f"guard_ring FAIL {args.cell}: {fault}")
        sys.exit(1)
    print(f"guard_ring PASS {args.cell}")


if __name__ == "__main__":
    main()
