import pytest

from maads.spice import Job, SimulationError, parse_values, run, run_all

DIODE = """* diode-connected nmos
.lib cornerMOSlv.lib mos_tt
vd d 0 0.6
xm d d 0 0 {model} w=1u l=0.13u ng=1
.control
op
let current = -i(vd)
print current
{extra}
.endc
.end
"""

PULSE = """* one pulse and two edge measures
vp p 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 p 0 1k
.tran 0.1n 5n
.meas tran first when v(p)=0.5 rise=1
.meas tran {second} when v(p)=0.5 rise={rise}
.end
"""


def test_values_read(tmp_path):
    result = run(Job(tmp_path / "run", DIODE.format(model="sg13_lv_nmos", extra=""), ("current",)))
    assert 1e-6 < result.values["current"] < 1e-3
    assert result.cpu_seconds > 0
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_seed_written(tmp_path):
    run(Job(tmp_path / "run", PULSE.format(second="second", rise=1), ("first",), seed=17))
    assert "set rndseed=17" in (tmp_path / "run" / ".spiceinit").read_text()


def test_mismatch_draw_repeats_with_its_seed(tmp_path):
    deck = DIODE.format(model="sg13_lv_nmos", extra="").replace("mos_tt", "mos_tt_mismatch")
    currents = [run(Job(tmp_path / f"run{index}", deck, ("current",), seed=seed)).values["current"]
                for index, seed in enumerate((5, 5, 6))]
    assert currents[0] == currents[1]
    assert currents[0] != currents[2]


def test_failed_measure_fails(tmp_path):
    with pytest.raises(SimulationError, match=r"run .*/run: ngspice reported .*measure  second"):
        run(Job(tmp_path / "run", PULSE.format(second="second", rise=5), ("first",)))


def test_missing_value_fails(tmp_path):
    with pytest.raises(SimulationError, match="no value printed for second"):
        run(Job(tmp_path / "run", PULSE.format(second="other", rise=1), ("first", "second")))


def test_garbled_value_line_fails(tmp_path):
    deck = DIODE.format(model="sg13_lv_nmos", extra='echo "gain = 3.1x"')
    with pytest.raises(SimulationError, match="gain = 3.1x"):
        run(Job(tmp_path / "run", deck, ("current",)))


def test_unknown_model_fails(tmp_path):
    with pytest.raises(SimulationError, match=str(tmp_path / "run")):
        run(Job(tmp_path / "run", DIODE.format(model="sg13_lv_nmosx", extra=""), ("current",)))


def test_wrong_kit_fails(tmp_path):
    job = Job(tmp_path / "run", DIODE.format(model="sg13_lv_nmos", extra=""), ("current",))
    with pytest.raises(ValueError, match="nokit"):
        run(job, kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        run_all([job], kit="nokit")
    assert not (tmp_path / "run").exists()


def test_parse_values_takes_first_token():
    values = parse_values("delay              =  1.25e-10 targ=  3.1e-09 trig=  2.9e-09\n", "here")
    assert values == {"delay": 1.25e-10}


def test_run_all_keeps_order_and_reports_each_failure(tmp_path):
    good = [Job(tmp_path / f"good{index}", PULSE.format(second="second", rise=1), ("second",))
            for index in range(3)]
    results = run_all(good, workers=2)
    assert [result.folder for result in results] == [job.folder for job in good]

    bad = Job(tmp_path / "bad", PULSE.format(second="second", rise=5), ("second",))
    with pytest.raises(SimulationError, match=r"1 of 4 runs failed(.|\n)*bad"):
        run_all(good + [bad], workers=2)


@pytest.mark.parametrize("workers", [0, -1, 1.5])
def test_run_all_refuses_no_workers(tmp_path, workers):
    job = Job(tmp_path / "run", PULSE.format(second="second", rise=1))
    with pytest.raises(ValueError, match="workers must be a whole number of 1 or more"):
        run_all([job], workers=workers)
    assert not (tmp_path / "run").exists()


def test_shared_folder_rejected(tmp_path):
    job = Job(tmp_path / "run", PULSE.format(second="second", rise=1))
    with pytest.raises(ValueError, match="share"):
        run_all([job, job])


def test_foreign_folder_not_cleared(tmp_path):
    (tmp_path / "notes.txt").write_text("keep")
    with pytest.raises(SimulationError, match="refusing"):
        run(Job(tmp_path, PULSE.format(second="second", rise=1)))
    assert (tmp_path / "notes.txt").read_text() == "keep"
