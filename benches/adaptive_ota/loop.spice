* adaptive_ota loop: differential and common-mode loop gain in unity feedback, double injection
* vcm is the design's own (blocks/adaptive_ota/sized.yaml); a test holds the benches to it.
.param vcm = 0.546
.option noopiter

Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}
Xdut vdd 0 inp inn outp outn vcm cmsp cmsn adaptive_ota
Cloadp outp 0 1p
Cloadn outn 0 1p

* Each probe is a series voltage source from the loop's return side (the output) to its
* forward side, and a current source into the return side. The differential probes sit in the
* output-to-input wires of unity feedback, the common-mode probes in the cmsp and cmsn wires,
* where the common-mode loop closes outside the cell.
Vdp outn inp dc 0 ac 0
Idp 0 outn dc 0 ac 0
Vdn outp inn dc 0 ac 0
Idn 0 outp dc 0 ac 0
Vcp outp cmsp dc 0 ac 0
Icp 0 outp dc 0 ac 0
Vcn outn cmsn dc 0 ac 0
Icn 0 outn dc 0 ac 0

.control
* differential: voltage, then current injection, opposite on the two wires
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
ac dec 50 1 1g
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
alter @idn[acphase] = 180
ac dec 50 1 1g
alter @idp[acmag] = 0
alter @idn[acmag] = 0

* common mode: the same pair of runs, equal on the two wires
alter @vcp[acmag] = 0.5
alter @vcn[acmag] = 0.5
ac dec 50 1 1g
alter @vcp[acmag] = 0
alter @vcn[acmag] = 0
alter @icp[acmag] = 0.5
alter @icn[acmag] = 0.5
ac dec 50 1 1g

* The return ratio from the two injections. With vx and vy the return and forward sides under a
* unit voltage injection (vx - vy = 1) and i the current into the forward side under a unit
* current injection into the return side, Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) reduces to
* T = (i - vx) / (vy - i), which needs no division by i where the forward side takes no current.
let vx_dm = ac1.v(outn) - ac1.v(outp)
let vy_dm = ac1.v(inp) - ac1.v(inn)
let i_dm = ac2.i(vdp) - ac2.i(vdn)
let t_dm = (i_dm - vx_dm) / (vy_dm - i_dm)
let vx_cm = ac3.v(outp) + ac3.v(outn)
let vy_cm = ac3.v(cmsp) + ac3.v(cmsn)
let i_cm = ac4.i(vcp) + ac4.i(vcn)
let t_cm = (i_cm - vx_cm) / (vy_cm - i_cm)

let t_dm_mag = mag(t_dm)
let t_dm_deg = 180 / pi * cph(t_dm)
let t_cm_mag = mag(t_cm)
let t_cm_deg = 180 / pi * cph(t_cm)
meas ac dm_crossover when t_dm_mag=1 fall=1
meas ac dm_phase find t_dm_deg when t_dm_mag=1 fall=1
meas ac cm_crossover when t_cm_mag=1 fall=1
meas ac cm_phase find t_cm_deg when t_cm_mag=1 fall=1
let pm_deg = 180 + dm_phase
let cm_pm_deg = 180 + cm_phase
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
