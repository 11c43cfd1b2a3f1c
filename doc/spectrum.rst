.. written by model/long_records.py spectrum from the sfdr runs in build/long/sfdr_tt/spec/sfdr/tt, build/long/sfdr_slow_cold/spec/sfdr/slow_cold, build/long/sfdr_fast_hot/spec/sfdr/fast_hot

SFDR against output frequency
-----------------------------

The model with the parameters of one sfdr run at each corner, without mismatch, plays a
coherent full-scale sine of 4096 samples at 250 MS/s near each frequency and reads
the largest spur from DC to 125 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - output frequency (MHz)
     - SFDR (dBc)
   * - tt
     - 1.038
     - 51.9
   * - tt
     - 2.014
     - 54.2
   * - tt
     - 4.944
     - 51.7
   * - tt
     - 9.949
     - 52.2
   * - tt
     - 14.954
     - 53.0
   * - tt
     - 19.958
     - 54.1
   * - tt
     - 24.963
     - 53.4
   * - tt
     - 29.968
     - 52.5
   * - tt
     - 34.973
     - 52.2
   * - tt
     - 39.978
     - 51.5
   * - tt
     - 44.983
     - 51.0
   * - tt
     - 49.988
     - 50.8
   * - tt
     - 54.993
     - 50.8
   * - tt
     - 59.998
     - 51.1
   * - tt
     - 70.007
     - 51.3
   * - tt
     - 80.017
     - 51.7
   * - tt
     - 90.027
     - 50.1
   * - tt
     - 100.037
     - 49.0
   * - tt
     - 110.046
     - 48.8
   * - tt
     - 120.056
     - 49.7
   * - tt
     - 123.962
     - 48.9
   * - slow_cold
     - 1.038
     - 51.9
   * - slow_cold
     - 2.014
     - 54.2
   * - slow_cold
     - 4.944
     - 51.7
   * - slow_cold
     - 9.949
     - 52.2
   * - slow_cold
     - 14.954
     - 53.0
   * - slow_cold
     - 19.958
     - 54.1
   * - slow_cold
     - 24.963
     - 53.4
   * - slow_cold
     - 29.968
     - 52.5
   * - slow_cold
     - 34.973
     - 52.1
   * - slow_cold
     - 39.978
     - 51.5
   * - slow_cold
     - 44.983
     - 51.0
   * - slow_cold
     - 49.988
     - 50.8
   * - slow_cold
     - 54.993
     - 50.8
   * - slow_cold
     - 59.998
     - 51.1
   * - slow_cold
     - 70.007
     - 51.3
   * - slow_cold
     - 80.017
     - 51.7
   * - slow_cold
     - 90.027
     - 50.1
   * - slow_cold
     - 100.037
     - 49.0
   * - slow_cold
     - 110.046
     - 48.8
   * - slow_cold
     - 120.056
     - 49.7
   * - slow_cold
     - 123.962
     - 48.9
   * - fast_hot
     - 1.038
     - 51.9
   * - fast_hot
     - 2.014
     - 54.2
   * - fast_hot
     - 4.944
     - 51.7
   * - fast_hot
     - 9.949
     - 52.2
   * - fast_hot
     - 14.954
     - 53.0
   * - fast_hot
     - 19.958
     - 54.1
   * - fast_hot
     - 24.963
     - 53.4
   * - fast_hot
     - 29.968
     - 52.5
   * - fast_hot
     - 34.973
     - 52.2
   * - fast_hot
     - 39.978
     - 51.5
   * - fast_hot
     - 44.983
     - 51.0
   * - fast_hot
     - 49.988
     - 50.8
   * - fast_hot
     - 54.993
     - 50.8
   * - fast_hot
     - 59.998
     - 51.1
   * - fast_hot
     - 70.007
     - 51.3
   * - fast_hot
     - 80.017
     - 51.7
   * - fast_hot
     - 90.027
     - 50.1
   * - fast_hot
     - 100.037
     - 49.0
   * - fast_hot
     - 110.046
     - 48.8
   * - fast_hot
     - 120.056
     - 49.7
   * - fast_hot
     - 123.962
     - 48.9
