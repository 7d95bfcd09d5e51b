Sizing engine
=============

The sizing engine predicts the figures of the amplifier pair without a circuit simulation. Its first part, described here, has two pieces. ``wharf.devices`` holds tables of every device that the comparator uses, swept by ngspice with the kit's models, and ``wharf.inverter`` solves the pair at its trip point from those tables. The search over sizes (part 2) will call the solver for thousands of candidates at every corner.

Stock gm/ID tools look a device up at a fixed VDS under a current-source bias. A self-biased inverter sits at its own trip point instead, under a header that is in triode at the cold corners and saturated at the hot ones, so the solver finds the operating point of every device of both halves and the bias branch together.

Building the tables
-------------------

You build the tables with ``make tables`` (or ``wharf tables --jobs N``). They are written to ``build/devices/`` and never committed. A table is rebuilt only when its decks or the kit's model files change, because each table stores a fingerprint of both, so a second ``make tables`` only reports that every table is current. A missing, stale or garbled table is an error that names the table, and so is a point outside its grid.

.. list-table::
   :header-rows: 1

   * - table
     - what is swept
   * - nfet_01v8_lvt, pfet_01v8_lvt
     - L of 0.35 um to 2 um in 11 steps, finger width of 0.42 um to 11 um in 8 steps, VGS of 0 V to 1.95 V in 50 mV steps, VDS at 30 points of 0 V to 1.95 V (12.5 mV apart near zero), reverse VBS of 0 V to 0.6 V in 0.15 V steps
   * - nfet_03v3_nvt
     - as above with VGS from -0.8 V, and L of 0.5 um to 0.9 um, because the kit's native model covers only L = 0.5 um to 0.908 um
   * - noise
     - thermal and 1 Hz flicker drain noise of one 2.5 um finger at each L, VGS in 0.1 V steps, 10 VDS points, zero VBS
   * - res_xhigh_po
     - end and sheet resistance of each kit width, fitted to six lengths (linear within 1 %)
   * - mismatch
     - sigma VT and sigma of the current factor against 1/sqrt(WL), from 100 instances of each of six sizes in one ngspice run at tt, 27 C, seed 1

Each device table covers one process corner (tt, ss, ff, sf, fs) at one temperature (-40 C, 27 C, 125 C), which are the only ones that the specification's corners use. It holds ID, gm, gds, gmbs, the intrinsic capacitances (cgg, cgd, cgs, cdg, cdd, cds, cbg, cbd, cbs), the overlaps cgdo and cgso, and the junctions capbd and capbs of a finger with 0.29 um source and drain extensions. A device of several fingers is one finger of its finger width times the finger count.

The finger width is a table axis because the kit's models are binned in width. While the tables were laid out, a 10 um finger read from a 2 um table scaled by five came out 43 % low in current at VGS = 0.45 V against ngspice, in a scratch comparison whose run is not recorded. With the width axis the four devices that ``tests/test_devices.py`` reads off the grid agree with ngspice within 4 % in ID, gm, gds and gate capacitance (0.998 to 1.036 in ``.ci/run`` on commit e0a1414). Between grid points the tables are cubic in VGS on the logarithm of the currents, cubic in VDS and linear in VBS. Cubic interpolation is needed for the swing asymmetry, which is a difference of two outputs some 200 mV apart. A trial with linear interpolation predicted a shift of -2.7 mV at tt against 0.6 mV in ngspice. That trial was not kept, and its run is not recorded.

.. list-table:: Mismatch fits (``make tables`` in ``.ci/run`` on commit 00198b7)
   :header-rows: 1

   * - device
     - A_VT (mV um)
     - A of the current factor (% um)
   * - nfet_01v8_lvt
     - 5.59
     - 0.13
   * - pfet_01v8_lvt
     - 10.10
     - 0.67
   * - nfet_03v3_nvt
     - 11.90
     - 0.38

The kit's mismatch models vary only the threshold voltage, so the current-factor coefficients are what the extraction leaves after it takes the VT part out. ``tests/test_devices.py`` compares the fit at W/L = 2/0.5 um with 40 separate runs of one instance, one seed each. In the same run the 40 runs gave sigma VT of 6.19 mV (nfet) and 11.25 mV (pfet) against 5.59 mV and 10.10 mV from the fit.

The build time from nothing was measured with ``study/engine/table_build.py``, which builds every table into an empty folder with 2 workers and then with 8. It took 233 s with 2 workers (pinned to two cores while ``.ci/run`` used two others) and 90 s with 8 workers on an 8-core machine, both on commit 00198b7. The device-table stage of that commit's ``.ci/run``, pinned to two cores, took 227 s. One table is one ngspice run, but the time of each table in those runs is not recorded. In a later build from nothing on the same commit (``python study/engine/table_build.py --jobs 2``), pinned to two cores while other runs shared the machine, a table took 9.5 s to 15.9 s for nfet_03v3_nvt and 19.1 s to 31.6 s for nfet_01v8_lvt and pfet_01v8_lvt. That build took 498 s in all, 25 s of it for the resistor and mismatch fits.

Evaluating a cell
-----------------

``wharf amplifier --corner NAME [--c1 1p --c2 0.5p]`` solves the pair of ``targets/comparator_1v2.sizes.toml`` (``--sizes`` for another file) at one corner of the specification, named as there, and prints its figures as ``name = value`` lines. ``--corner all`` prints every corner with a progress line before each. A corner that the specification does not define, a sizes file with a missing or garbled field, a device outside its table and a solve that does not converge each stop the command with an error that names the file, field or corner, and a corner that fails is never printed as figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - trip_v
     - trip point, with each input shorted to its output as in phi1
   * - current_ua
     - supply current of both halves and the bias branch at the trip point
   * - gain
     - small-signal A of each half at its trip point, with the halves driven in opposite directions as in phi2
   * - gm_us
     - effective gm, A divided by the output resistance
   * - shift_mv
     - the swing asymmetry at plus and minus 18 mV about the trip points, which is the common-mode shift of the pair
   * - cin_ff
     - input capacitance of one half at 10 kHz in phi2, Miller part included, with the output loaded by C2 in series with a 20 fF latch input
   * - node_ff
     - capacitance of the shorted input and output node in phi1, C1 and C2 included
   * - tau_ns
     - node_ff divided by the node's conductance, for a differential disturbance
   * - gain_mismatch_pct
     - sigma of 200 (A_a - A_b) / (A_a + A_b), from the mismatch fits

The sizes file chooses the topology of "The first block and what it showed" in the plan:

.. list-table::
   :header-rows: 1

   * - field
     - values
   * - ``topology.header``
     - ``each_half`` (a header for each half) or ``shared`` (one header ``xh`` for both)
   * - ``topology.load_resistor``
     - ``none`` or ``series``, a res_xhigh_po sized by ``[load.resistor]`` between each output and its diode-connected load
   * - ``load.nmos.stack``, ``load.pmos.stack``
     - the number of equal devices in series in each load
   * - ``amplifier.nmos.l``, ``amplifier.pmos.l``
     - may differ

Only today's topology is drawn. ``wharf netlist`` writes the others without layout dummies, for studies such as ``study/amplifier/shared_header.sizes.toml``, and ``wharf layout`` refuses them.

How the solver works
--------------------

The solver writes Kirchhoff's current law at every node that is not a supply or a driven input and solves it by Newton's method, with the tables' gm, gds and gmbs as the Jacobian and steps of at most 0.1 V. The trip point is the solution with each input joined to its output. The gain, the output resistance and the input capacitance come from the conductance and capacitance matrices at that point, the capacitance matrix built from each device's charge derivatives with its overlaps and junctions. The shift is a second solve with the inputs at plus and minus 18 mV, started from the small-signal response. The gain mismatch is the root sum of squares of the change of the gain difference when each device of half a (a load stack as one device of its total area) moves by one sigma of VT and then of its current factor, multiplied by the square root of 2 for the independent half b.

Compared with ngspice
---------------------

Each ngspice figure comes from ``signoff sim`` on a schematic netlist: the committed cell, and the shared-header topology at the study sizes of the plan (amplifier as today, loads of 1.86/1.14 um and 7.83/0.9 um in series with a res_xhigh_po_1p41 of L = 12 um, one header of 68/1 um in 8 fingers, today's bias branch). The amplifier bench runs with ``--at diff=1``, which drives the two halves in opposite directions about their own trip points as phi2 does. With a header for each half both modes agree. On commit 00198b7, ``signoff sim signoff/offset_comparator.toml amplifier --schematic --corner tt`` gives a gain of 12.264 with one half held still and also 12.264 with ``--at diff=1``, and ``tests/test_amplifier_benches.py`` holds the gain and gm of the two modes within 1 % and the shift within 0.2 mV. Under the shared header they differ. On the same commit, with the study netlist written by ``make build/study/shared_header/amplifier_pair.spice``, ``signoff sim study/amplifier/shared_header.toml amplifier --schematic --corner tt`` gives a gain of 13.16 and a shift of -0.28 mV with one half held still, and 12.92 and -16.56 mV with ``--at diff=1``. The figures with ``--at diff=1`` are also those of the comparison run below. The input capacitance comes from ``benches/amplifier_input.sp`` (an AC analysis at 10 kHz with each output loaded by C2 in series with 20 fF), the phi1 node from ``benches/amplifier_phi1.sp`` (a charge injected differentially into the shorted nodes and the decay followed), and the gain difference from 40 mismatch samples of the amplifier bench at ss_m40_1v1.

``tests/test_solver_comparison.py`` fails when a ratio of prediction to ngspice lies outside 0.7 to 1.4, and lists the ratios outside 0.85 to 1.18 as misses. A shift under 2 mV in ngspice is a difference of two outputs hundreds of mV apart, so it is held to within 1 mV instead and its ratio is still listed when it is a miss. The tables below come from the comparison test in ``.ci/run`` on commit 00198b7, pinned to two cores. The test writes ``build/study/solver_comparison/*.csv``, which are committed as ``doc/runs/00198b7.solver_*.csv``, and ``study/engine/comparison_table.py`` generates the tables from them.

.. include:: sizing_engine_comparison.rst

Every ratio of the shared-header cell lies within 0.72 to 1.1, and every ratio of the committed cell within 0.7 to 1.4 except the shift at ss_m40_1v1, which is -0.38 mV in ngspice and -0.09 mV predicted. Its ratio of 0.22 is held to the 1 mV difference instead, as described above. The misses against 0.85 to 1.18 are listed here:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - figure
     - solver
     - ngspice
     - ratio
   * - committed
     - tt
     - shift_mv
     - 0.77
     - 0.61
     - 1.25
   * - committed
     - ss_m40_1v1
     - shift_mv
     - -0.09
     - -0.38
     - 0.22
   * - committed
     - sf_m40_1v1
     - shift_mv
     - -4.11
     - -4.86
     - 0.84
   * - committed
     - ss_m40_1v1
     - gain_mismatch_pct
     - 8.07
     - 6.10
     - 1.32
   * - shared header
     - sf_m40_1v1
     - shift_mv
     - -2.22
     - -3.07
     - 0.72

The shift misses are a fraction of a mV to 0.85 mV against a 25 mV budget. The shift is the second-order part of the transfer, and a current error under 1 % moves it by that much. The gain-difference sigma of 40 samples is itself uncertain by about 11 % (one sigma). The committed cell gave 8.06 % sigma in an earlier 40-sample run on commit 250a046 (``study/amplifier/sizing.rst``). Both runs used seeds 1 to 40, but the schematic of commit 00198b7 lists the dummy fingers, which the earlier one did not, so its devices are numbered differently and each seed falls on other devices. The earlier run also held one half still, where the comparison drives both with ``--at diff=1``. Part of this miss is therefore the draw. The solver's sensitivities are linear, and a load stack is taken as one device of its total area.

The stock method
----------------

``wharf.stock`` is the reference that the requirements name. It looks the same devices up in the same tables at VDS = VDD/2 and VBS = 0, with the header as an ideal current source of its current at VSD = VDD/2, the amplifier's VGS found by gm/ID lookup at that current, and the loads at VGS = VDS = VDD/2. It reports the trip point as VDD/2, the current as twice the header current plus the bias branch, gm as gm_n + gm_p and the input capacitance with the Miller part of its own gain. The stock columns of the committed-cell table above are its figures, and its ratio to ngspice is beside them.

The stock method goes wrong in three ways:

* The trip point is not VDD/2. The amplifier sits 0.07 V to 0.2 V lower (0.428 V to 0.483 V at the five corners), so every device is looked up at the wrong VGS and VDS.
* At the cold corners the header is in triode, so it is no current source. The stock current at ss_m40_1v1 is 3.0 times and its gm 3.6 times the ngspice figures, its gain 1.46 times, and its phi1 time constant 0.30 times. It would promise a settling margin that the circuit does not have. Its own lookup needs VGS_n + VSG_p of 1.18 V at ss_m40_1v1, above the 1.1 V supply (VGS_n of 0.524 V and VSG_p of 0.658 V, from the lookup below on commit 00198b7).
* Where the header saturates (tt and the hot corners) the current is 0.65 to 0.9 times the ngspice figure, the effective gm 1.09 to 1.44 times, and the input capacitance up to 1.17 times, because the amplifier PMOS is partly out of the signal path and the Miller gain differs.

You can repeat the lookup behind the 1.18 V with the project's Python (``.venv/bin/python``) from its root, once the tables are built:

.. code-block:: python

   from wharf import corners, sizes, stock

   table = sizes.load("targets/comparator_1v2.sizes.toml")
   corner = corners.named("ss_m40_1v1", "signoff/offset_comparator.limits.toml")
   current = stock.bias(table, corner).header_current
   for slot in ("amplifier.nmos", "amplifier.pmos"):
       print(slot, stock.carrying(table, slot, corner, current, corner.vdd / 2).vgs)

Speed
-----

``study/engine/speed.py`` times one solver evaluation of the cell at one corner and one ``signoff sim`` run of the amplifier bench at the same corner, one after the other in one run. On commit 00198b7, with the solver pinned to one core and the tables already read, one evaluation of every figure but the gain mismatch took 5.85 ms (median of 50), and the gain mismatch adds ten solves, 48 ms in all. One ``signoff sim`` run of the amplifier bench at tt on the schematic took 2.39 s (median of 5). The solver is therefore 409 times faster per candidate, which misses the goal of 1000. Nearly all of the 5.85 ms is numpy's overhead on arrays of 15 devices in the Newton steps of an evaluation. Part 2 can evaluate many candidates in one array to spread that overhead, and the figure stays a listed miss until a benchmark shows 1000.

Known limits
------------

* Between the kit's width bins the tables blend two bins, so a finger width just past a bin edge (4.2 um between the 4 um and 6 um points, across the 5 um edge) reads a mixture of both models.
* The table device has both source and drain as outer stripes, so a multi-finger device, whose inner stripes are shared, gets more junction capacitance than the netlist gives it. node_ff reads 1.1 % to 2.1 % high in the comparison run on commit 00198b7, but how much of that the junctions cause has not been measured.
* The solver does not include the schematic's dummy fingers.
* The kit's thermal noise at L = 1 um and VGS = VDS = 0.8 V gives gamma of 2.03, above the bound of 2 that a case of ``tests/test_devices.py`` assumed. The case is kept as a listed miss. At an off-grid point the table agrees with a direct .noise run within 12 % (same file, 0.95 thermal and 0.88 flicker in ``.ci/run`` on commit e0a1414).
