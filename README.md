# MAADS

MAADS is a Python layout-primitive library on IHP SG13G2 and the blocks of a temperature dependence sensor built from it. The sensor has two ring-oscillator sensors, one on the island's supply (OP) and one on a supply of known dependence (KTD), counted over one Enable pulse and compared with the last sample. The devices are `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V.

## Set-up

```
make
make test
```

`make` installs the Python dependencies (gdstk) and builds every layout, netlist and view into `build/`, and regenerates the insensitive-supply table from device sweeps into `build/vins/`. Sign-off compares that table with the committed copy in `doc/`. `make test` runs the unit tests.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen and ngspice, and the sign-off command `signoff`. Sign-off is run from the project's root:

```
signoff run signoff/dependence_sensor.toml
```

Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

## Layout

| Folder | Holds |
|---|---|
| `maads/` | layer map, rules, device generation, the ngspice runner, device sweeps and the insensitive-supply table, primitives and blocks |
| `netlist/` | schematics of the cells as SPICE subcircuits, written apart from the layouts |
| `benches/` | ngspice benches run by sign-off |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, plan changes, insensitive-supply table and verification record |
| `study/` | schematic studies that chose a size, a length or a topology |
| `tests/` | unit tests, with project-written inputs in `tests/cases/` |
