import math
import re
from pathlib import Path

import pytest

from benchlib import spec_row, undefined_parameter_error
from patlo.ldo import sim

ROOT = Path(__file__).resolve().parent.parent
VDD_TT = sim.CORNERS["tt"][1]
KT = 1.380649e-23 * (27 + 273.15)

READS = {"linereg": ("vdd", "iload", "cload"),
         "loadreg": ("vdd", "cload"),
         "step": ("vdd", "cload"),
         "startup": ("vdd", "iload", "cload", "tramp", "restart"),
         "noise": ("vdd", "iload", "cload")}
PARAMS = {"linereg": {"iload": 1e-3, "cload": 1e-15},
          "loadreg": {"cload": 1e-15},
          "step": {"cload": 100e-9},
          "startup": {"iload": 2e-3, "cload": 1e-15, "tramp": 10e-6, "restart": 0},
          "noise": {"iload": 1e-3, "cload": 1e-15}}
FIGURES = {"linereg": ("dvout_mv", "dvout_end_mv"),
           "loadreg": ("dvout_mv", "dvout_end_mv"),
           "step": ("undershoot_mv", "overshoot_mv", "settle_us", "dc_step_mv"),
           "startup": ("vout_end_err_pct", "t_start_us", "vout_peak_v"),
           "noise": ("vn_uvrms", "vn_1k_nv", "vn_10_nv")}


def write_cell(tmp_path, name, text):
    path = tmp_path / (name + ".spice")
    path.write_text(text)
    return str(path)


def bench(tmp_path, name, text, params=None, tag="", corner="tt"):
    cell = write_cell(tmp_path, "cell" + tag, text)
    p = dict(PARAMS[name], **(params or {}))
    return sim.run_bench(str(ROOT / "benches" / (name + ".sp")), corner, p, [cell],
                         want=FIGURES[name], workdir=str(tmp_path / ("run_" + name + tag)))[0]


def row_limits(name):
    row = spec_row(name)
    return row["min"], row["max"]


# load regulation
# VOUT = 1.2 - f(I) behind a sense source, f(I) = a I + b I^2; dvout_mv is f at the load of
# largest |f| over 0 to 2 mA, so a curve that bends back is judged at its worst point. The
# stand-in tightens the solver's tolerance, because a B source driven by its own current settles
# only to reltol (0.2 mV here at the default 1e-3).

def quadratic_regulator(a, b, sense):
    return (".options reltol=1e-7 vntol=1e-10\n* quadratic regulator stand-in\n.subckt ldo VIN VSS VREF VOUT VSENSE\n"
            "BREG r VSS V = 1.2 - (%.9g * i(VM) + %.9g * i(VM) * i(VM))\n"
            "VM r VOUT 0\n.ends\n" % (a, b)) if sense == "load" else \
           ("* quadratic line stand-in\n.subckt ldo VIN VSS VREF VOUT VSENSE\n"
            "BREG VOUT VSS V = 1.2 + %.9g * (v(VIN) - 2.7) + %.9g * (v(VIN) - 2.7) * (v(VIN) - 2.7)\n"
            "RDIV VSENSE VSS 1meg\n.ends\n" % (a, b))


def worst_of(a, b, x_end, n=2001):
    values = [a * x + b * x * x for x in (x_end * k / (n - 1) for k in range(n))]
    return max(values, key=abs), values[-1]


# a = 5 Ohm, b = 0: 10 mV at 2 mA, the row's limit exactly
# a = -9.245, b = 7122.5: dips to -3.0 mV at 0.65 mA, ends at +10.0 mV
# a = -21.40, b = 11450: dips to -10.0 mV at 0.93 mA, ends at +3.0 mV
LOAD_CASES = {"linear_5_ohm": (5.0, 0.0), "end_worst": (-9.245, 7122.5),
              "dip_worst": (-21.40, 11450.0), "rises_with_load": (-5.0, 0.0)}


@pytest.mark.parametrize("case", sorted(LOAD_CASES))
def test_loadreg_on_known_output_curve(tmp_path, case):
    a, b = LOAD_CASES[case]
    worst, end = worst_of(a, b, 2e-3)
    got = bench(tmp_path, "loadreg", quadratic_regulator(a, b, "load"))
    assert got["dvout_mv"] == pytest.approx(worst * 1e3, abs=0.01)
    assert got["dvout_end_mv"] == pytest.approx(end * 1e3, abs=0.01)


def test_loadreg_cases_pick_opposite_signs():
    assert worst_of(*LOAD_CASES["end_worst"], 2e-3)[0] > 0.009
    assert worst_of(*LOAD_CASES["dip_worst"], 2e-3)[0] < -0.009


def test_loadreg_just_past_the_row(tmp_path):
    low, high = row_limits("load_regulation")
    got = bench(tmp_path, "loadreg", quadratic_regulator(5.025, 0.0, "load"))
    assert got["dvout_mv"] == pytest.approx(10.05, abs=0.01)
    assert not low <= got["dvout_mv"] <= high


# line regulation: the same curves over VIN - 2.7 V from 0 to 0.9 V
# a = 0.01: 9 mV; a = -0.0411, b = 0.0644: dips to -6.6 mV at 0.32 V above 2.7 V, ends at +15.2 mV
# a = -0.04756, b = 0.05654: dips to -10.0 mV at 0.42 V, ends at +3.0 mV
LINE_CASES = {"linear_9_mv": (0.01, 0.0), "end_worst": (-0.0411, 0.0644),
              "falls_with_vin": (-0.01, 0.0), "dip_worst": (-0.04756, 0.05654)}


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_cold"])
@pytest.mark.parametrize("case", sorted(LINE_CASES))
def test_linereg_on_known_line_curve(tmp_path, case, corner):
    # the sweeps start at 3.3, 2.7 and 3.6 V
    a, b = LINE_CASES[case]
    worst, end = worst_of(a, b, 0.9)
    got = bench(tmp_path, "linereg", quadratic_regulator(a, b, "line"), corner=corner)
    assert got["dvout_mv"] == pytest.approx(worst * 1e3, abs=0.02)
    assert got["dvout_end_mv"] == pytest.approx(end * 1e3, abs=0.02)


def test_linereg_cases_pick_opposite_signs():
    worst, end = worst_of(*LINE_CASES["dip_worst"], 0.9)
    assert worst < 0 < end and abs(worst) > abs(end)
    worst, end = worst_of(*LINE_CASES["end_worst"], 0.9)
    assert worst == end > 0


# step: a 1.2 V source behind 100 Ohm into the bench's 100 nF, a first-order output with
# tau = 10 us. The 0.99 mA step, a ramp of T = 1 us, drops VOUT by dV = 99 mV with no overshoot
# (a bench of the wrong sense reads -99 mV):
#   drop(t) = dV (1 - (tau/T) (exp(-(t - T)/tau) - exp(-t/tau)))   for t > T after the edge
# and it settles within 1 % of its final level when dV - drop = 0.01 VOUT_final.

STEP_CELL = ("* first-order stand-in\n.subckt ldo VIN VSS VREF VOUT VSENSE\n"
             "VREG r VSS dc 1.2\nR1 r VOUT 100\n.ends\n")


def first_order_settle_us(tau=10e-6, ramp=1e-6, dv=0.099, v_final=1.2 - 100 * 1e-3):
    def rest(t):
        return dv * (tau / ramp) * (math.exp(-(t - ramp) / tau) - math.exp(-t / tau))
    lo, hi = ramp, 50 * tau
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if rest(mid) > 0.01 * v_final else (lo, mid)
    return lo * 1e6


def test_step_on_first_order_output(tmp_path):
    got = bench(tmp_path, "step", STEP_CELL)
    assert got["dc_step_mv"] == pytest.approx(99.0, abs=0.05)
    assert got["undershoot_mv"] == pytest.approx(99.0, abs=0.1)
    assert got["overshoot_mv"] == pytest.approx(0.0, abs=0.1)
    # about 23.8 us on both edges; the bench's 0.5 us step ceiling bounds the resolution
    assert got["settle_us"] == pytest.approx(first_order_settle_us(), abs=1.0)


# start-up: VOUT = 1.2 min(1, VIN / 2) behind 1 Ohm reaches 1.176 V (2 %) when VIN = 1.96 V,
# at 21 us + tramp 1.96 / vdd after t = 0; a node vg_f stands for the follower's gate

def startup_cell(gain=1.2, knee=2.0):
    return ("* start-up stand-in\n.subckt ldo VIN VSS VREF VOUT VSENSE\n"
            "BREG r VSS V = %.9g * min(1, v(VIN) / %.9g)\nR1 r VOUT 1\nRGF vg_f VSS 1k\n"
            "RDIV VSENSE VSS 1meg\n.ends\n" % (gain, knee))


@pytest.mark.parametrize("restart,tramp", [(0, 10e-6), (0, 1e-3), (1, 10e-6)])
def test_startup_on_known_ramp(tmp_path, restart, tramp):
    got = bench(tmp_path, "startup", startup_cell(), {"restart": restart, "tramp": tramp})
    # 2 mA at 1.2 V through 1 Ohm: VOUT ends at 1.2 / (1 + 1/600) V
    assert got["vout_end_err_pct"] == pytest.approx((1 / (1 + 1 / 600) - 1) * 100, abs=0.002)
    t_hand = tramp * (0.98 * (1 + 1 / 600) * 2.0) / VDD_TT
    assert got["t_start_us"] == pytest.approx(t_hand * 1e6, abs=20 + 0.01 * t_hand * 1e6)
    assert got["vout_peak_v"] == pytest.approx(1.2 / (1 + 1 / 600), abs=1e-3)


@pytest.mark.parametrize("gain,inside", [(1.2 * 0.979, False), (1.2 * 0.981, True),
                                         (1.2 * 1.021, False), (1.2 * 1.019, True), (0.0, False)])
def test_startup_row_on_end_level(tmp_path, gain, inside):
    # no load, so the end level is the gain; 0 V is a cell that never starts
    low, high = row_limits("startup")
    got = bench(tmp_path, "startup", startup_cell(gain), {"iload": 0})
    assert (low <= got["vout_end_err_pct"] <= high) is inside


# noise: 10 kOhm from an ideal 1.2 V source into VOUT, 1 fF: flat 4 k T R up to 16 GHz
#   vn = sqrt(4 k T R) = 12.87 nV/rtHz at 27 C;  rms over 10 Hz to 100 kHz = vn sqrt(99990)

NOISE_CELL = ("* resistor noise stand-in\n.subckt ldo VIN VSS VREF VOUT VSENSE\n"
              "EREF r VSS VREF VSS 2\nR1 r VOUT %s\n.ends\n")


@pytest.mark.parametrize("r", [10e3, 40e3])
def test_noise_of_a_resistor(tmp_path, r):
    got = bench(tmp_path, "noise", NOISE_CELL % r, {"iload": 0})
    vn = math.sqrt(4 * KT * r)
    assert got["vn_1k_nv"] == pytest.approx(vn * 1e9, rel=0.01)
    assert got["vn_10_nv"] == pytest.approx(vn * 1e9, rel=0.01)
    assert got["vn_uvrms"] == pytest.approx(vn * math.sqrt(100e3 - 10) * 1e6, rel=0.01)


# parameters and garbled input

STANDINS = {"linereg": quadratic_regulator(0.01, 0.0, "line"),
            "loadreg": quadratic_regulator(5.0, 0.0, "load"),
            "step": STEP_CELL, "startup": startup_cell(), "noise": NOISE_CELL % 10e3}


@pytest.mark.parametrize("name,param", [(b, p) for b in READS for p in READS[b]])
def test_undefined_parameter_raises(tmp_path, name, param):
    cell = write_cell(tmp_path, "cell", STANDINS[name])
    error = undefined_parameter_error(tmp_path, str(ROOT / "benches" / (name + ".sp")), cell,
                                      PARAMS[name], param)
    assert param in error


@pytest.mark.parametrize("name", sorted(READS))
def test_deck_reads_no_other_parameter(name):
    text = (ROOT / "benches" / (name + ".sp")).read_text()
    names = set()
    for expr in re.findall(r"\{([^}$]*)\}", text):
        names |= set(re.findall(r"(?<![0-9.])[A-Za-z_][A-Za-z0-9_]*", expr))
    assert names - {"min", "max", "abs"} == set(READS[name])


def test_startup_without_follower_node_fails(tmp_path):
    cell = startup_cell().replace("RGF vg_f VSS 1k\n", "")
    with pytest.raises(sim.SimError):
        bench(tmp_path, "startup", cell)
