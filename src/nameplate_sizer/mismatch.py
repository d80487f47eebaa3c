"""Offset and current spread from the Pelgrom fits, by formula and by fixed-seed samples."""

import math

import numpy as np

from .bias import _lead, _own_copies

SAMPLES = 40
SEED = 20261223


def side_error_variance(load_sigma, source, feed_copy, feed_diode_sigma, sink):
    """Variance of one side's relative current error at the outputs, in (mV/V)^2.

    source, feed_copy and sink are (gm/ID, sigma in mV) of the copies. The load diode drives both
    the output source and the feed copy, and its threshold error moves both the same way, so it
    counts once in each with that copy's gm/ID.
    """
    (g_source, sigma_source), (g_feed, sigma_feed), (g_sink, sigma_sink) = source, feed_copy, sink
    return ((g_source + g_feed) ** 2 * load_sigma ** 2 + g_source ** 2 * sigma_source ** 2
            + g_feed ** 2 * sigma_feed ** 2 + g_sink ** 2 * (feed_diode_sigma ** 2 + sigma_sink ** 2))


def offset_sigma_mv(pair_sigma, per_side, load_over_side, share, gm_id_pair, extra=()):
    """Input-referred offset sigma (mV) and its mirror part.

    Both outputs balance in unity feedback, so the loads differ by half the difference of the
    two sides' errors, which the pair must supply through its share s of the signal current.
    """
    mirrors = load_over_side / (2 * share * gm_id_pair) * np.sqrt(2 * per_side)
    total = 2 * pair_sigma ** 2 + mirrors ** 2 + sum(value ** 2 for value in extra)
    if np.ndim(total) == 0:
        return math.sqrt(total), float(mirrors)
    return np.sqrt(total), mirrors


def _mismatch_samples(point, bias, share, devices, supply):
    """The 40 fixed-seed samples of every matched device, solved for the tail current.

    Each output balances its source against its sink, so the loop sets the loads' difference;
    the subtractor copies then see their own errors at zero input, and A passes the positive part.
    The offset of each sample comes out on the way and serves as a check on the formula. Arrays
    are (candidates, samples); every candidate draws the same samples.
    """
    design, groups = point.design, point.design.groups
    rng = np.random.default_rng(SEED)
    names = ("pair1", "pair2", "load1", "load2", "out_load1", "out_load2", "feed_copy1", "feed_copy2",
             "feed_diode1", "feed_diode2", "out_feed1", "out_feed2", "tail", "tail_ref", "replica",
             "bleed_diode", "bleed1", "bleed2", "sub_copy1", "sub_copy2", "sub_feed_copy1",
             "sub_feed_copy2",
             # drawn after the rest, so that the draws above stay those of designs without them
             "sub_far_copy1", "sub_far_copy2", "sub_turn_diode1", "sub_turn_diode2", "sub_turn1", "sub_turn2")
    draw = {name: rng.standard_normal(SAMPLES)[None, :] for name in names}
    column = lambda value: _lead(np.broadcast_to(np.asarray(value, dtype=float), (point.size,)), 2)

    def d(name, group):
        # threshold shift in volts
        if group not in groups:
            return np.zeros((point.size, SAMPLES))
        return draw[name] * column(point.sigma(groups[group])) * 1e-3

    gm_id = {name: column(device.gm_id) for name, device in devices.items() if device is not None}
    side_error = {}
    for side in ("1", "2"):
        source = gm_id["out_load"] * (d("load" + side, "load") - d("out_load" + side, "out_load"))
        sink = gm_id["feed_copy"] * (d("load" + side, "load") - d("feed_copy" + side, "feed_copy")) \
            + gm_id["out_feed"] * (d("feed_diode" + side, "feed_diode") - d("out_feed" + side, "out_feed"))
        side_error[side] = source + sink
    delta = (side_error["2"] - side_error["1"]) / 2
    gm_id1 = column(bias["pair"].gm_id)

    tail_ref = bias["tail_ref"]
    ip = column(bias["ip_eff"]) * np.ones(SAMPLES)
    if tail_ref is not None:
        reference_group = "tail_ref" if "tail_ref" in groups else "tail"
        ip = ip * (1 + column(tail_ref.gm_id) * (d("tail_ref", reference_group) - d("tail", "tail")))
    ib1 = ib2 = column(bias["ib"]) * np.ones(SAMPLES)
    if devices.get("bleed") is not None:
        reference = 1.0
        if "replica" in groups:
            reference = 1 + column(tail_ref.gm_id) * (d("tail_ref", reference_group) - d("replica", "replica"))
        common = d("bleed_diode", "bleed_diode")
        ib1 = column(bias["ib"]) * reference * (1 + gm_id["bleed"] * (common - d("bleed1", "bleed")))
        ib2 = column(bias["ib"]) * reference * (1 + gm_id["bleed"] * (common - d("bleed2", "bleed")))

    side_current = column(bias["side"])
    offset = (d("pair1", "pair") - d("pair2", "pair")) \
        + column(bias["load_current"] / bias["side"]) * delta / (column(share) * gm_id1) \
        + (ib1 - ib2) / (gm_id1 * side_current)

    tail = ip.copy()
    if design.has_subtractors:
        errors = []
        near, far_side = (column(mask) for mask in _own_copies(design))
        for this, other, sign in (("1", "2", 1.0), ("2", "1", -1.0)):
            # the copy of this side's current: from its load, or through its feed copy, the far feed
            # diode, the far copy and the turn
            own = 0.0
            if "sub_copy" in groups:
                own = own + near * gm_id["sub_copy"] * (d("load" + this, "load") - d("sub_copy" + this, "sub_copy"))
            if "sub_far_copy" in groups:
                own = own + far_side * (
                    gm_id["feed_copy"] * (d("load" + this, "load") - d("feed_copy" + this, "feed_copy"))
                    + gm_id["sub_far_copy"] * (d("feed_diode" + this, "feed_diode")
                                               - d("sub_far_copy" + this, "sub_far_copy"))
                    + gm_id["sub_turn"] * (d("sub_turn_diode" + this, "sub_turn_diode")
                                           - d("sub_turn" + this, "sub_turn")))
            far = gm_id["feed_copy"] * (d("load" + other, "load") - d("feed_copy" + other, "feed_copy")) \
                + gm_id["sub_feed_copy"] * (d("feed_diode" + other, "feed_diode")
                                            - d("sub_feed_copy" + other, "sub_feed_copy"))
            errors.append(sign * delta + own - far)
        dead_zone = column(design.idz_ua * 1e-6)
        a = column(design.a)
        limit = column(1e3 * bias["ip"])
        done = np.zeros(point.size, dtype=bool)
        for _ in range(500):
            load_current = tail / 2 - (ib1 + ib2) / 2
            added = sum(np.maximum(0.0, load_current * error - dead_zone) for error in errors)
            updated = np.where(np.isfinite(tail), ip + a * added, np.inf)
            updated = np.where(updated > limit, np.inf, updated)
            settled = np.all((updated == tail) | (np.abs(updated - tail) <= 1e-9 * np.abs(tail)), axis=1)
            # a candidate keeps the tail of the pass where all its samples settled
            tail = np.where(done[:, None], tail, updated)
            done = done | settled
            if np.all(done):
                break
        else:
            point.fail(~done, "the sampled tail current does not settle")
    reference = column(bias["ib"]) if "replica" in groups else 0.0
    idd = supply(tail, ib1 + ib2 if devices.get("bleed") is not None else 0.0, reference)
    # idd_mc is held at the samples' mean plus 3 sigma, the figure that 200 simulated samples confirm
    spread = np.mean(idd, axis=1) + 3 * np.std(idd, axis=1, ddof=1)
    return {"worst_idd": np.max(idd, axis=1), "idd_spread": spread, "idd": idd,
            "offset_sigma": np.std(offset, axis=1, ddof=1) * 1e3}


def _load_current_sigma(point, bias, bleed):
    groups = point.design.groups
    sigma = lambda name: point.sigma(groups[name]) * 1e-3
    tail = 0.0
    if bias["tail_ref"] is not None:
        tail = bias["tail_ref"].gm_id * math.sqrt(2) * sigma("tail")
    reference = 0.0
    if "replica" in groups:
        reference = bias["tail_ref"].gm_id * np.hypot(sigma("replica"), sigma("tail"))
    mirror = bleed.gm_id * np.hypot(sigma("bleed"), sigma("bleed_diode")) if bleed is not None else 0.0
    return np.sqrt((bias["side"] * tail) ** 2 + bias["ib"] ** 2 * (reference ** 2 + mirror ** 2))
