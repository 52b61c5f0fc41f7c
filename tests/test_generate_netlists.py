import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from maads.primitives.device_row import check_count, device_row_devices

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("generate", ROOT / "netlist" / "generate.py")
generate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generate)

RING = {"name": "ring_test", "wn": 150, "wp": 300, "l": 130, "inverters": 2}
ROW = {"name": "row_test", "kind": "pmos", "w": 1000, "l": 1000, "fingers": 4, "count": 2}


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_ring_closes_its_loop_through_out():
    text = generate.schematics({"ring": [RING]})["ring_test"]
    lines = devices(text)
    assert len(lines) == 4 + 2 * 2
    assert ".subckt ring_test ENABLE OUT LEAD VRING VSS" in text
    drains = {line[1] for line in lines}
    gates = {line[2] for line in lines}
    assert {"LEAD", "n2", "OUT"} <= drains
    assert {"ENABLE", "OUT", "LEAD", "n2"} == gates


# LEAD is the NAND2's output in a ring of two inverters and the fourth inverter's in a ring of six
@pytest.mark.parametrize("inverters, driver", [(2, "XPB"), (6, "XP5")])
def test_ring_brings_out_the_node_two_stages_before_out(inverters, driver):
    lines = devices(generate.schematics({"ring": [dict(RING, inverters=inverters)]})["ring_test"])
    pmos = [line for line in lines if line[5] == "sg13_lv_pmos"]
    assert driver in {line[0] for line in pmos if line[1] == "LEAD"}
    (load,) = [line for line in pmos if line[2] == "LEAD"]
    (after,) = [line for line in pmos if line[2] == load[1]]
    assert after[1] == "OUT"


def test_fingers_multiply_the_width():
    text = generate.schematics({"device_row": [ROW]})["row_test"]
    lines = devices(text)
    assert all("w=4u" in line and "ng=4" in line for line in lines)
    assert [line[0] for line in lines] == ["XM1", "XM2", "XDUMMY_LEFT", "XDUMMY_RIGHT"]
    assert lines[-1][1:5] == ["VDD"] * 4
    assert ".subckt row_test D1 G1 S1 D2 G2 S2 VDD" in text


def test_transmission_gate_bulks_are_ports():
    entry = {"name": "tgate_test", "wn": 150, "wp": 300, "l": 130, "fingers": 2}
    lines = devices(generate.schematics({"transmission_gate": [entry]})["tgate_test"])
    assert lines[0][1:5] == ["A", "EN", "B", "VSUB"]
    assert lines[1][1:5] == ["A", "ENB", "B", "VNW"]
    assert "w=0.3u" in lines[0] and "w=0.6u" in lines[1]


@pytest.mark.parametrize("key, value", [
    ("wn", "150"), ("wn", True), ("wn", 149), ("l", 0.13), ("inverters", 3), ("inverters", 0), ("wp", None)])
def test_garbled_ring_entry_rejected(key, value):
    with pytest.raises(ValueError, match="ring_test"):
        generate.schematics({"ring": [dict(RING, **{key: value})]})


@pytest.mark.parametrize("key, value", [("kind", "nfet"), ("count", 0), ("fingers", 0), ("fingers", False)])
def test_garbled_row_entry_rejected(key, value):
    with pytest.raises(ValueError, match="row_test"):
        generate.schematics({"device_row": [dict(ROW, **{key: value})]})


def test_missing_field_rejected():
    entry = dict(RING)
    del entry["l"]
    with pytest.raises(ValueError, match="l None"):
        generate.schematics({"ring": [entry]})


def test_unknown_kind_and_repeated_name_rejected():
    with pytest.raises(ValueError, match="inverter_chain"):
        generate.schematics({"inverter_chain": [RING]})
    with pytest.raises(ValueError, match="twice"):
        generate.schematics({"ring": [RING, RING]})
    with pytest.raises(ValueError, match="plain name"):
        generate.schematics({"ring": [dict(RING, name="ring test")]})


def test_committed_schematics_match_the_table():
    with open(generate.TABLE, "rb") as handle:
        names = set(generate.schematics(tomllib.load(handle)))
    committed = {path.stem for path in (ROOT / "netlist" / "test_cells").glob("*.spice")}
    assert committed == names


def test_every_test_cell_is_signed_off():
    with open(generate.TABLE, "rb") as handle:
        names = set(generate.schematics(tomllib.load(handle)))
    with open(ROOT / "signoff" / "dependence_sensor.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    assert set(configuration["library"]["cells"]) == names


@pytest.mark.parametrize("kind, ring, nets", [
    ("nmos", "both", "VSS VGUARD"), ("pmos", "both", "VDD VSUB VGUARD"), ("nmos", "p", "VSS"), ("pmos", "n", "VDD VGUARD")])
def test_guarded_row_ports_join_the_substrate_once(kind, ring, nets):
    entry = dict(ROW, name="guarded_test", kind=kind, ring=ring)
    text = generate.schematics({"guarded_device_row": [entry]})["guarded_test"]
    assert f".subckt guarded_test D1 G1 S1 D2 G2 S2 {nets}\n" in text


@pytest.mark.parametrize("ring", ["pn", None, "P"])
def test_guarded_row_with_garbled_ring_rejected(ring):
    with pytest.raises(ValueError, match="guarded_test"):
        generate.schematics({"guarded_device_row": [dict(ROW, name="guarded_test", ring=ring)]})


TGATE = {"name": "tgate_test", "wn": 150, "wp": 1000, "l": 130, "fingers": 1}
GATE = {"name": "gate_test", "wn": 150, "wp": 1000, "l": 130}
ENTRIES = {"ring": RING, "transmission_gate": TGATE, "device_row": ROW, "nor2": GATE, "toggle": GATE}


@pytest.mark.parametrize("kind, key, value", [
    ("device_row", "w", 150), ("device_row", "w", 160), ("device_row", "w", 1000), ("device_row", "l", 130),
    ("device_row", "l", 1000), ("device_row", "fingers", 1), ("device_row", "fingers", 4),
    ("device_row", "count", 1), ("device_row", "count", 8), ("ring", "wn", 1000), ("ring", "wp", 150),
    ("ring", "inverters", 2), ("transmission_gate", "wn", 1000), ("transmission_gate", "fingers", 4),
    ("nor2", "wn", 1000), ("nor2", "l", 1000), ("toggle", "wp", 150),
])
def test_size_just_inside_the_layout_range_written(kind, key, value):
    entry = dict(ENTRIES[kind], **{key: value})
    assert devices(generate.schematics({kind: [entry]})[entry["name"]])


@pytest.mark.parametrize("kind, key, value, reason", [
    ("device_row", "w", 145, "pmos width 145 nm is not a multiple of 10 nm"),
    ("device_row", "w", 155, "pmos width 155 nm is not a multiple of 10 nm"),
    ("device_row", "w", 1010, "pmos 1010/1000 nm is above the library's 1000/1000 nm maximum"),
    ("device_row", "l", 120, "pmos 1000/120 nm is below the kit's 150/130 nm minimum"),
    ("device_row", "l", 1010, "pmos 1000/1010 nm is above the library's 1000/1000 nm maximum"),
    ("device_row", "fingers", 5, "pmos finger count 5 is above the library's 4"),
    ("device_row", "fingers", 0, "pmos finger count 0 is not a whole number of one or more"),
    ("device_row", "count", 9, "device row count 9 is not a whole number from 1 to 8"),
    ("device_row", "count", 0, "device row count 0 is not a whole number from 1 to 8"),
    ("ring", "wn", 155, "nmos width 155 nm is not a multiple of 10 nm"),
    ("ring", "wp", 1010, "pmos 1010/130 nm is above the library's 1000/1000 nm maximum"),
    ("ring", "l", 1010, "nmos 150/1010 nm is above the library's 1000/1000 nm maximum"),
    ("ring", "inverters", 3, "a ring of one NAND2 needs an even number of inverters, not 3"),
    ("transmission_gate", "wn", 155, "nmos width 155 nm is not a multiple of 10 nm"),
    ("transmission_gate", "wp", 1010, "pmos 1010/130 nm is above the library's 1000/1000 nm maximum"),
    ("transmission_gate", "fingers", 5, "nmos finger count 5 is above the library's 4"),
    ("nor2", "wn", 155, "nmos width 155 nm is not a multiple of 10 nm"),
    ("nor2", "wp", 1010, "pmos 1010/130 nm is above the library's 1000/1000 nm maximum"),
    ("toggle", "l", 120, "nmos 150/120 nm is below the kit's 150/130 nm minimum"),
])
def test_size_just_past_the_layout_range_refused_with_key_and_value(kind, key, value, reason):
    entry = dict(ENTRIES[kind], **{key: value})
    with pytest.raises(ValueError) as refused:
        generate.schematics({kind: [entry]})
    message = str(refused.value)
    assert message.startswith(f"test cell {entry['name']!r}, ")
    assert f"{key} {value!r}" in message
    assert message.endswith(reason)


def refuses(action):
    try:
        action()
    except ValueError:
        return True
    return False


@pytest.mark.parametrize("value", [140, 145, 150, 155, 160, 995, 1000, 1005, 1010, "150", 150.0, True, None, -150])
@pytest.mark.parametrize("key", ["w", "l"])
def test_schematic_refuses_a_size_exactly_when_the_layout_does(key, value):
    entry = dict(dict(ROW, kind="nmos", w=150, l=130, fingers=1), **{key: value})
    layout = refuses(lambda: device_row_devices(entry["kind"], entry["w"], entry["l"], entry["fingers"]))
    assert refuses(lambda: generate.schematics({"device_row": [entry]})) == layout


@pytest.mark.parametrize("count", [-1, 0, 1, 8, 9, True, 2.0, "4", None])
def test_schematic_refuses_a_row_count_exactly_when_the_layout_does(count):
    entry = dict(ROW, count=count)
    assert refuses(lambda: generate.schematics({"device_row": [entry]})) == refuses(lambda: check_count(count))


@pytest.mark.parametrize("name", ["", "1row", "row test", "row/1", "r\u00f6w", None])
def test_test_cell_name_refused_by_the_layout_rule(name):
    with pytest.raises(ValueError, match=re.escape(f"test cell name {name!r} is not a plain name")):
        generate.schematics({"ring": [dict(RING, name=name)]})


@pytest.mark.parametrize("kind, ports, count", [
    ("nor2", "A B Y VDD VSS", 4), ("nor3", "A B C Y VDD VSS", 6), ("clocked_inverter", "A Y EN ENB VDD VSS", 4),
    ("transmission_pair", "A B EN ENB VDD VSS", 2), ("single_nmos", "D G VDD VSS", 1),
    ("single_nmos_tied", "D VDD VSS", 1), ("toggle", "CK CLR CLRB Q VDD VSS", 24)])
def test_gate_ports_and_device_count(kind, ports, count):
    text = generate.schematics({kind: [GATE]})["gate_test"]
    assert f".subckt gate_test {ports}\n" in text
    assert len(devices(text)) == count


def test_nor2_pmos_in_series_and_nmos_in_parallel():
    lines = devices(generate.schematics({"nor2": [GATE]})["gate_test"])
    assert [line[1:5] for line in lines] == [["pa", "A", "VDD", "VDD"], ["Y", "B", "pa", "VDD"],
                                             ["Y", "A", "VSS", "VSS"], ["Y", "B", "VSS", "VSS"]]


def test_clocked_inverter_clocks_the_inner_pair():
    lines = devices(generate.schematics({"clocked_inverter": [GATE]})["gate_test"])
    assert {line[0]: line[2] for line in lines} == {"XPA": "A", "XPE": "ENB", "XNE": "EN", "XNA": "A"}
    assert {line[0]: (line[1], line[3]) for line in lines} == {
        "XPA": ("pa", "VDD"), "XPE": ("Y", "pa"), "XNE": ("Y", "na"), "XNA": ("na", "VSS")}


def test_toggle_inner_nodes_named_after_their_gate():
    lines = devices(generate.schematics({"toggle": [GATE]})["gate_test"])
    inner = {node for line in lines for node in line[1:5] if "_" in node}
    assert inner == {"MNAND_na", "MKEEP_pa", "MKEEP_na", "SNOR_pa", "SKEEP_pa", "SKEEP_na"}


# stacked stages

STACKED = {"name": "stacked_test", "wn": 230, "wp": 350, "ln": 130, "lp": 210}
STACKED_RING = dict(STACKED, stages=5)


def test_stacked_ring_of_five_is_the_op_ring():
    generated = devices(generate.schematics({"stacked_ring": [STACKED_RING]})["stacked_test"])
    written = devices((ROOT / "netlist" / "ring_op.spice").read_text())
    assert sorted(generated) == sorted(written)


@pytest.mark.parametrize("stages, driver", [(3, "XP1E"), (5, "XP3A"), (7, "XP5A")])
def test_stacked_ring_brings_out_the_node_two_stages_before_out(stages, driver):
    lines = devices(generate.schematics({"stacked_ring": [dict(STACKED_RING, stages=stages)]})["stacked_test"])
    assert driver in {line[0] for line in lines if line[1] == "LEAD"}
    assert len(lines) == 5 + 4 * (stages - 1)


def test_stacked_inverter_stacks_both_pairs_on_a():
    text = generate.schematics({"stacked_inverter": [STACKED]})["stacked_test"]
    assert ".subckt stacked_test A Y VDD VSS\n" in text
    lines = devices(text)
    assert [line[1:5] for line in lines] == [["Y", "A", "na", "VSS"], ["na", "A", "VSS", "VSS"],
                                             ["Y", "A", "pa", "VDD"], ["pa", "A", "VDD", "VDD"]]
    assert all("l=0.13u" in line for line in lines[:2]) and all("l=0.21u" in line for line in lines[2:])


@pytest.mark.parametrize("kind", ["stacked_inverter", "stacked_ring"])
@pytest.mark.parametrize("key, value, reason", [
    ("lp", 140, "PMOS length 140 nm is shorter than NMOS length 150 nm, and a stacked stage takes Ln <= Lp only"),
    ("ln", 220, "PMOS length 210 nm is shorter than NMOS length 220 nm, and a stacked stage takes Ln <= Lp only"),
    ("lp", 120, "pmos 350/120 nm is below the kit's 150/130 nm minimum"),
    ("lp", 1010, "pmos 350/1010 nm is above the library's 1000/1000 nm maximum"),
    ("lp", True, "pmos length True nm is not a positive whole number of nm"),
    ("ln", "130", "nmos length '130' nm is not a positive whole number of nm"),
    ("wn", 235, "nmos width 235 nm is not a multiple of 10 nm"),
    ("lp", None, "pmos length None nm is not a positive whole number of nm"),
])
def test_stacked_size_past_the_layout_range_refused(kind, key, value, reason):
    # an NMOS length of 150 nm leaves room for a shorter PMOS inside the kit's range
    entry = dict(STACKED_RING if kind == "stacked_ring" else STACKED, ln=150)
    entry[key] = value
    with pytest.raises(ValueError) as refused:
        generate.schematics({kind: [entry]})
    assert str(refused.value).startswith("test cell 'stacked_test', ")
    assert str(refused.value).endswith(reason)


@pytest.mark.parametrize("stages, reason", [(4, "odd number of stages, 3 or more, not 4"),
                                            (1, "odd number of stages, 3 or more, not 1"),
                                            (5.0, "stage count 5.0 is not a whole number")])
def test_stacked_ring_stage_count_refused(stages, reason):
    with pytest.raises(ValueError, match=re.escape(reason)):
        generate.schematics({"stacked_ring": [dict(STACKED_RING, stages=stages)]})
