patlo noise: output noise of the LDO by .noise at VOUT
* The noise input is VREF (ideal and noiseless), so onoise is the block's own noise.
* vn_uvrms is integrated from 10 Hz to 100 kHz; vn_1k_nv and vn_10_nv are spot densities.
XDUT VIN 0 VREF VOUT VSENSE ldo
VIN VIN 0 dc {vdd}
VREF VREF 0 dc 0.6 ac 1
VSENSE VSENSE VOUT dc 0
VLOAD VOUT VLOAD dc 0
IL VLOAD 0 dc {iload}
CL VOUT 0 {cload}
.nodeset v(VOUT)=1.2
.control
noise v(VOUT) VREF dec 40 10 100k
let vn_total = onoise_total
setplot noise1
let vn_uvrms = noise2.vn_total * 1e6
let f = real(frequency)
let vn = onoise_spectrum
let vn_10_nv = vn[0] * 1e9
let vn_1k_nv = 0
let k = 1
while k < length(f)
  if f[k - 1] <= 1k and f[k] >= 1k
    let x = ln(1k / f[k - 1]) / ln(f[k] / f[k - 1])
    let vn_1k_nv = exp(ln(vn[k - 1]) + x * (ln(vn[k]) - ln(vn[k - 1]))) * 1e9
  end
  let k = k + 1
end
print vn_uvrms vn_1k_nv vn_10_nv
.endc
.end
