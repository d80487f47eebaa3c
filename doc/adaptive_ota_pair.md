# adaptive_ota_pair

This is the central cell of the adaptive OTA: the input pair M1 and M2 with its tail device MT. The pair sets the offset and the gm of the whole block, so it is drawn first and proves that our own device primitives pass the kit's DRC and LVS before anything larger is built on them. Both the pair and the tail are LVT PMOS devices, as the sizer chose them (see adaptive_ota: sizing both pair polarities). The pair has its body on its own source, the tail node, so it sits in its own n-well, and the tail sits in a second n-well on vdd.

## Ports

| port | function |
|---|---|
| inp, inn | gates of M1 and M2 |
| d1, d2 | drains of M1 and M2, to the NMOS loads |
| tail | common source and body of the pair, drain of MT |
| vbp | gate of MT, from the bias core |
| vdd | supply, source and body of MT |
| vss | ground, the p-tap ring and the substrate |

## Devices

The generator reads the pair and the tail from `blocks/adaptive_ota/sized.yaml`, the committed sized design, so the cell follows the block's schematic.

| device | type | finger W | L | fingers |
|---|---|---|---|---|
| M1, M2 | pfet_01v8_lvt | 2 um | 1.215 um | 37 each |
| MT | pfet_01v8_lvt | 2 um | 5.885 um | 34 |

The schematic lists the six dummies of the array as well (XMD, XMDA and XMDB, see below), because LVS matches them as devices.

## Layout

A two-finger unit (source, gate, drain, gate, source) shares its drain between its fingers, so along a strip of diffusion that ends on the tail every device has an even number of fingers. With 37 fingers a side that cannot hold, so each side has one single finger whose drain is the end of its diffusion. The dummy beyond a single has its gate on the tail and the single's drain on both sides. It never conducts, because its two sides are one net, and it costs the drain one extra strip of junction, which both sides pay alike.

The array has two rows. The upper row is two islands of diffusion that meet in the middle of the array, each ending there in a single finger (A for M1, B for M2):

    BBAABAAAa | bBBBABBAA
    ABBAABBAABBAABBAABBA

Capitals are two-finger units and small letters the singles. The right island is the left one mirrored with A and B swapped, and the lower row is a palindrome, so both devices have their centroid at the middle of the lower row in x. Each side has 17 fingers in the upper row and 20 in the lower one, so the centroids agree in y as well. Moving the two islands apart shifts A and B in opposite directions, and the generator solves for the spread at which their centroids meet and puts it on the grid. The islands then stand 1.2 um apart. Every other end of an island and of the lower row has a dummy with its gate and both sides on the tail, which is the n-well's own net.

Sources and drains drop in met1 to met2 lines in the channel between the rows, three lines for each row (tail, d1, d2). The gates reach two met2 lines above or below their row (inp, inn). Vertical met1 jumpers at the array's sides join each net's lines from the two rows. The dummies at the outer ends reach the ring in li, and the two dummies beside the singles strap in met1 across their own gate to the tail line. An n-tap ring on the tail encloses the array, and the tail line lands on its left side.

The tail is two rows of 17 fingers around its own channel, which holds one tail line and one vdd line. Both rows have the same strips, so each strip's met1 drop joins its twin in the other row. Both gate heads run out in li to one met1 jumper on the right, which carries vbp. An n-tap ring on vdd encloses the tail, and the vdd line lands on its left side. The tail's drains reach the pair in one met2 strap from the tail line across the vdd ring to the bottom side of the pair's ring, which is the tail net. The two n-wells stand 1.44 um apart, past the 1.27 um that the kit asks between wells on different nets. One p-tap ring on vss encloses both. Every port is labelled on metal in the top cell.

Rule values come from the table in `src/nameplate_sizer/layout/rules.py`, each with the rule's name in the kit's KLayout deck or Magic's tech file, and unit tests compare every value with the deck it names.

## Layout check

RC extraction cannot see a missing ring or a lopsided array, so `make check-layout` (`nameplate-sizer check-layout`, on KLayout's Python module) reads each drawn cell's GDS and nothing else. It finds every gate as poly over diffusion, takes its type from the implants and the n-well and its W and L from the gate's shape, and traces the gate, source and drain nets through poly, licon, li, mcon, met1, via and met2, naming them from the labels in the top cell. A net that reaches a tap is a rail. Devices of equal units that share a source net form a pair when that net is not a rail, or when it is the net of a closed n-tap ring around all their fingers, as for a PMOS pair with its body on its source. Devices on one gate net that share a source form a mirror. The check then asks four things:

* The centroids of every device in a matched group agree within one grid step (5 nm) in x and in y.
* Each row of a matched array ends in a dummy at both ends, and every dummy's gate sits on a rail.
* Every tap that bends is one closed loop (a merged tap polygon with exactly one hole), every gate lies inside a closed p-tap ring, and every PMOS gate inside a closed n-tap ring as well. An open ring is reported with the words "ring open".
* Every diffusion and tap lies under nsdm or psdm, and that implant encloses it by at least 0.125 um on every edge (nsd.5a for nsdm, psd.5a for psdm). Neither the kit's KLayout deck nor Magic's tech file checks this enclosure except across a butted junction, so the layout check does. No butted junction is drawn, and the check makes no exception for one. It counts the edges that fall short and reports the least enclosure with its place.

It writes `build/CELL/layout_check.json` (groups with their centroids, rows with their end fingers, rings, each implant's edges short of its enclosure, the findings and the verdict) and prints one line for each finding, the worst centroid first. On this cell it finds one pair on the tail, whose devices inp/d1 and inn/d2 each have 37 fingers in 19 units with their centroids at (31.540, -2.081) um, 0.6 nm apart. It finds three rows with a dummy on the tail at each end, an n-tap ring with the 80 gates of the array inside, an n-tap ring with the 34 gates of the tail, and one p-tap ring with all 114 gates inside. No edge of diffusion or tap lies less than 0.125 um inside its implant. It passes `primitive_samples` too, with its p-tap ring and the n-tap ring around the PMOS devices. The tests in `tests/test_layout_check.py` draw this cell at run time and change one thing in each (an upper island moved by 20 and by 40 nm, which parts the centroids by 2.7 and 5.4 nm, a pair unit swapped between the rows, a dummy taken away at either end, a dummy gate cut off its rail, the p-tap ring or the pair's n-tap ring split by one grid step, a device outside the ring). On `primitive_samples` they draw one ring side's implant back to 0.125, 0.120 and 0.060 um past the tap's inner edge, two sides to 0.10 and 0.05 um in both orders, and one side's implant away.

Three planted faults guard it in `signoff run`. ring_gap leaves out the tap of the p-tap ring's right side, and the layout check must say "ring open". implant_flush draws each ring side's implant flush with the tap's inner edge, and the layout check must say "nsd.5a". centroid_spacing draws the second unit of the left upper island 40 nm closer to the first, and the kit's DRC must fail (Magic reports licon.11, diffusion contact to gate, and both decks licon.2 between the moved gate contact and its neighbour).

## Sign-off

`signoff run signoff/adaptive_ota.toml` checks the cell with the kit's KLayout deck and Magic's full rules, extracts it with Magic and matches it with netgen. The PMOS drawing has no marker on either deck and matches its schematic with six devices and eight ports. Its area is 2900 um2. The tail's two rows of 17 fingers at L = 5.885 um set the cell's width of 111 um.

A first set of primitives (LVT NMOS and PMOS at the smallest legal size, with four fingers, at W = 5 um and at the pair's size, each set in its own tap ring) was run once through the kit's KLayout deck and Magic's full rules while drawing. It had 14 KLayout markers (m1.6) and 96 Magic markers (met1.6 and the PMOS gate contact's spacing to p diffusion) before the primitives were mended and none after. The signed-off library now holds `primitive_samples` (`src/nameplate_sizer/layout/samples.py`, schematic in `tests/cases/`), which puts the smallest LVT NMOS and PMOS, a four-finger NMOS and a three-finger PMOS on their own pins, so DRC and LVS judge the PMOS primitive and the n-tap ring too.

## The first hand calculation

The cell was first drawn as an NMOS pair from a hand calculation, before the sizer existed, and the calculation is kept because it checks our reading of the kit's model file. The pair runs in weak inversion at 0.2 uA a side (half of Ip at 27 C) and should have an offset sigma of 1.5 mV from its own threshold mismatch. Pelgrom's law for the pair gives

    sigma(VT1 - VT2) = sqrt(2) A_VT / sqrt(W L)

so each device needs W L = 2 (A_VT / 1.5 mV)^2. The kit's model file gives the LVT NMOS threshold mismatch as `sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt` = 5.456 mV um (the model divides it by sqrt(l w mult) in um), which makes 26.46 um2 per device.

For the inversion level we use the EKV specific current of one square, I_sq = 2 n mu0 Cox UT^2, with mu0 (`u0`) and the oxide thickness (`toxe`) read from the model bin that holds the chosen finger, and n = 1.3 assumed. At 27 C that is 0.49 uA. We aim for an inversion coefficient of 0.1, so W/L = 0.2 uA / (0.1 I_sq), about 4.1. L is rounded down to 0.05 um and the finger width up to 0.01 um, which keeps both targets.

The tail is sized the same way for moderate inversion (IC about 2.5) at 0.4 uA with L = 3 um, as a mirror output would be.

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

One device at W = 10.4 um, L = 2.55 um in ngspice (tt, 27 C, VDS = 0.6 V, deck `doc/runs/adaptive_ota_pair_gmid.spice`, run with `ngspice -b`) reaches 0.2 uA at VGS = 0.376 V with gm/ID = 25.7 /V. The hand figure of 27.3 /V is 6 % higher, which is what a slope factor nearer 1.4 than 1.3 gives. The sizer now takes n from the device tables, and its PMOS pair replaced these sizes.
