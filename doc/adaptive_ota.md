# adaptive_ota

Block 1 is the adaptive-biased OTA of the thesis Adaptive Bias and Class AB Operational Amplifier Topologies for Sigma Delta Converters (section 3.2.6), made fully differential for a 1.2 V supply and at most 3 uA of supply current. The block carries its own bias, so the supply current counts everything it draws. Every binding row holds with 1 pF on each output at the five process corners and at -40, 27 and 85 C.

The schematic, `blocks/adaptive_ota/adaptive_ota.spice`, is rendered by `make netlist` from the sized design in `blocks/adaptive_ota/sized.yaml`, which `make size` writes after sizing both pair polarities and simulating each (adaptive_ota: sizing both pair polarities, section Confirmation by simulation). The confirmation chose the PMOS input pair, and every device group of the sizer is one instance, or one on each side.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.2 V |
| vss | supply | ground and the substrate |
| inp | input | positive input; in unity feedback its common mode is vcm |
| inn | input | negative input |
| outp | output | positive output, 1 pF load |
| outn | output | negative output, 1 pF load |
| vcm | input | output common-mode reference, 0.546 V for this sizing; the outputs' common mode follows it while the cm diode conducts; it drives gates only |
| cmsp | input | common-mode sense, wired to outp outside the cell |
| cmsn | input | common-mode sense, wired to outn outside the cell |

## Circuit

The circuit is the mirror image of the NMOS-pair one, every amplifier device and rail swapped, except for the bias core, the start-up and the common-mode followers, where the mirror image does not work at 1.2 V (next section).

**Bias core.** A beta multiplier makes the reference current: a standard-threshold NMOS diode (core_diode), a mirror four times its width (core_mirror) with the core resistor in its source, and an LVT PMOS mirror on top. Its current follows n UT ln 4 / R, so every current of the block follows the resistor's temperature law. The resistor is p+ poly (res_high_po, 325 ohm/sq, +0.51e-3 /K), not xhrpoly (2000 ohm/sq, -2.47e-3 /K): R is then nearly flat, Ip follows UT, and the pair's gm in weak inversion, Ip / (n UT), hardly moves with temperature. In the dc bench's operating point at tt (2026-12-24), the tail carries 1.41 times its 27 C current at 85 C and 0.64 of it at -40 C with the earlier xhrpoly under the kit's law, against 1.18 and 0.79 with p+ poly, so the UGF at -40 C is no longer bought with supply current at 85 C. A one-finger copy of the NMOS diode (tail_feed) sinks the current of the PMOS reference diode (tail_ref), so the PMOS bank of the tail, the replica and the common-mode tail hangs on its own node. The core draws 0.294 Ip with the reference branch. The core resistor (812.693 um of 0.35 um p+ poly, 0.810 Mohm) was set by `make size` from operating points of the netlist so that the tail carries Ip = 0.5311 uA at tt and 27 C.

**Start-up.** Until the core runs, the kicker (startup_kick) drives the core's diode from vdd. A copy of the core's PMOS current (startup_sense) then charges the MOS capacitor (startup_cap) to vdd, which turns the kicker off, so nothing flows once the core runs, and the zero-current state is no DC solution.

**Constant currents out of the outputs.** Two copies of the core's NMOS diode (out_source) sink 31.2 nA at tt, 27 C from each output to vss, which pulls both outputs towards the PMOS pair's on state. A block that powers up in unity feedback with both outputs at vdd has its pair off, and these currents alone discharge each output, with its load and the other side's pair gates (0.19 pF at tt, 27 C by the prediction), until the pair conducts. In normal operation the common-mode loop absorbs them.

**Pair, tail and bleed.** The LVT PMOS pair (37 fingers of 2/1.215 um a side) runs in weak inversion from the tail, in its own n-well tied to the tail node. The replica of the tail draws Ib = beta Ip / 2 (beta = 11/17 = 0.647) through the NMOS bleed diode, which the bleed devices copy into each pair drain. The replica's cascode (replica_cascode, in a well of its own) runs at the pair's current density with its gate on vcm, so the replica's drain sits at the tail node's voltage and the bleed compresses with the tail.

**Loads and outputs.** Each NMOS load diode (one finger of 4/1.35 um) drives its own output's sink (out_load, B = 1), a feed copy to the PMOS feed diode of the other output's source (feed_copy and feed_diode, f = 1), and the subtractor copy of its own side (sub_copy, k = 1), so four gates sit on each load node.

**Subtractors.** Each subtractor node takes its own side's copy from sub_copy and the other side's from the far feed diode (sub_feed_copy, k / f of it). The remainder that the sink draws beyond the source flows from sub_diode, whose mirror of ratio A / k = 2 sources into the tail node, so the tail carries Ip + A |IL1 - IL2|. Because the feed diodes also carry the common-mode correction, the subtractors see a dead zone of that correction over f (23.7 nA of pair current at tt, 27 C), which keeps small copy errors from adding tail current. The DC-sweep check compares the drawn subtractors with the derived law at three temperatures (Subtractor law of the adaptive OTA, section DC sweep of the drawn circuit); at -40 C it is a listed miss.

**Common-mode sense and feedback.** Native NMOS followers (nfet_03v3_nvt, whose threshold is near zero) copy cmsp, cmsn and vcm with the same level shift; their sinks (follower_sink) are copies of the core's NMOS diode. Two xhrpoly resistors (14.57 Mohm each) between the cmsp and cmsn followers make their average, and one LVT PMOS pair (cm_sense, in an n-well tied to its common source, tail cm_tail at 0.235 Ip) compares it with the vcm follower. The average is linear in the outputs over the full 0.6 V differential swing, which a sense pair on the outputs themselves is not (design review S3 and P4). The sense pair's average-side drain feeds the NMOS cm diode, and a copy of its reference side (cm_ref_copy, ratio 5/8 of cm_ref_diode) is subtracted there, so the pair stays balanced while the cm diode carries the standing correction. The loop can pull the outputs down only by this standing current, so on a mismatch sample that needs more, the cm diode is cut off and the output common mode sits above vcm. The cm copies pull the correction out of the two PMOS feed diodes only. The followers draw 0.353 Ip beside the sense tail.

## Where the mirror image stops

* The bias core and its start-up stay as in the NMOS-pair circuit. A mirrored beta multiplier needs a PMOS diode and mirror in weak inversion. The standard-threshold PMOS needs 1.0 to 1.25 V of source-gate voltage at 0.2 uA (design review 9), and an LVT PMOS diode stacked on the NMOS load leaves the resistor almost no headroom at ss, -40 C. So the core's NMOS diode, not its PMOS mirror, feeds the PMOS tail bank.
* The constant currents into the outputs turn into sinks to vss.
* The common-mode sense keeps its native NMOS followers. Their sources sit about 40 mV above vcm, because the native device's VGS is negative at these currents, so the PMOS sense pair's common source sat at 0.85 V, which left the sense tail 0.35 V, at tt, 27 C in the first PMOS-pair design (vcm = 0.534 V).

The predictor takes the followers and the sense pair of both polarities in real volts: a follower's drain on vdd, its gate at vcm and its source a VGS away with the body effect of that source voltage, and the sense pair's source from its own side of the followers. `tests/flow/test_follower_bias.py` holds the follower's VDS and VSB within 20 mV of a fresh operating point at tt, 27 C for the NMOS-pair and the PMOS-pair case designs (`tests/cases/sized_nmos_pair.yaml` and `sized_pmos_pair.yaml`).

`make size` renders the NMOS-pair design of its kept round as well, in `build/adaptive_ota/nmos_pair/`, so that both polarities are simulated on the same footing; its devices and figures stand in the sizing page.

## Devices

Currents are those of the prediction at tt and 27 C, for one instance of the group. A test holds this table to `blocks/adaptive_ota/sized.yaml`.

| group | instances | device | W (um) | L (um) | fingers | current (nA) |
|---|---|---|---|---|---|---|
| pair | 2 | pfet_01v8_lvt | 2 | 1.215 | 37 | 264.9 |
| tail | 1 | pfet_01v8_lvt | 2 | 5.885 | 34 | 529.7 |
| replica | 1 | pfet_01v8_lvt | 2 | 5.885 | 11 | 170.7 |
| bleed_diode | 1 | nfet_01v8 | 2 | 3.955 | 3 | 171.4 |
| bleed | 2 | nfet_01v8 | 2 | 3.955 | 3 | 170.7 |
| load | 2 | nfet_01v8 | 4 | 1.35 | 1 | 94.2 |
| out_load | 2 | nfet_01v8 | 4 | 1.35 | 1 | 95.2 |
| feed_copy | 2 | nfet_01v8 | 4 | 1.35 | 1 | 98.5 |
| sub_copy | 2 | nfet_01v8 | 4 | 1.35 | 1 | 96.2 |
| feed_diode | 2 | pfet_01v8_lvt | 1 | 2.385 | 2 | 125.4 |
| out_feed | 2 | pfet_01v8_lvt | 1 | 2.385 | 2 | 128.4 |
| sub_feed_copy | 2 | pfet_01v8_lvt | 1 | 2.385 | 2 | 127.6 |
| sub_diode | 2 | pfet_01v8_lvt | 1 | 2.135 | 1 | 0.0 |
| sub_mirror | 2 | pfet_01v8_lvt | 1 | 2.135 | 2 | 0.0 |
| cm_sense | 2 | pfet_01v8_lvt | 4 | 1 | 4 | 62.5 |
| cm_diode | 1 | nfet_01v8 | 1 | 2 | 1 | 23.4 |
| cm_copy | 2 | nfet_01v8 | 1 | 2 | 1 | 24.5 |
| follower | 2 | nfet_03v3_nvt | 1 | 0.9 | 6 | 62.5 |
| follower_ref | 1 | nfet_03v3_nvt | 1 | 0.9 | 6 | 62.5 |
| cm_ref_diode | 1 | nfet_01v8 | 1 | 2 | 8 | 62.5 |
| cm_ref_copy | 1 | nfet_01v8 | 1 | 2 | 5 | 39.1 |
| core_diode | 1 | nfet_01v8 | 1 | 4 | 2 | 62.5 |
| core_mirror | 1 | nfet_01v8 | 1 | 4 | 8 | 62.5 |
| core_load_diode | 1 | pfet_01v8_lvt | 1 | 8 | 4 | 62.5 |
| core_load | 1 | pfet_01v8_lvt | 1 | 8 | 4 | 62.5 |
| tail_feed | 1 | nfet_01v8 | 1 | 4 | 1 | 31.2 |
| tail_ref | 1 | pfet_01v8_lvt | 2 | 5.885 | 2 | 31.2 |
| startup_sense | 1 | pfet_01v8_lvt | 1 | 8 | 1 | 0.0 |
| startup_kick | 1 | pfet_01v8_lvt | 0.42 | 4 | 1 | 0.0 |
| startup_cap | 1 | nfet_01v8 | 2 | 2 | 2 | 0.0 |
| out_source | 2 | nfet_01v8 | 1 | 4 | 1 | 31.2 |
| replica_cascode | 1 | pfet_01v8_lvt | 2 | 1.215 | 24 | 171.4 |
| follower_sink | 3 | nfet_01v8 | 1 | 4 | 2 | 62.5 |
| cm_tail | 1 | pfet_01v8_lvt | 2 | 5.885 | 8 | 125.0 |

| resistor | instances | device | w (um) | l (um) | value at tt, 27 C |
|---|---|---|---|---|---|
| core_resistor | 1 | p+ poly (res_high_po) | 0.35 | 812.693 | 0.8095 Mohm |
| cm_resistor | 2 | xhrpoly | 0.35 | 1975.69 | 14.57 Mohm |

## Measured on the schematic

`signoff run signoff/adaptive_ota.toml` on 2026-12-24 (16:31 UTC) judged every binding row on this schematic at all 15 corner points, the mismatch rows on 40 samples each. The block has no layout yet, so no row is judged on an extracted netlist. The predictions are the uncorrected ones of `make size` (seed 20261223) as drawn, with the kit's own resistor law, as `blocks/adaptive_ota/sized.yaml` holds them.

| row | limit | measured, worst | at | predicted there | predicted, worst |
|---|---|---|---|---|---|
| idd | at most 3 uA | 2.464 uA | fs, 85 C | 2.243 uA | 2.243 uA at fs, 85 C |
| idd_mc | at most 3 uA | 2.869 uA | fs, 85 C, sample 15 | 2.401 uA (mean plus 3 sigma) | 2.401 uA at fs, 85 C |
| idd_floor | at least 0.2 uA | 1.462 uA | fs, -40 C | 1.489 uA | 1.392 uA at sf, -40 C |
| gain | at least 40 dB | 47.31 dB | fs, 85 C | 47.60 dB | 47.60 dB at fs, 85 C |
| ugf | at least 1 MHz | 1.191 MHz | fs, -40 C | 1.270 MHz | 1.212 MHz at fs, 85 C |
| phase_margin | at least 60 deg | 58.52 deg (misses) | ss, 85 C | 60.44 deg | 60.44 deg at ss, 85 C |
| cm_phase_margin | at least 45 deg | 60.78 deg | ff, 85 C | 57.38 deg | 57.02 deg at ss, 85 C |
| slew_rise | at least 4 V/us | 3.351 V/us (misses) | fs, 85 C | 4.32 V/us | 4.32 V/us at fs, 85 C |
| slew_fall | at least 4 V/us | 3.355 V/us (misses) | fs, 85 C | 4.32 V/us | 4.32 V/us at fs, 85 C |
| offset_sigma | at most 3 mV | 2.415 mV (40 samples) | fs, 85 C | 2.755 mV | 2.755 mV at fs, 85 C |
| offset_systematic | within 1 mV | below 2e-8 mV | every point | 0 | 0 |
| startup | at most 100 us | 314.7 us (misses) | sf, -40 C | 30.97 us | 31.06 us at fs, -40 C |

Four rows miss on the schematic:

* **phase_margin** at 4 of 15 points, 58.52 to 59.94 deg, at 85 C on tt, ss and sf and at tt, 27 C (58.5 to 67.9 deg over all points). The prediction, with the pair's right-half-plane zero at gm / cdg (94 MHz at tt, 27 C for this pair) and the feed path's pole and zeros, reads 60.4 deg at ss, 85 C; the loop model holds the loop bench within 3 deg at 8 of 9 cases of its test. With the drawn adaptive_ota_pair in place of the schematic pair, its wiring capacitance on d1 and d2 takes the margin several degrees lower, and the row misses at nearly every corner point.
* **slew_rise and slew_fall** at fs, 85 C only, 3.35 V/us (3.35 to 8.92 V/us over the points). There the pair sits 39 mV short of saturation by the prediction (VSD 0.094 V, share 0.69), which the sizing page names. The confirmation measures slew at -40 C only, so it did not see this point. With the drawn adaptive_ota_pair in place of the schematic pair, the row misses at sf, -40 C as well.
* **startup** at sf, -40 C: on the 10 ms ramp every start settles 315 us after the supply passes 95 %, when the ramp nears its end, so the block settles only once the supply passes about 1.18 V there. The other cases there settle within 38 us, and the 14 other points within 35 us. The cause is not analysed yet.

The supply current on mismatch samples meets the row on the 40 samples (2.869 uA at worst, at fs, 85 C), but the confirmation measured the samples' mean plus 3 sigma at 3.034 uA on 200 samples there, past the design target of 2.85 uA, so a fresh draw can still read above 3 uA. With the drawn adaptive_ota_pair in place of the schematic pair, the row misses at fs, 85 C (3.228 uA on the worst of the 40 samples). The predicted samples leave out the bias core's own mismatch, which moves Ip and with it every current of the block; 200 samples spread idd by 0.18 to 0.19 uA (one sigma) at each of the four points below.

The offset sigma of 40 samples (the locked row's count) is judged at every point. The confirmation ran 200 samples at the point of the largest predicted sigma, which is also the point where the 40 samples read largest, and `signoff sim signoff/adaptive_ota.toml dc --schematic --corner C --at temp=T --samples 200` on 2026-12-24 (16:40 UTC) ran it and three more points on the committed schematic:

| point | 40 samples (signoff run) | 200 samples | predicted, kit's law |
|---|---|---|---|
| fs, 85 C | 2.415 mV | 2.844 mV | 2.755 mV |
| sf, -40 C | 2.386 mV | 2.79 mV | 2.499 mV |
| ss, -40 C | 2.363 mV | 2.76 mV | 2.513 mV |
| tt, 27 C | 2.216 mV | 2.55 mV | 2.385 mV |

At all four points the 200 samples read 15 to 18 % above the 40, more than the 11 % by which a sigma from 40 samples errs, so these 40 seeds read low on this schematic. Every 200-sample figure misses the design target of 2.5 mV and stays below the limit of 3 mV. The prediction reads 3 to 10 % low.

We compared the predictions with the simulator's resistor law (`nameplate-sizer predict blocks/adaptive_ota/sized.yaml --resistor-law ngspice`) against these measurements point by point. They differ by more than the gates will allow (gm and UGF 20 %, offset sigma 35 %, idd and slew 20 %, gain 3 dB, phase margin 10 degrees) for both slew rows at 7 of 15 points (+30 % at fs, -40 C, -28 % at tt, 85 C), which stand in `signoff/pending` under `gates:` with both figures. The supply current at fs, 85 C reads 9 % above its prediction, because at zero input each subtractor diode conducts a little (13 nA there, mirrored twice into the tail), which the model leaves out: a copy of the netlist with the subtractor mirrors' drains moved from the tail to vdd reads 2.228 uA there (`nameplate-sizer kit-law --flat` on that copy). No gate bounds the start-up row, whose prediction counts only the charging of the outputs and not their approach to vcm through the common-mode loop.

## The kit's resistor law and the drawn pair

ngspice drops tc1 and tc2 of the kit's xhrpoly body, so signoff sees the two averaging resistors flat with temperature; the core's p+ poly it simulates with its law. Our own bench, `nameplate-sizer kit-law` (`make kit-law` with the drawn pair), takes every xhrpoly instance by a copy of the kit's card whose body carries the card's law at the run's temperature, can put the extracted `adaptive_ota_pair` in place of the schematic's pair and tail, and can write every other multi-finger device as its single fingers, as a drawn array extracts. It runs the dc bench at all 15 corner points and the ac bench at every corner at -40 C. `tests/flow/test_kit_law.py` holds idd to at most 3 uA and the UGF to at least 1 MHz in each view, and compares the copied card with the kit's card and the law worked by hand. On 2026-12-24:

| netlist | xhrpoly | largest idd | least UGF |
|---|---|---|---|
| schematic | kit's law | 2.464 uA at fs, 85 C | 1.191 MHz at fs, -40 C |
| drawn pair, the rest as the schematic | kit's law | 2.679 uA at fs, 85 C | 1.072 MHz at sf, -40 C |
| drawn pair, every other device in single fingers | kit's law | 2.616 uA at fs, 85 C | 1.105 MHz at sf, -40 C |

The drawn pair raises idd at fs, 85 C and lowers the UGF at sf and ss, -40 C, because the kit scales each device's corner shift of threshold by the instance's own W and W L: the drawn tail's 2 um fingers take the shift of a 2 um device, while the schematic's tail is one instance of 68 um and tail_ref one of 4 um, so they copy differently at the corners.

## Confirmation

`make size` simulated the best design of each polarity in three rounds (adaptive_ota: sizing both pair polarities, section Confirmation by simulation). No round of either polarity met every design target on the schematic. The NMOS-pair designs miss the slew rows by the widest step in every round they were confirmed (0.52 V/us at sf, -40 C in their best round, against 4.85 V/us predicted there), and their third round could not be calibrated (its cm copies would carry no standing current). On the first sizing at tt, 27 C the cause was seen: at the start of an edge the subtractor diodes sit in their dead zone with no current, and the adaptive current builds up only once the sub-mirror gates have charged. The PMOS pair's first round came closest (least margin -13.8 %, offset_sigma), and its later rounds, searched with the measured corrections, fell further (-101.1 % and -110.0 %), so the first round is kept and built. Its corrections and measurements stand beside the uncorrected predictions in `blocks/adaptive_ota/sized.yaml`.

## Benches

Each bench is a plain ngspice deck in `benches/adaptive_ota/` that signoff runs at every corner point. All of them load each output with 1 pF, take vcm from the sized design (a test holds the five decks to it), and keep their ideal elements in the deck.

| bench | figures | how |
|---|---|---|
| dc | idd_ua, vos_mv | operating point in unity feedback by direct wires; the offset is the differential output over the closed-loop gain that `.tf` gives from a zero-volt source in the inp wire |
| ac | gain_db, ugf_mhz | open loop, with 1 TH inductors in the feedback wires holding the unity-feedback operating point and 1 F capacitors bringing the differential input in; the gain is read at 1 Hz |
| loop | pm_deg, cm_pm_deg | double injection (a series voltage and a shunt current), differential in the output-to-input wires and common mode in the cmsp and cmsn wires, four AC runs |
| slew | sr_rise, sr_fall | 0.6 V differential step up and back in unity feedback, half of it in series with each wire, each level held 100 us; 10 to 90 % of the differential output step |
| startup | settle_us | unity feedback by direct wires, nine cases, the worst one printed |

The loop bench forms the return ratio from the two injections. With vx and vy the return and forward sides under a unit voltage injection and i the current into the forward side under a unit current injection, Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) becomes T = (i - vx) / (vy - i), which stays finite where the forward side draws no current. The phase margin is 180 deg plus the phase of T where its magnitude falls through 1. In unity feedback each output also carries the other side's pair gates (0.19 pF for this design at tt, 27 C by the prediction), so the loop crosses below the open-loop UGF that the ac bench measures.

The slew run is void, and prints no rate, if over the last 10 us of either level the output common mode is more than 20 mV from vcm, idd is more than 10 % from its operating point, or the differential output moves by more than 5 mV. It prints the three held figures (cm_held_mv, idd_held_pct, vod_held_mv) in every run. The common mode may move during an edge.

The startup bench runs three supplies (a 10 us ramp, a 10 ms ramp, and a dip from vdd to a third of it for 20 us with a 10 us recovery) from three starts (outputs at 0 V, at vdd, and at opposite rails). A switch holds each output at its start until the supply passes 95 % of vdd, and settling is timed from that instant. A case has settled once idd lies within 10 % of its operating point and under 3 uA, the output common mode within 20 mV of vcm, and the differential output within 5 mV of its last value, and it stays so to the end of the run. The time is read where the largest of the four margins last falls through zero, between time points. A case that is still outside its bounds in the last 100 us of its run has not settled, and then no settle_us is printed. The transient benches use Gear integration, because under the trapezoidal rule the current of every capacitance on a ramping supply rings from one time point to the next (idd read 1.0 and 2.8 uA in turn at tt, 85 C).

Each bench is tested on a behavioural stand-in (`tests/cases/standin/adaptive_ota.spice`): a fully differential transconductor with set gm, output resistance, second pole, a tanh current limit of its own on each edge, offset, supply current and a common-mode loop of set gain and pole. `tests/flow/test_standin.py` compares every printed figure with its value worked from the stand-in's parameters within 2 % (gain, UGF, both phase margins, both slew rates, offset, idd and settling time). It also runs the slew bench with a slow common-mode loop and a source-to-sink error, which must void the run, and with a fast one and the same edge glitch, which must not. Every bound of the slew and startup benches is tried just inside and just outside, on either level or case.
