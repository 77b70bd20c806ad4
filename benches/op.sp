patlo op: quiescent current, output voltage and inner nodes of the LDO
* Reads vdd, iload, cload (signoff supplies them with the models and the cell).
* iq_ua is the current from VIN less the load current; ratio_err_pct is VOUT / VREF against
* the divider's 2.000.
XDUT VIN 0 VREF VOUT VSENSE ldo
VIN VIN 0 dc {vdd}
VREF VREF 0 dc 0.6
VSENSE VSENSE VOUT dc 0
VLOAD VOUT VLOAD dc 0
IL VLOAD 0 dc {iload}
CL VOUT 0 {cload}
.nodeset v(VOUT)=1.2
.control
op
let iq_ua = (-i(VIN) - i(VLOAD)) * 1e6
let vout_v = v(VOUT)
let ratio_err_pct = (v(VOUT) / v(VREF) / 2 - 1) * 100
let vmid_v = v(xdut.vmid)
let vgp_v = v(xdut.vgp)
let vsd_pass_v = v(xdut.vmid) - v(VOUT)
let vsg_pass_v = v(xdut.vmid) - v(xdut.vgp)
let vg_f_v = v(xdut.vg_f)
let nb_v = v(xdut.nb)
let pb_v = v(xdut.pb)
let su_v = v(xdut.su)
print iq_ua vout_v ratio_err_pct vmid_v vgp_v vsd_pass_v vsg_pass_v vg_f_v nb_v pb_v su_v
.endc
.end
