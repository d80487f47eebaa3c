# Device tables and mismatch fit

The sizer predicts every figure from two things that we measure ourselves in ngspice: gm/ID tables of each device over corner and temperature, and Pelgrom coefficients from mismatch runs. Both are rebuilt from source by `make tables` and `make pelgrom` and live in `build/`, which is not committed.

## Loading the kit

Every deck that the tool runs is written by `src/nameplate_sizer/decks.py`. It reads one section of `libs.tech/combined/sky130.lib.spice` (for example `tt` or `ss_mm`), copies its `.param` lines and includes its files one by one, as signoff's own runs do. Loading the library through `.lib` reads every section and costs far more per run. Each run gets its own folder with a `.spiceinit` that sets one thread, and the deck carries `.option seed=N`. Note that `set rndseed` in `.spiceinit` does not reach the draws of `agauss`, so a seed set that way gives a new sample on every run. A run fails, naming the device, corner and log, when ngspice exits with an error, when its log holds an error line (including `save: too many args` and vectors that are not available), or when an output file is missing.

## Tables

One run covers one device at one corner and temperature: 4 devices, 5 corners and 3 temperatures make 60 runs. Each run holds one instance per width and length of the grid and sweeps VGS and VDS at three values of VSB (0, 0.3 and 0.6 V). Magnitudes are stored for the PMOS.

| device | VGS (V) | VDS (V) | lengths (um) |
|---|---|---|---|
| nfet_01v8_lvt, nfet_01v8 | -0.2 to 1.8, step 0.02 | 0.1 to 1.8, step 0.1 | 0.15 to 16, 17 points |
| pfet_01v8_lvt | -0.2 to 1.8, step 0.02 | 0.1 to 1.8, step 0.1 | 0.35 to 16, 15 points |
| nfet_03v3_nvt | -0.4 to 3.3, step 0.025 | 0.1 to 3.3, step 0.2 | 0.5 to 0.9, 5 points |

The 1.8 V sweeps start below zero because a weak-inversion pair can need a negative gate-source voltage. The LVT PMOS carries 3.3 nA/um at VGS = 0 at fs and 85 C, which is more than a 160 um pair at 0.2 uA a side needs.

The lengths are the bottom and the geometric middle of each model bin, read from the model file, plus one point near the top of the longest bin. We stop that point at 16 um because nfet_01v8 at W = 0.42 um and L = 20.19 um returns 4.8e5 A at ss and 85 C. Every point keeps ID, gm, gds, gmb, cgg, cgs, cgd, cdg and cdd from the device's own operating-point values. cgs and cgd are stored as magnitudes, but cdg and cdd keep the sign that ngspice reports, which makes cdg negative for both polarities. For example, an LVT NMOS of W = 4 um and L = 1 um at VGS = 0.35 V and VDS = 0.6 V (tt, 27 C) has cdg = -3.87 fF, about a thousand times the size of its cgd. The predictor's device figures hold cdg as a magnitude, because it is used there as a capacitance.

The plan was to sweep one reference width of 5 um and scale by W/5. A fresh operating point of a 3.7 um LVT NMOS carries 6 % less current per um than the 5 um table says, and the LVT PMOS 10 % more, because the models change with W and have a bin edge at 3 um. The tables therefore hold five finger widths (0.42, 1, 2, 4 and 8 um), and a lookup interpolates per um of width in log W.

The noise densities come from ngspice noise analyses of each instance at |VDS| = 0.6 V and VSB = 0, every 0.1 V of VGS. The drain current noise at 100 MHz is taken as thermal, and the excess at 1 Hz as flicker. For the native device the noise sweep stops at 1.8 V, because the kit's noise model gives a negative thermal density (nan) deep in triode.

`lookup.lookup(device, corner, temp, l, vds, vsb, gm_id=... or vgs=..., w=...)` returns VGS, gm/ID, ID/W, gm/gds, fT, cgg/W and both noise densities per um. `lookup.lookup_arrays` is its array form, which the predictor uses. Every argument broadcasts, and the bias may also be given as a current density (`id_per_w`), for which it returns the VGS. A point outside the table's grid or the model bins is an error that names the device, corner and value, and one such element fails the whole call.

Interpolation weights are linear in log W, log L, VSB and VDS, and they are applied to log ID. In weak inversion the current changes about tenfold over one VSB step of 0.3 V, and a linear interpolation of ID put the NMOS pair of a starting design at VSB = 0.26 V 17 % above a fresh ngspice operating point. gm, gds and gmb are interpolated as their ratio to ID, and the capacitances as they are. Along VGS the same holds between the 20 mV grid points.

## Mismatch fit

Each mismatch run loads the corner's `_mm` section and holds 300 instances of each of eight geometries. A servo on each gate sets the device's current to 0.5 nA per square (deep weak inversion) with the drain held at |VDS| = 0.9 V, and the spread of the gate voltages gives sigma(VT). We do not use a plain diode here, because its VDS moves with each draw and drain-induced barrier lowering then shrinks the spread (by 11 % for the LVT PMOS at W = L = 1 um). The servo is then opened and every gate sits at one strong-inversion VGS. The log of each current is regressed on that instance's weak-inversion shift, and the spread left over is the beta mismatch that does not follow the threshold.

A_VT is the slope of sigma(VT) against 1/sqrt(W L) through the origin over the first six geometries, with every geometry weighted by 1/sigma^2. The same fit is applied to the sigma that the model file's own `delvto` expression gives at each geometry (evaluated in sympy from the text of the model), which is the kit's figure below. The kit's mismatch moves only the threshold, so A_beta comes out near zero and is reported as zero with a note.

Results of `make pelgrom` (tt, 27 C, fixed seeds, 12 runs):

| device | A_VT fitted (mV um) | kit, same fit (mV um) | kit parameter (mV um) | ss | ff |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 5.51 | 5.46 | 5.456 | 5.29 | 5.45 |
| pfet_01v8_lvt | 10.16 | 10.89 | 10.89 | 10.26 | 9.78 |
| nfet_01v8 | 3.79 | 3.92 | 3.356 | 3.90 | 3.93 |
| nfet_03v3_nvt | 9.09 | 9.05 | 6.0 (of nfet_01v8_nat) | 8.89 | 9.21 |

The standard-threshold NMOS and the native device scale their parameter with W and L in the model (the native device by 1.37 (0.026 x 10/W + 0.974)), which is why their effective A_VT differs from the bare parameter. The LVT PMOS matches about twice as badly as the LVT NMOS, as the design review expects. Its weak-inversion gate voltage moves by about 0.93 times the model's threshold shift, which puts its fit 7 % under the kit's figure.

### Geometry term

A single A_VT is not enough for narrow devices. The model of nfet_01v8 multiplies its draw by factors in 1/L, 1/W and 1/(W L), and the native device by one in 1/W, while both LVT devices use the bare parameter. We therefore also fit

sigma(VT) sqrt(W L) = a + b / W + c / L

over all eight geometries (W of one finger, W and L in um), by weighted least squares with the same 1/sigma^2 weights. The last two geometries are there to separate W from L: a narrow-long and a wide-short device, (0.5, 4) and (8, 0.5) um for the 1.8 V devices, and (0.5, 0.9) and (16, 0.5) um for nfet_03v3_nvt, whose bins stop at L = 0.9 um. They come last in each deck, so the first six get the same draws as in a deck without them and A_VT does not move. The fit refuses fewer than six geometries, fewer than three different widths or lengths, and geometries whose 1/W and 1/L move together. `pelgrom.sigma_vt_mv(report, w, l, fingers)` returns (a + b/w + c/l) / sqrt(w l fingers) in mV and refuses a size outside the model bins and a report without `geometry_fit`.

Results of `make pelgrom` (tt, 27 C), with the standard errors of our fit and the same fit over the kit's `delvto` expression at the same eight geometries:

| device | a (mV um) | b (mV um^2) | c (mV um^2) | rms residual | kit a | kit b | kit c | kit residual |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 5.62 ± 0.16 | 0.13 ± 0.12 | -0.34 ± 0.12 | 3.5 % | 5.456 | 0 | 0 | 0 % |
| pfet_01v8_lvt | 10.36 ± 0.18 | -0.60 ± 0.12 | 0.18 ± 0.14 | 2.1 % | 10.89 | 0 | 0 | 0 % |
| nfet_01v8 | 2.87 ± 0.26 | 1.07 ± 0.24 | 0.44 ± 0.22 | 8.4 % | 3.03 | 1.13 | 0.40 | 4.5 % |
| nfet_03v3_nvt | 7.01 ± 0.89 | 2.19 ± 0.28 | 0.78 ± 0.56 | 4.2 % | 8.006 | 2.137 | 0 | 0 % |

As an example, take a narrow mirror device of nfet_01v8 at W = 0.5 um and L = 4 um. The kit's expression gives 3.57 mV, and A_VT alone gives 3.79 / sqrt(2) = 2.68 mV, which is 25 % low. The geometry fit gives 3.62 mV, and the run's own 300 samples at that size spread by 3.21 mV (all from the same `make pelgrom`).

The native device's L range is too short to pin c (its error is 0.56 against a kit value of zero), but its b agrees with the kit's 2.137 within its error. Two cases do not follow the kit within 10 %. The three terms cannot carry the 1/(W L) factor of nfet_01v8, so at W = L = 0.5 um the fit over the kit's own figures is 9 % low and ours 12 % low, although the run at that size agrees with the kit within 0.2 %. The LVT PMOS gets a negative b because its narrow devices spread less in our runs than the kit's expression says (0.82 of it at 0.5/4 um, against 0.92 to 0.97 at W = 1 um and wider), so our fit is 12 to 16 % under the kit at W = 0.5 um. `sigma_vt_mv` returns our own figure there, and the kit stays the second source.

## Second sources

These run as flow tests under `make check` (`tests/flow/test_second_sources.py`). The figures below were read from the same build of the tables and fits as the table above (`make tables pelgrom`, then the test's own steps run in Python on that build).

| check | result |
|---|---|
| lookup against a fresh operating point, W = 3.7 um, L = 1 um (0.9 um native), VDS = 0.6 V, gm/ID = 15, within 3 % | table over fresh: ID +0.0, +0.1, -0.4 and -0.6 %, gm +0.0, -0.1, -0.5 and -0.5 % (LVT NMOS, LVT PMOS, NMOS, native) |
| doubling W from 2 to 4 um doubles ID within 2 % | 2.227, 1.568, 2.076 and 2.017; the first three are listed misses, because the kit is not linear in W there |
| peak gm/ID at -40 C over 85 C, within 10 % of 358/233 = 1.536 | 1.529, 1.515, 1.535 and 1.531 |
| fitted A_VT against the kit, within 10 % | see the table above |
| A_VT at ss and ff against tt, within 15 % | see the table above |
| `sigma_vt_mv` against the kit's expression within 10 %, at the eight fitted geometries and at 0.5/8 and 2/16 um (0.42/0.9 and 2/0.9 um for the native device) | 36 of 40 pass. Four fail and stay in: LVT PMOS at 0.5/0.5 um (19.07 against 21.78 mV), 0.5/4 um (6.51 against 7.70 mV) and 0.5/8 um (4.59 against 5.45 mV), and nfet_01v8 at 0.5/0.5 um (11.80 against 13.38 mV), for the reasons given under Geometry term |
| a pair of W = L = 2 um in 40 separate runs with fixed seeds, sigma of the VGS difference within 20 % of sqrt(2) A_VT / sqrt(W L) | 4.53 mV against 3.89 mV (LVT NMOS) and 8.46 mV against 7.18 mV (LVT PMOS); both runs use seeds 1 to 40, so their draws are the same and they err together |

## Plots

`doc/plots/DEVICE_gmid.png` shows gm/ID against VGS, ID/W against gm/ID and gm/gds against gm/ID for each device at W = 4 um at the five corners and 27 C. They are made by `make plots` (`nameplate-sizer plots`) from `build/tables`, and each file names its generator in its metadata.
