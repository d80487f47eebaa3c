"""Layout of adaptive_ota_pair: the input pair as a two-row common-centroid array, and the tail."""

import gdstk

from .primitives import Shapes, mos_row, snap, tap_ring, via1
from .rules import rule

CELL = "adaptive_ota_pair"
PORTS = ("inp", "inn", "d1", "d2", "tail", "vbn", "vss")

# Unit order of the two rows; A is M1 (gate inp, drain d1), B is M2 (gate inn, drain d2).
ROWS = ("ABBA", "BAAB")
UNIT_NETS = {"A": ("inp", "d1"), "B": ("inn", "d2")}

LINE_WIDTH = 0.30
LINE_PITCH = 0.50
LINE_OFFSET = 0.60     # first channel line below the diffusion edge
GATE_LINE_OFFSET = 1.0  # first gate line above the diffusion edge
JUMPER_PITCH = 0.60
RING_MARGIN = 0.60


def row_nets(order):
    """Gate net of every finger and net of every strip for one row, with a dummy at each end.

    Each unit is source, gate, drain, gate, source, so the row ends on the tail and each
    dummy has the tail on both sides (a shorted device) with its gate on vss.
    """
    gates = ["vss"]
    sd = ["tail", "tail"]
    for unit in order:
        gate, drain = UNIT_NETS[unit]
        gates += [gate, gate]
        sd += [drain, "tail"]
    gates.append("vss")
    sd.append("tail")
    return gates, sd


def hline(shapes, y, x0, x1, layer="met2"):
    return shapes.add(layer, x0, y - LINE_WIDTH / 2, x1, y + LINE_WIDTH / 2)


def drop(shapes, x, y_from, y_to):
    """A met1 strap from a source/drain strip to a met2 line, with the via at the line."""
    half = rule("ct.1_a") / 2 + rule("791_m1.4")
    shapes.add("met1", x - half, y_from, x + half, y_to)
    via1(shapes, x, y_to)


def gate_strap(shapes, head, x, y_line):
    """mcon on a gate head's li, and a met1 strap from it to a met2 line."""
    ct = rule("ct.1_a")
    y = head.cy
    shapes.add("mcon", x - ct / 2, y - ct / 2, x + ct / 2, y + ct / 2)
    half_x = ct / 2 + rule("m1.5")
    below = ct / 2 + rule("791_m1.4")
    if y_line > y:
        shapes.add("met1", x - half_x, y - below, x + half_x, y_line)
    else:
        shapes.add("met1", x - half_x, y_line, x + half_x, y + below)
    via1(shapes, x, y_line)


def build(sizes):
    """Shapes of the whole cell from the hand calculation's sizes."""
    device = sizes["device"]
    w, l = sizes["finger_w_um"], sizes["l_um"]
    shapes = Shapes()

    rows = []
    for order in ROWS:
        gates, sd = row_nets(order)
        rows.append(mos_row(device, w, l, gates, sd))
    channel = 2 * LINE_OFFSET + 5 * LINE_PITCH
    x0 = 0.0
    x1 = rows[0].diff.x1

    # row 0 sits above the channel, row 1 below it with its heads turned down
    shapes.extend(rows[0].shapes)
    y_bottom = -channel
    shapes.extend(rows[1].shapes, dy=y_bottom, mirror_y=True)

    lines = {}
    for index, net in enumerate(("tail", "d1", "d2")):
        lines[(0, net)] = -LINE_OFFSET - index * LINE_PITCH
        lines[(1, net)] = y_bottom + LINE_OFFSET + index * LINE_PITCH
    for index, net in enumerate(("inp", "inn")):
        lines[(0, net)] = w + GATE_LINE_OFFSET + index * LINE_PITCH
        lines[(1, net)] = y_bottom - w - GATE_LINE_OFFSET - index * LINE_PITCH

    # sources and drains drop into the channel lines
    for side, row in enumerate(rows):
        for net, x, strip in row.sd:
            if side == 0:
                drop(shapes, x, strip.y0, lines[(0, net)])
            else:
                drop(shapes, x, y_bottom - strip.y1, lines[(1, net)])

    # gate heads strap out to the gate lines; dummy heads go to the ring in li
    dummy_heads = []
    for side, row in enumerate(rows):
        for net, run, head in row.heads:
            if side == 1:
                head = head.mirrored_y().moved(0, y_bottom)
            if net == "vss":
                dummy_heads.append(head)
                continue
            x = row.gates[run[0]][1].cx
            gate_strap(shapes, head, x, lines[(side, net)])

    # jumpers join each net's line above and below the array
    jumpers = {"inp": x0 - JUMPER_PITCH - 0.2, "d1": x0 - 2 * JUMPER_PITCH - 0.2,
               "tail": x0 - 3 * JUMPER_PITCH - 0.2,
               "inn": x1 + JUMPER_PITCH + 0.2, "d2": x1 + 2 * JUMPER_PITCH + 0.2}
    half = rule("via.1a_a") / 2 + rule("via.4a")
    for net, jx in jumpers.items():
        y_a, y_b = lines[(0, net)], lines[(1, net)]
        shapes.add("met1", jx - half, min(y_a, y_b), jx + half, max(y_a, y_b))
        via1(shapes, jx, y_a)
        via1(shapes, jx, y_b)

    # the tail transistor to the right, inside the channel
    tail_x = x1 + 3 * JUMPER_PITCH + 0.8
    tail = mos_row(device, sizes["tail_finger_w_um"], sizes["tail_l_um"],
                   ["vbn"] * sizes["tail_fingers"],
                   ["vss" if i % 2 == 0 else "tail" for i in range(sizes["tail_fingers"] + 1)])
    tail_top = -LINE_OFFSET - 0.9
    tail_y = tail_top - tail.width
    shapes.extend(tail.shapes, dx=tail_x, dy=tail_y)
    tail_right = tail_x + tail.diff.x1

    ends = {}
    for (side, net), y in lines.items():
        left = jumpers.get(net, x0) if net in ("inp", "d1", "tail") else x0
        right = jumpers.get(net, x1) if net in ("inn", "d2") else x1
        if (side, net) == (1, "tail"):
            right = tail_right
        pad = rule("via.1a_a") / 2 + rule("met2.5")
        ends[(side, net)] = hline(shapes, y, min(left, x0) - pad, max(right, x1) + pad)

    # everything inside one p-tap ring on vss
    inner = shapes.bbox()
    rx0, ry0 = inner[0] - RING_MARGIN, inner[1] - RING_MARGIN
    rx1, ry1 = inner[2] + RING_MARGIN, inner[3] + RING_MARGIN
    ring, sides = tap_ring(rx0, ry0, rx1, ry1, kind="p")
    shapes.extend(ring)
    bottom_metal = sides[0]

    for net, x, strip in tail.sd:
        x += tail_x
        if net == "tail":
            drop(shapes, x, strip.y0 + tail_y, lines[(1, "tail")])
        else:
            half = rule("ct.1_a") / 2 + rule("791_m1.4")
            shapes.add("met1", x - half, bottom_metal.y0, x + half, strip.y1 + tail_y)
    vbn_pad = None
    for _, run, head in tail.heads:
        head = head.moved(tail_x, tail_y)
        x = tail.gates[run[0]][1].cx + tail_x
        ct = rule("ct.1_a")
        shapes.add("mcon", x - ct / 2, head.cy - ct / 2, x + ct / 2, head.cy + ct / 2)
        half_x = ct / 2 + rule("m1.5")
        vbn_pad = shapes.add("met1", x - half_x, head.cy - ct / 2 - rule("791_m1.4"),
                             x + half_x, head.cy + 0.6)

    for head in dummy_heads:
        if head.cx < (x0 + x1) / 2:
            shapes.add("li", rx0 - 0.1, head.y0, head.x1, head.y1)
        else:
            shapes.add("li", head.x0, head.y0, rx1 + 0.1, head.y1)

    # ports, labelled on metal in the top cell
    for net in ("inp", "inn"):
        shapes.label("met2", net, ends[(0, net)])
    for net in ("d1", "d2", "tail"):
        shapes.label("met2", net, ends[(0, net)])
    shapes.label("met1", "vbn", vbn_pad)
    shapes.label("met1", "vss", bottom_metal)
    return shapes


def write_gds(sizes, path):
    shapes = build(sizes)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(shapes.to_cell(CELL))
    library.write_gds(str(path))
    return path
