"""The DC-sweep check of the subtractor law on the committed schematic, one case for each
temperature, as `make subtractor-check` runs it."""

from pathlib import Path

import pytest

from nameplate_sizer import netlist, predict, subtractor_check

ROOT = Path(__file__).resolve().parents[2]


@pytest.mark.parametrize("temp", subtractor_check.TEMPS)
def test_the_drawn_subtractors_follow_the_law(temp, tmp_path, tables_root, pelgrom_root):
    design = netlist.load_sized(ROOT / "blocks/adaptive_ota/sized.yaml")
    outcomes = subtractor_check.check(design, predict.load_fits(pelgrom_root), tables_root, work=tmp_path / "work",
                                      out=tmp_path, netlist_path=ROOT / "blocks/adaptive_ota/adaptive_ota.spice",
                                      temps=(temp,))
    verdict = outcomes[temp]
    assert isinstance(verdict, subtractor_check.Verdict), f"cannot run: {verdict}"
    assert verdict.passed, subtractor_check.summary(verdict)["reason"]
