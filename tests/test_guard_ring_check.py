import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from maads import layers
from maads.build import write_cell
from maads.draw import NM, Rect
from maads.primitives.guard_ring import guard_ring

CHECK = Path(__file__).resolve().parent.parent / "checks" / "guard_ring.py"
BOX = Rect(0, 0, 6000, 2000)


def run_check(gds, cell="ring", max_gap=None):
    command = [os.environ["PYTHON_EXE"], str(CHECK), str(gds), cell]
    if max_gap is not None:
        command += ["--max-gap", str(max_gap)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def drawn(tmp_path, kind="p", name="ring"):
    path = tmp_path / f"{name}.gds"
    write_cell(guard_ring(name, BOX, kind), path)
    return path


def edit(path, change):
    library = gdstk.read_gds(str(path))
    (cell,) = library.top_level()
    change(cell)
    library.write_gds(str(path))
    return path


def polygons(cell, layer):
    number, datatype = layers.drawing(layer)
    return [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def bounds(cell, layer):
    boxes = [p.bounding_box() for p in polygons(cell, layer)]
    return (round(min(b[0][0] for b in boxes) / NM), round(min(b[0][1] for b in boxes) / NM),
            round(max(b[1][0] for b in boxes) / NM), round(max(b[1][1] for b in boxes) / NM))


def cut(layer, x0, x1, side="bottom"):
    def change(cell):
        left, bottom, right, top = bounds(cell, "Activ")
        y0, y1 = (bottom - 500, bottom + 500) if side == "bottom" else (top - 500, top + 500)
        originals = polygons(cell, layer)
        number, datatype = layers.drawing(layer)
        cell.remove(*originals)
        window = gdstk.rectangle(((left + x0) * NM, y0 * NM), ((left + x1) * NM, y1 * NM))
        cell.add(*gdstk.boolean(originals, window, "not", layer=number, datatype=datatype))
    return change


def drop_contacts(x0, x1, side="bottom"):
    def change(cell):
        left, bottom, right, top = bounds(cell, "Activ")
        y = bottom + 150 if side == "bottom" else top - 150
        for contact in polygons(cell, "Cont"):
            (cx0, cy0), (cx1, cy1) = contact.bounding_box()
            cx, cy = (cx0 + cx1) / 2 / NM, (cy0 + cy1) / 2 / NM
            if left + x0 <= cx <= left + x1 and abs(cy - y) < 150:
                cell.remove(contact)
    return change


def reported(output, what):
    match = re.search(rf"{what} of (\d+) nm at \((-?[\d.]+), (-?[\d.]+)\) um", output)
    assert match, output
    return int(match.group(1)), float(match.group(2)) * 1000


@pytest.mark.parametrize("kind, rings", [("p", 1), ("n", 1), ("both", 2)])
def test_good_ring_passes(tmp_path, kind, rings):
    code, output = run_check(drawn(tmp_path, kind))
    assert code == 0, output
    assert output.count(" ring closed, ") == rings
    assert "guard_ring PASS ring" in output


def test_missing_ring_fails(tmp_path):
    def strip(cell):
        cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) != layers.drawing("TEXT")])
    code, output = run_check(edit(drawn(tmp_path), strip))
    assert code == 1
    assert "p+ ring is missing around the region" in output


def test_missing_n_ring_of_a_double_ring_fails(tmp_path):
    code, output = run_check(edit(drawn(tmp_path, "both"), lambda cell: cell.remove(*polygons(cell, "NWell"))))
    assert code == 1
    assert "n-well ring is missing" in output


@pytest.mark.parametrize("gap", [400, 415, 1000])
def test_diffusion_gap_reported_at_its_drawn_length(tmp_path, gap):
    code, output = run_check(edit(drawn(tmp_path), cut("Activ", 2000, 2000 + gap)))
    assert code == 1
    length, x = reported(output, "diffusion gap")
    assert length == gap
    left = bounds(gdstk.read_gds(str(tmp_path / "ring.gds")).top_level()[0], "pSD")[0] + 30
    assert abs(x - (left + 2000 + gap / 2)) <= 5


@pytest.mark.parametrize("first, second", [(600, 400), (400, 600)])
def test_longer_of_two_diffusion_gaps_reported(tmp_path, first, second):
    path = edit(drawn(tmp_path), cut("Activ", 1000, 1000 + first))
    edit(path, cut("Activ", 4000, 4000 + second))
    code, output = run_check(path)
    assert code == 1
    length, x = reported(output, "diffusion gap")
    assert length == 600
    longer_start = 1000 if first > second else 4000
    left = bounds(gdstk.read_gds(str(path)).top_level()[0], "Metal1")[0]
    assert abs(x - (left + longer_start + 300)) <= 5


def test_implant_gap_named_apart_from_diffusion(tmp_path):
    code, output = run_check(edit(drawn(tmp_path), cut("pSD", 2000, 2500)))
    assert code == 1
    assert reported(output, "implant gap")[0] == 500


def test_metal1_cut_fails(tmp_path):
    code, output = run_check(edit(drawn(tmp_path), cut("Metal1", 2000, 2300, "top")))
    assert code == 1
    assert "Metal1 is cut, gap of 300 nm" in output


@pytest.mark.parametrize("first, second", [(1400, 700), (700, 1400)])
def test_contacts_that_stop_short_fail_with_the_longer_gap(tmp_path, first, second):
    path = edit(drawn(tmp_path), drop_contacts(500, 500 + first))
    edit(path, drop_contacts(4000, 4000 + second))
    code, output = run_check(path)
    assert code == 1
    match = re.search(r"contacts leave a gap of (\d+) nm", output)
    assert match, output
    longer = max(first, second)

    # each dropped span removes every contact whose centre it holds, at the 340 nm pitch
    assert 180 + longer - 340 < int(match.group(1)) <= 180 + longer + 340


def test_contact_gap_just_past_the_limit_fails(tmp_path):
    path = drawn(tmp_path)
    assert run_check(path, max_gap=180)[0] == 0
    code, output = run_check(path, max_gap=175)
    assert code == 1
    assert "gap of 180 nm" in output and "over the 175 nm allowed" in output


def test_ring_without_its_port_label_fails(tmp_path):
    def relabel(cell):
        for label in cell.labels:
            if label.text == "VSUB":
                label.text = "VSS"
    code, output = run_check(edit(drawn(tmp_path), relabel))
    assert code == 1
    assert "does not reach a port label VSUB" in output


def test_missing_gds_fails(tmp_path):
    code, output = run_check(tmp_path / "absent.gds")
    assert code == 1
    assert "does not exist" in output


def test_missing_cell_fails(tmp_path):
    code, output = run_check(drawn(tmp_path), cell="other")
    assert code == 1
    assert "cell other is not in" in output


@pytest.mark.parametrize("text, says", [
    ("guard_ring q=VSUB", "garbled at 'q=VSUB'"),
    ("guard_ring p=", "garbled at 'p='"),
    ("guard_ring p=VSUB p=VSS", "garbled at 'p=VSS'"),
    ("guard_ring", "names no ring"),
])
def test_garbled_marker_label_fails(tmp_path, text, says):
    def garble(cell):
        for label in cell.labels:
            if label.text.startswith("guard_ring"):
                label.text = text
    code, output = run_check(edit(drawn(tmp_path), garble))
    assert code == 1
    assert says in output


def test_marker_of_two_rectangles_fails(tmp_path):
    number, datatype = layers.drawing("TEXT")
    code, output = run_check(edit(drawn(tmp_path), lambda cell: cell.add(
        gdstk.rectangle((8, 0), (9, 1), layer=number, datatype=datatype))))
    assert code == 1
    assert "is 2 shapes, not one rectangle" in output


def test_missing_marker_fails(tmp_path):
    def strip(cell):
        cell.remove(*polygons(cell, "TEXT"))
        cell.remove(*[label for label in cell.labels if label.layer == layers.drawing("TEXT")[0]])
    code, output = run_check(edit(drawn(tmp_path), strip))
    assert code == 1
    assert "no region marker" in output


@pytest.mark.parametrize("value", ["abc", "0", "-5"])
def test_garbled_gap_limit_fails(tmp_path, value):
    code, output = run_check(drawn(tmp_path), max_gap=value)
    assert code == 1
    assert "max gap" in output


@pytest.mark.xfail(strict=True, reason="listed miss: a gap longer than the ring's hole can close is reported without "
                                        "its length")
def test_whole_missing_side_reported_with_its_length(tmp_path):
    code, output = run_check(edit(drawn(tmp_path), cut("Activ", -1000, 20000)))
    assert code == 1
    assert reported(output, "diffusion gap")[0] >= 6000


@pytest.mark.xfail(strict=True, reason="listed miss: the check trusts the region marker and does not look for "
                                        "devices between the marker and the ring")
def test_device_outside_a_shrunken_marker_fails(tmp_path):
    def shrink_and_add_device(cell):
        cell.remove(*polygons(cell, "TEXT"))
        number, datatype = layers.drawing("TEXT")
        cell.add(gdstk.rectangle((0, 0), (3 * 1000 * NM, 2 * 1000 * NM), layer=number, datatype=datatype))
        activ, poly = layers.drawing("Activ"), layers.drawing("GatPoly")
        cell.add(gdstk.rectangle((4.0, 0.5), (5.0, 0.65), layer=activ[0], datatype=activ[1]))
        cell.add(gdstk.rectangle((4.4, 0.3), (4.53, 0.85), layer=poly[0], datatype=poly[1]))
    code, output = run_check(edit(drawn(tmp_path), shrink_and_add_device))
    assert code == 1
