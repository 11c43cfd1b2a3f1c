.. written by benches/corners_table.py (make crossed) from the runs listed at the end;
   the paragraphs after the first come from corners/notes.rst

Crossed corners
===============

The macro is specified for VDDA from 1.71 to 1.89 V, VDDD from 1.08 to 1.32 V, -40 to 85 C
and IREF within 3 % of 31.75 uA. The locked corners tt, slow_cold and fast_hot move the
MOS corner, temperature, both supplies and the passives together. The crossed corners
below combine those ends in ways that the locked corners do not, and CI does not run them.
Every testbench ran on the extracted array, and no run draws mismatch.

Every run gave its figures and no figure misses its limit. base_skew, a design target,
is beyond its 30 ps at every crossing, as at the locked corners.

An earlier run of the wake-up at ss, wcs, 1.71 V, 85 C (the point of ``ss_hot``) with the first bias
ended 0.87 LSB off 300 ns after the release of PD, a miss of the 250 ns row at a point
that none of the locked corners reaches, and at ``slow_cold`` the output overshot its level
by 44.5 LSB. The bias was changed (see the failure record on wake-up), the locked wake row
now runs at both temperature ends of every corner, and this table was made again with the
changed bias. The corners with IREF at an end of its 3 % range run wake at -40 C and at
85 C (rows ``wake_iref`` and ``wake_iref_overshoot``, the worse of the two ends), twelve
runs in all, and every one ends within 225 ns.

hdrm sets IREF to +3 %, the end with the larger base drops, unless the corner sets IREF
itself, so it ran at -3 % at ``tt_iref_low``, ``slow_cold_iref_low`` and
``fast_hot_iref_low``.

Testbenches
-----------

Each block is checked with the shortest testbench that covers it. The netlist column says
whether a cell came from its layout, extracted with capacitance alone, or whether every
cell was simulated from its schematic.

.. list-table::
   :header-rows: 1

   * - testbench
     - covers
     - rows
     - netlist
   * - ``func``
     - latches and the whole macro at 250 MS/s
     - ``function`` and ``full_scale``
     - ``dac_array`` extracted
   * - ``lin``
     - static transfer of the core
     - ``dnl`` and ``inl``
     - ``dac_array`` extracted
   * - ``settle``
     - drivers and switch timing
     - ``settle`` and ``base_skew``
     - ``dac_array`` extracted
   * - ``wake``
     - bias wake-up from power-down
     - ``wake``, ``wake_overshoot``, ``wake_iref`` and ``wake_iref_overshoot``
     - ``dac_array`` extracted
   * - ``hdrm``
     - unit cell headroom and power-down stress
     - ``emitter_min``, ``vce_max``, ``lv_stress``, ``lv_stress_moving``, ``lv_stress_active`` and ``hbt_reverse``
     - ``dac_array`` extracted
   * - ``pdcur``
     - power-down current
     - ``pd_current`` and ``pd_total``
     - ``dac_array`` extracted

Corners
-------

The passives column gives the kit's resistor, capacitor and HBT corner, and IREF is the
reference current that the testbench's host mirror delivers.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - temperature
     - VDDA
     - VDDD
     - passives
     - IREF
   * - ``ss_cold_high_supply``
     - ss
     - -40 C
     - 1.89 V
     - 1.32 V
     - wcs
     - 31.75 uA
   * - ``ff_hot_low_supply``
     - ff
     - 85 C
     - 1.71 V
     - 1.08 V
     - bcs
     - 31.75 uA
   * - ``ss_hot``
     - ss
     - 85 C
     - 1.71 V
     - 1.08 V
     - wcs
     - 31.75 uA
   * - ``ss_cold_passives_bcs``
     - ss
     - -40 C
     - 1.71 V
     - 1.08 V
     - bcs
     - 31.75 uA
   * - ``ff_hot_passives_wcs``
     - ff
     - 85 C
     - 1.89 V
     - 1.32 V
     - wcs
     - 31.75 uA
   * - ``sf_cold``
     - sf
     - -40 C
     - 1.71 V
     - 1.08 V
     - typical
     - 31.75 uA
   * - ``sf_hot``
     - sf
     - 85 C
     - 1.89 V
     - 1.32 V
     - typical
     - 31.75 uA
   * - ``fs_cold``
     - fs
     - -40 C
     - 1.71 V
     - 1.08 V
     - typical
     - 31.75 uA
   * - ``fs_hot``
     - fs
     - 85 C
     - 1.89 V
     - 1.32 V
     - typical
     - 31.75 uA
   * - ``tt_cold_vdda_low_vddd_high``
     - tt
     - -40 C
     - 1.71 V
     - 1.32 V
     - typical
     - 31.75 uA
   * - ``tt_hot_vdda_low_vddd_high``
     - tt
     - 85 C
     - 1.71 V
     - 1.32 V
     - typical
     - 31.75 uA
   * - ``tt_cold_vdda_high_vddd_low``
     - tt
     - -40 C
     - 1.89 V
     - 1.08 V
     - typical
     - 31.75 uA
   * - ``tt_hot_vdda_high_vddd_low``
     - tt
     - 85 C
     - 1.89 V
     - 1.08 V
     - typical
     - 31.75 uA
   * - ``tt_iref_low``
     - tt
     - 27 C
     - 1.8 V
     - 1.2 V
     - typical
     - 30.80 uA (-3 %)
   * - ``tt_iref_high``
     - tt
     - 27 C
     - 1.8 V
     - 1.2 V
     - typical
     - 32.70 uA (+3 %)
   * - ``slow_cold_iref_low``
     - ss
     - -40 C
     - 1.71 V
     - 1.08 V
     - wcs
     - 30.80 uA (-3 %)
   * - ``slow_cold_iref_high``
     - ss
     - -40 C
     - 1.71 V
     - 1.08 V
     - wcs
     - 32.70 uA (+3 %)
   * - ``fast_hot_iref_low``
     - ff
     - 85 C
     - 1.89 V
     - 1.32 V
     - bcs
     - 30.80 uA (-3 %)
   * - ``fast_hot_iref_high``
     - ff
     - 85 C
     - 1.89 V
     - 1.32 V
     - bcs
     - 32.70 uA (+3 %)

Results
-------

The table gives each figure at each corner. A bold figure misses its limit (or its target,
for a design target), and a blank cell was not run at that corner.

.. list-table::
   :header-rows: 1

   * - corner
     - function (LSB)
     - full_scale
     - dnl (LSB)
     - inl (LSB)
     - settle (ns)
     - base_skew (ps)
     - wake (ns)
     - wake_overshoot (LSB)
     - wake_iref (ns)
     - wake_iref_overshoot (LSB)
     - emitter_min (V)
     - vce_max (V)
     - lv_stress (V)
     - lv_stress_moving (V)
     - lv_stress_active (V)
     - hbt_reverse (V)
     - pd_current (uA)
     - pd_total (uA)
   * - limit
     - at most 0.5
     - 0.97 to 1.03
     - at most 0.5
     - at most 0.5
     - at most 2
     - at most 30 (target)
     - at most 250
     - at most 1
     - at most 250
     - at most 1
     - at least 0.5
     - at most 1.4
     - at most 1.65
     - at most 1.65
     - at most 1.65
     - at most 1
     - at most 2
     - at most 2
   * - ``ss_cold_high_supply``
     - 0.008863
     - 1.002
     - 0.0002277
     - 0.0001468
     - 0.6896
     - **77.02**
     - 106.3
     - 0.001068
     -
     -
     - 0.8005
     - 1.089
     - 1.32
     - 1.32
     - 1.32
     - 0
     -
     -
   * - ``ff_hot_low_supply``
     - 0.007836
     - 1.006
     - 0.0006512
     - 0.000518
     - 0.6292
     - **49.55**
     - 103.7
     - 0.0001577
     -
     -
     - 0.8391
     - 0.8629
     - 1.08
     - 1.08
     - 1.131
     - 0
     - 0.09822
     - 0.1363
   * - ``ss_hot``
     - 0.008275
     - 1
     - 0.0004344
     - 0.0003802
     - 0.8423
     - **67.83**
     - 132.1
     - 0
     -
     -
     - 0.7902
     - 0.9077
     - 1.08
     - 1.08
     - 1.181
     - 0
     - 0.01
     - 0.0136
   * - ``ss_cold_passives_bcs``
     - 0.005629
     - 1.002
     - 0.0001878
     - 0.0001252
     - 0.6826
     - **45.67**
     - 89.9
     - 0.001207
     -
     -
     - 0.7217
     - 0.9816
     - 1.08
     - 1.08
     - 1.08
     - 0
     -
     -
   * - ``ff_hot_passives_wcs``
     - 0.008647
     - 1.006
     - 0.0002502
     - 0.0002821
     - 0.6853
     - **78.43**
     - 130.1
     - 0
     -
     -
     - 0.9229
     - 0.9609
     - 1.32
     - 1.32
     - 1.32
     - 0
     - 0.1257
     - 0.1258
   * - ``sf_cold``
     - 0.006122
     - 1.002
     - 0.0002072
     - 0.0001627
     - 0.6827
     - **57.03**
     - 93.38
     - 0.001521
     -
     -
     - 0.6709
     - 1.03
     - 1.08
     - 1.08
     - 1.08
     - 0
     -
     -
   * - ``sf_hot``
     - 0.008333
     - 1.004
     - 0.000299
     - 0.0003551
     - 0.6627
     - **65.83**
     - 118.4
     - 0
     -
     -
     - 0.9828
     - 0.9076
     - 1.32
     - 1.32
     - 1.32
     - 0
     - 0.03622
     - 0.03628
   * - ``fs_cold``
     - 0.006565
     - 1.003
     - 0.0002025
     - 0.0001679
     - 0.6786
     - **57.48**
     - 99.96
     - 0.001356
     -
     -
     - 0.665
     - 1.042
     - 1.08
     - 1.08
     - 1.08
     - 0
     -
     -
   * - ``fs_hot``
     - 0.007789
     - 1.005
     - 0.0002366
     - 0.0002267
     - 0.6579
     - **65.35**
     - 126
     - 0
     -
     -
     - 0.9683
     - 0.9109
     - 1.32
     - 1.32
     - 1.32
     - 0
     - 0.04364
     - 0.04366
   * - ``tt_cold_vdda_low_vddd_high``
     - 0.006965
     - 1.002
     - 0.0002221
     - 0.0001312
     - 0.6231
     - **66.94**
     - 96.95
     - 0.0008961
     -
     -
     - 0.6602
     - 1.053
     - 1.32
     - 1.32
     - 1.32
     - 0
     -
     -
   * - ``tt_hot_vdda_low_vddd_high``
     - 0.01039
     - 1.003
     - 0.0003314
     - 0.0003664
     - 0.6719
     - **68.16**
     - 119.7
     - 0
     -
     -
     - 0.8031
     - 0.8953
     - 1.32
     - 1.32
     - 1.32
     - 0
     - 0.03286
     - 0.0444
   * - ``tt_cold_vdda_high_vddd_low``
     - 0.005713
     - 1.004
     - 0.0002234
     - 0.0001547
     - 0.6688
     - **56.23**
     - 98.22
     - 0.002019
     -
     -
     - 0.8415
     - 1.048
     - 1.08
     - 1.08
     - 1.08
     - 0
     -
     -
   * - ``tt_hot_vdda_high_vddd_low``
     - 0.006385
     - 1.004
     - 0.0005027
     - 0.0003551
     - 0.7116
     - **56.29**
     - 122.5
     - 0
     -
     -
     - 0.9839
     - 0.8913
     - 1.08
     - 1.08
     - 1.234
     - 0
     - 0.02532
     - 0.02535
   * - ``tt_iref_low``
     - 0.007128
     - 1.003
     - 0.0001669
     - 0.0001359
     - 0.6648
     - **61.58**
     -
     -
     - 121.3
     - 0.00153
     - 0.8366
     - 0.9588
     - 1.2
     - 1.2
     - 1.2
     - 0
     -
     -
   * - ``tt_iref_high``
     - 0.007269
     - 1.003
     - 0.0002316
     - 0.0001634
     - 0.6564
     - **60.89**
     -
     -
     - 120.7
     - 0.001531
     - 0.8195
     - 0.9738
     - 1.2
     - 1.2
     - 1.2
     - 0
     -
     -
   * - ``slow_cold_iref_low``
     - 0.008527
     - 1.001
     - 0.0002189
     - 0.0001112
     - 0.7934
     - **67.82**
     -
     -
     - 132.5
     - 0.001517
     - 0.6636
     - 1.039
     - 1.08
     - 1.08
     - 1.08
     - 0
     -
     -
   * - ``slow_cold_iref_high``
     - 0.008642
     - 1.001
     - 0.0001848
     - 0.0001386
     - 0.7869
     - **67.49**
     -
     -
     - 131.7
     - 0.001562
     - 0.6501
     - 1.054
     - 1.08
     - 1.08
     - 1.08
     - 0
     -
     -
   * - ``fast_hot_iref_low``
     - 0.007627
     - 1.007
     - 0.0003
     - 0.0002619
     - 0.5833
     - **55.93**
     -
     -
     - 107.9
     - 0.002286
     - 1.019
     - 0.8622
     - 1.32
     - 1.32
     - 1.32
     - 0
     - 0.1264
     - 0.1265
   * - ``fast_hot_iref_high``
     - 0.006924
     - 1.007
     - 0.0002189
     - 0.0002229
     - 0.5755
     - **54.85**
     -
     -
     - 108.5
     - 0.002013
     - 1.002
     - 0.878
     - 1.32
     - 1.32
     - 1.32
     - 0
     - 0.1262
     - 0.1263

These rows are left out at some corners:

.. list-table::
   :header-rows: 1

   * - rows
     - not run at
     - reason
   * - ``wake``
     - ``tt_iref_low``, ``tt_iref_high``, ``slow_cold_iref_low``, ``slow_cold_iref_high``, ``fast_hot_iref_low`` and ``fast_hot_iref_high``
     - The corners with IREF at an end of its range are run at both temperature ends in wake_iref.
   * - ``wake_overshoot``
     - ``tt_iref_low``, ``tt_iref_high``, ``slow_cold_iref_low``, ``slow_cold_iref_high``, ``fast_hot_iref_low`` and ``fast_hot_iref_high``
     - The corners with IREF at an end of its range are run at both temperature ends in wake_iref_overshoot.
   * - ``wake_iref`` and ``wake_iref_overshoot``
     - ``ss_cold_high_supply``, ``ff_hot_low_supply``, ``ss_hot``, ``ss_cold_passives_bcs``, ``ff_hot_passives_wcs``, ``sf_cold``, ``sf_hot``, ``fs_cold``, ``fs_hot``, ``tt_cold_vdda_low_vddd_high``, ``tt_hot_vdda_low_vddd_high``, ``tt_cold_vdda_high_vddd_low`` and ``tt_hot_vdda_high_vddd_low``
     - IREF at -3 % and +3 % at the three locked corners, each at both temperature ends.
   * - ``pd_current`` and ``pd_total``
     - ``ss_cold_high_supply``, ``ss_cold_passives_bcs``, ``sf_cold``, ``fs_cold``, ``tt_cold_vdda_low_vddd_high``, ``tt_cold_vdda_high_vddd_low``, ``tt_iref_low``, ``tt_iref_high``, ``slow_cold_iref_low`` and ``slow_cold_iref_high``
     - The specification states power-down current at 85 C, where leakage is largest.

Worst cases
-----------

The worst figure of each row over the corners at which it has one:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - unit
     - worst
     - at
     - status
   * - ``function``
     - ``func.err_max_lsb``
     - at most 0.5
     - LSB
     - 0.01039
     - ``tt_hot_vdda_low_vddd_high``
     - met
   * - ``full_scale``
     - ``func.fs_ratio``
     - 0.97 to 1.03
     -
     - 1.007
     - ``fast_hot_iref_low``
     - met
   * - ``dnl``
     - ``lin.dnl_max_lsb``
     - at most 0.5
     - LSB
     - 0.0006512
     - ``ff_hot_low_supply``
     - met
   * - ``inl``
     - ``lin.inl_max_lsb``
     - at most 0.5
     - LSB
     - 0.000518
     - ``ff_hot_low_supply``
     - met
   * - ``settle``
     - ``settle.t_settle_ns``
     - at most 2
     - ns
     - 0.8423
     - ``ss_hot``
     - met
   * - ``base_skew``
     - ``settle.skew_ps``
     - at most 30
     - ps
     - 78.43
     - ``ff_hot_passives_wcs``
     - missed (target)
   * - ``wake``
     - ``wake.t_wake_ns``
     - at most 250
     - ns
     - 132.1
     - ``ss_hot``
     - met
   * - ``wake_overshoot``
     - ``wake.overshoot_lsb``
     - at most 1
     - LSB
     - 0.002019
     - ``tt_cold_vdda_high_vddd_low``
     - met
   * - ``wake_iref``
     - ``wake.t_wake_ns``
     - at most 250
     - ns
     - 132.5
     - ``slow_cold_iref_low``
     - met
   * - ``wake_iref_overshoot``
     - ``wake.overshoot_lsb``
     - at most 1
     - LSB
     - 0.002286
     - ``fast_hot_iref_low``
     - met
   * - ``emitter_min``
     - ``hdrm.ve_min_v``
     - at least 0.5
     - V
     - 0.6501
     - ``slow_cold_iref_high``
     - met
   * - ``vce_max``
     - ``hdrm.vce_max_v``
     - at most 1.4
     - V
     - 1.089
     - ``ss_cold_high_supply``
     - met
   * - ``lv_stress``
     - ``hdrm.vlv_max_v``
     - at most 1.65
     - V
     - 1.32
     - 8 corners
     - met
   * - ``lv_stress_moving``
     - ``hdrm.vlv_moving_v``
     - at most 1.65
     - V
     - 1.32
     - 8 corners
     - met
   * - ``lv_stress_active``
     - ``hdrm.vlv_active_v``
     - at most 1.65
     - V
     - 1.32
     - 8 corners
     - met
   * - ``hbt_reverse``
     - ``hdrm.vbe_rev_max_v``
     - at most 1
     - V
     - 0
     - 19 corners
     - met
   * - ``pd_current``
     - ``pdcur.i_pd_ua``
     - at most 2
     - uA
     - 0.1264
     - ``fast_hot_iref_low``
     - met
   * - ``pd_total``
     - ``pdcur.i_pd_total_ua``
     - at most 2
     - uA
     - 0.1363
     - ``ff_hot_low_supply``
     - met

Every figure that was obtained meets its limit.

A design target gates nothing, and these rows are beyond theirs:

* ``base_skew`` misses its target of at most 30 ps at 19 of 19 corners, with figures from 45.67 to 78.43 ps.

Runs
----

Each testbench is run by one signoff sim command, as the ``crossed`` target of the
Makefile does, and the table gives the command that made each set of figures. The ngspice
time is the sum of the elapsed time in each run's log, with one thread a run, and the wall
time is that of the whole command. signoff sim ends with status 1 when a run fails or a
figure misses its limit.

.. list-table::
   :header-rows: 1

   * - command
     - date
     - commit
     - runs
     - ngspice (s)
     - wall (min)
     - exit
   * - ``signoff sim corners/crossed.toml pdcur -j 3 --out build/crossed/pdcur``
     - Mon Dec 21 07:16:05 UTC 2026
     - 5a3b061
     - 9
     - 235
     - 1
     - 0
   * - ``signoff sim corners/crossed.toml lin -j 3 --out build/crossed/lin``
     - Mon Dec 21 07:16:05 UTC 2026
     - 5a3b061
     - 19
     - 486
     - 3
     - 0
   * - ``signoff sim corners/crossed.toml settle -j 3 --out build/crossed/settle``
     - Mon Dec 21 07:17:32 UTC 2026
     - 5a3b061
     - 19
     - 2144
     - 13
     - 0
   * - ``signoff sim corners/crossed.toml func -j 3 --out build/crossed/func``
     - Mon Dec 21 07:19:03 UTC 2026
     - 5a3b061
     - 19
     - 6881
     - 39
     - 0
   * - ``signoff sim corners/crossed.toml wake -j 3 --out build/crossed/wake``
     - Mon Dec 21 07:30:34 UTC 2026
     - 5a3b061
     - 25
     - 3989
     - 23
     - 0
   * - ``signoff sim corners/crossed.toml hdrm -j 3 --out build/crossed/hdrm``
     - Mon Dec 21 07:53:47 UTC 2026
     - 5a3b061
     - 19
     - 2413
     - 15
     - 0

The 110 runs took 16148 s of ngspice time and 95 minutes of wall time in all.
