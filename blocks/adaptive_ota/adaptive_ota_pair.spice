* adaptive_ota_pair: PMOS input pair and tail of the adaptive-biased OTA
* Sizes are the pair and tail of blocks/adaptive_ota/sized.yaml. The pair sits in its own n-well
* on tail, the tail in a second n-well on vdd, and vss is the substrate's p-tap ring.
* XMD is the four dummies beside two-finger units: gate, sides and body on tail, so they never
* conduct. XMDA and XMDB are the dummies beside the single fingers: gate on tail and the single's
* drain on both sides, so they carry no current either.

.subckt adaptive_ota_pair inp inn d1 d2 tail vbp vdd vss
XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=74 L=1.215 nf=37
XM2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=74 L=1.215 nf=37
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=68 L=5.885 nf=34
XMD tail tail tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=1.215 nf=4
XMDA d1 tail d1 tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1.215 nf=1
XMDB d2 tail d2 tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1.215 nf=1
.ends adaptive_ota_pair
