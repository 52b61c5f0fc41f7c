import math
from dataclasses import dataclass
from pathlib import Path

from maads.sweeps import CORNERS, RING_WIDTHS_NM, SCALE_COLUMN, STOP_V, TEMPERATURE_COLUMN, WIDE_NM

# below 1 nA the currents are junction leakage and solver tolerance, and both are exactly zero at 0 V
CURRENT_FLOOR_A = 1e-9
EQUAL_LIMIT = 1e-3
GRID_TOLERANCE_V = 1e-9
SIGN_MARGIN_V = 0.020
SIGNS = ("RD", "ND")
TABLE = Path(__file__).resolve().parents[2] / "doc" / "vins_table.csv"
TABLE_COLUMNS = ("device", "width_um", "length_um", "corner", "vins_v", "current_ua", "below", "above")
WIDTHS_UM = {
    "1um": {"nmos": WIDE_NM / 1000, "pmos": WIDE_NM / 1000},
    "ring": {kind: width / 1000 for kind, width in RING_WIDTHS_NM.items()},
}


@dataclass(frozen=True)
class Curve:
    name: str
    temperature_c: float
    voltages: tuple
    currents: tuple


@dataclass(frozen=True)
class Crossing:
    vins_v: float
    current_a: float
    below: str
    above: str


@dataclass(frozen=True)
class Entry:
    device: str
    width_um: float
    length_um: float
    corner: str
    vins_v: float
    current_ua: float
    below: str
    above: str


def read_curves(path, grid=None):
    path = Path(path)
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path}: file is empty")
    # wrdata ends every row with a newline, and a number cut short may still read as a number
    if not text.endswith("\n"):
        raise ValueError(f"{path}: file ends inside a row, it is truncated")

    lines = text.splitlines()
    header = lines[0].split()
    if not header or header[0] != SCALE_COLUMN:
        raise ValueError(f"{path}: first line is not a header that starts with {SCALE_COLUMN}")
    if TEMPERATURE_COLUMN not in header:
        raise ValueError(f"{path}: header has no temperature column {TEMPERATURE_COLUMN}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: header names a column twice")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields under a header of {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number}: a field is not a finite number")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: holds {len(rows)} points, too few for a curve")
    columns = dict(zip(header, zip(*rows)))

    # grid
    voltages = columns[SCALE_COLUMN]
    if grid is not None:
        if len(voltages) != len(grid):
            raise ValueError(f"{path}: holds {len(voltages)} of the sweep's {len(grid)} points")
        for number, (voltage, point) in enumerate(zip(voltages, grid), 2):
            if abs(voltage - point) > GRID_TOLERANCE_V:
                raise ValueError(f"{path} line {number}: {voltage:g} V is off the sweep's point {point:g} V")
    elif any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise ValueError(f"{path}: voltages do not rise row by row")

    # temperature
    temperatures = columns[TEMPERATURE_COLUMN]
    if max(temperatures) - min(temperatures) > 1e-6:
        raise ValueError(f"{path}: temperature column is not constant")
    return {name: Curve(f"{path}:{name}", temperatures[0], voltages, values)
            for name, values in columns.items() if name not in (SCALE_COLUMN, TEMPERATURE_COLUMN)}


def check_distinct(cold, hot, floor=CURRENT_FLOOR_A):
    largest = 0.0
    for cold_a, hot_a in zip(cold.currents, hot.currents):
        scale = max(abs(cold_a), abs(hot_a))
        if scale >= floor:
            largest = max(largest, abs(abs(hot_a) - abs(cold_a)) / scale)
    if largest < EQUAL_LIMIT:
        raise ValueError(
            f"{cold.name} at {cold.temperature_c:g} C and {hot.name} at {hot.temperature_c:g} C differ by "
            f"{largest:.3%} at most, under the {EQUAL_LIMIT:.1%} limit; the models ignore the temperature")


def find_crossing(first, second, floor=CURRENT_FLOOR_A):
    if not floor > 0:
        raise ValueError(f"current floor {floor!r} A is not a positive number")
    if first.temperature_c == second.temperature_c:
        raise ValueError(f"{first.name} and {second.name} are both at {first.temperature_c:g} C")
    cold, hot = sorted((first, second), key=lambda curve: curve.temperature_c)
    if len(cold.voltages) != len(hot.voltages) or any(
            abs(a - b) > GRID_TOLERANCE_V for a, b in zip(cold.voltages, hot.voltages)):
        raise ValueError(f"{cold.name} and {hot.name} have unequal voltage grids")
    if len(cold.currents) != len(cold.voltages) or len(hot.currents) != len(hot.voltages):
        raise ValueError(f"{cold.name} or {hot.name} has a current count unlike its voltage count")

    # points where either current reaches the floor
    points = [(voltage, abs(cold_a), abs(hot_a))
              for voltage, cold_a, hot_a in zip(cold.voltages, cold.currents, hot.currents)
              if max(abs(cold_a), abs(hot_a)) >= floor]
    if len(points) < 2:
        raise ValueError(f"{cold.name} and {hot.name} stay below {floor:g} A")
    check_distinct(cold, hot, floor)

    # sign changes of hot minus cold, a single zero point between opposite signs being the crossing
    crossings = []
    last = None
    zeros = []
    for voltage, cold_a, hot_a in points:
        difference = hot_a - cold_a
        if difference == 0:
            zeros.append((voltage, cold_a))
            continue
        if last is not None and (difference > 0) != (last[3] > 0):
            below = "RD" if last[3] > 0 else "ND"
            if len(zeros) > 1:
                raise ValueError(f"{cold.name} and {hot.name} are equal from {zeros[0][0]:g} to {zeros[-1][0]:g} V")
            if zeros:
                crossings.append((zeros[0][0], zeros[0][1], below))
            else:
                share = last[3] / (last[3] - difference)
                crossings.append((last[0] + share * (voltage - last[0]),
                                  last[1] + share * (cold_a - last[1]), below))
        zeros = []
        last = (voltage, cold_a, hot_a, difference)

    if not crossings:
        raise ValueError(f"no crossing of {cold.name} at {cold.temperature_c:g} C and {hot.name} at "
                         f"{hot.temperature_c:g} C between {points[0][0]:g} and {points[-1][0]:g} V")
    if len(crossings) > 1:
        where = ", ".join(f"{voltage:.4f}" for voltage, _, _ in crossings)
        raise ValueError(f"{len(crossings)} crossings of {cold.name} and {hot.name}, at {where} V")
    voltage, current, below = crossings[0]
    return Crossing(voltage, current, below, SIGNS[1 - SIGNS.index(below)])


def format_table(entries, command):
    lines = [f"# generated by {command}; do not edit", ",".join(TABLE_COLUMNS)]
    for entry in entries:
        lines.append(f"{entry.device},{entry.width_um:.2f},{entry.length_um:.2f},{entry.corner},{entry.vins_v:.4f},"
                     f"{entry.current_ua:.5g},{entry.below},{entry.above}")
    return "\n".join(lines) + "\n"


def read_table(path=TABLE):
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise ValueError(f"{path}: first line does not say how the table was generated")
    if len(lines) < 3 or lines[1] != ",".join(TABLE_COLUMNS):
        raise ValueError(f"{path}: second line is not the header {','.join(TABLE_COLUMNS)}")

    entries = {}
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != len(TABLE_COLUMNS):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, not {len(TABLE_COLUMNS)}")
        device, width, length, corner, vins, current, below, above = fields
        if device not in WIDTHS_UM["1um"] or corner not in CORNERS:
            raise ValueError(f"{path} line {number}: unknown device {device!r} or corner {corner!r}")
        if below not in SIGNS or above not in SIGNS or below == above:
            raise ValueError(f"{path} line {number}: signs {below!r} and {above!r} are not RD and ND")
        try:
            numbers = [float(field) for field in (width, length, vins, current)]
        except ValueError:
            raise ValueError(f"{path} line {number}: a size, voltage or current is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in numbers):
            raise ValueError(f"{path} line {number}: a size, voltage or current is not a positive number")
        entry = Entry(device, *numbers[:2], corner, *numbers[2:], below, above)
        key = (device, round(entry.width_um * 1000), round(entry.length_um * 1000), corner)
        if key in entries:
            raise ValueError(f"{path} line {number}: second entry for {device} W {width} L {length} {corner}")
        entries[key] = entry
    return entries


def predict_sign(supply_v, corner, length_um, width="1um", table=TABLE):
    if width not in WIDTHS_UM:
        raise ValueError(f"width {width!r} is not one of {', '.join(WIDTHS_UM)}")
    if not isinstance(supply_v, (int, float)) or not 0 < supply_v <= STOP_V:
        raise ValueError(f"supply {supply_v!r} V lies outside the table's sweep, 0 to {STOP_V:g} V")
    entries = read_table(table)
    if corner not in {key[3] for key in entries}:
        raise ValueError(f"corner {corner!r} is not in {table}")

    # nmos and pmos crossings
    pair = []
    for device, width_um in WIDTHS_UM[width].items():
        key = (device, round(width_um * 1000), round(length_um * 1000), corner)
        if key not in entries:
            raise ValueError(f"{table} has no {device} entry at W {width_um:g} um, L {length_um:g} um, {corner}")
        pair.append(entries[key])

    # the sign is not known near a crossing or between the two
    for entry in pair:
        if abs(supply_v - entry.vins_v) <= SIGN_MARGIN_V + 1e-9:
            raise ValueError(f"supply {supply_v:g} V lies within {SIGN_MARGIN_V * 1000:g} mV of the "
                             f"{entry.device} crossing at {entry.vins_v:.4f} V; the sign is not known there")
    low, high = sorted(pair, key=lambda entry: entry.vins_v)
    if low.vins_v < supply_v < high.vins_v:
        raise ValueError(f"supply {supply_v:g} V lies between the {low.device} crossing at {low.vins_v:.4f} V "
                         f"and the {high.device} crossing at {high.vins_v:.4f} V; the sign is not known there")
    signs = {entry.below if supply_v < entry.vins_v else entry.above for entry in pair}
    if len(signs) != 1:
        raise ValueError(f"{table} gives nmos and pmos opposite signs at {supply_v:g} V, {corner}, L {length_um:g} um")
    return signs.pop()
