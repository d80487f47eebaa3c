import math

import numpy as np
import pytest

from nameplate_sizer import kit, lookup, tables

N, UT, I0 = 1.3, 0.025852, 0.5e-6


@pytest.fixture()
def root(tmp_path):
    lookup.load.cache_clear()
    tables.write_synthetic(tmp_path, "nfet_01v8_lvt", "tt", 27)
    tables.write_synthetic(tmp_path, "nfet_01v8_lvt", "ss", 27, scale=1.5)
    tables.write_synthetic(tmp_path, "nfet_01v8_lvt", "ff", 27, scale=0.8)
    yield tmp_path
    lookup.load.cache_clear()


def hand_current_per_w(vgs, vds, l, vsb=0.0):
    x = (vgs - 0.4 - 0.2 * vsb) / (2 * N * UT)
    return I0 / l * math.log1p(math.exp(x)) ** 2 * (1 + 0.1 * vds)


def test_lookup_by_vgs_matches_the_hand_value(root):
    point = lookup.lookup("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, vgs=0.5, root=root)
    assert point["id_per_w"] == pytest.approx(hand_current_per_w(0.5, 0.6, 1.0), rel=1e-4)
    # gds carries 0.1 of the current without the (1 + 0.1 VDS) term
    assert point["gm_gds"] == pytest.approx(point["gm_id"] * (1 + 0.1 * 0.6) / 0.1, rel=1e-4)
    assert point["cgg_per_w"] == pytest.approx(4.3e-15 * 1.0, rel=1e-5)
    assert point["ft"] == pytest.approx(point["gm_id"] * point["id_per_w"] / (2 * math.pi * 4.3e-15), rel=1e-4)


def test_lookup_by_gm_id_finds_the_bias(root):
    point = lookup.lookup("nfet_01v8_lvt", "tt", 27, l=2.0, vds=0.6, gm_id=15.0, root=root)
    assert point["gm_id"] == pytest.approx(15.0, rel=0.01)
    assert 0.4 < point["vgs"] < 0.8


def test_interpolation_in_length_and_vsb(root):
    point = lookup.lookup("nfet_01v8_lvt", "tt", 27, l=1.5, vds=0.6, vsb=0.15, vgs=0.7, root=root)
    # weights linear in log L between 1 and 2 um and in VSB between 0 and 0.3 V, applied to log ID
    weight = math.log(1.5) / math.log(2.0)
    log_expected = 0.0
    for vsb, wv in ((0.0, 0.5), (0.3, 0.5)):
        log_expected += wv * ((1 - weight) * math.log(hand_current_per_w(0.7, 0.6, 1.0, vsb))
                              + weight * math.log(hand_current_per_w(0.7, 0.6, 2.0, vsb)))
    assert point["id_per_w"] == pytest.approx(math.exp(log_expected), rel=1e-4)


def test_weak_inversion_current_between_vsb_points_follows_the_body_effect(root):
    # deep in weak inversion the law is exp((VGS - VT - 0.2 VSB) / (n UT)), so log ID is linear in
    # VSB and the lookup lands on the hand value; a linear interpolation of ID would be 41 % high
    point = lookup.lookup("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, vsb=0.15, vgs=0.2, root=root)
    exact = hand_current_per_w(0.2, 0.6, 1.0, 0.15)
    assert point["id_per_w"] == pytest.approx(exact, rel=0.01)
    linear = (hand_current_per_w(0.2, 0.6, 1.0, 0.0) + hand_current_per_w(0.2, 0.6, 1.0, 0.3)) / 2
    assert linear / exact == pytest.approx(1.41, abs=0.01)


def test_width_is_interpolated_per_um(root):
    # the synthetic law is linear in W, so every width gives the same current per um
    for w in (0.42, 0.7, 3.7, 8.0):
        point = lookup.lookup("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, vgs=0.5, w=w, root=root)
        assert point["id_per_w"] == pytest.approx(hand_current_per_w(0.5, 0.6, 1.0), rel=1e-4)


def test_width_past_the_grid_fails(root):
    with pytest.raises(lookup.TableError, match="W = 8.01"):
        lookup.lookup("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, vgs=0.5, w=8.01, root=root)


@pytest.mark.parametrize("args, value", [
    (dict(l=0.49, vds=0.6, vgs=0.5), "0.49"),
    (dict(l=4.01, vds=0.6, vgs=0.5), "4.01"),
    (dict(l=1.0, vds=1.81, vgs=0.5), "1.81"),
    (dict(l=1.0, vds=0.09, vgs=0.5), "0.09"),
    (dict(l=1.0, vds=0.6, vsb=0.61, vgs=0.5), "0.61"),
    (dict(l=1.0, vds=0.6, vgs=1.81), "1.81"),
    (dict(l=1.0, vds=0.6, gm_id=29.9), "29.9"),
])
def test_lookup_just_past_each_edge_fails(root, args, value):
    with pytest.raises(lookup.TableError) as error:
        lookup.lookup("nfet_01v8_lvt", "tt", 27, root=root, **args)
    text = str(error.value)
    assert "nfet_01v8_lvt" in text and "tt" in text and value in text


@pytest.mark.parametrize("args", [
    dict(l=0.5, vds=0.6, vgs=0.5), dict(l=4.0, vds=1.8, vgs=1.8), dict(l=1.0, vds=0.1, vsb=0.6, vgs=0.0),
    dict(l=1.0, vds=0.6, gm_id=29.0),
])
def test_lookup_on_each_edge_passes(root, args):
    lookup.lookup("nfet_01v8_lvt", "tt", 27, root=root, **args)


def test_size_outside_the_bins_is_refused(root):
    with pytest.raises(kit.KitError, match="0.1"):
        lookup.lookup("nfet_01v8_lvt", "tt", 27, l=0.1, vds=0.6, vgs=0.5, root=root)


def test_both_or_neither_bias_is_refused(root):
    with pytest.raises(lookup.TableError):
        lookup.lookup("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, root=root)
    with pytest.raises(lookup.TableError):
        lookup.lookup("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, vgs=0.5, gm_id=10, root=root)


@pytest.mark.parametrize("corners", [("tt", "ss", "ff"), ("ff", "ss", "tt"), ("ss", "ff", "tt")])
def test_worst_corner_in_any_order(root, corners):
    point = dict(l=1.0, vds=0.6, vgs=0.5)
    assert lookup.worst("nfet_01v8_lvt", corners, [27], "id_per_w", max, root=root, **point)[0] == "ss"
    assert lookup.worst("nfet_01v8_lvt", corners, [27], "id_per_w", min, root=root, **point)[0] == "ff"


def garble(root, **change):
    path = tables.table_path(root, "nfet_01v8_lvt", "tt", 27)
    with np.load(path) as data:
        arrays = {key: data[key] for key in data.files}
    for key, value in change.items():
        if value is None:
            del arrays[key]
        else:
            arrays[key] = value(arrays[key])
    np.savez_compressed(path, **arrays)
    lookup.load.cache_clear()


@pytest.mark.parametrize("change, message", [
    (dict(gm=None), "missing gm"),
    (dict(thermal=None), "missing thermal"),
    (dict(id=lambda a: np.where(a > 1e-7, np.nan, a)), "not numbers"),
    (dict(cgg=lambda a: a[:, :, :, :, :-1]), "shape"),
    (dict(vgs=lambda a: a[::-1]), "not rising"),
    (dict(device=lambda a: np.array("pfet_01v8_lvt")), "holds pfet_01v8_lvt"),
])
def test_garbled_table_fails_to_load(root, change, message):
    garble(root, **change)
    with pytest.raises(lookup.TableError, match=message):
        lookup.load("nfet_01v8_lvt", "tt", 27, root=root)


def test_missing_and_unreadable_tables_fail(root):
    with pytest.raises(lookup.TableError, match="no table"):
        lookup.load("nfet_01v8_lvt", "sf", 27, root=root)
    path = tables.table_path(root, "nfet_01v8_lvt", "fs", 27)
    path.write_text("not a table")
    with pytest.raises(lookup.TableError, match="not a readable table"):
        lookup.load("nfet_01v8_lvt", "fs", 27, root=root)


# array lookups

def test_arrays_agree_with_the_scalar_lookup(root):
    lengths = np.array([0.5, 1.5, 3.0])
    vgs = np.array([0.3, 0.55, 0.91])
    points = lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=lengths, vds=0.6, vsb=0.1, vgs=vgs, w=2.0, root=root)
    for index in range(3):
        single = lookup.lookup("nfet_01v8_lvt", "tt", 27, l=float(lengths[index]), vds=0.6, vsb=0.1,
                               vgs=float(vgs[index]), w=2.0, root=root)
        for key in ("id_per_w", "gm_id", "gm_gds", "cgg_per_w"):
            assert points[key][index] == pytest.approx(single[key], rel=1e-9)


def test_arguments_broadcast_to_one_shape(root):
    points = lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=np.array([[1.0], [2.0]]), vds=0.6,
                                  vgs=np.array([0.4, 0.5, 0.6]), root=root)
    assert points["id_per_w"].shape == (2, 3)
    assert points["id_per_w"][1, 0] == pytest.approx(hand_current_per_w(0.4, 0.6, 2.0), rel=1e-4)


def test_inverse_by_current_density_returns_the_vgs(root):
    # a hand current at VGS off the grid, found again in log ID
    vgs = np.array([0.23, 0.47, 0.81])
    density = np.array([hand_current_per_w(v, 0.6, 1.0) for v in vgs])
    points = lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, id_per_w=density, root=root)
    assert points["vgs"] == pytest.approx(vgs, abs=2e-3)
    assert points["id_per_w"] == pytest.approx(density, rel=1e-9)


def test_inverse_by_gm_id_on_the_falling_side(root):
    targets = np.array([12.0, 20.0, 28.0])
    points = lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=2.0, vds=0.6, gm_id=targets, root=root)
    assert points["gm_id"] == pytest.approx(targets, rel=1e-6)
    assert np.all(np.diff(points["vgs"]) < 0)


@pytest.mark.parametrize("args, value", [
    (dict(vgs=np.array([0.5, 1.81])), "1.81"),
    (dict(vgs=np.array([0.5, 0.6]), vds=np.array([0.6, 0.09])), "0.09"),
    (dict(gm_id=np.array([20.0, 29.9])), "29.9"),
    (dict(id_per_w=np.array([1e-9, 1.0])), "above"),
    (dict(id_per_w=np.array([1e-9, 1e-40])), "below"),
    (dict(id_per_w=np.array([1e-9, -1e-9])), "not positive"),
    (dict(vgs=np.array([0.5, np.nan])), "not a number"),
])
def test_one_bad_element_fails_the_whole_lookup(root, args, value):
    bias = dict(l=1.0, vds=0.6)
    bias.update(args)
    with pytest.raises(lookup.TableError, match=value):
        lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, root=root, **bias)


def test_array_lookup_refuses_an_out_of_bin_size_and_two_biases(root):
    with pytest.raises(kit.KitError, match="0.1"):
        lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=np.array([1.0, 0.1]), vds=0.6, vgs=0.5, root=root)
    with pytest.raises(lookup.TableError, match="exactly one"):
        lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, vgs=0.5, gm_id=10.0, root=root)


def test_peak_gm_id_is_one_over_n_ut(root):
    peak = lookup.peak_gm_id("nfet_01v8_lvt", "tt", 27, l=np.array([0.5, 4.0]), vds=0.6, root=root)
    assert peak == pytest.approx(1 / (N * UT), rel=0.01)


@pytest.mark.parametrize("bad", [1.0, 1e-40, -1e-9, np.nan])
def test_flag_marks_an_unusable_current_and_keeps_the_rest(root, bad):
    good = hand_current_per_w(0.47, 0.6, 1.0)
    points = lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, id_per_w=np.array([good, bad]),
                                  root=root, flag=True)
    assert list(points["inside"]) == [True, False]
    assert points["vgs"][0] == pytest.approx(0.47, abs=2e-3)
    assert np.isfinite(points["vgs"][1])


def test_flag_keeps_every_row_of_a_good_batch(root):
    density = np.array([hand_current_per_w(v, 0.6, 1.0) for v in (0.3, 0.5, 0.7)])
    flagged = lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, id_per_w=density, root=root,
                                   flag=True)
    plain = lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, id_per_w=density, root=root)
    assert flagged["inside"].all()
    for key in plain:
        assert flagged[key] == pytest.approx(plain[key], rel=1e-12), key


def test_a_bad_vgs_is_flagged_too(root):
    points = lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=1.0, vds=0.6, vgs=np.array([0.5, np.nan]),
                                  root=root, flag=True)
    assert list(points["inside"]) == [True, False]


def test_lookup_returns_cdg_and_cdd_as_saved(root):
    # the synthetic table holds cdg = -0.25 cgg and cdd = 0.02 cgg, with cgg = 4.3 fF/um2
    point = lookup.lookup_arrays("nfet_01v8_lvt", "tt", 27, l=2.0, vds=0.6, vgs=0.55, w=3.7, root=root)
    assert point["cdg_per_w"] == pytest.approx(-0.25 * 4.3e-15 * 2.0, rel=1e-5)
    assert point["cdd_per_w"] == pytest.approx(0.02 * 4.3e-15 * 2.0, rel=1e-5)


def test_table_without_cdg_fails_to_load(root):
    garble(root, cdg=None)
    with pytest.raises(lookup.TableError, match="missing cdg"):
        lookup.load("nfet_01v8_lvt", "tt", 27, root=root)
