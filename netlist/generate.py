import argparse
import tomllib
from pathlib import Path

from maads.blocks.ring import check_inverters, check_stages, ring_devices, stacked_ring_devices
from maads.devices import MODELS
from maads.draw import check_name
from maads.primitives.device_row import check_count, device_row_devices
from maads.primitives.gate_row import gate_devices, stacked_devices
from maads.primitives.transmission_gate import transmission_gate_devices

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "maads" / "test_cells.toml"
RAILS = {"nmos": "VSS", "pmos": "VDD"}
RING_NETS = {"p": ["VSUB"], "n": ["VGUARD"], "both": ["VSUB", "VGUARD"]}


def um(nm):
    return f"{nm / 1000:g}u"


# the layout's own checks, so that no schematic is written for a size the layout refuses
def checked(entry, check, *keys):
    try:
        return check(*(entry.get(key) for key in keys))
    except ValueError as error:
        fields = ", ".join(f"{key} {entry.get(key)!r}" for key in keys)
        raise ValueError(f"test cell {entry.get('name')!r}, {fields}: {error}") from None


def device(name, kind, drain, gate, source, bulk, width_nm, length_nm, fingers=1):
    return (f"X{name} {drain} {gate} {source} {bulk} {MODELS[kind]} "
            f"w={um(width_nm * fingers)} l={um(length_nm)} ng={fingers}")


def ring(entry):
    nmos, pmos = checked(entry, ring_devices, "wn", "wp", "l")
    checked(entry, check_inverters, "inverters")
    wn, wp, l, inverters = nmos.w_nm, pmos.w_nm, nmos.l_nm, entry["inverters"]

    # the node two stages before OUT leaves as LEAD, the NAND2's output in a ring of two inverters
    nodes = [f"n{index}" for index in range(1, inverters + 1)] + ["OUT"]
    nodes[-3] = "LEAD"
    lines = [
        device("PA", "pmos", nodes[0], "ENABLE", "VRING", "VRING", wp, l),
        device("PB", "pmos", nodes[0], "OUT", "VRING", "VRING", wp, l),
        device("NA", "nmos", "x", "ENABLE", "VSS", "VSS", wn, l),
        device("NB", "nmos", nodes[0], "OUT", "x", "VSS", wn, l),
    ]
    for index, (node_in, node_out) in enumerate(zip(nodes, nodes[1:]), start=2):
        lines.append(device(f"P{index}", "pmos", node_out, node_in, "VRING", "VRING", wp, l))
        lines.append(device(f"N{index}", "nmos", node_out, node_in, "VSS", "VSS", wn, l))
    return "ENABLE OUT LEAD VRING VSS", lines


# the enable stage, then stacked inverters, with the node two stages before OUT brought out as LEAD
def stacked_ring(entry):
    nmos, pmos = checked(entry, stacked_ring_devices, "wn", "wp", "ln", "lp")
    checked(entry, check_stages, "stages")
    wn, wp, ln, lp, stages = nmos.w_nm, pmos.w_nm, nmos.l_nm, pmos.l_nm, entry["stages"]
    nodes = [f"n{index}" for index in range(1, stages)] + ["OUT"]
    nodes[-3] = "LEAD"
    lines = [
        device("N1A", "nmos", nodes[0], "OUT", "x1", "VSS", wn, ln),
        device("N1B", "nmos", "x1", "ENABLE", "VSS", "VSS", wn, ln),
        device("P1A", "pmos", nodes[0], "OUT", "y1", "VRING", wp, lp),
        device("P1B", "pmos", "y1", "OUT", "VRING", "VRING", wp, lp),
        device("P1E", "pmos", nodes[0], "ENABLE", "VRING", "VRING", wp, lp),
    ]
    for index, (node_in, node_out) in enumerate(zip(nodes, nodes[1:]), start=2):
        lines += stacked_inverter_devices(index, node_in, node_out, (wn, wp, ln, lp), (f"x{index}", f"y{index}"),
                                          "VRING")
    return "ENABLE OUT LEAD VRING VSS", lines


def transmission_gate(entry, ports="A B EN ENB VNW VSUB"):
    nmos, pmos = checked(entry, transmission_gate_devices, "wn", "wp", "l", "fingers")
    wn, wp, l, fingers = nmos.w_nm, pmos.w_nm, nmos.l_nm, nmos.fingers
    return ports, [
        device("N", "nmos", "A", "EN", "B", "VSUB", wn, l, fingers),
        device("P", "pmos", "A", "ENB", "B", "VNW", wp, l, fingers),
    ]


def guarded_transmission_gate(entry):
    return transmission_gate(entry, "A B EN ENB VNW VSUB VGUARD")


def device_row(entry):
    return row_ports_and_devices(entry)


def guarded_device_row(entry):
    ring_kind = entry.get("ring")
    if ring_kind not in RING_NETS:
        raise ValueError(f"test cell {entry.get('name')!r}: ring {ring_kind!r} is not one of {sorted(RING_NETS)}")
    ports, lines = row_ports_and_devices(entry)
    rail = RAILS[entry["kind"]]

    # an NMOS row's rail taps the substrate, so the p+ ring joins it
    nets = [net for net in RING_NETS[ring_kind] if not (net == "VSUB" and rail == "VSS")]
    return " ".join([ports] + nets), lines


def row_ports_and_devices(entry):
    (row,) = checked(entry, device_row_devices, "kind", "w", "l", "fingers")
    checked(entry, check_count, "count")
    kind, w, l, fingers, count = row.kind, row.w_nm, row.l_nm, row.fingers, entry["count"]
    rail = RAILS[kind]
    ports, lines = [], []
    for index in range(1, count + 1):
        ports += [f"D{index}", f"G{index}", f"S{index}"]
        lines.append(device(f"M{index}", kind, f"D{index}", f"G{index}", f"S{index}", rail, w, l, fingers))

    # each dummy is held off with all four terminals on the rail
    for side in ("LEFT", "RIGHT"):
        lines.append(device(f"DUMMY_{side}", kind, rail, rail, rail, rail, w, l, fingers))
    return " ".join(ports + [rail]), lines


def gate_sizes(entry):
    nmos, pmos = checked(entry, gate_devices, "wn", "wp", "l")
    return nmos.w_nm, pmos.w_nm, nmos.l_nm


# each gate's devices, with its inner nodes named after the instance
def inverter_devices(prefix, a, y, sizes):
    wn, wp, l = sizes
    return [device(f"{prefix}P", "pmos", y, a, "VDD", "VDD", wp, l),
            device(f"{prefix}N", "nmos", y, a, "VSS", "VSS", wn, l)]


def nand2_devices(prefix, a, b, y, sizes):
    wn, wp, l = sizes
    return [device(f"{prefix}PA", "pmos", y, a, "VDD", "VDD", wp, l),
            device(f"{prefix}PB", "pmos", y, b, "VDD", "VDD", wp, l),
            device(f"{prefix}NA", "nmos", f"{prefix}na", a, "VSS", "VSS", wn, l),
            device(f"{prefix}NB", "nmos", y, b, f"{prefix}na", "VSS", wn, l)]


def nor2_devices(prefix, a, b, y, sizes):
    wn, wp, l = sizes
    return [device(f"{prefix}PA", "pmos", f"{prefix}pa", a, "VDD", "VDD", wp, l),
            device(f"{prefix}PB", "pmos", y, b, f"{prefix}pa", "VDD", wp, l),
            device(f"{prefix}NA", "nmos", y, a, "VSS", "VSS", wn, l),
            device(f"{prefix}NB", "nmos", y, b, "VSS", "VSS", wn, l)]


def nor3_devices(prefix, a, b, c, y, sizes):
    wn, wp, l = sizes
    return [device(f"{prefix}PA", "pmos", f"{prefix}pa", a, "VDD", "VDD", wp, l),
            device(f"{prefix}PB", "pmos", f"{prefix}pb", b, f"{prefix}pa", "VDD", wp, l),
            device(f"{prefix}PC", "pmos", y, c, f"{prefix}pb", "VDD", wp, l),
            device(f"{prefix}NA", "nmos", y, a, "VSS", "VSS", wn, l),
            device(f"{prefix}NB", "nmos", y, b, "VSS", "VSS", wn, l),
            device(f"{prefix}NC", "nmos", y, c, "VSS", "VSS", wn, l)]


def clocked_inverter_devices(prefix, a, y, en, enb, sizes):
    wn, wp, l = sizes
    return [device(f"{prefix}PA", "pmos", f"{prefix}pa", a, "VDD", "VDD", wp, l),
            device(f"{prefix}PE", "pmos", y, enb, f"{prefix}pa", "VDD", wp, l),
            device(f"{prefix}NE", "nmos", y, en, f"{prefix}na", "VSS", wn, l),
            device(f"{prefix}NA", "nmos", f"{prefix}na", a, "VSS", "VSS", wn, l)]


def transmission_pair_devices(prefix, a, b, en, enb, sizes):
    wn, wp, l = sizes
    return [device(f"{prefix}N", "nmos", a, en, b, "VSS", wn, l),
            device(f"{prefix}P", "pmos", a, enb, b, "VDD", wp, l)]


# two series devices of each kind on A, the one next to Y first, with the series nodes named by the caller
def stacked_inverter_devices(number, a, y, sizes, series, supply="VDD"):
    wn, wp, ln, lp = sizes
    n_node, p_node = series
    return [device(f"N{number}A", "nmos", y, a, n_node, "VSS", wn, ln),
            device(f"N{number}B", "nmos", n_node, a, "VSS", "VSS", wn, ln),
            device(f"P{number}A", "pmos", y, a, p_node, supply, wp, lp),
            device(f"P{number}B", "pmos", p_node, a, supply, supply, wp, lp)]


def stacked_inverter(entry):
    nmos, pmos = checked(entry, stacked_devices, "wn", "wp", "ln", "lp")
    sizes = nmos.w_nm, pmos.w_nm, nmos.l_nm, pmos.l_nm
    return "A Y VDD VSS", stacked_inverter_devices("", "A", "Y", sizes, ("na", "pa"))


def nor2(entry):
    return "A B Y VDD VSS", nor2_devices("", "A", "B", "Y", gate_sizes(entry))


def nor3(entry):
    return "A B C Y VDD VSS", nor3_devices("", "A", "B", "C", "Y", gate_sizes(entry))


def clocked_inverter(entry):
    return "A Y EN ENB VDD VSS", clocked_inverter_devices("", "A", "Y", "EN", "ENB", gate_sizes(entry))


def transmission_pair(entry):
    return "A B EN ENB VDD VSS", transmission_pair_devices("", "A", "B", "EN", "ENB", gate_sizes(entry))


# the row's well tap is a port, though no device sits in the well
def single_nmos(entry):
    wn, _, l = gate_sizes(entry)
    return "D G VDD VSS", [device("N", "nmos", "D", "G", "VSS", "VSS", wn, l)]


def single_nmos_tied(entry):
    wn, _, l = gate_sizes(entry)
    return "D VDD VSS", [device("N", "nmos", "D", "VSS", "VSS", "VSS", wn, l)]


# static toggle stage: master and slave latches with clocked keepers, Q toggling on each falling edge of CK
def toggle(entry):
    sizes = gate_sizes(entry)
    return "CK CLR CLRB Q VDD VSS", (
        inverter_devices("CKB_", "CK", "ckb", sizes)
        + transmission_pair_devices("MPASS_", "qb", "mx", "CK", "ckb", sizes)
        + nand2_devices("MNAND_", "mx", "CLRB", "my", sizes)
        + clocked_inverter_devices("MKEEP_", "my", "mx", "ckb", "CK", sizes)
        + transmission_pair_devices("SPASS_", "my", "sx", "ckb", "CK", sizes)
        + nor2_devices("SNOR_", "sx", "CLR", "Q", sizes)
        + clocked_inverter_devices("SKEEP_", "Q", "sx", "CK", "ckb", sizes)
        + inverter_devices("QB_", "Q", "qb", sizes))


KINDS = {
    "ring": ring,
    "transmission_gate": transmission_gate,
    "guarded_transmission_gate": guarded_transmission_gate,
    "device_row": device_row,
    "guarded_device_row": guarded_device_row,
    "nor2": nor2,
    "nor3": nor3,
    "clocked_inverter": clocked_inverter,
    "transmission_pair": transmission_pair,
    "single_nmos": single_nmos,
    "single_nmos_tied": single_nmos_tied,
    "toggle": toggle,
    "stacked_inverter": stacked_inverter,
    "stacked_ring": stacked_ring,
}


def schematics(table):
    written = {}
    for kind, entries in table.items():
        if kind not in KINDS:
            raise ValueError(f"test cell kind {kind!r} is not one of {sorted(KINDS)}")
        for entry in entries:
            name = entry.get("name")
            check_name("test cell name", name)
            if name in written:
                raise ValueError(f"test cell {name} is listed twice")
            ports, lines = KINDS[kind](entry)
            written[name] = "\n".join(
                [f"* {name}, generated by netlist/generate.py from maads/test_cells.toml", "",
                 f".subckt {name} {ports}"] + lines + [f".ends {name}", ""])
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the test cells' schematics")
    parser.add_argument("--table", default=TABLE, type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "netlist", type=Path)
    args = parser.parse_args(argv)

    with open(args.table, "rb") as handle:
        table = tomllib.load(handle)
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in schematics(table).items():
        (args.out / f"{name}.spice").write_text(text)


if __name__ == "__main__":
    main()
