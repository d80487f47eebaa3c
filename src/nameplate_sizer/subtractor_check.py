"""DC sweeps of the drawn adaptive_ota held against the subtractor law, at tt and three temperatures."""

import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, netlist, predict, subtractor

CORNER = "tt"
TEMPS = decks.TEMPS
SPAN_V = 0.06
STEP_V = 0.001
# Largest error allowed inside the judged window, as a fraction of Ip for the tail and of B Ip for
# each output. At the window's edge an error of 5 % in n or in A s moves the tail by 0.06 to 0.08 Ip,
# while the law with A = 1 lies about 0.4 Ip below the one with A = 2 there.
BOUND = 0.10
COMMAND = "nameplate-sizer subtractor-check"
SIZED = Path("blocks/adaptive_ota/sized.yaml")
NETLIST = Path("blocks/adaptive_ota/adaptive_ota.spice")
OUT = Path("build/adaptive_ota")
WORK = Path("build/runs/subtractor_check")
RECORD = Path("doc/runs")
PLOT = Path("doc/plots/subtractor_sweep.png")
ROW_STEP_MV = 4
ZOOM = 2.0

# sweep file
TITLE = "# adaptive_ota subtractor sweep"
COLUMNS = ("vin_mv", "i1_na", "i2_na", "outp_na", "outn_na")
TEXT_KEYS = ("made_by", "netlist", "corner")
NUMBER_KEYS = ("temp_c", "n", "ip_na", "s", "ib_na", "idz_na", "a", "k", "b", "points")
OPTIONAL_KEYS = ("note",)
CURRENTS = ("tail", "outp", "outn")
# the tail equals Ip at zero input by construction, so a sweep needs points on both sides to say anything
LEAST_PER_SIDE = 3
ZERO_V = 1e-9


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    """One measured sweep and the law's parameters at its temperature; SI units."""

    temp_c: float
    n: float
    ip: float
    s: float
    ib: float
    idz: float
    a: float
    k: float
    b: float
    vin: np.ndarray
    i1: np.ndarray
    i2: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    made_by: str = COMMAND
    netlist: str = str(NETLIST)
    corner: str = CORNER
    note: str = ""

    @property
    def tail(self):
        return self.i1 + self.i2

    def zero(self):
        """Index of the point at Vin = 0."""
        found = np.flatnonzero(np.abs(self.vin) < ZERO_V)
        if found.size != 1:
            raise SweepError(f"{self.temp_c:g} C sweep: {found.size} points at Vin = 0, expected one")
        return int(found[0])


@dataclass
class Verdict:
    """The comparison of one sweep with the law. Errors are signed fractions of Ip (B Ip for the
    outputs), and Iout is the current out of outp less its value at zero input."""

    sweep: Sweep
    bound: float
    window: float
    judged: np.ndarray
    law_tail: np.ndarray
    law_iout: np.ndarray
    iout: np.ndarray
    residues: tuple
    errors: dict
    largest: float
    largest_vin: float
    largest_in: str
    passed: bool
    reason: str


# deck and measurement

def _pair_vectors(device):
    return [f"@m.xdut.xmpair{side}.msky130_fd_pr__{device}[id]" for side in (1, 2)]


def deck(design, temp, netlist_path=NETLIST):
    """The sweep deck of one temperature: both outputs held at vcm, the input swept about vcm."""
    if design.polarity not in ("nmos_pair", "pmos_pair"):
        raise SweepError(f"{design.name}: no sweep for the polarity {design.polarity}")
    pair = _pair_vectors(design.groups["pair"].device)
    return "\n".join([
        f"* adaptive_ota subtractor sweep: {CORNER} {temp} C, both outputs held at vcm",
        decks.kit_header(CORNER, temp),
        "* straight to gmin stepping: a plain first Newton pass can throw the xhrpoly bodies far enough",
        "* that their voltage law overflows, which ngspice reports as an error",
        ".option noopiter",
        f".include {Path(netlist_path).resolve()}",
        "",
        f"Vvdd vdd 0 {design.vdd:g}",
        f"Vvcm vcm 0 {design.vcm:g}",
        "Vdiff vin 0 0",
        "Einp inp vcm vin 0 0.5",
        "Einn inn vcm vin 0 -0.5",
        "* the sense pins are wired to the held outputs",
        "Xdut vdd 0 inp inn outp outn vcm outp outn adaptive_ota",
        "Vholdp outp vcm 0",
        "Vholdn outn vcm 0",
        "",
        ".control",
        "save " + " ".join(pair + ["i(vholdp)", "i(vholdn)"]),
        f"dc vdiff {-SPAN_V:g} {SPAN_V:g} {STEP_V:g}",
        "write sweep.raw",
        ".endc",
        ".end",
        "",
    ])


def law_inputs(design, temp, fits, tables):
    """n of the pair at its own bias, 1 / (UT gm/ID) with gm/ID from the tables, and the share s,
    from the prediction at tt. The pair sits near the top of weak inversion, where this n is a few
    percent above the one of the weak-inversion peak."""
    figures = predict.predict_point(design, CORNER, temp, fits, tables)
    n = 1 / (subtractor.thermal_voltage(temp) * figures["gm_id_pair"])
    return {"n": float(n), "s": float(figures["share"])}


def _vector(plot, name, run):
    for key in (name, f"i({name})"):
        if key in plot:
            return np.asarray(plot[key], dtype=float)
    raise decks.RunError(f"{run.about}: {name} missing from the raw file (log {run.log})")


def measure(design, temp, inputs, folder, netlist_path=NETLIST):
    """Run one temperature's sweep and return it with the law's parameters."""
    run = decks.Run(name=f"subtractor_{temp}", deck=deck(design, temp, netlist_path), folder=folder,
                    outputs=("sweep.raw",), about=f"subtractor sweep {CORNER} {temp} C")
    decks.execute(run)
    plot = decks.read_raw(run.folder / "sweep.raw")[0]
    pair = _pair_vectors(design.groups["pair"].device)
    vin = _vector(plot, "v(v-sweep)", run)
    i1, i2 = (np.abs(_vector(plot, name, run)) for name in pair)
    outp, outn = _vector(plot, "i(vholdp)", run), _vector(plot, "i(vholdn)", run)
    if design.polarity == "pmos_pair":
        # The PMOS-pair circuit is the mirror image of the NMOS-pair one, every voltage taken from
        # vdd, so its input is the NMOS pair's negated and its output currents are reversed.
        vin, i1, i2, outp, outn = -vin[::-1], i1[::-1], i2[::-1], -outp[::-1], -outn[::-1]
    # ngspice steps the source by accumulation, so we snap Vin back onto the step grid
    vin = np.round(vin / STEP_V) * STEP_V
    zero = np.flatnonzero(vin == 0)
    if zero.size != 1:
        raise SweepError(f"{run.about}: the sweep does not pass through Vin = 0 once (log {run.log})")
    ip = float(i1[zero[0]] + i2[zero[0]])
    # the dead zone is the cm copies' standing current over f, which the core scales with Ip; the
    # design gives it at tt and 27 C, where the tail carries ip_ua
    return Sweep(temp_c=float(temp), n=inputs["n"], ip=ip, s=inputs["s"], ib=design.beta * ip / 2,
                 idz=design.idz_ua * 1e-6 * ip / (design.ip_ua * 1e-6), a=design.a, k=design.k, b=design.b, vin=vin, i1=i1, i2=i2,
                 outp=outp, outn=outn, netlist=str(netlist_path))


# comparison

def window(sweep):
    """Half the pole voltage for A s = 2, n UT ln(3) / 2."""
    return float(subtractor.judged_window(sweep.n, sweep.temp_c))


def compare(sweep, bound=BOUND, **law):
    """Judge a sweep against the law. law overrides any of a, k, idz, ib, s, b (A = 1, for one)."""
    unknown = set(law) - {"a", "k", "idz", "ib", "s", "b"}
    if unknown:
        raise SweepError(f"no law parameter {', '.join(sorted(unknown))}")
    values = {name: getattr(sweep, name) for name in ("a", "k", "idz", "ib", "s", "b")}
    values.update(law)
    zero = sweep.zero()
    x = sweep.vin / (sweep.n * subtractor.thermal_voltage(sweep.temp_c))
    currents = subtractor.currents(x, sweep.ip, **values)
    residues = (float(sweep.outp[zero]), float(sweep.outn[zero]))
    iout = sweep.outp - residues[0]
    scale = values["b"] * sweep.ip
    with np.errstate(invalid="ignore"):
        errors = {"tail": (sweep.tail - currents["itail"]) / sweep.ip,
                  "outp": (iout - currents["iout"]) / scale,
                  "outn": (sweep.outn - residues[1] + currents["iout"]) / scale}
    edge = window(sweep)
    judged = np.abs(sweep.vin) < edge

    largest, largest_vin, largest_in = float("nan"), float("nan"), ""
    if judged.any():
        stacked = np.abs(np.array([errors[name][judged] for name in CURRENTS]))
        stacked = np.where(np.isnan(stacked), np.inf, stacked)
        which, index = np.unravel_index(int(np.argmax(stacked)), stacked.shape)
        largest = float(stacked[which, index])
        largest_vin = float(sweep.vin[judged][index])
        largest_in = CURRENTS[which]
    sides = min(int(np.sum(judged & (sweep.vin > 0))), int(np.sum(judged & (sweep.vin < 0))))
    if sides < LEAST_PER_SIDE:
        passed, reason = False, (f"{sides} judged points on one side of zero, fewer than {LEAST_PER_SIDE} "
                                 f"(|Vin| < {edge * 1e3:.2f} mV)")
    elif not np.isfinite(largest):
        passed, reason = False, f"the law runs away inside the window (Vin = {largest_vin * 1e3:.2f} mV)"
    elif largest > bound:
        unit = "Ip" if largest_in == "tail" else "B Ip"
        passed, reason = False, (f"{largest_in} is off the law by {largest:.4f} {unit} at {largest_vin * 1e3:.2f} mV, "
                                 f"past the bound of {bound:g} {unit}")
    else:
        passed, reason = True, ""
    return Verdict(sweep=sweep, bound=bound, window=edge, judged=judged, law_tail=currents["itail"],
                   law_iout=currents["iout"], iout=iout, residues=residues, errors=errors, largest=largest,
                   largest_vin=largest_vin, largest_in=largest_in, passed=passed, reason=reason)


def pair_slope_factor(sweep):
    """n seen in the pair currents at the smallest nonzero inputs, ln(I1/I2) = Vin / (n UT)."""
    ut = subtractor.thermal_voltage(sweep.temp_c)
    near = np.abs(sweep.vin) > ZERO_V
    if not near.any():
        return float("nan")
    nearest = np.abs(sweep.vin[near]).min()
    pick = near & np.isclose(np.abs(sweep.vin), nearest)
    return float(np.mean(sweep.vin[pick] / (ut * np.log(sweep.i1[pick] / sweep.i2[pick]))))


# sweep files

def sweep_name(temp):
    return f"subtractor_sweep_{temp:g}.csv"


def write_sweep(sweep, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = {"made_by": sweep.made_by, "netlist": sweep.netlist, "corner": sweep.corner,
              "temp_c": f"{sweep.temp_c:g}", "n": f"{sweep.n:.6f}", "ip_na": f"{sweep.ip * 1e9:.5f}",
              "s": f"{sweep.s:.6f}", "ib_na": f"{sweep.ib * 1e9:.5f}", "idz_na": f"{sweep.idz * 1e9:.5f}",
              "a": f"{sweep.a:g}", "k": f"{sweep.k:g}", "b": f"{sweep.b:g}", "points": str(sweep.vin.size)}
    if sweep.note:
        header["note"] = sweep.note
    lines = [TITLE] + [f"# {key} = {value}" for key, value in header.items()] + [",".join(COLUMNS)]
    for row in zip(sweep.vin * 1e3, sweep.i1 * 1e9, sweep.i2 * 1e9, sweep.outp * 1e9, sweep.outn * 1e9):
        lines.append(f"{row[0]:.4f}," + ",".join(f"{value:.5f}" for value in row[1:]))
    path.write_text("\n".join(lines) + "\n")
    return path


def _number(path, key, text):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{path}: {key} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise SweepError(f"{path}: {key} is not a finite number: {text!r}")
    return value


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep file at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TITLE:
        raise SweepError(f"{path}: the first line is not '{TITLE}'")
    header, columns, rows = {}, None, []
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            key, equals, value = text[1:].partition("=")
            key = key.strip()
            if columns is not None or not equals or key not in TEXT_KEYS + NUMBER_KEYS + OPTIONAL_KEYS:
                raise SweepError(f"{path} line {number}: unparsed line {line!r}")
            if key in header:
                raise SweepError(f"{path} line {number}: {key} is given twice")
            header[key] = value.strip()
            continue
        if columns is None:
            columns = [name.strip() for name in text.split(",")]
            missing = [name for name in COLUMNS if name not in columns]
            if missing:
                raise SweepError(f"{path} line {number}: missing column {', '.join(missing)}")
            if len(columns) != len(COLUMNS):
                raise SweepError(f"{path} line {number}: columns {', '.join(columns)}, expected {', '.join(COLUMNS)}")
            continue
        fields = text.split(",")
        if len(fields) != len(columns):
            raise SweepError(f"{path} line {number}: unparsed line {line!r} ({len(fields)} fields, "
                             f"{len(columns)} columns)")
        rows.append([_number(path, f"line {number} {name}", field) for name, field in zip(columns, fields)])

    missing = [key for key in TEXT_KEYS + NUMBER_KEYS if key not in header]
    if missing:
        raise SweepError(f"{path}: the header has no {', '.join(missing)}")
    if columns is None:
        raise SweepError(f"{path}: no column line")
    numbers = {key: _number(path, key, header[key]) for key in NUMBER_KEYS}
    if numbers["points"] != len(rows):
        raise SweepError(f"{path}: {len(rows)} data rows where the header says {numbers['points']:g} "
                         f"(is the file cut short?)")
    table = np.array(rows, dtype=float).reshape(len(rows), len(columns))
    data = {name: table[:, columns.index(name)] for name in COLUMNS}
    if len(rows) > 1 and np.any(np.diff(data["vin_mv"]) <= 0):
        raise SweepError(f"{path}: Vin does not rise from row to row")
    sweep = Sweep(temp_c=numbers["temp_c"], n=numbers["n"], ip=numbers["ip_na"] * 1e-9, s=numbers["s"],
                  ib=numbers["ib_na"] * 1e-9, idz=numbers["idz_na"] * 1e-9, a=numbers["a"], k=numbers["k"],
                  b=numbers["b"], vin=data["vin_mv"] * 1e-3, i1=data["i1_na"] * 1e-9, i2=data["i2_na"] * 1e-9,
                  outp=data["outp_na"] * 1e-9, outn=data["outn_na"] * 1e-9, made_by=header["made_by"],
                  netlist=header["netlist"], corner=header["corner"], note=header.get("note", ""))
    sweep.zero()
    return sweep


# reports

def _na(value):
    return f"{value * 1e9:.2f}" if np.isfinite(value) else "runaway"


def summary(verdict):
    """The record of one temperature for the JSON report."""
    sweep = verdict.sweep
    beyond = []
    for index in np.flatnonzero(~verdict.judged):
        law_tail, law_iout = float(verdict.law_tail[index]), float(verdict.law_iout[index])
        beyond.append({"vin_mv": round(float(sweep.vin[index]) * 1e3, 4),
                       "tail_na": round(float(sweep.tail[index]) * 1e9, 4),
                       "law_tail_na": round(law_tail * 1e9, 4) if np.isfinite(law_tail) else None,
                       "iout_na": round(float(verdict.iout[index]) * 1e9, 4),
                       "law_iout_na": round(law_iout * 1e9, 4) if np.isfinite(law_iout) else None})
    finite = np.isfinite(verdict.largest)
    return {"passed": verdict.passed, "reason": verdict.reason, "judged": int(verdict.judged.sum()),
            "largest_error": round(verdict.largest, 5) if finite else None,
            "largest_error_vin_mv": round(verdict.largest_vin * 1e3, 4) if np.isfinite(verdict.largest_vin) else None,
            "largest_error_in": verdict.largest_in, "window_mv": round(verdict.window * 1e3, 4),
            "n": sweep.n, "n_from_pair_currents": round(pair_slope_factor(sweep), 5), "ip_na": round(sweep.ip * 1e9, 4),
            "s": sweep.s, "ib_na": round(sweep.ib * 1e9, 4), "idz_na": round(sweep.idz * 1e9, 4),
            "a": sweep.a, "k": sweep.k, "b": sweep.b,
            "residue_na": {"outp": round(verdict.residues[0] * 1e9, 4), "outn": round(verdict.residues[1] * 1e9, 4)},
            "beyond": beyond}


def table(outcomes):
    """The printed table: one row per temperature, a Verdict or the reason it could not run."""
    lines = [f"{'temp (C)':>8}  {'n':>6}  {'n pair':>6}  {'Ip (nA)':>8}  {'window (mV)':>11}  {'judged':>6}  "
             f"{'largest (Ip)':>12}  {'at (mV)':>8}  {'in':>4}  result"]
    for temp, outcome in outcomes.items():
        if not isinstance(outcome, Verdict):
            lines.append(f"{temp:>8g}  cannot run: {outcome}")
            continue
        sweep = outcome.sweep
        largest = f"{outcome.largest:.4f}" if np.isfinite(outcome.largest) else "inf"
        at = f"{outcome.largest_vin * 1e3:.1f}" if np.isfinite(outcome.largest_vin) else "-"
        lines.append(f"{temp:>8g}  {sweep.n:>6.4f}  {pair_slope_factor(sweep):>6.4f}  {sweep.ip * 1e9:>8.2f}  "
                     f"{outcome.window * 1e3:>11.2f}  {int(outcome.judged.sum()):>6}  {largest:>12}  {at:>8}  "
                     f"{outcome.largest_in or '-':>4}  {'pass' if outcome.passed else 'FAIL: ' + outcome.reason}")
    lines.append(f"bound: {BOUND:g} Ip on the tail and {BOUND:g} B Ip on each output, judged where "
                 f"|Vin| < n UT ln(3) / 2; output residues at zero input subtracted")
    return "\n".join(lines) + "\n"


def beyond_text(verdict):
    sweep = verdict.sweep
    lines = [f"not judged at {sweep.temp_c:g} C (|Vin| >= {verdict.window * 1e3:.2f} mV):",
             f"  {'Vin (mV)':>8}  {'tail (nA)':>10}  {'law (nA)':>10}  {'Iout (nA)':>10}  {'law (nA)':>10}"]
    for index in np.flatnonzero(~verdict.judged):
        lines.append(f"  {sweep.vin[index] * 1e3:>8.1f}  {_na(sweep.tail[index]):>10}  "
                     f"{_na(verdict.law_tail[index]):>10}  {_na(verdict.iout[index]):>10}  "
                     f"{_na(verdict.law_iout[index]):>10}")
    return "\n".join(lines) + "\n"


# the run

def _check_one(design, temp, inputs, work, out, netlist_path):
    target = Path(out) / sweep_name(temp)
    target.unlink(missing_ok=True)
    sweep = measure(design, temp, inputs, Path(work) / f"{CORNER}_{temp:g}", netlist_path)
    write_sweep(sweep, target)
    return compare(read_sweep(target))


def check(design, fits, tables, work=WORK, out=OUT, netlist_path=NETLIST, temps=TEMPS):
    """Sweep every temperature, one ngspice run each in parallel; a Verdict or an error text per temperature."""
    outcomes, inputs = {}, {}
    # the predictions share caches, so they run one after another before the sweeps start
    for temp in temps:
        try:
            inputs[temp] = law_inputs(design, temp, fits, tables)
        except (ValueError, RuntimeError, OSError) as error:
            outcomes[temp] = str(error)
    with ThreadPoolExecutor(max_workers=max(1, len(inputs))) as pool:
        futures = {temp: pool.submit(_check_one, design, temp, inputs[temp], work, out, netlist_path)
                   for temp in inputs}
        for temp, future in futures.items():
            try:
                outcomes[temp] = future.result()
            except (ValueError, RuntimeError, OSError) as error:
                outcomes[temp] = str(error)
    return {temp: outcomes[temp] for temp in temps}


def report_json(outcomes):
    temperatures = {}
    for temp, outcome in outcomes.items():
        temperatures[f"{temp:g}"] = summary(outcome) if isinstance(outcome, Verdict) else \
            {"passed": False, "reason": f"cannot run: {outcome}"}
    return {"corner": CORNER, "bound": BOUND, "bound_unit": "Ip for the tail, B Ip for each output",
            "window": "|Vin| < n UT ln(3) / 2", "iout": "current out of outp into its 0 V hold source, "
            "less its value at Vin = 0", "passed": all(item["passed"] for item in temperatures.values()),
            "temperatures": temperatures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="DC sweeps of the drawn adaptive_ota "
                                     "against the subtractor law at tt, -40, 27 and 85 C")
    parser.add_argument("--record", metavar="DIR", default=None, help=f"copy the sweep files to DIR ({RECORD})")
    parser.add_argument("--sized", default=str(SIZED))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--pelgrom", default="build/pelgrom")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    try:
        design = netlist.load_sized(args.sized)
        fits = predict.load_fits(args.pelgrom)
        if not Path(args.netlist).is_file():
            raise SweepError(f"no netlist at {args.netlist} (run `make netlist`)")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"{COMMAND}: cannot run: {error}", file=sys.stderr)
        return 2
    outcomes = check(design, fits, Path(args.tables), args.work, args.out, args.netlist)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "subtractor_check.json").write_text(json.dumps(report_json(outcomes), indent=1) + "\n")
    for outcome in outcomes.values():
        if isinstance(outcome, Verdict):
            sys.stdout.write(beyond_text(outcome))
    sys.stdout.write(table(outcomes))
    written = [out / sweep_name(temp) for temp, outcome in outcomes.items() if isinstance(outcome, Verdict)]
    if args.record:
        record = Path(args.record)
        record.mkdir(parents=True, exist_ok=True)
        for path in written:
            shutil.copyfile(path, record / path.name)
            print(f"recorded {record / path.name}")
    print(f"wrote {out / 'subtractor_check.json'} and {len(written)} sweep files in {out}")
    return 0 if all(isinstance(outcome, Verdict) and outcome.passed for outcome in outcomes.values()) else 1


# the document

def _rows(verdict):
    sweep = verdict.sweep
    millivolts = np.round(sweep.vin * 1e3, 4)
    keep = np.isclose(np.mod(millivolts, ROW_STEP_MV), 0) | np.isclose(np.mod(millivolts, ROW_STEP_MV), ROW_STEP_MV)
    # the judged window's edges on both sides, so the table shows where judging stops
    for side in (1, -1):
        inside = np.flatnonzero(verdict.judged & (side * sweep.vin > 0))
        outside = np.flatnonzero(~verdict.judged & (side * sweep.vin > 0))
        if inside.size:
            keep[inside[np.argmax(side * sweep.vin[inside])]] = True
        if outside.size:
            keep[outside[np.argmin(side * sweep.vin[outside])]] = True
    return np.flatnonzero(keep)


def _load_recorded(folder, temps):
    return [compare(read_sweep(Path(folder) / sweep_name(temp))) for temp in temps]


def doc_section(folder=RECORD, temps=TEMPS, shown=RECORD):
    """The section of the subtractor document that shows the recorded sweeps against the law; the
    command is printed with the folder `shown`, as it is typed from the project's root."""
    verdicts = _load_recorded(folder, temps)
    commands = " and ".join(f"`{command} --record {shown}`"
                            for command in sorted({verdict.sweep.made_by for verdict in verdicts}))
    netlists = sorted({verdict.sweep.netlist for verdict in verdicts})
    summary_rows = []
    for verdict in verdicts:
        sweep = verdict.sweep
        gain_one = compare(sweep, a=1.0)
        summary_rows.append(f"| {sweep.temp_c:g} | {sweep.n:.4f} | {sweep.ip * 1e9:.1f} | {verdict.window * 1e3:.1f} "
                            f"| {int(verdict.judged.sum())} | {verdict.largest:.4f} | {verdict.largest_vin * 1e3:.1f} "
                            f"| {verdict.largest_in} | {'pass' if verdict.passed else 'fail'} "
                            f"| {gain_one.largest:.4f} |")
    text = f"""## DC sweep of the drawn circuit

We hold both outputs of the drawn block ({", ".join(netlists)}) at vcm through zero-volt sources, set the input common mode to vcm and sweep the differential input at {CORNER}. The tail is the sum of the two pair currents. With a PMOS pair, the mirror image of the NMOS-pair circuit, the input is negated and the output currents are reversed before they are judged, so that one law serves both. Iout is the current that the block drives out of outp into its holding source, less its value at zero input, because the constant output sources and the common-mode copies leave a residue of a few nA there. The law is evaluated with Ip measured at zero input, n from the gm/ID tables at the pair's bias, s from the prediction, Ib = beta Ip / 2, and A, k, Idz and B of the sized design. Only points with |Vin| < n UT ln(3) / 2 are judged. There the tail must stay within {BOUND:g} Ip of the law and each output within {BOUND:g} B Ip. The last column shows how far the same sweeps lie from the law with A = 1, which the bound must reject. The sweeps were made by {commands}.

| temperature (C) | n | Ip (nA) | judged window (mV) | judged points | largest error (Ip) | at Vin (mV) | in | result | largest error with A = 1 (Ip) |
|---|---|---|---|---|---|---|---|---|---|
{chr(10).join(summary_rows)}

![Tail and output current against the law at each temperature, judged window shaded](plots/subtractor_sweep.png)

The plot is drawn from the same recorded sweeps by `make plots`.
"""
    for verdict in verdicts:
        sweep = verdict.sweep
        rows = [f"| {sweep.vin[i] * 1e3:.1f} | {_na(sweep.tail[i])} | {_na(verdict.law_tail[i])} "
                f"| {_na(verdict.iout[i])} | {_na(verdict.law_iout[i])} | {'yes' if verdict.judged[i] else 'no'} |"
                for i in _rows(verdict)]
        text += f"""
### {sweep.temp_c:g} C

Ip is {sweep.ip * 1e9:.1f} nA, n is {sweep.n:.4f} and s is {sweep.s:.4f}, so the window ends at {verdict.window * 1e3:.1f} mV. The output residue is {verdict.residues[0] * 1e9:.2f} nA. Currents are in nA.

| Vin (mV) | tail | law tail | Iout | law Iout | judged |
|---|---|---|---|---|---|
{chr(10).join(rows)}
"""
    return text


def plot(folder=RECORD, out=PLOT, temps=TEMPS):
    """Measured against law for each temperature, with the judged window shaded."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    verdicts = _load_recorded(folder, temps)
    figure, axes = plt.subplots(2, len(verdicts), figsize=(3.4 * len(verdicts), 5.6), dpi=80, squeeze=False)
    for column, verdict in enumerate(verdicts):
        sweep = verdict.sweep
        millivolts = sweep.vin * 1e3
        for row, (measured, law, label) in enumerate(((sweep.tail, verdict.law_tail, "tail (nA)"),
                                                       (verdict.iout, verdict.law_iout, "Iout (nA)"))):
            axis = axes[row, column]
            axis.axvspan(-verdict.window * 1e3, verdict.window * 1e3, color="0.9", label="judged")
            axis.plot(millivolts, measured * 1e9, ".", markersize=3, label="measured")
            axis.plot(millivolts, np.where(np.isfinite(law), law, np.nan) * 1e9, "-", label="law")
            # the law runs away near its pole, so we frame the measured curve around the window
            shown = np.abs(millivolts) <= ZOOM * verdict.window * 1e3
            low, high = np.min(measured[shown]) * 1e9, np.max(measured[shown]) * 1e9
            margin = 0.15 * (high - low)
            axis.set_xlim(-ZOOM * verdict.window * 1e3, ZOOM * verdict.window * 1e3)
            axis.set_ylim(low - margin, high + margin)
            axis.set(xlabel="Vin (mV)", ylabel=label)
        axes[0, column].set_title(f"{sweep.corner} {sweep.temp_c:g} C, n = {sweep.n:.3f}", fontsize=9)
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Description": f"made from the sweeps of {COMMAND}"})
    plt.close(figure)
    return out


if __name__ == "__main__":
    sys.exit(main())
