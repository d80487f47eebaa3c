* adaptive_ota slew: a 0.6 V differential step up and back in unity feedback, each level held 100 us
* vcm is the design's own (blocks/adaptive_ota/sized.yaml); a test holds the benches to it.
.param vcm = 0.546
.param step = 0.6
.option noopiter
* Gear integration, as in the startup bench: the trapezoidal rule rings on capacitor currents
.option method=gear

Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}
Xdut vdd 0 inp inn outp outn vcm cmsp cmsn adaptive_ota

* unity feedback with half the step in series with each wire, so the input common mode stays
* that of the outputs; up at 1 us, back at 101 us, 1 ns edges
Vfeedp inp outn pwl(0 0 1u 0 1.001u {step/2} 101u {step/2} 101.001u 0)
Vfeedn inn outp pwl(0 0 1u 0 1.001u {-step/2} 101u {-step/2} 101.001u 0)
Vsensep cmsp outp 0
Vsensen cmsn outn 0
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
op
let idd_op = -i(vvdd)
let vcm_op = v(vcm)
tran 1n 201u 0 5n
let idd = -i(vvdd)
let vod = v(outp) - v(outn)
let cm_error = abs((v(outp) + v(outn)) / 2 - op1.vcm_op)
let idd_error = abs(idd / op1.idd_op - 1)

* levels: before the step, the end of the high level, the end of the low level
meas tran vod_start find vod at=1u
meas tran vod_high find vod at=101u
meas tran vod_low find vod at=201u
let rise = vod_high - vod_start
let fall = vod_high - vod_low
let rise_10 = vod_start + 0.1 * rise
let rise_90 = vod_start + 0.9 * rise
let fall_10 = vod_high - 0.1 * fall
let fall_90 = vod_high - 0.9 * fall
meas tran t_rise_10 when vod=$&rise_10 rise=1 from=1u to=101u
meas tran t_rise_90 when vod=$&rise_90 rise=1 from=1u to=101u
meas tran t_fall_10 when vod=$&fall_10 fall=1 from=101u to=201u
meas tran t_fall_90 when vod=$&fall_90 fall=1 from=101u to=201u

* the last 10 us of each level: common mode, supply current and settling
let settle_high = abs(vod - vod_high)
let settle_low = abs(vod - vod_low)
meas tran cm_high max cm_error from=91u to=101u
meas tran cm_low max cm_error from=191u to=201u
meas tran idd_high max idd_error from=91u to=101u
meas tran idd_low max idd_error from=191u to=201u
meas tran vod_high_spread max settle_high from=91u to=101u
meas tran vod_low_spread max settle_low from=191u to=201u

let sr_rise = 0.8 * rise / (t_rise_90 - t_rise_10) / 1e6
let sr_fall = 0.8 * fall / (t_fall_90 - t_fall_10) / 1e6
* the worse of the two levels
let cm_held_mv = 1e3 * cm_high
if cm_low gt cm_high
  let cm_held_mv = 1e3 * cm_low
end
let idd_held_pct = 100 * idd_high
if idd_low gt idd_high
  let idd_held_pct = 100 * idd_low
end
let vod_held_mv = 1e3 * vod_high_spread
if vod_low_spread gt vod_high_spread
  let vod_held_mv = 1e3 * vod_low_spread
end
echo "cm_held_mv = $&cm_held_mv"
echo "idd_held_pct = $&idd_held_pct"
echo "vod_held_mv = $&vod_held_mv"
if cm_held_mv gt 20
  echo "slew run void: the output common mode is $&cm_held_mv mV from vcm over the last 10 us of a level"
end
if idd_held_pct gt 10
  echo "slew run void: idd is $&idd_held_pct % from its operating point over the last 10 us of a level"
end
if vod_held_mv gt 5
  echo "slew run void: the differential output moves $&vod_held_mv mV over the last 10 us of a level"
end
if (cm_held_mv le 20) and (idd_held_pct le 10) and (vod_held_mv le 5)
  echo "sr_rise = $&sr_rise"
  echo "sr_fall = $&sr_fall"
end
.endc
.end
