amux_sw gate stress on one channel over power-up and full-scale steps

.include netlists/amux_channel.spice
.include netlists/cmp_load.spice

* supply ramps up with the pad already live
vdd vdd 0 pwl(0 0 20n 0 120n {vdd})

* source on the pad
* The pad is live at 1.4 V through power-up and drops to 0.4 V once the supply is up.
* Each later change falls in mid-hold, 30 ns after trk_req falls and between the sel0
* edges, so the tracks run 0.4, 1.4, 0.4, 1.4 and 0.4 V, and every track after the
* first is a full-scale step from the sample before it.
vsrc src 0 pwl(0 1.4 200n 1.4 200.2n 0.4 320n 0.4 320.2n 1.4 420n 1.4 420.2n 0.4 520n 0.4 520.2n 1.4 620n 1.4 620.2n 0.4)
rsrc src pad0 100
cpad pad0 0 1p

* track request and selects through kit inverters
* Tracks start at 250 + 100 k ns and last 40 ns, after the clock generator's power-on
* state has cleared. sel0 rises 20 ns before each track starts and falls 20 ns after it
* ends, one clk period from either trk_req edge, as the sequencer scans four channels.
vreq req_s 0 pwl(0 0 250n 0 250.2n {vdd} 290n {vdd} 290.2n 0 350n 0 350.2n {vdd} 390n {vdd} 390.2n 0 450n 0 450.2n {vdd} 490n {vdd} 490.2n 0 550n 0 550.2n {vdd} 590n {vdd} 590.2n 0 650n 0 650.2n {vdd} 690n {vdd} 690.2n 0)
vsel0 sel0_s 0 pwl(0 0 230n 0 230.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 410n {vdd} 410.2n 0 430n 0 430.2n {vdd} 510n {vdd} 510.2n 0 530n 0 530.2n {vdd} 610n {vdd} 610.2n 0 630n 0 630.2n {vdd} 710n {vdd} 710.2n 0)
vdes des_s 0 0
xireq1 req_s 0 0 vdd vdd req_b sky130_fd_sc_hd__inv_1
xireq2 req_b 0 0 vdd vdd trk_req sky130_fd_sc_hd__inv_4
xisel01 sel0_s 0 0 vdd vdd sel0_b sky130_fd_sc_hd__inv_1
xisel02 sel0_b 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_2
xides1 des_s 0 0 vdd vdd des_b sky130_fd_sc_hd__inv_1
xides2 des_b 0 0 vdd vdd deselect sky130_fd_sc_hd__inv_2

* one channel, the clock generator, the hold stage and the comparator load
xclkgen trk_req vdd sel0 deselect deselect deselect pre_b rst pre_force_b trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 vdd 0 amux_clkgen
xch0 pad0 samp trk0 trkb0 vdd 0 amux_channel
xhold samp hold pre_b rst pre_force_b vdd 0 amux_hold
cwsamp samp 0 30f $ estimated bus to Ch, as in amux_core
xload hold vdd 0 cmp_load

.control
set num_threads=1
listing e > listing.txt
save all
* Solve with KLU, a fifth faster here than the default Sparse, with the same figures
option klu
* Keep the step at 10 ps. At 50 ps the kick on MP1 at the start of a track reads 2.5 mV
* low at ff_hot, and the trapezoidal rule rings after the clock generator's 0.15 ns edges.
tran 0.01n 750n 0 10p
set filetype=binary
write channel_stress.raw all
.endc
.end
