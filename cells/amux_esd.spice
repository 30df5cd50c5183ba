* amux_esd secondary ESD stage
.subckt amux_esd pad in vdd vss
xr pad in vss sky130_fd_pr__res_high_po w=2.85 l=1.4 $ 300 ohm, 2.85 um wide for the discharge current
xn in vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate grounded clamp, long for leakage
xp in vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate tied clamp, L 0.5 cuts Ioff 10000x against 0.15
.ends amux_esd
