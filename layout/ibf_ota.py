# ibf_ota layout

import argparse
from pathlib import Path

import gdstk

# Layers of sky130A.lyp: (layer, datatype); labels sit on the metal's label purpose
LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
         "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
         "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# Rules used below, in um
CUT = 0.17          # licon and mcon
SD = 0.33           # contacted source or drain: 0.08 to the gate, licon, 0.08 to the diffusion end
SHARED = 0.30       # uncontacted diffusion between two series gates
STEP = 0.70         # uncontacted diffusion where the width steps, 0.35 either side
ENDCAP = 0.13       # poly beyond diffusion
TAPW = 0.41         # tap ring and tap row width
GAP = 0.60          # diffusion between a dummy and its neighbour (their gates apart)
WIRE = 0.30         # met1 and met2 wires that carry a via
TRACK = 0.45        # pitch of the jumper tracks
SLAB_GAP = 0.27     # diffusion between islands under one gate slab
PITCH = 1.0         # pitch of the channel lines
X_ROW_C = 2.5       # left end of the mirror rows: M5's drain under the pair's left d1
X_PAIR = 1.0        # left end of the input pair


def snap(v):
    return round(v / 0.005) * 0.005


class Frame:
    """Draw in local coordinates, placed at (x0, y0), optionally mirrored in y."""

    def __init__(self, cell, x0=0.0, y0=0.0, flip=False):
        self.cell, self.x0, self.y0, self.flip = cell, x0, y0, flip

    def pt(self, x, y, grid=True):
        gx, gy = self.x0 + x, (self.y0 - y if self.flip else self.y0 + y)
        return (snap(gx), snap(gy)) if grid else (gx, gy)

    def rect(self, layer, x0, y0, x1, y1):
        # Snap the lower left corner and the size, so that equal shapes stay equal
        (a, b), (c, d) = self.pt(x0, y0, False), self.pt(x1, y1, False)
        lx, ly = snap(min(a, c)), snap(min(b, d))
        lay, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((lx, ly), (lx + snap(abs(c - a)), ly + snap(abs(d - b))),
                                      layer=lay, datatype=dt))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        lay, tt = LABEL[metal]
        self.cell.add(gdstk.Label(text, self.pt(x, y), layer=lay, texttype=tt))


def cuts(length, size, space):
    """Offsets of the cuts of one size that fit in length, centred, from its start."""
    n = max(1, int((length - size) / (size + space) + 1e-9) + 1)
    span = n * size + (n - 1) * space
    return [(length - span) / 2 + i * (size + space) for i in range(n)]


def contact(f, cx, cy, w, across_x, met1=True):
    """Contact line of a source or drain, w of diffusion wide, centred on (cx, cy)."""
    offs = cuts(w - 0.12, CUT, CUT)
    ext = []
    for o in offs:
        a = -(w - 0.12) / 2 + o
        ext.append(a)
        if across_x:
            f.rect("licon", cx + a, cy - CUT / 2, cx + a + CUT, cy + CUT / 2)
        else:
            f.rect("licon", cx - CUT / 2, cy + a, cx + CUT / 2, cy + a + CUT)
    lo, hi = ext[0] - 0.08, ext[-1] + CUT + 0.08
    if across_x:
        f.rect("li", cx + lo, cy - CUT / 2, cx + hi, cy + CUT / 2)
    else:
        f.rect("li", cx - CUT / 2, cy + lo, cx + CUT / 2, cy + hi)
    if met1:
        moffs = cuts(hi - lo, CUT, 0.19)
        m_lo, m_hi = lo + moffs[0], lo + moffs[-1] + CUT
        for o in moffs:
            if across_x:
                f.rect("mcon", cx + lo + o, cy - CUT / 2, cx + lo + o + CUT, cy + CUT / 2)
            else:
                f.rect("mcon", cx - CUT / 2, cy + lo + o, cx + CUT / 2, cy + lo + o + CUT)
        if across_x:
            f.rect("met1", cx + m_lo - 0.06, cy - 0.115, cx + m_hi + 0.06, cy + 0.115)
        else:
            f.rect("met1", cx - 0.115, cy + m_lo - 0.06, cx + 0.115, cy + m_hi + 0.06)
    return lo, hi


def poly_contact(f, x, y, met1=True):
    f.square("poly", x, y, 0.33)
    f.square("npc", x, y, 0.37)
    f.square("licon", x, y, CUT)
    f.square("li", x, y, 0.33)
    if met1:
        f.square("mcon", x, y, CUT)
        f.square("met1", x, y, 0.32)


def mcon(f, x, y):
    f.square("mcon", x, y, CUT)


def via(f, x, y):
    f.square("via", x, y, 0.15)


def tap_bar(f, x0, y0, x1, y1, kind, met1):
    """Tap with a row of licons, li over it, and optionally met1."""
    f.rect("tap", x0, y0, x1, y1)
    f.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    f.rect("li", x0, y0, x1, y1)
    if met1:
        f.rect("met1", x0, y0, x1, y1)

    # Cut licons, and mcons where met1 covers the bar
    for layer in ("licon", "mcon") if met1 else ("licon",):
        for o in cuts(length - 0.24, CUT, 0.33):
            a = 0.12 + o
            if along_x:
                f.rect(layer, x0 + a, (y0 + y1 - CUT) / 2, x0 + a + CUT, (y0 + y1 + CUT) / 2)
            else:
                f.rect(layer, (x0 + x1 - CUT) / 2, y0 + a, (x0 + x1 + CUT) / 2, y0 + a + CUT)


def tap_ring(f, x0, y0, x1, y1, kind, met1_sides=()):
    """Tap ring on the outer box (x0, y0, x1, y1), met1 on the sides named."""
    t = TAPW
    tap_bar(f, x0, y0, x1, y0 + t, kind, "bottom" in met1_sides)
    tap_bar(f, x0, y1 - t, x1, y1, kind, "top" in met1_sides)
    tap_bar(f, x0, y0 + t + 0.2, x0 + t, y1 - t - 0.2, kind, "left" in met1_sides)
    tap_bar(f, x1 - t, y0 + t + 0.2, x1, y1 - t - 0.2, kind, "right" in met1_sides)
    for side, xa, xb in (("left", x0, x0 + t), ("right", x1 - t, x1)):
        f.rect("tap", xa, y0, xb, y1)
        f.rect("li", xa, y0, xb, y1)
        if side in met1_sides:
            f.rect("met1", xa, y0, xb, y1)


def strip(f, x, y, items, bus_side=1):
    """Horizontal multi-gate strip from x, centred on y; current along x.

    items: ("c", w) contacted region, ("s", w) shared diffusion, ("step", w0, w1),
    ("g", w, l). Gates reach a poly bus on bus_side (+1 above, -1 below, 0 none).
    Returns the x ranges of the contacts and of the gates and the widest half width."""
    contacts, gates = [], []
    half = max(it[-1] if it[0] != "g" else it[1] for it in items) / 2
    for it in items:
        if it[0] == "c":
            f.rect("diff", x, y - it[1] / 2, x + SD, y + it[1] / 2)
            contacts.append((x, x + SD, it[1]))
            x += SD
        elif it[0] == "s":
            f.rect("diff", x, y - it[1] / 2, x + SHARED, y + it[1] / 2)
            x += SHARED
        elif it[0] == "step":
            f.rect("diff", x, y - it[1] / 2, x + STEP / 2, y + it[1] / 2)
            f.rect("diff", x + STEP / 2, y - it[2] / 2, x + STEP, y + it[2] / 2)
            x += STEP
        else:
            w, length = it[1], it[2]
            f.rect("diff", x, y - w / 2, x + length, y + w / 2)
            top = y + half + 0.9 if bus_side == 1 else y + w / 2 + ENDCAP
            bot = y - half - 0.9 if bus_side == -1 else y - w / 2 - ENDCAP
            f.rect("poly", x, bot, x + length, top)
            gates.append((x, x + length))
            x += length
    return contacts, gates, half


def composite_items(wb, lb, nb, wc, lc):
    """Self-cascode: nb bottoms sharing diffusion, a width step, the top."""
    items = [("c", wb)]
    for i in range(nb):
        items += [("g", wb, lb)] + ([("s", wb)] if i < nb - 1 else [])
    items += [("step", wb, wc), ("g", wc, lc), ("c", wc)]
    return items


def tail_sources(cell, x0, y0):
    """M13a-c (tail): three strips in a vdd n-well, a tap ring around them, gates on a poly spine."""
    items = composite_items(2, 20, 4, 3, 1)
    length = sum({"c": SD, "s": SHARED, "step": STEP}.get(it[0], it[-1]) for it in items)
    pitch, half = 4.6, 1.5
    xl = TAPW + 1.45
    y_via = TAPW + 0.5
    ys = [TAPW + 0.5 + half + 0.3 + k * pitch for k in range(3)]
    width = xl + length + 1.0 + TAPW
    height = ys[-1] + half + 0.9 + 0.5 + TAPW
    f = Frame(cell, x0, y0)
    tap_ring(f, 0, 0, width, height, "n", ("bottom", "top", "left", "right"))
    f.rect("nwell", -0.3, -0.3, width + 0.3, height + 0.3)
    # Join the gate buses by a poly spine on the left, contacted on the lowest bus
    spine = (TAPW + 0.45, TAPW + 0.85)
    xs = (spine[0] + spine[1]) / 2
    f.rect("poly", spine[0], ys[0] + half + 0.4, spine[1], ys[-1] + half + 0.9)
    poly_contact(f, xs, ys[0] + half + 0.65)
    f.label("met1", "vbp", xs, ys[0] + half + 0.65)
    # Draw each strip with its gate bus, implant and LVTN
    for yc in ys:
        contacts, gates, _ = strip(f, xl, yc, items)
        f.rect("poly", spine[0], yc + half + 0.4, gates[-1][1], yc + half + 0.9)
        f.rect("psdm", xl - 0.2, yc - half - 0.2, xl + length + 0.2, yc + half + 0.2)
        f.rect("lvtn", xl - 0.3, yc - half - 0.3, xl + length + 0.3, yc + half + 0.3)
        (s0, s1, ws), (d0, d1, wd) = contacts[0], contacts[-1]
        contact(f, (s0 + s1) / 2, yc, ws, False, met1=False)
        # Tie the source to the ring's li
        f.rect("li", TAPW - 0.04, yc - 0.6, (s0 + s1) / 2 + 0.085, yc + 0.6)
        contact(f, (d0 + d1) / 2, yc, wd, False)
        xd = (d0 + d1) / 2
    # Join the drains into tail in met1, down to a via below the lowest strip
    f.rect("met1", xd - WIRE / 2, y_via - 0.2, xd + WIRE / 2, ys[-1])
    via(f, xd, y_via)
    f.label("met1", "vdd", width / 2, height - TAPW / 2)
    print(f"tail sources: M13a-c as three strips of 4 x (2/20) + 3/1, {width:.2f} x {height:.2f} um")
    return {"w": width, "h": height, "tail": f.pt(xd, y_via)}


# Bottoms of a mirror row along x as (unit, segment), unit A = 0, B = 1: A1 B1 B2 A2, so that a
# linear gradient cancels. Six equal slots have no common centroid; A1 B1 B2 A2 B3 A3 misses it
# by a third of a slot.
BOTTOMS = {2: ((0, 0), (1, 0), (1, 1), (0, 1)),
           3: ((0, 0), (1, 0), (1, 1), (0, 1), (1, 2), (0, 2))}


def group_height(n):
    y_isl = TAPW + 0.5 + 0.33 + 0.5
    return y_isl + 2 * SD + 20 + 0.6 + (n - 1) * TRACK + 0.115 + 0.5 + TAPW


def mirror_group(cell, x0, y0, units, kind, wb, nb, flip=False, metal_sides=("top",)):
    """A two-unit mirror row: each series device its own island, the bottoms in the order of BOTTOMS.

    Two continuous strips cannot alternate along one row, so every bottom (wb/20) and every top C
    (2.5/1) is its own island: dummy, the bottoms, C of A, C of B, dummy. Each unit's chain turns
    at every island, so the last bottom's drain is on the near side. Inner nodes are jumpered in li
    on the near side, and in met1 on li stubs on a track beyond the far end or, to the tops, over
    the bottoms' gate slab. Every device lies the same way, and each segment of A conducts the same
    way as that of B. The C drains leave through the near side of the ring, whose met1 rail is on
    the far side."""
    n = len(units)
    f = Frame(cell, x0, y0, flip)
    # Place islands along x: dummy, the bottoms, C of each unit, dummy
    x = TAPW + 0.9
    dum_l = (x, x + wb)
    x += wb + GAP
    slots = [(x + i * (wb + SLAB_GAP), x + i * (wb + SLAB_GAP) + wb) for i in range(len(BOTTOMS[nb]))]
    bot = dict(zip(BOTTOMS[nb], slots))
    x = slots[-1][1] + 0.9
    cc = [(x + i * (2.5 + SLAB_GAP), x + i * (2.5 + SLAB_GAP) + 2.5) for i in range(n)]
    x = cc[-1][1] + GAP
    dum_r = (x, x + 2.5)
    width = dum_r[1] + 0.9 + TAPW
    y_tie = TAPW + 0.5 + 0.165
    y_isl = TAPW + 0.5 + 0.33 + 0.5
    hb, hc = 2 * SD + 20, 2 * SD + 1
    height = group_height(n)
    tap_ring(f, 0, 0, width, height, "p" if kind == "n" else "n", metal_sides)
    inner = (TAPW + 0.3, TAPW + 0.3, width - TAPW - 0.3, height - TAPW - 0.3)
    f.rect("nsdm" if kind == "n" else "psdm", *inner)
    f.rect("lvtn", dum_l[0] - 0.7, y_isl - 0.3, dum_r[1] + 0.7, y_isl + hb + 0.3)
    if kind == "p":
        f.rect("nwell", -0.3, -0.3, width + 0.3, height + 0.3)
    mid = lambda r: (r[0] + r[1]) / 2
    # Draw the islands, each with a contact at either end
    for r in [dum_l] + slots:
        f.rect("diff", r[0], y_isl, r[1], y_isl + hb)
    for r in cc + [dum_r]:
        f.rect("diff", r[0], y_isl, r[1], y_isl + hc)
    y_near, y_far_b, y_far_c = y_isl + SD / 2, y_isl + hb - SD / 2, y_isl + hc - SD / 2
    for r in [dum_l] + slots:
        contact(f, mid(r), y_near, wb, True, met1=False)
        contact(f, mid(r), y_far_b, wb, True, met1=False)
    for r in cc:
        contact(f, mid(r), y_near, 2.5, True, met1=True)
        contact(f, mid(r), y_far_c, 2.5, True, met1=False)
    contact(f, mid(dum_r), y_near, 2.5, True, met1=False)
    contact(f, mid(dum_r), y_far_c, 2.5, True, met1=False)
    # Gate the bottoms with one poly slab, the tops with a strip off its side; contact it at the side,
    # up to met1 where no diode drives it
    f.rect("poly", slots[0][0] - ENDCAP, y_isl + SD, slots[-1][1] + ENDCAP, y_isl + SD + 20)
    f.rect("poly", slots[-1][1], y_isl + SD, cc[-1][1] + ENDCAP, y_isl + SD + 1)
    xg, yg = slots[-1][1] + 0.335, y_isl + SD + 0.3
    poly_contact(f, xg, yg, met1=not any(u[2] for u in units))
    # Gate the dummies on the ring net
    ydg = y_isl + SD + 10
    f.rect("poly", dum_l[0] - 0.5, y_isl + SD, dum_l[1] + ENDCAP, y_isl + SD + 20)
    poly_contact(f, dum_l[0] - 0.335, ydg, met1=False)
    f.rect("li", TAPW - 0.04, ydg - 0.165, dum_l[0] - 0.335, ydg + 0.165)
    f.rect("li", TAPW - 0.04, y_far_b - 0.085, mid(dum_l), y_far_b + 0.085)
    f.rect("poly", dum_r[0] - ENDCAP, y_isl + SD, dum_r[1] + 0.5, y_isl + SD + 1)
    poly_contact(f, dum_r[1] + 0.335, y_isl + SD + 0.5, met1=False)
    f.rect("li", dum_r[1] + 0.335, y_isl + SD + 0.335, width - TAPW + 0.04, y_isl + SD + 0.665)
    f.rect("li", mid(dum_r), y_far_c - 0.085, width - TAPW + 0.04, y_far_c + 0.085)
    # Tie the dummies' near ends to the ring, and the first bottoms' sources on their own side
    near_source = lambda j: (j + nb) % 2 == 0
    for r in (dum_l, dum_r):
        f.rect("li", mid(r) - 0.085, TAPW - 0.04, mid(r) + 0.085, y_near)
    for k in range(n):
        xm = mid(bot[(k, 0)])
        if near_source(0):
            f.rect("li", xm - 0.085, TAPW - 0.04, xm + 0.085, y_near)
        else:
            f.rect("li", xm - 0.085, y_far_b, xm + 0.085, height - TAPW + 0.04)
    # List the jumpers: bottom to bottom at the turn, the last bottom to the top C's far end
    far, near, over = [], [], []
    for k in range(n):
        for j in range(nb - 1):
            a, b = mid(bot[(k, j)]), mid(bot[(k, j + 1)])
            if near_source(j):
                far.append(((a, y_far_b), (b, y_far_b)))
            else:
                near.append(tuple(sorted((a, b))))
        over.append(((mid(bot[(k, nb - 1)]), y_near), (mid(cc[k]), y_far_c)))
    # Join the turns on the near side in li off the gate slab: neighbours straight across, the pair
    # around them between the row and the ring (the order A B B A nests them)
    for xa, xb in near:
        if xb - xa < wb + SLAB_GAP + 0.01:
            f.rect("li", xa, y_near - 0.085, xb, y_near + 0.085)
        else:
            f.rect("li", xa - 0.085, y_tie - 0.085, xb + 0.085, y_tie + 0.085)
            for xm in (xa, xb):
                f.rect("li", xm - 0.085, y_tie - 0.085, xm + 0.085, y_near)
    tracks = [(jumper, y_isl + hb + 0.6 + i * TRACK) for i, jumper in enumerate(far)]
    tracks += [(jumper, y_isl + hc + 0.6 + i * TRACK) for i, jumper in enumerate(over)]
    # Draw each on its own met1 track, with li stubs from the contacts
    for ((xa, ya), (xb, yb)), yt in tracks:
        f.rect("met1", min(xa, xb) - 0.15, yt - 0.115, max(xa, xb) + 0.15, yt + 0.115)
        for xm, ye in ((xa, ya), (xb, yb)):
            f.rect("li", xm - 0.085, min(yt, ye) - 0.085, xm + 0.085, max(yt, ye) + 0.085)
            mcon(f, xm, yt)
    # Tie the diode's drain to the gate in li between the row and the ring
    diodes = [k for k, u in enumerate(units) if u[2]]
    if diodes:
        f.rect("li", xg - 0.085, y_tie - 0.165, xg + 0.085, yg)
        f.rect("li", xg - 0.085, y_tie - 0.165, mid(cc[diodes[-1]]) + 0.15, y_tie + 0.165)
    # Leave from the tops' drains in met1 through the near side of the ring
    y_exit = -0.6
    exits = {}
    for k, (name, drain, diode) in enumerate(units):
        xm = mid(cc[k])
        leads = drain not in exits
        end = y_exit if leads else y_tie - 0.2
        f.rect("met1", xm - WIRE / 2, end, xm + WIRE / 2, y_near)
        if diode:
            mcon(f, xm, y_tie)
        if leads:
            exits[drain] = f.pt(xm, y_exit)
    a, b = units[0][0], units[1][0]
    order = " ".join(f"{(a, b)[k]}/{j + 1}" for k, j in BOTTOMS[nb])
    print(f"mirror row {a} {b}: bottoms {order}, tops {a} {b}, {len(slots) + n} islands + 2 dummies, "
          f"{width:.2f} x {height:.2f} um")
    return {"w": width, "h": height, "exits": exits, "gate": f.pt(xg, yg)}


def input_pair(cell, x0, y0):
    """M1/M2 as ABBA fingers of 5/10 in one strip, a dummy island at each end, own n-well on tail."""
    f = Frame(cell, x0, y0)
    w, l = 5.0, 10.0
    dummy = [("c", w), ("g", w, l), ("c", w)]
    main = [("c", w)] + sum(([("g", w, l), ("c", w)] for _ in range(4)), [])
    x = 0.0
    cd0, gd0, _ = strip(f, x, 0, dummy, bus_side=0)
    x = cd0[-1][1] + GAP
    cm, gm, _ = strip(f, x, 0, main, bus_side=0)
    x = cm[-1][1] + GAP
    cd1, gd1, _ = strip(f, x, 0, dummy, bus_side=0)
    length = cd1[-1][1]
    hw = w / 2
    # Join the A gates (M1, inn) below the strip and the B gates (M2, inp) above it in poly
    a, b = [gm[0], gm[3]], [gm[1], gm[2]]
    for g in a:
        f.rect("poly", g[0], -hw - 0.9, g[1], -hw)
    for g in b:
        f.rect("poly", g[0], hw, g[1], hw + 0.9)
    f.rect("poly", a[0][0], -hw - 0.9, a[1][1], -hw - 0.4)
    f.rect("poly", b[0][0], hw + 0.4, b[1][1], hw + 0.9)
    xa, xb = (a[0][0] + a[0][1]) / 2, (b[0][0] + b[0][1]) / 2
    poly_contact(f, xa, -hw - 0.65)
    poly_contact(f, xb, hw + 0.65)
    f.label("met1", "inn", xa, -hw - 0.65)
    f.label("met1", "inp", xb, hw + 0.65)
    # Tap the well on tail along the top
    ytap = hw + 1.3
    tap_bar(f, -0.4, ytap, length + 0.4, ytap + TAPW, "n", False)
    f.rect("nwell", -1.0, -hw - 1.4, length + 1.0, ytap + TAPW + 0.6)
    f.rect("psdm", -0.2, -hw - 0.2, length + 0.2, hw + 0.2)
    f.rect("lvtn", -0.3, -hw - 0.3, length + 0.3, hw + 0.3)
    # Tie the dummies' gates, sources and drains to the tap
    for g in (gd0[0], gd1[0]):
        f.rect("poly", g[0], hw, g[1], hw + 0.9)
        xm = (g[0] + g[1]) / 2
        poly_contact(f, xm, hw + 0.65, met1=False)
        f.rect("li", xm - 0.085, hw + 0.65, xm + 0.085, ytap + 0.2)
    for c in cd0 + cd1:
        xm = (c[0] + c[1]) / 2
        contact(f, xm, 0, w, False, met1=False)
        f.rect("li", xm - 0.085, 0, xm + 0.085, ytap + 0.2)
    # Contact the fingers' sources and drains: d1 A tail B d2 B tail A d1
    nets = ["d1", "tail", "d2", "tail", "d1"]
    ports = {}
    for c, net in zip(cm, nets):
        xm = (c[0] + c[1]) / 2
        contact(f, xm, 0, w, False)
        if net == "tail":
            f.rect("li", xm - 0.085, 0, xm + 0.085, ytap + 0.2)
            ports.setdefault("tail", []).append(f.pt(xm, ytap + TAPW + 1.0))
            f.rect("met1", xm - WIRE / 2, 0, xm + WIRE / 2, ytap + TAPW + 1.0)
        else:
            ports.setdefault(net, []).append(f.pt(xm, -hw - 1.6))
            f.rect("met1", xm - WIRE / 2, -hw - 1.6, xm + WIRE / 2, 0)
    print(f"input pair: M1 M2 M2 M1 fingers of 5/10 with end dummies, {length + 2:.2f} x "
          f"{ytap + TAPW + 0.6 + hw + 1.4:.2f} um")
    return {"w": length + 2.0, "ports": ports}


def channel(cell, lines, drops):
    """Horizontal met2 lines at given y; met1 drops from (x, y_end) to their line, via at the line."""
    f = Frame(cell)
    for net, y in lines.items():
        xs = [x for n, x, _ in drops if n == net]
        f.rect("met2", min(xs) - 0.25, y - WIRE / 2, max(xs) + 0.25, y + WIRE / 2)
        f.label("met2", net, min(xs), y)
        print(f"channel: {net} line {max(xs) - min(xs) + 0.5:.1f} um")
    vias = []
    for net, x, y_end in drops:
        y = lines[net]
        if y < y_end:
            f.rect("met1", x - WIRE / 2, y - 0.25, x + WIRE / 2, y_end)
        else:
            f.rect("met1", x - WIRE / 2, y_end, x + WIRE / 2, y + 0.25)
        # Share one via between drops of a net that land side by side
        if all(abs(x - xv) > 0.5 or yv != y for xv, yv in vias):
            via(f, x, y)
            vias.append((x, y))
    # Check that no drop from above meets one from below
    for n1, x1, e1 in drops:
        for n2, x2, e2 in drops:
            if n1 != n2 and abs(x1 - x2) < WIRE + 0.14:
                lo1, hi1 = sorted((lines[n1], e1))
                lo2, hi2 = sorted((lines[n2], e2))
                if lo1 < hi2 + 0.14 and lo2 < hi1 + 0.14:
                    print(f"warning: drops of {n1} and {n2} meet at x = {x1:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Draw the ibf_ota layout")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    lib = gdstk.Library("ibf_ota", unit=1e-6, precision=5e-9)
    cell = lib.new_cell("ibf_ota")

    # Row C: the mirror rows, drains up to the channel: NMOS in p-tap rings on the vss rail,
    # M11/M12 in a vdd n-well at the right end
    hc = group_height(2)
    x = X_ROW_C
    g1 = mirror_group(cell, x, hc, [("M5", "d1", False), ("M6", "d2", False)], "n", 1.0, 2, flip=True)
    x += g1["w"]
    g3 = mirror_group(cell, x, hc, [("M8", "d2", True), ("M10", "out", False)], "n", 1.0, 2, flip=True)
    x += g3["w"]
    g2 = mirror_group(cell, x, hc, [("M7", "d1", True), ("M9", "fold", False)], "n", 1.0, 2, flip=True)
    x += g2["w"]
    f = Frame(cell)
    f.rect("met1", X_ROW_C, 0, x, TAPW)
    f.label("met1", "vss", X_ROW_C + 1.0, TAPW / 2)
    x += 1.0
    g4 = mirror_group(cell, x, hc, [("M11", "fold", True), ("M12", "out", False)], "p", 0.65, 3, flip=True,
                      metal_sides=("top", "right"))
    x_vdd = x + g4["w"] - TAPW / 2
    # Bring vbn, the M5/M6 gate, to the left edge in met2
    xg, yg = g1["gate"]
    via(f, xg, yg)
    f.rect("met2", 0, yg - WIRE / 2, xg + 0.25, yg + WIRE / 2)
    f.label("met2", "vbn", 0.3, yg)

    # Order the channel lines so that d1, d2 and fold run beside lines they barely overlap
    y_lines = hc + 1.2
    lines = {n: y_lines + PITCH * i for i, n in enumerate(("out", "d2", "fold", "d1"))}

    # Row B: the input pair in its own n-well, above the channel
    y_b = y_lines + PITCH * len(lines) + 0.8
    pair = input_pair(cell, X_PAIR, y_b + 3.9)
    row_b_top = y_b + 3.9 + 5.0 / 2 + 1.3 + TAPW + 0.6

    # Row A: the tail sources, with the tail line below them
    y_tail = row_b_top + 0.8
    y_a = y_tail + 1.2
    pa = tail_sources(cell, 0.0, y_a)

    # Drop the drains onto their lines
    drops = [(net, x, y) for g in (g1, g3, g2, g4) for net, (x, y) in g["exits"].items()]
    drops += [(net, x, y) for net in ("d1", "d2") for x, y in pair["ports"][net]]
    channel(cell, lines, drops)
    # Join tail: the pair's sources and well, the M13 drains
    tails = pair["ports"]["tail"]
    xt, yt = pa["tail"]
    f.rect("met2", min(x for x, _ in tails) - 0.25, y_tail - WIRE / 2, xt + WIRE / 2, y_tail + WIRE / 2)
    f.rect("met2", xt - WIRE / 2, y_tail - WIRE / 2, xt + WIRE / 2, yt + 0.25)
    for x, y in tails:
        f.rect("met1", x - WIRE / 2, y - 0.1, x + WIRE / 2, y_tail + 0.25)
        via(f, x, y_tail)
    f.label("met2", "tail", xt, y_tail)
    # Tie the M11/M12 ring to the vdd ring up the right side
    f.rect("met1", x_vdd - TAPW / 2, hc / 2, x_vdd + TAPW / 2, y_a + TAPW)

    bb = cell.bounding_box()
    w, h = bb[1][0] - bb[0][0], bb[1][1] - bb[0][1]
    print(f"cell ibf_ota: {w:.2f} x {h:.2f} um, {w * h:.0f} um2")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
