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

TAP_INVERTERS = 3

# the ring's port each tap may take, and its net in the sensor
TAPS = {"OUT": "OUT", "LEAD": "lead"}


def counter_input(tap="OUT", tap_inverters=TAP_INVERTERS, split=False):
    # the tap buffer from its last inverter to its first, which sits at the row's right end on the ring's net
    buffer = []
    kept = tap_inverters - 2 if split else tap_inverters
    for number in range(kept, 0, -1):
        source = TAPS[tap] if number == 1 else f"tap{number - 1}"
        output = "tap" if number == tap_inverters else f"tap{number}"
        buffer.append((f"TAP{number}", "inverter", {"A": source, "Y": output}))
    gate = [] if split else [
        ("GATE", "transmission_pair", {"A": "tap", "B": "ck", "EN": "open", "ENB": "stop"}),
        ("RESET", "nmos", {"G": "stop", "D": "ck"}),
        ("HOLD", "nmos_tied", {"D": "ck"}),
    ]
    return [
        ("CLRN", "nor2", {"A": "CLEAR", "B": "RESET", "Y": "clrb"}),
        ("CLR", "inverter", {"A": "clrb", "Y": "clr"}),
    ] + gate + [
        ("STOP", "inverter", {"A": "open", "Y": "stop"}),
        ("OPEN", "nand2", {"A": "rest", "B": "d6", "Y": "open"}),
        ("REST", "nor2", {"A": "q", "B": "tap1", "Y": "rest"}),
    ] + buffer


# The last two tap inverters, the counter-input gate and its reset and hold devices can sit beside the first
# toggle stage at its size, so that a strong inverter drives the long wire and the clock stays local.
def clock_path(tap_inverters):
    last = tap_inverters
    toggle = [(instance, kind, {pin: "ck" if net == "CK" else net for pin, net in nets.items()})
              for instance, kind, nets in TOGGLE]
    return toggle + [
        ("HOLD", "nmos_tied", {"D": "ck"}),
        ("RESET", "nmos", {"G": "stop", "D": "ck"}),
        ("GATE", "transmission_pair", {"A": "tap", "B": "ck", "EN": "open", "ENB": "stop"}),
        (f"TAP{last}", "inverter", {"A": f"tap{last - 1}", "Y": "tap"}),
        (f"TAP{last - 1}", "inverter", {"A": f"tap{last - 2}", "Y": f"tap{last - 1}"}),
    ]


# six copies of the ring's own stage, so that the delay follows the ring's stage delay
def delay(kind="inverter"):
    nets = ["rest"] + [f"d{number}" for number in range(1, 7)]
    return [(f"D{number}", kind, {"A": source, "Y": output})
            for number, (source, output) in enumerate(zip(nets, nets[1:]), start=1)]


COUNTER_INPUT = counter_input()
DELAY = delay()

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


# the sizes each kind of ring stage states: Wn, Wp and L, or Wn, Wp, Ln and Lp, in nm
STAGE_SIZES = {"inverter": 3, "stacked_inverter": 4}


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
    kind = ring_cell.stage_kind
    if kind not in STAGE_SIZES:
        raise ValueError(f"ring {ring_cell.name} has stages of kind {kind!r}, not one of {sorted(STAGE_SIZES)}")
    sizes = ring_cell.stage_sizes
    if not isinstance(sizes, tuple) or len(sizes) != STAGE_SIZES[kind]:
        names = "Wn, Wp and L" if STAGE_SIZES[kind] == 3 else "Wn, Wp, Ln and Lp"
        raise ValueError(f"ring {ring_cell.name} states its stage devices as {sizes!r}, not as {names} in nm")


def check_tap(ring_cell, tap, tap_inverters):
    if not isinstance(tap, str) or tap not in TAPS:
        raise ValueError(f"tap {tap!r} is not one of the ring's ports {sorted(TAPS)}")

    # LEAD lies two stages before OUT, and the first edge must pass three stages before it reaches the tap
    after_enable = ring_cell.loop_stages - (2 if tap == "LEAD" else 0)
    if after_enable < 3:
        raise ValueError(f"tap {tap} of ring {ring_cell.name} lies {after_enable} stages after the enable stage, "
                         f"fewer than three")

    # The tap rests high, and the counter-input gate's input must rest low.
    if isinstance(tap_inverters, bool) or not isinstance(tap_inverters, int) or tap_inverters < 3 \
            or tap_inverters % 2 == 0:
        raise ValueError(f"tap buffer of {tap_inverters!r} inverters: it takes an odd count of three or more")


def delay_row(name, device_library, ring_cell, supply, ground):
    kind, sizes = ring_cell.stage_kind, ring_cell.stage_sizes
    if kind == "stacked_inverter":
        wn, wp, ln, lp = sizes
        return gate_row(name, device_library, wn, wp, ln, delay(kind), supply=supply, ground=ground,
                        exits=("rest", "d6"), lp_nm=lp)
    return gate_row(name, device_library, *sizes, delay(kind), supply=supply, ground=ground, exits=("rest", "d6"))


def toggle_nets(stage):
    clock = "ck" if stage == 0 else f"Q{stage - 1}"
    return {"CK": clock, "CLR": "clr", "CLRB": "clrb", "Q": f"Q{stage}"}


def check_sizes(sizes):
    if sizes is None:
        return
    if not isinstance(sizes, tuple) or len(sizes) != 3:
        raise ValueError(f"first stage sizes {sizes!r} are not Wn, Wp and L in nm")
    gate_devices(*sizes)


def sensor(name, device_library, ring_cell, prescaler=PRESCALER_STAGES, ring_supply="VRING",
           counter_supply="VCOUNT", ground="VSS", tap="OUT", tap_inverters=TAP_INVERTERS, first_stage=None):
    check_name("sensor name", name)
    for argument, value in (("ring_supply", ring_supply), ("counter_supply", counter_supply), ("ground", ground)):
        check_name(f"sensor {argument}", value)
    check_ring(ring_cell, ring_supply, ground)
    check_tap(ring_cell, tap, tap_inverters)
    check_sizes(first_stage)
    if isinstance(prescaler, bool) or prescaler != PRESCALER_STAGES:
        raise ValueError(f"prescaler of {prescaler!r} stages: the sensor's ports carry a prescaler of "
                         f"{PRESCALER_STAGES} stages only")

    # OUT leaves the ring only where it is the tap
    ring_nets = {"ENABLE": "q"} | ({"OUT": "OUT"} if tap == "OUT" else {}) | {"LEAD": "lead"}
    tap_net = TAPS[tap]

    # rows from the top, each with the nets that leave it on the right and their names in the sensor
    ring_row = block_row(f"{name}_ring_row", ring_cell, ring_nets, {ground: ground, ring_supply: ring_supply},
                         exits=tuple(ring_nets.values()))
    enable_row = gate_row(f"{name}_enable", device_library, *GATE_SIZES, ENABLE_CORRECTION, supply=ring_supply,
                          ground=ground, exits=("q", "lead"))
    split = first_stage is not None
    clock_input = f"tap{tap_inverters - 2}"
    leaving = (clock_input, "open", "stop") if split else ("ck",)
    counter_row = gate_row(f"{name}_counter_input", device_library, *GATE_SIZES,
                           counter_input(tap, tap_inverters, split), supply=counter_supply, ground=ground,
                           exits=tuple(dict.fromkeys((tap_net, "q") + leaving + ("clr", "clrb", "rest", "d6"))))
    delay_stages = delay_row(f"{name}_delay", device_library, ring_cell, counter_supply, ground)
    toggle_row = gate_row(f"{name}_toggle", device_library, *GATE_SIZES, TOGGLE, supply=counter_supply,
                          ground=ground, exits=TOGGLE_PORTS)
    rows = [(row, {net: net for net in row.exits}) for row in (ring_row, enable_row, counter_row, delay_stages)]
    if split:
        first_row = gate_row(f"{name}_first_stage", device_library, *first_stage, clock_path(tap_inverters),
                             supply=counter_supply, ground=ground,
                             exits=(clock_input, "open", "stop", "CLR", "CLRB", "Q"))
        nets = {clock_input: clock_input, "open": "open", "stop": "stop", "CLR": "clr", "CLRB": "clrb", "Q": "Q0"}
        rows += [(first_row, nets)] + [(toggle_row, toggle_nets(stage)) for stage in range(1, prescaler)]
    else:
        rows += [(toggle_row, toggle_nets(stage)) for stage in range(prescaler)]

    cell = Cell(name)
    places = stack(cell, [row for row, _ in rows])

    # nets between rows on Metal2 spines right of the rows
    ends = {}
    for (row, nets), (x, y) in zip(rows, places):
        for net, (exit_x, track) in row.exits.items():
            ends.setdefault(nets[net], []).append((x + exit_x, y + track))
    order = ("OUT", "lead")
    spines = sorted((net for net, points in ends.items() if len(points) > 1),
                    key=lambda net: order.index(net) if net in order else len(order))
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
    for stage, ((row, _), place) in enumerate(zip(rows[4:], places[4:])):
        cell.port(f"Q{stage}", "Metal1", row.pins["Q"].moved(*place))
    cell.port(ring_supply, "Metal1", enable_row.rails[ring_supply].moved(*enable))
    cell.port(counter_supply, "Metal1", counter_row.rails[counter_supply].moved(*counter))
    cell.port(ground, "Metal1", enable_row.rails[ground].moved(*enable), substrate=True)

    # probed nets named on a pin of the counter-input or first stage row, or OUT on the ring where it is not the tap
    for net in PROBED:
        if net in counter_row.pins:
            cell.label(net, "Metal1", counter_row.pins[net].moved(*counter))
        elif split and net in first_row.pins:
            cell.label(net, "Metal1", first_row.pins[net].moved(*places[4]))
        else:
            cell.label(net, "Metal1", ring_cell.ports[net].rect.moved(*places[0]))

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
