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


@pytest.fixture(scope="module")
def sized():
    return pair.load_sizes(ROOT / "blocks" / "adaptive_ota" / "sized.yaml")


def test_sizes_are_the_sized_designs_pair_and_tail(sized):
    assert sized["pair"] == {"device": "pfet_01v8_lvt", "w": 2.0, "l": 1.215, "fingers": 37}
    assert sized["tail"] == {"device": "pfet_01v8_lvt", "w": 2.0, "l": 5.885, "fingers": 34}


def test_schematic_holds_the_sized_devices(sized):
    text = (ROOT / "blocks" / "adaptive_ota" / "adaptive_ota_pair.spice").read_text()
    device, tail = sized["pair"], sized["tail"]
    w, l, nf = device["w"] * device["fingers"], device["l"], device["fingers"]
    assert f".subckt adaptive_ota_pair {' '.join(pair.PORTS)}" in text
    assert f"XM1 d1 inp tail tail sky130_fd_pr__{device['device']} W={w:g} L={l:g} nf={nf}" in text
    assert f"XM2 d2 inn tail tail sky130_fd_pr__{device['device']} W={w:g} L={l:g} nf={nf}" in text
    tail_w = tail["w"] * tail["fingers"]
    assert (f"XMT tail vbp vdd vdd sky130_fd_pr__{tail['device']} W={tail_w:g} L={tail['l']:g} "
            f"nf={tail['fingers']}") in text
    assert f"XMD tail tail tail tail sky130_fd_pr__{device['device']} W={4 * device['w']:g} L={l:g} nf=4" in text
    assert f"XMDA d1 tail d1 tail sky130_fd_pr__{device['device']} W={device['w']:g} L={l:g} nf=1" in text
    assert f"XMDB d2 tail d2 tail sky130_fd_pr__{device['device']} W={device['w']:g} L={l:g} nf=1" in text


def test_block_netlist_has_the_same_pair_and_tail(sized):
    text = (ROOT / "blocks" / "adaptive_ota" / "adaptive_ota.spice").read_text()
    device, tail = sized["pair"], sized["tail"]
    assert (f"XMpair1 d1 inp tail tail sky130_fd_pr__{device['device']} W={device['w'] * device['fingers']:g} "
            f"L={device['l']:g} nf={device['fingers']} ") in text
    assert (f"XMtail tail nb vdd vdd sky130_fd_pr__{tail['device']} W={tail['w'] * tail['fingers']:g} "
            f"L={tail['l']:g} nf={tail['fingers']} ") in text


def test_each_side_has_37_fingers_with_one_single():
    islands = pair.UPPER + (pair.LOWER,)
    assert pair.fingers_per_side(islands) == {"A": 37, "B": 37}
    singles = [unit for order in islands for unit in order if unit.islower()]
    assert sorted(singles) == ["a", "b"]


def test_upper_islands_are_mirror_images_with_the_sides_swapped():
    left, right = pair.UPPER
    assert right == left[::-1].translate(str.maketrans("ABab", "BAba"))
    assert pair.LOWER == pair.LOWER[::-1]


def test_dummies_beside_a_pair_unit_are_off_on_the_well_net():
    gates, sd = pair.row_nets("ABBA")
    assert gates[0] == gates[-1] == "tail"
    assert sd[:2] == sd[-2:] == ["tail", "tail"]


def test_dummy_beside_a_single_has_the_singles_drain_on_both_sides():
    gates, sd = pair.row_nets(pair.UPPER[0])
    assert gates[-2:] == ["inp", "tail"] and sd[-3:] == ["tail", "d1", "d1"]
    gates, sd = pair.row_nets(pair.UPPER[1])
    assert gates[:2] == ["tail", "inn"] and sd[:3] == ["d2", "d2", "tail"]


def test_a_single_inside_an_island_is_refused():
    with pytest.raises(ValueError, match="can only end an island"):
        pair.row_nets("AaB")


def test_a_finger_count_the_array_does_not_hold_is_refused(sized):
    changed = {"pair": dict(sized["pair"], fingers=36), "tail": sized["tail"]}
    with pytest.raises(ValueError, match="37 fingers a side"):
        pair.build(changed)


def test_every_port_is_labelled_on_metal(tmp_path, sized):
    path = pair.write_gds(sized, tmp_path / "pair.gds")
    cell = gdstk.read_gds(str(path)).cells[0]
    metal_labels = {LAYERS[name] for name in ("met1.label", "met2.label")}
    names = {label.text for label in cell.labels if (label.layer, label.texttype) in metal_labels}
    assert names == set(pair.PORTS)


def test_gate_area_of_the_cell(tmp_path, sized):
    path = pair.write_gds(sized, tmp_path / "pair.gds")
    cell = gdstk.read_gds(str(path)).cells[0]
    device, tail = sized["pair"], sized["tail"]
    # four dummies beside pair units and two beside the singles
    fingers = 2 * device["fingers"] + 6
    expected = fingers * device["w"] * device["l"] + tail["fingers"] * tail["w"] * tail["l"]
    assert primitives.gate_area(cell) == pytest.approx(expected, rel=1e-6)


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
