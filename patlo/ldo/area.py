import argparse
import os
import sys
import tomllib

from ..checks import CheckError, read_layout
from ..kit import KitError
from ..placement import DescriptionError
from . import design

LIMITS = "signoff/ldo.limits.toml"


class AreaError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise AreaError(message)


def cells(spec):
    """The LDO's cells as make gds builds them: each part, stack and group once, in the order of
    the parts."""
    return list(dict.fromkeys(design.cell_of(c.name) for c in design.build(spec).children))


def cell_area(gds_path, name):
    """Area in um2 of the bounding box of cell NAME in the GDS file."""
    try:
        _, cell = read_layout(gds_path, name)
    except CheckError as e:
        raise AreaError(str(e))
    box = cell.dbbox()
    if box.empty():
        raise AreaError("cell '%s' in %s is empty" % (name, gds_path))
    return box.width() * box.height()


def area_limit(path):
    """The max of the limits file's spec row named area, in um2."""
    try:
        with open(path, "rb") as f:
            limits = tomllib.load(f)
    except OSError as e:
        raise AreaError("cannot read %s (%s)" % (path, e.strerror))
    except tomllib.TOMLDecodeError as e:
        raise AreaError("%s is not TOML (%s)" % (path, e))
    rows = [r for r in limits.get("spec", []) if isinstance(r, dict) and r.get("name") == "area"]
    if len(rows) != 1:
        raise AreaError("%s holds %d spec rows named area, not one" % (path, len(rows)))
    limit = rows[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)):
        raise AreaError("%s: the area row has no max in um2" % path)
    return float(limit)


def report(gds_dir, spec_path, limits_path=LIMITS, layout=False):
    spec = design.load(spec_path)
    limit = area_limit(limits_path)
    areas = [(name, cell_area(os.path.join(gds_dir, name + ".gds"), name)) for name in cells(spec)]
    total = sum(a for _, a in areas)
    lines = ["area_um2.%s = %.2f" % (name, a) for name, a in areas]
    lines += ["area_um2 = %.2f" % total, "area_limit_um2 = %.10g" % limit,
              "area_margin_um2 = %.2f" % (limit - total)]
    if layout:
        drawn = cell_area(os.path.join(gds_dir, spec["name"] + ".gds"), spec["name"])
        lines += ["layout_area_um2 = %.2f" % drawn, "layout_margin_um2 = %.2f" % (limit - drawn),
                  "layout_over_cells = %.3f" % (drawn / total)]
    return lines


def main(argv=None):
    p = _Parser(prog="python -m patlo.ldo.area",
                description="the LDO's cells' areas, summed, beside the specification's area row")
    p.add_argument("--gds-dir", required=True)
    p.add_argument("--spec", required=True)
    p.add_argument("--limits", default=LIMITS)
    p.add_argument("--layout", action="store_true", help="also the LDO's own layout, NAME.gds")
    try:
        args = p.parse_args(argv)
        lines = report(args.gds_dir, args.spec, args.limits, args.layout)
    except (AreaError, DescriptionError, KitError) as e:
        print("patlo.ldo.area: error: %s" % " ".join(str(e).split()), file=sys.stderr)
        return 2
    # the area row is a stretch row and the floorplan is not drawn, so the sum is a lower bound
    # and no verdict
    sys.stdout.write("".join(line + "\n" for line in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
