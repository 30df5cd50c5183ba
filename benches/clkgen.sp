amux_clkgen edge order, delays, glitches and power

* Power the bench
vdd vdd 0 {vdd}
vss vss 0 0
* Feed the cell through its own 0 V source, so that its current is read apart from the drivers
vcell vdd vdd_cell 0

* Request tracking at 10 MS/s
vreq req_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 39.8n 100n)
xreq_a req_src vss vss vdd vdd req_mid sky130_fd_sc_hd__inv_1
xreq_b req_mid vss vss vdd vdd trk_req sky130_fd_sc_hd__inv_1

* Select channel 0 for three periods, then none, then channel 2
* sel changes only in mid-hold, one 20 ns clk period after trk_req falls and one before it
* rises, which are the sequencer's own edges and the closest the timing rule allows.
vsel0 sel0_src 0 pulse({vdd} 0 270n 0.2n 0.2n 1u 2u)
vsel1 sel1_src 0 0
vsel2 sel2_src 0 pulse(0 {vdd} 290n 0.2n 0.2n 1u 2u)
vsel3 sel3_src 0 0
xsel0_a sel0_src vss vss vdd vdd sel0_mid sky130_fd_sc_hd__inv_1
xsel0_b sel0_mid vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel1_a sel1_src vss vss vdd vdd sel1_mid sky130_fd_sc_hd__inv_1
xsel1_b sel1_mid vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_1
xsel2_a sel2_src vss vss vdd vdd sel2_mid sky130_fd_sc_hd__inv_1
xsel2_b sel2_mid vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1
xsel3_a sel3_src vss vss vdd vdd sel3_mid sky130_fd_sc_hd__inv_1
xsel3_b sel3_mid vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1

* Place the cell
xdut trk_req vdd sel0 sel1 sel2 sel3 pre_b rst pre_force_b trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 vdd_cell vss amux_clkgen

* Start in operation. pre_force keeps the state of the last initialisation, which this
* bench, with rst_n high and the supply up from the start, does not run.
.ic v(xdut.pre_force)=0

* Load pre_b with the precharge pair and MPX
xpre_sw1 vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=405.8 ps=446.38
xpre_sw2 vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpre_mpx vdd pre_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Add estimated wire capacitance
cpre pre_b 0 20f

* Load rst with its switch gates
xrst_sw1 vss rst vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrst_sw2 vss rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Add estimated wire capacitance
crst rst 0 20f

* Load pre_force_b with the gate of MSU in the hold stage
xmsu_gate vdd pre_force_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Load each trk with a switch gate, an inverter and the preset switch MCUT
xtrk0_sw vss trk0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk0_n trk0_inv trk0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk0_p trk0_inv trk0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrk0_cut vdd trk0 vdd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrk1_sw vss trk1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk1_n trk1_inv trk1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk1_p trk1_inv trk1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrk1_cut vdd trk1 vdd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrk2_sw vss trk2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk2_n trk2_inv trk2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk2_p trk2_inv trk2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrk2_cut vdd trk2 vdd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrk3_sw vss trk3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk3_n trk3_inv trk3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk3_p trk3_inv trk3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrk3_cut vdd trk3 vdd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Add the channel's capacitor on trk
xtrk0_cap trk0 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrk1_cap trk1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrk2_cap trk2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrk3_cap trk3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* Add estimated wire capacitance
ctrk0 trk0 0 15f
ctrk1 trk1 0 15f
ctrk2 trk2 0 15f
ctrk3 trk3 0 15f

* Load each trkb with two switch gates
xtrkb0_sw1 vss trkb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrkb0_sw2 vss trkb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrkb1_sw1 vss trkb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrkb1_sw2 vss trkb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrkb2_sw1 vss trkb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrkb2_sw2 vss trkb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrkb3_sw1 vss trkb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrkb3_sw2 vss trkb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Add the channel's capacitor and local inverter on trkb
xtrkb0_cap trkb0 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xtrkb0_inv_n trkb0_inv trkb0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrkb0_inv_p trkb0_inv trkb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrkb1_cap trkb1 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xtrkb1_inv_n trkb1_inv trkb1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrkb1_inv_p trkb1_inv trkb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrkb2_cap trkb2 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xtrkb2_inv_n trkb2_inv trkb2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrkb2_inv_p trkb2_inv trkb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrkb3_cap trkb3 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xtrkb3_inv_n trkb3_inv trkb3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrkb3_inv_p trkb3_inv trkb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Add estimated wire capacitance
ctrkb0 trkb0 0 15f
ctrkb1 trkb1 0 15f
ctrkb2 trkb2 0 15f
ctrkb3 trkb3 0 15f

.control
set num_threads=1
* Cap the time step as the stress bench does, so the kicks on internal nodes are resolved
tran 10p 620n 0 50p

* Find the supply and the half-swing threshold
let vsup = -1e3
meas tran vsup avg v(vdd) from=1n to=600n
if vsup < 0.5
  echo "Error: supply level not measured"
  quit 1
end
let half = vsup/2

* Time each output edge in every period, channel 0 first, then channel 2
* Preset each measure to -1e3, since a failed meas leaves the name with its old value.
* An edge more than 30 ns after its window opens belongs to another half-period, so count it as missing.
let missing = 0
let first = 1
let period = 0
repeat 6
  if period < 3
    set ch = 0
  else
    set ch = 2
  end
  let rise_from = 5e-9 + period*100e-9
  let fall_from = rise_from + 40e-9

  let t_req_r = -1e3
  let t_rst_f = -1e3
  let t_pre_f = -1e3
  let t_trkb_f = -1e3
  let t_trk_r = -1e3
  meas tran t_req_r when v(trk_req)=$&half rise=1 td=$&rise_from
  meas tran t_rst_f when v(rst)=$&half fall=1 td=$&rise_from
  meas tran t_pre_f when v(pre_b)=$&half fall=1 td=$&rise_from
  meas tran t_trkb_f when v(trkb$ch)=$&half fall=1 td=$&rise_from
  meas tran t_trk_r when v(trk$ch)=$&half rise=1 td=$&rise_from
  foreach edge t_req_r t_rst_f t_pre_f t_trkb_f t_trk_r
    if $edge < rise_from | $edge > rise_from + 30e-9
      echo "Error: $edge not found in period $&period"
      let missing = missing + 1
    end
  end

  let t_req_f = -1e3
  let t_pre_r = -1e3
  let t_trk_f = -1e3
  let t_trkb_r = -1e3
  let t_rst_r = -1e3
  meas tran t_req_f when v(trk_req)=$&half fall=1 td=$&fall_from
  meas tran t_pre_r when v(pre_b)=$&half rise=1 td=$&fall_from
  meas tran t_trk_f when v(trk$ch)=$&half fall=1 td=$&fall_from
  meas tran t_trkb_r when v(trkb$ch)=$&half rise=1 td=$&fall_from
  meas tran t_rst_r when v(rst)=$&half rise=1 td=$&fall_from
  foreach edge t_req_f t_pre_r t_trk_f t_trkb_r t_rst_r
    if $edge < fall_from | $edge > fall_from + 30e-9
      echo "Error: $edge not found in period $&period"
      let missing = missing + 1
    end
  end

  * Collect the gaps in the required order, rising then falling
  let gaps = vector(6)
  let gaps[0] = t_pre_f - t_rst_f
  let gaps[1] = t_trkb_f - t_pre_f
  let gaps[2] = t_trk_r - t_trkb_f
  let gaps[3] = t_trk_f - t_pre_r
  let gaps[4] = t_trkb_r - t_trk_f
  let gaps[5] = t_rst_r - t_trkb_r
  let gap_least = vecmin(gaps)
  let trkb_lag = t_trkb_r - t_trk_f
  let track_delay = t_trk_r - t_req_r
  let sample_delay = t_pre_r - t_req_f
  if first
    let min_gap = gap_least
    let trkb_after_trk = trkb_lag
    let track_delay_max = track_delay
    let sample_delay_max = sample_delay
    let first = 0
  end
  if gap_least < min_gap
    let min_gap = gap_least
  end
  if trkb_lag < trkb_after_trk
    let trkb_after_trk = trkb_lag
  end
  if track_delay > track_delay_max
    let track_delay_max = track_delay
  end
  if sample_delay > sample_delay_max
    let sample_delay_max = sample_delay
  end
  let period = period + 1
end

* Measure unselected channels against the rail each rests on
* Channel 2 is unselected until 300 ns and channel 0 from 260 ns, each window taking in its own sel edge.
let trk0_room = vsup - v(trk0)
let trk1_room = vsup - v(trk1)
let trk2_room = vsup - v(trk2)
let trk3_room = vsup - v(trk3)
let low_trk0 = -1e3
let low_trk1 = -1e3
let low_trk2 = -1e3
let low_trk3 = -1e3
let low_trkb0 = -1e3
let low_trkb1 = -1e3
let low_trkb2 = -1e3
let low_trkb3 = -1e3
meas tran low_trk0 min trk0_room from=260n to=620n
meas tran low_trk1 min trk1_room from=1n to=620n
meas tran low_trk2 min trk2_room from=1n to=300n
meas tran low_trk3 min trk3_room from=1n to=620n
meas tran low_trkb0 min v(trkb0) from=270n to=620n
meas tran low_trkb1 min v(trkb1) from=1n to=620n
meas tran low_trkb2 min v(trkb2) from=1n to=300n
meas tran low_trkb3 min v(trkb3) from=1n to=620n
foreach level low_trk0 low_trk1 low_trk2 low_trk3 low_trkb0 low_trkb1 low_trkb2 low_trkb3
  if $level < 0
    echo "Error: $level not measured"
    let missing = missing + 1
  end
end
let lows = vector(8)
let lows[0] = low_trk0
let lows[1] = low_trk1
let lows[2] = low_trk2
let lows[3] = low_trk3
let lows[4] = low_trkb0
let lows[5] = low_trkb1
let lows[6] = low_trkb2
let lows[7] = low_trkb3
let glitch = vsup - vecmin(lows)

* Find the worst excursion of the internal nodes past either rail
set nodes = ( ramp1 ramp1_tail tap1 ramp2 ramp2_tail tap2 ramp3 ramp3_tail tap3 )
set nodes = ( $nodes ramp4 ramp4_tail tap4 tap4_inv ramp5 ramp5_tail tap5 pre_stack rst_stack rst_top )
set nodes = ( $nodes force_stack force_foot )
set nodes = ( $nodes latch_open latch_open_stack latch_shut )
set nodes = ( $nodes latch_in_p0 latch_in_n0 held_inv0 held0 latch_back0 latch_in_p1 latch_in_n1 held_inv1 held1 latch_back1 )
set nodes = ( $nodes latch_in_p2 latch_in_n2 held_inv2 held2 latch_back2 latch_in_p3 latch_in_n3 held_inv3 held3 latch_back3 )
set nodes = ( $nodes trk_gate0 trk_stack0 trkb_gate0 trkb_stack0 trk_gate1 trk_stack1 trkb_gate1 trkb_stack1 )
set nodes = ( $nodes trk_gate2 trk_stack2 trkb_gate2 trkb_stack2 trk_gate3 trk_stack3 trkb_gate3 trkb_stack3 )
let node_high = -1e3
let node_low = -1e3
foreach node $nodes
  let peak = -1e3
  let dip = 1e3
  meas tran peak max v(xdut.$node) from=1n to=620n
  meas tran dip min v(xdut.$node) from=1n to=620n
  if peak < -999 | dip > 999
    echo "Error: excursion of $node not measured"
    let missing = missing + 1
  end
  if peak - vsup > node_high
    let node_high = peak - vsup
  end
  if -dip > node_low
    let node_low = -dip
  end
end

* Average the cell's own supply over six whole periods
let cell_current = -1e3
meas tran cell_current avg i(vcell) from=5n to=605n
if cell_current < -999
  echo "Error: cell_current not measured"
  let missing = missing + 1
end

if missing > 0
  echo "Error: $&missing measures failed, no figures printed"
  quit 1
end

* Print the figures
let min_gap_ns = min_gap*1e9
let trkb_after_trk_ns = trkb_after_trk*1e9
let track_delay_ns = track_delay_max*1e9
let sample_delay_ns = sample_delay_max*1e9
let glitch_mv = glitch*1e3
let power_uw = cell_current*vsup*1e6
let node_high_mv = node_high*1e3
let node_low_mv = node_low*1e3
echo "min_gap_ns = $&min_gap_ns"
echo "trkb_after_trk_ns = $&trkb_after_trk_ns"
echo "track_delay_ns = $&track_delay_ns"
echo "sample_delay_ns = $&sample_delay_ns"
echo "glitch_mv = $&glitch_mv"
echo "power_uw = $&power_uw"
echo "node_high_mv = $&node_high_mv"
echo "node_low_mv = $&node_low_mv"
.endc
.end
