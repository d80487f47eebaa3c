import copy
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from nameplate_sizer import design, kit, predict, spec

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "blocks" / "adaptive_ota" / "designs"


@pytest.fixture(scope="module")
def targets():
    return spec.load(ROOT / "blocks" / "adaptive_ota" / "spec.yaml")


def start(name="start_nmos_pair"):
    return yaml.safe_load((DESIGNS / f"{name}.yaml").read_text())


def report(device, a, b=0.0, c=0.0):
    return {"device": device, "geometry_fit": {"a_mv_um": a, "b_mv_um2": b, "c_mv_um2": c}}


# differential UGF and phase margin

def test_ugf_of_9_us_with_b_1_on_1_pf_is_2_86_mhz():
    # 2 B gm1 / (2 pi CL) = B gm1 / (pi CL); the single-ended B gm1 / (2 pi CL) would be half
    gm1, b, load = 9e-6, 1.0, 1e-12
    omega = predict.crossover([("integrator", 2 * b * gm1, 1e-15, load)])
    assert omega / (2 * math.pi) / 1e6 == pytest.approx(gm1 * b / (math.pi * load) / 1e6, rel=1e-3)
    assert omega / (2 * math.pi) / 1e6 == pytest.approx(2.865, abs=0.005)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_a_ugf_off_by_a_factor_of_two_is_told_apart(scale):
    omega = predict.crossover([("integrator", scale * 2 * 9e-6, 1e-15, 1e-12)])
    assert abs(omega / (2 * math.pi) / 1e6 - 2.865) > 1.0


def test_phase_margin_with_a_pole_at_the_unloaded_crossover():
    # L = w0 / s / (1 + s / w0): |L| = 1 at w = w0 sqrt((sqrt(5) - 1) / 2), so PM = 90 - atan(0.786)
    w0 = 2 * math.pi * 1e6
    omega, margin = predict.phase_margin([("integrator", w0 * 1e-12, 1e-15, 1e-12), ("pole", w0)])
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert omega == pytest.approx(w0 * ratio, rel=1e-4)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.01)
    assert margin == pytest.approx(51.83, abs=0.01)


def test_feed_doublet_costs_less_phase_than_its_pole():
    w0 = 2 * math.pi * 1e6
    pole = [("integrator", w0 * 1e-12, 1e-15, 1e-12), ("pole", 3 * w0)]
    doublet = [("integrator", w0 * 1e-12, 1e-15, 1e-12), ("doublet", 3 * w0)]
    assert predict.phase_margin(doublet)[1] > predict.phase_margin(pole)[1]
    # the doublet's zero sits at twice its pole: phase at w0 is atan(1/6) - atan(1/3) by hand
    value = predict.transfer([("doublet", 3 * w0)], w0)
    assert math.degrees(math.atan2(value.imag, value.real)) == pytest.approx(
        math.degrees(math.atan(1 / 6) - math.atan(1 / 3)), abs=1e-9)


def test_a_loop_below_unity_has_no_crossover():
    assert predict.phase_margin([("integrator", 1e-12, 1e-6, 1e-12)]) == (None, None)


# offset formula

def test_a_diode_that_drives_two_copies_counts_twice():
    # load sigma 1 mV, both copies at gm/ID 10 and ideal: (10 + 10)^2, not 10^2 + 10^2
    per_side = predict.side_error_variance(1.0, (10.0, 0.0), (10.0, 0.0), 0.0, (10.0, 0.0))
    assert per_side == pytest.approx(400.0)
    sigma, mirrors = predict.offset_sigma_mv(0.0, per_side, 1.0, 1.0, 20.0)
    # 1 / (2 s gm/ID1) sqrt(2 x 400) = sqrt(800) / 40
    assert mirrors == pytest.approx(math.sqrt(800) / 40)
    assert sigma == pytest.approx(0.7071, abs=1e-4)


@pytest.mark.parametrize("source, feed, expected", [
    # unequal copy sigmas with unequal gm/ID, in both orders, by hand
    ((10.0, 2.0), (5.0, 1.0), 15 ** 2 * 0.5 ** 2 + 100 * 4 + 25 * 1 + 8 ** 2 * (1.5 ** 2 + 0.7 ** 2)),
    ((10.0, 1.0), (5.0, 2.0), 15 ** 2 * 0.5 ** 2 + 100 * 1 + 25 * 4 + 8 ** 2 * (1.5 ** 2 + 0.7 ** 2)),
])
def test_unequal_copy_sigmas_in_both_orders(source, feed, expected):
    assert predict.side_error_variance(0.5, source, feed, 1.5, (8.0, 0.7)) == pytest.approx(expected)


def test_offset_sums_the_pair_mirrors_and_extra_terms():
    # pair sigma 1 mV per device: sqrt(2) for the pair; mirrors with the bleed and the share
    sigma, mirrors = predict.offset_sigma_mv(1.0, 100.0, 0.25, 0.8, 25.0, extra=(0.3, 0.4))
    assert mirrors == pytest.approx(0.25 / (2 * 0.8 * 25.0) * math.sqrt(200.0))
    assert sigma == pytest.approx(math.sqrt(2 + mirrors ** 2 + 0.09 + 0.16))


def test_the_share_raises_the_mirror_part():
    full = predict.offset_sigma_mv(0.0, 100.0, 1.0, 1.0, 25.0)[1]
    shared = predict.offset_sigma_mv(0.0, 100.0, 1.0, 0.69, 25.0)[1]
    assert shared == pytest.approx(full / 0.69)


# the worst corner point

@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_of_a_max_row_in_both_orders(targets, order):
    values = {("tt", 27): 2.1, ("ss", 85): 2.7}
    if order:
        values = dict(reversed(list(values.items())))
    point, value, margin = predict.worst(values, targets.targets["idd"])
    assert point == ("ss", 85) and value == 2.7 and margin == pytest.approx(0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_of_a_min_row_in_both_orders(targets, order):
    values = {("ff", -40): 1.4, ("fs", -40): 1.05}
    if order:
        values = dict(reversed(list(values.items())))
    point, value, margin = predict.worst(values, targets.targets["ugf"])
    assert point == ("fs", -40) and margin == pytest.approx(0.05)


@pytest.mark.parametrize("values, expected", [
    ({("tt", 27): 0.3, ("sf", 85): -0.8}, ("sf", 85)),
    ({("tt", 27): -0.3, ("sf", 85): 0.8}, ("sf", 85)),
    ({("sf", 85): 0.8, ("tt", 27): -0.3}, ("sf", 85)),
])
def test_worst_point_of_a_two_sided_row(targets, values, expected):
    assert predict.worst(values, targets.targets["offset_systematic"])[0] == expected


def test_a_missing_figure_is_the_worst(targets):
    point, value, margin = predict.worst({("tt", 27): 65.0, ("ss", 27): None}, targets.targets["phase_margin"])
    assert point == ("ss", 27) and margin == -math.inf


def test_no_values_fail(targets):
    with pytest.raises(predict.PredictionError, match="phase_margin"):
        predict.worst({}, targets.targets["phase_margin"])


# designs that are refused

def test_the_committed_designs_load():
    for path in sorted(DESIGNS.glob("*.yaml")):
        design.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["groups"]["load"].update(l=0.1), "0.1"),                    # below every bin
    (lambda d: d["groups"]["pair"].update(l=25.0), "25.0"),                  # above every bin
    (lambda d: d["groups"]["load"].update(device="nfet_01v8"), "loads' type"),
    (lambda d: d["groups"]["pair"].update(device="nfet_01v8"), "LVT pair"),
    (lambda d: d["groups"]["out_load"].update(fingers=3), "b asks for 1"),
    (lambda d: d["groups"]["sub_mirror"].update(l=4.0), "same device and L"),
    (lambda d: d["groups"].pop("sub_diode"), "subtractors need"),
    (lambda d: d["groups"].pop("feed_diode"), "missing group feed_diode"),
    (lambda d: d.update(colour="red"), "unknown key 'colour'"),
    (lambda d: d["groups"]["load"].update(fingers=1.5), "fingers = 1.5"),
    (lambda d: d.update(beta=1.0), "beta = 1.0"),
    (lambda d: d.update(vcm="high"), "vcm = 'high'"),
    (lambda d: d.pop("ip_ua"), "missing ip_ua"),
    (lambda d: d.update(cm={"kind": "magic"}), "cm must be"),
    (lambda d: d["groups"]["load"].update(device="nfet_05v0_nvt"), "nfet_05v0_nvt"),
    # the core and its start-up are the same circuit with either pair
    (lambda d: d["groups"].update(core_diode={"device": "pfet_01v8_lvt", "w": 1, "l": 4, "fingers": 2}),
     "core_diode must be nfet with either pair"),
    (lambda d: d["groups"].update(startup_kick={"device": "nfet_01v8", "w": 1, "l": 4, "fingers": 1}),
     "startup_kick must be pfet with either pair"),
])
def test_a_bad_design_is_refused(change, message):
    data = copy.deepcopy(start())
    change(data)
    with pytest.raises(design.DesignError, match=message.replace("(", r"\(").replace(")", r"\)")):
        design.from_dict(data, name="broken")


def test_garbled_and_missing_design_files_fail(tmp_path):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("polarity: [unclosed\n")
    with pytest.raises(design.DesignError, match="garbled.yaml"):
        design.load(garbled)
    with pytest.raises(design.DesignError, match="no design"):
        design.load(tmp_path / "missing.yaml")


def test_the_kit_name_nokit_is_refused():
    candidate = design.from_dict(start(), name="start")
    with pytest.raises(kit.KitError, match="nokit"):
        predict.predict_point(candidate, "tt", 27, {"nfet_01v8_lvt": report("nfet_01v8_lvt", 5.5)},
                              kit_name="nokit")


def test_an_unknown_resistor_law_is_refused():
    candidate = design.from_dict(start(), name="start")
    with pytest.raises(predict.PredictionError, match="flat"):
        predict.predict_point(candidate, "tt", 27, {"nfet_01v8_lvt": report("nfet_01v8_lvt", 5.5)},
                              resistor_law="flat")


def test_missing_fits_fail(tmp_path):
    with pytest.raises(predict.PredictionError, match="make pelgrom"):
        predict.load_fits(tmp_path)


# the core's temperature law

def test_resistor_laws_by_hand():
    candidate = design.from_dict(start(), name="start")
    poly = kit.resistor("xhrpoly")
    for law, expected in (("kit", 1 + poly.tc1 * 60 + poly.tc2 * 60 ** 2), ("ngspice", 1.0)):
        point = predict.Point(candidate, "tt", 85, {}, "build/tables", resistor_law=law)
        assert point.ohms_factor(poly) == pytest.approx(expected)
    # ngspice refers the n-well law to 27 C, not to the model's tref
    well = kit.resistor("nwell")
    point = predict.Point(candidate, "tt", 85, {}, "build/tables", resistor_law="ngspice")
    assert point.ohms_factor(well) == pytest.approx(1 + well.tc1 * 58 + well.tc2 * 58 ** 2)
    # ngspice keeps the p+ poly model's tnom of 30 C, so both laws agree there
    high = kit.resistor("high_po")
    for law in ("kit", "ngspice"):
        point = predict.Point(candidate, "tt", 85, {}, "build/tables", resistor_law=law)
        assert point.ohms_factor(high) == pytest.approx(1 + 0.514e-3 * 55 + 1.22e-6 * 55 ** 2)


def test_sigma_of_a_group_by_hand():
    candidate = design.from_dict(start(), name="start")
    fits = {"nfet_01v8_lvt": report("nfet_01v8_lvt", 5.5, 0.4, -0.2), "pfet_01v8_lvt": {"device": "pfet_01v8_lvt"}}
    point = predict.Point(candidate, "tt", 27, fits, "build/tables")
    # 20 fingers of 4/1 um: (a + b / 4 + c / 1) / sqrt(4 x 1 x 20)
    assert point.sigma(candidate.groups["pair"]) == pytest.approx((5.5 + 0.1 - 0.2) / math.sqrt(80.0))
    with pytest.raises(predict.PredictionError, match="geometry_fit"):
        point.sigma(candidate.groups["load"])
    with pytest.raises(predict.PredictionError, match="no mismatch fit for nfet_01v8$"):
        point.sigma(candidate.groups["tail"])


def test_an_unknown_loop_stage_fails():
    with pytest.raises(predict.PredictionError, match="zero"):
        predict.transfer([("zero", 1e6)], 1e6)


def test_bleed_halves_of_another_length_are_refused():
    data = copy.deepcopy(start())
    data["groups"]["bleed"]["l"] = 8.0
    with pytest.raises(design.DesignError, match="bleed and bleed_diode form a mirror"):
        design.from_dict(data, name="broken")


def test_the_sigma_of_a_batch_is_each_candidates_own():
    fits = {"nfet_01v8_lvt": report("nfet_01v8_lvt", 5.5, 0.4, -0.2)}
    one = design.from_dict(start(), name="one")
    other = copy.deepcopy(start())
    other["groups"]["pair"].update(w=2, l=3, fingers=7)
    other = design.from_dict(other, name="other")
    point = predict.Point(design.stack([one, other]), "tt", 27, fits, "build/tables")
    sigmas = point.sigma(point.design.groups["pair"])
    assert sigmas[0] == pytest.approx((5.5 + 0.1 - 0.2) / math.sqrt(80.0))
    assert sigmas[1] == pytest.approx((5.5 + 0.2 - 0.2 / 3) / math.sqrt(2 * 3 * 7))


def test_candidates_of_unlike_structure_do_not_share_a_batch():
    one = design.from_dict(start(), name="one")
    other = copy.deepcopy(start())
    other["groups"]["load"]["device"] = "pfet_01v8_lvt" if one.groups["load"].device != "pfet_01v8_lvt" \
        else "pfet_01v8"
    other["groups"]["out_load"]["device"] = other["groups"]["load"]["device"]
    other["groups"]["feed_copy"]["device"] = other["groups"]["load"]["device"]
    other["groups"]["sub_copy"]["device"] = other["groups"]["load"]["device"]
    with pytest.raises(design.DesignError, match="differ in structure"):
        design.stack([one, design.from_dict(other, name="other")])
    with pytest.raises(design.DesignError, match="no designs"):
        design.stack([])


def test_a_batch_of_loops_gives_each_its_own_crossover_and_nan_below_unity():
    # 9 uS with B = 1 on 1 pF crosses at 2.86 MHz; a tenth of a uS stays below unity
    gm = [9e-6, 18e-6, 1e-13]
    stages = [("integrator", [2 * g for g in gm], 1e-12, 1e-12)]
    omega = predict.crossover([(kind, np.array(a), b, c) for kind, a, b, c in stages])
    assert omega[0] / (2 * math.pi) == pytest.approx(2.865e6, rel=1e-3)
    assert omega[1] == pytest.approx(2 * omega[0], rel=1e-6)
    assert math.isnan(omega[2])


@pytest.mark.parametrize("change, message", [
    ({"load_gates": 5}, "load_gates = 5"),
    ({"load_gates": 3}, "need sub_far_copy"),
])
def test_load_gates_are_checked(change, message):
    data = start()
    data.update(change)
    with pytest.raises(design.DesignError, match=message):
        design.from_dict(data, name="gates")


def test_a_turn_group_does_not_belong_to_four_gates():
    data = start()
    data["groups"]["sub_turn"] = dict(data["groups"]["load"])
    with pytest.raises(design.DesignError, match="sub_turn does not belong to 4 gates"):
        design.from_dict(data, name="gates")
