import argparse
import os
import shlex
import sys
import tempfile

# Unit size where the command gives none: rhigh and rppd strips of 100 squares (architecture
# section 10, rhigh units of about 100 squares), MIM units of 20 x 20 um (same section).
DEFAULT_UNIT = {"rhigh": (0.5, 50.0), "rppd": (0.5, 50.0), "cap_cmim": (20.0, 20.0)}


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def _parser():
    p = Parser(prog="patlo", description="layout primitives on IHP SG13G2")
    sub = p.add_subparsers(dest="cmd")
    t = sub.add_parser("tile", help="tile one primitive into GDS and SPICE")
    t.add_argument("kind", choices=["pair", "array", "mirror"])
    t.add_argument("--name", help="cell name (default: the primitive's kind)")
    t.add_argument("--dev", required=True)
    t.add_argument("--w", type=float)
    t.add_argument("--l", type=float)
    t.add_argument("--units", type=int)
    t.add_argument("--pattern")
    t.add_argument("--ratio", help="mirror ratio A:B, e.g. 1:4")
    t.add_argument("--dummies", type=int, default=0)
    t.add_argument("--ring", help="ptap or ntap (array default: ptap on the substrate; cap_cmim: none)")
    t.add_argument("--gds-dir", default="build/gds")
    t.add_argument("--spice-dir", default="cells")
    c = sub.add_parser("check", help="check a built cell")
    c.add_argument("what", choices=["rings", "rules", "mim"])
    c.add_argument("gds", nargs="+", help="GDS file (mim: one or more, each holding the cell of its name)")
    c.add_argument("--cell", help="the cell (rings, rules; mim with one GDS: default its file name)")
    c.add_argument("--each", action="store_true", help="mim: every cell a block of its own, not their sum")
    c.add_argument("--desc", help="rings: the cell's description (default: GDS path with .json)")
    c.add_argument("--json", action="store_true", help="rules: the figures as one JSON object")
    b = sub.add_parser("build", help="netlist a block, or tile one of its parts, from its design point")
    b.add_argument("what", choices=["ldo", "part"])
    b.add_argument("--spec", required=True)
    b.add_argument("--part", help="the part to tile (build part), e.g. pass_array")
    b.add_argument("--gds-dir", default="build/gds")
    b.add_argument("--spice-dir", default="cells")
    a = sub.add_parser("analyse", help="hand analysis of a block beside ngspice")
    a.add_argument("what", choices=["ldo"])
    a.add_argument("--spec", required=True)
    a.add_argument("--corner", action="append", help="one corner (repeatable; default all seven)")
    a.add_argument("--workdir", help="run folder (default: a new temporary folder)")
    return p


def _canonical(args):
    """The tile command as written in the header of the generated SPICE (no output folders)."""
    parts = ["patlo", "tile", args.kind]
    if args.name:
        parts += ["--name", args.name]
    parts += ["--dev", args.dev]
    for k in ("w", "l"):
        v = getattr(args, k)
        if v is not None:
            parts += ["--" + k, "%.10g" % v]
    for k in ("units", "pattern", "ratio"):
        v = getattr(args, k)
        if v is not None:
            parts += ["--" + k, str(v)]
    if args.dummies:
        parts += ["--dummies", str(args.dummies)]
    if args.ring:
        parts += ["--ring", args.ring]
    return shlex.join(parts)


def describe(args):
    from . import primitives as P
    from . import kit as kitmod
    from .placement import DescriptionError, RING_KINDS
    kitmod.check_device(args.dev)
    if args.ring is not None and args.ring not in RING_KINDS:
        raise DescriptionError("unknown ring kind '%s' (ptap or ntap)" % args.ring)
    for k in ("w", "l"):
        v = getattr(args, k)
        if v is not None and not (0 < v < float("inf")):
            raise DescriptionError("--%s must be a positive size in um, not %g" % (k, v))
    if args.units is not None and args.units <= 0:
        raise DescriptionError("--units must be positive, not %d" % args.units)
    if args.dummies < 0:
        raise DescriptionError("--dummies must be 0 or more, not %d" % args.dummies)
    w, l = args.w, args.l
    if w is None or l is None:
        if args.dev not in DEFAULT_UNIT:
            raise DescriptionError("--w and --l are needed for %s" % args.dev)
        dw, dl = DEFAULT_UNIT[args.dev]
        w = dw if w is None else w
        l = dl if l is None else l
    name = args.name or args.kind
    if args.kind == "mirror":
        if not args.ratio:
            raise DescriptionError("mirror needs --ratio A:B")
        try:
            ratio = tuple(int(x) for x in args.ratio.split(":"))
        except ValueError:
            raise DescriptionError("--ratio '%s' is not A:B in whole numbers" % args.ratio)
        return P.Mirror(args.dev, w, l, ratio=ratio, dummies=args.dummies, ring=args.ring, name=name)
    if args.units is None or args.pattern is None:
        raise DescriptionError("%s needs --units and --pattern" % args.kind)
    if args.kind == "pair":
        return P.Pair(args.dev, w, l, args.units, args.pattern, args.dummies, args.ring, name=name)
    ring = args.ring
    if ring is None and args.dev not in kitmod.CAPACITORS:
        ring = "ptap"
    return P.UnitArray(args.dev, args.units, args.pattern, args.dummies, name=name, ring=ring,
                       w=w, l=l)


def _write_all(files):
    """Write every (path, bytes) or none: each goes to a temporary file first."""
    tmps = []
    try:
        for path, data in files:
            d = os.path.dirname(path) or "."
            os.makedirs(d, exist_ok=True)
            fd, tmp = tempfile.mkstemp(dir=d, prefix=".patlo-")
            with os.fdopen(fd, "wb") as f:
                f.write(data)
            tmps.append((tmp, path))
        for tmp, path in tmps:
            os.replace(tmp, path)
    finally:
        for tmp, _ in tmps:
            if os.path.exists(tmp):
                os.unlink(tmp)


def tile(args):
    return _tile(describe(args), "generated by: " + _canonical(args), args.gds_dir, args.spice_dir)


def _tile(desc, made_by, gds_dir, spice_dir):
    from .tiler import Tiler
    from .netlist import netlist
    placed = Tiler().place(desc)
    header = [made_by, "placement description: %s.json beside the GDS (built, not committed)" % desc.name]
    spice = netlist(desc, header=header)
    fd, tmpgds = tempfile.mkstemp(suffix=".gds")
    os.close(fd)
    try:
        placed.write(tmpgds)
        gds = open(tmpgds, "rb").read()
    finally:
        os.unlink(tmpgds)
    _write_all([(os.path.join(gds_dir, desc.name + ".gds"), gds),
                (os.path.join(gds_dir, desc.name + ".json"), desc.to_json().encode()),
                (os.path.join(spice_dir, desc.name + ".spice"), spice.encode())])
    b = placed.bbox
    print("cell = %s" % desc.name)
    print("width_um = %.3f" % b.w)
    print("height_um = %.3f" % b.h)
    print("area_um2 = %.2f" % placed.area_um2)
    for letter, err in sorted(placed.centroid_error_um().items()):
        print("centroid_err_%s_um = %.4f" % (letter.lower(), abs(round(err, 4))))
    return 0


def build_part(args):
    from .ldo import design
    names = design.PARTS + tuple(design.STACKS)
    if args.part not in names:
        raise UsageError("build part needs --part, one of %s" % ", ".join(names))
    desc = design.part(design.load(args.spec), args.part)
    return _tile(desc, "generated by: patlo build part --spec %s --part %s" % (args.spec, args.part),
                 args.gds_dir, args.spice_dir)


def build_ldo(args):
    from .ldo import design
    from .netlist import netlist
    spec = design.load(args.spec)
    files = []
    for follower in (True, False):
        desc = design.build(spec, follower=follower)
        header = ["generated by: patlo build ldo --spec %s" % args.spec,
                  "%s: %s" % (desc.name, "capless LDO, filtered follower feeding the pass source (VMID)"
                              if follower else "the same LDO without follower and filter: pass source on VIN")]
        files.append((os.path.join(args.spice_dir, desc.name + ".spice"), netlist(desc, header).encode()))
    _write_all(files)
    for path, _ in files:
        print("wrote = %s" % path)
    return 0


def analyse_ldo(args):
    from .ldo import analysis
    return analysis.main(args.spec, corners=args.corner, workdir=args.workdir)


def check(args):
    from . import checks
    if args.what == "mim":
        return check_mim(args)
    if args.each:
        raise UsageError("--each is for check mim")
    if len(args.gds) != 1:
        raise UsageError("check %s takes one GDS file" % args.what)
    if not args.cell:
        raise UsageError("check %s needs --cell" % args.what)
    args.gds = args.gds[0]
    if args.what == "rules":
        return check_rules(args)
    if args.json:
        raise UsageError("--json is for check rules")
    desc = args.desc or os.path.splitext(args.gds)[0] + ".json"
    report = checks.check_rings(args.gds, args.cell, desc)
    for line in report:
        print(line)
    print("rings = PASS")
    return 0


def check_rules(args):
    from . import rules
    from .checks import CheckError
    if args.desc:
        raise UsageError("--desc is for check rings")
    result = rules.measure(args.gds, args.cell)
    print(result.to_json() if args.json else "\n".join(result.lines()))
    failures = result.failures()
    if failures:
        raise CheckError("; ".join("%s: %s" % f for f in failures))
    return 0


def check_mim(args):
    from . import checks
    if args.desc or args.json:
        raise UsageError("--desc and --json are for check rings and rules")
    if args.cell and len(args.gds) > 1:
        raise UsageError("--cell names the cell of one GDS file; with several, each holds the cell of its name")
    cells = [(g, args.cell or os.path.splitext(os.path.basename(g))[0]) for g in args.gds]
    lines, over = checks.check_mim(cells, each=args.each)
    print("\n".join(lines))
    if over:
        raise checks.CheckError("; ".join(over))
    print("mim = PASS")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    from .kit import KitError
    from .placement import DescriptionError
    from .patterns import PatternError
    from .metal import MetalError
    try:
        args = _parser().parse_args(argv)
        if args.cmd == "tile":
            return tile(args)
        if args.cmd == "check":
            return check(args)
        if args.cmd == "build":
            return build_part(args) if args.what == "part" else build_ldo(args)
        if args.cmd == "analyse":
            return analyse_ldo(args)
        raise UsageError("give a command: tile, check, build or analyse")
    except (UsageError, KitError, DescriptionError, PatternError, MetalError) as e:
        print("patlo: error: %s" % e, file=sys.stderr)
        return 2
    except Exception as e:
        from . import checks
        if isinstance(e, checks.CheckError):
            print("patlo: check failed: %s" % e, file=sys.stderr)
            return 1
        from .ldo.analysis import AnalysisError
        from .ldo.sim import SimError
        if isinstance(e, (AnalysisError, SimError)):
            print("patlo: analysis failed: %s" % e, file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
