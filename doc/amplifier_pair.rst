Amplifier pair
==============

``amplifier_pair`` contains the two inverter amplifiers of the comparator with their loads, headers and bias branch. Each half is a CMOS inverter (``xa_n``, ``xa_p``) whose PMOS source is the node ``hdr_a`` under its own PMOS header ``xa_h``. Its load is a diode-connected inverter on the node ``ld_a``, a stack of four NMOS (``xa_ln1`` to ``xa_ln4``) to vss and one PMOS (``xa_lp``) to vdd, and a res_xhigh_po in two segments (``xa_rl1``, ``xa_rl2``) joins ``ld_a`` to the output ``out_a``. The header gates share the node ``bias``, which a diode-connected PMOS sets from a res_xhigh_po resistor to vss. The cell holds no ideal element.

The gain of each half at its trip point is A = gm / (g_load + gds), where g_load is the conductance of the diode-connected load in series with its resistor. Where the header saturates, at the hot and fast corners, it takes most of the amplifier PMOS out of the signal path and gm falls. The loads' own gm grows fastest at those corners too, and the resistor caps g_load near 1 / R there, so A falls much less. Over the 25 corners A spans 15.6 to 22.9 on the extracted cell in the sign-off run below, a ratio of 1.47, where the cell before this one spanned 9.9 to 23.8 (2.40).

The four budget rows of the cell are its share of the block's budgets in "Offset-cancelled comparator on SKY130 at 1.2 V", sections "Bias" and "Budgets". The gain row of 8.5 is a floor for the cell alone. It does not hold the block's term 2 A C1 / (C1 + Cin) of at least 14, because Cin with its Miller part is comparable to C1, so the search holds that term on its own. The effective gm of at least 110 uS settles the phi1 node at the slow corners. The 125 uA are the 120 uA of the two amplifiers with their loads and the 5 uA of the bias branch, and the 25 mV shift is the swing-asymmetry term of the common-mode budget. The search that chose the sizes held each of them, and every budget term of the block, with 5 % margin (``doc/sizing_engine.rst``).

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

``wharf size`` wrote ``targets/comparator_1v2.sizes.toml`` in its run on commit 0b5ac6e (seed 20261225, 304 evaluations to screen each topology and 1520 for the chosen one), and the netlist ``cells/amplifier_pair.spice`` and the layout are generated from it (``make netlists layouts``). The file's ``[search]`` table records that run. The search also chose C1 of 0.739 pF and C2 of 0.426 pF, which ``benches/conditions.spice`` now holds for every deck.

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
     - 0.35
     - 8
   * - amplifier PMOS
     - pfet_01v8_lvt
     - 144
     - 0.4
     - 18
   * - load NMOS, each of 4 in series
     - nfet_01v8_lvt
     - 1.5
     - 1.0
     - 1
   * - load PMOS
     - pfet_01v8_lvt
     - 11
     - 0.7
     - 1
   * - load resistor
     - res_xhigh_po
     - 1.41
     - 28.92
     - 2 segments
   * - header
     - pfet_01v8_lvt
     - 56
     - 0.9
     - 14
   * - bias PMOS
     - pfet_01v8_lvt
     - 2.0
     - 1.0
     - 1
   * - bias resistor
     - res_xhigh_po
     - 0.35
     - 115.32
     - 3 segments

The netlist writer gives every MOS its source and drain area and perimeter from the stripes that the floorplan draws, each stripe shared equally by the schematic fingers beside it. Schematic simulations therefore carry the junction capacitance of the layout, but not its wiring. The schematic also lists the dummy fingers that touch a node (``xa_p_d1`` and ``xa_p_d2`` on hdr_a, ``xa_ln1_d1`` and ``xa_lp_d1`` on ld_a, ``xbias_p_d1`` on bias, and their copies in half b). Each is an off transistor from the node to vss or vdd, one finger of its neighbour's width and length.

The load NMOS is a stack of four short devices rather than one long one, so that its area (6 um2) sets its mismatch, while the stack's conductance stays that of a device four times as long. The load PMOS is a single 11/0.7 um device, whose 7.7 um2 keeps the PMOS share of the gain difference small.

Choosing the topology
---------------------

``wharf size`` screened the eight topologies that the sizes file allows with 304 evaluations each and then searched the best one that the layout draws (``doc/sizing_engine.rst``, section "The search"). The screening of the run that wrote the committed sizes, on commit 0b5ac6e, gave the figures below, each at its screening's best point over the 25 corners, with the 5 % margin of the search inside every limit. The cost is the gain ratio plus 100 times the shortfalls and their squares, so a cost near the ratio means that every term was met.

.. list-table::
   :header-rows: 1

   * - header
     - load resistor
     - loads on
     - gain ratio
     - cost
     - terms missed
     - largest miss
   * - each half
     - none
     - vdd
     - 2.470
     - 1338
     - 9
     - current 199.4 uA at ff_125_1v3_rc_low
   * - each half
     - none
     - header
     - 4.112
     - 3139
     - 8
     - A of 4.2 at sf_m40_1v1
   * - each half
     - series
     - vdd
     - 1.478
     - 17.3
     - 3
     - current 130.7 uA at ff_125_1v3_rc_low
   * - each half
     - series
     - header
     - 2.452
     - 7760
     - 7
     - shift -75.8 mV at fs_m40_1v1
   * - shared
     - none
     - vdd
     - 2.295
     - 2880
     - 4
     - shift 50.0 mV at sf_125_1v3
   * - shared
     - none
     - header
     - 1.114
     - 1844
     - 8
     - shift -29.8 mV at fs_125_1v3
   * - shared
     - series
     - vdd
     - 1.390
     - 136.8
     - 5
     - 2A C1 / (C1 + Cin) of 12.9 at sf_125_1v1
   * - shared
     - series
     - header
     - 1.667
     - 8884
     - 6
     - shift 95.0 mV at sf_125_1v3

Loads on the header swing far from symmetric at the hot corners, as the plan's second DC check found, and so do loads without a resistor under a shared header. A load resistor flattens A in both header topologies. The screening left the header for each half with its load resistor closest to every term, with three small misses, so the search took it. The shared header with load resistors reached a lower ratio in its screening, but missed the plan's own figure 2 A C1 / (C1 + Cin) of 14 at sf_125_1v1 and the current at ff_125_1v3_rc_low. A screening of 304 evaluations does not prove that a topology can't meet every term. A longer search of the shared header alone (1515 evaluations, run with a scratch script on an uncommitted working tree over commit d37d6ef, before the memory error was held with its wider margin, and not kept) met every term then held with a ratio of 1.46, so the shared header remains a candidate for a later resize.

Layout
------

The module ``wharf.cells.amplifier_pair`` draws the cell with the project's own primitives, in three steps (place, route and pins). Half a is drawn once, in the cell ``amplifier_pair_half`` left of the vertical axis at x = 0, and placed a second time mirrored about the axis as half b. Its devices, tracks, vias and trunks are therefore mirror images of half b's for any sizes that the sizes file gives.

Each half has three rows. From the bottom up they are the NMOS row (load next to the axis, then the amplifier NMOS), the PMOS row in the n-well (load next to the axis, then the amplifier PMOS) and the header. An amplifier and its load share a row but not a diffusion island, because their fingers differ in width and length (8 um by 0.35 um against 1.5 um by 1 um for the NMOS). A stacked load is one island whose consecutive gates are the devices of the stack, with its supply end outward and every gate tied to the load node. The inner diffusions of a stack of single fingers are the stack's inner nodes and carry li1 only. Every island has a dummy finger at each end whose gate and outer stripe are on vss in the NMOS row and on vdd in the n-well. A dummy whose inner stripe is also on that supply is shorted. A dummy beside a node is an off transistor in the schematic, as the Sizes section lists.

Only the bias branch lies on the axis: the bias PMOS between the two headers, the resistor segments below the NMOS rows and the bias trunk on met3 along the axis. Each half's load resistor lies between the bias track and the NMOS row, next to the axis and mirrored in half b, and each of its ends rises in met1 to its own track (out_a and ld_a). A shared header, when the sizes choose one, lies on the axis in two halves beside the bias device. Each row has a zone of met2 tracks on its gate side and one on its source and drain side, one track per net. The gate straps of the amplifier reach the input track alone on the gate side, and the drains reach the output track on the other side, so no input strap crosses an output track. Each diode-connected load has its gate pad joined in met1 to its own drain stripe, so the output needs no track on the gate side. On the source and drain side the half's own nets (out, hdr) lie next to the row and the supplies outside them, so a supply track lies between the output and the bias track below the NMOS row. The output stripes carry met1 only over their last two contacts, at the end away from the gates, and li1 carries the current along the finger, because met1 along the whole stripe runs beside the gate poly. ``wharf.cells.amplifier_pair`` refuses a floorplan whose gate zone holds a track of the row's own stripes, so the order holds for any sizes.

The nets of a half that use more than one track meet on met3 trunks outside the n-tap ring, from the devices outward in, a vss shield, out and hdr. The input trunk runs only between the gate zones of the NMOS and PMOS rows, and the shield beside it is tied to the tap strap that it crosses. A p-tap guard ring surrounds the cell and an n-tap ring the n-well, with tap straps across the cell above the NMOS row and between the PMOS rows. vdd and vss are labelled on met1, and the inputs, the outputs and bias on met2, in the top cell. The bias resistor's inner nodes (r1, r2) and the load resistors' joints (rl1_a, rl1_b) are labelled on met1, so that the layout check and the extraction name them. The cell is 56.4 um by 48.3 um (2727 um2). The cell before this one was 57.2 um by 40.0 um (2283.5 um2) after the reroute, 53.7 um by 41.0 um before it and 55.0 um by 44.5 um before the redraw.

An XOR of the cell against its mirror about the axis finds shapes on met1, via and met2 only, all of them the bias branch's own wiring (the resistor's ends, the bias stub from the resistor to its track, and the bias PMOS's stripes, which are a source on one side and a drain on the other).

Layout check
------------

``wharf check-layout GDS CELL`` (``wharf/layout/check.py``) reads a GDS, flattens the cell and extracts its nets with KLayout, joined through every contact and via and named by their labels. Resistor bodies are left out of the poly wiring, so that a resistor does not join its two ends into one net. ``make check-layout`` runs it on every registered cell, and ``.ci/run`` runs that before the tests. The cell's module gives the rules:

.. list-table::
   :header-rows: 1

   * - rule
     - amplifier_pair
   * - ``AXIS``, the mirror axis
     - x = 0
   * - ``SHARED_NETS``, the nets drawn on the axis
     - vdd, vss, bias, hdr (a shared header) and r1 and up
   * - ``SHARED_BAND``, the half-width of the band about the axis where a shared net is excepted
     - 0.2 um, which holds the bias trunk and stops short of half a at 0.5 um
   * - ``ASYMMETRIES``, the known asymmetries, each with its nets, the shapes that anchor it and its reason
     - the bias resistor's heads (its ground strap to the p-tap ring, its joints and its bias via lie on one side, because it is a meander) and the bias PMOS on the axis (with one finger its source and drain stripes reach their tracks on opposite sides)
   * - ``SUPPLIES``, the supply of each channel's dummies
     - vss for n, vdd for p
   * - ``CROSSINGS``, the input and output nets that must not cross
     - in_* against out_* of the same half

.. list-table::
   :header-rows: 1

   * - finding
     - reported when
   * - mirror
     - a shape of any layer has no mirror image about the axis, once the shapes of shared nets inside the band and those of a known asymmetry that touch its anchor are set aside; labels are not shapes. A net that a short has merged with a half net is not shared, so the finding lies at the shape that makes the short, and a second finding names the empty place where its mirror image would be
   * - ring
     - a gate or resistor body of a diffusion island lies outside the holes of every p-tap ring, or a gate in the n-well outside those of every n-tap ring
   * - dummy
     - the outermost finger at either end of a diffusion island has its gate, or the diffusion outside it, on a net other than its channel's supply
   * - crossing
     - wiring of an input net (li1, met1, met2 or met3) overlaps wiring of an output net of the same half on another layer; a gate over its own diffusion is the device and is not compared

On the committed cell it finds nothing (``make check-layout`` on commit a2e6700). It XORs 18 layers, tests 11 islands and 7 resistor bodies for rings and 11 islands for end dummies, and compares 2 pairs of nets for crossings. Three planted faults in ``tests/faults/`` are ``[[fault]]`` entries of the sign-off configuration. ``signoff run`` applies each to a copy of the project, rebuilds the layout and runs ``make check-layout``, which must fail and print the words given. The findings below are those of the run on commit 59c2b06, on the cell before this one, where the ring check tested 2 resistor bodies.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - the layout check reports
   * - no_guard_ring
     - the p-tap ring is not drawn
     - all 11 islands and both resistor bodies outside a p-tap ring, the ground strap of the resistor as a mirror finding, and the 8 island ends of the NMOS row as dummies on an unnamed net, because with the ring gone vss carries no label
   * - no_end_dummies
     - the islands of the NMOS row have no end dummies
     - 8 island ends whose end finger's gate is on in_a, in_b, out_a or out_b
   * - wide_header
     - the header of half a is drawn 1 % wider (0.1 um on its 10 um fingers), its diffusion and poly stretched at the end away from the gate contacts, with psdm and lvtn covering the stretch
     - 18 mirror findings on diff, poly, psdm and lvtn, at the stretched shapes and at the empty places where their mirror images would be

The widened header passes DRC and LVS, which allows 1 % in size, in a copy of the working tree before commit e88b677 (``signoff run signoff/offset_comparator.toml --only drc`` and ``--only lvs``), so the layout check is the only check that sees it.

The check does not see everything:

- A one-sided shape that lies wholly inside the excepted outline of a known asymmetry on one of its nets (a via dropped on the resistor's ground strap, say) is hidden by the exception. Deleting the ground strap itself is not seen either, and LVS finds the open resistor.
- The XOR is geometric, so a symmetric shape on the wrong net passes (LVS finds those).
- A ring is tested by its shape only, not by its contacts, width or net. A gap in a tap strap across the cell is not seen by the ring check, because every island still lies inside a closed ring. A gap in one half is seen by the mirror check, but a gap centred on the axis is its own mirror image and no check of the project sees it.
- An end finger is taken as a dummy when its gate and outer stripe are on the supply, so a real device tied that way would pass.
- A crossing is an overlap on two layers. Input and output wiring that runs side by side on one layer is coupling, which only the extraction measures (see "Input and output wiring" below). A net that a short has merged with another is left out of the crossing rule, because the mirror check reports the short.
- Islands are taken to run along x.

Figures
-------

The bench ``benches/amplifier.sp`` finds the trip point of each half by a DC sweep with the output compared to the input, sweeping each half again with the other at its own trip point until neither moves by more than 2 uV. It then drives the two halves in opposite directions about their trip points, as phi2 does, at 1 mV and 18 mV either side. A is the slope over plus and minus 1 mV, and shift_mv is the mean of the outputs at plus and minus 18 mV less the output at the trip point. The output resistance comes from a test current of plus and minus 0.1 uA into the output, and gm is A divided by it. The supply current is taken with both halves at their trip points. Every node is tied to ground through 100 GOhm, because the inner nodes of the stacked load float where the sweep turns the load off, and ngspice then stepped gmin at most points of the sweep at the cold corners (a mismatch sample at ss_m40_1v1 took 25 s against 7.7 s, with the figures within 0.4 %, in hand runs of one sample's deck that the project does not keep).

The table below comes from ``signoff run signoff/offset_comparator.toml -j 4`` on commit a2e6700, before the bench tied its nodes to ground, on the netlist that Magic extracted from the layout. It lists the values that the bench printed at each corner, one for each half where the halves differ in the fourth digit. It is generated by ``study/amplifier/corner_table.py`` from that run's ``spec/values.csv``, which is committed as ``doc/runs/a2e6700.values.csv``.

.. include:: amplifier_pair_corners.rst

Every row is met at all 25 corners. A spans 15.62 (sf_125_1v1) to 22.92, a ratio of 1.47 against the solver's 1.44. The smallest margins are 84 % on A, 97 % on gm (216.7 uS at ss_m40_1v1_rc_high), 3.7 % on the current (120.4 uA at ff_125_1v3_rc_low) and 7.9 % on the shift (23.0 mV at sf_125_1v3). The search held 5 % on each against its own prediction, and the bench reads the current 2.4 % above the solver (117.5 uA) and the shift 0.6 mV above it (22.4 mV). The cell before this one, in the run on commit 59c2b06 (``doc/runs/59c2b06.values.csv``), had 17 % on A (9.91 at ff_125_1v3_rc_high), 11 % on gm, 13 % on the current and 59 % on the shift.

The extraction is of capacitance only (``parasitics = "c"``), so the wires add no resistance. signoff runs no antenna rules, and the cell has not been checked for antennas by any other means.

The cell before the resize
--------------------------

The sections below were written for the cell that the resize replaced (a header for each half, single-finger loads on vdd and vss without a resistor, the amplifier at 64/67.2 um and L = 0.7 um, C1 of 1 pF and C2 of 0.5 pF), and each names the commit of its runs. They have not been run again on the resized cell, except where ``.ci/run`` does so through the tests that they name.

Corner crossings
~~~~~~~~~~~~~~~~

The amplifier bench was run on the schematic at tt and at every crossing of the five process corners, -40 C and 125 C, 1.1 V and 1.3 V, with the resistors and capacitors both low and both high (41 corners, ``study/amplifier/crossings.md``, commit 250a046). Every row was met at every crossing. The least gain was 9.63 at sf, 125 C, 1.3 V with high resistors, the least gm 119 uS at sf, -40 C, 1.1 V with high resistors, the largest current 112.2 uA at fs, 125 C, 1.3 V with low resistors, and the shift stayed between -6.8 mV and 10.9 mV.

Gain prediction
~~~~~~~~~~~~~~~

The amplifier solver of ``wharf.inverter`` predicts the gain of each half from the device tables, with the header node solved together with the output, and ``tests/test_solver_comparison.py`` compares it with this bench at five corners on the schematic and on the extracted netlist (``doc/sizing_engine.rst``). The header node must be part of the solution. At tt the header is saturated, and the bare formula gm / (gm_load + gds) gave 15.3 where the bench measured 12.26, in the run on commit a752ee1 of a test that has since been replaced by that comparison.

Node capacitance
~~~~~~~~~~~~~~~~

The bench ``benches/node_cap.sp`` drives each node with an AC current at 1 GHz, with both halves at their trip points, and takes the capacitance from the imaginary part of the node's admittance. ``tests/test_node_cap.py`` runs it at tt on the schematic and on the extracted netlist and holds the two within 25 %. They are still far apart, so the test is a listed miss. The figures below are from ``signoff sim signoff/offset_comparator.toml node_cap --corner tt``, with and without ``--schematic``, on commit a752ee1 and, after the reroute, on commit 59c2b06.

.. list-table::
   :header-rows: 1

   * - node
     - schematic (fF)
     - extracted, a752ee1 (fF)
     - extracted, 59c2b06 (fF)
   * - out_a, out_b
     - 62.4
     - 101.4
     - 85.7
   * - hdr_a, hdr_b
     - 85.1
     - 108.6
     - 108.2

Before the redraw, on commit dbba596, out_a was 62.8 fF against 134.1 fF and hdr_a 93.6 fF against 169.8 fF (``signoff sim signoff/offset_comparator.toml node_cap --corner tt``, with and without ``--schematic``). Part of that gap was Magic giving each shorted dummy the whole diffusion of its net once more, and shorted dummies now sit on vdd and vss only. The rest is the wiring of the tracks and trunks, which no schematic holds. On out_a of commit a752ee1 it adds 7.9 fF to vdd, 11.6 fF to vss, 8.2 fF to hdr_a and 11.6 fF to in_a. These are the couplings of the next table less those of ``signoff sim signoff/offset_comparator.toml node_coupling --schematic --corner tt`` on the same commit.

Node coupling before and after the redraw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Between the halves, before the redraw, in_a to in_b was 7.1 fF, out_a to out_b 1.8 fF and hdr_a to hdr_b 5.9 fF, because the amplifier devices of both halves shared their rows. After it they are below 0.5 fF (hdr_a to hdr_b is 0.43 fF, through the shared bias net). The after columns agree to 0.01 fF, and ``tests/test_node_coupling.py`` holds every pair within 1 % (or 0.05 fF) on the extracted netlist. The redraw raised the coupling from in to out by 3.8 fF, to 11.6 fF of wiring on top of the devices' 101.3 fF. The reroute of the next section brings the wiring down to 4.95 fF.

On the schematic the same bench gives 101.3 fF from in_a to out_a at tt. The amplifier devices are the only path there, and the sum of their gate-to-drain transcapacitance and overlap from the operating point (``benches/amplifier_op.sp``) is 101.4 fF. Both figures are from the run of ``tests/test_node_coupling.py`` on commit a752ee1, which holds the two within 5 %.

Input and output wiring
~~~~~~~~~~~~~~~~~~~~~~~

In the mirrored layout of commit d373860 the input and output of each half ran on neighbouring met2 tracks, 0.2 um apart, on the gate side of both device rows, and every gate strap of the amplifier crossed the output track in met1. The extraction put 11.5 fF between in_a and out_a, and the Miller effect multiplies a coupling from input to output by 1 + A. The reroute of commit e19b343 (the Layout section above) moves every output track to the source and drain side, joins each load's gate at its own drain, keeps met1 off the output stripes beside the gates, and moves the trunks off the n-tap ring with a vss shield beside the input trunk.

The figures below come from ``signoff sim signoff/offset_comparator.toml node_coupling node_cap amplifier_input --corner tt,ss_m40_1v1,ff_125_1v3``, with ``--schematic`` for the schematic and without it for the extracted netlist, on commit d373860 (before) and on commit 59c2b06 (after), which draws the layout of e19b343. The schematic netlist is the same at both commits, and so are its figures. Couplings and node capacitances are those of half a at tt, and half b agrees with it to 0.01 fF at both commits.

.. list-table::
   :header-rows: 1

   * - quantity (fF)
     - schematic
     - extracted, before
     - extracted, after
   * - in to out
     - 101.31
     - 112.93
     - 106.26
   * - in to out, extracted less schematic
     -
     - 11.62
     - 4.95
   * - in
     - 356.2
     - 381.5
     - 375.8
   * - out
     - 61.7
     - 101.1
     - 85.1
   * - hdr
     - 84.0
     - 106.6
     - 106.1
   * - out to hdr
     - 0.0
     - 8.18
     - 5.76
   * - out to vdd
     - 23.8
     - 31.8
     - 26.9
   * - out to vss
     - 19.7
     - 31.4
     - 29.5

The wiring between input and output of each half falls from 11.62 fF to 4.95 fF, inside the aim of 6 fF. ``tests/test_node_coupling.py`` holds it at 5.2 fF or less in both halves at tt. ``signoff extract signoff/offset_comparator.toml amplifier_pair`` gives 11.46 fF between in_a and out_a before and 4.79 fF after. An intermediate layout of this change, with the tracks and trunks already moved but met1 still along the whole output stripes, gave 6.59 fF in the same extraction of the working tree (not committed), so about 1.8 fF of the gain came from the shorter met1 on the output stripes. The resistor's bias track no longer runs next to an output track, and its coupling to out_a falls from 1.61 fF to 0.09 fF in the same extractions. The crossing rule of the layout check, as of commit e88b677, finds 52 crossings of in over out on the layout of d373860 (48 met1 gate straps over out tracks and 4 met2 tracks under the out trunks) and none on that of e19b343.

The input capacitance at the trip point is ``cin_ff`` of ``benches/amplifier_input.sp``, Miller part included.

.. list-table::
   :header-rows: 1

   * - corner
     - schematic (fF)
     - extracted, before (fF)
     - before / schematic
     - extracted, after (fF)
     - after / schematic
   * - tt
     - 550.4
     - 715.0
     - 1.30
     - 627.2
     - 1.14
   * - ss_m40_1v1
     - 721.2
     - 1010.4
     - 1.40
     - 847.8
     - 1.18
   * - ff_125_1v3
     - 546.9
     - 692.3
     - 1.27
     - 616.3
     - 1.13

The extracted input capacitance now lies within 20 % of the schematic's at all three corners, against 27 % to 40 % before. Most of the 127 fF that remains at ss_m40_1v1 is the 4.95 fF of wiring multiplied by 1 + A, since (1 + 23.5) x 4.95 fF is 121 fF. The rest of the wiring on out (23 fF against the schematic at tt) is to vss, vdd and hdr, and ``tests/test_node_cap.py`` still fails on it.

Mismatch and seconds per run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Forty mismatch samples at ss_m40_1v1 on the schematic give a gain difference between the two halves of 8.06 % sigma at a mean A of 23.5 (``study/amplifier/sizing.rst``, commit 250a046). At vid = 20 mV the common-mode term delta A vid / 2 is then 19 mV at one sigma, against its budget of 10 mV in the whole block. This is listed in ``signoff/pending`` and in the design review table. A whole ``signoff sim`` call of the bench at tt on the extracted netlist takes 6.4 s, extraction included (same record).

The sizing attempts that led to these sizes are recorded in ``study/amplifier/sizing.rst``.
