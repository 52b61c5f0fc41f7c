Changes to the plan
===================

This document lists the changes that the project makes to the sensor's plan, each with the case that made it. The cases come from a second reading of the plan (issue 4). Each change is reviewed before design work on the part it touches, and the findings stand in the project's design review document.

Clear and Reset
---------------

The plan clears the prescaler with Reset before every Enable and also holds Valid low for the first sample after Reset. With one signal, every sample is the first after Reset and Valid never asserts.

The sensor therefore has two inputs.

.. list-table::
   :header-rows: 1

   * - Signal
     - Asserted
     - Clears
     - Does not touch
   * - Clear
     - before every Enable
     - the prescaler and the upper counter bits
     - the previous-sample registers, the first-sample flag, Valid, the counter-input node
   * - Reset
     - at power-up and when the digital side wants a fresh start
     - the previous-sample registers and everything that Clear clears, and sets the first-sample flag
     -

Valid is held low for the first sample after Reset and for the first sample after a change of the island setting. It is not held low after Clear. Both signals are buffered into each ring domain like Enable, so ``level_down`` carries Enable, Clear and Reset.

One sample runs in this order.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
   * - 1
     - Clear, held at least the minimum Clear width
   * - 2
     - Enable, one window T_EN, no sooner than the minimum Clear-to-Enable gap after Clear falls
   * - 3
     - read, no sooner than the shortest read delay after Enable falls and no later than the longest
   * - 4
     - compare with the previous-sample registers, set Valid, then store the new count

The datasheet gives the minimum Clear width, the minimum Clear-to-Enable gap and the shortest and longest read delays, each from the slowest and fastest corners with margin.

A transient runs at one temperature per deck, so the three-sample case is split in two. The sensor at transistor level runs three Clear and Enable cycles at one temperature, and the counts must be equal with Valid low after the first. The sampling logic is fed with counts taken at three temperatures 10 C apart, with Clear before each sample and one Reset before the first, and Valid must assert at the second and third samples.

OP resolution at the low setting
--------------------------------

Resolution is locked only at 1.2 V. At 0.9 V a ring whose length puts its insensitive supply just above 0.9 V is still RD and passes the sign and reversal rows with a tempco of a few thousandths of a percent per degree, so a valid reading needs a change of many degrees. The project adds its own acceptance row, ``op_resolution_low``, with the 1.2 V row's limit of 2 C per count at T_EN, judged on the full sweep from -55 C to 125 C at 0.9 V at the process of every sign-off corner. The OP ring length study judges each candidate against it, and the datasheet states the temperature change that a valid reading needs at each setting.

Schematic runs show that no uniform length from 0.13 um to 0.20 um meets this row at T_EN of 1.1 us, and that the 1.2 V tempco row is missed at ss for 0.15 um and 0.16 um. The length study therefore also weighs different NMOS and PMOS lengths, mixed stage lengths and a longer Enable window at the low setting. The energy row is stated at 1.2 V, and by the review's hand estimate ring power at 0.9 V is about a third of that at 1.2 V, so a window of about 4 us at 0.9 V would still draw less than the row's limit. A longer window makes T_EN depend on the setting, which the counter model and the Verilog would then take as an input. That choice is a change to the plan of its own and is reviewed before it is built. If none of these meets the row, it stays on the pending list with its best figure.

Counter-input gate timing
-------------------------

The plan does not say what closes the counter-input gate. If Enable or the latched enable closes it while the last edge is still on its way to the tap, the prescaler clock is cut off high and then drains slowly through the hold device, and the count depends on the read delay.

The gate is closed by a stopped-ring signal that is true only once the loop has come to rest, and the gate's input, the output of the tap buffer, rests low when the ring is stopped. The gate therefore closes with its input low and no edge in flight. The stopped-ring signal is logic on ring nodes, given in the sensor's design. The first edge reaches the gate's input one tap delay after the gated Enable rises, and no signal on ring nodes can open the gate earlier, so the tap lies at least three stages downstream of the enable stage. In the OP ring the tap is the third stage's output, which rests high, and its buffer inverts three or five times, so that the gate's input rests low. The buffer is on the counter pin, and its first inverter is the only tap load on the ring. With a three-inverter buffer the first edge reaches the gate 3.18 to 3.62 stage delays after Enable, and the last edge leaves only 1.02 to 1.38 stage delays before the loop rests, so the stopped-ring signal's assertion is delayed by at least two stage delays more than its release. In the review of the change OP ring and Enable window a tap at the enable stage's output left at most 1.1 stage delays at the opening, at ss and ff, -55 C and 125 C and both settings, and the opening was tightest at 125 C. In the KTD ring the tap is ``OUT``, the loop input, which rests high six stages after the NAND output, and its buffer also inverts an odd number of times. Between the last edge at the gate's input and the gate closing, and between the gate opening and the first edge, there are at least three stage delays at ss and ff, at -55 C and 125 C, at each setting of the sensor's supply.

The hold bench reads the count after the longest read delay with the end of Enable stepped across one ring period at half a stage delay apart (4N phases for an N-stage ring), at ff and 125 C for the hold, and at ss and -55 C (0.9 V for the OP sensor) for the races at the start and end of a sample. A second run reads at the shortest read delay at ss and -55 C. Eight short runs of the sensor cell with its latch, detector and gate, at ss and ff, -55 C and 125 C and both settings, measure the time from the gate opening to the first edge and from the last edge to the gate closing, in stage delays.

Carry from prescaler to upper counter
-------------------------------------

A ripple up-counter advances its upper bits when prescaler bit 3 falls (15 to 0). A counter that clocks its upper bits on the rising edge of bit 3 reads any count whose lower four bits are 8 to 15 as 16 too high, so 1007 reads 1023. Every stage of the prescaler and the upper counter advances on the falling edge of the bit below it. ``level_up`` does not invert, and the behavioural Verilog and the counter model state the edge. One bench per sensor runs the transistor-level prescaler, the level shifter where there is one, and the Verilog counter over 40 to 47 periods, so that the carry is crossed twice and the lower bits end between 8 and 15, and compares the count with the number of tap periods.

Clear must not make a carry. With lower bits 8 to 15 before Clear, bit 3 falls as the prescaler clears, and on the OP side that edge reaches the upper counter through ``level_up`` after the upper counter's own clear could already have been released. The upper counter is therefore held in clear until bit 3, as seen at VDD, is low, and the Verilog models that delay. A bench clears a sensor whose lower bits are 8 to 15 with the minimum Clear width at ss and -55 C, and the next count must not grow by 16.

Counter-input node between Clear and Enable
-------------------------------------------

In the plan the reset device sets the prescaler clock to its start state with a short pulse, and a grounded-gate NMOS holds the node against the reset device's leakage. Once the pulse ends the node is driven by nothing and drains at about 1 V/us at ff and 125 C, so a cleared prescaler can see a slow edge before Enable, depending on the gap.

Both devices stay, as the reference paper describes them ("A Sensor to Detect Normal or Reverse Temperature Dependence in Nanoscale CMOS Circuits", Section 3.1). The reset device drives the node to its start state, the resting level of the gate's input (low), and it is now driven whenever the counter-input gate is off instead of by a short pulse. Its gate is the inverse of the counter-input gate's enable, so it lets go as the gate opens and takes hold again as the gate closes. The grounded-gate NMOS stays on the node beside it and holds the node low against leakage while the reset device switches. Clear does not act on the node. The prescaler's start state is the state after Clear with its clock low. A bench runs one sample with the Clear-to-Enable gap at the datasheet's minimum and at 5 us, at ff and 125 C for leakage and at ss and -55 C (0.9 V for the OP sensor) for the slowest Clear, and the two counts at each corner must be equal.

OP ring and Enable window
-------------------------

The plan's OP ring is an inverter ring whose one length is chosen between 0.13 um and 0.5 um. No such ring is RD at 0.9 V with 2 C per count and ND with at least 0.05 %/C at 1.2 V at every corner. The study OP ring resolution at the low setting found no uniform length that meets both settings, and the OP ring study found none among stacks, widths and split lengths at the plan's T_EN of about 1.1 us. The OP ring and T_EN are therefore changed as below. The KTD ring is unchanged.

.. list-table::
   :header-rows: 1

   * - Item
     - OP ring
   * - Loop
     - five stages, the enable stage followed by four two-high stacked inverters
   * - Stacked inverter
     - two series ``sg13_lv_nmos`` from the output to VSS and two series ``sg13_lv_pmos`` from the output to the ring supply, all four gates on the stage input
   * - Enable stage
     - the stacked inverter with the NMOS next to VSS driven by the gated Enable instead of the loop input, and one more PMOS, driven by the gated Enable, from the output to the ring supply
   * - NMOS
     - W 0.23 um, L 0.13 um, one finger, every NMOS of the ring
   * - PMOS
     - W 0.35 um, L 0.16 um, one finger, every PMOS of the ring
   * - Tap
     - the third stage's output, with one inverter of Wn/Wp 0.15/0.30 um at L 0.13 um as the only tap load on the ring
   * - Loads on the loop input
     - the inputs of the enable latch and of the stopped-ring gate, at most one NMOS 0.15/0.13 um and one PMOS 0.30/0.13 um for the latch and one NMOS 0.30/0.13 um and one PMOS 0.30/0.13 um for the gate
   * - T_EN
     - T_EN_HIGH of 3.0 us at the 1.2 V setting and T_EN_LOW of 5.0 us at the 0.9 V setting, one Enable pulse for both sensors
   * - Counter
     - 13 bits including the prescaler, largest count 8191

With the gated Enable low the enable stage's output is held high and the loop rests with every stage output at a fixed level. The stack steepens the tempco on both sides of the ring's insensitive supply. The longer PMOS restores ND at 1.2 V at the hot end at ss, where the ring's loads weaken it, and the NMOS is as wide as RD at 0.9 V at ff allows. Five stages give more counts for the same energy than seven, because ring power hardly depends on the stage count. Three stages give more still, but their mismatch at ss and 1.2 V is larger and they fall short of the tempco row with these loads.

The Enable window depends on the island setting, which the digital side already signals, because the rows that bind it lie at different settings. At 1.2 V the OP energy row bounds the window from above, and at 0.9 V the OP resolution at ff bounds it from below with mismatch. The digital side times Enable for the setting that holds during the sample, so the sensor itself needs no window input. Valid is held low for the first sample after a setting change, so no comparison spans two windows. The counter model takes the window from the setting, and every bench runs at the window of its setting. The KTD ring runs in both windows at its own supply, so ``ktd_energy`` is judged at T_EN_LOW and ``ktd_resolution`` at T_EN_HIGH.

The OP ring study gives these figures at schematic level for this ring with its enable stage and the loads above in place. Frequencies are scaled by the extraction shift of the KTD ring, 0.815 for resolution and 0.848 for the fastest point. Mismatch is 30 fixed-seed samples at the weakest 5 C step of each point. The ring pin carries the ring and the loads' gate charge, and the tap buffer's own switching is on the counter pin.

.. list-table::
   :header-rows: 1

   * - Row
     - Weakest figure
     - Where
   * - op_monotonic and op_tempco
     - ND at every step, 0.0545 %/C on 5 C steps, mismatch mean 0.0540 %/C, sigma 0.0011 %/C, smallest 0.0520 %/C
     - ss, 1.2 V, 120 to 125 C
   * - sign at 0.9 V
     - RD at every step, +0.0248 %/C on 5 C steps, mismatch smallest +0.0215 %/C
     - ff, 0.9 V, 55 to 65 C
   * - op_resolution at 3.0 us
     - 1.05 C per count, 1.12 C in the worst mismatch sample
     - ss, 1.2 V, 120 to 125 C
   * - op_resolution_low at 5.0 us
     - 1.67 C per count, 1.93 C at the mismatch mean plus three sigma
     - ff, 0.9 V, 55 to 65 C
   * - op_energy at 3.0 us
     - 92.9 pJ on the ring pin, leaving 57 pJ for the enable buffer and latch
     - ff, -55 C, 1.2 V
   * - largest count and fastest frequency
     - 2924 counts at 3.0 us, 3013 in the fastest mismatch sample, 0.975 GHz
     - ff, -55 C, 1.2 V
   * - op_low_sign_mc and op_high_sign_mc, 30 samples at tt
     - every sample keeps its sign, smallest +0.0430 %/C and -0.0556 %/C
     - 0.9 V at 10 to 15 C, 1.2 V at 120 to 125 C

Each window lies inside the bounds that the rows leave. The study keeps 20 pJ of each ring pin's 150 pJ for the enable buffer and latch. The latch's input toggles every ring period, so that share grows with the window and the sensor's energy bench measures it with the rest of the pin. At 1.2 V the OP ring's resolution needs at least 1.57 us nominally and 1.72 us at the mismatch mean plus three sigma, the KTD ring's 0.94 us from measured frequencies (the plan's estimate is 0.975 us), and the OP ring pin reaches 130 pJ at 4.2 us. At 0.9 V the OP ring needs 4.82 us for 2 C per count at the mismatch mean plus three sigma at ff. Its own energy and count would allow more than 14 us, but the KTD ring shares the Enable pulse and reaches 130 pJ on its pin at 5.36 us. At 5.0 us the KTD ring draws 121 pJ at ff and -55 C, counts at most about 2,800, and resolves 0.38 C per count at ss and 125 C. The 13-bit counter holds every count with more than twice the headroom, so an extracted ring faster than the KTD ring's ratio predicts cannot overflow it. Both windows are fixed from the extracted OP ring's figures inside these bounds.

Each setting holds its rows only over a narrow supply range. At ff the 0.9 V tempco falls in proportion to the distance from the ring's insensitive supply of 0.961 V, and at 5.0 us the resolution reaches 2 C at about 0.910 V nominally and about 0.902 V at the mismatch mean plus three sigma. At ss and 125 C the 1.2 V tempco reaches the 0.05 %/C row at about 1.186 V. Near its insensitive supply a ring's frequency moves far more with supply than with temperature. At ff, 0.9 V and 50 C the OP ring moves 0.266 % per mV and 0.026 % per C, so 1 mV of supply change between two compared samples reads as about 10 C, and one count equals about 0.16 mV. The datasheet states the supply range of each setting and, per corner, the temperature change that 1 mV between samples reads as. These figures come from the review of this change (section Review) and are measured again on the extracted cell.

The sign reference is the insensitive-supply table's entry for minimum-length devices at W 1 um, which predicts RD at 0.9 V and ND at 1.2 V at every corner. Rings of the kit's ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` cells, which stand for the island's logic, agree at both settings and have their own insensitive supply at 1.07 V to 1.11 V. The OP ring's own insensitive supply is 0.961 V at ff, 0.995 V at tt and 1.007 V at ss. Between the two the OP ring reads ND where the logic is RD, so the sensor reports the island's dependence at 0.9 V and 1.2 V and at no setting between 0.95 V and 1.15 V.

The change touches the rest of the plan as follows.

- The first prescaler stage toggles at up to 1.12 GHz at schematic level and about 0.98 GHz after the extraction ratio, below the plan's 1.8 GHz. It is sized for the schematic figure.
- The counter, the counter model and the Verilog have 13 bits, and the model and the Verilog refuse a count above 8191.
- The latch of the enable correction acts on a loop of five stages, so a half period is five stage delays. The tap and the stopped-ring signal keep the margin of three stage delays at both ends of the sample (section Counter-input gate timing).
- The tap buffer and the stopped-ring logic are on the counter pin, so that the ring pin's energy is the ring's, the enable buffer's and the latch's.
- The tempco margin at ss and 1.2 V is 9 % nominal and 1.6 % at the mismatch mean less three sigma, and the 0.9 V resolution margin at ff is 4 % at the mismatch mean plus three sigma. With the junction areas that the kit's PCells draw, in place of the model's default, the nominal 0.9 V figure moves from 1.67 C to 1.70 C per count. The extracted minimum-length layout may shift the ring more than the KTD ring's 15 to 18 %, so op_tempco and op_resolution_low are judged on the extracted cell with the tap buffer in place.
- A bench over a whole window costs about 20 to 27 CPU minutes for the bare schematic ring. No bench in CI runs one. The energy bench adds start-up energy to P T_EN from about 20 periods, the step test keeps its aimed window of at most 15 periods, and the hold bench counts a short window of at least 16 periods before the longest read delay, because the hold does not depend on the window's length. A whole-window run at each setting is made once outside CI and compared with the short benches.
- Every bench of the OP ring starts with Enable low and raises it after t = 0, because a ring held enabled from t = 0 can settle at its metastable operating point.

Review
------

The five changes above the section OP ring and Enable window were reviewed by one reader who had only the plan and this document, working concrete cases at the worst corners, and its seven findings are in the project's design review document. The section OP ring and Enable window was reviewed twice in the same way, first as a ring of 0.30 um PMOS at one window of 3.1 us and again as re-centred with the sensor's loads, with eleven and nine findings. The fixes are written into the sections above. The text as amended after the last review has not been reviewed again, so the amended rules are reviewed before design work on the component sensor starts.
