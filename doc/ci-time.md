# CI time (DR-6)

`.ci/run` must finish within 60 min on 2 cores. The figures below are from one run of `.ci/run`
on a clean clone with an empty HOME and a copy of the shared lock beside it, 2026-12-25, on an
8-core machine of this kind (the run of commit 693f864, which printed `ci: make test took 390 s`;
`time` gave 6 min 30 s real and 30 min 17 s of user CPU). signoff's per-check seconds are from
its output in that run. The rows for `make gds`, the sweep's tiling and `make check-rings` were
timed alone in the same clone afterwards; `make analyse-tt` and `make venv` are from earlier
runs, named in the table, and were not timed again.

| check | runs in one CI run | measured |
|---|---|---|
| `make venv` (pip: klayout, numpy, pyyaml, psutil, pytest) | 1 | 21 s (run of 69cb5e2) |
| `make gds` (tile pair, array, mirror_p, mirror_n; `build part` on the ten MOS parts of the LDO) | 14 tilings | 9.3 s |
| `make sweep`, tiling (`python -m patlo.sweep`, in one process) | 55 cases: 40 tiled, 15 refused | 2.4 s |
| `make sweep`, signoff `drc` and `lvs` on signoff/sweep.toml | 40 KLayout DRC cells; 40 Magic extractions and netgen matches | 18 s and 14 s |
| `make check-rings` | 14 ring checks | 4.2 s |
| `make unit` (pytest) | 559 tests, the bench tests on stand-in cells (run of 58129af: `558 passed, 1 xfailed in 17.32s`) | 17.3 s |
| `make analyse-tt` (`patlo analyse ldo --corner tt`) | 34 ngspice runs: 9 .op (3 loads, 6 at the line regulation supplies), 6 lstb, 6 psrr, 1 psrr_tran, 1 loadreg, 2 linereg, 2 noise, 2 drain-noise decks, 3 fault and rival copies, 2 on ldo_nofollower | 112 s alone (2 threads, 146 s of CPU; run of 9570208) |
| signoff `drc` | 14 KLayout DRC cells | 9 s |
| signoff `lvs` | 14 Magic extractions, 14 netgen matches (28 items) | 3 s |
| signoff `pex` | 14 extractions (pass_array and follower with wire resistance) | 3 s |
| signoff `spec` | 269 ngspice runs on the LDO schematic: op 94 (14 at the corners, 80 mismatch), lstb 42, psrr 42, linereg 14, loadreg 7, step 14, startup 56 | 184 s |
| signoff `faults` | 5 copies: ring_spacing (DRC on the cells of make gds), ring_side_missing (`make check-rings`), gate_contact_off_grid (`make sweep`), wires_without_current (`make unit`), half_pass_array (`make views-ldo`, load_regulation at 7 corners) | 38 s |
| `make check-rules` (`python -m patlo.rules`, in one process) | 54 cells measured: the 14 of `make gds` and the 40 tiled by the sweep (run of 58129af, timed alone in its clone) | 2.6 s |
| `make passives` | 3 ngspice runs at tt on the extracted vg_filter, miller_cap and divider (timed alone in the work tree at commit 2719e4c) | 33 s |
| whole `.ci/run` | | 390 s for `make test`; 400 s in the run of 58129af, with `make check-rules`; 477 s in the run of c2b97ef (7 min 57 s real, 34 min 43 s of user CPU), with 17 cells, 85 sweep cases and `make passives` |

The 56 start-up transients (20 ms each, about 20 s of CPU apiece) are the largest share of the
spec check. The whole run used 30 min of CPU, so on 2 cores it would take about 15 min or more,
within the budget. The faults check reuses the spec check's clean figures. Run with
`--only faults` alone, signoff first runs every row on a clean copy with two workers, which took
1,039 s on this machine (2026-12-25), so that form is for a designer's bench, not for CI.

## Tiler benchmark (not a test)

`make bench-tiler` (tests/bench_tiler.py) places a two-row array (pattern AB/BA) of
sg13_hv_nmos units, 1 x 1 um, with a ptap ring, in memory (no GDS written), and gives the least
of three placements. Run in the clone of commit 693f864 after its CI run, 2026-12-25, on this
machine:

| units | seconds | ms a unit |
|---|---|---|
| 256 | 0.198 | 0.774 |
| 1,024 | 0.790 | 0.772 |
| 4,096 | 2.312 | 0.564 |

The time a unit at 4,096 units is 0.73 times that at 256, so the cost grows linearly with the
unit count. The tiler of commit c0502a1, timed on the same array in the same session (one
placement each), took 0.121 s for 256 units (0.473 ms a unit), 0.673 s for 1,024 and 8.774 s for
4,096 (2.142 ms a unit, 4.5 times that at 256). Its gate contact searched the GatPoly and Activ
shapes of the unit on every unit, and each search made KLayout bring the growing top cell up to
date; the contact is now worked out once a unit kind.

## Rule measure benchmark (not a test)

`make bench-rules` (tests/bench_rules.py) writes the arrays of the tiler benchmark to GDS and
gives the least of three runs of `patlo check rules` on each. Run in the clone of commit 58129af
after its CI run, 2026-12-25, on this machine:

| units | seconds | ms a unit |
|---|---|---|
| 256 | 0.234 | 0.915 |
| 1,024 | 0.884 | 0.863 |
| 4,096 | 3.967 | 0.969 |

The time a unit at 4,096 units is 1.06 times that at 256. The LU.b bisection takes a fixed count
of steps for a given cell size, and the space check looks only at metal within the search
distance of each edge, so the cost grows with the shapes of the cell.

## Random probe (not a test)

`make probe-tiles` (tests/probe_tiles.py) draws 150 tile commands with seed 1 across every
device kind (cap_cmim from commit c2b97ef on), size, pattern, ratio and dummy count that the CLI
accepts, and signoff judges the tiled ones with drc and lvs. The last run (2026-12-25, work tree
at commit c2b97ef with the probe's cap_cmim draws, doc/runs/probe-tiles.txt) tiled 121 and
refused 29, each for the latch-up distance to the ring. Of the tiled, 115 were clean and 6 failed
drc, every one of them a MIM tile and every one on MIM.gR alone. That rule bounds the MIM area of
a whole chip, and signoff's run summed it over all the probe's cells (529,919 um2), so it is
listed as a `tool:` row in signoff/pending. It takes about 3 min on this machine and is not part
of CI.
