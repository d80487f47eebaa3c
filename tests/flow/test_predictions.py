import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from nameplate_sizer import decks, design, predict

ROOT = Path(__file__).resolve().parents[2]
DESIGNS = ROOT / "blocks" / "adaptive_ota" / "designs"
STUDY = yaml.safe_load((ROOT / "tests" / "fixtures" / "study_circuit.yaml").read_text())["rows"]
STARTS = ("start_nmos_pair", "start_pmos_pair")


@pytest.fixture(scope="module")
def fits(pelgrom_root):
    return predict.load_fits(pelgrom_root)


@pytest.fixture(scope="module")
def predicted(fits, tables_root):
    cache = {}

    def get(name):
        if name not in cache:
            cache[name] = predict.predict(design.load(DESIGNS / f"{name}.yaml"), fits, root=tables_root)
        return cache[name]

    return get


@pytest.mark.parametrize("name", STARTS)
@pytest.mark.parametrize("group", ["pair", "load"])
def test_gm_against_a_fresh_operating_point(name, group, predicted, tmp_path):
    candidate = design.load(DESIGNS / f"{name}.yaml")
    unit = candidate.groups[group]
    bias = predicted(name)[("tt", 27)]["devices"][group]
    # one finger at the predicted bias, scaled by the finger count
    fresh = decks.operating_point(unit.device, "tt", 27, unit.w, unit.l, bias["vgs"], bias["vds"], bias["vsb"],
                                  tmp_path)
    assert fresh["gm"] * unit.fingers * 1e6 == pytest.approx(bias["gm_us"], rel=0.05), (fresh, bias)
    assert fresh["id"] * unit.fingers * 1e6 == pytest.approx(bias["id_ua"], rel=0.05), (fresh, bias)


@pytest.mark.parametrize("name", STARTS)
def test_every_binding_row_at_every_corner_point(name, predicted):
    figures = predicted(name)
    assert set(figures) == set(predict.POINTS)
    for point, values in figures.items():
        for row in predict.ROWS:
            assert values[row] is not None and math.isfinite(values[row]), (point, row, values[row])


@pytest.mark.parametrize("name", list(STUDY))
def test_study_circuit_against_its_simulation(name, predicted):
    measured = STUDY[name]
    figures = predicted(name)[("tt", 27)]
    # the study read its UGF from the loop gain in unity feedback, so the pair's gates load the outputs
    assert figures["offset_sigma"] == pytest.approx(measured["offset_sigma_mv"], rel=0.35)
    assert figures["crossover_mhz"] == pytest.approx(measured["ugf_mhz"], rel=0.20)
    assert figures["phase_margin"] == pytest.approx(measured["phase_margin_deg"], abs=10.0)


def test_study_supply_current_by_hand(predicted):
    # ideal 0.4 uA tail, and each side's 0.2 uA copied once to the output and once to the feed
    assert predicted("study_no_bleed")[("tt", 27)]["idd"] == pytest.approx(0.4 + 2 * 2 * 0.2, rel=1e-6)


def test_study_share_and_vds_follow_the_bleed(predicted):
    # the plan's hand figures for beta = 0.85: s = 0.69 with the pair at 0.18 V of VSD
    figures = predicted("study_bleed_085")[("tt", 27)]
    assert figures["share"] == pytest.approx(0.69, abs=0.03)
    assert figures["pair_vds"] == pytest.approx(0.18, abs=0.03)


def test_study_share_with_the_pair_below_the_tables_vds(predicted):
    # the plan's simulation of the first row: the pair's own output conductance took 23 % of the
    # signal current; the pair sits at 0.08 V of VSD there
    figures = predicted("study_no_bleed")[("tt", 27)]
    assert figures["pair_vds"] < 0.1
    assert figures["share"] == pytest.approx(0.77, abs=0.03)


def test_pmos_pair_window_is_bounded_where_the_plan_says(predicted):
    figures = predicted("study_no_bleed")
    low = max(figures, key=lambda point: figures[point]["vcm_low"])
    high = min(figures, key=lambda point: figures[point]["vcm_high"])
    assert low == ("fs", 85) and figures[low]["vcm_low_by"] == "pair drain"
    assert high == ("sf", -40) and figures[high]["vcm_high_by"] == "tail"


@pytest.mark.parametrize("name", STARTS + tuple(STUDY))
def test_sampled_offset_agrees_with_the_formula(name, predicted):
    # 40 draws give a sigma within about 11 % of the population's (one standard error)
    for point, values in predicted(name).items():
        assert values["offset_sampled_mv"] == pytest.approx(values["offset_sigma"], rel=0.25), point


@pytest.mark.parametrize("name", STARTS)
def test_supply_current_on_samples_is_never_below_nominal_by_much(name, predicted):
    for point, values in predicted(name).items():
        assert values["idd_mc"] >= values["idd"] * 0.95, point


def test_kit_law_against_the_simulators_law(fits, tables_root):
    candidate = design.load(DESIGNS / "start_nmos_pair.yaml")
    kit_law = {temp: predict.predict_point(candidate, "tt", temp, fits, tables_root)["ip_ua"]
               for temp in (-40, 27, 85)}
    simulated = {temp: predict.predict_point(candidate, "tt", temp, fits, tables_root,
                                             resistor_law="ngspice")["ip_ua"] for temp in (-40, 27, 85)}
    # UT over R: the kit's xhrpoly falls with temperature, ngspice holds it flat
    assert kit_law[85] / kit_law[27] > simulated[85] / simulated[27] > 1.1
    assert simulated[27] == pytest.approx(kit_law[27], rel=1e-3)
    assert np.isclose(simulated[85] / simulated[27], 358.15 / 300.15, rtol=0.03)
