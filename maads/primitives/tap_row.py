from maads.draw import Cell, Rect
from maads.rules import rule

TAP_HEIGHT = rule("Cnt.a") + 2 * rule("Cnt.c")


def tap_row(name, kind, length, net):
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"tap kind {kind!r} is not ptap or ntap")
    if not isinstance(length, int) or length < rule("Cnt.a") + 2 * rule("Cnt.c"):
        raise ValueError(f"tap row length {length!r} nm is too short for one contact")
    cell = Cell(name)
    diffusion = cell.box("Activ", 0, 0, length, TAP_HEIGHT)
    cell.contact_row(rule("Cnt.c"), length - rule("Cnt.c"), rule("Cnt.c"))
    rail = cell.box("Metal1", 0, 0, length, TAP_HEIGHT)
    if kind == "ptap":
        enclosure = rule("pSD.c1")
        cell.rect("pSD", diffusion.grown(enclosure))
    else:
        cell.rect("NWell", diffusion.grown(rule("NW.e")))
    cell.port(net, "Metal1", rail, label=False)
    return cell


def ptap_row(length, net="VSS", name=None):
    return tap_row(name or f"ptap_row_{length}", "ptap", length, net)


def ntap_row(length, net="VDD", name=None):
    return tap_row(name or f"ntap_row_{length}", "ntap", length, net)


def rail_rect(length):
    return Rect(0, 0, length, TAP_HEIGHT)
