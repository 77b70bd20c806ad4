import cmath
import math
import os
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy

from . import attempt, design, sim
from .crossings import RATIO_ERR_PCT
from ..netlist import netlist

# Tolerances of the hand-vs-ngspice comparison: each catches a factor of 2 (6 dB, 2x in a
# frequency); a margin of 60 deg moves by about 20 deg when its second pole halves, so 10 deg.
TOL_DB = 6.0
TOL_RATIO = 2.0
TOL_DEG = 10.0
# psrr_tran against psrr (DR-8).
TOL_TRAN_DB = 2.0
# the hand model of the load-step dip against step, a ratio (catches a factor of 2)
TOL_DIP = 1.5
# the adaptive tail against the sense ratio times the pass current
TOL_TAIL = 0.25
# The sign of a regulation figure is compared only above this, the benches' resolution.
SIGN_FLOOR_MV = 0.05

LOADS = (("0", "20p"), ("0", "100p"), ("100u", "20p"), ("100u", "100p"), ("2m", "20p"), ("2m", "100p"))
IQ_LIMIT_UA = 12.0
PSRR_1K_LIMIT_DB = 40.0
PM_LIMIT_DEG = 45.0
I_LOAD_MAX_A = 2e-3
VOUT_HIGH_V = 1.224          # VOUT at +2 % of 1.2 V: the pass device's least VSD (DR-7)
LINE_VIN_V = (2.7, 3.15, 3.6)  # linereg's sweep, its ends and middle
NOISE_HZ = 1e3
BOLTZMANN = 1.380649e-23
LOW_VDD_CORNERS = ("ss_cold", "ss_hot", "sf")
FOLLOWER_CORNERS = ("tt", "ss_hot")
# step.sp: 10 uA to 1 mA in 1 us
STEP_LOADS = ("10u", "1m")
STEP_EDGE_S = 1e-6
STEP_SLEW_A_PER_S = (1e-3 - 10e-6) / STEP_EDGE_S
STEP_CLOAD_F = 20e-12
# the cascode's fast path, integrated in fixed steps over two edges
FAST_DT_S = 0.05e-9
FAST_STEPS = 40000

# MOS units read from the .op: (key, child instance, unit instance, kit device).
MOS = (("pass", "pass_array", "ma_1", "sg13_hv_pmos"),
       ("fol", "follower", "ma_1", "sg13_hv_nmos"),
       ("pair", "ea_pair", "ma_1", "sg13_hv_pmos"),
       ("lda", "ea_load_a", "mb_1", "sg13_hv_nmos"),
       ("ldb", "ea_load_b", "mb_1", "sg13_hv_nmos"),
       ("lda_d", "ea_load_a", "ma_1", "sg13_hv_nmos"),
       ("ldb_d", "ea_load_b", "ma_1", "sg13_hv_nmos"),
       ("topd", "ea_top", "ma_1", "sg13_hv_pmos"),
       ("topo", "ea_top", "mb_1", "sg13_hv_pmos"),
       ("bleed", "bias_n", "mc_1", "sg13_hv_nmos"),
       ("bpa", "bias_p", "ma_1", "sg13_hv_pmos"),
       ("bpb", "bias_p", "mb_1", "sg13_hv_pmos"),
       ("bpc", "bias_p", "mc_1", "sg13_hv_pmos"),
       ("sup", "startup_p", "ma_1", "sg13_hv_pmos"),
       ("sun", "startup_n", "ma_1", "sg13_hv_nmos"),
       ("dis", "vg_discharge", "ma_1", "sg13_hv_pmos"))
# the cascode of the EA's sink, read where the design point has one
CASCODE_MOS = (("cas", "ea_cascode", "ma_1", "sg13_hv_nmos"),)
# the detector's down path: common gate, XD's sink, DN's threshold, DN's diode and outputs
DETECTOR_MOS = (("dcg", "detector_n", "ma_1", "sg13_hv_nmos"),
                ("dxb", "detector_sink", "ma_1", "sg13_hv_nmos"),
                ("dth", "detector_sink", "mb_1", "sg13_hv_nmos"),
                ("ddn", "detector_n", "mb_1", "sg13_hv_nmos"),
                ("dout", "detector_n", "mc_1", "sg13_hv_nmos"),
                ("dpd", "detector_p", "ma_1", "sg13_hv_pmos"),
                ("dpm", "detector_p", "mb_1", "sg13_hv_pmos"))
DETECTOR_CAP = (("cdet", "detector_cap", "ca_1"),)
# the adaptive bias's sense unit and its output into the tail
ADAPTIVE_MOS = (("asn", "adaptive_sense", "ma_1", "sg13_hv_pmos"),
                ("atl", "adaptive_p", "mb_1", "sg13_hv_pmos"))
MOS_PARAMS = ("ids", "gm", "gds", "gmb", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjd")
RES = (("rf", "vg_filter_r", "ra_1"), ("rtop", "divider", "ra_1"), ("rbot", "divider", "rb_1"),
       ("rbias", "bias_r", "ra_1"))
CAP = (("cf", "vg_filter_c", "ca_1"), ("cm", "miller_cap", "ca_1"))
NODES = ("vout", "vref", "vmid", "vgp", "vg_f", "rs", "nb", "pb", "su", "tail", "d1", "d2", "m6d", "vfb")
TOP_NETS = ("vout", "vref")
# EA units whose drain noise reaches VGP at gain 1: (key, child instance, unit, drain, gate,
# source). Every one has its bulk on its source; the tail's noise is common mode and cancels.
NOISE_UNITS = (("pair_a", "ea_pair", "ma_1", "d1", "vfb", "tail"),
               ("pair_b", "ea_pair", "mb_1", "d2", "vref", "tail"),
               ("lda_d", "ea_load_a", "ma_1", "d1", "d1", "0"),
               ("lda", "ea_load_a", "mb_1", "vgp", "d1", "0"),
               ("ldb_d", "ea_load_b", "ma_1", "d2", "d2", "0"),
               ("ldb", "ea_load_b", "mb_1", "m6d", "d2", "0"),
               ("topd", "ea_top", "ma_1", "m6d", "m6d", "vmid"),
               ("topo", "ea_top", "mb_1", "vgp", "m6d", "vmid"))


class AnalysisError(RuntimeError):
    pass


# the .op table

def unit_counts(desc, mos=MOS, caps=CAP):
    child = {c.instance(): c.description for c in desc.children}
    for _, inst, *_ in mos + NOISE_UNITS + RES + caps:
        if inst not in child:
            raise AnalysisError("netlist: no part %s" % inst)
    out = {}
    for key, inst, unit, _ in mos:
        out[key] = len(child[inst].units(unit.split("_")[0].upper()))
    for key, inst, unit, *_ in NOISE_UNITS:
        out[key] = len(child[inst].units(unit.split("_")[0].upper()))
    for key, inst, unit in RES + caps:
        out[key] = len(child[inst].units(unit.split("_")[0].upper()))
    return out


def op_deck(mos=MOS, caps=CAP):
    # a bench in form: the runner adds the models and the cells
    lines = ["patlo analyse: operating point and small-signal values of the LDO",
             "XDUT VIN 0 VREF VOUT VSENSE ldo",
             "VIN VIN 0 dc {vdd}", "VREF VREF 0 dc 0.6", "VSENSE VSENSE VOUT dc 0",
             "VLOAD VOUT VLOAD dc 0", "IL VLOAD 0 dc {iload}", ".nodeset v(VOUT)=1.2",
             ".control", "op",
             "let iq_ua = (-i(VIN) - i(VLOAD)) * 1e6"]
    names = ["iq_ua"]
    for n in NODES:
        lines.append("let v_%s = v(%s)" % (n, n.upper() if n in TOP_NETS else "xdut." + n))
        names.append("v_" + n)
    for key, inst, unit, dev in mos:
        for p in MOS_PARAMS:
            lines.append("let %s_%s = @n.xdut.x%s.x%s.n%s[%s]" % (key, p, inst, unit, dev, p))
            names.append("%s_%s" % (key, p))
    for key, inst, unit in RES:
        lines.append("let %s_r = @n.xdut.x%s.x%s.nr1[r_ac]" % (key, inst, unit))
        names.append(key + "_r")
    for key, inst, unit in caps:
        lines.append("let %s_c = @c.xdut.x%s.x%s.c1[capacitance]" % (key, inst, unit))
        names.append(key + "_c")
    for i in range(0, len(names), 8):
        lines.append("print " + " ".join(names[i:i + 8]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def unit_line(text, cell, unit):
    # (device, parameters) of one unit's instance line in its part's subcircuit
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower() == "x" + unit and len(words) > 5:
            return words[5], " ".join(words[6:])
    raise AnalysisError("netlist: no unit %s in %s" % (unit, cell))


def node_voltage(op, net):
    if net == "0":
        return 0.0
    v = op.get("v_" + net)
    if v is None or not math.isfinite(v):
        raise AnalysisError("op table: v_%s is missing or not a number" % net)
    return v


def noise_deck(op, units):
    # one unit per circuit at its .op terminal voltages, each held by ideal sources, so no unit's
    # noise reaches another's output; H is noiseless, so onoise at n_KEY is the drain current noise
    lines = ["patlo analyse: drain current noise of the error amplifier's units"]
    names = []
    for key, _, _, drain, gate, source in NOISE_UNITS:
        dev, params = units[key]
        lines += ["VD_%s d_%s 0 dc %.7g" % (key, key, node_voltage(op, drain)),
                  "VG_%s g_%s 0 dc %.7g ac 1" % (key, key, node_voltage(op, gate)),
                  "VS_%s s_%s 0 dc %.7g" % (key, key, node_voltage(op, source)),
                  "XU_%s d_%s g_%s s_%s s_%s %s %s" % (key, key, key, key, key, dev, params),
                  "H_%s n_%s 0 VD_%s 1" % (key, key, key)]
    lines.append(".control")
    for key, *_ in NOISE_UNITS:
        lines += ["noise v(n_%s) VG_%s dec 1 %g %g" % (key, key, NOISE_HZ, NOISE_HZ),
                  "let in_%s = onoise_spectrum" % key, "print in_%s" % key]
        names.append("in_" + key)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def read_noise(figures, names):
    psd = {}
    for n in names:
        x = figures.get(n)
        if x is None or not (math.isfinite(x) and x > 0):
            raise AnalysisError("drain noise: %s is missing or not a positive number" % n)
        psd[n[len("in_"):]] = x * x
    return psd


def run_text(folder):
    try:
        with open(os.path.join(folder, "run.out")) as f:
            return f.read()
    except OSError as e:
        raise AnalysisError("no ngspice output in %s: %s" % (folder, e))


def settled(text, where):
    # ngspice rescues an .op that fails gmin and source stepping by a transient, whose end state
    # can be far from the operating point (VOUT at 0.16 mV once), so such a run is refused
    if "Transient op started" in text:
        raise AnalysisError("the .op in %s did not converge (ngspice fell back to a transient op)" % where)


def read_op(text, names):
    """{name: value} from the printed .op table; a missing or unparsed value fails."""
    try:
        vals = sim.parse(text, names)
    except sim.SimError as e:
        raise AnalysisError("op table: %s" % e)
    for n in names:
        if not math.isfinite(vals[n]):
            raise AnalysisError("op table: %s is not a number" % n)
    return vals


def small_signal(op, counts, cload):
    """Totals of the model from the per-unit .op values (signs: PSP's cgx = -dQg/dVx >= 0)."""
    def tot(key, p):
        return op["%s_%s" % (key, p)] * counts[key]
    def pos(x):
        return max(x, 0.0)
    m = {}
    m["gm_p"] = tot("pass", "gm")
    m["gds_p"] = tot("pass", "gds")
    # gate to source: intrinsic cgs, gate-bulk (bulk = source = VMID) and overlap
    m["cgs_p"] = counts["pass"] * (pos(op["pass_cgs"]) + pos(op["pass_cgb"]) + op["pass_cgsol"])
    m["cgd_p"] = counts["pass"] * (pos(op["pass_cgd"]) + op["pass_cgdol"])
    m["cdb_p"] = tot("pass", "cjd")
    m["gm_f"] = tot("fol", "gm")
    m["gmb_f"] = tot("fol", "gmb")
    m["gds_f"] = tot("fol", "gds")
    m["cgs_f"] = counts["fol"] * (pos(op["fol_cgs"]) + op["fol_cgsol"])
    m["gm_1"] = tot("pair", "gm")
    m["g_na"] = tot("lda", "gds")
    m["g_nb"] = tot("ldb", "gds")
    m["g_t"] = tot("topo", "gds")
    m["gm_t"] = tot("topd", "gm")
    m["g_bleed"] = tot("bleed", "gds")
    # mirror nodes of the EA: D1 and D2 (NMOS diodes), M6D (PMOS diode on VMID); each holds its
    # diode's gm against the gates of both mirror halves, the diode's drain junction and, at D1
    # and D2, the pair's drain junction
    def gate(key):
        return counts[key] * (pos(op[key + "_cgs"]) + pos(op[key + "_cgb"]) + op[key + "_cgsol"]
                              + op[key + "_cgdol"])
    m["gm_d1"] = tot("lda_d", "gm")
    m["c_d1"] = gate("lda_d") + gate("lda") + tot("lda_d", "cjd") + tot("pair", "cjd")
    m["gm_d2"] = tot("ldb_d", "gm")
    m["c_d2"] = gate("ldb_d") + gate("ldb") + tot("ldb_d", "cjd") + tot("pair", "cjd")
    m["c_m6d"] = gate("topd") + gate("topo") + tot("topd", "cjd") + tot("ldb", "cjd")
    m["r_top"] = op["rtop_r"] * counts["rtop"]
    m["r_bot"] = op["rbot_r"] * counts["rbot"]
    m["beta"] = m["r_bot"] / (m["r_top"] + m["r_bot"])
    m["g_2"] = m["g_bleed"] + 1.0 / (m["r_top"] + m["r_bot"])
    m["r_f"] = op["rf_r"] * counts["rf"]
    m["c_f"] = op["cf_c"] * counts["cf"]
    m["c_m"] = op["cm_c"] * counts["cm"]
    m["c_l"] = cload
    for k, v in m.items():
        if not math.isfinite(v) or (v <= 0 and k not in ("cdb_p",)):
            raise AnalysisError("small-signal value %s = %g is not positive" % (k, v))
    return m


# the nodal model

def _solve(a, b):
    try:
        return list(numpy.linalg.solve(numpy.array(a, dtype=complex), numpy.array(b, dtype=complex)))
    except numpy.linalg.LinAlgError:
        raise AnalysisError("singular small-signal model")


def ea_gm(m, f):
    """EA transconductance with its mirror poles: half the signal reaches VGP through D1, half
    through D2 and M6D (symmetrical OTA, 1:1 mirrors):
      Gm(s) = gm_1 / 2 [1 / (1 + s/w_d1) + 1 / ((1 + s/w_d2)(1 + s/w_m6d))],  w = gm_diode / C_node"""
    s = 2j * math.pi * f
    d1 = 1 + s * m["c_d1"] / m["gm_d1"]
    d2 = 1 + s * m["c_d2"] / m["gm_d2"]
    d3 = 1 + s * m["c_m6d"] / m["gm_t"]
    return m["gm_1"] / 2 * (1 / d1 + 1 / (d2 * d3))


def nodal(m, f, vin=0.0, vs=0.0, iout=0.0, closed=True, follower=True):
    """Node voltages [VGP, VOUT, VMID, VG_F] at f; iout is a current driven into VOUT.
    KCL, currents leaving each node (s = j 2 pi f):

      VGP : g_na v0 + g_t (v0 - v2) - g_nb v2 + s cgs_p (v0 - v2) + s (c_m + cgd_p)(v0 - v1) = Gm(s) v_fb
      VOUT: -gm_p (v2 - v0) - gds_p (v2 - v1) + (g_2 + s c_l) v1 + s (c_m + cgd_p)(v1 - v0)
            + s cdb_p (v1 - v2) = iout
      VMID: -gm_f (v3 - v2) + gmb_f v2 + gds_f (v2 - vin) + gm_p (v2 - v0) + gds_p (v2 - v1)
            + 2 g_nb v2 + g_t (v2 - v0) + s cgs_p (v2 - v0) + s cdb_p (v2 - v1) + s cgs_f (v2 - v3) = 0
      VG_F: (v3 - vin) / r_f + s c_f v3 + s cgs_f (v3 - v2) = 0
    v_fb = beta v1 closed, beta vs opened at VSENSE. The top mirror's diode follows VMID, so its
    output adds g_nb v2 into VGP. Without the follower VMID is VIN."""
    s = 2j * math.pi * f
    cmg = m["c_m"] + m["cgd_p"]
    a = [[0j] * 4 for _ in range(4)]
    b = [0j] * 4
    a[0][0] = m["g_na"] + m["g_t"] + s * m["cgs_p"] + s * cmg
    a[0][1] = -s * cmg
    a[0][2] = -m["g_t"] - m["g_nb"] - s * m["cgs_p"]
    a[1][0] = m["gm_p"] - s * cmg
    a[1][1] = m["gds_p"] + m["g_2"] + s * m["c_l"] + s * cmg + s * m["cdb_p"]
    a[1][2] = -m["gm_p"] - m["gds_p"] - s * m["cdb_p"]
    b[1] += iout
    gm = ea_gm(m, f)
    if closed:
        a[0][1] -= gm * m["beta"]
    else:
        b[0] += gm * m["beta"] * vs
    if follower:
        a[2][0] = -m["gm_p"] - m["g_t"] - s * m["cgs_p"]
        a[2][1] = -m["gds_p"] - s * m["cdb_p"]
        a[2][2] = (m["gm_f"] + m["gmb_f"] + m["gds_f"] + m["gm_p"] + m["gds_p"] + 2 * m["g_nb"]
                   + m["g_t"] + s * m["cgs_p"] + s * m["cdb_p"] + s * m["cgs_f"])
        a[2][3] = -m["gm_f"] - s * m["cgs_f"]
        b[2] += m["gds_f"] * vin
        a[3][2] = -s * m["cgs_f"]
        a[3][3] = 1.0 / m["r_f"] + s * m["c_f"] + s * m["cgs_f"]
        b[3] += vin / m["r_f"]
    else:
        a[2][2] = 1.0
        b[2] = vin
        a[3][3] = 1.0
    return _solve(a, b)


def loop_gain(m, f, follower=True):
    """Return ratio T at the VSENSE line: -VOUT / VSENSE with the loop opened there."""
    v = nodal(m, f, vs=1.0, closed=False, follower=follower)
    return -v[1]


def psrr_db(m, f, follower=True):
    v = nodal(m, f, vin=1.0, closed=True, follower=follower)
    return -20 * math.log10(abs(v[1]))


def crossings(m, follower=True, f0=0.1, f1=1e9, per_decade=40):
    """Every 0 dB crossing of |T| on a log grid: [(f, margin_deg)], phase referenced to DC."""
    n = int(round(math.log10(f1 / f0) * per_decade))
    fs = [f0 * 10 ** (i / per_decade) for i in range(n + 1)]
    ts = [loop_gain(m, f, follower) for f in fs]
    ph, prev = [], None
    for t in ts:
        p = math.degrees(cmath.phase(t))
        if prev is not None:
            p += 360 * round((prev - p) / 360)
        ph.append(p)
        prev = p
    ph = [p - 360 * math.floor((ph[0] + 180) / 360) for p in ph]
    out = []
    for i in range(1, len(fs)):
        a, b = 20 * math.log10(abs(ts[i - 1])), 20 * math.log10(abs(ts[i]))
        if (a >= 0) != (b >= 0):
            x = a / (a - b)
            fx = math.exp(math.log(fs[i - 1]) + x * (math.log(fs[i]) - math.log(fs[i - 1])))
            out.append((fx, 180 + ph[i - 1] + x * (ph[i] - ph[i - 1])))
    return out


def margin(m, follower=True):
    """(pm_deg, ugf_hz) of the crossing with the least margin; no crossing fails."""
    return least_margin(crossings(m, follower))


def least_margin(cross):
    """(pm_deg, f_hz) of the crossing with the least margin (DR-3); none fails."""
    if not cross:
        raise AnalysisError("the loop gain has no 0 dB crossing")
    f, pm = min(cross, key=lambda x: x[1])
    return pm, f


# closed forms

def closed_forms(m):
    """Two-stage Miller LDO with the pass device degenerated by the follower's 1/gm at VMID.

      gm_pe = gm_p g_f / (g_f + gm_p),  g_f = gm_f + gmb_f + gds_f
      R1 = 1 / (g_na + g_t),  R2 = 1 / (gds_p + g_2)
      T0 = beta gm_1 R1 gm_pe R2
      p1 = 1 / (2 pi R1 gm_pe R2 Cm)                      (Miller)
      p2 = gm_pe Cm / (2 pi (C1 C2 + Cm (C1 + C2))),  C1 = cgs_p, C2 = c_l + cdb_p
      z  = gm_pe / (2 pi Cm)                               (right half plane)
      fu = beta gm_1 / (2 pi Cm);  the crossing fc solves
           (fu / fc) sqrt(1 + (fc/z)^2) / sqrt(1 + (fc/p2)^2) = 1
      pm = 90 - atan(fc/p2) - atan(fc/z) + arg(Gm(j fc) / gm_1)   (the EA's mirror poles)
    """
    g_f = m["gm_f"] + m["gmb_f"] + m["gds_f"]
    gm_pe = m["gm_p"] * g_f / (g_f + m["gm_p"])
    r1 = 1 / (m["g_na"] + m["g_t"])
    r2 = 1 / (m["gds_p"] + m["g_2"])
    cm = m["c_m"] + m["cgd_p"]
    c1 = m["cgs_p"]
    c2 = m["c_l"] + m["cdb_p"]
    out = {"t0_db": 20 * math.log10(m["beta"] * m["gm_1"] * r1 * gm_pe * r2),
           "p1_hz": 1 / (2 * math.pi * r1 * gm_pe * r2 * cm),
           "p2_hz": gm_pe * cm / (2 * math.pi * (c1 * c2 + cm * (c1 + c2))),
           "z_hz": gm_pe / (2 * math.pi * cm),
           "fu_hz": m["beta"] * m["gm_1"] / (2 * math.pi * cm)}
    fu, p2, z = out["fu_hz"], out["p2_hz"], out["z_hz"]
    def mag(f):
        return (fu / f) * math.sqrt(1 + (f / z) ** 2) / math.sqrt(1 + (f / p2) ** 2)
    lo, hi = out["p1_hz"], 1e10
    if mag(lo) <= 1:
        raise AnalysisError("closed form: no gain above the dominant pole")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    out["fc_hz"] = fc
    out["pm_deg"] = (90 - math.degrees(math.atan(fc / p2)) - math.degrees(math.atan(fc / z))
                     + math.degrees(cmath.phase(ea_gm(m, fc))))
    out["p_d1_hz"] = m["gm_d1"] / (2 * math.pi * m["c_d1"])
    out["p_m6d_hz"] = m["gm_t"] / (2 * math.pi * m["c_m6d"])
    out["f_filter_hz"] = 1 / (2 * math.pi * m["r_f"] * m["c_f"])
    return out


def _finite(x, what):
    if not math.isfinite(x):
        raise AnalysisError("%s is not a number" % what)
    return x


def output_resistance(m):
    return _finite(float(nodal(m, 0.0, iout=1.0)[1].real), "output resistance")


def load_regulation_mv(points):
    # points: [(iload_a, rout_ohm)] in rising current. Rout falls about as 1/I (the pass gm follows
    # its current), so the conductance is taken as linear between points and each segment gives
    # dI ln(G_b / G_a) / (G_b - G_a); a trapezoid on Rout would overshoot where it falls steeply.
    if len(points) < 2:
        raise AnalysisError("load regulation needs two load points or more")
    dv = 0.0
    for (i_a, r_a), (i_b, r_b) in zip(points, points[1:]):
        for r in (r_a, r_b):
            if not (math.isfinite(r) and r > 0):
                raise AnalysisError("output resistance %g Ohm is not a positive number" % r)
        if not i_b > i_a:
            raise AnalysisError("load points out of order: %g A after %g A" % (i_b, i_a))
        g_a, g_b = 1 / r_a, 1 / r_b
        if abs(g_b - g_a) <= 1e-9 * g_a:
            dv += (i_b - i_a) / g_a
        else:
            dv += (i_b - i_a) * math.log(g_b / g_a) / (g_b - g_a)
    return dv * 1e3


def trapezoid_mv(points):
    return sum((i_b - i_a) * (r_a + r_b) / 2 for (i_a, r_a), (i_b, r_b) in zip(points, points[1:])) * 1e3


def supply_transfer(m):
    return _finite(float(nodal(m, 0.0, vin=1.0)[1].real), "supply transfer")


def line_regulation_mv(points):
    # points: [(vin_v, dvout/dvin)] at the sweep's ends and middle, by Simpson's rule
    #   dV = (v_b - v_a) / 6 (s_a + 4 s_m + s_b), exact for a slope up to cubic in VIN
    if len(points) != 3:
        raise AnalysisError("line regulation needs the slope at three supplies, not %d" % len(points))
    for vin, slope in points:
        if not (math.isfinite(vin) and math.isfinite(slope)):
            raise AnalysisError("line regulation point (%r V, %r) is not a number" % (vin, slope))
    (v_a, s_a), (v_m, s_m), (v_b, s_b) = points
    if not v_a < v_m < v_b:
        raise AnalysisError("supplies out of order: %g, %g, %g V" % (v_a, v_m, v_b))
    if abs((v_m - v_a) - (v_b - v_m)) > 1e-6 * (v_b - v_a):
        raise AnalysisError("the middle supply %g V is not halfway from %g to %g V" % (v_m, v_a, v_b))
    return (v_b - v_a) / 6 * (s_a + 4 * s_m + s_b) * 1e3


def output_noise(m, psd, counts, temp_c, f=NOISE_HZ):
    # psd: drain current noise per unit, A^2/Hz; figures in nV/rtHz
    #   S_in = sum(units_k psd_k) / gm_1^2 + 4 k T (r_top || r_bot),  vn = sqrt(S_in) |T / (1 + T)| / beta
    s_ea = 0.0
    for key, *_ in NOISE_UNITS:
        if key not in psd or key not in counts:
            raise AnalysisError("drain noise of %s is missing" % key)
        if not (math.isfinite(psd[key]) and psd[key] > 0):
            raise AnalysisError("drain noise of %s, %g A^2/Hz, is not a positive number" % (key, psd[key]))
        s_ea += counts[key] * psd[key]
    s_ea /= m["gm_1"] ** 2
    s_div = 4 * BOLTZMANN * (temp_c + 273.15) * m["r_top"] * m["r_bot"] / (m["r_top"] + m["r_bot"])
    t = loop_gain(m, f)
    gain = float(abs(t / (1 + t))) / m["beta"]
    return {"ea_in_nv": math.sqrt(s_ea) * 1e9, "divider_in_nv": math.sqrt(s_div) * 1e9,
            "vn_nv": _finite(math.sqrt(s_ea + s_div) * gain * 1e9, "output noise")}


def psrr_split(m, f=1e3):
    """PSRR at f split into the loop's |1 + T|, the follower's attenuation VMID/VIN and the
    open-loop coupling VOUT/VMID (second reference, section 2: Zo-reg against Ro-pass); the three
    add up to the model's PSRR only approximately, as opening the loop moves VMID's load."""
    t = loop_gain(m, f)
    closed = nodal(m, f, vin=1.0, closed=True)
    opened = nodal(m, f, vin=1.0, closed=False)
    return {"loop_db": 20 * math.log10(abs(1 + t)),
            "follower_db": -20 * math.log10(abs(closed[2])),
            "coupling_db": 20 * math.log10(abs(opened[1] / opened[2])),
            "psrr_db": psrr_db(m, f)}


def low_freq_psrr_db(m):
    """Low region at DC (second reference, section 2): PSRR(0) = (1 + T0) / (H_mid G_ol). At DC the
    filter passes VIN, so the follower's share is H_mid = (gm_f + gds_f) / (gm_f + gmb_f + gds_f);
    the open-loop coupling is G_ol = (gm_p (1 - k) + gds_p) R2, with the gate's share
    k = (g_t + g_nb) / (g_t + g_na) of VMID. Above the dominant pole (a few Hz) T and G_ol fall
    together, as both are set by the Miller capacitor at VGP, so this holds only below p1; at
    10 Hz and above, the nodal model gives the figure."""
    cf = closed_forms(m)
    h = (m["gm_f"] + m["gds_f"]) / (m["gm_f"] + m["gmb_f"] + m["gds_f"])
    k = (m["g_t"] + m["g_nb"]) / (m["g_t"] + m["g_na"])
    g_ol = (m["gm_p"] * (1 - k) + m["gds_p"]) / (m["gds_p"] + m["g_2"])
    return 20 * math.log10(1 + 10 ** (cf["t0_db"] / 20)) - 20 * math.log10(h * abs(g_ol))


# the load step and the filter's discharge device

def op_figure(op, name):
    x = op.get(name)
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise AnalysisError("op table: %s is missing or not a number" % name)
    return float(x)


def gate_capacitance(op, counts, cascode=False):
    """Capacitance on the pass gate VGP from one .op, split by where its other end goes when VOUT
    falls: c_source to VMID (pass cgs, cgb and overlap, and the EA's PMOS output drain, whose
    well and gate sit on VMID and M6D), c_ground to a fixed node (the EA's NMOS output drain), c_out
    to VOUT (the pass cgd, and the Miller capacitor where it sits on VGP), and c_buffered, the
    Miller capacitor on the cascode's source, whose charge reaches VGP through the cascode."""
    def pos(x):
        return max(x, 0.0)

    def f(key, p):
        return op_figure(op, "%s_%s" % (key, p))

    def drain(key):
        return counts[key] * (f(key, "cjd") + pos(f(key, "cgd")) + f(key, "cgdol"))

    c_m = counts["cm"] * op_figure(op, "cm_c")
    c = {"c_source": counts["pass"] * (pos(f("pass", "cgs")) + pos(f("pass", "cgb")) + f("pass", "cgsol"))
         + drain("topo"),
         "c_ground": drain("cas" if cascode else "lda"),
         "c_out": counts["pass"] * (pos(f("pass", "cgd")) + f("pass", "cgdol")),
         "c_buffered": 0.0}
    c["c_buffered" if cascode else "c_out"] += c_m
    return c


def step_inputs(low, high, counts, cascode=False, detector=False, adaptive=False):
    """Inputs of step_dip from the .op at the step's two loads. The capacitances are the mean of
    the two points, because the pass device's cgs and cgb move with its current between them."""
    def vsg(op):
        return op_figure(op, "v_vmid") - op_figure(op, "v_vgp")

    def amps(op, key):
        return counts[key] * abs(op_figure(op, key + "_ids"))
    c_low, c_high = gate_capacitance(low, counts, cascode), gate_capacitance(high, counts, cascode)
    r_top = counts["rtop"] * op_figure(low, "rtop_r")
    r_bot = counts["rbot"] * op_figure(low, "rbot_r")
    out = {k: (c_low[k] + c_high[k]) / 2 for k in c_low}
    out.update({"dvsg_v": vsg(high) - vsg(low),
                "dvmid_v": op_figure(low, "v_vmid") - op_figure(high, "v_vmid"),
                "i_tail_a": amps(low, "bpc"),
                "gm_ea_s": counts["pair"] * op_figure(low, "pair_gm"),
                "i_pass_a": amps(low, "pass"),
                "i_pass_high_a": amps(high, "pass"),
                "gm_pass_s": counts["pass"] * op_figure(low, "pass_gm"),
                "i_cascode_a": amps(low, "cas") if cascode else 0.0,
                "gm_cascode_s": counts["cas"] * op_figure(low, "cas_gm") if cascode else 0.0,
                "beta": r_bot / (r_top + r_bot)})
    if adaptive:
        # the tail grows with the pass current over the edge: the mean of its two ends
        out["i_tail_a"] = (amps(low, "bpc") + amps(low, "atl") + amps(high, "bpc") + amps(high, "atl")) / 2
    if detector:
        unit = abs(op_figure(low, "dxb_ids"))
        # the threshold sink sits in triode at rest, so its saturated current is its units
        # times the XD sink's unit
        out.update({"c_detector": counts["cdet"] * op_figure(low, "cdet_c"),
                    "i_detector_a": amps(low, "dcg"),
                    "gm_detector_s": counts["dcg"] * op_figure(low, "dcg_gm"),
                    "i_threshold_a": counts["dth"] * unit,
                    "n_detector": counts["dout"] / counts["ddn"] * counts["dpm"] / counts["dpd"]})
    return out


def step_dip(s, t_edge, slew=STEP_SLEW_A_PER_S, c_load=STEP_CLOAD_F):
    """VOUT's dip (V) for a load step: the charge balance, and with the Miller capacitor on the
    cascode's source the greater of that and fast_dip, since VGP then does not move with VOUT at
    once and the first tens of ns set the dip."""
    if s.get("c_detector"):
        return detector_dip(s, t_edge, slew, c_load)[0]
    dip = charge_dip(s, t_edge)
    if s["c_buffered"] > 0:
        dip = max(dip, fast_dip(s, t_edge, slew, c_load))
    return dip


def charge_dip(s, t_edge):
    """VOUT's dip (V) for a load step, by charge balance at VGP. Quasi-static: the pass current
    follows the load, since C_L dVOUT/dt is tens of uA against 1 mA. The gate must fall by the
    rise of VSG plus VMID's own fall (the follower's VGS grows with the current), and the charge
    this takes comes from VOUT's fall through c_out and c_buffered and from the EA:
      dip (c_out + c_buffered) = c_source dVSG + (c_ground + c_out)(dVSG + dVMID) - Q_ea
    The EA gives the lesser of its slew, I_tail t_edge, and its linear answer to an error that
    ramps up over the edge, gm beta dip t_edge / 2, so the dip is the greater of
      (Q0 - I_tail t_edge) / C  and  Q0 / (C + gm beta t_edge / 2)."""
    names = ("dvsg_v", "dvmid_v", "c_source", "c_ground", "c_out", "c_buffered", "i_tail_a", "gm_ea_s",
             "beta")
    for name in names + ("t_edge",):
        x = t_edge if name == "t_edge" else s.get(name)
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise AnalysisError("load step: %s = %r is not a number" % (name, x))
    for name in ("dvsg_v", "i_tail_a", "gm_ea_s", "beta"):
        if not s[name] > 0:
            raise AnalysisError("load step: %s = %g is not positive" % (name, s[name]))
    if not t_edge > 0:
        raise AnalysisError("load step: t_edge = %g is not positive" % t_edge)
    for name in ("c_source", "c_ground", "c_out", "c_buffered"):
        if s[name] < 0:
            raise AnalysisError("load step: %s = %g is negative" % (name, s[name]))
    c = s["c_out"] + s["c_buffered"]
    if not c > 0:
        raise AnalysisError("load step: nothing couples VOUT to the pass gate")
    q0 = s["c_source"] * s["dvsg_v"] + (s["c_ground"] + s["c_out"]) * (s["dvsg_v"] + s["dvmid_v"])
    slewing = (q0 - s["i_tail_a"] * t_edge) / c
    linear = q0 / (c + s["gm_ea_s"] * s["beta"] * t_edge / 2)
    return max(slewing, linear)


def fast_dip(s, t_edge, slew, c_load):
    """The dip of the first tens of ns with the Miller capacitor on the cascode's source. A fall
    v of VOUT takes VC down with it until the cascode's extra current i_c has charged C_M, and
    i_c pulls the gate down, with the pass device and the cascode each exponential in its gate
    drive (n Vt = I / gm from the .op at the low load):
      C_L dv/dt = S t - (I_pass - I_pass0),  C_gate dx/dt = i_c + c_out dv/dt,
      i_c = I_c0 (exp((v - q/C_M) / nVt_c) - 1),  dq/dt = i_c,  I_pass = I_pass0 exp(x / nVt_p)
    integrated in FAST_STEPS fixed steps; the dip is the largest v."""
    for name in ("i_pass_a", "gm_pass_s", "i_cascode_a", "gm_cascode_s"):
        x = s.get(name)
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not (math.isfinite(x) and x > 0):
            raise AnalysisError("load step: %s = %r is not a positive number" % (name, x))
    nvt_p = s["i_pass_a"] / s["gm_pass_s"]
    nvt_c = s["i_cascode_a"] / s["gm_cascode_s"]
    c_gate = s["c_source"] + s["c_ground"] + s["c_out"]
    v = x = q = t = worst = 0.0
    for _ in range(FAST_STEPS):
        drive = (v - q / s["c_buffered"]) / nvt_c, x / nvt_p
        if max(drive) > 40:
            raise AnalysisError("load step: the fast path left the model's range at %.3g s" % t)
        i_c = s["i_cascode_a"] * math.expm1(drive[0])
        dv = (slew * min(t, t_edge) - s["i_pass_a"] * math.expm1(drive[1])) / c_load
        dx = (i_c + s["c_out"] * dv) / c_gate
        v, x, q, t = v + dv * FAST_DT_S, x + dx * FAST_DT_S, q + i_c * FAST_DT_S, t + FAST_DT_S
        worst = max(worst, v)
    return worst


def detector_dip(s, t_edge, slew, c_load):
    """(dip, onset) in V with the class-B detector: a fall v of VOUT takes XD down with it until
    the common-gate device, exponential in its drive, has carried the plates' charge; what it
    carries over the threshold reaches VGP N times, beside C_M's coupling and the EA's answer:
      C_L dv/dt = S t - I_pass0 (exp(x / k) - 1),  dq/dt = i_d = I_d0 (exp((v - q/C_d) / nVt_d) - 1)
      C_gate dx/dt = N max(i_d - (I_th - I_d0), 0) + c_out dv/dt + min(I_tail, gm beta v)
    k is the gate drive of one e-fold of pass current, VMID's fall included, from the two .op:
    k = (dVSG + dVMID) / ln(I_high / I_low). The onset is v where the output first conducts. The
    mirrors' own delay is left out."""
    names = ("c_detector", "i_detector_a", "gm_detector_s", "i_threshold_a", "n_detector", "i_pass_a",
             "i_pass_high_a", "dvsg_v", "dvmid_v", "i_tail_a", "gm_ea_s", "beta")
    for name in names:
        x = s.get(name)
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not (math.isfinite(x) and x > 0):
            raise AnalysisError("load step: %s = %r is not a positive number" % (name, x))
    gap = s["i_threshold_a"] - s["i_detector_a"]
    if not gap > 0:
        raise AnalysisError("load step: the detector's threshold %.3g A is not above its bias %.3g A, "
                            "so current enters VGP at rest" % (s["i_threshold_a"], s["i_detector_a"]))
    if not s["i_pass_high_a"] > s["i_pass_a"]:
        raise AnalysisError("load step: the pass current does not rise between the two loads")
    k = (s["dvsg_v"] + s["dvmid_v"]) / math.log(s["i_pass_high_a"] / s["i_pass_a"])
    nvt_d = s["i_detector_a"] / s["gm_detector_s"]
    c_gate = s["c_source"] + s["c_ground"] + s["c_out"]
    gm_beta = s["gm_ea_s"] * s["beta"]
    v = x = q = t = worst = 0.0
    onset = None
    for _ in range(FAST_STEPS):
        drive = (v - q / s["c_detector"]) / nvt_d, x / k
        if max(drive) > 40:
            raise AnalysisError("load step: the detector's model left its range at %.3g s" % t)
        i_d = s["i_detector_a"] * math.expm1(drive[0])
        out = s["n_detector"] * max(i_d - gap, 0.0)
        if out > 0 and onset is None:
            onset = v
        ea = min(s["i_tail_a"], gm_beta * max(v, 0.0))
        dv = (slew * min(t, t_edge) - s["i_pass_a"] * math.expm1(drive[1])) / c_load
        dx = (out + ea + s["c_out"] * dv) / c_gate
        v, x, q, t = v + dv * FAST_DT_S, x + dx * FAST_DT_S, q + i_d * FAST_DT_S, t + FAST_DT_S
        worst = max(worst, v)
    return worst, onset


def detector_output(spec, rate, c_unit, i_unit):
    """The detector's stated current into VGP (A, positive into the gate) for VOUT ramping at
    RATE (V/s), with C_UNIT the capacitance of one coupling plate and I_UNIT the current of one
    sink or source unit, both units taken equal. A fall drives the down path: what the plates
    carry over DN's threshold, times PD's and DN's mirrors. A rise drives the up path: what the
    plates carry over NU's threshold through NU's mirror, less PU's keeper, times PU's mirror."""
    counts = design.part_units(spec)

    def units(key, letter):
        return counts[(key, letter)]

    def ratio(key, out, diode):
        return units(key, out) / units(key, diode)
    if rate < 0:
        plates = units("detector_cap", "A") * c_unit * -rate
        gap = (units("detector_sink", "B") - units("detector_sink", "A") * ratio("detector_p", "B", "A")) * i_unit
        return -ratio("detector_n", "C", "B") * ratio("detector_p", "B", "A") * max(plates - gap, 0.0)
    plates = units("detector_cap", "B") * c_unit * rate
    gap = (units("detector_sink", "C") - units("detector_source", "A")) * i_unit
    into_pu = ratio("detector_n", "E", "D") * max(plates - gap, 0.0) - units("detector_source", "F") * i_unit
    return ratio("detector_p", "E", "D") * max(into_pu, 0.0)


def adaptive_ratio(spec):
    """The share of the pass current that the adaptive bias adds to the tail, by the units'
    widths and counts (the sense has the pass unit's length): the sense against the whole pass
    array, then the two mirrors."""
    counts = design.part_units(spec)

    def units(key, letter):
        return counts[(key, letter)]
    p, sense = spec["pass_array"], spec["adaptive_sense"]
    share = sense["w"] * units("adaptive_sense", "A") / (p["w"] * units("pass_array", "A"))
    return share * units("adaptive_n", "B") / units("adaptive_n", "A") \
        * units("adaptive_p", "B") / units("adaptive_p", "A")


def discharge_conductance(op, counts):
    # source on VG_F, gate and drain on VIN: a move of VG_F moves VGS, VDS and VBS together
    g = counts["dis"] * sum(op_figure(op, "dis_" + p) for p in ("gm", "gds", "gmb"))
    if not g > 0:
        raise AnalysisError("vg_discharge conductance %g S is not positive" % g)
    return g


# comparisons

def compare(hand, ngspice, kind):
    # kinds: db, tran_db, deg (apart by at most), hz and x2 (positive, within a factor),
    # mv (magnitude within a factor, and the sign where the bench reads above its resolution),
    # dip (within 1.5x of a positive bench figure; a hand figure floored at zero misses),
    # tail (positive, apart by at most TOL_TAIL of the ngspice figure)
    if not (math.isfinite(hand) and math.isfinite(ngspice)):
        raise AnalysisError("comparison of a non-number")
    if kind == "db":
        return abs(hand - ngspice) <= TOL_DB
    if kind == "tran_db":
        return abs(hand - ngspice) <= TOL_TRAN_DB
    if kind == "deg":
        return abs(hand - ngspice) <= TOL_DEG
    if kind in ("hz", "x2"):
        if hand <= 0 or ngspice <= 0:
            raise AnalysisError("ratio comparison of a non-positive value")
        return max(hand / ngspice, ngspice / hand) <= TOL_RATIO
    if kind == "dip":
        if hand < 0 or ngspice <= 0:
            raise AnalysisError("dip comparison of a negative hand or non-positive bench value")
        return hand > 0 and max(hand / ngspice, ngspice / hand) <= TOL_DIP
    if kind == "tail":
        if hand <= 0 or ngspice <= 0:
            raise AnalysisError("tail comparison of a non-positive value")
        return abs(hand - ngspice) <= TOL_TAIL * ngspice
    if kind == "mv":
        if hand == 0 or ngspice == 0:
            raise AnalysisError("ratio comparison of a zero")
        if abs(ngspice) > SIGN_FLOOR_MV and (hand > 0) != (ngspice > 0):
            return False
        return max(abs(hand / ngspice), abs(ngspice / hand)) <= TOL_RATIO
    raise AnalysisError("unknown comparison kind '%s'" % kind)


# runs

def _value(s):
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    s = str(s)
    return float(s[:-1]) * mult[s[-1]] if s and s[-1] in mult else float(s)


class Runner:
    def __init__(self, spec_path, workdir=None, cells_dir=None):
        self.spec = design.load(spec_path)
        if self.spec.get("ea_top_supply") != "pass_source":
            raise AnalysisError("the small-signal model holds the EA's top mirror on the pass source "
                                "only (ea_top_supply: pass_source)")
        self.desc = design.build(self.spec, follower=True)
        self.cascode = design.cascode(self.spec)
        self.detector = design.detector(self.spec)
        self.adaptive = design.adaptive(self.spec)
        self.mos = MOS + (CASCODE_MOS if self.cascode else ()) + (DETECTOR_MOS if self.detector else ()) \
            + (ADAPTIVE_MOS if self.adaptive else ())
        self.caps = CAP + (DETECTOR_CAP if self.detector else ())
        self.counts = unit_counts(self.desc, self.mos, self.caps)
        text = netlist(self.desc, ["generated by: patlo analyse ldo --spec %s" % spec_path])
        self.root = workdir or tempfile.mkdtemp(prefix="patlo-analyse-")
        try:
            os.makedirs(self.root, exist_ok=True)
            # the netlist is generated here from the spec, as `patlo build ldo` writes it
            self.cells = os.path.join(self.root, "ldo.spice")
            with open(self.cells, "w") as f:
                f.write(text)
        except BaseException:
            if workdir is None:
                shutil.rmtree(self.root, ignore_errors=True)
            raise
        self.bench_dir = os.path.join(os.path.dirname(__file__), "..", "..", "benches")
        with open(self.cells) as f:
            text = f.read()
        self.noise_units = {key: unit_line(text, "%s_%s" % (self.desc.name, inst), unit)
                            for key, inst, unit, *_ in NOISE_UNITS}

    def folder(self, *parts):
        return os.path.join(self.root, "_".join(parts).replace("=", ""))

    def op(self, corner, iload, vin=None):
        """The .op table at the corner's vdd, or at VIN = vin."""
        deck, names = op_deck(self.mos, self.caps)
        params = {"iload": iload}
        where = self.folder("op", corner, iload)
        if vin is not None:
            params["vdd"] = "%g" % vin
            where = self.folder("op", corner, iload, "%gv" % vin)
        _, out = sim.run(sim.compose(deck, corner, params, [self.cells]), workdir=where)
        settled(run_text(where), where)
        return read_op(out, names)

    def drain_noise(self, corner, iload, op):
        deck, names = noise_deck(op, self.noise_units)
        f, _ = sim.run(sim.compose(deck, corner), want=names,
                       workdir=self.folder("drain_noise", corner, iload))
        return read_noise(f, names)

    def bench(self, name, corner, iload, cload, want):
        f, _ = sim.run_bench(os.path.join(self.bench_dir, name + ".sp"), corner,
                             {"iload": iload, "cload": cload}, [self.cells], want,
                             workdir=self.folder(name, corner, iload, cload))
        return f

    def fault_bench(self, fault, name, corner, iload, cload, want):
        """A bench on a copy of the netlist with one change: a planted fault of architecture
        section 9, to confirm the model's prediction by a second simulation, or the rival EA
        supply. The copy is the analysis's own (never a product view): filter_short ties VG_F to
        VIN by 1 Ohm in place of the filter resistor; miller_open leaves the capacitor's VOUT
        plate on a node of its own, held by 1 TOhm to VSS so that the .op has a path;
        ea_top_on_vin puts the EA's top mirror (sources and n-well) on VIN, as a first stage
        whose output tracks VIN would be, with the pass source still on VMID."""
        with open(self.cells) as f:
            text = f.read()
        if fault == "ea_top_on_vin":
            old = "Xea_top M6D VGP VMID VMID ldo_ea_top\n"
            if text.count(old) != 1:
                raise AnalysisError("fault %s: the netlist has no single line '%s'" % (fault, old.strip()))
            text = text.replace(old, "Xea_top M6D VGP VIN VIN ldo_ea_top\n")
        else:
            try:
                text = attempt.fault_netlist(text, fault)
            except attempt.AttemptError as e:
                raise AnalysisError(str(e))
        path = os.path.join(self.root, "ldo_%s.spice" % fault)
        with open(path, "w") as f:
            f.write(text)
        f, _ = sim.run_bench(os.path.join(self.bench_dir, name + ".sp"), corner,
                             {"iload": iload, "cload": cload}, [path], want,
                             workdir=self.folder("fault", fault, name, corner, iload, cload))
        return f

    def nofollower_bench(self, name, corner, iload, cload, want):
        """A bench on ldo_nofollower, under the name `ldo` the benches instantiate."""
        path = os.path.join(self.root, "ldo_nofollower_as_ldo.spice")
        if not os.path.isfile(path):
            d = design.build(self.spec, follower=False)
            text = netlist(d, ["generated by: patlo analyse ldo (ldo_nofollower named ldo for the benches)"])
            text += ("\n.subckt ldo VIN VSS VREF VOUT VSENSE\n"
                     "X1 VIN VSS VREF VOUT VSENSE %s\n.ends ldo\n" % d.name)
            with open(path, "w") as f:
                f.write(text)
        if name == "op_nofollower":
            # the op bench probes VMID, which ldo_nofollower lacks: its pass source is VIN
            deck = ("patlo analyse: pass device headroom of ldo_nofollower\n"
                    "XDUT VIN 0 VREF VOUT VSENSE ldo\nVIN VIN 0 dc {vdd}\nVREF VREF 0 dc 0.6\n"
                    "VSENSE VSENSE VOUT dc 0\nIL VOUT 0 dc {iload}\nCL VOUT 0 {cload}\n"
                    ".control\nop\nlet vsd_pass_v = v(VIN) - v(VOUT)\nprint vsd_pass_v\n.endc\n.end\n")
            where = self.folder("nofollower", name, corner, iload, cload)
            f, _ = sim.run(sim.compose(deck, corner, {"iload": iload, "cload": cload}, [path]), want,
                           workdir=where)
            settled(run_text(where), where)
            return f
        f, _ = sim.run_bench(os.path.join(self.bench_dir, name + ".sp"), corner,
                             {"iload": iload, "cload": cload}, [path], want,
                             workdir=self.folder("nofollower", name, corner, iload, cload))
        return f

    def pass_current(self, corner, vmid, vgp, half, vd=VOUT_HIGH_V, tag=""):
        """Largest pass current at VSD = VMID - 1.224 V with the EA's lowest gate voltage (DR-7);
        with other terminal voltages, the same deck checked against the .op."""
        spec = dict(self.spec)
        p = dict(spec["pass_array"])
        if half:
            p["units"] = p["units"] // 2
        spec["pass_array"] = p
        d = design.build(spec, follower=True)
        child = [c.description for c in d.children if c.instance() == "pass_array"][0]
        path = os.path.join(self.root, "pass_%s_%s.spice" % (corner, "half" if half else "full"))
        with open(path, "w") as f:
            f.write(netlist(child, ["generated by: patlo analyse ldo (pass array, %s)" %
                                    ("half" if half else "full")]))
        deck = ("patlo analyse: pass array current at the least VSD\n"
                "XP VD VG VS %s\nVS VS 0 dc %.6f\nVG VG 0 dc %.6f\nVD VD 0 dc %.6f\n"
                ".control\nop\nlet i_pass_ma = i(VD) * 1e3\nprint i_pass_ma\n.endc\n.end\n"
                % (child.name, vmid, vgp, vd))
        where = self.folder("pass", corner, "half" if half else "full", tag)
        f, _ = sim.run(sim.compose(deck, corner, {}, [path]), want=["i_pass_ma"], workdir=where)
        settled(run_text(where), where)
        # the drain current flows out of the PMOS into VD, i.e. into VD's + node: positive
        if not f["i_pass_ma"] > 0:
            raise AnalysisError("pass array current %g mA is not positive" % f["i_pass_ma"])
        return f["i_pass_ma"]

    def ea_lowest(self, corner):
        """The EA's lowest output: VREF at 0.8 V drives VGP down as far as the EA can, at 2 mA."""
        deck = ("patlo analyse: lowest pass gate voltage the error amplifier reaches\n"
                "XDUT VIN 0 VREF VOUT VSENSE ldo\nVIN VIN 0 dc {vdd}\nVREF VREF 0 dc 0.8\n"
                "VSENSE VSENSE VOUT dc 0\nIL VOUT 0 dc 2m\n"
                ".control\nop\nlet vgp_min_v = v(xdut.vgp)\nprint vgp_min_v\n.endc\n.end\n")
        where = self.folder("ealow", corner)
        f, _ = sim.run(sim.compose(deck, corner, {}, [self.cells]), want=["vgp_min_v"], workdir=where)
        settled(run_text(where), where)
        return f["vgp_min_v"]


def ratio_row(op):
    """VOUT against twice the 0.6 V VREF, in %, judged against the ratio_error limit."""
    return ("ratio_err_pct", (op_figure(op, "v_vout") / 0.6 / 2 - 1) * 100, None, "ratio")


def pass_rows(r, corner, o2):
    """DR-7 at a 2.7 V corner: the pass current full and half at the least VSD, from the .op at
    2 mA, and the same deck at that operating point beside the .op's own pass current."""
    rows = []
    vgp_min = r.ea_lowest(corner)
    vmid = o2["v_vmid"]
    i_full = r.pass_current(corner, vmid, vgp_min, half=False)
    i_half = r.pass_current(corner, vmid, vgp_min, half=True)
    rows.append(("vgp_min_v", vgp_min, None, None))
    rows.append(("vsd_least_v", vmid - VOUT_HIGH_V, None, None))
    rows.append(("i_pass_full_ma", i_full, None, None))
    rows.append(("i_pass_half_ma", i_half, None, None))
    rows.append(("pass_margin_full", i_full / (I_LOAD_MAX_A * 1e3), None, None))
    rows.append(("pass_margin_half", i_half / (I_LOAD_MAX_A * 1e3), None, None))
    i_op = r.pass_current(corner, o2["v_vmid"], o2["v_vgp"], half=False, vd=o2["v_vout"], tag="op")
    rows.append(("i_pass_at_op_ma", i_op, abs(o2["pass_ids"]) * r.counts["pass"] * 1e3, "iq"))
    return rows


def analyse_corner(r, corner, tran=False):
    """[(name, hand, ngspice or None, kind or None)] of one corner."""
    rows = []
    ops = {il: r.op(corner, il) for il in ("0", "100u", "2m")}
    o0 = ops["0"]
    # Iq budget (DR-2): bias branches, bleed, divider, start-up, from the .op's device currents
    ib = o0["v_rs"] / (o0["rbias_r"] * r.counts["rbias"])
    parts = {"iq_bias_ua": (abs(o0["bpa_ids"]) * r.counts["bpa"] + abs(o0["bpb_ids"]) * r.counts["bpb"]) * 1e6,
             "iq_tail_ua": abs(o0["bpc_ids"]) * r.counts["bpc"] * 1e6,
             "iq_divider_ua": o0["v_vout"] / ((o0["rtop_r"] * r.counts["rtop"]) +
                                             (o0["rbot_r"] * r.counts["rbot"])) * 1e6,
             "iq_startup_ua": abs(o0["sup_ids"]) * r.counts["sup"] * 1e6}
    # the bleed and the EA's share of VOUT's current flow through the pass device: at zero load
    # the pass current is bleed + divider, and VIN also carries the EA's top and load branches
    parts["iq_pass_ua"] = abs(o0["pass_ids"]) * r.counts["pass"] * 1e6
    iq_hand = parts["iq_bias_ua"] + parts["iq_tail_ua"] + parts["iq_startup_ua"] + parts["iq_pass_ua"] \
        + (abs(o0["topd_ids"]) * r.counts["topd"] + abs(o0["topo_ids"]) * r.counts["topo"]) * 1e6
    rows.append(("i_bias_ua", ib * 1e6, None, None))
    for k, v in parts.items():
        rows.append((k, v, None, None))
    rows.append(("iq_ua", iq_hand, o0["iq_ua"], "iq"))
    rows.append(("vout_v", o0["v_vout"], None, None))
    rows.append(ratio_row(o0))
    points = []
    for il, cl in LOADS:
        m = small_signal(ops[il], r.counts, _value(cl))
        points.append((il, cl, m))
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {(il, cl): (ex.submit(r.bench, "lstb", corner, il, cl, ["pm_deg", "ugf_hz"]),
                           ex.submit(r.bench, "psrr", corner, il, cl,
                                     ["psrr_10_db", "psrr_1k_db", "psrr_1m_db"]))
                for il, cl, _ in points}
        dc = {"loadreg": ex.submit(r.bench, "loadreg", corner, "0", "20p", ["dvout_mv"])}
        # the .op at the corner's vdd is reused where vdd is one of the three supplies
        vdd = sim.CORNERS[corner][1]
        line_ops = {(il, vin): ex.submit(r.op, corner, il, vin)
                    for il in ("0", "2m") for vin in LINE_VIN_V if abs(vin - vdd) > 1e-9}
        for il in ("0", "2m"):
            dc["linereg@" + il] = ex.submit(r.bench, "linereg", corner, il, "20p", ["dvout_mv"])
            dc["noise@" + il] = ex.submit(r.bench, "noise", corner, il, "20p", ["vn_1k_nv"])
            dc["drain_noise@" + il] = ex.submit(r.drain_noise, corner, il, ops[il])
        res = {k: (a.result(), b.result()) for k, (a, b) in futs.items()}
        dc = {k: v.result() for k, v in dc.items()}
        line_ops = {k: v.result() for k, v in line_ops.items()}
    worst_pm, worst_psrr = None, None
    for il, cl, m in points:
        tag = "%s_%s" % (il, cl)
        lstb, ps = res[(il, cl)]
        cf = closed_forms(m)
        pm, fc = margin(m)
        rows.append(("p1_hz@" + tag, cf["p1_hz"], None, None))
        rows.append(("p2_hz@" + tag, cf["p2_hz"], None, None))
        rows.append(("z_rhp_hz@" + tag, cf["z_hz"], None, None))
        rows.append(("p_d1_hz@" + tag, cf["p_d1_hz"], None, None))
        rows.append(("p_m6d_hz@" + tag, cf["p_m6d_hz"], None, None))
        rows.append(("t0_db@" + tag, cf["t0_db"], None, None))
        rows.append(("ugf_hz@" + tag, cf["fc_hz"], lstb["ugf_hz"], "hz"))
        rows.append(("pm_deg@" + tag, cf["pm_deg"], lstb["pm_deg"], "deg"))
        rows.append(("pm_model_deg@" + tag, pm, lstb["pm_deg"], "deg"))
        rows.append(("psrr_dc_db@" + tag, low_freq_psrr_db(m), None, None))
        rows.append(("psrr_10_db@" + tag, psrr_db(m, 10.0), ps["psrr_10_db"], "db"))
        rows.append(("psrr_1k_db@" + tag, psrr_db(m, 1e3), ps["psrr_1k_db"], "db"))
        rows.append(("psrr_1m_db@" + tag, psrr_db(m, 1e6), ps["psrr_1m_db"], "db"))
        if worst_pm is None or lstb["pm_deg"] < worst_pm[0]:
            worst_pm = (lstb["pm_deg"], tag, m)
        if worst_psrr is None or ps["psrr_1k_db"] < worst_psrr[0]:
            worst_psrr = (ps["psrr_1k_db"], tag, m)
    # load and line regulation, spot noise at 1 kHz
    m20 = {il: m for il, cl, m in points if cl == "20p"}
    rout = [(_value(il), output_resistance(m20[il])) for il in ("0", "100u", "2m")]
    for il, (_, z) in zip(("0", "100u", "2m"), rout):
        rows.append(("rout_ohm@" + il, z, None, None))
    rows.append(("loadreg_trapezoid_mv", trapezoid_mv(rout), None, None))
    rows.append(("loadreg_dvout_mv", load_regulation_mv(rout), dc["loadreg"]["dvout_mv"], "mv"))
    for il in ("0", "2m"):
        slopes = [(vin, supply_transfer(small_signal(line_ops.get((il, vin), ops[il]), r.counts, 20e-12)))
                  for vin in LINE_VIN_V]
        for vin, slope in slopes:
            rows.append(("linereg_slope_mv_per_v@%s_%gv" % (il, vin), slope * 1e3, None, None))
        rows.append(("linereg_dvout_mv@" + il, line_regulation_mv(slopes),
                     dc["linereg@" + il]["dvout_mv"], "mv"))
    for il in ("0", "2m"):
        vn = output_noise(m20[il], dc["drain_noise@" + il], r.counts, sim.CORNERS[corner][2])
        rows.append(("vn_in_ea_nv@%s_20p" % il, vn["ea_in_nv"], None, None))
        rows.append(("vn_in_divider_nv@%s_20p" % il, vn["divider_in_nv"], None, None))
        rows.append(("vn_1k_nv@%s_20p" % il, vn["vn_nv"], dc["noise@" + il]["vn_1k_nv"], "x2"))
    # PSRR budget at 1 kHz at the worst load (DR-1); the filter's corner frequency
    _, tag, m = worst_psrr
    sp = psrr_split(m)
    rows.append(("filter_corner_hz", closed_forms(m)["f_filter_hz"], None, None))
    rows.append(("g_discharge_ps", discharge_conductance(ops[tag.split("_")[0]], r.counts) * 1e12, None, None))
    rows.append(("g_filter_ps", 1e12 / m["r_f"], None, None))
    for k in ("loop_db", "follower_db", "coupling_db", "psrr_db"):
        rows.append(("psrr_1k_split_%s@%s" % (k, tag), sp[k], None, None))
    # planted faults, predicted before the layout
    short = dict(m, r_f=1.0)
    if tran:
        il, cl = tag.split("_")
        fs = r.fault_bench("filter_short", "psrr", corner, il, cl, ["psrr_1k_db"])
        rows.append(("fault_filter_short_psrr_1k_db@" + tag, psrr_db(short, 1e3), fs["psrr_1k_db"], "db"))
    else:
        rows.append(("fault_filter_short_psrr_1k_db@" + tag, psrr_db(short, 1e3), None, None))
    _, tagp, mp = worst_pm
    opened = dict(mp, c_m=1e-18)
    try:
        pm_open = margin(opened)[0]
    except AnalysisError:
        pm_open = float("nan")
    if tran:
        il, cl = tagp.split("_")
        fm = r.fault_bench("miller_open", "lstb", corner, il, cl, ["pm_deg"])
        rows.append(("fault_miller_open_pm_deg@" + tagp, pm_open, fm["pm_deg"], "deg"))
    else:
        rows.append(("fault_miller_open_pm_deg@" + tagp, pm_open, None, None))
    # DR-7 at the 2.7 V corners
    if corner in LOW_VDD_CORNERS:
        rows += pass_rows(r, corner, ops["2m"])
    # what the follower buys and costs (architecture section 4), at the worst PSRR point
    if corner in FOLLOWER_CORNERS:
        il, cl = tag.split("_")
        nf = r.nofollower_bench("psrr", corner, il, cl, ["psrr_1k_db", "psrr_1m_db"])
        nfo = r.nofollower_bench("op_nofollower", corner, "2m", "20p", ["vsd_pass_v"])
        wf = res[(il, cl)][1]
        rows.append(("nofollower_psrr_1k_db@" + tag, nf["psrr_1k_db"], None, None))
        rows.append(("nofollower_psrr_1m_db@" + tag, nf["psrr_1m_db"], None, None))
        rows.append(("follower_buys_1k_db@" + tag, wf["psrr_1k_db"] - nf["psrr_1k_db"], None, None))
        rows.append(("follower_buys_1m_db@" + tag, wf["psrr_1m_db"] - nf["psrr_1m_db"], None, None))
        rows.append(("vsd_pass_v@2m", ops["2m"]["v_vmid"] - ops["2m"]["v_vout"], None, None))
        rows.append(("nofollower_vsd_pass_v@2m", nfo["vsd_pass_v"], None, None))
        ev = r.fault_bench("ea_top_on_vin", "psrr", corner, il, cl, ["psrr_1k_db", "psrr_1m_db"])
        rows.append(("ea_top_on_vin_psrr_1k_db@" + tag, ev["psrr_1k_db"], None, None))
        rows.append(("ea_top_on_vin_psrr_1m_db@" + tag, ev["psrr_1m_db"], None, None))
    if tran:
        t = r.bench("psrr_tran", corner, "2m", "100p", ["psrr_1k_db"])
        a = res[("2m", "100p")][1]
        rows.append(("psrr_tran_1k_db@2m_100p", t["psrr_1k_db"], a["psrr_1k_db"], "tran_db"))
        # load step by charge balance at VGP (the dip does not depend on C_L while C_L dVOUT/dt
        # stays small against the step)
        rows += step_rows(r, corner)
    return rows


def step_rows(r, corner):
    """The dip model beside the step bench at 20 pF, with its inputs."""
    with ThreadPoolExecutor(max_workers=2) as ex:
        # step.sp sets its own load; iload is unused there
        step = ex.submit(r.bench, "step", corner, "0", "20p", ["undershoot_mv"])
        ops = [ex.submit(r.op, corner, il) for il in STEP_LOADS]
        step, ops = step.result(), [o.result() for o in ops]
    s = step_inputs(ops[0], ops[1], r.counts, r.cascode, r.detector, r.adaptive)
    rows = [("dvsg_mv", s["dvsg_v"] * 1e3, None, None), ("dvmid_mv", s["dvmid_v"] * 1e3, None, None)]
    for k in ("c_source", "c_ground", "c_out", "c_buffered"):
        rows.append((k + "_pf", s[k] * 1e12, None, None))
    rows.append(("i_tail_ua", s["i_tail_a"] * 1e6, None, None))
    rows.append(("gm_ea_us", s["gm_ea_s"] * 1e6, None, None))
    rows.append(("gm_pass_us", s["gm_pass_s"] * 1e6, None, None))
    if r.cascode:
        rows.append(("gm_cascode_us", s["gm_cascode_s"] * 1e6, None, None))
        rows.append(("fast_dip_mv@20p", fast_dip(s, STEP_EDGE_S, STEP_SLEW_A_PER_S, STEP_CLOAD_F) * 1e3,
                     None, None))
    if r.detector:
        rows.append(("c_detector_pf", s["c_detector"] * 1e12, None, None))
        rows.append(("i_detector_ua", s["i_detector_a"] * 1e6, None, None))
        rows.append(("i_threshold_ua", s["i_threshold_a"] * 1e6, None, None))
        rows.append(("n_detector", s["n_detector"], None, None))
        onset = detector_dip(s, STEP_EDGE_S, STEP_SLEW_A_PER_S, STEP_CLOAD_F)[1]
        if onset is None:
            raise AnalysisError("load step: the detector never conducts in the model")
        rows.append(("onset_dip_mv@20p", onset * 1e3, None, None))
    rows.append(("dip_mv@20p", step_dip(s, STEP_EDGE_S) * 1e3, step["undershoot_mv"], "dip"))
    if r.adaptive:
        ratio = adaptive_ratio(r.spec)
        rows.append(("adaptive_ratio", ratio, None, None))
        for il in ("0", "2m"):
            op = r.op(corner, il)
            fixed = r.counts["bpc"] * abs(op_figure(op, "bpc_ids"))
            tail = fixed + r.counts["atl"] * abs(op_figure(op, "atl_ids"))
            hand = fixed + ratio * r.counts["pass"] * abs(op_figure(op, "pass_ids"))
            rows.append(("tail_ua@%s" % il, hand * 1e6, tail * 1e6, "tail"))
    return rows


def verdict(kind, hand, ngs):
    if kind is None:
        return ""
    if kind == "ratio":
        low, high = RATIO_ERR_PCT
        span = "%g to %+g %%" % (low, high)
        return ("within " + span) if low <= hand <= high else ("MISS (outside %s)" % span)
    if kind == "iq":
        # the Iq sum is of the same .op's branch currents: it must close to 1 %
        return "within 1 %" if abs(hand - ngs) <= 0.01 * abs(ngs) else "MISS (over 1 %)"
    ok = compare(hand, ngs, kind)
    if not ok and kind == "mv" and abs(ngs) > SIGN_FLOOR_MV and (hand > 0) != (ngs > 0):
        return "MISS (sign)"
    tol = {"db": "6 dB", "tran_db": "2 dB", "deg": "10 deg", "hz": "2x", "x2": "2x", "mv": "2x",
           "dip": "1.5x", "tail": "%g %%" % (TOL_TAIL * 100)}[kind]
    return ("within " + tol) if ok else ("MISS (over %s)" % tol)


def main(spec_path, corners=None, workdir=None, out=sys.stdout, attempts=()):
    corners = corners or list(sim.CORNERS)
    for c in corners:
        if c not in sim.CORNERS:
            raise AnalysisError("unknown corner '%s'" % c)
    names = [os.path.splitext(os.path.basename(a))[0] for a in attempts]
    if len(set(names)) != len(names):
        raise AnalysisError("two attempts of one name: %s" % ", ".join(names))
    for a in attempts:
        design.load(a)
    r = Runner(spec_path, workdir)
    try:
        misses = 0

        def show(prefix, rows):
            nonlocal misses
            for name, hand, ngs, kind in rows:
                v = verdict(kind, hand, ngs)
                if v.startswith("MISS"):
                    misses += 1
                if ngs is not None:
                    v = "ngspice %.6g, %s" % (ngs, v)
                print("%s.%s = %.6g%s" % (prefix, name, hand, "  (%s)" % v if v else ""), file=out)

        for c in corners:
            try:
                rows = analyse_corner(r, c, tran=(c == "tt"))
            except sim.SimError as e:
                raise AnalysisError("ngspice at %s: %s" % (c, e))
            print("# corner %s" % c, file=out)
            show(c, rows)
        for name, path in zip(names, attempts):
            ra = Runner(path, os.path.join(r.root, "attempt_" + name))
            try:
                rows = step_rows(ra, "tt")
            except sim.SimError as e:
                raise AnalysisError("ngspice on attempt %s: %s" % (name, e))
            print("# attempt %s, corner tt" % name, file=out)
            show("tt.%s" % name, rows)
        print("analysis_misses = %d" % misses, file=out)
    finally:
        if workdir is None:
            shutil.rmtree(r.root, ignore_errors=True)
    return 1 if misses else 0
