"""Lookups in the gm/ID tables: per-width current, gain, fT, capacitance and noise."""

import math
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit

DEFAULT_ROOT = Path("build/tables")
AXES = ("widths", "lengths", "vsb", "vds", "vgs", "noise_vgs")
GRIDDED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd")
NOISE = ("thermal", "flicker_1hz")


class TableError(ValueError):
    pass


RATIOS = ("gm", "gds", "gmb")


class _Quantities:
    """The gridded quantities as they were saved, rebuilt from the prepared form on access."""

    def __init__(self, prepared, noise):
        self.prepared, self.noise = prepared, noise

    def __getitem__(self, key):
        if key in self.noise:
            return self.noise[key]
        column = self.prepared[..., GRIDDED.index(key), :]
        if key == "id":
            return np.exp(column)
        if key in RATIOS:
            return column * np.exp(self.prepared[..., 0, :])
        return column

    def __contains__(self, key):
        return key in self.noise or key in GRIDDED


class Table:
    """One device at one corner and temperature, read from its npz file and checked."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table at {path} (run `make tables`)")
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {key: data[key] for key in data.files}
        except Exception as error:
            raise TableError(f"{path}: not a readable table ({error})") from error
        missing = [key for key in AXES + GRIDDED + NOISE + ("device", "corner", "temp") if key not in arrays]
        if missing:
            raise TableError(f"{path}: missing {', '.join(missing)}")
        self.path = path
        self.device = str(arrays["device"])
        self.corner = str(arrays["corner"])
        self.temp = float(arrays["temp"])
        for key in AXES:
            axis = np.asarray(arrays[key], dtype=float)
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.isfinite(axis)):
                raise TableError(f"{path}: axis {key} is not a list of numbers")
            # widths are the two reference widths, wide first; every other axis rises
            if key != "widths" and not np.all(np.diff(axis) > 0):
                raise TableError(f"{path}: axis {key} is not rising")
            setattr(self, key, axis)
        shape = (self.widths.size, self.lengths.size, self.vsb.size, self.vds.size, self.vgs.size)
        noise_shape = (self.widths.size, self.lengths.size, self.noise_vgs.size)
        raw = {}
        for key in GRIDDED + NOISE:
            value = np.asarray(arrays[key], dtype=float)
            expected = noise_shape if key in NOISE else shape
            if value.shape != expected:
                raise TableError(f"{path}: {key} has shape {value.shape}, expected {expected}")
            if not np.all(np.isfinite(value)):
                raise TableError(f"{path}: {key} holds points that are not numbers")
            raw[key] = value
        # the form that the interpolation uses, side by side so that one gather serves them all
        current = np.maximum(raw["id"], 1e-30)
        self.prepared = np.stack([np.log(current) if key == "id" else raw[key] / current if key in RATIOS
                                  else raw[key] for key in GRIDDED], axis=-2)
        self.data = _Quantities(self.prepared, {key: raw[key] for key in NOISE})
        self.log_widths, self.log_lengths = np.log(self.widths), np.log(self.lengths)

    def where(self):
        return f"{self.device} {self.corner} {self.temp:g} C"


@lru_cache(maxsize=256)
def load(device, corner, temp, root=DEFAULT_ROOT):
    table = Table(Path(root) / device / f"{corner}_{temp}.npz")
    if table.device != device or table.corner != corner or table.temp != float(temp):
        raise TableError(f"{table.path} holds {table.where()}, not {device} {corner} {temp} C")
    return table


def _fractions(axis, values, name, table, shown=None):
    """Lower grid index and fraction of each value along one axis; a value off the axis fails."""
    values = np.asarray(values, dtype=float)
    # the least and greatest decide; a value that is not a number fails both comparisons
    if values.size and not (values.min() >= axis[0] - 1e-9 and values.max() <= axis[-1] + 1e-9):
        inside = np.isfinite(values) & (values >= axis[0] - 1e-9) & (values <= axis[-1] + 1e-9)
        shown = shown or (lambda v: v)
        value = float(values[~inside][0])
        raise TableError(f"{table.where()}: {name} = {shown(value):g} is outside the table "
                         f"({shown(axis[0]):g} to {shown(axis[-1]):g})")
    index = np.searchsorted(axis, values) - 1
    np.clip(index, 0, axis.size - 2, out=index)
    base = axis[index]
    fraction = (values - base) / (axis[index + 1] - base)
    np.clip(fraction, 0.0, 1.0, out=fraction)
    return index, fraction


def _curves(table, w, l, vds, vsb, keys=GRIDDED, vgs_index=None):
    """Gridded quantities per um of width against VGS, one row for each (W, L, VDS, VSB).

    With vgs_index, each row holds only the two VGS grid points from that index up.

    Weights are linear in log W, log L, VSB and VDS between grid points. They are applied to
    log ID, because in weak inversion the current changes about tenfold over one VSB step; gm,
    gds and gmb follow as their ratio to ID, and the capacitances as they are.
    """
    wi, wf = _fractions(table.log_widths, np.log(w), "W", table, shown=math.exp)
    li, lf = _fractions(table.log_lengths, np.log(l), "L", table, shown=math.exp)
    di, df = _fractions(table.vds, vds, "VDS", table)
    si, sf = _fractions(table.vsb, vsb, "VSB", table)
    last = np.array(table.prepared.shape[:4]) - 1
    # an axis on which every row sits on a grid point needs only its lower point
    steps = [((i, 1 - f), (i + 1, f)) if np.any(f) else ((i, 1 - f),)
             for i, f in ((wi, wf), (li, lf), (si, sf), (di, df))]
    indices, weights = [], []
    for a, aw in steps[0]:
        for b, bw in steps[1]:
            for c, cw in steps[2]:
                for d, dw in steps[3]:
                    indices.append((a, b, c, d))
                    weights.append(aw * bw * cw * dw)
    count = len(indices)
    wanted = ("id",) + tuple(key for key in keys if key != "id")
    columns = [GRIDDED.index(key) for key in wanted]
    # every corner of every row in one gather from the flat table
    index = [np.minimum(np.concatenate([corner[axis] for corner in indices]), last[axis]) for axis in range(4)]
    shape = table.prepared.shape
    cell = (((index[0] * shape[1] + index[1]) * shape[2] + index[2]) * shape[3] + index[3]) * shape[4]
    flat = table.prepared.reshape(-1)
    if vgs_index is None:
        offsets = (np.array(columns) * shape[5])[None, :, None] + np.arange(shape[5])[None, None, :]
        block = np.take(flat, cell[:, None, None] * shape[5] + offsets)
    else:
        gate = np.tile(vgs_index, count)[:, None, None] + np.arange(2)[None, None, :]
        block = np.take(flat, (cell[:, None, None] + np.array(columns)[None, :, None]) * shape[5] + gate)
    block = block.reshape(count, w.size, len(columns), block.shape[-1])
    widths = table.widths[index[0]].reshape(count, w.size)
    weights = np.array(weights)
    total = np.einsum("cn,cnkv->nkv", weights, block)
    # per um of width: log ID less the weighted log W, capacitances over W
    current = np.exp(total[:, 0] - np.einsum("cn,cn->n", weights, np.log(widths))[:, None])
    result = {"id": current}
    for position, key in enumerate(wanted[1:], start=1):
        if key in RATIOS:
            result[key] = total[:, position] * current
        else:
            # capacitances interpolate per um of width, as the current does
            result[key] = np.einsum("cn,cnv->nv", weights, block[:, :, position] / widths[:, :, None])
    return {key: result[key] for key in keys}


def _noise(table, w, l, vgs):
    wi, wf = _fractions(np.log(table.widths), np.log(w), "W", table, shown=math.exp)
    li, lf = _fractions(np.log(table.lengths), np.log(l), "L", table, shown=math.exp)
    ni, nf = _fractions(table.noise_vgs, vgs, "VGS of the noise sweep", table)
    result = {}
    for key in NOISE:
        block = table.data[key]
        total = np.zeros(w.size)
        for a, aw in ((wi, 1 - wf), (wi + 1, wf)):
            for b, bw in ((li, 1 - lf), (li + 1, lf)):
                for g, gw in ((ni, 1 - nf), (ni + 1, nf)):
                    weight = aw * bw * gw
                    if np.any(weight):
                        a_ = np.minimum(a, table.widths.size - 1)
                        b_ = np.minimum(b, table.lengths.size - 1)
                        g_ = np.minimum(g, table.noise_vgs.size - 1)
                        total += weight * block[a_, b_, g_] / table.widths[a_]
        result[key] = total
    return result


def _check_sizes(device, w, l):
    if np.ndim(w) == 0 and np.ndim(l) == 0:
        kit.check_size(device, float(w), float(l))
    else:
        kit.check_sizes(device, w, l)


def _vgs_for_current(table, current, target, flag=False):
    """VGS at which each row's current per um reaches its target, in log current.

    A target outside a row's range fails, or with flag is held at the range's end and marked
    False in the second array that comes back."""
    rising = np.maximum.accumulate(current, axis=1)
    count = np.sum(rising < target[:, None], axis=1)
    low, high = count == 0, count == table.vgs.size
    if np.any(low | high) and not flag:
        row = int(np.argmax(low | high))
        edge = "below" if low[row] else "above"
        raise TableError(f"{table.where()}: ID/W = {target[row]:g} A/um is {edge} the table's range "
                         f"({rising[row, 0]:.3g} to {rising[row, -1]:.3g} A/um)")
    hi = np.clip(count, 1, table.vgs.size - 1)
    lo = hi - 1
    rows = np.arange(target.size)
    log_lo, log_hi = np.log(rising[rows, lo]), np.log(rising[rows, hi])
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.clip((np.log(target) - log_lo) / (log_hi - log_lo), 0.0, 1.0)
    vgs = table.vgs[lo] + np.nan_to_num(fraction) * (table.vgs[hi] - table.vgs[lo])
    return (vgs, ~(low | high)) if flag else vgs


def _vgs_for_gm_id(table, ratio, target, l):
    """VGS on the falling side of each row's gm/ID curve, past its weak-inversion peak."""
    rows = np.arange(target.size)
    peak = np.argmax(ratio, axis=1)
    peak_value = ratio[rows, peak]
    bad = (target > peak_value) | (target <= 0)
    if np.any(bad):
        row = int(np.argmax(bad))
        raise TableError(f"{table.where()}: gm/ID = {target[row]:g} /V is outside the device's range "
                         f"(peak {peak_value[row]:.3g} /V at L = {l[row]:g} um)")
    last = ratio[:, -1]
    if np.any(target < last):
        row = int(np.argmax(target < last))
        raise TableError(f"{table.where()}: gm/ID = {target[row]:g} /V is below the table's last point "
                         f"({last[row]:.3g} /V at VGS = {table.vgs[-1]:g} V)")
    columns = np.arange(table.vgs.size)[None, :]
    after = np.argmax((ratio <= target[:, None]) & (columns >= peak[:, None]), axis=1)
    at_peak = after == peak
    hi = np.where(at_peak, peak, after)
    lo = np.where(at_peak, peak, after - 1)
    span = ratio[rows, lo] - ratio[rows, hi]
    fraction = np.where(at_peak, 0.0, (ratio[rows, lo] - target) / np.where(at_peak, 1.0, span))
    return table.vgs[lo] + fraction * (table.vgs[hi] - table.vgs[lo])


def lookup_arrays(device, corner, temp, l, vds, vsb=0.0, vgs=None, id_per_w=None, gm_id=None,
                  w=5.0, root=DEFAULT_ROOT, noise=False, current_only=False, flag=False):
    """Array form of lookup: every argument broadcasts, and the result holds arrays of that shape.

    The bias is given by exactly one of VGS, ID/W (A/um, the inverse lookup) or gm/ID (on the
    falling side of the weak-inversion peak). Magnitudes for a PMOS. Besides lookup's figures it
    returns gm, gds, gmb, cgs, cgd, cdg and cdd per um, with cdg negative as ngspice gives it for
    either polarity. The current is interpolated in log ID along VGS, and every other quantity as
    its ratio to ID or, for the capacitances, as it is. With current_only, only VGS, ID/W and
    gm/ID come back, which is all that a bias search needs.
    With flag, an ID/W outside the table, not positive or not a number does not fail: it is held
    at the table's end and the result's `inside` array marks it False, so that one bad row of a
    batch of candidates does not stop the others.
    """
    given = [(name, value) for name, value in (("vgs", vgs), ("id_per_w", id_per_w), ("gm_id", gm_id))
             if value is not None]
    if len(given) != 1:
        raise TableError(f"{device}: give exactly one of VGS, ID/W and gm/ID")
    kind, bias = given[0]
    _check_sizes(device, w, l)
    arrays = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (w, l, vds, vsb, bias)))
    shape = arrays[0].shape
    w, l, vds, vsb, bias = (a.ravel() for a in arrays)
    unusable = ~np.isfinite(bias) | ((bias <= 0) if kind == "id_per_w" else False)
    if flag and np.any(unusable):
        bias = np.where(unusable, 1e-12 if kind == "id_per_w" else 0.0, bias)
    if not np.all(np.isfinite(bias)):
        raise TableError(f"{device} {corner} {temp:g} C: {kind} holds a value that is not a number")
    table = load(device, corner, temp, root)
    keys = ("id", "gm") if current_only else GRIDDED
    if kind == "vgs":
        # a given VGS needs only the two grid points around it
        vgs = bias
        gi, gf = _fractions(table.vgs, vgs, "VGS", table)
        curves = _curves(table, w, l, vds, vsb, keys=keys, vgs_index=gi)
        lower, upper = 0, 1
    else:
        # the current alone finds VGS; every quantity is then gathered at the two grid points around it
        if kind == "id_per_w":
            if np.any(bias <= 0):
                raise TableError(f"{table.where()}: ID/W = {bias[bias <= 0][0]:g} A/um is not positive")
            current = _curves(table, w, l, vds, vsb, keys=("id",))["id"]
            vgs = _vgs_for_current(table, current, bias, flag=flag)
            if flag:
                vgs, inside = vgs
                inside &= ~unusable
        else:
            curves = _curves(table, w, l, vds, vsb, keys=("id", "gm"))
            current = curves["id"]
            with np.errstate(divide="ignore", invalid="ignore"):
                ratio = np.where(current > 0, curves["gm"] / np.where(current > 0, current, 1.0), 0.0)
            vgs = _vgs_for_gm_id(table, ratio, bias, l)
        gi, gf = _fractions(table.vgs, vgs, "VGS", table)
        curves = _curves(table, w, l, vds, vsb, keys=keys, vgs_index=gi)
        lower, upper = 0, 1
    current = curves["id"]

    def along(array):
        return (1 - gf) * array[:, lower] + gf * array[:, upper]

    low, high = current[:, lower], current[:, upper]
    if np.any((low <= 0) | (high <= 0)):
        row = int(np.argmax((low <= 0) | (high <= 0)))
        raise TableError(f"{table.where()}: no current at VGS = {vgs[row]:g} V, L = {l[row]:g} um")
    drain = np.exp((1 - gf) * np.log(low) + gf * np.log(high))
    if current_only:
        point = {"vgs": vgs, "id_per_w": drain, "gm_id": along(curves["gm"] / current)}
        if flag:
            point["inside"] = inside if kind == "id_per_w" else ~unusable
        return {key: value.reshape(shape) for key, value in point.items()}
    per_current = {}
    for key in ("gm", "gds", "gmb"):
        per_current[key] = along(curves[key] / current)
    point = {
        "vgs": vgs,
        "id_per_w": drain,
        "gm_per_w": per_current["gm"] * drain,
        "gds_per_w": per_current["gds"] * drain,
        "gmb_per_w": per_current["gmb"] * drain,
        "cgg_per_w": along(curves["cgg"]),
        "cgs_per_w": along(curves["cgs"]),
        "cgd_per_w": along(curves["cgd"]),
        "cdg_per_w": along(curves["cdg"]),
        "cdd_per_w": along(curves["cdd"]),
    }
    if np.any(point["gds_per_w"] <= 0) or np.any(point["cgg_per_w"] <= 0):
        row = int(np.argmax((point["gds_per_w"] <= 0) | (point["cgg_per_w"] <= 0)))
        raise TableError(f"{table.where()}: no output conductance or capacitance at VGS = {vgs[row]:g} V, "
                         f"L = {l[row]:g} um")
    point["gm_id"] = per_current["gm"]
    point["gm_gds"] = per_current["gm"] / per_current["gds"]
    point["ft"] = point["gm_per_w"] / (2 * math.pi * point["cgg_per_w"])
    if noise:
        densities = _noise(table, w, l, vgs)
        point["thermal_per_w"] = densities["thermal"]
        point["flicker_1hz_per_w"] = densities["flicker_1hz"]
    if flag:
        point["inside"] = inside if kind == "id_per_w" else ~unusable
    return {key: value.reshape(shape) for key, value in point.items()}


def peak_gm_id(device, corner, temp, l, vds, vsb=0.0, w=5.0, root=DEFAULT_ROOT):
    """The weak-inversion peak of gm/ID over the table's VGS sweep, 1 / (n UT); arrays broadcast."""
    _check_sizes(device, w, l)
    arrays = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (w, l, vds, vsb)))
    shape = arrays[0].shape
    w, l, vds, vsb = (a.ravel() for a in arrays)
    table = load(device, corner, temp, root)
    curves = _curves(table, w, l, vds, vsb, keys=("id", "gm"))
    current = curves["id"]
    # currents a trillion times below the sweep's largest are leakage, and their ratio is noise
    usable = current > 1e-12 * np.max(current, axis=1, keepdims=True)
    ratio = np.where(usable, curves["gm"] / np.where(usable, current, 1.0), 0.0)
    return np.max(ratio, axis=1).reshape(shape)


SCALAR_FIGURES = ("vgs", "gm_id", "id_per_w", "gm_gds", "ft", "cgg_per_w", "thermal_per_w",
                  "flicker_1hz_per_w")


def lookup(device, corner, temp, l, vds, vsb=0.0, gm_id=None, vgs=None, w=5.0, root=DEFAULT_ROOT):
    """Figures of one finger of width w at a bias point given by gm/ID or by VGS (magnitudes for a
    PMOS).

    Returns VGS, gm/ID, ID/W (A/um), gm/gds, fT (Hz), cgg/W (F/um) and the drain current noise
    densities per um of width (A^2/Hz/um): thermal, and flicker at 1 Hz. The noise comes from
    the table's own noise sweep at VSB = 0 and its fixed VDS.
    """
    kit.check_size(device, w, l)
    if (gm_id is None) == (vgs is None):
        raise TableError(f"{device}: give exactly one of gm/ID and VGS")
    point = lookup_arrays(device, corner, temp, l, vds, vsb, vgs=vgs, gm_id=gm_id, w=w, root=root,
                          noise=True)
    return {key: float(point[key]) for key in SCALAR_FIGURES}


def worst(device, corners, temps, figure, pick, root=DEFAULT_ROOT, **point):
    """The corner and temperature where a looked-up figure is least (pick=min) or greatest (max)."""
    if pick not in (min, max):
        raise TableError("pick must be min or max")
    results = []
    for corner in corners:
        for temp in temps:
            value = lookup(device, corner, temp, root=root, **point)[figure]
            results.append((value, corner, temp))
    if not results:
        raise TableError(f"{device}: no corner to compare")
    value, corner, temp = pick(results, key=lambda item: item[0])
    return corner, temp, value
