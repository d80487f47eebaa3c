"""The sizer on the tables: its report, the committed chosen design, determinism and the infeasible case."""

import dataclasses
import json
import os
from pathlib import Path

import numpy as np
import pytest
import yaml

from nameplate_sizer import cli, design, kit, predict, sizer, spec

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "adaptive_ota"
SPEC = "blocks/adaptive_ota/spec.yaml"
INFEASIBLE = "tests/cases/spec_idd_half_ua.yaml"
# a short search, enough to compare runs
SHORT = {"generations": (3, 2), "rounds": 2, "population_size": 1}


@pytest.fixture(scope="module")
def report():
    path = BUILD / "feasibility.json"
    if not path.is_file():
        pytest.fail(f"no sizing report at {path}: run `make size` first")
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def targets():
    return spec.load(ROOT / SPEC)


@pytest.fixture(scope="module")
def fits(pelgrom_root):
    return predict.load_fits(pelgrom_root)


def test_the_report_gives_both_polarities_every_row_and_the_choice(report):
    assert report["chosen"] in ("nmos_pair", "pmos_pair")
    for polarity in ("nmos_pair", "pmos_pair"):
        entry = report[polarity]
        assert set(entry["rows"]) == set(predict.ROWS)
        for row, values in entry["rows"].items():
            assert set(values) >= {"predicted", "limit", "corner", "temp", "margin"}, row
            assert (values["corner"], values["temp"]) in predict.POINTS, row
        window = entry["vcm_window"]
        assert window["low"] <= entry["vcm"] <= window["high"] or not entry["feasible"]
    # make size confirms both polarities by simulation and chooses on the confirmed least margin
    assert report["confirm_rounds"] >= 1
    chosen = report[report["chosen"]]["confirmation"]["least"]
    assert all(chosen >= report[p]["confirmation"]["least"] for p in ("nmos_pair", "pmos_pair"))


def test_the_committed_copies_equal_the_build():
    for built, committed in ((BUILD / "sized.yaml", ROOT / "blocks" / "adaptive_ota" / "sized.yaml"),
                             (BUILD / "adaptive_ota_sizing.md", ROOT / "doc" / "adaptive_ota_sizing.md")):
        assert committed.read_text() == built.read_text(), f"{committed} is stale: run `make sized`"


def test_the_sized_devices_stay_on_the_grid_in_whole_fingers_and_in_the_bins():
    data = yaml.safe_load((ROOT / "blocks" / "adaptive_ota" / "sized.yaml").read_text())
    chosen = design.from_dict(data["design"], name="sized")     # checks every mirror ratio
    for name, group in chosen.groups.items():
        assert group.w in sizer.WIDTHS, name
        assert round(group.l / 0.005) * 0.005 == pytest.approx(group.l, abs=1e-9), name
        assert isinstance(group.fingers, int) and group.fingers >= 1, name
        kit.check_size(group.device, group.w, group.l)


def test_the_committed_figures_are_the_predictors(fits, tables_root):
    data = yaml.safe_load((ROOT / "blocks" / "adaptive_ota" / "sized.yaml").read_text())
    chosen = design.from_dict(data["design"], name="sized")
    for corner, temp in (("tt", 27), ("ss", -40), ("fs", 85)):
        fresh = predict.predict_point(chosen, corner, temp, fits, tables_root)
        stored = data["predicted"][f"{corner} {temp}"]
        for row in predict.ROWS:
            assert stored[row] == pytest.approx(fresh[row], rel=1e-5, abs=1e-9), (corner, temp, row)


def test_one_seed_gives_one_sizing_on_two_runs_and_with_one_worker_or_all(tables_root, pelgrom_root):
    runs = [sizer.size(SPEC, root=ROOT, workers=workers, tables_root=tables_root, pelgrom_root=pelgrom_root,
                       **SHORT)[0] for workers in (os.cpu_count(), os.cpu_count(), 1)]
    texts = [json.dumps(run, sort_keys=True) for run in runs]
    assert texts[0] == texts[1]
    assert texts[0] == texts[2]


def test_another_seed_is_a_different_search(tables_root, pelgrom_root):
    one = sizer.size(SPEC, root=ROOT, tables_root=tables_root, pelgrom_root=pelgrom_root, **SHORT)[0]
    other = sizer.size(SPEC, root=ROOT, tables_root=tables_root, pelgrom_root=pelgrom_root, seed=sizer.SEED + 1,
                       **SHORT)[0]
    assert one["pmos_pair"]["design"] != other["pmos_pair"]["design"]


def test_a_design_built_to_miss_idd_by_ten_percent_is_reported_so(targets, fits, tables_root):
    data = yaml.safe_load((ROOT / "blocks" / "adaptive_ota" / "sized.yaml").read_text())
    chosen = design.from_dict(data["design"], name="sized")
    figures = predict.predict(chosen, fits, root=tables_root)
    # the core's own current enters idd alone, so raising it by d per Ip adds d Ip at every point;
    # d is chosen by hand so that the worst point reaches 3.3 uA, ten percent past the limit
    worst = max(predict.POINTS, key=lambda point: figures[point]["idd"])
    extra = (3.3 - figures[worst]["idd"]) / figures[worst]["ip_ua"]
    missing = dataclasses.replace(chosen, name="missing", core=dataclasses.replace(
        chosen.core, current_per_ip=chosen.core.current_per_ip + extra))
    entry = sizer.polarity_report(targets, predict.predict(missing, fits, root=tables_root))
    by_row = {conflict["row"]: conflict for conflict in entry["conflicts"]}
    assert by_row["idd"]["margin"] == pytest.approx(-0.1, abs=2e-4)
    assert (by_row["idd"]["corner"], by_row["idd"]["temp"]) == worst
    # idd_mc's worst sample moves by the same d Ip at its own worst point
    expected_mc = max(figures[point]["idd_mc"] + extra * figures[point]["ip_ua"] for point in predict.POINTS)
    assert by_row["idd_mc"]["predicted"] == pytest.approx(expected_mc, abs=2e-4)
    # the rows that the unmodified design already misses by prediction stay as they were
    plain = sizer.polarity_report(targets, figures)
    assert set(by_row) == {"idd", "idd_mc"} | {conflict["row"] for conflict in plain["conflicts"]}
    assert "idd" not in {conflict["row"] for conflict in plain["conflicts"]}


def test_an_infeasible_spec_ends_with_its_conflicting_rows_named(tmp_path, tables_root, pelgrom_root):
    code = cli.main(["size", str(ROOT / INFEASIBLE), "--out", str(tmp_path), "--tables", str(tables_root),
                     "--pelgrom", str(pelgrom_root)])
    assert code == 0
    report = json.loads((tmp_path / "feasibility.json").read_text())
    for polarity in ("nmos_pair", "pmos_pair"):
        missed = {row["row"]: row for row in report[polarity]["missed_targets"]}
        assert "idd" in missed, report[polarity]["missed_targets"]
        assert missed["idd"]["target_margin"] < 0
        # the rows that the low current gives up are named beside it, each with its amount
        assert len(missed) >= 2 and all(row["target_margin"] < 0 for row in missed.values())
        assert not report[polarity]["meets_targets"]
    text = (tmp_path / "sizing.txt").read_text()
    assert "rows short of their design targets: " in text and "idd (" in text
    assert yaml.safe_load((tmp_path / "sized.yaml").read_text())["design"]["groups"]


def test_missing_tables_fail_with_the_workers_reason(tmp_path, pelgrom_root):
    with pytest.raises(sizer.SizingError, match="make tables"):
        sizer.size(SPEC, root=ROOT, workers=2, tables_root=tmp_path, pelgrom_root=pelgrom_root, **SHORT)


def test_a_garbled_spec_fails(tmp_path):
    garbled = tmp_path / "signoff"
    garbled.mkdir()
    path = tmp_path / "spec.yaml"
    path.write_text("block: adaptive_ota\ntargets: [unclosed\n")
    with pytest.raises(spec.SpecError):
        sizer.size(path, root=tmp_path, workers=1)


def test_a_batch_predicts_each_candidate_as_it_would_alone(fits, tables_root):
    start = design.load(ROOT / sizer.STARTS["nmos_pair"])
    # three candidates of one structure with unequal sizes, vcm and currents
    variants = [start,
                dataclasses.replace(start, name="longer", vcm=0.65, ip_ua=0.5, groups={
                    **start.groups, "load": dataclasses.replace(start.groups["load"], l=3.0),
                    "out_load": dataclasses.replace(start.groups["out_load"], l=3.0),
                    "feed_copy": dataclasses.replace(start.groups["feed_copy"], l=3.0),
                    "sub_copy": dataclasses.replace(start.groups["sub_copy"], l=3.0)}),
                dataclasses.replace(start, name="wider", ip_ua=0.3, groups={
                    **start.groups, "pair": dataclasses.replace(start.groups["pair"], fingers=30)})]
    for corner, temp in (("ss", -40), ("fs", 85)):
        batch = predict.predict_batch(design.stack(variants), corner, temp, fits, tables_root, detail=True)
        assert not batch["bad"].any()
        for index, variant in enumerate(variants):
            alone = predict.predict_point(variant, corner, temp, fits, tables_root)
            for row in predict.ROWS + ("ip_ua", "share", "vcm_low", "vcm_high", "peak_tail_ua"):
                assert batch[row][index] == pytest.approx(alone[row], rel=1e-9, abs=1e-12), (variant.name, row)
            assert batch["slew_limit"][index] == alone["slew_limit"]


def test_three_gates_take_a_gate_off_the_load_node_and_cost_a_branch(fits, tables_root):
    start = design.load(ROOT / sizer.STARTS["nmos_pair"])
    limits, integrality = sizer.bounds("nmos_pair")
    vector = np.array([(low + high) / 2 for low, high in limits])
    vector[integrality] = np.rint(vector[integrality])
    twins = {}
    for gates in (3, 4):
        vector[sizer.NAMES.index("load_gates")] = gates
        twins[gates] = predict.predict_point(design.from_dict(sizer.to_dict(start, vector, f"gates{gates}"),
                                                              name=f"gates{gates}"), "tt", 27, fits, tables_root)
    four, three = twins[4], twins[3]
    # the load node loses the subtractor copy's gate, the feed node gains the far copy's
    assert three["load_node_ff"] < four["load_node_ff"]
    assert three["load_pole_mhz"] > four["load_pole_mhz"]
    # one more branch at k times the load current for each of the two subtractors
    k = sizer.to_dict(start, vector, "k")["k"]
    assert three["idd"] - four["idd"] == pytest.approx(2 * k * four["load_current_ua"], rel=0.02)
