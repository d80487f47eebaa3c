"""The adaptive_ota subcircuit, rendered from a design's groups through templates/adaptive_ota.spice.j2."""

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import design as designs
from . import decks, tables

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "cmsp", "cmsn")
TEMPLATE = "adaptive_ota.spice.j2"
COMMAND = "nameplate-sizer netlist blocks/adaptive_ota/sized.yaml (make netlist)"


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    group: str
    nodes: tuple
    model: str
    parameters: str


# every group and resistor that a drawn block has beyond the searched ones
DRAWN = ("core_diode", "core_mirror", "core_load_diode", "core_load", "tail_feed", "tail_ref", "startup_sense",
         "startup_kick", "startup_cap", "out_source", "replica_cascode", "follower", "follower_ref",
         "follower_sink", "cm_sense", "cm_tail", "cm_diode", "cm_copy", "cm_ref_diode", "cm_ref_copy")
DRAWN_RESISTORS = ("core_resistor", "cm_resistor")

# Connections in the NMOS-pair frame: "low" is the pair's own rail and "high" the loads'. Each entry
# is (group, instance suffix, drain, gate, source). Bodies follow the rail of each device's type.
SECTIONS = (
    ("bias core", (
        ("core_diode", "", "nc", "nc", "low"),
        ("core_mirror", "", "pb", "nc", "rs"),
        ("core_load_diode", "", "pb", "pb", "high"),
        ("core_load", "", "nc", "pb", "high"),
        ("tail_feed", "", "nb", "pb", "high"),
        ("tail_ref", "", "nb", "nb", "low"),
    )),
    ("start-up and the constant currents into the outputs", (
        ("startup_sense", "", "sx", "pb", "high"),
        ("startup_kick", "", "nc", "sx", "high"),
        ("startup_cap", "", "low", "sx", "low"),
        ("out_source", "1", "outp", "pb", "high"),
        ("out_source", "2", "outn", "pb", "high"),
    )),
    ("input pair and tail", (
        ("pair", "1", "d1", "inp", "tail"),
        ("pair", "2", "d2", "inn", "tail"),
        ("tail", "", "tail", "nb", "low"),
    )),
    ("bleed from a replica of the tail", (
        ("replica", "", "rc", "nb", "low"),
        ("replica_cascode", "", "bd", "vcm", "rc"),
        ("bleed_diode", "", "bd", "bd", "high"),
        ("bleed", "1", "d1", "bd", "high"),
        ("bleed", "2", "d2", "bd", "high"),
    )),
    ("loads, outputs and feed mirrors", (
        ("load", "1", "d1", "d1", "high"),
        ("load", "2", "d2", "d2", "high"),
        ("out_load", "1", "outp", "d1", "high"),
        ("out_load", "2", "outn", "d2", "high"),
        ("feed_copy", "1", "fd1", "d1", "high"),
        ("feed_copy", "2", "fd2", "d2", "high"),
        ("feed_diode", "1", "fd1", "fd1", "low"),
        ("feed_diode", "2", "fd2", "fd2", "low"),
        ("out_feed", "1", "outn", "fd1", "low"),
        ("out_feed", "2", "outp", "fd2", "low"),
    )),
    ("subtractors", (
        ("sub_copy", "1", "s1", "d1", "high"),
        ("sub_copy", "2", "s2", "d2", "high"),
        ("sub_far_copy", "1", "t1", "fd1", "low"),
        ("sub_far_copy", "2", "t2", "fd2", "low"),
        ("sub_turn_diode", "1", "t1", "t1", "high"),
        ("sub_turn_diode", "2", "t2", "t2", "high"),
        ("sub_turn", "1", "s1", "t1", "high"),
        ("sub_turn", "2", "s2", "t2", "high"),
        ("sub_feed_copy", "1", "s1", "fd2", "low"),
        ("sub_feed_copy", "2", "s2", "fd1", "low"),
        ("sub_diode", "1", "s1", "s1", "low"),
        ("sub_diode", "2", "s2", "s2", "low"),
        ("sub_mirror", "1", "tail", "s1", "low"),
        ("sub_mirror", "2", "tail", "s2", "low"),
    )),
    ("common-mode sense and feedback", (
        ("follower", "1", "high", "cmsp", "fp"),
        ("follower", "2", "high", "cmsn", "fn"),
        ("follower_ref", "", "high", "vcm", "fr"),
        ("follower_sink", "1", "fp", "nb", "low"),
        ("follower_sink", "2", "fn", "nb", "low"),
        ("follower_sink", "3", "fr", "nb", "low"),
        ("cm_sense", "1", "cmd", "mid", "cmt"),
        ("cm_sense", "2", "cmr", "fr", "cmt"),
        ("cm_tail", "", "cmt", "nb", "low"),
        ("cm_diode", "", "cmd", "cmd", "high"),
        ("cm_ref_diode", "", "cmr", "cmr", "high"),
        ("cm_ref_copy", "", "cmd", "cmr", "high"),
        ("cm_copy", "1", "fd1", "cmd", "high"),
        ("cm_copy", "2", "fd2", "cmd", "high"),
    )),
)
# With a PMOS pair the bias core, its start-up and the follower sense stay as they are, with the
# core's NMOS diode feeding the PMOS tail bank and sinking the constant currents and the followers'
# currents; the sense pair turns to LVT PMOS on the PMOS tail bank, with NMOS mirrors below it.
PMOS_PAIR_PARTS = {
    ("core_diode", ""): ("nc", "nc", "vss"),
    ("core_mirror", ""): ("pb", "nc", "rs"),
    ("core_load_diode", ""): ("pb", "pb", "vdd"),
    ("core_load", ""): ("nc", "pb", "vdd"),
    ("tail_feed", ""): ("nb", "nc", "vss"),
    ("startup_sense", ""): ("sx", "pb", "vdd"),
    ("startup_kick", ""): ("nc", "sx", "vdd"),
    ("startup_cap", ""): ("vss", "sx", "vss"),
    ("out_source", "1"): ("outp", "nc", "vss"),
    ("out_source", "2"): ("outn", "nc", "vss"),
    ("follower", "1"): ("vdd", "cmsp", "fp"),
    ("follower", "2"): ("vdd", "cmsn", "fn"),
    ("follower_ref", ""): ("vdd", "vcm", "fr"),
    ("follower_sink", "1"): ("fp", "nc", "vss"),
    ("follower_sink", "2"): ("fn", "nc", "vss"),
    ("follower_sink", "3"): ("fr", "nc", "vss"),
}
# devices whose body is their own source: the pair's n-well on the tail, and with a PMOS pair the
# replica's cascode and the sense pair, each in a well of its own
OWN_WELL = {"pmos_pair": ("pair", "replica_cascode", "cm_sense")}
RESISTORS = (
    ("bias core", ("core_resistor", "", "rs", "vss")),
    ("common-mode sense and feedback", ("cm_resistor", "1", "fp", "mid")),
    ("common-mode sense and feedback", ("cm_resistor", "2", "mid", "fn")),
)
RESISTOR_MODELS = {"xhrpoly": "sky130_fd_pr__res_xhigh_po", "high_po": "sky130_fd_pr__res_high_po"}
SMALLEST_FINGER = 0.42


def _rails(polarity):
    return {"low": "vss", "high": "vdd"} if polarity == "nmos_pair" else {"low": "vdd", "high": "vss"}


def _diffusion(w, fingers, beyond):
    """Drain and source areas and perimeters of a multi-finger device, the outer diffusions on the source."""
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return (f"ad={drains * w * beyond:.4g} as={sources * w * beyond:.4g} "
            f"pd={2 * drains * (w + beyond):.4g} ps={2 * sources * (w + beyond):.4g}")


def _length(value):
    return f"{round(value, 3):g}"


def _total_width(group):
    total = group.w * group.fingers
    # ngspice in hsa mode divides W by nf to just under 0.42 um for some finger counts (4.2 um in
    # 10 fingers) and then finds no model bin; 0.1 nm more on the whole device keeps it inside
    if group.fingers > 1 and group.w <= SMALLEST_FINGER:
        return f"{total + 1e-4:.6g}"
    return f"{total:.4g}"


def instances(design):
    """Every device of a checked design, section by section, in the frame of its polarity."""
    rails = _rails(design.polarity)
    groups = design.groups
    used = set()
    sections = []

    def node(name):
        return rails.get(name, name)

    for title, rows in SECTIONS:
        entries = []
        for group_name, suffix, drain, gate, source in rows:
            group = groups.get(group_name)
            if group is None:
                continue
            used.add(group_name)
            if design.polarity == "pmos_pair" and (group_name, suffix) in PMOS_PAIR_PARTS:
                drain, gate, source = PMOS_PAIR_PARTS[(group_name, suffix)]
            drain, gate, source = node(drain), node(gate), node(source)
            if group.device == "nfet_03v3_nvt":
                body = "vss"
            elif group_name in OWN_WELL.get(design.polarity, ()):
                body = source
            else:
                body = "vss" if group.kind == "n" else "vdd"
            parameters = (f"W={_total_width(group)} L={_length(group.l)} nf={group.fingers} "
                          + _diffusion(group.w, group.fingers, design.diffusion_um))
            entries.append(Instance(f"XM{group_name}{suffix}", group_name, (drain, gate, source, body),
                                    f"sky130_fd_pr__{group.device}", parameters))
        for resistor_title, (name, suffix, first, second) in RESISTORS:
            if resistor_title != title:
                continue
            resistor = (design.resistors or {}).get(name)
            if resistor is None:
                continue
            used.add(name)
            entries.append(Instance(f"XR{name}{suffix}", name, (node(first), node(second), "vss"),
                                    RESISTOR_MODELS[resistor.kind], f"w={resistor.w:g} l={_length(resistor.l)}"))
        if entries:
            sections.append((title, entries))
    missing = sorted(set(groups) - used)
    if missing:
        raise NetlistError(f"{design.name}: group {missing[0]} has no place in the netlist")
    nodes = {n for _, entries in sections for instance in entries for n in instance.nodes}
    for port in PORTS:
        if port not in nodes:
            raise NetlistError(f"{design.name}: port {port} is not connected")
    return sections


def check_complete(design):
    """The groups and resistors that a drawn block needs beyond what the search sizes."""
    missing = [name for name in DRAWN if name not in design.groups]
    missing += [name for name in DRAWN_RESISTORS if name not in (design.resistors or {})]
    if missing:
        raise NetlistError(f"{design.name}: the design lacks {', '.join(missing)}; run `make size`, which adds "
                           f"the bias core, start-up and common-mode sense")


def render(design, source="blocks/adaptive_ota/sized.yaml"):
    check_complete(design)
    return decks.render(TEMPLATE, name="adaptive_ota", ports=" ".join(PORTS), sections=instances(design),
                        polarity=design.polarity, command=COMMAND, source=source)


def load_sized(path):
    """The design held in a sized.yaml."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no sized design at {path} (run `make size sized`)")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise NetlistError(f"{path}: not readable YAML ({error})") from error
    if not isinstance(data, dict) or "design" not in data:
        raise NetlistError(f"{path}: no design section")
    for name, entry in (data.get("devices") or {}).items():
        device, flavour = entry.get("device"), entry.get("flavour")
        if device not in tables.DEVICES or designs.FLAVOURS.get(device) != flavour:
            raise NetlistError(f"{path}: group {name} names the {flavour} flavour of {device}, which the tables "
                               f"do not hold")
    return designs.from_dict(data["design"], name=path.stem)


def write(sized_path, out_path):
    design = load_sized(sized_path)
    text = render(design, source=str(sized_path))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return text
