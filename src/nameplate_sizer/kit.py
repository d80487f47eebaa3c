"""Facts read from the process kit: paths, model bins and mismatch parameters."""

import math
import os
import re
from functools import lru_cache
from pathlib import Path

KITS = {"sky130": "sky130A", "sky130A": "sky130A"}
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "nfet_03v3_nvt")


class KitError(ValueError):
    pass


def kit_dir(kit="sky130A"):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': this tool knows {sorted(set(KITS.values()))}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / KITS[kit]
    if not path.is_dir():
        raise KitError(f"kit '{kit}' not found at {path} (is PDK_ROOT set?)")
    return path


def library_file(kit="sky130A"):
    return kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def model_file(kit="sky130A"):
    return library_file(kit).parent / "continuous" / "models_fet.spice"


def global_file(kit="sky130A"):
    return library_file(kit).parent / "continuous" / "models_global.spice"


def _device(device):
    if device not in DEVICES:
        raise KitError(f"unknown device '{device}': expected one of {', '.join(DEVICES)}")
    return device


def _number(text):
    return float(text.replace("E", "e"))


def _subckt_body(device, kit_name):
    text = model_file(kit_name).read_text()
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s", text, re.M)
    if not start:
        raise KitError(f"{device}: no subcircuit in {model_file(kit_name)}")
    return text[start.end():text.index(f".ends sky130_fd_pr__{device}", start.end())]


@lru_cache(maxsize=None)
def _cards(device, kit_name):
    """(lmin, lmax, wmin, wmax) in um and the text of every model card of a device."""
    _device(device)
    body = _subckt_body(device, kit_name)
    instance = re.search(r"^M\S*\s+d\s+g\s+s\s+b\s+(\S+)", body, re.M)
    if not instance:
        raise KitError(f"{device}: no transistor line in its subcircuit")
    base = re.escape(instance.group(1))
    cards = []
    for card in re.finditer(rf"^\.model\s+{base}\.\d+\s+[np]mos(.*?)(?=^\.model|\Z)", body, re.M | re.S):
        values = dict(re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([0-9.eE+-]+)", card.group(1)[:600]))
        if len(values) != 4:
            raise KitError(f"{device}: model bin without lmin, lmax, wmin and wmax")
        edges = tuple(_number(values[k]) * 1e6 for k in ("lmin", "lmax", "wmin", "wmax"))
        cards.append((edges, card.group(1)))
    if not cards:
        raise KitError(f"{device}: no model bins for {instance.group(1)}")
    return tuple(cards)


def model_bins(device, kit="sky130A"):
    """(lmin, lmax, wmin, wmax) in um for every model bin of a device, from the model file."""
    return tuple(sorted({edges for edges, _ in _cards(device, kit)}))


def _holds(edges, w, l):
    lmin, lmax, wmin, wmax = edges
    # The bin edges are written with a margin of about 1e-5 um.
    return lmin - 1e-6 <= l < lmax and wmin - 1e-6 <= w < wmax


def check_size(device, w, l, kit="sky130A"):
    """Refuse a finger width or length that is not a number, not positive, or outside every bin."""
    _device(device)
    for name, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{device}: {name} = {value!r} is not a number")
        if value <= 0:
            raise KitError(f"{device}: {name} = {value} um is not positive")
    if any(_holds(edges, w, l) for edges in model_bins(device, kit)):
        return
    bins = model_bins(device, kit)
    lo_l, hi_l = min(b[0] for b in bins), max(b[1] for b in bins)
    lo_w, hi_w = min(b[2] for b in bins), max(b[3] for b in bins)
    raise KitError(
        f"{device}: W = {w} um, L = {l} um has no model bin "
        f"(L {lo_l:.3f} to {hi_l:.3f} um, W {lo_w:.3f} to {hi_w:.3f} um, not every pair)"
    )


def _global_mm(name, kit_name):
    text = global_file(kit_name).read_text()
    found = re.search(rf"^\+?\s*sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not found:
        raise KitError(f"{name}: no sw_mm_vth0 parameter in {global_file(kit_name)}")
    # The model divides this value by sqrt(l w mult) with l and w in um, so it is V um.
    return _number(found.group(1)) * 1e3


@lru_cache(maxsize=None)
def mismatch_avt(device, kit="sky130A"):
    """The kit's threshold mismatch parameter named after a device, in mV um."""
    _device(device)
    kit_dir(kit)
    return _global_mm(device, kit)


@lru_cache(maxsize=None)
def bin_parameter(device, name, w, l, kit="sky130A"):
    """One parameter of the model card that holds a device of W and L (um)."""
    check_size(device, w, l, kit)
    for edges, card in _cards(device, kit):
        if _holds(edges, w, l):
            found = re.search(rf"[\s+]{name}\s*=\s*([0-9.eE+-]+)", card)
            if not found:
                raise KitError(f"{device}: no {name} in the bin for W = {w}, L = {l}")
            return _number(found.group(1))
    raise KitError(f"{device}: no bin for W = {w}, L = {l}")


@lru_cache(maxsize=None)
def mismatch_parameter(device, kit="sky130A"):
    """Name and value (mV um) of the sw_mm_vth0 parameter that a device's model uses."""
    _device(device)
    names = sorted(set(re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+?)\*", _subckt_body(device, kit))))
    if len(names) != 1:
        raise KitError(f"{device}: expected one sw_mm_vth0 parameter in the model, found {names}")
    return names[0], _global_mm(names[0], kit)


@lru_cache(maxsize=None)
def kit_sigma_vt_mv(device, w, l, kit="sky130A"):
    """sigma(VT) of one device of W and L (um) that the model's own delvto expression gives."""
    import sympy

    check_size(device, w, l, kit)
    body = _subckt_body(device, kit)
    expressions = dict(re.findall(r"^\+\s*(\w+)\s*=\s*\{(.*)\}\s*$", body, re.M))
    if "delvto" not in expressions:
        raise KitError(f"{device}: no delvto expression in the model")
    draw = sympy.Symbol("draw")

    def parse(text):
        text = re.sub(r"AGAUSS\([^)]*\)", "draw", text)
        return sympy.sympify(text, locals={"draw": draw})

    delvto = parse(expressions["delvto"])
    for name in ("swx_vth",):
        if name in expressions:
            delvto = delvto.subs(sympy.Symbol(name), parse(expressions[name]))
    name, value = mismatch_parameter(device, kit)
    slope = sympy.diff(delvto, draw)
    values = {sympy.Symbol("l"): l, sympy.Symbol("w"): w, sympy.Symbol("mult"): 1,
              sympy.Symbol("mismatch_factor"): 1, sympy.Symbol("MC_MM_SWITCH"): 1,
              sympy.Symbol(f"sw_mm_vth0_sky130_fd_pr__{name}"): value * 1e-3}
    slope = slope.subs(values)
    # Corner offsets only add to delvto, so any left in the slope are set to zero.
    slope = slope.subs({symbol: 0 for symbol in slope.free_symbols})
    return float(slope) * 1e3
