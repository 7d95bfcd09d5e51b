Design review
=============

The plan was reviewed before any design work, the first block after it landed, and the mirrored amplifier pair with the first part of the sizing engine after that. The findings are kept in "Design review of the offset comparator plan": R1 to R8 for the plan, R9 to R13 in its section "Review of the first block", and R14 to R19 in its section "Review of the mirrored pair and the engine's first part". The table below names each finding by its number there, with the failing case, its severity, the fix taken and the test or sign-off run that covers it. A finding is closed only when that test or run exists and passes.

The reviews worked their failing cases with runs of their own, on test circuits of the plan's sizes or on the project at a named commit. Where a figure below comes from a run of the project, the run is named. Where it comes from a review's own run, the row says so, and that run is not recorded in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 27 22 12

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - Native reset and vcm switches with a 0 V gate conduct once a terminal falls below about 0.45 V, which clamps the falling output in phi2 and gives vocm - vcm of +87 mV to +96 mV at tt against the 50 mV row. These figures come from the review's runs on a test circuit of the plan's sizes, which are not recorded in the project.
     - high
     - LVT switches with a boosted on level, at most 1.95 V across any device.
     - spec common_mode at vcm = 0.45 V and every 125 C corner, and the stress row of the transient bench
     - open, switches and boosters not built
   * - R2
     - The reset pedestal and saturated outputs were missing from the common-mode budget.
     - high
     - Gain set by the width ratio of a diode-connected load inverter, so the swings stay linear. The early reset and a half-size dummy switch come with the switches.
     - The width-ratio gain and the swing asymmetry: spec rows amplifier_gain and amplifier_shift of ``signoff run`` on the extracted amplifier_pair, at all 25 corners, and the gain comparison of ``tests/test_solver_comparison.py``. The pedestal: the transient bench's vid sweep and spec common_mode.
     - gain and shift met (``doc/amplifier_pair.rst``); pedestal open
   * - R3
     - An NMOS-input latch cannot decide within 8 ns at vcm = 0.45 V at ss, -40 C, 1.1 V.
     - high
     - A latch with both an NMOS and a PMOS input pair, each with its own clocked tail.
     - spec decision at vcm = 0.45 V, 0.6 V and 0.75 V, and a latch bench
     - open, latch not built
   * - R4
     - A transient bench that applies only 2 mV and 20 mV misses the quarter-C1 fault, and unlabelled vop and vom crash a layout-fault run.
     - high
     - The transient bench steps vid through 1 mV to 20 mV in both signs and prints the largest shift, and vop and vom are labelled on metal.
     - the quarter-C1 fault failing spec common_mode
     - open, bench and capacitor arrays not built
   * - R5
     - The common-mode prediction was compared at a value near zero, where a ratio band catches nothing.
     - medium
     - Compare at a planted C1 mismatch of 20 %, and the pedestal at vid = 0 on its own.
     - the prediction comparison test
     - open, phase model not built
   * - R6
     - The noise terms were referred through A instead of 2A, which doubles the predicted noise.
     - high
     - A noise source in each half, referred through the measured 2A.
     - the noise prediction comparison and spec noise
     - open, noise bench not built
   * - R7
     - At ss, -40 C, 1.1 V the inverter's gm/ID is about 48 per volt, so the planned bias gave a phi1 time constant of 13 ns to 15 ns. Both figures come from the review's runs on a test circuit of the plan's sizes, which are not recorded in the project.
     - medium
     - At least 110 uS for each amplifier at the slow corners, the header limit set for the fast corner.
     - spec amplifier_gm of ``signoff run`` on the extracted amplifier_pair at all 25 corners (least value 122 uS, at sf_m40_1v1, in the sign-off run on commit a752ee1, ``doc/runs/a752ee1.values.csv``). The time constant itself: the decision row's memory case.
     - gm met; settling open
   * - R8
     - The CI budget undercounted the Monte Carlo and fault runs.
     - medium
     - Each sign-off run within 8 s, and the seconds per bench run reported.
     - the stage wall times that ``.ci/run`` prints, and the seconds per bench run in ``study/amplifier/sizing.rst`` (``make characterise``)
     - covered for amplifier_pair
   * - R9
     - C1 of 250 fF loses most of the gain in the input divider, because the amplifier's input capacitance with its Miller part is 547 fF to 721 fF at the five corners of the solver comparison (``benches/amplifier_input.sp`` in the comparison run on commit 00198b7, ``doc/runs/00198b7.solver_committed_cell.csv``). The review's two-phase study with C1 and C2 of 250 fF gave 2A of 6.1 to 11.3 at the decision instant. That study's runs are not recorded in the project.
     - high
     - C1 of about 1 pF, the budget written as 2 A C1 / (C1 + Cin) of at least 14, and Cin predicted by the sizing tool with its Miller part.
     - spec gain at every corner, and the solver's input-capacitance comparison with ngspice in ``tests/test_solver_comparison.py``, where the predicted Cin of the committed cell (547 fF to 719 fF) lies within 1 % of ``benches/amplifier_input.sp`` at five corners in the comparison run on commit 00198b7 (``doc/sizing_engine.rst``)
     - open, capacitor arrays not built; the search holds 2 A C1 / (C1 + Cin) at 14 or more with 5 % margin at every corner (16.39 at sf_125_1v1 for the resized cell, ``doc/sizing_engine.rst``, section "Budgets at the worst corner")
   * - R10
     - The gain spreads by 2.4 over the corners (9.91 to 23.75 in the sign-off run on commit a752ee1, ``doc/runs/a752ee1.values.csv``), so C1 cannot satisfy both the gain at ff, 125 C, 1.3 V and the memory error at sf, -40 C, 1.1 V with margin. The C1 and memory-error figures behind that are from the review's two-phase study, whose runs are not recorded in the project. The project's own study bench on that cell later gave 2A of 11.93 at ff_125_1v3_rc_high and a memory error of 0.52 mV at ss_m40_1v1_rc_high on the extracted netlist (``study/frontend/frontend.md``, commit 4c15d8b).
     - high
     - The sizing tool flattens A over the corners and chooses L, the load, the header, C1 and C2 together. The memory error is measured by a bench, not inferred from a time constant.
     - ``wharf size`` chose a header for each half with a series load resistor and stacked loads, C1 of 0.739 pF and C2 of 0.426 pF. A spans 15.62 to 22.92 (1.47) at the 25 corners in the sign-off run on commit a2e6700 (``doc/runs/a2e6700.values.csv``). On the extracted cell the study bench gives 2A of 15.96 to 19.98 and a memory error of at most 0.128 mV at tt, ss_m40_1v1, sf_m40_1v1, ff_125_1v3, fs_125_1v1, ss_m40_1v1_rc_high and ff_125_1v3_rc_high (``study/frontend/frontend.md``, commit a2e6700), and ``tests/test_phase_comparison.py`` holds the engine's 2A and memory error within 0.7 to 1.4 of it at five corners (``doc/sizing_engine.rst``, sections "The search" and "Compared with the study bench"). The transient bench's memory case and spec gain need the rest of the block.
     - fixed in the amplifier and the study bench; spec gain and decision open until the transient bench exists
   * - R11
     - The halves' single-finger loads are unmatched. The gain difference is 8.06 % sigma at ss, -40 C, 1.1 V over 40 samples (``study/amplifier/sizing.rst``), so delta A vid / 2 at 20 mV is about 19 mV at one sigma against a 10 mV budget.
     - high
     - Loads sized for matching and placed next to the axis, and a lower cold-corner gain. The mismatch bench will print the gain and the signed vocm shift at vid = +20 mV and -20 mV, held at 3 sigma.
     - The search holds the gain mismatch term at 3 sigma, through the C1 divider, within 9.5 mV at every corner, with the solver's gain-difference sigma. The resized loads are a stack of four 1.5/1 um NMOS and one 11/0.7 um PMOS, and ``wharf budget`` on commit a2e6700 gives 8.76 mV at sf_m40_1v1 (``doc/sizing_engine.rst``, section "Budgets at the worst corner"), against 28.7 mV for the cell before. ``tests/test_solver_comparison.py`` holds the predicted sigma to 200 mismatch samples at tt and ss_m40_1v1: 1.18 % against 1.34 % (0.882) and 2.60 % against 2.73 % (0.953) for the resized cell in ``.ci/run`` on commit aadd5e4. spec gain and spec common_mode over mismatch wait for the mismatch bench.
     - open, listed under spec gain and common_mode
   * - R12
     - The two halves of the amplifier pair layout are not mirror images. Both PMOS end dummies sit on hdr_a, so at tt the extracted hdr_a carries 169.8 fF against 122.7 fF on hdr_b (``signoff sim signoff/offset_comparator.toml node_cap --corner tt`` on commit dbba596).
     - high
     - Each half drawn once on its own side of the axis and mirrored, every dummy's gate and outer stripe on a supply, the bias branch on the axis, and the project's own layout check (``wharf check-layout``), which XORs each layer against its mirror and tests the guard rings and end dummies.
     - ``make check-layout`` in ``.ci/run``, the faults no_guard_ring and no_end_dummies in ``signoff run``, and ``tests/test_node_coupling.py``, which holds the extracted capacitances and couplings of the two halves within 1 % (they agree to 0.01 fF in ``signoff sim signoff/offset_comparator.toml node_coupling --corner tt`` on commit a752ee1)
     - closed
   * - R13
     - The project ran and judged its own benches beside the sign-off (``wharf.benches`` and ``wharf.rows``), so two implementations of corner handling could disagree.
     - medium
     - Both removed. Every bench figure comes from ``signoff sim`` or ``signoff run``, and only the tool's own device sweeps remain its own.
     - the removal, and the tests that read ``signoff sim`` output (``tests/test_hand_run.py``, ``tests/test_node_cap.py``, and ``tests/test_amplifier_gain.py`` until the solver comparison replaced it)
     - closed
   * - R14
     - The wiring between input and output adds 27 % to 40 % to the amplifier's input capacitance, because in_a and out_a run on neighbouring met2 tracks in each device row and every gate strap of in_a crosses out_a in met1, and the Miller effect multiplies that coupling by 1 + A. On the extracted cell of commit d373860 the input capacitance is 715 fF at tt, 1010 fF at ss_m40_1v1 and 692 fF at ff_125_1v3, against 550 fF, 721 fF and 547 fF on the schematic (``signoff sim signoff/offset_comparator.toml amplifier_input --corner tt,ss_m40_1v1,ff_125_1v3``, with and without ``--schematic``). In the review's two-phase study with C1 = 1 pF, C2 = 0.5 pF and ideal switches, 2A on the extracted cell fell to 11.94 at ff, 125 C, 1.3 V, below the gain row. That study's runs are not recorded in the project.
     - high
     - Layout: the gate straps reach an input track on one side of each row and the drains an output track on the other, with a supply track between any input and output tracks that must run side by side, done in the router for any sizes. Engine: the solver predicts the drawn cell, with each node's wiring capacitance and coupling taken from the cell's last extraction, and the search and the two-phase study use the extracted cell.
     - Layout: the extracted in-to-out coupling of each half in ``tests/test_node_coupling.py``, held at 5.2 fF or less at tt, and the crossing finding of the layout check, which reports an input strap across an output track (``tests/test_layout_check.py``). After the reroute of commit e19b343 the wiring between in_a and out_a is 4.95 fF against 11.62 fF before, and the extracted input capacitance is 1.14, 1.18 and 1.13 times the schematic's at tt, ss_m40_1v1 and ff_125_1v3 against 1.30, 1.40 and 1.27 (``doc/amplifier_pair.rst``, section "Input and output wiring"). Engine: the solver adds the wiring table ``cells/amplifier_pair.wiring.toml``, which ``wharf.wiring`` generates from the last extraction and ``tests/test_wiring.py`` holds to a fresh one, and reads each drawn finger as the extraction lists it. ``tests/test_solver_comparison.py`` holds its input capacitance, gain and node_ff to 0.85 to 1.18 of the extracted netlist at five corners (``doc/sizing_engine.rst``, section "Compared with ngspice"), and ``tests/test_inverter.py`` checks the wiring's share of the input capacitance by hand. ``wharf size`` draws the chosen sizes, extracts them with ``signoff extract``, writes the wiring table again and searches again until Cin at tt moves by less than 2 % and the drawn cell meets every term that the search held. The run on commit 0b5ac6e closed in one round (745.1 fF searched, 735.5 fF drawn), and the sizes file records its rounds. ``tests/test_phase_comparison.py`` runs the two-phase study bench on the extracted cell.
     - closed
   * - R15
     - The tables' body-bias axis ends at 0.6 V, inside the operating range. With the sizes of the third study in "Offset-cancelled comparator on SKY130 at 1.2 V", section "The first block and what it showed", the solve at plus and minus 18 mV at ff_125_1v3 drives the amplifier PMOS body bias to 0.604 V, the whole corner is dropped, and ``wharf amplifier --corner all`` stops at corner 13 of 25. These figures are from the review's runs, which are not recorded in the project.
     - medium
     - A body-bias axis that covers the largest header drop at 1.3 V with margin, an error outside a table that names the corner, the device and the solve, and a sweep over corners that reports each failed corner, goes on and ends non-zero.
     - The tables' body bias runs to 0.9 V. ``tests/test_third_study.py`` solves the third study's sizes (``tests/cases/third_study.sizes.toml``) at all 25 corners, and ``tests/test_inverter.py`` runs ``wharf amplifier --corner all`` over three corners of which the middle one leaves the tables, and holds it to name the corner, the solve and the device, print the other two and end non-zero.
     - closed
   * - R16
     - Away from tt the tables read a device of several fingers as that many single fingers, although the kit's corner shift of the threshold depends on the instance's total width and area. Of 20 points off the grid compared with direct ngspice runs, a pfet_01v8_lvt of 7 fingers of 0.49 um at L = 1.155 um read 21 % low in ID and gds at ss, 125 C, and capacitances blended linearly between widths and lengths read up to 5.3 % high. These figures are from the review's runs, which are not recorded in the project.
     - medium
     - Tables that follow the kit's size dependence of the corner shift for the instance as drawn, capacitances blended as logarithms, and a test that compares random off-grid points with direct ngspice runs.
     - ``tests/test_devices.py`` compares ``wharf device`` with a direct ngspice operating point of the same instance at 20 points drawn off every grid axis (seed 20261225) and at the review's two points. In ``.ci/run`` on commit 5e00ad8, ID at the review's two points read 0.995 and 1.035 of ngspice, and one of the 20 drawn points is a listed miss (``doc/sizing_engine.rst``, section "Reading a device"). ``tests/test_kit.py`` holds the kit reader to ngspice's own delvto, and the table build holds it to every table finger's.
     - closed, one listed miss
   * - R17
     - The gain-mismatch prediction treats the PMOS mismatch as a pure gate shift, and the fitted A_VT values differ from the kit's own coefficients. At tt, 200 samples on a new seed gave 2.54 % sigma of the gain difference against 3.18 % predicted, a ratio of 1.25. This figure is from the review's run, which is not recorded in the project.
     - medium
     - Sensitivities taken from the kit's own mismatch parameters, perturbed per device in the table build, and the prediction compared with 200 samples at tt and at ss_m40_1v1.
     - The solver moves each device's threshold by the kit's own delvto spread through the tables' threshold slopes. ``tests/test_solver_comparison.py`` holds the prediction to 0.85 to 1.18 of 200 samples at tt and at ss_m40_1v1. In ``.ci/run`` on commit 5e00ad8 it gave 2.63 % against 3.00 % (0.876) and 7.89 % against 8.05 % (0.980) (``doc/sizing_engine.rst``, section "Compared with ngspice").
     - closed
   * - R18
     - The sizes reader ignores unknown and misplaced keys. ``widht = 3`` or ``stack = 2`` under ``[amplifier.nmos]`` is read without an error and changes nothing, and a misspelt ``[load.nmso]`` gives ``load.nmos.device: missing`` without naming the stray table (``wharf netlist`` on commit d373860), so a hand edit or a search could sign off other sizes than intended.
     - medium
     - An unknown or misplaced key or table is an error that names the file and the dotted field.
     - ``tests/test_sizes.py``, with a case file in ``tests/cases/sizes/`` for each of the three failing cases and for a stray top-level table, a value where a table is wanted, a table where a value is wanted and a stray key in a resistor slot
     - closed
   * - R19
     - The layout check excepts every vdd, vss and bias shape anywhere in the cell from the mirror XOR, so an open between one load PMOS source and vdd passes it (LVS finds that one). A header of one half widened by 1 % with its implants kept clean passes DRC and LVS, which allows 1 % in size, although it moves that half's current and trip point. Both come from the review's random draw of 24 one-sided layout faults, whose runs are not recorded in the project.
     - medium
     - The shared nets excepted only inside a band about the axis that the cell module gives, the supply straps and taps of both halves held to mirror like any other shape, and the bias resistor's straps listed in the cell module as a known exception with its reason.
     - the band rule of the layout check (``make check-layout`` in ``.ci/run``), with ``tests/test_layout_check.py``, where an open between half a's load PMOS source and vdd and each of 20 met1 shapes of half a deleted one at a time are flagged, and the planted one-sided header fault ``wide_header``, a ``[[fault]]`` entry in ``signoff/amplifier_pair.toml`` that ``make check-layout`` reports in the sign-off run on commit 59c2b06. The known limits of the check are listed in ``doc/amplifier_pair.rst``, section "Layout check".
     - closed

Second review
-------------

A second reading of the plan found three more cases. Each was checked by the shortest simulation or derivation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - 1
     - The reset switches need an edge about 35 ns after phi1 rises, and no buffer can anticipate phi1's fall at 45 ns. A delay derived from phi1's rise varies too much: a four-stage inverter chain gave 42 ns at tt and 91 ns at ss, -40 C, 1.1 V, a ratio of 2.2 where 1.29 already closes the 10 ns gap. sf, -40 C, 1.1 V is slower still at 95 ns (``study/clock/delay_chain.md``).
     - high
     - The early reset phase becomes the input port phi1e, high from 0 ns to 35 ns and supplied with phi1.
     - the transient bench and the later clock-generator tile, both driving phi1e
     - not built, listed under spec decision and common_mode
   * - 2
     - The gain and common-mode rows are run without mismatch, although the small load devices set both. A 40-sample run of the amplifier bench at ss_m40_1v1 on the present sizes gave a gain difference between the halves of 8.0 % sigma at A = 23.4 (commit a23d953), and 8.06 % in its repeat through ``signoff sim`` (``study/amplifier/sizing.rst``, commit 250a046), so the term delta A vid / 2 at vid = 20 mV is 19 mV at one sigma against its 10 mV budget.
     - high
     - The mismatch bench will also print the gain and the signed vocm shift at vid = +20 mV and -20 mV, held at 3 sigma to the specification's limits. The loads must then be sized for matching, and the cold-corner gain brought down.
     - the mismatch bench, spec gain and spec common_mode
     - still open, listed under spec gain and common_mode
   * - 3
     - C1 samples the opposite input in phi1 and the half's own input in phi2, so the differential output is A times the sum of vid at 45 ns and vid at 92 ns. A -20 mV input that steps to +5 mV at 50 ns is decided negative. This follows from the phase equations, so no simulation was needed.
     - medium
     - inp and inm, with their common mode, must be settled by 10 ns and held until 100 ns of each period, as the README states. The benches change them only at the edges of that window.
     - the transient bench
     - not built, listed under spec decision
