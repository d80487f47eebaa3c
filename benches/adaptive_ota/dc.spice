* adaptive_ota dc: operating point in unity feedback, zero differential input
* vcm is the design's own (blocks/adaptive_ota/sized.yaml); a test holds the two equal.
.param vcm = 0.546
* straight to gmin stepping: a plain first Newton pass can throw the xhrpoly bodies far enough
* that their voltage law overflows, which ngspice reports as an error
.option noopiter

Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}
Xdut vdd 0 inp inn outp outn vcm cmsp cmsn adaptive_ota

* unity feedback by direct wires; the zero-volt sources carry no offset of their own
Vfeedp inp outn 0
Vfeedn inn outp 0
* the common-mode sense pins are wired to the outputs outside the cell
Vsensep cmsp outp 0
Vsensen cmsn outn 0
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
op
let idd = -i(vvdd)
let vod = v(outp) - v(outn)
* closed-loop gain from the feedback wire at inp to the differential output
tf v(outp, outn) vfeedp
let idd_ua = op1.idd * 1e6
let vos_mv = op1.vod / transfer_function * 1e3
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"
.endc
.end
