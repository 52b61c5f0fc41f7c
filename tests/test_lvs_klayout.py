import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from maads.build import load_devices, write_cell
from maads.devices import build_library
from maads.primitives.transmission_gate import transmission_gate, transmission_gate_devices

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "lvs_klayout.py"
CASES = ROOT / "tests" / "cases" / "lvs_klayout"
SPEC = importlib.util.spec_from_file_location("lvs_klayout", SCRIPT)
lvs_klayout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lvs_klayout)

CELL = "tgate_wn150_wp150_l130_f1"
SCHEMATIC = ROOT / "netlist" / "test_cells" / f"{CELL}.spice"
TGATE = """.subckt tgate A B EN ENB VNW VSUB
XN A EN B VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends tgate
"""


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lvs_klayout_layout")
    library = load_devices(build_library(transmission_gate_devices(150, 150, 130, 1), folder / "devices.gds"))
    path = folder / f"{CELL}.gds"
    write_cell(transmission_gate(CELL, library, 150, 150, 130, 1), path)
    return path


def configuration(tmp_path, cells):
    path = tmp_path / "lvs.toml"
    entries = [f'[[cell]]\nname = "{name}"\nlayout = "{layout}"\nschematic = "{schematic}"\n'
               for name, layout, schematic in cells]
    path.write_text("\n".join(entries))
    return path


def run(tmp_path, cells, *options, mode=None):
    environment = dict(os.environ)
    if mode:
        environment["FAKE_DECK_MODE"] = mode
        options += ("--deck", str(CASES / "fake_deck.py"))
    command = [sys.executable, str(SCRIPT), str(configuration(tmp_path, cells)), "--out", str(tmp_path / "out"),
               *options]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, env=environment)
    lines = result.stdout.splitlines()
    return result.returncode, lines, result.stdout + result.stderr


@pytest.fixture(scope="module")
def matched(layout, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("lvs_klayout_match")
    code, lines, output = run(tmp_path, [(CELL, layout, SCHEMATIC)])
    return code, lines, output, tmp_path / "out" / CELL


# M cards

def test_m_card_of_a_kit_transistor_is_exact():
    assert lvs_klayout.m_cards(TGATE) == """.subckt tgate A B EN ENB VNW VSUB
MN A EN B VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends tgate
"""


def test_m_card_leaves_out_a_transistor_with_all_terminals_on_one_net():
    text = "XDUMMY_LEFT VSS VSS VSS VSS sg13_lv_pmos w=4u l=1u ng=4\n"
    assert lvs_klayout.m_cards(text) == "* XDUMMY_LEFT left out, all its terminals are on VSS\n"


def test_subcircuit_call_kept_and_include_inlined_exactly(tmp_path):
    (tmp_path / "inner.spice").write_text(TGATE)
    text = ".include inner.spice\n.subckt top A B EN ENB VNW VSUB\nXI A B EN ENB VNW VSUB tgate\n.ends top\n"
    assert lvs_klayout.m_cards(text, "top.spice", tmp_path) == """* .include inner.spice inlined
.subckt tgate A B EN ENB VNW VSUB
MN A EN B VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends tgate
.subckt top A B EN ENB VNW VSUB
XI A B EN ENB VNW VSUB tgate
.ends top
"""


def test_include_resolved_against_the_schematic_folder(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.spice").write_text(TGATE)
    top = tmp_path / "cells" / "top.spice"
    top.write_text(".include inner.spice\n")
    assert "MN A EN B VSUB" in lvs_klayout.m_cards(top.read_text(), str(top), top.parent)


@pytest.mark.parametrize("text, says", [
    (".include absent.spice\n", "top.spice line 1 includes {folder}/absent.spice, which cannot be read"),
    (".include a.spice b.spice\n", "top.spice line 1 is not an .include of one file"),
    (".subckt top A\nXI A tgate\n.ends top\n", "top.spice line 2 calls subcircuit tgate, which the schematic does "
                                                 "not define"),
    (TGATE + ".subckt top A\nXI A tgate\n.ends top\n", "top.spice line 5 calls tgate with 1 nodes, and tgate has 6"),
    (TGATE + ".subckt top A B EN ENB VNW VSUB\nXI A B EN ENB VNW VSUB tgate m=2\n.ends top\n",
     "top.spice line 5 passes parameters to a subcircuit"),
    (".subckt top A\nXI A top\n.ends top\n", "top.spice line 2 calls top inside its own definition"),
    (TGATE + TGATE, "top.spice line 4 defines tgate a second time"),
])
def test_unresolved_hierarchy_rejected(tmp_path, text, says):
    with pytest.raises(lvs_klayout.Fault, match=re.escape(says.format(folder=tmp_path))):
        lvs_klayout.m_cards(text, "top.spice", tmp_path)


def test_include_of_itself_rejected(tmp_path):
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(lvs_klayout.Fault, match="includes itself"):
        lvs_klayout.m_cards(".include loop.spice\n", "top.spice", tmp_path)


def test_missing_include_fails_the_cell(tmp_path, layout):
    schematic = tmp_path / "tgate.spice"
    schematic.write_text(".include absent.spice\n" + SCHEMATIC.read_text())
    code, lines, output = run(tmp_path, [(CELL, layout, schematic)])
    assert code == 1, output
    assert lines[0].startswith(f"{CELL} FAIL: {schematic} line 1 includes ") and "absent.spice" in lines[0], output


@pytest.mark.parametrize("line", [
    "XR1 A B SUB rppd w=0.5u l=1u",
    "XN A EN B sg13_lv_nmos w=0.15u l=0.13u",
    "XI A B tgate",
    "MN A EN B VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1",
    "R1 A B 1k",
    "XN A EN B VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 $ comment",
    "XN A EN B VSUB sg13_lv_nmos w=0.15u l=",
    "+ m=2",
    ".include models.lib",
])
def test_unconvertible_line_rejected(line):
    with pytest.raises(lvs_klayout.Fault, match="tgate.spice line 2"):
        lvs_klayout.m_cards(f".subckt tgate A B EN ENB VNW VSUB\n{line}\n.ends tgate\n", "tgate.spice")


def test_unconvertible_schematic_fails_the_cell(tmp_path, layout):
    schematic = tmp_path / "tgate.spice"
    schematic.write_text(SCHEMATIC.read_text() + "XR1 A B VSUB rppd w=0.5u l=1u\n")
    code, lines, output = run(tmp_path, [(CELL, layout, schematic)])
    assert code == 1, output
    assert lines[0].startswith(f"{CELL} FAIL: {schematic} line ") and "rppd" in lines[0], output
    assert lines[-1] == "lvs_klayout FAIL 1 of 1 cells"


# the kit's deck

def test_matching_cell_passes(matched):
    code, lines, output, _ = matched
    assert code == 0, output
    assert lines[0].startswith(f"{CELL} PASS ")
    assert lines[-1] == "lvs_klayout PASS 1 cells"


def test_hierarchical_schematic_with_an_include_passes(tmp_path, layout):
    (tmp_path / "devices.spice").write_text(
        ".subckt pair A B EN ENB VNW VSUB\n"
        "XN A EN B VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XP A ENB B VNW sg13_lv_pmos w=0.15u l=0.13u ng=1\n"
        ".ends pair\n")
    schematic = tmp_path / "tgate.spice"
    schematic.write_text(f".include devices.spice\n.subckt {CELL} A B EN ENB VNW VSUB\n"
                         f"XPAIR A B EN ENB VNW VSUB pair\n.ends {CELL}\n")
    code, lines, output = run(tmp_path, [(CELL, layout, schematic)])
    assert code == 0, output
    assert lines[-1] == "lvs_klayout PASS 1 cells"


def test_hierarchical_schematic_of_another_circuit_fails(tmp_path, layout):
    (tmp_path / "devices.spice").write_text(
        ".subckt pair A B EN ENB VNW VSUB\n"
        "XN A ENB B VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XP A EN B VNW sg13_lv_pmos w=0.15u l=0.13u ng=1\n"
        ".ends pair\n")
    schematic = tmp_path / "tgate.spice"
    schematic.write_text(f".include devices.spice\n.subckt {CELL} A B EN ENB VNW VSUB\n"
                         f"XPAIR A B EN ENB VNW VSUB pair\n.ends {CELL}\n")
    code, lines, output = run(tmp_path, [(CELL, layout, schematic)])
    assert code == 1, output
    assert lines[0].startswith(f"{CELL} FAIL: netlists don't match"), output


def test_swapped_ports_fail(tmp_path, layout):
    code, lines, output = run(tmp_path, [(CELL, layout, CASES / "tgate_swapped.spice")])
    assert code == 1, output
    assert lines[0].startswith(f"{CELL} FAIL: netlists don't match"), output
    assert lines[-1] == "lvs_klayout FAIL 1 of 1 cells"


def test_missing_layout_fails(tmp_path):
    code, lines, output = run(tmp_path, [(CELL, tmp_path / "none.gds", SCHEMATIC)])
    assert code == 1, output
    assert lines == [f"{CELL} FAIL: layout {tmp_path / 'none.gds'} does not exist", "lvs_klayout FAIL 1 of 1 cells"]


def test_missing_schematic_fails(tmp_path, layout):
    code, lines, output = run(tmp_path, [(CELL, layout, tmp_path / "none.spice")])
    assert code == 1, output
    assert lines == [f"{CELL} FAIL: schematic {tmp_path / 'none.spice'} does not exist",
                     "lvs_klayout FAIL 1 of 1 cells"]


def test_one_failing_cell_fails_the_run(tmp_path, layout):
    cells = [(CELL, layout, SCHEMATIC), ("absent", tmp_path / "absent.gds", SCHEMATIC)]
    code, lines, output = run(tmp_path, cells, "--workers", "2")
    assert code == 1, output
    assert lines[0].startswith(f"{CELL} PASS ")
    assert lines[1].startswith("absent FAIL: layout ")
    assert lines[-1] == "lvs_klayout FAIL 1 of 2 cells"


# the deck's log and report

def without(path, text, destination):
    lines = [line for line in path.read_text().splitlines() if text not in line]
    destination.write_text("\n".join(lines) + "\n")
    return destination


def test_deck_log_of_a_match_has_one_status_line(matched):
    *_, run_dir = matched
    assert lvs_klayout.status(run_dir / f"{CELL}.log") is True
    assert lvs_klayout.report_status(run_dir / f"{CELL}.lvsdb", CELL) == "1"


def test_log_without_status_line_fails(matched, tmp_path):
    *_, run_dir = matched
    log = without(run_dir / f"{CELL}.log", lvs_klayout.MATCH, tmp_path / "cut.log")
    with pytest.raises(lvs_klayout.Fault, match="has 0 status lines, not one"):
        lvs_klayout.status(log)


def test_log_with_two_status_lines_fails(matched, tmp_path):
    *_, run_dir = matched
    log = tmp_path / "twice.log"
    text = (run_dir / f"{CELL}.log").read_text()
    log.write_text(text + "\n".join(line for line in text.splitlines() if lvs_klayout.MATCH in line) + "\n")
    with pytest.raises(lvs_klayout.Fault, match="has 2 status lines, not one"):
        lvs_klayout.status(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(lvs_klayout.Fault, match="was not written"):
        lvs_klayout.status(tmp_path / "none.log")


def test_report_without_cross_reference_fails(matched, tmp_path):
    *_, run_dir = matched
    text = (run_dir / f"{CELL}.lvsdb").read_text()
    report = tmp_path / "cut.lvsdb"
    report.write_text(text[:text.index("\nZ(\n") + 1])
    with pytest.raises(lvs_klayout.Fault, match="has no cross-reference section"):
        lvs_klayout.report_status(report, CELL)


@pytest.mark.parametrize("text, says", [
    ("", "is not a KLayout LVS database"),
    ("#%lvsdb-klayout\nZ(\n X(other OTHER 1\n )\n)\n", "has 0 cross-references of"),
])
def test_garbled_report_fails(tmp_path, text, says):
    report = tmp_path / "garbled.lvsdb"
    report.write_text(text)
    with pytest.raises(lvs_klayout.Fault, match=says):
        lvs_klayout.report_status(report, CELL)


@pytest.mark.parametrize("mode, says", [
    ("no_status", "has 0 status lines, not one"),
    ("garbled", "has an unparsed status line: INFO : Netlists match, mostly."),
    ("disagree", "deck log says the netlists match but report"),
    ("crash", "deck exited with code 3"),
])
def test_deck_outcome_other_than_a_match_fails(tmp_path, layout, mode, says):
    code, lines, output = run(tmp_path, [(CELL, layout, SCHEMATIC)], mode=mode)
    assert code == 1, output
    assert lines[0].startswith(f"{CELL} FAIL: ") and says in lines[0], output
    assert lines[-1] == "lvs_klayout FAIL 1 of 1 cells"


def test_stand_in_deck_match_passes(tmp_path, layout):
    code, lines, output = run(tmp_path, [(CELL, layout, SCHEMATIC)], mode="match")
    assert code == 0, output
    assert lines[-1] == "lvs_klayout PASS 1 cells"


def test_time_out_fails_and_stops_the_deck(tmp_path, layout):
    start = time.monotonic()
    code, lines, output = run(tmp_path, [(CELL, layout, SCHEMATIC)], "--timeout", "2", mode="hang")
    assert time.monotonic() - start < 60
    assert code == 1, output
    assert lines[0] == f"{CELL} FAIL: deck timed out after 2 s", output
    child = int((tmp_path / "out" / CELL / "child.pid").read_text())
    assert not Path(f"/proc/{child}").exists() or "Z" in Path(f"/proc/{child}/stat").read_text().split()[2]


def test_last_run_is_cleared(tmp_path, layout):
    stale = tmp_path / "out" / CELL
    stale.mkdir(parents=True)
    shutil.copy(CASES / "fake_deck.py", stale / "stale.txt")
    run(tmp_path, [(CELL, layout, SCHEMATIC)], mode="crash")
    assert not (stale / "stale.txt").exists()


# set-up

def test_sign_off_cells_read():
    cells = lvs_klayout.cells(ROOT / "signoff" / "dependence_sensor.toml", [])
    assert len(cells) == 122
    assert cells[0] == ("ring_wn150_wp150_l130_i2", Path("build/gds/ring_wn150_wp150_l130_i2.gds"),
                        Path("netlist/test_cells/ring_wn150_wp150_l130_i2.spice"))
    assert cells[-4] == ("ring_ktd", Path("build/gds/ring_ktd.gds"), Path("netlist/ring_ktd.spice"))
    assert cells[-3] == ("ring_op", Path("build/gds/ring_op.gds"), Path("netlist/ring_op.spice"))
    assert cells[-2] == ("sensor_ktd", Path("build/gds/sensor_ktd.gds"), Path("netlist/sensor_ktd.spice"))
    assert cells[-1] == ("sensor_op", Path("build/gds/sensor_op.gds"), Path("netlist/sensor_op.spice"))


def test_sign_off_cell_without_layout_is_noted():
    waiting = []
    cells = lvs_klayout.cells(ROOT / "signoff" / "dependence_sensor.toml", waiting)
    assert waiting == ["test_mux"]
    assert "test_mux" not in [name for name, _, _ in cells]


def test_cell_without_layout_is_noted_and_not_compared(tmp_path, layout):
    code, lines, output = run(tmp_path, [(CELL, layout, SCHEMATIC), ("later", "", SCHEMATIC)], mode="match")
    assert code == 0, output
    assert "lvs_klayout note: later has no layout yet and is not compared" in lines
    assert lines[-1] == "lvs_klayout PASS 1 cells"


def test_cell_without_layout_and_schematic_fails(tmp_path):
    path = tmp_path / "lvs.toml"
    path.write_text('[[cell]]\nname = "a"\nlayout = ""\nschematic = ""\n')
    with pytest.raises(lvs_klayout.Fault, match="is not a name or path"):
        lvs_klayout.cells(path, [])


def test_empty_layout_fails_where_no_waiting_list_is_kept(tmp_path):
    path = tmp_path / "lvs.toml"
    path.write_text('[[cell]]\nname = "a"\nlayout = ""\nschematic = "a.spice"\n')
    with pytest.raises(lvs_klayout.Fault, match="is not a name or path"):
        lvs_klayout.cells(path)


@pytest.mark.parametrize("text, says", [
    ("", "lists no cell"),
    ('[library]\ncells = ["a"]\nlayout = "a.gds"\nschematic = "{cell}.spice"\n', "has no {cell}"),
    ('[library]\ncells = ["a"]\nschematic = "{cell}.spice"\n', "has no layout"),
    ('[[cell]]\nname = "a"\nlayout = "a.gds"\n', "has no schematic"),
    ('[[cell]]\nname = "a"\nlayout = "a.gds"\nschematic = "a.spice"\n' * 2, "lists a more than once"),
    ("[library\n", "is not TOML"),
])
def test_garbled_configuration_rejected(tmp_path, text, says):
    path = tmp_path / "lvs.toml"
    path.write_text(text)
    with pytest.raises(lvs_klayout.Fault, match=re.escape(says)):
        lvs_klayout.cells(path)


@pytest.mark.parametrize("option", [["--workers", "0"], ["--timeout", "0"]])
def test_garbled_option_fails(tmp_path, option):
    code, lines, output = run(tmp_path, [(CELL, tmp_path / "a.gds", SCHEMATIC)], *option)
    assert code == 1, output
    assert lines[-1].startswith("lvs_klayout FAIL: ")


def test_missing_deck_fails(tmp_path):
    code, lines, output = run(tmp_path, [(CELL, tmp_path / "a.gds", SCHEMATIC)], "--deck",
                              str(tmp_path / "run_lvs.py"))
    assert code == 1, output
    assert lines == [f"lvs_klayout FAIL: deck {tmp_path / 'run_lvs.py'} does not exist"]


def test_missing_python_with_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE")
    code, lines, output = run(tmp_path, [(CELL, tmp_path / "a.gds", SCHEMATIC)])
    assert code == 1, output
    assert lines == ["lvs_klayout FAIL: PYTHON_EXE, a Python with the klayout module, is not set"]


@pytest.mark.parametrize("text, says", [
    ("library = 3\n", "is not a table"),
    ('[library]\ncells = "a"\nlayout = "{cell}.gds"\nschematic = "{cell}.spice"\n', "is not a list"),
    ('[library]\ncells = [1]\nlayout = "{cell}.gds"\nschematic = "{cell}.spice"\n', "1 is not a name or path"),
    ('[[cell]]\nname = "../a"\nlayout = "a.gds"\nschematic = "a.spice"\n', "is not a plain name"),
    ('cell = 3\n', "is not a list of tables"),
])
def test_configuration_of_the_wrong_type_rejected(tmp_path, text, says):
    path = tmp_path / "lvs.toml"
    path.write_text(text)
    with pytest.raises(lvs_klayout.Fault, match=re.escape(says)):
        lvs_klayout.cells(path)
