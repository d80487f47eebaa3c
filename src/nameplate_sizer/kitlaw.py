"""Supply current and unity-gain frequency of adaptive_ota with the kit's xhrpoly law and the drawn pair.

ngspice drops tc1 and tc2 of the xhrpoly body, because the body is an expression of node voltages,
so signoff sees every xhrpoly flat with temperature. This bench takes each xhrpoly instance by a
renamed copy of the kit's own card, written into each run's deck, whose body expression carries
the card's law at the simulator's temperature. The block's pair and tail can be replaced by the
extracted adaptive_ota_pair, and every other multi-finger device can be written as its single
fingers, the way a drawn array extracts.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import decks

KIT_CARD = "sky130_fd_pr__res_xhigh_po"
LAW_CARD = "xhrpoly_kit_law"
IDD_MAX_UA = 3.0
UGF_MIN_MHZ = 1.0
UGF_TEMP = -40
PAIR_CELL = "adaptive_ota_pair"
PAIR_PORTS = ("inp", "inn", "d1", "d2", "tail", "vbp", "vdd", "vss")
PAIR_INSTANCES = ("xmpair1", "xmpair2", "xmtail")
BENCHES = {"dc": "benches/adaptive_ota/dc.spice", "ac": "benches/adaptive_ota/ac.spice"}
FIGURES = {"dc": "idd_ua", "ac": "ugf_mhz"}
UNITS = {"dc": "uA", "ac": "MHz"}
SPLIT = ("w", "ad", "as", "pd", "ps")
# the passives' corners: resistors and capacitors together, as the kit's own ll and hh sections do
PASSIVES = {"nom": None, "low": ("res_low", "cap_low"), "high": ("res_high", "cap_high")}


class LawError(RuntimeError):
    pass


def kit_card(kit_name="sky130A"):
    """The xhrpoly subcircuit as the kit's tt section loads it."""
    _, includes = decks.section("tt", kit_name)
    for path in includes:
        text = path.read_text(errors="replace")
        if re.search(rf"^\.subckt\s+{KIT_CARD}\s", text, re.M):
            return card_text(text)
    raise LawError(f"no file of the kit's tt section defines {KIT_CARD}")


def card_text(text):
    found = re.search(rf"^\.subckt\s+{KIT_CARD}\s.*?^\.ends\s+{KIT_CARD}\s*$", text, re.M | re.S)
    if not found:
        raise LawError(f"{KIT_CARD} is not defined in the text given")
    return found.group(0)


def body_law(card):
    """The body model's tc1 (an expression of the kit's parameters), tc2 and tnom."""
    found = re.search(r"^\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\}|\S+)\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)\s*$",
                      card, re.M)
    if not found:
        raise LawError(f"the body model of {KIT_CARD} is not in the form this bench reads")
    try:
        return found.group(1).strip("{}"), float(found.group(2)), float(found.group(3))
    except ValueError:
        raise LawError(f"the body model of {KIT_CARD} gives tc2 or tnom that is not a number") from None


def law_factor(tc1, tc2, tnom, temp):
    """The body's resistance at temp over that at tnom."""
    delta = temp - tnom
    return 1 + tc1 * delta + tc2 * delta * delta


def law_card(card=None):
    """The kit's card, renamed, with its body multiplied by the card's own law."""
    card = kit_card() if card is None else card
    tc1, tc2, tnom = body_law(card)
    body = f"rbody*(1 + law_tc1*(temper-{tnom:g}) + {tc2:g}*(temper-{tnom:g})**2)*"
    card, renamed = re.subn(rf"^(\.subckt\s+){KIT_CARD}(\s)", rf"\g<1>{LAW_CARD}\g<2>", card, flags=re.M)
    card, ended = re.subn(rf"^(\.ends\s+){KIT_CARD}", rf"\g<1>{LAW_CARD}", card, flags=re.M)
    card, scaled = re.subn(r"^(rbody\s+t1\s+t2\s+resbody\s+r\s*=\s*\{)rbody\*", lambda found: found.group(1) + body,
                           card, flags=re.M)
    card, placed = re.subn(r"^(rend1\s)", lambda found: f".param law_tc1 = {{{tc1}}}\n" + found.group(1), card,
                           flags=re.M)
    if (renamed, ended, scaled, placed) != (1, 1, 1, 1):
        raise LawError(f"{KIT_CARD}: its name, end, first head or body line is not in the form this bench reads")
    return card + "\n"


def apply_law(netlist):
    """Every xhrpoly instance taken by the law card; a netlist without one is refused."""
    text, count = re.subn(rf"(\s){KIT_CARD}(\s|$)", rf"\g<1>{LAW_CARD}\g<2>", netlist, flags=re.M)
    if count == 0:
        raise LawError(f"the netlist has no {KIT_CARD} instance to give the kit's law")
    return text


def _is_instance(line):
    return line[:1] in ("X", "x")


def drawn_pair(netlist, extracted):
    """The block's pair and tail taken out and the extracted adaptive_ota_pair put in their place.

    The nets come from the three instances' own lines, and a block whose pair and tail do not share
    the cell's tail node is refused rather than wired by guess."""
    if not re.search(rf"^\.subckt\s+{PAIR_CELL}\s+{' '.join(PAIR_PORTS)}\s*$", extracted, re.M | re.I):
        raise LawError(f"the extracted netlist has no subcircuit {PAIR_CELL} with the ports {' '.join(PAIR_PORTS)}")
    found = {}
    for line in netlist.splitlines():
        fields = line.split()
        if _is_instance(line) and fields[0].lower() in PAIR_INSTANCES:
            if fields[0].lower() in found:
                raise LawError(f"the block has {fields[0]} twice")
            found[fields[0].lower()] = fields[1:5]
    missing = [name for name in PAIR_INSTANCES if name not in found]
    if missing:
        raise LawError(f"the block lacks {', '.join(missing)} of the pair and tail")
    d1, inp, tail, body1 = found["xmpair1"]
    d2, inn, tail2, body2 = found["xmpair2"]
    tail3, vbp, vdd, _ = found["xmtail"]
    if len({tail, tail2, tail3, body1, body2}) != 1:
        raise LawError("the block's pair and tail do not share one tail node as adaptive_ota_pair does")
    cell = f"XMdrawn_pair {inp} {inn} {d1} {d2} {tail} {vbp} {vdd} vss {PAIR_CELL}"
    kept = []
    for line in netlist.splitlines():
        if _is_instance(line) and line.split()[0].lower() in PAIR_INSTANCES:
            if cell:
                kept.append(cell)
                cell = None
            continue
        kept.append(line)
    return "\n".join(kept) + "\n" + extracted


def single_fingers(netlist):
    """Every MOS instance of nf fingers written as nf instances of one finger, which share its
    width, diffusion areas and perimeters alike."""
    out = []
    for line in netlist.splitlines():
        fields = line.split()
        counts = [field.split("=", 1)[1] for field in fields if field.lower().startswith("nf=")]
        if not _is_instance(line) or not counts:
            out.append(line)
            continue
        if len(counts) != 1 or not counts[0].isdigit() or int(counts[0]) < 1:
            raise LawError(f"{fields[0]}: finger count {' '.join(counts)} is not one whole number")
        count = int(counts[0])
        if count == 1:
            out.append(line)
            continue
        for index in range(1, count + 1):
            copy = [f"{fields[0]}_f{index}"]
            for field in fields[1:]:
                key, sign, value = field.partition("=")
                if sign and key.lower() in SPLIT:
                    copy.append(f"{key}={float(value) / count:.6g}")
                elif sign and key.lower() == "nf":
                    copy.append(f"{key}=1")
                else:
                    copy.append(field)
            out.append(" ".join(copy))
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    temp: int

    @property
    def label(self):
        return f"{self.bench} {self.corner} {self.temp} C"


def points():
    """idd at every corner point, the unity-gain frequency at every corner at -40 C."""
    dc = [Point("dc", corner, temp) for corner in decks.CORNERS for temp in decks.TEMPS]
    ac = [Point("ac", corner, UGF_TEMP) for corner in decks.CORNERS]
    return dc + ac


def bench_body(root, bench):
    """A bench deck without its title line."""
    path = Path(root) / BENCHES[bench]
    if not path.is_file():
        raise LawError(f"bench {path} is missing")
    _, _, body = path.read_text().partition("\n")
    return body


def cells(block, extracted=None, fingers=False, law=True):
    """The block's netlist as this bench simulates it."""
    text = Path(block).read_text()
    if extracted is not None:
        text = drawn_pair(text, Path(extracted).read_text())
    if fingers:
        text = single_fingers(text)
    return apply_law(text) + law_card() if law else text


def header(corner, temp, passives="nom"):
    """The kit's lines for a transistor corner, with its resistors and capacitors at their own corner."""
    if passives not in PASSIVES:
        raise LawError(f"unknown corner of the passives {passives!r}: expected one of {', '.join(PASSIVES)}")
    text = decks.kit_header(corner, temp)
    if PASSIVES[passives] is None:
        return text
    res, cap = PASSIVES[passives]
    swaps = (("parameters_res_nom.spice", f"parameters_{res}.spice"),
             ("parameters_cap_nom.spice", f"parameters_{cap}.spice"),
             ("res_typical__cap_typical.spice", f"{res}__{cap}.spice"),
             ("res_typical__cap_typical__lin.spice", f"{res}__{cap}__lin.spice"))
    for typical, other in swaps:
        lines = [line for line in text.splitlines() if line.startswith(".include") and line.endswith("/" + typical)]
        if len(lines) != 1:
            raise LawError(f"the kit's {corner} section does not include {typical} once")
        path = Path(lines[0].split(None, 1)[1]).with_name(other)
        if not path.is_file():
            raise LawError(f"the kit has no {path}")
        text = text.replace(lines[0], f".include {path}")
    return text


def deck(point, netlist, root=".", law=True, vdd=1.2, passives="nom"):
    return (f"* adaptive_ota {point.bench} at {point.corner}, {point.temp} C, xhrpoly "
            f"{'under the kit law' if law else 'flat'}, passives {passives}\n{header(point.corner, point.temp, passives)}"
            f".param vdd={vdd}\n{netlist}\n{bench_body(root, point.bench)}")


def read_figure(log, name):
    text = Path(log).read_text(errors="replace")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise LawError(f"{name} is printed {len(found)} times in {log}, not once")
    try:
        return float(found[0])
    except ValueError:
        raise LawError(f"{name} = {found[0]} in {log} is not a number") from None


def measure(block, work, extracted=None, fingers=False, law=True, root=".", workers=None, progress=False,
            passives="nom"):
    """{Point: figure} at every point, each run in its own folder."""
    netlist = cells(block, extracted, fingers, law)
    runs = {point: decks.Run(name=point.label, deck=deck(point, netlist, root, law, passives=passives),
                             folder=Path(work) / f"{point.bench}_{point.corner}_{point.temp}",
                             about=f"{point.label}, xhrpoly {'under the kit law' if law else 'flat'}")
            for point in points()}
    decks.run_all(list(runs.values()), workers=workers, progress=progress)
    return {point: read_figure(run.log, FIGURES[point.bench]) for point, run in runs.items()}


def _complete(figures):
    if set(figures) != set(points()):
        raise LawError(f"{len(figures)} figures given for the {len(points())} points of this bench")


def misses(figures):
    """(point, figure, shortfall) of each point that misses its row, the largest shortfall first."""
    _complete(figures)
    missed = []
    for point, value in figures.items():
        if point.bench == "dc" and not value <= IDD_MAX_UA:
            missed.append((point, value, value - IDD_MAX_UA))
        elif point.bench == "ac" and not value >= UGF_MIN_MHZ:
            missed.append((point, value, UGF_MIN_MHZ - value))
    return sorted(missed, key=lambda entry: -entry[2])


def worst(figures):
    """The largest idd and the least unity-gain frequency, each with its point."""
    _complete(figures)
    dc = max((p for p in points() if p.bench == "dc"), key=lambda p: figures[p])
    ac = min((p for p in points() if p.bench == "ac"), key=lambda p: figures[p])
    return (dc, figures[dc]), (ac, figures[ac])


def report(figures, stream=sys.stdout):
    """Print every figure, the worst of each row and each miss; True when nothing misses."""
    (dc, idd), (ac, ugf) = worst(figures)
    for point in points():
        print(f"{point.label}: {FIGURES[point.bench]} = {figures[point]:.4f} {UNITS[point.bench]}", file=stream)
    print(f"largest idd {idd:.4f} uA at {dc.corner}, {dc.temp} C (at most {IDD_MAX_UA:g}); least unity-gain "
          f"frequency {ugf:.4f} MHz at {ac.corner}, {ac.temp} C (at least {UGF_MIN_MHZ:g})", file=stream)
    missed = misses(figures)
    for point, value, _ in missed:
        print(f"missed: {point.label} {FIGURES[point.bench]} = {value:.4f} {UNITS[point.bench]}", file=stream)
    return not missed
