from maads.draw import Cell, Rect, check_name
from maads.rules import GRID, rule

TAP_HEIGHT = rule("Cnt.a") + 2 * rule("Cnt.c")


def tap_row(name, kind, length, net):
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"tap_row kind {kind!r} is not ptap or ntap")
    if isinstance(length, bool) or not isinstance(length, int):
        raise ValueError(f"tap_row length {length!r} is not a whole number of nm")
    if length < rule("Cnt.a") + 2 * rule("Cnt.c"):
        raise ValueError(f"tap_row length {length} nm is too short for one contact")
    if length % GRID:
        raise ValueError(f"tap_row length {length} nm is off the {GRID} nm grid")
    check_name("tap_row name", name)
    check_name("tap_row net", net)
    cell = Cell(name)
    diffusion = cell.box("Activ", 0, 0, length, TAP_HEIGHT)
    cell.contact_row(rule("Cnt.c"), length - rule("Cnt.c"), rule("Cnt.c"))
    rail = cell.box("Metal1", 0, 0, length, TAP_HEIGHT)
    if kind == "ptap":
        enclosure = rule("pSD.c1")
        cell.rect("pSD", diffusion.grown(enclosure))
    else:
        cell.rect("NWell", diffusion.grown(rule("NW.e")))
    cell.port(net, "Metal1", rail, label=False, substrate=kind == "ptap")
    return cell


def ptap_row(length, net="VSS", name=None):
    return tap_row(f"ptap_row_{length}" if name is None else name, "ptap", length, net)


def ntap_row(length, net="VDD", name=None):
    return tap_row(f"ntap_row_{length}" if name is None else name, "ntap", length, net)


def rail_rect(length):
    return Rect(0, 0, length, TAP_HEIGHT)
