"""A candidate adaptive_ota: its currents, ratios and device groups, read from YAML and checked."""

import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
import yaml

from . import kit

POLARITIES = ("nmos_pair", "pmos_pair")
# the threshold flavour that each device stands for in a sized design
FLAVOURS = {"nfet_01v8_lvt": "lvt", "pfet_01v8_lvt": "lvt", "nfet_01v8": "standard", "nfet_03v3_nvt": "native"}

# Groups on the pair's side of the rails (X) and on the loads' side (Y). In the NMOS-pair
# circuit the X devices are NMOS with their rail at vss and the Y devices PMOS at vdd; the
# PMOS-pair circuit is the mirror image.
X_GROUPS = ("pair", "tail", "replica", "feed_diode", "out_feed", "sub_feed_copy", "sub_diode",
            "sub_mirror", "sub_far_copy",
            # the tail's reference, the bleed's cascode and the common-mode sense's tail
            "tail_ref", "replica_cascode", "cm_tail")
Y_GROUPS = ("load", "out_load", "feed_copy", "sub_copy", "bleed_diode", "bleed", "cm_diode", "cm_copy",
            "sub_turn_diode", "sub_turn",
            "tail_feed", "out_source", "cm_ref_diode", "cm_ref_copy")
# The bias core and its start-up are the same circuit for either pair, and so are the followers'
# sinks, which hang on the core's NMOS diode or on an NMOS tail bank.
N_GROUPS = ("core_diode", "core_mirror", "startup_cap", "follower_sink")
P_GROUPS = ("core_load_diode", "core_load", "startup_sense", "startup_kick")
ANY_GROUPS = ("cm_sense",)
# the averaging followers of the common-mode sense are native devices, whose threshold near zero
# lets them follow an output anywhere between the rails
NATIVE_GROUPS = ("follower", "follower_ref")
RESISTOR_GROUPS = ("core_resistor", "cm_resistor")
REQUIRED = ("pair", "load", "out_load", "feed_copy", "feed_diode", "out_feed")
SUBTRACTOR = ("sub_feed_copy", "sub_diode", "sub_mirror")
# Each subtractor takes its copy of its own side's current from one of two places. With four gates
# on each load node a copy of the load (sub_copy) sources it. With three, the load node keeps only
# its diode and its two copies: the current is taken from the far feed node (sub_far_copy) and
# turned round by a diode and its mirror (sub_turn_diode, sub_turn) of the loads' type.
OWN_COPY = {4: ("sub_copy",), 3: ("sub_far_copy", "sub_turn_diode", "sub_turn")}
BLEED = ("bleed_diode", "bleed")
SENSE_CM = ("cm_sense", "cm_diode", "cm_copy")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """Equal unit devices of one kind: `fingers` fingers of width w and length l per device."""

    device: str
    w: float
    l: float
    fingers: int
    # each finger drawn as its own instance with its own drain, as in a schematic of single devices
    separate: bool = False

    @property
    def width(self):
        return self.w * self.fingers

    @property
    def area(self):
        return self.w * self.fingers * self.l

    @property
    def kind(self):
        return "n" if self.device.startswith("nfet") else "p"


@dataclass(frozen=True)
class Core:
    """Bias core law: Ip follows n UT / R, with R a series of kit resistors given by their shares."""

    resistors: tuple      # ((kind, share of the resistance at 27 C), ...)
    device: Group         # the core's pair device, whose slope factor n enters the law
    current_per_ip: float  # everything the core draws, as a multiple of Ip


@dataclass(frozen=True)
class IdealCm:
    """Bench-style common-mode feedback: gm from the output common mode into each output."""

    gm_us: float
    pole_hz: float


@dataclass(frozen=True)
class SenseCm:
    """Common-mode sense. Without followers: two sense pairs at Ip/8 each whose output-side drains
    meet in the cm diode. With them: native followers on cmsp and cmsn drive two resistors whose
    midpoint a single pair compares with a follower on vcm; its two drain currents are subtracted
    at the cm diode. Either way cm copies steer the correction into the two feed diodes."""

    tail_per_ip: float = 0.25        # the sense pair's tail current over Ip
    followers_per_ip: float = 0.0    # the three followers' current together over Ip


@dataclass(frozen=True)
class Resistor:
    """A kit resistor drawn as one body of width w and length l (um); ohm is its value at tt and
    27 C where a simulation measured it, and 0 where not."""

    kind: str
    w: float
    l: float
    ohm: float = 0.0


@dataclass(frozen=True)
class Design:
    name: str
    polarity: str
    vdd: float
    vcm: float
    load_pf: float
    ip_ua: float          # tail current at tt, 27 C and the nominal resistor
    beta: float           # bleed fraction, Ib = beta Ip / 2 from each pair drain
    b: float              # output mirror ratio
    f: float              # feed copy scale
    k: float              # subtractor copy scale
    a: float              # tail gain of the subtractors
    idz_ua: float
    startup_ua: float     # constant current into each output
    diffusion_um: float   # diffusion beyond the gate, for the drain junctions
    groups: dict
    load_gates: int = 4   # gates on each load node with subtractors, 4 or 3 (see OWN_COPY)
    resistors: dict = None
    core: Core = None
    cm: object = None
    about: str = ""

    @property
    def x_kind(self):
        return "n" if self.polarity == "nmos_pair" else "p"

    @property
    def has_subtractors(self):
        return "sub_diode" in self.groups

    @property
    def has_bleed(self):
        return bool(np.all(np.asarray(self.beta) > 0))

    @property
    def size(self):
        """1 for one design, the number of candidates for a batch made by `stack`."""
        return int(np.size(self.ip_ua))

    def group(self, name):
        return self.groups.get(name)


# Batches

NUMERIC = ("vdd", "vcm", "load_pf", "ip_ua", "beta", "b", "f", "k", "a", "idz_ua", "startup_ua", "diffusion_um",
           "load_gates")


def _structure(design):
    core = None if design.core is None else (tuple(kind for kind, _ in design.core.resistors), design.core.device)
    return (design.polarity, design.has_bleed, type(design.cm), design.cm if isinstance(design.cm, IdealCm) else None,
            core, tuple(sorted((name, group.device, group.separate) for name, group in design.groups.items())),
            tuple(sorted((name, resistor.kind) for name, resistor in (design.resistors or {}).items())))


def stack(designs, name="batch"):
    """One design whose numbers are arrays, one entry per candidate, for the predictor to work on all
    at once. The candidates must share their structure: polarity, groups and their devices, the
    common-mode loop, the core's resistor kinds and whether there is a bleed."""
    designs = list(designs)
    if not designs:
        raise DesignError("no designs to stack")
    first = designs[0]
    for other in designs[1:]:
        if _structure(other) != _structure(first):
            raise DesignError(f"{other.name} and {first.name} differ in structure, so they cannot share a batch")
    numbers = {key: np.array([getattr(d, key) for d in designs], dtype=float) for key in NUMERIC}
    groups = {key: Group(group.device, np.array([d.groups[key].w for d in designs], dtype=float),
                         np.array([d.groups[key].l for d in designs], dtype=float),
                         np.array([d.groups[key].fingers for d in designs]), group.separate)
              for key, group in first.groups.items()}
    core = first.core
    if core is not None:
        resistors = tuple((kind, np.array([d.core.resistors[i][1] for d in designs], dtype=float))
                          for i, (kind, _) in enumerate(core.resistors))
        core = Core(resistors, core.device, np.array([d.core.current_per_ip for d in designs], dtype=float))
    cm = first.cm
    if isinstance(cm, SenseCm):
        cm = SenseCm(*(np.array([getattr(d.cm, key) for d in designs], dtype=float)
                       for key in ("tail_per_ip", "followers_per_ip")))
    resistors = {key: Resistor(resistor.kind, *(np.array([getattr(d.resistors[key], field) for d in designs],
                                                         dtype=float) for field in ("w", "l", "ohm")))
                 for key, resistor in (first.resistors or {}).items()}
    return replace(first, name=name, groups=groups, core=core, cm=cm, resistors=resistors, **numbers)


# Reading

TOP_KEYS = {f.name for f in fields(Design)}
RESISTOR_KEYS = {"kind", "w", "l", "ohm"}
GROUP_KEYS = {f.name for f in fields(Group)}
CORE_KEYS = {"resistors", "device", "current_per_ip"}


def _number(where, key, value, positive=False, allow_zero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise DesignError(f"{where}: {key} = {value!r} must be {'positive' if not allow_zero else 'at least 0'}")
    return float(value)


def _keys(where, data, allowed):
    if not isinstance(data, dict):
        raise DesignError(f"{where}: expected a mapping, got {data!r}")
    unknown = sorted(set(data) - set(allowed))
    if unknown:
        raise DesignError(f"{where}: unknown key {unknown[0]!r}")


def _group(where, data):
    _keys(where, data, GROUP_KEYS)
    for key in ("device", "w", "l", "fingers"):
        if key not in data:
            raise DesignError(f"{where}: missing {key}")
    if data["device"] not in kit.DEVICES:
        raise DesignError(f"{where}: device {data['device']!r} is not one of {', '.join(kit.DEVICES)}")
    fingers = data["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DesignError(f"{where}: fingers = {fingers!r} is not a whole number of at least 1")
    group = Group(data["device"], _number(where, "w", data["w"], True, False),
                  _number(where, "l", data["l"], True, False), fingers, bool(data.get("separate", False)))
    try:
        kit.check_size(group.device, group.w, group.l)
    except kit.KitError as error:
        raise DesignError(f"{where}: {error}") from error
    return group


def from_dict(data, name="design"):
    _keys(name, data, TOP_KEYS)
    values = {"name": data.get("name", name), "about": data.get("about", "")}
    for key in ("polarity", "vdd", "vcm", "load_pf", "ip_ua", "beta", "b", "f", "k", "a", "idz_ua",
                "startup_ua", "diffusion_um"):
        if key not in data:
            raise DesignError(f"{name}: missing {key}")
    if data["polarity"] not in POLARITIES:
        raise DesignError(f"{name}: polarity {data['polarity']!r} is not one of {', '.join(POLARITIES)}")
    values["polarity"] = data["polarity"]
    for key in ("vdd", "vcm", "load_pf", "ip_ua", "b", "f", "diffusion_um"):
        values[key] = _number(name, key, data[key], True, False)
    for key in ("beta", "k", "a", "idz_ua", "startup_ua"):
        values[key] = _number(name, key, data[key], True, True)
    gates = data.get("load_gates", 4)
    if gates not in OWN_COPY or isinstance(gates, bool):
        raise DesignError(f"{name}: load_gates = {gates!r} must be one of {', '.join(map(str, OWN_COPY))}")
    values["load_gates"] = gates
    groups = data.get("groups")
    _keys(f"{name}: groups", groups, X_GROUPS + Y_GROUPS + N_GROUPS + P_GROUPS + ANY_GROUPS + NATIVE_GROUPS)
    values["groups"] = {key: _group(f"{name}: group {key}", value) for key, value in groups.items()}
    resistors = data.get("resistors") or {}
    _keys(f"{name}: resistors", resistors, RESISTOR_GROUPS)
    values["resistors"] = {}
    for key, value in resistors.items():
        where = f"{name}: resistor {key}"
        _keys(where, value, RESISTOR_KEYS)
        if value.get("kind") not in kit.RESISTORS:
            raise DesignError(f"{where}: kind {value.get('kind')!r} is not one of {', '.join(kit.RESISTORS)}")
        values["resistors"][key] = Resistor(value["kind"], _number(where, "w", value.get("w"), True, False),
                                            _number(where, "l", value.get("l"), True, False),
                                            _number(where, "ohm", value.get("ohm", 0.0), True))

    core = data.get("core")
    if core is not None:
        where = f"{name}: core"
        _keys(where, core, CORE_KEYS)
        resistors = core.get("resistors")
        if not isinstance(resistors, list) or not resistors:
            raise DesignError(f"{where}: resistors must be a list of [kind, share]")
        parts = []
        for part in resistors:
            if not isinstance(part, list) or len(part) != 2 or not isinstance(part[0], str):
                raise DesignError(f"{where}: resistor {part!r} is not [kind, share]")
            parts.append((part[0], _number(where, "share", part[1], True, False)))
        values["core"] = Core(tuple(parts), _group(f"{where} device", core.get("device")),
                              _number(where, "current_per_ip", core.get("current_per_ip"), True))
    cm = data.get("cm")
    if isinstance(cm, dict) and cm.get("kind") == "ideal":
        _keys(f"{name}: cm", cm, ("kind", "gm_us", "pole_hz"))
        values["cm"] = IdealCm(_number(name, "cm gm_us", cm.get("gm_us"), True, False),
                               _number(name, "cm pole_hz", cm.get("pole_hz"), True, False))
    elif isinstance(cm, dict) and cm.get("kind") == "sense":
        _keys(f"{name}: cm", cm, ("kind", "tail_per_ip", "followers_per_ip"))
        values["cm"] = SenseCm(*(_number(name, f"cm {key}", cm.get(key, default), True)
                                 for key, default in (("tail_per_ip", 0.25), ("followers_per_ip", 0.0))))
    else:
        raise DesignError(f"{name}: cm must be {{kind: ideal, gm_us, pole_hz}} or {{kind: sense}}, got {cm!r}")
    design = Design(**values)
    check(design)
    return design


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design at {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"{path}: not readable YAML ({error})") from error
    # a sized file of make size carries its design under one key
    if isinstance(data, dict) and "design" in data and "devices" in data:
        data = data["design"]
    return from_dict(data, name=path.stem)


# Checks

def _same_unit(design, output, reference):
    out, ref = design.group(output), design.group(reference)
    if out.device != ref.device or not math.isclose(out.l, ref.l, rel_tol=1e-9):
        raise DesignError(f"{design.name}: {output} and {reference} form a mirror, so they need the same "
                          f"device and L ({out.device} {out.l} um against {ref.device} {ref.l} um)")


def _ratio(design, output, reference, expected, what):
    _same_unit(design, output, reference)
    ratio = design.group(output).width / design.group(reference).width
    if not math.isclose(ratio, expected, rel_tol=1e-6):
        raise DesignError(f"{design.name}: {output} is {ratio:.4g} times {reference} in width, but {what} "
                          f"asks for {expected:.4g}")


def check(design):
    groups = design.groups
    for name in REQUIRED:
        if name not in groups:
            raise DesignError(f"{design.name}: missing group {name}")
    present = [name for name in SUBTRACTOR if name in groups]
    if present and len(present) != len(SUBTRACTOR):
        raise DesignError(f"{design.name}: the subtractors need every one of {', '.join(SUBTRACTOR)}")
    own = OWN_COPY[design.load_gates]
    other = [name for gates, names in OWN_COPY.items() if gates != design.load_gates for name in names]
    if present and any(name not in groups for name in own):
        raise DesignError(f"{design.name}: with {design.load_gates} gates on each load node the subtractors "
                          f"need {', '.join(own)}")
    stray = [name for name in other if name in groups]
    if stray:
        raise DesignError(f"{design.name}: {stray[0]} does not belong to {design.load_gates} gates on each "
                          f"load node")
    if not present and design.a:
        raise DesignError(f"{design.name}: a = {design.a} but the design has no subtractor groups")
    if present and (design.k <= 0 or design.a <= 0):
        raise DesignError(f"{design.name}: subtractors need k and a above zero")
    if design.has_bleed and any(name not in groups for name in BLEED):
        raise DesignError(f"{design.name}: beta = {design.beta} needs the groups {', '.join(BLEED)}")
    if not 0 <= design.beta < 1:
        raise DesignError(f"{design.name}: beta = {design.beta} must be at least 0 and below 1")
    if "replica" in groups and "tail" not in groups:
        raise DesignError(f"{design.name}: a replica needs the tail it copies")
    if isinstance(design.cm, SenseCm) and any(name not in groups for name in SENSE_CM):
        raise DesignError(f"{design.name}: the sensed common-mode loop needs {', '.join(SENSE_CM)}")
    if not 0 < design.vcm < design.vdd:
        raise DesignError(f"{design.name}: vcm = {design.vcm} V is outside the supply")

    x_kind = design.x_kind
    pair = groups["pair"]
    if pair.device not in ("nfet_01v8_lvt", "pfet_01v8_lvt") or pair.kind != x_kind:
        raise DesignError(f"{design.name}: the {design.polarity} needs an LVT pair of its own type, "
                          f"not {pair.device}")
    for name, group in groups.items():
        if name in X_GROUPS and group.kind != x_kind:
            raise DesignError(f"{design.name}: {name} must be of the pair's type ({x_kind}fet), not {group.device}")
        if name in Y_GROUPS and group.kind == x_kind:
            raise DesignError(f"{design.name}: {name} must be of the loads' type, not {group.device}")
        if name in NATIVE_GROUPS and group.device != "nfet_03v3_nvt":
            raise DesignError(f"{design.name}: {name} must be the native nfet_03v3_nvt, not {group.device}")
        for fixed, kind in ((N_GROUPS, "n"), (P_GROUPS, "p")):
            if name in fixed and group.kind != kind:
                raise DesignError(f"{design.name}: {name} must be {kind}fet with either pair, not {group.device}")

    _ratio(design, "out_load", "load", design.b, "b")
    _ratio(design, "feed_copy", "load", design.f, "f")
    _ratio(design, "out_feed", "feed_diode", design.b / design.f, "b / f")
    if present and design.load_gates == 4:
        _ratio(design, "sub_copy", "load", design.k, "k")
    if present and design.load_gates == 3:
        _ratio(design, "sub_far_copy", "feed_diode", design.k / design.f, "k / f")
        _ratio(design, "sub_turn", "sub_turn_diode", 1.0, "a turn of ratio 1")
    if present:
        _ratio(design, "sub_feed_copy", "feed_diode", design.k / design.f, "k / f")
        _ratio(design, "sub_mirror", "sub_diode", design.a / design.k, "a / k")
    if "replica" in groups:
        bleed_ratio = groups["bleed_diode"].width / groups["bleed"].width
        _ratio(design, "replica", "tail", design.beta / 2 * bleed_ratio, "beta / 2 times the bleed mirror")
    if design.has_bleed:
        _same_unit(design, "bleed", "bleed_diode")
