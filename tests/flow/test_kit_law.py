"""adaptive_ota under the kit's xhrpoly law with the drawn pair: idd at every corner point and the
unity-gain frequency at every corner at -40 C, from our own bench beside signoff."""

import shutil
import subprocess
from pathlib import Path

import pytest

from nameplate_sizer import decks, kitlaw

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "blocks" / "adaptive_ota" / "adaptive_ota.spice"
PAIR_GDS = ROOT / "build" / "gds" / "adaptive_ota_pair.gds"
EXTRACTED = ROOT / "build" / "extracted" / "adaptive_ota_pair.spice"
RESISTOR = """* xhrpoly of 0.35/100 um at {temp} C
{header}{card}
Vin a 0 0.1
XR a 0 0 {model} w=0.35 l=100
.control
op
let ohm = 0.1 / (-i(vin))
echo "ohm = $&ohm"
.endc
.end
"""


@pytest.fixture(scope="module")
def extracted_pair():
    """The drawn pair cell as Magic extracts it, through signoff's own extraction."""
    if not PAIR_GDS.is_file():
        pytest.fail(f"no layout at {PAIR_GDS}: run `make gds` first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "extract", "signoff/adaptive_ota.toml", kitlaw.PAIR_CELL], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not EXTRACTED.is_file():
        pytest.fail(f"signoff extract failed ({result.returncode}): {result.stdout[-400:]}{result.stderr[-400:]}")
    return EXTRACTED


def _resistance(tmp_path, temp, law):
    card = kitlaw.law_card() if law else ""
    model = kitlaw.LAW_CARD if law else kitlaw.KIT_CARD
    deck = RESISTOR.format(temp=temp, header=decks.kit_header("tt", temp), card=card, model=model)
    run = decks.execute(decks.Run(name="r", deck=deck, folder=tmp_path / f"{temp}_{law}"))
    return kitlaw.read_figure(run.log, "ohm")


def test_the_law_card_follows_the_kit_law(tmp_path):
    """The copy against the kit's own card times the law worked by hand from the card's numbers:
    tc1 = -1.47e-3 - 5e-7 x 2000 ohm/sq = -2.47e-3 /K, tc2 = 2.7e-6 /K2 about 25 C."""
    flat = {temp: _resistance(tmp_path, temp, False) for temp in (-40, 27, 85)}
    law = {temp: _resistance(tmp_path, temp, True) for temp in (-40, 27, 85)}
    # ngspice holds the kit's own card flat, which is why the bench exists
    assert flat[-40] == pytest.approx(flat[85], rel=1e-4)
    for temp in (-40, 27, 85):
        delta = temp - 25
        # the two heads (about 110 ohm each) keep their own law, so the whole follows the body within 5e-4
        assert law[temp] / flat[temp] == pytest.approx(1 - 2.47e-3 * delta + 2.7e-6 * delta ** 2, rel=5e-4)
    assert law[-40] / law[85] == pytest.approx(1.3604, rel=2e-3)


@pytest.mark.parametrize("fingers", [False, True], ids=["rest_as_schematic", "rest_as_fingers"])
def test_the_block_with_the_drawn_pair_meets_idd_and_ugf_under_the_kit_law(extracted_pair, tmp_path, fingers):
    figures = kitlaw.measure(NETLIST, tmp_path, extracted=extracted_pair, fingers=fingers, root=ROOT)
    missed = kitlaw.misses(figures)
    assert not missed, "; ".join(f"{point.label} {kitlaw.FIGURES[point.bench]} = {value:.4f}"
                                 for point, value, _ in missed)


def test_the_schematic_meets_idd_and_ugf_under_the_kit_law(tmp_path):
    figures = kitlaw.measure(NETLIST, tmp_path, root=ROOT)
    missed = kitlaw.misses(figures)
    assert not missed, "; ".join(f"{point.label} {kitlaw.FIGURES[point.bench]} = {value:.4f}"
                                 for point, value, _ in missed)
