import math

import klayout.db as db

EPS = 1e-6


def on_grid(kit, x):
    """x rounded up to the kit's grid."""
    return kit.on_grid(x)


def even_grid(kit, x):
    """x rounded up to twice the kit's grid, so that a line of this width centred on a grid
    point has both edges on the grid."""
    grid = 2 * kit.rule("grid")
    return round(math.ceil(round(x / grid, 6)) * grid, 6)


def near_grid(kit, x):
    """x rounded to the nearest grid point."""
    grid = kit.rule("grid")
    return round(round(x / grid) * grid, 6)


class Box:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def __repr__(self):
        return "Box(%g, %g, %g, %g)" % (self.x0, self.y0, self.x1, self.y1)

    def grow(self, d):
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, o):
        return Box(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def narrow(self):
        return min(self.w, self.h)

    def gap(self, o):
        """Euclidean space between the two boxes; 0 where they touch or overlap."""
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0.0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0.0)
        return math.hypot(dx, dy)

    def run(self, o):
        """Parallel run of two boxes that face each other across a gap: the overlap of their
        projections on the facing edges (0 for boxes apart on both axes)."""
        ox = min(self.x1, o.x1) - max(self.x0, o.x0)
        oy = min(self.y1, o.y1) - max(self.y0, o.y0)
        if ox > EPS and oy <= EPS:
            return ox
        if oy > EPS and ox <= EPS:
            return oy
        return 0.0


class Canvas:
    """The cell being drawn. Every metal shape is kept with its net for the space check."""

    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.metal = []
        self._layers = {}

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._layers:
            self._layers[key] = self.layout.layer(*self.kit.layer(name, purpose))
        return self._layers[key]

    def box(self, layer, b, net=None, purpose="drawing"):
        self.top.shapes(self.layer(layer, purpose)).insert(db.DBox(b.x0, b.y0, b.x1, b.y1))
        if net is not None:
            self.metal.append((layer, net, b))

    def keep(self, layer, net, b):
        """A metal shape drawn by a unit's PCell, kept for the space check."""
        self.metal.append((layer, net, b))

    def text(self, layer, name, x, y):
        self.top.shapes(self.layer(layer, "text")).insert(db.DText(name, db.DTrans(x, y)))

    def instance(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
