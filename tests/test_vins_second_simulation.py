from maads.model.vins import TABLE, TABLE_COLUMNS
from maads.vins_table import SECOND_TOLERANCE_V, second_misses, second_simulation


def test_committed_entries_hold_in_a_second_simulation(tmp_path):
    pair, cold, hot = second_simulation(tmp_path)
    assert second_misses(pair, cold, hot) == []
    for device, entry in pair.items():
        for values in (cold, hot):
            assert abs(values[f"{device}_forced_v"] - entry.vins_v) <= SECOND_TOLERANCE_V
        assert hot[f"{device}_below_a"] > cold[f"{device}_below_a"]
        assert cold[f"{device}_above_a"] > hot[f"{device}_above_a"]


def test_swapped_devices_caught(tmp_path):
    lines = TABLE.read_text().splitlines()
    rows = {}
    for line in lines[2:]:
        fields = dict(zip(TABLE_COLUMNS, line.split(",")))
        if (fields["width_um"], fields["length_um"], fields["corner"]) == ("1.00", "0.50", "tt"):
            rows[fields["device"]] = fields
    swapped = [lines[0], lines[1]]
    for device, other in (("nmos", "pmos"), ("pmos", "nmos")):
        fields = dict(rows[other], device=device)
        swapped.append(",".join(fields[column] for column in TABLE_COLUMNS))
    table = tmp_path / "swapped.csv"
    table.write_text("\n".join(swapped) + "\n")

    pair, cold, hot = second_simulation(tmp_path / "runs", table=table)
    misses = second_misses(pair, cold, hot)
    assert len([miss for miss in misses if "not within 3 mV" in miss]) == 4


def test_swapped_signs_caught(tmp_path):
    text = TABLE.read_text()
    lines = text.splitlines()
    table = tmp_path / "signs.csv"
    table.write_text("\n".join(lines[:2] + [line.replace("RD,ND", "ND,RD") for line in lines[2:]]) + "\n")

    pair, cold, hot = second_simulation(tmp_path / "runs", table=table)
    misses = second_misses(pair, cold, hot)
    assert len([miss for miss in misses if "the table says" in miss]) == 4
