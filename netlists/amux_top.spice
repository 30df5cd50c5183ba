* amux_top multiplexer with its sequencer
.include netlists/amux_core.spice
.include build/seq/amux_seq.spice
.subckt amux_top pad0 pad1 pad2 pad3 hold clk rst_n scan_en mask0 mask1 mask2 mask3 ch_id0 ch_id1 valid vdd vss
xseq clk rst_n scan_en mask0 mask1 mask2 mask3 trk_req sel0 sel1 sel2 sel3 ch_id0 ch_id1 valid vdd vss amux_seq
xcore pad0 pad1 pad2 pad3 hold trk_req rst_n sel0 sel1 sel2 sel3 vdd vss amux_core
.ends amux_top
