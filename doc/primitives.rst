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
   * - Inverters in a ring
     - an even whole number, 2 or more
   * - Cell, port and net names
     - ASCII letters, digits and underscores, starting with a letter or underscore

A width or length off the 10 nm grid is refused because the PCells then draw a finger with no contacts. A boolean, a string or a float is refused as a size, a finger count or an inverter count. A device that the library passed to a generator does not hold is refused with its name, since ``build_library`` must be given every size first. A name of any other form is refused because GDS, LVS and SPICE do not all read it alike. ``Cell`` applies the same rule to every cell and port it makes.

Ring stages and ring
--------------------

``ring(name, device_library, wn_nm, wp_nm, l_nm, inverters, supply="VRING")`` draws a NAND2 with Enable followed by the inverters, each stage a column with the NMOS over a substrate tap row and the PMOS under a well tap row. The forward chain runs on Metal1 at the gate contacts and the loop returns on Metal2 along the ground rail. ``supply`` names the VRING port. It is refused where it is ENABLE, OUT or VSS in any case of letters, since SPICE reads names without case.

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
   * - VRING
     - Metal1
     - ring supply and n-well tap
   * - VSS
     - Metal1
     - ground and substrate tap

A short gate cannot hold its contact within Cnt.d, so the gate contact sits on a poly head and moves towards the source until its Metal1 pad keeps M1.b from the drain strap. Where one device is narrower than 300 nm and the other is not, the PCells put the two gates 30 nm apart, and the column offsets both devices so that each stays inside the column.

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

A ring drawn alone holds no device, and sign-off's LVS refuses a schematic with no device, so each kind of ring is signed off round a device row or a transmission gate. The schematics list each dummy with all four terminals on its rail. ``ring_ktd`` keeps its hand-written schematic in ``netlist/``.
