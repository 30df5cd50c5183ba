* amux_core analog core
.include netlists/amux_channel.spice
.subckt amux_core pad0 pad1 pad2 pad3 hold trk_req rst_n sel0 sel1 sel2 sel3 vdd vss
xclkgen trk_req rst_n sel0 sel1 sel2 sel3 pre_b rst pre_force_b trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 vdd vss amux_clkgen
xch0 pad0 samp trk0 trkb0 vdd vss amux_channel
xch1 pad1 samp trk1 trkb1 vdd vss amux_channel
xch2 pad2 samp trk2 trkb2 vdd vss amux_channel
xch3 pad3 samp trk3 trkb3 vdd vss amux_channel
xhold samp hold pre_b rst pre_force_b vdd vss amux_hold
cwsamp samp vss 30f $ estimated bus from four channels to Ch
.ends amux_core
