# adaptive_ota

Block 1 is the adaptive-biased OTA of the thesis Adaptive Bias and Class AB Operational Amplifier Topologies for Sigma Delta Converters (section 3.2.6), made fully differential for a 1.2 V supply and at most 3 uA of supply current. The block carries its own bias, so the supply current counts everything it draws. Every binding row holds with 1 pF on each output at the five process corners and at -40, 27 and 85 C.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.2 V |
| vss | supply | ground and the substrate ring |
| inp | input | positive input, common mode 0.6 V |
| inn | input | negative input, common mode 0.6 V |
| outp | output | positive output, 1 pF load |
| outn | output | negative output, 1 pF load |
| vcm | input | output common-mode reference (a gate only) |
| cmsp | input | common-mode sense, wired to outp outside the cell |
| cmsn | input | common-mode sense, wired to outn outside the cell |

## Circuit

A bias core inside the block makes the quiescent tail current Ip (about 0.4 uA at 27 C as a starting figure, rising with temperature because a beta-multiplier core follows UT / R). Its start-up path must draw no static current once the core runs, and the core must have no DC solution at zero current.

The input pair is `nfet_01v8_lvt` in weak inversion, and diode-connected `pfet_01v8_lvt` loads carry the two side currents I1 and I2. Each output is a symmetric-OTA output. A PMOS mirror of one load sources B times its current, and an NMOS mirror, fed from the other side through a PMOS-to-NMOS mirror, sinks B times the other current. Each output therefore drives B (I1 - I2) in either direction, and both edges can slew. The differential gain is 2 B gm1 / (s CL), so with gm1 = 9 uS, B = 1 and 1 pF the differential unity-gain frequency is about 2.9 MHz.

Two current subtractors compare copies of I1 and I2 taken at scale k from their own mirror legs, which keeps them off the signal nodes. Each passes k max(0, I1 - I2), or the reverse, into a mirror of ratio A/k in parallel with the tail. The tail then carries Ip + A |I1 - I2| with A = 2. Near zero input it stays at Ip, and for a large input it grows until the devices leave weak inversion, which supplies the slew current. The weak-inversion law has a pole at an input of n UT ln 3 (about 31 mV at -40 C), beyond which the devices set the current.

The common-mode feedback branch runs at Ip/4. It compares the output common mode, sensed on cmsp and cmsn, with vcm and steers its correction into the two NMOS feed diodes only. A correction that moved both PMOS loads together would cancel at each output, because each output sources the current of one side and sinks that of the other.

## Rules for the parts not built yet

The bias core sources a small constant PMOS current into each output, and the common-mode loop absorbs it in normal operation. Without it, a block in unity feedback that powers up with every node at 0 V has the pair off and the PMOS output mirrors idle, and only leakage charges the loads.

The startup bench closes unity feedback with direct wires (outp to inn, outn to inp). Ideal sources around 0.6 V must not be used there, because they hide the state above.

cmsp and cmsn are wired to outp and outn outside the cell, and the loop bench places its common-mode probe in those two wires. A probe in the output-to-input wires would measure the path through the input common mode, the tail and both loads, which cancels at each output and has no crossover.

The common-mode sensing must work over the full 0.6 V differential output, where the outputs sit 0.3 V either side of vcm. A weak-inversion differential pair at Ip/4 is fully switched there and loses the common mode. The slew bench holds each level for 100 us and voids the run if the output common mode leaves vcm by more than 20 mV.

The startup bench runs the 10 us supply ramp of the specification, a 10 ms ramp and a supply dip with recovery, at every corner and temperature. It prints settle_us once, as the worst case, and only when every case settles. This catches a start-up circuit that fires on a fast ramp but stays off on a slow one.

After each slew edge, idd must return within 10 % of its operating-point value and the differential output must settle within 5 mV of its final value, or the run is void. The startup bench also has a case that starts with the outputs at opposite rails, so that the subtractors fire. Together these catch a block that stays in the high-current state after a step.

## What exists now

The central cell `adaptive_ota_pair` is built. It holds the input pair as a two-row common-centroid array (ABBA over BAAB) with dummy gates at the row ends, the tail device and one p-tap ring. Its sizes come from the hand calculation in the notes on `adaptive_ota_pair`, which reads the LVT NMOS mismatch parameter from the kit's model file. The gm/ID tables and mismatch fits that the sizer reads are built too (see the notes on the device tables). DRC, LVS and extraction of the cell run with `signoff run signoff/adaptive_ota.toml`.

The sizer's model is built. It reads the design targets in `blocks/adaptive_ota/spec.yaml` against the locked limits, derives the subtractor law in sympy (`doc/subtractor.md`), and predicts every binding row of a candidate design at all 15 corner points for either polarity (notes on the prediction). The search over both polarities is built as well (adaptive_ota: sizing both pair polarities): `make size` sizes each polarity with differential evolution on that model and chooses the one whose smallest worst-corner margin is larger. In the run of `make size` on 2026-12-23 (seed 20261223) that is the NMOS pair, at +15.7 % (gain at fs, 85 C). The PMOS pair's best point leaves vcm 0.1 % outside a window only 10 mV wide (fs, 85 C against sf, -40 C), and its smallest margin is +3.7 % at best over the four seeds tried. The chosen devices stand in `blocks/adaptive_ota/sized.yaml`. The rest of the block and its benches are not built yet, so no row of the specification is measured.
