Design notes
============

Each note below is a design failure met while building the first cut, with its cause
and its fix. The runs named are ``signoff sim`` runs of the benches at tt unless a
corner is given, on the schematic netlists.

Kit junction diodes give a false operating point
------------------------------------------------

The first driver netlist modelled the p-well to deep n-well, deep n-well to substrate
and n-well to substrate junctions with the kit's parasitic diode models
(``sky130_fd_pr__model__parasitic__diode_pw2dn`` and ``..._ps2dn``) at areas of 60 to
240 um2. In track the bottom plate stayed 0.6 V below the input, and the input source
fed 18 uA into the driver that returned through no source. These models divide a
series resistance of 900e-12 by the area, which leaves picoohms, and ngspice then
solves to an operating point that breaks Kirchhoff's current law. A plain diode card
with the same junction and ``rs`` of 0 or 1 ohm solves correctly. The well junctions
are now capacitors at the kit's junction capacitance for mid bias, marked as estimates,
which is also how Magic's extraction will represent them.

Floating precharge middle node under a grounded gate
----------------------------------------------------

With MPX on ``rst``, the middle node ``x`` of the precharge T-switch floats from the
sampling instant until ``rst`` rises. The rising ``pre_b`` couples through the overlap
of two 40 um PMOS and lifts ``x`` to 2.12 V, across the gate of MPX at 0 V (stress
bench on the single-channel deck, 317 mV over the supply). MPX is now gated by
``pre_b``, so ``x`` is pulled to ground as soon as it is released.

Hold overshoot from a fast boost
--------------------------------

With a 1 um transfer PMOS the boosted gate reaches its full value in 1 ns, the
T-switch turns on hard on a 0.4 to 1.4 V step, and the track current lifts ``hold``
63 mV above vdd through the 160 ohm precharge pair. The transfer PMOS is now
0.42 um by 1 um, which ramps the gate near 0.25 V/ns. The slow ramp lost boost
charge, because MC keeps the top plate at vdd while the bottom plate already rises,
and the boost ratio fell from 0.90 to 0.80. The boost capacitor grew from 0.5 to
0.7 pF to win it back.

Long-channel inverters kick their outputs
-----------------------------------------

A local ``trk`` inverter with a 4 um long NMOS was tried to hold the bottom plate at
ground a little longer at the start of track. The large gate of the long device
coupled the fast ``trk`` edge onto ``trkn``, 136 mV above vdd across the gate of MD2,
even with 22 fF added on the node. The inverter is back to short devices.

The clock generator's first delay stages used the same kind of long switching
devices, and the stress bench found their internal nodes 0.5 to 0.8 V above vdd
(749 to 850 mV of excess over the three corners). Each delay stage is now a
minimum inverter whose slow side runs through a long tail device with its gate on
a rail, with a small MIM capacitor on the delay node, and every stack node that was
kicked has a capacitor to a rail. The ``clkgen`` bench prints ``node_high_mv`` and
``node_low_mv`` over 39 internal nodes; the cell's own worst gate stress fell to 37
to 49 mV over the supply.

Track-start overstress from the charge of the transfer gate
-----------------------------------------------------------

When ``trk`` rises, MP1 connects the transfer gate P, still at the top plate's vdd,
to the bottom plate B. P's charge lifted B by 0.1 V, the top plate followed through
Cb, and MC and MP3 saw 1.95 V between g (still at 0 V) and the top plate. At the same
time the fast ``trkn`` fall coupled g below ground through MD2. MP1 is now 0.42 um
wide, MP3 is 0.5 um long so it no longer drains the top plate while MP1 conducts, MBG
is 2 um wide and holds B while the local ``trkn`` falls more slowly, and MD2 is 1 um.

Well left high at the end of track
----------------------------------

With g and B falling within 0.2 ns, MW1 turned off before the p-well had followed B
down, and the well sat 0.79 V above B. MBG now grounds B ahead of g, the local
inverter's PMOS is small so g and B fall together, and MW1 is 4 um wide. The fall of
g then coupled the well 0.11 V below ground through the T-switch gates, and MW2 saw
1.90 V when ``trkb`` rose, so MW2 is 2 um wide.

Kick on hold at the sampling instant
------------------------------------

A 40 um MPB put its channel charge and overlap on ``hold`` when ``pre_b`` rose,
105 mV above vdd at tt. MPB is now 20 um and MPA 200 um, so the middle node takes
most of that charge. The precharge resistance stays near 176 ohm, the junction on
``hold`` halves, and the capacitance change on ``hold`` fell from 3.4 to 1.7 fF.

Boost ratio under 0.85 with the slow boost
------------------------------------------

With a 0.7 pF boost capacitor the ratio was 0.82 to 0.86 at tt and ff_hot. Cb is now
1 pF, which gives 0.90 to 0.95 over the input range at every corner.

Dead time before the boost at ss_cold
-------------------------------------

With the slower transfer PMOS (1.5 um long) the boosted gate took 11 ns at ss_cold to
reach the point where the T-switch conducts, and the up-step settled only to 1.27 mV
(settle bench, ss_cold). MK, a small NMOS from vdd, now presets g to about vdd - Vt
as track starts, and the slow ramp begins where the switch turns on. Gated by ``trk``
it saw 3.1 V at the end of track, where ``trk`` is already low and g still boosted,
so its gate is the local inverse of ``trkb``, which rises 1 ns or more after ``trk``
falls. That inverter's output was kicked 170 mV above vdd at ff_hot until it got a
14 fF capacitor.

A heavier pre_b closes the clock generator's gaps
-------------------------------------------------

The 200 um MPA made ``pre_b`` slow enough that the gap from ``pre_b`` falling to
``trkb`` falling was 0.33 ns at ff_hot, and ``trkb`` rose only 0.88 ns after ``trk``
fell. The ``pre_b`` drivers are three times wider and the fourth delay stage's
capacitor is larger, which gives 0.60 ns and 1.97 ns.

Power-up leaves a negative sample on Ch
---------------------------------------

With the pads live at vdd = 0, ``samp`` floats at 0.15 V and ``hold`` at 0 V, so Ch
starts with -0.15 V across it. When ``rst`` first grounded ``samp``, ``hold`` went to
-0.15 V, and the first precharge then lifted ``samp`` to vdd + 0.15 V across the gates
of MB, MRST and MPB (212 mV of excess at tt, 237 mV at ss_cold). The clock generator
now has a power-on detector, a long PMOS charging 100 fF, that holds ``pre_b`` low and
``rst`` high until it trips, 100 to 155 ns after the bench's 100 ns ramp, so Ch
leaves power-up with vdd across it. Forcing ``pre_b`` alone was not enough, because a
glitch on ``trk_req`` during the ramp let ``rst`` fall and ``samp`` float again. The
series devices that cut the normal drivers at power-up kicked their own gates (``pon``
below ground, ``pon_b`` above vdd) until those nodes got capacitors and wider holding
devices. The detector only acts on a ramp faster than its own time constant; a supply
that ramps over microseconds leaves it charged and Ch uninitialised, which has not been
simulated.

Inverter output kicks
---------------------

After power-up the worst gate voltages were 60 to 91 mV above the supply, all on
lightly loaded inverter outputs kicked by their own fast input edges: ``trk`` at its
fall, ``trkn`` at track start, ``rst``, ``pre_b`` (65 mV from the channel charge of the
18 um pull-up before ``tap1`` turns the pull-down on), ``pre_stack`` below ground and
``tap5``. Small MIM capacitors on each of these nodes bring them to about 50 mV. The
bench's own first-stage inverters, driven by ideal 0.2 ns edges, still kick their
outputs 73 mV above the supply at ss_cold, and the bench's ``trk_req`` driver kicks the
clock generator's input gates 55 mV over. Making the second bench stage stronger only
moved the kick onto ``sel`` itself.

The local ``trkb`` inverter added for MK pulled ``trkb`` 53 mV below ground at its
fall, and needed a capacitor on ``trkb`` too. The up-step overshoot of ``hold`` was
53 mV at tt with a 1.5 um long transfer PMOS; at 2 um it is 49 mV, and the up-step
settling error at ss_cold rose from 0.15 to 0.30 mV.

Reset in mid-track breaks the edge order
----------------------------------------

The sequencer clears ``trk_req`` and ``sel`` together when ``rst_n`` is asserted. In the
first clock generator ``trk`` was ``sel`` AND ``tap3`` and ``trkb`` followed ``sel`` one stage
later, so a reset in mid-track dropped ``trk`` and then raised ``trkb`` only 0.30 ns later at tt,
0.64 ns at ss_cold and 0.17 ns at ff_hot, instead of 1 ns or more after. The stress_reset bench
(amux_top with its sequencer, ``rst_n`` asserted 21 ns into a track of the 1.4 V channel, 10 ps
step) shows it as reset_well_release. The gate stress that this order was expected to cause stayed
small on the schematic, because MBG and MW1 pull ``b`` and the p-well down within 0.3 ns, so the
well is already low when MW2 turns on: at the reset the channel's own devices saw 38, 42 and 38 mV
over the supply at tt, ss_cold and ff_hot, and 26, 33 and 24 mV with the latch. The clock generator's ``trk_gate1`` was kicked 47 mV below ground at ss_cold by the
falling ``sel1``, which sits next to the output of its stack.

Each select now passes a latch that is shut from the rise of ``trk_req`` until ``tap5`` falls after
the last timed edge (``latch_open`` is NOR of ``trk_req`` and ``tap5``), so ``trk`` and ``trkb``
follow only the taps. After the reset ``trkb`` rises 3.67, 8.71 and 1.99 ns after ``trk``, the
same as at the end of a normal track.

Select latch nodes kicked past the rails
----------------------------------------

The first latch had a weak always-on keeper (0.42 um by 1 um) against a clocked input stage of
two minimum devices. At ss_cold the input stage could not override the keeper, ``held_inv0`` stuck
at 0.45 V and channel 0 kept tracking after its ``sel`` fell (clkgen bench). A keeper 2 um long
coupled the ``held_inv`` edges onto ``held`` through its gate, 56 mV above vdd at tt. A clocked
feedback inverter left its stack node floating at vdd while the latch was open, and the rising
``held`` kicked it 244 mV above vdd at tt. The latch now closes through a transmission gate from a
second inverter (``latch_back``), which leaves no node floating at a rail, and ``held_inv``,
``latch_back``, ``latch_open`` and ``latch_shut`` each have a small MIM capacitor. The latch nodes
now stay within 22 mV of the rails at every corner (clkgen bench).

Trapezoidal ringing reads as gate stress
----------------------------------------

At a 50 ps maximum step ngspice took 50 ps steps through the 0.15 ns edges inside amux_top, and
the trapezoidal rule rang after them. ``tap2`` read 46 mV below ground at ff_hot, where a 10 ps
step gives 1.9 mV, and the sequencer's kit cells read 727 mV over the supply at the reset, where a 10 ps step gives
164 mV (stress_reset on the first clock generator). The stress_reset bench therefore runs
at a 10 ps maximum step. The stress bench still runs at 50 ps, so part of its figure may be this
ringing. The clkgen bench now caps its step at 50 ps, so its node kicks are resolved at all.

Clock generator pins kicked by the sequencer's flip-flops
---------------------------------------------------------

With the sequencer's own dfrtp_1 outputs on the pins (stress_reset, 10 ps step), the worst kick is
not on an edge of the pin itself but at a clock edge that leaves it unchanged: ``sel0`` went
51.7 mV below ground at ff_hot with the old 10 fF pin capacitor, and ``trk_req`` 37.1 mV. The
smaller kick at ss_cold (at most 26 mV) shows that the bench inverters, not the real driver, made the
55 mV seen on ``trk_req`` at ss_cold before. The kick falls only slowly with added capacitance,
because the pin already carries about 26 fF of the sequencer's own gates: 18 fF gave 42.3 mV on
``sel0``. Each ``sel`` pin now has 32 fF and ``trk_req`` 13 fF.

A reset in mid-track lifts hold over the supply
-----------------------------------------------

When ``rst_n`` cuts a track short, ``pre_b`` rises while ``samp`` is still moving towards the
input, and ``hold``, now floating, follows ``samp`` up through Ch until the switch is off. At
ss_cold, 21 ns into an up-step to 1.4 V, ``samp`` is still about 0.35 V from the input, and
``hold`` reached 346 mV over the supply with the first clock generator (0.3 ns from ``pre_b`` to
``trk``) and 453 mV with the latch, which keeps the normal 3.8 ns. The comparator load's gates
take it. At tt and ff_hot ``samp`` has settled 21 ns into the track and the comparator load stays
at 44 mV. The clock generator cannot tell a cut track from a normal one, and turning the switch
off before ``pre_b`` rises would make the sampling instant depend on the signal, so this case is
not repaired here.

Precharge stack node left below ground through the hold
-------------------------------------------------------

When ``tap1`` falls after the sampling instant, ``pre_stack`` is left floating until the next
track, and the channel charge of the falling 6 um pull-down put it 42 to 44 mV below ground at
ff_hot for the whole hold phase (clkgen and stress_reset benches), across the gate of its own MOS
capacitor. Its MIM capacitor grew from 4 um to 5.5 um square, which gives 35 mV. The charge that
``pre_stack`` then takes from ``pre_b`` when ``trk_req`` rises lowers ``pre_b`` by 250 mV at tt
before ``tap1`` pulls it down on time (stress_reset), which leaves the precharge pair off.

Gate stress at the crossings
----------------------------

The first run of ``make crossings`` (doc/crossings.rst) met every row except gate_stress at three
of the four crossings. At ff_hot_rc_high and ss_cold_1v98 ``hold`` rises 55 and 69 mV over the
supply during the up-step, across MPB and the comparator load: this is the track current through
the precharge pair, the same mechanism as at the signed-off corners, and it is larger at 1.98 V
with the resistors and capacitors high. At ss_cold_rc_low and ss_cold_1v98 the bench's own
``sel1`` inverter kicks its output 73 and 57 mV over. The clock generator's own devices stay at 33
to 42 mV, the worst on ``rst`` and ``trk_req`` at ss_cold_rc_low and ss_cold_1v98, where the
stress bench still drives ``trk_req`` from an inv_4 at a 50 ps step. None of this was repaired here.
