# CI time (DR-6)

`.ci/run` must finish within 60 min on 2 cores. The figures below are from one run of `.ci/run`
on a clean clone with an empty HOME and a copy of the shared lock beside it, 2026-12-25, on an
8-core machine of this kind: the run of commit 85f09a1, the first with the LDO's layout, which
printed `ci: make test took 491 s`; `time` gave 8 min 12 s real and 34 min 5 s of user CPU.
signoff's per-check seconds are from its output in that run. Rows marked with another run were
not timed again.

| check | runs in one CI run | measured |
|---|---|---|
| `make venv` (pip: klayout, numpy, pyyaml, psutil, pytest) | 1 | 21 s (run of 69cb5e2) |
| `make gds` | 12 cells (pair, array, mirror_p, mirror_n, and the LDO's eight), then the LDO's floorplan | in the 491 s |
| `make sweep`, signoff `drc` and `lvs` on signoff/sweep.toml | 85 cases: 62 tiled, 23 refused; 62 KLayout DRC cells, 62 Magic extractions and netgen matches | 14 s and 10 s |
| `make check-rings`, `make check-mim` | 13 cells' rings (the LDO's 14 rings among them); MIM of the LDO as drawn, as its cells and of 75 cells alone | in the 491 s |
| `make unit` (pytest) | `1203 passed, 4 xfailed`, the detector's stand-in and the adaptive tail's two .op among them | 89.8 s (run of b8a236d); 45.0 s with `1141 passed` (run of e424809) |
| `make analyse-tt` (`patlo analyse ldo --corner tt` with the three attempts) | 51 ngspice runs on the schematic: the 34 of before, the step bench with the .op at 10 uA and 1 mA for the design point and each attempt, and the adaptive bias's .op at 0 A and 2 mA | 112 s alone before the step's runs (2 threads, 146 s of CPU; run of 9570208); in the 899 s of b8a236d |
| signoff `drc` | 13 KLayout DRC cells, the LDO among them | 11 s (run of e424809) |
| signoff `lvs` | 13 Magic extractions and netgen matches (26 items; the LDO's 815 devices) | 3 s (run of e424809) |
| signoff `pex` | 13 extractions | 3 s (run of e424809) |
| signoff `spec` | 269 ngspice runs on the extracted LDO, with KLU: op 94 (14 at the corners, 80 mismatch), lstb 42, psrr 42, linereg 14, loadreg 7, step 14, startup 56; release_peak and restart_peak read the step and startup runs | 212 s; 327 s in the run of e424809, whose step bench solves with `reltol=1e-5`; 338 s in the run of b8a236d |
| signoff `faults` | 5 copies: ring_spacing (`make gds`, DRC), ring_side_missing (`make check-rings`), gate_contact_off_grid (`make sweep`), wires_without_current (`make unit`), half_pass_array (`make gds views-ldo`, load_regulation at 7 corners on its extracted layout) | 112 s; 301 s with the three layout faults of a4f1e32 (filter_short and miller_open each rebuild the layout and run 42 psrr or lstb points, swapped_input_pair its lvs); 398 s in the run of 32218e1, where miller_open also rebuilds the netlist; 302 s in the run of e424809 |
| `make check-rules` (`python -m patlo.rules`, in one process) | 74 cells: the 12 of `make gds` and the 62 tiled by the sweep | in the 491 s |
| `make passives` | 2 ngspice runs at tt on the extracted vg_filter and miller_divider | in the 491 s |
| whole `.ci/run` | | 491 s for `make test` (8 min 12 s real, 34 min 5 s of user CPU); 671 s in the run of a4f1e32, with eight faults (11 min 10 s real, 37 min 44 s of user CPU); 823 s in the run of 32218e1 (13 min 43 s real, 44 min 26 s of user CPU); 828 s in the run of e424809 (13 min 48 s real, 46 min 53 s of user CPU); 899 s in the run of b8a236d (14 min 59 s real for the whole `.ci/run`, 51 min 31 s of user CPU) |

The spec check on the extracted LDO took 212 s against 184 s on the schematic (run of 693f864),
because signoff solves it with KLU: with Sparse 1.3 one .op of the extracted netlist took 24 s.
The whole run used 34 min of CPU (47 min with the eight faults and the tighter step bench, in
the run of e424809, 52 min in the run of b8a236d), so on 2 cores it would take about 26 min or more, within the budget.
`make attempt` (about 15 min on 6 cores, 70 min of CPU) is not part of CI. The faults check reuses the spec check's clean figures. Run with `--only faults`
alone, signoff first runs every row on a clean copy with two workers, which took 1,039 s on this
machine (2026-12-25, on the schematic), so that form is for a designer's bench, not for CI.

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
