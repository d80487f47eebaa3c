"""Subtractor law of the adaptive OTA, derived in sympy and evaluated region by region in numpy."""

import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

BOLTZMANN = 1.380649e-23     # J/K
CHARGE = 1.602176634e-19     # C
ZERO_CELSIUS = 273.15

SOURCE = "src/nameplate_sizer/subtractor.py"
COMMAND = "nameplate-sizer subtractor --doc"
THESIS = "Adaptive Bias and Class AB Operational Amplifier Topologies for Sigma Delta Converters"

DOC_N = 1.4
DOC_TEMPS_C = (-40.0, 27.0, 85.0)
DOC_X = (0.0, 0.25, 0.5, math.log(2), 1.0, 1.05, 1.2)


@dataclass(frozen=True)
class Derivation:
    symbols: dict
    equations: dict
    share: sp.Expr
    loads: tuple
    bleed_difference: sp.Expr
    active: dict
    active_tanh: dict
    weak_off: dict
    dead: dict
    dead_edge: sp.Expr
    loop_gain: dict
    thesis: dict
    pole: sp.Expr
    slope: sp.Expr
    steps: tuple


def _same(left, right):
    return sp.simplify(sp.expand(sp.together((left - right).rewrite(sp.exp)))) == 0


def _negative(term):
    coefficient, _ = term.as_coeff_Mul()
    return coefficient < 0


def _sum_text(terms):
    text = " + ".join(sp.sstr(term) for term in terms if not _negative(term))
    for term in (-term for term in terms if _negative(term)):
        text += f" - {sp.sstr(term)}" if text else f"-{sp.sstr(term)}"
    return text


def _text(expr):
    """sympy's str of a ratio, each factor's signs arranged the way we would write them."""
    numerator, denominator = sp.fraction(sp.factor(expr))
    negative = False
    parts = []
    for group, in_denominator in ((numerator, False), (denominator, True)):
        factors = []
        for factor in sp.Mul.make_args(group):
            if factor.is_number and factor < 0:
                negative, factor = not negative, -factor
            elif isinstance(factor, sp.Add):
                terms = list(sp.Add.make_args(factor))
                constants = [term for term in terms if term.is_number]
                if in_denominator and constants:
                    flip = constants[0] < 0
                else:
                    lead = min((term for term in terms if not term.is_number),
                               key=lambda term: (len(term.free_symbols), sp.count_ops(term)))
                    flip = _negative(lead)
                if flip:
                    negative, terms = not negative, [-term for term in terms]
                factors.append(f"({_sum_text(terms)})")
                continue
            if factor != 1:
                factors.append(sp.sstr(factor))
        parts.append("*".join(factors) or "1")
    text = parts[0] if parts[1] == "1" else f"{parts[0]}/{parts[1]}"
    return ("-" if negative else "") + text


def _check(condition, what):
    if not condition:
        raise RuntimeError(f"subtractor derivation: {what} does not reduce to the expected form")


@functools.cache
def derive():
    x, t = sp.symbols("x t", positive=True)
    ip, k, m, s, b, n, ut = sp.symbols("Ip k M s B n UT", positive=True)
    idz, ib = sp.symbols("Idz Ib", nonnegative=True)
    vin = sp.Symbol("Vin", real=True)
    gm_load, gds_pair, gds_bleed, gds_load = sp.symbols("gm_load gds_pair gds_bleed gds_load", positive=True)
    i1, i2, itail, il1, il2, iout = sp.symbols("I1 I2 Itail IL1 IL2 Iout")
    a = sp.Symbol("A", positive=True)
    symbols = {"x": x, "t": t, "ip": ip, "k": k, "m": m, "s": s, "b": b, "n": n, "ut": ut, "idz": idz, "ib": ib,
               "vin": vin, "gm_load": gm_load, "gds_pair": gds_pair, "gds_bleed": gds_bleed, "gds_load": gds_load,
               "i1": i1, "i2": i2, "itail": itail, "il1": il1, "il2": il2, "iout": iout, "a": a}

    # model
    share = gm_load / (gm_load + gds_pair + gds_bleed + gds_load)
    pair = sp.Eq(i1, i2 * sp.exp(x))
    kcl = sp.Eq(i1 + i2, itail)
    load1 = ip / 2 - ib + s * (i1 - ip / 2)
    load2 = ip / 2 - ib + s * (i2 - ip / 2)
    equations = {
        "pair": pair,
        "sum": kcl,
        "load1": sp.Eq(il1, sp.Max(0, load1)),
        "load2": sp.Eq(il2, sp.Max(0, load2)),
        "tail": sp.Eq(itail, ip + m * sp.Max(0, k * sp.Abs(il1 - il2) - k * idz)),
        "output": sp.Eq(iout, b * (il1 - il2)),
        "share": sp.Eq(s, share),
    }
    bleed_difference = sp.simplify(load1 - load2)
    _check(sp.simplify(bleed_difference - s * (i1 - i2)) == 0, "IL1 - IL2")

    # both loads on, subtractor conducting
    tail_on = sp.Eq(itail, ip + m * (k * bleed_difference - k * idz))
    solved = sp.solve([pair, kcl, tail_on], [i1, i2, itail], dict=True)
    _check(len(solved) == 1, "the active region's solution")
    active = {name: sp.factor(solved[0][symbol]) for name, symbol in (("I1", i1), ("I2", i2), ("Itail", itail))}
    active["Iout"] = sp.factor(b * (load1 - load2).subs({i1: active["I1"], i2: active["I2"]}))
    _check(_same(active["Itail"], (ip - k * m * idz) / (1 - k * m * s * sp.tanh(x / 2))), "Itail")
    _check(_same(active["Iout"], b * s * active["Itail"] * sp.tanh(x / 2)), "Iout")

    # x = 2 atanh(t) turns exp(x) into (1 + t) / (1 - t)
    to_tanh = {sp.exp(x): (1 + t) / (1 - t)}
    active_tanh = {name: sp.factor(sp.cancel(expr.subs(to_tanh))) for name, expr in active.items()}
    split = sp.solve([pair, kcl], [i1, i2], dict=True)[0]
    split_tanh = {name: sp.factor(sp.cancel(split[symbol].subs(to_tanh))) for name, symbol in (("I1", i1), ("I2", i2))}

    # weak side's load off
    tail_off = sp.Eq(itail, ip + m * (k * load1 - k * idz))
    solved = sp.solve([pair, kcl, tail_off], [i1, i2, itail], dict=True)
    _check(len(solved) == 1, "the weak-off solution")
    weak_off = {name: sp.factor(solved[0][symbol]) for name, symbol in (("I1", i1), ("I2", i2), ("Itail", itail))}
    weak_off["Iout"] = sp.factor(b * load1.subs(i1, weak_off["I1"]))
    weak_off_tanh = {name: sp.factor(sp.cancel(expr.subs(to_tanh))) for name, expr in weak_off.items()}

    # dead zone
    dead = {"Itail": ip, "I1": split[i1].subs(itail, ip), "I2": split[i2].subs(itail, ip)}
    dead["Iout"] = sp.simplify(b * bleed_difference.subs({i1: dead["I1"], i2: dead["I2"]}))
    _check(_same(dead["Iout"], b * s * ip * sp.tanh(x / 2)), "the dead zone's Iout")
    edge = sp.solve(sp.Eq(dead["Iout"].rewrite(sp.exp).subs(to_tanh), b * idz), t)
    _check(len(edge) == 1, "the dead-zone edge")
    dead_edge = 2 * sp.atanh(edge[0])
    _check(sp.simplify(edge[0] - idz / (s * ip)) == 0, "the dead-zone edge")

    # loop gain of the tail around the subtractor
    by_tail = {i1: split[i1], i2: split[i2]}
    loop_gain = {
        "active": sp.factor(sp.cancel(sp.diff(tail_on.rhs.subs(by_tail), itail).subs(to_tanh))),
        "weak_off": sp.factor(sp.cancel(sp.diff(tail_off.rhs.subs(by_tail), itail).subs(to_tanh))),
    }
    _check(sp.simplify(loop_gain["active"] - k * m * s * t) == 0, "the active loop gain")

    # pole
    _, denominator = sp.fraction(sp.together(active["Itail"]))
    poles = sp.solve(denominator, x)
    _check(len(poles) == 1, "the pole")
    pole = poles[0]
    _check(sp.simplify(sp.exp(pole) - (k * m * s + 1) / (k * m * s - 1)) == 0, "the pole")
    pole_a2 = sp.nsimplify(pole.subs({k: sp.Rational(1, 2), m: 4, s: 1}))
    _check(sp.simplify(pole_a2 - sp.log(3)) == 0, "the pole at k M s = 2")

    # slope at zero input
    by_vin = {x: vin / (n * ut)}
    slope = sp.simplify(sp.limit(sp.diff(active["Iout"].subs(idz, 0).subs(by_vin), vin), vin, 0))
    series = sp.series(active["Iout"].subs(idz, 0), x, 0, 2).removeO()
    dead_slope = sp.diff(dead["Iout"].subs(by_vin), vin).subs(vin, 0)
    _check(sp.simplify(slope - series.coeff(x, 1) / (n * ut)) == 0, "the slope from the series")
    _check(sp.simplify(slope - dead_slope) == 0, "the slope in the dead zone")
    _check(sp.simplify(slope - s * b * ip / (2 * n * ut)) == 0, "dIout/dVin")

    # thesis Eqs. 3.2 and 3.3 with k M = A, s = 1, Idz = 0
    thesis_case = {m: a / k, s: 1, idz: 0}
    thesis = {
        "I1": sp.factor(sp.simplify(active["I1"].subs(thesis_case))),
        "Iout": sp.factor(sp.simplify(active["Iout"].subs(thesis_case))),
    }
    ex = sp.exp(x)
    _check(_same(thesis["I1"], ip * ex / ((a + 1) - (a - 1) * ex)), "Eq. 3.2")
    _check(_same(thesis["Iout"], ip * (ex - 1) / ((a + 1) - (a - 1) * ex) * b), "Eq. 3.3")
    for expr in (*active.values(), *weak_off.values(), dead_edge):
        _check(not expr.subs(m, a / k).simplify().has(k), "k through k M alone")

    steps = (
        ("pair", f"I1 = {sp.sstr(pair.rhs)}"),
        ("sum", f"I1 + I2 = {sp.sstr(kcl.rhs)}"),
        ("load1", f"IL1 = {sp.sstr(equations['load1'].rhs)}"),
        ("load2", f"IL2 = {sp.sstr(equations['load2'].rhs)}"),
        ("share", f"s = {sp.sstr(share)}"),
        ("tail", f"Itail = {sp.sstr(equations['tail'].rhs)}"),
        ("output", f"Iout = {sp.sstr(equations['output'].rhs)}"),
        ("bleed", f"IL1 - IL2 = {sp.sstr(bleed_difference)}"),
        ("tail_on", f"Itail = {sp.sstr(tail_on.rhs)}"),
        *((f"active_{name}", f"{name} = {_text(expr)}") for name, expr in active.items()),
        ("active_tanh", f"Itail = {_text(active_tanh['Itail'])}"),
        ("thesis_I1", f"I1 = {_text(thesis['I1'])}"),
        ("thesis_Iout", f"Iout = {_text(thesis['Iout'])}"),
        ("pole", f"x = {sp.sstr(pole)}"),
        ("slope", f"dIout/dVin = {sp.sstr(slope)}"),
        ("tail_off", f"Itail = {sp.sstr(tail_off.rhs)}"),
        ("weak_off", f"Itail = {_text(weak_off_tanh['Itail'])}    with t = tanh(x/2)"),
        ("loop_active", f"loop gain = {_text(loop_gain['active'])}    both loads on"),
        ("loop_weak_off", f"loop gain = {_text(loop_gain['weak_off'])}    weak load off"),
        ("dead_Iout", f"Iout = {sp.sstr(dead['Iout'])}"),
        ("dead_edge", f"x = {sp.sstr(dead_edge)}"),
    )
    return Derivation(
        symbols=symbols,
        equations=equations,
        share=share,
        loads=(load1, load2),
        bleed_difference=bleed_difference,
        active=active,
        active_tanh={**active_tanh, "split": split_tanh, "weak_off": weak_off_tanh},
        weak_off=weak_off,
        dead=dead,
        dead_edge=dead_edge,
        loop_gain=loop_gain,
        thesis=thesis,
        pole=pole,
        slope=slope,
        steps=steps,
    )


# The closed forms that derive() reaches, written out so that a run of the law does not wait for
# sympy (the derivation takes seconds). A unit test evaluates each against the lambdified
# derivation at random points. t = tanh(x / 2), M = A / k.
LAWS = {
    "tail_active": lambda t, ip, k, m, idz, s: (idz * m * k - ip) / (m * k * s * t - 1),
    "tail_weak_off": lambda t, ip, k, m, idz, ib, s: ((2 * ib * m * k + 2 * idz * m * k + ip * m * k * s - ip * m * k
                                                       - 2 * ip) / (m * k * s * t + m * k * s - 2)),
    "loop_active": lambda t, k, m, s: m * k * s * t,
    "loop_weak_off": lambda t, k, m, s: m * k * s * (t + 1) / 2,
    "i1": lambda t, itail: itail * (t + 1) / 2,
    "i2": lambda t, itail: -itail * (t - 1) / 2,
    "load1": lambda i1, ip, ib, s: -ib + ip / 2 + s * (i1 - ip / 2),
    "load2": lambda i2, ip, ib, s: -ib + ip / 2 + s * (i2 - ip / 2),
    "output": lambda il1, il2, b: b * (il1 - il2),
    "pole": lambda k, m, s: np.log((m * k * s + 1) / (m * k * s - 1)),
    "slope": lambda ip, b, s, n, ut: b * ip * s / (2 * ut * n),
    "share": lambda gm_load, gds_pair, gds_bleed, gds_load: gm_load / (gds_bleed + gds_load + gds_pair + gm_load),
}
LAW_ARGUMENTS = {
    "tail_active": ("t", "ip", "k", "m", "idz", "s"), "tail_weak_off": ("t", "ip", "k", "m", "idz", "ib", "s"),
    "loop_active": ("t", "k", "m", "s"), "loop_weak_off": ("t", "k", "m", "s"), "i1": ("t", "itail"),
    "i2": ("t", "itail"), "load1": ("i1", "ip", "ib", "s"), "load2": ("i2", "ip", "ib", "s"),
    "output": ("il1", "il2", "b"), "pole": ("k", "m", "s"), "slope": ("ip", "b", "s", "n", "ut"),
    "share": ("gm_load", "gds_pair", "gds_bleed", "gds_load"),
}


def derived_laws():
    """The same laws lambdified from the sympy derivation, for the test that holds LAWS to it."""
    d = derive()
    sym = d.symbols
    forms = {
        "tail_active": d.active_tanh["Itail"], "tail_weak_off": d.active_tanh["weak_off"]["Itail"],
        "loop_active": d.loop_gain["active"], "loop_weak_off": d.loop_gain["weak_off"],
        "i1": d.active_tanh["split"]["I1"], "i2": d.active_tanh["split"]["I2"],
        "load1": d.loads[0], "load2": d.loads[1], "output": d.equations["output"].rhs, "pole": d.pole,
        "slope": d.slope, "share": d.share,
    }
    return {name: sp.lambdify(tuple(sym[arg] for arg in LAW_ARGUMENTS[name]), expr, modules="numpy")
            for name, expr in forms.items()}


def _numeric():
    return LAWS


def _array(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return array


def _positive(name, value):
    array = _array(name, value)
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive, got {value!r}")
    return array


def thermal_voltage(temp_c):
    temp = _array("temp_c", temp_c)
    if np.any(temp <= -ZERO_CELSIUS):
        raise ValueError(f"temp_c must be above absolute zero, got {temp_c!r}")
    return BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE


def currents(x, ip, a=2.0, k=0.5, idz=0.0, ib=0.0, s=1.0, b=1.0):
    """Pair, load, tail and output currents at normalised input x = Vin / (n UT)."""
    x = _array("x", x)
    ip, a, k, b = (_positive(name, value) for name, value in (("ip", ip), ("a", a), ("k", k), ("b", b)))
    idz, ib, s = (_array(name, value) for name, value in (("idz", idz), ("ib", ib), ("s", s)))
    if np.any(idz < 0):
        raise ValueError(f"idz must not be negative, got {idz!r}")
    if np.any(ib < 0) or np.any(ib >= ip / 2):
        raise ValueError(f"ib must lie in [0, ip/2) so that the loads carry current, got {ib!r}")
    if np.any(s <= 0) or np.any(s > 1):
        raise ValueError(f"s must lie in (0, 1], got {s!r}")
    x, ip, a, k, idz, ib, s, b = np.broadcast_arrays(x, ip, a, k, idz, ib, s, b)
    f = _numeric()
    m = a / k

    # solve for x >= 0 and mirror the rest
    t = np.tanh(np.abs(x) / 2)
    load_difference_at_ip = (np.maximum(0, f["load1"](f["i1"](t, ip), ip, ib, s))
                             - np.maximum(0, f["load2"](f["i2"](t, ip), ip, ib, s)))
    dead = load_difference_at_ip <= idz

    # The tail settles at the least fixed point above Ip, reached from the quiescent state, so
    # a candidate counts only where the loop gain around the subtractor is below one.
    with np.errstate(divide="ignore", invalid="ignore"):
        tail_on = f["tail_active"](t, ip, k, m, idz, s)
        tail_off = f["tail_weak_off"](t, ip, k, m, idz, ib, s)
        on = ((f["loop_active"](t, k, m, s) < 1) & (tail_on >= ip)
              & (f["load2"](f["i2"](t, tail_on), ip, ib, s) >= 0))
        off = ((f["loop_weak_off"](t, k, m, s) < 1) & (tail_off >= ip)
               & (f["load2"](f["i2"](t, tail_off), ip, ib, s) <= 0))
    itail = np.minimum.reduce([np.where(dead, ip, np.inf), np.where(on, tail_on, np.inf),
                               np.where(off, tail_off, np.inf)])
    runaway = ~np.isfinite(itail)

    # The devices, not this model, limit a runaway tail, and the weak side then carries a
    # shrinking share of it, so we report its load as off.
    finite = np.where(runaway, ip, itail)
    strong = f["i1"](t, finite)
    weak = f["i2"](t, finite)
    strong_load = np.maximum(0, f["load1"](strong, ip, ib, s))
    weak_load = np.maximum(0, f["load2"](weak, ip, ib, s))
    strong = np.where(runaway, np.inf, strong)
    weak = np.where(runaway, np.inf, weak)
    strong_load = np.where(runaway, np.inf, strong_load)
    weak_load = np.where(runaway, 0.0, weak_load)
    magnitude = np.where(runaway, np.inf, f["output"](strong_load, weak_load, b))

    negative = x < 0
    result = {
        "i1": np.where(negative, weak, strong),
        "i2": np.where(negative, strong, weak),
        "itail": itail,
        "il1": np.where(negative, weak_load, strong_load),
        "il2": np.where(negative, strong_load, weak_load),
        "iout": np.where(negative, -magnitude, magnitude),
        "runaway": runaway,
    }
    return {name: np.asarray(value) for name, value in result.items()}


def pole_x(a=2.0, s=1.0):
    a = _positive("a", a)
    s = _positive("s", s)
    gain = a * s
    with np.errstate(divide="ignore", invalid="ignore"):
        x = _numeric()["pole"](1.0, gain, 1.0)
    x = np.where(gain > 1, x, np.inf)
    return float(x) if x.ndim == 0 else x


def pole_volts(n, temp_c, a=2.0, s=1.0):
    return _positive("n", n) * thermal_voltage(temp_c) * pole_x(a, s)


def judged_window(n, temp_c, a=2.0, s=1.0):
    return pole_volts(n, temp_c, a, s) / 2


def slope(ip, n, temp_c, b=1.0, s=1.0):
    """dIout/dVin at zero input, in A/V."""
    value = _numeric()["slope"](_positive("ip", ip), _positive("b", b), _positive("s", s), _positive("n", n),
                                thermal_voltage(temp_c))
    return float(value) if np.ndim(value) == 0 else value


def share(gm_load, gds_pair, gds_bleed=0.0, gds_load=0.0):
    gm_load = _positive("gm_load", gm_load)
    conductances = [_array(name, value) for name, value in
                    (("gds_pair", gds_pair), ("gds_bleed", gds_bleed), ("gds_load", gds_load))]
    for name, value in zip(("gds_pair", "gds_bleed", "gds_load"), conductances):
        if np.any(value < 0):
            raise ValueError(f"{name} must not be negative, got {value!r}")
    value = _numeric()["share"](gm_load, *conductances)
    return float(value) if np.ndim(value) == 0 else value


def _block(*lines):
    return "```\n" + "\n".join(lines) + "\n```\n"


def _format_current(value):
    return "runaway" if not np.isfinite(value) else f"{value:.4f}"


def law_document():
    """The derivation part of doc/subtractor.md. The recorded sweeps are added by subtractor_doc."""
    d = derive()
    step = dict(d.steps)
    ut27 = float(thermal_voltage(27.0))

    pole_rows = []
    for temp in DOC_TEMPS_C:
        pole_rows.append(f"| {temp:g} | {float(thermal_voltage(temp)) * 1e3:.2f} "
                         f"| {pole_volts(DOC_N, temp) * 1e3:.1f} | {judged_window(DOC_N, temp) * 1e3:.1f} |")
    curve = currents(np.array(DOC_X), 1.0)
    curve_rows = [f"| {x:.4f} | {x * DOC_N * ut27 * 1e3:.2f} | {_format_current(iout)} | {_format_current(itail)} |"
                  for x, iout, itail in zip(DOC_X, curve["iout"], curve["itail"])]
    weak = currents(np.array([math.log(2), math.log(4)]), 1.0, a=0.5, ib=0.4)
    window_edge = currents(math.log(3) / 2, 1.0)

    text = f"""This file is generated by `{COMMAND}` from `{SOURCE}` and must not be edited by hand.

# Subtractor law of the adaptive OTA

The adaptive OTA adds current to its tail in proportion to the imbalance of its input pair, so it slews fast while its quiescent current stays small. We take the pair and tail equations of the thesis "{THESIS}" (section 3.2.6, equations 3.1 to 3.3), add the symbols of our own circuit, and let sympy solve them. Every equation below is printed by sympy from that derivation, and the code checks each result against its expected closed form before it is used.

| symbol | meaning |
|---|---|
| Ip | quiescent tail current |
| x | Vin / (n UT), with Vin the differential input |
| k | scale of the copies of the load currents that feed each subtractor |
| M | output mirror ratio of each subtractor, A / k in the design |
| A | tail gain k M (A = 2 in the design) |
| Idz | dead-zone current, referred to the pair currents (the subtractor node draws k Idz) |
| Ib | bleed current drawn from each pair drain |
| s | share of the pair's signal current that reaches the load |
| B | output mirror ratio |

## Equations

The pair runs in weak inversion (thesis equation 3.1), and its two currents make up the tail:

{_block(step["pair"], step["sum"])}
Each load carries its pair current less the bleed. Only the share s of the pair's signal current reaches the load, because the load node also carries the pair's and the bleed device's output conductances:

{_block(step["load1"], step["load2"], step["share"])}
Two subtractors compare copies of the load currents at scale k. The one that conducts feeds a mirror of ratio M in parallel with the tail, and the current into one output is B times the load difference:

{_block(step["tail"], step["output"])}
The thesis reuses the label I1 for the output current in its equation 3.3, so we call it Iout here.

## Solution

While both loads carry current, the bleed cancels in the difference, and the subtractor sees the pair's signal current scaled by s:

{_block(step["bleed"])}
For I1 > I2 (x > 0) with the subtractor conducting, the tail law becomes

{_block(step["tail_on"])}
and sympy solves the pair, the sum and the tail for

{_block(step["active_I1"], step["active_I2"], step["active_Itail"], step["active_Iout"])}
With t = tanh(x/2) the tail reduces to

{_block(step["active_tanh"])}
For k M = A, s = 1 and Idz = 0 this is the thesis result (equations 3.2 and 3.3):

{_block(step["thesis_I1"], step["thesis_Iout"])}
Note that k and M appear only as the product k M, here and in every other region. Copies at half scale into a mirror of ratio 2 therefore give A = 1, not 2, and the design needs M = A / k = 4 with k = 1/2. Negative inputs follow by symmetry, with I1 and I2 swapped and Iout negated.

## Pole

The tail's denominator reaches zero at

{_block(step["pole"])}
which is ln 3 for k M s = 2. Beyond the pole no finite tail current satisfies the equations, and in the circuit the devices leave weak inversion and limit the current there. The numeric model marks such inputs as runaway, with infinite tail, pair and output currents and the weak side's load off. With n = {DOC_N} and A s = 2, the pole and the window in which the DC-sweep check judges the measured curve (half the pole voltage) are:

| temperature (C) | UT (mV) | pole (mV) | judged window (mV) |
|---|---|---|---|
{chr(10).join(pole_rows)}

The curve for A = 2, s = 1 and Idz = 0, with Vin at 27 C and n = {DOC_N}, shows the tail tripling at x = ln 2 and running away past ln 3:

| x | Vin (mV) | Iout / (B Ip) | Itail / Ip |
|---|---|---|---|
{chr(10).join(curve_rows)}

## Slope at zero input

Differentiating Iout and dividing by n UT gives the small-signal slope, the same in the dead zone as with Idz = 0:

{_block(step["slope"])}
The pair's output conductance and the bleed device's take part of the signal current, so the slope falls with s. With the bleed at beta = 0.85 and the study pair at 0.18 V of VSD, s is 0.69, and the slope is 0.69 of the ideal one. The conductances in s are those of the load node at the bias point.

## Large inputs

The bleed cancels only while both sides carry more than Ib. At A = 2 and s = 1 the weaker side still carries {float(window_edge["i2"]):.2f} Ip at the edge of the judged window (x = ln(3)/2), well above Ib of at most Ip / 2. Its current even grows towards the pole in this model, because the tail grows faster than the pair steers current away from the weak side. In this model the weak side's load turns off only inside a wide dead zone or at a lower loop gain. Past the pole the devices limit the tail, the weak side's current falls again, and its load turns off there too. The subtractor then sees the whole strong load current, and the tail law becomes

{_block(step["tail_off"], step["weak_off"])}
The tail settles only at a solution where the loop gain around the subtractor is below one, and the two cases have these gains:

{_block(step["loop_active"], step["loop_weak_off"])}
With the weak side off, the loop gain exceeds one for every x > 0 once k M s reaches 2, so such a tail runs away as well. Only a smaller gain holds a weak-off state. For example, with A = 0.5, s = 1 and Ib = 0.4 Ip the weak load turns off at x = ln 2 (Itail = {weak["itail"][0]:.4f} Ip), and at x = ln 4 the tail is {weak["itail"][1]:.4f} Ip with IL2 = {weak["il2"][1]:g}.

## Dead zone

A dead-zone current keeps mismatched copies from adding tail current at zero input. The tail stays at Ip while the load difference is below Idz, where

{_block(step["dead_Iout"])}
and it leaves the dead zone at

{_block(step["dead_edge"])}
The active solution meets Ip exactly at that edge, so the tail is continuous and rises from there.
"""
    return text
