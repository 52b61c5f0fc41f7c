Design review
=============

This table holds the faults found in the sensor's plan, the fix for each, and the test or run that covers it. A cover marked "not built yet" has a row on the pending list of sign-off, which names the rule it must hold.

Review of the plan
------------------

The plan was reviewed before design work. These are its nine findings.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - high
     - Benches that simulate a full Enable window with 30 mismatch samples each cost about 1,200 CPU minutes, against 120 on 2 cores in an hour.
     - Sign benches on the ring cell with short runs, energy from start-up plus P T_EN, step tests sized as in finding 5, and a run-time table of every bench.
     - CI wall time and run-time table in the verification record, started with the ``ring_frequency`` bench. Each later bench adds its line.
   * - 2
     - high
     - A dynamic prescaler loses its bit about 1 us after the ring stops at ff and 125 C, and an uncleared prescaler adds up to 15 counts of the last sample.
     - Static toggle stages with keepers, cleared before every Enable, and a stated longest read delay. The clearing signal is Clear, not Reset (second review, case 1).
     - Hold bench, not built yet.
   * - 3
     - high
     - An enable gate open only in the safe half cycle never starts a stopped ring, a plain pass gate leaves the NAND input floating, and a 1.2 V Enable forward-biases a 0.9 V gate's PMOS drain.
     - Enable buffered into the ring domain and a latch with keeper, transparent while its output is low and otherwise only while the loop input is low.
     - Start test and aimed step test, not built yet.
   * - 4
     - high
     - Rows stated at 1.2 V were locked for the KTD ring only, while a minimum-length OP ring measured -0.03 %/C at 1.2 V.
     - Every 1.2 V row holds for both rings, and the OP ring length is chosen so that it is RD at 0.9 V and ND with 0.05 %/C at 1.2 V.
     - The OP rows and the OP ring length study, not built yet.
   * - 5
     - high
     - With a 64-period window the end of Enable moves 0.13 period per 1 C step, so the missing-gate fault is caught only by chance, and a 4-bit count wraps.
     - Aim the window at the first temperature, then step 1 C with at most 15 periods, with tolerances at which halving the step changes no count.
     - Enable-gating fault on ``spec:ktd_reversals``, not built yet.
   * - 6
     - high
     - An even loop latches, a failed measure voids the run, and energy at a fixed window does not see a shorter ring, so dropping three stages goes uncaught.
     - Sweep benches count edges and print count 0, monotonic 0 and resolution 180 C for a ring that does not oscillate.
     - Three-stage fault entry and a unit test on a trace with no edges, not built yet.
   * - 7
     - high
     - With T_EN = 1.6 us the OP ring draws 150 to 190 pJ at ff and -55 C with its counter on the same supply.
     - Separate ring and counter supply pins, and T_EN fixed from both binding corners after extraction. The change OP ring and Enable window moved T_EN to 3.1 us.
     - Rows ``ktd_energy`` and ``op_energy``, not built yet.
   * - 8
     - high
     - After Reset the empty previous-sample registers, and after a supply step the falling OP count, read as a valid ND.
     - Valid held low for the first sample after Reset and after a setting change.
     - Model and Verilog tests, not built yet. They also hold case 1 of the second review.
   * - 9
     - high
     - A mux gate drive 0.3 V beyond each rail puts 1.5 V on devices and swings a gate 1.8 V, a threshold-referred level drifts 0.12 V, and a DC bench sees open pump capacitors.
     - Gate swing of at most 1.5 V per node, negative pull-downs in an isolated p-well or as PMOS, regulated levels, and a transient mux bench.
     - Rows ``mux_ron`` and ``mux_leak`` on the transient bench and the device-stress check, not built yet.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised five cases. Each held for the plan as written. The changes are described in the project's document Changes to the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - high
     - One Reset clears the prescaler before every sample and also marks the next sample as the first, so Valid never asserts. Resetting only once leaves up to 15 counts in the prescaler.
     - A per-sample Clear for the prescaler and the upper counter, and a Reset for the previous-sample registers and the first-sample flag.
     - Three-sample bench through the joined blocks (``build:model:valid_hold``), not built yet.
   * - 2
     - high
     - At 0.9 V only the sign and reversals of the OP ring are checked. A ring near its insensitive supply passes them with a tempco so small that one count takes many degrees, so Valid rarely asserts where RD must be seen.
     - Project row ``op_resolution_low``, 2 C per count at 0.9 V over all corners, used in the OP ring length study. The datasheet states the temperature change that a valid reading needs.
     - Row ``op_resolution_low`` (pending under ``spec:op_resolution*``). The schematic study OP ring resolution at the low setting held the case, with 7.0 to 16.1 C per count at L 0.16 um and 0.9 V over tt, ss and ff.
   * - 3
     - high
     - If Enable or the latched enable closes the counter-input gate while the last edge is on its way, the prescaler clock is cut off high and drains slowly, so the count depends on read delay and Enable phase.
     - The gate is closed by a stopped-ring signal and the tap rests low when the ring is stopped.
     - Hold bench with Enable ending at eight phases over one ring period (``build:bench:hold``), not built yet.
   * - 4
     - high
     - A ripple counter whose upper bits clock on the rising edge of prescaler bit 3 reads 1007 as 1023, and no planned test crosses the carry.
     - The upper counter advances on the falling edge of prescaler bit 3, in the model, the Verilog and through the level shifter.
     - One run per sensor past 32 periods (``build:proof:count_agreement``), not built yet.
   * - 5
     - medium
     - Between Reset and Enable nothing drives the counter-input node, which drains at about 1 V/us at ff and 125 C, so two samples at one temperature differ with the Reset-to-Enable gap.
     - The reset device drives the node low whenever the gate is off, instead of with a short pulse, and the grounded-gate NMOS stays beside it.
     - Hold bench with Clear-to-Enable gaps of 10 ns and 5 us (``build:bench:hold``), not built yet.

Review of the changes to the plan
---------------------------------

The changes made for the second review were reviewed before design work by one reader who had only the plan and the changes. It worked cases by hand and ran 456 schematic runs of 15-stage rings. Its findings and the fixes now written into Changes to the plan are below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - high
     - Row ``op_resolution_low`` is missed at every uniform length within the plan's window of at most 1.25 us, with 2.2 C (L 0.13 um) to 14.9 C (L 0.16 um) per count at 0.9 V. The case that motivated the row was also stated with the wrong side of 0.9 V.
     - The row stays at 2 C. The OP ring length study weighs split NMOS and PMOS lengths, mixed stages and a longer window at 0.9 V, which would be a change to the plan of its own. The case now names an insensitive supply just above 0.9 V, and the row is judged on the full sweep at each corner's process.
     - Row ``op_resolution_low``, not built yet. The schematic study OP ring resolution at the low setting gave the same result. The OP ring study meets the row at schematic level with a five-stage stacked ring at T_EN 3.1 us, 1.87 C per count at ff and 0.9 V.
   * - 2
     - high
     - With lower bits 8 to 15 before Clear, bit 3 falls as the prescaler clears, and through ``level_up`` it can reach the upper counter after that counter's clear has been released, adding 16 to the next count. This is a hazard worked by hand, not a simulated failure.
     - The upper counter is held in clear until bit 3 at VDD is low, and the Verilog models the delay.
     - Clear bench at the minimum Clear width at ss and -55 C (``build:proof:count_agreement``), not built yet.
   * - 3
     - medium
     - A carry bench that ends anywhere from 32 to 39 periods passes with a rising-edge counter, which is wrong only where the lower bits are 8 to 15. Whether ``level_up`` inverts was not stated.
     - The bench runs 40 to 47 periods. Every counter stage advances on the falling edge of the bit below, and ``level_up`` does not invert.
     - Carry bench per sensor (``build:proof:count_agreement``), not built yet.
   * - 4
     - medium
     - The stopped-ring signal was not defined, and the resting-low rule named the tap, while an inverting tap buffer makes the gate's input rest high. A detector on the wrong nodes closes the gate one stage delay (about 23 ps at ff and 125 C) after the last edge.
     - The rule applies to the gate's input. The detector is logic on ring nodes with the tap near mid-loop and at least three stage delays of margin at ss and ff, -55 C.
     - Start and end races in the hold bench at ss and -55 C (``build:bench:hold``) and the sensor's design, not built yet.
   * - 5
     - medium
     - Eight Enable phases at ff and 125 C lie 3.7 stage delays apart while the critical zone is one stage delay wide, the races are worst at ss and -55 C, and no shortest read delay was given.
     - Phases half a stage delay apart, a second corner at ss and -55 C, and a shortest read delay in the datasheet.
     - Hold bench (``build:bench:hold``), not built yet.
   * - 6
     - medium
     - One ngspice transient cannot span three temperatures, so the three-sample bench could not be built, and the order of read, compare, store and Clear was not given.
     - A sample sequence table. Three transistor-level cycles at one temperature, and the sampling logic fed with counts from three temperatures.
     - ``build:model:valid_hold``, not built yet.
   * - 7
     - low
     - Clear was said to clear the counter-input node, which the reset device holds instead. The polarity of the first-sample flag, Clear in ``level_down`` and a minimum Clear-to-Enable gap were not given, and the short gap was tested only at ff and 125 C.
     - Clear does not act on the node, Reset sets the first-sample flag, ``level_down`` carries Clear, and the datasheet gives the minimum gap, tested also at ss and -55 C.
     - ``build:bench:hold`` and ``build:cell:level_down``, not built yet.

The reader found these sound. Splitting Clear from Reset removes the case in which Valid never asserts. At 10 C steps both counts move by several counts, so Valid asserts. At rest the NAND output is high, so the last edge at an odd node is a fall. With the gate closing on a low input and the node driven low, the count no longer depends on the Clear-to-Enable gap. A 12-bit counter holds the largest count. The reader also saw at 1.2 V and ss a smallest tempco of 0.032 %/C at L 0.15 um and 0.041 %/C at L 0.16 um, under the 0.05 %/C row, so the OP length window may be empty at ss. It did not check extracted rings, mismatch, level shifter and ripple delays, the 0.9 V energy beyond a hand estimate, or the test mux.
