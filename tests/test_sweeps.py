import pytest

from maads.devices import Device
from maads.model.vins import read_curves
from maads.sweeps import CURVES, current_column, grid, run_name, run_sweeps, sweep_deck, sweep_devices, sweep_jobs


def test_grid_runs_from_0_to_1v2_in_5mv_steps():
    points = grid()
    assert len(points) == 241
    assert points[0] == 0.0 and points[1] == 0.005 and points[-1] == 1.2


def test_devices_at_both_widths_and_every_length():
    devices = sweep_devices()
    assert len(devices) == 36
    assert {(d.kind, d.w_nm) for d in devices} == {("nmos", 1000), ("nmos", 150), ("pmos", 1000), ("pmos", 300)}
    assert sorted({d.l_nm for d in devices}) == [130, 150, 160, 180, 200, 250, 350, 500, 1000]


def test_deck_wires_each_device_diode_connected_with_its_own_sense():
    deck = sweep_deck("sf", -55, [Device("nmos", 150, 130), Device("pmos", 300, 1000)])
    assert ".lib cornerMOSlv.lib mos_sf" in deck
    assert ".options temp=-55" in deck
    assert "vs_nmos_w150_l130 supply n_nmos_w150_l130 0" in deck
    assert "xnmos_w150_l130 n_nmos_w150_l130 n_nmos_w150_l130 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1" in deck
    assert "xpmos_w300_l1000 0 0 n_pmos_w300_l1000 n_pmos_w300_l1000 sg13_lv_pmos w=0.3u l=1u ng=1" in deck
    assert "dc vsupply 0 1.2 0.005" in deck
    assert "wrdata curves.txt v(tsense) i(vs_nmos_w150_l130) i(vs_pmos_w300_l1000)" in deck


def test_unknown_corner_refused():
    with pytest.raises(ValueError, match="corner 'tt_mismatch'"):
        sweep_deck("tt_mismatch", 27, sweep_devices())


def test_one_folder_per_corner_and_temperature(tmp_path):
    folders = [job.folder.name for job in sweep_jobs(tmp_path)]
    assert len(folders) == len(set(folders)) == 15
    assert run_name("ff", -55) == "ff_m55" and run_name("ff", 125) == "ff_p125" and "tt_p27" in folders


def test_sweep_writes_curves_at_the_simulated_temperature(tmp_path):
    devices = [Device("nmos", 1000, 500), Device("pmos", 1000, 500)]
    results = run_sweeps(tmp_path, corners=("tt",), temperatures_c=(-55, 125), devices=devices)
    assert [result.folder.name for result in results] == ["tt_m55", "tt_p125"]
    for temperature, result in zip((-55, 125), results):
        curves = read_curves(result.folder / CURVES, grid())
        assert set(curves) == {current_column(device) for device in devices}
        for curve in curves.values():
            assert curve.temperature_c == temperature
            assert curve.currents[0] == 0.0 and 1e-6 < curve.currents[-1] < 1e-3


def test_wrong_kit_refused(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        run_sweeps(tmp_path / "runs", kit="nokit", corners=("tt",))
    assert not (tmp_path / "runs").exists()
