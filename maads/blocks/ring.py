from dataclasses import dataclass

from maads.devices import Device, library_cell
from maads.draw import Cell, Exit, Landing, Rect, check_name
from maads.primitives.stage import StageGeometry, inverter_stage, nand2_stage
from maads.primitives.tap_row import TAP_HEIGHT, ntap_row, ptap_row
from maads.rules import down, rule, up

FIXED_PORTS = {"ENABLE": "enable input", "OUT": "output", "LEAD": "lead output", "VSS": "ground"}


@dataclass
class RingCell(Cell):
    loop_stages: int = 0
    stage_sizes: tuple = ()


def ring_devices(wn_nm, wp_nm, l_nm):
    return Device("nmos", wn_nm, l_nm), Device("pmos", wp_nm, l_nm)


def check_inverters(inverters):
    if isinstance(inverters, bool) or not isinstance(inverters, int):
        raise ValueError(f"inverter count {inverters!r} is not a whole number")
    if inverters < 2 or inverters % 2:
        raise ValueError(f"a ring of one NAND2 needs an even number of inverters, not {inverters}")


def ring(name, device_library, wn_nm, wp_nm, l_nm, inverters, supply="VRING"):
    check_name("ring name", name)
    check_name("ring supply", supply)

    # compare without case, because SPICE reads vss as VSS
    if supply.upper() in FIXED_PORTS:
        raise ValueError(f"ring supply {supply!r} is the name of the ring's {FIXED_PORTS[supply.upper()]} port; "
                         f"give the supply a name of its own")
    check_inverters(inverters)
    nmos, pmos = ring_devices(wn_nm, wp_nm, l_nm)
    nmos_cell, pmos_cell = library_cell(device_library, nmos), library_cell(device_library, pmos)
    geometry = StageGeometry.of(nmos_cell, pmos_cell)
    pitch = geometry.pitch
    cell = RingCell(name, loop_stages=inverters + 1, stage_sizes=(wn_nm, wp_nm, l_nm))

    # stages
    nand = nand2_stage(f"{name}_nand2", geometry, nmos_cell, pmos_cell)
    cell.place(nand, 0, 0)
    inverter = inverter_stage(f"{name}_inverter", geometry, nmos_cell, pmos_cell)
    columns = [2 + index for index in range(inverters)]
    for column in columns:
        cell.place(inverter, column * pitch, 0)

    # tap rows and well
    last = columns[-1] * pitch
    length = last + geometry.width
    bottom = ptap_row(length, "VSS", f"{name}_ptap")
    top = ntap_row(length, supply, f"{name}_ntap")
    cell.place(bottom, 0, 0)
    cell.place(top, 0, geometry.top_tap_y)
    well = geometry.nwell
    cell.box("NWell", min(well.x0, -rule("NW.e")), well.y0, last + well.x1, well.y1)

    # forward chain on Metal1 at the gate wire level
    gate = geometry.gate_pad()
    outputs = [nand.ports["Y"].rect] + [inverter.ports["Y"].rect.moved(c * pitch, 0) for c in columns]
    inputs = [inverter.ports["A"].rect.moved(c * pitch, 0) for c in columns]
    for driver, load in zip(outputs, inputs):
        cell.box("Metal1", driver.x1, gate.y0, load.x0, gate.y1)

    # loop back on Metal2 along the ground rail
    tap = outputs[-1]
    tap_via = cell.via1(down(tap.cx), down(geometry.n_pad("right").cy), vertical=True)
    # Land at the source end of the B pad, clear of the output strap's via. Both pads run along x
    # to stay inside the gate wire, clear of the series nmos wire below and the pmos drain wire above.
    loop_input = nand.ports["B"].rect
    loop_x = loop_input.x0 + rule("V1.a") - rule("V1.a") // 2 + rule("V1.c1")
    loop_via = cell.via1(loop_x, down(loop_input.cy), vertical=False)
    for pads in (tap_via, loop_via):
        cell.rect("Metal1", pads["Metal1"])
        cell.rect("Metal2", pads["Metal2"])
    wire = rule("Mn.a")
    track = down(TAP_HEIGHT // 2)
    cell.box("Metal2", loop_x - wire // 2, track - wire // 2, tap_via["Metal2"].x1, track + wire // 2)
    cell.box("Metal2", loop_x - wire // 2, track - wire // 2, loop_x + wire // 2, loop_via["Metal2"].y1)
    cell.box("Metal2", tap_via["Metal2"].x0, track - wire // 2, tap_via["Metal2"].x1, tap_via["Metal2"].y1)

    # A drop from the node two stages before OUT would cross the loop back, so that node leaves upwards
    # on a Via1 and a Via2 at its output strap and runs on Metal3 over the ring to its right edge.
    lead = outputs[-3]
    via_x, via_y = geometry.strap_via_center()
    via_x += ([1] + columns)[-3] * pitch
    shortest = up(-(-rule("Mn.d") // wire))

    # the NAND2 has its own Via1 and Metal2 there
    if inverters > 2:
        pads = cell.via1(via_x, via_y, vertical=True)
        cell.rect("Metal1", pads["Metal1"])
        bar = pads["Metal2"]
        cell.box("Metal2", bar.x0, bar.y0, bar.x1, bar.y0 + shortest)
    pads = cell.via2(via_x, via_y, metal2_vertical=True, metal3_vertical=False)
    cell.box("Metal3", min(pads["Metal3"].x0, length - shortest), via_y - wire // 2, length, via_y + wire // 2)

    # ports
    cell.port("ENABLE", "Metal1", nand.ports["A"].rect, landing=nand.ports["A"].landing)
    cell.port("OUT", "Metal1", Rect(tap.x0, tap.y1 - rule("M1.a"), tap.x1, tap.y1),
              landing=Landing(down(tap.cx), track, via=False))
    cell.port("LEAD", "Metal1", Rect(lead.x0, lead.y1 - rule("M1.a"), lead.x1, lead.y1), exit=Exit(length, via_y))
    cell.port("VSS", "Metal1", Rect(0, 0, length, TAP_HEIGHT), substrate=True)
    cell.port(supply, "Metal1", Rect(0, geometry.top_tap_y, length, geometry.height))
    cell.box("prBoundary", min(well.x0, -rule("NW.e")), -rule("pSD.c1"), last + well.x1, well.y1)
    return cell
