from .. import kit as kitmod
from .. import metal
from ..placement import DescriptionError
from ..tiler import Placed, Tiler, channel, db_instance
from ..tiler.draw import Box, Canvas, near_grid, on_grid
from ..tiler.routing import RoutingError, check_space
from . import design

# The cells in two shelves about one routing channel. Below it, hanging from it, the passives
# and the power devices, with the pass array at the far right; above it the EA and the bias,
# the EA's pair at the far left, away from the pass array's heat and current. The filter's
# discharge diode sits beside the follower, since beside the filter its VG_F drop meets the
# bias cell's VIN drop on Metal3.
SHELVES = (("miller_divider", "vg_filter", "bias_r", "vg_discharge", "follower", "pass_array"),
           ("ea", "bias", "detector_plates"))
LABELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def currents(ldo):
    """The largest DC current (mA) any part gives each net of the LDO."""
    out = {}
    for c in ldo.children:
        for n in c.description.nets:
            net = c.net_of(n.name)
            out[net] = max(out.get(net, 0.0), n.current_ma)
    return out


def spec_shelves(spec):
    """SHELVES without the optional cells that the design point lacks."""
    wanted = design.ldo_cells(spec)
    return tuple(tuple(n for n in shelf if n in wanted or n not in design.DETECTOR_STACK) for shelf in SHELVES)


def place(spec, kit=None):
    """The LDO's cells placed and wired as one cell named after the LDO."""
    kit = kit or kitmod.Kit()
    ldo = design.build(spec)
    wanted = design.ldo_cells(spec)
    shelves = spec_shelves(spec)
    placed_names = [n for shelf in shelves for n in shelf]
    if sorted(placed_names) != sorted(wanted):
        raise DescriptionError("floorplan: the shelves hold %s, the LDO's cells are %s"
                               % (", ".join(placed_names), ", ".join(wanted)))
    tiler = Tiler(kit)
    cells = {name: tiler.place(design.part(spec, name)) for name in placed_names}
    amps = currents(ldo)

    # each port's trunk nearest the channel, in the cell's own frame
    below = set(shelves[0])
    ends = {}
    for name, p in cells.items():
        for port in p.description.ports:
            choices = p.trunks.get(port)
            if not choices:
                raise RoutingError("floorplan: %s has no trunk for its port %s" % (name, port))
            # a Metal3 trunk where there is one, so that rings reach their pins through Metal4
            low = [t for t in choices if t[0] == "Metal3"] or choices
            ends[(name, port)] = max(low, key=lambda t: t[1].y1 if name in below else -t[1].y0)
    shared = {}
    for (name, port) in ends:
        shared.setdefault(port, []).append(name)
    nets = [n for n in shared if len(shared[n]) > 1]

    # the channel: one Metal4 bar a shared net, widest current first
    nets.sort(key=lambda n: (-amps.get(n, 0.0), n))
    widths, cuts = {}, {}
    for n in nets:
        cuts[n] = metal.via_count(kit, "Via3", amps.get(n, 0.0))
        widths[n] = max(channel.bar_width(kit, "Via3", cuts[n], [ends[(name, n)][1] for name in shared[n]]),
                        metal.width_um(kit, "Metal4", amps.get(n, 0.0)))
    bar_y, y, last = {}, 0.0, 0.0
    for n in nets:
        # the wider of two neighbours sets their space
        y = on_grid(kit, y + metal.space_um(kit, "Metal4", max(last, widths[n])) + widths[n] / 2)
        bar_y[n] = y
        y += widths[n] / 2
        last = widths[n]
    # the pads and the trunk end of a drop from TopMetal2 stand out of the bars they serve
    height = on_grid(kit, y + channel.pad(kit) + kit.rule("TM1_b"))
    low_pad = on_grid(kit, channel.pad(kit) + kit.rule("TM1_b"))
    bar_y = {n: v + low_pad for n, v in bar_y.items()}
    height += low_pad

    # the cells, left to right in each shelf, a well space apart
    gap = on_grid(kit, 2 * kit.rule("NW_b1"))
    canvas = Canvas(kit, ldo.name)
    offsets = {}
    for shelf in shelves:
        x = 0.0
        for name in shelf:
            b = cells[name].bbox
            oy = -b.y1 if name in below else height - b.y0
            offsets[name] = (near_grid(kit, x - b.x0), near_grid(kit, oy))
            x = offsets[name][0] + b.x1 + gap
    for name, p in cells.items():
        ox, oy = offsets[name]
        sub = canvas.layout.create_cell(name)
        sub.copy_tree(p.cell)
        canvas.top.insert(db_instance(sub, ox, oy))
        ports = set(p.description.ports)
        for layer, net, box in p.canvas.metal:
            canvas.metal.append((layer, net if net in ports else "%s/%s" % (name, net), box.moved(ox, oy)))
    canvas.top.flatten(1, True)
    for name in LABELS:
        for purpose in ("text", "pin"):
            canvas.top.shapes(canvas.layer(name, purpose)).clear()

    # each shared net: its bar, and a drop from every cell's trunk
    for n in nets:
        y = bar_y[n]
        xs = []
        for name in shared[n]:
            layer, box = ends[(name, n)]
            box = box.moved(*offsets[name])
            channel.drop(canvas, n, layer, box, y, widths[n], cuts[n])
            xs += [box.x0, box.x1]
        canvas.box("Metal4", Box(min(xs), y - widths[n] / 2, max(xs), y + widths[n] / 2), n)

    # the LDO's pins, each on a Metal3 trunk of its net
    for pin in ldo.ports:
        found = [(name, box) for (name, port), (layer, box) in sorted(ends.items())
                 if port == pin and layer == "Metal3"]
        if not found:
            raise RoutingError("floorplan: pin %s has no Metal3 trunk to be labelled on" % pin)
        name, box = found[0]
        box = box.moved(*offsets[name])
        canvas.box("Metal3", box, purpose="pin")
        canvas.text("Metal3", pin, near_grid(kit, box.cx), near_grid(kit, box.cy))
    check_space(canvas)

    parts = {}
    for name, p in cells.items():
        ox, oy = offsets[name]
        for key, points in p.unit_centres.items():
            parts.setdefault(name, {})[key] = [(px + ox, py + oy) for px, py in points]
    centres = {"%s_%s" % (name, key): points for name, places in parts.items() for key, points in places.items()}
    placed = Placed(canvas.layout, canvas.top, ldo, centres, canvas, parts=parts)
    placed.drops = {n: list(shared[n]) for n in nets}
    placed.channel = (0.0, height)
    return placed


def splits(outlines, gap, height):
    """Every split of the cells into a lower and an upper shelf, least outline first: (area, lower,
    upper), from the cells' (width, height) in OUTLINES and the channel's height. The EA and the
    pass array are kept in different shelves."""
    names = list(outlines)
    out = []
    for mask in range(1, (1 << len(names)) - 1):
        lower = tuple(n for i, n in enumerate(names) if mask >> i & 1)
        upper = tuple(n for n in names if n not in lower)
        if ("ea" in lower) == ("pass_array" in lower):
            continue
        width = max(sum(outlines[n][0] for n in s) + gap * (len(s) - 1) for s in (lower, upper))
        tall = max(outlines[n][1] for n in lower) + height + max(outlines[n][1] for n in upper)
        out.append((width * tall, lower, upper))
    return sorted(out, key=lambda s: (s[0], s[1]))
