"""Our own sky130 device primitives: MOS rows, contacts, tap rings and labels, drawn with gdstk."""

import math
from dataclasses import dataclass, field

import gdstk

from .. import kit
from .rules import GRID, LAYERS, rule

MOS_DEVICES = {
    "nfet_01v8_lvt": {"implant": "nsdm", "lvt": True, "well": None},
    "pfet_01v8_lvt": {"implant": "psdm", "lvt": True, "well": "nwell"},
}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.y0, self.x1, self.y1 = (snap(v) for v in (self.x0, self.y0, self.x1, self.y1))
        if self.x1 < self.x0:
            self.x0, self.x1 = self.x1, self.x0
        if self.y1 < self.y0:
            self.y0, self.y1 = self.y1, self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_y(self):
        return Rect(self.layer, self.x0, -self.y1, self.x1, -self.y0)


@dataclass
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass
class Shapes:
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def extend(self, other, dx=0.0, dy=0.0, mirror_y=False):
        for rect in other.rects:
            rect = rect.mirrored_y() if mirror_y else rect
            self.rects.append(rect.moved(dx, dy))
        for label in other.labels:
            y = -label.y if mirror_y else label.y
            self.labels.append(Label(label.layer, label.text, snap(label.x + dx), snap(y + dy)))

    def label(self, metal, text, rect):
        """A port: pin shape and text on the metal's own purposes, centred on rect."""
        self.add(f"{metal}.pin", rect.x0, rect.y0, rect.x1, rect.y1)
        self.labels.append(Label(f"{metal}.label", text, snap(rect.cx), snap(rect.cy)))

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        return (min(r.x0 for r in chosen), min(r.y0 for r in chosen),
                max(r.x1 for r in chosen), max(r.y1 for r in chosen))

    def to_cell(self, name):
        cell = gdstk.Cell(name)
        for rect in self.rects:
            layer, datatype = LAYERS[rect.layer]
            cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=layer, datatype=datatype))
        for label in self.labels:
            layer, datatype = LAYERS[label.layer]
            cell.add(gdstk.Label(label.text, (label.x, label.y), layer=layer, texttype=datatype))
        return cell


def cut_positions(start, stop, size, space):
    """Centres of as many cuts of one size as fit between start and stop, centred."""
    count = int(math.floor((stop - start + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    # Keep every cut on the grid: round the first centre so the cut edges land on it.
    first = snap(first - size / 2) + size / 2
    return [round(first + i * (size + space), 6) for i in range(count)]


def cuts(shapes, layer, x0, y0, x1, y1, size, space):
    """Fill the box with a grid of square cuts; returns how many were placed."""
    placed = 0
    for cx in cut_positions(x0, x1, size, space):
        for cy in cut_positions(y0, y1, size, space):
            shapes.add(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            placed += 1
    return placed


def via_stack(shapes, x, y, top="met2"):
    """mcon from li up to met1, and via to met2 when asked, centred on (x, y)."""
    ct, via = rule("ct.1_a"), rule("via.1a_a")
    shapes.add("li", x - ct / 2, y - ct / 2 - rule("li.5"), x + ct / 2, y + ct / 2 + rule("li.5"))
    shapes.add("mcon", x - ct / 2, y - ct / 2, x + ct / 2, y + ct / 2)
    pad_x = max(ct / 2 + rule("791_m1.4"), via / 2 + rule("via.4a"))
    pad_y = max(ct / 2 + rule("m1.5"), via / 2 + rule("via.5a"))
    shapes.add("met1", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
    if top == "met2":
        shapes.add("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        shapes.add("met2", x - via / 2 - rule("m2.4"), y - via / 2 - rule("met2.5"),
                   x + via / 2 + rule("m2.4"), y + via / 2 + rule("met2.5"))


def via1(shapes, x, y):
    """A via between met1 and met2 with its landing pads."""
    via = rule("via.1a_a")
    shapes.add("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
    shapes.add("met1", x - via / 2 - rule("via.4a"), y - via / 2 - rule("via.5a"),
               x + via / 2 + rule("via.4a"), y + via / 2 + rule("via.5a"))
    shapes.add("met2", x - via / 2 - rule("m2.4"), y - via / 2 - rule("met2.5"),
               x + via / 2 + rule("m2.4"), y + via / 2 + rule("met2.5"))


def sd_width():
    """Width of a contacted source or drain strip between two gates."""
    return 2 * rule("licon.11") + rule("licon.1")


def end_width():
    """Diffusion past the outer gate: the contact, its gap to the gate and its enclosure."""
    return max(rule("poly.7"), rule("licon.11") + rule("licon.1") + rule("licon.5c"))


def head_gap(device):
    """Space from the diffusion to a gate contact, larger over p diffusion."""
    if MOS_DEVICES[device]["implant"] == "psdm":
        return max(rule("licon.14"), rule("licon.9 + psdm.5a"))
    return rule("licon.14")


def head_height(device):
    """Height of a gate contact head above the diffusion, to the top of its poly."""
    return head_gap(device) + rule("licon.1") + rule("licon.8a")


@dataclass
class Row:
    """One diffusion strip with its gates. Nets are given per finger and per source/drain strip."""

    shapes: Shapes
    sd: list        # (net, x centre, met1 Rect over the strip)
    heads: list     # (net, [finger indexes], li Rect of the head)
    gates: list     # (net, poly Rect of the gate over diffusion)
    diff: Rect
    width: float
    length: float


def mos_row(device, w, l, gates, sd, implants=True, head_nets=None):
    """Draw a row of fingers along x, diffusion from y = 0 to w, gate heads above it.

    gates names the gate net of each finger and sd the net of each of the len(gates) + 1
    source and drain strips. Neighbouring fingers of one gate net share one contact head.
    The caller mirrors the row to put the heads below.
    """
    if device not in MOS_DEVICES:
        raise kit.KitError(f"no layout primitive for device '{device}'")
    kit.check_size(device, w, l)
    if len(sd) != len(gates) + 1 or not gates:
        raise ValueError(f"{device}: {len(gates)} fingers need {len(gates) + 1} source/drain nets, got {len(sd)}")
    if l < rule("poly.1a") or (device == "pfet_01v8_lvt" and l < rule("poly.1b")):
        raise kit.KitError(f"{device}: L = {l} um is below the kit's minimum gate length")

    shapes = Shapes()
    w, l = snap(w), snap(l)
    inner, outer = sd_width(), end_width()
    licon, ct = rule("licon.1"), rule("ct.1_a")

    # source and drain strips, then gates
    strips = []
    x = 0.0
    for index in range(len(gates) + 1):
        width = outer if index in (0, len(gates)) else inner
        strips.append((x, x + width))
        x += width
        if index < len(gates):
            x += l
    total = x
    diff = shapes.add("diff", 0, 0, total, w)

    gate_rects = []
    for index, net in enumerate(gates):
        gx0 = strips[index][1]
        gate_rects.append((net, Rect("poly", gx0, 0, gx0 + l, w)))

    # contacts on each strip, li over them, mcon and met1 over the li
    sd_out = []
    for index, (sx0, sx1) in enumerate(strips):
        if index == 0:
            cx = sx1 - rule("licon.11") - licon / 2
        elif index == len(gates):
            cx = sx0 + rule("licon.11") + licon / 2
        else:
            cx = (sx0 + sx1) / 2
        margin = rule("licon.5c")
        ys = cut_positions(margin, w - margin, licon, rule("licon.2"))
        if not ys:
            raise kit.KitError(f"{device}: W = {w} um leaves no room for a source/drain contact")
        for cy in ys:
            shapes.add("licon", cx - licon / 2, cy - licon / 2, cx + licon / 2, cy + licon / 2)
        li = shapes.add("li", cx - licon / 2, ys[0] - licon / 2 - rule("li.5"),
                        cx + licon / 2, ys[-1] + licon / 2 + rule("li.5"))
        mys = cut_positions(li.y0, li.y1, ct, rule("ct.2"))
        for cy in mys:
            shapes.add("mcon", cx - ct / 2, cy - ct / 2, cx + ct / 2, cy + ct / 2)
        half = ct / 2 + rule("791_m1.4")
        my0, my1 = mys[0] - ct / 2 - rule("m1.5"), mys[-1] + ct / 2 + rule("m1.5")
        short = rule("m1.6") / (2 * half) - (my1 - my0)
        if short > 0:
            my0, my1 = my0 - snap_up(short / 2), my1 + snap_up(short / 2)
        met1 = shapes.add("met1", cx - half, my0, cx + half, my1)
        sd_out.append((sd[index], cx, met1))

    # gate poly runs from below the diffusion up into the heads
    gap = head_gap(device)
    head_bottom = w + gap - rule("licon.8a")
    head_top = w + head_height(device)
    for _, gate in gate_rects:
        shapes.add("poly", gate.x0, -rule("poly.8"), gate.x1, head_top)

    # one head per run of fingers on the same net
    heads = []
    index = 0
    while index < len(gates):
        run = [index]
        while run[-1] + 1 < len(gates) and gates[run[-1] + 1] == gates[index]:
            run.append(run[-1] + 1)
        x0 = gate_rects[run[0]][1].x0
        x1 = gate_rects[run[-1]][1].x1
        pad = max(0.0, (licon + 2 * rule("licon.8a") - (x1 - x0)) / 2)
        x0, x1 = x0 - pad, x1 + pad
        shapes.add("poly", x0, head_bottom, x1, head_top)
        cy = w + gap + licon / 2
        xs = cut_positions(x0 + rule("licon.8a"), x1 - rule("licon.8a"), licon, rule("licon.2"))
        for cx in xs:
            shapes.add("licon", cx - licon / 2, cy - licon / 2, cx + licon / 2, cy + licon / 2)
        li = shapes.add("li", xs[0] - licon / 2 - rule("li.5"), cy - licon / 2,
                        xs[-1] + licon / 2 + rule("li.5"), cy + licon / 2)
        heads.append((gates[index], run, li))
        index = run[-1] + 1

    # nitride cut over the heads, kept clear of the diffusion contacts
    npc_margin = rule("npc.grow")
    npc_y0 = w + gap - npc_margin
    npc_y1 = w + gap + licon + npc_margin
    shapes.add("npc", min(h[2].x0 for h in heads) - npc_margin, npc_y0,
               max(h[2].x1 for h in heads) + npc_margin, max(npc_y1, npc_y0 + rule("npc.1")))

    if implants:
        draw_implants(shapes, device, diff)

    return Row(shapes, sd_out, heads, gate_rects, diff, w, l)


def implant_enclosure(implant):
    """The kit's least enclosure of diffusion or tap by an implant (nsd.5a, psd.5a)."""
    return rule({"nsdm": "nsd.5a", "psdm": "psd.5a"}[implant])


def draw_implants(shapes, device, diff):
    """Source/drain implant, threshold implant and well around a diffusion box."""
    spec = MOS_DEVICES[device]
    grow = implant_enclosure(spec["implant"])
    shapes.add(spec["implant"], diff.x0 - grow, diff.y0 - grow, diff.x1 + grow, diff.y1 + grow)
    if spec["lvt"]:
        grow = rule("lvtn.grow")
        shapes.add("lvtn", diff.x0 - grow, diff.y0 - grow, diff.x1 + grow, diff.y1 + grow)
    if spec["well"]:
        grow = rule("diff/tap.8")
        shapes.add("nwell", diff.x0 - grow, diff.y0 - grow, diff.x1 + grow, diff.y1 + grow)


def mos(device, w, l, nf=1):
    """A plain transistor of nf fingers of width w: sources and drains alternate, s first."""
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise kit.KitError(f"{device}: finger count {nf!r} is not a positive whole number")
    sd = ["s" if i % 2 == 0 else "d" for i in range(nf + 1)]
    return mos_row(device, w, l, ["g"] * nf, sd)


def tap_ring(x0, y0, x1, y1, kind="p", width=None):
    """A closed tap ring whose inner edge is the box (x0, y0, x1, y1), with li and met1 over it.

    Returns the shapes and the met1 ring's four sides.
    """
    shapes = Shapes()
    licon, ct = rule("licon.1"), rule("ct.1_a")
    width = width or snap_up(licon + 2 * rule("licon.7"))
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [
        (ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1),  # bottom, top
        (ox0, y0, x0, y1), (x1, y0, ox1, y1),      # left, right
    ]
    implant = "psdm" if kind == "p" else "nsdm"
    grow = implant_enclosure(implant)
    metal_sides = []
    for index, (a, b, c, d) in enumerate(sides):
        shapes.add("tap", a, b, c, d)
        # the implant encloses the tap on every edge, the ring's inner edge included
        shapes.add(implant, a - grow, b - grow, c + grow, d + grow)
        shapes.add("li", a, b, c, d)
        metal_sides.append(shapes.add("met1", a, b, c, d))
        # contacts along the side, clear of the corners where the sides overlap
        if index < 2:
            lx0, lx1, ly0, ly1 = x0, x1, b, d
        else:
            lx0, lx1, ly0, ly1 = a, c, y0 + rule("licon.2"), y1 - rule("licon.2")
        enclosure = rule("licon.5a")
        cuts(shapes, "licon", lx0 + enclosure, ly0 + enclosure, lx1 - enclosure, ly1 - enclosure,
             licon, rule("licon.2"))
        enclosure = rule("791_m1.4")
        cuts(shapes, "mcon", lx0 + enclosure, ly0 + enclosure, lx1 - enclosure, ly1 - enclosure,
             ct, rule("ct.2"))
    if kind == "n":
        grow = rule("diff/tap.10")
        shapes.add("nwell", ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)
    return shapes, metal_sides


def gate_area(cell, device_layers=("diff", "poly")):
    """Drawn gate area in um2: poly over diffusion, measured on the cell's polygons."""
    diff_layer = LAYERS[device_layers[0]]
    poly_layer = LAYERS[device_layers[1]]
    flat = cell.copy(cell.name + "_flat").flatten()
    diff = [p for p in flat.polygons if (p.layer, p.datatype) == diff_layer]
    poly = [p for p in flat.polygons if (p.layer, p.datatype) == poly_layer]
    if not diff or not poly:
        raise ValueError(f"cell {cell.name} has no diffusion or no poly")
    diff = gdstk.boolean(diff, [], "or")
    poly = gdstk.boolean(poly, [], "or")
    return sum(p.area() for p in gdstk.boolean(diff, poly, "and"))
