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
is beyond its 30 ps at every crossing, as at the locked corners. An earlier pass lost
operating points at ``ff_hot_low_supply`` and ``sf_hot`` in func and hdrm, because
Magic's netlist turned the extracted switches' self-heating on where the schematic has it
off. The array is now simulated with it off (see the failure record).

hdrm sets IREF to +3 %, the end with the larger base drops, unless the corner sets IREF
itself, so it ran at -3 % at ``tt_iref_low`` and ``slow_cold_iref_low``. Its runs come
from a later commit than the other testbenches, with a shorter code pattern that moved its
figures by under 0.01 % at tt.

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
     - ``wake``
     - ``dac_array`` extracted
   * - ``hdrm``
     - unit cell headroom and power-down stress
     - ``emitter_min``, ``vce_max``, ``lv_stress`` and ``hbt_reverse``
     - ``dac_array`` extracted
   * - ``pdcur``
     - power-down current
     - ``pd_current``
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
     - emitter_min (V)
     - vce_max (V)
     - lv_stress (V)
     - hbt_reverse (V)
     - pd_current (uA)
   * - limit
     - at most 0.5
     - 0.97 to 1.03
     - at most 0.5
     - at most 0.5
     - at most 2
     - at most 30 (target)
     - at most 250
     - at least 0.5
     - at most 1.4
     - at most 1.65
     - at most 1
     - at most 2
   * - ``ss_cold_high_supply``
     - 0.03208
     - 1.002
     - 0.001934
     - 0.001847
     - 0.8916
     - **115.6**
     - 140.2
     - 0.7859
     - 1.098
     - 1.348
     - 1.999e-10
     -
   * - ``ff_hot_low_supply``
     - 0.02821
     - 1.012
     - 0.003376
     - 0.00351
     - 0.7731
     - **80.49**
     - 184.4
     - 0.8221
     - 0.876
     - 1.387
     - 5.138e-05
     - 0.1267
   * - ``ss_cold_passives_bcs``
     - 0.03218
     - 1.002
     - 0.001689
     - 0.001609
     - 0.8374
     - **79.46**
     - 197.8
     - 0.7111
     - 0.9925
     - 1.209
     - 1.669e-10
     -
   * - ``ff_hot_passives_wcs``
     - 0.02453
     - 1.006
     - 0.002826
     - 0.002799
     - 0.89
     - **115.5**
     - 188.8
     - 0.9049
     - 0.98
     - 1.53
     - 3.021e-05
     - 0.1518
   * - ``sf_cold``
     - 0.035
     - 1.002
     - 0.001748
     - 0.001629
     - 0.8628
     - **96.18**
     - 159.9
     - 0.6645
     - 1.037
     - 1.223
     - 1.75e-10
     -
   * - ``sf_hot``
     - 0.02446
     - 1.008
     - 0.003124
     - 0.003182
     - 0.8349
     - **98.21**
     - 192.7
     - 0.9579
     - 0.9181
     - 1.499
     - 0.0004021
     - 0.05117
   * - ``fs_cold``
     - 0.03541
     - 1.002
     - 0.001742
     - 0.001663
     - 0.861
     - **95.65**
     - 141.7
     - 0.6567
     - 1.047
     - 1.251
     - 1.741e-10
     -
   * - ``fs_hot``
     - 0.0288
     - 1.009
     - 0.003175
     - 0.003178
     - 0.8286
     - **96.71**
     - 185.7
     - 0.9538
     - 0.9297
     - 1.52
     - 8.921e-05
     - 0.06568
   * - ``tt_cold_vdda_low_vddd_high``
     - 0.03603
     - 1.002
     - 0.001933
     - 0.00184
     - 0.7935
     - **100.2**
     - 147.2
     - 0.6386
     - 1.062
     - 1.32
     - 1.748e-10
     -
   * - ``tt_hot_vdda_low_vddd_high``
     - 0.03093
     - 1.008
     - 0.003308
     - 0.003384
     - 0.849
     - **99.38**
     - 212.6
     - 0.785
     - 0.9086
     - 1.369
     - 0.0001925
     - 0.05103
   * - ``tt_cold_vdda_high_vddd_low``
     - 0.02893
     - 1.003
     - 0.001796
     - 0.001676
     - 0.8563
     - **96.13**
     - 131.7
     - 0.8314
     - 1.049
     - 1.391
     - 1.897e-10
     -
   * - ``tt_hot_vdda_high_vddd_low``
     - 0.02952
     - 1.008
     - 0.003014
     - 0.003076
     - 0.8934
     - **94.41**
     - 188.4
     - 0.974
     - 0.9033
     - 1.509
     - 0.0001927
     - 0.04283
   * - ``tt_iref_low``
     - 0.02562
     - 1.004
     - 0.00238
     - 0.002346
     - 0.8389
     - **95.92**
     - 172.5
     - 0.8263
     - 0.9681
     - 1.383
     - 3.569e-06
     -
   * - ``tt_iref_high``
     - 0.03171
     - 1.004
     - 0.002238
     - 0.002245
     - 0.8329
     - **95.84**
     - 170.4
     - 0.8109
     - 0.9835
     - 1.383
     - 3.569e-06
     -
   * - ``slow_cold_iref_low``
     - 0.03048
     - 1.001
     - 0.001794
     - 0.001676
     - 1.005
     - **111.3**
     - 194.9
     - 0.6593
     - 1.045
     - 1.209
     - 1.832e-10
     -
   * - ``fast_hot_iref_high``
     - 0.02264
     - 1.013
     - 0.003392
     - 0.003351
     - 0.7209
     - **83.03**
     - 174.2
     - 0.98
     - 0.9012
     - 1.53
     - 5.142e-05
     - 0.1517

These rows are left out at some corners:

.. list-table::
   :header-rows: 1

   * - rows
     - not run at
     - reason
   * - ``pd_current``
     - ``ss_cold_high_supply``, ``ss_cold_passives_bcs``, ``sf_cold``, ``fs_cold``, ``tt_cold_vdda_low_vddd_high``, ``tt_cold_vdda_high_vddd_low``, ``tt_iref_low``, ``tt_iref_high`` and ``slow_cold_iref_low``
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
     - 0.03603
     - ``tt_cold_vdda_low_vddd_high``
     - met
   * - ``full_scale``
     - ``func.fs_ratio``
     - 0.97 to 1.03
     -
     - 1.013
     - ``fast_hot_iref_high``
     - met
   * - ``dnl``
     - ``lin.dnl_max_lsb``
     - at most 0.5
     - LSB
     - 0.003392
     - ``fast_hot_iref_high``
     - met
   * - ``inl``
     - ``lin.inl_max_lsb``
     - at most 0.5
     - LSB
     - 0.00351
     - ``ff_hot_low_supply``
     - met
   * - ``settle``
     - ``settle.t_settle_ns``
     - at most 2
     - ns
     - 1.005
     - ``slow_cold_iref_low``
     - met
   * - ``base_skew``
     - ``settle.skew_ps``
     - at most 30
     - ps
     - 115.6
     - ``ss_cold_high_supply``
     - missed (target)
   * - ``wake``
     - ``wake.t_wake_ns``
     - at most 250
     - ns
     - 212.6
     - ``tt_hot_vdda_low_vddd_high``
     - met
   * - ``emitter_min``
     - ``hdrm.ve_min_v``
     - at least 0.5
     - V
     - 0.6386
     - ``tt_cold_vdda_low_vddd_high``
     - met
   * - ``vce_max``
     - ``hdrm.vce_max_v``
     - at most 1.4
     - V
     - 1.098
     - ``ss_cold_high_supply``
     - met
   * - ``lv_stress``
     - ``hdrm.vlv_max_v``
     - at most 1.65
     - V
     - 1.53
     - ``ff_hot_passives_wcs`` and ``fast_hot_iref_high``
     - met
   * - ``hbt_reverse``
     - ``hdrm.vbe_rev_max_v``
     - at most 1
     - V
     - 0.0004021
     - ``sf_hot``
     - met
   * - ``pd_current``
     - ``pdcur.i_pd_ua``
     - at most 2
     - uA
     - 0.1518
     - ``ff_hot_passives_wcs``
     - met

Every figure that was obtained meets its limit.

A design target gates nothing, and these rows are beyond theirs:

* ``base_skew`` misses its target of at most 30 ps at 16 of 16 corners, with figures from 79.46 to 115.6 ps.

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
     - Sun Dec 20 15:34:47 UTC 2026
     - 76044e7
     - 7
     - 354
     - 3
     - 0
   * - ``signoff sim corners/crossed.toml lin -j 3 --out build/crossed/lin``
     - Sun Dec 20 15:34:47 UTC 2026
     - 76044e7
     - 16
     - 806
     - 5
     - 0
   * - ``signoff sim corners/crossed.toml settle -j 3 --out build/crossed/settle``
     - Sun Dec 20 15:34:47 UTC 2026
     - 76044e7
     - 16
     - 2291
     - 14
     - 0
   * - ``signoff sim corners/crossed.toml func -j 3 --out build/crossed/func``
     - Sun Dec 20 15:37:18 UTC 2026
     - 76044e7
     - 16
     - 7240
     - 44
     - 0
   * - ``signoff sim corners/crossed.toml wake -j 3 --out build/crossed/wake``
     - Sun Dec 20 15:39:52 UTC 2026
     - 76044e7
     - 16
     - 3541
     - 22
     - 0
   * - ``signoff sim corners/crossed.toml hdrm -j 3 --out build/crossed/hdrm``
     - Sun Dec 20 18:58:59 UTC 2026
     - 775b426
     - 16
     - 1495
     - 9
     - 0

The 87 runs took 15728 s of ngspice time and 97 minutes of wall time in all.

Each run used the testbenches and netlists as they stood in the working tree when it
started, not as committed:

* ``hdrm`` saw these files change while it ran: ``benches/corners_table.py``.
