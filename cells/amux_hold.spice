* amux_hold bottom-plate hold stage
.subckt amux_hold samp hold pre_b rst pre_force_b vdd vss

* hold capacitor, 2 pF as two plates
xch1 hold samp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, top plate on hold
xch2 hold samp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, top plate on hold

* precharge T-switch
xmpa x pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ 16 ohm, wide so x takes most of the MPB channel charge when pre_b rises
xmpb hold pre_b x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 160 ohm, narrow to cut the kick on hold at the sampling instant; inner drain on hold
* MPX is gated by pre_b, not rst: pre_b couples about half its swing into the
* floating x, which would put x near vdd + 0.9 V under the grounded rst gate.
xmpx x pre_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds x so MPB stays reverse biased

* bottom plate reset
xmrst samp rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ samp sees Ch only through floating hold

* bottom plate lift
* pre_force_b is low from power-up or a reset until the next track, with hold pinned to vdd, and
* MSU lifts samp to vdd, so the next track steps samp down. Weak on purpose: the charging current
* of Ch passes the precharge pair and lifts hold over vdd.
xmsu samp pre_force_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, samp rises at most 0.02 V/ns (ff_hot), so hold stays a few mV over vdd

* estimated wire loads and plate parasitic
cwh hold vss 10f $ estimate
cws samp vss 20f $ estimate, Ch bottom plate to substrate
cwx x vss 5f $ estimate
.ends amux_hold
