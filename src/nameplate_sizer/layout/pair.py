"""Layout of adaptive_ota_pair: the PMOS input pair as a common-centroid array in its own n-well
on the tail, and the PMOS tail in a second n-well on vdd."""

from pathlib import Path

import gdstk
import yaml

from .primitives import Shapes, mos_row, snap, tap_ring, via1, via_stack
from .rules import rule

CELL = "adaptive_ota_pair"
PORTS = ("inp", "inn", "d1", "d2", "tail", "vbp", "vdd", "vss")
SIZED = Path("blocks/adaptive_ota/sized.yaml")

# A is M1 (gate inp, drain d1), B is M2 (gate inn, drain d2). A capital is a two-finger unit
# that shares its drain, a small letter one finger whose drain is the end of its island.
UNIT_NETS = {"A": ("inp", "d1"), "B": ("inn", "d2")}
WELL = "tail"
# The upper row is two islands, each ending in a single finger at the middle of the array, and
# the lower row is one island. The singles carry the odd finger of each side.
UPPER = ("BBAABAAAa", "bBBBABBAA")
LOWER = "ABBAABBAABBAABBAABBA"

LINE_WIDTH = 0.30
LINE_PITCH = 0.50
LINE_OFFSET = 0.60     # first channel line below the diffusion edge
GATE_LINE_OFFSET = 1.0  # first gate line above the diffusion edge
JUMPER_PITCH = 0.60
RING_MARGIN = 0.60
WELL_GAP = 1.8          # between the outer edges of the two n-tap rings
TAIL_CHANNEL = 1.7


def load_sizes(path=SIZED):
    """The pair's and the tail's devices from a sized design."""
    devices = yaml.safe_load(Path(path).read_text())["devices"]
    return {part: {key: devices[part][key] for key in ("device", "w", "l", "fingers")} for part in ("pair", "tail")}


def row_nets(order):
    """Gate net of every finger and net of every strip for one island, with a dummy at each end.

    A dummy beside a two-finger unit has the well net on its gate and both sides. A dummy beside
    a single finger has its gate on the well net and the single's drain on both sides.
    """
    for index, unit in enumerate(order):
        if unit.islower() and 0 < index < len(order) - 1:
            raise ValueError(f"island {order}: a single finger can only end an island")
    gates = [WELL]
    if order[0].islower():
        sd = [UNIT_NETS[order[0].upper()][1]] * 2
    else:
        sd = [WELL, WELL]
    for index, unit in enumerate(order):
        gate, drain = UNIT_NETS[unit.upper()]
        if unit.isupper():
            gates += [gate, gate]
            sd += [drain, WELL]
        elif index == 0:
            gates.append(gate)
            sd.append(WELL)
        else:
            gates.append(gate)
            sd.append(drain)
    gates.append(WELL)
    sd.append(sd[-1])
    return gates, sd


def fingers_per_side(islands):
    counts = {unit: 0 for unit in UNIT_NETS}
    for order in islands:
        for unit in order:
            counts[unit.upper()] += 2 if unit.isupper() else 1
    return counts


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


def place_upper(rows, lower_width):
    """x offsets of the two upper islands, mirrored about the lower row's middle.

    Moving the islands apart shifts A and B the opposite way, so the spread at which both
    centroids meet is solved for and then put on the grid.
    """
    middle = lower_width / 2

    def offsets(spread):
        return (spread, 2 * middle - spread - rows[1].diff.x1)

    def imbalance(spread):
        total = 0.0
        for row, dx in zip(rows, offsets(spread)):
            for net, gate in row.gates:
                if net == UNIT_NETS["A"][0]:
                    total += gate.cx + dx
                elif net == UNIT_NETS["B"][0]:
                    total -= gate.cx + dx
        return total

    slope = imbalance(1.0) - imbalance(0.0)
    if abs(slope) < 1e-9:
        raise ValueError("the upper islands hold A and B alike, so no spread brings their centroids together")
    left, right = offsets(snap(-imbalance(0.0) / slope))
    if right - (left + rows[0].diff.x1) < rule("difftap.3"):
        raise ValueError("the upper islands overlap at the spread that centres A and B")
    return left, right


def draw_pair(shapes, device, w, l):
    """The two rows of the pair with their lines and jumpers; returns the lines' met2 ends and the
    heads of the dummies that go to the ring."""
    upper = [mos_row(device, w, l, *row_nets(order)) for order in UPPER]
    lower = mos_row(device, w, l, *row_nets(LOWER))
    x0, x1 = 0.0, lower.diff.x1
    placed = [(row, dx, 0) for row, dx in zip(upper, place_upper(upper, x1))] + [(lower, 0.0, 1)]
    x0 = min(x0, placed[0][1])
    x1 = max(x1, placed[1][1] + upper[1].diff.x1)

    # the upper row sits above the channel, the lower one below it with its heads turned down
    channel = 2 * LINE_OFFSET + 5 * LINE_PITCH
    y_bottom = -channel
    for row, dx, side in placed:
        if side == 0:
            shapes.extend(row.shapes, dx=dx)
        else:
            shapes.extend(row.shapes, dx=dx, dy=y_bottom, mirror_y=True)

    lines = {}
    for index, net in enumerate((WELL, "d1", "d2")):
        lines[(0, net)] = -LINE_OFFSET - index * LINE_PITCH
        lines[(1, net)] = y_bottom + LINE_OFFSET + index * LINE_PITCH
    for index, net in enumerate(("inp", "inn")):
        lines[(0, net)] = w + GATE_LINE_OFFSET + index * LINE_PITCH
        lines[(1, net)] = y_bottom - w - GATE_LINE_OFFSET - index * LINE_PITCH

    # sources and drains drop into the channel lines
    for row, dx, side in placed:
        for net, x, strip in row.sd:
            y_from = strip.y0 if side == 0 else y_bottom - strip.y1
            drop(shapes, x + dx, y_from, lines[(side, net)])

    # Gate heads strap out to the gate lines. A dummy beside a single sits in the middle of the
    # array, so its head straps down across its own gate to the tail line; the others reach the
    # ring in li.
    ring_heads = []
    for row, dx, side in placed:
        sd_nets = [net for net, _, _ in row.sd]
        for net, run, head in row.heads:
            head = head.moved(dx, 0) if side == 0 else head.mirrored_y().moved(dx, y_bottom)
            x = snap(row.gates[run[0]][1].cx + dx)
            if net != WELL:
                gate_strap(shapes, head, x, lines[(side, net)])
            elif sd_nets[run[0]] != WELL:
                gate_strap(shapes, head, x, lines[(side, WELL)])
            else:
                ring_heads.append(head)

    # jumpers join each net's line above and below the array
    jumpers = {"inp": x0 - JUMPER_PITCH - 0.2, "d1": x0 - 2 * JUMPER_PITCH - 0.2,
               WELL: x0 - 3 * JUMPER_PITCH - 0.2,
               "inn": x1 + JUMPER_PITCH + 0.2, "d2": x1 + 2 * JUMPER_PITCH + 0.2}
    half = rule("via.1a_a") / 2 + rule("via.4a")
    for net, jx in jumpers.items():
        y_a, y_b = lines[(0, net)], lines[(1, net)]
        shapes.add("met1", jx - half, min(y_a, y_b), jx + half, max(y_a, y_b))
        via1(shapes, jx, y_a)
        via1(shapes, jx, y_b)

    ends = {}
    pad = rule("via.1a_a") / 2 + rule("met2.5")
    for (side, net), y in lines.items():
        left = min(jumpers.get(net, x0), x0)
        right = max(jumpers.get(net, x1), x1)
        ends[(side, net)] = hline(shapes, y, left - pad, right + pad)
    return ends, ring_heads


def draw_tail(shapes, device, w, l, fingers):
    """The tail as two rows of vbp fingers around a channel that holds the tail and vdd lines.

    Both rows have the same strips, so each strip's drop joins its twin in the other row.
    Returns the tail line, the vdd line and the vbp jumper.
    """
    upper = fingers - fingers // 2
    rows = []
    for count in (upper, fingers - upper):
        sd = ["vdd" if index % 2 == 0 else WELL for index in range(count + 1)]
        rows.append(mos_row(device, w, l, ["vbp"] * count, sd))
    y_bottom = -TAIL_CHANNEL
    shapes.extend(rows[0].shapes)
    shapes.extend(rows[1].shapes, dy=y_bottom, mirror_y=True)
    lines = {WELL: -LINE_OFFSET, "vdd": -LINE_OFFSET - LINE_PITCH}

    for net, x, strip in rows[0].sd:
        drop(shapes, x, strip.y0, lines[net])
    for net, x, strip in rows[1].sd:
        drop(shapes, x, y_bottom - strip.y0, lines[net])

    # both gate heads run out in li to one met1 jumper on the right
    x1 = max(row.diff.x1 for row in rows)
    jx = x1 + JUMPER_PITCH
    heads = [rows[0].heads[0][2], rows[1].heads[0][2].mirrored_y().moved(0, y_bottom)]
    for head in heads:
        shapes.add("li", head.x0, head.y0, jx + rule("ct.1_a") / 2 + rule("li.5"), head.y1)
        via_stack(shapes, jx, head.cy, top="met1")
    half = rule("ct.1_a") / 2 + rule("791_m1.4")
    jumper = shapes.add("met1", jx - half, heads[1].cy, jx + half, heads[0].cy)

    pad = rule("via.1a_a") / 2 + rule("met2.5")
    xs = [x for _, x, _ in rows[0].sd + rows[1].sd]
    tail_line = hline(shapes, lines[WELL], min(xs) - pad, max(xs) + pad)
    vdd_line = hline(shapes, lines["vdd"], min(xs) - pad, max(xs) + pad)
    return tail_line, vdd_line, jumper


def build(sizes):
    """Shapes of the whole cell from the pair's and the tail's devices."""
    pair, tail = sizes["pair"], sizes["tail"]
    counts = fingers_per_side(UPPER + (LOWER,))
    if set(counts.values()) != {pair["fingers"]}:
        raise ValueError(f"the pair's array holds {counts['A']} fingers a side, the design asks for {pair['fingers']}")
    if pair["device"] != tail["device"] or not pair["device"].startswith("pfet"):
        raise ValueError("adaptive_ota_pair is drawn for a PMOS pair and a PMOS tail of one flavour")

    # the pair, in an n-tap ring on the tail
    shapes = Shapes()
    ends, ring_heads = draw_pair(shapes, pair["device"], pair["w"], pair["l"])
    inner = shapes.bbox()
    rx0, ry0 = inner[0] - RING_MARGIN, inner[1] - RING_MARGIN
    rx1, ry1 = inner[2] + RING_MARGIN, inner[3] + RING_MARGIN
    ring, pair_sides = tap_ring(rx0, ry0, rx1, ry1, kind="n")
    shapes.extend(ring)
    for head in ring_heads:
        if head.cx < (rx0 + rx1) / 2:
            shapes.add("li", rx0 - 0.1, head.y0, head.x1, head.y1)
        else:
            shapes.add("li", head.x0, head.y0, rx1 + 0.1, head.y1)
    left_side = pair_sides[2]
    tail_end = ends[(0, WELL)]
    hline(shapes, tail_end.cy, left_side.cx, tail_end.x0 + 0.1)
    via1(shapes, left_side.cx, tail_end.cy)

    # the tail below it, in an n-tap ring on vdd
    block = Shapes()
    tail_line, vdd_line, vbp = draw_tail(block, tail["device"], tail["w"], tail["l"], tail["fingers"])
    bx0, by0, bx1, by1 = block.bbox()
    width = pair_sides[0].y1 - pair_sides[0].y0
    dx = snap((rx0 + rx1) / 2 - (bx0 + bx1) / 2)
    dy = snap(pair_sides[0].y0 - WELL_GAP - width - RING_MARGIN - by1)
    shapes.extend(block, dx=dx, dy=dy)
    tail_line, vdd_line, vbp = (rect.moved(dx, dy) for rect in (tail_line, vdd_line, vbp))
    ring, tail_sides = tap_ring(bx0 + dx - RING_MARGIN, by0 + dy - RING_MARGIN,
                                bx1 + dx + RING_MARGIN, by1 + dy + RING_MARGIN, kind="n")
    shapes.extend(ring)
    hline(shapes, vdd_line.cy, tail_sides[2].cx, vdd_line.x0 + 0.1)
    via1(shapes, tail_sides[2].cx, vdd_line.cy)

    # The tail's drains reach the pair's ring in met2, which crosses the vdd ring; the ring
    # itself is the tail net, so that is where they land.
    x = snap((rx0 + rx1) / 2)
    bottom_side = pair_sides[0]
    shapes.add("met2", x - LINE_WIDTH / 2, tail_line.y0, x + LINE_WIDTH / 2, bottom_side.cy)
    via1(shapes, x, bottom_side.cy)

    # everything inside one p-tap ring on vss
    outer = shapes.bbox()
    ring, sides = tap_ring(outer[0] - RING_MARGIN, outer[1] - RING_MARGIN,
                           outer[2] + RING_MARGIN, outer[3] + RING_MARGIN, kind="p")
    shapes.extend(ring)

    # ports, labelled on metal in the top cell
    for net in ("inp", "inn", "d1", "d2", WELL):
        shapes.label("met2", net, ends[(0, net)])
    shapes.label("met1", "vbp", vbp)
    shapes.label("met1", "vdd", tail_sides[0])
    shapes.label("met1", "vss", sides[0])
    return shapes


def write_gds(sizes, path):
    shapes = build(sizes)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(shapes.to_cell(CELL))
    library.write_gds(str(path))
    return path
