# CI time budget

CI must end within 60 minutes on a two-core machine. The figures below come from one whole run of `.ci/run` on a clean clone at commit 84ecd36 (15 cells, the mirror bench at 21 corners), on an eight-core machine, with `make -j2`. The whole run took 34 s. Renew this table whenever a bench, a row, a cell or a fault is added.

## Steps

| Step | Seconds |
| --- | --- |
| `make -j2` (15 cells, their symbols, schematics and netlists) | 4.4 |
| `tests/refusal_test.tcl` (31 Magic runs) | 13.6 |
| `tests/ring_nets_test.tcl` | 3.9 |
| `tests/repeat_test.tcl` | 1.0 |
| `tests/views_test.tcl` | 0.3 |
| `tests/ports_test.tcl` | 0.0 |
| `signoff run signoff/primitives.toml`, wall clock | 6.6 |

## Checks of the primitive sign-off

Seconds that signoff gives for each check in `report.json` of the same run. The checks overlap, so their sum is more than the wall clock above.

| Check | Seconds | Items |
| --- | --- | --- |
| lock | 0.1 | 3 locked files |
| drc | 6.1 | 15 cells, KLayout and Magic |
| lvs | 2.4 | 15 cells, 6 rings open as a tool row |
| pex | 2.4 | 15 cells, capacitance only |
| spec | 3.5 | `mirror` bench, 21 corners, one ngspice run each |

The mirror bench took 3.5 s for 21 corner runs, about 0.17 s a run, which is far below the design review's estimate of 5 s of model parsing for each ngspice run. Later estimates should start from this figure.
