from dataclasses import dataclass, replace
from functools import partial

from maads import layers
from maads.devices import Device, library_cell
from maads.draw import Cell, Rect, bounding_rect, check_name, rects_on
from maads.primitives.gates import (clocked_inverter_stage, nmos_stage, nor2_stage, nor3_stage,
                                    transmission_pair_stage)
from maads.primitives.stage import (StageGeometry, check_stacked_lengths, inverter_stage, nand2_stage,
                                    stacked_inverter_stage)
from maads.primitives.tap_row import TAP_HEIGHT, ntap_row, ptap_row
from maads.rules import down, rule, up

# each gate kind: its columns and how it is drawn
GATES = {
    "inverter": (1, inverter_stage),
    "nand2": (2, nand2_stage),
    "nor2": (2, nor2_stage),
    "nor3": (3, nor3_stage),
    "clocked_inverter": (3, clocked_inverter_stage),
    "transmission_pair": (2, transmission_pair_stage),
    "nmos": (1, nmos_stage),
    "nmos_tied": (1, partial(nmos_stage, tied=True)),
    "stacked_inverter": (2, stacked_inverter_stage),
}

# the pins of each gate kind
PINS = {
    "inverter": ("A", "Y"),
    "nand2": ("A", "B", "Y"),
    "nor2": ("A", "B", "Y"),
    "nor3": ("A", "B", "C", "Y"),
    "clocked_inverter": ("A", "Y", "EN", "ENB"),
    "transmission_pair": ("A", "B", "EN", "ENB"),
    "nmos": ("D", "G"),
    "nmos_tied": ("D",),
    "stacked_inverter": ("A", "Y"),
}

# the only kind drawn with a PMOS length of its own
UNEQUAL_LENGTHS = ("stacked_inverter",)

WIRE = rule("Mn.a")
TRACK_PITCH = rule("Mn.a") + rule("Mn.b")
VIA2_END = rule("Vn.a") - rule("Vn.a") // 2 + max(rule("Mn.c1"), rule("Vn.c1"))


@dataclass
class Row:
    cell: Cell
    width: int
    rails: dict
    pins: dict
    exits: dict
    bottom: int
    top: int
    nwell: Rect


def gate_devices(wn_nm, wp_nm, l_nm, lp_nm=None):
    return Device("nmos", wn_nm, l_nm), Device("pmos", wp_nm, l_nm if lp_nm is None else lp_nm)


def stacked_devices(wn_nm, wp_nm, ln_nm, lp_nm):
    nmos, pmos = Device("nmos", wn_nm, ln_nm), Device("pmos", wp_nm, lp_nm)
    check_stacked_lengths(nmos.l_nm, pmos.l_nm)
    return nmos, pmos


def drops(landings, exits):
    routed = {net: points for net, points in landings.items() if len(points) > 1 or net in exits}
    missing = sorted(set(exits) - set(landings))
    if missing:
        raise ValueError(f"exits {missing} are on no pin of the row")

    # every landing in a column of its own, routed or not, since a stage may draw Metal2 at one
    columns = sorted((point.x, net) for net, points in landings.items() for point in points)
    for (x0, net0), (x1, net1) in zip(columns, columns[1:]):
        if x1 - x0 < TRACK_PITCH:
            raise ValueError(f"the landings of {net0} at x {x0} nm and {net1} at x {x1} nm are closer than "
                             f"{TRACK_PITCH} nm")
    return routed


def tracks(routed, exits, right):
    # each track piece and each drop long enough for the Metal3 and Metal2 area rules
    shortest = up(-(-rule("Mn.d") // WIRE))
    spans = {}
    for net, points in routed.items():
        x0 = min(point.x for point in points) - VIA2_END
        if net in exits:
            spans[net] = (min(x0, right - shortest), right)
        else:
            x1 = max(point.x for point in points) + VIA2_END
            spans[net] = (x0, max(x1, x0 + shortest))

    # left-edge assignment, one track for nets whose spans keep Mn.b apart
    ends, index = [], {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        x0, x1 = spans[net]
        free = [number for number, end in enumerate(ends) if end + rule("Mn.b") <= x0]
        if free:
            index[net] = free[0]
            ends[free[0]] = x1
        else:
            index[net] = len(ends)
            ends.append(x1)

    drop = max(TRACK_PITCH, shortest - 2 * VIA2_END)
    top = down(min(point.y for points in routed.values() for point in points) - drop)
    return spans, {net: top - number * TRACK_PITCH for net, number in index.items()}


def route(cell, landings, exits, right):
    routed = drops(landings, exits)
    if not routed:
        return {}, {}
    spans, heights = tracks(routed, exits, right)
    for net, points in sorted(routed.items()):
        y = heights[net]
        for point in points:
            if point.via:
                pads = cell.via1(point.x, point.y, vertical=True, metal1_vertical=point.metal1_vertical)
                cell.rect("Metal1", pads["Metal1"])
                cell.rect("Metal2", pads["Metal2"])
            pads = cell.via2(point.x, y, metal2_vertical=True, metal3_vertical=False)
            cell.box("Metal2", point.x - WIRE // 2, pads["Metal2"].y0, point.x + WIRE // 2, point.y)
        x0, x1 = spans[net]
        cell.box("Metal3", x0, y - WIRE // 2, x1, y + WIRE // 2)
    return heights, {net: (right, heights[net]) for net in exits}


def check_nets(row_name, supply, ground, connections, where):
    for pin, net in connections.items():
        check_name(f"{row_name} net of {where} {pin}", net)

        # compare without case, because SPICE reads names without it
        if net.upper() in (supply.upper(), ground.upper()):
            raise ValueError(f"{where} pin {pin} is on rail {net}, and the row routes no rail")


def label_ports(cell, ports, rails, pins, ground):
    for net in ports:
        if net in rails:
            cell.port(net, "Metal1", rails[net], substrate=net == ground)
        elif net in pins:
            cell.port(net, "Metal1", pins[net])
        else:
            raise ValueError(f"port {net} is on no pin or rail of {cell.name}")


# a PMOS length of its own only for the kinds drawn and signed off with one
def check_lengths(instances, ln_nm, lp_nm):
    for instance, kind, _ in instances:
        if kind in UNEQUAL_LENGTHS:
            check_stacked_lengths(ln_nm, lp_nm)
        elif kind in GATES and lp_nm != ln_nm:
            raise ValueError(f"instance {instance} is a {kind}, which takes one length, and the row's PMOS length "
                             f"{lp_nm} nm is not its NMOS length {ln_nm} nm")


def gate_row(name, device_library, wn_nm, wp_nm, l_nm, instances, supply="VDD", ground="VSS", ports=(),
             exits=(), lp_nm=None):
    check_name("gate_row name", name)
    check_name("gate_row supply", supply)
    check_name("gate_row ground", ground)
    nmos, pmos = gate_devices(wn_nm, wp_nm, l_nm, lp_nm)
    check_lengths(instances, nmos.l_nm, pmos.l_nm)
    nmos_cell, pmos_cell = library_cell(device_library, nmos), library_cell(device_library, pmos)
    geometry = StageGeometry.of(nmos_cell, pmos_cell)
    cell = Cell(name)

    # gates side by side, one column pitch apart
    drawn, landings, pins, column = {}, {}, {}, 0
    for instance, kind, connections in instances:
        check_name("gate_row instance", instance)
        if kind not in GATES:
            raise ValueError(f"instance {instance} is of kind {kind!r}, not one of {sorted(GATES)}")
        columns, draw = GATES[kind]
        if kind not in drawn:
            drawn[kind] = draw(f"{name}_{kind}", geometry, nmos_cell, pmos_cell)
            if set(drawn[kind].ports) != set(PINS[kind]):
                raise ValueError(f"a {kind} is drawn with pins {sorted(drawn[kind].ports)}, not "
                                 f"{sorted(PINS[kind])}")
        gate = drawn[kind]
        if set(connections) != set(PINS[kind]):
            raise ValueError(f"instance {instance} connects {sorted(connections)}, and a {kind} has pins "
                             f"{sorted(PINS[kind])}")
        check_nets(name, supply, ground, connections, f"instance {instance}")
        x = column * geometry.pitch
        cell.place(gate, x, 0)
        for pin, net in connections.items():
            port = gate.ports[pin]
            landings.setdefault(net, []).append(replace(port.landing, x=port.landing.x + x))
            pins.setdefault(net, port.rect.moved(x, 0))
        column += columns
    if not column:
        raise ValueError(f"gate_row {name} has no gate")

    # tap rows and well along the row
    last = (column - 1) * geometry.pitch
    length = last + geometry.width
    cell.place(ptap_row(length, ground, f"{name}_ptap"))
    cell.place(ntap_row(length, supply, f"{name}_ntap"), 0, geometry.top_tap_y)
    well = geometry.nwell
    nwell = cell.box("NWell", min(well.x0, -rule("NW.e")), well.y0, last + well.x1, well.y1)

    heights, exit_points = route(cell, landings, exits, length)
    rails = {ground: Rect(0, 0, length, TAP_HEIGHT), supply: Rect(0, geometry.top_tap_y, length, geometry.height)}
    label_ports(cell, ports, rails, pins, ground)
    bottom = min([-rule("pSD.c1")] + [y - VIA2_END for y in heights.values()])
    cell.box("prBoundary", nwell.x0, bottom, max(nwell.x1, length + rule("pSD.c1")), nwell.y1)
    return Row(cell, length, rails, pins, exit_points, bottom, nwell.y1, nwell)


def block_row(name, block, connections, rails, exits=()):
    check_name("block_row name", name)
    cell = Cell(name)
    cell.place(block)
    for port in list(connections) + list(rails):
        if port not in block.ports:
            raise ValueError(f"block {block.name} has no port {port}")
    rail_rects = {net: block.ports[port].rect for port, net in rails.items()}
    if len(rail_rects) != 2:
        raise ValueError(f"block_row {name} needs a supply and a ground rail, not {sorted(rail_rects)}")
    ground = next(net for port, net in rails.items() if block.ports[port].substrate)
    supply = next(net for net in rail_rects if net != ground)
    check_nets(name, supply, ground, connections, f"block {block.name}")

    # a port that already leaves the block on Metal3 at its right edge passes through as an exit
    landings, pins, ready = {}, {}, {}
    for port, net in connections.items():
        pins.setdefault(net, block.ports[port].rect)
        leaving, landing = block.ports[port].exit, block.ports[port].landing
        if leaving is not None:
            if net not in exits:
                raise ValueError(f"port {port} of block {block.name} leaves on Metal3 at the block's right edge, "
                                 f"and its net {net} is not an exit of the row")
            if net in ready:
                raise ValueError(f"net {net} leaves block {block.name} on Metal3 from two ports")
            ready[net] = (leaving.x, leaving.y)
        elif landing is not None:
            landings.setdefault(net, []).append(landing)
        else:
            raise ValueError(f"port {port} of block {block.name} has no landing for a drop")
    shared = sorted(set(ready) & set(landings))
    if shared:
        raise ValueError(f"nets {shared} leave block {block.name} on Metal3 and are on a landing as well")
    right = max(rect.x1 for rect in rail_rects.values())
    heights, exit_points = route(cell, landings, [net for net in exits if net not in ready], right)
    exit_points |= ready
    check_drops_clear(block, landings, heights)

    outline = bounding_rect(block.gds, layers.drawing("prBoundary"))
    bottom = min([outline.y0] + [y - VIA2_END for y in heights.values()])
    cell.box("prBoundary", outline.x0, bottom, outline.x1, outline.y1)
    nwell = bounding_rect(block.gds, layers.drawing("NWell"))
    return Row(cell, right, rail_rects, pins, exit_points, bottom, outline.y1, nwell)


# The block's Metal2 that a drop touches is taken to be on the drop's net, which LVS confirms.
def check_drops_clear(block, landings, heights):
    shapes = rects_on(block.gds, layers.drawing("Metal2"))
    for net, y in heights.items():
        for point in landings[net]:
            drop = Rect(point.x - WIRE // 2, y - VIA2_END, point.x + WIRE // 2, point.y + VIA2_END)
            for shape in shapes:
                touching = shape.x0 <= drop.x1 and drop.x0 <= shape.x1 and shape.y0 <= drop.y1 and drop.y0 <= shape.y1
                near = (shape.x0 < drop.x1 + rule("Mn.b") and drop.x0 < shape.x1 + rule("Mn.b")
                        and shape.y0 < drop.y1 + rule("Mn.b") and drop.y0 < shape.y1 + rule("Mn.b"))
                if near and not touching:
                    raise ValueError(f"the drop of {net} at x {point.x} nm comes within {rule('Mn.b')} nm of "
                                     f"Metal2 of block {block.name} at {shape}")
