Changes to the plan
===================

This document lists the changes that the project makes to the sensor's plan, each with the case that made it. The design as it stands, with every change below in place, is in the project's document Sensor design. The cases come from a second reading of the plan (issue 4). Each change is reviewed before design work on the part it touches, and the findings stand in the project's design review document.

Clear and Reset
---------------

The plan clears the prescaler with Reset before every Enable and also holds Valid low for the first sample after Reset. With one signal, every sample is the first after Reset and Valid never asserts.

The sensor therefore has two inputs. Clear clears the prescaler and the upper counter bits before every Enable, and Reset also clears the previous-sample registers and sets the first-sample flag. Valid is held low for the first sample after Reset and for the first sample after a change of the island setting, and not after Clear. Both signals are buffered into each ring domain like Enable, so ``level_down`` carries Enable, Clear and Reset. The document Sensor design (section Sample sequence) gives both signals and the order of one sample, and the datasheet gives the minimum Clear width, the minimum Clear-to-Enable gap and the shortest and longest read delays, each from the slowest and fastest corners with margin.

A transient runs at one temperature per deck, so the three-sample case is split in two. The sensor at transistor level runs three Clear and Enable cycles at one temperature, and the counts must be equal with Valid low after the first. The sampling logic is fed with counts taken at three temperatures 10 C apart, with Clear before each sample and one Reset before the first, and Valid must assert at the second and third samples.

OP resolution at the low setting
--------------------------------

Resolution is locked only at 1.2 V. At 0.9 V a ring whose length puts its insensitive supply just above 0.9 V is still RD and passes the sign and reversal rows with a tempco of a few thousandths of a percent per degree, so a valid reading needs a change of many degrees. The project adds its own acceptance row, ``op_resolution_low``, with the 1.2 V row's limit of 2 C per count at the window of the 0.9 V setting, judged on the full sweep from -55 C to 125 C at 0.9 V at the process of every sign-off corner. The OP ring length study judges each candidate against it, and the datasheet states the temperature change that a valid reading needs at each setting.

Schematic runs show that no uniform length from 0.13 um to 0.20 um meets this row at the plan's window of that time, 1.1 us, which the section OP ring and Enable window replaced, and that the 1.2 V tempco row is missed at ss for 0.15 um and 0.16 um. The length study therefore also weighs different NMOS and PMOS lengths, mixed stage lengths and a longer Enable window at the low setting. The energy row is stated at 1.2 V, and by the review's hand estimate ring power at 0.9 V is about a third of that at 1.2 V, so a window of about 4 us at 0.9 V would still draw less than the row's limit. A longer window makes T_EN depend on the setting, which the counter model and the Verilog would then take as an input. That choice is a change to the plan of its own and is reviewed before it is built. If none of these meets the row, it stays on the pending list with its best figure.

Counter-input gate timing
-------------------------

The plan does not say what closes the counter-input gate. If Enable or the latched enable closes it while the last edge is still on its way to the tap, the prescaler clock is cut off high and then drains slowly through the hold device, and the count depends on the read delay.

The gate is closed by a stopped-ring signal that is true only once the loop has come to rest, and the gate's input, the output of the tap buffer, rests low when the ring is stopped. The gate therefore closes with its input low and no edge in flight. The stopped-ring signal is logic on ring nodes, given in the sensor's design. The first edge reaches the gate's input one tap delay after the gated Enable rises, and no signal on ring nodes can open the gate earlier, so the tap lies at least three stages downstream of the enable stage. In the OP ring the tap is the third stage's output, which rests high, and its buffer inverts five times, so that the gate's input rests low. The buffer is on the counter pin, and its first inverter is the only tap load on the ring. In the review of the re-centred ring a three-inverter buffer brought the first edge to the gate 3.18 to 3.62 stage delays after Enable, and the last edge left only 1.02 to 1.38 stage delays before the loop rests, so the stopped-ring signal's assertion is delayed by at least two stage delays more than its release. The margin of 0.18 stage delays at the opening that three inverters leave made the buffer five inverters long (Design review, section Review of the chosen OP ring and its Enable windows, finding 14). In the review of the change OP ring and Enable window a tap at the enable stage's output left at most 1.1 stage delays at the opening, at ss and ff, -55 C and 125 C and both settings, and the opening was tightest at 125 C. In the KTD ring the tap is ``OUT``, the loop input, which rests high six stages after the NAND output, and its buffer also inverts an odd number of times. Between the last edge at the gate's input and the gate closing, and between the gate opening and the first edge, there are at least three stage delays at ss and ff, at -55 C and 125 C, at each setting of the sensor's supply.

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

The plan's OP ring is an inverter ring whose one length is chosen between 0.13 um and 0.5 um. No such ring is RD at 0.9 V with 2 C per count and ND with at least 0.05 %/C at 1.2 V at every corner. The study OP ring resolution at the low setting found no uniform length that meets both settings, and the OP ring study found none among stacks, widths and split lengths at the plan's window of that time, about 1.1 us. The change replaces the ring, the window and the counter width. The KTD ring is unchanged.

- The OP ring is a loop of five stages, an enable stage followed by four two-high stacked inverters, tapped at the third stage's output. Its sizes, loads and figures are in the document Sensor design, section OP ring.
- The Enable window depends on the island setting, T_EN_HIGH at 1.2 V and T_EN_LOW at 0.9 V, with one Enable pulse for both sensors. Their lengths and bounds are in Sensor design, section Enable windows.
- The counter has 13 bits, and the counter model and the Verilog refuse a count above 8191.

The stack steepens the tempco on both sides of the ring's insensitive supply. The longer PMOS restores ND at 1.2 V at the hot end at ss, where the ring's loads weaken it, and the NMOS is as wide as RD at 0.9 V at ff allows. Five stages give more counts for the same energy than seven, because ring power hardly depends on the stage count. Three stages give more still, but their mismatch at ss and 1.2 V is larger and they fall short of the tempco row with these loads.

The window depends on the setting because the rows that bind it lie at different settings. At 1.2 V the OP energy row bounds the window from above, and at 0.9 V the OP resolution at ff bounds it from below with mismatch. The digital side times Enable for the setting that holds during the sample, so the sensor itself needs no window input. Valid is held low for the first sample after a setting change, so no comparison spans two windows. The counter model takes the window from the setting, and every bench runs at the window of its setting. The KTD ring runs in both windows at its own supply, so ``ktd_energy`` is judged at T_EN_LOW and ``ktd_resolution`` at T_EN_HIGH.

The study keeps 20 pJ of each ring pin's 150 pJ for the enable buffer and latch. The latch's input toggles every ring period, so that share grows with the window, and the sensor's energy bench measures it with the rest of the pin. At 0.9 V the OP ring's own energy and count would allow a window of more than 14 us, but the KTD ring shares the Enable pulse, and its ring pin sets the top of the 0.9 V window.

Each setting holds its rows only over a narrow supply range, and near its insensitive supply the ring reads supply far more than temperature (Sensor design, section OP ring). The datasheet states the supply range of each setting and, per corner, the temperature change that 1 mV of supply change between two compared samples reads as.

The sign reference is the insensitive-supply table's entry for minimum-length devices at W 1 um, which predicts RD at 0.9 V and ND at 1.2 V at every corner. Rings of the kit's ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` cells, which stand for the island's logic, agree at both settings. Between the OP ring's own insensitive supply and the logic's the OP ring reads ND where the logic is RD, so the sensor reports the island's dependence at the two settings only.

The change touches the rest of the plan as follows.

- The first prescaler stage toggles at the fastest extracted frequency of the fastest mismatch sample with margin (Sensor design, section Prescaler), far below the plan's 1.8 GHz.
- The latch of the enable correction acts on a loop of five stages, so a half period is five stage delays. The tap and the stopped-ring signal keep the margin of three stage delays at both ends of the sample (section Counter-input gate timing).
- The tap buffer and the stopped-ring logic are on the counter pin, so that the ring pin's energy is the ring's, the enable buffer's and the latch's.
- The tempco margin at ss and 1.2 V and the 0.9 V resolution margin at ff are thin at schematic level, and the junction areas that the kit's PCells draw make the nominal 0.9 V resolution 2 % worse (OP ring study, section Extraction and junctions). The extracted minimum-length layout may shift the ring more than the KTD ring's 15.2 to 18.5 %, so op_tempco and op_resolution_low are judged on the extracted cell with the tap buffer in place.
- A bench over a whole window costs about 20 to 27 CPU minutes for the bare schematic ring, by the second reviewer's runs. No bench in CI runs one. The energy bench adds start-up energy to P T_EN from about 20 periods, the step test keeps its aimed window of at most 15 periods, and the hold bench counts a short window of at least 16 periods before the longest read delay, because the hold does not depend on the window's length. A whole-window run at each setting is made once outside CI and compared with the short benches.
- Every bench of the OP ring starts with Enable low and raises it after t = 0, because a ring held enabled from t = 0 can settle at its metastable operating point.

Component sensor after its review
---------------------------------

The review of the component sensor rules (Design review, section Review of the component sensor rules) found that with the tap at ``OUT`` no logic on ring nodes keeps three stage delays between the last edge and the gate closing, and that a latch clocked from ``OUT`` closes on the very edge on which the NAND acts. The sensor's rules change as follows.

- The stopped-ring signal is the AND of a rest detector (the latched enable low and ``OUT`` high) and the same detector delayed by six inverters of the ring's own devices. Its release is not delayed, so the gate opens as soon as the latched enable rises, and its assertion follows the ring's stage delay over corner and temperature.
- The latch is transparent while its output is low or while the ring node two stages before ``OUT`` is low. That node has ``OUT``'s polarity and leads it by two stage delays, so the latch has closed before ``OUT`` rises. The ring cell exposes it as port ``LEAD``.
- The gate margins are measured at ss and ff, -55 C and 125 C, where the plan named ss and -55 C for the races.
- Clear and Reset are buffered on the counter pin, which feeds the prescaler they clear.

The energy of a shared pulse stays within the 150 pJ row at schematic level with the latch's switching on the ring pin (same review). The KTD sensor keeps the shared pulse until the extracted cell's energy is measured.

A window of its own for the KTD sensor
--------------------------------------

The extracted KTD sensor draws 172.5 pJ on its ring pin at ff and -55 C over the shared 5.0 us window, where the schematic gave 137.1 pJ, so the shared pulse misses the ``ktd_energy`` row (Verification record, section KTD sensor). The plan allows a fixed window per sensor, and the KTD sensor gets one.

- The KTD sensor counts over T_EN_KTD of 3.0 us at both island settings. The OP sensor keeps T_EN_HIGH and T_EN_LOW.
- The top cell has two Enable inputs, ENABLE_KTD and ENABLE_OP. The digital side raises both at once and lowers each after its own window. Clear and Reset stay shared.
- The read follows the later of the two Enable falls, and every rule on a change of the island setting is keyed to the end of the OP Enable, the later end at both settings.
- ``ktd_energy`` and ``ktd_resolution`` are judged at T_EN_KTD.
- The KTD pin no longer bounds T_EN_LOW. The OP ring's energy and the 13-bit counter do, and T_EN_LOW stays at 5.0 us until the extracted OP sensor is measured.

The change was reviewed before it was built (Design review, section Review of the KTD window of its own), and its fixes are written into the points above and into the document Sensor design.

OP ring after extraction
------------------------

The OP ring of the section OP ring and Enable window was laid out inside the OP sensor and extracted with wiring resistance and capacitance. The extracted sensor runs at 0.60 to 0.65 of its schematic frequency, the ring alone at 0.76 to 0.79, and the wiring moves the tempco towards RD by about 0.02 %/C at both settings. At ss, 1.2 V, 120 to 125 C the tempco fell from -0.0550 %/C to -0.0325 %/C, so op_tempco fails on the extracted cell (Verification record, section OP sensor). A schematic ring with a grounded capacitor on each node moves the same way, from -0.0565 %/C with none to -0.0395 %/C with 4 fF per node, so the load on the ring's nodes, and not the extraction tool, makes the shift. Wider devices would dilute the wiring, but the ring-pin energy grows with the devices' current and already reaches 140.7 pJ at ff and -55 C.

The ring is re-centred towards ND with a longer PMOS, and the windows follow.

- Every PMOS of the OP ring, and of the six delay stages that copy the ring's stage, has L 0.21 um in place of 0.16 um. The OP sensor study records the four lengths tried on the extracted sensor (section Re-centring after extraction).
- T_EN_HIGH is 3.3 us in place of 3.0 us, which brings the 1.2 V resolution at ss and 125 C to about 1.6 C per count and the ring-pin energy at ff and -55 C to about 130 pJ.
- T_EN_LOW is 11.0 us in place of 5.0 us. The RD tempco at 0.9 V falls to about +0.02 %/C at ff, and resolution at that setting needs the longer window. The ring-pin energy at 0.9 V over 11 us is about 129 pJ, and the largest count about 3600.
- T_EN_KTD stays 3.0 us at both settings, so the KTD Enable falls 8.0 us before the OP Enable at the 0.9 V setting, and the KTD count is held that long before the read.
- The first prescaler stage, the last two inverters of the tap buffer, the counter-input gate and the reset and hold devices on its output are drawn at Wn/Wp 0.6/1.0 um beside the first stage. With minimum gates the extracted sensor miscounted with its ring clocked at 945 MHz at ff and -55 C, because a minimum transmission gate drove the long wire to the prescaler.

The change was reviewed before it was built (Design review, section Review of the OP ring after extraction). The reader found the 0.9 V setting nearly insensitive at ff and the cold end, which the extracted sensor confirmed: ``op_resolution_low`` misses there at any window the 0.9 V energy allows, and the mismatch margin of ``op_tempco`` misses by 0.0012 %/C. No PMOS length meets both, since a longer PMOS turns the ring ND at ff, -55 C and 0.9 V. Both rows stay on the pending list with their best figures (Verification record, section OP sensor).

Test mux gate drive
-------------------

The plan bounds every mux device at 1.5 V between any two terminals and lets each switch gate swing at most 1.5 V, for example from -0.2 V to 1.3 V on the NMOS gate and from 1.4 V to -0.1 V on the PMOS gate. Schematic runs with ideal gate levels give the product of the largest Ron and the off leakage, which does not depend on the switch's width and which the rows need at 2.0 kOhm nA or less before any margin (gate-drive study, section Figure of merit). The plan's example levels give 3.97 kOhm nA, levels 0.2 V beyond each rail 1.73 and levels 0.25 V beyond 0.81, so each switch gate must swing about 1.7 V or more.

- The limit of a device is taken from the kit's process specification. The SG13G2 Process Specification Rev. 1.2, sections 2.1, 2.2 and 2.3, states V_GS at most 1.65 V at 125 C as the condition of its thin-oxide NMOS, PMOS and isolated NMOS. The project's device-stress check fails any device with more than 1.65 V between any two of its terminals at any time of the mux bench, and any junction forward biased by more than 0.1 V. Settled terminal voltages are held at 1.5 V or less at VDD 1.2 V, so 1.65 V is the ceiling for transients.
- Each switch gate swings between VNEG and VPOS. A switched-capacitor divider makes VDD/2, VDD/4 and 3VDD/4 from VDD, and two charge pumps put 1.2 V of clock swing under and over them, so the levels follow VDD and capacitor ratios and not a threshold.
- Cascoded drivers swing each gate, with each cascode device in its own well and its body on its source, so that no driver device sees the whole swing.
- The block's oscillator, divider and pumps run whenever VDD is up and start as it ramps up. EN drives the decoder alone, so with EN low both switches are off with their gates at VNEG and VPOS, as the off switch is with EN high. A switch whose gates sit at the rails passes about 26 nA at ff and 125 C, past the leakage row (gate-drive study, attempt 5).

The change was reviewed three times before it was built, first with the levels taken from a diode ladder, then as the divider and pumps, and then with the generator running whenever VDD is up (Design review, section Review of the test mux gate drive). The first review found that the ladder could not feed the pumps, which left the levels drifting and collapsing at ss and -55 C. The gate-drive study records six attempts, and Sensor design, section Test mux, gives the drive as built.

Review
------

The five changes above the section OP ring and Enable window were reviewed by one reader who had only the plan and this document, working concrete cases at the worst corners, and its seven findings are in the project's design review document. The section OP ring and Enable window was reviewed twice in the same way, first as a ring of 0.30 um PMOS at one window of 3.1 us and again as re-centred with the sensor's loads, with eleven and nine findings. The fixes are written into the sections above. A reader of the chosen ring and its windows then found five more faults, among them the five-inverter tap buffer (Design review, section Review of the chosen OP ring and its Enable windows). The text as amended after the last review has not been reviewed again, so the amended rules are reviewed before design work on the component sensor starts.
