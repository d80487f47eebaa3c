"""The follower sense's bias as predicted in real volts, against a fresh ngspice operating point
of the rendered netlist of each polarity."""

import re
from pathlib import Path

import pytest

from nameplate_sizer import decks, netlist, predict

ROOT = Path(__file__).resolve().parents[2]
DESIGNS = {"nmos_pair": ROOT / "tests/cases/sized_nmos_pair.yaml",
           "pmos_pair": ROOT / "tests/cases/sized_pmos_pair.yaml"}
DECK = """* follower bias of adaptive_ota in unity feedback, tt, 27 C
{header}
{netlist}
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Xdut vdd 0 inp inn outp outn vcm outp outn adaptive_ota
Vfeedp inp outn 0
Vfeedn inn outp 0
.option noopiter
.control
op
let follower_vds = v(vdd) - v(xdut.fp)
let follower_vsb = v(xdut.fp)
let sense_source = v(xdut.cmt)
print follower_vds follower_vsb sense_source
.endc
.end
"""


@pytest.mark.parametrize("polarity", sorted(DESIGNS))
def test_the_followers_vds_and_vsb_match_a_fresh_operating_point(polarity, tmp_path, pelgrom_root, tables_root):
    design = netlist.load_sized(DESIGNS[polarity])
    assert design.polarity == polarity
    figures = predict.predict_point(design, "tt", 27, predict.load_fits(pelgrom_root), tables_root)
    deck = DECK.format(header=decks.kit_header("tt", 27), netlist=netlist.render(design), vdd=design.vdd,
                       vcm=design.vcm)
    run = decks.execute(decks.Run(name="follower", deck=deck, folder=tmp_path, about=f"{polarity} follower bias"))
    text = run.log.read_text()
    measured = {}
    for name in ("follower_vds", "follower_vsb", "sense_source"):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)", text, re.M)
        assert len(found) == 1, f"{name} in {run.log}"
        measured[name] = float(found[0])
    follower = figures["devices"]["follower"]
    assert follower["vds"] == pytest.approx(measured["follower_vds"], abs=0.02)
    assert follower["vsb"] == pytest.approx(measured["follower_vsb"], abs=0.02)
    # the sense pair's source, from its own side of the followers
    sense = figures["devices"]["cm_sense"]
    source = (follower["vsb"] - sense["vgs"]) if polarity == "nmos_pair" else (follower["vsb"] + sense["vgs"])
    assert source == pytest.approx(measured["sense_source"], abs=0.03)
