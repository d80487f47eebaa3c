import pytest
import yaml
from pathlib import Path

from nameplate_sizer import kit, parts

ROOT = Path(__file__).resolve().parents[1]


def test_fractions_by_hand():
    # 27 tail fingers: a 2-finger reference, core branches twice it each, a 7-finger sense tail
    # (27 / 4 rounded) and three followers of 3 fingers (27 / 8 rounded)
    share = parts.fractions(27, 0.4, 0.03)
    assert share["core_per_ip"] == pytest.approx((2 * 4 + 2) / 27)
    assert share["tail_per_ip"] == pytest.approx(7 / 27)
    assert share["followers_per_ip"] == pytest.approx(9 / 27)
    # one source finger is a quarter of a core branch: 0.4 uA * 4 / 27 / 4
    unit = 0.4 * 4 / 27 / 4
    assert int(share["source_fingers"]) == round(0.03 / unit)
    assert share["startup_ua"] == pytest.approx(round(0.03 / unit) * unit)


def test_fractions_never_round_a_part_to_nothing():
    share = parts.fractions(3, 0.4, 1e-6)
    assert share["cm_tail_fingers"] == 1 and share["follower_fingers"] == 1 and share["source_fingers"] == 1


@pytest.mark.parametrize("value, expected", [(1 / 6, (1, 6)), (0.5, (1, 2)), (0.74, (3, 4)), (0.26, (1, 4))])
def test_the_reference_ratio_is_the_nearest_whole_fingers(value, expected):
    assert parts._best_ratio(value) == expected


@pytest.mark.parametrize("value", [0.0, 1.0, -0.2, 1.3])
def test_a_reference_ratio_outside_zero_to_one_is_refused(value):
    with pytest.raises(parts.PartsError, match="outside"):
        parts._best_ratio(value)


def test_an_unknown_polarity_has_no_drawn_parts():
    mapping = yaml.safe_load((ROOT / "blocks/adaptive_ota/sized.yaml").read_text())["design"]
    with pytest.raises(parts.PartsError, match="cmos_pair"):
        parts.draw({**mapping, "polarity": "cmos_pair"}, 0.3)


def test_pmos_pair_fractions_by_hand():
    # 27 tail fingers: the core branch is 4 / 27 Ip and each finger of the core's NMOS diode, of
    # which the branch has two, carries 2 / 27 Ip; a follower of 2 fingers (Ip / 8 over 2 / 27,
    # 1.69, rounded) and the sources in the same fingers
    share = parts.fractions(27, 0.4, 0.03, "pmos_pair")
    unit = 2 / 27
    assert share["core_per_ip"] == pytest.approx((2 * 4 + 2) / 27)
    assert int(share["follower_fingers"]) == 2
    assert share["followers_per_ip"] == pytest.approx(3 * 2 * unit)
    assert int(share["source_fingers"]) == max(1, round(0.03 / (0.4 * unit)))
    assert share["startup_ua"] == pytest.approx(int(share["source_fingers"]) * 0.4 * unit)


def test_the_pmos_pair_draws_its_own_parts():
    mapping = yaml.safe_load((ROOT / "tests/cases/sized_pmos_pair.yaml").read_text())["design"]
    drawn = parts.draw(mapping, 0.3)["groups"]
    assert drawn["core_diode"]["device"] == parts.CORE_UNIT["device"]
    for name in ("tail_feed", "out_source", "follower_sink"):
        assert {key: drawn[name][key] for key in ("device", "w", "l")} == parts.CORE_UNIT, name
    assert drawn["tail_ref"]["device"] == mapping["groups"]["tail"]["device"] == "pfet_01v8_lvt"
    assert drawn["cm_sense"]["device"] == "pfet_01v8_lvt"
    assert {drawn[name]["device"] for name in ("cm_diode", "cm_copy", "cm_ref_diode", "cm_ref_copy")} == {"nfet_01v8"}


def test_the_drawn_core_is_p_plus_poly_while_the_search_keeps_the_xhrpoly_law():
    mapping = yaml.safe_load((ROOT / "tests/cases/sized_pmos_pair.yaml").read_text())["design"]
    searched = {**mapping, "core": {**mapping["core"], "resistors": [[parts.SEARCH_CORE, 1.0]]}}
    drawn = parts.draw(searched, 0.3)
    assert drawn["core"]["resistors"] == [["high_po", 1.0]]
    assert drawn["resistors"]["core_resistor"]["kind"] == "high_po"
    assert drawn["resistors"]["cm_resistor"]["kind"] == "xhrpoly"
    # the averaging resistors in the search follow Ip at -40 C under the search's own law
    poly = kit.resistor("xhrpoly")
    assert parts.cold_ip(0.5) == pytest.approx(0.5 * 233.15 / 300.15 * poly.ohms_factor(27) / poly.ohms_factor(-40))


def test_the_drawn_design_carries_every_part():
    mapping = yaml.safe_load((ROOT / "blocks/adaptive_ota/sized.yaml").read_text())["design"]
    assert set(parts.DRAWN) <= set(mapping["groups"])
    assert set(parts.DRAWN_RESISTORS) == set(mapping["resistors"])
    for name in parts.DRAWN_RESISTORS:
        assert mapping["resistors"][name]["ohm"] > 0


def fake_point(tail_of_ohm, side_m=50e-9, side_r=50e-9):
    """An operating point whose tail follows the drawn core resistor, with the core's p+ poly at
    1 kohm/um and the averaging xhrpoly at 7 kohm/um, so a law taken for the other kind shows."""
    def point(mapping, folder, seed=1):
        ohm = 300 + 1000 * mapping["resistors"]["core_resistor"]["l"]
        return {"tail": tail_of_ohm(ohm), "side_m": side_m, "side_r": side_r,
                "core_short": 300 + 1000 * 100, "core_long": 300 + 1000 * 200,
                "cm_short": 2000 + 7000 * 100, "cm_long": 2000 + 7000 * 200}
    return point


def sized_mapping():
    return yaml.safe_load((ROOT / "blocks/adaptive_ota/sized.yaml").read_text())["design"]


def test_calibration_sets_the_core_resistor_for_ip(monkeypatch, tmp_path):
    mapping = sized_mapping()
    target = mapping["ip_ua"] * 1e-6
    # the tail follows 1 / R exactly, so the second pass lands on Ip
    monkeypatch.setattr(parts, "_operating_point", fake_point(lambda ohm: target * 7e5 / ohm))
    done, record = parts.complete(mapping, 0.3, tmp_path)
    assert record[-1]["tail_ua"] == pytest.approx(mapping["ip_ua"], rel=parts.CURRENT_TOLERANCE)
    assert done["resistors"]["core_resistor"]["ohm"] == pytest.approx(7e5, rel=1e-3)
    assert done["resistors"]["core_resistor"]["l"] == pytest.approx((7e5 - 300) / 1000, rel=1e-3)
    assert done["resistors"]["core_resistor"]["kind"] == parts.CORE_RESISTOR["kind"] == "high_po"
    cm = done["resistors"]["cm_resistor"]
    assert cm["kind"] == "xhrpoly"
    assert cm["ohm"] == pytest.approx(2000 + 7000 * cm["l"], rel=1e-6)


def test_calibration_that_never_settles_fails(monkeypatch, tmp_path):
    mapping = sized_mapping()
    # a tail that ignores the resistor can never be brought to Ip
    monkeypatch.setattr(parts, "_operating_point", fake_point(lambda ohm: 2 * mapping["ip_ua"] * 1e-6))
    with pytest.raises(parts.PartsError, match="after"):
        parts.complete(mapping, 0.3, tmp_path)


def test_calibration_refuses_a_loop_with_no_standing_current(monkeypatch, tmp_path):
    mapping = sized_mapping()
    target = mapping["ip_ua"] * 1e-6
    # the average side carries less than r times the reference side: the cm diode would carry nothing
    monkeypatch.setattr(parts, "_operating_point", fake_point(lambda ohm: target * 7e5 / ohm, 5e-9, 95e-9))
    with pytest.raises(parts.PartsError, match="standing current"):
        parts.complete(mapping, 0.3, tmp_path)
