import pytest

from nameplate_sizer import decks, lookup

# W and L on the table's own grid, weak inversion at 50 nA
WIDTH, LENGTH, CURRENT = 4.0, 1.0, 50e-9


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_cdg_against_a_fresh_operating_point(device, tables_root, tmp_path):
    point = lookup.lookup_arrays(device, "tt", 27, l=LENGTH, vds=0.6, vsb=0.0, id_per_w=CURRENT / WIDTH,
                                 w=WIDTH, root=tables_root)
    table_cdg = float(point["cdg_per_w"]) * WIDTH
    fresh = decks.operating_point(device, "tt", 27, WIDTH, LENGTH, float(point["vgs"]), 0.6, 0.0, tmp_path)

    # ngspice gives cdg negative for either polarity, and the table keeps that sign
    assert table_cdg < 0
    assert fresh["cdg"] == pytest.approx(-table_cdg, rel=0.05), (fresh["cdg"], table_cdg, float(point["vgs"]))
