import gdstk
import pytest

from maads.blocks.ring import ring_devices
from maads.devices import build_library


@pytest.fixture(scope="session")
def device_library(tmp_path_factory):
    devices = list(ring_devices(150, 300, 500))
    path = build_library(devices, tmp_path_factory.mktemp("devices") / "devices.gds")
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
