"""A block's design targets from spec.yaml, each checked against its row of the signoff lock."""

import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

TOP_KEYS = ("block", "limits", "targets")
TARGET_KEYS = ("row", "min", "max", "unit", "margin", "about")
LIMITS_SUFFIX = ".limits.toml"


class SpecError(ValueError):
    pass


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def number(value):
    return None if value is None else float(value)


def shown(value, width=60):
    text = repr(value)
    return text if len(text) <= width else text[:width - 3] + "..."


@dataclass(frozen=True)
class Target:
    row: str
    figure: str
    unit: str
    min: float | None
    max: float | None
    margin: float
    limit_min: float | None
    limit_max: float | None
    stretch: bool
    statistic: str | None = None
    samples: int | None = None
    about: str | None = None

    def limit_margin(self, value):
        """Signed distance of value to the locked limit, as a fraction of the limit, positive when met."""
        if self.limit_min is None and self.limit_max is None:
            raise SpecError(f"{self.row}: stretch row, the lock sets no limit to hold {shown(value)} against")
        return self.distance(value, self.limit_min, self.limit_max, 0.0)

    def target_margin(self, value):
        """Signed distance of value to the target bound less its margin, as a fraction of the bound."""
        return self.distance(value, self.min, self.max, self.margin)

    def distance(self, value, low, high, tighten):
        if not is_number(value):
            raise SpecError(f"{self.row}: prediction {shown(value)} is not a finite number")
        return float(self._nearest_side(value, low, high, tighten))

    def margins(self, values, limit=False):
        """Array form of target_margin, or of limit_margin with limit; an entry that is not a
        finite number gets minus infinity."""
        values = np.asarray(values, dtype=float)
        if limit:
            if self.limit_min is None and self.limit_max is None:
                raise SpecError(f"{self.row}: stretch row, the lock sets no limit")
            bounds = (self.limit_min, self.limit_max, 0.0)
        else:
            bounds = (self.min, self.max, self.margin)
        finite = np.isfinite(values)
        result = self._nearest_side(np.where(finite, values, 0.0), *bounds)
        return np.where(finite, result, -np.inf)

    def _nearest_side(self, value, low, high, tighten):
        sides = []
        if high is not None:
            sides.append((high - tighten * abs(high) - value) / self.scale(high))
        if low is not None:
            sides.append((value - (low + tighten * abs(low))) / self.scale(low))
        if not sides:
            raise SpecError(f"{self.row}: no bound to hold {shown(value)} against")
        return np.minimum.reduce(sides) if len(sides) > 1 else sides[0]

    def scale(self, bound):
        if bound == 0:
            raise SpecError(f"{self.row}: bound is 0, so a margin relative to it is undefined")
        return abs(bound)


@dataclass
class Spec:
    block: str
    path: Path
    limits_path: Path
    corners: list
    temps: list
    targets: dict

    def binding(self):
        return [target for target in self.targets.values() if not target.stretch]


def find_root(path):
    for parent in path.resolve().parents:
        if (parent / "signoff").is_dir():
            return parent
    raise SpecError(f"{path}: no parent folder holds a signoff folder, so the project root is unknown")


def refuse_duplicate_keys(node, where):
    # safe_load keeps the last of two equal keys without a word, so a doubled max: would pass unseen
    if isinstance(node, yaml.MappingNode):
        seen = set()
        for key, value in node.value:
            if isinstance(key, yaml.ScalarNode):
                if key.value in seen:
                    raise SpecError(f"{where}: key {key.value!r} is given twice in one mapping "
                                    f"(line {key.start_mark.line + 1})")
                seen.add(key.value)
            refuse_duplicate_keys(value, where)
    elif isinstance(node, yaml.SequenceNode):
        for item in node.value:
            refuse_duplicate_keys(item, where)


def read_yaml(path):
    where = str(path)
    try:
        text = path.read_text()
    except (OSError, ValueError) as error:
        raise SpecError(f"{where}: cannot be read ({error})") from None

    try:
        refuse_duplicate_keys(yaml.compose(text, Loader=yaml.SafeLoader), where)
        document = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise SpecError(f"{where}: YAML does not parse: {error}") from None

    if not isinstance(document, dict):
        raise SpecError(f"{where}: top level = {shown(document)} is not a mapping")
    for key, value in document.items():
        if key not in TOP_KEYS:
            raise SpecError(f"{where}: unknown key {key!r} = {shown(value)} (allowed: {', '.join(TOP_KEYS)})")
    for key in TOP_KEYS:
        if key not in document:
            raise SpecError(f"{where}: {key} is missing")
    for key in ("block", "limits"):
        if not isinstance(document[key], str) or not document[key]:
            raise SpecError(f"{where}: {key} = {shown(document[key])} is not a name")
    targets = document["targets"]
    if not isinstance(targets, list):
        raise SpecError(f"{where}: targets = {shown(targets)} is not a list")
    for index, entry in enumerate(targets):
        if not isinstance(entry, dict):
            raise SpecError(f"{where}: targets[{index}] = {shown(entry)} is not a mapping")
    return document


def read_lock(limits_path, where, limits):
    name = limits_path.name
    try:
        lock = tomllib.loads(limits_path.read_text())
    except OSError as error:
        raise SpecError(f"{where}: limits = {limits!r}: {limits_path} cannot be read "
                        f"({error.strerror or error})") from None
    except ValueError as error:
        raise SpecError(f"{where}: limits = {limits!r}: {name} does not parse ({error})") from None

    # corners
    corners = lock.get("corner", [])
    if not isinstance(corners, list):
        raise SpecError(f"{name}: corner = {shown(corners)} is not a list of tables")
    names = []
    for index, corner in enumerate(corners):
        label = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(label, str):
            raise SpecError(f"{name}: corner[{index}].name = {shown(label)} is not a name")
        names.append(label)

    # rows
    specs = lock.get("spec", [])
    if not isinstance(specs, list) or not specs:
        raise SpecError(f"{name}: spec = {shown(specs)} holds no [[spec]] rows")
    rows = {}
    for index, row in enumerate(specs):
        label = row.get("name") if isinstance(row, dict) else None
        if not isinstance(label, str):
            raise SpecError(f"{name}: spec[{index}].name = {shown(label)} is not a name")
        if label in rows:
            raise SpecError(f"{name}: spec[{label}].name = {label!r} is given twice")
        for field in ("figure", "unit"):
            if not isinstance(row.get(field), str):
                raise SpecError(f"{name}: spec[{label}].{field} = {shown(row.get(field))} is not a name")
        for field in ("min", "max"):
            if field in row and not is_number(row[field]):
                raise SpecError(f"{name}: spec[{label}].{field} = {shown(row[field])} is not a number")
        stretch = row.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SpecError(f"{name}: spec[{label}].stretch = {shown(stretch)} is not true or false")
        bounded = "min" in row or "max" in row
        if stretch == bounded:
            state = "a stretch row with a limit" if stretch else "a binding row with no min or max"
            raise SpecError(f"{name}: spec[{label}].stretch = {stretch!r}: {state}")
        temps = row.get("at", {}).get("temp", []) if isinstance(row.get("at", {}), dict) else None
        if not isinstance(temps, list) or not all(is_number(temp) for temp in temps):
            raise SpecError(f"{name}: spec[{label}].at = {shown(row.get('at'))} has no list of temperatures")
        if "samples" in row and (not isinstance(row["samples"], int) or isinstance(row["samples"], bool)):
            raise SpecError(f"{name}: spec[{label}].samples = {shown(row['samples'])} is not a count")
        if "statistic" in row and not isinstance(row["statistic"], str):
            raise SpecError(f"{name}: spec[{label}].statistic = {shown(row['statistic'])} is not a name")
        rows[label] = row
    return names, rows


def check_bounds(entry, row, key, where, lock_name):
    low, high = entry.get("min"), entry.get("max")
    for side, locked, looser in (("max", row.get("max"), lambda target, limit: target > limit),
                                 ("min", row.get("min"), lambda target, limit: target < limit)):
        if locked is None:
            continue
        if entry.get(side) is None:
            raise SpecError(f"{where}: {key}.{side} is missing, so the target is looser than "
                            f"the locked {side} {locked!r} in {lock_name}")
        if looser(entry[side], locked):
            raise SpecError(f"{where}: {key}.{side} = {entry[side]!r} is looser than "
                            f"the locked {side} {locked!r} in {lock_name}")
    if low is None and high is None:
        raise SpecError(f"{where}: {key}.min and {key}.max are both missing")
    if low is not None and high is not None:
        if low > high:
            raise SpecError(f"{where}: {key}.min = {low!r} is above its max {high!r}")
        margin = entry["margin"]
        if low + margin * abs(low) > high - margin * abs(high):
            raise SpecError(f"{where}: {key}.margin = {margin!r} leaves no room between "
                            f"min {low!r} and max {high!r}")


def check_target(entry, row, key, where, lock_name):
    for field, value in entry.items():
        if field not in TARGET_KEYS:
            raise SpecError(f"{where}: {key}.{field} = {shown(value)} is not a target key "
                            f"(allowed: {', '.join(TARGET_KEYS)})")

    # unit
    if "unit" not in entry:
        raise SpecError(f"{where}: {key}.unit is missing ({lock_name} gives {row['unit']!r})")
    if entry["unit"] != row["unit"]:
        raise SpecError(f"{where}: {key}.unit = {shown(entry['unit'])} differs from "
                        f"{row['unit']!r} in {lock_name}")

    # numbers
    for field in ("min", "max", "margin"):
        if field in entry and not is_number(entry[field]):
            raise SpecError(f"{where}: {key}.{field} = {shown(entry[field])} is not a number")
    if "margin" not in entry:
        raise SpecError(f"{where}: {key}.margin is missing")
    if not 0 <= entry["margin"] < 1:
        raise SpecError(f"{where}: {key}.margin = {entry['margin']!r} is outside [0, 1)")
    if "about" in entry and not isinstance(entry["about"], str):
        raise SpecError(f"{where}: {key}.about = {shown(entry['about'])} is not text")

    check_bounds(entry, row, key, where, lock_name)


def load(path, root=None):
    """Read spec.yaml and its lock, and refuse any target that does not hold the lock's row."""
    path = Path(path)
    where = str(path)
    document = read_yaml(path)
    root = find_root(path) if root is None else Path(root)
    limits_path = root / document["limits"]
    corners, rows = read_lock(limits_path, where, document["limits"])
    lock_name = limits_path.name

    # block and lock names
    if not lock_name.endswith(LIMITS_SUFFIX):
        raise SpecError(f"{where}: limits = {document['limits']!r} is not named <block>{LIMITS_SUFFIX}")
    block = lock_name[:-len(LIMITS_SUFFIX)]
    if document["block"] != block:
        raise SpecError(f"{where}: block = {document['block']!r} differs from {block!r} of {lock_name}")

    # targets
    given = {}
    for index, entry in enumerate(document["targets"]):
        label = entry.get("row")
        if "row" not in entry:
            raise SpecError(f"{where}: targets[{index}].row is missing")
        if not isinstance(label, str) or label not in rows:
            raise SpecError(f"{where}: targets[{index}].row = {shown(label)} is not a row of {lock_name}")
        key = f"targets[{label}]"
        if label in given:
            raise SpecError(f"{where}: {key}.row = {label!r} is given twice")
        check_target(entry, rows[label], key, where, lock_name)
        given[label] = entry

    missing = [label for label, row in rows.items() if not row.get("stretch", False) and label not in given]
    if missing:
        raise SpecError(f"{where}: targets has no target for binding row {missing[0]!r} of {lock_name}"
                        + (f" (nor for {', '.join(missing[1:])})" if missing[1:] else ""))

    # in lock order
    targets = {}
    for label, row in rows.items():
        if label not in given:
            continue
        entry = given[label]
        targets[label] = Target(
            row=label, figure=row["figure"], unit=row["unit"],
            min=number(entry.get("min")), max=number(entry.get("max")), margin=float(entry["margin"]),
            limit_min=number(row.get("min")), limit_max=number(row.get("max")),
            stretch=row.get("stretch", False), statistic=row.get("statistic"),
            samples=row.get("samples"), about=entry.get("about"))
    temps = sorted({temp for row in rows.values() for temp in row.get("at", {}).get("temp", [])})
    return Spec(block=document["block"], path=path, limits_path=limits_path,
                corners=corners, temps=temps, targets=targets)
