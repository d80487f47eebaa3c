* adaptive_ota startup: supply ramps and a dip, outputs held at 0 V, at vdd or at opposite rails
* vcm is the design's own (blocks/adaptive_ota/sized.yaml); a test holds the benches to it.
.param vcm = 0.546
.option noopiter
* Gear integration: under the trapezoidal rule the current of every capacitance on a ramping
* supply rings from one time point to the next, and idd would read 1.0 and 2.8 uA in turn
.option method=gear

* Supply: a 10 us ramp, a 10 ms ramp, or a dip from vdd to a third of it, held 20 us and
* recovered in 10 us. The defaults are the dip's, so that the first operating point is taken at
* the full supply; alterparam sets each case, and the breakpoints stay in order in every case.
.param sup_start = 1
.param sup_low = 0.3333
.param t_fall = 20u
.param t_low = 41u
.param t_rise = 41.001u
.param t_up = 10u
Vvdd vdd 0 pwl(0 {sup_start * vdd} {t_fall} {sup_start * vdd} {t_fall + 1u} {sup_low * vdd}
+ {t_low} {sup_low * vdd} {t_rise} {sup_low * vdd} {t_rise + t_up} {vdd})
Vvcm vcm 0 {vcm}
Xdut vdd 0 inp inn outp outn vcm cmsp cmsn adaptive_ota

* unity feedback by direct wires
Vfeedp inp outn 0
Vfeedn inn outp 0
Vsensep cmsp outp 0
Vsensen cmsn outn 0
Cloadp outp 0 1p
Cloadn outn 0 1p

* While the supply is below 95 % of vdd, each output is held at 0 V or at the supply, as the
* case asks. The hold is a source with its own breakpoints at the two 95 % crossings, so that it
* lets go exactly where settling is timed from.
.param p_low = 1
.param p_high = 0
.param n_low = 1
.param n_high = 0
.param t_down = {t_fall + 1u * 0.05 / (1 - sup_low)}
.param t_95 = {t_rise + t_up * (0.95 - sup_low) / (1 - sup_low)}
Vhold hold 0 pwl(0 {1 - sup_start} {t_down} {1 - sup_start} {t_down + 1n} 1 {t_95} 1 {t_95 + 1n} 0)
Bhold_p_low hpl 0 V = {p_low} * v(hold)
Bhold_p_high hph 0 V = {p_high} * v(hold)
Bhold_n_low hnl 0 V = {n_low} * v(hold)
Bhold_n_high hnh 0 V = {n_high} * v(hold)
Sp_low outp 0 hpl 0 hold_switch
Sp_high outp vdd hph 0 hold_switch
Sn_low outn 0 hnl 0 hold_switch
Sn_high outn vdd hnh 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
save vdd vcm outp outn vvdd#branch
op
let idd_op = -i(vvdd)
let vcm_op = v(vcm)
let supply_95 = 0.95 * v(vdd)
let worst_us = 0
let unsettled = 0

* start: outputs at 0 V, at vdd, at opposite rails; supply: 10 us ramp, 10 ms ramp, dip
foreach start 0 1 2
  foreach supply 0 1 2
    if $start eq 0
      set start_name = "outputs at 0 V"
      alterparam p_low = 1
      alterparam p_high = 0
      alterparam n_low = 1
      alterparam n_high = 0
    end
    if $start eq 1
      set start_name = "outputs at vdd"
      alterparam p_low = 0
      alterparam p_high = 1
      alterparam n_low = 0
      alterparam n_high = 1
    end
    if $start eq 2
      set start_name = "outputs at opposite rails"
      alterparam p_low = 0
      alterparam p_high = 1
      alterparam n_low = 1
      alterparam n_high = 0
    end
    if $supply eq 2
      set supply_name = "supply dip"
      alterparam sup_start = 1
      alterparam sup_low = 0.3333
      alterparam t_fall = 20u
      alterparam t_low = 41u
      alterparam t_rise = 41.001u
      alterparam t_up = 10u
    else
      alterparam sup_start = 0
      alterparam sup_low = 0
      alterparam t_fall = 1n
      alterparam t_low = 2u
      alterparam t_rise = 3u
    end
    if $supply eq 0
      set supply_name = "10 us ramp"
      alterparam t_up = 10u
    end
    if $supply eq 1
      set supply_name = "10 ms ramp"
      alterparam t_up = 10m
    end
    reset
    if $supply eq 0
      tran 10n 320u 0 50n uic
    end
    if $supply eq 1
      tran 10n 10.4m 9.4m 1u uic
    end
    if $supply eq 2
      tran 10n 360u 0 50n
    end

    * Settled: idd within 10 % of the operating point and under 3 uA, the output common mode
    * within 20 mV of vcm and the differential output within 5 mV of its last value. Each test
    * is a margin that is positive while it fails; the settling time is the last fall of the
    * largest margin through zero, interpolated between time points.
    let v95 = op1.supply_95
    meas tran t_release when v(vdd)=$&v95 rise=last
    let idd = -i(vvdd)
    let vod = v(outp) - v(outn)
    let vod_final = vod[length(vod) - 1]
    let m_idd = abs(idd / op1.idd_op - 1) / 0.1 - 1
    let m_max = idd / 3u - 1
    let m_cm = abs((v(outp) + v(outn)) / 2 - op1.vcm_op) / 0.02 - 1
    let m_vod = abs(vod - vod_final) / 0.005 - 1
    let m_a = (m_idd + m_max + abs(m_idd - m_max)) / 2
    let m_b = (m_cm + m_vod + abs(m_cm - m_vod)) / 2
    let margin = (m_a + m_b + abs(m_a - m_b)) / 2
    let late = time gt t_release
    let last_bad = vecmax((margin gt 0) * late * time)
    let settle_us = 0
    if last_bad gt t_release
      meas tran t_settled when margin=0 fall=last
      let settle_us = (t_settled - t_release) * 1e6
    end
    * a case still outside its bounds in its last 100 us has not settled
    if last_bad gt (time[length(time) - 1] - 100u)
      let op1.unsettled = op1.unsettled + 1
      echo "startup case $start_name, $supply_name: not settled, outside the bounds at $&last_bad s"
    end
    echo "startup case $start_name, $supply_name: settled $&settle_us us after the supply passed 95 %"
    if settle_us gt op1.worst_us
      let op1.worst_us = settle_us
    end
    destroy $curplot
  end
end
setplot op1
if unsettled eq 0
  echo "settle_us = $&worst_us"
end
.endc
.end
