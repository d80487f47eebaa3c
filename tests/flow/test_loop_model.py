"""The loop model against the loop bench: the committed design and two others, each rendered and
run at three corner points, with the predictions under the simulator's resistor law."""

import dataclasses
import re
from pathlib import Path

import pytest

from nameplate_sizer import decks, netlist, predict, smallsignal, tables

ROOT = Path(__file__).resolve().parents[2]
POINTS = (("tt", 27), ("fs", -40), ("ff", 85))
MARGIN_DEG = 3.0
CROSSOVER = 0.10


def third_of_the_pair(design):
    pair = design.groups["pair"]
    return dataclasses.replace(design, name="third", groups={
        **design.groups, "pair": dataclasses.replace(pair, fingers=max(1, round(pair.fingers / 3)))})


def shorter_loads(design):
    """Every group of the load's unit one step of the tables' length grid shorter."""
    unit = design.groups["load"]
    shorter = [length for length in tables.lengths(unit.device) if length < unit.l - 1e-9][-1]
    return dataclasses.replace(design, name="shorter", groups={
        name: dataclasses.replace(group, l=shorter) if (group.device, group.w, group.l) == (unit.device, unit.w, unit.l)
        else group for name, group in design.groups.items()})


DESIGNS = {"committed": lambda design: design, "third": third_of_the_pair, "shorter": shorter_loads}


def measured_loop(design, corner, temp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.spice").write_text(netlist.render(design))
    title, _, body = (ROOT / "benches/adaptive_ota/loop.spice").read_text().partition("\n")
    deck = "\n".join([title, decks.kit_header(corner, temp), f".param vdd = {design.vdd}",
                      f".include {folder / 'dut.spice'}", body])
    run = decks.execute(decks.Run(name="loop", deck=deck, folder=folder, about=f"{design.name} loop {corner} {temp} C"))
    text = run.log.read_text()
    margin = re.findall(r"^pm_deg = (\S+)$", text, re.M)
    crossover = re.findall(r"^dm_crossover\s*=\s*(\S+)", text, re.M)
    assert len(margin) == 1 and len(crossover) == 1, f"no loop figures in {run.log}"
    return float(margin[0]), float(crossover[0]) / 1e6


@pytest.fixture(scope="module")
def committed():
    return netlist.load_sized(ROOT / "blocks/adaptive_ota/sized.yaml")


@pytest.mark.parametrize("corner, temp", POINTS)
@pytest.mark.parametrize("which", sorted(DESIGNS))
def test_predicted_loop_against_the_bench(committed, which, corner, temp, tmp_path, pelgrom_root, tables_root):
    design = DESIGNS[which](committed)
    margin, crossover = measured_loop(design, corner, temp, tmp_path)
    figures = predict.predict_point(design, corner, temp, predict.load_fits(pelgrom_root), tables_root,
                                    resistor_law="ngspice")
    assert figures["phase_margin"] == pytest.approx(margin, abs=MARGIN_DEG), f"crossover {crossover:.3f} MHz"
    assert figures["crossover_mhz"] == pytest.approx(crossover, rel=CROSSOVER)


def test_a_model_without_the_zeros_misses_the_bench(committed, tmp_path, pelgrom_root, tables_root, monkeypatch):
    # the same comparison at tt, 27 C with every right-half-plane zero taken out of the loop
    margin, _ = measured_loop(committed, "tt", 27, tmp_path)
    plain = smallsignal.transfer

    def without_zeros(stages, omega):
        kept = [stage for stage in stages if stage[0] != "rhp"]
        kept = [("doublet", stage[1]) if stage[0] == "paths" else stage for stage in kept]
        return plain(kept, omega)
    monkeypatch.setattr(smallsignal, "transfer", without_zeros)
    figures = predict.predict_point(committed, "tt", 27, predict.load_fits(pelgrom_root), tables_root,
                                    resistor_law="ngspice")
    assert abs(figures["phase_margin"] - margin) > MARGIN_DEG
