amux_top round-robin scan

.include netlists/amux_top.spice
.include netlists/cmp_load.spice

* supply
vdd vdd 0 {vdd}

* pads through 100 ohm sources
* Uneven steps leave a large residual if the channel order is wrong.
vs0 s0 0 0.42
vs1 s1 0 0.61
vs2 s2 0 1.07
vs3 s3 0 1.38
rs0 s0 pad0 100
rs1 s1 pad1 100
rs2 s2 pad2 100
rs3 s3 pad3 100
cp0 pad0 0 1p
cp1 pad1 0 1p
cp2 pad2 0 1p
cp3 pad3 0 1p

* clock and controls through kit inverters
* Reset is released between clock edges, and the first track starts at 50 ns.
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_s 0 pwl(0 0 5n 0 5.2n {vdd})
vctl ctl_s 0 {vdd}
xiclk1 clk_s 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xiclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
xirst1 rst_s 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_1
xirst2 rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
xictl1 ctl_s 0 0 vdd vdd ctl_b sky130_fd_sc_hd__inv_1
xictl2 ctl_b 0 0 vdd vdd ctl sky130_fd_sc_hd__inv_1

* multiplexer, all channels in the mask
xdut pad0 pad1 pad2 pad3 hold clk rst_n ctl ctl ctl ctl ctl ch_id0 ch_id1 valid vdd 0 amux_top
xload hold vdd 0 cmp_load

.control
set num_threads=1
save v(hold) v(xdut.trk_req) v(ch_id0) v(ch_id1) v(valid)
* Solve with KLU, a fifth faster here than the default Sparse, with the same figures
option klu
tran 0.1n 870n 0 0.2n
let trk_req = v(xdut.trk_req)
let hold = v(hold)
let ch_id0 = v(ch_id0)
let ch_id1 = v(ch_id1)
let valid = v(valid)
set filetype=binary
write scan.raw hold trk_req ch_id0 ch_id1 valid
.endc
.end
