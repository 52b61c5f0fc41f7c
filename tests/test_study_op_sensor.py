import csv
import importlib.util
import math
import sys
from pathlib import Path

import pytest

from maads.spice import SimulationError
from maads.subset import committed_row

SCRIPT = Path(__file__).resolve().parents[1] / "study" / "op_sensor" / "run_study.py"
RUN = "build/study/op_sensor/test"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("op_sensor_study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def pair(middle, tempco, span):
    """cold and hot frequencies whose mean is middle and whose tempco over span is tempco"""
    return middle * (1 - tempco * span / 2), middle * (1 + tempco * span / 2)


def chain(start, tempcos, span):
    """frequencies on a grid of span with one tempco per step"""
    frequencies = [start]
    for tempco in tempcos:
        cold = frequencies[-1]
        frequencies.append(cold * (1 + tempco * span / 2) / (1 - tempco * span / 2))
    return frequencies


def rows_of(kind, corner, supply, temperatures, frequencies, seed="", run=RUN):
    return [{"kind": kind, "corner": corner, "supply_v": f"{supply:.2f}", "temperature_c": str(temperature),
             "seed": str(seed), "frequency_hz": f"{frequency:.12e}", "run": run}
            for temperature, frequency in zip(temperatures, frequencies)]


def step(study, middle, tempco, cold=120, hot=125):
    return study.steps_of(list(zip((cold, hot), pair(middle, tempco, hot - cold))))[0]


def sweep_entry(study, corner, supply, grid, tempcos, start=600e6, run=RUN):
    sweep = study.Sweep(corner, supply, "sweep", grid)
    points = list(zip(grid, chain(start, tempcos, grid[1] - grid[0])))
    return sweep, study.steps_of(points), run


# tempco and resolution

def test_tempco_and_resolution_by_hand(study):
    # 600 MHz falling 0.055 %/C, so 1/(f T_EN tc) at 3.0 us is 1/(600e6 3e-6 5.5e-4) = 1.0101 C
    found = step(study, 600e6, -0.00055)
    assert found["tempco"] == pytest.approx(-0.00055, rel=1e-9)
    assert found["frequency_hz"] == pytest.approx(600e6, rel=1e-12)
    assert (found["cold_c"], found["hot_c"]) == (120, 125)
    assert study.step_resolution(found, 3.0e-6) == pytest.approx(1.0101010, rel=1e-6)


def test_resolution_takes_no_extraction_ratio(study):
    entry = sweep_entry(study, "ss", study.HIGH, (105, 125), [-0.0005])
    made = study.resolution_row("op_resolution", study.HIGH, [entry])
    middle = entry[1][0]["frequency_hz"]
    assert made["figure"] == pytest.approx(1 / (middle * study.ENABLE_TIMES[study.HIGH] * 0.0005), rel=1e-9)


@pytest.mark.parametrize("magnitude, verdict", [(0.0499, "miss"), (0.0501, "pass")])
def test_tempco_row_at_its_limit(study, magnitude, verdict):
    made = study.tempco_row([sweep_entry(study, "ss", study.HIGH, study.SS_FINE, [-0.0006, -magnitude / 100,
                                                                                 -0.0006, -0.0006])])
    assert made["row"] == "op_tempco"
    assert made["figure"] == pytest.approx(magnitude, rel=1e-9)
    assert made["verdict"] == verdict
    assert made["where"] == "ss, 1.2 V, 110 to 115 C, 5 C step"


@pytest.mark.parametrize("name, supply, resolution, verdict", [
    ("op_resolution", 1.2, 1.99, "pass"), ("op_resolution", 1.2, 2.01, "miss"),
    ("op_resolution_low", 0.9, 1.99, "pass"), ("op_resolution_low", 0.9, 2.01, "miss")])
def test_resolution_rows_at_their_limit(study, name, supply, resolution, verdict):
    window = study.ENABLE_TIMES[supply]
    tempco = 0.0005 if supply == study.LOW else -0.0005
    middle = 1 / (resolution * window * 0.0005)
    sweep = study.Sweep("ff", supply, "fine", (45, 50))
    made = study.resolution_row(name, supply, [(sweep, study.steps_of(list(zip((45, 50), pair(middle, tempco, 5)))),
                                                RUN)])
    assert made["figure"] == pytest.approx(resolution, rel=1e-9)
    assert made["verdict"] == verdict
    assert f"T_EN {window * 1e6:g} us" in made["where"]


@pytest.mark.parametrize("count, verdict", [(8190.9, "pass"), (8191.1, "miss")])
def test_counter_at_its_limit(study, count, verdict):
    made = study.counter_row("counter_width", study.HIGH, [("ff", -55, count / study.ENABLE_TIMES[study.HIGH], RUN)])
    assert made["figure"] == pytest.approx(count, rel=1e-12)
    assert made["verdict"] == verdict


def test_low_setting_counted_in_its_own_window(study):
    made = study.counter_row("counter_width_low", study.LOW, [("ff", 125, 600e6, RUN)])
    assert made["figure"] == pytest.approx(600e6 * study.ENABLE_TIMES[study.LOW], rel=1e-12)
    assert study.ENABLE_TIMES[study.LOW] != study.ENABLE_TIMES[study.HIGH]


@pytest.mark.parametrize("supply, tempcos, verdict", [
    (0.9, [0.0003, 0.0002, 0.0004], "pass"), (0.9, [0.0003, -0.00001, 0.0004], "miss"),
    (1.2, [-0.0006, -0.0005, -0.0007], "pass"), (1.2, [-0.0006, 0.00001, -0.0007], "miss")])
def test_sign_row_needs_every_step_in_the_setting_direction(study, supply, tempcos, verdict):
    grid = (5, 25, 45, 65)
    sweep = study.Sweep("tt", supply, "sweep", grid)
    made = study.sign_row(sweep, list(zip(grid, chain(500e6, tempcos, 20))), RUN)
    assert made["verdict"] == verdict
    assert made["figure"] == pytest.approx((min(tempcos) if supply == study.LOW else max(tempcos)) * 100, rel=1e-9)
    assert "weakest step 25 to 45 C" in made["where"]


def test_turn_over_is_unbounded(study):
    steps = study.steps_of(list(zip((5, 25, 45), chain(500e6, [0.0003, -0.0001], 20))))
    assert math.isinf(study.worst_resolution(steps, 5.0e-6))
    made = study.resolution_row("op_resolution_low", study.LOW,
                                [(study.Sweep("tt", study.LOW, "sweep", (5, 25, 45)), steps, RUN)])
    assert math.isinf(made["figure"])
    assert made["verdict"] == "miss"


def test_unbounded_figure_printed_as_such(study):
    netlist = study.Netlist(Path("x.spice"), "sensor_op", "schematic", "0" * 16, "OUT")
    assert study.formatted(study.row("op_resolution", math.inf, "C", "max 2", False, "", RUN), netlist)[
        "figure"] == "unbounded"


# picks in either order

@pytest.mark.parametrize("weakest_first", [True, False])
def test_weakest_step_found_in_either_order(study, weakest_first):
    tempcos = [-0.00051, -0.0006, -0.0006, -0.0006]
    entry = sweep_entry(study, "ss", study.HIGH, study.SS_FINE, tempcos if weakest_first else tempcos[::-1])
    made = study.tempco_row([entry])
    assert made["figure"] == pytest.approx(0.051, rel=1e-9)
    assert made["where"].startswith("ss, 1.2 V, 105 to 110 C" if weakest_first else "ss, 1.2 V, 120 to 125 C")


@pytest.mark.parametrize("fine_first", [True, False])
def test_weakest_step_found_across_both_grids(study, fine_first):
    coarse = sweep_entry(study, "ss", study.HIGH, study.TEMPERATURES, [-0.0006] * 9, run="coarse")
    fine = sweep_entry(study, "ss", study.HIGH, study.SS_FINE, [-0.0006, -0.0006, -0.0006, -0.00052], run="fine")
    made = study.tempco_row([fine, coarse] if fine_first else [coarse, fine])
    assert made["figure"] == pytest.approx(0.052, rel=1e-9)
    assert made["run"] == "fine"


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_resolution_step_found_in_either_order(study, worst_first):
    steps = [step(study, 600e6, 0.0002, 45, 50), step(study, 600e6, 0.0003, 50, 55),
             step(study, 600e6, 0.00025, 55, 60)]
    found = study.worst_step(steps if worst_first else steps[::-1], 5.0e-6)
    assert (found["cold_c"], found["hot_c"]) == (45, 50)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_resolution_sweep_found_in_either_order(study, worst_first):
    ff = sweep_entry(study, "ff", study.LOW, (45, 65), [0.0002], run="ff")
    tt = sweep_entry(study, "tt", study.LOW, (45, 65), [0.0004], run="tt")
    made = study.resolution_row("op_resolution_low", study.LOW, [ff, tt] if worst_first else [tt, ff])
    assert made["run"] == "ff"


@pytest.mark.parametrize("worst_first", [True, False])
def test_fine_deck_placed_on_the_worst_20_c_step(study, worst_first):
    tempcos = [0.0004] * 9
    tempcos[1 if worst_first else 7] = 0.0002
    rows = rows_of("sweep", "ff", study.LOW, study.TEMPERATURES, chain(600e6, tempcos, 20))
    fine = study.fine_sweep(rows)
    assert fine.grid == ((-35, -30, -25, -20, -15) if worst_first else (85, 90, 95, 100, 105))
    assert fine.kind == "fine"


@pytest.mark.parametrize("fastest_first", [True, False])
def test_fastest_sample_found_in_either_order(study, fastest_first):
    seeds = (1, 2, 3)
    frequencies = [1.21e9, 1.20e9, 1.19e9] if fastest_first else [1.19e9, 1.20e9, 1.21e9]
    rows = [entry for seed, frequency in zip(seeds, frequencies)
            for entry in rows_of("fastest", "ff", study.HIGH, (-55,), (frequency,), seed, f"{RUN}/seed{seed}")]
    frequency, seed, run = study.fastest_sample(rows, seeds)
    assert frequency == pytest.approx(1.21e9)
    assert seed == (1 if fastest_first else 3)
    assert run.endswith(f"seed{seed}")
    made = {entry["row"]: entry for entry in study.fastest_rows(rows, seeds)}
    assert made["fastest_frequency_mc"]["figure"] == pytest.approx(1.21)
    assert made["prescaler_check_frequency"]["figure"] == pytest.approx(1.452)
    assert made["counter_width_mc"]["figure"] == pytest.approx(1.21e9 * study.ENABLE_TIMES[study.HIGH])


@pytest.mark.parametrize("largest_first", [True, False])
def test_largest_count_found_in_either_order(study, largest_first):
    points = [("ff", -55, 1.2e9, "cold"), ("ff", 125, 1.1e9, "hot")]
    made = study.counter_row("counter_width", study.HIGH, points if largest_first else points[::-1])
    assert made["figure"] == pytest.approx(1.2e9 * study.ENABLE_TIMES[study.HIGH])
    assert made["run"] == "cold"
    assert made["where"].startswith("ff, -55 C, 1.2 V")


# mismatch statistics

def test_tempco_mismatch_by_hand(study):
    # magnitudes 0.052, 0.054 and 0.056 %/C: mean 0.054, sigma 0.002, mean less three sigma 0.048
    # f |tc| is 1/(1.0 C T_EN_HIGH) in every sample, so every resolution is 1.0 C
    magnitudes = (0.00052, 0.00054, 0.00056)
    window = study.ENABLE_TIMES[study.HIGH]
    steps = [step(study, 1 / (1.0 * window * magnitude), -magnitude) for magnitude in magnitudes]
    made = {entry["row"]: entry for entry in study.tempco_mismatch(steps, steps[1], "here", RUN)}
    assert made["mc_ss_1.2v_nominal"]["figure"] == pytest.approx(0.054, rel=1e-9)
    assert made["mc_ss_1.2v_mean"]["figure"] == pytest.approx(0.054, rel=1e-9)
    assert made["mc_ss_1.2v_sigma"]["figure"] == pytest.approx(0.002, rel=1e-6)
    assert made["op_tempco_mc"]["figure"] == pytest.approx(0.048, rel=1e-6)
    assert made["op_tempco_mc"]["verdict"] == "miss"
    assert made["mc_ss_1.2v_smallest"]["figure"] == pytest.approx(0.052, rel=1e-9)
    assert made["mc_ss_1.2v_smallest"]["where"] == "here, 0 below 0.05 %/C"
    assert made["op_resolution_mc"]["figure"] == pytest.approx(1.0, rel=1e-6)
    assert made["op_resolution_mc"]["verdict"] == "pass"
    assert made["mc_ss_1.2v_resolution_largest"]["figure"] == pytest.approx(1.0, rel=1e-6)


def test_resolution_mismatch_by_hand(study):
    # resolutions 1.0, 1.4 and 1.8 C at 0.025 %/C and T_EN_LOW: mean 1.4, sigma 0.4, mean plus three sigma 2.6
    window = study.ENABLE_TIMES[study.LOW]
    steps = [step(study, 1 / (resolution * window * 0.00025), 0.00025, 45, 50) for resolution in (1.0, 1.4, 1.8)]
    made = {entry["row"]: entry for entry in study.resolution_mismatch(steps, steps[0], "here", RUN)}
    assert made["mc_ff_0.9v_mean"]["figure"] == pytest.approx(0.025, rel=1e-9)
    assert made["mc_ff_0.9v_smallest"]["verdict"] == "pass"
    assert made["mc_ff_0.9v_resolution_nominal"]["figure"] == pytest.approx(1.0, rel=1e-9)
    assert made["mc_ff_0.9v_resolution_mean"]["figure"] == pytest.approx(1.4, rel=1e-9)
    assert made["mc_ff_0.9v_resolution_sigma"]["figure"] == pytest.approx(0.4, rel=1e-9)
    assert made["op_resolution_low_mc"]["figure"] == pytest.approx(2.6, rel=1e-9)
    assert made["op_resolution_low_mc"]["verdict"] == "miss"
    assert made["mc_ff_0.9v_resolution_largest"]["figure"] == pytest.approx(1.8, rel=1e-9)
    assert made["mc_ff_0.9v_resolution_largest"]["verdict"] == "pass"


def test_sample_of_the_wrong_sign_fails_the_sign_row(study):
    steps = [step(study, 600e6, tempco, 45, 50) for tempco in (0.0003, -0.00001, 0.0002)]
    made = {entry["row"]: entry for entry in study.resolution_mismatch(steps, steps[0], "here", RUN)}
    assert made["mc_ff_0.9v_smallest"]["verdict"] == "miss"


def test_sample_steps_read_cold_then_hot_per_seed(study):
    rows = []
    for seed, tempco in ((1, -0.0005), (2, -0.0006)):
        rows += rows_of("mismatch", "ss", study.HIGH, (125, 120), pair(700e6, tempco, 5)[::-1], seed)
    steps = study.sample_steps(rows, "mismatch", "ss", study.HIGH, 120, 125, (1, 2))
    assert [found["tempco"] for found in steps] == pytest.approx([-0.0005, -0.0006], rel=1e-9)


# input refused

def test_missing_temperature_refused(study):
    grid = study.TEMPERATURES
    rows = rows_of("sweep", "tt", study.LOW, grid[:3] + grid[4:], chain(500e6, [0.0003] * 8, 20))
    with pytest.raises(ValueError, match="no frequency at 5 C"):
        study.points_of(rows, study.Sweep("tt", study.LOW, "sweep", grid))


@pytest.mark.parametrize("field, value", [("frequency_hz", "fast"), ("frequency_hz", ""), ("frequency_hz", "nan"),
                                          ("frequency_hz", "-6e8"), ("temperature_c", "cold")])
def test_garbled_point_refused(study, field, value):
    rows = rows_of("sweep", "tt", study.LOW, (5, 25), (500e6, 501e6))
    rows[1][field] = value
    with pytest.raises(ValueError):
        study.points_of(rows, study.Sweep("tt", study.LOW, "sweep", (5, 25)))


def test_empty_sample_list_refused(study):
    with pytest.raises(study.StudyError, match="no samples"):
        study.statistics([])
    with pytest.raises(study.StudyError, match="no samples"):
        study.sample_steps([], "mismatch", "ss", study.HIGH, 120, 125, ())
    with pytest.raises(study.StudyError, match="no samples"):
        study.fastest_sample([], ())


def test_missing_sample_refused(study):
    rows = rows_of("mismatch", "ss", study.HIGH, (120, 125), (700e6, 698e6), 1)
    with pytest.raises(study.StudyError, match="no sample of seed 2"):
        study.sample_steps(rows, "mismatch", "ss", study.HIGH, 120, 125, (1, 2))


def test_sample_missing_a_temperature_refused(study):
    rows = rows_of("mismatch", "ss", study.HIGH, (120,), (700e6,), 1)
    with pytest.raises(ValueError, match="no frequency at 125"):
        study.sample_steps(rows, "mismatch", "ss", study.HIGH, 120, 125, (1,))


def test_missing_fastest_sample_refused(study):
    rows = rows_of("fastest", "ff", study.HIGH, (-55,), (1.2e9,), 1)
    with pytest.raises(study.StudyError, match="0 rows of seed 2"):
        study.fastest_sample(rows, (1, 2))


def test_one_sample_has_no_sigma(study):
    with pytest.raises(ValueError, match="two samples"):
        study.statistics([0.05])


def test_repeated_point_must_agree(study):
    fine = study.Sweep("ff", study.LOW, "fine", (45, 50, 55, 60, 65))
    rows = (rows_of("sweep", "ff", study.LOW, (45, 65), (617e6, 620e6))
            + rows_of("fine", "ff", study.LOW, (45, 65), (617e6, 620e6)))
    study.check_repeat(rows, fine)
    rows[-1]["frequency_hz"] = "6.2001e8"
    with pytest.raises(study.StudyError, match="65 C gave"):
        study.check_repeat(rows, fine)


# netlist

SENSOR = """* a sensor
.include ring.spice
.subckt sensor_op ENABLE CLEAR RESET Q0 Q1 Q2 Q3
+ VRING VCOUNT VSS
XRING q {out} lead VRING VSS ring
.ends sensor_op
"""


def write_netlist(folder, out="OUT"):
    (folder / "ring.spice").write_text(".subckt ring ENABLE OUT LEAD VRING VSS\n.ends ring\n")
    path = folder / "sensor_op.spice"
    path.write_text(SENSOR.format(out=out))
    return path


@pytest.mark.parametrize("out", ["OUT", "out"])
def test_probe_found_in_either_case(study, tmp_path, out):
    netlist = study.load_netlist(write_netlist(tmp_path, out), "sensor_op", "extracted")
    assert netlist.probe == out
    assert "v(x1.{0})".format(out) in study.deck(netlist, "ss", 1.2, [study.block(125, 1.3e-9)])


def test_missing_probe_refused(study, tmp_path):
    with pytest.raises(study.StudyError, match=r"no node OUT to probe, only out__label20xt0"):
        study.load_netlist(write_netlist(tmp_path, "out__label20xt0"), "sensor_op", "extracted")


def test_wrong_ports_refused(study, tmp_path):
    path = write_netlist(tmp_path)
    path.write_text(path.read_text().replace("+ VRING VCOUNT VSS", "+ VRING VSS"))
    with pytest.raises(study.StudyError, match="has the ports"):
        study.load_netlist(path, "sensor_op", "extracted")


def test_missing_cell_or_file_refused(study, tmp_path):
    with pytest.raises(study.StudyError, match="no subcircuit sensor_x"):
        study.load_netlist(write_netlist(tmp_path), "sensor_x", "extracted")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.load_netlist(tmp_path / "none.spice", "sensor_op", "extracted")


def test_digest_keeps_through_comment_edits(study, tmp_path):
    path = write_netlist(tmp_path)
    before = study.digest(path)
    path.write_text("* another title\n\n" + path.read_text().replace("XRING", "* the ring\n  XRING"))
    assert study.digest(path) == before
    path.write_text(path.read_text().replace("XRING q", "XRING qx"))
    assert study.digest(path) != before


def test_digest_follows_included_files(study, tmp_path):
    path = write_netlist(tmp_path)
    before = study.digest(path)
    (tmp_path / "ring.spice").write_text(".subckt ring ENABLE OUT LEAD VRING VSS\nR1 OUT 0 1k\n.ends ring\n")
    assert study.digest(path) != before
    (tmp_path / "ring.spice").unlink()
    with pytest.raises(study.StudyError, match="does not exist"):
        study.digest(path)


def test_project_netlists_probed(study):
    schematic = study.load_netlist(study.SCHEMATIC, "sensor_op", "schematic")
    assert schematic.probe == "OUT"
    assert schematic.committed
    extracted = study.ROOT / "build" / "extracted" / "sensor_ktd.spice"
    if extracted.exists():
        assert study.load_netlist(extracted, "sensor_ktd", "extracted").probe == "out"


# decks

def test_deck_runs_every_temperature_in_one_session(study):
    netlist = study.load_netlist(study.SCHEMATIC, "sensor_op", "schematic")
    text = study.deck(netlist, "ss", 1.2, [study.block(120, 1.3e-9), study.block(125, 1.3e-9)])
    assert text.count("\ntran ") == 2
    assert text.index("option temp=120") < text.index("option temp=125")
    assert "uic" in text and "td=6e-09" in text and "rise=6" in text and "rise=16" in text
    assert "vring vring 0 pwl(0 0 1e-09 1.2)" in text and "vcount vcount 0 pwl(0 0 1e-09 1.2)" in text
    assert "venable enable 0 pwl(0 0 6e-09 0 6.05e-09 1.2)" in text
    assert f"sha256 {netlist.digest}" in text.splitlines()[0]


class Recorder:
    def __init__(self):
        self.added = []

    def add(self, key, folder, deck, blocks, seed=1, loaded=False):
        self.added.append((key, folder, deck, seed))


def test_samples_take_the_mismatch_section_and_their_seed(study, tmp_path):
    netlist = study.load_netlist(study.SCHEMATIC, "sensor_op", "schematic")
    batch = Recorder()
    study.add(batch, netlist, tmp_path, "mismatch", "ff", study.LOW, [study.block(45, 1.6e-9)], 7)
    study.add(batch, netlist, tmp_path, "sweep", "ff", study.LOW, [study.block(45, 1.6e-9)])
    (key, folder, deck, seed), (nominal_key, nominal_folder, nominal_deck, nominal_seed) = batch.added
    assert key == ("sensor_op", "mismatch", "ff", 0.9, 7) and seed == 7
    assert folder == tmp_path / "mismatch" / "ff_0.90v" / "seed7"
    assert ".lib cornerMOSlv.lib mos_ff_mismatch" in deck
    assert ".lib cornerMOSlv.lib mos_ff\n" in nominal_deck and nominal_seed == 1
    assert nominal_folder == tmp_path / "sweep" / "ff_0.90v"


def test_two_temperature_run_measured(study):
    # two short transients of the schematic, the edges counted from the first rise after Enable
    netlist = study.load_netlist(study.SCHEMATIC, "sensor_op", "schematic")
    blocks = [(study.label_of(temperature), temperature, 20e-12, study.ENABLE_AT + 6e-9, (1, 3))
              for temperature in (-55, 125)]
    batch = study.op_ring.Batch(2)

    # op_ring names each run by its folder under the project, so the run goes under build
    batch.add(("sensor_op", "sweep", "tt", 1.2), study.RUNS / "test" / "two_temperatures",
              study.deck(netlist, "tt", 1.2, blocks), blocks, loaded=True)
    rows = study.tagged(study.op_ring.collect(batch.run()), netlist)
    assert [entry["temperature_c"] for entry in rows] == [-55, 125]
    cold, hot = (float(entry["frequency_hz"]) for entry in rows)
    assert 0.5e9 < hot < cold < 1.0e9
    assert rows[0]["netlist"] == "schematic" and rows[0]["netlist_sha256"] == netlist.digest


def test_run_too_short_for_its_edges_fails(study, tmp_path):
    netlist = study.load_netlist(study.SCHEMATIC, "sensor_op", "schematic")
    blocks = [("t25", 25, 20e-12, study.ENABLE_AT + 2e-9, (6, 16))]
    batch = study.op_ring.Batch(1)
    batch.add(("sensor_op", "sweep", "tt", 1.2), tmp_path / "run", study.deck(netlist, "tt", 1.2, blocks), blocks,
              loaded=True)
    with pytest.raises(SimulationError):
        batch.run()


def test_failed_run_writes_no_table(study, tmp_path, monkeypatch, capsys):
    def failing(jobs, workers=None):
        raise SimulationError(tmp_path, "1 of 1 runs failed")

    monkeypatch.setattr(study.op_ring, "run_all", failing)
    monkeypatch.setattr(study, "RUNS", tmp_path / "runs")
    path = write_netlist(tmp_path)
    assert study.main(["--netlist", str(path), "--parts", "fastest", "--workers", "1"]) == 1
    assert "1 of 1 runs failed" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.csv"))


def test_decks_include_a_copy_of_the_netlist(study, tmp_path):
    path = write_netlist(tmp_path)
    netlist = study.load_netlist(path, "sensor_op", "extracted")
    copy = study.snapshot(netlist, tmp_path / "runs" / "netlist")
    assert copy.deck_path == tmp_path / "runs" / "netlist" / "sensor_op.spice"
    assert (tmp_path / "runs" / "netlist" / "ring.spice").exists()
    assert copy.digest == netlist.digest and copy.path == netlist.path
    assert f".include {copy.deck_path}" in study.deck(copy, "ss", 1.2, [study.block(125, 1.3e-9)])

    # an edit after the copy reaches neither the decks nor the digest they record
    path.write_text(path.read_text().replace("XRING q", "XRING qx"))
    assert study.digest(copy.deck_path) == copy.digest != study.digest(path)


def test_include_outside_the_netlist_folder_refused(study, tmp_path):
    (tmp_path / "sub").mkdir()
    path = write_netlist(tmp_path / "sub")
    path.write_text(path.read_text().replace(".include ring.spice", ".include ../ring.spice"))
    (tmp_path / "ring.spice").write_text(".subckt ring ENABLE OUT LEAD VRING VSS\n.ends ring\n")
    netlist = study.load_netlist(path, "sensor_op", "extracted")
    with pytest.raises(study.StudyError, match="outside its own folder"):
        study.snapshot(netlist, tmp_path / "runs" / "netlist")


# tables

def test_merged_replaces_only_its_own_source(study, tmp_path):
    path = tmp_path / "summary.csv"
    old = [{"netlist": "extracted", "row": "op_tempco", "figure": "0.051"},
           {"netlist": "schematic", "row": "op_tempco", "figure": "0.054"}]
    study.write_csv(path, old)
    made = study.merged(path, [{"netlist": "schematic", "row": "op_tempco", "figure": "0.055"}], "schematic")
    assert made == [{"netlist": "schematic", "row": "op_tempco", "figure": "0.055"}, old[0]]


def test_merged_refuses_other_columns(study, tmp_path):
    path = tmp_path / "summary.csv"
    study.write_csv(path, [{"netlist": "extracted", "row": "op_tempco"}])
    with pytest.raises(study.StudyError, match="columns"):
        study.merged(path, [{"netlist": "schematic", "row": "op_tempco", "figure": "0.055"}], "schematic")


# options and subset

def test_subset_takes_no_parts(study):
    with pytest.raises(SystemExit):
        study.parse(["--subset", "--parts", "nominal"])


def test_schematic_and_netlist_exclusive(study):
    with pytest.raises(SystemExit):
        study.parse(["--schematic", "--netlist", "x.spice"])


@pytest.mark.parametrize("count", ["0", "-2", "two"])
def test_no_workers_refused(study, count):
    with pytest.raises(SystemExit):
        study.parse(["--workers", count])


def made_row(study, netlist):
    entry = study.row("op_tempco", 0.05501, "%/C", "min 0.05", True, "ss, 1.2 V, 120 to 125 C, 5 C step", RUN)
    return study.formatted(entry, netlist)


def committed_table(study, tmp_path, made):
    path = tmp_path / "summary.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(made))
        writer.writeheader()
        writer.writerow(made)
    return path


def schematic(study):
    return study.Netlist(study.SCHEMATIC, "sensor_op", "schematic", "1" * 16, "OUT")


def test_subset_row_equal_but_for_its_run_passes(study, tmp_path):
    netlist = schematic(study)
    table = committed_table(study, tmp_path, made_row(study, netlist))
    passed, lines = study.subset_verdict(dict(made_row(study, netlist), run="elsewhere"), netlist, table)
    assert passed
    assert lines[-1] == "row equals the committed row in all 10 compared fields, run not compared"


@pytest.mark.parametrize("field, value", [("figure", "0.05502"), ("netlist_sha256", "2" * 16),
                                          ("where", "ss, 1.2 V, 115 to 120 C, 5 C step")])
def test_subset_row_with_a_changed_field_fails(study, tmp_path, field, value):
    netlist = schematic(study)
    table = committed_table(study, tmp_path, made_row(study, netlist))
    passed, lines = study.subset_verdict(dict(made_row(study, netlist), **{field: value}), netlist, table)
    assert not passed
    assert lines[0].startswith(f"{field}: made {value!r}")


def test_subset_row_of_the_other_netlist_not_taken(study, tmp_path):
    netlist = schematic(study)
    table = committed_table(study, tmp_path, made_row(study, netlist))
    extracted = study.Netlist(study.EXTRACTED, "sensor_op", "extracted", "1" * 16, "out")
    passed, lines = study.subset_verdict(made_row(study, extracted), extracted, table)
    assert not passed
    assert "0 rows with netlist extracted, row op_tempco, not 1" in lines[0]


def test_committed_summary_holds_one_subset_row_per_netlist(study):
    table = study.STUDY / "summary.csv"
    if not table.exists():
        pytest.skip("no committed summary yet")
    with open(table, newline="") as handle:
        sources = {entry["netlist"] for entry in csv.DictReader(handle)}
    assert sources <= set(study.SOURCES)
    for source in sources:
        _, entry = committed_row(table, {"netlist": source, "row": study.SUBSET_ROW})
        assert entry["verdict"] in ("pass", "miss")
