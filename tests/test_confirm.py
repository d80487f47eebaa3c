"""Reading signoff's values.csv and picking each row's worst point, on hand-made files."""

from pathlib import Path

import pytest
import yaml

from nameplate_sizer import confirm, sizer, spec

ROOT = Path(__file__).resolve().parents[1]

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_places_with_samples_and_sigma_are_read(tmp_path):
    path = write(tmp_path, HEAD + "idd,fs temp=85,2.43,uA,schematic\n"
                                  "idd_mc,fs temp=-40 sample 7,1.3,uA,schematic\n"
                                  'offset_sigma,"tt temp=27, sigma of 40 samples",1.9,mV,schematic\n'
                                  "phase_margin,ff temp=85.0,57.1,deg,schematic\n")
    assert confirm.read_values(path) == [("idd", "fs", 85, None, 2.43), ("idd_mc", "fs", -40, 7, 1.3),
                                         ("offset_sigma", "tt", 27, None, 1.9), ("phase_margin", "ff", 85, None, 57.1)]


@pytest.mark.parametrize("text, message", [
    (None, "no values"),
    (HEAD, "no values"),
    ("row,where,unit\nidd,fs temp=85,uA\n", "no column value"),
    (HEAD + "idd,fs at 85,2.4,uA,schematic\n", "cannot read the place"),
    (HEAD + "idd,fs temp=85,,uA,schematic\n", "has no number"),
    (HEAD + "idd,fs temp=85,2.4", "cut short"),
])
def test_a_missing_truncated_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv" if text is None else write(tmp_path, text)
    with pytest.raises(confirm.ConfirmError, match=message):
        confirm.read_values(path)


CASES = ROOT / "tests/cases/confirm"


@pytest.fixture(scope="module")
def targets():
    return spec.load(ROOT / "blocks/adaptive_ota/spec.yaml")


def read(name):
    return confirm.read_values(CASES / name)


def measured_cases(dc="dc.csv"):
    return confirm.collect(read(dc), read("ac.csv"), read("loop.csv"), read("slew.csv"),
                           {("sf", 85): read("wide_sf_85.csv")})


def test_the_runs_values_are_collected_by_row_and_point():
    measured = measured_cases()
    assert len(measured["idd"]) == 15 and measured["idd"][("fs", 85)] == pytest.approx(1.5 + 0.425 + 0.2)
    assert set(measured["slew_rise"]) == set(confirm.SLEW_POINTS)
    # offset on 200 samples at its one point, the 40-sample figures kept apart
    assert measured["offset_sigma"] == {("sf", 85): 2.2}
    assert measured["offset_sigma_40"][("sf", 85)] == pytest.approx(1.9)
    # idd_mc: mean plus 3 sigma, of the 200 samples where they ran and of the 40 (here 3) elsewhere
    wide = [1.9 + 0.001 * (k - 100) for k in range(1, 201)]
    mean = sum(wide) / 200
    sigma = (sum((v - mean) ** 2 for v in wide) / 199) ** 0.5
    assert measured["idd_mc"][("sf", 85)] == pytest.approx(mean + 3 * sigma)
    assert measured["idd_mc"][("tt", 27)] == pytest.approx(1.5 + 0.135 + 3 * 0.05)


def test_a_run_that_left_a_row_out_fails():
    with pytest.raises(confirm.ConfirmError, match="left no idd_floor at tt -40 C"):
        measured_cases("dc_without_idd_floor.csv")


def test_a_run_without_its_wide_samples_fails():
    with pytest.raises(confirm.ConfirmError, match="no dc run on 200 samples"):
        confirm.collect(read("dc.csv"), read("ac.csv"), read("loop.csv"), read("slew.csv"), {})


def predictions(**rows):
    return {point: dict(rows) for point in confirm.POINTS}


def test_corrections_are_differences_in_degrees_and_ratios_otherwise():
    measured = measured_cases()
    predicted = predictions(idd=2.0, idd_mc=2.5, idd_floor=2.0, gain=45.0, ugf=2.0, phase_margin=65.0,
                            cm_phase_margin=50.0, slew_rise=10.0, slew_fall=10.0, offset_sigma=2.75)
    formed = confirm.corrections(measured, predicted)
    assert formed["phase_margin"][("tt", 27)] == pytest.approx(55.54 - 65.0)
    assert formed["ugf"][("tt", 27)] == pytest.approx((1.5 + 0.054) / 2.0)
    # measured at three points, slew takes the smallest ratio (sf, 1.0 V/us) everywhere
    assert list(formed["slew_rise"].values()) == pytest.approx([0.1] * 15)
    # and the offset on 200 samples its largest ratio
    assert list(formed["offset_sigma"].values()) == pytest.approx([2.2 / 2.75] * 15)
    assert confirm.apply("phase_margin", 70.0, -9.46) == pytest.approx(60.54)
    assert confirm.apply("ugf", 1.2, 0.5) == pytest.approx(0.6)


def test_a_correction_formed_under_the_kit_law_at_minus_40_would_pass_a_design_that_misses():
    # The model is 15 % optimistic at fs, -40 C: it predicts 1.16 MHz under the kit's law and 1.35
    # under the simulator's flat xhrpoly, which gives the core 16.5 % more current there, and
    # ngspice measures 1.15 MHz. Formed against the simulator-law figure, the correction puts the
    # design at 0.988 MHz under the kit's law, short of 1 MHz; formed against the kit-law figure it
    # would read 1.15 MHz and pass.
    right = confirm.apply("ugf", 1.16, confirm.correction("ugf", 1.15, 1.35))
    wrong = confirm.apply("ugf", 1.16, confirm.correction("ugf", 1.15, 1.16))
    assert right == pytest.approx(0.988, abs=1e-3) and right < 1.0
    assert wrong == pytest.approx(1.15) and wrong >= 1.0


def test_a_zero_prediction_gives_no_ratio():
    with pytest.raises(confirm.ConfirmError, match="no ratio"):
        confirm.correction("ugf", 1.0, 0.0)


@pytest.mark.parametrize("value, met", [(63.01, True), (62.99, False)])
def test_a_measured_figure_just_inside_or_just_past_its_target(targets, value, met):
    # the phase margin's target is 5 % over its 60 degrees
    result = confirm.confirmed(targets, {"phase_margin": {("tt", 27): value, ("fs", -40): 70.0}})
    assert result["met"] == met and result["worst"] == "phase_margin"
    assert result["rows"]["phase_margin"]["corner"] == "tt"


@pytest.mark.parametrize("order", [("phase_margin", "ugf"), ("ugf", "phase_margin")])
def test_two_rows_that_both_miss_are_named_worst_first_in_either_order(targets, order):
    values = {"phase_margin": {("tt", 27): 57.0}, "ugf": {("sf", -40): 0.9}}
    result = confirm.confirmed(targets, {row: values[row] for row in order})
    assert not result["met"]
    # 57 deg is 8.3 % short of 63 and 0.9 MHz 25 % short of 1.15 MHz
    assert result["worst"] == "ugf" and result["least"] == pytest.approx((0.9 - 1.15) / 1.0, abs=1e-4)
    assert result["rows"]["phase_margin"]["target_margin"] < 0


def test_the_gates_read_uncorrected_predictions_and_refuse_corrected_ones():
    plain = sizer.read_predictions(CASES / "sized_plain.yaml")
    assert plain[("fs", -40)]["phase_margin"] == 64.2
    with pytest.raises(sizer.SizingError, match="carry phase_margin_corrected"):
        sizer.read_predictions(CASES / "sized_corrected.yaml")
    with pytest.raises(sizer.SizingError, match="no sized design"):
        sizer.read_predictions(CASES / "none.yaml")


def test_the_benches_are_copied_at_the_designs_vcm(tmp_path):
    mapping = yaml.safe_load((ROOT / "tests/cases/sized_pmos_pair.yaml").read_text())["design"]
    config, name = confirm.prepare(mapping, tmp_path / "pmos_pair")
    assert name == "adaptive_ota_pmos_pair"
    for bench in confirm.BENCHES:
        text = (tmp_path / "pmos_pair" / f"{bench}.spice").read_text()
        assert f".param vcm = {mapping['vcm']:g}\n" in text
    assert "XMpair1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt" in (tmp_path / "pmos_pair" / "adaptive_ota.spice").read_text()
    assert 'include = "signoff/adaptive_ota.limits.toml"' in config.read_text()


def test_a_run_without_its_figure_counts_as_the_worst_value(tmp_path):
    # two loop runs, one of which printed no common-mode margin
    for name, text in (("tt_temp_27", "pm_deg = 55.5\ncm_pm_deg = 50.1\n"), ("ff_temp_85", "pm_deg = 57.0\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(text)
    rows = confirm._from_logs(tmp_path, ["phase_margin", "cm_phase_margin"], root=ROOT)
    assert ("cm_phase_margin", "ff", 85, None, confirm.NO_VALUE) in rows
    assert ("phase_margin", "ff", 85, None, 57.0) in rows and ("cm_phase_margin", "tt", 27, None, 50.1) in rows
    (tmp_path / "ff_temp_85" / "run.log").write_text("vos_mv = 0.1\n")
    rows = confirm._from_logs(tmp_path, ["offset_systematic", "idd"], root=ROOT)
    assert ("idd", "ff", 85, None, float("inf")) in rows


def test_sample_runs_keep_their_number_and_an_unreadable_folder_fails(tmp_path):
    (tmp_path / "tt_temp_27").mkdir()
    (tmp_path / "tt_temp_27" / "run.log").write_text("pm_deg = 55.5\n")
    (tmp_path / "tt_temp_27_sample_4").mkdir()
    (tmp_path / "tt_temp_27_sample_4" / "run.log").write_text("pm_deg = 54.0\n")
    rows = confirm._from_logs(tmp_path, ["phase_margin"], root=ROOT)
    assert ("phase_margin", "tt", 27, 4, 54.0) in rows and ("phase_margin", "tt", 27, None, 55.5) in rows
    (tmp_path / "tt_temp_warm").mkdir()
    with pytest.raises(confirm.ConfirmError, match="tt_temp_warm"):
        confirm._from_logs(tmp_path, ["phase_margin"], root=ROOT)
