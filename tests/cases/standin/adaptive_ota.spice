* adaptive_ota stand-in: a behavioural fully differential transconductor for the bench tests.
* Its figures follow by hand from the si_ parameters, which each test sets; never a signed-off cell.
.subckt adaptive_ota vdd vss inp inn outp outn vcm cmsp cmsn

* input pins: a gate capacitance each, so unity feedback loads the outputs as the pair does
Cinp inp vss {si_cin}
Cinn inn vss {si_cin}
Csensep cmsp vss {si_csense}
Csensen cmsn vss {si_csense}

* input offset, with a drift while time lies in [si_drift_from, si_drift_to)
Boffset offset vss V = {si_vos} + {si_drift} * (min(max(time, {si_drift_from}), {si_drift_to}) - {si_drift_from})

* second pole: the differential input into 1 ohm and its capacitor
Bpole vss pole I = v(inp) - v(inn) + v(offset)
Rpole pole vss 1
Cpole pole vss {1 / (2 * 3.141592653589793 * si_fp2)}

* differential output current, a tanh limit of its own on each edge
Bdiff diff vss V = v(pole) > 0 ? {si_ilim_rise} * tanh({si_gm} * v(pole) / {si_ilim_rise})
+ : {si_ilim_fall} * tanh({si_gm} * v(pole) / {si_ilim_fall})

* common-mode loop: the sensed average against vcm through a pole, then a transconductance
* that may differ with the sign of the error
Bsense vss sense I = (v(cmsp) + v(cmsn)) / 2 - v(vcm)
Rsense sense vss 1
Csense sense vss {1 / (2 * 3.141592653589793 * si_fcm)}
Bcm cm vss V = v(sense) > 0 ? {si_gcm_down} * v(sense) : {si_gcm_up} * v(sense)

* source-to-sink error into both outputs: a share of the edge current, a part that follows the
* held differential output, and a step while time lies in [si_cm_from, si_cm_to)
Berror error vss V = {si_err_edge} * abs(v(diff)) + {si_err_held} * abs(v(outp) - v(outn))
+ + ((time >= {si_cm_from}) && (time < {si_cm_to}) ? {si_err_step} : 0)

* outputs and their resistance to vcm
Boutp vss outp I = v(diff) - v(cm) + v(error)
Boutn vss outn I = -v(diff) - v(cm) + v(error)
Rop outp vcm {si_ro}
Ron outn vcm {si_ro}

* supply current: quiescent, a share of the edge current, and a step while time lies in
* [si_idd_from, si_idd_to)
Bsupply vdd vss I = {si_iq} * (1 + ((time >= {si_idd_from}) && (time < {si_idd_to}) ? {si_idd_step} : 0))
+ + {si_iadapt} * abs(v(diff))
.ends adaptive_ota
