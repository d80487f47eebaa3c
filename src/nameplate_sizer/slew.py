"""Slew limit and input common-mode window of the large-signal step."""

import math

import numpy as np

from . import subtractor
from .bias import _lead, _own_copies

SWING = 0.3           # each output and the conducting input sit this far from vcm in a slew step
SLEW_STEPS = 16       # tail currents tried from Ip to SLEW_TOP times Ip; the limit is interpolated between them
SLEW_TOP = 40.0
NOT_CARRIED = -math.inf  # the margin of a device that cannot carry a slew current
SOURCE_STEPS = 9    # source voltages tried for the conducting pair device in a slew


def _slew(point, bias, capacitance, detail):
    """Differential slew rate (V/us) with the conducting input SWING above vcm in the u frame.

    The tail is raised until the conducting load's gate-source voltage takes the tail, an adaptive
    mirror or an output device out of saturation. The conducting pair device may be in triode.
    Arrays are (candidates, tail currents) and, for the pair's source, (..., source voltages).
    """
    design, groups = point.design, point.design.groups
    column = lambda value: _lead(np.broadcast_to(np.asarray(value, dtype=float), (point.size,)), 2)
    vdd, vcm = column(design.vdd), column(bias["vcm_u"])
    ib, ip = column(bias["ib"]), column(bias["ip_eff"])
    if not design.has_subtractors:
        currents = ip * np.ones((1, 1))
    else:
        currents = ip * np.geomspace(1.0, SLEW_TOP, SLEW_STEPS)[None, :]
    load_current = currents - ib
    load, carried_load = point.capped_diode(groups["load"], load_current)
    u_load = vdd - load.vgs
    gate = vcm + SWING

    # the pair's source, from its current with the drain at the load node: one lookup over a grid of
    # source voltages for every current, then log ID interpolated to the current it must carry
    pair_group = groups["pair"]
    floor = point.table(pair_group).vds[0]
    fractions = np.linspace(0.0, 1.0, SOURCE_STEPS)
    source_grid = np.maximum(u_load - floor, 0.0)[..., None] * fractions
    vsb = 0.0 if bias["body_on_source"] else source_grid
    carried = point.at(pair_group, u_load[..., None] - source_grid, vsb,
                       vgs=np.clip(gate[..., None] - source_grid, 0, None),
                       current_only=True)["id_per_w"] * _lead(pair_group.width, 3)
    carried = np.minimum.accumulate(carried, axis=-1)
    possible = carried_load & (carried[..., 0] >= currents)
    # np.interp wants a rising axis, so the falling log current is turned round
    rising = -np.log(np.maximum(carried, 1e-300))
    target = -np.log(currents)
    count = np.sum(rising <= target[..., None], axis=-1)
    hi = np.clip(count, 1, SOURCE_STEPS - 1)
    lo = hi - 1
    take = lambda array, index: np.take_along_axis(array, index[..., None], axis=-1)[..., 0]
    r_lo, r_hi = take(rising, lo), take(rising, hi)
    fraction = np.clip(np.where(r_hi > r_lo, (target - r_lo) / np.where(r_hi > r_lo, r_hi - r_lo, 1.0), 0.0), 0, 1)
    between = take(source_grid, lo) + fraction * (take(source_grid, hi) - take(source_grid, lo))
    source = np.where(carried[..., -1] >= currents, source_grid[..., -1], np.where(possible, between, 0.0))

    margins = {}
    if "tail" in groups:
        margins["tail"] = source - column(bias["tail_ref"].vdsat)
    if design.has_subtractors:
        # at the quiescent point the adaptive mirror carries nothing; a hundredth of Ip stands for it
        extra = np.maximum(currents - ip, 0.01 * ip)
        mirror, carried_mirror = point.capped_diode(groups["sub_mirror"], extra)
        margins["adaptive mirror"] = np.where(carried_mirror, source - mirror.vdsat, NOT_CARRIED)
        sub_diode, carried_sub = point.capped_diode(groups["sub_diode"], column(design.k) * load_current)
        # the copy that sources into the subtractor has the load's current density either way
        margins["subtractor copy"] = np.where(carried_sub, vdd - sub_diode.vgs - load.vdsat, NOT_CARRIED)
        if "sub_far_copy" in groups:
            turn, carried_turn = point.capped_diode(groups["sub_turn_diode"], column(design.k) * load_current)
            far_copy, carried_far = point.capped_diode(groups["feed_diode"], column(design.f) * load_current)
            turned = np.where(carried_turn & carried_far, vdd - turn.vgs - far_copy.vdsat, NOT_CARRIED)
            # a design that takes its copy from the load has no turn to hold
            margins["subtractor turn"] = np.where(column(_own_copies(design)[1]) > 0, turned, 1.0)
    margins["output source"] = vdd - (vcm + SWING) - load.vdsat
    feed, carried_feed = point.capped_diode(groups["feed_diode"], column(design.f) * load_current)
    margins["feed copy"] = np.where(carried_feed, vdd - feed.vgs - load.vdsat, NOT_CARRIED)
    margins["output sink"] = np.where(carried_feed, (vcm - SWING) - feed.vdsat, NOT_CARRIED)
    names = list(margins)
    stacked = np.stack([np.broadcast_to(margins[name], currents.shape) for name in names])
    ok = possible & np.all(stacked >= 0, axis=0)
    steps = currents.shape[1]
    rows = np.arange(point.size)
    # the tail rises from Ip and stops at the first current that fails
    first = np.where(np.all(ok, axis=1), steps, np.argmax(~ok, axis=1))
    last = np.maximum(first - 1, 0)
    after = np.minimum(first, steps - 1)
    before_margin, after_margin = stacked[:, rows, last], stacked[:, rows, after]
    # where each failing margin reaches zero, as a fraction of the step in log current; a device
    # that cannot carry the current at all fails at the step's start
    with np.errstate(divide="ignore", invalid="ignore"):
        fractions = np.where(after_margin < 0, before_margin / (before_margin - after_margin), np.inf)
    fractions = np.clip(np.nan_to_num(fractions, nan=0.0), 0.0, np.inf)
    fraction = np.where(possible[rows, after], np.min(fractions, axis=0), 0.0)
    crossing = (first > 0) & (first < steps)
    grown = currents[rows, last] * (currents[rows, after] / currents[rows, last]) ** np.minimum(fraction, 1.0)
    peak = np.where(crossing, grown, currents[rows, last])
    limit = None
    if detail:
        limit = np.full(point.size, "", dtype=object)
        for row in range(point.size):
            if first[row] == 0:
                limit[row] = names[int(np.argmin(stacked[:, row, 0]))]
            elif first[row] == steps:
                limit[row] = "top of the searched current"
            elif not possible[row, after[row]]:
                limit[row] = "pair current"
            else:
                limit[row] = names[int(np.argmin(fractions[:, row]))]
    if np.any(first == 0):
        row = int(np.argmax(first == 0))
        point.note(first == 0, "slew: " + names[int(np.argmin(stacked[:, row, 0]))]
                   + " out of saturation at the quiescent current")
    if design.has_subtractors:
        n = np.broadcast_to(bias["pair"].n, (point.size,))
        # a tail compressed to nothing has no law to follow; its figures come out void elsewhere
        ip_row = np.where(ip[:, 0] > 0, ip[:, 0], 1e-15)
        ib_row = np.clip(ib[:, 0], 0.0, 0.49 * ip_row)
        law = subtractor.currents(SWING * 2 / (n * point.ut), ip_row, a=design.a, k=design.k,
                                  idz=design.idz_ua * 1e-6, ib=ib_row, s=1.0, b=design.b)
        lower = ~law["runaway"] & (law["itail"] < peak)
        peak = np.where(lower, law["itail"], peak)
        if detail:
            limit[lower] = "subtractor law"
    output = design.b * (peak - ib[:, 0])
    return 2 * output / capacitance * 1e-6, limit, peak
