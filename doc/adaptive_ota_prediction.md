# Predicting adaptive_ota from the tables

The sizer needs every binding row of a candidate design at all 15 corner points without calling ngspice, so we predict them from our own gm/ID tables, our own mismatch fit and a few facts read from the kit's files (junction capacitances and resistor laws). `nameplate-sizer predict DESIGN.yaml` prints the rows and the figures behind them, and `make predict` does this for the two hand-chosen starting designs and the plan's study circuit. A design is a YAML file in `blocks/adaptive_ota/designs/` that gives the currents, the ratios and every device group.

## The circuit as the model sees it

Both polarities are worked in one frame. We measure every voltage from the pair's own rail (vss for an NMOS pair, vdd for a PMOS pair), so the PMOS-pair circuit looks like the NMOS-pair one with the device types swapped. The groups are:

| group | type | role |
|---|---|---|
| pair | pair's | one device a side, Ip / 2 each |
| tail, replica | pair's | tail current Ip, and the replica that feeds the bleed (its drain sits at the tail node, so it compresses with the tail) |
| bleed_diode, bleed | loads' | Ib = beta Ip / 2 drawn from each pair drain |
| load | loads' | the diode at each pair drain, Ip / 2 - Ib |
| out_load, feed_copy, sub_copy | loads' | copies of the load at B, f and k |
| feed_diode, out_feed, sub_feed_copy | pair's | the feed diode, the output device it drives (B / f) and the subtractor copy (k / f) |
| sub_diode, sub_mirror | pair's | the subtractor's diode and its mirror of ratio A / k into the tail node |
| sub_far_copy | pair's | with `load_gates: 3`, the subtractor's copy of its own side's current (k / f), taken from the far feed node instead of the load node |
| sub_turn_diode, sub_turn | loads' | with `load_gates: 3`, the diode and mirror of ratio 1 that turn the far copy round into a source |
| cm_sense, cm_diode, cm_copy | either, loads' | common-mode sense and the copies that steer its correction into the feed diodes |
| follower, follower_ref, follower_sink, cm_ref_diode, cm_ref_copy, cm_tail | native, pair's, loads' | the drawn common-mode sense: native followers on cmsp, cmsn and vcm, the average through two resistors, and the reference side's copy subtracted at the cm diode |
| core_diode, core_mirror, core_load_diode, core_load, tail_feed, tail_ref | pair's, loads' | the drawn bias core and the tail's reference, fed by a copy of the core's PMOS mirror |
| startup_sense, startup_kick, startup_cap, out_source, replica_cascode | loads', pair's | the start-up, the constant currents into the outputs, and the cascode that holds the replica's drain at the tail node |

A design's `load_gates` (4 unless it says 3) sets how many gates sit on each load node: with 4 the subtractor copies its own side from the load (sub_copy), with 3 it takes that copy from the far feed node and turns it round, which takes a gate off the load node and adds a branch of k times the load current and the errors of three more devices. Mirror ratios come from finger counts, and the loader refuses a design whose fingers do not give the B, f, k and A / k that it states, or whose mirror halves differ in device or L. The study circuit leaves out the tail, core and subtractors and uses an ideal common-mode loop, as in its own simulation.

## How each row is predicted

The quiescent point is found first. The load is a diode at Ip / 2 - Ib, the pair's source sits a VGS below vcm, and the tail's and the bleed's own VDS give their compression. These few steps repeat until they agree to 0.1 %. A UT/R core scales Ip with absolute temperature, with the slope factor of its device and with its resistor. The resistor follows either the law written in the kit's model file or the one that ngspice applies (see the design review, B5).

| row | prediction |
|---|---|
| idd, idd_floor | tail, bleed reference, every copy of the loads (B + f + k), the constant currents into the outputs and the standing correction that absorbs them, the common-mode sense tail and its followers, and the core with the tail's reference branch, each as the design's own fraction of Ip |
| idd_mc | worst of 40 fixed-seed samples of every matched device. The loop balances the outputs, so the subtractor copies see their own errors at zero input, and A passes the positive part into the tail. |
| gain | 2 B s gm1 over the output conductance of both output devices |
| ugf | crossover of the open loop, with the load pole and the feed doublet, on 1 pF and the output's own drains and gates |
| phase_margin | the same loop in unity feedback, where the pair's gates load each output |
| cm_phase_margin | sense transconductance through the cm mirror node and the feed node into the output; with the drawn sense, the followers' gain, the (1 + r) of the subtracted reference copy and the pole of the averaging node (half the resistor with the poly's own capacitance and the sense gates) |
| slew_rise, slew_fall | 2 B (Itail - Ib) / C at the tail current where, rising from Ip, the first of the tail, the adaptive mirror, the subtractor copy, the feed copy and the two output devices leaves saturation, with the conducting input 0.3 V from vcm. The current is tried at 16 steps up to 40 Ip and the crossing is interpolated in log current between the last step that holds and the first that fails; a diode that would need more than vdd across it counts as failed at once. The conducting pair device may run in triode. |
| offset_sigma | the plan's formula, each load diode counted once in each of its two copies, with the share s, the bleed mismatch and the split of the common-mode correction |
| offset_systematic | zero, because the circuit is symmetric |
| startup | the time that the constant currents alone take to charge each output, with its load, its drains and the pair's gates, from the pair's rail to vcm, because the loads carry nothing until the pair conducts. It takes the pair's gate capacitance at its quiescent bias, above its value while the pair is off, so it errs long (28.7 us predicted against 19.8 us in a transient at ss, -40 C, `tests/flow/test_startup_charge.py`) |

The share s is gm of the load over all conductance on the load node (load, pair, bleed), taken at the pair's own VDS. The load pole counts the gates of every copy on the node and the drain junctions of the pair, the bleed and the load, from the kit's junction parameters with 0.29 um of diffusion beyond the gate. Threshold mismatch comes from our own fit with its geometry term (see the notes on the device tables).

Each prediction also gives the vcm window at every corner point, with the bound that sets each side: the tail and the pair's drain for the input, the output devices for a 0.3 V swing. The 40 samples give an offset sigma of their own, which a flow test holds within 25 % of the formula.

## Study circuit

The plan's study circuit was simulated at tt and 27 C with 40 seeds and a Tian probe. The table compares its figures with `make predict`. The UGF there is the loop crossover in unity feedback.

| row of the study | offset sigma (mV) | phase margin (deg) | UGF (MHz) |
|---|---|---|---|
| no bleed, loads 1/8 um | 3.15 against 3.68 (-14 %) | 68.5 against 71.5 | 0.83 against 0.78 (+6 %) |
| beta = 0.75, mirrors 0.5/4 um | 2.65 against 2.74 (-3 %) | 66.2 against 67.1 | 0.72 against 0.77 (-7 %) |
| beta = 0.85, mirrors 0.5/4 um | 2.11 against 2.19 (-4 %) | 59.6 against 61.1 | 0.65 against 0.70 (-7 %) |

The flow tests hold each within 35 %, 10 degrees and 20 %. In the first row the pair sits at 0.08 V of VSD, below the tables' first VDS point, so its gds is read at 0.1 V. That gives s = 0.82 against the 0.77 simulated, which is most of that row's offset error. This case stays in as a listed miss (design review B9). With a pure 1/sqrt(W L) mismatch fit all three offsets came out 16 % low, because the narrow nfet_01v8 mirrors match worse than the fit says. That is why the fit gained its geometry term (B8).

The model also reproduces the plan's hand figures for the bleed: s = 0.686 at 0.178 V of VSD for beta = 0.85 (the plan gives 0.69 at 0.18 V). The PMOS pair's vcm window is bounded by the pair's drain at fs, 85 C (0.838 V) and by the tail at sf, -40 C (0.674 V). With nfet_01v8 loads no window is left, as review P3 says.

## Starting designs

Worst points of `make predict` under the kit's resistor law:

| row | start_nmos_pair | start_pmos_pair |
|---|---|---|
| idd (uA) | 1.90 at fs, 85 C | 1.59 at fs, 85 C |
| idd_mc (uA) | 2.73 at fs, 85 C | 1.95 at sf, 85 C |
| gain (dB) | 49.4 at fs, 85 C | 53.2 at fs, 85 C |
| ugf (MHz) | 1.11 at fs, -40 C | 0.67 at fs, -40 C |
| phase_margin (deg) | 58.6 at ss, -40 C | 57.0 at sf, 27 C |
| cm_phase_margin (deg) | 89.0 at ff, -40 C | 84.0 at ff, 85 C |
| slew (V/us) | 2.87 at fs, 85 C | 1.12 at ss, 85 C |
| offset_sigma (mV) | 3.53 at fs, 85 C | 2.52 at ff, 85 C |

Neither starting design meets every row. They are hand-chosen points that fix the structure of each polarity for the search (see adaptive_ota: sizing both pair polarities). The PMOS design's common-mode diode and copies are 1/8 um, a table width, since the search keeps them as they are. The PMOS pair's vcm of 0.5 V lies outside its window at several corners, and the notes of the prediction name each one.

## Batches

The search predicts a whole population of candidates at once: `design.stack` (or the sizer's own `candidates`) turns them into one design whose numbers are arrays, and `predict.predict_batch` gives every figure as an array with one entry per candidate. A candidate whose bias leaves the tables or does not settle is marked bad with its reason, and the others go on. Each bias pass works only on the candidates that have not settled, so a candidate's figures do not depend on the batch it is in; `predict_point` is a batch of one, and a flow test holds a batch of three designs to their single predictions. The diode curve and the slope factor of each finger size are kept for the life of the process, since a search meets the same sizes again and again.

One full prediction of a starting design (11 rows at 15 corner points) takes 0.36 to 0.42 s on this machine once the tables are loaded, and one of the study circuit 0.19 to 0.23 s (`tests/benchmarks/predict_speed.py` on 2026-12-23, median of 5 repeats each). Loading the tables the first time takes about 6 s.
