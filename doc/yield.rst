.. written by model/long_records.py yield from build/long/mismatch_tt/spec/values.csv, build/long/mismatch_slow_cold/spec/values.csv, build/long/mismatch_fast_hot/spec/values.csv, seed 20261220

Linearity yield
---------------

Each draw gives the 63 unit currents an independent Gaussian error with the unit's sigma
measured by the mismatch bench at the corner (the mean of its two seeds), and the model
reads the DNL and INL of the draw against the endpoint line. Only the units' mismatch is
drawn, and the loads, drivers and switches are ideal here.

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
     - 0.759
     - 10000
     - 100.00
     - 100.00
     - 100.00
     - 0.155
     - 0.091
     - 0.240
     - 0.120
   * - slow_cold
     - 0.924
     - 10000
     - 100.00
     - 100.00
     - 100.00
     - 0.189
     - 0.110
     - 0.292
     - 0.146
   * - fast_hot
     - 0.664
     - 10000
     - 100.00
     - 100.00
     - 100.00
     - 0.136
     - 0.079
     - 0.210
     - 0.105
