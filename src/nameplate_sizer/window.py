"""The vcm window: the range of output common mode that keeps the pair, the tail and the output
devices in saturation at one corner point."""

import numpy as np

from .slew import SWING


def _vcm_window(point, bias, out_load, out_feed, detail):
    design = point.design
    vdd = design.vdd
    pair, load = bias["pair"], bias["load"]
    bounds_low = {"tail": pair.vgs + (bias["tail_ref"].vdsat if bias["tail_ref"] else 0.0),
                  "output sink": SWING + out_feed.vdsat}
    bounds_high = {"pair drain": bias["u_load"] + pair.vgs - pair.vdsat,
                   "output source": vdd - SWING - out_load.vdsat}
    low_names, high_names = list(bounds_low), list(bounds_high)
    lows = np.stack([np.broadcast_to(bounds_low[name], (point.size,)) for name in low_names])
    highs = np.stack([np.broadcast_to(bounds_high[name], (point.size,)) for name in high_names])
    low, high = np.max(lows, axis=0), np.min(highs, axis=0)
    low_by = np.array(low_names, dtype=object)[np.argmax(lows, axis=0)]
    high_by = np.array(high_names, dtype=object)[np.argmin(highs, axis=0)]
    if design.polarity == "pmos_pair":
        low, high, low_by, high_by = vdd - high, vdd - low, high_by, low_by
    return {"low": low, "high": high, "low_by": low_by, "high_by": high_by}
