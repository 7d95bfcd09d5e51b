Amplifier pair
==============

``amplifier_pair`` contains the two inverter amplifiers of the comparator with their loads, headers and bias branch. Each half is a CMOS inverter (``xa_n``, ``xa_p``) loaded by a diode-connected inverter (``xa_ln``, ``xa_lp``) whose sources are on vss and vdd. The amplifier's PMOS source is the node ``hdr_a`` under its own PMOS header ``xa_h``. The header gates share the node ``bias``, which a diode-connected PMOS sets from a res_xhigh_po resistor to vss. The cell holds no ideal element.

The gain of each half at its trip point is A = gm / (gm_load + gds). At the slow corners the header is in triode and both transistors of the inverter contribute to gm. At the fast and hot corners the header limits the current, which takes the amplifier PMOS out of the signal path and halves gm, so the gain falls from 24 at ss, -40 C to 9.8 at ff, 125 C.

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
     - 56
     - 0.7
     - 8
   * - amplifier PMOS
     - pfet_01v8_lvt
     - 80
     - 0.7
     - 16
   * - load NMOS
     - nfet_01v8_lvt
     - 0.8
     - 1.0
     - 1
   * - load PMOS
     - pfet_01v8_lvt
     - 2.0
     - 1.0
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
     - 54
     - 2 segments

Layout
------

The generator ``wharf.layout.amplifier_pair`` draws the cell with the project's own primitives. The amplifier NMOS of both halves share one row, interdigitated ABBA in units of two fingers around a shared drain. The amplifier PMOS row follows the same pattern, with the diffusion broken wherever the sources of ``hdr_a`` and ``hdr_b`` would meet. Every row has a dummy finger at each end. The loads and headers of half a are drawn once and placed again, mirrored about the vertical axis, for half b, and the bias PMOS sits between the headers. The resistor segments run below the NMOS row. A p-tap guard ring surrounds the cell and an n-tap ring the n-well. vdd and vss are labelled on met1 and the inputs and outputs on met2, in the top cell. The cell is 55.6 um by 44.3 um (2458 um2).

Figures
-------

The bench ``benches/amplifier.sp`` finds the trip point of each half by a DC sweep with the output compared to the input. It then steps the input to the trip point and 1 mV and 18 mV either side of it. A is the slope over plus and minus 1 mV, and shift_mv is the mean of the outputs at plus and minus 18 mV less the output at the trip point. The output resistance comes from a test current of plus and minus 0.1 uA into the output, and gm is A divided by it. The supply current is taken with both halves at their trip points.

The table below is the result of ``signoff run`` in ``.ci/run`` on commit 2926441, on the netlist that Magic extracted from the layout, and it shows the value nearest to each limit at each corner. It was written by ``study/amplifier/corner_table.py`` from that run's ``values.csv``.

.. list-table::
   :header-rows: 1

   * - corner
     - A
     - gm (uS)
     - current (uA)
     - shift (mV)
   * - tt
     - 12.67
     - 511.4
     - 48
     - -10.22
   * - tt_m40_1v1
     - 19.11
     - 259.3
     - 16.35
     - -14.24
   * - tt_m40_1v3
     - 13.47
     - 546.2
     - 43.32
     - -10.9
   * - tt_125_1v1
     - 11.47
     - 502.4
     - 59.81
     - -8.852
   * - tt_125_1v3
     - 10.82
     - 713.3
     - 90.41
     - -9.287
   * - ss_m40_1v1
     - 23.61
     - 130.7
     - 7.186
     - -14.65
   * - ss_m40_1v3
     - 16.84
     - 406.9
     - 28.86
     - -7.58
   * - ss_125_1v1
     - 12.4
     - 415.6
     - 47.58
     - -4.675
   * - ss_125_1v3
     - 11.38
     - 611.4
     - 75.5
     - -8.334
   * - ff_m40_1v1
     - 15.02
     - 394.6
     - 28.67
     - -15.8
   * - ff_m40_1v3
     - 11.81
     - 688.5
     - 57.96
     - -14.92
   * - ff_125_1v1
     - 10.94
     - 598.1
     - 73.24
     - -10.56
   * - ff_125_1v3
     - 10.42
     - 823.7
     - 107
     - -9.347
   * - sf_m40_1v1
     - 22.59
     - 125.9
     - 6.924
     - -16.72
   * - sf_m40_1v3
     - 15.17
     - 380.2
     - 27.24
     - -8.144
   * - sf_125_1v1
     - 10.95
     - 392
     - 44.89
     - -4.783
   * - sf_125_1v3
     - 10.33
     - 592.1
     - 72.58
     - -9.214
   * - fs_m40_1v1
     - 16.83
     - 427.2
     - 30.9
     - -18.16
   * - fs_m40_1v3
     - 13.41
     - 725.8
     - 61.51
     - -15.22
   * - fs_125_1v1
     - 12.33
     - 628
     - 77.57
     - -12.82
   * - fs_125_1v3
     - 11.5
     - 845.7
     - 111
     - -9.303
   * - ss_m40_1v1_rc_high
     - 23.22
     - 125.6
     - 6.908
     - -13.81
   * - ss_m40_1v1_rc_low
     - 24.01
     - 136.2
     - 7.505
     - -15.51
   * - ff_125_1v3_rc_low
     - 11.17
     - 892.2
     - 117.9
     - -9.027
   * - ff_125_1v3_rc_high
     - 9.836
     - 771.2
     - 98.85
     - -9.496

Every row is met at all 25 corners. The smallest margins are 16 % on A (ff_125_1v3_rc_high), 14 % on gm (ss_m40_1v1_rc_high), 5.7 % on the current (ff_125_1v3_rc_low) and 27 % on the shift (fs_m40_1v1).

Corner crossings
----------------

``study/amplifier/crossings.py`` runs the bench on the schematic at every crossing of the five process corners, -40 C and 125 C, 1.1 V and 1.3 V, with the resistors and capacitors both low and both high (40 runs). Every row was met at every crossing. The current comes closest, with 122.3 uA at fs, 125 C, 1.3 V with low resistors, against 125 uA. The lowest gain was 9.70 at sf, 125 C, 1.3 V with high resistors, and the largest shift was -19.8 mV at fs, -40 C, 1.1 V with low resistors.

Gain prediction
---------------

``tests/test_amplifier_gain.py`` runs the bench at tt on the schematic and compares its gain with the gain solved from the operating point of the same netlist (``benches/amplifier_op.sp``). The solution in ``wharf.prediction`` takes gm, gds and gmbs of all five devices of a half and solves the output and header nodes together. At tt the header is saturated, so the bare formula gm / (gm_load + gds) gives 15.8 where the bench measures 12.7. With the header node included, the prediction is 12.65, a ratio of 1.001, and the test fails outside 0.9 to 1.1.

Mismatch
--------

A 40-sample run of the amplifier bench at ss_m40_1v1 on the schematic (``signoff sim ... --samples 40``, outside sign-off) gave a gain difference between the two halves of 6.8 % sigma, at a nominal A of 24. That is too much for the common-mode budget of the whole block, which is listed in ``signoff/pending`` and in the design review table.

Sizing
------

The sizes were found with ``study/amplifier/sweep.py``, which writes the netlist of a size variant and runs the bench at all 25 corners. Three starting points were tried before the committed sizes:

1. The plan's check sizes (amplifier 12/24 um at L = 0.35 um, load 0.42/0.84 um at L = 0.35 um, header 20/1 um, 50 um resistor) gave A from 5.0 to 10.9, which misses the gain row at 22 corners. At L = 0.35 um the amplifier's own gds sets most of the output conductance, so the gain falls wherever the intrinsic gain falls.
2. Longer loads (L = 0.5 um to 0.8 um) raised the least A to 8.3 but moved the shift to -70 mV at the cold corners, where A rose to 16. A load PMOS on the header node instead of vdd gave A above 11 but shifts of -84 mV to -200 mV at every corner, because the saturated header then feeds the output from a fixed current.
3. An amplifier at L = 0.7 um with 40/80 um and loads at L = 1.0 um narrowed the gain spread. A load P/N ratio of 2.5 centred the shift, and a wider amplifier NMOS (56 um) with a 54 um resistor brought the current under 125 uA.

Seconds per run
---------------

``study/amplifier/bench_seconds.py`` ran the bench five times at tt on the extracted netlist from ``signoff extract``, one ngspice thread each, on an 8-core machine with other work running. The median was 4.1 s and the largest 4.6 s a run, model loading included. The spec check of the CI run above, with its 25 corners, took 20 s of wall time on that machine.
