"""The kit-law bench's own pieces: the law card, the drawn pair's wiring, the single fingers and the judging."""

import math

import pytest

from nameplate_sizer import kitlaw
from nameplate_sizer.kitlaw import LawError, Point

CARD = """.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
+ rbody = {2000*leff/w}
+ rhead = {100}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+0*abs(v(t1,t2)))}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""

BLOCK = """.subckt adaptive_ota vdd vss inp inn outp outn vcm cmsp cmsn
XMtail_ref nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=5.885 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRcore_resistor rs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=109.898

XMpair1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=74 L=1.215 nf=37
XMpair2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=74 L=1.215 nf=37
XMtail tail nb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=68 L=5.885 nf=34
XMload1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1.35 nf=1
.ends adaptive_ota
"""
EXTRACTED = """* adaptive_ota_pair, extracted by Magic
.subckt adaptive_ota_pair inp inn d1 d2 tail vbp vdd vss
X0 vdd vbp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5.885
.ends
"""


def test_the_law_card_carries_the_body_law_and_a_name_of_its_own():
    card = kitlaw.law_card(CARD)
    assert card.startswith(f".subckt  {kitlaw.LAW_CARD} r0 r1 sub")
    assert f".ends {kitlaw.LAW_CARD}" in card
    assert ".param law_tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}\nrend1" in card
    assert "rbody t1 t2 resbody r = {rbody*(1 + law_tc1*(temper-25) + 2.7e-06*(temper-25)**2)*(1+" in card


@pytest.mark.parametrize("broken", [
    CARD.replace("rbody t1 t2", "rb t1 t2"),
    CARD.replace("rend1 r0", "rend r0"),
    CARD.replace(".model resbody r tc1", ".model resbody r tcx"),
    CARD.replace("tc2 = 2.7e-6 tnom", "tc2 = two tnom"),
], ids=["no body line", "no head", "garbled model", "tc2 not a number"])
def test_a_card_in_another_form_is_refused(broken):
    with pytest.raises(LawError):
        kitlaw.law_card(broken)


def test_a_text_without_the_card_is_refused():
    with pytest.raises(LawError, match="not defined"):
        kitlaw.card_text("* nothing here\n")


def test_law_factor_by_hand():
    # -2.47e-3 /K and 2.7e-6 /K2 about 25 C: 60 K above and 65 K below
    assert kitlaw.law_factor(-2.47e-3, 2.7e-6, 25, 85) == pytest.approx(1 - 0.1482 + 0.00972, abs=1e-12)
    assert kitlaw.law_factor(-2.47e-3, 2.7e-6, 25, -40) == pytest.approx(1 + 0.16055 + 0.0114075, abs=1e-12)
    assert kitlaw.law_factor(-2.47e-3, 2.7e-6, 25, 25) == 1


def test_every_xhrpoly_instance_takes_the_law():
    text = kitlaw.apply_law(BLOCK + "XRcm a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=1\n")
    assert text.count(kitlaw.LAW_CARD) == 2
    assert kitlaw.KIT_CARD not in text


def test_a_netlist_without_xhrpoly_is_refused():
    with pytest.raises(LawError, match="no sky130_fd_pr__res_xhigh_po"):
        kitlaw.apply_law(BLOCK.replace("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po"))


def test_the_drawn_pair_takes_the_place_of_the_pair_and_tail():
    text = kitlaw.drawn_pair(BLOCK, EXTRACTED)
    assert "XMpair1" not in text and "XMtail tail" not in text
    assert text.count("XMdrawn_pair inp inn d1 d2 tail nb vdd vss adaptive_ota_pair") == 1
    assert "XMtail_ref" in text and "XMload1" in text
    # the cell sits where the pair stood, and its subcircuit follows the block
    lines = text.splitlines()
    assert lines.index("XMdrawn_pair inp inn d1 d2 tail nb vdd vss adaptive_ota_pair") == 4
    assert text.index(".subckt adaptive_ota_pair") > text.index(".ends adaptive_ota")


@pytest.mark.parametrize("block, match", [
    (BLOCK.replace("XMtail tail nb", "XMbank tail nb"), "lacks xmtail"),
    (BLOCK.replace("XMpair2 d2 inn tail tail", "XMpair2 d2 inn tail2 tail2"), "one tail node"),
    (BLOCK.replace("XMload1", "XMpair1"), "twice"),
], ids=["no tail", "two tail nodes", "pair twice"])
def test_a_block_whose_pair_the_cell_cannot_take_is_refused(block, match):
    with pytest.raises(LawError, match=match):
        kitlaw.drawn_pair(block, EXTRACTED)


def test_an_extracted_netlist_without_the_cell_is_refused():
    with pytest.raises(LawError, match="no subcircuit adaptive_ota_pair"):
        kitlaw.drawn_pair(BLOCK, EXTRACTED.replace("adaptive_ota_pair inp", "adaptive_ota_pair2 inp"))


def test_single_fingers_share_the_device_alike():
    text = kitlaw.single_fingers(BLOCK)
    fingers = [line for line in text.splitlines() if line.startswith("XMtail_ref_f")]
    assert fingers == [f"XMtail_ref_f{i} nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=5.885 nf=1 ad=0.29 as=0.58 "
                       f"pd=2.29 ps=4.58" for i in (1, 2)]
    assert sum(line.startswith("XMpair1_f") for line in text.splitlines()) == 37
    assert "XMload1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1.35 nf=1" in text


def test_a_garbled_finger_count_is_refused():
    with pytest.raises(LawError, match="finger count"):
        kitlaw.single_fingers(BLOCK.replace("nf=34", "nf=3x4"))


def figures(idd=2.0, ugf=1.2, **changed):
    values = {point: (idd if point.bench == "dc" else ugf) for point in kitlaw.points()}
    for label, value in changed.items():
        bench, corner, temp = label.split("_")
        values[Point(bench, corner, int(temp.replace("m", "-")))] = value
    return values


def test_the_points_are_every_corner_point_for_idd_and_every_corner_at_minus_40_for_ugf():
    points = kitlaw.points()
    assert len([p for p in points if p.bench == "dc"]) == 15
    assert sorted((p.corner, p.temp) for p in points if p.bench == "ac") == sorted(
        (corner, -40) for corner in ("tt", "ss", "ff", "sf", "fs"))


def test_limits_just_inside_and_just_past():
    assert kitlaw.misses(figures(dc_fs_85=3.0, ac_sf_m40=1.0)) == []
    missed = kitlaw.misses(figures(dc_fs_85=3.0001, ac_sf_m40=0.9999))
    assert [(point.label, value) for point, value, _ in missed] == [("dc fs 85 C", 3.0001), ("ac sf -40 C", 0.9999)]


def test_a_figure_that_is_not_a_number_misses():
    missed = kitlaw.misses(figures(dc_tt_27=math.nan))
    assert [point.label for point, _, _ in missed] == ["dc tt 27 C"]


def test_the_largest_shortfall_comes_first_in_either_order():
    for first, second in ((3.2, 3.1), (3.1, 3.2)):
        missed = kitlaw.misses(figures(dc_fs_85=first, dc_ff_85=second))
        assert missed[0][1] == 3.2


@pytest.mark.parametrize("order", [(2.9, 2.5), (2.5, 2.9)])
def test_worst_picks_the_largest_idd_and_least_ugf_in_either_order(order):
    a, b = order
    (dc, idd), (ac, ugf) = kitlaw.worst(figures(dc_fs_85=a, dc_ss_85=b, ac_ss_m40=1.1 - a / 10, ac_fs_m40=1.1 - b / 10))
    assert idd == 2.9 and dc.corner == ("fs" if a > b else "ss")
    assert ugf == pytest.approx(0.81) and ac.corner == ("ss" if a > b else "fs")


def test_a_missing_point_is_refused():
    values = figures()
    values.pop(Point("ac", "tt", -40))
    with pytest.raises(LawError, match="19 figures"):
        kitlaw.misses(values)
    with pytest.raises(LawError):
        kitlaw.worst(values)


@pytest.mark.parametrize("text, match", [
    ("idd_ua = 2.5\nidd_ua = 2.6\n", "2 times"),
    ("vos_mv = 0\n", "0 times"),
    ("idd_ua = two\n", "not a number"),
], ids=["twice", "missing", "garbled"])
def test_a_log_without_one_readable_figure_fails(tmp_path, text, match):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(LawError, match=match):
        kitlaw.read_figure(log, "idd_ua")
