amux_seq reset in the hold phase

.include build/seq/amux_seq.spice

* supply
vdd vdd 0 {vdd}

* clock and reset through kit inverters
* The first track runs from 50 to 90 ns, so the hold phase runs from 90 to 110 ns.
* rst_n falls at 100 ns, where phase[1] and phase[0] are both high and clear together.
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_s 0 pwl(0 0 5n 0 5.2n {vdd} 100n {vdd} 100.2n 0)
xiclk1 clk_s 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xiclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
xirst1 rst_s 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_1
xirst2 rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

* sequencer, all channels in the mask
xseq clk rst_n vdd vdd vdd vdd vdd trk_req sel0 sel1 sel2 sel3 ch_id0 ch_id1 valid vdd 0 amux_seq

* output loads of the flow's constraints
ctrk trk_req 0 70f
csel0 sel0 0 40f
csel1 sel1 0 40f
csel2 sel2 0 40f
csel3 sel3 0 40f
cid0 ch_id0 0 10f
cid1 ch_id1 0 10f
cvalid valid 0 10f

.control
set num_threads=1
save v(vdd) v(trk_req) v(valid) v(rst_n)
tran 0.01n 106n 0 10p

* Check that the reset falls in the hold phase
* Preset each measure, since a failed meas leaves the name with its old value.
let vsup = -1e3
let trk_fall = -1e3
let reset_fall = -1e3
let valid_at_reset = -1e3
let trk_req_peak = -1e3
meas tran vsup avg v(vdd) from=1n to=106n
let half = vsup/2
meas tran trk_fall when v(trk_req)=$&half fall=1
meas tran reset_fall when v(rst_n)=$&half fall=1 td=50n
meas tran valid_at_reset find v(valid) at=$&reset_fall
if vsup < 0.5 | trk_fall < 85e-9 | trk_fall > 95e-9 | reset_fall < 99e-9 | reset_fall > 102e-9 | valid_at_reset < half
  echo "Error: rst_n does not fall in the hold phase after the first track"
  quit 1
end

* Peak of trk_req after the reset
meas tran trk_req_peak max v(trk_req) from=$&reset_fall to=106n
if trk_req_peak < 0
  echo "Error: no peak of trk_req after the reset"
  quit 1
end
let trk_req_peak_mv = trk_req_peak*1e3
echo "trk_req_peak_mv = $&trk_req_peak_mv"
.endc
.end
