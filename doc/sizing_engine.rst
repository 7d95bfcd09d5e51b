Sizing engine
=============

The sizing engine predicts the figures of the amplifier pair without a circuit simulation. ``wharf.devices`` holds tables of every device that the comparator uses, swept by ngspice with the kit's models, and reads a device from them as it is drawn. ``wharf.inverter`` solves the pair at its trip point from those tables and adds the wiring of the cell's last extraction, so that its figures are those of the drawn cell that sign-off simulates. ``wharf.phases``, ``wharf.budget`` and ``wharf.memory`` turn the pair's figures into the block's, and ``wharf.sizing`` searches the sizes under every row, calling the solver for thousands of candidates at every corner.

Stock gm/ID tools look a device up at a fixed VDS under a current-source bias. A self-biased inverter sits at its own trip point instead, under a header that is in triode at the cold corners and saturated at the hot ones, so the solver finds the operating point of every device of both halves and the bias branch together.

Building the tables
-------------------

You build the tables with ``make tables`` (or ``wharf tables --jobs N``). They are written to ``build/devices/`` and never committed. A table is rebuilt only when its decks or the kit's model files change, because each table stores a fingerprint of both, so a second ``make tables`` only reports that every table is current. A missing, stale or garbled table is an error that names the table's file, and so is a point outside its grid.

.. list-table::
   :header-rows: 1

   * - table
     - what is swept
   * - nfet_01v8_lvt, pfet_01v8_lvt
     - L of 0.35 um to 2 um in 11 steps, finger width of 0.42 um to 11 um in 8 steps, VGS of 0 V to 1.95 V in 50 mV steps, VDS at 30 points of 0 V to 1.95 V (12.5 mV apart near zero), reverse VBS of 0 V to 0.9 V in 0.15 V steps
   * - nfet_03v3_nvt
     - as above with VGS from -0.8 V, and L of 0.5 um to 0.9 um, because the kit's native model covers only L = 0.5 um to 0.908 um
   * - noise
     - thermal and 1 Hz flicker drain noise of one 2.5 um finger at each L, VGS in 0.1 V steps, 10 VDS points, zero VBS
   * - res_xhigh_po
     - end and sheet resistance of each kit width, fitted to six lengths (linear within 1 %)

Each device table covers one process corner (tt, ss, ff, sf, fs) at one temperature (-40 C, 27 C, 125 C), which are the only ones that the specification's corners use. It holds ID, gm, gds, gmbs, the intrinsic capacitances (cgg, cgd, cgs, cdg, cdd, cds, cbg, cbd, cbs), the overlaps cgdo and cgso, and the junctions capbd and capbs of a finger with 0.29 um source and drain extensions. The body bias runs to 0.9 V because the header of a half drops up to 0.6 V at 1.3 V and 125 C, and the amplifier PMOS sees that drop as body bias.

Every table is swept twice in one ngspice run. The second pass raises the threshold magnitude of every finger by 5 mV through the BSIM4 instance parameter delvto, and the table keeps the slope of the logarithm of ID, gm, gds and gmbs by the threshold at every point. The run also writes each finger's own delvto, and the build fails unless it agrees with the value that ``wharf.devices.kit`` reads from the kit's model cards. The slopes are needed because a delvto shift is not a shift of VGS, since the model's mobility depends on the threshold too. In a direct ngspice run of a pfet_01v8_lvt of 4/0.35 um at VSG = VSD = 0.6 V, tt and 27 C, a scratch deck that the project does not keep, raising the threshold magnitude by 10 mV through delvto moved the current by 0.79 of what 10 mV less VSG did.

The finger width is a table axis because the kit's models are binned in width. While the tables were laid out, a 10 um finger read from a 2 um table scaled by five came out 43 % low in current at VGS = 0.45 V against ngspice, in a scratch comparison whose run is not recorded. Between grid points the tables are cubic in VGS on the logarithm of the currents, linear in VBS on the same logarithms, and cubic in VDS. Cubic interpolation is needed for the swing asymmetry, which is a difference of two outputs some 200 mV apart. A trial with linear interpolation predicted a shift of -2.7 mV at tt against 0.6 mV in ngspice. That trial was not kept, and its run is not recorded.

The device-table stage of ``.ci/run`` on commit 5e00ad8, pinned to two cores while other runs used the other cores, built all 45 tables and the resistor fits from nothing in 711 s, 708 s of it for the tables. The tables take 2.4 GB. The build times of ``study/engine/table_build.py`` that earlier versions of this guide gave were for tables of one pass and five body-bias points, and the benchmark has not been run on these.

Reading a device
----------------

``wharf.devices.lookup`` gives one lookup for each device kind, process and temperature, in the manner of pygmid's Lookup class. Its ``instance(W, L, fingers)`` reads a device of total width W in that many fingers, and the solver, the stock method and ``wharf device`` all read devices this way. The lookup blends the four neighbouring (L, finger width) blocks of the table in log L and log W, with currents and capacitances blended as logarithms, because both grow as a power of W and L and a straight blend between log-spaced points reads high. Where the neighbours of a capacitance differ in sign it is blended straight.

The kit's corner shift of the threshold depends on the instance's total width and area, and for nfet_03v3_nvt on 1/W at every corner, so a device of several fingers is not that many single fingers away from tt. ``wharf.devices.kit`` reads the delvto expression of each kind's subcircuit from the kit's model cards, with the process parameters that the decks use, and gives the instance's delvto and its spread under the kit's mismatch. The lookup takes the difference between the instance's delvto and that of the blended table finger as a rise of the threshold, and moves the logged currents along the slopes by it. ``tests/test_kit.py`` holds the reader to the delvto that ngspice prints for 15 instances of the three kinds at the five processes within 1e-7 V, and its spread to that of 400 instances sampled by ngspice within 0.9 to 1.1.

You can read one device with ``wharf device``. It prints the figures of the whole instance, and a PMOS takes VSG and VSD as positive numbers. ``--vbs`` is the reverse body bias as a positive number (VSB of an NMOS, VBS of a PMOS), and currents are magnitudes. On commit 5e00ad8 the review's first size reads as follows.

.. code-block:: text

   $ .venv/bin/wharf device pfet_01v8_lvt --corner ss --temp 125 --w 3.43 --l 1.155 --nf 7 --vgs 0.6 --vds 0.6
   id_ua = 4.28513
   gm_us = 29.5703
   gds_us = 0.60716
   cgg_ff = 18.0761

``tests/test_devices.py`` compares ``wharf device`` with a direct ngspice operating point of the same instance at 20 points drawn with seed 20261225, each at least a tenth of a grid step from every grid point in L, finger width, VGS, VDS and VBS (up to 0.5 V), and at the two sizes and corners where the review found the tables misread (pfet_01v8_lvt of 7 fingers of 0.49 um at L = 1.155 um, ss, 125 C, and nfet_01v8_lvt of 2 fingers of 0.56 um at fs, -40 C). ID and gm must agree within 5 %, gds within 8 % and the gate capacitance with overlaps within 5 %.

In ``.ci/run`` on commit 5e00ad8, 21 of the 22 points lie inside their bands. Over the 22 points ID lies within 0.943 to 1.035 of ngspice (median 1.000), gm within 0.953 to 1.028, gds within 0.923 to 1.041 and the gate capacitance within 0.963 to 1.005. At the review's two sizes ID is 0.995 and 1.035 of ngspice, where the review had read 21 % and 12 % low in runs that the project does not record. The one point outside, a listed miss, is a pfet_01v8_lvt of 14 fingers of 0.75 um at L = 1.03 um, ss, -40 C and VSG = 0.53 V, in weak inversion. It reads ID 0.943, gm 0.953 and gds 0.923 of ngspice. Its finger lies in the kit's width bin of 0.55 um to 1 um, which holds one table width (0.8 um), so it is blended with the 0.42 um table across the bin edge. Read at 0.8 um fingers the same device agrees within 0.5 %.

The kit bins each kind in length and width, and its parameters jump at a bin edge. The lookup therefore blends only between table points inside the bin that holds the device, reading the bin edges from the model cards, and extrapolates to the ends of the bin where needed. A bin that holds fewer than two table points is still blended across its edges, which is the cause of the miss above and of the 3.4 um load PMOS of ``study/amplifier/stacked_shift.md``.

Evaluating a cell
-----------------

``wharf amplifier --corner NAME [--c1 1p --c2 0.5p]`` solves the pair of ``targets/comparator_1v2.sizes.toml`` (``--sizes`` for another file) at one corner of the specification, named as there, and prints its figures as ``name = value`` lines. The figures are named as the benches print them. ``--corner all`` prints every corner with a progress line before each. A corner whose solve fails is printed on stderr with its reason, which names the corner, the solve and, for a point outside a table, the device, and the command goes on with the other corners and ends non-zero. A corner that the specification does not define, a sizes file with a missing, garbled, unknown or misplaced field and a missing table stop the command with an error that names the file, field or corner, and a corner that fails is never printed as figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - trip_v
     - trip point, with each input shorted to its output as in phi1
   * - supply_ua
     - supply current of both halves and the bias branch at the trip point
   * - gain
     - small-signal A of each half at its trip point, with the halves driven in opposite directions as in phi2
   * - gm_us
     - effective gm, A divided by the output resistance
   * - shift_mv
     - the swing asymmetry at plus and minus the bench's step about the trip points, which is the common-mode shift of the pair
   * - cin_ff
     - input capacitance of one half at the bench's frequency in phi2, Miller part included, with the output loaded by C2 in series with the latch input
   * - node_ff
     - capacitance of the shorted input and output node in phi1, C1 and C2 included
   * - tau_ns
     - node_ff divided by the node's conductance, for a differential disturbance
   * - gain_difference_pct.sigma
     - sigma of the amplifier bench's gain_difference_pct, 200 (A_a - A_b) / (A_a + A_b), under the kit's mismatch

The bench conditions that the solver shares with the decks (the swing step of 18 mV, the 10 kHz of the input capacitance, the 20 fF latch input, and C1 and C2 of 1 pF and 0.5 pF) are ``.param`` lines of ``benches/conditions.spice``. The decks include that file, and ``wharf.conditions`` reads it for the solver, so a condition is changed in one place.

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

The drawn cell
--------------

Sign-off simulates the extracted netlist, whose wiring adds to the capacitance of every node, so ``wharf amplifier`` predicts the drawn cell. It reads the wiring table ``cells/amplifier_pair.wiring.toml``, which holds each node's wiring capacitance to the supplies and each coupling between two nodes, and adds them to the devices' own capacitances. It also reads every finger of a drawn device as a device of its own, because the extraction lists each finger so, and at ss, sf and fs the kit shifts a finger's threshold by more than that of an instance of all its fingers. ``--schematic`` predicts the schematic instead.

``make wiring`` extracts the drawn cell with ``signoff extract`` and writes the table with ``python -m wharf.wiring``, from the capacitors of the extracted netlist only, so that device junctions and overlaps stay with the devices. The table is a generated file and says so. ``tests/test_wiring.py`` draws the layout, extracts it, writes the table again and fails when any entry differs from the committed one by more than 0.01 fF. ``tests/test_node_coupling.py`` compares the table's coupling from in_a to out_a with the wiring that the coupling bench measures (extracted less schematic) and holds them within 15 %. In ``.ci/run`` on commit 5e00ad8 the bench measured 106.26 fF less 101.31 fF, which is 4.95 fF, against 4.79 fF in the table. ``tests/test_inverter.py`` works out by hand the wiring's share of the input capacitance at tt, the ground part, the in-to-out coupling times 1 + A and the part to hdr_a and bias, and holds the solver to it within 2 % (76.5 fF in both in that run). The table belongs to the committed layout. For other sizes ``wharf amplifier`` cuts it down to their nodes and names on stderr the nodes whose wiring it leaves out, and the search draws, extracts and writes the table again in every round.

The committed table was written by ``python -m wharf.wiring`` from ``signoff extract`` of today's layout on commit 3d24f37, and ``tests/test_wiring.py`` finds it equal to a fresh extraction in every ``.ci/run``. It holds these wiring capacitances of half a. Half b's agree within 0.004 fF, and the vdd to vss capacitance of 141.8 fF is dropped because no figure sees it.

.. list-table::
   :header-rows: 1

   * - node or pair
     - wiring (fF)
   * - in_a to the supplies
     - 11.39
   * - out_a to the supplies
     - 12.79
   * - hdr_a to the supplies
     - 10.92
   * - bias to the supplies
     - 19.62
   * - hdr_a to out_a
     - 5.76
   * - in_a to out_a
     - 4.79
   * - hdr_a to in_a
     - 3.40
   * - bias to hdr_a
     - 2.28

How the solver works
--------------------

The solver writes Kirchhoff's current law at every node that is not a supply or a driven input and solves it by Newton's method, with the tables' gm, gds and gmbs as the Jacobian and steps of at most 0.1 V. Each resistor segment of the netlist is a resistor of its own, so the nodes between segments carry their wiring. The trip point is the solution with each input joined to its output. The gain, the output resistance and the input capacitance come from the conductance and capacitance matrices at that point, the capacitance matrix built from each device's charge derivatives with its overlaps and junctions, and the wiring table. The shift is a second solve with the inputs at plus and minus the swing step, started from the small-signal response.

The gain mismatch comes from the kit's own mismatch, which is a delvto of spread A / sqrt(W L) for each instance (5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt). The solver raises the threshold of each device of half a in turn by its spread, through the tables' slopes, and takes the root sum of squares of the changes of the gain difference, multiplied by the square root of 2 for the independent half b. A drawn device's fingers are independent instances, so its spread is that of one finger divided by the square root of the finger count.

Compared with ngspice
---------------------

Each ngspice figure comes from ``signoff sim`` on three netlists: the committed cell on the schematic and on the extracted netlist, and the shared-header topology at the study sizes of the plan on the schematic (amplifier as today, loads of 1.86/1.14 um and 7.83/0.9 um in series with a res_xhigh_po_1p41 of L = 12 um, one header of 68/1 um in 8 fingers, today's bias branch). The solver predicts the schematic for the schematic netlists and the drawn cell for the extracted one. The amplifier bench runs with ``--at diff=1``, which drives the two halves in opposite directions about their own trip points as phi2 does. The input capacitance comes from ``benches/amplifier_input.sp`` (an AC analysis with each output loaded by C2 in series with the latch input), the phi1 node from ``benches/amplifier_phi1.sp`` (a charge injected differentially into the shorted nodes and the decay followed), and the gain difference from mismatch samples of the amplifier bench: 200 at tt and 200 at ss_m40_1v1 for the committed cell and 40 at ss_m40_1v1 for the shared header. The extracted halves differ in the last digits, so each of their figures is the mean of the two.

``tests/test_solver_comparison.py`` fails when a ratio of prediction to ngspice lies outside 0.7 to 1.4, and lists the ratios outside 0.85 to 1.18 as misses. On the extracted netlist the input capacitance, the gain and node_ff, and at the two 200-sample corners the gain-difference sigma, fail outside 0.85 to 1.18. A shift under 2 mV in ngspice is a difference of two outputs hundreds of mV apart, so it is held to within 1 mV instead and its ratio is still listed when it is a miss. The tables below come from the comparison test in ``.ci/run`` on commit 5e00ad8, pinned to two cores. The test writes ``build/study/solver_comparison/*.csv``, which are committed as ``doc/runs/5e00ad8.solver_*.csv``, and ``study/engine/comparison_table.py`` generates the tables from them.

.. include:: sizing_engine_comparison.rst

The drawn-cell prediction gives 0.997 to 1.001 of the extracted netlist's input capacitance, 0.995 to 1.007 of its gain and 1.024 to 1.029 of its node_ff at the five corners. Without the wiring a prediction of the schematic reads 12 % to 15 % low there, because the extracted input capacitance is 1.13 to 1.18 times the schematic's (``doc/amplifier_pair.rst``, section "Input and output wiring"). node_ff reads high by 1 % to 2 % on the schematic as well (see "Known limits" below).

The gain-difference sigma is predicted as 2.63 % at tt against 3.00 % over 200 samples (0.876), 7.89 % at ss_m40_1v1 against 8.05 % (0.980), and 5.31 % for the shared header at ss_m40_1v1 against 4.94 % over 40 samples (1.076). A sigma from 200 samples is itself uncertain by about 5 % (one sigma), and one from 40 samples by about 11 %. The fitted coefficients that the solver used before gave 8.07 % at ss_m40_1v1 against 6.10 % over 40 samples (a ratio of 1.32, on commit 00198b7).

Every other ratio of the three netlists lies within 0.99 to 1.04, except the shift. The shared header's shift lies within 0.945 to 1.005, and the committed cell's misses are listed here:

.. list-table::
   :header-rows: 1

   * - netlist
     - corner
     - solver (mV)
     - ngspice (mV)
     - ratio
   * - committed, schematic
     - tt
     - 0.78
     - 0.61
     - 1.27
   * - committed, schematic
     - ss_m40_1v1
     - -0.19
     - -0.38
     - 0.49
   * - committed, extracted
     - tt
     - 0.78
     - 0.61
     - 1.27
   * - committed, extracted
     - ss_m40_1v1
     - 0.15
     - -0.05
     - -2.72

All four shifts are under 2 mV in ngspice and within 0.21 mV of it, against a 25 mV budget. The shift is the second-order part of the transfer, and a current error under 1 % moves it by that much.

Stacked loads at the cold corners
---------------------------------

A check in the review, whose runs the project does not record, found the shift of stacked short-L loads at ss_m40_1v1 about 3 mV off ngspice. ``tests/test_third_study.py`` solves the third study's sizes at all 25 corners, and compares the shift and gain of the third study and of a copy with every PMOS finger of its load and bias on a table width with ngspice at the ten cold corners with nominal passives. In ``.ci/run`` on commit 5e00ad8 the third study's shift lies within 1.12 mV of ngspice (ss_m40_1v1 within 0.02 mV), and the copy's within 0.34 mV. The stacked NMOS themselves are read within 0.8 %. The 3.4 um load PMOS, read 9 % low because its width bin holds one table width, is the one device of the third study left off its bin's table points, so it is the likely cause of the rest, although that was not run on its own. ``study/amplifier/stacked_shift.md`` gives every corner and the device readings.

The block's figures
-------------------

``wharf.phases`` derives the charge equations of the paper's two phases (Alvarez et al., Section II, equations 1 to 12) with sympy. Each half has its own gain, C1, C2 and input capacitance, which holds the Miller part as the solver's ``cin_ff`` does, and each output carries the latch input in phi2. Half a samples inm in phi1 and inp in phi2, so its output (vom) falls as vid rises, and half b drives vop the other way, as in the study bench. The solved expressions give 2A at the decision instant, vocm - vcm as a function of vid, and the input-referred offset of a source in series with the vop input of the latch. ``tests/test_phases.py`` shows that the trip points and vcm drop out of vop - vom, that equal halves give 2A = 2 A C1 / (C1 + Cin) C2 / (C2 + Cl), and that a gain difference gives the paper's equations 11 and 12.

The expressions assume settled phases. At the cold corners the output does not settle in phi2, because its node (the drains, the wiring and C2 in series with the latch input) charges through the amplifier's output resistance A / gm. ``wharf.budget`` therefore multiplies every phi2 swing by 1 - exp(-42 ns / tau), with tau from that resistance and the output node's own capacitance, which the solver now keeps as ``out_ff``. At ss_m40_1v1 this is 0.83 for the cell before the resize and 0.93 for the resized one.

``wharf.memory`` predicts the memory error as the study bench measures it. It takes the previous period's phi2 state of both halves from a DC solve, shares the charge of every node when the reset closes and the plates move, steps both shorted halves through the reset phase with the tables' large-signal currents (the header and load nodes solved at each step), lets the output store part of the residue on C2 in the early-reset gap, and carries the rest through phi2 to the decision. The tables give every finger its own source and drain, so a multi-finger device reads up to twice the junction capacitance of the netlist. ``wharf.memory`` evaluates each junction with the kit's diode parameters both ways and adds the difference. Against an ngspice operating point of the cell before the resize at ss_m40_1v1, in a scratch deck that the project does not keep, the corrected junctions agreed within 0.3 %. The solver itself does not yet carry that correction.

``wharf.budget`` gives every term of the specification's rows at one corner, with the budgets of "Offset-cancelled comparator on SKY130 at 1.2 V", section "Budgets". The parts that are not built yet (the switches, the latch, the clock buffers) are estimates, named as such in each term's note. ``wharf budget`` prints every term of each row at the corner where the row lies nearest its limit.

.. list-table::
   :header-rows: 1

   * - row
     - terms
     - source
   * - offset
     - latch offset / 2A, reset-switch injection and feedthrough mismatch, switch leakage, capacitor mismatch times the pedestal
     - estimates of the latch and switch sizes, the kit's threshold mismatch, the phase equations
   * - gain
     - 2A at the decision instant, 2 A C1 / (C1 + Cin), the C2 divider loss
     - the solver and the phase equations
   * - common_mode
     - the swing asymmetry, the gain mismatch at 3 sigma at vid = 20 mV, the reset pedestal left after the early reset gap, switch leakage
     - the solver's shift and gain-difference sigma, the phase equations, estimates
   * - noise
     - kT / (2 C1) raised by the input divider, the amplifier's thermal noise sampled in phi1 and integrated in phi2, kT / C2 through 2A, the latch noise / 2A
     - the device tables' noise at the trip point, a source in each half referred through 2A
   * - decision
     - the memory error after an opposite 20 mV period, the latch input at 2 mV
     - ``wharf.memory``, an estimate of the latch
   * - current
     - the amplifiers and the bias branch, the latch, switches, boosters and clock buffers
     - the solver, an estimate of 25 uA
   * - area
     - the capacitor arrays
     - C1 and C2 at the kit's 2 fF/um2 of cap_mim_m3_1 in 50 fF units with a dummy ring

The search
----------

``wharf size`` searches the amplifier pair under every topology of part 1 (a header for each half or one shared, a load resistor or none, the loads on vdd or on the header). Its variables are the length, finger width and finger count of the amplifier NMOS and PMOS and of the header, the length, finger width and stack count of each load, the lengths of the bias and load resistors, C1 and C2. MOS lengths and finger widths lie on the device tables' own grid, where no blend is needed, the amplifier at L of 1 um or less with fingers of 4 um or more, and stacks of up to eight devices. The bias PMOS stays at 2/1 um, because the header's width and the bias resistor set the current between them.

A candidate is solved at all 25 corners of the specification as the drawn cell, with the wiring table of the last extraction cut down to the candidate's nodes. Every corner must meet the amplifier pair's four rows and every budget term that has a budget of its own, each with 5 % margin inside its limit (15 % for the memory error, which the model reads up to 6 % low), and the noise and current rows' totals. The gain mismatch is solved at five corners at -40 C and 1.1 V (tt, ss, sf and fs, and ss with low passives), where the overdrive is least and A largest, and the largest sigma found so far is used at the other corners. The chosen sizes are assessed once more with the gain mismatch and the memory error solved at every corner. The memory error is worked out at ss_m40_1v1, sf_m40_1v1 and ss_m40_1v1_rc_high, where phi1 settles slowest, and at every corner for the chosen sizes. The cost of a candidate is the ratio of its largest to its least A over the corners, plus 100 times the sum over every corner and term of the shortfall and its square, so a small shortfall costs more than any ratio. A candidate that does not solve at a corner costs 10^6.

Each search gives 60 % of its count of evaluations to differential evolution (scipy, populations of four times the variables, from a fixed seed) and the rest to a pattern search on the grid from its best point. The known sizes of today's cell and of the plan's studies join the first population of their topology. ``wharf size`` first screens every topology with 304 evaluations, then searches the best one that the layout draws with 1520. It then draws the sizes, extracts them with ``signoff extract``, writes the wiring table again and solves Cin at tt with it. Where Cin moved by 2 % or more against the wiring that the search used, or the drawn cell misses a term that the search met, it searches again from the best sizes with the new table and half the evaluations, and draws again. The sizes file records the command, topology, seed, count of evaluations, rounds, Cin at tt of each round and the gain ratio before and after. ``wharf size`` also writes C1 and C2 into ``benches/conditions.spice``, which the decks include.

The search that wrote the committed sizes was ``wharf size --jobs 2`` on commit 0b5ac6e, pinned to two cores with ``taskset -c 0,1`` while other runs used the machine's other cores. It took 1895 s in all: 1101 s to screen the eight topologies (101 s to 197 s each), 778 s for the 1490 evaluations of the chosen topology's search, and one round of drawing and extraction, in which Cin at tt moved from 745.1 fF with the wiring of the cell before to 735.5 fF with the drawn cell's own (-1.3 %) and the drawn cell met every term that the search held. ``doc/amplifier_pair.rst``, section "Choosing the topology", gives the screening of every topology. The seed, the counts and the order of the work are fixed, and ``tests/test_sizing.py`` holds a short search to the same result on a second run, but the full command has not been run twice on one commit. The committed sizes join the first population of their topology and give the gain ratio before, so a run on a later commit starts from the sizes that this run wrote.

Gain spread
-----------

The solver's A of the drawn cell over the 25 corners spans a ratio of 2.432 for the cell before the resize and 1.441 for the resized one, as the sizes file records. In the sign-off run of ``doc/amplifier_pair.rst`` the extracted cell measures 15.62 to 22.92 (1.47) on commit a2e6700, where the cell before measured 9.91 to 23.75 (2.40) on commit a752ee1.

Budgets at the worst corner
---------------------------

``wharf budget`` on commit a2e6700 gives each row of the resized cell at the corner where it lies nearest its limit. The terms of parts that are not built yet are estimates, and each is named so in the command's output. Every row is met.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corner
     - total
     - largest terms
   * - offset (3 sigma)
     - 6 mV
     - sf_125_1v1
     - 0.91 mV
     - latch offset / 2A 0.30 mV sigma (estimate), reset injection mismatch 0.022 mV sigma
   * - gain
     - at least 12
     - sf_125_1v1
     - 15.64
     - 2 A C1 / (C1 + Cin) 16.39 against 14, C2 divider loss 4.48 % against 5 %
   * - common_mode
     - 50 mV
     - sf_m40_1v1
     - 32.9 mV
     - swing asymmetry 19.3 mV against 25, gain mismatch at 3 sigma 8.76 mV against 10, reset pedestal 4.81 mV against 8 (estimate)
   * - noise
     - 300 uV
     - fs_125_1v3
     - 251.5 uV
     - amplifier 202 uV against 150, kT / (2 C1) through the divider 147 uV, latch 28 uV (estimate)
   * - decision
     - no error
     - ss_m40_1v1_rc_high
     - met
     - memory error 0.123 mV against 0.2
   * - current
     - 200 uA
     - ff_125_1v3_rc_low
     - 142.5 uA
     - amplifiers and bias 117.5 uA against 125, the rest 25 uA (estimate)
   * - area (stretch)
     - 20000 um2
     - tt
     - 2763 um2
     - capacitor arrays only

The amplifier's noise term exceeds its own budget of 150 uV at the hot corners, because C1 fell to 0.739 pF and the divider raises every input-referred term, but the row's total keeps 16 % margin. The search holds the noise row by its total, not term by term. The same command on the cell before the resize (commit b1e2730) left the gain row unmet at 11.88 (ff_125_1v3_rc_high), the gain mismatch term at 28.7 mV against 10 mV (sf_m40_1v1) and the memory error at 0.485 mV against 0.2 mV (ss_m40_1v1_rc_high).

Compared with the study bench
-----------------------------

``tests/test_phase_comparison.py`` runs the study bench (``study/frontend/frontend.md``) on the extracted cell at five corners and compares each figure with the engine's prediction of the drawn cell. It fails when a ratio lies outside 0.7 to 1.4. The offset is that of a planted 10 mV latch offset, compared with the source over the predicted 2A, and the common-mode shift is the part of vocm - vcm odd in vid that a C1 made 20 % larger adds, compared with the phase equations' term. A memory error under 0.02 mV on the bench is held to stay under 0.02 mV in the prediction, never compared as a ratio. The table comes from that test on commit a47bf95.

.. list-table::
   :header-rows: 1

   * - corner
     - 2A, predicted / bench
     - offset (mV)
     - common-mode shift (mV)
     - memory error (mV)
   * - tt
     - 18.13 / 18.17 (0.998)
     - -0.552 / -0.551 (1.002)
     - -4.11 / -4.08 (1.009)
     - both under 0.02
   * - ss_m40_1v1
     - 18.99 / 19.98 (0.951)
     - -0.527 / -0.501 (1.052)
     - -4.41 / -3.64 (1.210)
     - 0.081 / 0.084 (0.967)
   * - sf_m40_1v1
     - 18.35 / 19.18 (0.957)
     - -0.545 / -0.521 (1.045)
     - -4.22 / -3.56 (1.184)
     - 0.094 / 0.096 (0.976)
   * - ff_125_1v3
     - 17.93 / 18.06 (0.993)
     - -0.558 / -0.554 (1.007)
     - -4.57 / -4.40 (1.040)
     - both under 0.02
   * - fs_125_1v1
     - 15.77 / 15.96 (0.989)
     - -0.634 / -0.627 (1.012)
     - -4.23 / -3.96 (1.067)
     - both under 0.02

At the cold corners the phase equations overstate the common-mode term by about 20 %. On the cell before the resize, whose phi1 time constant was longer, the same comparison at ss_m40_1v1 gave 1.96 (the engine of commit e1b9370 against the extracted figures in ``study/frontend/frontend.md``), outside the band. The odd part of the bench's shift grows less with the C1 difference than the settled charge equations say, and the cause has not been found. The prediction is still within the band, and it errs on the side of the budget.

The planted fault ``offset_formula`` (``tests/faults/offset_formula.patch``) refers the latch offset through the gain of one half, A, in place of 2A. ``signoff run`` applies it to a copy of the project and runs the offset cases of the comparison, which must fail with "offset prediction outside 0.7 to 1.4". The noise comparison waits for the noise bench.

The stock method
----------------

``wharf.stock`` is the reference that the requirements name. It looks the same devices up at VDS = VDD/2 and VBS = 0, with the header as an ideal current source of its current at VSD = VDD/2, the amplifier's VGS found by gm/ID lookup at that current, and the loads at VGS = VDS = VDD/2. It reports the trip point as VDD/2, the current as twice the header current plus the bias branch, gm as gm_n + gm_p and the input capacitance with the Miller part of its own gain. The stock columns of the committed-cell table above are its figures, and its ratio to ngspice is beside them.

The stock method goes wrong in three ways:

* The trip point is not VDD/2. The amplifier sits 0.07 V to 0.2 V lower (0.428 V to 0.483 V at the five corners), so every device is looked up at the wrong VGS and VDS.
* At the cold corners the header is in triode, so it is no current source. The stock current at ss_m40_1v1 is 3.05 times and its gm 3.6 times the ngspice figures, its gain 1.46 times, and its phi1 time constant 0.30 times. It would promise a settling margin that the circuit does not have. Its own lookup needs VGS_n + VSG_p of 1.18 V at ss_m40_1v1, above the 1.1 V supply (VGS_n of 0.524 V and VSG_p of 0.656 V, from the lookup below on commit 5e00ad8).
* Where the header saturates (tt and the hot corners) the current is 0.64 to 0.9 times the ngspice figure, the effective gm 1.09 to 1.44 times, and the input capacitance up to 1.17 times, because the amplifier PMOS is partly out of the signal path and the Miller gain differs.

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

``study/engine/speed.py`` times one solver evaluation of the cell at one corner and one ``signoff sim`` run of the amplifier bench at the same corner, one after the other in one run. It times the schematic and the drawn cell, each as the median of 50 evaluations at tt with the tables already read. The engine of commit a0edd05, before this part, was timed by its own copy of the script on the same machine, with its own tables built into a scratch folder. The runs alternated between the two engines, each pinned to one core, six runs of each, the first three of each while ``.ci/run`` used two other cores. The machine is a virtual one whose speed varied from run to run by up to 50 %, so the table gives the fastest run of each and the range.

.. list-table::
   :header-rows: 1

   * - engine
     - every figure but the gain mismatch, fastest run
     - range over the runs
     - with the gain mismatch, range
   * - commit a0edd05
     - 8.87 ms
     - 8.87 ms to 13.37 ms
     - 66.1 ms to 98.9 ms
   * - commit 5e00ad8, schematic
     - 9.31 ms
     - 9.31 ms to 14.50 ms
     - 36.8 ms to 63.0 ms
   * - commit 5e00ad8, drawn cell
     - 9.49 ms
     - 9.49 ms to 16.29 ms
     - 37.2 ms to 69.1 ms

By the fastest runs every figure but the gain mismatch takes 5 % longer on the schematic and 7 % longer on the drawn cell, within the 20 % allowed, because the tables carry the threshold slopes and more body-bias points. The gain mismatch takes about 40 % less, because it moves each device of half a once instead of its threshold and its current factor in turn. One ``signoff sim`` run of the amplifier bench at tt on the schematic took 3.19 s in the quietest run (median of 5), so the solver is about 340 times faster per candidate, which still misses the goal of 1000. A search that reads new sizes also blends new table slices, which these figures leave out because every evaluation reads the same sizes.

Known limits
------------

* A kit bin that holds fewer than two table points is blended across its edges, so a finger in it reads a mixture of two bins' models. The pfet_01v8_lvt width bins of 0.42 um to 0.55 um, 0.55 um to 1 um, 3 um to 5 um and 5 um to 7 um hold one table width each, so the amplifier PMOS of the cell before the resize (4.2 um fingers, between the 4 um and 6 um tables) and the 0.75 um finger of the listed miss are read so. The search keeps every finger on a table width and length, so no device of the resized cell is blended. Table widths on both sides of every bin edge would end this, at the cost of a longer table build.
* The threshold slopes move the currents and conductances but not the capacitances, which change little with a few mV of threshold.
* The table device has both source and drain as outer stripes, so a multi-finger device, whose inner stripes are shared, gets more junction capacitance than the netlist gives it. At ss_m40_1v1 the amplifier NMOS drain of the cell before the resize reads 31.6 fF against 19.1 fF in an ngspice operating point, in a scratch deck that the project does not keep. ``wharf.memory`` corrects its junctions from the kit's diode parameters, but the solver does not, so node_ff, tau_ns and out_ff read high (node_ff about 2 % against the schematic) and the phi2 settling of the gain term is pessimistic.
* The solver does not include the schematic's dummy fingers.
* Without the tables the search takes the amplifier's noise as 4 k T gamma gm with gamma 2.5, which the resized amplifier at L = 0.35 um exceeds (about 2.66 at tt from the tables), so the search's noise term reads about 3.5 % low. ``wharf budget`` reads the tables, and ``tests/test_budget.py`` lists the case as a miss.
* The phase equations overstate the common-mode term of a C1 difference at the cold corners, by about 20 % on the resized cell (section "Compared with the study bench").
* A screening of 304 evaluations ranks the topologies but does not show that a topology can't meet every term.
* The wiring table is that of the committed layout. Other sizes get today's wiring, cut down to their nodes, until the search draws them.
* The kit's thermal noise at L = 1 um and VGS = VDS = 0.8 V gives gamma of 2.03, above the bound of 2 that a case of ``tests/test_devices.py`` assumed. The case is kept as a listed miss. At an off-grid point the table agrees with a direct .noise run within 12 % (same file, 0.95 thermal and 0.88 flicker in ``.ci/run`` on commit e0a1414).
