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
| signoff | sign-off of every view, needed by the project |
| IHP SG13G2 PDK | found at `$PDK_ROOT/ihp-sg13g2` |

## Set-up

On a fresh machine with these tools and `PDK_ROOT` set, two commands are needed:

```
make
make test
```

`make` builds every cell that has a layout script and extracts it. `make test` runs lutrim's own tests and then `signoff run signoff/cml_central.toml`, and it fails unless signoff ends with `SIGNOFF PASS` or `SIGNOFF OPEN`. CI calls `make test` through .ci/run.

## Command line

| command | result |
|---|---|
| `bin/lutrim build CELL ...` | build/gds/CELL.gds and build/lef/CELL.lef for each cell |
| `bin/lutrim build all` | the same for every buildable cell |
| `bin/lutrim cells` | the buildable cells, one a line |
| `bin/lutrim help` | a summary of commands and options |

The option `-kit NAME` selects the process kit, and ihp-sg13g2 is the only one known. A cell is buildable when cells/CELL.cdl and layout/BASE.tcl both exist, where BASE is the cell name without its version suffix (`_l`, `_m`, `_h`, optionally followed by `_at`). Each build runs in a fresh folder under build/tmp, and earlier views in build/gds and build/lef are replaced only when both new views were written. On any error lutrim prints exactly one line starting with `lutrim: ` to standard error and exits with status 1.
