import argparse
import os
import shlex
import signal
import sys
import tempfile
import threading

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
    b.add_argument("--layout", action="store_true", help="ldo: also its floorplan, GDS and description in --gds-dir")
    b.add_argument("--spice-dir", default="cells")
    a = sub.add_parser("analyse", help="hand analysis of a block beside ngspice")
    a.add_argument("what", choices=["ldo"])
    a.add_argument("--spec", required=True)
    a.add_argument("--corner", action="append", help="one corner (repeatable; default all seven)")
    a.add_argument("--workdir", help="run folder (default: a new temporary folder)")
    a.add_argument("--attempt", action="append", default=[],
                   help="a variant's design point whose load-step dip is printed beside its step bench at tt (repeatable)")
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
    name = args.kind if args.name is None else args.name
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


class WriteError(Exception):
    pass


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def _make_folders(folder, made):
    """Make FOLDER and its missing parents, adding each one made to MADE."""
    missing = []
    while folder and not os.path.isdir(folder):
        missing.append(folder)
        parent = os.path.dirname(folder)
        if parent == folder:
            break
        folder = parent
    for path in reversed(missing):
        os.mkdir(path)
        made.append(path)


def _name_max(folder):
    while folder and not os.path.isdir(folder):
        folder = os.path.dirname(folder)
    try:
        return os.pathconf(folder or ".", "PC_NAME_MAX")
    except (OSError, ValueError):
        return 255


def _write_all(files):
    """Write every (path, bytes) or none. Each goes to a temporary file beside its place first;
    a file already in a place is kept aside until every file stands, and put back on failure."""
    for path, _ in files:
        name = os.path.basename(path)
        if len(os.fsencode(name)) > _name_max(os.path.dirname(path)):
            raise WriteError("cannot write %s: the file name is too long" % path)
        if os.path.isdir(path):
            raise WriteError("cannot write %s: a folder stands there" % path)
    mask = _umask()
    made, tmps, placed = [], [], []
    try:
        for path, data in files:
            folder = os.path.dirname(path) or "."
            _make_folders(folder, made)
            fd, tmp = tempfile.mkstemp(dir=folder, prefix=".patlo-")
            tmps.append(tmp)
            with os.fdopen(fd, "wb") as f:
                f.write(data)
            os.chmod(tmp, 0o666 & ~mask)
        for tmp, (path, _) in zip(tmps, files):
            aside = None
            if os.path.lexists(path):
                fd, aside = tempfile.mkstemp(dir=os.path.dirname(path) or ".", prefix=".patlo-")
                os.close(fd)
                os.replace(path, aside)
            placed.append((path, aside))
            os.replace(tmp, path)
    except BaseException as e:
        for path, aside in reversed(placed):
            if aside:
                os.replace(aside, path)
            elif os.path.lexists(path):
                os.unlink(path)
        placed = []
        if isinstance(e, OSError):
            raise WriteError("cannot write %s: %s" % (e.filename or path, e.strerror or e))
        raise
    finally:
        for tmp in tmps:
            if os.path.lexists(tmp):
                os.unlink(tmp)
        for _, aside in placed:
            if aside and os.path.lexists(aside):
                os.unlink(aside)
        if not placed:
            for folder in reversed(made):
                try:
                    os.rmdir(folder)
                except OSError:
                    pass


def _made_by(path):
    """The command on the 'generated by:' first line of a SPICE view, or None."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            first = f.readline()
    except OSError:
        return None
    prefix = "* generated by: "
    return first[len(prefix):].strip() if first.startswith(prefix) else None


def _keep_views(paths, command):
    """Refuse to replace a SPICE view that another kind of command wrote: a tile never takes
    the place of the LDO's or a part's view, nor a pair's that of an array."""
    kind = command.split()[1:3]
    for path in paths:
        if not os.path.lexists(path):
            continue
        old = _made_by(path)
        if old is None:
            raise WriteError("%s is no view written by patlo; remove it or choose another --name or folder" % path)
        if old.split()[1:3] != kind:
            raise WriteError("%s is the view of '%s'; remove it or choose another --name or folder" % (path, old))


def tile(args):
    return _tile(describe(args), _canonical(args), args.gds_dir, args.spice_dir)


def _tile(desc, command, gds_dir, spice_dir):
    from .tiler import Tiler
    from .netlist import netlist
    spice_path = os.path.join(spice_dir, desc.name + ".spice")
    _keep_views([spice_path], command)
    placed = Tiler().place(desc)
    header = ["generated by: " + command,
              "placement description: %s.json beside the GDS (built, not committed)" % desc.name]
    spice = netlist(desc, header=header)
    gds = _gds_bytes(placed)

    # the figures go out before the files, so that a closed output leaves nothing written
    b = placed.bbox
    lines = ["cell = %s" % desc.name, "width_um = %.3f" % b.w, "height_um = %.3f" % b.h,
             "area_um2 = %.2f" % placed.area_um2]
    for letter, err in sorted(placed.centroid_error_um().items()):
        lines.append("centroid_err_%s_um = %.4f" % (letter.lower(), abs(round(err, 4))))
    _print(lines)
    _write_all([(os.path.join(gds_dir, desc.name + ".gds"), gds),
                (os.path.join(gds_dir, desc.name + ".json"), desc.to_json().encode()),
                (spice_path, spice.encode())])
    return 0


def _gds_bytes(placed):
    fd, path = tempfile.mkstemp(suffix=".gds")
    os.close(fd)
    try:
        placed.write(path)
        with open(path, "rb") as f:
            return f.read()
    finally:
        os.unlink(path)


def _print(lines):
    sys.stdout.write("".join(line + "\n" for line in lines))
    sys.stdout.flush()


def build_part(args):
    from .ldo import design
    if args.layout:
        raise UsageError("--layout is for build ldo; a part is always tiled")
    names = design.CELLS
    if args.part not in names:
        raise UsageError("build part needs --part, one of %s" % ", ".join(names))
    desc = design.part(design.load(args.spec), args.part)
    return _tile(desc, "patlo build part --spec %s --part %s" % (args.spec, args.part),
                 args.gds_dir, args.spice_dir)


def build_ldo(args):
    from .ldo import design
    from .netlist import netlist
    spec = design.load(args.spec)
    command = "patlo build ldo --spec %s" % args.spec
    files = []
    for follower in (True, False):
        desc = design.build(spec, follower=follower)
        header = ["generated by: " + command,
                  "%s: %s" % (desc.name, "capless LDO, filtered follower feeding the pass source (VMID)"
                              if follower else "the same LDO without follower and filter: pass source on VIN")]
        files.append((os.path.join(args.spice_dir, desc.name + ".spice"), netlist(desc, header).encode()))
    _keep_views([path for path, _ in files], command)
    lines = ["spice = %s" % path for path, _ in files]
    if args.layout:
        lines += _ldo_layout(spec, args.gds_dir, files)
    _print(lines)
    _write_all(files)
    return 0


def _ldo_layout(spec, gds_dir, files):
    from .ldo import floorplan
    placed = floorplan.place(spec)
    name = placed.description.name
    files.append((os.path.join(gds_dir, name + ".gds"), _gds_bytes(placed)))
    files.append((os.path.join(gds_dir, name + ".json"), placed.description.to_json().encode()))
    b = placed.bbox
    return ["cell = %s" % name, "width_um = %.3f" % b.w, "height_um = %.3f" % b.h,
            "area_um2 = %.2f" % placed.area_um2]


def analyse_ldo(args):
    from .ldo import analysis
    return analysis.main(args.spec, corners=args.corner, workdir=args.workdir, attempts=args.attempt)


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


def _stop(signum, frame):
    from .ldo import sim
    first = not sim.stopped()
    sim.stop(signum)
    # inside sim.run the kill ends the run, and run() raises once its ngspice is reaped
    if first and not sim.in_run():
        raise sim.Stopped(signum)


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
            return _analyse(args)
        raise UsageError("give a command: tile, check, build or analyse")
    except (UsageError, KitError, DescriptionError, PatternError, MetalError, WriteError) as e:
        print("patlo: error: %s" % e, file=sys.stderr)
        return 2
    except BrokenPipeError:
        # nothing more can reach the reader, and the interpreter must not try again at exit
        sys.stdout = open(os.devnull, "w")
        print("patlo: error: standard output closed; nothing was written", file=sys.stderr)
        return 1
    except OSError as e:
        print("patlo: error: %s%s" % (e.strerror or e, ": %s" % e.filename if e.filename else ""),
              file=sys.stderr)
        return 2
    except Exception as e:
        from .ldo.sim import Stopped
        if isinstance(e, Stopped):
            print("patlo: stopped by %s" % e, file=sys.stderr)
            return 128 + e.signum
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


def _analyse(args):
    # a stop kills every ngspice run, so that the run folder can be taken down behind them
    if threading.current_thread() is not threading.main_thread():
        return analyse_ldo(args)
    handlers = {s: signal.signal(s, _stop) for s in (signal.SIGTERM, signal.SIGINT)}
    try:
        return analyse_ldo(args)
    finally:
        for s, h in handlers.items():
            signal.signal(s, h)


if __name__ == "__main__":
    sys.exit(main())
