import io
import math
from pathlib import Path

import pytest

from benchlib import spec_row
from patlo.ldo import analysis as A
from patlo.ldo import design

ROOT = Path(__file__).resolve().parents[1]

# A round small-signal point (not the design's): pass 100 uA/V, follower 1 mA/V, EA 10 uA/V.
M = {"gm_p": 100e-6, "gds_p": 1e-6, "cgs_p": 1e-12, "cgd_p": 0.0, "cdb_p": 0.0,
     "gm_f": 1e-3, "gmb_f": 0.0, "gds_f": 0.0, "cgs_f": 0.0,
     "gm_1": 10e-6, "g_na": 5e-9, "g_nb": 0.0, "g_t": 5e-9, "gm_t": 10e-6, "g_bleed": 0.0,
     "r_top": 0.5e6, "r_bot": 0.5e6, "beta": 0.5, "g_2": 1e-6,
     "r_f": 50e6, "c_f": 25e-12, "c_m": 10e-12, "c_l": 100e-12,
     # EA mirror poles at 159 MHz, far above this loop's crossing
     "gm_d1": 10e-6, "c_d1": 10e-15, "gm_d2": 10e-6, "c_d2": 10e-15, "c_m6d": 10e-15}


def test_dominant_pole_against_hand_sum():
    # gm_pe = 100u * 1m / 1.1m = 90.909 uA/V; R1 = 1 / 10 nS = 100 MOhm; R2 = 1 / 2 uS = 500 kOhm
    # p1 = 1 / (2 pi R1 gm_pe R2 Cm) = 1 / (2 pi 1e8 * 90.909e-6 * 5e5 * 1e-11) = 3.5014 Hz
    cf = A.closed_forms(M)
    assert cf["p1_hz"] == pytest.approx(3.5014, rel=1e-4)
    # fu = beta gm_1 / (2 pi Cm) = 0.5 * 10e-6 / (2 pi 1e-11) = 79577 Hz
    assert cf["fu_hz"] == pytest.approx(79577.5, rel=1e-4)
    # p2 = gm_pe Cm / (2 pi (C1 C2 + Cm (C1 + C2))) = 9.0909e-16 / (2 pi 1.111e-21) = 130.2 kHz
    assert cf["p2_hz"] == pytest.approx(130218, rel=1e-3)


def test_low_frequency_psrr_against_hand_sum():
    # T0 = 0.5 * 10e-6 * 1e8 * 90.909e-6 * 5e5 = 22727 (87.13 dB); H_mid = 1; k = 5n / 10n = 0.5
    # G_ol = (100u * 0.5 + 1u) / 2u = 25.5 (28.13 dB); PSRR(0) = 20 log10(1 + 22727) - 28.13 = 59.00 dB
    assert A.low_freq_psrr_db(M) == pytest.approx(59.00, abs=0.01)


def test_nodal_model_meets_the_low_region_closed_form():
    # below the dominant pole (3.5 Hz here) the nodal solve and the closed form agree
    assert A.psrr_db(M, 1e-3) == pytest.approx(A.low_freq_psrr_db(M), abs=1.0)


def test_nodal_loop_gain_at_dc_is_t0():
    # the closed form leaves out the gate's share of VMID through the top mirror (g_t to VMID),
    # which here is half of VGP's conductance: 0.6 dB apart at this point, a factor 2 is 6 dB
    t = A.loop_gain(M, 1e-4)
    assert 20 * math.log10(abs(t)) == pytest.approx(A.closed_forms(M)["t0_db"], abs=1.0)
    assert abs(cmath_phase_deg(t)) < 1.0


def cmath_phase_deg(z):
    import cmath
    return math.degrees(cmath.phase(z))


def test_shorting_the_filter_costs_psrr_at_1k():
    short = dict(M, r_f=1.0)
    assert A.psrr_db(short, 1e3) < A.psrr_db(M, 1e3) - 10


def test_opening_the_miller_capacitor_loses_the_margin():
    opened = dict(M, c_m=1e-18)
    assert A.margin(opened)[0] < A.margin(M)[0] - 30


@pytest.mark.parametrize("cross", [[(1e3, 60.0), (1e4, 30.0)], [(1e4, 30.0), (1e3, 60.0)]])
def test_least_margin_in_both_orders(cross):
    assert A.least_margin(cross) == (30.0, 1e4)


def test_no_crossing_fails():
    with pytest.raises(A.AnalysisError):
        A.least_margin([])


# --- the .op table

def op_text(names, leave_out=None, garble=None):
    lines = []
    for i, n in enumerate(names):
        if n == leave_out:
            continue
        lines.append("%s = %s" % (n, "1.2.3e-6" if n == garble else "%g" % (1e-6 * (i + 1))))
    return "\n".join(lines) + "\n"


def test_complete_op_table_reads():
    deck, names = A.op_deck()
    assert ".nodeset v(VOUT)=1.2\n" in deck
    vals = A.read_op(op_text(names), names)
    assert vals[names[1]] == pytest.approx(2e-6)


@pytest.mark.parametrize("which", ["first", "last"])
def test_missing_op_value_fails(which):
    _, names = A.op_deck()
    n = names[0] if which == "first" else names[-1]
    with pytest.raises(A.AnalysisError, match=n):
        A.read_op(op_text(names, leave_out=n), names)


def test_garbled_op_value_fails():
    _, names = A.op_deck()
    with pytest.raises(A.AnalysisError, match="pass_gm"):
        A.read_op(op_text(names, garble="pass_gm"), names)


def test_empty_op_table_fails():
    _, names = A.op_deck()
    with pytest.raises(A.AnalysisError):
        A.read_op("", names)


def test_non_positive_small_signal_value_fails():
    _, names = A.op_deck()
    op = {n: 1e-6 for n in names}
    op["pass_gm"] = 0.0
    counts = {k: 1 for k in ("pass", "fol", "pair", "lda", "ldb", "lda_d", "ldb_d", "topd", "topo", "bleed", "bpa",
                             "bpb", "bpc", "sup", "sun", "rf", "rtop", "rbot", "rbias", "cf", "cm")}
    with pytest.raises(A.AnalysisError, match="gm_p"):
        A.small_signal(op, counts, 20e-12)


# --- tolerances: at the limit passes, just past fails, in both orders

@pytest.mark.parametrize("kind,at,past", [("db", 6.0, 6.01), ("deg", 10.0, 10.01),
                                          ("tran_db", 2.0, 2.01)])
@pytest.mark.parametrize("sign", [1, -1])
def test_additive_tolerance(kind, at, past, sign):
    assert A.compare(50.0 + sign * at, 50.0, kind)
    assert not A.compare(50.0 + sign * past, 50.0, kind)
    assert not A.compare(50.0, 50.0 + sign * past, kind)


@pytest.mark.parametrize("kind", ["hz", "x2"])
@pytest.mark.parametrize("order", ["hand_high", "hand_low"])
def test_ratio_tolerance(order, kind):
    pairs = [(2e4, 1e4), (2.01e4, 1e4)]
    if order == "hand_low":
        pairs = [(b, a) for a, b in pairs]
    assert A.compare(*pairs[0], kind)
    assert not A.compare(*pairs[1], kind)


@pytest.mark.parametrize("args", [(float("nan"), 1.0, "db"), (1.0, float("inf"), "deg"),
                                  (0.0, 1e3, "hz"), (1.0, 1.0, "nokind")])
def test_bad_comparison_fails(args):
    with pytest.raises(A.AnalysisError):
        A.compare(*args)


def test_iq_closure_just_past_one_percent():
    assert A.verdict("iq", 5.05, 5.0).startswith("within")
    assert A.verdict("iq", 5.0505, 5.0).startswith("MISS")
    assert A.verdict("iq", 4.9495, 5.0).startswith("MISS")


def test_mirror_poles_against_hand_sum():
    # w = gm / C = 10 uA/V / 10 fF: 159.15 MHz; at that frequency the D1 half is 1/(1+j) and the
    # D2-M6D half 1/(1+j)^2 = -j/2: Gm = gm_1/2 (0.5 - 0.5j - 0.5j) = gm_1 (0.25 - 0.5j)
    f = 10e-6 / 10e-15 / (2 * math.pi)
    assert A.closed_forms(M)["p_d1_hz"] == pytest.approx(f, rel=1e-9)
    g = A.ea_gm(M, f) / M["gm_1"]
    assert g.real == pytest.approx(0.25, abs=1e-9) and g.imag == pytest.approx(-0.5, abs=1e-9)


def test_filter_corner_against_hand_sum():
    # 1 / (2 pi 50 MOhm 25 pF) = 127.32 Hz
    assert A.closed_forms(M)["f_filter_hz"] == pytest.approx(127.32, rel=1e-4)


# --- load and line regulation, noise

def test_output_resistance_against_hand_sum():
    # DC, 1 A into VOUT: VGP = VMID / 2 + 500 VOUT (the top mirror's half share of VMID);
    # VMID = 50.0035m / 1051.0u VOUT = 47.577 VOUT; KCL at VOUT: 1 A = (100u 523.79 + 2u - 101u 47.577) VOUT
    assert A.output_resistance(M) == pytest.approx(21.019, rel=1e-4)


def test_load_regulation_integrates_the_conductance():
    # G from 0.5 to 1 S over 1 mA: 1 mA ln(2) / 0.5 S = 1.3863 mV (a trapezoid on R: 1.5 mV)
    points = [(0.0, 2.0), (1e-3, 1.0)]
    dv = A.load_regulation_mv(points)
    assert dv == pytest.approx(1.3863, rel=1e-4)
    assert A.trapezoid_mv(points) == pytest.approx(1.5)
    assert A.verdict("mv", dv, dv * 1.99).startswith("within")
    assert A.verdict("mv", dv, dv * 2.01).startswith("MISS")


@pytest.mark.parametrize("points", [[(0.0, 2.0)], [(1e-3, 1.0), (0.0, 2.0)], [(0.0, float("nan")), (1e-3, 1.0)],
                                    [(0.0, 2.0), (1e-3, -1.0)]])
def test_bad_load_points_fail(points):
    with pytest.raises(A.AnalysisError):
        A.load_regulation_mv(points)


def test_supply_transfer_against_hand_sum():
    # DC, 1 V on VIN: VG_F = VIN; VGP = VMID / 2 + 500 VOUT; KCL at VOUT gives
    # VOUT = 51u / 50.002m VMID = 1.02e-3 VMID; VMID = 1.000 VIN
    assert A.supply_transfer(M) == pytest.approx(1.020e-3, rel=1e-3)


def test_supply_transfer_of_a_garbled_point_fails():
    with pytest.raises(A.AnalysisError):
        A.supply_transfer(dict(M, gm_f=float("nan")))


# VOUT = 0.2 x + 0.5 x^2 - 0.4 x^3 mV, x = VIN - 2.7 V: slope 0.2 + x - 1.2 x^2 mV/V, so 0.2, 0.407
# and 0.128 at 2.7, 3.15 and 3.6 V; VOUT(3.6) - VOUT(2.7) = 0.18 + 0.405 - 0.2916 = 0.2934 mV
# (a trapezoid on the three slopes gives 0.2570)
SLOPES = [(2.7, 0.2e-3), (3.15, 0.407e-3), (3.6, 0.128e-3)]


def test_line_regulation_integrates_the_slope():
    dv = A.line_regulation_mv(SLOPES)
    assert dv == pytest.approx(0.2934, rel=1e-9)
    assert A.verdict("mv", dv, dv / 1.99).startswith("within")
    assert A.verdict("mv", dv, dv / 2.01).startswith("MISS")
    assert A.verdict("mv", dv, dv * 1.99).startswith("within")
    assert A.verdict("mv", dv, dv * 2.01).startswith("MISS")
    assert A.verdict("mv", dv, -dv) == "MISS (sign)"


@pytest.mark.parametrize("points", [SLOPES[:2], [SLOPES[0], (3.15, float("nan")), SLOPES[2]],
                                    [SLOPES[1], SLOPES[0], SLOPES[2]], [SLOPES[0], (3.2, 0.4e-3), SLOPES[2]]])
def test_bad_line_regulation_points_fail(points):
    with pytest.raises(A.AnalysisError):
        A.line_regulation_mv(points)


def test_transient_op_is_refused(tmp_path):
    stepped = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    A.settled(stepped, "op")
    with pytest.raises(A.AnalysisError, match="transient op"):
        A.settled("Warning: source stepping failed\nNote: Transient op started\n", "op")
    with pytest.raises(A.AnalysisError):
        A.run_text(str(tmp_path))


PSD = {key: 1.25e-25 for key, *_ in A.NOISE_UNITS}
ONE = {key: 1 for key in PSD}


def test_output_noise_against_hand_sum():
    # EA: 8 units x 1.25e-25 A^2/Hz / (10 uA/V)^2 = 1e-14 V^2/Hz; divider 4 k 300.15 K 250 kOhm
    # = 4.144e-15 V^2/Hz; |T| at 1 kHz is 78, so the closed loop gives 1/beta = 2: 237.86 nV/rtHz
    vn = A.output_noise(M, PSD, ONE, 27.0)
    assert vn["ea_in_nv"] == pytest.approx(100.0)
    assert vn["vn_nv"] == pytest.approx(237.86, rel=1e-3)
    assert A.verdict("x2", vn["vn_nv"], vn["vn_nv"] * 2.01).startswith("MISS")
    assert A.verdict("x2", vn["vn_nv"], vn["vn_nv"] / 1.99).startswith("within")


@pytest.mark.parametrize("psd", [{k: v for k, v in PSD.items() if k != "topo"}, dict(PSD, pair_b=float("nan")),
                                 dict(PSD, lda=0.0)])
def test_bad_drain_noise_fails(psd):
    with pytest.raises(A.AnalysisError):
        A.output_noise(M, psd, ONE, 27.0)


def noise_op():
    return {"v_" + n: 0.5 for n in A.NODES}


UNITS = {key: ("sg13_hv_pmos", "w=4u l=2u ng=1") for key in PSD}


def test_noise_deck_holds_every_unit():
    deck, names = A.noise_deck(noise_op(), UNITS)
    assert names == ["in_" + key for key, *_ in A.NOISE_UNITS]
    assert deck.count("\nnoise v(") == len(names)
    assert A.read_noise({n: 2e-13 for n in names}, names)["topo"] == pytest.approx(4e-26)


@pytest.mark.parametrize("net,value", [("m6d", None), ("d1", float("nan"))])
def test_noise_deck_of_a_missing_node_fails(net, value):
    op = noise_op()
    if value is None:
        del op["v_" + net]
    else:
        op["v_" + net] = value
    with pytest.raises(A.AnalysisError, match="v_" + net):
        A.noise_deck(op, UNITS)


@pytest.mark.parametrize("figure", [None, float("nan"), 0.0])
def test_bad_noise_figure_fails(figure):
    _, names = A.noise_deck(noise_op(), UNITS)
    figures = {n: 2e-13 for n in names}
    if figure is None:
        del figures["in_ldb"]
    else:
        figures["in_ldb"] = figure
    with pytest.raises(A.AnalysisError, match="in_ldb"):
        A.read_noise(figures, names)


def test_unit_of_another_cell_is_not_read():
    text = ".subckt ldo_ea_top DA DB S VMID\nXMA_1 DA DA S VMID sg13_hv_pmos w=4u l=8u ng=1\n.ends ldo_ea_top\n"
    assert A.unit_line(text, "ldo_ea_top", "ma_1") == ("sg13_hv_pmos", "w=4u l=8u ng=1")
    with pytest.raises(A.AnalysisError):
        A.unit_line(text, "ldo_ea_pair", "ma_1")


# --- signed regulation figures: a factor of 2 in magnitude, and the sign above 0.05 mV

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", ["hand_high", "hand_low"])
def test_regulation_tolerance(sign, order):
    pairs = [(2.0, 1.0), (2.01, 1.0)]
    if order == "hand_low":
        pairs = [(b, a) for a, b in pairs]
    assert A.compare(sign * pairs[0][0], sign * pairs[0][1], "mv")
    assert not A.compare(sign * pairs[1][0], sign * pairs[1][1], "mv")


def test_regulation_sign_read_only_above_the_floor():
    assert A.compare(-0.05, 0.05, "mv")
    assert not A.compare(-0.0501, 0.0501, "mv")
    assert A.verdict("mv", 0.0501, -0.0501) == "MISS (sign)"


@pytest.mark.parametrize("args", [(0.0, 1.0, "mv"), (1.0, 0.0, "mv"), (-1.0, 1.0, "x2")])
def test_bad_ratio_comparison_fails(args):
    with pytest.raises(A.AnalysisError):
        A.compare(*args)


def test_nofollower_benches_at_tt(tmp_path):
    # the psrr bench itself, and the own op deck whose VSD is VIN - VOUT: 3.3 - 1.2 V at tt
    r = A.Runner(str(ROOT / "specs" / "ldo_ssr.yaml"), workdir=str(tmp_path))
    psrr = r.nofollower_bench("psrr", "tt", "2m", "20p", ["psrr_1k_db", "psrr_1m_db"])
    assert 20 < psrr["psrr_1k_db"] < 60
    op = r.nofollower_bench("op_nofollower", "tt", "2m", "20p", ["vsd_pass_v"])
    assert op["vsd_pass_v"] == pytest.approx(3.3 - 1.2, abs=0.03)


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return A.Runner(str(ROOT / "specs" / "ldo_ssr.yaml"), workdir=str(tmp_path_factory.mktemp("analyse")))


def test_ratio_error_at_tt_is_near_zero(runner):
    name, error, _, kind = A.ratio_row(runner.op("tt", "0"))
    assert name == "ratio_err_pct" and abs(error) < 0.2
    assert A.verdict(kind, error, None) == "within -2 to +2 %"


def test_ratio_limit_is_the_specifications():
    row = spec_row("ratio_error")
    assert A.RATIO_ERR_PCT == (row["min"], row["max"])
    assert A.verdict("ratio", row["min"], None) == A.verdict("ratio", row["max"], None) == "within -2 to +2 %"


@pytest.mark.parametrize("error, ok", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True)])
def test_ratio_error_past_its_limit_is_a_miss(error, ok, tmp_path, monkeypatch):
    row = A.ratio_row({"v_vout": 1.2 * (1 + error / 100)})
    assert row[1] == pytest.approx(error)
    monkeypatch.setattr(A, "Runner", lambda spec, workdir: None)
    monkeypatch.setattr(A, "analyse_corner", lambda r, corner, tran: [row])
    out = io.StringIO()
    assert A.main(str(ROOT / "specs" / "ldo_ssr.yaml"), ["tt"], str(tmp_path), out) == (0 if ok else 1)
    line, count = out.getvalue().splitlines()[1:]
    assert line.endswith("(within -2 to +2 %)" if ok else "(MISS (outside -2 to +2 %))")
    assert count == "analysis_misses = %d" % (0 if ok else 1)


@pytest.mark.parametrize("corner", A.LOW_VDD_CORNERS)
def test_pass_rows_at_the_low_supply_corners(runner, corner):
    rows = {name: (hand, ngs) for name, hand, ngs, _ in A.pass_rows(runner, corner, runner.op(corner, "2m"))}
    assert A.verdict("iq", *rows["i_pass_at_op_ma"]) == "within 1 %"
    assert rows["i_pass_half_ma"][0] == pytest.approx(rows["i_pass_full_ma"][0] / 2, rel=0.01)
    assert rows["pass_margin_half"][0] > 1


# --- the load step by charge balance at VGP

def dip_inputs(**kw):
    s = {"dvsg_v": 0.4, "dvmid_v": 0.2, "c_source": 0.5e-12, "c_ground": 0.1e-12, "c_out": 12e-12,
         "c_buffered": 0.0, "i_tail_a": 0.7e-6, "gm_ea_s": 10e-6, "beta": 0.5}
    s.update(kw)
    return s


def test_charge_dip_slewing_against_hand_sum():
    # Q0 = 0.5 pF x 0.4 V + (0.1 + 12) pF x 0.6 V = 7.46 pC; slewing (7.46 - 0.7) pC / 12 pF
    # = 563.3 mV against the linear 7.46 pC / (12 + 10 uS x 0.5 x 0.5 us) pF = 514.5 mV
    assert A.charge_dip(dip_inputs(), 1e-6) == pytest.approx(6.76 / 12, rel=1e-12)


def test_charge_dip_linear_against_hand_sum():
    # the capacitor on the cascode: Q0 = 0.8 pF x 0.4 V + 0.25 pF x 0.6 V = 0.47 pC; slewing
    # would give less than zero, the linear answer 0.47 pC / (4.2 + 2.5) pF = 70.1 mV
    s = dip_inputs(c_source=0.8e-12, c_ground=0.05e-12, c_out=0.2e-12, c_buffered=4e-12)
    assert A.charge_dip(s, 1e-6) == pytest.approx(0.47 / 6.7, rel=1e-12)


def test_step_dip_just_past_the_undershoot_row():
    # 1.01 pC / (7.5 + 2.5) pF = 101 mV, past the row's 100 mV (slewing gives 41 mV)
    s = dip_inputs(dvsg_v=1.0, dvmid_v=0.0, c_source=1.01e-12, c_ground=0.0, c_out=0.0, c_buffered=7.5e-12)
    dip_mv = A.charge_dip(s, 1e-6) * 1e3
    assert dip_mv == pytest.approx(101.0, rel=1e-9)
    assert dip_mv > 100


def test_charge_dip_keeps_the_capacitances_apart():
    # c_source and c_ground swapped: 0.1 x 0.4 + 12.5 x 0.6 = 7.54 pC, (7.54 - 0.7) / 12 = 570 mV
    assert A.charge_dip(dip_inputs(c_source=0.1e-12, c_ground=0.5e-12), 1e-6) == pytest.approx(6.84 / 12, rel=1e-12)
    # the Miller capacitor buffered rather than on VGP: Q0 = 0.2 + 0.06 = 0.26 pC, 0.26 / 14.5
    s = dip_inputs(c_out=0.0, c_buffered=12e-12)
    assert A.charge_dip(s, 1e-6) == pytest.approx(0.26 / 14.5, rel=1e-12)


@pytest.mark.parametrize("change", [{"dvsg_v": float("nan")}, {"c_source": None}, {"c_out": -1e-15},
                                    {"c_out": 0.0}, {"i_tail_a": 0.0}, {"beta": "0.5"}, {"gm_ea_s": True}])
def test_bad_step_input_fails(change):
    with pytest.raises(A.AnalysisError, match="load step") as e:
        A.charge_dip(dip_inputs(**change), 1e-6)
    assert "\n" not in str(e.value)


def test_fast_dip_against_the_linear_oscillator():
    # small swings against nVt = 1 V and a C_M too large to charge: C_L dv/dt = S t - gm_p x,
    # C_gate dx/dt = gm_c v, so v = v_ss (1 - cos w0 t) with v_ss = S C_gate / (gm_p gm_c) = 1 mV
    # and w0 = (gm_p gm_c / (C_gate C_L))^0.5 = 7.07e6 rad/s: the peak 2 mV at 444 ns
    s = dip_inputs(c_source=1e-12, c_ground=0.0, c_out=0.0, c_buffered=1.0, i_pass_a=1e-3, gm_pass_s=1e-3,
                   i_cascode_a=1e-6, gm_cascode_s=1e-6)
    assert A.fast_dip(s, 1e-6, 1.0, 20e-12) == pytest.approx(2e-3, rel=0.01)
    # the same loop with both gm doubled: v_ss a quarter
    s.update(gm_pass_s=2e-3, i_pass_a=2e-3, gm_cascode_s=2e-6, i_cascode_a=2e-6)
    assert A.fast_dip(s, 1e-6, 1.0, 20e-12) == pytest.approx(0.5e-3, rel=0.01)


def test_step_dip_takes_the_fast_path_where_it_is_larger():
    s = dip_inputs(c_source=0.5e-12, c_ground=0.0, c_out=0.05e-12, c_buffered=12e-12, i_pass_a=12e-6,
                   gm_pass_s=290e-6, i_cascode_a=0.7e-6, gm_cascode_s=14e-6)
    fast = A.fast_dip(s, 1e-6, A.STEP_SLEW_A_PER_S, 20e-12)
    assert A.step_dip(s, 1e-6) == fast > 0.02


@pytest.mark.parametrize("name", ["i_pass_a", "gm_cascode_s"])
def test_fast_path_without_its_figures_fails(name):
    s = dip_inputs(c_out=0.05e-12, c_buffered=12e-12, i_pass_a=12e-6, gm_pass_s=290e-6, i_cascode_a=0.7e-6,
                   gm_cascode_s=14e-6)
    s[name] = 0.0
    with pytest.raises(A.AnalysisError, match="load step: %s" % name):
        A.step_dip(s, 1e-6)


def test_missing_step_input_fails():
    s = dip_inputs()
    del s["c_ground"]
    with pytest.raises(A.AnalysisError, match="load step: c_ground"):
        A.charge_dip(s, 1e-6)


@pytest.mark.parametrize("order", ["hand_high", "hand_low"])
def test_dip_tolerance(order):
    pairs = [(149.9, 100.0), (150.1, 100.0)]
    if order == "hand_low":
        pairs = [(b, a) for a, b in pairs]
    assert A.verdict("dip", *pairs[0]) == "within 1.5x"
    assert A.verdict("dip", *pairs[1]) == "MISS (over 1.5x)"


@pytest.mark.parametrize("pair", [(150.0, 100.0), (100.0, 150.0)])
def test_dip_of_exactly_the_tolerance_is_within(pair):
    assert A.compare(*pair, "dip")
    assert A.verdict("dip", *pair) == "within 1.5x"


def test_floored_dip_misses_and_bad_dip_comparison_fails():
    assert not A.compare(0.0, 100.0, "dip")
    for args in [(100.0, 0.0), (-1.0, 100.0), (100.0, float("nan"))]:
        with pytest.raises(A.AnalysisError):
            A.compare(*args, "dip")


STEP_COUNTS = {"pass": 2, "cm": 2, "lda": 1, "cas": 3, "topo": 1, "bpc": 4, "pair": 8, "rtop": 24,
               "rbot": 24, "dis": 1}


def step_op(vmid, vgp, pass_cgs):
    op = {"v_vmid": vmid, "v_vgp": vgp, "cm_c": 5e-12, "bpc_ids": -0.2e-6, "pair_gm": 1.5e-6,
          "pass_ids": -5e-6, "pass_gm": 1e-4, "cas_ids": 0.3e-6, "cas_gm": 8e-6,
          "rtop_r": 3e4, "rbot_r": 1e4,
          "pass_cgs": pass_cgs, "pass_cgb": 2e-15, "pass_cgsol": 0.5e-15, "pass_cgd": -0.1e-15,
          "pass_cgdol": 0.5e-15}
    for key in ("lda", "cas", "topo"):
        op.update({key + "_cjd": 1e-15, key + "_cgd": 0.0, key + "_cgdol": 0.2e-15})
    return op


def test_step_inputs_against_hand_sum():
    # VSG 0.5 V then 0.8 V; VMID falls 0.2 V. c_out = 2 x 5 pF + 2 x 0.5 fF (cgd below zero is
    # taken as zero) = 10.001 pF; c_source = 2 x (cgs + 2 + 0.5 fF) + 1.2 fF of the PMOS drain:
    # 8.2 fF at cgs 1 fF, 12.2 fF at 3 fF, mean 10.2 fF; c_ground 1.2 fF; tail 4 x 0.2 uA;
    # gm 8 x 1.5 uS; beta 10 / (30 + 10)
    s = A.step_inputs(step_op(2.4, 1.9, 1e-15), step_op(2.2, 1.4, 3e-15), STEP_COUNTS)
    assert s["dvsg_v"] == pytest.approx(0.3, rel=1e-9)
    assert s["dvmid_v"] == pytest.approx(0.2, rel=1e-9)
    assert s["c_out"] == pytest.approx(10.001e-12, rel=1e-9)
    assert s["c_source"] == pytest.approx(10.2e-15, rel=1e-9)
    assert s["c_ground"] == pytest.approx(1.2e-15, rel=1e-9)
    assert s["c_buffered"] == 0.0
    assert s["i_tail_a"] == pytest.approx(0.8e-6, rel=1e-9)
    assert s["gm_ea_s"] == pytest.approx(12e-6, rel=1e-9)
    assert s["beta"] == pytest.approx(0.25, rel=1e-9)


def test_step_inputs_of_the_cascode():
    # the plates move to c_buffered; c_ground is the cascode's three drains, 3.6 fF
    s = A.step_inputs(step_op(2.4, 1.9, 1e-15), step_op(2.2, 1.4, 3e-15), STEP_COUNTS, cascode=True)
    assert s["c_buffered"] == pytest.approx(10e-12, rel=1e-9)
    assert s["c_out"] == pytest.approx(1e-15, rel=1e-9)
    assert s["c_ground"] == pytest.approx(3.6e-15, rel=1e-9)
    assert s["i_pass_a"] == pytest.approx(10e-6, rel=1e-9)
    assert s["i_cascode_a"] == pytest.approx(0.9e-6, rel=1e-9)
    assert s["gm_cascode_s"] == pytest.approx(24e-6, rel=1e-9)


@pytest.mark.parametrize("name,value", [("pass_cgdol", None), ("v_vgp", "1.2.3"), ("bpc_ids", float("nan"))])
def test_missing_or_garbled_step_figure_fails(name, value):
    low = step_op(2.4, 1.9, 1e-15)
    if value is None:
        del low[name]
    else:
        low[name] = value
    with pytest.raises(A.AnalysisError, match="op table: %s is missing or not a number" % name) as e:
        A.step_inputs(low, step_op(2.2, 1.4, 3e-15), STEP_COUNTS)
    assert "\n" not in str(e.value)


def test_discharge_conductance_against_hand_sum():
    # gm 0.1 fS + gds 50 fS + gmb 0.1 fS = 50.2 fS = 0.0502 pS
    op = {"dis_gm": 1e-16, "dis_gds": 5e-14, "dis_gmb": 1e-16}
    assert A.discharge_conductance(op, STEP_COUNTS) * 1e12 == pytest.approx(0.0502, rel=1e-9)


@pytest.mark.parametrize("op", [{"dis_gm": 1e-16, "dis_gds": 5e-14},
                                {"dis_gm": 1e-16, "dis_gds": float("inf"), "dis_gmb": 1e-16},
                                {"dis_gm": 0.0, "dis_gds": 0.0, "dis_gmb": 0.0}])
def test_bad_discharge_figure_fails(op):
    with pytest.raises(A.AnalysisError):
        A.discharge_conductance(op, STEP_COUNTS)


def test_fast_path_out_of_its_range_fails():
    # a load that the gate cannot follow: VOUT falls past 40 nVt and the model stops
    s = dip_inputs(c_out=0.05e-12, c_buffered=12e-12, i_pass_a=12e-6, gm_pass_s=290e-6, i_cascode_a=0.7e-6,
                   gm_cascode_s=14e-6)
    with pytest.raises(A.AnalysisError, match="left the model's range") as e:
        A.fast_dip(s, 1e-6, 1e6, 1e-12)
    assert "\n" not in str(e.value)


# --- the class-B detector and the adaptive tail

def detector_inputs(**kw):
    # k = (1.5 + 0.5) / ln(e^2) = 1 V, nVt of the common gate 1 V, plates too large to charge
    s = dip_inputs(c_source=1e-12, c_ground=0.0, c_out=0.0, dvsg_v=1.5, dvmid_v=0.5, i_tail_a=1.0,
                   gm_ea_s=1e-30, i_pass_a=1e-3, i_pass_high_a=1e-3 * math.e ** 2, c_detector=1.0,
                   i_detector_a=1e-6, gm_detector_s=1e-6, i_threshold_a=1e-6 * (1 + 1e-12), n_detector=1.0)
    s.update(kw)
    return s


def test_detector_dip_against_the_linear_oscillator():
    # as the cascode's: C_L dv/dt = S t - g_p x, C_gate dx/dt = N g_d v, v_ss = S C_gate /
    # (g_p N g_d) = 1 mV, the peak 2 mV at 444 ns; N doubled halves it
    dip, onset = A.detector_dip(detector_inputs(), 1e-6, 1.0, 20e-12)
    assert dip == pytest.approx(2e-3, rel=0.01)
    assert onset < 1e-6
    dip, _ = A.detector_dip(detector_inputs(n_detector=2.0), 1e-6, 1.0, 20e-12)
    assert dip == pytest.approx(1e-3, rel=0.01)


def test_detector_onset_grows_with_its_threshold():
    low = A.detector_dip(detector_inputs(i_threshold_a=1.0002e-6), 1e-6, 1.0, 20e-12)[1]
    high = A.detector_dip(detector_inputs(i_threshold_a=1.0004e-6), 1e-6, 1.0, 20e-12)[1]
    # i_d = g_d v over the gap: v = gap / g_d, 0.2 and 0.4 mV
    assert low == pytest.approx(0.2e-3, rel=0.02)
    assert high == pytest.approx(0.4e-3, rel=0.02)


@pytest.mark.parametrize("threshold", [1e-6, 0.9e-6])
def test_detector_threshold_not_above_its_bias_fails(threshold):
    with pytest.raises(A.AnalysisError, match="current enters VGP at rest") as e:
        A.detector_dip(detector_inputs(i_threshold_a=threshold), 1e-6, 1.0, 20e-12)
    assert "\n" not in str(e.value)


@pytest.mark.parametrize("name", ["c_detector", "n_detector", "i_pass_high_a"])
def test_detector_without_its_figures_fails(name):
    s = detector_inputs()
    del s[name]
    with pytest.raises(A.AnalysisError, match="load step: %s" % name):
        A.detector_dip(s, 1e-6, 1.0, 20e-12)


def test_step_dip_takes_the_detector_where_there_is_one():
    s = detector_inputs()
    assert A.step_dip(s, 1e-6, 1.0, 20e-12) == A.detector_dip(s, 1e-6, 1.0, 20e-12)[0]


@pytest.mark.parametrize("hand, ok", [(124.9, True), (125.1, False), (75.1, True), (74.9, False)])
def test_tail_tolerance(hand, ok):
    assert A.compare(hand, 100.0, "tail") is ok
    assert A.verdict("tail", hand, 100.0).startswith("within") is ok


@pytest.mark.parametrize("pair", [(0.0, 1.0), (1.0, -1.0)])
def test_tail_of_a_non_positive_value_fails(pair):
    with pytest.raises(A.AnalysisError, match="tail comparison"):
        A.compare(pair[0], pair[1], "tail")


def test_adaptive_ratio_of_a_two_to_one_mirror():
    spec = design.load(str(ROOT / "specs" / "ldo_ssr_adaptive.yaml"))
    spec["adaptive_n"] = dict(spec["adaptive_n"], pattern="AAB")
    assert A.adaptive_ratio(spec) == pytest.approx(1 * 1 / (10 * 40) / 2)
