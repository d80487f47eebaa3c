# adaptive_ota_pair

This is the central cell of the adaptive OTA: the input pair M1 and M2 with its tail device MT. We drew it first because the pair sets the offset and the gm of the whole block, and because it proves that our own device primitives pass the kit's DRC and LVS before anything larger is built on them.

## Ports

| port | function |
|---|---|
| inp, inn | gates of M1 and M2 |
| d1, d2 | drains of M1 and M2, to the PMOS loads |
| tail | common source of the pair, drain of MT |
| vbn | gate of MT, from the bias core |
| vss | ground, the p-tap ring and the substrate |

## Sizing by hand

The pair runs in weak inversion at 0.2 uA a side (half of Ip at 27 C) and should have an offset sigma of 1.5 mV from its own threshold mismatch. Pelgrom's law for the pair gives

    sigma(VT1 - VT2) = sqrt(2) A_VT / sqrt(W L)

so each device needs W L = 2 (A_VT / 1.5 mV)^2. The kit's model file gives the LVT NMOS threshold mismatch as `sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt` = 5.456 mV um (the model divides it by sqrt(l w mult) in um), which makes 26.46 um2 per device.

For the inversion level we use the EKV specific current of one square, I_sq = 2 n mu0 Cox UT^2, with mu0 (`u0`) and the oxide thickness (`toxe`) read from the model bin that holds the chosen finger, and n = 1.3 assumed. At 27 C that is 0.49 uA. We aim for an inversion coefficient of 0.1, so W/L = 0.2 uA / (0.1 I_sq), about 4.1. L is rounded down to 0.05 um and the finger width up to 0.01 um, which keeps both targets.

The tail is sized the same way for moderate inversion (IC about 2.5) at 0.4 uA with L = 3 um, as a mirror output would be. The bias core that drives vbn is not built yet.

The figures below are the output of `nameplate-sizer pair-calc`, which does this calculation from the kit's files. A unit test compares this block with the command's output, so the two cannot drift apart.

```
device = nfet_01v8_lvt
a_vt_mv_um = 5.456
area_per_device_um2 = 26.46
l_um = 2.55
finger_w_um = 1.3
fingers_per_device = 8
w_per_device_um = 10.4
i_square_ua = 0.4932
inversion_coefficient = 0.0994
gm_over_id_per_v = 27.26
gm_us = 5.451
sigma_pair_mv = 1.4983
tail_l_um = 3.0
tail_finger_w_um = 0.54
tail_fingers = 2
tail_inversion_coefficient = 2.499
```

One device at W = 10.4 um, L = 2.55 um in ngspice (tt, 27 C, VDS = 0.6 V, deck `doc/runs/adaptive_ota_pair_gmid.spice`, run with `ngspice -b`) reaches 0.2 uA at VGS = 0.376 V with gm/ID = 25.7 /V. The hand figure of 27.3 /V is 6 % higher, which is what a slope factor nearer 1.4 than 1.3 gives. The sizer will take n from the device tables.

## Layout

Each device is four units, and each unit is two fingers of 1.3 um that share their drain (source, gate, drain, gate, source). The units sit in two rows, ABBA over BAAB, where A is M1 and B is M2, so both devices have their centroid at the middle of the array. Neighbouring units share their source strip, so every row ends on the tail, and each row has a dummy gate at both ends with its gate on vss and the tail on both sides. The schematic lists the four dummies as XMD so that LVS matches them. Gate contacts of the upper row face up and those of the lower row face down.

Sources and drains drop in met1 to met2 lines in the channel between the rows, three lines for each row (tail, d1, d2). The gates reach two met2 lines above or below their row (inp, inn). Vertical met1 jumpers at the array's sides join each net's lines from the two rows. The tail device sits to the right of the array, with its sources taken in met1 to the ring. One p-tap ring on vss encloses everything, and the dummy gates reach it in li. Every port is labelled on metal in the top cell.

Rule values come from the table in `src/nameplate_sizer/layout/rules.py`, each with the rule's name in the kit's KLayout deck or Magic's tech file, and unit tests compare every value with the deck it names.

## Layout check

RC extraction cannot see a missing ring or a lopsided array, so `make check-layout` (`nameplate-sizer check-layout`, on KLayout's Python module) reads each drawn cell's GDS and nothing else. It finds every gate as poly over diffusion, takes its type from the implants and the n-well and its W and L from the gate's shape, and traces the gate, source and drain nets through poly, licon, li, mcon, met1, via and met2, naming them from the labels in the top cell. A net that reaches a tap is a rail. Devices of equal units that share a source net other than a rail form a pair, and devices on one gate net that share a source form a mirror. The check then asks three things:

* The centroids of every device in a matched group agree within one grid step (5 nm) in x and in y.
* Each row of a matched array ends in a dummy at both ends, and every dummy's gate sits on a rail.
* Every tap that bends is one closed loop (a merged tap polygon with exactly one hole), every gate lies inside a closed p-tap ring, and every PMOS gate inside a closed n-tap ring as well. An open ring is reported with the words "ring open".

It writes `build/CELL/layout_check.json` (groups with their centroids, rows with their end fingers, rings, the findings and the verdict) and prints one line for each finding, the worst centroid first. On this cell it finds one pair on the tail, whose devices inp/d1 and inn/d2 each have 8 fingers in 4 units with their centroids both at (14.295, -1.850) um, two rows with a dummy on vss at each end, and one p-tap ring with all 22 gates inside. It passes `primitive_samples` too, with its p-tap ring and the n-tap ring around the PMOS devices. The tests in `tests/test_layout_check.py` draw small cells from this generator at run time and change one thing in each (a unit moved by one and by two grid steps of centroid, a dummy taken away at either end, a dummy gate cut off its rail, a ring split by one grid step, a device outside the ring).

Two planted faults guard it in `signoff run`. ring_gap leaves out the tap of the ring's right side, and the layout check must say "ring open". centroid_spacing draws the second unit of the upper row 40 nm closer to the first, and the kit's DRC must fail (Magic reports licon.11, diffusion contact to gate).

## Sign-off

`signoff run signoff/adaptive_ota.toml` checks the cell with the kit's KLayout deck and Magic's full rules, extracts it with Magic and matches it with netgen. The first complete drawing of the cell had no marker on either deck and matched its schematic once the dummies were in the schematic. That run gave a cell area of 507 um2.

A first set of primitives (LVT NMOS and PMOS at the smallest legal size, with four fingers, at W = 5 um and at the pair's size, each set in its own tap ring) was run once through the kit's KLayout deck and Magic's full rules while drawing. It had 14 KLayout markers (m1.6) and 96 Magic markers (met1.6 and the PMOS gate contact's spacing to p diffusion) before the primitives were mended and none after. The signed-off library now holds `primitive_samples` (`src/nameplate_sizer/layout/samples.py`, schematic in `tests/cases/`), which puts the smallest LVT NMOS and PMOS, a four-finger NMOS and a three-finger PMOS on their own pins, so DRC and LVS judge the PMOS primitive and the n-tap ring too.
