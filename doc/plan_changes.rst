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
     - the prescaler, the upper counter bits, the counter-input node
     - the previous-sample registers, the first-sample flag, Valid
   * - Reset
     - at power-up and when the digital side wants a fresh start
     - the previous-sample registers, the first-sample flag, and everything that Clear clears
     -

Valid is held low for the first sample after Reset and for the first sample after a change of the island setting. It is not held low after Clear. Both signals are buffered into each ring domain like Enable. A bench runs three successive samples through the joined sensor, counter model and sampling logic, with Clear before each and one Reset before the first, at temperatures 10 C apart, and Valid must assert at the second and third samples.

OP resolution at the low setting
--------------------------------

Resolution is locked only at 1.2 V. At 0.9 V a ring whose length puts its insensitive supply just below 0.9 V can pass the sign and reversal rows with a tempco of a few thousandths of a percent per degree, so a valid reading needs a change of many degrees. The project adds its own acceptance row, ``op_low_resolution``, with the 1.2 V row's limit of 2 C per count at T_EN, at 0.9 V over all five corners. The OP ring length study judges each candidate against it, and the datasheet states the temperature change that a valid reading needs at each setting.

Counter-input gate timing
-------------------------

The plan does not say what closes the counter-input gate. If Enable or the latched enable closes it while the last edge is still on its way to the tap, the prescaler clock is cut off high and then drains slowly through the hold device, and the count depends on the read delay.

The gate is closed by a stopped-ring signal that is true only once the loop has come to rest, and the tap is taken at a node that rests low when the ring is stopped. The gate therefore closes with its input low and no edge in flight. The hold bench reads the count after the longest read delay with the end of Enable placed at eight phases spread over one ring period, at ff and 125 C.

Carry from prescaler to upper counter
-------------------------------------

A ripple up-counter advances its upper bits when prescaler bit 3 falls (15 to 0). A counter that clocks its upper bits on the rising edge of bit 3 reads a count of 1007 as 1023. The upper counter advances on the falling edge of prescaler bit 3, the level shifter on the OP side keeps that sense, and the behavioural Verilog and the counter model state it. One bench per sensor runs the transistor-level prescaler, the level shifter where there is one, and the Verilog counter past 32 periods and compares the count with the number of tap periods.

Counter-input node between Clear and Enable
-------------------------------------------

In the plan the reset device pulls the prescaler clock high and a grounded NMOS holds it low against leakage. Once Clear is released the node is driven by nothing and drains at about 1 V/us at ff and 125 C, so a cleared prescaler can see a slow falling edge before Enable, depending on the gap.

The node is driven actively to the stopped tap's level (low) by an NMOS whose gate is the inverse of the counter-input gate's enable. It is released as the gate opens and takes hold again as the gate closes. The reset device and the grounded NMOS of the plan are replaced by this driver. The prescaler's start state is the state after Clear with its clock low. A bench runs one sample at ff and 125 C with the Clear-to-Enable gap at 10 ns and at 5 us, and the two counts must be equal.
