patlo step: load step of the LDO, 10 uA to 1 mA in 1 us and back, its own PWL sink
* The sink rises at 10 us and falls at 210 us. undershoot_mv is the dip below the settled
* VOUT at 10 uA, overshoot_mv the rise above it after the release; settle_us is the longer of
* the two times from an edge's start until VOUT stays within 1 % of the level it ends at.
* release_peak_v is the highest VOUT from the release edge at 210 us to the end.
XDUT VIN 0 VREF VOUT VSENSE ldo
VIN VIN 0 dc {vdd}
VREF VREF 0 dc 0.6
VSENSE VSENSE VOUT dc 0
ISINK VOUT 0 pwl(0 10u 10u 10u 11u 1m 210u 1m 211u 10u)
CL VOUT 0 {cload}
.nodeset v(VOUT)=1.2
* With the default reltol a design whose gate drive turns on within the edge read a dip of
* 39.7 mV that a 0.01 us step ceiling put at 78.9 mV; reltol=1e-5 gives 78.7 mV at a
* twentieth of the cost.
.options reltol=1e-5
.control
tran 0.1u 410u 0 0.5u
let v0 = v(VOUT)[0]
meas tran vhigh avg v(VOUT) from = 190u to = 210u
meas tran vlow avg v(VOUT) from = 390u to = 410u
meas tran vmin min v(VOUT) from = 10u to = 210u
meas tran release_peak_v max v(VOUT) from = 210u to = 410u
let undershoot_mv = (v0 - vmin) * 1e3
let overshoot_mv = (release_peak_v - v0) * 1e3
let dc_step_mv = (v0 - vhigh) * 1e3
let n = length(time)
let t_up = 10u
let t_down = 210u
let k = 0
while k < n
  let tk = time[k]
  let vk = v(VOUT)[k]
  if tk > 10u and tk < 210u and abs(vk - vhigh) > 0.01 * vhigh
    let t_up = tk
  end
  if tk > 210u and abs(vk - vlow) > 0.01 * vlow
    let t_down = tk
  end
  let k = k + 1
end
let settle_up_us = (t_up - 10u) * 1e6
let settle_down_us = (t_down - 210u) * 1e6
let settle_us = max(settle_up_us, settle_down_us)
print undershoot_mv overshoot_mv release_peak_v settle_us settle_up_us settle_down_us dc_step_mv v0
.endc
.end
