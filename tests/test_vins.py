import pytest

from maads.model.vins import (CURRENT_FLOOR_A, TABLE_COLUMNS, Curve, find_crossing, predict_sign, read_curves,
                              read_table)
from maads.sweeps import grid

GRID = grid()
COLUMN = "i(vs_nmos_w1000_l500)"


def crossing_pair(crossing_v, voltages=GRID):
    cold = [100e-6 * v for v in voltages]
    hot = [current + 10e-6 * (crossing_v - v) for current, v in zip(cold, voltages)]
    return Curve("cold", -55, voltages, tuple(cold)), Curve("hot", 125, voltages, tuple(hot))


def write_curves(path, temperature_c, currents, voltages=GRID):
    lines = [f" v-sweep         v(tsense)       {COLUMN} "]
    lines += [f" {v:.8e} {temperature_c:.8e} {current:.8e} " for v, current in zip(voltages, currents)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_crossing_just_inside_the_sweep_found():
    crossing = find_crossing(*crossing_pair(1.1975))
    assert crossing.vins_v == pytest.approx(1.1975, abs=1e-9)
    assert crossing.current_a == pytest.approx(119.75e-6, rel=1e-9)
    assert (crossing.below, crossing.above) == ("RD", "ND")


def test_crossing_just_outside_the_sweep_refused():
    with pytest.raises(ValueError, match="no crossing of cold at -55 C and hot at 125 C between 0 and 1.2 V"):
        find_crossing(*crossing_pair(1.2025))


def test_crossing_on_a_grid_point_taken_there():
    crossing = find_crossing(*crossing_pair(0.6))
    assert crossing.vins_v == pytest.approx(0.6, abs=1e-12)


def test_curve_order_does_not_matter():
    cold, hot = crossing_pair(0.5812)
    assert find_crossing(cold, hot) == find_crossing(hot, cold)
    assert find_crossing(hot, cold).vins_v == pytest.approx(0.5812, abs=1e-9)


def test_signs_follow_the_temperature_not_the_position():
    first, second = crossing_pair(0.5812)
    relabelled = (Curve("first", 125, first.voltages, first.currents),
                  Curve("second", -55, second.voltages, second.currents))
    for pair in (relabelled, relabelled[::-1]):
        crossing = find_crossing(*pair)
        assert (crossing.below, crossing.above) == ("ND", "RD")
        assert crossing.vins_v == pytest.approx(0.5812, abs=1e-9)


def test_files_in_both_orders_give_one_crossing(tmp_path):
    cold, hot = crossing_pair(0.7103)
    cold_path = write_curves(tmp_path / "cold.txt", -55, cold.currents)
    hot_path = write_curves(tmp_path / "hot.txt", 125, hot.currents)
    cold_curve = read_curves(cold_path, GRID)[COLUMN]
    hot_curve = read_curves(hot_path, GRID)[COLUMN]
    assert cold_curve.temperature_c == -55 and hot_curve.temperature_c == 125
    assert find_crossing(cold_curve, hot_curve) == find_crossing(hot_curve, cold_curve)
    assert find_crossing(hot_curve, cold_curve).vins_v == pytest.approx(0.7103, abs=1e-6)


def test_two_crossings_refused():
    cold = [100e-6 * v for v in GRID]
    hot = [current + 10e-6 * (v - 0.4) * (v - 0.9) for current, v in zip(cold, GRID)]
    with pytest.raises(ValueError, match=r"2 crossings of cold and hot, at 0\.4000, 0\.9000 V"):
        find_crossing(Curve("cold", -55, GRID, tuple(cold)), Curve("hot", 125, GRID, tuple(hot)))


def test_unequal_grids_refused():
    cold, _ = crossing_pair(0.6)
    shifted = tuple(v + 0.001 for v in GRID)
    _, hot = crossing_pair(0.6, shifted)
    with pytest.raises(ValueError, match="cold and hot have unequal voltage grids"):
        find_crossing(cold, hot)
    _, short = crossing_pair(0.6, GRID[:-1])
    with pytest.raises(ValueError, match="unequal voltage grids"):
        find_crossing(short, cold)


def test_same_temperature_refused():
    cold, hot = crossing_pair(0.6)
    with pytest.raises(ValueError, match="both at -55 C"):
        find_crossing(cold, Curve("hot", -55, hot.voltages, hot.currents))


def test_sign_change_below_the_floor_ignored_and_just_above_counted():
    def pair(level):
        # a spurious sign change at 0.05 V at the given current level, then a real crossing at 0.6 V
        cold, hot = [], []
        for v in GRID:
            if v <= 0.1:
                cold.append(level)
                hot.append(level * (1.5 if 0.05 < v else 0.5) if v > 0 else 0.0)
            else:
                cold.append(100e-6 * v)
                hot.append(100e-6 * v + 10e-6 * (0.6 - v))
        return Curve("cold", -55, GRID, tuple(cold)), Curve("hot", 125, GRID, tuple(hot))

    assert find_crossing(*pair(0.6 * CURRENT_FLOOR_A)).vins_v == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(ValueError, match="2 crossings"):
        find_crossing(*pair(1.1 * CURRENT_FLOOR_A))


def test_equal_curves_refused_at_the_limit():
    def pair(spread):
        # hot differs from cold by at most the given share, with one crossing at 0.6 V
        cold = [100e-6 * (0.1 + v) for v in GRID]
        hot = [current * (1 + spread * (0.6 - v) / 0.6) for current, v in zip(cold, GRID)]
        return Curve("cold", -55, GRID, tuple(cold)), Curve("hot", 125, GRID, tuple(hot))

    assert find_crossing(*pair(0.0011)).vins_v == pytest.approx(0.6, abs=1e-6)
    for spread in (0.0009, 0.0):
        with pytest.raises(ValueError, match="ignore the temperature"):
            find_crossing(*pair(spread))


def test_missing_column_refused(tmp_path):
    cold, _ = crossing_pair(0.6)
    path = write_curves(tmp_path / "curves.txt", -55, cold.currents)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [" ".join(line.split()[:2]) for line in lines[1:]]) + "\n")
    with pytest.raises(ValueError, match=r"curves.txt line 2: 2 fields under a header of 3 columns"):
        read_curves(path, GRID)

    path.write_text(path.read_text().replace("v(tsense)", "v(other)"))
    with pytest.raises(ValueError, match="no temperature column"):
        read_curves(path, GRID)


def test_truncated_file_refused(tmp_path):
    cold, _ = crossing_pair(0.6)
    path = write_curves(tmp_path / "curves.txt", -55, cold.currents)
    text = path.read_text()

    path.write_text(text[:-9])
    with pytest.raises(ValueError, match="truncated"):
        read_curves(path, GRID)

    lines = text.splitlines(keepends=True)
    path.write_text("".join(lines[:121]))
    with pytest.raises(ValueError, match="holds 120 of the sweep's 241 points"):
        read_curves(path, GRID)


@pytest.mark.parametrize("old, new, message", [
    ("1.00000000e-02", "1.0000000xe-02", "not a number"),
    ("1.00000000e-02", "nan", "not a finite number"),
    (" v-sweep", " voltage", "header"),
])
def test_garbled_file_refused(tmp_path, old, new, message):
    cold, _ = crossing_pair(0.6)
    path = write_curves(tmp_path / "curves.txt", -55, cold.currents)
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        read_curves(path, GRID)


def test_empty_file_and_drifting_temperature_refused(tmp_path):
    path = tmp_path / "curves.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_curves(path, GRID)

    cold, _ = crossing_pair(0.6)
    write_curves(path, -55, cold.currents)
    path.write_text(path.read_text().replace("-5.50000000e+01", "2.70000000e+01", 1))
    with pytest.raises(ValueError, match="temperature column is not constant"):
        read_curves(path, GRID)


def write_table(path, nmos_v, pmos_v, corner="tt", length="0.13"):
    lines = ["# generated by a test", ",".join(TABLE_COLUMNS),
             f"nmos,1.00,{length},{corner},{nmos_v:.4f},100,RD,ND",
             f"pmos,1.00,{length},{corner},{pmos_v:.4f},50,RD,ND"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("nmos_v, pmos_v", [(0.8, 0.9), (0.9, 0.8)])
def test_sign_near_and_between_the_crossings(tmp_path, nmos_v, pmos_v):
    table = write_table(tmp_path / "table.csv", nmos_v, pmos_v)
    assert predict_sign(0.8 - 0.021, "tt", 0.13, table=table) == "RD"
    assert predict_sign(0.9 + 0.021, "tt", 0.13, table=table) == "ND"
    for supply in (0.8 - 0.019, 0.8 + 0.019, 0.9 - 0.019, 0.9 + 0.019):
        with pytest.raises(ValueError, match="within 20 mV of the .mos crossing"):
            predict_sign(supply, "tt", 0.13, table=table)
    for supply in (0.8 + 0.021, 0.9 - 0.021):
        with pytest.raises(ValueError, match="lies between the nmos|lies between the pmos"):
            predict_sign(supply, "tt", 0.13, table=table)


def test_sign_at_the_top_of_the_sweep(tmp_path):
    table = write_table(tmp_path / "table.csv", 0.8, 0.9)
    assert predict_sign(1.2, "tt", 0.13, table=table) == "ND"
    with pytest.raises(ValueError, match="outside the table's sweep"):
        predict_sign(1.21, "tt", 0.13, table=table)


def test_unknown_corner_length_or_width_refused(tmp_path):
    table = write_table(tmp_path / "table.csv", 0.8, 0.9)
    with pytest.raises(ValueError, match="corner 'ss' is not in"):
        predict_sign(0.5, "ss", 0.13, table=table)
    with pytest.raises(ValueError, match="no nmos entry at W 1 um, L 0.14 um, tt"):
        predict_sign(0.5, "tt", 0.14, table=table)
    with pytest.raises(ValueError, match="no nmos entry at W 0.15 um"):
        predict_sign(0.5, "tt", 0.13, width="ring", table=table)
    with pytest.raises(ValueError, match="width '2um'"):
        predict_sign(0.5, "tt", 0.13, width="2um", table=table)


@pytest.mark.parametrize("old, new, message", [
    ("# generated by a test", "# table", "how the table was generated"),
    ("device,", "kind,", "header"),
    ("0.8000", "0.8x", "not a number"),
    ("0.8000", "-0.8", "not a positive number"),
    (",100,", ",", "7 fields, not 8"),
    ("RD,ND\npmos", "RD,RD\npmos", "signs 'RD' and 'RD'"),
    (",tt,", ",typical,", "unknown device 'nmos' or corner 'typical'"),
    ("pmos,", "nmos,", "second entry for nmos"),
])
def test_garbled_table_refused(tmp_path, old, new, message):
    table = write_table(tmp_path / "table.csv", 0.8, 0.9)
    table.write_text(table.read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        predict_sign(0.5, "tt", 0.13, table=table)


def test_committed_table_reads():
    entries = read_table()
    assert len(entries) == 180
    assert predict_sign(1.2, "tt", 0.13) == "ND"
    assert predict_sign(0.4, "tt", 1.0) == "RD"
