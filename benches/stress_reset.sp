amux_top gate stress with a reset in mid-track and a stop in mid-track

.include netlists/amux_top.spice
.include netlists/cmp_load.spice

* supply
vdd vdd 0 {vdd}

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

* clock and controls through kit inverters
* Reset: the scan tracks channel 0 from 50 ns and channel 1 (1.4 V) from 150 ns. rst_n
* falls at 171 ns, 21 ns into that track, and rises at 200 ns, halfway between clock
* edges, so the scan starts again on channel 0 at 250 ns.
* Stop: channel 1 tracks again from 350 ns, after channel 0's 0.4 V sample. scan_en
* falls at 361 ns, 11 ns into that track and before its second clock edge at 370 ns;
* the track runs on to 390 ns, and sel falls at 410 ns.
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_s 0 pwl(0 0 5n 0 5.2n {vdd} 171n {vdd} 171.2n 0 200n 0 200.2n {vdd})
vscan scan_s 0 pwl(0 {vdd} 361n {vdd} 361.2n 0)
vctl ctl_s 0 {vdd}
xiclk1 clk_s 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xiclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
xirst1 rst_s 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_1
xirst2 rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
xiscan1 scan_s 0 0 vdd vdd scan_b sky130_fd_sc_hd__inv_1
xiscan2 scan_b 0 0 vdd vdd scan_en sky130_fd_sc_hd__inv_1
xictl1 ctl_s 0 0 vdd vdd ctl_b sky130_fd_sc_hd__inv_1
xictl2 ctl_b 0 0 vdd vdd ctl sky130_fd_sc_hd__inv_1

* multiplexer, all channels in the mask
xdut pad0 pad1 pad2 pad3 hold clk rst_n scan_en ctl ctl ctl ctl ch_id0 ch_id1 valid vdd 0 amux_top
xload hold vdd 0 cmp_load

* converter logic on the sequencer's outputs
xiid0 ch_id0 0 0 vdd vdd id0_b sky130_fd_sc_hd__inv_1
xiid1 ch_id1 0 0 vdd vdd id1_b sky130_fd_sc_hd__inv_1
xivalid valid 0 0 vdd vdd valid_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save all
* Solve with KLU, a fifth faster here than the default Sparse, with the same figures
option klu
* Let the truncation error set the step, with trtol at 0.05 and a 50 ps ceiling. With the
* default trtol of 7 the rule takes 50 ps steps through the clock generator's 0.15 ns edges
* and rings by up to 45 mV, which reads as gate stress. Over the first 195 ns at ff_hot and
* ss_cold, this step reads the own devices 0.5 and 0.01 mV under a fixed 2.5 ps step, closer
* than a fixed 10 ps step (0.7 and 0.01 mV), in about a third of the time.
option trtol=0.05
tran 0.01n 440n 0 50p
listing e > listing.txt
set filetype=binary
write stress.raw all

* Time channel 1's end of track after the reset
* Preset each measure, since a failed meas leaves the name with its old value.
let vsup = -1e3
let reset_trk_fall = -1e3
let reset_trkb_rise = -1e3
meas tran vsup avg v(vdd) from=1n to=440n
let half = vsup/2
meas tran reset_trk_fall when v(xdut.xcore.trk1)=$&half fall=1 td=165n
meas tran reset_trkb_rise when v(xdut.xcore.trkb1)=$&half rise=1 td=165n
if vsup < 0.5 | reset_trk_fall < 165e-9 | reset_trk_fall > 200e-9 | reset_trkb_rise < 165e-9 | reset_trkb_rise > 200e-9
  echo "Error: channel 1 end of track after the reset not found"
  quit 1
end
let reset_well_release_ns = (reset_trkb_rise - reset_trk_fall)*1e9
echo "reset_well_release_ns = $&reset_well_release_ns"

* Time the precharge release after the reset
* The reset holds pre_b low through the cut track and the next one, whose trk_req falls at
* about 290 ns, so the first rise of pre_b is that track's sampling instant.
let reset_pre_rise = -1e3
let reset_req_fall = -1e3
meas tran reset_pre_rise when v(xdut.xcore.pre_b)=$&half rise=1 td=165n
meas tran reset_req_fall when v(xdut.trk_req)=$&half fall=1 td=250n
if reset_pre_rise < 250e-9 | reset_pre_rise > 300e-9 | reset_req_fall < 250e-9 | reset_req_fall > 300e-9
  echo "Error: pre_b rise after the reset not found at the next sampling instant"
  quit 1
end
let reset_pre_after_request_ns = (reset_pre_rise - reset_req_fall)*1e9
echo "reset_pre_after_request_ns = $&reset_pre_after_request_ns"

* Time channel 1's track across the stop
let stop_trk_rise = -1e3
let stop_trk_fall = -1e3
meas tran stop_trk_rise when v(xdut.xcore.trk1)=$&half rise=1 td=345n
meas tran stop_trk_fall when v(xdut.xcore.trk1)=$&half fall=1 td=345n
if stop_trk_rise < 345e-9 | stop_trk_rise > 361e-9 | stop_trk_fall < 361e-9 | stop_trk_fall > 420e-9
  echo "Error: channel 1 track across the stop not found"
  quit 1
end
let stop_track_ns = (stop_trk_fall - stop_trk_rise)*1e9
echo "stop_track_ns = $&stop_track_ns"
.endc
.end
