# kemrak

kemrak is a Magic layout library, written in Tcl, of the analog primitives that mixed-signal chips keep redrawing by hand, on the SKY130 PDK. Each primitive is a Tcl procedure that takes one parameter dictionary and writes a Magic cell (`.mag`), an xschem symbol (`.sym`) and an xschem schematic (`.sch`) from it, so the three views always agree. Its first customer is a three-stage amplifier with a recycling folded-cascode first stage and nested Miller compensation, and its second a temperature-sensor front end.

## Getting started

You need the tools below on your `PATH` and the SKY130 PDK under `$PDK_ROOT` (as `$PDK_ROOT/sky130A`).

| Tool | Named for the project | Installed and used |
| --- | --- | --- |
| `signoff` | the project's sign-off command | `signoff` 1.6 |
| Magic | 8.3 | 8.3.629 |
| xschem | 3.4 | 3.4.7 |
| netgen | any | 1.5.321 |
| ngspice | 45 | 45 |
| KLayout | 0.30 | 0.30.8 |
| Tcl | 8.6 | 8.6.16 |
| Python with the `klayout` module | 3, for the structure check (`PYTHON_EXE`, default `python3`) | 3.11.7 with klayout 0.30.12 |
| OpenVAF | any | OpenVAF-reloaded, which prints no version (not used yet) |

Two commands do everything on a fresh machine:

```
make          # every cell, symbol, schematic, netlist and GDS, under build/
make test     # make, then the project's tests, the structure check and every sign-off
```

`make` also streams every cell to GDS under `build/gds/`, writes the amplifier's sizes to `build/irnmc/sizes.tcl`, draws the amplifier's role cells from them, netlists its schematic to `build/spice/irnmc.spice` and its first stage to `build/spice/irnmc_core.spice`, places and routes the first stage as `build/mag/irnmc_core.mag`, and then the whole amplifier around it as `build/mag/irnmc.mag`. `make test` prints `N passed, N failed` for the project's own tests, then runs the structure check (`make check-structure`), then `signoff run signoff/primitives.toml` and `signoff run signoff/irnmc.toml`, then prints `signoff/pending`. It fails when a test fails, when the structure check fails or when a sign-off verdict is FAIL. `.ci/run` does the same with an empty `HOME`, which is how CI calls it.

## Sign-off

`signoff` is installed on the machine and is the project's sign-off. It runs the kit's DRC (KLayout and Magic), LVS with device sizes (Magic and netgen), parasitic extraction with wire resistance (`parasitics = "rc"`), the faults planted from `tests/faults/`, and the benches in `benches/` on the extracted netlists at all 21 corners, and holds each figure against the specification in `signoff/*.limits.toml`. Those files are copies of the locked specification and are never edited.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet. A release is cut only when that list is empty.

Both configurations set ngspice's KLU solver, which halves the time of an extracted run; the amplifier's `noise` deck takes the default solver back, because ngspice's noise analysis refuses KLU.

The guard rings' LVS items stay open as a `tool:` row, because signoff's LVS stops on a cell without a device, and `check/ring_nets.tcl` stands in for them (see the guard ring section of `doc/primitives.rst`).

The amplifier is laid out whole, and `signoff/irnmc.toml` names its layout with wire resistance, so every row of the specification runs on the extracted amplifier at every corner and every planted fault on an extracted copy. Its first stage, `irnmc_core`, is also a cell of its own there, signed off in DRC, LVS and extraction.

Three more targets serve the amplifier's design:

```
make sizes    # the amplifier's figures predicted at all 21 corners; exits 1 on a predicted miss
make tables   # the gm/Id, mismatch and MiM tables under design/irnmc/tables/, with ngspice
make mc-full  # 500 offset and yield samples of the extracted amplifier at four corners, reported in doc/reports/irnmc_mc_full.rst
```

The first stage's layout report (`doc/reports/irnmc_core_layout.rst`) is written by `benches/studies/irnmc_core_layout.sh`, and `benches/studies/irnmc_core_cost.sh` times the amplifier with its first stage extracted. The amplifier's margin for the layout is studied outside CI by `tclsh benches/studies/irnmc_cells_rc.tcl doc/reports/irnmc_cells_rc.rst`, which extracts every role cell, composes them into the schematic and runs the benches on it, and `benches/studies/irnmc_cells_cost.sh` times those runs (see the amplifier notes, section "Margin for the layout").

## Using the library

The user guide to the primitives is `doc/primitives.rst`. It shows how to build a cell from your own parameters, lists each primitive's parameters and ports, gives the showcase cells' measured figures, and keeps the notes on the kit that shaped the drawing and the schematic views.

| Document | Contents |
| --- | --- |
| `doc/primitives.rst` | user guide to the primitives, with the kit notes |
| `doc/blocks.rst` | user guide to placing and routing a block of built cells |
| `doc/amplifier.rst` | design notes of the three-stage amplifier: how it is sized, its predicted figures, its schematic and its measured rows at every corner |
| `doc/design_review.rst` | the review table: each finding, its fix and the test or run that shows it |
| `doc/budget.rst` | CI time on two cores, and the cost of one ngspice run |
| `doc/reports/` | study reports |

`make figures` redraws the guide's pictures from the built cells, with Magic and KLayout, and exports the amplifier's schematic with xschem.

## Folders

| Folder | Contents |
| --- | --- |
| `lib/` | the library, the Magic entry point and the netlist script |
| `tech/` | layer names, rule values and device names of the kit |
| `cells/` | showcase parameter tables and the script that builds them |
| `design/irnmc/` | the amplifier's design choices, sizing script, tables, role cells, schematics, the floorplans and routing tables of the first stage and of the whole amplifier, and the layout script |
| `benches/` | ngspice decks, one folder for each design, and `studies/` for runs outside CI |
| `signoff/` | sign-off configurations, the copied specification and `pending` |
| `check/` | the project's own checks: the structure check and the guard ring net check |
| `tests/` | tests of the project's own code, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | the user guide, the review table, the budget and study reports, in reStructuredText |
