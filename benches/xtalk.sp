amux_core crosstalk from the off channels

.include netlists/amux_core.spice
.include netlists/cmp_load.spice

* supply
vdd vdd 0 {vdd}

* channel 0 at 0.9 V, 1 Vpp at 1.015625 MHz on every off channel
vs0 s0 0 0.9
vs1 s1 0 sin(0.9 0.5 1.015625meg 0 0 0)
rs0 s0 pad0 100
rs1 s1 pad1 100
rs2 s1 pad2 100
rs3 s1 pad3 100
cp0 pad0 0 1p
cp1 pad1 0 1p
cp2 pad2 0 1p
cp3 pad3 0 1p

* track request at 10 MS/s and channel 0 selected, through kit inverters
vreq req_s 0 pulse(0 {vdd} 50n 0.2n 0.2n 39.8n 100n)
vsel sel_s 0 {vdd}
vdes des_s 0 0
xireq1 req_s 0 0 vdd vdd req_b sky130_fd_sc_hd__inv_1
xireq2 req_b 0 0 vdd vdd trk_req sky130_fd_sc_hd__inv_4
xisel1 sel_s 0 0 vdd vdd sel_b sky130_fd_sc_hd__inv_1
xisel2 sel_b 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_2
xides1 des_s 0 0 vdd vdd des_b sky130_fd_sc_hd__inv_1
xides2 des_b 0 0 vdd vdd deselect sky130_fd_sc_hd__inv_2

* multiplexer and comparator load
xdut pad0 pad1 pad2 pad3 hold trk_req vdd sel0 deselect deselect deselect vdd 0 amux_core
xload hold vdd 0 cmp_load

* Start in operation. pre_force keeps the state of the last initialisation, which this
* bench, with rst_n high and the supply up from the start, does not run.
.ic v(xdut.xclkgen.pre_force)=0

.control
set num_threads=1
save v(hold) v(trk_req)
* Solve with KLU, a fifth faster here than the default Sparse, with the same figures
option klu
tran 0.1n 13.7u 0 0.5n
let trk_req = v(trk_req)
let hold = v(hold)
set filetype=binary
write xtalk.raw hold trk_req
.endc
.end
