import struct

import numpy as np
import pytest

from nameplate_sizer import decks, kit


def test_header_includes_the_section_files_and_no_lib_line():
    header = decks.kit_header("tt", 27)
    params, includes = decks.section("tt")
    assert ".lib" not in header.lower()
    for path in includes:
        assert f".include {path}" in header
    assert any(p.endswith("models_fet.spice") for p in map(str, includes))
    assert any("MC_MM_SWITCH=0" in p for p in params)
    assert ".temp 27" in header


def test_mismatch_header_switches_mismatch_on():
    params, _ = decks.section("ss_mm")
    assert any("MC_MM_SWITCH=1" in p for p in params)
    assert "MC_MM_SWITCH=1" in decks.kit_header("ss", -40, mismatch=True)


@pytest.mark.parametrize("corner", ["xx", "TT", ""])
def test_unknown_corner_is_refused(corner):
    with pytest.raises(kit.KitError):
        decks.kit_header(corner, 27)


def test_wrong_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        decks.kit_header("tt", 27, kit_name="nokit")


def make_run(tmp_path, log_text, outputs=("out.raw",), write_outputs=True):
    run = decks.Run(name="probe", deck="", folder=tmp_path, outputs=outputs, about="nfet_01v8_lvt tt 27 C")
    run.log.write_text(log_text)
    if write_outputs:
        for name in outputs:
            (tmp_path / name).write_text("x")
    return run


def test_clean_log_passes(tmp_path):
    decks.check_log(make_run(tmp_path, "Doing analysis at TEMP = 27\nNote: Simulation executed\n"))


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1",
    "Error during 'write': no writable vector found.",
    "save: too many args.",
    "Warning from checkvalid: vector onoise_spectrum is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small",
    "could not find a valid modelname",
])
def test_error_in_log_fails_with_device_corner_and_path(tmp_path, line):
    run = make_run(tmp_path, f"Circuit: probe\n{line}\n")
    with pytest.raises(decks.RunError) as error:
        decks.check_log(run)
    assert "nfet_01v8_lvt tt 27 C" in str(error.value) and str(run.log) in str(error.value)


def test_missing_output_fails(tmp_path):
    run = make_run(tmp_path, "fine\n", write_outputs=False)
    with pytest.raises(decks.RunError, match="out.raw"):
        decks.check_log(run)


def test_missing_log_fails(tmp_path):
    run = decks.Run(name="probe", deck="", folder=tmp_path / "none", about="probe")
    with pytest.raises(decks.RunError, match="no log"):
        decks.check_log(run)


def raw_bytes(names, rows):
    header = (f"Title: probe\nDate: now\nPlotname: DC transfer characteristic\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    header += "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names))
    header += "Binary:\n"
    body = b"".join(struct.pack("<d", v) for row in rows for v in row)
    return header.encode() + body


def test_raw_reader_reads_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_bytes(["v(g)", "v(d)"], [(0.0, 1.0), (0.5, 1.5)]) +
                     raw_bytes(["onoise_spectrum"], [(2.0,), (3.0,)]))
    plots = decks.read_raw(path)
    assert len(plots) == 2
    assert np.allclose(plots[0]["v(d)"], [1.0, 1.5])
    assert np.allclose(plots[1]["onoise_spectrum"], [2.0, 3.0])


def test_cut_raw_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_bytes(["v(g)", "v(d)"], [(0.0, 1.0), (0.5, 1.5)])[:-5])
    with pytest.raises(decks.RunError, match="cut short"):
        decks.read_raw(path)


def test_empty_raw_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(decks.RunError):
        decks.read_raw(path)


def seeded_draw(folder, seed):
    deck = "* seeded draw\n.param a = agauss(0, 1, 1)\nR1 1 0 {a + 10}\nV1 1 0 1\n" \
           ".control\nop\nwrite draw.raw\n.endc\n.end\n"
    run = decks.execute(decks.Run(name="draw", deck=deck, folder=folder, outputs=("draw.raw",), seed=seed))
    assert f".option seed={seed}" in (folder / "deck.spice").read_text()
    return float(decks.read_raw(folder / "draw.raw")[0]["i(v1)"][0])


def test_a_seed_repeats_its_draw_and_another_seed_differs(tmp_path):
    first = seeded_draw(tmp_path / "a", 7)
    again = seeded_draw(tmp_path / "b", 7)
    other = seeded_draw(tmp_path / "c", 8)
    assert first == again
    assert first != other
