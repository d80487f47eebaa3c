"""Hand calculation of the input pair's unit device, from the kit's model file.

We size for weak inversion with the EKV specific current and for the pair's offset with
Pelgrom's law. The mismatch coefficient, the mobility and the oxide thickness are read from
the kit; the slope factor is an assumption that the sizer replaces with table values.
"""

import math

from . import kit

EPS_OX = 3.9 * 8.854e-12  # F/m
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K

DEVICE = "nfet_01v8_lvt"
SIDE_CURRENT_UA = 0.2        # half of Ip at 27 C
SIGMA_TARGET_MV = 1.5        # pair offset, one sigma
SLOPE_FACTOR = 1.3           # n, weak inversion, assumed
IC_TARGET = 0.1              # inversion coefficient at the bias point
TEMP_C = 27.0
UNITS = 4                    # unit devices per side (ABBA over BAAB)
FINGERS_PER_UNIT = 2         # source, drain, source
L_STEP = 0.05
W_STEP = 0.01

TAIL_CURRENT_UA = 2 * SIDE_CURRENT_UA
TAIL_IC = 2.5                # moderate inversion for a mirror output
TAIL_FINGERS = 2
TAIL_L = 3.0


def specific_current_ua(device, w, l, temp_c=TEMP_C, n=SLOPE_FACTOR):
    """I_spec of one square, 2 n mu Cox UT^2, with mu and tox from the model bin of (w, l)."""
    mobility = kit.bin_parameter(device, "u0", w, l)
    tox = kit.bin_parameter(device, "toxe", w, l)
    ut = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return 2 * n * mobility * (EPS_OX / tox) * ut * ut * 1e6


def size_pair():
    a_vt = kit.mismatch_avt(DEVICE)
    # sigma(VT1 - VT2) = sqrt(2) A_VT / sqrt(W L)
    area = 2 * (a_vt / SIGMA_TARGET_MV) ** 2
    fingers = UNITS * FINGERS_PER_UNIT

    # Mobility depends on the bin, so start from a guess and settle in two passes.
    w_over_l = 4.0
    for _ in range(3):
        l = math.floor(math.sqrt(area / w_over_l) / L_STEP) * L_STEP
        finger_w = math.ceil(area / l / fingers / W_STEP - 1e-9) * W_STEP
        i_square = specific_current_ua(DEVICE, finger_w, l)
        w_over_l = SIDE_CURRENT_UA / (IC_TARGET * i_square)

    l = round(l, 3)
    finger_w = round(finger_w, 3)
    total_w = round(finger_w * fingers, 3)
    ic = SIDE_CURRENT_UA / (i_square * total_w / l)
    sigma = math.sqrt(2) * a_vt / math.sqrt(total_w * l)
    # EKV: gm/ID = 1 / (n UT) * 2 / (1 + sqrt(1 + 4 IC))
    ut = BOLTZMANN_OVER_Q * (TEMP_C + 273.15)
    gm_over_id = 2 / (SLOPE_FACTOR * ut * (1 + math.sqrt(1 + 4 * ic)))

    tail_w_over_l = TAIL_CURRENT_UA / TAIL_IC / specific_current_ua(DEVICE, 0.5, TAIL_L)
    tail_w = round(max(0.42, math.ceil(tail_w_over_l * TAIL_L / TAIL_FINGERS / W_STEP) * W_STEP), 3)
    tail_i_square = specific_current_ua(DEVICE, tail_w, TAIL_L)
    tail_ic = TAIL_CURRENT_UA / (tail_i_square * tail_w * TAIL_FINGERS / TAIL_L)

    kit.check_size(DEVICE, finger_w, l)
    kit.check_size(DEVICE, tail_w, TAIL_L)
    return {
        "device": DEVICE,
        "a_vt_mv_um": round(a_vt, 4),
        "area_per_device_um2": round(area, 3),
        "l_um": l,
        "finger_w_um": finger_w,
        "fingers_per_device": fingers,
        "w_per_device_um": total_w,
        "i_square_ua": round(i_square, 4),
        "inversion_coefficient": round(ic, 4),
        "gm_over_id_per_v": round(gm_over_id, 2),
        "gm_us": round(gm_over_id * SIDE_CURRENT_UA, 3),
        "sigma_pair_mv": round(sigma, 4),
        "tail_l_um": TAIL_L,
        "tail_finger_w_um": tail_w,
        "tail_fingers": TAIL_FINGERS,
        "tail_inversion_coefficient": round(tail_ic, 3),
    }


def report(sizes):
    lines = [f"{key} = {value}" for key, value in sizes.items()]
    return "\n".join(lines) + "\n"
