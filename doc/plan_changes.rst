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

The gate is closed by a stopped-ring signal that is true only once the loop has come to rest, and the gate's input, the output of the tap buffer, rests low when the ring is stopped. The gate therefore closes with its input low and no edge in flight. The stopped-ring signal is logic on ring nodes, given in the sensor's design with the tap placed near the middle of the loop. Between the last edge at the gate's input and the gate closing, and between the gate opening and the first edge, there are at least three stage delays at ss and -55 C and at ff and -55 C, at each setting of the sensor's supply.

The hold bench reads the count after the longest read delay with the end of Enable stepped across one ring period at half a stage delay apart (4N phases for an N-stage ring), at ff and 125 C for the hold, and at ss and -55 C (0.9 V for the OP sensor) for the races at the start and end of a sample. A second run reads at the shortest read delay at ss and -55 C.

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
     - W 0.30 um, L 0.15 um, one finger, every PMOS of the ring
   * - T_EN
     - 3.1 us, one window for both rings at both settings

With the gated Enable low the enable stage's output is held high and the loop rests with every stage output at a fixed level. The stack steepens the tempco on both sides of the ring's insensitive supply, and the longer PMOS restores ND at 1.2 V at the cold end, which lets the NMOS widen toward RD at 0.9 V. Five stages give more counts for the same energy, because ring power hardly depends on the stage count.

The OP ring study gives these figures at schematic level for this ring with its enable stage in place, at T_EN 3.1 us. Frequencies are scaled by the extraction shift of the KTD ring, 0.815 for resolution and 0.848 for the fastest point. The energy is the ring's alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Weakest figure
     - Where
   * - op_monotonic and op_tempco
     - ND at every step, 0.0515 %/C on 5 C steps
     - ss, 1.2 V, 105 to 125 C
   * - sign at 0.9 V
     - RD at every step, +0.0280 %/C
     - ff, 0.9 V, 105 to 125 C
   * - op_resolution
     - 0.86 C per count
     - ss, 1.2 V
   * - op_resolution_low
     - 1.87 C per count
     - ff, 0.9 V
   * - op_energy
     - 92.4 pJ
     - ff, -55 C, 1.2 V
   * - largest count and fastest frequency
     - 3821 counts, 1.233 GHz
     - ff, -55 C, 1.2 V
   * - op_low_sign_mc and op_high_sign_mc, 30 samples at tt
     - every sample keeps its sign, smallest +0.0565 %/C and -0.0544 %/C
     - 0.9 V at -55 to -35 C, 1.2 V at 105 to 125 C

T_EN lies in the window that the rows leave. The OP ring at ff and 0.9 V needs at least 2.893 us for 2 C per count, and the 12-bit counter allows at most 3.322 us at the OP ring's fastest point. The OP ring's 1.2 V resolution needs 1.295 us and the KTD ring's 0.940 us. The OP ring draws 29.8 uW at ff, -55 C and 1.2 V, and the KTD ring 24.3 uW, so at 3.1 us the OP ring leaves 57.6 pJ of the energy row for the enable buffer and latch on its supply pin, and the KTD ring draws 75.3 pJ. At 3.1 us the KTD ring counts at most 1739 and resolves 0.61 C per count at ss and 125 C. Both the OP resolution bound and the counter bound scale with the OP ring's frequency, so extraction moves the window without narrowing it. T_EN is fixed from the extracted OP ring's figures inside that window, and the energy row then bounds it from above.

The sign reference is the insensitive-supply table's entry for minimum-length devices at W 1 um, which predicts RD at 0.9 V and ND at 1.2 V at every corner. Rings of the kit's ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` cells, which stand for the island's logic, agree at both settings and have their own insensitive supply at 1.07 V to 1.11 V. The OP ring's own insensitive supply is 0.970 V at ff, 1.004 V at tt and 1.019 V at ss. Between the two the OP ring reads ND where the logic is RD, so the sensor reports the island's dependence at 0.9 V and 1.2 V and at no setting between 0.95 V and 1.15 V.

The change touches the rest of the plan as follows.

- The first prescaler stage toggles at up to about 1.23 GHz, below the plan's 1.8 GHz, and the largest count of 3821 still fits 12 bits.
- The latch of the enable correction acts on a loop of five stages, so a half period is five stage delays. The stopped-ring signal that closes the counter-input gate, with its margin of three stage delays from the last edge at ss and ff, -55 C (section Counter-input gate timing), is drawn for this loop, with the tap near its middle.
- The tempco margin at ss and 1.2 V is 3 %. The tap buffer loads one node of five, and the extracted minimum-length layout may shift the ring more than the KTD ring's 15 to 18 %, so op_tempco and op_resolution_low are judged on the extracted cell with the tap buffer in place.
- Benches that simulate a whole window run about three times as many periods as at 1.1 us. The energy bench still adds start-up energy to P T_EN from about 20 periods, and the step test keeps its aimed window of at most 15 periods.
- The stacked rings' operating point fails at ss and -55 C from all nodes at 0 V, so every bench of the OP ring gives its ring nodes alternating first guesses.

Review
------

The five changes above the section OP ring and Enable window were reviewed by one reader who had only the plan and this document, working concrete cases at the worst corners. Its seven findings are in the project's design review document, and the fixes are written into the sections above. The text as amended has not been reviewed a second time, so the amended rules are reviewed again before design work on the component sensor starts.
