# Benches

Plain ngspice decks, each with a title line, instantiating `ldo` by name, fed from `{vdd}` and
printing `name = value`. signoff supplies the models, the temperature, the parameters and the
cell. Every deck is registered in `signoff/ldo.toml` and tested on ideal stand-in cells of known
answer in tests/test_benches.py and tests/test_benches_regulation.py, the VOUT peaks also in
tests/test_benches_peaks.py.

| bench | reads | prints | analysis | rows |
|---|---|---|---|---|
| `op` | vdd, iload, cload | `iq_ua`, `vout_v`, `ratio_err_pct`, `vmid_v`, `vgp_v`, `vsd_pass_v`, `vsg_pass_v`, bias nodes | .op | iq_zero_load, ratio_error, ratio_error_mismatch |
| `lstb` | vdd, iload, cload | `pm_deg` (least over every crossing), `ugf_hz`, `n_cross`, `gm_db` (may_fail), `dc_gain_db` | Tian's probe in the VSENSE line | phase_margin |
| `psrr` | vdd, iload, cload | `psrr_10_db`, `psrr_1k_db`, `psrr_1m_db`, `psrr_min_db`, `psrr_min_hz` | .ac on VIN, 1 Hz to 10 MHz | psrr_1k, psrr_1m |
| `psrr_tran` | vdd, iload, cload | `psrr_1k_db`, `vout_ripple_uv`, `vin_ripple_mv` | .tran, 100 mV at 1 kHz, six cycles after 6 ms | none (within 2 dB of `psrr` in `patlo analyse ldo`) |
| `linereg` | vdd, iload, cload | `dvout_mv`, `dvout_end_mv` | .dc of VIN from `{vdd}` down to 2.7 V and up to 3.6 V | line_regulation |
| `loadreg` | vdd, cload | `dvout_mv`, `dvout_end_mv`, `rout_ohm` | .dc of its own sink, 0 to 2 mA | load_regulation |
| `step` | vdd, cload | `undershoot_mv`, `overshoot_mv`, `release_peak_v`, `settle_us`, `settle_up_us`, `settle_down_us`, `dc_step_mv` | .tran, own PWL sink 10 uA to 1 mA and back, 1 us edges | undershoot (stretch), release_peak |
| `startup` | vdd, iload, cload, tramp, restart | `vout_end_err_pct`, `t_start_us`, `vout_peak_v`, `vg_f_end_v` | .tran of 20 ms, VIN ramped from 0 | startup, restart_peak |
| `noise` | vdd, iload, cload | `vn_uvrms` (10 Hz to 100 kHz), `vn_1k_nv`, `vn_10_nv` | .noise at VOUT, input VREF | none (against the EA's noise in `patlo analyse ldo`) |

`dvout_mv` of both regulation benches is the deviation of largest magnitude over the sweep,
signed as the row reads it: VOUT(0) - VOUT(I) for load and VOUT(VIN) - VOUT(2.7 V) for line.
It equals the end-point figure `dvout_end_mv` for a monotonic curve and is larger where the
curve bends back.

Every deck carries `.nodeset v(VOUT)=1.2`. Without it the .op at ss_cold with a 10 uA sink fails
Newton, gmin and source stepping, and ngspice's transient fallback returns an unsettled state
with VOUT at -0.19 V, which the step bench then reported as an undershoot of 1.69 V. The nodeset
is only a first guess, so the .op is still a true DC solution. A DC solution can be the dead
state of the bias, which is why start-up has its own row.

## Start-up

The constant-gm bias has a second stable state at zero current. The `startup` row of
`signoff/ldo.toml` holds `vout_end_err_pct` (VOUT at 19 to 20 ms against 1.2 V) within -2 to
+2 % at the seven corners, at 0 and 2 mA, for a 10 us and a 1 ms ramp (`tramp`), and from two
starting states (`restart`):

| restart | start |
|---|---|
| 0 | VIN = 0 at t = 0, every node discharged; VIN ramps from 21 us |
| 1 | the settled block at `{vdd}`; VIN falls to 0 in 1 us, stays off 19 us and ramps from 21 us, so the follower's gate filter (VG_F) is still charged |

The load is a conductance that draws `iload` at 1.2 V, because a current sink would pull VOUT
below ground while the block is off. `t_start_us` counts from the start of the ramp until VOUT
stays within 2 % of 1.2 V. The follower's gate charges through about 60 MOhm into 25 pF, so a
start from a discharged filter takes milliseconds; 20 ms covers the slowest corner with margin
(worst `t_start_us` in doc/analysis.md).

`vout_peak_v` is the highest VOUT from the start of the ramp at 21 us to the end, so the settled
VOUT before a restart is not counted. The `restart_peak` row of `signoff/ldo.toml` holds it to at
most 1.32 V (VOUT plus 10 %) for the 10 us restart (`restart` = 1) at 0 and 2 mA, 20 pF. Its
parameters are among those of the `startup` row, so signoff reads both rows from the same runs.

## Step

The sink rises at 10 us and falls at 210 us; each level is held 200 us. `undershoot_mv` is the
dip below VOUT at 10 uA, `overshoot_mv` the rise above it after the release, and `settle_us` the
longer of the two times from an edge's start until VOUT stays within 1 % of the level it ends
at. `release_peak_v` is the highest VOUT from the release edge at 210 us to the end, and the
`release_peak` row of `signoff/ldo.toml` holds it to at most 1.32 V at 20 and 100 pF.

The deck sets `reltol=1e-5`. A design whose gate drive turns on within the edge (the cascode of
undershoot attempt 1) dips for some 60 ns, and at the default tolerance the deck read 39.7 mV
where a 0.01 us step ceiling read 78.9 mV; at `reltol=1e-5` it reads 78.7 mV in a twentieth of
that run's time (doc/analysis.md, Load step). The design point's figures move by 1 mV.
