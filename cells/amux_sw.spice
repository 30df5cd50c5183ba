* amux_sw bootstrapped channel switch

* Bootstrap driver
* In track: B follows in through MBB, T = B + Cb charge, g = T through MT, RMT and MTF.
* In hold: g, B and pw grounded, Cb recharged to vdd by MC, P and pf tied to T.
.subckt amux_boot in g pw trk trkb vdd vss

* boost capacitor
xcb t b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF, boost ratio 0.93 to 0.97 over corners and inputs

* top-plate devices in the n-well on t
xmc t g vdd t sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills Cb during hold; 0.3 um long, since it drains Cb into vdd while g lags T through the ramp, and longer speeds the ramp at ff_hot
xmt mtd p t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ transfer PMOS, only a switch in series with RMT
xmp3 p g t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds MT off, long so little of Cb leaks through MP1 into b at track start

* ramp resistor
* T - g stays near vdd - Vt through the ramp, so the ramp rate, and with it the track
* current, grows with vdd about as the precharge conductance does. The resistor's well
* sits on b, so its own capacitance rides with the ramp.
xrmt mtd g b sky130_fd_pr__res_high_po w=0.35 l=470 $ 470 kohm sets the ramp of g: shorter lifts hold further over vdd in an up-step, longer delays settling at ss

* fast finish of the boost
* The charging current of Ch leaves through the precharge switch and lifts hold over
* vdd, so g ramps slowly through RMT while samp moves. Once g passes in + Vt, samp is
* near the input and MDET pulls pf down to in: MTF then finishes the boost in about
* a nanosecond, so the switch has its full gate drive for the rest of the track.
xmtf g pf t t sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast transfer PMOS, g reaches T within 2 ns; narrow, so at track end MD pulls g away from T and MPU can turn it off
xmpu pf g t t sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds pf on t in hold and while T - g is over Vt; turns MTF off as g falls, before MD drains Cb through it
xmdet pf g in pw sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so it overcomes MPU only once g is well past in + Vt

* gate preset
* MCUT and MK lift g to about vdd - Vt as track starts, so the slow ramp through RMT begins
* where the T-switch is about to conduct. MK cuts off by itself once g passes the preset.
* MK's gate follows trkb, not trk: trkb rises 1 ns or more after trk falls, when g is
* already low, so its gate never sits at ground under a boosted g. MCUT opens with trk,
* ahead of MD, so no current flows from vdd through MK and MD at the end of track.
xmcut vdd trk preset vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold, so the preset reaches the T-switch's threshold at 1.62 V; 3 um, a wider one only loads trk
xmk preset trkbn g vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ regular threshold, so the preset stops short of the T-switch's threshold at 1.98 V and fast transistors; 2.75 um
xkn trkbn trkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local trkb inverter, one small gate load
xkp trkbn trkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, so the preset of g rises more slowly and kicks p less over vdd
xckb trkbn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, keeps the trkb edge kick on trkbn small

* transfer path to the bottom plate
xmp1 p trk b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the transfer with b at ground, narrow so MBG absorbs the charge of p
xmp2 p g b pw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bootstrapped, keeps p on b

* bottom plate
xmbb in g b pw sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, so b and T keep up with g and the current through RMT holds up to the end of the ramp
xmbg b trkn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ grounds b at track end ahead of g against MBB, holds b down while MP1 turns on; low threshold, since trkn rises slowly and the well must follow b down

* cascoded gate pull-down
xmd1 g vdd xd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps g - xd within vdd
xmd2 xd trkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with MD1 grounds g in hold; 1 um holds g when the well left high through power-up falls

* p-well follows b in track, ground in hold
xmw1 b t pw pw sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ties the well to b; gated by T, which stays a boost above b as both fall, so the well falls with b even when a reset cuts the ramp
xmw2 pw trkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow, so a well left high through power-up falls slowly when trkb rises and does not couple g below ground

* local trk inverter
xin trkn trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow trkn fall keeps MBG on past the MP1 turn-on; longer kicks trkn above vdd
xip trkn trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slows the g and b fall so the well keeps up
xctrk trk vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ slows the trk edges that undershoot the rails
xctrkn trkn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ swamps the kick from trk on trkn, 49 mV over the supply at ff, 1.98 V and -40 C with 2 um
xctrkb trkb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ keeps the trkb fall from undershooting ground
.ends amux_boot

* T-switch
.subckt amux_tsw in samp g pw trkb vss
xma in g mid pw sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 130 ohm at tt, half the switch; wider than 6 um for the settling at ss and 85 C
xmb mid g samp pw sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 130 ohm at tt, half the switch
xms mid trkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt, isolation only
.ends amux_tsw

* One channel
.subckt amux_sw in samp trk trkb vdd vss
xboot in g pw trk trkb vdd vss amux_boot
xtsw in samp g pw trkb vss amux_tsw

* The layout (layout/amux_sw.py) supplies the wiring and the well junctions. Its
* extraction, with the wells at the kit's junction capacitance, is what benches simulate.
.ends amux_sw
