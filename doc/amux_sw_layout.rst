amux_sw layout
==============

.. image:: amux_sw_layout.png

amux_sw, one channel's bootstrap driver and T-switch, is drawn by the klayout.db
script ``layout/amux_sw.py``. The cell is 43.38 um by 22.89 um (993 um2). Cb, the
boost capacitor, is one 22.2 um cap_mim_m3_1 on the right. It sits beside the devices
because no MIM edge may cross a well, diffusion, tap, poly, li or met1. The ramp
resistor RMT lies wholly under it, and its wires leave on met2.

Floorplan
---------

The T-switch halves MA and MB share ``mid`` and are mirrored about it, so their
overlap and junctions match. MA, MB, MBB, MP2, MDET and MW1 sit in one isolated
p-well, tapped to ``pw`` beside MW1, inside a deep n-well whose n-well ring carries an
n-tap ring on vdd. MP2 and MDET run along the top of the p-well beside the halves.
MBB, 1 um wide against their 0.42 um, has a diffusion of its own under the gap between
them, and its gate rises through that gap to MDET's poly bar. The shunt MS lies on the
mirror axis below the deep n-well, because its body is the substrate. ``in`` and
``samp`` leave the T-switch downwards on met2, and ``g`` runs on met1 along the top of
the p-well to MDET and straight up between the wells, so the boosted gate stays away from
both. MW1's gate is ``t``: its contact is lifted to met4 and runs right to Cb's top plate.

The n-well on ``t`` (MT, MP3, MTF, MPU and MC) is a row 4.5 um above the deep n-well.
The substrate devices on ``g``, ``b`` and the clocks (MCUT, MP1, MBG, MK, MD1, MD2) fill
the band between the two wells. MCUT stands on the vdd riser from the n-tap ring, and
its source, ``preset``, reaches MK on met2 over MP1 and MBG. ``preset`` stays on li
under the ``trkn`` line, and MCUT's gate contact faces down to the ``trk`` line, so
neither couples into ``trkn``. MCUT and MBG are the low-threshold devices, and the lvtn
over each covers its diffusion with 0.18 um to spare.

The local inverters sit at the left, above the kick capacitors on one vss plate. ckb
lies right under its inverter, so the weakly driven ``trkbn`` stays short. ctrkn,
2.6 um, is too wide to stand beside ckb within the plate and the deep n-well's ring,
so it sits lower, right of ctrk and still straight under its inverter: ``trkn`` drops
6.7 um on met4 over the vss plate to reach it. ``trk`` and ``trkb`` rise along the left
edge to their capacitors, and vdd shields on met2 run between the clock lines.

The table of devices at the top of the script gives each device's place, gates and
nets. A device is added with one row there and its wires below.

Ramp resistor
-------------

RMT is a serpentine of 26 legs of res_high_po, 0.35 um wide and 0.21 um apart,
18.37 um tall, with both heads on top. It lies over a p-well of its own on ``b``,
inside a second deep n-well 6.3 um right of the first (dnwell.3), all under Cb. That
deep n-well's ring carries an n-tap along its top, tied on met2 to the vdd rail. The
p-well's tap runs down its left side and reaches the ``b`` tongue over MP1 and MBG on
met2. The ``g`` head is on the left, reached on met2 straight along from the ``g`` bus
under the t-well row. The ``mtd`` head is on the right, reached on met2 from MT's drain
over the t-well row and the resistor.

Magic measures the centre line between the ends of the resistor marker, less half a
square at each corner, and the script sets the height from that: the extraction holds
one sky130_fd_pr__res_high_po_0p35 with l = 469.96 um, body on ``b``. The schematic's
sky130_fd_pr__res_high_po with w = 0.35 is the same device to signoff's lvs. The two
models differ, though: at tt with 1 V across, the fixed-width one that the benches
simulate gave 487 kohm and the schematic's 428 kohm at the earlier length of 440 um
(not rerun at 470 um).

Building
--------

``make layout`` writes ``build/gds/amux_sw.gds``, extracts it with
``signoff extract`` and writes ``build/extracted/amux_sw_wells.spice``, the netlist
that every bench simulates. A layout that does not match its schematic leaves no
extraction, and signoff's lvs check names the difference. ``make layout-png``
redraws the picture above.

Well junctions
--------------

Magic's kit rules charge each well 120 aF/um2 of area and no perimeter.
``layout/amux_sw_wells.py`` takes that capacitance out of Magic's netlist and puts
in the kit's junction diodes at tt, from the wells drawn in the GDS. Each value is
the zero-bias junction graded as C0 / (1 + V / pb)^m, for the area and the sidewall
apart, at the bias below. The wells are named by text on the n-well and p-well label
layers.

============================  =============  ============  ========================
Junction                      Area aF/um2    Sidewall      Reverse bias
                                             aF/um
============================  =============  ============  ========================
p-well to deep n-well         382.4          374.3         1.35 V, between 1.8 V in
                                                           hold and 0.9 V in track
n-well on t to substrate      90.0           582.2         2.2 V, between 1.8 V in
                                                           hold and 2.6 V in track
deep n-well to substrate      77.43          816.64        1.8 V
n-well on vdd to substrate    90.0           582.2         1.8 V
============================  =============  ============  ========================

The first row holds for both isolated p-wells, ``pw`` and the resistor's on ``b``, and
the deep n-well row for both deep n-wells, each on vdd. The grading exponents are those
of the kit's models (mj 0.340, 0.451 and 0.49 for the areas, mjsw 0.234, 0.243 and
0.200 for the sidewalls). Temperature and the process corners do not change these
values.

Checks
------

``signoff run signoff/amux_sw.toml`` runs the kit's KLayout deck and Magic's rules,
netgen's match, the extraction and the sw_track bench, whose track time constant
must stay within 5 ns. The planted fault ``tests/faults/pwell_tap_vss.patch``
straps the p-well tap to vss and must fail lvs.
