"""Every binding row of adaptive_ota predicted from our gm/ID tables, mismatch fits and kit files.

We solve the quiescent bias of each device group at a corner point, build the small-signal
poles of the load, feed and output nodes, and derive gain, UGF, both phase margins, slew,
offset and supply current from them. The PMOS-pair circuit is the mirror image of the NMOS-pair
one, so both are worked in one frame: u is the voltage above the pair's own rail (vss for an
NMOS pair, vdd for a PMOS pair), X devices are of the pair's type and Y devices of the loads'.
"""

import math

import numpy as np

from . import decks, kit, lookup, pelgrom
from .bias import Point, PredictionError, _bias, _lead, _own_copies
from .design import IdealCm, SenseCm, stack
from .mismatch import _load_current_sigma, _mismatch_samples, offset_sigma_mv, side_error_variance
from .slew import _slew
from .smallsignal import crossover, phase_margin
from .window import _vcm_window

# the rest of the model's names, so that callers and tests keep reaching them as predict.NAME
from .bias import BIAS_PASSES, BOLTZMANN_OVER_Q, DAMPED_AFTER, RESISTOR_LAWS, Device, rows_mask, thermal_voltage
from .mismatch import SAMPLES, SEED
from .slew import NOT_CARRIED, SLEW_STEPS, SLEW_TOP, SOURCE_STEPS, SWING
from .smallsignal import CROSSOVER_STEPS, transfer

POINTS = tuple((corner, temp) for corner in decks.CORNERS for temp in decks.TEMPS)
FOLLOWER_PASSES = 4   # a follower's source and its body effect, solved in turn
NOT_PREDICTED = {}
ROWS = ("idd", "idd_mc", "idd_floor", "gain", "ugf", "phase_margin", "cm_phase_margin", "slew_rise",
        "slew_fall", "offset_sigma", "offset_systematic", "startup")


def load_fits(root="build/pelgrom", devices=kit.DEVICES):
    """The mismatch report of each device that has a fit."""
    fits = {}
    for device in devices:
        try:
            fits[device] = pelgrom.load(device, root)
        except pelgrom.FitError:
            continue
    if not fits:
        raise PredictionError(f"no mismatch fit in {root} (run `make pelgrom`)")
    return fits


def worst(values, target):
    """The corner point whose value has the least margin to the target's locked limit.

    values maps (corner, temp) to a number; the first point in order wins a tie.
    """
    if not values:
        raise PredictionError(f"{target.row}: no values to pick the worst of")
    best = None
    for point, value in values.items():
        if value is None or not math.isfinite(value):
            margin = -math.inf
        else:
            margin = target.limit_margin(value) if not target.stretch else target.target_margin(value)
        if best is None or margin < best[0]:
            best = (margin, point, value)
    return best[1], best[2], best[0]


def predict_point(design, corner, temp, fits, root=lookup.DEFAULT_ROOT, resistor_corner="nom",
                  kit_name="sky130A", resistor_law="kit"):
    """Every predicted figure of one design at one corner point, as a flat dict."""
    figures = predict_batch(stack([design], name=design.name), corner, temp, fits, root, resistor_corner,
                            kit_name, resistor_law, detail=True)
    if figures["bad"][0]:
        raise PredictionError(f"{design.name} {corner} {temp} C: {figures['failures'][0]}")
    return {key: _single(key, value) for key, value in figures.items() if key not in ("bad", "failures")}


def _single(key, value):
    if key == "devices":
        return {name: {field: float(v[0]) for field, v in record.items()} for name, record in value.items()}
    if key == "currents_ua":
        return {name: float(v[0]) for name, v in value.items()}
    if isinstance(value, np.ndarray) and value.dtype == object:
        return value[0]
    number = float(np.ravel(value)[0])
    if key in ("phase_margin", "cm_phase_margin") and math.isnan(number):
        return None
    return number


def predict_batch(design, corner, temp, fits, root=lookup.DEFAULT_ROOT, resistor_corner="nom",
                  kit_name="sky130A", resistor_law="kit", detail=False):
    """Every figure of a batch of candidates (design.stack) at one corner point, each an array
    with one entry per candidate. `bad` marks the candidates that could not be predicted and
    `failures` gives each one's first reason. With detail, the notes and the names of the slew's
    and the vcm window's limits come back too."""
    point = Point(design, corner, temp, fits, root, resistor_corner, kit_name, resistor_law)
    try:
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            figures = _predict(point, detail)
    except (lookup.TableError, kit.KitError) as error:
        raise PredictionError(f"{design.name} {corner} {temp} C: {error}") from error
    figures["bad"] = point.bad.copy()
    reasons = np.full(point.size, "", dtype=object)
    for mask, reason in reversed(point.failures):
        reasons[mask] = reason
    figures["failures"] = reasons
    if detail:
        notes = np.full(point.size, "", dtype=object)
        for index in range(point.size):
            notes[index] = "; ".join(text for mask, text in point.notes if mask[index])
        figures["notes"] = notes
    return figures


def _predict(point, detail):
    design, groups = point.design, point.design.groups
    vdd = design.vdd
    bias = _bias(point)
    vcm_u, u_load, u_tail = bias["vcm_u"], bias["u_load"], bias["u_tail"]
    side, load_current, ib, ip_eff = bias["side"], bias["load_current"], bias["ib"], bias["ip_eff"]
    load, pair = bias["load"], bias["pair"]
    b, f, k = design.b, design.f, design.k
    startup = design.startup_ua * 1e-6 * bias["ip"] / (design.ip_ua * 1e-6)
    cm_standing = f * startup / b
    subtractors, has_bleed, sensed = design.has_subtractors, design.has_bleed, isinstance(design.cm, SenseCm)
    near, far = _own_copies(design)

    # copies of the load
    out_load = point.copy(groups["out_load"], load, vds=vdd - vcm_u)
    feed_diode = point.diode(groups["feed_diode"], f * load_current + cm_standing)
    u_feed = feed_diode.vgs
    feed_copy = point.copy(groups["feed_copy"], load, vds=vdd - u_feed)
    out_feed = point.copy(groups["out_feed"], feed_diode, vds=vcm_u)
    sub_copy = point.copy(groups["sub_copy"], load, vds=vdd / 2) if "sub_copy" in groups else None
    sub_feed_copy = point.copy(groups["sub_feed_copy"], feed_diode, vds=vdd / 2) if subtractors else None
    sub_far_copy = sub_turn = turn_diode = None
    if "sub_far_copy" in groups:
        turn_diode = point.diode(groups["sub_turn_diode"], k * load_current)
        sub_far_copy = point.copy(groups["sub_far_copy"], feed_diode, vds=vdd - turn_diode.vgs)
        sub_turn = point.copy(groups["sub_turn"], turn_diode, vds=vdd / 2)
    bleed = point.copy(groups["bleed"], bias["bleed_ref"], vds=load.vgs) if has_bleed else None

    # load node
    pair_reverse = u_load - (u_tail if bias["body_on_source"] else 0.0)
    # gates by cgg, drains by cdd and their junctions
    c_load = (load.cgg + load.cdd + out_load.cgg + feed_copy.cgg + pair.cdd
              + (sub_copy.cgg * near if sub_copy is not None else 0.0)
              + (bleed.cdd if has_bleed else 0.0)
              + point.drain_cap(groups["pair"], pair_reverse)
              + point.drain_cap(groups["load"], vdd - u_load)
              + (point.drain_cap(groups["bleed"], vdd - u_load) if has_bleed else 0.0))
    g_load = load.gm + load.gds + pair.gds + (bleed.gds if has_bleed else 0.0)
    share = load.gm / g_load
    pole_load = g_load / c_load

    # feed node
    cm_copy = None
    c_feed = (feed_diode.cgg + out_feed.cgg + feed_copy.cgd
              + (sub_feed_copy.cgg if subtractors else 0.0)
              + (sub_far_copy.cgg * far if sub_far_copy is not None else 0.0)
              + point.drain_cap(groups["feed_diode"], u_feed)
              + point.drain_cap(groups["feed_copy"], vdd - u_feed))
    g_feed = feed_diode.gm + feed_diode.gds + feed_copy.gds
    if sensed and "cm_ref_copy" in groups:
        ref_ratio = groups["cm_ref_copy"].width / groups["cm_ref_diode"].width
        cm_diode = point.diode(groups["cm_diode"], (1 - ref_ratio) * design.cm.tail_per_ip * bias["ip"] / 2)
    elif sensed:
        cm_diode = point.diode(groups["cm_diode"], bias["ip"] / 8)
    if sensed:
        cm_copy = point.copy(groups["cm_copy"], cm_diode, vds=vdd - u_feed)
        c_feed = c_feed + point.drain_cap(groups["cm_copy"], vdd - u_feed)
        g_feed = g_feed + cm_copy.gds
    pole_feed = g_feed / c_feed

    # outputs
    gm1 = pair.gm
    c_sense = 0.0
    followed = sensed and "follower" in groups
    if followed:
        # Native followers on the outputs, in real volts with either pair: drain on vdd, gate at vcm and
        # source a VGS below it, which is negative for a native device at these currents.
        follower_current = design.cm.followers_per_ip * bias["ip"] / 3
        vcm_real = np.broadcast_to(np.asarray(design.vcm, dtype=float), np.shape(vcm_u))
        follower_source = vcm_real
        for _ in range(FOLLOWER_PASSES):
            follower = point.device(groups["follower"], vds=vdd - follower_source, vsb=follower_source,
                                    current=follower_current)
            follower_source = vcm_real - follower.vgs
        # The sense pair sees the followers' average through the resistors. An NMOS sense pair's
        # source sits a VGS below its gates over vss and its drain a cm diode's VSG below vdd; a
        # PMOS sense pair's source sits a VSG above them in its own well, its drain on an NMOS diode.
        sense_tail = design.cm.tail_per_ip * bias["ip"]
        sense_source = follower_source
        for _ in range(FOLLOWER_PASSES):
            if groups["cm_sense"].kind == "n":
                sense = point.device(groups["cm_sense"], vds=np.maximum(vdd - cm_diode.vgs - sense_source, 0.0),
                                     vsb=np.maximum(sense_source, 0.0), current=sense_tail / 2)
                sense_source = follower_source - sense.vgs
            else:
                sense = point.device(groups["cm_sense"], vds=np.maximum(sense_source - cm_diode.vgs, 0.0),
                                     vsb=0.0, current=sense_tail / 2)
                sense_source = follower_source + sense.vgs
        c_sense = follower.cgg
    elif sensed:
        sense = point.device(groups["cm_sense"], vds=0.3, current=bias["ip"] / 16)
        c_sense = sense.cgg
    c_out = (design.load_pf * 1e-12 + out_load.cdd + out_feed.cdd + c_sense
             + point.drain_cap(groups["out_load"], vdd - vcm_u)
             + point.drain_cap(groups["out_feed"], vcm_u))
    c_out_loop = c_out + pair.cgg
    g_out = out_load.gds + out_feed.gds
    gm_out = b * share * gm1

    # Each gate that drives a node through its own drain adds a right-half-plane zero at gm / cdg:
    # the pair into the load node, and the output source, the feed copy and the output sink on
    # the two paths from the load node to the output.
    zero_pair = pair.gm / pair.cdg
    paths = ("paths", pole_feed, out_load.gm / out_load.cdg, feed_copy.gm / feed_copy.cdg, out_feed.gm / out_feed.cdg)
    open_loop = [("integrator", 2 * gm_out, g_out, c_out), ("rhp", zero_pair), ("pole", pole_load), paths]
    loop = [("integrator", 2 * gm_out, g_out, c_out_loop), ("rhp", zero_pair), ("pole", pole_load), paths]
    gain_db = 20 * np.log10(2 * gm_out / g_out)
    ugf = crossover(open_loop)
    loop_crossover, loop_margin = phase_margin(loop)

    # common-mode loop
    if isinstance(design.cm, IdealCm):
        cm_stages = [("integrator", design.cm.gm_us * 1e-6, g_out, c_out),
                     ("pole", 2 * math.pi * design.cm.pole_hz)]
    elif followed:
        # the M-side drain and a copy r of the reference-side drain meet at the cm diode, so a change
        # of the average moves the cm diode's current (1 + r) times one side's
        cm_ratio = groups["cm_copy"].width / groups["cm_diode"].width
        ref_ratio = groups["cm_ref_copy"].width / groups["cm_ref_diode"].width
        follower_gain = 1 / follower.n
        c_cm = cm_diode.cgg + 2 * cm_copy.cgg + point.drain_cap(groups["cm_diode"], cm_diode.vgs)
        pole_cm = (cm_diode.gm + cm_diode.gds) / c_cm
        average = design.resistors["cm_resistor"]
        sheet = kit.resistor(average.kind, point.resistor_corner, kit=point.kit_name).sheet_ohm
        # the value measured at calibration where there is one, else the drawn squares
        measured = np.asarray(average.ohm, dtype=float)
        ohms = np.where(measured > 0, measured, np.asarray(average.l, dtype=float) / average.w * sheet)
        c_mid = sense.cgg + average.w * average.l * kit.poly_resistor_cap(kit=point.kit_name)
        pole_mid = 2 / (ohms * c_mid)
        cm_stages = [("integrator", follower_gain * sense.gm / 2 * (1 + ref_ratio) * cm_ratio * b / f, g_out, c_out),
                     ("pole", pole_cm), ("pole", pole_mid), ("pole", pole_feed)]
    else:
        cm_ratio = groups["cm_copy"].width / groups["cm_diode"].width
        c_cm = cm_diode.cgg + 2 * cm_copy.cgg + point.drain_cap(groups["cm_diode"], cm_diode.vgs)
        pole_cm = (cm_diode.gm + cm_diode.gds) / c_cm
        cm_stages = [("integrator", sense.gm * cm_ratio * b / f, g_out, c_out),
                     ("pole", pole_cm), ("pole", pole_feed)]
    cm_crossover, cm_margin = phase_margin(cm_stages)

    # offset
    gm_id1 = pair.gm_id
    sigma = point.sigma
    per_side = side_error_variance(
        sigma(groups["load"]), (out_load.gm_id, sigma(groups["out_load"])),
        (feed_copy.gm_id, sigma(groups["feed_copy"])), sigma(groups["feed_diode"]),
        (out_feed.gm_id, sigma(groups["out_feed"])))
    extra = {
        "bleed": (ib / side) * bleed.gm_id * math.sqrt(2) * sigma(groups["bleed"]) / gm_id1
        if has_bleed else 0.0 * gm_id1,
        "cm_split": startup * cm_copy.gm_id * math.sqrt(2) * sigma(groups["cm_copy"]) / (2 * b * share * gm1)
        if cm_copy is not None else 0.0 * gm_id1,
    }
    offset_sigma, mirrors = offset_sigma_mv(sigma(groups["pair"]), per_side, load_current / side, share,
                                            gm_id1, extra.values())
    terms = {"pair": math.sqrt(2) * sigma(groups["pair"]) + 0 * gm_id1, "mirrors": mirrors, **extra}

    # supply current
    other = {"cm": (design.cm.tail_per_ip + design.cm.followers_per_ip) * bias["ip"] + 2 * cm_standing
             if sensed else 0.0,
             "core": design.core.current_per_ip * bias["ip"] if design.core else 0.0,
             "startup": 2 * startup}
    # the subtractor copies, and with three gates on the load node the branch that turns one round
    copies = b + f + (k if subtractors else 0.0) + k * far

    def supply(tail, bleeds, reference):
        return tail + reference + _lead(copies, np.ndim(tail)) * (tail - bleeds) \
            + sum(_lead(value, np.ndim(tail)) for value in other.values())

    reference = ib if "replica" in groups else 0.0
    idd = supply(ip_eff, 2 * ib, reference)
    devices = {"out_load": out_load, "feed_copy": feed_copy, "out_feed": out_feed, "feed_diode": feed_diode,
               "sub_copy": sub_copy, "sub_feed_copy": sub_feed_copy, "bleed": bleed,
               "sub_far_copy": sub_far_copy, "sub_turn": sub_turn}
    samples = _mismatch_samples(point, bias, share, devices, supply)

    # slew
    slew, slew_limit, peak = _slew(point, bias, c_out_loop, detail)

    # start-up: the constant currents alone charge each output and the pair's gates from the pair's
    # own rail to vcm, because the loads carry nothing until the pair conducts
    with np.errstate(divide="ignore"):
        startup_us = np.where(startup > 0, c_out_loop * vcm_u / np.where(startup > 0, startup, 1.0) * 1e6, np.inf)

    # vcm window and the load current's tail
    window = _vcm_window(point, bias, out_load, out_feed, detail)
    load_sigma = _load_current_sigma(point, bias, bleed)

    mhz = lambda omega: np.where(np.isnan(omega), 0.0, omega / (2 * math.pi) / 1e6)
    figures = {
        "idd": idd * 1e6,
        "idd_mc": samples["idd_spread"] * 1e6,
        "idd_floor": idd * 1e6,
        "gain": gain_db,
        "ugf": mhz(ugf),
        "phase_margin": loop_margin,
        "cm_phase_margin": cm_margin,
        "slew_rise": slew,
        "slew_fall": slew,
        "offset_sigma": offset_sigma,
        "offset_systematic": 0.0 * offset_sigma,
        "startup": startup_us,
        # figures behind the rows
        "ip_ua": bias["ip"] * 1e6,
        "tail_compression": bias["compression"],
        "load_current_ua": load_current * 1e6,
        "load_current_4sigma_ua": (load_current - 4 * load_sigma) * 1e6,
        "gm1_us": gm1 * 1e6,
        "gm_id_pair": gm_id1,
        "gm_load_us": load.gm * 1e6,
        "share": share,
        "pair_vds": u_load - u_tail,
        "pair_cgg_ff": pair.cgg * 1e15,
        "load_node_ff": c_load * 1e15,
        "load_pole_mhz": pole_load / (2 * math.pi) / 1e6,
        "feed_pole_mhz": pole_feed / (2 * math.pi) / 1e6,
        "pair_zero_mhz": zero_pair / (2 * math.pi) / 1e6,
        "output_ff": c_out * 1e15,
        "crossover_mhz": mhz(loop_crossover),
        "cm_crossover_mhz": mhz(cm_crossover),
        "peak_tail_ua": peak * 1e6,
        "vcm_low": window["low"], "vcm_high": window["high"],
        "offset_pair_mv": terms["pair"], "offset_mirrors_mv": terms["mirrors"],
        "offset_bleed_mv": terms["bleed"], "offset_cm_split_mv": terms["cm_split"],
        "offset_sampled_mv": samples["offset_sigma"],
    }
    size = point.size
    figures = {key: np.broadcast_to(np.asarray(value, dtype=float), (size,)).copy() for key, value in figures.items()}
    if detail:
        figures["slew_limit"] = slew_limit
        figures["vcm_low_by"], figures["vcm_high_by"] = window["low_by"], window["high_by"]
        carried = {"pair": side, "tail": ip_eff, "replica": ib if "replica" in groups else None,
                   "bleed_diode": bias["bleed_ref"].current if has_bleed else None,
                   "bleed": bleed.current if has_bleed else None, "load": load_current,
                   "out_load": out_load.current, "feed_copy": feed_copy.current, "feed_diode": feed_diode.current,
                   "out_feed": out_feed.current, "sub_copy": sub_copy.current if sub_copy is not None else None,
                   "sub_feed_copy": sub_feed_copy.current if subtractors else None,
                   "sub_far_copy": sub_far_copy.current if sub_far_copy is not None else None,
                   "sub_turn_diode": turn_diode.current if turn_diode is not None else None,
                   "sub_turn": sub_turn.current if sub_turn is not None else None,
                   # the subtractors' diodes and mirrors carry only the imbalance, none at zero input
                   "sub_diode": 0.0, "sub_mirror": 0.0,
                   "cm_sense": bias["ip"] / 16 if sensed else None, "cm_diode": cm_diode.current if sensed else None,
                   "cm_copy": cm_copy.current if sensed else None}
        if "tail_ref" in groups:
            # the drawn bias core: two branches, the tail's reference and the constant sources
            reference = bias["ip"] * groups["tail_ref"].width / groups["tail"].width
            branch = (design.core.current_per_ip * bias["ip"] - reference) / 2
            carried.update({"core_diode": branch, "core_mirror": branch, "core_load_diode": branch,
                            "core_load": branch, "tail_feed": reference, "tail_ref": reference,
                            "out_source": startup, "startup_sense": 0.0, "startup_kick": 0.0, "startup_cap": 0.0,
                            "replica_cascode": bias["bleed_ref"].current if has_bleed else None})
        if followed:
            ref_ratio = groups["cm_ref_copy"].width / groups["cm_ref_diode"].width
            carried.update({"follower": follower_current, "follower_ref": follower_current,
                            "follower_sink": follower_current, "cm_sense": sense_tail / 2, "cm_tail": sense_tail,
                            "cm_ref_diode": sense_tail / 2, "cm_ref_copy": ref_ratio * sense_tail / 2})
        figures["currents_ua"] = {name: np.broadcast_to(np.asarray(value, dtype=float) * 1e6, (size,))
                                  for name, value in carried.items() if name in groups and value is not None}
        figures["devices"] = {name: _bias_record(device, vsb, size) for name, device, vsb in (
            ("pair", pair, 0.0 if bias["body_on_source"] else u_tail), ("load", load, 0.0),
            ("out_load", out_load, 0.0), ("feed_diode", feed_diode, 0.0), ("out_feed", out_feed, 0.0))}
        if followed:
            figures["devices"]["follower"] = _bias_record(follower, follower_source, size)
            figures["devices"]["cm_sense"] = _bias_record(
                sense, np.maximum(sense_source, 0.0) if groups["cm_sense"].kind == "n" else 0.0, size)
    return figures


def _bias_record(device, vsb, size):
    values = {"vgs": device.vgs, "vds": device.vds, "vsb": vsb, "id_ua": device.current * 1e6,
              "gm_us": device.gm * 1e6, "gm_id": device.gm_id}
    return {key: np.broadcast_to(np.asarray(value, dtype=float), (size,)) for key, value in values.items()}


def predict(design, fits, root=lookup.DEFAULT_ROOT, points=POINTS, kit_name="sky130A", resistor_law="kit"):
    """Figures at every corner point, keyed by (corner, temp)."""
    return {(corner, temp): predict_point(design, corner, temp, fits, root, kit_name=kit_name,
                                          resistor_law=resistor_law)
            for corner, temp in points}


DESIGNS = tuple(f"blocks/adaptive_ota/designs/{name}.yaml" for name in
                ("start_nmos_pair", "start_pmos_pair", "study_no_bleed", "study_bleed_075", "study_bleed_085"))
BEHIND = (("ip_ua", "Ip (uA)"), ("load_current_ua", "load current (uA)"),
          ("load_current_4sigma_ua", "load current, 4-sigma sample (uA)"), ("tail_compression", "tail compression"),
          ("gm1_us", "pair gm (uS)"), ("gm_id_pair", "pair gm/ID (1/V)"), ("share", "share s"),
          ("pair_vds", "pair VDS (V)"), ("pair_cgg_ff", "pair gate on each output (fF)"),
          ("load_pole_mhz", "load pole (MHz)"), ("feed_pole_mhz", "feed pole (MHz)"),
          ("crossover_mhz", "loop crossover (MHz)"), ("peak_tail_ua", "peak tail in a slew (uA)"),
          ("vcm_low", "vcm window low (V)"), ("vcm_high", "vcm window high (V)"),
          ("offset_pair_mv", "offset: pair (mV)"), ("offset_mirrors_mv", "offset: mirrors (mV)"),
          ("offset_bleed_mv", "offset: bleed (mV)"), ("offset_sampled_mv", "offset: 40 samples (mV)"))


def report(design, figures, spec):
    """Every binding row at every corner point, its worst point and margin, and the figures behind."""
    points = list(figures)
    head = f"{'row':<36}" + "".join(f"{corner + ' ' + str(temp):>9}" for corner, temp in points)
    lines = [f"# {design.name} ({design.polarity}, vcm {design.vcm:g} V)", head + "   worst          margin"]
    for row in ROWS:
        target = spec.targets[row]
        values = {point: figures[point][row] for point in points}
        where, value, margin = worst(values, target)
        bound = " ".join(f"{side} {limit:g}" for side, limit in (("min", target.limit_min), ("max", target.limit_max))
                         if limit is not None)
        cells = "".join(f"{values[point]:9.3g}" if values[point] is not None else f"{'none':>9}" for point in points)
        lines.append(f"{row + ' (' + bound + ')':<36}{cells}   {where[0]} {where[1]:>4} {margin:+8.1%}")
    for row, reason in NOT_PREDICTED.items():
        lines.append(f"{row:<36}not predicted: {reason}")
    lines.append("")
    for key, label in BEHIND:
        cells = "".join(f"{figures[point][key]:9.3g}" for point in points)
        lines.append(f"{label:<36}{cells}")
    limits = sorted({figures[point]["slew_limit"] for point in points})
    lines.append(f"{'slew limited by':<36}{', '.join(limits)}")
    low = max(points, key=lambda point: figures[point]["vcm_low"])
    high = min(points, key=lambda point: figures[point]["vcm_high"])
    lines.append(f"{'vcm window':<36}{figures[low]['vcm_low']:.3f} V ({figures[low]['vcm_low_by']}, {low[0]} {low[1]} C) "
                 f"to {figures[high]['vcm_high']:.3f} V ({figures[high]['vcm_high_by']}, {high[0]} {high[1]} C)")
    notes = sorted({figures[point]["notes"] for point in points if figures[point]["notes"]})
    for note in notes:
        lines.append(f"note: {note}")
    return "\n".join(lines) + "\n"
