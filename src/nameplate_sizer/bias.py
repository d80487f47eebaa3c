"""Device figures from the gm/ID tables and the quiescent point of each corner."""

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit, lookup, pelgrom
from .design import Group

BOLTZMANN_OVER_Q = 8.617333262e-5
BIAS_PASSES = 20
DAMPED_AFTER = 6
# "kit" is the temperature law that the kit's model files write down, "ngspice" the one that
# ngspice applies to them (seen in runs of each resistor from -40 to 85 C)
RESISTOR_LAWS = ("kit", "ngspice")


class PredictionError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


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
    # cdg as a magnitude, because the model uses it as a capacitance; the table keeps it negative
    cdg: object
    cdd: object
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
                      cdg=-point["cdg_per_w"] * width, cdd=point["cdd_per_w"] * width,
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
        # voltages (the xhrpoly body), and it ignores the n-well model's tref and refers it to 27 C;
        # a model's tnom it keeps (res_high_po)
        if resistor.kind == "xhrpoly":
            return 1.0
        if resistor.reference == "tnom":
            return resistor.ohms_factor(temp)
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
        for field in ("vgs", "vds", "current", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "gm_id", "n"):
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
                         ("vgs", "vds", "current", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "gm_id", "n")},
                      temp=point.temp)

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


def _own_copies(design):
    """Where each candidate's subtractors take their own side's copy: 1.0 for the load node (four
    gates on it) and for the far feed node (three), as a pair of masks."""
    gates = np.asarray(design.load_gates, dtype=float)
    near = (gates == 4).astype(float) if "sub_copy" in design.groups else 0.0 * gates
    far = (gates == 3).astype(float) if "sub_far_copy" in design.groups else 0.0 * gates
    return near, far
