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
     - 0.840
     - 0.049
     - 0.865
   * - slow_cold
     - 30
     - 1.017
     - 0.060
     - 1.049
   * - fast_hot
     - 30
     - 0.715
     - 0.042
     - 0.743

The lin runs were made at commit 8b9bfae on 2026-12-21 01:43 UTC with these commands:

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
     - 0.84
     - 10000
     - 100.00
     - 100.00
     - 100.00
     - 0.172
     - 0.100
     - 0.265
     - 0.133
   * - slow_cold
     - 1.02
     - 10000
     - 100.00
     - 100.00
     - 100.00
     - 0.208
     - 0.122
     - 0.321
     - 0.161
   * - fast_hot
     - 0.715
     - 10000
     - 100.00
     - 100.00
     - 100.00
     - 0.146
     - 0.085
     - 0.226
     - 0.113

