amux_core gate stress over power-up and a full-scale scan

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include netlists/amux_core.spice
.include netlists/cmp_load.spice

* supply ramps up with the pads already live
vdd vdd 0 pwl(0 0 20n 0 120n {vdd})

* range ends on alternate channels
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

* tracks on channels 0 1 2 3 0 1 from 200 ns, every step full scale
vreq req_s 0 pwl(0 0 200n 0 200.2n {vdd} 240n {vdd} 240.2n 0 300n 0 300.2n {vdd} 340n {vdd} 340.2n 0 400n 0 400.2n {vdd} 440n {vdd} 440.2n 0 500n 0 500.2n {vdd} 540n {vdd} 540.2n 0 600n 0 600.2n {vdd} 640n {vdd} 640.2n 0 700n 0 700.2n {vdd} 740n {vdd} 740.2n 0 800n 0 800.2n {vdd})
vsel0 sel0_s 0 pwl(0 {vdd} 265n {vdd} 265.2n 0 575n 0 575.2n {vdd} 665n {vdd} 665.2n 0)
vsel1 sel1_s 0 pwl(0 0 275n 0 275.2n {vdd} 365n {vdd} 365.2n 0 675n 0 675.2n {vdd})
vsel2 sel2_s 0 pwl(0 0 375n 0 375.2n {vdd} 465n {vdd} 465.2n 0)
vsel3 sel3_s 0 pwl(0 0 475n 0 475.2n {vdd} 565n {vdd} 565.2n 0)
xireq1 req_s 0 0 vdd vdd req_b sky130_fd_sc_hd__inv_1
xireq2 req_b 0 0 vdd vdd trk_req sky130_fd_sc_hd__inv_4
xisel0a sel0_s 0 0 vdd vdd sel0_b sky130_fd_sc_hd__inv_1
xisel0b sel0_b 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_2
xisel1a sel1_s 0 0 vdd vdd sel1_b sky130_fd_sc_hd__inv_1
xisel1b sel1_b 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_2
xisel2a sel2_s 0 0 vdd vdd sel2_b sky130_fd_sc_hd__inv_1
xisel2b sel2_b 0 0 vdd vdd sel2 sky130_fd_sc_hd__inv_2
xisel3a sel3_s 0 0 vdd vdd sel3_b sky130_fd_sc_hd__inv_1
xisel3b sel3_b 0 0 vdd vdd sel3 sky130_fd_sc_hd__inv_2

* multiplexer and comparator load
xdut pad0 pad1 pad2 pad3 hold trk_req sel0 sel1 sel2 sel3 vdd 0 amux_core
xload hold vdd 0 cmp_load

.control
set num_threads=1
save all
tran 0.01n 805n 0 50p
listing e > listing.txt
set filetype=binary
write stress.raw all
.endc
.end
