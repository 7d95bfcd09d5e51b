# Two-phase front-end study bench

The testbench `study/frontend/frontend.sp` places the amplifier pair in the offset-cancelling circuit of Alvarez et al. (Section II, Fig. 1), with ideal switches and capacitors in place of the switch, capacitor and latch cells that are not built yet. It is a study bench and is never signed off. Each half has C1 from a left plate to the amplifier input, a reset switch from input to output, and C2 from the output to a right plate that is the half's output. The left plate of half a is on inm in phi1 and on inp in phi2, so its output vom falls as vid = inp - inm rises. Half b is wired the other way round, so vop rises with vid. Both right plates are held at vcm in phi1, and each carries the latch load clatch to ground.

C1, C2 and clatch come from the bench conditions (1 pF, 0.5 pF and 20 fF), and vcm and vicm from the corner. The switches are ngspice `sw` elements of 100 Ohm on and 1e13 Ohm off, driven by ideal clocks, so no switch injection is modelled. The clocks follow the design plan, Offset-cancelled comparator on SKY130 at 1.2 V (section Ports and timing):

| clock | drives | high |
|---|---|---|
| phi1e | reset switches | 0 ns to 35 ns |
| phi1 | left plates to the opposite input, right plates to vcm | 0 ns to 45 ns |
| phi2 | left plates to the own input | 50 ns to 95 ns |

The period is 100 ns, every edge takes 0.5 ns, and the decision instant is 92 ns. inp and inm come from ideal sources through 1 kOhm each and take one vid a period, with a 0.5 ns edge at `input_edge` (1 ns) after the start of the period.

## Parameters

| parameter | default | effect |
|---|---|---|
| `latch_offset` | 10 mV | source in series with the vop input of the latch |
| `c1_extra` | 0.2 | capacitor in parallel with C1 of half a during the common-mode run, as a fraction of C1 (0 gives the plain circuit) |
| `input_edge` | 1 ns | time of the input edge after the start of the period |

## Runs and figures

One ngspice run makes two transient runs. The first has the wider C1 and covers the common-mode periods only. The second has the plain circuit and covers every period. vid takes +10 mV five times, -10 mV five times, +2 mV five times, -20 mV, +2 mV, -2 mV five times, +20 mV and -2 mV. Every decision taken as the periodic state is the fifth of its equal periods, and the deck fails with an error where it differs from the fourth by more than 1 uV (input-referred for the decisions, at the output for the common mode). In the runs below the largest such difference was 33 nV, where three equal periods had left up to 9 uV on the schematic and four up to 0.8 uV on the extracted cell.

| figure | definition |
|---|---|
| `gain` | 2A, the change of vop - vom at the decision instant from vid = -2 mV to +2 mV, divided by 4 mV |
| `memory_mv` | decision of a +2 mV period after a -20 mV period minus the periodic +2 mV decision, divided by 2A, and the same for -2 mV after +20 mV; the one of larger magnitude is printed with its sign |
| `offset_mv` | vid at which (vop + latch_offset) - vom is zero at the decision instant |
| `cm_plus_mv`, `cm_minus_mv` | vocm - vcm at the decision instant at vid = +10 mV and -10 mV with the wider C1, where vocm = (vop + vom) / 2 |
| `cm_odd_mv` | (cm_plus_mv - cm_minus_mv) / 2, the part that the gain difference of the halves makes |
| `cm_plus_base_mv`, `cm_minus_base_mv` | the same two points with the plain circuit |

The offset is taken from a straight line through the latch inputs at -2 mV and +2 mV, which is exact to well within the figures because the pair is linear at these levels. The sign convention is that of vid, so a planted latch_offset of +10 mV gives an offset near -10 mV / 2A. A positive value for the +2 mV case and a negative one for the -2 mV case both mean that the decision moved away from the previous input. At the cold corners the two cases are nearly equal in magnitude and opposite in sign, so the sign of `memory_mv` can change from one corner or run to the next.

The runs were made on commit 4c15d8b of the project. The netlist was the committed cell (`cells/amplifier_pair.spice`, generated from `targets/comparator_1v2.sizes.toml`), and the layout was `build/gds/amplifier_pair.gds`, extracted by signoff:

```
signoff sim study/frontend/frontend.toml frontend --schematic --corner tt,ss_m40_1v1,sf_m40_1v1,ff_125_1v3,fs_125_1v1,ss_m40_1v1_rc_high,ff_125_1v3_rc_high -j 2 --out build/study/frontend_schematic
signoff sim study/frontend/frontend.toml frontend --corner tt,ss_m40_1v1,sf_m40_1v1,ff_125_1v3,fs_125_1v1,ss_m40_1v1_rc_high,ff_125_1v3_rc_high -j 2 --out build/study/frontend_layout
```

Schematic:

| corner | gain | memory_mv | offset_mv | cm_plus_mv | cm_minus_mv | cm_odd_mv | cm_plus_base_mv | cm_minus_base_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 15.207 | -0.000075 | -0.65759 | -1.3353 | 3.1711 | -2.2532 | 0.87472 | 0.87458 |
| ss_m40_1v1 | 24.138 | 0.25553 | -0.41428 | 4.5937 | 8.6551 | -2.0307 | 6.5361 | 6.5361 |
| sf_m40_1v1 | 23.205 | 0.18403 | -0.43092 | 2.0218 | 5.8772 | -1.9277 | 3.9335 | 3.9335 |
| ff_125_1v3 | 13.029 | -0.0000008 | -0.76754 | -2.7826 | 1.2078 | -1.9952 | -0.74185 | -0.74211 |
| fs_125_1v1 | 14.570 | 0.000021 | -0.68636 | -3.7077 | 0.96927 | -2.3385 | -1.3322 | -1.3322 |
| ss_m40_1v1_rc_high | 23.534 | 0.27718 | -0.42491 | 5.0200 | 8.9657 | -1.9728 | 6.8922 | 6.8922 |
| ff_125_1v3_rc_high | 12.420 | -0.0000032 | -0.80514 | -2.6958 | 1.0339 | -1.8649 | -0.78123 | -0.78149 |

Extracted layout:

| corner | gain | memory_mv | offset_mv | cm_plus_mv | cm_minus_mv | cm_odd_mv | cm_plus_base_mv | cm_minus_base_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 14.491 | 0.00010 | -0.69008 | -1.5277 | 3.1845 | -2.3561 | 0.78363 | 0.78264 |
| ss_m40_1v1 | 21.475 | 0.47611 | -0.46566 | 3.7089 | 7.9810 | -2.1360 | 5.7245 | 5.7231 |
| sf_m40_1v1 | 20.646 | 0.40799 | -0.48436 | 2.0106 | 6.0574 | -2.0234 | 3.9750 | 3.9735 |
| ff_125_1v3 | 12.498 | 0.0000048 | -0.80012 | -2.7899 | 1.3657 | -2.0778 | -0.66660 | -0.66711 |
| fs_125_1v1 | 13.927 | 0.000098 | -0.71802 | -3.7487 | 1.1135 | -2.4311 | -1.2706 | -1.2716 |
| ss_m40_1v1_rc_high | 20.906 | 0.51726 | -0.47834 | 3.9983 | 8.1341 | -2.0679 | 5.9369 | 5.9353 |
| ff_125_1v3_rc_high | 11.932 | 0.0000042 | -0.83811 | -2.6968 | 1.1917 | -1.9442 | -0.70307 | -0.70359 |

An earlier study gave an extracted 2A of 11.94 at ff, 125 C, 1.3 V for this cell. That agrees with the 11.93 found here with high passives, while the nominal passives give 12.50. At the four corners of the design plan's earlier study (tt, ss_m40_1v1, sf_m40_1v1 and ff_125_1v3) the schematic 2A spans 13.03 (ff) to 24.14 (ss), close to the 13.05 to 24.7 that the plan gives for an earlier cell (section The first block and what it showed).

## Hand check at tt

`wharf amplifier --corner tt` gives A = 12.2048 and an input capacitance of 549.2 fF for the schematic (625.7 fF for the drawn cell with its wiring). The expected gain at the latch is 2A C1/(C1 + Cin) C2/(C2 + clatch), and the expected offset is -latch_offset divided by that gain. The wharf figures were taken from the working tree at 4c15d8b, which then held another engineer's uncommitted change to the solver's reading of the bench conditions and wiring table, and that change does not alter these figures.

| netlist | 2A by hand | 2A measured | ratio | offset by hand (mV) | offset measured (mV) | ratio |
|---|---|---|---|---|---|---|
| schematic | 15.15 | 15.207 | 1.004 | -0.660 | -0.658 | 0.996 |
| extracted | 14.44 | 14.491 | 1.004 | -0.693 | -0.690 | 0.996 |

`tests/test_frontend_bench.py` repeats the schematic row through `signoff sim` and requires both ratios to lie within 0.85 to 1.18.

## Memory error and the input edge

At the hot corners the amplifier settles within the reset phase, and the memory error stays below 0.0001 mV. At the cold corners it reaches 0.18 mV to 0.28 mV on the schematic and 0.41 mV to 0.52 mV on the extracted cell, against the 0.2 mV budget and against the 0.04 mV that the design plan gives for an earlier cell. `wharf amplifier` gives a phi1 time constant of 13.3 ns at ss_m40_1v1, so the reset leaves a residue at the amplifier input when phi1e falls. The waveforms of a hand run at ss_m40_1v1 show a residue of 0.1 mV to 0.4 mV at 34 ns that depends on the previous period, and an amplifier output that moves only a few mV between 35 ns and 45 ns, so the residue is not stored onto C2 as an offset and reaches the decision. The residue is the sum of the disturbance of the reset itself and that of the input edge, and the two partly cancel, so the figure depends on when the input moves within its 10 ns window. These runs of the same deck moved the edge:

```
signoff sim study/frontend/frontend.toml frontend --schematic --corner ss_m40_1v1 --at input_edge=5n,9n -j 2 --out build/study/frontend_edge_schematic
signoff sim study/frontend/frontend.toml frontend --corner ss_m40_1v1 --at input_edge=5n,9n -j 2 --out build/study/frontend_edge_layout
```

| input edge | memory_mv, schematic, ss_m40_1v1 | memory_mv, extracted, ss_m40_1v1 |
|---|---|---|
| 1 ns | 0.25553 | 0.47611 |
| 5 ns | -0.029571 | 0.23559 |
| 9 ns | -0.27591 | 0.086277 |

Note that the other figures do not move with the edge. The memory error of the block must therefore be judged at the worst edge time within the window, and a bench that places the edge at one time can miss it.

## Accuracy and run time

The deck sets reltol to 1e-5, because the default moves the memory error at tt by a third. Going on to 1e-6 moved every figure at ss_m40_1v1 by less than 2 %. A maximum step of 0.1 ns in place of 0.5 ns left about 10 uV of jitter in vocm from period to period, against 0.01 uV at 0.5 ns, so the deck keeps 0.5 ns. These checks were hand runs of earlier versions of the deck with three or four equal periods, and their figures are not recorded elsewhere.

One ngspice run of the deck that signoff wrote took 3.4 s at tt and 2.8 s at ss_m40_1v1 on the schematic, and 6.4 s at tt and 7.9 s at ss_m40_1v1 on the extracted cell, each timed alone. A `signoff sim` of the tt schematic alone took 5.7 s.

## Not run

The bench was not run at the other corners of the specification, at vcm of 0.45 V or 0.75 V, or under mismatch. The input edge was moved at ss_m40_1v1 only. No switch injection, switch resistance of the real switches or latch kickback is modelled.

## Running by hand

`study/frontend/` holds a `.spiceinit` with the kit's ngspice init, so you can run the deck by hand from that folder with `ngspice -b frontend.sp`. It then takes the models from the kit's combined library at tt and the cell from `cells/amplifier_pair.spice`. A hand run takes over 10 s, most of it loading the combined library, while the deck that signoff writes includes only the model files of the corner.

## The resized cell

The runs below are of the cell that `wharf size` wrote (commit a2e6700), with C1 of 0.739 pF and C2 of 0.426 pF from the bench conditions, on the extracted layout:

```
signoff sim study/frontend/frontend.toml frontend --corner tt,ss_m40_1v1,sf_m40_1v1,ff_125_1v3,fs_125_1v1,ss_m40_1v1_rc_high,ff_125_1v3_rc_high -j 2 --out build/study/frontend_final
```

| corner | gain | memory_mv | offset_mv | cm_odd_mv | cm_plus_base_mv | cm_minus_base_mv |
|---|---|---|---|---|---|---|
| tt | 18.166 | -0.000085 | -0.55049 | -4.0793 | -0.28203 | -0.27358 |
| ss_m40_1v1 | 19.975 | 0.084076 | -0.50063 | -3.6476 | 4.9116 | 4.9223 |
| sf_m40_1v1 | 19.183 | 0.095853 | -0.52128 | -3.5695 | 6.2099 | 6.2229 |
| ff_125_1v3 | 18.060 | -0.00017 | -0.55370 | -4.3986 | -1.9735 | -1.9681 |
| fs_125_1v1 | 15.957 | -0.00093 | -0.62669 | -3.9663 | -7.2478 | -7.2433 |
| ss_m40_1v1_rc_high | 19.630 | 0.12829 | -0.50942 | -3.5513 | 4.5555 | 4.5676 |
| ff_125_1v3_rc_high | 18.174 | -0.00020 | -0.55024 | -4.4064 | -2.0125 | -2.0065 |

2A is at least 15.96 (fs_125_1v1) and the memory error at most 0.128 mV (ss_m40_1v1_rc_high) at all seven corners, against the plan's 14 and 0.2 mV. The engine's predictions of the same figures are compared in "Sizing engine", section "Compared with the study bench".
