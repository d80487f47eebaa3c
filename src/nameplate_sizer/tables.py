"""gm/ID tables: one ngspice run per device, corner and temperature, saved as npz."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, kit

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd")
# Finger widths of the sweep. The LVT models are far from linear in W (a device of 3.7 um
# carries 6 to 10 % more or less per um than one of 5 um), so lookups interpolate between these.
WIDTHS = (0.42, 1.0, 2.0, 4.0, 8.0)
VSB_VALUES = (0.0, 0.3, 0.6)
NOISE_LOW_HZ = 1.0
NOISE_HIGH_HZ = 1e8


@dataclass(frozen=True)
class Sweep:
    vgs: tuple      # start, stop, step of the gate-source magnitude
    vds: tuple
    noise_vds: float = 0.6
    noise_step: float = 0.1
    # the kit's noise model gives negative thermal noise (nan) for a native device deep in triode
    noise_stop: float = None


# The 1.8 V sweeps start below zero because a weak-inversion pair can need a negative VGS: the
# LVT PMOS carries 3.3 nA/um at VGS = 0 at fs and 85 C, more than a 160 um pair at 0.2 uA a side.
SWEEPS = {
    "nfet_01v8_lvt": Sweep((-0.2, 1.8, 0.02), (0.1, 1.8, 0.1)),
    "pfet_01v8_lvt": Sweep((-0.2, 1.8, 0.02), (0.1, 1.8, 0.1)),
    "nfet_01v8": Sweep((-0.2, 1.8, 0.02), (0.1, 1.8, 0.1)),
    "nfet_03v3_nvt": Sweep((-0.4, 3.3, 0.025), (0.1, 3.3, 0.2), noise_stop=1.8),
}
DEVICES = tuple(SWEEPS)


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def lengths(device):
    """Grid lengths: the bottom of every L bin and the geometric middle of each, inside the bins."""
    bins = sorted({(round(b[0], 4), round(b[1], 4)) for b in kit.model_bins(device)})
    points = set()
    for lmin, lmax in bins:
        points.add(round(lmin, 3))
        points.add(round(math.sqrt(lmin * lmax), 2))
    # The top point stays clear of the longest bin's end: nfet_01v8 at W = 0.42 um, L = 20.19 um
    # gives 4.8e5 A at ss and 85 C.
    top = bins[-1][1]
    points.add(math.floor(0.8 * top) if top > 2 else math.floor((top - 0.005) * 100) / 100)
    usable = []
    for length in sorted(points):
        try:
            for width in WIDTHS:
                kit.check_size(device, width, length)
        except kit.KitError:
            continue
        usable.append(length)
    return tuple(usable)


def instances(device):
    rows = []
    for wi, width in enumerate(WIDTHS):
        for li, length in enumerate(lengths(device)):
            rows.append({"name": f"w{wi}l{li}", "w": width, "l": length, "wi": wi, "li": li})
    return rows


def table_path(root, device, corner, temp):
    return Path(root) / device / f"{corner}_{temp}.npz"


def make_run(device, corner, temp, folder, seed=1):
    sweep = SWEEPS[device]
    sign = decks.POLARITY[device]
    noise_vgs = grid(sweep.vgs[0], sweep.noise_stop or sweep.vgs[1], sweep.noise_step)
    deck = decks.render(
        "table_sweep.spice.j2", device=device, corner=corner, temp=temp,
        header=decks.kit_header(corner, temp),
        instances=instances(device), quantities=QUANTITIES,
        vsb_values=[-sign * v for v in VSB_VALUES],
        vgs_start=sign * sweep.vgs[0], vgs_stop=sign * sweep.vgs[1], vgs_step=sign * sweep.vgs[2],
        vds_start=sign * sweep.vds[0], vds_stop=sign * sweep.vds[1], vds_step=sign * sweep.vds[2],
        noise_vds=sign * sweep.noise_vds,
        noise_vgs=[f"{sign * v:g}" for v in noise_vgs],
        noise_low_hz=NOISE_LOW_HZ, noise_high_hz=NOISE_HIGH_HZ,
    )
    outputs = tuple(f"sweep{i}.raw" for i in range(len(VSB_VALUES))) + ("noise.raw",)
    return decks.Run(name=f"{device}_{corner}_{temp}", deck=deck, folder=folder, outputs=outputs,
                     seed=seed, about=f"{device} {corner} {temp} C")


def collect(run, device, corner, temp):
    """Read one run's raw files into the table arrays."""
    sweep = SWEEPS[device]
    sign = decks.POLARITY[device]
    vgs, vds = grid(*sweep.vgs), grid(*sweep.vds)
    rows = instances(device)
    widths, lens = WIDTHS, lengths(device)
    shape = (len(widths), len(lens), len(VSB_VALUES), len(vds), len(vgs))
    data = {q: np.full(shape, np.nan) for q in QUANTITIES}
    for vi in range(len(VSB_VALUES)):
        plot = decks.read_raw(run.folder / f"sweep{vi}.raw")[0]
        gate = plot.get("v(g)")
        drain = plot.get("v(d)")
        if gate is None or drain is None or gate.size != vgs.size * vds.size:
            raise decks.RunError(f"{run.about}: sweep {vi} has {0 if gate is None else gate.size} points, "
                                 f"expected {vgs.size * vds.size} (log {run.log})")
        # ngspice steps the first source fastest
        if not np.allclose(sign * gate[: vgs.size], vgs, atol=1e-6) or \
                not np.allclose(sign * drain[:: vgs.size], vds, atol=1e-6):
            raise decks.RunError(f"{run.about}: sweep {vi} is not in the expected order (log {run.log})")
        for row in rows:
            for q in QUANTITIES:
                key = f"@m.x{row['name']}.msky130_fd_pr__{device}[{q}]"
                if key not in plot and f"i({key})" in plot:
                    key = f"i({key})"
                if key not in plot:
                    raise decks.RunError(f"{run.about}: quantity {q} of W={row['w']} L={row['l']} "
                                         f"missing from sweep {vi} (log {run.log})")
                data[q][row["wi"], row["li"], vi] = plot[key].reshape(vds.size, vgs.size)

    noise_vgs = grid(sweep.vgs[0], sweep.noise_stop or sweep.vgs[1], sweep.noise_step)
    plots = decks.read_raw(run.folder / "noise.raw")
    if len(plots) != noise_vgs.size * len(rows):
        raise decks.RunError(f"{run.about}: {len(plots)} noise analyses, expected "
                             f"{noise_vgs.size * len(rows)} (log {run.log})")
    thermal = np.full((len(widths), len(lens), noise_vgs.size), np.nan)
    flicker = np.full_like(thermal, np.nan)
    position = 0
    for gi in range(noise_vgs.size):
        for row in rows:
            density = plots[position]["onoise_spectrum"] ** 2
            position += 1
            # The high frequency sees thermal noise only; the 1 Hz excess over it is flicker.
            thermal[row["wi"], row["li"], gi] = density[1]
            flicker[row["wi"], row["li"], gi] = max(density[0] - density[1], 0.0)

    arrays = {
        "device": np.array(device), "corner": np.array(corner), "temp": np.array(float(temp)),
        "widths": np.array(widths), "lengths": np.array(lens), "vsb": np.array(VSB_VALUES),
        "vds": vds, "vgs": vgs, "noise_vgs": noise_vgs, "noise_vds": np.array(sweep.noise_vds),
        "noise_high_hz": np.array(NOISE_HIGH_HZ),
        "id": np.abs(data["id"]), "gm": data["gm"], "gds": data["gds"], "gmb": data["gmbs"],
        # BSIM gives cgs and cgd as derivatives of the gate charge, negative; we keep magnitudes.
        "cgg": data["cgg"], "cgs": -data["cgs"], "cgd": -data["cgd"],
        # cdg and cdd stay as ngspice gives them (cdg negative)
        "cdg": data["cdg"], "cdd": data["cdd"],
        "thermal": thermal, "flicker_1hz": flicker,
    }
    for name in ("id", "gm", "gds", "cgg"):
        if not np.all(np.isfinite(arrays[name])):
            raise decks.RunError(f"{run.about}: {name} has missing points (log {run.log})")
    return arrays


def build(root, work, devices=DEVICES, corners=decks.CORNERS, temps=decks.TEMPS, workers=None):
    """Run every table deck and write the npz files; returns their paths."""
    root, work = Path(root), Path(work)
    runs = []
    for seed, (device, corner, temp) in enumerate(
            (d, c, t) for d in devices for c in corners for t in temps):
        runs.append((device, corner, temp, make_run(device, corner, temp,
                                                    work / f"{device}_{corner}_{temp}", seed + 1)))
    print(f"tables: {len(runs)} ngspice runs")
    plan = {id(run): (device, corner, temp) for device, corner, temp, run in runs}

    def save(run):
        device, corner, temp = plan[id(run)]
        path = table_path(root, device, corner, temp)
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays = collect(run, device, corner, temp)
        for key in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd"):
            arrays[key] = arrays[key].astype(np.float32)
        np.savez_compressed(path, **arrays)
        # the raw files are read; the deck and log stay for a look
        for raw in run.folder.glob("*.raw"):
            raw.unlink()

    decks.run_all([r[3] for r in runs], workers=workers, after=save)
    return [table_path(root, d, c, t) for d, c, t, _ in runs]


def write_synthetic(root, device, corner, temp, scale=1.0, threshold=0.4):
    """A small table from the EKV law, for the unit tests: same keys and layout as a real one.

    ID = scale * I0 * W/L * ln(1 + exp((VGS - VT - 0.2 VSB) / (2 n UT)))^2 * (1 + 0.1 VDS),
    so gm/ID peaks at 1 / (n UT) and every figure can be checked by hand.
    """
    n, ut, i0 = 1.3, 0.025852, 0.5e-6
    widths = np.array(WIDTHS)
    lens = np.array([0.5, 1.0, 2.0, 4.0])
    vsb = np.array(VSB_VALUES)
    vds = grid(0.1, 1.8, 0.1)
    vgs = grid(0.0, 1.8, 0.02)
    w, l, sb, ds, gs = np.meshgrid(widths, lens, vsb, vds, vgs, indexing="ij")
    x = (gs - threshold - 0.2 * sb) / (2 * n * ut)
    soft = np.logaddexp(0.0, x)
    current = scale * i0 * w / l * soft ** 2 * (1 + 0.1 * ds)
    gm = scale * i0 * w / l * 2 * soft / (1 + np.exp(-x)) / (2 * n * ut) * (1 + 0.1 * ds)
    gds = scale * i0 * w / l * soft ** 2 * 0.1
    cgg = 4.3e-15 * w * l * np.ones_like(gs)
    noise_vgs = grid(0.0, 1.8, 0.1)
    nw, nl, ng = np.meshgrid(widths, lens, noise_vgs, indexing="ij")
    noise_current = scale * i0 * nw / nl * np.logaddexp(0.0, (ng - threshold) / (2 * n * ut)) ** 2
    arrays = {
        "device": np.array(device), "corner": np.array(corner), "temp": np.array(float(temp)),
        "widths": widths, "lengths": lens, "vsb": vsb, "vds": vds, "vgs": vgs,
        "noise_vgs": noise_vgs, "noise_vds": np.array(0.6), "noise_high_hz": np.array(NOISE_HIGH_HZ),
        "id": current, "gm": gm, "gds": gds, "gmb": 0.2 * gm, "cgg": cgg,
        "cgs": 0.7 * cgg, "cgd": 0.1 * cgg, "cdg": -0.25 * cgg, "cdd": 0.02 * cgg,
        "thermal": 2 * 1.602e-19 * noise_current, "flicker_1hz": 1e-22 * noise_current / nw,
    }
    path = table_path(root, device, corner, temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)
    return path
