import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nameplate_sizer import decks

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/adaptive_ota/dc.spice"
PLANTED = ROOT / "tests/faults/dc_planted_offset.patch"
PLANTED_MV = 5.0


def run_bench(bench, folder):
    """The bench at tt and 27 C on the block's schematic, loaded as signoff loads it: the kit's
    section files, the cell's netlist and vdd as a parameter."""
    title, _, body = bench.read_text().partition("\n")
    deck = "\n".join([title, decks.kit_header("tt", 27), ".param vdd = 1.2",
                      f".include {ROOT / 'blocks/adaptive_ota/adaptive_ota.spice'}", body])
    run = decks.execute(decks.Run(name="dc", deck=deck, folder=folder, about="dc bench, tt 27 C"))
    text = run.log.read_text()
    figures = {}
    for name in ("idd_ua", "vos_mv"):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
        assert len(found) == 1, f"{name} printed {len(found)} times in {run.log}"
        figures[name] = float(found[0])
    return figures


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    copy = tmp_path_factory.mktemp("project")
    (copy / "benches/adaptive_ota").mkdir(parents=True)
    shutil.copy(BENCH, copy / "benches/adaptive_ota/dc.spice")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PLANTED)], cwd=copy, check=True)
    return copy / "benches/adaptive_ota/dc.spice"


def test_the_patch_plants_exactly_one_source(planted):
    assert PLANTED.read_text().splitlines()[0].startswith("# Deliberate test bug")
    changed = [line for line in planted.read_text().splitlines() if line not in BENCH.read_text().splitlines()]
    assert changed == ["Vfeedp inp outn 5m"]


def test_a_planted_offset_reads_back_within_two_percent(planted, tmp_path):
    # In unity feedback vod = G (Vp + Vos) with G the closed-loop gain, and the bench divides by G,
    # so a source Vp in series with inp reads back as Vp on top of the circuit's own offset, which
    # is zero on nominal devices by symmetry.
    clean = run_bench(BENCH, tmp_path / "clean")
    assert abs(clean["vos_mv"]) < 0.01 * PLANTED_MV
    read = run_bench(planted, tmp_path / "planted")
    assert read["vos_mv"] > 0
    assert read["vos_mv"] == pytest.approx(PLANTED_MV + clean["vos_mv"], rel=0.02)
    assert read["idd_ua"] == pytest.approx(clean["idd_ua"], rel=0.02)
