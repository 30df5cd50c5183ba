# amend-mux datasheet

<!-- doc/datasheet.md is generated from this template by doc/datasheet.py (make datasheet); edit the template, not the output. -->

amend-mux is a four-channel bootstrapped input multiplexer and track-and-hold in SKY130 for a 10-bit SAR converter at 10 MS/s. It samples one of four sensor pads onto a 2 pF bottom-plate-sampled hold capacitor and presents the sample, inverted and referred to vdd, to the converter's comparator for the 60 ns hold phase. A round-robin sequencer scans the channels that you list in `mask`.

Every figure on this sheet comes from make signoff in the working checkout on commit d6e78ae, whose circuits and benches the later commits leave unchanged (commit d6e78ae, verdict SIGNOFF OPEN for amend_mux and SIGNOFF PASS for amux_sw), unless its row says otherwise. The View column tells you whether a figure comes from the model, the schematic or an extracted layout. "extracted (amux_sw)" means that the run simulated Magic's extraction of amux_sw with the kit's well junctions, and every other analog block from its schematic with estimated wire loads.

## Features

- Four channels, 0.4 to 1.4 V each, from a 100 ohm source, 10 MS/s.
- Bootstrapped switch whose transfer path is bootstrapped too, so the on-resistance carries no body effect, and at the signed-off corners no hand-made device sees more than the supply plus 50 mV across its gate oxide, in operation and through a 20 ns power-up. The sequencer's kit cells do (gate_stress), which is listed.
- T-switch per channel with a grounded shunt, crosstalk below -110 dB.
- Bottom-plate sampling on 2 pF of MIM capacitance, output vdd - g * Vin with g about 0.98.
- Secondary ESD stage per pad, pad leakage well under 1 nA at 85 C.
- Non-overlapping clock generator and a break-before-make round-robin sequencer on a 50 MHz clock.
- No trim, no bias current, 1.62 to 1.98 V and -40 to 85 C.

## Block diagram

```
pad_k --[amux_esd]-- in_k --+--[amux_tsw: MA -- mid_k -- MB]--+           (k = 0..3)
                            |        shunt MS to vss           |
                            +--[amux_boot]-- g_k, pw_k --------+
                                                               |
                                                        samp (MIM bottom plate)
                                           [amux_hold]  Ch 2 pF
                                                        hold (MIM top plate) --> comparator
                          precharge T-switch vdd -> MPA -- x -- MPB -> hold, gates pre_b
                          MRST: samp -> vss on rst
                          MSU: vdd -> samp while pre_force_b is low

clk, rst_n, scan_en, mask[3:0] --[amux_seq]-- trk_req, sel[3:0] --[amux_clkgen]-- pre_b, rst, pre_force_b, trk[3:0], trkb[3:0]
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| pad0..pad3 | analog in | Sensor inputs, 0.4 to 1.4 V, from a 100 ohm source |
| hold | analog out | Held sample, vdd - g * Vin, loaded by the comparator input |
| clk | in | 50 MHz sequencer clock |
| rst_n | in | Asynchronous reset, active low; released on the rising edge of clk; driven as the README's interface section says |
| scan_en | in | The scan runs while high; a drop ends it after the track in progress |
| mask[3:0] | in | Channels in the scan list; one bit set holds one channel; a change acts at the next break |
| ch_id[1:0] | out | Channel of the sample now held |
| valid | out | One-cycle strobe at the start of each hold phase |
| vdd, vss | supply | 1.62 to 1.98 V; the deep n-wells tie to vdd |

## Timing

![One sample period](datasheet_timing.png)

The sequencer raises `trk_req` for 40 ns of every 100 ns (two clk periods), and the clock generator turns each of its edges into an ordered set. The table gives each edge from the `trk_req` edge that starts it, from the clkgen bench (schematic). The sample is taken when `pre_b` rises and is valid on `hold` once `rst` has risen, until `trk_req` rises again. `sel` may change only in mid-hold, at least one clk period after `trk_req` falls and one before it rises.

| Edge | tt (ns) | ss_cold (ns) | ff_hot (ns) |
|---|---|---|---|
| trk_req rises | 0.00 | 0.00 | 0.00 |
| rst falls | 0.30 | 0.52 | 0.22 |
| pre_b falls | 1.37 | 2.39 | 0.99 |
| trkb_k falls | 2.35 | 4.30 | 1.57 |
| trk_k rises | 3.52 | 6.17 | 2.47 |
| trk_req falls | 0.00 | 0.00 | 0.00 |
| pre_b rises (sampling instant) | 0.28 | 0.46 | 0.20 |
| trk_k falls | 1.99 | 3.93 | 1.23 |
| trkb_k rises | 5.82 | 13.30 | 3.31 |
| rst rises | 7.38 | 17.65 | 4.19 |

### Mode changes

- Stop. When `scan_en` is low or `mask` is empty at a rising clk edge, no new track begins. A track already running keeps its full 40 ns and is reported with `valid` and `ch_id` like any other, so a stop never cuts a sample short. The select falls at the first edge of the stop that finds no track running, which after a finished track is the edge that ends its hold, one clk period after `trk_req` falls. When the scan runs again, it starts from the lowest listed channel, with the select at the next edge and the track at the one after.
- Mask change. The mask is taken at the break edge, the edge that ends a hold. If the held channel is the next listed one, it stays selected. Otherwise its select falls, and the mask at the following edge chooses the next channel. A change during a track or a hold moves neither that track nor the held sample.
- Reset. `rst_n` clears every flip-flop at once, so `trk_req`, `sel`, `valid` and `ch_id` fall together. A reset, like power-up, initialises the IP: from then until the next track, `pre_b` and `rst` stay low and the hold stage lifts `samp` to vdd with `hold` pinned to vdd, so the next track steps `samp` down from vdd. A cut track's `trk` still falls and its `trkb` rises on time, `hold` never follows `samp` over the supply, and the cut sample is never marked valid. After the release the sequencer is idle for one clk period, so the first select comes at the second edge and the first track at the third.
- Stopped clock. The sequencer moves only on rising clk edges. If the clock stops in a track, that channel keeps tracking with `hold` pinned to vdd until clk runs again or `rst_n` is asserted. If it stops in a hold, the sample stays held and droops. With `rst_n` low the sequencer needs no clock: every channel is in hold, which is also the state at power-up.

## Electrical characteristics

Min and Max are taken over the three corners (and over the supplies, temperatures or seeds that a row adds), and Typ is tt.

| Corner | Process, supply, temperature, passives |
|---|---|
| tt | tt, 1.80 V, 27 C |
| ss_cold | ss, 1.62 V, -40 C, R and C high |
| ff_hot | ff, 1.98 V, 85 C, R and C low |

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View | Status |
|---|---|---|---|---|---|---|---|---|
| Scan residual from a straight line | four channels, round-robin, twice | 0.205 | 0.205 | 0.272 | mV | at most 5 mV | extracted (amux_sw) | met |
| Scan residual, tt over supply and temperature | 1.62 and 1.98 V, -40 and 85 C | 0.0561 |  | 0.423 | mV | at most 5 mV | extracted (amux_sw) | met |
| Scan residual with mismatch | five fixed seeds at tt | 0.0437 |  | 0.227 | mV | at most 5 mV | extracted (amux_sw) | met |
| Gain, held sample against input | scan inputs 0.42 to 1.38 V | 0.978 | 0.981 | 0.982 |  | 0.95545 to 1.01455 | extracted (amux_sw) | met |
| Pedestal, intercept from vdd (untrimmed) | scan inputs 0.42 to 1.38 V | 5.682 | 8.068 | 9.884 | mV | at most 50 mV | extracted (amux_sw) | met |
| SFDR, 128 points | 1 Vpp, 0.4 to 1.4 V, 1.015625 MHz, 10 MS/s | 78.27 | 81.26 | 82.38 | dB | at least 66 dB | extracted (amux_sw) | met |
| SFDR at tt, stretch goal | as above | 81.26 | 81.26 | 81.26 | dB | at least 72 dB | extracted (amux_sw) | met (stretch) |
| SFDR, 4096 points | 1 Vpp, 10 MS/s, model | 77.24 | 80.12 | 85.49 | dB | at least 66 dB | model (amux_sw extracted) | met |
| Model SFDR against transistors | same 128-point record, tt | 1.144 | 1.144 | 1.144 | dB | at most 3 dB | model (amux_sw extracted) | met |
| Crosstalk from the off channels | 0.9 V selected, 1 Vpp on the others | -118.4 | -118.1 | -117.6 | dB | at most -70 dB | extracted (amux_sw) | met |
| Settling error 40 ns after a full-scale step | channel to channel, both directions | 0.011 | 0.011 | 0.351 | mV | at most 0.5 mV | extracted (amux_sw) | met |
| Settling error at ss, 1.62 V, 85 C | as above, R and C high | 0.339 |  | 0.339 | mV | at most 0.5 mV | extracted (amux_sw) | met |
| Track time constant | 100 ohm source, ESD, T-switch, 2 pF | 1.545 | 1.676 | 2.052 | ns | at most 5 ns | extracted (amux_sw) | met |
| Pad leakage of an off channel | 85 C, 0.4 to 1.4 V | 0.0691 | 0.0896 | 0.133 | nA | at most 30 nA | extracted (amux_sw) | met |
| Supply power | 10 MS/s, four channels, sequencer included | 80.21 | 80.21 | 80.21 | uW | at most 90 uW | extracted (amux_sw) | met |
| Oxide voltage over the supply, every device | power-up and scan | 181.9 | 214.7 | 236.0 | mV | at most 50 mV | extracted (amux_sw) | open, listed |
| Oxide voltage over the supply, amux_sw | power-up and scan | 27.60 | 32.90 | 35.08 | mV | at most 50 mV | extracted (amux_sw) | met |
| Oxide voltage over the supply, one channel's amux_sw | power-up and four full-scale steps | 30.15 | 37.34 | 42.87 | mV | at most 50 mV | extracted (amux_sw) | met |
| Oxide voltage over the supply, hand-made devices and comparator load | power-up and scan | 41.71 | 41.71 | 47.62 | mV | at most 50 mV | extracted (amux_sw) | met |
| Oxide voltage over the supply, hand-made devices and comparator load, 1.98 V, -40 C | one channel, power-up and four full-scale steps; tt, and ff with R and C low | 45.20 | 45.20 | 47.38 | mV | at most 50 mV | extracted (amux_sw) | met |
| Oxide voltage over the supply, hand-made devices and comparator load, fast power-up | 20 ns supply ramp with rst_n low, first track on a 1.4 V pad, first track after a 300 ns reset | 42.12 | 42.12 | 47.37 | mV | at most 50 mV | extracted (amux_sw) | met |
| Oxide voltage over the supply, reset and stop in a track | rst_n 21 ns, scan_en 11 ns into a track | 255.3 | 293.0 | 293.0 | mV | at most 50 mV | extracted (amux_sw) | open, listed |
| Oxide voltage over the supply, hand-made devices and comparator load, reset and stop | rst_n 21 ns, scan_en 11 ns into a track | 41.72 | 41.72 | 47.60 | mV | at most 50 mV | extracted (amux_sw) | met |
| P-well forward bias in operation | from the first track on | 77.15 | 85.37 | 91.13 | mV | at most 300 mV | extracted (amux_sw) | met |
| P-well forward bias, reset and stop in a track | from the first track on | 78.15 | 85.38 | 91.15 | mV | at most 300 mV | extracted (amux_sw) | met |
| Boost ratio, lowest | 0.4 V to the supply | 0.867 | 0.928 | 0.939 |  | at least 0.85 | extracted (amux_sw) | met |
| Boost ratio, highest | 0.4 V to the supply | 0.925 | 0.947 | 0.953 |  | at most 0.99 | extracted (amux_sw) | met |
| Boost completion after a 0.3 V step, g within 20 mV | one channel, 100 ohm source, 0.4 to 1.4 V | 14.28 | 16.54 | 26.82 | ns | at most 12 ns | extracted (amux_sw) | open, listed |
| Capacitance change on hold, Ch aside | over the hold range | 1.711 | 1.711 | 1.865 | fF | at most 2 fF | schematic | met |
| Smallest gap between clock generator edges |  | 0.58 | 0.966 | 1.852 | ns | at least 0.5 ns | schematic | met |
| trkb rise after trk fall |  | 2.075 | 3.836 | 9.369 | ns | at least 1 ns | schematic | met |
| trkb rise after trk fall, reset in a track |  | 2.060 | 3.829 | 9.358 | ns | at least 1 ns | extracted (amux_sw) | met |
| Sequencer bench failures | RTL and model | 0 | 0 | 0 |  | at most 0 | RTL with the model | met |
| Unknown outputs after reset | Icarus | 0 | 0 | 0 |  | at most 0 | RTL and gates | met |
| Routing and antenna violations | stock OpenROAD flow | 0 | 0 | 0 |  | at most 0 | routed layout | met |
| Setup slack, slow corner | 5% derate | 3.379 | 3.379 | 3.379 | ns | at least 0 ns | routed layout | met |
| Hold slack, slow corner | 5% derate | 0.675 | 0.675 | 0.675 | ns | at least 0 ns | routed layout | met |
| Setup slack, fast corner | 5% derate | 4.958 | 4.958 | 4.958 | ns | at least 0 ns | routed layout | met |
| Hold slack, fast corner | 5% derate | 0.187 | 0.187 | 0.187 | ns | at least 0 ns | routed layout | met |

The model also carries the records that are too long for transistors. Its noise is kT/C noise from a seeded generator sized from `.noise` of the hold stage, an estimate, because ngspice has no periodic noise analysis.

| Figure (model) | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| SFDR, 4096 points | 80.12 | 85.49 | 77.24 | dB |
| SNDR, 4096 points, with estimated kT/C noise | 75.95 | 78.51 | 73.79 | dB |
| ENOB, 4096 points, with estimated kT/C noise | 12.32 | 12.75 | 11.97 | bits |

Rows marked "open, listed" stand in signoff/pending with their reason. A stretch row gates nothing.

## Hold range and the converter

The held sample is vdd - g * Vin plus the untrimmed pedestal, so the range on `hold` moves with the supply. The converter must take vdd as its reference, or subtract the sample from vdd, and its comparator input must work over the range below. The table is computed from the scan bench's gain and pedestal at each corner.

| Supply (corner) | Gain | Pedestal (mV) | hold for 1.4 V in | hold for 0.4 V in |
|---|---|---|---|---|
| 1.80 V (tt) | 0.9809 | +8.1 | 0.435 V | 1.416 V |
| 1.62 V (ss_cold) | 0.9825 | +5.7 | 0.250 V | 1.233 V |
| 1.98 V (ff_hot) | 0.9785 | +9.9 | 0.620 V | 1.598 V |

## Power

Supply power at tt from the power bench (amux_sw extracted), scanning four channels at 10 MS/s. The block shares come from the device currents of the same run.

| Block | Power at tt (uW) |
|---|---|
| Sequencer (routed, kit cells extracted), clock pin included | 44.3 |
| of which the clock pin, charged by the chip's clock driver | 3.4 |
| Clock generator | 25.0 |
| Four channels (drivers, T-switches, ESD) | 6.7 |
| Hold stage | 4.2 |
| Drawn from vdd | 76.8 |
| Total, vdd and the clock pin | 80.2 |

The clk pin presents 21 fF, the charge of one rise over the supply.

The input sources are excluded. The comparator load draws no current. The sequencer is the netlist that the stock flow routes, with the kit's cells extracted from their layout and each net's routed capacitance. It has no clock tree, so the chip's clock driver charges its clock pin directly. That power is counted in the sequencer's share and in the total, since a clock tree inside the IP would draw it from vdd.

## Curves

The plots are drawn by doc/datasheet.py from the records of the same run.

![Spectra](datasheet_spectrum.png)

The 128-point spectrum of the held samples at tt on the left comes from the sfdr bench (transistors, amux_sw extracted). The 4096-point spectrum on the right comes from the model bench at tt, with and without the estimated kT/C noise.

![SFDR against input frequency](datasheet_sfdr_frequency.png)

SFDR of the model's 4096-point record at tt from 0.1 MHz to the Nyquist frequency of 10 MS/s (model bench).

![Settling of a full-scale channel step](datasheet_settling.png)

The bottom plate `samp` during a 0.4 V to 1.4 V channel-to-channel step at tt, against the value that a long track settles to (settle bench, amux_sw extracted). The dashed line is the 0.5 mV settling limit.

![Boost ratio](datasheet_boost.png)

The boosted gate above the input, over the supply, at the driver bench's four inputs and three corners (amux_sw extracted). The dashed lines are the project's limits of 0.85 and 0.99.

## Layout

![amux_sw layout](amux_sw_layout.png)

amux_sw, one channel's bootstrap driver and T-switch, is drawn by `layout/amux_sw.py` and covers 993 um2. In the same run it has no violation in the kit's KLayout DRC deck and in Magic's full rules (density and antenna rules were not run on it), and netgen matches its extraction with its schematic. The other blocks are not drawn yet.
