"""Every ngspice deck that the tool runs: kit loading, run folders, the run pool, raw files."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import kit

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
POLARITY = {"nfet_01v8_lvt": 1, "pfet_01v8_lvt": -1, "nfet_01v8": 1, "nfet_03v3_nvt": 1}
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
ERROR_PATTERN = re.compile(r"^(error|.*\berror\b\s*:|.*could not find a valid modelname|.*singular matrix"
                           r"|.*timestep too small|.*no convergence|.*too many args|.*is not available"
                           r"|.*unknown (parameter|subckt|model)|.*syntax error)", re.I | re.M)


class RunError(RuntimeError):
    pass


_TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("nameplate_sizer", "templates"),
                                undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    """One of the package's deck templates, filled in."""
    return _TEMPLATES.get_template(template).render(**values)


def section(corner, kit_name="sky130A"):
    """The .param lines and included files of one section of the combined library, in order."""
    library = kit.library_file(kit_name)
    text = library.read_text()
    found = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\s+{re.escape(corner)}\s*$",
                      text, re.M | re.S)
    if not found:
        raise kit.KitError(f"no section '{corner}' in {library}")
    params, includes = [], []
    for line in found.group(1).splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            params.append(line)
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            path = (library.parent / name).resolve()
            if not path.is_file():
                raise kit.KitError(f"section '{corner}' names {path}, which is missing")
            includes.append(path)
        elif line and not line.startswith("*"):
            raise kit.KitError(f"section '{corner}' has a line this loader does not read: {line}")
    if not includes:
        raise kit.KitError(f"section '{corner}' includes no files")
    return params, includes


def kit_header(corner, temp, mismatch=False, kit_name="sky130A"):
    """Deck lines that load one corner the way signoff does: the section's own files, no .lib."""
    if corner not in CORNERS:
        raise kit.KitError(f"unknown corner '{corner}': expected one of {', '.join(CORNERS)}")
    params, includes = section(f"{corner}_mm" if mismatch else corner, kit_name)
    lines = [f"* kit: {kit.KITS.get(kit_name, kit_name)} section {corner}{'_mm' if mismatch else ''}"]
    lines += params
    lines += [f".include {path}" for path in includes]
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    """One ngspice run in its own folder. outputs are files the deck must write."""

    name: str
    deck: str
    folder: Path
    outputs: tuple = ()
    seed: int = 1
    about: str = ""
    log: Path = field(init=False)

    def __post_init__(self):
        self.folder = Path(self.folder)
        self.log = self.folder / "run.log"


def check_log(run):
    """Raise with the run's description and log path when ngspice reported an error."""
    if not run.log.is_file():
        raise RunError(f"{run.about or run.name}: no log at {run.log}")
    text = run.log.read_text(errors="replace")
    bad = ERROR_PATTERN.search(text)
    if bad:
        raise RunError(f"{run.about or run.name}: ngspice error '{bad.group(0).strip()[:120]}' (log {run.log})")
    for name in run.outputs:
        path = run.folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"{run.about or run.name}: output {name} missing (log {run.log})")


def execute(run, ngspice="ngspice"):
    run.folder.mkdir(parents=True, exist_ok=True)
    for name in run.outputs:
        (run.folder / name).unlink(missing_ok=True)
    (run.folder / ".spiceinit").write_text(SPICEINIT)
    # ngspice seeds its draws from this option; rndseed in .spiceinit does not reach them
    title, _, body = run.deck.partition("\n")
    (run.folder / "deck.spice").write_text(f"{title}\n.option seed={run.seed}\n{body}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(run.log, "w") as log:
        result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=run.folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise RunError(f"{run.about or run.name}: ngspice exit {result.returncode} (log {run.log})")
    check_log(run)
    return run


def run_all(runs, workers=None, progress=True, stream=sys.stdout, after=None):
    """Run every deck, one worker per core; stop at the first failure.

    after(run), when given, reads a finished run in the same worker.
    """
    workers = workers or os.cpu_count() or 1
    done = 0

    def work(run):
        execute(run)
        if after:
            after(run)
        return run

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, run): run for run in runs}
        for future in as_completed(futures):
            if future.exception():
                pool.shutdown(wait=True, cancel_futures=True)
                raise future.exception()
            done += 1
            if progress:
                print(f"  [{done}/{len(runs)}] {futures[future].about or futures[future].name}",
                      file=stream, flush=True)
    return runs


def read_raw(path):
    """Plots of an ngspice raw file (binary or ascii, real data) as a list of {name: array}."""
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode("latin-1")
            position = end + 1
            if line.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    end = data.index(b"\n", position)
                    fields = data[position:end].decode("latin-1").split()
                    position = end + 1
                    names.append(fields[1])
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                kind = line.split(":")[0]
                break
            if ":" in line:
                key, value = line.split(":", 1)
                header[key.strip()] = value.strip()
        if "complex" in header.get("Flags", ""):
            raise RunError(f"{path}: complex data is not read here")
        points = int(header["No. Points"])
        count = len(names)
        if kind == "Binary":
            size = 8 * points * count
            if len(data) - position < size:
                raise RunError(f"{path}: raw file is cut short")
            values = np.frombuffer(data[position:position + size], dtype="<f8")
            position += size
            table = values.reshape(points, count)
        else:
            numbers = []
            while len(numbers) < points * count:
                end = data.find(b"\n", position)
                end = len(data) if end < 0 else end
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if not fields:
                    continue
                numbers.append(float(fields[-1]))
            table = np.array(numbers).reshape(points, count)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
        plots.append({name: table[:, index].copy() for index, name in enumerate(names)})
    if not plots:
        raise RunError(f"{path}: no plot in the raw file")
    return plots



OP_QUANTITIES = ("id", "gm", "gds", "cgg", "cdg")


def operating_point(device, corner, temp, w, l, vgs, vds, vsb, folder, seed=1):
    """A fresh ngspice operating point of one device (magnitudes for a PMOS)."""
    kit.check_size(device, w, l)
    sign = POLARITY[device]
    base = f"@m.x1.msky130_fd_pr__{device}"
    deck = "\n".join([
        f"* operating point: {device} W={w} L={l}, {corner}, {temp} C",
        kit_header(corner, temp),
        f"X1 d g 0 b sky130_fd_pr__{device} W={w} L={l} nf=1",
        f"Vd d 0 {sign * vds}",
        f"Vg g 0 {sign * vgs}",
        f"Vb b 0 {-sign * vsb}",
        ".control",
        "save " + " ".join(f"{base}[{q}]" for q in OP_QUANTITIES),
        # a one-point sweep, because ngspice writes device quantities only from a sweep
        f"dc vg {sign * vgs} {sign * vgs} 0.01",
        "write op.raw",
        ".endc",
        ".end",
        "",
    ])
    run = execute(Run(name="op", deck=deck, folder=folder, outputs=("op.raw",), seed=seed,
                      about=f"{device} {corner} {temp} C op"))
    plot = read_raw(run.folder / "op.raw")[0]
    values = {}
    for q in OP_QUANTITIES:
        key = f"{base}[{q}]"
        array = plot.get(key, plot.get(f"i({key})"))
        if array is None:
            raise RunError(f"{run.about}: {q} missing (log {run.log})")
        values[q] = abs(float(array[0]))
    return values
