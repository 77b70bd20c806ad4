# Benches (architecture section 5)

Plain ngspice decks, each with a title line, instantiating `ldo` by name, fed from `{vdd}`,
printing `name = value`. Built: `op`, `lstb`, `psrr`, `psrr_tran` (registered in
`signoff/ldo.toml`, tested on ideal stand-in cells in tests/test_benches.py); the others stand in
`signoff/pending` as `patlo:bench:NAME`.

| bench | reads | prints | analysis | gates |
|---|---|---|---|---|
| `op` | vdd, iload, cload | `iq_ua`, `vout_v`, `ratio_err_pct`, `vmid_v`, `vgp_v`, `vsd_pass_v`, `vsg_pass_v`, bias nodes | .op | iq_zero_load, ratio_error, ratio_error_mismatch |
| `lstb` | vdd, iload, cload | `pm_deg` (least over every crossing), `ugf_hz`, `n_cross`, `gm_db` (may_fail; printed only where the phase reaches -180 deg), `dc_gain_db` | Tian's probe in the VSENSE line | phase_margin |
| `psrr` | vdd, iload, cload | `psrr_10_db`, `psrr_1k_db`, `psrr_1m_db`, `psrr_min_db`, `psrr_min_hz` (1 Hz to 10 MHz) | .ac on VIN | psrr_1k, psrr_1m |
| `psrr_tran` | vdd, iload, cload | `psrr_1k_db` from a 100 mV, 1 kHz sine, six whole cycles after 6 ms | .tran, reltol=1e-6 vntol=1e-9, 1 us steps | within 2 dB of `psrr` (`patlo analyse ldo` at tt) |
| `linereg` | iload, cload | `dvout_mv`, VIN 2.7 -> 3.6 V | .dc of VIN | line_regulation |
| `loadreg` | vdd, cload | `dvout_mv`, 0 -> 2 mA from its own sink | .dc of the sink | load_regulation |
| `step` | vdd, cload | `undershoot_mv`, `overshoot_mv`, `settle_us` | .tran, own PWL sink | undershoot |
| `startup` | vdd, iload, cload | `t_start_us`, `overshoot_mv`, `vout_end_err_pct` | .tran, length by step count | see below |
| `noise` | vdd, iload, cload | `vn_uvrms` 10 Hz to 1 MHz, `vn_1k_nv` | .noise | none |

## startup is binding (second review, case 1)

The constant-gm bias has a second stable state at zero current, and every row read from .op, .dc
or .ac can converge on the conducting state. So `startup` gates sign-off: VOUT ends within 2 % of
1.2 V (`vout_end_err_pct` between -2 and 2) at all seven corners, at 0 and 2 mA of load (the
bench reads `iload`, so start-up into a load is tried), for a slow and a fast VIN ramp from 0 to
`{vdd}`, with VG_F discharged at the start and with VG_F still charged (a fast off-on cycle). It
is written as a row of `signoff/ldo.toml` with the bench, and counted in docs/ci-time.md.
