from pathlib import Path

import pytest

from maads import stress
from maads.stress import Device, StressError

CASES = Path(__file__).parent / "cases" / "stress"
HIERARCHY_NETS = ["in", "out", "vdd", "0"]
TIMES = [0.0, 1e-9, 2e-9]


def cell(name, nets, cell_name=None):
    text = (CASES / f"{name}.spice").read_text()
    return stress.devices(text, cell_name or name, "xdut", nets)


def single(kind="nmos", bulk="b"):
    return [Device("xdut.xm1", kind, "d", "g", "s", bulk)]


def levels(**nets):
    return dict(time=TIMES, **{net: list(values) for net, values in nets.items()})


def record_of(kind="nmos", substrate="b", isolation=None, **nets):
    found = {net: [0.0, 0.0, 0.0] for net in ("d", "g", "s", "b")}
    found.update(nets)
    (record,) = stress.stress(single(kind), levels(**found), substrate, isolation)
    return record


# netlists

def test_hierarchy_maps_ports_and_names_inner_nets():
    found = cell("hierarchy", HIERARCHY_NETS)
    assert found == [
        Device("xdut.xdrive.xp", "pmos", "xdut.mid", "in", "vdd", "vdd"),
        Device("xdut.xdrive.xm", "nmos", "xdut.mid", "in", "0", "0"),
        Device("xdut.xload.x1.xp", "pmos", "xdut.xload.n1", "xdut.mid", "vdd", "vdd"),
        Device("xdut.xload.x1.xm", "nmos", "xdut.xload.n1", "xdut.mid", "0", "0"),
        Device("xdut.xload.x2.xp", "pmos", "out", "xdut.xload.n1", "vdd", "vdd"),
        Device("xdut.xload.x2.xm", "nmos", "out", "xdut.xload.n1", "0", "0"),
    ]


def test_extracted_netlist_keeps_flat_net_names():
    found = cell("extracted", ["a", "y", "vdd", "gnd"])
    assert found == [
        Device("xdut.x0", "pmos", "xdut.x1_n__t0", "a", "xdut.vdd__t1", "vdd"),
        Device("xdut.x1", "nmos", "xdut.x1_n", "a", "xdut.vss__t0", "0"),
        Device("xdut.x2", "pmos", "y", "xdut.x1_n", "vdd", "vdd"),
        Device("xdut.x3", "nmos", "y", "xdut.x1_n", "0", "0"),
    ]


def test_included_file_is_read_from_the_including_files_folder():
    text = stress.read_netlist(CASES / "included.spice")
    found = stress.devices(text, "included", "xdut", ["in", "out", "vdd", "0"])
    assert len(found) == 12
    assert found[-1] == Device("xdut.xb.xload.x2.xm", "nmos", "out", "xdut.xb.xload.n1", "0", "0")


def test_global_nets_keep_their_names():
    text = ".global vsub\n.subckt one A\nXM A A 0 vsub sg13_lv_nmos\n.ends one\n"
    assert stress.devices(text, "one", "xdut", ["a"]) == [Device("xdut.xm", "nmos", "a", "a", "0", "vsub")]


@pytest.mark.parametrize("text, message", [
    (".subckt top A\nX1 A other\n.ends top\n", "instantiates other"),
    (".subckt top A\nX1 A B inner\n.ends top\n.subckt inner A\nXM A A 0 0 sg13_lv_nmos\n.ends inner\n",
     "connects 2 nets to inner, which has 1 ports"),
    (".subckt top A\nXM A A 0 sg13_lv_nmos\n.ends top\n", "not 4"),
    (".subckt top A\nR1 A 0 1k\n.ends top\n", "holds no"),
    (".subckt other A\nXM A A 0 0 sg13_lv_nmos\n.ends other\n", "top is not in the netlist"),
    (".subckt top A\nX1 A top\n.ends top\n", "holds itself"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(StressError, match=message):
        stress.devices(text, "top", "xdut", ["a"])


def test_cell_called_with_too_few_nets_fails():
    with pytest.raises(StressError, match="connects 3 nets to hierarchy, which has 4 ports"):
        cell("hierarchy", ["in", "out", "vdd"])


# limits

@pytest.mark.parametrize("gate, fails", [(1.649, False), (1.65, False), (1.651, True)])
def test_voltage_just_past_the_limit_fails(gate, fails):
    record = record_of(g=[0.0, gate, 0.0])
    assert record.voltage == pytest.approx(gate)
    assert bool(stress.judge([record], 1.65, 0.0)) == fails


@pytest.mark.parametrize("bulk, fails", [(0.299, False), (0.301, True)])
def test_forward_bias_just_past_the_limit_fails(bulk, fails):
    record = record_of(b=[0.0, 0.0, bulk], substrate="b")
    assert (record.forward_bias, record.junction, record.forward_at) == (pytest.approx(bulk), "bulk-drain", 2e-9)
    assert bool(stress.judge([record], 1.65, 0.3)) == fails


def test_message_names_the_device_terminals_and_time():
    record = record_of(g=[0.0, 1.7, 0.0], b=[0.0, 0.0, 0.02])
    (message,) = stress.judge([record], 1.65, 0.0)
    assert message.startswith("xdut.xm1 has 1.7000 V across gate-drain at 1.000 ns")
    assert "bulk-drain junction forward biased by 0.0200 V at 2.000 ns" in message


def test_reverse_bias_reads_negative():
    record = record_of(d=[0.2, 0.5, 0.3], s=[0.1, 0.4, 0.2])
    assert (record.forward_bias, record.junction) == (pytest.approx(-0.1), "bulk-source")
    assert stress.judge([record], 1.65, 0.0) == []


@pytest.mark.parametrize("high, low, terminals", [
    ("g", "d", "gate-drain"), ("g", "s", "gate-source"), ("g", "b", "gate-bulk"),
    ("d", "s", "drain-source"), ("d", "b", "drain-bulk"), ("s", "b", "source-bulk"),
    ("d", "g", "gate-drain"), ("b", "s", "source-bulk"),
])
def test_every_terminal_pair_is_seen(high, low, terminals):
    record = record_of(kind="pmos", **{high: [0.0, 0.9, 0.0], low: [0.0, -0.9, 0.0]})
    assert (record.voltage, record.terminals, record.voltage_at) == (pytest.approx(1.8), terminals, 1e-9)


@pytest.mark.parametrize("netlist", ["pair", "pair_swapped"])
@pytest.mark.parametrize("waves", ["pair_waves", "pair_swapped_waves"])
def test_worst_device_in_either_order(netlist, waves):
    found = cell(netlist, ["a", "b", "0"], "pair")
    stressed, biased = stress.worst(stress.stress(found, stress.read_waves(CASES / f"{waves}.txt")))
    assert (stressed.device.name, stressed.voltage, stressed.voltage_at) == ("xdut.xhigh", 1.7, 1e-9)
    assert (biased.device.name, biased.forward_bias, biased.forward_at) == ("xdut.xlow", pytest.approx(0.1), 2e-9)


# wells

ISOLATED_NETS = ["gate", "out", "vneg", "vnw"]


def isolated_waves(vneg=-0.3, vnw=1.2, viso=1.2):
    return levels(gate=[-0.3, 0.45, 1.2], out=[1.2, 0.45, -0.3], vneg=[vneg] * 3, vnw=[vnw] * 3, viso=[viso] * 3)


def test_isolated_p_well_needs_its_isolation_net():
    with pytest.raises(StressError, match="xdut.xn sits in an isolated p-well on vneg"):
        stress.stress(cell("isolated", ISOLATED_NETS), isolated_waves())


def test_isolated_p_well_with_its_isolation_net_passes():
    records = stress.stress(cell("isolated", ISOLATED_NETS), isolated_waves(), isolation="viso")
    assert [record.voltage for record in records] == [pytest.approx(1.5), pytest.approx(1.5)]
    assert stress.judge(records, 1.65, 0.0) == []


def test_isolation_below_the_substrate_fails():
    nmos, _ = stress.stress(cell("isolated", ISOLATED_NETS), isolated_waves(viso=-0.35), isolation="viso")
    assert (nmos.junction, nmos.forward_bias) == ("substrate-isolation", pytest.approx(0.35))


def test_p_well_above_its_isolation_fails():
    waves = dict(isolated_waves(vneg=-0.2, viso=-0.35), vsub=[-0.5] * 3)
    nmos, _ = stress.stress(cell("isolated", ISOLATED_NETS), waves, substrate="vsub", isolation="viso")
    assert (nmos.junction, nmos.forward_bias) == ("bulk-isolation", pytest.approx(0.15))
    assert "xdut.xn has its bulk-isolation junction" in stress.judge([nmos], 1.65, 0.0)[0]


def test_n_well_below_the_substrate_fails():
    record = record_of(kind="pmos", substrate="sub", sub=[0.0, 0.0, 0.01])
    assert (record.junction, record.forward_bias, record.forward_at) == ("substrate-bulk", 0.01, 2e-9)
    (message,) = stress.judge([record], 1.65, 0.0)
    assert message.startswith("xdut.xm1 has its substrate-bulk junction forward biased by 0.0100 V at 2.000 ns")


# waves

def test_waves_read_by_name():
    found = stress.read_waves(CASES / "hierarchy_waves.txt")
    assert list(found) == ["time", "in", "out", "vdd", "xdut.mid", "xdut.xload.n1"]
    assert found["time"] == [0.0, 1e-9, 2e-9, 3e-9]
    assert found["in"] == [0.0, 0.6, 1.3, 1.2]


@pytest.mark.parametrize("name, message", [
    ("absent_waves.txt", "was not written"),
    ("garbled_waves.txt", "line 3 is not numeric"),
    ("short_row_waves.txt", "line 3 has 4 fields, not 6"),
])
def test_bad_wave_files_fail(name, message):
    with pytest.raises(StressError, match=message):
        stress.read_waves(CASES / name)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("time v(a)\n0 0\n", "fewer than two points"),
    ("time v(a)\n0 0\n0 1\n", "does not rise"),
    ("time v(a)\n0 0\n1e-9 nan\n", "not finite"),
    ("v(a) time\n0 0\n1e-9 0\n", "columns"),
])
def test_odd_wave_files_fail(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(StressError, match=message):
        stress.read_waves(path)


def test_waves_that_lack_a_net_fail():
    with pytest.raises(StressError, match="lack xdut.xload.n1, a net of xdut.xload.x1.xp"):
        stress.stress(cell("hierarchy", HIERARCHY_NETS), stress.read_waves(CASES / "lacking_waves.txt"))


# command line

def run(capsys, *options, waves="hierarchy_waves.txt"):
    code = stress.main(["--netlist", str(CASES / "hierarchy.spice"), "--cell", "hierarchy", "--instance", "xdut",
                        "--nets", " ".join(HIERARCHY_NETS), "--waves", str(CASES / waves), *options])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def test_command_prints_the_figures_and_passes(capsys):
    code, out, err = run(capsys)
    assert code == 0
    assert "stress_max_v = 1.3000\n" in out
    assert "forward_bias_max_v = 0.0000\n" in out
    assert "worst stress on xdut.xdrive.xp, gate-drain at 2.000 ns" in out
    assert err == ""


def test_command_fails_past_the_limit(capsys):
    code, out, err = run(capsys, "--limit", "1.25")
    assert code == 1
    assert "stress_max_v = 1.3000\n" in out
    assert err.count("above the limit of 1.25 V") == 2
    assert "xdut.xdrive.xm has 1.3000 V across gate-drain at 2.000 ns" in err


def test_command_fails_past_the_forward_limit(capsys):
    code, _, err = run(capsys, "--forward-limit", "-0.1")
    assert code == 1
    assert "forward biased by 0.0000 V" in err


@pytest.mark.parametrize("waves, message", [
    ("lacking_waves.txt", "lack xdut.xload.n1"),
    ("garbled_waves.txt", "not numeric"),
    ("absent_waves.txt", "was not written"),
])
def test_command_fails_on_bad_waves(capsys, waves, message):
    code, out, err = run(capsys, waves=waves)
    assert code == 1
    assert out == ""
    assert message in err


def test_command_fails_on_a_usage_error(capsys):
    assert stress.main(["--cell", "hierarchy"]) == 1
