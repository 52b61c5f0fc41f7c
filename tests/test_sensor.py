import re
from pathlib import Path

import gdstk
import pytest

from maads import layers
from maads.blocks.ring import RingCell, ring, ring_devices
from maads.blocks.sensor import (COUNTER_INPUT, DELAY, ENABLE_CORRECTION, GATE_SIZES, PROBED, TOGGLE, TOGGLE_PORTS,
                                 sensor, sensor_devices, toggle_nets)
from maads.devices import build_library
from maads.draw import Cell

PORTS = {"ENABLE", "CLEAR", "RESET", "Q0", "Q1", "Q2", "Q3", "VRING", "VCOUNT", "VSS"}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    devices = list(ring_devices(150, 300, 500)) + list(sensor_devices())
    path = build_library(devices, tmp_path_factory.mktemp("sensor_devices") / "devices.gds")
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


@pytest.fixture(scope="module")
def ring_ktd(library):
    return ring("ring_ktd", library, 150, 300, 500, 6)


KEEP = object()


def copy_of(ring_cell, stages=KEEP, without=(), sizes=KEEP):
    copy = RingCell(ring_cell.name, loop_stages=ring_cell.loop_stages if stages is KEEP else stages,
                    stage_sizes=ring_cell.stage_sizes if sizes is KEEP else sizes)
    copy.gds = ring_cell.gds
    copy.ports = {name: port for name, port in ring_cell.ports.items() if name not in without}
    return copy


@pytest.fixture(scope="module")
def sensor_ktd(library, ring_ktd):
    return sensor("sensor_ktd", library, ring_ktd)


def test_sensor_ports_by_name(sensor_ktd):
    assert set(sensor_ktd.ports) == PORTS
    pin = layers.pin("Metal1")
    labels = {label.text for label in sensor_ktd.gds.labels if (label.layer, label.texttype) == pin}
    assert labels == PORTS
    assert {port.name for port in sensor_ktd.ports.values() if port.substrate} == {"VSS"}


def test_probed_nets_labelled_in_the_top_cell_and_not_ports(sensor_ktd):
    text = layers.text("Metal1")
    labels = {label.text for label in sensor_ktd.gds.labels if (label.layer, label.texttype) == text}
    assert labels == PORTS | set(PROBED)
    assert not set(PROBED) & set(sensor_ktd.ports)


def test_ring_states_its_loop_stage_count(ring_ktd):
    assert ring_ktd.loop_stages == 7


@pytest.mark.parametrize("stages", [6, 8, 1, 0, -7, 7.0, True, None])
def test_ring_without_an_odd_loop_refused(library, ring_ktd, stages):
    with pytest.raises(ValueError, match=re.escape(f"has a loop of {stages!r} stages")):
        sensor("sensor_ktd", library, copy_of(ring_ktd, stages=stages))


@pytest.mark.parametrize("stages", [3, 5, 2.0, True, "4", None])
def test_prescaler_of_other_than_four_stages_refused(library, ring_ktd, stages):
    with pytest.raises(ValueError, match=re.escape(f"prescaler of {stages!r} stages")):
        sensor("sensor_ktd", library, ring_ktd, prescaler=stages)


def test_ring_without_a_tap_port_refused(library, ring_ktd):
    with pytest.raises(ValueError, match=re.escape("ring ring_ktd has no tap port OUT")):
        sensor("sensor_ktd", library, copy_of(ring_ktd, without=("OUT",)))


@pytest.mark.parametrize("port, role", [("LEAD", "lead"), ("ENABLE", "enable"), ("VRING", "supply"), ("VSS", "ground")])
def test_ring_without_its_other_ports_refused(library, ring_ktd, port, role):
    with pytest.raises(ValueError, match=re.escape(f"ring ring_ktd has no {role} port {port}")):
        sensor("sensor_ktd", library, copy_of(ring_ktd, without=(port,)))


@pytest.mark.parametrize("sizes", [(), (150, 300), None, [150, 300, 500]])
def test_ring_without_its_stage_sizes_refused(library, ring_ktd, sizes):
    with pytest.raises(ValueError, match=re.escape(f"ring ring_ktd states its stage devices as {sizes!r}")):
        sensor("sensor_ktd", library, copy_of(ring_ktd, sizes=sizes))


def test_plain_cell_as_ring_refused(library, ring_ktd):
    plain = Cell("ring_ktd")
    plain.ports = ring_ktd.ports
    with pytest.raises(ValueError, match="is not a ring cell that states its loop's stage count"):
        sensor("sensor_ktd", library, plain)


def test_ring_with_its_supply_under_another_name_drawn(library):
    cell = sensor("sensor_other", library, ring("ring_other", library, 150, 300, 500, 6, supply="VOSC"),
                  ring_supply="VOSC")
    assert "VOSC" in cell.ports and "VRING" not in cell.ports


@pytest.mark.parametrize("argument", ["name", "ring_supply", "counter_supply", "ground"])
def test_garbled_sensor_name_refused(library, ring_ktd, argument):
    arguments = {"name": "sensor_ktd"} | {argument: "a b"}
    name = arguments.pop("name")
    with pytest.raises(ValueError, match=re.escape(f"sensor {argument} 'a b' is not a plain name")):
        sensor(name, library, ring_ktd, **arguments)


# the gate-level description against the schematic's subcircuits

NETLIST = Path(__file__).resolve().parent.parent / "netlist"
KINDS = {"sensor_inv": "inverter", "sensor_inv_ring": "inverter", "sensor_nand2": "nand2", "sensor_nor2": "nor2",
         "sensor_nor3": "nor3", "sensor_tgate": "transmission_pair", "sensor_cinv": "clocked_inverter"}


def schematic():
    ports, calls, inside = {}, {}, None
    text = (NETLIST / "sensor_ktd.spice").read_text() + (NETLIST / "ring_ktd.spice").read_text()
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1]
            ports[inside], calls[inside] = words[2:], []
        elif words[:1] == [".ends"]:
            inside = None
        elif words and words[0].startswith("X") and inside:
            calls[inside].append(words)
    return ports, calls


def described(calls, ports, rails=("VDD", "VSS", "VRING", "VCOUNT")):
    gates = []
    for words in calls:
        instance, nodes, callee = words[0][1:], words[1:-1], words[-1]
        if callee in KINDS:
            pins = {pin: net for pin, net in zip(ports[callee], nodes) if pin not in ("VDD", "VSS")}
            gates.append((instance, KINDS[callee], pins))
        elif words[5] == "sg13_lv_nmos" and words[2] == "VSS":
            gates.append((instance, "nmos_tied", {"D": words[1]}))
        elif words[5] == "sg13_lv_nmos":
            gates.append((instance, "nmos", {"D": words[1], "G": words[2]}))
    assert all(net not in rails for _, _, pins in gates for net in pins.values())
    return sorted(gates)


# Wn, Wp and L in nm of the devices of a subcircuit of the schematic
def sizes(calls):
    found = {}
    for words in calls:
        values = dict(word.split("=") for word in words[6:])
        kind = "wn" if words[5] == "sg13_lv_nmos" else "wp"
        found.setdefault(kind, set()).add(round(float(values["w"].removesuffix("u")) * 1000))
        found.setdefault("l", set()).add(round(float(values["l"].removesuffix("u")) * 1000))
    return found


def test_toggle_description_matches_the_schematic():
    ports, calls = schematic()
    assert described(calls["sensor_toggle"], ports) == sorted(TOGGLE)


def test_sensor_description_matches_the_schematic():
    ports, calls = schematic()
    top = calls["sensor_ktd"]
    assert described(top, ports) == sorted(ENABLE_CORRECTION + COUNTER_INPUT + DELAY)
    toggles = [words for words in top if words[-1] == "sensor_toggle"]
    assert [dict(zip(TOGGLE_PORTS, words[1:5])) for words in toggles] == [toggle_nets(stage) for stage in range(4)]
    (ring_call,) = [words for words in top if words[-1] == "ring_ktd"]
    assert dict(zip(ports["ring_ktd"], ring_call[1:-1])) == {"ENABLE": "q", "OUT": "OUT", "LEAD": "lead",
                                                             "VRING": "VRING", "VSS": "VSS"}
    assert len(top) == len(ENABLE_CORRECTION) + len(COUNTER_INPUT) + len(DELAY) + len(toggles) + 1


def test_delay_is_the_ring_stage_and_the_other_gates_the_sensor_size(ring_ktd):
    ports, calls = schematic()
    delay = {words[0][1:] for words in calls["sensor_ktd"] if words[-1] == "sensor_inv_ring"}
    assert delay == {instance for instance, _, _ in DELAY}
    wn, wp, l = ring_ktd.stage_sizes
    assert sizes(calls["sensor_inv_ring"]) == {"wn": {wn}, "wp": {wp}, "l": {l}}
    wn, wp, l = GATE_SIZES
    for name in ("sensor_inv", "sensor_nand2", "sensor_nor2", "sensor_tgate", "sensor_cinv"):
        assert sizes(calls[name]) == {"wn": {wn}, "wp": {wp}, "l": {l}}, name
