Verification record
===================

This record gives the figures that sign-off and the project's own runs measured, each with the run that made it. Limits stand in the specification and are not repeated here.

Ring frequency of ring_ktd
--------------------------

The bench ``ring_frequency`` raises Enable at 1 ns, loads the tap with a minimum inverter (0.15/0.30 um, L 0.13 um) standing in for the tap buffer of the component sensor, which is not sized yet, and measures ten periods at the tap from the fifth rising edge at half the supply. Sign-off runs it on the netlist that Magic extracts, wiring capacitance only, through the stretch row ``ring_ktd_frequency``, which has no bound and feeds a goal with no bound.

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
     - 383.3
   * - ss_cold
     - ss
     - -55
     - 487.3
     - 397.2
   * - ss_hot
     - ss
     - 125
     - 329.4
     - 270.2
   * - ff_cold
     - ff
     - -55
     - 638.0
     - 538.8
   * - ff_hot
     - ff
     - 125
     - 420.5
     - 356.6

The extracted column comes from ``signoff run signoff/dependence_sensor.toml``, check spec, and the schematic column from ``signoff sim signoff/dependence_sensor.toml ring_frequency --schematic``, both at 1.2 V. Extraction lowers the frequency by 15 to 18 %. The schematic already carries junction capacitance, because the kit's model computes source and drain areas for one finger (W times 0.34 um) when the netlist gives none. Extraction adds 6.36 fF of wiring, 1.04 fF of it between the tap and VSS along the loop-back wire, and the drawn diffusion, which the PCell widens to 0.30 um around the contact of a 0.15 um NMOS. How the shift divides between wiring and diffusion was not measured. The OP ring study (section "Extraction and junctions") found that removing the junctions of the model's rule raises a ring's frequency by about 7 %. The plan expected about 285 MHz at ss and 125 C after extraction, and 270.2 MHz was measured.

Second measurement
~~~~~~~~~~~~~~~~~~

The deck in the study folder ring_frequency_check simulates the schematic at tt and 27 C apart from sign-off, with a 5 ps step limit, and measures twenty periods between falling edges of the inner node n3. It gave 461.50 MHz against 461.40 MHz from the bench, which rules out a factor of two, a wrong edge count and a step-size error. Run it with ``ngspice -b deck.sp`` in that folder after copying the kit's ``.spiceinit`` beside it and setting ``PDK=ihp-sg13g2``.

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
     - 18.6 in all, 2.9 to 4.4 per run

Steps per period and CPU seconds are read from the extracted runs' logs (``Total analysis time``) of the sign-off run above, on a machine with 8 cores and one ngspice thread per run.

CI
--

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Verdict
   * - ``bash .ci/run`` on a clean clone of main, empty HOME, two cores (``taskset -c 0,1``), in a Python venv whose packages an earlier run had installed
     - 45 s
     - SIGNOFF OPEN, 317 unit tests passed, rebuilt, lock, drc, lvs and pex passed

Not verified
------------

Mismatch, the fs and sf corners, resistance extraction and supply other than 1.2 V were not simulated for ``ring_ktd``. Antenna rules are not run by sign-off.
