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
     - Separate ring and counter supply pins, and T_EN fixed from both binding corners after extraction. The change OP ring and Enable window sets T_EN to 3.0 us at 1.2 V and 5.0 us at 0.9 V.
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
     - Row ``op_resolution_low`` (pending under ``spec:op_resolution*``). The schematic study OP ring resolution at the low setting held the case, with 6.78 C (ss), 6.96 C (tt) and 16.10 C (ff) per count at L 0.16 um and 0.9 V, at the window of that time, 1.1 us, without the extraction ratio.
   * - 3
     - high
     - If Enable or the latched enable closes the counter-input gate while the last edge is on its way, the prescaler clock is cut off high and drains slowly, so the count depends on read delay and Enable phase.
     - The gate is closed by a stopped-ring signal and the tap rests low when the ring is stopped.
     - Hold bench with Enable ending at 4N phases over one ring period (``build:bench:hold``), not built yet. Eight phases, the first fix, were too coarse (review of the changes, finding 5).
   * - 4
     - high
     - A ripple counter whose upper bits clock on the rising edge of prescaler bit 3 reads 1007 as 1023, and no planned test crosses the carry.
     - The upper counter advances on the falling edge of prescaler bit 3, in the model, the Verilog and through the level shifter.
     - One run per sensor over 40 to 47 periods (``build:proof:count_agreement``), not built yet. A run past 32 periods, the first fix, passes a rising-edge counter (review of the changes, finding 3).
   * - 5
     - medium
     - Between Reset and Enable nothing drives the counter-input node, which drains at about 1 V/us at ff and 125 C, so two samples at one temperature differ with the Reset-to-Enable gap.
     - The reset device drives the node low whenever the gate is off, instead of with a short pulse, and the grounded-gate NMOS stays beside it.
     - Hold bench with Clear-to-Enable gaps at the datasheet's minimum and at 5 us (``build:bench:hold``), not built yet.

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
     - Row ``op_resolution_low`` is missed at every uniform length within the plan's window of that time, at most 1.25 us, with 2.2 C (L 0.13 um) to 14.9 C (L 0.16 um) per count at 0.9 V. The case that motivated the row was also stated with the wrong side of 0.9 V.
     - The row stays at 2 C. The OP ring length study weighs split NMOS and PMOS lengths, mixed stages and a longer window at 0.9 V, which would be a change to the plan of its own. The case now names an insensitive supply just above 0.9 V, and the row is judged on the full sweep at each corner's process.
     - Row ``op_resolution_low``, not built yet. The schematic study OP ring resolution at the low setting gave the same result. The OP ring study meets the row at schematic level with a five-stage stacked ring and its loads at T_EN 5.0 us, 1.67 C per count at ff and 0.9 V.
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

The reader found these sound. Splitting Clear from Reset removes the case in which Valid never asserts. At 10 C steps both counts move by several counts, so Valid asserts. At rest the NAND output is high, so the last edge at an odd node is a fall. With the gate closing on a low input and the node driven low, the count no longer depends on the Clear-to-Enable gap. A 12-bit counter holds the largest count, at the window of that time. The counter now has 13 bits (Sensor design, section Counter and sampling logic). The reader also saw at 1.2 V and ss a smallest tempco of 0.032 %/C at L 0.15 um and 0.041 %/C at L 0.16 um, under the 0.05 %/C row, so the OP length window may be empty at ss. It did not check extracted rings, mismatch, level shifter and ripple delays, the 0.9 V energy beyond a hand estimate, or the test mux.

Review of the OP ring and Enable window change
----------------------------------------------

The change OP ring and Enable window was reviewed before design work by one reader who had only the plan and the change. It worked cases at the worst corners with schematic runs of the five-stage ring, among them 29 mismatch samples each at ff, 0.9 V and at ss, 1.2 V. Its findings and the fixes now written into Changes to the plan are below. Figures of the fixes come from attempt 9 of the OP ring study. The pending list of sign-off names these as ring change review findings.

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
     - With a minimum tap inverter on one ring node and the inputs of the enable latch and the stopped-ring gate on the loop input, the weakest tempco at ss, 1.2 V, 120 to 125 C falls from 0.0515 to 0.0473 %/C, under the 0.05 %/C row. The loads lower the frequency by 14 % and make the 0.9 V resolution about 14 % worse.
     - The ring is re-centred with these loads in place (OP ring study, attempt 9). The PMOS is widened to 0.35 um and lengthened to 0.16 um, which gives 0.0544 %/C on 5 C steps with the loads.
     - OP ring study attempt 9, whose load check reproduced the tempco case with 0.0474 %/C and 15 % lower frequency. It did not reproduce the 0.9 V loss. With the loads the frequency slope at ff and 0.9 V is 0.990 of the bare ring's, so the resolution there is about 1 % worse. Rows ``op_tempco`` and ``op_resolution`` on the extracted ``sensor_op`` with its tap buffer, not built yet.
   * - 2
     - high
     - At ff and 0.9 V, 29 mismatch samples give +0.0297 %/C with a sigma of 0.0023 %/C, so the resolution at the mean plus three sigma is 2.14 C per count at 3.1 us. Meeting 2 C needs about 3.31 us, at the 12-bit counter's bound.
     - The Enable window follows the setting. At 0.9 V it is 5.0 us, chosen from the resolution at the mean plus three sigma of 30 samples at ff, which gives 1.93 C per count for the re-centred ring. The counter has 13 bits.
     - OP ring study attempt 9, mismatch at ff and 0.9 V. Row ``op_resolution_low`` on the extracted cell, not built yet.
   * - 3
     - medium
     - At ss, 1.2 V and 120 to 125 C, 29 mismatch samples give -0.0508 %/C with a sigma of 0.0012 %/C, and 9 of them lie under the 0.05 %/C row.
     - The study's target is 0.054 %/C nominal on 5 C steps at ss and 1.2 V with the loads, so that three sigma stays above the row. The re-centred ring gives 0.0544 %/C, and its 30 samples a mean of 0.0540 %/C with a sigma of 0.0011 %/C, the smallest 0.0520 %/C.
     - OP ring study attempt 9, mismatch at ss and 1.2 V.
   * - 4
     - medium
     - With the tap near the middle of the loop the stopped-ring signal closes the gate about 2.5 stage delays after the last edge, under the rule of three.
     - The tap is the enable stage's output, whose buffer is on the counter pin. A two-inverter buffer gave 3.2 stage delays but rests high, against the resting-low rule of second review case 3, so the buffer inverts an odd number of times and the sensor's design sets it and the detector together. The tap moved to the third stage's output after the next review (review of the re-centred OP ring, finding 1).
     - Start and end races in the hold bench at ss and -55 C (``build:bench:hold``), not built yet.
   * - 5
     - medium
     - The change did not say which pin feeds the tap buffer. On the ring pin it adds 48.5 pJ to 92.9 pJ at ff and -55 C, 141 pJ in all.
     - The tap buffer and the stop logic are on the counter pin, so the ring pin carries the ring, the enable buffer and the latch. At the 1.2 V window of 3.0 us the re-centred ring draws 92.9 pJ on the ring pin and its three-inverter tap buffer 30.9 pJ on the counter pin.
     - OP ring study attempt 9, ring-pin energy and counter-pin energy. Row ``op_energy`` (``build:bench:op_energy``), not built yet.
   * - 6
     - medium
     - The bare ring counts 4504 in 3.1 us at schematic level at ff, -55 C and 1.2 V. The 3821 of the change rests on the KTD ring's extraction ratio, with 7 % headroom in 12 bits, and no row catches an overflow.
     - The counter has 13 bits, and the counter model and the Verilog refuse a count above 8191.
     - OP ring study attempt 9, counter bound at the schematic count and at the fastest mismatch sample. Counter model (``build:model:counter``), not built yet.
   * - 7
     - medium
     - At ff the 0.9 V resolution holds only within a few mV of 0.9 V. The frequency moves 0.255 % per mV, so one count equals about 0.2 mV of supply drift during a sample.
     - The datasheet states the supply tolerance of the 0.9 V setting and the supply drift that one count equals.
     - Datasheet (``build:view:datasheet``), not built yet. No run of the project yet measures the resolution away from 0.9 V.
   * - 8
     - medium
     - A bench over the whole window costs about 9 CPU minutes per ring at schematic level, more after extraction.
     - CI keeps the short benches of the plan (sign on two temperatures, energy from start-up plus P T_EN, step test of at most 15 periods), and only the hold bench runs a whole window.
     - Run-time table of the verification record, one line per bench as it is built.
   * - 9
     - low
     - The latch's decision window was not given. A glitch of 46 ps on its input gave no runt pulse in the reader's run.
     - The start test and the aimed step test place the end of Enable across the latch's window.
     - Start test and aimed step test, not built yet.
   * - 10
     - low
     - A bench that holds Enable high from t = 0 settles at a metastable operating point.
     - Every bench of the OP ring starts with Enable low and raises it after t = 0. This replaces the alternating first guesses of the change.
     - OP ring study attempt 9 decks.
   * - 11
     - low
     - The 1.2 V resolution bound of the change (1.295 us) does not follow from its own 5 C figures, which give 1.333 us. The KTD bound of 0.940 us differs from the plan's 0.97 us. The mismatch pair at tt was not at the weakest step at 0.9 V, which lay at 20 to 25 C with the tap on the enable stage's output and lies at 10 to 15 C with the tap on the third stage's output. The sign reference at 0.9 V is the diode table at W 1 um, while the logic reference rings cross at 1.07 to 1.11 V.
     - The window is given again from attempt 9's figures. The KTD bound is the study's own, from measured frequencies with the extraction ratio, and the plan's is an estimate. Mismatch at tt is run at the weakest step of each setting. The sign row stays as locked, with the diode table, and the logic crossing is stated beside it.
     - OP ring study attempt 9.

The reader did not simulate an extracted ring or the component sensor, neither of which exists yet. The re-centred ring and the per-setting Enable window were reviewed again, as below.

Review of the re-centred OP ring
--------------------------------

The section OP ring and Enable window as re-centred, with the amended paragraph of Counter-input gate timing, was reviewed before design work by a second fresh reader who had only the plan and the change. It ran 15 schematic runs of the ring as the change describes it, with its loads and a tap buffer, 26 CPU minutes in all. Its findings and the fixes now written into Changes to the plan are below. The pending list of sign-off names these as re-centred ring review findings.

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
     - With the tap at the enable stage's output the first edge reaches the gate 0.88 to 1.09 stage delays after Enable with a one-inverter buffer and 1.38 to 1.72 with three. No signal on ring nodes can open the gate earlier, so the opening margin of three stage delays cannot be met. It is tightest at 125 C, which the rule did not name.
     - The OP tap is the third stage's output with a buffer of three or five inverters, which gave 3.18 to 3.62 stage delays at the opening, and the stopped-ring signal's assertion is delayed by at least two stage delays more than its release. The KTD tap is ``OUT``, six stages after the NAND output. The rule holds at -55 C and 125 C.
     - Eight short runs of the sensor cell with latch, detector and gate (``build:bench:hold``), not built yet. OP ring study attempt 9 with the tap load on the third stage's output.
   * - 2
     - high
     - At ff and 50 to 55 C the 0.9 V resolution at 5.0 us is 1.65, 1.99, 2.51 and 3.41 C per count at 0.90, 0.91, 0.92 and 0.93 V, so the row fails at 10 mV above the setting, and the 8 % left at the mismatch mean plus three sigma in the reader's estimate is all the room for the extraction shift. The study's repeatable mismatch run leaves 4 %.
     - The datasheet states the supply range of the 0.9 V setting. A longer window at 0.9 V is bounded by the KTD ring, which shares the Enable pulse and reaches 130 pJ on its pin at 5.356 us, so the window stays at 5.0 us. The margin stays open until the extracted cell is measured.
     - Row ``op_resolution_low`` on the extracted cell and a run at the upper end of the stated range (``build:bench:op_sweep``), not built yet.
   * - 3
     - medium
     - At ss, 120 to 125 C the 1.2 V tempco is 0.0536, 0.0511 and 0.0485 %/C at 1.20, 1.19 and 1.18 V, so the row fails about 14 mV below the setting.
     - The datasheet states the lower supply limit of the 1.2 V setting. More ND margin at ss would cost the 0.9 V resolution at ff, which is tighter.
     - Row ``op_tempco`` on the extracted cell and a run at the lower end of the stated range (``build:bench:op_sweep``), not built yet.
   * - 4
     - medium
     - The plan's verification table has no row at 0.9 V for resolution, and the sign row checks only the corner temperatures, while the weakest 0.9 V step at ff lies at 50 to 55 C.
     - Already handled. The project row ``op_resolution_low`` judges the full 0.9 V sweep at the process of every sign-off corner (Changes to the plan, section OP resolution at the low setting), at T_EN_LOW.
     - Row ``op_resolution_low`` (pending under ``spec:op_resolution*``) on the OP sweep bench, not built yet.
   * - 5
     - medium
     - At ff, 0.9 V and 50 C the ring moves 0.266 % per mV against 0.026 % per C, so 1 mV of supply change between two compared samples reads as about 10 C, 1.5 to 3.3 times worse than the plan's ring. One count is 0.16 mV.
     - No fix at the ring. Any ring near its insensitive supply has this property. The datasheet states, per corner, the temperature change that 1 mV between samples reads as.
     - Datasheet (``build:view:datasheet``) with plus and minus 1 mV runs at one temperature, not built yet. This remains a limit of the design.
   * - 6
     - low
     - A bench over a whole window costs about 20 to 27 CPU minutes for the bare schematic ring, and the hold does not depend on the window's length.
     - No CI bench runs a whole window. The hold bench counts at least 16 periods before the longest read delay, and one whole-window run per setting is made outside CI.
     - Run-time table of the verification record, one line per bench as it is built.
   * - 7
     - low
     - T_EN is no longer one constant, so every part that takes it must take it per setting, and the KTD rows must be judged at the binding window.
     - T_EN_HIGH and T_EN_LOW are named in the plan. The digital side times Enable, so the sensor needs no window input. ``ktd_energy`` is judged at T_EN_LOW and ``ktd_resolution`` at T_EN_HIGH. The reader measured 121.7 pJ on the KTD pin at 5.0 us at ff and -55 C.
     - Counter model (``build:model:counter``) and KTD benches, not built yet.
   * - 8
     - low
     - The KTD bound is 0.975 us by the plan's figures, the enable buffer and latch allowance was given as 57 pJ and as 20 pJ, the 1.2 V bound was nominal while the 0.9 V bound carried mismatch, and the prescaler figure was the extraction-scaled one.
     - The text gives both KTD bounds, the 20 pJ allowance that the study keeps with the reason it grows with T_EN, the 1.2 V bound with mismatch (1.72 us in the study, about 1.63 us by the reader's hand estimate), and the prescaler's schematic figure for its sizing. The figure of 1.12 GHz given then is not in the study's tables, which give 1.149 GHz (review of the chosen OP ring, finding 12).
     - Text of Changes to the plan, section OP ring and Enable window.
   * - 9
     - low
     - The KTD ring's tap position and buffer parity were not stated under the amended timing rule.
     - The KTD tap is ``OUT``, resting high six stages after the NAND output, with a buffer that inverts an odd number of times.
     - The runs of finding 1 on the KTD cell at 1.2 V (``build:bench:hold``), not built yet.

The reader found sound the loop parity, the enable stage's logic and rest state, and the start of the ring at every corner with Enable raised after t = 0. Its runs reproduced the change's ring-pin energy at 3.0 us (92.88 pJ), the weakest 0.9 V step at ff, the insensitive supply at ff (0.962 V) and the supply at which the 0.9 V resolution reaches 2 C (0.910 V). It confirmed that ff binds the 0.9 V resolution, that the 13-bit counter has the stated headroom, and that holding Valid low after a setting change is right. It ran no mismatch samples and no extraction, did not simulate the latch, detector and gate at transistor level or the prescaler at ss, -55 C and 0.9 V, ran only pairs of temperatures, and did not check the standard-cell rings, the test mux, the level shifters or the Verilog.

Review of the chosen OP ring and its Enable windows
---------------------------------------------------

One reader read the OP ring study, the changes to the plan, this document and the insensitive-supply table against the requirements, by reading only, and reported five faults. The findings continue the numbering of the first review of the plan. Each was checked against the project's tables and the Verification record, and one figure with a second deck of the same ring. No limit was eased. The design document gives the fixes (Sensor design, sections OP ring and Component sensor).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 10
     - high
     - The study corrects extraction by one frequency factor, which leaves every tempco at its schematic value. The extracted KTD ring's factor rises with temperature (ss 0.8147 at -55 C to 0.8203 at 125 C, ff 0.8437 to 0.8478), which moves its tempco towards RD by 0.0038 %/C at ss. The OP ring's op_tempco margin at ss, 1.2 V, 120 to 125 C is 0.0044 %/C nominal and 0.0008 %/C at the mismatch mean less three sigma, so a ring that shifts like the KTD ring fails.
     - The OP ring is laid out with its real loads and extracted before any block is built on it. op_tempco and op_resolution_low are judged on the extracted netlist with mismatch, and the ring is re-centred if either row lacks margin there.
     - Extracted OP sensor cell, op_tempco at ss and 1.2 V on 5 C steps with 30 mismatch samples and op_resolution_low at ff and 0.9 V (``build:cell:sensor_op``), not built yet.
   * - 11
     - high
     - The study's loads are gate-tied. Its own inverter-form check puts switching loads at 0.0013 %/C more loss at the binding point, which gives 0.0495 %/C at the mismatch mean less three sigma before extraction.
     - The loads are the real tap buffer and the real gates of the latch and the stopped-ring logic, and the margin is taken with them.
     - Same run as finding 10, not built yet.
   * - 12
     - medium
     - The prescaler's first stage was to be sized for 1.12 GHz, while the study's tables give 1.149 GHz at ff, -55 C and 1.2 V and 1.184 GHz in the fastest mismatch sample, at schematic level.
     - The first stage toggles at the fastest extracted frequency of the fastest mismatch sample with margin.
     - Prescaler toggle run at ff and -55 C on the extracted cell at 1.2 times that frequency (``build:cell:sensor_op``), not built yet.
   * - 13
     - medium-high
     - A change of the island setting during a sample, a 5.0 us window timed for 0.9 V that ends at 1.2 V, draws about 155 pJ at ff and -55 C and is compared as valid. After 1.2 V to 0.9 V, VOP still 1 mV from settled reads about 10 C at ff one sample later.
     - The setting is latched at Clear. A change between Clear and the end of Enable voids that sample and the next, changes are forbidden while Enable is high, and the datasheet states the settling time that a valid reading needs.
     - Cases in the sampling model and the Verilog of a change during Enable, between Clear and Enable and between samples (``build:model:valid_hold``, ``build:view:verilog``), not built yet.
   * - 14
     - medium
     - With a three-inverter tap buffer the first edge reaches the counter-input gate 3.18 stage delays after Enable, leaving 0.18 stage delays for the stopped-ring logic and the gate's drive against the rule of three.
     - A five-inverter tap buffer on the OP ring, with the same single load on the ring.
     - Hold bench runs of the gate opening margin at ss and ff, -55 C and 125 C, both settings (``build:bench:hold``), not built yet.

A second deck of the recommended ring, written apart from the project's study (schematic, one minimum inverter as tap load, no extraction factor), gave -0.0569 %/C at ss, 1.2 V, 120 to 125 C and +0.0221 %/C as the weakest 0.9 V step at ff, against the study's 0.0544 and 0.0248 with its loads and factor, so the study's figures are not off by a factor or a sign.

Review of the component sensor rules
------------------------------------

The last amendment of the plan, which moved the OP tap to the third stage's output, gave each island setting its own Enable window and stated the component sensor's rules, was reviewed before design work on the KTD component sensor. One fresh reader had only the plan and the amendment. It drew stand-ins of the latch, the stopped-ring logic, the counter-input node and the prescaler around the KTD ring's schematic and ran them at ss and ff, -55 C and 125 C, at 1.2 V, with no mismatch and no extraction. Its five findings and the fixes now written into Changes to the plan (section Component sensor after its review) are below. d is one KTD stage delay, the loaded period over 14.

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
     - With the tap at ``OUT`` the loop comes to rest at ``OUT``'s last rise, so logic on ring nodes can close the counter-input gate only one tap-buffer delay after the last edge reaches it. A plain rest detector closed the gate -0.05 d to 0.07 d after the last edge at the four corners.
     - The gate's closing is delayed by a chain of stages of the ring's own devices (L 0.5 um), so that the delay tracks the ring's stage delay, while its opening is not delayed. The reader's four-stage chain gave 3.40 d (ff, 125 C) to 3.76 d (ss, -55 C). The design uses six stages.
     - ``hold`` bench, ``close_margin_stages`` at every corner (project row ``hold_close_margin``).
   * - 2
     - medium
     - The latch closes as ``OUT`` rises, the edge on which the NAND starts to pull its output low, so a falling Enable just before it leaves Q falling while the NAND acts. Bisection of the Enable fall found a partial pulse at ``OUT`` (0.31 V dip at ss, 125 C) that the tap buffer turned into a counted pulse, in windows of a few ps.
     - The latch is clocked from the ring node two stages before ``OUT`` (n5), which has ``OUT``'s polarity, so it closes 2.1 d before ``OUT`` rises. The ring cell exposes that node as port ``LEAD``. Bisected to 0.23 fs, the worst NAND output dip was 0.65 V at ff, -55 C and no runt reached the next stage.
     - ``hold`` bench, the Enable fall stepped across one ring period in 4N phases with the count compared with the edges at ``OUT``, the tap and the counter input (project row ``hold_count_error``). A bisection to 1 fs at the four corners is not built.
   * - 3
     - low
     - The races at the start and end of a sample were planned at ss and -55 C only, while the closing was tightest at 125 C and the runt window widest at ff, -55 C.
     - The gate margins are measured at ss and ff, -55 C and 125 C.
     - ``hold`` bench, margins at every corner.
   * - 4
     - low
     - The KTD figures of the OP ring study come from an unloaded ring. The sensor's loads on ``OUT`` stretch the period at ff, -55 C from 1.511 to 1.682 ns (+11 %). None of the KTD rows becomes binding.
     - The KTD rows are judged on the extracted sensor with its loads.
     - KTD sweep, energy and sign benches on ``sensor_ktd`` (``build:bench:ktd_sweep``, ``build:bench:ktd_energy``, ``build:bench:ktd_sign``), not built yet.
   * - 5
     - low
     - The design buffered Clear and Reset into the ring's domain while its supply table gave the ring pin only the ring, the enable buffer and the latch.
     - Clear and Reset are buffered on the counter pin, which feeds the prescaler they clear. Only the enable buffer and the latch share the ring pin.
     - Text of Sensor design, sections Supplies and Component sensor.

On energy the reader found that the latch's switching adds 15.5 pJ at 5.0 us at ff, -55 C to the bare ring's 121.4 pJ on the ring pin, 138.2 pJ in all with the ring's loads, which leaves 11.8 pJ under the 150 pJ row. The project's own schematic run of ``netlist/sensor_ktd.spice`` at the same point gave 2.301 pC on the ring pin over 130 ns with a 100 ns window against 2.031 pC for the ring with a tap load alone, a share of 13.3 %, which scales to 138 pJ at 5.0 us. The share is judged again on the extracted cell (``build:bench:ktd_energy``).

The reader found these sound. The rest levels and the odd tap-buffer inversion agree, so the gate's input rests low, its first edge rises and its last falls. Counting on falling edges gives whole periods, and the prescaler's count matched the periods at ``OUT`` in every run. Start-up is clean at the four corners, the opening margin is 6.6 d to 7.5 d, and clearing the prescaler with the counter-input node held low works. It did not check the project's own latch and stopped-ring circuit, runt sweeps at ss, -55 C and ff, 125 C, mismatch, extracted layouts, the hold at ff and 125 C over the longest read delay, a tap at n3, the OP sensor, the level shifters or the test mux.

Review of the KTD window of its own
-----------------------------------

The extracted KTD sensor drew 172.5 pJ on its ring pin at ff and -55 C over the shared 5.0 us window, over the 150 pJ row, so the change A window of its own for the KTD sensor (Changes to the plan) gives it a fixed window of 3.0 us. One fresh reader had only the plan and the change, worked the cases by hand and ran two short schematic stand-in rings. Its seven findings and the fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - medium
     - The rules on a change of the island setting name one Enable. Keyed to the KTD Enable, a change at 4.0 us of a 0.9 V sample is allowed while the OP ring still counts, which adds hundreds of counts and is compared as valid.
     - Every setting rule is keyed to the end of the OP Enable, which is the later end at both settings.
     - Cases in the sampling model and the Verilog with a change at 4.0 us of a 0.9 V sample (``build:model:valid_hold``, ``build:view:verilog``), not built yet.
   * - 2
     - medium
     - With the KTD pin no longer bounding it, the 0.9 V window's upper bound was given as the OP ring's own energy, about 14 us, while the 13-bit counter overflows at about 11.1 us at ff and 125 C by the reader's stand-in ring.
     - The counter width is a bound of T_EN_LOW beside the OP ring's energy. T_EN_LOW stays at 5.0 us until the extracted OP sensor is measured.
     - Counter model at the longest T_EN_LOW with the fastest extracted period (``build:model:counter``), not built yet.
   * - 3
     - low
     - No row judges the OP sensor's energy at 0.9 V, so a longer T_EN_LOW is bounded by a schematic figure only. The 26 % that extraction added to the KTD sensor would put 14 us at about 179 pJ.
     - The OP energy bench also runs at 0.9 V and T_EN_LOW, as a project row.
     - ``build:bench:op_energy``, not built yet.
   * - 4
     - low
     - At the 0.9 V setting the KTD count waits 2.0 us longer before the read, which follows the OP window.
     - The longest read delay after the KTD Enable falls is 3 us, the 2.0 us between the windows and the 1 us after the OP Enable falls.
     - ``hold`` bench, counts read 3 us after Enable falls (project rows ``hold_count_error`` and ``hold_gap``).
   * - 5
     - low
     - At 1.2 V both windows end together, so a read keyed to one Enable can fall while a skewed other window still counts, one count for each 1.6 ns of skew at ff and -55 C.
     - The read follows the later of the two Enable falls by at least the shortest read delay.
     - Verilog case with the KTD Enable's fall skewed by plus and minus 10 ns at both settings (``build:view:verilog``), not built yet.
   * - 6
     - low
     - ``ktd_resolution`` was quoted from the unloaded schematic ring.
     - The row is judged on the extracted sensor at T_EN_KTD.
     - ``build:bench:ktd_sweep``, not built yet.
   * - 7
     - low
     - The plan's text, its top cell and the hand-over views speak of one Enable pulse.
     - The design states two Enable inputs at the top, ENABLE_KTD and ENABLE_OP, and the hand-over views carry both.
     - Sensor design, sections Enable windows and Top cell. Top cell LVS and views (``build:cell:dependence_sensor``, ``build:view:symbol``, ``build:view:lef``), not built yet.

The reader found these sound. The KTD energy at 3.0 us is at most 103.6 pJ, at ff and -55 C, by the change's own figures. Each count is still compared with its own previous sample under its own window. The KTD count at 3.0 us stays far inside 13 bits. Starting both windows together matters little because each count depends on its window's length, not its start, and the down level shifters still carry two signals. It did not check the extracted OP sensor, mismatch, level-shifter delays, coupling through the common ground while only the OP ring runs, the hold over the longer wait on the extracted cell, or the OP energy at 1.2 V after extraction, which its stand-in puts near 130 pJ.

Review of the OP ring after extraction
--------------------------------------

Extracted inside the OP sensor, the chosen OP ring's tempco at ss, 1.2 V, 120 to 125 C fell to -0.0325 %/C, so the change OP ring after extraction (Changes to the plan) lengthens its PMOS to 0.21 um, T_EN_HIGH to 3.3 us and T_EN_LOW to 11.0 us, and draws the first prescaler stage at 0.6/1.0 um. One fresh reader had only the plan and the change. It ran a schematic stand-in of the re-centred ring with 4 fF on each node, in 10 C steps at ss, tt and ff, both settings, with 20 mismatch samples at ss, 1.2 V, 120 to 125 C and at ff, 0.9 V, -55 to -50 C. Its stand-in ran at 0.78 of the extracted frequency, and it corrected its tempcos by the offsets it saw at the change's two extracted points. Its eight findings and the fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - medium
     - At 1.2 V the weakest step is ss, 115 to 125 C, about 0.0532 %/C corrected, and with a sigma of 0.0006 %/C the mean less three sigma is about 0.051 %/C, a margin the size of the switching-load effect.
     - None beyond the change. The figure is measured on the extracted sensor with 30 samples.
     - OP sensor study, rows ``op_tempco`` and ``op_tempco_mc`` on the extracted cell. The ``op_sweep`` bench with 5 C steps at every corner (``build:bench:op_sweep``), not built yet.
   * - 2
     - high
     - At 0.9 V, ff and -55 C to -15 C the stand-in is flat, -0.0007 to +0.0001 %/C, about +0.007 %/C corrected, and 9 of 20 mismatch samples at -55 to -50 C came out ND. The ring's insensitive supply reaches 0.9 V there.
     - No PMOS length meets both settings (OP sensor study, section Re-centring after extraction). The longer PMOS is kept, because ``op_tempco`` is a row of the specification and the 0.9 V figures are the project's. The sign at ff and -55 C is measured on the extracted cell.
     - OP sensor study, ``sign_ff_0.9v`` on the extracted cell. ``op_low_sign`` at ff_cold (``build:bench:op_sign``) and a mismatch sign run at ff, -55 C, 0.9 V, not built yet.
   * - 3
     - high
     - At 11 us and -55 C one count spans about 2.5 C at ss, 1.9 C at tt and 4.5 C at ff, corrected. The change's 1.52 C holds only at ff from about 55 C up.
     - ``op_resolution_low`` stays on the pending list with its best figure from the extracted cell. A window long enough for ff and -55 C would break the 150 pJ energy bound at 0.9 V.
     - OP sensor study, ``op_resolution_low`` and ``op_resolution_low_mc`` on the extracted cell. Project row ``op_resolution_low`` (``build:bench:op_sweep``), pending.
   * - 4
     - medium
     - At 0.9 V the stand-in moves 0.23 to 0.46 % per mV, which reads as 4 to 46 C per mV corrected, against 3 to 7 C per mV in the plan.
     - The datasheet states the supply stability per corner from the extracted cell.
     - A step of VOP by 0.1 mV at one temperature, with the count change at most one, at every corner, and the datasheet (``build:view:datasheet``), not built yet.
   * - 5
     - low
     - No row judged the OP ring-pin energy at 0.9 V, whose worst case is ff and 125 C.
     - Project row ``op_energy_low``, the ``op_energy`` bench at 0.9 V over T_EN_LOW at every corner.
     - ``signoff run``, row ``op_energy_low``. A whole 11 us run at ff and 125 C outside CI, not run yet.
   * - 6
     - low
     - The 13-bit bound holds, about 3400 counts at 0.9 V and 11 us, but no case checks a window applied at the wrong setting, 6500 counts at 1.2 V.
     - None needed for the bound.
     - Counter model case with window and setting swapped (``build:model:counter``), not built yet.
   * - 7
     - low
     - The first prescaler stage was checked at ff, -55 C, 1.2 V only. By a proxy ring of its gates its margin over the OP ring falls from about 2.3 to about 2.05 at ss, -55 C, 0.9 V.
     - The ``prescaler_op`` bench checks the stage at 1.2 times the fastest extracted sample at ff_cold.
     - ``signoff run``, rows ``prescaler_clock_ratio`` and ``prescaler_count_error``. Short counts at ss, -55 C and ff, 125 C at 0.9 V (``build:bench:hold``), not built yet.
   * - 8
     - low
     - An 11 us window halves the sample rate at 0.9 V, lengthens the span in which a setting change voids a sample, and must hold the supply steady for longer.
     - Sensor design, sections Sample sequence and Enable windows, give the new windows and read delays. The hold bench reads the count 9 us after Enable falls, the 8.0 us between the windows and 1 us.
     - ``hold`` bench rows ``hold_count_error`` and ``hold_gap``. Counter model, Verilog and datasheet (``build:model:counter``, ``build:view:verilog``, ``build:view:datasheet``), not built yet.

The reader found these sound. At 1.2 V and 3.3 us the resolution is about 1.59 C per count nominal and 1.7 C at the mean less three sigma of the tempco. The ring-pin energy is about 130 pJ at 1.2 V and 129 pJ at 0.9 V, and about 134 pJ for the fastest sample at 1.2 V. It did not check the extracted cell, the enable buffer, latch and tap buffer, the real prescaler, the hold on the counter-input node at ff and 125 C, 5 C steps, the sf and fs corners, mismatch at ss and 0.9 V, the step test and reversal rows, the KTD ring or the level shifters.

Review of the test mux gate drive
---------------------------------

The change Test mux gate drive (Changes to the plan) was reviewed three times before it was built, each time by one fresh reader who had only the plan and the change and who built its own schematic stand-ins from the change's text. The first reading was of levels taken from a diode ladder's VDD/4 node by pumps with level-shifted clocks, the second of the divider and pumps as built, and the third of the generator running whenever VDD is up. The pending list of sign-off names these as mux drive review findings, second mux drive review findings and third mux drive review findings.

First reading
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - high
     - The ladder of four diode-connected PMOS carries 0.16 nA at ss and -55 C and 200 nA at ff and 125 C. The pumps draw their charge from its VDD/4 node, which fell to -0.29 V at ss and -55 C within 10 us, and VPOS to 0.85 V.
     - A switched-capacitor divider makes VDD/2, VDD/4 and 3VDD/4 with a strength set by clock and capacitors at every corner. The ladder only holds the levels while the clock is stopped.
     - Gate-drive study, attempt 3 (the ladder with level-shifted pumps) and attempt 5. The ``mux`` bench prints ``vpos_v`` and ``vneg_v`` at every corner.
   * - 2
     - high
     - W_n 1 um and W_p 2 um pass at ideal levels 0.3 V beyond the rails and fail 0.1 V closer. A pump switch's level shifter took 0.66 uA of VPOS at each clock edge.
     - The pumps' switches take their gates from the other branch's plate or from VDD-domain phases, with no level shifter. The levels are measured on the bench at every corner.
     - ``mux`` bench, ``vpos_v``, ``vneg_v`` and rows ``mux_ron`` and ``mux_leak``.
   * - 3
     - high
     - With EN low nothing holds VPOS and VNEG. A DC run put both at about 0.1 V at ff and 125 C, both PMOS switches on, and 129 uA from one ring pin to the other.
     - The generator runs whenever VDD is up, so VPOS and VNEG hold their levels while EN is low (third reading).
     - ``mux`` bench, ``vpos_en_low_v`` and ``vneg_en_low_v`` and the EN-low cases of ``leak_max_na``.
   * - 4
     - medium
     - The 1.65 V figure is the condition of the process specification's parameter tables, not a rating of every terminal pair, and at VDD 1.32 V the levels reach 1.65 V settled.
     - Settled terminal voltages stay at 1.5 V or less at VDD 1.2 V, 1.65 V is the ceiling for transients, and the mux is stated at VDD 1.2 V.
     - ``mux`` bench, ``stress_max_v`` over the whole transient. A run at the highest VDD is not built.
   * - 5
     - medium
     - Transients put 1.59 to 1.61 V on the driver's lower NMOS and 1.66 V on a pump switch, and an early EN after power-up gives VPOS 1.68 V.
     - The pumps start as VDD ramps up and EN only drives the decoder. The transients at SEL changes remain (second reading, finding 3).
     - ``mux`` bench, ``stress_max_v``, which reads 1.73 V at ss_cold and tt, a miss on the pending list.
   * - 6
     - medium
     - The MOS capacitors are in depletion at 0.3 V across, about 3 fF/um2 against 12 to 15 fF/um2 in inversion.
     - The flying capacitors are 72 um2 each, sized from their capacitance at their bias.
     - ``mux`` bench, settled levels within 0.05 V of the ratios at every corner but ff and 125 C.
   * - 7
     - medium
     - The ladder needs more than 100 us to settle at ss and -55 C, and the models carry no well or isolation diodes.
     - The divider settles in under 1.3 us. Well and isolation junctions are judged from node voltages by the stress check.
     - ``mux`` bench, ``settle_ns``. Well diodes in the bench netlist are not built.
   * - 8
     - low
     - The forward-bias check needs a threshold, and a pair of driver edges draws up to 85 fC from VPOS.
     - The check fails a junction above 0.1 V.
     - Unit tests of ``maads.stress`` just past and under each limit.

Second reading
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - high
     - At ff and 125 C one channel alone leaks 0.62 nA, and the selected channel's NMOS adds 0.72 nA of gate tunnelling, about half into the output, 1.23 nA in all with the selected input at the output's level. Ideal levels of 1.5 V and -0.3 V give 1.17 nA.
     - The bench measures everything on the output node. The switch was narrowed from W_n 1 um and W_p 2 um, which gave 1.31 nA at ff_hot, to 0.72 um and 1.44 um, which meets both rows on the schematic with a few percent of margin.
     - ``mux`` bench, ``leak_max_na`` and ``ron_max_ohm`` at every corner. Gate-drive study, section Second measurement, for the switch alone.
   * - 2
     - high
     - The flying capacitors give 126 to 225 fF at their bias, and each fF on a pump node moves a level by about 5 mV. With 5 fF more, the levels fell to 1.416 V and -0.165 V at ff and 125 C.
     - The extracted netlist decides. Flying capacitors in inversion or larger ones are the fix if extraction moves the levels.
     - ``mux`` bench on the extracted cell once the layout exists (``build:cell:test_mux``).
   * - 3
     - high
     - A fast EN fall drives the ring's NAND nodes below VSS, the pump top plate peaks above 1.5 V each cycle, and level-shifter and driver nodes reach 1.60 to 1.70 V at a SEL change.
     - Break-before-make drive of each driver's two level shifters, a minimum-length EN input to the ring, not built.
     - ``mux`` bench, ``stress_max_v`` and ``forward_bias_max_v``, misses on the pending list.
   * - 4
     - high
     - With EN tied high during power-up at ss and -55 C VNEG reached -0.424 V, with 1.69 V on a pump PMOS and 0.58 V forward bias. The ladder holds V2 at 0.471 V and V3 at 0.805 V while EN is low there.
     - Release the pump plates after a fixed count of divider cycles, not built.
     - The ``mux`` bench ramps VDD in 1 us with EN low at every corner. Power-up with EN high is not built (``build:bench:mux``).
   * - 5
     - medium
     - A SEL change lifts VNEG to +0.39 V and drops VPOS to 1.19 V at ss and -55 C, for 380 to 560 ns.
     - The bench reads each leakage case after the sweep of the channel that the same SEL turns on, with no SEL change between, and each leakage window checks that both levels lie within 10 mV of their settled values. Break-before-make and inversion reservoirs are the fix, not built.
     - ``mux`` bench, leakage windows, and the unit tests of ``maads.mux``.
   * - 6
     - medium
     - The levels follow VDD. At VDD 1.26 V and ss and -55 C VPOS settles at 1.53 to 1.54 V.
     - The mux is stated at VDD 1.2 V.
     - The datasheet, not built (``build:view:datasheet``).
   * - 7
     - medium
     - At EN rise the pump switches forward bias 0.30 to 0.40 V, and every cycle the plates pass VPOS and VNEG by 0.08 to 0.09 V.
     - One junction limit, 0.1 V at any time, in ``maads.stress``.
     - ``mux`` bench, ``forward_bias_max_v``, a miss on the pending list.
   * - 8
     - medium
     - Neither the models nor the netlist carry n-well or isolation diodes, and the change did not name the isolation's net.
     - The isolation of every isolated p-well is tied to VDD, and the stress check judges the p-well against it and every n-well against VSS from node voltages.
     - Unit tests of ``maads.stress`` for both junctions.
   * - 9
     - low
     - The 1.65 V ceiling relaxes the plan's 1.5 V rule for transients.
     - Changes to the plan, section Test mux gate drive, adopts it.
     - None beyond the change.
   * - 10
     - low
     - With EN low the switches are off at 0 and 1.2 V and each channel leaks 34 nA at ff and 125 C between the ring pins. The block drew 716 nA from VDD with EN low at ff and 125 C in the reader's build.
     - The generator runs whenever VDD is up, so EN low leaves both switches at VNEG and VPOS (third reading).
     - ``mux`` bench, EN-low cases of ``leak_max_na`` at every corner's process at 125 C.

The readers found these sound. The ideal-level table reproduces. Ron at ss and -55 C is 1.29 to 1.46 kOhm at the change's levels. A single channel meets the leakage row at ss and tt at 125 C. Settled stress in the switches and drivers stays at 1.47 V or less at VDD 1.2 V. The divider converges from zero in about 1 us, the pumps cannot latch into a wrong state, and the unloaded ladder gives exact ratios. They did not check extraction, mismatch, the sf and fs corners, the T-switch attempt, whether Magic extracts the isolated p-wells as their own nets, or the phase 2 pad.

Third reading
~~~~~~~~~~~~~

The reader built a stand-in of 160 devices from the change's text, with its own logic sizes, whose VNEG reached only -0.18 to -0.22 V.

.. list-table::
   :header-rows: 1

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - high
     - V4's bypass capacitor to VDD lifts V4 above V2 as VDD ramps, and at ss and -55 C the ladder PMOS from V2 to V4 is forward biased by 0.51 V for a ramp of 100 ns, 0.42 V for 1 us and 0.31 V for 100 us.
     - V4's bypass capacitor to VSS, which gave 0.074 V for 1 us in the stand-in. Not built.
     - ``mux`` bench, ``forward_bias_max_v`` over the 1 us ramp, a miss on the pending list. No other ramp is run.
   * - 2
     - high
     - The switch PMOS n-wells sit on VDD. A ring pin at 1.2 V with VDD at 0 V forward biases a junction by 1.2 V, and with VDD floating it lifts VDD to 0.36 V and passes 77 uA from the KTD pin into the OP pin at tt and 27 C.
     - VDD comes up before the ring pins and goes down after them.
     - The datasheet, not built (``build:view:datasheet``).
   * - 3
     - medium
     - The change named the decoder's output an active-low OFF, which read as written turns both channels on with EN low, 117 uA between the ring pins in the reader's build.
     - OFF is high while the channel is off (Sensor design, section Switch drive).
     - ``mux`` bench, EN-low cases and the Ron sweep. No planted fault inverts the decoder.
   * - 4
     - medium
     - After EN falls VPOS dips to 1.24 V and VNEG rises to +0.02 V for about 0.5 us at ss and -55 C, and the clock puts peaks of 0.11 uA on each input's current. VNEG at -0.10 V gives 1.05 nA at ff and 125 C.
     - The bench waits 0.7 us after EN falls, about twice the longest recovery it sees, requires both levels within 10 mV in each case and averages over whole clock periods.
     - ``mux`` bench and the unit tests of ``maads.mux``.
   * - 5
     - medium
     - EN and SEL edges lift VNEG to +0.23 V and pull VPOS to 1.25 V at ss and -55 C, with 0.44 V forward bias, since the reservoirs sit in depletion, 0.166 pF at -0.2 V for the 10 by 10 um NMOS.
     - Reservoirs sized for the switching charge at their bias. Not built.
     - ``mux`` bench, ``stress_max_v`` and ``forward_bias_max_v`` over every EN and SEL edge, misses on the pending list.
   * - 6
     - medium
     - VDD falling in 1 us at ss and -55 C leaves V2 at 0.36 V, which forward biases the divider's PMOS wells on VDD by 0.36 V for 2.3 us.
     - A discharge path for the levels or a stated fall time. Not built.
     - None. The ``mux`` bench has no power-down case (``build:bench:mux``).
   * - 7
     - low
     - The clock never stops, so inner nodes of the phase gates pass a rail by about 0.2 V at clock edges in every state, EN low included.
     - None in this change.
     - ``mux`` bench, ``forward_bias_max_v`` over the EN-low cases, a miss on the pending list.

The reader found these sound. With the gates at the rails its deck gives 25.8, 4.9 and 0.74 nA per channel at ff, tt and ss at 125 C, and with the generator running at most 0.58 nA at ff and 125 C. Both switches stay off through power-up with EN low. The largest terminal voltage over its power-up runs is 1.56 V, and a SEL change passes at most 43 fC through both switches at once. It did not check the block's own sizes, extraction, the isolation junctions, VDD above 1.2 V, oxide wear with 1.46 V held at all times, or the noise that a clock that never stops puts on the supplies and the substrate beside the rings.
