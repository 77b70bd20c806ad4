patlo linereg: line regulation of the LDO, VIN swept from 2.7 to 3.6 V
* Both sweeps start from the settled block at the corner's {vdd}, one down to 2.7 V and one up
* to 3.6 V, so the bias stays in the state it holds at that supply. dvout_mv is
* VOUT(VIN) - VOUT(2.7 V) at the input of largest deviation; dvout_end_mv is
* VOUT(3.6 V) - VOUT(2.7 V).
XDUT VIN 0 VREF VOUT VSENSE ldo
VIN VIN 0 dc {vdd}
VREF VREF 0 dc 0.6
VSENSE VSENSE VOUT dc 0
VLOAD VOUT VLOAD dc 0
IL VLOAD 0 dc {iload}
CL VOUT 0 {cload}
.nodeset v(VOUT)=1.2
.control
let vstart = @vin[dc]
set d_lo = 0
set d_hi = 0
set d_max = 0
set d_min = 0

* millivolts from VOUT at the corner's supply, which both sweeps start at
if vstart > 2.7001
  dc VIN $&vstart 2.7 -10m
  let dv = (v(VOUT) - v(VOUT)[0]) * 1e3
  let a = dv[length(dv) - 1]
  let b = maximum(dv)
  let c = minimum(dv)
  set d_lo = "$&a"
  set d_max = "$&b"
  set d_min = "$&c"
end
if vstart < 3.5999
  dc VIN $&vstart 3.6 10m
  let dv = (v(VOUT) - v(VOUT)[0]) * 1e3
  let a = dv[length(dv) - 1]
  let b = max(maximum(dv), $d_max)
  let c = min(minimum(dv), $d_min)
  set d_hi = "$&a"
  set d_max = "$&b"
  set d_min = "$&c"
end

let dvmax = $d_max - $d_lo
let dvmin = $d_min - $d_lo
if abs(dvmax) >= abs(dvmin)
  let dvout_mv = dvmax
else
  let dvout_mv = dvmin
end
let dvout_end_mv = $d_hi - $d_lo
print dvout_mv dvout_end_mv
.endc
.end
