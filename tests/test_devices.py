import re

import pytest

from maads.devices import Device, build_library, kit_root


def test_sizes_at_the_minimum_accepted():
    assert Device("nmos", 150, 130).name == "nmos_w150_l130"
    assert Device("pmos", 300, 500).model == "sg13_lv_pmos"


@pytest.mark.parametrize("width", [155, 151, 305])
def test_width_off_10nm_grid_rejected(width):
    with pytest.raises(ValueError, match="multiple of 10 nm"):
        Device("nmos", width, 500)


def test_length_off_10nm_grid_rejected():
    with pytest.raises(ValueError, match="multiple of 10 nm"):
        Device("pmos", 300, 135)


@pytest.mark.parametrize("width, length", [(140, 500), (150, 120)])
def test_size_just_below_minimum_rejected(width, length):
    with pytest.raises(ValueError, match="minimum"):
        Device("nmos", width, length)


@pytest.mark.parametrize("width", ["0.15u", 0.15, -150, None, True])
def test_garbled_size_rejected(width):
    with pytest.raises(ValueError, match="positive whole number"):
        Device("nmos", width, 500)


@pytest.mark.parametrize("width, length", [(1010, 500), (150, 1010)])
def test_size_just_above_maximum_rejected(width, length):
    with pytest.raises(ValueError, match="maximum"):
        Device("nmos", width, length)


def test_fingers_named_and_summed():
    device = Device("pmos", 300, 130, 4)
    assert device.name == "pmos_w300_l130_f4"
    assert device.total_width_nm == 1200


@pytest.mark.parametrize("fingers", [0, 5, 2.0, "2", True])
def test_garbled_or_out_of_range_finger_count_rejected(fingers):
    with pytest.raises(ValueError, match="finger count"):
        Device("nmos", 150, 500, fingers)


def test_unknown_device_kind_rejected():
    with pytest.raises(ValueError, match="nfet"):
        Device("nfet", 150, 500)


def test_wrong_kit_rejected(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        kit_root("nokit")
    with pytest.raises(ValueError, match="nokit"):
        build_library([Device("nmos", 150, 500)], tmp_path / "devices.gds", kit="nokit")
    assert not (tmp_path / "devices.gds").exists()


def test_library_holds_each_device(device_library):
    assert {"nmos_w150_l500", "pmos_w300_l500"} <= set(device_library)
    for cell in device_library.values():
        assert cell.get_polygons(layer=40, datatype=0) == []


@pytest.mark.parametrize("kind", [["nmos"], ("nmos",), {"kind": "nmos"}, None])
def test_device_kind_that_is_not_a_string_refused(kind):
    with pytest.raises(ValueError, match=re.escape(f"device kind {kind!r} is not one of")):
        Device(kind, 150, 500)
