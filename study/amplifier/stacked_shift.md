# Swing asymmetry of stacked loads at the cold corners

The third study (`tests/cases/third_study.sizes.toml`) gives each half its own header (16/0.5 um in 4 fingers) and a series load resistor (res_xhigh_po, 1.41 um by 6 um). Its amplifier devices are 32 um and 33.6 um at L = 0.35 um in 8 and 16 fingers, and its load is a stack of 10 NMOS of 2/0.35 um to vss and a stack of 3 PMOS of 3.4/0.35 um to vdd. The bias PMOS is 1/0.5 um. This note compares the solver's swing asymmetry (`shift_mv`) with the amplifier bench at the ten corners at -40 C with nominal resistors and capacitors. The corners `ss_m40_1v1_rc_high` and `ss_m40_1v1_rc_low` are also at -40 C but are not run.

A second case, `tests/cases/third_study_table_widths.sizes.toml`, holds the same sizes with the load PMOS at 4.0 um and the bias PMOS at 1.5 um, so that every PMOS finger of the load and bias lies on a width of the device tables.

## Results

`tests/test_third_study.py` writes each case's netlist into `build/study/third_study`, which `study/amplifier/third_study.toml` names, runs

```
signoff sim study/amplifier/third_study.toml amplifier --schematic --at diff=1 --corner tt_m40_1v1,tt_m40_1v3,ss_m40_1v1,ss_m40_1v3,ff_m40_1v1,ff_m40_1v3,sf_m40_1v1,sf_m40_1v3,fs_m40_1v1,fs_m40_1v3
```

and predicts the schematic with `wharf.inverter`. The verdicts are those of `judge` in `tests/test_solver_comparison.py`. The figures below are from that test in `.ci/run` on commit 5e00ad8, pinned to two cores.

| corner | third study, solver (mV) | ngspice (mV) | difference (mV) | table widths, solver (mV) | ngspice (mV) | difference (mV) |
|---|---|---|---|---|---|---|
| tt_m40_1v1 | 12.23 | 11.23 | +1.01 | 12.95 | 12.65 | +0.30 |
| tt_m40_1v3 | -8.734 | -8.941 | +0.21 | -9.959 | -9.988 | +0.03 |
| ss_m40_1v1 | 14.46 | 14.44 | +0.02 | 21.68 | 21.46 | +0.22 |
| ss_m40_1v3 | 8.994 | 7.877 | +1.12 | 5.861 | 5.534 | +0.33 |
| ff_m40_1v1 | -5.011 | -5.513 | +0.50 | -5.764 | -5.980 | +0.22 |
| ff_m40_1v3 | -16.30 | -16.55 | +0.24 | -16.12 | -16.33 | +0.21 |
| sf_m40_1v1 | 15.99 | 16.01 | -0.02 | 21.86 | 21.67 | +0.19 |
| sf_m40_1v3 | 3.812 | 2.858 | +0.95 (miss, ratio 1.33) | 0.368 | 0.266 | +0.10 (miss, ratio 1.38) |
| fs_m40_1v1 | -3.148 | -3.824 | +0.68 (miss, ratio 0.82) | -3.287 | -3.629 | +0.34 |
| fs_m40_1v3 | -16.05 | -16.08 | +0.03 | -15.97 | -15.97 | +0.00 |

The largest difference of the third study is +1.12 mV at ss_m40_1v3, and with the PMOS on table widths it is +0.34 mV at fs_m40_1v1. The second case's miss at sf_m40_1v3 is a ratio on a shift of 0.27 mV, which `judge` holds to 1 mV instead. In the same run the gains of the third study lie within 0.974 to 1.039 of ngspice, and those of the second case within 0.996 to 1.002. Against the 25 mV budget of the shift these differences are small, but the third study's are three times those of the second case.

## Cause

The stacked loads themselves are read right. A scratch deck made from the `run.sp` of the ss_m40_1v1 run held both inputs at ngspice's trip point, and its operating point was compared with the tables at the same node voltages (through `Solver.currents` of `wharf/inverter.py`). The NMOS of the stack agreed within 0.8 %, at drain-source voltages down to 3 mV, below the first step of the VDS grid, and at body bias up to 65 mV. The PMOS at 1.0 um and 3.4 um were read 5 % to 12 % low. Those figures are from the working tree over commit a0edd05, before the blend was held inside the kit's bins, and the scratch decks are not kept. At the time the bench `benches/amplifier_op.sp` could not serve here, because it named the loads `xa_ln` and `xa_lp`, and a stacked netlist names them `xa_ln1` to `xa_ln10` and `xa_lp1` to `xa_lp3`. It now reads a stacked load at the device nearest the output.

The kit bins pfet_01v8_lvt by width at 0.55, 1, 3, 5 and 7 um. The tables now blend a finger only between table widths inside its own bin where the bin holds two, so the 1.0 um bias PMOS is read from the 1.5 um and 2.5 um tables of the bin from 1 um to 3 um. At the bias PMOS's operating point (ss, -40 C, L = 0.5 um, VSG = 0.6758 V, VSD = 0.6756 V), `wharf device pfet_01v8_lvt --corner ss --temp -40 --w 1.0 --l 0.5 --nf 1 --vgs 0.6758 --vds 0.6756` gives 0.915 uA against 0.9246 uA in a one-finger ngspice operating point, where the blend across the bin edge gave 0.8136 uA. The bin from 3 um to 5 um holds one table width (4.0 um), so a 3.4 um finger is still blended with the 2.5 um table across the edge, and reads 0.2662 uA against 0.2925 uA in ngspice at the load PMOS's point (L = 0.35 um, VSG = VSD = 0.4768 V, VBS = 0.0854 V). In ngspice the 3.4 um finger carries more current there than the 4.0 um one (0.2763 uA), which no blend of the two can give. The ngspice figures come from the scratch decks described above, and the `wharf device` figures from commit 5e00ad8.

The 3.4 um load PMOS is therefore the one device of the third study left off its bin's table points, and the likely cause of the remaining differences, although no run moved it alone. Table widths on both sides of every bin edge would remove that cause, at the cost of a longer table build.
