patlo detector stand-in: the detector's five parts alone, VOUT ramped from 2 us, VGP held
* Reads rate (V/s, negative for a fall) and the bias units' sizes wsink, lsink, wsource, lsource. NB and PB are
* kit diodes fed 0.36 uA each by ideal sources, so every sink and source unit carries 0.36 uA.
* The parts come with the cells, each instance on the nets of its ports.
VIN VIN 0 dc 3.3
VMID VMID 0 dc 2.4
VGPM VGP 0 dc 1.8
IBN VIN NB dc 0.36u
XBN NB NB 0 0 sg13_hv_nmos w={wsink} l={lsink} ng=1
IBP PB 0 dc 0.36u
XBP PB PB VIN VIN sg13_hv_pmos w={wsource} l={lsource} ng=1
VOUT VOUT 0 pwl(0 1.2 2u 1.2 3.5u {1.2 + rate * 1.5u})
VSS VSS 0 dc 0
.control
tran 2n 3.5u
meas tran i_rest_a avg i(VGPM) from = 1.5u to = 2u
meas tran i_ramp_a avg i(VGPM) from = 3u to = 3.5u
let c_unit_f = @c.xdetector_cap.xca_1.c1[capacitance]
print i_rest_a i_ramp_a c_unit_f
.endc
.end
