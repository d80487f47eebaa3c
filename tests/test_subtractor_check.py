import json
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nameplate_sizer import design, subtractor
from nameplate_sizer import subtractor_check as check
from nameplate_sizer.subtractor_check import BOUND, SweepError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/subtractor_sweep_27.csv"


@pytest.fixture(scope="module")
def recorded():
    return check.read_sweep(CASE)


def lawful(temp=27.0, n=1.26, ip=400e-9, s=0.94, idz=40e-9, a=2.0, k=0.5, b=1.0, residues=(2e-9, -1e-9)):
    """A sweep that follows the law exactly, with a residue on each output."""
    vin = np.arange(-20, 21) * 1e-3
    x = vin / (n * subtractor.thermal_voltage(temp))
    ib = 0.25 * ip
    law = subtractor.currents(x, ip, a=a, k=k, idz=idz, ib=ib, s=s, b=b)
    return check.Sweep(temp_c=temp, n=n, ip=ip, s=s, ib=ib, idz=idz, a=a, k=k, b=b, vin=vin, i1=law["i1"],
                       i2=law["i2"], outp=law["iout"] + residues[0], outn=-law["iout"] + residues[1])


def shifted(sweep, vin_mv, name, by):
    """The sweep with one current moved at one input."""
    index = int(np.argmin(np.abs(sweep.vin - vin_mv * 1e-3)))
    values = getattr(sweep, name).copy()
    values[index] += by
    return replace(sweep, **{name: values})


# the recorded sweep

def test_the_recorded_sweep_follows_the_law_with_gain_two(recorded):
    verdict = check.compare(recorded)
    assert recorded.a == 2.0
    assert verdict.passed, verdict.reason
    assert verdict.judged.sum() > 20
    assert verdict.largest <= BOUND


def test_the_recorded_sweep_is_refused_against_the_law_with_gain_one(recorded):
    verdict = check.compare(recorded, a=1.0)
    assert not verdict.passed
    assert verdict.largest > 2 * BOUND
    assert "past the bound" in verdict.reason


def test_a_point_just_inside_the_window_is_judged_and_one_just_outside_is_not(recorded):
    edge = float(subtractor.judged_window(recorded.n, recorded.temp_c))
    step = float(np.min(np.diff(recorded.vin)))
    inside = recorded.vin[(recorded.vin > 0) & (recorded.vin < edge)].max()
    outside = recorded.vin[recorded.vin >= edge].min()
    assert edge - step < inside < edge <= outside < edge + step
    verdict = check.compare(recorded)
    for vin in (inside, -inside):
        assert verdict.judged[np.flatnonzero(recorded.vin == vin)[0]]
    for vin in (outside, -outside):
        assert not verdict.judged[np.flatnonzero(recorded.vin == vin)[0]]
    assert verdict.judged.sum() == np.sum(np.abs(recorded.vin) <= inside)


def test_the_output_residue_at_zero_input_is_taken_off(recorded):
    verdict = check.compare(recorded)
    zero = recorded.zero()
    assert verdict.residues == (recorded.outp[zero], recorded.outn[zero])
    assert verdict.iout[zero] == 0.0


# the bound

@pytest.mark.parametrize("name, b", [("i1", 1.0), ("outp", 1.0), ("outn", 1.0), ("outp", 0.7)])
def test_a_point_just_inside_the_bound_passes_and_one_just_past_fails(name, b):
    sweep = lawful(b=b)
    assert check.compare(sweep).largest < 1e-9
    scale = sweep.ip * (1.0 if name == "i1" else b)
    inside = check.compare(shifted(sweep, 10, name, BOUND * (1 - 1e-6) * scale))
    past = check.compare(shifted(sweep, 10, name, BOUND * (1 + 1e-6) * scale))
    assert inside.passed, inside.reason
    assert not past.passed
    assert past.largest_vin == pytest.approx(10e-3)
    assert past.largest_in == {"i1": "tail", "outp": "outp", "outn": "outn"}[name]


def test_an_error_beyond_the_window_is_not_judged():
    sweep = lawful()
    verdict = check.compare(shifted(sweep, 20, "i1", 10 * sweep.ip))
    assert not verdict.judged[-1]
    assert verdict.passed, verdict.reason


@pytest.mark.parametrize("first, second", [(0.04, 0.06), (0.06, 0.04)])
def test_the_largest_error_and_its_input_are_those_of_the_greater(first, second):
    sweep = lawful()
    sweep = shifted(shifted(sweep, -10, "i1", first * sweep.ip), 5, "i1", second * sweep.ip)
    verdict = check.compare(sweep)
    assert verdict.largest == pytest.approx(max(first, second), rel=1e-6)
    assert verdict.largest_vin == pytest.approx(-10e-3 if first > second else 5e-3)


@pytest.mark.parametrize("tail, output", [(0.03, 0.05), (0.05, 0.03)])
def test_the_largest_error_is_taken_over_the_tail_and_the_outputs(tail, output):
    sweep = lawful()
    sweep = shifted(shifted(sweep, 8, "i1", tail * sweep.ip), -3, "outn", output * sweep.ip)
    verdict = check.compare(sweep)
    assert verdict.largest == pytest.approx(max(tail, output), rel=1e-6)
    assert verdict.largest_in == ("tail" if tail > output else "outn")


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("count, passes", [(check.LEAST_PER_SIDE, True), (check.LEAST_PER_SIDE - 1, False)])
def test_a_sweep_needs_enough_judged_points_on_each_side(side, count, passes):
    sweep = lawful()
    inside = np.abs(sweep.vin) < check.window(sweep)
    few = side * sweep.vin > 0
    kept = np.where(few, np.abs(sweep.vin) <= count * 1e-3 + 1e-9, np.abs(sweep.vin) <= 10e-3 + 1e-9)
    keep = ~inside | kept
    sweep = replace(sweep, **{name: getattr(sweep, name)[keep] for name in ("vin", "i1", "i2", "outp", "outn")})
    verdict = check.compare(sweep)
    assert np.sum(verdict.judged & few[keep]) == count
    assert verdict.passed is passes
    if not passes:
        assert "fewer than" in verdict.reason


def test_a_sweep_without_a_point_at_zero_input_is_refused():
    sweep = lawful()
    sweep = replace(sweep, vin=np.where(sweep.vin == 0, 1e-6, sweep.vin))
    with pytest.raises(SweepError, match="0 points at Vin = 0"):
        check.compare(sweep)


def test_a_law_that_runs_away_inside_the_window_fails(recorded):
    verdict = check.compare(recorded, a=4.0, s=1.0)
    assert not verdict.passed
    assert "runs away" in verdict.reason


def test_an_unknown_law_parameter_is_refused(recorded):
    with pytest.raises(SweepError, match="no law parameter gain"):
        check.compare(recorded, gain=2.0)


# sweep files

def test_a_sweep_written_and_read_back_is_the_same(tmp_path, recorded):
    path = check.write_sweep(recorded, tmp_path / "again.csv")
    again = check.read_sweep(path)
    for name in ("temp_c", "n", "ip", "s", "ib", "idz", "a", "k", "b"):
        assert getattr(again, name) == pytest.approx(getattr(recorded, name), rel=1e-6)
    for name in ("made_by", "netlist", "corner", "note"):
        assert getattr(again, name) == getattr(recorded, name)
    for name in ("vin", "i1", "i2", "outp", "outn"):
        np.testing.assert_allclose(getattr(again, name), getattr(recorded, name), rtol=0, atol=1e-14)
    assert check.compare(again).largest == pytest.approx(check.compare(recorded).largest, abs=1e-6)


def test_the_case_file_says_what_made_it():
    head = CASE.read_text().splitlines()[:4]
    assert any("subtractor-check" in line and "ngspice" in line for line in head)


def garble(text, how):
    lines = text.splitlines()
    columns = next(index for index, line in enumerate(lines) if line.startswith("vin_mv"))
    if how == "non-number":
        lines[columns + 5] = lines[columns + 5].replace(",", ",abc", 1)
    elif how == "not finite":
        fields = lines[columns + 5].split(",")
        lines[columns + 5] = ",".join(fields[:2] + ["nan"] + fields[3:])
    elif how == "missing column":
        lines[columns] = "vin_mv,i1_na,i2_na,outp_na"
        lines[columns + 1:] = [line.rsplit(",", 1)[0] for line in lines[columns + 1:]]
    elif how == "short row":
        lines[columns + 7] = lines[columns + 7].rsplit(",", 1)[0]
    elif how == "truncated":
        lines = lines[:-10]
    elif how == "cut mid-line":
        return "\n".join(lines)[:-25]
    elif how == "unparsed line":
        lines.insert(columns + 3, "this is not a row")
    elif how == "unknown header line":
        lines.insert(2, "# gain = 2")
    elif how == "missing header key":
        lines = [line for line in lines if not line.startswith("# n =")]
    elif how == "header number":
        lines = [line if not line.startswith("# ip_na") else "# ip_na = lots" for line in lines]
    elif how == "title":
        lines = lines[1:]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how, message", [
    ("non-number", "is not a number"),
    ("not finite", "not a finite number"),
    ("missing column", "missing column outn_na"),
    ("short row", "unparsed line"),
    ("truncated", "cut short"),
    ("cut mid-line", "unparsed line|not a number"),
    ("unparsed line", "unparsed line"),
    ("unknown header line", "unparsed line"),
    ("missing header key", "the header has no n"),
    ("header number", "ip_na is not a number"),
    ("title", "first line"),
])
def test_a_garbled_sweep_file_is_refused(tmp_path, how, message):
    path = tmp_path / "garbled.csv"
    path.write_text(garble(CASE.read_text(), how))
    with pytest.raises(SweepError, match=message):
        check.read_sweep(path)


def test_a_missing_sweep_file_is_refused(tmp_path):
    with pytest.raises(SweepError, match="no sweep file"):
        check.read_sweep(tmp_path / "subtractor_sweep_27.csv")


# deck, reports and the run

@pytest.fixture(scope="module")
def sized():
    from nameplate_sizer import netlist

    return netlist.load_sized(ROOT / "blocks/adaptive_ota/sized.yaml")


def test_the_deck_holds_both_outputs_at_vcm_and_sweeps_the_input(sized):
    text = check.deck(sized, 27)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert ".option noopiter" in lines
    assert ".temp 27" in lines
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert "Vholdp outp vcm 0" in lines and "Vholdn outn vcm 0" in lines
    assert "Xdut vdd 0 inp inn outp outn vcm outp outn adaptive_ota" in lines
    assert "Einp inp vcm vin 0 0.5" in lines and "Einn inn vcm vin 0 -0.5" in lines
    assert f"Vvcm vcm 0 {sized.vcm:g}" in lines
    assert "dc vdiff -0.06 0.06 0.001" in lines
    assert any(line.startswith("save ") and "xmpair1" in line and "xmpair2" in line and "i(vholdp)" in line
               and "i(vholdn)" in line for line in lines)


def test_a_pmos_pair_design_sweeps_its_own_pair_devices():
    start = design.load(ROOT / "blocks/adaptive_ota/designs/start_pmos_pair.yaml")
    device = start.groups["pair"].device
    assert device.startswith("pfet")
    lines = check.deck(start, 27).splitlines()
    assert any(line.startswith("save ") and f"xmpair1.msky130_fd_pr__{device}[id]" in line for line in lines)


def test_a_polarity_without_a_circuit_is_refused():
    start = design.load(ROOT / "blocks/adaptive_ota/designs/start_pmos_pair.yaml")
    with pytest.raises(SweepError, match="no sweep for the polarity"):
        check.deck(replace(start, polarity="cmos_pair"), 27)


def test_a_temperature_that_cannot_run_fails_the_report(recorded):
    outcomes = {-40: "ngspice exit 1", 27: check.compare(recorded)}
    report = check.report_json(outcomes)
    assert report["passed"] is False
    assert report["temperatures"]["-40"] == {"passed": False, "reason": "cannot run: ngspice exit 1"}
    assert report["temperatures"]["27"]["passed"] is True
    assert report["temperatures"]["27"]["judged"] == int(outcomes[27].judged.sum())
    assert len(report["temperatures"]["27"]["beyond"]) == int((~outcomes[27].judged).sum())
    json.dumps(report)
    assert "cannot run: ngspice exit 1" in check.table(outcomes)


def test_the_check_cannot_run_without_a_sized_design(tmp_path, capsys):
    assert check.main(["--sized", str(tmp_path / "none.yaml"), "--out", str(tmp_path / "out")]) == 2
    assert "cannot run" in capsys.readouterr().err


def test_the_doc_section_is_rendered_from_the_recorded_sweeps(tmp_path, recorded):
    shutil.copyfile(CASE, tmp_path / check.sweep_name(27))
    text = check.doc_section(tmp_path, temps=(27,))
    assert "`nameplate-sizer subtractor-check --record doc/runs`" in text
    assert "### 27 C" in text
    rows = [line for line in text.splitlines() if line.startswith("| ") and line.endswith(("yes |", "no |"))]
    assert any(line.endswith("yes |") for line in rows) and any(line.endswith("no |") for line in rows)
    assert "| 0.0 |" in text
    with pytest.raises(SweepError, match="no sweep file"):
        check.doc_section(tmp_path, temps=(27, 85))
