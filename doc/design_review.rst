Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. They worked by hand calculation and from the kit's model
cards. A second review of the plan added cases S1 to S3. The figures of cases R1 to R8 and
S1 to S3 are these hand estimates, apart from the simulated ones in the fix column, which
name their runs. The first landing of the whole macro on schematics was then read block by
block, with the major-carry step at slow_cold simulated again, which added cases L1 to L5.
Their figures come from the CI run of 83f2541, with the array as a schematic, unless the
case names another source. The drawn and modelled macro was run again at points that the
locked corners do not combine, which added cases T1 to T5, and each of these cases names
its runs. A reading of the first drawn array (commit a740081) added cases A1 to A5, and the
array was drawn again for them at commit 5a3b061. The mended wake-up and the array drawn
again (commit f1b307b) were run at points that no bench combined, PD pulses of a few
nanoseconds from operation, VDDA and the host's supply at opposite ends, every lv node
saved with the clock and codes moving, which added cases U1 to U6. A reading of the
documents against runs of the whole macro added case D1. Each finding below held for the
design as reviewed, and the design or its documents carry the fix. The last column names
the run in ``signoff run signoff/dac.toml`` that covers it, or
the make target outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - At slow_cold node E dips to about 0.48 V while the bases cross, because the
       base-high level sat 0.19 V under VDDA.
     - locked row fails
     - Base-high drop first set to 0.15 V. The first simulation, an hdrm run on the
       schematics of commit b7b3285 that is not recorded further, still found 0.44 V at tt,
       -40 C and 1.71 V, because the lines cross below mid-swing, so the drivers now use a
       0.10 V drop and a 0.30 V swing. The bench takes the transient minimum over every
       unit and toggling codes.
     - hdrm at every corner and every supply and temperature end (emitter_min, vce_max)
   * - R2
     - Power and power-down current summed a supply that also fed the host's IREF
       mirror, so 32 uA of host current was counted against 2 uA.
     - bench cannot measure its row
     - Currents are sensed by 0 V sources at the macro's own VDDA and VDDD pins. The
       host mirror and the input buffers have their own supplies. PD is driven at VDDA
       level. pdcur averages from 1 us after PD rises and prints the IREF pin current.
     - pdcur (pd_current at fast_hot, i_iref_na), power at tt
   * - R3
     - With 10 uA of tail per unit weight the driver's RL x C reached 0.5 to 0.95 ns
       and the base skew 0.2 to 0.55 ns, because the base line does not scale with the
       bit.
     - budget does not close
     - Each bit's tail and RL are sized from its own base-line load, so the lower bits
       get more tail than their weight. Resistor values scale, never resistor counts.
     - settle at every corner, with settle.skew_ps
   * - R4
     - 2.5 um2 of source gate gave a unit sigma near 2 %, so a fixed set of 30 samples
       could fail DNL at a corner.
     - budget does not close
     - Source gate of 4.5 um2 (w 3 um, l 1.5 um) at first. Separate units measured above
       the estimate, so the source is now 3/3 um, 9 um2 (failure record, unit mismatch
       above its estimate). Dummy gates are tied to VSS, so VBN carries no dummy gate
       charge.
     - lin with 30 samples at every corner (dnl, inl)
   * - R5
     - An lv cascode leaks about 10 nA/um at 85 C, which with latch buffers sized for an
       hv driver pair would reach 1.9 uA in power-down.
     - locked row fails
     - hv cascode in the unit, lv driver pair under hv cascodes, so the latch outputs
       drive tens of femtofarads.
     - pdcur at fast_hot (pd_current)
   * - R6
     - 147 runs plus faults would exceed the CI time aim on two cores.
     - budget does not close
     - sfdr samples cut to 5, the superposition fault aimed at model_agree, run times
       measured from the CI log and listed in the README.
     - sfdr at 5 samples a corner, the bias_on_output fault failing model_agree, CI log and
       README run-time table
   * - R7
     - Gating VDDD to the latches needs about 2 mm of hv PMOS and loses the code while
       the clock is held.
     - design risk
     - No gating. Latch leakage is held down by device length.
     - pdcur at fast_hot
   * - R8
     - VCAS and VBD settle after VBN through the PMOS mirror, and in power-down node E
       floats to about 1.6 V, which an lv cascode would barely take.
     - budget and check gap
     - Wake-up budget taken in series, hv cascode in the unit, power-down stress
       printed and held by project goals (1.65 V on lv devices, 1.0 V reverse VBE).
     - wake at every corner, hdrm.vlv_max_v and hdrm.vbe_rev_max_v goals
   * - S1
     - If VCAS drops every source into triode, or OUTP and OUTN are swapped, full scale
       shrinks or inverts while DNL, INL and the endpoint error stay near zero.
     - locked function undetected
     - func prints fs_ratio, the measured full-scale current over 31.5 x IREF, from a
       replica of the load cell at the same corner. It is negative for swapped outputs
       and is held between 0.97 and 1.03 by a project goal. The reference diode was
       cascoded at VCAS so that its drain sits at the unit's source voltage.
     - func at every corner (goal func.fs_ratio)
   * - S2
     - E at the crossing is judged only at nominal IREF, yet +3 % IREF and tail mismatch
       lower it by more than the 20 mV margin at slow_cold.
     - locked row at risk
     - Every hdrm run sets the host reference to IREF +3 %, and a project row repeats
       the worst point (slow_cold, 1.71 V, -40 C) with two fixed mismatch samples. The
       drivers' 0.10 V drop and 0.30 V swing (see R1) leave E near 0.6 V there (hdrm runs
       on the schematics at the time of commit b461144, not recorded further), so the
       base-high level need not follow VBE.
     - hdrm at every corner (emitter_min) and emitter_min_mismatch
   * - S3
     - A host capacitor on IREF charges to the host supply in power-down and dumps its
       charge into VBN at release, which can stretch wake-up beyond 250 ns.
     - locked row at risk
     - The pin table allows at most 2 pF on IREF and a host mirror supply of at most
       1.89 V, and the wake bench runs with both at every corner. The pin's charge from
       power-down first went to VBN at release and overshot the output (see T2). It now
       goes to VCAS during a release window.
     - wake at every corner
   * - L1
     - The dnl and inl rows drew their 30 samples at tt alone, although the
       specification holds linearity over the mismatch run at every corner.
     - locked row not judged
     - The locked rows now name the three corners. The project's own dnl_corners and
       inl_corners rows, which stood in for them, were removed.
     - dnl and inl with 30 samples at every corner
   * - L2
     - The unit source claimed sigma(I)/I of 1.5 %, an estimate that no run showed, and
       the worst DNL at slow_cold was 0.46 LSB, 0.04 LSB inside the limit.
     - locked row at risk
     - The unit's mismatch is measured at each corner from separate unit instances,
       and the source was resized from that Pelgrom figure to 3/3 um (see the failure
       record on the source size).
     - dnl_carry_3sigma (lin.dnl_carry_lsb, 3 sigma over 30 samples) at every corner
   * - L3
     - CI took 213 CPU minutes of ngspice, four times the plan's estimate, and would miss
       CI's limit on a machine four times slower per core (a hand estimate).
     - CI at risk
     - Step limits set where the transient benches had them at the print step, lin
       stepped through the 64 codes in one transient, hdrm split into a run for the code
       pattern and operating points for power-down, wake started from the power-down
       operating point, loose truncation tolerances where the figures read settled
       levels, and a shorter hdrm code pattern (failure records on the step limits and on
       CI time). A DC sweep for lin, the KLU solver and a looser func tolerance were tried
       and failed at a corner. The aim of 75 CPU minutes is not met.
     - README run-time table from the CI log
   * - L4
     - The pin table says that PD works while VDDD is absent, and nothing simulated it.
     - claim not covered
     - pdcur ends with VDDD at 0 V and PD high and prints the VDDA current, and the
       hdrm power-down point holds VDDD present and then absent.
     - pd_current_vddd_off (pdcur.i_pd_vddd_off_ua), lv_stress and hbt_reverse
   * - L5
     - The drivers draw 1.07 mA (202 tail cells of 5.3 uA, a hand estimate), more than the
       full-scale current, while settle had 64 % margin on the schematic array (0.71 ns
       at slow_cold, CI run of 83f2541).
     - none
     - No change, because power is 3.9 mW against 5 mW at tt, and the extracted array
       and the cascode gate line VCG slowed the major-carry step to 1.025 ns at
       slow_cold, 49 % margin (CI run of 33f062d).
     - power at tt
   * - T1
     - Wake-up is not within 0.5 LSB at 300 ns at ss, wcs, 1.71 V and 85 C (0.87 LSB
       off in a run of the wake deck before commit 3b34e64, not recorded further), a
       point inside the specification's range that the locked corners do not reach. The
       reference sources sat at the knee of their drain voltage at 85 C and drifted with
       VCAS.
     - locked row fails
     - VCAS sits 0.36 V of rppd above VSS and settles ahead of VBN (see the failure
       record on wake-up). The wake row runs at both temperature ends of every corner,
       and make crossed adds ss at 85 C and IREF at -3 and +3 % at both ends.
     - wake at both temperature ends of every corner
   * - T2
     - At slow_cold the output reaches 2.4 times full scale 45 ns after the release, from
       the host pin's charge landing on VBN before the reference diode's cascodes are
       biased. The output sets a PA supply. The figures come from the wake deck and its
       scratch copy before commit 3b34e64, not recorded further.
     - output out of range
     - An hv PMOS pass device on IREF, and a release window that sends the pin's charge
       to VCAS. VBN now rises from below at every corner.
     - wake_overshoot (wake.overshoot_lsb) wherever the wake row runs
   * - T3
     - With the clock and data moving in power-down, the drains of the drivers' lv input
       pairs reach 1.76 V through the gate-drain capacitance (hdrm on the circuit before
       commit 78c15be, run at the time of that commit).
     - device over its limit
     - The drivers' cascode gates sit at a new bias line, VCG, one hv diode over an rppd
       drop fed by a mirror copy, which keeps the off side's drain under 1.32 V in active
       mode (hdrm at commit 78c15be) and is held at VSS in power-down. The bias cell's
       mirror cascode MBC now has its gate on PDB, so its lv drain stays low in power-down
       as well.
     - lv_stress_moving (hdrm.vlv_moving_v) and lv_stress_active (hdrm.vlv_active_v)
   * - T4
     - A host mirror that keeps running in power-down drives its current into IREF, and
       pd_current sums only the macro's supply pins.
     - current not judged
     - The pin table states the host's conditions. The pin is open in power-down and
       rests at the host supply, and pdcur adds the current into IREF.
     - pd_total (pdcur.i_pd_total_ua) at fast_hot
   * - T5
     - A 30-seed lin run at slow_cold gave a carry DNL spread 45 % above the prediction
       from the separate units' sigma, so make yield, which drew from that sigma, was
       optimistic. The run's seeds and commit are not recorded, and the 45 % is a hand
       comparison with the mismatch bench's sigma in the make yield record of commit
       8130c02.
     - yield overstated
     - Runs with mismatch switched off by device group found no contributor beyond the
       unit source. The gap came from the draw and from the two seeds of the mismatch
       bench (see the failure record on the carry DNL spread). make yield now draws from
       the unit sigma measured in the array by lin's samples.
     - make yield (doc/yield.rst)
   * - A1
     - Each row's VSS line was Metal1 0.6 um wide and reached the edge trunks through
       one via1, one via2 and one via3 at each end: 27 to 60 ohm at each end with 143 uA
       in the row, so 2.3 to 3.8 mV on the sources at typical and up to 6.5 mV at the
       kit's high via resistance, a gain loss of 1.6 to 3.3 % at gm/ID of 6.2 (hand
       estimates). The extraction holds no resistance, so full_scale could not see it.
     - gain error unseen
     - The reference sources now sit in the matrix with the units, every rail and trunk
       is Metal1 and Metal2 joined by via arrays, and the layout script solves the rail
       network: the largest drop is 0.51 mV (0.62 mV high-end), and the units' mean sits
       0.001 mV from the references', against a 0.5 mV target.
     - make gds (the VSS estimate it prints); full_scale (func.fs_ratio) for the gain
   * - A2
     - OUTN coupled 25.0 fF to the active units' emitter risers against 18.3 fF for
       OUTP, the bottom row gave OUTN one more VCAS neighbour (29.2 against 26.3 fF), and
       the BN lines carried 0.4 to 3.0 % more capacitance than their BP lines (extraction
       of a740081).
     - P and N unequal
     - Each strip's N side is its P side mirrored about the axis, and the output trunks
       stand clear of the last column. OUTP and OUTN couple 10.376 and 10.375 fF to the
       emitter nodes and bias lines (0.01 % apart), and each BN line is within 1 % of its
       BP line (extraction of 5a3b061).
     - make extracted (layout/coupling.py); settle and func on the extracted array
   * - A3
     - The Metal4 base tracks covered 27 % of the lv gate of 33 active units, 13 % of
       19 and none of 11, so the base swing coupled into matched gates unevenly.
     - matching and feedthrough
     - The sources sit in their own matrix, and no base line crosses it: none of the 65
       matched source gates and none of the 63 cascode gates lies under a base shape.
     - make gds (the count it prints)
   * - A4
     - The 36 dummies were whole units with their HBT pairs, so each output carried 99
       collectors in place of 63, and the dummies took 30 % of the area (20,858 um2).
     - speed and area
     - The dummies are now 40 bare sources around the matrix, the strips have no dummy
       HBT, and the array takes 12,517 um2 against a 13,000 um2 target. OUTP carries
       66.3 fF of wiring against 188 fF before.
     - dac_array.area_um2 in signoff run signoff/dac_array.toml; settle
   * - A5
     - Under a 1 % bowl the placement was no better than row by row (worst INL 0.0076
       against 0.0058 LSB), while linear gradients cancelled exactly.
     - gradient error
     - The matrix placement is point-symmetric, so linear gradients still cancel exactly,
       and searched for the bowl: worst INL 0.0039 LSB against 0.042 LSB for the same
       sites filled row by row.
     - make gds (the gradient table it prints)
   * - U1
     - PD held high for 3 to 14 ns from operation overshot the output by 7.2 to 9.4 LSB at
       ss, 85 C, 8.5 LSB at ff, -40 C and up to 11.8 LSB at slow_cold. The release window's
       capacitor had not charged, so the window stayed shut while VBN was partly discharged
       and VCAS was at VSS.
     - locked row fails at a point no bench ran
     - A PMOS on the inverted PD charges the window's capacitor within a few ns of any
       pulse, and the window's path has its wells on the pin side, so it conducts with the
       pin at its operating level. The wake testbench follows the long power-down with
       pulses of 3, 5, 10, 14 and 20 ns, and both wake rows read the worst release.
     - wake and wake_overshoot at both temperature ends of every corner; make crossed
   * - U2
     - At ss, -40 C, VDDA 1.89 V and the host on 1.71 V the IREF pin sat at 1.375 V, above
       the 1.35 V compliance that the datasheet asks of the host, from the body effect of
       the pass device, whose well was on VDDA. No bench set the two supplies apart.
     - interface condition broken
     - The pass device's well is on IREF. The iref testbench reads the pin with VDDA and the
       host's supply at opposite ends, and a project row holds it to 1.30 V.
     - iref_pin (iref.v_pin_v) at both temperature ends of every corner; make crossed
   * - U3
     - 52 of the 63 cascodes lay more than 20 um from a contacted substrate tie (the
       farthest 103 um). The HBT rings carry no contact, and the kit's LU.b passed only
       because it counts uncontacted p+ as a tie.
     - latch-up risk unseen by DRC
     - Each HBT's ring carries a row of contacts under a Metal1 VSS line along every strip.
       The layout script measures the largest distance from any n+ active to a contacted
       tie on the written GDS: 3.61 um against 20 um.
     - make gds (the distance it prints); drc and lvs of signoff/dac_array.toml
   * - U4
     - The lv stress rows took VDDD as the bound inside the flip-flops. A deck that saved
       every lv node found their inner nodes at 1.505 V (85 C) and 1.60 V (-40 C) at
       fast_hot with the clock and codes moving, against the 1.32 V in the datasheet.
     - stress understated
     - hdrm reads every lv device's terminal pairs, bulk included, from a list that
       ``benches/lvnodes.py`` writes from the netlists it simulates (node pairs from
       every lv device). The kicks came from the middle nodes of the
       slave's clocked stacks, which reached 1.659 V at ss, -40 C, VDDD 1.32 V in make
       crossed. The slave is now two transmission gates with gated keepers, and what is
       left, the input inverter's Miller kick across the master's gate, is given in the
       datasheet with its figure against the 1.65 V limit.
     - lv_stress, lv_stress_moving, lv_stress_release and lv_stress_active at every supply
       and temperature end
   * - U5
     - The release window was 10.6 ns wide at fast_hot and 28.2 ns at slow_cold against
       the 15 to 25 ns in the documents. NB reached 1.317 V at every release at fast_hot,
       which no row read. PD had no default level.
     - documents wrong, check gap
     - The documents give the measured width. A long hv PMOS pulls an open PD pin to
       power-down. hdrm reads every lv node through the release of PD.
     - lv_stress_release (hdrm.vlv_release_v) at every supply and temperature end
   * - U6
     - The transistor tone's spur beyond quantisation rose to -49.6 dBc at slow_cold with a
       0.058 LSB warm-up error. Each code change kicked VBD by up to -34 mV and VCG by
       +89/-33 mV, so every driver's edge depended on how many bits switched with it.
     - dynamic floor
     - Each driver takes VBD and VCG through a resistor of its own onto a MIM capacitor of
       its own, and keep-alive sinks hold the cascodes' sources, whose creep tied each edge
       to the bit's history. The tails were sized again from the extracted base-line loads
       (base skew 3 to 7 ps), and their total from the tone, so the power is above its
       2.9 mW target (failure record).
     - make tone (kicks, spur beyond quantisation and warm-up error at every corner);
       base_skew, settle_target and power_target
   * - D1
     - A D5 low valid only from tS before to tH after CLK was not captured. PD's high-level
       capacitance was read with IREF above VDDA.
     - documents wrong
     - Claims withdrawn; tS and tH are separate bounds.
     - none applies both; make timing writes the note
