import json
import math

import pytest

from nameplate_sizer import kit, pelgrom

GEOMETRIES = [(0.5, 0.5), (1, 1), (2, 1), (2, 2), (4, 4), (8, 4)]


def points(a_vt, wiggle=None):
    x = [1 / math.sqrt(w * l) for w, l in GEOMETRIES]
    wiggle = wiggle or [0.0] * len(x)
    return x, [a_vt * xi * (1 + e) for xi, e in zip(x, wiggle)]


def test_fit_recovers_a_known_avt():
    slope, error, residual = pelgrom.fit_avt(*points(5.456))
    assert slope == pytest.approx(5.456, rel=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_fit_recovers_a_known_avt_through_scatter():
    slope, error, residual = pelgrom.fit_avt(*points(10.89, [0.04, -0.03, 0.02, -0.05, 0.03, -0.01]))
    assert slope == pytest.approx(10.89, rel=0.02)
    assert 0.01 < residual < 0.05


def test_fit_refuses_four_geometries():
    x, y = points(5.0)
    with pytest.raises(pelgrom.FitError, match="at least 5"):
        pelgrom.fit_avt(x[:4], y[:4])


@pytest.mark.parametrize("x, y", [
    ([1, 2, 3, 4, 5], [1, 2, 3, 4]),
    ([1, 2, 3, 4, float("nan")], [1, 2, 3, 4, 5]),
    ([1, 2, 3, 4, 5], [1, 2, -3, 4, 5]),
    ([1, 2, 3, 4, 5], [1, 2, 0, 4, 5]),
    ([1, 1, 1, 1, 1], [1, 1, 1, 1, 1]),
])
def test_fit_refuses_garbled_points(x, y):
    with pytest.raises(pelgrom.FitError):
        pelgrom.fit_avt(x, y)


def test_kit_sigma_by_hand():
    # sw_mm_vth0 of the LVT NMOS over sqrt(W L), the model's own expression at W = L = 1 um
    assert kit.kit_sigma_vt_mv("nfet_01v8_lvt", 1.0, 1.0) == pytest.approx(5.456, rel=1e-6)
    assert kit.kit_sigma_vt_mv("pfet_01v8_lvt", 4.0, 1.0) == pytest.approx(10.89 / 2, rel=1e-6)
    # the native device scales its parameter by 1.37 (0.026 * 10 / W + 0.974)
    assert kit.kit_sigma_vt_mv("nfet_03v3_nvt", 10.0, 0.5) == pytest.approx(
        6.0 * 1.37 * (0.026 + 0.974) / math.sqrt(5.0), rel=1e-6)


def test_kit_sigma_refuses_nokit_and_out_of_bin():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_sigma_vt_mv("nfet_01v8_lvt", 1.0, 1.0, kit="nokit")
    with pytest.raises(kit.KitError):
        kit.kit_sigma_vt_mv("nfet_03v3_nvt", 1.0, 1.0)


def test_load_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(pelgrom.FitError, match="no mismatch fit"):
        pelgrom.load("nfet_01v8_lvt", tmp_path)
    (tmp_path / "nfet_01v8_lvt.json").write_text("{not json")
    with pytest.raises(pelgrom.FitError, match="not readable"):
        pelgrom.load("nfet_01v8_lvt", tmp_path)
    (tmp_path / "nfet_01v8_lvt.json").write_text(json.dumps({"a_vt_mv_um": 5.0}))
    with pytest.raises(pelgrom.FitError, match="missing a_beta_pct_um"):
        pelgrom.load("nfet_01v8_lvt", tmp_path)
