patlo psrr_tran: supply rejection at 1 kHz from a transient with a 100 mV sine on VIN
* Reads vdd, iload, cload. A second measurement of psrr_1k_db (DR-8): the sine starts at t = 0
* from the operating point; the follower's gate filter settles with a time constant of about
* 1.2 ms (R 50 MOhm, C 25 pF at tt), so the fit takes the six whole cycles from 6 to 12 ms.
* Amplitudes are the first Fourier coefficients over those cycles on a uniform 1 us grid.
.options reltol=1e-6 vntol=1e-9
XDUT VIN 0 VREF VOUT VSENSE ldo
VIN VIN 0 dc {vdd} sin({vdd} 0.1 1k)
VREF VREF 0 dc 0.6
VSENSE VSENSE VOUT dc 0
IL VOUT 0 dc {iload}
CL VOUT 0 {cload}
.nodeset v(VOUT)=1.2
.control
tran 1u 12m 6m 1u
linearize v(VOUT) v(VIN)
let np = length(time) - 1
let t = time[0, np - 1]
let vo = v(VOUT)[0, np - 1]
let vi = v(VIN)[0, np - 1]
let w = 2 * pi * 1k
let out_s = 2 * mean(vo * sin(w * t))
let out_c = 2 * mean(vo * cos(w * t))
let in_s = 2 * mean(vi * sin(w * t))
let in_c = 2 * mean(vi * cos(w * t))
let vout_ripple_uv = sqrt(out_s * out_s + out_c * out_c) * 1e6
let vin_ripple_mv = sqrt(in_s * in_s + in_c * in_c) * 1e3
let psrr_1k_db = 20 * log10(vin_ripple_mv * 1e3 / vout_ripple_uv)
print psrr_1k_db vout_ripple_uv vin_ripple_mv
.endc
.end
