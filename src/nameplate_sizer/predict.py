"""Every binding row of adaptive_ota predicted from our gm/ID tables, mismatch fits and kit files.

We solve the quiescent bias of each device group at a corner point, build the small-signal
poles of the load, feed and output nodes, and derive gain, UGF, both phase margins, slew,
offset and supply current from them. The PMOS-pair circuit is the mirror image of the NMOS-pair
one, so both are worked in one frame: u is the voltage above the pair's own rail (vss for an
NMOS pair, vdd for a PMOS pair), X devices are of the pair's type and Y devices of the loads'.
"""

import cmath
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import decks, kit, lookup, pelgrom, subtractor
from .design import IdealCm, SenseCm

BOLTZMANN_OVER_Q = 8.617333262e-5
POINTS = tuple((corner, temp) for corner in decks.CORNERS for temp in decks.TEMPS)
SAMPLES = 40
SEED = 20261223
SWING = 0.3           # each output and the conducting input sit this far from vcm in a slew step
SLEW_STEPS = 40       # tail currents tried from Ip to SLEW_TOP times Ip
SLEW_TOP = 40.0
BIAS_PASSES = 20
SOURCE_STEPS = 17    # source voltages tried for the conducting pair device in a slew
# "kit" is the temperature law that the kit's model files write down, "ngspice" the one that
# ngspice applies to them (seen in runs of each resistor from -40 to 85 C)
RESISTOR_LAWS = ("kit", "ngspice")
NOT_PREDICTED = {"startup": "the start-up transient is not predicted; only the startup bench measures it"}
ROWS = ("idd", "idd_mc", "idd_floor", "gain", "ugf", "phase_margin", "cm_phase_margin", "slew_rise",
        "slew_fall", "offset_sigma", "offset_systematic")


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
    """Figures of one device group at its bias, totals for one device of the group."""

    vgs: float
    vds: float
    current: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    gm_id: float
    n: float
    temp: float

    @property
    def vdsat(self):
        # EKV: 2 UT sqrt(IC + 1/4) + 3 UT, written with gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC)))
        return 2 / (self.n * self.gm_id) + 2 * thermal_voltage(self.temp)


@lru_cache(maxsize=4096)
def _slope_factor(device, corner, temp, l, w, vds, root):
    peak = float(lookup.peak_gm_id(device, corner, temp, l=l, vds=vds, w=w, root=Path(root)))
    return 1 / (peak * thermal_voltage(temp))


class Point:
    """One corner point of one design: tables, fits and the kit's junctions at that corner."""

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
        self.notes = []
        self._diagonals = {}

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
        return _slope_factor(group.device, self.corner, self.temp, group.l, group.w, vds, str(self.root))

    def at(self, group, vds, vsb=0.0, vgs=None, current=None, current_only=False):
        """A group's device at a VGS or a drain current (A), as arrays."""
        vds = self.clip_vds(group, np.asarray(vds, dtype=float))
        vsb = self.clip_vsb(group, np.asarray(vsb, dtype=float))
        bias = {"vgs": vgs} if current is None else {"id_per_w": np.asarray(current) / group.width}
        return lookup.lookup_arrays(group.device, self.corner, self.temp, l=group.l, vds=vds, vsb=vsb,
                                    w=group.w, root=self.root, current_only=current_only, **bias)

    def device(self, group, vds, vsb=0.0, vgs=None, current=None):
        point = self.at(group, vds, vsb, vgs=vgs, current=current)
        width = group.width
        return Device(vgs=point["vgs"], vds=vds, current=point["id_per_w"] * width,
                      gm=point["gm_per_w"] * width, gds=point["gds_per_w"] * width,
                      cgg=point["cgg_per_w"] * width, cgd=point["cgd_per_w"] * width,
                      gm_id=point["gm_id"], n=self.slope_factor(group), temp=self.temp)

    def diagonal(self, group):
        """VGS and drain current of a diode of the group (VDS = VGS) over the table's VGS grid."""
        key = (group.device, group.w, group.l, group.fingers)
        if key not in self._diagonals:
            table = self.table(group)
            vgs = table.vgs[table.vgs > 0]
            point = self.at(group, vgs, 0.0, vgs=vgs, current_only=True)
            self._diagonals[key] = (vgs, np.maximum.accumulate(point["id_per_w"] * group.width))
        return self._diagonals[key]

    def diode(self, group, current):
        vgs, carried = self.diagonal(group)
        current = np.asarray(current, dtype=float)
        if np.any(current < carried[0]) or np.any(current > carried[-1]):
            bad = float(current[(current < carried[0]) | (current > carried[-1])].flat[0])
            raise lookup.TableError(f"{group.device} {self.corner} {self.temp:g} C: a diode of "
                                    f"{group.fingers} x {group.w}/{group.l} um cannot carry {bad:.3g} A "
                                    f"({carried[0]:.3g} to {carried[-1]:.3g} A in the table)")
        gate = np.interp(np.log(current), np.log(carried), vgs)
        return self.device(group, self.clip_vds(group, gate), vgs=gate)

    def capped_diode(self, group, current):
        """A diode at a current that may pass what the group can carry; such entries are capped
        at nine tenths of its current at the table's top VGS and reported as not carried. A
        current below the table's first positive VGS sits there, which only a leaky corner needs."""
        carried = self.diagonal(group)[1]
        cap = 0.9 * carried[-1]
        current = np.asarray(current, dtype=float)
        return self.diode(group, np.clip(current, carried[0], cap)), current <= cap

    def copy(self, group, diode, vds):
        """A mirror output of a diode's group at the diode's VGS."""
        return self.device(group, vds, vgs=diode.vgs)

    def sigma(self, group):
        """sigma(VT) of one device of the group, mV, from the geometry term of our own fit."""
        if group.device not in self.fits:
            raise PredictionError(f"no mismatch fit for {group.device}")
        try:
            return pelgrom.sigma_vt_mv(self.fits[group.device], group.w, group.l, group.fingers)
        except pelgrom.FitError as error:
            raise PredictionError(str(error)) from error

    def drain_cap(self, group, reverse):
        """Drain junction of one device of the group at a reverse bias (V)."""
        junction = kit.junction(group.device, self.corner, w=group.w, l=group.l, kit=self.kit_name)
        depth = self.design.diffusion_um
        stripes = group.fingers if group.separate or group.fingers == 1 else (group.fingers + 1) // 2
        inner = 0 if group.separate or group.fingers == 1 else group.fingers // 2
        reverse = max(float(reverse), 0.0)
        area = junction.cj / (1 + reverse / junction.pb) ** junction.mj
        side = junction.cjsw / (1 + reverse / junction.pbsw) ** junction.mjsw
        edge = junction.cjswg / (1 + reverse / junction.pbswg) ** junction.mjswg
        # an end stripe has one gate edge and three free sides, a shared inner one two gate edges
        ends = stripes - inner
        one = group.w * depth * area + (2 * depth + group.w) * side + group.w * edge
        shared = group.w * depth * area + 2 * depth * side + 2 * group.w * edge
        return ends * one + inner * shared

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
    """Quiescent currents and node voltages in the u frame, with the tail and bleed compression."""
    design, groups = point.design, point.design.groups
    vdd = design.vdd
    vcm = design.vcm if design.polarity == "nmos_pair" else vdd - design.vcm
    body_on_source = design.polarity == "pmos_pair"
    ip = point.ip()
    compression, bleed_compression = 1.0, 1.0
    u_tail = vcm - 0.35
    tail_ref = point.diode(groups["tail"], ip) if "tail" in groups else None
    bleed_ref = None
    for _ in range(BIAS_PASSES):
        previous = (u_tail, compression, bleed_compression)
        ip_eff = ip * compression
        tracking = compression if "replica" in groups else 1.0
        ib = design.beta * ip / 2 * tracking * bleed_compression
        side = ip_eff / 2
        load_current = side - ib
        if load_current <= 0:
            raise PredictionError(f"{design.name} {point.corner} {point.temp} C: the bleed takes the whole "
                                  f"side current ({ib * 1e6:.3g} of {side * 1e6:.3g} uA), so the loads are off")
        load = point.diode(groups["load"], load_current)
        u_load = vdd - float(load.vgs)
        pair = point.device(groups["pair"], vds=u_load - u_tail, vsb=0.0 if body_on_source else u_tail,
                            current=side)
        u_tail = vcm - float(pair.vgs)
        if tail_ref is not None:
            tail = point.device(groups["tail"], vds=u_tail, vgs=tail_ref.vgs)
            floor = point.table(groups["tail"]).vds[0]
            compression = float(tail.current / tail_ref.current)
            if u_tail < floor:
                compression *= max(u_tail, 0.0) / floor
        if design.has_bleed:
            bleed_ref = point.diode(groups["bleed_diode"], design.beta * ip / 2 * tracking)
            bleed = point.copy(groups["bleed"], bleed_ref, vds=float(load.vgs))
            bleed_compression = float(bleed.current / (bleed_ref.current * groups["bleed"].width
                                                       / groups["bleed_diode"].width))
        if abs(u_tail - previous[0]) < 1e-3 and abs(compression - previous[1]) < 1e-3 \
                and abs(bleed_compression - previous[2]) < 1e-3:
            break
    else:
        raise PredictionError(f"{design.name} {point.corner} {point.temp} C: the quiescent point does not "
                              f"settle in {BIAS_PASSES} passes")
    headroom = u_load - u_tail - float(pair.vdsat)
    if headroom < 0:
        point.notes.append(f"pair {-headroom * 1e3:.0f} mV short of saturation at {point.corner} {point.temp} C "
                           f"(vcm outside its window there)")
    return {
        "vcm_u": vcm, "ip": ip, "ip_eff": ip_eff, "ib": ib, "side": side, "load_current": load_current,
        "u_load": u_load, "u_tail": u_tail, "load": load, "pair": pair, "tail_ref": tail_ref,
        "bleed_ref": bleed_ref, "compression": compression, "bleed_compression": bleed_compression,
        "body_on_source": body_on_source,
    }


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
    mirrors = load_over_side / (2 * share * gm_id_pair) * math.sqrt(2 * per_side)
    total = 2 * pair_sigma ** 2 + mirrors ** 2 + sum(value ** 2 for value in extra)
    return math.sqrt(total), mirrors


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
    """Unity-gain angular frequency of a falling magnitude, by bisection in log omega."""
    low, high = 1e2, 1e12
    if abs(transfer(stages, low)) < 1:
        return None
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(transfer(stages, middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(stages):
    """Crossover (rad/s) and phase margin (deg) of a loop given as stages; (None, None) if below unity."""
    omega = crossover(stages)
    if omega is None:
        return None, None
    return omega, 180.0 + math.degrees(cmath.phase(transfer(stages, omega)))


def predict_point(design, corner, temp, fits, root=lookup.DEFAULT_ROOT, resistor_corner="nom",
                  kit_name="sky130A", resistor_law="kit"):
    """Every predicted figure of a design at one corner point, as a flat dict."""
    point = Point(design, corner, temp, fits, root, resistor_corner, kit_name, resistor_law)
    try:
        return _predict(point)
    except (lookup.TableError, kit.KitError) as error:
        raise PredictionError(f"{design.name} {corner} {temp} C: {error}") from error


def _predict(point):
    design, groups = point.design, point.design.groups
    vdd = design.vdd
    bias = _bias(point)
    vcm_u, u_load, u_tail = bias["vcm_u"], bias["u_load"], bias["u_tail"]
    side, load_current, ib, ip_eff = bias["side"], bias["load_current"], bias["ib"], bias["ip_eff"]
    load, pair = bias["load"], bias["pair"]
    b, f, k = design.b, design.f, design.k
    startup = design.startup_ua * 1e-6 * bias["ip"] / (design.ip_ua * 1e-6)
    cm_standing = f * startup / b

    # copies of the load
    out_load = point.copy(groups["out_load"], load, vds=vdd - vcm_u)
    feed_diode = point.diode(groups["feed_diode"], f * load_current + cm_standing)
    u_feed = float(feed_diode.vgs)
    feed_copy = point.copy(groups["feed_copy"], load, vds=vdd - u_feed)
    out_feed = point.copy(groups["out_feed"], feed_diode, vds=vcm_u)
    sub_copy = point.copy(groups["sub_copy"], load, vds=vdd / 2) if design.has_subtractors else None
    sub_feed_copy = point.copy(groups["sub_feed_copy"], feed_diode, vds=vdd / 2) \
        if design.has_subtractors else None
    bleed = point.copy(groups["bleed"], bias["bleed_ref"], vds=float(load.vgs)) if design.has_bleed else None

    # load node
    pair_reverse = u_load - (u_tail if bias["body_on_source"] else 0.0)
    c_load = float(load.cgg + out_load.cgg + feed_copy.cgg + pair.cgd
                   + (sub_copy.cgg if sub_copy else 0.0)
                   + point.drain_cap(groups["pair"], pair_reverse)
                   + point.drain_cap(groups["load"], vdd - u_load)
                   + (point.drain_cap(groups["bleed"], vdd - u_load) if bleed else 0.0))
    g_load = float(load.gm + load.gds + pair.gds + (bleed.gds if bleed else 0.0))
    share = float(load.gm) / g_load
    pole_load = g_load / c_load

    # feed node
    cm_copy = None
    c_feed = float(feed_diode.cgg + out_feed.cgg + feed_copy.cgd
                   + (sub_feed_copy.cgg if sub_feed_copy else 0.0)
                   + point.drain_cap(groups["feed_diode"], u_feed)
                   + point.drain_cap(groups["feed_copy"], vdd - u_feed))
    g_feed = float(feed_diode.gm + feed_diode.gds + feed_copy.gds)
    if isinstance(design.cm, SenseCm):
        cm_diode = point.diode(groups["cm_diode"], bias["ip"] / 8)
        cm_copy = point.copy(groups["cm_copy"], cm_diode, vds=vdd - u_feed)
        c_feed += point.drain_cap(groups["cm_copy"], vdd - u_feed)
        g_feed += float(cm_copy.gds)
    pole_feed = g_feed / c_feed

    # outputs
    gm1 = float(pair.gm)
    c_sense = 0.0
    if isinstance(design.cm, SenseCm):
        sense = point.device(groups["cm_sense"], vds=0.3, current=bias["ip"] / 16)
        c_sense = float(sense.cgg)
    c_out = float(design.load_pf * 1e-12 + out_load.cgd + out_feed.cgd + c_sense
                  + point.drain_cap(groups["out_load"], vdd - vcm_u)
                  + point.drain_cap(groups["out_feed"], vcm_u))
    c_out_loop = c_out + float(pair.cgg)
    g_out = float(out_load.gds + out_feed.gds)
    gm_out = b * share * gm1

    open_loop = [("integrator", 2 * gm_out, g_out, c_out), ("pole", pole_load), ("doublet", pole_feed)]
    loop = [("integrator", 2 * gm_out, g_out, c_out_loop), ("pole", pole_load), ("doublet", pole_feed)]
    gain_db = 20 * math.log10(2 * gm_out / g_out)
    ugf = crossover(open_loop)
    loop_crossover, loop_margin = phase_margin(loop)

    # common-mode loop
    if isinstance(design.cm, IdealCm):
        cm_stages = [("integrator", design.cm.gm_us * 1e-6, g_out, c_out),
                     ("pole", 2 * math.pi * design.cm.pole_hz)]
    else:
        cm_ratio = groups["cm_copy"].width / groups["cm_diode"].width
        c_cm = float(cm_diode.cgg + 2 * cm_copy.cgg + point.drain_cap(groups["cm_diode"], float(cm_diode.vgs)))
        pole_cm = float(cm_diode.gm + cm_diode.gds) / c_cm
        cm_stages = [("integrator", float(sense.gm) * cm_ratio * b / f, g_out, c_out),
                     ("pole", pole_cm), ("pole", pole_feed)]
    cm_crossover, cm_margin = phase_margin(cm_stages)

    # offset
    gm_id1 = float(pair.gm_id)
    sigma = point.sigma
    per_side = side_error_variance(
        sigma(groups["load"]), (float(out_load.gm_id), sigma(groups["out_load"])),
        (float(feed_copy.gm_id), sigma(groups["feed_copy"])), sigma(groups["feed_diode"]),
        (float(out_feed.gm_id), sigma(groups["out_feed"])))
    extra = {
        "bleed": (ib / side) * float(bleed.gm_id) * math.sqrt(2) * sigma(groups["bleed"]) / gm_id1
        if bleed else 0.0,
        "cm_split": startup * float(cm_copy.gm_id) * math.sqrt(2) * sigma(groups["cm_copy"])
        / (2 * b * share * gm1) if cm_copy is not None else 0.0,
    }
    offset_sigma, mirrors = offset_sigma_mv(sigma(groups["pair"]), per_side, load_current / side, share,
                                            gm_id1, extra.values())
    terms = {"pair": math.sqrt(2) * sigma(groups["pair"]), "mirrors": mirrors, **extra}

    # supply current
    other = {"cm": bias["ip"] / 4 + 2 * cm_standing if isinstance(design.cm, SenseCm) else 0.0,
             "core": design.core.current_per_ip * bias["ip"] if design.core else 0.0,
             "startup": 2 * startup}
    copies = b + f + (k if design.has_subtractors else 0.0)

    def supply(tail, bleeds, reference):
        return tail + reference + copies * (tail - bleeds) + sum(other.values())

    reference = ib if "replica" in groups else 0.0
    idd = supply(ip_eff, 2 * ib, reference)
    devices = {"out_load": out_load, "feed_copy": feed_copy, "out_feed": out_feed, "feed_diode": feed_diode,
               "sub_copy": sub_copy, "sub_feed_copy": sub_feed_copy, "bleed": bleed}
    samples = _mismatch_samples(point, bias, share, devices, supply)

    # slew
    slew, slew_limit, peak = _slew(point, bias, c_out_loop)

    # vcm window and the load current's tail
    window = _vcm_window(point, bias, out_load, out_feed)
    load_sigma = _load_current_sigma(point, bias, bleed)

    figures = {
        "idd": idd * 1e6,
        "idd_mc": samples["worst_idd"] * 1e6,
        "idd_floor": idd * 1e6,
        "gain": gain_db,
        "ugf": ugf / (2 * math.pi) / 1e6 if ugf else 0.0,
        "phase_margin": loop_margin,
        "cm_phase_margin": cm_margin,
        "slew_rise": slew,
        "slew_fall": slew,
        "offset_sigma": offset_sigma,
        "offset_systematic": 0.0,
        # figures behind the rows
        "ip_ua": bias["ip"] * 1e6,
        "tail_compression": bias["compression"],
        "load_current_ua": load_current * 1e6,
        "load_current_4sigma_ua": (load_current - 4 * load_sigma) * 1e6,
        "gm1_us": gm1 * 1e6,
        "gm_id_pair": gm_id1,
        "gm_load_us": float(load.gm) * 1e6,
        "share": share,
        "pair_vds": u_load - u_tail,
        "pair_cgg_ff": float(pair.cgg) * 1e15,
        "load_node_ff": c_load * 1e15,
        "load_pole_mhz": pole_load / (2 * math.pi) / 1e6,
        "feed_pole_mhz": pole_feed / (2 * math.pi) / 1e6,
        "output_ff": c_out * 1e15,
        "crossover_mhz": loop_crossover / (2 * math.pi) / 1e6 if loop_crossover else 0.0,
        "cm_crossover_mhz": cm_crossover / (2 * math.pi) / 1e6 if cm_crossover else 0.0,
        "peak_tail_ua": peak * 1e6,
        "slew_limit": slew_limit,
        "vcm_low": window["low"], "vcm_high": window["high"],
        "vcm_low_by": window["low_by"], "vcm_high_by": window["high_by"],
        "offset_pair_mv": terms["pair"], "offset_mirrors_mv": terms["mirrors"],
        "offset_bleed_mv": terms["bleed"], "offset_cm_split_mv": terms["cm_split"],
        "offset_sampled_mv": samples["offset_sigma"],
        "notes": "; ".join(point.notes),
        "devices": {name: _bias_record(device, vsb) for name, device, vsb in (
            ("pair", pair, 0.0 if bias["body_on_source"] else u_tail), ("load", load, 0.0),
            ("out_load", out_load, 0.0), ("feed_diode", feed_diode, 0.0), ("out_feed", out_feed, 0.0))},
    }
    return figures


def _bias_record(device, vsb):
    return {"vgs": float(device.vgs), "vds": float(device.vds), "vsb": float(vsb),
            "id_ua": float(device.current) * 1e6, "gm_us": float(device.gm) * 1e6, "gm_id": float(device.gm_id)}


def _mismatch_samples(point, bias, share, devices, supply):
    """The 40 fixed-seed samples of every matched device, solved for the tail current.

    Each output balances its source against its sink, so the loop sets the loads' difference;
    the subtractor copies then see their own errors at zero input, and A passes the positive part.
    The offset of each sample comes out on the way and serves as a check on the formula.
    """
    design, groups = point.design, point.design.groups
    rng = np.random.default_rng(SEED)
    names = ("pair1", "pair2", "load1", "load2", "out_load1", "out_load2", "feed_copy1", "feed_copy2",
             "feed_diode1", "feed_diode2", "out_feed1", "out_feed2", "tail", "tail_ref", "replica",
             "bleed_diode", "bleed1", "bleed2", "sub_copy1", "sub_copy2", "sub_feed_copy1",
             "sub_feed_copy2")
    draw = {name: rng.standard_normal(SAMPLES) for name in names}

    def d(name, group):
        # threshold shift in volts
        if group not in groups:
            return np.zeros(SAMPLES)
        return draw[name] * point.sigma(groups[group]) * 1e-3

    gm_id = {name: float(device.gm_id) for name, device in devices.items() if device is not None}
    side_error = {}
    for side in ("1", "2"):
        source = gm_id["out_load"] * (d("load" + side, "load") - d("out_load" + side, "out_load"))
        sink = gm_id["feed_copy"] * (d("load" + side, "load") - d("feed_copy" + side, "feed_copy")) \
            + gm_id["out_feed"] * (d("feed_diode" + side, "feed_diode") - d("out_feed" + side, "out_feed"))
        side_error[side] = source + sink
    delta = (side_error["2"] - side_error["1"]) / 2
    gm_id1 = float(bias["pair"].gm_id)

    tail_ref = bias["tail_ref"]
    ip = np.full(SAMPLES, bias["ip_eff"])
    if tail_ref is not None:
        ip = ip * (1 + float(tail_ref.gm_id) * (d("tail_ref", "tail") - d("tail", "tail")))
    ib1 = ib2 = np.full(SAMPLES, bias["ib"])
    if devices.get("bleed") is not None:
        reference = 1.0
        if "replica" in groups:
            reference = 1 + float(tail_ref.gm_id) * (d("tail_ref", "tail") - d("replica", "replica"))
        common = d("bleed_diode", "bleed_diode")
        ib1 = bias["ib"] * reference * (1 + gm_id["bleed"] * (common - d("bleed1", "bleed")))
        ib2 = bias["ib"] * reference * (1 + gm_id["bleed"] * (common - d("bleed2", "bleed")))

    offset = (d("pair1", "pair") - d("pair2", "pair")) \
        + (bias["load_current"] / bias["side"]) * delta / (share * gm_id1) \
        + (ib1 - ib2) / (gm_id1 * bias["side"])

    tail = ip.copy()
    if design.has_subtractors:
        errors = []
        for this, other, sign in (("1", "2", 1.0), ("2", "1", -1.0)):
            own = gm_id["sub_copy"] * (d("load" + this, "load") - d("sub_copy" + this, "sub_copy"))
            far = gm_id["feed_copy"] * (d("load" + other, "load") - d("feed_copy" + other, "feed_copy")) \
                + gm_id["sub_feed_copy"] * (d("feed_diode" + other, "feed_diode")
                                            - d("sub_feed_copy" + other, "sub_feed_copy"))
            errors.append(sign * delta + own - far)
        dead_zone = design.idz_ua * 1e-6
        for _ in range(500):
            load_current = tail / 2 - (ib1 + ib2) / 2
            added = sum(np.maximum(0.0, load_current * error - dead_zone) for error in errors)
            updated = np.where(np.isfinite(tail), ip + design.a * added, np.inf)
            updated = np.where(updated > 1e3 * bias["ip"], np.inf, updated)
            settled = np.all((updated == tail) | (np.abs(updated - tail) <= 1e-9 * np.abs(tail)))
            tail = updated
            if settled:
                break
        else:
            raise PredictionError(f"{design.name} {point.corner} {point.temp} C: the sampled tail current "
                                  "does not settle")
    reference = bias["ib"] if "replica" in groups else 0.0
    idd = supply(tail, ib1 + ib2 if devices.get("bleed") is not None else 0.0, reference)
    return {"worst_idd": float(np.max(idd)), "idd": idd, "offset_sigma": float(np.std(offset, ddof=1) * 1e3)}


def _slew(point, bias, capacitance):
    """Differential slew rate (V/us) with the conducting input SWING above vcm in the u frame.

    The tail is raised until the conducting load's gate-source voltage takes the tail, an adaptive
    mirror or an output device out of saturation. The conducting pair device may be in triode.
    """
    design, groups = point.design, point.design.groups
    vdd, vcm = design.vdd, bias["vcm_u"]
    ib, ip = bias["ib"], bias["ip_eff"]
    if not design.has_subtractors:
        currents = np.array([ip])
    else:
        currents = ip * np.geomspace(1.0, SLEW_TOP, SLEW_STEPS)
    load_current = currents - ib
    load, carried_load = point.capped_diode(groups["load"], load_current)
    u_load = vdd - load.vgs
    gate = vcm + SWING

    # the pair's source, from its current with the drain at the load node: one lookup over a grid of
    # source voltages for every current, then log ID interpolated to the current it must carry
    pair_group = groups["pair"]
    floor = point.table(pair_group).vds[0]
    fractions = np.linspace(0.0, 1.0, SOURCE_STEPS)
    source_grid = np.maximum(u_load - floor, 0.0)[:, None] * fractions[None, :]
    vsb = 0.0 if bias["body_on_source"] else source_grid
    carried = point.at(pair_group, u_load[:, None] - source_grid, vsb, vgs=np.clip(gate - source_grid, 0, None),
                       current_only=True)["id_per_w"] * pair_group.width
    carried = np.minimum.accumulate(carried, axis=1)
    possible = carried_load & (carried[:, 0] >= currents)
    source = np.empty_like(currents)
    for row in range(currents.size):
        if carried[row, -1] >= currents[row]:
            source[row] = source_grid[row, -1]
        elif not possible[row]:
            source[row] = 0.0
        else:
            # np.interp wants a rising axis, so the falling log current is turned round
            source[row] = np.interp(-math.log(currents[row]), -np.log(carried[row]), source_grid[row])

    margins = {}
    if "tail" in groups:
        margins["tail"] = source - float(bias["tail_ref"].vdsat)
    if design.has_subtractors:
        # at the quiescent point the adaptive mirror carries nothing; a hundredth of Ip stands for it
        extra = np.maximum(currents - ip, 0.01 * ip)
        mirror, carried = point.capped_diode(groups["sub_mirror"], extra)
        margins["adaptive mirror"] = np.where(carried, source - mirror.vdsat, -1.0)
        sub_diode, carried = point.capped_diode(groups["sub_diode"], design.k * load_current)
        margins["subtractor copy"] = np.where(carried, vdd - sub_diode.vgs - load.vdsat, -1.0)
    margins["output source"] = vdd - (vcm + SWING) - load.vdsat
    feed, carried = point.capped_diode(groups["feed_diode"], design.f * load_current)
    margins["feed copy"] = np.where(carried, vdd - feed.vgs - load.vdsat, -1.0)
    margins["output sink"] = np.where(carried, (vcm - SWING) - feed.vdsat, -1.0)
    ok = possible.copy()
    for margin in margins.values():
        ok &= margin >= 0
    if not np.any(ok):
        index = 0
        limit = min(margins, key=lambda name: margins[name][0])
        point.notes.append(f"slew: {limit} out of saturation at the quiescent current")
    else:
        index = int(np.max(np.nonzero(ok)[0]))
        if index == currents.size - 1:
            limit = "top of the searched current"
        else:
            failing = [name for name, margin in margins.items() if margin[index + 1] < 0]
            limit = failing[0] if failing else "pair current"
    peak = float(currents[index])
    if design.has_subtractors:
        n = float(bias["pair"].n)
        law = subtractor.currents(np.array([SWING * 2 / (n * point.ut)]), ip, a=design.a, k=design.k,
                                  idz=design.idz_ua * 1e-6, ib=ib, s=1.0, b=design.b)
        if not bool(law["runaway"][0]) and float(law["itail"][0]) < peak:
            peak, limit = float(law["itail"][0]), "subtractor law"
    output = design.b * (peak - ib)
    return 2 * output / capacitance * 1e-6, limit, peak


def _vcm_window(point, bias, out_load, out_feed):
    design = point.design
    vdd = design.vdd
    pair, load = bias["pair"], bias["load"]
    bounds_low = {"tail": float(pair.vgs) + (float(bias["tail_ref"].vdsat) if bias["tail_ref"] else 0.0),
                  "output sink": SWING + float(out_feed.vdsat)}
    bounds_high = {"pair drain": bias["u_load"] + float(pair.vgs) - float(pair.vdsat),
                   "output source": vdd - SWING - float(out_load.vdsat)}
    low_by = max(bounds_low, key=bounds_low.get)
    high_by = min(bounds_high, key=bounds_high.get)
    low, high = bounds_low[low_by], bounds_high[high_by]
    if design.polarity == "pmos_pair":
        low, high, low_by, high_by = vdd - high, vdd - low, high_by, low_by
    return {"low": low, "high": high, "low_by": low_by, "high_by": high_by}


def _load_current_sigma(point, bias, bleed):
    groups = point.design.groups
    sigma = lambda name: point.sigma(groups[name]) * 1e-3
    tail = 0.0
    if bias["tail_ref"] is not None:
        tail = float(bias["tail_ref"].gm_id) * math.sqrt(2) * sigma("tail")
    reference = 0.0
    if "replica" in groups:
        reference = float(bias["tail_ref"].gm_id) * math.hypot(sigma("replica"), sigma("tail"))
    mirror = float(bleed.gm_id) * math.hypot(sigma("bleed"), sigma("bleed_diode")) if bleed else 0.0
    return math.sqrt((bias["side"] * tail) ** 2 + bias["ib"] ** 2 * (reference ** 2 + mirror ** 2))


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
