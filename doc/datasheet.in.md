# amend-mux datasheet

<!-- doc/datasheet.md is generated from this template by doc/datasheet.py (make datasheet); edit the template, not the output. -->

amend-mux is a four-channel bootstrapped input multiplexer and track-and-hold in SKY130 for a 10-bit SAR converter at 10 MS/s. It samples one of four sensor pads onto a 2 pF bottom-plate-sampled hold capacitor and presents the sample, inverted and referred to vdd, to the converter's comparator for the 60 ns hold phase. A round-robin sequencer scans the channels that you list in `mask`.

Every figure on this sheet comes from {run} (commit {commit}, verdict SIGNOFF {verdict} for amend_mux and SIGNOFF {sw_verdict} for amux_sw), unless its row says otherwise. The View column tells you whether a figure comes from the model, the schematic or an extracted layout. "extracted (amux_sw)" means that the run simulated Magic's extraction of amux_sw with the kit's well junctions, and every other analog block from its schematic with estimated wire loads.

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

{timing}

### Mode changes

- Stop. When `scan_en` is low or `mask` is empty at a rising clk edge, no new track begins. A track already running keeps its full 40 ns and is reported with `valid` and `ch_id` like any other, so a stop never cuts a sample short. The select falls at the first edge of the stop that finds no track running, which after a finished track is the edge that ends its hold, one clk period after `trk_req` falls. When the scan runs again, it starts from the lowest listed channel, with the select at the next edge and the track at the one after.
- Mask change. The mask is taken at the break edge, the edge that ends a hold. If the held channel is the next listed one, it stays selected. Otherwise its select falls, and the mask at the following edge chooses the next channel. A change during a track or a hold moves neither that track nor the held sample.
- Reset. `rst_n` clears every flip-flop at once, so `trk_req`, `sel`, `valid` and `ch_id` fall together. A reset, like power-up, initialises the IP: from then until the next track, `pre_b` and `rst` stay low and the hold stage lifts `samp` to vdd with `hold` pinned to vdd, so the next track steps `samp` down from vdd. A cut track's `trk` still falls and its `trkb` rises on time, `hold` never follows `samp` over the supply, and the cut sample is never marked valid. After the release the sequencer is idle for one clk period, so the first select comes at the second edge and the first track at the third.
- Stopped clock. The sequencer moves only on rising clk edges. If the clock stops in a track, that channel keeps tracking with `hold` pinned to vdd until clk runs again or `rst_n` is asserted. If it stops in a hold, the sample stays held and droops. With `rst_n` low the sequencer needs no clock: every channel is in hold, which is also the state at power-up.

## Electrical characteristics

Min and Max are taken over the three corners (and over the supplies, temperatures or seeds that a row adds), and Typ is tt.

{corners}

{characteristics}

{model}

Rows marked "open, listed" stand in signoff/pending with their reason. A stretch row gates nothing.

## Hold range and the converter

The held sample is vdd - g * Vin plus the untrimmed pedestal, so the range on `hold` moves with the supply. The converter must take vdd as its reference, or subtract the sample from vdd, and its comparator input must work over the range below. The table is computed from the scan bench's gain and pedestal at each corner.

{hold_range}

## Power

Supply power at tt from the power bench (amux_sw extracted), scanning four channels at 10 MS/s. The block shares come from the device currents of the same run.

{power}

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

amux_sw, one channel's bootstrap driver and T-switch, is drawn by `layout/amux_sw.py` and covers {area} um2. In the same run it has no violation in the kit's KLayout DRC deck and in Magic's full rules (density and antenna rules were not run on it), and netgen matches its extraction with its schematic. The other blocks are not drawn yet.
