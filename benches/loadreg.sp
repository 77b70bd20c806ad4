patlo loadreg: load regulation of the LDO, its own sink swept from 0 to 2 mA
* dvout_mv is VOUT(0) - VOUT(I) at the load of largest deviation, so a sweep that bends
* back past its end point is still caught; dvout_end_mv is the plain end-point figure.
XDUT VIN 0 VREF VOUT VSENSE ldo
VIN VIN 0 dc {vdd}
VREF VREF 0 dc 0.6
VSENSE VSENSE VOUT dc 0
ISINK VOUT 0 dc 0
CL VOUT 0 {cload}
.nodeset v(VOUT)=1.2
.control
dc ISINK 0 2m 20u
let dv = (v(VOUT)[0] - v(VOUT)) * 1e3
let dvmax = maximum(dv)
let dvmin = minimum(dv)
if abs(dvmax) >= abs(dvmin)
  let dvout_mv = dvmax
else
  let dvout_mv = dvmin
end
let dvout_end_mv = dv[length(dv) - 1]
let rout_ohm = dvout_end_mv / 2
print dvout_mv dvout_end_mv rout_ohm
.endc
.end
