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

Review
------

The five changes were reviewed by one reader who had only the plan and this document, working concrete cases at the worst corners. Its seven findings are in the project's design review document, and the fixes are written into the sections above. The text as amended has not been reviewed a second time, so the amended rules are reviewed again before design work on the component sensor starts.
