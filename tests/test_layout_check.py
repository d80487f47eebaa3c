"""The layout check on small cells drawn here with our primitives and the pair generator."""

import json
from dataclasses import replace

import gdstk
import pytest

from nameplate_sizer import kit
from nameplate_sizer.layout import check, pair, samples
from nameplate_sizer.layout.primitives import Rect, Shapes, end_width, mos, mos_row, sd_width, tap_ring
from nameplate_sizer.layout.rules import GRID

SIZES = {"device": "nfet_01v8_lvt", "finger_w_um": 1.0, "l_um": 0.5,
         "tail_finger_w_um": 0.5, "tail_l_um": 1.0, "tail_fingers": 2}
CHANNEL = 2 * pair.LINE_OFFSET + 5 * pair.LINE_PITCH
# shapes of the upper row lie above this line, those of the lower row below it
SPLIT = -CHANNEL / 2


def write(shapes, path, name="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(shapes.to_cell(name))
    library.write_gds(str(path))
    return path


def upper_row():
    gates, sd = pair.row_nets(pair.ROWS[0])
    return mos_row(SIZES["device"], SIZES["finger_w_um"], SIZES["l_um"], gates, sd)


def move_unit(shapes, index, dx, dy=0.0):
    """Move the index-th unit of the upper row: every shape strictly between the centres of the
    tail strips on either side of it."""
    row = upper_row()
    left, right = row.sd[2 * index + 1][1], row.sd[2 * index + 3][1]
    moved = []
    for rect in shapes.rects:
        if left < rect.x0 and rect.x1 < right and rect.cy > SPLIT and rect.y0 > SPLIT - 0.3:
            rect = rect.moved(dx, dy)
        moved.append(rect)
    shapes.rects = moved
    return shapes


def drop_dummy(shapes, end):
    """Remove the gate poly of the upper row's dummy at its left or right end."""
    row = upper_row()
    gate = row.gates[0 if end == "left" else -1][1]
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
    assert len(data["rows"]) == 2 and all(r["left"] == r["right"] == "dummy on vss" for r in data["rows"])
    assert [(r["kind"], r["holes"]) for r in data["rings"]] == [("p-tap", 1)]


def test_centroids_of_a_2_by_4_array_equal_the_hand_figures(tmp_path):
    # Fingers along a row: the end strip, then a gate and an inner strip per finger. ABBA puts the
    # fingers of A at places 1, 2, 7 and 8 of ten and those of B at 3 to 6, both 4.5 on average;
    # the rows sit at w / 2 and at -CHANNEL - w / 2.
    length, width = SIZES["l_um"], SIZES["finger_w_um"]
    x = end_width() + length / 2 + 4.5 * (length + sd_width())
    y = (width / 2 + (-CHANNEL - width / 2)) / 2
    report = run(pair.build(SIZES), tmp_path)
    group = report.groups[0]
    for device in group["devices"]:
        assert device["fingers"] == 8 and device["units"] == 4
        assert device["centroid_um"] == pytest.approx([x, y], abs=1e-4)


@pytest.mark.parametrize("shift, passes", [(4 * GRID, True), (8 * GRID, False)])
def test_centroid_offset_of_one_grid_step_passes_and_two_fail(tmp_path, shift, passes):
    # one unit of four moves the device's centroid by a quarter of its own shift
    report = run(move_unit(pair.build(SIZES), 0, shift), tmp_path)
    assert report.groups[0]["centroid_error_um"] == pytest.approx(shift / 4, abs=1e-6)
    assert report.passed == passes, texts(report)
    if not passes:
        assert "more than one grid step" in texts(report)[0]


def test_a_vertical_centroid_offset_fails_too(tmp_path, monkeypatch):
    # A in the upper row and B in the lower one: equal in x, a row pitch apart in y
    monkeypatch.setattr(pair, "ROWS", ("AA", "BB"))
    report = run(pair.build(SIZES), tmp_path)
    assert report.groups[0]["centroid_error_um"] == pytest.approx(CHANNEL + SIZES["finger_w_um"], abs=1e-4)
    assert not report.passed and "in y" in texts(report)[0]


@pytest.mark.parametrize("end", ["left", "right"])
def test_a_row_missing_its_dummy_fails(tmp_path, end):
    report = run(drop_dummy(pair.build(SIZES), end), tmp_path)
    assert any(f"lacks a dummy at its {end} end" in text for text in texts(report)), texts(report)


def test_a_dummy_gate_off_its_rail_fails(tmp_path):
    shapes = pair.build(SIZES)
    ring_left = min(r.x0 for r in shapes.rects if r.layer == "tap")
    # the li straps from the left dummies' heads to the ring start just outside the ring's inner edge
    straps = [r for r in shapes.rects
              if r.layer == "li" and ring_left + 0.2 < r.x0 < ring_left + 0.5 and r.cy > SPLIT]
    assert len(straps) == 1
    shapes.rects.remove(straps[0])
    report = run(shapes, tmp_path)
    assert any("has its gate on" in text and "not on a rail" in text for text in texts(report)), texts(report)


def test_a_ring_with_a_gap_of_one_grid_step_is_open(tmp_path):
    report = run(cut_ring(pair.build(SIZES)), tmp_path)
    assert any("ring open" in text for text in texts(report)), texts(report)


def test_a_device_outside_the_closed_ring_fails(tmp_path):
    shapes = pair.build(SIZES)
    right = max(r.x1 for r in shapes.rects)
    shapes.extend(mos("nfet_01v8_lvt", 0.42, 0.15).shapes, dx=right + 2.0)
    report = run(shapes, tmp_path)
    assert any("1 gate(s) lie outside every closed p-tap ring" in text for text in texts(report)), texts(report)


# a unit moved by more than 55 nm would put its gate over the next contact
@pytest.mark.parametrize("first, second", [(6 * GRID, 10 * GRID), (10 * GRID, 6 * GRID)])
def test_two_groups_are_reported_worst_first(tmp_path, first, second):
    left = move_unit(pair.build(SIZES), 0, first)
    right = renamed(move_unit(pair.build(SIZES), 0, second), "_b")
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
    assert f"{max(first, second) / 4 * 1e3:.1f} nm" in centroid[0]
    assert f"{min(first, second) / 4 * 1e3:.1f} nm" in centroid[1]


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
