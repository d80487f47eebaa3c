import json
import math

import numpy as np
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


# geometry fit

SIZES = [(0.5, 0.5), (1, 1), (2, 1), (2, 2), (4, 4), (8, 4), (0.5, 4), (8, 0.5)]
# exactly six geometries with three widths and three lengths
SMALLEST = [(0.5, 0.5), (0.5, 4), (2, 1), (2, 4), (8, 1), (8, 0.5)]


def geometry_points(a, b, c, sizes=SIZES, wiggle=None):
    wiggle = wiggle or [0.0] * len(sizes)
    widths = [w for w, _ in sizes]
    lengths = [l for _, l in sizes]
    sigma = [(a + b / w + c / l) / math.sqrt(w * l) * (1 + e) for (w, l), e in zip(sizes, wiggle)]
    return widths, lengths, sigma


@pytest.mark.parametrize("sizes", [SIZES, SMALLEST])
def test_geometry_fit_recovers_known_terms(sizes):
    (a, b, c), errors, residual = pelgrom.fit_geometry(*geometry_points(3.03, 1.13, 0.40, sizes))
    assert (a, b, c) == pytest.approx((3.03, 1.13, 0.40), rel=1e-9)
    assert errors == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_geometry_fit_recovers_negative_terms():
    (a, b, c), _, _ = pelgrom.fit_geometry(*geometry_points(10.36, -0.60, 0.18))
    assert (a, b, c) == pytest.approx((10.36, -0.60, 0.18), rel=1e-9)


def test_geometry_fit_through_scatter():
    wiggle = [0.04, -0.03, 0.02, -0.05, 0.03, -0.01, 0.02, -0.02]
    (a, b, c), errors, residual = pelgrom.fit_geometry(*geometry_points(3.0, 1.0, 0.5, wiggle=wiggle))
    assert a == pytest.approx(3.0, rel=0.1)
    assert b == pytest.approx(1.0, abs=0.2)
    assert c == pytest.approx(0.5, abs=0.2)
    assert all(0 < e < 0.5 for e in errors)
    assert 0.005 < residual < 0.05


def test_geometry_fit_refuses_five_geometries():
    widths, lengths, sigma = geometry_points(3.0, 1.0, 0.5, SIZES[:5] + SIZES[6:7])
    pelgrom.fit_geometry(widths, lengths, sigma)
    with pytest.raises(pelgrom.FitError, match="at least 6 geometries"):
        pelgrom.fit_geometry(widths[:5], lengths[:5], sigma[:5])


@pytest.mark.parametrize("sizes, name", [
    ([(0.5, 0.5), (0.5, 1), (0.5, 4), (8, 0.5), (8, 1), (8, 4)], "widths"),
    ([(0.5, 0.5), (1, 0.5), (2, 0.5), (4, 4), (8, 4), (0.5, 4)], "lengths"),
])
def test_geometry_fit_refuses_two_sizes(sizes, name):
    with pytest.raises(pelgrom.FitError, match=f"at least 3 different {name}"):
        pelgrom.fit_geometry(*geometry_points(3.0, 1.0, 0.5, sizes))


def test_geometry_fit_refuses_square_devices_only():
    sizes = [(0.5, 0.5), (1, 1), (2, 2), (4, 4), (8, 8), (16, 16)]
    with pytest.raises(pelgrom.FitError, match="do not separate W from L"):
        pelgrom.fit_geometry(*geometry_points(3.0, 1.0, 0.5, sizes))


@pytest.mark.parametrize("which", [0, 1, 2])
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1.0, 0.0])
def test_geometry_fit_refuses_garbled_input(which, bad):
    columns = [list(column) for column in geometry_points(3.0, 1.0, 0.5)]
    columns[which][3] = bad
    with pytest.raises(pelgrom.FitError, match="not a positive number"):
        pelgrom.fit_geometry(*columns)


def test_geometry_fit_refuses_unequal_columns():
    widths, lengths, sigma = geometry_points(3.0, 1.0, 0.5)
    with pytest.raises(pelgrom.FitError, match="one width, length and sigma"):
        pelgrom.fit_geometry(widths, lengths, sigma[:-1])


@pytest.mark.parametrize("device", sorted(pelgrom.GEOMETRIES))
def test_run_geometries_fit_the_bins_and_separate_w_from_l(device):
    sizes = pelgrom.all_geometries(device)
    for w, l in sizes:
        kit.check_size(device, w, l)
    (a, b, c), _, _ = pelgrom.fit_geometry(*geometry_points(3.0, 1.0, 0.5, sizes))
    assert (a, b, c) == pytest.approx((3.0, 1.0, 0.5), rel=1e-9)


# sigma(VT) of a sized device

REPORT = {"device": "nfet_01v8", "geometry_fit": {"a_mv_um": 3.0, "b_mv_um2": 1.0, "c_mv_um2": 0.5}}


def test_sigma_vt_by_hand():
    # (3 + 1 / 0.5 + 0.5 / 4) / sqrt(0.5 * 4)
    assert pelgrom.sigma_vt_mv(REPORT, 0.5, 4.0) == pytest.approx(5.125 / math.sqrt(2.0), rel=1e-12)
    # four fingers halve it
    assert pelgrom.sigma_vt_mv(REPORT, 0.5, 4.0, fingers=4) == pytest.approx(5.125 / math.sqrt(8.0), rel=1e-12)
    assert pelgrom.sigma_vt_mv(REPORT, 0.5, 4.0, fingers=np.int64(4)) == pytest.approx(5.125 / math.sqrt(8.0))
    # (3 + 1 / 8 + 0.5 / 0.5) / sqrt(8 * 0.5)
    assert pelgrom.sigma_vt_mv(REPORT, 8.0, 0.5) == pytest.approx(4.125 / 2.0, rel=1e-12)


def test_sigma_vt_refuses_out_of_bin_size():
    native = {"device": "nfet_03v3_nvt", "geometry_fit": REPORT["geometry_fit"]}
    assert pelgrom.sigma_vt_mv(native, 2.0, 0.9) > 0
    with pytest.raises(kit.KitError, match="no model bin"):
        pelgrom.sigma_vt_mv(native, 2.0, 1.0)
    with pytest.raises(kit.KitError, match="not positive"):
        pelgrom.sigma_vt_mv(REPORT, 0.0, 1.0)


def test_sigma_vt_refuses_a_report_without_geometry_fit():
    with pytest.raises(pelgrom.FitError, match="geometry_fit"):
        pelgrom.sigma_vt_mv({"device": "nfet_01v8", "a_vt_mv_um": 3.79}, 1.0, 1.0)
    with pytest.raises(pelgrom.FitError, match="names no device"):
        pelgrom.sigma_vt_mv({"geometry_fit": REPORT["geometry_fit"]}, 1.0, 1.0)


@pytest.mark.parametrize("fit", [
    {"a_mv_um": 3.0, "b_mv_um2": 1.0},
    {"a_mv_um": 3.0, "b_mv_um2": "1.0", "c_mv_um2": 0.5},
    {"a_mv_um": float("nan"), "b_mv_um2": 1.0, "c_mv_um2": 0.5},
])
def test_sigma_vt_refuses_a_garbled_geometry_fit(fit):
    with pytest.raises(pelgrom.FitError, match="as numbers"):
        pelgrom.sigma_vt_mv({"device": "nfet_01v8", "geometry_fit": fit}, 1.0, 1.0)


@pytest.mark.parametrize("fingers", [0, -2, 1.5, True])
def test_sigma_vt_refuses_odd_finger_counts(fingers):
    with pytest.raises(pelgrom.FitError, match="fingers"):
        pelgrom.sigma_vt_mv(REPORT, 1.0, 1.0, fingers=fingers)


def test_sigma_vt_refuses_a_fit_that_goes_negative():
    falling = {"device": "nfet_01v8", "geometry_fit": {"a_mv_um": 3.0, "b_mv_um2": -2.0, "c_mv_um2": 0.0}}
    assert pelgrom.sigma_vt_mv(falling, 1.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(pelgrom.FitError, match="no positive sigma"):
        pelgrom.sigma_vt_mv(falling, 0.5, 1.0)


# analyse on made-up samples

def synthetic_values(device, a, b, c):
    # four samples a geometry, gate shifts -k, k, -k, k and a beta part orthogonal to them
    rows = pelgrom.instances(device, samples=4)
    gate, current = [], []
    for row in rows:
        w, l = row["w"], row["l"]
        spread = (a + b / w + c / l) / math.sqrt(w * l) * 1e-3
        k = spread / math.sqrt(4 / 3)
        index = int(row["name"].split("s")[-1])
        shift = k if index % 2 else -k
        beta = 1e-3 if index < 2 else -1e-3
        gate.append(0.4 + shift)
        current.append(1e-6 * math.exp(-20 * shift + beta))
    count = len(rows)
    values = {"weak": {"vgs": np.array(gate), "id": np.full(count, 1e-9), "gm_id": np.full(count, 25.0)},
              "strong": {"vgs": np.full(count, 1.0), "id": np.array(current), "gm_id": np.full(count, 8.0)}}
    return rows, values


def test_analyse_stores_the_geometry_fit():
    rows, values = synthetic_values("nfet_01v8", 3.0, 1.0, 0.5)
    report = pelgrom.analyse("nfet_01v8", "tt", 27, rows, values)
    fit = report["geometry_fit"]
    assert (fit["a_mv_um"], fit["b_mv_um2"], fit["c_mv_um2"]) == pytest.approx((3.0, 1.0, 0.5), abs=1e-4)
    assert fit["residual"] == pytest.approx(0.0, abs=1e-4)
    assert set(fit["errors"]) == {"a_mv_um", "b_mv_um2", "c_mv_um2"}
    assert set(fit["kit"]) == {"a_mv_um", "b_mv_um2", "c_mv_um2", "errors", "residual"}
    kit_sigma = [g["kit_sigma_vt_mv"] for g in report["geometries"]]
    expected = pelgrom.fit_geometry([g["w_um"] for g in report["geometries"]],
                                    [g["l_um"] for g in report["geometries"]], kit_sigma)[0]
    assert [fit["kit"][key] for key in ("a_mv_um", "b_mv_um2", "c_mv_um2")] == pytest.approx(expected, abs=1e-4)

    # A_VT stays the fit over the first six geometries
    first = [g for g in report["geometries"] if g["in_a_vt_fit"]]
    assert len(first) == len(pelgrom.GEOMETRIES["nfet_01v8"])
    slope = pelgrom.fit_avt([1 / math.sqrt(g["w_um"] * g["l_um"]) for g in first],
                            [g["sigma_vt_mv"] for g in first])[0]
    assert report["a_vt_mv_um"] == pytest.approx(slope, abs=1e-4)
    assert pelgrom.sigma_vt_mv(report, 0.5, 4.0) == pytest.approx(5.125 / math.sqrt(2.0), rel=1e-4)
