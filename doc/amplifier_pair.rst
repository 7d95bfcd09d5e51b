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

The netlist writer gives every MOS its source and drain area and perimeter from the stripes that the floorplan draws, each stripe shared equally by the fingers beside it and the dummies' diffusion given to the finger next to them. Schematic simulations therefore carry the junction capacitance of the layout, but not its wiring.

The load is not a scaled copy of the amplifier. Its P/N width ratio of 2.8 against the amplifier's 1.05, and its longer channels, set where the load's own trip point lies, and that centres the swing asymmetry over the corners.

Layout
------

The module ``wharf.cells.amplifier_pair`` draws the cell, in three steps (place, route and pins), with the project's own primitives. The amplifier NMOS of both halves share one row, interdigitated ABBA in units of two fingers around a shared drain. The amplifier PMOS row follows the same pattern, with the diffusion broken wherever the sources of ``hdr_a`` and ``hdr_b`` would meet. Every row has a dummy finger at each end. The loads and headers of half a are drawn once and placed again, mirrored about the vertical axis, for half b, and the bias PMOS sits between the headers. The resistor segments run below the NMOS row. A p-tap guard ring surrounds the cell and an n-tap ring the n-well. vdd and vss are labelled on met1 and the inputs and outputs on met2, in the top cell. The cell is 55.0 um by 44.5 um (2443 um2).

The two halves are not yet mirror images. Both PMOS end dummies sit on hdr_a, and the wiring of the halves runs at different heights to opposite trunks. The layout is redrawn as mirrored halves next.

Figures
-------

The bench ``benches/amplifier.sp`` finds the trip point of each half by a DC sweep with the output compared to the input. It then steps the input to the trip point and 1 mV and 18 mV either side of it. A is the slope over plus and minus 1 mV, and shift_mv is the mean of the outputs at plus and minus 18 mV less the output at the trip point. The output resistance comes from a test current of plus and minus 0.1 uA into the output, and gm is A divided by it. The supply current is taken with both halves at their trip points.

The table below comes from ``signoff run`` in ``.ci/run`` on commit 866e5cf, with four ngspice runs at once, on the netlist that Magic extracted from the layout. It lists the values that the bench printed at each corner, one for each half where the halves differ in the fourth digit. It is generated by ``study/amplifier/corner_table.py`` from that run's ``spec/values.csv``, which is committed as ``doc/runs/866e5cf.values.csv``.

.. include:: amplifier_pair_corners.rst

Every row is met at all 25 corners. The smallest margins are 17 % on A (9.92 at ff_125_1v3_rc_high), 11 % on gm (122 uS at sf_m40_1v1), 13 % on the current (108.7 uA at ff_125_1v3_rc_low) and 59 % on the shift (10.3 mV at ss_m40_1v3).

The extraction is of capacitance only (``parasitics = "c"``), so the wires add no resistance. signoff runs no antenna rules, and the cell has not been checked for antennas by any other means.

Corner crossings
----------------

The amplifier bench was run on the schematic at tt and at every crossing of the five process corners, -40 C and 125 C, 1.1 V and 1.3 V, with the resistors and capacitors both low and both high (41 corners, ``study/amplifier/crossings.md``, commit 250a046). Every row was met at every crossing. The least gain was 9.63 at sf, 125 C, 1.3 V with high resistors, the least gm 119 uS at sf, -40 C, 1.1 V with high resistors, the largest current 112.2 uA at fs, 125 C, 1.3 V with low resistors, and the shift stayed between -6.8 mV and 10.9 mV.

Gain prediction
---------------

``tests/test_amplifier_gain.py`` takes the bench gain and the operating point of half a (``benches/amplifier_op.sp``) from one ``signoff sim`` run at tt on the schematic, and compares the gain with the one that ``wharf.prediction`` solves from the operating point. The solution takes gm, gds and gmbs of all five devices of a half and solves the output and header nodes together. At tt the header is saturated, so the bare formula gm / (gm_load + gds) gives 15.3 where the bench measures 12.26. With the header node included the prediction is 12.23, a ratio of 1.003 in the test's run on commit 866e5cf, and the test fails outside 0.9 to 1.1.

Node capacitance
----------------

The bench ``benches/node_cap.sp`` drives each node with an AC current at 1 GHz, with both halves at their trip points, and takes the capacitance from the imaginary part of the node's admittance. ``tests/test_node_cap.py`` runs it at tt on the schematic and on the extracted netlist and holds the two within 25 %. On commit 866e5cf they are far apart, so the test is a listed miss.

.. list-table::
   :header-rows: 1

   * - node
     - schematic (fF)
     - extracted (fF)
     - extracted, shorted dummies without junctions (fF)
   * - out_a
     - 62.8
     - 134.1
     - 109.6
   * - out_b
     - 62.8
     - 133.4
     - 108.6
   * - hdr_a
     - 93.6
     - 169.8
     - 136.7
   * - hdr_b
     - 88.7
     - 122.7
     - 123.0

Two things make up the difference. Magic gives each shorted dummy the whole diffusion of its net once more, so out_a (with the two load dummies) and hdr_a (with both PMOS end dummies) carry their junctions twice. The last column is a one-off run of the same bench on a copy of the extracted netlist of commit 394bb1f (the same layout) in which the shorted dummies have no source or drain area, and it removes 25 fF from out_a and 33 fF from hdr_a. The rest, about 45 fF on out_a and 35 fF to 43 fF on the header nodes, is wiring (out_a carries 13.6 fF to vss, 10.7 fF to hdr_a and 7.6 fF to in_a), which no schematic holds. Before the netlists carried junctions, the schematic gave 46.0 fF on out_a and 71.2 fF on hdr_a (commit 250a046). The redrawn layout ties the dummies to a supply, which removes the first part.

Mismatch and seconds per run
----------------------------

Forty mismatch samples at ss_m40_1v1 on the schematic give a gain difference between the two halves of 8.06 % sigma at a mean A of 23.5 (``study/amplifier/sizing.rst``, commit 250a046). At vid = 20 mV the common-mode term delta A vid / 2 is then 19 mV at one sigma, against its budget of 10 mV in the whole block. This is listed in ``signoff/pending`` and in the design review table. A whole ``signoff sim`` call of the bench at tt on the extracted netlist takes 6.4 s, extraction included (same record).

The sizing attempts that led to these sizes are recorded in ``study/amplifier/sizing.rst``.
