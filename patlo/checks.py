import json
import os

from . import kit as kitmod
from .placement import Description

SIDES = ("bottom", "top", "left", "right")
# from a ring's Metal1 up to the port labels, which the tiler puts on Metal3; a row joins its
# arrays' trunks on Metal4
CHAIN = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
LABEL_METALS = ("Metal1", "Metal2", "Metal3")


class CheckError(Exception):
    """A check that does not pass, or a file it cannot read; the message is one line."""


def _one_line(e):
    return " ".join(str(e).split())


def read_layout(gds_path, cell_name):
    import klayout.db as db
    if not os.path.isfile(gds_path):
        raise CheckError("GDS file not found: %s" % gds_path)
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except Exception as e:  # KLayout raises RuntimeError on any unreadable stream
        raise CheckError("cannot read %s as a layout: %s" % (gds_path, _one_line(e)))
    if not layout.has_cell(cell_name):
        names = sorted(c.name for c in layout.each_cell() if c.is_top())
        raise CheckError("no cell '%s' in %s (top cells: %s)"
                         % (cell_name, gds_path, ", ".join(names) or "none"))
    return layout, layout.cell(cell_name)


def _read_description(desc_path, cell_name):
    if not os.path.isfile(desc_path):
        raise CheckError("description not found: %s" % desc_path)
    try:
        with open(desc_path, encoding="utf-8") as f:
            text = f.read()
        desc = Description.from_json(text)
    except Exception as e:  # not UTF-8, not JSON, or fields the description does not have
        raise CheckError("cannot read the description %s: %s" % (desc_path, _one_line(e)))
    if desc.name != cell_name:
        raise CheckError("description %s is of cell '%s', not '%s'" % (desc_path, desc.name, cell_name))
    if not any(d.rings for d, _ in _parts(desc)):
        raise CheckError("description %s has no ring" % desc_path)
    return desc


def _parts(desc):
    """(description, its nets in the top cell) of the description and its children, whose cells
    a stack or a row draws flat in one top cell."""
    return [(desc, lambda n: n)] + [(c.description, c.net_of) for c in desc.children]


class Shapes:
    """Flat, merged regions of the cell on the kit's layers."""

    def __init__(self, layout, cell, kit):
        self.layout, self.cell, self.kit = layout, cell, kit
        self._regions = {}

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*self.kit.layer(name, purpose))

    def region(self, name):
        import klayout.db as db
        if name not in self._regions:
            self._regions[name] = db.Region(self.cell.begin_shapes_rec(self.index(name))).merged()
        return self._regions[name]

    def contacts(self):
        """Cont cuts one by one (not merged: each cut is counted)."""
        import klayout.db as db
        r = db.Region(self.cell.begin_shapes_rec(self.index("Cont")))
        r.merged_semantics = False
        return r

    def top_labels(self, metal):
        """Texts of the top cell itself on METAL.text."""
        import klayout.db as db
        texts = db.Texts()
        for s in self.cell.shapes(self.index(metal, "text")).each(db.Shapes.STexts):
            texts.insert(s.text)
        return texts


def _units(cell, desc, ring, where, alone=True):
    """Boxes (dbu) of the top cell's instances of the PCells that draw the ring's devices, and
    the number of the description's slots they must fill. ALONE: the cell holds no other
    instances of those PCells, as in a primitive's own cell."""
    if not ring.encloses:
        raise CheckError("%s encloses no device" % where)
    kinds = {kitmod.PCELLS[desc.device(e).kind] for e in ring.encloses}
    expected = sum(1 for s in desc.slots if s.device in ring.encloses)
    others = sorted({d.name for d in desc.devices if d.name not in ring.encloses
                     and kitmod.PCELLS[d.kind] in kinds})
    if others:
        raise CheckError("%s: devices %s are not enclosed but drawn by the same PCell as %s; "
                         "their units cannot be told apart" % (where, ", ".join(others),
                                                                ", ".join(ring.encloses)))
    boxes = []
    for inst in cell.each_inst():
        child = inst.cell
        if child.basic_name().split("$")[0] not in kinds:
            continue
        cbox = child.bbox()
        if cbox.empty():
            raise CheckError("%s: unit cell %s is empty" % (where, child.name))
        for t in inst.cell_inst.each_cplx_trans():
            boxes.append((child.name, cbox.transformed(t)))
    if expected == 0:
        raise CheckError("%s: the description has no slot for %s" % (where, ", ".join(ring.encloses)))
    if alone and len(boxes) != expected:
        raise CheckError("%s: the top cell holds %d instances of %s, the description's slots %d"
                         % (where, len(boxes), "/".join(sorted(kinds)), expected))
    if len(boxes) < expected:
        raise CheckError("%s: the top cell holds %d instances of %s, under the description's %d slots"
                         % (where, len(boxes), "/".join(sorted(kinds)), expected))
    return boxes, expected


def _holes(region):
    """(polygon, hole polygon) for every hole of every merged polygon."""
    import klayout.db as db
    out = []
    for p in region.each():
        for h in range(p.holes()):
            out.append((p, db.Polygon(list(p.each_point_hole(h)))))
    return out


def _inside(box, hole):
    import klayout.db as db
    return (db.Region(box) - db.Region(hole)).is_empty()


def _loop(region, units, layer, where, dbu, taken=(), touching=None, count=None):
    """The loop of `region` whose hole holds the most units (ties: the smallest hole); with
    `touching`, only loops that overlap that region. With COUNT, the loop whose hole holds
    exactly that many units, and units outside it belong to other rings of the cell."""
    import klayout.db as db
    best = None
    for poly, hole in _holes(region):
        if any(poly == t for t in taken):
            continue
        if touching is not None and db.Region(poly).interacting(touching).is_empty():
            continue
        n = sum(1 for _, b in units if _inside(b, hole))
        if n == 0 or (count is not None and n != count):
            continue
        key = (-n, hole.area())
        if best is None or key < best[0]:
            best = (key, poly, hole)
    if best is None:
        raise CheckError("%s: no closed %s loop round its units (the loop is open or a side is "
                         "missing)" % (where, layer))
    _, poly, hole = best
    if count is None:
        for name, b in units:
            if not _inside(b, hole):
                raise CheckError("%s: unit %s at (%.3f, %.3f) um lies outside the %s loop's hole"
                                 % (where, name, b.left * dbu, b.bottom * dbu, layer))
    return poly, hole


def _net_labels(shapes, m1_loop):
    """Label strings of the top cell on the conductors reached from the ring's Metal1."""
    import klayout.db as db
    regions = {n: shapes.region(n) for n in CHAIN}
    net = {n: db.Region() for n in CHAIN}
    net["Metal1"] = db.Region(m1_loop)
    grown = True
    while grown:
        grown = False
        for i, n in enumerate(CHAIN):
            near = db.Region()
            if i > 0:
                near += net[CHAIN[i - 1]]
            if i + 1 < len(CHAIN):
                near += net[CHAIN[i + 1]]
            new = (regions[n].interacting(near) + net[n]).merged()
            if new.area() > net[n].area():
                net[n] = new
                grown = True
    labels = []
    for m in LABEL_METALS:
        for t in shapes.top_labels(m).interacting(net[m]).each():
            labels.append(t.string)
    return labels


def _check_ring(shapes, desc, i, ring, taken, net=None, alone=True, pinned=True):
    import klayout.db as db
    net = net or ring.net
    where = "ring %d (%s on %s)" % (i, ring.kind, net)
    dbu = shapes.layout.dbu
    units, expected = _units(shapes.cell, desc, ring, where, alone)
    count = None if alone else expected
    activ, hole = _loop(shapes.region("Activ"), units, "Activ", where, dbu, taken, count=count)
    units = [(name, b) for name, b in units if _inside(b, hole)]
    loop = db.Region(activ)
    # the loop's implant
    psd, nwell = shapes.region("pSD"), shapes.region("NWell")
    if ring.kind == "ptap":
        if not (loop - psd).is_empty():
            raise CheckError("%s: part of the Activ loop lies outside pSD" % where)
        if not (loop & nwell).is_empty():
            raise CheckError("%s: the Activ loop of a ptap ring overlaps NWell" % where)
    elif ring.kind == "ntap":
        if not (loop - nwell).is_empty():
            raise CheckError("%s: part of the Activ loop lies outside NWell" % where)
        if not (loop & psd).is_empty():
            raise CheckError("%s: the Activ loop of an ntap ring overlaps pSD" % where)
    else:
        raise CheckError("%s: unknown ring kind '%s'" % (where, ring.kind))
    m1, m1_hole = _loop(shapes.region("Metal1"), units, "Metal1", where, dbu,
                        touching=loop, count=count)
    # contacts: inside both loops, each counted on the side that holds its centre
    ob, hb = activ.bbox(), hole.bbox()
    cuts = shapes.contacts().inside(loop & db.Region(m1))
    count = dict.fromkeys(SIDES, 0)
    for c in cuts.each():
        p = c.bbox().center()
        if p.y < hb.bottom:
            count["bottom"] += 1
        elif p.y > hb.top:
            count["top"] += 1
        elif p.x < hb.left:
            count["left"] += 1
        elif p.x > hb.right:
            count["right"] += 1
        else:
            raise CheckError("%s: a contact at (%.3f, %.3f) um lies in the ring's hole"
                             % (where, p.x * dbu, p.y * dbu))
    for s in SIDES:
        if count[s] == 0:
            raise CheckError("%s: no contact on its %s side" % (where, s))
    # the net
    labels = _net_labels(shapes, m1)
    if pinned and net not in labels:
        raise CheckError("%s: its Metal1 reaches no label %s (labels reached: %s)"
                         % (where, net, ", ".join(sorted(set(labels))) or "none"))
    others = sorted(set(labels) - {net})
    if others:
        raise CheckError("%s: its Metal1 also reaches labels %s" % (where, ", ".join(others)))
    # figures: diffusion width of the narrowest side, least distance from a unit to the hole
    width = min(hb.bottom - ob.bottom, ob.top - hb.top, hb.left - ob.left, ob.right - hb.right)
    space = min(min(b.left - hb.left, hb.right - b.right, b.bottom - hb.bottom, hb.top - b.top)
                for _, b in units)
    p = "ring_%d_" % i
    lines = [p + "kind = %s" % ring.kind, p + "net = %s" % net, p + "label = %s" % ("yes" if pinned else "none, not a pin"),
             p + "units = %d" % len(units), p + "contacts = %d" % sum(count.values())]
    lines += [p + "contacts_%s = %d" % (s, count[s]) for s in SIDES]
    lines += [p + "width_um = %.3f" % (width * dbu), p + "unit_to_hole_um = %.3f" % (space * dbu)]
    return activ, lines


def check_rings(gds_path, cell_name, desc_path):
    """Report lines of every ring of the cell; CheckError on the first that does not pass.
    A ring passes as a closed Activ loop in its implant under a closed Metal1 loop, contacted on
    each side, reaching a label of its net and of no other, with every unit of its devices inside."""
    layout, cell = read_layout(gds_path, cell_name)
    desc = _read_description(desc_path, cell_name)
    shapes = Shapes(layout, cell, kitmod.Kit())
    rings = [(d, net_of, r) for d, net_of in _parts(desc) for r in d.rings]
    lines = ["cell = %s" % cell_name, "rings_count = %d" % len(rings)]
    taken = []
    for i, (d, net_of, ring) in enumerate(rings):
        # a net inside the cell carries no label, so its ring is only held to reach no other
        net = net_of(ring.net)
        loop, ring_lines = _check_ring(shapes, d, i, ring, taken, net, alone=len(rings) == 1,
                                       pinned=net in desc.ports)
        taken.append(loop)
        lines += ring_lines
    return lines


def mim_area(gds_path, cell_name, kit):
    """Drawn MIM of a cell and all below it, merged, in um2."""
    layout, top = read_layout(gds_path, cell_name)
    try:
        layer = layout.layer(*kit.layer("MIM"))
    except kitmod.KitError as e:
        raise CheckError(str(e))
    import klayout.db as db
    return db.Region(top.begin_shapes_rec(layer)).merged().area() * layout.dbu ** 2


def check_mim(cells, each=False, kit=None):
    """MIM of (gds, cell) pairs against the kit's per-chip MIM.gR: their sum as one block, or
    with EACH every cell alone as a block of its own. Returns the figures' lines and the
    blocks over the rule."""
    kit = kit or kitmod.Kit()
    try:
        limit = kit.rule("Mim_gR")
    except kitmod.KitError as e:
        raise CheckError(str(e))
    if not cells:
        raise CheckError("no cell to measure")
    areas = [(cell, mim_area(gds, cell, kit)) for gds, cell in cells]
    lines = ["mim_um2.%s = %.3f" % (cell, a) for cell, a in areas]
    lines.append("mim_gr_um2 = %g" % limit)
    if each:
        over = [(c, a) for c, a in areas if a > limit]
    else:
        total = sum(a for _, a in areas)
        lines.append("mim_um2 = %.3f" % total)
        over = [("the block of %s" % ", ".join(c for c, _ in areas), total)] if total > limit else []
    return lines, ["%s holds %.3f um2 of MIM, over the %g um2 of MIM.gR" % (c, a, limit) for c, a in over]
