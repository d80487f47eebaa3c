"""The parts of adaptive_ota that the search does not size: the bias core with its start-up, the
constant currents into the outputs, the bleed's cascode and the common-mode sense.

Their currents follow the tail's finger count, so the search carries them as fractions of Ip
(`fractions`); `complete` then draws them for the chosen design and sets the core resistor and the
common-mode reference ratio from two operating points of the rendered netlist at tt and 27 C.
"""

import math
import re
from pathlib import Path

import numpy as np

from . import decks, kit, netlist
from . import design as designs
from .netlist import DRAWN, DRAWN_RESISTORS

POLARITIES = ("nmos_pair", "pmos_pair")

# Bias core: a beta multiplier whose diode and mirror (K times its width) are standard-threshold
# NMOS, with an LVT PMOS mirror on top. A copy of the PMOS mirror feeds the tail's reference diode,
# so the big tail bank hangs on its own node and the core's nodes stay small and start quickly.
CORE_UNIT = {"device": "nfet_01v8", "w": 1.0, "l": 4.0}
CORE_FINGERS = 2
CORE_K = 4
CORE_LOAD_UNIT = {"device": "pfet_01v8_lvt", "w": 1.0, "l": 8.0}
CORE_LOAD_FINGERS = 4
TAIL_FEED_FINGERS = 2
TAIL_REF_FINGERS = 2
# Start-up: a copy of the core's PMOS current charges sx, which turns the kicker off; before that
# the kicker drives the core's diode from vdd. Once the core runs, sx sits at vdd and nothing flows.
STARTUP_KICK = {"device": "pfet_01v8_lvt", "w": 0.42, "l": 4.0, "fingers": 1}
STARTUP_CAP = {"device": "nfet_01v8", "w": 2.0, "l": 2.0, "fingers": 2}
# Common-mode sense: three native followers (cmsp, cmsn, vcm), two resistors that average the first
# two, and one LVT pair comparing that average with the vcm follower. With a PMOS pair the sense pair
# is LVT PMOS on the PMOS tail bank, its mirrors are NMOS, and the followers' sinks and the constant
# currents into the outputs are copies of the core's NMOS diode, because the tail bank is PMOS there.
FOLLOWER = {"device": "nfet_03v3_nvt", "w": 1.0, "l": 0.9, "fingers": 6}
CM_SENSE = {"nmos_pair": {"device": "nfet_01v8_lvt", "w": 4.0, "l": 1.0, "fingers": 4},
            "pmos_pair": {"device": "pfet_01v8_lvt", "w": 4.0, "l": 1.0, "fingers": 4}}
CM_MIRROR_UNIT = {"nmos_pair": {"device": "pfet_01v8_lvt", "w": 1.0, "l": 2.0},
                  "pmos_pair": {"device": "nfet_01v8", "w": 1.0, "l": 2.0}}
CM_REF_MOST = 8            # fingers of the reference diode at most, which sets how finely r is chosen
CM_COPY_MOST = 6
RESISTOR = {"kind": "xhrpoly", "w": 0.35}
# The drawn core's resistor is p+ poly (325 ohm/sq, +0.51e-3 /K) rather than xhrpoly (-2.47e-3 /K),
# so Ip follows UT over a nearly flat R and the pair's gm hardly moves with temperature: the UGF at
# -40 C is no longer bought with supply current at 85 C. ngspice applies this card's law as written.
CORE_RESISTOR = {"kind": "high_po", "w": 0.35}
# The search still predicts the core under the xhrpoly law, which gives less current at -40 C and
# more at 85 C than the drawn core: harder on the UGF cold and the supply current hot, kinder to
# the slew hot. Searched under the p+ poly law, the sizing moved to designs whose slew the
# confirmation measured far below its prediction (the slew model's miss), so the search keeps the
# xhrpoly law and the drawn design is predicted and confirmed with its own core.
SEARCH_CORE = "xhrpoly"
# each follower carries at least twice the averaging current at a full 0.3 V swing of each output
FOLLOWER_HEADROOM = 2.0
SWING = 0.3
CALIBRATION_PASSES = 5
CURRENT_TOLERANCE = 0.01


class PartsError(ValueError):
    pass


def fractions(tail_n, ip_ua, startup_ua, polarity="nmos_pair"):
    """Currents of the drawn parts as fractions of Ip, for arrays of candidates: the core's
    branches with the tail's reference, the common-mode sense tail and its followers, the
    start-up source fingers and the start-up current that they give (uA)."""
    tail_n = np.asarray(tail_n, dtype=float)
    reference = TAIL_REF_FINGERS / tail_n
    core_branch = reference * CORE_LOAD_FINGERS / TAIL_FEED_FINGERS
    cm_tail = np.maximum(1, np.rint(tail_n / 4))
    if polarity == "nmos_pair":
        # sources are fingers of the core's PMOS mirror, followers' sinks fingers of the tail bank
        unit = core_branch / CORE_LOAD_FINGERS
        followers = np.maximum(1, np.rint(tail_n / 8))
        follower_unit = 1 / tail_n
    else:
        # both are fingers of the core's NMOS diode, aimed at the same Ip / 8 for each follower
        unit = core_branch / CORE_FINGERS
        followers = np.maximum(1, np.rint(1 / 8 / unit))
        follower_unit = unit
    sources = np.maximum(1, np.rint(np.asarray(startup_ua) / (unit * np.asarray(ip_ua))))
    return {"core_per_ip": 2 * core_branch + reference, "tail_per_ip": cm_tail / tail_n,
            "followers_per_ip": 3 * followers * follower_unit, "source_fingers": sources.astype(int),
            "startup_ua": sources * unit * np.asarray(ip_ua), "cm_tail_fingers": cm_tail.astype(int),
            "follower_fingers": followers.astype(int)}


def _unit(spec, fingers):
    return {**spec, "fingers": int(fingers)}


def cold_ip(ip_ua, kit_name="sky130A"):
    """Ip at -40 C under the search's core law, UT over R, for the averaging resistors in the search,
    where the corner figures are not known yet."""
    resistor = kit.resistor(SEARCH_CORE, kit=kit_name)
    return np.asarray(ip_ua) * (233.15 / 300.15) * resistor.ohms_factor(27) / resistor.ohms_factor(-40)


def sense_groups(polarity, tail_n, ip_ua, startup_ua, size):
    """The common-mode sense as `draw` adds it, for a batch of `size` candidates in the search:
    its groups (before the reference ratio is calibrated) and the averaging resistor of each
    candidate (kind, w, l um, ohm)."""
    share = fractions(tail_n, ip_ua, startup_ua, polarity)
    full = lambda value: np.full(size, float(value))
    units = {"follower": (FOLLOWER, FOLLOWER["fingers"]), "follower_ref": (FOLLOWER, FOLLOWER["fingers"]),
             "cm_sense": (CM_SENSE[polarity], CM_SENSE[polarity]["fingers"])}
    mirror = CM_MIRROR_UNIT[polarity]
    for name, fingers in (("cm_diode", 1), ("cm_copy", 1), ("cm_ref_diode", 2), ("cm_ref_copy", 1)):
        units[name] = (mirror, fingers)
    groups = {name: (unit["device"], full(unit["w"]), full(unit["l"]), np.full(size, fingers))
              for name, (unit, fingers) in units.items()}
    follower_ua = cold_ip(ip_ua) * share["followers_per_ip"] / 3
    ohm = FOLLOWER_HEADROOM * SWING / (follower_ua * 1e-6)
    sheet = kit.resistor(RESISTOR["kind"]).sheet_ohm
    length = ohm * RESISTOR["w"] / sheet
    return groups, (RESISTOR["kind"], full(RESISTOR["w"]), length, ohm)


def _best_ratio(value):
    """Whole fingers a / b, b at most CM_REF_MOST, nearest to value in (0, 1)."""
    if not 0 < value < 1:
        raise PartsError(f"the common-mode reference ratio would be {value:.3f}, outside (0, 1)")
    best = min(((a, b) for b in range(2, CM_REF_MOST + 1) for a in range(1, b)),
               key=lambda ab: (abs(ab[0] / ab[1] - value), ab[1]))
    return best


def draw(mapping, ip_min_ua):
    """The chosen design mapping with every drawn part added, before calibration. ip_min_ua is the
    least Ip over the corner points, which sets the averaging resistors."""
    polarity = mapping["polarity"]
    if polarity not in POLARITIES:
        raise PartsError(f"no drawn parts for the polarity {polarity!r}")
    groups = mapping["groups"]
    tail = groups["tail"]
    pair = groups["pair"]
    tail_n = tail["fingers"]
    share = fractions(tail_n, mapping["ip_ua"], mapping["startup_ua"], polarity)
    tail_unit = {"device": tail["device"], "w": tail["w"], "l": tail["l"]}
    replica_fingers = max(1, round(pair["fingers"] * mapping["beta"]))
    # the NMOS pair's tail bank and sources hang on the core's PMOS mirror, the PMOS pair's on its NMOS diode
    core_copy = CORE_LOAD_UNIT if polarity == "nmos_pair" else CORE_UNIT
    feed_fingers = TAIL_FEED_FINGERS if polarity == "nmos_pair" else TAIL_FEED_FINGERS * CORE_FINGERS // CORE_LOAD_FINGERS
    follower_sink = tail_unit if polarity == "nmos_pair" else CORE_UNIT
    mirror = CM_MIRROR_UNIT[polarity]
    added = {
        "core_diode": _unit(CORE_UNIT, CORE_FINGERS),
        "core_mirror": _unit(CORE_UNIT, CORE_K * CORE_FINGERS),
        "core_load_diode": _unit(CORE_LOAD_UNIT, CORE_LOAD_FINGERS),
        "core_load": _unit(CORE_LOAD_UNIT, CORE_LOAD_FINGERS),
        "tail_feed": _unit(core_copy, feed_fingers),
        "tail_ref": _unit(tail_unit, TAIL_REF_FINGERS),
        "startup_sense": _unit(CORE_LOAD_UNIT, 1),
        "startup_kick": dict(STARTUP_KICK),
        "startup_cap": dict(STARTUP_CAP),
        "out_source": _unit(core_copy, int(share["source_fingers"])),
        # the replica's drain sits a pair VGS from vcm, as the tail node does, when this device
        # runs at the pair's current density
        "replica_cascode": {"device": pair["device"], "w": pair["w"], "l": pair["l"], "fingers": replica_fingers},
        "follower": dict(FOLLOWER),
        "follower_ref": dict(FOLLOWER),
        "follower_sink": _unit(follower_sink, int(share["follower_fingers"])),
        "cm_sense": dict(CM_SENSE[polarity]),
        "cm_tail": _unit(tail_unit, int(share["cm_tail_fingers"])),
        "cm_diode": _unit(mirror, 1),
        "cm_copy": _unit(mirror, 1),
        "cm_ref_diode": _unit(mirror, 2),
        "cm_ref_copy": _unit(mirror, 1),
    }
    result = dict(mapping)
    result["groups"] = {**groups, **added}
    result["startup_ua"] = round(float(share["startup_ua"]), 6)
    result["core"] = {**mapping["core"], "resistors": [[CORE_RESISTOR["kind"], 1.0]],
                      "current_per_ip": round(float(share["core_per_ip"]), 6),
                      "device": _unit(CORE_UNIT, CORE_FINGERS)}
    result["cm"] = {"kind": "sense", "tail_per_ip": round(float(share["tail_per_ip"]), 6),
                    "followers_per_ip": round(float(share["followers_per_ip"]), 6)}
    follower_ua = ip_min_ua * share["followers_per_ip"] / 3
    average_ohm = float(FOLLOWER_HEADROOM * SWING / (follower_ua * 1e-6))
    result["resistors"] = {"core_resistor": {**CORE_RESISTOR, "l": 100.0},
                           "cm_resistor": {**RESISTOR, "l": 100.0}}
    result["_average_ohm"] = average_ohm
    return result


CALIBRATION = """* adaptive_ota calibration: unity feedback, zero input, tt, 27 C
{header}
{netlist}
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Xdut vdd 0 inp inn outp outn vcm outp outn adaptive_ota
Vfeedp inp outn 0
Vfeedn inn outp 0
Vcore_short ca 0 0
XRcore_short ca cb 0 {core_model} w={core_w} l=100
Vcore_long cc 0 0
XRcore_long cc cd 0 {core_model} w={core_w} l=200
Vcb cb 0 0.1
Vcd cd 0 0.1
Vcm_short ma 0 0
XRcm_short ma mb 0 {cm_model} w={cm_w} l=100
Vcm_long mc 0 0
XRcm_long mc md 0 {cm_model} w={cm_w} l=200
Vmb mb 0 0.1
Vmd md 0 0.1
.control
op
let tail = abs(@m.xdut.xmtail.msky130_fd_pr__{tail}[id])
let side_m = abs(@m.xdut.xmcm_sense1.msky130_fd_pr__{sense}[id])
let side_r = abs(@m.xdut.xmcm_sense2.msky130_fd_pr__{sense}[id])
let core_short = 0.1 / abs(i(vcore_short))
let core_long = 0.1 / abs(i(vcore_long))
let cm_short = 0.1 / abs(i(vcm_short))
let cm_long = 0.1 / abs(i(vcm_long))
print tail side_m side_r core_short core_long cm_short cm_long
.endc
.end
"""


def _read(log, names):
    text = log.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if len(found) != 1:
            raise PartsError(f"calibration: {name} not printed once in {log}")
        values[name] = float(found[0])
    return values


def _operating_point(mapping, folder, seed=1):
    candidate = designs.from_dict(_clean(mapping), name="calibration")
    text = netlist.render(candidate)
    groups = mapping["groups"]
    deck = CALIBRATION.format(header=decks.kit_header("tt", 27), netlist=text, vdd=mapping["vdd"],
                              vcm=mapping["vcm"], tail=groups["tail"]["device"], sense=groups["cm_sense"]["device"],
                              core_model=netlist.RESISTOR_MODELS[CORE_RESISTOR["kind"]], core_w=CORE_RESISTOR["w"],
                              cm_model=netlist.RESISTOR_MODELS[RESISTOR["kind"]], cm_w=RESISTOR["w"])
    run = decks.execute(decks.Run(name="calibration", deck=deck, folder=folder, seed=seed,
                                  about="adaptive_ota calibration at tt, 27 C"))
    return _read(run.log, ("tail", "side_m", "side_r", "core_short", "core_long", "cm_short", "cm_long"))


def _clean(mapping):
    return {key: value for key, value in mapping.items() if not key.startswith("_")}


def complete(mapping, ip_min_ua, work):
    """Draw the parts and calibrate them: the core resistor until the tail carries Ip at tt and
    27 C, and the reference ratio r until the sense pair's two sides carry equal currents, with
    the cm diode taking what the loop needs. Returns the mapping and a record of each pass."""
    result = draw(mapping, ip_min_ua)
    average_ohm = result.pop("_average_ohm")
    target = mapping["ip_ua"] * 1e-6
    work = Path(work)
    resistors = result["resistors"]
    record = []
    for index in range(CALIBRATION_PASSES):
        values = _operating_point(result, work / f"pass{index}")
        # each kind's resistance per um and its heads, from 100 and 200 um of it
        laws = {}
        for name, kind in (("core_resistor", "core"), ("cm_resistor", "cm")):
            per_um = (values[f"{kind}_long"] - values[f"{kind}_short"]) / 100.0
            laws[name] = (values[f"{kind}_short"] - 100.0 * per_um, per_um)
        head, per_um = laws["core_resistor"]
        drawn_ohm = head + per_um * resistors["core_resistor"]["l"]
        error = values["tail"] / target - 1
        ratio = _ratio(result)
        record.append({"pass": index, "tail_ua": round(values["tail"] * 1e6, 5),
                       "core_resistor_um": resistors["core_resistor"]["l"],
                       "cm_resistor_um": resistors["cm_resistor"]["l"],
                       "reference_ratio": f"{result['groups']['cm_ref_copy']['fingers']}/"
                                          f"{result['groups']['cm_ref_diode']['fingers']}",
                       "sense_sides": round(values["side_m"] / values["side_r"], 4)})
        needed = values["side_m"] - ratio * values["side_r"]
        copies = needed * _cm_ratio(result)
        side = (values["side_m"] + values["side_r"]) / 2
        # the cm copies carry what the loop needs whatever their ratio to the cm diode
        cm_copy = _copies_for(copies, side)
        a, b = _best_ratio(1 - copies / cm_copy / side)
        chosen = (cm_copy, a, b)
        settled = (index > 0 and abs(error) < CURRENT_TOLERANCE
                   and chosen == (result["groups"]["cm_copy"]["fingers"], result["groups"]["cm_ref_copy"]["fingers"],
                                  result["groups"]["cm_ref_diode"]["fingers"]))
        if settled:
            break
        # Ip follows 1 / R closely enough for a few passes
        core_ohm = drawn_ohm * values["tail"] / target
        cm_head, cm_per_um = laws["cm_resistor"]
        resistors["core_resistor"]["l"] = round(float(max(1.0, (core_ohm - head) / per_um)), 3)
        resistors["cm_resistor"]["l"] = round(float(max(1.0, (average_ohm - cm_head) / cm_per_um)), 3)
        result["groups"]["cm_ref_diode"]["fingers"] = b
        result["groups"]["cm_ref_copy"]["fingers"] = a
        result["groups"]["cm_copy"]["fingers"] = cm_copy
    else:
        raise PartsError(f"calibration: the tail carries {values['tail'] * 1e6:.4f} uA against "
                         f"{mapping['ip_ua']} uA, or the reference ratio still moves, after "
                         f"{CALIBRATION_PASSES} passes")
    for name in DRAWN_RESISTORS:
        head, per_um = laws[name]
        resistors[name]["ohm"] = round(float(head + per_um * resistors[name]["l"]), 1)
    # The cm diode's standing current flows into both feed diodes through the cm copies, and each
    # subtractor's feed copy carries k / f of it: a dead zone of that current over f, in pair current
    if "sub_copy" in result["groups"]:
        result["idz_ua"] = round(float(copies / mapping["f"] * 1e6), 6)
    return result, record


def _cm_ratio(mapping):
    groups = mapping["groups"]
    return groups["cm_copy"]["fingers"] / groups["cm_diode"]["fingers"]


def _copies_for(copies, side):
    """Fingers of each cm copy on a one-finger cm diode: the fewest that leave the diode less than
    one side's current less the smallest reference copy, because each copy finger adds loop gain."""
    if copies <= 0:
        raise PartsError(f"calibration: the cm copies would carry {copies * 1e9:.3g} nA; the loop needs a "
                         f"standing current to steer")
    most = side * (1 - 1 / CM_REF_MOST)
    fingers = max(1, math.ceil(copies / most))
    if fingers > CM_COPY_MOST:
        raise PartsError(f"calibration: the cm copies need {copies * 1e9:.3g} nA, more than {CM_COPY_MOST} times "
                         f"what the sense pair's side can give")
    return fingers


def _ratio(mapping):
    groups = mapping["groups"]
    return groups["cm_ref_copy"]["fingers"] / groups["cm_ref_diode"]["fingers"]
