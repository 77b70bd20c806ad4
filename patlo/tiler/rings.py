from .. import kit as kitmod
from ..placement import DescriptionError
from .draw import Box, on_grid, near_grid

BODY_TERMINAL = {"sg13_hv_nmos": "b", "sg13_hv_pmos": "b", "rhigh": "bn", "rppd": "bn"}


def check(kit, desc):
    """Refuse a cell whose ring the tiler cannot draw clean, or that leaves a body untied.
    Every device's body must be tied by the cell's one ring, of the kind its body takes."""
    if len(desc.rings) > 1:
        raise DescriptionError("rings: the tiler draws one ring a cell, not %d" % len(desc.rings))
    for d in desc.devices:
        want = kitmod.BODY_RING.get(d.kind)
        if want is None:
            continue
        if not desc.rings:
            raise DescriptionError("rings: %s units need a %s ring to tie their body (%s)"
                                   % (d.kind, want, d.nets[BODY_TERMINAL[d.kind]]))
        r = desc.rings[0]
        if r.kind != want:
            raise DescriptionError("rings: a %s ring cannot tie the body of %s units; they take %s"
                                   % (r.kind, d.kind, want))
        body = d.nets[BODY_TERMINAL[d.kind]]
        if r.net != body:
            raise DescriptionError("rings: the ring is on %s but the body of %s is on %s"
                                   % (r.net, d.name, body))
        if d.name not in r.encloses:
            raise DescriptionError("rings: the ring does not enclose %s" % d.name)
    for r in desc.rings:
        spacing, width = kit.ring_size(r.kind)
        for name, v, least in (("spacing", r.spacing, spacing), ("width", r.width, width)):
            if v < least - 1e-9:
                raise DescriptionError("rings: %s ring %s %g um is under the least %g um"
                                       % (r.kind, name, v, least))
            if abs(on_grid(kit, v) - v) > 1e-9:
                raise DescriptionError("rings: %s ring %s %g um is off the %g um grid"
                                       % (r.kind, name, v, kit.rule("grid")))


def draw(canvas, r, inner):
    """Closed tap ring: a diffusion annulus of r.width outside `inner`, its implant (pSD with
    pSD_c1 enclosure for ptap, NWell with NW_e enclosure for ntap), contacts at Cnt_a + Cnt_b
    pitch Cnt_c inside the diffusion on all four sides, Metal1 over it all. Returns its outline."""
    kit = canvas.kit
    w = r.width
    outer = inner.grow(w)
    sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
             Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
    for s in sides:
        canvas.box("Activ", s)
        canvas.box("Metal1", s, r.net)
    if r.kind == "ptap":
        for s in sides:
            canvas.box("pSD", s.grow(kit.rule("pSD_c1")))
    else:
        canvas.box("NWell", outer.grow(kit.rule("NW_e")))

    c, sp, enc = kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")
    pitch = c + sp
    for s in sides:
        horiz = s.w >= s.h
        # a side's contacts keep Cnt_b from the corner contacts of the top and bottom sides
        lo = s.x0 + enc if horiz else s.y0 + sp
        hi = s.x1 - enc if horiz else s.y1 - sp
        length = hi - lo
        n = max(1, int((length + sp) // pitch + 1e-9))
        used = n * c + (n - 1) * sp
        start = lo + on_grid(kit, (length - used) / 2)
        for i in range(n):
            a = start + i * pitch
            if horiz:
                y = near_grid(kit, s.cy - c / 2)
                canvas.box("Cont", Box(a, y, a + c, y + c))
            else:
                x = near_grid(kit, s.cx - c / 2)
                canvas.box("Cont", Box(x, a, x + c, a + c))
    return outer


def farthest_from(kit, inner, actives):
    """(distance, x, y) of the point of the diffusion boxes `actives` that lies farthest from
    the ring whose inside is `inner`, or None where there is no diffusion. The point of a box
    nearest the ring's centre on each axis is the farthest from every side."""
    worst = None
    for a in actives:
        x = min(max(inner.cx, a.x0), a.x1)
        y = min(max(inner.cy, a.y0), a.y1)
        d = min(x - inner.x0, inner.x1 - x, y - inner.y0, inner.y1 - y)
        if worst is None or d > worst[0]:
            worst = (d, x, y)
    return worst


def check_latchup(kit, r, inner, actives):
    """Refuse a ring whose diffusion lies farther from it than the latch-up rules allow: P+ in
    an n-well within LU_a of an n-well tie, N+ within LU_b of a substrate tie. The ring is the
    cell's one tie."""
    rule = "LU_a" if r.kind == "ntap" else "LU_b"
    worst = farthest_from(kit, inner, actives)
    if worst and worst[0] > kit.rule(rule) + 1e-9:
        raise DescriptionError("rings: diffusion at (%.2f, %.2f) lies %.2f um from the %s ring, past "
                               "the %g um latch-up rule %s; use fewer rows or fewer units a row"
                               % (worst[1], worst[2], worst[0], r.kind, kit.rule(rule),
                                  rule.replace("_", ".")))
