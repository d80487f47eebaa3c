* adaptive_ota_pair: input pair and tail of the adaptive-biased OTA
* Sizes follow the hand calculation in doc/adaptive_ota_pair.md. Each input device is four
* units of two fingers, eight fingers of 1.3 um in all. XMD is the four dummy gates at the
* row ends: gate on vss, the tail on both sides, so it never conducts.

.subckt adaptive_ota_pair inp inn d1 d2 tail vbn vss
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt W=10.4 L=2.55 nf=8
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt W=10.4 L=2.55 nf=8
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=1.08 L=3 nf=2
XMD tail vss tail vss sky130_fd_pr__nfet_01v8_lvt W=5.2 L=2.55 nf=4
.ends adaptive_ota_pair
