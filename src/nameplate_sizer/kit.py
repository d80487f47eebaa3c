"""Facts read from the process kit: paths, model bins and mismatch parameters."""

import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

KITS = {"sky130": "sky130A", "sky130A": "sky130A"}
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "nfet_03v3_nvt")
RESISTORS = {"xhrpoly": ("sky130_fd_pr__res_xhigh_po", "resbody"), "high_po": ("sky130_fd_pr__res_high_po", "rbody_model"),
             "nwell": (None, "rnwell")}
RESISTOR_CORNERS = ("nom", "low", "high")
FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
JUNCTION_NAMES = {"cj": "cjs", "cjsw": "cjsws", "cjswg": "cjswgs", "mj": "mjs", "mjsw": "mjsws",
                  "mjswg": "mjswgs", "pb": "pbs", "pbsw": "pbsws", "pbswg": "pbswgs"}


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


def continuous_file(name, kit="sky130A"):
    return library_file(kit).parent / "continuous" / name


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


@lru_cache(maxsize=65536, typed=True)
def check_size(device, w, l, kit="sky130A"):
    """Refuse a finger width or length that is not a number, not positive, or outside every bin.

    Sizes that pass are remembered, so a batch of candidates checks each size once."""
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


def in_bins(device, w, l, kit="sky130A"):
    """Array form of check_size: True where a finger width and length (um) fall in a model bin."""
    lmin, lmax, wmin, wmax = _bin_edges(device, kit)
    w, l = np.broadcast_arrays(np.asarray(w, dtype=float), np.asarray(l, dtype=float))
    flat_w, flat_l = w.reshape(-1, 1), l.reshape(-1, 1)
    held = np.any((lmin - 1e-6 <= flat_l) & (flat_l < lmax) & (wmin - 1e-6 <= flat_w) & (flat_w < wmax), axis=1)
    return (held & (flat_w[:, 0] > 0) & (flat_l[:, 0] > 0)).reshape(w.shape)


@lru_cache(maxsize=None)
def _bin_edges(device, kit):
    edges = np.array(model_bins(device, kit))
    return tuple(edges[:, i] for i in range(4))


def bin_index(device, w, l, kit="sky130A"):
    """Array form of the bin search: the index into model_bins of the first bin that holds each
    size, or -1 where none does."""
    lmin, lmax, wmin, wmax = _bin_edges(device, kit)
    w, l = np.broadcast_arrays(np.asarray(w, dtype=float), np.asarray(l, dtype=float))
    flat_w, flat_l = w.reshape(-1, 1), l.reshape(-1, 1)
    held = (lmin - 1e-6 <= flat_l) & (flat_l < lmax) & (wmin - 1e-6 <= flat_w) & (flat_w < wmax)
    return np.where(held.any(axis=1), held.argmax(axis=1), -1).reshape(w.shape)


def junction_by_bin(device, corner, index, kit="sky130A"):
    """The junction parameters of the model bin model_bins(device)[index]."""
    return _junction_values(device, corner, model_bins(device, kit)[index], kit)


def check_sizes(device, w, l, kit="sky130A"):
    """check_size for arrays: the first size outside every bin fails with check_size's message."""
    w, l = np.broadcast_arrays(np.asarray(w, dtype=float), np.asarray(l, dtype=float))
    inside = in_bins(device, w, l, kit)
    if not np.all(inside):
        index = np.unravel_index(int(np.argmin(inside)), inside.shape) if inside.ndim else ()
        check_size(device, float(w[index]), float(l[index]), kit)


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


def _card(device, w, l, kit_name):
    check_size(device, w, l, kit_name)
    for edges, card in _cards(device, kit_name):
        if _holds(edges, w, l):
            return card
    raise KitError(f"{device}: no bin for W = {w}, L = {l}")


@lru_cache(maxsize=None)
def bin_parameter(device, name, w, l, kit="sky130A"):
    """One parameter of the model card that holds a device of W and L (um)."""
    found = re.search(rf"[\s+]{name}\s*=\s*([0-9.eE+-]+)", _card(device, w, l, kit))
    if not found:
        raise KitError(f"{device}: no {name} in the bin for W = {w}, L = {l}")
    return _number(found.group(1))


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


# SPICE text

def _statements(text):
    """Logical lines of a SPICE text, comments dropped and continuation lines joined."""
    statements = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _top_level(statements):
    depth = 0
    for statement in statements:
        word = statement.split(None, 1)[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            yield statement


def _masked(text):
    """The text with everything inside braces and quotes blanked, so '=' there is not a split."""
    out, depth, quote = [], 0, False
    for char in text:
        if char == "'" and not depth:
            quote = not quote
        elif char == "{" and not quote:
            depth += 1
        elif char == "}" and not quote:
            depth = max(depth - 1, 0)
        elif depth or quote:
            char = " "
        out.append(char)
    return "".join(out)


def _assignments(text):
    """name = value pairs of one statement, values kept as written."""
    marks = list(re.finditer(r"(?<![\w.])([A-Za-z_]\w*)\s*=\s*", _masked(text)))
    values = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        values[mark.group(1).lower()] = text[mark.end():end].strip()
    return values


def _params(path, statements):
    """Every .param of a list of statements, as name -> (value text, where it was read)."""
    found = {}
    for statement in statements:
        if statement.split(None, 1)[0].lower() == ".param":
            for name, value in _assignments(statement[6:]).items():
                found[name] = (value, path)
    return found


def _file_params(path):
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return _params(path, _top_level(_statements(path.read_text())))


def _section(included, kit_name):
    """The .param values of the first library section that includes a file."""
    library = library_file(kit_name)
    if not library.is_file():
        raise KitError(f"{library} is missing")
    text = library.read_text()
    for found in re.finditer(r"^\.lib\s+(\S+)\s*$(.*?)^\.endl\b", text, re.M | re.S):
        statements = _statements(found.group(2))
        for statement in statements:
            parts = statement.split(None, 1)
            if parts[0].lower() == ".include" and len(parts) == 2 and \
                    (library.parent / parts[1].strip("'\"")).resolve() == included.resolve():
                return _params(f"{library} section {found.group(1)}", statements)
    raise KitError(f"no section of {library} includes {included}")


# expressions

_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
             "t": 1e12, "mil": 25.4e-6}
_TOKEN = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?P<suffix>meg|mil|[fpnumkgt])?(?![\w.])"
                    r"|(?P<name>[A-Za-z_]\w*)(?P<call>\s*\()?", re.I)


@lru_cache(maxsize=None)
def _parse(text, source):
    """A SPICE value as a sympy expression and the kit names it uses; each text is parsed once.

    Statistical draws (GAUSS, AGAUSS) become one symbol, which the section's switches then zero."""
    import sympy

    functions = {"exp": sympy.exp, "sqrt": sympy.sqrt, "log": sympy.log, "abs": sympy.Abs,
                 "min": sympy.Min, "max": sympy.Max, "tanh": sympy.tanh, "pow": sympy.Pow}
    written = text.strip()
    text = re.sub(r"\bA?GAUSS\s*\([^()]*\)", " draw ", text.replace("{", "(").replace("}", ")").replace("'", ""),
                  flags=re.I)
    names, local = {}, dict(functions)

    def token(found):
        if found.group("number"):
            scale = _SUFFIXES[found.group("suffix").lower()] if found.group("suffix") else 1
            return f"({found.group('number')}*{scale!r})" if scale != 1 else found.group("number")
        name = found.group("name").lower()
        if found.group("call"):
            if name not in functions:
                raise KitError(f"'{written}' in {source} calls {name}, which this reader does not know")
            return f"{name}("
        if name == "draw":
            local["_draw"] = sympy.Symbol("_draw")
            return "_draw"
        symbol = names.setdefault(name, f"_p{len(names)}")
        local[symbol] = sympy.Symbol(symbol)
        return symbol

    try:
        expression = sympy.sympify(_TOKEN.sub(token, text), locals=local)
    except (sympy.SympifyError, SyntaxError, TypeError):
        raise KitError(f"'{written}' in {source} cannot be read") from None
    return expression, {local[symbol]: name for name, symbol in names.items()}


_PLAIN = re.compile(r"\s*[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\s*")


def _evaluate(text, scope, source, trail=()):
    """The number a SPICE value comes to, every name it uses looked up in scope."""
    if _PLAIN.fullmatch(text):
        # a plain number, the commonest value of a model card, needs no parsing
        return float(text)
    expression, names = _parse(text, source)
    values = {}
    for symbol, name in names.items():
        if name in trail:
            raise KitError(f"{name} refers to itself through {' -> '.join(trail)} in {source}")
        if name not in scope:
            places = sorted({str(where) for _, where in scope.values()})
            raise KitError(f"{name}, used in {source}, is not defined in {', '.join(places)}")
        value, where = scope[name]
        values[symbol] = _evaluate(value, scope, where, trail + (name,))
    result = expression.subs(values)
    try:
        number = float(result)
    except TypeError:
        number = math.nan
    if not math.isfinite(number):
        raise KitError(f"'{text}' in {source} does not come to a number ({result})")
    return number


def _scope(included, others, kit_name):
    """Section values, then the corner's parameter file, then the model files, as one namespace."""
    scope = _section(included, kit_name)
    for path in (included, *others):
        scope.update(_file_params(path))
    return scope


def _model(path, name, subckt=None):
    """Assignments of one .model line, looked for inside a subcircuit when one is named."""
    if not path.is_file():
        raise KitError(f"{path} is missing")
    statements = _statements(path.read_text())
    if subckt:
        start = [i for i, s in enumerate(statements) if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", s, re.I)]
        if not start:
            raise KitError(f"no subcircuit {subckt} in {path}")
        statements = statements[start[0]:]
        statements = statements[:next((i for i, s in enumerate(statements)
                                       if s.lower().startswith(".ends")), len(statements))]
    else:
        statements = list(_top_level(statements))
    lines = [s for s in statements if re.match(rf"\.model\s+{re.escape(name)}\s+r\b", s, re.I)]
    if len(lines) != 1:
        raise KitError(f"expected one resistor model {name} in {path}, found {len(lines)}")
    return _assignments(lines[0].split(None, 3)[-1])


# resistors

@dataclass(frozen=True)
class Resistor:
    """A resistor's sheet value and temperature law at one corner (ohm/sq, 1/K, 1/K2, C)."""

    kind: str
    corner: str
    sheet_ohm: float
    tc1: float
    tc2: float
    tnom_c: float
    reference: str = "tnom"   # the model's keyword for tnom_c: ngspice keeps tnom and ignores tref

    def ohms_factor(self, temp_c):
        """Resistance at temp_c over the sheet value."""
        delta = temp_c - self.tnom_c
        return 1 + self.tc1 * delta + self.tc2 * delta ** 2


@lru_cache(maxsize=None)
def resistor(kind, corner="nom", kit="sky130A"):
    """Sheet resistance and temperature law of a resistor kind at a corner of the kit's files.

    Note that ngspice simulates neither law as written: it drops a model's tc1 and tc2 when
    the resistance is an expression of node voltages, as the xhrpoly body is, so a simulated
    xhrpoly stays flat with temperature, and it ignores tref, so it refers the n-well law to 27 C,
    while it keeps a model's tnom, so res_high_po follows its law as written.
    """
    if kind not in RESISTORS:
        raise KitError(f"unknown resistor kind '{kind}': expected one of {', '.join(RESISTORS)}")
    if corner not in RESISTOR_CORNERS:
        raise KitError(f"unknown resistor corner '{corner}': expected one of {', '.join(RESISTOR_CORNERS)}")
    models = continuous_file("models_resistors.spice", kit)
    parameters = continuous_file(f"parameters_res_{corner}.spice", kit)
    scope = _scope(parameters, (models,), kit)
    subckt, name = RESISTORS[kind]
    model = _model(models, name, subckt)
    where = f"model {name} in {models}"

    # the corner's sheet parameter where the kit has one, because a model's own rsh may carry the
    # mismatch draw around it (res_high_po)
    sheet_name = f"sw_{subckt}_rs".lower() if subckt else None
    if sheet_name in scope:
        value, source = scope[sheet_name]
        sheet = _evaluate(value, scope, source, (sheet_name,))
    elif "rsh" in model:
        sheet = _evaluate(model["rsh"], scope, where)
    else:
        raise KitError(f"{kind}: no {sheet_name} in {parameters} and no rsh in {where}")

    values = {}
    for key in ("tc1", "tc2"):
        values[key] = _evaluate(model.get(key, "0"), scope, where)
    keyword = "tnom" if "tnom" in model else "tref"
    if keyword not in model:
        raise KitError(f"{kind}: no tnom or tref in {where}")
    return Resistor(kind, corner, sheet, values["tc1"], values["tc2"], _evaluate(model[keyword], scope, where),
                    keyword)


def series_factor(parts, temp_c):
    """Resistance of a series chain at temp_c over its sum at each part's own tnom.

    parts holds (Resistor, share) pairs, the share being that part's resistance at its tnom."""
    parts = list(parts)
    if not parts:
        raise KitError("a series chain needs at least one resistor")
    for part, share in parts:
        if not isinstance(part, Resistor):
            raise KitError(f"{part!r} is not a Resistor")
        if isinstance(share, bool) or not isinstance(share, (int, float)) or not share > 0 \
                or not math.isfinite(share):
            raise KitError(f"{part.kind}: share {share!r} is not a positive number")
    total = sum(share for _, share in parts)
    return sum(share * part.ohms_factor(temp_c) for part, share in parts) / total


def poly_resistor_cap(corner="nom", kit="sky130A"):
    """Area capacitance of a poly resistor body to the substrate (F/um2), as the kit's resistor
    models attach it (half at each end)."""
    if corner not in RESISTOR_CORNERS:
        raise KitError(f"unknown capacitor corner '{corner}': expected one of {', '.join(RESISTOR_CORNERS)}")
    models = continuous_file("models_capacitors.spice", kit)
    found = re.search(r"crpf_precision\s*=\s*([0-9.eE+-]+)", models.read_text())
    if not found:
        raise KitError(f"no crpf_precision in {models}")
    parameters = continuous_file(f"parameters_cap_{corner}.spice", kit)
    scope = _scope(parameters, (models,), kit)
    if "sw_fox_poly_cap" not in scope:
        raise KitError(f"no sw_fox_poly_cap in {parameters}")
    value, source = scope["sw_fox_poly_cap"]
    return float(found.group(1)) * 1e-12 * _evaluate(value, scope, source, ("sw_fox_poly_cap",))


# junctions

@dataclass(frozen=True)
class Junction:
    """Source/drain junction of a model bin at its tnom: cj in F/um2, cjsw and cjswg in F/um."""

    device: str
    corner: str
    w: float
    l: float
    cj: float
    cjsw: float
    cjswg: float
    mj: float
    mjsw: float
    mjswg: float
    pb: float
    pbsw: float
    pbswg: float
    tnom_c: float


@lru_cache(maxsize=65536)
def junction(device, corner="tt", w=1.0, l=1.0, kit="sky130A"):
    """Source/drain junction parameters of the model card that holds a device of W and L (um)."""
    _device(device)
    if corner not in FET_CORNERS:
        raise KitError(f"unknown corner '{corner}': expected one of {', '.join(FET_CORNERS)}")
    check_size(device, w, l, kit)
    edges = next(edges for edges, _ in _cards(device, kit) if _holds(edges, w, l))
    return Junction(device, corner, w, l, **_junction_values(device, corner, edges, kit))


@lru_cache(maxsize=None)
def _fet_scope(corner, kit):
    return _scope(continuous_file(f"parameters_fet_{corner}.spice", kit), (global_file(kit),), kit)


@lru_cache(maxsize=None)
def _junction_values(device, corner, edges, kit):
    """The junction parameters of one model bin, read once for every size that falls in it."""
    lmin, lmax, wmin, wmax = edges
    card = next(card for card_edges, card in _cards(device, kit) if card_edges == edges)
    scope = _fet_scope(corner, kit)
    where = f"{device} bin for W {wmin} to {wmax} um, L {lmin} to {lmax} um in {model_file(kit)}"

    values = {}
    for field_name, name in (*JUNCTION_NAMES.items(), ("tnom_c", "tnom")):
        found = re.search(rf"[\s+]{name}\s*=\s*(\{{[^}}]*\}}|'[^']*'|[^\s+]\S*)", card)
        if not found:
            raise KitError(f"no {name} in the {where}")
        values[field_name] = _evaluate(found.group(1), scope, where)

    # ngspice scales instance sizes only, so the card stays in F/m2 and F/m while ad and pd are in um.
    for field_name, power in (("cj", 2), ("cjsw", 1), ("cjswg", 1)):
        values[field_name] *= 1e-6 ** power
    return values


def drain_junction_f(device, corner, w, diffusion_um, reverse_v, w_finger=None, l=1.0, kit="sky130A"):
    """Capacitance (F) of one drain diffusion w wide and diffusion_um deep at a reverse bias (V).

    The area takes cj, the two ends and the far side take cjsw, and the gate edge takes cjswg.
    The model bin is chosen by w_finger, which defaults to w."""
    for name, value in (("W", w), ("diffusion", diffusion_um), ("reverse bias", reverse_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{device}: {name} = {value!r} is not a number")
    if w <= 0 or diffusion_um <= 0:
        raise KitError(f"{device}: W = {w} um and diffusion = {diffusion_um} um must be positive")
    # Forward bias is refused because BSIM4 switches to a separate law there.
    if reverse_v < 0:
        raise KitError(f"{device}: reverse bias {reverse_v} V is forward")
    card = junction(device, corner, w if w_finger is None else w_finger, l, kit)

    def grade(pb, m):
        return (1 + reverse_v / pb) ** m

    return (card.cj * w * diffusion_um / grade(card.pb, card.mj)
            + card.cjsw * (2 * diffusion_um + w) / grade(card.pbsw, card.mjsw)
            + card.cjswg * w / grade(card.pbswg, card.mjswg))


def clear_caches():
    """Forget every file read so far, for a caller that points PDK_ROOT elsewhere."""
    for value in list(globals().values()):
        if callable(getattr(value, "cache_clear", None)):
            value.cache_clear()
