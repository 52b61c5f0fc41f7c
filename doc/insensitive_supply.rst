Insensitive supply
==================

The insensitive supply V_INS of a device is the supply at which its current is the same at -55 C and at 125 C, and at which the temperature dependence of a stage it drives changes sign. Below V_INS the hot device carries more current, which gives reverse dependence (RD). Above it the cold device carries more, which gives normal dependence (ND). This document gives the method that finds V_INS for the 1.2 V devices of the kit, the check of the result by a second simulation, a comparison with the figures that the sensor's plan gave before the project's own runs, and the sign that the result predicts at the island's two settings. The figures themselves stand in the project's document Insensitive-supply table.

Method
------

Sweeps
~~~~~~

Each device is diode-connected and fed from one swept supply through a 0 V source of its own, whose current is the device's curve.

.. list-table::
   :header-rows: 1

   * - Device
     - Swept node
     - At 0 V
     - Widths (um)
   * - ``sg13_lv_nmos``
     - gate and drain
     - source and bulk
     - 1.00 and 0.15, the ring width
   * - ``sg13_lv_pmos``
     - source and bulk
     - gate and drain
     - 1.00 and 0.30, the ring width

Every device has ``ng=1`` and is swept at L = 0.13, 0.15, 0.16, 0.18, 0.20, 0.25, 0.35, 0.50 and 1.00 um, which makes 36 devices. One deck holds all 36 and sweeps the supply from 0 to 1.2 V in 5 mV steps, 241 points. There is one deck for each corner of ``cornerMOSlv.lib`` (tt, ss, ff, sf, fs) and each of -55, 27 and 125 C, 15 runs in all, run through the project's ngspice runner on two workers. The deck sets the temperature with ``.options temp``. A behavioural source that reads the simulator's ``temper`` writes the temperature that ngspice used into the data file beside the currents, and the generator refuses a file whose temperature is not its run's. The 27 C runs are kept for plots and do not enter the table.

Crossing
~~~~~~~~

For one device at one corner, the finder takes the difference between the magnitudes of the 125 C and the -55 C currents at each grid point. It tells the curves apart by the temperature in their files, never by the order in which they are given. A crossing is a change of sign of the difference between neighbouring grid points, placed by linear interpolation between the two points. The current at the crossing is interpolated the same way. A single grid point where the difference is exactly zero, between points of opposite sign, is itself the crossing. A zero at the end of the sweep is not a crossing, so a crossing must lie inside 0 to 1.2 V.

Points where both currents are below 1 nA are left out. At 0 V both currents are zero and so is their difference, and in the first tens of millivolts the currents are set by leakage and the solver's 1 pA absolute tolerance, where a change of sign says nothing about a stage's delay. The smallest current at any crossing in the table is 1.35 uA, three orders above the floor. Calling ``find_crossing`` with the floor lowered to 1e-30 A on the runs of ``make tables`` gave the same single crossing for every entry, so the floor guards against noise without moving the present table.

The finder refuses, with an error that names the file or curve, each of the following.

.. list-table::
   :header-rows: 1

   * - Case
     - Why
   * - no crossing in the sweep
     - V_INS lies outside 0 to 1.2 V or does not exist
   * - more than one crossing
     - the supply of sign change is not single
   * - unequal voltage grids, or both curves at one temperature
     - the points cannot be compared
   * - a row with a missing, extra or non-numeric field, a file that does not end with a newline, a point count or voltage off the sweep's grid, a temperature that changes down the file
     - the file is garbled or truncated
   * - hot and cold currents within 0.1 % of each other at every point above the floor
     - a corner library left at one fixed temperature gives exactly this, a known class of kit fault

The last case also makes the generator fail with a non-zero exit.

Result
------

The table has 180 entries, two widths of each device at nine lengths and five corners. Every entry has RD below V_INS and ND above it. V_INS falls with length. At W = 1 um and tt it runs from 1.021 V at L 0.13 um to 0.513 V at L 1.00 um for the NMOS device and from 1.002 V to 0.671 V for the PMOS device. At tt and the ring widths the NMOS device crosses 100 mV lower than at W = 1 um at minimum length and higher from L 0.18 um up, and the PMOS device crosses 32 mV higher at minimum length.

The minimum-length entries at each width and corner stand in the table, and the section Sign at the island's settings gives what they predict.

``make tables``, which runs ``python3 -m maads.vins_table --out build/vins``, builds the table as CSV and as reStructuredText, and sign-off compares both with the committed copies. The generator spends 5.0 to 5.6 s of ngspice CPU time on the 15 runs, as it reports, and one run held to two cores took 5.3 s of CPU time and 5.2 s of wall time under ``/usr/bin/time``. Repeated runs with ngspice-45 gave byte-identical files.

Second simulation
-----------------

One entry pair, tt, W = 1 um, L = 0.50 um, is checked by a simulation apart from the sweeps. It sets the temperature with a ``.temp`` card instead of ``.options temp`` and uses an ``op`` analysis. A current source forces the table's crossing current into each diode-connected device, and the resulting voltage must equal V_INS within 3 mV at both -55 C and 125 C. Voltage sources 50 mV below and above V_INS must give the sign that the table gives on that side. The NMOS and PMOS crossings lie 134 mV apart, so a swapped device misses by far more than 3 mV, and a swapped temperature reverses both signs. The test of this check also runs it on a table with the two devices swapped and on one with the signs swapped, and both fail.

.. list-table::
   :header-rows: 1

   * - Device
     - V_INS (V)
     - Forced current (uA)
     - Voltage at -55 C (V)
     - Voltage at 125 C (V)
   * - NMOS
     - 0.5759
     - 25.184
     - 0.57591
     - 0.57587
   * - PMOS
     - 0.7097
     - 11.258
     - 0.70971
     - 0.70972

.. list-table::
   :header-rows: 1

   * - Device
     - Supply (V)
     - Current at -55 C (uA)
     - Current at 125 C (uA)
     - Sign
   * - NMOS
     - 0.5259
     - 15.84
     - 18.89
     - RD
   * - NMOS
     - 0.6259
     - 36.96
     - 32.48
     - ND
   * - PMOS
     - 0.6597
     - 7.994
     - 8.789
     - RD
   * - PMOS
     - 0.7597
     - 15.07
     - 14.04
     - ND

The figures come from ``python3 -m maads.vins_table --second --out build/vins_second``, which reads the committed table. ``python3 -m pytest -q tests/test_vins_second_simulation.py`` runs the same check.

Comparison with the plan
------------------------

The planning figures are crossings of W = 1 um diode-connected devices at schematic level with ideal supplies, which is the set-up of the table's W = 1 um entries.

.. list-table::
   :header-rows: 1

   * - L (um)
     - Corner
     - NMOS plan (V)
     - NMOS table (V)
     - PMOS plan (V)
     - PMOS table (V)
   * - 0.13
     - tt
     - 1.020
     - 1.0212
     - 1.000
     - 1.0018
   * - 0.13
     - ss
     - 1.015
     - 1.0166
     - 1.000
     - 1.0015
   * - 0.13
     - ff
     - 0.975
     - 0.9762
     - 1.005
     - 1.0065
   * - 0.50
     - tt
     - 0.575
     - 0.5759
     - 0.705
     - 0.7097
   * - 0.50
     - ss
     - 0.625
     - 0.6282
     - 0.735
     - 0.7375
   * - 0.50
     - ff
     - 0.520
     - 0.5224
     - 0.675
     - 0.6758
   * - 1.00
     - tt
     - 0.510
     - 0.5130
     - 0.670
     - 0.6712
   * - 1.00
     - ss
     - 0.560
     - 0.5623
     - 0.700
     - 0.7035
   * - 1.00
     - ff
     - 0.460
     - 0.4643
     - 0.630
     - 0.6325

No entry differs from its planning figure by more than 10 mV. The table lies 0.8 to 4.7 mV above the plan in every entry, and every planning figure equals the table's value rounded down to the 5 mV grid. This is what a crossing read as the last grid point before the sign change gives, without interpolation, so the step and the interpolation account for the differences. The widths are the same. The kit's own list of tested tools names ngspice 43, while the table comes from ngspice-45, and the plan does not say which kit or simulator version it used. Neither shows in the differences.

Sign at the island's settings
-----------------------------

The sign is known only away from both crossings. The prediction refuses a supply that lies between the NMOS and the PMOS crossing or within 20 mV of either. At minimum length the table predicts the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - W 1 um at 0.9 V
     - W 1 um at 1.2 V
     - Ring widths at 0.9 V
     - Ring widths at 1.2 V
   * - tt
     - RD
     - ND
     - RD, 21 mV below the NMOS crossing at 0.9210 V
     - ND
   * - ss
     - RD
     - ND
     - RD
     - ND
   * - ff
     - RD
     - ND
     - refused, between the NMOS crossing at 0.8449 V and the PMOS crossing at 1.0241 V
     - ND
   * - sf
     - RD
     - ND
     - RD
     - ND
   * - fs
     - RD
     - ND
     - refused, 17 mV above the NMOS crossing at 0.8827 V
     - ND

The figures come from ``maads.model.vins.predict_sign`` on the committed table. At the ring widths and 0.9 V the sign is RD at three corners only, and at tt the supply clears the margin by 1 mV, so a ring of minimum-length devices at the ring widths does not have one known sign at the low setting. At 1.2 V every corner gives ND at both widths.

The sign is that of the change from -55 C to 125 C, not a statement that the current is monotonic in temperature. Near V_INS the NMOS current peaks between the ends of the range and the PMOS current dips. At 27 C the NMOS current exceeds the larger end current by up to 4.2 % of it, and the PMOS current falls short of the smaller end current by up to 6.0 % of the larger. The band around V_INS where the 27 C current lies outside the span of the two end currents reaches up to 81 mV below V_INS and 94 mV above it, and more than 40 mV on both sides for 113 of the 180 entries, so the 20 mV margin does not cover it. These figures come from ``python3 -m maads.vins_table --midrange --out build/vins`` after ``make tables``, which reads the 27 C runs of the generator. No device was swept at other temperatures between the two ends, so the shape of the peak and the dip is known at 27 C only.
