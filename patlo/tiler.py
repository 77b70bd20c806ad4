"""Tiler: placement description -> klayout.db cell.

Units are the kit's SG13_dev PCells, given string parameters. Slots sit on a grid whose pitch is
the unit's drawn outline plus the largest same-layer space rule of the layers it draws. Between
rows run routing channels: each terminal leaves its unit on a Metal1 stub to its net's Metal2
track in the channel (Via1); nets that are ports, or that use more than one channel, get a
Metal3 trunk right of the ring (Via2), and each port is labelled on its trunk. A ring of
diffusion, contacts and Metal1 closes round every unit and channel; the ring net's Metal2
tracks drop onto it with Via1. Every size is a rule value of the kit's rule file, read by name,
or a width from metal.py.
"""
import math

from . import kit as kitmod
from . import metal
from . import netlist as netmod
from . import patterns
from .placement import validate, DescriptionError

# Same-layer space rule of each layer a unit may draw (rule names of the kit's rule file).
# Thick oxide and n-well are not here: one cover of each is drawn over the whole array, so the
# units' own shapes merge (TGO.e and NW.b would otherwise ask 0.86 and 0.62 um between units).
SPACE_RULE = {"Activ": "Act_b", "GatPoly": "Gat_b", "Metal1": "M1_b",
              "EXTBlock": "EXTB_b", "SalBlock": "Sal_b", "pSD": "pSD_b", "Cont": "Cnt_b"}
COVER_LAYERS = ("ThickGateOx", "NWell")


class RoutingError(DescriptionError):
    pass


def _g(kit, x):
    """Round up to the kit's grid."""
    grid = kit.rule("grid")
    return math.ceil(round(x / grid, 6)) * grid


def ring_defaults(kit, kind):
    """Least ring spacing and diffusion width the rules allow.
    width: one contact with its diffusion enclosure each side (Cnt_a + 2 Cnt_c), at least Act_a.
    spacing, from the units' drawn outline to the ring's diffusion: thick-oxide space to
    diffusion (TGO_b), diffusion space (Act_b), Metal1 space (M1_b), and the ring's implant
    (pSD_c1 beyond its diffusion) kept pSD_b from a unit's pSD and EXTB_c from its EXTBlock."""
    width = max(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), kit.rule("Act_a"))
    spacing = max(kit.rule("TGO_b"), kit.rule("Act_b"), kit.rule("M1_b"),
                  kit.rule("pSD_b") + kit.rule("pSD_c1"), kit.rule("EXTB_c") + kit.rule("pSD_c1"))
    return _g(kit, spacing), _g(kit, width)


def _si_um(text):
    """'4u' -> 4.0, '600n' -> 0.6 (um); None where the string is no size."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    t = str(text).strip()
    try:
        if t and t[-1] in scale:
            return float(t[:-1]) * scale[t[-1]]
        return float(t) * 1e6
    except ValueError:
        return None


class Box:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def grow(self, d):
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def union(self, o):
        return Box(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0


class Placed:
    """A tiled cell: the layout, its top cell, and figures of the placement."""

    def __init__(self, layout, cell, desc, unit_centres):
        self.layout, self.cell, self.description = layout, cell, desc
        self.unit_centres = unit_centres

    @property
    def bbox(self):
        b = self.cell.dbbox()
        return Box(b.left, b.bottom, b.right, b.top)

    @property
    def area_um2(self):
        b = self.bbox
        return b.w * b.h

    def centroid_error_um(self):
        return patterns.centroid_error(self.unit_centres)

    def write(self, path):
        self.layout.write(path)


class Tiler:
    def __init__(self, kit=None):
        self.kit = kit or kitmod.Kit()

    def netlist(self, desc, header=None):
        return netmod.netlist(desc, header)

    # -- helpers --------------------------------------------------------------
    def _L(self, name, purpose="drawing"):
        return self.layout.layer(*self.kit.layer(name, purpose))

    def _box(self, layer, b, purpose="drawing"):
        import klayout.db as db
        self.top.shapes(self._L(layer, purpose)).insert(db.DBox(b.x0, b.y0, b.x1, b.y1))

    def _unit(self, dev):
        key = (dev.kind, tuple(sorted(dev.params.items())))
        if key not in self._units:
            if dev.kind in kitmod.CAPACITORS:
                raise DescriptionError("devices: the tiler does not draw %s units yet" % dev.kind)
            self._check_size(dev)
            cell = self.layout.create_cell(self.kit.pcell(dev.kind), "SG13_dev", dict(dev.params))
            if cell is None:
                raise DescriptionError("devices: the kit's PCell for %s did not build" % dev.kind)
            b = cell.dbbox()
            bbox = Box(b.left, b.bottom, b.right, b.top)
            pins = self._pins(dev, cell)
            gap = 0.0
            for li in self.layout.layer_indexes():
                info = self.layout.get_info(li)
                if cell.shapes(li).is_empty():
                    continue
                for name, rule in SPACE_RULE.items():
                    if (info.layer, info.datatype) == self.kit.layer(name):
                        gap = max(gap, self.kit.rule(rule))
            self._units[key] = (cell, bbox, pins, _g(self.kit, gap))
        return self._units[key]

    def _check_size(self, dev):
        """Refuse sizes the PCell draws broken (signoff help drawn, traps): a width or length
        under the PCell's own Wmin or Lmin, or off the kit's grid."""
        decl = self.kit.library.layout().pcell_declaration(self.kit.pcell(dev.kind))
        defaults = {p.name: p.default for p in decl.get_parameters()}
        grid = self.kit.rule("grid")
        for key, least in (("w", "Wmin"), ("l", "Lmin")):
            if key not in dev.params:
                continue
            v = _si_um(dev.params[key])
            lo = _si_um(defaults.get(least, "0"))
            if v is None or lo is None:
                raise DescriptionError("devices: %s.%s = '%s' is not a size" % (dev.name, key, dev.params[key]))
            if v < lo - 1e-9:
                raise DescriptionError("devices: %s.%s = %gu is under the PCell's %s of %gu"
                                       % (dev.name, key, v, least, lo))
            if abs(v / grid - round(v / grid)) > 1e-6:
                raise DescriptionError("devices: %s.%s = %gu is off the %g um grid" % (dev.name, key, v, grid))

    def _pins(self, dev, cell):
        """Terminal -> (Metal1 box in unit coordinates, exit side) of one unit."""
        m1 = self.layout.layer(*self.kit.layer("Metal1"))
        boxes = sorted((Box(s.dbbox().left, s.dbbox().bottom, s.dbbox().right, s.dbbox().top)
                        for s in cell.shapes(m1).each()), key=lambda b: (b.x0, b.y0))
        if dev.kind in kitmod.MOS:
            if dev.params.get("ng", "1") != "1" or len(boxes) != 2:
                raise DescriptionError("devices: %s units are drawn with ng = 1 only" % dev.name)
            return {"s": (boxes[0], "bottom"), "d": (boxes[1], "top"), "g": (None, "top")}
        if dev.kind in kitmod.RESISTORS:
            if len(boxes) != 2:
                raise DescriptionError("devices: %s unit has %d contacts" % (dev.name, len(boxes)))
            lo, hi = sorted(boxes, key=lambda b: b.y0)
            return {"bot": (lo, "bottom"), "top": (hi, "top")}
        raise DescriptionError("devices: no pins known for %s" % dev.kind)

    def _gate_pad(self, ox, oy, cell):
        """Poly extension, contact and Metal1 pad above a MOS unit's gate (Cnt_e from diffusion,
        Cnt_d poly enclosure, M1_c1 Metal1 enclosure)."""
        k = self.kit
        poly = self.layout.layer(*k.layer("GatPoly"))
        act = self.layout.layer(*k.layer("Activ"))
        g = max((s.dbbox() for s in cell.shapes(poly).each()), key=lambda b: b.height())
        a = max((s.dbbox() for s in cell.shapes(act).each()), key=lambda b: b.width() * b.height())
        c = k.rule("Cnt_a")
        cx = ox + (g.left + g.right) / 2
        cy0 = oy + a.top + k.rule("Cnt_e")
        cont = Box(cx - c / 2, cy0, cx + c / 2, cy0 + c)
        self._box("GatPoly", Box(ox + g.left, oy + a.top, ox + g.right, cont.y1 + k.rule("Cnt_d")))
        self._box("Cont", cont)
        pad = cont.grow(k.rule("M1_c1"))
        self._box("Metal1", pad)
        return pad

    # -- placement ------------------------------------------------------------
    def place(self, desc):
        import klayout.db as db
        validate(desc)
        k = self.kit
        k.library
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(desc.name)
        self._units = {}
        for s in desc.slots:
            if s.orient != "R0":
                raise DescriptionError("slots: the tiler draws orient R0 only, not %s" % s.orient)
        # grid pitch: the widest unit plus its space rule
        units = {d.name: self._unit(d) for d in desc.devices}
        uw = max(u[1].w + u[3] for u in units.values())
        uh = max(u[1].h for u in units.values())
        nrows, ncols = desc.rows(), desc.cols()
        # terminal nets of every slot
        slot_nets = {}
        for d in desc.devices:
            us = desc.units(d.name)
            if d.kind in kitmod.RESISTORS:
                nodes = netmod.series_nodes(desc, d)
                for i, s in enumerate(us):
                    a, b = nodes[i], nodes[i + 1]
                    slot_nets[(s.row, s.col)] = {"bot": a, "top": b} if i % 2 == 0 else {"bot": b, "top": a}
            else:
                for s in us:
                    slot_nets[(s.row, s.col)] = dict(d.nets)
        for s in desc.slots:
            if s.dummy:
                d = desc.device(s.device)
                names = ("bot", "top") if d.kind in kitmod.RESISTORS else d.nets.keys()
                slot_nets[(s.row, s.col)] = {t: s.rail for t in names}
        # which nets enter each channel, from below (a row's top exits) or above
        chan = [dict() for _ in range(nrows + 1)]
        for s in desc.slots:
            d = desc.device(s.device)
            pins = units[d.name][2]
            for t, (box, side) in pins.items():
                net = slot_nets[(s.row, s.col)][t]
                c, frm = (s.row + 1, "below") if side == "top" else (s.row, "above")
                chan[c].setdefault(net, set()).add(frm)
        # current per net, for widths
        cur = {n.name: n.current_ma for n in desc.nets}
        w2 = {n: metal.width_um(k, "Metal2", cur.get(n, 0.0)) for c in chan for n in c}
        v1 = k.rule("V1_a")
        pad1 = v1 + 2 * k.rule("V1_c1")
        m2sp = k.rule("Mn_b")
        m1sp = k.rule("M1_b")
        # track order in a channel: nets from below only, from both, from above only
        tracks = []
        for c in chan:
            order = sorted(c, key=lambda n: ({frozenset(["below"]): 0, frozenset(["below", "above"]): 1,
                                              frozenset(["above"]): 2}[frozenset(c[n])], n))
            if sum(1 for n in order if len(c[n]) == 2) > 1:
                raise RoutingError("routing: two nets enter one channel from both sides (%s)"
                                   % ", ".join(n for n in order if len(c[n]) == 2))
            tracks.append(order)
        # vertical layout: channel c, then row c, upwards
        chan_y = []          # centre y of each track, per channel
        row_y = []           # y of each row's unit origin
        y = 0.0
        for c in range(nrows + 1):
            y += m1sp + pad1 / 2
            ys = {}
            for n in tracks[c]:
                ys[n] = _g(k, y)
                y += max(w2[n], pad1) + max(m2sp, m1sp)
            chan_y.append(ys)
            y += pad1 / 2
            if c < nrows:
                row_y.append(_g(k, y))
                y += uh
        # units
        centres = {}
        m1stubs = []
        stub_x = {}
        for s in desc.slots:
            d = desc.device(s.device)
            cell, bbox, pins, gap = units[d.name]
            ox = _g(k, s.col * uw - bbox.x0)
            oy = _g(k, row_y[s.row] - bbox.y0)
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(ox, oy)))
            if not s.dummy:
                letter = chr(ord("A") + [x.name for x in desc.devices].index(d.name))
                centres.setdefault(letter, []).append((ox + (bbox.x0 + bbox.x1) / 2, oy + (bbox.y0 + bbox.y1) / 2))
            for t, (box, side) in pins.items():
                net = slot_nets[(s.row, s.col)][t]
                if box is None:
                    box = self._gate_pad(ox, oy, cell)
                else:
                    box = Box(ox + box.x0, oy + box.y0, ox + box.x1, oy + box.y1)
                c = s.row + 1 if side == "top" else s.row
                ty = chan_y[c][net]
                wstub = max(box.w, metal.width_um(k, "Metal1", cur.get(net, 0.0)))
                cx = (box.x0 + box.x1) / 2
                nv = metal.via_count(k, "Via1", cur.get(net, 0.0))
                if side == "top":
                    stub = Box(cx - wstub / 2, box.y0, cx + wstub / 2, ty + pad1 / 2)
                else:
                    stub = Box(cx - wstub / 2, ty - pad1 / 2, cx + wstub / 2, box.y1)
                self._box("Metal1", stub)
                self._via_row("Via1", cx, ty, nv, "Metal1")
                m1stubs.append((net, stub))
                stub_x.setdefault((c, net), []).append(cx)
        # keep stubs of different nets apart
        # (a sweep along x: only stubs whose x spans come within M1_b are compared)
        m1stubs.sort(key=lambda s: s[1].x0)
        for i, (na, a) in enumerate(m1stubs):
            for nb, b in m1stubs[i + 1:]:
                if b.x0 >= a.x1 + m1sp:
                    break
                if na != nb and a.y0 < b.y1 + m1sp and b.y0 < a.y1 + m1sp:
                    raise RoutingError("routing: Metal1 stubs of %s and %s meet" % (na, nb))
        self._covers()
        b = self.top.dbbox()
        inner = Box(b.left, b.bottom, b.right, b.top)
        for c in range(nrows + 1):
            for n, ty in chan_y[c].items():
                inner = inner.union(Box(inner.x0, ty - pad1 / 2, inner.x1, ty + pad1 / 2))
        # nets that need a trunk: ports, and nets in more than one channel
        nchan = {}
        for c in range(nrows + 1):
            for n in chan_y[c]:
                nchan[n] = nchan.get(n, 0) + 1
        trunk_nets = [p for p in desc.ports] + sorted(n for n in nchan if nchan[n] > 1 and n not in desc.ports)
        # ring
        ring_out = inner
        ring_boxes = []
        for r in desc.rings:
            # rounded outwards, so no side comes nearer the units than r.spacing
            ring_in = Box(-_g(k, r.spacing - inner.x0), -_g(k, r.spacing - inner.y0),
                          _g(k, inner.x1 + r.spacing), _g(k, inner.y1 + r.spacing))
            ring_boxes.append((r, self._ring(r, ring_in)))
            ring_out = ring_out.union(ring_in.grow(r.width))
        # trunks right of everything
        w3 = {n: metal.width_um(k, "Metal3", cur.get(n, 0.0)) for n in trunk_nets}
        pad2 = k.rule("Vn_a") + 2 * k.rule("Vn_c1")
        x = ring_out.x1 + max(m2sp, k.rule("M1_b")) + k.rule("Mn_b")
        trunk_x = {}
        for n in trunk_nets:
            trunk_x[n] = _g(k, x + max(w3[n], pad2) / 2)
            x = trunk_x[n] + max(w3[n], pad2) / 2 + k.rule("Mn_b")
        # tracks
        for c in range(nrows + 1):
            for n, ty in chan_y[c].items():
                xs = stub_x[(c, n)]
                x0 = min(xs) - pad1 / 2
                x1 = max(xs) + pad1 / 2
                if n in trunk_x:
                    x1 = trunk_x[n] + pad2 / 2
                self._box("Metal2", Box(x0, ty - w2[n] / 2, x1, ty + w2[n] / 2))
                if n in trunk_x:
                    self._via_row("Via2", trunk_x[n], ty, metal.via_count(k, "Via2", cur.get(n, 0.0)), "Metal2")
                for r, rb in ring_boxes:
                    if r.net == n:
                        xr = (rb.x1 - r.width / 2)
                        self._via_row("Via1", xr, ty, 1, "Metal1")
        # ring net without a track: a strap from the ring's right side to its trunk
        for r, rb in ring_boxes:
            if not any(r.net in cy for cy in chan_y):
                ty = _g(k, (rb.y0 + rb.y1) / 2)
                xr = rb.x1 - r.width / 2
                ws = metal.width_um(k, "Metal2", cur.get(r.net, 0.0))
                self._box("Metal2", Box(xr - pad1 / 2, ty - ws / 2, trunk_x[r.net] + pad2 / 2, ty + ws / 2))
                self._via_row("Via1", xr, ty, 1, "Metal1")
                self._via_row("Via2", trunk_x[r.net], ty, 1, "Metal2")
        # trunks and port labels
        for n in trunk_nets:
            ys = [cy[n] for cy in chan_y if n in cy]
            for r, rb in ring_boxes:
                if r.net == n and not ys:
                    ys = [_g(k, (rb.y0 + rb.y1) / 2)]
            if not ys:
                raise RoutingError("ports: %s reaches no channel" % n)
            lo, hi = min(ys) - pad2 / 2, max(ys) + pad2 / 2
            if hi - lo < 2 * pad2:
                hi = lo + 2 * pad2
            tb = Box(trunk_x[n] - max(w3[n], pad2) / 2, lo, trunk_x[n] + max(w3[n], pad2) / 2, hi)
            self._box("Metal3", tb)
            if n in desc.ports:
                self._box("Metal3", tb, "pin")
                t = db.DText(n, db.DTrans(trunk_x[n], (lo + hi) / 2))
                self.top.shapes(self._L("Metal3", "text")).insert(t)
        return Placed(self.layout, self.top, desc, centres)

    def _covers(self):
        """One box of each cover layer over all unit shapes of that layer, so units merge."""
        for name in COVER_LAYERS:
            li = self.layout.layer(*self.kit.layer(name))
            b = self.top.dbbox_per_layer(li)
            if not b.empty():
                self._box(name, Box(b.left, b.bottom, b.right, b.top))

    def _via_row(self, via, cx, cy, n, lower):
        """n cuts in a row along x centred on (cx, cy), with their lower metal's pad (Via1 on
        Metal1: V1_c1 endcap enclosure; Via2 on Metal2: Vn_c1)."""
        k = self.kit
        a = k.rule("V1_a" if via == "Via1" else "Vn_a")
        sp = k.rule("V1_b" if via == "Via1" else "Vn_b")
        enc = k.rule("V1_c1" if via == "Via1" else "Vn_c1")
        wtot = n * a + (n - 1) * sp
        x0 = _g(k, cx - wtot / 2)
        for i in range(n):
            xa = x0 + i * (a + sp)
            self._box(via, Box(xa, cy - a / 2, xa + a, cy + a / 2))
        self._box(lower, Box(x0 - enc, cy - a / 2 - enc, x0 + wtot + enc, cy + a / 2 + enc))
        upper = "Metal2" if via == "Via1" else "Metal3"
        self._box(upper, Box(x0 - enc, cy - a / 2 - enc, x0 + wtot + enc, cy + a / 2 + enc))

    def _ring(self, r, inner):
        """Closed tap ring: diffusion annulus of width r.width outside `inner`, its implant
        (pSD for ptap with pSD_c1 enclosure; NWell for ntap with NW_e enclosure), contacts at
        Cnt_a + Cnt_b pitch Cnt_c inside the diffusion on all four sides, Metal1 over it all."""
        k = self.kit
        w = r.width
        outer = inner.grow(w)
        sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                 Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
        for s in sides:
            self._box("Activ", s)
            self._box("Metal1", s)
        if r.kind == "ptap":
            e = k.rule("pSD_c1")
            for s in sides:
                self._box("pSD", s.grow(e))
        else:
            e = k.rule("NW_e")
            self._box("NWell", outer.grow(e))
        c, sp, enc = k.rule("Cnt_a"), k.rule("Cnt_b"), k.rule("Cnt_c")
        pitch = c + sp
        for s in sides:
            horiz = s.w >= s.h
            # a side's contacts keep Cnt_b from the corner contacts of the top and bottom sides
            lo = s.x0 + enc if horiz else s.y0 + sp
            hi = s.x1 - enc if horiz else s.y1 - sp
            length = hi - lo
            n = max(1, int((length + sp) // pitch + 1e-9))
            used = n * c + (n - 1) * sp
            start = lo + _g(k, (length - used) / 2)
            for i in range(n):
                a = start + i * pitch
                if horiz:
                    cy = (s.y0 + s.y1) / 2
                    self._box("Cont", Box(a, _g(k, cy - c / 2), a + c, _g(k, cy - c / 2) + c))
                else:
                    cx = (s.x0 + s.x1) / 2
                    self._box("Cont", Box(_g(k, cx - c / 2), a, _g(k, cx - c / 2) + c, a + c))
        return outer
