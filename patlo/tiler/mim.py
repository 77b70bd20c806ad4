from .. import kit as kitmod
from .. import metal
from ..placement import DescriptionError
from .draw import Box, on_grid, near_grid, even_grid
from .routing import RoutingError

# each plate leaves its unit on a stub to a track in the channel beside its row, and a
# track reaches its trunk right of the array: (stub, cut to the track, track, cut to the trunk, trunk)
PATHS = {"minus": ("Metal5", "Via4", "Metal4", "Via4", "Metal5"),
         "plus": ("TopMetal2", "TopVia2", "TopMetal1", "TopVia2", "TopMetal2")}
# cut size, space, enclosure by the metal below and by the metal above
CUTS = {"Via4": ("Vn_a", "Vn_b", "Vn_c1", "Vn_c1"), "TopVia1": ("TV1_a", "TV1_b", "TV1_c", "TV1_d"),
        "TopVia2": ("TV2_a", "TV2_b", "TV2_c", "TV2_d")}
WIDTH = {"Metal4": "Mn_a", "Metal5": "Mn_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}


class Plate:
    """One cmim PCell and its plates in the unit's own coordinates: the bottom plate on
    Metal5, the top plate on TopMetal1 and the TopVia2 cut that lifts it to TopMetal2."""

    __slots__ = ("cell", "bbox", "mim", "top", "cut")

    def __init__(self, cell, bbox, mim, top, cut):
        self.cell, self.bbox, self.mim, self.top, self.cut = cell, bbox, mim, top, cut


def _box(b):
    return Box(b.left, b.bottom, b.right, b.top)


def check_size(kit, dev):
    """Refuse a MIM unit that the PCell or the kit's rules do not allow: the sizes that every
    unit is held to, and an area outside MIM.f and MIM.g."""
    from .units import check_size as unit_size, si_um
    unit_size(kit, dev)
    area = si_um(dev.params["w"]) * si_um(dev.params["l"])
    if area < kit.rule("Mim_f") - 1e-9 or area > kit.rule("Mim_g") + 1e-9:
        raise DescriptionError("devices: %s is %.10g um2, outside the %g to %g um2 of MIM.f and MIM.g"
                               % (dev.name, area, kit.rule("Mim_f"), kit.rule("Mim_g")))


def build(canvas, dev):
    """The unit's PCell and plates; a top plate too small for a TopVia2 cut with its
    enclosure is refused."""
    from .units import pcell
    kit = canvas.kit
    check_size(kit, dev)
    layout = canvas.layout
    cell = pcell(canvas, dev)

    def only(name):
        b = cell.dbbox_per_layer(layout.layer(*kit.layer(name)))
        if b.empty():
            raise DescriptionError("devices: the %s unit has no %s" % (dev.name, name))
        return _box(b)

    bottom, mim, top = only("Metal5"), only("MIM"), only("TopMetal1")
    size, enclose = kit.rule("TV2_a"), kit.rule("TV2_c")
    if min(top.w, top.h) < size + 2 * enclose - 1e-9 or min(top.w, top.h) < kit.rule("TM1_a") - 1e-9:
        raise DescriptionError("devices: %s has a top plate %.3f um wide, too small for a TopVia2 cut "
                               "(%g um) with its %g um enclosure" % (dev.name, min(top.w, top.h), size, enclose))
    x = near_grid(kit, top.cx - size / 2)
    y = on_grid(kit, top.y1 - enclose - size) if top.h > 2 * (size + enclose) else near_grid(kit, top.cy - size / 2)
    return Plate(cell, bottom, mim, top, Box(x, y, x + size, y + size))


def pitch(kit, plate):
    """Column pitch: the bottom plates' wide-line space, the top plates' TM1.b, and TM2.b
    between the TopMetal2 stubs."""
    b = plate.bbox
    stub = even_grid(kit, max(kit.rule("TM2_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_d")))
    return on_grid(kit, max(b.w + metal.space_um(kit, "Metal5", b.narrow, b.h),
                            plate.top.w + kit.rule("TM1_b"), plate.mim.w + kit.rule("Mim_b"),
                            stub + kit.rule("TM2_b")))


def cut_rules(kit, via):
    return tuple(kit.rule(r) for r in CUTS[via])


class MimArray:
    """The wires of a MIM array. Channel c lies under row c; the bottom plates of row c drop
    into it on Metal5 stubs to Metal4 tracks, and the top plates of row c - 1 rise into it on
    TopMetal2 stubs to TopMetal1 tracks."""

    def __init__(self, canvas, desc, plate, nets_at):
        self.kit, self.canvas, self.desc, self.plate = canvas.kit, canvas, desc, plate
        self.nets_at = nets_at
        self.nrows = desc.rows()
        self.chan = [{"minus": [], "plus": []} for _ in range(self.nrows + 1)]
        for s in desc.slots:
            n = nets_at[(s.row, s.col)]
            for t, c in (("minus", s.row), ("plus", s.row + 1)):
                if n[t] not in self.chan[c][t]:
                    self.chan[c][t].append(n[t])
        for c in self.chan:
            for t in c:
                c[t].sort()

    def width(self, layer):
        """Least width of a wire on `layer` that holds the cuts it meets in the array."""
        k = self.kit
        vias = {"Metal4": [("Via4", 2)], "Metal5": [("Via4", 3)], "TopMetal1": [("TopVia2", 2)],
                "TopMetal2": [("TopVia2", 3)]}[layer]
        w = k.rule(WIDTH[layer])
        for via, side in vias:
            rules = cut_rules(k, via)
            w = max(w, rules[0] + 2 * rules[side])
        return even_grid(k, w)

    def stack(self):
        """Bottom of each row, and the centre of every track, channel by channel."""
        k, p = self.kit, self.plate
        gap = metal.space_um(k, "Metal5", p.bbox.narrow, p.bbox.w)
        # a TopMetal1 track keeps TM1.b from the top plates and MIM.e from the MIM
        inset = min(p.bbox.y1 - p.top.y1, p.top.y0 - p.bbox.y0)
        edge = min(p.bbox.y1 - p.mim.y1, p.mim.y0 - p.bbox.y0)
        margin = {"plus": on_grid(k, max(k.rule("TM1_b") - inset, k.rule("Mim_e") - edge, 0.0)),
                  "minus": k.rule("Mn_b")}
        space = {"plus": k.rule("TM1_b"), "minus": k.rule("Mn_b")}
        track = {"plus": self.width("TopMetal1"), "minus": self.width("Metal4")}
        # a TopMetal2 stub that rises to its track keeps TM2.b from the lifts of the row above
        size, _, _, cap = cut_rules(k, "TopVia2")
        lift = min(p.cut.y0 - cap, p.cut.cy - self.width("TopMetal2") / 2) - p.bbox.y0
        self.track_y = []
        row_y = []
        y = 0.0
        for c, nets in enumerate(self.chan):
            ys, top = {}, y
            for t in ("plus", "minus"):
                h = y + margin[t]
                for i, n in enumerate(nets[t]):
                    if i:
                        h += space[t]
                    ys[(t, n)] = near_grid(k, h + track[t] / 2)
                    h = ys[(t, n)] + track[t] / 2
                top = max(top, h + margin[t] if nets[t] else y)
            self.track_y.append(ys)
            rise = [ys[("plus", n)] + size / 2 + cap + k.rule("TM2_b") - lift for n in nets["plus"]]
            y = on_grid(k, max([top, y + gap] + rise))
            if c < self.nrows:
                row_y.append(y)
                y = on_grid(k, y + p.bbox.h)
        self.track_w = track
        return row_y

    def stubs(self, placed):
        """placed: (slot, x, y) of each unit's lower left corner."""
        k, canvas, p = self.kit, self.canvas, self.plate
        self.ends = {}
        for s, x, y in placed:
            n = self.nets_at[(s.row, s.col)]
            m5 = p.bbox.moved(x, y)
            canvas.keep("Metal5", n["minus"], m5)
            canvas.keep("TopMetal1", n["plus"], p.top.moved(x, y))

            # bottom plate down to its Metal4 track
            ty = self.track_y[s.row][("minus", n["minus"])]
            cx = near_grid(k, m5.cx)
            cut = self.cut("Via4", cx, ty, n["minus"])
            w5 = self.width("Metal5")
            cap = cut_rules(k, "Via4")[3]
            canvas.box("Metal5", Box(cx - w5 / 2, cut.y0 - cap, cx + w5 / 2, m5.y0), n["minus"])
            self.reach(("minus", n["minus"], s.row), cut)

            # top plate up through TopVia2 to its TopMetal1 track
            lift = p.cut.moved(x, y)
            canvas.box("TopVia2", lift, n["plus"])
            ty = self.track_y[s.row + 1][("plus", n["plus"])]
            cut = self.cut("TopVia2", near_grid(k, lift.cx), ty, n["plus"])
            w2 = self.width("TopMetal2")
            cap = cut_rules(k, "TopVia2")[3]
            x0 = near_grid(k, lift.cx - w2 / 2)
            canvas.box("TopMetal2", Box(x0, min(lift.y0 - cap, lift.cy - w2 / 2), x0 + w2, cut.y1 + cap),
                       n["plus"])
            self.reach(("plus", n["plus"], s.row + 1), cut)

    def cut(self, via, cx, cy, net):
        size = cut_rules(self.kit, via)[0]
        x, y = near_grid(self.kit, cx - size / 2), near_grid(self.kit, cy - size / 2)
        b = Box(x, y, x + size, y + size)
        self.canvas.box(via, b, net)
        return b

    def reach(self, key, cut):
        span = self.ends.setdefault(key, [cut.x0, cut.x1])
        span[0], span[1] = min(span[0], cut.x0), max(span[1], cut.x1)

    def trunks(self, right):
        """Trunks right of the array, Metal5 for the bottom plates' nets, then TopMetal2 for the
        top plates'; a net on plates of both kinds (a dummy's rail) is joined below the array."""
        k, canvas, desc = self.kit, self.canvas, self.desc
        chans = {t: {} for t in PATHS}
        for c, nets in enumerate(self.chan):
            for t in PATHS:
                for n in nets[t]:
                    chans[t].setdefault(n, []).append(c)
        both = sorted(set(chans["minus"]) & set(chans["plus"]))
        if len(both) > 1:
            raise RoutingError("routing: %s each reach top and bottom plates; the array joins one such net"
                               % ", ".join(both))
        trunk = {}
        for t in PATHS:
            port_first = [n for n in desc.ports if n in chans[t]]
            trunk[t] = port_first + sorted(n for n in chans[t] if n not in port_first and len(chans[t][n]) > 1)
            if t == "plus":
                for n in both:
                    if n not in trunk[t]:
                        trunk[t].insert(0, n)
                trunk[t].sort(key=lambda n: n not in both)
            else:
                for n in both:
                    if n not in trunk[t]:
                        trunk[t].append(n)
                trunk[t].sort(key=lambda n: n in both)
        labelled = set()
        self.trunk_box = {}

        w5, w2 = self.width("Metal5"), self.width("TopMetal2")
        x = on_grid(k, right + metal.space_um(k, "Metal5", self.plate.bbox.narrow, self.plate.bbox.h))
        xs = {}
        for n in trunk["minus"]:
            xs[("minus", n)] = near_grid(k, x + w5 / 2)
            x = xs[("minus", n)] + w5 / 2 + k.rule("Mn_b")
        x = max(x, right) + k.rule("TM2_b")
        for n in trunk["plus"]:
            xs[("plus", n)] = near_grid(k, x + w2 / 2)
            x = xs[("plus", n)] + w2 / 2 + k.rule("TM2_b")

        # the tracks, each out to its trunk
        spans = {key: [] for key in xs}
        for (t, n, c), (x0, x1) in self.ends.items():
            layer = PATHS[t][2]
            via = PATHS[t][3]
            size, _, below, above = cut_rules(k, via)
            ty = self.track_y[c][(t, n)]
            if (t, n) in xs:
                cut = self.cut(via, xs[(t, n)], ty, n)
                spans[(t, n)].append(cut)
                x1 = max(x1, cut.x1)
            w = self.track_w[t]
            canvas.box(layer, Box(x0 - below, ty - w / 2, x1 + below, ty + w / 2), n)

        # the net of both plates: a Metal5 bar from its trunk under the array to its TopMetal2
        # trunk, lifted there through TopVia1 and TopVia2
        jy = None
        if both:
            n = both[0]
            tv1, _, enc5, enc1 = cut_rules(k, "TopVia1")
            pad1 = even_grid(k, max(k.rule("TM1_a"), tv1 + 2 * enc1, k.rule("TV2_a") + 2 * k.rule("TV2_c")))
            jy = -on_grid(k, k.rule("TM1_b") + pad1 / 2)
            xm, xp = xs[("minus", n)], xs[("plus", n)]
            canvas.box("Metal5", Box(xm - w5 / 2, jy - w5 / 2, xp + tv1 / 2 + enc5, jy + w5 / 2), n)
            spans[("minus", n)].append(Box(xm - w5 / 2, jy - w5 / 2, xm + w5 / 2, jy + w5 / 2))
            c1 = self.cut("TopVia1", xp, jy, n)
            canvas.box("TopMetal1", Box(xp - pad1 / 2, jy - pad1 / 2, xp + pad1 / 2, jy + pad1 / 2), n)
            c2 = self.cut("TopVia2", xp, jy, n)
            spans[("plus", n)].append(c2.union(c1))
            canvas.box("Metal5", Box(c1.x0 - enc5, c1.y0 - enc5, c1.x1 + enc5, c1.y1 + enc5), n)

        for (t, n), cuts in spans.items():
            if not cuts:
                raise RoutingError("ports: %s reaches no channel" % n)
            layer = PATHS[t][4]
            cap = cut_rules(k, PATHS[t][3])[3]
            w = w5 if t == "minus" else w2
            lo = min(c.y0 for c in cuts) - cap
            hi = max(c.y1 for c in cuts) + cap
            least = k.rule("Mn_d") / w if layer == "Metal5" else w
            if hi - lo < least:
                hi = on_grid(k, lo + least)
            tb = Box(xs[(t, n)] - w / 2, lo, xs[(t, n)] + w / 2, hi)
            canvas.box(layer, tb, n)
            self.trunk_box.setdefault(n, []).append((layer, tb))
            if n in desc.ports and n not in labelled and (t == "plus" or n not in both):
                canvas.box(layer, tb, purpose="pin")
                canvas.text(layer, n, xs[(t, n)], near_grid(k, (lo + hi) / 2))
                labelled.add(n)
        missing = [n for n in desc.ports if n not in labelled]
        if missing:
            raise RoutingError("ports: %s is on no plate" % ", ".join(missing))
