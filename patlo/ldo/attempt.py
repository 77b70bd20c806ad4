import argparse
import math
import os
import re
import shutil
import subprocess
import sys

from . import design
from ..netlist import netlist
from ..placement import DescriptionError

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = "signoff/ldo.toml"
BENCHES = ("op", "lstb", "psrr", "linereg", "loadreg", "step", "startup")
# every row these benches feed, binding or stretch; a run that prints fewer fails
ROWS = ("iq_zero_load", "ratio_error", "ratio_error_mismatch", "psrr_1k", "phase_margin",
        "load_regulation", "line_regulation", "psrr_1m", "undershoot", "startup", "release_peak",
        "restart_peak")
# printed, but no reason to drop an attempt
STRETCH = ("psrr_1m", "undershoot")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
# a signoff sim of the Monte Carlo benches takes about an hour on two cores
SIGNOFF_HANG_S = 6 * 3600
# the schematic faults an attempt must still fail, each at every corner: (bench, row)
FAULTS = {"filter_short": ("psrr", "psrr_1k"), "miller_open": ("lstb", "phase_margin")}
ROW_LINE = re.compile(r"^row (\w+), (met|missed) on the schematic: (\S+) [^(]*\(([^)]*)\) at (.+?); (.*)$")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)$")


class AttemptError(RuntimeError):
    pass


def parse_rows(text):
    """{row: (met, figure, where)} from the `row ...` lines signoff sim prints."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        m = ROW_LINE.match(line)
        u = UNMEASURED.match(line)
        if u:
            # runs that gave no value: the row is not met, and the reason stands in for the corner
            name, why = u.group(1), u.group(2).split(";")[0].split(", ngspice")[0]
            verdict, value = "missed", float("nan")
        elif m:
            name, verdict, figure, _, why, _ = m.groups()
            try:
                value = float(figure)
            except ValueError:
                raise AttemptError("signoff sim: row %s has no number ('%s')" % (name, figure))
        else:
            raise AttemptError("signoff sim: cannot read '%s'" % line.strip())
        if name in rows:
            raise AttemptError("signoff sim: row %s printed twice" % name)
        rows[name] = (verdict == "met", value, why)
    return rows


def fault_netlist(text, fault):
    """The netlist with one schematic fault: the filter resistor shorted by 1 Ohm, or the Miller
    capacitor's VOUT plate left on a node of its own, held by 1 TOhm so the .op has a path."""
    if fault == "filter_short":
        old = re.compile(r"^Xvg_filter_r VIN VG_F VSS ldo_vg_filter_r$", re.M)
        new = "Rfilter_short VIN VG_F 1"
    elif fault == "miller_open":
        old = re.compile(r"^Xmiller_cap (\S+) VOUT ldo_miller_cap$", re.M)
        new = r"Xmiller_cap \1 MILLER_OPEN ldo_miller_cap\nRmiller_open MILLER_OPEN VSS 1e12"
    else:
        raise AttemptError("no fault %s" % fault)
    out, n = old.subn(new, text)
    if n != 1:
        raise AttemptError("fault %s: the netlist has %d lines to change, not one" % (fault, n))
    return out


def judge(base, attempt, faults):
    """(kept, reasons): every binding row met on the base is met on the attempt, and each fault
    fails its row at every corner."""
    reasons = []
    for name in ROWS:
        for label, rows in (("base", base), ("attempt", attempt)):
            if name not in rows:
                raise AttemptError("%s: no figure for row %s" % (label, name))
        if name not in STRETCH and base[name][0] and not attempt[name][0]:
            if math.isnan(attempt[name][1]):
                reasons.append("%s not measured (%s)" % (name, attempt[name][2]))
            else:
                reasons.append("%s missed (%g at %s)" % (name, attempt[name][1], attempt[name][2]))
    for fault, (_, row) in FAULTS.items():
        for corner in CORNERS:
            if (fault, corner) not in faults:
                raise AttemptError("fault %s: no figure at %s" % (fault, corner))
            met, value, _ = faults[(fault, corner)]
            if met:
                reasons.append("fault %s survives at %s (%s %g)" % (fault, corner, row, value))
    return not reasons, reasons



def project_copy(folder, text):
    """A copy of the project's benches, configuration and cells with `text` as cells/ldo.spice."""
    for sub in ("benches", "signoff", "cells"):
        shutil.copytree(os.path.join(ROOT, sub), os.path.join(folder, sub))
    with open(os.path.join(folder, "cells", "ldo.spice"), "w") as f:
        f.write(text)


def signoff_sim(folder, benches, out, cores, corner=None, samples=None):
    cmd = ["signoff", "sim", CONFIG] + list(benches) + ["--schematic", "-j", str(cores), "--out", out]
    if corner:
        cmd += ["--corner", corner]
    if samples is not None:
        cmd += ["--samples", str(samples)]
    try:
        p = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=SIGNOFF_HANG_S)
    except OSError as e:
        raise AttemptError("signoff: %s" % e.strerror)
    except subprocess.TimeoutExpired:
        raise AttemptError("signoff sim %s still running after %d s in %s; taken to hang"
                           % (" ".join(benches), SIGNOFF_HANG_S, folder))
    with open(os.path.join(folder, os.path.basename(out) + ".txt"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode not in (0, 1):
        raise AttemptError("signoff sim %s exited %d in %s" % (" ".join(benches), p.returncode, folder))
    return parse_rows(p.stdout)


def saved(folder, name):
    """The rows of a signoff sim run that signoff_sim kept as NAME.txt in FOLDER."""
    path = os.path.join(folder, name + ".txt")
    try:
        with open(path) as f:
            return parse_rows(f.read())
    except OSError as e:
        raise AttemptError("cannot read %s (%s)" % (path, e.strerror))


def measure(spec_path, folder, cores, with_faults=True, reread=False):
    """The rows of the design point at FOLDER and, with_faults, each fault's row at each corner;
    with reread, from the outputs an earlier run kept there."""
    if not reread:
        spec = design.load(spec_path)
        text = netlist(design.build(spec), ["generated by: patlo.ldo.attempt --spec %s" % spec_path])
        cases = {"design": text}
        if with_faults:
            cases.update({f: fault_netlist(text, f) for f in FAULTS})
        for case, t in cases.items():
            project_copy(os.path.join(folder, case), t)
        signoff_sim(os.path.join(folder, "design"), BENCHES, os.path.join(folder, "design", "sim"), cores)
    rows = saved(os.path.join(folder, "design"), "sim")
    faults = {}
    if with_faults:
        for fault, (bench, row) in FAULTS.items():
            where = os.path.join(folder, fault)
            for corner in CORNERS:
                if not reread:
                    signoff_sim(where, [bench], os.path.join(where, "sim_" + corner), cores,
                                corner=corner, samples=0)
                got = saved(where, "sim_" + corner)
                if row not in got:
                    raise AttemptError("fault %s: no row %s at %s" % (fault, row, corner))
                faults[(fault, corner)] = got[row]
    return rows, faults


def report(base, attempt, faults, kept, reasons, out=sys.stdout):
    print("| row | base | where | attempt | where |", file=out)
    print("|---|---|---|---|---|", file=out)
    for name in ROWS:
        cells = []
        for rows in (base, attempt):
            met, value, where = rows[name]
            if math.isnan(value):
                cells += ["not measured", where]
            else:
                cells += ["%s %.4g" % ("met" if met else "MISSED", value), where]
        print("| %s | %s |" % (name, " | ".join(cells)), file=out)
    print("", file=out)
    for fault, (_, row) in FAULTS.items():
        for corner in CORNERS:
            met, value, _ = faults[(fault, corner)]
            print("fault_%s@%s = %g  (%s %s)" % (fault, corner, value, row,
                                                 "met, the fault survives" if met else "missed, caught"),
                  file=out)
    for r in reasons:
        print("not kept: %s" % r, file=out)
    print("kept = %d" % kept, file=out)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m patlo.ldo.attempt")
    ap.add_argument("--spec", required=True, help="the attempt's design point")
    ap.add_argument("--base", required=True, help="the design point it is measured against")
    ap.add_argument("--out", required=True, help="run folder, made new")
    ap.add_argument("-j", type=int, default=4, help="cores for signoff sim")
    ap.add_argument("--reread", action="store_true", help="report from the outputs kept in --out, running nothing")
    args = ap.parse_args(argv)
    try:
        for path in (args.spec, args.base):
            design.load(path)
        out = os.path.abspath(args.out)
        if not args.reread:
            if os.path.exists(out):
                raise AttemptError("%s exists; the run folder is made new" % args.out)
            os.makedirs(out)
        base, _ = measure(args.base, os.path.join(out, "base"), args.j, with_faults=False, reread=args.reread)
        attempt, faults = measure(args.spec, os.path.join(out, "attempt"), args.j, reread=args.reread)
        kept, reasons = judge(base, attempt, faults)
    except (AttemptError, DescriptionError) as e:
        print("attempt: %s" % e, file=sys.stderr)
        return 1
    print("# generated by: python -m patlo.ldo.attempt --spec %s --base %s (signoff sim on the "
          "schematic, seven corners, 40 mismatch samples)" % (args.spec, args.base))
    report(base, attempt, faults, kept, reasons)
    return 0


if __name__ == "__main__":
    sys.exit(main())
