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
     - ``stress`` bench prints ``well_forward_mv``
     - Built; the bench prints 0.52 to 0.83 V over the three corners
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
     - Built
   * - 9
     - A floating deep n-well touches no device terminal in Magic's extraction, so a
       layout fault that leaves it floating is not caught.
     - The fault entry would fail CI
     - The layout fault wires the T-switch p-well tap to vss instead of ``pw``, which
       LVS refuses.
     - signoff's lvs on the patched layout
     - Pending: amux_sw is not drawn yet
   * - 10
     - While vdd ramps through 0.5 V, live pads put 1.1 V across gates at 0 V, 0.55 V
       over an instantaneous supply limit, although no oxide sees more than 1.4 V.
     - Blocks gate_stress as a measurement
     - The excess is judged against the corner's supply value, with the pads live
       during the ramp.
     - tests/test_stress.py (a node known to be over the limit); ``stress`` bench
     - Built
