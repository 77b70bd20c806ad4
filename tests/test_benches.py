"""The bench decks benches/op.sp, lstb.sp, psrr.sp and psrr_tran.sp measured on ideal stand-ins of
the LDO whose figures are known by hand, through patlo.ldo.sim as signoff composes them.
Run: python -m pytest -q -p no:cacheprovider tests/test_benches.py

A stand-in is a `.subckt ldo VIN VSS VREF VOUT VSENSE` of E sources, R and C written under the
test's tmp_path and passed as the cell; corner tt (vdd = 3.3 V), iload = 1 mA, cload = 1 fF.
The 1 fF of the bench's CL sits on at most 10 kOhm here: its pole is above 15 GHz, so it moves no
figure below 10 MHz by more than 0.04 deg.
"""
import math
from pathlib import Path

import pytest

from benchlib import undefined_parameter_error
from patlo.ldo import sim

BENCHES = ("op", "lstb", "psrr", "psrr_tran")
PARAMS = {"iload": 1e-3, "cload": 1e-15}
# Parameters each deck reads (benches/README.md); vdd comes from the corner in sim.header.
READS = {"op": ("vdd", "iload", "cload"), "lstb": ("vdd", "iload", "cload"),
         "psrr": ("vdd", "iload", "cload"), "psrr_tran": ("vdd", "iload", "cload")}
VDD_TT = sim.CORNERS["tt"][1]
LSTB_FIGURES = ("pm_deg", "ugf_hz", "n_cross", "dc_gain_db")
BENCH_DIR = Path(__file__).resolve().parent.parent / "benches"


def deck(name):
    return str(BENCH_DIR / (name + ".sp"))


def write_cell(tmp_path, name, text):
    path = tmp_path / (name + ".spice")
    path.write_text(text)
    return str(path)


def bench(tmp_path, name, cell, want=(), params=PARAMS):
    return sim.run_bench(deck(name), "tt", params, [cell], want=want,
                         workdir=str(tmp_path / ("run_" + name)))[0]


# ---- loop stand-ins for lstb ----------------------------------------------------------------
#
# VSENSE drives a gain stage -A0 v(VSENSE) and a chain of first-order sections behind ideal
# buffers; the last one drives VOUT through ROUT, and VSENSE is loaded by RIN to VSS. The return
# ratio that Tian's probe sees in the VSENSE line is that of a unilateral loop:
#   T(s) = A0 RIN / (RIN + ROUT) * prod_k H_k(s),   T0 = T(0) = A0 RIN / (RIN + ROUT)
# Each section is H(s) = (1 + r s/wp) / (1 + s/wp): r = 0 a pole, r = -1 an all-pass (a
# right-half-plane zero at wp, |H| = 1, phase -2 atan(f/fp)), r = fp/fz a pole-zero pair. It is
# built as l = v_in / (1 + s R C) and v_out = r v_in + (1 - r) l with two stacked VCVS.
# The voltage injection alone reads Tv = A0 + ROUT/RIN: with RIN = ROUT that is A0 + 1 against
# T = A0/2, 6 dB off, so the cases use both RIN = ROUT (the double injection counts) and
# RIN >> ROUT (an LDO-like output).

R_SECTION = 1e3


def section_h(f, fp, r):
    s = 1j * f / fp
    return (1 + r * s) / (1 + s)


def section_phase_deg(f, fp, r):
    """Unwrapped phase of one section: atan(r f/fp) - atan(f/fp)."""
    return math.degrees(math.atan(r * f / fp) - math.atan(f / fp))


class Loop:
    def __init__(self, t0, sections, rout, rin):
        self.t0, self.sections, self.rout, self.rin = t0, sections, rout, rin

    def mag(self, f):
        m = self.t0
        for fp, r in self.sections:
            m *= abs(section_h(f, fp, r))
        return m

    def phase_deg(self, f):
        return sum(section_phase_deg(f, fp, r) for fp, r in self.sections)

    def netlist(self):
        a0 = self.t0 * (self.rin + self.rout) / self.rin
        out = ["* loop stand-in made by tests/test_benches.py (Loop.netlist): T0 = %.9g" % self.t0,
               ".subckt ldo VIN VSS VREF VOUT VSENSE",
               "RIN VSENSE VSS %.9g" % self.rin,
               "EA n0 VSS VSENSE VSS %.12g" % -a0]
        for k, (fp, r) in enumerate(self.sections, 1):
            c = 1 / (2 * math.pi * fp * R_SECTION)
            out += ["R%d n%d l%d %g" % (k, k - 1, k, R_SECTION),
                    "C%d l%d VSS %.12g" % (k, k, c),
                    "EI%d n%d m%d n%d VSS %.12g" % (k, k, k, k - 1, r),
                    "EL%d m%d VSS l%d VSS %.12g" % (k, k, k, 1 - r)]
        out += ["ROUT n%d VOUT %.9g" % (len(self.sections), self.rout), ".ends", ""]
        return "\n".join(out)


def bisect_log(fn, lo, hi, n=200):
    """Root of fn between lo and hi (a sign change), halved on a log frequency axis."""
    flo = fn(lo)
    for _ in range(n):
        mid = math.sqrt(lo * hi)
        if (fn(mid) < 0) == (flo < 0):
            lo, flo = mid, fn(mid)
        else:
            hi = mid
    return math.sqrt(lo * hi)


def dominant_pole_loop(pm, fu, f1, rout, rin):
    """T = T0 / ((1 + s/w1)(1 + s/w3)^2), designed for margin pm at unity gain fu:
       180 - pm = atan(fu/f1) + 2 atan(fu/f3)  ->  th3 = atan(fu/f3) = (180 - pm - atan(fu/f1))/2
       |T(fu)| = 1  ->  T0 = sqrt(1 + (fu/f1)^2) (1 + (fu/f3)^2) = sqrt(1 + (fu/f1)^2) / cos^2 th3
    pm = 60, fu = 1 MHz, f1 = 100 Hz: th3 = 15.003 deg, f3 = 3.7313 MHz, T0 = 10718 (80.60 dB).
    gm: the phase reaches -180 deg where atan(f/f1) + 2 atan(f/f3) = 180 (no closed form)."""
    th3 = math.radians(180 - pm - math.degrees(math.atan(fu / f1))) / 2
    f3 = fu / math.tan(th3)
    t0 = math.hypot(1, fu / f1) / math.cos(th3) ** 2
    loop = Loop(t0, [(f1, 0.0), (f3, 0.0), (f3, 0.0)], rout, rin)
    f180 = bisect_log(lambda f: loop.phase_deg(f) + 180, f1, 1e3 * f3)
    return loop, dict(pm_deg=pm, ugf_hz=fu, gm_db=-20 * math.log10(loop.mag(f180)),
                      dc_gain_db=20 * math.log10(t0), n_cross=1)


def three_pole_loop(pm, f3, rout, rin):
    """T = T0 / (1 + s/w3)^3:  |T(fu)| = 1  ->  fu = f3 sqrt(T0^(2/3) - 1),
       pm = 180 - 3 atan(fu/f3); with th = (180 - pm)/3:  T0 = sec^3 th,  fu = f3 tan th.
       Phase -180 deg at f = f3 tan 60 deg = sqrt(3) f3, where |T| = T0 / 4^(3/2) = T0/8:
       gm = 20 log10(8 / T0).
    pm = +30: th = 50 deg, T0 = 3.7653, fu = 1.1918 f3, gm = +6.546 dB.
    pm = -30: th = 70 deg, T0 = 24.995, fu = 2.7475 f3, gm = -9.895 dB (unstable; .ac still
    answers: |T| crosses 1 with the phase already past -180 deg)."""
    th = math.radians((180 - pm) / 3)
    t0 = 1 / math.cos(th) ** 3
    loop = Loop(t0, [(f3, 0.0)] * 3, rout, rin)
    return loop, dict(pm_deg=pm, ugf_hz=f3 * math.tan(th), gm_db=20 * math.log10(8 / t0),
                      dc_gain_db=20 * math.log10(t0), n_cross=1)


LSTB_LOOPS = {
    "pm60_dominant_pole": lambda: dominant_pole_loop(60.0, 1e6, 100.0, rout=1.0, rin=1e9),
    "pm30_three_poles": lambda: three_pole_loop(30.0, 1e6, rout=10e3, rin=10e3),
    "pm-30_three_poles": lambda: three_pole_loop(-30.0, 1e5, rout=10e3, rin=10e3),
}


def test_loop_designs_meet_their_hand_values():
    """The designs themselves: |T(fu)| = 1 and 180 + phase(fu) = pm from the section formulas."""
    for make in LSTB_LOOPS.values():
        loop, hand = make()
        assert loop.mag(hand["ugf_hz"]) == pytest.approx(1, rel=1e-9)
        assert 180 + loop.phase_deg(hand["ugf_hz"]) == pytest.approx(hand["pm_deg"], abs=1e-6)


@pytest.mark.parametrize("case", sorted(LSTB_LOOPS))
def test_lstb_margin_on_ideal_loop(tmp_path, case):
    loop, hand = LSTB_LOOPS[case]()
    cell = write_cell(tmp_path, "loop", loop.netlist())
    got = bench(tmp_path, "lstb", cell, want=LSTB_FIGURES + ("gm_db",))
    assert got["pm_deg"] == pytest.approx(hand["pm_deg"], abs=2.0)
    assert got["ugf_hz"] == pytest.approx(hand["ugf_hz"], rel=0.05)
    assert got["n_cross"] == hand["n_cross"]
    assert got["dc_gain_db"] == pytest.approx(hand["dc_gain_db"], abs=0.05)
    assert got["gm_db"] == pytest.approx(hand["gm_db"], abs=0.3)


def two_crossing_loop():
    """T = T0 (1 + s/wz1)/(1 + s/wp1) (1 + s/wz2)/(1 + s/wp2) AP(s)^2, AP = (1 - s/wa)/(1 + s/wa).
    T0 = 3, lag fp1 = 1 kHz, fz1 = 10 kHz (|T| 3 -> 0.3), lead fz2 = 1 MHz, fp2 = 100 MHz
    (|T| 0.3 -> 30, still 29.9 at 1 GHz), all-pass fa = 2.5 MHz (|AP| = 1, phase -2 atan(f/fa)).
    |T|^2 = 1 with x = f^2 is the quadratic
      (T0^2/(fz1^2 fz2^2) - 1/(fp1^2 fp2^2)) x^2 + (T0^2 (1/fz1^2 + 1/fz2^2) - 1/fp1^2 - 1/fp2^2) x
      + T0^2 - 1 = 0
    whose roots are the down crossing fa1 ~ 2.97 kHz and the up crossing fa2 ~ 3.18 MHz;
      phase(f) = atan(f/fz1) - atan(f/fp1) + atan(f/fz2) - atan(f/fp2) - 4 atan(f/fa)
    gives margins of about 125 deg at fa1 and 43 deg at fa2: the least is at the rising crossing,
    which a bench that reads only the first, or only falling, crossings would miss."""
    t0, fp1, fz1, fz2, fp2, fa = 3.0, 1e3, 10e3, 1e6, 100e6, 2.5e6
    loop = Loop(t0, [(fp1, fp1 / fz1), (fp2, fp2 / fz2), (fa, -1.0), (fa, -1.0)],
                rout=10e3, rin=10e3)
    a = t0 ** 2 / (fz1 ** 2 * fz2 ** 2) - 1 / (fp1 ** 2 * fp2 ** 2)
    b = t0 ** 2 * (1 / fz1 ** 2 + 1 / fz2 ** 2) - 1 / fp1 ** 2 - 1 / fp2 ** 2
    c = t0 ** 2 - 1
    disc = math.sqrt(b * b - 4 * a * c)
    crossings = sorted(math.sqrt(x) for x in ((-b - disc) / (2 * a), (-b + disc) / (2 * a)))
    margins = [180 + loop.phase_deg(f) for f in crossings]
    return loop, crossings, margins


def test_lstb_least_margin_over_two_crossings(tmp_path):
    loop, crossings, margins = two_crossing_loop()
    for f in crossings:
        assert loop.mag(f) == pytest.approx(1, rel=1e-9)
    assert margins[1] < margins[0] - 60
    cell = write_cell(tmp_path, "loop2", loop.netlist())
    got = bench(tmp_path, "lstb", cell, want=LSTB_FIGURES)
    assert got["n_cross"] == 2
    assert got["pm_deg"] == pytest.approx(margins[1], abs=2.0)
    assert got["ugf_hz"] == pytest.approx(crossings[1], rel=0.05)
    assert got["dc_gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.05)


def single_pole_loop():
    """T = T0 / (1 + s/w1), T0 = 1000, f1 = 1 kHz: fu = f1 sqrt(T0^2 - 1) = 999.9995 kHz,
    pm = 180 - atan(fu/f1) = 90.057 deg; the phase tends to -90 deg and never reaches -180,
    so there is no gain margin to find (gm_db is may_fail in signoff/ldo.toml)."""
    t0, f1 = 1000.0, 1e3
    fu = f1 * math.sqrt(t0 ** 2 - 1)
    return Loop(t0, [(f1, 0.0)], rout=1.0, rin=1e9), 180 - math.degrees(math.atan(fu / f1)), fu


def test_lstb_no_phase_crossing_prints_no_gm(tmp_path):
    """The deck's printout: pm_deg and ugf_hz, and no gm_db line (a zero would read as a pass)."""
    loop, pm, fu = single_pole_loop()
    cell = write_cell(tmp_path, "loop1", loop.netlist())
    try:
        bench(tmp_path, "lstb", cell)
    except sim.SimError:
        pass  # whether the runner accepts the run is test_lstb_no_phase_crossing_runs' question
    printed = sim.parse((tmp_path / "run_lstb" / "run.out").read_text())
    assert "gm_db" not in printed
    assert printed["pm_deg"] == pytest.approx(pm, abs=2.0)
    assert printed["ugf_hz"] == pytest.approx(fu, rel=0.05)
    assert printed["n_cross"] == 1


def test_lstb_no_phase_crossing_runs(tmp_path):
    """A loop whose phase never reaches -180 deg is a good loop: the run must give its margin."""
    loop, pm, fu = single_pole_loop()
    cell = write_cell(tmp_path, "loop1", loop.netlist())
    got = bench(tmp_path, "lstb", cell, want=LSTB_FIGURES)
    assert "gm_db" not in got
    assert got["pm_deg"] == pytest.approx(pm, abs=2.0)


# ---- psrr and psrr_tran ---------------------------------------------------------------------

# VOUT = VIN R2/(R1 + R2) = VIN/100 at every frequency: PSRR = 20 log10(100) = 40 dB.
DIVIDER_40DB = """* 40 dB divider stand-in for tests/test_benches.py
.subckt ldo VIN VSS VREF VOUT VSENSE
R1 VIN VOUT 990
R2 VOUT VSS 10
.ends
"""


def lead_divider(fz):
    """The 40 dB divider with C1 across R1:
       v(VOUT)/v(VIN) = k (1 + s/wz)/(1 + s/wp),  k = R2/(R1 + R2) = 1/100,
       fz = 1/(2 pi R1 C1),  fp = 1/(2 pi (R1 || R2) C1) = fz (R1 + R2)/R2 = 100 fz
       PSRR(f) = 40 - 10 log10(1 + (f/fz)^2) + 10 log10(1 + (f/fp)^2)  dB"""
    r1 = 990.0
    c1 = 1 / (2 * math.pi * r1 * fz)
    text = ("* lead divider stand-in (fz = %g Hz) made by tests/test_benches.py (lead_divider)\n"
            ".subckt ldo VIN VSS VREF VOUT VSENSE\nR1 VIN VOUT 990\nC1 VIN VOUT %.12g\n"
            "R2 VOUT VSS 10\n.ends\n" % (fz, c1))

    def psrr_db(f):
        return 40 - 10 * math.log10(1 + (f / fz) ** 2) + 10 * math.log10(1 + (f / (100 * fz)) ** 2)
    return text, psrr_db


def test_psrr_flat_40db(tmp_path):
    got = bench(tmp_path, "psrr", write_cell(tmp_path, "div", DIVIDER_40DB),
                want=("psrr_10_db", "psrr_1k_db", "psrr_1m_db", "psrr_min_db"))
    assert got["psrr_10_db"] == pytest.approx(40.0, abs=0.1)
    assert got["psrr_1k_db"] == pytest.approx(40.0, abs=0.1)
    assert got["psrr_1m_db"] == pytest.approx(40.0, abs=0.1)
    assert got["psrr_min_db"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("fz", [1e3, 100e3])
def test_psrr_lead_divider(tmp_path, fz):
    """fz = 100 kHz, fp = 10 MHz: PSRR(10 Hz) = 40.000 dB, PSRR(1 kHz) = 40 - 10 log10(1.0001)
    + 10 log10(1 + 1e-8) = 39.9996 dB; 1 MHz is the geometric mean of fz and fp,
    PSRR(1 MHz) = 40 - 10 log10(101/1.01) = 20.000 dB; the least rejection of 1 Hz to 10 MHz is
    at 10 MHz, 40 - 10 log10(10001/2) = 3.010 dB.
    fz = 1 kHz, fp = 100 kHz: PSRR(10 Hz) = 39.9996 dB, PSRR(1 kHz) = 40 - 10 log10(2/1.0001)
    = 36.991 dB, PSRR(1 MHz) = 40 - 10 log10((1 + 1e6)/101) = 0.043 dB, least 0.0004 dB at 10 MHz.
    A reversed sense reads the negatives, 10 log10 for 20 log10 reads half."""
    text, psrr_db = lead_divider(fz)
    got = bench(tmp_path, "psrr", write_cell(tmp_path, "lead", text),
                want=("psrr_10_db", "psrr_1k_db", "psrr_1m_db", "psrr_min_db", "psrr_min_hz"))
    for name, f in (("psrr_10_db", 10.0), ("psrr_1k_db", 1e3), ("psrr_1m_db", 1e6)):
        assert got[name] == pytest.approx(psrr_db(f), abs=0.1), name
    assert got["psrr_1k_db"] - got["psrr_1m_db"] == pytest.approx(psrr_db(1e3) - psrr_db(1e6),
                                                                  abs=0.1)
    assert got["psrr_min_db"] == pytest.approx(psrr_db(10e6), abs=0.1)
    assert got["psrr_min_hz"] == pytest.approx(10e6, rel=0.01)


def test_psrr_tran_flat_40db(tmp_path):
    got = bench(tmp_path, "psrr_tran", write_cell(tmp_path, "div", DIVIDER_40DB),
                want=("psrr_1k_db", "vout_ripple_uv", "vin_ripple_mv"))
    assert got["psrr_1k_db"] == pytest.approx(40.0, abs=0.2)
    # 100 mV of sine on VIN, 1/100 of it on VOUT
    assert got["vin_ripple_mv"] == pytest.approx(100.0, rel=0.01)
    assert got["vout_ripple_uv"] == pytest.approx(1000.0, rel=0.01)


def test_psrr_tran_lead_divider(tmp_path):
    """fz = 1 kHz, fp = 100 kHz: PSRR(1 kHz) = 40 - 10 log10(2) + 10 log10(1.0001) = 36.991 dB,
    3 dB under the flat divider: the fit must take the amplitude at 1 kHz, not the dc ratio."""
    text, psrr_db = lead_divider(1e3)
    got = bench(tmp_path, "psrr_tran", write_cell(tmp_path, "lead", text), want=("psrr_1k_db",))
    assert got["psrr_1k_db"] == pytest.approx(psrr_db(1e3), abs=0.2)


# ---- op -------------------------------------------------------------------------------------

# VOUT held at 1.21 V by VH; FP draws VH's whole current (load and divider) from VIN, as a pass
# device would, so a bench that forgot to take the load off would read 1 mA more.
#   iq = vdd/RQ + VOUT/RDIV = 3.3/33k + 1.21/121k = 100 uA + 10 uA = 110 uA
#   ratio_err_pct = (VOUT/VREF/2 - 1) 100 = (1.21/0.6/2 - 1) 100 = 0.8333 %
# The inner nodes the deck prints are fixed by sources that draw nothing from VIN.
OP_STANDIN = """* op stand-in for tests/test_benches.py
.subckt ldo VIN VSS VREF VOUT VSENSE
RQ VIN VSS 33k
FP VIN VSS VAM 1
VH h VSS dc 1.21
VAM h VOUT dc 0
RDIV VSENSE VSS 121k
VMID vmid VSS 3.25
VGP vgp VSS 2.2
VGF vg_f VSS 2.0
VNB nb VSS 0.7
VPB pb VSS 2.5
VSU su VSS 1.0
.ends
"""
OP_HAND = {"iq_ua": VDD_TT / 33e3 * 1e6 + 1.21 / 121e3 * 1e6,
           "vout_v": 1.21,
           "ratio_err_pct": (1.21 / 0.6 / 2 - 1) * 100,
           "vmid_v": 3.25, "vgp_v": 2.2, "vsd_pass_v": 3.25 - 1.21, "vsg_pass_v": 3.25 - 2.2,
           "vg_f_v": 2.0, "nb_v": 0.7, "pb_v": 2.5, "su_v": 1.0}


def test_op_iq_and_ratio(tmp_path):
    assert OP_HAND["iq_ua"] == pytest.approx(110.0)
    assert OP_HAND["ratio_err_pct"] == pytest.approx(0.83333, abs=1e-4)
    got = bench(tmp_path, "op", write_cell(tmp_path, "op", OP_STANDIN), want=tuple(OP_HAND))
    for name, value in OP_HAND.items():
        assert got[name] == pytest.approx(value, rel=1e-5, abs=1e-6), name


# ---- parameters each deck reads ---------------------------------------------------------------

def standin(tmp_path, name):
    """A stand-in on which the deck runs clean with every parameter given (lstb needs a loop
    whose phase reaches -180 deg, so that its gm_db measure finds a point)."""
    if name == "op":
        return write_cell(tmp_path, "op", OP_STANDIN)
    if name == "lstb":
        return write_cell(tmp_path, "loop", LSTB_LOOPS["pm30_three_poles"]()[0].netlist())
    return write_cell(tmp_path, "div", DIVIDER_40DB)


@pytest.mark.parametrize("name", BENCHES)
def test_deck_runs_with_its_parameters(tmp_path, name):
    assert bench(tmp_path, name, standin(tmp_path, name))


@pytest.mark.parametrize("name,param", [(b, p) for b in BENCHES for p in READS[b]])
def test_undefined_parameter_raises(tmp_path, name, param):
    """A parameter left out must stop the run, not read as zero."""
    error = undefined_parameter_error(tmp_path, deck(name), standin(tmp_path, name), PARAMS, param)
    assert param in error


# ---- garbled decks ----------------------------------------------------------------------------

def lstb_text():
    with open(deck("lstb")) as f:
        return f.read()


def control_cut_in_half(text):
    """The deck up to the middle of its .control block: no loop end, no .endc, no .end."""
    lines = text.splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    return "\n".join(lines[:(start + end) // 2]) + "\n"


GARBLED = {
    "control_cut_in_half": (control_cut_in_half, LSTB_FIGURES),
    "control_cut_nothing_wanted": (control_cut_in_half, ()),
    "unknown_model": (lambda t: t.replace("CL VOUT 0 {cload}\n",
                                          "CL VOUT 0 {cload}\nQBAD VOUT VSENSE 0 nosuchmodel\n"),
                      LSTB_FIGURES),
    "unknown_command": (lambda t: t.replace("let tdb = db(tl)\n",
                                            "frobnicate tl\nlet tdb = db(tl)\n"),
                        LSTB_FIGURES),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_deck_raises(tmp_path, case):
    edit, want = GARBLED[case]
    text = edit(lstb_text())
    assert text != lstb_text()
    cell = standin(tmp_path, "lstb")
    with pytest.raises(sim.SimError):
        sim.run(sim.compose(text, "tt", PARAMS, [cell]), want=want, workdir=str(tmp_path / "run"))


@pytest.mark.parametrize("first", [".param vdd=3.3", ".include 'cells/ldo.spice'", ".control",
                                   "* comment first", ""])
def test_compose_refuses_deck_without_title(first):
    with pytest.raises(sim.SimError):
        sim.compose(first + "\n" + lstb_text(), "tt", PARAMS)
