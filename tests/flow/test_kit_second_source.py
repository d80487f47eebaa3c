import pytest

from nameplate_sizer import decks, design, kit, predict


def run_deck(folder, title, corner, temp, body, control, outputs=()):
    deck = "\n".join([f"* {title}", decks.kit_header(corner, temp), body, ".control", control, ".endc", ".end", ""])
    return decks.execute(decks.Run(name="check", deck=deck, folder=folder, outputs=outputs, about=title))


def printed(run, name):
    for line in run.log.read_text().splitlines():
        if line.strip().startswith(name) and "=" in line:
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed (log {run.log})")


def test_drain_junction_against_ngspice(tmp_path):
    # one finger of W = 2 um with 0.29 um of drain beyond the gate, drain at 0.6 V
    quantity = "@m.x1.msky130_fd_pr__nfet_01v8[capbd]"
    run = run_deck(tmp_path, "drain junction of nfet_01v8", "tt", 27,
                   "X1 d 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 pd=4.58 as=0 ps=0\nVd d 0 0.6",
                   f"save {quantity}\ndc vd 0.6 0.6 0.1\nprint {quantity}")
    simulated = printed(run, quantity)
    assert kit.drain_junction_f("nfet_01v8", "tt", 2.0, 0.29, 0.6, l=1.0) == pytest.approx(simulated, rel=0.03)
    group = design.Group("nfet_01v8", 2.0, 1.0, 1)
    candidate = design.from_dict(
        {"polarity": "nmos_pair", "vdd": 1.2, "vcm": 0.6, "load_pf": 1.0, "ip_ua": 0.4, "beta": 0.0, "b": 1,
         "f": 1, "k": 0, "a": 0, "idz_ua": 0, "startup_ua": 0, "diffusion_um": 0.29,
         "cm": {"kind": "ideal", "gm_us": 100, "pole_hz": 1.0e+9},
         "groups": {"pair": {"device": "nfet_01v8_lvt", "w": 4, "l": 1, "fingers": 2},
                    **{name: {"device": "pfet_01v8_lvt", "w": 1, "l": 2, "fingers": 1}
                       for name in ("load", "out_load", "feed_copy")},
                    **{name: {"device": "nfet_01v8", "w": 2, "l": 1, "fingers": 1}
                       for name in ("feed_diode", "out_feed")}}}, name="junction")
    point = predict.Point(candidate, "tt", 27, {}, "build/tables")
    assert point.drain_cap(group, 0.6) == pytest.approx(simulated, rel=0.03)


def test_ngspice_holds_xhrpoly_flat_with_temperature(tmp_path):
    # the reason for the tool row on the core's temperature law: if this starts to fail, ngspice
    # has begun to apply the kit's law and the row must be looked at again
    ohms = {}
    for temp in (-40, 27, 85):
        run = run_deck(tmp_path / str(temp), f"xhrpoly at {temp} C", "tt", temp,
                       "XR1 a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=100\nV1 a 0 0.2",
                       "op\nprint -0.2/i(v1)")
        ohms[temp] = printed(run, "-0.2/i(v1)")
    law = kit.resistor("xhrpoly")
    assert law.ohms_factor(85) / law.ohms_factor(27) == pytest.approx(0.866, abs=0.005)
    assert ohms[85] / ohms[27] == pytest.approx(1.0, abs=1e-3)
    assert ohms[-40] / ohms[27] == pytest.approx(1.0, abs=1e-3)


def test_ngspice_applies_the_p_plus_poly_law_as_the_kit_writes_it(tmp_path):
    # the core's resistor: the predictor takes the same law under both resistor laws, which holds
    # only while ngspice keeps this model's tc1, tc2 and tnom
    ohms = {}
    for temp in (-40, 27, 85):
        run = run_deck(tmp_path / str(temp), f"res_high_po at {temp} C", "tt", temp,
                       "XR1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l=100\nV1 a 0 0.1",
                       "op\nprint -0.1/i(v1)")
        ohms[temp] = printed(run, "-0.1/i(v1)")
    law = kit.resistor("high_po")
    # the one head of about 0.7 kohm has no law of its own, 0.7 % of the whole
    for temp in (-40, 85):
        assert ohms[temp] / ohms[27] == pytest.approx(law.ohms_factor(temp) / law.ohms_factor(27), abs=5e-4)
    assert ohms[85] / ohms[27] == pytest.approx(1.0335, abs=1e-3)
