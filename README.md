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
| OpenVAF | any | OpenVAF-reloaded, which prints no version (not used yet) |

Two commands do everything on a fresh machine:

```
make          # every cell, symbol, schematic and netlist, under build/
make test     # make, then the project's tests and every sign-off
```

`make test` prints `N passed, N failed` for the project's own tests, then runs `signoff run signoff/primitives.toml`, then prints `signoff/pending`. It fails when a test fails or when a sign-off verdict is FAIL. `.ci/run` does the same with an empty `HOME`, which is how CI calls it.

## Sign-off

`signoff` is installed on the machine and is the project's sign-off. It runs the kit's DRC (KLayout and Magic), LVS with device sizes (Magic and netgen), parasitic extraction, and the benches in `benches/` on the extracted netlists at all 21 corners, and holds each figure against the specification in `signoff/*.limits.toml`. Those files are copies of the locked specification and are never edited.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet. A release is cut only when that list is empty.

A guard ring alone holds no device, and signoff's LVS stops on such a cell with "the schematic holds no device". Those six items stay open in `signoff/pending` as a `tool:` row, and `check/ring_nets.tcl` extracts each ring with Magic in their place. It passes a ring only when it extracts as one net, the port `tap`, with no device.

## Using the library

Every Magic script runs through `lib/magic.sh`, which starts Magic with the kit's rc file and no display, and `lib/run.tcl`, which ends with exit status 1 on any Tcl error. To build a cell from your own parameters, write a short script and run it like this:

```
# mymirror.tcl
kemrak::build mirror {name bias_mirror device nfet_01v8 w 2 l 1 fingers 4 ratios {2 2}} build
```

```
lib/magic.sh mymirror.tcl
lib/netlist.sh build/xschem/bias_mirror.sch build/spice/bias_mirror.spice
```

A refused parameter stops the build with a message that names it, and no view is written.

### Mirror

`kemrak::mirror` draws an input of one unit and one output of K units for each entry of `ratios`, interdigitated on one diffusion strip, with an off dummy at each end and its own guard ring. Units are placed in pairs of fingers around a shared drain, mirrored about the centre of the strip, so every device has its centroid at the middle of the row.

| Parameter | Meaning |
| --- | --- |
| `name` | cell name |
| `device` | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` or `pfet_01v8_lvt` |
| `w`, `l` | width and length of one finger, in um |
| `fingers` | fingers of one unit, even |
| `ratios` | K of each output, whole numbers of at least 1 |
| `gate` | 1 for an external gate port, 0 (the default) for a diode-connected input |

The ports are `in`, then `out` (or `out1`, `out2` and so on for several outputs), `source`, `body`, and `gate` when it is external. The gate tracks run below the strip, the drain and source tracks above it, all on metal2, and `body` is the guard ring's metal1.

A fingers count that cannot be placed in common centroid is refused. With K = 3, for example, a unit needs four fingers.

### MOS row

`kemrak::row` is the general form that the mirror is built on. It places any list of devices of one type, each with its own drain, gate and source nets and finger count, in a given finger order on one strip. It flips each finger so that neighbouring fingers share a diffusion of one net, and refuses an order where that is impossible.

| Parameter | Meaning |
| --- | --- |
| `name`, `device`, `w`, `l` | as for the mirror |
| `devices` | list of dictionaries with `name`, `drain`, `gate`, `source` and `fingers` |
| `order` | device name of each finger, left to right (default: each device's fingers in turn) |
| `ports` | port order (default: nets in order of first use, then `body`) |
| `body` | name of the body net (default `body`) |

The end dummies have gate, source and drain on the net of the diffusion they share, so they are off and netgen drops them. A net that is both a gate and a diffusion net is joined by a metal2 strap beside the strip, and at most two nets can be joined that way.

### Guard ring

`kemrak::ring` draws a closed p-tap ring (`kind p`) or an n-tap ring in an n-well (`kind n`) around a box of `width` by `height` um, with contacts, li1 and a metal1 strap all round. Its one port is `tap`.

## Showcase cells

The showcase cells are listed in `cells/primitives.tcl`.

| Cell | Device | Finger W x L (um) | Input unit gate area (um2) |
| --- | --- | --- | --- |
| `mirror_small` | nfet_01v8 | 1 x 0.5 | 2 |
| `mirror_medium` | pfet_01v8 | 2.5 x 1 | 10 |
| `mirror_large` | nfet_01v8 | 4 x 2 | 32 |

All three mirrors have K = 3 and four fingers for each unit. The rings enclose boxes of 4 x 4, 10 x 10 and 40 x 40 um, in both kinds.

The cells in `cells/extremes.tcl` are signed off beside the showcase cells, so that every change to the generators is also drawn at their limits: the kit's shortest gate (0.15 um, where the gate contacts are staggered), the narrowest finger (0.42 um), a low-threshold pfet, a PMOS cascode pair, a mirror with two outputs and one with an external gate.

## Folders

| Folder | Contents |
| --- | --- |
| `lib/` | the library, the Magic entry point and the netlist script |
| `tech/` | layer names, rule values and device names of the kit |
| `cells/` | showcase parameter tables and the script that builds them |
| `benches/` | ngspice decks, one folder for each design |
| `signoff/` | sign-off configurations, the copied specification and `pending` |
| `check/` | the project's own checks |
| `tests/` | tests of the project's own code, with `cases/`, `fixtures/` and `faults/` |
| `docs/` | the review table and the budget |
