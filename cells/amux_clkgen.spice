* amux_clkgen non-overlapping clock generator
.subckt amux_clkgen trk_req sel0 sel1 sel2 sel3 pre_b rst trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 vdd vss

* Buffer trk_req for the delay line
xreq_inv_n req_inv trk_req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the long gates off trk_req
xreq_inv_p req_inv trk_req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xreq_buf_n req_buf req_inv vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the 2 um2 gate of ramp1
xreq_buf_p req_buf req_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice n for balanced edges

* Delay the rise for pre_b
xramp1_n ramp1 req_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the rst to pre_b gap
xramp1_p ramp1 req_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the fall passes at once
xtap1_n tap1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pre_b stack and ramp2
xtap1_p tap1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for balanced edges

* Delay the rise for trkb
xramp2_n ramp2 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the pre_b to trkb gap
xramp2_p ramp2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the fall passes at once
xtap2_n tap2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against crowbar on the slow ramp
xtap2_p tap2 ramp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges

* Delay the rise for trk
xramp3_n ramp3 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the trkb to trk gap
xramp3_p ramp3 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the fall passes at once
xtap3_n tap3 ramp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against crowbar on the slow ramp
xtap3_p tap3 ramp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges

* Delay the fall for trkb
xramp4_n ramp4 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the rise passes at once
xramp4_p ramp4 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps trkb low 1 ns past trk at ff
xtap4_n tap4 ramp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against crowbar on the slow ramp
xtap4_p tap4 ramp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xtap4_inv_n tap4_inv tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives four trkb_gate inputs
xtap4_inv_p tap4_inv tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges

* Delay the fall for rst
xramp5_n ramp5 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the rise passes at once
xramp5_p ramp5 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the trkb to rst gap
xtap5_n tap5 ramp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against crowbar on the slow ramp
xtap5_p tap5 ramp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges

* Drive pre_b
* Take the sampling rise straight from trk_req through one wide pfet, so that pre_b leads every other edge.
xpre_p_req pre_b trk_req vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.14 ns rise into the switch gates at tt
xpre_p_tap pre_b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds pre_b high until tap1 rises
xpre_n_tap pre_b tap1 pre_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, 0.25 ns fall at tt
xpre_n_req pre_stack trk_req vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the stack

* Drive rst
xrst_n_req rst trk_req vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first edge, 0.17 ns fall at tt
xrst_n_tap rst tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds rst low until tap5 falls
xrst_p_tap rst tap5 rst_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, rst rises last
xrst_p_req rst_stack trk_req vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the stack

* Put sel next to the output in each trk_gate stack, so that an unselected channel's tap3 edges move only the inner node.
* Drive trk and trkb from inverters, so that sel edges in hold couple only into trk_gate and trkb_gate.
* Gate channel 0
xsel_inv0_n sel_inv0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while tracking
xsel_inv0_p sel_inv0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate0_n_sel trk_gate0 sel0 trk_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xtrk_gate0_n_tap trk_stack0 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on tap3
xtrk_gate0_p_sel trk_gate0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate0_p_tap trk_gate0 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk0_n trk0 trk_gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.17 ns rise, 0.12 ns fall at tt
xtrk0_p trk0 trk_gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges
xtrkb_gate0_p_tap trkb_gate0 tap4_inv trkb_stack0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, drives one inverter
xtrkb_gate0_p_sel trkb_stack0 sel_inv0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
xtrkb_gate0_n_tap trkb_gate0 tap4_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_gate0_n_sel trkb_gate0 sel_inv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb0_n trkb0 trkb_gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.16 ns rise, 0.12 ns fall at tt
xtrkb0_p trkb0 trkb_gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges

* Gate channel 1
xsel_inv1_n sel_inv1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while tracking
xsel_inv1_p sel_inv1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate1_n_sel trk_gate1 sel1 trk_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xtrk_gate1_n_tap trk_stack1 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on tap3
xtrk_gate1_p_sel trk_gate1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate1_p_tap trk_gate1 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk1_n trk1 trk_gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.17 ns rise, 0.12 ns fall at tt
xtrk1_p trk1 trk_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges
xtrkb_gate1_p_tap trkb_gate1 tap4_inv trkb_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, drives one inverter
xtrkb_gate1_p_sel trkb_stack1 sel_inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
xtrkb_gate1_n_tap trkb_gate1 tap4_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_gate1_n_sel trkb_gate1 sel_inv1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb1_n trkb1 trkb_gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.16 ns rise, 0.12 ns fall at tt
xtrkb1_p trkb1 trkb_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges

* Gate channel 2
xsel_inv2_n sel_inv2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while tracking
xsel_inv2_p sel_inv2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate2_n_sel trk_gate2 sel2 trk_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xtrk_gate2_n_tap trk_stack2 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on tap3
xtrk_gate2_p_sel trk_gate2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate2_p_tap trk_gate2 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk2_n trk2 trk_gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.17 ns rise, 0.12 ns fall at tt
xtrk2_p trk2 trk_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges
xtrkb_gate2_p_tap trkb_gate2 tap4_inv trkb_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, drives one inverter
xtrkb_gate2_p_sel trkb_stack2 sel_inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
xtrkb_gate2_n_tap trkb_gate2 tap4_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_gate2_n_sel trkb_gate2 sel_inv2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb2_n trkb2 trkb_gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.16 ns rise, 0.12 ns fall at tt
xtrkb2_p trkb2 trkb_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges

* Gate channel 3
xsel_inv3_n sel_inv3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while tracking
xsel_inv3_p sel_inv3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate3_n_sel trk_gate3 sel3 trk_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xtrk_gate3_n_tap trk_stack3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on tap3
xtrk_gate3_p_sel trk_gate3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate3_p_tap trk_gate3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk3_n trk3 trk_gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.17 ns rise, 0.12 ns fall at tt
xtrk3_p trk3 trk_gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges
xtrkb_gate3_p_tap trkb_gate3 tap4_inv trkb_stack3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, drives one inverter
xtrkb_gate3_p_sel trkb_stack3 sel_inv3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
xtrkb_gate3_n_tap trkb_gate3 tap4_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_gate3_n_sel trkb_gate3 sel_inv3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb3_n trkb3 trkb_gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.16 ns rise, 0.12 ns fall at tt
xtrkb3_p trkb3 trkb_gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges

.ends amux_clkgen
