Layout primitives
=================

The layout library draws every cell with gdstk from single devices that the kit's SG13_dev PCells make (``maads.devices.build_library`` runs KLayout on ``maads/pcell_devices.py``). Lengths are whole nanometres on the 5 nm grid, and each spacing is a rule of ``maads/rules.py`` named as in the SG13G2 layout rules. Every port is labelled on Metal1 or Metal2 in the cell that owns it, on both the pin and the text purpose, because the kit's KLayout LVS deck takes net names from the text purpose only.

Sizes and names
---------------

Each generator accepts the sizes and names below and refuses any other with a ``ValueError`` that names the argument and the bad value. Sign-off runs each generator at the corners of this range (section Test cells).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Accepted
   * - Width of one finger
     - 150 to 1000 nm, a multiple of 10 nm
   * - Length
     - 130 to 1000 nm, a multiple of 10 nm
   * - Fingers
     - 1 to 4, where the primitive has fingers
   * - Devices in a row
     - 1 to 8
   * - PMOS length against NMOS length
     - equal, except in the stacked stages, which take Ln <= Lp
   * - Inverters in a ring
     - an even whole number, 2 or more
   * - Stages in a stacked ring
     - an odd whole number, 3 or more
   * - Cell, port and net names
     - ASCII letters, digits and underscores, starting with a letter or underscore

A width or length off the 10 nm grid is refused because the PCells then draw a finger with no contacts. A stacked stage with a PMOS shorter than its NMOS is refused with both lengths, because the gate line between the devices is as wide as the NMOS gate and would end below the PMOS drain, which is not drawn or signed off. A boolean, a string or a float is refused as a size, a finger count, an inverter count or a stage count. A device that the library passed to a generator does not hold is refused with its name, since ``build_library`` must be given every size first. A name of any other form is refused because GDS, LVS and SPICE do not all read it alike. ``Cell`` applies the same rule to every cell and port it makes.

Ring stages and ring
--------------------

``ring(name, device_library, wn_nm, wp_nm, l_nm, inverters, supply="VRING")`` draws a NAND2 with Enable followed by the inverters, each stage a column with the NMOS over a substrate tap row and the PMOS under a well tap row. The forward chain runs on Metal1 at the gate contacts and the loop returns on Metal2 along the ground rail. A drop from the node two stages before OUT would cross the loop back, so that node rises through a Via1 and a Via2 on its output strap and runs on Metal3 over the ring to its right edge. On an inverter's strap a Metal2 bar up the strap meets the Mn.d area rule. ``supply`` names the VRING port. It is refused where it is ENABLE, OUT, LEAD or VSS in any case of letters, since SPICE reads names without case. The cell states its loop's stage count, the sizes of its devices (Wn, Wp and L) and the kind of its stages (``inverter``), which the component sensor reads.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ENABLE
     - Metal1
     - NAND2 input A
   * - OUT
     - Metal1
     - last inverter's output, which also closes the loop
   * - LEAD
     - Metal1
     - the output two stages before OUT, the NAND2's in a ring of two inverters, leaving on Metal3 at the ring's right edge
   * - VRING
     - Metal1
     - ring supply and n-well tap
   * - VSS
     - Metal1
     - ground and substrate tap

A short gate cannot hold its contact within Cnt.d, so the gate contact sits on a poly head and moves towards the source until its Metal1 pad keeps M1.b from the drain strap. Where one device is narrower than 300 nm and the other is not, the PCells put the two gates 30 nm apart, and the column offsets both devices so that each stays inside the column. The column puts the left edges of both gates on one line, and the gate line between the devices is as wide as the NMOS gate.

Stacked ring
~~~~~~~~~~~~

``stacked_ring(name, device_library, wn_nm, wp_nm, ln_nm, lp_nm, stages=5, supply="VRING")`` draws the stacked enable stage followed by ``stages`` - 1 stacked inverters (section Gate stages), the enable stage in three columns and each inverter in two. Tap rows, well, forward chain, loop back, LEAD exit and ``supply`` are as in ``ring``, so ``block_row`` takes either ring. The loop lands at the source end of the enable stage's A pad. The via that starts the loop back on the last output strap reaches up to the gate wire, since on a short NMOS its pad would otherwise leave a notch narrower than M1.b below it. The cell states its stage count, the sizes Wn, Wp, Ln and Lp and the stage kind ``stacked_inverter``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ENABLE
     - Metal1
     - enable stage input EN
   * - OUT
     - Metal1
     - last stacked inverter's output, which also closes the loop
   * - LEAD
     - Metal1
     - the output two stages before OUT, the enable stage's in a ring of three stages, leaving on Metal3 at the ring's right edge
   * - VRING
     - Metal1
     - ring supply and n-well tap
   * - VSS
     - Metal1
     - ground and substrate tap

``maads.build`` draws ``ring_op`` with Wn 230 nm, Wp 350 nm, Ln 130 nm, Lp 160 nm and five stages.

Gate stages
-----------

The sensor's gates are drawn on the column of the ring stages. Each input is a column with its NMOS over the substrate tap row, its PMOS under the well tap row and one gate poly between them with a single contact, and a stage's wiring stays on Metal1 wherever the column leaves room. Every stage takes ``(name, geometry, nmos_cell, pmos_cell)``, where ``geometry`` is ``StageGeometry.of`` the two devices, and draws no tap rows, which the gate row adds (section Gate row and router). ``inverter_stage`` and ``nand2_stage`` are the ring's stages, and ``stacked_enable_stage`` and ``stacked_inverter_stage`` those of the stacked ring.

A gate pad that stands alone is widened along the gate wire towards the source to the Metal1 area rule M1.d. In the ring the forward chain already covers that part of each inverter's pad, so the ring's shapes are unchanged.

Every pin is a Metal1 port with a landing, the point where the router starts a Metal2 drop: the middle of a gate pad, a via on an output strap at the gate wire, or Metal2 that the stage draws there for its own output. The landings of a stage lie at least 410 nm apart (Mn.a with Mn.b). Below the gate wire a stage has Metal2 only on its output, where that output's drop starts.

Stacked inverter
~~~~~~~~~~~~~~~~

``stacked_inverter_stage`` draws two columns with A on both gates, the two gate pads joined by a Metal1 bar along the gate wire. The NMOS of column 0 runs from the ground rail to the series node and that of column 1 from the series node to the output, and the PMOS pair runs likewise from the supply rail. The output strap stands at the right of column 1, as an inverter's. The series joins keep M1.e from the gate bar, which runs beside them for more than 1 um at wide pitches.

With a PMOS longer than the NMOS the two drains of column 1 stand apart. The strap then runs up the NMOS drain to the gate wire, along the gate wire to the PMOS drain and up that drain, and keeps off the PMOS gate.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
   * - A
     - gate bar of both columns
   * - Y
     - output strap

Stacked enable stage
~~~~~~~~~~~~~~~~~~~~

``stacked_enable_stage`` draws the first stage of the stacked ring in three columns. Column 0 holds EN, with its NMOS from the ground rail to the NMOS series node and its PMOS from the supply rail to the output. Column 1 holds A, with its NMOS from the series node to the output strap and its PMOS from the output to the PMOS series node. Metal2 joins the PMOS drains between these columns to a via at the top of the strap, as in the NAND2. Column 2 holds only the PMOS from the PMOS series node to the supply rail. Its gate has no contact or Metal1 pad and joins the gate of column 1 through a poly bridge at the contact head, under the output strap, so that the ring's forward chain passes over column 2 on Metal1 at the gate wire. Where a PMOS gate longer than the gate line ends less than Gat.b above the bridge, the bridge reaches up to it. The output strap runs as in the stacked inverter, up to the gate wire only.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
   * - A
     - input, gates of columns 1 and 2
   * - EN
     - gate of column 0, the stage drives while EN is high
   * - Y
     - output strap, landing on the Metal2 at the strap via

NOR2
~~~~

``nor2_stage`` draws columns A and B. The NMOS are in parallel, with their sources on the ground rail and their drains joined between the columns. The PMOS are in series from the supply rail to a strap on the right of column B, which reaches down to the gate wire. Metal2 joins the NMOS drains to that strap, from a via on the drain joint up the right of column A past the gate pads and across at the PMOS level to a via at the top of the strap.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
   * - A, B
     - gates of the two columns
   * - Y
     - output strap, landing on the Metal2 at the NMOS drain joint

NOR3
~~~~

``nor3_stage`` draws columns A, B and C. The source of the A NMOS and the joined sources of the B and C NMOS are on the ground rail, and the drains of the A and B NMOS join between those columns. The PMOS are in series from the supply rail to the output strap, which runs the height of column C over the drain of its NMOS. Metal2 joins the A-B drain joint to the strap as in the NOR2.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
   * - A, B, C
     - gates of the three columns
   * - Y
     - output strap, landing on the Metal2 at the A-B drain joint

Clocked inverter
~~~~~~~~~~~~~~~~

``clocked_inverter_stage`` draws two series NMOS and two series PMOS in three columns. The first column holds both input devices on A. The second holds only the clocked NMOS on EN and the third only the clocked PMOS on ENB, so the clocked pair has a gate each. The PMOS series node runs at the PMOS level through the empty PMOS slot of the second column, and the output runs at the NMOS level through the empty NMOS slot of the third column and up the strap of that column. All of it is Metal1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
   * - A
     - input, gates of the outer pair
   * - EN
     - clocked NMOS gate, the inverter drives while EN is high
   * - ENB
     - clocked PMOS gate, the inverter drives while ENB is low
   * - Y
     - output strap

Transmission pair
~~~~~~~~~~~~~~~~~

``transmission_pair_stage`` draws a one-finger transmission gate in two columns, the NMOS on EN in the first and the PMOS on ENB in the second, in parallel between A and B. A rises from the NMOS source up the first column to the PMOS level and crosses to the PMOS source. B runs from the NMOS drain along the NMOS level through the empty slot of the second column and up its strap. The NMOS gate contact moves towards the drain until its pad keeps M1.b from the A strap, and that pad is widened towards the drain. Unlike ``transmission_gate`` the bulks are on the row's rails and the wiring is Metal1 only.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
   * - A
     - strap up the first column, sources of both devices
   * - B
     - bus and strap, drains of both devices
   * - EN
     - NMOS gate
   * - ENB
     - PMOS gate

Single NMOS
~~~~~~~~~~~

``nmos_stage(name, geometry, nmos_cell, pmos_cell=None, tied=False)`` draws one NMOS column with its source on the ground rail and its drain on a strap up to the gate wire. With ``tied=True`` the gate pad joins the source and the rail on Metal1 and the stage has no G pin, which makes a grounded-gate NMOS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
   * - D
     - drain strap
   * - G
     - gate, absent with ``tied=True``

Gate row and router
-------------------

``gate_row(name, device_library, wn_nm, wp_nm, l_nm, instances, supply="VDD", ground="VSS", ports=(), exits=(), lp_nm=None)`` draws a row of gates from a gate-level description. ``instances`` lists ``(instance, kind, {pin: net})``, with every pin of the kind connected. The row places the gates from left to right one column pitch apart, over one substrate tap row on ``ground`` and under one well tap row on ``supply``, with one n-well along the row. A pin on a rail net is refused, since the row routes no rail. ``ports`` labels nets on their rail or on the first pin of the net. The result holds the cell, its width, the rails, one pin of each net, the exits, the lowest and highest drawn y and the n-well. ``lp_nm`` gives the PMOS length where it is not ``l_nm``. Only a row of stacked inverters takes it, with Ln <= Lp, and a row that holds any other kind is refused with the kind and both lengths.

.. list-table::
   :header-rows: 1

   * - Kind
     - Stage
     - Columns
     - Pins
   * - ``inverter``
     - ``inverter_stage``
     - 1
     - A, Y
   * - ``nand2``
     - ``nand2_stage``
     - 2
     - A, B, Y
   * - ``nor2``
     - ``nor2_stage``
     - 2
     - A, B, Y
   * - ``nor3``
     - ``nor3_stage``
     - 3
     - A, B, C, Y
   * - ``clocked_inverter``
     - ``clocked_inverter_stage``
     - 3
     - A, Y, EN, ENB
   * - ``transmission_pair``
     - ``transmission_pair_stage``
     - 2
     - A, B, EN, ENB
   * - ``nmos``
     - ``nmos_stage``
     - 1
     - D, G
   * - ``nmos_tied``
     - ``nmos_stage`` with ``tied=True``
     - 1
     - D
   * - ``stacked_inverter``
     - ``stacked_inverter_stage``
     - 2
     - A, Y

The router wires every net with two pins or more, and every net in ``exits``. Each pin gets a vertical Metal2 drop from its landing down to the net's horizontal Metal3 track, with a Via1 at a landing that has no Metal2 and a Via2 at the track. The tracks lie below every landing of the row, the first 430 nm below the lowest landing and each further one 410 nm lower, and nets take them by left-edge assignment, so that two nets share a track only where their pieces keep Mn.b apart. An exit's track runs on to the row's right edge, where the caller carries it further.

The drops cannot meet, since landings closer than 410 nm are refused and the stages keep other nets' Metal2 clear of the drops below the gate wire. The stages draw no Metal3. Each track piece is at least 720 nm long and each drop at least 720 nm including its via pads, for the Mn.d area rule of Metal2 and Metal3.

``block_row(name, block, connections, rails, exits=())`` wires the ports of a cell with its own tap rows, the sensor's ring, in the same way. Each connected port needs a landing, or Metal3 that the block already runs to its right edge, which the row passes through as its net's exit. Such a port is refused where its net is not among ``exits`` or is on a landing as well. A drop that comes within Mn.b of the block's Metal2 without touching it is refused. A shape that a drop touches is taken to be on the drop's net, which LVS confirms.

Transmission gate
-----------------

``transmission_gate(name, device_library, wn_nm, wp_nm, l_nm, fingers)`` draws an NMOS and a PMOS in parallel between A and B. From bottom to top the cell holds the substrate tap row, the NMOS gate bar with its contact row, the NMOS, the A bus, the PMOS, the PMOS gate bar and the well tap row. The PCell's pads alternate source and drain. Sources go to the A bus on Metal1. Each drain pad takes a Via1 to a Metal2 bar along the NMOS drains, with Metal2 drops from the PMOS drains. The bulk terminals are ports of their own because the test mux does not tie them to the signal rails.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - A
     - Metal1
     - sources of both devices
   * - B
     - Metal2
     - drains of both devices
   * - EN
     - Metal1
     - NMOS gate
   * - ENB
     - Metal1
     - PMOS gate
   * - VNW
     - Metal1
     - the PMOS's n-well, through an n+ tap row
   * - VSUB
     - Metal1
     - the substrate, through a p+ tap row

The B bar runs over the NMOS source pads and the PMOS drain drops cross the A bus, which adds capacitance between A and B. It was not measured apart from the cell's total wiring.

Guard ring
----------

``guard_ring(name, box, kind, p_net="VSUB", n_net="VGUARD", contents=None)`` draws a closed ring round ``box``, which must bound everything the caller draws inside on every layer, wells and implants included. Kind ``p`` is a p+ substrate ring, kind ``n`` an n-well ring with an n+ tap, and kind ``both`` puts the p+ ring inside and the n-well ring outside. ``guarded(name, inner_cell, kind, ...)`` places a cell inside a ring round its bounding box and keeps its ports.

A caller that draws its own contents gives them as ``contents``, a cell or a list of cells in the box's coordinates, and a box that does not hold them is refused. A box given without ``contents`` is drawn as it stands, so a box too small for what the caller places inside puts the ring on those shapes (an expected failure in the unit tests).

.. list-table::
   :header-rows: 1

   * - Layer
     - Drawn
   * - Activ
     - a closed frame 300 nm wide (Cnt.a with Cnt.c on each side)
   * - Cont
     - 160 nm contacts on the frame's centre line at a 340 nm pitch on all four sides, one in each corner, so every gap is Cnt.b
   * - Metal1
     - the same frame as Activ, enclosing every contact by 70 nm
   * - pSD
     - p ring only, the Activ frame grown by pSD.c1 on both edges
   * - NWell
     - n ring only, the Activ frame grown by NW.e on both edges
   * - Port
     - a pin and label on the bottom side's Metal1, named by ``p_net`` or ``n_net``
   * - TEXT (63/0)
     - the box as one rectangle, with the label ``guard_ring p=NET n=NET`` (the rings drawn) at its centre, which the guard-ring check reads as the marked region

The frame is stretched outward so that its centre line is a whole number of contact pitches on both axes. The p ring's Activ keeps 340 nm from the box (pSD.c1 with the largest of pSD.b, pSD.d and pSD.j). The n ring's Activ keeps 2040 nm from the box (NW.e with NW.b1), because the box may hold a well on another net. In a ``both`` ring the n ring sits at whichever is further of 2040 nm from the box and 480 nm (NW.e with NW.f) outside the p ring.

A port that taps the substrate is marked as such by the generator that draws it. These are the NMOS row's VSS, the transmission gate's VSUB, the ring's VSS and the p ring's own port. In ``guarded`` the p ring's net may be that of an inner substrate port of the same name, since both reach the substrate. Any other inner port on a ring's net is refused, names compared without case, so that no signal or well is tied to a ring.

Dummy-flanked device row
------------------------

``device_row(name, device_library, kind, w_nm, l_nm, fingers, count)`` places ``count`` equal devices with one dummy of the same size at each end, all on one device pitch of one gate slot more than the device's fingers, so that every active device sees the same neighbours. The pitch grows by further slots only where two diffusions would come within Act.b. Each active device has a source bar on Metal1 below it, a drain bar above it and above that a poly strap joining its fingers under a Metal1 gate bar. Each dummy is one Metal1 block from the rail to the top of its gate bar, so its gate, source and drain sit on the rail that holds it off. A tap row along the whole row makes that rail the bulk.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - G1, S1, D1 to Gn, Sn, Dn
     - Metal1
     - gate, source and drain of each active device, numbered from the left
   * - VSS
     - Metal1
     - NMOS row: rail, dummies and substrate tap
   * - VDD
     - Metal1
     - PMOS row: rail, dummies and well tap

Test cells
----------

``maads/test_cells.toml`` lists the cells that sign-off judges for the library, at the corners of the size range. ``make layouts`` draws them into ``build/gds/`` and ``netlist/generate.py`` writes their schematics from the same table into ``build/netlist/``, apart from the layout code. It checks each size, count and name with the layout's own checks, so that it writes no schematic for a cell that the layout refuses. The committed schematics in ``netlist/test_cells/`` must equal the built ones (sign-off's rebuilt check). After a change to the table, run ``build/venv/bin/python netlist/generate.py --out netlist/test_cells`` and add the cell to ``[library]`` in the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Kind
     - Cells
     - Sizes
   * - ring
     - 8
     - Wn, Wp 150 and 1000 nm, L 130 and 1000 nm, two inverters
   * - transmission gate
     - 16
     - Wn, Wp 150 and 1000 nm, L 130 and 1000 nm, 1 and 4 fingers
   * - transmission gate in a ``both`` ring
     - 2
     - the smallest and the largest transmission gate
   * - device row
     - 18
     - NMOS and PMOS, W 150 and 1000 nm, L 130 and 1000 nm, 1 and 4 fingers, four devices, and one row of one device and one of eight
   * - device row in a ring
     - 4
     - one ``p``, one ``n`` and two ``both`` rings
   * - NOR2, NOR3, clocked inverter and transmission pair
     - 8 each
     - Wn, Wp 150 and 1000 nm, L 130 and 1000 nm
   * - single NMOS
     - 4
     - Wn = Wp 150 and 1000 nm, L 130 and 1000 nm
   * - single NMOS with a tied gate
     - 2
     - the smallest and the largest
   * - static toggle stage
     - 8
     - Wn, Wp 150 and 1000 nm, L 130 and 1000 nm
   * - stacked inverter
     - 12
     - Wn, Wp 150 and 1000 nm, Ln and Lp 130 and 130, 130 and 1000, and 1000 and 1000 nm
   * - stacked ring
     - 12
     - the sizes of the stacked inverters, three stages

Each gate cell is a gate row of one gate with every pin on a port of its own name and the rails VDD and VSS. The toggle cell is a gate row of the sensor's toggle stage (document Sensor design, section Prescaler), eight gates in 16 columns with their nets routed. A single NMOS cell keeps VDD, its well tap, as a port although no device sits in the well.

A ring drawn alone holds no device, and sign-off's LVS refuses a schematic with no device, so each kind of ring is signed off round a device row or a transmission gate. The schematics list each dummy with all four terminals on its rail. ``ring_ktd`` and ``ring_op`` keep their hand-written schematics in ``netlist/``.
