Verification record
===================

This record gives the figures that sign-off and the project's own runs measured, each with the run that made it. Limits stand in the specification and are not repeated here.

Ring frequency of ring_ktd
--------------------------

The bench ``ring_frequency`` raises Enable at 1 ns, loads the tap with a minimum inverter (0.15/0.30 um, L 0.13 um) standing in for the tap buffer of the component sensor, which is not sized yet, and measures ten periods at the tap from the fifth rising edge at half the supply. Sign-off runs it on the netlist that Magic extracts with wiring capacitance and resistance (``parasitics = "rc"``), through the stretch row ``ring_ktd_frequency``, which has no bound and feeds a goal with no bound.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - Schematic (MHz)
     - Extracted (MHz)
   * - tt
     - tt
     - 27
     - 461.4
     - 377.9
   * - ss_cold
     - ss
     - -55
     - 487.3
     - 391.2
   * - ss_hot
     - ss
     - 125
     - 329.4
     - 266.4
   * - ff_cold
     - ff
     - -55
     - 638.0
     - 531.2
   * - ff_hot
     - ff
     - 125
     - 420.5
     - 352.0

The extracted column comes from ``signoff sim signoff/dependence_sensor.toml ring_frequency`` on the drawing with the ``LEAD`` port, and the schematic column from ``signoff sim signoff/dependence_sensor.toml ring_frequency --schematic``, both at 1.2 V. Extraction lowers the frequency by 16.3 % (ff_hot) to 19.7 % (ss_cold), so the extracted over schematic ratio runs from 0.803 to 0.837. The schematic already carries junction capacitance, because the kit's model computes source and drain areas for one finger (W times 0.34 um) when the netlist gives none. Extraction adds 6.66 fF of wiring and the drawn diffusion, which the PCell widens to 0.30 um around the contact of a 0.15 um NMOS. How the shift divides between wiring and diffusion was not measured. The OP ring study (section "Extraction and junctions") found that removing the junctions of the model's rule raises a ring's frequency by about 7 %. The sensor's plan expected about 285 MHz at ss and 125 C after extraction.

The drawing before ``LEAD`` was brought out on Metal3 gave 383.2, 397.0, 270.2, 538.3 and 356.5 MHz at tt, ss_cold, ss_hot, ff_cold and ff_hot with 6.35 fF of wiring, a ratio of 0.815 to 0.848, which the OP ring study and the documents built on it use. ``LEAD``'s wiring lowered the frequency by 1.3 to 1.5 %. Wire resistance moves the frequency by less than 0.2 % at every corner.

Second measurement
~~~~~~~~~~~~~~~~~~

The deck in the study folder ring_frequency_check simulates the schematic at tt and 27 C apart from sign-off, with a 5 ps step limit, and measures twenty periods between falling edges of the inner node n3. It gave 461.50 MHz against 461.40 MHz from the bench, which rules out a factor of two, a wrong edge count and a step-size error. Run it with ``ngspice -b deck.sp`` in that folder after copying the kit's ``.spiceinit`` beside it and setting ``PDK=ihp-sg13g2``.

KTD sensor
----------

``sensor_ktd`` is drawn by ``maads.blocks.sensor.sensor`` (Sensor design, section Component sensor) and signed off with wiring capacitance and resistance. It holds 166 devices in 863.3 um2 (23.31 by 37.04 um) with 227.8 fF of wiring. ``OUT`` carries 5.14 fF of wiring and ``LEAD`` 3.14 fF, summed from the extracted netlist's capacitors on each net. Inside the sensor the ring runs at 312.8 MHz at tt, against 377.9 MHz for ``ring_ktd`` on its own bench, because of that wiring and the loads on ``OUT`` and ``LEAD``. The period comes from the ``hold`` bench's ``period_ns`` below.

Hold bench
~~~~~~~~~~

``build/venv/bin/python -m maads.hold`` is a command bench. At each corner it writes its decks around sign-off's header and extracted netlist, runs them through the project's ngspice runner and reads the waveforms of ``OUT``, the tap buffer's output ``tap``, the gate controls ``open`` and ``stop`` and the counter input ``ck``, which the layout labels. The latches make the operating point fail at ss and -55 C, so each deck ramps the supplies from 0 V with ``uic`` and clears the prescaler once the ring rests. The stage delay is the ring period at ``OUT`` over twice the loop's seven stages, the period being the mean of the settled periods in the sample. The margins are taken between crossings of half the supply. The count is the four prescaler bits read at the read time, compared modulo 16 with the falling edges at ``ck``, and those with the edges at ``tap`` and ``OUT``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Period (ns)
     - Stage delay (ps)
     - Open margin (stage delays)
     - Close margin (stage delays)
     - Count error
   * - tt
     - 3.197
     - 228.3
     - 7.07
     - 8.76
     - 0
   * - ss_cold
     - 3.107
     - 221.9
     - 7.20
     - 9.57
     - 0
   * - ss_hot
     - 4.538
     - 324.2
     - 7.21
     - 8.55
     - 0
   * - ff_cold
     - 2.258
     - 161.3
     - 7.02
     - 8.93
     - 0
   * - ff_hot
     - 3.411
     - 243.7
     - 6.97
     - 7.81
     - 0

The figures are from ``signoff sim signoff/dependence_sensor.toml hold`` on the extracted cell, with the 4N phase sweep at ff_hot and at ss_cold and the counts read 1 us after Enable fell. At ff_hot the gap run and the three samples in a row gave equal counts. CI runs the phase sweep at ff_hot only, reads 9 us after Enable falls since the OP window at 0.9 V grew to 11.0 us, and takes three samples of 30 ns. The clean-clone CI run at 22a79aa with those settings gave the same figures at every corner but ss_cold, whose margins without the phase sweep are 7.22 and 9.79 stage delays, and tt, whose close margin was 8.77, with equal counts at ff_hot.

Second measurement. The stage delay at tt was read again from the waveform file of that corner's margins run, apart from the bench's code, by linear interpolation between the two points on each side of two crossings. ``OUT`` crosses 0.6 V rising between 34.8398 ns (0.4309 V) and 34.9675 ns (0.6752 V), at 34.928 ns by linear interpolation, and between 47.5997 ns (0.3699 V) and 47.7168 ns (0.6116 V), at 47.711 ns, four periods later. That is a period of 3.196 ns and a stage delay of 228.3 ps, against the bench's 3.1967 ns and 228.33 ps.

At schematic level, before the review of the component sensor rules, a rest detector with four fast inverters left 0.98 stage delays at the closing at ss_cold, which the bench found and the review explained (Design review, section Review of the component sensor rules, finding 1). With the six ring-stage inverters the schematic gave 5.3 to 5.8 stage delays and the extracted cell 7.8 to 9.6, the wiring on the ring slowing it more than the delay chain.

Energy
~~~~~~

The ``ktd_energy`` bench runs a 100 ns sample and adds the settled ring-pin power over its last 70 ns times the rest of the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled ring-pin power (uW)
     - Energy at T_EN_KTD, 3.0 us (pJ)
     - Energy at the shared 5.0 us (pJ)
   * - tt
     - 23.64
     - 71.0
     - 118.8
   * - ss_cold
     - 23.35
     - 70.1
     - 117.5
   * - ss_hot
     - 16.43
     - 49.4
     - 82.4
   * - ff_cold
     - 34.54
     - 103.7
     - 172.5
   * - ff_hot
     - 24.64
     - 74.0
     - 122.9

The 3.0 us column is from ``signoff sim signoff/dependence_sensor.toml ktd_energy`` with the bench as committed, at a 100 ps step limit. The 5.0 us column is from the same bench at a 10 ps step limit before the window changed, whose settled powers agree within 0.2 %. At schematic level the sensor drew 137.1 pJ over 5.0 us at ff_cold, and the enable buffer and latch about 16 pJ of it over the ring with a tap load alone (13.3 % more ring-pin charge in a 100 ns run of both). Extraction adds 26 % to the settled power at ff_cold. A whole-window run at schematic level outside CI, the bench's deck with Enable held for 5.0 us at a 20 ps step limit, drew 137.23 pJ on the ring pin from Enable's rise to the ring's rest at ff_cold, against 137.1 pJ from the short bench on the same schematic, which rules out a factor of two or a lost start-up in the short bench. It took 1847 CPU s.

OP sensor
---------

``sensor_op`` is drawn by ``maads.blocks.sensor.sensor`` with ``ring_op`` from ``maads.blocks.ring.stacked_ring`` (Sensor design, sections OP ring and Component sensor) and signed off with wiring capacitance and resistance. It holds 187 devices in 1097.0 um2 (28.88 by 37.98 um) with 254.6 fF of wiring, of which ``LEAD`` carries 7.83 fF, ``OUT`` 2.36 fF and the prescaler clock ``ck`` 11.28 fF, summed from the extracted netlist's capacitors on each net. ``ring_op`` alone holds 35.4 um2 with 8.66 fF of wiring. The area and wiring are from the figures of sign-off's pex check on the committed drawing, and the net capacitances from ``signoff extract signoff/dependence_sensor.toml sensor_op`` on the same drawing.

Extraction and re-centring
~~~~~~~~~~~~~~~~~~~~~~~~~~

Inside the extracted sensor the OP ring runs at 0.60 to 0.65 of its schematic frequency, and alone at 0.76 to 0.79. The wiring moves its tempco towards RD by about 0.02 %/C at both settings, far more than the 0.0038 %/C of the KTD ring. The table gives the ring with the PMOS length of the OP ring study and the ring as re-centred, each from ``signoff sim`` of the ``op_frequency`` bench at two temperatures 5 C apart, extracted and with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - PMOS L
     - Point
     - Schematic (MHz)
     - Extracted (MHz)
     - Schematic tempco (%/C)
     - Extracted tempco (%/C)
   * - 0.16 um
     - ss, 1.2 V, 120 and 125 C
     - 750.58, 748.52
     - 449.38, 448.65
     - -0.0550
     - -0.0325
   * - 0.16 um
     - ff, 0.9 V, 55 and 60 C
     - 618.27, 619.03
     - 375.61, 376.56
     - +0.0246
     - +0.0506
   * - 0.21 um
     - ss, 1.2 V, 120 and 125 C
     - 580.65, 578.51
     - 358.83, 357.88
     - -0.0738
     - -0.0531

A schematic ring_op at ss, 1.2 V with a grounded capacitor on each of its five nodes and a minimum inverter on ``LEAD`` gave -0.0565 %/C with none, -0.0449 %/C with 2 fF and -0.0395 %/C with 4 fF per node from 120 to 125 C, so the load on the ring's nodes makes the shift. Ring_op alone gave -0.0567 %/C in the schematic and -0.0441 %/C extracted at the same point.

The OP sensor study (section Re-centring after extraction) records the four PMOS lengths tried on the extracted sensor. The design takes 0.21 um, the shortest length at which ``op_tempco`` holds nominal (Changes to the plan, section OP ring after extraction).

Margins on the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The OP sensor study ran the extracted sensor at 101 decks, one ngspice thread each, in 22128 CPU s, and the schematic in the same way. Its tables are ``study/op_sensor/summary.csv`` and ``results.csv`` (extracted netlist digest deb108a43dc61f4c, schematic 344a6b37ca4d6508). Mismatch is 30 fixed-seed samples at the binding 5 C step. The schematic study took 4069 CPU s. ``run_study.py --subset`` made the committed ``op_tempco`` row again from its pilot and ss deck on both netlists and matched every compared field (1110 CPU s extracted, 266 CPU s schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Where, extracted
   * - op_tempco, nominal
     - at least 0.05 %/C
     - 0.0740 %/C
     - 0.0532 %/C
     - ss, 1.2 V, 120 to 125 C
   * - op_tempco, mean less three sigma
     - at least 0.05 %/C
     - 0.0710 %/C
     - 0.0488 %/C, sigma 0.0015 %/C, smallest sample 0.0500 %/C
     - same
   * - op_resolution at 3.3 us, mean plus three sigma
     - at most 2 C
     - 0.75 C
     - 1.78 C, nominal 1.59 C
     - same
   * - sign at 0.9 V, weakest step
     - RD
     - ND at ff, -0.0129 %/C
     - RD, +0.0093 %/C, smallest sample +0.0045 %/C
     - ff, 0.9 V, -35 to -30 C
   * - op_resolution_low at 11.0 us
     - at most 2 C
     - unbounded, the sign turns
     - 3.31 C nominal, 7.24 C at the mean plus three sigma
     - ff, 0.9 V, -35 to -30 C
   * - fastest mismatch sample
     -
     - 939.4 MHz
     - 608.1 MHz
     - ff, -55 C, 1.2 V

The extraction moves the tempco by +0.0208 %/C at ss, 1.2 V, 120 to 125 C in the study, from -0.0740 %/C to -0.0532 %/C. A second simulation through sign-off's own header and netlists, ``signoff sim`` of the ``op_frequency`` deck at 120 C and 125 C on scratch corners, gave -0.0738 %/C and -0.0531 %/C at the same point (table above), a shift of +0.0207 %/C. The KTD ring's extraction shift was 0.0038 %/C at ss.

The re-centred ring holds ``op_tempco`` nominal at every corner and misses its margin for mismatch by 0.0012 %/C. It misses ``op_resolution_low`` at ff below about -15 C, where its insensitive supply reaches 0.9 V. A longer PMOS would restore the tempco margin and turn the ring ND at ff, -55 C and 0.9 V, which ``op_low_sign`` forbids. Both rows stay pending with these figures (OP sensor study, section Re-centring after extraction).

Prescaler
~~~~~~~~~

The ``prescaler_op`` bench runs the ``hold`` bench's margins deck on the extracted sensor at ff_cold with the ring pin raised to 1.45 V and the counter pin at 1.2 V, so that the ring clocks the counter pin faster than it runs at 1.2 V, with Gear integration. It prints ``clock_ratio``, the ring frequency over the fastest extracted mismatch sample's at ff, -55 C and 1.2 V, which the OP sensor study gives, and ``count_error``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring pin (V)
     - Period (ns)
     - Ring frequency (MHz)
     - clock_ratio
     - count_error
   * - ff_cold
     - 1.45
     - 1.1949
     - 836.9
     - 1.376 over 608.1 MHz
     - 0

The figures are from the clean-clone CI run at 22a79aa, whose reference was 605 MHz (ratio 1.3831) before the study gave 608.1 MHz. The ratio was worked out again from the printed period, apart from the bench's code: 1000 over 1.1949 ns is 836.9 MHz, and 836.9 over 608.1 is 1.376. The open and close margins that the bench also prints are not judged with the ring pin raised.

Before the first stage was enlarged, every gate of the sensor had the minimum size and the tap buffer's last inverter drove the clock through a minimum transmission gate and 18.4 fF of wiring. At ff_cold with PMOS 0.16 um that drawing counted correctly at 1.2 V (752 MHz) and miscounted with the ring pin at 1.35, 1.40 and 1.50 V (945, 1018 and 1114 MHz) by 8, 3 and 2 counts, though not at 1.45 V (1065 MHz). With the first stage row at 0.6/1.0 um it counted correctly at 1.35, 1.45, 1.50, 1.60 and 1.70 V, up to 1352 MHz. These were ``signoff sim`` runs of the bench on scratch configurations, outside CI.

Energy
~~~~~~

The ``op_energy`` bench is the ``ktd_energy`` bench on ``sensor_op``, with the window T_EN_HIGH of 3.3 us at 1.2 V and T_EN_LOW of 11.0 us at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled ring-pin power at 1.2 V (uW)
     - Energy at 1.2 V over 3.3 us (pJ)
     - Settled ring-pin power at 0.9 V (uW)
     - Energy at 0.9 V over 11.0 us (pJ)
   * - tt
     - 30.26
     - 99.9
     - 8.12
     - 89.4
   * - ss_cold
     - 26.82
     - 88.6
     - 5.81
     - 63.9
   * - ss_hot
     - 23.36
     - 77.2
     - 6.41
     - 70.6
   * - ff_cold
     - 39.52
     - 130.5
     - 10.96
     - 120.6
   * - ff_hot
     - 36.63
     - 121.0
     - 11.73
     - 129.1

The figures are from a local ``signoff run signoff/dependence_sensor.toml`` of the committed drawing and bench, with the 0.9 V energy at every corner. CI runs the 0.9 V energy at ff_hot only, its largest, and the clean-clone CI run at 22a79aa gave the 1.2 V figures within 0.05 % and the same 129.1 pJ. The bench's arithmetic was worked out again from its printed figures at ff_cold and 1.2 V: the 100 ns sample drew 4.011 pJ, and 4.011 pJ plus 39.52 uW times the remaining 3.2 us is 130.47 pJ, as printed. The energy bound of each window follows from the same figures, 3.79 us at 1.2 V and 12.78 us at 0.9 V.

Hold at ff_cold
~~~~~~~~~~~~~~~

The ``hold`` bench was run once on the extracted sensor at ff_cold and 1.2 V, with Gear integration, outside CI. The period was 1.7018 ns (587.6 MHz), the stage delay 170.2 ps, the open margin 3.26 and the close margin 9.42 stage delays, and every count equal to the edges. The trapezoidal rule stopped there with "timestep too small" on a prescaler latch while the supplies ramped up. The OP sensor's hold runs at the other corners and at 0.9 V are not built (``build:bench:hold``).

Run time
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Periods
     - Steps per period
     - CPU seconds
   * - ring_frequency
     - 5 (one per corner)
     - 10 measured of 21 to 43 simulated
     - 186 (ff_cold) to 370 (ss_hot), at a 10 ps step limit
     - 33.8 in all, 4.4 to 12.8 per run
   * - ktd_energy
     - 5 (one per corner)
     - about 20 settled of 22 to 44 simulated
     - not read, at a 100 ps step limit and a relative tolerance of 1e-4
     - 252 in all, on eight cores with other runs sharing them
   * - hold, as committed
     - 35 (31 at ff_hot, one at each other corner)
     - 7 to 27 per sample
     - not read, at a 10 ns step limit and a relative tolerance of 1e-4
     - 2006 in all, 1690 at ff_hot, on eight cores with other runs sharing them
   * - hold, with the phase sweep at ff_hot and ss_cold and 60 ns cycles
     - 63 (31 at ff_hot, 29 at ss_cold, one at each other corner)
     - 7 to 27 per sample
     - not read, at a 10 ns step limit and a relative tolerance of 1e-4
     - 4175 in all, 1808 at ff_hot and 2026 at ss_cold, on eight cores with other runs sharing them

CPU seconds are read from the extracted runs' logs (``Total analysis time``) of the clean-clone CI run below, on two cores with one ngspice thread per run. The tt run took 12.8 s while sign-off's other checks shared its two cores, and 3.6 s in a run before the guard-ring faults were added. Steps per period were read from the earlier run with wiring capacitance only and were not read again.

Test mux
--------

The ``mux`` bench ran on the schematic at every corner (``signoff sim signoff/dependence_sensor.toml mux --schematic``), with the figures in Sensor design, section Test mux. Ron meets ``mux_ron`` at every corner, 1097.0 to 1858.7 Ohm. At 125 C the leakage on the output node with the other channel selected is 0.364 nA at ss, 0.478 nA at tt and 0.894 nA at ff, and with EN low each channel passes 0.182, 0.229 and 0.452 nA at its input, which meets ``mux_leak``. The device-stress check failed at every corner. The largest terminal voltage is 1.699 V at ss_cold, across a level-shifter device of a channel whose SEL input changed, and 1.534 to 1.621 V at the other corners. Junctions are forward biased by up to 0.424 V, at ss_cold, at a clock edge of the phase circuit just after VDD reaches 1.2 V and on the ladder PMOS from V2 to V4 during the ramp. The bench therefore exits with a failure, and sign-off reads no value for the mux rows, which are on the pending list.

The runs at tt and ff_cold stopped with "timestep too small" at the oscillator at the first setting, Gear with a 2 ns step limit, and ran through at the second, a 1 ns limit. The mux bench's ten runs took 5 min 55 s on two cores (``taskset -c 2,3``) and 664 CPU s, and the run at ff_hot 35.8 CPU s for 6141 time points over 9.03 us.

The integration setting moves the figures. A run whose first two settings stop falls back to trtol=1 with a 0.2 ns step limit, and such runs of the same deck, in a ``signoff sim`` of the bench before its first setting took the 2 ns limit, gave 1872.7 Ohm at ss_cold against 1858.7 Ohm, and at ff_hot 0.903 nA with the other channel selected, 0.479 nA per channel and 0.952 nA at the output with EN low, against 0.894, 0.452 and 0.901 nA. VPOS lay 8 to 11 mV lower there. The settled stretch at tt gave 1.491 V at the 1 ns limit and 1.531 V at the finest setting in the gate-drive study's run, and the forward-bias peaks at clock edges move by tens of mV between settings. The VDD current reads 3 to 8 % lower at the 2 ns limit than at the finer settings.

The second measurement of Ron and leakage is the DC run of the switch alone at the bench's settled levels (gate-drive study, section Second measurement). It agrees with the bench within 0.2 % on Ron at ss_cold and ff_hot, and within 0.7 % on the EN-low current of a channel at ff_hot.

The device-stress check's arithmetic was compared by hand at one point. In the tt run with the first sizing of the switch, which left the pumps and drivers as they are, over the settled stretch from 1.5 to 1.9 us, the negative pump's PMOS from plate qa to V3 reads 1.4908 V from gate to drain at 1539.44 ns, its gate 1.2094 V and its drain -0.2814 V, 8 mV below VNEG at that instant, read from the waves, and the check gives the same value, pair and time.

Layout checks
-------------

Sign-off's logs show these tools. Each check runs on every cell that ``signoff/dependence_sensor.toml`` lists.

.. list-table::
   :header-rows: 1

   * - Check
     - Tool
   * - drc
     - KLayout 0.30.8 with the kit's decks ``ihp-sg13g2.drc``, once flat for the back end and once deep for the front end, and ``sg13g2_maximal.drc``. Density and antenna rules are not run.
   * - lvs
     - Magic 8.3 revision 629 extracts the flattened layout with the kit's ``ihp-sg13g2.magicrc``, and Netgen 1.5.321 compares it with the schematic. Sign-off does not use the kit's KLayout LVS deck, which the project's own check runs (section KLayout LVS check).
   * - pex
     - Magic with ``extresist``, giving wiring capacitance and resistance, on every cell (``parasitics = "rc"``)

The test cells of the document Layout primitives, section Test cells, all passed drc, lvs and pex in the clean-clone CI run below (49 cells with ``ring_ktd``).

.. list-table::
   :header-rows: 1

   * - Kind
     - Cells
     - Area (um2)
     - Wiring (fF)
   * - ring, two inverters
     - 8
     - 12.3 to 33.1
     - 2.80 to 5.05
   * - transmission gate
     - 16
     - 4.95 to 30.5
     - 1.34 to 8.09
   * - transmission gate in a ``both`` ring
     - 2
     - 59.3 and 116.1
     - 3.38 and 11.32
   * - device row
     - 18
     - 6.13 to 196.0
     - 0.43 to 41.4
   * - device row in a ring
     - 4
     - 16.3 to 382.8
     - 0.45 to 28.1

Before the test cells were chosen, the generators were run over wider sets of sizes in scratch configurations of sign-off (drc, lvs and pex only), with scripts that are not committed: rings at 149 random sizes with seed 7 and 80 with seed 1, transmission gates at 50 sizes including 35 random ones with seed 7, and every row and ring kind at the corners of the range. All passed. These runs are not part of CI and cannot be repeated from the repository.

Guard-ring check
----------------

``checks/guard_ring.py`` is the project's own check of a guard ring, in KLayout Python. ``make check-guard-rings`` runs it on every test cell inside a ring, and ``make test`` runs that target before the unit tests. It needs ``$PYTHON_EXE``, a Python with the klayout module, and fails when that is not set.

::

    $PYTHON_EXE checks/guard_ring.py build/gds/CELL.gds CELL [--max-gap NM]

It reads the marked region and the rings that its label names (section Guard ring of the document Layout primitives) and for each ring, in this order, requires

- tap diffusion of the ring's kind outside the region (Activ with pSD outside NWell for the p+ ring, Activ in NWell without pSD for the n-well ring),
- exactly one closed loop of it round the region,
- contacts along the loop with no gap between two neighbours longer than ``--max-gap``, 180 nm by default, which is Cnt.b at the primitive's 340 nm pitch,
- a closed loop of Metal1 over the diffusion loop,
- a Metal1 pin or text label of the ring's net on that Metal1.

It prints what it found for each ring and ``guard_ring PASS CELL``, or ``guard_ring FAIL CELL`` with the first fault and its place in um and exits with 1. A broken loop is reported as a diffusion gap or an implant gap with the length of the longest gap, found as twice the least distance by which the pieces must grow and shrink back to close the loop. The unit tests compare that length with the drawn gap for gaps of 400, 415 and 1000 nm, and with two gaps of 400 and 600 nm in both orders.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch to the guard ring generator
     - The check prints
   * - ``guard_ring_missing``
     - no ring is drawn
     - ``n-well ring is missing around the region`` on the first guarded cell
   * - ``guard_ring_broken``
     - the bottom side of each ring's diffusion is cut for 340 nm in its middle
     - ``n-well ring is broken, diffusion gap of 340 nm``

Sign-off's faults check plants each patch in a copy of the project, runs ``make check-guard-rings`` there and requires it to fail with that text. Both were caught in the clean-clone CI run below.

The check does not catch these, and two of them stand as expected failures in the unit tests:

- A gap too long for the ring's hole to survive the closing, such as a whole missing side, is reported as a gap that does not close, without its length (expected failure).
- The check trusts the marker. A device drawn inside the ring but outside a marker that is too small is not reported (expected failure).
- A ring whose diffusion, Metal1 and contacts are whole but which sits too close to or too far from the guarded devices. The kit's DRC judges spacing, and nothing judges how far a ring is.
- A second loop of the same kind round the region is reported as a fault, although two rings could be meant.
- Contact gaps are measured along a rectangular centre line, as the primitive draws. A ring of another shape would be measured wrongly.
- A ring that is whole but on the wrong net in the circuit. LVS compares the net with the schematic.

KLayout LVS check
-----------------

``checks/lvs_klayout.py`` runs the kit's KLayout LVS runner (``run_lvs.py`` with the deck ``sg13g2.lvs``) on every cell that the sign-off configuration lists, the ``[library]`` cells and each ``[[cell]]``, against its committed schematic. ``make lvs-klayout`` builds the layouts and runs it on ``signoff/dependence_sensor.toml``, and ``make test`` runs that target before the unit tests. Sign-off's own LVS stays with Magic and Netgen.

::

    build/venv/bin/python checks/lvs_klayout.py [CONFIG] [--workers N] [--timeout S] [--deck RUNNER]

The deck reads an ``X`` line as a call of an undefined subcircuit, so the check writes a copy of each schematic to ``build/lvs_klayout/CELL.spice`` with each ``sg13_lv_nmos`` and ``sg13_lv_pmos`` line as an ``M`` card. An ``.include`` is resolved against the folder of the file that holds it and the included file is inlined into the copy. An ``X`` line that calls a subcircuit defined in the file or in a file it includes is kept as a call, and it fails the cell if its node count differs from the subcircuit's ports, if it passes parameters or if it calls the subcircuit it stands in. Comments, ``.subckt``, ``.ends`` and ``.end`` are kept and any other line fails the cell, as do a missing include, a call of an undefined subcircuit and a subcircuit defined twice. The deck purges a transistor whose four terminals are on one net from the layout's netlist but not from the schematic's, so the copy leaves such a transistor out and puts a comment in its place. Each cell runs in its own folder ``build/lvs_klayout/CELL/``, which is cleared first, with ``--workers`` cells at once (by default one for each core the process may use).

The runner exits with 0 on a mismatch, so the verdict is read from the deck's log ``CELL.log`` in the run folder and checked against the report ``CELL.lvsdb``.

.. list-table::
   :header-rows: 1

   * - Run
     - The check prints
   * - the log holds ``INFO : Congratulations! Netlists match.`` once and the report's cross-reference of the cell has status 1
     - ``CELL PASS`` with the run's seconds
   * - the log holds ``ERROR : Netlists don't match``
     - ``CELL FAIL: netlists don't match`` with the report's path
   * - the log holds no status line, two, or another line about the netlists, or is missing
     - ``CELL FAIL`` with the count or the unparsed line
   * - the report is missing, is no KLayout LVS database, has no single cross-reference of the cell, or gives another status after a match
     - ``CELL FAIL`` with the fault
   * - the runner exits with another code than 0
     - ``CELL FAIL: deck exited with code N``
   * - the run takes longer than ``--timeout``, 600 s by default
     - ``CELL FAIL: deck timed out after 600 s``, after its process group is stopped
   * - the layout or the schematic is missing, or the schematic holds a line that cannot be converted
     - ``CELL FAIL`` with the path or the line

The last line is ``lvs_klayout PASS M cells``, with M the cells listed, or ``lvs_klayout FAIL N of M cells`` with exit code 1. The 600 s limit only stops a hung run, as a cell takes about 5 s alone.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Verdict
   * - ``make lvs-klayout LVS_WORKERS=2`` on eight cores, with other simulations sharing the machine
     - 140 s
     - PASS on 49 cells
   * - ``make lvs-klayout`` (eight workers) on the same machine
     - 61 s
     - PASS on 49 cells

The check does not catch a transistor with all four terminals on one net that is missing from the layout or the schematic, as neither side keeps one. Magic and Netgen LVS in sign-off compare the dummies.

CI
--

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Verdict
   * - ``bash .ci/run`` on a clean clone of main at b202ad5, with the mux generator running whenever VDD is up and the bench's EN-low cases at every temperature, empty HOME, two cores (``taskset -c 0,1``), in a folder with no ``../shared``, on a machine where the same decks run slower than in the rows below
     - 4246 s, past the 60 minutes that CI may take
     - SIGNOFF OPEN, lock not applicable as no lock was beside the clone, guard-ring check passed on 6 cells, KLayout LVS check passed on 122 cells, 1704 unit tests passed and 3 expected failures, rebuilt, drc, lvs and pex passed on 122 cells, spec 11 of 29 items passed with every failing row pending, faults caught 3 of 3
   * - ``bash .ci/run`` on a clean clone of main at bca7214, with the test mux at schematic level and its bench, empty HOME, two cores (``taskset -c 0,1``) while studies ran on other cores, the interpreter on PATH (Python 3.11.7), the project's venv made from scratch
     - 3323 s
     - SIGNOFF OPEN, guard-ring check passed on 6 cells, KLayout LVS check passed on 122 cells with ``test_mux`` noted as not laid out, 1684 unit tests passed and 3 expected failures, rebuilt, lock, drc, lvs and pex passed on 122 cells, spec 11 of 29 items passed with every failing row pending, faults caught 3 of 3
   * - ``bash .ci/run`` on a clean clone of main at 22a79aa, with the OP sensor, empty HOME, two cores (``taskset -c 6,7``) while a study ran on the other six, the interpreter on PATH (Python 3.11.7), the project's venv made from scratch
     - 2250 s
     - SIGNOFF OPEN, guard-ring check passed on 6 cells, KLayout LVS check passed on 122 cells, 1561 unit tests passed and 3 expected failures, rebuilt, lock, drc, lvs and pex passed on 122 cells, spec 11 of 27 items passed with every failing row pending, faults caught 3 of 3
   * - ``bash .ci/run`` on a clean clone of main at 3b8f937, empty HOME, two cores (``taskset -c 0,1``), the interpreter on PATH (Python 3.11.7), the project's venv made from scratch
     - 1295 s
     - SIGNOFF OPEN, guard-ring check passed on 6 cells, KLayout LVS check passed on 96 cells, 1347 unit tests passed and 3 expected failures, rebuilt, lock, drc, lvs and pex passed on 96 cells, spec 7 of 24 items passed with every failing row pending, faults caught 3 of 3
   * - the same run with PATH holding only the distribution's directories (Python 3.13.5 of Debian), two other cores (``taskset -c 2,3``) at the same time
     - 1283 s
     - the same
   * - the two runs of the issue that set up the venv, at 3db5330, before the KTD sensor
     - 341 s and 321 s
     - SIGNOFF OPEN, 49 cells, 975 unit tests passed and 3 expected failures

In the run at b202ad5 the spec check took 3697 s, of which the ``mux`` bench's ten runs took 24 minutes of wall time and 2780 CPU s and the ``hold`` bench 27 minutes, and one phase deck of the ``hold`` bench took 87 CPU s alone on that machine, where the run-time table above averages about 55 CPU s for each of its 31 runs at ff_hot. The ``mux`` bench was then cut to leave its leakage cases out away from 125 C, to read each leakage case after the sweep that needs no change of SEL, and to start at a 2 ns step limit (section Test mux). In the run at bca7214 the spec check took 2758 s. The ``mux`` bench's ten runs, four of them at conditions that another run repeats, took about 15 minutes of it, and four of them were repeated at trtol=1 after Gear stopped at its default tolerance. The run leaves less than 5 minutes of the 60 minutes that CI may take on two cores. In the run at 22a79aa the spec check took 1773 s, and its benches used 2336 CPU s for ``hold``, 400 for ``op_energy``, 265 for ``op_frequency``, 262 for ``ktd_energy``, 177 for ``prescaler_op`` and 22 for ``ring_frequency``, read from the runs' logs. The runs at 3b8f937 installed the venv's packages from the registry, which is part of their wall time. In the run at 3b8f937 the spec check took 894 s. Its benches used 1378 CPU s for ``hold`` (1149 at ff_hot), 251 for ``ktd_energy`` and 19.6 for ``ring_frequency``, read from the runs' logs.

Not verified
------------

Mismatch, the fs and sf corners and supply other than 1.2 V were not simulated for ``ring_ktd`` or ``sensor_ktd``. The hold bench's phase sweep runs at ff_hot in CI and was run once at ss_cold, and never at ff_cold, where the review of the component sensor rules found the runt window of the latch clocked from ``OUT`` widest. The bisection of the Enable fall to 1 fs that the same review proposes is not built. A whole-window energy run at a 100 ps step limit stopped at 1.9 us with ngspice's "timestep too small", so the comparison above uses a 20 ps limit. No whole-window run was made on the extracted cell. The KTD sweep, sign and step benches do not exist yet. The primitives have no bench of their own yet, so none of their electrical figures (on-resistance, leakage, matching) was simulated. Antenna rules are not run by sign-off.

For the OP sensor, the fs and sf corners were not simulated, mismatch only at the two binding steps and at the fastest point, and the ss corner at 0.9 V only in two runs outside the study. The hold bench ran on it once, at ff_cold and 1.2 V, and its margins at the other corners and at 0.9 V are not measured. The prescaler was checked at ff_cold and 1.2 V only. No whole 11 us window was simulated at 0.9 V, and the supply sensitivity at 0.9 V that the review of the change found was not measured on the extracted cell. The OP sweep, sign and step benches do not exist yet, so the study's figures stand in for their rows and gate nothing in CI.
