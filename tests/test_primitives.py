import math

import gdstk
import pytest

from nameplate_sizer import kit
from nameplate_sizer.layout import primitives
from nameplate_sizer.layout.rules import LAYERS, RULES


def drawn_gate_area(tmp_path, row, name="dut"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(row.shapes.to_cell(name))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    cell = gdstk.read_gds(str(path)).cells[0]
    return primitives.gate_area(cell)


@pytest.mark.parametrize(
    "device, w, l, nf",
    [
        ("nfet_01v8_lvt", 0.42, 0.15, 1),   # smallest legal LVT NMOS
        ("pfet_01v8_lvt", 0.42, 0.35, 1),   # smallest legal LVT PMOS
        ("nfet_01v8_lvt", 1.3, 2.55, 8),
        ("pfet_01v8_lvt", 2.0, 1.0, 3),
    ],
)
def test_gate_area_is_w_times_l(tmp_path, device, w, l, nf):
    row = primitives.mos(device, w, l, nf)
    assert drawn_gate_area(tmp_path, row) == pytest.approx(w * l * nf, rel=1e-6)


def test_gate_area_sees_a_wrong_length(tmp_path):
    row = primitives.mos("nfet_01v8_lvt", 1.0, 1.0, 2)
    poly = [r for r in row.shapes.rects if r.layer == "poly"]
    poly[0].x1 += 0.1
    assert drawn_gate_area(tmp_path, row) == pytest.approx(2.1, rel=1e-6)


@pytest.mark.parametrize(
    "device, w, l, value",
    [
        ("nfet_01v8_lvt", 0.3, 1.0, "0.3"),
        ("nfet_01v8_lvt", 0.415, 1.0, "0.415"),
        ("nfet_01v8_lvt", 1.0, 0.145, "0.145"),
        ("nfet_01v8_lvt", 1.0, 20.2, "20.2"),
        ("pfet_01v8_lvt", 1.0, 0.3, "0.3"),
        ("pfet_01v8_lvt", 1.0, 0.345, "0.345"),
    ],
)
def test_size_outside_the_bins_is_refused(device, w, l, value):
    with pytest.raises(kit.KitError) as error:
        primitives.mos(device, w, l)
    assert device in str(error.value) and value in str(error.value)


@pytest.mark.parametrize(
    "device, w, l",
    [("nfet_01v8_lvt", 0.42, 0.15), ("nfet_01v8_lvt", 0.42, 20.19), ("pfet_01v8_lvt", 0.42, 0.35)],
)
def test_size_just_inside_the_bins_is_drawn(device, w, l):
    assert primitives.mos(device, w, l).width == w


@pytest.mark.parametrize("w, l, value", [(-1.0, 1.0, "-1.0"), (1.0, -0.5, "-0.5"), (0.0, 1.0, "0.0")])
def test_negative_or_zero_size_is_refused(w, l, value):
    with pytest.raises(kit.KitError) as error:
        primitives.mos("nfet_01v8_lvt", w, l)
    assert "nfet_01v8_lvt" in str(error.value) and value in str(error.value)


@pytest.mark.parametrize("w", ["wide", None, float("nan"), True])
def test_non_number_is_refused(w):
    with pytest.raises(kit.KitError) as error:
        primitives.mos("pfet_01v8_lvt", w, 1.0)
    assert "pfet_01v8_lvt" in str(error.value) and repr(w) in str(error.value)


@pytest.mark.parametrize("nf", [0, -2, 1.5, "2"])
def test_bad_finger_count_is_refused(nf):
    with pytest.raises(kit.KitError, match="finger count"):
        primitives.mos("nfet_01v8_lvt", 1.0, 1.0, nf)


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_size("nfet_01v8_lvt", 1.0, 1.0, kit="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_dir("nokit")


def test_unknown_device_is_refused():
    with pytest.raises(kit.KitError, match="nfet_nodevice"):
        kit.check_size("nfet_nodevice", 1.0, 1.0)
    with pytest.raises(kit.KitError, match="nfet_01v8"):
        primitives.mos("nfet_01v8", 1.0, 1.0)


def test_bins_come_from_the_model_file():
    lengths = kit.model_bins("nfet_03v3_nvt")
    assert min(b[0] for b in lengths) == pytest.approx(0.5, abs=0.01)
    assert max(b[1] for b in lengths) == pytest.approx(0.908, abs=0.01)
    assert min(b[0] for b in kit.model_bins("pfet_01v8_lvt")) == pytest.approx(0.35, abs=0.01)


def test_every_rule_names_a_deck():
    for name, (value, deck) in RULES.items():
        assert deck in ("klayout", "magic"), name
        assert value > 0, name


def test_rule_values_match_the_klayout_deck():
    deck = (kit.kit_dir() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc").read_text()
    for name, (value, source) in RULES.items():
        if source != "klayout":
            continue
        messages = [line for line in deck.splitlines() if f'output("{name}"' in line]
        assert messages, name
        assert any(f":{value}um" in m.replace(" ", "") for m in messages), (name, messages)


def test_rule_values_match_the_magic_tech_file():
    tech = (kit.kit_dir() / "libs.tech" / "magic" / "sky130A.tech").read_text()
    drc = tech[tech.index("\ndrc\n"):]
    for name, (value, source) in RULES.items():
        if source != "magic" or name.endswith(".grow"):
            continue
        assert f"({name})" in drc or f"({name} " in drc, name
        units = round(value * 1000)
        if name == "met2.5":
            # Magic states this rule as the excess over met2.4
            units -= round(RULES["m2.4"][0] * 1000)
        tag = f"({name}"
        found = False
        position = drc.find(tag)
        while position >= 0:
            statement = drc[:position].rsplit("\n ", 1)[-1] + drc[position:position + 40]
            if str(units) in statement.split() or f"{value}um" in statement:
                found = True
                break
            position = drc.find(tag, position + 1)
        assert found, (name, value)


@pytest.mark.parametrize("name, layer", [("npc.grow", "NPC"), ("lvtn.grow", "LVTN")])
def test_grows_match_the_magic_output_layers(name, layer):
    tech = (kit.kit_dir() / "libs.tech" / "magic" / "sky130A.tech").read_text()
    block = tech[tech.index(f" layer {layer} "):].split("calma", 1)[0]
    first_grow = block.split("grow", 1)[1].split()[0]
    assert int(first_grow) == round(RULES[name][0] * 1000)


def test_layers_are_the_kit_gds_numbers():
    layer_map = (kit.kit_dir() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp").read_text()
    for name, (layer, datatype) in LAYERS.items():
        assert f"{layer}/{datatype}@" in layer_map, name


def test_tap_ring_is_one_loop_with_one_hole():
    shapes, sides = primitives.tap_ring(0, 0, 10, 6)
    taps = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in shapes.rects if r.layer == "tap"]
    merged = gdstk.boolean(taps, [], "or")
    assert len(merged) == 1
    outer = merged[0].area()
    width = sides[2].x1 - sides[2].x0
    assert outer == pytest.approx((10 + 2 * width) * (6 + 2 * width) - 60, rel=1e-6)


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_tap_ring_implant_encloses_its_tap_on_every_edge(kind, implant):
    shapes, _ = primitives.tap_ring(0, 0, 10, 6, kind=kind)
    grow = RULES["nsd.5a" if implant == "nsdm" else "psd.5a"][0]
    implants = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in shapes.rects if r.layer == implant]
    # each side of the tap grown by the rule lies inside the implant; grown by one grid step more it does not
    for more, covers in ((0.0, True), (0.005, False)):
        outside = 0.0
        for r in (r for r in shapes.rects if r.layer == "tap"):
            g = grow + more
            grown = gdstk.rectangle((r.x0 - g, r.y0 - g), (r.x1 + g, r.y1 + g))
            outside += sum(p.area() for p in gdstk.boolean(grown, implants, "not"))
        assert (outside < 1e-9) == covers, more


def test_cut_positions_stay_inside_and_on_grid():
    centres = primitives.cut_positions(0.06, 1.24, 0.17, 0.17)
    assert centres[0] - 0.085 >= 0.06 - 1e-9 and centres[-1] + 0.085 <= 1.24 + 1e-9
    for c in centres:
        assert math.isclose(round((c - 0.085) / 0.005) * 0.005, c - 0.085, abs_tol=1e-9)
    assert primitives.cut_positions(0.0, 0.16, 0.17, 0.17) == []
