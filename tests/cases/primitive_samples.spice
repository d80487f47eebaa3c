* primitive_samples: our MOS primitives at the edges of their range, each on its own pins

.subckt primitive_samples g1 s1 d1 g2 s2 d2 g3 s3 d3 g4 s4 d4 vdd vss
XM1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
XM2 d2 g2 s2 vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=4
XM3 d3 g3 s3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1
XM4 d4 g4 s4 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=3
.ends primitive_samples
