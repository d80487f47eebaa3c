* gm/ID of one input device of adaptive_ota_pair at 0.2 uA, tt, 27 C (ngspice -b doc/runs/adaptive_ota_pair_gmid.spice)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=10.4 L=2.55 nf=8
Vd d 0 0.6
Vg g 0 0.3
.control
set ngbehavior=hsa
dc vg 0.05 0.5 0.0005
let idd = -i(vd)
let gmid = deriv(idd) / idd
meas dc vgs find v(g) when idd=2e-7
meas dc gm_over_id find gmid when idd=2e-7
.endc
.end
