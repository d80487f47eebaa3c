"""Reading signoff's values.csv and picking each row's worst point, on hand-made files."""

from pathlib import Path

import pytest
import yaml

from nameplate_sizer import confirm

ROOT = Path(__file__).resolve().parents[1]

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_places_with_samples_and_sigma_are_read(tmp_path):
    path = write(tmp_path, HEAD + "idd,fs temp=85,2.43,uA,schematic\n"
                                  "idd_mc,fs temp=-40 sample 7,1.3,uA,schematic\n"
                                  'offset_sigma,"tt temp=27, sigma of 40 samples",1.9,mV,schematic\n'
                                  "phase_margin,ff temp=85.0,57.1,deg,schematic\n")
    assert confirm.read_values(path) == [("idd", "fs", 85, None, 2.43), ("idd_mc", "fs", -40, 7, 1.3),
                                         ("offset_sigma", "tt", 27, None, 1.9), ("phase_margin", "ff", 85, None, 57.1)]


@pytest.mark.parametrize("text, message", [
    (None, "no values"),
    (HEAD, "no values"),
    ("row,where,unit\nidd,fs temp=85,uA\n", "no column value"),
    (HEAD + "idd,fs at 85,2.4,uA,schematic\n", "cannot read the place"),
    (HEAD + "idd,fs temp=85,,uA,schematic\n", "has no number"),
    (HEAD + "idd,fs temp=85,2.4", "cut short"),
])
def test_a_missing_truncated_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv" if text is None else write(tmp_path, text)
    with pytest.raises(confirm.ConfirmError, match=message):
        confirm.read_values(path)


@pytest.mark.parametrize("value, limit, met", [(60.01, {"min": 60}, True), (59.99, {"min": 60}, False),
                                               (2.99, {"max": 3}, True), (3.01, {"max": 3}, False),
                                               (-0.99, {"min": -1, "max": 1}, True), (1.01, {"min": -1, "max": 1}, False)])
def test_a_figure_just_inside_and_just_past_its_limit(value, limit, met):
    assert (confirm._margin(value, limit) >= 0) == met


@pytest.mark.parametrize("values, worst", [((52.0, 55.0), 0), ((55.0, 52.0), 1)])
def test_the_worst_point_is_the_one_nearest_its_limit_in_either_order(values, worst):
    entries = [("tt", 27, None, values[0]), ("fs", -40, None, values[1])]
    assert min(entries, key=lambda entry: confirm._margin(entry[3], {"min": 60})) == entries[worst]


def test_the_benches_are_copied_at_the_designs_vcm(tmp_path):
    mapping = yaml.safe_load((ROOT / "tests/cases/sized_pmos_pair.yaml").read_text())["design"]
    config, name = confirm.prepare(mapping, tmp_path / "pmos_pair")
    assert name == "adaptive_ota_pmos_pair"
    for bench in confirm.BENCHES:
        text = (tmp_path / "pmos_pair" / f"{bench}.spice").read_text()
        assert f".param vcm = {mapping['vcm']:g}\n" in text
    assert "XMpair1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt" in (tmp_path / "pmos_pair" / "adaptive_ota.spice").read_text()
    assert 'include = "signoff/adaptive_ota.limits.toml"' in config.read_text()
