amux_top gate stress over power-up and a full-scale scan

.include netlists/amux_top.spice
.include netlists/cmp_load.spice

* supply ramps up with the pads already live
vdd vdd 0 pwl(0 0 20n 0 120n {vdd})

* range ends on alternate channels, so every step of the scan is full scale
vs0 s0 0 0.4
vs1 s1 0 1.4
rs0 s0 pad0 100
rs1 s1 pad1 100
rs2 s0 pad2 100
rs3 s1 pad3 100
cp0 pad0 0 1p
cp1 pad1 0 1p
cp2 pad2 0 1p
cp3 pad3 0 1p

* clock, reset and controls through kit inverters
* The clock runs through power-up. Reset is released at 280 ns, after the clock
* generator's power-on state has cleared, and the first track starts at 330 ns.
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_s 0 pwl(0 0 280n 0 280.2n {vdd})
vctl ctl_s 0 {vdd}
xiclk1 clk_s 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xiclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
xirst1 rst_s 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_1
xirst2 rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
xictl1 ctl_s 0 0 vdd vdd ctl_b sky130_fd_sc_hd__inv_1
xictl2 ctl_b 0 0 vdd vdd ctl sky130_fd_sc_hd__inv_1

* multiplexer with its own sequencer, all channels in the mask, and comparator load
xdut pad0 pad1 pad2 pad3 hold clk rst_n ctl ctl ctl ctl ctl ch_id0 ch_id1 valid vdd 0 amux_top
xload hold vdd 0 cmp_load

* tracks on channels 0 1 2 3 0 1 from 330 ns
.control
set num_threads=1
listing e > listing.txt
save all
* Solve with KLU, a fifth faster here than the default Sparse, with the same figures
option klu
tran 0.01n 900n 0 50p
set filetype=binary
write stress.raw all
.endc
.end
