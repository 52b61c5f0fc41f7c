from maads.blocks.ring import RingCell
from maads.draw import Cell, check_name
from maads.primitives.gate_row import TRACK_PITCH, VIA2_END, WIRE, block_row, gate_devices, gate_row
from maads.rules import down, rule, up

PRESCALER_STAGES = 4

# every gate of the sensor: Wn, Wp and L in nm
GATE_SIZES = (150, 300, 130)

# The gates on the ring's nodes sit at the right end of their rows, next to the spines that carry them,
# since every wire on those nets loads the ring.
ENABLE_CORRECTION = [
    ("ENB", "inverter", {"A": "ENABLE", "Y": "enb"}),
    ("LPASS", "transmission_pair", {"A": "enb", "B": "lx", "EN": "t", "ENB": "tb"}),
    ("LINV", "inverter", {"A": "lx", "Y": "q"}),
    ("LKEEP", "clocked_inverter", {"A": "q", "Y": "lx", "EN": "tb", "ENB": "t"}),
    ("LTB", "inverter", {"A": "t", "Y": "tb"}),
    ("LT", "nand2", {"A": "q", "B": "lead", "Y": "t"}),
]

COUNTER_INPUT = [
    ("CLRN", "nor2", {"A": "CLEAR", "B": "RESET", "Y": "clrb"}),
    ("CLR", "inverter", {"A": "clrb", "Y": "clr"}),
    ("GATE", "transmission_pair", {"A": "tap", "B": "ck", "EN": "open", "ENB": "stop"}),
    ("RESET", "nmos", {"G": "stop", "D": "ck"}),
    ("HOLD", "nmos_tied", {"D": "ck"}),
    ("STOP", "inverter", {"A": "open", "Y": "stop"}),
    ("OPEN", "nand2", {"A": "rest", "B": "d6", "Y": "open"}),
    ("REST", "nor2", {"A": "q", "B": "tap1", "Y": "rest"}),
    ("TAP3", "inverter", {"A": "tap2", "Y": "tap"}),
    ("TAP2", "inverter", {"A": "tap1", "Y": "tap2"}),
    ("TAP1", "inverter", {"A": "OUT", "Y": "tap1"}),
]

# six inverters of the ring's own devices, so that the delay follows the ring's stage delay
DELAY = [
    ("D1", "inverter", {"A": "rest", "Y": "d1"}),
    ("D2", "inverter", {"A": "d1", "Y": "d2"}),
    ("D3", "inverter", {"A": "d2", "Y": "d3"}),
    ("D4", "inverter", {"A": "d3", "Y": "d4"}),
    ("D5", "inverter", {"A": "d4", "Y": "d5"}),
    ("D6", "inverter", {"A": "d5", "Y": "d6"}),
]

# static toggle stage: Q toggles on each falling edge of CK, and CLR high with CLRB low holds Q low
TOGGLE = [
    ("CKB", "inverter", {"A": "CK", "Y": "ckb"}),
    ("MPASS", "transmission_pair", {"A": "qb", "B": "mx", "EN": "CK", "ENB": "ckb"}),
    ("MNAND", "nand2", {"A": "mx", "B": "CLRB", "Y": "my"}),
    ("MKEEP", "clocked_inverter", {"A": "my", "Y": "mx", "EN": "ckb", "ENB": "CK"}),
    ("SPASS", "transmission_pair", {"A": "my", "B": "sx", "EN": "ckb", "ENB": "CK"}),
    ("SNOR", "nor2", {"A": "sx", "B": "CLR", "Y": "Q"}),
    ("SKEEP", "clocked_inverter", {"A": "Q", "Y": "sx", "EN": "CK", "ENB": "ckb"}),
    ("QB", "inverter", {"A": "Q", "Y": "qb"}),
]
TOGGLE_PORTS = ("CK", "CLR", "CLRB", "Q")


def sensor_devices():
    return gate_devices(*GATE_SIZES)


# nets of the sensor that the hold bench probes by name
PROBED = ("OUT", "tap", "open", "stop", "ck")


def check_ring(ring_cell, ring_supply, ground):
    if not isinstance(ring_cell, RingCell):
        raise ValueError(f"ring {ring_cell!r} is not a ring cell that states its loop's stage count")
    stages = ring_cell.loop_stages
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise ValueError(f"ring {ring_cell.name} has a loop of {stages!r} stages, and a ring oscillates only "
                         f"with an odd count of three or more")
    for port, role in (("OUT", "tap"), ("LEAD", "lead"), ("ENABLE", "enable"), (ring_supply, "supply"),
                       (ground, "ground")):
        if port not in ring_cell.ports:
            raise ValueError(f"ring {ring_cell.name} has no {role} port {port}")
    sizes = ring_cell.stage_sizes
    if not isinstance(sizes, tuple) or len(sizes) != 3:
        raise ValueError(f"ring {ring_cell.name} states its stage devices as {sizes!r}, not as Wn, Wp and L in nm")


def toggle_nets(stage):
    clock = "ck" if stage == 0 else f"Q{stage - 1}"
    return {"CK": clock, "CLR": "clr", "CLRB": "clrb", "Q": f"Q{stage}"}


def sensor(name, device_library, ring_cell, prescaler=PRESCALER_STAGES, ring_supply="VRING",
           counter_supply="VCOUNT", ground="VSS"):
    check_name("sensor name", name)
    for argument, value in (("ring_supply", ring_supply), ("counter_supply", counter_supply), ("ground", ground)):
        check_name(f"sensor {argument}", value)
    check_ring(ring_cell, ring_supply, ground)
    if isinstance(prescaler, bool) or prescaler != PRESCALER_STAGES:
        raise ValueError(f"prescaler of {prescaler!r} stages: the sensor's ports carry a prescaler of "
                         f"{PRESCALER_STAGES} stages only")

    # rows from the top, each with the nets that leave it on the right and their names in the sensor
    ring_row = block_row(f"{name}_ring_row", ring_cell, {"ENABLE": "q", "OUT": "OUT", "LEAD": "lead"},
                         {ground: ground, ring_supply: ring_supply}, exits=("q", "OUT", "lead"))
    enable_row = gate_row(f"{name}_enable", device_library, *GATE_SIZES, ENABLE_CORRECTION, supply=ring_supply,
                          ground=ground, exits=("q", "lead"))
    counter_row = gate_row(f"{name}_counter_input", device_library, *GATE_SIZES, COUNTER_INPUT,
                           supply=counter_supply, ground=ground, exits=("OUT", "q", "ck", "clr", "clrb", "rest", "d6"))
    delay_row = gate_row(f"{name}_delay", device_library, *ring_cell.stage_sizes, DELAY, supply=counter_supply,
                         ground=ground, exits=("rest", "d6"))
    toggle_row = gate_row(f"{name}_toggle", device_library, *GATE_SIZES, TOGGLE, supply=counter_supply,
                          ground=ground, exits=TOGGLE_PORTS)
    rows = [(row, {net: net for net in row.exits}) for row in (ring_row, enable_row, counter_row, delay_row)]
    rows += [(toggle_row, toggle_nets(stage)) for stage in range(prescaler)]

    cell = Cell(name)
    places = stack(cell, [row for row, _ in rows])

    # nets between rows on Metal2 spines right of the rows
    ends = {}
    for (row, nets), (x, y) in zip(rows, places):
        for net, (exit_x, track) in row.exits.items():
            ends.setdefault(nets[net], []).append((x + exit_x, y + track))
    ring_nets = ("OUT", "lead")
    spines = sorted((net for net, points in ends.items() if len(points) > 1),
                    key=lambda net: ring_nets.index(net) if net in ring_nets else len(ring_nets))
    first = up(max(x + row.width for (row, _), (x, _) in zip(rows, places)) + rule("Mn.b") + WIRE // 2)

    # The ring output's spine comes first with a free track beside it and the lead's next, since every fF on
    # those nets slows the ring.
    columns = [first] + [first + (number + 1) * TRACK_PITCH for number in range(1, len(spines))]
    for net, x in zip(spines, columns):
        spine(cell, x, ends[net])

    # supplies on Metal2 spines left of the rows
    supplies = [ground, ring_supply, counter_supply]
    for number, net in enumerate(supplies):
        x = -(rule("Mn.b") + WIRE // 2) - number * TRACK_PITCH
        rails = [row.rails[net].moved(*place) for (row, _), place in zip(rows, places) if net in row.rails]
        supply_spine(cell, x, rails)

    # ports
    enable, counter = places[1:3]
    cell.port("ENABLE", "Metal1", enable_row.pins["ENABLE"].moved(*enable))
    cell.port("CLEAR", "Metal1", counter_row.pins["CLEAR"].moved(*counter))
    cell.port("RESET", "Metal1", counter_row.pins["RESET"].moved(*counter))
    for stage, place in enumerate(places[4:]):
        cell.port(f"Q{stage}", "Metal1", toggle_row.pins["Q"].moved(*place))
    cell.port(ring_supply, "Metal1", enable_row.rails[ring_supply].moved(*enable))
    cell.port(counter_supply, "Metal1", counter_row.rails[counter_supply].moved(*counter))
    cell.port(ground, "Metal1", enable_row.rails[ground].moved(*enable), substrate=True)

    # probed nets named on a pin of the counter-input row
    for net in PROBED:
        cell.label(net, "Metal1", counter_row.pins[net].moved(*counter))

    x0 = min([-(rule("Mn.b") + WIRE // 2) - (len(supplies) - 1) * TRACK_PITCH - VIA2_END]
             + [x + row.nwell.x0 for (row, _), (x, _) in zip(rows, places)])
    x1 = columns[-1] + VIA2_END
    cell.box("prBoundary", down(x0), places[-1][1] + rows[-1][0].bottom, up(x1), rows[0][0].top)
    return cell


def stack(cell, rows):
    # Each row below the last with its right edge on the others', its wells NW.b1 from the last row's and
    # its metal Mn.b below the last row's tracks.
    right = max(row.width for row in rows)
    places = []
    for index, row in enumerate(rows):
        y = 0
        if index:
            above, (_, top) = rows[index - 1], places[-1]
            y = down(min(top + above.bottom - rule("Mn.b") - row.top,
                         top + above.nwell.y0 - rule("NW.b1") - row.nwell.y1))
        places.append((right - row.width, y))
        cell.place(row.cell, *places[-1])
    return places


def spine(cell, x, points):
    for exit_x, y in points:
        cell.box("Metal3", exit_x - WIRE, y - WIRE // 2, x + VIA2_END, y + WIRE // 2)
        cell.via2(x, y, metal2_vertical=True, metal3_vertical=False)
    ys = [y for _, y in points]
    cell.box("Metal2", x - WIRE // 2, min(ys) - VIA2_END, x + WIRE // 2, max(ys) + VIA2_END)


def supply_spine(cell, x, rails):
    end = rule("V1.a") - rule("V1.a") // 2 + rule("Mn.c1")
    for rail in rails:
        y = down(rail.cy)
        pads = cell.via1(x, y, vertical=True)
        cell.box("Metal1", pads["Metal1"].x0, rail.y0, rail.x0 + WIRE, rail.y1)
    ys = [down(rail.cy) for rail in rails]
    cell.box("Metal2", x - WIRE // 2, min(ys) - end, x + WIRE // 2, max(ys) + end)
