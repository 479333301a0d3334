Amplifier layout
================

The error amplifier with its trim DAC (warlume_ea) is drawn by one Magic Tcl script,
layout/warlume_ea.tcl, on sky130A. Transistors and guard rings are painted by procedures in the
script. The two res_high_po resistors, the park divider's res_high_po strips and the four MIM
capacitors come from the kit's Magic device generators. Every placement and every wire is
computed by the script, and no router or layout library is used.

.. image:: warlume_ea_layout.png

Floorplan
---------

Devices are placed in groups, each inside a guard ring: a substrate tie ring (vss) around
an NMOS group and an n-well tie ring around a PMOS group. Groups stand side by side in tiers,
and the tiers are stacked with a routing channel above each.

======  ====================================================================================
tier    groups
======  ====================================================================================
0       current DAC array, res_high_po resistors (px drop, DAC reference), 14x14 MIM on vx
1       steering switches, logic inverters (NMOS), DAC reference follower and loads
2       logic inverters (PMOS) and pull-ups, DAC reference pair in a separate well on os,
        park divider
3       folding sinks with the high clamp's bias sink, regulated cascodes with boosters,
        output-cascode booster, mode switches, low clamp and its diode
4       PMOS cascode mirror with its cascodes, ib2 diode, high clamp and its diode, 7x7 MIM
        booster capacitors
5       input pair, tail units with the ib1 diode, the booster bias and the low clamp's bias
======  ====================================================================================

The mirror's pins face down, into the same channel as the NMOS cascodes, so that cmp, out and
pm stay within one channel.

Matching
--------

Each half of the input pair (6 fingers of 7 um, L 0.5 um) forms a cross-coupled quad with the
other device's half: inp, ing over ing, inp, with an lvt dummy at each end of both rows.

The 16 folding-sink units are laid out as ABBA groups, mirrored about the vbn diode in the
middle of the row, with a dummy at each end. The 12 tail units sit six on each side of the ib1
diode and the vbn source. The two mirror devices are split into 8 um fingers in ABBA order
between dummies.

The park divider's twenty res_high_po units (W 0.35 um, L 100 um) are parallel strips of one
kit cell, turned to lie along the tier, with a dummy strip at each end. The dummies have both
ends and the body on vss, so LVS drops them as shorted. The top of the chain is fed from enb,
which is at vdd only while en is low.

The DAC array holds the 6 reference diode units, the 31 bit units and the 2 half-cell units in
3 columns of 13. The units of a column share one poly gate sheet (dg). Each bit's units are
placed point-symmetric about the centre unit, which is bit 0, and the half-cell pair straddles
it. A row of dummy units lies above and below each column, and a dummy column on each side.
The map is the table dac_map at the top of the script.

Wiring
------

Every device terminal that is not on its ring's net ends in a metal2 pin. The pin's stub runs
up (or down) into the channel, where each net has a metal3 track. Tracks of different nets
share a line where their extents do not overlap, and the high-impedance nets (cmp, out, pm,
fl, fr, inp, ing, gc, gbl, gbr, tl, tr) take the tracks nearest their pins. A net with
tracks in more than one channel is joined by a metal4 spine placed near its pins, clear of
other spines and of the MIM capacitors.

The park divider carries no pins and is wired by drawn shapes alone. The strips
are chained at their ends in metal1 from enb to vss, with park between the sixteenth and seventeenth
strip. Park runs in metal2 up through channel 2 to the source of the park switch in the sinks
group, and the divider's substrate ring is tied to the ring of the sinks beside it. The first strip
takes enb from its metal4 spine over the logic by a metal3 line within tier 2, below channel 2. The tracks and spines of the other nets are as before, and the coupling of inp
to fr, pm, cs and fl is unchanged by the divider (14.3 fF, 12.4 fF, 9.0 fF and 4.4 fF in the
extracted layout of ``signoff extract signoff/warlume_ea.toml warlume_ea``).

Every port, and the inner nets fl, fr, gbl, gbr, gc, tr, tl, pm, cs, vx, vr, dg, sum, hsum,
px, ga, sr, sl, bt, ing, gn, gp and park, carries a label on its track, spine or wire in the top
cell, so the extracted netlist keeps these names for probes.

Magic reads a bent resistor from GDS shorter than drawn (4.29 um, less 0.13 um a segment), and
lengths off the 10 nm grid read longer. The segment length is corrected for this, so the
extracted lengths are 128.03 um and 276.99 um against 128 um and 277 um.

Building and checking
---------------------

======================================================  ================================================
command                                                 result
======================================================  ================================================
``make layout``                                         build/layout/warlume_ea.gds
``make layout-image``                                   doc/warlume_ea_layout.png, from layout/render.py
``signoff extract signoff/warlume_ea.toml warlume_ea``  the match, and build/extracted/warlume_ea.spice
``signoff run signoff/warlume_ea.toml``                 DRC, LVS, extraction, offset bench and fault
======================================================  ================================================

The layout is compared with build/xschem/warlume_ea.spice, which must be the schematic without
estimated wire loads. The offset bench (benches/offset.sp) runs the sequencer's search on the
extracted amplifier, one operating point a code, with the bias, sink and sense resistor
schematics and the kit's nand2 detector. Its search script, benches/offset.ctl, is tested by the tests/cases/offset_* decks.

Results
-------

Figures of the ``signoff run signoff/warlume_ea.toml`` of .ci/run on a clean clone (8 mismatch samples a
corner).

=========================================  ===========================================
item                                       result
=========================================  ===========================================
DRC, KLayout deck and Magic full rules     no violation
LVS                                        183 devices and 23 ports match
cell area                                  197.6 um x 150.9 um (29,870 um²)
wiring capacitance, whole cell             1890 fF
wiring capacitance on cmp, out             35 fF, 32 fF
residual offset, tt                        0.214 mV at most (sample 3)
residual offset, ss_cold                   0.244 mV at most (sample 3), limit 0.75 mV
residual offset, ff_hot                    0.228 mV at most (sample 7)
planted fault (tests/faults)               a bit-4 unit wired to bit 3, caught by LVS
=========================================  ===========================================

The wiring load on cmp is above the 25 fF that the late-decision term of the residual budget
assumed. The offset bench finds operating points and does not see that term, which the
channel's transient calibration bench does.
