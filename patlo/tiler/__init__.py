from .. import kit as kitmod
from .. import metal
from .. import patterns
from ..placement import validate, DescriptionError, MAX_SLOTS
from . import channel, mim, rings, units as unitmod
from .draw import Box, Canvas, on_grid, near_grid, even_grid
from .routing import Router, RoutingError, check_space

# label layers of a tile cell, taken off a row's children before the row's own go on
LABEL_METALS = ("Metal1", "Metal2", "Metal3")

__all__ = ["Tiler", "Placed", "RoutingError", "Box"]


class Placed:
    """A tiled cell: the layout, its top cell, and figures of the placement."""

    def __init__(self, layout, cell, desc, unit_centres, canvas=None, trunks=None, rows=None, parts=None):
        self.layout, self.cell, self.description = layout, cell, desc
        self.unit_centres = unit_centres
        self.parts = parts or {}
        self.canvas = canvas
        self.trunks = trunks or {}
        self.rows = rows or []

    @property
    def bbox(self):
        b = self.cell.dbbox()
        return Box(b.left, b.bottom, b.right, b.top)

    @property
    def area_um2(self):
        b = self.bbox
        return b.w * b.h

    def centroid_error_um(self):
        """Each device's centroid error within its own array; a stack's or row's arrays are
        matched each on its own, never with one another."""
        if not self.parts:
            return patterns.centroid_error(self.unit_centres)
        out = {}
        for child, places in self.parts.items():
            for letter, err in patterns.centroid_error(places).items():
                out["%s_%s" % (child, letter)] = err
        return out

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
            mims = [c for c in desc.children if any(d.kind in kitmod.CAPACITORS for d in c.description.devices)]
            return self.place_stack(desc) if mims else self.place_row(desc)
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
        trunks = {n: [box] for n, box in router.trunk_box.items()}
        return Placed(canvas.layout, canvas.top, desc, centres, canvas, trunks)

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
        rows = [Box(b.x0, y, max(x for _, x, _ in placed) + b.x1, y + b.h) for y in row_y]
        return Placed(canvas.layout, canvas.top, desc, centres, canvas, wires.trunk_box, rows)

    def place_stack(self, desc):
        """A resistor or MOS array with a MIM array centred over it, as one cell: the array's
        wiring stays on Metal1 to Metal3, under the plates. Each net of both is joined on Metal4
        from trunk to trunk across the middle of a MIM row, where no MIM track runs."""
        k = self.kit
        kinds = [{d.kind for d in c.description.devices} for c in desc.children]
        under = set(kitmod.RESISTORS) | set(kitmod.MOS)
        lower = [c for c, kind in zip(desc.children, kinds) if kind and kind <= under]
        upper = [c for c, kind in zip(desc.children, kinds) if kind and kind <= set(kitmod.CAPACITORS)]
        if len(desc.children) != 2 or len(lower) != 1 or len(upper) != 1:
            raise DescriptionError("children: the tiler stacks one resistor or MOS array under one MIM "
                                   "array, not %s" % ", ".join(c.instance() for c in desc.children))
        for c in desc.children:
            if c.description.children or any(c.net_of(p) != p for p in c.description.ports):
                raise DescriptionError("children: %s must be a primitive on its parent's nets" % c.instance())
        extra = set(p for c in desc.children for p in c.description.ports) ^ set(desc.ports)
        if extra:
            raise DescriptionError("ports: %s are not the children's ports" % ", ".join(sorted(extra)))
        low = self.place(lower[0].description)
        high = self.place(upper[0].description)

        # the MIM over the middle of the resistors
        lb, hb = low.bbox, high.bbox
        dx = near_grid(k, lb.x0 - hb.x0)
        dy = near_grid(k, lb.cy - hb.cy)

        canvas = Canvas(k, desc.name)
        for placed, (ox, oy) in ((low, (0.0, 0.0)), (high, (dx, dy))):
            sub = canvas.layout.create_cell(placed.cell.name)
            sub.copy_tree(placed.cell)
            canvas.top.insert(db_instance(sub, ox, oy))
            for layer, net, b in placed.canvas.metal:
                canvas.metal.append((layer, net, b.moved(ox, oy)))
        canvas.top.flatten(1, True)

        joined = sorted(n for n in low.trunks if n in high.trunks)
        rows = [r.moved(dx, dy) for r in high.rows]
        for n in joined:
            _, rbox = low.trunks[n][0]
            layer, mbox = high.trunks[n][0]
            mbox = mbox.moved(dx, dy)
            free = [r for r in rows if mbox.y0 + 1.0 <= r.cy <= mbox.y1 - 1.0]
            if not free:
                raise RoutingError("routing: no MIM row left to join %s across" % n)
            rows.remove(free[0])
            _join(canvas, n, rbox, layer, mbox, near_grid(k, free[0].cy))
        check_space(canvas)
        parts = {child.instance(): {letter: [(x + ox, y + oy) for x, y in points]
                                    for letter, points in placed.unit_centres.items()}
                 for child, placed, (ox, oy) in ((lower[0], low, (0.0, 0.0)), (upper[0], high, (dx, dy)))}
        centres = {"%s_%s" % (child, letter): points for child, places in parts.items()
                   for letter, points in places.items()}
        trunks = {n: list(boxes) for n, boxes in low.trunks.items()}
        for n, boxes in high.trunks.items():
            trunks.setdefault(n, []).extend((layer, box.moved(dx, dy)) for layer, box in boxes)
        return Placed(canvas.layout, canvas.top, desc, centres, canvas, trunks, parts=parts)


    def place_row(self, desc):
        """MOS and resistor arrays side by side, left to right with their bottoms level, as one
        cell. Each net that two of them share runs on a Metal4 bar in a channel above the row,
        dropping by Via3 onto the Metal3 trunk of that net in each array, which is drawn on up to
        the bar. The row's ports are labelled on a trunk each; the arrays' own labels go."""
        k = self.kit
        if len(desc.children) < 2:
            raise DescriptionError("children: a row holds two arrays or more, not %d" % len(desc.children))
        for c in desc.children:
            if c.description.children or not c.description.devices:
                raise DescriptionError("children: %s must be a primitive array" % c.instance())
        placed = [self.place(c.description) for c in desc.children]

        # arrays left to right, a well space apart
        gap = on_grid(k, k.rule("NW_b1"))
        canvas = Canvas(k, desc.name)
        offsets, x = [], 0.0
        for c, p in zip(desc.children, placed):
            b = p.bbox
            ox, oy = near_grid(k, x - b.x0), near_grid(k, -b.y0)
            sub = canvas.layout.create_cell(c.instance())
            sub.copy_tree(p.cell)
            canvas.top.insert(db_instance(sub, ox, oy))
            for layer, net, box in p.canvas.metal:
                canvas.metal.append((layer, c.net_of(net), box.moved(ox, oy)))
            offsets.append((ox, oy))
            x = ox + b.x1 + gap
        canvas.top.flatten(1, True)
        for name in LABEL_METALS:
            for purpose in ("text", "pin"):
                canvas.top.shapes(canvas.layer(name, purpose)).clear()

        # each shared net's trunks, and the largest current any array gives it
        trunks, current = {}, {}
        for c, p, (ox, oy) in zip(desc.children, placed, offsets):
            for port in c.description.ports:
                if port not in p.trunks:
                    raise RoutingError("routing: %s has no trunk for its port %s" % (c.instance(), port))
                layer, box = p.trunks[port][0]
                net = c.net_of(port)
                trunks.setdefault(net, []).append(box.moved(ox, oy))
                own = c.description.net(port)
                current[net] = max(current.get(net, 0.0), own.current_ma if own else 0.0)
        shared = [n for n in trunks if len(trunks[n]) > 1]
        y = max(p.bbox.h for p in placed)
        for net in shared:
            # wide enough for its current, and for the rows of cuts the narrowest trunk needs
            cuts = metal.via_count(k, "Via3", current[net])
            w4 = max(channel.bar_width(k, "Via3", cuts, trunks[net]), metal.width_um(k, "Metal4", current[net]))
            y = near_grid(k, y + metal.space_um(k, "Metal4", w4) + w4 / 2)
            for box in trunks[net]:
                channel.drop(canvas, net, "Metal3", box, y, w4, cuts)
            canvas.box("Metal4", Box(min(b.x0 for b in trunks[net]), y - w4 / 2,
                                     max(b.x1 for b in trunks[net]), y + w4 / 2), net)
            y += w4 / 2

        # the row's ports, each on its first trunk
        for port in desc.ports:
            if port not in trunks:
                raise DescriptionError("ports: %s is on no array of the row" % port)
            box = trunks[port][0]
            canvas.box("Metal3", box, purpose="pin")
            canvas.text("Metal3", port, near_grid(k, box.cx), near_grid(k, box.cy))
        check_space(canvas)
        parts = {c.instance(): {letter: [(px + ox, py + oy) for px, py in points]
                                for letter, points in p.unit_centres.items()}
                 for c, p, (ox, oy) in zip(desc.children, placed, offsets)}
        centres = {"%s_%s" % (child, letter): points for child, places in parts.items()
                   for letter, points in places.items()}
        return Placed(canvas.layout, canvas.top, desc, centres, canvas,
                      {n: [("Metal3", boxes[0])] for n, boxes in trunks.items() if n in desc.ports},
                      parts=parts)


def db_instance(cell, x, y):
    import klayout.db as db
    return db.DCellInstArray(cell.cell_index(), db.DTrans(x, y))


def _join(canvas, net, rbox, layer, mbox, y):
    """A Metal4 bar at height y from a resistor trunk on Metal3 to a MIM trunk on Metal5 or
    TopMetal2, with the cuts at each end; the Metal3 trunk is drawn on to y where it stops short."""
    k = canvas.kit
    size, enc = k.rule("Vn_a"), k.rule("Vn_c1")
    w4 = even_grid(k, size + 2 * enc)
    xr, xm = near_grid(k, rbox.cx), near_grid(k, mbox.cx)
    if not rbox.y0 + size / 2 + enc <= y <= rbox.y1 - size / 2 - enc:
        reach = Box(rbox.x0, min(rbox.y0, y - size / 2 - enc), rbox.x1, max(rbox.y1, y + size / 2 + enc))
        canvas.box("Metal3", reach, net)
    if not mbox.y0 <= y <= mbox.y1:
        raise RoutingError("routing: the MIM trunk of %s does not reach y = %.3f" % (net, y))

    def cut(via, x):
        s = {"Via3": "Vn_a", "Via4": "Vn_a", "TopVia1": "TV1_a", "TopVia2": "TV2_a"}[via]
        a = k.rule(s)
        x0, y0 = near_grid(k, x - a / 2), near_grid(k, y - a / 2)
        canvas.box(via, Box(x0, y0, x0 + a, y0 + a), net)
        return a

    cut("Via3", xr)
    canvas.box("Metal4", Box(xr - w4 / 2, y - w4 / 2, xm + w4 / 2, y + w4 / 2), net)
    cut("Via4", xm)
    if layer == "TopMetal2":
        a1, enc5, enc1 = k.rule("TV1_a"), k.rule("TV1_c"), k.rule("TV1_d")
        pad5 = even_grid(k, a1 + 2 * enc5)
        pad1 = even_grid(k, max(k.rule("TM1_a"), a1 + 2 * enc1, k.rule("TV2_a") + 2 * k.rule("TV2_c")))
        canvas.box("Metal5", Box(xm - pad5 / 2, y - pad5 / 2, xm + pad5 / 2, y + pad5 / 2), net)
        cut("TopVia1", xm)
        canvas.box("TopMetal1", Box(xm - pad1 / 2, y - pad1 / 2, xm + pad1 / 2, y + pad1 / 2), net)
        cut("TopVia2", xm)
    elif layer != "Metal5":
        raise RoutingError("routing: no join from Metal3 to %s" % layer)

