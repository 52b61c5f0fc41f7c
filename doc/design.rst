Sensor design
=============

The temperature dependence sensor tells a microcontroller whether a voltage island runs in normal temperature dependence (ND), where logic slows as it heats, or in reverse dependence (RD), where it speeds up. It follows "A Sensor to Detect Normal or Reverse Temperature Dependence in Nanoscale CMOS Circuits" (Section 3). Two ring-oscillator sensors each count over a fixed Enable window, the OP sensor at the island's supply and the KTD sensor at a supply whose dependence is known. Each count is compared with the previous sample, the two comparator outputs are XORed, and Valid is asserted when both counts moved. An analog test mux routes either ring's supply-sense node to a pad.

The design uses only ``sg13_lv_nmos`` and ``sg13_lv_pmos`` of IHP SG13G2 with the ngspice models of ``cornerMOSlv.lib``. This document states the design as it stands. The cases that shaped it are in the project's documents Design review and Changes to the plan, the figures measured on built cells in the Verification record, and the choice of the OP ring in the OP ring study.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Supply
     - Contents
     - State
   * - KTD ring
     - ``ring_ktd``
     - VKTD
     - enable NAND2 and six inverters
     - built and signed off
   * - KTD component sensor
     - ``sensor_ktd``
     - VKTD ring pin and counter pin
     - enable buffer, enable latch, ``ring_ktd``, tap buffer, stopped-ring logic, counter-input gate, reset device and grounded-gate NMOS, 4-bit prescaler
     - layout built, DRC, LVS and PEX clean
   * - OP component sensor
     - ``sensor_op``
     - VOP ring pin and counter pin
     - the same generator with the OP ring
     - layout built, DRC, LVS and PEX clean
   * - Level shifters
     - ``level_up``, ``level_down``
     - VOP and VDD
     - OP prescaler outputs up to VDD, ENABLE_OP, Clear and Reset down to VOP
     - not built
   * - Test mux
     - ``test_mux``
     - VDD
     - one transmission gate per input, gate-drive generator, select decoder, guard ring, shielded output
     - schematic and bench built, layout not built
   * - Counter, registers, comparators, XOR, Valid
     - behavioural Verilog
     - VDD
     - upper counter bits, previous-sample registers, first-sample flag
     - not built
   * - Top
     - ``dependence_sensor``
     - all
     - the blocks above, laid out whole
     - not built

Supplies
--------

.. list-table::
   :header-rows: 1

   * - Supply
     - Level
     - Feeds
   * - VDD
     - 1.2 V
     - the digital side, the upper counters, ``level_up`` outputs and the test mux
   * - VKTD
     - 1.2 V
     - the KTD sensor
   * - VOP
     - the island's setting, 0.9 V (low) or 1.2 V (high)
     - the OP sensor
   * - VSS
     - 0 V
     - common ground and substrate

Each sensor has two supply pins in its domain. The ring pin feeds the ring, the enable buffer and the enable latch. The counter pin feeds the tap buffer, the stopped-ring logic, the counter-input gate, the Clear and Reset buffers and the prescaler. The ring pin therefore carries only the oscillator's energy, which the energy rows judge, and its net is the supply-sense node that the test mux routes to the pad.

Sample sequence
---------------

The sensor has two clearing inputs.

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

One sample runs in this order.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
   * - 1
     - Clear, held at least the minimum Clear width
   * - 2
     - both Enables raised together, each held for its window (section Enable windows), no sooner than the minimum Clear-to-Enable gap after Clear falls
   * - 3
     - read, no sooner than the shortest read delay after the later Enable falls and no later than the longest
   * - 4
     - compare with the previous-sample registers, set Valid, then store the new count

The sensor's side of the sample is timed as below. The ``hold`` bench drives these values on the extracted KTD sensor (section Verification), and the datasheet states them.

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
   * - Clear width, least
     - 5 ns
   * - Clear-to-Enable gap, least
     - 10 ns
   * - Read delay after the later Enable falls, shortest
     - 30 ns
   * - Read delay after the later Enable falls, longest
     - 1 us
   * - Read delay after the KTD Enable falls, longest
     - 9 us, the 8.0 us between the windows at 0.9 V and the 1 us above

Valid is low for the first sample after Reset and for the first sample after a change of the island setting, which the digital side signals on an input. It is not held low after Clear. The setting is latched at Clear. A change between Clear and the end of the OP Enable, the later end at both settings, voids that sample and the next, and the setting must not change while either Enable is high. The datasheet gives the minimum Clear width, the minimum Clear-to-Enable gap, the shortest and longest read delays, and the supply settling that a valid reading needs.

Enable windows
--------------

Each sensor counts over a fixed window of its own, timed by the digital side on its own Enable input, so the sensors have no window input. The KTD window is the same at both island settings. The OP window follows the setting that holds during the sample. The digital side raises ENABLE_KTD and ENABLE_OP at the same instant, so that both sensors sample the same temperature, and lowers each after its window.

.. list-table::
   :header-rows: 1

   * - Window
     - Sensor and setting
     - Length (us)
     - Lower bound (us)
     - Upper bound (us)
   * - T_EN_KTD
     - KTD, both settings
     - 3.0
     - 0.940, KTD resolution at ss, unloaded ring
     - about 4.35, KTD ring-pin energy of the extracted sensor at ff and -55 C
   * - T_EN_HIGH
     - OP, 1.2 V
     - 3.3
     - 2.93, OP resolution at the mismatch mean plus three sigma, ss, 120 to 125 C
     - 3.79, OP ring-pin energy of the extracted sensor at ff and -55 C
   * - T_EN_LOW
     - OP, 0.9 V
     - 11.0
     - none that meets the row, 18.2 nominal at ff, -35 to -30 C, above the upper bound
     - 12.78, OP ring-pin energy of the extracted sensor at ff and 125 C, below the 13-bit counter's 26.8

The OP bounds come from the extracted OP sensor, its resolution from the OP sensor study and its energy from the ``op_energy`` bench (Verification record, section OP sensor). The ring-pin energy includes the enable buffer and the latch. The KTD bounds come from the OP ring study's unloaded ring and from the ``ktd_energy`` bench on the extracted sensor (Verification record, section KTD sensor). A shared 5.0 us window drew 172.5 pJ on the KTD ring pin at ff and -55 C, which is why the KTD sensor has a window of its own (Changes to the plan, section A window of its own for the KTD sensor). The OP windows grew from 3.0 us and 5.0 us when the ring was re-centred on the extracted cell (Changes to the plan, section OP ring after extraction).

Resolution in C per count is 1/(f T_EN \|tc\|), with f the ring frequency and tc the relative frequency change per degree. The energy of one sample is P T_EN on the ring pin, with P the average ring-pin power, because ring power is close to C V^2/(2 t_d) per stage whatever the stage count.

KTD ring
--------

The KTD ring is a NAND2 whose A input is the gated Enable and whose B input is the loop input ``OUT``, followed by six inverters. The loop has seven stages. Every device has L 0.5 um and one finger, every NMOS W 0.15 um and every PMOS W 0.30 um. The long devices put its insensitive supply far below 1.2 V (document Insensitive-supply table), so the ring is deep in ND at every corner. With the gated Enable low the NAND output is high and every stage rests, ``OUT`` high.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ENABLE
     - Metal1
     - NAND2 input A, the gated Enable
   * - OUT
     - Metal1
     - the sixth inverter's output, which closes the loop and is the tap
   * - LEAD
     - Metal1
     - the fourth inverter's output, two stages before ``OUT`` with its polarity, which clocks the enable latch
   * - VRING
     - Metal1
     - ring supply and n-well tap
   * - VSS
     - Metal1
     - ground and substrate tap

The schematic is ``netlist/ring_ktd.spice``, the layout comes from ``maads.blocks.ring.ring`` (document Layout primitives, section Ring stages and ring), and the Verification record gives its extracted frequency at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - Resolution of the unloaded schematic ring at T_EN_KTD
     - 0.63 C per count
     - ss, 1.2 V
   * - Ring-pin energy over 5.0 us, the shared window that T_EN_KTD replaced
     - 121.4 pJ
     - ff, -55 C
   * - Largest count over 5.0 us
     - 2804
     - ff, -55 C

These come from the full run of the OP ring study (KTD rows), at schematic level with Enable held high and no tap load, the frequencies scaled by the KTD ring's extraction ratio of that time, 0.815 for resolution and 0.848 for the fastest point. Inside the extracted sensor the ring runs slower and draws more, so the sensor's resolution is coarser than the table's. The Verification record (section KTD sensor) gives the extracted sensor's period and energy. Its resolution on the extracted cell is not yet measured, and ``ktd_resolution`` stays on the pending list until the KTD sweep bench exists.

OP ring
-------

The OP ring has to follow the island's minimum-length logic. It must be RD at 0.9 V, as the insensitive-supply table predicts for minimum-length devices at every corner, and ND with at least 0.05 %/C at 1.2 V. Its own insensitive supply therefore lies between the two settings. No plain inverter ring of one length meets both settings (OP ring study, attempt 1). The OP ring study chose the topology and sizes below with the sensor's loads as stand-ins, and the OP sensor study re-centred its PMOS length on the extracted sensor (Changes to the plan, section OP ring after extraction).

.. list-table::
   :header-rows: 1

   * - Item
     - Design
   * - Loop
     - five stages, the enable stage followed by four two-high stacked inverters
   * - Stacked inverter
     - two series NMOS from the output to VSS and two series PMOS from the output to the ring supply, all four gates on the stage input
   * - Enable stage
     - the stacked inverter with the NMOS next to VSS driven by the gated Enable instead of the loop input, and one more PMOS, driven by the gated Enable, from the output to the ring supply
   * - NMOS
     - W 0.23 um, L 0.13 um, one finger, every NMOS of the ring
   * - PMOS
     - W 0.35 um, L 0.21 um, one finger, every PMOS of the ring
   * - Tap and LEAD
     - the third stage's output, two stages before ``OUT``, with the first inverter of the tap buffer and the enable latch's NAND2 input (each Wn/Wp 0.15/0.30 um, L 0.13 um) as its loads
   * - Loads on the loop input ``OUT``
     - none but the enable stage

With the gated Enable low the enable stage's output is held high and every stage rests at a fixed level. The stack steepens the tempco on both sides of the ring's insensitive supply. The PMOS is as long as ND at 1.2 V at the hot end at ss needs on the extracted cell, and the NMOS is as wide as RD at 0.9 V at ff allows. Every bench of the OP ring starts with Enable low and raises it after t = 0, because a ring held enabled from t = 0 can settle at its metastable operating point.

The schematic is ``netlist/ring_op.spice`` and the layout comes from ``maads.blocks.ring.stacked_ring`` (document Layout primitives, section Stacked ring). Its ports are those of the KTD ring.

Extraction
~~~~~~~~~~

The wiring on the ring's nodes slows the ring and moves its tempco towards RD. Inside the extracted sensor the ring runs at 0.60 to 0.65 of its schematic frequency, and its tempco moves by about +0.02 %/C at both settings, so a PMOS of 0.16 um, which gave 0.055 %/C at ss, 1.2 V, 120 to 125 C in the schematic, gave 0.0325 %/C extracted. A longer PMOS moves the ring towards ND at both settings. No length meets both settings on the extracted cell (OP sensor study, section Re-centring after extraction). The design takes 0.21 um, the shortest length at which ``op_tempco``, a row of the specification, holds, and leaves the project's own 0.9 V resolution row short at ff and the cold end.

Figures
~~~~~~~

The table gives the ring's weakest figure for each row at the window of its setting, from the OP sensor study on the extracted sensor. Mismatch is 30 fixed-seed samples at the binding 5 C step of each point.

.. list-table::
   :header-rows: 1

   * - Row
     - Nominal
     - With mismatch
     - Where
   * - op_tempco on 5 C steps
     - 0.0532 %/C
     - mean 0.0533 %/C, sigma 0.0015 %/C, mean less three sigma 0.0488 %/C, smallest 0.0500 %/C
     - ss, 1.2 V, 120 to 125 C
   * - sign at 1.2 V
     - ND at ss, tt and ff, weakest -0.0532 %/C
     -
     - ss, 1.2 V, 120 to 125 C
   * - sign at 0.9 V
     - RD at tt and ff, weakest +0.0093 %/C
     - smallest +0.0045 %/C
     - ff, 0.9 V, -35 to -30 C
   * - op_resolution at T_EN_HIGH
     - 1.59 C per count
     - mean plus three sigma 1.78 C, largest 1.75 C
     - ss, 1.2 V, 120 to 125 C
   * - op_resolution_low at T_EN_LOW
     - 3.31 C per count
     - mean plus three sigma 7.24 C, largest 6.75 C
     - ff, 0.9 V, -35 to -30 C
   * - op_energy at T_EN_HIGH, ring pin
     - 130.5 pJ
     -
     - ff, -55 C, 1.2 V
   * - op_energy_low at T_EN_LOW, ring pin
     - 129.1 pJ
     -
     - ff, 125 C, 0.9 V
   * - largest count
     - 1962 at T_EN_HIGH, 3357 at T_EN_LOW
     - 2007 in the fastest sample, 608.1 MHz
     - ff, -55 C, 1.2 V, and ff, 125 C, 0.9 V

``op_tempco`` holds nominal at every corner, but its mean less three sigma misses by 0.0012 %/C, and one of the 30 samples lies 0.00002 %/C under the row. ``op_resolution_low`` misses at ff below about -15 C, where the ring's insensitive supply reaches 0.9 V, and the ss ring at 0.9 V gave 2.35 C per count from -55 C to -35 C in a run outside the study. Both stay on the pending list with these figures. The energy figures come from the ``op_energy`` bench (Verification record, section OP sensor).

Near its insensitive supply the ring reads supply far more than temperature. At 0.9 V the re-centred ring lies closer to its insensitive supply than before, and the review of the change found 4 to 46 C per mV of supply change between two compared samples with a stand-in ring (Design review, section Review of the OP ring after extraction, finding 4). The datasheet states the supply range of each setting and the temperature that 1 mV reads as at each corner, from the extracted cell.

The ring's own insensitive supply lies between the settings at ss and tt, and near 0.9 V at ff and -55 C. Rings of the kit's ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` cells, which stand for the island's logic, cross at 1.069 V to 1.106 V (study Minimum-length logic as a reference ring). The sensor therefore reports the island's dependence at 0.9 V and 1.2 V, each only within a narrow supply band that is not yet measured, and at no setting between. At ff and -55 C a VOP a little above 0.9 V passes the ring's own insensitive supply, so the ring reads ND at the cold end, the wrong sign for that setting. At ss the 1.2 V tempco holds by 0.0032 %/C, so a VOP a little below 1.2 V misses the specification's 0.05 %/C. The OP sweep bench is to measure each setting's supply band at its ends (``build:bench:op_sweep`` on the pending list).

Component sensor
----------------

One generator draws both sensors and takes the ring as a parameter. Its parts, in the order a sample passes them, are these.

Enable correction
~~~~~~~~~~~~~~~~~

Enable is buffered on the ring pin, and Clear and Reset on the counter pin. The gated Enable at the ring's enable stage comes from a latch with a keeper, so the enable stage never sees a floating input. The latch is a transmission gate into an inverter, with a clocked inverter as its keeper. It is transparent while its output is low, so a rising Enable always starts a stopped ring. While the ring runs it is transparent only while the ring's ``LEAD`` node is low. ``LEAD`` is the node two stages before the loop input ``OUT``, with ``OUT``'s polarity, so the latch closes two stage delays before ``OUT`` rises and the enable stage acts. A falling Enable therefore reaches the enable stage only in the half cycle in which the enable stage's output is already high, no stage is cut short and the ring stops after a whole cycle. A latch clocked from ``OUT`` itself closes on the edge on which the enable stage acts and let a partial pulse through (Design review, section Review of the component sensor rules, finding 2). This is the enable correction circuit of the reference paper (Section 3.1), which removes the final runt pulse of a free Enable.

Tap and tap buffer
~~~~~~~~~~~~~~~~~~

The tap buffer is on the counter pin and its first inverter is the only tap load on the ring. It inverts an odd number of times, so that its output, the counter-input gate's input, rests low while the ring is stopped.

.. list-table::
   :header-rows: 1

   * - Sensor
     - Tap
     - Tap rests
     - Tap buffer
   * - KTD
     - ``OUT``, the loop input, six stages after the NAND output
     - high
     - three inverters of Wn/Wp 0.15/0.30 um at L 0.13 um
   * - OP
     - ``LEAD``, the third stage's output
     - high
     - five inverters at L 0.13 um, the first three Wn/Wp 0.15/0.30 um and the last two 0.6/1.0 um beside the first prescaler stage

The first edge reaches the gate's input one tap delay plus the buffer's delay after the gated Enable rises, and no signal on ring nodes can open the gate earlier. The tap therefore lies three stages or more after the enable stage, and the OP buffer has five inverters because three left only 0.18 stage delays for the stopped-ring logic and the gate (Design review, section Review of the chosen OP ring and its Enable windows, finding 14).

Counter-input gate and stopped-ring signal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counter-input gate passes the tap buffer's output to the prescaler's clock and isolates the prescaler between samples, as the reference paper's transmission gates stop unnecessary toggling (Section 3.1). It is opened and closed by a stopped-ring signal that is true only once the loop has come to rest, so the gate closes with its input low and no edge in flight. A rest detector, a NOR2 of the latched enable and the tap buffer's first output, is true while the latched enable is low and the tap high. Six copies of the ring's own stage delay it, inverters of Wn/Wp 0.15/0.30 um at L 0.5 um in the KTD sensor and two-high stacked inverters of the OP ring's devices in the OP sensor, and the gate closes only when the detector and its delayed copy are both true. The opening is not delayed, and the closing follows the ring's stage delay over corner and temperature. At ss and ff, -55 C and 125 C, at each setting of the sensor's supply, there are at least three stage delays from the gate opening to the first edge at its input and from the last edge to the gate closing. With the tap at ``OUT`` a detector without the delay closed the gate within 0.1 stage delays of the last edge (Design review, section Review of the component sensor rules, finding 1).

Counter-input node
~~~~~~~~~~~~~~~~~~

The gate's output floats while the gate is off, so two devices sit on it, as in the reference paper (Section 3.1). The reset device drives the node low, the resting level of the gate's input, whenever the gate is off. Its gate is the inverse of the counter-input gate's enable, so it lets go as the gate opens and takes hold again as the gate closes. The grounded-gate NMOS holds the node low against leakage while the reset device switches. At ff and 125 C a minimum device leaks a few nA into a few fF, which would move an undriven node about 1 V/us. Clear does not act on this node.

Prescaler
~~~~~~~~~

Four static toggle stages, each a master and a slave latch with clocked keepers, form a ripple prescaler. Every stage advances on the falling edge of the bit below it, and Clear clears all four before every Enable. A dynamic C2MOS stage would lose its bit about 1 us after the ring stops at ff and 125 C, and an uncleared prescaler would add up to 15 counts of the last sample (Design review, finding 2). The four outputs leave the cell, so the rest of the counter runs at a sixteenth of the ring frequency. The first stage toggles at the fastest extracted frequency of the fastest mismatch sample with margin, and the ``prescaler_op`` bench checks it at 1.2 times that frequency (Design review, section Review of the chosen OP ring and its Enable windows, finding 12). In the OP sensor the first stage, the last two tap buffer inverters, the counter-input gate and the reset and hold devices are drawn at Wn/Wp 0.6/1.0 um in one row, so that a strong inverter drives the long wire from the counter-input row and the prescaler's clock stays within its row. With every gate at the minimum size the extracted OP sensor miscounted with its ring clocked at 945 MHz at ff and -55 C, where a minimum transmission gate drove 18.4 fF of wiring on the clock.

Ports
~~~~~

``sensor(name, device_library, ring_cell, prescaler=4, ring_supply="VRING", counter_supply="VCOUNT", ground="VSS", tap="OUT", tap_inverters=3, first_stage=None)`` in ``maads.blocks.sensor`` draws a component sensor from a gate-level description of the same connections as the schematics ``netlist/sensor_ktd.spice`` and ``netlist/sensor_op.spice``, with the ring as a parameter. ``make layouts`` builds ``sensor_ktd`` with ``ring_ktd``, the tap at ``OUT`` and three tap inverters, and ``sensor_op`` with ``ring_op``, the tap at ``LEAD``, five tap inverters and ``first_stage`` of Wn/Wp/L 600/1000/130 nm. It refuses a ring cell that states no odd loop of three stages or more, no stage kind or no sizes of its devices, a ring without the port OUT or LEAD, a tap other than OUT or LEAD or one fewer than three stages after the enable stage, an even tap buffer or one shorter than three, first stage sizes that the library does not take, and a prescaler of other than four stages. The six delay stages of the stopped-ring logic are the ring's own stage with its devices, and every other gate outside the ring has Wn 0.15 um, Wp 0.30 um and L 0.13 um, except the first stage row where ``first_stage`` is given.

The cell is eight rows, one size of gate to a row. From the top they are the ring alone, the enable buffer and enable latch on the ring pin, and on the counter pin the counter-input row, the six delay stages and the four toggle stages of the prescaler, one to a row. The counter-input row holds from left to right the clear logic, the counter-input gate, the reset device, the grounded-gate NMOS, the NAND2 and inverter of the stopped-ring signal, the rest detector and the tap buffer. Where ``first_stage`` is given, the last two tap inverters, the counter-input gate and the reset and hold devices leave the counter-input row for the right end of the first toggle stage's row, which is drawn at that size, and the tap buffer's third output, ``open`` and ``stop`` run to it on spines. Each row has its own tap rows and n-well, and neighbouring rows keep their wells NW.b1 apart, so the ring-pin and counter-pin wells never meet. Within a row the gates are wired on Metal2 drops and Metal3 tracks below their pins (document Layout primitives, section Gate row and router). The rows are aligned on their right edges. The nets between rows, OUT, LEAD, the latch output, the rest detector's output and its delayed copy, the counter-input node, both senses of the clear and the prescaler bits Q0 to Q2, leave their rows on the right and run on vertical Metal2 spines, and VSS, VRING and VCOUNT join the rows' rails on Metal2 spines on the left. A drop from LEAD would cross the ring's loop back, so LEAD leaves the ring on Metal3 over the ring to its right edge. Every wire on OUT and LEAD loads the ring, so the gates on them sit at the right ends of their rows, the spine of OUT is the one nearest the rows with a free track beside it, and the spine of LEAD comes next, or first where OUT is not the tap.

The nets OUT, tap, open, stop and ck, which the ``hold`` bench probes, carry Metal1 text labels in the top cell, so that the extracted netlist names them. They are labels and not ports. Where OUT is not the tap it is labelled on the ring's OUT port.

Both sensors have the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Labelled on
   * - ENABLE
     - in
     - Enable, one window high
     - Metal1, gate of the enable buffer
   * - CLEAR
     - in
     - clears the prescaler before every Enable
     - Metal1, gate A of the clear NOR2
   * - RESET
     - in
     - clears the prescaler at power-up and on a fresh start
     - Metal1, gate B of the clear NOR2
   * - Q0 to Q3
     - out
     - prescaler bits, Q3 the carry to the upper counter
     - Metal1, output strap of the slave NOR2 of each toggle stage
   * - VRING
     - supply
     - ring pin, ring with enable buffer and latch
     - Metal1, well tap row of the enable row
   * - VCOUNT
     - supply
     - counter pin, tap buffer, stopped-ring logic, counter-input gate and prescaler
     - Metal1, well tap row of the counter-input row
   * - VSS
     - ground
     - ground and substrate
     - Metal1, substrate tap row of the enable row

Counter and sampling logic
--------------------------

The counter has 13 bits, the prescaler's four and nine upper bits, and the largest count is 8191. The counter model and the Verilog refuse a count above it. Every stage of the upper counter advances on the falling edge of the bit below it, so the carry from the prescaler is the falling edge of Q3. A counter clocked on the rising edge would read every count whose lower bits are 8 to 15 as 16 too high. The upper counter is held in clear until Q3, as seen at VDD, is low, so that the fall of Q3 during Clear cannot add 16 to the next count.

Each count is compared with the previous sample of its sensor, and the comparator says whether the count rose or fell. The two comparator outputs are XORed into the dependence output. A bitwise XOR of each count with its previous sample, reduced by an OR, says whether that count moved, and Valid is the AND of the two, as in the reference paper (Section 3.1). Valid is then held low as the section Sample sequence states.

Level shifters
--------------

``level_up`` carries the OP prescaler's outputs from VOP up to VDD and does not invert, so the upper counter still advances on the falling edge of Q3. ``level_down`` carries ENABLE_OP, Clear and Reset from VDD down to VOP. At 1.2 V on both sides they pass the signals unchanged. A 1.2 V signal driven into a 0.9 V gate would forward-bias its PMOS drain, so every input of the OP sensor comes through ``level_down``.

Test mux
--------

``test_mux`` routes either ring pin, each tapped by its own sense wire at the ring, to one output net that goes to a pad. Each input has one transmission gate, an NMOS of W 0.72 um with its body on VSS and a PMOS of W 1.44 um in two fingers with its n-well on VDD, both L 0.13 um. The width sits inside the narrow range where both rows hold, since Ron falls and the leakage rises with it. A gate driven between 0 and 1.2 V cannot meet both the on-resistance and the leakage rows (gate-drive study, attempts 1 and 2), so each switch gate swings between VNEG and VPOS, which the block makes from VDD whenever VDD is up. The schematic is ``netlist/test_mux.spice``. Its layout is not built.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - EN
     - in
     - high turns the selected channel on, low turns both off
   * - SEL
     - in
     - low selects IN_KTD, high selects IN_OP
   * - IN_KTD, IN_OP
     - analog
     - the KTD and OP ring pins, 0 to 1.2 V
   * - OUT
     - analog
     - to the test pad
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Levels
~~~~~~

A five-stage ring of W 0.3 um, L 3 um devices gives a clock of 30 to 60 ns period over the corners. Its first stage is a NAND with one input tied to VDD. A feed-forward circuit makes two phases A and B, high in turn and apart by the delay of four L 0.5 um inverters, with their complements and copies delayed by two inverters.

A switched-capacitor divider clocked by A and B makes V2 = VDD/2 from VDD and VSS, V4 = V2/2 and V3 = (VDD + V2)/2, each with a flying PMOS capacitor of 6 by 3 um and a bypass capacitor. Four equal diode-connected PMOS of W 0.15 um and L 2 um, each in its own n-well on its source, pull the three levels towards their ratios before the clock runs. The levels are ratios of VDD, so they do not drift with temperature as a level referred to a threshold would.

The positive pump has two branches. Each is a flying PMOS capacitor of 12 by 6 um, gate on the top plate, n-well and source and drain on the bottom plate, which an inverter drives between 0 and VDD. Both bottom plates are high between the phases. A top plate goes to V4 through an NMOS gated by the delayed phase while its bottom plate is low, and to VPOS through a PMOS gated by the other branch's top plate. The negative pump is its mirror, with flying NMOS capacitors of 12 by 6 um in isolated p-wells, both plates low between the phases, the plate to V3 through a PMOS gated by the inverted delayed phase and to VNEG through an isolated NMOS gated by the other branch's plate. VPOS settles at V4 plus 1.2 V times the flying capacitor's share of its node's capacitance, VNEG at V3 less the same. Each has a 10 by 10 um reservoir capacitor in accumulation, a PMOS to VDD and an NMOS to VSS.

The oscillator, the divider and the pumps start as VDD ramps up and run whenever VDD is up, whatever EN is. A switch that is off therefore has its gates at VNEG and VPOS with EN low as with the other channel selected, since one whose gates sit at the rails passes about 26 nA at ff and 125 C (gate-drive study, attempt 5).

Switch drive
~~~~~~~~~~~~

The decoder gives each channel an OFF signal in the VDD domain, the NAND of EN and the channel's select, which is high while the channel is off. A level shifter into the VSS-VPOS domain (NMOS pull-downs, cross-coupled PMOS on VPOS) and one into the VNEG-VDD domain (PMOS pull-ups, cross-coupled isolated NMOS on VNEG) feed two cascoded drivers, one for each switch gate. A driver's pull-up is a PMOS from VPOS followed by a PMOS with its gate on VSS, and its pull-down an isolated NMOS from VNEG followed by an isolated NMOS with its gate on VDD. Each cascode device sits in its own well with its body on its source, so that no device of the driver carries the whole swing from VNEG to VPOS. Every isolated p-well's n-type isolation is tied to VDD.

Device limit
~~~~~~~~~~~~

The SG13G2 Process Specification Rev. 1.2, sections 2.1, 2.2 and 2.3, states V_GS at most 1.65 V at 125 C as the condition of its thin-oxide NMOS, PMOS and isolated NMOS. The project's device-stress check (``maads.stress``) takes that as the largest voltage between any two terminals of a device at any time, and fails a junction forward biased by more than 0.1 V. The design aims to hold settled terminal voltages at 1.5 V or less at VDD 1.2 V. In the settled stretch of the bench's tt run, from 1.8 to 2.2 us, the largest was 1.491 V, from gate to drain of the negative pump's PMOS between a plate and V3. The gate-drive study's run at tt and 27 C, at trtol=1 and 0.2 ns, gave 1.531 V there, which misses that aim.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest Ron (Ohm)
     - Leakage at 125 C, other channel selected (nA)
     - Leakage at 125 C, EN low, per channel (nA)
     - VPOS (V)
     - VNEG (V)
     - Settling (ns)
     - VDD current (uA)
     - Clock period (ns)
     - Largest stress (V)
     - Largest forward bias (V)
   * - tt, 27 C
     - 1443.0
     - 0.478
     - 0.229
     - 1.473
     - -0.276
     - 566
     - 6.93
     - 41.4
     - 1.581
     - 0.320
   * - ss, -55 C
     - 1858.7
     - 0.364
     - 0.182
     - 1.470
     - -0.276
     - 446
     - 7.35
     - 34.5
     - 1.699
     - 0.424
   * - ss, 125 C
     - 1814.0
     - 0.364
     - 0.182
     - 1.471
     - -0.274
     - 657
     - 4.55
     - 59.4
     - 1.620
     - 0.297
   * - ff, -55 C
     - 1097.0
     - 0.894
     - 0.452
     - 1.473
     - -0.276
     - 409
     - 10.46
     - 29.6
     - 1.621
     - 0.324
   * - ff, 125 C
     - 1165.3
     - 0.894
     - 0.452
     - 1.462
     - -0.253
     - 501
     - 7.31
     - 51.4
     - 1.534
     - 0.190

The leakage columns of each corner are the run of that corner's process at 125 C. Settling is from VDD reaching 1.2 V to the last clock period whose mean VPOS or VNEG lay more than 10 mV from its settled level, and it includes the kick of EN rising 100 ns later. The VDD current is the block's mean over whole clock periods once settled, and the block draws it whenever VDD is up. The clock period is the mean once VDD is up.

The figures above are from ``signoff sim signoff/dependence_sensor.toml mux --schematic`` with the bench and netlist as committed. The largest Ron falls between 0.68 and 0.80 V of input. A DC run of the switch alone with its gates held at the bench's settled levels gives 1861.7 Ohm at ss_cold (gate-drive study, section Second measurement). The bench's first integration setting reads Ron about 0.7 % low and the leakage up to 6 % low against its finest (Verification record, section Test mux).

With the other channel selected, the leakage is the current the output's source supplies with the off input at the opposite rail and the on channel's input at the output's level, so it holds everything on the output node. At ff and 125 C the off switch alone passes about 0.45 nA at the settled levels, and the on channel's NMOS adds its gate tunnelling current of about 0.48 nA at 1.46 V on its gate, about half of which flows into the output. Both currents and Ron scale with the switch's width, and only widths between about 0.66 and 0.76 of 1 um and 2 um meet both rows, so the margins are 6 % on Ron at ss_cold and 10 % on leakage at ff_hot at the finest setting, before extraction.

With EN low, both inputs sit at the rail opposite the output and each channel's current is read at its input. The largest is 0.452 nA at ff and 125 C, with the output at 1.2 V, against 0.4486 nA from the DC run of the switch alone at the bench's EN-low levels, and 0.479 nA at the finest setting. The output then carries both channels, at most 0.901 nA (``leak_en_low_output_na``), and 0.952 nA at the finest setting. The current at an input differs from the current at the output, since the off devices also pass current to their bodies.

Special cases
~~~~~~~~~~~~~

A change of SEL kicks VNEG up, by 0.21 V at ss_cold in the bench and to +0.39 V in the second review's stand-in, and VPOS down by about 0.1 V, because the level shifters and drivers of both channels switch at once and their cross-over currents flow from VPOS and VDD into VNEG. The bench reads no leakage case after a SEL change, waits 0.7 us after EN falls, and checks in every leakage window that both levels lie within 10 mV of their settled values. The transient puts up to 1.70 V across a level-shifter device at ss_cold, past the 1.65 V limit. As VDD ramps up, V4's bypass capacitor to VDD lifts V4 above V2 and forward biases the ladder PMOS between them by up to 0.42 V at ss_cold, and the negative pump's switches to V3 by up to 0.30 V. Clock edges, which never stop, kick inner nodes of the phase circuit and the divider past a rail by 0.19 to 0.42 V over the corners, and EN and SEL edges forward bias junctions of the level shifters and drivers. All are past the check's 0.1 V, and the peaks move by tens of mV with the integration setting. Break-before-make drive of each driver's two level shifters, reservoirs in inversion and V4's bypass capacitor on VSS are the fixes (Design review, section Review of the test mux gate drive), and the rows stay on the pending list until they are built.

EN low is the mux's normal state. The generator keeps running then, so the block draws 4.6 to 10.5 uA from VDD whenever VDD is up, and the noise that its clock puts on the supplies and the substrate beside the rings has not been simulated. The bench ramps VDD up in 1 us with EN low. Faster ramps forward bias the ladder further, 0.51 V at 100 ns in the third review's stand-in, and power-up with EN high, power-down and ring pins up before VDD are not run. Each switch PMOS has its n-well on VDD, so a ring pin up while VDD is down forward biases that junction. The levels follow VDD, and the second review found VPOS near 1.54 V at VDD 1.26 V. The datasheet is to state VDD 1.2 V for the mux, and VDD up before the ring pins and down after them.

The switches will sit inside a guard ring of substrate and well taps, and the output net will run between grounded shield lines on its metal, over a grounded plane on the metal below.

Top cell
--------

``dependence_sensor`` holds both sensors, the level shifters and the test mux, laid out whole. It has two Enable inputs, ENABLE_KTD and ENABLE_OP, and shared Clear and Reset. Its area is a stretch row of the specification.

Verification
------------

Sign-off is the ``signoff`` command with ``signoff/dependence_sensor.toml``. Its corners are tt at 27 C and ss and ff at -55 C and 125 C, all at 1.2 V, with worst-case resistors and capacitors at ss and best-case at ff. A row at the 0.9 V setting runs the same corners at 0.9 V. The benches that feed the specification's rows are these.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows
     - What it runs
   * - ``ktd_sweep``, ``op_sweep``
     - monotonic, tempco, resolution, ``op_resolution_low``
     - one deck per temperature from -55 C to 125 C in 5 C steps at the corner's process, counting edges so that a ring that does not oscillate gives a count of 0, monotonic 0 and a resolution of 180 C
   * - ``ktd_energy``, ``op_energy``
     - energy, and the project row ``op_energy_low`` at 0.9 V and T_EN_LOW
     - start-up energy plus P T_EN from about 20 settled periods on the ring pin
   * - ``ktd_sign``, ``op_sign``
     - sign rows with 30 mismatch samples
     - the ring cell at two temperatures a few degrees apart, about 13 periods each
   * - ``step_ktd``, ``step_op``
     - reversals
     - the Enable width aimed at the first temperature so that Enable ends within one stage delay before a count edge, then 1 C steps with at most 15 periods
   * - ``hold``
     - project rows ``hold_open_margin``, ``hold_close_margin``, ``hold_count_error``, ``hold_gap`` and ``hold_cycles``
     - short runs of the sensor cell. At every corner one sample of 60 ns gives the gate margins in stage delays and the count against the edges. At ff and 125 C a sample after a 5 us Clear-to-Enable gap read 9 us after Enable falls and three samples in a row give equal counts. At ff and 125 C, and at ss and -55 C when the bench is told to, samples of 20 ns are lengthened in 4N steps of half a stage delay across one ring period and read at 30 ns and 9 us. The KTD sensor runs in CI, the OP sensor not yet
   * - ``prescaler_op``
     - project rows ``prescaler_clock_ratio`` and ``prescaler_count_error``
     - the ``hold`` margins deck of the OP sensor at ff and -55 C with the ring pin at 1.45 V and the counter pin at 1.2 V, so that the ring clocks the prescaler at 1.2 times the fastest extracted mismatch sample or more, with Gear integration
   * - ``ring_frequency``, ``op_frequency``
     - stretch rows ``ring_ktd_frequency`` and ``op_ring_frequency``, records
     - the KTD ring alone and the OP ring inside the OP sensor, Enable high, a few periods
   * - ``mux``
     - ``mux_ron``, ``mux_leak``, on the schematic until the layout exists
     - one transient per corner that ramps VDD up in 1 us with EN low, raises EN at 1.1 us, reads the levels before 2.2 us, ramps each channel's input from 0 to 1.2 V with the output 10 mV from it and reads Ron at each 20 mV step over one clock period, and runs the device-stress check over every device terminal of the whole transient. At 125 C each sweep is followed by the other channel's two leakage cases over whole clock periods, and the run ends with EN low and the two EN-low cases. At other temperatures, where no leakage row is judged, the run ends with SEL and then EN falling, 300 ns apart

No bench in CI simulates a whole Enable window. The energy and hold benches are each compared once with a whole-window run outside CI.
