# Swing asymmetry of the third study at the cold corners

The third study (`tests/cases/third_study.sizes.toml`) gives each half its own header (16/0.5 um in 4 fingers) and a series load resistor (res_xhigh_po, 1.41 um by 6 um). Its amplifier devices are 32 um and 33.6 um at L = 0.35 um in 8 and 16 fingers, and its load is a stack of 10 NMOS of 2/0.35 um to vss and a stack of 3 PMOS of 3.4/0.35 um to vdd. The bias PMOS is 1/0.5 um. This note compares the solver's swing asymmetry (`shift_mv`, the mean output at plus and minus 18 mV about the trip point, less the output at the trip point) with the amplifier bench in ngspice at the ten corners at -40 C with nominal resistors and capacitors. The two corners `ss_m40_1v1_rc_high` and `ss_m40_1v1_rc_low` are also at -40 C but were not run.

A second case, `tests/cases/third_study_table_widths.sizes.toml`, holds the same sizes with the load PMOS at 4.0 um and the bias PMOS at 1.5 um, so that every PMOS finger of the load and bias lies on a width of the device tables.

## Results

The table below was printed by `JOBS=2 .venv/bin/python -m pytest -s tests/test_third_study.py`. For each case the test writes the netlist with `wharf netlist` into `build/study/third_study` (the folder that `study/amplifier/third_study.toml` names), runs

```
signoff sim study/amplifier/third_study.toml amplifier --schematic --corner tt_m40_1v1,tt_m40_1v3,ss_m40_1v1,ss_m40_1v3,ff_m40_1v1,ff_m40_1v3,sf_m40_1v1,sf_m40_1v3,fs_m40_1v1,fs_m40_1v3 -j 2 --out FOLDER --at diff=1
```

and predicts the schematic with `inverter.evaluate(..., with_mismatch=False, schematic=True)`. After the table-widths run it writes the third study's netlist back. The verdicts are those of `judge` in `tests/test_solver_comparison.py`. The run was made on the working tree over commit a0edd05, which held uncommitted changes of other work in `benches/`, `wharf/` and `tests/`.

| Corner | Third study solver (mV) | ngspice (mV) | Difference (mV) | Table widths solver (mV) | ngspice (mV) | Difference (mV) |
|---|---|---|---|---|---|---|
| tt_m40_1v1 | 12.27 | 11.23 | +1.05 | 12.95 | 12.65 | +0.30 |
| tt_m40_1v3 | -8.144 | -8.941 | +0.80 | -9.959 | -9.988 | +0.03 |
| ss_m40_1v1 | 12.77 | 14.44 | -1.67 | 21.68 | 21.46 | +0.22 |
| ss_m40_1v3 | 10.08 | 7.877 | +2.21 (miss) | 5.861 | 5.534 | +0.33 |
| ff_m40_1v1 | -4.612 | -5.513 | +0.90 (miss) | -5.764 | -5.980 | +0.22 |
| ff_m40_1v3 | -16.16 | -16.55 | +0.39 | -16.12 | -16.33 | +0.21 |
| sf_m40_1v1 | 14.98 | 16.01 | -1.03 | 21.86 | 21.67 | +0.19 |
| sf_m40_1v3 | 4.780 | 2.858 | +1.92 (fail) | 0.368 | 0.266 | +0.10 (miss) |
| fs_m40_1v1 | -2.924 | -3.824 | +0.90 (miss) | -3.287 | -3.629 | +0.34 |
| fs_m40_1v3 | -15.81 | -16.08 | +0.27 | -15.97 | -15.97 | +0.00 |

The largest difference of the third study is +2.21 mV at ss_m40_1v3, and at sf_m40_1v3 its ratio of 1.67 lies outside the 0.7 to 1.4 band, so that case stands in the test as a listed miss. With the PMOS on table widths the largest difference is +0.34 mV (fs_m40_1v1), and the one miss is a ratio of 1.38 on a shift of 0.27 mV, which `judge` holds to 1 mV instead. The same runs put the third study's gain 1.5 % to 8.8 % high, its supply current 2.5 % to 6.8 % high and its trip point 1.0 mV to 2.6 mV high, while the table-widths case agrees within 0.4 % in gain, 0.06 % in supply current and 0.05 mV in trip point.

## Cause

The stacked loads themselves are read correctly. For the operating point, `signoff sim study/amplifier/third_study.toml amplifier_op --schematic --corner ss_m40_1v1` can't be used, because `benches/amplifier_op.sp` names the loads `xa_ln` and `xa_lp`, while a stacked netlist names them `xa_ln1` to `xa_ln10` and `xa_lp1` to `xa_lp3`, and ngspice stops with "no such device or model name m.xdut.xa_ln". A scratch deck was therefore made from the `run.sp` of the ss_m40_1v1 amplifier run above. It holds both inputs at ngspice's trip point (0.535366 V), and its `op` printed the nodes and devices of half a. The table currents at those node voltages (through `Solver.currents` of `wharf/inverter.py`) compare as follows.

| Device | W/L (um) | VGS (V) | VDS (V) | VSB (V) | ngspice (nA) | Tables (nA) | Ratio |
|---|---|---|---|---|---|---|---|
| xa_ln1 | 2/0.35 | 0.4726 | 0.4726 | 0.065 | 18.98 | 18.86 | 0.993 |
| xa_ln2 to xa_ln9 | 2/0.35 | 0.493 to 0.535 | 0.0033 to 0.0203 | 0.003 to 0.045 | 18.98 | 18.83 to 18.86 | 0.992 to 0.994 |
| xa_ln10 | 2/0.35 | 0.5378 | 0.0030 | 0 | 18.98 | 18.86 | 0.994 |
| xa_lp1 | 3.4/0.35 | 0.4768 | 0.4768 | 0.085 | 292.9 | 266.7 | 0.910 |
| xa_lp3 | 3.4/0.35 | 0.5622 | 0.0275 | 0 | 292.9 | 278.4 | 0.951 |
| xbias_p | 1/0.5 | 0.6758 | 0.6756 | 0 | 928.0 | 816.7 | 0.880 |

The amplifier devices and the header agree within 0.05 %. The NMOS of the stack are read within 0.8 % at drain-source voltages down to 3 mV, below the first step of the VDS grid (12.5 mV), and with body bias up to 65 mV, so neither the VDS grid near zero nor the body bias is the cause. The PMOS at 1.0 um and 3.4 um are read 5 % to 12 % low.

The kit bins pfet_01v8_lvt at L = 0.35 um to 1 um by width at 0.55, 1, 3, 5 and 7 um, and the tables hold single fingers of 0.42, 0.8, 1.5, 2.5, 4.0, 6.0, 8.0 and 11.0 um. A 1.0 um finger is blended from 0.8 um and 1.5 um, and a 3.4 um finger from 2.5 um and 4.0 um, each across a bin edge. A one-finger ngspice operating point at ss and -40 C (scratch deck with the model includes of the same `run.sp`) against `.venv/bin/python -m wharf device pfet_01v8_lvt --corner ss --temp -40 --nf 1 ...` at the same voltages shows that the table widths are right and the widths between them are not:

| L (um) | VSG, VSD, VBS (V) | W (um) | ngspice (uA) | `wharf device` (uA) |
|---|---|---|---|---|
| 0.5 | 0.6758, 0.6756, 0 | 0.8 | 0.6486 | 0.6482 |
| 0.5 | 0.6758, 0.6756, 0 | 1.0 | 0.9246 | 0.8136 |
| 0.5 | 0.6758, 0.6756, 0 | 1.5 | 1.2067 | 1.2061 |
| 0.35 | 0.4768, 0.4768, 0.0854 | 2.5 | 0.2467 | 0.2465 |
| 0.35 | 0.4768, 0.4768, 0.0854 | 3.4 | 0.2925 | 0.2662 |
| 0.35 | 0.4768, 0.4768, 0.0854 | 4.0 | 0.2763 | 0.2763 |

Note that in ngspice the 3.4 um finger carries more current than the 4.0 um finger at this point, which no blend of the two neighbours can give. The weak bias PMOS pulls the bias node down (0.4161 V in the solver's phi1 operating point against 0.4239 V in ngspice), so the headers conduct more and the supply current, trip point and gain come out high.

Most of the error comes from the bias PMOS. A scratch run at ss_m40_1v1 with only the load PMOS moved to 4.0 um (`signoff sim` with a copy of `third_study.toml` pointing at that netlist, and `wharf amplifier --schematic --corner ss_m40_1v1` on the same sizes) gave 16.76 mV from the solver against 18.24 mV from ngspice, a difference of -1.48 mV, against -1.67 mV with both PMOS at their study widths and +0.22 mV with both on table widths.

## What to do

Until the tables handle the bins, you can trust `shift_mv` to about 0.35 mV at the cold corners only where each PMOS finger of the load and bias lies on a table width, or between two table widths of one bin (1.5 um to 2.5 um, or 8 um to 11 um). Only the 1.0 um and 3.4 um fingers were measured here, and other widths between table widths are blended across a bin edge in the same way.
