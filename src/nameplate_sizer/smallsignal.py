"""Loop transfer, crossover and phase margin from a list of stages."""

import numpy as np

from .bias import PredictionError

CROSSOVER_STEPS = 48   # bisections over ten decades of omega: 1e-14 of the crossover in the end


def transfer(stages, omega):
    """Product of the stage factors at j omega: ('integrator', gm, g, c), ('pole', p), ('doublet', p),
    ('rhp', z) and ('paths', p, z_direct, z_copy, z_sink).

    A doublet is the feed path's pole at p with the zero at 2 p that the direct path adds; paths is
    the same average of the two paths with each one's right-half-plane zeros.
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
        elif stage[0] == "rhp":
            value *= 1 - s / stage[1]
        elif stage[0] == "paths":
            # the direct path through one zero and the feed path through its pole and two zeros, averaged
            _, pole, direct, copy, sink = stage
            value *= 0.5 * ((1 - s / direct) + (1 - s / copy) * (1 - s / sink) / (1 + s / pole))
        else:
            raise PredictionError(f"unknown loop stage {stage[0]!r}")
    return value


def crossover(stages):
    """Unity-gain angular frequency of a falling magnitude, by bisection in log omega.

    Stage values may be arrays of candidates: the result is then an array with NaN where the
    magnitude is below unity from the start, and for numbers None there."""
    shape = np.broadcast(*(np.asarray(value) for stage in stages for value in stage[1:])).shape \
        if stages else ()
    low, high = np.full(shape, 1e2), np.full(shape, 1e12)
    below = np.abs(transfer(stages, low)) < 1
    for _ in range(CROSSOVER_STEPS):
        middle = np.sqrt(low * high)
        above = np.abs(transfer(stages, middle)) > 1
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    omega = np.where(below, np.nan, np.sqrt(low * high))
    if omega.ndim == 0:
        return None if bool(below) else float(omega)
    return omega


def phase_margin(stages):
    """Crossover (rad/s) and phase margin (deg) of a loop given as stages; (None, None) if below
    unity, or NaN entries for a batch."""
    omega = crossover(stages)
    if omega is None:
        return None, None
    margin = 180.0 + np.degrees(np.angle(transfer(stages, np.where(np.isnan(omega), 1.0, omega))))
    if np.ndim(omega) == 0:
        return omega, float(margin)
    return omega, np.where(np.isnan(omega), np.nan, margin)
