Amplifier pair
==============

``amplifier_pair`` contains the two inverter amplifiers of the comparator with their loads, headers and bias branch. Each half is a CMOS inverter (``xa_n``, ``xa_p``) loaded by a diode-connected inverter (``xa_ln``, ``xa_lp``) whose sources are on vss and vdd. The amplifier's PMOS source is the node ``hdr_a`` under its own PMOS header ``xa_h``. The header gates share the node ``bias``, which a diode-connected PMOS sets from a res_xhigh_po resistor to vss. The cell holds no ideal element.

The gain of each half at its trip point is A = gm / (gm_load + gds). At the slow corners the header is in triode and both transistors of the inverter contribute to gm. At the fast and hot corners the header limits the current, which takes most of the amplifier PMOS out of the signal path, so the gain falls from 24 at ss, -40 C to 9.9 at ff, 125 C in the sign-off run below.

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

The load is not a scaled copy of the amplifier. Its P/N width ratio of 2.8 against the amplifier's 1.05, and its longer channels, set where the load's own trip point lies, and that centres the swing asymmetry over the corners.

Layout
------

The generator ``wharf.layout.amplifier_pair`` draws the cell with the project's own primitives. The amplifier NMOS of both halves share one row, interdigitated ABBA in units of two fingers around a shared drain. The amplifier PMOS row follows the same pattern, with the diffusion broken wherever the sources of ``hdr_a`` and ``hdr_b`` would meet. Every row has a dummy finger at each end. The loads and headers of half a are drawn once and placed again, mirrored about the vertical axis, for half b, and the bias PMOS sits between the headers. The resistor segments run below the NMOS row. A p-tap guard ring surrounds the cell and an n-tap ring the n-well. vdd and vss are labelled on met1 and the inputs and outputs on met2, in the top cell. The cell is 55.0 um by 44.5 um (2443 um2).

Figures
-------

The bench ``benches/amplifier.sp`` finds the trip point of each half by a DC sweep with the output compared to the input. It then steps the input to the trip point and 1 mV and 18 mV either side of it. A is the slope over plus and minus 1 mV, and shift_mv is the mean of the outputs at plus and minus 18 mV less the output at the trip point. The output resistance comes from a test current of plus and minus 0.1 uA into the output, and gm is A divided by it. The supply current is taken with both halves at their trip points.

The table below is the result of ``signoff run`` in ``.ci/run`` on commit a23d953, run on two cores of this machine, on the netlist that Magic extracted from the layout. It shows the value nearest to each limit at each corner, and it was written by ``study/amplifier/corner_table.py`` from that run's ``values.csv``.

.. list-table::
   :header-rows: 1

   * - corner
     - A
     - gm (uS)
     - current (uA)
     - shift (mV)
   * - tt
     - 12.26
     - 479.1
     - 44.01
     - 0.616
   * - tt_m40_1v1
     - 18.08
     - 247
     - 15.57
     - 1.325
   * - tt_m40_1v3
     - 12.83
     - 509.8
     - 39.71
     - 1.793
   * - tt_125_1v1
     - 11.28
     - 473
     - 55.02
     - -1.161
   * - tt_125_1v3
     - 10.84
     - 680
     - 83.34
     - -3.431
   * - ss_m40_1v1
     - 23.23
     - 128
     - 7.001
     - 0.0905
   * - ss_m40_1v3
     - 15.83
     - 380
     - 26.81
     - 10.3
   * - ss_125_1v1
     - 12.05
     - 388.5
     - 43.75
     - 5.631
   * - ss_125_1v3
     - 11.31
     - 578.6
     - 69.33
     - -1.121
   * - ff_m40_1v1
     - 14.17
     - 369
     - 26.64
     - -2.395
   * - ff_m40_1v3
     - 11.47
     - 649.2
     - 53.16
     - -6.249
   * - ff_125_1v1
     - 10.87
     - 566.9
     - 67.53
     - -4.226
   * - ff_125_1v3
     - 10.52
     - 790.6
     - 99.02
     - -4.399
   * - sf_m40_1v1
     - 22.02
     - 122.3
     - 6.712
     - -3.586
   * - sf_m40_1v3
     - 14.09
     - 354.2
     - 25.22
     - 6.859
   * - sf_125_1v1
     - 10.6
     - 368
     - 41.44
     - 2.625
   * - sf_125_1v3
     - 10.25
     - 562.5
     - 67.03
     - -3.669
   * - fs_m40_1v1
     - 16.12
     - 400.6
     - 28.8
     - -2.211
   * - fs_m40_1v3
     - 13.08
     - 681.3
     - 56.14
     - -3.806
   * - fs_125_1v1
     - 12.3
     - 593.4
     - 71.18
     - -4.468
   * - fs_125_1v3
     - 11.63
     - 809
     - 102.1
     - -2.977
   * - ss_m40_1v1_rc_high
     - 22.71
     - 122.5
     - 6.717
     - 0.8595
   * - ss_m40_1v1_rc_low
     - 23.75
     - 133.9
     - 7.326
     - -0.694
   * - ff_125_1v3_rc_low
     - 11.29
     - 855
     - 108.7
     - -3.248
   * - ff_125_1v3_rc_high
     - 9.925
     - 741.2
     - 91.81
     - -5.167

Every row is met at all 25 corners. The smallest margins are 17 % on A (9.92 at ff_125_1v3_rc_high), 11 % on gm (122 uS at sf_m40_1v1), 13 % on the current (108.7 uA at ff_125_1v3_rc_low) and 59 % on the shift (10.3 mV at ss_m40_1v3).

Corner crossings
----------------

``study/amplifier/crossings.py`` runs the bench on the schematic at every crossing of the five process corners, -40 C and 125 C, 1.1 V and 1.3 V, with the resistors and capacitors both low and both high (40 runs, on commit a23d953). Every row was met at every crossing. The least gain was 9.63 at sf, 125 C, 1.3 V with high resistors, the least gm 119 uS at sf, -40 C, 1.1 V with high resistors, the largest current 112.2 uA at fs, 125 C, 1.3 V with low resistors, and the shift stayed between -6.8 mV and 10.9 mV.

Gain prediction
---------------

``tests/test_amplifier_gain.py`` runs the bench at tt on the schematic and compares its gain with the gain solved from the operating point of the same netlist (``benches/amplifier_op.sp``). The solution in ``wharf.prediction`` takes gm, gds and gmbs of all five devices of a half and solves the output and header nodes together. At tt the header is saturated, so the bare formula gm / (gm_load + gds) gives 15.3 where the bench measures 12.26. With the header node included, the prediction is 12.23, a ratio of 1.003 (commit a23d953), and the test fails outside 0.9 to 1.1.

Mismatch
--------

A 40-sample run of the amplifier bench at ss_m40_1v1 on the schematic (``signoff sim signoff/offset_comparator.toml amplifier --schematic --corner ss_m40_1v1 --samples 40``, outside sign-off, read by ``study/amplifier/halves_mismatch.py``) on commit a23d953 gave a gain difference between the two halves of 8.0 % sigma at a mean A of 23.4. At vid = 20 mV the common-mode term delta A vid / 2 is then 19 mV at one sigma, against its budget of 10 mV in the whole block. This is listed in ``signoff/pending`` and in the design review table. All four rows held in every sample at that corner.

Sizing
------

The sizes were found with ``study/amplifier/sweep.py``, which writes the netlist of a size variant and runs the bench at all 25 corners, and ``study/amplifier/search.py``, a random search around a chosen region. These attempts came before the committed sizes, each run on the schematic at the 25 corners with ``sweep.py`` unless another run is named:

1. The plan's check sizes (amplifier 12/24 um at L = 0.35 um, load 0.42/0.84 um at L = 0.35 um, header 20/1 um, 50 um resistor) gave A from 5.0 to 10.9, which misses the gain row at 22 corners. At L = 0.35 um the amplifier's own gds sets most of the output conductance, so the gain falls wherever the intrinsic gain falls.
2. Longer loads (L = 0.5 um to 0.8 um) raised the least A to 8.3 but moved the shift to -70 mV at the cold corners, where A rose to 16. A load PMOS on the header node instead of vdd gave A above 11 but shifts of -84 mV to -200 mV at every corner, because the saturated header then feeds the output from a fixed current.
3. An amplifier at L = 0.7 um with loads at L = 1.0 um narrowed the gain spread, and a load P/N ratio of 2.5 centred the shift. With 56/80 um and a 54 um resistor every row was met, but the sign-off run of ``.ci/run`` on commit 2926441 left only 5.7 % margin on the current (117.9 uA on the extracted layout).
4. A search of 160 variants around that point (seed 2) gave the committed sizes, rounded, with at least 11 % margin on every row in the sign-off run above.

The gain still spreads from 9.9 to 24 over the corners, because the header removes the amplifier PMOS from the signal path only where it limits the current.

Seconds per run
---------------

``study/amplifier/bench_seconds.py`` ran the bench five times at tt on the extracted netlist from ``signoff extract`` (commit a23d953), one ngspice thread each, with other work running on the machine. The median was 4.2 s and the largest 4.3 s a run, model loading included. In the CI run above, on two cores, the spec check, which runs the bench at the 25 corners, took 54 s of the sign-off run's wall time.
