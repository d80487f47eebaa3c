"""Each bench of adaptive_ota on the behavioural stand-in, against figures worked by hand from
the stand-in's parameters."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import standin  # noqa: E402
from standin import CLOAD, DEFAULTS, VCM, VDD  # noqa: E402

TOLERANCE = 0.02


def impedance(omega, ro, capacitance):
    return ro / (1 + 1j * omega * ro * capacitance)


def crossing(loop):
    """Unity-gain frequency in Hz and phase margin in degrees of a loop gain T(omega)."""
    frequency = brentq(lambda f: abs(loop(2 * math.pi * f)) - 1, 1.0, 1e10)
    return frequency, 180 + math.degrees(np.angle(loop(2 * math.pi * frequency)))


def differential(params, capacitance):
    """vod / vid of the stand-in with this capacitance on each output."""
    p = dict(DEFAULTS, **params)
    return lambda w: (2 * p["si_gm"] * impedance(w, p["si_ro"], capacitance)
                      / (1 + 1j * w / (2 * math.pi * p["si_fp2"])))


def common_mode(params, capacitance):
    p = dict(DEFAULTS, **params)
    return lambda w: (p["si_gcm_up"] * impedance(w, p["si_ro"], capacitance)
                      / (1 + 1j * w / (2 * math.pi * p["si_fcm"])))


def close(measured, hand):
    return measured is not None and abs(measured / hand - 1) <= TOLERANCE


# dc: offset and supply current

@pytest.mark.parametrize("vos", [2e-3, -3e-3])
def test_dc_reads_the_offset_and_the_supply_current(tmp_path, vos):
    run = standin.run("dc", tmp_path, si_vos=vos, si_iq=1.7e-6)
    assert not run.errors()
    assert close(run.figure("vos_mv"), vos * 1e3)
    assert close(run.figure("idd_ua"), 1.7)


# ac: gain and unity-gain frequency; the sense pins' capacitance sits on the outputs

def test_ac_reads_the_differential_gain_and_ugf(tmp_path):
    params = {"si_gm": 8e-6, "si_ro": 40e6}
    run = standin.run("ac", tmp_path, **params)
    assert not run.errors()
    ugf, _ = crossing(differential(params, CLOAD + DEFAULTS["si_csense"]))
    assert close(run.figure("gain_db"), 20 * math.log10(2 * 8e-6 * 40e6))
    assert close(run.figure("ugf_mhz"), ugf / 1e6)


def test_ac_prints_no_ugf_when_the_gain_never_reaches_one(tmp_path):
    run = standin.run("ac", tmp_path, si_gm=5e-9)
    assert run.figure("gain_db") == pytest.approx(20 * math.log10(2 * 5e-9 * 50e6), abs=0.05)
    assert run.figure("ugf_mhz") is None


# loop: both phase margins; unity feedback puts the input and sense pins on each output

def test_loop_reads_both_phase_margins(tmp_path):
    params = {"si_fp2": 4e6, "si_fcm": 250e3, "si_gcm_up": 3e-6, "si_gcm_down": 3e-6}
    run = standin.run("loop", tmp_path, **params)
    assert not run.errors()
    loaded = CLOAD + DEFAULTS["si_cin"] + DEFAULTS["si_csense"]
    _, margin = crossing(differential(params, loaded))
    _, cm_margin = crossing(common_mode(params, loaded))
    assert close(run.figure("pm_deg"), margin)
    assert close(run.figure("cm_pm_deg"), cm_margin)


def test_loop_prints_no_margin_for_a_loop_without_a_crossing(tmp_path):
    run = standin.run("loop", tmp_path, si_gm=5e-9, si_gcm_up=5e-9, si_gcm_down=5e-9)
    assert run.figure("pm_deg") is None
    assert run.figure("cm_pm_deg") is None


# slew: 2 Ilim over the capacitance of each output, the pin capacitances included

SLEW = {"si_gm": 200e-6, "si_fp2": 500e6, "si_ro": 500e6, "si_cin": 0.05e-12, "si_fcm": 50e6}
SLEW_LOAD = CLOAD + 0.05e-12 + DEFAULTS["si_csense"]


@pytest.mark.parametrize("rise, fall", [(2.5e-6, 2.0e-6), (2.0e-6, 2.5e-6)])
def test_slew_reads_each_edge_with_its_own_limit(tmp_path, rise, fall):
    run = standin.run("slew", tmp_path, si_ilim_rise=rise, si_ilim_fall=fall, **SLEW)
    assert not run.errors()
    sr_rise, sr_fall = run.figure("sr_rise"), run.figure("sr_fall")
    assert close(sr_rise, 2 * rise / SLEW_LOAD / 1e6)
    assert close(sr_fall, 2 * fall / SLEW_LOAD / 1e6)
    assert (sr_rise > sr_fall) == (rise > fall)


HELD_ERROR = {"si_err_edge": 0.05, "si_err_held": 5e-9, "si_ilim_rise": 2.5e-6, "si_ilim_fall": 2.5e-6}


def test_slew_is_void_when_a_slow_common_mode_loop_lets_the_held_level_drift(tmp_path):
    run = standin.run("slew", tmp_path, **dict(SLEW, si_gcm_up=0.02e-6, si_gcm_down=0.02e-6, **HELD_ERROR))
    assert run.figure("cm_held_mv") > 20
    assert run.figure("sr_rise") is None and run.figure("sr_fall") is None
    assert "slew run void: the output common mode" in run.log


def test_slew_is_valid_with_the_same_edge_glitch_and_a_fast_common_mode_loop(tmp_path):
    run = standin.run("slew", tmp_path, **dict(SLEW, si_gcm_up=2e-6, si_gcm_down=2e-6, **HELD_ERROR))
    assert run.figure("cm_held_mv") < 20
    assert close(run.figure("sr_rise"), 2 * 2.5e-6 / SLEW_LOAD / 1e6)
    assert close(run.figure("sr_fall"), 2 * 2.5e-6 / SLEW_LOAD / 1e6)


def held_common_mode(cm_high_mv, cm_low_mv):
    """Stand-in settings that hold the common mode this far from vcm over the high and the low
    level: a part that follows the held output for the high level, a step from 150 us for the low."""
    conductance = 2e-6 + 1 / SLEW["si_ro"]
    vod_high = 0.6 * (1 - 1 / (1 + 2 * SLEW["si_gm"] * SLEW["si_ro"]))
    step = cm_low_mv * 1e-3 * conductance
    held = cm_high_mv * 1e-3 * conductance / vod_high
    return dict(SLEW, si_gcm_up=2e-6, si_gcm_down=2e-6, si_err_held=held, si_err_step=step,
                si_cm_from=150e-6, si_cm_to=1.0)


@pytest.mark.parametrize("high, low, void", [(21, 10, True), (10, 21, True), (19, 10, False), (10, 19, False)])
def test_slew_common_mode_bound_at_20_mv_on_either_level(tmp_path, high, low, void):
    run = standin.run("slew", tmp_path, **held_common_mode(high, low))
    assert run.figure("cm_held_mv") == pytest.approx(max(high, low), rel=0.02)
    assert (run.figure("sr_rise") is None) == void


@pytest.mark.parametrize("window, step, void", [((50e-6, 101e-6), 0.11, True), ((150e-6, 1.0), 0.11, True),
                                                ((50e-6, 101e-6), 0.09, False), ((150e-6, 1.0), 0.09, False)])
def test_slew_supply_current_bound_at_10_percent_on_either_level(tmp_path, window, step, void):
    run = standin.run("slew", tmp_path, si_idd_step=step, si_idd_from=window[0], si_idd_to=window[1], **SLEW)
    assert run.figure("idd_held_pct") == pytest.approx(100 * step, rel=0.02)
    assert (run.figure("sr_rise") is None) == void


@pytest.mark.parametrize("window, moved_mv, void", [((91e-6, 101e-6), 5.25, True), ((191e-6, 201e-6), 5.25, True),
                                                    ((91e-6, 101e-6), 4.75, False), ((191e-6, 201e-6), 4.75, False)])
def test_slew_settling_bound_at_5_mv_on_either_level(tmp_path, window, moved_mv, void):
    gain = 2 * SLEW["si_gm"] * SLEW["si_ro"]
    rate = moved_mv * 1e-3 / (window[1] - window[0]) * (1 + gain) / gain
    run = standin.run("slew", tmp_path, si_drift=rate, si_drift_from=window[0], si_drift_to=window[1], **SLEW)
    assert run.figure("vod_held_mv") == pytest.approx(moved_mv, rel=0.02)
    assert (run.figure("sr_rise") is None) == void


# startup: the common mode returns to vcm with the time constant of its loop

STARTUP = {"si_fcm": 20e6, "si_ilim_rise": 3e-6, "si_ilim_fall": 3e-6}
STARTUP_LOAD = CLOAD + DEFAULTS["si_cin"] + DEFAULTS["si_csense"]
RELEASED_HIGH = 0.95 * VDD


def settle_by_hand(up, down):
    """The worst case: from 0 V the common mode climbs with the up transconductance, from the
    supply at 95 % it falls with the down one, each until it is within 20 mV of vcm."""
    leak = 1 / DEFAULTS["si_ro"]
    from_low = STARTUP_LOAD / (up + leak) * math.log(VCM / 0.02)
    from_high = STARTUP_LOAD / (down + leak) * math.log((RELEASED_HIGH - VCM) / 0.02)
    return 1e6 * max(from_low, from_high)


@pytest.mark.parametrize("up, down", [(0.1e-6, 0.08e-6), (0.08e-6, 0.1e-6)])
def test_startup_reads_the_worst_settling_time(tmp_path, up, down):
    run = standin.run("startup", tmp_path, si_gcm_up=up, si_gcm_down=down, **STARTUP)
    assert not run.errors()
    assert len(re.findall(r"^startup case [^:]*: settled", run.log, re.M)) == 9
    assert close(run.figure("settle_us"), settle_by_hand(up, down))


FAST_CM = dict(STARTUP, si_gcm_up=1e-6, si_gcm_down=1e-6)


@pytest.mark.parametrize("cm_mv, settles", [(21, False), (19, True)])
def test_startup_common_mode_bound_at_20_mv(tmp_path, cm_mv, settles):
    step = cm_mv * 1e-3 * (1e-6 + 1 / DEFAULTS["si_ro"])
    run = standin.run("startup", tmp_path, si_err_step=step, si_cm_from=0.0, si_cm_to=1.0, **FAST_CM)
    assert (run.figure("settle_us") is not None) == settles


@pytest.mark.parametrize("iq, settles", [(3.03e-6, False), (2.97e-6, True)])
def test_startup_supply_current_bound_at_3_ua(tmp_path, iq, settles):
    run = standin.run("startup", tmp_path, si_iq=iq, **FAST_CM)
    assert (run.figure("settle_us") is not None) == settles


@pytest.mark.parametrize("step, settles", [(0.11, False), (0.09, True)])
def test_startup_supply_current_bound_at_10_percent_of_the_operating_point(tmp_path, step, settles):
    run = standin.run("startup", tmp_path, si_idd_step=step, si_idd_from=1e-9, si_idd_to=1.0, **FAST_CM)
    assert (run.figure("settle_us") is not None) == settles


@pytest.mark.parametrize("moved_mv, worst_us", [(5.25, 160 - 12.5), (4.75, None)])
def test_startup_settling_bound_at_5_mv(tmp_path, moved_mv, worst_us):
    # an offset step at 160 us, which the 10 us ramp's case (released at 12.5 us) sees last
    gain = 2 * DEFAULTS["si_gm"] * DEFAULTS["si_ro"]
    rate = moved_mv * 1e-3 / 1e-9 * (1 + gain) / gain
    run = standin.run("startup", tmp_path, si_drift=rate, si_drift_from=160e-6, si_drift_to=160.001e-6, **FAST_CM)
    settle = run.figure("settle_us")
    if worst_us is None:
        assert settle < 20
    else:
        assert settle == pytest.approx(worst_us, rel=0.02)


@pytest.mark.parametrize("at_us, worst_us", [(221, None), (219, 219 - 12.5)])
def test_startup_counts_a_case_moving_in_its_last_100_us_as_unsettled(tmp_path, at_us, worst_us):
    # the 10 us ramp's run ends at 320 us, so a step at 221 us falls inside its last 100 us
    gain = 2 * DEFAULTS["si_gm"] * DEFAULTS["si_ro"]
    rate = 10e-3 / 1e-9 * (1 + gain) / gain
    run = standin.run("startup", tmp_path, si_drift=rate, si_drift_from=at_us * 1e-6,
                      si_drift_to=at_us * 1e-6 + 1e-9, **FAST_CM)
    if worst_us is None:
        assert run.figure("settle_us") is None
        assert "not settled" in run.log
    else:
        assert run.figure("settle_us") == pytest.approx(worst_us, rel=0.02)
