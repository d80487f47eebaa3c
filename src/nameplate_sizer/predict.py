"""Every binding row of adaptive_ota predicted from our gm/ID tables, mismatch fits and kit files.

We solve the quiescent bias of each device group at a corner point, build the small-signal
poles of the load, feed and output nodes, and derive gain, UGF, both phase margins, slew,
offset and supply current from them. The PMOS-pair circuit is the mirror image of the NMOS-pair
one, so both are worked in one frame: u is the voltage above the pair's own rail (vss for an
NMOS pair, vdd for a PMOS pair), X devices are of the pair's type and Y devices of the loads'.
"""

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import decks, kit, lookup, pelgrom, subtractor
from .design import Group, IdealCm, SenseCm, stack

BOLTZMANN_OVER_Q = 8.617333262e-5
POINTS = tuple((corner, temp) for corner in decks.CORNERS for temp in decks.TEMPS)
SAMPLES = 40
SEED = 20261223
SWING = 0.3           # each output and the conducting input sit this far from vcm in a slew step
SLEW_STEPS = 16       # tail currents tried from Ip to SLEW_TOP times Ip; the limit is interpolated between them
SLEW_TOP = 40.0
NOT_CARRIED = -math.inf  # the margin of a device that cannot carry a slew current
BIAS_PASSES = 20
DAMPED_AFTER = 6
CROSSOVER_STEPS = 48   # bisections over ten decades of omega: 1e-14 of the crossover in the end
SOURCE_STEPS = 9    # source voltages tried for the conducting pair device in a slew
# "kit" is the temperature law that the kit's model files write down, "ngspice" the one that
# ngspice applies to them (seen in runs of each resistor from -40 to 85 C)
RESISTOR_LAWS = ("kit", "ngspice")
NOT_PREDICTED = {}
ROWS = ("idd", "idd_mc", "idd_floor", "gain", "ugf", "phase_margin", "cm_phase_margin", "slew_rise",
        "slew_fall", "offset_sigma", "offset_systematic", "startup")


class PredictionError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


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


@dataclass
class Device:
    """Figures of one device group at its bias, totals for one device of the group; each field is
    a number or an array with the candidates on its first axis."""

    vgs: object
    vds: object
    current: object
    gm: object
    gds: object
    cgg: object
    cgd: object
    gm_id: object
    n: object
    temp: float

    @property
    def vdsat(self):
        # EKV: 2 UT sqrt(IC + 1/4) + 3 UT, written with gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC)))
        return 2 / (self.n * self.gm_id) + 2 * thermal_voltage(self.temp)


@lru_cache(maxsize=4096)
def _slope_factor(device, corner, temp, l, w, vds, root):
    peak = float(lookup.peak_gm_id(device, corner, temp, l=l, vds=vds, w=w, root=Path(root)))
    return 1 / (peak * thermal_voltage(temp))


# the diode curve per um of each (W, L) met so far, for each device, corner point and tables
_DIAGONALS = {}
_PEAKS = {}     # the weak-inversion peak of gm/ID of each (W, L) met so far


def _per_size(store, group, compute):
    """A figure of each candidate's finger size, computed once for each size the store has not
    met: compute(w, l) takes arrays of the new sizes and gives one row for each."""
    sizes = np.broadcast_arrays(np.asarray(group.w, dtype=float), np.asarray(group.l, dtype=float))
    keys = list(zip(sizes[0].ravel().tolist(), sizes[1].ravel().tolist()))
    missing = sorted(set(key for key in keys if key not in store))
    if missing:
        w, l = (np.array(column) for column in zip(*missing))
        store.update(zip(missing, compute(w, l)))
    values = np.array([store[key] for key in keys])
    return values.reshape(sizes[0].shape + values.shape[1:])


def _lead(value, ndim):
    """A number, or an array with the candidates on its first axis, shaped to broadcast against an
    array of ndim axes whose first axis is the candidates."""
    value = np.asarray(value, dtype=float)
    if value.ndim == 0 or value.ndim >= ndim:
        return value
    return value.reshape(value.shape + (1,) * (ndim - value.ndim))


def _per_candidate(mask, size):
    """A mask over any extra axes reduced to one entry per candidate."""
    mask = np.asarray(mask, dtype=bool)
    if mask.ndim == 0:
        return np.full(size, bool(mask))
    return mask.reshape(mask.shape[0], -1).any(axis=1)


def _interp_rows(x, xp, fp):
    """np.interp for each candidate's row: x has the candidates first, xp is (candidates, V) or (V,)
    and rising, fp is (V,). Values beyond xp are held at its ends."""
    x = np.asarray(x, dtype=float)
    xp = np.atleast_2d(xp)
    flat = x.reshape(xp.shape[0], -1) if xp.shape[0] > 1 else x.reshape(1, -1)
    count = np.sum(xp[:, None, :] <= flat[:, :, None], axis=-1)
    hi = np.clip(count, 1, xp.shape[1] - 1)
    lo = hi - 1
    x_lo, x_hi = np.take_along_axis(xp, lo, axis=1), np.take_along_axis(xp, hi, axis=1)
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(x_hi > x_lo, (flat - x_lo) / (x_hi - x_lo), 0.0)
    fraction = np.clip(fraction, 0.0, 1.0)
    return (fp[lo] + fraction * (fp[hi] - fp[lo])).reshape(x.shape)


def _take(value, rows):
    """The entries of a per-candidate array for the candidates `rows` (all with None)."""
    if rows is None or np.ndim(value) == 0:
        return value
    return np.asarray(value)[rows]


def _size(group, mask):
    """'fingers x W/L um' of the first candidate that mask marks."""
    index = int(np.argmax(_per_candidate(mask, np.size(group.w)))) if np.ndim(group.w) else 0
    pick = lambda value: np.ravel(value)[index] if np.ndim(value) else value
    return f"{int(pick(group.fingers))} x {float(pick(group.w)):g}/{float(pick(group.l)):g} um"


class Point:
    """One corner point of one design or of a batch of candidates (see design.stack): tables, fits
    and the kit's junctions at that corner.

    With a batch, a candidate whose bias leaves the tables or does not settle is marked in `bad`
    with its reason in `failures`, and the others go on; predict_point turns such a mark into an
    error for a single design."""

    def __init__(self, design, corner, temp, fits, root, resistor_corner="nom", kit_name="sky130A",
                 resistor_law="kit"):
        kit.kit_dir(kit_name)
        if resistor_law not in RESISTOR_LAWS:
            raise PredictionError(f"unknown resistor law {resistor_law!r}: expected one of {', '.join(RESISTOR_LAWS)}")
        self.resistor_law = resistor_law
        self.design, self.corner, self.temp = design, corner, temp
        self.fits, self.root, self.resistor_corner = fits, Path(root), resistor_corner
        self.kit_name = kit_name
        self.ut = thermal_voltage(temp)
        self.size = design.size
        self.bad = np.zeros(self.size, dtype=bool)
        self.failures = []    # (mask over the candidates, reason)
        self.notes = []       # (mask over the candidates, note)
        self._cache = {}

    def fail(self, mask, reason, rows=None):
        mask = self._whole(_per_candidate(mask, self.size if rows is None else len(rows)), rows)
        if np.any(mask):
            self.bad |= mask
            self.failures.append((mask, reason))

    def note(self, mask, text):
        mask = _per_candidate(mask, self.size)
        if np.any(mask):
            self.notes.append((mask, text))

    def _whole(self, mask, rows):
        """A mask over the candidates `rows` spread over the whole batch."""
        if rows is None:
            return mask
        whole = np.zeros(self.size, dtype=bool)
        whole[rows] = mask
        return whole

    def _cached(self, key, make):
        if key not in self._cache:
            self._cache[key] = make()
        return self._cache[key]

    # device figures

    def table(self, group):
        return lookup.load(group.device, self.corner, self.temp, self.root)

    def clip_vds(self, group, vds):
        axis = self.table(group).vds
        return np.clip(vds, axis[0], axis[-1])

    def clip_vsb(self, group, vsb):
        axis = self.table(group).vsb
        return np.clip(vsb, axis[0], axis[-1])

    def slope_factor(self, group, vds=0.6):
        if not np.ndim(group.w) and not np.ndim(group.l):
            return _slope_factor(group.device, self.corner, self.temp, group.l, group.w, vds, str(self.root))

        def make():
            def compute(w, l):
                return lookup.peak_gm_id(group.device, self.corner, self.temp, l=l, vds=vds, w=w, root=self.root)
            peak = _per_size(_PEAKS.setdefault((group.device, self.corner, self.temp, vds, str(self.root)), {}),
                             group, compute)
            return 1 / (peak * self.ut)
        return self._cached(("n", id(group), vds), make)

    def at(self, group, vds, vsb=0.0, vgs=None, current=None, current_only=False, rows=None):
        """A group's device at a VGS or a drain current (A), as arrays with the candidates first,
        for every candidate or for those in `rows`. A current that the table cannot give marks the
        candidate bad."""
        bias = vgs if current is None else current
        ndim = max(np.ndim(vds), np.ndim(vsb), np.ndim(bias), 1)
        w, l = _lead(_take(group.w, rows), ndim), _lead(_take(group.l, rows), ndim)
        vds = self.clip_vds(group, np.asarray(vds, dtype=float))
        vsb = self.clip_vsb(group, np.asarray(vsb, dtype=float))
        given = {"vgs": vgs} if current is None else {"id_per_w": np.asarray(current)
                                                      / _lead(_take(group.width, rows), ndim)}
        point = lookup.lookup_arrays(group.device, self.corner, self.temp, l=l, vds=vds, vsb=vsb, w=w,
                                     root=self.root, current_only=current_only, flag=True, **given)
        inside = point.pop("inside")
        if not np.all(inside):
            whole = self._whole(_per_candidate(~inside, inside.shape[0] if inside.ndim else 1), rows)
            self.fail(whole, f"{group.device} {self.corner} {self.temp:g} C: a current outside the table "
                             f"for {_size(group, whole)}")
        return point

    def device(self, group, vds, vsb=0.0, vgs=None, current=None, rows=None):
        point = self.at(group, vds, vsb, vgs=vgs, current=current, rows=rows)
        ndim = point["vgs"].ndim
        width = _lead(_take(group.width, rows), ndim)
        return Device(vgs=point["vgs"], vds=vds, current=point["id_per_w"] * width,
                      gm=point["gm_per_w"] * width, gds=point["gds_per_w"] * width,
                      cgg=point["cgg_per_w"] * width, cgd=point["cgd_per_w"] * width,
                      gm_id=point["gm_id"], n=_lead(_take(self.slope_factor(group), rows), ndim), temp=self.temp)

    def diagonal(self, group):
        """VGS and drain current of a diode of the group (VDS = VGS) over the table's VGS grid; the
        current has the candidates first. The current per um of each finger size is kept for the
        process's life, because a search meets the same sizes again and again."""
        def make():
            table = self.table(group)
            # a diode of this block cannot hold more than the supply across it
            top = float(np.max(self.design.vdd)) + 1e-9
            vgs = table.vgs[(table.vgs > 0) & (table.vgs <= top)]

            def compute(w, l):
                unit = Group(group.device, w, l, np.ones(w.size, dtype=int))
                gate = np.broadcast_to(vgs, (w.size, vgs.size))
                return self.at(unit, self.clip_vds(unit, gate), 0.0, vgs=gate, current_only=True)["id_per_w"]
            per_w = _per_size(_DIAGONALS.setdefault((group.device, self.corner, self.temp, top, str(self.root)), {}),
                              group, compute)
            carried = per_w * _lead(group.width, per_w.ndim)
            return vgs, np.maximum.accumulate(carried, axis=-1)
        return self._cached(("diagonal", id(group)), make)

    def diode(self, group, current, rows=None):
        vgs, carried = self.diagonal(group)
        if carried.ndim > 1:
            carried = _take(carried, rows)
        current = np.asarray(current, dtype=float)
        ndim = max(current.ndim, carried.ndim - 1)
        low, high = _lead(carried[..., 0], ndim), _lead(carried[..., -1], ndim)
        outside = (current < low) | (current > high) | ~np.isfinite(current)
        if np.any(outside):
            shape = np.broadcast(current, low).shape
            outside = np.broadcast_to(outside, shape)
            bad = float(np.broadcast_to(current, shape)[outside][0])
            whole = self._whole(_per_candidate(outside, shape[0] if shape else 1), rows)
            self.fail(whole, f"{group.device} {self.corner} {self.temp:g} C: a diode of {_size(group, whole)} "
                               f"cannot carry {bad:.3g} A ({float(np.min(carried[..., 0])):.3g} "
                               f"to {float(np.max(carried[..., -1])):.3g} A in the table)")
        clipped = np.clip(current, low, high)
        gate = _interp_rows(np.log(np.maximum(clipped, 1e-30)), np.log(carried), vgs)
        return self.device(group, self.clip_vds(group, gate), vgs=gate, rows=rows)

    def capped_diode(self, group, current):
        """A diode at a current that may pass what the group can carry; such entries are capped
        at nine tenths of its current at the table's top VGS and reported as not carried. A
        current below the table's first positive VGS sits there, which only a leaky corner needs."""
        carried = self.diagonal(group)[1]
        current = np.asarray(current, dtype=float)
        ndim = max(current.ndim, carried.ndim - 1)
        cap = _lead(0.9 * carried[..., -1], ndim)
        return self.diode(group, np.clip(current, _lead(carried[..., 0], ndim), cap)), current <= cap

    def copy(self, group, diode, vds, rows=None):
        """A mirror output of a diode's group at the diode's VGS."""
        return self.device(group, vds, vgs=diode.vgs, rows=rows)

    def sigma(self, group):
        """sigma(VT) of one device of the group, mV, from the geometry term of our own fit."""
        if group.device not in self.fits:
            raise PredictionError(f"no mismatch fit for {group.device}")

        def make():
            try:
                return pelgrom.sigma_vt_mv(self.fits[group.device], group.w, group.l, group.fingers)
            except pelgrom.FitError as error:
                raise PredictionError(str(error)) from error
        return self._cached(("sigma", id(group)), make)

    def drain_cap(self, group, reverse):
        """Drain junction of one device of the group at a reverse bias (V)."""
        def make():
            names = ("cj", "cjsw", "cjswg", "pb", "pbsw", "pbswg", "mj", "mjsw", "mjswg")
            if not np.ndim(group.w) and not np.ndim(group.l):
                card = kit.junction(group.device, self.corner, w=group.w, l=group.l, kit=self.kit_name)
                return {name: getattr(card, name) for name in names}
            kit.check_sizes(group.device, group.w, group.l, self.kit_name)
            # one card for each model bin that the batch's sizes fall in
            index = kit.bin_index(group.device, group.w, group.l, self.kit_name)
            bins = np.unique(index)
            cards = [kit.junction_by_bin(group.device, self.corner, int(b), self.kit_name) for b in bins]
            where = np.searchsorted(bins, index)
            return {name: np.array([card[name] for card in cards])[where] for name in names}
        junction = self._cached(("junction", id(group)), make)
        depth = self.design.diffusion_um
        fingers = np.asarray(group.fingers)
        joined = (not group.separate) & (fingers > 1)
        stripes = np.where(joined, (fingers + 1) // 2, fingers)
        inner = np.where(joined, fingers // 2, 0)
        reverse = np.maximum(np.asarray(reverse, dtype=float), 0.0)
        area = junction["cj"] / (1 + reverse / junction["pb"]) ** junction["mj"]
        side = junction["cjsw"] / (1 + reverse / junction["pbsw"]) ** junction["mjsw"]
        edge = junction["cjswg"] / (1 + reverse / junction["pbswg"]) ** junction["mjswg"]
        # an end stripe has one gate edge and three free sides, a shared inner one two gate edges
        ends = stripes - inner
        one = group.w * depth * area + (2 * depth + group.w) * side + group.w * edge
        shared = group.w * depth * area + 2 * depth * side + 2 * group.w * edge
        total = ends * one + inner * shared
        return float(total) if np.ndim(total) == 0 else total

    # the bias core

    def ohms_factor(self, resistor, temp=None):
        temp = self.temp if temp is None else temp
        if self.resistor_law == "kit":
            return resistor.ohms_factor(temp)
        # ngspice drops the temperature law of a resistor whose value is an expression of node
        # voltages (the xhrpoly body), and it ignores the n-well model's tref and refers it to 27 C
        if resistor.kind == "xhrpoly":
            return 1.0
        delta = temp - 27
        return 1 + resistor.tc1 * delta + resistor.tc2 * delta ** 2

    def ip(self):
        design = self.design
        ip = design.ip_ua * 1e-6
        if design.core is None:
            return ip
        core = design.core
        device = core.device
        n_ratio = self.slope_factor(device) / _slope_factor(device.device, "tt", 27, device.l, device.w, 0.6,
                                                            str(self.root))
        total = sum(share for _, share in core.resistors)
        resistance = 0.0
        for kind, share in core.resistors:
            part = kit.resistor(kind, self.resistor_corner, kit=self.kit_name)
            base = kit.resistor(kind, "nom", kit=self.kit_name)
            resistance += share * part.sheet_ohm * self.ohms_factor(part) / (base.sheet_ohm * self.ohms_factor(base, 27))
        return ip * (self.temp + 273.15) / 300.15 * n_ratio * total / resistance


def _bias(point):
    """Quiescent currents and node voltages in the u frame, with the tail and bleed compression.

    Each pass works only on the candidates that have not settled, and each candidate keeps the
    figures of the pass where it settled, so its figures do not depend on the batch it is in."""
    design, groups = point.design, point.design.groups
    size = point.size
    vcm = design.vcm if design.polarity == "nmos_pair" else design.vdd - design.vcm
    vcm = np.broadcast_to(np.asarray(vcm, dtype=float), (size,))
    vdd = np.broadcast_to(np.asarray(design.vdd, dtype=float), (size,))
    beta = np.broadcast_to(np.asarray(design.beta, dtype=float), (size,))
    body_on_source = design.polarity == "pmos_pair"
    ip = np.broadcast_to(np.asarray(point.ip(), dtype=float), (size,))
    tail_ref = point.diode(groups["tail"], ip) if "tail" in groups else None
    replica = "replica" in groups
    bleed_ratio = (groups["bleed"].width / groups["bleed_diode"].width) if design.has_bleed else None
    # the first guess of the tail node: the pair's VGS at its quiescent current, drain half way up
    guess = point.device(groups["pair"], vds=vdd / 2, vsb=0.0 if body_on_source else np.maximum(vcm - 0.35, 0.0),
                         current=ip / 2)
    state = {"u_tail": vcm - guess.vgs, "compression": np.ones(size), "bleed_compression": np.ones(size)}
    kept = {}     # every figure of the pass that each candidate settled in

    def put(name, rows, value):
        if name not in kept:
            kept[name] = np.zeros(size)
        kept[name][rows] = value

    def put_device(name, rows, device):
        for field in ("vgs", "vds", "current", "gm", "gds", "cgg", "cgd", "gm_id", "n"):
            put(f"{name}.{field}", rows, np.broadcast_to(getattr(device, field), (len(rows),)))

    rows = np.arange(size)
    for passes in range(BIAS_PASSES):
        u_tail, compression, bleed_compression = (state[key][rows] for key in
                                                  ("u_tail", "compression", "bleed_compression"))
        ip_eff = ip[rows] * compression
        tracking = compression if replica else 1.0
        ib = beta[rows] * ip[rows] / 2 * tracking * bleed_compression
        side = ip_eff / 2
        load_current = side - ib
        off = load_current <= 0
        if np.any(off):
            index = int(np.argmax(off))
            point.fail(off, f"the bleed takes the whole side current ({float(ib[index]) * 1e6:.3g} of "
                            f"{float(side[index]) * 1e6:.3g} uA), so the loads are off", rows=rows)
            load_current = np.where(off, 0.1 * side, load_current)
        load = point.diode(groups["load"], load_current, rows=rows)
        u_load = vdd[rows] - load.vgs
        pair = point.device(groups["pair"], vds=u_load - u_tail, vsb=0.0 if body_on_source else u_tail,
                            current=side, rows=rows)
        u_tail_new = vcm[rows] - pair.vgs
        compression_new, bleed_new = compression, bleed_compression
        if tail_ref is not None:
            tail = point.device(groups["tail"], vds=u_tail_new, vgs=tail_ref.vgs[rows], rows=rows)
            floor = point.table(groups["tail"]).vds[0]
            compression_new = tail.current / tail_ref.current[rows]
            compression_new = np.where(u_tail_new < floor, compression_new * np.maximum(u_tail_new, 0.0) / floor,
                                       compression_new)
        if design.has_bleed:
            bleed_ref = point.diode(groups["bleed_diode"], beta[rows] * ip[rows] / 2 * tracking, rows=rows)
            bleed = point.copy(groups["bleed"], bleed_ref, vds=load.vgs, rows=rows)
            bleed_new = bleed.current / (bleed_ref.current * _take(bleed_ratio, rows))
            put_device("bleed_ref", rows, bleed_ref)
        for name, value in (("ip_eff", ip_eff), ("ib", ib), ("side", side), ("load_current", load_current),
                            ("u_load", u_load), ("u_tail", u_tail_new), ("compression", compression_new),
                            ("bleed_compression", bleed_new)):
            put(name, rows, value)
        put_device("load", rows, load)
        put_device("pair", rows, pair)
        settled = ((np.abs(u_tail_new - u_tail) < 1e-3) & (np.abs(compression_new - compression) < 1e-3)
                   & (np.abs(bleed_new - bleed_compression) < 1e-3)) | point.bad[rows]
        for key, value, old in (("u_tail", u_tail_new, u_tail), ("compression", compression_new, compression),
                                ("bleed_compression", bleed_new, bleed_compression)):
            state[key] = state[key].copy()
            # a tail pressed below its saturation swings about its fixed point; past DAMPED_AFTER
            # passes each pass moves only half way, which settles it
            state[key][rows] = value if passes < DAMPED_AFTER else (value + old) / 2
        rows = rows[~settled]
        if rows.size == 0:
            break
    else:
        point.fail(rows_mask(rows, size), f"the quiescent point does not settle in {BIAS_PASSES} passes")

    def device(name):
        return Device(**{field: kept[f"{name}.{field}"] for field in
                         ("vgs", "vds", "current", "gm", "gds", "cgg", "cgd", "gm_id", "n")}, temp=point.temp)

    load, pair = device("load"), device("pair")
    headroom = kept["u_load"] - kept["u_tail"] - pair.vdsat
    if np.any(headroom < 0):
        short = float(-headroom[int(np.argmax(headroom < 0))])
        point.note(headroom < 0, f"pair {short * 1e3:.0f} mV short of saturation at {point.corner} {point.temp} C "
                                 f"(vcm outside its window there)")
    return {
        "vcm_u": vcm, "ip": ip, "ip_eff": kept["ip_eff"], "ib": kept["ib"], "side": kept["side"],
        "load_current": kept["load_current"], "u_load": kept["u_load"], "u_tail": kept["u_tail"], "load": load,
        "pair": pair, "tail_ref": tail_ref, "bleed_ref": device("bleed_ref") if design.has_bleed else None,
        "compression": kept["compression"], "bleed_compression": kept["bleed_compression"],
        "body_on_source": body_on_source,
    }


def rows_mask(rows, size):
    mask = np.zeros(size, dtype=bool)
    mask[rows] = True
    return mask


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


def transfer(stages, omega):
    """Product of the stage factors at j omega: ('integrator', gm, g, c), ('pole', p), ('doublet', p).

    A doublet is the feed path's pole at p with the zero at 2 p that the direct path adds.
    """
    s = 1j * omega
    value = 1.0 + 0j
    for stage in stages:
        if stage[0] == "integrator":
            _, gm, conductance, capacitance = stage
            value *= gm / (conductance + s * capacitance)
        elif stage[0] == "pole":
            value *= 1 / (1 + s / stage[1])
        elif stage[0] == "doublet":
            value *= (1 + s / (2 * stage[1])) / (1 + s / stage[1])
        else:
            raise PredictionError(f"unknown loop stage {stage[0]!r}")
    return value


def crossover(stages):
    """Unity-gain angular frequency of a falling magnitude, by bisection in log omega.

    Stage values may be arrays of candidates: the result is then an array with NaN where the
    magnitude is below unity from the start, and for numbers None there."""
    shape = np.broadcast(*(np.asarray(value) for stage in stages for value in stage[1:])).shape \
        if stages else ()
    low, high = np.full(shape, 1e2), np.full(shape, 1e12)
    below = np.abs(transfer(stages, low)) < 1
    for _ in range(CROSSOVER_STEPS):
        middle = np.sqrt(low * high)
        above = np.abs(transfer(stages, middle)) > 1
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    omega = np.where(below, np.nan, np.sqrt(low * high))
    if omega.ndim == 0:
        return None if bool(below) else float(omega)
    return omega


def phase_margin(stages):
    """Crossover (rad/s) and phase margin (deg) of a loop given as stages; (None, None) if below
    unity, or NaN entries for a batch."""
    omega = crossover(stages)
    if omega is None:
        return None, None
    margin = 180.0 + np.degrees(np.angle(transfer(stages, np.where(np.isnan(omega), 1.0, omega))))
    if np.ndim(omega) == 0:
        return omega, float(margin)
    return omega, np.where(np.isnan(omega), np.nan, margin)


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
    c_load = (load.cgg + out_load.cgg + feed_copy.cgg + pair.cgd
              + (sub_copy.cgg * near if sub_copy is not None else 0.0)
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
        # native followers on the outputs; the sense pair sees their average through the resistors
        sense_tail = design.cm.tail_per_ip * bias["ip"]
        sense = point.device(groups["cm_sense"], vds=0.3, current=sense_tail / 2)
        follower_current = design.cm.followers_per_ip * bias["ip"] / 3
        follower = point.device(groups["follower"], vds=vdd - vcm_u, vsb=vcm_u, current=follower_current)
        c_sense = follower.cgg
    elif sensed:
        sense = point.device(groups["cm_sense"], vds=0.3, current=bias["ip"] / 16)
        c_sense = sense.cgg
    c_out = (design.load_pf * 1e-12 + out_load.cgd + out_feed.cgd + c_sense
             + point.drain_cap(groups["out_load"], vdd - vcm_u)
             + point.drain_cap(groups["out_feed"], vcm_u))
    c_out_loop = c_out + pair.cgg
    g_out = out_load.gds + out_feed.gds
    gm_out = b * share * gm1

    open_loop = [("integrator", 2 * gm_out, g_out, c_out), ("pole", pole_load), ("doublet", pole_feed)]
    loop = [("integrator", 2 * gm_out, g_out, c_out_loop), ("pole", pole_load), ("doublet", pole_feed)]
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
        ohms = average.ohm or average.l / average.w * kit.resistor(average.kind, point.resistor_corner,
                                                                   kit=point.kit_name).sheet_ohm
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
        "idd_mc": samples["worst_idd"] * 1e6,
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
    return figures


def _own_copies(design):
    """Where each candidate's subtractors take their own side's copy: 1.0 for the load node (four
    gates on it) and for the far feed node (three), as a pair of masks."""
    gates = np.asarray(design.load_gates, dtype=float)
    near = (gates == 4).astype(float) if "sub_copy" in design.groups else 0.0 * gates
    far = (gates == 3).astype(float) if "sub_far_copy" in design.groups else 0.0 * gates
    return near, far


def _bias_record(device, vsb, size):
    values = {"vgs": device.vgs, "vds": device.vds, "vsb": vsb, "id_ua": device.current * 1e6,
              "gm_us": device.gm * 1e6, "gm_id": device.gm_id}
    return {key: np.broadcast_to(np.asarray(value, dtype=float), (size,)) for key, value in values.items()}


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
    return {"worst_idd": np.max(idd, axis=1), "idd": idd, "offset_sigma": np.std(offset, axis=1, ddof=1) * 1e3}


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
