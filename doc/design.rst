Design
======

.. list-table::
   :header-rows: 1

   * - block
     - file
     - contents
   * - unit cell
     - ``xschem/dac_unit.sch``
     - source M1 sg13_lv_nmos 3/3 um (9 um2), cascode M2 sg13_hv_nmos 3/0.45 um at VCAS, npn13G2 pair QP and QN with joined emitters at node E
   * - array
     - ``spice/dac_array.spice``, ``layout/dac_array.py``
     - 63 units, bit k as 2^k separate instances, and 36 dummy units with source gates and bases on VSS; drawn from the kit's PCells
   * - bias
     - ``xschem/dac_bias.sch``
     - IREF through an hv PMOS pass device into two unit sources cascoded at VCAS (VBN), one unit source into an hv PMOS mirror that feeds the VCAS stack (three hv diodes over 0.36 V of rppd), the VBD diode and the VCG stack (hv diode over RG), PD switches, and a release window that sends the pin's power-down charge to VCAS
   * - latch
     - ``xschem/dac_latch.sch``
     - static master-slave flip-flop on VDDD, 34 sg13_lv devices, Q and QB from matched inverters
   * - driver
     - ``xschem/dac_driver.sch``
     - lv input pair under hv cascodes with gates at VCG, RL to a node held by RC from VDDA, tail of mt hv cells of 5.3 uA from VBD
   * - loads
     - ``xschem/dac_load.sch``
     - two rppd of 400 ohm, w = 2 um
   * - core, top
     - ``spice/dac_core.spice``, ``spice/dac6.spice``
     - bias, six drivers, array, loads and equalising gate loads; six latches and the core

The unit current is IREF/2 (15.9 uA). The unit source is sized for matching: at W/L = 1
it runs at low gm/ID, and its 9 um2 of gate give sigma(I)/I of 0.83 to 0.90 % at tt and
1.01 to 1.09 % at slow_cold, measured on two seeds of 100 separate units in the CI runs of
db673ea and 33f062d (``mismatch`` bench, schematic units), and 0.84 % at tt and 1.02 % at
slow_cold in the array, pooled over lin's 30 mismatch samples (``make yield`` at 8b9bfae,
extracted array). The mean plus three sigma of the carry DNL over lin's 30 samples is
then 0.25, 0.30 and 0.21 LSB at tt, slow_cold and fast_hot (dnl_carry_3sigma, CI run of
33f062d). The reference sources sit under their own cascodes at VCAS, so their drains sit
at the unit's source voltage, about 0.36 V (the drop of RX, a hand estimate), and full
scale follows IREF within 0.7 % (full_scale in the CI run of 33f062d and at the crossed
corners). The drivers put the base-high level 0.10 V under VDDA and swing the bases by
0.30 V (design values). Both drops are IT x rppd, with IT mirrored from IREF, so they follow the
resistor corner and the reference. The tails are 11, 14, 19, 28, 48 and 82 cells from
bit 0 up. The lower bits get more tail than their weight, because the base line does not
scale with the bit, and the split lines up the six base crossings. The cascodes of the
drivers sit at VCG, an hv diode at the on-side cascode's current density over the drop
of 15.9 uA in the rppd RG. The on-side lv drain therefore sits near that drop at every
corner, and the off-side drain, which only leakage holds, stays under the 1.32 V design
target for thin-oxide devices (lv_stress_active: at most 1.27 V at tt and slow_cold, where
the latch supply does not set the figure, CI run of 33f062d). Power-down pulls VBN, VCAS, VBD and VCG
to VSS, opens IREF and stops every branch, so the bases rise to VDDA and no current
flows. With VCG at VSS the driver cascodes are off, so clock and data that keep running
during power-down cannot lift the lv drains. No decoupling sits on VBN, VCAS, VBD or
VCG, which keeps wake-up short.

The host's pin rests at its supply in power-down, and its 2 pF then hold up to 1.3 pC
more than in operation (2 pF over the 0.65 V between 1.89 V and the pin's operating
level, a hand estimate). That charge must not reach VBN, which it would lift above its
level before the reference diode can sink it. IREF therefore reaches VBN through an hv
PMOS pass device whose gate is PD, which keeps the pin's capacitance off VBN, and for the
first 15 to 25 ns after the release (scratch runs of the wake testbench) a window (PD delayed through rhigh and a MIM
capacitor, then inverted) connects the pin to VCAS instead. VCAS takes the charge, and
the reference diode's cascodes are on before VBN rises. VBN is then charged by the host
current alone and reaches its level from below, so the output does not overshoot. VCAS
carries three copies of the mirror current, so it settles ahead of VBN, and it sits 0.36 V
of rppd above VSS, clear of the 3/3 um source's knee at 85 C.

Array layout
------------

.. image:: dac_array.png
   :alt: dac_array layout

``layout/dac_array.py`` draws the array with the kit's PCells (npn13G2, nmosHV, nmos,
ptap1) into ``build/gds/dac_array.gds``, 165.80 x 125.80 um (20,858 um2). The 63 units sit
on a 9 by 7 grid inside a ring of 36 dummy units, each site 13.4 x 13.0 um. Bit 0 is at
the centre and every other bit is placed in point-symmetric pairs, so each bit's centroid
is the centre. Every unit is drawn the same way, with QN turned by 180 degrees against QP
and the cascode and source below the pair. Base lines run as Metal4 column tracks into
Metal5 trunks, BP above the array and BN below, and the metal of every BN line and of
OUTN is that of its BP line and of OUTP turned by 180 degrees about the centre. Output,
VBN, VCAS and VSS lines run along the rows on Metal3 and Metal1 to trunks at both edges.
Each unit has a substrate tie under its VSS rail. Each unit's nodes E and S1 are
labelled with their schematic names (xb5_0/e), so the extracted netlist keeps them for
the headroom bench. The picture is written by ``layout/plot_array.py`` (``make array-png``).

Extraction is capacitance only. Magic's netlist cannot carry the instance parameter
selft=0 that the unit schematic gives both switches, so its npn13G2 devices would run
with the kit's default self-heating, which the schematic turns off (about 0.2 K at 14 uW, a hand estimate) and
which sent the macro's operating point into NaN at some corners. ``layout/extracted.py``
adds selft=0 to the 198 switches of Magic's netlist and changes nothing else, and both
configurations simulate that netlist (``extracted`` in their ``dac_array`` cell). The extracted netlist of the CI run of 33f062d
(``signoff run signoff/dac_array.toml``) holds 1,375 fF of wiring capacitance: 7.7 fF on
BP0 up to 120 fF on BP5 (3.8 to 9.3 fF per unit), 31.7 fF between BP5 and BP4 and
between BN5 and BN4, and 188 fF on OUTP against 196 fF on OUTN.
