import gdstk
import pytest

from nameplate_sizer import kit, pair_calc
from nameplate_sizer.layout import pair, primitives
from nameplate_sizer.layout.rules import LAYERS

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sizes():
    return pair_calc.size_pair()


def test_mismatch_is_read_from_the_model_file(sizes):
    # the model file's own figure, printed beside the parameter in models_global.spice
    assert sizes["a_vt_mv_um"] == pytest.approx(5.456, abs=1e-3)
    assert kit.mismatch_avt("pfet_01v8_lvt") == pytest.approx(2 * kit.mismatch_avt("nfet_01v8_lvt"), rel=0.01)


def test_hand_calculation_meets_its_targets(sizes):
    assert sizes["sigma_pair_mv"] <= pair_calc.SIGMA_TARGET_MV
    assert sizes["inversion_coefficient"] <= pair_calc.IC_TARGET
    assert sizes["w_per_device_um"] == pytest.approx(sizes["finger_w_um"] * 8)
    kit.check_size("nfet_01v8_lvt", sizes["finger_w_um"], sizes["l_um"])


def test_pelgrom_sigma_by_hand(sizes):
    # sqrt(2) * 5.456 / sqrt(10.4 * 2.55) = 1.4983 mV
    assert sizes["sigma_pair_mv"] == pytest.approx(1.4983, abs=2e-4)


def test_note_holds_the_calculation_output(sizes):
    note = (ROOT / "doc" / "adaptive_ota_pair.md").read_text()
    assert pair_calc.report(sizes) in note


def test_schematic_holds_the_calculated_sizes(sizes):
    text = (ROOT / "blocks" / "adaptive_ota" / "adaptive_ota_pair.spice").read_text()
    w = round(sizes["w_per_device_um"], 3)
    assert f"XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt W={w:g} L={sizes['l_um']:g} nf=8" in text
    assert f"XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt W={w:g} L={sizes['l_um']:g} nf=8" in text
    tail_w = round(sizes["tail_finger_w_um"] * sizes["tail_fingers"], 3)
    assert f"XMT tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt W={tail_w:g} L={sizes['tail_l_um']:g}" in text


def test_rows_are_abba_over_baab():
    top_gates, top_sd = pair.row_nets("ABBA")
    bottom_gates, _ = pair.row_nets("BAAB")
    assert top_gates == ["vss"] + ["inp"] * 2 + ["inn"] * 4 + ["inp"] * 2 + ["vss"]
    assert bottom_gates == ["vss"] + ["inn"] * 2 + ["inp"] * 4 + ["inn"] * 2 + ["vss"]
    assert top_sd[0] == top_sd[1] == top_sd[-1] == top_sd[-2] == "tail"


def test_every_port_is_labelled_on_metal(tmp_path, sizes):
    path = pair.write_gds(sizes, tmp_path / "pair.gds")
    cell = gdstk.read_gds(str(path)).cells[0]
    metal_labels = {LAYERS[name] for name in ("met1.label", "met2.label")}
    names = {label.text for label in cell.labels if (label.layer, label.texttype) in metal_labels}
    assert names == set(pair.PORTS)


def test_gate_area_of_the_cell(tmp_path, sizes):
    path = pair.write_gds(sizes, tmp_path / "pair.gds")
    cell = gdstk.read_gds(str(path)).cells[0]
    pair_area = 2 * sizes["w_per_device_um"] * sizes["l_um"]
    dummies = 4 * sizes["finger_w_um"] * sizes["l_um"]
    tail = sizes["tail_finger_w_um"] * sizes["tail_fingers"] * sizes["tail_l_um"]
    assert primitives.gate_area(cell) == pytest.approx(pair_area + dummies + tail, rel=1e-6)


def test_samples_schematic_matches_the_drawn_devices(tmp_path):
    from nameplate_sizer.layout import samples

    text = (ROOT / "tests" / "cases" / "primitive_samples.spice").read_text()
    assert f".subckt primitive_samples {' '.join(samples.ports())}" in text
    for index, (device, w, l, nf) in enumerate(samples.DEVICES, start=1):
        bulk = "vdd" if device.startswith("pfet") else "vss"
        line = f"XM{index} d{index} g{index} s{index} {bulk} sky130_fd_pr__{device} W={w * nf:g} L={l:g} nf={nf}"
        assert line in text
    cell = gdstk.read_gds(str(samples.write_gds(tmp_path / "samples.gds"))).cells[0]
    expected = sum(w * l * nf for _, w, l, nf in samples.DEVICES)
    assert primitives.gate_area(cell) == pytest.approx(expected, rel=1e-6)
