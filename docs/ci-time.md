# CI time (DR-6)

Budget: `.ci/run` within 60 min on 2 cores (architecture section 10). Figures below are from one
run of `.ci/run` on a clean clone with an empty HOME, 2026-12-24, on an 8-core machine of this
kind (the run of commit 3bdb191; `.ci/run` printed `ci: make test took 252 s`); signoff's own
per-check seconds are from its output in that run, and `make analyse-tt` was timed once more
alone in the same clone afterwards. The venv, GDS, ring and unit-test rows are from the run of
commit 69cb5e2 (issue 2) and were not timed again.

| check | runs in one CI run | measured |
|---|---|---|
| `make venv` (pip: klayout, numpy, pyyaml, psutil, pytest) | 1 | 21 s (run of 69cb5e2) |
| `make gds` (tile pair, array, mirror_p, mirror_n) | 4 tilings | 2.9 s (run of 69cb5e2) |
| `make check-rings` | 4 ring checks | 1.3 s (run of 69cb5e2) |
| `make unit` (pytest) | 216 tests, about 40 ngspice runs on stand-in cells | 4.8 s |
| `make analyse-tt` (`patlo analyse ldo --corner tt`) | 20 ngspice runs: 3 .op, 6 lstb, 6 psrr, 1 psrr_tran, 2 fault copies, 2 on ldo_nofollower | 110 s alone (2 threads) |
| signoff `drc` | 4 KLayout DRC runs | 8 s |
| signoff `lvs` | 4 Magic extractions, 4 netgen matches (8 items) | 1 s |
| signoff `pex` | 4 extractions | 1 s |
| signoff `faults` | 2 copies, each `make gds`; ring_spacing: DRC on 4 cells; ring_side_missing: `make check-rings` | 10 s |
| signoff `spec` | 178 ngspice runs on the LDO schematic: op 94 (14 at the corners, 80 mismatch), lstb 42, psrr 42 | 105 s |
| whole `.ci/run` | | 252 s for `make test` |

Run count: about 240 ngspice runs, 8 Magic extractions, 8 KLayout DRC runs (4 in the faults'
copy). The architecture's estimate for the finished LDO is about 300 ngspice runs; the layout's
items and the benches of the next issue will add to it. The whole `.ci/run` used 16 min of CPU
time (user, from `time`), so on 2 cores it would take about 8 min or more, within the budget.

## Tiler benchmark (not a test)

`make bench-tiler` (tests/bench_tiler.py): sg13_hv_nmos units, 1 x 1 um, in ten rows, with a
ptap ring, placed in memory (no GDS written), run 2026-12-24 on this machine:

| units | seconds |
|---|---|
| 100 | 0.08 |
| 1,000 | 1.04 |
| ratio | 13.2 |

The ratio is above 10: the stub-clearance sweep and the ring's contact rows grow faster than the
unit count. At 1,000 units it is still about a second.
