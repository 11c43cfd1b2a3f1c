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
     - 0.03672
     - 1.003
     - 0.001539
     - 0.001458
     - 0.9449
     - **123.9**
     - 97.5
     - 0.004859
     -
     -
     - 0.8041
     - 1.081
     - 1.32
     - 1.32
     - 1.32
     - 1.999e-10
     -
     -
   * - ``ff_hot_low_supply``
     - 0.01738
     - 1.006
     - 0.002186
     - 0.002025
     - 0.8294
     - **89.47**
     - 85.95
     - 0.002101
     -
     -
     - 0.84
     - 0.8622
     - 1.08
     - 1.08
     - 1.131
     - 5.138e-05
     - 0.09825
     - 0.1363
   * - ``ss_hot``
     - 0.02013
     - 1
     - 0.002319
     - 0.001987
     - 1.094
     - **114.7**
     - 117.3
     - 0
     -
     -
     - 0.7944
     - 0.9063
     - 1.08
     - 1.08
     - 1.181
     - 0.0005948
     - 0.01043
     - 0.01403
   * - ``ss_cold_passives_bcs``
     - 0.02815
     - 1.002
     - 0.001125
     - 0.001018
     - 0.8749
     - **83.56**
     - 80.24
     - 0.005508
     -
     -
     - 0.7196
     - 0.9838
     - 1.08
     - 1.08
     - 1.08
     - 1.669e-10
     -
     -
   * - ``ff_hot_passives_wcs``
     - 0.02048
     - 1.006
     - 0.00276
     - 0.002805
     - 0.9488
     - **124.6**
     - 122.8
     - 0
     -
     -
     - 0.9237
     - 0.9578
     - 1.32
     - 1.32
     - 1.32
     - 3.021e-05
     - 0.126
     - 0.1262
   * - ``sf_cold``
     - 0.02614
     - 1.002
     - 0.001239
     - 0.001177
     - 0.8919
     - **100.1**
     - 87.56
     - 0.006427
     -
     -
     - 0.6746
     - 1.028
     - 1.08
     - 1.08
     - 1.08
     - 1.75e-10
     -
     -
   * - ``sf_hot``
     - 0.02418
     - 1.004
     - 0.002182
     - 0.002112
     - 0.8939
     - **107.6**
     - 102.2
     - 0.000187
     -
     -
     - 0.9777
     - 0.8991
     - 1.32
     - 1.32
     - 1.32
     - 0.0004021
     - 0.03659
     - 0.03665
   * - ``fs_cold``
     - 0.02654
     - 1.003
     - 0.001287
     - 0.001234
     - 0.899
     - **100.6**
     - 92.75
     - 0.006746
     -
     -
     - 0.6688
     - 1.037
     - 1.08
     - 1.08
     - 1.08
     - 1.741e-10
     -
     -
   * - ``fs_hot``
     - 0.02397
     - 1.005
     - 0.002274
     - 0.002335
     - 0.8901
     - **107.6**
     - 109.8
     - 0
     -
     -
     - 0.9763
     - 0.903
     - 1.32
     - 1.32
     - 1.32
     - 8.921e-05
     - 0.04391
     - 0.04393
   * - ``tt_cold_vdda_low_vddd_high``
     - 0.02659
     - 1.002
     - 0.001413
     - 0.001334
     - 0.848
     - **110.7**
     - 90.34
     - 0.006442
     -
     -
     - 0.6596
     - 1.037
     - 1.32
     - 1.32
     - 1.32
     - 1.748e-10
     -
     -
   * - ``tt_hot_vdda_low_vddd_high``
     - 0.02394
     - 1.003
     - 0.002109
     - 0.002031
     - 0.9065
     - **110.1**
     - 103.5
     - 0.0002458
     -
     -
     - 0.8081
     - 0.8889
     - 1.32
     - 1.32
     - 1.32
     - 0.0001925
     - 0.03308
     - 0.04463
   * - ``tt_cold_vdda_high_vddd_low``
     - 0.0332
     - 1.004
     - 0.001245
     - 0.001324
     - 0.8789
     - **98.43**
     - 90.31
     - 0.007544
     -
     -
     - 0.8432
     - 1.043
     - 1.08
     - 1.08
     - 1.08
     - 1.897e-10
     -
     -
   * - ``tt_hot_vdda_high_vddd_low``
     - 0.02387
     - 1.004
     - 0.002461
     - 0.002087
     - 0.9301
     - **98.54**
     - 106.1
     - 0.0002082
     -
     -
     - 0.9855
     - 0.8931
     - 1.08
     - 1.08
     - 1.233
     - 0.0001927
     - 0.0256
     - 0.02564
   * - ``tt_iref_low``
     - 0.02734
     - 1.003
     - 0.001791
     - 0.001833
     - 0.891
     - **105.3**
     -
     -
     - 104.4
     - 0.0008318
     - 0.8406
     - 0.9545
     - 1.2
     - 1.2
     - 1.2
     - 3.569e-06
     -
     -
   * - ``tt_iref_high``
     - 0.02794
     - 1.003
     - 0.001692
     - 0.001807
     - 0.8813
     - **104.8**
     -
     -
     - 105
     - 0.001131
     - 0.8264
     - 0.9703
     - 1.2
     - 1.2
     - 1.2
     - 3.569e-06
     -
     -
   * - ``slow_cold_iref_low``
     - 0.03446
     - 1.001
     - 0.001362
     - 0.001309
     - 1.03
     - **113.8**
     -
     -
     - 116.8
     - 0.007157
     - 0.669
     - 1.035
     - 1.08
     - 1.08
     - 1.08
     - 1.832e-10
     -
     -
   * - ``slow_cold_iref_high``
     - 0.03504
     - 1.001
     - 0.001251
     - 0.001258
     - 1.021
     - **113.6**
     -
     -
     - 117.7
     - 0.006813
     - 0.6557
     - 1.049
     - 1.08
     - 1.08
     - 1.08
     - 1.832e-10
     -
     -
   * - ``fast_hot_iref_low``
     - 0.01734
     - 1.007
     - 0.002073
     - 0.001991
     - 0.7881
     - **94.41**
     -
     -
     - 88.67
     - 0.002418
     - 1.02
     - 0.855
     - 1.32
     - 1.32
     - 1.32
     - 5.142e-05
     - 0.1268
     - 0.1269
   * - ``fast_hot_iref_high``
     - 0.01761
     - 1.007
     - 0.002056
     - 0.001926
     - 0.7776
     - **94.14**
     -
     -
     - 90.45
     - 0.001397
     - 1.005
     - 0.8713
     - 1.32
     - 1.32
     - 1.32
     - 5.142e-05
     - 0.1266
     - 0.1267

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
     - 0.03672
     - ``ss_cold_high_supply``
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
     - 0.00276
     - ``ff_hot_passives_wcs``
     - met
   * - ``inl``
     - ``lin.inl_max_lsb``
     - at most 0.5
     - LSB
     - 0.002805
     - ``ff_hot_passives_wcs``
     - met
   * - ``settle``
     - ``settle.t_settle_ns``
     - at most 2
     - ns
     - 1.094
     - ``ss_hot``
     - met
   * - ``base_skew``
     - ``settle.skew_ps``
     - at most 30
     - ps
     - 124.6
     - ``ff_hot_passives_wcs``
     - missed (target)
   * - ``wake``
     - ``wake.t_wake_ns``
     - at most 250
     - ns
     - 122.8
     - ``ff_hot_passives_wcs``
     - met
   * - ``wake_overshoot``
     - ``wake.overshoot_lsb``
     - at most 1
     - LSB
     - 0.007544
     - ``tt_cold_vdda_high_vddd_low``
     - met
   * - ``wake_iref``
     - ``wake.t_wake_ns``
     - at most 250
     - ns
     - 117.7
     - ``slow_cold_iref_high``
     - met
   * - ``wake_iref_overshoot``
     - ``wake.overshoot_lsb``
     - at most 1
     - LSB
     - 0.007157
     - ``slow_cold_iref_low``
     - met
   * - ``emitter_min``
     - ``hdrm.ve_min_v``
     - at least 0.5
     - V
     - 0.6557
     - ``slow_cold_iref_high``
     - met
   * - ``vce_max``
     - ``hdrm.vce_max_v``
     - at most 1.4
     - V
     - 1.081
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
     - 0.0005948
     - ``ss_hot``
     - met
   * - ``pd_current``
     - ``pdcur.i_pd_ua``
     - at most 2
     - uA
     - 0.1268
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

* ``base_skew`` misses its target of at most 30 ps at 19 of 19 corners, with figures from 83.56 to 124.6 ps.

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
     - Mon Dec 21 00:39:54 UTC 2026
     - cb9b6ac
     - 9
     - 470
     - 3
     - 0
   * - ``signoff sim corners/crossed.toml lin -j 3 --out build/crossed/lin``
     - Mon Dec 21 00:39:54 UTC 2026
     - cb9b6ac
     - 19
     - 910
     - 5
     - 0
   * - ``signoff sim corners/crossed.toml settle -j 3 --out build/crossed/settle``
     - Mon Dec 21 00:24:29 UTC 2026
     - cb9b6ac
     - 19
     - 2418
     - 15
     - 0
   * - ``signoff sim corners/crossed.toml func -j 3 --out build/crossed/func``
     - Mon Dec 21 00:24:29 UTC 2026
     - cb9b6ac
     - 19
     - 6874
     - 41
     - 0
   * - ``signoff sim corners/crossed.toml wake -j 3 --out build/crossed/wake``
     - Mon Dec 21 00:24:29 UTC 2026
     - cb9b6ac
     - 25
     - 4330
     - 26
     - 0
   * - ``signoff sim corners/crossed.toml hdrm -j 3 --out build/crossed/hdrm``
     - Mon Dec 21 00:43:57 UTC 2026
     - cb9b6ac
     - 19
     - 4134
     - 25
     - 0

The 110 runs took 19138 s of ngspice time and 115 minutes of wall time in all.
