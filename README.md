# wharf-null

wharf-null is an offset-cancelled comparator front end for SKY130 at 1.2 V, with `wharf`, the Python tool that sizes it, writes its netlists and layouts, and predicts its figures. Each half of the block has a CMOS-inverter amplifier between an input storage capacitor C1 and an output storage capacitor C2. During phi1 each amplifier is reset to its trip point while C1 samples the opposite input and C2 is held at vcm. During phi2 C1 moves to the half's own input, so the outputs vop and vom settle at vcm plus and minus A times the input, with the offsets of both amplifiers removed. A latch decides at the end of phi2.

The specification is `signoff/offset_comparator.limits.toml`, a copy of the locked limits. The block is built one cell at a time, and every part that is not built yet stands in `signoff/pending` with its reason.

Today `wharf` reads the sizes, writes the schematic netlist and draws the layout of the amplifier pair, builds device tables from the kit's models, and solves the amplifier pair at its trip point from those tables at any corner of the specification. The solver predicts the drawn cell, because it adds the wiring capacitance of the cell's last extraction to the devices. The paper's phase equations, the budget terms of every row and the memory error of the two phases turn those figures into the block's, and `wharf size` searches the amplifier pair's sizes, C1 and C2 under every row at its worst corner, then draws, extracts and searches again until the input capacitance settles (`doc/sizing_engine.rst`). A two-phase study bench with ideal switches stands in for the rest of the block until its cells are built.

## Setting up and running

You need the tools listed below on the machine, and Python 3.11 or newer. PDK_ROOT must be set to the folder that holds the kit's `sky130A` folder, because `signoff`, the benches and `wharf` read the models, layer map and rule decks from `$PDK_ROOT/sky130A`. On the project's machine that folder is `/opt/pdk` (`export PDK_ROOT=/opt/pdk`), which `.ci/run` also takes when PDK_ROOT is not set. From the project's root, two commands set everything up:

```
make          # virtual environment, device tables, netlists and layouts, then signoff run
make test     # device tables, then the tests
```

`make` builds the device tables into `build/devices/`, writes the netlists to `build/cells/` and the layouts to `build/gds/`, and then runs `signoff run signoff/offset_comparator.toml`. The tables come first because the planted fault offset_formula runs the phase comparison, which reads them. Only a last line of `SIGNOFF PASS` means that the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the block is not signed off. The run leaves its figures in `build/signoff/offset_comparator/`, which every run empties first:

| file | contents |
|---|---|
| `spec/table.md` | the specification table, with the worst value of each row, the corner where it occurs and whether the row is met |
| `spec/values.csv` | every value of every row at every corner, with the netlist (schematic or layout) that gave it |
| `report.json` | the verdict, the figures and every check with its items |

Every sign-off run also prints a note for each row of `signoff/pending` that begins with `tool:`, saying that nothing fails under the row and that it should be removed. These rows stay. Each stands for a part that is not built yet (the comparator's own layout and LEF, its planted faults, its hand-over views, its two stretch rows and the goals of predictions that the sizing engine does not make yet). A part that is not built has no item that can fail, so signoff finds nothing under its row, and the row's reason starts with `tool:` to say so. A row is removed when its part is built and passes.

`make test` builds the device tables, netlists and layouts first, because some tests read the tables and some simulate the extracted layout. `make tables` builds the device tables into `build/devices/` and rebuilds only those whose decks or kit models changed. A missing, stale or garbled table is an error that names the table's file, and `make tables` rebuilds it. A table whose file is whole but holds a number that is not finite is not seen as garbled until it is read, so the error then says to remove its folder before `make tables`. The tests print their progress as they run, and a `signoff sim` that takes longer than 10 s prints how many bench runs it has started every 10 s.

`make characterise` runs the studies that sign-off leaves out (the corner crossings, 40 mismatch samples of the halves' gain difference, the clock delay chain and the seconds per bench run), which take several minutes.

`make clean` removes everything under `build/` except the device tables in `build/devices/`, which take about 2.4 GB and about 12 minutes on two cores to rebuild. `make distclean` removes all of `build/`.

`make check-layout` runs the project's own layout check on every drawn cell. `make wiring` extracts the drawn amplifier pair and writes its wiring table, `cells/amplifier_pair.wiring.toml`, which the solver reads. `make benchmark` times the solver against `signoff sim`, and the table build from nothing on each worker count of BENCHMARK_JOBS. `.ci/run` is the continuous-integration job. It checks the tools, installs the package into `.venv`, builds the device tables and every netlist and layout, runs the layout check, runs `make test`, runs `signoff run` whole, prints `signoff/pending` and prints the wall time of every stage. It works with an empty HOME.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC in KLayout and Magic, LVS with netgen, extraction and the benches on the extracted netlists; `signoff sim` gives every bench figure that the tests and studies use |
| ngspice | the benches, run by `signoff` or by hand |
| Magic, netgen, KLayout | called by `signoff` |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | models, layer map and rule decks |

The Python packages are numpy, scipy, sympy, jinja2 and klayout, with pytest for the tests, all installed from PyPI by `make venv`. Every package named in the requirements is served by PyPI, so none stands in for another. No apt packages are needed beyond the tools above.

### Wall times

The times below are the stage wall times of `.ci/run` on a clean clone of commit aadd5e4, pinned to two cores with `taskset -c 0,1` and run with an empty HOME. `.ci/run` runs the same steps as the two commands, so `make` on a fresh machine takes about the install, table, netlist, layout and sign-off stages, and `make test` after it the test stage.

| command | stages of `.ci/run` | wall time |
|---|---|---|
| `make` with the tables built | install, netlists, layouts, signoff run | 420 s |
| `make tables` from nothing | device tables | 757 s |
| `make test` with the tables built | tests | 2301 s |
| `.ci/run`, whole | every stage | 3479 s |

The tests take most of the time, and the 400 mismatch samples of the solver comparison take the largest share of them.

A full `wharf size --jobs 2` took 1895 s on commit 0b5ac6e, pinned to two cores with `taskset -c 0,1` (`doc/sizing_engine.rst`, section "The search"). No stage of `.ci/run` runs it.

### ngspice processes

`make`, `make tables`, `make test` and `make characterise` run at most JOBS ngspice processes at once in every `signoff run`, `signoff sim` and table build that they start. JOBS is 4, or the number of cores if the machine has fewer, and `make JOBS=N` sets another count. `make test` passes JOBS to the tests, and a JOBS that is not a whole number of 1 or more fails every test that runs `signoff sim`. A few runs keep their own count, because they measure it:

| run | ngspice processes |
|---|---|
| the table build of `make benchmark` (`study/engine/table_build.py`) | 2, then 8, set by `make benchmark BENCHMARK_JOBS="2 4"` |
| the bench timings of `study/engine/speed.py` and `study/amplifier/bench_seconds.py` | 1 |

## The wharf command

`make venv`, which `make` and `make test` run first, installs the package and its `wharf` command into `.venv/`, so `wharf` is not on your PATH. You run it as `.venv/bin/wharf`, as `.venv/bin/python -m wharf`, or as plain `wharf` after `source .venv/bin/activate`. Its default paths (the sizes file, the limits and `build/devices/`) are relative to the project's root, so run it from there or give the paths.

| command | does |
|---|---|
| `wharf netlist SIZES FOLDER [--cell NAME]` | writes the schematic netlist of every registered cell, or of the named ones |
| `wharf layout SIZES FOLDER [--cell NAME] [--kit KIT]` | draws the GDS of every registered cell, or of the named ones |
| `wharf tables [--jobs N]` | builds the device tables that are missing or stale into `build/devices/`, one ngspice run of one thread for each table, with a line for each |
| `wharf amplifier --corner NAME [--c1 1p --c2 0.5p] [--sizes FILE] [--schematic]` | solves the amplifier pair at one corner of the specification, or at every one with `--corner all`, and prints its figures as `name = value` lines; it predicts the drawn cell, or the schematic with `--schematic` |
| `wharf size [--topology NAME] [--seed N] [--screening N] [--evaluations N] [--jobs N] [--rounds N] [--no-draw] [--out FILE]` | screens every topology of the amplifier pair, searches the best one that the layout draws, then draws, extracts and searches again until the input capacitance at tt moves by less than 2 %; writes `targets/comparator_1v2.sizes.toml` with the record of the search, and C1 and C2 into `benches/conditions.spice` |
| `wharf budget [--corner NAME] [--sizes FILE]` | prints every budget term of each row of the specification at the corner where the row lies nearest its limit, or at one corner, and ends non-zero when a row is unmet |
| `wharf device MODEL --corner PROCESS --temp T --w W --l L --nf N --vgs V --vds V [--vbs V]` | looks one device up in the tables as drawn, W being the total width of its N fingers, and prints `id_ua`, `gm_us`, `gds_us` and `cgg_ff` |
| `wharf check-layout GDS CELL [--kit KIT]` | checks one drawn cell for mirror symmetry about its axis, closed guard rings, a dummy on the supply at each end of every diffusion island and input wiring that crosses output wiring, prints one line per finding and what it checked, and fails on any finding |

## Cells

| cell | state | schematic | layout |
|---|---|---|---|
| amplifier_pair | sized by `wharf size`; drc, lvs and pex clean, no finding of the layout check, and its four budget rows met at all 25 corners in the sign-off run of `doc/amplifier_pair.rst` | `cells/amplifier_pair.spice` | `wharf.cells.amplifier_pair` |
| offset_comparator | not built | | |

Each cell has one module under `wharf/cells/`, which holds its device table, size slots, netlist template, floorplan and layout steps, and the rules of its layout check (its mirror axis, the shared nets drawn on the axis and the band about it where they are excepted, the known asymmetries with their reasons, the supply of each channel's dummies and the input and output nets that must not cross). `wharf/cells/register.txt` lists the cells, and the command line, the Makefile and the tests read it. To add a cell, you write its module, add its name to the register and give it a `[[cell]]` entry in the sign-off configuration. Shared device primitives, the placer, the routing and the layout check are in `wharf/layout/`.

Each `[[fault]]` of the sign-off configuration is a patch under `tests/faults/` that `signoff run` applies to a copy of the project. The three layout faults (the p-tap guard ring left out, the end dummies of the nmos row left out, and the header of half a widened by 1 %) rebuild the layout and must make `make check-layout` report them.

Every netlist and layout is generated from `targets/comparator_1v2.sizes.toml`. The committed netlists in `cells/` are generated files, and `signoff run` fails when they differ from a fresh build. The netlist writer gives every MOS its source and drain area and perimeter from the stripes that the floorplan draws, so schematic simulations carry the junction capacitance of the layout but not its wiring. A dummy finger beside a node is an off transistor from that node to its supply, and the schematic lists it. See `doc/amplifier_pair.rst` for the amplifier pair's design and figures.

## Ports and timing

The block's interface, as planned for the whole comparator:

| port | direction | function |
|---|---|---|
| inp, inm | input | differential input, common mode 0.6 V |
| vcm | input | output common-mode reference, 0.45 V to 0.75 V |
| phi1 | input | offset storage, high from 0 ns to 45 ns of each 100 ns period |
| phi1e | input | early reset phase, high from 0 ns to 35 ns, from the same source as phi1 |
| phi2 | input | amplification, high from 50 ns to 95 ns |
| strobe | input | latch evaluates while high, from 92 ns to 142 ns |
| outp, outm | output | decision, held for a full period |
| vdd, vss | supply | 1.2 V nominal, 1.1 V to 1.3 V |

The early reset phase is an input because the reset switches must open about 10 ns before phi1 falls, and no buffer inside the block can anticipate that edge. A four-stage inverter chain that takes 42 ns at tt takes 91 ns at ss, -40 C, 1.1 V and 95 ns at sf, -40 C, 1.1 V (`study/clock/delay_chain.md`).

The decision depends on the input in both phases, because C1 samples the opposite input in phi1 and its own in phi2. The differential output is A times the sum of vid at the end of phi1 and vid at the decision. inp and inm, including their common mode, must therefore be settled by 10 ns and held until 100 ns of each period. The transient bench changes them only at the edges of that window.

## Layout of the repository

| path | contents |
|---|---|
| `wharf/` | the Python package: sizes reader, cell register and cell modules, netlist writer, device tables and their lookup (`wharf.devices`), amplifier solver (`wharf.inverter`), phase equations (`wharf.phases`), budget terms (`wharf.budget`), memory error (`wharf.memory`), the study bench's predicted figures (`wharf.frontend`), the sizing search (`wharf.sizing`), wiring tables (`wharf.wiring`), bench conditions (`wharf.conditions`), the stock gm/ID reference (`wharf.stock`), layout primitives, placer and routing |
| `targets/` | the chosen sizes |
| `cells/` | generated schematic netlists and wiring tables |
| `benches/` | ngspice decks; `amplifier.sp` is a sign-off bench, which drives the halves in opposite directions as phi2 does (`--at diff=0` moves one half and holds the other), and `amplifier_op.sp`, `amplifier_input.sp`, `amplifier_phi1.sp`, `node_cap.sp` and `node_coupling.sp` are characterisation benches for `signoff sim`, which find from the operating point whether the cell has a header for each half (`hdr_a`, `hdr_b`) or one shared (`hdr`, printed as `cap_hdr_ff` and `gm_hdr`); `conditions.spice` holds the bench conditions that the decks include and the solver reads (the swing step, the AC frequency, the latch load, C1 and C2) |
| `signoff/` | the sign-off configuration, the amplifier pair's entries, the locked limits and the pending list |
| `study/` | the studies, their configurations for `signoff sim` and their records; `study/frontend/` holds the two-phase study bench that stands in for the block |
| `doc/` | the design review table, the cell reports and the figures of the runs that they cite |
| `tests/` | the tests, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |

`benches/` holds a `.spiceinit` with the kit's ngspice init, so a deck run by hand gives the sign-off figures. To run the amplifier bench by hand at tt, go to `benches/` and run `ngspice -b amplifier.sp`.

signoff's run record (`signoff run --record` and `runs/signoff.csv`) serves digital blocks only, so it keeps nothing for this analog block. In its place, the `spec/values.csv` of every sign-off run that a document cites is committed under `doc/runs/`, named by its commit.
