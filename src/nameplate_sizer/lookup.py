"""Lookups in the gm/ID tables: per-width current, gain, fT, capacitance and noise."""

import math
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit

DEFAULT_ROOT = Path("build/tables")
AXES = ("widths", "lengths", "vsb", "vds", "vgs", "noise_vgs")
GRIDDED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd")
NOISE = ("thermal", "flicker_1hz")


class TableError(ValueError):
    pass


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
        self.data = {}
        for key in GRIDDED + NOISE:
            value = np.asarray(arrays[key], dtype=float)
            expected = noise_shape if key in NOISE else shape
            if value.shape != expected:
                raise TableError(f"{path}: {key} has shape {value.shape}, expected {expected}")
            if not np.all(np.isfinite(value)):
                raise TableError(f"{path}: {key} holds points that are not numbers")
            self.data[key] = value

    def where(self):
        return f"{self.device} {self.corner} {self.temp:g} C"


@lru_cache(maxsize=256)
def load(device, corner, temp, root=DEFAULT_ROOT):
    table = Table(Path(root) / device / f"{corner}_{temp}.npz")
    if table.device != device or table.corner != corner or table.temp != float(temp):
        raise TableError(f"{table.path} holds {table.where()}, not {device} {corner} {temp} C")
    return table


def _bracket(axis, value, name, table, shown=None):
    if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
        shown = shown or (lambda v: v)
        raise TableError(f"{table.where()}: {name} = {shown(value):g} is outside the table "
                         f"({shown(axis[0]):g} to {shown(axis[-1]):g})")
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, axis.size - 2))
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(np.clip(fraction, 0.0, 1.0))


def _curves(table, w, l, vds, vsb):
    """Every gridded quantity per um of width against VGS at one (W, L, VDS, VSB).

    Linear in log W, log L, VSB and VDS between grid points.
    """
    wi, wf = _bracket(np.log(table.widths), math.log(w), "W", table, shown=math.exp)
    li, lf = _bracket(np.log(table.lengths), math.log(l), "L", table, shown=math.exp)
    di, df = _bracket(table.vds, vds, "VDS", table)
    si, sf = _bracket(table.vsb, vsb, "VSB", table)
    corners = [(a, b, c, d, aw * bw * cw * dw)
               for a, aw in ((wi, 1 - wf), (wi + 1, wf))
               for b, bw in ((li, 1 - lf), (li + 1, lf))
               for c, cw in ((si, 1 - sf), (si + 1, sf))
               for d, dw in ((di, 1 - df), (di + 1, df))]
    curves = {}
    for key in GRIDDED:
        block = table.data[key]
        curves[key] = sum(weight * block[a, b, c, d] / table.widths[a]
                          for a, b, c, d, weight in corners if weight)
    noise = {}
    for key in NOISE:
        block = table.data[key]
        noise[key] = sum(aw * bw * block[a, b] / table.widths[a]
                         for a, aw in ((wi, 1 - wf), (wi + 1, wf))
                         for b, bw in ((li, 1 - lf), (li + 1, lf)) if aw * bw)
    return curves, noise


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
    table = load(device, corner, temp, root)
    curves, noise = _curves(table, w, l, vds, vsb)
    current = curves["id"]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(current > 0, curves["gm"] / current, 0.0)

    if vgs is None:
        peak = int(np.argmax(ratio))
        if gm_id > ratio[peak] or gm_id <= 0:
            raise TableError(f"{table.where()}: gm/ID = {gm_id:g} /V is outside the device's range "
                             f"(peak {ratio[peak]:.3g} /V at L = {l:g} um)")
        falling = ratio[peak:]
        if gm_id < falling[-1]:
            raise TableError(f"{table.where()}: gm/ID = {gm_id:g} /V is below the table's last point "
                             f"({falling[-1]:.3g} /V at VGS = {table.vgs[-1]:g} V)")
        after = int(np.argmax(falling <= gm_id))
        if after == 0:
            vgs = float(table.vgs[peak])
        else:
            lo, hi = peak + after - 1, peak + after
            fraction = (ratio[lo] - gm_id) / (ratio[lo] - ratio[hi])
            vgs = float(table.vgs[lo] + fraction * (table.vgs[hi] - table.vgs[lo]))
    gi, gf = _bracket(table.vgs, vgs, "VGS", table)

    def at(array):
        return float((1 - gf) * array[gi] + gf * array[gi + 1])

    point = {key: at(curves[key]) for key in GRIDDED}
    if point["id"] <= 0 or point["gds"] <= 0 or point["cgg"] <= 0:
        raise TableError(f"{table.where()}: no current or capacitance at VGS = {vgs:g} V, L = {l:g} um")
    ni, nf = _bracket(table.noise_vgs, vgs, "VGS of the noise sweep", table)
    thermal = (1 - nf) * noise["thermal"][ni] + nf * noise["thermal"][ni + 1]
    flicker = (1 - nf) * noise["flicker_1hz"][ni] + nf * noise["flicker_1hz"][ni + 1]
    return {
        "vgs": vgs,
        "gm_id": point["gm"] / point["id"],
        "id_per_w": point["id"],
        "gm_gds": point["gm"] / point["gds"],
        "ft": point["gm"] / (2 * math.pi * point["cgg"]),
        "cgg_per_w": point["cgg"],
        "thermal_per_w": float(thermal),
        "flicker_1hz_per_w": float(flicker),
    }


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
