from dataclasses import dataclass

from maads.devices import Device, library_cell
from maads.draw import Cell, Exit, Landing, Rect, check_name
from maads.primitives.gate_row import stacked_devices
from maads.primitives.stage import (StageGeometry, inverter_stage, nand2_stage, stacked_enable_stage,
                                    stacked_inverter_stage)
from maads.primitives.tap_row import TAP_HEIGHT, ntap_row, ptap_row
from maads.rules import down, rule, up

FIXED_PORTS = {"ENABLE": "enable input", "OUT": "output", "LEAD": "lead output", "VSS": "ground"}


@dataclass
class RingCell(Cell):
    loop_stages: int = 0
    stage_sizes: tuple = ()
    stage_kind: str = "inverter"


def ring_devices(wn_nm, wp_nm, l_nm):
    return Device("nmos", wn_nm, l_nm), Device("pmos", wp_nm, l_nm)


def stacked_ring_devices(wn_nm, wp_nm, ln_nm, lp_nm):
    return stacked_devices(wn_nm, wp_nm, ln_nm, lp_nm)


def check_inverters(inverters):
    if isinstance(inverters, bool) or not isinstance(inverters, int):
        raise ValueError(f"inverter count {inverters!r} is not a whole number")
    if inverters < 2 or inverters % 2:
        raise ValueError(f"a ring of one NAND2 needs an even number of inverters, not {inverters}")


def check_stages(stages):
    if isinstance(stages, bool) or not isinstance(stages, int):
        raise ValueError(f"stage count {stages!r} is not a whole number")
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"a stacked ring needs an odd number of stages, 3 or more, not {stages}")


def check_supply(name, supply):
    check_name("ring name", name)
    check_name("ring supply", supply)

    # compare without case, because SPICE reads vss as VSS
    if supply.upper() in FIXED_PORTS:
        raise ValueError(f"ring supply {supply!r} is the name of the ring's {FIXED_PORTS[supply.upper()]} port; "
                         f"give the supply a name of its own")


def ring(name, device_library, wn_nm, wp_nm, l_nm, inverters, supply="VRING"):
    check_supply(name, supply)
    check_inverters(inverters)
    nmos, pmos = ring_devices(wn_nm, wp_nm, l_nm)
    nmos_cell, pmos_cell = library_cell(device_library, nmos), library_cell(device_library, pmos)
    geometry = StageGeometry.of(nmos_cell, pmos_cell)
    pitch = geometry.pitch
    cell = RingCell(name, loop_stages=inverters + 1, stage_sizes=(wn_nm, wp_nm, l_nm), stage_kind="inverter")

    # stages
    nand = nand2_stage(f"{name}_nand2", geometry, nmos_cell, pmos_cell)
    cell.place(nand, 0, 0)
    inverter = inverter_stage(f"{name}_inverter", geometry, nmos_cell, pmos_cell)
    columns = [2 + index for index in range(inverters)]
    for column in columns:
        cell.place(inverter, column * pitch, 0)

    outputs = [nand.ports["Y"].rect] + [inverter.ports["Y"].rect.moved(c * pitch, 0) for c in columns]
    inputs = [inverter.ports["A"].rect.moved(c * pitch, 0) for c in columns]
    strap_columns = [1] + columns
    tap = outputs[-1]
    close_loop(cell, geometry, supply, columns[-1] * pitch, outputs, inputs, nand.ports["B"].rect, down(tap.cx),
               nand.ports["A"], strap_columns[-3] * pitch, lead_drawn=inverters == 2)
    return cell


def stacked_ring(name, device_library, wn_nm, wp_nm, ln_nm, lp_nm, stages=5, supply="VRING"):
    check_supply(name, supply)
    check_stages(stages)
    nmos, pmos = stacked_ring_devices(wn_nm, wp_nm, ln_nm, lp_nm)
    nmos_cell, pmos_cell = library_cell(device_library, nmos), library_cell(device_library, pmos)
    geometry = StageGeometry.of(nmos_cell, pmos_cell)
    pitch = geometry.pitch
    cell = RingCell(name, loop_stages=stages, stage_sizes=(wn_nm, wp_nm, ln_nm, lp_nm), stage_kind="stacked_inverter")

    # the enable stage in columns 0 to 2, then two columns to each stacked inverter
    enable = stacked_enable_stage(f"{name}_enable", geometry, nmos_cell, pmos_cell)
    cell.place(enable, 0, 0)
    inverter = stacked_inverter_stage(f"{name}_stacked_inverter", geometry, nmos_cell, pmos_cell)
    columns = [3 + 2 * index for index in range(stages - 1)]
    for column in columns:
        cell.place(inverter, column * pitch, 0)

    # each stage's output strap is in its column 1
    outputs = [enable.ports["Y"].rect] + [inverter.ports["Y"].rect.moved(c * pitch, 0) for c in columns]
    inputs = [inverter.ports["A"].rect.moved(c * pitch, 0) for c in columns]
    strap_columns = [1] + [c + 1 for c in columns]
    tap_x = down(geometry.n_pad("right").cx) + strap_columns[-1] * pitch
    close_loop(cell, geometry, supply, strap_columns[-1] * pitch, outputs, inputs, enable.ports["A"].rect, tap_x,
               enable.ports["EN"], strap_columns[-3] * pitch, lead_drawn=stages == 3, tap_to_gate_wire=True)
    return cell


# Tap rows, forward chain, loop back, LEAD and ports of a ring whose last column is at x last. The loop
# closes from the last output to loop_input, and LEAD leaves from the strap via of the column at lead_x.
def close_loop(cell, geometry, supply, last, outputs, inputs, loop_input, tap_x, enable, lead_x, lead_drawn,
               tap_to_gate_wire=False):
    name = cell.name

    # tap rows and well
    length = last + geometry.width
    bottom = ptap_row(length, "VSS", f"{name}_ptap")
    top = ntap_row(length, supply, f"{name}_ntap")
    cell.place(bottom, 0, 0)
    cell.place(top, 0, geometry.top_tap_y)
    well = geometry.nwell
    cell.box("NWell", min(well.x0, -rule("NW.e")), well.y0, last + well.x1, well.y1)

    # forward chain on Metal1 at the gate wire level
    gate = geometry.gate_pad()
    for driver, load in zip(outputs, inputs):
        cell.box("Metal1", driver.x1, gate.y0, load.x0, gate.y1)

    # loop back on Metal2 along the ground rail
    tap = outputs[-1]
    tap_via = cell.via1(tap_x, down(geometry.n_pad("right").cy), vertical=True)
    # Land at the source end of the loop input's pad, clear of the output strap's via. Both pads run along x
    # to stay inside the gate wire, clear of the series nmos wire below and the pmos drain wire above.
    loop_x = loop_input.x0 + rule("V1.a") - rule("V1.a") // 2 + rule("V1.c1")
    loop_via = cell.via1(loop_x, down(loop_input.cy), vertical=False)
    for pads in (tap_via, loop_via):
        cell.rect("Metal1", pads["Metal1"])
        cell.rect("Metal2", pads["Metal2"])

    # The tap via's pad stands out of a stacked strap's drain column, less than M1.b below the gate wire on a
    # short NMOS, so it reaches up to the gate wire, keeping M1.b from the gate pad.
    if tap_to_gate_wire:
        pad, gate_pad = tap_via["Metal1"], geometry.gate_pad()
        cell.box("Metal1", max(pad.x0, last + gate_pad.x1 + rule("M1.b")), pad.y0, pad.x1, gate_pad.y0)

    wire = rule("Mn.a")
    track = down(TAP_HEIGHT // 2)
    cell.box("Metal2", loop_x - wire // 2, track - wire // 2, tap_via["Metal2"].x1, track + wire // 2)
    cell.box("Metal2", loop_x - wire // 2, track - wire // 2, loop_x + wire // 2, loop_via["Metal2"].y1)
    cell.box("Metal2", tap_via["Metal2"].x0, track - wire // 2, tap_via["Metal2"].x1, tap_via["Metal2"].y1)

    # A drop from the node two stages before OUT would cross the loop back, so that node leaves upwards
    # on a Via1 and a Via2 at its output strap and runs on Metal3 over the ring to its right edge.
    lead = outputs[-3]
    via_x, via_y = geometry.strap_via_center()
    via_x += lead_x
    shortest = up(-(-rule("Mn.d") // wire))

    # the first stage has its own Via1 and Metal2 there
    if not lead_drawn:
        pads = cell.via1(via_x, via_y, vertical=True)
        cell.rect("Metal1", pads["Metal1"])
        bar = pads["Metal2"]
        cell.box("Metal2", bar.x0, bar.y0, bar.x1, bar.y0 + shortest)
    pads = cell.via2(via_x, via_y, metal2_vertical=True, metal3_vertical=False)
    cell.box("Metal3", min(pads["Metal3"].x0, length - shortest), via_y - wire // 2, length, via_y + wire // 2)

    # ports
    cell.port("ENABLE", "Metal1", enable.rect, landing=enable.landing)
    cell.port("OUT", "Metal1", Rect(tap.x0, tap.y1 - rule("M1.a"), tap.x1, tap.y1),
              landing=Landing(tap_x, track, via=False))
    cell.port("LEAD", "Metal1", Rect(lead.x0, lead.y1 - rule("M1.a"), lead.x1, lead.y1), exit=Exit(length, via_y))
    cell.port("VSS", "Metal1", Rect(0, 0, length, TAP_HEIGHT), substrate=True)
    cell.port(supply, "Metal1", Rect(0, geometry.top_tap_y, length, geometry.height))
    cell.box("prBoundary", min(well.x0, -rule("NW.e")), -rule("pSD.c1"), last + well.x1, well.y1)
