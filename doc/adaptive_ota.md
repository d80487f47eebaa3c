# adaptive_ota

Block 1 is the adaptive-biased OTA of the thesis Adaptive Bias and Class AB Operational Amplifier Topologies for Sigma Delta Converters (section 3.2.6), made fully differential for a 1.2 V supply and at most 3 uA of supply current. The block carries its own bias, so the supply current counts everything it draws. Every binding row holds with 1 pF on each output at the five process corners and at -40, 27 and 85 C.

The schematic, `blocks/adaptive_ota/adaptive_ota.spice`, is rendered by `make netlist` from the sized design in `blocks/adaptive_ota/sized.yaml`, which `make size` writes (adaptive_ota: sizing both pair polarities). It has an NMOS input pair, and every device group of the sizer is one instance, or one on each side.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.2 V |
| vss | supply | ground and the substrate |
| inp | input | positive input; in unity feedback its common mode is vcm |
| inn | input | negative input |
| outp | output | positive output, 1 pF load |
| outn | output | negative output, 1 pF load |
| vcm | input | output common-mode reference, 0.61 V for this sizing; it drives gates only |
| cmsp | input | common-mode sense, wired to outp outside the cell |
| cmsn | input | common-mode sense, wired to outn outside the cell |

## Circuit

**Bias core.** A beta multiplier makes the reference current: a standard-threshold NMOS diode (core_diode), a mirror four times its width (core_mirror) with the xhrpoly resistor in its source, and an LVT PMOS mirror on top. Its current follows n UT ln 4 / R. A copy of the PMOS mirror (tail_feed) feeds the tail's reference diode (tail_ref), so the large NMOS bank of the tail, the replica, the common-mode tail and the follower sinks hangs on its own node and the core's nodes stay small. The core draws 0.323 Ip with the reference branch. The core resistor (108.98 um of 0.35 um xhrpoly, 0.804 Mohm) was set by `make size` from operating points of the netlist so that the tail carries Ip = 0.4721 uA at tt and 27 C.

**Start-up.** Until the core runs, the kicker (startup_kick) drives the core's diode from vdd. A copy of the core's PMOS current (startup_sense) then charges the MOS capacitor (startup_cap) to vdd, which turns the kicker off, so nothing flows once the core runs, and the zero-current state is no DC solution.

**Constant currents into the outputs.** Two more copies of the core's PMOS mirror (out_source) push 30.5 nA at tt, 27 C into each output. A block that powers up in unity feedback with both outputs at 0 V has its pair off, and these currents alone charge each output, with its load and about 2.8 pF of pair gate, until the pair conducts. In normal operation the common-mode loop absorbs them.

**Pair, tail and bleed.** The LVT NMOS pair (28 fingers of 4/1.54 um a side) runs in weak inversion from the tail. The replica of the tail draws Ib = beta Ip / 2 (beta = 0.516) through the PMOS bleed diode, which the bleed devices copy into each pair drain. The replica's cascode (replica_cascode) runs at the pair's current density with its gate on vcm, so the replica's drain sits at the tail node's voltage and the bleed compresses with the tail.

**Loads and outputs.** Each load diode (5 fingers) drives its own output's source (out_load, B = 0.8), a feed copy to the feed diode of the other output's sink (feed_copy and feed_diode, f = 1), and the subtractor copy of its own side (sub_copy, k = 0.4), so four gates sit on each load node.

**Subtractors.** Each subtractor node takes its own side's copy from sub_copy and the other side's from the far feed diode (sub_feed_copy, k / f of it). The positive remainder flows into sub_diode, whose mirror of ratio A / k = 5 drains into the tail node, so the tail carries Ip + A |IL1 - IL2|. Because the feed diodes also carry the common-mode correction, the subtractors see a dead zone of that correction over f (27.6 nA of pair current at tt, 27 C), which keeps small copy errors from adding tail current. The DC-sweep check compares the drawn subtractors with the derived law at three temperatures (Subtractor law of the adaptive OTA, section DC sweep of the drawn circuit).

**Common-mode sense and feedback.** Native followers (nfet_03v3_nvt, whose threshold is near zero) copy cmsp, cmsn and vcm with the same level shift. Two xhrpoly resistors (14.9 Mohm each) between the cmsp and cmsn followers make their average, and one LVT pair (cm_sense, tail cm_tail at 0.258 Ip) compares it with the vcm follower. The average is linear in the outputs over the full 0.6 V differential swing, which a sense pair on the outputs themselves is not (design review S3 and P4). The sense pair's average-side drain feeds the cm diode, and a copy of its reference side (cm_ref_copy, ratio 4/7 of cm_ref_diode) is subtracted there, so the pair stays balanced while the cm diode carries the standing correction. The cm copies steer the correction into the two feed diodes only. The followers draw 0.387 Ip beside the sense tail.

## The PMOS-pair version

`make size` also draws the PMOS-pair design in full and renders it in `build/adaptive_ota/pmos_pair/`, so that both polarities can be simulated on the same footing. It is the mirror image of the circuit above, with every amplifier device and rail swapped and the pair in its own n-well tied to the tail, except for three parts, where the mirror image does not work at 1.2 V:

* The bias core and its start-up stay as drawn here. A mirrored beta multiplier needs a PMOS diode and mirror in weak inversion. The standard-threshold PMOS needs 1.0 to 1.25 V of source-gate voltage at 0.2 uA (design review 9), and an LVT PMOS diode stacked on the NMOS load leaves the resistor almost no headroom at ss, -40 C. So the core's NMOS diode, not its PMOS mirror, feeds the PMOS tail bank. A one-finger copy of it (tail_feed) sinks the current of the PMOS reference diode (tail_ref), the same share of the core's branch as the NMOS pair's two-finger PMOS copy.
* The constant currents into the outputs turn into sinks to vss, copies of the core's NMOS diode, which pull both outputs towards the PMOS pair's on state.
* The common-mode sense keeps its native NMOS followers, whose sinks are copies of the core's NMOS diode because the tail bank is PMOS there. An LVT PMOS sense pair on the PMOS tail bank compares their average with the vcm follower, in an n-well tied to its common source, with standard-threshold NMOS mirrors below it, and the cm copies pull the correction out of the two PMOS feed diodes. The replica's cascode sits in a well of its own too. The followers' sources sit about 40 mV above vcm, because the native device's VGS is negative at these currents, so the sense pair's common source sits at 0.85 V at tt, 27 C for vcm = 0.534 V, which leaves the sense tail 0.35 V.

The predictor takes the followers and the sense pair of both polarities in real volts: a follower's drain on vdd, its gate at vcm and its source a VGS away with the body effect of that source voltage, and the sense pair's source from its own side of the followers. `tests/flow/test_follower_bias.py` holds the follower's VDS and VSB within 20 mV of a fresh operating point at tt, 27 C for each polarity (0.548 and 0.652 V simulated for this design, 0.623 and 0.577 V for the PMOS-pair one).

## Devices

Currents are those of the prediction at tt and 27 C, for one instance of the group. A test holds this table to `blocks/adaptive_ota/sized.yaml`.

| group | instances | device | W (um) | L (um) | fingers | current (nA) |
|---|---|---|---|---|---|---|
| pair | 2 | nfet_01v8_lvt | 4 | 1.54 | 28 | 232.8 |
| tail | 1 | nfet_01v8 | 0.42 | 11.26 | 31 | 465.7 |
| replica | 1 | nfet_01v8 | 0.42 | 11.26 | 8 | 118.7 |
| bleed_diode | 1 | pfet_01v8_lvt | 2 | 4.01 | 2 | 120.2 |
| bleed | 2 | pfet_01v8_lvt | 2 | 4.01 | 2 | 118.8 |
| load | 2 | pfet_01v8_lvt | 2 | 1.445 | 5 | 114.1 |
| out_load | 2 | pfet_01v8_lvt | 2 | 1.445 | 4 | 98.9 |
| feed_copy | 2 | pfet_01v8_lvt | 2 | 1.445 | 5 | 128.4 |
| sub_copy | 2 | pfet_01v8_lvt | 2 | 1.445 | 2 | 49.6 |
| feed_diode | 2 | nfet_01v8 | 1 | 1.52 | 10 | 152.2 |
| out_feed | 2 | nfet_01v8 | 1 | 1.52 | 8 | 125.4 |
| sub_feed_copy | 2 | nfet_01v8 | 1 | 1.52 | 4 | 62.6 |
| sub_diode | 2 | nfet_01v8 | 4 | 2.545 | 2 | 0.0 |
| sub_mirror | 2 | nfet_01v8 | 4 | 2.545 | 10 | 0.0 |
| cm_sense | 2 | nfet_01v8_lvt | 4 | 1 | 4 | 60.9 |
| cm_diode | 1 | pfet_01v8_lvt | 1 | 2 | 1 | 26.1 |
| cm_copy | 2 | pfet_01v8_lvt | 1 | 2 | 1 | 27.8 |
| follower | 2 | nfet_03v3_nvt | 1 | 0.9 | 6 | 60.9 |
| follower_ref | 1 | nfet_03v3_nvt | 1 | 0.9 | 6 | 60.9 |
| cm_ref_diode | 1 | pfet_01v8_lvt | 1 | 2 | 7 | 60.9 |
| cm_ref_copy | 1 | pfet_01v8_lvt | 1 | 2 | 4 | 34.8 |
| core_diode | 1 | nfet_01v8 | 1 | 4 | 2 | 60.9 |
| core_mirror | 1 | nfet_01v8 | 1 | 4 | 8 | 60.9 |
| core_load_diode | 1 | pfet_01v8_lvt | 1 | 8 | 4 | 60.9 |
| core_load | 1 | pfet_01v8_lvt | 1 | 8 | 4 | 60.9 |
| tail_feed | 1 | pfet_01v8_lvt | 1 | 8 | 2 | 30.5 |
| tail_ref | 1 | nfet_01v8 | 0.42 | 11.26 | 2 | 30.5 |
| startup_sense | 1 | pfet_01v8_lvt | 1 | 8 | 1 | 0.0 |
| startup_kick | 1 | pfet_01v8_lvt | 0.42 | 4 | 1 | 0.0 |
| startup_cap | 1 | nfet_01v8 | 2 | 2 | 2 | 0.0 |
| out_source | 2 | pfet_01v8_lvt | 1 | 8 | 2 | 30.5 |
| replica_cascode | 1 | nfet_01v8_lvt | 4 | 1.54 | 14 | 120.2 |
| follower_sink | 3 | nfet_01v8 | 0.42 | 11.26 | 4 | 60.9 |
| cm_tail | 1 | nfet_01v8 | 0.42 | 11.26 | 8 | 121.8 |

| resistor | instances | device | w (um) | l (um) | value at tt, 27 C |
|---|---|---|---|---|---|
| core_resistor | 1 | xhrpoly | 0.35 | 108.98 | 0.804 Mohm |
| cm_resistor | 2 | xhrpoly | 0.35 | 2026.49 | 14.95 Mohm |

## Measured on the schematic

`signoff run signoff/adaptive_ota.toml` on 2026-12-23 judged every binding row on this schematic at all 15 corner points, the mismatch rows on 40 samples each. The block has no layout yet, so no row is judged on an extracted netlist. The predictions are those of `make size` (seed 20261223) as drawn, with the kit's own resistor law, as `blocks/adaptive_ota/sized.yaml` holds them.

| row | limit | measured, worst | at | predicted there | predicted, worst |
|---|---|---|---|---|---|
| idd | at most 3 uA | 2.787 uA | fs, 85 C | 2.400 uA | 2.400 uA at fs, 85 C |
| idd_mc | at most 3 uA | 3.372 uA (misses) | fs, 85 C, sample 18 | 2.553 uA | 2.553 uA at fs, 85 C |
| idd_floor | at least 0.2 uA | 1.040 uA | sf, -40 C | 1.104 uA | 1.098 uA at fs, -40 C |
| gain | at least 40 dB | 44.16 dB | fs, 85 C | 41.84 dB | 41.84 dB at fs, 85 C |
| ugf | at least 1 MHz | 1.038 MHz | sf, -40 C | 1.156 MHz | 1.124 MHz at fs, -40 C |
| phase_margin | at least 60 deg | 51.82 deg (misses) | fs, -40 C | 63.12 deg | 63.12 deg at fs, -40 C |
| cm_phase_margin | at least 45 deg | 57.78 deg | fs, 27 C | 55.25 deg | 52.54 deg at ss, 85 C |
| slew_rise | at least 4 V/us | 0.270 V/us (misses) | sf, -40 C | 12.45 V/us | 11.59 V/us at fs, 85 C |
| slew_fall | at least 4 V/us | 0.299 V/us (misses) | sf, -40 C | 12.45 V/us | 11.59 V/us at fs, 85 C |
| offset_sigma | at most 3 mV | 1.652 mV | fs, 85 C | 2.741 mV | 2.741 mV at fs, 85 C |
| offset_systematic | within 1 mV | below 1e-7 mV | every point | 0 | 0 |
| startup | at most 100 us | 48.56 us | sf, -40 C | 47.37 us | 47.45 us at ss, -40 C |

This is the sizing that `make size` gives since its search carries the follower sense and the mirror flavours. It differs from the first sizing (34 fingers of 4/1.265 um a side, Ip = 0.400 uA, vcm 0.55 V), which met every dc row on the schematic with 2.60 uA on its worst sample: the search moved Ip to 0.472 uA and its own prediction of the worst sample to 2.93 uA at fs, 85 C (2.6 % short of its design target, 2.55 uA as drawn), and the schematic reads 3.372 uA there.

Four rows miss on the schematic. The supply current on the worst of 40 samples exceeds 3 uA on 10 samples at fs, 85 C. The prediction leaves out the bias core's own mismatch and reads 35 % low on the worst sample at fs. The phase margin lies between 51.82 and 58.29 deg at all 15 points, where the sizer predicts 63.1 to 74.0 deg. Our tables and predictor do not carry the pair's cdg yet, and its right-half-plane zero lags the load node, as the first sized schematic showed while planning. Both slew rates lie between 0.27 and 0.94 V/us against 4 V/us, where the sizer predicts 11.6 to 19.2 V/us. The predictor takes the peak tail current that the subtractor law allows, but at the start of an edge the subtractor diodes sit in their dead zone with no current, and the adaptive current only builds up once the sub-mirror gates have charged. On the first sizing at tt, 27 C the supply current stayed near 2.2 uA for the first 0.3 us of the edge and peaked at 13.8 uA afterwards, once most of the step was done. Part of the step appears at once, because the step source charges the pair's gates (about 0.5 pF on each output) from the load capacitors the moment it switches.

We compared the predictions with the simulator's resistor law (`nameplate-sizer predict blocks/adaptive_ota/sized.yaml --resistor-law ngspice`) against these measurements point by point. They differ by more than the gates will allow (gm and UGF 20 %, offset sigma 35 %, idd and slew 20 %, gain 3 dB, phase margin 10 degrees) for idd at 5 points, ugf at 5, phase_margin at 14, cm_phase_margin at 1, offset_sigma and both slew rows at all 15. Each stands in `signoff/pending` under `gates:` with both figures. The UGF's spread over the process corners (1.04 to 1.91 MHz measured) is wider than the predicted one. No gate bounds the start-up row, whose prediction counts only the charging of the outputs and not their approach to vcm through the common-mode loop.

## Benches

Each bench is a plain ngspice deck in `benches/adaptive_ota/` that signoff runs at every corner point. All of them load each output with 1 pF, take vcm from the sized design (a test holds the five decks to it), and keep their ideal elements in the deck.

| bench | figures | how |
|---|---|---|
| dc | idd_ua, vos_mv | operating point in unity feedback by direct wires; the offset is the differential output over the closed-loop gain that `.tf` gives from a zero-volt source in the inp wire |
| ac | gain_db, ugf_mhz | open loop, with 1 TH inductors in the feedback wires holding the unity-feedback operating point and 1 F capacitors bringing the differential input in; the gain is read at 1 Hz |
| loop | pm_deg, cm_pm_deg | double injection (a series voltage and a shunt current), differential in the output-to-input wires and common mode in the cmsp and cmsn wires, four AC runs |
| slew | sr_rise, sr_fall | 0.6 V differential step up and back in unity feedback, half of it in series with each wire, each level held 100 us; 10 to 90 % of the differential output step |
| startup | settle_us | unity feedback by direct wires, nine cases, the worst one printed |

The loop bench forms the return ratio from the two injections. With vx and vy the return and forward sides under a unit voltage injection and i the current into the forward side under a unit current injection, Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) becomes T = (i - vx) / (vy - i), which stays finite where the forward side draws no current. The phase margin is 180 deg plus the phase of T where its magnitude falls through 1. In unity feedback each output also carries the other side's pair gates (about 0.5 pF), so the loop crosses near 1 MHz while the open-loop UGF of the ac bench is about 1.5 MHz at tt, 27 C.

The slew run is void, and prints no rate, if over the last 10 us of either level the output common mode is more than 20 mV from vcm, idd is more than 10 % from its operating point, or the differential output moves by more than 5 mV. It prints the three held figures (cm_held_mv, idd_held_pct, vod_held_mv) in every run. The common mode may move during an edge.

The startup bench runs three supplies (a 10 us ramp, a 10 ms ramp, and a dip from vdd to a third of it for 20 us with a 10 us recovery) from three starts (outputs at 0 V, at vdd, and at opposite rails). A switch holds each output at its start until the supply passes 95 % of vdd, and settling is timed from that instant. A case has settled once idd lies within 10 % of its operating point and under 3 uA, the output common mode within 20 mV of vcm, and the differential output within 5 mV of its last value, and it stays so to the end of the run. The time is read where the largest of the four margins last falls through zero, between time points. A case that is still outside its bounds in the last 100 us of its run has not settled, and then no settle_us is printed. The transient benches use Gear integration, because under the trapezoidal rule the current of every capacitance on a ramping supply rings from one time point to the next (idd read 1.0 and 2.8 uA in turn at tt, 85 C).

Each bench is tested on a behavioural stand-in (`tests/cases/standin/adaptive_ota.spice`): a fully differential transconductor with set gm, output resistance, second pole, a tanh current limit of its own on each edge, offset, supply current and a common-mode loop of set gain and pole. `tests/flow/test_standin.py` compares every printed figure with its value worked from the stand-in's parameters within 2 % (gain, UGF, both phase margins, both slew rates, offset, idd and settling time). It also runs the slew bench with a slow common-mode loop and a source-to-sink error, which must void the run, and with a fast one and the same edge glitch, which must not. Every bound of the slew and startup benches is tried just inside and just outside, on either level or case.
