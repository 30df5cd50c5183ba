* amux_channel pad to sampling node
.subckt amux_channel pad samp trk trkb vdd vss
xesd pad in vdd vss amux_esd
xsw in samp trk trkb vdd vss amux_sw
cwi in vss 10f $ estimated wire, ESD to switch
.ends amux_channel
