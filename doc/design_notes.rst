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

Track current against settling at ss_cold
-----------------------------------------

With ``hold`` pinned to vdd during track, the whole charging current of Ch leaves
through the precharge pair, and ``hold`` rises above vdd by about 2 pF times the slope
of ``samp`` times the precharge resistance (176 ohm at tt, about 250 ohm at ss_cold).
The first cut reached 47 to 50 mV over the supply on ``hold`` during a 0.4 to 1.4 V
channel step, with 0.31 mV of settling error at ss_cold. The attempts below were run
on a copy of the settle bench that also saves the driver's nodes (schematic, tt,
ss_cold and ff_hot); "track overshoot" is the highest ``hold`` over vdd while a channel
tracks an up-step, "settling" the error of the up-step at ss_cold.

1. A fast finish was added: MDET pulls the gate of a wide transfer PMOS MTF down to the
   input once g passes the input by a threshold, so g reaches the top plate within
   about a nanosecond. With the first cut's weak MBB (L = 3 um) the bottom plate stayed
   the slow part, and the track overshoot was unchanged at 47, 49 and 50 mV.
2. MBB at L = 0.5 um lets B follow g - Vt, so the ramp is set by MT alone. At
   L = 2.7 um the ramp was faster than before and the track overshoot rose to 76 to
   86 mV; at L = 5 um it was 51 to 58 mV and settling at ss_cold grew to 1.26 mV.
   The waveforms show why: at ss_cold the preset leaves g at 0.7 V, the T-switch only
   conducts above about 1.2 V (the previous sample of 0.4 V plus its threshold), and
   the slow ramp spends 8 to 11 ns below that point before ``samp`` moves at all. The
   clock generator adds 5.8 ns from ``trk_req`` to ``trk`` at ss_cold.
3. A low-threshold preset device (nfet_01v8_lvt) shortens that dead time, and settling
   at ss_cold fell to 0.17 to 0.32 mV, but the preset then sits 0.5 to 0.8 V above the
   switch threshold at tt and ff_hot, and the jump of ``samp`` at track start gave 52
   to 55 mV at ff_hot. Any preset taken from vdd less a threshold moves the wrong way
   over the corners: it is lowest at ss_cold, where the switch threshold is highest.
4. A grid over MT's length (4.5 to 5.5 um), MDET's length (1 to 3 um), MBB's length
   and the preset's width gave a front from 48 mV with 0.2 mV of settling to 40 to
   44 mV with 0.9 to 1.8 mV. With MT at 5 um, MDET at 1.5 um and a standard preset
   device 3 um wide the track overshoot was 44.1, 39.4 and 45.8 mV at tt, ss_cold and
   ff_hot and settling 0.45 mV at ss_cold (settle bench). Extraction adds capacitance
   on g and B, which slows the ramp and moves both figures towards more settling
   error, so MT is kept at 4.6 um: track overshoot 46.8, 42.0 and 47.8 mV, settling
   0.237 mV at ss_cold (settle bench, schematic).
5. Delay stages of the clock generator with a res_high_po tail in place of the long
   NMOS were tried to shorten the 5.8 ns start at ss_cold. The gaps at ss_cold moved
   by less than 0.3 ns, because the minimum switching devices and the heavy ``pre_b``
   load, not the tail, set most of each delay, so the change was not kept.

The plan's two budgets, 40 mV and 0.25 mV, cannot both be met at ss_cold with this
precharge: 40 mV allows a ``samp`` slope of 0.08 V/ns there, so a 1 V step moves for
12.5 ns, and 0.25 mV needs about 15 ns of full gate drive after it (7 time constants
of 2.2 ns), which with the clock generator's 5.8 ns start leaves no time for the
dead zone within the 34.6 ns that the channel tracks at ss_cold. The remaining lever
is the clock generator's start sequence, whose delay stages stretch 2.5 times from
ff_hot to ss_cold.

A wide MTF drains the boost capacitor at track end
--------------------------------------------------

With MTF 2 um wide, MDET kept its gate at the input while g was discharged, so MD
pulled the top plate down through MTF and Cb drove B 55 mV below ground under MBG's
gate (stress bench, tt, 62.8 mV at ff_hot). MTF is now 0.84 um, so the discharge
current opens a gap between T and g, and MPU, also 0.84 um, turns MTF off before Cb
loses its charge. amux_sw's own devices then stay 35.8 mV under the supply at tt.

Partly overlapping licon and mcon split local interconnect in Magic
-------------------------------------------------------------------

The first draw of amux_sw put licons at a 0.34 um pitch and mcons at 0.36 um in the
same source and drain columns. KLayout's deck passed it, but Magic's full rules
reported 30 li.3 spacing errors, 5 nm slivers where a licon and an mcon overlapped
in part. Magic holds both cuts as contact types on the li plane and cuts the column
into pieces where they differ. The columns now use a 0.36 um pitch for both, with
every mcon exactly on a licon, and both decks are clean.

Clock coupling onto trkn in the first floorplan of amux_sw
----------------------------------------------------------

The first floorplan stacked the four kick capacitors in one column and brought their
top plates up on four met3 risers 0.4 um apart, next to met2 clock lines across the
band between the wells. Magic found 1.95 fF between ``trk`` and ``trkn``, 1.12 fF
between ``trkb`` and ``trkbn`` and 0.87 fF between ``trkn`` and ``trkbn``. The rising
``trk`` then kicked ``trkn``, the weakly driven gate of MD2 and MBG, to 1.905 V, and
the stress bench on the extraction gave 104.9 mV over the supply at tt (MD2
gate-drain, first-cut driver). The redraw puts ``ckb`` and ``ctrkn`` directly under
their inverters, brings only ``trk`` and ``trkb`` up the left edge and runs vdd
shields between the met2 clock lines. The couplings fell to 0.20, 0.13 and 0.30 fF,
and the stress bench gave 51.4 mV at tt (driver with the fast finish, MT at 4.6 um,
extracted), where the worst of amux_sw's own devices is MP1 at 51.2 mV.

The estimated loads held the schematic's stress margin
------------------------------------------------------

With the estimated wire loads and well capacitors taken out of amux_sw, the
schematic of the first-cut driver reached 157.5 mV over the supply at tt (stress
bench, MP2 gate-source), against 49.0 mV with them. The extraction now supplies
these loads, and the kit's junction values put back about 14 fF on ``pw`` and 7 fF on
``t`` that Magic's well capacitance leaves out. A schematic edited after the layout
is drawn must therefore be judged on its extraction, since the schematic alone no
longer carries any load on these nodes.

Extraction moves the ramp and the kick on p
-------------------------------------------

On the first extracted amux_sw (stress bench, tt) the transfer gate p was kicked
51 mV over vdd under MP1's grounded gate while MK presets g, because the drawn p has
less capacitance to ground than the 2 fF estimate and 0.45 fF of wiring to g, and
the track overshoot on ``hold`` was 51.4 mV, against 46.8 mV on the schematic. MT at
4.8 um and a 0.3 um long pull-up in the local ``trkb`` inverter, which slows the
preset of g, bring both under the limit: ``hold`` 49.4, 45.4 and 49.5 mV, amux_sw's
own devices at most 47.7 mV (MP1 at ff_hot), settling 0.35 mV at ss_cold, all on the
extraction. A shorter MP3 (0.25 um) removed the kick on p at tt but its gate contact
does not fit beside MT's in the drawn row, and a longer or narrower MK does not fit
beside MD1 and the clock lines, so neither was kept. At ff_hot the preset of g lies
0.5 V above the switch threshold, and the jump of ``samp`` it causes sets the 49.5 mV
there; the track overshoot and settling trade as described above.

Sequencer cells over the supply at ss_cold
------------------------------------------

The synthesised sequencer was simulated alone at ss_cold (1.62 V, -40 C) from the
kit's cell netlists: clk and rst_n each through two kit inverters from 0.2 ns
sources, every mask bit set, the outputs loaded by amux_clkgen, 500 ns. Of its 805
transistors, the worst gate-to-terminal voltage is 293 mV above the supply (a
dfrtp_1, gate to drain at 471 ns, in steady operation), and ten devices are more than
190 mV over. The nodes involved are internal nodes of series stacks and latches
(a311oi_1, a31o_1, o32ai_1, nor2_1, mux2_1, dfrtp_1), which swing up to 442 mV above
the supply and 474 mV below ground while a neighbouring gate switches.

The kit's cell netlists carry no diffusion areas, perimeters or wiring capacitance,
so such a node, isolated between two devices that are off or nearly off, holds only
overlap capacitance and follows the gate edges around it. This is only part of the
cause. A nor2_1 alone at ss_cold, driven through kit inverters, lifts its stack node
124 mV above the supply with the kit's netlist and still 97 mV with diffusion areas of
0.29 um per side added. The sequencer's kit cells therefore cannot meet the 50 mV
limit as simulated, whatever the analog blocks do. The stress bench reports them as a
group of their own, and its counted figure includes them. The kit's extracted cell
views, or a parasitic estimate per cell, would settle how much of the excess is real.

Hold above the supply on amux_top
---------------------------------

With the stress bench driving amux_top, so that the IP's own sequencer makes trk_req
and sel, the worst hand-made device is MPB, gate to drain, while ``hold`` rises above
the supply during a full-scale up-step: 48.9 mV at tt and 50.8 mV at ss_cold
(schematic). The cause is the track current of Ch through the precharge pair, as in
the first cut. The two-speed boost of the plan is the fix, and the switch devices
themselves stay at 30.2 mV (tt) and 29.4 mV (ss_cold).

Supply split by block
---------------------

The power bench runs amux_top on its single supply with ``.option savecurrents``.
ngspice 45 saves only ``id`` for the kit's BSIM4 devices, and that vector is the
magnitude of the channel current: ``is``, ``ig`` and ``ib`` stay empty. Summed as it
is, it gave 76.7 uA against 35.0 uA from the supply source at tt, because the
precharge pair and the kit cells carry current both ways. The post therefore gives
each channel current the direction of the voltage across the channel and adds the
exact currents of capacitors and resistors on vdd. The gate, body and charge
currents are left out, which over eight whole sample periods leaves the shares
0.18% above the source's current at tt.

Sequencer cells against the gate-stress limit
---------------------------------------------

Three attempts were made to bring the sequencer's kit cells within 50 mV of the
supply in the stress bench at ss_cold, with amux_sw extracted:

1. The kit's cell netlists, as synthesised: 293 mV over the supply (dfrtp_1).
2. The kit's cells extracted from the kit's own layout by Magic (``parasitics = "c"``
   on each kit cell), which adds their junction areas and internal wiring: 175.4 mV,
   on an hvt PMOS of an a311oi_1 whose source is an internal stack node.
3. The same with an estimated wire load of 3 fF on every net between the cells:
   173.5 mV.

Every cell type the sequencer uses exceeds the limit on its own (nand2_1 and nor2_1
at 135 mV, dfrtp_1 at 166 mV, xnor2_1, clkinv_1 and o41a_1 below 40 mV). The nodes
involved are the nodes between series transistors inside the cells, which swing 0.3
to 0.42 V above vdd and below ground when a neighbouring input switches, and the
wiring between cells does not reach them. This is how the kit's standard cells behave
with the kit's models, so no choice of synthesis or wiring within sky130_fd_sc_hd
meets the limit for them, and the figure that counts them stays unmet. The hand-made
devices and the comparator load stay within it (45.4 mV at ss_cold in the same run).
The extracted kit cells were not kept. With them the sequencer's share of the supply
rose from 27.6 to 46.6 uW and supply power at tt to 102.0 uW, over the 90 uW limit
(power bench, clean-clone run), because the kit's cell netlists carry no junction
areas and so understate every cell's switched capacitance. The benches therefore
simulate the kit's cell netlists, with an estimated 2 fF on every net of the
sequencer (27.6 uW, supply power 82.3 uW at tt). That view was ruled out, since
schematics are simulated with their junction areas. Every bench now simulates the
routed sequencer with the kit's extracted cells and the routed capacitance of each net,
and its clock is gated (see "Sequencer power with the kit's cells extracted").

Preset device against the end of track
--------------------------------------

MK stayed on from ``trkb`` falling to ``trkb`` rising, so in the 1 to 9 ns between
``trk`` falling and ``trkb`` rising it fed vdd into g while MD discharged it. At
3 um wide this crowbar cost 6.7 uW at tt in a one-channel bench (14.7 uW against
7.9 uW with MK at 0.42 um, schematic). In the power bench on the extraction MK drew
5.5 uW in each channel, 21.9 of the channels' 25.8 uW, and supply power was 92.3 uW
against the 90 uW limit. MK's gate cannot move to ``trk``, which is already low at the
end of a track while g is still boosted: at a 1.4 V input it would see 3.1 V.

MCUT, an NMOS from vdd to MK's drain with its gate on ``trk``, now opens as ``trk``
falls, before ``trkn`` rises and MD2 turns on, and MK keeps its gate on ``trkbn``. The
node between them, ``preset``, follows g down through MK once g falls below it. The
power bench now reads 72.0 uW of supply power and 5.5 uW for the channels at tt, of
which MCUT draws 0.44 uW a channel to preset g (extracted). The attempts below were run
with the settle and channel_stress benches on the extraction, with amux_sw's netlist
edited for each size, and then drawn.

1. Two standard devices in series left the preset short at ss_cold. MK's drain then sits
   a threshold under vdd, and with so little drain voltage MK lifts g more slowly while
   g creeps towards vdd - Vt. With MCUT 6.6 um in two fingers and MK 3.4 um, g was
   58 mV lower 4 ns after ``trk`` rose, ``samp`` started about 1 ns later, and the
   up-step settled to 0.70 mV against 0.36 mV. Over MK widths of 0.7 to 10 um and MCUT
   widths of 3 to 20 um the error was 0.54 to 3.4 mV, the largest with MK at 10 um and
   MCUT at 20 um. A low-threshold MCUT with a standard MK gave 0.58 to 0.62 mV. MK is
   now a low-threshold device (nfet_01v8_lvt), which passes the ``preset`` node on to g
   with drive to spare. MCUT is a standard device, so the preset
   still ends at vdd less a standard threshold, as before, and not 0.5 to 0.8 V over
   the switch threshold as with the low-threshold preset tried in "Track current
   against settling at ss_cold".
2. MK's width sets the ramp of g. Its junction loads g, and so does the ``preset``
   node, which the low-threshold MK charges from g as g rises past it. At 2.25 um the
   up-step settled to 0.33 mV at ss_cold but ``hold`` rose 50.0 mV over the supply at
   tt (settle bench); at 2.75 um the figures are 0.38 and 49.1 mV, at 3.25 um 0.46 and
   48.3 mV. MK is 2.75 um. MCUT at 2, 2.5, 3 and 3.5 um gives 0.44, 0.40, 0.38 and
   0.37 mV, and it is 3 um.
3. The first draw took MCUT's gate contact up across the ``trkn`` line and carried
   ``preset`` on met1 under it. The coupling from ``trk`` to ``trkn`` rose from 0.20 to
   0.34 fF, ``preset`` added 0.19 fF, and the rise of both at track start kicked
   ``trkn``, the gate of MD2, 51.9 mV over the supply at ff_hot (channel_stress). MCUT's
   gate contact now faces down to the ``trk`` line, and ``preset`` stays on li under
   ``trkn``, at 0.28 and 0.08 fF; MD2 reaches 48.4 mV at ff_hot.

Power-up couples g below ground
-------------------------------

In the channel_stress bench the clock generator leaves channel 0 tracking through the
supply ramp. ``trk`` falls at about 100 ns, but ``trkb`` only rises at 122 ns at
ss_cold, and in between the p-well stays at 0.65 to 0.70 V with MW1 and MW2 both off.
With the old preset, MK and MD held g at 0.34 to 0.5 V there. With MCUT off, g sits at
ground, held by MD alone, and when ``trkb`` rose, the 2 um MW2 pulled the well down
within 0.25 ns and coupled g 67 mV below ground through the gates on it: 69 mV over the
supply on MC's gate and drain at ss_cold (channel_stress). A stronger MD, MD1 at 3 um
and MD2 at 2 um, discharged g so fast at the end of track that MTF's gate and drain saw
103 mV over the supply. MW2 is now 0.5 um, so the well falls more slowly. With MK at
2.25 um, MW2 at 0.42, 0.5, 0.7, 0.84 and 2 um gave 33, 37, 45, 49 and 69 mV; on the
drawn cell MC reaches 39.1 mV. In operation MW2 still pulls the well to ground at each
end of track, and the forward bias into the well in operation went from 96 to 119 mV
to 100 to 122 mV over the three corners (channel_stress), against a 300 mV limit.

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

When the stress_reset bench grew to 440 ns to hold a stop case as well, its 10 ps step would
have taken about 22 minutes a corner. Lowering trtol lets the truncation error shorten the step
through the fast edges, so the ceiling can stay at 50 ps through the quiet parts. On the first
195 ns of stress_reset (the first track, the cut track and its end) at ff_hot and ss_cold, the own
devices read as follows, with KLU as the solver:

.. list-table::
   :header-rows: 1

   * - Step
     - ff_hot, mV
     - ss_cold, mV
     - Time at ff_hot, s
   * - fixed 2.5 ps, the reference
     - 49.04
     - 49.40
     - 1502 (Sparse)
   * - fixed 10 ps
     - 48.37
     - 49.39
     - 314
   * - 50 ps ceiling, trtol 0.05
     - 48.54
     - 49.39
     - 161
   * - 50 ps ceiling, trtol 0.1
     - 48.34
     - 49.35
     - 129
   * - 50 ps ceiling, trtol 0.2
     - 47.83
     - 49.32
     - 155
   * - fixed 20 ps
     - 47.46
     - 49.38
     - 282 (Sparse)
   * - Gear, fixed 20 ps
     - 46.18
     - 49.36
     - 251 (Sparse)

Gear's damping reads the sharp kicks low, and so does a fixed 20 ps step. stress_reset now runs
at a 50 ps ceiling with trtol 0.05. The p-well figure at ss_cold moves by at most 1 mV between
these steps (286.9 mV at 2.5 ps). KLU gives the same figures as Sparse to the fifth digit on
this bench and on the scan bench, and it is about a fifth faster, so every long transient bench
uses it, the model bench's copy of the sfdr deck included. The hold stage's .noise deck keeps
Sparse, because KLU breaks .noise. The times were taken with six to eight runs at once on this
machine's eight cores.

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
at 44 mV. The clock generator cannot tell a cut track from a normal one from ``trk_req`` alone,
and turning the switch off before ``pre_b`` rises would make the sampling instant depend on the
signal. The repair is in the next section.

Tracks that run out, and a precharge held through a cut track
-------------------------------------------------------------

The sequencer used to end a track at the next clock edge when ``scan_en`` dropped or the mask
emptied, which cut it short in the same way: a stop 11 ns into a 1.4 V track after a 0.4 V
sample put ``hold`` 637 mV over the supply at ss_cold. Now a track that has begun always runs its
two clock periods. The phase counter steps from the first track phase to the second and from
the second to the hold whatever ``scan_en`` and the mask do, and ``trk_req`` follows the phase
alone. The stop takes effect at the edge that ends the hold, where the select falls. Such a track
is a whole sample and is reported with ``valid`` like any other. Only ``rst_n`` still cuts a
track, because it must stay an asynchronous clear of every flip-flop. A sequencer powered up
without a clock must leave every channel in hold.

The clock generator therefore takes ``rst_n``. The node ``pre_force`` already held ``pre_b`` low
at power-up, through ``xpre_p_pon`` (which cuts both pull-ups of ``pre_b``) and ``xpre_n_pon``.
Now it is also set when ``rst_n`` falls while ``rst`` is low, that is while a track runs or its
edges are still under way, and it keeps itself set until ``rst`` rises again. By then the cut
channel's ``trk`` has fallen and its ``trkb`` has risen. ``xforce_n_rst`` is long, so
``pre_force`` falls over a few nanoseconds and ``pre_b`` rises while ``rst`` grounds ``samp``.
``samp`` can then only fall, so ``hold`` cannot go over the supply. A reset while ``rst`` is
high, in a hold, leaves ``pre_force`` low.

The set path must shut ``xpre_p_pon`` before the flip-flop's clear lets ``trk_req`` fall far
enough to turn on the wide ``xpre_p_req``. That clear passes the routed reset net, the
flip-flop and ``trk_req``'s buffer, so ``trk_req`` fell 1.1 ns after ``rst_n`` at ff_hot and
2.2 ns after it at ss_cold. Two 4 um PMOS in series raised ``pre_force`` near the supply 0.4 to
1.0 ns after ``rst_n`` fell, and ``pre_b`` moved by at most 15 mV (stress_reset, first version).
``rst``, the only input that switches in operation, is the rail device of the pull-up stack.
Every gate on that node sits at vdd while it floats. The keeping devices are switched by
``rst_n`` and ``rst`` themselves, so no state of the node has two paths fighting.

Other figures moved by the change (clean-clone run of ffefac2, against that of b507818):
settling at ss_cold went from 0.378 to 0.415 mV. The one change in operation is the load on
``rst``, which now drives the gates of ``xforce_p_rst`` and ``xforce_n_rst``, with a smaller
capacitor. With signoff sim at ss_cold, ``rst``'s capacitor back at 2.5 um gave 0.400 mV, and
the two new gates tied off 0.407 mV. Tying ``rst_n`` to vdd or adding a capacitor across the
ideal supply changed nothing, to five digits. Crosstalk at ss_cold went from -113.8 to
-103.5 dB (-105.5 dB with Sparse on the same circuit), still 33 dB inside its row. The scan
residuals rose from 0.04 to 0.21 mV at tt. Channel 0's first sample reads 0.25 mV over its
second. The two part at the sampling instant, where ``ch_id0`` flips in the later sample
only, although nothing in the bench couples it to ``hold``. The same deck at a fixed 20 ps
step, from 0 to 520 ns, gives 1.39574 V for both samples, against 1.39620 and 1.39595 V at
the scan bench's 0.2 ns ceiling. The scan bench thus resolves held values to a few tenths of
a millivolt, enough for its 5 mV rows. Its residuals, offsets and pedestal below that level
are the simulator's, and the old routed netlist happened to give the same error in both
samples.

Keep node of the precharge force kicked over the supply
-------------------------------------------------------

In the first version ``pre_force_b``, the output of a minimum inverter that drives only the two
keeping gates, was kicked up by the fast rise of ``pre_force`` through its own inverter and the
keeping NMOS. It reached 133 mV over the supply at ss_cold and 63 mV at tt (stress_reset at a
10 ps step), across the gate of ``xforce_n_keep``. An 18 fF MIM capacitor on ``pre_force_b``
brought the clock generator's worst device to 40.6 mV at ss_cold.

Reset driver kicked on the new rst_n load
-----------------------------------------

With that capacitor in place, the worst own device at ss_cold became ``xforce_n_req``. Its gate
is ``rst_n``, which the bench drives from a kit inv_1. That inverter kicks its own output 64 mV
over the supply as it starts to fall (stress_reset at a 50 ps Gear step). The kick used to land
only on the sequencer's kit cells. As for ``trk_req`` and ``sel``, the clock generator now loads
its ``rst_n`` pin with an 18 fF MIM capacitor.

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

One-channel stress bench
------------------------

The channel_stress bench holds one channel (amux_esd and the extracted amux_sw), the clock
generator, the hold stage and the comparator load, with ``trk_req`` and ``sel0`` from kit
inverters as in the core benches. The pad is live at 1.4 V through the stress bench's supply
ramp. Five tracks follow at 0.4, 1.4, 0.4, 1.4 and 0.4 V, with the source changed in mid-hold
while no select is high, so the last four are two full-scale up-steps and two down-steps. Its post
voids a run whose held samples do not step by 0.9 V or more. At a 10 ps maximum step it takes
about 80 s of CPU a corner, and it carries the conventional_transfer_gate fault, which reads
1303 mV on MT at tt.

With MK on vdd, amux_sw's own devices reached 44.4, 36.0 and 51.9 mV over the supply at tt,
ss_cold and ff_hot. At tt and ss_cold the worst was MD2, whose gate ``trkn`` is kicked over vdd
as ``trk`` rises. At ff_hot it was MP1, 2.1 ns after ``trk_req`` rises. The preset of g lifted p
45 mV over the supply while ``trk`` dipped 6 mV below ground, which is the kick on p of "Extraction
moves the ramp and the kick on p". The same run read 52.2 mV at a 5 ps step and 49.4 mV at
50 ps, so the stress bench's 50 ps step reads this kick low. The channel_stress row was missed
at ff_hot. Since MCUT, the preset waits for ``trk``, which turns MP1 on as it lifts g, and the
figures are 44.2, 39.1 and 48.4 mV: MD2 at tt and ff_hot, and MC at ss_cold during power-up
(see "Power-up couples g below ground"). The hand-made devices and the comparator load
together reach 49.1, 46.4 and 48.4 mV, the first two on ``hold`` under an up-step.

Sequencer through the stock OpenROAD flow
-----------------------------------------

``make seq`` (part of ``make all``) takes the sequencer from its RTL through the stock
OpenROAD-flow-scripts for sky130hd with ``python3 flow/seq_flow.py build``. The script
empties build/flow and runs the flow's ``finish`` target there with flow/config.mk
(WORK_HOME points at build/flow, so nothing is written into $FLOW_HOME). amux/routed.py then
writes the routed netlist, 6_final.v, as build/seq/amux_seq.spice, the sequencer that
amux_top holds. Every placed cell is kept (the flow placed no decap cells, and the Verilog
holds no tap or fill cells), and each net carries its routed capacitance from 6_final.spef,
lumped to ground. The ``seq_flow`` bench, ``python3 flow/seq_flow.py`` with no argument, reads
that build: it refuses results older than the RTL, the constraints or the flow scripts, and
times the routed design with flow/timing.tcl in one OpenROAD session for each corner. The
flow's Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang) and
keeps the binary phase counter (``-nofsm``). The project no longer has a synthesis of its
own: the reset test's gate level runs the routed netlist too.

The flow repairs at two corners of the kit's sky130_fd_sc_hd Liberty, ss_100C_1v60 (slow)
and ff_n40C_1v95 (fast), with setup and hold margins of 0.1 ns and two threads. The clock
tree step gets no clock (flow/pre_cts.tcl, see "Sequencer power with the kit's cells
extracted"). The stock repair after clock tree synthesis is skipped, and flow/post_cts.tcl
takes its place: it sets ``clock_tree_built``, sources flow/amux_seq.sdc again so that the
port budgets count from the mean clock arrival of the flip-flops, repairs setup and hold,
and legalises. The pins sit on the top and bottom edges (flow/amux_seq_pins.tcl). The
constraints are these:

============================== ========================================================
Constraint                     Value
============================== ========================================================
Clock ``clk``                  20 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
Derate                         0.95 early and 1.05 late, on every cell and net
Inputs (rst_n, scan_en, mask)  0.1 to 4.0 ns after the mean clock arrival, driven by a
                               buf_2, as from chip-level registers on ``clk``
Outputs                        0.0 to 4.0 ns before the mean clock arrival
Output loads                   trk_req 70 fF, sel 40 fF, ch_id and valid 10 fF
============================== ========================================================

The output loads are estimates from the clock generator's netlist: 29 um of gate and the
13 fF capacitor on ``trk_req``, the 32 fF capacitor on each ``sel``. ch_id and valid go
to the converter's logic.

Each corner is timed with only its own Liberty loaded, on the flow's SPEF (6_final.spef,
from OpenRCX after detailed routing), with the SDC read again and the 5% derate set.
OpenRCX has one nominal rule set for this platform, so the slow corner is not timed with
maximum RC nor the fast one with minimum RC. The worst slack is the smallest of
report_checks over setup, recovery and the clock gates' checks (max) and over hold and
removal (min). The bench fails if check_setup reports anything, if the SPEF leaves a driver
unannotated other than an output that drives no net, or if any report is missing or cannot
be parsed. route_violations is the router's DRC count after its last iteration plus the
antenna nets of the check that follows it, each the larger of its report and the router's
log. The KLayout DRC of the GDS was not run, because the platform's deck asks for four
threads.

The worst setup path at the slow corner is the clock gates' check: an enable launched by
``clk`` must settle before ``clk`` falls, half a period, with the 4 ns input budget in
front of it. The repair after the placement put a delay cell (dlygate4sd3_1) on ``rst_n``
for the removal check at the fast corner, and the timing-driven placement a buf_2 on
``trk_req``.

Sequencer power with the kit's cells extracted
----------------------------------------------

With the kit's cells extracted from their layout, every clock sink costs about 2.9 uW on
the 50 MHz clock (the Liberty's internal energy of a dfrtp_1 alone gives 2.0 uW), so the
sequencer's power is set by how many flip-flops and buffers see every edge. The figures
below are the sequencer's share of its supply at tt, from runs of the routed netlist with
the kit's extracted cells. Runs marked "alone" simulate the sequencer with the clock
generator as its load over four sample periods, in a throwaway deck outside the repository;
the power bench reads within 1.5 uW of them.

===================================================================== ===========
Routed sequencer                                                      uW at tt
===================================================================== ===========
Before: no gating, three clkbuf_8 (power bench, from the review)      49.2
dlclkp_1 gates on the selects and the report, tree of nine clkbuf_1   67.3
  and three delay buffers (power bench)
The same with a phase code that changes one bit a step (alone)        64.3
No clock tree (alone)                                                 50.6
Gated inputs that no longer follow the phase counter (alone)          42.8
OR gates in place of dlclkp_1 (alone)                                 38.6
Built: the same, power bench                                          37.1
The same with the clk pin counted (power bench, 53c3ecb)              40.1
Tried: ``trk_req`` decoded from two phase bits, clk pin counted       37.0
  (power bench, not kept)
Built: tracks run out after a stop, clk pin counted (power bench,     44.1
  ffefac2)
===================================================================== ===========

Three things cost more than the flip-flops that were gated away. The tree builder puts a
root and two leaf buffers on every clock net, however few its sinks, and with two gated
nets besides ``clk`` it placed nine clkbuf_1 and, to balance the gated branches, three
delay buffers, 13 uW in all. flow/pre_cts.tcl therefore hides the clock from the tree step:
the ``clk`` pin drives its four flip-flops and two gates directly, and each gate its own
flip-flops. The chip's clock driver then charges the pin, which the power bench prints as
``clock_pin_uw`` and counts in the sequencer's share and in the supply total. Second, a gated dfrtp_1 rests with its clock low, so its master latch is
open and follows the input. Inputs computed from the next phase toggled every period even
where the register was not clocked, so the next select now depends on the phase only
through ``phase[1]``, which tells the break from the make. Third, the kit's
sky130_fd_sc_hd__dlclkp_1 draws about 2.7 uW, as much as a flip-flop, because its latch
and clock inverter see every edge. An OR gate (or2b_1) needs no latch, since the enable is
launched at the rising edge of ``clk`` and settles while ``clk`` is high, when the gate's
output is high regardless. The gated clock then rests high, which also shuts each gated
flip-flop's master latch.

An enable that falls while ``clk`` is low passes a late rising edge through the OR gate. The
enables follow ``scan_en`` and ``mask`` through the phase logic, so a stop or an emptied
mask can do this. Each gated register's input is therefore written to equal its output
whenever its enable can fall in mid-cycle: ``valid`` and ``ch_id`` take new values only
while the scan runs, and the selects are cleared when it does not. A first version that
gave ``ch_id`` a gate of its own without this rule took the cut channel at such an edge
(126 misses in seq_bench). The constraints' 4 ns input budget keeps the enables within
the first half of the period, which the clock gates' check holds at both corners.

Three attempts that cost more were not kept: a gate and an exclusive-OR on each phase bit
and on ``trk_req`` (41.7 uW alone), a gate on each select (41.6 uW), and the flow's
area-oriented mapping (45.0 uW). A core utilisation of 60% gave 38.9 uW and a separate gate
for ``ch_id`` 39.3 uW, within the spread between placements. The phase counter and
``trk_req`` take every edge, about 14 uW of the 37.1, the seven gated flip-flops about 10 uW,
the two OR gates 2.7 uW, and the logic, the buf_2 on ``trk_req`` and the outputs' loads the
rest. The clock generator's pin capacitors alone take about 3.6 uW through the outputs. With
the clock pin's 3.1 uW the sequencer costs 40.1 uW at tt, and the plan's 30 uW for the
sequencer was not reached.

When the tracks were made to run out after a stop, the next-state logic changed little, but
the flow mapped it to other cells: 101 placed cells with 4x-drive and3b_4, and3_4 and or4_4
gates, buf_2 on ``sel[0]``, ``sel[3]`` and one inner net, and none on ``trk_req``. The clk
pin grew to 21.1 fF. The sequencer draws 44.1 uW with its pin (clean-clone run of ffefac2).
The flow's area-oriented mapping, tried again on this logic, gave 126 cells, mostly NAND
gates, and was not kept.

The parts that the function needs already come to about 30 uW. Split by instance in the
power bench at tt (clean-clone run of 53c3ecb), a dfrtp_1 on every edge draws 3.5 to 3.7 uW
and a gated one 1.3 to 1.7 uW. The four flip-flops on every edge take 13.7 uW. The selects
must drop at the break and rise at the make, and ``valid`` must rise and fall, so the seven
gated flip-flops take 10.3 uW and their two gates 2.7 uW, most of which is the gated clock
nets' charge. The buf_2 that drives ``trk_req`` into the clock generator's 70 fF takes 2.2 uW
and the clk pin 3.1 uW. That is 32 uW before any next-state logic, which adds about 8 uW.

The one flip-flop that can go is ``trk_req``'s. With the phase codes reset 000, idle 001,
make 100, track 010 and 110, hold 111 and break 101, no step of the counter changes both
phase[1] and phase[0], so ``trk_req`` = phase[1] and not phase[0] cannot glitch, and phase[1]
still tells the hold from the break for the select logic. A reset in the hold phase clears
both bits at once, so the decode cell (sky130_fd_sc_hd__and3b_1, placed by the RTL so that
synthesis keeps it whole) took ``rst_n`` as its third input. seq_bench and seq_reset passed
unchanged (173,259 checks), the flow met every row, and a bench that asserted ``rst_n`` in
mid-hold saw at most 0.44 mV on ``trk_req`` at the three corners. The sequencer drew 37.0 uW
with its clk pin (15.4 fF), 3.2 uW less. It was not kept, because the clean-clone run of
68502bd missed own_device_stress at ff_hot: 50.5 mV against 47.9 mV before. At the fall of
``trk_req`` the clock generator's tap2, which follows it through one fast stage, undershoots
ground under ramp3_p (gate to source 2.031 V at 1.98 V). ``trk_req`` itself falls as before,
150 ps from 90 to 10%, and the same decode without ``rst_n`` gave 47.0 mV in a stress run of
its own, so the undershoot moves by 3 mV between placements of nearly the same logic. The
row has no margin at ff_hot for a change of the sequencer, and the clock generator's input
stage needs it back before the sequencer can lose this flip-flop. A budget of 30 uW needs fewer registers
on the clock besides, for example ``valid`` decoded from the phase once every track runs to
its end.

Clock pin power read from ringing
---------------------------------

The power bench first read 13.3 uW for the sequencer's clock pin, as if the pin carried
82 fF, while the routed ``clk`` net holds 7.3 fF and its six sinks about 12 fF. The pin's
current is read through a 0 V source, and ngspice's trapezoidal step leaves that current
alternating by about 16 uA from one time point to the next on both clock levels, although
the pin voltage is flat. The measurement clipped the current to its positive part, so it
counted half of that ringing as charge. It now integrates the signed current of each rise
from the middle of the low level to the middle of the high one, where the alternation
cancels point by point: 34.2 fC a rise, 19.0 fF and 3.1 uW at tt (power bench,
clean-clone run of 53c3ecb). A unit test puts 16 uA of point-to-point ringing on a 20 fF pin and
expects the same figure as without it.

Metric reports that do not finish through OR clock gates
--------------------------------------------------------

With the OR clock gates the flow stopped for more than ten minutes in the global route
step's metric report, in ``report_checks -format full_clock_expanded`` from registers to
registers. Every other report and the bench's own timing finish in seconds. flow/config.mk
sets SKIP_REPORT_METRICS, and seq_flow takes the cell count and area by cell class from
6_report.json, leaving out fill and tap cells.

A met3 pin beside the power grid
--------------------------------

One placement put ``mask[2]`` on met3 at the right edge beside a via stack of the power
grid. The detailed router left two met3 spacing faults there after 64 iterations and 770 s.
The pins now sit on the top and bottom edges, on met2, inputs at the bottom and outputs at
the top, facing the clock generator, and the route finishes in a few seconds with no fault.

Stock port buffers on the clock generator's pins
------------------------------------------------

The first flow run buffered every port with clkdlybuf4s15_1, the cell that buffer_ports
chose, which is a delay buffer. ``trk_req`` then had a 1.06 ns rising edge at the slow
corner and 0.51 ns at the fast one into its 70 fF, from a cell that no analog bench
simulates, and the clock generator's pin capacitors were sized for the kick of the
sequencer's own dfrtp_1 outputs. That run met every flow row (108 cells, setup 11.150 and
14.382 ns, hold 0.880 and 0.295 ns). The flow now buffers the inputs only
(BUFFER_PORTS_ARGS = -inputs).

Dummy clock loads without parasitics
------------------------------------

The clock tree builder balances the tree with a dummy load (``clkload0``, a clkinv_1
whose output drives no net), and report_parasitic_annotation lists that output as an
unannotated driver in both runs here. The bench lists every output pin that drives no net and
accepts an unannotated driver only among those, so a SPEF that does not match the layout
still fails.

A short reset breaks break-before-make
--------------------------------------

seq_bench asserts ``rst_n`` in every phase of the scan for 2.5 to 100 ns. When no rising clock
edge fell inside the pulse, the sequencer left reset in its idle phase and raised the lowest
listed select at the very next edge, 3 to 17 ns after the reset had cleared the old one. That gave
less than a clock period of all-zero ``sel`` between two channels (43 misses of select_gap) and a
new select less than a period after the reset dropped ``trk_req`` (36 misses of select_in_hold),
in the Icarus run of seq_bench on the RTL. Reset now loads an unused phase code, which steps to
the idle phase at the first edge, so the first select always comes at the second edge after
release and the bench gives no miss. The scan, power, stress and stress_reset benches release
``rst_n`` one clock period earlier than before, so their tracks keep their times.

The first repair loaded phase code 6 in reset, which made two of the phase flip-flops set
flip-flops (dfstp_1) and took one more flip-flop, because ``trk_req`` could no longer share bit 1
of the counter. In the clean-clone run of 1606dbe (amux_sw extracted) supply power was 83.9 uW at
tt, and the sequencer's kit cells reached 266 mV (tt) and 1647 mV (ff_hot, on the phase_1
flip-flop) over the supply in the stress bench and 270 mV at tt in stress_reset, against 232, 828
and 187 mV before. The reset phase is now code 0 and the idle phase code 6, so every flip-flop
resets low and no set flip-flop is needed (11 dfrtp_1, 88 cells). With ``signoff sim`` at one
corner each, supply power is 83.3 uW at tt, the kit cells reach 1088 mV at ff_hot in stress
(again on the phase_1 flip-flop, which rings past the rails at the bench's 50 ps step) and
188 mV at tt in stress_reset, and seq_bench, seq_reset and seq_flow are met.

Real-number model
=================

``model/amux_model.sv`` is a real-number SystemVerilog model of the four channels, the hold
stage and the clock generator's timing, written for Icarus (``iverilog -g2012``). It has the
ports of amux_core as the sequencer sees them:

========== ========= ===========================================================================
Port       Direction Description
========== ========= ===========================================================================
pad0..pad3 in, real  Source voltages in volts, behind the 100 ohm sources
trk_req    in        Track request from the sequencer
sel[3:0]   in        Channel selects, latched from the rise of ``trk_req`` until ``rst`` rises
hold       out, real Held output in volts
========== ========= ===========================================================================

You name the parameter file with ``+amux_params=PATH``. A missing plusarg or file, a line
that is not one lower-case name and one number, a name given twice, a missing name or an
impossible value (a capacitance that is not positive, a sampling edge after the switch opens)
stops the simulation with ``$fatal``. Lines starting with ``#`` are comments. With
``+amux_noise=SEED`` the model adds the sampled noise from a seeded generator. Without it the
model is noiseless, as the transistors are in transient.

Equations
---------

In track, from the rise of ``trk_k`` to its fall, the selected channels drive ``samp`` through a
first-order RC::

    Vgs_k = boost(V_k) * vdd
    Ron_k = ron_series + ron_scale / (ron_knee * ln(1 + exp((Vgs_k - ron_threshold) / ron_knee)))
    R_k   = Ron_k + source_ohms + esd_ohms
    u     = sum(V_k / R_k) / sum(1 / R_k)
    tau   = (1 / sum(1 / R_k) + precharge_ohms) * track_farads
    d samp / dt = (u - samp) / tau

At the rise of ``pre_b`` the model keeps ``Vsamp = samp``, plus ``noise_v`` times a normal draw
with ``+amux_noise``. ``hold`` is vdd from the fall of ``pre_b`` and shows the sample from the
rise of ``rst``::

    hold = vdd - gain * Vsamp + pedestal(Vsamp)
    pedestal(v) = pedestal_0 + pedestal_1 v + pedestal_2 v^2 + pedestal_3 v^3 + pedestal_4 v^4

The boost ratio sets the on-resistance through the gate drive. The switch simulation at 1.62,
1.8 and 1.98 V gives 39 points at tt that one curve of ``Vgs = boost * vdd`` alone fits within
0.17%, although Vgs moves by only 0.04 V over the input range at any one supply. Ron is
therefore written as a function of Vgs only, with a smooth threshold (``ron_knee``) so that the
same form follows a switch near cut-off. The boost ratio itself is kept as a table over 13
inputs from 0.3 to 1.5 V and interpolated linearly. The integration is exact for a drive that
moves linearly over each 0.5 ns step, and the model adds a partial step at the sampling instant.
Channels that track together are combined as Thevenin sources, so an overlap of selects averages
the pads as the switches would.

Where the parameters come from
------------------------------

The model bench (``python3 -m amux.model``, bench ``model`` in ``signoff/amend_mux.toml``)
writes three decks around the run's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so every
parameter comes from a block simulation at the same corner, with amux_sw extracted. It writes
the parameters to ``amux_params.txt`` in its run folder. ``model/params_tt.txt`` is that file
from a tt run (``make model-params``), kept for the sequencer bench.

=================== ======================================== ==========================================
Parameter           Meaning                                  Block simulation
=================== ======================================== ==========================================
vdd                 supply                                   the corner
source_ohms         source resistance, 100 ohm               the specification's source
esd_ohms            pad to ``in``, mean over 0.4 to 1.4 V    switch deck: amux_esd and amux_sw, 20 mV
                                                             forced on ``samp``, read 0.2 ns before
                                                             the sampling instant
ron_series,         Ron against Vgs, least relative error    switch deck at 13 inputs and 1.62, 1.8
ron_scale,                                                   and 1.98 V
ron_threshold,
ron_knee
boost_0..boost_12   (g - in) / vdd at 0.3 to 1.5 V           switch deck at the corner's supply
precharge_ohms      precharge pair in track                  hold deck: amux_hold, AC at 1 kHz
track_farads        capacitance at ``samp`` in track         hold deck, AC at 1 MHz
gain                capacitive division on ``hold``          hold deck, AC at 1 MHz, hold floating on
                                                             1 Gohm with the comparator load, at 0.9 V
pedestal_0..4       quartic, static transfer less            core deck: amux_core at 13 DC inputs,
                    vdd - gain * Vin                         two periods each, the second read 2 ns
                                                             before the next ``trk_req``
delay_precharge_ns, ``trk_req`` to ``pre_b`` fall, ``trk0``  core deck, mean over 29 periods
delay_track_ns,     rise, ``pre_b`` rise, ``trk0`` fall and
delay_sample_ns,    ``rst`` rise
delay_open_ns,
delay_reset_ns
noise_v             rms of v(hold, samp), 1 kHz to 1 THz     hold deck: ``.noise`` in track, ``samp``
                                                             behind the source, ESD and Ron at 0.9 V
=================== ======================================== ==========================================

ngspice has no periodic noise analysis, so ``noise_v`` is an estimate from ``.noise`` of the
hold stage in track: the noise across Ch that the sampling instant freezes. It leaves out the
noise of MRST on ``samp`` during the hold phase. It comes within 2% of kT/C for the measured
capacitance at every corner.

The bench then compiles the model with its testbenches and runs, at every corner, the
4096-point coherent record at 10 MS/s (bin 409, 0.9985 MHz, 0.4 to 1.4 V) without and with
noise, and the channel-scan records: ``rtl/amux_seq.sv`` drives the model through all sixteen
masks, eight sample periods each, with the scan bench's four inputs. At tt it also simulates
``benches/sfdr.sp`` as it stands on the transistors, runs the model on the same 128-point record,
and reads both through the held-sample and spectrum code of the sfdr bench. It writes these
files into its run folder:

=========================== ==================================================================
File                        Contents
=========================== ==================================================================
amux_params.txt             the model's parameters
boost_ratio.csv             boost ratio, Ron, its fit, ESD resistance and the plate's lag
                            against the input, at every supply
model_spectrum_4096.csv     the model's 4096-point spectrum, without and with noise
scan_records.csv            every held sample of the sixteen masks, with its residual
transistor_spectrum_128.csv the transistors' and the model's 128-point spectra (tt)
model_sfdr_frequency.csv    the model's 4096-point SFDR at eight inputs from 0.1 to 5 MHz (tt)
=========================== ==================================================================

Results
-------

The figures below are from ``signoff sim signoff/amend_mux.toml model`` on commit 847edd4, one
run per corner, with amux_sw extracted and the other blocks from their schematics. The model's
figures come from the model, the transistor SFDR from the schematic of amux_core with amux_sw
extracted.

=================================== ============== ============== ==============
Figure                              tt             ss_cold        ff_hot
=================================== ============== ============== ==============
SFDR, 128 points, transistors       80.83 dB
SFDR, 128 points, model             80.63 dB
difference (model_agreement)        0.20 dB
SFDR, 4096 points, model            80.63 dB       84.49 dB       74.30 dB
SNDR, 4096 points, model with noise 76.12 dB       78.29 dB       72.05 dB
ENOB, 4096 points, model with noise 12.35          12.71          11.68
sampled noise from .noise           44.7 uV        37.1 uV        52.1 uV
gain                                0.9810         0.9830         0.9786
pedestal at 0.9 V, untrimmed        8.04 mV        5.62 mV        9.81 mV
Ron at 0.4 and 1.4 V                261, 265 ohm   261, 265 ohm   292, 302 ohm
boost ratio over 0.4 to 1.4 V       0.940 to 0.959 0.956 to 0.968 0.905 to 0.949
track time constant at 0.9 V        1.70 ns        2.09 ns        1.46 ns
scan records, residual from a line  0.036 mV       0.024 mV       0.084 mV
CPU time of the bench               175 s          37 s           39 s
=================================== ============== ============== ==============

Both spectra at tt have their largest spur at the second harmonic. The same sine passed through
the fitted static transfer alone gives 80.7 dB (a calculation on the tt fit, outside the bench),
so the model's SFDR is set mostly by the pedestal's curvature, and the 4 to 10 ohm of Ron
modulation over the input range adds little. Over 0.1 to 5 MHz at tt the model's SFDR falls from
80.7 to 79.1 dB. Each scan mask gave eight records, and every listed channel was held.

Bottom-plate NMOS gated by trk
------------------------------

The planted fault ``bottom_plate_gate`` gates MBB by ``trk`` instead of g, in the schematic
and in the layout, which still passes DRC and LVS. The bottom plate then stops about a threshold
under vdd, so the boosted gate falls short at high inputs and Ron bends up there. In the model
bench on the patched copy (amux_sw extracted), Ron at 1.4 V rose from 265 to 349 ohm at tt and
from 265 ohm to 20.4 kohm at ss_cold, where the boost ratio falls to 0.50, and it moved little
at ff_hot. The model's 4096-point SFDR became 74.8, 22.3 and 75.6 dB at tt, ss_cold and
ff_hot, so the model_sfdr_4096 row fails at ss_cold. The transistors agree: the sfdr bench on
the patched copy gives 75.04 dB at tt (model 74.72 dB on the same record) and 21.7 dB at
ss_cold. At tt the model's SFDR falls to 64.5 dB at 5 MHz.

Supply sweep outside the specification's range
----------------------------------------------

The first switch deck swept the supply 10% either side of the corner's. At ss_cold that is
1.46 V, where the driver itself stops working: the bottom plate lagged the input by 0.2 V at
1.4 V and the switch was off at the top inputs, which pulled the Ron fit 18% off (model bench,
ss_cold). The deck now uses 1.62, 1.8 and 1.98 V at every corner, the specification's range,
where the driver must work, and the fit stays within 0.26% at ss_cold.

A cubic pedestal misreads the curvature
---------------------------------------

A cubic fitted over 0.3 to 1.5 V put the static transfer's second harmonic at 79.9 dB at tt,
against 80.7 dB for a cubic over 0.4 to 1.4 V and for a quartic over the whole range, because
the transfer bends at the ends. The pedestal is a quartic over 0.3 to 1.5 V, within 4.6 uV of
the 13 levels at tt.

Reads at the same instant as the testbench's update
---------------------------------------------------

The model reads the pads at its own steps, and the record testbench updates the sine at the same
instants. Icarus may order the two either way, which would move the sampled input by a step
from one track to the next. The testbench therefore updates the pad with a nonblocking
assignment, so the model always reads the value of the step before.

A boost that ends late at every input level
-------------------------------------------

The boost bench (one channel, the hold stage, the ESD stage and a 100 ohm, 1 pF source,
amux_sw extracted) prints, for each of twelve tracks, the time from ``trk`` rising until g stays
within 20 mV of its value at the end of the track. With the preset, the slow ramp through MT
and the fast finish through MTF, the small steps (0.3 V) take as long as the full steps: 14.8,
26.7 and 11.2 ns at tt, ss_cold and ff_hot against 15.0, 27.0 and 11.2 ns (boost bench on the
extraction, run of 2026-12-26; the clean-clone run of cb71ae2 gives the same small-step times). MK presets g to about vdd - Vt, and MT
then lifts g at its own slope to in + Vt, where MDET starts the finish, so the slow part grows
with the input level and not with the step from the sample before. The project row boost_time
(at most 12 ns after a small step, every corner) is missed and listed. Four attempts are
recorded; the figures of the third and fourth come from trial netlists and layouts that are
not in this commit.

1. Sizes in this structure (boost bench on the extraction, variants of the extracted netlist
   and the schematic together, 2026-12-26). MDET 0.7 um long in place of 1.5 um: 25.8 ns at
   ss_cold. MDET of low threshold: 26.0 ns. MT 3.5 um long in place of 4.8 um: 22.0 ns, with
   ``hold`` 56.6 mV over the supply at ss_cold against 45.5 mV. MCUT of low threshold, for a
   higher preset: 25.5 ns, and 24.6 ns with MDET 0.7 um long as well, with ``hold`` 53.1 mV over
   the supply at ff_hot against 45.9 mV. The slope that keeps ``hold``
   under the supply sets the time, so sizes alone cannot reach 12 ns.
2. A detector PMOS on ``samp`` with a one-shot on MTF's gate. The one-shot lost to MPU, and the
   detector's static drain drooped g, so the boost never came within 20 mV.
3. A separate fast-start PMOS MF, tying g to T until the switch conducts, turned off by an
   inverter latch. Small steps took 10 to 11 ns, but the latch's gates saw T - ``samp``, a
   well was forward biased by 316 mV, and ``trk`` saw 2.9 V gate to drain.
4. The same MF turned off by a latch whose every node swings between B and T: MDP, a
   low-threshold PMOS in its own n-well on g, detects g passing ``samp``; MYN pulls ``armed``
   to B, MWU then pulls MF's gate to T. The tie node between MWL and a pass pair (MWN on
   ``trk``, MWP on ``trkn``) joins MF's gate to B while ``armed`` is high. It was drawn
   (44.14 x 34.25 um, DRC and LVS clean) and extracted. On its extraction the boost took 9.3,
   13.0 and 10.9 ns, settling was 0.0023, 0.140 and 0.0089 mV, and boost_ratio_low fell to
   0.832 at ff_hot, because MC drained Cb into vdd while T ran ahead of g. MC 0.6/0.3 um and
   MPU 0.42/0.5 um brought the ratio to 0.871; with MBB and MDET of low threshold and MF
   0.55 um wide the small step took 11.6 ns at ss_cold, with ``hold`` 49 mV over the supply at
   tt. It was not kept, for gate stress. In channel_stress on the extraction, tie floats from
   ``trk`` falling to ``trkb`` rising while ``detect`` falls by 2 V beside it (2.0 fF of
   wiring), so tie reached -0.43 V: MWP saw 2.24 V gate to source (436 mV over the supply at
   tt) and MWL's junction 394 mV forward. With MWN gated by ``trkbn`` tie is held and tt
   reached 46.5 mV, but at ss_cold ``detect`` floats as the track starts and lags B by 0.1 V,
   so MYX's gate saw 1.72 V to its well on T (104 mV over). A 5 fF capacitor from ``detect``
   to B brought that to 52 mV; a weak latch device from ``detect`` to B gated by ``armed``
   (0.42/4 um) to 60 mV, with MWP at power-up the worst.

The fourth attempt was then redrawn with MWN on ``trkbn`` and MWP on ``trkb``, so that the pair
holds tie from ``trkb`` falling to ``trkb`` rising, with MC 0.6/0.3 um and MPU 0.84/0.5 um
(DRC and LVS clean). The tie fault is gone, but two remain, both from the same cause: the
boost capacitor holds T - B within 10 mV of vdd at ss_cold, so any node that should sit at B
and lags it by more than 50 mV puts a device whose other terminal is on T over the limit.
``detect`` floats while the track starts, and B rises by 0.07 to 0.13 V as soon as ``trk``
rises (the charge of P through MP1, then MBB), so MYX's gate saw 1.67 to 1.69 V to its well
(53.9 mV over with a 5 fF capacitor from ``detect`` to B, 72.9 mV with a weak holder from
``detect`` to B gated by ``armed``, channel_stress at ss_cold). A holder strong enough to track
B is too strong for MDP to overturn at the threshold it detects (0.42/1 um held the latch off
at ss_cold, and the boost never finished). And at power-up, when ``trkb`` first rises, the
p-well falls from 0.7 V to ground and kicks tie to -0.065 V with nothing holding it, so MWP's
gate saw 1.68 to 1.72 V (60 to 100 mV over at ss_cold). The boost there took 13.3 to 14.7 ns
at ss_cold after a small step. Every node of such a latch needs a device that holds it at B
through every phase, or a boost capacitor charged to less than vdd; neither fits this
floorplan, so the attempt was set aside. One observation for the next: with the gate at its
full drive at once, a 0.3 V step moves ``samp`` at about 0.15 V/ns with the 2 ns track time
constant, the slope the slow ramp gives for every step, so only the larger steps need the ramp.

Gate drive against the input at ff_hot
--------------------------------------

At ff_hot the driver bench gives a boost ratio of 0.943 at a 0.4 V input and 0.896 at 1.4 V
(g - in 1.867 and 1.774 V), against 0.954 to 0.935 at tt (driver bench on the extraction,
2026-12-26). MK with a regular threshold gave 0.939 to 0.896, so MK is not the cause. MC,
with its gate on g, conducts from T into vdd while g lags T through the slow ramp, and T - vdd
grows with the input: with MC 0.6 um long the ratio is 0.950 to 0.931 at ff_hot (37 mV of
g - in over the range), and with MC 0.4 um long 0.949 to 0.930. The flatter drive did not
raise SFDR at ff_hot: the sfdr bench gave 76.26 dB with the drawn MC and 76.14 dB with MC
0.4 um long (76.03 dB with MT 5 um as well), and the faster ramp lifted ``hold`` so that
channel_stress reached 51.9 mV at ff_hot (50.8 mV with MT 5 um), over the row's 50 mV. MC was
left as drawn. What limits SFDR at ff_hot is still open.

First track after power-up and after a reset
--------------------------------------------

The power-on state left Ch with vdd across it and ``samp`` at ground, so the first track after
power-up stepped ``samp`` from 0 V to the input, up to 1.4 V, more than any channel-to-channel
step. The charging current of Ch through the precharge pair lifted ``hold`` 56.7, 51.1 and
60.3 mV over the supply at tt, ss_cold and ff_hot (first_track bench on the old circuit: the pad
live at 1.4 V through a 20 ns supply ramp and ``rst_n`` low until 200 ns). A long reset did the
same, because ``hold`` floats in hold and leaks down.

The clock generator now leaves Ch discharged after any initialisation. ``init``, the NAND of
``rst_n`` and ``pon_b``, sets ``pre_force`` through an OAI21 with feedback, pre_force =
NOT[init_b AND (pre_force_b OR tap1)], which keeps it set after ``init`` falls until ``tap1``
rises in the next track, when the normal pull-down of ``pre_b`` is already on. While it is set,
``pre_b`` and ``rst`` are low, and MSU in the hold stage, a weak PMOS from vdd to ``samp`` gated
by ``pre_force_b``, lifts ``samp`` to vdd with ``hold`` pinned. The next track then steps
``samp`` down from vdd. A reset in mid-track sets ``pre_force`` 0.57 ns after ``rst_n`` falls,
1.2 ns before ``trk_req`` (stress_reset at tt), and the cut channel's ``trk`` and ``trkb`` still
move on time.

Three parts of the first plan for this repair did not hold.

- ``rst`` low from the start of power-up. The live pad leaves ``samp`` 0.12 V above ``hold`` at
  vdd = 0, and with ``samp`` free that charge rode up with ``hold`` as the precharge pinned it:
  ``samp`` ended the 20 ns ramp 66 mV over the supply at tt and ss_cold, and channel_stress read
  74 mV on MB at ss_cold. Near vdd MSU conducts like 30 kohm and takes tens of nanoseconds to
  bleed that charge. MSU from ``hold`` to ``samp`` instead of from vdd moves the charge from plate
  to plate without the precharge pair, but even at minimum width its junction on ``hold`` raised
  hold_nonlinear_cap at ff_hot from 1.865 to 1.924 fF, and it was still too slow at ss_cold. The
  fast ramp also let a select latch that powered up set raise its ``trk`` while ``ramp3`` lagged
  the supply, which drove ``samp`` from the pad. So the power-on detector still holds ``rst``
  high, through ``xrst_p_pon`` with the pull-downs cut by ``xrst_n_pon``, and the lift starts when
  ``pon_b`` rises. The ``pre_force`` pull-down of ``rst`` sits above ``xrst_n_pon`` with the others.
- MSU gated by ``init_b``. With ``rst_n`` high through power-up, ``init`` falls with ``pon_b``,
  before any lift, so MSU takes ``pre_force_b``, which lasts until the next track. The hold
  stage's new port is ``pre_force_b``.
- MSU 0.42/1 um. It lifted ``samp`` at 5.6 mV/ns at tt and 2.7 mV/ns at ss_cold, well under the
  0.02 V/ns that keeps ``hold`` within a few millivolts of vdd. At 0.42/0.5 um it lifts at 11, 5
  and 20 mV/ns at tt, ss_cold and ff_hot, with ``hold`` 3.9, 2.5 and 5.1 mV over the supply. At
  ss_cold in first_track it still reaches only 0.72 V between the end of power-on (105 ns) and the
  first track (256 ns), so that track is an up-step of 0.7 V.

The repair needed three more changes.

- In the first track after initialisation the wide ``xpre_p_req`` is off, since ``pre_src`` has
  discharged through it, and ``trk_req`` is lighter by its channel. The benches' inv_4 then pulled
  ``trk_req`` 51 mV under ground at ss_cold as it began to rise, across ``xramp1_p``, against
  40 mV in other tracks. Its capacitor grew from 13 to 18 fF, which gives 45 mV. At 32 fF it gave
  40 mV, but the model bench's fit of the pedestal moved model_agreement at tt from 0.55 to
  1.48 dB; at 18 fF it read 0.20 dB. The sequencer's flop in stress_reset moves ``trk_req`` by
  only 9 mV. A later trial at 32 fF also spread the channels' offsets under mismatch (note "The
  clock generator at ff, 1.98 V and -40 C, and in a fast supply ramp").
- ``init`` and ``init_b`` carry 8 fF MIM capacitors. The reset driver's fast fall kicked ``init``
  60 mV under ground at ss_cold, and the fast rise of ``init`` kicked ``init_b`` 53 mV over the
  supply at tt.
- ``pre_force`` is a latch that only initialisation sets. The benches that start with ``rst_n``
  high and the supply up (clkgen, leak, settle, sfdr, xtalk and the model's core deck) set it low
  with ``.ic``; the DC solution had left it high in the clkgen bench, where the first period then
  lacked its ``rst`` and ``pre_b`` falls. stress_reset timed the first ``pre_b`` rise after the
  reset against the cut channel's ``trkb``; that rise is now the next track's sampling instant.

Figures before and after (signoff sim, amux_sw extracted, the old circuit on 93d4ef4):

==================================================  ===================  ===================
Figure                                              before               after
==================================================  ===================  ===================
first_track, first track, hold over vdd (mV)        56.7, 51.1, 60.3     36.0, 36.6, 39.9
first_track, track after the reset (mV)             49.1, 46.4, 46.1     36.0, 27.2, 39.9
first_track, own devices in operation (mV)          56.7, 51.1, 60.3     49.1, 46.4, 48.5
channel_stress, switch_excess_mv                    44.2, 39.6, 48.4     44.1, 39.7, 48.5
channel_stress, own_excess_mv                       49.1, 46.4, 48.4     49.1, 46.4, 48.5
clkgen, min_gap_ns                                  0.997, 1.579, 0.618  0.999, 1.580, 0.617
clkgen, trkb_after_trk_ns                           3.660, 8.733, 1.998  3.662, 8.734, 1.985
clkgen, node_high_mv                                30.3, 32.9, 36.3     36.2, 31.8, 44.1
clkgen, node_low_mv                                 28.4, 28.3, 33.8     28.8, 27.2, 45.4
stress_reset at tt, own_excess_mv                   49.07                49.06
stress_reset at tt, well_forward_operating_mv       107.7                107.7
settle at ss_cold, error_mv                         0.415                0.415
holdcv at ff_hot, cp_change_ff                      1.865                1.865
model at tt, model_agreement (dB)                   0.55                 0.20
==================================================  ===================  ===================

The three values are tt, ss_cold and ff_hot. clkgen's node list now includes ``rst_top``,
``force_stack`` and ``force_foot``. At ff_hot its worst nodes are ``rst_stack``, kicked by the
``tap5`` rise 44.6 mV over the supply at a 10 ps step (37.2 mV before), now that ``xrst_p_tap``
sits on ``rst_top`` rather than on vdd, and ``tap2`` at its fall, whose dip of 45 mV under ground
is the bench's 50 ps step: at 10 ps it is 4.5 mV on both circuits.

first_track also shows two faults of the old circuit under its 20 ns ramp, unchanged by the
repair: the tail nodes of the trkb and rst delay stages are driven far past the rails while their
capacitors lag the supply (949, 857 and 1054 mV on ``xramp4_p`` and ``xramp5_p``, against 950,
858 and 1055 mV before), and ``g`` is coupled under ground when ``trkb`` first rises (MC 49, 39
and 58 mV, against 49, 38 and 57 mV). Its post therefore prints the own devices and the switch
again from the first track request on. Neither was repaired in this note; the note "A reset in
mid-ramp leaves the well high" ends the second, and the note "The clock generator at ff, 1.98 V
and -40 C, and in a fast supply ramp" the first.

Track current that grows with the supply
----------------------------------------

A full-scale up-step lifted ``hold`` over the supply by the charging current of Ch times the
precharge resistance, and both moved with the supply in opposite directions. The long transfer
PMOS MT (0.42/4.8 um, gate on P at the bottom plate) charged g at a rate that grew with the
square of vdd - Vt, while the precharge resistance falls only as 1 / (vdd - Vt). On the old
circuit a one-channel bench (power-up with the pad at 1.4 V, alternating 0.4 and 1.4 V tracks,
long reference tracks, amux_sw extracted) gave these peaks of ``hold`` over the supply in an
up-step, and these settling errors at ss, 1.62 V and 85 C:

=====================================  =======  =======  =======  ======  ======
Case                                   tt       tt,      ff,      ss,     ss,
                                                1.98 V,  1.98 V,  1.98 V, 1.62 V,
                                                -40 C    -40 C    -40 C   85 C
=====================================  =======  =======  =======  ======  ======
up-step, hold over vdd (mV)            49.1     62.8     57.9     65.7    43.8
first track after power-up (mV)        56.7     75.3     71.7     77.8    48.9
samp slope at the peak (V/ns)          0.140    0.202    0.228    0.174   0.088
precharge resistance (ohm)             166      147      120      178     234
=====================================  =======  =======  =======  ======  ======

The slope at the peak grew 1.83 times from 1.62 to 1.98 V at ss, while the precharge
resistance fell only 1.30 times. Settling at ss, 1.62 V and 85 C was 0.58 mV: ``trk`` rose
6 ns after ``trk_req``, the preset left g 0.3 V under the T-switch's threshold, and the slow
ramp ended 24 ns after ``trk``.

The repair has four parts, all in amux_sw (the power-up part is the note above).

- RMT, 0.35 um res_high_po from MT's drain to g, sets the ramp (440 um at first, 470 um
  since the next note). T - g stays near
  vdd - Vt through the ramp, so the rate grows about as the precharge conductance does: the
  peak slope at ss then grew 1.02 to 1.3 times from 1.62 to 1.98 V, depending on the preset.
  MT is now only a switch (0.42/0.5 um). The resistor lies under Cb over a p-well of its own on
  b, so its capacitance rides with the ramp. Over substrate its 14 fF slowed the ramp so much
  that settling at ss, 1.62 V and 85 C reached 1.2 mV, and over pw it loaded the switch's well.
- MBB, 1/0.15 um in place of 0.42/0.5 um, keeps b, and with it T, close behind g, so T - g and
  the current through RMT hold up to the end of the ramp. With the weak MBB, b lagged g and the
  ramp stalled at ss.
- MA and MB are 7.5 um in place of 6 um, which shortens the final settling.
- The preset: MCUT has the low threshold and MK the regular one, which lifts the preset at
  1.62 V and keeps it under the switch's threshold at ff and 1.98 V. Both low-threshold gave
  0.20 mV of settling but let the preset pass the threshold at ff and 1.98 V (56.7 mV over the
  supply at ff_hot with resistors and capacitors high).

Then two rows failed in the first whole signoff run. The slower ramp left g under T longer,
and MC, gated by g, drained Cb into vdd in proportion to the input: boost_ratio_low read 0.76
at ff_hot. MC 0.5 um long gave 0.88 there, but the faster ramp lifted ``hold`` 50.9 mV over
the supply at ff_hot (own_device_stress); MC is 0.3 um long, 0.867 at ff_hot in the final
run. The stronger MBB held b up against MBG at the end of track while g fell, so MW1, then
gated by g, turned off with the well still high: the well's forward bias reached 264 mV at
ss_cold in channel_stress and 536 mV in stress_reset. A low-threshold MBG brought
channel_stress to 134 mV, but stress_reset stayed at 428 mV (clean-clone CI run of db630d0);
the next note has the repair.

Attempts that were not kept, each on variants of the extraction with the one-channel bench:

- A detector of the switch's threshold, an NMOS from g to ``samp`` that stopped the preset.
  Stopping MK through its floating gate bootstrapped that gate 0.3 V over the supply; stopping
  MCUT through a NAND came too late at ff and 1.98 V, where the preset overshot the threshold by
  up to 0.65 V.
- A preset from a two-diode stack, independent of the supply. It needs a low-threshold
  T-switch to reach the threshold at 1.62 V, and its gate node settles slowly; settling at ss,
  1.62 V and 85 C stayed at 0.56 mV.
- A clamp from g to ``samp`` that limited the switch's gate drive; with any threshold offset the
  clamp either starved the ramp or let the current through.
- Shorter start gaps in the clock generator. The gap from ``trkb`` to ``trk`` fell to 0.29 ns at
  ff, 1.98 V and -40 C, under the clock_gap row's 0.5 ns.

A reset in mid-ramp leaves the well high
----------------------------------------

In stress_reset, ``rst_n`` cuts a 1.4 V track 21 ns in. At ss_cold g is still on its ramp
there, about a threshold above b. When ``trkn`` rose, MD1 and MD2 took g down 1 V in 0.5 ns
while MBG took b down 0.76 V, for b now carries RMT's p-well and deep n-well (about 90 fF to
vdd). MW1, gated by g, turned off with the well at 0.6 V. The well discharged into the n+ on
b and sat at 0.31 V until ``trkb`` rose 8.7 ns later: 428 mV of forward bias at ss_cold
against the 300 mV of reset_well_forward. These attempts were run on variants of the
extraction (stress_reset and channel_stress at ss_cold):

- MW1 low-threshold: 376 mV.
- MW1 8 um wide: 295 mV, but settling at ss_cold rose to 0.70 mV (one-channel bench) and
  ``hold`` rose 50.5 mV over the supply at ff_hot.
- MBB 0.6 um wide: 324 mV, with slower settling.
- MD2 0.5 um wide, so that g falls behind b: 110 mV. But MD then held g so weakly that the
  well, left at 0.69 V through power-up, coupled g 66 mV under ground when ``trkb`` first rose
  (channel_stress, on MD1). MD2 0.75 um gave 340 mV and 47.7 mV. MD2 0.5 um with MW2 0.5 um
  long gave 110 mV and 51.6 mV; with MW2 0.42/1 um the well stayed 0.16 V under ground in
  hold until ``trkb`` rose, 62.8 mV on MW2.
- A second well switch from pw to b with its gate on vdd: 106 mV, but the well dips 58 mV
  under ground at the end of track, which that gate then sees over the supply.

MW1 is now gated by t, the top plate, which stays a boost above b while both fall and about
vdd above b in hold, so the well follows b whatever g does. The well also follows b from the
start of each track, so the switch loses its body effect sooner: on the drawn cell settling at
ss_cold fell from 0.46 to 0.22 mV, and ``hold`` rose 50.4 mV over the supply at ss_cold in
stress_reset, on MPB (make signoff on the drawn cell with RMT at 440 um). RMT is therefore
470 um long in 26 legs. MPB 22 um wide, for a lower precharge resistance, cut the up-step's
rise at ff_hot from 49.8 to 45.9 mV (one-channel bench) but raised hold_nonlinear_cap to
2.05 fF at ff_hot, over its 2 fF row, and was not kept.

The second power-up fault of the note "First track after power-up and after a reset", g coupled
under ground when ``trkb`` first rises, no longer shows: over the whole first_track run, power-up
included, the switch's devices reach 38.2, 30.4 and 43.7 mV over the supply at tt, ss_cold and
ff_hot. The delay stages' tail nodes in the 20 ns ramp were unchanged (951, 857 and 1055 mV); the
next note repairs them.

In the whole run on the drawn cell (make signoff on cdcbfb5) reset_well_forward reads 85.3,
78.2 and 90.5 mV at tt, ss_cold and ff_hot, reset_own_device_stress 41.6, 47.0 and 47.2 mV,
settling at ss_cold 0.376 mV and at ss, 1.62 V and 85 C 0.318 mV, and boost_ratio_low 0.867
at ff_hot.

The clock generator at ff, 1.98 V and -40 C, and in a fast supply ramp
-----------------------------------------------------------------------

Four faults of the clock generator showed at the crossings and in first_track (``make -j6
crossings`` and ``make signoff`` on the circuits of cdcbfb5):

- At ff, 1.98 V and -40 C the gap from ``trkb`` falling to ``trk`` rising was 0.456 ns, against
  clock_gap's 0.5 ns. The tail of ``ramp3``, an NMOS with its gate on vdd, draws a current that
  grows with the square of vdd - Vt and is largest there, while the ``trkb`` fall passes only
  fast stages after ``tap2``.
- At the same crossing ``tap2`` rang 65 mV under ground after each sampling edge in the stress
  bench, which put 64.9 mV over the supply on ``xramp3_p``. The ringing belongs to the bench's
  50 ps step: the overshoot changes sign from one step to the next, and the note "First track
  after power-up and after a reset" found the clkgen bench's dip of 45 mV at 50 ps to be 4.5 mV
  at 10 ps.
- At ss, 1.62 V and -40 C with capacitors low, the first_track bench's inv_4 took ``trk_req``
  51 mV under ground as it began to rise, across ``xramp1_p``.
- In first_track's 20 ns supply ramp the tail nodes of the ``trkb`` and ``rst`` delay stages fell
  far under ground: 951, 857 and 1055 mV over the supply on ``xramp4_p`` and ``xramp5_p`` at tt,
  ss_cold and ff_hot. At ff_hot ``ramp5_tail`` reached -1.9 V at 31 ns, with vdd at 1.1 V and no
  other node under ground. A lone stage with ideal sources (the 0.84/4 um tail device with its
  gate on ground, the minimum switch off, the ramp and its capacitor) did the same, while a DC
  sweep of the tail device alone, its drain taken down to -2 V, gave only the expected 60 nA out
  of the drain. The fall is charge, not current: as the supply lifts the tail device's source
  and well past its threshold, its channel forms, and the kit's quasi-static charge model takes
  part of that charge from the drain, the small tail node.

The repairs, each tried on copies of the clock generator with the clkgen, stress, first_track and
settle benches (signoff sim, amux_sw extracted):

- ``xramp4_keep`` and ``xramp5_keep``, minimum PMOS from vdd to each PMOS tail node, gated by
  ``pon_b``, which is low from the start of the supply ramp until the power-on detector releases.
  In the lone stage the tail then stays within 20 mV of vdd. In operation ``pon_b`` is high and
  the keepers are off. first_track_stress now reads first_track's whole run, power-up included.
  That showed the mirror fault on the NMOS tails at ff, 1.62 V and 85 C: ``ramp1_tail`` rose
  1 V over the ramping supply, 62.8 mV over 1.62 V on ``xramp1_n`` (crossing ff_hot_1v62).
  ``xramp1_keep`` to ``xramp3_keep``, minimum NMOS from each NMOS tail node to ground gated by
  ``pon``, hold those.
- ``xramp4_n`` twice minimum, so ``trkb`` falls 0.05 ns earlier at ff, 1.98 V and -40 C and
  0.19 ns earlier at ss_cold without moving ``trk``, and ``ramp3``'s capacitor 4.45 um square in
  place of 4.3 um. A 1 um MIM capacitor on ``tap4`` swamps the kick of the faster ``ramp4`` fall,
  which had put 47.6 mV on ``xtap4_inv_p`` at ss_cold_rc_low.
- ``tap2`` carries 1.73 um of MIM in place of 1.41 um, which slows its fall, with ``xtap2_p``
  1.26 um wide so that its rise, which starts ``trk``, keeps its time.

Attempts that were not kept:

- ``ramp3``'s capacitor alone at 4.8 um: the gap read 0.574 ns, but ``trk`` rose 0.7 ns later at
  ss, 1.62 V and 85 C, and settling there rose from 0.318 to 0.416 mV.
- ``tap2`` at 2 um with ``xtap2_p`` at 0.84 um and ``ramp3`` at 4.5 um: ``trk`` rose 0.25 ns later
  at ss_cold, and settling read 0.391 mV at ss_cold and 0.399 mV at ss, 1.62 V and 85 C. With
  ``tap2`` at 1.41 um and ``trk_req`` at 32 fF, ``tap2`` still rang 61 mV under ground; with
  ``trk_req`` at 18 fF, 30 mV. The ringing moves with changes elsewhere in the chain.
- ``trk_req`` at 32 fF in place of 18 fF. It kept the bench inv_4's kick at ss_cold_rc_low
  under 47 mV and passed a whole ``make signoff`` run (a7d3686), but the sequencer's flop then
  drives ``trk_req``, and through ``xpre_p_req`` the ``pre_b`` rise, more slowly, and under
  mismatch the channels' offsets spread: at the first mismatch seed at tt the largest
  channel-to-channel offset read 0.775 mV and the scan residual 0.504 mV, against 0.256 and
  0.262 mV with 18 fF and all else the same (scan bench on copies of that run's netlist). It
  also cost 0.45 uW in the flop, which took the whole IP from 80.0 to 80.8 uW at tt. The kick at
  ss_cold_rc_low is therefore listed; the sequencer's flop, which drives ``trk_req`` in the IP,
  moves it by only 9 mV.

In the whole run on d6e78ae (make signoff) clock_gap reads 0.966, 1.852 and 0.580 ns at tt,
ss_cold and ff_hot, first_track_stress over the whole run 42.1, 45.2 and 47.4 mV,
own_device_stress 41.7, 43.4 and 47.6 mV, settling at ss_cold 0.351 mV and at ss, 1.62 V and
85 C 0.339 mV, and model_agreement 1.14 dB. Supply power is 80.2 uW at tt against 80.0 uW on
cdcbfb5; the clock generator's share rose from 24.7 to 25.0 uW with its larger capacitors.
That is over the plan's 80 uW for the whole IP, which is listed in signoff/pending; the
specification's 90 uW row is met.
