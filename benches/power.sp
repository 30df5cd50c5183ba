amux_top supply power while scanning

.include netlists/amux_top.spice
.include netlists/cmp_load.spice

* Save every device current, so the post can split the supply by block
.option savecurrents

* the multiplexer alone on vdd; bench drivers and the comparator on their own supply
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* four mid-scale sines
vs0 s0 0 sin(0.9 0.25 1.015625meg 0 0 0)
vs1 s1 0 sin(0.9 0.25 0.703125meg 0 0 90)
vs2 s2 0 sin(0.9 0.25 0.390625meg 0 0 180)
vs3 s3 0 sin(0.9 0.25 0.234375meg 0 0 270)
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
xiclk1 clk_s 0 0 bench bench clk_n sky130_fd_sc_hd__inv_2
xiclk2 clk_n 0 0 bench bench clk_drive sky130_fd_sc_hd__inv_4
* current into the sequencer's clock pin
vclkpin clk_drive clk 0
xirst1 rst_s 0 0 bench bench rst_b sky130_fd_sc_hd__inv_1
xirst2 rst_b 0 0 bench bench rst_n sky130_fd_sc_hd__inv_1
xictl1 ctl_s 0 0 bench bench ctl_b sky130_fd_sc_hd__inv_1
xictl2 ctl_b 0 0 bench bench ctl sky130_fd_sc_hd__inv_1

* multiplexer, all channels in the mask, as in the scan bench
xdut pad0 pad1 pad2 pad3 hold clk rst_n ctl ctl ctl ctl ctl ch_id0 ch_id1 valid vdd 0 amux_top
xload hold bench 0 cmp_load

* the post averages over the eight sample periods from the second track request
.control
set num_threads=1
listing e > listing.txt
save all
* Solve with KLU, a fifth faster here than the default Sparse, with the same figures
option klu
tran 0.1n 960n 0 0.2n
remzerovec
set filetype=binary
write power.raw all
.endc
.end
