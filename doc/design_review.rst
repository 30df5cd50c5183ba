Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the
requirements and the plan, worked each case by hand against the kit's models, e-test
tables and the sky130_fd_sc_hd Liberty files, and ran no simulation. Each finding
below was shown with a failing case, the plan was changed, and the test or run that
covers it is named. The last column says where that cover stands today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With the input at 1.4 V at ss_cold, an input-side transfer switch has 0.22 V of
       gate drive against a 0.9 V threshold, so the transfer PMOS, the boosted gate and
       the sampling switch never turn on for inputs above about 0.6 V.
     - Blocks function, sfdr, settling, crosstalk
     - MP1 and MP2 connect the transfer gate P to the bottom plate B, which is at ground
       when track starts, so MT turns on with a source-gate voltage of vdd for every
       input, and P then follows B.
     - ``driver`` bench (rows boost_ratio_low and boost_ratio_high) at 0.4, 0.9, 1.4 V
       and at vdd; ``scan`` with a channel at 1.35 V
     - Built
   * - 2
     - A 0.4 to 1.4 V channel step: the boosted gate follows the input while ``samp``
       lags, which puts 2.16 V across MB, and the track current lifts ``hold`` 0.11 V
       above vdd under the precharge gate.
     - Blocks gate_stress
     - ``rst`` is released before ``pre_b`` so ``samp`` returns to the previous sample
       and every step is at most 1 V. The boost is ramped by a weak transfer PMOS and a
       weak bottom-plate NMOS, so the gate, the bottom plate and the p-well rise no faster
       than ``samp``.
     - ``stress`` bench, power-up and full-scale steps at every corner
     - Built; the row is open, see signoff/pending
   * - 3
     - At the end of a 1.4 V sample the p-well stays at the input while B is grounded,
       forward-biasing MBB's n+ into the well, with the deep n-well at vdd as the
       collector of a parasitic npn.
     - Margin on power and reliability
     - MW1 connects B to the p-well, so the well follows B in track and falls with it.
       MW2 and the shunt take over on ``trkb`` after the gate is low.
     - ``stress`` bench prints the forward bias at power-up and in operation apart
     - Built; row well_forward_operating (at most 0.3 V), see R2
   * - 4
     - A single precharge PMOS of 100 ohm leaks 0.1 to 0.7 uA from ``hold`` at ff_hot,
       a droop of 4 to 20 mV and HD2 of -42 to -55 dB.
     - Blocks sfdr at ff_hot
     - The precharge is a T-switch, MPA and MPB in series with their middle node grounded
       in hold, so MPB's gate is reverse-biased by vdd minus ``hold``.
     - ``sfdr`` bench at ff_hot, which prints ``droop_mv``
     - Built
   * - 5
     - A gate-tied pfet_01v8 clamp at L = 0.15 um leaks the whole 30 nA budget at 1 to
       2 um of width at ff and 85 C.
     - Blocks pad_leakage
     - The clamps take L = 0.5 um, which cuts the pfet's off current about ten
       thousand times.
     - ``leak`` bench at 85 C at every corner
     - Built
   * - 6
     - A 25 um PMOS drain on ``hold`` changes by 2.1 to 2.5 fF over the hold range, and a
       biased PMOS comparator input cuts off within it; SFDR would come to 67 to 73 dB.
     - Stretch row, margin on sfdr
     - MPB is sized for its share of the track resistance, with its drains inside the
       fingers. ``cmp_load`` is a dynamic comparator's input in reset, with no bias.
     - ``holdcv`` bench (row hold_nonlinear_cap); ``sfdr`` at every corner
     - Built; 1.7 to 1.9 fF over the three corners
   * - 7
     - At ss_cold ``hold`` spans 0.24 to 1.23 V, where a PMOS input pair biased at 20 uA
       works only below 0.38 V.
     - Interface fault
     - The hold range for each supply is an interface requirement on the converter, and
       ``cmp_load`` is the dynamic comparator's reset-state input.
     - README interface table; ``scan`` with ``cmp_load``
     - Built
   * - 8
     - Thirteen dfrtp_1 at 50 MHz cost about 40 uW with their clock share, against a
       25 uW sequencer budget.
     - Margin on supply_power
     - The sequencer budget is 40 uW and the total 67 of 90 uW; the sequencer keeps ten
       flip-flops.
     - ``power`` bench, which prints each block's share
     - Built; eleven flip-flops, seven of them behind clock gates. The sequencer draws
       40.1 uW with its clk pin (clean-clone run of 53c3ecb), over the 30 uW budget that
       replaced this one (R7)
   * - 9
     - A floating deep n-well touches no device terminal in Magic's extraction, so a
       layout fault that leaves it floating is not caught.
     - The fault entry would fail CI
     - The layout fault wires the T-switch p-well tap to vss instead of ``pw``, which
       LVS refuses.
     - signoff's lvs on the patched layout
     - Built: the fault pwell_tap_vss in signoff/amux_sw.toml is caught by lvs
   * - 10
     - While vdd ramps through 0.5 V, live pads put 1.1 V across gates at 0 V, 0.55 V
       over an instantaneous supply limit, although no oxide sees more than 1.4 V.
     - Blocks gate_stress as a measurement
     - The excess is judged against the corner's supply value, with the pads live
       during the ramp.
     - tests/test_stress.py (a node known to be over the limit); ``stress`` bench
     - Built

Review after the first cut
--------------------------

The first cut was simulated in full and reviewed once more. Rows R1 to R6 come from
that review, S1 to S4 from a second reading of the plan, X1 to X4 from a review of the
repairs themselves, N1 to N3 were found while the repairs were built, and N4 by the sequencer bench. The runs
named are ``signoff sim`` runs of the project's benches, with amux_sw extracted from its
layout unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - ``hold`` reaches vdd + 49 mV during a 0.4 to 1.4 V step at tt, because the whole
       charging current of Ch leaves through the 176 ohm precharge pair; the clock
       generator's pins were kicked 54.8 mV over the supply at ss_cold.
     - Blocks gate_stress
     - The boost finishes fast once g passes the input by a threshold (MTF, MPU, MDET),
       so the slow part covers only the movement of ``samp``. The pins carry 13 fF
       (``trk_req``) and 32 fF (each ``sel``), sized for the sequencer's flip-flops. The
       stress bench drives amux_top and reports the hand-made devices, the sequencer's
       kit cells and the bench's cells apart.
     - ``stress`` bench (gate_stress, switch_stress); ``clkgen`` bench; ``settle``
     - Still open and listed. In the clean-clone run of 2a9c39e the hand-made devices
       reach 49.4, 45.4 and 49.7 mV at tt, ss_cold and ff_hot (``hold`` under an
       up-step, then MP1 of channel 3 at ff_hot), not the 40 mV budget,
       and settling at ss_cold is 0.38 mV against the 0.25 mV budget; the design notes
       record why both cannot be met with this precharge. The sequencer's kit cells
       exceed the limit by themselves (N2).
   * - R2
     - The p-well forward bias printed by stress (0.52 to 0.83 V) is at power-up; in
       operation it is about 0.1 V, so the figure could not show finding 3.
     - Measurement
     - The stress post prints the power-up and operating figures apart, split at the
       first rise of ``trk_req``.
     - Row well_forward_operating (at most 300 mV)
     - Fixed: 89 to 106 mV in operation (clean-clone runs of c558036 and 2a9c39e)
   * - R3
     - ``make demo`` ran every supply, temperature and seed of the scan rows: 4.5 minutes.
     - Usability
     - One scan at tt, 1.8 V and 27 C, printing its eight held samples.
     - ``make demo``
     - Fixed: about 1.5 minutes
   * - R4
     - The planted transfer-gate fault could not be judged while gate_stress failed,
       and a schematic patch changes nothing once amux_sw is simulated extracted.
     - The fault entry would not count
     - Row switch_stress on amux_sw's own devices; the patch changes the schematic and
       the layout script together, with ``build = "make layout"``.
     - Fault conventional_transfer_gate on spec:switch_stress
     - Fixed: switch_stress is met clean and rises to 1296 mV with the fault at tt
   * - R5
     - The power bench rebuilt amux_core from its parts, so supply_power did not follow
       amux_core's netlist.
     - Measurement
     - supply_power comes from amux_top's one vdd pin; the block shares come from the
       device currents of the same run and must add up to the total within 2%.
     - ``power`` bench (supply_power)
     - Fixed
   * - R6
     - rst_n asserted in mid-track clears ``sel`` and ``trk_req`` together, and ``trkb``
       rose 0.30, 0.64 and 0.17 ns after ``trk`` at tt, ss_cold and ff_hot.
     - Breaks the edge order
     - Each select is latched from the rise of ``trk_req`` until the last timed edge, so
       a select that falls in mid-track still ends the track with the timed edges.
     - ``stress_reset`` bench (rows reset_well_release, reset_stress)
     - Fixed for the edge order (3.66, 8.71 and 1.99 ns, schematic); reset_stress stays
       open and listed (N1, N2). The 1.3 V stress that the case predicted was not seen:
       the channel's devices reached at most 42 mV with the old clock generator.
   * - S1
     - The instant at which ``sel`` may change was undefined; dropping it with
       ``trk_req`` would break the edge order.
     - Breaks the edge order
     - ``sel`` changes only in mid-hold, at least one clk period after ``trk_req`` falls
       and one before it rises, stopping included; written beside the RTL and in the
       README. The sequencer already kept it, and every core bench that drives ``sel``
       keeps it.
     - seq_bench checks select_in_hold and select_gap over every mask, mask changes,
       stops and resets in each phase; the fault select_overlap must fail it
     - Fixed: 0 failures in the clean-clone run of 2a9c39e, and select_overlap is caught (N4 was found on the way)
   * - S2
     - A stuck output passes the function rows (slope 0, residual 0), and evenly spaced
       inputs let a reversed order pass.
     - Blocks the function rows as a check
     - Inputs 0.42, 0.61, 1.07 and 1.38 V; the scan post voids the run unless the gain is
       within 3% of 0.985 and the intercept within 50 mV of vdd.
     - tests/test_post.py (stuck, reversed and swapped outputs must fail); rows
       scan_gain and scan_intercept
     - Fixed
   * - S3
     - The bottom plate B was thought to be driven 0.3 V below ground at track start,
       300 mV over the supply on MP1.
     - Would block gate_stress
     - None needed: MK presets g from vdd and MBG holds B while MP1 turns on.
     - ``driver`` bench prints B's lowest value (``plate_floor_v``); switch_stress
     - Already handled: B stays within 48 to 72 mV of ground (driver bench, plate_floor_v)
       and amux_sw's devices within 49.7 mV of the supply in the stress bench (clean-clone
       run of 2a9c39e, extracted)
   * - S4
     - No row held SFDR and settling to the extraction.
     - Main figure unchecked
     - amux_sw's layout key (build/gds/amux_sw.gds) in signoff/amend_mux.toml, so every
       bench that holds amux_sw simulates its extraction with the kit's well junctions.
     - sfdr and settle at every corner
     - Fixed
   * - X1
     - A slope limit on the whole boost ramp would take 30 ns and leave three track time
       constants at ss_cold.
     - Would block settling
     - The fast finish of R1.
     - ``settle`` bench
     - Fixed
   * - X2
     - A small inverter on each clock generator pin lowers the pin load and raises the
       driver's kick.
     - Would block gate_stress
     - Pin loads sized for the real driver instead (R1).
     - ``clkgen`` bench; ``stress``
     - Fixed: at most 33 mV at ff_hot
   * - X3
     - With amux_top in the stress bench, the sequencer's kit cells count too.
     - Row scope
     - Reported apart; the transfer-gate fault moves to switch_stress.
     - ``stress`` bench
     - Fixed as a measurement; see N2
   * - X4
     - Magic's well capacitance is about a quarter of the kit's junction values.
     - Flatters settling and the well's lag
     - layout/amux_sw_wells.py puts the kit's area and sidewall values at mid bias back.
     - tests/test_amux_sw_wells.py; amux_sw's pex check
     - Fixed
   * - N1
     - A reset that cuts an up-step track short at ss_cold leaves ``samp`` 0.35 V from
       the input when ``pre_b`` rises, and ``hold`` follows ``samp`` up through Ch to
       453 mV over the supply, across the comparator load (618 mV in the clean-clone run of 2a9c39e).
     - Blocks reset_stress
     - Built with R9: the clock generator takes ``rst_n`` and keeps ``pre_b`` low through a
       cut track.
     - ``stress_reset`` bench (reset_own_device_stress)
     - Fixed: ``hold`` and the comparator load stay within 49.4 mV at ss_cold (R9)
   * - N2
     - The sequencer's kit cells exceed the 50 mV limit by themselves: internal stack
       nodes swing 0.3 to 0.42 V past the rails with the kit's models.
     - Blocks gate_stress and reset_stress
     - None found: the kit's netlists give 293 mV at ss_cold, the kit's extracted cells
       175 mV, and every cell type exceeds the limit on its own (design notes). The
       extracted cells also raise supply power to 102 uW, so the benches keep the kit's
       netlists with estimated wiring, and the sequencer's power is listed.
     - ``stress`` bench, sequencer group
     - Still open and listed
   * - N3
     - At the crossings ff_hot with resistors and capacitors high and ss_cold at 1.98 V,
       ``hold`` rises 56.2 and 65.4 mV over the supply during a full-scale up-step.
     - Margin on gate stress at the crossings
     - Not built: the same trade between the boost ramp and settling as R1.
     - ``make crossings`` (doc/crossings.rst)
     - Still open and listed
   * - N4
     - A reset pulse shorter than a clock period, with no rising clk edge inside it, let
       the sequencer raise the lowest listed select at the next edge, 3 to 17 ns after
       the reset had cleared the old one (43 select_gap and 36 select_in_hold misses).
     - Breaks break-before-make
     - Reset loads an unused phase code, which steps to the idle phase, so the first
       select comes at the second edge after release. The benches that drive ``rst_n``
       release it one clock period earlier, so their tracks keep their times.
     - seq_bench (resets of 2.5 to 100 ns at three points of every phase)
     - Fixed: 0 failures in the clean-clone run of 2a9c39e; one more flip-flop

Review of the specification as built
------------------------------------

The commit that completed the specification was run from a clean clone and read again as a
designer would, with held-out cases on the extracted amux_sw. The repairs were then checked
apart from their drafting (V1 to V5). The sequencer rows R7, R8 and R11, the mode changes R9
and the corrections V1, V3, V4 and V5 are built. R10 has its bench and row, and is listed
with its attempts; R12's cause was found and its repair tried and not kept; V2 needed no change.
The drawn signal path follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R7
     - supply_power was met on the project's own synthesis of the sequencer with the kit's
       cell netlists, which carry no diffusion areas (83.3 uW at tt). The routed netlist was
       never simulated, and with the kit's cells extracted the same bench drew 104.2 uW
       (sequencer 49.2).
     - Blocks supply_power
     - Every bench simulates the routed netlist with the kit's extracted cells and each net's
       routed capacitance. The selects and the report are clocked through OR clock gates
       only in the cycles in which they may change, and the clock tree is left out.
     - ``power`` bench (sequencer share and ``clock_pin_uw``); ``make seq`` fails on a kit
       cell that is not extracted
     - Fixed for supply_power: 78.6 uW at tt with the routed sequencer, its kit cells
       extracted and its clk pin counted (sequencer 44.1, clock generator 24.9, channels
       5.4, hold 4.3), clean-clone run of ffefac2 (75.1 uW in that of 53c3ecb, before the
       tracks ran out after a stop). The sequencer's 30 uW budget is still open and listed
       (sequencer_power_budget)
   * - R8
     - With gate_stress out of reach for the kit's cells, no row held the hand-made hold
       stage, clock generator and comparator load, which reached 49.4, 45.4 and 49.7 mV.
     - Margin on gate stress
     - Project row own_device_stress: the hand-made devices and the comparator load
       together at most 50 mV at every corner. The 40 mV design target is the boost's.
     - ``stress`` bench (``own_excess_mv``)
     - Fixed: 49.1, 46.4 and 46.2 mV at tt, ss_cold and ff_hot, clean-clone run of
       ffefac2 (47.9 mV at ff_hot in that of 53c3ecb). The 40 mV target and the crossings
       are not reached yet (listed as crossings_hold_overshoot, with the figures of the
       last make crossings); still open
   * - R9
     - A track cut short by a reset, a stop or an emptied mask lets ``hold`` follow
       ``samp`` over the supply (618 mV at ss_cold after a reset, 637 mV after a stop).
     - Blocks reset_stress
     - A stop or an emptied mask ends the scan after the track, which runs its 40 ns and is
       reported. The clock generator takes ``rst_n``: a reset while ``rst`` is low sets
       ``pre_force``, which keeps ``pre_b`` low until ``rst`` has risen again, after the cut
       channel's ``trk`` has fallen and its ``trkb`` has risen.
     - seq_bench (track_time, stopped, channel_report); planted fault stop_cuts_track;
       ``stress_reset`` with a reset 21 ns and a stop 11 ns into a 1.4 V track after a 0.4 V
       sample (rows reset_own_device_stress, reset_well_forward, reset_well_release,
       reset_stress)
     - Fixed: the hand-made devices and the comparator load reach 49.1, 49.4 and 48.6 mV
       at tt, ss_cold and ff_hot, against 326, 563 and 344 mV over every device before. The
       p-well's forward bias reaches 108, 288 and 100 mV (row 300). The track across the
       stop lasts 38.3, 37.4 and 38.7 ns on ``trk``. seq_bench has 0 failures, and
       stop_cuts_track is caught. Clean-clone runs of ffefac2 and d5fc7cc. reset_stress, which counts the sequencer's kit
       cells too (292, 254 and 266 mV), stays listed beside gate_stress
   * - R10
     - The boost ends 14 to 22 ns after ``trk`` at ss_cold, later for higher inputs;
       settling at ss_cold is 0.38 mV of 0.5.
     - Margin on settling and sfdr
     - The ramp is slow only while ``samp`` moves.
     - Boost bench (one channel, hold stage, ESD stage, 100 ohm source; 0.3 V and full-scale
       steps to 0.4, 0.9 and 1.4 V) and the project row boost_time, at most 12 ns after a
       small step at every corner
     - Still open and listed (amend_mux:spec:boost_time, settling_budget). The bench and row
       are built: 14.8, 26.7 and 11.2 ns after a small step at tt, ss_cold and ff_hot, as
       long as after a full-scale step (clean-clone run of cb71ae2). Four attempts
       are recorded in the design notes; the fast start that met the row on its extraction at
       tt and ff_hot (9.3, 13.0 and 10.9 ns, settling 0.140 mV at ss_cold) left a floating
       node and a lagging detector over the gate-stress row in channel_stress, and was not kept
   * - R11
     - CI took 23 to 29 minutes, mostly because the transfer-gate fault reran the whole
       amux_top stress scan at every corner. With only the system's Python on PATH the
       flow failed on ``import yaml``, and eleven decks, the synthesis script and two
       scripts named the kit's install path.
     - CI time and portability
     - The fault aims at a one-channel stress bench (channel_stress). The project's
       environment installs PyYAML and the flow runs with it. Decks and scripts reach the
       kit through signoff and $PDK_ROOT. The two configurations run at once.
     - ``.ci/run`` on a clean clone, PATH of the system's directories
     - Fixed for the faults' benches, PyYAML and the kit's path: the clean-clone run
       of 53c3ecb with the system's PATH and an empty HOME is green, and so are those of
       f72919b, b507818, ffefac2 and d5fc7cc. Their times were 1836, 1868 and 1479 s on
       this machine's 8 virtual cores (1114 and 1349 s in the landing CIs of eab2417 and
       634dcec). After stress_reset moved to a step set by the truncation error and the
       long benches to KLU, ffefac2 took 1251 s and d5fc7cc, with the same analog benches, 1378 s.
       cb71ae2, with the boost bench added, took 1183 s, 17 s inside 20 minutes; with the spread
       seen here the row stays listed (ci_time)
   * - R12
     - At ff_hot the gate drive falls by 90 mV over the input range, against 34 mV at tt.
     - Margin on sfdr at ff_hot
     - Find and flatten what loads g in proportion to the input.
     - ``driver`` bench; ``sfdr`` at ff_hot
     - Wrong as to the cause, and still open as to SFDR. MK is not the load: with a regular
       threshold the ratio still falls from 0.939 to 0.896 at ff_hot. MC, gated by g, drains
       Cb into vdd while g lags T through the slow ramp, more at higher inputs; MC 0.4 um long
       flattens the spread from 93 to 37 mV, but sfdr at ff_hot moved from 76.26 to 76.14 dB
       and channel_stress rose to 51.9 mV at ff_hot, so MC was kept (driver, sfdr and
       channel_stress benches on variants of the extraction, design notes: Gate drive against
       the input at ff_hot)
   * - V1
     - Deferring ``rst_n`` to the end of a track leaves an unclocked sequencer unknown.
     - Correction of R9
     - ``rst_n`` stays an asynchronous clear of every flip-flop.
     - seq_reset; ``stress_reset``
     - Fixed: every flip-flop, the gated ones too, is still cleared by ``rst_n`` (seq_reset
       0 unknown bits on the RTL and the routed netlist). The clock generator orders the
       edges of the cut track, and ``pre_b`` stays low through it (R9). Clean-clone runs of ffefac2 and d5fc7cc
   * - V2
     - A lower-resistance precharge is not available within hold_nonlinear_cap.
     - Correction of R10
     - The precharge pair stays.
     - ``holdcv``
     - Already handled: MPA and MPB are unchanged, and hold_nonlinear_cap is judged in every
       clean-clone run
   * - V3
     - MK gated by ``trk`` would see about 3.1 V at the end of a 1.4 V track.
     - Correction of the preset repair
     - A series NMOS from vdd gated by ``trk``.
     - ``power``; ``stress``
     - Already handled (fixed before the boost work): MCUT, an NMOS from vdd gated by ``trk``, feeds MK, which keeps its
       ``trkbn`` gate. The channels draw 5.5 uW at tt against 25.9 uW before (power bench,
       clean-clone run of 53c3ecb)
   * - V4
     - A clock gated once per sample breaks break-before-make, because the selects and
       ``valid`` change at two or three edges of five.
     - Correction of R7
     - Each register is clocked in the cycles in which it may change: the selects at the
       break, the make and the stop, ``valid`` and ``ch_id`` at the start of a hold and the
       edge after it.
     - seq_bench (select_gap, select_in_hold, channel_report)
     - Fixed: 0 failures
   * - V5
     - A mask change acting at once in hold would force a select to drop and rise before
       ``trk_req``.
     - Correction of R9
     - A mask change acts at the next break phase.
     - seq_bench (mask_at_break, scan_order, select_gap)
     - Fixed: the RTL already acted at the break. seq_bench's new check mask_at_break
       predicts each next channel from the masks at the break and make edges (4673 checks,
       0 failures). The README and the datasheet say what a stop, a mask change, a reset and
       a stopped clock do. Clean-clone runs of ffefac2 and d5fc7cc

Review of the sequencer as routed
---------------------------------

The landing that put the routed, gated sequencer with the kit's extracted cells into every
bench was run again from a clean clone (eab2417), with held-out cases on the same build.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R13
     - supply_power left out the charge of the sequencer's clk pin, which has no clock
       tree behind it any more, and ``clock_pin_uw`` read 13.3 uW (about 80 fF).
     - Margin on supply_power
     - The power bench counts the clk pin in the sequencer's share and in the supply total,
       and the datasheet gives the pin's capacitance.
     - ``power`` bench (``clock_pin_ff``, ``clock_pin_uw``, ``supply_uw``); unit tests of
       the pin's charge with point-to-point ringing
     - Fixed. The 13.3 uW was wrong: the measurement clipped a current that ngspice's
       trapezoidal step leaves alternating from point to point. The pin takes 34.2 fC a
       rise, 19.0 fF and 3.1 uW, and supply power is 75.1 uW at tt (clean-clone run of
       53c3ecb)
   * - R14
     - The out_of_reach entries of gate_stress were sentences, which signoff reads as paths
       of records, so the row errored.
     - The row could not be judged
     - The records are files in the lock.
     - ``signoff run``
     - Fixed: the lock was copied again, and gate_stress is judged unmet with its records
       (clean-clone run of 53c3ecb)

Review at the crossings of supply and temperature
-------------------------------------------------

Two findings came from runs at typical and fast transistors with 1.98 V and -40 C, after
power-up with a pad at 1.4 V, and at slow transistors with 1.62 V and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R15
     - ``hold`` rose 58 to 67 mV over the supply at 1.98 V, -40 C and after power-up.
     - Oxide limit
     - RMT ramp; Ch discharged at initialisation; clock generator tails held in power-up.
     - cold_high_supply_stress, first_track_stress
     - Fixed, 47.4 mV (d6e78ae); crossings 49.0 mV, one listed
   * - R16
     - Settling at ss, 1.62 V, 85 C read 0.52 to 0.58 mV.
     - Specification row
     - RMT ramp, stronger MBB, MW1 gated by t.
     - settling_hot_slow
     - Fixed: 0.339 mV (make signoff, d6e78ae)
