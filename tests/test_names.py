import re

import pytest

from maads.blocks.ring import ring
from maads.draw import Cell, Rect
from maads.primitives.device_row import device_row
from maads.primitives.gate_row import gate_row
from maads.primitives.gates import (clocked_inverter_stage, nmos_stage, nor2_stage, nor3_stage,
                                    transmission_pair_stage)
from maads.primitives.guard_ring import guard_ring, guarded
from maads.primitives.stage import StageGeometry, inverter_stage, nand2_stage
from maads.primitives.tap_row import ntap_row, ptap_row, tap_row
from maads.primitives.transmission_gate import transmission_gate

BOX = Rect(0, 0, 2000, 1000)

# shortest names, a leading underscore, and every kind of character the rule takes
PLAIN = ["a", "_", "Z9", "_1", "row_A1"]

# empty, a leading digit, a space, a slash, other punctuation, a letter outside ASCII and no string at all
GARBLED = ["", "1row", "my cell/1", "row-1", "row.1", " VSS", "VSS ", "r\u00f6w", None, 3, True]


def inner(library):
    return device_row("inner", library, "nmos", 150, 500, 1, 1)


def row(library, name="row", supply="VDD", ground="VSS", ports=()):
    instances = [("X", "inverter", {"A": "in1", "Y": "out1"})]
    return gate_row(name, library, 150, 300, 500, instances, supply=supply, ground=ground, ports=ports).cell


def stage(library, make, name):
    nmos, pmos = library["nmos_w150_l500"], library["pmos_w300_l500"]
    return make(name, StageGeometry.of(nmos, pmos), nmos, pmos)


# each name or net argument of each generator, with the cell it draws and the name that cell then carries
ARGUMENTS = {
    "device_row name": (lambda lib, v: device_row(v, lib, "nmos", 150, 500, 1, 1), "cell"),
    "ring name": (lambda lib, v: ring(v, lib, 150, 300, 500, 2), "cell"),
    "ring supply": (lambda lib, v: ring("ring", lib, 150, 300, 500, 2, supply=v), "port"),
    "transmission_gate name": (lambda lib, v: transmission_gate(v, lib, 150, 300, 500, 1), "cell"),
    "guard_ring name": (lambda lib, v: guard_ring(v, BOX, "both"), "cell"),
    "guard_ring p_net": (lambda lib, v: guard_ring("ring", BOX, "both", p_net=v), "port"),
    "guard_ring n_net": (lambda lib, v: guard_ring("ring", BOX, "both", n_net=v), "port"),
    "guarded name": (lambda lib, v: guarded(v, inner(lib), "both", p_net="VSS"), "cell"),
    "guarded p_net": (lambda lib, v: guarded("guarded", inner(lib), "both", p_net=v), "port"),
    "guarded n_net": (lambda lib, v: guarded("guarded", inner(lib), "both", n_net=v), "port"),
    "tap_row name": (lambda lib, v: tap_row(v, "ptap", 2000, "VSS"), "cell"),
    "tap_row net": (lambda lib, v: tap_row("tap", "ntap", 2000, v), "port"),
    "inverter_stage name": (lambda lib, v: stage(lib, inverter_stage, v), "cell"),
    "nand2_stage name": (lambda lib, v: stage(lib, nand2_stage, v), "cell"),
    "nor2_stage name": (lambda lib, v: stage(lib, nor2_stage, v), "cell"),
    "nor3_stage name": (lambda lib, v: stage(lib, nor3_stage, v), "cell"),
    "clocked_inverter_stage name": (lambda lib, v: stage(lib, clocked_inverter_stage, v), "cell"),
    "transmission_pair_stage name": (lambda lib, v: stage(lib, transmission_pair_stage, v), "cell"),
    "nmos_stage name": (lambda lib, v: stage(lib, nmos_stage, v), "cell"),
    "gate_row name": (lambda lib, v: row(lib, name=v), "cell"),
    "gate_row supply": (lambda lib, v: row(lib, supply=v, ports=[v]), "port"),
    "gate_row ground": (lambda lib, v: row(lib, ground=v, ports=[v]), "port"),
}


@pytest.mark.parametrize("argument", ARGUMENTS)
@pytest.mark.parametrize("value", PLAIN)
def test_plain_name_drawn(device_library, argument, value):
    make, carried = ARGUMENTS[argument]
    cell = make(device_library, value)
    if carried == "cell":
        assert cell.name == value
    else:
        assert value in cell.ports


@pytest.mark.parametrize("argument", ARGUMENTS)
@pytest.mark.parametrize("value", GARBLED)
def test_garbled_name_refused_with_argument_and_value(device_library, argument, value):
    make, _ = ARGUMENTS[argument]
    with pytest.raises(ValueError, match=re.escape(f"{argument} {value!r} is not a plain name")):
        make(device_library, value)


@pytest.mark.parametrize("make", [ptap_row, ntap_row])
def test_tap_row_given_an_empty_name_does_not_fall_back(make):
    assert make(2000).name.endswith("tap_row_2000")
    with pytest.raises(ValueError, match=re.escape("tap_row name '' is not a plain name")):
        make(2000, name="")


@pytest.mark.parametrize("value", ["", "a b", "1a", None])
def test_cell_and_port_refuse_garbled_names(value):
    with pytest.raises(ValueError, match=re.escape(f"cell name {value!r} is not a plain name")):
        Cell(value)
    cell = Cell("cell")
    with pytest.raises(ValueError, match=re.escape(f"port name {value!r} is not a plain name")):
        cell.port(value, "Metal1", Rect(0, 0, 200, 200))
    cell.port("a", "Metal1", Rect(0, 0, 200, 200))
    assert list(cell.ports) == ["a"]
