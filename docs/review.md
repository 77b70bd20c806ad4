# Review table

One row for each finding of the design review of the plan, with the test or run that handles it,
or the issue still to build it (then also in `signoff/pending`).

| ID | finding | handled by | state |
|---|---|---|---|
| DR-1 | follower filter of 5 MOhm, 5 pF does nothing at 1 kHz | issue 3: filter sized from the 1 kHz row at its fastest corner, PSRR budget per corner | not built; pending `patlo:analysis:ldo`, `ldo:spec:psrr_1k` |
| DR-2 | Iq at hot bcs corners with a constant-gm bias | issue 3: bias resistor rppd, `iq_ua` at all seven corners from the schematic's .op | not built; pending `patlo:analysis:ldo`, `ldo:spec:iq_zero_load` |
| DR-3 | `lstb` phase wraps; only the first crossing measured | issue 3: `cph()` referenced to DC, least margin over every crossing, `gm_db` in may_fail, tests on ideal loops | not built; pending `patlo:bench:lstb` |
| DR-4 | `make pex` falls back silently when kpex is absent | `make pex` exits 1 while not built (Makefile); the kpex flow and its tool: rule come later | not built; pending `patlo:pex:kpex`, `patlo:make:pex` |
| DR-5 | unmet stretch rows have no legal pending row | `signoff/pending` holds `patlo:stretch:psrr_1m`, `undershoot`, `area` with attempt n/3; `make release` exits 1 while not built | rows in place; release rule pending `patlo:make:release` |
| DR-6 | CI time over budget, run count unknown | `docs/ci-time.md` from this issue: each CI check with its run count and measured time; tiler benchmark; CLI defaults of 100-square resistor and 20 x 20 um MIM units | begun (issue 2) |
| DR-7 | half-pass-array fault rests on a thin margin | issue 3: full and half array current at the 2.7 V corners | not built; pending `patlo:fault:half_pass_array` |
| DR-8 | `psrr_tran` fit is solver noise at 10 mV | issue 3: 100 mV sine, tight tolerances in that deck, within 2 dB | not built; pending `patlo:bench:psrr_tran` |
| DR-9 | `{iload}` undefined in `loadreg` and `step` | benches/README.md lists each deck's parameters; `loadreg` and `step` own their sinks | not built; pending `patlo:bench:loadreg`, `patlo:bench:step` |
| DR-10 | nothing builds the GDS on a clean clone; faults never rebuild | `make test` depends on `make gds`; both faults in `signoff/ldo.toml` have `build = "make gds"` with relative paths; `.ci/run` on a clean clone with an empty HOME (docs/ci-time.md) builds the GDS, and signoff's faults check catches both ring faults | handled for the tile cells (issue 2); the LDO's layout faults later |
| DR-11 | extracted netlists' port order follows layout labels | `make pex` wrapper by pin name | not built; pending `patlo:pex:kpex` |

## Second review (issue 5)

The issue asked for these entries in a file doc/design_review.rst; the project keeps its review
table here instead, in docs/review.md, so that one table holds every review.

| case | finding | state |
|---|---|---|
| 1 | Nothing gates start-up: a constant-gm bias stuck at zero current passes every .op, .dc and .ac row | not built yet: the rule is in benches/README.md (VOUT within 2 % of 1.2 V at all seven corners, 0 and 2 mA, slow and fast ramps, VG_F discharged and charged); pending `patlo:bench:startup` |
