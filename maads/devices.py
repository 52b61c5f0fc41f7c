import json
import os
import subprocess
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import gdstk

from maads import KIT

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
WIDTH_RANGE_NM = (150, 1000)
LENGTH_RANGE_NM = (130, 1000)
FINGER_RANGE = (1, 4)
PCELL_SCRIPT = Path(__file__).with_name("pcell_devices.py")


@dataclass(frozen=True)
class Device:
    kind: str
    w_nm: int
    l_nm: int
    fingers: int = 1

    def __post_init__(self):
        if not isinstance(self.kind, str) or self.kind not in MODELS:
            raise ValueError(f"device kind {self.kind!r} is not one of {sorted(MODELS)}")
        for name, value in (("width", self.w_nm), ("length", self.l_nm)):
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise ValueError(f"{self.kind} {name} {value!r} nm is not a positive whole number of nm")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"{self.kind} finger count {self.fingers!r} is not a whole number of one or more")
        if self.fingers > FINGER_RANGE[1]:
            raise ValueError(f"{self.kind} finger count {self.fingers} is above the library's {FINGER_RANGE[1]}")
        # the SG13_dev PCells draw a finger off the 10 nm grid with no contacts
        if self.w_nm % 10:
            raise ValueError(f"{self.kind} width {self.w_nm} nm is not a multiple of 10 nm")
        if self.l_nm % 10:
            raise ValueError(f"{self.kind} length {self.l_nm} nm is not a multiple of 10 nm")
        if self.w_nm < WIDTH_RANGE_NM[0] or self.l_nm < LENGTH_RANGE_NM[0]:
            raise ValueError(f"{self.kind} {self.w_nm}/{self.l_nm} nm is below the kit's "
                             f"{WIDTH_RANGE_NM[0]}/{LENGTH_RANGE_NM[0]} nm minimum")
        # layouts are signed off up to these sizes only
        if self.w_nm > WIDTH_RANGE_NM[1] or self.l_nm > LENGTH_RANGE_NM[1]:
            raise ValueError(f"{self.kind} {self.w_nm}/{self.l_nm} nm is above the library's "
                             f"{WIDTH_RANGE_NM[1]}/{LENGTH_RANGE_NM[1]} nm maximum")

    @property
    def name(self):
        if self.fingers == 1:
            return f"{self.kind}_w{self.w_nm}_l{self.l_nm}"
        return f"{self.kind}_w{self.w_nm}_l{self.l_nm}_f{self.fingers}"

    @property
    def total_width_nm(self):
        return self.w_nm * self.fingers

    @property
    def model(self):
        return MODELS[self.kind]


def kit_root(kit=KIT):
    if kit != KIT:
        raise ValueError(f"kit {kit!r} is not supported; the library draws for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise RuntimeError(f"kit folder {root} does not exist")
    return root


def build_library(devices, out_path, kit=KIT):
    root = kit_root(kit)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    request = out_path.with_suffix(".json")
    request.write_text(json.dumps([
        {"name": d.name, "kind": d.kind, "w": f"{d.total_width_nm / 1000:g}u", "l": f"{d.l_nm / 1000:g}u",
         "fingers": d.fingers}
        for d in sorted(set(devices), key=lambda d: d.name)
    ], indent=1))
    # the kit's PCell library writes a fixed file name under TMPDIR when it loads, so give each run its own
    scratch = out_path.parent / "tmp"
    scratch.mkdir(exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(root / "libs.tech" / "klayout"), KLAYOUT_HOME=str(out_path.parent),
               TMPDIR=str(scratch))
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"request={request}", "-rd", f"output={out_path}"],
        env=env, capture_output=True, text=True, timeout=600,
    )
    if result.returncode != 0 or not out_path.exists():
        raise RuntimeError(f"klayout failed to build {out_path}:\n{result.stdout}\n{result.stderr}")
    return out_path


def library_cell(device_library, device):
    if not isinstance(device_library, Mapping):
        raise ValueError(f"device library {device_library!r} is not a mapping of cell names to device cells")
    if device.name not in device_library:
        raise ValueError(f"device {device.name} is not in the device library; give it to build_library first")
    cell = device_library[device.name]
    if not isinstance(cell, gdstk.Cell):
        raise ValueError(f"device library entry {device.name} is {cell!r}, not a gdstk Cell")
    return cell
