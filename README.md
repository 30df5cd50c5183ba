# amend-mux

amend-mux is a four-channel input multiplexer and track-and-hold in SKY130. It samples one of four sensor pads at 10 MS/s onto a 2 pF hold capacitor, whose top plate is read by the comparator of a 10-bit SAR converter. Each channel has a secondary ESD stage, a bootstrap driver and a T-switch. The four channels share the hold stage, a non-overlapping clock generator and a round-robin scan sequencer. The supply is 1.62 to 1.98 V and the junction temperature -40 to 85 C.

The bootstrap driver is bootstrapped in its transfer path as well as in its switch. The transfer PMOS has its gate on the input side of the boost capacitor during track and on its top plate during hold, with its body on the top plate, so its gate never swings past the supply. The sampling and bottom-plate NMOS sit in an isolated p-well over a deep n-well at vdd, and the well follows the input in track. Every device then sees a signal-independent gate voltage no greater than the supply, and the switch resistance carries no body effect.

The boost has two speeds. While `samp` moves, the boosted gate rises slowly through RMT, a 470 kohm poly resistor in series with the transfer PMOS MT, because the charging current of the hold capacitor leaves through the precharge switch and lifts `hold` over vdd. Once the gate passes the input by a threshold, `samp` is near the input, and a second, wider transfer PMOS finishes the boost within about 2 ns, so the switch has its full gate drive for the rest of the track.

One channel's driver and T-switch, amux_sw, is drawn by `layout/amux_sw.py` (43.38 by 22.89 um, 993 um2, picture in doc/amux_sw_layout.png). `make layout` draws it, extracts it with Magic and puts the kit's well junction capacitance back at mid bias, and every bench that holds amux_sw simulates that extracted netlist.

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

## Results

The figures below are from `make signoff` on commit d6e78ae (2026-12-27), that is `signoff run signoff/amend_mux.toml` and `signoff run signoff/amux_sw.toml`, in the working checkout while other simulations shared the cores; the clean-clone `.ci/run` times are under ci_time in `signoff/pending`. amux_sw is simulated from its extracted layout (Magic's capacitance with the kit's well junctions put back), and the sequencer is the netlist that the stock flow routes, with every kit cell extracted from the kit's layout and each net's routed capacitance. amux_esd, amux_hold, amux_clkgen and the comparator load are simulated from their schematics with estimated wire loads. The model rows come from the real-number model, whose parameters the model bench fits to block simulations at each corner, and the sequencer rows from its RTL in Icarus and from the stock OpenROAD flow. The datasheet, [doc/datasheet.md](doc/datasheet.md), is written from the same run by `make datasheet`, with its curves and the layout; the table below is written with it.

<!-- results table: written by doc/datasheet.py -->
| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| function | at most 5 mV | 0.205 | 0.207 | 0.272 | extracted (amux_sw) | met |
| function_typical | at most 5 mV | 0.0561 to 0.423 |  |  | extracted (amux_sw) | met |
| function_mismatch | at most 5 mV | 0.0437 to 0.227 |  |  | extracted (amux_sw) | met |
| scan_gain (project row) | 0.95545 to 1.01455 | 0.981 | 0.982 | 0.978 | extracted (amux_sw) | met |
| scan_intercept (project row) | at most 50 mV | 8.068 | 5.682 | 9.884 | extracted (amux_sw) | met |
| sfdr | at least 66 dB | 81.26 | 82.38 | 78.27 | extracted (amux_sw) | met |
| sfdr_typical_stretch | at least 72 dB | 81.26 |  |  | extracted (amux_sw) | met (stretch) |
| model_sfdr_4096 (project row) | at least 66 dB | 80.12 | 85.49 | 77.24 | model (amux_sw extracted) | met |
| model_agreement | at most 3 dB | 1.144 |  |  | model (amux_sw extracted) | met |
| crosstalk | at most -70 dB | -118.1 | -117.6 | -118.4 | extracted (amux_sw) | met |
| settling | at most 0.5 mV | 0.011 | 0.351 | 0.0298 | extracted (amux_sw) | met |
| settling_hot_slow (project row) | at most 0.5 mV |  | 0.339 |  | extracted (amux_sw) | met |
| rc_time_constant | at most 5 ns | 1.676 | 2.052 | 1.545 | extracted (amux_sw) | met |
| pad_leakage | at most 30 nA | 0.0896 | 0.0691 | 0.133 | extracted (amux_sw) | met |
| supply_power | at most 90 uW | 80.21 |  |  | extracted (amux_sw) | met |
| gate_stress | at most 50 mV | 214.7 | 236.0 | 181.9 | extracted (amux_sw) | open, listed |
| switch_stress (project row) | at most 50 mV | 32.90 | 27.60 | 35.08 | extracted (amux_sw) | met |
| channel_stress (project row) | at most 50 mV | 37.34 | 30.15 | 42.87 | extracted (amux_sw) | met |
| own_device_stress (project row) | at most 50 mV | 41.71 | 43.41 | 47.62 | extracted (amux_sw) | met |
| cold_high_supply_stress (project row) | at most 50 mV | 45.20 |  | 47.38 | extracted (amux_sw) | met |
| first_track_stress (project row) | at most 50 mV | 42.12 | 45.24 | 47.37 | extracted (amux_sw) | met |
| reset_stress (project row) | at most 50 mV | 293.0 | 255.3 | 265.3 | extracted (amux_sw) | open, listed |
| reset_own_device_stress (project row) | at most 50 mV | 41.72 | 47.29 | 47.60 | extracted (amux_sw) | met |
| well_forward_operating (project row) | at most 300 mV | 85.37 | 77.15 | 91.13 | extracted (amux_sw) | met |
| reset_well_forward (project row) | at most 300 mV | 85.38 | 78.15 | 91.15 | extracted (amux_sw) | met |
| boost_ratio_low (project row) | at least 0.85 | 0.928 | 0.939 | 0.867 | extracted (amux_sw) | met |
| boost_ratio_high (project row) | at most 0.99 | 0.947 | 0.953 | 0.925 | extracted (amux_sw) | met |
| boost_time (project row) | at most 12 ns | 16.54 | 26.82 | 14.28 | extracted (amux_sw) | open, listed |
| hold_nonlinear_cap (project row) | at most 2 fF | 1.711 | 1.738 | 1.865 | schematic | met |
| clock_gap (project row) | at least 0.5 ns | 0.966 | 1.852 | 0.58 | schematic | met |
| well_release (project row) | at least 1 ns | 3.836 | 9.369 | 2.075 | schematic | met |
| reset_well_release (project row) | at least 1 ns | 3.829 | 9.358 | 2.060 | extracted (amux_sw) | met |
| sequencer_bench | at most 0 | 0 |  |  | RTL with the model | met |
| sequencer_reset | at most 0 | 0 |  |  | RTL and gates | met |
| sequencer_routing | at most 0 | 0 |  |  | routed layout | met |
| sequencer_setup_slow | at least 0 ns | 3.379 |  |  | routed layout | met |
| sequencer_hold_slow | at least 0 ns | 0.675 |  |  | routed layout | met |
| sequencer_setup_fast | at least 0 ns | 4.958 |  |  | routed layout | met |
| sequencer_hold_fast | at least 0 ns | 0.187 |  |  | routed layout | met |
<!-- end of results table -->

Rows marked open are listed with their reason in `signoff/pending`, which CI prints at the end of every run. The project rows cover findings of the design review (doc/design_review.rst) and the model's long record, and are judged like the specification's. amux_sw's own configuration holds its track time constant (sw_track, at most 5 ns) to 1.30, 1.53 and 1.42 ns at tt, ss_cold and ff_hot on its extraction, with zero DRC errors and an LVS match.

gate_stress is out of reach for the sequencer's kit cells, whose internal nodes swing past the rails with the kit's models in every cell type. Its three attempts are recorded in the lock, and the row stays listed; in this run it reads 215, 236 and 182 mV. The hand-made devices and the comparator load are held apart by own_device_stress. They reach 41.7, 43.4 and 47.6 mV at tt, ss_cold and ff_hot, which is within the 50 mV row but not the 40 mV design target at ss_cold and ff_hot. The largest is the comparator load's gate, which is `hold`, as it rises over the supply while `samp` moves in a track. The same holds at 1.98 V and -40 C (cold_high_supply_stress, 45.2 and 47.4 mV at typical and fast transistors) and over a 20 ns power-up, the first track after it and the first track after a long reset, with a pad at 1.4 V (first_track_stress, 42.1, 45.2 and 47.4 mV).

The boost bench (one channel, the hold stage, the ESD stage and a 100 ohm source) times the boosted gate from `trk` rising until it stays within 20 mV of its final value. The longest of its steps takes 16.5, 26.8 and 14.3 ns at tt, ss_cold and ff_hot; a 0.3 V step takes about as long as a full-scale one, because the slow ramp through RMT starts from the preset and climbs to the input plus a threshold whatever the step. The project row boost_time (12 ns) is open and listed; the design notes record the attempts (A boost that ends late at every input level). At ff_hot the boost ratio runs from 0.925 down to 0.867 over the input range: MC, gated by g, drains the boost capacitor into vdd while g lags T through the ramp. MC is 0.3 um long, which sets that ratio against the speed of the ramp at ff_hot (design notes, Track current that grows with the supply).

A track cut by `rst_n` keeps `hold` pinned near vdd through the cut, and a stop lets the track run out. In stress_reset, a reset 21 ns into a 1.4 V track and a stop 11 ns into the next such track, the hand-made devices and the comparator load reach 41.7, 47.3 and 47.6 mV (reset_own_device_stress). The p-well's forward bias reaches 85, 78 and 91 mV against its 300 mV row (reset_well_forward): MW1 is gated by the boost capacitor's top plate, which stays a boost above b as both fall, so the well falls with b when the reset cuts the ramp. reset_stress counts the sequencer's kit cells as well, 293, 255 and 265 mV, and stays listed beside gate_stress.

Supply power is 80.2 uW at tt, of which 76.8 uW is drawn from vdd and 3.4 uW is the charge of the clk pin (21 fF), which the chip's clock driver supplies. The sequencer's share is 44.3 uW with its clock pin, the clock generator's 25.0, the four channels' 6.7 and the hold stage's 4.2. The whole is just over the plan's 80 uW and over its 67 uW goal, and the sequencer is over its 30 uW budget; both budgets are listed. The goal needs 13.2 uW less; the sequencer at its budget would give 14.3 uW. In the clock generator, most of the share is the charge of the precharge gates on `pre_b`: by hand, MPA's 200 um of gate at L = 0.15 um is about 0.37 pF, which at 1.8 V and 10 MS/s is about 12 uW (an estimate from the oxide and overlap capacitance, not a run). MPA's width is set by the channel charge of MPB, whose own width is held by hold_nonlinear_cap and by its kick on `hold` at the sampling instant, so that share stays.

The same run measures the plan's other budgets, not all of which are met. The track time constant is at most 2.05 ns against a 3 ns budget at ss_cold. Settling at ss_cold is 0.351 mV against a 0.25 mV budget, and at ss, 1.62 V and 85 C 0.339 mV (settling_hot_slow); the late boost sets most of it, and the budget is listed as settling_budget. SFDR is 81.3 dB at tt against the 72 dB target and 78.3 dB at ff_hot. The hold-phase droop printed by the sfdr bench is at most 0.007 mV.

The model agrees with the transistors within 1.14 dB on the 128-point record at tt (80.12 against 81.26 dB). Its 4096-point SFDR is 80.1, 85.5 and 77.2 dB at tt, ss_cold and ff_hot, and with the estimated kT/C noise the SNDR is 76.0, 78.5 and 73.8 dB (ENOB 12.32, 12.75 and 11.97). At tt its SFDR falls from 80.1 dB at 0.1 MHz to 79.7 dB at 4.98 MHz.

At the crossings of the specification's ranges (doc/crossings.rst, the benches of `make crossings` on the circuits of d6e78ae), the seven corners that pair the process with the other ends of the supply, temperature and passives, every row is met except gate_stress and one that is listed: at ss_cold with low resistors and capacitors the first_track bench's inv_4 takes `trk_req` 51 mV below vss, which puts 51.1 mV on the clock generator's xramp1_p. In the full-scale up-steps `hold` and the other hand-made devices stay within 49.0 mV at every crossing (ff_hot_rc_high), the clock generator's smallest gap is 0.547 ns (ff, 1.98 V, -40 C), and settling at ss, 1.62 V and 85 C is 0.339 mV.

Over the five mismatch seeds at tt, the pedestal (the scan's intercept against vdd - g * Vin, untrimmed) is 7.88 to 8.06 mV and the largest channel-to-channel offset 0.05 to 0.15 mV, untrimmed. The scan residuals are 0.04 to 0.23 mV. An earlier run found the held values 0.2 to 0.5 mV off at the bench's 0.2 ns step ceiling against a fixed 20 ps step, which is small against the 5 mV rows but sets the resolution of the residuals, offsets and pedestal (doc/design_notes.rst). The scan inputs are 0.42, 0.61, 1.07 and 1.38 V, scanned round-robin twice, and the scan is void unless the gain is within 3% of 0.985 and the intercept within 50 mV of vdd.

## Getting started

You need ngspice, Yosys, Icarus Verilog 13 (`iverilog`, `vvp`), Magic, netgen, KLayout with its Python module (named by `PYTHON_EXE`), OpenROAD with the stock OpenROAD-flow-scripts in `FLOW_HOME`, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command (installed on the project's machines). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole multiplexer at typical and print its held samples (this also sets up the Python environment, takes the sequencer through the stock flow and draws amux_sw). It runs one scan at tt, 1.8 V and 27 C, in about five minutes:

    make demo

Run the tests:

    make test

`make signoff` runs every configuration in `signoff/` at once and fails on a failed verdict. `.ci/run` does all three in a clean clone. `make -j2 crossings` runs the shortest benches at the crossings of the specification's ranges and rewrites doc/crossings.rst; CI never runs it.

`make seq-bench` and `make seq-reset` run the sequencer's testbench and reset test in Icarus, in seconds. `make model-params` runs the model bench at tt and rewrites model/params_tt.txt, the parameters that seq-bench reads. After a whole run of `make signoff`, `make datasheet` rewrites doc/datasheet.md, its plots and the results table above from that run (set `DATASHEET_LABEL` to name the run).

## Interface

| Port | Direction | Description |
|---|---|---|
| pad0..pad3 | analog in | Sensor inputs, 0.4 to 1.4 V, from a 100 ohm source |
| hold | analog out | Held sample, vdd - g * Vin, with g about 0.98 |
| clk | in | 50 MHz sequencer clock; the pin drives four flip-flops and two clock gates directly, 21 fF |
| rst_n | in | Asynchronous reset, active low, released on the rising edge of clk |
| scan_en | in | The scan runs while high; a drop ends it after the track in progress |
| mask[3:0] | in | Channels in the scan list; one bit set holds one channel; a change acts at the next break |
| ch_id[1:0], valid | out | Channel of the sample now held, and a one-cycle strobe at the start of each hold phase |
| vdd, vss | supply | 1.62 to 1.98 V; the deep n-wells tie to vdd |

scan_en, mask and the release of rst_n must come from logic on the rising edge of clk and settle within 4 ns, the input budget of the sequencer's constraints. The oxide figures hold with rst_n driven as in the benches, through two sky130_fd_sc_hd__inv_1 from vdd. A stronger driver takes rst_n below vss as it rises, and the clock generator's rst_n input sees that on its gate. The sequencer's clock gates need its enables steady while clk is low, which that budget keeps.

The output is inverted and referred to vdd, so the converter must use the same vdd as its reference. Its comparator input must work over this hold range:

| Supply | Hold range for 0.4 to 1.4 V in |
|---|---|
| 1.62 V | 0.24 to 1.23 V |
| 1.80 V | 0.42 to 1.41 V |
| 1.98 V | 0.60 to 1.59 V |

A held sample is valid from the end of `rst`'s rise (about 5 ns after `trk_req` falls) until `trk_req` rises again. The benches read it 2 ns before that edge, so every figure includes the droop of the whole hold phase.

## Timing

The sequencer raises `trk_req` for 40 ns of every 100 ns, and the clock generator turns each edge into an ordered set.

| Edge | Order | Purpose |
|---|---|---|
| trk_req rises | rst falls | `samp` released |
| | pre_b falls | `hold` pinned to vdd, `samp` back at the previous sample (at vdd after power-up or a reset, when `rst` and `pre_b` are already low) |
| | trkb_k falls | shunt and p-well ground of channel k off |
| | trk_k rises | channel k's driver ramps its boosted gate and the T-switch turns on |
| trk_req falls | pre_b rises | sampling instant |
| | trk_k falls | bottom plate and gate of channel k discharged together |
| | trkb_k rises, 1 ns or more later | shunt on, p-well at ground |
| | rst rises | `samp` grounded, `hold` shows the sample |

A stop, a mask change, a reset and a stopped clock do this:

- Stop. When `scan_en` is low or `mask` is empty at a rising clk edge, no new track begins. A track already running keeps its full 40 ns and is reported with `valid` and `ch_id` like any other, so only `rst_n` can cut a track short. The select falls at the first edge of the stop that finds no track running, which after a finished track is the edge that ends its hold. When the scan runs again, it starts from the lowest listed channel, with the select at the next edge and the track at the one after.
- Mask change. The mask is taken at the break edge, the edge that ends a hold. If the held channel is the next listed one, it stays selected. Otherwise its select falls, and the mask at the following edge chooses the next channel. A change during a track or a hold moves neither.
- Reset. `rst_n` clears every flip-flop at once, so `trk_req`, `sel`, `valid` and `ch_id` fall together. The clock generator takes `rst_n` too. A reset at any point initialises the IP as power-up does: from then until the next track, the clock generator holds `pre_b` and `rst` low and the hold stage lifts `samp` to vdd with `hold` pinned, so Ch is discharged and the next track steps `samp` down from vdd. A cut track's `trk` still falls and its `trkb` rises on time, and `hold` never follows `samp` over the supply. The cut sample is never marked valid. After the release the sequencer is idle for one clk period, so the first select comes at the second edge and the first track at the third.
- Stopped clock. The sequencer moves only on rising clk edges. A clock stopped in a track leaves that channel tracking with `hold` pinned to vdd until clk runs again or `rst_n` is asserted. A clock stopped in a hold leaves the sample held, drooping. With `rst_n` low the sequencer needs no clock: every flip-flop is cleared and every channel is in hold, as at power-up.

The stress_reset bench runs a reset 21 ns into a 1.4 V track after a 0.4 V sample, then the scan again, and a `scan_en` drop 11 ns into the next such track, with every device of amux_top and the comparator load counted.

Only the selected channel's `trk` and `trkb` move. `sel` may change only in mid-hold, at least one clk period (20 ns) after `trk_req` falls and at least one before it rises, also when the scan stops, and the sequencer passes through all-zero between two channels. The clock generator latches each select from the rise of `trk_req` until `rst` has risen, so a select that falls in mid-track (`rst_n` asserted) still ends the track with the timed edges.

## Real-number model

model/amux_model.sv models the four channels, the hold stage and the clock generator's timing in real numbers for Icarus. In track the selected channel's `samp` follows its input through one RC, whose resistance is the T-switch's on-resistance plus the source, ESD and precharge resistances. Ron depends on the gate drive, that is the boost ratio times vdd, and both curves are tables or fits against the input. When `pre_b` rises the model keeps vdd - g * Vsamp plus the pedestal, a quartic in the sampled voltage. Every parameter comes from the model bench, which simulates amux_core, amux_sw with amux_esd, and amux_hold at the same corner (amux_sw extracted) and writes the parameter file into its run folder. The equations and the origin of each parameter are in doc/design_notes.rst (Real-number model).

The model carries the records that are too long for transistors. These are the 4096-point coherent spectrum at 10 MS/s, its SFDR against input frequency at tt, and the channel-scan records of rtl/amux_seq.sv driving the model over all sixteen masks. SNDR and ENOB include kT/C noise from a seeded generator sized from `.noise` of the hold stage, so they are estimates, because ngspice has no periodic noise analysis. At tt the same bench simulates the transistors' 128-point SFDR record and compares the model with it (model_agreement).

## Sequencer verification

seq_bench is a self-checking testbench around rtl/amux_seq.sv and the model, run in Icarus. The four channels are held at 0.42, 0.61, 1.07 and 1.38 V. The testbench scans every mask from a stopped scan and in turn, changes the mask, drops `scan_en` for 5 to 200 ns and asserts `rst_n` for 2.5 to 100 ns, each at three points of every phase. Every miss is printed with its time, and the bench counts these checks:

| Check | Rule |
|---|---|
| one_select | never more than one select high |
| select_gap | at least one clk period of all-zero `sel` between two different channels |
| select_in_hold | `sel` steady while `trk_req` is high, and changed only at least one clk period after `trk_req` falls and before it rises, stops and resets included (the drop of both by `rst_n` excepted) |
| track_time | every track 40 ns unless cut by `rst_n`, across stops and emptied masks too; rises 100 ns apart while the scan runs |
| scan_order | a scan that starts from idle takes the lowest listed channel, and any other track the next listed channel after `ch_id` |
| channel_report | `valid` strobes for one period after each full track, and `ch_id` names the channel held |
| held_value | the model's `hold` is within 30 mV of vdd - 0.985 Vin at 10 ns and 58 ns after `trk_req` falls |
| mask_at_break | in a scan that runs on through a hold, the next track takes the held channel if the mask at the break edge lists it next, and otherwise the next listed channel of the mask at the make edge |
| stopped, reset_state, known_outputs | no new track in a stop, the select steady until the track ends and low after the next edge, every output low in reset, no X or Z |

A mask change acts at the next break phase, so the select in hold and the coming track keep their channel. A stop during a track lets it run its 40 ns and reports it. A reset leaves the sequencer idle for one clock period, so the first select follows the release by two clock edges and the first track by three. seq_reset drives every input to X, then asserts `rst_n` and makes the inputs known around it, and counts unknown output bits at 59 points, with `rst_n` held and after its release. It runs on the RTL and on the routed netlist with the kit's functional cell models.

## Sequencer layout

`make seq`, part of `make all`, takes the sequencer from its RTL through the stock OpenROAD-flow-scripts for sky130hd (`python3 flow/seq_flow.py build`, output in build/flow) and writes the routed netlist as build/seq/amux_seq.spice with `python3 -m amux.routed`. That is the sequencer amux_top holds in every bench: each cell the flow placed, with the routed capacitance of each net from the flow's SPEF lumped to ground. Taps and fill cells are left out, and the flow places no decap cells. Each kit cell is simulated from the kit's own layout, extracted by signoff (a `[[cell]]` entry with `schematic = ""` and `parasitics = "c"` in signoff/amend_mux.toml), and `make seq` fails if the routed netlist or a bench uses a kit cell that is not listed there. The project has no synthesis of its own any more, and the reset test's gate level runs the routed netlist too.

Inputs are buffered, and `rst_n` also passes a delay cell that the flow adds for the removal check. The timing-driven placement puts a buf_2 on `sel[0]`, `sel[3]` and one internal net; `trk_req` and the other outputs stay on their flip-flops. The pins sit on the top and bottom edges, outputs at the top. The seq_flow bench reads that build and times it alone at each of the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners on the flow's SPEF, with a 5% derate.

The phase counter and `trk_req` take every clk edge. The four selects are clocked only at the edges where the next phase is the break, the make or idle, and `valid` and `ch_id` at the start of a hold and the edge after it. Each group has its own clock gate, a sky130_fd_sc_hd__or2b_1 that passes clk while its enable is high and rests high otherwise. The enables are launched at the rising edge of clk and settle while clk is high, when the gate's output is high whatever they do, so no latch is needed. The kit's latch-based sky130_fd_sc_hd__dlclkp_1 costs about 2.7 uW on the 50 MHz clock, as much as a flip-flop. A clock at rest high also keeps each gated flip-flop's master latch shut. The flow's clock tree step is given no clock (flow/pre_cts.tcl), because it puts a root and two leaf buffers on every clock net, nine clkbuf_1 for three nets of three to six sinks, which drew 13 uW. The clk pin drives its six sinks directly, 21 fF in all, and the power bench counts the charge of that pin in the sequencer's share and in the supply total. The design notes give the steps and the figures of each attempt.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One leaf block a file: amux_esd, amux_sw (amux_boot and amux_tsw), amux_hold, amux_clkgen |
| layout/ | The klayout.db script of amux_sw, the well-junction pass over its extraction and the picture script |
| netlists/ | The levels above the cells (amux_channel, amux_core, amux_top) and the comparator load, included by the benches |
| rtl/ | The scan sequencer and its clock gate |
| flow/ | The sequencer's configuration, constraints, pin sides and scripts for the stock OpenROAD flow (make seq and the seq_flow bench) |
| model/ | The real-number SystemVerilog model, its record and scan testbenches, and its parameters at tt (make model-params) |
| benches/ | One ngspice deck a bench, and the sequencer's testbench and reset test |
| amux/ | Measurements on the benches' raw files (held samples, coherent spectrum, line fit, settling tail, gate stress, supply shares), the model bench and its fits, the readers of the Icarus and flow reports, and the writer of the routed sequencer's SPICE |
| signoff/ | The configurations (amend_mux for the whole multiplexer, amux_sw for the drawn cell), the locked limits and the open items |
| crossings/ | The crossing corners and the script that writes doc/crossings.rst |
| tests/ | Unit tests of the measurements, their inputs, and the planted faults |
| doc/ | The datasheet and its generator, design review, design notes, the crossings and the layout of amux_sw |
