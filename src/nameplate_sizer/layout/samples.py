"""primitive_samples: a test structure of our MOS primitives at the edges of their range.

Each device has its gate, sources and drains on their own labelled pins, so DRC and LVS see
every primitive on its own. The PMOS devices sit in one n-tap ring on vdd and everything sits
in one p-tap ring on vss.
"""

import gdstk

from .pair import drop, hline
from .primitives import Shapes, mos, tap_ring
from .rules import rule

CELL = "primitive_samples"
# device, finger width, length, fingers
DEVICES = (
    ("nfet_01v8_lvt", 0.42, 0.15, 1),
    ("nfet_01v8_lvt", 0.42, 0.15, 4),
    ("pfet_01v8_lvt", 0.42, 0.35, 1),
    ("pfet_01v8_lvt", 2.0, 1.0, 3),
)
GAP = 2.5
WELL_GAP = 2.0
SOURCE_LINE = -0.8
DRAIN_LINE = -1.4
MARGIN = 0.6


def ports():
    names = []
    for index in range(1, len(DEVICES) + 1):
        names += [f"g{index}", f"s{index}", f"d{index}"]
    return names + ["vdd", "vss"]


def place(shapes, index, device, w, l, nf, x):
    """One device at x with its gate pad and its source and drain lines; returns its right edge."""
    row = mos(device, w, l, nf)
    shapes.extend(row.shapes, dx=x)
    right = x + row.diff.x1
    pad = rule("via.1a_a") / 2 + rule("met2.5")
    lines = {"s": hline(shapes, SOURCE_LINE, x - pad, right + pad),
             "d": hline(shapes, DRAIN_LINE, x - pad, right + pad)}
    for net, cx, strip in row.sd:
        drop(shapes, cx + x, strip.y0, SOURCE_LINE if net == "s" else DRAIN_LINE)
    _, _, head = row.heads[0]
    gx = head.cx + x
    ct = rule("ct.1_a")
    shapes.add("mcon", gx - ct / 2, head.cy - ct / 2, gx + ct / 2, head.cy + ct / 2)
    half = ct / 2 + rule("m1.5")
    gate = shapes.add("met1", gx - half, head.cy - ct / 2 - rule("791_m1.4"), gx + half, head.cy + 0.6)
    shapes.label("met1", f"g{index}", gate)
    shapes.label("met2", f"s{index}", lines["s"])
    shapes.label("met2", f"d{index}", lines["d"])
    return right


def build():
    shapes = Shapes()
    x = 0.0
    well_start = None
    for index, (device, w, l, nf) in enumerate(DEVICES, start=1):
        if device.startswith("pfet") and well_start is None:
            x += WELL_GAP
            well_start = x
        x = place(shapes, index, device, w, l, nf, x) + GAP

    # one n-tap ring on vdd around the PMOS devices
    pmos = Shapes(rects=[r for r in shapes.rects if r.x0 >= well_start - 1.0])
    px0, py0, px1, py1 = pmos.bbox()
    ring, sides = tap_ring(px0 - MARGIN, py0 - MARGIN, px1 + MARGIN, py1 + MARGIN, kind="n")
    shapes.extend(ring)
    shapes.label("met1", "vdd", sides[1])

    # one p-tap ring on vss around everything
    ax0, ay0, ax1, ay1 = shapes.bbox()
    ring, sides = tap_ring(ax0 - MARGIN, ay0 - MARGIN, ax1 + MARGIN, ay1 + MARGIN, kind="p")
    shapes.extend(ring)
    shapes.label("met1", "vss", sides[0])
    return shapes


def write_gds(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build().to_cell(CELL))
    library.write_gds(str(path))
    return path
