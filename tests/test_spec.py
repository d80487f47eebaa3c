import dataclasses
import math
import shutil
import tomllib
from pathlib import Path

import pytest
import yaml

from nameplate_sizer import spec

ROOT = Path(__file__).resolve().parents[1]
LOCK = ROOT / "signoff" / "adaptive_ota.limits.toml"
SPEC = ROOT / "blocks" / "adaptive_ota" / "spec.yaml"

# row: (min, max, margin, stretch)
EXPECTED = {
    "idd": (None, 3.0, 0.10, False),
    "idd_mc": (None, 3.0, 0.05, False),
    "idd_floor": (0.2, None, 0.5, False),
    "gain": (40.0, None, 0.05, False),
    "ugf": (1.0, None, 0.15, False),
    "phase_margin": (60.0, None, 0.05, False),
    "cm_phase_margin": (45.0, None, 0.10, False),
    "slew_rise": (4.0, None, 0.15, False),
    "slew_fall": (4.0, None, 0.15, False),
    "offset_sigma": (None, 2.5, 0.0, False),
    "offset_systematic": (-0.5, 0.5, 0.0, False),
    "startup": (None, 100.0, 0.5, False),
    "cmrr": (60.0, None, 0.0, True),
    "psrr": (50.0, None, 0.0, True),
    "noise": (None, 150.0, 0.0, True),
    "area": (None, 40000.0, 0.0, True),
}


@pytest.fixture()
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(LOCK, tmp_path / "signoff" / LOCK.name)
    (tmp_path / "blocks" / "adaptive_ota").mkdir(parents=True)
    shutil.copy(SPEC, tmp_path / "blocks" / "adaptive_ota" / "spec.yaml")
    return tmp_path


def spec_path(project):
    return project / "blocks" / "adaptive_ota" / "spec.yaml"


def lock_path(project):
    return project / "signoff" / LOCK.name


def edit_spec(project, change):
    path = spec_path(project)
    document = yaml.safe_load(path.read_text())
    change(document)
    path.write_text(yaml.safe_dump(document, sort_keys=False))
    return path


def edit_text(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def entry(document, row):
    return next(target for target in document["targets"] if target["row"] == row)


def refused(path, *fragments, name="spec.yaml"):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    message = str(caught.value)
    for fragment in (name,) + fragments:
        assert fragment in message, message
    return message


# spec.yaml edits
def set_field(row, field, value):
    return lambda document: entry(document, row).__setitem__(field, value)


def drop_field(row, field):
    return lambda document: entry(document, row).pop(field)


def set_top(key, value):
    return lambda document: document.__setitem__(key, value)


def drop_top(key):
    return lambda document: document.pop(key)


def add_target(target):
    return lambda document: document["targets"].append(target)


def drop_target(row):
    return lambda document: document["targets"].remove(entry(document, row))


def set_fields(row, **fields):
    return lambda document: entry(document, row).update(fields)


# The real files

def test_the_real_spec_loads_against_the_real_lock():
    loaded = spec.load(SPEC)
    lock = tomllib.loads(LOCK.read_text())
    binding = [row["name"] for row in lock["spec"] if not row.get("stretch", False)]
    assert [target.row for target in loaded.binding()] == binding
    assert list(loaded.targets) == [row["name"] for row in lock["spec"]]
    assert loaded.block == "adaptive_ota"
    assert loaded.limits_path == LOCK
    assert loaded.corners == ["tt", "ss", "ff", "sf", "fs"]
    assert loaded.temps == [-40, 27, 85]
    for row, (low, high, margin, stretch) in EXPECTED.items():
        target = loaded.targets[row]
        assert (target.min, target.max, target.margin, target.stretch) == (low, high, margin, stretch), row
    offset = loaded.targets["offset_sigma"]
    assert (offset.statistic, offset.samples, offset.figure, offset.unit) == ("sigma", 40, "dc.vos_mv", "mV")
    assert loaded.targets["idd"].statistic is None and loaded.targets["idd"].samples is None
    assert (loaded.targets["offset_systematic"].limit_min, loaded.targets["offset_systematic"].limit_max) == (-1.0, 1.0)


def test_the_spec_file_begins_with_a_comment_line():
    assert SPEC.read_text().splitlines()[0].startswith("# ")


def test_a_copy_loads_with_its_own_root_and_with_a_given_root(project):
    loaded = spec.load(spec_path(project))
    assert loaded.limits_path == lock_path(project)
    elsewhere = project / "elsewhere.yaml"
    shutil.copy(spec_path(project), elsewhere)
    assert spec.load(elsewhere, root=project).limits_path == lock_path(project)


def test_targets_are_frozen():
    target = spec.load(SPEC).targets["idd"]
    with pytest.raises(dataclasses.FrozenInstanceError):
        target.max = 4.0


# Refusals of spec.yaml

REFUSALS = [
    # a) shape
    ("targets_not_a_list", set_top("targets", "idd"), ("targets", "'idd'", "not a list")),
    ("target_not_a_mapping", add_target("gain"), ("targets[16]", "'gain'", "not a mapping")),
    # b) keys
    ("unknown_top_key", set_top("owner", "analog"), ("owner", "'analog'")),
    ("unknown_target_key", set_field("gain", "typical", 45), ("targets[gain].typical", "45")),
    ("missing_block", drop_top("block"), ("block", "missing")),
    ("missing_limits", drop_top("limits"), ("limits", "missing")),
    ("missing_targets", drop_top("targets"), ("targets", "missing")),
    # c) rows
    ("unknown_row", add_target({"row": "bandwidth", "min": 1.0, "unit": "MHz", "margin": 0.1}),
     ("targets[16].row", "'bandwidth'", "adaptive_ota.limits.toml")),
    ("row_given_twice", add_target({"row": "gain", "min": 45.0, "unit": "dB", "margin": 0.1}),
     ("targets[gain].row", "'gain'", "twice")),
    ("missing_row", add_target({"min": 45.0, "unit": "dB", "margin": 0.1}), ("targets[16].row", "missing")),
    # d) units
    ("missing_unit", drop_field("ugf", "unit"), ("targets[ugf].unit", "missing", "'MHz'")),
    ("wrong_unit", set_field("ugf", "unit", "kHz"), ("targets[ugf].unit", "'kHz'", "'MHz'")),
    # e) bounds against the lock
    ("max_past_lock", set_field("idd", "max", 3.0001), ("targets[idd].max", "3.0001", "3.0")),
    ("min_past_lock", set_field("gain", "min", 39.999), ("targets[gain].min", "39.999", "40.0")),
    ("two_sided_max_past_lock", set_field("offset_systematic", "max", 1.0001),
     ("targets[offset_systematic].max", "1.0001")),
    ("two_sided_min_past_lock", set_field("offset_systematic", "min", -1.0001),
     ("targets[offset_systematic].min", "-1.0001")),
    ("bounded_side_missing", lambda document: (entry(document, "gain").pop("min"),
                                               entry(document, "gain").__setitem__("max", 100.0)),
     ("targets[gain].min", "missing", "40.0")),
    ("two_sided_max_missing", drop_field("offset_systematic", "max"),
     ("targets[offset_systematic].max", "missing", "1.0")),
    ("min_above_max", set_field("offset_systematic", "min", 0.6), ("targets[offset_systematic].min", "0.6", "0.5")),
    ("margin_closes_the_window", set_fields("offset_systematic", min=0.4, margin=0.2),
     ("targets[offset_systematic].margin", "0.2")),
    ("stretch_without_bound", drop_field("cmrr", "min"), ("targets[cmrr].min", "targets[cmrr].max", "missing")),
    # f) a binding row left out
    ("binding_row_without_target", drop_target("gain"), ("targets", "'gain'", "no target")),
    # g) numbers
    ("missing_margin", drop_field("ugf", "margin"), ("targets[ugf].margin", "missing")),
    ("margin_of_one", set_field("ugf", "margin", 1.0), ("targets[ugf].margin", "1.0")),
    ("negative_margin", set_field("ugf", "margin", -0.01), ("targets[ugf].margin", "-0.01")),
    ("margin_as_text", set_field("ugf", "margin", "0.1"), ("targets[ugf].margin", "'0.1'")),
    ("min_as_bool", set_field("gain", "min", True), ("targets[gain].min", "True")),
    ("max_as_text", set_field("idd", "max", "3"), ("targets[idd].max", "'3'")),
    ("max_not_a_number", set_field("idd", "max", math.nan), ("targets[idd].max", "nan")),
    ("min_infinite", set_field("cmrr", "min", math.inf), ("targets[cmrr].min", "inf")),
    ("about_not_text", set_field("idd", "about", 3), ("targets[idd].about", "3")),
    # h) block and limits file
    ("other_block", set_top("block", "other_ota"), ("block", "'other_ota'", "'adaptive_ota'")),
    ("missing_limits_file", set_top("limits", "signoff/missing.limits.toml"),
     ("limits", "signoff/missing.limits.toml", "cannot be read")),
    ("limits_not_a_name", set_top("limits", 7), ("limits", "7")),
]


@pytest.mark.parametrize("change, fragments", [case[1:] for case in REFUSALS],
                         ids=[case[0] for case in REFUSALS])
def test_spec_refusals(project, change, fragments):
    refused(edit_spec(project, change), *fragments)


def test_yaml_that_does_not_parse_is_refused(project):
    path = spec_path(project)
    path.write_text("block: adaptive_ota\ntargets: [\n  - row: idd\n")
    refused(path, "does not parse", "line")


def test_top_level_that_is_not_a_mapping_is_refused(project):
    path = spec_path(project)
    path.write_text("- idd\n- gain\n")
    refused(path, "top level", "['idd', 'gain']")


def test_a_key_given_twice_is_refused(project):
    path = spec_path(project)
    edit_text(path, "    max: 3.0\n    unit: uA\n    margin: 0.10\n",
              "    max: 3.0\n    max: 3.5\n    unit: uA\n    margin: 0.10\n")
    refused(path, "'max'", "twice", "line 8")


def test_a_missing_spec_file_is_refused(project):
    refused(project / "blocks" / "adaptive_ota" / "nothing.yaml", "cannot be read", name="nothing.yaml")


def test_a_garbled_limits_file_is_refused(project):
    lock_path(project).write_text("[[spec]\nname = \n")
    refused(spec_path(project), "limits", "adaptive_ota.limits.toml", "does not parse")


def test_a_limits_file_with_another_name_is_refused(project):
    shutil.copy(lock_path(project), project / "signoff" / "lock.toml")
    path = edit_spec(project, set_top("limits", "signoff/lock.toml"))
    refused(path, "limits", "'signoff/lock.toml'")


def test_a_spec_outside_any_project_is_refused(tmp_path):
    path = tmp_path / "loose" / "spec.yaml"
    path.parent.mkdir()
    shutil.copy(SPEC, path)
    refused(path, "signoff", "root")


# Targets exactly at the lock

@pytest.mark.parametrize("change", [
    set_field("idd", "max", 3.0),
    set_field("gain", "min", 40.0),
    set_fields("offset_systematic", min=-1.0, max=1.0),
    set_fields("offset_systematic", min=0.5, max=0.5),
], ids=["max_row", "min_row", "two_sided_row", "two_sided_single_point"])
def test_a_target_exactly_at_the_lock_loads(project, change):
    spec.load(edit_spec(project, change))


# Refusals of the lock itself

LOCK_GARBLES = [
    ("binding_row_without_limit", 'figure = "ac.gain_db"\nmin = 40.0\n', 'figure = "ac.gain_db"\n',
     ("spec[gain].stretch", "no min or max")),
    ("stretch_row_with_limit", 'figure = "cmrr.cmrr_db"\n', 'figure = "cmrr.cmrr_db"\nmin = 60.0\n',
     ("spec[cmrr].stretch", "with a limit")),
    ("row_without_unit", 'unit = "MHz"\n', "", ("spec[ugf].unit", "None")),
    ("row_named_twice", 'name = "psrr"', 'name = "cmrr"', ("spec[cmrr].name", "twice")),
    ("temperatures_not_a_list", "at = {temp = [-40, 27, 85]}", 'at = {temp = "cold"}', ("spec[idd].at", "cold")),
    ("samples_as_text", "samples = 40", 'samples = "40"', ("spec[idd_mc].samples", "'40'")),
    ("corner_without_name", 'name = "tt"', 'label = "tt"', ("corner[0].name", "None")),
]


@pytest.mark.parametrize("old, new, fragments", [case[1:] for case in LOCK_GARBLES],
                         ids=[case[0] for case in LOCK_GARBLES])
def test_lock_refusals(project, old, new, fragments):
    edit_text(lock_path(project), old, new)
    refused(spec_path(project), *fragments, name="adaptive_ota.limits.toml")


def test_a_lock_without_rows_is_refused(project):
    path = lock_path(project)
    path.write_text(path.read_text().split("# Binding rows")[0])
    refused(spec_path(project), "spec", "no [[spec]] rows", name="adaptive_ota.limits.toml")


# Margins

def target(**fields):
    base = dict(row="row", figure="figure", unit="unit", min=None, max=None, margin=0.0,
                limit_min=None, limit_max=None, stretch=False)
    return spec.Target(**(base | fields))


def test_margins_of_a_max_row():
    idd = spec.load(SPEC).targets["idd"]
    assert idd.limit_margin(2.4) == pytest.approx(0.2)
    assert idd.limit_margin(3.0) == 0
    assert idd.limit_margin(3.3) == pytest.approx(-0.1)
    assert idd.target_margin(2.4) == pytest.approx(0.1)
    assert idd.target_margin(3.0 - 0.1 * 3.0) == 0
    assert idd.target_margin(3.0) == pytest.approx(-0.1)


def test_margins_of_a_min_row():
    gain = spec.load(SPEC).targets["gain"]
    assert gain.limit_margin(50.0) == pytest.approx(0.25)
    assert gain.limit_margin(40.0) == 0
    assert gain.limit_margin(38.0) == pytest.approx(-0.05)
    assert gain.target_margin(44.0) == pytest.approx(0.05)
    assert gain.target_margin(40.0 + 0.05 * 40.0) == 0
    assert gain.target_margin(40.0) == pytest.approx(-0.05)


def test_a_negative_min_is_tightened_toward_zero():
    row = target(min=-0.5, margin=0.2, limit_min=-1.0)
    assert row.target_margin(-0.4) == pytest.approx(0, abs=1e-12)
    assert row.target_margin(-0.3) == pytest.approx(0.2)
    assert row.limit_margin(-0.5) == pytest.approx(0.5)


def test_a_two_sided_row_gives_the_nearer_side():
    offset = spec.load(SPEC).targets["offset_systematic"]
    # near the max side, then near the min side
    assert offset.limit_margin(0.8) == pytest.approx(0.2)
    assert offset.limit_margin(-0.9) == pytest.approx(0.1)
    assert offset.target_margin(0.4) == pytest.approx(0.2)
    assert offset.target_margin(-0.45) == pytest.approx(0.1)
    assert offset.limit_margin(1.0) == 0 and offset.limit_margin(-1.0) == 0
    assert offset.target_margin(0.5) == 0 and offset.target_margin(-0.5) == 0
    assert offset.target_margin(0.6) == pytest.approx(-0.2)
    assert offset.target_margin(-0.7) == pytest.approx(-0.4)


def test_a_two_sided_row_with_a_margin_tightens_both_sides():
    row = target(min=1.0, max=3.0, margin=0.1, limit_min=1.0, limit_max=3.0)
    assert row.target_margin(2.6) == pytest.approx(0.1 / 3.0)
    assert row.target_margin(1.2) == pytest.approx(0.1)
    assert row.target_margin(1.1) == pytest.approx(0, abs=1e-12)


def test_a_stretch_row_has_a_target_margin_but_no_limit_margin():
    cmrr = spec.load(SPEC).targets["cmrr"]
    assert cmrr.target_margin(66.0) == pytest.approx(0.1)
    with pytest.raises(spec.SpecError, match="cmrr"):
        cmrr.limit_margin(66.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "3.0", True])
@pytest.mark.parametrize("method", ["limit_margin", "target_margin"])
def test_a_value_that_is_not_a_number_raises(value, method):
    idd = spec.load(SPEC).targets["idd"]
    with pytest.raises(spec.SpecError, match="idd"):
        getattr(idd, method)(value)


def test_a_zero_bound_raises():
    row = target(max=0.0, limit_max=0.0)
    for method in (row.limit_margin, row.target_margin):
        with pytest.raises(spec.SpecError, match="bound is 0"):
            method(-1.0)


def test_a_target_without_bounds_raises():
    with pytest.raises(spec.SpecError, match="no bound"):
        target().target_margin(1.0)
