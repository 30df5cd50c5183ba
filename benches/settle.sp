amux_core settling after channel-to-channel steps

.include netlists/amux_core.spice
.include netlists/cmp_load.spice

* supply
vdd vdd 0 {vdd}

* full-scale levels on channels 0 and 1
vs0 s0 0 0.4
vs1 s1 0 1.4
vs2 s2 0 0.9
rs0 s0 pad0 100
rs1 s1 pad1 100
rs2 s2 pad2 100
rs3 s2 pad3 100
cp0 pad0 0 1p
cp1 pad1 0 1p
cp2 pad2 0 1p
cp3 pad3 0 1p

* six alternating tracks, then one long track on each channel
* Tracks start at 50 + 100 k ns; sel drops 25 ns and rises 35 ns after each track ends.
vreq req_s 0 pwl(0 0 50n 0 50.2n {vdd} 90n {vdd} 90.2n 0 150n 0 150.2n {vdd} 190n {vdd} 190.2n 0 250n 0 250.2n {vdd} 290n {vdd} 290.2n 0 350n 0 350.2n {vdd} 390n {vdd} 390.2n 0 450n 0 450.2n {vdd} 490n {vdd} 490.2n 0 550n 0 550.2n {vdd} 590n {vdd} 590.2n 0 650n 0 650.2n {vdd} 1050n {vdd} 1050.2n 0 1110n 0 1110.2n {vdd} 1510n {vdd} 1510.2n 0 1570n 0 1570.2n {vdd})
vsel0 sel0_s 0 pwl(0 {vdd} 115n {vdd} 115.2n 0 225n 0 225.2n {vdd} 315n {vdd} 315.2n 0 425n 0 425.2n {vdd} 515n {vdd} 515.2n 0 625n 0 625.2n {vdd} 1075n {vdd} 1075.2n 0)
vsel1 sel1_s 0 pwl(0 0 125n 0 125.2n {vdd} 215n {vdd} 215.2n 0 325n 0 325.2n {vdd} 415n {vdd} 415.2n 0 525n 0 525.2n {vdd} 615n {vdd} 615.2n 0 1085n 0 1085.2n {vdd})
vdes des_s 0 0
xireq1 req_s 0 0 vdd vdd req_b sky130_fd_sc_hd__inv_1
xireq2 req_b 0 0 vdd vdd trk_req sky130_fd_sc_hd__inv_4
xisel01 sel0_s 0 0 vdd vdd sel0_b sky130_fd_sc_hd__inv_1
xisel02 sel0_b 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_2
xisel11 sel1_s 0 0 vdd vdd sel1_b sky130_fd_sc_hd__inv_1
xisel12 sel1_b 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_2
xides1 des_s 0 0 vdd vdd des_b sky130_fd_sc_hd__inv_1
xides2 des_b 0 0 vdd vdd deselect sky130_fd_sc_hd__inv_2

* multiplexer and comparator load
xdut pad0 pad1 pad2 pad3 hold trk_req vdd sel0 sel1 deselect deselect vdd 0 amux_core
xload hold vdd 0 cmp_load

* Start in operation. pre_force keeps the state of the last initialisation, which this
* bench, with rst_n high and the supply up from the start, does not run.
.ic v(xdut.xclkgen.pre_force)=0

.control
set num_threads=1
save v(hold) v(trk_req) v(xdut.samp)
* Solve with KLU, a fifth faster here than the default Sparse, with the same figures
option klu
tran 0.05n 1575n 0 0.2n
let trk_req = v(trk_req)
let hold = v(hold)
let samp = v(xdut.samp)
set filetype=binary
write settle.raw hold trk_req samp
.endc
.end
