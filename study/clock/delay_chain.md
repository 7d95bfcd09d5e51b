# Inverter chain delay at the corner extremes

The testbench `study/clock/delay_chain.sp` drives a chain of four inverters (`delay_stage` in `study/clock/delay_stage.spice`, NMOS 0.42/0.35 um, PMOS 0.42/4 um, 36 fF load) with a clock edge and measures the delay from the input to the last output at half the supply. It shows how far a delay derived from phi1's rise moves over the corners of the locked limits.

| corner | delay (ns) | ratio to tt |
|---|---|---|
| tt | 42.38 | 1.00 |
| ss_m40_1v1 | 90.94 | 2.15 |
| sf_m40_1v1 | 95.13 | 2.24 |
| fs_m40_1v1 | 46.48 | 1.10 |
| ss_125_1v1 | 62.86 | 1.48 |
| ff_125_1v3 | 26.66 | 0.63 |

The delays are the `delay_ns` figures that signoff printed. The ratios were worked out from them. Note that the slowest corner is sf_m40_1v1, not ss_m40_1v1. The earlier figures of 42 ns at tt and 91 ns at ss_m40_1v1 are confirmed.

## Run

The run was made on commit 250a046, on the schematic, with no uncommitted change to the files that it reads other than those of this study.

```
signoff sim study/clock/delay_chain.toml delay_chain --schematic -j 2 --out build/study/delay_chain
```

## Notes on the testbench

signoff refuses a bench that instantiates none of the configuration's cells, so the stage is a cell of its own in `study/clock/delay_chain.toml`, with no layout. signoff drops a deck's own copy of a configured cell and simulates the cell's schematic, so the stage is defined only in `delay_stage.spice`, which the deck includes. The deck still runs by hand from `study/clock/` with `ngspice -b delay_chain.sp`.

The measure is named `delay` and holds seconds, and `delay_ns` is printed after it. signoff reads every value printed under a name, so a measure named `delay_ns` would have given that figure in seconds as well.
