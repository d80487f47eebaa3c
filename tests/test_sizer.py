"""The sizer's parameter mapping, scores and reports, without the tables."""

import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from nameplate_sizer import design, kit, netlist, predict, sizer, spec

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def targets():
    return spec.load(ROOT / "blocks" / "adaptive_ota" / "spec.yaml")


@pytest.fixture(scope="module", params=sorted(sizer.STARTS))
def start(request):
    return design.load(ROOT / sizer.STARTS[request.param])


def population(polarity, count=200, seed=5):
    limits, integrality = sizer.bounds(polarity)
    low, high = np.array(limits).T
    rng = np.random.default_rng(seed)
    vectors = low + rng.random((count, len(limits))) * (high - low)
    vectors[:, integrality] = np.rint(vectors[:, integrality])
    # the corners of the box as well
    vectors[0], vectors[1] = low, high
    return vectors


def test_every_size_is_on_the_grid_in_whole_fingers_and_a_table_width(start):
    numbers, groups = sizer.values(population(start.polarity))
    for name, (w, l, fingers) in groups.items():
        assert set(np.unique(w)) <= set(sizer.WIDTHS), name
        assert np.allclose(np.round(l / 0.005) * 0.005, l, atol=1e-9), name
        assert fingers.dtype.kind == "i" and np.all(fingers >= 1), name


def test_every_ratio_is_a_ratio_of_whole_fingers(start):
    numbers, groups = sizer.values(population(start.polarity))
    fingers = {name: entry[2] for name, entry in groups.items()}
    assert np.allclose(numbers["b"], fingers["out_load"] / fingers["load"])
    assert np.allclose(numbers["f"], fingers["feed_copy"] / fingers["load"])
    assert np.allclose(numbers["k"], fingers["sub_copy"] / fingers["load"])
    assert np.allclose(numbers["b"] / numbers["f"], fingers["out_feed"] / fingers["feed_diode"])
    assert np.allclose(2 / numbers["k"], fingers["sub_mirror"] / fingers["sub_diode"])
    assert np.allclose(numbers["beta"], 2 * fingers["replica"] / fingers["tail"])
    assert np.all(numbers["beta"] < 1) and np.all(numbers["beta"] > 0)
    assert np.allclose(numbers["k"] / numbers["f"], fingers["sub_far_copy"] / fingers["feed_diode"])
    assert np.all(fingers["sub_turn"] == fingers["sub_turn_diode"])
    assert set(np.unique(numbers["load_gates"])) == {3, 4}


@pytest.mark.parametrize("gates", [3, 4])
def test_a_candidate_holds_only_the_groups_of_its_load_gates(start, gates):
    vector = population(start.polarity, count=3)[2]
    vector[sizer.NAMES.index("load_gates")] = gates
    mapping = sizer.to_dict(start, vector, "candidate")
    assert mapping["load_gates"] == gates
    for count, names in design.OWN_COPY.items():
        for name in names:
            assert (name in mapping["groups"]) is (count == gates), name
    design.from_dict(mapping, name="candidate")


def test_each_candidate_is_a_design_that_passes_its_checks(start):
    vectors = population(start.polarity, count=40)
    _, invalid = sizer.candidates(start, vectors)
    for index, vector in enumerate(vectors):
        if invalid[index]:
            continue
        # from_dict checks every mirror ratio, device and model bin
        checked = design.from_dict(sizer.to_dict(start, vector, "candidate"), name="candidate")
        assert checked.polarity == start.polarity


def test_the_batch_holds_the_same_numbers_as_each_design(start):
    vectors = population(start.polarity, count=6)
    batch, _ = sizer.candidates(start, vectors)
    for index, vector in enumerate(vectors):
        single = design.from_dict(sizer.to_dict(start, vector, "one"), name="one")
        for key in ("ip_ua", "vcm", "beta", "b", "f", "k"):
            assert getattr(batch, key)[index] == pytest.approx(getattr(single, key)), key
        for name, group in single.groups.items():
            assert batch.groups[name].w[index] == pytest.approx(group.w), name
            assert batch.groups[name].l[index] == pytest.approx(group.l, abs=5e-4), name
            assert batch.groups[name].fingers[index] == group.fingers, name


@pytest.mark.parametrize("length, inside", [(0.35, True), (0.345, False)])
def test_a_length_just_below_the_shortest_bin_is_marked(length, inside):
    # pfet_01v8_lvt's shortest bin starts at L = 0.35 um
    assert min(edges[0] for edges in kit.model_bins("pfet_01v8_lvt")) == pytest.approx(0.35)
    outside = sizer._outside_bins("pfet_01v8_lvt", np.array([1.0]), np.array([length]))
    assert bool(outside[0]) is (not inside)


def test_an_unknown_polarity_and_no_workers_are_refused():
    with pytest.raises(sizer.SizingError, match="nokit_pair"):
        sizer.bounds("nokit_pair")
    with pytest.raises(sizer.SizingError, match="workers = 0"):
        sizer.Evaluator(0, "build/tables", "build/pelgrom")


@pytest.mark.parametrize("vcm, expected", [(0.50, 0.5 / 0.45 - 1), (0.44, 0.44 / 0.45 - 1),
                                           (0.55, 1 - 0.55 / 0.6), (0.61, 1 - 0.61 / 0.6)])
def test_window_margin_by_hand(vcm, expected):
    assert sizer.window_margin(vcm, 0.45, 0.6) == pytest.approx(expected)


def rows_at(values, bad=None, vcm_low=0.4, vcm_high=0.6):
    """Sizer rows for two candidates at one point: every row comfortably met but those given."""
    base = {"idd": 1.0, "idd_mc": 1.5, "idd_floor": 1.0, "gain": 50.0, "ugf": 1.5, "phase_margin": 70.0,
            "cm_phase_margin": 80.0, "slew_rise": 8.0, "slew_fall": 8.0, "offset_sigma": 1.0,
            "offset_systematic": 0.0, "startup": 20.0}
    rows = {row: np.array([base[row], base[row]]) for row in predict.ROWS}
    rows.update({row: np.array(value, dtype=float) for row, value in values.items()})
    rows["vcm_low"], rows["vcm_high"] = np.full(2, vcm_low), np.full(2, vcm_high)
    return rows, np.zeros(2, dtype=bool) if bad is None else np.array(bad)


@pytest.mark.parametrize("order", [(("tt", 27), ("ss", -40)), (("ss", -40), ("tt", 27))])
def test_the_score_is_the_least_margin_over_points_in_either_order(targets, order):
    # offset 2.7 mV at one point and 2.4 mV at the other: the worse one sets the score
    values = {order[0]: rows_at({"offset_sigma": [2.7, 2.4]}), order[1]: rows_at({"offset_sigma": [2.4, 2.7]})}
    scores = sizer.scores(targets, values, np.full(2, 0.5))
    target = targets.targets["offset_sigma"]
    assert scores == pytest.approx([target.target_margin(2.7)] * 2)
    found = sizer.worst_points(targets, values, np.full(2, 0.5), 0)
    assert order[0] in found


def test_a_failed_or_void_candidate_scores_as_failed(targets):
    values = {("tt", 27): rows_at({"ugf": [1.5, math.nan]}, bad=[True, False])}
    assert list(sizer.scores(targets, values, np.full(2, 0.5))) == [sizer.BAD_SCORE, sizer.BAD_SCORE]


def test_a_vcm_outside_its_window_sets_the_score(targets):
    values = {("tt", 27): rows_at({}, vcm_low=0.45, vcm_high=0.6)}
    scores = sizer.scores(targets, values, np.array([0.44, 0.5]))
    assert scores[0] == pytest.approx(0.44 / 0.45 - 1 - sizer.VCM_MARGIN)
    assert scores[1] > scores[0]


def figures_with(overrides):
    """Figures of a design at every corner point: all rows met, but those given at one point."""
    figures = {}
    for point in predict.POINTS:
        rows, _ = rows_at({})
        values = {row: float(value[0]) for row, value in rows.items()}
        values.update({"vcm_low_by": "tail", "vcm_high_by": "pair drain"})
        figures[point] = values
    for (point, row), value in overrides.items():
        figures[point][row] = value
    return figures


def test_a_row_missed_by_ten_percent_is_reported_with_its_amount(targets):
    report = sizer.polarity_report(targets, figures_with({(("fs", 85), "offset_sigma"): 3.3}))
    assert not report["feasible"]
    [conflict] = report["conflicts"]
    assert conflict["row"] == "offset_sigma" and (conflict["corner"], conflict["temp"]) == ("fs", 85)
    assert conflict["margin"] == pytest.approx(-0.1)
    assert report["smallest"]["row"] == "offset_sigma"
    assert "offset_sigma" in [row["row"] for row in report["missed_targets"]]


def test_a_vcm_outside_the_window_is_a_conflict(targets):
    entry = sizer.polarity_report(targets, figures_with({}))
    entry = sizer.with_window(entry, 0.38)
    assert not entry["feasible"]
    assert entry["conflicts"][-1]["row"] == "vcm_window"
    assert entry["vcm_window"]["margin"] == pytest.approx(0.38 / 0.4 - 1, abs=1e-4)


def test_the_sized_yaml_is_generated_readable_and_a_design(targets, start):
    vector = population(start.polarity, count=3)[2]
    mapping = sizer.to_dict(start, vector, "sized")
    figures = figures_with({})
    for values in figures.values():
        values["currents_ua"] = {"pair": 0.2}
    text = sizer.sized_yaml(mapping, figures)
    assert text.startswith("# Generated by nameplate-sizer size")
    assert "&id" not in text and "*id" not in text
    data = yaml.safe_load(text)
    assert set(data["predicted"]) == {f"{c} {t}" for c, t in predict.POINTS}
    assert data["devices"]["pair"]["current_ua"] == pytest.approx(0.2)
    assert data["devices"]["pair"]["flavour"] == "lvt"
    design.from_dict(data["design"], name="sized")


def test_a_missing_spec_fails_before_any_worker_starts(tmp_path):
    with pytest.raises(spec.SpecError):
        sizer.size("no_such_spec.yaml", root=ROOT, workers=1)


# mirror flavours

@pytest.mark.parametrize("judged, chosen", [({"lvt": 0.12, "standard": 0.05}, "lvt"),
                                            ({"lvt": 0.05, "standard": 0.12}, "standard"),
                                            ({"lvt": 0.05, "standard": 0.05}, "standard")])
def test_the_better_flavour_is_picked_in_either_order(judged, chosen):
    assert sizer.pick_flavour(judged, "standard") == chosen


class FakeEvaluator:
    """Hands the design back as its rows, so that a patched score can read its devices."""
    points = (("tt", 27),)

    def ask(self, kind, design, population, wanted):
        return design


@pytest.mark.parametrize("lvt_better", [True, False])
def test_each_two_flavour_unit_is_judged_in_both_and_keeps_the_better(monkeypatch, lvt_better):
    start = design.load(ROOT / "blocks/adaptive_ota/designs/start_nmos_pair.yaml")
    # the feed unit gains 0.1 in LVT or loses it; nothing else moves the score
    def fake_scores(spec, candidate, vcm, corrections=None):
        lvt = candidate.groups["feed_diode"].device == "nfet_01v8_lvt"
        return np.array([0.2 + (0.1 if lvt == lvt_better else 0.0)])
    monkeypatch.setattr(sizer, "scores", fake_scores)
    vector = np.array([(p.low + p.high) / 2 for p in sizer.PARAMETERS])
    chosen, score, record = sizer.choose_flavours(start, vector, None, FakeEvaluator())
    assert set(record) == {"tail", "feed", "sub"}     # the NMOS units of the NMOS pair
    assert record["feed"]["lvt"] == pytest.approx(0.3 if lvt_better else 0.2)
    assert record["feed"]["standard"] == pytest.approx(0.2 if lvt_better else 0.3)
    assert record["feed"]["chosen"] == ("lvt" if lvt_better else "standard")
    feed = {chosen.groups[name].device for name in ("feed_diode", "out_feed", "sub_feed_copy")}
    assert feed == {"nfet_01v8_lvt" if lvt_better else "nfet_01v8"}
    assert score == pytest.approx(0.3)


def test_a_flavour_without_tables_and_the_kit_nokit_are_refused():
    assert sizer.flavour_of("nfet_01v8") == "standard"
    with pytest.raises(sizer.SizingError, match="no tables of pfet_01v8"):
        sizer.flavour_of("pfet_01v8")
    with pytest.raises(kit.KitError, match="nokit"):
        sizer.flavour_of("nfet_01v8", kit_name="nokit")


def test_a_sized_file_naming_a_flavour_the_tables_lack_is_refused(tmp_path):
    data = yaml.safe_load((ROOT / "tests/cases/sized_nmos_pair.yaml").read_text())
    data["devices"]["load"]["flavour"] = "hvt"
    path = tmp_path / "sized.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(netlist.NetlistError, match="hvt flavour of pfet_01v8_lvt"):
        netlist.load_sized(path)


# confirmation rounds

class NoEvaluator:
    def __init__(self, *args, **kwargs):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *_):
        return False


def fake_attempts(confirmed_by_round):
    """An _attempt whose confirmed least margin follows confirmed_by_round[polarity][round], with
    phase_margin the row short of its target."""
    calls = []

    def attempt(polarity, start, spec, evaluator, fits, root, tables_root, resistor_law, seed, generations, rounds,
                population_size, corrections, folder, confirming):
        index = sum(1 for call in calls if call[0] == polarity)
        calls.append((polarity, corrections))
        least = confirmed_by_round[polarity][index]
        confirmation = {"least": least, "worst": "phase_margin", "met": least >= 0,
                        "rows": {"phase_margin": {"measured": 63 * (1 + least), "target_margin": least}}}
        entry = {"score": 0.05, "smallest": {"margin": 0.1}, "drawn": {"design": {}}, "confirmation": confirmation}
        return {"entry": entry, "searched": ({}, {}), "drawn": ({"round": index + 1}, {}),
                "formed": {"phase_margin": {"round": index + 1}}, "record": {"round": index + 1}}
    return attempt, calls


def confirming_size(monkeypatch, confirmed_by_round):
    attempt, calls = fake_attempts(confirmed_by_round)
    monkeypatch.setattr(sizer, "Evaluator", NoEvaluator)
    monkeypatch.setattr(sizer, "_attempt", attempt)
    monkeypatch.setattr(predict, "load_fits", lambda root: None)
    result = sizer.size("blocks/adaptive_ota/spec.yaml", root=ROOT, workers=1, confirm_rounds=3)
    return result, calls


def test_the_round_limit_ends_with_the_short_row_named_and_its_best_round_kept(monkeypatch):
    (report, chosen, _, drawn), calls = confirming_size(
        monkeypatch, {"nmos_pair": [-0.10, -0.02, -0.05], "pmos_pair": [-0.20, -0.30, -0.25]})
    assert [polarity for polarity, _ in calls].count("nmos_pair") == 3
    # each round searches with the corrections that the round before formed
    assert [c for p, c in calls if p == "nmos_pair"] == [None, {"phase_margin": {"round": 1}},
                                                          {"phase_margin": {"round": 2}}]
    entry = report["nmos_pair"]
    assert entry["confirmation"]["least"] == pytest.approx(-0.02) and entry["confirmation"]["worst"] == "phase_margin"
    assert [r["confirmed_least"] for r in entry["rounds"]] == [-0.10, -0.02, -0.05]
    assert report["chosen"] == "nmos_pair" and chosen == {"round": 2}
    assert [record["round"] for record in drawn["nmos_pair"][2]] == [1, 2, 3]


def test_a_round_that_meets_every_target_ends_the_search(monkeypatch):
    (report, _, _, _), calls = confirming_size(
        monkeypatch, {"nmos_pair": [-0.10, 0.01, -0.5], "pmos_pair": [0.03, -1.0, -1.0]})
    assert [polarity for polarity, _ in calls] == ["nmos_pair", "nmos_pair", "pmos_pair"]
    # the polarity is chosen on the confirmed margins
    assert report["chosen"] == "pmos_pair"
