# Device tables and mismatch fit

The sizer predicts every figure from two things that we measure ourselves in ngspice: gm/ID tables of each device over corner and temperature, and Pelgrom coefficients from mismatch runs. Both are rebuilt from source by `make tables` and `make pelgrom` and live in `build/`, which is not committed.

## Loading the kit

Every deck that the tool runs is written by `src/nameplate_sizer/decks.py`. It reads one section of `libs.tech/combined/sky130.lib.spice` (for example `tt` or `ss_mm`), copies its `.param` lines and includes its files one by one, as signoff's own runs do. Loading the library through `.lib` reads every section and costs far more per run. Each run gets its own folder with a `.spiceinit` that sets one thread, and the deck carries `.option seed=N`. Note that `set rndseed` in `.spiceinit` does not reach the draws of `agauss`, so a seed set that way gives a new sample on every run. A run fails, naming the device, corner and log, when ngspice exits with an error, when its log holds an error line (including `save: too many args` and vectors that are not available), or when an output file is missing.

## Tables

One run covers one device at one corner and temperature: 4 devices, 5 corners and 3 temperatures make 60 runs. Each run holds one instance per width and length of the grid and sweeps VGS and VDS at three values of VSB (0, 0.3 and 0.6 V). Magnitudes are stored for the PMOS.

| device | VGS (V) | VDS (V) | lengths (um) |
|---|---|---|---|
| nfet_01v8_lvt, nfet_01v8 | 0 to 1.8, step 0.02 | 0.1 to 1.8, step 0.1 | 0.15 to 16, 17 points |
| pfet_01v8_lvt | 0 to 1.8, step 0.02 | 0.1 to 1.8, step 0.1 | 0.35 to 16, 15 points |
| nfet_03v3_nvt | -0.4 to 3.3, step 0.025 | 0.1 to 3.3, step 0.2 | 0.5 to 0.9, 5 points |

The lengths are the bottom and the geometric middle of each model bin, read from the model file, plus one point near the top of the longest bin. We stop that point at 16 um because nfet_01v8 at W = 0.42 um and L = 20.19 um returns 4.8e5 A at ss and 85 C. Every point keeps ID, gm, gds, gmb, cgg, cgs and cgd from the device's own operating-point values (cgs and cgd as magnitudes).

The plan was to sweep one reference width of 5 um and scale by W/5. A fresh operating point of a 3.7 um LVT NMOS carries 6 % less current per um than the 5 um table says, and the LVT PMOS 10 % more, because the models change with W and have a bin edge at 3 um. The tables therefore hold five finger widths (0.42, 1, 2, 4 and 8 um), and a lookup interpolates per um of width in log W.

The noise densities come from ngspice noise analyses of each instance at |VDS| = 0.6 V and VSB = 0, every 0.1 V of VGS. The drain current noise at 100 MHz is taken as thermal, and the excess at 1 Hz as flicker. For the native device the noise sweep stops at 1.8 V, because the kit's noise model gives a negative thermal density (nan) deep in triode.

`lookup.lookup(device, corner, temp, l, vds, vsb, gm_id=... or vgs=..., w=...)` returns VGS, gm/ID, ID/W, gm/gds, fT, cgg/W and both noise densities per um. A point outside the table's grid or the model bins is an error that names the device, corner and value.

## Mismatch fit

Each mismatch run loads the corner's `_mm` section and holds 300 instances of each of six geometries. A servo on each gate sets the device's current to 0.5 nA per square (deep weak inversion) with the drain held at |VDS| = 0.9 V, and the spread of the gate voltages gives sigma(VT). We do not use a plain diode here, because its VDS moves with each draw and drain-induced barrier lowering then shrinks the spread (by 11 % for the LVT PMOS at W = L = 1 um). The servo is then opened and every gate sits at one strong-inversion VGS. The log of each current is regressed on that instance's weak-inversion shift, and the spread left over is the beta mismatch that does not follow the threshold.

A_VT is the slope of sigma(VT) against 1/sqrt(W L) through the origin, with every geometry weighted by 1/sigma^2. The same fit is applied to the sigma that the model file's own `delvto` expression gives at each geometry (evaluated in sympy from the text of the model), which is the kit's figure below. The kit's mismatch moves only the threshold, so A_beta comes out near zero and is reported as zero with a note.

Results of `make pelgrom` (tt, 27 C, fixed seeds, 12 runs):

| device | A_VT fitted (mV um) | kit, same fit (mV um) | kit parameter (mV um) | ss | ff |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 5.51 | 5.46 | 5.456 | 5.29 | 5.45 |
| pfet_01v8_lvt | 10.16 | 10.89 | 10.89 | 10.26 | 9.78 |
| nfet_01v8 | 3.79 | 3.92 | 3.356 | 3.90 | 3.93 |
| nfet_03v3_nvt | 9.09 | 9.05 | 6.0 (of nfet_01v8_nat) | 8.89 | 9.21 |

The standard-threshold NMOS and the native device scale their parameter with W and L in the model (the native device by 1.37 (0.026 x 10/W + 0.974)), which is why their effective A_VT differs from the bare parameter. The LVT PMOS matches about twice as badly as the LVT NMOS, as the design review expects. Its weak-inversion gate voltage moves by about 0.93 times the model's threshold shift, which puts its fit 7 % under the kit's figure.

## Second sources

These run as flow tests under `make check` (`tests/flow/test_second_sources.py`). The figures below were read from the same build of the tables and fits as the table above (`make tables pelgrom`, then the test's own steps run in Python on that build).

| check | result |
|---|---|
| lookup against a fresh operating point, W = 3.7 um, L = 1 um (0.9 um native), VDS = 0.6 V, gm/ID = 15, within 3 % | ID -1.1, -1.4, -0.2 and -0.6 %, gm -0.5, -0.8, +0.2 and -0.1 % (LVT NMOS, LVT PMOS, NMOS, native) |
| doubling W from 2 to 4 um doubles ID within 2 % | 2.227, 1.568, 2.076 and 2.017; the first three are listed misses, because the kit is not linear in W there |
| peak gm/ID at -40 C over 85 C, within 10 % of 358/233 = 1.536 | 1.532, 1.592, 1.535 and 1.531 |
| fitted A_VT against the kit, within 10 % | see the table above |
| A_VT at ss and ff against tt, within 15 % | see the table above |
| a pair of W = L = 2 um in 40 separate runs with fixed seeds, sigma of the VGS difference within 20 % of sqrt(2) A_VT / sqrt(W L) | 4.53 mV against 3.89 mV (LVT NMOS) and 8.46 mV against 7.18 mV (LVT PMOS); both runs use seeds 1 to 40, so their draws are the same and they err together |

## Plots

`doc/plots/DEVICE_gmid.png` shows gm/ID against VGS, ID/W against gm/ID and gm/gds against gm/ID for each device at W = 4 um at the five corners and 27 C. They are made by `make plots` (`nameplate-sizer plots`) from `build/tables`, and each file names its generator in its metadata.
