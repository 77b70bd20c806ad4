# CI time (DR-6)

`.ci/run` must finish within 60 min on 2 cores. The figures below are from one run of `.ci/run`
on a clean clone with an empty HOME and a copy of the shared lock beside it, 2026-12-25, on an
8-core machine of this kind (the run of commit 9570208, which printed
`ci: make test took 379 s`; `time` gave 6 min 19 s real and 30 min 29 s of user CPU). signoff's
per-check seconds are from its output in that run. `make analyse-tt` was timed once more alone
in the same clone afterwards. The venv, GDS and ring rows are from the run of commit 69cb5e2 and
were not timed again.

| check | runs in one CI run | measured |
|---|---|---|
| `make venv` (pip: klayout, numpy, pyyaml, psutil, pytest) | 1 | 21 s (run of 69cb5e2) |
| `make gds` (tile pair, array, mirror_p, mirror_n) | 4 tilings | 2.9 s (run of 69cb5e2) |
| `make check-rings` | 4 ring checks | 1.3 s (run of 69cb5e2) |
| `make unit` (pytest) | 385 tests, the bench tests on stand-in cells | 12.3 s |
| `make analyse-tt` (`patlo analyse ldo --corner tt`) | 34 ngspice runs: 9 .op (3 loads, 6 at the line regulation supplies), 6 lstb, 6 psrr, 1 psrr_tran, 1 loadreg, 2 linereg, 2 noise, 2 drain-noise decks, 3 fault and rival copies, 2 on ldo_nofollower | 112 s alone (2 threads, 146 s of CPU) |
| signoff `drc` | 4 KLayout DRC runs | 8 s |
| signoff `lvs` | 4 Magic extractions, 4 netgen matches (8 items) | 1 s |
| signoff `pex` | 4 extractions | 1 s |
| signoff `spec` | 269 ngspice runs on the LDO schematic: op 94 (14 at the corners, 80 mismatch), lstb 42, psrr 42, linereg 14, loadreg 7, step 14, startup 56 | 219 s |
| signoff `faults` | 3 copies: ring_spacing (DRC on 4 cells), ring_side_missing (`make check-rings`), half_pass_array (`make views-ldo`, load_regulation at 7 corners) | 14 s |
| whole `.ci/run` | | 379 s for `make test` |

The 56 start-up transients (20 ms each, about 20 s of CPU apiece) are the largest share of the
spec check. The whole run used 30 min of CPU, so on 2 cores it would take about 15 min or more,
within the budget. The faults check reuses the spec check's clean figures. Run with
`--only faults` alone, signoff first runs every row on a clean copy with two workers, which took
1,039 s on this machine (2026-12-25), so that form is for a designer's bench, not for CI.

## Tiler benchmark (not a test)

`make bench-tiler` (tests/bench_tiler.py): sg13_hv_nmos units, 1 x 1 um, in ten rows, with a
ptap ring, placed in memory (no GDS written), run 2026-12-24 on this machine:

| units | seconds |
|---|---|
| 100 | 0.08 |
| 1,000 | 1.04 |
| ratio | 13.2 |

The ratio is above 10, so the tiler's cost grows faster than the unit count. That is a fault of
its own, listed in `signoff/pending` as `patlo:tiler:time`.
