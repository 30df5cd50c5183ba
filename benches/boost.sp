amux_sw boost completion after small and full steps

.include netlists/cmp_load.spice

* supply
vdd vdd 0 {vdd}

* Each track follows a sample 0.3 V away or one at the other end of the range.
* Levels by track: 0.7 0.4 1.4 1.1 1.4 0.4 0.9 1.4 0.9 0.6 0.9 1.2 0.9
* The source moves in mid-hold, 30 ns after each track ends.
vsrc src 0 pwl(0 0.7 130n 0.7 131n 0.4 230n 0.4 231n 1.4 330n 1.4 331n 1.1 430n 1.1 431n 1.4
+ 530n 1.4 531n 0.4 630n 0.4 631n 0.9 730n 0.9 731n 1.4 830n 1.4 831n 0.9 930n 0.9 931n 0.6
+ 1030n 0.6 1031n 0.9 1130n 0.9 1131n 1.2 1230n 1.2 1231n 0.9)
rsrc src pad 100
cpad pad 0 1p

* one channel, the hold stage and its load
xesd pad in vdd 0 amux_esd
xdut in samp trk trkb vdd 0 amux_sw
xhold samp hold pre_b rst vdd vdd 0 amux_hold
xload hold vdd 0 cmp_load

* track from 60 ns every 100 ns, edges in the clock generator's order; each track lasts
* 39.5 ns, longer than the sequencer's, so that a late boost is measured to its end
vrst rst_s 0 pulse({vdd} 0 60n 0.2n 0.2n 44n 100n)
vpre pre_s 0 pulse({vdd} 0 60.5n 0.2n 0.2n 39.5n 100n)
vtrkb trkb_s 0 pulse({vdd} 0 61n 0.2n 0.2n 42n 100n)
vtrk trk_s 0 pulse({vdd} 0 61.5n 0.2n 0.2n 39.5n 100n)
xi1 rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2
xi2 rst_n 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
xi3 pre_s 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_2
xi4 pre_n 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_4
xi5 trkb_s 0 0 vdd vdd trkb_n sky130_fd_sc_hd__inv_1
xi6 trkb_n 0 0 vdd vdd trkb sky130_fd_sc_hd__inv_1
xi7 trk_s 0 0 vdd vdd trk sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(in) v(samp) v(hold) v(trk) v(pre_b) v(xdut.g)
tran 0.05n 1305n 0 0.05n
let trk = v(trk)
let pre_b = v(pre_b)
let g = v(xdut.g)
let in = v(in)
let samp = v(samp)
let hold = v(hold)
set filetype=binary
write boost.raw trk pre_b g in samp hold
.endc
.end
