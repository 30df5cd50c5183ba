amux_top supply power while scanning

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include netlists/amux_channel.spice
.include build/seq/amux_seq.spice
.include netlists/cmp_load.spice

* one supply, split per block through ammeters
vdd vdd 0 {vdd}
vaseq vdd vdd_seq 0
vaclk vdd vdd_clk 0
vach vdd vdd_ch 0
vahold vdd vdd_hold 0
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

* clock and controls from bench inverters on their own supply
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_s 0 pwl(0 0 30n 0 30.2n {vdd})
vctl ctl_s 0 {vdd}
xiclk1 clk_s 0 0 bench bench clk_n sky130_fd_sc_hd__inv_2
xiclk2 clk_n 0 0 bench bench clk sky130_fd_sc_hd__inv_4
xirst1 rst_s 0 0 bench bench rst_b sky130_fd_sc_hd__inv_1
xirst2 rst_b 0 0 bench bench rst_n sky130_fd_sc_hd__inv_1
xictl1 ctl_s 0 0 bench bench ctl_b sky130_fd_sc_hd__inv_1
xictl2 ctl_b 0 0 bench bench ctl sky130_fd_sc_hd__inv_1

* amux_top, block by block, each on its ammeter
xseq clk rst_n ctl ctl ctl ctl ctl trk_req sel0 sel1 sel2 sel3 ch_id0 ch_id1 valid vdd_seq 0 amux_seq
xclkgen trk_req sel0 sel1 sel2 sel3 pre_b rst trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 vdd_clk 0 amux_clkgen
xch0 pad0 samp trk0 trkb0 vdd_ch 0 amux_channel
xch1 pad1 samp trk1 trkb1 vdd_ch 0 amux_channel
xch2 pad2 samp trk2 trkb2 vdd_ch 0 amux_channel
xch3 pad3 samp trk3 trkb3 vdd_ch 0 amux_channel
xhold samp hold pre_b rst vdd_hold 0 amux_hold
cwsamp samp 0 30f $ estimated bus, as in amux_core
xload hold vdd 0 cmp_load

.control
set num_threads=1
save i(vaseq) i(vaclk) i(vach) i(vahold) i(vdd) v(vdd)
tran 0.1n 1230n 0 0.2n
meas tran iseq avg i(vaseq) from=230n to=1230n
meas tran iclk avg i(vaclk) from=230n to=1230n
meas tran ich avg i(vach) from=230n to=1230n
meas tran ihold avg i(vahold) from=230n to=1230n
meas tran supply avg v(vdd) from=230n to=1230n
let sequencer_uw = iseq * supply * 1e6
let clock_uw = iclk * supply * 1e6
let channels_uw = ich * supply * 1e6
let hold_uw = ihold * supply * 1e6
let supply_uw = sequencer_uw + clock_uw + channels_uw + hold_uw
echo "sequencer_uw = $&sequencer_uw"
echo "clock_uw = $&clock_uw"
echo "channels_uw = $&channels_uw"
echo "hold_uw = $&hold_uw"
echo "supply_uw = $&supply_uw"
.endc
.end
