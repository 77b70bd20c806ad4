from .draw import Box, even_grid, near_grid
from .routing import RoutingError

# cut layers down from each trunk layer to a channel's Metal4
DROPS = {"Metal3": ("Via3",), "Metal5": ("Via4",), "TopMetal2": ("TopVia2", "TopVia1", "Via4")}
# size, space and enclosure of each cut
CUT_RULES = {"Via3": ("Vn_a", "Vn_b", "Vn_c1"), "Via4": ("Vn_a", "Vn_b", "Vn_c1"),
             "TopVia1": ("TV1_a", "TV1_b", "TV1_c"), "TopVia2": ("TV2_a", "TV2_b", "TV2_c")}


def columns(kit, via, span):
    """Cuts of VIA side by side in a span of metal, each enclosed by the via's rule."""
    size, space, enc = (kit.rule(r) for r in CUT_RULES[via])
    return max(1, int((span - 2 * enc + space) / (size + space) + 1e-6))


def bar_width(kit, via, count, trunks):
    """Least bar width that holds COUNT cuts in rows under the narrowest of the trunks."""
    size, space, enc = (kit.rule(r) for r in CUT_RULES[via])
    rows = -(-count // min(columns(kit, via, box.w) for box in trunks))
    return even_grid(kit, rows * (size + space) - space + 2 * enc)


def pad(kit):
    """Side of the TopMetal1 pad that lifts a TopMetal2 trunk down to Metal5."""
    a1, enc1 = kit.rule("TV1_a"), kit.rule("TV1_d")
    return even_grid(kit, max(kit.rule("TM1_a"), a1 + 2 * enc1, kit.rule("TV2_a") + 2 * kit.rule("TV2_c")))


def cuts(canvas, via, net, x, y, span_x, span_y, count):
    """COUNT cuts of VIA centred on (x, y) in rows and columns within the spans."""
    k = canvas.kit
    size, space, _ = (k.rule(r) for r in CUT_RULES[via])
    across = columns(k, via, span_x)
    rows = -(-count // across)
    if rows > columns(k, via, span_y):
        raise RoutingError("routing: %s needs %d %s cuts, more than a %.3f x %.3f um crossing holds"
                           % (net, count, via, span_x, span_y))
    pitch = size + space
    x0 = near_grid(k, x - (min(across, count) * pitch - space) / 2)
    y0 = near_grid(k, y - (rows * pitch - space) / 2)
    for i in range(count):
        cx, cy = x0 + (i % across) * pitch, y0 + (i // across) * pitch
        canvas.box(via, Box(cx, cy, cx + size, cy + size), net)


def drop(canvas, net, layer, box, y, width, count):
    """A trunk drawn on to a bar at height y and joined to it through the cuts its layer
    needs; a TopMetal2 trunk goes down through TopMetal1 and Metal5 pads."""
    k = canvas.kit
    if layer not in DROPS:
        raise RoutingError("routing: no drop from %s" % layer)
    half = width / 2
    if layer == "TopMetal2":
        # the trunk's end encloses the TopVia2 cut
        half = max(half, even_grid(k, k.rule("TV2_a") + 2 * k.rule("TV2_d")) / 2)
    canvas.box(layer, Box(box.x0, min(box.y0, y - half), box.x1, max(box.y1, y + half)), net)
    if layer != "TopMetal2":
        cuts(canvas, DROPS[layer][0], net, box.cx, y, box.w, width, count)
        return
    side1 = pad(k)
    pad5 = even_grid(k, k.rule("TV1_a") + 2 * k.rule("TV1_c"))
    cx = near_grid(k, box.cx)
    cuts(canvas, "TopVia2", net, cx, y, box.w, width, 1)
    canvas.box("TopMetal1", Box(cx - side1 / 2, y - side1 / 2, cx + side1 / 2, y + side1 / 2), net)
    cuts(canvas, "TopVia1", net, cx, y, side1, side1, 1)
    side5 = max(pad5, width)
    canvas.box("Metal5", Box(cx - side5 / 2, y - side5 / 2, cx + side5 / 2, y + side5 / 2), net)
    cuts(canvas, "Via4", net, cx, y, side5, width, count)
