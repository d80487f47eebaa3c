* adaptive_ota ac: open-loop differential gain and unity-gain frequency
* vcm is the design's own (blocks/adaptive_ota/sized.yaml); a test holds the benches to it.
.param vcm = 0.546
.option noopiter

Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}
Xdut vdd 0 inp inn outp outn vcm cmsp cmsn adaptive_ota

* The inductors close unity feedback at DC, so the operating point is the one of the dc bench,
* and open it above a few uHz. The capacitors bring the differential input in.
Lholdp inp outn 1T
Lholdn inn outp 1T
Cinp inp sinp 1
Cinn inn sinn 1
Vinp sinp 0 dc 0 ac 0.5
Vinn sinn 0 dc 0 ac 0.5 180
Vsensep cmsp outp 0
Vsensen cmsn outn 0
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
ac dec 50 0.1 1g
let gain = mag(v(outp) - v(outn))
let gain_dbv = db(v(outp) - v(outn))
meas ac gain_lf find gain_dbv at=1
meas ac ugf_hz when gain=1 fall=1
let gain_db = gain_lf
let ugf_mhz = ugf_hz / 1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
