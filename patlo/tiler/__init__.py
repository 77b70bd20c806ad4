from collections import Counter

from .. import kit as kitmod
from .. import metal
from .. import patterns
from ..placement import validate, DescriptionError
from ..primitives import MAX_SLOTS
from . import rings, units as unitmod
from .draw import Box, Canvas, on_grid, near_grid, even_grid
from .routing import Channels, Cuts, RoutingError, check_space, enclosure

__all__ = ["Tiler", "Placed", "RoutingError", "Box"]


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


def slot_nets(desc):
    """Terminal -> net of the unit in each slot; a resistor string's inner nodes alternate
    between the units' top and bottom heads, and a dummy has every terminal on its rail."""
    out = {}
    for d in desc.devices:
        placed = desc.units(d.name)
        if d.kind in kitmod.RESISTORS:
            nodes = desc.series_nodes(d.name)
            for i, s in enumerate(placed):
                a, b = nodes[i], nodes[i + 1]
                out[(s.row, s.col)] = {"bot": a, "top": b} if i % 2 == 0 else {"bot": b, "top": a}
        else:
            for s in placed:
                out[(s.row, s.col)] = {t: n for t, n in d.nets.items() if t != "b"}
    for s in desc.slots:
        if s.dummy:
            d = desc.device(s.device)
            names = ("bot", "top") if d.kind in kitmod.RESISTORS else ("d", "g", "s")
            out[(s.row, s.col)] = {t: s.rail for t in names}
    return out


class Tiler:
    """Placement description -> klayout.db cell. Units are the kit's SG13_dev PCells on a grid;
    each terminal leaves its unit on a Metal1 stub to its net's Metal2 track in the channel
    between rows, ports and nets of several channels get a Metal3 trunk right of the ring, and
    each port is labelled on its trunk. Every size is a rule value of the kit's rule file, read
    by name, or a width from metal.py."""

    def __init__(self, kit=None):
        self.kit = kit or kitmod.Kit()

    def place(self, desc):
        validate(desc)
        k = self.kit
        k.library
        for s in desc.slots:
            if s.orient != "R0":
                raise DescriptionError("slots: the tiler draws orient R0 only, not %s" % s.orient)
        if desc.children:
            raise DescriptionError("children: the tiler draws one primitive, not a tree")
        if not desc.slots:
            raise DescriptionError("slots: nothing to place")
        if len(desc.slots) > MAX_SLOTS:
            raise DescriptionError("slots: %d, over the %d the tiler places" % (len(desc.slots), MAX_SLOTS))
        for d in desc.devices:
            unitmod.check_size(k, d)
        rings.check(k, desc)
        canvas = Canvas(k, desc.name)

        # units and the grid pitch: the widest unit plus its space rule
        units = {d.name: unitmod.build(canvas, d) for d in desc.devices}
        pitch_x = on_grid(k, max(u.bbox.w + u.gap for u in units.values()))
        unit_h = max(u.bbox.h for u in units.values())
        nrows = desc.rows()
        nets_at = slot_nets(desc)

        # current of each stub: MOS units of a net share its current, every unit of a
        # resistor string carries all of it
        current = {n.name: n.current_ma for n in desc.nets}
        sharing = Counter()
        for s in desc.slots:
            d = desc.device(s.device)
            if not s.dummy and d.kind in kitmod.MOS:
                for t in units[d.name].pins:
                    sharing[nets_at[(s.row, s.col)][t]] += 1

        def stub_ma(net, kind):
            i = current.get(net, 0.0)
            return i / sharing[net] if kind in kitmod.MOS and sharing[net] else i

        # a stub is as wide as its current needs, not as its pin: the full width of a wide
        # resistor head, stacked over a channel, would be a wide line under the wide-space rules
        def stub_width(net, kind):
            return even_grid(k, metal.width_um(k, "Metal1", stub_ma(net, kind)))

        def wire(layer, net):
            return even_grid(k, max(k.rule("Mn_a"), metal.width_um(k, layer, current.get(net, 0.0))))

        # channels: which nets each reaches and from which side
        chan = Channels(k, nrows)
        for s in desc.slots:
            d = desc.device(s.device)
            for t, (box, side) in units[d.name].pins.items():
                net = nets_at[(s.row, s.col)][t]
                if side == "top":
                    chan.enter(s.row + 1, net, "below", stub_width(net, d.kind))
                else:
                    chan.enter(s.row, net, "above", stub_width(net, d.kind))
        chan.assign()

        # track widths and the Via1 cuts at each stub's end
        width2 = {n: wire("Metal2", n) for c in chan.nets for n in c}
        side1, cap1 = enclosure(k, "Via1", "Metal1")
        stub_cuts = {}
        for s in desc.slots:
            d = desc.device(s.device)
            for t in units[d.name].pins:
                net = nets_at[(s.row, s.col)][t]
                key = (net, d.kind)
                if key not in stub_cuts:
                    n = metal.via_count(k, "Via1", stub_ma(net, d.kind))
                    stub_cuts[key] = Cuts(k, "Via1", n, width2[net])
        pad_h = {}
        for (net, _), cuts in stub_cuts.items():
            pad_h[net] = max(pad_h.get(net, 0.0), cuts.h + 2 * cap1)

        # rows and channels, upwards from channel 0
        row_y = []
        y = 0.0
        for c in range(nrows + 1):
            y = chan.stack(c, y, lambda n: max(width2[n], pad_h[n]), lambda n: width2[n])
            if c < nrows:
                row_y.append(y)
                y = on_grid(k, y + unit_h)

        # units and their stubs
        centres = {}
        letters = {d.name: chr(ord("A") + i) for i, d in enumerate(desc.devices)}
        stubs = {}
        actives = []
        for s in desc.slots:
            d = desc.device(s.device)
            u = units[d.name]
            ox = on_grid(k, s.col * pitch_x - u.bbox.x0)
            oy = on_grid(k, row_y[s.row] - u.bbox.y0)
            nets = nets_at[(s.row, s.col)]
            pins = unitmod.draw(canvas, u, ox, oy, nets)
            if u.active:
                actives.append(u.active.moved(ox, oy))
            if not s.dummy:
                centres.setdefault(letters[d.name], []).append((ox + u.bbox.cx, oy + u.bbox.cy))
            for t, (box, side) in pins.items():
                c = s.row + 1 if side == "top" else s.row
                stubs.setdefault((c, nets[t]), []).append((box, side, d.kind))
        cut_space = k.rule("V1_b")
        ends = {}
        for (c, net), group in stubs.items():
            ty = chan.y[c][net]
            last = None
            for box, side, kind in sorted(group, key=lambda g: g[0].cx):
                cuts = stub_cuts[(net, kind)]
                cut = cuts.outline(k, near_grid(k, box.cx), ty)
                pad = Box(cut.x0 - side1, cut.y0 - cap1, cut.x1 + side1, cut.y1 + cap1)
                # cuts of one net closer than their space rule (a dummy's or a diode's gate
                # and drain at the least gate length): the pads are joined in Metal1 instead
                if last and cut.x0 < last[0].x1 + cut_space - 1e-6:
                    pad = pad.union(last[1])
                else:
                    cuts.place(canvas, near_grid(k, box.cx), ty, net)
                    span = ends.setdefault((c, net), [cut.x0, cut.x1])
                    span[0], span[1] = min(span[0], cut.x0), max(span[1], cut.x1)
                    last = (cut, pad)
                ws = stub_width(net, kind)
                x0 = near_grid(k, box.cx - ws / 2)
                if side == "top":
                    stub = Box(x0, box.y0, x0 + ws, pad.y1)
                else:
                    stub = Box(x0, pad.y0, x0 + ws, box.y1)
                canvas.box("Metal1", stub, net)
                canvas.box("Metal1", pad, net)
        unitmod.covers(canvas)

        # the ring round units and channels
        b = canvas.top.dbbox()
        inner = Box(b.left, b.bottom, b.right, b.top)
        ring_out = inner
        ring_boxes = []
        for r in desc.rings:
            # rounded outwards, so no side comes nearer the units than r.spacing
            ring_in = Box(-on_grid(k, r.spacing - inner.x0), -on_grid(k, r.spacing - inner.y0),
                          on_grid(k, inner.x1 + r.spacing), on_grid(k, inner.y1 + r.spacing))
            rings.check_latchup(k, r, ring_in, actives)
            outer = rings.draw(canvas, r, ring_in)
            ring_boxes.append((r, outer))
            ring_out = ring_out.union(outer)

        # trunks right of everything: ports, then nets in more than one channel
        many = sorted(n for c in chan.nets for n in c if len(chan.channels_of(n)) > 1)
        trunk_nets = list(desc.ports) + [n for n in dict.fromkeys(many) if n not in desc.ports]
        for n in trunk_nets:
            width2.setdefault(n, wire("Metal2", n))
        trunk_cuts = {n: Cuts(k, "Via2", metal.via_count(k, "Via2", current.get(n, 0.0)), width2[n])
                      for n in trunk_nets}
        side3, cap3 = enclosure(k, "Via2", "Metal3")
        width3 = {n: max(wire("Metal3", n), even_grid(k, trunk_cuts[n].w + 2 * side3))
                  for n in trunk_nets}
        space3 = metal.space_um(k, "Metal3", max(width3.values(), default=0.0))
        x = on_grid(k, ring_out.x1 + k.rule("M1_b") + k.rule("Mn_b"))
        trunk_x = {}
        for n in trunk_nets:
            trunk_x[n] = near_grid(k, x + width3[n] / 2)
            x = trunk_x[n] + width3[n] / 2 + space3

        # tracks, each reaching its trunk and dropping onto the ring where it carries its net
        cap2 = enclosure(k, "Via1", "Metal2")[1]
        cap2t = enclosure(k, "Via2", "Metal2")[1]
        reach = {n: [] for n in trunk_nets}
        for c in range(nrows + 1):
            for n, ty in chan.y[c].items():
                x0, x1 = ends[(c, n)]
                x0, x1 = x0 - cap2, x1 + cap2
                if n in trunk_x:
                    cut = trunk_cuts[n].place(canvas, trunk_x[n], ty, n)
                    x1 = cut.x1 + cap2t
                    reach[n].append(cut)
                for r, rb in ring_boxes:
                    if r.net == n:
                        xr = near_grid(k, rb.x1 - r.width / 2)
                        Cuts(k, "Via1", 1, width2[n]).place(canvas, xr, ty, n)
                        x1 = max(x1, xr + k.rule("V1_a") / 2 + cap2)
                least = k.rule("Mn_d") / width2[n]
                if x1 - x0 < least:
                    x1 = on_grid(k, x0 + least)
                canvas.box("Metal2", Box(x0, ty - width2[n] / 2, x1, ty + width2[n] / 2), n)

        # a ring net that no channel carries: a strap from the ring's right side to its trunk,
        # across the middle of a row, where no track runs
        for r, rb in ring_boxes:
            if not chan.channels_of(r.net):
                row = nrows // 2
                ty = near_grid(k, row_y[row] + unit_h / 2)
                xr = near_grid(k, rb.x1 - r.width / 2)
                ws = width2[r.net]
                Cuts(k, "Via1", 1, ws).place(canvas, xr, ty, r.net)
                cut = trunk_cuts[r.net].place(canvas, trunk_x[r.net], ty, r.net)
                reach[r.net].append(cut)
                canvas.box("Metal2", Box(xr - k.rule("V1_a") / 2 - cap2, ty - ws / 2,
                                         cut.x1 + cap2t, ty + ws / 2), r.net)

        # trunks and port labels
        for n in trunk_nets:
            if not reach[n]:
                raise RoutingError("ports: %s reaches no channel" % n)
            lo = min(c.y0 for c in reach[n]) - cap3
            hi = max(c.y1 for c in reach[n]) + cap3
            least = max(k.rule("Mn_d") / width3[n], 2 * (k.rule("Vn_a") + 2 * cap3))
            if hi - lo < least:
                hi = on_grid(k, lo + least)
            tb = Box(trunk_x[n] - width3[n] / 2, lo, trunk_x[n] + width3[n] / 2, hi)
            canvas.box("Metal3", tb, n)
            if n in desc.ports:
                canvas.box("Metal3", tb, purpose="pin")
                canvas.text("Metal3", n, trunk_x[n], near_grid(k, (lo + hi) / 2))

        check_space(canvas)
        return Placed(canvas.layout, canvas.top, desc, centres)
