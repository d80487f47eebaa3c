import math

import numpy as np
import pytest

from nameplate_sizer import decks, kit, lookup, pelgrom, tables

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "nfet_03v3_nvt")
# L = 1 um, or the nearest that the device's bins allow
LENGTH = {"nfet_01v8_lvt": 1.0, "pfet_01v8_lvt": 1.0, "nfet_01v8": 1.0, "nfet_03v3_nvt": 0.9}


def point_of(device, root, w=3.7):
    return lookup.lookup(device, "tt", 27, l=LENGTH[device], vds=0.6, gm_id=15.0, w=w, root=root)


@pytest.mark.parametrize("device", DEVICES)
def test_lookup_against_a_fresh_operating_point(device, tables_root, tmp_path):
    point = point_of(device, tables_root)
    fresh = decks.operating_point(device, "tt", 27, 3.7, LENGTH[device], point["vgs"], 0.6, 0.0, tmp_path)
    table_id = point["id_per_w"] * 3.7
    table_gm = point["gm_id"] * table_id
    assert fresh["id"] == pytest.approx(table_id, rel=0.03), (fresh["id"], table_id)
    assert fresh["gm"] == pytest.approx(table_gm, rel=0.03), (fresh["gm"], table_gm)


@pytest.mark.parametrize("device", DEVICES)
def test_doubling_w_doubles_the_current(device, tables_root, tmp_path):
    vgs = point_of(device, tables_root)["vgs"]
    narrow = decks.operating_point(device, "tt", 27, 2.0, LENGTH[device], vgs, 0.6, 0.0, tmp_path / "w2")
    wide = decks.operating_point(device, "tt", 27, 4.0, LENGTH[device], vgs, 0.6, 0.0, tmp_path / "w4")
    assert wide["id"] / narrow["id"] == pytest.approx(2.0, rel=0.02)


def peak_gm_id(table_root, device, temp):
    table = lookup.load(device, "tt", temp, table_root)
    li = int(np.argmin(abs(table.lengths - LENGTH[device])))
    di = int(np.argmin(abs(table.vds - 0.6)))
    current = table.data["id"][0, li, 0, di]
    gm = table.data["gm"][0, li, 0, di]
    usable = current > 1e-12
    return float(np.max(gm[usable] / current[usable]))


@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_peak_follows_absolute_temperature(device, tables_root):
    ratio = peak_gm_id(tables_root, device, -40) / peak_gm_id(tables_root, device, 85)
    assert ratio == pytest.approx(358.15 / 233.15, rel=0.10)


@pytest.mark.parametrize("device", DEVICES)
def test_fitted_avt_against_the_kit(device, pelgrom_root):
    report = pelgrom.load(device, pelgrom_root)
    assert report["a_vt_mv_um"] == pytest.approx(report["kit_a_vt_mv_um"], rel=0.10)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_avt_agrees_across_corners(device, corner, pelgrom_root):
    report = pelgrom.load(device, pelgrom_root)
    assert report["corners"][corner]["a_vt_mv_um"] == pytest.approx(report["a_vt_mv_um"], rel=0.15)


# sizes that the geometry fit did not see, the native device kept inside its bins (L up to 0.9 um)
UNFITTED = {
    "nfet_01v8_lvt": ((0.5, 8.0), (2.0, 16.0)),
    "pfet_01v8_lvt": ((0.5, 8.0), (2.0, 16.0)),
    "nfet_01v8": ((0.5, 8.0), (2.0, 16.0)),
    "nfet_03v3_nvt": ((0.42, 0.9), (2.0, 0.9)),
}
SIGMA_SIZES = [(device, w, l) for device in DEVICES
               for w, l in pelgrom.all_geometries(device) + UNFITTED[device]]


@pytest.mark.parametrize("device, w, l", SIGMA_SIZES)
def test_geometry_fit_against_the_kit(device, w, l, pelgrom_root):
    ours = pelgrom.sigma_vt_mv(pelgrom.load(device, pelgrom_root), w, l)
    theirs = kit.kit_sigma_vt_mv(device, w, l)
    assert ours == pytest.approx(theirs, rel=0.10), (ours, theirs)


def test_pmos_matches_twice_as_badly_as_nmos(pelgrom_root):
    ratio = pelgrom.load("pfet_01v8_lvt", pelgrom_root)["a_vt_mv_um"] / \
        pelgrom.load("nfet_01v8_lvt", pelgrom_root)["a_vt_mv_um"]
    assert 1.6 < ratio < 2.4


@pytest.mark.parametrize("device, w, l", [("nfet_01v8_lvt", 2.0, 2.0), ("pfet_01v8_lvt", 2.0, 2.0)])
def test_pair_over_forty_seeds(device, w, l, pelgrom_root, tmp_path):
    rows = [{"name": f"p{k}", "w": w, "l": l, "scale": f"{w / l:.6g}", "geometry": 0} for k in range(2)]
    runs = [pelgrom.make_run(device, "tt", 27, tmp_path / f"seed{seed}", seed, rows=rows)
            for seed in range(1, 41)]
    decks.run_all(runs, progress=False)
    differences = []
    for run in runs:
        gate = pelgrom.read_samples(run, device, rows)["weak"]["vgs"]
        differences.append(gate[0] - gate[1])
    measured = float(np.std(differences, ddof=1)) * 1e3
    a_vt = pelgrom.load(device, pelgrom_root)["a_vt_mv_um"]
    expected = math.sqrt(2) * a_vt / math.sqrt(w * l)
    assert measured == pytest.approx(expected, rel=0.20), (measured, expected)
