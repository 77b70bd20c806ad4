# the detector's threshold equal to its bias, one sink unit each
# Undershoot attempt 2 of 3: a class-B transient detector on VOUT, a variant of
# specs/ldo_ssr.yaml, which holds every other part. doc/analysis.md gives what it was measured to do.
#
# Design point of the capless LDO (high-PSR topology of the first reference, section 3: a filtered
# NMOS follower feeds the pass device's source, VMID). patlo/ldo/design.py turns it into one
# placement description; `patlo build ldo --spec specs/ldo_ssr.yaml` netlists it.
# Sizes in um; units of one array are equal, MOS units in parallel, resistor units in series,
# MIM units in parallel. Every figure quoted below names the run in doc/analysis.md.
name: ldo
ports: [VIN, VSS, VREF, VOUT, VSENSE]

# Pass device: 400/0.45 um carries about 4.8 mA at ss, VSD 0.3 V, VSG 1.35 V (architecture
# section 3); its n-well sits at VMID (own ntap ring).
pass_array: {dev: sg13_hv_pmos, w: 10, l: 0.45, units: 40, pattern: A, dummies: 0}

# Follower: 200/0.45 um gives VMID = 1.49 V at 2 mA, ss, VIN 2.7 V (architecture section 3).
follower: {dev: sg13_hv_nmos, w: 10, l: 0.45, units: 20, pattern: A, dummies: 0}

# Filter discharge: a diode-connected PMOS from VG_F to VIN empties the filter plates when VIN falls
# below VG_F, so a restart starts cold. Its 0.3/5 um keeps its leakage far below the filter string's.
vg_discharge: {dev: sg13_hv_pmos, w: 0.3, l: 5, pattern: A}

# Follower gate filter (DR-1): 368 rhigh strips of 100 squares (162 kOhm each with its heads, 60 MOhm)
# under 42 MIM plates of 20 x 20 um (0.60 pF each, 25 pF): corner 105 Hz at tt, 196 Hz at the hot bcs
# corners, the fastest (doc/analysis.md, run [A]).
vg_filter_r: {dev: rhigh, w: 0.5, l: 50, units: 368, pattern: A/A/A/A, dummies: 0}
vg_filter_c: {dev: cap_cmim, w: 20, l: 20, units: 42, pattern: A/A/A/A/A/A/A}

# Miller capacitor, pass gate to VOUT: 20 plates of 20 x 20 um, about 12 pF.
miller_cap: {dev: cap_cmim, w: 20, l: 20, units: 20, pattern: A/A/A/A}

# Divider VSENSE - VFB - VSS, 24 + 24 rppd strips of 100 squares, 1.22 MOhm, 0.99 uA at tt (run [A]);
# ABBA rows for the 1:1 ratio.
divider: {dev: rppd, w: 0.5, l: 50, units: 48, pattern: ABBA, dummies: 1}

# Self-biased constant-gm cell (beta multiplier): NMOS 1:4 with rppd in the 4x source,
# PMOS 1:1 mirror from VIN; I R = dVGS of the 1x and 4x devices: 0.36 uA at tt, 0.52 uA at the hot
# bcs corners (doc/analysis.md, run [A]).
bias_r: {dev: rppd, w: 0.5, l: 50, units: 8, pattern: A, dummies: 1}
# bias_p: A = diode (PB), B = mirror into NB, C = EA tail (2x); 1 x 4 um units.
bias_p: {dev: sg13_hv_pmos, w: 1, l: 4, pattern: CABCCBAC, dummies: 1}
# bias_n: A = diode (NB, 1x), B = 4x with the resistor (PB), C = VOUT bleed (4x): the bleed keeps
# the pass device's gm, and with it the zero-load output pole, above the loop's unity-gain frequency.
bias_n: {dev: sg13_hv_nmos, w: 2, l: 4, pattern: BCBCACBCB, dummies: 1}
# Start-up: a long PMOS (VIN to SU, gate VSS) holds SU high until NB rises; while SU is high
# startup_n.B pulls PB down and starts the PMOS mirror; startup_n.A pulls SU low once biased.
startup_p: {dev: sg13_hv_pmos, w: 0.3, l: 50, pattern: A}
startup_n: {dev: sg13_hv_nmos, w: 2, l: 1, pattern: AB}

# Error amplifier: symmetrical OTA. PMOS input pair at 0.6 V (VFB on A, VREF on B), NMOS diode
# loads mirrored 1:1 (ea_load_a into VGP, ea_load_b into the top mirror), PMOS top mirror with
# sources and n-well on the pass source (VMID), so that the pass gate follows the pass source.
# Sized for offset: 4/2 um x 4 a side and 4/8 um loads keep VOUT/VREF within -0.48 to +0.69 % over
# 40 mismatch samples (doc/analysis.md, run [S]); 2/2 um x 2 a side missed at -2.08 %.
ea_pair: {dev: sg13_hv_pmos, w: 4, l: 2, units: 8, pattern: ABBA/BAAB, dummies: 1}
ea_load_a: {dev: sg13_hv_nmos, w: 4, l: 8, ratio: [2, 2], dummies: 1}
ea_load_b: {dev: sg13_hv_nmos, w: 4, l: 8, ratio: [2, 2], dummies: 1}
ea_top: {dev: sg13_hv_pmos, w: 4, l: 8, ratio: [2, 2], dummies: 1}
# The EA's top mirror on the pass source (VMID) rather than on VIN (architecture section 3 asks
# for an output that tracks VIN). Both met the rows on the schematic at all seven corners
# (signoff sim ... psrr and lstb --schematic, 2026-12-24): on VIN, psrr_1k_db 51.2 dB worst
# (ss_hot, 2 mA, 100 pF) but pm_deg 46.3 deg worst (ff_hot, 0 A, 100 pF); on VMID 47.6 dB and
# 50.4 deg. The margin is the scarcer of the two, and extraction adds capacitance at VGP.
ea_top_supply: pass_source

# Class-B load-step detector. Ten plates A (6 pF) couple VOUT's fall into the source XD of a
# common-gate NMOS held at the bias current (one detector_sink unit on NB, 0.36 uA at tt); the
# plates' current passes a 1:1 PMOS mirror PD, two sink units (0.72 uA) take the first of it, and
# the rest drives the diode DN, mirrored 1:24 onto VGP. At rest the mirror gives half the
# threshold, so no current enters VGP. Two plates B and a PMOS common-gate stage do the same on a
# rise of VOUT, through NU and the diode PU on the pass source, 1:8 onto VGP. The up path is kept
# weak because VGP's rise lifts VOUT through C_M, a loop of gain N C_B / (C_M + C_L), 0.3 at 20 pF.
# On four plates A the dip read 135 mV at tt with 24 outputs, 160 mV with 48, which ring, and
# 208 mV with 48 outputs and four threshold units (single step runs at 20 pF, 2026-12-25).
detector_cap: {dev: cap_cmim, w: 20, l: 20, pattern: AAAA/AAAA/AABB}
# A common gate, B the diode DN, C the outputs onto VGP, D the diode NU, E NU's mirror
detector_n: {dev: sg13_hv_nmos, w: 1, l: 0.45, pattern: CCCCCCC/CCCABCC/CCCDECC/CCCCCCC}
# A the diode PD, B PD's mirror into DN, C the common gate from XU, D the diode PU, E the outputs
detector_p: {dev: sg13_hv_pmos, w: 1, l: 0.45, pattern: EEEEABCDEEEE}
# on NB: A the XD sink, B and C the thresholds of DN and NU, D VBU's sink; E and F VBD's diodes,
# G its gate capacitance
detector_sink: {dev: sg13_hv_nmos, w: 2, l: 4, pattern: GABCEFCDG, dummies: 1}
# on PB: A the XU source, B VBD's source; C and D VBU's diodes, E its gate capacitance
detector_source: {dev: sg13_hv_pmos, w: 1, l: 4, pattern: EABCFDE, dummies: 1}
