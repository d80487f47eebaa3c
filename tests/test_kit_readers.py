import shutil

import numpy as np
import pytest

from nameplate_sizer import kit


def series_tc(parts, temp_c):
    # The law is quadratic, so a central difference is its exact slope.
    slope = kit.series_factor(parts, temp_c + 0.5) - kit.series_factor(parts, temp_c - 0.5)
    return slope / kit.series_factor(parts, temp_c)


@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    """A kit under tmp_path whose library and continuous files can be edited one at a time."""
    combined = kit.library_file().parent
    target = tmp_path / "sky130A" / "libs.tech" / "combined"
    (target / "continuous").mkdir(parents=True)
    shutil.copy(combined / "sky130.lib.spice", target / "sky130.lib.spice")
    for path in (combined / "continuous").iterdir():
        (target / "continuous" / path.name).symlink_to(path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.clear_caches()

    def edit(name, old, new):
        path = target / name
        text = path.read_text()
        assert old in text
        path.unlink()
        path.write_text(text.replace(old, new))
        kit.clear_caches()
        return path

    yield edit
    kit.clear_caches()


# resistor law

def test_xhrpoly_nominal_law():
    poly = kit.resistor("xhrpoly")
    assert poly.sheet_ohm == pytest.approx(2000.0)
    assert poly.tc1 == pytest.approx(-2.47e-3, abs=1e-6)
    assert poly.tc2 == pytest.approx(2.7e-6)
    assert poly.tnom_c == 25
    assert poly.ohms_factor(25) == 1


def test_xhrpoly_corners_bracket_nominal():
    low, nominal, high = (kit.resistor("xhrpoly", corner).sheet_ohm for corner in ("low", "nom", "high"))
    assert low < nominal < high


def test_xhrpoly_low_corner_at_85c():
    poly = kit.resistor("xhrpoly", "low")
    # parameters_res_low: rs = 2000 + corner_factor * -300 with corner_factor = 1, so 1700 ohm/sq.
    # resbody: tc1 = -1.47e-3 - 5e-7 * 1700 = -2.32e-3, tc2 = 2.7e-6, tnom = 25.
    # At 85 C: 1 - 2.32e-3 * 60 + 2.7e-6 * 60**2 = 1 - 0.1392 + 0.00972 = 0.87052.
    assert poly.sheet_ohm == pytest.approx(1700.0)
    assert poly.tc1 == pytest.approx(-2.32e-3, abs=1e-9)
    assert poly.ohms_factor(85) == pytest.approx(0.87052, abs=1e-9)


def test_nwell_law():
    well = kit.resistor("nwell")
    assert well.tc1 > 0
    assert well.tc1 == pytest.approx(1.483e-3)
    assert well.sheet_ohm == pytest.approx(1700.0)
    assert well.tnom_c == 30
    assert kit.resistor("nwell", "low").sheet_ohm < well.sheet_ohm < kit.resistor("nwell", "high").sheet_ohm


def test_high_po_law_by_hand():
    poly = kit.resistor("high_po")
    # parameters_res_nom: sw_sky130_fd_pr__res_high_po_rs = 325; rbody_model: tc1 = 0.514e-3,
    # tc2 = 0.122e-5 about tnom = 30. At 85 C: 1 + 0.514e-3 * 55 + 1.22e-6 * 55**2 = 1.0319605.
    assert (poly.sheet_ohm, poly.tc1, poly.tc2, poly.tnom_c, poly.reference) == (325.0, 0.514e-3, 1.22e-6, 30.0,
                                                                                   "tnom")
    assert poly.ohms_factor(85) == pytest.approx(1.0319605, abs=1e-9)
    assert kit.resistor("high_po", "low").sheet_ohm == pytest.approx(277.0)
    assert kit.resistor("high_po", "high").sheet_ohm == pytest.approx(370.0)
    # the n-well model gives tref, which ngspice ignores
    assert kit.resistor("nwell").reference == "tref"


def test_series_with_nwell_cancels_the_poly_slope():
    poly, well = kit.resistor("xhrpoly"), kit.resistor("nwell")
    alone = series_tc([(poly, 1.0)], 27)
    chain = series_tc([(poly, 1.0), (well, 1.7)], 27)
    assert alone == pytest.approx(poly.tc1, rel=0.01)
    assert abs(chain) < abs(alone) / 4


def test_series_of_one_part_is_its_own_law():
    poly = kit.resistor("xhrpoly", "high")
    assert kit.series_factor([(poly, 3.0)], -40) == pytest.approx(poly.ohms_factor(-40))


@pytest.mark.parametrize("parts", [[], [("xhrpoly", 1.0)]], ids=["empty", "not a resistor"])
def test_series_refuses_bad_parts(parts):
    with pytest.raises(kit.KitError):
        kit.series_factor(parts, 27)


@pytest.mark.parametrize("share", [0.0, -0.1, float("nan"), "1.7", True])
def test_series_refuses_bad_shares(share):
    poly = kit.resistor("xhrpoly")
    with pytest.raises(kit.KitError) as error:
        kit.series_factor([(poly, 1.0), (poly, share)], 27)
    assert repr(share) in str(error.value)


def test_series_takes_a_small_share():
    poly, well = kit.resistor("xhrpoly"), kit.resistor("nwell")
    assert kit.series_factor([(poly, 1.0), (well, 1e-9)], 85) == pytest.approx(poly.ohms_factor(85))


@pytest.mark.parametrize(
    "arguments, value",
    [(("poly2k",), "poly2k"), (("xhrpoly", "tt"), "tt"), (("nwell", "typical"), "typical"),
     (("xhrpoly", "nom", "nokit"), "nokit")],
)
def test_resistor_refuses_unknown_names(arguments, value):
    with pytest.raises(kit.KitError) as error:
        kit.resistor(*arguments)
    assert value in str(error.value)


def test_missing_sheet_parameter_names_its_file(copied_kit):
    copied_kit("continuous/parameters_res_nom.spice", ".param sw_sky130_fd_pr__res_xhigh_po_rs",
               ".param sw_renamed_rs")
    with pytest.raises(kit.KitError) as error:
        kit.resistor("xhrpoly")
    assert "parameters_res_nom.spice" in str(error.value)


def test_garbled_sheet_parameter_names_its_file(copied_kit):
    copied_kit("continuous/parameters_res_low.spice", "{1700.0+corner_factor*-460.0}", "{1700.0+corner_factor*}")
    with pytest.raises(kit.KitError) as error:
        kit.resistor("nwell", "low")
    assert "parameters_res_low.spice" in str(error.value)


def test_missing_corner_factor_is_refused(copied_kit):
    copied_kit("sky130.lib.spice", ".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n",
               ".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(kit.KitError) as error:
        kit.resistor("xhrpoly")
    assert "corner_factor" in str(error.value) and "sky130.lib.spice" in str(error.value)


def test_corner_factor_is_read_from_the_section(copied_kit):
    copied_kit("sky130.lib.spice", ".lib hh\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n",
               ".lib hh\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=0.5\n")
    assert kit.resistor("xhrpoly", "high").sheet_ohm == pytest.approx(2150.0)


def test_switched_on_draw_is_refused(copied_kit):
    copied_kit("sky130.lib.spice", ".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n",
               ".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n")
    with pytest.raises(kit.KitError) as error:
        kit.resistor("nwell")
    assert "parameters_res_nom.spice" in str(error.value)


# junction capacitance

def test_pfet_lvt_area_junction_at_tt():
    junction = kit.junction("pfet_01v8_lvt", "tt")
    # Card: cjs = 7.682E-04 * sw_func_psd_nw_cj (F/m2). models_global: sw_func_psd_nw_cj = sw_psd_nw_cj / 7.3802e-4.
    # parameters_fet_tt: sw_psd_nw_cj = 0.0007408 + corner_factor * 0.0, corner_factor = 1.
    # 7.682e-4 * 0.0007408 / 7.3802e-4 = 7.71094e-4 F/m2 = 7.71094e-16 F/um2.
    assert junction.cj == pytest.approx(7.682e-4 * 0.0007408 / 7.3802e-4 * 1e-12, rel=1e-9)
    assert junction.cj == pytest.approx(7.71094e-16, rel=1e-5)
    assert (junction.mj, junction.pb, junction.tnom_c) == (0.3362, 0.6587, 30.0)


def test_ss_raises_the_junction():
    for device in ("pfet_01v8_lvt", "nfet_01v8_lvt"):
        typical, slow = kit.junction(device, "tt"), kit.junction(device, "ss")
        assert slow.cj > typical.cj
        assert slow.cjsw > typical.cjsw and slow.cjswg > typical.cjswg
        assert (slow.mj, slow.pb) == (typical.mj, typical.pb)


@pytest.mark.parametrize("device, l", [("nfet_01v8_lvt", 1.0), ("pfet_01v8_lvt", 1.0), ("nfet_01v8", 1.0),
                                       ("nfet_03v3_nvt", 0.6)])
@pytest.mark.parametrize("corner", kit.FET_CORNERS)
def test_every_device_and_corner_reads(device, l, corner):
    junction = kit.junction(device, corner, w=2.0, l=l)
    for name in ("cj", "cjsw", "cjswg", "mj", "mjsw", "mjswg", "pb", "pbsw", "pbswg"):
        assert getattr(junction, name) > 0
    # Capacitance per um2 of a diffusion is in the fF range.
    assert 1e-16 < junction.cj < 1e-14


def test_drain_junction_at_zero_bias_is_the_sum_of_its_parts():
    # nfet_01v8 at tt: cj = 1.35e-15 F/um2, cjsw = 3.67354204e-17 F/um, cjswg = 2.38232788e-16 F/um.
    # W = 2 um, diffusion 0.29 um: 1.35e-15 * 0.58 + 3.67354204e-17 * 2.58 + 2.38232788e-16 * 2 = 1.354243e-15 F.
    total = kit.drain_junction_f("nfet_01v8", "tt", 2.0, 0.29, 0.0)
    assert total == pytest.approx(1.35e-15 * 0.58 + 3.67354204e-17 * 2.58 + 2.38232788e-16 * 2, rel=1e-9)
    assert total == pytest.approx(1.354243e-15, rel=1e-6)


def test_drain_junction_falls_with_reverse_bias():
    zero = kit.drain_junction_f("pfet_01v8_lvt", "tt", 2.0, 0.29, 0.0)
    one = kit.drain_junction_f("pfet_01v8_lvt", "tt", 2.0, 0.29, 1.0)
    assert one < zero
    junction = kit.junction("pfet_01v8_lvt", "tt", w=2.0)
    by_hand = (junction.cj * 0.58 / (1 + 1 / junction.pb) ** junction.mj
               + junction.cjsw * 2.58 / (1 + 1 / junction.pbsw) ** junction.mjsw
               + junction.cjswg * 2.0 / (1 + 1 / junction.pbswg) ** junction.mjswg)
    assert one == pytest.approx(by_hand, rel=1e-12)


def test_drain_junction_takes_its_bin_from_the_finger():
    wide = kit.drain_junction_f("nfet_01v8_lvt", "tt", 8.0, 0.29, 0.6, w_finger=2.0)
    assert wide > kit.drain_junction_f("nfet_01v8_lvt", "tt", 2.0, 0.29, 0.6)
    with pytest.raises(kit.KitError) as error:
        kit.drain_junction_f("nfet_01v8_lvt", "tt", 8.0, 0.29, 0.6, w_finger=0.3)
    assert "0.3" in str(error.value)


@pytest.mark.parametrize("w, diffusion, reverse", [(2.0, 0.29, -0.001), (2.0, 0.0, 0.6), (0.0, 0.29, 0.6),
                                                   (2.0, float("nan"), 0.6), (2.0, 0.29, "0.6")])
def test_drain_junction_refuses_bad_geometry_and_bias(w, diffusion, reverse):
    with pytest.raises(kit.KitError):
        kit.drain_junction_f("nfet_01v8", "tt", w, diffusion, reverse)


def test_drain_junction_takes_the_smallest_diffusion():
    assert kit.drain_junction_f("nfet_01v8", "tt", 2.0, 1e-6, 0.0) > 0


@pytest.mark.parametrize(
    "arguments, value",
    [(("nfet_01v9",), "nfet_01v9"), (("nfet_01v8", "nom"), "nom"), (("nfet_01v8", "tt", 1.0, 1.0, "nokit"), "nokit")],
)
def test_junction_refuses_unknown_names(arguments, value):
    with pytest.raises(kit.KitError) as error:
        kit.junction(*arguments)
    assert value in str(error.value)


@pytest.mark.parametrize("device, w, l, value", [("pfet_01v8_lvt", 1.0, 0.345, "0.345"),
                                                 ("nfet_01v8", 0.415, 1.0, "0.415"),
                                                 ("nfet_03v3_nvt", 1.0, 1.0, "1.0")])
def test_junction_refuses_sizes_outside_the_bins(device, w, l, value):
    with pytest.raises(kit.KitError) as error:
        kit.junction(device, "tt", w, l)
    assert device in str(error.value) and value in str(error.value)


def test_junction_takes_the_edge_of_the_bins():
    assert kit.junction("pfet_01v8_lvt", "tt", 0.42, 0.35).cj > 0


def test_missing_global_function_names_its_file(copied_kit):
    copied_kit("continuous/models_global.spice", "+ sw_func_psd_nw_cj = ", "+ sw_func_renamed = ")
    with pytest.raises(kit.KitError) as error:
        kit.junction("pfet_01v8_lvt", "tt")
    assert "sw_func_psd_nw_cj" in str(error.value) and "models_global.spice" in str(error.value)


def test_garbled_corner_parameter_names_its_file(copied_kit):
    copied_kit("continuous/parameters_fet_ss.spice", "{0.00135+corner_factor*0.00019999999999999987}",
               "{0.00135+corner_factor*(0.0002}")
    with pytest.raises(kit.KitError) as error:
        kit.junction("nfet_01v8", "ss")
    assert "parameters_fet_ss.spice" in str(error.value)


@pytest.mark.parametrize("length, inside", [(0.35, True), (0.3449, False)])
def test_bins_for_arrays_just_at_and_past_the_shortest_length(length, inside):
    held = kit.in_bins("pfet_01v8_lvt", np.array([1.0, 1.0]), np.array([1.0, length]))
    assert list(held) == [True, inside]


def test_bins_for_arrays_agree_with_check_size():
    rng = np.random.default_rng(3)
    widths, lengths = rng.uniform(0.2, 9.0, 300), rng.uniform(0.1, 20.0, 300)
    held = kit.in_bins("nfet_01v8", widths, lengths)
    index = kit.bin_index("nfet_01v8", widths, lengths)
    for w, l, ok, at in zip(widths, lengths, held, index):
        try:
            kit.check_size("nfet_01v8", float(w), float(l))
            expected = True
        except kit.KitError:
            expected = False
        assert bool(ok) is expected, (w, l)
        assert bool(at >= 0) is expected, (w, l)
        if expected:
            lmin, lmax, wmin, wmax = kit.model_bins("nfet_01v8")[at]
            assert lmin - 1e-6 <= l < lmax and wmin - 1e-6 <= w < wmax


def test_an_array_with_one_bad_size_fails_with_the_scalar_message():
    with pytest.raises(kit.KitError, match="L = 0.1 um has no model bin"):
        kit.check_sizes("pfet_01v8_lvt", np.array([1.0, 1.0]), np.array([1.0, 0.1]))


def test_the_junction_of_a_bin_is_the_junction_of_a_size_in_it():
    index = int(kit.bin_index("pfet_01v8_lvt", 2.0, 3.3))
    by_bin = kit.junction_by_bin("pfet_01v8_lvt", "ss", index)
    by_size = kit.junction("pfet_01v8_lvt", "ss", w=2.0, l=3.3)
    for name, value in by_bin.items():
        assert getattr(by_size, name) == value, name
