.. written by benches/corners_table.py (make crossed) from the runs listed at the end;
   the paragraphs after the first come from corners/notes.rst

Crossed corners
===============

The macro is specified for VDDA from 1.71 to 1.89 V, VDDD from 1.08 to 1.32 V, -40 to 85 C
and IREF within 3 % of 31.75 uA. The locked corners tt, slow_cold and fast_hot move the
MOS corner, temperature, both supplies and the passives together. The crossed corners
below combine those ends in ways that the locked corners do not, and CI does not run them.
Every testbench ran on the extracted array, and no run draws mismatch.

Every run gave its figures and no figure misses its limit. base_skew now holds its 30 ps
at every crossing (12.8 ps at worst, at ss_hot), after the drivers were sized again from
the extracted base-line loads.

The wake testbench follows the release after a long power-down with PD pulses of 3, 5,
10, 14 and 20 ns from operation, and its figures are the worst of the six releases. An
earlier run of the wake-up at ss, wcs, 1.71 V, 85 C (the point of ``ss_hot``) with the
first bias ended 0.87 LSB off 300 ns after the release of PD, and at ``slow_cold`` the
output overshot its level by 44.5 LSB. The bias was changed (see the failure records on
wake-up and on short PD pulses), the locked wake rows run at both temperature ends of
every corner, and this table was made again with the changed bias. The corners with IREF
at an end of its 3 % range run wake at -40 C and at 85 C (rows ``wake_iref`` and
``wake_iref_overshoot``, the worse of the two ends), twelve runs in all.

hdrm sets IREF to +3 %, the end with the larger base drops, unless the corner sets IREF
itself, so it ran at -3 % at ``tt_iref_low``, ``slow_cold_iref_low`` and
``fast_hot_iref_low``. It reads every terminal pair of every lv device. A first run of
these corners with the flip-flop's slave of clocked inverters read 1.659 V at
``ss_cold_high_supply`` in power-down with the clock and codes moving, over the 1.65 V
limit, and the slave was made of transmission gates (failure record). The iref testbench
sets VDDA and the host's supply to opposite ends itself, so its figure is the same at
corners that differ only in VDDA.

func and hdrm were run at commit aa65ba7, whose only change from 27d37e7 is their 100 ps
step limit, after their runs at 27d37e7 stopped with a step too small at four and three
hot corners. The other testbenches ran at 27d37e7.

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
   * - ``iref``
     -
     - ``iref_pin``
     - ``dac_array`` extracted
   * - ``wake``
     - bias wake-up from power-down
     - ``wake``, ``wake_overshoot``, ``wake_iref`` and ``wake_iref_overshoot``
     - ``dac_array`` extracted
   * - ``hdrm``
     - unit cell headroom and power-down stress
     - ``emitter_min``, ``vce_max``, ``lv_stress``, ``lv_stress_moving``, ``lv_stress_release``, ``lv_stress_active`` and ``hbt_reverse``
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
     - iref_pin (V)
     - wake (ns)
     - wake_overshoot (LSB)
     - wake_iref (ns)
     - wake_iref_overshoot (LSB)
     - emitter_min (V)
     - vce_max (V)
     - lv_stress (V)
     - lv_stress_moving (V)
     - lv_stress_release (V)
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
     - at most 30
     - at most 1.3
     - at most 250
     - at most 1
     - at most 250
     - at most 1
     - at least 0.5
     - at most 1.4
     - at most 1.65
     - at most 1.65
     - at most 1.65
     - at most 1.65
     - at most 1
     - at most 2
     - at most 2
   * - ``ss_cold_high_supply``
     - 0.01223
     - 1.002
     - 0.0006712
     - 0.0005017
     - 0.547
     - 12.5
     - 1.171
     - 115.4
     - 0.001515
     -
     -
     - 0.7604
     - 1.11
     - 1.32
     - 1.564
     - 1.564
     - 1.32
     - 0
     -
     -
   * - ``ff_hot_low_supply``
     - 0.009293
     - 1.006
     - 0.002201
     - 0.001102
     - 0.4599
     - 5.264
     - 0.9834
     - 116.4
     - 0.1396
     -
     -
     - 0.8099
     - 0.8821
     - 1.08
     - 1.262
     - 1.262
     - 1.08
     - 0
     - 0.1056
     - 0.1105
   * - ``ss_hot``
     - 0.01055
     - 1
     - 0.001627
     - 0.0008146
     - 0.5861
     - 12.83
     - 1.132
     - 136
     - 0.002162
     -
     -
     - 0.7654
     - 0.9275
     - 1.08
     - 1.257
     - 1.254
     - 1.08
     - 0
     - 0.008854
     - 0.009254
   * - ``ss_cold_passives_bcs``
     - 0.005292
     - 1.002
     - 0.0006828
     - 0.0004491
     - 0.5386
     - 6.605
     - 1.171
     - 99.51
     - 0.00248
     -
     -
     - 0.703
     - 0.9904
     - 1.08
     - 1.308
     - 1.308
     - 1.08
     - 0
     -
     -
   * - ``ff_hot_passives_wcs``
     - 0.01281
     - 1.007
     - 0.000746
     - 0.0004141
     - 0.4809
     - 6.377
     - 0.9832
     - 138.7
     - 5.445e-05
     -
     -
     - 0.8753
     - 1.005
     - 1.32
     - 1.519
     - 1.519
     - 1.32
     - 0
     - 0.1334
     - 0.1335
   * - ``sf_cold``
     - 0.008389
     - 1.002
     - 0.0006599
     - 0.0004833
     - 0.5203
     - 5.493
     - 1.06
     - 105
     - 0.004904
     -
     -
     - 0.6465
     - 1.051
     - 1.08
     - 1.332
     - 1.332
     - 1.08
     - 0
     -
     -
   * - ``sf_hot``
     - 0.009377
     - 1.003
     - 0.0008486
     - 0.0004663
     - 0.471
     - 3.987
     - 1.023
     - 126.5
     - 0.0003916
     -
     -
     - 0.9379
     - 0.9343
     - 1.32
     - 1.549
     - 1.549
     - 1.32
     - 0
     - 0.03814
     - 0.0382
   * - ``fs_cold``
     - 0.009153
     - 1.003
     - 0.0008565
     - 0.0005033
     - 0.5347
     - 6.157
     - 1.133
     - 111.2
     - 0.003675
     -
     -
     - 0.6398
     - 1.055
     - 1.08
     - 1.297
     - 1.297
     - 1.08
     - 0
     -
     -
   * - ``fs_hot``
     - 0.009816
     - 1.005
     - 0.00085
     - 0.0004733
     - 0.477
     - 4.305
     - 1.093
     - 132.1
     - 0
     -
     -
     - 0.9328
     - 0.9414
     - 1.32
     - 1.463
     - 1.463
     - 1.32
     - 0
     - 0.04277
     - 0.04279
   * - ``tt_cold_vdda_low_vddd_high``
     - 0.009656
     - 1.002
     - 0.0008854
     - 0.0005579
     - 0.5096
     - 10.98
     - 1.096
     - 108.2
     - 0.0009338
     -
     -
     - 0.6236
     - 1.077
     - 1.32
     - 1.523
     - 1.523
     - 1.32
     - 0
     -
     -
   * - ``tt_hot_vdda_low_vddd_high``
     - 0.01082
     - 1.003
     - 0.0009862
     - 0.0005339
     - 0.4986
     - 4.434
     - 1.058
     - 127
     - 0.0005603
     -
     -
     - 0.77
     - 0.922
     - 1.32
     - 1.506
     - 1.506
     - 1.32
     - 0
     - 0.03257
     - 0.03394
   * - ``tt_cold_vdda_high_vddd_low``
     - 0.007889
     - 1.004
     - 0.0006674
     - 0.0004392
     - 0.5088
     - 6.415
     - 1.096
     - 107.9
     - 0.003419
     -
     -
     - 0.8136
     - 1.067
     - 1.08
     - 1.273
     - 1.273
     - 1.08
     - 0
     -
     -
   * - ``tt_hot_vdda_high_vddd_low``
     - 0.008293
     - 1.004
     - 0.001667
     - 0.0008752
     - 0.4891
     - 10.25
     - 1.058
     - 129.2
     - 0.003812
     -
     -
     - 0.9565
     - 0.9148
     - 1.08
     - 1.26
     - 1.26
     - 1.08
     - 0
     - 0.02574
     - 0.02578
   * - ``tt_iref_low``
     - 0.007915
     - 1.003
     - 0.0006772
     - 0.0003406
     - 0.5035
     - 4.833
     - 1.071
     -
     -
     - 129.4
     - 0.001946
     - 0.8047
     - 0.9859
     - 1.2
     - 1.426
     - 1.426
     - 1.2
     - 0
     -
     -
   * - ``tt_iref_high``
     - 0.008071
     - 1.003
     - 0.000598
     - 0.0003437
     - 0.4926
     - 4.173
     - 1.085
     -
     -
     - 126.8
     - 0.002392
     - 0.7867
     - 1.002
     - 1.2
     - 1.426
     - 1.426
     - 1.2
     - 0
     -
     -
   * - ``slow_cold_iref_low``
     - 0.01056
     - 1.001
     - 0.0006226
     - 0.0005453
     - 0.5924
     - 7.603
     - 1.164
     -
     -
     - 137.4
     - 0.003922
     - 0.6406
     - 1.056
     - 1.08
     - 1.308
     - 1.308
     - 1.08
     - 0
     -
     -
   * - ``slow_cold_iref_high``
     - 0.01068
     - 1.001
     - 0.0006932
     - 0.0005696
     - 0.5826
     - 8.533
     - 1.178
     -
     -
     - 134.7
     - 0.003541
     - 0.6263
     - 1.072
     - 1.08
     - 1.308
     - 1.308
     - 1.08
     - 0
     -
     -
   * - ``fast_hot_iref_low``
     - 0.008674
     - 1.007
     - 0.001229
     - 0.0006157
     - 0.4266
     - 3.051
     - 0.9755
     -
     -
     - 121.2
     - 0.2737
     - 0.9858
     - 0.8937
     - 1.32
     - 1.519
     - 1.519
     - 1.32
     - 0
     - 0.1338
     - 0.1339
   * - ``fast_hot_iref_high``
     - 0.00834
     - 1.007
     - 0.001025
     - 0.0005203
     - 0.418
     - 3.271
     - 0.9912
     -
     -
     - 118.6
     - 0.086
     - 0.9671
     - 0.9114
     - 1.32
     - 1.519
     - 1.519
     - 1.32
     - 0
     - 0.1337
     - 0.1338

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
     - 0.01281
     - ``ff_hot_passives_wcs``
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
     - 0.002201
     - ``ff_hot_low_supply``
     - met
   * - ``inl``
     - ``lin.inl_max_lsb``
     - at most 0.5
     - LSB
     - 0.001102
     - ``ff_hot_low_supply``
     - met
   * - ``settle``
     - ``settle.t_settle_ns``
     - at most 2
     - ns
     - 0.5924
     - ``slow_cold_iref_low``
     - met
   * - ``base_skew``
     - ``settle.skew_ps``
     - at most 30
     - ps
     - 12.83
     - ``ss_hot``
     - met
   * - ``iref_pin``
     - ``iref.v_pin_v``
     - at most 1.3
     - V
     - 1.178
     - ``slow_cold_iref_high``
     - met
   * - ``wake``
     - ``wake.t_wake_ns``
     - at most 250
     - ns
     - 138.7
     - ``ff_hot_passives_wcs``
     - met
   * - ``wake_overshoot``
     - ``wake.overshoot_lsb``
     - at most 1
     - LSB
     - 0.1396
     - ``ff_hot_low_supply``
     - met
   * - ``wake_iref``
     - ``wake.t_wake_ns``
     - at most 250
     - ns
     - 137.4
     - ``slow_cold_iref_low``
     - met
   * - ``wake_iref_overshoot``
     - ``wake.overshoot_lsb``
     - at most 1
     - LSB
     - 0.2737
     - ``fast_hot_iref_low``
     - met
   * - ``emitter_min``
     - ``hdrm.ve_min_v``
     - at least 0.5
     - V
     - 0.6236
     - ``tt_cold_vdda_low_vddd_high``
     - met
   * - ``vce_max``
     - ``hdrm.vce_max_v``
     - at most 1.4
     - V
     - 1.11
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
     - 1.564
     - ``ss_cold_high_supply``
     - met
   * - ``lv_stress_release``
     - ``hdrm.vlv_release_v``
     - at most 1.65
     - V
     - 1.564
     - ``ss_cold_high_supply``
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
     - 0.1338
     - ``fast_hot_iref_low``
     - met
   * - ``pd_total``
     - ``pdcur.i_pd_total_ua``
     - at most 2
     - uA
     - 0.1339
     - ``fast_hot_iref_low``
     - met

Every figure that was obtained meets its limit.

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
     - Mon Dec 21 12:47:44 UTC 2026
     - 27d37e7
     - 9
     - 279
     - 2
     - 0
   * - ``signoff sim corners/crossed.toml lin -j 3 --out build/crossed/lin``
     - Mon Dec 21 12:47:44 UTC 2026
     - 27d37e7
     - 19
     - 549
     - 3
     - 0
   * - ``signoff sim corners/crossed.toml settle -j 3 --out build/crossed/settle``
     - Mon Dec 21 12:47:44 UTC 2026
     - 27d37e7
     - 19
     - 1606
     - 9
     - 0
   * - ``signoff sim corners/crossed.toml func -j 3 --out build/crossed/func``
     - Mon Dec 21 13:31:54 UTC 2026
     - aa65ba7
     - 19
     - 4472
     - 27
     - 0
   * - ``signoff sim corners/crossed.toml wake -j 3 --out build/crossed/wake``
     - Mon Dec 21 12:51:08 UTC 2026
     - 27d37e7
     - 25
     - 10896
     - 65
     - 0
   * - ``signoff sim corners/crossed.toml hdrm -j 3 --out build/crossed/hdrm``
     - Mon Dec 21 13:31:54 UTC 2026
     - aa65ba7
     - 19
     - 4086
     - 25
     - 0
   * - ``signoff sim corners/crossed.toml iref -j 3 --out build/crossed/iref``
     - Mon Dec 21 13:10:45 UTC 2026
     - 6dcce55
     - 19
     - 163
     - 1
     - 0

The 129 runs took 22050 s of ngspice time and 132 minutes of wall time in all.

Each run used the testbenches and netlists as they stood in the working tree when it
started, not as committed:

* ``wake`` saw these files change while it ran: ``benches/func.sp``, ``benches/hdrm.sp`` and ``benches/iref.sp``.
