* wells, as Magic would extract it
.subckt wells in vdd vss
X0 pw in pw pw sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 vdd vss 17.1376f
Cw1 vdd pw 5.66e-15
Cw2 xboot_t vss 2.44e-15
Cw3 in vss 1e-16
Cw4 xboot_b vdd 2.39e-15
.ends wells
