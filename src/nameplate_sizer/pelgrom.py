"""Pelgrom coefficients from our own mismatch runs, fitted against 1/sqrt(W L) and a + b/W + c/L."""

import json
import math
import numbers
from pathlib import Path

import numpy as np

from . import decks, kit

SAMPLES = 300
WEAK_PER_SQUARE = 0.5e-9     # A per W/L: deep weak inversion for every device here
VDS = 0.9
SERVO_GAIN = 1e10            # V/A on the gate servo
SERVO_START = 0.3            # V, where the servo starts
MIN_GEOMETRIES = 5
MIN_GEOMETRY_FIT = 6
MIN_SIZES = 3
FIT_CORNERS = ("tt", "ss", "ff")
FIT_TEMP = 27
# A_beta is reported as zero when A_beta (ID/gm) in strong inversion is under this share of A_VT
NEAR_ZERO_SHARE = 0.05

GEOMETRIES = {
    "nfet_01v8_lvt": ((0.5, 0.5), (1.0, 1.0), (2.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 4.0)),
    "pfet_01v8_lvt": ((0.5, 0.5), (1.0, 1.0), (2.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 4.0)),
    "nfet_01v8": ((0.5, 0.5), (1.0, 1.0), (2.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 4.0)),
    "nfet_03v3_nvt": ((0.5, 0.5), (1.0, 0.5), (2.0, 0.6), (4.0, 0.6), (8.0, 0.8), (16.0, 0.8)),
}
# Narrow-long and wide-short geometries for the geometry fit only. They run after the six above,
# so the six draw as they would alone and A_VT, fitted over those six, does not move.
SEPARATING = {
    "nfet_01v8_lvt": ((0.5, 4.0), (8.0, 0.5)),
    "pfet_01v8_lvt": ((0.5, 4.0), (8.0, 0.5)),
    "nfet_01v8": ((0.5, 4.0), (8.0, 0.5)),
    "nfet_03v3_nvt": ((0.5, 0.9), (16.0, 0.5)),
}
# gate-source magnitude of the strong-inversion point, some 0.4 V or more above threshold
STRONG_VGS = {"nfet_01v8_lvt": 0.9, "pfet_01v8_lvt": 1.0, "nfet_01v8": 1.0, "nfet_03v3_nvt": 0.6}


class FitError(ValueError):
    pass


def fit_avt(inverse_root_area, sigma):
    """Slope through the origin of sigma against 1/sqrt(W L), each point weighted by 1/sigma^2.

    The spread of a sigma estimate grows with sigma itself, so the weights give every geometry
    the same say. Returns the slope, its standard error and the rms relative residual.
    """
    x = np.asarray(inverse_root_area, dtype=float)
    y = np.asarray(sigma, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("the fit needs one sigma for each geometry")
    if x.size < MIN_GEOMETRIES:
        raise FitError(f"the fit needs at least {MIN_GEOMETRIES} geometries, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(x <= 0) or np.any(y <= 0):
        raise FitError("the fit got a geometry or sigma that is not a positive number")
    if np.unique(np.round(x, 9)).size < 2:
        raise FitError("the fit needs at least two different areas")
    ratio = x / y
    slope = float(np.sum(ratio) / np.sum(ratio * ratio))
    relative = (y - slope * x) / y
    error = float(math.sqrt(np.sum(relative ** 2) / (x.size - 1) / np.sum(ratio * ratio)))
    return slope, error, float(math.sqrt(np.mean(relative ** 2)))


def fit_geometry(widths, lengths, sigma):
    """Fit sigma(VT) sqrt(W L) = a + b / W + c / L (W, L in um) by weighted least squares.

    As in fit_avt, every geometry is weighted by 1/sigma^2, so the relative residuals are what is
    minimized. Returns a, b, c, their standard errors and the rms relative residual.
    """
    w = np.asarray(widths, dtype=float)
    l = np.asarray(lengths, dtype=float)
    y = np.asarray(sigma, dtype=float)
    if not (w.shape == l.shape == y.shape) or w.ndim != 1:
        raise FitError("the geometry fit needs one width, length and sigma for each geometry")
    if w.size < MIN_GEOMETRY_FIT:
        raise FitError(f"the geometry fit needs at least {MIN_GEOMETRY_FIT} geometries, got {w.size}")
    values = np.concatenate([w, l, y])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError("the geometry fit got a width, length or sigma that is not a positive number")
    for name, sizes in (("widths", w), ("lengths", l)):
        if np.unique(np.round(sizes, 9)).size < MIN_SIZES:
            raise FitError(f"the geometry fit needs at least {MIN_SIZES} different {name}")

    scaled = y * np.sqrt(w * l)
    design = np.column_stack([np.ones_like(w), 1 / w, 1 / l]) / scaled[:, None]
    if np.linalg.matrix_rank(design) < 3:
        raise FitError("the geometries do not separate W from L (1/W and 1/L move together)")
    coefficients = np.linalg.lstsq(design, np.ones_like(w), rcond=None)[0]
    relative = 1 - design @ coefficients

    spread = np.sum(relative ** 2) / (w.size - 3)
    errors = np.sqrt(np.diag(spread * np.linalg.inv(design.T @ design)))
    return ([float(c) for c in coefficients], [float(e) for e in errors],
            float(math.sqrt(np.mean(relative ** 2))))


def geometry_entry(widths, lengths, sigma):
    coefficients, errors, residual = fit_geometry(widths, lengths, sigma)
    keys = ("a_mv_um", "b_mv_um2", "c_mv_um2")

    # adding 0.0 turns a rounded -0.0 into 0.0
    entry = {key: round(value, 4) + 0.0 for key, value in zip(keys, coefficients)}
    entry["errors"] = {key: round(value, 4) + 0.0 for key, value in zip(keys, errors)}
    entry["residual"] = round(residual, 4)
    return entry


def sigma_vt_mv(report, w, l, fingers=1):
    """sigma(VT) in mV of one device of `fingers` fingers, each W by L (um), from the geometry fit.

    w, l and fingers may also be arrays of one shape, one entry for each candidate of a batch."""
    if any(np.ndim(value) for value in (w, l, fingers)):
        return _sigma_vt_mv_array(report, np.asarray(w, dtype=float), np.asarray(l, dtype=float),
                                  np.asarray(fingers))
    device = report.get("device")
    if device is None:
        raise FitError("the mismatch report names no device")
    fit = report.get("geometry_fit")
    if not isinstance(fit, dict):
        raise FitError(f"{device}: the mismatch report has no geometry_fit (rebuild with `make pelgrom`)")
    terms = [fit.get(key) for key in ("a_mv_um", "b_mv_um2", "c_mv_um2")]
    if not all(isinstance(t, (int, float)) and not isinstance(t, bool) and math.isfinite(t) for t in terms):
        raise FitError(f"{device}: geometry_fit needs a_mv_um, b_mv_um2 and c_mv_um2 as numbers")
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise FitError(f"{device}: fingers = {fingers!r} is not a whole number of at least 1")
    kit.check_size(device, w, l)

    a, b, c = terms
    scaled = a + b / w + c / l
    if scaled <= 0:
        raise FitError(f"{device}: the geometry fit gives no positive sigma at W = {w} um, L = {l} um")
    return scaled / math.sqrt(w * l * fingers)


def _sigma_vt_mv_array(report, w, l, fingers):
    # the first entry checks the report as the scalar form does, the rest are checked as arrays
    w, l, fingers = np.broadcast_arrays(w, l, fingers)
    sigma_vt_mv(report, float(w.flat[0]), float(l.flat[0]), 1)
    device = report["device"]
    if not np.all(np.isfinite(fingers)) or np.any(fingers < 1) or np.any(np.mod(fingers, 1) != 0):
        raise FitError(f"{device}: fingers must be whole numbers of at least 1")
    kit.check_sizes(device, w, l)
    a, b, c = (report["geometry_fit"][key] for key in ("a_mv_um", "b_mv_um2", "c_mv_um2"))
    scaled = a + b / w + c / l
    if np.any(scaled <= 0):
        raise FitError(f"{device}: the geometry fit gives no positive sigma at some W and L of the batch")
    return scaled / np.sqrt(w * l * fingers)


def all_geometries(device):
    return GEOMETRIES[device] + SEPARATING[device]


def instances(device, samples=SAMPLES):
    rows = []
    for gi, (w, l) in enumerate(all_geometries(device)):
        kit.check_size(device, w, l)
        for k in range(samples):
            rows.append({"name": f"g{gi}s{k}", "w": w, "l": l, "scale": f"{w / l:.6g}", "geometry": gi})
    return rows


def make_run(device, corner, temp, folder, seed, samples=SAMPLES, rows=None):
    deck = decks.render(
        "mismatch.spice.j2",
        device=device, corner=corner, temp=temp, polarity=decks.POLARITY[device],
        header=decks.kit_header(corner, temp, mismatch=True),
        instances=rows if rows is not None else instances(device, samples),
        i_weak=WEAK_PER_SQUARE, vgs_strong=STRONG_VGS[device], vds=VDS,
        servo_gain=SERVO_GAIN, vgs_start=SERVO_START,
    )
    return decks.Run(name=f"mm_{device}_{corner}_{temp}", deck=deck, folder=folder,
                     outputs=("weak.raw", "strong.raw"), seed=seed,
                     about=f"mismatch {device} {corner} {temp} C")


def read_samples(run, device, rows):
    """Gate voltage of each instance at the weak-inversion current, and its current and gm/ID at
    the common strong-inversion VGS (magnitudes)."""
    values = {}
    for level in ("weak", "strong"):
        plot = decks.read_raw(run.folder / f"{level}.raw")[0]
        gate, current, ratio = [], [], []
        for row in rows:
            base = f"@m.x{row['name']}.msky130_fd_pr__{device}"
            node = plot.get(f"v(g{row['name']})")
            gm = plot.get(f"{base}[gm]")
            drain = plot.get(f"{base}[id]", plot.get(f"i({base}[id])"))
            if node is None or gm is None or drain is None:
                raise decks.RunError(f"{run.about}: instance {row['name']} missing from {level}.raw "
                                     f"(log {run.log})")
            gate.append(abs(float(node[0])))
            current.append(abs(float(drain[0])))
            ratio.append(float(gm[0]) / abs(float(drain[0])))
        values[level] = {"vgs": np.array(gate), "id": np.array(current), "gm_id": np.array(ratio)}
    return values


def analyse(device, corner, temp, rows, values):
    """sigma(VT) and sigma(beta)/beta for each geometry, the Pelgrom fits and the geometry fit.

    sigma(VT) is the spread of the gate voltage at the weak-inversion current. At the strong-
    inversion VGS the log of each current is regressed on that instance's weak-inversion shift.
    The slope holds every effect of the threshold (including its pull on the mobility), and the
    spread left over is the beta mismatch that does not follow the threshold.
    """
    weak, strong = values["weak"], values["strong"]
    geometries = []
    for gi, (w, l) in enumerate(all_geometries(device)):
        pick = np.array([row["geometry"] == gi for row in rows])
        shift = weak["vgs"][pick] - weak["vgs"][pick].mean()
        log_current = np.log(strong["id"][pick])
        log_current -= log_current.mean()
        slope = float(np.sum(log_current * shift) / np.sum(shift * shift))
        rest = log_current - slope * shift
        geometries.append({
            "w_um": w, "l_um": l, "samples": int(pick.sum()),
            "sigma_vt_mv": float(np.std(shift, ddof=1) * 1e3),
            "sigma_beta_pct": float(np.std(rest, ddof=2) * 100),
            "current_slope_per_v": round(slope, 3),
            "gm_id_strong_per_v": round(float(strong["gm_id"][pick].mean()), 3),
            "kit_sigma_vt_mv": kit.kit_sigma_vt_mv(device, w, l),
            "in_a_vt_fit": gi < len(GEOMETRIES[device]),
        })

    pelgrom_set = [g for g in geometries if g["in_a_vt_fit"]]
    x = [1 / math.sqrt(g["w_um"] * g["l_um"]) for g in pelgrom_set]
    a_vt, a_vt_error, residual = fit_avt(x, [g["sigma_vt_mv"] for g in pelgrom_set])
    kit_avt, _, _ = fit_avt(x, [g["kit_sigma_vt_mv"] for g in pelgrom_set])
    beta = [g["sigma_beta_pct"] for g in pelgrom_set]
    a_beta = fit_avt(x, beta)[0] if min(beta) > 0 else 0.0
    pelgrom_rows = np.array([row["geometry"] < len(GEOMETRIES[device]) for row in rows])
    # the threshold shift that this beta mismatch is worth in strong inversion
    over = float(np.mean(1 / strong["gm_id"][pelgrom_rows]))
    beta_as_vt = a_beta / 100 * over * 1e3
    near_zero = beta_as_vt < NEAR_ZERO_SHARE * a_vt
    name, parameter = kit.mismatch_parameter(device)

    widths = [g["w_um"] for g in geometries]
    lengths = [g["l_um"] for g in geometries]
    geometry_fit = geometry_entry(widths, lengths, [g["sigma_vt_mv"] for g in geometries])
    geometry_fit["kit"] = geometry_entry(widths, lengths, [g["kit_sigma_vt_mv"] for g in geometries])
    return {
        "device": device, "corner": corner, "temp": temp,
        "a_vt_mv_um": round(a_vt, 4),
        "a_vt_error_mv_um": round(a_vt_error, 4),
        "a_beta_pct_um": 0.0 if near_zero else round(a_beta, 4),
        "a_beta_fitted_pct_um": round(a_beta, 5),
        "a_beta_near_zero": bool(near_zero),
        "a_beta_as_vt_mv_um": round(beta_as_vt, 4),
        "residual": round(residual, 4),
        "geometries": geometries,
        "kit_a_vt_mv_um": round(kit_avt, 4),
        "kit_parameter": f"sw_mm_vth0_sky130_fd_pr__{name}",
        "kit_parameter_mv_um": round(parameter, 4),
        "geometry_fit": geometry_fit,
        "note": ("the kit's mismatch moves the threshold only; the beta mismatch left after the "
                 f"threshold's own effect is worth under {NEAR_ZERO_SHARE:.0%} of A_VT, so A_beta "
                 "is reported as zero") if near_zero else "",
    }


def build(root, work, devices=tuple(GEOMETRIES), corners=FIT_CORNERS, temp=FIT_TEMP, workers=None):
    root, work = Path(root), Path(work)
    plan = []
    for seed, (device, corner) in enumerate((d, c) for d in devices for c in corners):
        rows = instances(device)
        plan.append((device, corner, rows,
                     make_run(device, corner, temp, work / f"{device}_{corner}", 1000 + seed, rows=rows)))
    print(f"pelgrom: {len(plan)} ngspice runs, {SAMPLES} samples of each geometry")
    decks.run_all([p[3] for p in plan], workers=workers)
    results = {}
    for device, corner, rows, run in plan:
        results.setdefault(device, {})[corner] = analyse(device, corner, temp, rows,
                                                         read_samples(run, device, rows))
        for raw in run.folder.glob("*.raw"):
            raw.unlink()
    root.mkdir(parents=True, exist_ok=True)
    paths = []
    for device, by_corner in results.items():
        report = dict(by_corner["tt"] if "tt" in by_corner else next(iter(by_corner.values())))
        report["corners"] = {corner: {"a_vt_mv_um": r["a_vt_mv_um"], "a_beta_pct_um": r["a_beta_pct_um"],
                                      "residual": r["residual"]} for corner, r in by_corner.items()}
        path = root / f"{device}.json"
        path.write_text(json.dumps(report, indent=1) + "\n")
        paths.append(path)
        print(f"  {device}: A_VT {report['a_vt_mv_um']:.3f} mV um (kit {report['kit_a_vt_mv_um']:.3f}), "
              f"A_beta {report['a_beta_pct_um']} % um")
        fit, kit_fit = report["geometry_fit"], report["geometry_fit"]["kit"]
        print(f"    sigma sqrt(WL) = a + b/W + c/L: a {fit['a_mv_um']:.3f}, b {fit['b_mv_um2']:.3f}, "
              f"c {fit['c_mv_um2']:.3f} (kit {kit_fit['a_mv_um']:.3f}, {kit_fit['b_mv_um2']:.3f}, "
              f"{kit_fit['c_mv_um2']:.3f})")
    return paths


def load(device, root="build/pelgrom"):
    path = Path(root) / f"{device}.json"
    if not path.is_file():
        raise FitError(f"no mismatch fit at {path} (run `make pelgrom`)")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not readable ({error})") from error
    for key in ("a_vt_mv_um", "a_beta_pct_um", "geometries", "residual"):
        if key not in report:
            raise FitError(f"{path}: missing {key}")
    return report
