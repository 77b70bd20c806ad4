patlo psrr: supply rejection of the LDO by .ac on VIN
* Reads vdd, iload, cload. PSRR = -20 log10 |v(VOUT) / v(VIN)| with 1 V of ac on VIN, read at 10 Hz,
* 1 kHz and 1 MHz (the low, mid and high regions of the second reference, section 2);
* psrr_min_db is the least rejection from 1 Hz to 10 MHz and psrr_min_hz its frequency.
XDUT VIN 0 VREF VOUT VSENSE ldo
VIN VIN 0 dc {vdd} ac 1
VREF VREF 0 dc 0.6
VSENSE VSENSE VOUT dc 0
IL VOUT 0 dc {iload}
CL VOUT 0 {cload}
.nodeset v(VOUT)=1.2
.control
op
ac dec 40 1 10meg
let psrr = -db(v(VOUT) / v(VIN))
meas ac psrr_10_db find psrr at = 10
meas ac psrr_1k_db find psrr at = 1k
meas ac psrr_1m_db find psrr at = 1meg
let psrr_min_db = minimum(psrr)
let imin = 0
let k = 0
while k < length(psrr)
  if psrr[k] = psrr_min_db
    let imin = k
  end
  let k = k + 1
end
let psrr_min_hz = real(frequency[imin])
print psrr_10_db psrr_1k_db psrr_1m_db psrr_min_db psrr_min_hz
.endc
.end
