# Hand analysis of the capless LDO

The block's own study before its layout: `patlo analyse ldo --spec specs/ldo_ssr.yaml`
(patlo/ldo/analysis.py). Every small-signal value is read from one ngspice `.op` of the netlist
that `patlo build ldo` writes, at each corner and load; none is typed by hand. The .op deck
carries `.nodeset v(VOUT)=1.2`, as the benches do, and an .op that ngspice completes only by its
transient fallback (after gmin and source stepping have failed) stops the analysis with an error,
because the state it leaves is not settled. Each figure below names its run:

- **[A]** `patlo analyse ldo --spec specs/ldo_ssr.yaml --corner C`, one process a corner, the
  seven corners, at tt with `--attempt` for each of the three attempts, 2026-12-25, on the design
  point of this commit (Miller capacitor of 20 plates, EA pair 4/2 um x 4 a side, loads and top
  mirror 4/8 um x 2 a side, the filter's discharge diode). Its whole output is
  doc/runs/analyse-ldo.txt.
- **[L]** `Runner.op` of patlo/ldo/analysis.py at VIN = 2.7 to 3.6 V in steps of 50 mV, 0 A and
  2 mA, the seven corners, 2026-12-25, same design point, with the model's supply transfer read
  at each .op. Its output was not kept.
- **[G]** `make gds`, 2026-12-25, same design point, on the cells of this commit (the EA and
  bias groups, the Miller plates over the divider): each cell's outline, from
  `python -m patlo.ldo.area`, and the centroid errors that `patlo build part` prints. The other
  stacks in the area study were built with `patlo build part --part P` in the same tree.
- **[E]** `signoff run signoff/ldo.toml --only spec` on the LDO's layout (patlo/ldo/floorplan.py),
  2026-12-25, on the design point of [A]: every row on the netlist that signoff extracts with
  Magic (wiring capacitance, `parasitics = "c"`), solved with KLU. The locked rows' figures
  differ from those of the CI run of 85f09a1, before the discharge diode, at most in the last
  digit shown, except the mismatch row, whose draws fall on other devices once the netlist's
  order changes.
- **[S]** `signoff run signoff/ldo.toml --only spec -v`, 2026-12-25, same design point (schematic
  items of the rows; 40 mismatch samples for `ratio_error_mismatch`). An earlier run of
  2026-12-24 held only the rows of op, lstb and psrr.
- **[U]** `make attempt` (`python -m patlo.ldo.attempt --spec S --base specs/ldo_ssr.yaml`) for
  each attempt S, 2026-12-25: `signoff sim` of every bench on the schematic of both design points
  at the seven corners with the 40 mismatch samples, and the two schematic faults of the attempt
  at each corner. The reports are doc/runs/attempt-ldo_ssr_cascode.txt,
  doc/runs/attempt-ldo_ssr_detector.txt and doc/runs/attempt-ldo_ssr_adaptive.txt (the last two run
  with `-j 5` and `-j 3` into their own folders).
- **[Y]** the layout of attempts 2 and 3, each in a copy of the project with its design point,
  2026-12-25: `make gds` and `make views` with `LDO_SPEC` and `PARTS` set to the attempt's, the
  copy's signoff/ldo.toml given the changed cells' ports and the `detector_plates` cell, then
  `signoff run signoff/ldo.toml --only drc,lvs,pex`. Their output was not kept.
- **[P]** single runs of benches/step.sp through `patlo.ldo.sim.run_bench` on the schematic of
  attempt 1 and of an earlier form of it with the design point's tail, at tt, 20 pF, 2026-12-25, with the step ceiling at 0.5, 0.2, 0.1, 0.05,
  0.02 and 0.01 us and with `reltol` at 1e-4 and 1e-5, and copies of the deck that print VOUT,
  VGP, VC and VMID at fixed times; and single step and .op runs of the detector and the adaptive
  bias at tt, ss_hot, ss_cold and ff_cold, 20 pF, with other plates, outputs, thresholds and
  sense sizes, and copies of the deck that print the detector's nodes; and copies of attempt 2's
  stopped start-up run and of attempt 3's mismatch sample 34 from [U], changed as the text below
  says. Their output was not kept.

## Circuit (specs/ldo_ssr.yaml)

High-PSR topology of the first reference (*A high-PSR, low-power, small-area on-chip LDO*,
section 3): an NMOS follower whose gate is filtered by rhigh and cap_cmim makes the quiet rail
VMID; VMID is the source and n-well of the PMOS pass array. The error amplifier (EA) is one
stage, a symmetrical OTA: PMOS pair at 0.6 V (VFB, VREF; an NMOS pair has no room at 0.6 V, ss,
cold, architecture section 3), NMOS diode loads mirrored 1:1, and a PMOS top mirror whose sources
sit on VMID; it drives the pass gate directly, with Miller compensation to VOUT. Bias:
constant-gm cell (NMOS 1:4, rppd source resistor, PMOS 1:1 from VIN) with a start-up branch; a 4x
NMOS bleed from VOUT keeps the pass device's gm, and with it the zero-load output pole, above the
loop's crossing.

The EA's output stage departs from both ways of architecture section 3 (a PMOS-input folded
cascode with its top mirror to VIN, or an NMOS pair behind level shifters) and from the issue's
words "first-stage output tracks VIN": its top mirror sits on VMID, the pass device's source, so
the gate follows the source, which is the first reference's aim (section 3: VSG carries no
supply ripple). Both supplies of the top mirror were simulated on the schematic at all seven
corners (`signoff sim signoff/ldo.toml psrr` and `lstb --schematic`, 2026-12-24, with
`ea_top_supply` VIN and then pass_source in specs/ldo_ssr.yaml):

| top mirror on | worst psrr_1k_db | worst pm_deg |
|---|---|---|
| VIN (output tracks VIN) | 51.2 (ss_hot, 2 mA, 100 pF) | 46.3 (ff_hot, 0 A, 100 pF) |
| VMID (output tracks the pass source), chosen | 47.6 (ss_hot, 2 mA, 100 pF) | 50.4 (ff_hot, 0 A, 100 pF) |

On VIN the 1 kHz rejection gains 3.6 dB at its worst corner, where the gate's share of VIN
partly cancels the follower's residue, but the margin keeps only 1.3 deg over 45 deg, and
extraction will add capacitance at VGP; on VMID both rows keep a margin (7.6 dB, 5.4 deg). A
folded cascode was not tried. [A] prints the VIN variant's PSRR beside the design's at tt and
ss_hot (`ea_top_on_vin_psrr_1k_db`).

## Small-signal model

Four nodes: VGP (v0), VOUT (v1), VMID (v2), VG_F (v3). KCL, currents leaving each node,
s = j 2 pi f:

    VGP : g_na v0 + g_t (v0 - v2) - g_nb v2 + s Cgs_p (v0 - v2) + s (Cm + Cgd_p)(v0 - v1) = Gm(s) v_fb
    VOUT: gm_p (v0 - v2) + gds_p (v1 - v2) + (g_2 + s C_L) v1 + s (Cm + Cgd_p)(v1 - v0) + s Cdb_p (v1 - v2) = i_out
    VMID: gm_f (v2 - v3) + gmb_f v2 + gds_f (v2 - vin) + gm_p (v2 - v0) + gds_p (v2 - v1)
          + 2 g_nb v2 + g_t (v2 - v0) + s Cgs_p (v2 - v0) + s Cdb_p (v2 - v1) + s Cgs_f (v2 - v3) = 0
    VG_F: (v3 - vin) / R_f + s C_f v3 + s Cgs_f (v3 - v2) = 0

    Gm(s) = gm_1 / 2 [1 / (1 + s/w_d1) + 1 / ((1 + s/w_d2)(1 + s/w_m6d))],   w = gm_diode / C_node

g_na, g_nb: output conductances of the NMOS loads; g_t: of the top mirror's output; g_2: bleed
plus divider; v_fb = beta v1 closed, beta v_s with the loop opened at VSENSE. The loop gain is
T = -v1 / v_s; the supply transfer is v1 / vin with the loop closed. The output resistance is
v1 / i_out with the loop closed, where i_out is a test current driven into VOUT.

Closed forms (two-stage Miller, pass device degenerated by the follower's 1/gm at VMID):

| figure | equation |
|---|---|
| effective pass gm | gm_pe = gm_p g_f / (g_f + gm_p), g_f = gm_f + gmb_f + gds_f |
| DC loop gain | T0 = beta gm_1 R1 gm_pe R2, R1 = 1/(g_na + g_t), R2 = 1/(gds_p + g_2) |
| dominant pole | p1 = 1 / (2 pi R1 gm_pe R2 Cm) |
| output pole | p2 = gm_pe Cm / (2 pi (C1 C2 + Cm (C1 + C2))), C1 = Cgs_p, C2 = C_L + Cdb_p |
| right-half-plane zero | z = gm_pe / (2 pi Cm) |
| crossing | (fu / fc) sqrt(1 + (fc/z)^2) / sqrt(1 + (fc/p2)^2) = 1, fu = beta gm_1 / (2 pi Cm) |
| phase margin | 90 - atan(fc/p2) - atan(fc/z) + arg Gm(j fc) |
| filter corner | f_f = 1 / (2 pi R_f C_f) |

## PSRR: the three supply paths and the three regions

Paths (first reference, section 3): (1) the reference: VREF is a pin, ideal in every bench, so
this path is outside the block and not modelled; (2) the pass source: VIN reaches VMID through the
follower, attenuated by the filter (gm_f / (1 + s R_f C_f)) and by the follower's own
gds_f / (gm_f + gmb_f); (3) the EA: the top mirror sits on VMID, so the gate takes a share
k = (g_t + g_nb) / (g_t + g_na) of VMID's ripple, and the pass device converts the rest
(gm_p (1 - k) + gds_p) into output current.

Regions (second reference, *Design of a Low-dropout Regulator with High PSRR*, section 2, whose
text lost its equations; re-derived here as the divider of the regulated output impedance
against the pass path):

    VOUT / VIN = H_mid(s) G_ol(s) / (1 + T(s)),  H_mid = VMID / VIN,  G_ol = VOUT / VMID open-loop

| region | where | what sets it | closed form |
|---|---|---|---|
| low | below p1 (a few Hz) | loop gain | PSRR(0) = (1 + T0) / (H_mid(0) G_ol(0)), H_mid(0) = (gm_f + gds_f)/(gm_f + gmb_f + gds_f), G_ol(0) = (gm_p (1 - k) + gds_p) R2 |
| mid | p1 to fc | \|1 + T\| falling 20 dB/dec, the filter rising 20 dB/dec above f_f | at 1 kHz: 20 log \|1 + T\| + 20 log (1/\|H_mid\|) |
| high | above fc | C_L against the pass path; Cgs_p couples VMID to the gate | nodal model at 1 MHz |

Above p1, T and G_ol fall together (both set by Cm at VGP), so the low-region closed form holds
only below p1; the 10 Hz figure comes from the nodal model. Between f_f and fc the loop's loss
(20 dB/dec) and the filter's gain (20 dB/dec) cancel, so the mid region is flat in the model; the
.ac was read at 10 Hz, 1 kHz and 1 MHz only.

## Predicted against ngspice, per corner [A]

The table gives the worst load of each corner. The tolerances are 6 dB, 2x in a frequency and
10 deg in a margin, each of which catches a factor of 2, and the Iq sum must close to 1 % on the
.op's branch currents. All six load points of each of the seven corners were compared in [A], and
none of these figures was outside its tolerance. The regulation and noise rows below were within
theirs too, so [A] ends every corner with `analysis_misses = 0`.

The ratio error `ratio_err_pct` is VOUT against twice VREF at 0 A, read from the .op alone. It
has no hand figure and is judged against the ratio_error limit of signoff/ldo.limits.toml, so a
figure outside -2 to +2 % prints `MISS` and counts in `analysis_misses`. [A] was run before the
row was judged and prints it without a verdict. Its figures, +0.035 to +0.100 % over the seven
corners, are inside the limit.

| corner | iq_ua: branch sum / .op | worst psrr_1k_db: model / .ac (load) | worst pm_deg: closed form / model / lstb (load) | ugf_hz there: closed form / lstb | f_f Hz | 1 kHz split: loop + follower dB |
|---|---|---|---|---|---|---|
| tt | 5.18 / 5.17 | 53.2 / 53.7 (2 mA, 100 pF) | 52.4 / 53.7 / 54.1 (0 A, 100 pF) | 38597 / 38453 | 105 | 33.1 + 20.2 |
| ss_cold | 4.01 / 4.01 | 54.8 / 55.3 (2 mA, 100 pF) | 56.0 / 57.1 / 57.7 (0 A, 100 pF) | 35021 / 34618 | 66 | 30.9 + 23.9 |
| ss_hot | 6.52 / 6.52 | 47.3 / 47.6 (2 mA, 100 pF) | 48.9 / 50.4 / 50.9 (0 A, 100 pF) | 42024 / 41566 | 196 | 32.0 + 15.4 |
| ff_cold | 4.82 / 4.82 | 56.3 / 56.9 (2 mA, 100 pF) | 55.1 / 56.2 / 56.5 (0 A, 100 pF) | 38614 / 38801 | 66 | 32.9 + 23.4 |
| ff_hot | 6.84 / 6.82 | 49.5 / 49.9 (2 mA, 100 pF) | 48.5 / 50.2 / 50.5 (0 A, 100 pF) | 42915 / 42678 | 196 | 34.4 + 15.1 |
| sf | 4.94 / 4.93 | 52.5 / 52.9 (2 mA, 100 pF) | 52.3 / 53.6 / 54.1 (0 A, 100 pF) | 38558 / 38204 | 105 | 32.2 + 20.3 |
| fs | 5.29 / 5.28 | 53.1 / 53.6 (2 mA, 100 pF) | 52.6 / 53.9 / 54.1 (0 A, 100 pF) | 38420 / 38382 | 105 | 33.0 + 20.1 |

At tt [A], every region beside the .ac (2 mA, 100 pF): psrr_10_db 72.1 / 72.0, psrr_1k_db
53.2 / 53.7, psrr_1m_db 30.2 / 29.3; at 0 A, 100 pF psrr_1m_db 55.0 / 57.0. The open-loop
coupling VOUT/VMID at 1 kHz is 0 dB (the Miller capacitor holds the gate to the output, so the
pass device follows VMID), so PSRR at 1 kHz is the loop's share plus the follower's.
`psrr_tran` at tt, 2 mA, 100 pF: 53.73 dB against 53.73 dB by .ac (DR-8: within 2 dB).

The worst figure of every row on the schematic is in the table of [S] below.

## Load and line regulation

Both come from the nodal model at DC with the loop closed. The output resistance
R_out = v1 / i_out is read at the .op of 0, 100 uA and 2 mA. R_out falls roughly as 1/I, because
the pass device's gm follows its current, so the conductance G = 1/R_out is taken as linear in the
load current between the points, and each segment is integrated exactly:

    VOUT(0) - VOUT(2 mA) = sum over segments (I_b - I_a) ln(G_b / G_a) / (G_b - G_a)

Line regulation integrates the DC supply transfer s = v1 / vin over the bench's step. The
transfer is far from constant over 2.7 to 3.6 V, so an .op is run at VIN = 2.7, 3.15 and 3.6 V
for each load, whatever the corner's own supply (the corner's .op is reused where its vdd is
2.7 or 3.6 V), and the three slopes are combined by Simpson's rule:

    VOUT(3.6 V) - VOUT(2.7 V) = 0.9 V / 6 x (s(2.7 V) + 4 s(3.15 V) + s(3.6 V))

Simpson's rule was chosen over a trapezoid on the same three slopes because it came closer to the
integral of the model's slope at 19 supplies 50 mV apart [L] at every corner and load, within
0.4 % at 0 A and 19 % at 2 mA against 26 % and 44 % for the trapezoid.

At DC the filter passes VIN whole to VG_F, and the follower carries it to VMID. The pass device
turns gm_p (1 - k) + gds_p of VMID into output current, k being the gate's share of VMID through
the top mirror, and the loop divides the result by 1 + T0. The sign therefore follows 1 - k, which
moves with the load and with VIN.

Each figure must be within a factor of 2 of its bench, and of the same sign wherever the bench
reads above 0.05 mV. The benches are benches/loadreg.sp (`dvout_mv`, VOUT(0) - VOUT(I) at the
largest deviation over 0 to 2 mA) and benches/linereg.sp (`dvout_mv`, VOUT(VIN) - VOUT(2.7 V) at
the largest deviation over 2.7 to 3.6 V), both at 20 pF.

**Load regulation** [A], mV:

| corner | R_out at 0 / 100 uA / 2 mA (Ohm) | trapezoid on R_out | predicted | loadreg | ratio |
|---|---|---|---|---|---|
| tt | 28.0 / 0.99 / 0.191 | 2.57 | 1.08 | 0.86 | 1.26 |
| ss_cold | 25.7 / 1.07 / 0.446 | 2.78 | 1.63 | 1.16 | 1.41 |
| ss_hot | 42.2 / 1.66 / 0.650 | 4.39 | 2.46 | 1.67 | 1.47 |
| ff_cold | 23.6 / 0.77 / 0.133 | 2.07 | 0.81 | 0.64 | 1.27 |
| ff_hot | 178.1 / 1.70 / 0.196 | 10.80 | 1.71 | 1.48 | 1.15 |
| sf | 29.6 / 1.16 / 0.348 | 2.97 | 1.53 | 1.12 | 1.37 |
| fs | 30.4 / 0.98 / 0.170 | 2.67 | 1.03 | 0.83 | 1.25 |

Every corner is within 2x. The prediction is high everywhere, because G grows more slowly than
the current once the pass device leaves weak inversion above 100 uA, so the straight line between
100 uA and 2 mA understates G in between. A trapezoid on R_out itself (printed as
`loadreg_trapezoid_mv`) would miss at every corner, by 2.4x to 7.3x.

**Line regulation** [A], slopes s in mV/V at 2.7 / 3.15 / 3.6 V, figures in mV as predicted /
linereg:

| corner | s at 0 A | 0 A | s at 2 mA | 2 mA |
|---|---|---|---|---|
| tt | -0.223 / -0.110 / +0.066 | -0.090 / -0.085 | +0.676 / +0.195 / +0.099 | +0.233 / +0.224 |
| ss_cold | -0.262 / -0.136 / -0.049 | -0.128 / -0.119 | +1.311 / +0.280 / +0.133 | +0.385 / +0.351 |
| ss_hot | -0.284 / -0.126 / +0.176 | -0.092 / -0.099 | +1.717 / +0.280 / +0.132 | +0.445 / +0.384 |
| ff_cold | -0.179 / -0.089 / +0.046 | -0.074 / -0.067 | +0.358 / +0.136 / +0.070 | +0.146 / +0.153 |
| ff_hot | -0.163 / +0.053 / +0.616 | +0.100 / +0.119 | +0.421 / +0.140 / +0.067 | +0.157 / +0.157 |
| sf | -0.226 / -0.112 / +0.062 | -0.092 / -0.087 | +0.725 / +0.186 / +0.094 | +0.235 / +0.221 |
| fs | -0.220 / -0.108 / +0.070 | -0.087 / -0.084 | +0.649 / +0.203 / +0.104 | +0.235 / +0.229 |

Every row is within 2x of its bench and of the same sign, from 0.84x (ff_hot, 0 A) to 1.16x
(ss_hot, 2 mA). At 2 mA the slope falls by 5x to 13x over the step and is steepest near 2.7 V,
where a parabola through three points overstates its integral, so the prediction is high at the
corners with the steepest start (ss_hot, ss_cold). At 0 A the slope changes sign inside the step
at every corner but ss_cold, so VOUT first falls and then rises. The bench's `dvout_mv` is the
largest deviation from VOUT(2.7 V), which can then lie inside the step, while the prediction is
VOUT(3.6 V) - VOUT(2.7 V). In [L] the two differ by up to 18 % (ss_hot, 0 A).

## Load step

benches/step.sp raises the load from 10 uA to 1 mA in 1 us. The model is quasi-static: the pass
current is taken to follow the load, which holds while C_L dVOUT/dt is small against the step
(10 uA at 20 pF and 50 uA at 100 pF for a 0.5 V fall in 1 us, against 1 mA). By the end of the
edge the pass gate VGP must have fallen by the rise of the pass device's VSG, dVSG, and by VMID's
own fall, dVMID, since the follower's VGS grows with the current while the filter holds VG_F. The
gate's capacitance is split by where its other end goes as VOUT falls: c_source to VMID (the
pass device's cgs, cgb and overlap, and the drain of the EA's PMOS output, whose well sits on
VMID), c_ground to a fixed node (the EA's NMOS output drain), c_out to VOUT (the pass device's
cgd, and the Miller capacitor where it sits on VGP) and c_buffered (the Miller capacitor on the
cascode's source, whose charge reaches VGP through the cascode). Charge balance at VGP gives

    dip (c_out + c_buffered) = c_source dVSG + (c_ground + c_out)(dVSG + dVMID) - Q_ea = Q0 - Q_ea

The EA gives the lesser of its slew, I_tail t_edge, and its linear answer to an error that ramps
up over the edge, gm_ea beta dip t_edge / 2, so the dip is the greater of
(Q0 - I_tail t_edge) / C and Q0 / (C + gm_ea beta t_edge / 2), with C = c_out + c_buffered.
dVSG and dVMID come from the .op at 10 uA and 1 mA, the capacitances are the mean of the two
points, and I_tail and gm_ea (one input side) come from the .op at 10 uA.

With the Miller capacitor on the cascode's source (attempt 1 below), VGP no longer moves with
VOUT at once, and the first tens of ns set the dip. A fall v of VOUT takes VC down with it until
the cascode's extra current i_c has charged C_M, and i_c pulls the gate down:

    C_L dv/dt = S t - (I_pass - I_pass0)        C_gate dx/dt = i_c + c_out dv/dt
    i_c = I_c0 (exp((v - q / C_M) / nVt_c) - 1)  dq/dt = i_c        I_pass = I_pass0 exp(x / nVt_p)

with S the load's slope, x the gate's fall, C_gate = c_source + c_ground + c_out and each nVt
the device's current over its gm at 10 uA. It is integrated in 40,000 steps of 0.05 ns, and the
dip is the greater of its largest v and the charge balance. Both devices are held exponential
(weak inversion at 10 uA), VC's fall does not reduce the EA's sink current, and VMID is held
still on this time scale. A first model of the cascode's lag, the linear S C_gate / (gm_pass
gm_cascode), printed 134 mV against the bench's 61 mV, because both currents grow several times
within the first 60 ns; the integrated model reads 64.9 mV, with VOUT lowest at 63 ns against the
bench's 64 ns (VOUT's minimum at 10.064 us in [P]).

The class-B detector (attempt 2) adds a second current into the gate. A fall v of VOUT takes XD
down until the common-gate device, exponential in its drive, has carried the plates' charge, and
what it carries above the threshold's gap (I_th - I_d0) reaches VGP N times:

    C_L dv/dt = S t - I_pass0 (exp(x / k) - 1)    dq/dt = i_d = I_d0 (exp((v - q / C_d) / nVt_d) - 1)
    C_gate dx/dt = N max(i_d - (I_th - I_d0), 0) + c_out dv/dt + min(I_tail, gm_ea beta v)

Here k = (dVSG + dVMID) / ln(I_high / I_low) is the gate drive of one e-fold of pass current with
VMID's fall included, from the two .op, and the EA's answer is kept in. It runs in the same
40,000 steps, the dip is the largest v, and the onset is v where the output first conducts, the
dip that the threshold lets through. The mirrors' own delay (DN charging from 0 V to its
threshold) and their drain-voltage gain are left out. With adaptive bias (attempt 3) the tail in
the charge balance is the mean of the tail's current at 10 uA and at 1 mA.

| figure at tt [A] | ldo_ssr | ldo_ssr_cascode | ldo_ssr_detector | ldo_ssr_adaptive |
|---|---|---|---|---|
| dVSG, 10 uA to 1 mA | 324.5 mV | 324.9 mV | 325.1 mV | 324.9 mV |
| dVMID | 204.4 mV | 203.2 mV | 204.8 mV | 205.0 mV |
| c_source / c_ground / c_out / c_buffered | 0.480 / 0.005 / 12.13 / 0 pF | 0.480 / 0.005 / 0.068 / 12.06 pF | 0.480 / 0.005 / 12.13 / 0 pF | 0.480 / 0.005 / 12.13 / 0 pF |
| I_tail / gm_ea | 0.711 uA / 6.91 uS | 1.421 uA / 11.95 uS | 0.711 uA / 6.91 uS | 2.18 uA (mean) / 7.27 uS |
| C_d, I_d0, I_th, N | | | 6.03 pF, 0.356 uA, 0.713 uA, 24 | |
| onset of the detector | | | 28.4 mV | |
| dip, model | 483.4 mV (slewing) | 64.9 mV (fast path) | 120.3 mV (detector) | 472.2 mV (slewing) |
| `undershoot_mv`, step at 20 pF | 500.7 mV | 61.1 mV | 134.6 mV | 404.6 mV |

Each is printed at tt as `dip_mv@20p` and must be within 1.5x of the bench. The adaptive bias's
tail is printed beside the sense ratio times the pass current at 0 A and 2 mA (`tail_ua@0`,
`tail_ua@2m`), within 25 %: 0.717 against 0.720 uA and 5.72 against 6.35 uA at tt. The sense
unit sits at 1.5 V of VSD against the pass device's 1.2 V, so it reads a little high. The design point's
dip is set by the EA's slew (Q0 is 6.57 pC against 0.71 pC of tail charge), so a larger tail alone
buys little: doubling it took the schematic's worst undershoot from 605 to 550 mV (attempt 1/3's
first step in signoff/pending).

The step bench sets `reltol=1e-5`. With the default tolerance an earlier form of the attempt
(the cascode with the design point's tail) read a dip of 39.7 mV,
57.5 mV with a 0.2 us step ceiling, 68.2 mV at 0.1 us, 72.0 mV at 0.05 us, 75.4 mV at 0.02 us and
78.9 mV at 0.01 us [P], because the dip lasts some 60 ns. `reltol=1e-5` with the 0.5 us ceiling
reads 78.7 mV in a twentieth of the 0.01 us run's time; the design point reads 500.6 mV either
way, against 501.6 mV before.

## Output noise

The error amplifier is a symmetrical OTA with 1:1 mirrors, so the drain noise current of each of
its units (both halves of the pair, both NMOS loads with their diodes, and the top mirror) reaches
VGP with a gain of 1. The tail's noise is common mode and cancels. Referred to the input with one
side's gm, with the divider's thermal noise added at VFB, and taken through the closed loop:

    S_in = sum_k n_k S_id,k / gm_1^2 + 4 k T (R_top || R_bot)
    vn(1 kHz) = sqrt(S_in) |T / (1 + T)| / beta

n_k is the unit count of device k. Its drain noise S_id,k at 1 kHz comes from the PDK's models:
one ngspice `.noise` deck per corner and load holds each unit on its own, with its terminals
held by ideal sources at the .op's voltages (D1, D2, M6D, VFB, TAIL, VGP, VMID). The drain
current is sensed by a 0 V source and read through a CCVS, which is noiseless, so the CCVS's
output noise is the drain current noise. The pass device, the follower, the filter resistor and
the bias are left out. At 1 kHz |T| is far above 1, so vn is close to 2 sqrt(S_in).

The bench is benches/noise.sp (`vn_1k_nv`, VREF noiseless, 20 pF), and the prediction must be
within a factor of 2.

**Spot noise at 1 kHz** [A], nV/rtHz:

| corner | EA input-referred | divider input-referred | predicted / noise at 0 A | predicted / noise at 2 mA |
|---|---|---|---|---|
| tt | 206 | 71 | 436 / 434 | 434 / 434 |
| ss_cold | 180 | 65 | 383 / 382 | 380 / 383 |
| ss_hot | 254 | 78 | 531 / 529 | 527 / 529 |
| ff_cold | 168 | 65 | 360 / 357 | 359 / 358 |
| ff_hot | 240 | 78 | 504 / 500 | 502 / 501 |
| sf | 205 | 71 | 434 / 432 | 431 / 433 |
| fs | 208 | 71 | 439 / 436 | 437 / 437 |

Hand and bench agree within 1 % at every corner and load. The error amplifier gives 87 % to 91 % of
the input-referred power, and the figure does not move with the load, since the amplifier's bias
does not depend on it.

## Corner budgets

**Iq (DR-2)** [A], uA at 0 A: the VIN current is the bias branches, the EA tail, the start-up
branch, and the follower's current, which is the pass current (bleed + divider) plus the top
mirror's.

| corner | I_bias | bias A+B | EA tail | start-up | pass (bleed + divider) | divider alone | total |
|---|---|---|---|---|---|---|---|
| tt | 0.36 | 0.71 | 0.71 | 0.60 | 2.44 | 0.99 | 5.18 |
| ss_hot | 0.52 | 1.03 | 1.03 | 0.26 | 3.16 | 1.07 | 6.52 |
| ff_hot | 0.51 | 1.02 | 1.02 | 0.58 | 3.17 | 1.07 | 6.84 |
| ss_cold | 0.27 | 0.53 | 0.53 | 0.43 | 1.98 | 0.90 | 4.01 |
| ff_cold | 0.28 | 0.58 | 0.58 | 0.97 | 2.09 | 0.90 | 4.82 |

The bias current rises 1.45x from tt to the hot bcs corners (the rppd resistor falls and the
thermal voltage rises), and the .op's supply current stays at 6.82 uA or less (6.84 uA by the
branch sum) against the 12 uA limit. The start-up
branch (a 0.3/50 um PMOS always on) takes up to 0.97 uA at ff_cold; a longer device would save
most of it, if Iq is ever short.

**PSRR at 1 kHz (DR-1)**: the filter is sized at its fastest corner, hot bcs, where R_f and C_f
are both low: f_f = 196 Hz gives 15.1 to 15.4 dB of follower attenuation at 1 kHz, against
20.2 dB at tt; with the loop's 32.0 dB, 47.3 dB (model) and 47.6 dB (.ac) at ss_hot, 7.6 dB
above the 40 dB limit.

The filter's discharge device sits at zero bias in normal operation, with VG_F within a few mV of
VIN. Its conductance between VG_F and VIN (gm + gds + gmb from the .op, printed as
`g_discharge_ps` beside the filter resistor's `g_filter_ps`) is 0.048 pS against 16,784 pS at tt
and 47.6 pS against 28,157 pS at ff_hot [A], so it moves the filter's corner by less than 0.2 %.

**Planted faults, predicted before the layout** [A], and caught on it (signoff's faults check,
2026-12-25)

| fault | predicted | at tt, second simulation on a copy of the netlist | outcome |
|---|---|---|---|
| filter resistor shorted | psrr_1k_db 32.0 to 35.3 dB at 2 mA, 100 pF, all seven corners | 34.1 dB (model 34.0) | caught on the extracted layout (`filter_short`): 31.8 to 35.3 dB, all 42 points below 40 dB |
| Miller capacitor open | pm_deg -12.3 to -8.5 deg at 0 A, 100 pF, all seven corners | -17.7 deg (model -11.1) | caught on the extracted layout (`miller_open`): -20.8 to -15.6 deg at 0 A, 100 pF where a crossing is found; at tt (every load) and at sf, 0 A, the loop gain stays far under 0 dB and no margin is printed |
| half the pass array (DR-7) | see below | | predicted miss |

**Pass array at the 2.7 V corners (DR-7)** [A]: current of the full (40 units) and half
(20 units) array with its drain at 1.224 V (VOUT at +2 %), its source at the 2 mA operating VMID,
and its gate at the EA's lowest output (VREF at 0.8 V drives the gate down as far as the EA can).

| corner | VMID - 1.224 V | EA's lowest gate V | full array mA | half array mA | margin of the half array over 2 mA |
|---|---|---|---|---|---|
| ss_cold | 0.267 | 0.005 | 6.22 | 3.11 | 1.56x |
| ss_hot | 0.267 | 0.022 | 5.19 | 2.59 | 1.30x |
| sf | 0.302 | 0.017 | 8.26 | 4.13 | 2.06x |

The same deck at the 2 mA operating point (its terminals at the .op's VMID, VGP and VOUT) gives
2.0020, 2.0046 and 2.0026 mA against the .op's 2.0020, 2.0046 and 2.0026 mA (ss_cold, ss_hot,
sf), so the deck measures the array the .op holds. Half the array still carries 2 mA at every
2.7 V corner, so the loop takes up the loss and the
`half_pass_array` fault is not expected to fail `load_regulation`: a predicted miss. The design is
not weakened to catch it (pending `patlo:fault:half_pass_array`).

## What the follower buys and costs (against ldo_nofollower)

`ldo_nofollower` is the same netlist with the pass source, n-well and top mirror on VIN and no
follower or filter. [A], 2 mA, 100 pF:

| corner | psrr_1k_db with / without | psrr_1m_db with / without | pass VSD at 2 mA with / without |
|---|---|---|---|
| tt | 53.7 / 33.3 (+20.5) | 29.3 / -0.3 (+29.6) | 0.89 V / 2.10 V |
| ss_hot | 47.6 / 34.3 (+13.4) | 30.1 / -0.3 (+30.4) | 0.29 V / 1.50 V |

Without the follower the 40 dB row fails at this load (33.3 dB at tt, 34.3 dB at ss_hot; other
loads were not run), and at 1 MHz the output follows VIN. The cost is headroom: at 2.7 V the pass
device keeps 0.27 V of VSD at the high end of VOUT, where the full array still has 2.6x to 4.1x
its current. The area cost is the filter: 42 MIM plates of 20 x 20 um (16,800 um2 of plate) and
368 rhigh strips of 0.5 x 50 um (about 36,800 squares). With the strips under the plates at the
1.4 um pitch of architecture section 3, the 368 strips need about 368 x 1.4 x 51 = 26,000 um2,
more than the plates; with the 20 Miller plates (8,000 um2) and the divider, the block is over
the 20,000 um2 area stretch row as drawn. The tiler cannot yet place the follower, the pass
array or the filter resistor (pending `patlo:tiler:ldo_parts`), so no area is measured.

## Every row on the schematic [S]

`signoff run signoff/ldo.toml --only spec` held each row on the schematic at the seven corners
before the LDO was drawn. Worst figure of each row in [S]:

| row | limit | worst | where |
|---|---|---|---|
| iq_zero_load | at most 12 uA | 6.82 uA | ff_hot |
| ratio_error | -2 to +2 % | +0.100 % | ff_hot, 0 A |
| ratio_error_mismatch | -2 to +2 % | +0.695 % | tt, 0 A, sample 35 of 40 |
| psrr_1k | at least 40 dB | 47.6 dB | ss_hot, 2 mA, 100 pF |
| phase_margin | at least 45 deg | 50.5 deg | ff_hot, 0 A, 100 pF |
| load_regulation | -10 to +10 mV | +1.67 mV | ss_hot |
| line_regulation | -10 to +10 mV | +0.384 mV | ss_hot, 2 mA |
| startup (signoff/ldo.toml) | -2 to +2 % | +0.101 % | ff_hot, 0 A, 10 us ramp from a discharged filter |
| psrr_1m (stretch) | at least 20 dB | 28.6 dB | ff_hot, 2 mA, 20 pF |
| undershoot (stretch) | at most 100 mV | 605 mV, missed | ss_hot, 100 pF |

The undershoot misses at every corner and load, from 433 mV (ff_cold) to 605 mV, and hardly
moves between 20 and 100 pF. The cause is the pass gate's tie to VOUT through the Miller
capacitor: at 10 uA the pass device sits in weak inversion with a VSG near 0.47 V (tt, [S] op),
2 mA needs 0.98 V, and while the error amplifier's microamp tail cannot slew the gate, VOUT has to
fall with it, and with VMID's fall (Load step). The attempts on the row are under Undershoot
attempts.

Start-up takes milliseconds from a discharged filter, up to 6.45 ms (ss_cold, 2 mA, 1 ms ramp),
because the follower's gate charges through 60 MOhm. Before the filter had its discharge diode, a
fast restart with the filter still charged started within 11 to 28 us, but at 0 A it lifted VOUT
to 1.90 V at tt and up to 2.23 V at ff_hot. A 100 us run of the same case at tt, with VOUT, VGP,
VMID and NB printed every microsecond (the startup deck with a 1 us step ceiling, 2026-12-25, not
kept), showed the mechanism. VMID followed VIN at once, because VG_F was still charged. The bias
was up (NB at 0.68 V) 5 us into the ramp, but VGP stayed about 0.5 V below VMID until the ramp
ended, so the pass device conducted and VOUT rose with VMID. The diode-connected sg13_hv_pmos
`vg_discharge` (0.3/5 um, source on VG_F, gate, drain and n-well on VIN) now empties the filter
while VIN is off, so a restart begins as a cold start. The project's own row `restart_peak`
(signoff/ldo.toml, at most 1.32 V) reads 1.270 V at worst on the schematic (ff_hot, 0 A), against
2.214 V without the diode, and `release_peak` (the same limit after the 1 mA to 10 uA release)
reads 1.786 V at ss_hot, 20 pF, and is listed in `signoff/pending` ([U], base column).

The half-pass-array fault (20 units in place of 40) was run on the schematic by `signoff sim
signoff/ldo.toml loadreg --schematic` in a copy with the fault's patch applied, 2026-12-25: the
worst `dvout_mv` is +3.37 mV (ss_hot), twice the full array's +1.67 mV but inside the 10 mV row,
so the fault survives, as DR-7 predicted from the pass current. The same copy's `op` meets
ratio_error (worst -0.21 % at ss_hot, 2 mA).

## Undershoot attempts [U]

The undershoot row is a stretch row. Each attempt is a variant of specs/ldo_ssr.yaml measured
on the schematic at the seven corners with every row and the 40 mismatch samples, beside the
design point, and with the filter resistor shorted and the Miller capacitor opened at each
corner (`make attempt`). It is kept only where every row the design point meets still holds and
both faults still fail their rows at every corner, because a larger loop gain can make the
filter redundant and hide its short.

Attempt 1 (specs/ldo_ssr_cascode.yaml, `compensation: cascode`) moves the Miller capacitor from
the pass gate to the source VC of an NMOS cascode (2 units of 4/2 um) in the EA's output sink,
and doubles the tail (8 bias_p units). The cascode's gate VCN comes from one more bias_p unit
into a 1/20 um diode, which sets VC at 0.20 to 0.32 V over the corners, and ten 1/20 um gates
hold VCN still. Without them the cascode's gate followed VC through its cgs, and at zero load a
second 0 dB crossing near 1.3 MHz left -47 deg of margin (ss_cold, 20 pF). A fall of VOUT now
draws C_M dVOUT/dt through the cascode out of the pass gate, so the gate no longer follows VOUT
down. With the design point's tail the release peak read 1.328 V (tt, 20 pF), hence the larger
tail.

Attempt 2 (specs/ldo_ssr_detector.yaml) adds the class-B detector of the Load step section to
the design point. Ten 20 x 20 um plates (6.03 pF) from VOUT drive the source XD of a 1/0.45 um
common-gate NMOS biased by one sink unit on NB (0.356 uA at tt); its drain current passes a 1:1
PMOS mirror PD into the node DN, where two sink units take the first 0.713 uA, and the rest drives
the diode DN, mirrored onto VGP by 24 outputs. VOUT must therefore fall faster than 0.06 V/us
before any current enters VGP, and at rest DN sits near 50 mV. Two plates and a common-gate PMOS
do the same on a rise of VOUT, through NU, its mirror and the PMOS diode PU on VMID, with eight
outputs. The gates of the common-gate devices come from two diodes in series (VBD, VBU), so that
XD (0.72 V at tt) keeps its sink saturated. A first form left PU to leakage while the up path
was off, and ngspice found no operating point at ss_cold for the step bench (its transient
fallback settled a dead LDO at VOUT = -0.19 V); one PB unit from VIN now holds PU at VIN at
rest, a second threshold of the up path.

Attempt 3 (specs/ldo_ssr_adaptive.yaml) adds a 1/0.45 um copy of the pass unit, on VGP and VMID,
whose current (1/400 of the pass device's) reaches the EA's tail through 1:1 NMOS and PMOS
mirrors: at tt the tail is 0.720 uA at 0 A and 6.35 uA at 2 mA. A 10/0.45 um sense with an 8:1
NMOS mirror, the first form, left ngspice without an operating point at zero load at five of the
seven corners, and 4/2 um PMOS units in place of the 1/4 um ones gave none for the step bench at
ss_hot.

| row [U] | design point | attempt 1 (cascode) | attempt 2 (detector) | attempt 3 (adaptive bias) |
|---|---|---|---|---|
| undershoot (stretch) | 605.3 mV, missed (ss_hot, 100 pF) | 73.2 mV (ss_hot, 20 pF) | 173.2 mV, missed (ss_hot, 20 pF) | 522.0 mV, missed (ss_hot, 100 pF) |
| release_peak | 1.786 V, missed (ss_hot, 20 pF) | 1.270 V (ss_hot, 20 pF) | 1.781 V, missed (ss_hot, 20 pF) | 1.764 V, missed (ss_hot, 20 pF) |
| restart_peak | 1.270 V (ff_hot, 0 A) | not measured: 1 of 14 runs stopped (sf, 0 A); 1.224 V over the rest | 1.278 V (ff_hot, 0 A) | 1.308 V (ff_hot, 0 A) |
| overshoot after the release (step) | 585.1 mV (ss_hot, 20 pF) | 71.9 mV (ss_hot, 20 pF) | 580.6 mV (ss_hot, 20 pF) | 562.8 mV (ss_hot, 20 pF) |
| iq_zero_load | 6.82 uA (ff_hot) | 9.11 uA (ff_hot) | 9.03 uA (ff_hot) | 6.88 uA (ff_hot) |
| psrr_1k | 47.6 dB (ss_hot, 2 mA, 100 pF) | 66.2 dB (ff_cold, 2 mA, 20 pF) | 47.6 dB (ss_hot, 2 mA, 100 pF) | 43.2 dB (ss_hot, 2 mA, 20 pF) |
| phase_margin | 50.4 deg (ff_hot, 0 A, 100 pF) | 90.9 deg (ff_hot, 0 A, 100 pF) | 50.0 deg (ss_hot, 0 A, 100 pF) | 50.2 deg (ff_hot, 0 A, 100 pF) |
| ratio_error | +0.101 % (ff_hot, 0 A) | -0.323 % (ff_cold, 0 A) | +0.355 % (ff_hot, 0 A) | +0.235 % (ss_hot, 2 mA) |
| ratio_error_mismatch | +0.942 % (tt, 0 A, sample 24) | -380.6 %, missed (tt, 2 mA, sample 16) | +0.800 % (tt, 0 A, sample 13) | -39.7 %, missed (tt, 0 A, sample 34) |
| load_regulation / line_regulation | 1.67 / 0.38 mV (ss_hot) | 1.86 (ff_hot) / -1.60 mV (ss_hot) | 2.44 / 1.13 mV (ff_hot) | -1.87 / -2.31 mV (ss_hot) |
| startup | +0.101 % (ff_hot, 0 A) | not measured: 2 of 56 runs stopped (ss_cold, 0 A, 10 us ramp; sf, 0 A, restart) | not measured: 1 of 56 runs stopped (ss_cold, 2 mA, 10 us ramp) | +0.238 % (ss_hot, 2 mA) |
| filter resistor shorted, psrr_1k | caught (31.8 to 35.3 dB on the extracted LDO) | survives at every corner, 52.2 to 58.9 dB | caught at every corner, 31.8 to 35.4 dB | caught at every corner, 29.0 to 35.5 dB |
| Miller capacitor open, phase_margin | caught | caught at every corner, -90.7 to -82.8 deg | caught at every corner, -92.1 to -72.4 deg | caught at every corner, -124.8 to -78.6 deg |
| layout [Y] | 400.70 x 263.34 um | 177,422 um2 | 590.53 x 308.52 um, 14 cells clean | 448.71 x 264.34 um, 13 cells clean |

The Iq room of the attempts is held at the hot bcs corners, where the bias runs fastest (Iq
from `op` at 0 A on the schematic; the corners from [U], the crossings from `python -m
patlo.ldo.crossings --spec S --crossing C` for the five hot bcs crossings, 2026-12-25, whose
start-up runs all passed too):

| hot bcs corner | design point | attempt 1 | attempt 2 | attempt 3 | limit |
|---|---|---|---|---|---|
| ss_hot (2.7 V) | 6.52 uA | 8.82 uA | 8.64 uA | 6.56 uA | 12 uA |
| ff_hot (3.6 V) | 6.82 uA | 9.11 uA | 9.03 uA | 6.88 uA | 12 uA |
| ff_hot_bcs_2v7 | 6.42 uA | 8.65 uA | 8.52 uA | 6.47 uA | 12 uA |
| sf_hot_bcs_2v7 | 6.53 uA | 8.81 uA | 8.66 uA | 6.58 uA | 12 uA |
| sf_hot_bcs_3v6 | 6.92 uA | 9.26 uA | 9.16 uA | 6.97 uA | 12 uA |
| fs_hot_bcs_2v7 | 6.41 uA | 8.66 uA | 8.50 uA | 6.46 uA | 12 uA |
| fs_hot_bcs_3v6 | 6.79 uA | 9.08 uA | 8.98 uA | 6.83 uA | 12 uA |

Attempt 1 spends 2.3 uA of the 5.1 uA of room at the worst crossing (sf_hot_bcs_3v6): the
doubled tail, which the EA's two branches carry, and the cascode's bias unit. Attempt 2 spends
2.2 uA there: five bias branches of one unit each (XD, PD's mirror, XU, VBD, VBU). Attempt 3
spends 0.05 uA, since at zero load the pass device carries only the divider and the bleed.

Attempt 1 is not kept. It meets the undershoot row at every corner and load, but the shorted
filter no longer fails `psrr_1k`, since the cascode's loop gain alone holds 52 dB at 1 kHz. It
also loses three rows that the design point meets. At mismatch sample 16 (tt, 2 mA) the .op fails
gmin and source stepping and ngspice's transient fallback returns VOUT at -3.37 V. Two of the
56 start-up runs stop with "timestep too small": a cold start at ss_cold (0 A, 10 us ramp, on the
bias resistor's node RS) and a restart at sf (0 A, on VOUT). The other 13 restarts peak at
1.224 V at most (ff_hot, 0 A). The attempt's parts lay out clean: in a copy of the project with its design
point, `make gds` and `signoff run --only drc,lvs` passed drc on all 13 cells and matched every
cell's devices, and only three port-order items failed, since signoff/ldo.toml lists the design
point's ports (the EA cell gains VC and VCN, the bias cell VCN). Its layout is 177,422 um2,
because the EA row grows to 455 um with the cascode bias's eleven 20 um gates in one row.

Attempt 2 is not kept, by one start-up run: at ss_cold, 2 mA, 10 us ramp, ngspice stops at 25 us
with "timestep too small" on VOUT, while VIN passes 1.1 V and every bias is still off. The
plates then leave XD and XU joined to VOUT and to nothing else that conducts at -40 C. A copy of
that run with 1 GOhm from XD and from XU to VSS in the netlist [P] started and settled at 1.1993 V,
so the stop is the plates' floating bottom nodes, not a missing start-up; the design point has no
such path, and the run stands as lost. Every other row holds, both faults are caught at every
corner, the mismatch row is met (+0.80 %), and the undershoot falls from 605.3 to 173.2 mV
(ss_hot, 20 pF), still 1.7 times the row. Its release peak is unchanged (1.781 V), because the up
path's lift of VGP raises VOUT through C_M as well. The first form of the attempt, without PU's
keeper, lost the step at ss_cold (above) and mismatch sample 17 (tt, 2 mA, VOUT -3.36 V from the
transient fallback).

Attempt 3 is not kept. At mismatch sample 34 (tt, 0 A) the .op fails gmin and source stepping,
and the transient fallback returns VOUT = VMID = 0.72 V with VGP at 0 V, a state that VG_F's 1 ms
filter has not settled; a `.nodeset` of VG_F and VMID on a copy of the run [P] did not help. Its
tail also moves the EA's balance with the load (load regulation -1.87 mV, line regulation
-2.31 mV at ss_hot) and, grown to 5 uA at 2 mA, the loop's gain at 1 kHz: psrr_1k falls to
43.2 dB (ss_hot, 2 mA, 20 pF). The undershoot falls only to 522.0 mV (ss_hot, 100 pF).

The row stays out of reach with these three forms, and the numbers say why. The design point's
dip is the gate charge Q0 = 6.57 pC (tt) that VOUT's fall must deliver through C_M while the tail
slews 0.71 pC in the edge. Attempt 3 raises the tail only as the pass current rises, that is,
after VGP has fallen; its mean tail over the edge, 2.18 uA, delivers 2.2 pC, and to slew Q0 in
1 us the tail would have to be 6.6 uA from the edge's start, which the zero-load Iq room (5.1 uA
at sf_hot_bcs_3v6) cannot carry as a standing current. Attempt 2 gives the charge, but late: the
common gate at 0.36 uA must lower its source by nVt ln(1 + C_d dv/dt / I_d0), by hand some 100
to 170 mV at the slopes of the first 100 ns, before the plates' current flows, and DN must then
charge from some 50 mV to its threshold. A 1 mA/us ramp on 20 pF lowers VOUT by S t^2 / (2 C_L), 62 mV
at 50 ns and 250 mV at 100 ns, and at ss_hot VOUT's lowest point came at 100 ns into the edge, as
DN reached 0.76 V. More outputs ring (160 mV with 48, 191 mV with 96 at tt) and a higher
threshold delays the onset further (208 mV with four units). Attempt 1 met the row at 73.2 mV,
because its cascode is biased at rest and answers within the first tens of ns, and lost it to
DR-14: the shorted filter survives. The best figure is therefore attempt 1's, and the row stays
printed as unmet with it in signoff/pending.

## Every row on the extracted LDO [E]

The layout is the eight cells of the area section (with the filter's discharge diode) in two
shelves about a Metal4 channel, 400.70 x 263.34 um. signoff extracts 4,979 fF of wiring
capacitance from it and holds every row at the seven corners, with 40 mismatch samples at each
load for `ratio_error_mismatch`:

| row | limit | extracted [E] | schematic [U] | where (extracted) |
|---|---|---|---|---|
| iq_zero_load | at most 12 uA | 6.82 uA | 6.82 uA | ff_hot |
| ratio_error | -2 to +2 % | +0.100 % | +0.101 % | ff_hot, 0 A |
| ratio_error_mismatch | -2 to +2 % | -0.826 % | +0.942 % | tt, 2 mA, sample 25 of 40 |
| psrr_1k | at least 40 dB | 47.7 dB | 47.6 dB | ss_hot, 2 mA, 100 pF |
| phase_margin | at least 45 deg | 49.8 deg | 50.4 deg | ff_hot, 0 A, 100 pF |
| load_regulation | -10 to +10 mV | +1.67 mV | +1.67 mV | ss_hot |
| line_regulation | -10 to +10 mV | +0.384 mV | +0.384 mV | ss_hot, 2 mA |
| startup | -2 to +2 % | +0.101 % | +0.101 % | ff_hot, 0 A, 10 us ramp from a discharged filter |
| release_peak (signoff/ldo.toml) | at most 1.32 V | 1.794 V, missed | 1.786 V, missed | ff_hot, 20 pF |
| restart_peak (signoff/ldo.toml) | at most 1.32 V | 1.274 V | 1.270 V | ff_hot, 0 A |
| psrr_1m (stretch) | at least 20 dB | 27.5 dB | 28.6 dB | ff_hot, 2 mA, 20 pF |
| undershoot (stretch) | at most 100 mV | 610.5 mV, missed | 605.3 mV, missed | ss_hot, 100 pF |
| area (stretch) | at most 20,000 um2 | 105,520 um2, missed | | the layout's outline |

Every row of the specification passes on the extracted netlist; of the project's own rows,
`release_peak` misses (in `signoff/pending`). The wiring costs 0.7 deg of
phase margin at the worst corner and 1.1 dB of PSRR at 1 MHz, where the capacitance at VGP and
VOUT counts; the DC rows do not move. The mismatch row draws its 40 samples over a flat
netlist whose devices come in another order than the schematic's, so its samples are not the
same draws, and the two worst figures (-0.826 % and +0.942 %) are two estimates of one spread,
both well inside the 2 % the row allows. The floorplan's split of the cells into its two
shelves is the least outline of the 128 splits that keep the EA apart from the pass array
(`make gds`, 2026-12-25).

## Crossings outside the seven corners [X]

**[X]** `make crossings` (`.venv/bin/python -m patlo.ldo.crossings --spec specs/ldo_ssr.yaml`,
patlo/ldo/crossings.py), 2026-12-25, on the design point of this commit. Its whole output is
doc/runs/crossings.txt.

The seven corners pair each process with one supply, one temperature and one resistor and
capacitor corner, so the operating range holds crossings that no corner visits. Twenty-one of them
were run in [X]: ss at -40 C with bcs at 2.7 and 3.6 V and with wcs at 3.6 V, ff at 125 C and
2.7 V with bcs and wcs, and sf and fs at -40 and 125 C and at 2.7 and 3.6 V, with typ resistors and
capacitors and again with wcs at -40 C and bcs at 125 C. Each crossing runs `op` at 0 and 2 mA and
`startup` at 0 and 2 mA, with the slow (1 ms) and the fast (10 us) ramp, each from a discharged
block and from a charged VG_F, all at 20 pF. A crossing passes when `iq_ua` at 0 A is at most
12 uA, `ratio_err_pct` at both loads is within -2 to +2 % and every start-up ends with
`vout_end_err_pct` within -2 to +2 %. A run that fails, prints no figure it owes or reaches its
.op only through ngspice's transient fallback fails its crossing.

Every crossing passes. The highest Iq is 6.92 uA (sf_hot_bcs_3v6), the largest ratio error
+0.090 % (ff_hot_bcs_2v7, 0 A) and the largest start-up error +0.091 % (ff_hot_bcs_2v7). The
slowest start-up is always the slow ramp into 2 mA from a discharged block. The start-up's VOUT
peak, which no row limits, is highest on the fast restart at 0 A and reaches 2.22 V at
fs_hot_typ_3v6.

| crossing | process | vdd (V) | temp (C) | res/cap | iq_ua (0 A) | ratio_err_pct (0 A) | ratio_err_pct (2 mA) | worst start-up vout_end_err_pct | worst t_start_us | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs_2v7 | ss | 2.7 | -40 | bcs | 5.12 | +0.046 | -0.052 | -0.052 | 3470 | PASS |
| ss_cold_bcs_3v6 | ss | 3.6 | -40 | bcs | 5.66 | +0.034 | -0.023 | +0.035 | 1910 | PASS |
| ss_cold_wcs_3v6 | ss | 3.6 | -40 | wcs | 4.52 | +0.031 | -0.025 | +0.032 | 3305 | PASS |
| ff_hot_bcs_2v7 | ff | 2.7 | 125 | bcs | 6.42 | +0.090 | -0.036 | +0.091 | 2090 | PASS |
| ff_hot_wcs_2v7 | ff | 2.7 | 125 | wcs | 4.98 | +0.081 | -0.041 | +0.081 | 3650 | PASS |
| sf_cold_typ_2v7 | sf | 2.7 | -40 | typ | 4.54 | +0.043 | -0.037 | +0.043 | 4390 | PASS |
| sf_cold_typ_3v6 | sf | 3.6 | -40 | typ | 5.11 | +0.034 | -0.019 | +0.035 | 2450 | PASS |
| sf_hot_typ_2v7 | sf | 2.7 | 125 | typ | 5.69 | +0.079 | -0.047 | +0.079 | 3250 | PASS |
| sf_hot_typ_3v6 | sf | 3.6 | 125 | typ | 6.07 | +0.080 | -0.027 | +0.080 | 1870 | PASS |
| fs_cold_typ_2v7 | fs | 2.7 | -40 | typ | 4.45 | +0.041 | -0.041 | +0.042 | 4090 | PASS |
| fs_cold_typ_3v6 | fs | 3.6 | -40 | typ | 4.99 | +0.033 | -0.022 | +0.033 | 2370 | PASS |
| fs_hot_typ_2v7 | fs | 2.7 | 125 | typ | 5.60 | +0.072 | -0.050 | +0.072 | 3030 | PASS |
| fs_hot_typ_3v6 | fs | 3.6 | 125 | typ | 5.96 | +0.074 | -0.030 | +0.074 | 1810 | PASS |
| sf_cold_wcs_2v7 | sf | 2.7 | -40 | wcs | 4.06 | +0.041 | -0.038 | +0.041 | 5810 | PASS |
| sf_cold_wcs_3v6 | sf | 3.6 | -40 | wcs | 4.71 | +0.034 | -0.020 | +0.034 | 3170 | PASS |
| sf_hot_bcs_2v7 | sf | 2.7 | 125 | bcs | 6.53 | +0.084 | -0.044 | +0.084 | 2390 | PASS |
| sf_hot_bcs_3v6 | sf | 3.6 | 125 | bcs | 6.92 | +0.084 | -0.025 | +0.084 | 1450 | PASS |
| fs_cold_wcs_2v7 | fs | 2.7 | -40 | wcs | 3.97 | +0.040 | -0.042 | -0.042 | 5390 | PASS |
| fs_cold_wcs_3v6 | fs | 3.6 | -40 | wcs | 4.52 | +0.032 | -0.023 | +0.033 | 3050 | PASS |
| fs_hot_bcs_2v7 | fs | 2.7 | 125 | bcs | 6.41 | +0.077 | -0.047 | +0.077 | 2230 | PASS |
| fs_hot_bcs_3v6 | fs | 3.6 | 125 | bcs | 6.79 | +0.076 | -0.028 | +0.076 | 1410 | PASS |

## Area of the parts [G]

The LDO is drawn as seven cells, each clean in signoff's drc, lvs and pex: the two power arrays,
the follower's gate filter (the rhigh string under its MIM plates), the Miller plates over the
divider's rppd strips, the bias resistor, and two rows of arrays in rings of their own, the bias
core with its start-up (`bias`) and the EA's pair, loads and top mirror (`ea`). Their outlines
add up to the floorplan's least area, before any channel between them.

| cell | parts | outline, um | area, um2 |
|---|---|---|---|
| pass_array | pass_array | 77.24 x 15.18 | 1,172.6 |
| follower | follower | 32.04 x 14.56 | 466.4 |
| vg_filter | vg_filter_r under vg_filter_c | 135.30 x 212.61 | 28,766.1 |
| miller_divider | divider under miller_cap | 113.50 x 160.24 | 18,187.2 |
| bias_r | bias_r | 15.13 x 158.74 | 2,402.5 |
| bias | bias_p, bias_n, startup_p, startup_n | 182.74 x 17.20 | 3,143.1 |
| ea | ea_pair, ea_load_a, ea_load_b, ea_top | 204.02 x 34.11 | 6,959.1 |
| sum | | | 61,097.2 |

The sum is 3.05 times the 20,000 um2 of the area row (stretch), so the row cannot be met by the
floorplan alone. The filter takes 47 % of it, and the Miller capacitor and the divider 30 %.
The rows cost area of their own: the parts of `ea` take 4,332 um2 alone and those of `bias`
1,856 um2, and each row's outline is as tall as its tallest array. `bias_r` stays out of the
bias row for that reason, since its 50 um strips would make the row 159 um tall (32,295 um2
when it was tried).

**Attempt 1: the Miller plates over other parts.** A MIM array sits on Metal5 and TopMetal1
with its own tracks on Metal4, so any array wired on Metal1 to Metal3 can lie under it. Each
candidate was built as a stack, and the three were compared on their outlines:

| lower array | its own area | stack | area saved |
|---|---|---|---|
| pass_array (`patlo build part --part miller_pass`) | 1,172.6 | 113.50 x 96.33 = 10,933.5 | 1,172.6 |
| the EA's four arrays, as one row | 6,959.1 | 204.02 x 96.33 at least (the row is wider than the plates) | none |
| divider (`miller_divider`, built) | 10,951.6 | 113.50 x 160.24 = 18,187.2 | 3,697.8 |

The divider gains the most, so it was built. Beside the separate cells the sum falls from
64,795.0 to 61,097.2 um2. The schematic is unchanged, so PSRR at 1 kHz is the figure of [S],
47.6 dB at its worst (ss_hot, 2 mA, 100 pF) against 40 dB. After extraction the Miller unit
reads 608.1 fF against 603.2 fF by hand and the divider's strip 25.53 kOhm against 25.53 kOhm
(`make passives`), the same as with the two apart, so the plates add no coupling that the
extraction can see. The divider's strips are one row between two rows of dummies, so its
outline cannot shrink to the plates' (113.50 x 96.33 um) without fewer dummies.

**What else could bring it down**, in the order of the figures:

| change | estimate | what it costs |
|---|---|---|
| a filter corner set from the loop's share at 1 kHz | at ss_hot the loop gives 32.0 dB and the follower 15.4 dB [A], and 8.0 dB would meet the row; with 3 dB kept in hand, the corner at the hot bcs corners can rise from 196 to about 330 Hz, so RC can fall 1.7 times | the filter at 28,766 um2 falls towards 19,000 um2 with the split below; PSRR margin 3 dB instead of 7.6 dB |
| the filter's RC split so that strips and plates take equal areas | the strings take 26,579 um2 and the plates 22,808 um2 for RC = 60 MOhm x 25 pF; at the same product the least outline of the two is the geometric mean, 24,622 um2 | about 4,100 um2; a longer string of higher noise, or more plates |
| MOS gate capacitance under MIM plates | sg13_hv gate oxide is 7.43 nm (the kit's `toxo`), 4.65 fF/um2, 3.1 times MIM's 1.5 fF/um2; the Miller plates hide 10,933 um2 of lower layers | a 25 pF filter capacitor as nmos gate in inversion takes 5,400 um2 of gate, which would need room under plates that the divider now fills; below threshold, while VG_F rises at start-up, the gate holds far less |

Each would change the schematic, so each needs its own run of the spec rows. The first was made
in a copy of the project (2026-12-25): 216 rhigh strips in three rows in place of 368 in four,
RC 0.59 times the design's, so the corner at the hot bcs corners rises from 196 to about 330 Hz.
PSRR at 1 kHz on the copy's schematic (`signoff sim signoff/ldo.toml psrr --schematic`) is
43.2 dB at its worst (ss_hot, 2 mA, 100 pF), as the loop's share predicted, 3.2 dB above the
row. The filter cell shrinks to its plates' outline, 135.30 x 168.57 um (22,808 um2), and with
it the lower shelf of the floorplan: the LDO's layout becomes 390.36 x 219.30 um, 85,606 um2
against 102,797 um2. It is not kept yet, because it moves the design point under the analysis
[A] and the committed views.

## Matching of the EA pair and the divider [G] [S]

The layout's own share of the ratio error is its centroid error: a linear gradient of threshold
or sheet resistance across an array shifts a device by the gradient times the distance from its
centroid to the array's. `patlo build part` prints each device's centroid error in its own
array.

| array | pattern | centroid error of A and B, um [G] | what sets the ratio |
|---|---|---|---|
| ea_pair (in `ea`) | ABBA/BAAB, 1 dummy | 0.0000, 0.0000 | input offset |
| ea_load_a, ea_load_b, ea_top (in `ea`) | 2:2 mirrors, 1 dummy | 0.0000, 0.0000 each | mirror ratio |
| divider (in `miller_divider`) | ABBA, 1 dummy | 0.0000, 0.0000 | VOUT / VFB |

So a linear gradient adds nothing to VOUT, and the random mismatch of the schematic is the whole
figure: `ratio_error_mismatch` from -0.48 % to +0.69 % over 40 samples at tt [S] against the
row's 2 %. A gradient's second-order term and the strips' end effects are not modelled.

## Not done here

- Mismatch: 40 samples of `ratio_error_mismatch` at tt in [S] only, from -0.48 % to +0.69 %.
  An earlier sizing (EA pair 2/2 um x 2 a side, loads 2/4 um) missed the row
  at -2.08 % (sample 36, tt, 2 mA) in a `signoff run` of the same date; the EA was enlarged, and
  the Miller capacitor raised from 16 to 20 plates to keep 45 deg at ff_hot with the larger pair.
- Start-up and the release: no hand prediction is compared with their benches. The load step's
  dip is compared at tt and 20 pF only (Load step).
- The reference path (1) is not modelled: VREF is ideal in every bench.
