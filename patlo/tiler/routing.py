import math
from collections import Counter, defaultdict

from .. import kit as kitmod
from .. import metal
from ..placement import DescriptionError
from .draw import Box, EPS, on_grid, near_grid, even_grid

# rule names of each cut layer: size, space, space in a large array, what counts as large
CUT_RULES = {"Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr"), "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr")}
# enclosure of a cut by the metal below and above it: (sides, endcaps)
# The rule file gives no endcap for the metal above a cut, so the one below's is used for it.
ENCLOSURE = {("Via1", "Metal1"): ("V1_c", "V1_c1"), ("Via1", "Metal2"): ("Mn_c", "V1_c1"),
             ("Via2", "Metal2"): ("Vn_c", "Vn_c1"), ("Via2", "Metal3"): ("Mn_c", "Vn_c1")}
CUT_SPACE = {"Via1": "V1_b", "Via2": "Vn_b", "Via3": "Vn_b", "Via4": "Vn_b", "TopVia1": "TV1_b",
             "TopVia2": "TV2_b"}
SIDES = ("below", "above")


class RoutingError(DescriptionError):
    pass


class Cuts:
    """An array of cuts, nx along x by ny along y, as it fits across a wire `room` um wide
    that runs along x."""

    def __init__(self, kit, via, n, room):
        size, space, big_space, big = (kit.rule(r) for r in CUT_RULES[via])
        self.via, self.size = via, size
        side = kit.rule(ENCLOSURE[(via, "Metal2")][0])
        self.space = space
        ny = max(1, int((room - 2 * side + space) / (size + space) + EPS))
        nx = max(1, math.ceil(n / ny))
        ny = min(ny, n)
        if nx > big and ny > big:
            self.space = big_space
            ny = max(1, int((room - 2 * side + big_space) / (size + big_space) + EPS))
            nx = max(1, math.ceil(n / ny))
        self.nx, self.ny = nx, ny

    @property
    def w(self):
        return self.nx * self.size + (self.nx - 1) * self.space

    @property
    def h(self):
        return self.ny * self.size + (self.ny - 1) * self.space

    def outline(self, kit, cx, cy):
        x0 = near_grid(kit, cx - self.w / 2)
        y0 = near_grid(kit, cy - self.h / 2)
        return Box(x0, y0, x0 + self.w, y0 + self.h)

    def place(self, canvas, cx, cy, net):
        """Draw the cuts centred on (cx, cy); returns their outline."""
        o = self.outline(canvas.kit, cx, cy)
        pitch = self.size + self.space
        for i in range(self.nx):
            for j in range(self.ny):
                x, y = o.x0 + i * pitch, o.y0 + j * pitch
                canvas.box(self.via, Box(x, y, x + self.size, y + self.size), net)
        return o


def enclosure(kit, via, layer):
    side, cap = ENCLOSURE[(via, layer)]
    return kit.rule(side), kit.rule(cap)


class Channels:
    """The routing channels between rows: channel c lies under row c (channel 0 below the
    array, channel N above the top row). Each net that a channel's pins reach gets one Metal2
    track there. Tracks of nets that only the row below reaches lie lowest, then the one net
    that both rows reach, then the nets of the row above, so that stubs from below and above
    never cross. Within each group a net takes the lowest track row where its span clears
    the spans already there, left edge first."""

    def __init__(self, kit, nrows):
        self.kit = kit
        self.nets = [dict() for _ in range(nrows + 1)]
        self.widest_stub = [0.0] * (nrows + 1)
        self.spans = [dict() for _ in range(nrows + 1)]
        self.order = []
        self.y = []

    def enter(self, channel, net, side, stub_width):
        self.nets[channel].setdefault(net, set()).add(side)
        self.widest_stub[channel] = max(self.widest_stub[channel], stub_width)

    def assign(self):
        rank = {frozenset(["below"]): 0, frozenset(SIDES): 1, frozenset(["above"]): 2}
        for c, nets in enumerate(self.nets):
            order = sorted(nets, key=lambda n: (rank[frozenset(nets[n])], n))
            both = [n for n in order if len(nets[n]) == 2]
            if len(both) > 1:
                raise RoutingError("routing: two nets enter one channel from both sides (%s)"
                                   % ", ".join(both))
            self.order.append(order)

    def channels_of(self, net):
        return [c for c, nets in enumerate(self.nets) if net in nets]

    def rows(self, c, space):
        """Track rows of channel c, each a list of nets, lowest first."""
        rank = {frozenset(["below"]): 0, frozenset(SIDES): 1, frozenset(["above"]): 2}
        out = []
        for group in range(3):
            ends = []
            nets = [n for n in self.order[c] if rank[frozenset(self.nets[c][n])] == group]
            span = self.spans[c]
            for n in sorted(nets, key=lambda n: (span.get(n, (-math.inf, math.inf))[0], n)):
                x0, x1 = span.get(n, (-math.inf, math.inf))
                for i, end in enumerate(ends):
                    if end + space <= x0 + EPS:
                        ends[i] = x1
                        out[len(out) - len(ends) + i].append(n)
                        break
                else:
                    ends.append(x1)
                    out.append([n])
        return out

    def stack(self, c, y, height, width):
        """Centre y of each track of channel c, stacked upwards from y, where height(net) is
        the track's height with its via pads and width(net) the Metal2 line's width. Returns
        the channel's top."""
        kit = self.kit
        m1_space = metal.space_um(kit, "Metal1", self.widest_stub[c])
        order = self.order[c]
        widest = max([width(n) for n in order], default=0.0)
        track_space = max(metal.space_um(kit, "Metal2", widest), m1_space)
        ys = {}
        y += m1_space
        for i, row in enumerate(self.rows(c, track_space)):
            if i:
                y += track_space
            h = max(height(n) for n in row)
            centre = near_grid(kit, y + h / 2)
            for n in row:
                ys[n] = centre
            y = centre + h / 2
        self.y.append(ys)
        return on_grid(kit, y + m1_space)


class Router:
    """The wires of one cell: stubs from the pins to their tracks, tracks to the trunks and
    the ring, trunks and labels. Wires are sized from their nets' currents: MOS units of a net
    share its current, and every unit of a resistor string carries all of it."""

    def __init__(self, canvas, desc, units, nets_at):
        k = self.kit = canvas.kit
        self.canvas, self.desc, self.nets_at = canvas, desc, nets_at
        self.nrows = desc.rows()
        self.current = {n.name: n.current_ma for n in desc.nets}
        self.sharing = Counter()
        for s in desc.slots:
            d = desc.device(s.device)
            if not s.dummy and d.kind in kitmod.MOS:
                for t in units[d.name].pins:
                    self.sharing[nets_at[(s.row, s.col)][t]] += 1

        # channels: which nets each reaches and from which side
        self.chan = Channels(k, self.nrows)
        for s in desc.slots:
            d = desc.device(s.device)
            for t, (_, side) in units[d.name].pins.items():
                net = nets_at[(s.row, s.col)][t]
                if side == "top":
                    self.chan.enter(s.row + 1, net, "below", self.stub_width(net, d.kind))
                else:
                    self.chan.enter(s.row, net, "above", self.stub_width(net, d.kind))
        self.chan.assign()

        # track widths and the Via1 cuts at each stub's end
        self.width2 = {n: self.wire("Metal2", n) for c in self.chan.nets for n in c}
        self.side1, self.cap1 = enclosure(k, "Via1", "Metal1")
        self.stub_cuts = {}
        for s in desc.slots:
            d = desc.device(s.device)
            for t in units[d.name].pins:
                net = nets_at[(s.row, s.col)][t]
                if (net, d.kind) not in self.stub_cuts:
                    n = metal.via_count(k, "Via1", self.stub_ma(net, d.kind))
                    self.stub_cuts[(net, d.kind)] = Cuts(k, "Via1", n, self.width2[net])
        self.pad_h = {}
        for (net, _), cuts in self.stub_cuts.items():
            self.pad_h[net] = max(self.pad_h.get(net, 0.0), cuts.h + 2 * self.cap1)
        self.waiting = {}
        self.ends = {}

    def stub_ma(self, net, kind):
        i = self.current.get(net, 0.0)
        return i / self.sharing[net] if kind in kitmod.MOS and self.sharing[net] else i

    def stub_width(self, net, kind):
        # as wide as the stub's current needs, not as its pin: the full width of a wide
        # resistor head, stacked over a channel, would be a wide line under the wide-space rules
        return even_grid(self.kit, metal.width_um(self.kit, "Metal1", self.stub_ma(net, kind)))

    def wire(self, layer, net):
        return even_grid(self.kit, max(self.kit.rule("Mn_a"),
                                       metal.width_um(self.kit, layer, self.current.get(net, 0.0))))

    def plan(self, pitch_x, units):
        """The x span of each net's track in each channel, as tracks() will draw it: from its
        first cut to its last, and out to the right for a net that reaches a trunk or the ring."""
        k, desc = self.kit, self.desc
        cap2 = enclosure(k, "Via1", "Metal2")[1]
        rings = {r.net for r in desc.rings}
        out = set(desc.ports) | rings | {n for c in self.chan.nets for n in c
                                          if len(self.chan.channels_of(n)) > 1}
        for s in desc.slots:
            d = desc.device(s.device)
            u = units[d.name]
            ox = on_grid(k, s.col * pitch_x - u.bbox.x0)
            for t, (box, side) in u.pins.items():
                net = self.nets_at[(s.row, s.col)][t]
                c = s.row + 1 if side == "top" else s.row
                cut = self.stub_cuts[(net, d.kind)].outline(k, near_grid(k, ox + box.cx), 0.0)
                span = self.chan.spans[c].setdefault(net, [cut.x0 - cap2, cut.x1 + cap2])
                span[0], span[1] = min(span[0], cut.x0 - cap2), max(span[1], cut.x1 + cap2)
        for c, spans in enumerate(self.chan.spans):
            for net, span in spans.items():
                if net in out:
                    span[1] = math.inf
                elif span[1] - span[0] < k.rule("Mn_d") / self.width2[net]:
                    span[1] = on_grid(k, span[0] + k.rule("Mn_d") / self.width2[net])

    def stack(self, unit_h):
        """Rows and channels upwards from channel 0; returns the bottom of each row."""
        row_y = []
        y = 0.0
        for c in range(self.nrows + 1):
            y = self.chan.stack(c, y, lambda n: max(self.width2[n], self.pad_h[n]),
                                lambda n: self.width2[n])
            if c < self.nrows:
                row_y.append(y)
                y = on_grid(self.kit, y + unit_h)
        return row_y

    def pins(self, slot, kind, pins, nets):
        """A placed unit's pins, each waiting for its stub."""
        for t, (box, side) in pins.items():
            c = slot.row + 1 if side == "top" else slot.row
            self.waiting.setdefault((c, nets[t]), []).append((box, side, kind))

    def stubs(self):
        k, canvas = self.kit, self.canvas
        cut_space = k.rule("V1_b")
        for (c, net), group in self.waiting.items():
            ty = self.chan.y[c][net]
            last = None
            for box, side, kind in sorted(group, key=lambda g: g[0].cx):
                cuts = self.stub_cuts[(net, kind)]
                cut = cuts.outline(k, near_grid(k, box.cx), ty)
                pad = Box(cut.x0 - self.side1, cut.y0 - self.cap1, cut.x1 + self.side1, cut.y1 + self.cap1)
                # cuts of one net closer than their space rule (a dummy's or a diode's gate
                # and drain at the least gate length): the pads are joined in Metal1 instead
                if last and cut.x0 < last[0].x1 + cut_space - EPS:
                    pad = pad.union(last[1])
                else:
                    cuts.place(canvas, near_grid(k, box.cx), ty, net)
                    span = self.ends.setdefault((c, net), [cut.x0, cut.x1])
                    span[0], span[1] = min(span[0], cut.x0), max(span[1], cut.x1)
                    last = (cut, pad)
                ws = self.stub_width(net, kind)
                x0 = near_grid(k, box.cx - ws / 2)
                if side == "top":
                    stub = Box(x0, box.y0, x0 + ws, pad.y1)
                else:
                    stub = Box(x0, pad.y0, x0 + ws, box.y1)
                canvas.box("Metal1", stub, net)
                canvas.box("Metal1", pad, net)

    def trunks(self, ring_out):
        """Trunks right of everything: ports, then nets in more than one channel."""
        k, desc = self.kit, self.desc
        many = sorted(n for c in self.chan.nets for n in c if len(self.chan.channels_of(n)) > 1)
        self.trunk_nets = list(desc.ports) + [n for n in dict.fromkeys(many) if n not in desc.ports]
        for n in self.trunk_nets:
            self.width2.setdefault(n, self.wire("Metal2", n))
        self.trunk_cuts = {n: Cuts(k, "Via2", metal.via_count(k, "Via2", self.current.get(n, 0.0)),
                                   self.width2[n]) for n in self.trunk_nets}
        side3 = enclosure(k, "Via2", "Metal3")[0]
        self.width3 = {n: max(self.wire("Metal3", n), even_grid(k, self.trunk_cuts[n].w + 2 * side3))
                       for n in self.trunk_nets}
        space3 = metal.space_um(k, "Metal3", max(self.width3.values(), default=0.0))
        x = on_grid(k, ring_out.x1 + k.rule("M1_b") + k.rule("Mn_b"))
        self.trunk_x = {}
        for n in self.trunk_nets:
            self.trunk_x[n] = near_grid(k, x + self.width3[n] / 2)
            x = self.trunk_x[n] + self.width3[n] / 2 + space3
        self.reach = {n: [] for n in self.trunk_nets}
        self.trunk_box = {}

    def tracks(self, ring_boxes):
        """Tracks, each reaching its trunk and dropping onto the ring where it carries its net."""
        k, canvas = self.kit, self.canvas
        cap2 = enclosure(k, "Via1", "Metal2")[1]
        cap2t = enclosure(k, "Via2", "Metal2")[1]
        for c in range(self.nrows + 1):
            for n, ty in self.chan.y[c].items():
                x0, x1 = self.ends[(c, n)]
                x0, x1 = x0 - cap2, x1 + cap2
                if n in self.trunk_x:
                    cut = self.trunk_cuts[n].place(canvas, self.trunk_x[n], ty, n)
                    x1 = cut.x1 + cap2t
                    self.reach[n].append(cut)
                for r, rb in ring_boxes:
                    if r.net == n:
                        xr = near_grid(k, rb.x1 - r.width / 2)
                        Cuts(k, "Via1", 1, self.width2[n]).place(canvas, xr, ty, n)
                        x1 = max(x1, xr + k.rule("V1_a") / 2 + cap2)
                w = self.width2[n]
                if x1 - x0 < k.rule("Mn_d") / w:
                    x1 = on_grid(k, x0 + k.rule("Mn_d") / w)
                canvas.box("Metal2", Box(x0, ty - w / 2, x1, ty + w / 2), n)

    def straps(self, ring_boxes, ty):
        """A ring net that no channel carries: a strap from the ring's right side to its trunk
        at height ty, across the middle of a row, where no track runs."""
        k, canvas = self.kit, self.canvas
        cap2 = enclosure(k, "Via1", "Metal2")[1]
        cap2t = enclosure(k, "Via2", "Metal2")[1]
        for r, rb in ring_boxes:
            if self.chan.channels_of(r.net):
                continue
            xr = near_grid(k, rb.x1 - r.width / 2)
            w = self.width2[r.net]
            Cuts(k, "Via1", 1, w).place(canvas, xr, ty, r.net)
            cut = self.trunk_cuts[r.net].place(canvas, self.trunk_x[r.net], ty, r.net)
            self.reach[r.net].append(cut)
            canvas.box("Metal2", Box(xr - k.rule("V1_a") / 2 - cap2, ty - w / 2, cut.x1 + cap2t, ty + w / 2),
                       r.net)

    def labels(self):
        """Trunks, and each port's label on its trunk."""
        k, canvas = self.kit, self.canvas
        cap3 = enclosure(k, "Via2", "Metal3")[1]
        for n in self.trunk_nets:
            if not self.reach[n]:
                raise RoutingError("ports: %s reaches no channel" % n)
            lo = min(c.y0 for c in self.reach[n]) - cap3
            hi = max(c.y1 for c in self.reach[n]) + cap3
            least = max(k.rule("Mn_d") / self.width3[n], 2 * (k.rule("Vn_a") + 2 * cap3))
            if hi - lo < least:
                hi = on_grid(k, lo + least)
            x, w = self.trunk_x[n], self.width3[n]
            tb = Box(x - w / 2, lo, x + w / 2, hi)
            canvas.box("Metal3", tb, n)
            self.trunk_box[n] = ("Metal3", tb)
            if n in self.desc.ports:
                canvas.box("Metal3", tb, purpose="pin")
                canvas.text("Metal3", n, x, near_grid(k, (lo + hi) / 2))


def check_space(canvas):
    """Refuse the cell where two metal shapes of one layer come nearer than the kit's space
    rule for their width and parallel run, or where shapes of two nets touch. Shapes are
    sorted into square bins so that only neighbours are compared; each pair is compared once,
    in the bin that holds the corner of the overlap of their reaches."""
    kit = canvas.kit
    size = 2.0
    rules, reach = {}, {}
    for layer in {m[0] for m in canvas.metal}:
        if layer in CUT_SPACE:
            rules[layer] = (kit.rule(CUT_SPACE[layer]), ())
        else:
            metal.space_um(kit, layer, 0.0)
            plain, *wide = metal.SPACE_RULES[layer]
            rules[layer] = (kit.rule(plain), tuple((kit.rule(a), kit.rule(b), kit.rule(c))
                                                   for a, b, c in wide))
        reach[layer] = max([rules[layer][0]] + [w[0] for w in rules[layer][1]])
    bins = defaultdict(list)
    for i, (layer, _, b) in enumerate(canvas.metal):
        r = reach[layer]
        for bx in range(math.floor((b.x0 - r) / size), math.floor((b.x1 + r) / size) + 1):
            for by in range(math.floor((b.y0 - r) / size), math.floor((b.y1 + r) / size) + 1):
                bins[(layer, bx, by)].append(i)
    shapes = canvas.metal
    for (layer, bx, by), items in bins.items():
        plain, wide = rules[layer]
        r = reach[layer]
        cut = layer in CUT_SPACE
        for p in range(len(items)):
            _, na, a = shapes[items[p]]
            for q in range(p + 1, len(items)):
                _, nb, b = shapes[items[q]]
                if (math.floor((max(a.x0, b.x0) - r) / size) != bx
                        or math.floor((max(a.y0, b.y0) - r) / size) != by):
                    continue
                dx = max(b.x0 - a.x1, a.x0 - b.x1, 0.0)
                dy = max(b.y0 - a.y1, a.y0 - b.y1, 0.0)
                if dx >= r or dy >= r:
                    continue
                gap = math.hypot(dx, dy)
                if gap < EPS:
                    if na != nb or cut:
                        raise RoutingError("routing: %s of %s and %s touch at (%.3f, %.3f)"
                                           % (layer, na, nb, *_between(a, b)))
                    continue
                need = plain
                if wide:
                    width = max(a.narrow, b.narrow)
                    run = a.run(b)
                    for space, over_width, over_run in wide:
                        if width > over_width + 1e-9 and run > over_run + 1e-9:
                            need = max(need, space)
                if gap < need - EPS:
                    raise RoutingError("routing: %s of %s and %s is %.3f um apart at (%.3f, %.3f), "
                                       "under the %g um space rule" % (layer, na, nb, gap,
                                                                        *_between(a, b), need))


def _between(a, b):
    return ((max(a.x0, b.x0) + min(a.x1, b.x1)) / 2, (max(a.y0, b.y0) + min(a.y1, b.y1)) / 2)
