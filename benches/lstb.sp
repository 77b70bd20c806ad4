patlo lstb: loop gain of the LDO by Tian's probe in the VSENSE line
* Reads vdd, iload, cload. The probe breaks the loop between the pass device's output (VOUT)
* and the divider's input (VSENSE): a series voltage source and a shunt current source, each
* driven in its own .ac run. Middlebrook's double injection gives the return ratio
*   T = (Tv Ti - 1) / (Tv + Ti + 2),  Tv = -v(VOUT) / v(VSENSE),  Ti = i_y / i_x,
* with i_y the probe current from the sense node into the driver side and i_x = 1 - i_y the
* current into the divider. Phase is cph() referenced to its DC value (DR-3); pm_deg is the
* least margin 180 + phase over every 0 dB crossing of |T|.
XDUT VIN 0 VREF VOUT VSENSE ldo
VIN VIN 0 dc {vdd}
VREF VREF 0 dc 0.6
VPROBE VSENSE VOUT dc 0 ac 0
IPROBE 0 VSENSE dc 0 ac 0
IL VOUT 0 dc {iload}
CL VOUT 0 {cload}
.nodeset v(VOUT)=1.2
.control
op
alter VPROBE acmag = 1
alter IPROBE acmag = 0
ac dec 40 0.1 1g
let tv = -v(VOUT) / v(VSENSE)
set plot_tv = $curplot
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec 40 0.1 1g
let iy = i(VPROBE)
let ti = iy / (1 - iy)
let tv = {$plot_tv}.tv
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = cph(tl) * 180 / pi
let tph = tph - 360 * floor((tph[0] + 180) / 360)
let freq = real(frequency)
let n = length(tdb)
let k = 1
let pm_deg = 1e9
let ugf_hz = 0
let n_cross = 0
while k < n
  let a = tdb[k - 1]
  let b = tdb[k]
  if (a >= 0 and b < 0) or (a < 0 and b >= 0)
    let x = a / (a - b)
    let ph = tph[k - 1] + x * (tph[k] - tph[k - 1])
    let fx = exp(ln(freq[k - 1]) + x * (ln(freq[k]) - ln(freq[k - 1])))
    let m = 180 + ph
    let n_cross = n_cross + 1
    if m < pm_deg
      let pm_deg = m
      let ugf_hz = fx
    end
  end
  let k = k + 1
end
let dc_gain_db = tdb[0]
if n_cross > 0
  print pm_deg ugf_hz n_cross dc_gain_db
else
  echo "lstb: no 0 dB crossing between 0.1 Hz and 1 GHz"
  print n_cross dc_gain_db
end
let tph_min = minimum(tph)
if tph_min <= -180
  meas ac gm_db find tdb when tph = -180
  let gm_db = -gm_db
  print gm_db
end
.endc
.end
