import argparse
import math
import os
import re
import sys

from .. import kit as kitmod
from . import design, sim

# bounds on a figure's ratio to its reference: a strip's wiring adds little resistance, a MIM
# unit carries its share of the wiring and the rhigh string's own capacitance (under 5 %)
BOUNDS = {"r_strip_ohm": (0.97, 1.03), "c_unit_f": (0.95, 1.10), "corner_hz": (0.90, 1.10)}


class PassiveError(Exception):
    pass


def _model_files():
    return os.path.join(kitmod.kit_root(), "libs.tech", "ngspice", "models")


def _section(path, name):
    text = open(path).read()
    m = re.search(r"^\.LIB\s+%s\s*$(.*?)^\.ENDL\s+%s" % (name, name), text, re.M | re.S | re.I)
    if not m:
        raise PassiveError("%s: no section %s" % (path, name))
    return m.group(1)


def _param(text, name, where):
    m = re.search(r"\b%s\s*=\s*([-+0-9.eE*]+)" % re.escape(name), text)
    if not m:
        raise PassiveError("%s: no %s" % (where, name))
    value = 1.0
    for factor in m.group(1).split("*"):
        value *= float(factor)
    return value


def _subckt(name):
    path = os.path.join(_model_files(), "resistors_mod.lib")
    text = open(path).read()
    m = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % name, text, re.M | re.S)
    if not m:
        raise PassiveError("%s: no subckt %s" % (path, name))
    return m.group(1), path


def hand(kind, w, l):
    """A unit's value at tt from the kit's sheet and area figures: a resistor's sheet over its
    effective width (the subcircuit's weff and the model card's xw) and its two end resistances
    (ohm), a MIM's area and perimeter terms (F)."""
    models = _model_files()
    if kind == "cap_cmim":
        text = _section(os.path.join(models, "cornerCAP.lib"), "cap_typ")
        area = _param(text, "cap_carea", "cap_typ")
        mod = open(os.path.join(models, "capacitors_mod.lib")).read()
        side = _param(mod, "CJSW", "capacitors_mod.lib")
        return area * w * l + side * 2 * (w + l)
    text = _section(os.path.join(models, "cornerRES.lib"), "res_typ")
    rsh = _param(text, "rsh_" + kind, "res_typ")
    body, where = _subckt(kind)
    m = re.search(r"weff\s*=\s*w\s*([-+])\s*([0-9.eE-]+)", body)
    if not m:
        raise PassiveError("%s: no weff of %s" % (where, kind))
    offset = (1 if m.group(1) == "+" else -1) * float(m.group(2)) * 1e6

    # the model card narrows or widens the strip once more, by its xw in um
    cards = re.findall(r"^\.model\s+\S+\s+r3_cmc\b(.*?)(?=^[^+])", body, re.M | re.S)
    if len(cards) != 1:
        raise PassiveError("%s: %d r3_cmc model cards in %s, not one" % (where, len(cards), kind))
    weff = w + offset + _param(cards[0], "xw", "the model card of " + kind)
    rz = _param(body, "rzspec", where) * 1e6 / w
    return rsh * l / weff + 2 * rz


DECKS = {
    # R from VIN to VG_F, C from VG_F to VSS at 1 kHz, and the corner of VIN to an open VG_F
    "vg_filter": """
X1 a1 b1 0 vg_filter
Va1 a1 0 dc 1 ac 0
Vb1 b1 0 dc 0 ac 1
X2 a2 b2 0 vg_filter
Va2 a2 0 dc 0 ac 1
.control
op
let r = 1 / abs(i(va1))
echo "r_ohm = $&r"
ac dec 20 10 1k
meas ac fc when vdb(b2)=-3.0103 fall=1
echo "fc_hz = $&fc"
ac lin 1 1k 1k
let c = abs(imag(i(vb1))) / (2 * pi * 1e3)
echo "c_f = $&c"
.endc
.end
""",
    # the Miller capacitor VGP to VOUT at 1 kHz, and the divider's top string VSENSE to VFB
    "miller_divider": """
X1 s1 f1 0 g1 o1 miller_divider
Vs1 s1 0 dc 1
Vf1 f1 0 dc 0
Vg1 g1 0 dc 0 ac 1
Vo1 o1 0 dc 0
.control
op
let r = 1 / abs(i(vs1))
echo "r_ohm = $&r"
ac lin 1 1k 1k
let c = abs(imag(i(vg1))) / (2 * pi * 1e3)
echo "c_f = $&c"
.endc
.end
""",
}


def _units(desc):
    """(kind, w, l, count) of each device of a part and its children, dummies left out."""
    out = []
    for d in [desc] + [c.description for c in desc.children]:
        for dev in d.devices:
            n = sum(1 for s in d.slots if s.device == dev.name and not s.dummy)
            out.append((dev.name, dev.kind, float(dev.params["w"].rstrip("u")),
                        float(dev.params["l"].rstrip("u")), n, dev.nets))
    return out


def _analysis_corner(path):
    try:
        text = open(path).read()
    except OSError as e:
        raise PassiveError("%s: %s" % (path, e.strerror or e))
    m = re.search(r"^tt\.filter_corner_hz\s*=\s*(\S+)", text, re.M)
    if not m:
        raise PassiveError("%s: no tt.filter_corner_hz" % path)
    return float(m.group(1))


def measure(netlists, spec_path, analysis_path, workdir=None):
    spec = design.load(spec_path)
    rows = []
    # cell, its figures, and the parts that own its resistance and its capacitance
    for cell, want, r_part, c_part in (("vg_filter", ("r_ohm", "fc_hz", "c_f"), "vg_filter", "vg_filter"),
                                       ("miller_divider", ("r_ohm", "c_f"), "divider", "miller_cap")):
        path = os.path.join(netlists, cell + ".spice")
        if not os.path.isfile(path):
            raise PassiveError("extracted netlist missing: %s" % path)
        deck = "passives %s\n" % cell + sim.header("tt") + ".include '%s'\n" % os.path.abspath(path) + DECKS[cell]
        run_dir = os.path.join(workdir, cell) if workdir else None
        try:
            figures, _ = sim.run(deck, want=want, workdir=run_dir)
        except sim.SimError as e:
            raise PassiveError("%s: %s" % (cell, e))
        units = _units(design.part(spec, cell))
        res = [u for u in units if u[1] in kitmod.RESISTORS]
        caps = [u for u in units if u[1] in kitmod.CAPACITORS]
        if cell == "miller_divider":
            # VSENSE to VFB is the top string alone, VFB being held at 0 V
            res = [u for u in res if u[5].get("1") == "VSENSE"]
        if "r_ohm" in figures:
            _, kind, w, l, n, _ = res[0]
            rows.append(("%s.r_strip_ohm" % r_part, figures["r_ohm"] / n, hand(kind, w, l),
                         "ref: sheet and ends, %s %g/%g um, %d in series" % (kind, w, l, n)))
        if "c_f" in figures:
            _, kind, w, l, n, _ = caps[0]
            rows.append(("%s.c_unit_f" % c_part, figures["c_f"] / n, hand(kind, w, l),
                         "ref: area and perimeter, cap_cmim %g x %g um, %d in parallel" % (w, l, n)))
        if "fc_hz" in figures:
            rows.append(("%s.corner_hz" % cell, figures["fc_hz"], _analysis_corner(analysis_path),
                         "ref: the analysis at tt"))
    return rows


def within(name, ratio):
    low, high = BOUNDS[name.split(".", 1)[1]]
    return math.isfinite(ratio) and low <= ratio <= high


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m patlo.ldo.passives",
                                description="extracted filter, Miller and divider values beside hand values")
    p.add_argument("--netlists", required=True, help="signoff's extracted netlists (build/signoff/NAME/netlists)")
    p.add_argument("--spec", required=True)
    p.add_argument("--analysis", required=True, help="a run of patlo analyse ldo with tt.filter_corner_hz")
    p.add_argument("--workdir", help="run folder (default: a new temporary folder each deck)")
    args = p.parse_args(argv)
    try:
        rows = measure(args.netlists, args.spec, args.analysis, args.workdir)
    except (PassiveError, sim.SimError, kitmod.KitError, OSError) as e:
        print("patlo.ldo.passives: error: %s" % e, file=sys.stderr)
        return 2
    misses = 0
    for name, got, ref, what in rows:
        ratio = got / ref
        ok = within(name, ratio)
        misses += not ok
        print("%s = %.6g" % (name, got))
        print("%s_ref = %.6g" % (name, ref))
        print("%s_ratio = %.4f  (%s; %s %g to %g)" % (name, ratio, what, "within" if ok else "OUTSIDE",
                                                     *BOUNDS[name.split(".", 1)[1]]))
    print("passives_misses = %d" % misses)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
