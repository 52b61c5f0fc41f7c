# MAADS

MAADS is a Python layout-primitive library on IHP SG13G2 and the blocks of a temperature dependence sensor built from it. The sensor has two ring-oscillator sensors, one on the island's supply (OP) and one on a supply of known dependence (KTD), counted over one Enable pulse and compared with the last sample. The devices are `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V.

The document Sensor design (`doc/design.rst`) gives the design as it stands: the blocks and their supplies, both rings, the component sensor, the Enable windows, the sample sequence and the ports of each cell. The design review, the changes to the plan and the verification record in `doc/` give the cases that shaped it and the figures measured on built cells.

## Set-up

```
make
make test
```

`make` installs the Python dependencies (gdstk) and builds into `build/`:

| Target | Builds |
|---|---|
| `make layouts` | the kit's single devices in `build/devices/devices.gds`, and `build/gds/CELL.gds` for `ring_ktd`, `ring_op`, `sensor_ktd`, `sensor_op` and each test cell in `maads/test_cells.toml` |
| `make schematics` | the test cells' schematics in `build/netlist/`, from the same table by `netlist/generate.py` |
| `make tables` | the insensitive-supply table from device sweeps in `build/vins/` |
| `make check-guard-rings` | the layouts, then the project's guard-ring check on every test cell inside a ring |
| `make lvs-klayout` | the layouts, then LVS with the kit's KLayout deck on every cell that sign-off lists, with each cell's run in `build/lvs_klayout/` |

Sign-off compares the built schematics and table with the committed copies in `netlist/test_cells/` and `doc/`. `make test` runs the guard-ring check, the KLayout LVS check and the unit tests. Both checks need `$PYTHON_EXE`, a Python with the klayout module. `make lvs-klayout LVS_WORKERS=N` runs N cells at once, by default one for each core the process may use. The primitives, their ports and the test cells are described in the document Layout primitives.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen and ngspice, and the sign-off command `signoff`. Sign-off is run from the project's root:

```
signoff run signoff/dependence_sensor.toml
```

Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

## Working on a cell

Open a built cell in KLayout with the kit's layer colours:

```
klayout -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt \
        -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/tgate_wn150_wp150_l130_f1.gds
```

Run one part of sign-off while working, for example the layout checks of every cell (about a minute on two cores), and print the passed items too:

```
make layouts schematics
signoff run signoff/dependence_sensor.toml --only drc,lvs,pex -v
```

Run the test mux's bench on its schematic at one corner, which takes a few CPU minutes:

```
signoff sim signoff/dependence_sensor.toml mux --schematic --corner tt
```

The device-stress check reads the waves that a bench wrote with ngspice's `wrdata` and fails any device past 1.65 V between two terminals or any junction forward biased past 0.1 V:

```
build/venv/bin/python -m maads.stress --netlist netlist/test_mux.spice --cell test_mux --instance xdut \
    --nets "en sel in_ktd in_op out vdd 0" --waves WAVES --isolation vdd
```

`signoff extract signoff/dependence_sensor.toml CELL` matches one cell against its schematic in seconds and writes its extracted netlist to `build/extracted/CELL.spice`. A run with `--only` ends with SIGNOFF PARTIAL and is not a sign-off.

## Layout

| Folder | Holds |
|---|---|
| `maads/` | layer map, rules, device generation, the ngspice runner, the studies' subset row check, device sweeps and the insensitive-supply table, the hold and mux benches, the device-stress check, primitives and blocks |
| `netlist/` | schematics of the cells as SPICE subcircuits, written apart from the layouts, and `generate.py`, which writes the test cells' schematics into `netlist/test_cells/` |
| `benches/` | ngspice benches run by sign-off |
| `checks/` | the project's own layout checks, run by `make` targets |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | sensor design, design review, plan changes, insensitive-supply table, layout primitives and verification record |
| `study/` | schematic studies that chose a size, a length or a topology |
| `tests/` | unit tests, with project-written inputs in `tests/cases/` and the planted faults' patches in `tests/cases/faults/` |
