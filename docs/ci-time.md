# CI time (DR-6)

Budget: `.ci/run` within 60 min on 2 cores (architecture section 10). Figures below are from one
run of `.ci/run` on a clean clone with an empty HOME, 2026-12-24, on an 8-core machine of this
kind (the run of commit 69cb5e2; `.ci/run` printed `ci: make test took 65 s`), and from timing each
make target once in that clone afterwards. signoff's own per-check seconds are from its output in
the same run.

| check | runs in one CI run | measured |
|---|---|---|
| `make venv` (pip: klayout, numpy, pyyaml, psutil, pytest) | 1 | 21 s |
| `make gds` (tile pair, array, mirror_p, mirror_n) | 4 tilings | 2.9 s |
| `make check-rings` | 4 ring checks | 1.3 s |
| `make unit` (pytest) | 131 tests | 2.8 s (3.5 s in the CI run) |
| signoff `drc` | 4 KLayout DRC runs | 11 s |
| signoff `lvs` | 4 Magic extractions, 4 netgen matches (8 items) | 2 s |
| signoff `pex` | 4 extractions | 2 s |
| signoff `faults` | 2 copies, each `make gds`; ring_spacing: DRC on 4 cells; ring_side_missing: `make check-rings` | 18 s |
| signoff `spec` | 0 ngspice runs (no bench yet) | 0 s |
| whole `.ci/run` | | 65 s |

Run count so far: 0 ngspice runs, 8 Magic extractions, 8 KLayout DRC runs (4 in the faults'
copy). The architecture's estimate for the finished LDO is about 300 ngspice runs.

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
