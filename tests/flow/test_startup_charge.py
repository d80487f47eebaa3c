import re
from pathlib import Path

import yaml

from nameplate_sizer import decks

ROOT = Path(__file__).resolve().parents[2]
CORNER, TEMP = "ss", -40


def test_the_predicted_charging_time_against_a_transient(tmp_path):
    # The startup row is predicted as the time the constant currents take to charge each output and
    # the pair's gates from the rail where the pair is off (0 V for an NMOS pair, vdd for a PMOS
    # pair) to vcm. Here the supply is up and the core runs, both outputs are released from that
    # rail, and the time for the output common mode to come within 20 mV of vcm is read. The prediction takes the pair's gate capacitance at its quiescent bias, which is above
    # its value while the pair is off, and the kit's resistor law, which gives less core current
    # at -40 C than ngspice's, so it errs long: the crossing must come at 0.55 to 1.05 times the
    # prediction, which a factor of 2 in the current or the capacitance either way would break.
    sized = yaml.safe_load((ROOT / "blocks/adaptive_ota/sized.yaml").read_text())
    vcm = sized["design"]["vcm"]
    predicted = sized["predicted"][f"{CORNER} {TEMP}"]["startup"]
    if sized["design"]["polarity"] == "pmos_pair":
        start, crossing = 1.2, f"cm={vcm + 0.02} fall=1"
    else:
        start, crossing = 0.0, f"cm={vcm - 0.02} rise=1"
    deck = "\n".join([
        f"* adaptive_ota outputs released from {start:g} V",
        decks.kit_header(CORNER, TEMP),
        f".include {ROOT / 'blocks/adaptive_ota/adaptive_ota.spice'}",
        "Vvdd vdd 0 1.2",
        f"Vvcm vcm 0 {vcm}",
        "Xdut vdd 0 inp inn outp outn vcm outp outn adaptive_ota",
        "Vfeedp inp outn 0",
        "Vfeedn inn outp 0",
        "Cloadp outp 0 1p",
        "Cloadn outn 0 1p",
        f".ic v(outp)={start:g} v(outn)={start:g}",
        ".option noopiter",
        ".control",
        "tran 0.1u 150u",
        "let cm = (v(outp) + v(outn)) / 2",
        f"meas tran charged when {crossing}",
        ".endc",
        ".end",
        "",
    ])
    run = decks.execute(decks.Run(name="charge", deck=deck, folder=tmp_path, about=f"outputs released from {start:g} V"))
    found = re.findall(r"^charged\s*=\s*([-+0-9.eE]+)", run.log.read_text(), re.M)
    assert len(found) == 1, f"no crossing in {run.log}"
    measured_us = float(found[0]) * 1e6
    assert 0.55 * predicted <= measured_us <= 1.05 * predicted, (measured_us, predicted)
