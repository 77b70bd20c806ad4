# Review table

One row for each finding of the design review of the plan, with the test or run that handles it,
or the issue still to build it (then also in `signoff/pending`).

| ID | finding | handled by | state |
|---|---|---|---|
| DR-1 | follower filter of 5 MOhm, 5 pF does nothing at 1 kHz | filter of 368 rhigh strips (about 60 MOhm) and 42 MIM plates (about 25 pF), sized at its fastest corner: 196 Hz at ss_hot and ff_hot (bcs), 105 Hz at tt; PSRR at 1 kHz split per corner into loop and follower shares by `patlo analyse ldo` (docs/analysis.md); the row on the schematic in `signoff run` | handled on the schematic; the row waits for the layout (`ldo:spec:psrr_1k`) |
| DR-2 | Iq at hot bcs corners with a constant-gm bias | bias resistor of 8 rppd strips; `iq_ua` at all seven corners by `signoff run` (worst 6.82 uA at ff_hot) and its branch budget by `patlo analyse ldo` (docs/analysis.md), closing to 1 % on the .op | handled on the schematic; the row waits for the layout (`ldo:spec:iq_zero_load`) |
| DR-3 | `lstb` phase wraps; only the first crossing measured | benches/lstb.sp: `cph()` referenced to its DC value, least margin over every 0 dB crossing, `gm_db` only where the phase reaches -180 deg and in `may_fail`; tests/test_benches.py on ideal loops of +60, +30 and -30 deg and one with two crossings | handled |
| DR-4 | `make pex` falls back silently when kpex is absent | `make pex` exits 1 while not built (Makefile); the kpex flow and its tool: rule come later | not built; pending `patlo:pex:kpex`, `patlo:make:pex` |
| DR-5 | unmet stretch rows have no legal pending row | `signoff/pending` holds `patlo:stretch:psrr_1m`, `undershoot`, `area` with attempt n/3; `make release` exits 1 while not built | rows in place; release rule pending `patlo:make:release` |
| DR-6 | CI time over budget, run count unknown | `docs/ci-time.md` from this issue: each CI check with its run count and measured time; tiler benchmark; CLI defaults of 100-square resistor and 20 x 20 um MIM units | begun (issue 2) |
| DR-7 | half-pass-array fault rests on a thin margin | `patlo analyse ldo` at ss_cold, ss_hot and sf: pass array current at VSD = VMID - 1.224 V with the EA's lowest gate voltage, full and half (docs/analysis.md) | answered: the half array still carries more than 2 mA, so the planted fault is a predicted miss; pending `patlo:fault:half_pass_array` |
| DR-8 | `psrr_tran` fit is solver noise at 10 mV | benches/psrr_tran.sp: 100 mV sine, `reltol=1e-6 vntol=1e-9`, 1 us steps, six whole cycles after 6 ms; compared with `psrr` within 2 dB by `patlo analyse ldo` at tt (in `make test`); tests/test_benches.py on a 40 dB stand-in | handled |
| DR-9 | `{iload}` undefined in `loadreg` and `step` | each built deck reads only vdd, iload and cload, which its rows supply; tests/test_benches.py: each deck with each parameter undefined fails; `loadreg` and `step` will own their sinks | handled for op, lstb, psrr, psrr_tran; pending `patlo:bench:loadreg`, `patlo:bench:step` |
| DR-10 | nothing builds the GDS on a clean clone; faults never rebuild | `make test` depends on `make gds`; both faults in `signoff/ldo.toml` have `build = "make gds"` with relative paths; `.ci/run` on a clean clone with an empty HOME (docs/ci-time.md) builds the GDS, and signoff's faults check catches both ring faults | handled for the tile cells (issue 2); the LDO's layout faults later |
| DR-11 | extracted netlists' port order follows layout labels | `make pex` wrapper by pin name | not built; pending `patlo:pex:kpex` |

## Second review (issue 5)

The issue asked for these entries in a file doc/design_review.rst; the project keeps its review
table here instead, in docs/review.md, so that one table holds every review.

| case | finding | state |
|---|---|---|
| 1 | Nothing gates start-up: a constant-gm bias stuck at zero current passes every .op, .dc and .ac row | not built yet: the rule is in benches/README.md (VOUT within 2 % of 1.2 V at all seven corners, 0 and 2 mA, slow and fast ramps, VG_F discharged and charged); pending `patlo:bench:startup` |
