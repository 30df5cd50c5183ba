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
