Design
======

.. list-table::
   :header-rows: 1

   * - block
     - file
     - contents
   * - unit cell
     - ``xschem/dac_unit.sch``
     - source M1 sg13_lv_nmos 3/3 um (9 um2), cascode M2 sg13_hv_nmos 3/0.45 um at VCAS, npn13G2 pair QP and QN with joined emitters at node E; the source's drain is the pin S, which the units of one bit share
   * - array
     - ``spice/dac_array.spice``, ``layout/dac_array.py``
     - 63 units, bit k as 2^k instances on one drain line Sk, the bias block's two reference sources (drain SR) and 40 dummy sources with every terminal on VSS; drawn from the kit's PCells
   * - bias
     - ``xschem/dac_bias.sch``
     - IREF through an hv PMOS pass device into two unit sources cascoded at VCAS (VBN; the two sources are drawn in the array's matrix and meet the cell at SR), one unit source into an hv PMOS mirror that feeds the VCAS stack (three hv diodes over 0.36 V of rppd), the VBD diode and the VCG stack (hv diode over RG), PD switches, a release window, armed by every PD pulse, that sends the pin's power-down charge to VCAS, and a weak pull of PD to power-down
   * - latch
     - ``xschem/dac_latch.sch``
     - static master-slave flip-flop on VDDD, 30 sg13_lv devices: a transmission-gate master, a transmission-gate slave written from both master outputs at once, clocked keepers, Q and QB from matched inverters
   * - driver
     - ``xschem/dac_driver.sch``
     - lv input pair under hv cascodes, RL to a node held by RC from VDDA, tail of mt hv cells of 5.3 uA, keep-alive sinks on the cascodes' sources, VBD and VCG filtered onto MIM capacitors of the driver's own
   * - loads
     - ``xschem/dac_load.sch``
     - two rppd of 400 ohm, w = 2 um
   * - core, top
     - ``spice/dac_core.spice``, ``spice/dac6.spice``
     - bias, six drivers, array, loads and equalising gate loads; six latches and the core

The unit current is IREF/2 (15.9 uA). The unit source is sized for matching: at W/L = 1
it runs at low gm/ID, and its 9 um2 of gate give sigma(I)/I of 0.82 to 0.90 % at tt and
1.00 to 1.09 % at slow_cold, measured on two seeds of 100 separate units in the CI run of
5a3b061 (``mismatch`` bench, schematic units), and 0.85 % at tt and 1.02 % at slow_cold in
the array, pooled over lin's 30 mismatch samples (``make yield`` at 5a3b061, extracted
array). The mean plus three sigma of the carry DNL over lin's 30 samples is then 0.18,
0.22 and 0.16 LSB at tt, slow_cold and fast_hot (dnl_carry_3sigma, CI run of 5a3b061),
against 0.25, 0.30 and 0.21 LSB with the array drawn before. The carry DNL's mean at
slow_cold fell from +0.039 to +0.001 LSB and its sigma from 0.086 to 0.074 LSB. The
simulation holds no gradient, and the mismatch draws changed with the device list, so
this is not a measure of the placement. The reference sources sit under their own cascodes at VCAS, so their drains sit
at the unit's source voltage, about 0.36 V (the drop of RX, a hand estimate), and full
scale follows IREF within 0.7 % (full_scale in the CI run of 5a3b061 and at the crossed
corners). The drivers put the base-high level 0.10 V under VDDA and swing the bases by
0.30 V (design values). Both drops are IT x rppd, with IT mirrored from IREF, so they follow the
resistor corner and the reference.

Each bit's tail and RL are sized from that bit's own base-line load, taken from the rise
times of the base lines in settle runs at tt with the extracted array, so that RL x C is
the same for all six bits and their base crossings line up. The base line does not scale
with the bit, so the lower bits get more tail than their weight: 3, 4, 8, 15, 29 and 60
tail cells of about 1 um (5.3 uA each) from bit 0 up. The tail is built from cells of the
VBD diode's own width, because a single wide device carried a third less current per um
than the diode's 1 um cells in a scratch run. The total tail sets the rate at which the
bases cross (I/C), and the transistor tone follows it (see below), so it is larger than
the 2.9 mW power target allows. The cascodes of the drivers sit at VCG, an hv diode at the
on-side cascode's current density over the drop of 15.9 uA in the rppd RG, which turns
them off in power-down, so clock and data that keep running then cannot lift the lv
drains.

Each cascode's source carries a keep-alive sink of about 1/16 of the tail, an hv device
at VBD. Without it the off side's cascode cut off, and its source crept up on leakage for
tens of nanoseconds (0.65 to 1.12 V on bit 5 at tt), so every edge depended on how long the
bit had been off, and the creeping sources pulled charge from VCG. With the sinks both
sources settle within a nanosecond of the edge, at about 0.5 and 0.7 V at tt, and the off
side's lv drain no longer rises towards VCG.

Every edge of a driver kicks its tail's gate and its cascodes' gates. On shared lines
those kicks reached every other driver, so each bit's edge depended on how many bits
switched with it (up to -34 mV on VBD and +89/-33 mV on VCG in the tone of commit
5a3b061). Each driver therefore takes VBD and VCG through a resistor of its own (rhigh)
onto a MIM capacitor of its own, 5.5 fF a um of tail, with a time constant near 1.5 ns
with the gates. A driver's own kick stays on its own lines and is part of its own step,
which the error model holds, and the others reach it filtered. The kicks left on the
shared lines are 8.6 to 10.7 mV, and the transistor tone adds -58.5 to -61.8 dBc to the
quantisation (``make tone`` at 27d37e7). The filters add no decoupling on the shared
lines, whose generators charge them at the release of PD, so the wake-up keeps its time.
Power-down pulls VBN, VCAS, VBD and VCG to VSS, opens IREF and stops every branch, so the
bases rise to VDDA and no current flows. No decoupling sits on VBN or VCAS, which keeps
wake-up short.

The host's pin rests at its supply in power-down, and its 2 pF then hold up to 1.3 pC
more than in operation (2 pF over the 0.65 V between 1.89 V and the pin's operating
level, a hand estimate). That charge must not reach VBN, which it would lift above its
level before the reference diode can sink it. IREF therefore reaches VBN through an hv
PMOS pass device whose gate is PD, which keeps the pin's capacitance off VBN, and for a
window after the release a path of two hv PMOS devices connects the pin to VCAS instead.
VCAS takes the charge, and the reference diode's cascodes are on before VBN rises. VBN is
then charged by the host current alone and reaches its level from below, so the output
does not overshoot. VCAS carries three copies of the mirror current, so it settles ahead
of VBN, and it sits 0.36 V of rppd above VSS, clear of the 3/3 um source's knee at 85 C.

The window is PD delayed through rhigh and a MIM capacitor and then inverted. A PMOS on
the inverted PD charges the capacitor within a few nanoseconds of any PD pulse, so the
window opens after a pulse of 3 ns as after a long power-down. Before it did, a pulse of
3 to 14 ns left VBN partly discharged and VCAS at VSS with the window shut, and the output
overshot by up to 11.8 LSB. After such a short pulse the pin holds no extra charge and sits
at its operating level, so the window's path and the pass device have their wells on the
pin side (IREF and the node between the two window devices). With the wells on VDDA the
body effect kept the path nearly off at that level, and VCAS came back only after VBN.
The same body effect lifted the pin itself to 1.375 V at ss, -40 C, VDDA 1.89 V and the
host on 1.71 V, above the 1.35 V compliance asked of the host, and the pass device's well
on IREF brings it down. The window spans the time for the capacitor to fall to half of
VDDA, 11.8 ns at ff, -40 C and 17.7 ns at ss, 85 C in scratch copies of the wake testbench,
and 10.6 to 28.2 ns over the locked corners before the capacitor was precharged.

A long hv PMOS from VDDA holds PD high when the pin is left open, so the macro rests in
power-down. It draws 0.45 uA while PD is driven low (scratch operating point at tt, -40 C, 1.89 V).

The flip-flop's master and slave are transmission gates, and each holds its state through
a keeper, an inverter behind a transmission gate that is off while the stage is written.
The slave is written from both master outputs at once, so S and SB, and with them Q and
QB, move together. A slave of clocked inverters left the node inside each stack floating
between an off data device and an off clock device, and the data device's edge carried it
past VDDD or under VSS until the drain junction clamped it: 1.576 V across a thin-oxide
device at fast_hot, -40 C and 1.659 V at ss, -40 C with VDDD at 1.32 V (failure record).
The largest voltage left is D's Miller kick on the input inverter's output, which hdrm
reads across the master's input gate: 1.534 V at fast_hot, -40 C and 1.519 V at 85 C with
the clock and codes moving (CI run of 71efed5), and 1.564 V at ss, -40 C, VDDD 1.32 V
(``make crossed``). With the clock held or at static codes every node of the flip-flop
sits at a rail, so 1.32 V holds there, and the rows hold the moving figures to the
1.65 V limit.

Array layout
------------

.. image:: dac_array.png
   :alt: dac_array layout

``layout/dac_array.py`` draws the array with the kit's PCells (npn13G2, nmosHV, nmos,
ptap1) into ``build/gds/dac_array.gds``, 165.65 x 75.56 um (12,517 um2). The array is split
by job. The 63 unit sources and the bias block's two reference sources form one matrix of
13 by 5 sites at a 4.2 x 5.0 um pitch, inside a ring of 40 dummy sources. The cascodes and
switch pairs sit in four strips of 16 columns to its right, with no dummies.

The matrix placement is point-symmetric about the centre site, which holds bit 0, so the
centroid of every bit and of the reference pair is the centre and any linear gradient
cancels exactly. Among such placements ``layout/matrix.py`` searches exhaustively, with
bounds, for the one whose bits carry the mean x^2, y^2 and xy of the 63 units as closely
as their pair counts allow, so that a bowl cancels as far as it can. Its gradient table, printed by
``make gds`` (at commit 5a3b061), compares the placement with the same sites filled row by
row:

=====================  =============  =============  ==============  ==============
gradient               DNL, placed    INL, placed    DNL, by rows    INL, by rows
=====================  =============  =============  ==============  ==============
1 % linear at 0 deg    0 (exact)      0 (exact)      0.025 LSB       0.022 LSB
1 % linear at 45 deg   0 (exact)      0 (exact)      0.254 LSB       0.127 LSB
1 % linear at 90 deg   0 (exact)      0 (exact)      0.330 LSB       0.165 LSB
1 % bowl               0.0045 LSB     0.0039 LSB     0.075 LSB       0.042 LSB
=====================  =============  =============  ==============  ==============

Under the bowl the placement is 17 times better in DNL and 10 times in INL, and most of
what remains comes from bit 0, which must sit at the centre. The references sit four rows
from the centre, where x^2 + y^2 is close to the units' mean, so the bowl moves the gain
by -0.03 % against -0.59 % for the row-by-row sites. Each site is one 3/3 um source with
its gate contact above it, a VSS rail with a substrate tie below it and seven Metal3 drain
tracks (S5 to S0, SR) over every active row, so every source sees the same metal. The
drain tracks end on a bus of seven Metal4 lines beside the matrix.

Each strip holds the switches QP in a row above its axis and QN mirrored below it, with
the cascodes on the axis. A unit is one column, 6.7 um wide, where the HBT cells abut.
Its emitter node E is one Metal2 stub from QP's emitter through the cascode's drain to
QN's, the cascode has gate contacts at both ends to VCAS lines above and below the axis,
and its source steps up to its bit's drain line on the axis, which leaves the strip over
Metal5 for the bus. Bits 5 (two strips), 4 and 3 to 0 (one strip, one column empty) each
occupy adjacent columns. A bit's base line is a Metal1 line over its base contacts, from
which one via stack leads to a Metal3 track to the right edge, and bit 5's two strips are
joined there on Metal4. Collector lines run on Metal1 over the collector contacts to
OUTP and OUTN trunks on Metal4, which stand 6.8 um clear of the last column. Apart from
the drain lines on its axis, the P side of every strip is the N side mirrored about that
axis. Every change of layer on VSS, the outputs and VCAS is a via array.

The npn13G2 cell draws its p+ ring without contacts, and the kit's latch-up rule LU.b
counts such a ring as a substrate tie although no metal reaches it. In the strips, the
side of each HBT's ring that faces the axis therefore carries a row of 17 contacts under a
Metal1 VSS line, one above and one below every axis, which runs the length of the strip
and is fed from the matrix's right VSS trunk. The ptap at the left end of each strip's
axis remains. Each column carries the same ties, and the N side mirrors the P side as
before. The contact row sits in the outer half of the ring's side, which keeps the VSS
line 0.44 um from the VCAS line beside it. ``make gds`` reads the GDS back and prints the
largest edge-to-edge distance from any n+ active (Activ outside pSD and NWell) to a
contacted tie (p+ active with a contact on the Metal1 of the net traced from the VSS
labels), against the 20 um of LU.b. It is 3.61 um, from each collector contact to the
contacted side of its own ring, and every cascode lies within 0.92 um of a tie. The
measurement is ``layout/ties.py``, which the unit tests check on layouts with known
answers.

``make gds`` (at 5a3b061) also prints the base lines over gates, none over the 65 matched
source gates or the 63 cascode gates, and a hand estimate of the VSS drop from the kit's sheet
and via resistances (Metal1 0.110, Metal2 0.088 ohm per square and 9 ohm a via typical,
0.135, 0.103 and 20 ohm high-end). The rails and trunks are Metal1 and Metal2 joined by
via arrays, every source draws 15.9 uA from its row's rail, and the VSS pins are the
trunks' lower ends. The largest drop is 0.51 mV (0.62 mV high-end), and the units' mean
drop is 0.001 mV above the references', against a 0.5 mV target, which is -0.001 % of gain
and 0.0003 LSB of INL at gm/ID of 6.2. Each unit's node E is labelled with its schematic
name (xb5_0/e), so the extracted netlist keeps it for the headroom bench. The picture is
written by ``layout/plot_array.py`` (``make array-png``).

Extraction is capacitance only. Magic's netlist cannot carry the instance parameter
selft=0 that the unit schematic gives both switches, so its npn13G2 devices would run
with the kit's default self-heating, which the schematic turns off (about 0.2 K at 14 uW, a hand estimate) and
which sent the macro's operating point into NaN at some corners. ``layout/extracted.py``
adds selft=0 to the 126 switches of Magic's netlist and changes nothing else, and both
configurations simulate that netlist (``extracted`` in their ``dac_array`` cell). The
extracted netlist of the CI run of 5a3b061 (``signoff run signoff/dac_array.toml``) holds
1,429 fF of wiring capacitance. The base lines carry 4.7 fF (bit 0) to 30.7 fF (bit 5),
against 7.7 to 120 fF in the array drawn before, and each BN line is within 1 % of its BP
line. OUTP carries 66.3 fF and OUTN 67.9 fF, against 188 and 196 fF before. Most of the
rest sits on the drain lines of the matrix, whose parallel tracks couple 99 to 126 fF from
one bit's line to the next, and on VBN (179 fF). ``layout/coupling.py``, run by ``make
extracted``, sums the capacitance from each output to the emitter nodes and bias lines:
10.376 fF from OUTP and 10.375 fF from OUTN in that run, 0.01 % apart against a 1 %
target. The strips' VSS lines add 56 fF of wiring capacitance, 35 fF of it on VCAS, and
shield most of the outputs' coupling to VCAS. With them the sums are 10.238 and 10.237 fF,
still 0.01 % apart.
