.. written by model/long_records.py yield from the lin runs in build/long/lin_tt, build/long/lin_slow_cold, build/long/lin_fast_hot
   and the mismatch runs in build/long/mismatch_tt/spec/values.csv, build/long/mismatch_slow_cold/spec/values.csv, build/long/mismatch_fast_hot/spec/values.csv, seed 20261220

Linearity yield
---------------

Each draw gives the 63 unit currents an independent Gaussian error with the unit sigma
measured in the array at the corner, and the model reads the DNL and INL of the draw
against the endpoint line. Only the units' mismatch is drawn, and the loads, drivers and
switches are ideal here.

Unit sigma in the array
~~~~~~~~~~~~~~~~~~~~~~~

The sigma drawn is the in-array figure, from the lin bench's mismatch samples of the core
with the extracted array. In each sample the six bit weights are fitted over the 64 codes,
and each bit's error against its share of full scale is scaled by sqrt(2^k). The scaled
errors of every bit and sample are pooled after each bit's mean over the samples is
removed, with five degrees of freedom a sample because the errors are taken against their
own sum, and the standard error follows from those degrees of freedom. The separate
units' figure is the mismatch bench's (100 unit cells, the mean of its two seeds) and is
given for comparison only.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - sigma in the array (%)
     - standard error (%)
     - separate units (%)
   * - tt
     - 30
     - 0.849
     - 0.050
     - 0.862
   * - slow_cold
     - 30
     - 1.023
     - 0.060
     - 1.045
   * - fast_hot
     - 30
     - 0.727
     - 0.043
     - 0.741

The lin runs were made at commit 5a3b061 on 2026-12-21 07:22 UTC with these commands:

- ``signoff sim signoff/dac.toml lin --corner tt -j 3 --out build/long/lin_tt``
- ``signoff sim signoff/dac.toml lin --corner slow_cold -j 3 --out build/long/lin_slow_cold``
- ``signoff sim signoff/dac.toml lin --corner fast_hot -j 3 --out build/long/lin_fast_hot``

Yield over the draws
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - sigma (%)
     - draws
     - DNL within 0.5 LSB (%)
     - INL within 0.5 LSB (%)
     - both (%)
     - 99th percentile DNL (LSB)
     - 99th percentile INL (LSB)
     - largest DNL (LSB)
     - largest INL (LSB)
   * - tt
     - 0.849
     - 10000
     - 100.00
     - 100.00
     - 100.00
     - 0.174
     - 0.101
     - 0.268
     - 0.134
   * - slow_cold
     - 1.02
     - 10000
     - 100.00
     - 100.00
     - 100.00
     - 0.209
     - 0.122
     - 0.323
     - 0.162
   * - fast_hot
     - 0.727
     - 10000
     - 100.00
     - 100.00
     - 100.00
     - 0.149
     - 0.087
     - 0.230
     - 0.115

