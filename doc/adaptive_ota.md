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
| vcm | input | output common-mode reference, 0.55 V for this sizing; it drives gates only |
| cmsp | input | common-mode sense, wired to outp outside the cell |
| cmsn | input | common-mode sense, wired to outn outside the cell |

## Circuit

**Bias core.** A beta multiplier makes the reference current: a standard-threshold NMOS diode (core_diode), a mirror four times its width (core_mirror) with the xhrpoly resistor in its source, and an LVT PMOS mirror on top. Its current follows n UT ln 4 / R. A copy of the PMOS mirror (tail_feed) feeds the tail's reference diode (tail_ref), so the large NMOS bank of the tail, the replica, the common-mode tail and the follower sinks hangs on its own node and the core's nodes stay small. The core draws 0.370 Ip with the reference branch. The core resistor (110.322 um of 0.35 um xhrpoly, 0.813 Mohm) was set by `make size` from operating points of the netlist so that the tail carries Ip = 0.4003 uA at tt and 27 C.

**Start-up.** Until the core runs, the kicker (startup_kick) drives the core's diode from vdd. A copy of the core's PMOS current (startup_sense) then charges the MOS capacitor (startup_cap) to vdd, which turns the kicker off, so nothing flows once the core runs, and the zero-current state is no DC solution.

**Constant currents into the outputs.** Two more copies of the core's PMOS mirror (out_source) push 44.5 nA at tt, 27 C into each output. A block that powers up in unity feedback with both outputs at 0 V has its pair off, and these currents alone charge each output, with its load and about 2.8 pF of pair gate, until the pair conducts. In normal operation the common-mode loop absorbs them.

**Pair, tail and bleed.** The LVT NMOS pair (34 fingers of 4/1.265 um a side) runs in weak inversion from the tail. The replica of the tail draws Ib = beta Ip / 2 (beta = 0.519) through the PMOS bleed diode, which the bleed devices copy into each pair drain. The replica's cascode (replica_cascode) runs at the pair's current density with its gate on vcm, so the replica's drain sits at the tail node's voltage and the bleed compresses with the tail.

**Loads and outputs.** Each load diode drives its own output's source (out_load, B = 1), a feed copy to the feed diode of the other output's sink (feed_copy and feed_diode, f = 1), and the subtractor copy of its own side (sub_copy, k = 0.5), so four gates sit on each load node.

**Subtractors.** Each subtractor node takes its own side's copy from sub_copy and the other side's from the far feed diode (sub_feed_copy, k / f of it). The positive remainder flows into sub_diode, whose mirror of ratio A / k = 4 drains into the tail node, so the tail carries Ip + A |IL1 - IL2|. Because the feed diodes also carry the common-mode correction, the subtractors see a dead zone of that correction over f (41.9 nA of pair current at tt, 27 C), which keeps small copy errors from adding tail current. The DC-sweep check compares the drawn subtractors with the derived law at three temperatures (Subtractor law of the adaptive OTA, section DC sweep of the drawn circuit).

**Common-mode sense and feedback.** Native followers (nfet_03v3_nvt, whose threshold is near zero) copy cmsp, cmsn and vcm with the same level shift. Two xhrpoly resistors (20.5 Mohm each) between the cmsp and cmsn followers make their average, and one LVT pair (cm_sense, tail cm_tail at 0.259 Ip) compares it with the vcm follower. The average is linear in the outputs over the full 0.6 V differential swing, which a sense pair on the outputs themselves is not (design review S3 and P4). The sense pair's average-side drain feeds the cm diode, and a copy of its reference side (cm_ref_copy, ratio 1/5 of cm_ref_diode) is subtracted there, so the pair stays balanced while the cm diode carries the standing correction. The cm copies steer the correction into the two feed diodes only. The followers draw 0.333 Ip beside the sense tail.

## Devices

Currents are those of the prediction at tt and 27 C, for one instance of the group. A test holds this table to `blocks/adaptive_ota/sized.yaml`.

| group | instances | device | W (um) | L (um) | fingers | current (nA) |
|---|---|---|---|---|---|---|
| pair | 2 | nfet_01v8_lvt | 4 | 1.265 | 34 | 194.1 |
| tail | 1 | nfet_01v8 | 1 | 5.78 | 27 | 388.2 |
| replica | 1 | nfet_01v8 | 1 | 5.78 | 7 | 100.3 |
| bleed_diode | 1 | pfet_01v8_lvt | 2 | 5.21 | 4 | 100.6 |
| bleed | 2 | pfet_01v8_lvt | 2 | 5.21 | 4 | 100.3 |
| load | 2 | pfet_01v8_lvt | 2 | 1.765 | 2 | 93.8 |
| out_load | 2 | pfet_01v8_lvt | 2 | 1.765 | 2 | 98.9 |
| feed_copy | 2 | pfet_01v8_lvt | 2 | 1.765 | 2 | 99.7 |
| sub_copy | 2 | pfet_01v8_lvt | 2 | 1.765 | 1 | 49.0 |
| feed_diode | 2 | nfet_01v8 | 1 | 1.66 | 4 | 138.3 |
| out_feed | 2 | nfet_01v8 | 1 | 1.66 | 4 | 139.4 |
| sub_feed_copy | 2 | nfet_01v8 | 1 | 1.66 | 2 | 70.4 |
| sub_diode | 2 | nfet_01v8 | 1 | 3.275 | 1 | 0.0 |
| sub_mirror | 2 | nfet_01v8 | 1 | 3.275 | 4 | 0.0 |
| cm_sense | 2 | nfet_01v8_lvt | 4 | 1 | 4 | 51.9 |
| cm_diode | 1 | pfet_01v8_lvt | 1 | 2 | 1 | 41.5 |
| cm_copy | 2 | pfet_01v8_lvt | 1 | 2 | 1 | 43.4 |
| core_diode | 1 | nfet_01v8 | 1 | 4 | 2 | 59.3 |
| core_mirror | 1 | nfet_01v8 | 1 | 4 | 8 | 59.3 |
| core_load_diode | 1 | pfet_01v8_lvt | 1 | 8 | 4 | 59.3 |
| core_load | 1 | pfet_01v8_lvt | 1 | 8 | 4 | 59.3 |
| tail_feed | 1 | pfet_01v8_lvt | 1 | 8 | 2 | 29.7 |
| tail_ref | 1 | nfet_01v8 | 1 | 5.78 | 2 | 29.7 |
| startup_sense | 1 | pfet_01v8_lvt | 1 | 8 | 1 | 0.0 |
| startup_kick | 1 | pfet_01v8_lvt | 0.42 | 4 | 1 | 0.0 |
| startup_cap | 1 | nfet_01v8 | 2 | 2 | 2 | 0.0 |
| out_source | 2 | pfet_01v8_lvt | 1 | 8 | 3 | 44.5 |
| replica_cascode | 1 | nfet_01v8_lvt | 4 | 1.265 | 18 | 100.6 |
| follower | 2 | nfet_03v3_nvt | 1 | 0.9 | 6 | 44.5 |
| follower_ref | 1 | nfet_03v3_nvt | 1 | 0.9 | 6 | 44.5 |
| follower_sink | 3 | nfet_01v8 | 1 | 5.78 | 3 | 44.5 |
| cm_tail | 1 | nfet_01v8 | 1 | 5.78 | 7 | 103.8 |
| cm_ref_diode | 1 | pfet_01v8_lvt | 1 | 2 | 5 | 51.9 |
| cm_ref_copy | 1 | pfet_01v8_lvt | 1 | 2 | 1 | 10.4 |

| resistor | instances | device | w (um) | l (um) | value at tt, 27 C |
|---|---|---|---|---|---|
| core_resistor | 1 | xhrpoly | 0.35 | 110.322 | 0.813 Mohm |
| cm_resistor | 2 | xhrpoly | 0.35 | 2775.44 | 20.47 Mohm |

## Measured on the schematic

`signoff run signoff/adaptive_ota.toml` on 2026-12-23 judged the five rows of the dc bench on this schematic at all 15 corner points, the mismatch rows on 40 samples each. The block has no layout yet, so no row is judged on an extracted netlist. The predictions are those of `make size` (seed 20261223) as drawn, with the kit's own resistor law.

| row | limit | measured, worst | at | predicted there | predicted, worst |
|---|---|---|---|---|---|
| idd | at most 3 uA | 2.254 uA | fs, 85 C | 2.127 uA | 2.127 uA at fs, 85 C |
| idd_mc | at most 3 uA | 2.602 uA | fs, 85 C, sample 14 | 2.226 uA | 2.226 uA at fs, 85 C |
| idd_floor | at least 0.2 uA | 1.028 uA | sf, -40 C | 0.994 uA | 0.981 uA at fs, -40 C |
| offset_sigma | at most 3 mV | 1.922 mV | sf, 85 C | 2.490 mV | 2.796 mV at fs, 85 C |
| offset_systematic | within 1 mV | below 1e-7 mV | every point | 0 | 0 |

The offset prediction is 28 to 51 % above the measurement over the 15 points, and the supply current prediction is 34 % low at fs, -40 C, where the drawn core carries more than its law says. ngspice holds xhrpoly flat with temperature, while the kit's law that the sizer uses lets it fall (design review B5), which accounts for part of the supply current's error; with the simulator's law only fs, -40 C stays beyond 20 %. The comparisons stand in `signoff/pending` under `gates:`.

The dc bench (`benches/adaptive_ota/dc.spice`) closes unity feedback by direct wires and reads the offset as the differential output over the closed-loop gain, which `.tf` gives from a zero-volt source in the inp wire. A copy of the bench with 5 mV in that source reads back 5.00 mV (`tests/flow/test_dc_bench.py`).

## Rules for the parts not built yet

The startup bench closes unity feedback with direct wires (outp to inn, outn to inp). Ideal sources around vcm must not be used there, because they hide the state in which the outputs rest at 0 V with the pair off. It runs the 10 us supply ramp, a 10 ms ramp and a supply dip with recovery, from outputs at 0 V, at vdd and at opposite rails, and prints settle_us once, as the worst case, and only when every case settles.

cmsp and cmsn are wired to outp and outn outside the cell, and the loop bench places its common-mode probe in those two wires. A probe in the output-to-input wires would measure the path through the input common mode, the tail and both loads, which cancels at each output and has no crossover.

The slew bench holds each level for 100 us and voids the run if, over the last 10 us of either level, the output common mode leaves vcm by more than 20 mV, idd is not within 10 % of its operating-point value, or the differential output is not within 5 mV of its final value.
