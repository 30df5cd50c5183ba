first track after power-up and after a reset

.include netlists/amux_channel.spice
.include netlists/cmp_load.spice

* supply ramps up in 20 ns with rst_n low and the pad live
vdd vdd 0 pwl(0 0 20n 0 40n {vdd})

* source on the pad
* The pad is live at 1.4 V from the start, so the first track after power-up is a
* 1.4 V track. Each later change falls in mid-hold, between the sel0 edges, so the
* tracks run 1.4, 0.4, 1.4 and 0.4 V, then 1.4 V after the reset and 0.4 V.
vsrc src 0 pwl(0 1.4 320n 1.4 320.2n 0.4 420n 0.4 420.2n 1.4 520n 1.4 520.2n 0.4 640n 0.4 640.2n 1.4 1020n 1.4 1020.2n 0.4)
rsrc src pad0 100
cpad pad0 0 1p

* reset, track request and selects through kit inverters
* rst_n is low through power-up and released at 200 ns. It falls again at 620 ns, in the
* hold after the fourth track, and is released at 920 ns. Tracks start at 250, 350, 450,
* 550, 950 and 1050 ns and last 40 ns; sel0 rises 20 ns before each and falls 20 ns after.
vrst rst_s 0 pwl(0 0 200n 0 200.2n {vdd} 620n {vdd} 620.2n 0 920n 0 920.2n {vdd})
vreq req_s 0 pwl(0 0 250n 0 250.2n {vdd} 290n {vdd} 290.2n 0 350n 0 350.2n {vdd} 390n {vdd} 390.2n 0 450n 0 450.2n {vdd} 490n {vdd} 490.2n 0 550n 0 550.2n {vdd} 590n {vdd} 590.2n 0 950n 0 950.2n {vdd} 990n {vdd} 990.2n 0 1050n 0 1050.2n {vdd} 1090n {vdd} 1090.2n 0)
vsel0 sel0_s 0 pwl(0 0 230n 0 230.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 410n {vdd} 410.2n 0 430n 0 430.2n {vdd} 510n {vdd} 510.2n 0 530n 0 530.2n {vdd} 610n {vdd} 610.2n 0 930n 0 930.2n {vdd} 1010n {vdd} 1010.2n 0 1030n 0 1030.2n {vdd} 1110n {vdd} 1110.2n 0)
vdes des_s 0 0
xirst1 rst_s 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_1
xirst2 rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
xireq1 req_s 0 0 vdd vdd req_b sky130_fd_sc_hd__inv_1
xireq2 req_b 0 0 vdd vdd trk_req sky130_fd_sc_hd__inv_4
xisel01 sel0_s 0 0 vdd vdd sel0_b sky130_fd_sc_hd__inv_1
xisel02 sel0_b 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_2
xides1 des_s 0 0 vdd vdd des_b sky130_fd_sc_hd__inv_1
xides2 des_b 0 0 vdd vdd deselect sky130_fd_sc_hd__inv_2

* one channel, the clock generator, the hold stage and the comparator load
xclkgen trk_req rst_n sel0 deselect deselect deselect pre_b rst pre_force_b trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 vdd 0 amux_clkgen
xch0 pad0 samp trk0 trkb0 vdd 0 amux_channel
xhold samp hold pre_b rst pre_force_b vdd 0 amux_hold
cwsamp samp 0 30f $ estimated bus to Ch, as in amux_core
xload hold vdd 0 cmp_load

.control
set num_threads=1
listing e > listing.txt
save all
* Solve with KLU and keep the step at 10 ps, as channel_stress does
option klu
tran 0.01n 1150n 0 10p
set filetype=binary
write first_track.raw all
.endc
.end
