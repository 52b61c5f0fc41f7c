import re
from pathlib import Path

import gdstk
import pytest

from maads import layers
from maads.blocks.ring import ring, ring_devices, stacked_ring, stacked_ring_devices
from maads.blocks.sensor import (ENABLE_CORRECTION, GATE_SIZES, PROBED, TOGGLE, TOGGLE_PORTS, clock_path,
                                 counter_input, delay, sensor, sensor_devices, toggle_nets)
from maads.build import SENSORS, STACKED_RINGS
from maads.devices import build_library
from maads.primitives.gate_row import gate_devices

PORTS = {"ENABLE", "CLEAR", "RESET", "Q0", "Q1", "Q2", "Q3", "VRING", "VCOUNT", "VSS"}
RING = STACKED_RINGS["ring_op"]
RING_SIZES = (RING["wn_nm"], RING["wp_nm"], RING["ln_nm"], RING["lp_nm"])
_, TAP, TAP_INVERTERS, FIRST_STAGE = SENSORS["sensor_op"]
NETLIST = Path(__file__).resolve().parent.parent / "netlist"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    devices = list(stacked_ring_devices(*RING_SIZES)) + list(sensor_devices()) + list(gate_devices(*FIRST_STAGE))
    devices += list(ring_devices(150, 300, 500))
    path = build_library(devices, tmp_path_factory.mktemp("sensor_op_devices") / "devices.gds")
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


@pytest.fixture(scope="module")
def ring_op(library):
    return stacked_ring("ring_op", library, *RING_SIZES, RING["stages"])


@pytest.fixture(scope="module")
def sensor_op(library, ring_op):
    return sensor("sensor_op", library, ring_op, tap=TAP, tap_inverters=TAP_INVERTERS, first_stage=FIRST_STAGE)


def test_op_sensor_ports_and_probed_labels(sensor_op):
    assert set(sensor_op.ports) == PORTS
    text = layers.text("Metal1")
    labels = {label.text for label in sensor_op.gds.labels if (label.layer, label.texttype) == text}
    assert labels == PORTS | set(PROBED)


def test_op_sensor_taps_lead_with_five_inverters():
    assert (TAP, TAP_INVERTERS) == ("LEAD", 5)
    gates = {instance: nets for instance, _, nets in counter_input(TAP, TAP_INVERTERS, split=True)}
    assert gates["TAP1"]["A"] == "lead"
    assert "OUT" not in {net for nets in gates.values() for net in nets.values()}


@pytest.mark.parametrize("tap", ["IN", "out", None, 1])
def test_tap_other_than_out_or_lead_refused(library, ring_op, tap):
    with pytest.raises(ValueError, match=re.escape(f"tap {tap!r} is not one of the ring's ports")):
        sensor("sensor_op", library, ring_op, tap=tap, tap_inverters=5)


def test_lead_of_a_three_stage_ring_refused(library):
    short = stacked_ring("ring_short", library, *RING_SIZES, 3)
    with pytest.raises(ValueError, match="lies 1 stages after the enable stage, fewer than three"):
        sensor("sensor_short", library, short, tap="LEAD", tap_inverters=5)


@pytest.mark.parametrize("count", [4, 2, 1, 0, 5.0, True, "5"])
def test_tap_buffer_of_an_even_or_short_count_refused(library, ring_op, count):
    with pytest.raises(ValueError, match=re.escape(f"tap buffer of {count!r} inverters")):
        sensor("sensor_op", library, ring_op, tap="LEAD", tap_inverters=count)


@pytest.mark.parametrize("sizes", [(600, 1000), [600, 1000, 130], (600, 1005, 130), (600, 1000, 120), "600"])
def test_garbled_first_stage_sizes_refused(library, ring_op, sizes):
    with pytest.raises(ValueError):
        sensor("sensor_op", library, ring_op, tap="LEAD", tap_inverters=5, first_stage=sizes)


def test_ktd_sensor_keeps_its_rows_without_a_first_stage(library):
    cell = sensor("sensor_ktd", library, ring("ring_ktd", library, 150, 300, 500, 6))
    assert not [child for child in cell.gds.dependencies(True) if child.name.endswith("_first_stage")]


# the gate-level description against the schematic

KINDS = {"inv": "inverter", "first_inv": "inverter", "stack_ring": "stacked_inverter", "nand2": "nand2",
         "first_nand2": "nand2", "first_nor2": "nor2", "first_cinv": "clocked_inverter",
         "nor2": "nor2", "tgate": "transmission_pair", "first_tgate": "transmission_pair", "cinv": "clocked_inverter"}


def schematic():
    ports, calls, inside = {}, {}, None
    text = (NETLIST / "sensor_op.spice").read_text() + (NETLIST / "ring_op.spice").read_text()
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


def described(calls, ports):
    gates = []
    for words in calls:
        instance, nodes, callee = words[0][1:], words[1:-1], words[-1]
        short = callee.removeprefix("sensor_op_")
        if short in KINDS:
            pins = {pin: net for pin, net in zip(ports[callee], nodes) if pin not in ("VDD", "VSS")}
            gates.append((instance, KINDS[short], pins))
        elif words[5] == "sg13_lv_nmos" and words[2] == "VSS":
            gates.append((instance, "nmos_tied", {"D": words[1]}))
        elif words[5] == "sg13_lv_nmos":
            gates.append((instance, "nmos", {"D": words[1], "G": words[2]}))
    return sorted(gates)


def widths(calls):
    found = {}
    for words in calls:
        values = dict(word.split("=") for word in words[6:])
        kind = "wn" if words[5] == "sg13_lv_nmos" else "wp"
        found.setdefault(kind, set()).add(round(float(values["w"].removesuffix("u")) * 1000))
        found.setdefault("ln" if kind == "wn" else "lp", set()).add(round(float(values["l"].removesuffix("u")) * 1000))
    return found


def test_op_sensor_description_matches_the_schematic():
    ports, calls = schematic()
    top = calls["sensor_op"]
    first_toggle = [gate for gate in clock_path(TAP_INVERTERS) if gate[0] in {name for name, _, _ in TOGGLE}]
    expected = (ENABLE_CORRECTION + counter_input(TAP, TAP_INVERTERS, split=True) + delay("stacked_inverter")
                + [gate for gate in clock_path(TAP_INVERTERS) if gate not in first_toggle])
    assert described(top, ports) == sorted(expected)
    first = [words for words in top if words[-1] == "sensor_op_first_toggle"]
    assert [dict(zip(TOGGLE_PORTS, words[1:5])) for words in first] == [toggle_nets(0)]
    assert described(calls["sensor_op_first_toggle"], ports) == sorted(
        (instance, kind, {pin: "CK" if net == "ck" else net for pin, net in nets.items()})
        for instance, kind, nets in first_toggle)
    toggles = [words for words in top if words[-1] == "sensor_op_toggle"]
    assert [dict(zip(TOGGLE_PORTS, words[1:5])) for words in toggles] == [toggle_nets(stage) for stage in (1, 2, 3)]
    (ring_call,) = [words for words in top if words[-1] == "ring_op"]
    assert dict(zip(ports["ring_op"], ring_call[1:-1])) == {"ENABLE": "q", "OUT": "OUT", "LEAD": "lead",
                                                            "VRING": "VRING", "VSS": "VSS"}


def test_op_sensor_sizes_match_the_schematic():
    _, calls = schematic()
    wn, wp, ln, lp = RING_SIZES
    assert widths(calls["sensor_op_stack_ring"]) == {"wn": {wn}, "wp": {wp}, "ln": {ln}, "lp": {lp}}
    assert widths(calls["ring_op"]) == {"wn": {wn}, "wp": {wp}, "ln": {ln}, "lp": {lp}}
    wn, wp, length = FIRST_STAGE
    for name in ("sensor_op_first_inv", "sensor_op_first_nand2", "sensor_op_first_nor2", "sensor_op_first_tgate",
                 "sensor_op_first_cinv"):
        assert widths(calls[name]) == {"wn": {wn}, "wp": {wp}, "ln": {length}, "lp": {length}}, name
    wn, wp, length = GATE_SIZES
    for name in ("sensor_op_inv", "sensor_op_nand2", "sensor_op_nor2", "sensor_op_tgate", "sensor_op_cinv"):
        assert widths(calls[name]) == {"wn": {wn}, "wp": {wp}, "ln": {length}, "lp": {length}}, name
    devices = {words[0]: widths([words]) for words in calls["sensor_op"] if words[-2] == "sg13_lv_nmos"
               or words[5:6] == ["sg13_lv_nmos"]}
    assert devices["XRESET"]["wn"] == devices["XHOLD"]["wn"] == {FIRST_STAGE[0]}
