# lutrim

lutrim sizes, draws and characterises SiGe HBT current-mode logic (CML) cells for the IHP SG13G2 process, together with the TSPC CMOS back-end of a divide-by-N prescaler. The CML cells are constant-current differential gates on npn13G2 transistors with resistor loads, built from one- and two-level current trees. They run from a 2.5 V VCC, and the CMOS cells run from a 1.2 V VDD. Each CML gate comes in three power versions (suffixes `_l`, `_m` and `_h`).

Every cell is drawn by a script. The kit's KLayout PCells (library SG13_dev) place the devices, and a Magic Tcl script for each cell family assembles them on a common slice template in Magic batch mode with the kit's technology file. The schematics in cells/ are written by hand and never derived from the layout. Layouts go to build/gds and LEF views to build/lef.

The `signoff` command judges what lutrim builds: DRC, LVS against the schematic, the LEF views, function after extraction at every corner, and the project's own testbenches against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends with `SIGNOFF OPEN` has failed items, and every one of them is listed in signoff/pending with its reason.

## Tools

| tool | use |
|---|---|
| tclsh 8.6 with tcllib | runs lutrim and its tests |
| GNU make | the build and test targets |
| Magic 8.3 | layout assembly, LEF, extraction |
| KLayout 0.30 | device PCells of the kit |
| netgen | LVS |
| ngspice 45 | testbenches and characterisation |
| OpenROAD-flow-scripts with Yosys and OpenROAD | places and routes the counter block, found at `$FLOW_HOME` |
| Icarus Verilog | simulates the routed counter's netlist |
| signoff | sign-off of every view, needed by the project |
| IHP SG13G2 PDK | found at `$PDK_ROOT/ihp-sg13g2` |

## Set-up

On a fresh machine with these tools and `PDK_ROOT` and `FLOW_HOME` set, two commands are needed:

```
make
make test
```

`make` is the main job on its built-in default, the cells that exist. It draws every cell that has a layout script and extracts it with `signoff extract`. It then runs `signoff run signoff/cml_central.toml` once, which simulates every bench at the tt, ss and fh corners (the swept benches at 27 points of temperature and supply each). Beside it, `lutrim char all` characterises the TSPC row cells on their extracted netlists, and OpenROAD-flow-scripts places and routes the counter block of flow/counter. `make counter` writes the block's schematic and LEF from the routed database, extracts it with `signoff extract`, simulates its routed netlist in Icarus for function and again with derated SDF delays for timing. `signoff run signoff/tspc.toml` then judges the row cells with their Liberty and the routed counter as a block cell, and runs the counter bench on signoff's own netlist of it. `lutrim kitcheck` compares the tspc_dff_1 and tspc_div2_1 rows of the committed comparison with the kit's flip-flop (runs/tspc_vs_kit.csv) with this run. It then prints why signoff/cml_core.toml and signoff/demo.toml were not run, checks the typical figures of that run with `lutrim hand`, writes the datasheet table to build/cells.rst from the run's spec/values.csv, and prints the wall and CPU time of each stage. `make test` does the same, simulating nothing twice, then runs lutrim's own tests (ending with a line `N passed, N failed`), prints signoff/pending, and fails unless both signoff runs end with `SIGNOFF PASS` or `SIGNOFF OPEN`. CI calls `make test` through .ci/run, which installs the Debian packages it uses first (tcl, tcllib, make, rsync, patch, git, iverilog), and prints the wall and CPU time of `make test` beside the budget of 15 minutes and 60 CPU-minutes on 8 cores.

Two make targets are not part of CI, because they simulate for long and their results are committed as short reports. `make counter-range` runs every N of the counter at the design frequency at tt and ss on the netlist of the last tspc run and writes runs/tspc_counter_range.csv, whose worst N the counter bench takes. `make kit` characterises the kit's sg13g2_dfrbp_1 beside tspc_dff_1, runs it as a divide-by-two (benches/kit_divider.sp) in signoff's tspc_toggle decks of tspc_div2_1, and writes runs/tspc_vs_kit.csv, the source of doc/tspc_vs_kit.rst. `bin/lutrim counter paths` compares the slowest path of the routed counter in ngspice with OpenSTA and writes the derate factors of the gate-level timing run to runs/counter_derate.csv.

signoff is a tool this project needs and does not contain. Only its verdict `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failing item is listed, with its reason, in signoff/pending, which also names every part of the plan not built yet.

## What is built

| part | where | state |
|---|---|---|
| slice template | layout/slice.tcl, doc/template.rst | fixed by cml_buf |
| cml_buf_l, cml_buf_m, cml_buf_h | cells/, layout/cml_buf.tcl, lef/ | clean in DRC and LVS, figures in doc/cells.rst |
| cml_buf_array | sizing/cml_buf_array.tcl, layout/cml_buf_array.tcl, cells/ | the three versions abutted, clean in DRC and LVS |
| cml_and2_l, cml_and2_m, cml_and2_h | cells/, sizing/cml_and2.tcl, layout/cml_and2.tcl, lef/ | two-level AND with an rppd and rsil tail, clean in DRC and LVS, logic at every corner, figures in doc/cells.rst, and OR, NAND and NOR by exchanged wires |
| cml_and2_array | sizing/cml_and2_array.tcl, layout/cml_and2_array.tcl, cells/ | the three cml_and2 versions between two cml_buf_m, clean in DRC and LVS |
| benches | benches/tspc_toggle.sp, toggle_scan_tspc.sp and tspc_slew.sp (tspc_div2_1), benches/cml_buf.sp, cml_buf_timing.sp, cml_and2.sp, cml_and2_timing.sp, cml_and2_fmax.sp, cml_latch.sp, cml_latch_timing.sp, cml_div2.sp, cml_div2_timing.sp and cml_div2_fmax.sp (one template each for the three versions), cml_and2_duality.sp, soa.sp, ripple.sp, ring_m.sp, fmax_scan_m.sp, ring_and2_m.sp, fmax_scan_and2_m.sp, toggle_scan_div2_m.sp, ring_latch_m.sp | swing, tail and emitter current from operating points and DC sweeps; delay at fan-out one and at the standard load (from each input of cml_and2, clock-to-Q of cml_latch and cml_div2), fmax, toggle rate and self-oscillation of cml_div2, power; the truth tables of AND, OR, NAND and NOR; VCE; the supply ripple of the chain |
| design review | doc/design_review.rst | DR-3 (straps), DR-5, DR-6 and R3-1, R3-3, R3-5, R3-8 run for cml_buf and cml_and2, R2-1, R3-2 and R3-7 for cml_and2, R4-1 to R4-6 for the TSPC library and counter, the other rows pending |
| tspc_dff_1 | cells/tspc_dff_1.cdl, layout/tspc_dff.tcl, sizing/tspc_dff.tcl, lef/ | row cell on CoreSite, clean in DRC, LVS and abutment with the kit's cells |
| tspc_div2_1 | cells/tspc_div2_1.cdl, layout/tspc_div2.tcl, sizing/tspc_div2.tcl, lef/ | TSPC toggle cell without a clock buffer, drawn with tspc_dff_1's row procs (layout/row.tcl), clean in DRC, LVS and abutment; its toggle bench benches/tspc_toggle.sp takes CLK through the kit's sg13g2_inv_1 and divides at 5 GHz at tt and 3 GHz at ss, and benches/tspc_slew.sp shows it dividing with CLK ramps at its max_transition at every corner at -40, 25 and 125 C; figures in doc/cells.rst |
| TSPC Liberty and Verilog | lib/lutrim_tspc_typ_1p20V_25C.lib, lib/lutrim_tspc_slow_1p08V_125C.lib, cells/tspc_dff_1.v, cells/tspc_div2_1.v | written by `lutrim char`, judged by signoff's arcs, figures of tspc_dff_1 in doc/cells.rst; tspc_div2_1 is a flip-flop whose next state is its inverse, with no setup or hold, and its tables end at the CLK max_transition |
| tspc_dff_1 and tspc_div2_1 against the kit's sg13g2_dfrbp_1 | lutrim/compare.tcl, benches/kit_divider.sp, runs/tspc_vs_kit.csv, doc/tspc_vs_kit.rst | both extracted; the flip-flops characterised by `lutrim char` at tt and ss in `make kit`, the dividers run in the tspc_toggle deck; CI checks the tspc_dff_1 and tspc_div2_1 rows |
| tspc_counter | flow/counter, lutrim/counter.tcl, lutrim/gate.tcl, lutrim/timing.tcl, benches/tspc_counter.sp, runs/ | pulse-swallow counter of 26 tspc_dff_1, one tspc_div2_1 and kit cells, routed by OpenROAD-flow-scripts, a block cell of signoff/tspc.toml clean in drc, lvs and pex; FOUT2 is FOUT halved with a 50 % duty cycle; figures in doc/cells.rst |
| cml_latch_l, cml_latch_m, cml_latch_h | cells/, sizing/cml_latch.tcl, layout/cml_latch.tcl, lef/ | two-level latch, D on the upper pair, the cross-coupled hold pair beside it, CK on the lower pair, rppd and rsil tail; figures in doc/cells.rst |
| cml_div2_l, cml_div2_m, cml_div2_h | cells/, sizing/cml_div2.tcl, layout/cml_div2.tcl, lef/ | master and slave cml_latch trees in a loop with the clock follower inside, drawn as abutted slices, powering up with Q low; figures in doc/cells.rst |
| cml_div2_chain | sizing/cml_div2_chain.tcl, layout/cml_div2_chain.tcl, cells/ | cml_buf_m and two cml_div2_m abutted, the chain of the supply-ripple row |
| other CML cells, prescaler | | pending, see signoff/pending |

## Command line

The tclsh entry is bin/lutrim, because the Tcl package takes the name lutrim/ at the top of the tree.

| command | result |
|---|---|
| `bin/lutrim build CELL ...` | build/gds/CELL.gds and build/lef/CELL.lef for each cell |
| `bin/lutrim build all` | the same for every buildable cell |
| `bin/lutrim cells` | the buildable cells, one a line |
| `bin/lutrim bench TEMPLATE CELL` | run as a signoff command bench: fill benches/TEMPLATE.sp for CELL, run ngspice in `$SIGNOFF_DIR`, print its log |
| `bin/lutrim decks TEMPLATE ...` | run as a signoff command bench: each benches/TEMPLATE.sp in turn on `$SIGNOFF_NETLIST` in `$SIGNOFF_DIR`, their logs printed and kept together in run.log; the VCE bench soa runs its two decks this way, so that neither simulates all twelve cells at once |
| `bin/lutrim slew CELL` | run as a signoff command bench: benches/tspc_slew.sp for the toggle cell CELL, whose CLK comes straight from a source in rail-to-rail ramps at the largest CLK max_transition of the committed Liberty files; fails if a library, the cell, its CLK pin or a positive max_transition in ns is missing |
| `bin/lutrim counter logic` | the routed netlist (build/counter/tspc_counter.v) in Icarus Verilog behind an ideal 2/3 prescaler; fails unless every N from 4 to 33 divides |
| `bin/lutrim counter paths` | the slowest path of the routed counter at tt and ss in ngspice on build/extracted/tspc_counter.spice against OpenSTA, with each kit gate of the path alone; writes runs/counter_paths.csv and the factors by arc class (flop clock-to-Q, kit gates, clock tree) to runs/counter_derate.csv |
| `bin/lutrim counter sdf` | build/counter/tspc_counter_CORNER.sdf: OpenSTA's SDF of the routed counter scaled by the committed factors, with its static minimum period |
| `bin/lutrim counter timing` | the Icarus run again with `-gspecify` and the derated SDF at every N, the clock at the design period less the largest setup; fails on any SDF message, on a wrong N not listed as lutrim:timing:CORNER, and unless a run at 0.85 of the derated minimum period divides wrongly |
| `bin/lutrim counter bench` | run as a signoff command bench on `$SIGNOFF_NETLIST`: a power-up run at the design frequency with N at 5 and 4 and the worst N of runs/tspc_counter_range.csv, and a search of the highest clock in fixed input-frequency steps, behind a 2/3 prescaler model with exact edges |
| `bin/lutrim counter range` | every N from 33 down to 4 at the design frequency at tt and ss on the netlist and header of the last tspc run, in six sessions a corner; writes runs/tspc_counter_range.csv |
| `make counter` | places and routes flow/counter in build/counter/flow, copies 6_final.odb, 6_final.gds and the routed netlist to build/counter, writes the schematic tspc_counter.cdl and LEF from the database, extracts it with `signoff extract` and runs `counter logic`, `counter sdf` and `counter timing` |
| `bin/lutrim hand BENCH=LOG ...` | the typical figures of the benches against hand calculations and second simulations |
| `bin/lutrim table [SPEC] [OUT]` | the cml_buf and cml_and2 tables from SPEC/values.csv of a signoff run (default build/signoff/cml_central/spec and build/cells.rst), with each cell's swing range and largest tail current over the sweep; fails if an emitter carries more than 1 mA anywhere in the sweep |
| `bin/lutrim char CELL ...` or `char all` | characterise row cells on build/extracted/CELL.spice in ngspice sessions side by side, five a corner for a flip-flop (the tables, leakage and CLK pulse widths in one, the setup and hold searches of each D slew in one each) and one a corner for the toggle cell tspc_div2_1. The toggle cell is also clocked four times at each CLK slew of the tables in a slew check at tt, ss and ff, each at -40, 25 and 125 C (one short session at each condition that is not a library corner). The tables of both libraries stop at the last slew at which Q toggles exactly once on each rising edge at all nine conditions, and that slew is the max_transition of CLK. `char` writes build/lib/*.lib at tt and ss, build/verilog/CELL.v and build/char/datasheet.rst. It writes no deck that `lutrim deck` would fault, and fails if an energy is negative or its window had not settled, or if the second simulation at tt disagrees with the tables. A kit cell with a characterisation kind (sg13g2_dfrbp_1) gets only build/char/CORNER/CELL.results and its run record CELL.run |
| `bin/lutrim deck FILE ...` | reads characterisation decks as ngspice would run them, with an ideal flip-flop in place of the cell, or an ideal toggle cell where the cell instance has no data node, and fails on a source level other than 0 or VDD, a run that stops before its last edge has settled, a delay that triggers on another edge than the one that moves its target, a transition across two output edges, an energy window that ends before its edges settle, a leakage window with a moving edge, or a Q judged before its edges settle |
| `bin/lutrim compare CELL CELL [FMIN_LOG [TOGGLE_RUN]]` | build/char/compare.csv and compare.rst: the datasheet figures of two characterised cells at tt and ss and the runs that made them, with the lowest clock frequency of a dynamic cell from a tspc_fmin run log at 125 C (default build/signoff/tspc/spec/tspc_fmin/fh/run.log); then toggle_ghz and energy_fj at tt and ss and the area of tspc_div2_1, from TOGGLE_RUN/CORNER/run.log (default build/signoff/tspc/spec/tspc_toggle), and of kit_divider from build/kit/divider; fails if a results file, a run record, a log or a figure is missing, or if the kit divider ran on the decks of another run |
| `bin/lutrim kitdivider [TOGGLE_RUN]` | signoff's tspc_toggle deck of each corner (TOGGLE_RUN/CORNER/run.sp) with kit_divider of benches/kit_divider.sp in place of both instances of tspc_div2_1, on build/extracted/sg13g2_dfrbp_1.spice, run by ngspice with the run's own .spiceinit in build/kit/divider/CORNER; fails unless the deck's body is benches/tspc_toggle.sp. A divider that does not divide at the low end of the toggle search gets that end as toggle_below_ghz |
| `bin/lutrim kitcheck REPORT [FMIN_LOG [TOGGLE_RUN]]` | the rows of lutrim's own cells in a committed comparison against this run's results, tspc_fmin log, tspc_toggle logs at tt and ss and the LEF of tspc_div2_1; fails where one differs by more than 1 % (a time by more than 1 % and 0.5 ps), or a log, row or figure is missing |
| `bin/lutrim stages OUTPUT TIME [STAGE=TIME ...]` | the wall and CPU seconds (TIME, 'WALL CPU') of each CI stage, and the wall time of each check group of a saved signoff output |
| `bin/lutrim budget WALL CPU CORES` | the wall and CPU seconds of a whole `make test` beside the CI budget, and whether it is within it; a run over it stands in signoff/pending, and the command fails only on a missing or garbled time or core count |
| `bin/lutrim verdict FILE ...` | exit status 0 only if every saved signoff output ends with `SIGNOFF PASS` or `SIGNOFF OPEN` |
| `bin/lutrim help` | a summary of commands and options |

The option `-kit NAME` selects the process kit, and ihp-sg13g2 is the only one known. A cell is buildable when cells/CELL.cdl and layout/BASE.tcl both exist, where BASE is the cell name without its version suffix (`_l`, `_m`, `_h`, optionally followed by `_at`, or a drive number such as `_1` for the row cells). An array of abutted cells names its parts in sizing/CELL.tcl and is drawn from their built views, so `build all` draws arrays last. Each build runs in a fresh folder under build/tmp, which also holds the device GDS it writes and KLayout's temporary folder (the kit's PCell library writes files of fixed names there, which builds side by side, such as signoff's fault builds, would otherwise share), and earlier views in build/gds and build/lef are replaced only when both new views were written. The committed LEF, Liberty and Verilog of the row cells must equal the rebuilt ones, which signoff's rebuilt check compares. After a change that moves them, `make views` copies the rebuilt views over the committed ones. On any error lutrim prints exactly one line starting with `lutrim: ` to standard error and exits with status 1.

## Benches

One template serves every version of a cell family. A bench in signoff/cml_central.toml names `command = "bin/lutrim bench TEMPLATE CELL"` and `cell = "CELL"`. lutrim fills `@cell@`, `@version@` and each key of the version's sizing point (such as `@nx@`) into benches/TEMPLATE.sp, includes the corner's header and the cell's netlist that signoff passes in, and takes any other cell the deck instantiates (the `cml_buf_m` of the standard load, or the `cml_buf` that drives a `cml_and2`) from build/extracted, which `signoff extract` writes. Kit devices placed in a deck (npn13g2, rppd, rsil, such as the follower in front of a lower input) need no netlist. ngspice's notes on standard error go to run.err beside run.log, and both are printed. The swept benches (cml_buf.sp, cml_and2.sp, cml_latch.sp, cml_div2.sp) hold no transient. cml_buf and cml_and2 take one operating point in each input state. A held state of cml_latch or cml_div2 has a twin of the other sense, and an operating point alone can settle between the two, so each held state is reached by a short DC sweep whose points each start from the one before (see the comments of the two decks). The timing and fmax benches run at the three corners only, as stretch rows.
