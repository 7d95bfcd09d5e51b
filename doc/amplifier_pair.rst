Amplifier pair
==============

``amplifier_pair`` contains the two inverter amplifiers of the comparator with their loads, headers and bias branch. Each half is a CMOS inverter (``xa_n``, ``xa_p``) loaded by a diode-connected inverter (``xa_ln``, ``xa_lp``) whose sources are on vss and vdd. The amplifier's PMOS source is the node ``hdr_a`` under its own PMOS header ``xa_h``. The header gates share the node ``bias``, which a diode-connected PMOS sets from a res_xhigh_po resistor to vss. The cell holds no ideal element.

The gain of each half at its trip point is A = gm / (gm_load + gds). At -40 C with 1.1 V the header is in triode where the NMOS is slow (ss and sf), and both transistors of the inverter contribute to gm. It is close to the edge of saturation at tt at -40 C with 1.1 V, and saturated at every other corner, ss at 125 C included, where it limits the current and takes most of the amplifier PMOS out of the signal path. The gain therefore falls from 23.8 at ss, -40 C to 9.9 at ff, 125 C in the sign-off run below. The regions are read from the header's gm and gds in the operating point at all 25 corners on the schematic (``signoff sim signoff/offset_comparator.toml amplifier_op --schematic`` on commit 394bb1f), where gds exceeds gm only at ss and sf at -40 C with 1.1 V (99 uS to 139 uS against 41 uS to 44 uS) and is 83 uS against 93 uS at tt at -40 C with 1.1 V.

The four budget rows of the cell are its share of the block's budgets in "Offset-cancelled comparator on SKY130 at 1.2 V", sections "Bias" and "Budgets". A of at least 8.5 keeps 2 A C1 / (C1 + Cin) at 14 or more with C1 near 1 pF. The effective gm of at least 110 uS settles the phi1 node at the slow corners. The 125 uA are the 120 uA of the two amplifiers with their loads and the 5 uA of the bias branch, and the 25 mV shift is the swing-asymmetry term of the common-mode budget.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - in_a, in_b
     - amplifier inputs
   * - out_a, out_b
     - amplifier outputs
   * - vdd, vss
     - supply

Sizes
-----

The sizes are in ``targets/comparator_1v2.sizes.toml``, and the netlist ``cells/amplifier_pair.spice`` and the layout are generated from it (``make netlists layouts``).

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W (um)
     - L (um)
     - fingers
   * - amplifier NMOS
     - nfet_01v8_lvt
     - 64
     - 0.7
     - 8
   * - amplifier PMOS
     - pfet_01v8_lvt
     - 67.2
     - 0.7
     - 16
   * - load NMOS
     - nfet_01v8_lvt
     - 0.62
     - 1.14
     - 1
   * - load PMOS
     - pfet_01v8_lvt
     - 1.74
     - 0.9
     - 1
   * - header
     - pfet_01v8_lvt
     - 40
     - 1.0
     - 4
   * - bias PMOS
     - pfet_01v8_lvt
     - 2.0
     - 1.0
     - 1
   * - bias resistor
     - res_xhigh_po
     - 0.35
     - 62
     - 2 segments

The netlist writer gives every MOS its source and drain area and perimeter from the stripes that the floorplan draws, each stripe shared equally by the schematic fingers beside it. Schematic simulations therefore carry the junction capacitance of the layout, but not its wiring. The schematic also lists the dummy fingers that touch a node (``xa_p_d1`` and ``xa_p_d2`` on hdr_a, ``xa_ln_d1`` and ``xa_lp_d1`` on out_a, ``xbias_p_d1`` on bias, and their copies in half b). Each is an off transistor from the node to vss or vdd, one finger of its neighbour's width and length.

The load is not a scaled copy of the amplifier. Its P/N width ratio of 2.8 against the amplifier's 1.05, and its longer channels, set where the load's own trip point lies, and that centres the swing asymmetry over the corners.

Layout
------

The module ``wharf.cells.amplifier_pair`` draws the cell with the project's own primitives, in three steps (place, route and pins). Half a is drawn once, in the cell ``amplifier_pair_half`` left of the vertical axis at x = 0, and placed a second time mirrored about the axis as half b. Its devices, tracks, vias and trunks are therefore mirror images of half b's for any sizes that the sizes file gives.

Each half has three rows. From the bottom up they are the NMOS row (load next to the axis, then the amplifier NMOS), the PMOS row in the n-well (load next to the axis, then the amplifier PMOS) and the header. An amplifier and its load share a row but not a diffusion island, because their fingers differ in width and length (8 um by 0.7 um against 0.62 um by 1.14 um for the NMOS). Every island has a dummy finger at each end whose gate and outer stripe are on vss in the NMOS row and on vdd in the n-well. A dummy whose inner stripe is also on that supply is shorted. A dummy beside a node is an off transistor in the schematic, as the Sizes section lists.

Only the bias branch lies on the axis: the bias PMOS between the two headers, the resistor segments below the NMOS rows and the bias trunk on met3 along the axis. The met2 tracks of each row run on both sides of the row, one per net, and the nets of a half that use more than one track meet on met3 trunks at the half's outer edge. A p-tap guard ring surrounds the cell and an n-tap ring the n-well, with tap straps across the cell above the NMOS row and between the PMOS rows. vdd and vss are labelled on met1, and the inputs, the outputs and bias on met2, in the top cell. The resistor's inner node r1 is labelled on met1, so that the layout check can name it. The cell is 53.7 um by 41.0 um (2201 um2), against 55.0 um by 44.5 um (2443 um2) before the redraw.

An XOR of the cell against its mirror about the axis finds shapes on met1, via and met2 only, all of them the bias branch's own wiring (the resistor's ends, the bias stub from the resistor to its track, and the bias PMOS's stripes, which are a source on one side and a drain on the other).

Layout check
------------

``wharf check-layout GDS CELL`` (``wharf/layout/check.py``) reads a GDS, flattens the cell and extracts its nets with KLayout, joined through every contact and via and named by their labels. Resistor bodies are left out of the poly wiring, so that a resistor does not join its two ends into one net. The cell's module gives the rules: the axis (``AXIS``), the shared nets drawn on the axis (``SHARED_NETS``, here vdd, vss, bias and r1 and up) and the supply of each channel's dummies (``SUPPLIES``). ``make check-layout`` runs it on every registered cell, and ``.ci/run`` runs that before the tests.

.. list-table::
   :header-rows: 1

   * - finding
     - reported when
   * - mirror
     - a shape of any layer has no mirror image about the axis, after the shapes of the shared nets and their mirror images are removed; labels are not shapes
   * - ring
     - a gate or resistor body of a diffusion island lies outside the holes of every p-tap ring, or a gate in the n-well outside those of every n-tap ring
   * - dummy
     - the outermost finger at either end of a diffusion island has its gate, or the diffusion outside it, on a net other than its channel's supply

On the committed cell it finds nothing, in the layout check stage of ``.ci/run`` on commit a752ee1. It XORs 18 layers and tests 11 islands and 2 resistor bodies for rings and 11 islands for end dummies. Two planted faults in ``tests/faults/`` are ``[[fault]]`` entries of the sign-off configuration. ``signoff run`` applies each to a copy of the project, rebuilds the layout and runs ``make check-layout``, which must fail and print the words given. The findings below are those of the same run.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - the layout check reports
   * - no_guard_ring
     - the p-tap ring is not drawn
     - all 11 islands and both resistor bodies outside a p-tap ring, and the ground strap of the resistor as a mirror finding, because with the ring gone its net carries no vss label
   * - no_end_dummies
     - the islands of the NMOS row have no end dummies
     - 8 island ends whose end finger's gate is on in_a, in_b, out_a or out_b

The check does not see everything. A fault that lies inside a shared net's shapes, or inside their mirror image on the same layer, is hidden by the exception, and an unlabelled net can't be excepted at all. The XOR is geometric, so a symmetric shape on the wrong net passes (LVS finds those). A ring is tested by its shape only, not by its contacts, width or net. An end finger is taken as a dummy when its gate and outer stripe are on the supply, so a real device tied that way would pass. Islands are taken to run along x.

Figures
-------

The bench ``benches/amplifier.sp`` finds the trip point of each half by a DC sweep with the output compared to the input. It then steps the input to the trip point and 1 mV and 18 mV either side of it. A is the slope over plus and minus 1 mV, and shift_mv is the mean of the outputs at plus and minus 18 mV less the output at the trip point. The output resistance comes from a test current of plus and minus 0.1 uA into the output, and gm is A divided by it. The supply current is taken with both halves at their trip points.

The table below comes from ``signoff run`` in ``.ci/run`` on commit a752ee1, pinned to two cores (two ngspice runs at once), on the netlist that Magic extracted from the layout. It lists the values that the bench printed at each corner, one for each half where the halves differ in the fourth digit. It is generated by ``study/amplifier/corner_table.py`` from that run's ``spec/values.csv``, which is committed as ``doc/runs/a752ee1.values.csv``.

.. include:: amplifier_pair_corners.rst

Every row is met at all 25 corners. The smallest margins are 17 % on A (9.91 at ff_125_1v3_rc_high), 11 % on gm (122 uS at sf_m40_1v1), 13 % on the current (108.5 uA at ff_125_1v3_rc_low) and 59 % on the shift (10.3 mV at ss_m40_1v3). Before the redraw, on commit 866e5cf, they were 9.92, 122 uS, 108.7 uA and 10.3 mV.

The extraction is of capacitance only (``parasitics = "c"``), so the wires add no resistance. signoff runs no antenna rules, and the cell has not been checked for antennas by any other means.

Corner crossings
----------------

The amplifier bench was run on the schematic at tt and at every crossing of the five process corners, -40 C and 125 C, 1.1 V and 1.3 V, with the resistors and capacitors both low and both high (41 corners, ``study/amplifier/crossings.md``, commit 250a046). Every row was met at every crossing. The least gain was 9.63 at sf, 125 C, 1.3 V with high resistors, the least gm 119 uS at sf, -40 C, 1.1 V with high resistors, the largest current 112.2 uA at fs, 125 C, 1.3 V with low resistors, and the shift stayed between -6.8 mV and 10.9 mV.

Gain prediction
---------------

``tests/test_amplifier_gain.py`` takes the bench gain and the operating point of half a (``benches/amplifier_op.sp``) from one ``signoff sim`` run at tt on the schematic, and compares the gain with the one that ``wharf.prediction`` solves from the operating point. The solution takes gm, gds and gmbs of all five devices of a half and solves the output and header nodes together. At tt the header is saturated, so the bare formula gm / (gm_load + gds) gives 15.3 where the bench measures 12.26. With the header node included the prediction is 12.23, a ratio of 1.003 in the test's run on commit a752ee1, and the test fails outside 0.9 to 1.1.

Node capacitance
----------------

The bench ``benches/node_cap.sp`` drives each node with an AC current at 1 GHz, with both halves at their trip points, and takes the capacitance from the imaginary part of the node's admittance. ``tests/test_node_cap.py`` runs it at tt on the schematic and on the extracted netlist and holds the two within 25 %. They are still far apart, so the test is a listed miss. The figures below are from the test's run on commit a752ee1.

.. list-table::
   :header-rows: 1

   * - node
     - schematic (fF)
     - extracted (fF)
   * - out_a, out_b
     - 62.4
     - 101.4
   * - hdr_a, hdr_b
     - 85.1
     - 108.6

Before the redraw, on commit dbba596, out_a was 62.8 fF against 134.1 fF and hdr_a 93.6 fF against 169.8 fF (``signoff sim signoff/offset_comparator.toml node_cap --corner tt``, with and without ``--schematic``). Part of that gap was Magic giving each shorted dummy the whole diffusion of its net once more, and shorted dummies now sit on vdd and vss only. The rest is the wiring of the tracks and trunks, which no schematic holds. On out_a of commit a752ee1 it adds 7.9 fF to vdd, 11.6 fF to vss, 8.2 fF to hdr_a and 11.6 fF to in_a. These are the couplings of the next table less those of ``signoff sim signoff/offset_comparator.toml node_coupling --schematic --corner tt`` on the same commit.

Node coupling before and after the redraw
-----------------------------------------

The bench ``benches/node_coupling.sp`` holds in, out and hdr of both halves at their operating points, through the input sources and through 1 F that is open at DC and a short at 1 GHz, and drives one node at a time with 1 V at 1 GHz. A node's capacitance is the imaginary part of the current it draws with every other node held, and a coupling is that of the current that reaches a held node or a supply. Both columns come from ``signoff sim signoff/offset_comparator.toml node_coupling --corner tt``, which extracts the layout as ``signoff run`` does. Before is the layout of commit dbba596 with this bench added, and after is commit a752ee1.

.. list-table::
   :header-rows: 1

   * - quantity (fF)
     - before, a
     - before, b
     - before, a - b
     - after, a
     - after, b
     - after, a - b
   * - in
     - 386.5
     - 387.4
     - -0.8
     - 381.5
     - 381.5
     - 0.0
   * - out
     - 133.8
     - 133.2
     - +0.6
     - 101.1
     - 101.1
     - 0.0
   * - hdr
     - 168.3
     - 121.3
     - +47.0
     - 106.6
     - 106.6
     - 0.0
   * - in to out
     - 109.1
     - 109.7
     - -0.6
     - 112.9
     - 112.9
     - 0.0
   * - in to hdr
     - 39.8
     - 38.9
     - +0.9
     - 38.8
     - 38.8
     - 0.0
   * - out to hdr
     - 10.9
     - 10.8
     - 0.0
     - 8.2
     - 8.2
     - 0.0
   * - out to vdd
     - 45.3
     - 49.0
     - -3.7
     - 31.8
     - 31.7
     - 0.0
   * - out to vss
     - 45.8
     - 44.3
     - +1.6
     - 31.4
     - 31.4
     - 0.0
   * - hdr to vdd
     - 115.1
     - 65.9
     - +49.3
     - 63.6
     - 63.6
     - 0.0
   * - in to vss
     - 158.6
     - 158.8
     - -0.2
     - 158.1
     - 158.1
     - 0.0

Between the halves, before the redraw, in_a to in_b was 7.1 fF, out_a to out_b 1.8 fF and hdr_a to hdr_b 5.9 fF, because the amplifier devices of both halves shared their rows. After it they are below 0.5 fF (hdr_a to hdr_b is 0.43 fF, through the shared bias net). The after columns agree to 0.01 fF, and ``tests/test_node_coupling.py`` holds every pair within 1 % (or 0.05 fF) on the extracted netlist. The redraw raises the coupling from in to out by 3.8 fF, to 11.6 fF of wiring on top of the devices' 101.3 fF. Its tracks have not been reordered to bring that down.

On the schematic the same bench gives 101.3 fF from in_a to out_a at tt. The amplifier devices are the only path there, and the sum of their gate-to-drain transcapacitance and overlap from the operating point (``benches/amplifier_op.sp``) is 101.4 fF. Both figures are from the run of ``tests/test_node_coupling.py`` on commit a752ee1, which holds the two within 5 %.

Mismatch and seconds per run
----------------------------

Forty mismatch samples at ss_m40_1v1 on the schematic give a gain difference between the two halves of 8.06 % sigma at a mean A of 23.5 (``study/amplifier/sizing.rst``, commit 250a046). At vid = 20 mV the common-mode term delta A vid / 2 is then 19 mV at one sigma, against its budget of 10 mV in the whole block. This is listed in ``signoff/pending`` and in the design review table. A whole ``signoff sim`` call of the bench at tt on the extracted netlist takes 6.4 s, extraction included (same record).

The sizing attempts that led to these sizes are recorded in ``study/amplifier/sizing.rst``.
