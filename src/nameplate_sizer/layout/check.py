"""Layout check of a drawn cell, read from its GDS alone: common centroid of every matched group,
a dummy at both ends of every row of a matched array, closed tap rings around the devices, and
the enclosure of every diffusion and tap by its implant.

Runs on KLayout's Python module. Nets are traced through poly, licon, li, mcon, met1, via and
met2 and named from the labels in the top cell; a tap's net is a rail.
"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit
from .rules import GRID, LAYERS, rule

CONDUCTORS = ("poly", "li", "met1", "met2")
LABELS = {"li": "li.label", "met1": "met1.label", "met2": "met2.label"}
STACK = (("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"))
# a probe this far outside a gate lands on its source or drain
PROBE = 0.01
ENDS = ("left", "right", "bottom", "top")
# the kit's rule on each implant's enclosure of diffusion and tap
IMPLANT_RULES = (("nsdm", "nsd.5a"), ("psdm", "psd.5a"))


class LayoutCheckError(RuntimeError):
    pass


@dataclass
class Finger:
    x: float
    y: float
    w: float
    l: float
    kind: str
    gate: str
    sd: tuple
    strips: tuple       # the source/drain polygons on either side, as box tuples
    row: tuple          # the diffusion polygon that holds the finger, as a box tuple
    along_x: bool       # True where the channel runs along x, so the row runs along x

    @property
    def unit(self):
        return (self.kind, round(self.w, 4), round(self.l, 4))


@dataclass
class Report:
    cell: str
    gds: str
    groups: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    implants: list = field(default_factory=list)
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.findings

    def as_dict(self):
        return {"cell": self.cell, "gds": self.gds, "groups": self.groups, "rows": self.rows,
                "rings": self.rings, "implants": self.implants, "findings": [text for _, text in self.findings],
                "verdict": "pass" if self.passed else "fail"}


def _box(box, dbu):
    return (round(box.left * dbu, 4), round(box.bottom * dbu, 4), round(box.right * dbu, 4), round(box.top * dbu, 4))


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutCheckError(f"{path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


class Extraction:
    """The cell's layers as KLayout regions, its nets, and probes into them."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        names = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2",
                 "nsdm", "psdm", "lvtn")
        self.layers = {name: self.l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in names}
        self.texts = {metal: self.l2n.make_text_layer(layout.layer(*LAYERS[label]), label)
                      for metal, label in LABELS.items()}
        region = self.layers
        region["sd"] = region["diff"] - region["poly"]
        self.l2n.register(region["sd"], "sd")
        for lower, upper in STACK:
            self.l2n.connect(region[lower], region[upper])
        for name in CONDUCTORS + ("sd", "tap"):
            self.l2n.connect(region[name])
        for metal, texts in self.texts.items():
            self.l2n.connect(region[metal], texts)
        self.l2n.extract_netlist()
        self.gates = (region["diff"] & region["poly"]).merged()
        self.label_count = sum(texts.count() for texts in self.texts.values())

    def net(self, layer, x, y):
        found = self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))
        if found is None:
            return None
        return found.expanded_name()

    def covers(self, layer, box):
        return not (self.layers[layer] & db.Region(box)).is_empty()

    def rails(self):
        """Nets that reach a tap."""
        found = set()
        for polygon in self.layers["tap"].merged().each():
            point = _inner_point(polygon)
            net = self.net("tap", point.x * self.dbu, point.y * self.dbu)
            if net:
                found.add(net)
        return found


    def wells(self):
        """Closed n-tap rings by net: each net's ring holes, in database units."""
        found = {}
        taps = (self.layers["tap"] & self.layers["nsdm"]).merged()
        for polygon in taps.each():
            if polygon.holes() != 1:
                continue
            point = _inner_point(polygon)
            net = self.net("tap", point.x * self.dbu, point.y * self.dbu)
            if net:
                found.setdefault(net, []).append(db.Polygon(list(polygon.each_point_hole(0))))
        return found


def _inner_point(polygon):
    """A point inside a polygon: the centre of its first trapezoid."""
    # keep the region alive while it is iterated; KLayout frees it under a bare iterator
    pieces = db.Region(polygon).decompose_trapezoids()
    for piece in pieces.each():
        return piece.bbox().center()
    raise LayoutCheckError("an empty tap polygon")


def fingers(extraction):
    dbu = extraction.dbu
    found = []
    for polygon in extraction.gates.each():
        box = polygon.bbox()
        cx, cy = box.center().x * dbu, box.center().y * dbu
        left, right = box.left * dbu - PROBE, box.right * dbu + PROBE
        bottom, top = box.bottom * dbu - PROBE, box.top * dbu + PROBE
        sides_x = (extraction.net("sd", left, cy), extraction.net("sd", right, cy))
        sides_y = (extraction.net("sd", cx, bottom), extraction.net("sd", cx, top))
        if all(sides_x):
            along_x, sides = True, sides_x
            points = ((left, cy), (right, cy))
            l, w = box.width() * dbu, box.height() * dbu
        elif all(sides_y):
            along_x, sides = False, sides_y
            points = ((cx, bottom), (cx, top))
            l, w = box.height() * dbu, box.width() * dbu
        else:
            raise LayoutCheckError(f"gate at ({cx:.3f}, {cy:.3f}) um has no source and drain on two opposite sides")
        strips = tuple(_box(_polygon_at(extraction.layers["sd"], x, y, dbu).bbox(), dbu) for x, y in points)
        row = _box(_polygon_at(extraction.layers["diff"], cx, cy, dbu).bbox(), dbu)
        n_type = extraction.covers("nsdm", box)
        p_type = extraction.covers("psdm", box)
        if n_type == p_type:
            raise LayoutCheckError(f"gate at ({cx:.3f}, {cy:.3f}) um has {'both' if n_type else 'neither'} implant")
        if p_type != extraction.covers("nwell", box):
            where = "outside" if p_type else "inside"
            raise LayoutCheckError(f"{'p' if p_type else 'n'}-implanted gate at ({cx:.3f}, {cy:.3f}) um lies {where} an n-well")
        kind = ("nmos" if n_type else "pmos") + ("_lvt" if extraction.covers("lvtn", box) else "")
        gate = extraction.net("poly", cx, cy)
        found.append(Finger(round(cx, 4), round(cy, 4), round(w, 4), round(l, 4), kind, gate, tuple(sides),
                            strips, row, along_x))
    return found


def _polygon_at(region, x, y, dbu):
    probe = db.Region(db.Box(round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1))
    hits = region.merged().interacting(probe)
    for polygon in hits.each():
        return polygon
    raise LayoutCheckError(f"nothing drawn at ({x:.3f}, {y:.3f}) um")


def devices(all_fingers, rails):
    """Fingers of one kind and size with the same gate and the same pair of source/drain nets."""
    found = {}
    for finger in all_fingers:
        if finger.gate in rails:
            continue
        key = finger.unit + (finger.gate, tuple(sorted(finger.sd)))
        found.setdefault(key, []).append(finger)
    return found


def matched_groups(all_fingers, rails, wells=None, dbu=0.001):
    """Pairs: devices of equal units and different gates that share a source net that is not a
    rail, or that is the tap net of a closed n-tap ring around every one of their fingers (a PMOS
    pair with its body on its source). Mirrors: devices of equal units on one gate net that share
    a source net, with different drains. Each device is named by its gate and drain."""
    wells = wells or {}

    def tied(source, entries):
        points = [db.Point(round(f.x / dbu), round(f.y / dbu)) for entry in entries for f in entry["fingers"]]
        return any(all(hole.inside(point) for point in points) for hole in wells.get(source, []))

    groups = []
    by_device = devices(all_fingers, rails)
    nets = {net for key in by_device for net in key[4]}
    for source in sorted(nets):
        members = {}
        for key, members_fingers in by_device.items():
            unit, gate, sd = key[:3], key[3], key[4]
            if source not in sd or len(set(sd)) != 2 or gate == source:
                continue
            drain = sd[0] if sd[1] == source else sd[1]
            members.setdefault(unit, []).append({"gate": gate, "drain": drain, "fingers": members_fingers})
        for unit, entries in sorted(members.items()):
            gates = {entry["gate"] for entry in entries}
            if len(gates) >= 2 and (source not in rails or tied(source, entries)):
                groups.append({"kind": "pair", "source": source, "unit": unit, "devices": entries})
            for gate in sorted(gates):
                copies = [entry for entry in entries if entry["gate"] == gate]
                if len({entry["drain"] for entry in copies}) >= 2:
                    groups.append({"kind": "mirror", "source": source, "gate": gate, "unit": unit,
                                   "devices": copies})
    return groups


def centroid(finger_list):
    return (sum(f.x for f in finger_list) / len(finger_list), sum(f.y for f in finger_list) / len(finger_list))


def _units(entry, source):
    """Units of one device: its fingers grouped by the drain strip they share."""
    units = {}
    for finger in entry["fingers"]:
        drain_strip = finger.strips[0] if finger.sd[0] != source else finger.strips[1]
        units.setdefault(drain_strip, []).append(finger)
    return list(units.values())


def check_groups(report, groups):
    errors = []
    for group in groups:
        name = (f"pair on {group['source']}" if group["kind"] == "pair"
                else f"mirror on {group['gate']} from {group['source']}")
        entries = []
        for entry in group["devices"]:
            x, y = centroid(entry["fingers"])
            entries.append({"gate": entry["gate"], "drain": entry["drain"], "fingers": len(entry["fingers"]),
                            "units": len(_units(entry, group["source"])), "centroid_um": [round(x, 4), round(y, 4)]})
        xs = [entry["centroid_um"][0] for entry in entries]
        ys = [entry["centroid_um"][1] for entry in entries]
        error = max(max(xs) - min(xs), max(ys) - min(ys))
        report.groups.append({"name": name, "kind": group["kind"], "unit": list(group["unit"]),
                              "devices": entries, "centroid_error_um": round(error, 4)})
        if error > GRID + 1e-6:
            worst = "x" if max(xs) - min(xs) >= max(ys) - min(ys) else "y"
            errors.append((error, f"{report.cell}: {name}: unit centroids differ by {error * 1e3:.1f} nm in "
                                  f"{worst}, more than one grid step ({GRID * 1e3:.0f} nm)"))
    # the worst group first
    for error, text in sorted(errors, key=lambda item: -item[0]):
        report.findings.append((error, text))


def check_rows(report, all_fingers, groups, rails):
    matched = {id(finger) for group in groups for entry in group["devices"] for finger in entry["fingers"]}
    rows = {}
    for finger in all_fingers:
        rows.setdefault(finger.row, []).append(finger)
    for row, members in sorted(rows.items()):
        if not any(id(finger) in matched for finger in members):
            continue
        along_x = members[0].along_x
        members.sort(key=lambda f: f.x if along_x else f.y)
        ends = {"left" if along_x else "bottom": members[0], "right" if along_x else "top": members[-1]}
        entry = {"row_um": list(row), "fingers": len(members)}
        for side, finger in ends.items():
            if id(finger) in matched:
                entry[side] = "no dummy"
                report.findings.append((0, f"{report.cell}: row at {_where(row)} lacks a dummy at its {side} end "
                                           f"(the end finger is on {finger.gate})"))
            elif finger.gate not in rails:
                entry[side] = f"dummy on {finger.gate}"
                report.findings.append((0, f"{report.cell}: the dummy at the {side} end of the row at {_where(row)} "
                                           f"has its gate on {finger.gate}, not on a rail"))
            else:
                entry[side] = f"dummy on {finger.gate}"
        report.rows.append(entry)


def _where(box):
    return f"({box[0]:.3f}, {box[1]:.3f}) to ({box[2]:.3f}, {box[3]:.3f}) um"


def check_rings(report, extraction, all_fingers):
    """Every tap shaped as a ring must be one closed loop; every gate must lie inside a closed
    p-tap ring, and every PMOS gate inside a closed n-tap ring as well."""
    dbu = extraction.dbu
    closed = {"p": [], "n": []}
    for kind, implant in (("p", "psdm"), ("n", "nsdm")):
        taps = (extraction.layers["tap"] & extraction.layers[implant]).merged()
        for polygon in taps.each():
            holes = polygon.holes()
            box = _box(polygon.bbox(), dbu)
            entry = {"kind": f"{kind}-tap", "box_um": list(box), "holes": holes, "gates_inside": 0}
            report.rings.append(entry)
            if holes == 1:
                hole = db.Polygon(list(polygon.each_point_hole(0)))
                closed[kind].append(hole)
                entry["gates_inside"] = sum(hole.inside(db.Point(round(f.x / dbu), round(f.y / dbu)))
                                            for f in all_fingers)
            elif holes > 1:
                report.findings.append((0, f"{report.cell}: the {kind}-tap at {_where(box)} has {holes} holes, "
                                           f"not one closed ring"))
            elif polygon.num_points_hull() > 4:
                # a tap that bends but encloses nothing is a ring with a gap
                report.findings.append((0, f"{report.cell}: {kind}-tap ring open at {_where(box)}: "
                                           f"the tap encloses nothing"))
    if not report.rings or not any(entry["kind"] == "p-tap" for entry in report.rings):
        report.findings.append((0, f"{report.cell}: no p-tap ring around the cell"))
    elif not closed["p"] and not any("p-tap ring open" in text for _, text in report.findings):
        report.findings.append((0, f"{report.cell}: p-tap ring open: no p-tap encloses the devices"))

    def enclosed(kind, finger):
        point = db.Point(round(finger.x / dbu), round(finger.y / dbu))
        return any(hole.inside(point) for hole in closed[kind])

    checks = (("p", all_fingers), ("n", [f for f in all_fingers if f.kind.startswith("pmos")]))
    for kind, members in checks:
        if not closed[kind] and kind == "p":
            continue
        outside = [f for f in members if not enclosed(kind, f)]
        if outside:
            first = outside[0]
            report.findings.append((0, f"{report.cell}: {len(outside)} {'PMOS ' if kind == 'n' else ''}gate(s) lie "
                                       f"outside every closed {kind}-tap ring, the first at "
                                       f"({first.x:.3f}, {first.y:.3f}) um"))


def check_implants(report, extraction):
    """nsd.5a and psd.5a: every diffusion and tap lies under an implant, which encloses it by at
    least 0.125 um on every edge. The kit's KLayout deck has neither rule, and Magic's tech file
    checks them only across a butted junction. No butted junction is drawn here, so the check
    makes no exception for one: a butting edge would be reported too."""
    dbu, layout, top = extraction.dbu, extraction.layout, extraction.top
    # flat, merged copies of the layers, so that each straight edge is one edge
    layers = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
              for name in ("diff", "tap", "nsdm", "psdm")}
    active = (layers["diff"] + layers["tap"]).merged()
    bare = (active - layers["nsdm"] - layers["psdm"]).merged()
    if not bare.is_empty():
        first = _box(bare.bbox(), dbu)
        report.findings.append((0, f"{report.cell}: {bare.area() * dbu * dbu:.4f} um2 of diffusion or tap lie "
                                   f"under neither nsdm nor psdm, within {_where(first)}"))
    below = []
    for implant, name in IMPLANT_RULES:
        limit = rule(name)
        region = layers[implant]
        inner = (active & region).merged()
        pairs = inner.enclosed_check(region, round(limit / dbu), False, db.Metrics.Euclidian)
        found = sorted(((pair.distance() * dbu, pair.first.bbox().center()) for pair in pairs.each()),
                       key=lambda item: (item[0], item[1].x, item[1].y))
        entry = {"implant": implant, "rule": name, "limit_um": limit, "edges_below": len(found),
                 "least_um": round(found[0][0], 4) if found else None}
        report.implants.append(entry)
        if found:
            least, centre = found[0]
            below.append((limit - least, f"{report.cell}: {name}: {len(found)} edge(s) of diffusion or tap lie "
                                         f"less than {limit} um inside {implant}, the least {least:.3f} um at "
                                         f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"))
    # the implant with the least enclosure first
    report.findings.extend(sorted(below, key=lambda item: -item[0]))


def check(gds, kit_name="sky130A"):
    """Check one GDS; returns the report. A file that can't be read raises LayoutCheckError."""
    if kit_name not in kit.KITS or kit.KITS[kit_name] != "sky130A":
        raise kit.KitError(f"unknown kit '{kit_name}': the layout check knows sky130A's layers only")
    layout, top = _read(gds)
    extraction = Extraction(layout, top)
    if extraction.label_count == 0:
        raise LayoutCheckError(f"{gds}: no labelled pins in cell {top.name}, so no net can be named")
    report = Report(top.name, str(gds))
    all_fingers = fingers(extraction)
    if not all_fingers:
        raise LayoutCheckError(f"{gds}: cell {top.name} has no MOS gate")
    rails = extraction.rails()
    groups = matched_groups(all_fingers, rails, extraction.wells(), extraction.dbu)
    check_groups(report, groups)
    check_rows(report, all_fingers, groups, rails)
    check_rings(report, extraction, all_fingers)
    check_implants(report, extraction)
    return report


def write(report, out_root):
    path = Path(out_root) / report.cell / "layout_check.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report.as_dict(), indent=1) + "\n")
    return path
