import json
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from maads import KIT

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PCELL_SCRIPT = Path(__file__).with_name("pcell_devices.py")


@dataclass(frozen=True)
class Device:
    kind: str
    w_nm: int
    l_nm: int

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"device kind {self.kind!r} is not one of {sorted(MODELS)}")
        for name, value in (("width", self.w_nm), ("length", self.l_nm)):
            if not isinstance(value, int) or value <= 0:
                raise ValueError(f"{self.kind} {name} {value!r} nm is not a positive whole number of nm")
        # the SG13_dev PCells draw a finger off the 10 nm grid with no contacts
        if self.w_nm % 10:
            raise ValueError(f"{self.kind} width {self.w_nm} nm is not a multiple of 10 nm")
        if self.l_nm % 10:
            raise ValueError(f"{self.kind} length {self.l_nm} nm is not a multiple of 10 nm")
        if self.w_nm < 150 or self.l_nm < 130:
            raise ValueError(f"{self.kind} {self.w_nm}/{self.l_nm} nm is below the kit's 150/130 nm minimum")

    @property
    def name(self):
        return f"{self.kind}_w{self.w_nm}_l{self.l_nm}"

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
        {"name": d.name, "kind": d.kind, "w": f"{d.w_nm / 1000:g}u", "l": f"{d.l_nm / 1000:g}u"}
        for d in sorted(set(devices), key=lambda d: d.name)
    ], indent=1))
    env = dict(os.environ, KLAYOUT_PATH=str(root / "libs.tech" / "klayout"), KLAYOUT_HOME=str(out_path.parent))
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"request={request}", "-rd", f"output={out_path}"],
        env=env, capture_output=True, text=True, timeout=600,
    )
    if result.returncode != 0 or not out_path.exists():
        raise RuntimeError(f"klayout failed to build {out_path}:\n{result.stdout}\n{result.stderr}")
    return out_path
