"""The search over both pair polarities for the sizing with the largest worst-corner margin.

Each polarity starts from its hand-chosen design, which fixes the structure (the device of every
group, the common-mode loop and the core's device). A vector of free parameters then sets the
currents, the ratios, vcm, the start-up current and every group's finger width, finger count and
length; `candidates` turns a whole population of such vectors into one batch for the predictor.
Differential evolution (scipy.optimize, fixed seed, deferred updating) maximises the least
margin, over every binding row and every corner point, to the row's design target in spec.yaml.

Worker processes each predict the whole population at one or two corner points, keeping the
tables of the points they have met; every candidate's figures depend on nothing but the
candidate, so the search returns the same sizing with any number of workers. The search starts
from the best candidates of a Latin hypercube judged at all 15 points. Each round then judges the
candidates at an active set of corner points, first the worst point of each row and of the vcm
window for the best candidates of that sample, then every point that a round's best candidate
falls to when judged at all 15.
"""

import math
import multiprocessing
import os
import traceback
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import design as designs
from . import confirm, kit, parts, predict, tables
from .design import FLAVOURS, Core, Group, Resistor, SenseCm

SEED = 20261223
GRID_UM = 0.005
POPULATION = 2          # candidates per generation, as a multiple of the parameters
GENERATIONS = (12, 6)   # generations of the first round and of each later round
ROUNDS = 3
# DE's settings: scipy's strategy, with smaller steps and more crossover than its defaults of
# (0.5, 1) and 0.7, which converged further in the generations that the time allows; the later
# rounds take smaller steps still
STRATEGY, MUTATION, LOCAL_MUTATION, RECOMBINATION = "best1bin", (0.3, 0.8), (0.1, 0.5), 0.9
SAMPLED = 4             # the first sample, as a multiple of the population
LEADERS = 4             # candidates of each round judged at all 15 points
BAD_SCORE = -10.0       # the score of a candidate that the predictor cannot bias
WIDTHS = tables.WIDTHS  # finger widths: the tables' own, where the interpolation in W is exact
STARTS = {"nmos_pair": "blocks/adaptive_ota/designs/start_nmos_pair.yaml",
          "pmos_pair": "blocks/adaptive_ota/designs/start_pmos_pair.yaml"}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    kind: str   # "linear", "log" (searched in log), "integer"
    about: str


PARAMETERS = (
    Parameter("ip_ua", 0.25, 0.8, "log", "tail current Ip at tt, 27 C and the nominal resistor (uA)"),
    Parameter("startup_ua", 0.01, 0.12, "log", "constant current into each output at tt and 27 C (uA), "
              "rounded to whole fingers of the core's PMOS mirror"),
    Parameter("beta", 0.3, 0.88, "linear", "bleed fraction, rounded to the replica's finger ratio"),
    Parameter("vcm", 0.3, 0.9, "linear", "output common mode (V); each polarity has its own range, below"),
    Parameter("b", 0.5, 1.5, "linear", "output mirror ratio, rounded to the load's fingers"),
    Parameter("f", 0.5, 1.5, "linear", "feed copy scale, rounded to the load's fingers"),
    Parameter("k", 0.25, 1.0, "linear", "subtractor copy scale, rounded to the load's fingers"),
    Parameter("pair_w", 1, len(WIDTHS) - 1, "integer", "pair finger width, an index into the tables' widths"),
    Parameter("pair_n", 8, 64, "integer", "pair fingers on each side"),
    Parameter("pair_l", 0.5, 3.0, "log", "pair length (um)"),
    Parameter("load_w", 0, len(WIDTHS) - 1, "integer", "load unit finger width"),
    Parameter("load_n", 1, 6, "integer", "load diode fingers"),
    Parameter("load_l", 0.5, 16.0, "log", "load unit length (um)"),
    Parameter("feed_w", 0, len(WIDTHS) - 1, "integer", "feed unit finger width"),
    Parameter("feed_j", 1, 3, "integer", "feed diode fingers over feed copy fingers"),
    Parameter("feed_l", 0.5, 16.0, "log", "feed unit length (um)"),
    Parameter("tail_w", 0, len(WIDTHS) - 1, "integer", "tail unit finger width"),
    Parameter("tail_n", 6, 40, "integer", "tail fingers"),
    Parameter("tail_l", 1.0, 16.0, "log", "tail unit length (um)"),
    Parameter("bleed_w", 0, len(WIDTHS) - 2, "integer", "bleed unit finger width"),
    Parameter("bleed_n", 1, 6, "integer", "fingers of each bleed device and of its diode"),
    Parameter("bleed_l", 2.0, 16.0, "log", "bleed unit length (um)"),
    Parameter("sub_w", 0, len(WIDTHS) - 1, "integer", "subtractor diode and mirror finger width"),
    Parameter("sub_l", 0.5, 8.0, "log", "subtractor diode and mirror length (um)"),
    Parameter("load_gates", 3, 4, "integer",
              "gates on each load node: 4 with the subtractor's copy on it, 3 with it taken from the far feed node"),
)
# vcm must sit this far inside its window at every corner point, as a fraction of the nearer bound
# (about 15 mV at 0.5 V), because the window's bounds are predictions too; the report gives the
# margin that the chosen vcm has
VCM_MARGIN = 0.03
# vcm bounds of each polarity: the pair's headroom puts the window high for an NMOS pair and low
# for a PMOS pair (architecture notes, Choosing the pair's polarity)
VCM = {"nmos_pair": (0.45, 0.85), "pmos_pair": (0.3, 0.7)}
NAMES = tuple(parameter.name for parameter in PARAMETERS)


def bounds(polarity):
    """DE's bounds and integrality; log parameters are searched in their natural log."""
    if polarity not in VCM:
        raise SizingError(f"unknown polarity {polarity!r}: expected one of {', '.join(VCM)}")
    limits = []
    for p in PARAMETERS:
        low, high = VCM[polarity] if p.name == "vcm" else (p.low, p.high)
        limits.append((math.log(low), math.log(high)) if p.kind == "log" else (low, high))
    return limits, np.array([p.kind == "integer" for p in PARAMETERS])


def _snap(length):
    return np.round(np.asarray(length) / GRID_UM) * GRID_UM


def values(population, polarity="nmos_pair"):
    """Every number of each candidate from its parameter vector; arrays with one entry per row."""
    population = np.atleast_2d(np.asarray(population, dtype=float))
    raw = {p.name: (np.exp(population[:, i]) if p.kind == "log" else population[:, i])
           for i, p in enumerate(PARAMETERS)}
    whole = {name: np.rint(raw[name]).astype(int) for name in NAMES
             if name.endswith(("_w", "_n", "_j")) or name == "load_gates"}
    load_n = whole["load_n"]
    out_n = np.maximum(1, np.rint(raw["b"] * load_n)).astype(int)
    copy_n = np.maximum(1, np.rint(raw["f"] * load_n)).astype(int)
    sub_n = np.maximum(1, np.rint(raw["k"] * load_n)).astype(int)
    tail_n = whole["tail_n"]
    # the replica carries beta Ip / 2 of the tail's Ip, so beta is twice its finger ratio, below 1
    replica_n = np.clip(np.rint(raw["beta"] * tail_n / 2), 1, (tail_n - 1) // 2).astype(int)
    j = whole["feed_j"]
    numbers = {
        "ip_ua": np.round(raw["ip_ua"], 4), "vcm": np.round(raw["vcm"], 3), "load_gates": whole["load_gates"],
        "beta": 2 * replica_n / tail_n, "b": out_n / load_n, "f": copy_n / load_n, "k": sub_n / load_n,
    }
    share = parts.fractions(tail_n, numbers["ip_ua"], raw["startup_ua"], polarity)
    numbers.update({key: share[key] for key in ("core_per_ip", "tail_per_ip", "followers_per_ip", "startup_ua")})
    width = lambda name: np.asarray(WIDTHS)[np.clip(whole[name], 0, len(WIDTHS) - 1)]
    unit = {"pair": (width("pair_w"), _snap(raw["pair_l"])), "load": (width("load_w"), _snap(raw["load_l"])),
            "feed": (width("feed_w"), _snap(raw["feed_l"])), "tail": (width("tail_w"), _snap(raw["tail_l"])),
            "bleed": (width("bleed_w"), _snap(raw["bleed_l"])), "sub": (width("sub_w"), _snap(raw["sub_l"]))}
    fingers = {
        "pair": ("pair", whole["pair_n"]), "tail": ("tail", tail_n), "replica": ("tail", replica_n),
        "bleed_diode": ("bleed", whole["bleed_n"]), "bleed": ("bleed", whole["bleed_n"]),
        "load": ("load", load_n), "out_load": ("load", out_n), "feed_copy": ("load", copy_n),
        "sub_copy": ("load", sub_n), "feed_diode": ("feed", j * copy_n), "out_feed": ("feed", j * out_n),
        "sub_feed_copy": ("feed", j * sub_n), "sub_diode": ("sub", sub_n), "sub_mirror": ("sub", 2 * load_n),
        # with three gates on the load node: the far copy at k / f of the feed diode, and a turn of ratio 1
        "sub_far_copy": ("feed", j * sub_n), "sub_turn_diode": ("load", sub_n), "sub_turn": ("load", sub_n),
    }
    groups = {name: (unit[kind][0], unit[kind][1], count) for name, (kind, count) in fingers.items()}
    return numbers, groups


def _outside_bins(device, w, l):
    """Candidates whose size of a device falls in no model bin."""
    return ~kit.in_bins(device, w, l)


def _structure(start):
    """The start design's groups with those of both ways of taking the subtractors' own copy, each
    of the device of the group it copies."""
    groups = dict(start.groups)
    for name, like in (("sub_copy", "load"), ("sub_far_copy", "feed_diode"), ("sub_turn_diode", "load"),
                       ("sub_turn", "load")):
        groups.setdefault(name, start.groups[like])
    return groups


def candidates(start, population, name="population"):
    """The population as one batch design on the start design's structure, and a mask of the
    candidates with a size outside the model bins; those are given the start design's sizes so
    that the batch can be predicted, and the mask marks them bad. The batch holds the groups of
    both ways of taking the subtractors' own copy, and each candidate's load_gates picks one."""
    numbers, groups = values(population, start.polarity)
    size = numbers["ip_ua"].size
    full = lambda value: np.full(size, float(value))
    batch_groups = {}
    invalid = np.zeros(size, dtype=bool)
    for group_name, group in _structure(start).items():
        if group_name in groups:
            w, l, count = groups[group_name]
            w, l = w.astype(float), l.astype(float)
            outside = _outside_bins(group.device, w, l)
            if np.any(outside):
                invalid |= outside
                w, l = np.where(outside, group.w, w), np.where(outside, group.l, l)
            batch_groups[group_name] = Group(group.device, w, l, count, group.separate)
        else:
            batch_groups[group_name] = Group(group.device, full(group.w), full(group.l), np.full(size, group.fingers),
                                             group.separate)
    # the common-mode sense as it will be drawn: native followers, the averaging resistors and the sense pair
    sense, (kind, w, l, ohm) = parts.sense_groups(start.polarity, groups["tail"][2], numbers["ip_ua"],
                                                  numbers["startup_ua"], size)
    for group_name, (device, group_w, group_l, count) in sense.items():
        batch_groups[group_name] = Group(device, group_w, group_l, count)
    resistors = {**(start.resistors or {}), "cm_resistor": Resistor(kind, w, l, ohm)}
    core = Core(((parts.SEARCH_CORE, full(1.0)),), _core_device(start), numbers["core_per_ip"].astype(float))
    cm = SenseCm(numbers["tail_per_ip"].astype(float), numbers["followers_per_ip"].astype(float))
    batch = replace(start, name=name, ip_ua=numbers["ip_ua"], vcm=numbers["vcm"], beta=numbers["beta"],
                    b=numbers["b"], f=numbers["f"], k=numbers["k"], a=full(2.0), vdd=full(start.vdd),
                    load_pf=full(start.load_pf), idz_ua=full(0.0), startup_ua=numbers["startup_ua"].astype(float),
                    diffusion_um=full(start.diffusion_um), groups=batch_groups, core=core, cm=cm,
                    load_gates=numbers["load_gates"].astype(float), resistors=resistors)
    return batch, invalid


def _core_device(start):
    """The device whose slope factor enters the core's law: the drawn core's diode, which is the
    same for either pair."""
    unit = parts.CORE_UNIT
    return Group(unit["device"], unit["w"], unit["l"], parts.CORE_FINGERS)


def to_dict(start, vector, name):
    """One candidate as a design mapping that design.from_dict reads and checks."""
    numbers, groups = values(vector, start.polarity)
    pick = lambda value: value[0].item()
    result = {"name": name, "polarity": start.polarity, "vdd": start.vdd, "vcm": pick(numbers["vcm"]),
              "load_pf": start.load_pf, "ip_ua": pick(numbers["ip_ua"]), "beta": pick(numbers["beta"]),
              "b": pick(numbers["b"]), "f": pick(numbers["f"]), "k": pick(numbers["k"]), "a": 2.0, "idz_ua": 0.0,
              "startup_ua": round(pick(numbers["startup_ua"]), 6), "diffusion_um": start.diffusion_um,
              "load_gates": pick(numbers["load_gates"])}
    device = _core_device(start)
    result["core"] = {"resistors": [[parts.SEARCH_CORE, 1.0]], "current_per_ip": round(pick(numbers["core_per_ip"]), 6),
                      "device": {"device": device.device, "w": device.w, "l": device.l, "fingers": device.fingers}}
    result["cm"] = {"kind": "sense", "tail_per_ip": round(pick(numbers["tail_per_ip"]), 6),
                    "followers_per_ip": round(pick(numbers["followers_per_ip"]), 6)}
    result["groups"] = {}
    unused = [name for gates, names in designs.OWN_COPY.items() if gates != result["load_gates"] for name in names]
    for group_name, group in _structure(start).items():
        if group_name in unused:
            continue
        if group_name in groups:
            w, l, count = groups[group_name]
            entry = {"device": group.device, "w": pick(w), "l": round(pick(l), 3), "fingers": int(count[0])}
        else:
            entry = {"device": group.device, "w": group.w, "l": group.l, "fingers": group.fingers}
        result["groups"][group_name] = entry
    # the common-mode sense as the search judged it; `parts.draw` replaces it with the drawn one
    sense, (kind, w, l, ohm) = parts.sense_groups(start.polarity, groups["tail"][2], numbers["ip_ua"],
                                                  numbers["startup_ua"], 1)
    for group_name, (device, group_w, group_l, count) in sense.items():
        result["groups"][group_name] = {"device": device, "w": pick(group_w), "l": pick(group_l),
                                        "fingers": int(count[0])}
    result["resistors"] = {"cm_resistor": {"kind": kind, "w": pick(w), "l": round(pick(l), 3), "ohm": round(pick(ohm), 1)}}
    return result


# Workers: each predicts the population at the corner points it is given

def _worker(connection, points, tables_root, pelgrom_root, resistor_law, devices):
    from concurrent.futures import ThreadPoolExecutor

    from . import lookup

    broken = None
    try:
        fits = predict.load_fits(pelgrom_root)
        # the tables of the worker's own points, read side by side (zlib lets go of the lock)
        with ThreadPoolExecutor(max_workers=4) as pool:
            list(pool.map(lambda item: lookup.load(item[0], item[1][0], item[1][1], Path(tables_root)),
                          [(device, point) for point in points for device in devices]))
    except Exception:  # told to the parent at its first request
        broken = traceback.format_exc()
    while True:
        message = connection.recv()
        if message is None:
            return
        if broken:
            connection.send(("error", broken))
            continue
        kind, start, population, wanted = message
        try:
            reply = {}
            for point in wanted:
                if kind == "rows":
                    batch, invalid = candidates(start, population)
                    figures = predict.predict_batch(batch, *point, fits, tables_root, resistor_law=resistor_law)
                    kept = {key: figures[key] for key in predict.ROWS + ("vcm_low", "vcm_high")}
                    reply[point] = (kept, figures["bad"] | invalid)
                else:
                    chosen = designs.from_dict(to_dict(start, population, kind), name=kind)
                    reply[point] = predict.predict_point(chosen, *point, fits, tables_root,
                                                         resistor_law=resistor_law)
            connection.send(("ok", reply))
        except Exception:  # the parent re-raises it with the worker's traceback
            connection.send(("error", traceback.format_exc()))


class Evaluator:
    """A pool of worker processes, each with its own corner points and tables."""

    def __init__(self, workers, tables_root, pelgrom_root, resistor_law="kit", points=predict.POINTS, devices=()):
        if workers < 1:
            raise SizingError(f"workers = {workers}: at least one is needed")
        self.points = tuple(points)
        self.workers = min(workers, len(self.points))
        context = multiprocessing.get_context("fork")
        self.links = []
        for index in range(self.workers):
            parent, child = context.Pipe()
            owned = self.points[index::self.workers]
            process = context.Process(target=_worker, args=(child, owned, str(tables_root), str(pelgrom_root),
                                                            resistor_law, tuple(devices)), daemon=True)
            process.start()
            child.close()
            self.links.append((parent, process, set(owned)))

    def _assign(self, wanted):
        """Each wanted point to one worker: first to a worker that holds its tables and has no point
        yet, then to a worker with none, then spread over the holders. A worker loads the tables of a
        point that it is given for the first time."""
        work = [[] for _ in self.links]
        left = []
        for point in wanted:
            free = [i for i, (_, _, held) in enumerate(self.links) if point in held and not work[i]]
            if free:
                work[free[0]].append(point)
            else:
                left.append(point)
        for point in left:
            idle = [i for i in range(len(self.links)) if not work[i]]
            holders = [i for i, (_, _, held) in enumerate(self.links) if point in held]
            chosen = idle[0] if idle else min(holders or range(len(self.links)), key=lambda i: len(work[i]))
            work[chosen].append(point)
        return work

    def ask(self, kind, start, population, wanted):
        wanted = [point for point in self.points if point in set(wanted)]
        busy = []
        for (parent, process, held), points in zip(self.links, self._assign(wanted)):
            if points:
                parent.send((kind, start, population, points))
                held.update(points)
                busy.append(parent)
        # every busy worker's reply is read before a failure is raised, so that no worker is left
        # in the middle of a request when the pool closes
        replies, failures = {}, []
        for parent in busy:
            try:
                status, reply = parent.recv()
            except EOFError:
                status, reply = "error", "the worker ended without a reply"
            if status == "ok":
                replies.update(reply)
            else:
                failures.append(reply)
        if failures:
            raise SizingError(f"a sizing worker failed:\n{failures[0]}")
        return replies

    def close(self):
        for parent, process, _ in self.links:
            try:
                parent.send(None)
            except (BrokenPipeError, OSError):
                pass
            # an idle worker ends on the message above, and one that has died is already gone
            process.join()
        self.links = []

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


# Scores

def window_margin(vcm, low, high):
    """How far vcm sits inside the window from low to high, as a fraction of the nearer bound."""
    return np.minimum((vcm - low) / low, (high - vcm) / high)


def corrected(rows, corrections):
    """Rows {point: (figures, mask)} with each row's correction of a confirmation round applied at
    its point."""
    if not corrections:
        return rows
    result = {}
    for point, (figures, mask) in rows.items():
        figures = dict(figures)
        for row, at in corrections.items():
            figures[row] = confirm.apply(row, figures[row], at[point])
        result[point] = (figures, mask)
    return result


def margins(spec, rows, vcm, limit=False, corrections=None):
    """Each binding row's least margin over the given points, one array per row, and the vcm
    window's as the row `vcm_window`; a candidate that could not be predicted gets BAD_SCORE."""
    rows = corrected(rows, corrections)
    result = {}
    for row in predict.ROWS:
        target = spec.targets[row]
        per_point = [target.margins(values[row], limit=limit) for values, _ in rows.values()]
        result[row] = np.min(per_point, axis=0)
    result["vcm_window"] = np.min([window_margin(vcm, values["vcm_low"], values["vcm_high"])
                                   for values, _ in rows.values()], axis=0) - (0.0 if limit else VCM_MARGIN)
    failed = np.any([mask for _, mask in rows.values()], axis=0)
    return {row: np.where(failed | ~np.isfinite(value), BAD_SCORE, value) for row, value in result.items()}


def scores(spec, rows, vcm, corrections=None):
    """The least margin to the targets of each candidate: the search's objective."""
    least = margins(spec, rows, vcm, corrections=corrections)
    return np.min(list(least.values()), axis=0)


def worst_points(spec, rows, vcm, index, corrections=None):
    """The corner point where each row of candidate `index`, and its vcm window, has its least margin."""
    rows = corrected(rows, corrections)
    found = set()
    for row in predict.ROWS:
        target = spec.targets[row]
        found.add(min(rows, key=lambda point: target.margins(rows[point][0][row], limit=False)[index]))
    found.add(min(rows, key=lambda point: window_margin(vcm[index], rows[point][0]["vcm_low"][index],
                                                       rows[point][0]["vcm_high"][index])))
    return found


def size_polarity(start, spec, evaluator, seed=SEED, generations=GENERATIONS, rounds=ROUNDS,
                  population_size=POPULATION, corrections=None):
    """The best candidate of one polarity: its parameter vector, its score and each round's record."""
    limits, integrality = bounds(start.polarity)
    count = int(round(population_size * len(PARAMETERS)))
    rng = np.random.default_rng(seed)
    # a Latin hypercube of SAMPLED times the population in the bounds, judged at all 15 points;
    # its best candidates are the initial population
    sample = SAMPLED * count
    cube = (rng.permuted(np.tile(np.arange(sample), (len(PARAMETERS), 1)), axis=1).T + rng.random(
        (sample, len(PARAMETERS)))) / sample
    low, high = np.array(limits).T
    drawn = low + cube * (high - low)
    drawn[:, integrality] = np.rint(drawn[:, integrality])
    everything = evaluator.ask("rows", start, drawn, evaluator.points)
    vcm = values(drawn)[0]["vcm"]
    full = scores(spec, everything, vcm, corrections)
    order = np.argsort(-full, kind="stable")
    population = drawn[order[:count]]
    active = set()
    for index in order[:LEADERS]:
        active |= worst_points(spec, everything, vcm, index, corrections)
    history = []
    for round_index in range(rounds):
        wanted = tuple(point for point in evaluator.points if point in active)

        def objective(matrix):
            trial = np.asarray(matrix).T
            rows = evaluator.ask("rows", start, trial, wanted)
            return -scores(spec, rows, values(trial)[0]["vcm"], corrections)

        result = differential_evolution(
            objective, limits, integrality=integrality, init=population, seed=seed + round_index,
            maxiter=generations[min(round_index, len(generations) - 1)], updating="deferred", vectorized=True, polish=False, tol=0.0, atol=0.0, strategy=STRATEGY,
            mutation=MUTATION if round_index == 0 else LOCAL_MUTATION, recombination=RECOMBINATION)
        population = result.population
        # the round's best few candidates, judged at every point
        leaders = population[np.argsort(result.population_energies, kind="stable")[:LEADERS]]
        everything = evaluator.ask("rows", start, leaders, evaluator.points)
        vcm = values(leaders)[0]["vcm"]
        full = scores(spec, everything, vcm, corrections)
        best = int(np.argmax(full))
        found = worst_points(spec, everything, vcm, best, corrections)
        history.append({"round": round_index + 1, "points": [f"{c} {t}" for c, t in sorted(wanted)],
                        "generations": int(result.nit), "score_active": round(float(-result.fun), 4),
                        "score_all": round(float(full[best]), 4)})
        # the first round searches wide; the later ones refine with smaller steps, at least once
        if round_index >= 1 and found <= active:
            break
        active |= found
    return {"vector": leaders[best], "score": float(full[best]), "rounds": history}


# Mirror flavours: each searched unit whose device the tables hold in two flavours is judged in
# both at the sizing that the search found, and keeps the one with the larger score

UNITS = {"tail": ("tail", "replica"),
         "load": ("load", "out_load", "feed_copy", "sub_copy", "sub_turn_diode", "sub_turn"),
         "feed": ("feed_diode", "out_feed", "sub_feed_copy", "sub_far_copy"),
         "bleed": ("bleed_diode", "bleed"),
         "sub": ("sub_diode", "sub_mirror")}
OTHER_FLAVOUR = {"nfet_01v8": "nfet_01v8_lvt", "nfet_01v8_lvt": "nfet_01v8"}


def flavour_of(device, kit_name="sky130A", tables=tables.DEVICES):
    """The flavour that a device stands for, refused where the tables do not hold the device."""
    kit.kit_dir(kit_name)
    if device not in tables or device not in FLAVOURS:
        raise SizingError(f"no tables of {device}: the tables hold {', '.join(tables)}")
    return FLAVOURS[device]


def pick_flavour(judged, current):
    """The flavour with the larger score of {flavour: score}; the current one keeps a tie."""
    best = max(judged.values())
    return current if judged[current] >= best else max(judged, key=judged.get)


def with_device(start, names, device):
    groups = {name: (replace(group, device=device) if name in names else group) for name, group in start.groups.items()}
    return replace(start, groups=groups)


def choose_flavours(start, vector, spec, evaluator, corrections=None):
    """The start design with each two-flavour unit in its better flavour at this sizing, the score
    and, for each such unit, both flavours' scores and the one chosen."""

    def score(design):
        rows = evaluator.ask("rows", design, vector[None, :], evaluator.points)
        return float(scores(spec, rows, values(vector[None, :], design.polarity)[0]["vcm"], corrections)[0])

    current = start
    current_score = score(start)
    record = {}
    for unit, names in UNITS.items():
        present = [name for name in names if name in current.groups]
        device = current.groups[present[0]].device if present else None
        if device not in OTHER_FLAVOUR:
            continue
        other = with_device(current, present, OTHER_FLAVOUR[device])
        judged = {FLAVOURS[device]: round(current_score, 4), FLAVOURS[OTHER_FLAVOUR[device]]: round(score(other), 4)}
        chosen = pick_flavour(judged, FLAVOURS[device])
        record[unit] = {**judged, "chosen": chosen}
        if chosen != FLAVOURS[device]:
            current, current_score = other, judged[chosen]
    return current, current_score, record


# The whole sizing and its report

ROWS = predict.ROWS    # every binding row but startup, which only its bench measures
FIGURES_BEHIND = ("ip_ua", "load_current_ua", "load_current_4sigma_ua", "share", "pair_vds", "load_pole_mhz",
                  "feed_pole_mhz", "crossover_mhz", "peak_tail_ua", "slew_limit", "vcm_low", "vcm_high",
                  "offset_pair_mv", "offset_mirrors_mv", "offset_bleed_mv", "offset_sampled_mv")


def _limit(target):
    return {key: value for key, value in (("min", target.limit_min), ("max", target.limit_max)) if value is not None}


def polarity_report(spec, figures):
    """Each row's worst point over the corner points, with its limit margin, and the vcm window."""
    rows = {}
    for row in ROWS:
        target = spec.targets[row]
        values = {point: figures[point][row] for point in figures}
        point, value, margin = predict.worst(values, target)
        rows[row] = {"predicted": round(float(value), 4), "limit": _limit(target), "corner": point[0],
                     "temp": point[1], "margin": round(float(margin), 4),
                     "target_margin": round(float(target.target_margin(value)) if value is not None
                                            and math.isfinite(value) else -math.inf, 4)}
    smallest = min(rows, key=lambda row: rows[row]["margin"])
    low = max(figures, key=lambda point: figures[point]["vcm_low"])
    high = min(figures, key=lambda point: figures[point]["vcm_high"])
    window = {"low": round(figures[low]["vcm_low"], 4), "low_by": figures[low]["vcm_low_by"],
              "low_at": f"{low[0]} {low[1]}", "high": round(figures[high]["vcm_high"], 4),
              "high_by": figures[high]["vcm_high_by"], "high_at": f"{high[0]} {high[1]}"}
    conflicts = [{"row": row, **rows[row]} for row in ROWS if rows[row]["margin"] < 0]
    missed_targets = [{"row": row, **rows[row]} for row in ROWS if rows[row]["target_margin"] < 0]
    return {"rows": rows, "smallest": {"row": smallest, **rows[smallest]}, "vcm_window": window,
            "feasible": not conflicts, "conflicts": conflicts, "meets_targets": not missed_targets,
            "missed_targets": missed_targets}


def with_window(entry, vcm):
    """The vcm window's own margin added to a polarity's report; a vcm outside it is a conflict."""
    window = entry["vcm_window"]
    margin = round(float(window_margin(vcm, window["low"], window["high"])), 4)
    window["vcm"], window["margin"] = vcm, margin
    if margin < 0:
        near = "low" if vcm - window["low"] < window["high"] - vcm else "high"
        corner, temp = window[f"{near}_at"].split()
        entry["conflicts"].append({"row": "vcm_window", "predicted": vcm, "limit": {"min": window["low"],
                                   "max": window["high"]}, "corner": corner, "temp": int(temp), "margin": margin})
        entry["feasible"] = False
        if margin < entry["smallest"]["margin"]:
            entry["smallest"] = dict(entry["conflicts"][-1])
    return entry


CONFIRM_ROUNDS = 3


def size(spec_path, root=".", workers=None, tables_root="build/tables", pelgrom_root="build/pelgrom",
         resistor_law="kit", seed=SEED, generations=GENERATIONS, rounds=ROUNDS, population_size=POPULATION,
         work=None, confirm_rounds=0):
    """Both polarities sized and drawn in full, and with confirm_rounds each confirmed by simulation
    for at most that many rounds; returns the report, the chosen drawn design mapping, its figures
    and {polarity: (drawn mapping, figures, confirmation rounds)} of each drawn polarity."""
    from . import spec as specs
    root = Path(root)
    spec = specs.load(root / spec_path)
    workers = os.cpu_count() if workers is None else workers
    starts = {polarity: designs.load(root / path) for polarity, path in STARTS.items()}
    report = {"spec": str(spec_path), "seed": seed, "resistor_law": resistor_law,
              "parameters": [p.name for p in PARAMETERS], "confirm_rounds": confirm_rounds,
              "targets": {row: {key: value for key, value in (("min", spec.targets[row].min),
                                                              ("max", spec.targets[row].max)) if value is not None}
                          for row in ROWS}}
    fits = predict.load_fits(root / pelgrom_root)
    work = Path(work) if work else root / "build/runs/sizing"
    searched, drawn_designs = {}, {}
    devices = sorted({group.device for start in starts.values() for group in start.groups.values()})
    with Evaluator(workers, root / tables_root, root / pelgrom_root, resistor_law, devices=devices) as evaluator:
        for polarity, start in starts.items():
            corrections, attempts = None, []
            for index in range(max(1, confirm_rounds)):
                attempt = _attempt(polarity, start, spec, evaluator, fits, root, tables_root, resistor_law,
                                   seed, generations, rounds, population_size, corrections,
                                   work / polarity / f"round{index + 1}", confirm_rounds > 0)
                attempt["entry"]["round"] = index + 1
                attempts.append(attempt)
                confirmation = attempt["entry"].get("confirmation")
                if confirmation is None or confirmation["met"]:
                    break
                # a round that could not be confirmed leaves the corrections as they were
                corrections = attempt["formed"] or corrections
            kept = max(attempts, key=_confirmed_score) if confirm_rounds else attempts[0]
            entry = kept["entry"]
            entry["rounds"] = [_round_record(attempt) for attempt in attempts]
            report[polarity] = entry
            searched[polarity] = kept["searched"]
            if kept["drawn"] is not None:
                drawn_designs[polarity] = (*kept["drawn"], [attempt["record"] for attempt in attempts])

    if confirm_rounds:
        ranked = sorted(STARTS, key=lambda pol: _confirmed_score({"entry": report[pol]}), reverse=True)
    else:
        ranked = sorted(STARTS, key=lambda pol: report[pol]["smallest"]["margin"], reverse=True)
    chosen = ranked[0]
    report["chosen"] = chosen
    report["drawn"] = report[chosen]["drawn"]
    if chosen not in drawn_designs:
        mapping, figures = searched[chosen]
        return report, mapping, figures, drawn_designs
    completed, figures, _ = drawn_designs[chosen]
    return report, completed, figures, drawn_designs


def _attempt(polarity, start, spec, evaluator, fits, root, tables_root, resistor_law, seed, generations, rounds,
             population_size, corrections, folder, confirming):
    """One round of one polarity: the search under the corrections so far, the flavours, the drawn
    design and, when confirming, its simulation and the corrections that it forms."""
    found = size_polarity(start, spec, evaluator, seed, generations, rounds, population_size, corrections)
    start, found["score"], flavours = choose_flavours(start, found["vector"], spec, evaluator, corrections)
    name = f"sized_{polarity}"
    mapping = to_dict(start, found["vector"], name)
    figures = evaluator.ask(name, start, found["vector"][None, :], evaluator.points)
    figures = {point: figures[point] for point in predict.POINTS}
    entry = with_window(polarity_report(spec, figures), mapping["vcm"])
    entry["score"] = round(found["score"], 4)
    entry["vcm"] = mapping["vcm"]
    entry["search"] = found["rounds"]
    entry["flavours"] = flavours
    entry["design"] = mapping
    attempt = {"entry": entry, "searched": (mapping, figures), "drawn": None, "formed": None,
               "record": {"corrections_applied": _plain(corrections)}}

    ip_min = min(float(values["ip_ua"]) for values in figures.values())
    try:
        completed, record = parts.complete(mapping, ip_min, folder / "calibration")
    except parts.PartsError as error:
        entry["drawn"] = {"not drawn": str(error)}
        return attempt
    drawn = designs.from_dict(completed, name=completed["name"])
    drawn_figures = predict.predict(drawn, fits, root / tables_root, resistor_law=resistor_law)
    drawn_entry = with_window(polarity_report(spec, drawn_figures), completed["vcm"])
    drawn_entry["calibration"] = record
    drawn_entry["design"] = completed
    drawn_entry["figures_at"] = {_point_name(point): {row: round(float(values[row]), 6) for row in ROWS}
                                 for point, values in drawn_figures.items()}
    entry["drawn"] = drawn_entry
    attempt["drawn"] = (completed, drawn_figures)
    if not confirming:
        return attempt

    # confirmation: the drawn design on its schematic, and the corrections that it forms against
    # the predictions under the simulator's resistor law
    simulated_law = predict.predict(drawn, fits, root / tables_root, resistor_law="ngspice")
    try:
        measured = confirm.measure(completed, drawn_figures, folder)
    except confirm.ConfirmError as error:
        entry["confirmation"] = {"met": False, "least": BAD_SCORE, "worst": None, "rows": {},
                                 "not confirmed": str(error)}
        return attempt
    attempt["formed"] = confirm.corrections(measured, simulated_law)
    entry["confirmation"] = confirm.confirmed(spec, measured)
    attempt["record"].update({"measured": _plain(measured), "corrections_formed": _plain(attempt["formed"])})
    return attempt


def _confirmed_score(attempt):
    confirmation = attempt["entry"].get("confirmation")
    return BAD_SCORE if confirmation is None else confirmation["least"]


def _plain(table):
    """{row: {(corner, temp): value}} with "corner temp" keys, for YAML and JSON."""
    if not table:
        return {}
    return {row: {f"{corner} {temp}": round(float(value), 6) for (corner, temp), value in values.items()}
            for row, values in table.items()}


def _round_record(attempt):
    entry = attempt["entry"]
    confirmation = entry.get("confirmation", {})
    return {"round": entry["round"], "search_score": entry["score"],
            "confirmed_least": confirmation.get("least"), "confirmed_worst": confirmation.get("worst"),
            "met": confirmation.get("met"), "not": confirmation.get("not confirmed") or entry["drawn"].get("not drawn")}


COMMAND = "nameplate-sizer size blocks/adaptive_ota/spec.yaml"
GENERATED = f"Generated by {COMMAND} (make size); do not edit, run it again."


def _point_name(point):
    return f"{point[0]} {point[1]}"


def _number(value):
    return round(float(value), 6) if isinstance(value, (int, float, np.floating)) else value


def sized_yaml(mapping, figures, rounds=None):
    """A drawn design as YAML: the design itself (design.from_dict reads it), each group's device,
    flavour, size and current at tt 27 C, every uncorrected figure at every corner point, and each
    confirmation round's corrections and measurements beside them."""
    import copy

    import yaml
    mapping = copy.deepcopy(mapping)
    nominal = figures[("tt", 27)]
    groups = {name: {**entry, "flavour": FLAVOURS[entry["device"]],
                     "current_ua": _number(nominal["currents_ua"].get(name, 0.0))}
              for name, entry in mapping["groups"].items()}
    predicted = {}
    for point, values in figures.items():
        predicted[_point_name(point)] = {key: _number(value) for key, value in values.items()
                                         if key not in ("devices", "currents_ua") and value is not None}
    data = {"summary": {"polarity": mapping["polarity"], "ip_ua": mapping["ip_ua"], "b": mapping["b"],
                        "k": mapping["k"], "f": mapping["f"], "beta": mapping["beta"], "vcm": mapping["vcm"],
                        "core_resistors": copy.deepcopy(mapping["core"]["resistors"])},
            "devices": groups, "design": mapping, "predicted": predicted}
    if rounds:
        data["confirmation"] = copy.deepcopy(rounds)
    return f"# {GENERATED}\n" + yaml.safe_dump(data, sort_keys=False, width=120)


def read_predictions(path):
    """The uncorrected predictions {(corner, temp): figures} of a sized file, for the gates. A file
    whose predictions carry a correction is refused, because a corrected figure equals its
    measurement by construction."""
    import yaml
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sized design at {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SizingError(f"{path}: not readable YAML ({error})") from error
    predicted = data.get("predicted") if isinstance(data, dict) else None
    if not isinstance(predicted, dict) or not predicted:
        raise SizingError(f"{path}: no predicted section")
    result = {}
    for where, figures in predicted.items():
        carried = [key for key in figures if "correct" in key]
        if carried:
            raise SizingError(f"{path}: the predictions at {where} carry {carried[0]}; the gates read "
                              f"uncorrected predictions only")
        corner, temp = where.split()
        result[(corner, int(temp))] = figures
    return result


def _limit_text(limit):
    return " and ".join(f"{key} {value:g}" for key, value in limit.items())


def text_report(report):
    lines = [f"# adaptive_ota sizing ({COMMAND}, make size), seed {report['seed']}, resistor law "
             f"{report['resistor_law']}"]
    for polarity in STARTS:
        entry = report[polarity]
        lines.append(f"\n{polarity}: smallest margin {entry['smallest']['margin']:+.1%} ({entry['smallest']['row']}, "
                     f"{entry['smallest']['corner']} {entry['smallest']['temp']} C); least margin to the targets "
                     f"{entry['score']:+.1%}; vcm {entry['vcm']} V in {entry['vcm_window']['low']:.3f} to "
                     f"{entry['vcm_window']['high']:.3f} V")
        lines.append(f"  {'row':<20}{'predicted':>11}  {'limit':<18}{'worst at':<12}{'margin':>9}{'to target':>11}")
        for row, values in entry["rows"].items():
            lines.append(f"  {row:<20}{values['predicted']:>11.4g}  {_limit_text(values['limit']):<18}"
                         f"{values['corner'] + ' ' + str(values['temp']):<12}{values['margin']:>+9.1%}"
                         f"{values['target_margin']:>+11.1%}")
        for conflict in entry["conflicts"]:
            lines.append(f"  conflict: {conflict['row']} at {conflict['corner']} {conflict['temp']} C is "
                         f"{-conflict['margin']:.1%} beyond its limit ({conflict['predicted']:.4g} against "
                         f"{_limit_text(conflict['limit'])})")
        missed = ", ".join(f"{row['row']} ({row['target_margin']:+.1%})" for row in entry["missed_targets"])
        lines.append(f"  rows short of their design targets: {missed or 'none'}")
    for polarity in STARTS:
        for record in report[polarity].get("rounds", []):
            if record.get("confirmed_least") is not None:
                lines.append(f"{polarity} round {record['round']}: search {record['search_score']:+.1%}, confirmed "
                             f"{record['confirmed_least']:+.1%} ({record['confirmed_worst']})"
                             f"{', every target met' if record['met'] else ''}")
    lines.append(f"\nchosen: {report['chosen']}")
    drawn = report.get("drawn", {})
    if "design" in drawn:
        smallest = drawn["smallest"]
        missed = ", ".join(f"{row['row']} ({row['target_margin']:+.1%})" for row in drawn["missed_targets"])
        lines.append(f"drawn in full: smallest margin {smallest['margin']:+.1%} ({smallest['row']}, {smallest['corner']} "
                     f"{smallest['temp']} C); rows short of their design targets: {missed or 'none'}")
    elif drawn:
        lines.append(f"not drawn: {drawn['not drawn']}")
    return "\n".join(lines) + "\n"


def _table(report):
    head = "| row | limit | nmos_pair: worst | at | margin | pmos_pair: worst | at | margin |"
    lines = [head, "|---|---|---|---|---|---|---|---|"]
    for row in ROWS:
        cells = [row, _limit_text(report["nmos_pair"]["rows"][row]["limit"])]
        for polarity in STARTS:
            values = report[polarity]["rows"][row]
            cells += [f"{values['predicted']:.4g}", f"{values['corner']} {values['temp']} C",
                      f"{values['margin']:+.1%}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def _width(entry):
    width = (entry["vcm_window"]["high"] - entry["vcm_window"]["low"]) * 1e3
    return f"{width:.0f} mV wide" if width >= 0 else f"closed (its bounds cross by {-width:.0f} mV)"


def sizing_doc(report, seconds_note="the closing note of the sizing issue"):
    """doc/adaptive_ota_sizing.md from the report of one run."""
    chosen, other = report["chosen"], [p for p in STARTS if p != report["chosen"]][0]
    best, worse = report[chosen]["smallest"], report[other]["smallest"]
    lines = [
        "# adaptive_ota: sizing both pair polarities",
        "",
        f"<!-- {GENERATED} -->",
        "",
        f"Every figure here comes from one run of `{COMMAND}` (`make size`) with seed {report['seed']} and the "
        "kit's own resistor law; the run writes `build/adaptive_ota/feasibility.json`, "
        "`build/adaptive_ota/sizing.txt`, "
        "the chosen design (copied to `blocks/adaptive_ota/sized.yaml` by `make sized`) and this page.",
        "",
        "## Method",
        "",
        "Each polarity keeps the structure of its starting design in `blocks/adaptive_ota/designs/` (the device "
        "of every group, the sensed common-mode loop and the core's device). The search sets the free parameters "
        "below with differential evolution from scipy.optimize (fixed seed, deferred updating, so the result does "
        "not depend on the number of workers) and maximises the least margin, over every binding row and every "
        "one of the 15 corner points, to the row's design target in `blocks/adaptive_ota/spec.yaml`. Each round "
        "judges the candidates at an active set of corner points (the worst point of each row for the best "
        "candidates) and then judges the round's population at all 15, adding every point that its best "
        "candidate falls to. The startup row is predicted as the time that the constant currents alone take to "
        "charge each output, with its load and the pair's gates, from the pair's rail to vcm.",
        "",
        "Sizes keep to the rules of the predictor's tables: finger widths are the tables' own widths "
        f"({', '.join(f'{w:g}' for w in WIDTHS)} um), lengths sit on the 5 nm grid, every size lies in a model "
        "bin (a candidate outside one scores as failed), and every mirror ratio is a ratio of whole fingers, so B, "
        "f, k and beta are rounded to them.",
        "",
        "| parameter | range | meaning |",
        "|---|---|---|",
    ]
    for p in PARAMETERS:
        span = "see below" if p.name == "vcm" else f"{p.low:g} to {p.high:g}{' (log)' if p.kind == 'log' else ''}"
        lines.append(f"| {p.name} | {span} | {p.about} |")
    lines += [
        "",
        f"The vcm range is {VCM['nmos_pair'][0]:g} to {VCM['nmos_pair'][1]:g} V for the NMOS pair and "
        f"{VCM['pmos_pair'][0]:g} to {VCM['pmos_pair'][1]:g} V for the PMOS pair. The search predicts the core "
        "with an xhrpoly resistor (-2.47e-3 /K), while the drawn core's resistor is p+ poly (res_high_po, "
        "+0.51e-3 /K), whose nearly flat law keeps the pair's gm nearly constant over temperature and which "
        "ngspice simulates as the kit writes it. The xhrpoly law gives less current at -40 C and more at 85 C, "
        "which is harder on the UGF cold and the supply current hot and kinder to the slew hot. A search under "
        "the p+ poly law moved to designs whose slew the confirmation measured far below the prediction, so the "
        "search keeps the xhrpoly law and each drawn design is predicted and confirmed with its own core. The parts that the search does not size (the bias core, the start-up and the cascode of "
        "the bleed's replica) enter it as currents in proportion to the tail's fingers, by the rules that draw "
        "them afterwards. The common-mode sense enters as it will be drawn, its native followers, averaging "
        "resistors and sense pair predicted in real volts, with the reference ratio before calibration. "
        "After the search each NMOS mirror unit is judged in its other flavour (LVT against standard "
        "threshold) at the sizing found, and keeps the one with the larger least margin.",
        "",
        "## Both polarities",
        "",
        "Worst value of each binding row over the 15 corner points, where it falls, and its margin to the "
        "locked limit as a fraction of the limit (positive when met).",
        "",
        _table(report),
        "",
    ]
    for polarity in STARTS:
        entry = report[polarity]
        design = entry["design"]
        resistors = " + ".join(f"{kind}" if share == 1 else f"{share:g} x {kind}"
                               for kind, share in design["core"]["resistors"])
        window = entry["vcm_window"]
        lines += [
            f"**{polarity}**: smallest margin {entry['smallest']['margin']:+.1%} ({entry['smallest']['row']} at "
            f"{entry['smallest']['corner']} {entry['smallest']['temp']} C), least margin to the targets "
            f"{entry['score']:+.1%}. Ip {design['ip_ua']:g} uA at tt 27 C, B = {design['b']:.4g}, "
            f"f = {design['f']:.4g}, "
            f"k = {design['k']:.4g}, beta = {design['beta']:.3g}, vcm {design['vcm']:g} V "
            f"{'inside' if window['margin'] >= 0 else 'outside'} its window from "
            f"{window['low']:.3f} V ({window['low_by']}, {window['low_at']} C) to {window['high']:.3f} V "
            f"({window['high_by']}, {window['high_at']} C); core resistor {resistors}.",
            "",
        ]
        if entry.get("flavours"):
            lines.append("Mirror flavours, each unit judged in both at the sizing found (least margin to the targets): "
                         + "; ".join(f"{unit} {values['standard']:+.1%} standard against {values['lvt']:+.1%} LVT, "
                                     f"{values['chosen']} kept" for unit, values in entry["flavours"].items()) + ".")
            lines.append("")
        if entry["conflicts"]:
            lines.append("Rows that no point of the search meets, at the best compromise: " + "; ".join(
                f"{c['row']} {c['predicted']:.4g} against {_limit_text(c['limit'])} at {c['corner']} {c['temp']} C "
                f"({-c['margin']:.1%} beyond)" for c in entry["conflicts"]) + ".")
            lines.append("")
    lines += _drawn_sections(report)
    lines += _confirmation(report)
    lines += ["## Choice", ""]
    if report.get("confirm_rounds"):
        ours, theirs = report[chosen].get("confirmation", {}), report[other].get("confirmation", {})
        lines += [
            f"The block is built with the **{chosen}**, whose confirmed least margin to the targets on the "
            f"schematic, {ours.get('least', BAD_SCORE):+.2%} ({ours.get('worst')}), is larger than the {other}'s "
            f"{theirs.get('least', BAD_SCORE):+.2%} ({theirs.get('worst')}).",
            "",
        ]
    lines += [
        f"By the search's uncorrected predictions, the {chosen}'s smallest margin is {best['margin']:+.2%} "
        f"({best['row']} at {best['corner']} {best['temp']} C) against the {other}'s {worse['margin']:+.2%} "
        f"({worse['row']} at {worse['corner']} {worse['temp']} C). Its vcm window, the range that holds at every "
        f"corner point, is {_width(report[chosen])} against {_width(report[other])}, and vcm sits "
        f"{report[chosen]['vcm_window']['margin']:+.1%} inside it against "
        f"{report[other]['vcm_window']['margin']:+.1%}.",
        "",
        f"The search is a fixed budget: {int(round(POPULATION * len(PARAMETERS)))} candidates, {GENERATIONS[0]} "
        f"generations in the first round and {GENERATIONS[1]} in each later one, at most {ROUNDS} rounds, so that "
        "each search takes seconds and the confirming simulations take most of the time of `make size`. Another "
        "seed lands elsewhere; the benchmark "
        "`tests/benchmarks/size_speed.py --seeds` sizes further seeds to show how far.",
        "",
    ]
    offset_met = [p for p in STARTS if report[p]["rows"]["offset_sigma"]["margin"] >= 0]
    if not offset_met:
        lines += ["Neither polarity meets the offset row; see the circuit change named below.", ""]
    lines += [
        "The sizing time on 8 cores is measured by `tests/benchmarks/size_speed.py` and given in "
        f"{seconds_note}.",
        "",
    ]
    return "\n".join(lines)


def _drawn_sections(report):
    lines = ["## The drawn designs", "",
             "Each polarity's design is then drawn in full and predicted again as drawn. The core resistor and "
             "the common-mode reference ratio are set from operating points of the rendered netlist at tt and "
             "27 C.", ""]
    for polarity in STARTS:
        drawn = report[polarity].get("drawn", {})
        if "design" not in drawn:
            lines += [f"**{polarity}**: not drawn: {drawn.get('not drawn', 'no drawn design')}.", ""]
            continue
        last = drawn["calibration"][-1]
        design = drawn["design"]
        lines += [
            f"**{polarity}** ({len(drawn['calibration'])} passes): the tail carries {last['tail_ua']:.4g} uA against "
            f"Ip = {design['ip_ua']:g} uA with a core resistor {design['resistors']['core_resistor']['l']:g} um "
            f"long, and the sense pair's sides differ by {abs(last['sense_sides'] - 1):.1%} with r = "
            f"{last['reference_ratio']}. Worst value of each row as drawn:",
            "",
            "| row | limit | worst | at | margin | to target |",
            "|---|---|---|---|---|---|",
        ]
        for row in ROWS:
            values = drawn["rows"][row]
            lines.append(f"| {row} | {_limit_text(values['limit'])} | {values['predicted']:.4g} | {values['corner']} "
                         f"{values['temp']} C | {values['margin']:+.1%} | {values['target_margin']:+.1%} |")
        lines.append("")
    return lines


def _shown(value):
    return "-" if value is None else f"{value:.4g}"


def _confirmation(report):
    confirmed = [polarity for polarity in STARTS if report[polarity].get("confirmation")]
    if not confirmed:
        return []
    lines = ["## Confirmation by simulation", "",
             "Each round renders the drawn design of its polarity with the project's benches at its own vcm and "
             "runs them on the schematic with `signoff sim --schematic` (configuration in "
             "`build/adaptive_ota/POLARITY/`): dc at every corner point with the mismatch rows on 40 samples, "
             f"dc on {confirm.OFFSET_SAMPLES} samples at the point of the largest predicted offset and at the point "
             "where the 40 samples read largest, ac and loop at every point, and slew at every corner at -40 C. "
             "Each measured row forms a correction against the prediction under the simulator's resistor law at "
             "the same point (a difference for gain and the phase margins, a ratio otherwise; slew and the "
             f"{confirm.OFFSET_SAMPLES}-sample offset take their most pessimistic correction everywhere), and the "
             "next round searches with those corrections applied to the kit-law figures. idd_mc is the samples' "
             "mean plus 3 sigma and offset_sigma the sigma of the "
             f"{confirm.OFFSET_SAMPLES} samples. A round ends the search when every measured figure meets its "
             f"target, and after {report.get('confirm_rounds')} rounds the best confirmed round is kept. The "
             "predictions below and in the sized files are the uncorrected ones.", "",
             "| polarity | round | least margin in the search | confirmed least margin | worst measured row | met |",
             "|---|---|---|---|---|---|"]
    for polarity in confirmed:
        for record in report[polarity]["rounds"]:
            least = record["confirmed_least"]
            lines.append(f"| {polarity} | {record['round']} | {record['search_score']:+.1%} | "
                         f"{'-' if least is None else f'{least:+.1%}'} | {record['confirmed_worst'] or record['not'] or '-'} | "
                         f"{'yes' if record['met'] else 'no'} |")
    lines += ["", "Measured on the schematic in the kept round of each polarity, each row at its worst point against "
                  "its design target, beside the uncorrected prediction of the drawn design there (kit's law):", "",
              "| row | target | " + " | ".join(f"{p}: measured | at | predicted there | to target" for p in confirmed)
              + " |", "|---|---|" + "---|---|---|---|" * len(confirmed)]
    rows = [row for row in ROWS if all(row in report[p]["confirmation"]["rows"] for p in confirmed)]
    for row in rows:
        cells = [row, _limit_text(_target_limit(report, row))]
        for polarity in confirmed:
            entry = report[polarity]["confirmation"]["rows"][row]
            predicted = report[polarity]["drawn"]["figures_at"].get(f"{entry['corner']} {entry['temp']}", {}).get(row)
            cells += [f"{entry['measured']:.4g}", f"{entry['corner']} {entry['temp']} C", _shown(predicted),
                      f"{entry['target_margin']:+.1%}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    for polarity in confirmed:
        missed = [f"{row} ({entry['target_margin']:+.1%}, {entry['measured']:.4g} at {entry['corner']} "
                  f"{entry['temp']} C)" for row, entry in report[polarity]["confirmation"]["rows"].items()
                  if entry["target_margin"] < 0]
        lines.append(f"**{polarity}**, rows short of their targets on the schematic: {', '.join(missed) or 'none'}.")
        lines.append("")
    return lines


def _target_limit(report, row):
    target = report.get("targets", {}).get(row)
    return target if target else report[report["chosen"]]["rows"][row]["limit"]
