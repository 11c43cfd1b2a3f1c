Crossed corners
===============

The macro is specified for VDDA from 1.71 to 1.89 V, VDDD from 1.08 to 1.32 V, -40 to 85 C
and IREF within 3 % of 31.75 uA. The locked corners tt, slow_cold and fast_hot move the
MOS corner, temperature, both supplies and the passives together. The crossed corners
below combine those ends in ways that the locked corners do not, and CI does not run them.
Some testbenches ran on the extracted array and some on its schematic, as the table of
testbenches shows, and no run draws mismatch.

No figure that was obtained misses its limit. The failures at the crossings are
operating points that ngspice could not find. With the extracted array, the operating
point of the whole macro failed through gmin and source stepping in hdrm at ff, 85 C,
1.71 V (``ff_hot_low_supply``) and at sf, 85 C, 1.89 V (``sf_hot``), and in func at
``ff_hot_low_supply``. The same failure at tt, 85 C, 1.89 V in CI led to a 1 nS shunt from
every node to VSS in hdrm (commit cc1ac8a), which converged there. hdrm was not run again
at the two crossings with it, and func has no shunt, so these three runs stay without a
figure. func also failed at ``tt_hot_vdda_low_vddd_high``, ``tt_iref_low`` and
``tt_iref_high`` with ngspice's default tolerance, which the func deck no longer uses. The
same three corners run again with the committed deck on the extracted array
(``signoff sim corners/crossed.toml func --corner ...``, output in
``build/crossed/retry_func``) read 0.0310, 0.0257 and 0.0260 LSB of code error and
full-scale ratios of 1.0076, 1.0036 and 1.0032. settle, func and pdcur ran on the
schematic array after its wire estimates had been removed and before the array was
extracted, so their timing figures lack the array's wiring. hdrm is not run at the two
IREF -3 % corners, because the deck sets IREF to +3 % itself. The base skew is above its
30 ps design target at every crossing.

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
     - schematic
   * - ``lin``
     - static transfer of the core
     - ``dnl`` and ``inl``
     - ``dac_array`` extracted
   * - ``settle``
     - drivers and switch timing
     - ``settle`` and ``base_skew``
     - schematic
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
     - schematic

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

An italic figure is read from the run's own output (post.log, or run.log where the
testbench has no post-processing script). signoff sim gives a row no figure at any corner
once one of its runs has failed, so the runs of that row that did finish are read this
way.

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
     - *0.01383*
     - *1.002*
     - 0.001862
     - 0.001797
     - 0.6303
     - **58.71**
     - 140.1
     - *0.7869*
     - *1.101*
     - *1.333*
     - *0*
     -
   * - ``ff_hot_low_supply``
     - failed
     - failed
     - 0.003374
     - 0.003434
     - 0.5579
     - **34.8**
     - 184.7
     - failed
     - failed
     - failed
     - failed
     - 0.1253
   * - ``ss_cold_passives_bcs``
     - *0.008772*
     - *1.002*
     - 0.001602
     - 0.001522
     - 0.6339
     - **34.25**
     - 197.6
     - *0.7083*
     - *0.9953*
     - *1.08*
     - *0*
     -
   * - ``ff_hot_passives_wcs``
     - *0.01989*
     - *1.006*
     - 0.002898
     - 0.002871
     - 0.6219
     - **58.81**
     - 189.1
     - *0.9012*
     - *0.9823*
     - *1.483*
     - *0*
     - 0.1516
   * - ``sf_cold``
     - *0.009978*
     - *1.002*
     - 0.001669
     - 0.00155
     - 0.6336
     - **44.97**
     - 159.7
     - *0.6639*
     - *1.041*
     - *1.107*
     - *0*
     -
   * - ``sf_hot``
     - *0.02349*
     - *1.008*
     - 0.003046
     - 0.003104
     - 0.5913
     - **46.29**
     - 192.9
     - failed
     - failed
     - failed
     - failed
     - 0.05329
   * - ``fs_cold``
     - *0.01016*
     - *1.002*
     - 0.001663
     - 0.001584
     - 0.6273
     - **44.55**
     - 141.4
     - *0.6552*
     - *1.05*
     - *1.17*
     - *0*
     -
   * - ``fs_hot``
     - *0.01937*
     - *1.009*
     - 0.002981
     - 0.003022
     - 0.5844
     - **45.18**
     - 185.9
     - *0.9499*
     - *0.9314*
     - *1.446*
     - *0*
     - 0.06573
   * - ``tt_cold_vdda_low_vddd_high``
     - *0.01112*
     - *1.002*
     - 0.001854
     - 0.001761
     - 0.5535
     - **48.62**
     - 146.9
     - *0.6378*
     - *1.067*
     - *1.32*
     - *0*
     -
   * - ``tt_hot_vdda_low_vddd_high``
     - failed
     - failed
     - 0.003149
     - 0.003166
     - 0.6017
     - **48.02**
     - 212.9
     - *0.784*
     - *0.9178*
     - *1.32*
     - *0*
     - 0.05086
   * - ``tt_cold_vdda_high_vddd_low``
     - *0.01067*
     - *1.003*
     - 0.001679
     - 0.001597
     - 0.6246
     - **44.44**
     - 131.5
     - *0.8314*
     - *1.055*
     - *1.327*
     - *0*
     -
   * - ``tt_hot_vdda_high_vddd_low``
     - *0.01854*
     - *1.008*
     - 0.002858
     - 0.00292
     - 0.6563
     - **43.13**
     - 188.6
     - *0.9742*
     - *0.9073*
     - *1.405*
     - *0*
     - 0.04282
   * - ``tt_iref_low``
     - failed
     - failed
     - 0.002299
     - 0.002265
     - 0.6004
     - **45.23**
     - 172.4
     -
     -
     -
     -
     -
   * - ``tt_iref_high``
     - failed
     - failed
     - 0.002162
     - 0.002169
     - 0.5949
     - **45.09**
     - 170.3
     - *0.8068*
     - *0.9849*
     - *1.306*
     - *0*
     -
   * - ``slow_cold_iref_low``
     - *0.01298*
     - *1.001*
     - 0.001719
     - 0.001608
     - 0.7486
     - **54.46**
     - 194.8
     -
     -
     -
     -
     -
   * - ``fast_hot_iref_high``
     - *0.02125*
     - *1.013*
     - 0.003225
     - 0.003278
     - 0.5003
     - **36.2**
     - 174.5
     - *0.9785*
     - *0.9024*
     - *1.483*
     - *0*
     - 0.1515

These rows are left out at some corners:

.. list-table::
   :header-rows: 1

   * - rows
     - not run at
     - reason
   * - ``emitter_min``, ``vce_max``, ``lv_stress`` and ``hbt_reverse``
     - ``tt_iref_low`` and ``slow_cold_iref_low``
     - The headroom testbench sets IREF to +3 % in every run, so it cannot reach IREF at -3 % without a change to the deck.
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
     - 0.02349
     - ``sf_hot``
     - met at 12 of 16 corners
   * - ``full_scale``
     - ``func.fs_ratio``
     - 0.97 to 1.03
     -
     - 1.013
     - ``fast_hot_iref_high``
     - met at 12 of 16 corners
   * - ``dnl``
     - ``lin.dnl_max_lsb``
     - at most 0.5
     - LSB
     - 0.003374
     - ``ff_hot_low_supply``
     - met
   * - ``inl``
     - ``lin.inl_max_lsb``
     - at most 0.5
     - LSB
     - 0.003434
     - ``ff_hot_low_supply``
     - met
   * - ``settle``
     - ``settle.t_settle_ns``
     - at most 2
     - ns
     - 0.7486
     - ``slow_cold_iref_low``
     - met
   * - ``base_skew``
     - ``settle.skew_ps``
     - at most 30
     - ps
     - 58.81
     - ``ff_hot_passives_wcs``
     - missed (target)
   * - ``wake``
     - ``wake.t_wake_ns``
     - at most 250
     - ns
     - 212.9
     - ``tt_hot_vdda_low_vddd_high``
     - met
   * - ``emitter_min``
     - ``hdrm.ve_min_v``
     - at least 0.5
     - V
     - 0.6378
     - ``tt_cold_vdda_low_vddd_high``
     - met at 12 of 14 corners
   * - ``vce_max``
     - ``hdrm.vce_max_v``
     - at most 1.4
     - V
     - 1.101
     - ``ss_cold_high_supply``
     - met at 12 of 14 corners
   * - ``lv_stress``
     - ``hdrm.vlv_max_v``
     - at most 1.65
     - V
     - 1.483
     - ``fast_hot_iref_high``
     - met at 12 of 14 corners
   * - ``hbt_reverse``
     - ``hdrm.vbe_rev_max_v``
     - at most 1
     - V
     - 0
     - 12 corners
     - met at 12 of 14 corners
   * - ``pd_current``
     - ``pdcur.i_pd_ua``
     - at most 2
     - uA
     - 0.1516
     - ``ff_hot_passives_wcs``
     - met

Every figure that was obtained meets its limit.

A design target gates nothing, and these rows are beyond theirs:

* ``base_skew`` misses its target of at most 30 ps at 16 of 16 corners, with figures from 34.25 to 58.81 ps.

These runs failed and gave no figure, so their rows are not judged at that corner:

.. list-table::
   :header-rows: 1

   * - testbench
     - corner
     - rows
     - ngspice error
   * - ``func``
     - ``ff_hot_low_supply``
     - ``function`` and ``full_scale``
     - ``doAnalyses: TRAN:  Timestep too small; time = 2.28667e-08, timestep = 2.5e-22: trouble with xdut.xcore.xarray.xb5_0.xqp:npn13g2_nx_vbic-instance q.xdut.xcore.xarray.xb5_0.xqp.qnpn13g2``
   * - ``func``
     - ``tt_hot_vdda_low_vddd_high``
     - ``function`` and ``full_scale``
     - ``doAnalyses: TRAN:  Timestep too small; time = 1.05268e-08, timestep = 2.5e-22: trouble with xdut.xcore.xarray.xb5_0.xqp:npn13g2_nx_vbic-instance q.xdut.xcore.xarray.xb5_0.xqp.qnpn13g2``
   * - ``func``
     - ``tt_iref_low``
     - ``function`` and ``full_scale``
     - ``doAnalyses: TRAN:  Timestep too small; time = 3.78593e-07, timestep = 2.5e-22: trouble with xdut.xcore.xarray.xb5_0.xqp:npn13g2_nx_vbic-instance q.xdut.xcore.xarray.xb5_0.xqp.qnpn13g2``
   * - ``func``
     - ``tt_iref_high``
     - ``function`` and ``full_scale``
     - ``doAnalyses: TRAN:  Timestep too small; time = 4.65929e-08, timestep = 2.5e-22: trouble with xdut.xcore.xarray.xb5_0.xqp:npn13g2_nx_vbic-instance q.xdut.xcore.xarray.xb5_0.xqp.qnpn13g2``
   * - ``hdrm``
     - ``ff_hot_low_supply``
     - ``emitter_min``, ``vce_max``, ``lv_stress`` and ``hbt_reverse``
     - ``doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xdut.xcore.xarray.xb4_3_xqn:npn13g2_nx_vbic-instance q.xdut.xcore.xarray.xb4_3_xqn.qnpn13g2``
   * - ``hdrm``
     - ``sf_hot``
     - ``emitter_min``, ``vce_max``, ``lv_stress`` and ``hbt_reverse``
     - ``doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xdut.xcore.xarray.xb4_3_xqn:npn13g2_nx_vbic-instance q.xdut.xcore.xarray.xb4_3_xqn.qnpn13g2``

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
     - Sun Dec 20 08:11:16 UTC 2026
     - 5131084
     - 7
     - 908
     - 6
     - 0
   * - ``signoff sim corners/crossed.toml lin -j 2 --out build/crossed/lin``
     - Sun Dec 20 10:48:06 UTC 2026
     - cc1ac8a
     - 16
     - 1850
     - 16
     - 0
   * - ``signoff sim corners/crossed.toml settle -j 3 --out build/crossed/settle``
     - Sun Dec 20 08:26:59 UTC 2026
     - 5131084
     - 16
     - 3461
     - 22
     - 0
   * - ``signoff sim corners/crossed.toml func -j 3 --out build/crossed/func``
     - Sun Dec 20 08:48:31 UTC 2026
     - 5131084
     - 16
     - 4375
     - 27
     - 1
   * - ``signoff sim corners/crossed.toml wake -j 3 --out build/crossed/wake``
     - Sun Dec 20 09:15:34 UTC 2026
     - f0e14e2
     - 16
     - 11093
     - 71
     - 0
   * - ``signoff sim corners/crossed.toml hdrm -j 3 --out build/crossed/hdrm``
     - Sun Dec 20 10:28:57 UTC 2026
     - f0e14e2
     - 14
     - 4850
     - 28
     - 1

The 85 runs took 26538 s of ngspice time and 170 minutes of wall time in all.

Each run used the testbenches and netlists as they stood in the working tree when it
started, not as committed:

* ``pdcur`` started with uncommitted changes in ``benches/frame.inc``, ``benches/func.sp``, ``benches/hdrm.sp``, ``benches/pdcur.sp``, ``benches/power.sp``, ``benches/settle.sp``, ``benches/wake.sp`` and ``benches/corners_table.py``.
* ``pdcur`` saw these files change while it ran: ``benches/corners_table.py``.
* ``settle`` started with uncommitted changes in ``benches/frame.inc``, ``benches/func.sp``, ``benches/hdrm.sp``, ``benches/lin.sp``, ``benches/pdcur.sp``, ``benches/power.sp``, ``benches/settle.sp``, ``benches/wake.sp`` and ``benches/corners_table.py``.
* ``settle`` saw these files change while it ran: ``benches/corners_table.py``, ``benches/hdrm.sp``, ``benches/mismatch.sp``, ``benches/pdcur.sp`` and ``xschem/dac_unit.sch``.
* ``func`` started with uncommitted changes in ``benches/frame.inc``, ``benches/func.sp``, ``benches/hdrm.sp``, ``benches/lin.sp``, ``benches/pdcur.sp``, ``benches/power.sp``, ``benches/settle.sp``, ``benches/wake.sp``, ``xschem/dac_unit.sch``, ``benches/corners_table.py`` and ``benches/mismatch.sp``.
* ``func`` saw these files change while it ran: ``benches/func.sp``, ``benches/hdrm.sp``, ``benches/lin.sp``, ``benches/power.sp``, ``benches/results_table.py``, ``benches/runtimes.py``, ``benches/stimulus.py`` and ``benches/wake.sp``.
* ``wake`` saw these files change while it ran: ``benches/corners_table.py`` and ``benches/results_table.py``.
* ``hdrm`` started with uncommitted changes in ``benches/corners_table.py`` and ``benches/results_table.py``.
* ``hdrm`` saw these files change while it ran: ``benches/hdrm.sp``.
