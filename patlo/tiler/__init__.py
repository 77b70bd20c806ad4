from .. import kit as kitmod
from .. import patterns
from ..placement import validate, DescriptionError, MAX_SLOTS
from . import mim, rings, units as unitmod
from .draw import Box, Canvas, on_grid, near_grid
from .routing import Router, RoutingError, check_space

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
            names = {"rhigh": ("bot", "top"), "rppd": ("bot", "top"),
                     "cap_cmim": ("plus", "minus")}.get(d.kind, ("d", "g", "s"))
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
        if any(d.kind in kitmod.CAPACITORS for d in desc.devices):
            return self.place_mim(desc)
        for d in desc.devices:
            unitmod.check_size(k, d)
        rings.check(k, desc)
        canvas = Canvas(k, desc.name)

        # units, the grid pitch (the widest unit plus its space rule) and the channels
        units = {d.name: unitmod.build(canvas, d) for d in desc.devices}
        pitch_x = on_grid(k, max(u.bbox.w + u.gap for u in units.values()))
        unit_h = max(u.bbox.h for u in units.values())
        nets_at = slot_nets(desc)
        router = Router(canvas, desc, units, nets_at)
        router.plan(pitch_x, units)
        row_y = router.stack(unit_h)

        # units and their stubs
        centres = {}
        letters = {d.name: chr(ord("A") + i) for i, d in enumerate(desc.devices)}
        actives = []
        for s in desc.slots:
            d = desc.device(s.device)
            u = units[d.name]
            ox = on_grid(k, s.col * pitch_x - u.bbox.x0)
            oy = on_grid(k, row_y[s.row] - u.bbox.y0)
            nets = nets_at[(s.row, s.col)]
            router.pins(s, d.kind, unitmod.draw(canvas, u, ox, oy, nets), nets)
            if u.active:
                actives.append(u.active.moved(ox, oy))
            if not s.dummy:
                centres.setdefault(letters[d.name], []).append((ox + u.bbox.cx, oy + u.bbox.cy))
        router.stubs()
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

        router.trunks(ring_out)
        router.tracks(ring_boxes)
        router.straps(ring_boxes, near_grid(k, row_y[len(row_y) // 2] + unit_h / 2))
        router.labels()
        check_space(canvas)
        return Placed(canvas.layout, canvas.top, desc, centres)

    def place_mim(self, desc):
        """An array of cmim units: plates in rows, each plate's stubs to tracks in the
        channels between rows, the tracks to trunks right of the array."""
        k = self.kit
        others = sorted({d.kind for d in desc.devices if d.kind not in kitmod.CAPACITORS})
        if others:
            raise DescriptionError("devices: cap_cmim units are tiled alone, not with %s" % ", ".join(others))
        if desc.rings:
            raise DescriptionError("rings: cap_cmim units take no ring; their plates do not reach the substrate")
        for d in desc.devices:
            mim.check_size(k, d)
        if len({tuple(sorted(d.params.items())) for d in desc.devices}) > 1:
            raise DescriptionError("devices: the units of a MIM array must be of one size")
        canvas = Canvas(k, desc.name)
        plate = mim.build(canvas, desc.devices[0])
        cells = {d.name: plate.cell for d in desc.devices}
        nets_at = slot_nets(desc)
        wires = mim.MimArray(canvas, desc, plate, nets_at)
        row_y = wires.stack()
        b = plate.bbox
        pitch_x = mim.pitch(k, plate)

        placed, centres = [], {}
        letters = {d.name: chr(ord("A") + i) for i, d in enumerate(desc.devices)}
        for s in desc.slots:
            ox = on_grid(k, s.col * pitch_x - b.x0)
            oy = on_grid(k, row_y[s.row] - b.y0)
            canvas.instance(cells[s.device], ox, oy)
            placed.append((s, ox, oy))
            if not s.dummy:
                centres.setdefault(letters[s.device], []).append((ox + plate.mim.cx, oy + plate.mim.cy))
        wires.stubs(placed)
        wires.trunks(max(on_grid(k, x + b.x1) for _, x, _ in placed))
        check_space(canvas)
        return Placed(canvas.layout, canvas.top, desc, centres)
