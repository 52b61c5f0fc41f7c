import argparse
import math
import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

# V_GS at most 1.65 V at 125 C, the condition of the thin-oxide NMOS, PMOS and isolated NMOS in the SG13G2 Process
# Specification Rev. 1.2, sections 2.1, 2.2 and 2.3.
LIMIT = 1.65

# An edge kicks the inner nodes of ordinary gates a few tens of millivolts past a rail (up to 43 mV on the extracted
# sensors' logic), which is not the held forward bias that the limit guards against, so a junction fails above 0.1 V.
FORWARD_LIMIT = 0.1

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
GROUND = ("0", "gnd")
TERMINALS = ("gate", "drain", "source", "bulk")
PAIRS = tuple(combinations(TERMINALS, 2))
COMMENT = re.compile(r"(^|\s)[$;].*")
EQUALS = re.compile(r"\s*=\s*")
EXPRESSION = re.compile(r"\{[^}]*\}|'[^']*'")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Record:
    device: Device
    voltage: float
    terminals: str
    voltage_at: float
    forward_bias: float
    junction: str
    forward_at: float


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str


@dataclass(frozen=True)
class Subcircuit:
    ports: tuple
    instances: list


def net_name(name):
    name = name.lower()
    return "0" if name in GROUND else name


def read_netlist(path, above=()):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"netlist {path} not found")
    if path.resolve() in above:
        raise StressError(f"netlist {path} includes itself")

    # ngspice takes an included file's path from the including file's folder
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.append(read_netlist(path.parent / match.group(1).strip("\"'"), above + (path.resolve(),)))
        else:
            lines.append(line)
    return "\n".join(lines)


def statements(text):
    lines = []
    for raw in text.lower().splitlines():
        line = COMMENT.sub("", raw.strip()).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("the netlist opens with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # one field for each parameter, even with spaces around = or inside an expression
    found = []
    for line in lines:
        line = EQUALS.sub("=", line)
        line = EXPRESSION.sub(lambda match: re.sub(r"\s+", "", match.group()), line)
        found.append(line.split())
    return found


def plain(fields):
    names = []
    for field in fields:
        if "=" in field or field == "params:":
            break
        names.append(field)
    return names


def subcircuits(text):
    found, shared, current = {}, set(), None
    for fields in statements(text):
        keyword = fields[0]
        if keyword == ".subckt":
            if len(fields) < 2:
                raise StressError(".subckt line without a name")
            if current is not None:
                raise StressError(f"subcircuit {fields[1]} is defined inside {current}")
            if fields[1] in found:
                raise StressError(f"subcircuit {fields[1]} is defined twice")
            current = fields[1]
            found[current] = Subcircuit(tuple(plain(fields[2:])), [])
        elif keyword == ".ends":
            if current is None:
                raise StressError(".ends outside a subcircuit")
            current = None
        elif keyword == ".global":
            shared.update(net_name(name) for name in fields[1:])
        elif keyword == ".end":
            break
        elif current is not None and keyword.startswith("x"):
            names = plain(fields[1:])
            if len(names) < 2:
                raise StressError(f"instance {keyword} in {current} names no nets or no subcircuit")
            found[current].instances.append(Instance(keyword, tuple(names[:-1]), names[-1]))
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return found, shared


def expand(definitions, shared, cell, path, nets, found, above=()):
    ports, instances = definitions[cell].ports, definitions[cell].instances
    if len(nets) != len(ports):
        raise StressError(f"{path} connects {len(nets)} nets to {cell}, which has {len(ports)} ports")
    ported = dict(zip(ports, nets))

    def inner(name):
        name = net_name(name)
        if name == "0":
            return name
        if name in ported:
            return ported[name]
        if name in shared:
            return name
        return f"{path}.{name}"

    for instance in instances:
        name = f"{path}.{instance.name}"
        nodes = [inner(node) for node in instance.nodes]
        if instance.cell in KINDS:
            if len(nodes) != 4:
                raise StressError(f"{name} connects {len(nodes)} nets to {instance.cell}, not 4")
            drain, gate, source, bulk = nodes
            found.append(Device(name, KINDS[instance.cell], drain, gate, source, bulk))
        elif instance.cell in definitions:
            if instance.cell in above + (cell,):
                raise StressError(f"subcircuit {instance.cell} holds itself through {name}")
            expand(definitions, shared, instance.cell, name, nodes, found, above + (cell,))
        else:
            raise StressError(f"{name} instantiates {instance.cell}, which is neither in the netlist nor one of "
                              f"{', '.join(KINDS)}")


def devices(text, cell, instance, nets):
    definitions, shared = subcircuits(text)
    cell = cell.lower()
    if cell not in definitions:
        raise StressError(f"subcircuit {cell} is not in the netlist")
    if isinstance(nets, str):
        nets = nets.split()
    found = []
    expand(definitions, shared, cell, instance.lower(), [net_name(net) for net in nets], found)
    if not found:
        raise StressError(f"subcircuit {cell} holds no {' or '.join(KINDS)}")
    return found


def vector_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"waveform file {path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise StressError(f"waveform file {path} is empty")
    names = [vector_name(name) for name in lines[0].split()]
    if names[:1] != ["time"] or len(names) < 2:
        raise StressError(f"waveform file {path} has the columns {names}, not time and the nets")
    if len(set(names)) != len(names):
        raise StressError(f"waveform file {path} names a column twice")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise StressError(f"waveform file {path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StressError(f"waveform file {path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise StressError(f"waveform file {path} line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise StressError(f"waveform file {path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise StressError(f"waveform file {path} has a time that does not rise")
    return dict(zip(names, columns))


def junctions(device, substrate, isolation):
    # each junction is named anode first, and is forward biased when the anode is the higher
    if device.kind == "pmos":
        return [("drain-bulk", device.drain, device.bulk), ("source-bulk", device.source, device.bulk),
                ("substrate-bulk", substrate, device.bulk)]
    found = [("bulk-drain", device.bulk, device.drain), ("bulk-source", device.bulk, device.source)]
    if device.bulk != substrate:
        if isolation is None:
            raise StressError(f"{device.name} sits in an isolated p-well on {device.bulk}, and no isolation net is "
                              "given")
        found += [("bulk-isolation", device.bulk, isolation), ("substrate-isolation", substrate, isolation)]
    return found


def peak(times, values):
    largest = max(values)
    return largest, times[values.index(largest)]


def stress(devices, waves, substrate="0", isolation=None):
    if "time" not in waves:
        raise StressError("the waves hold no time")
    times = waves["time"]
    ground = [0.0] * len(times)
    substrate = net_name(substrate)
    isolation = None if isolation is None else net_name(isolation)

    records = []
    for device in devices:
        diodes = junctions(device, substrate, isolation)
        terminals = {terminal: getattr(device, terminal) for terminal in TERMINALS}
        nets = set(terminals.values()) | {net for _, anode, cathode in diodes for net in (anode, cathode)}
        missing = sorted(net for net in nets if net != "0" and net not in waves)
        if missing:
            raise StressError(f"the waves lack {', '.join(missing)}, a net of {device.name}")
        levels = {net: ground if net == "0" else waves[net] for net in nets}
        short = sorted(net for net, values in levels.items() if len(values) != len(times))
        if short:
            raise StressError(f"the waves of {', '.join(short)} do not hold one value for each time")

        # across each pair of terminals
        voltage, pair, voltage_at = -math.inf, None, None
        for first, second in PAIRS:
            across = [abs(one - other) for one, other in zip(levels[terminals[first]], levels[terminals[second]])]
            value, at = peak(times, across)
            if value > voltage:
                voltage, pair, voltage_at = value, f"{first}-{second}", at

        # forward bias of each junction
        forward, junction, forward_at = -math.inf, None, None
        for name, anode, cathode in diodes:
            bias = [high - low for high, low in zip(levels[anode], levels[cathode])]
            value, at = peak(times, bias)
            if value > forward:
                forward, junction, forward_at = value, name, at
        records.append(Record(device, voltage, pair, voltage_at, forward, junction, forward_at))
    return records


def nanoseconds(seconds):
    return f"{seconds * 1e9:.3f} ns"


def judge(records, limit=LIMIT, forward_limit=FORWARD_LIMIT):
    messages = []
    for record in records:
        parts = []
        if record.voltage > limit:
            parts.append(f"{record.voltage:.4f} V across {record.terminals} at {nanoseconds(record.voltage_at)}, "
                         f"above the limit of {limit:g} V")
        if record.forward_bias > forward_limit:
            parts.append(f"its {record.junction} junction forward biased by {record.forward_bias:.4f} V at "
                         f"{nanoseconds(record.forward_at)}, above the limit of {forward_limit:g} V")
        if parts:
            messages.append(f"{record.device.name} has " + " and ".join(parts))
    return messages


def worst(records):
    if not records:
        raise StressError("no device to judge")
    return max(records, key=lambda record: record.voltage), max(records, key=lambda record: record.forward_bias)


def main(argv=None):
    parser = argparse.ArgumentParser(description="device-stress check of a cell's transient waves")
    parser.add_argument("--netlist", required=True, type=Path, help="SPICE netlist that holds the cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", default="xdut", help="the cell's instance name in the bench")
    parser.add_argument("--nets", required=True, help="the bench's nets on the cell's ports, in the ports' order")
    parser.add_argument("--waves", required=True, type=Path,
                        help="ngspice wrdata file written with wr_singlescale and wr_vecnames")
    parser.add_argument("--limit", type=float, default=LIMIT, metavar="VOLTS",
                        help=f"largest voltage between two terminals of a device (default {LIMIT})")
    parser.add_argument("--forward-limit", type=float, default=FORWARD_LIMIT, metavar="VOLTS",
                        help=f"largest forward bias of a junction (default {FORWARD_LIMIT})")
    parser.add_argument("--substrate", default="0", metavar="NET")
    parser.add_argument("--isolation", metavar="NET", help="isolation net of the NMOS in an isolated p-well")

    # Catch argparse's own exit so that a usage error exits 1, as every other error does.
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 1

    try:
        if not args.limit > 0:
            raise StressError(f"limit {args.limit} is not positive")
        if not math.isfinite(args.forward_limit):
            raise StressError(f"forward limit {args.forward_limit} is not a number")
        found = devices(read_netlist(args.netlist), args.cell, args.instance, args.nets.split())
        records = stress(found, read_waves(args.waves), args.substrate, args.isolation)
        stressed, biased = worst(records)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"stress_max_v = {stressed.voltage:.4f}")
    print(f"forward_bias_max_v = {biased.forward_bias:.4f}")
    print(f"worst stress on {stressed.device.name}, {stressed.terminals} at {nanoseconds(stressed.voltage_at)}")
    print(f"worst forward bias on {biased.device.name}, {biased.junction} at {nanoseconds(biased.forward_at)}")
    failures = judge(records, args.limit, args.forward_limit)
    for message in failures:
        print(f"stress: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
