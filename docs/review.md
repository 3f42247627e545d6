# Design review table

The findings below come from the design review held before any design work, and from a second set of cases raised later from the architecture and the specification. This table lists every finding, the test or run that must show it, and where it stands. A finding is done only when that test or run exists and passes in `make test`.

## Design review

| ID | Finding | Test or run that shows it | Status |
| --- | --- | --- | --- |
| O1 | The primitives cannot draw every device of the amplifier and the sensor | `kemrak::row` draws any list of devices with their own nets. The showcase cells `row_small`, `row_medium` and `row_large` in the primitive sign-off, and amplifier and sensor layouts with no device outside a library cell | Started. `kemrak::row` exists and the three mirrors are built on it. Done with the row showcase cells of the next item |
| O2, L2, B4 | Sizing at the typical corner misses the crossing at slow hot corners and phase margin at fast cold ones | The sizing test: predicted crossing at tt and at ss_1v62_125 against ngspice on the schematic, within 15% | Comes with the sizing script |
| O3, L1, B1 | The slew step leaves the input pair's common-mode window | The sizing test on the window, and `dc.cm_low_v` and `dc.cm_high_v` at every corner | Comes with the sizing script and the `dc` bench |
| O4, L1 | The sensor puts the amplifier's inputs at VBE, below the window | `startup` at every corner, and the crossing study of the sensor at 125 C | Comes with the sensor |
| O5 | The structure check's dummy rule does not match the drawing | Planted copies with one ring side, one end dummy, one dummy MiM unit and one dummy resistor segment deleted, each failing, and every clean showcase cell passing | Comes with the structure check. The row already draws each end dummy with gate, source and drain on one net |
| L3, B3 | Three planted amplifier faults cannot move the row they are aimed at | The prediction beside each patch in `tests/faults/`, and the faults check | Comes with the amplifier faults |
| L4 | Magic in batch mode exits 0 after a refused parameter | `tests/refusal_test.tcl`: 28 refused cases (missing and unknown keys, non-numeric, negative and below-minimum sizes, fractional and zero finger counts, K below 1, a wrong kit name, an order that can't share diffusions, and a mirror that can't be placed in common centroid), each with a non-zero status, the parameter named and no view written, and three cases that must build | Done |
| L5 | One voided Monte Carlo sample erases a whole row | A test patch that breaks one sample and checks that `pass` is 0, not void | Comes with the `yield` bench |
| B2 | The CI run count leaves no room | `docs/budget.md`, renewed when a bench is added, and CI under 60 minutes | Started. The budget holds the primitive run |
| B5 | Each step of the order of work is several items | The issues as filed | Done. The order of work has about twenty items |

## Second review

These cases were found by reading the architecture and the specification. No part that they name is built yet, so each rule below is written into the part's open row in `signoff/pending` and must hold when the part is built.

| Case | Failing case | Rule for the part | Status |
| --- | --- | --- | --- |
| S1 | Phase margin read at the first unity crossing passes an amplifier whose loop gain rises above unity again after the first crossing, as with Cm2 cut to a quarter | `pm_deg` is the least phase margin over every unity crossing up to 1 GHz and `ugf_mhz` the first crossing, in `loop`, `yield` and the sizing script, which also counts the second-stage load capacitance | Not built yet. `docs/reports/nmc-crossings.md` shows the case on a small-signal model |
| S2 | A supply ramp alone does not prove that the sensor leaves its zero-current state | `started` is 1 only when the loop starts from a forced zero-current state (full supply, mirror gate at `vdd`, sense nodes at 0 V, then released) and from a fast and a slow ramp | Not built yet |
| S3 | Lift resistors in the two sensor branches multiply mirror mismatch in the PTAT current | The pnp array's shared base is lifted by one common resistor carrying a mirrored current, with no series lift resistors, and the spread budget counts mirror mismatch beside the amplifier's offset | Not built yet |
| S4 | The structure check takes a diode-connected end finger for a dummy | An end finger counts as a dummy only when its gate is on the body net, or when its gate, source and drain share one net. A 1:1 mirror with the input-side dummy deleted is a planted case that must fail | Not built yet |
