import argparse
import csv
import math
import re
import string
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from maads.spice import Job, run_all

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUNS = ROOT / "build" / "study" / "op_ring"
RING_TEMPLATE = STUDY / "ring.sp.template"
MEASURE_TEMPLATE = STUDY / "measure.sp.template"
KTD_TEMPLATE = STUDY / "ktd.sp.template"
KTD_NETLIST = ROOT / "netlist" / "ring_ktd.spice"

CORNERS = ("tt", "ss", "ff")
SUPPLIES = (0.9, 1.2)
LOW, HIGH = SUPPLIES
TEMPERATURES = tuple(range(-55, 126, 20))
FINE_STEP = 5
CROSSING_SUPPLIES = (0.95, 1.00, 1.05, 1.10, 1.15)
MISMATCH_CORNER = "tt_mismatch"
MISMATCH_SEEDS = tuple(range(1, 31))
MISMATCH_POINTS = ((LOW, TEMPERATURES[0], TEMPERATURES[1]), (HIGH, TEMPERATURES[-2], TEMPERATURES[-1]))
PARTS = ("sweep", "mismatch", "extras", "ktd")
WORKERS = 4

PILOT_TEMPERATURE = 25
PILOT_STEP = 10e-12
PILOT_STOP = 80e-9
PILOT_RISES = (3, 8)
STEPS_PER_PERIOD = 300
STOP_PERIODS = 24
RISES = (6, 16)

# extracted over schematic frequency of the KTD ring: the lowest ratio for resolution, the highest for speed
EXTRACTION_SLOW = 0.815
EXTRACTION_FAST = 0.848

TEMPCO_LIMIT = 0.05
RESOLUTION_LIMIT = 2.0
ENERGY_LIMIT = 150e-12
# the ring pin also feeds the enable buffer, the latch and the tap, so the ring alone keeps a third of the row free
RING_ENERGY_BUDGET = 100e-12
PRESCALER_CEILING = 1.8e9
COUNTER_LIMIT = 4095

# a tiny nonzero area, because the kit's model computes its own diffusion for an area of zero
NO_JUNCTION = (1e-6, 1e-3)


@dataclass(frozen=True)
class Stage:
    n_stack: int = 1
    p_stack: int = 1
    wn: float = 0.15
    wp: float = 0.30
    ln: float = 0.13
    lp: float = 0.13
    enable: bool = False

    def devices(self):
        return {("nmos", self.wn, self.ln), ("pmos", self.wp, self.lp)}


@dataclass(frozen=True)
class Ring:
    name: str
    attempt: int
    stages: tuple
    mismatch: bool
    about: str

    @property
    def size(self):
        return len(self.stages)

    @property
    def enable_time(self):
        # every ring gets the recommended ring's count per stage delay, so that counts compare across N
        return ENABLE_TIME * self.size / RECOMMENDED_SIZE


HEIGHTS = {1: "one", 2: "two", 3: "three"}


def ring(attempt, count, mismatch=False, enable=False, **sizes):
    stage = Stage(**sizes)
    name = (f"stack{stage.n_stack}{stage.p_stack}_wn{round(stage.wn * 100):03d}_wp{round(stage.wp * 100):03d}"
            f"_ln{round(stage.ln * 100):03d}_lp{round(stage.lp * 100):03d}_n{count}{'_enable' if enable else ''}")
    if stage.n_stack == stage.p_stack:
        stacks = f"{HEIGHTS[stage.n_stack]}-high stacks"
    else:
        stacks = f"{HEIGHTS[stage.n_stack]}-high NMOS and {HEIGHTS[stage.p_stack]}-high PMOS stacks"
    about = (f"{stacks}, Wn/Wp {stage.wn:.2f}/{stage.wp:.2f} um, Ln/Lp {stage.ln:.2f}/{stage.lp:.2f} um, "
             f"{count} stages{', the first an enable stage' if enable else ''}")
    first = replace(stage, enable=True) if enable else stage
    return Ring(name, attempt, (first,) + (stage,) * (count - 1), mismatch, about)


ENABLE_TIME = 3.1e-6
RECOMMENDED_SIZE = 5

# attempt 1 is the study OP ring resolution at the low setting, not run here
RINGS = {entry.name: entry for entry in (
    # the two planning leads
    ring(2, 7, True, n_stack=2, p_stack=2),
    ring(3, 7, True, n_stack=2, p_stack=2, wp=0.45),

    # stack height per device type
    ring(4, 7, n_stack=3, p_stack=3),
    ring(4, 7, n_stack=2, p_stack=3),
    ring(4, 7, n_stack=3, p_stack=2),
    ring(4, 7, n_stack=3, p_stack=3, wn=0.25),
    ring(4, 7, n_stack=3, p_stack=3, wn=0.30),

    # widths of two-high stacks
    ring(5, 7, n_stack=2, p_stack=2, wp=0.15),
    ring(5, 7, n_stack=2, p_stack=2, wn=0.20),
    ring(5, 7, n_stack=2, p_stack=2, wn=0.25),
    ring(5, 7, n_stack=2, p_stack=2, wn=0.30),
    ring(5, 7, n_stack=2, p_stack=2, wn=0.20, wp=0.35),
    ring(5, 7, n_stack=2, p_stack=2, wn=0.20, wp=0.40),
    ring(5, 7, n_stack=2, p_stack=2, wn=0.20, wp=0.45),
    ring(5, 7, n_stack=2, p_stack=2, wn=0.25, wp=0.45),
    ring(5, 7, n_stack=2, p_stack=2, wn=0.30, wp=0.45),
    ring(5, 7, n_stack=2, p_stack=2, wn=0.30, wp=0.60),

    # separate NMOS and PMOS lengths
    ring(6, 7, n_stack=2, p_stack=2, wn=0.20, ln=0.14),
    ring(6, 7, n_stack=2, p_stack=2, wn=0.20, lp=0.14),
    ring(6, 7, n_stack=2, p_stack=2, wn=0.22, lp=0.14),
    ring(6, 7, n_stack=2, p_stack=2, wn=0.25, lp=0.14),
    ring(6, 7, n_stack=2, p_stack=2, wn=0.22, lp=0.15),
    ring(6, 7, n_stack=2, p_stack=2, wn=0.25, lp=0.15),
    ring(6, 7, n_stack=2, p_stack=2, wn=0.30, lp=0.15),
    ring(6, 7, n_stack=2, p_stack=2, wn=0.35, lp=0.16),
    ring(6, 7, n_stack=2, p_stack=2, wn=0.40, lp=0.16),
    ring(6, 7, n_stack=2, p_stack=2, wn=0.40, lp=0.17),

    # five stages
    ring(7, 5, n_stack=2, p_stack=2, wn=0.25, lp=0.15),
    ring(7, 5, n_stack=2, p_stack=2, wn=0.27, lp=0.15),
    ring(7, 5, n_stack=2, p_stack=2, wn=0.28, lp=0.15),
    ring(7, 5, n_stack=2, p_stack=2, wn=0.30, lp=0.15),

    # five stages, the first with Enable
    ring(8, 5, enable=True, n_stack=2, p_stack=2, wn=0.20, lp=0.15),
    ring(8, 5, enable=True, n_stack=2, p_stack=2, wn=0.22, lp=0.15),
    ring(8, 5, True, enable=True, n_stack=2, p_stack=2, wn=0.23, lp=0.15),
    ring(8, 5, enable=True, n_stack=2, p_stack=2, wn=0.25, lp=0.15),
    ring(8, 5, enable=True, n_stack=2, p_stack=2, wn=0.27, lp=0.15),
)}
RECOMMENDED = "stack22_wn023_wp030_ln013_lp015_n5_enable"


# decks

def stage_subcircuit(name, stage, junctions=None):
    if stage.enable and stage.n_stack < 2:
        raise ValueError("an enable stage takes the place of the lowest NMOS of a stack of two or more")
    ports = "in out vdd vss enable" if stage.enable else "in out vdd vss"
    lines = [f".subckt {name} {ports}"]

    # series chains from the output to each rail, every gate on the stage input
    chains = (("n", "nmos", stage.n_stack, stage.wn, stage.ln, "vss"),
              ("p", "pmos", stage.p_stack, stage.wp, stage.lp, "vdd"))
    for prefix, kind, height, width, length, rail in chains:
        nodes = ["out"] + [f"{prefix}{index}" for index in range(1, height)] + [rail]
        for index in range(height):
            gate = "enable" if stage.enable and kind == "nmos" and index == height - 1 else "in"
            lines.append(f"x{prefix}{index + 1} {nodes[index]} {gate} {nodes[index + 1]} {rail} "
                         f"sg13_lv_{kind} w={width}u l={length}u ng=1"
                         f"{diffusion(kind, width, length, junctions)}")

    # the enable PMOS spans the whole PMOS chain, so a low Enable holds the output high
    if stage.enable:
        lines.append(f"xpe out enable vdd vdd sg13_lv_pmos w={stage.wp}u l={stage.lp}u ng=1"
                     f"{diffusion('pmos', stage.wp, stage.lp, junctions)}")
    lines.append(".ends")
    return "\n".join(lines)


def diffusion(kind, width, length, junctions):
    if junctions is None:
        return ""
    area, perimeter = junctions[(kind, width, length)]
    return f" as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def variant(ring):
    # the first stage with Enable if it has none, and without if it has
    first = replace(ring.stages[0], enable=not ring.stages[0].enable)
    return replace(ring, stages=(first,) + ring.stages[1:])


def ring_netlist(ring, junctions=None, enable_node="vdd"):
    names = {}
    for stage in ring.stages:
        names.setdefault(stage, f"stage{len(names) + 1}")
    subcircuits = "\n\n".join(stage_subcircuit(name, stage, junctions) for stage, name in names.items())
    instances = []
    for index, stage in enumerate(ring.stages):
        following = f"n{index + 2}" if index + 1 < ring.size else "n1"
        enable = f" {enable_node}" if stage.enable else ""
        instances.append(f"x{index + 1} n{index + 1} {following} vdd vss{enable} {names[stage]}")
    return subcircuits, "\n".join(instances)


def nodeset(nodes, supply):
    # Guess alternating levels, because the stacked ring's operating point at ss and -55 C fails from 0 V.
    return ".nodeset " + " ".join(f"v({node})={0 if index % 2 else supply:g}" for index, node in enumerate(nodes))


def measurement(label, temperature, supply, step, stop, rises):
    return string.Template(MEASURE_TEMPLATE.read_text()).substitute(
        label=label, temperature=temperature, supply=f"{supply:g}", half=f"{supply / 2:g}",
        step=f"{step:.4g}", stop=f"{stop:.4g}", rise_first=rises[0], rise_last=rises[1],
        periods=rises[1] - rises[0])


def ring_deck(ring, corner, supply, blocks, junctions=None):
    subcircuits, instances = ring_netlist(ring, junctions)
    return string.Template(RING_TEMPLATE.read_text()).substitute(
        title=f"{ring.name}, {ring.about}", corner=f"mos_{corner}", supply=f"{supply:g}",
        temperature=blocks[0][1], subcircuits=subcircuits, instances=instances,
        nodeset=nodeset([f"n{index}" for index in range(2, ring.size + 1)], supply),
        measurements="\n".join(measurement(label, temperature, supply, step, stop, rises)
                               for label, temperature, step, stop, rises in blocks))


def ktd_deck(corner, supply, blocks):
    return string.Template(KTD_TEMPLATE.read_text()).substitute(
        corner=f"mos_{corner}", supply=f"{supply:g}", temperature=blocks[0][1], netlist=KTD_NETLIST,
        nodeset=nodeset([f"xktd.n{index}" for index in range(1, 7)], supply),
        measurements="\n".join(measurement(label, temperature, supply, step, stop, rises)
                               for label, temperature, step, stop, rises in blocks))


def expected(blocks):
    return tuple(f"{block[0]}_{name}" for block in blocks for name in ("frequency", "power"))


ANALYSIS_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


def analysis_temperatures(log):
    temperatures = []
    for raw in ANALYSIS_LINE.findall(log):
        try:
            temperatures.append(float(raw))
        except ValueError:
            raise ValueError(f"analysis temperature {raw!r} is not a number") from None
    return temperatures


# junctions as the kit's single-finger PCell draws them

def pcell_junctions(devices, folder):
    import gdstk

    from maads.devices import Device, build_library
    from maads.layers import drawing

    wanted = {Device(kind, round(width * 1000), round(length * 1000)): (kind, width, length)
              for kind, width, length in devices}
    library = gdstk.read_gds(str(build_library(list(wanted), Path(folder) / "devices.gds")))
    cells = {cell.name: cell for cell in library.cells}
    junctions = {}
    for device, key in wanted.items():
        cell = cells[device.name]
        activ = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == drawing("Activ")]
        gate = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == drawing("GatPoly")]
        regions = gdstk.boolean(activ, gate, "not")
        if len(regions) != 2:
            raise ValueError(f"{device.name}: {len(regions)} diffusion regions beside the gate, not 2")
        areas = sorted(region.area() for region in regions)
        perimeters = sorted(region.perimeter() for region in regions)
        if not (math.isclose(*areas, rel_tol=1e-6) and math.isclose(*perimeters, rel_tol=1e-6)):
            raise ValueError(f"{device.name}: source and drain differ, {areas} um2, {perimeters} um")
        junctions[key] = (areas[0], perimeters[0])
    return junctions


# figures

def number(value, what):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(result):
        raise ValueError(f"{what} {value!r} is not finite")
    return result


def group_points(rows, temperatures):
    points = {}
    for row in rows:
        temperature = number(row.get("temperature_c"), "temperature")
        frequency = number(row.get("frequency_hz"), "frequency")
        if frequency <= 0:
            raise ValueError(f"frequency {frequency} Hz at {temperature} C is not positive")
        if temperature in points:
            raise ValueError(f"temperature {temperature} C given twice")
        points[temperature] = frequency
    missing = [temperature for temperature in temperatures if temperature not in points]
    if missing:
        raise ValueError(f"no frequency at {', '.join(f'{t:g}' for t in missing)} C")
    extra = sorted(set(points) - set(temperatures))
    if extra:
        raise ValueError(f"frequency at {', '.join(f'{t:g}' for t in extra)} C is not on the grid")
    return [(temperature, points[temperature]) for temperature in sorted(points)]


def tempco_steps(points):
    if len(points) < 2:
        raise ValueError("a tempco needs two temperatures")
    steps = []
    for (cold, low), (hot, high) in zip(points, points[1:]):
        middle = 0.5 * (low + high)
        steps.append({"middle_c": 0.5 * (cold + hot), "frequency_hz": middle,
                      "tempco": (high - low) / (middle * (hot - cold))})
    return steps


def resolution(frequency, tempco, enable_time, ratio=EXTRACTION_SLOW):
    if tempco == 0:
        return math.inf
    return 1.0 / (ratio * frequency * enable_time * abs(tempco))


def summarize(points, enable_time):
    steps = tempco_steps(points)
    tempcos = [step["tempco"] for step in steps]
    weakest = min(steps, key=lambda step: abs(step["tempco"]))

    # a sign change means the frequency turns over between two points, where one count spans
    # any temperature, so the worst resolution is unbounded whatever the grid points give
    if all(tempco > 0 for tempco in tempcos):
        sign = "+"
    elif all(tempco < 0 for tempco in tempcos):
        sign = "-"
    else:
        sign = "turns over"
    worst = max(resolution(step["frequency_hz"], step["tempco"], enable_time) for step in steps)
    return {
        "sign": sign,
        "tempco_weakest": weakest["tempco"],
        "weakest_step_c": weakest["middle_c"],
        "tempco_rd_min": min(tempcos),
        "tempco_nd_min": min(-tempco for tempco in tempcos),
        "tempco_rd_min_step_c": min(steps, key=lambda step: step["tempco"])["middle_c"],
        "tempco_nd_min_step_c": min(steps, key=lambda step: -step["tempco"])["middle_c"],
        "resolution_c": worst if sign != "turns over" else math.inf,
        "enable_time_min": max(resolution(step["frequency_hz"], step["tempco"], 1.0) / RESOLUTION_LIMIT
                               for step in steps) if sign != "turns over" else math.inf,
        "frequency_max_hz": max(frequency for _, frequency in points),
        "frequency_min_hz": min(frequency for _, frequency in points),
    }


SWEEP_ROWS = ("op_monotonic", "op_tempco", "low_sign", "op_resolution", "op_resolution_low", "op_energy",
              "prescaler_ceiling", "counter_width")


def row(name, figure, unit, limit, passes, where):
    return {"row": name, "figure": figure, "unit": unit, "limit": limit,
            "verdict": {True: "pass", False: "miss", None: ""}[passes], "where": where}


def judge(groups, power, mismatch, enable_time, power_low=None):
    """groups: summary per (corner, supply); power: ring power at ff, -55 C, 1.2 V;
    mismatch: tempcos of the samples per supply, or None where not run;
    power_low: the largest ring power at 0.9 V, for the window of a setting of its own"""
    missing = [(corner, supply) for corner in CORNERS for supply in SUPPLIES if (corner, supply) not in groups]
    if missing:
        raise ValueError(f"no sweep at {', '.join(f'{c} {s:g} V' for c, s in missing)}")

    def weakest(supply, key, pick):
        corner = pick(CORNERS, key=lambda corner: groups[(corner, supply)][key])
        return groups[(corner, supply)][key], corner

    high_nd, high_nd_corner = weakest(HIGH, "tempco_nd_min", min)
    low_rd, low_rd_corner = weakest(LOW, "tempco_rd_min", min)
    high_resolution, high_resolution_corner = weakest(HIGH, "resolution_c", max)
    low_resolution, low_resolution_corner = weakest(LOW, "resolution_c", max)
    fastest = max(group["frequency_max_hz"] for group in groups.values())
    energy = power * enable_time
    monotonic = all(groups[(corner, HIGH)]["sign"] == "-" for corner in CORNERS)
    rows = [
        row("op_monotonic", int(monotonic), "", "min 1", monotonic, f"{HIGH:g} V, tt ss ff"),
        row("op_tempco", high_nd * 100, "%/C", f"min {TEMPCO_LIMIT}", high_nd * 100 >= TEMPCO_LIMIT,
            f"{high_nd_corner}, {HIGH:g} V"),
        row("low_sign", low_rd * 100, "%/C", "min above 0", low_rd > 0, f"{low_rd_corner}, {LOW:g} V"),
        row("op_resolution", high_resolution, "C", f"max {RESOLUTION_LIMIT:g}",
            high_resolution <= RESOLUTION_LIMIT, f"{high_resolution_corner}, {HIGH:g} V"),
        row("op_resolution_low", low_resolution, "C", f"max {RESOLUTION_LIMIT:g}",
            low_resolution <= RESOLUTION_LIMIT, f"{low_resolution_corner}, {LOW:g} V"),
        row("op_energy", energy * 1e12, "pJ", f"max {RING_ENERGY_BUDGET * 1e12:g}",
            energy <= RING_ENERGY_BUDGET, f"ff, -55 C, {HIGH:g} V, row limit {ENERGY_LIMIT * 1e12:g} pJ"),
        row("prescaler_ceiling", fastest * EXTRACTION_FAST * 1e-9, "GHz", f"max {PRESCALER_CEILING * 1e-9:g}",
            fastest * EXTRACTION_FAST <= PRESCALER_CEILING, "fastest point, extracted"),
        row("counter_width", fastest * EXTRACTION_FAST * enable_time, "counts", f"below {COUNTER_LIMIT}",
            fastest * EXTRACTION_FAST * enable_time < COUNTER_LIMIT, "fastest point, extracted"),
    ]
    for supply, name, sign in ((LOW, "op_low_sign_mc", 1), (HIGH, "op_high_sign_mc", -1)):
        samples = None if mismatch is None else mismatch.get(supply)
        if not samples:
            rows.append(row(name, "", "%/C", "sign kept", None, "not run"))
            continue
        smallest = min(sign * tempco for tempco in samples)
        rows.append(row(name, sign * smallest * 100, "%/C", "sign kept", smallest > 0,
                        f"tt, {supply:g} V, {len(samples)} samples"))

    # the window each bound leaves
    rows += [
        row("enable_time_min_resolution", max(groups[(c, HIGH)]["enable_time_min"] for c in CORNERS) * 1e6,
            "us", "", None, f"{HIGH:g} V"),
        row("enable_time_min_resolution_low", max(groups[(c, LOW)]["enable_time_min"] for c in CORNERS) * 1e6,
            "us", "", None, f"{LOW:g} V"),
        row("enable_time_max_counter", COUNTER_LIMIT / (fastest * EXTRACTION_FAST) * 1e6, "us", "", None,
            "fastest point, extracted"),
        row("enable_time_max_energy", RING_ENERGY_BUDGET / power * 1e6, "us", "", None,
            f"ring budget {RING_ENERGY_BUDGET * 1e12:g} pJ"),
        row("enable_time", enable_time * 1e6, "us", "", None, "judged at"),
    ]
    if power_low is not None:
        fastest_low = max(groups[(corner, LOW)]["frequency_max_hz"] for corner in CORNERS)
        rows += [
            row("enable_time_max_counter_low", COUNTER_LIMIT / (fastest_low * EXTRACTION_FAST) * 1e6, "us", "",
                None, f"fastest point at {LOW:g} V, extracted"),
            row("enable_time_max_energy_low", RING_ENERGY_BUDGET / power_low * 1e6, "us", "", None,
                f"largest power at {LOW:g} V, ring budget {RING_ENERGY_BUDGET * 1e12:g} pJ"),
        ]
    return rows


# runs

def label_of(corner, supply):
    return f"{corner}_{supply:.2f}v"


def timing(period):
    return period / STEPS_PER_PERIOD, period * STOP_PERIODS


def point(ring, kind, corner, supply, temperature, values, label, block, result, seed="", first=True):
    return {
        "ring": ring, "kind": kind, "corner": corner, "supply_v": f"{supply:.2f}",
        "temperature_c": temperature, "seed": seed,
        "frequency_hz": f"{values[f'{label}_frequency']:.7e}", "power_w": f"{values[f'{label}_power']:.5e}",
        "step_s": f"{block[2]:.4g}", "stop_s": f"{block[3]:.4g}",
        "cpu_s": f"{result.cpu_seconds:.2f}" if first else "0.00", "run": str(result.folder.relative_to(ROOT)),
    }


class Batch:
    def __init__(self):
        self.jobs, self.keys = [], []

    def add(self, key, folder, deck, blocks, seed=1):
        self.jobs.append(Job(folder, deck, expected(blocks), seed))
        self.keys.append((key, blocks))

    def run(self):
        results = run_all(self.jobs, workers=WORKERS) if self.jobs else []
        return list(zip(self.keys, results))


def pilots(rings, recommended, ktd):
    batch = Batch()
    block = [("pilot", PILOT_TEMPERATURE, PILOT_STEP, PILOT_STOP, PILOT_RISES)]
    for ring in rings:
        supplies = SUPPLIES + (CROSSING_SUPPLIES if ring.name == recommended else ())
        for corner in CORNERS:
            for supply in supplies:
                batch.add((ring.name, corner, supply), RUNS / ring.name / "pilot" / label_of(corner, supply),
                          ring_deck(ring, corner, supply, block), block)
    if ktd:
        for corner in CORNERS:
            batch.add(("ktd", corner, HIGH), RUNS / "ktd" / "pilot" / label_of(corner, HIGH),
                      ktd_deck(corner, HIGH, block), block)
    periods, rows = {}, []
    for ((key, blocks), result) in batch.run():
        periods[key] = 1.0 / result.values["pilot_frequency"]
        rows.append(point(key[0], "pilot", key[1], key[2], PILOT_TEMPERATURE, result.values, "pilot",
                          blocks[0], result))
    return periods, rows


def sweep_block(label, temperature, period):
    return (label, temperature, *timing(period), RISES)


def main_batch(rings, recommended, parts, periods, junctions):
    batch = Batch()
    for ring in rings:
        for corner in CORNERS:
            for supply in SUPPLIES:
                period = periods[(ring.name, corner, supply)]
                for temperature in TEMPERATURES:
                    blocks = [sweep_block("ring", temperature, period)]
                    folder = RUNS / ring.name / "sweep" / label_of(corner, supply) / f"t{temperature}"
                    batch.add((ring.name, "sweep", corner, supply), folder,
                              ring_deck(ring, corner, supply, blocks), blocks)

        # both temperatures of a sample in one session, so that they see the same mismatch draw
        if "mismatch" in parts and ring.mismatch:
            for supply, cold, hot in MISMATCH_POINTS:
                period = periods[(ring.name, "tt", supply)]
                blocks = [sweep_block("cold", cold, period), sweep_block("hot", hot, period)]
                folder = RUNS / ring.name / "session" / label_of("tt", supply)
                batch.add((ring.name, "session", "tt", supply), folder,
                          ring_deck(ring, "tt", supply, blocks), blocks)
                for seed in MISMATCH_SEEDS:
                    folder = RUNS / ring.name / "mismatch" / label_of("tt", supply) / f"seed{seed}"
                    batch.add((ring.name, "mismatch", "tt", supply, seed), folder,
                              ring_deck(ring, MISMATCH_CORNER, supply, blocks), blocks, seed)

        if "extras" in parts and ring.name == recommended:
            for corner in CORNERS:
                for supply in CROSSING_SUPPLIES:
                    period = periods[(ring.name, corner, supply)]
                    blocks = [sweep_block("cold", TEMPERATURES[0], period),
                              sweep_block("hot", TEMPERATURES[-1], period)]
                    folder = RUNS / ring.name / "crossing" / label_of(corner, supply)
                    batch.add((ring.name, "crossing", corner, supply), folder,
                              ring_deck(ring, corner, supply, blocks), blocks)
            toggled = variant(ring)
            for supply in SUPPLIES:
                period = periods[(ring.name, "tt", supply)]
                for temperature in TEMPERATURES:
                    blocks = [sweep_block("ring", temperature, period)]
                    folder = RUNS / ring.name / "variant" / label_of("tt", supply) / f"t{temperature}"
                    batch.add((ring.name, "variant", "tt", supply), folder,
                              ring_deck(toggled, "tt", supply, blocks), blocks)
            for corner in CORNERS:
                for supply in SUPPLIES:
                    period = periods[(ring.name, corner, supply)]
                    for temperature in TEMPERATURES:
                        blocks = [sweep_block("ring", temperature, period)]
                        folder = RUNS / ring.name / "junction" / label_of(corner, supply) / f"t{temperature}"
                        batch.add((ring.name, "junction", corner, supply), folder,
                                  ring_deck(ring, corner, supply, blocks, junctions), blocks)
            bare = {key: NO_JUNCTION for key in junctions}
            for supply in SUPPLIES:
                blocks = [sweep_block("ring", PILOT_TEMPERATURE, periods[(ring.name, "tt", supply)])]
                folder = RUNS / ring.name / "no_junction" / label_of("tt", supply)
                batch.add((ring.name, "no_junction", "tt", supply), folder,
                          ring_deck(ring, "tt", supply, blocks, bare), blocks)

    if "ktd" in parts:
        for corner in CORNERS:
            period = periods[("ktd", corner, HIGH)]
            for temperature in TEMPERATURES:
                blocks = [sweep_block("ring", temperature, period)]
                folder = RUNS / "ktd" / "sweep" / label_of(corner, HIGH) / f"t{temperature}"
                batch.add(("ktd", "sweep", corner, HIGH), folder, ktd_deck(corner, HIGH, blocks), blocks)
    return batch.run()


def collect(outcomes):
    rows = []
    for (key, blocks), result in outcomes:
        ring, kind, corner, supply = key[:4]
        seed = key[4] if len(key) > 4 else ""
        for index, block in enumerate(blocks):
            rows.append(point(ring, kind, corner, supply, block[1], result.values, block[0], block, result,
                              seed, index == 0))

        # a two-temperature session must really have run at both temperatures
        if len(blocks) > 1:
            log = (result.folder / "ngspice.log").read_text(errors="replace")
            seen = analysis_temperatures(log)
            wanted = [float(block[1]) for block in blocks]
            if seen != wanted:
                raise RuntimeError(f"{result.folder}: analyses ran at {seen} C, not {wanted} C")
    return rows


def select(rows, ring, kind, corner=None, supply=None, seed=None):
    return [row for row in rows if row["ring"] == ring and row["kind"] == kind
            and (corner is None or row["corner"] == corner)
            and (supply is None or float(row["supply_v"]) == supply)
            and (seed is None or str(row["seed"]) == str(seed))]


def group_summaries(rows, ring, kind, enable_time, corners=CORNERS, supplies=SUPPLIES):
    return {(corner, supply): summarize(group_points(select(rows, ring, kind, corner, supply), TEMPERATURES),
                                        enable_time)
            for corner in corners for supply in supplies}


def power_at(rows, ring, kind, corner, supply, temperature):
    matches = [row for row in select(rows, ring, kind, corner, supply)
               if number(row["temperature_c"], "temperature") == temperature]
    if len(matches) != 1:
        raise ValueError(f"{ring} {kind}: {len(matches)} runs at {corner}, {supply:g} V, {temperature} C")
    return number(matches[0]["power_w"], "power")


def frequency_at(rows, ring, kind, corner, supply, temperature):
    matches = [row for row in select(rows, ring, kind, corner, supply)
               if number(row["temperature_c"], "temperature") == temperature]
    if len(matches) != 1:
        raise ValueError(f"{ring} {kind}: {len(matches)} runs at {corner}, {supply:g} V, {temperature} C")
    return number(matches[0]["frequency_hz"], "frequency")


def mismatch_tempcos(rows, ring):
    samples = {}
    for supply, cold, hot in MISMATCH_POINTS:
        tempcos = []
        for seed in MISMATCH_SEEDS:
            points = group_points(select(rows, ring, "mismatch", "tt", supply, seed), (cold, hot))
            tempcos.append(tempco_steps(points)[0]["tempco"])
        samples[supply] = tempcos
    return samples


def check_sessions(rows, ring):
    # a nominal two-temperature session must give the single-temperature sweep's frequencies
    for supply, cold, hot in MISMATCH_POINTS:
        for temperature in (cold, hot):
            session = frequency_at(rows, ring, "session", "tt", supply, temperature)
            sweep = frequency_at(rows, ring, "sweep", "tt", supply, temperature)
            if not math.isclose(session, sweep, rel_tol=1e-5):
                raise RuntimeError(f"{ring}: session at {supply:g} V, {temperature} C gave {session:.7e} Hz, "
                                   f"the sweep {sweep:.7e} Hz")


def fine_batch(ring, groups, periods):
    batch, plan = Batch(), {}
    for supply, key, step_key in ((LOW, "tempco_rd_min", "tempco_rd_min_step_c"),
                                  (HIGH, "tempco_nd_min", "tempco_nd_min_step_c")):
        corner = min(CORNERS, key=lambda corner: groups[(corner, supply)][key])
        middle = groups[(corner, supply)][step_key]
        span = TEMPERATURES[1] - TEMPERATURES[0]
        grid = tuple(range(int(middle - span / 2), int(middle + span / 2) + 1, FINE_STEP))
        plan[supply] = (corner, grid)
        for temperature in grid[1:-1]:
            blocks = [sweep_block("ring", temperature, periods[(ring.name, corner, supply)])]
            folder = RUNS / ring.name / "fine" / label_of(corner, supply) / f"t{temperature}"
            batch.add((ring.name, "fine", corner, supply), folder, ring_deck(ring, corner, supply, blocks), blocks)
    return plan, batch.run()


def crossing_supply(differences):
    """supply at which the hot and cold frequencies are equal, from (supply, relative difference) pairs"""
    differences = sorted(differences)
    crossings = []
    for (low, below), (high, above) in zip(differences, differences[1:]):
        if below == 0:
            crossings.append(low)
        elif below * above < 0:
            crossings.append(low + (high - low) * below / (below - above))
    if differences and differences[-1][1] == 0:
        crossings.append(differences[-1][0])
    if len(crossings) != 1:
        raise ValueError(f"{len(crossings)} crossings between {differences[0][0]:g} and {differences[-1][0]:g} V")
    return crossings[0]


def extras(rows, ring, groups, plan):
    figures = []

    # 5 C steps over the weakest 20 C of each setting
    for supply, (corner, grid) in plan.items():
        points = dict(group_points(select(rows, ring.name, "sweep", corner, supply), TEMPERATURES))
        for row_of_fine in select(rows, ring.name, "fine", corner, supply):
            points[number(row_of_fine["temperature_c"], "temperature")] = number(row_of_fine["frequency_hz"],
                                                                                  "frequency")
        fine = summarize([(temperature, points[temperature]) for temperature in grid], ring.enable_time)
        where = f"{corner}, {supply:g} V, {grid[0]} to {grid[-1]} C"
        if supply == LOW:
            figures.append(row("fine_low_tempco", fine["tempco_rd_min"] * 100, "%/C", "min above 0",
                               fine["tempco_rd_min"] > 0, where))
            figures.append(row("fine_low_resolution", fine["resolution_c"], "C", f"max {RESOLUTION_LIMIT:g}",
                               fine["resolution_c"] <= RESOLUTION_LIMIT, where))
        else:
            figures.append(row("fine_high_tempco", fine["tempco_nd_min"] * 100, "%/C", f"min {TEMPCO_LIMIT}",
                               fine["tempco_nd_min"] * 100 >= TEMPCO_LIMIT, where))
            figures.append(row("fine_high_resolution", fine["resolution_c"], "C", f"max {RESOLUTION_LIMIT:g}",
                               fine["resolution_c"] <= RESOLUTION_LIMIT, where))

    # crossing supply from the -55 C and 125 C frequencies
    cold, hot = TEMPERATURES[0], TEMPERATURES[-1]
    for corner in CORNERS:
        differences = []
        for supply in SUPPLIES:
            low = frequency_at(rows, ring.name, "sweep", corner, supply, cold)
            high = frequency_at(rows, ring.name, "sweep", corner, supply, hot)
            differences.append((supply, (high - low) / (0.5 * (high + low))))
        for supply in CROSSING_SUPPLIES:
            low = frequency_at(rows, ring.name, "crossing", corner, supply, cold)
            high = frequency_at(rows, ring.name, "crossing", corner, supply, hot)
            differences.append((supply, (high - low) / (0.5 * (high + low))))
        figures.append(row(f"crossing_supply_{corner}", crossing_supply(differences), "V", "", None,
                           f"{corner}, {cold} C and {hot} C"))

    # the same ring with the first stage with and without Enable
    toggled = group_summaries(rows, ring.name, "variant", ring.enable_time, ("tt",))
    prefix = "plain_ring" if ring.stages[0].enable else "enable_stage"
    for supply, key, sign in ((LOW, "tempco_rd_min", 1), (HIGH, "tempco_nd_min", -1)):
        figures.append(row(f"{prefix}_tempco_{supply:.1f}v", sign * toggled[("tt", supply)][key] * 100, "%/C", "",
                           None, f"tt, {supply:g} V, this ring {sign * groups[('tt', supply)][key] * 100:+.4f} %/C"))
        ratio = (frequency_at(rows, ring.name, "variant", "tt", supply, PILOT_TEMPERATURE)
                 / frequency_at(rows, ring.name, "sweep", "tt", supply, PILOT_TEMPERATURE))
        figures.append(row(f"{prefix}_frequency_ratio_{supply:.1f}v", ratio, "", "", None,
                           f"tt, {supply:g} V, {PILOT_TEMPERATURE} C, over this ring"))

    # junctions as the PCell draws them, and none at all
    drawn = group_summaries(rows, ring.name, "junction", ring.enable_time)
    ratios = [number(junction["frequency_hz"], "frequency")
              / frequency_at(rows, ring.name, "sweep", junction["corner"], float(junction["supply_v"]),
                             number(junction["temperature_c"], "temperature"))
              for junction in select(rows, ring.name, "junction")]
    figures.append(row("junction_frequency_ratio_min", min(ratios), "", "", None, "PCell over model default"))
    figures.append(row("junction_frequency_ratio_max", max(ratios), "", "", None, "PCell over model default"))
    figures += [dict(entry, row=f"junction_{entry['row']}")
                for entry in judge(drawn, power_at(rows, ring.name, "junction", "ff", HIGH, TEMPERATURES[0]),
                                   None, ring.enable_time) if entry["row"] in SWEEP_ROWS]
    for supply in SUPPLIES:
        ratio = (frequency_at(rows, ring.name, "sweep", "tt", supply, PILOT_TEMPERATURE)
                 / frequency_at(rows, ring.name, "no_junction", "tt", supply, PILOT_TEMPERATURE))
        figures.append(row(f"model_junction_frequency_ratio_{supply:.1f}v", ratio, "", "", None,
                           f"tt, {supply:g} V, {PILOT_TEMPERATURE} C, model default over no junctions"))
    return figures


def ktd_figures(rows, enable_time):
    groups = group_summaries(rows, "ktd", "sweep", enable_time, supplies=(HIGH,))
    power = power_at(rows, "ktd", "sweep", "ff", HIGH, TEMPERATURES[0])
    fastest = max(group["frequency_max_hz"] for group in groups.values())
    corner = min(CORNERS, key=lambda corner: groups[(corner, HIGH)]["tempco_nd_min"])
    worst = max(CORNERS, key=lambda corner: groups[(corner, HIGH)]["resolution_c"])
    return [
        row("ktd_tempco", groups[(corner, HIGH)]["tempco_nd_min"] * 100, "%/C", f"min {TEMPCO_LIMIT}",
            groups[(corner, HIGH)]["tempco_nd_min"] * 100 >= TEMPCO_LIMIT, f"{corner}, {HIGH:g} V"),
        row("ktd_resolution", groups[(worst, HIGH)]["resolution_c"], "C", f"max {RESOLUTION_LIMIT:g}",
            groups[(worst, HIGH)]["resolution_c"] <= RESOLUTION_LIMIT, f"{worst}, {HIGH:g} V"),
        row("ktd_energy", power * enable_time * 1e12, "pJ", f"max {ENERGY_LIMIT * 1e12:g}",
            power * enable_time <= ENERGY_LIMIT, f"ff, {TEMPERATURES[0]} C, {HIGH:g} V"),
        row("ktd_counter_width", fastest * EXTRACTION_FAST * enable_time, "counts", f"below {COUNTER_LIMIT}",
            fastest * EXTRACTION_FAST * enable_time < COUNTER_LIMIT, "fastest point, extracted"),
        row("ktd_enable_time_min_resolution", max(group["enable_time_min"] for group in groups.values()) * 1e6,
            "us", "", None, f"{HIGH:g} V"),
        row("ktd_enable_time_max_energy", ENERGY_LIMIT / power * 1e6, "us", "", None,
            f"row limit {ENERGY_LIMIT * 1e12:g} pJ"),
        row("ktd_enable_time_max_counter", COUNTER_LIMIT / (fastest * EXTRACTION_FAST) * 1e6, "us", "", None,
            "fastest point, extracted"),
    ]


def formatted(entry, ring):
    figure = entry["figure"]
    if isinstance(figure, float):
        figure = "unbounded" if math.isinf(figure) else f"{figure:.4g}"
    return {"ring": ring, **entry, "figure": figure}


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rings", nargs="+", choices=sorted(RINGS), default=sorted(RINGS))
    parser.add_argument("--parts", nargs="+", choices=PARTS, default=list(PARTS))
    arguments = parser.parse_args()
    rings = [RINGS[name] for name in arguments.rings]
    parts = set(arguments.parts)

    # a run on a subset writes under build, never over the committed tables
    complete = set(arguments.rings) == set(RINGS) and parts == set(PARTS)
    out = STUDY if complete else RUNS
    recommended = RECOMMENDED if "extras" in parts and RECOMMENDED in arguments.rings else None

    periods, rows = pilots(rings, recommended, "ktd" in parts)
    junctions = None
    if recommended:
        junctions = pcell_junctions(set().union(*(stage.devices() for stage in RINGS[recommended].stages)),
                                    RUNS / "pcell")
    rows += collect(main_batch(rings, recommended, parts, periods, junctions))

    summary = []
    for ring in rings:
        groups = group_summaries(rows, ring.name, "sweep", ring.enable_time)
        mismatch = None
        if "mismatch" in parts and ring.mismatch:
            check_sessions(rows, ring.name)
            mismatch = mismatch_tempcos(rows, ring.name)
        power = power_at(rows, ring.name, "sweep", "ff", HIGH, TEMPERATURES[0])
        power_low = max(number(entry["power_w"], "power") for entry in select(rows, ring.name, "sweep", supply=LOW))
        summary += [formatted(entry, ring.name)
                    for entry in judge(groups, power, mismatch, ring.enable_time, power_low)]
        for corner in CORNERS:
            for supply in SUPPLIES:
                group = groups[(corner, supply)]
                summary.append(formatted(row(
                    f"group_{corner}_{supply:.1f}v", group["tempco_weakest"] * 100, "%/C", "", None,
                    f"sign {group['sign']}, weakest step at {group['weakest_step_c']:g} C, "
                    f"resolution {group['resolution_c']:.3g} C, "
                    f"f {group['frequency_min_hz'] * 1e-6:.1f} to {group['frequency_max_hz'] * 1e-6:.1f} MHz"),
                    ring.name))
        if ring.name == recommended:
            plan, outcomes = fine_batch(ring, groups, periods)
            rows += collect(outcomes)
            summary += [formatted(entry, ring.name) for entry in extras(rows, ring, groups, plan)]
            junction_note = ", ".join(f"{kind} {width:g}/{length:g} um: as {area:.4g} um2, ps {perimeter:.4g} um"
                                      for (kind, width, length), (area, perimeter) in sorted(junctions.items()))
            summary.append(formatted(row("pcell_junctions", "", "", "", None, junction_note), ring.name))
    if "ktd" in parts:
        summary += [formatted(entry, "ktd") for entry in ktd_figures(rows, RINGS[RECOMMENDED].enable_time)]

    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "results.csv", rows)
    write_csv(out / "summary.csv", summary)
    for entry in summary:
        print(f"{entry['ring']:18} {entry['row']:34} {entry['figure']:>10} {entry['unit']:6} "
              f"{entry['limit']:12} {entry['verdict']:5} {entry['where']}")
    cpu = sum(float(entry["cpu_s"]) for entry in rows)
    print(f"{len({entry['run'] for entry in rows})} runs, {cpu:.0f} CPU s, tables in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
