"""The layout check on small cells drawn here with our primitives and the pair generator."""

import json
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from nameplate_sizer import kit
from nameplate_sizer.layout import check, pair, samples
from nameplate_sizer.layout.primitives import Rect, Shapes, end_width, mos, mos_row, sd_width, tap_ring
from nameplate_sizer.layout.rules import GRID

ROOT = Path(__file__).resolve().parents[1]
SIZES = pair.load_sizes(ROOT / "blocks" / "adaptive_ota" / "sized.yaml")
CHANNEL = 2 * pair.LINE_OFFSET + 5 * pair.LINE_PITCH
# shapes of the upper row lie above this line, those of the lower row and the tail below it
SPLIT = -CHANNEL / 2


def write(shapes, path, name="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(shapes.to_cell(name))
    library.write_gds(str(path))
    return path


def upper_island(index=0):
    """One island of the upper row and its x offset in the drawn cell."""
    device = SIZES["pair"]
    rows = [mos_row(device["device"], device["w"], device["l"], *pair.row_nets(order)) for order in pair.UPPER]
    lower = mos_row(device["device"], device["w"], device["l"], *pair.row_nets(pair.LOWER))
    return rows[index], pair.place_upper(rows, lower.diff.x1)[index]


def move_island(shapes, dx, index=0):
    """Move every shape of one upper island, its dummies, drops and straps included."""
    row, offset = upper_island(index)
    left, right = offset - 0.3, offset + row.diff.x1 + 0.3
    moved = []
    for rect in shapes.rects:
        if left <= rect.x0 and rect.x1 <= right and rect.cy > SPLIT and rect.y0 > SPLIT - 0.3:
            rect = rect.moved(dx, 0)
        moved.append(rect)
    shapes.rects = moved
    return shapes


def drop_dummy(shapes, end):
    """Remove the gate poly of the left upper island's dummy at its left or right end."""
    row, offset = upper_island()
    gate = row.gates[0 if end == "left" else -1][1].moved(offset, 0)
    shapes.rects = [r for r in shapes.rects
                    if not (r.layer == "poly" and r.cy > SPLIT and r.x0 >= gate.x0 - 0.2 and r.x1 <= gate.x1 + 0.2)]
    return shapes


def cut_ring(shapes, layer="tap", gap=GRID, side="right"):
    """Split one side of the outermost tap ring with a gap of the given width."""
    taps = [r for r in shapes.rects if r.layer == layer]
    if side == "right":
        target = max(taps, key=lambda r: (r.x0, r.y1 - r.y0))
    else:
        target = min(taps, key=lambda r: (r.x1, -(r.y1 - r.y0)))
    middle = target.cy
    shapes.rects.remove(target)
    shapes.rects.append(Rect(layer, target.x0, target.y0, target.x1, middle))
    shapes.rects.append(Rect(layer, target.x0, middle + gap, target.x1, target.y1))
    return shapes


def renamed(shapes, suffix):
    for label in shapes.labels:
        label.text += suffix
    return shapes


def run(shapes, tmp_path, name="case"):
    return check.check(write(shapes, tmp_path / f"{name}.gds", name))


def texts(report):
    return [text for _, text in report.findings]


# the drawn pair and its hand figures

def test_the_pair_passes_and_writes_its_report(tmp_path):
    report = run(pair.build(SIZES), tmp_path)
    assert report.passed, texts(report)
    path = check.write(report, tmp_path / "build")
    data = json.loads(path.read_text())
    assert data["verdict"] == "pass" and data["cell"] == "case"
    assert [g["name"] for g in data["groups"]] == ["pair on tail"]
    assert len(data["rows"]) == 3 and all(r["left"] == r["right"] == "dummy on tail" for r in data["rows"])
    assert sorted((r["kind"], r["holes"]) for r in data["rings"]) == [("n-tap", 1), ("n-tap", 1), ("p-tap", 1)]


def test_centroids_of_the_pair_equal_the_hand_figures(tmp_path):
    # The upper islands are mirror images with A and B swapped, and the lower row is a palindrome,
    # so both devices sit at the lower row's middle in x. In y, 17 fingers of each side lie in the
    # upper row at w / 2 and 20 in the lower row at -CHANNEL - w / 2.
    length, width = SIZES["pair"]["l"], SIZES["pair"]["w"]
    lower = len(pair.row_nets(pair.LOWER)[0])
    x = (2 * end_width() + lower * length + (lower - 1) * sd_width()) / 2
    y = (17 * width / 2 + 20 * (-CHANNEL - width / 2)) / 37
    report = run(pair.build(SIZES), tmp_path)
    group = report.groups[0]
    for device in group["devices"]:
        assert device["fingers"] == 37 and device["units"] == 19
        assert device["centroid_um"] == pytest.approx([x, y], abs=1e-3)


def island_shift():
    """How far the centroids part when the left upper island moves by one unit of length."""
    counts = pair.fingers_per_side([pair.UPPER[0]])
    return (counts["A"] - counts["B"]) / SIZES["pair"]["fingers"]


@pytest.mark.parametrize("shift, passes", [(4 * GRID, True), (8 * GRID, False)])
def test_centroid_offset_of_one_grid_step_passes_and_two_fail(tmp_path, shift, passes):
    base = run(pair.build(SIZES), tmp_path, "base").groups[0]["centroid_error_um"]
    report = run(move_island(pair.build(SIZES), shift), tmp_path)
    assert report.groups[0]["centroid_error_um"] == pytest.approx(base + shift * island_shift(), abs=2e-4)
    assert report.passed == passes, texts(report)
    if not passes:
        assert "more than one grid step" in texts(report)[0]


def test_a_vertical_centroid_offset_fails_too(tmp_path, monkeypatch):
    # one pair unit of B in the upper row becomes A, and one A in the lower row becomes B
    monkeypatch.setattr(pair, "UPPER", ("ABAABAAAa", "bBBBABBAA"))
    monkeypatch.setattr(pair, "LOWER", "BBBAABBAABBAABBAABBA")
    report = run(pair.build(SIZES), tmp_path)
    # 19 fingers of A and 15 of B in the upper row, a row pitch of CHANNEL + w apart
    pitch = CHANNEL + SIZES["pair"]["w"]
    assert report.groups[0]["centroid_error_um"] == pytest.approx(4 * pitch / 37, abs=1e-3)
    assert not report.passed and "in y" in texts(report)[0]


@pytest.mark.parametrize("end", ["left", "right"])
def test_a_row_missing_its_dummy_fails(tmp_path, end):
    report = run(drop_dummy(pair.build(SIZES), end), tmp_path)
    assert any(f"lacks a dummy at its {end} end" in text for text in texts(report)), texts(report)


def test_a_dummy_gate_off_its_rail_fails(tmp_path):
    shapes = pair.build(SIZES)
    row, offset = upper_island()
    head = row.heads[0][2].moved(offset, 0)
    # the li strap from the left dummy's head runs to the ring on the left
    straps = [r for r in shapes.rects
              if r.layer == "li" and r.y0 == head.y0 and r.x1 == head.x1 and r.x0 < head.x0]
    assert len(straps) == 1
    shapes.rects.remove(straps[0])
    report = run(shapes, tmp_path)
    assert any("has its gate on" in text and "not on a rail" in text for text in texts(report)), texts(report)


def test_the_upper_islands_end_in_dummies_on_the_tail(tmp_path):
    report = run(pair.build(SIZES), tmp_path)
    upper = [r for r in report.rows if r["fingers"] == len(pair.row_nets(pair.UPPER[0])[0])]
    assert len(upper) == 2 and all(r["left"] == r["right"] == "dummy on tail" for r in upper)
    assert sum(d["fingers"] for d in report.groups[0]["devices"]) == 2 * SIZES["pair"]["fingers"]


def test_a_ring_with_a_gap_of_one_grid_step_is_open(tmp_path):
    report = run(cut_ring(pair.build(SIZES)), tmp_path)
    assert any("ring open" in text for text in texts(report)), texts(report)


def test_an_open_well_ring_of_the_pair_loses_the_pair(tmp_path):
    shapes = pair.build(SIZES)
    n_taps = [r for r in shapes.rects if r.layer == "tap" and r.y0 > SPLIT - 3 * CHANNEL]
    target = max(n_taps, key=lambda r: (r.x0, r.y1 - r.y0))
    shapes.rects.remove(target)
    shapes.rects.append(replace(target, y1=target.cy))
    shapes.rects.append(replace(target, y0=target.cy + GRID))
    report = run(shapes, tmp_path)
    assert any("n-tap ring open" in text for text in texts(report)), texts(report)
    assert not report.groups


def test_a_device_outside_the_closed_ring_fails(tmp_path):
    shapes = pair.build(SIZES)
    right = max(r.x1 for r in shapes.rects)
    shapes.extend(mos("nfet_01v8_lvt", 0.42, 0.15).shapes, dx=right + 2.0)
    report = run(shapes, tmp_path)
    assert any("1 gate(s) lie outside every closed p-tap ring" in text for text in texts(report)), texts(report)


# an island moved by more than the gap between the islands would merge them
@pytest.mark.parametrize("first, second", [(10 * GRID, 14 * GRID), (14 * GRID, 10 * GRID)])
def test_two_groups_are_reported_worst_first(tmp_path, first, second):
    left = move_island(pair.build(SIZES), first)
    right = renamed(move_island(pair.build(SIZES), second), "_b")
    shapes = Shapes()
    shapes.extend(left)
    shapes.extend(right, dx=left.bbox()[2] - right.bbox()[0] + 2.0)
    x0, y0, x1, y1 = shapes.bbox()
    ring, sides = tap_ring(x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0, kind="p")
    shapes.extend(ring)
    shapes.label("met1", "vss_outer", sides[0])
    report = run(shapes, tmp_path)
    centroid = [text for text in texts(report) if "grid step" in text]
    assert len(centroid) == 2
    worse, better = ("tail_b", "tail") if second > first else ("tail", "tail_b")
    assert f"pair on {worse}:" in centroid[0] and f"pair on {better}:" in centroid[1]


# primitive_samples, and its n-tap ring

def test_primitive_samples_pass(tmp_path):
    report = run(samples.build(), tmp_path, "primitive_samples")
    assert report.passed, texts(report)
    assert sorted((r["kind"], r["holes"]) for r in report.rings) == [("n-tap", 1), ("p-tap", 1)]


def test_an_open_n_tap_ring_fails(tmp_path):
    shapes = samples.build()
    n_sides = [r for r in shapes.rects if r.layer == "nsdm" and r.x0 > 5.0]
    assert n_sides
    well_right = max(r.x1 for r in shapes.rects if r.layer == "nwell")
    taps = [r for r in shapes.rects if r.layer == "tap" and r.x1 < well_right and r.x0 > 5.0]
    target = max(taps, key=lambda r: r.x0)
    shapes.rects.remove(target)
    shapes.rects.append(replace(target, y1=target.cy))
    shapes.rects.append(replace(target, y0=target.cy + GRID))
    report = run(shapes, tmp_path, "primitive_samples")
    assert any("n-tap ring open" in text for text in texts(report)), texts(report)


# the implant's enclosure of diffusion and tap (nsd.5a, psd.5a)

def ring_side(shapes, implant, side):
    """The tap and the implant of the left or right side of primitive_samples' n-tap or p-tap ring."""
    kind_taps = [r for r in shapes.rects if r.layer == "tap" and r.y1 - r.y0 > 3.0
                 and any(i.layer == implant and i.x0 < r.x0 and r.x1 < i.x1 for i in shapes.rects)]
    if implant == "nsdm":
        # the n-tap ring's sides are the two tall taps inside the n-well
        well = [r for r in shapes.rects if r.layer == "nwell"]
        kind_taps = [r for r in kind_taps if any(w.x0 < r.x0 and r.x1 < w.x1 for w in well)]
    tap = min(kind_taps, key=lambda r: r.x0) if side == "left" else max(kind_taps, key=lambda r: r.x1)
    grow = 0.125
    implants = [r for r in shapes.rects if r.layer == implant and r.x0 == round(tap.x0 - grow, 6)
                and r.x1 == round(tap.x1 + grow, 6) and r.y0 == round(tap.y0 - grow, 6)]
    assert len(implants) == 1, (implant, side)
    return tap, implants[0]


def pull_implant(shapes, implant, side, enclosure):
    """Draw the ring side's implant back so that it encloses the tap's inner edge by enclosure."""
    tap, rect = ring_side(shapes, implant, side)
    shapes.rects.remove(rect)
    if side == "left":
        shapes.rects.append(replace(rect, x1=round(tap.x1 + enclosure, 6)))
    else:
        shapes.rects.append(replace(rect, x0=round(tap.x0 - enclosure, 6)))
    return tap


def implant_entry(report, implant):
    return next(entry for entry in report.implants if entry["implant"] == implant)


@pytest.mark.parametrize("implant, name", [("nsdm", "nsd.5a"), ("psdm", "psd.5a")])
@pytest.mark.parametrize("enclosure, passes", [(0.125, True), (0.120, False), (0.060, False)])
def test_implant_enclosure_at_the_rule_passes_and_below_it_fails(tmp_path, implant, name, enclosure, passes):
    shapes = samples.build()
    tap = pull_implant(shapes, implant, "left", enclosure)
    report = run(shapes, tmp_path, "primitive_samples")
    assert report.passed == passes, texts(report)
    entry = implant_entry(report, implant)
    if passes:
        assert entry["edges_below"] == 0 and entry["least_um"] is None
        return
    # the hand figure: the implant's inner edge stands enclosure past the tap's inner edge
    assert entry["edges_below"] == 1 and entry["least_um"] == pytest.approx(enclosure, abs=1e-4)
    finding = [text for text in texts(report) if f"{name}:" in text]
    assert len(finding) == 1 and f"the least {enclosure:.3f} um at ({tap.x1:.3f}," in finding[0]


@pytest.mark.parametrize("left, right", [(0.10, 0.05), (0.05, 0.10)])
def test_the_least_enclosure_of_two_is_reported(tmp_path, left, right):
    shapes = samples.build()
    taps = {side: pull_implant(shapes, "psdm", side, value) for side, value in (("left", left), ("right", right))}
    report = run(shapes, tmp_path, "primitive_samples")
    entry = implant_entry(report, "psdm")
    assert entry["edges_below"] == 2 and entry["least_um"] == pytest.approx(0.05, abs=1e-4)
    worst = taps["left"].x1 if left < right else taps["right"].x0
    assert f"the least 0.050 um at ({worst:.3f}," in texts(report)[0]


@pytest.mark.parametrize("n_enclosure, p_enclosure", [(0.10, 0.05), (0.05, 0.10)])
def test_the_implant_with_the_least_enclosure_is_reported_first(tmp_path, n_enclosure, p_enclosure):
    shapes = samples.build()
    pull_implant(shapes, "nsdm", "left", n_enclosure)
    pull_implant(shapes, "psdm", "left", p_enclosure)
    report = run(shapes, tmp_path, "primitive_samples")
    first, second = ("nsd.5a", "psd.5a") if n_enclosure < p_enclosure else ("psd.5a", "nsd.5a")
    assert f"{first}:" in texts(report)[0] and f"{second}:" in texts(report)[1]


def test_a_tap_under_no_implant_fails(tmp_path):
    shapes = samples.build()
    _, rect = ring_side(shapes, "psdm", "left")
    shapes.rects.remove(rect)
    report = run(shapes, tmp_path, "primitive_samples")
    assert any("under neither nsdm nor psdm" in text for text in texts(report)), texts(report)
    assert implant_entry(report, "psdm")["least_um"] == 0.0


def test_the_old_ring_with_its_inner_implant_edge_on_the_tap_fails(tmp_path):
    # every side's implant flush with the tap's inner edge, as the ring was once drawn
    shapes = samples.build()
    for implant in ("nsdm", "psdm"):
        for side in ("left", "right"):
            pull_implant(shapes, implant, side, 0.0)
    report = run(shapes, tmp_path, "primitive_samples")
    assert [entry["edges_below"] for entry in report.implants] == [2, 2]
    assert not report.passed


# inputs that can't be judged

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(check.LayoutCheckError, match="no such file"):
        check.check(tmp_path / "none.gds")


def test_an_empty_file_fails(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(check.LayoutCheckError, match="empty"):
        check.check(tmp_path / "empty.gds")


def test_a_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 10)
    with pytest.raises(check.LayoutCheckError, match="not a readable layout"):
        check.check(tmp_path / "garbled.gds")


def test_a_cell_without_labelled_pins_fails(tmp_path):
    shapes = pair.build(SIZES)
    shapes.labels = []
    with pytest.raises(check.LayoutCheckError, match="no labelled pins"):
        run(shapes, tmp_path)


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(pair.build(SIZES).to_cell("one"), pair.build(SIZES).to_cell("two"))
    library.write_gds(str(tmp_path / "two.gds"))
    with pytest.raises(check.LayoutCheckError, match="one top cell, found 2"):
        check.check(tmp_path / "two.gds")


def test_the_kit_nokit_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        check.check(write(pair.build(SIZES), tmp_path / "case.gds"), kit_name="nokit")


def test_a_pmos_gate_outside_an_n_well_fails(tmp_path):
    shapes = samples.build()
    shapes.rects = [r for r in shapes.rects if r.layer != "nwell"]
    with pytest.raises(check.LayoutCheckError, match="p-implanted gate .* lies outside an n-well"):
        run(shapes, tmp_path, "primitive_samples")


def test_the_command_passes_a_clean_cell_and_fails_an_open_ring(tmp_path, capsys):
    from nameplate_sizer import cli

    clean = write(pair.build(SIZES), tmp_path / "clean.gds", "clean")
    broken = write(cut_ring(pair.build(SIZES)), tmp_path / "broken.gds", "broken")
    assert cli.main(["check-layout", str(clean), "--out", str(tmp_path)]) == 0
    assert "clean: pass" in capsys.readouterr().out
    assert json.loads((tmp_path / "clean" / "layout_check.json").read_text())["verdict"] == "pass"
    assert cli.main(["check-layout", str(clean), str(broken), str(tmp_path / "none.gds"), "--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "ring open" in out and "none.gds: no such file" in out and "broken: FAIL" in out
    assert json.loads((tmp_path / "broken" / "layout_check.json").read_text())["verdict"] == "fail"
