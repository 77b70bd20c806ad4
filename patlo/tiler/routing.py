import math
from collections import defaultdict

from .. import metal
from ..placement import DescriptionError
from .draw import Box, EPS, on_grid, near_grid

# rule names of each cut layer: size, space, space in a large array, what counts as large
CUT_RULES = {"Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr"), "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr")}
# enclosure of a cut by the metal below and above it: (sides, endcaps)
# The rule file gives no endcap for the metal above a cut, so the one below's is used for it.
ENCLOSURE = {("Via1", "Metal1"): ("V1_c", "V1_c1"), ("Via1", "Metal2"): ("Mn_c", "V1_c1"),
             ("Via2", "Metal2"): ("Vn_c", "Vn_c1"), ("Via2", "Metal3"): ("Mn_c", "Vn_c1")}
CUT_SPACE = {"Via1": "V1_b", "Via2": "Vn_b"}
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
    track there; tracks of nets that only the row below reaches come first, then the one net
    that both rows reach, then the nets of the row above."""

    def __init__(self, kit, nrows):
        self.kit = kit
        self.nets = [dict() for _ in range(nrows + 1)]
        self.widest_stub = [0.0] * (nrows + 1)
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
        for i, n in enumerate(order):
            if i:
                y += track_space
            ys[n] = near_grid(kit, y + height(n) / 2)
            y = ys[n] + height(n) / 2
        self.y.append(ys)
        return on_grid(kit, y + m1_space)


def check_space(canvas):
    """Refuse the cell where two metal shapes of one layer come nearer than the kit's space
    rule for their width and parallel run, or where shapes of two nets touch. Shapes are
    sorted into square bins so that only neighbours are compared; each pair is compared once,
    in the bin that holds the corner of the overlap of their reaches."""
    kit = canvas.kit
    size = 2.0
    reach = max(kit.rule("M1_f"), kit.rule("Mn_f"))
    rules = {}
    for layer in {m[0] for m in canvas.metal}:
        if layer in CUT_SPACE:
            rules[layer] = (kit.rule(CUT_SPACE[layer]), ())
        else:
            metal.space_um(kit, layer, 0.0)
            plain, *wide = metal.SPACE_RULES[layer]
            rules[layer] = (kit.rule(plain), tuple((kit.rule(a), kit.rule(b), kit.rule(c))
                                                   for a, b, c in wide))
    bins = defaultdict(list)
    for i, (layer, _, b) in enumerate(canvas.metal):
        for bx in range(math.floor((b.x0 - reach) / size), math.floor((b.x1 + reach) / size) + 1):
            for by in range(math.floor((b.y0 - reach) / size), math.floor((b.y1 + reach) / size) + 1):
                bins[(layer, bx, by)].append(i)
    shapes = canvas.metal
    for (layer, bx, by), items in bins.items():
        plain, wide = rules[layer]
        cut = layer in CUT_SPACE
        for p in range(len(items)):
            _, na, a = shapes[items[p]]
            for q in range(p + 1, len(items)):
                _, nb, b = shapes[items[q]]
                if (math.floor((max(a.x0, b.x0) - reach) / size) != bx
                        or math.floor((max(a.y0, b.y0) - reach) / size) != by):
                    continue
                dx = max(b.x0 - a.x1, a.x0 - b.x1, 0.0)
                dy = max(b.y0 - a.y1, a.y0 - b.y1, 0.0)
                if dx >= reach or dy >= reach:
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
