# Amplifier pair at the corner crossings

The amplifier bench was run on the schematic of `amplifier_pair` at tt and at the 40 crossings of process (tt, ss, ff, sf, fs), temperature (-40 C, 125 C), supply (1.1 V, 1.3 V) and passives (resistors and capacitors both low or both high). The corners are listed in `study/amplifier/crossings.toml`, and the four budget rows come from `signoff/amplifier_pair.toml`.

Every row was met at all 41 corners. The table is the `spec/table.md` of the run, as signoff wrote it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain A of each half at its trip point | at least 8.5 | 9.629 | V/V | sf_125_1v3_rc_high | 9.629 | 24.034 | met on the schematic |
| effective transconductance of each half at its trip point, A divided by the output resistance | at least 110 | 119.05 | uS | sf_m40_1v1_rc_high | 119.05 | 875.59 | met on the schematic |
| supply current of both halves and the bias branch, at the trip point | at most 125 | 112.2 | uA | fs_125_1v3_rc_low | 6.5712 | 112.2 | met on the schematic |
| swing asymmetry of each half at plus and minus 18 mV about the trip point | at least -25, at most 25 | 10.865 | mV | ss_m40_1v3_rc_high | -6.8245 | 10.865 | met on the schematic |

## Run

The run was made on commit 250a046, with two ngspice runs at once, in 30 s of wall time. The working tree held uncommitted changes by other work in progress, but none to `benches/`, `cells/` or `signoff/`, and every run's `cells.spice` holds the devices of the committed `cells/amplifier_pair.spice`.

```
signoff sim study/amplifier/crossings.toml amplifier --schematic -j 2 --out build/study/crossings
```

To repeat it, run the same command from the project's root. The values at each corner are in `build/study/crossings/spec/values.csv`.
