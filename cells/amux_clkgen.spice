* amux_clkgen non-overlapping clock generator
.subckt amux_clkgen trk_req rst_n sel0 sel1 sel2 sel3 pre_b rst pre_force_b trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 vdd vss

* Load the trk_req and rst_n pins
xreq_cap trk_req vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, keeps the sequencer flop's own kick on trk_req within 40 mV of the rails, and a bench inv_4's within 45 mV in the first track after initialisation, when the wide xpre_p_req is off and loads trk_req less; more slows the pre_b rise and spreads the channels' offsets under mismatch
xrst_n_cap rst_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, swamps the kick of the reset driver's own fall on rst_n, 64 mV over the supply at ss_cold from a kit inv_1 without it

* Keep the switching gates in the delay stages small and put the delay in a tail device with its gate on a rail and a capacitor to a rail, so that no fast edge couples a weakly held ramp past the rails.
* Delay the rise for pre_b
xramp1_p ramp1 trk_req vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the fall passes at once
xramp1_n ramp1 trk_req ramp1_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge kicked into the ramp
xramp1_tail ramp1_tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate on vdd, sets the rst to pre_b gap
xramp1_keep ramp1_tail pon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds the tail at ground while the supply ramps, when the tail device's forming channel lifts it over the supply; off in operation
xramp1_cap ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 $ sets the rst to pre_b gap, swamps the kick
xtap1_n tap1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pre_b stack and ramp2
xtap1_p tap1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for balanced edges

* Delay the rise for trkb
xramp2_p ramp2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the fall passes at once
xramp2_n ramp2 tap1 ramp2_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge kicked into the ramp
xramp2_tail ramp2_tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate on vdd, sets the pre_b to trkb gap
xramp2_keep ramp2_tail pon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds the tail at ground while the supply ramps, as xramp1_keep
xramp2_cap ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ sets the pre_b to trkb gap, swamps the kick
xtap2_n tap2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against crowbar on the slow ramp
xtap2_p tap2 ramp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times n, keeps the tap2 rise against its capacitor
xtap2_cap tap2 vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 $ swamps the kick from ramp2, and slows the tap2 fall enough for the stress bench's 50 ps step, which rang 65 mV under ground at ff, 1.98 V, -40 C with 1.41 um and the earlier sizes

* Delay the rise for trk
xramp3_p ramp3 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the fall passes at once
xramp3_n ramp3 tap2 ramp3_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge kicked into the ramp
xramp3_tail ramp3_tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate on vdd, sets the trkb to trk gap
xramp3_keep ramp3_tail pon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds the tail at ground while the supply ramps, as xramp1_keep
xramp3_cap ramp3 vss sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45 $ sets the trkb to trk gap, 0.55 ns at ff, 1.98 V, -40 C; swamps the kick
xtap3_n tap3 ramp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against crowbar on the slow ramp
xtap3_p tap3 ramp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges

* Delay the fall for trkb
xramp4_n ramp4 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the rise passes at once; twice minimum, so trkb falls early enough for the trkb to trk gap at ff, 1.98 V, -40 C
xramp4_p ramp4 tap2 ramp4_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge kicked into the ramp
xramp4_tail ramp4_tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate on ground, keeps trkb low 1 ns past trk at ff
xramp4_keep ramp4_tail pon_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds the tail at vdd while the supply ramps, when the tail device's forming channel draws it below ground; off in operation
xramp4_cap ramp4 vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ keeps trkb low 1 ns past trk at ff, swamps the kick
xtap4_n tap4 ramp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against crowbar on the slow ramp
xtap4_p tap4 ramp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xtap4_cap tap4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ swamps the kick from the fast ramp4 fall
xtap4_inv_n tap4_inv tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives four trkb_gate inputs
xtap4_inv_p tap4_inv tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xtap4_inv_cap tap4_inv vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ swamps the kick from tap4

* Delay the fall for rst
xramp5_n ramp5 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the rise passes at once
xramp5_p ramp5 tap4 ramp5_tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge kicked into the ramp
xramp5_tail ramp5_tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate on ground, sets the trkb to rst gap
xramp5_keep ramp5_tail pon_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds the tail at vdd while the supply ramps, as xramp4_keep
xramp5_cap ramp5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ sets the trkb to rst gap, swamps the kick
xtap5_n tap5 ramp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against crowbar on the slow ramp
xtap5_p tap5 ramp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xtap5_cap tap5 vss sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ swamps the kick from the fast ramp5 fall

* Detect power-up
* Hold rst high, and through init pre_b low, from the start of the supply ramp until por crosses
* the pon threshold, 100 to 155 ns later, so that Ch leaves power-up with vdd across it and not
* with the negative charge the live pads leave on samp.
xpor_p por vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, releases pon 0 to 55 ns after a 100 ns ramp ends
xpor_cap por vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, sets the power-on time with xpor_p
xpon_n pon por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one inverter and three keeper gates
xpon_p pon por vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pon follows vdd while por is low
xpon_b_n pon_b pon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load
xpon_b_p pon_b pon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pon_b at vdd against the kick from rst_src
xpon_b_cap pon_b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ swamps the kick from rst_src

* Initialise
* init is high while rst_n is low or pon_b is still low, and sets pre_force.
xinit_p_req init rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one inverter load
xinit_p_pon init pon_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static after power-up
xinit_n_req init rst_n init_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; next to the output, so the stack node stays on vss while rst_n is low
xinit_n_pon init_stack pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static after power-up
xinit_cap init vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ swamps the kick from the fast rst_n fall, 60 mV under ground at ss_cold without it
xinit_b_n init_b init vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two gate loads
xinit_b_p init_b init vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xinit_b_cap init_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ swamps the kick from the fast init rise

* Keep the precharge on from initialisation to the next track
* pre_force = NOT[init_b AND (pre_force_b OR tap1)]. It is set while init is high and keeps
* itself set until tap1 rises in the next track, when the normal pull-down of pre_b is already
* on, so it clears without a glitch on pre_b. After a reset in mid-track, hold thus stays
* pinned to vdd through the cut channel's trk and trkb edges and after them, while samp rises.
xforce_p_init pre_force init_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shuts xpre_p_pon soon after rst_n falls, before the flop's clear lets trk_req fall far
xforce_p_keep force_stack pre_force_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps pre_force high once init falls; on the rail side, so in operation the stack node never floats at vdd under the tap1 edges
xforce_p_tap pre_force tap1 force_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xforce_n_init pre_force init_b force_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pre_force at ground in operation, with the cap against the kick from pre_src
xforce_n_keep force_foot pre_force_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stack
xforce_n_tap force_foot tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears pre_force well within the track
xforce_b_n pre_force_b pre_force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three gate loads and a cap, static in operation
xforce_b_p pre_force_b pre_force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xforce_cap pre_force vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ swamps the kick from pre_src while pre_force is held by a stack
xforce_b_cap pre_force_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ swamps the kick from the fast pre_force rise, 133 mV over the supply at ss_cold without it and 41 mV with it

* Drive pre_b
* Take the sampling rise straight from trk_req through one wide pfet, so that pre_b leads every other edge.
xpre_p_req pre_b trk_req pre_src vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ fast rise into 220 um of precharge gate
xpre_p_tap pre_b tap1 pre_src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds pre_b high until tap1 rises
xpre_n_req pre_b trk_req pre_stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of two, fast fall into 220 um of precharge gate
xpre_n_tap pre_stack tap1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the stack
xpre_stack_cap vdd pre_stack vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ swamps the kick from tap1 while trk_req is low
xpre_stack_mim pre_stack vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ swamps the kick from trk_req while tap1 is high, and from the tap1 fall that leaves the node floating through the hold
xpre_p_pon pre_src pre_force vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ twice xpre_p_req, keeps the sampling rise fast; cuts both pull-ups from initialisation to the next track
xpre_n_pon pre_b pre_force vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls pre_b low from initialisation to the next track; pulls back the start of a rise that trk_req begins before xpre_p_pon is shut
xpre_cap pre_b vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ swamps the kick from trk_req while pre_b waits for tap1

* Drive rst
* rst stays low while pre_force is high after power-up, so MSU can lift samp, and first rises
* again at the end of the next full track.
xrst_n_req rst trk_req rst_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first edge, 0.17 ns fall at tt
xrst_n_tap rst tap5 rst_src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds rst low until tap5 falls
xrst_n_force rst pre_force rst_src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, releases samp after power-up and at a reset, no speed needed
xrst_p_req rst trk_req rst_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, rst rises last
xrst_p_tap rst_stack tap5 rst_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the stack
xrst_p_force rst_top pre_force vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the stack, keeps the rst rise; on the rail side, where pre_force holds its node at vdd in operation
xrst_stack_cap vss rst_stack vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ swamps the kick from tap5 while trk_req is high
xrst_n_pon rst_src pon_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times xrst_n_req, keeps the first edge fast; cuts every pull-down at power-up
xrst_p_pon rst pon_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds rst high at power-up only, no speed needed
xrst_cap rst vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ swamps the kick from trk_req on the light rst load

* Open the select latches
* The latches are shut from the trk_req rise, ahead of every channel edge, until tap5 falls
* after the last one, so a sel that falls with trk_req (rst_n in mid-track) moves trk and trkb
* only through the timed taps.
xlatch_open_p_req latch_open_stack trk_req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two; trk_req on the rail side, so the stack node is never left floating at vdd under the fast trk_req edge
xlatch_open_p_tap latch_open tap5 latch_open_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
xlatch_open_n_req latch_open trk_req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, shuts the latches 2 ns or more before the first channel edge
xlatch_open_n_tap latch_open tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlatch_shut_n latch_shut latch_open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no timing depends on it
xlatch_shut_p latch_shut latch_open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xlatch_open_cap latch_open vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ slows the latch clock, so its edges kick the latch nodes less
xlatch_shut_cap latch_shut vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ slows the latch clock, so its edges kick the latch nodes less

* Put the latch clock devices next to held_inv and the sel devices on the rails, so that a sel
* edge while the latch is shut moves only the inner node, and no inner node floats at a rail while
* it is open. Each latch closes through a transmission gate from a second inverter, which leaves no
* floating stack node.
* Put the held select next to the output in each trk_gate and trkb_gate stack, so that an unselected
* channel's tap3 and tap4_inv edges move only the inner node.
* Drive trk and trkb from inverters, so that select edges in hold couple only into trk_gate and trkb_gate.
* Latch and gate channel 0
xsel0_cap sel0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, keeps the sequencer flop's own kick on sel within 40 mV of the rails
xlatch_in0_p_sel latch_in_p0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the sel inverter it replaces
xlatch_in0_p_open held_inv0 latch_shut latch_in_p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the latch settles in mid-hold
xlatch_in0_n_open held_inv0 latch_open latch_in_n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the latch settles in mid-hold
xlatch_in0_n_sel latch_in_n0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the sel inverter it replaces
xheld_inv0_cap held_inv0 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ swamps the latch clock kick and slows the held edges
xheld0_n held0 held_inv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while tracking
xheld0_p held0 held_inv0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xlatch_back0_n latch_back0 held0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xlatch_back0_p latch_back0 held0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xlatch_back0_cap latch_back0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ swamps the kick from held while the gate is off and nothing else loads it
xlatch_keep0_n held_inv0 latch_shut latch_back0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xlatch_keep0_p held_inv0 latch_open latch_back0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xtrk_gate0_n_sel trk_gate0 held0 trk_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xtrk_gate0_n_tap trk_stack0 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on tap3
xtrk_gate0_p_sel trk_gate0 held0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate0_p_tap trk_gate0 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_stack0_cap vdd trk_stack0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swamps the kick from tap3
xtrk0_n trk0 trk_gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.17 ns rise, 0.12 ns fall at tt
xtrk0_p trk0 trk_gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges
xtrkb_gate0_p_sel trkb_gate0 held_inv0 trkb_stack0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, drives one inverter
xtrkb_gate0_p_tap trkb_stack0 tap4_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
xtrkb_gate0_n_tap trkb_gate0 tap4_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_gate0_n_sel trkb_gate0 held_inv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_stack0_cap vss trkb_stack0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ swamps the kick from tap4_inv
xtrkb_gate0_cap trkb_gate0 vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 $ swamps the kick from tap4_inv
xtrkb0_n trkb0 trkb_gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.16 ns rise, 0.12 ns fall at tt
xtrkb0_p trkb0 trkb_gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges

* Latch and gate channel 1
xsel1_cap sel1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, keeps the sequencer flop's own kick on sel within 40 mV of the rails
xlatch_in1_p_sel latch_in_p1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the sel inverter it replaces
xlatch_in1_p_open held_inv1 latch_shut latch_in_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the latch settles in mid-hold
xlatch_in1_n_open held_inv1 latch_open latch_in_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the latch settles in mid-hold
xlatch_in1_n_sel latch_in_n1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the sel inverter it replaces
xheld_inv1_cap held_inv1 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ swamps the latch clock kick and slows the held edges
xheld1_n held1 held_inv1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while tracking
xheld1_p held1 held_inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xlatch_back1_n latch_back1 held1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xlatch_back1_p latch_back1 held1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xlatch_back1_cap latch_back1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ swamps the kick from held while the gate is off and nothing else loads it
xlatch_keep1_n held_inv1 latch_shut latch_back1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xlatch_keep1_p held_inv1 latch_open latch_back1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xtrk_gate1_n_sel trk_gate1 held1 trk_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xtrk_gate1_n_tap trk_stack1 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on tap3
xtrk_gate1_p_sel trk_gate1 held1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate1_p_tap trk_gate1 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_stack1_cap vdd trk_stack1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swamps the kick from tap3
xtrk1_n trk1 trk_gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.17 ns rise, 0.12 ns fall at tt
xtrk1_p trk1 trk_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges
xtrkb_gate1_p_sel trkb_gate1 held_inv1 trkb_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, drives one inverter
xtrkb_gate1_p_tap trkb_stack1 tap4_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
xtrkb_gate1_n_tap trkb_gate1 tap4_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_gate1_n_sel trkb_gate1 held_inv1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_stack1_cap vss trkb_stack1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ swamps the kick from tap4_inv
xtrkb_gate1_cap trkb_gate1 vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 $ swamps the kick from tap4_inv
xtrkb1_n trkb1 trkb_gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.16 ns rise, 0.12 ns fall at tt
xtrkb1_p trkb1 trkb_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges

* Latch and gate channel 2
xsel2_cap sel2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, keeps the sequencer flop's own kick on sel within 40 mV of the rails
xlatch_in2_p_sel latch_in_p2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the sel inverter it replaces
xlatch_in2_p_open held_inv2 latch_shut latch_in_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the latch settles in mid-hold
xlatch_in2_n_open held_inv2 latch_open latch_in_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the latch settles in mid-hold
xlatch_in2_n_sel latch_in_n2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the sel inverter it replaces
xheld_inv2_cap held_inv2 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ swamps the latch clock kick and slows the held edges
xheld2_n held2 held_inv2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while tracking
xheld2_p held2 held_inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xlatch_back2_n latch_back2 held2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xlatch_back2_p latch_back2 held2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xlatch_back2_cap latch_back2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ swamps the kick from held while the gate is off and nothing else loads it
xlatch_keep2_n held_inv2 latch_shut latch_back2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xlatch_keep2_p held_inv2 latch_open latch_back2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xtrk_gate2_n_sel trk_gate2 held2 trk_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xtrk_gate2_n_tap trk_stack2 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on tap3
xtrk_gate2_p_sel trk_gate2 held2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate2_p_tap trk_gate2 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_stack2_cap vdd trk_stack2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swamps the kick from tap3
xtrk2_n trk2 trk_gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.17 ns rise, 0.12 ns fall at tt
xtrk2_p trk2 trk_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges
xtrkb_gate2_p_sel trkb_gate2 held_inv2 trkb_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, drives one inverter
xtrkb_gate2_p_tap trkb_stack2 tap4_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
xtrkb_gate2_n_tap trkb_gate2 tap4_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_gate2_n_sel trkb_gate2 held_inv2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_stack2_cap vss trkb_stack2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ swamps the kick from tap4_inv
xtrkb_gate2_cap trkb_gate2 vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 $ swamps the kick from tap4_inv
xtrkb2_n trkb2 trkb_gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.16 ns rise, 0.12 ns fall at tt
xtrkb2_p trkb2 trkb_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges

* Latch and gate channel 3
xsel3_cap sel3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, keeps the sequencer flop's own kick on sel within 40 mV of the rails
xlatch_in3_p_sel latch_in_p3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the sel inverter it replaces
xlatch_in3_p_open held_inv3 latch_shut latch_in_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the latch settles in mid-hold
xlatch_in3_n_open held_inv3 latch_open latch_in_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the latch settles in mid-hold
xlatch_in3_n_sel latch_in_n3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the sel inverter it replaces
xheld_inv3_cap held_inv3 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ swamps the latch clock kick and slows the held edges
xheld3_n held3 held_inv3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while tracking
xheld3_p held3 held_inv3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xlatch_back3_n latch_back3 held3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xlatch_back3_p latch_back3 held3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xlatch_back3_cap latch_back3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ swamps the kick from held while the gate is off and nothing else loads it
xlatch_keep3_n held_inv3 latch_shut latch_back3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xlatch_keep3_p held_inv3 latch_open latch_back3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
xtrk_gate3_n_sel trk_gate3 held3 trk_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xtrk_gate3_n_tap trk_stack3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on tap3
xtrk_gate3_p_sel trk_gate3 held3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_gate3_p_tap trk_gate3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrk_stack3_cap vdd trk_stack3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swamps the kick from tap3
xtrk3_n trk3 trk_gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.17 ns rise, 0.12 ns fall at tt
xtrk3_p trk3 trk_gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges
xtrkb_gate3_p_sel trkb_gate3 held_inv3 trkb_stack3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, drives one inverter
xtrkb_gate3_p_tap trkb_stack3 tap4_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
xtrkb_gate3_n_tap trkb_gate3 tap4_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_gate3_n_sel trkb_gate3 held_inv3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrkb_stack3_cap vss trkb_stack3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ swamps the kick from tap4_inv
xtrkb_gate3_cap trkb_gate3 vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 $ swamps the kick from tap4_inv
xtrkb3_n trkb3 trkb_gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.16 ns rise, 0.12 ns fall at tt
xtrkb3_p trkb3 trkb_gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice n for balanced edges

.ends amux_clkgen
