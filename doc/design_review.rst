Design review
=============

The plan was reviewed before any design work, and the first block after it landed. The findings of both are kept in "Design review of the offset comparator plan", R1 to R8 for the plan and R9 to R13 in its section "Review of the first block". The table below names each finding by its number there, with the failing case, its severity, the fix taken and the test or sign-off run that covers it. A finding is closed only when that test or run exists and passes.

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
     - Native reset and vcm switches with a 0 V gate conduct once a terminal falls below about 0.45 V, which clamps the falling output in phi2 (vocm - vcm near +90 mV at tt).
     - high
     - LVT switches with a boosted on level, at most 1.95 V across any device.
     - spec common_mode at vcm = 0.45 V and every 125 C corner, and the stress row of the transient bench
     - open, switches and boosters not built
   * - R2
     - The reset pedestal and saturated outputs were missing from the common-mode budget.
     - high
     - Gain set by the width ratio of a diode-connected load inverter, so the swings stay linear. The early reset and a half-size dummy switch come with the switches.
     - The width-ratio gain and the swing asymmetry: spec rows amplifier_gain and amplifier_shift of ``signoff run`` on the extracted amplifier_pair, at all 25 corners, and ``tests/test_amplifier_gain.py``. The pedestal: the transient bench's vid sweep and spec common_mode.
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
     - At ss, -40 C, 1.1 V the inverter's gm/ID is about 48 per volt, so the planned bias gave a phi1 time constant of 13 ns to 15 ns.
     - medium
     - At least 110 uS for each amplifier at the slow corners, the header limit set for the fast corner.
     - spec amplifier_gm of ``signoff run`` on the extracted amplifier_pair at all 25 corners (least value 122 uS, at sf_m40_1v1, in the run of ``doc/amplifier_pair.rst``). The time constant itself: the decision row's memory case.
     - gm met; settling open
   * - R8
     - The CI budget undercounted the Monte Carlo and fault runs.
     - medium
     - Each sign-off run within 8 s, and the seconds per bench run reported.
     - the stage wall times that ``.ci/run`` prints, and the seconds per bench run in ``study/amplifier/sizing.rst`` (``make characterise``)
     - covered for amplifier_pair
   * - R9
     - C1 of 250 fF loses most of the gain in the input divider, because the amplifier's input capacitance is 550 fF to 720 fF with its Miller part, so 2A at the decision instant was 6.1 to 11.3.
     - high
     - C1 of about 1 pF, the budget written as 2 A C1 / (C1 + Cin) of at least 14, and Cin predicted by the sizing tool with its Miller part.
     - spec gain at every corner, and the solver's input-capacitance comparison with ngspice in ``tests/test_solver_comparison.py``, where the predicted Cin of the committed cell (547 fF to 719 fF) lies within 1 % of ``benches/amplifier_input.sp`` at five corners (``doc/sizing_engine.rst``)
     - open, capacitor arrays and the search of the sizing engine not built
   * - R10
     - The gain spreads by 2.4 over the corners, so C1 cannot satisfy both the gain at ff, 125 C, 1.3 V and the memory error at sf, -40 C, 1.1 V with margin.
     - high
     - The sizing tool flattens A over the corners and chooses L, the load, the header, C1 and C2 together. The memory error is measured by the transient bench, not inferred from a time constant.
     - the transient bench's memory case and spec gain at every corner
     - open, sizing engine and transient bench not built
   * - R11
     - The halves' single-finger loads are unmatched. The gain difference is 8.06 % sigma at ss, -40 C, 1.1 V over 40 samples (``study/amplifier/sizing.rst``), so delta A vid / 2 at 20 mV is about 19 mV at one sigma against a 10 mV budget.
     - high
     - Loads sized for matching and placed next to the axis, and a lower cold-corner gain. The mismatch bench will print the gain and the signed vocm shift at vid = +20 mV and -20 mV, held at 3 sigma.
     - spec gain and spec common_mode over mismatch; until then ``gain_difference_pct`` of the amplifier bench over 40 samples (``make characterise``), and the solver's gain-mismatch prediction in ``tests/test_solver_comparison.py``, 8.07 % against 6.10 % sigma over 40 samples at ss_m40_1v1 for the committed cell (a listed miss at 1.32) and 5.40 % against 4.94 % for the shared header with load resistors (``doc/sizing_engine.rst``)
     - open, listed under spec gain and common_mode
   * - R12
     - The two halves of the amplifier pair layout are not mirror images. Both PMOS end dummies sit on hdr_a, so at tt the extracted hdr_a carries 169.8 fF against 122.7 fF on hdr_b (``tests/test_node_cap.py``).
     - high
     - Each half drawn once on its own side of the axis and mirrored, every dummy's gate and outer stripe on a supply, the bias branch on the axis, and the project's own layout check (``wharf check-layout``), which XORs each layer against its mirror and tests the guard rings and end dummies.
     - ``make check-layout`` in ``.ci/run``, the faults no_guard_ring and no_end_dummies in ``signoff run``, and ``tests/test_node_coupling.py``, which holds the extracted capacitances and couplings of the two halves within 1 % (they agree to 0.01 fF on commit a752ee1)
     - closed
   * - R13
     - The project ran and judged its own benches beside the sign-off (``wharf.benches`` and ``wharf.rows``), so two implementations of corner handling could disagree.
     - medium
     - Both removed. Every bench figure comes from ``signoff sim`` or ``signoff run``, and only the tool's own device sweeps remain its own.
     - the removal, and the tests that read ``signoff sim`` output (``tests/test_amplifier_gain.py``, ``tests/test_hand_run.py``, ``tests/test_node_cap.py``)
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
