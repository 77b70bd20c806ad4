patlo startup: power-up of the LDO with VIN ramped from 0 to {vdd}
* Reads vdd, iload, cload, tramp (ramp time) and restart. restart = 0 starts from VIN = 0 with
* every node discharged; restart = 1 starts from the settled block at {vdd}, drops VIN to 0 in
* 1 us and holds it off for 19 us. Either way the ramp starts at 21 us; with restart = 1 the
* follower's gate filter (VG_F) is then still charged. The load is a conductance that draws iload at 1.2 V, because a
* current sink would pull VOUT below ground while the block is off.
* t_start_us is the time from the start of the ramp until VOUT stays within 2 % of 1.2 V.
XDUT VIN 0 VREF VOUT VSENSE ldo
VIN VIN 0 pwl(0 {restart * vdd} 1u {restart * vdd} 2u 0 21u 0 {21u + tramp} {vdd})
VREF VREF 0 dc 0.6
VSENSE VSENSE VOUT dc 0
GLOAD VOUT 0 VOUT 0 {iload / 1.2}
CL VOUT 0 {cload}
.nodeset v(VOUT)={restart * 1.2}
.control
tran 1u 20m 0 20u
let t0 = 21u
meas tran vout_end avg v(VOUT) from = 19m to = 20m
meas tran vout_peak_v max v(VOUT) from = 21u to = 20m
let vout_end_err_pct = (vout_end / 1.2 - 1) * 100
let n = length(time)
let t_last = -1
let k = 0
while k < n
  if time[k] >= t0 and abs(v(VOUT)[k] / 1.2 - 1) > 0.02
    let t_last = time[k]
  end
  let k = k + 1
end
let t_start_us = (t_last - t0) * 1e6
let vg_f_end_v = v(xdut.vg_f)[n - 1]
print vout_end_err_pct t_start_us vout_peak_v vout_end vg_f_end_v
.endc
.end
