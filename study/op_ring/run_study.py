import argparse
import csv
import math
import re
import string
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from maads.spice import Job, add_workers_option, run_all
from maads.subset import compare_row

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUNS = ROOT / "build" / "study" / "op_ring"
SUBSET_RUNS = RUNS / "subset"
RING_TEMPLATE = STUDY / "ring.sp.template"
MEASURE_TEMPLATE = STUDY / "measure.sp.template"
COUNT_TEMPLATE = STUDY / "count.sp.template"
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

PILOT_TEMPERATURE = 25
PILOT_STEP = 10e-12
PILOT_STOP = 80e-9
PILOT_RISES = (3, 8)
PILOT_BLOCKS = (("pilot", PILOT_TEMPERATURE, PILOT_STEP, PILOT_STOP, PILOT_RISES),)
STEPS_PER_PERIOD = 300
STOP_PERIODS = 24
RISES = (6, 16)

# extracted over schematic frequency of the KTD ring: the lowest ratio for resolution, the highest for speed
EXTRACTION_SLOW = 0.815
EXTRACTION_FAST = 0.848

TEMPCO_LIMIT = 0.05
# ss at 1.2 V on 5 C steps, so that three sigma of mismatch stays above TEMPCO_LIMIT
TEMPCO_TARGET = 0.054
RESOLUTION_LIMIT = 2.0
ENERGY_LIMIT = 150e-12
PRESCALER_CEILING = 1.8e9
KTD_COUNTER_LIMIT = 4095
# the plan's Enable window of each setting, one pulse for both sensors
ENABLE_TIME_HIGH = 3.0e-6
ENABLE_TIME_LOW = 5.0e-6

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
class Loads:
    """the component sensor's inputs on the ring, a stand-in until the sensor is designed"""
    tap: Stage = Stage()
    # The tap is the third stage's output, so that the counter-input gate opens three stage delays before the
    # first edge arrives. A tap at the enable stage's output leaves the gate no opening margin.
    tap_stage: int = 3
    gates: tuple = ()
    # gate loads only, or each gate load pair run as an inverter with its output open
    tied: bool = True

    def tap_node(self, size):
        if not 1 <= self.tap_stage <= size:
            raise ValueError(f"a ring of {size} stages has no stage {self.tap_stage} to tap")
        return f"n{self.tap_stage % size + 1}"

    def devices(self):
        return set().union(self.tap.devices(), TAP_NEXT.devices(), *(gate.devices() for gate in self.gates))


@dataclass(frozen=True)
class Plan:
    """the Enable window of each setting and the rows that bound it"""
    enable_time_low: float
    enable_time_high: float
    counter_limit: int
    energy_budget: float

    def enable_time(self, supply):
        times = {LOW: self.enable_time_low, HIGH: self.enable_time_high}
        if supply not in times:
            raise ValueError(f"no Enable window at {supply:g} V")
        return times[supply]


@dataclass(frozen=True)
class Ring:
    name: str
    attempt: int
    stages: tuple
    mismatch: bool
    about: str
    loads: Loads = None
    plan: Plan = None

    @property
    def size(self):
        return len(self.stages)

    def enable_time(self, supply):
        # every ring gets the recommended ring's count per stage delay, so that counts compare across N
        return self.plan.enable_time(supply) * self.size / RECOMMENDED_SIZE

    @property
    def windows(self):
        return {supply: self.enable_time(supply) for supply in SUPPLIES}

    def devices(self):
        devices = set().union(*(stage.devices() for stage in self.stages))
        return devices | self.loads.devices() if self.loads else devices


HEIGHTS = {1: "one", 2: "two", 3: "three"}


def size_label(microns):
    # hundredths of a micron, or thousandths where the size lies between two hundredths
    thousandths = round(microns * 1000)
    return f"{thousandths // 10:03d}" if thousandths % 10 == 0 else f"{thousandths:04d}"


def ring(attempt, count, mismatch=False, enable=False, loads=None, **sizes):
    stage = Stage(**sizes)
    name = (f"stack{stage.n_stack}{stage.p_stack}_wn{size_label(stage.wn)}_wp{size_label(stage.wp)}"
            f"_ln{size_label(stage.ln)}_lp{size_label(stage.lp)}_n{count}{'_enable' if enable else ''}")
    if stage.n_stack == stage.p_stack:
        stacks = f"{HEIGHTS[stage.n_stack]}-high stacks"
    else:
        stacks = f"{HEIGHTS[stage.n_stack]}-high NMOS and {HEIGHTS[stage.p_stack]}-high PMOS stacks"
    about = (f"{stacks}, Wn/Wp {stage.wn:.2f}/{stage.wp:.2f} um, Ln/Lp {stage.ln:.2f}/{stage.lp:.2f} um, "
             f"{count} stages{', the first an enable stage' if enable else ''}")
    if loads is not None:
        # a tap buffer with the ring's own stage first, or with a minimum inverter first
        own = loads.tap == replace(stage, enable=False)
        name += "_loaded_tapstack" if own else "_loaded"
        about += (f", three-inverter tap buffer on {loads.tap_node(count)} with "
                  f"{'the ring stage' if own else 'a minimum inverter'} first, "
                  f"enable latch and stopped-ring gate inputs on n1")
    first = replace(stage, enable=True) if enable else stage
    plan = PLAN_LOADED if loads is not None else PLAN_BARE
    return Ring(name, attempt, (first,) + (stage,) * (count - 1), mismatch, about, loads, plan)


RECOMMENDED_SIZE = 5

# Attempts 2 to 8 judge the ring alone against a 12-bit counter at 3.1 us. The ring pin also feeds the enable
# buffer, the latch and the tap, so the ring alone keeps a third of the 150 pJ row free.
PLAN_BARE = Plan(enable_time_low=3.1e-6, enable_time_high=3.1e-6, counter_limit=4095, energy_budget=100e-12)

# Attempt 9 judges the ring with the sensor's loads against a 13-bit counter, each setting in its own window.
# Each ring pin carries its ring and the loads' gate charge, and keeps LATCH_BUDGET of the 150 pJ row for the
# enable buffer and latch.
LATCH_BUDGET = 20e-12
PIN_BUDGET = ENERGY_LIMIT - LATCH_BUDGET
PLAN_LOADED = Plan(enable_time_low=ENABLE_TIME_LOW, enable_time_high=ENABLE_TIME_HIGH, counter_limit=8191,
                   energy_budget=PIN_BUDGET)

# the tap buffer's second and third inverters
TAP_NEXT = Stage(wn=0.30, wp=0.60)
TAP_INVERTERS = 3
ENABLE_LATCH_INPUT = Stage(wn=0.15, wp=0.30)
STOP_GATE_INPUT = Stage(wn=0.30, wp=0.30)
SENSOR_LOADS = Loads(gates=(ENABLE_LATCH_INPUT, STOP_GATE_INPUT))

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

    # five stages with Enable and the sensor's loads
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.23, lp=0.15),
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.20, lp=0.15),
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.23, lp=0.16),
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.20, lp=0.16),
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.23, lp=0.17),
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.20, wp=0.25, lp=0.16),
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.23, wp=0.25, lp=0.16),
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.23, wp=0.35, lp=0.16),
    ring(9, 5, enable=True, loads=replace(SENSOR_LOADS, tap=Stage(n_stack=2, p_stack=2, wn=0.23, wp=0.35, lp=0.16)),
         n_stack=2, p_stack=2, wn=0.23, wp=0.35, lp=0.16),
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=3, p_stack=2, wn=0.40, lp=0.15),

    # after mismatch at ff and 0.9 V: a wider PMOS, three stages, and three stages with a longer PMOS
    ring(9, 5, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.23, wp=0.40, lp=0.16),
    ring(9, 3, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.23, wp=0.35, lp=0.16),
    # schematic only, since the kit's PCell draws no finger off the 10 nm grid
    ring(9, 3, enable=True, loads=SENSOR_LOADS, n_stack=2, p_stack=2, wn=0.23, wp=0.35, lp=0.165),
)}
RECOMMENDED_BARE = "stack22_wn023_wp030_ln013_lp015_n5_enable"
RECOMMENDED = "stack22_wn023_wp035_ln013_lp016_n5_enable_loaded"
# the loaded rings run over the whole range in 5 C steps and with mismatch, in the order they were tried
CANDIDATES = ("stack22_wn023_wp035_ln013_lp016_n5_enable_loaded", "stack22_wn023_wp040_ln013_lp016_n5_enable_loaded",
              "stack22_wn023_wp035_ln013_lp016_n3_enable_loaded", "stack22_wn023_wp035_ln013_lp0165_n3_enable_loaded")

# the review's load finding, on the attempt 8 ring with the loads
LOAD_CHECK = "stack22_wn023_wp030_ln013_lp015_n5_enable_loaded"
LOAD_CHECK_POINT = ("ss", HIGH)
LOAD_CHECK_TEMPERATURES = (120, 125)

# mismatch of the loaded ring at the weakest 5 C step of each point, by tempco or, at ff and 0.9 V, by resolution
LOADED_MISMATCH = (("ss", HIGH, "tempco_nd_min_step_c"), ("ff", LOW, "resolution_step_c"),
                   ("tt", LOW, "tempco_rd_min_step_c"), ("tt", HIGH, "tempco_nd_min_step_c"))
# resolution of the samples at mean + 3 sigma: the row, the figures' label and the window bound it gives
MISMATCH_RESOLUTION = {("ss", HIGH): ("op_resolution_mc", "mc_resolution", "enable_time_min_resolution_mc"),
                       ("ff", LOW): ("op_resolution_low_mc", "mc_resolution_low", "enable_time_min_resolution_low_mc")}
FASTEST_POINT = ("ff", HIGH, TEMPERATURES[0])
# the summary row that the subset makes again, the group that gives this bare ring's op_tempco
SUBSET = ("stack22_wn025_wp030_ln013_lp015_n5", "ss", HIGH)
# The bounds of each setting's window, lower and upper. The KTD ring runs in both windows at its own 1.2 V, so
# its resolution bounds the 1.2 V window and its energy and counter bound the longer 0.9 V window.
WINDOW_BOUNDS = {
    HIGH: (("enable_time_min_resolution", "enable_time_min_resolution_mc", "ktd_enable_time_min_resolution"),
           ("enable_time_max_energy", "enable_time_max_counter", "enable_time_max_counter_mc")),
    LOW: (("enable_time_min_resolution_low", "enable_time_min_resolution_low_mc"),
          ("enable_time_max_energy_low", "enable_time_max_counter_low", "ktd_enable_time_max_energy",
           "ktd_enable_time_max_counter")),
}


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


def ring_netlist(ring, junctions=None, enable_node="vdd", supply=None):
    names = {}
    for stage in ring.stages:
        names.setdefault(stage, f"stage{len(names) + 1}")
    subcircuits = [stage_subcircuit(name, stage, junctions) for stage, name in names.items()]
    instances = []
    for index, stage in enumerate(ring.stages):
        following = f"n{index + 2}" if index + 1 < ring.size else "n1"
        enable = f" {enable_node}" if stage.enable else ""
        instances.append(f"x{index + 1} n{index + 1} {following} vdd vss{enable} {names[stage]}")
    if ring.loads:
        load_subcircuits, load_instances = load_netlist(ring.loads, ring.size, junctions, supply)
        subcircuits += load_subcircuits
        instances += [""] + load_instances
    return "\n\n".join(subcircuits), "\n".join(instances)


def load_netlist(loads, size, junctions, supply):
    if supply is None:
        raise ValueError("a ring with loads needs the supply of its counter pin")
    subcircuits = [stage_subcircuit("tapfirst", loads.tap, junctions),
                   stage_subcircuit("tapnext", TAP_NEXT, junctions)]

    # the tap buffer switches on the counter pin, so that the ring pin carries only its input's gate charge
    instances = [f"vcount vcount 0 {supply:g}"]
    nodes = [loads.tap_node(size)] + [f"tap{index}" for index in range(1, TAP_INVERTERS)] + ["tapout"]
    for index in range(TAP_INVERTERS):
        instances.append(f"xtap{index + 1} {nodes[index]} {nodes[index + 1]} vcount vss "
                         f"{'tapfirst' if index == 0 else 'tapnext'}")

    # gate loads on the loop input node, their other terminals on a rail or on an open output
    for index, gate in enumerate(loads.gates):
        output = f"gate{index + 1}"
        for kind, width, length, rail in (("nmos", gate.wn, gate.ln, "vss"), ("pmos", gate.wp, gate.lp, "vdd")):
            drain = rail if loads.tied else output
            instances.append(f"x{output}{kind[0]} {drain} n1 {rail} {rail} sg13_lv_{kind} w={width}u l={length}u "
                             f"ng=1{diffusion(kind, width, length, junctions)}")
    return subcircuits, instances


def nodeset(nodes, supply):
    # Guess alternating levels, because the stacked ring's operating point at ss and -55 C fails from 0 V.
    return ".nodeset " + " ".join(f"v({node})={0 if index % 2 else supply:g}" for index, node in enumerate(nodes))


def measurement(label, temperature, supply, step, stop, rises, loaded=False):
    templates = [MEASURE_TEMPLATE] + ([COUNT_TEMPLATE] if loaded else [])
    return "\n".join(string.Template(template.read_text()).substitute(
        label=label, temperature=temperature, supply=f"{supply:g}", half=f"{supply / 2:g}",
        step=f"{step:.4g}", stop=f"{stop:.4g}", rise_first=rises[0], rise_last=rises[1],
        periods=rises[1] - rises[0]) for template in templates)


def ring_deck(ring, corner, supply, blocks, junctions=None):
    subcircuits, instances = ring_netlist(ring, junctions, supply=supply)
    return string.Template(RING_TEMPLATE.read_text()).substitute(
        title=f"{ring.name}, {ring.about}", corner=f"mos_{corner}", supply=f"{supply:g}",
        temperature=blocks[0][1], subcircuits=subcircuits, instances=instances,
        nodeset=nodeset([f"n{index}" for index in range(2, ring.size + 1)], supply),
        measurements="\n".join(measurement(label, temperature, supply, step, stop, rises, ring.loads is not None)
                               for label, temperature, step, stop, rises in blocks))


def ktd_deck(corner, supply, blocks):
    return string.Template(KTD_TEMPLATE.read_text()).substitute(
        corner=f"mos_{corner}", supply=f"{supply:g}", temperature=blocks[0][1], netlist=KTD_NETLIST,
        nodeset=nodeset(["xktd.n1", "xktd.n2", "xktd.n3", "xktd.n4", "lead", "xktd.n6"], supply),
        measurements="\n".join(measurement(label, temperature, supply, step, stop, rises)
                               for label, temperature, step, stop, rises in blocks))


def expected(blocks, loaded=False):
    names = ("frequency", "power", "count_power") if loaded else ("frequency", "power")
    return tuple(f"{block[0]}_{name}" for block in blocks for name in names)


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
        "resolution_step_c": max(steps, key=lambda step: resolution(step["frequency_hz"], step["tempco"], 1.0))[
            "middle_c"],
        "enable_time_min": max(resolution(step["frequency_hz"], step["tempco"], 1.0) / RESOLUTION_LIMIT
                               for step in steps) if sign != "turns over" else math.inf,
        "frequency_max_hz": max(frequency for _, frequency in points),
        "frequency_min_hz": min(frequency for _, frequency in points),
    }


SWEEP_ROWS = ("op_monotonic", "op_tempco", "low_sign", "op_resolution", "op_resolution_low", "op_energy",
              "op_energy_low", "prescaler_ceiling", "counter_width", "counter_width_low")


def row(name, figure, unit, limit, passes, where):
    return {"row": name, "figure": figure, "unit": unit, "limit": limit,
            "verdict": {True: "pass", False: "miss", None: ""}[passes], "where": where}


def window_at(windows, supply):
    if supply not in windows:
        raise ValueError(f"no Enable window at {supply:g} V")
    return windows[supply]


def judge(groups, power, power_low, mismatch, windows, plan=PLAN_BARE, fine=None):
    """groups: summary per (corner, supply), resolution at the window of its setting;
    power: ring pin power at ff, -55 C, 1.2 V; power_low: the largest ring pin power at 0.9 V;
    mismatch: tempcos of the samples per supply, or None where not run;
    windows: T_EN per supply; plan: the counter and energy bounds;
    fine: summaries of 5 C steps per (corner, supply), or None"""
    missing = [(corner, supply) for corner in CORNERS for supply in SUPPLIES if (corner, supply) not in groups]
    if missing:
        raise ValueError(f"no sweep at {', '.join(f'{c} {s:g} V' for c, s in missing)}")
    enable_high, enable_low = window_at(windows, HIGH), window_at(windows, LOW)
    for what, value in (("ring pin power", power), (f"ring pin power at {LOW:g} V", power_low)):
        if number(value, what) <= 0:
            raise ValueError(f"{what} {value!r} is not positive")
    loaded = plan is not PLAN_BARE

    def weakest(summaries, supply, key, pick):
        keys = [entry for entry in summaries if entry[1] == supply]
        if not keys:
            raise ValueError(f"no 5 C steps at {supply:g} V")
        chosen = pick(keys, key=lambda entry: summaries[entry][key])
        return summaries[chosen][key], chosen[0]

    high_nd, high_nd_corner = weakest(groups, HIGH, "tempco_nd_min", min)
    low_rd, low_rd_corner = weakest(groups, LOW, "tempco_rd_min", min)
    high_resolution, high_resolution_corner = weakest(groups, HIGH, "resolution_c", max)
    low_resolution, low_resolution_corner = weakest(groups, LOW, "resolution_c", max)
    fastest_high, fastest_high_corner = weakest(groups, HIGH, "frequency_max_hz", max)
    fastest_low, fastest_low_corner = weakest(groups, LOW, "frequency_max_hz", max)
    fastest = max(fastest_high, fastest_low)
    energy, energy_low = power * enable_high, power_low * enable_low
    count, count_low = (fastest_high * EXTRACTION_FAST * enable_high, fastest_low * EXTRACTION_FAST * enable_low)
    monotonic = all(groups[(corner, HIGH)]["sign"] == "-" for corner in CORNERS)
    if fine is not None:
        monotonic = monotonic and all(summary["sign"] == "-" for (_, supply), summary in fine.items()
                                      if supply == HIGH)
    if loaded:
        pin = (f"ring pin, row limit {ENERGY_LIMIT * 1e12:g} pJ less "
               f"{(ENERGY_LIMIT - plan.energy_budget) * 1e12:g} pJ for the enable buffer and latch")
        budget_where = f"ring pin budget {plan.energy_budget * 1e12:g} pJ"
    else:
        pin = f"row limit {ENERGY_LIMIT * 1e12:g} pJ"
        budget_where = f"ring budget {plan.energy_budget * 1e12:g} pJ"
    rows = [
        row("op_monotonic", int(monotonic), "", "min 1", monotonic, f"{HIGH:g} V, tt ss ff"),
        row("op_tempco", high_nd * 100, "%/C", f"min {TEMPCO_LIMIT}", high_nd * 100 >= TEMPCO_LIMIT,
            f"{high_nd_corner}, {HIGH:g} V"),
        row("low_sign", low_rd * 100, "%/C", "min above 0", low_rd > 0, f"{low_rd_corner}, {LOW:g} V"),
        row("op_resolution", high_resolution, "C", f"max {RESOLUTION_LIMIT:g}",
            high_resolution <= RESOLUTION_LIMIT, f"{high_resolution_corner}, {HIGH:g} V"),
        row("op_resolution_low", low_resolution, "C", f"max {RESOLUTION_LIMIT:g}",
            low_resolution <= RESOLUTION_LIMIT, f"{low_resolution_corner}, {LOW:g} V"),
        row("op_energy", energy * 1e12, "pJ", f"max {plan.energy_budget * 1e12:g}",
            energy <= plan.energy_budget, f"ff, -55 C, {HIGH:g} V, {pin}"),
        row("op_energy_low", energy_low * 1e12, "pJ", f"max {plan.energy_budget * 1e12:g}",
            energy_low <= plan.energy_budget, f"largest at {LOW:g} V, {pin}"),
        row("prescaler_ceiling", fastest * EXTRACTION_FAST * 1e-9, "GHz", f"max {PRESCALER_CEILING * 1e-9:g}",
            fastest * EXTRACTION_FAST <= PRESCALER_CEILING, "fastest point, extracted"),
        row("counter_width", count, "counts", f"below {plan.counter_limit}", count < plan.counter_limit,
            f"{fastest_high_corner}, {HIGH:g} V, fastest point, extracted"),
        row("counter_width_low", count_low, "counts", f"below {plan.counter_limit}", count_low < plan.counter_limit,
            f"{fastest_low_corner}, {LOW:g} V, fastest point, extracted"),
    ]

    # the same rows on 5 C steps, and the tempco that leaves room for three sigma of mismatch
    if fine is not None:
        fine_nd, fine_nd_corner = weakest(fine, HIGH, "tempco_nd_min", min)
        fine_rd, fine_rd_corner = weakest(fine, LOW, "tempco_rd_min", min)
        fine_high, fine_high_corner = weakest(fine, HIGH, "resolution_c", max)
        fine_low, fine_low_corner = weakest(fine, LOW, "resolution_c", max)
        rows += [
            row("op_tempco_fine", fine_nd * 100, "%/C", f"min {TEMPCO_LIMIT}", fine_nd * 100 >= TEMPCO_LIMIT,
                f"{fine_nd_corner}, {HIGH:g} V, 5 C steps"),
            row("op_tempco_target", fine_nd * 100, "%/C", f"min {TEMPCO_TARGET}", fine_nd * 100 >= TEMPCO_TARGET,
                f"{fine_nd_corner}, {HIGH:g} V, 5 C steps"),
            row("low_sign_fine", fine_rd * 100, "%/C", "min above 0", fine_rd > 0,
                f"{fine_rd_corner}, {LOW:g} V, 5 C steps"),
            row("op_resolution_fine", fine_high, "C", f"max {RESOLUTION_LIMIT:g}", fine_high <= RESOLUTION_LIMIT,
                f"{fine_high_corner}, {HIGH:g} V, 5 C steps"),
            row("op_resolution_low_fine", fine_low, "C", f"max {RESOLUTION_LIMIT:g}", fine_low <= RESOLUTION_LIMIT,
                f"{fine_low_corner}, {LOW:g} V, 5 C steps"),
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
    summaries = [groups] + ([fine] if fine is not None else [])
    rows += [
        row("enable_time_min_resolution", max(summary["enable_time_min"] for entries in summaries
                                              for (_, supply), summary in entries.items() if supply == HIGH) * 1e6,
            "us", "", None, f"{HIGH:g} V"),
        row("enable_time_min_resolution_low", max(summary["enable_time_min"] for entries in summaries
                                                  for (_, supply), summary in entries.items() if supply == LOW) * 1e6,
            "us", "", None, f"{LOW:g} V"),
        row("enable_time_max_counter", plan.counter_limit / (fastest_high * EXTRACTION_FAST) * 1e6, "us", "", None,
            f"fastest point at {HIGH:g} V, extracted"),
        row("enable_time_max_energy", plan.energy_budget / power * 1e6, "us", "", None,
            f"ff, -55 C, {HIGH:g} V, {budget_where}"),
        row("enable_time_max_counter_low", plan.counter_limit / (fastest_low * EXTRACTION_FAST) * 1e6, "us", "",
            None, f"fastest point at {LOW:g} V, extracted"),
        row("enable_time_max_energy_low", plan.energy_budget / power_low * 1e6, "us", "", None,
            f"largest power at {LOW:g} V, {budget_where}"),
        row("enable_time_high", enable_high * 1e6, "us", "", None, f"judged at, {HIGH:g} V"),
        row("enable_time_low", enable_low * 1e6, "us", "", None, f"judged at, {LOW:g} V"),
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
        "count_power_w": f"{values[f'{label}_count_power']:.5e}" if f"{label}_count_power" in values else "",
        "step_s": f"{block[2]:.4g}", "stop_s": f"{block[3]:.4g}",
        "cpu_s": f"{result.cpu_seconds:.2f}" if first else "0.00", "run": str(result.folder.relative_to(ROOT)),
    }


class Batch:
    def __init__(self, workers):
        self.workers = workers
        self.jobs, self.keys = [], []

    def add(self, key, folder, deck, blocks, seed=1, loaded=False):
        self.jobs.append(Job(folder, deck, expected(blocks, loaded), seed))
        self.keys.append((key, blocks))

    def add_ring(self, key, folder, ring, corner, supply, blocks, junctions=None, seed=1):
        self.add(key, folder, ring_deck(ring, corner, supply, blocks, junctions), blocks, seed,
                 ring.loads is not None)

    def run(self):
        results = run_all(self.jobs, workers=self.workers) if self.jobs else []
        return list(zip(self.keys, results))


def add_pilot(batch, ring, corner, supply, runs=RUNS):
    batch.add_ring((ring.name, corner, supply), runs / ring.name / "pilot" / label_of(corner, supply),
                   ring, corner, supply, PILOT_BLOCKS)


def pilots(rings, extended, ktd, workers):
    batch = Batch(workers)
    for ring in rings:
        supplies = SUPPLIES + (CROSSING_SUPPLIES if ring.name in extended else ())
        for corner in CORNERS:
            for supply in supplies:
                add_pilot(batch, ring, corner, supply)
    if ktd:
        for corner in CORNERS:
            batch.add(("ktd", corner, HIGH), RUNS / "ktd" / "pilot" / label_of(corner, HIGH),
                      ktd_deck(corner, HIGH, PILOT_BLOCKS), PILOT_BLOCKS)
    return pilot_rows(batch.run())


def pilot_rows(outcomes):
    periods, rows = {}, []
    for ((key, blocks), result) in outcomes:
        periods[key] = 1.0 / result.values["pilot_frequency"]
        rows.append(point(key[0], "pilot", key[1], key[2], PILOT_TEMPERATURE, result.values, "pilot",
                          blocks[0], result))
    return periods, rows


def sweep_block(label, temperature, period):
    return (label, temperature, *timing(period), RISES)


def load_check_rings():
    """the attempt 8 ring bare, with the tap buffer alone, with every load, and with the gate loads as inverters"""
    loaded = RINGS[LOAD_CHECK]
    return {"bare": RINGS[RECOMMENDED_BARE], "tap": replace(loaded, loads=Loads()), "tied": loaded,
            "inverters": replace(loaded, loads=replace(loaded.loads, tied=False))}


def add_sweep(batch, ring, corner, supply, period, runs=RUNS):
    for temperature in TEMPERATURES:
        blocks = [sweep_block("ring", temperature, period)]
        folder = runs / ring.name / "sweep" / label_of(corner, supply) / f"t{temperature}"
        batch.add_ring((ring.name, "sweep", corner, supply), folder, ring, corner, supply, blocks)


def main_batch(rings, extended, parts, periods, junctions, workers):
    batch = Batch(workers)
    names = {ring.name for ring in rings}
    for ring in rings:
        for corner in CORNERS:
            for supply in SUPPLIES:
                add_sweep(batch, ring, corner, supply, periods[(ring.name, corner, supply)])

        # both temperatures of a sample in one session, so that they see the same mismatch draw
        if "mismatch" in parts and ring.mismatch:
            for supply, cold, hot in MISMATCH_POINTS:
                period = periods[(ring.name, "tt", supply)]
                blocks = [sweep_block("cold", cold, period), sweep_block("hot", hot, period)]
                folder = RUNS / ring.name / "session" / label_of("tt", supply)
                batch.add_ring((ring.name, "session", "tt", supply), folder, ring, "tt", supply, blocks)
                for seed in MISMATCH_SEEDS:
                    folder = RUNS / ring.name / "mismatch" / label_of("tt", supply) / f"seed{seed}"
                    batch.add_ring((ring.name, "mismatch", "tt", supply, seed), folder, ring, MISMATCH_CORNER,
                                   supply, blocks, seed=seed)

        if ring.name in extended:
            for corner in CORNERS:
                for supply in CROSSING_SUPPLIES:
                    period = periods[(ring.name, corner, supply)]
                    blocks = [sweep_block("cold", TEMPERATURES[0], period),
                              sweep_block("hot", TEMPERATURES[-1], period)]
                    folder = RUNS / ring.name / "crossing" / label_of(corner, supply)
                    batch.add_ring((ring.name, "crossing", corner, supply), folder, ring, corner, supply, blocks)
            for corner in CORNERS:
                for supply in SUPPLIES:
                    period = periods[(ring.name, corner, supply)]
                    for temperature in TEMPERATURES:
                        blocks = [sweep_block("ring", temperature, period)]
                        folder = RUNS / ring.name / "junction" / label_of(corner, supply) / f"t{temperature}"
                        batch.add_ring((ring.name, "junction", corner, supply), folder, ring, corner, supply, blocks,
                                       junctions[ring.name])

        if ring.name in extended and ring.loads is None:
            toggled = variant(ring)
            for supply in SUPPLIES:
                period = periods[(ring.name, "tt", supply)]
                for temperature in TEMPERATURES:
                    blocks = [sweep_block("ring", temperature, period)]
                    folder = RUNS / ring.name / "variant" / label_of("tt", supply) / f"t{temperature}"
                    batch.add_ring((ring.name, "variant", "tt", supply), folder, toggled, "tt", supply, blocks)
            bare = {key: NO_JUNCTION for key in junctions[ring.name]}
            for supply in SUPPLIES:
                blocks = [sweep_block("ring", PILOT_TEMPERATURE, periods[(ring.name, "tt", supply)])]
                folder = RUNS / ring.name / "no_junction" / label_of("tt", supply)
                batch.add_ring((ring.name, "no_junction", "tt", supply), folder, ring, "tt", supply, blocks, bare)

    # the review's load finding at ss, 1.2 V and the hot end, on the attempt 8 ring
    if "extras" in parts and {RECOMMENDED_BARE, LOAD_CHECK} <= names:
        corner, supply = LOAD_CHECK_POINT
        for label, checked in load_check_rings().items():
            period = periods[(RECOMMENDED_BARE if label == "bare" else LOAD_CHECK, corner, supply)]
            for temperature in LOAD_CHECK_TEMPERATURES:
                blocks = [sweep_block("ring", temperature, period)]
                folder = RUNS / LOAD_CHECK / "load_check" / label / f"t{temperature}"
                batch.add_ring((LOAD_CHECK, f"load_{label}", corner, supply), folder, checked, corner, supply, blocks)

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
    kinds = (kind,) if isinstance(kind, str) else kind
    return [row for row in rows if row["ring"] == ring and row["kind"] in kinds
            and (corner is None or row["corner"] == corner)
            and (supply is None or float(row["supply_v"]) == supply)
            and (seed is None or str(row["seed"]) == str(seed))]


def group_summaries(rows, ring, kind, windows, corners=CORNERS, supplies=SUPPLIES):
    """summary per (corner, supply), with resolution at the window of that supply"""
    return {(corner, supply): summarize(group_points(select(rows, ring, kind, corner, supply), TEMPERATURES),
                                        window_at(windows, supply))
            for corner in corners for supply in supplies}


def largest_power(rows, ring, kind, supply, column="power_w"):
    """the largest power of a supply and the row that gives it"""
    matches = select(rows, ring, kind, supply=supply)
    if not matches:
        raise ValueError(f"{ring} {kind}: no runs at {supply:g} V")
    largest = max(matches, key=lambda entry: number(entry[column], "power"))
    return number(largest[column], "power"), largest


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


def check_sessions(rows, ring, points=None):
    # a nominal two-temperature session must give the single-temperature runs' frequencies
    for corner, supply, cold, hot in points or [("tt", supply, cold, hot) for supply, cold, hot in MISMATCH_POINTS]:
        for temperature in (cold, hot):
            session = frequency_at(rows, ring, "session", corner, supply, temperature)
            single = frequency_at(rows, ring, ("sweep", "fine"), corner, supply, temperature)
            if not math.isclose(session, single, rel_tol=1e-5):
                raise RuntimeError(f"{ring}: session at {corner}, {supply:g} V, {temperature} C gave "
                                   f"{session:.7e} Hz, the single run {single:.7e} Hz")


# 5 C steps

def fine_plan(ring, groups, full):
    """5 C grid per (corner, supply) over the weakest 20 C step, or over the whole range where full"""
    if full:
        grid = tuple(range(TEMPERATURES[0], TEMPERATURES[-1] + 1, FINE_STEP))
        return {(corner, supply): grid for corner in CORNERS for supply in SUPPLIES}
    plan = {}
    span = TEMPERATURES[1] - TEMPERATURES[0]
    for supply, key, step_key in ((LOW, "tempco_rd_min", "tempco_rd_min_step_c"),
                                  (HIGH, "tempco_nd_min", "tempco_nd_min_step_c")):
        # a bare ring at its weakest corner per setting, a loaded ring at every corner
        corners = CORNERS if ring.loads else [min(CORNERS, key=lambda corner: groups[(corner, supply)][key])]
        for corner in corners:
            middle = groups[(corner, supply)][step_key]
            plan[(corner, supply)] = tuple(range(int(middle - span / 2), int(middle + span / 2) + 1, FINE_STEP))
    return plan


def fine_batch(plans, periods, workers):
    batch = Batch(workers)
    for ring, plan in plans:
        for (corner, supply), grid in plan.items():
            for temperature in grid:
                if temperature in TEMPERATURES:
                    continue
                blocks = [sweep_block("ring", temperature, periods[(ring.name, corner, supply)])]
                folder = RUNS / ring.name / "fine" / label_of(corner, supply) / f"t{temperature}"
                batch.add_ring((ring.name, "fine", corner, supply), folder, ring, corner, supply, blocks)
    return batch.run()


def fine_summaries(rows, ring, plan):
    summaries = {}
    for (corner, supply), grid in plan.items():
        points = dict(group_points(select(rows, ring.name, "sweep", corner, supply), TEMPERATURES))
        for entry in select(rows, ring.name, "fine", corner, supply):
            points[number(entry["temperature_c"], "temperature")] = number(entry["frequency_hz"], "frequency")
        missing = [temperature for temperature in grid if temperature not in points]
        if missing:
            raise ValueError(f"{ring.name}: no frequency at {corner}, {supply:g} V, "
                             f"{', '.join(f'{t:g}' for t in missing)} C")
        summaries[(corner, supply)] = summarize([(temperature, points[temperature]) for temperature in grid],
                                                ring.enable_time(supply))
    return summaries


# mismatch at ss, ff and tt with the loads in place

def mismatch_points(fine):
    """(corner, supply, cold, hot) of the weakest 5 C step of each point that the loaded ring's mismatch runs take"""
    points = []
    for corner, supply, key in LOADED_MISMATCH:
        summary = fine[(corner, supply)]
        middle = summary[key]
        points.append((corner, supply, int(middle - FINE_STEP / 2), int(middle + FINE_STEP / 2)))
    return points


def mismatch_batch(ring, points, periods, workers):
    batch = Batch(workers)
    for corner, supply, cold, hot in points:
        period = periods[(ring.name, corner, supply)]
        blocks = [sweep_block("cold", cold, period), sweep_block("hot", hot, period)]
        folder = RUNS / ring.name / "session" / label_of(corner, supply)
        batch.add_ring((ring.name, "session", corner, supply), folder, ring, corner, supply, blocks)
        for seed in MISMATCH_SEEDS:
            folder = RUNS / ring.name / "mismatch" / label_of(corner, supply) / f"seed{seed}"
            batch.add_ring((ring.name, "mismatch", corner, supply, seed), folder, ring, f"{corner}_mismatch", supply,
                           blocks, seed=seed)

    # the fastest point, for the counter
    corner, supply, temperature = FASTEST_POINT
    blocks = [sweep_block("ring", temperature, periods[(ring.name, corner, supply)])]
    for seed in MISMATCH_SEEDS:
        folder = RUNS / ring.name / "mismatch_fastest" / label_of(corner, supply) / f"seed{seed}"
        batch.add_ring((ring.name, "mismatch_fastest", corner, supply, seed), folder, ring, f"{corner}_mismatch",
                       supply, blocks, seed=seed)
    return batch.run()


def spread(values):
    if len(values) < 2:
        raise ValueError(f"a spread needs two samples, not {len(values)}")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sample_steps(rows, ring, corner, supply, cold, hot):
    steps = []
    for seed in MISMATCH_SEEDS:
        points = group_points(select(rows, ring, "mismatch", corner, supply, seed), (cold, hot))
        steps.append(tempco_steps(points)[0])
    return steps


def mismatch_figures(rows, ring, points):
    """mean, sigma and smallest tempco per point, resolution at mean + 3 sigma at ss, 1.2 V and at ff, 0.9 V, each
    at the window of its setting, and the fastest count; returns the rows and the tt tempcos per supply for the
    sign rows"""
    figures, signs = [], {}
    for corner, supply, cold, hot in points:
        steps = sample_steps(rows, ring.name, corner, supply, cold, hot)
        sign = 1 if supply == LOW else -1
        magnitudes = [sign * step["tempco"] * 100 for step in steps]
        mean, sigma = spread(magnitudes)
        nominal = tempco_steps(group_points(select(rows, ring.name, "session", corner, supply), (cold, hot)))[0]
        label = f"mc_{corner}_{supply:.1f}v"
        where = f"{corner}, {supply:g} V, {cold} to {hot} C, {len(steps)} samples"
        figures += [
            row(f"{label}_nominal", sign * nominal["tempco"] * 100, "%/C", "", None, where),
            row(f"{label}_mean", mean, "%/C", "", None, where),
            row(f"{label}_sigma", sigma, "%/C", "", None, where),
            row(f"{label}_smallest", min(magnitudes), "%/C", "sign kept", min(magnitudes) > 0,
                f"{where}, {sum(1 for value in magnitudes if value < TEMPCO_LIMIT)} below {TEMPCO_LIMIT} %/C"
                if supply == HIGH else where),
        ]
        if (corner, supply) == ("ss", HIGH):
            figures.append(row("op_tempco_mc", mean - 3 * sigma, "%/C", f"min {TEMPCO_LIMIT}",
                               mean - 3 * sigma >= TEMPCO_LIMIT, f"{where}, mean less 3 sigma"))
        if corner == "tt":
            signs[supply] = [step["tempco"] for step in steps]
        if (corner, supply) in MISMATCH_RESOLUTION:
            name, label, bound = MISMATCH_RESOLUTION[(corner, supply)]
            enable_time = ring.enable_time(supply)
            resolutions = [resolution(step["frequency_hz"], step["tempco"], enable_time) for step in steps]
            mean, sigma = spread(resolutions)
            worst = mean + 3 * sigma
            at = f"{where}, T_EN {enable_time * 1e6:.4g} us"
            figures += [
                row(f"{label}_mean", mean, "C", "", None, at),
                row(f"{label}_sigma", sigma, "C", "", None, at),
                row(f"{label}_largest", max(resolutions), "C", "", None, at),
                row(name, worst, "C", f"max {RESOLUTION_LIMIT:g}", worst <= RESOLUTION_LIMIT, f"{at}, mean + 3 sigma"),
                row(bound, enable_time * worst / RESOLUTION_LIMIT * 1e6, "us", "", None, f"{where}, mean + 3 sigma"),
            ]

    # the fastest sample counts the most
    corner, supply, temperature = FASTEST_POINT
    frequencies = [number(entry["frequency_hz"], "frequency")
                   for entry in select(rows, ring.name, "mismatch_fastest", corner, supply)]
    if len(frequencies) != len(MISMATCH_SEEDS):
        raise ValueError(f"{ring.name}: {len(frequencies)} samples at the fastest point, not {len(MISMATCH_SEEDS)}")
    fastest = max(frequencies)
    enable_time = ring.enable_time(supply)
    where = f"{corner}, {temperature} C, {supply:g} V, {len(frequencies)} samples, extracted"
    figures += [
        row("counter_width_mc", fastest * EXTRACTION_FAST * enable_time, "counts", f"below {ring.plan.counter_limit}",
            fastest * EXTRACTION_FAST * enable_time < ring.plan.counter_limit, where),
        row("enable_time_max_counter_mc", ring.plan.counter_limit / (fastest * EXTRACTION_FAST) * 1e6, "us", "",
            None, where),
    ]
    return figures, signs


def window(entries, windows):
    """the Enable window of each setting that its bounds leave, from the rows that give them, and whether that
    setting's T_EN lies inside"""
    wanted = {name for lower, upper in WINDOW_BOUNDS.values() for name in lower + upper}
    figures = {}
    for entry in entries:
        name = entry["row"]
        if name not in wanted:
            continue
        if name in figures:
            raise ValueError(f"bound {name} given twice")
        figure = entry["figure"]
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or math.isnan(figure):
            raise ValueError(f"bound {name} {figure!r} is not a number")
        figures[name] = figure
    rows = []
    for supply, (lower, upper) in WINDOW_BOUNDS.items():
        missing = [name for name in lower + upper if name not in figures]
        if missing:
            raise ValueError(f"the {supply:g} V window has no {', '.join(missing)}")
        low = max(lower, key=lambda name: figures[name])
        high = min(upper, key=lambda name: figures[name])
        enable_time = window_at(windows, supply) * 1e6
        inside = figures[low] <= enable_time <= figures[high]
        suffix = "_low" if supply == LOW else ""
        rows += [row(f"enable_window_min{suffix}", figures[low], "us", "", None, f"{supply:g} V, {low}"),
                 row(f"enable_window_max{suffix}", figures[high], "us", "", None, f"{supply:g} V, {high}"),
                 row(f"enable_time_in_window{suffix}", enable_time, "us", "inside the window", inside,
                     f"{supply:g} V, {figures[low]:.3f} to {figures[high]:.3f} us")]
    return rows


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
    if ring.loads is None:
        for (corner, supply), grid in plan.items():
            fine = fine_summaries(rows, ring, {(corner, supply): grid})[(corner, supply)]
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
    else:
        fine = fine_summaries(rows, ring, plan)
        for (corner, supply), summary in fine.items():
            key, step_key = (("tempco_rd_min", "tempco_rd_min_step_c") if supply == LOW
                             else ("tempco_nd_min", "tempco_nd_min_step_c"))
            figures.append(row(
                f"fine_{corner}_{supply:.1f}v", summary[key] * 100, "%/C", "", None,
                f"sign {summary['sign']}, weakest 5 C step at {summary[step_key]:g} C, 20 C step at "
                f"{groups[(corner, supply)][step_key]:g} C, resolution {summary['resolution_c']:.3g} C "
                f"at {summary['resolution_step_c']:g} C"))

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
    if ring.loads is None:
        toggled = group_summaries(rows, ring.name, "variant", ring.windows, ("tt",))
        prefix = "plain_ring" if ring.stages[0].enable else "enable_stage"
        for supply, key, sign in ((LOW, "tempco_rd_min", 1), (HIGH, "tempco_nd_min", -1)):
            figures.append(row(f"{prefix}_tempco_{supply:.1f}v", sign * toggled[("tt", supply)][key] * 100, "%/C",
                               "", None,
                               f"tt, {supply:g} V, this ring {sign * groups[('tt', supply)][key] * 100:+.4f} %/C"))
            ratio = (frequency_at(rows, ring.name, "variant", "tt", supply, PILOT_TEMPERATURE)
                     / frequency_at(rows, ring.name, "sweep", "tt", supply, PILOT_TEMPERATURE))
            figures.append(row(f"{prefix}_frequency_ratio_{supply:.1f}v", ratio, "", "", None,
                               f"tt, {supply:g} V, {PILOT_TEMPERATURE} C, over this ring"))

    # junctions as the PCell draws them, and none at all
    drawn = group_summaries(rows, ring.name, "junction", ring.windows)
    ratios = [number(junction["frequency_hz"], "frequency")
              / frequency_at(rows, ring.name, "sweep", junction["corner"], float(junction["supply_v"]),
                             number(junction["temperature_c"], "temperature"))
              for junction in select(rows, ring.name, "junction")]
    figures.append(row("junction_frequency_ratio_min", min(ratios), "", "", None, "PCell over model default"))
    figures.append(row("junction_frequency_ratio_max", max(ratios), "", "", None, "PCell over model default"))
    figures += [dict(entry, row=f"junction_{entry['row']}")
                for entry in judge(drawn, power_at(rows, ring.name, "junction", "ff", HIGH, TEMPERATURES[0]),
                                   largest_power(rows, ring.name, "junction", LOW)[0], None, ring.windows,
                                   plan=ring.plan) if entry["row"] in SWEEP_ROWS]
    if ring.loads is None:
        for supply in SUPPLIES:
            ratio = (frequency_at(rows, ring.name, "sweep", "tt", supply, PILOT_TEMPERATURE)
                     / frequency_at(rows, ring.name, "no_junction", "tt", supply, PILOT_TEMPERATURE))
            figures.append(row(f"model_junction_frequency_ratio_{supply:.1f}v", ratio, "", "", None,
                               f"tt, {supply:g} V, {PILOT_TEMPERATURE} C, model default over no junctions"))
    return figures


def load_check(rows):
    """tempco at the review's point for the attempt 8 ring bare, with the tap alone, with the loads and with
    the gate loads as inverters, and the loads' effect on frequency and on the 0.9 V slope"""
    corner, supply = LOAD_CHECK_POINT
    cold, hot = LOAD_CHECK_TEMPERATURES
    where = f"{corner}, {supply:g} V, {cold} to {hot} C"
    figures, frequencies = [], {}
    for label in load_check_rings():
        points = group_points(select(rows, LOAD_CHECK, f"load_{label}", corner, supply), (cold, hot))
        step = tempco_steps(points)[0]
        frequencies[label] = step["frequency_hz"]
        figures.append(row(f"load_check_{label}_tempco", -step["tempco"] * 100, "%/C", "", None, where))
    for label in ("tap", "tied", "inverters"):
        figures.append(row(f"load_check_{label}_frequency_ratio", frequencies[label] / frequencies["bare"], "",
                           "", None, f"{where}, over the bare ring"))

    # frequency slope at the weakest 0.9 V step of the bare ring, with and without the loads
    bare = group_summaries(rows, RECOMMENDED_BARE, "sweep", RINGS[RECOMMENDED_BARE].windows,
                           ("ff",), (LOW,))[("ff", LOW)]
    middle = bare["tempco_rd_min_step_c"]
    span = (int(middle - (TEMPERATURES[1] - TEMPERATURES[0]) / 2), int(middle + (TEMPERATURES[1] - TEMPERATURES[0]) / 2))
    slopes = {}
    for name in (RECOMMENDED_BARE, LOAD_CHECK):
        low, high = (frequency_at(rows, name, "sweep", "ff", LOW, temperature) for temperature in span)
        slopes[name] = (high - low) / (span[1] - span[0])
    figures.append(row("load_check_slope_ratio_low", slopes[LOAD_CHECK] / slopes[RECOMMENDED_BARE], "", "", None,
                       f"ff, {LOW:g} V, {span[0]} to {span[1]} C, df/dT with the loads over the bare ring"))
    return figures


def ktd_figures(rows, windows):
    """the KTD ring's rows: it runs at its own 1.2 V in both windows, so its resolution is judged in the 1.2 V
    setting's window and its energy and count in the longer 0.9 V setting's window"""
    short, long = window_at(windows, HIGH), window_at(windows, LOW)
    groups = group_summaries(rows, "ktd", "sweep", {HIGH: short}, supplies=(HIGH,))
    power = power_at(rows, "ktd", "sweep", "ff", HIGH, TEMPERATURES[0])
    fastest = max(group["frequency_max_hz"] for group in groups.values())
    corner = min(CORNERS, key=lambda corner: groups[(corner, HIGH)]["tempco_nd_min"])
    worst = max(CORNERS, key=lambda corner: groups[(corner, HIGH)]["resolution_c"])
    energy, count = power * long, fastest * EXTRACTION_FAST * long
    return [
        row("ktd_tempco", groups[(corner, HIGH)]["tempco_nd_min"] * 100, "%/C", f"min {TEMPCO_LIMIT}",
            groups[(corner, HIGH)]["tempco_nd_min"] * 100 >= TEMPCO_LIMIT, f"{corner}, {HIGH:g} V"),
        row("ktd_resolution", groups[(worst, HIGH)]["resolution_c"], "C", f"max {RESOLUTION_LIMIT:g}",
            groups[(worst, HIGH)]["resolution_c"] <= RESOLUTION_LIMIT,
            f"{worst}, {HIGH:g} V, T_EN {short * 1e6:.4g} us"),
        row("ktd_energy", energy * 1e12, "pJ", f"max {PIN_BUDGET * 1e12:g}", energy <= PIN_BUDGET,
            f"ff, {TEMPERATURES[0]} C, {HIGH:g} V, T_EN {long * 1e6:.4g} us, ring pin, row limit "
            f"{ENERGY_LIMIT * 1e12:g} pJ less {LATCH_BUDGET * 1e12:g} pJ for the enable buffer and latch"),
        row("ktd_counter_width", count, "counts", f"below {KTD_COUNTER_LIMIT}", count < KTD_COUNTER_LIMIT,
            f"fastest point, extracted, T_EN {long * 1e6:.4g} us"),
        row("ktd_enable_time_min_resolution", max(group["enable_time_min"] for group in groups.values()) * 1e6,
            "us", "", None, f"{HIGH:g} V"),
        row("ktd_enable_time_max_energy", PIN_BUDGET / power * 1e6, "us", "", None,
            f"ring pin budget {PIN_BUDGET * 1e12:g} pJ"),
        row("ktd_enable_time_max_counter", KTD_COUNTER_LIMIT / (fastest * EXTRACTION_FAST) * 1e6, "us", "", None,
            "fastest point, extracted"),
    ]


def group_row(ring, corner, supply, group):
    return formatted(row(
        f"group_{corner}_{supply:.1f}v", group["tempco_weakest"] * 100, "%/C", "", None,
        f"sign {group['sign']}, weakest step at {group['weakest_step_c']:g} C, "
        f"resolution {group['resolution_c']:.3g} C, "
        f"f {group['frequency_min_hz'] * 1e-6:.1f} to {group['frequency_max_hz'] * 1e-6:.1f} MHz"), ring)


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


def parse(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rings", nargs="+", choices=sorted(RINGS), default=sorted(RINGS))
    parser.add_argument("--parts", nargs="+", choices=PARTS, default=list(PARTS))
    add_workers_option(parser)
    parser.add_argument("--subset", action="store_true",
                        help="run the group of one committed summary row under build/study/op_ring/subset "
                             "and compare the row it makes")
    arguments = parser.parse_args(argv)
    if arguments.subset and (arguments.rings, arguments.parts) != (sorted(RINGS), list(PARTS)):
        parser.error("--subset runs its own group and takes no --rings or --parts")
    return arguments


def subset_key():
    name, corner, supply = SUBSET
    return {"ring": name, "row": f"group_{corner}_{supply:.1f}v"}


def subset_verdict(made, table=STUDY / "summary.csv"):
    return compare_row(made, table, subset_key())


def run_subset(workers):
    name, corner, supply = SUBSET
    ring = RINGS[name]

    # the group's pilot, then its temperatures at the pilot's step
    batch = Batch(workers)
    add_pilot(batch, ring, corner, supply, SUBSET_RUNS)
    periods, rows = pilot_rows(batch.run())
    batch = Batch(workers)
    add_sweep(batch, ring, corner, supply, periods[(name, corner, supply)], SUBSET_RUNS)
    rows += collect(batch.run())

    group = group_summaries(rows, name, "sweep", ring.windows, (corner,), (supply,))[(corner, supply)]
    made = group_row(name, corner, supply, group)
    write_csv(SUBSET_RUNS / "results.csv", rows)
    write_csv(SUBSET_RUNS / "summary.csv", [made])

    matched, lines = subset_verdict(made)
    print(f"subset {name} {made['row']} against {(STUDY / 'summary.csv').relative_to(ROOT)}")
    for line in lines:
        print(line)
    cpu = sum(float(entry["cpu_s"]) for entry in rows)
    print(f"{len(rows)} runs, {cpu:.1f} CPU s, tables in {SUBSET_RUNS.relative_to(ROOT)}")
    return 0 if matched else 1


def main():
    arguments = parse()
    if arguments.subset:
        return run_subset(arguments.workers)
    rings = [RINGS[name] for name in arguments.rings]
    parts = set(arguments.parts)
    names = set(arguments.rings)

    # a run on a subset writes under build, never over the committed tables
    complete = names == set(RINGS) and parts == set(PARTS)
    out = STUDY if complete else RUNS
    extended = {name for name in (RECOMMENDED_BARE, RECOMMENDED) if name in names} if "extras" in parts else set()

    periods, rows = pilots(rings, extended, "ktd" in parts, arguments.workers)
    junctions = {name: pcell_junctions(RINGS[name].devices(), RUNS / "pcell" / name) for name in sorted(extended)}
    rows += collect(main_batch(rings, extended, parts, periods, junctions, arguments.workers))

    # 5 C steps, over the whole range for the candidates
    groups = {ring.name: group_summaries(rows, ring.name, "sweep", ring.windows) for ring in rings}
    plans = {ring.name: fine_plan(ring, groups[ring.name], ring.name in CANDIDATES)
             for ring in rings if ring.loads or ring.name == RECOMMENDED_BARE and ring.name in extended}
    rows += collect(fine_batch([(RINGS[name], plan) for name, plan in plans.items()], periods, arguments.workers))

    # mismatch of each candidate at its weakest 5 C steps, which the fine runs find
    points = {}
    if "mismatch" in parts:
        for name in (name for name in CANDIDATES if name in names):
            points[name] = mismatch_points(fine_summaries(rows, RINGS[name], plans[name]))
            rows += collect(mismatch_batch(RINGS[name], points[name], periods, arguments.workers))
            check_sessions(rows, name, points[name])

    summary = []
    ktd = ktd_figures(rows, RINGS[RECOMMENDED].windows) if "ktd" in parts else []
    for ring in rings:
        mismatch, figures = None, []
        if "mismatch" in parts and ring.mismatch:
            check_sessions(rows, ring.name)
            mismatch = mismatch_tempcos(rows, ring.name)
        if ring.name in points:
            figures, mismatch = mismatch_figures(rows, ring, points[ring.name])
        fine = fine_summaries(rows, ring, plans[ring.name]) if ring.loads else None
        power = power_at(rows, ring.name, "sweep", "ff", HIGH, TEMPERATURES[0])
        power_low = largest_power(rows, ring.name, "sweep", LOW)[0]
        entries = judge(groups[ring.name], power, power_low, mismatch, ring.windows, ring.plan, fine) + figures
        if ring.loads:
            for supply, name in ((HIGH, "count_pin_energy"), (LOW, "count_pin_energy_low")):
                count_power, largest = largest_power(rows, ring.name, "sweep", supply, "count_power_w")
                entries.append(row(name, count_power * ring.enable_time(supply) * 1e12, "pJ", "", None,
                                   f"tap buffer on the counter pin, largest at {largest['corner']}, "
                                   f"{largest['temperature_c']} C, {supply:g} V"))

        # a window needs the KTD ring's bounds too, since both rings share the Enable pulse
        if ring.name in points and ktd:
            entries += window(entries + ktd, ring.windows)
        elif ring.name in points:
            entries.append(row("enable_time_in_window", "", "us", "inside the window", None,
                               "not run, the window needs the ktd part"))
        summary += [formatted(entry, ring.name) for entry in entries]
        for corner in CORNERS:
            for supply in SUPPLIES:
                summary.append(group_row(ring.name, corner, supply, groups[ring.name][(corner, supply)]))
        if ring.name in extended:
            summary += [formatted(entry, ring.name) for entry in extras(rows, ring, groups[ring.name],
                                                                        plans[ring.name])]
            junction_note = ", ".join(f"{kind} {width:g}/{length:g} um: as {area:.4g} um2, ps {perimeter:.4g} um"
                                      for (kind, width, length), (area, perimeter)
                                      in sorted(junctions[ring.name].items()))
            summary.append(formatted(row("pcell_junctions", "", "", "", None, junction_note), ring.name))
        if ring.name == LOAD_CHECK and "extras" in parts and RECOMMENDED_BARE in names:
            summary += [formatted(entry, ring.name) for entry in load_check(rows)]
    summary += [formatted(entry, "ktd") for entry in ktd]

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
