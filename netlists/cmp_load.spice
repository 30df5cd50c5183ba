* cmp_load comparator input in reset
.subckt cmp_load in vdd vss
xn vdd in vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp vss in vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw in vss 20f $ estimated routing
.ends cmp_load
