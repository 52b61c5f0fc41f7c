import argparse
import csv
import hashlib
import importlib.util
import math
import re
import shutil
import string
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from maads.spice import add_workers_option
from maads.subset import compare_row

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUNS = ROOT / "build" / "study" / "op_sensor"
SUBSET_RUNS = RUNS / "subset"
SENSOR_TEMPLATE = STUDY / "sensor.sp.template"
MEASURE_TEMPLATE = STUDY / "measure.sp.template"
SCHEMATIC = ROOT / "netlist" / "sensor_op.spice"
EXTRACTED = ROOT / "build" / "extracted" / "sensor_op.spice"
CELL = "sensor_op"
PORTS = ("ENABLE", "CLEAR", "RESET", "Q0", "Q1", "Q2", "Q3", "VRING", "VCOUNT", "VSS")
# the ring's loop node, a net of the sensor in the schematic and a labelled net in the extracted cell
PROBE = "OUT"
INSTANCE = "x1"


def load_op_ring():
    # Both studies are named run_study.py, so load op_ring's under a name of its own.
    spec = importlib.util.spec_from_file_location("op_sensor_op_ring", STUDY.parent / "op_ring" / "run_study.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


op_ring = load_op_ring()

LOW, HIGH = op_ring.LOW, op_ring.HIGH
TEMPERATURES = op_ring.TEMPERATURES
FINE_STEP = op_ring.FINE_STEP
SS_FINE = tuple(range(105, 126, FINE_STEP))
SEEDS = op_ring.MISMATCH_SEEDS
# the windows after the extracted ring was re-centred (Changes to the plan, section OP ring after extraction)
ENABLE_TIMES = {HIGH: 3.3e-6, LOW: 11.0e-6}
TEMPCO_LIMIT = op_ring.TEMPCO_LIMIT
RESOLUTION_LIMIT = op_ring.RESOLUTION_LIMIT
COUNTER_LIMIT = 8191
PRESCALER_MARGIN = 1.2
PARTS = ("nominal", "mismatch", "fastest")

# nominal decks, every temperature of a deck in one session
SWEEPS = {("ss", HIGH): tuple(sorted(set(TEMPERATURES) | set(SS_FINE))), ("tt", HIGH): TEMPERATURES,
          ("ff", HIGH): TEMPERATURES, ("ff", LOW): TEMPERATURES, ("tt", LOW): TEMPERATURES}
FASTEST_POINT = ("ff", HIGH, TEMPERATURES[0])

# stimulus, supplies ramped from 0 V, Clear pulsed, then Enable raised and held
RAMP = 1e-9
CLEAR = (2e-9, 4e-9)
ENABLE_AT = 6e-9
EDGE = 50e-12

PILOT_TEMPERATURE = op_ring.PILOT_TEMPERATURE
PILOT_STEP = 20e-12
PILOT_STOP = ENABLE_AT + 40e-9
PILOT_RISES = (3, 8)
# The whole sensor costs about six times a bare ring per step, so the step is a 200th of a period and not
# op_ring's 300th. The 5 C tempco at ss, 1.2 V, 120 to 125 C agreed within 0.05 % at 150, 200, 300 and 600.
STEPS_PER_PERIOD = 200
STOP_PERIODS = 22
RISES = (6, 16)
REPEAT_TOLERANCE = 1e-5

# the summary row that the subset makes again, from the ss, 1.2 V deck alone
SUBSET_ROW = "op_tempco"
SUBSET_IGNORED = ("run",)
SOURCES = ("schematic", "extracted")


class StudyError(ValueError):
    pass


# netlist

@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    source: str
    digest: str
    probe: str
    deck_path: Path = None

    @property
    def label(self):
        return f"{self.cell}_{self.source}"

    @property
    def file(self):
        try:
            return str(self.path.relative_to(ROOT))
        except ValueError:
            return str(self.path)

    @property
    def committed(self):
        """whether this is the study's own netlist, whose tables are the committed ones"""
        return self.cell == CELL and self.path == (SCHEMATIC if self.source == "schematic" else EXTRACTED)

    def tags(self):
        return {"netlist": self.source, "netlist_file": self.file, "cell": self.cell, "netlist_sha256": self.digest}


INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", re.IGNORECASE)


def lines_of(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"netlist {path} cannot be read: {error}") from None


def included(path):
    """the netlist and every file it includes, in the order read"""
    pending, found = [Path(path).resolve()], []
    while pending:
        current = pending.pop(0)
        if current in found:
            continue
        if not current.is_file():
            raise StudyError(f"netlist {current} does not exist")
        found.append(current)
        for line in lines_of(current):
            match = INCLUDE.match(line)
            if match:
                pending.append((current.parent / match.group(1)).resolve())
    return found


def digest(path):
    """sha256 of the netlist's statements and its includes', so that an edit of comments keeps it"""
    hashed = hashlib.sha256()
    for current in included(path):
        for line in lines_of(current):
            text = line.strip()
            if text and not text.startswith("*"):
                hashed.update(text.encode() + b"\n")
    return hashed.hexdigest()[:16]


def snapshot(netlist, folder):
    """the netlist with its decks on a copy of it and of its includes, and the digest of that copy"""
    # Other people edit the netlists while a study runs, so every deck of a run includes the same copy.
    top = netlist.path.parent
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for source in included(netlist.path):
        try:
            target = folder / source.relative_to(top)
        except ValueError:
            raise StudyError(f"netlist {netlist.file} includes {source}, outside its own folder") from None
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    copy = folder / netlist.path.name
    load_netlist(copy, netlist.cell, netlist.source)
    return replace(netlist, digest=digest(copy), deck_path=copy)


def subcircuit_nodes(path, cell):
    """the ports and the node names of one subcircuit, with continuation lines joined"""
    statements = []
    for line in lines_of(path):
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    ports, nodes = None, set()
    for statement in statements:
        fields = statement.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
                ports = [field for field in fields[2:] if "=" not in field]
            continue
        if keyword.startswith(".ends"):
            return ports, nodes
        if not keyword.startswith("."):
            nodes.update(field for field in fields[1:] if "=" not in field)
    if ports is None:
        raise StudyError(f"netlist {path} has no subcircuit {cell}")
    raise StudyError(f"netlist {path}: subcircuit {cell} has no .ends")


def load_netlist(path, cell, source):
    path = Path(path).resolve()
    if not path.is_file():
        raise StudyError(f"netlist {path} does not exist")
    ports, nodes = subcircuit_nodes(path, cell)
    if [port.upper() for port in ports] != list(PORTS):
        raise StudyError(f"netlist {path}: subcircuit {cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

    # the probe must name a net of the cell itself, or ngspice would find no vector to measure
    found = [node for node in nodes | set(ports) if node.lower() == PROBE.lower()]
    if not found:
        similar = sorted(node for node in nodes if node.lower().startswith(PROBE.lower()))[:5]
        raise StudyError(f"netlist {path}: subcircuit {cell} has no node {PROBE} to probe"
                         + (f", only {', '.join(similar)}" if similar else ""))
    return Netlist(path, cell, source, digest(path), found[0])


# decks

def label_of(temperature):
    return f"t{'m' if temperature < 0 else ''}{abs(int(temperature))}"


def block(temperature, period):
    return (label_of(temperature), temperature, period / STEPS_PER_PERIOD, ENABLE_AT + period * STOP_PERIODS, RISES)


PILOT = ("pilot", PILOT_TEMPERATURE, PILOT_STEP, PILOT_STOP, PILOT_RISES)


def pulse(supply, start, end=None):
    points = ["0 0", f"{start:.4g} 0", f"{start + EDGE:.4g} {supply:g}"]
    if end is not None:
        points += [f"{end:.4g} {supply:g}", f"{end + EDGE:.4g} 0"]
    return " ".join(points)


def deck(netlist, corner, supply, blocks):
    probe = f"{INSTANCE}.{netlist.probe}"
    measurements = "\n".join(string.Template(MEASURE_TEMPLATE.read_text()).substitute(
        label=label, temperature=temperature, supply=f"{supply:g}", half=f"{supply / 2:g}", step=f"{step:.4g}",
        stop=f"{stop:.4g}", probe=probe, enable_at=f"{ENABLE_AT:.4g}", rise_first=rises[0], rise_last=rises[1],
        periods=rises[1] - rises[0]) for label, temperature, step, stop, rises in blocks)
    return string.Template(SENSOR_TEMPLATE.read_text()).substitute(
        title=f"{netlist.cell} {netlist.source}, {netlist.file} sha256 {netlist.digest}", corner=f"mos_{corner}",
        temperature=blocks[0][1], netlist=netlist.deck_path or netlist.path, cell=netlist.cell, supply=f"{supply:g}",
        ramp=f"{RAMP:.4g}", clear=pulse(supply, *CLEAR), enable=pulse(supply, ENABLE_AT), probe=probe,
        measurements=measurements)


def folder_of(runs, kind, corner, supply, seed=None):
    folder = runs / kind / op_ring.label_of(corner, supply)
    return folder / f"seed{seed}" if seed is not None else folder


def add(batch, netlist, runs, kind, corner, supply, blocks, seed=None):
    key = (netlist.cell, kind, corner, supply) + ((seed,) if seed is not None else ())
    model = f"{corner}_mismatch" if seed is not None else corner
    batch.add(key, folder_of(runs, kind, corner, supply, seed), deck(netlist, model, supply, blocks), blocks,
              seed if seed is not None else 1, loaded=True)


def tagged(rows, netlist):
    names = {"power_w": "ring_power_w"}
    return [{**netlist.tags(), **{names.get(name, name): value for name, value in entry.items() if name != "ring"}}
            for entry in rows]


def pilots(netlist, groups, runs, workers):
    batch = op_ring.Batch(workers)
    for corner, supply in groups:
        batch.add((netlist.cell, corner, supply), folder_of(runs, "pilot", corner, supply),
                  deck(netlist, corner, supply, [PILOT]), [PILOT], loaded=True)
    periods, rows = op_ring.pilot_rows(batch.run())
    return {(corner, supply): period for (_, corner, supply), period in periods.items()}, tagged(rows, netlist)


def run_batch(netlist, runs, workers, entries):
    """entries of (kind, corner, supply, blocks, seed)"""
    batch = op_ring.Batch(workers)
    for kind, corner, supply, blocks, seed in entries:
        add(batch, netlist, runs, kind, corner, supply, blocks, seed)
    return tagged(op_ring.collect(batch.run()), netlist)


# rows

def select(rows, kind, corner=None, supply=None, seed=None):
    return [entry for entry in rows if entry["kind"] == kind
            and (corner is None or entry["corner"] == corner)
            and (supply is None or op_ring.number(entry["supply_v"], "supply") == supply)
            and (seed is None or str(entry["seed"]) == str(seed))]


@dataclass(frozen=True)
class Sweep:
    corner: str
    supply: float
    kind: str
    grid: tuple

    @property
    def fine(self):
        return self.grid[1] - self.grid[0] == FINE_STEP

    @property
    def name(self):
        return f"sign_{self.corner}_{self.supply:.1f}v{'_fine' if self.fine else ''}"

    @property
    def about(self):
        return f"{self.corner}, {self.supply:g} V, {self.grid[0]} to {self.grid[-1]} C on {self.grid[1] - self.grid[0]} C steps"


def points_of(rows, sweep):
    grid = set(sweep.grid)
    entries = [entry for entry in select(rows, sweep.kind, sweep.corner, sweep.supply)
               if op_ring.number(entry.get("temperature_c"), "temperature") in grid]
    return op_ring.group_points(entries, sweep.grid)


def run_of(rows, sweep):
    runs = {entry["run"] for entry in select(rows, sweep.kind, sweep.corner, sweep.supply)}
    if len(runs) != 1:
        raise StudyError(f"{sweep.about}: {len(runs)} runs, not one deck")
    return runs.pop()


# figures

def steps_of(points):
    """op_ring's tempco steps, each with its two temperatures"""
    return [dict(step, cold_c=cold, hot_c=hot)
            for step, (cold, _), (hot, _) in zip(op_ring.tempco_steps(points), points, points[1:])]


def direction(supply):
    # RD at the low setting and ND at the high one
    return 1 if supply == LOW else -1


def step_resolution(step, window):
    return op_ring.resolution(step["frequency_hz"], step["tempco"], window, ratio=1.0)


def enable_time(supply):
    if supply not in ENABLE_TIMES:
        raise StudyError(f"no Enable window at {supply:g} V")
    return ENABLE_TIMES[supply]


def weakest_step(steps, supply):
    if not steps:
        raise StudyError("no steps to pick from")
    return min(steps, key=lambda step: direction(supply) * step["tempco"])


def worst_step(steps, window):
    if not steps:
        raise StudyError("no steps to pick from")
    return max(steps, key=lambda step: step_resolution(step, window))


def worst_resolution(steps, window):
    # a sign change means the frequency turns over, where one count spans any temperature
    tempcos = [step["tempco"] for step in steps]
    if not (all(tempco > 0 for tempco in tempcos) or all(tempco < 0 for tempco in tempcos)):
        return math.inf
    return step_resolution(worst_step(steps, window), window)


def span(step):
    return f"{step['cold_c']:g} to {step['hot_c']:g} C"


def row(name, figure, unit, limit, passes, where, run):
    return dict(op_ring.row(name, figure, unit, limit, passes, where), run=run)


def sign_row(sweep, points, run):
    steps = steps_of(points)
    weakest = weakest_step(steps, sweep.supply)
    window = enable_time(sweep.supply)
    worst = worst_step(steps, window)
    kept = all(direction(sweep.supply) * step["tempco"] > 0 for step in steps)
    frequencies = [frequency for _, frequency in points]
    return row(sweep.name, weakest["tempco"] * 100, "%/C", "RD, above 0" if sweep.supply == LOW else "ND, below 0",
               kept, f"{sweep.about}, weakest step {span(weakest)}, worst resolution "
                     f"{worst_resolution(steps, window):.3g} C at {span(worst)}, f {min(frequencies) * 1e-6:.1f} "
                     f"to {max(frequencies) * 1e-6:.1f} MHz", run)


def tempco_row(sweeps):
    """the smallest ND magnitude over the steps of the sweeps, each sweep given with its steps and run"""
    candidates = [(step, sweep, run) for sweep, steps, run in sweeps for step in steps]
    if not candidates:
        raise StudyError("no steps for op_tempco")
    step, sweep, run = min(candidates, key=lambda entry: -entry[0]["tempco"])
    magnitude = -step["tempco"] * 100
    return row("op_tempco", magnitude, "%/C", f"min {TEMPCO_LIMIT}", magnitude >= TEMPCO_LIMIT,
               f"{sweep.corner}, {sweep.supply:g} V, {span(step)}, {sweep.grid[1] - sweep.grid[0]} C step", run)


def resolution_row(name, supply, sweeps):
    """the worst resolution over the sweeps of one setting, at that setting's window"""
    window = enable_time(supply)
    candidates = [(worst_resolution(steps, window), worst_step(steps, window), sweep, run)
                  for sweep, steps, run in sweeps if sweep.supply == supply]
    if not candidates:
        raise StudyError(f"no sweeps at {supply:g} V for {name}")
    worst, step, sweep, run = max(candidates, key=lambda entry: entry[0])
    return row(name, worst, "C", f"max {RESOLUTION_LIMIT:g}", worst <= RESOLUTION_LIMIT,
               f"{sweep.corner}, {supply:g} V, {span(step)}, T_EN {window * 1e6:g} us", run)


def counter_row(name, supply, points, suffix=""):
    """the largest count at the setting's window over (corner, temperature, frequency, run) points"""
    if not points:
        raise StudyError(f"no points at {supply:g} V for {name}")
    corner, temperature, frequency, run = max(points, key=lambda entry: entry[2])
    window = enable_time(supply)
    count = frequency * window
    return row(name, count, "counts", f"max {COUNTER_LIMIT}", count <= COUNTER_LIMIT,
               f"{corner}, {temperature:g} C, {supply:g} V, f {frequency * 1e-6:.1f} MHz, T_EN {window * 1e6:g} us"
               f"{suffix}", run)


def statistics(values):
    if not values:
        raise StudyError("no samples")
    mean, sigma = op_ring.spread(values)
    return {"mean": mean, "sigma": sigma, "smallest": min(values), "largest": max(values)}


def sample_steps(rows, kind, corner, supply, cold, hot, seeds=SEEDS):
    if not seeds:
        raise StudyError(f"no samples at {corner}, {supply:g} V")
    steps = []
    for seed in seeds:
        entries = select(rows, kind, corner, supply, seed)
        if not entries:
            raise StudyError(f"no sample of seed {seed} at {corner}, {supply:g} V")
        steps.append(steps_of(op_ring.group_points(entries, (cold, hot)))[0])
    return steps


def tempco_mismatch(steps, nominal, where, run):
    """ND tempco and resolution of the samples at the weakest step of ss and 1.2 V"""
    tempco = statistics([-step["tempco"] * 100 for step in steps])
    window = enable_time(HIGH)
    resolution = statistics([step_resolution(step, window) for step in steps])
    floor = tempco["mean"] - 3 * tempco["sigma"]
    ceiling = resolution["mean"] + 3 * resolution["sigma"]
    below = sum(1 for step in steps if -step["tempco"] * 100 < TEMPCO_LIMIT)
    return [
        row("mc_ss_1.2v_nominal", -nominal["tempco"] * 100, "%/C", "", None, where, run),
        row("mc_ss_1.2v_mean", tempco["mean"], "%/C", "", None, where, run),
        row("mc_ss_1.2v_sigma", tempco["sigma"], "%/C", "", None, where, run),
        row("op_tempco_mc", floor, "%/C", f"min {TEMPCO_LIMIT}", floor >= TEMPCO_LIMIT,
            f"{where}, mean less 3 sigma", run),
        row("mc_ss_1.2v_smallest", tempco["smallest"], "%/C", "ND, above 0", tempco["smallest"] > 0,
            f"{where}, {below} below {TEMPCO_LIMIT} %/C", run),
        row("mc_ss_1.2v_resolution_largest", resolution["largest"], "C", "", None,
            f"{where}, T_EN {window * 1e6:g} us", run),
        row("op_resolution_mc", ceiling, "C", f"max {RESOLUTION_LIMIT:g}", ceiling <= RESOLUTION_LIMIT,
            f"{where}, T_EN {window * 1e6:g} us, mean plus 3 sigma", run),
    ]


def resolution_mismatch(steps, nominal, where, run):
    """RD tempco and resolution of the samples at the worst resolution step of ff and 0.9 V"""
    tempco = statistics([step["tempco"] * 100 for step in steps])
    window = enable_time(LOW)
    resolution = statistics([step_resolution(step, window) for step in steps])
    ceiling = resolution["mean"] + 3 * resolution["sigma"]
    at = f"{where}, T_EN {window * 1e6:g} us"
    return [
        row("mc_ff_0.9v_nominal", nominal["tempco"] * 100, "%/C", "", None, where, run),
        row("mc_ff_0.9v_mean", tempco["mean"], "%/C", "", None, where, run),
        row("mc_ff_0.9v_smallest", tempco["smallest"], "%/C", "RD, above 0", tempco["smallest"] > 0, where, run),
        row("mc_ff_0.9v_resolution_nominal", step_resolution(nominal, window), "C", "", None, at, run),
        row("mc_ff_0.9v_resolution_mean", resolution["mean"], "C", "", None, at, run),
        row("mc_ff_0.9v_resolution_sigma", resolution["sigma"], "C", "", None, at, run),
        row("op_resolution_low_mc", ceiling, "C", f"max {RESOLUTION_LIMIT:g}", ceiling <= RESOLUTION_LIMIT,
            f"{at}, mean plus 3 sigma", run),
        row("mc_ff_0.9v_resolution_largest", resolution["largest"], "C", f"max {RESOLUTION_LIMIT:g}",
            resolution["largest"] <= RESOLUTION_LIMIT, at, run),
    ]


def fastest_sample(rows, seeds=SEEDS):
    """(frequency, seed, run) of the fastest sample at the fastest point"""
    corner, supply, temperature = FASTEST_POINT
    if not seeds:
        raise StudyError(f"no samples at {corner}, {supply:g} V, {temperature} C")
    samples = []
    for seed in seeds:
        entries = select(rows, "fastest", corner, supply, seed)
        if len(entries) != 1:
            raise StudyError(f"{len(entries)} rows of seed {seed} at {corner}, {supply:g} V, {temperature} C, not 1")
        points = op_ring.group_points(entries, (temperature,))
        samples.append((points[0][1], seed, entries[0]["run"]))
    return max(samples, key=lambda sample: sample[0])


def fastest_rows(rows, seeds=SEEDS):
    corner, supply, temperature = FASTEST_POINT
    frequency, seed, run = fastest_sample(rows, seeds)
    where = f"{corner}, {temperature} C, {supply:g} V, {len(seeds)} samples, seed {seed}"
    return [
        row("fastest_frequency_mc", frequency * 1e-9, "GHz", "", None, where, run),
        row("prescaler_check_frequency", frequency * PRESCALER_MARGIN * 1e-9, "GHz", "", None,
            f"{where}, {PRESCALER_MARGIN:g} times the fastest sample", run),
        counter_row("counter_width_mc", supply, [(corner, temperature, frequency, run)], f", seed {seed}"),
    ]


# plan

def fine_sweep(rows):
    """the 5 C steps over the 20 C step of ff and 0.9 V where resolution is worst"""
    sweep = Sweep("ff", LOW, "sweep", SWEEPS[("ff", LOW)])
    worst = worst_step(steps_of(points_of(rows, sweep)), enable_time(LOW))
    return Sweep("ff", LOW, "fine", tuple(range(int(worst["cold_c"]), int(worst["hot_c"]) + 1, FINE_STEP)))


def nominal_sweeps(fine):
    sweeps = [Sweep(corner, supply, "sweep", TEMPERATURES) for corner, supply in SWEEPS]
    return sweeps[:1] + [Sweep("ss", HIGH, "sweep", SS_FINE)] + sweeps[1:] + [fine]


def binding_steps(rows, fine):
    """(corner, supply, step) of the weakest ss, 1.2 V step and the worst-resolution ff, 0.9 V step on 5 C steps"""
    ss = weakest_step(steps_of(points_of(rows, Sweep("ss", HIGH, "sweep", SS_FINE))), HIGH)
    ff = worst_step(steps_of(points_of(rows, fine)), enable_time(LOW))
    return {("ss", HIGH): ss, ("ff", LOW): ff}


def check_repeat(rows, fine):
    # the fine deck's two ends run again the sweep's points, in a session of their own
    for temperature in (fine.grid[0], fine.grid[-1]):
        frequencies = []
        for kind in ("sweep", "fine"):
            entries = [entry for entry in select(rows, kind, fine.corner, fine.supply)
                       if op_ring.number(entry["temperature_c"], "temperature") == temperature]
            if len(entries) != 1:
                raise StudyError(f"{len(entries)} {kind} rows at {fine.corner}, {fine.supply:g} V, {temperature} C")
            frequencies.append(op_ring.number(entries[0]["frequency_hz"], "frequency"))
        if not math.isclose(*frequencies, rel_tol=REPEAT_TOLERANCE):
            raise StudyError(f"{fine.corner}, {fine.supply:g} V, {temperature} C gave {frequencies[0]:.7e} Hz in "
                             f"the sweep and {frequencies[1]:.7e} Hz in the 5 C deck")


def summarize(rows, parts, seeds=SEEDS):
    summary = []
    fine = fine_sweep(rows) if parts & {"nominal", "mismatch"} else None
    if parts & {"nominal", "mismatch"}:
        sweeps = [(sweep, steps_of(points_of(rows, sweep)), run_of(rows, sweep)) for sweep in nominal_sweeps(fine)]
        for sweep, _, run in sweeps:
            summary.append(sign_row(sweep, points_of(rows, sweep), run))
        summary.append(tempco_row([entry for entry in sweeps if (entry[0].corner, entry[0].supply) == ("ss", HIGH)]))
        summary.append(resolution_row("op_resolution", HIGH, sweeps))
        summary.append(resolution_row("op_resolution_low", LOW, sweeps))
        for name, supply in (("counter_width", HIGH), ("counter_width_low", LOW)):
            points = [(entry["corner"], op_ring.number(entry["temperature_c"], "temperature"),
                       op_ring.number(entry["frequency_hz"], "frequency"), entry["run"])
                      for kind in ("sweep", "fine") for entry in select(rows, kind, supply=supply)]
            summary.append(counter_row(name, supply, points))
    if "mismatch" in parts:
        binding = binding_steps(rows, fine)
        for (corner, supply), figures in ((("ss", HIGH), tempco_mismatch), (("ff", LOW), resolution_mismatch)):
            nominal = binding[(corner, supply)]
            steps = sample_steps(rows, "mismatch", corner, supply, nominal["cold_c"], nominal["hot_c"], seeds)
            where = f"{corner}, {supply:g} V, {span(nominal)}, {len(steps)} samples"
            run = str(Path(select(rows, "mismatch", corner, supply)[0]["run"]).parent)
            summary += figures(steps, nominal, where, run)
    if "fastest" in parts:
        summary += fastest_rows(rows, seeds)
    return summary


def formatted(entry, netlist):
    figure = entry["figure"]
    if isinstance(figure, float):
        figure = "unbounded" if math.isinf(figure) else f"{figure:.4g}"
    return {**netlist.tags(), **entry, "figure": figure}


# tables

def merged(path, rows, source):
    """the committed table with this source's rows replaced, schematic rows first"""
    if not path.exists():
        return rows
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        kept = [entry for entry in reader if entry.get("netlist") != source]
        fields = reader.fieldnames
    if kept and fields != list(rows[0]):
        raise StudyError(f"{path} has the columns {fields}, not {list(rows[0])}; move it aside to write afresh")
    return sorted(kept + rows, key=lambda entry: SOURCES.index(entry["netlist"]))


# runs

def run_study(netlist, parts, workers, runs):
    groups = list(SWEEPS) if parts & {"nominal", "mismatch"} else []
    if "fastest" in parts and FASTEST_POINT[:2] not in groups:
        groups.append(FASTEST_POINT[:2])
    periods, rows = pilots(netlist, groups, runs, workers)

    # nominal decks, then the 5 C deck of ff and 0.9 V, whose place the sweep gives
    fine = None
    if parts & {"nominal", "mismatch"}:
        rows += run_batch(netlist, runs, workers, [
            ("sweep", corner, supply, [block(temperature, periods[(corner, supply)]) for temperature in grid], None)
            for (corner, supply), grid in SWEEPS.items()])
        fine = fine_sweep(rows)
        rows += run_batch(netlist, runs, workers, [
            ("fine", "ff", LOW, [block(temperature, periods[("ff", LOW)]) for temperature in fine.grid], None)])
        check_repeat(rows, fine)

    # both temperatures of a sample in one session, so that they see the same mismatch draw
    samples = []
    if "mismatch" in parts:
        for (corner, supply), step in binding_steps(rows, fine).items():
            blocks = [block(step["cold_c"], periods[(corner, supply)]), block(step["hot_c"], periods[(corner, supply)])]
            samples += [("mismatch", corner, supply, blocks, seed) for seed in SEEDS]
    if "fastest" in parts:
        corner, supply, temperature = FASTEST_POINT
        samples += [("fastest", corner, supply, [block(temperature, periods[(corner, supply)])], seed)
                    for seed in SEEDS]
    if samples:
        rows += run_batch(netlist, runs, workers, samples)
    return rows, summarize(rows, parts)


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    op_ring.write_csv(path, rows)


def parse(argv=None):
    parser = argparse.ArgumentParser()
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", type=Path, default=EXTRACTED, metavar="PATH",
                        help=f"extracted netlist of the sensor (default {EXTRACTED.relative_to(ROOT)})")
    source.add_argument("--schematic", action="store_true", help=f"run {SCHEMATIC.relative_to(ROOT)} instead")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit of the sensor (default {CELL})")
    parser.add_argument("--parts", nargs="+", choices=PARTS, default=list(PARTS),
                        help="parts to run; mismatch runs the nominal decks too, since they place its steps")
    add_workers_option(parser)
    parser.add_argument("--subset", action="store_true",
                        help=f"make the committed {SUBSET_ROW} row of this netlist again under "
                             f"{SUBSET_RUNS.relative_to(ROOT)} and compare it field by field")
    arguments = parser.parse_args(argv)
    if arguments.subset and arguments.parts != list(PARTS):
        parser.error("--subset runs its own deck and takes no --parts")
    return arguments


def note_changes(netlist):
    if digest(netlist.path) != netlist.digest:
        print(f"note: {netlist.file} changed while the study ran, and the tables hold the copy with sha256 "
              f"{netlist.digest}")


def subset_key(netlist):
    return {"netlist": netlist.source, "row": SUBSET_ROW}


def subset_verdict(made, netlist, table=STUDY / "summary.csv"):
    return compare_row(made, table, subset_key(netlist), SUBSET_IGNORED)


def subset_row(rows, netlist):
    sweeps = [(sweep, steps_of(points_of(rows, sweep)), run_of(rows, sweep))
              for sweep in (Sweep("ss", HIGH, "sweep", TEMPERATURES), Sweep("ss", HIGH, "sweep", SS_FINE))]
    return formatted(tempco_row(sweeps), netlist)


def run_subset(netlist, workers):
    runs = SUBSET_RUNS / netlist.label
    netlist = snapshot(netlist, runs / "netlist")
    periods, rows = pilots(netlist, [("ss", HIGH)], runs, workers)
    rows += run_batch(netlist, runs, workers, [
        ("sweep", "ss", HIGH, [block(temperature, periods[("ss", HIGH)]) for temperature in SWEEPS[("ss", HIGH)]],
         None)])
    note_changes(netlist)
    made = subset_row(rows, netlist)
    write_csv(runs / "results.csv", rows)
    write_csv(runs / "summary.csv", [made])

    matched, lines = subset_verdict(made, netlist)
    print(f"subset {SUBSET_ROW} of the {netlist.source} netlist against {(STUDY / 'summary.csv').relative_to(ROOT)}")
    for line in lines:
        print(line)
    cpu = sum(float(entry["cpu_s"]) for entry in rows)
    print(f"{len({entry['run'] for entry in rows})} runs, {cpu:.1f} CPU s, tables in {runs.relative_to(ROOT)}")
    return 0 if matched else 1


def main(argv=None):
    arguments = parse(argv)
    try:
        if arguments.schematic:
            netlist = load_netlist(SCHEMATIC, arguments.cell, "schematic")
        else:
            netlist = load_netlist(arguments.netlist, arguments.cell, "extracted")
        if arguments.subset:
            return run_subset(netlist, arguments.workers)
        parts = set(arguments.parts)
        netlist = snapshot(netlist, RUNS / netlist.label / "netlist")
        rows, summary = run_study(netlist, parts, arguments.workers, RUNS / netlist.label)
    except (ValueError, RuntimeError) as error:
        # a failed run or a garbled figure writes no table
        print(f"op_sensor: {error}", file=sys.stderr)
        return 1

    # only the whole study on the sensor's own netlist replaces its rows of the committed tables
    summary = [formatted(entry, netlist) for entry in summary]
    if netlist.committed and parts == set(PARTS):
        out = STUDY
        results, summary_table = (merged(STUDY / "results.csv", rows, netlist.source),
                                  merged(STUDY / "summary.csv", summary, netlist.source))
    else:
        out = RUNS / netlist.label
        results, summary_table = rows, summary
    write_csv(out / "results.csv", results)
    write_csv(out / "summary.csv", summary_table)
    note_changes(netlist)
    for entry in summary:
        print(f"{entry['row']:34} {entry['figure']:>10} {entry['unit']:6} {entry['limit']:12} {entry['verdict']:5} "
              f"{entry['where']}")
    cpu = sum(float(entry["cpu_s"]) for entry in rows)
    print(f"{netlist.source} {netlist.file} sha256 {netlist.digest}: {len({entry['run'] for entry in rows})} runs, "
          f"{cpu:.0f} CPU s, tables in {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
